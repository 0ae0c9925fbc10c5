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
        const Pwl ramp = input_ramp(0.4, rises, 80e-12, thresholds);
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
