// ------------------------------------------------------------------
// test_flow.cpp  Timing groups, edges and slowest side state
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "flow/characterise.hpp"
#include "liberty/header.hpp"

namespace oa {

namespace {

CellLogic kit_logic(const std::string& name) {
    return analyse(read_spice_cell(kit::stdcell_spice(), name));
}

TimingTable transition_table(double last) {
    return TimingTable{{0.1, 0.2}, {0.01, 0.3}, {{0.05, last - 0.1}, {0.06, last}}};
}

}  // namespace

TEST(FlowGroups, Nor3HasOneGroupPerInputWithoutWhen) {
    auto groups = plan_groups(kit_logic("sg13g2_nor3_2"));
    ASSERT_EQ(groups.size(), 3u);
    for (const auto& group : groups) {
        EXPECT_EQ(group.output, "Y");
        EXPECT_TRUE(group.when.empty());
        EXPECT_EQ(group.sense, Sense::NegativeUnate);
        ASSERT_EQ(group.side_states.size(), 1u);
        for (const auto& [pin, level] : group.side_states.front().first) EXPECT_FALSE(level);
    }
}

TEST(FlowGroups, SeveralConditionsAddDefaultGroup) {
    auto groups = plan_groups(kit_logic("sg13g2_xnor2_1"));
    int with_when = 0;
    int without_when = 0;
    for (const auto& group : groups) {
        if (group.related_pin != "A") continue;
        (group.when.empty() ? without_when : with_when)++;
        if (group.when.empty()) {
            EXPECT_EQ(group.sense, Sense::NonUnate);
            EXPECT_EQ(group.side_states.size(), 2u);
        }
    }
    EXPECT_EQ(with_when, 2);
    EXPECT_EQ(without_when, 1);
}

TEST(FlowEdges, InputEdgeFollowsSense) {
    EXPECT_TRUE(input_rises_for(Sense::PositiveUnate, true));
    EXPECT_FALSE(input_rises_for(Sense::PositiveUnate, false));
    EXPECT_FALSE(input_rises_for(Sense::NegativeUnate, true));
    EXPECT_TRUE(input_rises_for(Sense::NegativeUnate, false));
    EXPECT_THROW(input_rises_for(Sense::NonUnate, true), Error);
}

TEST(FlowEdges, SlowestKeepsItsOwnTransitionInBothOrders) {
    EdgeValue fast{1.0e-10, 5.0e-11};
    EdgeValue slow{1.2e-10, 3.0e-11};
    EdgeValue first = slowest({fast, slow});
    EdgeValue second = slowest({slow, fast});
    EXPECT_DOUBLE_EQ(first.delay, 1.2e-10);
    EXPECT_DOUBLE_EQ(first.transition, 3.0e-11);
    EXPECT_DOUBLE_EQ(second.delay, 1.2e-10);
    EXPECT_DOUBLE_EQ(second.transition, 3.0e-11);
    EXPECT_THROW(slowest({}), Error);
}

TEST(FlowSlewCover, LargestTransitionInBothOrders) {
    CellData one{"one", 1.0, {}};
    PinData pin{"Y", "output", 0, 0, 0, "!A", "", 0.3, {}};
    TimingGroup group;
    group.rise_transition = transition_table(2.0);
    group.fall_transition = transition_table(2.6);
    pin.timing.push_back(group);
    one.pins.push_back(pin);
    EXPECT_DOUBLE_EQ(largest_transition_at_largest_load({one}), 2.6);
    std::swap(one.pins[0].timing[0].rise_transition, one.pins[0].timing[0].fall_transition);
    EXPECT_DOUBLE_EQ(largest_transition_at_largest_load({one}), 2.6);
}

TEST(FlowSlewCover, NoTransitionTableFails) {
    CellData empty{"empty", 1.0, {}};
    EXPECT_THROW(largest_transition_at_largest_load({empty}), Error);
}

}  // namespace oa
