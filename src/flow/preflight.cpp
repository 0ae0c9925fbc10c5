// ------------------------------------------------------------------
// preflight.cpp  Input checks made before any sweep or solve
// ------------------------------------------------------------------
#include "flow/preflight.hpp"

#include <unistd.h>

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/spice_run.hpp"
#include "device/device_sweep.hpp"
#include "netlist/netlist.hpp"
#include "variation/draws.hpp"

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

void check_corner_supplies(const BuildPlan& plan) {
    for (const auto& corner : plan.all_corners) {
        try {
            const double top = sweep_top(corner.vdd);
            const double tolerance = DeviceTable::kTopTolerance;
            for (const GridAxis& axis :
                 {device_current_axis(corner.vdd), device_charge_axis(corner.vdd)}) {
                if (axis.stop() < corner.vdd + kSweepMargin - tolerance ||
                    std::abs(axis.stop() - top) > tolerance) {
                    char text[96];
                    std::snprintf(text, sizeof text, "a device grid of vdd %g V ends at %g V, not at %g V",
                                  corner.vdd, axis.stop(), top);
                    throw Error(text);
                }
            }
        } catch (const Error& error) {
            throw Error("corner " + corner.name + ": " + error.what());
        }
    }
}

void check_cells(const BuildPlan& plan) {
    const fs::path spice = kit::stdcell_spice();
    for (const auto& cell : plan.cells) read_spice_cell(spice, cell);
}

void check_variation() { configured_seed(variation_config()); }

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
