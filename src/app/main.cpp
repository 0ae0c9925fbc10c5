// ------------------------------------------------------------------
// main.cpp  operandarcs command line
// ------------------------------------------------------------------
#include <CLI/CLI.hpp>

#include <iostream>

#include "common/error.hpp"

int main(int argc, char** argv) {
    CLI::App app{"OperandArcs: Liberty timing from SG13G2 transistor netlists"};
    app.require_subcommand(1);

    try {
        CLI11_PARSE(app, argc, argv);
    } catch (const oa::Error& error) {
        std::cerr << "operandarcs: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
