// ------------------------------------------------------------------
// test_solver_measure.cpp  Threshold crossings, delay and transition
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "solver/measure.hpp"

namespace oa {

namespace {

std::vector<double> sampled(const std::vector<double>& time, double (*shape)(double)) {
    std::vector<double> values;
    for (double t : time) values.push_back(shape(t));
    return values;
}

// Uneven steps, as the solver leaves them
const std::vector<double> kTime = {0.0, 0.1, 0.35, 0.5, 0.9, 1.0, 1.6, 2.0};

double rising_line(double t) { return 0.2 + 0.5 * t; }
double falling_quadratic(double t) { return 1.0 - 0.2 * t - 0.1 * t * t; }

}  // namespace

// ------------------------------------------------------------------
// Crossings
// ------------------------------------------------------------------
TEST(SolverCrossing, ExactOnLineAndQuadratic) {
    const auto line = sampled(kTime, rising_line);
    EXPECT_NEAR(crossing_time(kTime, line, 0.5, true, 0.0, "line"), 0.6, 1e-12);
    EXPECT_NEAR(crossing_time(kTime, line, 1.15, true, 0.0, "line"), 1.9, 1e-12);

    // Roots of 1 - 0.2 t - 0.1 t^2 = level, the second in the last step
    const auto quadratic = sampled(kTime, falling_quadratic);
    for (double level : {0.9, 0.7, 0.45}) {
        const double root = (-0.2 + std::sqrt(0.04 + 0.4 * (1.0 - level))) / 0.2;
        EXPECT_NEAR(crossing_time(kTime, quadratic, level, false, 0.0, "quadratic"), root, 1e-9)
            << level;
    }
}

TEST(SolverCrossing, SampleOnTheLevelCounts) {
    const std::vector<double> time = {0.0, 1.0, 2.0, 3.0};
    const std::vector<double> value = {0.0, 0.5, 1.0, 1.0};
    EXPECT_NEAR(crossing_time(time, value, 0.5, true, 0.0, "exact"), 1.0, 1e-12);
}

TEST(SolverCrossing, PicksFirstInDirectionAfterStart) {
    // Up, down and up again through 0.5
    const std::vector<double> time = {0.0, 1.0, 2.0, 3.0, 4.0, 5.0};
    const std::vector<double> value = {0.0, 1.0, 1.0, 0.0, 0.0, 1.0};
    auto inside = [](double t, double low, double high) { return t > low && t < high; };

    const double first_rise = crossing_time(time, value, 0.5, true, 0.0, "glitch");
    EXPECT_TRUE(inside(first_rise, 0.0, 1.0)) << first_rise;
    EXPECT_TRUE(inside(crossing_time(time, value, 0.5, false, 0.0, "glitch"), 2.0, 3.0));
    EXPECT_DOUBLE_EQ(crossing_time(time, value, 0.5, true, 0.5 * first_rise, "glitch"), first_rise);

    // A crossing just before `after` inside the same step is skipped
    EXPECT_TRUE(inside(crossing_time(time, value, 0.5, true, first_rise + 1e-9, "glitch"), 4.0, 5.0));
}

TEST(SolverCrossing, MissingCrossingNamesLabel) {
    const auto line = sampled(kTime, rising_line);
    try {
        crossing_time(kTime, line, 1.3, true, 0.0, "A->Y rise, point (3,4)");
        FAIL() << "level above every sample";
    } catch (const Error& error) {
        EXPECT_EQ(std::string(error.what()).rfind("A->Y rise, point (3,4): no rising crossing", 0), 0u);
    }
    EXPECT_THROW(crossing_time(kTime, line, 0.5, false, 0.0, "wrong way"), Error);
    EXPECT_THROW(crossing_time(kTime, line, 0.5, true, 1.0, "too late"), Error);
}

TEST(SolverCrossing, GarbledWaveformFails) {
    EXPECT_THROW(crossing_time({0.0}, {0.0}, 0.5, true, 0.0, "one"), Error);
    EXPECT_THROW(crossing_time({0.0, 1.0}, {0.0}, 0.5, true, 0.0, "short"), Error);
    EXPECT_THROW(crossing_time({0.0, 2.0, 1.0}, {0.0, 0.2, 1.0}, 0.5, true, 0.0, "back"), Error);
    const double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(crossing_time({0.0, 1.0, 2.0}, {0.0, nan, 1.0}, 0.5, true, 0.0, "nan"), Error);
}

// ------------------------------------------------------------------
// Delay and transition
// ------------------------------------------------------------------
TEST(SolverEdge, LinearEdgesGiveExactFigures) {
    // Input rises 0..1 V over 0..1 s, output falls 1..0 V over 0.5..2.5 s
    Waveforms waves;
    waves.time = {0.0, 0.5, 0.7, 1.0, 1.7, 2.3, 2.5, 3.0};
    waves.voltage["A"] = {0.0, 0.5, 0.7, 1.0, 1.0, 1.0, 1.0, 1.0};
    waves.voltage["Y"] = {1.0, 1.0, 0.9, 0.75, 0.4, 0.1, 0.0, 0.0};
    const EdgeTiming edge = measure_edge(waves, "A", true, "Y", false, 1.0, SwitchThresholds{}, "lin");
    EXPECT_NEAR(edge.input_time, 0.5, 1e-12);
    EXPECT_NEAR(edge.output_time, 1.5, 1e-9);
    EXPECT_NEAR(edge.delay, 1.0, 1e-9);
    EXPECT_NEAR(edge.transition, 1.2, 1e-9);
}

TEST(SolverEdge, SlowInputGivesNegativeDelay) {
    Waveforms waves;
    waves.time = {0.0, 1.0, 2.0, 3.0};
    waves.voltage["A"] = {0.0, 0.2, 0.8, 1.0};
    waves.voltage["Y"] = {0.0, 0.9, 1.0, 1.0};
    const EdgeTiming edge = measure_edge(waves, "A", true, "Y", true, 1.0, SwitchThresholds{}, "slow");
    EXPECT_LT(edge.delay, 0.0);
}

TEST(SolverEdge, BadThresholdsOrNetsFail) {
    Waveforms waves;
    waves.time = {0.0, 1.0};
    waves.voltage["A"] = {0.0, 1.0};
    waves.voltage["Y"] = {1.0, 0.0};
    SwitchThresholds swapped;
    swapped.slew_low = 0.8;
    swapped.slew_high = 0.2;
    EXPECT_THROW(measure_edge(waves, "A", true, "Y", false, 1.0, swapped, "t"), Error);
    SwitchThresholds outside;
    outside.output = 1.0;
    EXPECT_THROW(measure_edge(waves, "A", true, "Y", false, 1.0, outside, "t"), Error);
    EXPECT_THROW(measure_edge(waves, "A", true, "Z", false, 1.0, SwitchThresholds{}, "t"), Error);
    EXPECT_THROW(measure_edge(waves, "A", true, "Y", false, 0.0, SwitchThresholds{}, "t"), Error);
}

TEST(SolverEdge, LastThresholdInBothOrders) {
    SwitchThresholds usual;
    EXPECT_DOUBLE_EQ(last_threshold(usual, true), 0.8);
    EXPECT_DOUBLE_EQ(last_threshold(usual, false), 0.2);

    SwitchThresholds high_output;
    high_output.output = 0.9;
    EXPECT_DOUBLE_EQ(last_threshold(high_output, true), 0.9);
    EXPECT_DOUBLE_EQ(last_threshold(high_output, false), 0.2);

    SwitchThresholds low_output;
    low_output.output = 0.1;
    EXPECT_DOUBLE_EQ(last_threshold(low_output, true), 0.8);
    EXPECT_DOUBLE_EQ(last_threshold(low_output, false), 0.1);
}

}  // namespace oa
