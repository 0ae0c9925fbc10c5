// ------------------------------------------------------------------
// model.hpp  Cell timing data handed to the Liberty writer
// ------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

namespace oa {

// Index 1 is input transition (ns), index 2 total output capacitance (pF)
struct TimingTable {
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<std::vector<double>> values;   // values[i1][i2], ns
};

struct TimingGroup {
    std::string related_pin;
    std::string timing_sense;   // positive_unate, negative_unate, non_unate
    std::string timing_type;    // combinational, three_state_enable, three_state_disable
    std::string when;           // Liberty syntax; empty for none
    std::string sdf_cond;       // Verilog syntax; empty for none
    std::optional<TimingTable> cell_rise;
    std::optional<TimingTable> cell_fall;
    std::optional<TimingTable> rise_transition;
    std::optional<TimingTable> fall_transition;
    std::vector<std::string> open_intervals;   // refinement left open at the point limit
};

struct PinData {
    std::string name;
    std::string direction;      // input, output
    double capacitance = 0.0;   // pF
    double rise_capacitance = 0.0;
    double fall_capacitance = 0.0;
    std::string function;       // outputs
    std::string three_state;    // three-state outputs
    double max_capacitance = 0.0;
    std::vector<TimingGroup> timing;
    std::string driver_waveform_rise;   // inputs, as read back; the writer names its own
    std::string driver_waveform_fall;
};

struct CellData {
    std::string name;
    double area = 0.0;          // um^2, from the kit LEF
    std::vector<PinData> pins;
};

}  // namespace oa
