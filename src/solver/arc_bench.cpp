// ------------------------------------------------------------------
// arc_bench.cpp  Arc testbench on kit cells and netlists
// ------------------------------------------------------------------
#include "solver/arc_bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>

#include "common/error.hpp"

namespace oa {

namespace {

// A node whose last step moved slower than this share of VDD per ramp time
// counts as settled for the charge measurement
constexpr double kSettleFraction = 1e-3;

std::string format(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

void append_cell(Circuit& circuit, const Cell& cell, const std::string& prefix,
                 const std::map<std::string, std::string>& pins, const DeviceLookup& lookup,
                 const GateShifts& shifts, std::set<std::string>& shifted) {
    const std::string where = prefix.empty() ? cell.name : prefix + " (" + cell.name + ")";
    for (const auto& [port, net] : pins) {
        if (std::find(cell.ports.begin(), cell.ports.end(), port) == cell.ports.end()) {
            throw Error(where + ": " + port + " is not a port");
        }
        if (net.empty()) throw Error(where + ": port " + port + " has no net");
    }
    auto map_net = [&](const std::string& net) {
        if (std::find(cell.ports.begin(), cell.ports.end(), net) != cell.ports.end()) {
            auto found = pins.find(net);
            if (found == pins.end()) throw Error(where + ": port " + net + " is not connected");
            return found->second;
        }
        return prefix.empty() ? net : prefix + "." + net;
    };

    for (const auto& transistor : cell.transistors) {
        Circuit::Mos mos;
        mos.name = prefix.empty() ? transistor.name : prefix + "." + transistor.name;
        mos.model = lookup(transistor.geometry);
        if (mos.model == nullptr) {
            throw Error(where + ": no device model for " + transistor.geometry.key());
        }
        mos.gate = map_net(transistor.gate);
        mos.drain = map_net(transistor.drain);
        mos.source = map_net(transistor.source);
        mos.bulk = map_net(transistor.bulk);
        mos.pmos = transistor.geometry.type == MosType::Pmos;
        auto shift = shifts.find(mos.name);
        if (shift != shifts.end()) {
            mos.gate_shift = shift->second;
            shifted.insert(mos.name);
        }
        circuit.devices.push_back(mos);
    }
}

void check_shifts(const GateShifts& shifts, const std::set<std::string>& shifted,
                  const std::string& where) {
    for (const auto& [name, shift] : shifts) {
        if (shifted.count(name) == 0) throw Error(where + ": shift for unknown transistor " + name);
        if (!std::isfinite(shift)) throw Error(where + ": shift of " + name + " is not finite");
    }
}

void check_arc_pins(const Cell& cell, const std::string& input, const std::string& output,
                    const std::string& label) {
    const std::vector<std::string> inputs = cell_inputs(cell);
    if (std::find(inputs.begin(), inputs.end(), input) == inputs.end()) {
        throw Error(label + ": " + input + " is not an input of " + cell.name);
    }
    const std::vector<std::string> outputs = cell_outputs(cell);
    if (std::find(outputs.begin(), outputs.end(), output) == outputs.end()) {
        throw Error(label + ": " + output + " is not an output of " + cell.name);
    }
}

// Cell with supplies, held side inputs, the input edge on the driven pin and the load
// on the chosen outputs. The driven pin is an input or, for a pin
// capacitance, an output whose driver the side inputs turn off.
Circuit bench_circuit(const Cell& cell, const DeviceLookup& lookup, const BenchSettings& settings,
                      const std::string& driven, bool driven_rises, const Assignment& side,
                      const std::vector<std::string>& loaded, double slew, double load,
                      const std::string& label, const GateShifts& shifts) {
    if (!(settings.vdd > 0.0) || !std::isfinite(settings.vdd)) {
        throw Error(label + ": supply " + format(settings.vdd) + " V is not positive");
    }
    if (!(slew > 0.0) || !std::isfinite(slew)) {
        throw Error(label + ": slew " + format(slew) + " s is not positive");
    }
    if (!(load >= 0.0) || !std::isfinite(load)) {
        throw Error(label + ": load " + format(load) + " F is negative");
    }

    const std::vector<std::string> inputs = cell_inputs(cell);
    const std::vector<std::string> outputs = cell_outputs(cell);
    auto has = [](const std::vector<std::string>& pins, const std::string& pin) {
        return std::find(pins.begin(), pins.end(), pin) != pins.end();
    };
    if (!has(inputs, driven) && !has(outputs, driven)) {
        throw Error(label + ": " + driven + " is not a pin of " + cell.name);
    }
    for (const auto& pin : inputs) {
        if (pin != driven && side.count(pin) == 0) {
            throw Error(label + ": side input " + pin + " of " + cell.name + " has no level");
        }
    }
    for (const auto& [pin, level] : side) {
        if (pin == driven || !has(inputs, pin)) {
            throw Error(label + ": " + pin + " is not a side input of " + cell.name);
        }
    }

    Circuit circuit = cell_circuit(cell, lookup, shifts);
    circuit.sources[cell.power()] = Pwl::constant(settings.vdd);
    circuit.sources[cell.ground()] = Pwl::constant(0.0);
    for (const auto& [pin, level] : side) circuit.sources[pin] = Pwl::constant(level ? settings.vdd : 0.0);
    circuit.sources[driven] = input_edge(settings.vdd, driven_rises, slew, settings.thresholds);
    if (load > 0.0) {
        for (const auto& output : loaded) {
            if (output != driven) circuit.capacitors.push_back({output, "0", load});
        }
    }
    return circuit;
}

}  // namespace

// ------------------------------------------------------------------
// Netlists of kit cells
// ------------------------------------------------------------------
void add_instances(Circuit& circuit, const std::vector<Instance>& instances,
                   const DeviceLookup& lookup, const GateShifts& shifts) {
    std::set<std::string> names;
    std::set<std::string> shifted;
    for (const auto& instance : instances) {
        if (instance.cell == nullptr) throw Error("instance " + instance.name + " has no cell");
        if (instance.name.empty()) throw Error("an instance of " + instance.cell->name + " has no name");
        if (!names.insert(instance.name).second) throw Error("instance " + instance.name + " repeats");
        append_cell(circuit, *instance.cell, instance.name, instance.pins, lookup, shifts, shifted);
    }
    check_shifts(shifts, shifted, "netlist");
}

Circuit cell_circuit(const Cell& cell, const DeviceLookup& lookup, const GateShifts& shifts) {
    std::map<std::string, std::string> pins;
    for (const auto& port : cell.ports) pins[port] = port;
    Circuit circuit;
    std::set<std::string> shifted;
    append_cell(circuit, cell, "", pins, lookup, shifts, shifted);
    check_shifts(shifts, shifted, cell.name);
    return circuit;
}

int run_until_passed(Transient& run, const std::vector<Watch>& watches, double first_stop,
                     int extensions, const std::string& label) {
    if (!(first_stop > 0.0)) throw Error(label + ": first run end " + format(first_stop) + " s");
    double stop = first_stop;
    for (int used = 0;; ++used) {
        if (stop > run.now()) run.run_until(stop);

        const Watch* pending = nullptr;
        for (const auto& watch : watches) {
            const double level = run.waveforms().net(watch.net).back();
            const bool passed = watch.rising ? level >= watch.level : level <= watch.level;
            if (!passed) {
                pending = &watch;
                break;
            }
        }
        if (pending == nullptr) return used;
        if (used >= extensions) {
            throw Error(label + ": " + pending->net + " did not pass " + format(pending->level) +
                        " V by " + format(run.now()) + " s after " + std::to_string(extensions) +
                        " extensions");
        }
        stop *= 2.0;
    }
}

// ------------------------------------------------------------------
// Arc and pin measurements
// ------------------------------------------------------------------
ArcTiming simulate_arc(const Cell& cell, const DeviceLookup& lookup, const BenchSettings& settings,
                       const ArcStimulus& stimulus, double slew, double load,
                       const std::string& label, const GateShifts& shifts,
                       const std::map<std::string, double>& initial) {
    check_arc_pins(cell, stimulus.input, stimulus.output, label);
    const Circuit circuit = bench_circuit(cell, lookup, settings, stimulus.input,
                                          stimulus.input_rises, stimulus.side, {stimulus.output},
                                          slew, load, label, shifts);

    Transient run(circuit, settings.solver, label, initial);
    ArcTiming timing;
    timing.output_rises = run.waveforms().net(stimulus.output).front() < 0.5 * settings.vdd;
    if (timing.output_rises != stimulus.output_rises) {
        throw Error(label + ": the output starts at the rail that its " +
                    (stimulus.output_rises ? "rising" : "falling") + " edge ends on");
    }

    const double last = last_threshold(settings.thresholds, timing.output_rises) * settings.vdd;
    const double first_stop = 2.0 * edge_time(slew, settings.thresholds, stimulus.input_rises);
    run_until_passed(run, {{stimulus.output, last, timing.output_rises}}, first_stop,
                     settings.extensions, label);

    const EdgeTiming edge = measure_edge(run.waveforms(), stimulus.input, stimulus.input_rises,
                                         stimulus.output, timing.output_rises, settings.vdd,
                                         settings.thresholds, label);
    timing.delay = edge.delay;
    timing.transition = edge.transition;
    return timing;
}

void check_output_holds(const std::vector<double>& time, const std::vector<double>& output, bool high,
                        double until, const BenchSettings& settings, const std::string& label) {
    if (time.size() != output.size() || time.empty()) throw Error(label + ": output trace and times differ");
    const double level = (high ? settings.thresholds.slew_high : settings.thresholds.slew_low) * settings.vdd;
    for (std::size_t k = 0; k < time.size() && time[k] <= until; ++k) {
        const double value = output[k];
        if (high ? value < level : value > level) {
            throw Error(label + ": the output passes " + format(level) + " V on a disable edge (" + format(value) +
                        " V), so its transition is not zero");
        }
    }
}

double channel_conductance(const Circuit::Mos& mos, double vg, double vd, double vs, double vb) {
    if (mos.model == nullptr) throw Error("transistor " + mos.name + " has no model");
    const double gate = vg + (mos.pmos ? mos.gate_shift : -mos.gate_shift);
    const TerminalEval eval = mos.model->evaluate(gate, vd, vs, vb);

    // The effective drain is the terminal away from the one that sets the
    // gate drive. Taking the derivative at the effective source would add gm
    // once charge coupling lifts a node past its rail and reverses the device.
    const bool drain_is_drain = mos.pmos ? vd <= vs : vd >= vs;
    return drain_is_drain ? eval.dcurrent[kDrain][kDrain] : eval.dcurrent[kSource][kSource];
}

ArcTiming simulate_disable(const Cell& cell, const DeviceLookup& lookup, const BenchSettings& settings,
                           const DisableStimulus& stimulus, double slew, double load,
                           const std::string& label, const GateShifts& shifts) {
    check_arc_pins(cell, stimulus.input, stimulus.output, label);
    const Circuit circuit = bench_circuit(cell, lookup, settings, stimulus.input, stimulus.input_rises,
                                          stimulus.side, {stimulus.output}, slew, load, label, shifts);
    const Circuit::Mos* mos = nullptr;
    for (const auto& device : circuit.devices) {
        if (device.name == stimulus.transistor) mos = &device;
    }
    if (mos == nullptr) throw Error(label + ": " + stimulus.transistor + " is not a transistor of " + cell.name);

    Transient run(circuit, settings.solver, label);
    const Waveforms& waves = run.waveforms();
    const bool starts_high = waves.net(stimulus.output).front() > 0.5 * settings.vdd;
    if (starts_high != stimulus.output_high) {
        throw Error(label + ": the output starts " + (starts_high ? "high" : "low") + ", not " +
                    (stimulus.output_high ? "high" : "low"));
    }

    // Conductance at recorded point k, and between points k - 1 and k with the
    // nets interpolated linearly and the sources taken exactly
    auto level = [&](const std::string& net, size_t k, double t) {
        auto source = circuit.sources.find(net);
        if (source != circuit.sources.end()) return source->second.at(t);
        const auto& trace = waves.net(net);
        if (k == 0) return trace[0];
        const double t0 = waves.time[k - 1];
        const double t1 = waves.time[k];
        const double share = t1 > t0 ? (t - t0) / (t1 - t0) : 1.0;
        return trace[k - 1] + share * (trace[k] - trace[k - 1]);
    };
    auto conductance = [&](size_t k, double t) {
        return channel_conductance(*mos, level(mos->gate, k, t), level(mos->drain, k, t),
                                   level(mos->source, k, t), level(mos->bulk, k, t));
    };
    const double before = conductance(0, waves.time[0]);
    if (!(before > 0.0) || !std::isfinite(before)) {
        throw Error(label + ": conductance of " + mos->name + " before the edge is " + format(before) + " S");
    }
    // Run until a recorded point lies below the target
    auto first_below = [&](double share) -> size_t {
        for (size_t k = 1; k < waves.time.size(); ++k) {
            if (conductance(k, waves.time[k]) <= share * before) return k;
        }
        return 0;
    };
    double stop = 2.0 * edge_time(slew, settings.thresholds, stimulus.input_rises);
    for (int used = 0;; ++used) {
        if (stop > run.now()) run.run_until(stop);
        if (first_below(kDisableConductanceShare) > 0) break;
        if (used >= settings.extensions) {
            throw Error(label + ": conductance of " + mos->name + " did not fall to " +
                        format(kDisableConductanceShare * 100.0) + "% by " + format(run.now()) + " s after " +
                        std::to_string(settings.extensions) + " extensions");
        }
        stop *= 2.0;
    }

    // Bisection inside the interval of the first point below the target
    const size_t below = first_below(kDisableConductanceShare);
    double low = waves.time[below - 1];
    double high = waves.time[below];
    const double span = high - low;
    for (int iteration = 0; iteration < 60 && high - low > 1e-6 * span; ++iteration) {
        const double middle = 0.5 * (low + high);
        (conductance(below, middle) <= kDisableConductanceShare * before ? high : low) = middle;
    }
    const double crossed = 0.5 * (low + high);
    const double edge_end = edge_time(slew, settings.thresholds, stimulus.input_rises);
    check_output_holds(waves.time, waves.net(stimulus.output), stimulus.output_high, std::max(crossed, edge_end),
                       settings, label);

    const double threshold = settings.thresholds.input * settings.vdd;
    const double input_time = crossing_time(waves.time, waves.net(stimulus.input), threshold,
                                            stimulus.input_rises, 0.0, label + " input");
    ArcTiming timing;
    timing.delay = crossed - input_time;
    timing.transition = 0.0;
    timing.output_rises = !stimulus.output_high;
    return timing;
}

PinCapacitance pin_capacitance_edges(const Cell& cell, const DeviceLookup& lookup,
                                     const BenchSettings& settings, const std::string& pin,
                                     const Assignment& side, const EdgeRails& rails, double slew,
                                     double load, const std::string& label,
                                     const GateShifts& shifts) {
    // Charge over the swing does not depend on the edge, so the pin bench
    // keeps the straight ramp and settle rules of the ngspice capacitance check
    BenchSettings ramped = settings;
    ramped.thresholds.edges = {};

    PinCapacitance result;
    for (bool rises : {true, false}) {
        const Assignment& ends = rises ? rails.after_rise : rails.after_fall;
        const std::string edge_label = label + (rises ? ", rising " : ", falling ") + pin;
        const Circuit circuit = bench_circuit(cell, lookup, ramped, pin, rises, side,
                                              cell_outputs(cell), slew, load, edge_label, shifts);
        const double length = ramp_time(slew, settings.thresholds);

        // Run until every node has settled and every stage output is on its rail
        Transient run(circuit, settings.solver, edge_label);
        double stop = 2.0 * length;
        for (int used = 0;; ++used) {
            run.run_until(stop);
            const Waveforms& waves = run.waveforms();
            const size_t last = waves.time.size() - 1;
            const double span = waves.time[last] - waves.time[last - 1];
            double fastest = 0.0;
            for (const auto& [net, trace] : waves.voltage) {
                fastest = std::max(fastest, std::abs(trace[last] - trace[last - 1]) / span);
            }
            std::string off_rail;
            for (const auto& [net, high] : ends) {
                if (net == pin) continue;
                const double level = waves.net(net).back();
                if (std::abs(level - (high ? settings.vdd : 0.0)) > kRailShare * settings.vdd) off_rail = net;
            }
            if (fastest * length <= kSettleFraction * settings.vdd && off_rail.empty()) break;
            if (used >= settings.extensions) {
                throw Error(edge_label + ": " +
                            (off_rail.empty() ? "nodes still move " + format(fastest) + " V/s"
                                              : "net " + off_rail + " is still off its rail") +
                            " at " + format(run.now()) + " s after " + std::to_string(settings.extensions) +
                            " extensions");
            }
            stop *= 2.0;
        }

        const double charge = run.waveforms().source_charge(pin).back();
        (rises ? result.rise : result.fall) = (rises ? charge : -charge) / settings.vdd;
    }
    return result;
}

double pin_capacitance(const Cell& cell, const DeviceLookup& lookup,
                       const BenchSettings& settings, const std::string& pin,
                       const Assignment& side, const EdgeRails& rails, double slew, double load,
                       const std::string& label, const GateShifts& shifts) {
    PinCapacitance edges =
        pin_capacitance_edges(cell, lookup, settings, pin, side, rails, slew, load, label, shifts);
    return 0.5 * (edges.rise + edges.fall);
}

}  // namespace oa
