// ------------------------------------------------------------------
// test_liberty_header.cpp  Header, parser and LEF readers
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <limits>
#include <string>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "liberty/header.hpp"
#include "liberty/lef.hpp"
#include "liberty/parser.hpp"
#include "test_liberty_text.hpp"

namespace oa {

namespace {

// Small header of the test's own; line numbers below depend on its layout
const std::string small_header = R"(/* test header */
library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
  default_max_transition : 2.5;
  default_wire_load_mode : "top";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  wire_load ("light") {
    area : 0.1;
    capacitance : 0.0002;
    fanout_length (1, 2.5);
    resistance : 0.004;
    slope : 3;
  }
  wire_load_selection ("areas") {
    wire_load_from_area (0, 100, light);
  }
  default_wire_load : "light";
  default_wire_load_selection : "areas";
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (made_up) {
    area : 1;
    pin (Y) { values ("not, numbers"); }
  }
}
)";

using testing_text::replaced;

void expect_error_at(const std::string& text, int line, const std::string& fragment) {
    testing_text::expect_error_at(parse_liberty_header, text, "small.lib", line, fragment);
}

}  // namespace

// ------------------------------------------------------------------
// Kit header
// ------------------------------------------------------------------

TEST(LibertyHeader, ReadsKitHeader) {
    LibertyHeader header = read_liberty_header(kit::typical_liberty());
    EXPECT_EQ(header.time_unit, "1ns");
    EXPECT_EQ(header.voltage_unit, "1V");
    EXPECT_EQ(header.current_unit, "1uA");
    EXPECT_EQ(header.leakage_power_unit, "1pW");
    EXPECT_EQ(header.pulling_resistance_unit, "1kohm");
    EXPECT_DOUBLE_EQ(header.capacitive_load_scale, 1.0);
    EXPECT_EQ(header.capacitive_load_name, "pf");

    EXPECT_DOUBLE_EQ(header.thresholds.input_threshold_pct_rise, 50.0);
    EXPECT_DOUBLE_EQ(header.thresholds.output_threshold_pct_fall, 50.0);
    EXPECT_DOUBLE_EQ(header.thresholds.slew_lower_threshold_pct_rise, 20.0);
    EXPECT_DOUBLE_EQ(header.thresholds.slew_upper_threshold_pct_fall, 80.0);
    EXPECT_DOUBLE_EQ(header.thresholds.slew_derate_from_library, 1.0);

    const TableTemplate& delay = header.delay_template;
    EXPECT_EQ(delay.name, "TIMING_DELAY_7x7ds1");
    ASSERT_EQ(delay.index_1.size(), 7u);
    ASSERT_EQ(delay.index_2.size(), 7u);
    EXPECT_DOUBLE_EQ(delay.index_1.front(), 0.0186);
    EXPECT_DOUBLE_EQ(delay.index_1[5], 1.263);
    EXPECT_DOUBLE_EQ(delay.index_1.back(), 2.5074);
    EXPECT_DOUBLE_EQ(delay.index_2.back(), 0.3);

    EXPECT_EQ(header.wire_loads.size(), 12u);
    EXPECT_EQ(header.default_wire_load, "1k");
    EXPECT_EQ(header.wire_load("1k").fanout_length.size(), 3u);
    EXPECT_EQ(header.default_wire_load_selection, "4_metls_routing");
    ASSERT_EQ(header.wire_load_selections.size(), 1u);
    EXPECT_EQ(header.wire_load_selections[0].ranges.size(), 11u);
    EXPECT_DOUBLE_EQ(header.default_value("default_max_transition"), 2.5074);
    EXPECT_THROW(header.default_value("default_no_such_value"), Error);
    EXPECT_THROW(header.wire_load("nokit_load"), Error);
}

TEST(LibertyHeader, MissingFileFails) {
    EXPECT_THROW(read_liberty_header("tests/no_such_header.lib"), Error);
}

// ------------------------------------------------------------------
// Small header
// ------------------------------------------------------------------

TEST(LibertyHeader, ReadsSmallHeaderAndSkipsCells) {
    LibertyHeader header = parse_liberty_header(small_header, "small.lib");
    ASSERT_EQ(header.defaults.size(), 2u);
    EXPECT_EQ(header.defaults[1].name, "default_wire_load_mode");
    EXPECT_TRUE(header.defaults[1].quoted);
    EXPECT_EQ(header.wire_load("light").fanout_length[0].second, 2.5);
    EXPECT_EQ(header.wire_load_selections[0].ranges[0].wire_load, "light");
    EXPECT_EQ(header.delay_template.index_2.size(), 3u);
}

TEST(LibertyHeader, MissingUnitNamesLibraryLine) {
    expect_error_at(replaced(small_header, "  time_unit : \"1ns\";\n", ""), 2, "time_unit");
}

TEST(LibertyHeader, MissingThresholdNamesLibraryLine) {
    expect_error_at(replaced(small_header, "  slew_upper_threshold_pct_rise : 80;\n", ""), 2,
                    "slew_upper_threshold_pct_rise");
}

TEST(LibertyHeader, MissingMaxTransitionFails) {
    expect_error_at(replaced(small_header, "  default_max_transition : 2.5;\n", ""), 2,
                    "default_max_transition");
}

TEST(LibertyHeader, MissingTemplateFails) {
    expect_error_at(replaced(small_header, "TIMING_DELAY_7x7ds1", "OTHER_7x7"), 2,
                    "TIMING_DELAY_7x7ds1");
}

TEST(LibertyHeader, ThresholdJustPastRangeFails) {
    expect_error_at(replaced(small_header, "input_threshold_pct_rise : 50", "input_threshold_pct_rise : 100"),
                    13, "outside 0 to 100");
    expect_error_at(replaced(small_header, "input_threshold_pct_rise : 50", "input_threshold_pct_rise : 0"),
                    13, "outside 0 to 100");
    LibertyHeader inside = parse_liberty_header(
        replaced(small_header, "input_threshold_pct_rise : 50", "input_threshold_pct_rise : 99.9"),
        "small.lib");
    EXPECT_DOUBLE_EQ(inside.thresholds.input_threshold_pct_rise, 99.9);
}

TEST(LibertyHeader, MissingOrZeroDerateFails) {
    expect_error_at(replaced(small_header, "  slew_derate_from_library : 1;\n", ""), 2, "slew_derate_from_library");
    expect_error_at(replaced(small_header, "slew_derate_from_library : 1", "slew_derate_from_library : 0"), 16,
                    "positive");
    LibertyHeader small = parse_liberty_header(
        replaced(small_header, "slew_derate_from_library : 1", "slew_derate_from_library : 0.001"), "small.lib");
    EXPECT_DOUBLE_EQ(small.thresholds.slew_derate_from_library, 0.001);
}

TEST(LibertyHeader, SlewThresholdsInEitherOrder) {
    std::string crossed = replaced(small_header, "slew_lower_threshold_pct_fall : 20",
                                   "slew_lower_threshold_pct_fall : 80");
    crossed = replaced(crossed, "slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 20");
    expect_error_at(crossed, 2, "lower threshold");
}

TEST(LibertyHeader, GarbledNumberNamesLine) {
    expect_error_at(replaced(small_header, "output_threshold_pct_fall : 50", "output_threshold_pct_fall : 5x0"),
                    14, "not a number");
}

TEST(LibertyHeader, MissingSemicolonNamesLine) {
    expect_error_at(replaced(small_header, "voltage_unit : \"1V\";", "voltage_unit : \"1V\""), 6, "';'");
}

TEST(LibertyHeader, UnclosedStringNamesLine) {
    expect_error_at(replaced(small_header, "current_unit : \"1uA\";", "current_unit : \"1uA;"), 6,
                    "not closed");
}

TEST(LibertyHeader, UnclosedGroupFails) {
    std::string text = small_header.substr(0, small_header.rfind('}'));
    EXPECT_THROW(parse_liberty_header(text, "small.lib"), Error);
}

TEST(LibertyHeader, UnclosedCommentFails) {
    expect_error_at(replaced(small_header, "/* test header */", "/* test header"), 1, "comment");
}

TEST(LibertyHeader, TextAfterLibraryFails) {
    expect_error_at(small_header + "extra : 1;\n", 44, "after the library");
}

TEST(LibertyHeader, TemplateIndexNotIncreasingFails) {
    expect_error_at(replaced(small_header, "index_1 (\"0.01, 0.1, 1\")", "index_1 (\"0.01, 1, 0.1\")"), 36,
                    "increasing");
}

TEST(LibertyHeader, TemplateWithOtherVariablesFails) {
    expect_error_at(replaced(small_header, "variable_1 : input_net_transition",
                             "variable_1 : total_output_net_capacitance"),
                    33, "input_net_transition");
}

TEST(LibertyHeader, UnknownDefaultWireLoadFails) {
    EXPECT_THROW(parse_liberty_header(replaced(small_header, "default_wire_load : \"light\"",
                                               "default_wire_load : \"heavy\""),
                                      "small.lib"),
                 Error);
}

TEST(LibertyHeader, SelectionOfUnknownWireLoadFails) {
    expect_error_at(replaced(small_header, "(0, 100, light)", "(0, 100, heavy)"), 29, "heavy");
}

TEST(LibertyHeader, RepeatedUnitFails) {
    expect_error_at(replaced(small_header, "  voltage_unit : \"1V\";\n",
                             "  voltage_unit : \"1V\";\n  voltage_unit : \"1mV\";\n"),
                    6, "twice");
}

TEST(LibertyHeader, GarbledCapacitiveLoadUnitFails) {
    expect_error_at(replaced(small_header, "capacitive_load_unit (1,pf)", "capacitive_load_unit (1)"), 9,
                    "capacitive_load_unit");
}

// ------------------------------------------------------------------
// Parser details
// ------------------------------------------------------------------

TEST(LibertyParser, ContinuationAndComplexAttributes) {
    LibertyDocument document = parse_liberty(
        "library (x) {\n  values ( \\\n    \"1, 2\", \\\n    \"3, 4\" \\\n  );\n  a : b;\n}\n", "x.lib");
    const LibertyStatement* values = document.library.find("values");
    ASSERT_NE(values, nullptr);
    ASSERT_EQ(values->arguments.size(), 2u);
    EXPECT_EQ(values->arguments[1], "3, 4");
    EXPECT_EQ(document.library.find("a")->line, 6);
}

TEST(LibertyParser, SingleStatementLookups) {
    LibertyDocument document = parse_liberty(
        "library (x) {\n  a : 1;\n  b (2);\n  c : 3;\n  c : 4;\n  index_1 (\"0.1, 0.2\");\n"
        "  index_2 (\"0.2, 0.1\");\n  index_3 (\"0.1\", \"0.2\");\n}\n",
        "x.lib");
    using Kind = LibertyStatement::Kind;
    const LibertyStatement& library = document.library;
    EXPECT_EQ(find_single(library, "a", Kind::Simple, "x.lib")->value, "1");
    EXPECT_EQ(find_single(library, "z", Kind::Simple, "x.lib"), nullptr);
    EXPECT_EQ(find_required(library, "b", Kind::Complex, "x.lib").line, 3);
    EXPECT_THROW(find_single(library, "b", Kind::Simple, "x.lib"), Error);
    EXPECT_THROW(find_single(library, "c", Kind::Simple, "x.lib"), Error);
    EXPECT_THROW(find_required(library, "z", Kind::Simple, "x.lib"), Error);

    EXPECT_EQ(liberty_index(*library.find("index_1"), "x.lib"), (std::vector<double>{0.1, 0.2}));
    EXPECT_THROW(liberty_index(*library.find("index_2"), "x.lib"), Error);
    EXPECT_THROW(liberty_index(*library.find("index_3"), "x.lib"), Error);
    EXPECT_THROW(liberty_index(*library.find("a"), "x.lib"), Error);
}

TEST(LibertyParser, StrayBackslashFails) {
    EXPECT_THROW(parse_liberty("library (x) {\n a : b \\ c;\n}\n", "x.lib"), Error);
}

TEST(LibertyParser, NumbersAreStrict) {
    EXPECT_DOUBLE_EQ(liberty_number(" 1.5e-3 ", "n", 1), 1.5e-3);
    EXPECT_THROW(liberty_number("1.5ns", "n", 1), Error);
    EXPECT_THROW(liberty_number("", "n", 1), Error);
    EXPECT_THROW(liberty_number("nan", "n", 1), Error);
    EXPECT_THROW(liberty_list("1, , 2", "n", 1), Error);
    EXPECT_EQ(liberty_list("1, 2,3", "n", 1).size(), 3u);
}

TEST(LibertyParser, NumberTextKeepsSixDigits) {
    EXPECT_EQ(liberty_text(0.00549931), "0.00549931");
    EXPECT_EQ(liberty_text(1.2345678), "1.23457");
    EXPECT_EQ(liberty_text(-40.0), "-40");
    EXPECT_EQ(liberty_text(-0.0), "0");
    EXPECT_THROW(liberty_text(std::numeric_limits<double>::infinity()), Error);
}

// ------------------------------------------------------------------
// LEF
// ------------------------------------------------------------------

TEST(LefReader, ReadsKitCellSize) {
    CellSize nor3 = read_cell_size(kit::stdcell_lef(), "sg13g2_nor3_2");
    EXPECT_DOUBLE_EQ(nor3.width, 4.32);
    EXPECT_DOUBLE_EQ(nor3.height, 3.78);
    EXPECT_NEAR(nor3.area(), 16.3296, 1e-9);
    CellSize buffer = read_cell_size(kit::stdcell_lef(), "sg13g2_buf_8");
    EXPECT_GT(buffer.area(), nor3.area());
}

TEST(LefReader, MissingCellFails) {
    EXPECT_THROW(read_cell_size(kit::stdcell_lef(), "nokit_cell"), Error);
    EXPECT_THROW(read_cell_size("tests/no_such.lef", "sg13g2_inv_1"), Error);
}

TEST(LefReader, NameMustMatchExactly) {
    const std::string text = "MACRO cell_a_long\n  SIZE 1 BY 2 ;\nEND cell_a_long\n";
    EXPECT_THROW(parse_cell_size(text, "t.lef", "cell_a"), Error);
}

TEST(LefReader, GarbledSizeNamesLine) {
    const std::string text = "MACRO cell_a\n  CLASS CORE ;\n  SIZE 1.2 BY ;\nEND cell_a\n";
    try {
        parse_cell_size(text, "t.lef", "cell_a");
        ADD_FAILURE();
    } catch (const Error& error) {
        EXPECT_EQ(std::string(error.what()).rfind("t.lef:3:", 0), 0u) << error.what();
    }
    EXPECT_THROW(parse_cell_size("MACRO cell_a\n  SIZE 1.2 BY x ;\nEND cell_a\n", "t.lef", "cell_a"), Error);
    EXPECT_THROW(parse_cell_size("MACRO cell_a\n  SIZE 0 BY 2 ;\nEND cell_a\n", "t.lef", "cell_a"), Error);
}

TEST(LefReader, MacroWithoutSizeOrEndFails) {
    EXPECT_THROW(parse_cell_size("MACRO cell_a\n  CLASS CORE ;\nEND cell_a\n", "t.lef", "cell_a"), Error);
    EXPECT_THROW(parse_cell_size("MACRO cell_a\n  SIZE 1 BY 2 ;\n", "t.lef", "cell_a"), Error);
    EXPECT_THROW(parse_cell_size("MACRO cell_a\n  SIZE 1 BY 2 ;\nEND cell_a\nMACRO cell_a\nEND cell_a\n",
                                 "t.lef", "cell_a"),
                 Error);
}

TEST(LefReader, SmallMacroArea) {
    CellSize size = parse_cell_size("MACRO cell_b\nEND cell_b\nMACRO cell_a\n  SIZE 1.5 BY 2 ;\nEND cell_a\n",
                                    "t.lef", "cell_a");
    EXPECT_DOUBLE_EQ(size.area(), 3.0);
}

// ------------------------------------------------------------------
// Bench thresholds
// ------------------------------------------------------------------

TEST(BenchThresholds, KitHeaderGivesFractions) {
    const LibertyHeader header = read_liberty_header(kit::typical_liberty());
    const SwitchThresholds thresholds = bench_thresholds(header.thresholds, header.source);
    EXPECT_DOUBLE_EQ(thresholds.input, 0.5);
    EXPECT_DOUBLE_EQ(thresholds.output, 0.5);
    EXPECT_DOUBLE_EQ(thresholds.slew_low, 0.2);
    EXPECT_DOUBLE_EQ(thresholds.slew_high, 0.8);
}

TEST(BenchThresholds, UnequalOrUnorderedFail) {
    const Thresholds kit = read_liberty_header(kit::typical_liberty()).thresholds;
    Thresholds input = kit;
    input.input_threshold_pct_rise = 45.0;
    EXPECT_THROW(bench_thresholds(input, "input"), Error);
    Thresholds output = kit;
    output.output_threshold_pct_fall = 45.0;
    EXPECT_THROW(bench_thresholds(output, "output"), Error);
    Thresholds lower = kit;
    lower.slew_lower_threshold_pct_fall = 10.0;
    EXPECT_THROW(bench_thresholds(lower, "lower"), Error);
    Thresholds upper = kit;
    upper.slew_upper_threshold_pct_rise = 70.0;
    EXPECT_THROW(bench_thresholds(upper, "upper"), Error);
    Thresholds swapped = kit;
    swapped.slew_lower_threshold_pct_rise = swapped.slew_lower_threshold_pct_fall = 80.0;
    swapped.slew_upper_threshold_pct_rise = swapped.slew_upper_threshold_pct_fall = 20.0;
    EXPECT_THROW(bench_thresholds(swapped, "swapped"), Error);
    Thresholds full = kit;
    full.slew_upper_threshold_pct_rise = full.slew_upper_threshold_pct_fall = 100.0;
    EXPECT_THROW(bench_thresholds(full, "full"), Error);
    Thresholds derate = kit;
    derate.slew_derate_from_library = 0.5;
    try {
        bench_thresholds(derate, "made-up header");
        FAIL() << "a derated slew passed";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("made-up header"), std::string::npos) << error.what();
    }
}

}  // namespace oa
