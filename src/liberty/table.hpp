// ------------------------------------------------------------------
// table.hpp  NLDM table checks and OpenSTA lookup
// ------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "liberty/model.hpp"

namespace oa {

// At least two finite entries, strictly increasing; throws naming what
void check_index(const std::vector<double>& index, const std::string& what);

// Index sizes match the rows and columns, every value finite
void check_table(const TimingTable& table, const std::string& what);

// Lower entry of the interval used for value, clamped to the first and last
// interval as OpenSTA's TableAxis::findAxisIndex does
std::size_t axis_interval(const std::vector<double>& index, double value);

// Bilinear lookup in the manner of OpenSTA's Table2::findValue. Points
// outside the grid extrapolate linearly from the end interval, and an axis
// of one entry is constant. OpenSTA works in float; this works in double.
// An empty table or one whose rows do not fit its index is an error.
double table_value(const TimingTable& table, double slew, double load);

}  // namespace oa
