// ------------------------------------------------------------------
// expression.hpp  Liberty boolean expressions for checks
// ------------------------------------------------------------------
#pragma once

#include <map>
#include <set>
#include <string>

namespace oa::checks {

// Liberty syntax: ! and ' invert, ^ is xor, & * and a space are and, | + are or.
// A garbled expression or a pin without a value is an error.
bool evaluate_expression(const std::string& expression, const std::map<std::string, bool>& values);

std::set<std::string> expression_pins(const std::string& expression);

}  // namespace oa::checks
