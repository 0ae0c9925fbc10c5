// ------------------------------------------------------------------
// preflight.cpp  Input checks made before any sweep or solve
// ------------------------------------------------------------------
#include "flow/preflight.hpp"

#include <unistd.h>

#include <cerrno>
#include <cstdio>
#include <cstring>
#include <fstream>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/spice_run.hpp"
#include "netlist/netlist.hpp"

namespace oa {

namespace fs = std::filesystem;

void check_corner_sections(const BuildPlan& plan) {
    for (const auto& corner : plan.all_corners) {
        try {
            kit::mos_section(corner.process);
        } catch (const Error& error) {
            throw Error("corner " + corner.name + ": " + error.what());
        }
    }
}

namespace {

std::string volts(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%g V", value);
    return text;
}

}  // namespace

void check_corner_supplies(const BuildPlan& plan, double range_top, double margin) {
    for (const auto& corner : plan.all_corners) {
        if (!(corner.vdd > 0.0)) {
            throw Error("corner " + corner.name + ": vdd " + volts(corner.vdd) + " is not a supply");
        }
        if (corner.vdd + margin > range_top + 1e-9) {
            throw Error("corner " + corner.name + ": vdd " + volts(corner.vdd) +
                        " is above the device tables, which end at " + volts(range_top) +
                        " and must reach " + volts(margin) + " above the supply");
        }
    }
}

void check_cells(const BuildPlan& plan) {
    const fs::path spice = kit::stdcell_spice();
    for (const auto& cell : plan.cells) read_spice_cell(spice, cell);
}

void check_programs(const std::vector<std::string>& programs) {
    for (const auto& program : programs) require_program(program);
}

void check_writable_folder(const fs::path& folder, const std::string& what) {
    std::error_code error;
    fs::create_directories(folder, error);
    if (error || !fs::is_directory(folder)) {
        throw Error(what + " " + folder.string() + " cannot be made: " +
                    (error ? error.message() : "a file stands there"));
    }
    std::string probe = (folder / ".operandarcs-probe-XXXXXX").string();
    const int handle = ::mkstemp(probe.data());
    if (handle < 0) {
        throw Error(what + " " + folder.string() + " cannot be written: " + std::strerror(errno));
    }
    ::close(handle);
    fs::remove(probe);
}

}  // namespace oa
