// ------------------------------------------------------------------
// test_checks_disable.cpp  Disable check and its conductance bench
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include "test_paths.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <limits>
#include <sstream>

#include "checks/disable.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "device/device_library.hpp"
#include "liberty/header.hpp"
#include "test_checks_liberty.hpp"
#include "test_liberty_text.hpp"

namespace oa::checks {

namespace made_up = testing_liberty;
using testing_liberty::library_path;

namespace {

const Corner kTypical{"tt_1p20V_25C", "tt", 1.2, 25.0};

std::string message_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

std::string ebufn_library() {
    return made_up::header("made_up_disable", 1.2, 25.0) + made_up::ebufn_cell() + "}\n";
}

// 1 to Z edge of sg13g2_ebufn_2, gated by XP2
DisablePoint one_to_z(double slew, double load) {
    return {{"TE_B", true, "Z", true, {{"A", true}}, "XP2"}, slew, load};
}

// Bench 0 of a made-up transient: the input ramps from 10 to 110 ps, the
// output holds at 1.2 V and the conductance falls linearly from 1 mS to
// zero between fall_start and fall_end
RawPlot made_up_plot(double fall_start, double fall_end) {
    RawPlot plot;
    plot.name = "Transient Analysis";
    plot.variables = {"time", "v(b0_in)", "v(b0_out)", "@n.xb0.xp2.nsg13_lv_pmos[gds]"};
    for (int k = 0; k <= 400; ++k) {
        const double t = k * 1e-12;
        const double input = 1.2 * std::clamp((t - 10e-12) / 100e-12, 0.0, 1.0);
        const double conductance = 1e-3 * (1.0 - std::clamp((t - fall_start) / (fall_end - fall_start), 0.0, 1.0));
        for (double value : {t, input, 1.2, conductance}) plot.real.push_back(value);
        ++plot.points;
    }
    return plot;
}

// A 60 ps slew at 20-80% is the plot's 100 ps ramp
constexpr double kMadeUpSlew = 60e-12;

}  // namespace

// ------------------------------------------------------------------
// Error rule
// ------------------------------------------------------------------

TEST(DisableRule, JustPastFivePercentFails) {
    EXPECT_FALSE(judge_point(1.0501e-9, 1e-9).pass);
    EXPECT_TRUE(judge_point(1.0499e-9, 1e-9).pass);
}

TEST(DisableRule, JustPastTwoPicosecondsFails) {
    EXPECT_FALSE(judge_point(-10e-12 + 2.01e-12, -10e-12).pass);
    EXPECT_TRUE(judge_point(-10e-12 + 1.99e-12, -10e-12).pass);
}

TEST(DisableRule, WorstOfUnequalErrorsInBothOrders) {
    const PointError small = judge_point(1.01e-9, 1e-9);
    const PointError large = judge_point(1.04e-9, 1e-9);
    EXPECT_EQ(worst_point({small, large}), 1u);
    EXPECT_EQ(worst_point({large, small}), 0u);
}

// ------------------------------------------------------------------
// Conductance measurement
// ------------------------------------------------------------------

TEST(DisableMeasure, CrossingAfterTheInputThreshold) {
    const Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_ebufn_2");
    const DisableMeasure measure = measure_disable(made_up_plot(80e-12, 180e-12), 0, cell, one_to_z(kMadeUpSlew, 10e-15),
                                                   1.2, made_up::fractions(), "made up");
    ASSERT_TRUE(measure.crossed);
    EXPECT_NEAR(measure.before, 1e-3, 1e-12);
    // Target 0.1 mS at 170 ps; input threshold at 60 ps
    EXPECT_NEAR(measure.off_time, 170e-12, 0.01e-12);
    EXPECT_NEAR(measure.delay, 110e-12, 0.01e-12);

    EXPECT_EQ(measure.transition, 0.0);
}

TEST(DisableMeasure, CrossingBeforeTheInputThresholdIsNegative) {
    const Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_ebufn_2");
    const DisableMeasure measure = measure_disable(made_up_plot(20e-12, 50e-12), 0, cell, one_to_z(kMadeUpSlew, 10e-15),
                                                   1.2, made_up::fractions(), "made up");
    ASSERT_TRUE(measure.crossed);
    EXPECT_NEAR(measure.delay, 47e-12 - 60e-12, 0.01e-12);
}

TEST(DisableMeasure, ConductanceThatStaysIsNotCrossed) {
    const Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_ebufn_2");
    const DisableMeasure measure = measure_disable(made_up_plot(300e-12, 4000e-12), 0, cell,
                                                   one_to_z(kMadeUpSlew, 10e-15), 1.2, made_up::fractions(), "made up");
    EXPECT_FALSE(measure.crossed);
}

TEST(DisableMeasure, MissingVectorFails) {
    const Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_ebufn_2");
    RawPlot plot = made_up_plot(80e-12, 180e-12);
    plot.variables[3] = "@n.xb0.xp3.nsg13_lv_pmos[gds]";
    const std::string message = message_of([&] {
        measure_disable(plot, 0, cell, one_to_z(kMadeUpSlew, 10e-15), 1.2, made_up::fractions(), "made up");
    });
    EXPECT_NE(message.find("wrote no vector @n.xb0.xp2"), std::string::npos) << message;
}

TEST(DisableMeasure, GarbledOutputFails) {
    const Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_ebufn_2");
    RawPlot plot = made_up_plot(80e-12, 180e-12);
    plot.real[4 * 100 + 3] = std::numeric_limits<double>::quiet_NaN();
    const std::string message = message_of([&] {
        measure_disable(plot, 0, cell, one_to_z(kMadeUpSlew, 10e-15), 1.2, made_up::fractions(), "made up");
    });
    EXPECT_NE(message.find("garbled transient at point 100"), std::string::npos) << message;
    EXPECT_THROW(parse_raw("Title: x\nPlotname: Transient Analysis\nNo. Variables: 4\nNo. Points: 9\nBinary:\n12",
                           "garbled"),
                 Error);
}

TEST(DisableMeasure, OutputAtTheOtherRailFails) {
    const Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_ebufn_2");
    DisablePoint point = one_to_z(kMadeUpSlew, 10e-15);
    point.stimulus.output_high = false;
    const std::string message = message_of([&] {
        measure_disable(made_up_plot(80e-12, 180e-12), 0, cell, point, 1.2, made_up::fractions(), "made up");
    });
    EXPECT_NE(message.find("not at the rail it leaves"), std::string::npos) << message;
}

// The 1 to Z output may sag to just above 80% of the supply, the upper slew
// threshold, and no further, until the later of the input edge's end and the
// disable time: the conductance falls to 10% at 170 ps, after the 105 ps edge
TEST(DisableMeasure, OutputPassingItsSlewThresholdFails) {
    const Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_ebufn_2");
    auto sagged = [](int point, double level) {
        RawPlot plot = made_up_plot(80e-12, 180e-12);
        plot.real[point * 4 + 2] = level;
        return plot;
    };
    const DisableMeasure inside = measure_disable(sagged(169, 0.961), 0, cell, one_to_z(kMadeUpSlew, 10e-15), 1.2,
                                                  made_up::fractions(), "made up");
    EXPECT_EQ(inside.transition, 0.0);
    const std::string message = message_of([&] {
        measure_disable(sagged(169, 0.959), 0, cell, one_to_z(kMadeUpSlew, 10e-15), 1.2, made_up::fractions(),
                        "made up");
    });
    EXPECT_NE(message.find("transition is not zero"), std::string::npos) << message;

    // Past both ends the output floats, and its drift is not timed
    EXPECT_NO_THROW(measure_disable(sagged(172, 0.959), 0, cell, one_to_z(kMadeUpSlew, 10e-15), 1.2,
                                    made_up::fractions(), "made up"));
}

TEST(DisableBench, DeckSavesTheGatedConductance) {
    const std::string deck = disable_deck("sg13g2_ebufn_2", {one_to_z(100e-12, 10e-15)}, kTypical,
                                          made_up::fractions(), {1e-9}, 200);
    EXPECT_NE(deck.find(".save v(b0_in) v(b0_out) @n.xb0.xp2.nsg13_lv_pmos[gds]"), std::string::npos) << deck;
    EXPECT_NE(deck.find("write disable.raw"), std::string::npos);
    EXPECT_NE(deck.find("tran 5e-12 1e-09"), std::string::npos) << deck;
}

TEST(DisableBench, MissingTransistorFails) {
    const Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_ebufn_2");
    EXPECT_EQ(conductance_vector(cell, "XN3", 2), "@n.xb2.xn3.nsg13_lv_nmos[gds]");
    EXPECT_NE(message_of([&] { conductance_vector(cell, "XN9", 0); }).find("has no transistor XN9"), std::string::npos);
    DisablePoint point = one_to_z(100e-12, 10e-15);
    point.stimulus.transistor = "XP9";
    EXPECT_THROW(disable_deck("sg13g2_ebufn_2", {point}, kTypical, made_up::fractions(), {1e-9}, 200), Error);
}

// ------------------------------------------------------------------
// Edges
// ------------------------------------------------------------------

TEST(DisableEdges, EbufnStatesAndGatedTransistors) {
    const LibraryTables library = parse_library_tables(ebufn_library(), "made up");
    const CellData& cell = library.cell("sg13g2_ebufn_2");
    const PinData& z = find_pin(cell, "Z");
    const TimingGroup& disable = z.timing.at(2);
    ASSERT_EQ(disable.timing_type, "three_state_disable");
    const CellLogic logic = analyse(read_spice_cell(kit::stdcell_spice(), "sg13g2_ebufn_2"));

    const std::vector<DisableState> zero_to_z = disable_states(cell, z, disable, true, logic);
    ASSERT_EQ(zero_to_z.size(), 1u);
    EXPECT_EQ(zero_to_z[0].side, (Assignment{{"A", false}}));
    EXPECT_TRUE(zero_to_z[0].input_rises);
    EXPECT_EQ(zero_to_z[0].transistor, "XN3");

    const std::vector<DisableState> one_to_z = disable_states(cell, z, disable, false, logic);
    ASSERT_EQ(one_to_z.size(), 1u);
    EXPECT_EQ(one_to_z[0].side, (Assignment{{"A", true}}));
    EXPECT_TRUE(one_to_z[0].input_rises);
    EXPECT_EQ(one_to_z[0].transistor, "XP2");
}

TEST(DisableEdges, MiddlePointAndExternalLoad) {
    TimingTable table;
    table.index_1 = {1, 2, 3, 4, 5};
    table.index_2 = {10, 20, 30, 40};
    const TablePoint point = middle_point(table);
    EXPECT_EQ(point.slew, 3);
    EXPECT_EQ(point.load, 30);
    EXPECT_DOUBLE_EQ(external_load(10e-15, 4e-15, "made up"), 6e-15);
    EXPECT_THROW(external_load(4e-15, 4e-15, "made up"), Error);
    EXPECT_THROW(external_load(10e-15, 0.0, "made up"), Error);
}

// ------------------------------------------------------------------
// Inputs that must fail
// ------------------------------------------------------------------

TEST(DisableCheck, LibraryWithoutDisableGroupFails) {
    const std::string text = made_up::header("made_up_nor", 1.2, 25.0) + made_up::nor_cell(false) + "}\n";
    std::ostringstream out;
    const std::string message =
        message_of([&] { run_disable_check(library_path("disable_none.lib", text), kTypical, out); });
    EXPECT_NE(message.find("no three_state_disable group"), std::string::npos) << message;
}

TEST(DisableCheck, MissingTableFails) {
    // The last cell_fall of the cell is the disable group's
    std::string text = ebufn_library();
    const size_t last = text.rfind("cell_fall (delay_template_4x4)");
    ASSERT_NE(last, std::string::npos);
    text.replace(last, std::string("cell_fall").size(), "fall_power");
    std::ostringstream out;
    const std::string message =
        message_of([&] { run_disable_check(library_path("disable_missing.lib", text), kTypical, out); });
    EXPECT_NE(message.find("three_state_disable has no cell_fall"), std::string::npos) << message;
}

TEST(DisableCheck, MissingLibertyFails) {
    std::ostringstream out;
    EXPECT_THROW(run_disable_check(kit::build_dir() / "runs" / "no_such.lib", kTypical, out), Error);
}

// ------------------------------------------------------------------
// Kit runs
// ------------------------------------------------------------------

// Both edges of sg13g2_ebufn_2 at one point, ngspice bench against the
// solver; device tables are built or read from build/device
TEST(DisableKitRun, NgspiceAgainstSolver) {
    const Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_ebufn_2");
    const LibertyHeader header = read_liberty_header(kit::typical_liberty());
    const SwitchThresholds thresholds = bench_thresholds(header.thresholds, header.source);
    const double slew = 100e-12;
    const double load = 20e-15;
    const std::vector<DisablePoint> points = {
        {{"TE_B", true, "Z", true, {{"A", true}}, "XP2"}, slew, load},
        {{"TE_B", true, "Z", false, {{"A", false}}, "XN3"}, slew, load},
    };
    const std::vector<ArcTiming> spice =
        ngspice_disables("sg13g2_ebufn_2", points, kTypical, thresholds, scratch_folder("test_checks", "disable"));

    DeviceLibrary library;
    library.prepare(geometries({cell}), kTypical.process, kTypical.temp, kTypical.vdd);
    const DeviceLookup lookup = [&library](const Geometry& geometry) -> const DeviceModel* {
        return library.table(geometry, kTypical.process, kTypical.temp, kTypical.vdd).get();
    };
    BenchSettings settings;
    settings.vdd = kTypical.vdd;
    settings.thresholds = thresholds;
    for (size_t n = 0; n < points.size(); ++n) {
        const ArcTiming solver =
            simulate_disable(cell, lookup, settings, points[n].stimulus, slew, load, "ebufn_2 disable");
        std::cout << points[n].stimulus.transistor << ": solver " << solver.delay * 1e12 << " ps, "
                  << solver.transition * 1e12 << " ps, ngspice " << spice[n].delay * 1e12 << " ps, "
                  << spice[n].transition * 1e12 << " ps\n";
        EXPECT_TRUE(judge_point(solver.delay, spice[n].delay).pass);
        EXPECT_TRUE(judge_point(solver.transition, spice[n].transition).pass);
    }
}

}  // namespace oa::checks
