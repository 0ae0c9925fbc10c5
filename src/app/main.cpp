// ------------------------------------------------------------------
// main.cpp  operandarcs command line
// ------------------------------------------------------------------
#include <CLI/CLI.hpp>

#include <iostream>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/plan.hpp"
#include "common/workers.hpp"
#include "flow/characterise.hpp"
#include "flow/checks.hpp"

int main(int argc, char** argv) {
    CLI::App app{"OperandArcs: Liberty timing from SG13G2 transistor netlists"};
    app.require_subcommand(1);
    app.fallthrough();

    std::string limits = "signoff/ci.limits.toml";
    std::string pending = "signoff/pending";
    int workers = oa::worker_count();
    app.add_option("--limits", limits, "locked limits file with the corners and cells");
    app.add_option("--pending", pending, "pending list naming what is left out");
    app.add_option("--workers", workers, "worker count");

    // Characterisation
    auto* characterise = app.add_subcommand("characterise", "write the Liberty of every corner");
    std::string out = "build/lib";
    characterise->add_option("--out", out, "folder of the Liberty files");

    // Own checks
    auto* check = app.add_subcommand("check", "run an own check");
    check->require_subcommand(1);
    auto* tables = check->add_subcommand("tables", "device tables against ngspice");
    auto* unseen = check->add_subcommand("unseen", "Liberty against ngspice off the grid");
    auto* paths = check->add_subcommand("paths", "timed paths, OpenSTA against ngspice");
    auto* capacitance = check->add_subcommand("capacitance", "input capacitance against ngspice");
    std::string lib_folder = "build/lib";
    for (auto* command : {unseen, paths, capacitance}) {
        command->add_option("--lib", lib_folder, "folder of the Liberty files");
    }

    CLI11_PARSE(app, argc, argv);

    try {
        oa::BuildPlan plan = oa::build_plan(limits, pending);
        if (characterise->parsed()) {
            for (const auto& corner : plan.corners) {
                auto result = oa::characterise(corner, plan.cells_at(corner.name), out, workers);
                std::cout << "wrote " << result.liberty.string() << "\n";
                for (const auto& open : result.open_intervals) std::cout << "open: " << open << "\n";
            }
            for (const auto& [cell, corner] : plan.left_out) {
                std::cout << "left out: " << cell << " at " << corner << "\n";
            }
            return 0;
        }
        if (tables->parsed()) return oa::run_tables(plan, std::cout);
        if (unseen->parsed()) return oa::run_unseen(plan, lib_folder, workers, std::cout);
        if (paths->parsed()) return oa::run_paths(plan, lib_folder, std::cout);
        if (capacitance->parsed()) return oa::run_capacitance(plan, lib_folder, std::cout);
    } catch (const std::exception& error) {
        std::cerr << "operandarcs: " << error.what() << "\n";
        return 1;
    }
    return 1;
}
