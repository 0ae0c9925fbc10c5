// ------------------------------------------------------------------
// test_checks_liberty.hpp  Made-up Liberty text for check tests
// ------------------------------------------------------------------
#pragma once

#include <cstdio>
#include <fstream>
#include <string>
#include <vector>

#include "liberty/header.hpp"
#include "solver/stimulus.hpp"
#include "test_paths.hpp"

namespace oa::checks::testing_liberty {

// value = intercept + per_slew * slew + per_load * load, in ns and pF, so
// bilinear interpolation and OpenSTA both return it exactly
struct Plane {
    double intercept;
    double per_slew;
    double per_load;
};

struct ArcPlanes {
    Plane cell_rise;
    Plane rise_transition;
    Plane cell_fall;
    Plane fall_transition;
};

inline const std::vector<double>& slew_index() {
    static const std::vector<double> index = {0.01, 0.1, 0.4, 1.0};
    return index;
}

inline const std::vector<double>& load_index() {
    static const std::vector<double> index = {0.001, 0.01, 0.05, 0.2};
    return index;
}

inline std::string number(double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

inline std::string list(const std::vector<double>& values) {
    std::string text;
    for (double value : values) text += (text.empty() ? "" : ", ") + number(value);
    return text;
}

inline std::string table(const std::string& kind, const Plane& plane) {
    std::string text = "        " + kind + " (delay_template_4x4) {\n";
    text += "          index_1 (\"" + list(slew_index()) + "\");\n";
    text += "          index_2 (\"" + list(load_index()) + "\");\n";
    text += "          values ( \\\n";
    for (size_t i = 0; i < slew_index().size(); ++i) {
        std::vector<double> row;
        for (double load : load_index()) {
            row.push_back(plane.intercept + plane.per_slew * slew_index()[i] + plane.per_load * load);
        }
        text += "            \"" + list(row) + "\"" + (i + 1 < slew_index().size() ? ", \\\n" : " \\\n");
    }
    text += "          );\n        }\n";
    return text;
}

inline std::string timing(const std::string& related_pin, const std::string& sense, const ArcPlanes& planes,
                          const std::string& when = "") {
    std::string text = "      timing () {\n";
    text += "        related_pin : \"" + related_pin + "\";\n";
    text += "        timing_sense : " + sense + ";\n";
    text += "        timing_type : combinational;\n";
    if (!when.empty()) text += "        when : \"" + when + "\";\n";
    text += table("cell_rise", planes.cell_rise);
    text += table("rise_transition", planes.rise_transition);
    text += table("cell_fall", planes.cell_fall);
    text += table("fall_transition", planes.fall_transition);
    text += "      }\n";
    return text;
}

inline std::string input_pin(const std::string& name, double capacitance) {
    return "    pin (" + name + ") {\n      direction : input;\n"
           "      driver_waveform_rise : \"ramp_rise\";\n      driver_waveform_fall : \"ramp_fall\";\n"
           "      capacitance : " + number(capacitance) + ";\n    }\n";
}

inline const ArcPlanes& nor_planes() {
    static const ArcPlanes planes = {{0.13, 0.3, 5.0}, {0.02, 0.15, 8.0}, {0.12, 0.2, 2.0}, {0.01, 0.1, 4.0}};
    return planes;
}

inline const ArcPlanes& buffer_planes() {
    static const ArcPlanes planes = {{0.04, 0.25, 1.0}, {0.01, 0.05, 0.5}, {0.035, 0.2, 0.8}, {0.012, 0.04, 0.4}};
    return planes;
}

inline const ArcPlanes& three_state_planes() {
    static const ArcPlanes planes = {{0.05, 0.2, 3.0}, {0.02, 0.1, 6.0}, {0.06, 0.15, 2.5}, {0.015, 0.08, 5.0}};
    return planes;
}

inline const ArcPlanes& nand_planes() {
    static const ArcPlanes planes = {{0.05, 0.2, 3.5}, {0.015, 0.11, 6.5}, {0.045, 0.22, 3.2}, {0.012, 0.09, 5.5}};
    return planes;
}

inline const ArcPlanes& inverter_planes() {
    static const ArcPlanes planes = {{0.03, 0.3, 4.0}, {0.01, 0.12, 7.0}, {0.025, 0.25, 3.0}, {0.008, 0.1, 5.0}};
    return planes;
}

constexpr double kNorInputCapacitance      = 0.004;    // pF
constexpr double kBufferInputCapacitance   = 0.006;    // pF
constexpr double kInverterInputCapacitance = 0.003;    // pF
constexpr double kNandInputCapacitance     = 0.0035;   // pF
constexpr double kThreeStateRise           = 0.004;    // pF, Z of ebufn_2
constexpr double kThreeStateFall           = 0.005;    // pF

// The thresholds header() writes
inline Thresholds thresholds() {
    Thresholds limits;
    limits.input_threshold_pct_rise      = 50;
    limits.input_threshold_pct_fall      = 50;
    limits.output_threshold_pct_rise     = 50;
    limits.output_threshold_pct_fall     = 50;
    limits.slew_lower_threshold_pct_rise = 20;
    limits.slew_lower_threshold_pct_fall = 20;
    limits.slew_upper_threshold_pct_rise = 80;
    limits.slew_upper_threshold_pct_fall = 80;
    limits.slew_derate_from_library      = 1;
    return limits;
}

// The same thresholds as fractions, as every bench takes them
inline SwitchThresholds fractions() { return bench_thresholds(thresholds(), "made-up header"); }

// Straight ramps as driver waveforms, 0 to 100% in 1/0.6 slews
inline std::string ramp_waveforms() {
    std::string rows;
    for (double slew : slew_index()) {
        rows += std::string(rows.empty() ? "" : ", ") + "\"0, " + number(slew / 0.6) + "\"";
    }
    std::string text = "  lu_table_template (ramp_template) {\n"
                       "    variable_1 : input_net_transition;\n"
                       "    variable_2 : normalized_voltage;\n"
                       "  }\n";
    for (const char* name : {"ramp_rise", "ramp_fall"}) {
        text += "  normalized_driver_waveform (ramp_template) {\n"
                "    driver_waveform_name : \"" + std::string(name) + "\";\n"
                "    index_1 (\"" + list(slew_index()) + "\");\n"
                "    index_2 (\"0, 1\");\n"
                "    values (" + rows + ");\n"
                "  }\n";
    }
    return text;
}

inline std::string header(const std::string& name, double voltage, double temperature) {
    return "/* Made-up numbers for OperandArcs check tests */\n"
           "library (" + name + ") {\n"
           "  delay_model : table_lookup;\n"
           "  time_unit : \"1ns\";\n"
           "  voltage_unit : \"1V\";\n"
           "  current_unit : \"1uA\";\n"
           "  pulling_resistance_unit : \"1kohm\";\n"
           "  leakage_power_unit : \"1pW\";\n"
           "  capacitive_load_unit (1, pf);\n"
           "  input_threshold_pct_rise : 50;\n"
           "  input_threshold_pct_fall : 50;\n"
           "  output_threshold_pct_rise : 50;\n"
           "  output_threshold_pct_fall : 50;\n"
           "  slew_lower_threshold_pct_rise : 20;\n"
           "  slew_lower_threshold_pct_fall : 20;\n"
           "  slew_upper_threshold_pct_rise : 80;\n"
           "  slew_upper_threshold_pct_fall : 80;\n"
           "  slew_derate_from_library : 1;\n"
           "  nom_process : 1;\n"
           "  nom_voltage : " + number(voltage) + ";\n"
           "  nom_temperature : " + number(temperature) + ";\n"
           "  operating_conditions (typical) {\n"
           "    process : 1;\n"
           "    voltage : " + number(voltage) + ";\n"
           "    temperature : " + number(temperature) + ";\n"
           "  }\n"
           "  default_operating_conditions : typical;\n"
           "  lu_table_template (delay_template_4x4) {\n"
           "    variable_1 : input_net_transition;\n"
           "    variable_2 : total_output_net_capacitance;\n"
           "    index_1 (\"" + list(slew_index()) + "\");\n"
           "    index_2 (\"" + list(load_index()) + "\");\n"
           "  }\n" + ramp_waveforms();
}

inline std::string nor_cell(bool every_arc) {
    std::string text = "  cell (sg13g2_nor3_2) {\n    area : 10;\n";
    for (const char* pin : {"A", "B", "C"}) text += input_pin(pin, kNorInputCapacitance);
    text += "    pin (Y) {\n      direction : output;\n      max_capacitance : 0.3;\n      function : \"!(A|B|C)\";\n";
    text += timing("A", "negative_unate", nor_planes());
    if (every_arc) {
        text += timing("B", "negative_unate", nor_planes());
        text += timing("C", "negative_unate", nor_planes());
    }
    text += "    }\n  }\n";
    return text;
}

inline std::string buffer_cell() {
    std::string text = "  cell (sg13g2_buf_8) {\n    area : 20;\n";
    text += input_pin("A", kBufferInputCapacitance);
    text += "    pin (X) {\n      direction : output;\n      function : \"A\";\n";
    text += timing("A", "positive_unate", buffer_planes());
    text += "    }\n  }\n";
    return text;
}

// Three-state buffer Z = A, three_state TE_B: A to Z, TE_B enable and TE_B
// disable, whose transitions are zero
constexpr double kBufferZRiseCapacitance = 0.0048;   // pF
constexpr double kBufferZFallCapacitance = 0.0052;   // pF

inline std::string three_state_timing(const std::string& type, const std::string& sense, const ArcPlanes& planes) {
    std::string text = "      timing () {\n        related_pin : \"TE_B\";\n";
    text += "        timing_sense : " + sense + ";\n        timing_type : " + type + ";\n";
    const bool disable = type == "three_state_disable";
    const Plane zero{0.0, 0.0, 0.0};
    text += table("cell_rise", planes.cell_rise);
    text += table("rise_transition", disable ? zero : planes.rise_transition);
    text += table("cell_fall", planes.cell_fall);
    text += table("fall_transition", disable ? zero : planes.fall_transition);
    text += "      }\n";
    return text;
}

inline std::string ebufn_cell() {
    std::string text = "  cell (sg13g2_ebufn_2) {\n    area : 15;\n";
    text += input_pin("A", kBufferInputCapacitance) + input_pin("TE_B", kBufferInputCapacitance);
    text += "    pin (Z) {\n      direction : output;\n      function : \"A\";\n      three_state : \"TE_B\";\n";
    text += "      capacitance : " + number(0.5 * (kBufferZRiseCapacitance + kBufferZFallCapacitance)) + ";\n";
    text += "      rise_capacitance : " + number(kBufferZRiseCapacitance) + ";\n";
    text += "      fall_capacitance : " + number(kBufferZFallCapacitance) + ";\n";
    text += timing("A", "positive_unate", buffer_planes());
    text += three_state_timing("three_state_enable", "negative_unate", buffer_planes());
    text += three_state_timing("three_state_disable", "positive_unate", buffer_planes());
    text += "    }\n  }\n";
    return text;
}

inline std::string three_state_cell() {
    std::string text = "  cell (sg13g2_ebufn_2) {\n    area : 12;\n";
    text += input_pin("A", kBufferInputCapacitance);
    text += input_pin("TE_B", kNorInputCapacitance);
    text += "    pin (Z) {\n      direction : output;\n      function : \"A\";\n      three_state : \"TE_B\";\n";
    text += "      capacitance : " + number(0.5 * (kThreeStateRise + kThreeStateFall)) + ";\n";
    text += "      rise_capacitance : " + number(kThreeStateRise) + ";\n";
    text += "      fall_capacitance : " + number(kThreeStateFall) + ";\n";
    text += timing("A", "positive_unate", three_state_planes());
    text += "    }\n  }\n";
    return text;
}

inline std::string inverter_cell() {
    std::string text = "  cell (sg13g2_inv_1) {\n    area : 5;\n";
    text += input_pin("A", kInverterInputCapacitance);
    text += "    pin (Y) {\n      direction : output;\n      max_capacitance : 0.3;\n      function : \"!A\";\n";
    text += timing("A", "negative_unate", inverter_planes());
    text += "    }\n  }\n";
    return text;
}

inline std::string nand_cell() {
    std::string text = "  cell (sg13g2_nand2_1) {\n    area : 7;\n";
    for (const char* pin : {"A", "B"}) text += input_pin(pin, kNandInputCapacitance);
    text += "    pin (Y) {\n      direction : output;\n      function : \"!(A&B)\";\n";
    text += timing("A", "negative_unate", nand_planes());
    text += timing("B", "negative_unate", nand_planes());
    text += "    }\n  }\n";
    return text;
}

inline std::string path_library(double voltage = 1.2, double temperature = 25.0) {
    return header("made_up_checks", voltage, temperature) + nor_cell(true) + buffer_cell() + three_state_cell() +
           inverter_cell() + nand_cell() + "}\n";
}

inline void write(const std::string& path, const std::string& text) { std::ofstream(path) << text; }

// A made-up library written to the test's scratch folder
inline std::filesystem::path library_path(const std::string& name, const std::string& text) {
    const std::filesystem::path folder = scratch_folder("test_checks", "libraries");
    std::filesystem::create_directories(folder);
    write((folder / name).string(), text);
    return folder / name;
}

}  // namespace oa::checks::testing_liberty
