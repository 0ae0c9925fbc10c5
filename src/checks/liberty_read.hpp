// ------------------------------------------------------------------
// liberty_read.hpp  Timing tables read back from a Liberty file
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace oa::checks {

namespace fs = std::filesystem;

// ------------------------------------------------------------------
// Generic group tree
// ------------------------------------------------------------------

struct LibertyGroup {
    std::string type;
    std::vector<std::string> names;
    std::vector<std::pair<std::string, std::string>> simple;
    std::vector<std::pair<std::string, std::vector<std::string>>> complex;
    std::vector<LibertyGroup> groups;
    int line = 0;

    const std::string* find_simple(const std::string& name) const;
    const std::vector<std::string>* find_complex(const std::string& name) const;
};

LibertyGroup parse_liberty_text(const std::string& text, const std::string& origin);

// ------------------------------------------------------------------
// Timing data in SI units
// ------------------------------------------------------------------

// Axes are stored as slew (s) and load (F), whatever the template order was
struct ReadTable {
    std::vector<double> slew;
    std::vector<double> load;
    std::vector<std::vector<double>> values;   // values[slew][load], s
};

struct ReadTiming {
    std::string related_pin;
    std::string timing_sense;
    std::string timing_type;
    std::string when;
    std::map<std::string, ReadTable> tables;   // cell_rise, cell_fall, rise_transition, ...
    int line = 0;
};

struct ReadPin {
    std::string name;
    std::string direction;
    std::string function;
    std::string three_state;
    double capacitance = 0.0;   // F
    std::vector<ReadTiming> timing;
};

struct ReadCell {
    std::string name;
    std::vector<ReadPin> pins;

    const ReadPin& pin(const std::string& name) const;
    std::vector<std::string> inputs() const;
};

// Fractions of the supply
struct Thresholds {
    double input_rise  = 0.5;
    double input_fall  = 0.5;
    double output_rise = 0.5;
    double output_fall = 0.5;
    double lower_rise  = 0.2;
    double upper_rise  = 0.8;
    double lower_fall  = 0.2;
    double upper_fall  = 0.8;
    double slew_derate = 1.0;
};

struct LibertyData {
    std::string name;
    std::string file;
    double time_unit = 1e-9;     // s per library time unit
    double load_unit = 1e-12;    // F per library capacitance unit
    double nom_voltage = 0.0;
    double nom_temperature = 0.0;
    Thresholds thresholds;
    std::vector<ReadCell> cells;

    const ReadCell& cell(const std::string& name) const;
};

// A missing file, a garbled group, an unknown unit, a table without a
// template or with a ragged row is an error naming the file and line.
LibertyData read_liberty(const fs::path& path);
LibertyData read_liberty_text(const std::string& text, const std::string& origin);

// Bilinear interpolation as OpenSTA does it, extrapolating linearly outside
double bilinear(const ReadTable& table, double slew, double load);

}  // namespace oa::checks
