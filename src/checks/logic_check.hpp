// ------------------------------------------------------------------
// logic_check.hpp  Derived functions and arcs against the kit
// ------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "liberty/model.hpp"
#include "logic/logic.hpp"
#include "netlist/netlist.hpp"

namespace oa::checks {

// ------------------------------------------------------------------
// Netlist forms
// ------------------------------------------------------------------

// Transistors of the SPICE and CDL forms of one cell, paired by name less its
// first letter (XN0 with MN0): ports, terminals and geometry must agree
std::vector<std::string> form_differences(const Cell& spice, const Cell& cdl);

// Functions, three_state and arcs of the two forms, field by field
std::vector<std::string> logic_differences(const CellLogic& spice, const CellLogic& cdl);

// ------------------------------------------------------------------
// Function check
// ------------------------------------------------------------------

struct FunctionComparison {
    std::string cell;
    unsigned rows = 0;                     // truth table rows compared per output
    std::vector<std::string> differences;  // one per differing row and output
};

// Every row of the full truth table, per output: the switch-level level, the
// derived function and three_state read back from their text, and the kit's
// function and three_state must agree. The function is compared on Z rows
// too. A kit pin that the netlist lacks, or the other way round, a missing
// kit function and a garbled expression are errors.
FunctionComparison compare_functions(const CellLogic& logic, const CellData& kit);

// ------------------------------------------------------------------
// Arcs check
// ------------------------------------------------------------------

// One timing group, as derived, as shipped, or both
struct GroupRow {
    std::string related_pin;
    std::string output;
    std::string timing_type;
    std::string derived_when;    // "-" for a group without when, empty when not derived
    std::string derived_sense;
    std::string kit_when;        // as the kit writes it; "-" without when, empty when not shipped
    std::string kit_sense;
};

struct ArcComparison {
    std::string cell;
    std::vector<GroupRow> rows;
    std::vector<std::string> failures;     // shipped items not found, conditions against the function
    std::vector<std::string> derived_only; // derived groups that the kit lacks
};

// Each shipped timing group must be found: a group without when by related
// pin, timing type and the derived union sense, a group with when by a
// derived condition of the same arc that holds exactly the side states where
// the kit's when is true, with the same sense. Every derived condition is
// also checked against the kit's function: its side states must switch the
// output with its sense, no state may sit in two conditions, together they
// must hold every state that switches the output, and its when and sdf_cond
// text read back must select exactly its states.
ArcComparison compare_arcs(const CellLogic& logic, const CellData& kit);

// Value of an sdf_cond ("B == 1'b0 && C == 1'b1"); a garbled term or an
// unknown pin is an error
bool evaluate_sdf_condition(const std::string& condition, const Assignment& values);

// Text of doc/arcs_vs_kit.rst for the compared cells
std::string arcs_document(const std::vector<ArcComparison>& cells, const std::string& kit_liberty,
                          const std::string& command);

// First line where two texts differ, 1-based; 0 when they are equal
size_t first_differing_line(const std::string& first, const std::string& second);

}  // namespace oa::checks
