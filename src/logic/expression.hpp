// ------------------------------------------------------------------
// expression.hpp  Liberty boolean expressions, written and evaluated
// ------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "netlist/netlist.hpp"

namespace oa {

enum class Truth { False, True, DontCare };

// Short Liberty expression for a truth table; inputs[0] is the most
// significant bit of the row number
std::string liberty_expression(const std::vector<std::string>& inputs,
                               const std::vector<Truth>& table);

// Value of a Liberty expression (! ' ^ & * space + | and parentheses)
bool evaluate_expression(const std::string& expression, const Assignment& values);

}  // namespace oa
