// ------------------------------------------------------------------
// path_check.hpp  OpenSTA path delay against ngspice
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <ostream>
#include <string>
#include <vector>

#include "common/corners.hpp"
#include "liberty/reader.hpp"
#include "solver/stimulus.hpp"

namespace oa::checks {

namespace fs = std::filesystem;

constexpr double kPathLimit = 0.10;

// Bound of the receiver-range chains (Design, Section 2)
constexpr double kReceiverRangeLimit = 0.16;

// Capacitance on named nets besides their pin loads, such as wire. The name is
// the deck's placeholder for the same capacitors on the ngspice side.
struct NetLoad {
    std::string name;
    double capacitance = 0.0;  // F, on every net of the list
    std::vector<std::string> nets;
};

struct PathCase {
    std::string name;
    std::string top_module;
    fs::path netlist;          // Verilog, relative to the source tree
    std::string deck;          // template under spice/
    std::string input_port;
    std::string output_port;
    double input_slew = 0.0;   // s
    double output_load = 0.0;  // F
    int stages = 0;
    std::vector<NetLoad> net_loads;

    // Receiver-range chains: the cell of the side receivers, how many a stage
    // drives and the load on each of their outputs. Empty on the paths held
    // at kPathLimit.
    std::string receiver;
    int receivers = 0;
    double receiver_load = 0.0;   // F
};

double path_limit(const PathCase& path);

// Delays from the input port edge to the output port edge, by output edge
struct PathDelays {
    double rise = 0.0;   // s
    double fall = 0.0;   // s
};

std::vector<PathCase> path_cases();

// |sta - spice| / spice
double path_error(double sta, double spice);

// Reads the operandarcs_path lines of sta/path_delay.tcl. A missing edge or
// closing line, a garbled number, a second value for an edge, a startpoint
// other than the input port, or any Error or Warning line is an error.
PathDelays parse_sta_paths(const std::string& output, const std::string& input_port);

// Run script of sta/path_delay.tcl with the path slew and loads in the
// library's units. A net list that names no net, or a net name unfit for Tcl,
// is an error. OpenSTA itself fails on a net that is not in the design.
std::string path_sta_script(const fs::path& liberty, const LibraryUnits& units, const PathCase& path,
                            const fs::path& netlist, const fs::path& script);

PathDelays sta_path_delays(const fs::path& liberty, const LibraryUnits& units, const PathCase& path,
                           const fs::path& folder);

// PWL points of the input source of a path deck
std::string path_input_points(bool rising, double vdd, double slew, const SwitchThresholds& thresholds);

PathDelays spice_path_delays(const PathCase& path, const Corner& corner, const SwitchThresholds& thresholds,
                             const fs::path& folder);

// Spread that no library with one capacitance per pin edge can beat on the
// chains of one receiver cell, count and edge: OpenSTA gives them one delay, so the
// best it can do is (largest - least) / (largest + least) of their ngspice
// delays. Fewer than two delays or one that is not positive is an error.
double receiver_floor(const std::vector<double>& spice_delays);

// The chains of each receiver cell and count must run from no load to the
// max_capacitance that the library writes on the receiver's outputs, and
// every chain's load must lie in that range; otherwise this throws.
void check_receiver_range(const std::vector<PathCase>& paths, const LibraryTables& library);

// The kit's own library whose nom_voltage and nom_temperature are the
// corner's, with its units, or an empty file where the kit ships none. Its
// paths are timed beside the library's and printed, not judged.
struct KitLibrary {
    fs::path file;
    LibraryUnits units;
};

KitLibrary kit_library_at(const Corner& corner);

// 0 when both edges of every path are within its limit, 1 otherwise. A
// missing Liberty file, tool or number throws.
int run_path_check(const fs::path& liberty, const Corner& corner, std::ostream& out);

}  // namespace oa::checks
