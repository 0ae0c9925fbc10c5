// ------------------------------------------------------------------
// header.hpp  Library header of the shipped Liberty
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "liberty/parser.hpp"
#include "solver/thresholds.hpp"

namespace oa {

inline constexpr const char* delay_template_name = "TIMING_DELAY_7x7ds1";

struct LibertyAttribute {
    std::string name;
    std::string value;
    bool quoted = false;
    int line    = 0;
};

struct Thresholds {
    double input_threshold_pct_rise      = 0.0;
    double input_threshold_pct_fall      = 0.0;
    double output_threshold_pct_rise     = 0.0;
    double output_threshold_pct_fall     = 0.0;
    double slew_lower_threshold_pct_rise = 0.0;
    double slew_lower_threshold_pct_fall = 0.0;
    double slew_upper_threshold_pct_rise = 0.0;
    double slew_upper_threshold_pct_fall = 0.0;
    double slew_derate_from_library      = 0.0;
};

struct TableTemplate {
    std::string name;
    std::string variable_1;
    std::string variable_2;
    std::vector<double> index_1;
    std::vector<double> index_2;
};

struct WireLoad {
    std::string name;
    double area        = 0.0;
    double capacitance = 0.0;
    double resistance  = 0.0;
    double slope       = 0.0;
    std::vector<std::pair<double, double>> fanout_length;   // fanout, length
};

struct WireLoadRange {
    double min_area = 0.0;
    double max_area = 0.0;
    std::string wire_load;
};

struct WireLoadSelection {
    std::string name;
    std::vector<WireLoadRange> ranges;
};

struct LibertyHeader {
    std::string source;

    // Units as written, e.g. "1ns"; capacitive_load_unit (1, pf)
    std::string time_unit;
    std::string voltage_unit;
    std::string current_unit;
    std::string leakage_power_unit;
    std::string pulling_resistance_unit;
    double capacitive_load_scale = 0.0;
    std::string capacitive_load_name;

    Thresholds thresholds;

    // Every default_* simple attribute except the wire load and operating
    // condition selections, in file order
    std::vector<LibertyAttribute> defaults;

    std::vector<WireLoad> wire_loads;
    std::vector<WireLoadSelection> wire_load_selections;
    std::string default_wire_load;
    std::string default_wire_load_selection;

    TableTemplate delay_template;

    double default_value(const std::string& name) const;
    const WireLoad& wire_load(const std::string& name) const;
};

// Threshold percentages of a library group. slew_derate_from_library is 1
// when absent, as in Liberty. A missing percentage, one outside 0 to 100 or a
// lower slew threshold at or above the upper one is an error at origin:line.
Thresholds read_thresholds(const LibertyStatement& library, const std::string& origin);

// Reads only the library level of the file; cell groups are skipped unread.
// A missing attribute or a garbled statement is an error naming file and line.
// The thresholds as fractions of the supply, as every bench takes them. Rise
// and fall must agree, the slew thresholds must lie in order inside the
// supply, and slew_derate_from_library must be 1.
SwitchThresholds bench_thresholds(const Thresholds& percent, const std::string& origin);

LibertyHeader read_liberty_header(const std::filesystem::path& path);
LibertyHeader parse_liberty_header(const std::string& text, const std::string& origin);

}  // namespace oa
