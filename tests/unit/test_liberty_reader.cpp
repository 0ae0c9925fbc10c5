// ------------------------------------------------------------------
// test_liberty_reader.cpp  Library read-back from text
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>

#include "common/error.hpp"
#include "liberty/reader.hpp"
#include "test_liberty_text.hpp"

namespace oa {

namespace {

// Line numbers below depend on this layout
const std::string small_library = R"(library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 45;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 90;
  lu_table_template (t2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02, 0.04");
  }
  cell (one) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.003; }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "B";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        cell_fall (t2x3) {
          index_2 ("0.015, 0.03");
          values ("1, 2", "3, 4");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "!B";
        rise_transition (t2x3) {
          values ("7, 8, 9", "10, 11, 12");
        }
      }
    }
  }
}
)";

using testing_text::replaced;

void expect_error_at(const std::string& text, int line, const std::string& fragment) {
    testing_text::expect_error_at(parse_library_tables, text, "small.lib", line, fragment);
}

}  // namespace

// ------------------------------------------------------------------
// Tables
// ------------------------------------------------------------------

TEST(LibertyReader, IndexFromTemplateOrTable) {
    LibraryTables tables = parse_library_tables(small_library, "small.lib");
    EXPECT_EQ(tables.library, "small");
    ASSERT_EQ(tables.tables.size(), 3u);

    const TimingTable& rise = tables.table({"one", "Y", "A", "combinational", "", "cell_rise"});
    EXPECT_EQ(rise.index_1, (std::vector<double>{0.1, 0.2}));
    EXPECT_EQ(rise.index_2, (std::vector<double>{0.01, 0.02, 0.04}));
    EXPECT_EQ(rise.values[1][2], 6.0);

    const TimingTable& fall = tables.table({"one", "Y", "A", "combinational", "", "cell_fall"});
    EXPECT_EQ(fall.index_2, (std::vector<double>{0.015, 0.03}));
    EXPECT_EQ(fall.values[1][0], 3.0);

    const TimingTable& when = tables.table({"one", "Y", "A", "combinational", "!B", "rise_transition"});
    EXPECT_EQ(when.values[0][1], 8.0);
    EXPECT_DOUBLE_EQ(tables.pin_capacitance("one", "A"), 0.002);
    EXPECT_EQ(tables.lines.at({"one", "Y", "A", "combinational", "!B", "rise_transition"}), 42);
}

// index_1 of a load-first template holds loads, so the table comes back with
// its axes swapped and every value moved with them
TEST(LibertyReader, LoadFirstTemplateIsTransposed) {
    std::string text = replaced(small_library, "variable_1 : input_net_transition",
                                "variable_1 : total_output_net_capacitance");
    text = replaced(text, "variable_2 : total_output_net_capacitance", "variable_2 : input_net_transition");
    LibraryTables tables = parse_library_tables(text, "small.lib");
    const TimingTable& rise = tables.table({"one", "Y", "A", "combinational", "", "cell_rise"});
    EXPECT_EQ(rise.index_1, (std::vector<double>{0.01, 0.02, 0.04}));
    EXPECT_EQ(rise.index_2, (std::vector<double>{0.1, 0.2}));
    EXPECT_EQ(rise.values, (std::vector<std::vector<double>>{{1, 4}, {2, 5}, {3, 6}}));
    EXPECT_EQ(tables.cell("one").pins[2].timing[0].cell_rise->values, rise.values);
}

TEST(LibertyReader, TemplateOfOtherVariablesFails) {
    expect_error_at(replaced(small_library, "variable_1 : input_net_transition",
                             "variable_1 : total_output_net_capacitance"),
                    30, "not indexed by input transition");
}

TEST(LibertyReader, UnknownTemplateNamesLine) {
    expect_error_at(replaced(small_library, "cell_rise (t2x3)", "cell_rise (t7x7)"), 30, "t7x7");
}

TEST(LibertyReader, RowCountMismatchNamesLine) {
    expect_error_at(replaced(small_library, "values (\"1, 2, 3\", \"4, 5, 6\")", "values (\"1, 2, 3\")"), 30,
                    "rows");
}

TEST(LibertyReader, ColumnCountMismatchNamesLine) {
    expect_error_at(replaced(small_library, "values (\"1, 2\", \"3, 4\")", "values (\"1, 2\", \"3, 4, 5\")"), 33,
                    "values");
}

TEST(LibertyReader, GarbledValueNamesLine) {
    expect_error_at(replaced(small_library, "\"7, 8, 9\"", "\"7, 8x, 9\""), 43, "not a number");
}

TEST(LibertyReader, GarbledIndexNamesLine) {
    expect_error_at(replaced(small_library, "\"0.1, 0.2\"", "\"0.1, 0.2x\""), 17, "not a number");
    expect_error_at(replaced(small_library, "\"0.01, 0.02, 0.04\"", "\"0.01, 0.04, 0.02\""), 18, "increasing");
}

TEST(LibertyReader, RepeatedTableFails) {
    std::string text = replaced(small_library, "when : \"!B\";", "");
    expect_error_at(replaced(text, "rise_transition (t2x3)", "cell_rise (t2x3)"), 42, "repeated");
}

TEST(LibertyReader, TimingWithoutRelatedPinFails) {
    std::string text = replaced(small_library, "        related_pin : \"A\";\n        timing_sense",
                                "        timing_sense");
    expect_error_at(text, 27, "related_pin");
}

TEST(LibertyReader, TemplateWithoutIndexNeedsTableIndex) {
    std::string text = replaced(small_library, "    index_1 (\"0.1, 0.2\");\n", "");
    expect_error_at(text, 29, "no index");
}

TEST(LibertyReader, NoTablesFails) {
    std::string text = small_library.substr(0, small_library.find("  cell (one)")) + "  cell (x) {\n  }\n}\n";
    EXPECT_THROW(parse_library_tables(text, "small.lib"), Error);
}

TEST(LibertyReader, MissingFileFails) {
    EXPECT_THROW(read_library_tables("tests/no_such_library.lib"), Error);
}

TEST(LibertyReader, MissingKeyNamesTable) {
    LibraryTables tables = parse_library_tables(small_library, "small.lib");
    try {
        tables.table({"one", "Y", "A", "combinational", "", "fall_transition"});
        ADD_FAILURE();
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("fall_transition"), std::string::npos);
    }
    EXPECT_THROW(tables.pin_capacitance("one", "Y"), Error);
    EXPECT_THROW(tables.cell("two"), Error);
    EXPECT_THROW(find_pin(tables.cell("one"), "Z"), Error);
}

// ------------------------------------------------------------------
// Pins and timing groups
// ------------------------------------------------------------------

TEST(LibertyReader, PinsAndTimingGroups) {
    LibraryTables tables = parse_library_tables(small_library, "small.lib");
    ASSERT_EQ(tables.cells.size(), 1u);
    const CellData& cell = tables.cell("one");
    EXPECT_EQ(input_pins(cell), (std::vector<std::string>{"A", "B"}));
    EXPECT_DOUBLE_EQ(find_pin(cell, "B").capacitance, 0.003);

    const PinData& output = find_pin(cell, "Y");
    EXPECT_EQ(output.direction, "output");
    EXPECT_EQ(output.function, "!A");
    EXPECT_EQ(output.three_state, "B");
    ASSERT_EQ(output.timing.size(), 2u);
    EXPECT_EQ(output.timing[0].related_pin, "A");
    EXPECT_EQ(output.timing[0].timing_sense, "negative_unate");
    EXPECT_EQ(output.timing[0].timing_type, "combinational");
    EXPECT_TRUE(output.timing[0].cell_rise && output.timing[0].cell_fall);
    EXPECT_FALSE(output.timing[0].rise_transition);
    EXPECT_EQ(output.timing[1].when, "!B");
    EXPECT_EQ(output.timing[1].rise_transition->values[1][2], 12.0);
}

TEST(LibertyReader, PinWithoutDirectionFails) {
    expect_error_at(replaced(small_library, "pin (B) { direction : input; ", "pin (B) { "), 22, "direction");
}

// ------------------------------------------------------------------
// Header
// ------------------------------------------------------------------

TEST(LibertyReader, UnitsCornerAndThresholds) {
    LibraryTables tables = parse_library_tables(small_library, "small.lib");
    EXPECT_DOUBLE_EQ(tables.units.time, 1e-9);
    EXPECT_DOUBLE_EQ(tables.units.capacitance, 1e-12);
    EXPECT_DOUBLE_EQ(tables.nom_voltage, 1.2);
    EXPECT_DOUBLE_EQ(tables.nom_temperature, 25.0);
    EXPECT_DOUBLE_EQ(tables.thresholds.output_threshold_pct_fall, 45.0);
    EXPECT_DOUBLE_EQ(tables.thresholds.slew_lower_threshold_pct_fall, 10.0);
    EXPECT_DOUBLE_EQ(tables.thresholds.slew_upper_threshold_pct_fall, 90.0);
    EXPECT_DOUBLE_EQ(tables.thresholds.slew_derate_from_library, 1.0);

    std::string derated =
        replaced(small_library, "  nom_voltage", "  slew_derate_from_library : 0.5;\n  nom_voltage");
    EXPECT_DOUBLE_EQ(parse_library_tables(derated, "small.lib").thresholds.slew_derate_from_library, 0.5);
}

TEST(LibertyReader, OtherUnitsScaleToSi) {
    std::string text = replaced(small_library, "\"1ns\"", "\"10ps\"");
    text = replaced(text, "(1, pf)", "(1, ff)");
    LibraryTables tables = parse_library_tables(text, "small.lib");
    EXPECT_DOUBLE_EQ(tables.units.time, 1e-11);
    EXPECT_DOUBLE_EQ(tables.units.capacitance, 1e-15);

    TimingTable si = tables.units.in_si(tables.table({"one", "Y", "A", "combinational", "", "cell_rise"}));
    EXPECT_DOUBLE_EQ(si.index_1[1], 0.2e-11);
    EXPECT_DOUBLE_EQ(si.index_2[2], 0.04e-15);
    EXPECT_DOUBLE_EQ(si.values[1][2], 6e-11);
    EXPECT_THROW(LibraryUnits{}.in_si(si), Error);
}

TEST(LibertyReader, MissingHeaderAttributeNamesLibraryLine) {
    expect_error_at(replaced(small_library, "  time_unit : \"1ns\";\n", ""), 1, "time_unit");
    expect_error_at(replaced(small_library, "  capacitive_load_unit (1, pf);\n", ""), 1,
                    "capacitive_load_unit");
    expect_error_at(replaced(small_library, "  nom_temperature : 25;\n", ""), 1, "nom_temperature");
    expect_error_at(replaced(small_library, "  slew_upper_threshold_pct_rise : 80;\n", ""), 1,
                    "slew_upper_threshold_pct_rise");
}

TEST(LibertyReader, UnknownUnitFails) {
    expect_error_at(replaced(small_library, "\"1ns\"", "\"1furlong\""), 2, "unknown time unit");
    expect_error_at(replaced(small_library, "\"1ns\"", "\"ns\""), 2, "garbled time_unit");
    expect_error_at(replaced(small_library, "(1, pf)", "(1, kf)"), 3, "unknown capacitance unit");
    expect_error_at(replaced(small_library, "(1, pf)", "(pf)"), 3, "scale and a unit");
}

TEST(LibertyReader, GarbledTextNamesLine) {
    expect_error_at(replaced(small_library, "  cell (one) {\n", "  cell (one)\n"), 21, "'{'");
    expect_error_at(replaced(small_library, "nom_voltage : 1.2;", "nom_voltage : ;"), 4, "value");
    expect_error_at(replaced(small_library, "nom_voltage : 1.2;", "nom_voltage : 1.2x;"), 4, "not a number");
    expect_error_at("/* open\n" + small_library, 1, "comment");
}

}  // namespace oa
