// ------------------------------------------------------------------
// test_flow.cpp  Timing groups, edges and side-state rules
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include "test_grid_evaluator.hpp"
#include "test_paths.hpp"

#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include <sys/stat.h>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "flow/benchmark.hpp"
#include "flow/characterise.hpp"
#include "liberty/grid.hpp"
#include "liberty/header.hpp"
#include "test_liberty_text.hpp"

namespace oa {

namespace fs = std::filesystem;

namespace {

CellLogic kit_logic(const std::string& name) {
    return analyse(read_spice_cell(kit::stdcell_spice(), name));
}

TimingTable transition_table(double last) {
    return TimingTable{{0.1, 0.2}, {0.01, 0.3}, {{0.05, last - 0.1}, {0.06, last}}};
}

// ------------------------------------------------------------------
// Pending rows and refined groups
// ------------------------------------------------------------------

BuildPlan plan_with(const std::string& rows) {
    std::string path = scratch_path("pending");
    std::ofstream(path) << "# arc rows of the test\n" << rows;
    return build_plan("signoff/ci.limits.toml", path);
}

GroupPlan nor3_group() { return plan_groups(kit_logic("sg13g2_nor3_2")).front(); }

const std::string nor3_key = "sg13g2_nor3_2/tt_1p20V_25C/A/Y";

// Delay and transition of a gate in ns, linear so that every grid converges
GridValues linear_gate(double slew, double load) {
    double delay = 0.02 + 0.3 * slew + 2.5 * load;
    double transition = 0.015 + 0.1 * slew + 4.0 * load;
    return {delay, delay, transition, transition};
}

// The rise delay steps by 0.2 ns across a slew of 0.3 ns, which no point
// limit can resolve
GridValues stepped_gate(double slew, double load) {
    GridValues values = linear_gate(slew, load);
    if (slew > 0.3) values[0] += 0.2;
    return values;
}

const std::vector<double> slews = {0.01, 1.0};
const std::vector<double> loads = {0.001, 0.1};

// ------------------------------------------------------------------
// Staged libraries
// ------------------------------------------------------------------

const LibertyHeader& kit_header() {
    static const LibertyHeader header = read_liberty_header(kit::typical_liberty());
    return header;
}

Corner corner(const std::string& name) {
    return find_corner(read_limits(kit::source_dir() / "signoff" / "ci.limits.toml"), name);
}

std::vector<CellData> made_inverter() {
    const auto& delay = kit_header().delay_template;
    TimingTable table{delay.index_1, delay.index_2, {}};
    for (double slew : delay.index_1) {
        std::vector<double> row;
        for (double load : delay.index_2) row.push_back(0.02 + 0.3 * slew + 2.5 * load);
        table.values.push_back(row);
    }
    TimingGroup group;
    group.related_pin = "A";
    group.timing_sense = "negative_unate";
    group.timing_type = "combinational";
    group.cell_rise = group.cell_fall = group.rise_transition = group.fall_transition = table;

    CellData cell{"made_inverter", 5.4432, {}};
    cell.pins.push_back({"A", "input", 0.002, 0.002, 0.002, "", "", 0.0, {}});
    cell.pins.push_back({"Y", "output", 0.0, 0.0, 0.0, "!A", "", 0.3, {group}});
    return {cell};
}

std::string file_text(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// A previous library with its own bytes and an mtime an hour back
fs::path previous_library(const fs::path& folder, const std::string& corner_name) {
    fs::path path = folder / ("operandarcs_sg13g2_" + corner_name + ".lib");
    std::ofstream(path) << "/* previous library of " << corner_name << " */\n";
    fs::last_write_time(path, fs::last_write_time(path) - std::chrono::hours(1));
    return path;
}

// sta stand-in that fails the way a reader rejecting the library does
std::string failing_sta(const fs::path& folder) {
    fs::create_directories(folder);
    fs::path script = folder / "sta";
    std::ofstream(script) << "#!/bin/sh\necho \"Error: stand-in reader\"\nexit 1\n";
    fs::permissions(script, fs::perms::owner_all | fs::perms::group_read | fs::perms::group_exec |
                                fs::perms::others_read | fs::perms::others_exec);
    return script.string();
}

std::vector<std::string> folder_files(const fs::path& folder) {
    std::vector<std::string> names;
    for (const auto& entry : fs::directory_iterator(folder)) names.push_back(entry.path().filename().string());
    std::sort(names.begin(), names.end());
    return names;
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

// ------------------------------------------------------------------
// Three-state groups
// ------------------------------------------------------------------

GroupPlan ebufn_group(TimingType type) {
    for (const auto& group : plan_groups(kit_logic("sg13g2_ebufn_2"))) {
        if (group.type == type) return group;
    }
    throw Error("sg13g2_ebufn_2 has no " + liberty_name(type) + " group");
}

TEST(FlowThreeState, EnablingLevelOfActiveLowEnable) {
    const GroupPlan enable = ebufn_group(TimingType::ThreeStateEnable);
    const GroupPlan disable = ebufn_group(TimingType::ThreeStateDisable);
    EXPECT_EQ(enable.sense, Sense::NegativeUnate);
    EXPECT_EQ(disable.sense, Sense::PositiveUnate);
    EXPECT_FALSE(enabling_level(enable));
    EXPECT_FALSE(enabling_level(disable));

    GroupPlan active_high = enable;
    active_high.sense = Sense::PositiveUnate;
    EXPECT_TRUE(enabling_level(active_high));
    EXPECT_THROW(enabling_level(ebufn_group(TimingType::Combinational)), Error);
}

TEST(FlowThreeState, TableStatesFollowDataLevel) {
    const CellLogic logic = kit_logic("sg13g2_ebufn_2");
    auto data_of = [&](TimingType type, bool output_rises) {
        auto states = table_states(logic, ebufn_group(type), output_rises);
        EXPECT_EQ(states.size(), 1u);
        return states.front().first.at("A");
    };
    // Enable: Z to 1 from A high; disable: cell_rise leaves 0, so A low
    EXPECT_TRUE(data_of(TimingType::ThreeStateEnable, true));
    EXPECT_FALSE(data_of(TimingType::ThreeStateEnable, false));
    EXPECT_FALSE(data_of(TimingType::ThreeStateDisable, true));
    EXPECT_TRUE(data_of(TimingType::ThreeStateDisable, false));

    GroupPlan empty = ebufn_group(TimingType::ThreeStateDisable);
    empty.side_states.clear();
    EXPECT_THROW(table_states(logic, empty, true), Error);
}

TEST(FlowThreeState, EnableGatedTransistorOfEachEdge) {
    const CellLogic logic = kit_logic("sg13g2_ebufn_2");
    EXPECT_EQ(enable_gated_transistor(logic, "TE_B", "Z", {{"A", true}}, false), "XP2");
    EXPECT_EQ(enable_gated_transistor(logic, "TE_B", "Z", {{"A", false}}, false), "XN3");

    // TE_B high drives nothing, and a combinational cell never goes to Z
    EXPECT_THROW(enable_gated_transistor(logic, "TE_B", "Z", {{"A", true}}, true), Error);
    EXPECT_THROW(enable_gated_transistor(kit_logic("sg13g2_inv_1"), "A", "Y", {}, true), Error);
    EXPECT_THROW(enable_gated_transistor(logic, "TE_B", "Y", {{"A", true}}, false), Error);
}

TEST(FlowThreeState, DriverOffStateHoldsEnableAtDisablingLevel) {
    const Assignment side = driver_off_state(kit_logic("sg13g2_ebufn_2"), "Z");
    ASSERT_EQ(side.size(), 2u);
    EXPECT_TRUE(side.at("TE_B"));
    EXPECT_FALSE(side.at("A"));
    EXPECT_THROW(driver_off_state(kit_logic("sg13g2_inv_1"), "Y"), Error);
}

TEST(FlowThreeState, PinCapacitanceAddsToEachEdgeInBothOrders) {
    TimingGroup group;
    const TimingTable table{{0.1, 0.2}, {0.001, 0.3}, {{1.0, 2.0}, {3.0, 4.0}}};
    group.cell_rise = table;
    group.rise_transition = table;
    group.cell_fall = table;
    group.fall_transition = table;
    for (auto [rise, fall] : {std::pair{0.0045, 0.0074}, std::pair{0.0074, 0.0045}}) {
        TimingGroup shifted = group;
        add_pin_capacitance(shifted, rise, fall);
        EXPECT_DOUBLE_EQ(shifted.cell_rise->index_2[0], 0.001 + rise);
        EXPECT_DOUBLE_EQ(shifted.rise_transition->index_2[1], 0.3 + rise);
        EXPECT_DOUBLE_EQ(shifted.cell_fall->index_2[0], 0.001 + fall);
        EXPECT_DOUBLE_EQ(shifted.fall_transition->index_2[1], 0.3 + fall);
        EXPECT_EQ(shifted.cell_rise->index_1, table.index_1);
        EXPECT_EQ(shifted.cell_rise->values, table.values);
    }
    EXPECT_THROW(add_pin_capacitance(group, 0.0, 0.0074), Error);
    EXPECT_THROW(add_pin_capacitance(group, 0.0045, -1e-3), Error);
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

// sg13g2_xnor2_1 A to Y rise at 174 ps and 10 fF: B=0 is the slower and has
// the larger transition, so a second pair swaps which state gives which
TEST(FlowEdges, DefaultTakesSlowestDelayAndLargestTransitionInBothOrders) {
    const EdgeValue fast{155.2e-12, 56.3e-12};
    const EdgeValue slow{161.9e-12, 119.6e-12};
    for (const auto& candidates : {std::vector<EdgeValue>{fast, slow}, std::vector<EdgeValue>{slow, fast}}) {
        const EdgeValue value = slowest_and_largest(candidates);
        EXPECT_DOUBLE_EQ(value.delay, 161.9e-12);
        EXPECT_DOUBLE_EQ(value.transition, 119.6e-12);
    }

    const EdgeValue slow_sharp{1.2e-10, 3.0e-11};
    const EdgeValue fast_soft{1.0e-10, 5.0e-11};
    for (const auto& candidates :
         {std::vector<EdgeValue>{fast_soft, slow_sharp}, std::vector<EdgeValue>{slow_sharp, fast_soft}}) {
        const EdgeValue value = slowest_and_largest(candidates);
        EXPECT_DOUBLE_EQ(value.delay, 1.2e-10);
        EXPECT_DOUBLE_EQ(value.transition, 5.0e-11);
    }
    EXPECT_THROW(slowest_and_largest({}), Error);
}

TEST(FlowEdges, GroupRuleFollowsWhen) {
    const EdgeValue fast{155.2e-12, 56.3e-12};
    const EdgeValue slow{161.9e-12, 60.0e-12};
    const EdgeValue soft{150.0e-12, 119.6e-12};
    int defaults = 0;
    for (const auto& group : plan_groups(kit_logic("sg13g2_xnor2_1"))) {
        const EdgeValue value = group_edge(group, {fast, soft, slow});
        EXPECT_DOUBLE_EQ(value.delay, 161.9e-12);
        EXPECT_DOUBLE_EQ(value.transition, group.when.empty() ? 119.6e-12 : 60.0e-12) << group.when;
        defaults += group.when.empty();
    }
    EXPECT_EQ(defaults, 2);
}

// ------------------------------------------------------------------
// Merged side states
// ------------------------------------------------------------------

// Two merged states at four corners on two edges, whose delays stand in the
// same ratio at every point, or the same delays at every point
std::vector<std::vector<std::vector<EdgeValue>>> two_states(double first, double second, bool scaled = true) {
    std::vector<std::vector<std::vector<EdgeValue>>> values(2);
    for (auto& edge : values) {
        for (int corner = 0; corner < 4; ++corner) {
            const double scale = scaled ? 1.0 + corner : 1.0;
            edge.push_back({{first * scale, 50e-12 * scale}, {second * scale, 50e-12 * scale}});
        }
    }
    return values;
}

TEST(FlowMergedStates, JustInsideATenthOfTheBoundKeepsTheSlowest) {
    // 0.5% of 100 ps is 0.5 ps, above the 0.2 ps floor
    EXPECT_EQ(merged_states_kept(two_states(100e-12, 100.49e-12)), std::vector<std::size_t>{1});
    EXPECT_EQ(merged_states_kept(two_states(100.49e-12, 100e-12)), std::vector<std::size_t>{0});
}

TEST(FlowMergedStates, JustOutsideATenthOfTheBoundKeepsAll) {
    const std::vector<std::size_t> both{0, 1};
    EXPECT_EQ(merged_states_kept(two_states(100e-12, 100.51e-12)), both);
    EXPECT_EQ(merged_states_kept(two_states(100.51e-12, 100e-12)), both);

    // Small delays: the floor of 0.2 ps
    EXPECT_EQ(merged_states_kept(two_states(10e-12, 10.19e-12, false)), std::vector<std::size_t>{1});
    EXPECT_EQ(merged_states_kept(two_states(10.19e-12, 10e-12, false)), std::vector<std::size_t>{0});
    EXPECT_EQ(merged_states_kept(two_states(10e-12, 10.21e-12, false)), both);
    EXPECT_EQ(merged_states_kept(two_states(10.21e-12, 10e-12, false)), both);
}

TEST(FlowMergedStates, TransitionAndOneEdgeCount) {
    auto values = two_states(100e-12, 100.1e-12);
    values[1][3][0].transition *= 1.006;
    EXPECT_EQ(merged_states_kept(values), (std::vector<std::size_t>{0, 1}));
    values = two_states(100e-12, 100.1e-12);
    values[0][2][1].delay *= 1.01;
    EXPECT_EQ(merged_states_kept(values), (std::vector<std::size_t>{0, 1}));
}

TEST(FlowMergedStates, OneStateIsKept) {
    std::vector<std::vector<std::vector<EdgeValue>>> values(2);
    for (auto& edge : values) edge.assign(4, {{80e-12, 40e-12}});
    EXPECT_EQ(merged_states_kept(values), std::vector<std::size_t>{0});
}

TEST(FlowMergedStates, MissingOrGarbledResultFails) {
    auto values = two_states(100e-12, 100.1e-12);
    values[1][2].pop_back();
    EXPECT_THROW(merged_states_kept(values), Error);
    values = two_states(100e-12, 100.1e-12);
    values[0][1][1].delay = std::nan("");
    EXPECT_THROW(merged_states_kept(values), Error);
    values = two_states(100e-12, 100.1e-12);
    values[1].clear();
    EXPECT_THROW(merged_states_kept(values), Error);
    EXPECT_THROW(merged_states_kept({}), Error);
}

TEST(FlowMergedStates, DefaultGroupKnowsEachStatesCondition) {
    for (const auto& group : plan_groups(kit_logic("sg13g2_xnor2_1"))) {
        ASSERT_EQ(group.conditions.size(), group.side_states.size());
        if (!group.when.empty()) {
            for (int condition : group.conditions) EXPECT_EQ(condition, 0);
        } else {
            EXPECT_EQ(std::set<int>(group.conditions.begin(), group.conditions.end()), (std::set<int>{0, 1}));
        }
    }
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

// ------------------------------------------------------------------
// Open intervals and pending arc rows
// ------------------------------------------------------------------

TEST(FlowArcRows, ConvergedGroupKeepsItsTables) {
    RefinedGrid grid = refine_grid(slews, loads, serial(linear_gate));
    GroupOutcome outcome = judge_group(nor3_group(), nor3_key, grid, plan_with(""));
    ASSERT_TRUE(outcome.timing.has_value());
    EXPECT_EQ(outcome.timing->related_pin, "A");
    EXPECT_EQ(outcome.timing->timing_sense, "negative_unate");
    EXPECT_EQ(outcome.timing->cell_rise->values, grid.values[0]);
    EXPECT_EQ(outcome.timing->fall_transition->values, grid.values[3]);
    EXPECT_TRUE(outcome.open.empty());
    EXPECT_FALSE(outcome.listed);
}

TEST(FlowArcRows, UnconvergedGroupIsLeftOut) {
    RefinedGrid grid = refine_grid(slews, loads, serial(stepped_gate));
    ASSERT_FALSE(grid.open.empty());

    GroupOutcome unlisted = judge_group(nor3_group(), nor3_key, grid, plan_with(""));
    EXPECT_FALSE(unlisted.timing.has_value());
    EXPECT_FALSE(unlisted.listed);
    EXPECT_EQ(unlisted.miss.rfind("misses by ", 0), 0u) << unlisted.miss;
    EXPECT_NE(unlisted.miss.find(" ps) at slew "), std::string::npos) << unlisted.miss;

    GroupOutcome listed = judge_group(nor3_group(), nor3_key, grid,
                                      plan_with("arc:" + nor3_key + "   " + unlisted.miss + "\n"));
    EXPECT_FALSE(listed.timing.has_value());
    EXPECT_TRUE(listed.listed);
    EXPECT_EQ(listed.miss, unlisted.miss);
}

TEST(FlowArcRows, OpenWithinBoundKeepsGroupWithItsFigure) {
    // The grid misses the rise delay by 3 ps (3.1%) at the slew midpoint,
    // open against half the bound and within the bound
    GridLimits full;
    full.max_points = 2;
    auto bowed = serial([](double slew, double load) {
        GridValues values = linear_gate(slew, load);
        values[0] = 0.1 - 0.003 * (slew - 0.01) * (1.0 - slew) / (0.495 * 0.495);
        return values;
    });
    RefinedGrid grid = refine_grid(slews, loads, bowed, full);
    ASSERT_FALSE(grid.open.empty());
    EXPECT_EQ(worst_beyond(grid.open), -1);

    GroupOutcome outcome = judge_group(nor3_group(), nor3_key, grid, plan_with(""));
    ASSERT_TRUE(outcome.timing.has_value());
    ASSERT_EQ(outcome.open.size(), grid.open.size());
    EXPECT_NE(outcome.open[0].find("%, +"), std::string::npos) << outcome.open[0];
    EXPECT_NE(outcome.open[0].find(" ps)"), std::string::npos) << outcome.open[0];
    EXPECT_EQ(outcome.timing->open_intervals, outcome.open);
}

TEST(FlowArcRows, RowNamingPassingGroupIsStale) {
    RefinedGrid grid = refine_grid(slews, loads, serial(linear_gate));
    BuildPlan plan = plan_with("arc:" + nor3_key + "   misses by 7.31% (3.20 ps) at slew 0.0186 ns, load 0.0102 pF\n");
    try {
        judge_group(nor3_group(), nor3_key, grid, plan);
        ADD_FAILURE() << "a stale row was accepted";
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_EQ(message.rfind(plan.pending.string() + ":2: arc:" + nor3_key + " passes", 0), 0u) << message;
    }
}

TEST(FlowArcRows, RowsNamingGroupsOfTheirCellsPass) {
    std::string rows = "arc:" + nor3_key + "   misses by 9%\n";
    for (const auto& group : plan_groups(kit_logic("sg13g2_xnor2_1"))) {
        rows += "arc:" + arc_key("sg13g2_xnor2_1", "tt_0p40V_m40C", group.related_pin, group.output, group.when) +
                "   misses by 9%\n";
    }
    BuildPlan plan = plan_with(rows);
    EXPECT_EQ(plan.arcs_left_out.size(), 1u + plan_groups(kit_logic("sg13g2_xnor2_1")).size());
    EXPECT_NO_THROW(check_arc_rows(plan));
}

TEST(FlowArcRows, RowNamingNoGroupFails) {
    const std::pair<const char*, const char*> rows[] = {
        {"arc:sg13g2_nor3_2/tt_1p20V_25C/D/Y", "unknown related pin"},
        {"arc:sg13g2_nor3_2/tt_1p20V_25C/A/Z", "unknown output"},
        {"arc:sg13g2_nor3_2/tt_1p20V_25C/A/Y/when=!B", "when on an arc without conditions"},
        {"arc:sg13g2_xnor2_1/tt_1p20V_25C/A/Y/when=!C", "when that the arc lacks"},
    };
    for (const auto& [row, what] : rows) {
        BuildPlan plan = plan_with("arc:" + nor3_key + "   misses by 9%\n" + row + "   misses by 9%\n");
        try {
            check_arc_rows(plan);
            ADD_FAILURE() << "no error for " << what;
        } catch (const Error& error) {
            std::string message = error.what();
            EXPECT_EQ(message.rfind(plan.pending.string() + ":3: " + row + " names no timing group", 0), 0u)
                << message;
        }
    }
}

// ------------------------------------------------------------------
// Benchmark points
// ------------------------------------------------------------------

TEST(FlowBenchmark, EveryEdgeOfEachGroupAtEveryPoint) {
    const std::vector<checks::TablePoint> points = {{20e-12, 1e-15}, {300e-12, 60e-15}};
    const std::vector<ArcPoint> arcs = benchmark_arc_points(kit_logic("sg13g2_nor3_2"), points);
    ASSERT_EQ(arcs.size(), 12u);
    EXPECT_EQ(arcs[0].stimulus.input, "A");
    EXPECT_TRUE(arcs[0].stimulus.output_rises);
    EXPECT_FALSE(arcs[0].stimulus.input_rises);
    EXPECT_EQ(arcs[1].load, 60e-15);
    EXPECT_EQ(arcs[2].stimulus.input, "A");
    EXPECT_FALSE(arcs[2].stimulus.output_rises);
    EXPECT_EQ(arcs[11].stimulus.input, "C");
}

// The default group of an arc with when conditions repeats their side states
TEST(FlowBenchmark, SharedSideStatesOnce) {
    const std::vector<ArcPoint> arcs = benchmark_arc_points(kit_logic("sg13g2_xnor2_1"), {{20e-12, 1e-15}});
    EXPECT_EQ(arcs.size(), 8u);
}

TEST(FlowBenchmark, ThreeStateGroupFails) {
    EXPECT_THROW(benchmark_arc_points(kit_logic("sg13g2_ebufn_2"), {{20e-12, 1e-15}}), Error);
}

// ------------------------------------------------------------------
// Staged libraries and their readers
// ------------------------------------------------------------------

TEST(FlowPublish, FailedReadKeepsPreviousLibrary) {
    fs::path folder = scratch_folder("flow", "lib");
    fs::remove_all(folder);
    fs::create_directories(folder);
    fs::path previous = previous_library(folder, "tt_1p20V_25C");
    const std::string bytes = file_text(previous);
    const fs::file_time_type mtime = fs::last_write_time(previous);
    const LibraryReaders readers{failing_sta(scratch_folder("flow", "bin")), "yosys"};

    {
        LibraryStage stage(folder);
        try {
            stage_library(stage, kit_header(), corner("tt_1p20V_25C"), made_inverter(), testing_text::ramp_edges(), readers);
            ADD_FAILURE() << "the failing reader was not run";
        } catch (const Error& error) {
            EXPECT_NE(std::string(error.what()).find("exited with status"), std::string::npos) << error.what();
        }
        EXPECT_EQ(folder_files(folder).size(), 2u);
    }
    EXPECT_EQ(file_text(previous), bytes);
    EXPECT_EQ(fs::last_write_time(previous), mtime);
    EXPECT_EQ(folder_files(folder), std::vector<std::string>{previous.filename().string()});
}

TEST(FlowPublish, LaterCornerFailureKeepsEveryPreviousLibrary) {
    fs::path folder = scratch_folder("flow", "lib");
    fs::remove_all(folder);
    fs::create_directories(folder);
    fs::path typical = previous_library(folder, "tt_1p20V_25C");
    fs::path slow = previous_library(folder, "tt_0p40V_m40C");
    const std::string typical_bytes = file_text(typical);
    const std::string slow_bytes = file_text(slow);
    const LibraryReaders failing{failing_sta(scratch_folder("flow", "bin")), "yosys"};

    {
        LibraryStage stage(folder);
        fs::path staged = stage_library(stage, kit_header(), corner("tt_1p20V_25C"), made_inverter(), testing_text::ramp_edges());
        EXPECT_EQ(staged.parent_path(), folder);
        EXPECT_THROW(stage_library(stage, kit_header(), corner("tt_0p40V_m40C"), made_inverter(), testing_text::ramp_edges(), failing), Error);
    }
    EXPECT_EQ(file_text(typical), typical_bytes);
    EXPECT_EQ(file_text(slow), slow_bytes);
    EXPECT_EQ(folder_files(folder).size(), 2u);
}

TEST(FlowPublish, ReadLibrariesArePublished) {
    fs::path folder = scratch_folder("flow", "lib");
    fs::remove_all(folder);
    fs::create_directories(folder);
    fs::path previous = previous_library(folder, "tt_1p20V_25C");

    LibraryStage stage(folder);
    fs::path staged = stage_library(stage, kit_header(), corner("tt_1p20V_25C"), made_inverter(), testing_text::ramp_edges());
    const std::string written = file_text(staged);
    EXPECT_EQ(file_text(previous).rfind("/* previous library", 0), 0u);

    std::vector<fs::path> published = stage.publish();
    ASSERT_EQ(published.size(), 1u);
    EXPECT_EQ(published[0], previous);
    EXPECT_EQ(file_text(previous), written);
    EXPECT_EQ(folder_files(folder), std::vector<std::string>{previous.filename().string()});

    const mode_t mask = ::umask(0);
    ::umask(mask);
    struct stat status {};
    ASSERT_EQ(::stat(previous.c_str(), &status), 0);
    EXPECT_EQ(status.st_mode & 0777, 0644 & ~mask);
}

}  // namespace oa
