// ------------------------------------------------------------------
// benchmark.cpp  Solver against ngspice timing per corner
// ------------------------------------------------------------------
#include "flow/benchmark.hpp"

#include <ctime>
#include <numeric>
#include <set>

#include "checks/benchmark.hpp"
#include "checks/reference.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/progress.hpp"
#include "common/workers.hpp"
#include "device/device_library.hpp"
#include "flow/characterise.hpp"
#include "liberty/header.hpp"
#include "solver/arc_bench.hpp"

namespace oa {

namespace {

double thread_cpu_seconds() {
    timespec now{};
    if (::clock_gettime(CLOCK_THREAD_CPUTIME_ID, &now) != 0) throw Error("thread CPU clock cannot be read");
    return static_cast<double>(now.tv_sec) + 1e-9 * static_cast<double>(now.tv_nsec);
}

}  // namespace

std::vector<ArcPoint> benchmark_arc_points(const CellLogic& logic, const std::vector<checks::TablePoint>& points) {
    std::vector<ArcStimulus> stimuli;
    std::set<std::string> seen;
    for (const auto& group : plan_groups(logic)) {
        if (group.type != TimingType::Combinational) {
            throw Error(logic.cell + ": " + group.related_pin + " to " + group.output + " " +
                        liberty_name(group.type) + " has no batched ngspice bench");
        }
        for (bool output_rises : {true, false}) {
            for (const auto& [side, sense] : table_states(logic, group, output_rises)) {
                const ArcStimulus stimulus{group.related_pin, input_rises_for(sense, output_rises), group.output,
                                           output_rises, side};
                const std::string key = stimulus.input + (stimulus.input_rises ? " r " : " f ") + stimulus.output +
                                        (output_rises ? " r " : " f ") + assignment_text(side);
                if (seen.insert(key).second) stimuli.push_back(stimulus);
            }
        }
    }

    std::vector<ArcPoint> arcs;
    for (const auto& stimulus : stimuli) {
        for (const auto& point : points) arcs.push_back({stimulus, point.slew, point.load});
    }
    return arcs;
}

int run_benchmark(const BuildPlan& plan, const std::string& cell_name, int repeats, int workers,
                  std::ostream& out) {
    if (repeats < 1) throw Error("--repeats must be at least 1");
    if (plan.corners.empty()) throw Error("no corner to benchmark");
    const LibertyHeader header = read_liberty_header(kit::typical_liberty());
    const SwitchThresholds thresholds = bench_thresholds(header.thresholds, header.source);
    const Cell cell = read_spice_cell(kit::stdcell_spice(), cell_name);
    const CellLogic logic = analyse(cell);
    if (logic.outputs.size() != 1) {
        throw Error(cell_name + " has " + std::to_string(logic.outputs.size()) +
                    " outputs; the benchmark takes cells with one");
    }

    // Points from the header's delay template, ns and pF
    const std::vector<checks::TablePoint> table_points =
        checks::benchmark_points(header.delay_template.index_1, header.delay_template.index_2);
    std::vector<checks::TablePoint> points;
    for (const auto& point : table_points) points.push_back({point.slew * 1e-9, point.load * 1e-12});
    const std::vector<ArcPoint> arcs = benchmark_arc_points(logic, points);
    const checks::RefSettings settings;

    out << "benchmark " << cell_name << ": " << arcs.size() / points.size() << " arc edges at " << points.size()
        << " slew and load points, ngspice step of run length / " << settings.step_divisor << "\n";
    out << "benchmark points (slew ns, load pF):";
    for (const auto& point : table_points) out << " (" << point.slew << ", " << point.load << ")";
    out << "\n";

    for (const auto& corner : plan.corners) {
        // Device tables, all read before the clock starts
        DeviceLibrary library;
        const std::vector<Geometry> shapes = geometries({cell});
        library.prepare(shapes, corner.process, corner.temp, corner.vdd);
        for (const auto& shape : shapes) library.table(shape, corner.process, corner.temp, corner.vdd);
        const DeviceLookup lookup = [&library, &corner](const Geometry& geometry) -> const DeviceModel* {
            return library.table(geometry, corner.process, corner.temp, corner.vdd).get();
        };
        BenchSettings bench;
        bench.vdd = corner.vdd;
        bench.thresholds = thresholds;

        // Solver, CPU time of each analysis on its own thread
        progress("benchmark " + corner.name + ": solving " + std::to_string(arcs.size()) + " points " +
                 std::to_string(repeats) + " times");
        std::vector<ArcTiming> solved(arcs.size());
        std::vector<double> solver_passes;
        for (int repeat = 0; repeat < repeats; ++repeat) {
            std::vector<double> seconds(arcs.size(), 0.0);
            run_jobs(arcs.size(), workers, [&](std::size_t n, int) {
                const std::string label = checks::describe_point(cell_name, arcs[n]) + " at " + corner.name;
                const double start = thread_cpu_seconds();
                solved[n] = simulate_arc(cell, lookup, bench, arcs[n].stimulus, arcs[n].slew, arcs[n].load, label);
                seconds[n] = thread_cpu_seconds() - start;
            });
            solver_passes.push_back(std::accumulate(seconds.begin(), seconds.end(), 0.0));
        }

        // ngspice, one process for each timed run
        progress("benchmark " + corner.name + ": running " + std::to_string(arcs.size()) + " points in ngspice " +
                 std::to_string(repeats) + " times");
        const checks::BatchResult batch = checks::ngspice_batch(
            cell_name, arcs, corner, thresholds, kit::run_root() / "benchmark" / corner.name, repeats, settings);

        // Delays compared
        std::vector<checks::PointError> errors;
        for (std::size_t n = 0; n < arcs.size(); ++n) {
            if (solved[n].output_rises != batch.timings[n].output_rises) {
                throw Error(checks::describe_point(cell_name, arcs[n]) + " at " + corner.name +
                            ": the solver and ngspice outputs move in opposite directions");
            }
            errors.push_back(checks::judge_point(solved[n].delay, batch.timings[n].delay));
        }
        const std::size_t worst = checks::worst_point(errors);

        checks::SpeedFigures figures;
        figures.corner = corner.name;
        figures.points = arcs.size();
        figures.solver_passes = solver_passes;
        for (const auto& run : batch.runs) figures.ngspice_passes.push_back(run.analysis_seconds);
        figures.worst = errors[worst];
        figures.worst_point = checks::describe_point(cell_name, arcs[worst]);
        checks::print_speed(figures, out);
        out << "benchmark " << corner.name << ": last timed deck " << batch.deck.string() << "\n";
    }
    return 0;
}

}  // namespace oa
