// ------------------------------------------------------------------
// grid.hpp  Slew index extension and table grid refinement
// ------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <functional>
#include <string>
#include <vector>

#include "liberty/model.hpp"

namespace oa {

// ------------------------------------------------------------------
// Slew index extension
// ------------------------------------------------------------------

// Appends entries above the last one, each the previous times the index's own
// last ratio, until the last entry reaches largest_transition (ns).
std::vector<double> extend_slew_index(const std::vector<double>& index, double largest_transition,
                                      std::size_t max_entries = 64);

// ------------------------------------------------------------------
// Refinement
// ------------------------------------------------------------------

struct GridSample {
    double slew = 0.0;   // ns
    double load = 0.0;   // pF
};

// Values of every table at each sample, in sample order. The caller may run
// the samples of one batch in parallel.
using GridValues    = std::vector<double>;
using GridEvaluator = std::function<std::vector<GridValues>(const std::vector<GridSample>&)>;
using PointEvaluator = std::function<GridValues(const GridSample&, int worker)>;

// Batch evaluator on a fixed pool of workers; results keep sample order
GridEvaluator parallel_evaluator(PointEvaluator point, int workers);

struct GridLimits {
    double relative       = 0.025;   // half of the 5% accuracy limit
    double absolute       = 0.001;   // ns, half of 2 ps
    std::size_t max_points = 16;     // per axis
    // Once an axis is full, an interval that misses by more than beyond_ratio
    // times these limits, past the accuracy bound, is still split until the
    // axis holds beyond_points (0 for none past max_points)
    double beyond_ratio        = 2.0;
    std::size_t beyond_points  = 0;
};

struct OpenInterval {
    int axis = 1;                // 1 slew, 2 load
    double lower = 0.0;
    double upper = 0.0;
    std::size_t table = 0;       // which value of the evaluator
    GridSample sample;           // test point with the worst miss
    double expected = 0.0;       // evaluator value there
    double interpolated = 0.0;   // bilinear value of the grid there
};

struct RefinedGrid {
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<std::vector<std::vector<double>>> values;   // [table][i1][i2]
    std::vector<OpenInterval> open;
    std::size_t evaluations = 0;
    std::size_t passes = 0;

    TimingTable table(std::size_t which) const;
};

// Tests the midpoint of every interval along each grid line of both axes and
// the centre of every grid cell against the evaluator. A miss larger than
// both limits adds the midpoint to its axis, worst first, and passes repeat
// until nothing misses or the axes are full. A full axis still takes the
// midpoints of misses past beyond_ratio up to beyond_points. Intervals still
// missing at the end are returned in open.
RefinedGrid refine_grid(const std::vector<double>& index_1, const std::vector<double>& index_2,
                        const GridEvaluator& evaluate, const GridLimits& limits = {});

std::string describe(const OpenInterval& interval);

// ------------------------------------------------------------------
// Specification bound
// ------------------------------------------------------------------

// A table value passes when it is within 5% or within 2 ps of the solver.
// It applies to the delay and transition tables.
struct AccuracyBound {
    double relative = 0.05;
    double absolute = 0.002;   // ns
};

struct IntervalMiss {
    double relative = 0.0;   // of the evaluator value
    double absolute = 0.0;   // ns
    double excess = 0.0;     // the smaller miss as a multiple of its limit
    bool beyond = false;     // over both limits
};

IntervalMiss classify(const OpenInterval& interval, const AccuracyBound& bound = {});

// Index of the open interval furthest beyond the bound, or -1 when every
// one is within it
int worst_beyond(const std::vector<OpenInterval>& open, const AccuracyBound& bound = {});

// "misses by 7.31% (3.20 ps) at slew 0.0186 ns, load 0.0102 pF"
std::string miss_text(const OpenInterval& interval);

}  // namespace oa
