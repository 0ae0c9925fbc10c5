// ------------------------------------------------------------------
// pin_stage.cpp  Input capacitance in the stage of the input edges
// ------------------------------------------------------------------
#include "solver/pin_stage.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "common/error.hpp"
#include "common/workers.hpp"
#include "solver/measure.hpp"
#include "solver/stimulus.hpp"

namespace oa {

namespace {

std::string format(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

bool has(const std::vector<std::string>& names, const std::string& name) {
    return std::find(names.begin(), names.end(), name) != names.end();
}

void check_stage(const EdgeStage& stage, const BenchSettings& settings, const std::string& label) {
    if (stage.driver == nullptr) throw Error(label + ": the stage has no driver");
    const std::vector<std::string> inputs = cell_inputs(*stage.driver);
    if (inputs.size() != 1 || inputs.front() != stage.input) {
        throw Error(label + ": the driver " + stage.driver->name + " must have the one input " + stage.input);
    }
    if (!has(cell_outputs(*stage.driver), stage.output)) {
        throw Error(label + ": " + stage.output + " is not an output of " + stage.driver->name);
    }
    for (double value : {stage.input_capacitance, stage.rise_slew, stage.fall_slew}) {
        if (!(value > 0.0) || !std::isfinite(value)) {
            throw Error(label + ": the stage's capacitance and slews must be positive");
        }
    }
    if (!(settings.vdd > 0.0) || !std::isfinite(settings.vdd)) {
        throw Error(label + ": supply " + format(settings.vdd) + " V is not positive");
    }
}

// Port nets of the receiver: the pin on the node, side inputs on held
// sources, outputs on nets of their own
std::map<std::string, std::string> receiver_pins(const StageReceiver& receiver, const std::string& label) {
    const Cell& cell = *receiver.cell;
    const std::vector<std::string> inputs = cell_inputs(cell);
    if (!has(inputs, receiver.pin)) throw Error(label + ": " + receiver.pin + " is not an input of " + cell.name);
    for (const auto& pin : inputs) {
        if (pin != receiver.pin && receiver.side.count(pin) == 0) {
            throw Error(label + ": side input " + pin + " of " + cell.name + " has no level");
        }
    }
    for (const auto& [pin, level] : receiver.side) {
        if (pin == receiver.pin || !has(inputs, pin)) {
            throw Error(label + ": " + pin + " is not a side input of " + cell.name);
        }
    }

    std::map<std::string, std::string> pins;
    for (const auto& port : cell.ports) {
        if (port == cell.power()) {
            pins[port] = "supply";
        } else if (port == cell.ground()) {
            pins[port] = "ground";
        } else if (port == receiver.pin) {
            pins[port] = "node";
        } else if (has(inputs, port)) {
            pins[port] = "side_" + port;
        } else {
            pins[port] = "out_" + port;
        }
    }
    return pins;
}

Circuit stage_circuit(const EdgeStage& stage, const DeviceLookup& lookup, const BenchSettings& settings,
                      bool node_rises, const StageReceiver& receiver, const std::string& label) {
    check_stage(stage, settings, label);
    if (!(receiver.load >= 0.0) || !std::isfinite(receiver.load)) {
        throw Error(label + ": receiver load " + format(receiver.load) + " F is negative");
    }
    if (receiver.cell == nullptr && (!(receiver.capacitor > 0.0) || !std::isfinite(receiver.capacitor))) {
        throw Error(label + ": the capacitor in the pin's place must be positive");
    }

    const Cell& driver = *stage.driver;
    auto driver_pins = [&](const std::string& input, const std::string& output) {
        return std::map<std::string, std::string>{
            {stage.input, input}, {stage.output, output}, {driver.power(), "supply"}, {driver.ground(), "ground"}};
    };
    std::vector<Instance> instances = {{"driver", &driver, driver_pins("in", "node")},
                                       {"next", &driver, driver_pins("node", "next")}};
    if (receiver.cell != nullptr) instances.push_back({"receiver", receiver.cell, receiver_pins(receiver, label)});

    Circuit circuit;
    add_instances(circuit, instances, lookup, {});
    circuit.sources["supply"] = Pwl::constant(settings.vdd);
    circuit.sources["ground"] = Pwl::constant(0.0);
    const bool input_rises = !node_rises;
    const double slew = node_rises ? stage.fall_slew : stage.rise_slew;
    circuit.sources["in"] = input_edge(settings.vdd, input_rises, slew, settings.thresholds);
    circuit.capacitors.push_back({"node", "ground", kStageNodeInputs * stage.input_capacitance});
    circuit.capacitors.push_back({"next", "ground", kEdgeFanout * stage.input_capacitance});
    if (receiver.cell == nullptr) {
        circuit.capacitors.push_back({"node", "ground", receiver.capacitor});
    } else {
        for (const auto& [pin, level] : receiver.side) {
            circuit.sources["side_" + pin] = Pwl::constant(level ? settings.vdd : 0.0);
        }
        if (receiver.load > 0.0) {
            for (const auto& output : cell_outputs(*receiver.cell)) {
                circuit.capacitors.push_back({"out_" + output, "ground", receiver.load});
            }
        }
    }
    return circuit;
}

}  // namespace

// ------------------------------------------------------------------
// Stage
// ------------------------------------------------------------------

double stage_delay(const EdgeStage& stage, const DeviceLookup& lookup, const BenchSettings& settings,
                   bool node_rises, const StageReceiver& receiver, const std::string& label) {
    const Circuit circuit = stage_circuit(stage, lookup, settings, node_rises, receiver, label);
    const bool input_rises = !node_rises;
    const double slew = node_rises ? stage.fall_slew : stage.rise_slew;

    // Two inversions, so the second driver's output follows the input
    Transient run(circuit, settings.solver, label);
    const double last = last_threshold(settings.thresholds, input_rises) * settings.vdd;
    run_until_passed(run, {{"next", last, input_rises}}, 4.0 * edge_time(slew, settings.thresholds, input_rises),
                     settings.extensions, label);
    return measure_edge(run.waveforms(), "in", input_rises, "next", input_rises, settings.vdd, settings.thresholds,
                        label)
        .delay;
}

// ------------------------------------------------------------------
// Capacitor ladder
// ------------------------------------------------------------------

std::vector<double> ladder_capacitances(double input_capacitance, double ratio, double low, double high) {
    if (!(input_capacitance > 0.0) || !std::isfinite(input_capacitance)) {
        throw Error("ladder: the driver's input capacitance must be positive");
    }
    if (!(ratio > 1.0) || !(low > 0.0) || !(high > low)) throw Error("ladder: steps must rise from a positive low");
    const int first = static_cast<int>(std::ceil(std::log(low) / std::log(ratio) - 1e-9));
    const int last = static_cast<int>(std::floor(std::log(high) / std::log(ratio) + 1e-9));
    std::vector<double> capacitance;
    for (int step = first; step <= last; ++step) capacitance.push_back(input_capacitance * std::pow(ratio, step));
    return capacitance;
}

StageLadder stage_ladder(const EdgeStage& stage, const DeviceLookup& lookup, const BenchSettings& settings,
                         int workers, const std::string& label) {
    StageLadder ladder;
    ladder.capacitance = ladder_capacitances(stage.input_capacitance);
    const std::size_t steps = ladder.capacitance.size();
    ladder.rise_delay.assign(steps, 0.0);
    ladder.fall_delay.assign(steps, 0.0);
    run_jobs(2 * steps, workers, [&](std::size_t index, int) {
        const std::size_t step = index / 2;
        const bool node_rises = index % 2 == 0;
        StageReceiver capacitor;
        capacitor.capacitor = ladder.capacitance[step];
        const std::string step_label = label + ", " + format(capacitor.capacitor * 1e15) + " fF " +
                                       (node_rises ? "rising" : "falling");
        (node_rises ? ladder.rise_delay : ladder.fall_delay)[step] =
            stage_delay(stage, lookup, settings, node_rises, capacitor, step_label);
    });
    return ladder;
}

double ladder_capacitance(const std::vector<double>& capacitance, const std::vector<double>& delay, double target,
                          const std::string& label) {
    if (capacitance.size() != delay.size() || capacitance.size() < 2) {
        throw Error(label + ": the ladder needs two or more steps with a delay each");
    }
    for (std::size_t step = 1; step < delay.size(); ++step) {
        if (!(capacitance[step] > capacitance[step - 1]) || !(delay[step] > delay[step - 1])) {
            throw Error(label + ": the ladder's delay does not rise with its capacitance at " +
                        format(capacitance[step] * 1e15) + " fF");
        }
    }
    if (!std::isfinite(target) || target < delay.front() || target > delay.back()) {
        throw Error(label + ": delay " + format(target) + " s lies outside the ladder, " + format(delay.front()) +
                    " s to " + format(delay.back()) + " s");
    }
    std::size_t after = 1;
    while (after + 1 < delay.size() && delay[after] < target) ++after;
    const double share = (target - delay[after - 1]) / (delay[after] - delay[after - 1]);
    return capacitance[after - 1] + share * (capacitance[after] - capacitance[after - 1]);
}

// ------------------------------------------------------------------
// Centred input capacitance
// ------------------------------------------------------------------

ReceiverDelays receiver_delays(const Cell& cell, const DeviceLookup& lookup, const BenchSettings& settings,
                               const std::string& pin, const Assignment& side, const EdgeStage& stage,
                               double heavy_load, const std::string& label) {
    if (!(heavy_load > 0.0) || !std::isfinite(heavy_load)) throw Error(label + ": the heavy load must be positive");
    ReceiverDelays delays;
    for (bool node_rises : {true, false}) {
        for (bool heavy : {false, true}) {
            StageReceiver receiver{&cell, pin, side, heavy ? heavy_load : 0.0, 0.0};
            const std::string run_label = label + (node_rises ? ", rising " : ", falling ") + pin +
                                          (heavy ? ", outputs at " + format(heavy_load * 1e15) + " fF"
                                                 : ", outputs unloaded");
            const double delay = stage_delay(stage, lookup, settings, node_rises, receiver, run_label);
            if (node_rises) {
                (heavy ? delays.heavy_rise : delays.light_rise) = delay;
            } else {
                (heavy ? delays.heavy_fall : delays.light_fall) = delay;
            }
        }
    }
    return delays;
}

PinCapacitance centred_capacitance(const ReceiverDelays& delays, const StageLadder& ladder,
                                   const std::string& label) {
    PinCapacitance result;
    result.rise = ladder_capacitance(ladder.capacitance, ladder.rise_delay,
                                     0.5 * (delays.light_rise + delays.heavy_rise), label + ", rising");
    result.fall = ladder_capacitance(ladder.capacitance, ladder.fall_delay,
                                     0.5 * (delays.light_fall + delays.heavy_fall), label + ", falling");
    return result;
}

}  // namespace oa
