// ------------------------------------------------------------------
// test_checks_rule.cpp  Error rule, point references, points and states
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "checks/unseen.hpp"
#include "common/error.hpp"
#include "liberty/table.hpp"

namespace oa::checks {

// ------------------------------------------------------------------
// Error rule
// ------------------------------------------------------------------

TEST(UnseenRule, JustPastFivePercent) {
    EXPECT_TRUE(judge_point(104.99e-12, 100e-12).pass);
    EXPECT_FALSE(judge_point(105.01e-12, 100e-12).pass);
    EXPECT_TRUE(judge_point(95.01e-12, 100e-12).pass);
    EXPECT_FALSE(judge_point(94.99e-12, 100e-12).pass);
}

TEST(UnseenRule, JustPastTwoPicoseconds) {
    EXPECT_TRUE(judge_point(11.99e-12, 10e-12).pass);
    EXPECT_FALSE(judge_point(12.01e-12, 10e-12).pass);
    EXPECT_TRUE(judge_point(8.01e-12, 10e-12).pass);
    EXPECT_FALSE(judge_point(7.99e-12, 10e-12).pass);
    EXPECT_DOUBLE_EQ(judge_point(10e-12, 10e-12).allowed, 2e-12);
}

TEST(UnseenRule, NegativeDelayUsesItsMagnitude) {
    EXPECT_DOUBLE_EQ(judge_point(-95e-12, -100e-12).allowed, 5e-12);
    EXPECT_FALSE(judge_point(-94.99e-12, -100e-12).pass);
}

TEST(UnseenRule, NonFiniteValueFails) {
    EXPECT_THROW(judge_point(std::numeric_limits<double>::quiet_NaN(), 1e-12), Error);
    EXPECT_THROW(judge_point(1e-12, std::numeric_limits<double>::infinity()), Error);
}

TEST(UnseenRule, WorstPickedInBothOrders) {
    // The larger absolute error is the smaller share of its allowance here
    PointError small = judge_point(1000e-12 * 1.04, 1000e-12);   // 40 ps of 50 ps
    PointError large = judge_point(13e-12, 10e-12);              // 3 ps of 2 ps
    EXPECT_EQ(worst_point({small, large}), 1u);
    EXPECT_EQ(worst_point({large, small}), 0u);

    PointError lower = judge_point(101e-12, 100e-12);
    PointError higher = judge_point(103e-12, 100e-12);
    EXPECT_EQ(worst_point({lower, higher}), 1u);
    EXPECT_EQ(worst_point({higher, lower}), 0u);
}

TEST(UnseenRule, WorstOfNothingFails) {
    EXPECT_THROW(worst_point({}), Error);
}

// ------------------------------------------------------------------
// Reference of one table point
// ------------------------------------------------------------------

namespace {

std::optional<ArcTiming> timing(double delay_ps, double transition_ps) {
    return ArcTiming{delay_ps * 1e-12, transition_ps * 1e-12, true};
}

// sg13g2_xnor2_1 A to Y at tt_1p20V_25C, 174 ps slew and 10 fF
const std::optional<ArcTiming> kXnorB1 = timing(155.2, 56.3);
const std::optional<ArcTiming> kXnorB0 = timing(161.9, 119.6);

const std::vector<StateTimings> kXnorOrders = {{kXnorB1, kXnorB0}, {kXnorB0, kXnorB1}};

// Transition table over one interval of slew, flat in load
TimingTable slew_table(double first, double last) {
    return TimingTable{{0.1e-9, 0.3e-9}, {1e-15, 10e-15}, {{first, first}, {last, last}}};
}

}  // namespace

TEST(UnseenReference, DefaultBuiltFromFasterConditionFails) {
    for (const auto& states : kXnorOrders) {
        const PointComparison faster = compare_point(155.2e-12, 56.3e-12, states, true);
        EXPECT_TRUE(faster.delay.pass);
        EXPECT_FALSE(faster.transition.pass);
        EXPECT_DOUBLE_EQ(faster.delay.spice, 161.9e-12);
        EXPECT_DOUBLE_EQ(faster.transition.spice, 119.6e-12);

        const PointComparison right = compare_point(161.9e-12, 119.6e-12, states, true);
        EXPECT_TRUE(right.delay.pass);
        EXPECT_TRUE(right.transition.pass);
        EXPECT_EQ(right.delay_state, right.transition_state);
        EXPECT_DOUBLE_EQ(states[right.transition_state]->transition, 119.6e-12);
    }
}

// State 0 is the slower throughout. Its transition is the larger below the
// middle of the slew interval and state 1's above it, and the default table
// holds the larger at both ends.
TEST(UnseenReference, TransitionsCrossingInsideOneIntervalInBothOrders) {
    const TimingTable delay = slew_table(120e-12, 120e-12);
    const TimingTable transition = slew_table(104e-12, 104e-12);
    auto states_at = [](double share, bool swapped) {
        const std::optional<ArcTiming> slower = timing(120.0, 104.0 - 8.0 * share);
        const std::optional<ArcTiming> faster = timing(100.0, 96.0 + 8.0 * share);
        return swapped ? StateTimings{faster, slower} : StateTimings{slower, faster};
    };
    for (bool swapped : {false, true}) {
        const size_t slower = swapped ? 1 : 0;
        for (double share : {0.25, 0.75}) {
            const double slew = 0.1e-9 + share * 0.2e-9;
            const StateTimings states = states_at(share, swapped);
            const double library_delay = table_value(delay, slew, 5e-15);
            const double library_transition = table_value(transition, slew, 5e-15);

            const PointComparison whole = compare_point(library_delay, library_transition, states, true);
            EXPECT_EQ(whole.delay_state, slower);
            EXPECT_EQ(whole.transition_state, share < 0.5 ? slower : 1 - slower);
            EXPECT_NEAR(whole.transition.spice, 102e-12, 1e-18);
            EXPECT_TRUE(whole.delay.pass);
            EXPECT_TRUE(whole.transition.pass);

            // A group with when takes the slower state's own 98 ps above the middle
            const PointComparison conditioned = compare_point(library_delay, library_transition, states, false);
            EXPECT_EQ(conditioned.transition_state, slower);
            EXPECT_EQ(conditioned.transition.pass, share < 0.5);
        }
    }
}

TEST(UnseenReference, DefaultJustPastFivePercentOnEachSide) {
    // 5% of 161.9 ps is 8.095 ps, of 119.6 ps 5.98 ps
    for (const auto& states : kXnorOrders) {
        for (double sign : {1.0, -1.0}) {
            EXPECT_TRUE(compare_point((161.9 + sign * 8.09) * 1e-12, 119.6e-12, states, true).delay.pass);
            EXPECT_FALSE(compare_point((161.9 + sign * 8.10) * 1e-12, 119.6e-12, states, true).delay.pass);
            EXPECT_TRUE(compare_point(161.9e-12, (119.6 + sign * 5.97) * 1e-12, states, true).transition.pass);
            EXPECT_FALSE(compare_point(161.9e-12, (119.6 + sign * 5.99) * 1e-12, states, true).transition.pass);
        }
    }
}

TEST(UnseenReference, DefaultJustPastTwoPicosecondsOnEachSide) {
    // Slowest delay 25 ps from one state, largest transition 30 ps from the other
    const std::optional<ArcTiming> slow = timing(25.0, 12.0);
    const std::optional<ArcTiming> soft = timing(20.0, 30.0);
    for (const StateTimings& states : {StateTimings{slow, soft}, StateTimings{soft, slow}}) {
        for (double sign : {1.0, -1.0}) {
            EXPECT_TRUE(compare_point((25.0 + sign * 1.99) * 1e-12, 30e-12, states, true).delay.pass);
            EXPECT_FALSE(compare_point((25.0 + sign * 2.01) * 1e-12, 30e-12, states, true).delay.pass);
            EXPECT_TRUE(compare_point(25e-12, (30.0 + sign * 1.99) * 1e-12, states, true).transition.pass);
            EXPECT_FALSE(compare_point(25e-12, (30.0 + sign * 2.01) * 1e-12, states, true).transition.pass);
        }
        EXPECT_DOUBLE_EQ(compare_point(25e-12, 30e-12, states, true).transition.allowed, 2e-12);
    }
}

TEST(UnseenReference, WhenGroupKeepsSlowestStatesTransition) {
    const std::optional<ArcTiming> slow = timing(161.9, 56.3);
    const std::optional<ArcTiming> soft = timing(155.2, 119.6);
    for (const StateTimings& states : {StateTimings{slow, soft}, StateTimings{soft, slow}}) {
        EXPECT_TRUE(compare_point(161.9e-12, 56.3e-12, states, false).transition.pass);
        EXPECT_FALSE(compare_point(161.9e-12, 119.6e-12, states, false).transition.pass);
        EXPECT_FALSE(compare_point(161.9e-12, 56.3e-12, states, true).transition.pass);
        EXPECT_TRUE(compare_point(161.9e-12, 119.6e-12, states, true).transition.pass);
    }
}

TEST(UnseenReference, StateWithoutResultFails) {
    for (bool default_group : {true, false}) {
        EXPECT_THROW(compare_point(161.9e-12, 119.6e-12, {kXnorB1, std::nullopt}, default_group), Error);
        EXPECT_THROW(compare_point(161.9e-12, 119.6e-12, {std::nullopt, kXnorB0}, default_group), Error);
        EXPECT_THROW(compare_point(161.9e-12, 119.6e-12, {}, default_group), Error);
    }
    const std::optional<ArcTiming> garbled = timing(std::numeric_limits<double>::quiet_NaN(), 119.6);
    EXPECT_THROW(compare_point(161.9e-12, 119.6e-12, {kXnorB1, garbled}, true), Error);
}

// ------------------------------------------------------------------
// Unseen points
// ------------------------------------------------------------------

TEST(UnseenPoints, OffGridWithOneInTheLastIntervals) {
    TimingTable table;
    table.index_1 = {0.0186e-9, 0.0966e-9, 0.174e-9, 0.3294e-9, 0.6408e-9, 1.263e-9, 2.5074e-9};
    table.index_2 = {0.001e-12, 0.0234e-12, 0.039e-12, 0.0648e-12, 0.108e-12, 0.18e-12, 0.3e-12};
    const auto& slews = table.index_1;
    const auto& loads = table.index_2;
    std::vector<TablePoint> points = unseen_points(table);
    ASSERT_EQ(points.size(), 3u);
    for (const auto& point : points) {
        for (double entry : slews) EXPECT_GT(std::abs(point.slew - entry), 1e-3 * entry);
        for (double entry : loads) EXPECT_GT(std::abs(point.load - entry), 1e-3 * entry);
        EXPECT_GT(point.slew, slews.front());
        EXPECT_LT(point.slew, slews.back());
        EXPECT_GT(point.load, loads.front());
        EXPECT_LT(point.load, loads.back());
    }
    EXPECT_GT(points[2].slew, slews[5]);
    EXPECT_GT(points[2].load, loads[5]);
    EXPECT_NE(points[0].slew, points[1].slew);
    EXPECT_NE(points[0].load, points[1].load);
}

TEST(UnseenPoints, OneIntervalTable) {
    TimingTable table;
    table.index_1 = {1.0, 2.0};
    table.index_2 = {3.0, 5.0};
    for (const auto& point : unseen_points(table)) {
        EXPECT_GT(point.slew, 1.0);
        EXPECT_LT(point.slew, 2.0);
        EXPECT_GT(point.load, 3.0);
        EXPECT_LT(point.load, 5.0);
    }
}

TEST(UnseenPoints, SingleEntryAxisFails) {
    TimingTable table;
    table.index_1 = {1.0};
    table.index_2 = {3.0, 5.0};
    EXPECT_THROW(unseen_points(table), Error);
}

// ------------------------------------------------------------------
// Side states
// ------------------------------------------------------------------

namespace {

CellData logic_cell(const std::string& function, const std::vector<std::string>& inputs) {
    CellData cell;
    cell.name = "made_up";
    for (const auto& name : inputs) {
        PinData pin;
        pin.name      = name;
        pin.direction = "input";
        cell.pins.push_back(pin);
    }
    PinData output;
    output.name      = "Y";
    output.direction = "output";
    output.function  = function;
    cell.pins.push_back(output);
    return cell;
}

TimingGroup arc(const std::string& related, const std::string& sense, const std::string& when = "") {
    TimingGroup timing;
    timing.related_pin = related;
    timing.timing_sense = sense;
    timing.timing_type = "combinational";
    timing.when = when;
    return timing;
}

}  // namespace

TEST(SideStates, NorNeedsTheOtherInputsLow) {
    CellData cell = logic_cell("!(A|B|C)", {"A", "B", "C"});
    auto states = sensitising_states(cell, find_pin(cell, "Y"), arc("B", "negative_unate"), true);
    ASSERT_EQ(states.size(), 1u);
    EXPECT_FALSE(states[0].input_rises);
    EXPECT_EQ(states[0].side, (std::map<std::string, bool>{{"A", false}, {"C", false}}));
}

TEST(SideStates, WhenConditionNarrowsTheChoice) {
    CellData cell = logic_cell("A^B", {"A", "B"});
    auto both = sensitising_states(cell, find_pin(cell, "Y"), arc("A", "non_unate"), true);
    ASSERT_EQ(both.size(), 2u);
    auto narrowed = sensitising_states(cell, find_pin(cell, "Y"), arc("A", "positive_unate", "!B"), true);
    ASSERT_EQ(narrowed.size(), 1u);
    EXPECT_TRUE(narrowed[0].input_rises);
    EXPECT_FALSE(narrowed[0].side.at("B"));
}

TEST(SideStates, FreeInputsGiveSeveralStates) {
    CellData cell = logic_cell("!(A&B|C)", {"A", "B", "C"});
    auto states = sensitising_states(cell, find_pin(cell, "Y"), arc("C", "negative_unate"), false);
    EXPECT_EQ(states.size(), 3u);
}

TEST(SideStates, UnsensitisedArcFails) {
    CellData cell = logic_cell("A^B", {"A", "B"});
    EXPECT_THROW(sensitising_states(cell, find_pin(cell, "Y"), arc("A", "positive_unate", "B&!B"), true), Error);
    EXPECT_THROW(sensitising_states(cell, find_pin(cell, "Y"), arc("D", "positive_unate"), true), Error);
}

TEST(SideStates, ThreeStateOffIsNotSensitised) {
    CellData cell = logic_cell("A", {"A", "TE_B"});
    cell.pins.back().three_state = "TE_B";
    auto states = sensitising_states(cell, find_pin(cell, "Y"), arc("A", "positive_unate"), true);
    ASSERT_EQ(states.size(), 1u);
    EXPECT_FALSE(states[0].side.at("TE_B"));
}

}  // namespace oa::checks
