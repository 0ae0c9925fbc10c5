// ------------------------------------------------------------------
// reader.hpp  Timing tables read back from a written library
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <utility>

#include "liberty/model.hpp"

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

struct LibraryTables {
    std::string library;
    std::map<TableKey, TimingTable> tables;
    std::map<std::pair<std::string, std::string>, double> capacitance;   // (cell, pin), pF

    const TimingTable& table(const TableKey& key) const;
    double pin_capacitance(const std::string& cell, const std::string& pin) const;
};

// Reads the cell_rise, cell_fall, rise_transition and fall_transition tables of
// every timing group, with the index taken from the table or its template. A
// repeated key, an unknown template or a table that does not fit its index is
// an error naming file and line.
LibraryTables read_library_tables(const std::filesystem::path& path);
LibraryTables parse_library_tables(const std::string& text, const std::string& origin);

}  // namespace oa
