// ------------------------------------------------------------------
// test_logic.cpp  Stage, switch-level and arc rules on small cells
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include "test_paths.hpp"

#include <algorithm>
#include <fstream>
#include <sstream>

#include "common/error.hpp"
#include "logic/logic.hpp"
#include "test_logic_arcs.hpp"

namespace oa {

namespace {

// Devices as "N drain gate source" or "P drain gate source"
Cell make_cell(const std::string& name, const std::string& ports,
               const std::vector<std::string>& devices) {
    std::ostringstream text;
    text << ".subckt " << name << " " << ports << " VDD VSS\n";
    for (size_t index = 0; index < devices.size(); ++index) {
        std::istringstream words(devices[index]);
        std::string type, drain, gate, source;
        words >> type >> drain >> gate >> source;
        const bool nmos = type == "N";
        text << "XM" << index << " " << drain << " " << gate << " " << source << " "
             << (nmos ? "VSS sg13_lv_nmos" : "VDD sg13_lv_pmos")
             << " w=1u l=130n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1\n";
    }
    text << ".ends\n";
    const std::string path = scratch_path(name + ".spice");
    std::ofstream(path) << text.str();
    return read_spice_cell(path, name);
}

std::string analyse_error(const Cell& cell) {
    try {
        analyse(cell);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

Cell inverter() { return make_cell("test_inv", "Y A", {"P Y A VDD", "N Y A VSS"}); }

// Y = !A while EN is high, Z while it is low
Cell enabled_inverter() {
    return make_cell("test_einv", "Y A EN",
                     {"P n1 EN VDD", "N n1 EN VSS", "P m1 A VDD", "P Y n1 m1", "N Y EN m2",
                      "N m2 A VSS"});
}

using testing_logic::find_arc;

}  // namespace

// ------------------------------------------------------------------
// Stages and ports
// ------------------------------------------------------------------

TEST(Stages, SeriesChannelsFormOneStage) {
    const CellLogic logic = analyse(make_cell(
        "test_nand", "Y A B", {"P Y A VDD", "P Y B VDD", "N Y A mid", "N mid B VSS"}));
    ASSERT_EQ(logic.stages.size(), 1u);
    const Stage& stage = logic.stages[0];
    EXPECT_EQ(stage.transistors, (std::vector<int>{0, 1, 2, 3}));
    EXPECT_EQ(stage.inputs, (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(stage.nodes, (std::vector<std::string>{"Y", "mid"}));
    EXPECT_EQ(stage.outputs, (std::vector<std::string>{"Y"}));
}

TEST(Stages, SuppliesSeparateStagesOrderedFromInputs) {
    const CellLogic logic = analyse(make_cell(
        "test_buf", "X A", {"P X n1 VDD", "N X n1 VSS", "P n1 A VDD", "N n1 A VSS"}));
    ASSERT_EQ(logic.stages.size(), 2u);
    EXPECT_EQ(logic.stages[0].transistors, (std::vector<int>{2, 3}));
    EXPECT_EQ(logic.stages[0].outputs, (std::vector<std::string>{"n1"}));
    EXPECT_EQ(logic.stages[1].inputs, (std::vector<std::string>{"n1"}));
    EXPECT_EQ(logic.function.at("X"), "A");
}

TEST(Stages, LoopBetweenStagesRefused) {
    const Cell cell = make_cell("test_latch", "Q D",
                                {"P Q n1 VDD", "N Q n1 VSS", "N Q D VSS", "P n1 Q VDD", "N n1 Q VSS"});
    const std::string message = analyse_error(cell);
    EXPECT_NE(message.find("test_latch is sequential"), std::string::npos) << message;
    EXPECT_NE(message.find("Q, n1"), std::string::npos) << message;
}

TEST(Stages, StageGatingItselfRefused) {
    const Cell cell = make_cell("test_keeper", "Y A", {"P Y A VDD", "N Y A m", "N m Y VSS"});
    const std::string message = analyse_error(cell);
    EXPECT_NE(message.find("test_keeper is sequential"), std::string::npos) << message;
    EXPECT_NE(message.find("node Y"), std::string::npos) << message;
}

TEST(Ports, InputsOnlyOnGatesOutputsDriven) {
    // Y is read back by the second stage and stays an output
    const CellLogic logic = analyse(make_cell(
        "test_two_outputs", "Y B W A", {"P Y A VDD", "N Y A VSS", "P W Y m", "P m B VDD",
                                        "N W Y VSS", "N W B VSS"}));
    EXPECT_EQ(logic.inputs, (std::vector<std::string>{"B", "A"}));
    EXPECT_EQ(logic.outputs, (std::vector<std::string>{"Y", "W"}));
    EXPECT_TRUE(evaluate_expression(logic.function.at("W"), {{"A", true}, {"B", false}}));
    EXPECT_FALSE(evaluate_expression(logic.function.at("W"), {{"A", false}, {"B", false}}));
}

TEST(Ports, PortOnNoTransistorFails) {
    const Cell cell = make_cell("test_spare_port", "Y A N", {"P Y A VDD", "N Y A VSS"});
    const std::string message = analyse_error(cell);
    EXPECT_NE(message.find("port N is on no transistor"), std::string::npos) << message;
}

TEST(Ports, CellDrivingNoPortFails) {
    const Cell cell = make_cell("test_no_output", "A", {"P n A VDD", "N n A VSS"});
    const std::string message = analyse_error(cell);
    EXPECT_NE(message.find("test_no_output drives no port"), std::string::npos) << message;
}

TEST(Ports, FloatingGateFails) {
    Cell cell = inverter();
    cell.transistors[1].gate = "A_typo";
    const std::string message = analyse_error(cell);
    EXPECT_NE(message.find("floating gate on A_typo"), std::string::npos) << message;
}

TEST(Ports, CellWithoutTransistorsFails) {
    Cell cell = inverter();
    cell.transistors.clear();
    EXPECT_NE(analyse_error(cell).find("no transistors"), std::string::npos);
}

// ------------------------------------------------------------------
// Switch-level evaluation
// ------------------------------------------------------------------

TEST(Evaluate, NodeLevels) {
    const CellLogic logic = analyse(make_cell(
        "test_nand_levels", "Y A B", {"P Y A VDD", "P Y B VDD", "N Y A mid", "N mid B VSS"}));
    auto levels = logic.evaluate({{"A", true}, {"B", false}});
    EXPECT_EQ(levels.at("Y"), Level::One);
    EXPECT_EQ(levels.at("mid"), Level::One);
    levels = logic.evaluate({{"A", false}, {"B", true}});
    EXPECT_EQ(levels.at("mid"), Level::Zero);
    levels = logic.evaluate({{"A", false}, {"B", false}});
    EXPECT_EQ(levels.at("mid"), Level::Z);
    levels = logic.evaluate({{"A", true}, {"B", true}});
    EXPECT_EQ(levels.at("Y"), Level::Zero);
}

TEST(Evaluate, MissingOrUnknownInputFails) {
    const CellLogic logic = analyse(inverter());
    EXPECT_THROW(logic.evaluate({}), Error);
    EXPECT_THROW(logic.evaluate({{"A", true}, {"C", true}}), Error);
}

TEST(Evaluate, OutputOnBothRailsFailsByName) {
    const Cell cell = make_cell("test_fight", "Y A B", {"N Y A VSS", "P Y B VDD"});
    const std::string message = analyse_error(cell);
    EXPECT_NE(message.find("test_fight: net Y reaches both VDD and VSS at A=1 B=0"), std::string::npos)
        << message;
}

TEST(Evaluate, InternalNetOnBothRailsFailsByName) {
    const Cell cell = make_cell("test_inner_fight", "Y A B",
                                {"N n1 A VSS", "P n1 A VDD", "P n1 B VDD", "P Y n1 VDD", "N Y n1 VSS"});
    const std::string message = analyse_error(cell);
    EXPECT_NE(message.find("net n1 reaches both VDD and VSS at A=1 B=0"), std::string::npos) << message;
}

TEST(Evaluate, FloatingNetOnGatesFails) {
    const Cell cell = make_cell("test_dynamic", "Y A", {"N n1 A VSS", "P Y n1 VDD", "N Y n1 VSS"});
    const std::string message = analyse_error(cell);
    EXPECT_NE(message.find("net n1 floats and drives gates at A=0"), std::string::npos) << message;
}

TEST(Evaluate, OutputNeverDrivenFails) {
    const Cell cell = make_cell("test_undriven", "Y A", {"N Y A m", "N m A other"});
    const std::string message = analyse_error(cell);
    EXPECT_NE(message.find("output Y is never driven"), std::string::npos) << message;
}

// ------------------------------------------------------------------
// Functions
// ------------------------------------------------------------------

TEST(Function, ThreeStateOutput) {
    const CellLogic logic = analyse(enabled_inverter());
    EXPECT_EQ(logic.function.at("Y"), "!A");
    EXPECT_EQ(logic.three_state.at("Y"), "!EN");
    EXPECT_EQ(logic.evaluate({{"A", true}, {"EN", false}}).at("Y"), Level::Z);
    EXPECT_EQ(logic.evaluate({{"A", true}, {"EN", true}}).at("Y"), Level::Zero);
}

TEST(Function, ExpressionForms) {
    EXPECT_EQ(liberty_expression({"A", "B"}, {Truth::True, Truth::False, Truth::False, Truth::False}),
              "!(A+B)");
    EXPECT_EQ(liberty_expression({"A", "B"}, {Truth::False, Truth::False, Truth::False, Truth::True}),
              "(A*B)");
    EXPECT_EQ(liberty_expression({"A", "B"}, {Truth::False, Truth::True, Truth::True, Truth::False}),
              "(!A*B)+(A*!B)");
    EXPECT_EQ(liberty_expression({"A"}, {Truth::True, Truth::False}), "!A");
    EXPECT_EQ(liberty_expression({"A"}, {Truth::True, Truth::True}), "1");
    EXPECT_EQ(liberty_expression({"A"}, {Truth::False, Truth::DontCare}), "0");
}

TEST(Function, DontCareRowsWiden) {
    EXPECT_EQ(liberty_expression({"A", "B"}, {Truth::False, Truth::True, Truth::DontCare, Truth::True}),
              "B");
    EXPECT_EQ(liberty_expression({"A", "B"}, {Truth::False, Truth::True, Truth::False, Truth::True}), "B");
    EXPECT_EQ(liberty_expression({"A", "B"}, {Truth::DontCare, Truth::True, Truth::False, Truth::True}),
              "B");
}

TEST(Function, BadTableFails) {
    EXPECT_THROW(liberty_expression({"A", "B"}, {Truth::True, Truth::False}), Error);
    EXPECT_THROW(liberty_expression({"A"}, {Truth::DontCare, Truth::DontCare}), Error);
}

TEST(Function, WidthLimit) {
    std::vector<std::string> names;
    for (int index = 0; index < 9; ++index) names.push_back("I" + std::to_string(index));
    std::vector<Truth> table(size_t{1} << 9, Truth::False);
    table.back() = Truth::True;
    EXPECT_THROW(liberty_expression(names, table), Error);

    names.pop_back();
    std::vector<Truth> narrow(size_t{1} << 8, Truth::False);
    std::fill(narrow.begin() + 128, narrow.end(), Truth::True);
    EXPECT_EQ(liberty_expression(names, narrow), "I0");
}

TEST(Expression, OperatorsAndPrecedence) {
    const Assignment values = {{"A", false}, {"B", true}, {"C", false}};
    EXPECT_FALSE(evaluate_expression("A+B*C", values));
    EXPECT_TRUE(evaluate_expression("(A+B)&!C", values));
    EXPECT_TRUE(evaluate_expression("A' B", values));
    EXPECT_TRUE(evaluate_expression("A|B", values));
    EXPECT_FALSE(evaluate_expression("!A^B", values));
    EXPECT_TRUE(evaluate_expression("A^B*B", values));
    EXPECT_TRUE(evaluate_expression("!(A*B)", values));
    EXPECT_FALSE(evaluate_expression("0+C", values));
    EXPECT_TRUE(evaluate_expression("1", values));
    EXPECT_TRUE(evaluate_expression("B&!A", values));
    EXPECT_TRUE(evaluate_expression("B A' !C", values));
    EXPECT_FALSE(evaluate_expression("!(A|B|C)", values));
    EXPECT_TRUE(evaluate_expression("(A*B)^(!C)", values));
}

// Liberty binds ^ tighter than &, so these two readings differ here
TEST(Expression, XorBindsTighterThanAnd) {
    const Assignment values = {{"A", false}, {"B", true}, {"C", true}};
    EXPECT_FALSE(evaluate_expression("A&B^C", values));
    EXPECT_TRUE(evaluate_expression("(A&B)^C", values));
    EXPECT_FALSE(evaluate_expression("B^C&A", values));
}

TEST(Expression, GarbledOrUnknownFails) {
    const Assignment values = {{"A", false}, {"B", true}};
    for (const std::string bad : {"A+", "(A", "A)", "A$B", "", "!", "A+C", "*A", "A&", "A#", "2A"}) {
        EXPECT_THROW(evaluate_expression(bad, values), Error) << bad;
    }
}

// ------------------------------------------------------------------
// Arcs
// ------------------------------------------------------------------

TEST(Arcs, InverterSingleArcWithoutWhen) {
    const CellLogic logic = analyse(inverter());
    ASSERT_EQ(logic.arcs.size(), 1u);
    EXPECT_EQ(logic.arcs[0].sense, Sense::NegativeUnate);
    ASSERT_EQ(logic.arcs[0].conditions.size(), 1u);
    EXPECT_EQ(logic.arcs[0].conditions[0].liberty, "");
    EXPECT_EQ(logic.arcs[0].conditions[0].sdf, "");
    EXPECT_EQ(logic.arcs[0].conditions[0].side_states, (std::vector<Assignment>{{}}));
}

TEST(Arcs, ActiveHighEnableSenses) {
    const CellLogic logic = analyse(enabled_inverter());
    ASSERT_EQ(logic.arcs.size(), 3u);

    const Arc& data = find_arc(logic, "A", TimingType::Combinational);
    EXPECT_EQ(data.sense, Sense::NegativeUnate);
    ASSERT_EQ(data.conditions.size(), 1u);
    EXPECT_EQ(data.conditions[0].side_states, (std::vector<Assignment>{{{"EN", true}}}));

    // The data input A sits on the enabled path but only picks the level
    const Arc& enable = find_arc(logic, "EN", TimingType::ThreeStateEnable);
    EXPECT_EQ(enable.sense, Sense::PositiveUnate);
    ASSERT_EQ(enable.conditions.size(), 1u);
    EXPECT_EQ(enable.conditions[0].liberty, "");
    EXPECT_EQ(enable.conditions[0].side_states.size(), 2u);

    const Arc& disable = find_arc(logic, "EN", TimingType::ThreeStateDisable);
    EXPECT_EQ(disable.sense, Sense::NegativeUnate);
    ASSERT_EQ(disable.conditions.size(), 1u);
}

TEST(Arcs, SelectBehindInverterIsKept) {
    // XNOR of A and nb = !B, so A is positive at B=0 and negative at B=1
    const CellLogic logic = analyse(make_cell(
        "test_xnor_inverted", "Y A B",
        {"P nb B VDD", "N nb B VSS", "P Y n1 VDD", "P Y nb n4", "P n4 A VDD", "P n1 nb VDD",
         "P n1 A VDD", "N Y n1 n3", "N n2 A VSS", "N n1 nb n2", "N n3 nb VSS", "N n3 A VSS"}));
    const Arc& arc = find_arc(logic, "A", TimingType::Combinational);
    EXPECT_EQ(arc.sense, Sense::NonUnate);
    ASSERT_EQ(arc.conditions.size(), 2u);
    EXPECT_EQ(arc.conditions[0].liberty, "!B");
    EXPECT_EQ(arc.conditions[0].sense, Sense::PositiveUnate);
    EXPECT_EQ(arc.conditions[1].liberty, "B");
    EXPECT_EQ(arc.conditions[1].sdf, "B == 1'b1");
    EXPECT_EQ(arc.conditions[1].sense, Sense::NegativeUnate);
}

TEST(Arcs, ConditionStringsFollowPortOrder) {
    // Ports listed C, B, A; Y = !(A*B*C)
    const CellLogic logic = analyse(make_cell(
        "test_nand3", "Y C B A",
        {"P Y A VDD", "P Y B VDD", "P Y C VDD", "N Y A m1", "N m1 B m2", "N m2 C VSS"}));
    EXPECT_EQ(logic.inputs, (std::vector<std::string>{"C", "B", "A"}));
    const Arc& arc = find_arc(logic, "A", TimingType::Combinational);
    ASSERT_EQ(arc.conditions.size(), 1u);
    EXPECT_EQ(arc.conditions[0].kept, (Assignment{{"B", true}, {"C", true}}));
    EXPECT_EQ(arc.conditions[0].side_states, (std::vector<Assignment>{{{"B", true}, {"C", true}}}));
}

TEST(Arcs, PathNodeErrors) {
    const CellLogic logic = analyse(enabled_inverter());
    EXPECT_THROW(path_nodes(logic, "A", "Q", {{"EN", true}}), Error);
    EXPECT_THROW(path_nodes(logic, "A", "Y", {{"EN", true}, {"A", false}}), Error);
    EXPECT_THROW(path_nodes(logic, "A", "Y", {}), Error);
    EXPECT_EQ(path_nodes(logic, "A", "Y", {{"EN", true}}), (std::set<std::string>{"Y", "m1", "m2"}));
    EXPECT_TRUE(path_nodes(logic, "A", "Y", {{"EN", false}}).empty());
}

TEST(Arcs, LibertyNames) {
    EXPECT_EQ(liberty_name(Sense::PositiveUnate), "positive_unate");
    EXPECT_EQ(liberty_name(Sense::NegativeUnate), "negative_unate");
    EXPECT_EQ(liberty_name(Sense::NonUnate), "non_unate");
    EXPECT_EQ(liberty_name(TimingType::Combinational), "combinational");
    EXPECT_EQ(liberty_name(TimingType::ThreeStateEnable), "three_state_enable");
    EXPECT_EQ(liberty_name(TimingType::ThreeStateDisable), "three_state_disable");
}

}  // namespace oa
