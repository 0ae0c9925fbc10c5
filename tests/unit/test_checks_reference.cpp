// ------------------------------------------------------------------
// test_checks_reference.cpp  Direct ngspice arc runs
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include "test_paths.hpp"

#include <cmath>
#include <cstdlib>

#include "checks/reference.hpp"
#include "solver/stimulus.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/spice_run.hpp"
#include "deck/deck.hpp"
#include "test_checks_liberty.hpp"

namespace oa::checks {

namespace {

using testing_liberty::fractions;

const Corner kTypical{"tt_1p20V_25C", "tt", 1.2, 25.0};

fs::path run_folder(const std::string& name) { return scratch_folder("test_checks", name); }

ArcStimulus nor_a_rise() {
    ArcStimulus stimulus;
    stimulus.input = "A";
    stimulus.input_rises = true;
    stimulus.output = "Y";
    stimulus.output_rises = false;
    stimulus.side = {{"B", false}, {"C", false}};
    return stimulus;
}

ArcStimulus nor_a_fall() {
    ArcStimulus stimulus = nor_a_rise();
    stimulus.input_rises = false;
    stimulus.output_rises = true;
    return stimulus;
}

}  // namespace

// ------------------------------------------------------------------
// Deck
// ------------------------------------------------------------------

TEST(ReferenceDeck, HoldsSideInputsAndThresholds) {
    ArcPoint point{nor_a_rise(), 100e-12, 20e-15};
    SwitchThresholds limits = fractions();
    limits.output = 0.45;
    std::string deck = reference_deck("sg13g2_nor3_2", {point}, kTypical, limits, {2e-9}, 200);
    EXPECT_NE(deck.find("xb0 b0_out b0_in 0 0 vdd 0 sg13g2_nor3_2"), std::string::npos) << deck;
    EXPECT_NE(deck.find("val=0.54 fall=1"), std::string::npos) << deck;
    EXPECT_NE(deck.find(".lib cornerMOSlv.lib mos_tt"), std::string::npos);
    EXPECT_NE(deck.find(".temp 25"), std::string::npos);
    EXPECT_NE(deck.find(".options temp=25"), std::string::npos);
    EXPECT_NE(deck.find(".tran 1e-11 2e-09"), std::string::npos) << deck;
}

TEST(ReferenceDeck, UnknownSideInputFails) {
    ArcPoint point{nor_a_rise(), 100e-12, 20e-15};
    point.stimulus.side["D"] = false;
    EXPECT_THROW(reference_deck("sg13g2_nor3_2", {point}, kTypical, fractions(), {2e-9}, 200), Error);
}

TEST(ReferenceDeck, InputWithoutLevelFails) {
    ArcPoint point{nor_a_rise(), 100e-12, 20e-15};
    point.stimulus.side.erase("C");
    EXPECT_THROW(reference_deck("sg13g2_nor3_2", {point}, kTypical, fractions(), {2e-9}, 200), Error);
}

TEST(ReferenceDeck, UnknownCellFails) {
    ArcPoint point{nor_a_rise(), 100e-12, 20e-15};
    EXPECT_THROW(reference_deck("sg13g2_nokit_1", {point}, kTypical, fractions(), {2e-9}, 200), Error);
}

// ------------------------------------------------------------------
// ngspice runs
// ------------------------------------------------------------------

// ------------------------------------------------------------------
// Deck timing
// ------------------------------------------------------------------

// fractions() has 20-80% slew thresholds, so a 60 ps slew is a 100 ps ramp
TEST(ReferenceDeckTiming, StepFollowsTheShortestBenchInBothOrders) {
    for (bool swapped : {false, true}) {
        std::vector<double> slews = {60e-12, 60e-12};
        std::vector<double> lengths = {2e-9, 1e-9};
        if (swapped) std::swap(lengths[0], lengths[1]);
        const DeckTiming timing = deck_timing(slews, lengths, fractions(), 200);
        EXPECT_DOUBLE_EQ(timing.stop, 2e-9);
        EXPECT_DOUBLE_EQ(timing.step, 1e-9 / 200);
    }
}

TEST(ReferenceDeckTiming, RunShorterThanItsRampIsLengthened) {
    // 1.1 times the 105 ps of ramp and ramp delay
    const DeckTiming timing = deck_timing({60e-12}, {50e-12}, fractions(), 100);
    EXPECT_NEAR(timing.stop, 115.5e-12, 1e-18);
    EXPECT_THROW(deck_timing({60e-12}, {}, fractions(), 100), Error);
    EXPECT_THROW(deck_timing({60e-12}, {1e-9}, fractions(), 0), Error);
}

// A shaped edge of 3.6 slews falling at 40 ps starts after a twentieth of
// its length, and the longer of the two edges sets the run
TEST(ReferenceDeckTiming, ShapedEdgePointsAndLength) {
    SwitchThresholds shaped = fractions();
    shaped.edges.rise = {{-1.2, -0.9, -0.5, 0.0, 0.5, 1.1, 2.4}, {0.0, 0.05, 0.2, 0.5, 0.8, 0.95, 1.0}};
    shaped.edges.fall = ramp_shape(fractions());
    EXPECT_NEAR(longest_edge_time(40e-12, shaped), 144e-12, 1e-24);
    EXPECT_NEAR(edge_start(40e-12, shaped, true), 7.2e-12, 1e-24);
    EXPECT_NEAR(edge_start(40e-12, shaped, false), 40e-12 / 0.6 / 20.0, 1e-24);
    EXPECT_EQ(edge_points(1.2, false, 40e-12, shaped, 1e-12), "0 1.2 1e-12 1.2 6.76666667e-11 0");
    EXPECT_EQ(edge_points(1.2, true, 40e-12, shaped, 7.2e-12),
              "0 0 7.2e-12 0 1.92e-11 0.06 3.52e-11 0.24 5.52e-11 0.6 7.52e-11 0.96 9.92e-11 1.14 1.512e-10 1.2");
    const DeckTiming timing = deck_timing({40e-12}, {50e-12}, shaped, 100);
    EXPECT_NEAR(timing.stop, 1.1 * 1.05 * 144e-12, 1e-18);
}

// ------------------------------------------------------------------
// Reruns
// ------------------------------------------------------------------

// Made-up benches: bench n settles once its run reaches settle_at[n] s, with
// its last crossing at last[n] s and a delay equal to the run length
BatchRun made_up_benches(const std::vector<double>& settle_at, const std::vector<double>& last,
                         std::vector<std::vector<double>>& runs) {
    return [&settle_at, &last, &runs](const std::vector<size_t>& indexes, const std::vector<double>& lengths, int) {
        runs.push_back(lengths);
        std::vector<BenchOutcome> outcomes;
        for (size_t n = 0; n < indexes.size(); ++n) {
            BenchOutcome outcome;
            outcome.settled = lengths[n] >= settle_at[indexes[n]];
            outcome.last = last[indexes[n]];
            outcome.timing.delay = lengths[n];
            outcomes.push_back(outcome);
        }
        return outcomes;
    };
}

TEST(ReferenceReruns, LongerAndTighterRuns) {
    RefSettings settings;
    settings.longer_runs = 2;
    const std::vector<double> settle_at = {4e-9, 0.3e-9};
    const std::vector<double> last = {1.9e-9, 0.2e-9};
    std::vector<std::vector<double>> runs;
    const auto timings = run_until_settled({1e-9, 1e-9}, {0.1e-9, 0.1e-9}, settings,
                                           made_up_benches(settle_at, last, runs),
                                           [](size_t index) { return "bench " + std::to_string(index); },
                                           "output did not settle");

    // Bench 0 doubles twice, just inside the limit; bench 1 settles loosely
    // and is rerun once at twice its last crossing
    ASSERT_EQ(timings.size(), 2u);
    EXPECT_DOUBLE_EQ(timings[0].delay, 4e-9);
    EXPECT_DOUBLE_EQ(timings[1].delay, 0.4e-9);
    ASSERT_EQ(runs.size(), 3u);
    EXPECT_EQ(runs[1], (std::vector<double>{2e-9, 0.4e-9}));
    EXPECT_EQ(runs[2], (std::vector<double>{4e-9}));
}

TEST(ReferenceReruns, OneLongerRunPastTheLimitFails) {
    RefSettings settings;
    settings.longer_runs = 2;
    const std::vector<double> settle_at = {8e-9};
    const std::vector<double> last = {1e-9};
    std::vector<std::vector<double>> runs;
    try {
        run_until_settled({1e-9}, {0.1e-9}, settings, made_up_benches(settle_at, last, runs),
                          [](size_t index) { return "bench " + std::to_string(index); }, "output did not settle");
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        EXPECT_EQ(std::string(error.what()), "bench 0: output did not settle after 2 longer runs");
    }
}

TEST(ReferenceReruns, MissingOutcomeFails) {
    BatchRun none = [](const std::vector<size_t>&, const std::vector<double>&, int) {
        return std::vector<BenchOutcome>{};
    };
    EXPECT_THROW(run_until_settled({1e-9}, {0.1e-9}, RefSettings{}, none,
                                   [](size_t) { return std::string("bench"); }, "output did not settle"),
                 Error);
}

TEST(ReferenceRun, NorArcBothEdges) {
    std::vector<ArcPoint> points = {{nor_a_rise(), 100e-12, 20e-15}, {nor_a_fall(), 100e-12, 20e-15}};
    std::vector<ArcTiming> timings =
        ngspice_arcs("sg13g2_nor3_2", points, kTypical, fractions(), run_folder("nor_edges"));
    ASSERT_EQ(timings.size(), 2u);
    EXPECT_FALSE(timings[0].output_rises);
    EXPECT_TRUE(timings[1].output_rises);
    for (const auto& timing : timings) {
        EXPECT_GT(timing.delay, 5e-12);
        EXPECT_LT(timing.delay, 1e-9);
        EXPECT_GT(timing.transition, 5e-12);
        EXPECT_LT(timing.transition, 1e-9);
    }
    // The series PMOS stack makes the rise the slower edge
    EXPECT_GT(timings[1].delay, timings[0].delay);
}

// The same point measured alone, in a batch, by .meas trig/targ and by two
// separate crossing times must agree.
TEST(ReferenceRun, DelayMeasuredTwoWays) {
    ArcPoint point{nor_a_fall(), 150e-12, 30e-15};
    ArcTiming alone = ngspice_arc("sg13g2_nor3_2", point.stimulus, kTypical, fractions(), point.slew, point.load,
                                  run_folder("two_ways"));

    std::vector<ArcPoint> batch = {{nor_a_rise(), 150e-12, 30e-15}, point, {nor_a_fall(), 120e-12, 28e-15}};
    std::vector<ArcTiming> batched =
        ngspice_arcs("sg13g2_nor3_2", batch, kTypical, fractions(), run_folder("two_ways_batch"));
    EXPECT_NEAR(batched[1].delay, alone.delay, 0.002 * alone.delay);
    EXPECT_NEAR(batched[1].transition, alone.transition, 0.002 * alone.transition);

    // Crossing times and the input ramp measured in a deck of its own
    std::string deck = reference_deck("sg13g2_nor3_2", {point}, kTypical, fractions(), {3e-9}, 200);
    std::string extra =
        ".meas tran input_high when v(b0_in)=0.96 fall=1\n"
        ".meas tran input_low when v(b0_in)=0.24 fall=1\n"
        ".meas tran input_mid when v(b0_in)=0.6 fall=1\n"
        ".meas tran output_mid when v(b0_out)=0.6 rise=1\n";
    deck.insert(deck.find(".tran"), extra);
    SpiceResult result = run_ngspice(run_folder("two_ways_crossings"), "crossings.sp", deck);
    double input_slew = spice_value(result, "input_low") - spice_value(result, "input_high");
    double crossing_delay = spice_value(result, "output_mid") - spice_value(result, "input_mid");
    EXPECT_NEAR(input_slew, point.slew, 1e-4 * point.slew);
    EXPECT_NEAR(crossing_delay, spice_value(result, "b0_delay"), 1e-15);
    EXPECT_NEAR(crossing_delay, alone.delay, 0.002 * alone.delay);
}

TEST(ReferenceRun, WrongSideStateFailsByName) {
    ArcStimulus stimulus = nor_a_rise();
    stimulus.side["B"] = true;
    try {
        ngspice_arc("sg13g2_nor3_2", stimulus, kTypical, fractions(), 100e-12, 20e-15, run_folder("wrong_side"));
        FAIL() << "a blocked arc passed";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("sg13g2_nor3_2 A rise"), std::string::npos) << error.what();
    }
}

TEST(ReferenceRun, FailedMeasureIsNamed) {
    std::string deck =
        "* failed measure\n"
        "v1 a 0 pwl(0 0 1n 1)\n"
        "r1 a 0 1k\n"
        ".tran 10p 2n\n"
        ".meas tran crossing when v(a)=0.5 rise=1\n"
        ".meas tran never when v(a)=2 rise=1\n"
        ".end\n";
    std::set<std::string> failed;
    SpiceResult result = run_measures(run_folder("failed_measure"), "failed.sp", deck, failed);
    EXPECT_EQ(failed, std::set<std::string>{"never"});
    EXPECT_NEAR(spice_value(result, "crossing"), 0.5e-9, 1e-12);
    EXPECT_THROW(spice_value(result, "never"), Error);
}

TEST(ReferenceRun, GarbledDeckFails) {
    std::set<std::string> failed;
    EXPECT_THROW(run_measures(run_folder("garbled"), "garbled.sp", "* garbled\nq1 a b\n.tran 1p\n.end\n", failed),
                 Error);
}

TEST(ReferenceRun, MissingSimulatorFails) {
    std::string saved = std::getenv("PATH") ? std::getenv("PATH") : "";
    setenv("PATH", "", 1);
    EXPECT_THROW(ngspice_arc("sg13g2_nor3_2", nor_a_rise(), kTypical, fractions(), 100e-12, 20e-15,
                             run_folder("no_simulator")),
                 Error);
    setenv("PATH", saved.c_str(), 1);
}

TEST(ReferenceRun, GarbledOutputFails) {
    SpiceResult result{"b0_delay = 1.23e-11\nb0_transition failed!\n", run_folder("garbled_output")};
    EXPECT_THROW(spice_value(result, "b0_transition"), Error);
    EXPECT_THROW(spice_value(result, "b1_delay"), Error);
}

}  // namespace oa::checks
