// ------------------------------------------------------------------
// path_check.cpp  OpenSTA path delay against ngspice
// ------------------------------------------------------------------
#include "checks/path_check.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <tuple>

#include "checks/reference.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "common/spice_run.hpp"
#include "common/workers.hpp"
#include "deck/deck.hpp"

namespace oa::checks {

// ------------------------------------------------------------------
// Paths
// ------------------------------------------------------------------

namespace {

PathCase chain_case(const std::string& name, int stages, double output_load) {
    PathCase path;
    path.name        = name;
    path.top_module  = "path_" + name;
    path.netlist     = fs::path("tests") / "cases" / ("path_" + name + ".v");
    path.deck        = "path_" + name + ".sp";
    path.input_port  = "in";
    path.output_port = "out";
    path.input_slew  = 120e-12;
    path.output_load = output_load;
    path.stages      = stages;
    return path;
}

// Stage outputs node_1 to node_7 and out, extra inverters' outputs
// extra_out_STAGE_INDEX, as spice/path_chains.py writes them
std::vector<std::string> stage_nets(int stages) {
    std::vector<std::string> nets;
    for (int stage = 1; stage < stages; ++stage) nets.push_back("node_" + std::to_string(stage));
    nets.push_back("out");
    return nets;
}

std::vector<std::string> extra_nets(int stages, int extras) {
    std::vector<std::string> nets;
    for (int stage = 1; stage <= stages; ++stage) {
        for (int extra = 1; extra <= extras; ++extra) {
            nets.push_back("extra_out_" + std::to_string(stage) + "_" + std::to_string(extra));
        }
    }
    return nets;
}

}  // namespace

std::vector<PathCase> path_cases() {
    PathCase nor_buffer;
    nor_buffer.name        = "nor3_buf8";
    nor_buffer.top_module  = "path_nor3_buf8";
    nor_buffer.netlist     = fs::path("tests") / "cases" / "path_nor3_buf8.v";
    nor_buffer.deck        = "path_nor3_buf8.sp";
    nor_buffer.input_port  = "in";
    nor_buffer.output_port = "out";
    nor_buffer.input_slew  = 120e-12;
    nor_buffer.output_load = 50e-15;
    nor_buffer.stages      = 2;

    // OpenSTA puts Z's own pin capacitance on the Z net. The deck needs no
    // capacitor for it, because the transistors of ebufn_2 carry that charge.
    PathCase three_state;
    three_state.name        = "ebufn_inv";
    three_state.top_module  = "path_ebufn_inv";
    three_state.netlist     = fs::path("tests") / "cases" / "path_ebufn_inv.v";
    three_state.deck        = "path_ebufn_inv.sp";
    three_state.input_port  = "in";
    three_state.output_port = "out";
    three_state.input_slew  = 120e-12;
    three_state.output_load = 10e-15;
    three_state.stages      = 2;

    // Chains of eight stages
    PathCase inverter_chain = chain_case("inv8_chain", 8, 10e-15);

    PathCase inverter_fanout = chain_case("inv8_fanout", 8, 20e-15);
    inverter_fanout.net_loads = {
        {"wire",  3e-15, stage_nets(8)},
        {"extra", 1e-15, extra_nets(8, 3)},
    };

    PathCase gate_chain = chain_case("nand2_nor3_chain", 8, 20e-15);
    gate_chain.net_loads = {
        {"wire",  3e-15, stage_nets(8)},
        {"extra", 1e-15, extra_nets(8, 2)},
    };

    // Receivers that carry a load of their own, with and without wire on the
    // inner nets, on the netlist of inv8_fanout
    PathCase loaded_receivers = chain_case("inv8_loaded", 8, 20e-15);
    loaded_receivers.netlist = inverter_fanout.netlist;
    loaded_receivers.top_module = inverter_fanout.top_module;
    loaded_receivers.net_loads = {
        {"extra", 15e-15, extra_nets(8, 3)},
    };

    std::vector<std::string> inner = stage_nets(8);
    inner.pop_back();
    PathCase loaded_wire = chain_case("inv8_loaded_wire", 8, 20e-15);
    loaded_wire.netlist = inverter_fanout.netlist;
    loaded_wire.top_module = inverter_fanout.top_module;
    loaded_wire.net_loads = {
        {"wire",  3e-15, inner},
        {"extra", 15e-15, extra_nets(8, 3)},
    };

    // Receivers from no load to heavy loads: sg13g2_inv_1 A, three a stage on
    // the netlist of inv8_fanout, and sg13g2_nor3_2 on C with A and B low
    auto receivers = [&](const std::string& name, const std::string& netlist, const std::string& cell, int count,
                         double side_load) {
        PathCase path = chain_case(name, 8, 20e-15);
        path.netlist = fs::path("tests") / "cases" / ("path_" + netlist + ".v");
        path.top_module = "path_" + netlist;
        if (side_load > 0.0) path.net_loads = {{"extra", side_load, extra_nets(8, count)}};
        path.receiver = cell;
        path.receivers = count;
        path.receiver_load = side_load;
        return path;
    };
    const std::string inv = "sg13g2_inv_1";
    const std::string nor3 = "sg13g2_nor3_2";

    return {nor_buffer,
            three_state,
            inverter_chain,
            inverter_fanout,
            gate_chain,
            loaded_receivers,
            loaded_wire,
            receivers("inv8_unloaded", "inv8_fanout", inv, 3, 0.0),
            receivers("inv8_loaded_60", "inv8_fanout", inv, 3, 60e-15),
            receivers("inv8_loaded_150", "inv8_fanout", inv, 3, 150e-15),
            receivers("inv8_loaded_300", "inv8_fanout", inv, 3, 300e-15),
            receivers("inv8_nor3", "inv8_nor3", nor3, 3, 0.0),
            receivers("inv8_nor3_loaded_60", "inv8_nor3", nor3, 3, 60e-15),
            receivers("inv8_nor3_loaded_150", "inv8_nor3", nor3, 3, 150e-15),
            receivers("inv8_nor3_loaded_300", "inv8_nor3", nor3, 3, 300e-15),
            receivers("inv8_one_inv", "inv8_one_inv", inv, 1, 0.0),
            receivers("inv8_one_inv_300", "inv8_one_inv", inv, 1, 300e-15),
            receivers("inv8_two_inv", "inv8_two_inv", inv, 2, 0.0),
            receivers("inv8_two_inv_300", "inv8_two_inv", inv, 2, 300e-15),
            receivers("inv8_one_nor3", "inv8_one_nor3", nor3, 1, 0.0),
            receivers("inv8_one_nor3_300", "inv8_one_nor3", nor3, 1, 300e-15),
            receivers("inv8_two_nor3", "inv8_two_nor3", nor3, 2, 0.0),
            receivers("inv8_two_nor3_300", "inv8_two_nor3", nor3, 2, 300e-15)};
}

double path_limit(const PathCase& path) { return path.receiver.empty() ? kPathLimit : kReceiverRangeLimit; }

double receiver_floor(const std::vector<double>& spice_delays) {
    if (spice_delays.size() < 2) throw Error("a receiver floor needs two or more chains");
    for (double delay : spice_delays) {
        if (!std::isfinite(delay) || !(delay > 0.0)) throw Error("a receiver chain's ngspice delay is not positive");
    }
    const auto [least, largest] = std::minmax_element(spice_delays.begin(), spice_delays.end());
    return (*largest - *least) / (*largest + *least);
}

void check_receiver_range(const std::vector<PathCase>& paths, const LibraryTables& library) {
    std::map<std::pair<std::string, int>, std::vector<double>> loads;
    for (const auto& path : paths) {
        if (!path.receiver.empty()) loads[{path.receiver, path.receivers}].push_back(path.receiver_load);
    }
    for (const auto& [key, family] : loads) {
        const std::string& receiver = key.first;
        const CellData& cell = library.cell(receiver);
        double top = 0.0;
        for (const auto& pin : cell.pins) {
            if (pin.direction == "output") top = std::max(top, pin.max_capacitance * library.units.capacitance);
        }
        if (!(top > 0.0)) throw Error(library.origin + ": " + receiver + " writes no max_capacitance");
        const auto [least, largest] = std::minmax_element(family.begin(), family.end());
        if (*least != 0.0 || std::abs(*largest - top) > 1e-6 * top) {
            throw Error("chains of " + std::to_string(key.second) + " " + receiver + " a stage run from " +
                        std::to_string(*least * 1e15) +
                        " fF to " + std::to_string(*largest * 1e15) + " fF, not from none to its max_capacitance " +
                        std::to_string(top * 1e15) + " fF");
        }
    }
}

double path_error(double sta, double spice) {
    if (!std::isfinite(sta) || !std::isfinite(spice) || !(spice > 0.0)) {
        throw Error("path delays must be finite with a positive ngspice delay");
    }
    return std::abs(sta - spice) / spice;
}

// ------------------------------------------------------------------
// OpenSTA
// ------------------------------------------------------------------

PathDelays parse_sta_paths(const std::string& output, const std::string& input_port) {
    std::regex path_line(R"(^operandarcs_path\s+(rise|fall)\s+(\S+)\s+(\S+)\s*$)");
    std::map<std::string, double> delays;
    bool done = false;

    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.rfind("Error", 0) == 0 || line.rfind("Warning", 0) == 0 ||
            line.rfind("operandarcs_path_error", 0) == 0) {
            throw Error("OpenSTA: " + line);
        }
        if (line == "operandarcs_path_done") {
            done = true;
            continue;
        }
        if (line.rfind("operandarcs_path", 0) != 0) continue;

        std::smatch match;
        if (!std::regex_match(line, match, path_line)) throw Error("OpenSTA: garbled path line: " + line);
        if (match[2] != input_port) {
            throw Error("OpenSTA: path starts at " + match[2].str() + ", not at " + input_port);
        }
        std::string number = match[3];
        size_t used = 0;
        double value = 0.0;
        try {
            value = std::stod(number, &used);
        } catch (const std::exception&) {
            throw Error("OpenSTA: not a number: " + line);
        }
        if (used != number.size() || !std::isfinite(value) || !(value > 0.0)) {
            throw Error("OpenSTA: not a positive delay: " + line);
        }
        if (!delays.emplace(match[1], value).second) throw Error("OpenSTA: second " + match[1].str() + " path");
    }

    if (!done) throw Error("OpenSTA: the script did not reach its end");
    for (const char* edge : {"rise", "fall"}) {
        if (!delays.count(edge)) throw Error(std::string("OpenSTA: no ") + edge + " path delay");
    }
    return {delays["rise"], delays["fall"]};
}

namespace {

std::string tcl_word(const std::string& text) {
    if (text.find_first_of("{}\\") != std::string::npos) throw Error("path unfit for Tcl: " + text);
    return "{" + text + "}";
}

std::string tcl_number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

}  // namespace

std::string path_sta_script(const fs::path& liberty, const LibraryUnits& units, const PathCase& path,
                            const fs::path& netlist, const fs::path& script) {
    static const std::regex net_name(R"([A-Za-z_][A-Za-z0-9_]*)");

    // One line per net load, capacitance then its nets
    std::string net_loads;
    for (const auto& load : path.net_loads) {
        if (load.nets.empty()) throw Error("path " + path.name + ": net load " + load.name + " names no net");
        if (!std::isfinite(load.capacitance) || !(load.capacitance > 0.0)) {
            throw Error("path " + path.name + ": net load " + load.name + " is not a positive capacitance");
        }
        std::string nets;
        for (const auto& net : load.nets) {
            if (!std::regex_match(net, net_name)) {
                throw Error("path " + path.name + ": net name unfit for Tcl: " + net);
            }
            nets += (nets.empty() ? "" : " ") + net;
        }
        net_loads += "  " + tcl_number(load.capacitance / units.capacitance) + " {" + nets + "}\n";
    }

    std::ostringstream out;
    out << "set liberty_file " << tcl_word(fs::absolute(liberty).string()) << "\n"
        << "set netlist_file " << tcl_word(netlist.string()) << "\n"
        << "set top_module   " << path.top_module << "\n"
        << "set input_port   " << path.input_port << "\n"
        << "set output_port  " << path.output_port << "\n"
        << "set input_slew   " << tcl_number(path.input_slew / units.time) << "\n"
        << "set output_load  " << tcl_number(path.output_load / units.capacitance) << "\n"
        << "set net_loads    {" << (net_loads.empty() ? "" : "\n" + net_loads) << "}\n"
        << "source " << tcl_word(script.string()) << "\n";
    return out.str();
}

PathDelays sta_path_delays(const fs::path& liberty, const LibraryUnits& units, const PathCase& path,
                           const fs::path& folder) {
    fs::path netlist = kit::source_dir() / path.netlist;
    fs::path script = kit::source_dir() / "sta" / "path_delay.tcl";
    for (const auto& needed : {netlist, script}) {
        if (!fs::exists(needed)) throw Error("path check input not found: " + needed.string());
    }
    std::string script_text = path_sta_script(liberty, units, path, netlist, script);

    fs::create_directories(folder);
    fs::path run_script = folder / (path.name + ".tcl");
    {
        std::ofstream out(run_script);
        if (!out) throw Error("cannot write " + run_script.string());
        out << script_text;
    }

    fs::path output_path = folder / (path.name + ".sta.out");
    std::string command = "cd '" + folder.string() + "' && sta -no_init -no_splash -exit '" +
                          run_script.filename().string() + "' > '" + output_path.filename().string() + "' 2>&1";
    int status = std::system(command.c_str());
    std::string output = fs::exists(output_path) ? read_whole_file(output_path) : std::string();
    if (status != 0) {
        throw Error("OpenSTA exited with status " + std::to_string(status) + " on " + run_script.string() +
                    "; see " + output_path.string());
    }
    return parse_sta_paths(output, path.input_port);
}

// ------------------------------------------------------------------
// ngspice
// ------------------------------------------------------------------

std::string path_input_points(bool rising, double vdd, double slew, const SwitchThresholds& thresholds) {
    return edge_points(vdd, rising, slew, thresholds, edge_start(slew, thresholds, rising));
}

PathDelays spice_path_delays(const PathCase& path, const Corner& corner, const SwitchThresholds& thresholds,
                             const fs::path& folder) {
    if (path.stages < 1) throw Error("path " + path.name + " has no stage count");
    fs::path template_path = spice_template(path.deck);
    double vdd = corner.vdd;
    // Each edge starts after a twentieth of its length
    const double edge_end = 1.05 * longest_edge_time(path.input_slew, thresholds);

    // The first run allows each stage the settling time of one arc. A run much
    // longer than twice the last threshold time is repeated once at that
    // length, as the arc decks do, so the step stays small against the edges.
    double stop = path.stages * first_run_length(corner, path.input_slew, path.output_load);
    const int longer_runs = 6;
    int extensions = 0;
    bool tightened = false;
    for (int attempt = 0;; ++attempt) {
        std::map<std::string, std::string> values = {
            {"rise_input",      path_input_points(true, vdd, path.input_slew, thresholds)},
            {"fall_input",      path_input_points(false, vdd, path.input_slew, thresholds)},
            {"load",            spice_number(path.output_load)},
            {"input_level",     spice_number(thresholds.input * vdd)},
            {"output_level",    spice_number(thresholds.output * vdd)},
            {"rise_last_level", spice_number(thresholds.slew_high * vdd)},
            {"fall_last_level", spice_number(thresholds.slew_low * vdd)},
            {"step",            spice_number(stop / 200.0)},
            {"stop",            spice_number(stop)},
        };
        for (const auto& load : path.net_loads) {
            if (!values.emplace(load.name, spice_number(load.capacitance)).second) {
                throw Error("path " + path.name + ": net load " + load.name + " clashes with a deck value");
            }
        }
        std::string deck = render_corner_deck(template_path, corner, values);
        std::set<std::string> failed;
        SpiceResult result =
            run_measures(folder, path.name + "_" + std::to_string(attempt) + ".sp", deck, failed);

        if (!failed.empty()) {
            if (++extensions > longer_runs) {
                throw Error("path " + path.name + ": output did not cross its thresholds after " +
                            std::to_string(longer_runs) + " longer runs");
            }
            stop *= 2.0;
            continue;
        }

        double last = std::max(spice_value(result, "path_rise_last"), spice_value(result, "path_fall_last"));
        double tight = std::max(2.0 * last, 1.1 * edge_end);
        if (!tightened && stop > 1.25 * tight) {
            tightened = true;
            stop = tight;
            continue;
        }
        return {spice_value(result, "path_rise"), spice_value(result, "path_fall")};
    }
}

// ------------------------------------------------------------------
// Check
// ------------------------------------------------------------------

KitLibrary kit_library_at(const Corner& corner) {
    const fs::path file = kit::typical_liberty();
    const LibraryTables tables = read_library_tables(file);
    if (std::abs(tables.nom_voltage - corner.vdd) > 1e-9 || std::abs(tables.nom_temperature - corner.temp) > 1e-9) {
        return {};
    }
    return {file, tables.units};
}

int run_path_check(const fs::path& liberty, const Corner& corner, std::ostream& out) {
    if (!fs::exists(liberty)) throw Error("Liberty file not found: " + liberty.string());
    LibraryTables library = read_corner_library(liberty, corner);
    const SwitchThresholds thresholds = library_thresholds(library);
    const std::vector<PathCase> paths = path_cases();
    check_receiver_range(paths, library);

    // The kit's own library, where it ships one for this corner
    const KitLibrary kit = kit_library_at(corner);
    const fs::path& kit_file = kit.file;

    fs::path run_root = kit::run_root() / "paths" / corner.name / liberty.stem();
    out << "timed-path check " << liberty.filename().string() << " corner " << corner.name << "\n";
    out << "kit library: "
        << (kit_file.empty() ? std::string("none at this corner") : kit_file.filename().string() + ", printed, not judged")
        << "\n";
    char header[160];
    std::snprintf(header, sizeof header, "%-20s %-5s %8s %8s %12s %12s %9s %6s  %-4s %12s %9s\n", "path", "edge",
                  "slew_ps", "load_fF", "sta_ps", "spice_ps", "error_%", "limit", "", "kit_ps", "kit_%");
    out << header;
    bool pass = true;
    double worst = 0.0;
    double worst_range = 0.0;
    // receiver cell, receivers a stage, rising -> ngspice delays
    std::map<std::tuple<std::string, int, bool>, std::vector<double>> floors;
    // One path per job, each worker in folders of its own
    std::vector<PathDelays> sta_delays(paths.size());
    std::vector<PathDelays> kit_delays(paths.size());
    std::vector<PathDelays> spice_delays(paths.size());
    run_jobs(paths.size(), worker_count(), [&](std::size_t index, int worker) {
        const fs::path folder = run_root / ("worker" + std::to_string(worker));
        sta_delays[index] = sta_path_delays(liberty, library.units, paths[index], folder / "sta");
        if (!kit_file.empty()) kit_delays[index] = sta_path_delays(kit_file, kit.units, paths[index], folder / "kit");
        spice_delays[index] = spice_path_delays(paths[index], corner, thresholds, folder / "spice");
    });

    for (std::size_t index = 0; index < paths.size(); ++index) {
        const PathCase& path = paths[index];
        const PathDelays& sta = sta_delays[index];
        const PathDelays& spice = spice_delays[index];
        const double limit = path_limit(path);
        for (bool rise : {true, false}) {
            double sta_delay = rise ? sta.rise : sta.fall;
            double spice_delay = rise ? spice.rise : spice.fall;
            double error = path_error(sta_delay, spice_delay);
            bool edge_pass = error <= limit;
            // Printed with its sign, positive where OpenSTA is slow
            char kit_columns[64] = "";
            if (kit_file.empty()) {
                std::snprintf(kit_columns, sizeof kit_columns, "%12s %9s", "-", "-");
            } else {
                const double kit_delay = rise ? kit_delays[index].rise : kit_delays[index].fall;
                std::snprintf(kit_columns, sizeof kit_columns, "%12.3f %+9.2f", kit_delay * 1e12,
                              100.0 * (kit_delay - spice_delay) / spice_delay);
            }
            char line[256];
            std::snprintf(line, sizeof line, "%-20s %-5s %8.2f %8.2f %12.3f %12.3f %+9.2f %5.0f%%  %-4s %s\n",
                          path.name.c_str(), rise ? "rise" : "fall", path.input_slew * 1e12,
                          path.output_load * 1e15, sta_delay * 1e12, spice_delay * 1e12,
                          100.0 * (sta_delay - spice_delay) / spice_delay, 100.0 * limit,
                          edge_pass ? "pass" : "FAIL", kit_columns);
            out << line;
            if (path.receiver.empty()) {
                worst = std::max(worst, error);
            } else {
                worst_range = std::max(worst_range, error);
                floors[{path.receiver, path.receivers, rise}].push_back(spice_delay);
            }
            pass = pass && edge_pass;
        }
    }

    // The receiver-range bound's reason, measured on this corner's runs
    double largest_floor = 0.0;
    for (const auto& [key, delays] : floors) {
        const double floor = receiver_floor(delays);
        largest_floor = std::max(largest_floor, floor);
        char line[160];
        std::snprintf(line, sizeof line, "receiver-load floor %d %s %s: %.2f%% over %zu chains\n", std::get<1>(key),
                      std::get<0>(key).c_str(), std::get<2>(key) ? "rise" : "fall", 100.0 * floor, delays.size());
        out << line;
    }
    char summary[256];
    std::snprintf(summary, sizeof summary,
                  "receiver-range worst path error %.2f%% (limit %.0f%%), largest floor %.2f%%\n",
                  100.0 * worst_range, 100.0 * kReceiverRangeLimit, 100.0 * largest_floor);
    out << summary;
    std::snprintf(summary, sizeof summary, "worst path error %.2f%% (limit %.0f%%)\n", 100.0 * worst,
                  100.0 * kPathLimit);
    out << summary;
    out << "timed-path check " << (pass ? "PASS" : "FAIL") << "\n";
    return pass ? 0 : 1;
}

}  // namespace oa::checks
