// ------------------------------------------------------------------
// test_checks_rule.cpp  Error rule, unseen points and side states
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "checks/expression.hpp"
#include "checks/liberty_read.hpp"
#include "checks/unseen.hpp"
#include "common/error.hpp"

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
// Bilinear lookup
// ------------------------------------------------------------------

namespace {

// Corners of every cell differ and the surface is not a plane
ReadTable twisted_table() {
    ReadTable table;
    table.slew = {1.0, 2.0, 4.0};
    table.load = {10.0, 20.0, 50.0};
    table.values = {{1.0, 3.0, 4.0}, {2.0, 7.0, 11.0}, {5.0, 6.0, 17.0}};
    return table;
}

double by_hand(double y00, double y10, double y01, double y11, double ds, double dl) {
    return y00 * (1 - ds) * (1 - dl) + y10 * ds * (1 - dl) + y01 * (1 - ds) * dl + y11 * ds * dl;
}

}  // namespace

TEST(Bilinear, OffGridInBothAxes) {
    ReadTable table = twisted_table();
    EXPECT_NEAR(bilinear(table, 1.25, 12.0), by_hand(1, 2, 3, 7, 0.25, 0.2), 1e-12);
}

TEST(Bilinear, LastIntervalOfBothAxes) {
    ReadTable table = twisted_table();
    EXPECT_NEAR(bilinear(table, 3.0, 41.0), by_hand(7, 6, 11, 17, 0.5, 0.7), 1e-12);
}

TEST(Bilinear, ExtrapolatesFromTheEndIntervals) {
    ReadTable table = twisted_table();
    EXPECT_NEAR(bilinear(table, 5.0, 60.0), by_hand(7, 6, 11, 17, 1.5, 4.0 / 3.0), 1e-12);
    EXPECT_NEAR(bilinear(table, 0.5, 5.0), by_hand(1, 2, 3, 7, -0.5, -0.5), 1e-12);
}

TEST(Bilinear, GridPointsReturnTheirValues) {
    ReadTable table = twisted_table();
    EXPECT_DOUBLE_EQ(bilinear(table, 2.0, 20.0), 7.0);
    EXPECT_DOUBLE_EQ(bilinear(table, 4.0, 50.0), 17.0);
}

TEST(Bilinear, MalformedTableFails) {
    ReadTable table = twisted_table();
    table.load = {10.0};
    EXPECT_THROW(bilinear(table, 1.0, 1.0), Error);
}

// ------------------------------------------------------------------
// Unseen points
// ------------------------------------------------------------------

TEST(UnseenPoints, OffGridWithOneInTheLastIntervals) {
    ReadTable table;
    table.slew = {0.0186e-9, 0.0966e-9, 0.174e-9, 0.3294e-9, 0.6408e-9, 1.263e-9, 2.5074e-9};
    table.load = {0.001e-12, 0.0234e-12, 0.039e-12, 0.0648e-12, 0.108e-12, 0.18e-12, 0.3e-12};
    std::vector<TablePoint> points = unseen_points(table);
    ASSERT_EQ(points.size(), 3u);
    for (const auto& point : points) {
        for (double entry : table.slew) EXPECT_GT(std::abs(point.slew - entry), 1e-3 * entry);
        for (double entry : table.load) EXPECT_GT(std::abs(point.load - entry), 1e-3 * entry);
        EXPECT_GT(point.slew, table.slew.front());
        EXPECT_LT(point.slew, table.slew.back());
        EXPECT_GT(point.load, table.load.front());
        EXPECT_LT(point.load, table.load.back());
    }
    EXPECT_GT(points[2].slew, table.slew[5]);
    EXPECT_GT(points[2].load, table.load[5]);
    EXPECT_NE(points[0].slew, points[1].slew);
    EXPECT_NE(points[0].load, points[1].load);
}

TEST(UnseenPoints, OneIntervalTable) {
    ReadTable table;
    table.slew = {1.0, 2.0};
    table.load = {3.0, 5.0};
    for (const auto& point : unseen_points(table)) {
        EXPECT_GT(point.slew, 1.0);
        EXPECT_LT(point.slew, 2.0);
        EXPECT_GT(point.load, 3.0);
        EXPECT_LT(point.load, 5.0);
    }
}

TEST(UnseenPoints, SingleEntryAxisFails) {
    ReadTable table;
    table.slew = {1.0};
    table.load = {3.0, 5.0};
    EXPECT_THROW(unseen_points(table), Error);
}

// ------------------------------------------------------------------
// Expressions
// ------------------------------------------------------------------

TEST(Expression, OperatorsAndPrecedence) {
    std::map<std::string, bool> values = {{"A", true}, {"B", false}, {"C", true}};
    EXPECT_FALSE(evaluate_expression("!(A|B|C)", values));
    EXPECT_TRUE(evaluate_expression("A&!B", values));
    EXPECT_TRUE(evaluate_expression("A B' C", values));
    EXPECT_TRUE(evaluate_expression("B+A*C", values));
    EXPECT_FALSE(evaluate_expression("A^C", values));
    // xor binds tighter than and: A & (B ^ C)
    EXPECT_TRUE(evaluate_expression("A&B^C", values));
    EXPECT_FALSE(evaluate_expression("(A&B)^(!C)", values));
    EXPECT_TRUE(evaluate_expression("1", values));
    EXPECT_EQ(expression_pins("!(A0&S1)|B"), (std::set<std::string>{"A0", "S1", "B"}));
}

TEST(Expression, GarbledOrUnknownPinFails) {
    std::map<std::string, bool> values = {{"A", true}};
    EXPECT_THROW(evaluate_expression("A&", values), Error);
    EXPECT_THROW(evaluate_expression("(A", values), Error);
    EXPECT_THROW(evaluate_expression("A)", values), Error);
    EXPECT_THROW(evaluate_expression("A&D", values), Error);
    EXPECT_THROW(evaluate_expression("", values), Error);
    EXPECT_THROW(evaluate_expression("A#", values), Error);
}

// ------------------------------------------------------------------
// Side states
// ------------------------------------------------------------------

namespace {

ReadCell logic_cell(const std::string& function, const std::vector<std::string>& inputs) {
    ReadCell cell;
    cell.name = "made_up";
    for (const auto& name : inputs) cell.pins.push_back({name, "input", "", "", 0.0, {}});
    cell.pins.push_back({"Y", "output", function, "", 0.0, {}});
    return cell;
}

ReadTiming arc(const std::string& related, const std::string& sense, const std::string& when = "") {
    ReadTiming timing;
    timing.related_pin = related;
    timing.timing_sense = sense;
    timing.timing_type = "combinational";
    timing.when = when;
    return timing;
}

}  // namespace

TEST(SideStates, NorNeedsTheOtherInputsLow) {
    ReadCell cell = logic_cell("!(A|B|C)", {"A", "B", "C"});
    auto states = sensitising_states(cell, cell.pin("Y"), arc("B", "negative_unate"), true);
    ASSERT_EQ(states.size(), 1u);
    EXPECT_FALSE(states[0].input_rises);
    EXPECT_EQ(states[0].side, (std::map<std::string, bool>{{"A", false}, {"C", false}}));
}

TEST(SideStates, WhenConditionNarrowsTheChoice) {
    ReadCell cell = logic_cell("A^B", {"A", "B"});
    auto both = sensitising_states(cell, cell.pin("Y"), arc("A", "non_unate"), true);
    ASSERT_EQ(both.size(), 2u);
    auto narrowed = sensitising_states(cell, cell.pin("Y"), arc("A", "positive_unate", "!B"), true);
    ASSERT_EQ(narrowed.size(), 1u);
    EXPECT_TRUE(narrowed[0].input_rises);
    EXPECT_FALSE(narrowed[0].side.at("B"));
}

TEST(SideStates, FreeInputsGiveSeveralStates) {
    ReadCell cell = logic_cell("!(A&B|C)", {"A", "B", "C"});
    auto states = sensitising_states(cell, cell.pin("Y"), arc("C", "negative_unate"), false);
    EXPECT_EQ(states.size(), 3u);
}

TEST(SideStates, UnsensitisedArcFails) {
    ReadCell cell = logic_cell("A^B", {"A", "B"});
    EXPECT_THROW(sensitising_states(cell, cell.pin("Y"), arc("A", "positive_unate", "B&!B"), true), Error);
    EXPECT_THROW(sensitising_states(cell, cell.pin("Y"), arc("D", "positive_unate"), true), Error);
}

TEST(SideStates, ThreeStateOffIsNotSensitised) {
    ReadCell cell = logic_cell("A", {"A", "TE_B"});
    cell.pins.back().three_state = "TE_B";
    auto states = sensitising_states(cell, cell.pin("Y"), arc("A", "positive_unate"), true);
    ASSERT_EQ(states.size(), 1u);
    EXPECT_FALSE(states[0].side.at("TE_B"));
}

}  // namespace oa::checks
