// ------------------------------------------------------------------
// checks.cpp  Own checks over the corners of a build plan
// ------------------------------------------------------------------
#include "flow/checks.hpp"

#include "checks/capacitance.hpp"
#include "checks/path_check.hpp"
#include "checks/unseen.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "device/tables_check.hpp"
#include "liberty/writer.hpp"
#include "netlist/netlist.hpp"

namespace oa {

namespace {

std::filesystem::path corner_liberty(const std::filesystem::path& folder, const Corner& corner) {
    std::filesystem::path path = folder / library_file_name(corner);
    if (!std::filesystem::exists(path)) throw Error("no Liberty for " + corner.name + ": " + path.string());
    return path;
}

}  // namespace

int run_tables(const BuildPlan& plan, std::ostream& out) {
    if (plan.corners.empty()) throw Error("no corner to check");
    int status = 0;
    for (const auto& corner : plan.corners) {
        std::vector<Cell> cells;
        for (const auto& name : plan.cells_at(corner.name)) {
            cells.push_back(read_spice_cell(kit::stdcell_spice(), name));
        }
        out << "tables at " << corner.name << " (" << corner.temp << " C)\n";
        status |= run_tables_check(geometries(cells), corner.process, corner.temp, out);
    }
    return status;
}

int run_unseen(const BuildPlan& plan, const std::filesystem::path& lib_folder, std::ostream& out) {
    if (plan.corners.empty()) throw Error("no corner to check");
    int status = 0;
    for (const auto& corner : plan.corners) {
        status |= checks::run_unseen_check(corner_liberty(lib_folder, corner), corner, out);
    }
    return status;
}

int run_paths(const BuildPlan& plan, const std::filesystem::path& lib_folder, std::ostream& out) {
    if (plan.corners.empty()) throw Error("no corner to check");
    int status = 0;
    for (const auto& corner : plan.corners) {
        status |= checks::run_path_check(corner_liberty(lib_folder, corner), corner, out);
    }
    return status;
}

int run_capacitance(const BuildPlan& plan, const std::filesystem::path& lib_folder,
                    std::ostream& out) {
    if (plan.corners.empty()) throw Error("no corner to check");
    int status = 0;
    for (const auto& corner : plan.corners) {
        status |= checks::run_capacitance_check(corner_liberty(lib_folder, corner), corner, out);
    }
    return status;
}

}  // namespace oa
