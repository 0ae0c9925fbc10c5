// ------------------------------------------------------------------
// preflight.hpp  Input checks made before any sweep or solve
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "common/plan.hpp"

namespace oa {

// Model section of every corner of the plan, left-out corners included
void check_corner_sections(const BuildPlan& plan);

// Supply of every corner, left-out corners included, against the sweep
// rule: positive, with grids that reach kSweepMargin above it for the edges'
// overshoot and end no higher than kSweepCeiling
void check_corner_supplies(const BuildPlan& plan);

// Every cell of the plan in the kit's SPICE netlist
void check_cells(const BuildPlan& plan);

// Mismatch seed file of the decks and replay checks
void check_variation();

// Each program on PATH
void check_programs(const std::vector<std::string>& programs);

// Makes the folder if needed and writes and removes a probe file in it
void check_writable_folder(const std::filesystem::path& folder, const std::string& what);

}  // namespace oa
