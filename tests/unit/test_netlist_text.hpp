// ------------------------------------------------------------------
// test_netlist_text.hpp  Small netlists written for reader tests
// ------------------------------------------------------------------
#pragma once

#include <fstream>
#include <string>

#include "common/error.hpp"
#include "netlist/netlist.hpp"
#include "test_paths.hpp"

namespace oa::testing_netlist {

inline std::string write_netlist(const std::string& name, const std::string& text) {
    const std::string path = scratch_path(name);
    std::ofstream(path) << text;
    return path;
}

// Message of the error thrown by a reader, empty when none is thrown
template <typename Reader>
std::string read_error(Reader reader, const std::string& path) {
    try {
        reader(path);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

inline const Transistor& find(const Cell& cell, const std::string& name) {
    for (const auto& transistor : cell.transistors) {
        if (transistor.name == name) return transistor;
    }
    throw Error("no transistor " + name);
}

}  // namespace oa::testing_netlist
