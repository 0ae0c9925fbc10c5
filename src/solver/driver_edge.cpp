// ------------------------------------------------------------------
// driver_edge.cpp  Input edges of a self-driven cell
// ------------------------------------------------------------------
#include "solver/driver_edge.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"

namespace oa {

namespace {

// The recorded edge runs until its output is this close to the rail, past
// the last share of a shape
constexpr double kSettledShare = 0.9995;

double largest_move(const EdgeShape& before, const EdgeShape& after) {
    if (before.time.size() != after.time.size()) return INFINITY;
    double largest = 0.0;
    for (std::size_t k = 0; k < before.time.size(); ++k) {
        largest = std::max(largest, std::abs(after.time[k] - before.time[k]));
    }
    return largest;
}

}  // namespace

DriverEdges derive_driver_edges(const Cell& driver, const std::string& input, const std::string& output,
                                const DeviceLookup& lookup, const BenchSettings& settings, double load,
                                double first_slew, const std::string& label) {
    const std::vector<std::string> inputs = cell_inputs(driver);
    if (inputs.size() != 1 || inputs.front() != input) {
        throw Error(label + ": the driver " + driver.name + " must have the one input " + input);
    }
    const std::vector<std::string> outputs = cell_outputs(driver);
    if (std::find(outputs.begin(), outputs.end(), output) == outputs.end()) {
        throw Error(label + ": " + output + " is not an output of " + driver.name);
    }
    if (!(load > 0.0) || !std::isfinite(load)) throw Error(label + ": driver load must be positive");

    SwitchThresholds current = settings.thresholds;
    current.edges = {};
    double slew = first_slew;
    DriverEdges result;
    for (int round = 1; round <= kDriverRounds; ++round) {
        const InputEdges before = current.edges;
        for (bool input_rises : {true, false}) {
            const bool output_rises = !input_rises;
            const std::string edge_label = label + ", round " + std::to_string(round) +
                                           (output_rises ? ", rising " : ", falling ") + output;
            Circuit circuit = cell_circuit(driver, lookup);
            circuit.sources[driver.power()] = Pwl::constant(settings.vdd);
            circuit.sources[driver.ground()] = Pwl::constant(0.0);
            circuit.sources[input] = input_edge(settings.vdd, input_rises, slew, current);
            circuit.capacitors.push_back({output, "0", load});

            Transient run(circuit, settings.solver, edge_label);
            const double settled = (output_rises ? kSettledShare : 1.0 - kSettledShare) * settings.vdd;
            run_until_passed(run, {{output, settled, output_rises}},
                             2.0 * edge_time(slew, current, input_rises), settings.extensions, edge_label);

            const Waveforms& waves = run.waveforms();
            const std::vector<double>& volts = waves.net(output);
            EdgeShape shape = recorded_shape(waves.time, volts, settings.vdd, output_rises, settings.thresholds,
                                             edge_label);
            slew = recorded_slew(waves.time, volts, settings.vdd, output_rises, settings.thresholds, edge_label);
            check_edge_shape(shape, settings.thresholds, edge_label);
            (output_rises ? current.edges.rise : current.edges.fall) = std::move(shape);
            (output_rises ? result.rise_slew : result.fall_slew) = slew;
        }

        const double moved = std::max(largest_move(before.rise, current.edges.rise),
                                      largest_move(before.fall, current.edges.fall));
        if (moved <= kDriverShapeTolerance) {
            result.edges = current.edges;
            result.rounds = round;
            return result;
        }
    }
    throw Error(label + ": the edge shapes of " + driver.name + " still move after " +
                std::to_string(kDriverRounds) + " rounds");
}

}  // namespace oa
