// ------------------------------------------------------------------
// functions.hpp  Truth table and Liberty functions of a cell
// ------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "logic/switch_level.hpp"
#include "netlist/netlist.hpp"

namespace oa {

struct CellLogic;

// Row bits: names[0] is the most significant
Assignment assignment_of(const std::vector<std::string>& names, unsigned row);
unsigned row_of(const std::vector<std::string>& names, const Assignment& assignment);

// Levels of every node for every input row; X on a stage output or cell
// output, or Z on a net that drives gates, is an error
std::vector<Levels> truth_table(const CellLogic& logic);

// Function and three-state expressions
void write_functions(CellLogic& logic, const std::vector<Levels>& rows);

}  // namespace oa
