// ------------------------------------------------------------------
// grid.cpp  Slew index extension and table grid refinement
// ------------------------------------------------------------------
#include "liberty/grid.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <utility>

#include "common/error.hpp"
#include "common/workers.hpp"
#include "liberty/table.hpp"

namespace oa {

// ------------------------------------------------------------------
// Slew index extension
// ------------------------------------------------------------------

std::vector<double> extend_slew_index(const std::vector<double>& index, double largest_transition,
                                      std::size_t max_entries) {
    check_index(index, "slew index");
    if (index.front() <= 0.0) throw Error("slew index must start above 0");
    if (!std::isfinite(largest_transition) || largest_transition <= 0.0) {
        throw Error("largest output transition must be a positive number");
    }

    double ratio = index.back() / index[index.size() - 2];
    std::vector<double> result = index;
    while (result.back() < largest_transition) {
        if (result.size() >= max_entries) {
            throw Error("slew index needs more than " + std::to_string(max_entries) +
                        " entries to reach " + std::to_string(largest_transition) + " ns");
        }
        result.push_back(result.back() * ratio);
    }
    return result;
}

// ------------------------------------------------------------------
// Evaluation
// ------------------------------------------------------------------

GridEvaluator parallel_evaluator(PointEvaluator point, int workers) {
    return [point = std::move(point), workers](const std::vector<GridSample>& samples) {
        std::vector<GridValues> results(samples.size());
        run_jobs(samples.size(), workers, [&](std::size_t index, int worker) {
            results[index] = point(samples[index], worker);
        });
        return results;
    };
}

namespace {

using Point = std::pair<double, double>;

class SampleCache {
public:
    explicit SampleCache(const GridEvaluator& evaluate) : evaluate_(evaluate) {}

    void fetch(const std::vector<GridSample>& samples) {
        std::vector<GridSample> batch;
        std::map<Point, bool> queued;
        for (const auto& sample : samples) {
            Point key{sample.slew, sample.load};
            if (values_.count(key) != 0 || queued.count(key) != 0) continue;
            queued[key] = true;
            batch.push_back(sample);
        }
        if (batch.empty()) return;

        std::vector<GridValues> results = evaluate_(batch);
        if (results.size() != batch.size()) {
            throw Error("grid evaluator returned " + std::to_string(results.size()) +
                        " results for " + std::to_string(batch.size()) + " samples");
        }
        for (std::size_t k = 0; k < batch.size(); ++k) {
            const GridValues& values = results[k];
            if (table_count_ == 0) table_count_ = values.size();
            if (values.empty() || values.size() != table_count_) {
                throw Error("grid evaluator returned " + std::to_string(values.size()) +
                            " values where " + std::to_string(table_count_) + " were expected");
            }
            for (double value : values) {
                if (!std::isfinite(value)) {
                    throw Error("grid evaluator returned a non-finite value at slew " +
                                std::to_string(batch[k].slew) + " ns, load " +
                                std::to_string(batch[k].load) + " pF");
                }
            }
            values_[{batch[k].slew, batch[k].load}] = values;
        }
        evaluations_ += batch.size();
    }

    const GridValues& at(double slew, double load) const { return values_.at({slew, load}); }
    std::size_t table_count() const { return table_count_; }
    std::size_t evaluations() const { return evaluations_; }

private:
    const GridEvaluator& evaluate_;
    std::map<Point, GridValues> values_;
    std::size_t table_count_ = 0;
    std::size_t evaluations_ = 0;
};

// Worst miss at one test point over every table, as a multiple of its limit
struct Miss {
    double ratio = 0.0;
    OpenInterval detail;
};

double middle(const std::vector<double>& index, std::size_t i) {
    return (index[i] + index[i + 1]) / 2.0;
}

}  // namespace

// ------------------------------------------------------------------
// Refinement
// ------------------------------------------------------------------

TimingTable RefinedGrid::table(std::size_t which) const {
    if (which >= values.size()) throw Error("refined grid has no table " + std::to_string(which));
    return {index_1, index_2, values[which]};
}

RefinedGrid refine_grid(const std::vector<double>& index_1, const std::vector<double>& index_2,
                        const GridEvaluator& evaluate, const GridLimits& limits) {
    check_index(index_1, "slew index");
    check_index(index_2, "load index");
    if (!(limits.relative > 0.0) || !(limits.absolute >= 0.0) || limits.max_points < 2) {
        throw Error("grid limits need a positive relative limit and at least two points");
    }
    if (!(limits.beyond_ratio >= 1.0) || (limits.beyond_points != 0 && limits.beyond_points < limits.max_points)) {
        throw Error("grid limits need a beyond ratio of at least 1 and no fewer beyond points than points");
    }

    RefinedGrid grid;
    grid.index_1 = index_1;
    grid.index_2 = index_2;
    SampleCache cache(evaluate);

    while (true) {
        ++grid.passes;
        const auto& slews = grid.index_1;
        const auto& loads = grid.index_2;
        const std::size_t n1 = slews.size();
        const std::size_t n2 = loads.size();

        // Nodes and test points
        std::vector<GridSample> samples;
        for (double slew : slews) {
            for (double load : loads) samples.push_back({slew, load});
        }
        for (std::size_t i = 0; i + 1 < n1; ++i) {
            for (double load : loads) samples.push_back({middle(slews, i), load});
        }
        for (double slew : slews) {
            for (std::size_t j = 0; j + 1 < n2; ++j) samples.push_back({slew, middle(loads, j)});
        }
        for (std::size_t i = 0; i + 1 < n1; ++i) {
            for (std::size_t j = 0; j + 1 < n2; ++j) {
                samples.push_back({middle(slews, i), middle(loads, j)});
            }
        }
        cache.fetch(samples);

        // Current tables
        const std::size_t tables = cache.table_count();
        grid.values.assign(tables, std::vector<std::vector<double>>(n1, std::vector<double>(n2)));
        for (std::size_t i = 0; i < n1; ++i) {
            for (std::size_t j = 0; j < n2; ++j) {
                const GridValues& values = cache.at(slews[i], loads[j]);
                for (std::size_t t = 0; t < tables; ++t) grid.values[t][i][j] = values[t];
            }
        }
        std::vector<TimingTable> current;
        for (std::size_t t = 0; t < tables; ++t) current.push_back(grid.table(t));

        auto miss_at = [&](int axis, double slew, double load, double lower, double upper) {
            Miss worst;
            const GridValues& expected = cache.at(slew, load);
            for (std::size_t t = 0; t < tables; ++t) {
                double interpolated = table_value(current[t], slew, load);
                double allowed = std::max(limits.relative * std::fabs(expected[t]), limits.absolute);
                double error = std::fabs(interpolated - expected[t]);
                double ratio = allowed > 0.0 ? error / allowed : (error > 0.0 ? INFINITY : 0.0);
                if (ratio > worst.ratio || t == 0) {
                    worst.ratio = ratio;
                    worst.detail = {axis, lower, upper, t, {slew, load}, expected[t], interpolated};
                }
            }
            return worst;
        };

        // Midpoints along each axis
        std::vector<std::vector<Miss>> along_1(n1 - 1, std::vector<Miss>(n2));
        std::vector<std::vector<Miss>> along_2(n1, std::vector<Miss>(n2 - 1));
        std::vector<Miss> worst_1(n1 - 1);
        std::vector<Miss> worst_2(n2 - 1);
        for (std::size_t i = 0; i + 1 < n1; ++i) {
            for (std::size_t j = 0; j < n2; ++j) {
                along_1[i][j] = miss_at(1, middle(slews, i), loads[j], slews[i], slews[i + 1]);
                if (along_1[i][j].ratio > worst_1[i].ratio) worst_1[i] = along_1[i][j];
            }
        }
        for (std::size_t i = 0; i < n1; ++i) {
            for (std::size_t j = 0; j + 1 < n2; ++j) {
                along_2[i][j] = miss_at(2, slews[i], middle(loads, j), loads[j], loads[j + 1]);
                if (along_2[i][j].ratio > worst_2[j].ratio) worst_2[j] = along_2[i][j];
            }
        }

        // Cell centres go to the axis whose edges miss more, slew on a tie
        for (std::size_t i = 0; i + 1 < n1; ++i) {
            for (std::size_t j = 0; j + 1 < n2; ++j) {
                double edge_1 = std::max(along_1[i][j].ratio, along_1[i][j + 1].ratio);
                double edge_2 = std::max(along_2[i][j].ratio, along_2[i + 1][j].ratio);
                if (edge_1 >= edge_2) {
                    Miss centre = miss_at(1, middle(slews, i), middle(loads, j), slews[i], slews[i + 1]);
                    if (centre.ratio > worst_1[i].ratio) worst_1[i] = centre;
                } else {
                    Miss centre = miss_at(2, middle(slews, i), middle(loads, j), loads[j], loads[j + 1]);
                    if (centre.ratio > worst_2[j].ratio) worst_2[j] = centre;
                }
            }
        }

        // Split the worst intervals that still fit
        auto split = [&](std::vector<double>& index, const std::vector<Miss>& worst,
                         std::vector<OpenInterval>& open) {
            std::vector<std::size_t> failing;
            for (std::size_t k = 0; k < worst.size(); ++k) {
                if (worst[k].ratio > 1.0) failing.push_back(k);
            }
            std::stable_sort(failing.begin(), failing.end(), [&](std::size_t a, std::size_t b) {
                return worst[a].ratio > worst[b].ratio;
            });
            const std::size_t size = index.size();
            const std::size_t room = limits.max_points > size ? limits.max_points - size : 0;
            const std::size_t beyond_room = limits.beyond_points > size ? limits.beyond_points - size : 0;
            std::vector<double> added;
            for (std::size_t k = 0; k < failing.size(); ++k) {
                const bool beyond = worst[failing[k]].ratio > limits.beyond_ratio;
                if (added.size() < room || (beyond && added.size() < beyond_room)) {
                    added.push_back(middle(index, failing[k]));
                } else {
                    open.push_back(worst[failing[k]].detail);
                }
            }
            index.insert(index.end(), added.begin(), added.end());
            std::sort(index.begin(), index.end());
            return added.size();
        };

        std::vector<OpenInterval> open;
        std::vector<double> next_1 = grid.index_1;
        std::vector<double> next_2 = grid.index_2;
        std::size_t added = split(next_1, worst_1, open) + split(next_2, worst_2, open);
        if (added == 0) {
            grid.open = open;
            grid.evaluations = cache.evaluations();
            return grid;
        }
        grid.index_1 = next_1;
        grid.index_2 = next_2;
    }
}

std::string describe(const OpenInterval& interval) {
    const char* axis = interval.axis == 1 ? "slew" : "load";
    const char* unit = interval.axis == 1 ? "ns" : "pF";
    double error = interval.expected != 0.0
                       ? 100.0 * (interval.interpolated - interval.expected) / std::fabs(interval.expected)
                       : 0.0;
    double picoseconds = 1000.0 * (interval.interpolated - interval.expected);
    char buffer[256];
    std::snprintf(buffer, sizeof buffer,
                  "%s %.6g to %.6g %s still open: table %zu at slew %.6g ns, load %.6g pF "
                  "is %.6g ns, grid gives %.6g ns (%+.2f%%, %+.2f ps)",
                  axis, interval.lower, interval.upper, unit, interval.table, interval.sample.slew,
                  interval.sample.load, interval.expected, interval.interpolated, error, picoseconds);
    return buffer;
}

// ------------------------------------------------------------------
// Specification bound
// ------------------------------------------------------------------

IntervalMiss classify(const OpenInterval& interval, const AccuracyBound& bound) {
    if (!(bound.relative > 0.0) || !(bound.absolute > 0.0)) {
        throw Error("the accuracy bound needs a positive relative and absolute limit");
    }
    if (!std::isfinite(interval.expected) || !std::isfinite(interval.interpolated)) {
        throw Error("open interval carries a non-finite value");
    }

    IntervalMiss miss;
    miss.absolute = std::fabs(interval.interpolated - interval.expected);
    if (interval.expected != 0.0) {
        miss.relative = miss.absolute / std::fabs(interval.expected);
    } else {
        miss.relative = miss.absolute > 0.0 ? INFINITY : 0.0;
    }
    miss.excess = std::min(miss.relative / bound.relative, miss.absolute / bound.absolute);
    miss.beyond = miss.relative > bound.relative && miss.absolute > bound.absolute;
    return miss;
}

int worst_beyond(const std::vector<OpenInterval>& open, const AccuracyBound& bound) {
    int worst = -1;
    double largest = 0.0;
    for (std::size_t k = 0; k < open.size(); ++k) {
        const IntervalMiss miss = classify(open[k], bound);
        if (miss.beyond && (worst < 0 || miss.excess > largest)) {
            worst = static_cast<int>(k);
            largest = miss.excess;
        }
    }
    return worst;
}

std::string miss_text(const OpenInterval& interval) {
    const IntervalMiss miss = classify(interval);
    char buffer[160];
    std::snprintf(buffer, sizeof buffer, "misses by %.2f%% (%.2f ps) at slew %.6g ns, load %.6g pF",
                  100.0 * miss.relative, 1000.0 * miss.absolute, interval.sample.slew,
                  interval.sample.load);
    return buffer;
}

}  // namespace oa
