// ------------------------------------------------------------------
// capacitance.cpp  Pin capacitance against ngspice charge
// ------------------------------------------------------------------
#include "checks/capacitance.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>

#include "checks/reference.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/workers.hpp"
#include "deck/deck.hpp"
#include "solver/arc_bench.hpp"
#include "solver/measure.hpp"

namespace oa::checks {

namespace {

// A bench has settled when no settle net moves faster than this share of VDD
// per ramp time and its stage outputs are on their rails, the rules the
// solver's pin bench stops on. A fixed charge
// step would never be met, because the inner nodes of a series stack creep
// with the log of time (nor3_2 A rise gains 0.25% per doubling at 1.2 V).
constexpr double kSettleFraction = 1e-3;

// Share of the run over which the end slope is taken
constexpr double kSettleWindow = 0.02;

constexpr double kIntegratorCapacitance = 1e-15;   // F

std::string format_value(double value, const char* format) {
    char buffer[48];
    std::snprintf(buffer, sizeof buffer, format, value);
    return buffer;
}

std::string edge_name(bool rises) { return rises ? "rise" : "fall"; }

std::string bench_label(const std::string& cell, const ChargeBench& bench) {
    return cell + " " + bench.pin + " " + edge_name(bench.rises);
}

bool contains(const std::vector<std::string>& names, const std::string& name) {
    return std::find(names.begin(), names.end(), name) != names.end();
}

// Deck node of a cell net in bench n; the bench pin is the source node
std::string bench_node(const Cell& cell, const std::string& net, const ChargeBench& bench,
                       const std::string& index) {
    if (net == bench.pin) return "b" + index + "_pin";
    if (contains(cell.ports, net)) return "b" + index + "_" + net;
    return "xb" + index + "." + net;
}

std::string charge_nodes(const Cell& cell, const std::vector<std::string>& outputs,
                         const ChargeBench& bench, const std::string& index) {
    std::map<std::string, std::string> named = {{bench.pin, bench_node(cell, bench.pin, bench, index)}};
    for (const auto& output : outputs) named[output] = bench_node(cell, output, bench, index);
    return bench_instance_nodes(cell, outputs, named, bench.side, index,
                                bench_label(cell.name, bench));
}

std::vector<ChargeBench> cell_benches(const CellLogic& logic, bool swing_only = false) {
    std::vector<ChargeBench> benches;
    for (const auto& pin : logic.inputs) {
        if (swing_only && centred_pin(logic, pin)) continue;
        Assignment side = capacitance_side_state(logic, pin);
        for (bool rises : {true, false}) benches.push_back({pin, rises, side});
    }
    if (benches.empty() && !swing_only) throw Error(logic.cell + ": no input pins to measure");

    // Three-state outputs with the driver off
    for (const auto& output : logic.outputs) {
        if (!logic.three_state.count(output)) continue;
        Assignment side = driver_off_state(logic, output);
        for (bool rises : {true, false}) benches.push_back({output, rises, side});
    }
    return benches;
}

double settle_window(double run_length) { return kSettleWindow * run_length; }

// Run length of a deck, long enough for the ramp whatever the caller asks
double deck_length(const SwitchThresholds& thresholds, const ChargePoint& point, double run_length) {
    double ramp = ramp_time(point.slew, thresholds);
    return std::max(run_length, 1.1 * (ramp + ramp / 20.0));
}

}  // namespace

// ------------------------------------------------------------------
// Error rule
// ------------------------------------------------------------------

CapacitanceError judge_capacitance(double library, double spice) {
    if (!std::isfinite(library) || !std::isfinite(spice)) throw Error("a compared capacitance is not finite");
    if (!(spice > 0.0)) throw Error("ngspice capacitance " + format_value(spice, "%g") + " F is not positive");
    CapacitanceError result;
    result.library = library;
    result.spice   = spice;
    result.error   = std::abs(library - spice) / spice;
    result.pass    = result.error <= kCapacitanceLimit;
    return result;
}

size_t worst_capacitance(const std::vector<CapacitanceError>& errors) {
    if (errors.empty()) throw Error("no capacitances to pick the worst from");
    size_t worst = 0;
    for (size_t n = 1; n < errors.size(); ++n) {
        if (errors[n].error > errors[worst].error) worst = n;
    }
    return worst;
}

// ------------------------------------------------------------------
// Bench point
// ------------------------------------------------------------------

ChargePoint charge_point(const LibertyHeader& header) {
    std::string load_unit = header.capacitive_load_name;
    std::transform(load_unit.begin(), load_unit.end(), load_unit.begin(),
                   [](unsigned char c) { return std::tolower(c); });
    if (header.time_unit != "1ns") {
        throw Error(header.source + ": time_unit is " + header.time_unit + ", the delay index is read in ns");
    }
    if (header.capacitive_load_scale != 1.0 || load_unit != "pf") {
        throw Error(header.source + ": capacitive_load_unit is not (1, pf), the load index is read in pF");
    }
    const TableTemplate& delay = header.delay_template;
    if (delay.index_1.empty() || delay.index_2.empty()) {
        throw Error(header.source + ": delay template " + delay.name + " has an empty index");
    }
    ChargePoint point;
    point.slew = delay.index_1.front() * 1e-9;
    point.load = delay.index_2.front() * 1e-12;
    if (!(point.slew > 0.0) || !(point.load > 0.0)) {
        throw Error(header.source + ": first delay index entries must be positive");
    }
    return point;
}

double heavy_load(const LibertyHeader& header) {
    const ChargePoint point = charge_point(header);
    const double load = header.delay_template.index_2.back() * 1e-12;
    if (!(load > point.load)) throw Error(header.source + ": the load index does not rise to a last entry");
    return load;
}

// ------------------------------------------------------------------
// Deck
// ------------------------------------------------------------------

std::vector<std::string> settle_nets(const Cell& cell) {
    std::set<std::string> channel;
    for (const auto& transistor : cell.transistors) {
        for (const std::string& net : {transistor.drain, transistor.source}) {
            if (!cell.is_supply(net)) channel.insert(net);
        }
    }
    std::vector<std::string> nets;
    for (const auto& port : cell.ports) {
        if (channel.count(port)) nets.push_back(port);
    }
    for (const auto& net : channel) {
        if (!contains(cell.ports, net)) nets.push_back(net);
    }
    return nets;
}

std::string pin_charge_deck(const Cell& cell, const std::vector<std::string>& outputs,
                            const std::vector<ChargeBench>& benches, const Corner& corner,
                            const SwitchThresholds& thresholds, const ChargePoint& point,
                            double run_length, int step_divisor) {
    if (benches.empty()) throw Error("pin charge deck for " + cell.name + " has no benches");
    if (step_divisor < 1) throw Error("step divisor must be positive");
    if (!(corner.vdd > 0.0)) throw Error("corner " + corner.name + " has no supply");
    if (!(point.load > 0.0)) throw Error("pin charge load must be positive");
    for (const auto& output : outputs) {
        if (!contains(cell.ports, output)) throw Error("cell " + cell.name + " has no output " + output);
    }

    fs::path template_path = spice_template("pin_charge.sp");
    DeckParts parts = split_template(template_path);
    const double vdd = corner.vdd;
    const double stop = deck_length(thresholds, point, run_length);
    const double final_time = 0.999 * stop;
    const double early_time = final_time - settle_window(stop);
    const std::vector<std::string> nets = settle_nets(cell);

    std::string text;
    for (size_t n = 0; n < benches.size(); ++n) {
        const ChargeBench& bench = benches[n];
        const std::string index = std::to_string(n);
        const double ramp = ramp_time(point.slew, thresholds);
        const double ramp_start = ramp / 20.0;

        std::string loads;
        for (const auto& output : outputs) {
            if (output == bench.pin) continue;
            loads += "cb" + index + "_" + output + " " + bench_node(cell, output, bench, index) + " 0 " +
                     spice_number(point.load) + "\n";
        }
        std::string settle;
        for (size_t k = 0; k < nets.size(); ++k) {
            std::string name = "b" + index + "_s" + std::to_string(k);
            std::string node = bench_node(cell, nets[k], bench, index);
            settle += ".meas tran " + name + "_end find v(" + node + ") at=" + spice_number(final_time) + "\n";
            settle += ".meas tran " + name + "_early find v(" + node + ") at=" + spice_number(early_time) + "\n";
        }
        if (!loads.empty()) loads.pop_back();
        if (!settle.empty()) settle.pop_back();

        std::map<std::string, std::string> values = {
            {"bench",       index},
            {"pin",         bench.pin},
            {"edge",        edge_name(bench.rises)},
            {"start_level", spice_number(bench.rises ? 0.0 : vdd)},
            {"end_level",   spice_number(bench.rises ? vdd : 0.0)},
            {"ramp_start",  spice_number(ramp_start)},
            {"ramp_end",    spice_number(ramp_start + ramp)},
            {"nodes",       charge_nodes(cell, outputs, bench, index)},
            {"cell",        cell.name},
            {"loads",       loads},
            {"integrator",  spice_number(kIntegratorCapacitance)},
            {"final_time",  spice_number(final_time)},
            {"settle",      settle},
        };
        text += render_text(parts.bench, template_path.string(), values);
    }

    return assemble_deck(parts, template_path, corner, text, stop / step_divisor, stop);
}

// ------------------------------------------------------------------
// Runs
// ------------------------------------------------------------------

std::vector<BenchReading> read_bench_readings(const SpiceResult& result, size_t bench_count,
                                              const std::vector<std::string>& nets, double window_s) {
    if (!(window_s > 0.0)) throw Error("settle window must be positive");
    std::vector<BenchReading> readings(bench_count);
    for (size_t n = 0; n < bench_count; ++n) {
        const std::string bench = "b" + std::to_string(n);
        readings[n].charge = spice_value(result, bench + "_charge") * kIntegratorCapacitance;
        for (size_t k = 0; k < nets.size(); ++k) {
            const std::string name = bench + "_s" + std::to_string(k);
            double end = spice_value(result, name + "_end");
            double early = spice_value(result, name + "_early");
            double slope = std::abs(end - early) / window_s;
            readings[n].end_levels[nets[k]] = end;
            if (k == 0 || slope > readings[n].fastest) {
                readings[n].fastest = slope;
                readings[n].fastest_net = nets[k];
            }
        }
    }
    return readings;
}

std::string net_off_rail(const BenchReading& reading, const Assignment& rails, double vdd) {
    for (const auto& [net, high] : rails) {
        const auto level = reading.end_levels.find(net);
        if (level == reading.end_levels.end()) throw Error("no end level of rail net " + net);
        if (std::abs(level->second - (high ? vdd : 0.0)) > kRailShare * vdd) return net;
    }
    return "";
}

CellCharges ngspice_pin_charges(const std::string& cell_name, const Corner& corner,
                                const SwitchThresholds& thresholds, const ChargePoint& point,
                                const fs::path& folder, const ChargeSettings& settings) {
    const Cell cell = read_spice_cell(kit::stdcell_spice(), cell_name);
    const CellLogic logic = analyse(cell);
    const std::vector<ChargeBench> benches = cell_benches(logic, settings.swing_only);
    const std::vector<std::string> nets = settle_nets(cell);
    const std::string stem = settings.deck_name.empty() ? cell_name : settings.deck_name;

    CellCharges charges;
    if (benches.empty()) return charges;
    for (const auto& bench : benches) charges.side[bench.pin] = bench.side;

    // Benches share one run length, so the ones still moving are rerun together
    std::vector<size_t> pending(benches.size());
    for (size_t n = 0; n < pending.size(); ++n) pending[n] = n;
    // Runs end where the solver's pin bench may end, twice the ramp after it
    // starts and each doubling of that. The stack node behind a three-state
    // output charges through a weak device and creeps with the log of time, so
    // a charge is only comparable at the same stop.
    const double ramp = ramp_time(point.slew, thresholds);
    double after_ramp_start = 2.0 * ramp;

    for (int attempt = 0; !pending.empty(); ++attempt) {
        std::vector<ChargeBench> batch;
        for (size_t index : pending) batch.push_back(benches[index]);
        const double length = ramp / 20.0 + after_ramp_start;
        const double stop = deck_length(thresholds, point, length);
        std::string deck = pin_charge_deck(cell, logic.outputs, batch, corner, thresholds, point, length,
                                           settings.step_divisor);
        SpiceResult result = run_ngspice(folder, stem + "_" + std::to_string(attempt) + ".sp", deck);
        std::vector<BenchReading> readings = read_bench_readings(result, batch.size(), nets, settle_window(stop));
        charges.longest_run = stop;

        std::vector<size_t> still_moving;
        for (size_t n = 0; n < batch.size(); ++n) {
            const ChargeBench& bench = batch[n];
            const BenchReading& reading = readings[n];
            const std::string off_rail =
                net_off_rail(reading, rails_after_edge(logic, bench.pin, bench.rises, bench.side), corner.vdd);
            if (reading.fastest * ramp > kSettleFraction * corner.vdd || !off_rail.empty()) {
                if (attempt >= settings.longer_runs) {
                    throw Error(bench_label(cell_name, bench) + ": net " +
                                (off_rail.empty() ? reading.fastest_net + " still moves " +
                                                        format_value(reading.fastest, "%.4g") + " V/s"
                                                  : off_rail + " is still off its rail") +
                                " at " + format_value(stop, "%.4g") + " s after " +
                                std::to_string(settings.longer_runs) + " longer runs");
                }
                still_moving.push_back(pending[n]);
                continue;
            }

            double capacitance = (bench.rises ? reading.charge : -reading.charge) / corner.vdd;
            if (!(capacitance > 0.0)) {
                throw Error(bench_label(cell_name, bench) + ": charge " + format_value(reading.charge, "%.4g") +
                            " C flows the wrong way");
            }
            (bench.rises ? charges.rise : charges.fall)[bench.pin] = capacitance;
        }
        pending = still_moving;
        after_ramp_start *= 2.0;
    }
    return charges;
}

double charge_step_move(const std::string& cell_name, const Corner& corner,
                        const SwitchThresholds& thresholds, const ChargePoint& point,
                        const fs::path& folder, int step_divisor) {
    ChargeSettings settings;
    settings.step_divisor = step_divisor;
    settings.deck_name = cell_name + "_settle";
    CellCharges settled = ngspice_pin_charges(cell_name, corner, thresholds, point, folder, settings);

    // Both runs take the longest settled length, so only the step differs
    const Cell cell = read_spice_cell(kit::stdcell_spice(), cell_name);
    const CellLogic logic = analyse(cell);
    const std::vector<ChargeBench> benches = cell_benches(logic);
    const std::vector<std::string> nets = settle_nets(cell);
    const double window = settle_window(settled.longest_run);
    std::vector<std::vector<BenchReading>> readings;
    for (int divisor : {step_divisor, 2 * step_divisor}) {
        std::string deck = pin_charge_deck(cell, logic.outputs, benches, corner, thresholds, point,
                                           settled.longest_run, divisor);
        std::string name = cell_name + "_divisor" + std::to_string(divisor) + ".sp";
        readings.push_back(read_bench_readings(run_ngspice(folder, name, deck), benches.size(), nets, window));
    }

    double worst = 0.0;
    for (size_t n = 0; n < benches.size(); ++n) {
        double first = readings[0][n].charge;
        if (first == 0.0) throw Error(bench_label(cell_name, benches[n]) + ": zero charge in the step check");
        worst = std::max(worst, std::abs(readings[1][n].charge - first) / std::abs(first));
    }
    return worst;
}

// ------------------------------------------------------------------
// Charge until the output has switched
// ------------------------------------------------------------------

ReferenceStage reference_round(const Corner& corner, const SwitchThresholds& thresholds, double input_capacitance,
                               double rise_input_slew, double fall_input_slew, const fs::path& folder,
                               const std::string& deck_name) {
    if (!(input_capacitance > 0.0)) throw Error("reference stage: input capacitance must be positive");
    if (!(rise_input_slew > 0.0) || !(fall_input_slew > 0.0)) {
        throw Error("reference stage: input slews must be positive");
    }
    const double vdd = corner.vdd;
    const double load = kEdgeFanout * input_capacitance;
    const double slowest = std::max(rise_input_slew, fall_input_slew);
    double stop = 1.1 * longest_edge_time(slowest, thresholds) + first_run_length(corner, slowest, load);
    const int longer_runs = 6;
    for (int attempt = 0;; ++attempt) {
        std::map<std::string, std::string> values = {
            {"rise_input", edge_points(vdd, true, rise_input_slew, thresholds,
                                       edge_start(rise_input_slew, thresholds, true))},
            {"fall_input", edge_points(vdd, false, fall_input_slew, thresholds,
                                       edge_start(fall_input_slew, thresholds, false))},
            {"load",       spice_number(load)},
            {"low_level",  spice_number(thresholds.slew_low * vdd)},
            {"high_level", spice_number(thresholds.slew_high * vdd)},
            {"step",       spice_number(stop / 4000.0)},
            {"stop",       spice_number(stop)},
        };
        const std::string deck = render_corner_deck(spice_template("reference_stage.sp"), corner, values);
        std::set<std::string> failed;
        const SpiceResult result =
            run_measures(folder, deck_name + "_" + std::to_string(attempt) + ".sp", deck, failed);
        if (!failed.empty()) {
            if (attempt >= longer_runs) {
                throw Error("reference stage at " + corner.name + ": no output slew after " +
                            std::to_string(longer_runs) + " longer runs");
            }
            stop *= 2.0;
            continue;
        }
        ReferenceStage stage;
        stage.rise_slew = spice_value(result, "rise_slew");
        stage.fall_slew = spice_value(result, "fall_slew");
        stage.load = input_capacitance;
        if (!(stage.rise_slew > 0.0) || !(stage.fall_slew > 0.0)) {
            throw Error("reference stage at " + corner.name + ": an output slew is not positive");
        }
        return stage;
    }
}

ReferenceStage ngspice_reference_stage(const Corner& corner, const SwitchThresholds& thresholds,
                                       double input_capacitance, double first_slew, const fs::path& folder) {
    double rise = first_slew;
    double fall = first_slew;
    for (int round = 1; round <= kReferenceRounds; ++round) {
        ReferenceStage stage = reference_round(corner, thresholds, input_capacitance, rise, fall, folder,
                                               "reference_" + std::to_string(round));
        const double move = std::max(std::abs(stage.rise_slew - rise) / rise, std::abs(stage.fall_slew - fall) / fall);
        rise = stage.rise_slew;
        fall = stage.fall_slew;
        if (move <= kReferenceSlewMove) {
            stage.rounds = round;
            return stage;
        }
    }
    throw Error("reference stage at " + corner.name + ": slews still move after " +
                std::to_string(kReferenceRounds) + " rounds");
}

bool centred_pin(const CellLogic& logic, const std::string& pin) {
    return capacitance_output(logic, pin).has_value();
}

std::vector<StageBench> receiver_benches(const CellLogic& logic, double heavy_load) {
    if (!(heavy_load > 0.0)) throw Error(logic.cell + ": the heavy receiver load must be positive");
    std::vector<StageBench> benches;
    for (const auto& pin : logic.inputs) {
        if (!centred_pin(logic, pin)) continue;
        const Assignment side = capacitance_side_state(logic, pin);
        for (bool node_rises : {true, false}) {
            for (double load : {0.0, heavy_load}) benches.push_back({pin, node_rises, side, load, 0.0});
        }
    }
    return benches;
}

std::vector<double> check_ladder_capacitances(double input_capacitance) {
    return ladder_capacitances(input_capacitance, kCheckLadderRatio, kCheckLadderLow, kCheckLadderHigh);
}

std::vector<StageBench> ladder_benches(double input_capacitance) {
    std::vector<StageBench> benches;
    const std::vector<double> capacitance = check_ladder_capacitances(input_capacitance);
    for (bool node_rises : {true, false}) {
        for (double capacitor : capacitance) benches.push_back({"", node_rises, {}, 0.0, capacitor});
    }
    return benches;
}

namespace {

std::string stage_title(const StageBench& bench) {
    const std::string edge = bench.node_rises ? "rising" : "falling";
    if (bench.pin.empty()) return format_value(bench.capacitor * 1e15, "%.6g") + " fF, node " + edge;
    return bench.pin + " " + edge + ", outputs " +
           (bench.load > 0.0 ? "at " + format_value(bench.load * 1e15, "%.6g") + " fF" : "unloaded");
}

}  // namespace

std::string pin_stage_deck(const Cell* cell, const std::vector<StageBench>& benches, const Corner& corner,
                           const SwitchThresholds& thresholds, const ReferenceStage& reference, double stop,
                           int step_divisor) {
    if (benches.empty()) throw Error("pin stage deck has no benches");
    if (step_divisor < 1) throw Error("step divisor must be positive");
    if (!(corner.vdd > 0.0)) throw Error("corner " + corner.name + " has no supply");
    if (!(stop > 0.0)) throw Error("pin stage run length must be positive");
    if (!(reference.load > 0.0) || !(reference.rise_slew > 0.0) || !(reference.fall_slew > 0.0)) {
        throw Error("pin stage deck: the reference stage needs a positive load and slews");
    }

    fs::path template_path = spice_template("pin_stage.sp");
    DeckParts parts = split_template(template_path);
    const double vdd = corner.vdd;
    std::string text;
    for (size_t n = 0; n < benches.size(); ++n) {
        const StageBench& bench = benches[n];
        const std::string index = std::to_string(n);
        const std::string label = (cell ? cell->name + " " : std::string("ladder ")) + stage_title(bench);
        if (!(bench.load >= 0.0)) throw Error(label + ": the receiver load is negative");

        std::string receiver;
        if (bench.pin.empty()) {
            if (!(bench.capacitor > 0.0)) throw Error(label + ": the capacitor must be positive");
            receiver = "cb" + index + "_pin b" + index + "_node 0 " + spice_number(bench.capacitor);
        } else {
            if (cell == nullptr) throw Error(label + ": a pin bench needs its cell");
            const CellLogic logic = analyse(*cell);
            if (!contains(logic.inputs, bench.pin)) throw Error(label + ": " + bench.pin + " is not an input");
            std::map<std::string, std::string> named = {{bench.pin, "b" + index + "_node"}};
            for (const auto& output : logic.outputs) named[output] = "b" + index + "_" + output;
            receiver = "xb" + index + "_receiver " +
                       bench_instance_nodes(*cell, logic.outputs, named, bench.side, index, label) + " " +
                       cell->name;
            if (bench.load > 0.0) {
                for (const auto& output : logic.outputs) {
                    receiver += "\ncb" + index + "_" + output + " b" + index + "_" + output + " 0 " +
                                spice_number(bench.load);
                }
            }
        }

        // The driver inverts, so its input falls for a rising node
        const bool input_rises = !bench.node_rises;
        const double slew = bench.node_rises ? reference.fall_slew : reference.rise_slew;
        std::map<std::string, std::string> values = {
            {"bench",        index},
            {"title",        stage_title(bench)},
            {"input_points", edge_points(vdd, input_rises, slew, thresholds, edge_start(slew, thresholds, input_rises))},
            {"driver",       kEdgeDriver},
            {"node_load",    spice_number(kStageNodeInputs * reference.load)},
            {"next_load",    spice_number(kEdgeFanout * reference.load)},
            {"receiver",     receiver},
            {"input_level",  spice_number(thresholds.input * vdd)},
            {"output_level", spice_number(thresholds.output * vdd)},
            {"last_level",   spice_number(last_threshold(thresholds, input_rises) * vdd)},
            {"input_edge",   edge_name(input_rises)},
        };
        text += render_text(parts.bench, template_path.string(), values);
    }
    return assemble_deck(parts, template_path, corner, text, stop / step_divisor, stop);
}

double stage_run_length(const Corner& corner, const SwitchThresholds& thresholds, const ReferenceStage& reference) {
    const double slowest = std::max(reference.rise_slew, reference.fall_slew);
    return 1.1 * longest_edge_time(slowest, thresholds) +
           2.0 * first_run_length(corner, slowest, (kStageNodeInputs + 2.0) * reference.load);
}

StageRun ngspice_stage_delays(const Cell* cell, const std::vector<StageBench>& benches, const Corner& corner,
                              const SwitchThresholds& thresholds, const ReferenceStage& reference,
                              double first_stop, const fs::path& folder, const std::string& stem,
                              const ChargeSettings& settings, int workers, const std::vector<double>* stops) {
    if (benches.empty()) throw Error(stem + ": no stage benches");
    if (stops != nullptr && stops->size() != benches.size()) throw Error(stem + ": one stop per bench is needed");
    StageRun run;
    run.delay.assign(benches.size(), 0.0);
    run.stops.assign(benches.size(), 0.0);
    // Each worker runs in a folder of its own, because a run copies the kit's
    // .spiceinit beside its deck
    run_jobs(benches.size(), workers, [&](size_t index, int worker) {
        const fs::path worker_folder = folder / ("worker" + std::to_string(worker));
        const std::vector<StageBench> batch = {benches[index]};
        double stop = stops != nullptr ? (*stops)[index] : first_stop;
        for (int attempt = 0;; ++attempt) {
            const std::string deck =
                pin_stage_deck(cell, batch, corner, thresholds, reference, stop, settings.step_divisor);
            std::set<std::string> failed;
            const SpiceResult result =
                run_measures(worker_folder, stem + "_" + std::to_string(index) + "_" + std::to_string(attempt) + ".sp",
                             deck, failed);
            if (!failed.empty()) {
                if (attempt >= settings.longer_runs) {
                    throw Error(stem + " " + stage_title(batch[0]) + ": " + *failed.begin() + " failed at " +
                                format_value(stop, "%.4g") + " s after " + std::to_string(settings.longer_runs) +
                                " longer runs");
                }
                stop *= 2.0;
                continue;
            }
            const double delay = spice_value(result, "b0_delay");
            if (!(delay > 0.0)) {
                throw Error(stem + " " + stage_title(batch[0]) + ": delay " + format_value(delay, "%.4g") +
                            " s is not positive");
            }
            run.delay[index] = delay;
            run.stops[index] = stop;
            return;
        }
    });
    run.stop = *std::max_element(run.stops.begin(), run.stops.end());
    return run;
}

namespace {

StageLadder ladder_from_run(const std::vector<double>& capacitance, const StageRun& run) {
    StageLadder ladder;
    ladder.capacitance = capacitance;
    const size_t steps = capacitance.size();
    if (run.delay.size() != 2 * steps) throw Error("ladder run has " + std::to_string(run.delay.size()) + " delays");
    ladder.rise_delay.assign(run.delay.begin(), run.delay.begin() + steps);
    ladder.fall_delay.assign(run.delay.begin() + steps, run.delay.end());
    return ladder;
}

// Centred capacitance per pin from the four delays of each pin's benches, in
// the order of receiver_benches
CellCharges centred_from_run(const std::string& cell_name, const std::vector<StageBench>& benches,
                             const StageRun& run, const StageLadder& ladder) {
    if (benches.size() % 4 != 0 || run.delay.size() != benches.size()) {
        throw Error(cell_name + ": stage benches come in fours, one delay each");
    }
    CellCharges charges;
    for (size_t n = 0; n < benches.size(); n += 4) {
        const std::string& pin = benches[n].pin;
        ReceiverDelays delays;
        delays.light_rise = run.delay[n];
        delays.heavy_rise = run.delay[n + 1];
        delays.light_fall = run.delay[n + 2];
        delays.heavy_fall = run.delay[n + 3];
        const PinCapacitance centred = centred_capacitance(delays, ladder, cell_name + " " + pin);
        charges.rise[pin] = centred.rise;
        charges.fall[pin] = centred.fall;
        charges.side[pin] = benches[n].side;
    }
    charges.longest_run = run.stop;
    return charges;
}

}  // namespace

StageLadder ngspice_stage_ladder(const Corner& corner, const SwitchThresholds& thresholds,
                                 const ReferenceStage& reference, const fs::path& folder,
                                 const ChargeSettings& settings, int workers) {
    const StageRun run = ngspice_stage_delays(nullptr, ladder_benches(reference.load), corner, thresholds, reference,
                                              stage_run_length(corner, thresholds, reference), folder,
                                              settings.deck_name.empty() ? "ladder" : settings.deck_name + "_ladder",
                                              settings, workers);
    return ladder_from_run(check_ladder_capacitances(reference.load), run);
}

CellCharges ngspice_centred_capacitances(const std::string& cell_name, const Corner& corner,
                                         const SwitchThresholds& thresholds, const ReferenceStage& reference,
                                         const StageLadder& ladder, double heavy_load, const fs::path& folder,
                                         const ChargeSettings& settings) {
    const Cell cell = read_spice_cell(kit::stdcell_spice(), cell_name);
    const std::vector<StageBench> benches = receiver_benches(analyse(cell), heavy_load);
    if (benches.empty()) return {};
    const std::string stem = (settings.deck_name.empty() ? cell_name : settings.deck_name) + "_stage";
    const StageRun run = ngspice_stage_delays(&cell, benches, corner, thresholds, reference,
                                              stage_run_length(corner, thresholds, reference), folder, stem,
                                              settings, 1);
    return centred_from_run(cell_name, benches, run, ladder);
}

double centred_step_move(const std::string& cell_name, const Corner& corner, const SwitchThresholds& thresholds,
                         const ReferenceStage& reference, const StageLadder& ladder, double heavy_load,
                         const fs::path& folder, int step_divisor, int workers) {
    const Cell cell = read_spice_cell(kit::stdcell_spice(), cell_name);
    const std::vector<StageBench> benches = receiver_benches(analyse(cell), heavy_load);
    if (benches.empty()) throw Error(cell_name + ": no centred pins for the step check");

    // The coarser step finds each deck's length and the ladder steps around
    // each pin's figure, one step either side of the pair that holds it
    ChargeSettings settings;
    settings.step_divisor = step_divisor;
    const double first = stage_run_length(corner, thresholds, reference);
    const StageRun found = ngspice_stage_delays(&cell, benches, corner, thresholds, reference, first, folder,
                                                cell_name + "_step_find", settings, workers);
    std::set<size_t> steps;
    for (size_t n = 0; n < benches.size(); n += 4) {
        for (bool rise : {true, false}) {
            const size_t light = rise ? n : n + 2;
            const double target = 0.5 * (found.delay[light] + found.delay[light + 1]);
            const std::vector<double>& delay = rise ? ladder.rise_delay : ladder.fall_delay;
            const size_t above = std::lower_bound(delay.begin(), delay.end(), target) - delay.begin();
            for (size_t step = above >= 2 ? above - 2 : 0; step <= std::min(above + 1, delay.size() - 1); ++step) {
                steps.insert(step);
            }
        }
    }
    std::vector<double> capacitance;
    for (size_t step : steps) capacitance.push_back(ladder.capacitance.at(step));
    std::vector<StageBench> rungs;
    for (bool node_rises : {true, false}) {
        for (double capacitor : capacitance) rungs.push_back({"", node_rises, {}, 0.0, capacitor});
    }
    const StageRun found_rungs = ngspice_stage_delays(nullptr, rungs, corner, thresholds, reference, first, folder,
                                                      "rungs_step_find", settings, workers);

    // Every deck runs again at its own length with the step halved
    settings.longer_runs = 0;
    settings.step_divisor = 2 * step_divisor;
    const std::string tag = "_step" + std::to_string(2 * step_divisor);
    const StageRun fine_cell = ngspice_stage_delays(&cell, benches, corner, thresholds, reference, first, folder,
                                                    cell_name + tag, settings, workers, &found.stops);
    const StageRun fine_rungs = ngspice_stage_delays(nullptr, rungs, corner, thresholds, reference, first, folder,
                                                     "rungs" + tag, settings, workers, &found_rungs.stops);
    const CellCharges coarse = centred_from_run(cell_name, benches, found, ladder_from_run(capacitance, found_rungs));
    const CellCharges fine = centred_from_run(cell_name, benches, fine_cell, ladder_from_run(capacitance, fine_rungs));

    double worst = 0.0;
    for (bool rise : {true, false}) {
        const auto& before = rise ? coarse.rise : coarse.fall;
        const auto& after = rise ? fine.rise : fine.fall;
        for (const auto& [pin, figure] : before) worst = std::max(worst, std::abs(after.at(pin) - figure) / figure);
    }
    return worst;
}

// ------------------------------------------------------------------
// Comparison
// ------------------------------------------------------------------

void match_pins(const LibraryTables& library, const CellData& cell, const CellLogic& logic) {
    const std::string where = library.origin + ": " + cell.name;
    for (const auto& pin : logic.inputs) {
        bool found = false;
        for (const auto& candidate : cell.pins) {
            found = found || (candidate.name == pin && candidate.direction == "input");
        }
        if (!found) throw Error(where + " lacks input pin " + pin + " of the kit netlist");
    }
    for (const auto& [output, expression] : logic.three_state) {
        bool found = false;
        for (const auto& candidate : cell.pins) {
            found = found || (candidate.name == output && !candidate.three_state.empty());
        }
        if (!found) throw Error(where + " lacks three_state on output " + output + " of the kit netlist");
    }

    for (const auto& pin : cell.pins) {
        const std::string label = where + " pin " + pin.name;
        const bool charged = library.capacitance.count({cell.name, pin.name}) != 0;
        if (pin.direction == "input") {
            if (!contains(logic.inputs, pin.name)) throw Error(label + " is not an input of the kit netlist");
        } else if (pin.three_state.empty()) {
            if (charged) throw Error(label + " is an output with a capacitance but no three_state");
            continue;
        } else if (!logic.three_state.count(pin.name)) {
            throw Error(label + " has a three_state but is no three-state output of the kit netlist");
        }
        if (!charged) throw Error(label + " has no capacitance");
        if (!(pin.rise_capacitance > 0.0)) throw Error(label + " has no positive rise_capacitance");
        if (!(pin.fall_capacitance > 0.0)) throw Error(label + " has no positive fall_capacitance");
    }
}

std::vector<std::string> charged_pins(const CellData& cell) {
    std::vector<std::string> pins = input_pins(cell);
    for (const auto& pin : cell.pins) {
        if (pin.direction != "input" && !pin.three_state.empty()) pins.push_back(pin.name);
    }
    return pins;
}

CapacitanceReport compare_capacitances(const LibraryTables& library,
                                       const std::map<PinKey, SpiceCapacitance>& spice) {
    const double unit = library.units.capacitance;
    if (!(unit > 0.0)) throw Error(library.origin + ": capacitance unit is not set");

    CapacitanceReport report;
    std::set<PinKey> compared;
    std::vector<CapacitanceError> errors;
    for (const auto& cell : library.cells) {
        for (const auto& pin : charged_pins(cell)) {
            PinKey key{cell.name, pin};
            auto found = spice.find(key);
            if (found == spice.end()) {
                throw Error(library.origin + ": no ngspice figure for " + cell.name + " pin " + pin);
            }
            compared.insert(key);

            const PinData& data = find_pin(cell, pin);
            const SpiceCapacitance& measured = found->second;
            const double capacitance = library.pin_capacitance(cell.name, pin);
            std::vector<std::pair<std::string, CapacitanceError>> judged = {
                {"rise_capacitance", judge_capacitance(data.rise_capacitance * unit, measured.rise)},
                {"fall_capacitance", judge_capacitance(data.fall_capacitance * unit, measured.fall)},
                {"capacitance",      judge_capacitance(capacitance * unit, 0.5 * (measured.rise + measured.fall))},
            };
            for (const auto& [kind, error] : judged) {
                report.rows.push_back({cell.name, pin, kind, error});
                errors.push_back(error);
            }
        }
    }
    for (const auto& [key, figure] : spice) {
        if (!compared.count(key)) {
            throw Error(library.origin + ": " + key.first + " pin " + key.second +
                        " is measured but not in the library");
        }
    }

    report.worst = worst_capacitance(errors);
    report.pass = std::all_of(errors.begin(), errors.end(), [](const CapacitanceError& error) { return error.pass; });
    return report;
}

// ------------------------------------------------------------------
// Check
// ------------------------------------------------------------------

int run_capacitance_check(const fs::path& liberty, const Corner& corner, std::ostream& out) {
    LibraryTables library = read_corner_library(liberty, corner);
    const SwitchThresholds thresholds = bench_thresholds(library.thresholds, liberty.string());
    const SwitchThresholds edges = library_thresholds(library);
    ChargePoint point = charge_point(read_liberty_header(kit::typical_liberty()));

    // Pins against the kit netlists
    if (library.cells.empty()) throw Error(liberty.string() + ": no cells to check");
    for (const auto& cell : library.cells) {
        CellLogic logic = analyse(read_spice_cell(kit::stdcell_spice(), cell.name));
        match_pins(library, cell, logic);
    }

    // The reference stage: sg13g2_inv_1 A's charge over swing, then the slews
    fs::path run_root = kit::run_root() / "capacitance" / corner.name / liberty.stem();
    const CellCharges reference_charges =
        ngspice_pin_charges(kEdgeDriver, corner, thresholds, point, run_root / "reference");
    const double reference_input =
        0.5 * (reference_charges.rise.at(kEdgeDriverInput) + reference_charges.fall.at(kEdgeDriverInput));
    const ReferenceStage reference =
        ngspice_reference_stage(corner, edges, reference_input, point.slew, run_root / "reference");

    // The capacitor ladder of the stage
    const LibertyHeader header = read_liberty_header(kit::typical_liberty());
    const double heavy = heavy_load(header);
    const StageLadder ladder =
        ngspice_stage_ladder(corner, edges, reference, run_root / "ladder", ChargeSettings{}, worker_count());

    // Step checks, once per corner on the first cell. The divisor doubles by
    // count until halving the step moves no figure by over 0.2%.
    ChargeSettings settings;
    double move = 0.0;
    bool step_pass = false;
    for (int doubling = 0; doubling <= kChargeStepDoublings && !step_pass; ++doubling) {
        if (doubling > 0) settings.step_divisor *= 2;
        move = charge_step_move(library.cells.front().name, corner, thresholds, point, run_root / "step",
                                settings.step_divisor);
        step_pass = move <= kChargeStepMove;
    }
    ChargeSettings centred_settings;
    double centred_move = 0.0;
    bool centred_step_pass = false;
    for (int doubling = 0; doubling <= kChargeStepDoublings && !centred_step_pass; ++doubling) {
        if (doubling > 0) centred_settings.step_divisor *= 2;
        centred_move = centred_step_move(library.cells.front().name, corner, edges, reference, ladder, heavy,
                                         run_root / "step", centred_settings.step_divisor, worker_count());
        centred_step_pass = centred_move <= kChargeStepMove;
    }

    // The ladder and the cells' benches must share one step, so a ladder run
    // at a coarser step than the step check settled on is run again
    const StageLadder stepped_ladder =
        centred_settings.step_divisor == ChargeSettings{}.step_divisor
            ? ladder
            : ngspice_stage_ladder(corner, edges, reference, run_root / "ladder_stepped", centred_settings,
                                   worker_count());

    // One cell per job: the charge over swing of the pins that are written so,
    // and the centred capacitance of the others
    settings.swing_only = true;
    std::vector<CellCharges> swing(library.cells.size());
    std::vector<CellCharges> centred(library.cells.size());
    run_jobs(library.cells.size(), worker_count(), [&](size_t index, int worker) {
        fs::path folder = run_root / ("worker" + std::to_string(worker));
        swing[index] = ngspice_pin_charges(library.cells[index].name, corner, thresholds, point, folder, settings);
        centred[index] = ngspice_centred_capacitances(library.cells[index].name, corner, edges, reference, stepped_ladder,
                                                      heavy, folder, centred_settings);
    });

    std::map<PinKey, SpiceCapacitance> spice;
    std::map<PinKey, Assignment> sides;
    std::map<PinKey, std::string> measures;
    for (size_t index = 0; index < library.cells.size(); ++index) {
        const std::string& cell = library.cells[index].name;
        for (const CellCharges* charges : {&swing[index], &centred[index]}) {
            for (const auto& [pin, rise] : charges->rise) {
                if (spice.count({cell, pin})) throw Error(cell + " pin " + pin + " is measured twice");
                spice[{cell, pin}] = {rise, charges->fall.at(pin)};
                sides[{cell, pin}] = charges->side.at(pin);
                measures[{cell, pin}] = charges == &swing[index] ? "swing" : "centred";
            }
        }
    }
    CapacitanceReport report = compare_capacitances(library, spice);

    out << "capacitance check " << liberty.filename().string() << " corner " << corner.name << "\n";
    out << "swing: slew " << format_value(point.slew * 1e12, "%.2f") << " ps, load "
        << format_value(point.load * 1e15, "%.3f") << " fF\n";
    out << "centred: " << kEdgeDriver << " " << kEdgeDriverInput << " "
        << format_value(reference.load * 1e15, "%.4f") << " fF, rising edge "
        << format_value(reference.rise_slew * 1e12, "%.2f") << " ps, falling edge "
        << format_value(reference.fall_slew * 1e12, "%.2f") << " ps (" << reference.rounds
        << " rounds), outputs unloaded and at " << format_value(heavy * 1e15, "%.4g") << " fF, ladder of "
        << ladder.capacitance.size() << " capacitors\n";
    out << "cell              pin    side            measure   kind                lib_fF  spice_fF   error_%\n";
    for (const auto& row : report.rows) {
        char line[256];
        std::snprintf(line, sizeof line, "%-17s %-6s %-15s %-9s %-17s %8.4f  %8.4f  %8.3f  %s\n",
                      row.cell.c_str(), row.pin.c_str(), assignment_text(sides.at({row.cell, row.pin})).c_str(),
                      measures.at({row.cell, row.pin}).c_str(), row.kind.c_str(), row.error.library * 1e15,
                      row.error.spice * 1e15, 100.0 * row.error.error, row.error.pass ? "pass" : "FAIL");
        out << line;
    }

    const CapacitanceRow& worst = report.rows[report.worst];
    out << "worst: " << worst.cell << " " << worst.pin << " " << worst.kind << ", "
        << format_value(100.0 * worst.error.error, "%.3f") << "% off ngspice (limit "
        << format_value(100.0 * kCapacitanceLimit, "%.0f") << "%)\n";
    out << "step check: step of run length / " << settings.step_divisor << ", halving it moves the charge by at most "
        << format_value(100.0 * move, "%.4f") << "% (limit 0.2%) " << (step_pass ? "pass" : "FAIL") << "\n";

    out << "centred step check: step of run length / " << centred_settings.step_divisor
        << ", halving it moves the capacitance by at most " << format_value(100.0 * centred_move, "%.4f")
        << "% (limit 0.2%) " << (centred_step_pass ? "pass" : "FAIL") << "\n";

    bool pass = report.pass && step_pass && centred_step_pass;
    out << "capacitance check " << (pass ? "PASS" : "FAIL") << "\n";
    return pass ? 0 : 1;
}

}  // namespace oa::checks
