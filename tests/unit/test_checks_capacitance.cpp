// ------------------------------------------------------------------
// test_checks_capacitance.cpp  Pin capacitance check
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include "test_paths.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <set>
#include <sstream>

#include "checks/capacitance.hpp"
#include "checks/reference.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/spice_run.hpp"
#include "common/workers.hpp"
#include "deck/deck.hpp"
#include "flow/characterise.hpp"
#include "liberty/header.hpp"
#include "test_checks_liberty.hpp"
#include "test_liberty_text.hpp"

namespace oa::checks {

namespace made_up = testing_liberty;
using testing_liberty::library_path;

namespace {

using testing_text::replaced;

const Corner kTypical{"tt_1p20V_25C", "tt", 1.2, 25.0};

// Made-up figures in F, every one different
const std::map<PinKey, SpiceCapacitance>& made_up_figures() {
    static const std::map<PinKey, SpiceCapacitance> figures = {
        {{"sg13g2_nor3_2", "A"}, {6.4e-15, 6.6e-15}},
        {{"sg13g2_nor3_2", "B"}, {5.9e-15, 6.1e-15}},
        {{"sg13g2_nor3_2", "C"}, {5.3e-15, 5.7e-15}},
    };
    return figures;
}

struct PinFigures {
    double rise;   // pF
    double fall;
    double capacitance;
};

std::string charged_pin(const std::string& name, const PinFigures& figures) {
    return "    pin (" + name + ") {\n      direction : input;\n"
           "      driver_waveform_rise : \"ramp_rise\";\n      driver_waveform_fall : \"ramp_fall\";\n"
           "      capacitance : " +
           made_up::number(figures.capacitance) + ";\n      rise_capacitance : " + made_up::number(figures.rise) +
           ";\n      fall_capacitance : " + made_up::number(figures.fall) + ";\n    }\n";
}

// nor3_2 with pins written from figures in F
std::string nor_library(const std::map<std::string, PinFigures>& pins) {
    std::string text = made_up::header("made_up_capacitance", 1.2, 25.0);
    text += "  cell (sg13g2_nor3_2) {\n    area : 10;\n";
    for (const auto& [name, figures] : pins) text += charged_pin(name, figures);
    text += "    pin (Y) {\n      direction : output;\n      function : \"!(A|B|C)\";\n";
    text += made_up::timing("A", "negative_unate", made_up::nor_planes());
    text += "    }\n  }\n}\n";
    return text;
}

std::map<std::string, PinFigures> exact_pins(const std::map<PinKey, SpiceCapacitance>& figures) {
    std::map<std::string, PinFigures> pins;
    for (const auto& [key, figure] : figures) {
        pins[key.second] = {figure.rise * 1e12, figure.fall * 1e12, 0.5 * (figure.rise + figure.fall) * 1e12};
    }
    return pins;
}

// ebufn_2 pins, Z with the driver off
const std::map<PinKey, SpiceCapacitance>& made_up_buffer_figures() {
    static const std::map<PinKey, SpiceCapacitance> figures = {
        {{"sg13g2_ebufn_2", "A"},    {2.6e-15, 2.8e-15}},
        {{"sg13g2_ebufn_2", "TE_B"}, {6.7e-15, 6.1e-15}},
        {{"sg13g2_ebufn_2", "Z"},    {4.4e-15, 7.2e-15}},
    };
    return figures;
}

// ebufn_2 with pins written from figures in F; Z's figures go on the output
std::string buffer_library(const std::map<std::string, PinFigures>& pins, const std::string& three_state = "TE_B") {
    std::string text = made_up::header("made_up_capacitance", 1.2, 25.0);
    text += "  cell (sg13g2_ebufn_2) {\n    area : 12;\n";
    for (const auto& [name, figures] : pins) {
        if (name != "Z") text += charged_pin(name, figures);
    }
    text += "    pin (Z) {\n      direction : output;\n      function : \"A\";\n";
    if (!three_state.empty()) text += "      three_state : \"" + three_state + "\";\n";
    if (pins.count("Z")) {
        const PinFigures& own = pins.at("Z");
        text += "      capacitance : " + made_up::number(own.capacitance) + ";\n      rise_capacitance : " +
                made_up::number(own.rise) + ";\n      fall_capacitance : " + made_up::number(own.fall) + ";\n";
    }
    text += made_up::timing("A", "positive_unate", made_up::buffer_planes());
    text += "    }\n  }\n}\n";
    return text;
}

LibraryTables parsed(const std::string& text) { return parse_library_tables(text, "made_up_capacitance.lib"); }

fs::path run_folder(const std::string& name) { return scratch_folder("test_checks", name); }

// The check on a library text must throw an error holding fragment
void expect_check_error(const std::string& file, const std::string& text, const Corner& corner,
                        const std::string& fragment) {
    std::ostringstream out;
    try {
        run_capacitance_check(library_path(file, text), corner, out);
        ADD_FAILURE() << "no error for " << fragment;
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos) << error.what();
    }
}

ChargePoint kit_point() { return charge_point(read_liberty_header(kit::typical_liberty())); }

}  // namespace

// ------------------------------------------------------------------
// Error rule
// ------------------------------------------------------------------

TEST(CapacitanceRule, FivePercentOnBothSides) {
    EXPECT_TRUE(judge_capacitance(1.0499e-15, 1e-15).pass);
    EXPECT_FALSE(judge_capacitance(1.0501e-15, 1e-15).pass);
    EXPECT_TRUE(judge_capacitance(0.9501e-15, 1e-15).pass);
    EXPECT_FALSE(judge_capacitance(0.9499e-15, 1e-15).pass);
    EXPECT_NEAR(judge_capacitance(1.1e-15, 1e-15).error, 0.1, 1e-12);
}

TEST(CapacitanceRule, UnusableFigureFails) {
    EXPECT_THROW(judge_capacitance(1e-15, 0.0), Error);
    EXPECT_THROW(judge_capacitance(1e-15, -1e-15), Error);
    EXPECT_THROW(judge_capacitance(std::nan(""), 1e-15), Error);
}

TEST(CapacitanceRule, WorstInBothOrders) {
    std::vector<CapacitanceError> errors = {judge_capacitance(1.03, 1.0), judge_capacitance(0.96, 1.0)};
    EXPECT_EQ(worst_capacitance(errors), 1u);
    std::swap(errors[0], errors[1]);
    EXPECT_EQ(worst_capacitance(errors), 0u);
    EXPECT_THROW(worst_capacitance({}), Error);
}

// ------------------------------------------------------------------
// Comparison
// ------------------------------------------------------------------

TEST(CapacitanceCompare, ExactFiguresPass) {
    CapacitanceReport report = compare_capacitances(parsed(nor_library(exact_pins(made_up_figures()))),
                                                    made_up_figures());
    EXPECT_TRUE(report.pass);
    EXPECT_EQ(report.rows.size(), 9u);
}

TEST(CapacitanceCompare, RiseJustInsideAndPastLimit) {
    for (double factor : {1.049, 1.051, 0.951, 0.949}) {
        auto pins = exact_pins(made_up_figures());
        pins["B"].rise *= factor;
        CapacitanceReport report = compare_capacitances(parsed(nor_library(pins)), made_up_figures());
        EXPECT_EQ(report.pass, std::abs(factor - 1.0) < 0.05) << factor;
        EXPECT_EQ(report.rows[report.worst].pin, "B");
        EXPECT_EQ(report.rows[report.worst].kind, "rise_capacitance");
    }
}

TEST(CapacitanceCompare, FallJustInsideAndPastLimit) {
    for (double factor : {1.049, 1.051, 0.951, 0.949}) {
        auto pins = exact_pins(made_up_figures());
        pins["C"].fall *= factor;
        CapacitanceReport report = compare_capacitances(parsed(nor_library(pins)), made_up_figures());
        EXPECT_EQ(report.pass, std::abs(factor - 1.0) < 0.05) << factor;
        EXPECT_EQ(report.rows[report.worst].pin, "C");
        EXPECT_EQ(report.rows[report.worst].kind, "fall_capacitance");
    }
}

TEST(CapacitanceCompare, MeanPastLimitFails) {
    auto pins = exact_pins(made_up_figures());
    pins["A"].capacitance *= 1.06;
    CapacitanceReport report = compare_capacitances(parsed(nor_library(pins)), made_up_figures());
    EXPECT_FALSE(report.pass);
    EXPECT_EQ(report.rows[report.worst].kind, "capacitance");
}

TEST(CapacitanceCompare, WorstPinInBothOrders) {
    auto pins = exact_pins(made_up_figures());
    pins["A"].rise *= 1.03;
    pins["B"].fall *= 0.96;
    CapacitanceReport report = compare_capacitances(parsed(nor_library(pins)), made_up_figures());
    EXPECT_EQ(report.rows[report.worst].pin, "B");
    EXPECT_EQ(report.rows[report.worst].kind, "fall_capacitance");

    pins = exact_pins(made_up_figures());
    pins["A"].rise *= 1.04;
    pins["B"].fall *= 0.97;
    report = compare_capacitances(parsed(nor_library(pins)), made_up_figures());
    EXPECT_EQ(report.rows[report.worst].pin, "A");
    EXPECT_EQ(report.rows[report.worst].kind, "rise_capacitance");
    EXPECT_TRUE(report.pass);
}

TEST(CapacitanceCompare, PinOnOneSideFails) {
    auto figures = made_up_figures();
    figures.erase({"sg13g2_nor3_2", "C"});
    EXPECT_THROW(compare_capacitances(parsed(nor_library(exact_pins(made_up_figures()))), figures), Error);

    figures = made_up_figures();
    figures[{"sg13g2_nor3_2", "D"}] = {1e-15, 1e-15};
    EXPECT_THROW(compare_capacitances(parsed(nor_library(exact_pins(made_up_figures()))), figures), Error);
}

TEST(CapacitanceCompare, ThreeStateExactFiguresPass) {
    CapacitanceReport report = compare_capacitances(parsed(buffer_library(exact_pins(made_up_buffer_figures()))),
                                                    made_up_buffer_figures());
    EXPECT_TRUE(report.pass);
    ASSERT_EQ(report.rows.size(), 9u);
    EXPECT_EQ(report.rows.back().pin, "Z");
    EXPECT_NEAR(report.rows.back().error.spice, 5.8e-15, 1e-21);
}

TEST(CapacitanceCompare, ThreeStateJustInsideAndPastLimit) {
    for (const char* kind : {"rise_capacitance", "fall_capacitance", "capacitance"}) {
        for (double factor : {1.049, 1.051, 0.951, 0.949}) {
            auto pins = exact_pins(made_up_buffer_figures());
            PinFigures& own = pins["Z"];
            double& figure = std::string(kind) == "rise_capacitance"   ? own.rise
                             : std::string(kind) == "fall_capacitance" ? own.fall
                                                                       : own.capacitance;
            figure *= factor;
            CapacitanceReport report = compare_capacitances(parsed(buffer_library(pins)), made_up_buffer_figures());
            EXPECT_EQ(report.pass, std::abs(factor - 1.0) < 0.05) << kind << " " << factor;
            EXPECT_EQ(report.rows[report.worst].pin, "Z");
            EXPECT_EQ(report.rows[report.worst].kind, kind);
        }
    }
}

// Rise and fall of Z differ by half, so a swapped edge fails
TEST(CapacitanceCompare, ThreeStateSwappedEdgesFail) {
    auto pins = exact_pins(made_up_buffer_figures());
    std::swap(pins["Z"].rise, pins["Z"].fall);
    CapacitanceReport report = compare_capacitances(parsed(buffer_library(pins)), made_up_buffer_figures());
    EXPECT_FALSE(report.pass);
    EXPECT_EQ(report.rows[report.worst].pin, "Z");
}

TEST(CapacitanceCompare, WorstOfInputAndThreeStateInBothOrders) {
    auto pins = exact_pins(made_up_buffer_figures());
    pins["A"].rise *= 1.03;
    pins["Z"].fall *= 0.96;
    CapacitanceReport report = compare_capacitances(parsed(buffer_library(pins)), made_up_buffer_figures());
    EXPECT_EQ(report.rows[report.worst].pin, "Z");
    EXPECT_EQ(report.rows[report.worst].kind, "fall_capacitance");

    pins = exact_pins(made_up_buffer_figures());
    pins["A"].rise *= 1.04;
    pins["Z"].fall *= 0.97;
    report = compare_capacitances(parsed(buffer_library(pins)), made_up_buffer_figures());
    EXPECT_EQ(report.rows[report.worst].pin, "A");
    EXPECT_EQ(report.rows[report.worst].kind, "rise_capacitance");
    EXPECT_TRUE(report.pass);
}

TEST(CapacitanceCompare, ThreeStateOnOneSideFails) {
    auto figures = made_up_buffer_figures();
    figures.erase({"sg13g2_ebufn_2", "Z"});
    EXPECT_THROW(compare_capacitances(parsed(buffer_library(exact_pins(made_up_buffer_figures()))), figures), Error);

    auto pins = exact_pins(made_up_buffer_figures());
    pins.erase("Z");
    EXPECT_THROW(compare_capacitances(parsed(buffer_library(pins, "")), made_up_buffer_figures()), Error);
}

// ------------------------------------------------------------------
// Libraries that must fail before any run
// ------------------------------------------------------------------

TEST(CapacitanceCheck, MissingLibertyFails) {
    std::ostringstream out;
    EXPECT_THROW(run_capacitance_check(kit::build_dir() / "runs" / "no_such.lib", kTypical, out), Error);
}

TEST(CapacitanceCheck, OtherCornerFails) {
    Corner cold = kTypical;
    cold.temp = -40.0;
    std::string text = nor_library(exact_pins(made_up_figures()));
    expect_check_error("capacitance_corner.lib", text, cold, "do not match corner");
}

TEST(CapacitanceCheck, InputWithoutCapacitanceFails) {
    std::string text = nor_library(exact_pins(made_up_figures()));
    text = replaced(text, "      capacitance : " + made_up::number(6.5e-3) + ";\n", "");
    expect_check_error("capacitance_none.lib", text, kTypical, "pin A has no capacitance");
}

TEST(CapacitanceCheck, InputWithoutRiseCapacitanceFails) {
    std::string text = nor_library(exact_pins(made_up_figures()));
    text = replaced(text, "      rise_capacitance : " + made_up::number(5.9e-3) + ";\n", "");
    expect_check_error("capacitance_no_rise.lib", text, kTypical, "pin B has no positive rise_capacitance");
}

TEST(CapacitanceCheck, GarbledCapacitanceFails) {
    std::string text = nor_library(exact_pins(made_up_figures()));
    text = replaced(text, "capacitance : " + made_up::number(6.5e-3), "capacitance : 0.0065pf");
    expect_check_error("capacitance_garbled.lib", text, kTypical, "0.0065pf");
}

TEST(CapacitanceCheck, MissingPinFails) {
    auto pins = exact_pins(made_up_figures());
    pins.erase("C");
    expect_check_error("capacitance_missing.lib", nor_library(pins), kTypical, "lacks input pin C");
}

TEST(CapacitanceCheck, PinNotInNetlistFails) {
    auto pins = exact_pins(made_up_figures());
    pins["D"] = {0.005, 0.005, 0.005};
    expect_check_error("capacitance_extra.lib", nor_library(pins), kTypical, "pin D is not an input of the kit");
}

TEST(CapacitanceCheck, OutputCapacitanceFails) {
    std::string text = replaced(nor_library(exact_pins(made_up_figures())), "      function : \"!(A|B|C)\";\n",
                                "      function : \"!(A|B|C)\";\n      capacitance : 0.004;\n");
    expect_check_error("capacitance_output.lib", text, kTypical, "pin Y is an output with a capacitance");
}

TEST(CapacitanceCheck, ThreeStateWithoutCapacitanceFails) {
    std::string text = buffer_library(exact_pins(made_up_buffer_figures()));
    text = replaced(text, "      capacitance : " + made_up::number(5.8e-3) + ";\n", "");
    expect_check_error("capacitance_z_none.lib", text, kTypical, "pin Z has no capacitance");

    auto pins = exact_pins(made_up_buffer_figures());
    pins.erase("Z");
    expect_check_error("capacitance_z_bare.lib", buffer_library(pins), kTypical, "pin Z has no capacitance");
}

TEST(CapacitanceCheck, ThreeStateWithoutFallCapacitanceFails) {
    std::string text = buffer_library(exact_pins(made_up_buffer_figures()));
    text = replaced(text, "      fall_capacitance : " + made_up::number(7.2e-3) + ";\n", "");
    expect_check_error("capacitance_z_no_fall.lib", text, kTypical, "pin Z has no positive fall_capacitance");
}

TEST(CapacitanceCheck, ThreeStateAttributeMissingFails) {
    expect_check_error("capacitance_z_combinational.lib", buffer_library(exact_pins(made_up_buffer_figures()), ""),
                       kTypical, "lacks three_state on output Z");
}

TEST(CapacitanceCheck, ThreeStateNotInNetlistFails) {
    std::string text = replaced(nor_library(exact_pins(made_up_figures())), "      function : \"!(A|B|C)\";\n",
                                "      function : \"!(A|B|C)\";\n      three_state : \"A\";\n"
                                "      capacitance : 0.004;\n      rise_capacitance : 0.004;\n"
                                "      fall_capacitance : 0.004;\n");
    expect_check_error("capacitance_y_three_state.lib", text, kTypical,
                       "pin Y has a three_state but is no three-state output of the kit netlist");
}

TEST(CapacitanceCheck, CellNotInKitFails) {
    std::string text = replaced(nor_library(exact_pins(made_up_figures())), "cell (sg13g2_nor3_2)",
                                "cell (sg13g2_nokit_1)");
    expect_check_error("capacitance_nokit.lib", text, kTypical, "sg13g2_nokit_1");
}

// ------------------------------------------------------------------
// Bench point and deck
// ------------------------------------------------------------------

TEST(ChargePoint, FirstEntriesOfTheKitTemplate) {
    LibertyHeader header = read_liberty_header(kit::typical_liberty());
    ChargePoint point = charge_point(header);
    EXPECT_DOUBLE_EQ(point.slew, header.delay_template.index_1.front() * 1e-9);
    EXPECT_DOUBLE_EQ(point.load, header.delay_template.index_2.front() * 1e-12);

    LibertyHeader other = header;
    other.time_unit = "1ps";
    EXPECT_THROW(charge_point(other), Error);
    other = header;
    other.capacitive_load_name = "ff";
    EXPECT_THROW(charge_point(other), Error);
    other = header;
    other.delay_template.index_1.clear();
    EXPECT_THROW(charge_point(other), Error);
}

TEST(ChargePoint, HeavyLoadIsTheLastLoadEntry) {
    LibertyHeader header = read_liberty_header(kit::typical_liberty());
    EXPECT_DOUBLE_EQ(heavy_load(header), header.delay_template.index_2.back() * 1e-12);
    EXPECT_DOUBLE_EQ(heavy_load(header), 300e-15);
    LibertyHeader other = header;
    other.delay_template.index_2 = {header.delay_template.index_2.front()};
    EXPECT_THROW(heavy_load(other), Error);
    other = header;
    other.capacitive_load_name = "ff";
    EXPECT_THROW(heavy_load(other), Error);
}

TEST(ChargeDeck, HoldsSideLevelsLoadsAndIntegrator) {
    Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_nor3_2");
    ChargeBench bench{"A", true, {{"B", false}, {"C", true}}};
    ChargePoint point{60e-12, 2e-15};
    std::string deck = pin_charge_deck(cell, {"Y"}, {bench}, kTypical, made_up::fractions(), point, 1e-9, 200);
    EXPECT_NE(deck.find("xb0 b0_Y b0_pin 0 vdd vdd 0 sg13g2_nor3_2"), std::string::npos) << deck;
    EXPECT_NE(deck.find("vb0 b0_pin 0 pwl(0 0 5e-12 0 1.05e-10 1.2)"), std::string::npos) << deck;
    EXPECT_NE(deck.find("cb0_Y b0_Y 0 2e-15"), std::string::npos) << deck;
    EXPECT_NE(deck.find("fb0 b0_charge 0 vb0 1"), std::string::npos) << deck;
    EXPECT_NE(deck.find(".meas tran b0_s1_end find v(xb0.net2) at=9.99e-10"), std::string::npos) << deck;
    EXPECT_NE(deck.find(".lib cornerMOSlv.lib mos_tt"), std::string::npos);
    EXPECT_NE(deck.find(".temp 25"), std::string::npos);
    EXPECT_NE(deck.find(".options temp=25"), std::string::npos);
    EXPECT_NE(deck.find(".tran 5e-12 1e-09"), std::string::npos) << deck;
}

TEST(ChargeDeck, WrongSideInputsFail) {
    Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_nor3_2");
    ChargePoint point{60e-12, 2e-15};
    ChargeBench unknown{"A", true, {{"B", false}, {"C", false}, {"D", false}}};
    EXPECT_THROW(pin_charge_deck(cell, {"Y"}, {unknown}, kTypical, made_up::fractions(), point, 1e-9, 200), Error);
    ChargeBench missing{"A", true, {{"B", false}}};
    EXPECT_THROW(pin_charge_deck(cell, {"Y"}, {missing}, kTypical, made_up::fractions(), point, 1e-9, 200), Error);
    ChargeBench output{"A", true, {{"B", false}, {"C", false}, {"Y", false}}};
    EXPECT_THROW(pin_charge_deck(cell, {"Y"}, {output}, kTypical, made_up::fractions(), point, 1e-9, 200), Error);
}

// sg13g2_ebufn_2 ports are Z A TE_B VDD VSS
TEST(ChargeDeck, DrivenThreeStateOutputHasNoLoad) {
    Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_ebufn_2");
    ChargeBench bench{"Z", false, {{"A", false}, {"TE_B", true}}};
    ChargePoint point{60e-12, 2e-15};
    std::string deck = pin_charge_deck(cell, {"Z"}, {bench}, kTypical, made_up::fractions(), point, 1e-9, 200);
    EXPECT_NE(deck.find("xb0 b0_pin 0 vdd vdd 0 sg13g2_ebufn_2"), std::string::npos) << deck;
    EXPECT_NE(deck.find("vb0 b0_pin 0 pwl(0 1.2 5e-12 1.2 1.05e-10 0)"), std::string::npos) << deck;
    EXPECT_NE(deck.find(".meas tran b0_s0_end find v(b0_pin) at=9.99e-10"), std::string::npos) << deck;
    EXPECT_EQ(deck.find("cb0_Z"), std::string::npos) << deck;
    EXPECT_EQ(deck.find("b0_Z"), std::string::npos) << deck;
}

TEST(ChargeDeck, ThreeStateSideFromDriverOffState) {
    Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_ebufn_2");
    EXPECT_EQ(driver_off_state(analyse(cell), "Z"), (Assignment{{"A", false}, {"TE_B", true}}));
}

// ------------------------------------------------------------------
// Charge until the output has switched
// ------------------------------------------------------------------

TEST(StageBenches, FourBenchesPerCentredPin) {
    const CellLogic logic = analyse(read_spice_cell(kit::stdcell_spice(), "sg13g2_inv_1"));
    const std::vector<StageBench> benches = receiver_benches(logic, 300e-15);
    ASSERT_EQ(benches.size(), 4u);
    const std::vector<std::pair<bool, double>> order = {{true, 0.0}, {true, 300e-15}, {false, 0.0}, {false, 300e-15}};
    for (size_t n = 0; n < benches.size(); ++n) {
        EXPECT_EQ(benches[n].pin, "A");
        EXPECT_EQ(benches[n].node_rises, order[n].first);
        EXPECT_DOUBLE_EQ(benches[n].load, order[n].second);
        EXPECT_DOUBLE_EQ(benches[n].capacitor, 0.0);
    }
    EXPECT_THROW(receiver_benches(logic, 0.0), Error);
}

TEST(StageBenches, CapacitanceOutputOfEachPin) {
    const CellLogic inverter = analyse(read_spice_cell(kit::stdcell_spice(), "sg13g2_inv_1"));
    const std::optional<CapacitanceOutput> falls = capacitance_output(inverter, "A");
    ASSERT_TRUE(falls.has_value());
    EXPECT_EQ(falls->output, "Y");
    EXPECT_FALSE(falls->rises_on_rise);
    const CellLogic buffer = analyse(read_spice_cell(kit::stdcell_spice(), "sg13g2_buf_8"));
    const std::optional<CapacitanceOutput> rises = capacitance_output(buffer, "A");
    ASSERT_TRUE(rises.has_value());
    EXPECT_TRUE(rises->rises_on_rise);
    const CellLogic three_state = analyse(read_spice_cell(kit::stdcell_spice(), "sg13g2_ebufn_2"));
    EXPECT_FALSE(capacitance_output(three_state, "TE_B").has_value());
    EXPECT_THROW(capacitance_output(inverter, "B"), Error);
}

// TE_B's first arc is three-state, so it keeps the charge over swing
TEST(StageBenches, ThreeStateEnableIsLeftToTheSwing) {
    const CellLogic logic = analyse(read_spice_cell(kit::stdcell_spice(), "sg13g2_ebufn_2"));
    EXPECT_TRUE(centred_pin(logic, "A"));
    EXPECT_FALSE(centred_pin(logic, "TE_B"));
    const std::vector<StageBench> benches = receiver_benches(logic, 300e-15);
    ASSERT_EQ(benches.size(), 4u);
    for (const auto& bench : benches) {
        EXPECT_EQ(bench.pin, "A");
        EXPECT_EQ(bench.side, (Assignment{{"TE_B", false}}));
    }
    EXPECT_THROW(centred_pin(logic, "Q"), Error);
}

TEST(StageBenches, LadderRisingThenFalling) {
    const std::vector<StageBench> benches = ladder_benches(3.7e-15);
    const std::vector<double> capacitance = check_ladder_capacitances(3.7e-15);
    ASSERT_EQ(benches.size(), 2 * capacitance.size());
    for (size_t n = 0; n < benches.size(); ++n) {
        EXPECT_TRUE(benches[n].pin.empty());
        EXPECT_EQ(benches[n].node_rises, n < capacitance.size());
        EXPECT_DOUBLE_EQ(benches[n].capacitor, capacitance[n % capacitance.size()]);
    }
}

const ReferenceStage kStage{70e-12, 60e-12, 3.7e-15, 3};

TEST(StageDeck, HoldsDriverReceiverLoadsAndMeasures) {
    Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_nor3_2");
    const StageBench heavy{"C", true, {{"A", false}, {"B", false}}, 300e-15, 0.0};
    std::string deck = pin_stage_deck(&cell, {heavy}, kTypical, made_up::fractions(), kStage, 1e-9, 200);
    EXPECT_NE(deck.find("xb0_driver b0_node b0_in vdd 0 sg13g2_inv_1"), std::string::npos) << deck;
    EXPECT_NE(deck.find("cb0_node b0_node 0 7.4e-15"), std::string::npos) << deck;
    EXPECT_NE(deck.find("xb0_next b0_next b0_node vdd 0 sg13g2_inv_1"), std::string::npos) << deck;
    EXPECT_NE(deck.find("cb0_next b0_next 0 1.48e-14"), std::string::npos) << deck;
    EXPECT_NE(deck.find("xb0_receiver b0_Y 0 0 b0_node vdd 0 sg13g2_nor3_2"), std::string::npos) << deck;
    EXPECT_NE(deck.find("cb0_Y b0_Y 0 3e-13"), std::string::npos) << deck;
    // A rising node comes from a falling driver input at the falling slew
    EXPECT_NE(deck.find("vb0 b0_in 0 pwl(0 1.2 "), std::string::npos) << deck;
    EXPECT_NE(deck.find(".meas tran b0_delay trig v(b0_in) val=0.6 fall=1"), std::string::npos) << deck;
    EXPECT_NE(deck.find("+ targ v(b0_next) val=0.6 fall=1"), std::string::npos) << deck;
    EXPECT_NE(deck.find(".meas tran b0_last when v(b0_next)=0.24 fall=1"), std::string::npos) << deck;
    EXPECT_NE(deck.find(".tran 5e-12 1e-09"), std::string::npos) << deck;

    // No load on the light bench, and a capacitor in the pin's place
    const StageBench light{"C", false, {{"A", false}, {"B", false}}, 0.0, 0.0};
    const StageBench capacitor{"", false, {}, 0.0, 4.2e-15};
    deck = pin_stage_deck(&cell, {light, capacitor}, kTypical, made_up::fractions(), kStage, 1e-9, 200);
    EXPECT_EQ(deck.find("cb0_Y"), std::string::npos) << deck;
    EXPECT_NE(deck.find("vb0 b0_in 0 pwl(0 0 "), std::string::npos) << deck;
    EXPECT_NE(deck.find("+ targ v(b0_next) val=0.6 rise=1"), std::string::npos) << deck;
    EXPECT_NE(deck.find("cb1_pin b1_node 0 4.2e-15"), std::string::npos) << deck;
    EXPECT_EQ(deck.find("xb1_receiver"), std::string::npos) << deck;
}

TEST(StageDeck, BadInputsFail) {
    Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_nor3_2");
    const StageBench bench{"C", true, {{"A", false}, {"B", false}}, 300e-15, 0.0};
    const auto deck = [&](const Cell* of, const std::vector<StageBench>& benches, const ReferenceStage& stage,
                          double stop, int divisor) {
        return pin_stage_deck(of, benches, kTypical, made_up::fractions(), stage, stop, divisor);
    };
    EXPECT_NO_THROW(deck(&cell, {bench}, kStage, 1e-9, 200));
    EXPECT_THROW(deck(&cell, {}, kStage, 1e-9, 200), Error);
    EXPECT_THROW(deck(&cell, {bench}, kStage, 0.0, 200), Error);
    EXPECT_THROW(deck(&cell, {bench}, kStage, 1e-9, 0), Error);
    EXPECT_THROW(deck(nullptr, {bench}, kStage, 1e-9, 200), Error);
    EXPECT_THROW(deck(&cell, {bench}, {70e-12, 60e-12, 0.0, 3}, 1e-9, 200), Error);
    EXPECT_THROW(deck(&cell, {bench}, {0.0, 60e-12, 3.7e-15, 3}, 1e-9, 200), Error);
    StageBench other = bench;
    other.pin = "Y";
    EXPECT_THROW(deck(&cell, {other}, kStage, 1e-9, 200), Error);
    other = bench;
    other.side = {{"A", false}};
    EXPECT_THROW(deck(&cell, {other}, kStage, 1e-9, 200), Error);
    other = bench;
    other.load = -1e-15;
    EXPECT_THROW(deck(&cell, {other}, kStage, 1e-9, 200), Error);
    const StageBench no_capacitor{"", true, {}, 0.0, 0.0};
    EXPECT_THROW(deck(&cell, {no_capacitor}, kStage, 1e-9, 200), Error);
}

TEST(ReferenceStage, BadInputsFail) {
    const fs::path folder = run_folder("reference_bad");
    EXPECT_THROW(reference_round(kTypical, made_up::fractions(), 0.0, 60e-12, 60e-12, folder, "r"), Error);
    EXPECT_THROW(reference_round(kTypical, made_up::fractions(), 3.7e-15, 0.0, 60e-12, folder, "r"), Error);
    EXPECT_THROW(reference_round(kTypical, made_up::fractions(), 3.7e-15, 60e-12, -1.0, folder, "r"), Error);
}

TEST(ChargeDeck, SettleNetsOutputFirst) {
    Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_nor3_2");
    EXPECT_EQ(settle_nets(cell), (std::vector<std::string>{"Y", "net2", "net3"}));
}

TEST(ChargeReadings, FastestNetAndCharge) {
    SpiceResult result{"b0_charge = 4.5\nb0_s0_end = 1.2\nb0_s0_early = 1.19\nb0_s1_end = 0.3\nb0_s1_early = 0.5\n",
                       run_folder("readings")};
    std::vector<BenchReading> readings = read_bench_readings(result, 1, {"Y", "net2"}, 1e-9);
    ASSERT_EQ(readings.size(), 1u);
    EXPECT_DOUBLE_EQ(readings[0].charge, 4.5e-15);
    EXPECT_NEAR(readings[0].fastest, 2e8, 1e-3);
    EXPECT_EQ(readings[0].fastest_net, "net2");
    EXPECT_DOUBLE_EQ(readings[0].end_levels.at("net2"), 0.3);
}

TEST(ChargeReadings, StageOutputOffItsRail) {
    BenchReading reading;
    reading.end_levels = {{"Y", 0.0}, {"net1", 0.4 - 0.0079}};
    EXPECT_EQ(net_off_rail(reading, {{"Y", false}, {"net1", true}}, 0.4), "");
    reading.end_levels["net1"] = 0.4 - 0.0081;
    EXPECT_EQ(net_off_rail(reading, {{"Y", false}, {"net1", true}}, 0.4), "net1");
    reading.end_levels["net1"] = 0.4;
    reading.end_levels["Y"] = 0.0081;
    EXPECT_EQ(net_off_rail(reading, {{"Y", false}, {"net1", true}}, 0.4), "Y");
    EXPECT_THROW(net_off_rail(reading, {{"net9", true}}, 0.4), Error);
}

TEST(ChargeReadings, FailedOrMissingValueFails) {
    SpiceResult failed{"b0_charge failed!\nb0_s0_end = 1.2\nb0_s0_early = 1.2\n", run_folder("readings_failed")};
    EXPECT_THROW(read_bench_readings(failed, 1, {"Y"}, 1e-9), Error);
    SpiceResult missing{"b0_charge = 4.5\nb0_s0_end = 1.2\n", run_folder("readings_missing")};
    EXPECT_THROW(read_bench_readings(missing, 1, {"Y"}, 1e-9), Error);
    SpiceResult garbled{"b0_charge = 4.5.1\nb0_s0_end = 1.2\nb0_s0_early = 1.2\n", run_folder("readings_garbled")};
    EXPECT_THROW(read_bench_readings(garbled, 1, {"Y"}, 1e-9), Error);
}

// The Z benches of ebufn_2 follow its four input benches
TEST(ChargeReadings, MissingThreeStateValueFails) {
    std::string text;
    for (int bench = 0; bench < 6; ++bench) {
        std::string name = "b" + std::to_string(bench);
        text += name + "_charge = 4.5\n" + name + "_s0_end = 1.2\n" + name + "_s0_early = 1.2\n";
    }
    SpiceResult whole{text, run_folder("readings_z")};
    EXPECT_EQ(read_bench_readings(whole, 6, {"Z"}, 1e-9).size(), 6u);
    SpiceResult missing{replaced(text, "b5_s0_early = 1.2\n", ""), run_folder("readings_z_missing")};
    EXPECT_THROW(read_bench_readings(missing, 6, {"Z"}, 1e-9), Error);
    SpiceResult failed{replaced(text, "b4_charge = 4.5", "b4_charge failed!"), run_folder("readings_z_failed")};
    EXPECT_THROW(read_bench_readings(failed, 6, {"Z"}, 1e-9), Error);
}

// ------------------------------------------------------------------
// ngspice runs
// ------------------------------------------------------------------

TEST(ChargeRun, FailedMeasureFails) {
    Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_nor3_2");
    ChargeBench bench{"A", true, {{"B", false}, {"C", false}}};
    std::string deck = pin_charge_deck(cell, {"Y"}, {bench}, kTypical, made_up::fractions(), kit_point(), 1e-9, 200);
    deck = replaced(deck, "find v(b0_charge) at=9.99e-10", "find v(b0_charge) at=5e-09");
    EXPECT_THROW(run_ngspice(run_folder("failed_measure"), "failed.sp", deck), Error);
}

// The integrator capacitor at the normal step against .meas integ of the
// source current at an eighth of that step, where integ has converged
TEST(ChargeRun, IntegratorMatchesFineStepIntegral) {
    Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_nor3_2");
    std::vector<ChargeBench> benches = {{"A", true, {{"B", false}, {"C", false}}},
                                        {"A", false, {{"B", false}, {"C", false}}}};
    std::string integrals = ".meas tran b0_integ integ i(vb0) from=0 to=9.99e-10\n"
                            ".meas tran b1_integ integ i(vb1) from=0 to=9.99e-10\n";

    std::string coarse = pin_charge_deck(cell, {"Y"}, benches, kTypical, made_up::fractions(), kit_point(), 1e-9, 200);
    std::string fine = pin_charge_deck(cell, {"Y"}, benches, kTypical, made_up::fractions(), kit_point(), 1e-9, 1600);
    fine.insert(fine.find(".tran"), integrals);
    SpiceResult coarse_run = run_ngspice(run_folder("integrator"), "coarse.sp", coarse);
    SpiceResult fine_run = run_ngspice(run_folder("integrator"), "fine.sp", fine);

    for (const char* bench : {"b0", "b1"}) {
        double integrator = spice_value(coarse_run, std::string(bench) + "_charge") * 1e-15;
        double integral = -spice_value(fine_run, std::string(bench) + "_integ");
        std::cout << bench << ": integrator " << integrator * 1e15 << " fC, integ at a fine step " << integral * 1e15
                  << " fC\n";
        EXPECT_NEAR(integrator, integral, 1e-3 * std::abs(integral));
    }
}

// A straight-ramp round: a slower input edge gives a slower output, and the
// rounds settle where each output slew equals the input slew of its direction
TEST(ReferenceStage, RoundsSettle) {
    const fs::path folder = run_folder("reference_stage");
    const ReferenceStage fast = reference_round(kTypical, made_up::fractions(), 3.7e-15, 20e-12, 20e-12, folder, "fast");
    const ReferenceStage slow = reference_round(kTypical, made_up::fractions(), 3.7e-15, 200e-12, 20e-12, folder, "slow");
    EXPECT_GT(slow.fall_slew, fast.fall_slew);          // from the rising input
    EXPECT_NEAR(slow.rise_slew, fast.rise_slew, 1e-3 * fast.rise_slew);
    const ReferenceStage settled = ngspice_reference_stage(kTypical, made_up::fractions(), 3.7e-15, 20e-12, folder);
    EXPECT_GE(settled.rounds, 2);
    const ReferenceStage again = reference_round(kTypical, made_up::fractions(), 3.7e-15, settled.rise_slew,
                                                 settled.fall_slew, folder, "again");
    EXPECT_NEAR(again.rise_slew, settled.rise_slew, 2e-3 * settled.rise_slew);
    EXPECT_NEAR(again.fall_slew, settled.fall_slew, 2e-3 * settled.fall_slew);
    EXPECT_GT(settled.rise_slew, 30e-12);
    EXPECT_LT(settled.rise_slew, 150e-12);
}

// inv_1 A on the stage: its outputs unloaded give a longer delay than at
// 300 fF, on both edges, because its output then swings during the node's
// edge, so the centred figure lies between the two ladder figures
TEST(StageRun, CentredBetweenLightAndHeavy) {
    const fs::path folder = run_folder("stage");
    const Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_inv_1");
    const std::vector<StageBench> benches = receiver_benches(analyse(cell), 300e-15);
    const StageRun run = ngspice_stage_delays(&cell, benches, kTypical, made_up::fractions(), kStage,
                                              stage_run_length(kTypical, made_up::fractions(), kStage), folder,
                                              "inv", ChargeSettings{}, 1);
    ASSERT_EQ(run.delay.size(), 4u);
    EXPECT_GT(run.delay[0], run.delay[1]);
    EXPECT_GT(run.delay[2], run.delay[3]);

    const StageLadder ladder = ngspice_stage_ladder(kTypical, made_up::fractions(), kStage, folder, ChargeSettings{}, 4);
    const CellCharges centred = ngspice_centred_capacitances("sg13g2_inv_1", kTypical, made_up::fractions(), kStage,
                                                              ladder, 300e-15, folder);
    const double heavy_rise = ladder_capacitance(ladder.capacitance, ladder.rise_delay, run.delay[1], "heavy");
    const double light_rise = ladder_capacitance(ladder.capacitance, ladder.rise_delay, run.delay[0], "light");
    std::cout << "inv_1 A rising: unloaded " << light_rise * 1e15 << " fF, 300 fF " << heavy_rise * 1e15
              << " fF, centred " << centred.rise.at("A") * 1e15 << " fF\n";
    EXPECT_GT(centred.rise.at("A"), heavy_rise);
    EXPECT_LT(centred.rise.at("A"), light_rise);
    EXPECT_EQ(centred.side.at("A"), Assignment{});

    // A run too short for the second driver's output names its measure
    ChargeSettings once;
    once.longer_runs = 0;
    try {
        ngspice_stage_delays(&cell, {benches[0]}, kTypical, made_up::fractions(), kStage, 20e-12, folder, "short",
                             once, 1);
        FAIL() << "a run too short must fail";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("b0_"), std::string::npos) << error.what();
    }
}

TEST(ChargeRun, MissingSimulatorFails) {
    std::string saved = std::getenv("PATH") ? std::getenv("PATH") : "";
    setenv("PATH", "", 1);
    EXPECT_THROW(ngspice_pin_charges("sg13g2_inv_1", kTypical, made_up::fractions(), kit_point(),
                                     run_folder("no_simulator")),
                 Error);
    setenv("PATH", saved.c_str(), 1);
}

// The hand figure sums cgg, cgsol and cgdol of the pin's transistors from
// operating points at both rails and averages them. cgdol of a drain on the
// output is counted twice, because the output swings the other way (Miller).
// Bias dependence and the intrinsic gate-drain charge are left out, so 25% is
// allowed.
TEST(ChargeRun, InverterAgainstHandCalculation) {
    const std::string cell_name = "sg13g2_inv_1";
    Cell cell = read_spice_cell(kit::stdcell_spice(), cell_name);

    std::string sum;
    std::string miller;
    for (const auto& transistor : cell.transistors) {
        if (transistor.gate != "A") continue;
        std::string name = transistor.name;
        for (auto& character : name) character = static_cast<char>(std::tolower(character));
        std::string device = "@n.x1." + name + ".n" + transistor.geometry.model();
        sum += (sum.empty() ? "" : " + ") + device + "[cgg] + " + device + "[cgsol] + " + device + "[cgdol]";
        if (transistor.drain == "Y") miller += (miller.empty() ? "" : " + ") + device + "[cgdol]";
    }
    ASSERT_FALSE(sum.empty());
    ASSERT_FALSE(miller.empty());

    std::string deck = "* gate capacitance of sg13g2_inv_1 A at both rails\n"
                       ".lib cornerMOSlv.lib mos_tt\n"
                       ".include '" + kit::stdcell_spice().string() + "'\n"
                       ".temp 25\n"
                       ".options temp=25\n"
                       "vdd vdd 0 1.2\n"
                       "va a 0 0\n"
                       "x1 y a vdd 0 " + cell_name + "\n"
                       ".control\n"
                       "op\n"
                       "let low_sum = " + sum + "\n"
                       "let low_miller = " + miller + "\n"
                       "print low_sum low_miller\n"
                       "alter va dc=1.2\n"
                       "op\n"
                       "let high_sum = " + sum + "\n"
                       "let high_miller = " + miller + "\n"
                       "print high_sum high_miller\n"
                       ".endc\n"
                       ".end\n";
    SpiceResult result = run_ngspice(run_folder("inverter_hand"), "gate_capacitance.sp", deck);
    double plain = 0.5 * (spice_value(result, "low_sum") + spice_value(result, "high_sum"));
    double hand = plain + 0.5 * (spice_value(result, "low_miller") + spice_value(result, "high_miller"));

    CellCharges charges = ngspice_pin_charges(cell_name, kTypical, made_up::fractions(), kit_point(),
                                              run_folder("inverter_charge"));
    double measured = 0.5 * (charges.rise.at("A") + charges.fall.at("A"));
    std::cout << "inv_1 A: gate sum " << plain * 1e15 << " fF, with Miller " << hand * 1e15 << " fF, charge over swing "
              << measured * 1e15 << " fF (rise " << charges.rise.at("A") * 1e15 << ", fall "
              << charges.fall.at("A") * 1e15 << ")\n";
    EXPECT_NEAR(measured, hand, 0.25 * hand);
    EXPECT_GT(measured, plain);
}

// The second figure of Z is the capacitance of an ngspice AC analysis with the
// driver off, taken at 25 bias points across the swing and integrated by the
// trapezoid rule. On the rising swing the series node net4 follows Z only while
// XN2 conducts, which the 100 MHz analysis also sees. The falling swing starts
// from the operating point, where net4 sits near 1 V and then discharges with
// Z, so it is compared with the 1 kHz analysis, where net4 follows at every
// bias. The two AC figures are about 10% apart, so 5% catches a swapped edge.
TEST(ChargeRun, ThreeStateAgainstAcAnalysis) {
    const std::string cell_name = "sg13g2_ebufn_2";
    const int points = 25;
    const double vdd = kTypical.vdd;

    std::string deck = "* capacitance of sg13g2_ebufn_2 Z by AC analysis with the driver off\n"
                       ".lib cornerMOSlv.lib mos_tt\n"
                       ".include '" + kit::stdcell_spice().string() + "'\n"
                       ".temp 25\n"
                       ".options temp=25\n"
                       "vdd vdd 0 1.2\n"
                       "vz z 0 dc 0 ac 1\n"
                       "x1 z 0 vdd vdd 0 " + cell_name + "\n"
                       ".control\n";
    const std::vector<std::pair<std::string, double>> analyses = {{"slow", 1e3}, {"fast", 1e8}};
    for (const auto& [label, frequency] : analyses) {
        for (int k = 0; k < points; ++k) {
            std::string name = label + std::to_string(k);
            deck += "alter vz dc=" + spice_number(vdd * k / (points - 1)) + "\n";
            deck += "ac lin 1 " + spice_number(frequency) + " " + spice_number(frequency) + "\n";
            deck += "let " + name + " = -imag(i(vz)) / (2 * pi * " + spice_number(frequency) + ")\n";
            deck += "print " + name + "\n";
        }
    }
    deck += ".endc\n.end\n";
    SpiceResult result = run_ngspice(run_folder("ebufn_ac"), "z_ac.sp", deck);

    std::map<std::string, double> swing;
    for (const auto& [label, frequency] : analyses) {
        double sum = 0.0;
        for (int k = 0; k < points; ++k) {
            double weight = (k == 0 || k == points - 1) ? 0.5 : 1.0;
            sum += weight * spice_value(result, label + std::to_string(k));
        }
        swing[label] = sum / (points - 1);
    }

    CellCharges charges = ngspice_pin_charges(cell_name, kTypical, made_up::fractions(), kit_point(),
                                              run_folder("ebufn_charge"));
    const double rise = charges.rise.at("Z");
    const double fall = charges.fall.at("Z");
    std::cout << "ebufn_2 Z driver off: charge over swing rise " << rise * 1e15 << " fF, fall " << fall * 1e15
              << " fF; AC 100 MHz " << swing["fast"] * 1e15 << " fF, AC 1 kHz " << swing["slow"] * 1e15 << " fF\n";
    EXPECT_EQ(charges.side.at("Z"), (Assignment{{"A", false}, {"TE_B", true}}));
    EXPECT_NEAR(rise, swing["fast"], 0.05 * swing["fast"]);
    EXPECT_NEAR(fall, swing["slow"], 0.05 * swing["slow"]);
}

// ebufn_2 from its own ngspice figures passes, and Z 10% off fails by name
// The figures the check takes, from the same ngspice runs in the same order:
// the charge over swing of sg13g2_inv_1 A, the reference stage, the ladder,
// and each pin's charge over swing or its centred capacitance
CellCharges own_figures(const std::string& cell, const LibraryTables& header, const std::string& folder) {
    const SwitchThresholds ramp = bench_thresholds(header.thresholds, header.origin);
    const SwitchThresholds edges = library_thresholds(header);
    const CellCharges driver = ngspice_pin_charges(kEdgeDriver, kTypical, ramp, kit_point(), run_folder(folder));
    const ReferenceStage reference =
        ngspice_reference_stage(kTypical, edges, 0.5 * (driver.rise.at(kEdgeDriverInput) + driver.fall.at(kEdgeDriverInput)),
                                kit_point().slew, run_folder(folder));
    const StageLadder ladder =
        ngspice_stage_ladder(kTypical, edges, reference, run_folder(folder), ChargeSettings{}, worker_count());
    ChargeSettings settings;
    settings.swing_only = true;
    CellCharges charges = ngspice_pin_charges(cell, kTypical, ramp, kit_point(), run_folder(folder), settings);
    const double heavy = heavy_load(read_liberty_header(kit::typical_liberty()));
    const CellCharges centred =
        ngspice_centred_capacitances(cell, kTypical, edges, reference, ladder, heavy, run_folder(folder));
    for (const auto& [pin, rise] : centred.rise) {
        charges.rise[pin] = rise;
        charges.fall[pin] = centred.fall.at(pin);
    }
    return charges;
}

TEST(CapacitanceCheck, ThreeStateOwnFiguresPassAndTenPercentOffFails) {
    LibraryTables header = parsed(buffer_library(exact_pins(made_up_buffer_figures())));
    CellCharges charges = own_figures("sg13g2_ebufn_2", header, "ebufn_figures");
    std::map<PinKey, SpiceCapacitance> figures;
    for (const char* pin : {"A", "TE_B", "Z"}) {
        figures[{"sg13g2_ebufn_2", pin}] = {charges.rise.at(pin), charges.fall.at(pin)};
    }

    std::ostringstream out;
    int status = run_capacitance_check(library_path("capacitance_z_own.lib", buffer_library(exact_pins(figures))),
                                       kTypical, out);
    std::cout << out.str();
    EXPECT_EQ(status, 0);
    EXPECT_NE(out.str().find("sg13g2_ebufn_2    Z      A=0 TE_B=1"), std::string::npos);
    EXPECT_NE(out.str().find("capacitance check PASS"), std::string::npos);

    auto pins = exact_pins(figures);
    pins["Z"].rise *= 1.10;
    std::ostringstream off;
    status = run_capacitance_check(library_path("capacitance_z_off.lib", buffer_library(pins)), kTypical, off);
    std::cout << off.str();
    EXPECT_EQ(status, 1);
    EXPECT_NE(off.str().find("worst: sg13g2_ebufn_2 Z rise_capacitance"), std::string::npos);
    EXPECT_NE(off.str().find("capacitance check FAIL"), std::string::npos);
}

// A library written from this test's own ngspice figures passes, and one with
// a figure 10% off fails and names it.
TEST(CapacitanceCheck, OwnFiguresPassAndTenPercentOffFails) {
    LibraryTables header = parsed(nor_library(exact_pins(made_up_figures())));
    CellCharges charges = own_figures("sg13g2_nor3_2", header, "nor_figures");
    std::map<PinKey, SpiceCapacitance> figures;
    for (const char* pin : {"A", "B", "C"}) {
        figures[{"sg13g2_nor3_2", pin}] = {charges.rise.at(pin), charges.fall.at(pin)};
        std::cout << "nor3_2 " << pin << ": rise " << charges.rise.at(pin) * 1e15 << " fF, fall "
                  << charges.fall.at(pin) * 1e15 << " fF\n";
        EXPECT_GT(charges.rise.at(pin), 2e-15);
        EXPECT_LT(charges.rise.at(pin), 15e-15);
        EXPECT_GT(charges.fall.at(pin), 2e-15);
        EXPECT_LT(charges.fall.at(pin), 15e-15);
    }

    std::ostringstream out;
    int status = run_capacitance_check(library_path("capacitance_own.lib", nor_library(exact_pins(figures))), kTypical,
                                       out);
    std::cout << out.str();
    EXPECT_EQ(status, 0);
    EXPECT_NE(out.str().find("(limit 0.2%) pass"), std::string::npos);
    EXPECT_NE(out.str().find("centred step check"), std::string::npos);
    EXPECT_NE(out.str().find("centred: sg13g2_inv_1 A"), std::string::npos);
    EXPECT_NE(out.str().find("capacitance check PASS"), std::string::npos);

    auto pins = exact_pins(figures);
    pins["B"].fall *= 1.10;
    std::ostringstream off;
    status = run_capacitance_check(library_path("capacitance_off.lib", nor_library(pins)), kTypical, off);
    std::cout << off.str();
    EXPECT_EQ(status, 1);
    EXPECT_NE(off.str().find("worst: sg13g2_nor3_2 B fall_capacitance"), std::string::npos);
    EXPECT_NE(off.str().find("capacitance check FAIL"), std::string::npos);
}

}  // namespace oa::checks
