// ------------------------------------------------------------------
// main.cpp  operandarcs command line
// ------------------------------------------------------------------
#include <CLI/CLI.hpp>

#include <iostream>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/plan.hpp"
#include "common/workers.hpp"
#include "flow/benchmark.hpp"
#include "flow/characterise.hpp"
#include "flow/checks.hpp"
#include "flow/preflight.hpp"
#include "flow/release_doc.hpp"

namespace {

std::string environment_help() {
    const char* pdk_root = std::getenv("PDK_ROOT");
    return "Environment:\n"
           "  PDK_ROOT              folder that holds the kit ihp-sg13g2 (now " +
           std::string(pdk_root == nullptr || *pdk_root == '\0' ? "unset" : pdk_root) +
           ")\n"
           "  OPERANDARCS_WORKERS   default worker count (else the core count)\n";
}

}  // namespace

int main(int argc, char** argv) {
    // A bad OPERANDARCS_WORKERS fails before anything else, --help included
    int workers = 0;
    try {
        workers = oa::worker_count();
    } catch (const std::exception& error) {
        std::cerr << "operandarcs: " << error.what() << "\n";
        return 1;
    }

    CLI::App app{"OperandArcs: Liberty timing from SG13G2 transistor netlists"};
    app.require_subcommand(1);
    app.fallthrough();
    app.footer(environment_help());

    const std::filesystem::path source = oa::kit::source_dir();
    std::string limits = (source / "signoff" / "ci.limits.toml").string();
    std::string pending = (source / "signoff" / "pending").string();
    std::string build = oa::kit::build_dir().string();
    app.add_option("--limits", limits, "locked limits file with the corners and cells")
        ->capture_default_str();
    app.add_option("--pending", pending, "pending list naming what is left out")
        ->capture_default_str();
    app.add_option("--build", build, "build folder: device tables in device/, run folders in runs/")
        ->capture_default_str();
    app.add_option("--workers", workers, "worker count, one ngspice run or solve each")
        ->capture_default_str();

    // Characterisation
    auto* characterise = app.add_subcommand("characterise", "write the Liberty of every corner");
    std::string out;
    characterise->add_option("--out", out, "folder of the Liberty files [default: BUILD/lib]");

    // Own checks
    auto* check = app.add_subcommand("check", "run an own check");
    check->require_subcommand(1);
    auto* tables = check->add_subcommand("tables", "device tables against ngspice");
    auto* unseen = check->add_subcommand("unseen", "Liberty against ngspice off the grid");
    auto* disable = check->add_subcommand("disable", "three-state disable delays against ngspice");
    auto* paths = check->add_subcommand("paths", "timed paths, OpenSTA against ngspice");
    auto* capacitance = check->add_subcommand("capacitance", "input capacitance against ngspice");
    auto* function = check->add_subcommand("function", "derived functions against the kit's, SPICE and CDL");
    auto* arcs = check->add_subcommand("arcs", "derived arcs and when conditions against the kit's");
    auto* decks = check->add_subcommand("decks", "Monte Carlo sample decks against the kit's spreads");
    auto* replay = check->add_subcommand("replay", "the kit's own mismatch draws replayed in sample decks");
    int other_seeds = 0;
    decks->add_option("--other-seeds", other_seeds, "also audit this many seeds after the configured one")
        ->check(CLI::Range(0, 1000));
    std::string write_doc;
    std::string compare_doc;
    arcs->add_option("--write-doc", write_doc, "write the arcs document (doc/arcs_vs_kit.rst) here");
    arcs->add_option("--doc", compare_doc, "fail unless this arcs document equals the tool's output");
    std::string lib_folder;
    for (auto* command : {unseen, disable, paths, capacitance, decks, replay}) {
        command->add_option("--lib", lib_folder, "folder of the Liberty files [default: BUILD/lib]");
    }

    // Speed benchmark, run by hand
    auto* benchmark = app.add_subcommand("benchmark", "time the solver against one batched ngspice run per corner");
    std::string benchmark_cell = "sg13g2_nor3_2";
    benchmark->add_option("--cell", benchmark_cell, "kit cell whose arcs are timed")->capture_default_str();
    int benchmark_repeats = oa::kBenchmarkRepeats;
    benchmark->add_option("--repeats", benchmark_repeats, "timed passes of each tool; the fastest counts")
        ->check(CLI::Range(1, 100))
        ->capture_default_str();

    // Release datasheet
    auto* release_doc = app.add_subcommand("release-doc", "write the release datasheet from a release run");
    oa::ReleaseInputs release;
    std::string release_out;
    release_doc->add_option("--report", release.report, "signoff's report.json of the release run")->required();
    release_doc->add_option("--unseen", release.unseen_log, "printed output of check unseen")->required();
    release_doc->add_option("--paths", release.paths_log, "printed output of check paths")->required();
    release_doc->add_option("--run", release.run, "command and commit of the release run")->required();
    release_doc->add_option("--out", release_out, "document to write (doc/release.rst)")->required();

    CLI11_PARSE(app, argc, argv);

    try {
        // Inputs, all checked before any sweep or solve
        oa::set_worker_count(workers);
        if (std::filesystem::exists(build) && std::filesystem::equivalent(build, source)) {
            throw oa::Error("the build folder " + build + " is the source tree, whose lib/ holds the committed sample");
        }
        oa::kit::set_build_dir(build);
        const std::filesystem::path default_lib = oa::kit::build_dir() / "lib";
        if (out.empty()) out = default_lib.string();
        if (lib_folder.empty()) lib_folder = default_lib.string();
        oa::BuildPlan plan = oa::build_plan(limits, pending);

        // The datasheet reads the run's files only, so it needs no kit
        if (release_doc->parsed()) {
            oa::write_release_document(plan, release, release_out);
            std::cout << "wrote " << release_out << "\n";
            return 0;
        }

        oa::kit::root();
        oa::check_corner_sections(plan);
        oa::check_corner_supplies(plan);
        oa::check_cells(plan);
        if (characterise->parsed()) oa::check_arc_rows(plan);
        if (decks->parsed() || replay->parsed()) oa::check_variation();

        // The logic checks read the kit and run no program
        if (function->parsed()) return oa::run_function(plan, std::cout);
        if (arcs->parsed()) {
            if (!write_doc.empty()) {
                const std::filesystem::path folder = std::filesystem::path(write_doc).parent_path();
                oa::check_writable_folder(folder.empty() ? "." : folder, "document folder");
            }
            return oa::run_arcs(plan, write_doc, compare_doc, std::cout);
        }

        std::vector<std::string> programs = {"ngspice"};
        if (characterise->parsed() || paths->parsed()) {
            programs.push_back("sta");
            programs.push_back("yosys");
        }
        oa::check_programs(programs);
        oa::check_writable_folder(oa::kit::build_dir(), "build folder");
        oa::check_writable_folder(oa::kit::build_dir() / "device", "device table folder");
        oa::check_writable_folder(oa::kit::build_dir() / "runs", "run folder");
        if (characterise->parsed()) oa::check_writable_folder(out, "output folder");

        if (characterise->parsed()) {
            // Every corner is staged and read before any final file is replaced
            oa::LibraryStage stage(out);
            std::vector<std::string> rows_to_add;
            for (const auto& corner : plan.corners) {
                auto result = oa::characterise(plan, corner, stage, workers);
                rows_to_add.insert(rows_to_add.end(), result.rows_to_add.begin(), result.rows_to_add.end());
            }
            if (!rows_to_add.empty()) {
                std::cout << "rows to add to " << plan.pending.string() << ":\n";
                for (const auto& row : rows_to_add) std::cout << row << "\n";
                throw oa::Error(std::to_string(rows_to_add.size()) +
                                " timing groups miss beyond the bound with no pending row, so no Liberty is published");
            }
            for (const auto& path : stage.publish()) std::cout << "wrote " << path.string() << "\n";
            for (const auto& [cell, corner] : plan.left_out) {
                std::cout << "left out: " << cell << " at " << corner << "\n";
            }
            return 0;
        }
        if (benchmark->parsed()) return oa::run_benchmark(plan, benchmark_cell, benchmark_repeats, workers, std::cout);
        if (tables->parsed()) return oa::run_tables(plan, std::cout);
        if (unseen->parsed()) return oa::run_unseen(plan, lib_folder, std::cout);
        if (disable->parsed()) return oa::run_disable(plan, lib_folder, std::cout);
        if (paths->parsed()) return oa::run_paths(plan, lib_folder, std::cout);
        if (capacitance->parsed()) return oa::run_capacitance(plan, lib_folder, std::cout);
        if (decks->parsed()) return oa::run_decks(plan, lib_folder, other_seeds, std::cout);
        if (replay->parsed()) return oa::run_replay(plan, lib_folder, std::cout);
    } catch (const std::exception& error) {
        std::cerr << "operandarcs: " << error.what() << "\n";
        return 1;
    }
    return 1;
}
