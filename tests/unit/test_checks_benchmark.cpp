// ------------------------------------------------------------------
// test_checks_benchmark.cpp  Speed benchmark figures and deck
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include "test_paths.hpp"

#include <cmath>
#include <limits>
#include <sstream>

#include "checks/benchmark.hpp"
#include "common/error.hpp"
#include "test_checks_liberty.hpp"

namespace oa::checks {

namespace {

using testing_liberty::fractions;

const Corner kTypical{"tt_1p20V_25C", "tt", 1.2, 25.0};

// Tail of an ngspice 45 benchmark run, as rusage time prints it
const std::string kRunTail =
    "b29_after           =  1.200000e+00\n"
    "Total analysis time (seconds) = 1.42347\n"
    "Note: Simulation executed from .control section \n";

ArcPoint nor_a_rise(double slew, double load) {
    ArcPoint point;
    point.stimulus = {"A", true, "Y", false, {{"B", false}, {"C", false}}};
    point.slew = slew;
    point.load = load;
    return point;
}

std::string message_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

}  // namespace

// ------------------------------------------------------------------
// Analysis time
// ------------------------------------------------------------------

TEST(BenchmarkTime, ReadsTheAnalysisLine) {
    EXPECT_DOUBLE_EQ(analysis_seconds(kRunTail, "timed.out"), 1.42347);
    EXPECT_DOUBLE_EQ(analysis_seconds("Total analysis time (seconds) = 2e-3\n", "timed.out"), 2e-3);
}

TEST(BenchmarkTime, MissingLineFailsByName) {
    const std::string message = message_of([] { analysis_seconds("b0_delay = 1e-11\n", "timed.out"); });
    EXPECT_NE(message.find("timed.out"), std::string::npos) << message;
    EXPECT_NE(message.find("Total analysis time (seconds)"), std::string::npos) << message;
    EXPECT_THROW(analysis_seconds("", "timed.out"), Error);
}

TEST(BenchmarkTime, GarbledLineFails) {
    for (const std::string line : {"Total analysis time (seconds) = ", "Total analysis time (seconds) = fast",
                                   "Total analysis time (seconds) = 1.2.3", "Total analysis time (seconds) = -0.5",
                                   "Total analysis time (seconds) = 1.4 s", "Total analysis time (seconds) 1.4"}) {
        const std::string message = message_of([&] { analysis_seconds(line + "\n", "timed.out"); });
        EXPECT_NE(message.find("garbled"), std::string::npos) << line << ": " << message;
    }
}

TEST(BenchmarkTime, RepeatedLineFails) {
    EXPECT_THROW(analysis_seconds(kRunTail + kRunTail, "timed.out"), Error);
}

// ------------------------------------------------------------------
// Ratio and passes
// ------------------------------------------------------------------

TEST(BenchmarkRatio, NgspiceOverSolver) {
    EXPECT_DOUBLE_EQ(speed_ratio(0.05, 1.0), 20.0);
    EXPECT_DOUBLE_EQ(speed_ratio(0.1, 0.9), 9.0);
    EXPECT_LT(speed_ratio(0.05, 0.999), kSpeedBudget);
}

TEST(BenchmarkRatio, TimeNotPositiveFails) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    for (const auto& [solver, ngspice] : {std::pair{0.0, 1.0}, std::pair{0.1, 0.0}, std::pair{-0.1, 1.0},
                                          std::pair{nan, 1.0}, std::pair{0.1, nan}}) {
        EXPECT_THROW(speed_ratio(solver, ngspice), Error) << solver << " " << ngspice;
    }
}

TEST(BenchmarkRatio, FastestPassOfEachToolCounts) {
    SpeedFigures figures;
    figures.solver_passes = {0.12, 0.05, 0.08};
    figures.ngspice_passes = {1.0, 1.3, 1.2};
    EXPECT_DOUBLE_EQ(figures.ratio(), 20.0);
    figures.solver_passes = {0.05, 0.12};
    figures.ngspice_passes = {1.3, 1.0};
    EXPECT_DOUBLE_EQ(figures.ratio(), 20.0);
    EXPECT_THROW(fastest({}), Error);
}

TEST(BenchmarkRatio, ReportSaysWhetherTheBudgetIsMet) {
    SpeedFigures figures;
    figures.corner = "tt_1p20V_25C";
    figures.points = 30;
    figures.worst = judge_point(101e-12, 100e-12);
    figures.worst_point = "sg13g2_nor3_2 A rise";
    figures.solver_passes = {0.05};
    figures.ngspice_passes = {0.999};
    std::ostringstream below;
    print_speed(figures, below);
    EXPECT_NE(below.str().find("NOT met"), std::string::npos) << below.str();
    EXPECT_NE(below.str().find("1.000 ps (1.00% of ngspice)"), std::string::npos) << below.str();

    figures.ngspice_passes = {1.0};
    std::ostringstream met;
    print_speed(figures, met);
    EXPECT_NE(met.str().find("20.00   budget at least 20, met"), std::string::npos) << met.str();
}

// ------------------------------------------------------------------
// Points and stopped runs
// ------------------------------------------------------------------

TEST(BenchmarkPoints, CornersAndMiddle) {
    const std::vector<double> slews = {1, 2, 3, 4, 5, 6, 7};
    const std::vector<double> loads = {10, 20, 30, 40, 50, 60, 70};
    const std::vector<TablePoint> points = benchmark_points(slews, loads);
    ASSERT_EQ(points.size(), 5u);
    EXPECT_EQ(points[0].slew, 1);
    EXPECT_EQ(points[0].load, 10);
    EXPECT_EQ(points[1].load, 70);
    EXPECT_EQ(points[2].slew, 7);
    EXPECT_EQ(points[3].slew, 7);
    EXPECT_EQ(points[3].load, 70);
    EXPECT_EQ(points[4].slew, 4);
    EXPECT_EQ(points[4].load, 40);
    EXPECT_THROW(benchmark_points({1, 2}, loads), Error);
}

TEST(BenchmarkRun, StoppedAnalysisNamesItsBench) {
    const std::string output =
        "benchmark bench 0\n"
        "Error: measure  b0_delay  trig(TRIG) : out of interval\n"
        "benchmark bench 1\n"
        "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"out_y\"\n"
        "tran simulation(s) aborted\n"
        "benchmark bench 2\n";
    EXPECT_EQ(stopped_bench(output), std::optional<std::size_t>(1));
    EXPECT_EQ(stopped_bench("benchmark bench 0\nError: measure  b0_delay  failed\n"), std::nullopt);
    EXPECT_EQ(stopped_bench("Error: no such vector\nbenchmark bench 0\n"), std::nullopt);
}

// ------------------------------------------------------------------
// Deck
// ------------------------------------------------------------------

TEST(BenchmarkDeck, EveryPointSetsEveryInputAndTheLoad) {
    ArcPoint fall = nor_a_rise(60e-12, 5e-15);
    fall.stimulus = {"B", false, "Y", true, {{"A", false}, {"C", true}}};
    const std::string deck =
        benchmark_deck("sg13g2_nor3_2", {nor_a_rise(60e-12, 20e-15), fall}, kTypical, fractions(), {2e-9, 1e-9}, 200);
    EXPECT_NE(deck.find("xdut out_Y in_A in_B in_C vdd 0 sg13g2_nor3_2"), std::string::npos) << deck;
    EXPECT_NE(deck.find("vin_C in_C 0 pwl(0 0 1 0)"), std::string::npos) << deck;
    EXPECT_NE(deck.find("alter @vin_A[pwl] = [ 0 0 5e-12 0 1.05e-10 1.2 ]"), std::string::npos) << deck;
    EXPECT_NE(deck.find("alter @vin_C[pwl] = [ 0 1.2 1 1.2 ]"), std::string::npos) << deck;
    EXPECT_NE(deck.find("alter cload = 2e-14"), std::string::npos) << deck;
    EXPECT_NE(deck.find("tran 1e-11 2e-09"), std::string::npos) << deck;
    EXPECT_NE(deck.find("tran 5e-12 1e-09"), std::string::npos) << deck;
    EXPECT_NE(deck.find("meas tran b1_delay trig v(in_B) val=0.6 fall=1 targ v(out_Y) val=0.6 rise=1"),
              std::string::npos)
        << deck;
    EXPECT_EQ(deck.find("{{"), std::string::npos);
    EXPECT_NE(deck.find("rusage time"), std::string::npos);
}

TEST(BenchmarkDeck, InputWithoutLevelFails) {
    ArcPoint point = nor_a_rise(60e-12, 20e-15);
    point.stimulus.side.erase("C");
    EXPECT_THROW(benchmark_deck("sg13g2_nor3_2", {point}, kTypical, fractions(), {2e-9}, 200), Error);
    point = nor_a_rise(60e-12, 20e-15);
    point.stimulus.output = "B";
    EXPECT_THROW(benchmark_deck("sg13g2_nor3_2", {point}, kTypical, fractions(), {2e-9}, 200), Error);
    EXPECT_THROW(benchmark_deck("sg13g2_nor3_2", {point}, kTypical, fractions(), {}, 200), Error);
}

// One point run in the benchmark deck and in the reference deck, which ties
// its side inputs to the rails, must give the same delay
TEST(BenchmarkKitRun, DelayAsInTheReferenceDeck) {
    const ArcPoint point = nor_a_rise(60e-12, 20e-15);
    const BatchResult batch = ngspice_batch("sg13g2_nor3_2", {point}, kTypical, fractions(),
                                            scratch_folder("test_checks", "benchmark"), 2);
    const ArcTiming reference = ngspice_arc("sg13g2_nor3_2", point.stimulus, kTypical, fractions(), point.slew,
                                            point.load, scratch_folder("test_checks", "reference"));
    ASSERT_EQ(batch.timings.size(), 1u);
    ASSERT_EQ(batch.runs.size(), 2u);
    EXPECT_NEAR(batch.timings[0].delay, reference.delay, 0.001 * reference.delay);
    EXPECT_NEAR(batch.timings[0].transition, reference.transition, 0.001 * reference.transition);
    for (const auto& run : batch.runs) {
        EXPECT_GT(run.analysis_seconds, 0.0);
        EXPECT_LE(run.analysis_seconds, run.process_seconds);
    }
}

}  // namespace oa::checks
