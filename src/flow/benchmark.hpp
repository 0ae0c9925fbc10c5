// ------------------------------------------------------------------
// benchmark.hpp  Solver against ngspice timing per corner
// ------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "checks/unseen.hpp"
#include "common/plan.hpp"
#include "logic/logic.hpp"
#include "solver/stimulus.hpp"

namespace oa {

// Every side state of each timing group's rise and fall edge at each of the
// points (s and F), as characterise solves them. A point that several groups
// share is kept once. A three-state group is an error naming it, because the
// batched deck holds no output at its start level.
std::vector<ArcPoint> benchmark_arc_points(const CellLogic& logic, const std::vector<checks::TablePoint>& points);

// Times the solver and batched ngspice runs on the same arc points of one
// cell at every corner of the plan, each tool `repeats` times, and prints the
// figures of each corner. Returns 0 once every corner is measured, whether or
// not the budget is met. A point that fails in either is an error naming it.
constexpr int kBenchmarkRepeats = 3;
int run_benchmark(const BuildPlan& plan, const std::string& cell, int repeats, int workers, std::ostream& out);

}  // namespace oa
