// ------------------------------------------------------------------
// test_logic_kit.cpp  Derived logic of kit cells against kit Liberty
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>

#include "checks/logic_check.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "liberty/reader.hpp"
#include "logic/logic.hpp"
#include "test_logic_arcs.hpp"

namespace oa {

namespace {

// ------------------------------------------------------------------
// Kit Liberty
// ------------------------------------------------------------------

const CellData& kit_cell(const std::string& name) {
    static const LibraryTables library = read_library_tables(kit::typical_liberty());
    return library.cell(name);
}

std::vector<std::string> kit_pins(const CellData& cell, const std::string& direction) {
    std::vector<std::string> pins;
    for (const auto& pin : cell.pins) {
        if (pin.direction == direction) pins.push_back(pin.name);
    }
    return pins;
}

// ------------------------------------------------------------------
// Comparison helpers
// ------------------------------------------------------------------

CellLogic kit_logic(const std::string& name) {
    return analyse(read_spice_cell(kit::stdcell_spice(), name));
}

// Function and three_state equal to the kit's on every input row
void expect_same_function(const CellLogic& logic) {
    const auto comparison = checks::compare_functions(logic, kit_cell(logic.cell));
    EXPECT_EQ(comparison.differences, std::vector<std::string>{}) << logic.cell;
}

// Shipped groups not found or wrong, then derived groups not shipped
std::vector<std::string> arc_differences(const CellLogic& logic) {
    const checks::ArcComparison comparison = checks::compare_arcs(logic, kit_cell(logic.cell));
    std::vector<std::string> differences = comparison.failures;
    for (const auto& group : comparison.derived_only) differences.push_back("derived only: " + group);
    return differences;
}

using Differences = std::vector<std::string>;

using testing_logic::find_arc;

}  // namespace

// ------------------------------------------------------------------
// Cells of the first issue
// ------------------------------------------------------------------

TEST(KitLogic, Nor3) {
    const CellLogic logic = kit_logic("sg13g2_nor3_2");
    EXPECT_EQ(logic.inputs, (std::vector<std::string>{"A", "B", "C"}));
    EXPECT_EQ(logic.outputs, (std::vector<std::string>{"Y"}));
    EXPECT_EQ(logic.function.at("Y"), "!(A+B+C)");
    EXPECT_TRUE(logic.three_state.empty());
    ASSERT_EQ(logic.arcs.size(), 3u);
    for (const auto& arc : logic.arcs) {
        EXPECT_EQ(arc.output, "Y");
        EXPECT_EQ(arc.type, TimingType::Combinational);
        EXPECT_EQ(arc.sense, Sense::NegativeUnate);
        ASSERT_EQ(arc.conditions.size(), 1u);
        EXPECT_EQ(arc.conditions[0].liberty, "");
        EXPECT_EQ(arc.conditions[0].sdf, "");
        ASSERT_EQ(arc.conditions[0].side_states.size(), 1u);
        for (const auto& [name, value] : arc.conditions[0].side_states[0]) EXPECT_FALSE(value) << name;
    }
    EXPECT_EQ(logic.arcs[0].input, "A");
    EXPECT_EQ(logic.arcs[1].input, "B");
    EXPECT_EQ(logic.arcs[2].input, "C");
    expect_same_function(logic);
    EXPECT_EQ(arc_differences(logic), Differences{});
}

TEST(KitLogic, Buf8) {
    const CellLogic logic = kit_logic("sg13g2_buf_8");
    EXPECT_EQ(logic.function.at("X"), "A");
    ASSERT_EQ(logic.stages.size(), 2u);
    EXPECT_EQ(logic.stages[0].outputs, (std::vector<std::string>{"net1"}));
    EXPECT_EQ(logic.stages[1].inputs, (std::vector<std::string>{"net1"}));
    ASSERT_EQ(logic.arcs.size(), 1u);
    EXPECT_EQ(logic.arcs[0].input, "A");
    EXPECT_EQ(logic.arcs[0].output, "X");
    EXPECT_EQ(logic.arcs[0].type, TimingType::Combinational);
    EXPECT_EQ(logic.arcs[0].sense, Sense::PositiveUnate);
    ASSERT_EQ(logic.arcs[0].conditions.size(), 1u);
    EXPECT_EQ(logic.arcs[0].conditions[0].liberty, "");
    expect_same_function(logic);
    EXPECT_EQ(arc_differences(logic), Differences{});
}

// ------------------------------------------------------------------
// Cells of later issues
// ------------------------------------------------------------------

TEST(KitLogic, InverterAndNand) {
    const CellLogic inverter = kit_logic("sg13g2_inv_1");
    EXPECT_EQ(inverter.function.at("Y"), "!A");
    ASSERT_EQ(inverter.arcs.size(), 1u);
    EXPECT_EQ(inverter.arcs[0].sense, Sense::NegativeUnate);
    expect_same_function(inverter);
    EXPECT_EQ(arc_differences(inverter), Differences{});

    const CellLogic nand = kit_logic("sg13g2_nand2_1");
    EXPECT_EQ(nand.function.at("Y"), "!(A*B)");
    ASSERT_EQ(nand.arcs.size(), 2u);
    for (const auto& arc : nand.arcs) {
        EXPECT_EQ(arc.sense, Sense::NegativeUnate);
        ASSERT_EQ(arc.conditions.size(), 1u);
        EXPECT_EQ(arc.conditions[0].liberty, "");
    }
    expect_same_function(nand);
    EXPECT_EQ(arc_differences(nand), Differences{});
}

TEST(KitLogic, Xnor2NonUnateUnion) {
    const CellLogic logic = kit_logic("sg13g2_xnor2_1");
    const Arc& arc = find_arc(logic, "A", TimingType::Combinational);
    EXPECT_EQ(arc.sense, Sense::NonUnate);
    ASSERT_EQ(arc.conditions.size(), 2u);
    EXPECT_EQ(arc.conditions[0].liberty, "!B");
    EXPECT_EQ(arc.conditions[0].sdf, "B == 1'b0");
    EXPECT_EQ(arc.conditions[0].sense, Sense::NegativeUnate);
    EXPECT_EQ(arc.conditions[1].liberty, "B");
    EXPECT_EQ(arc.conditions[1].sdf, "B == 1'b1");
    EXPECT_EQ(arc.conditions[1].sense, Sense::PositiveUnate);
    expect_same_function(logic);
    EXPECT_EQ(arc_differences(logic), Differences{});
}

TEST(KitLogic, Xor2NonUnateUnionOtherOrder) {
    const CellLogic logic = kit_logic("sg13g2_xor2_1");
    const Arc& arc = find_arc(logic, "B", TimingType::Combinational);
    EXPECT_EQ(arc.sense, Sense::NonUnate);
    ASSERT_EQ(arc.conditions.size(), 2u);
    EXPECT_EQ(arc.conditions[0].sense, Sense::PositiveUnate);
    EXPECT_EQ(arc.conditions[1].sense, Sense::NegativeUnate);
    expect_same_function(logic);
    EXPECT_EQ(arc_differences(logic), Differences{});
}

TEST(KitLogic, A221oiKeepsChargingPathInputs) {
    const CellLogic logic = kit_logic("sg13g2_a221oi_1");
    EXPECT_EQ(logic.function.at("Y"), "!((A1*A2)+(B1*B2)+C1)");

    const Arc& data = find_arc(logic, "A1", TimingType::Combinational);
    ASSERT_EQ(data.conditions.size(), 3u);
    EXPECT_EQ(data.conditions[0].liberty, "A2&!B1&!B2&!C1");
    EXPECT_EQ(data.conditions[0].sdf, "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0 && C1 == 1'b0");

    // The kit lists five of these nine
    const Arc& late = find_arc(logic, "C1", TimingType::Combinational);
    EXPECT_EQ(late.sense, Sense::NegativeUnate);
    ASSERT_EQ(late.conditions.size(), 9u);
    for (const auto& condition : late.conditions) {
        EXPECT_EQ(condition.kept.size(), 4u) << condition.liberty;
        EXPECT_EQ(condition.side_states.size(), 1u) << condition.liberty;
    }

    const auto path = path_nodes(logic, "C1", "Y", {{"A1", false}, {"A2", true}, {"B1", false}, {"B2", false}});
    EXPECT_EQ(path, (std::set<std::string>{"Y", "net1", "net3"}));

    expect_same_function(logic);
    EXPECT_EQ(arc_differences(logic), (Differences{
                                          "derived only: C1 to Y combinational when !A1&A2&!B1&B2",
                                          "derived only: C1 to Y combinational when !A1&A2&B1&!B2",
                                          "derived only: C1 to Y combinational when A1&!A2&!B1&B2",
                                          "derived only: C1 to Y combinational when A1&!A2&B1&!B2",
                                      }));
}

TEST(KitLogic, Mux4DropsInputsBehindOffGates) {
    const CellLogic logic = kit_logic("sg13g2_mux4_1");
    ASSERT_EQ(logic.stages.size(), 4u);
    EXPECT_EQ(logic.stages.back().outputs, (std::vector<std::string>{"X"}));

    const Assignment side = {{"A0", true}, {"A1", false}, {"A2", true}, {"A3", false}, {"S1", false}};
    const auto path = path_nodes(logic, "S0", "X", side);
    EXPECT_EQ(path.count("high"), 0u);
    for (const std::string node : {"X", "Xb", "low", "S0b"}) EXPECT_EQ(path.count(node), 1u) << node;

    for (const std::string select : {"S0", "S1"}) {
        const Arc& arc = find_arc(logic, select, TimingType::Combinational);
        EXPECT_EQ(arc.sense, Sense::NonUnate);
        ASSERT_EQ(arc.conditions.size(), 4u) << select;
        for (const auto& condition : arc.conditions) {
            EXPECT_EQ(condition.kept.size(), 3u) << condition.liberty;
            EXPECT_EQ(condition.side_states.size(), 4u) << condition.liberty;
            for (const auto& state : condition.side_states) {
                for (const auto& [name, value] : condition.kept) EXPECT_EQ(state.at(name), value);
            }
        }
    }
    const Arc& data = find_arc(logic, "A0", TimingType::Combinational);
    ASSERT_EQ(data.conditions.size(), 1u);
    EXPECT_EQ(data.conditions[0].side_states.size(), 8u);

    expect_same_function(logic);
    EXPECT_EQ(arc_differences(logic), Differences{});
}

TEST(KitLogic, Ebufn2ThreeStateArcs) {
    const CellLogic logic = kit_logic("sg13g2_ebufn_2");
    EXPECT_EQ(logic.inputs, (std::vector<std::string>{"A", "TE_B"}));
    EXPECT_EQ(logic.function.at("Z"), "A");
    EXPECT_EQ(logic.three_state.at("Z"), "TE_B");
    ASSERT_EQ(logic.arcs.size(), 3u);

    const Arc& enable = find_arc(logic, "TE_B", TimingType::ThreeStateEnable);
    EXPECT_EQ(enable.sense, Sense::NegativeUnate);
    ASSERT_EQ(enable.conditions.size(), 1u);
    EXPECT_EQ(enable.conditions[0].liberty, "");
    EXPECT_EQ(enable.conditions[0].side_states.size(), 2u);

    const Arc& disable = find_arc(logic, "TE_B", TimingType::ThreeStateDisable);
    EXPECT_EQ(disable.sense, Sense::PositiveUnate);
    ASSERT_EQ(disable.conditions.size(), 1u);
    EXPECT_EQ(disable.conditions[0].side_states.size(), 2u);

    const Arc& data = find_arc(logic, "A", TimingType::Combinational);
    EXPECT_EQ(data.sense, Sense::PositiveUnate);
    ASSERT_EQ(data.conditions.size(), 1u);
    EXPECT_EQ(data.conditions[0].side_states, (std::vector<Assignment>{{{"TE_B", false}}}));

    expect_same_function(logic);
    EXPECT_EQ(arc_differences(logic), Differences{});
}

// Stage outputs carry their rail, the stack nodes net2 and net4 do not, and
// a driven output pin is left out
TEST(KitLogic, Ebufn2RailsAfterEdge) {
    const CellLogic logic = kit_logic("sg13g2_ebufn_2");
    EXPECT_EQ(rails_after_edge(logic, "A", true, {{"TE_B", false}}),
              (Assignment{{"Z", true}, {"net1", false}, {"net3", true}}));
    EXPECT_EQ(rails_after_edge(logic, "A", false, {{"TE_B", false}}),
              (Assignment{{"Z", false}, {"net1", true}, {"net3", true}}));
    EXPECT_EQ(rails_after_edge(logic, "TE_B", true, {{"A", true}}),
              (Assignment{{"net1", false}, {"net3", false}}));
    EXPECT_EQ(rails_after_edge(logic, "Z", true, {{"A", false}, {"TE_B", true}}),
              (Assignment{{"net1", true}, {"net3", false}}));
    EXPECT_THROW(rails_after_edge(logic, "A", true, {}), Error);
}

TEST(KitLogic, DlhqRefusedAsSequential) {
    for (const Cell& cell : {read_spice_cell(kit::stdcell_spice(), "sg13g2_dlhq_1"),
                             read_cdl_cell(kit::stdcell_cdl(), "sg13g2_dlhq_1")}) {
        try {
            analyse(cell);
            ADD_FAILURE() << "sg13g2_dlhq_1 was analysed from " << cell.file;
        } catch (const Error& error) {
            const std::string message = error.what();
            EXPECT_NE(message.find("sg13g2_dlhq_1"), std::string::npos) << message;
            EXPECT_NE(message.find("sequential"), std::string::npos) << message;
            EXPECT_NE(message.find("qint, qint_b"), std::string::npos) << message;
        }
    }
}

// ------------------------------------------------------------------
// Every combinational kit cell
// ------------------------------------------------------------------

TEST(KitLogic, EveryCombinationalCellAgainstKit) {
    int analysed = 0;
    int sequential = 0;
    Differences differences;
    const std::vector<Cell> spice = read_spice(kit::stdcell_spice());
    const std::vector<Cell> cdl = read_cdl(kit::stdcell_cdl());
    ASSERT_EQ(spice.size(), cdl.size());
    for (size_t index = 0; index < spice.size(); ++index) {
        const Cell& cell = spice[index];
        if (cell.transistors.empty() || kit_pins(kit_cell(cell.name), "output").empty()) continue;
        CellLogic logic;
        try {
            logic = analyse(cell);
            EXPECT_EQ(checks::logic_differences(logic, analyse(cdl[index])), Differences{}) << cell.name;
        } catch (const Error& error) {
            const std::string message = error.what();
            if (message.find("sequential") != std::string::npos) {
                ++sequential;
                continue;
            }
            ADD_FAILURE() << message;
            continue;
        }
        ++analysed;
        EXPECT_EQ(logic.inputs.size(), kit_pins(kit_cell(cell.name), "input").size()) << cell.name;
        EXPECT_EQ(logic.outputs, kit_pins(kit_cell(cell.name), "output")) << cell.name;
        expect_same_function(logic);
        for (const auto& difference : arc_differences(logic)) {
            differences.push_back(cell.name + ": " + difference);
        }
    }
    EXPECT_EQ(analysed, 58);
    EXPECT_EQ(sequential, 18);

    // The kit writes when conditions by its own choice and names the einvn
    // enable arcs with a _rise suffix. Every sense agrees, and every derived
    // condition agrees with the kit function.
    const Differences known = {
        "sg13g2_a21o_1: kit when !B1 of A1 to X combinational not derived",
        "sg13g2_a21o_1: kit when !B1 of A2 to X combinational not derived",
        "sg13g2_a21o_2: kit when !B1 of A1 to X combinational not derived",
        "sg13g2_a21o_2: kit when !B1 of A2 to X combinational not derived",
        "sg13g2_a221oi_1: derived only: C1 to Y combinational when !A1&A2&!B1&B2",
        "sg13g2_a221oi_1: derived only: C1 to Y combinational when !A1&A2&B1&!B2",
        "sg13g2_a221oi_1: derived only: C1 to Y combinational when A1&!A2&!B1&B2",
        "sg13g2_a221oi_1: derived only: C1 to Y combinational when A1&!A2&B1&!B2",
        "sg13g2_einvn_2: kit arc TE_B to Z three_state_disable_rise not derived",
        "sg13g2_einvn_2: kit arc TE_B to Z three_state_enable_rise not derived",
        "sg13g2_einvn_2: derived only: TE_B to Z three_state_enable without when",
        "sg13g2_einvn_2: derived only: TE_B to Z three_state_disable without when",
        "sg13g2_einvn_4: kit arc TE_B to Z three_state_disable_rise not derived",
        "sg13g2_einvn_4: kit arc TE_B to Z three_state_enable_rise not derived",
        "sg13g2_einvn_4: derived only: TE_B to Z three_state_enable without when",
        "sg13g2_einvn_4: derived only: TE_B to Z three_state_disable without when",
        "sg13g2_einvn_8: kit arc TE_B to Z three_state_disable_rise not derived",
        "sg13g2_einvn_8: kit arc TE_B to Z three_state_enable_rise not derived",
        "sg13g2_einvn_8: derived only: TE_B to Z three_state_enable without when",
        "sg13g2_einvn_8: derived only: TE_B to Z three_state_disable without when",
        "sg13g2_mux2_1: derived only: A0 to X combinational when !A1&!S",
        "sg13g2_mux2_1: derived only: A0 to X combinational when A1&!S",
        "sg13g2_mux2_1: derived only: A1 to X combinational when !A0&S",
        "sg13g2_mux2_1: derived only: A1 to X combinational when A0&S",
        "sg13g2_mux2_2: derived only: A0 to X combinational when !A1&!S",
        "sg13g2_mux2_2: derived only: A0 to X combinational when A1&!S",
        "sg13g2_mux2_2: derived only: A1 to X combinational when !A0&S",
        "sg13g2_mux2_2: derived only: A1 to X combinational when A0&S",
        "sg13g2_o21ai_1: derived only: B1 to Y combinational when A1&!A2",
        "sg13g2_o21ai_1: derived only: B1 to Y combinational when A1&A2",
        "sg13g2_a22oi_1: kit when (A2 * B1) of A1 to Y combinational not derived",
        "sg13g2_a22oi_1: kit when (A1 * B1) of A2 to Y combinational not derived",
        "sg13g2_a22oi_1: kit when (A1 * !A2) of B1 to Y combinational not derived",
        "sg13g2_a22oi_1: kit when (!A1 * A2) of B1 to Y combinational not derived",
        "sg13g2_a22oi_1: kit when (A1 * !A2) of B2 to Y combinational not derived",
        "sg13g2_a22oi_1: kit when (!A1 * A2) of B2 to Y combinational not derived",
        "sg13g2_a22oi_1: derived only: A1 to Y combinational when A2&!B1&!B2",
        "sg13g2_a22oi_1: derived only: A1 to Y combinational when A2&!B1&B2",
        "sg13g2_a22oi_1: derived only: A1 to Y combinational when A2&B1&!B2",
        "sg13g2_a22oi_1: derived only: A2 to Y combinational when A1&!B1&!B2",
        "sg13g2_a22oi_1: derived only: A2 to Y combinational when A1&!B1&B2",
        "sg13g2_a22oi_1: derived only: A2 to Y combinational when A1&B1&!B2",
        "sg13g2_a22oi_1: derived only: B1 to Y combinational when !A1&!A2&B2",
        "sg13g2_a22oi_1: derived only: B1 to Y combinational when !A1&A2&B2",
        "sg13g2_a22oi_1: derived only: B1 to Y combinational when A1&!A2&B2",
        "sg13g2_a22oi_1: derived only: B2 to Y combinational when !A1&!A2&B1",
        "sg13g2_a22oi_1: derived only: B2 to Y combinational when !A1&A2&B1",
        "sg13g2_a22oi_1: derived only: B2 to Y combinational when A1&!A2&B1",
    };
    EXPECT_EQ(differences, known);
}

}  // namespace oa

namespace oa {

TEST(CapacitanceState, FirstSensitisingStateOthersLow) {
    CellLogic logic = analyse(read_spice_cell(kit::stdcell_spice(), "sg13g2_nor3_2"));
    Assignment side = capacitance_side_state(logic, "B");
    EXPECT_EQ(side.size(), 2u);
    EXPECT_FALSE(side.at("A"));
    EXPECT_FALSE(side.at("C"));
    EXPECT_THROW(capacitance_side_state(logic, "Y"), Error);
}

}  // namespace oa
