// ------------------------------------------------------------------
// plan.hpp  Cells and corners to build, less those left out
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "common/corners.hpp"

namespace oa {

struct BuildPlan {
    std::string name;                      // ci, operandarcs
    std::string kit;
    std::vector<Corner> corners;           // corners with at least one cell to build
    std::vector<Corner> all_corners;       // every corner of the limits file
    std::vector<std::string> cells;        // every cell of the limits file
    std::vector<std::pair<std::string, std::string>> left_out;   // (cell, corner)

    std::vector<std::string> cells_at(const std::string& corner) const;
};

// The limits file's corners and cells, less those that the pending list names
// as left out of the written library: NAME:liberty:CELL/CORNER/present and
// NAME:liberty:CORNER/present. A wildcard row leaves out nothing by itself.
BuildPlan build_plan(const std::filesystem::path& limits, const std::filesystem::path& pending);

}  // namespace oa
