// ------------------------------------------------------------------
// test_solver_stimulus.cpp  Input ramps of the benches
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>

#include "common/error.hpp"
#include "solver/stimulus.hpp"

namespace oa {

namespace {

SwitchThresholds fractions(double input, double output, double low, double high) {
    SwitchThresholds thresholds;
    thresholds.input = input;
    thresholds.output = output;
    thresholds.slew_low = low;
    thresholds.slew_high = high;
    return thresholds;
}

}  // namespace

// ------------------------------------------------------------------
// Ramp
// ------------------------------------------------------------------

TEST(StimulusRamp, FullRampIsSlewOverThresholdSpan) {
    EXPECT_NEAR(ramp_time(60e-12, fractions(0.5, 0.5, 0.2, 0.8)), 100e-12, 1e-24);
    EXPECT_NEAR(ramp_time(80e-12, fractions(0.5, 0.5, 0.1, 0.9)), 100e-12, 1e-24);
    EXPECT_NEAR(ramp_time(30e-12, fractions(0.5, 0.5, 0.3, 0.6)), 100e-12, 1e-24);
}

TEST(StimulusRamp, UnorderedThresholdsOrBadSlewFail) {
    EXPECT_THROW(ramp_time(60e-12, fractions(0.5, 0.5, 0.8, 0.2)), Error);
    EXPECT_THROW(ramp_time(60e-12, fractions(0.5, 0.5, 0.5, 0.5)), Error);
    EXPECT_THROW(ramp_time(0.0, SwitchThresholds{}), Error);
    EXPECT_THROW(ramp_time(-1e-12, SwitchThresholds{}), Error);
    EXPECT_THROW(ramp_time(std::nan(""), SwitchThresholds{}), Error);
}

// The ramp passes the slew thresholds exactly `slew` apart, in both directions
TEST(StimulusRamp, SlewThresholdsOneSlewApart) {
    const SwitchThresholds thresholds = fractions(0.5, 0.5, 0.1, 0.9);
    for (bool rises : {true, false}) {
        const Pwl ramp = input_edge(0.4, rises, 80e-12, thresholds);
        ASSERT_EQ(ramp.time.size(), 2u);
        EXPECT_DOUBLE_EQ(ramp.time.back(), 100e-12);
        EXPECT_DOUBLE_EQ(ramp.value.front(), rises ? 0.0 : 0.4);
        EXPECT_DOUBLE_EQ(ramp.value.back(), rises ? 0.4 : 0.0);
        const double slope = (ramp.value.back() - ramp.value.front()) / ramp.time.back();
        const double low = (0.1 * 0.4 - ramp.value.front()) / slope;
        const double high = (0.9 * 0.4 - ramp.value.front()) / slope;
        EXPECT_NEAR(std::abs(high - low), 80e-12, 1e-24);
    }
}

}  // namespace oa

namespace oa {

namespace {

// Made-up edge with unequal steps, in slews from the input threshold
EdgeShape made_shape() {
    return {{-1.2, -0.9, -0.5, 0.0, 0.5, 1.1, 2.4}, {0.0, 0.05, 0.2, 0.5, 0.8, 0.95, 1.0}};
}

// Rising edge sampled every 1 ps: a dip to -10 mV at 10 ps, a climb at
// 2 mV/ps to 0.51 V at 270 ps, a bounce down to 0.46 V at 320 ps and a climb
// at 1 mV/ps to 1 V at 860 ps
std::vector<std::vector<double>> bounced_edge() {
    std::vector<double> time;
    std::vector<double> volts;
    for (int k = 0; k <= 2000; ++k) {
        const double t = k;
        double level = 1.0;
        if (t <= 10) {
            level = -0.001 * t;
        } else if (t <= 270) {
            level = -0.01 + 0.002 * (t - 10);
        } else if (t <= 320) {
            level = 0.51 - 0.001 * (t - 270);
        } else if (t <= 860) {
            level = 0.46 + 0.001 * (t - 320);
        }
        time.push_back(t * 1e-12);
        volts.push_back(level);
    }
    return {time, volts};
}

}  // namespace

// ------------------------------------------------------------------
// Shapes
// ------------------------------------------------------------------

TEST(EdgeShape, RampShapeSpansOneSlewBetweenThresholds) {
    const EdgeShape ramp = ramp_shape(fractions(0.5, 0.5, 0.2, 0.8));
    ASSERT_EQ(ramp.time.size(), 2u);
    EXPECT_NEAR(ramp.time[0], -0.5 / 0.6, 1e-12);
    EXPECT_NEAR(ramp.time[1], 0.5 / 0.6, 1e-12);
    EXPECT_NO_THROW(check_edge_shape(ramp, fractions(0.5, 0.5, 0.2, 0.8), "ramp"));
    EXPECT_NEAR(edge_time(60e-12, fractions(0.5, 0.5, 0.2, 0.8), true), 100e-12, 1e-24);
}

// Off the points on either side of the input threshold and in the last interval
TEST(EdgeShape, TimeOfShareIsLinearBetweenPoints) {
    const EdgeShape shape = made_shape();
    EXPECT_DOUBLE_EQ(shape_time(shape, 0.5), 0.0);
    EXPECT_NEAR(shape_time(shape, 0.125), -0.7, 1e-12);
    EXPECT_NEAR(shape_time(shape, 0.65), 0.25, 1e-12);
    EXPECT_NEAR(shape_time(shape, 0.975), 1.75, 1e-12);
    EXPECT_DOUBLE_EQ(shape_time(shape, 1.0), 2.4);
    EXPECT_THROW(shape_time(shape, 1.01), Error);
    EXPECT_THROW(shape_time(shape, -0.01), Error);
}

TEST(EdgeShape, CheckTakesOnlyNormalisedShapes) {
    const SwitchThresholds thresholds = fractions(0.5, 0.5, 0.2, 0.8);
    EXPECT_NO_THROW(check_edge_shape(made_shape(), thresholds, "made"));

    EdgeShape shifted = made_shape();
    for (double& time : shifted.time) time += 0.01;
    EXPECT_THROW(check_edge_shape(shifted, thresholds, "shifted"), Error);

    EdgeShape stretched = made_shape();
    stretched.time[4] = 0.51;
    EXPECT_THROW(check_edge_shape(stretched, thresholds, "stretched"), Error);

    EdgeShape short_of_rail = made_shape();
    short_of_rail.share.back() = 0.99;
    EXPECT_THROW(check_edge_shape(short_of_rail, thresholds, "short"), Error);

    EdgeShape backwards = made_shape();
    backwards.time[1] = -1.3;
    EXPECT_THROW(check_edge_shape(backwards, thresholds, "backwards"), Error);

    EdgeShape garbled = made_shape();
    garbled.time[2] = std::nan("");
    EXPECT_THROW(check_edge_shape(garbled, thresholds, "garbled"), Error);
    EXPECT_THROW(check_edge_shape(EdgeShape{{0.0}, {0.0}}, thresholds, "one point"), Error);
    EXPECT_THROW(check_edge_shape(EdgeShape{{-1.0, 1.0}, {0.0}}, thresholds, "unpaired"), Error);
}

// The shaped edge passes its slew thresholds one slew apart and its input
// threshold at the shape's time, and a falling edge mirrors it
TEST(EdgeShape, InputEdgeScalesTheShape) {
    SwitchThresholds thresholds = fractions(0.5, 0.5, 0.2, 0.8);
    thresholds.edges = {made_shape(), made_shape()};
    const double slew = 40e-12;
    EXPECT_NEAR(edge_time(slew, thresholds, true), 3.6 * slew, 1e-24);
    for (bool rises : {true, false}) {
        const Pwl edge = input_edge(0.4, rises, slew, thresholds);
        ASSERT_EQ(edge.time.size(), 7u);
        EXPECT_DOUBLE_EQ(edge.time.front(), 0.0);
        EXPECT_DOUBLE_EQ(edge.value.front(), rises ? 0.0 : 0.4);
        EXPECT_DOUBLE_EQ(edge.value.back(), rises ? 0.4 : 0.0);
        EXPECT_NEAR(edge.time[3], 1.2 * slew, 1e-24);
        EXPECT_NEAR(edge.time[4] - edge.time[2], slew, 1e-24);
        EXPECT_NEAR(edge.value[2], rises ? 0.08 : 0.32, 1e-15);
    }
}

// ------------------------------------------------------------------
// Recorded edges
// ------------------------------------------------------------------

TEST(RecordedEdge, ShareTakenWhereTheGreatestFirstReachesIt) {
    const auto edge = bounced_edge();
    const SwitchThresholds thresholds = fractions(0.5, 0.5, 0.2, 0.8);
    const EdgeShape shape = recorded_shape(edge[0], edge[1], 1.0, true, thresholds, "bounced");
    EXPECT_NO_THROW(check_edge_shape(shape, thresholds, "bounced"));

    // 20% at 115 ps, 50% at 265 ps, 60% at 460 ps and 80% at 660 ps: the dip
    // and the bounce move no point
    const double slew = recorded_slew(edge[0], edge[1], 1.0, true, thresholds, "bounced");
    EXPECT_NEAR(slew, 545e-12, 1e-18);
    EXPECT_NEAR(shape_time(shape, 0.2), (115.0 - 265.0) / 545.0, 1e-9);
    EXPECT_NEAR(shape_time(shape, 0.6), (460.0 - 265.0) / 545.0, 1e-9);
    EXPECT_NEAR(shape.time[1], (15.5 - 265.0) / 545.0, 1e-9);
    EXPECT_DOUBLE_EQ(shape.share.front(), 0.0);
    EXPECT_DOUBLE_EQ(shape.share.back(), 1.0);
}

TEST(RecordedEdge, FallingEdgeIsTheMirror) {
    auto edge = bounced_edge();
    std::vector<double> falling;
    for (double volts : edge[1]) falling.push_back(1.0 - volts);
    const SwitchThresholds thresholds = fractions(0.5, 0.5, 0.2, 0.8);
    const EdgeShape rising = recorded_shape(edge[0], edge[1], 1.0, true, thresholds, "rising");
    const EdgeShape mirrored = recorded_shape(edge[0], falling, 1.0, false, thresholds, "falling");
    ASSERT_EQ(rising.time.size(), mirrored.time.size());
    for (std::size_t k = 0; k < rising.time.size(); ++k) EXPECT_NEAR(rising.time[k], mirrored.time[k], 1e-9);
}

TEST(RecordedEdge, ShortOrGarbledRecordFails) {
    const SwitchThresholds thresholds = fractions(0.5, 0.5, 0.2, 0.8);
    auto edge = bounced_edge();

    // Stops just short of the last share, 0.999
    std::vector<double> short_of_rail = edge[1];
    for (double& volts : short_of_rail) volts = std::min(volts, 0.9989);
    EXPECT_THROW(recorded_shape(edge[0], short_of_rail, 1.0, true, thresholds, "short"), Error);
    std::vector<double> just_there = edge[1];
    for (double& volts : just_there) volts = std::min(volts, 0.9991);
    EXPECT_NO_THROW(recorded_shape(edge[0], just_there, 1.0, true, thresholds, "there"));

    // Starts past the first share
    std::vector<double> started = edge[1];
    started[0] = 0.002;
    EXPECT_THROW(recorded_shape(edge[0], started, 1.0, true, thresholds, "started"), Error);

    EXPECT_THROW(recorded_shape({0.0}, {0.0}, 1.0, true, thresholds, "one point"), Error);
    EXPECT_THROW(recorded_shape(edge[0], {0.0, 1.0}, 1.0, true, thresholds, "unpaired"), Error);
    EXPECT_THROW(recorded_shape(edge[0], edge[1], 0.0, true, thresholds, "no supply"), Error);
}

}  // namespace oa
