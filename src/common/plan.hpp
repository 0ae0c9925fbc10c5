// ------------------------------------------------------------------
// plan.hpp  Cells and corners to build, less those left out
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "common/corners.hpp"

namespace oa {

// Timing group left out of the written library by a pending row
struct ArcRow {
    std::string key;           // CELL/CORNER/RELATED/OUTPUT[/TYPE][/when=WHEN]
    std::string cell;
    std::string corner;
    std::string related_pin;
    std::string output;
    std::string when;          // Liberty when text without spaces; empty for none
    std::string reason;
    int line = 0;
};

struct BuildPlan {
    std::string name;                      // ci, operandarcs
    std::string kit;
    std::filesystem::path pending;
    std::vector<Corner> corners;           // corners with at least one cell to build
    std::vector<Corner> all_corners;       // every corner of the limits file
    std::vector<std::string> cells;        // every cell of the limits file
    std::vector<std::pair<std::string, std::string>> left_out;   // (cell, corner)
    std::vector<ArcRow> arcs_left_out;

    std::vector<std::string> cells_at(const std::string& corner) const;

    // Row whose key is the given one, or null
    const ArcRow* arc_row(const std::string& key) const;
};

// Key of a timing group in an arc row. A three-state group's key carries its
// timing type. Spaces are removed from the when text because a row's key ends
// at the first space.
std::string arc_key(const std::string& cell, const std::string& corner, const std::string& related_pin,
                    const std::string& output, const std::string& when,
                    const std::string& timing_type = "combinational");

// The limits file's corners and cells, less those that the pending list names
// as left out of the written library: NAME:liberty:CELL/CORNER/present and
// NAME:liberty:CORNER/present. A wildcard row leaves out nothing by itself.
// Rows arc:CELL/CORNER/RELATED/OUTPUT[/TYPE][/when=WHEN] followed by a reason
// name timing groups left out (TYPE is three_state_enable or
// three_state_disable), and arc:* leaves out none.
BuildPlan build_plan(const std::filesystem::path& limits, const std::filesystem::path& pending);

}  // namespace oa
