// ------------------------------------------------------------------
// test_checks_logic.cpp  Function and arcs checks against the kit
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

using checks::ArcComparison;
using checks::compare_arcs;
using checks::compare_functions;
using testing_logic::find_arc;

const std::vector<std::string> kLibraryCells = {
    "sg13g2_a221oi_1", "sg13g2_mux4_1", "sg13g2_xnor2_1", "sg13g2_nor3_2",
    "sg13g2_ebufn_2",  "sg13g2_buf_8",  "sg13g2_inv_1",   "sg13g2_nand2_1"};

const CellData& kit_cell(const std::string& name) {
    static const LibraryTables library = read_library_tables(kit::typical_liberty());
    return library.cell(name);
}

CellLogic spice_logic(const std::string& name) {
    return analyse(read_spice_cell(kit::stdcell_spice(), name));
}

PinData& pin_of(CellData& cell, const std::string& name) {
    for (auto& pin : cell.pins) {
        if (pin.name == name) return pin;
    }
    throw Error("no pin " + name);
}

TimingGroup& group_of(CellData& cell, const std::string& pin, const std::string& related,
                      const std::string& when) {
    for (auto& group : pin_of(cell, pin).timing) {
        if (group.related_pin == related && group.when == when) return group;
    }
    throw Error("no group " + related + " " + when);
}

bool mentions(const std::vector<std::string>& lines, const std::string& text) {
    return std::any_of(lines.begin(), lines.end(),
                       [&](const std::string& line) { return line.find(text) != std::string::npos; });
}

std::string all(const std::vector<std::string>& lines) {
    std::string text;
    for (const auto& line : lines) text += line + "\n";
    return text;
}

}  // namespace

// ------------------------------------------------------------------
// Function check
// ------------------------------------------------------------------

TEST(FunctionCheck, LibraryCellsEqualTheKit) {
    for (const auto& name : kLibraryCells) {
        const CellLogic logic = spice_logic(name);
        const auto comparison = compare_functions(logic, kit_cell(name));
        EXPECT_EQ(comparison.rows, 1u << logic.inputs.size()) << name;
        EXPECT_TRUE(comparison.differences.empty()) << all(comparison.differences);
    }
}

TEST(FunctionCheck, OneDifferingKitRowFailsAndIsPrinted) {
    CellData kit = kit_cell("sg13g2_nand2_1");
    pin_of(kit, "Y").function = "!(A*B) * (A+B)";
    const auto comparison = compare_functions(spice_logic("sg13g2_nand2_1"), kit);
    ASSERT_EQ(comparison.differences.size(), 1u) << all(comparison.differences);
    EXPECT_EQ(comparison.differences[0],
              "sg13g2_nand2_1 Y at A=0 B=0: switch level 1, function 1, three_state 0; kit function 0, three_state 0");
}

TEST(FunctionCheck, DroppedParenthesisInDerivedTextFails) {
    CellLogic logic = spice_logic("sg13g2_nand2_1");
    logic.function["Y"] = "!A*B";
    const auto comparison = compare_functions(logic, kit_cell("sg13g2_nand2_1"));
    ASSERT_EQ(comparison.differences.size(), 2u) << all(comparison.differences);
    EXPECT_TRUE(mentions(comparison.differences, "at A=0 B=0: switch level 1, function 0"));
    EXPECT_TRUE(mentions(comparison.differences, "at A=1 B=0: switch level 1, function 0"));
}

TEST(FunctionCheck, SwitchLevelAloneDiffering) {
    // A NOR2 netlist with the NAND2 text: only the switch level disagrees
    CellLogic logic = spice_logic("sg13g2_nor2_1");
    logic.function["Y"] = "!(A*B)";
    const auto comparison = compare_functions(logic, kit_cell("sg13g2_nand2_1"));
    ASSERT_EQ(comparison.differences.size(), 2u) << all(comparison.differences);
    EXPECT_TRUE(mentions(comparison.differences, "at A=0 B=1: switch level 0, function 1"));
    EXPECT_TRUE(mentions(comparison.differences, "at A=1 B=0: switch level 0, function 1"));
}

TEST(FunctionCheck, ThreeStateDiffering) {
    CellData kit = kit_cell("sg13g2_ebufn_2");
    pin_of(kit, "Z").three_state = "TE_B*A";
    const auto comparison = compare_functions(spice_logic("sg13g2_ebufn_2"), kit);
    ASSERT_EQ(comparison.differences.size(), 1u) << all(comparison.differences);
    EXPECT_EQ(comparison.differences[0],
              "sg13g2_ebufn_2 Z at A=0 TE_B=1: switch level Z, function 0, three_state 1; kit function 0, three_state 0");
}

TEST(FunctionCheck, FunctionComparedOnHighImpedanceRows) {
    CellLogic logic = spice_logic("sg13g2_ebufn_2");
    logic.function["Z"] = "A&!TE_B";
    const auto comparison = compare_functions(logic, kit_cell("sg13g2_ebufn_2"));
    ASSERT_EQ(comparison.differences.size(), 1u) << all(comparison.differences);
    EXPECT_TRUE(mentions(comparison.differences, "at A=1 TE_B=1: switch level Z, function 0"));
}

TEST(FunctionCheck, MissingOrGarbledKitInputFails) {
    CellData missing_pin = kit_cell("sg13g2_nand2_1");
    missing_pin.pins.erase(std::remove_if(missing_pin.pins.begin(), missing_pin.pins.end(),
                                          [](const PinData& pin) { return pin.name == "B"; }),
                           missing_pin.pins.end());
    EXPECT_THROW(compare_functions(spice_logic("sg13g2_nand2_1"), missing_pin), Error);

    CellData no_function = kit_cell("sg13g2_nand2_1");
    pin_of(no_function, "Y").function.clear();
    EXPECT_THROW(compare_functions(spice_logic("sg13g2_nand2_1"), no_function), Error);

    CellData garbled = kit_cell("sg13g2_nand2_1");
    pin_of(garbled, "Y").function = "!(A*";
    EXPECT_THROW(compare_functions(spice_logic("sg13g2_nand2_1"), garbled), Error);

    CellData unknown_pin = kit_cell("sg13g2_nand2_1");
    pin_of(unknown_pin, "Y").function = "!(A*C)";
    EXPECT_THROW(compare_functions(spice_logic("sg13g2_nand2_1"), unknown_pin), Error);

    EXPECT_THROW(read_library_tables("/nonexistent/kit.lib"), Error);
}

// ------------------------------------------------------------------
// Arcs check against the kit
// ------------------------------------------------------------------

TEST(ArcsCheck, LibraryCellsFindEveryShippedGroup) {
    for (const auto& name : kLibraryCells) {
        const ArcComparison comparison = compare_arcs(spice_logic(name), kit_cell(name));
        EXPECT_TRUE(comparison.failures.empty()) << name << "\n" << all(comparison.failures);
        for (const auto& row : comparison.rows) EXPECT_FALSE(row.derived_when.empty()) << name << " " << row.kit_when;
    }
    const ArcComparison a221oi = compare_arcs(spice_logic("sg13g2_a221oi_1"), kit_cell("sg13g2_a221oi_1"));
    EXPECT_EQ(a221oi.derived_only.size(), 4u) << all(a221oi.derived_only);
    for (const auto& group : a221oi.derived_only) EXPECT_EQ(group.rfind("C1 to Y combinational when ", 0), 0u) << group;
    for (const auto& name : {"sg13g2_mux4_1", "sg13g2_xnor2_1", "sg13g2_ebufn_2", "sg13g2_nand2_1"}) {
        EXPECT_TRUE(compare_arcs(spice_logic(name), kit_cell(name)).derived_only.empty()) << name;
    }
}

TEST(ArcsCheck, ShippedWhenNotDerivedFails) {
    CellData kit = kit_cell("sg13g2_xnor2_1");
    group_of(kit, "Y", "A", "B").when = "!B";
    const ArcComparison comparison = compare_arcs(spice_logic("sg13g2_xnor2_1"), kit);
    EXPECT_EQ(comparison.failures, (std::vector<std::string>{"kit when !B of A to Y combinational not derived"}));
    EXPECT_EQ(comparison.derived_only, (std::vector<std::string>{"A to Y combinational when B"}));
}

TEST(ArcsCheck, ConditionSenseFlippedInEitherGroup) {
    CellData first = kit_cell("sg13g2_xnor2_1");
    group_of(first, "Y", "A", "!B").timing_sense = "positive_unate";
    EXPECT_EQ(compare_arcs(spice_logic("sg13g2_xnor2_1"), first).failures,
              (std::vector<std::string>{"A to Y combinational when !B: sense negative_unate, kit positive_unate"}));

    CellData second = kit_cell("sg13g2_xnor2_1");
    group_of(second, "Y", "A", "B").timing_sense = "negative_unate";
    EXPECT_EQ(compare_arcs(spice_logic("sg13g2_xnor2_1"), second).failures,
              (std::vector<std::string>{"A to Y combinational when B: sense positive_unate, kit negative_unate"}));
}

TEST(ArcsCheck, DefaultGroupSenseDiffering) {
    CellData kit = kit_cell("sg13g2_nand2_1");
    group_of(kit, "Y", "B", "").timing_sense = "positive_unate";
    EXPECT_EQ(compare_arcs(spice_logic("sg13g2_nand2_1"), kit).failures,
              (std::vector<std::string>{"B to Y combinational: sense negative_unate, kit positive_unate"}));
}

TEST(ArcsCheck, ShippedArcNotDerivedFails) {
    CellLogic logic = spice_logic("sg13g2_nand2_1");
    logic.arcs.erase(logic.arcs.begin());
    const ArcComparison comparison = compare_arcs(logic, kit_cell("sg13g2_nand2_1"));
    EXPECT_EQ(comparison.failures, (std::vector<std::string>{"kit arc A to Y combinational not derived"}));
}

TEST(ArcsCheck, DerivedArcNotShippedIsListed) {
    CellData kit = kit_cell("sg13g2_nand2_1");
    auto& timing = pin_of(kit, "Y").timing;
    timing.erase(std::remove_if(timing.begin(), timing.end(),
                                [](const TimingGroup& group) { return group.related_pin == "A"; }),
                 timing.end());
    const ArcComparison comparison = compare_arcs(spice_logic("sg13g2_nand2_1"), kit);
    EXPECT_TRUE(comparison.failures.empty()) << all(comparison.failures);
    EXPECT_EQ(comparison.derived_only, (std::vector<std::string>{"A to Y combinational without when"}));
}

TEST(ArcsCheck, GarbledOrMisplacedKitWhenFails) {
    CellData garbled = kit_cell("sg13g2_xnor2_1");
    group_of(garbled, "Y", "A", "B").when = "!(B";
    EXPECT_THROW(compare_arcs(spice_logic("sg13g2_xnor2_1"), garbled), Error);

    CellData related = kit_cell("sg13g2_xnor2_1");
    group_of(related, "Y", "A", "B").when = "A&B";
    EXPECT_THROW(compare_arcs(spice_logic("sg13g2_xnor2_1"), related), Error);

    CellData unknown = kit_cell("sg13g2_xnor2_1");
    group_of(unknown, "Y", "A", "B").when = "C";
    EXPECT_THROW(compare_arcs(spice_logic("sg13g2_xnor2_1"), unknown), Error);
}

// ------------------------------------------------------------------
// Derived conditions against the kit function
// ------------------------------------------------------------------

TEST(ArcsCheck, ConditionSenseAgainstFunction) {
    CellLogic logic = spice_logic("sg13g2_xnor2_1");
    for (auto& arc : logic.arcs) {
        if (arc.input == "A") arc.conditions[1].sense = Sense::NegativeUnate;
    }
    const auto failures = compare_arcs(logic, kit_cell("sg13g2_xnor2_1")).failures;
    EXPECT_TRUE(mentions(failures, "A to Y combinational at B=1: sense negative_unate, kit function positive_unate"))
        << all(failures);
}

TEST(ArcsCheck, StateMissingOrRepeatedFails) {
    CellLogic missing = spice_logic("sg13g2_mux4_1");
    for (auto& arc : missing.arcs) {
        if (arc.input == "A0") arc.conditions[0].side_states.pop_back();
    }
    EXPECT_TRUE(mentions(compare_arcs(missing, kit_cell("sg13g2_mux4_1")).failures,
                         "no condition holds it"));

    CellLogic repeated = spice_logic("sg13g2_xnor2_1");
    for (auto& arc : repeated.arcs) {
        if (arc.input == "A") arc.conditions[1].side_states = arc.conditions[0].side_states;
    }
    const auto failures = compare_arcs(repeated, kit_cell("sg13g2_xnor2_1")).failures;
    EXPECT_TRUE(mentions(failures, "the state is in two conditions")) << all(failures);
    EXPECT_TRUE(mentions(failures, "at B=1: the kit function switches Y there")) << all(failures);
}

TEST(ArcsCheck, StateThatDoesNotSwitchFails) {
    CellLogic logic = spice_logic("sg13g2_nand2_1");
    logic.arcs[0].conditions[0].side_states.push_back({{"B", false}});
    EXPECT_TRUE(mentions(compare_arcs(logic, kit_cell("sg13g2_nand2_1")).failures,
                         "A to Y combinational at B=0: the kit function does not switch Y there"));
}

TEST(ArcsCheck, WhenOrSdfTextNotHoldingItsStates) {
    CellLogic when = spice_logic("sg13g2_xnor2_1");
    for (auto& arc : when.arcs) {
        if (arc.input == "A") arc.conditions[0].liberty = "B";
    }
    EXPECT_TRUE(mentions(compare_arcs(when, kit_cell("sg13g2_xnor2_1")).failures,
                         "when \"B\" does not hold exactly its states"));

    CellLogic sdf = spice_logic("sg13g2_xnor2_1");
    for (auto& arc : sdf.arcs) {
        if (arc.input == "A") arc.conditions[0].sdf = "B == 1'b1";
    }
    EXPECT_TRUE(mentions(compare_arcs(sdf, kit_cell("sg13g2_xnor2_1")).failures,
                         "sdf_cond \"B == 1'b1\" does not hold exactly its states"));
}

TEST(ArcsCheck, SdfConditionValues) {
    const Assignment values = {{"B", false}, {"C", true}};
    EXPECT_TRUE(checks::evaluate_sdf_condition("B == 1'b0 && C == 1'b1", values));
    EXPECT_FALSE(checks::evaluate_sdf_condition("B == 1'b1 && C == 1'b1", values));
    EXPECT_FALSE(checks::evaluate_sdf_condition("B == 1'b0 && C == 1'b0", values));
    EXPECT_TRUE(checks::evaluate_sdf_condition("C==1'b1", values));
    EXPECT_THROW(checks::evaluate_sdf_condition("B = 1'b0", values), Error);
    EXPECT_THROW(checks::evaluate_sdf_condition("B == 1'b0 &&", values), Error);
    EXPECT_THROW(checks::evaluate_sdf_condition("D == 1'b0", values), Error);
    EXPECT_THROW(checks::evaluate_sdf_condition("", values), Error);
}

// ------------------------------------------------------------------
// Netlist forms and the document
// ------------------------------------------------------------------

TEST(ArcsCheck, FormsDifferingAreNamed) {
    const Cell spice = read_spice_cell(kit::stdcell_spice(), "sg13g2_nand2_1");
    Cell cdl = spice;
    for (auto& transistor : cdl.transistors) transistor.name[0] = 'M';
    EXPECT_TRUE(checks::form_differences(spice, cdl).empty());

    Cell gate = cdl;
    gate.transistors[0].gate = "net9";
    EXPECT_EQ(checks::form_differences(spice, gate).size(), 1u);

    Cell width = cdl;
    width.transistors[1].geometry.w *= 1.001;
    EXPECT_EQ(checks::form_differences(spice, width).size(), 1u);

    Cell fewer = cdl;
    fewer.transistors.pop_back();
    EXPECT_EQ(checks::form_differences(spice, fewer).size(), 1u);
    EXPECT_EQ(checks::form_differences(fewer, spice).size(), 1u);

    CellLogic flipped = spice_logic("sg13g2_xnor2_1");
    flipped.arcs[0].conditions[0].sense = Sense::PositiveUnate;
    EXPECT_EQ(checks::logic_differences(spice_logic("sg13g2_xnor2_1"), flipped).size(), 1u);
    EXPECT_EQ(checks::logic_differences(flipped, spice_logic("sg13g2_xnor2_1")).size(), 1u);
}

TEST(ArcsDocument, RowsAndFirstDifferingLine) {
    const ArcComparison xnor = compare_arcs(spice_logic("sg13g2_xnor2_1"), kit_cell("sg13g2_xnor2_1"));
    const std::string document = checks::arcs_document({xnor}, "kit.lib", "the tool");
    EXPECT_EQ(document.rfind("..\n", 0), 0u);
    EXPECT_NE(document.find("   the tool\n"), std::string::npos);
    EXPECT_NE(document.find("2.1 sg13g2_xnor2_1\n------------------\n"), std::string::npos);
    EXPECT_NE(document.find("     - ``!B``\n     - negative_unate\n     - ``!B``\n     - negative_unate\n"),
              std::string::npos);
    EXPECT_NE(document.find("     - none\n     - non_unate\n     - none\n     - non_unate\n"), std::string::npos);
    EXPECT_EQ(document.find(" \n"), std::string::npos);

    EXPECT_EQ(checks::first_differing_line(document, document), 0u);
    EXPECT_EQ(checks::first_differing_line("a\nb\nc\n", "a\nb\nd\n"), 3u);
    EXPECT_EQ(checks::first_differing_line("a\nb\nd\n", "a\nb\nc\n"), 3u);
    EXPECT_EQ(checks::first_differing_line("a\nb\n", "a\nb\nc\n"), 3u);
    EXPECT_EQ(checks::first_differing_line("a\nb\nc\n", "a\nb\n"), 3u);
    EXPECT_EQ(checks::first_differing_line("a\nb", "a\nb\n"), 3u);
}

}  // namespace oa
