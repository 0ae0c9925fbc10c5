// ------------------------------------------------------------------
// checks.cpp  Own checks over the corners of a build plan
// ------------------------------------------------------------------
#include "flow/checks.hpp"

#include "checks/capacitance.hpp"
#include "checks/decks.hpp"
#include "checks/replay.hpp"
#include "checks/disable.hpp"
#include "checks/logic_check.hpp"
#include "checks/path_check.hpp"
#include "checks/unseen.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "device/tables_check.hpp"
#include "liberty/reader.hpp"
#include "liberty/writer.hpp"
#include "logic/logic.hpp"
#include "netlist/netlist.hpp"

namespace oa {

namespace {

std::filesystem::path corner_liberty(const std::filesystem::path& folder, const Corner& corner) {
    std::filesystem::path path = folder / library_file_name(corner);
    if (!std::filesystem::exists(path)) throw Error("no Liberty for " + corner.name + ": " + path.string());
    return path;
}

// Logic of one cell from both netlist forms
struct CellForms {
    CellLogic spice;
    CellLogic cdl;
    std::vector<std::string> differences;
};

CellForms analyse_forms(const std::string& name) {
    const Cell spice = read_spice_cell(kit::stdcell_spice(), name);
    const Cell cdl = read_cdl_cell(kit::stdcell_cdl(), name);
    CellForms forms;
    forms.differences = checks::form_differences(spice, cdl);
    forms.spice = analyse(spice);
    forms.cdl = analyse(cdl);
    for (const auto& difference : checks::logic_differences(forms.spice, forms.cdl)) {
        forms.differences.push_back(difference);
    }
    return forms;
}

const std::string kArcsDocumentCommand = "operandarcs check arcs --write-doc doc/arcs_vs_kit.rst";

}  // namespace

int run_tables(const BuildPlan& plan, std::ostream& out) {
    if (plan.corners.empty()) throw Error("no corner to check");
    int status = 0;
    for (const auto& corner : plan.corners) {
        std::vector<Cell> cells;
        for (const auto& name : plan.cells_at(corner.name)) {
            cells.push_back(read_spice_cell(kit::stdcell_spice(), name));
        }
        out << "tables at " << corner.name << " (" << corner.vdd << " V, " << corner.temp << " C)\n";
        status |= run_tables_check(geometries(cells), corner.process, corner.temp, corner.vdd, out);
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

int run_disable(const BuildPlan& plan, const std::filesystem::path& lib_folder, std::ostream& out) {
    if (plan.corners.empty()) throw Error("no corner to check");
    int status = 0;
    for (const auto& corner : plan.corners) {
        status |= checks::run_disable_check(corner_liberty(lib_folder, corner), corner, out);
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

int run_decks(const BuildPlan& plan, const std::filesystem::path& lib_folder, int other_seeds,
              std::ostream& out) {
    if (plan.corners.empty()) throw Error("no corner to check");
    std::vector<std::vector<std::string>> cells;
    std::vector<std::filesystem::path> libraries;
    for (const auto& corner : plan.corners) {
        cells.push_back(plan.cells_at(corner.name));
        libraries.push_back(corner_liberty(lib_folder, corner));
    }
    return checks::run_decks_check(plan.corners, cells, libraries, other_seeds, out);
}

int run_replay(const BuildPlan& plan, const std::filesystem::path& lib_folder, std::ostream& out) {
    if (plan.corners.empty()) throw Error("no corner to check");
    int status = 0;
    for (const auto& corner : plan.corners) {
        status |= checks::run_replay_check(corner_liberty(lib_folder, corner), corner, out);
    }
    return status;
}

int run_function(const BuildPlan& plan, std::ostream& out) {
    if (plan.cells.empty()) throw Error("no cell to check");
    const LibraryTables kit = read_library_tables(kit::typical_liberty());
    size_t differing = 0;
    for (const auto& name : plan.cells) {
        const CellForms forms = analyse_forms(name);
        for (const auto& difference : forms.differences) out << "function " << difference << "\n";
        differing += forms.differences.size();

        unsigned rows = 0;
        for (const CellLogic* logic : {&forms.spice, &forms.cdl}) {
            const checks::FunctionComparison comparison = checks::compare_functions(*logic, kit.cell(name));
            for (const auto& difference : comparison.differences) out << "function " << difference << "\n";
            differing += comparison.differences.size();
            rows = comparison.rows;
        }

        std::string summary;
        for (const auto& output : forms.spice.outputs) {
            summary += (summary.empty() ? "" : ", ") + output + " = " + forms.spice.function.at(output);
            auto three_state = forms.spice.three_state.find(output);
            if (three_state != forms.spice.three_state.end()) summary += ", three_state " + three_state->second;
        }
        out << "function " << name << ": " << summary << " on " << rows << " rows of SPICE and CDL\n";
    }
    out << "function: " << plan.cells.size() << " cells, " << differing << " differences from the kit\n";
    return differing == 0 ? 0 : 1;
}

int run_arcs(const BuildPlan& plan, const std::filesystem::path& write_doc,
             const std::filesystem::path& compare_doc, std::ostream& out) {
    if (plan.cells.empty()) throw Error("no cell to check");
    const LibraryTables kit = read_library_tables(kit::typical_liberty());
    std::vector<checks::ArcComparison> comparisons;
    size_t failures = 0;
    for (const auto& name : plan.cells) {
        const CellForms forms = analyse_forms(name);
        for (const auto& difference : forms.differences) out << "arcs " << difference << "\n";
        failures += forms.differences.size();

        checks::ArcComparison comparison = checks::compare_arcs(forms.spice, kit.cell(name));
        for (const auto& failure : comparison.failures) out << "arcs " << name << ": " << failure << "\n";
        for (const auto& group : comparison.derived_only) {
            out << "arcs " << name << ": derived only, " << group << "\n";
        }
        size_t derived = 0;
        size_t shipped = 0;
        size_t both = 0;
        for (const auto& row : comparison.rows) {
            derived += !row.derived_when.empty();
            shipped += !row.kit_when.empty();
            both += !row.derived_when.empty() && !row.kit_when.empty();
        }
        out << "arcs " << name << ": timing groups " << derived << " derived, " << shipped << " shipped, "
            << both << " found on both sides\n";
        failures += comparison.failures.size();
        comparisons.push_back(std::move(comparison));
    }

    const std::string document =
        checks::arcs_document(comparisons, kit::typical_liberty().filename().string(), kArcsDocumentCommand);
    int status = failures == 0 ? 0 : 1;
    if (!write_doc.empty()) {
        const std::filesystem::path folder = write_doc.parent_path().empty() ? "." : write_doc.parent_path();
        std::filesystem::rename(write_temporary(folder, "." + write_doc.filename().string(), document), write_doc);
        out << "wrote " << write_doc.string() << "\n";
    }
    if (!compare_doc.empty()) {
        const size_t line = checks::first_differing_line(read_whole_file(compare_doc, "arcs document"), document);
        if (line != 0) {
            out << "arcs: " << compare_doc.string() << " differs from the tool's output from line " << line
                << "; write it again with " << kArcsDocumentCommand << "\n";
            status = 1;
        } else {
            out << "arcs: " << compare_doc.string() << " equals the tool's output\n";
        }
    }
    out << "arcs: " << plan.cells.size() << " cells, " << failures << " failures\n";
    return status;
}

}  // namespace oa
