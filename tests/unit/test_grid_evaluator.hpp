// ------------------------------------------------------------------
// test_grid_evaluator.hpp  Grid evaluator from a plain function
// ------------------------------------------------------------------
#pragma once

#include <functional>
#include <vector>

#include "liberty/grid.hpp"

namespace oa {

// Evaluates the samples of a batch one after another
inline GridEvaluator serial(std::function<GridValues(double, double)> function) {
    return [function](const std::vector<GridSample>& samples) {
        std::vector<GridValues> results;
        for (const auto& sample : samples) results.push_back(function(sample.slew, sample.load));
        return results;
    };
}

}  // namespace oa
