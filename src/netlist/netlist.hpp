// ------------------------------------------------------------------
// netlist.hpp  Transistor netlist of a kit cell
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace oa {

enum class MosType { Nmos, Pmos };

// Everything that makes two transistors share one device table
struct Geometry {
    MosType type = MosType::Nmos;
    double w = 0.0;   // m
    double l = 0.0;   // m
    int ng = 1;
    int m = 1;
    double ad = 0.0;  // m^2
    double as = 0.0;  // m^2
    double pd = 0.0;  // m
    double ps = 0.0;  // m

    std::string model() const;  // sg13_lv_nmos or sg13_lv_pmos
    std::string key() const;    // stable text key, e.g. "nmos_w1.48u_l130n_ng2_m1_..."
    std::string spice_parameters() const;  // "w=1.48u l=130n ng=2 ad=... m=1"
    bool operator<(const Geometry& other) const { return key() < other.key(); }
    bool operator==(const Geometry& other) const { return key() == other.key(); }
};

struct Transistor {
    std::string name;     // XN0, MN0, ...
    std::string drain;
    std::string gate;
    std::string source;
    std::string bulk;
    Geometry geometry;
    int line = 0;         // line in its file
};

// Antenna diodes of the kit's tie and antenna cells; read, never timed
struct Diode {
    std::string name;
    std::string anode;
    std::string cathode;
    std::string model;    // dantenna or dpantenna
    int line = 0;
};

enum class PinDirection { Input, Output, Bidirectional };

struct Cell {
    std::string name;
    std::vector<std::string> ports;   // in subcircuit order
    std::map<std::string, PinDirection> directions;  // CDL *.PININFO, empty for SPICE
    std::vector<Transistor> transistors;
    std::vector<Diode> diodes;
    std::string file;
    int line = 0;

    std::string power() const { return "VDD"; }
    std::string ground() const { return "VSS"; }
    bool is_supply(const std::string& net) const { return net == power() || net == ground(); }
};

// Levels held on a cell's input pins
using Assignment = std::map<std::string, bool>;

// "A=1 B=0" in pin order, "-" when nothing is held
std::string assignment_text(const Assignment& assignment);

// Inputs drive gates only and outputs sit on a channel, both in port order.
// Supplies are neither, and a port on no transistor is an error naming the
// cell's line.
std::vector<std::string> cell_inputs(const Cell& cell);
std::vector<std::string> cell_outputs(const Cell& cell);

// Every gate must be a port, a supply or a net that some channel drives; a
// floating gate is an error naming the transistor's line
void check_gates(const Cell& cell);

// Kit SPICE form: X instances of sg13_lv_nmos and sg13_lv_pmos, and the
// antenna diodes. An unknown device, a missing parameter, a garbled line or a
// missing cell is an error that names the file and line.
Cell read_spice_cell(const std::filesystem::path& path, const std::string& cell_name);
std::vector<Cell> read_spice(const std::filesystem::path& path);

// Kit CDL form: M transistors, D antenna diodes and one *.PININFO line per
// subcircuit. Junctions come from derive_junctions, rounded to the 4 digits
// of the SPICE form. Besides the SPICE errors, a PININFO line that is missing,
// repeated or disagrees with the ports is an error, as is a supply that is not
// B, an input on a channel or an output on none.
Cell read_cdl_cell(const std::filesystem::path& path, const std::string& cell_name);
std::vector<Cell> read_cdl(const std::filesystem::path& path);

// ad, as, pd and ps as the model card computes them from w and ng when as is
// zero, unrounded
void derive_junctions(Geometry& geometry);

// Distinct geometries of a set of cells, sorted by key
std::vector<Geometry> geometries(const std::vector<Cell>& cells);

}  // namespace oa
