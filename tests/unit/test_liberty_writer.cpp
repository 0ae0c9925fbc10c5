// ------------------------------------------------------------------
// test_liberty_writer.cpp  Library writer, tool reads and read-back
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include "test_paths.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>

#include <sys/stat.h>

#include "common/corners.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "liberty/grid.hpp"
#include "liberty/header.hpp"
#include "liberty/reader.hpp"
#include "liberty/tool_check.hpp"
#include "liberty/writer.hpp"
#include "test_liberty_text.hpp"

namespace oa {

namespace fs = std::filesystem;

namespace {

// ------------------------------------------------------------------
// Made-up cells with analytic tables
// ------------------------------------------------------------------

const LibertyHeader& kit_header() {
    static const LibertyHeader header = read_liberty_header(kit::typical_liberty());
    return header;
}

Corner corner(const std::string& name) {
    return find_corner(read_limits(kit::source_dir() / "signoff" / "ci.limits.toml"), name);
}

fs::path run_folder(const std::string& name) { return scratch_folder("liberty", name); }

TimingTable analytic(const std::vector<double>& index_1, const std::vector<double>& index_2, double base,
                     double per_slew, double per_load) {
    TimingTable table{index_1, index_2, {}};
    for (double slew : index_1) {
        std::vector<double> row;
        for (double load : index_2) row.push_back(base + per_slew * slew + per_load * load + 0.7 * slew * load);
        table.values.push_back(row);
    }
    return table;
}

std::vector<double> shifted(std::vector<double> index, double offset) {
    for (double& value : index) value += offset;
    return index;
}

TimingGroup group(const std::string& related_pin, const std::string& sense, const std::string& type,
                  const std::vector<double>& slews, const std::vector<double>& rise_loads,
                  const std::vector<double>& fall_loads) {
    TimingGroup result;
    result.related_pin     = related_pin;
    result.timing_sense    = sense;
    result.timing_type     = type;
    result.cell_rise       = analytic(slews, rise_loads, 0.021, 0.31, 3.9);
    result.rise_transition = analytic(slews, rise_loads, 0.017, 0.12, 6.2);
    result.cell_fall       = analytic(slews, fall_loads, 0.018, 0.27, 2.8);
    result.fall_transition = analytic(slews, fall_loads, 0.013, 0.09, 4.4);

    // A disable edge launches no slew
    if (type == "three_state_disable") {
        for (auto* table : {&result.rise_transition, &result.fall_transition}) {
            for (auto& row : (*table)->values) std::fill(row.begin(), row.end(), 0.0);
        }
    }
    return result;
}

PinData input(const std::string& name, double capacitance) {
    return {name, "input", capacitance, capacitance * 0.97, capacitance * 1.03, "", "", 0.0, {}};
}

CellData made_inverter() {
    const auto& delay = kit_header().delay_template;
    TimingGroup arc = group("A", "negative_unate", "combinational", delay.index_1, delay.index_2, delay.index_2);

    // Refined grid of its own size for the rise tables
    std::vector<double> slews = delay.index_1;
    slews.insert(slews.begin() + 1, 0.0576);
    slews.insert(slews.begin() + 5, 0.4851);
    std::vector<double> loads = delay.index_2;
    loads.insert(loads.begin() + 1, 0.0122);
    arc.cell_rise       = analytic(slews, loads, 0.021, 0.31, 3.9);
    arc.rise_transition = analytic(slews, loads, 0.017, 0.12, 6.2);

    CellData cell;
    cell.name = "made_inverter";
    cell.area = 5.4432;
    cell.pins.push_back(input("A", 0.00213));
    cell.pins.push_back({"Y", "output", 0.0, 0.0, 0.0, "!A", "", 0.3, {arc}});
    return cell;
}

CellData made_xor() {
    const auto& delay = kit_header().delay_template;
    std::vector<TimingGroup> arcs;
    for (const char* related : {"A", "B"}) {
        std::string side = std::string(related) == "A" ? "B" : "A";
        TimingGroup low = group(related, "positive_unate", "combinational", delay.index_1, delay.index_2, delay.index_2);
        low.when     = "!" + side;
        low.sdf_cond = side + " == 1'b0";
        TimingGroup high = group(related, "negative_unate", "combinational", delay.index_1, delay.index_2, delay.index_2);
        high.when     = side;
        high.sdf_cond = side + " == 1'b1";
        TimingGroup any = group(related, "non_unate", "combinational", delay.index_1, delay.index_2, delay.index_2);
        arcs.insert(arcs.end(), {low, high, any});
    }
    CellData cell;
    cell.name = "made_xor";
    cell.area = 10.8864;
    cell.pins.push_back(input("A", 0.0031));
    cell.pins.push_back(input("B", 0.0034));
    cell.pins.push_back({"X", "output", 0.0, 0.0, 0.0, "(A^B)", "", 0.3, arcs});
    return cell;
}

CellData made_three_state() {
    const auto& delay = kit_header().delay_template;
    const double rise_own = 0.0045;
    const double fall_own = 0.0074;
    std::vector<double> rise_loads = shifted(delay.index_2, rise_own);
    std::vector<double> fall_loads = shifted(delay.index_2, fall_own);

    PinData output{"Z", "output", 0.006, rise_own, fall_own, "A", "TE_B", 0.6, {}};
    output.timing.push_back(group("A", "positive_unate", "combinational", delay.index_1, rise_loads, fall_loads));
    output.timing.push_back(
        group("TE_B", "negative_unate", "three_state_enable", delay.index_1, rise_loads, fall_loads));
    output.timing.push_back(
        group("TE_B", "positive_unate", "three_state_disable", delay.index_1, rise_loads, fall_loads));

    CellData cell;
    cell.name = "made_three_state";
    cell.area = 18.144;
    cell.pins.push_back(input("A", 0.0024));
    cell.pins.push_back(input("TE_B", 0.0052));
    cell.pins.push_back(output);
    return cell;
}

std::vector<CellData> made_cells() { return {made_inverter(), made_xor(), made_three_state()}; }

void write_text(const fs::path& path, const std::string& text) {
    fs::create_directories(path.parent_path());
    std::ofstream(path) << text;
}

void expect_rejected(const std::vector<CellData>& cells, const std::string& fragment) {
    try {
        format_library(kit_header(), corner("tt_1p20V_25C"), cells, testing_text::ramp_edges());
        ADD_FAILURE() << "no error for " << fragment;
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos) << error.what();
    }
}

}  // namespace

// ------------------------------------------------------------------
// Library text
// ------------------------------------------------------------------

TEST(LibertyWriter, NamesFileAfterCorner) {
    Corner typical = corner("tt_1p20V_25C");
    EXPECT_EQ(library_name(typical), "operandarcs_sg13g2_tt_1p20V_25C");
    EXPECT_EQ(library_file_name(typical), "operandarcs_sg13g2_tt_1p20V_25C.lib");
    fs::path path = write_library(kit_header(), typical, made_cells(), testing_text::ramp_edges(), run_folder("names"));
    EXPECT_EQ(path.parent_path(), run_folder("names"));
    EXPECT_EQ(path.filename().string().rfind("operandarcs_sg13g2_tt_1p20V_25C.lib.", 0), 0u);
    EXPECT_EQ(path.filename().string().size(), std::string("operandarcs_sg13g2_tt_1p20V_25C.lib.XXXXXX").size());
}

TEST(LibertyWriter, TemporaryFileTakesUmaskMode) {
    const mode_t mask = ::umask(0);
    ::umask(mask);
    fs::path path = write_library(kit_header(), corner("tt_1p20V_25C"), made_cells(), testing_text::ramp_edges(), run_folder("mode"));
    struct stat status {};
    ASSERT_EQ(::stat(path.c_str(), &status), 0);
    EXPECT_EQ(status.st_mode & 0777, 0644 & ~mask);

    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    EXPECT_EQ(text.str(), format_library(kit_header(), corner("tt_1p20V_25C"), made_cells(), testing_text::ramp_edges()));
}

// ------------------------------------------------------------------
// Staged libraries
// ------------------------------------------------------------------

TEST(LibraryStage, PublishRenamesEveryCorner) {
    fs::path folder = run_folder("publish");
    fs::remove_all(folder);
    LibraryStage stage(folder);
    fs::path typical = stage.write(kit_header(), corner("tt_1p20V_25C"), made_cells(), testing_text::ramp_edges());
    fs::path slow = stage.write(kit_header(), corner("tt_0p40V_m40C"), made_cells(), testing_text::ramp_edges());
    EXPECT_FALSE(fs::exists(folder / "operandarcs_sg13g2_tt_1p20V_25C.lib"));

    std::vector<fs::path> published = stage.publish();
    ASSERT_EQ(published.size(), 2u);
    EXPECT_EQ(published[0], folder / "operandarcs_sg13g2_tt_1p20V_25C.lib");
    EXPECT_EQ(published[1], folder / "operandarcs_sg13g2_tt_0p40V_m40C.lib");
    EXPECT_FALSE(fs::exists(typical));
    EXPECT_FALSE(fs::exists(slow));
    std::size_t files = 0;
    for (const auto& entry : fs::directory_iterator(folder)) files += entry.is_regular_file();
    EXPECT_EQ(files, 2u);
}

TEST(LibraryStage, UnpublishedFilesAreRemoved) {
    fs::path folder = run_folder("discard");
    fs::remove_all(folder);
    fs::path temporary;
    {
        LibraryStage stage(folder);
        temporary = stage.write(kit_header(), corner("tt_1p20V_25C"), made_cells(), testing_text::ramp_edges());
        EXPECT_TRUE(fs::exists(temporary));
    }
    EXPECT_FALSE(fs::exists(temporary));
    EXPECT_TRUE(fs::is_empty(folder));
}

TEST(LibraryStage, CornerWrittenTwiceFails) {
    LibraryStage stage(run_folder("twice"));
    stage.write(kit_header(), corner("tt_1p20V_25C"), made_cells(), testing_text::ramp_edges());
    EXPECT_THROW(stage.write(kit_header(), corner("tt_1p20V_25C"), made_cells(), testing_text::ramp_edges()), Error);
}

TEST(LibertyWriter, HeaderCarriesUnitsCornerAndTemplates) {
    std::string text = format_library(kit_header(), corner("tt_1p20V_25C"), made_cells(), testing_text::ramp_edges());
    EXPECT_EQ(text.rfind("/* operandarcs_sg13g2_tt_1p20V_25C: generated by OperandArcs", 0), 0u);
    for (const char* line : {
             "library (operandarcs_sg13g2_tt_1p20V_25C) {",
             "  time_unit : \"1ns\";",
             "  capacitive_load_unit (1, pf);",
             "  pulling_resistance_unit : \"1kohm\";",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_derate_from_library : 1;",
             "  default_max_transition : 2.5074;",
             "  default_wire_load_mode : \"top\";",
             "  nom_process : 1;",
             "  nom_temperature : 25;",
             "  nom_voltage : 1.2;",
             "  operating_conditions (tt_1p20V_25C) {",
             "  default_operating_conditions : tt_1p20V_25C;",
             "  wire_load (\"1k\") {",
             "    wire_load_from_area (635040, 1.27008e+06, \"200k\");",
             "  default_wire_load : \"1k\";",
             "  default_wire_load_selection : \"4_metls_routing\";",
             "  lu_table_template (TIMING_DELAY_7x7ds1) {",
             "  lu_table_template (delay_template_9x8) {",
             "        cell_rise (delay_template_9x8) {",
             "        when : \"!B\";",
             "        sdf_cond : \"B == 1'b0\";",
             "      three_state : \"TE_B\";",
             "        timing_type : three_state_disable;",
         }) {
        EXPECT_NE(text.find(std::string(line) + "\n"), std::string::npos) << line;
    }
    for (const char* power : {"internal_power", "leakage_power (", "power_lut_template", " cell_leakage_power"}) {
        EXPECT_EQ(text.find(power), std::string::npos) << power;
    }
}

TEST(LibertyWriter, SlowCornerConditions) {
    std::string text = format_library(kit_header(), corner("tt_0p40V_m40C"), made_cells(), testing_text::ramp_edges());
    EXPECT_NE(text.find("library (operandarcs_sg13g2_tt_0p40V_m40C) {\n"), std::string::npos);
    EXPECT_NE(text.find("  nom_temperature : -40;\n"), std::string::npos);
    EXPECT_NE(text.find("  nom_voltage : 0.4;\n"), std::string::npos);
    EXPECT_NE(text.find("    temperature : -40;\n"), std::string::npos);
}

TEST(LibertyWriter, MaxTransitionFollowsLargerOfHeaderAndIndex) {
    CellData wide = made_inverter();
    TimingGroup& arc = wide.pins[1].timing[0];
    std::vector<double> slews = kit_header().delay_template.index_1;
    slews.push_back(4.97775);
    arc.cell_fall       = analytic(slews, kit_header().delay_template.index_2, 0.018, 0.27, 2.8);
    arc.fall_transition = analytic(slews, kit_header().delay_template.index_2, 0.013, 0.09, 4.4);
    std::string wide_text = format_library(kit_header(), corner("tt_0p40V_m40C"), {wide}, testing_text::ramp_edges());
    EXPECT_NE(wide_text.find("  default_max_transition : 4.97775;\n"), std::string::npos);
    EXPECT_NE(wide_text.find("  lu_table_template (delay_template_8x7) {\n"), std::string::npos);

    CellData narrow = made_inverter();
    for (auto* table : {&narrow.pins[1].timing[0].cell_rise, &narrow.pins[1].timing[0].rise_transition,
                        &narrow.pins[1].timing[0].cell_fall, &narrow.pins[1].timing[0].fall_transition}) {
        (*table)->index_1.back() = 2.0;
    }
    std::string narrow_text = format_library(kit_header(), corner("tt_1p20V_25C"), {narrow}, testing_text::ramp_edges());
    EXPECT_NE(narrow_text.find("  default_max_transition : 2.5074;\n"), std::string::npos);
}

TEST(LibertyWriter, ValuesKeepSixDigits) {
    CellData cell = made_inverter();
    cell.pins[1].timing[0].cell_fall->values[0][0] = 0.0123456789;
    std::string text = format_library(kit_header(), corner("tt_1p20V_25C"), {cell}, testing_text::ramp_edges());
    EXPECT_NE(text.find("\"0.0123457, "), std::string::npos);
}

// ------------------------------------------------------------------
// OpenSTA and Yosys
// ------------------------------------------------------------------

TEST(LibertyTools, OpenStaReadsWithoutWarning) {
    fs::path library = write_library(kit_header(), corner("tt_1p20V_25C"), made_cells(), testing_text::ramp_edges(), run_folder("tools"));
    std::string output = check_with_opensta(library, run_folder("tools"));
    EXPECT_NE(output.find(opensta_done_marker), std::string::npos);
}

TEST(LibertyTools, OpenStaReadsSlowCornerWithoutWarning) {
    std::vector<double> slews = extend_slew_index(kit_header().delay_template.index_1, 3300.0);
    const auto& loads = kit_header().delay_template.index_2;
    std::vector<CellData> cells = made_cells();
    TimingGroup& arc = cells[0].pins[1].timing[0];
    arc.cell_fall       = analytic(slews, loads, 0.018, 0.27, 2.8);
    arc.fall_transition = analytic(slews, loads, 0.013, 0.09, 4.4);

    fs::path library = write_library(kit_header(), corner("tt_0p40V_m40C"), cells, testing_text::ramp_edges(), run_folder("tools_slow"));
    EXPECT_NO_THROW(check_with_opensta(library, run_folder("tools_slow")));
    EXPECT_NO_THROW(check_with_yosys(library, run_folder("tools_slow")));
    EXPECT_EQ(read_library_tables(library).table({"made_inverter", "Y", "A", "combinational", "", "cell_fall"})
                  .index_1.size(),
              18u);
}

TEST(LibertyTools, YosysReads) {
    fs::path library = write_library(kit_header(), corner("tt_1p20V_25C"), made_cells(), testing_text::ramp_edges(), run_folder("yosys"));
    std::string output = check_with_yosys(library, run_folder("yosys"));
    EXPECT_NE(output.find("Imported 3 cell types"), std::string::npos) << output;
}

TEST(LibertyTools, OpenStaWarningFails) {
    fs::path folder = run_folder("sta_warning");
    std::string text = format_library(kit_header(), corner("tt_1p20V_25C"), made_cells(), testing_text::ramp_edges());
    std::string bad = "timing_type : combinational;";
    text.replace(text.find(bad), bad.size(), "timing_type : combinational_mixed;");
    write_text(folder / "warned.lib", text);
    EXPECT_THROW(check_with_opensta(folder / "warned.lib", folder), Error);
}

TEST(LibertyTools, OpenStaErrorFails) {
    fs::path folder = run_folder("sta_error");
    std::string text = format_library(kit_header(), corner("tt_1p20V_25C"), made_cells(), testing_text::ramp_edges());
    write_text(folder / "cut.lib", text.substr(0, text.size() / 2));
    EXPECT_THROW(check_with_opensta(folder / "cut.lib", folder), Error);
}

TEST(LibertyTools, YosysErrorFails) {
    fs::path folder = run_folder("yosys_error");
    std::string text = format_library(kit_header(), corner("tt_1p20V_25C"), made_cells(), testing_text::ramp_edges());
    write_text(folder / "cut.lib", text.substr(0, text.size() / 2));
    EXPECT_THROW(check_with_yosys(folder / "cut.lib", folder), Error);
}

TEST(LibertyTools, MissingToolFails) {
    fs::path library = write_library(kit_header(), corner("tt_1p20V_25C"), made_cells(), testing_text::ramp_edges(), run_folder("no_tool"));
    EXPECT_THROW(check_with_opensta(library, run_folder("no_tool"), "operandarcs_missing_sta"), Error);
    EXPECT_THROW(check_with_yosys(library, run_folder("no_tool"), "operandarcs_missing_yosys"), Error);
}

TEST(LibertyTools, MissingLibraryFails) {
    EXPECT_THROW(check_with_opensta(run_folder("absent") / "absent.lib", run_folder("absent")), Error);
    EXPECT_THROW(check_with_yosys(run_folder("absent") / "absent.lib", run_folder("absent")), Error);
}

TEST(LibertyTools, ScriptWithoutEndMarkerFails) {
    EXPECT_THROW(run_opensta(run_folder("no_marker"), "quiet.tcl", "puts \"started\"\n", "never printed"),
                 Error);
}

// ------------------------------------------------------------------
// Read-back
// ------------------------------------------------------------------

TEST(LibertyReadBack, TablesMatchWrittenData) {
    std::vector<CellData> cells = made_cells();
    fs::path library = write_library(kit_header(), corner("tt_1p20V_25C"), cells, testing_text::ramp_edges(), run_folder("read_back"));
    LibraryTables tables = read_library_tables(library);
    EXPECT_EQ(tables.library, "operandarcs_sg13g2_tt_1p20V_25C");

    std::size_t compared = 0;
    for (const auto& cell : cells) {
        for (const auto& pin : cell.pins) {
            for (const auto& group : pin.timing) {
                const std::pair<const char*, const std::optional<TimingTable>*> kinds[] = {
                    {"cell_rise", &group.cell_rise},
                    {"rise_transition", &group.rise_transition},
                    {"cell_fall", &group.cell_fall},
                    {"fall_transition", &group.fall_transition}};
                for (const auto& [kind, written] : kinds) {
                    TableKey key{cell.name, pin.name, group.related_pin, group.timing_type, group.when, kind};
                    const TimingTable& read = tables.table(key);
                    ASSERT_EQ(read.index_1.size(), (*written)->index_1.size()) << describe(key);
                    ASSERT_EQ(read.index_2.size(), (*written)->index_2.size()) << describe(key);
                    for (std::size_t i = 0; i < read.index_1.size(); ++i) {
                        EXPECT_NEAR(read.index_1[i], (*written)->index_1[i], 5e-6 * (*written)->index_1[i]);
                        for (std::size_t j = 0; j < read.index_2.size(); ++j) {
                            double value = (*written)->values[i][j];
                            EXPECT_NEAR(read.values[i][j], value, 5e-6 * std::fabs(value)) << describe(key);
                        }
                    }
                    ++compared;
                }
            }
        }
    }
    EXPECT_EQ(compared, tables.tables.size());
    EXPECT_DOUBLE_EQ(tables.pin_capacitance("made_three_state", "Z"), 0.006);
    EXPECT_DOUBLE_EQ(tables.pin_capacitance("made_xor", "B"), 0.0034);
    EXPECT_THROW(tables.pin_capacitance("made_xor", "X"), Error);
    EXPECT_THROW(tables.table({"made_xor", "X", "A", "combinational", "C", "cell_rise"}), Error);
}

// ------------------------------------------------------------------
// Rejected cell data
// ------------------------------------------------------------------

TEST(LibertyWriter, InputWithoutCapacitanceFails) {
    CellData cell = made_inverter();
    cell.pins[0].fall_capacitance = 0.0;
    expect_rejected({cell}, "capacitance");
}

TEST(LibertyWriter, ThreeStateOutputWithoutCapacitanceFails) {
    CellData cell = made_three_state();
    cell.pins[2].capacitance = 0.0;
    expect_rejected({cell}, "driver off");
}

TEST(LibertyWriter, RelatedPinMustBeInput) {
    CellData cell = made_inverter();
    cell.pins[1].timing[0].related_pin = "Y";
    expect_rejected({cell}, "related_pin");
}

TEST(LibertyWriter, WhenNeedsSdfCond) {
    CellData cell = made_xor();
    cell.pins[2].timing[0].sdf_cond.clear();
    expect_rejected({cell}, "sdf_cond");
}

TEST(LibertyWriter, DelayNeedsTransition) {
    CellData cell = made_inverter();
    cell.pins[1].timing[0].fall_transition.reset();
    expect_rejected({cell}, "transition table");
}

TEST(LibertyWriter, TransitionJustAtZeroFails) {
    CellData cell = made_inverter();
    cell.pins[1].timing[0].rise_transition->values[2][3] = 0.0;
    expect_rejected({cell}, "not positive");
    cell.pins[1].timing[0].rise_transition->values[2][3] = 1e-6;
    EXPECT_NO_THROW(format_library(kit_header(), corner("tt_1p20V_25C"), {cell}, testing_text::ramp_edges()));
}

TEST(LibertyWriter, DisableTransitionJustOffZeroFails) {
    CellData cell = made_three_state();
    TimingGroup& disable = cell.pins.back().timing.back();
    ASSERT_EQ(disable.timing_type, "three_state_disable");
    EXPECT_NO_THROW(format_library(kit_header(), corner("tt_1p20V_25C"), {cell}, testing_text::ramp_edges()));
    disable.fall_transition->values[1][2] = 1e-6;
    expect_rejected({cell}, "disable transition is not zero");
}

TEST(LibertyWriter, NonFiniteValueFails) {
    CellData cell = made_inverter();
    cell.pins[1].timing[0].cell_fall->values[1][1] = std::numeric_limits<double>::quiet_NaN();
    expect_rejected({cell}, "not finite");
}

TEST(LibertyWriter, MisshapenTableFails) {
    CellData cell = made_inverter();
    cell.pins[1].timing[0].cell_fall->values.pop_back();
    expect_rejected({cell}, "rows");
}

TEST(LibertyWriter, IndexThatRoundsTogetherFails) {
    CellData cell = made_inverter();
    auto& index = cell.pins[1].timing[0].cell_fall->index_2;
    index[1] = index[0] * (1.0 + 1e-7);
    expect_rejected({cell}, "as written");
}

TEST(LibertyWriter, UnknownSenseOrTypeFails) {
    CellData sense = made_inverter();
    sense.pins[1].timing[0].timing_sense = "negative";
    expect_rejected({sense}, "timing_sense");
    CellData type = made_inverter();
    type.pins[1].timing[0].timing_type = "three_state_enable";
    expect_rejected({type}, "without three_state");
}

TEST(LibertyWriter, QuoteInFunctionFails) {
    CellData cell = made_inverter();
    cell.pins[1].function = "!\"A\"";
    expect_rejected({cell}, "quote");
}

TEST(LibertyWriter, CellListProblemsFail) {
    expect_rejected({}, "no cells");
    expect_rejected({made_inverter(), made_inverter()}, "twice");
    CellData no_area = made_inverter();
    no_area.area = 0.0;
    expect_rejected({no_area}, "area");
    CellData no_output = made_inverter();
    no_output.pins.pop_back();
    expect_rejected({no_output}, "no output");
}

TEST(LibertyWriter, HeaderInOtherUnitsFails) {
    LibertyHeader picoseconds = kit_header();
    picoseconds.time_unit = "1ps";
    EXPECT_THROW(format_library(picoseconds, corner("tt_1p20V_25C"), made_cells(), testing_text::ramp_edges()), Error);
    LibertyHeader femtofarads = kit_header();
    femtofarads.capacitive_load_name = "ff";
    EXPECT_THROW(format_library(femtofarads, corner("tt_1p20V_25C"), made_cells(), testing_text::ramp_edges()), Error);
}

}  // namespace oa

namespace oa {

// ------------------------------------------------------------------
// Driver waveforms
// ------------------------------------------------------------------

namespace {

// Made-up unequal edges in slews from the input threshold
InputEdges made_edges() {
    return {{{-1.2, -0.9, -0.5, 0.0, 0.5, 1.1, 2.4}, {0.0, 0.05, 0.2, 0.5, 0.8, 0.95, 1.0}},
            {{-0.7, -0.45, 0.0, 0.55, 0.9, 1.6}, {0.0, 0.2, 0.5, 0.8, 0.9, 1.0}}};
}

}  // namespace

// One row per entry of the largest slew index, every input pin naming both
// waveforms, and the shapes read back as written
TEST(LibertyWriter, DriverWaveformsRoundTrip) {
    const std::vector<CellData> cells = made_cells();
    const std::string text = format_library(kit_header(), corner("tt_1p20V_25C"), cells, made_edges());
    for (const char* line : {"  lu_table_template (driver_waveform_template) {",
                             "    variable_2 : normalized_voltage;",
                             "    driver_waveform_name : \"operandarcs_rise\";",
                             "    driver_waveform_name : \"operandarcs_fall\";",
                             "    index_2 (\"0, 0.2, 0.5, 0.8, 0.9, 1\");",
                             "      driver_waveform_rise : \"operandarcs_rise\";",
                             "      driver_waveform_fall : \"operandarcs_fall\";"}) {
        EXPECT_NE(text.find(std::string(line) + "\n"), std::string::npos) << line;
    }

    // First row of the rising waveform at 18.6 ps: times from 0
    EXPECT_NE(text.find("      \"0, 0.00558, 0.01302, 0.02232, 0.03162, 0.04278, 0.06696\", \\\n"),
              std::string::npos);

    const LibraryTables tables = parse_library_tables(text, "round_trip.lib");
    for (const auto& [written, read] : {std::pair{made_edges().rise, tables.edges.rise},
                                        std::pair{made_edges().fall, tables.edges.fall}}) {
        ASSERT_EQ(read.time.size(), written.time.size());
        for (std::size_t k = 0; k < read.time.size(); ++k) {
            EXPECT_NEAR(read.time[k], written.time[k], 1e-5);
            EXPECT_DOUBLE_EQ(read.share[k], written.share[k]);
        }
    }
    const SwitchThresholds thresholds = library_thresholds(tables);
    EXPECT_EQ(thresholds.edges.rise.time.size(), 7u);

    // As many rows as slews
    const std::size_t first = text.find("driver_waveform_name : \"operandarcs_rise\"");
    const std::string group = text.substr(first, text.find("\n  }\n", first) - first);
    const std::size_t index_at = group.find("index_1 (\"");
    const std::string index = group.substr(index_at, group.find('\n', index_at) - index_at);
    std::size_t rows = 0;
    for (std::size_t at = 0; (at = group.find("\n      \"0, ", at)) != std::string::npos; ++at) ++rows;
    EXPECT_EQ(rows, static_cast<std::size_t>(std::count(index.begin(), index.end(), ',')) + 1);
}

TEST(LibertyWriter, UnnormalisedDriverWaveformFails) {
    InputEdges shifted = made_edges();
    for (double& time : shifted.fall.time) time += 0.01;
    EXPECT_THROW(format_library(kit_header(), corner("tt_1p20V_25C"), made_cells(), shifted), Error);
    InputEdges empty = made_edges();
    empty.rise = {};
    EXPECT_THROW(format_library(kit_header(), corner("tt_1p20V_25C"), made_cells(), empty), Error);
}

// A pin that names no waveform or another one, a missing group, or a row of
// another shape fails; a library with none reads with no edges, which the
// checks refuse
TEST(LibertyReadBack, DriverWaveformProblemsFail) {
    using testing_text::replaced;
    const std::string text = format_library(kit_header(), corner("tt_1p20V_25C"), made_cells(), made_edges());
    EXPECT_NO_THROW(parse_library_tables(text, "good.lib"));

    const std::string pin_line = "      driver_waveform_fall : \"operandarcs_fall\";\n";
    EXPECT_THROW(parse_library_tables(replaced(text, pin_line, ""), "unnamed.lib"), Error);
    EXPECT_THROW(parse_library_tables(replaced(text, pin_line, "      driver_waveform_fall : \"operandarcs_rise\";\n"),
                                      "other.lib"),
                 Error);
    EXPECT_THROW(parse_library_tables(replaced(text, "driver_waveform_name : \"operandarcs_fall\"",
                                               "driver_waveform_name : \"other_fall\""),
                                      "missing.lib"),
                 Error);
    EXPECT_THROW(parse_library_tables(replaced(text, "\"0, 0.00558, 0.01302, 0.02232,",
                                               "\"0, 0.00558, 0.01302, 0.02332,"),
                                      "row.lib"),
                 Error);

    std::string none = text;
    for (const char* line : {"      driver_waveform_rise : \"operandarcs_rise\";\n", pin_line.c_str()}) {
        for (std::size_t at; (at = none.find(line)) != std::string::npos;) none.erase(at, std::string(line).size());
    }
    for (std::size_t at; (at = none.find("  normalized_driver_waveform (")) != std::string::npos;) {
        none.erase(at, none.find("\n  }\n", at) + 5 - at);
    }
    const LibraryTables bare = parse_library_tables(none, "none.lib");
    EXPECT_TRUE(bare.edges.rise.empty());
    EXPECT_THROW(library_thresholds(bare), Error);
}

}  // namespace oa
