// ------------------------------------------------------------------
// lef.hpp  Cell size from the kit LEF
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>

namespace oa {

struct CellSize {
    double width  = 0.0;   // um
    double height = 0.0;   // um
    double area() const { return width * height; }
};

// SIZE w BY h of MACRO cell. A missing macro, a macro without SIZE or a
// garbled SIZE line is an error naming file and line.
CellSize read_cell_size(const std::filesystem::path& lef, const std::string& cell);
CellSize parse_cell_size(const std::string& text, const std::string& origin, const std::string& cell);

}  // namespace oa
