// ------------------------------------------------------------------
// reader.hpp  Cells and timing tables read back from a library
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "liberty/header.hpp"
#include "liberty/model.hpp"
#include "solver/thresholds.hpp"

namespace oa {

struct TableKey {
    std::string cell;
    std::string pin;
    std::string related_pin;
    std::string timing_type;   // combinational when the group gives none
    std::string when;          // empty when the group gives none
    std::string kind;          // cell_rise, cell_fall, rise_transition, fall_transition

    bool operator<(const TableKey& other) const;
};

std::string describe(const TableKey& key);

// SI value of one library unit
struct LibraryUnits {
    double time        = 0.0;   // s
    double capacitance = 0.0;   // F

    // Slew index and values in s, load index in F
    TimingTable in_si(const TimingTable& table) const;
};

struct LibraryTables {
    std::string library;
    std::string origin;
    LibraryUnits units;
    double nom_voltage     = 0.0;   // V
    double nom_temperature = 0.0;   // C
    Thresholds thresholds;          // percent, as written
    InputEdges edges;               // driver waveforms of the input pins, in slews

    // Cells in file order, in the form the writer takes. Their timing groups
    // hold the same tables as the map below.
    std::vector<CellData> cells;

    std::map<TableKey, TimingTable> tables;
    std::map<TableKey, int> lines;                                        // line of each table group
    std::map<std::pair<std::string, std::string>, double> capacitance;   // (cell, pin), pF

    const TimingTable& table(const TableKey& key) const;
    double pin_capacitance(const std::string& cell, const std::string& pin) const;
    const CellData& cell(const std::string& name) const;
};

// Input pins of a cell in file order
std::vector<std::string> input_pins(const CellData& cell);
const PinData& find_pin(const CellData& cell, const std::string& name);

// Reads the units, nominal corner and thresholds of the library, the
// normalized driver waveforms that its input pins name (none in a library
// that gives none), every pin
// with its direction, function and three_state, and the cell_rise, cell_fall,
// rise_transition and fall_transition tables of every timing group. The index
// comes from the table or its template, and a template indexed load first is
// read back transposed, so index_1 is always the input transition. A missing
// header attribute, an unknown unit, a repeated key, an unknown template, a
// table that does not fit its index, an input pin without both driver
// waveforms, pins that name different ones, or a waveform whose rows are not
// one shape is an error naming file and line.
LibraryTables read_library_tables(const std::filesystem::path& path);
LibraryTables parse_library_tables(const std::string& text, const std::string& origin);

// Bench thresholds of a library read back, with its input edges; a library
// without driver waveforms is an error
SwitchThresholds library_thresholds(const LibraryTables& library);

}  // namespace oa
