// ------------------------------------------------------------------
// test_liberty_grid.cpp  Slew index extension and grid refinement
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <atomic>
#include <cmath>
#include <limits>

#include "test_grid_evaluator.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "liberty/grid.hpp"
#include "liberty/header.hpp"

namespace oa {

namespace {

const double pi = std::acos(-1.0);

// Linear interpolation misses the midpoint of [1, 2] by exactly error, and
// the function there has the given value
GridEvaluator quadratic_in_slew(double value, double error) {
    double curvature = 4.0 * error;
    double offset = value - error;
    return serial([=](double slew, double) { return GridValues{offset + curvature * (slew - 1) * (slew - 1)}; });
}

GridEvaluator quadratic_in_load(double value, double error) {
    double curvature = 4.0 * error;
    double offset = value - error;
    return serial([=](double, double load) { return GridValues{offset + curvature * (load - 1) * (load - 1)}; });
}

// Zero on every grid line of [1, 2] x [1, 2], so only the cell centre misses
double centre_bump(double slew, double load) {
    return 0.1 * std::sin(pi * (slew - 1)) * std::sin(pi * (load - 1));
}

// Delay and transition shaped like a gate driving a load
GridValues gate_like(double slew, double load) {
    double delay = 0.015 + 2.2 * load + 0.35 * slew * (1.0 - std::exp(-load / 0.04)) + 0.06 * std::sqrt(slew);
    double transition = 0.012 + 4.1 * load + 0.12 * slew * slew / (slew + 0.3);
    return {delay, transition};
}

const std::vector<double> unit_axis = {1.0, 2.0};

OpenInterval missed(double expected, double interpolated) {
    OpenInterval interval;
    interval.lower = 0.1;
    interval.upper = 0.2;
    interval.sample = {0.15, 0.02};
    interval.expected = expected;
    interval.interpolated = interpolated;
    return interval;
}

// Pass and fail on either side of one edge, the grid above and below the
// solver, and the worst of both orders
void expect_edge(double expected, double passing, double failing) {
    for (double sign : {1.0, -1.0}) {
        OpenInterval pass = missed(expected, expected + sign * passing);
        OpenInterval fail = missed(expected, expected + sign * failing);
        EXPECT_FALSE(classify(pass).beyond) << describe(pass);
        EXPECT_TRUE(classify(fail).beyond) << describe(fail);
        EXPECT_EQ(worst_beyond({pass, fail}), 1);
        EXPECT_EQ(worst_beyond({fail, pass}), 0);
        EXPECT_EQ(worst_beyond({pass}), -1);
    }
}

}  // namespace

// ------------------------------------------------------------------
// Slew index extension
// ------------------------------------------------------------------

TEST(SlewExtension, KitIndexToSlowestCorner) {
    std::vector<double> index = read_liberty_header(kit::typical_liberty()).delay_template.index_1;
    std::vector<double> extended = extend_slew_index(index, 3300.0);
    ASSERT_EQ(extended.size(), 18u);
    EXPECT_GE(extended.back(), 3300.0);
    EXPECT_LT(extended[16], 3300.0);
    double ratio = 2.5074 / 1.263;
    EXPECT_NEAR(ratio, 1.985, 5e-4);
    for (std::size_t i = 7; i < extended.size(); ++i) {
        EXPECT_NEAR(extended[i] / extended[i - 1], ratio, 1e-12);
    }
    for (std::size_t i = 0; i < 7; ++i) EXPECT_EQ(extended[i], index[i]);
}

TEST(SlewExtension, StopsAtFirstEntryCovering) {
    EXPECT_EQ(extend_slew_index({1.0, 2.0}, 8.0), (std::vector<double>{1.0, 2.0, 4.0, 8.0}));
    EXPECT_EQ(extend_slew_index({1.0, 2.0}, 8.001), (std::vector<double>{1.0, 2.0, 4.0, 8.0, 16.0}));
    EXPECT_EQ(extend_slew_index({1.0, 2.0}, 2.0), (std::vector<double>{1.0, 2.0}));
    EXPECT_EQ(extend_slew_index({1.0, 2.0}, 2.001), (std::vector<double>{1.0, 2.0, 4.0}));
    EXPECT_EQ(extend_slew_index({1.0, 2.0}, 0.5), (std::vector<double>{1.0, 2.0}));
}

TEST(SlewExtension, EntryLimitFails) {
    EXPECT_NO_THROW(extend_slew_index({1.0, 2.0}, 8.0, 4));
    EXPECT_THROW(extend_slew_index({1.0, 2.0}, 8.001, 4), Error);
}

TEST(SlewExtension, BadInputFails) {
    EXPECT_THROW(extend_slew_index({1.0}, 8.0), Error);
    EXPECT_THROW(extend_slew_index({2.0, 1.0}, 8.0), Error);
    EXPECT_THROW(extend_slew_index({0.0, 1.0}, 8.0), Error);
    EXPECT_THROW(extend_slew_index({1.0, 2.0}, 0.0), Error);
    EXPECT_THROW(extend_slew_index({1.0, 2.0}, std::numeric_limits<double>::quiet_NaN()), Error);
}

// ------------------------------------------------------------------
// Refinement limits
// ------------------------------------------------------------------

TEST(GridRefinement, RelativeMissJustPastLimitSplits) {
    RefinedGrid grid = refine_grid(unit_axis, unit_axis, quadratic_in_slew(1.0, 0.02501));
    EXPECT_EQ(grid.index_1, (std::vector<double>{1.0, 1.5, 2.0}));
    EXPECT_EQ(grid.index_2, unit_axis);
    EXPECT_TRUE(grid.open.empty());
    EXPECT_EQ(grid.passes, 2u);
}

TEST(GridRefinement, RelativeMissJustInsideLimitKeepsGrid) {
    RefinedGrid grid = refine_grid(unit_axis, unit_axis, quadratic_in_slew(1.0, 0.02499));
    EXPECT_EQ(grid.index_1, unit_axis);
    EXPECT_EQ(grid.passes, 1u);
}

TEST(GridRefinement, AbsoluteMissJustPastLimitSplits) {
    RefinedGrid grid = refine_grid(unit_axis, unit_axis, quadratic_in_load(0.01, 0.00101));
    EXPECT_EQ(grid.index_1, unit_axis);
    EXPECT_EQ(grid.index_2, (std::vector<double>{1.0, 1.5, 2.0}));
}

TEST(GridRefinement, AbsoluteMissJustInsideLimitKeepsGrid) {
    // 9.9% off but under 1 ps, so the larger absolute limit holds
    RefinedGrid grid = refine_grid(unit_axis, unit_axis, quadratic_in_load(0.01, 0.00099));
    EXPECT_EQ(grid.index_2, unit_axis);
}

TEST(GridRefinement, CentreMissIsFound) {
    GridLimits full;
    full.max_points = 2;
    RefinedGrid grid = refine_grid(unit_axis, unit_axis,
                                   serial([](double s, double l) { return GridValues{1.0 + centre_bump(s, l)}; }),
                                   full);
    ASSERT_EQ(grid.open.size(), 1u);
    EXPECT_EQ(grid.open[0].axis, 1);
    EXPECT_EQ(grid.open[0].sample.slew, 1.5);
    EXPECT_EQ(grid.open[0].sample.load, 1.5);
    EXPECT_NEAR(grid.open[0].expected, 1.1, 1e-12);
    EXPECT_NEAR(grid.open[0].interpolated, 1.0, 1e-12);
}

TEST(GridRefinement, CentreMissConverges) {
    RefinedGrid grid = refine_grid(unit_axis, unit_axis,
                                   serial([](double s, double l) { return GridValues{1.0 + centre_bump(s, l)}; }));
    EXPECT_TRUE(grid.open.empty());
    EXPECT_GT(grid.index_1.size(), 2u);
    EXPECT_GT(grid.index_2.size(), 2u);
}

// ------------------------------------------------------------------
// Choices between intervals, both orders
// ------------------------------------------------------------------

TEST(GridRefinement, CentreGoesToAxisWithLargerEdgeMiss) {
    GridLimits full;
    full.max_points = 2;
    auto with_load_edge = serial([](double s, double l) {
        return GridValues{1.0 + centre_bump(s, l) + 0.002 * (l - 1) * (l - 1)};
    });
    auto with_slew_edge = serial([](double s, double l) {
        return GridValues{1.0 + centre_bump(s, l) + 0.002 * (s - 1) * (s - 1)};
    });
    RefinedGrid load_grid = refine_grid(unit_axis, unit_axis, with_load_edge, full);
    RefinedGrid slew_grid = refine_grid(unit_axis, unit_axis, with_slew_edge, full);
    ASSERT_EQ(load_grid.open.size(), 1u);
    ASSERT_EQ(slew_grid.open.size(), 1u);
    EXPECT_EQ(load_grid.open[0].axis, 2);
    EXPECT_EQ(slew_grid.open[0].axis, 1);
}

TEST(GridRefinement, WorstIntervalTakesLastPoint) {
    // Curvature a on [1, 2] and b on [2, 3], linear elsewhere in the sense
    // that the other interval's midpoint is exact
    auto piecewise = [](double a, double b) {
        return [=](double slew) {
            if (slew <= 2.0) return 1.0 + a * (slew - 1) * (slew - 1);
            return 1.0 + a + 2 * a * (slew - 2) + b * (slew - 2) * (slew - 2);
        };
    };
    GridLimits room_for_one;
    room_for_one.max_points = 4;
    const std::vector<double> axis = {1.0, 2.0, 3.0};

    auto right_worse = piecewise(0.4, 1.2);
    RefinedGrid right = refine_grid(axis, unit_axis,
                                    serial([&](double s, double) { return GridValues{right_worse(s)}; }),
                                    room_for_one);
    EXPECT_EQ(right.index_1, (std::vector<double>{1.0, 2.0, 2.5, 3.0}));

    auto mirrored = [&](double s) { return right_worse(4.0 - s); };
    RefinedGrid left = refine_grid(axis, unit_axis,
                                   serial([&](double s, double) { return GridValues{mirrored(s)}; }),
                                   room_for_one);
    EXPECT_EQ(left.index_1, (std::vector<double>{1.0, 1.5, 2.0, 3.0}));

    bool right_open = false;
    for (const auto& interval : right.open) right_open |= interval.lower == 1.0 && interval.upper == 2.0;
    bool left_open = false;
    for (const auto& interval : left.open) left_open |= interval.lower == 2.0 && interval.upper == 3.0;
    EXPECT_TRUE(right_open);
    EXPECT_TRUE(left_open);
}

TEST(GridRefinement, WorstTableNamedInOpenInterval) {
    GridLimits full;
    full.max_points = 2;
    auto second_worse = serial([](double s, double) {
        return GridValues{1.0 + 0.2 * (s - 1) * (s - 1), 1.0 + 0.4 * (s - 1) * (s - 1)};
    });
    auto first_worse = serial([](double s, double) {
        return GridValues{1.0 + 0.4 * (s - 1) * (s - 1), 1.0 + 0.2 * (s - 1) * (s - 1)};
    });
    RefinedGrid second = refine_grid(unit_axis, unit_axis, second_worse, full);
    RefinedGrid first = refine_grid(unit_axis, unit_axis, first_worse, full);
    ASSERT_FALSE(second.open.empty());
    ASSERT_FALSE(first.open.empty());
    EXPECT_EQ(second.open[0].table, 1u);
    EXPECT_EQ(first.open[0].table, 0u);
    EXPECT_NE(describe(first.open[0]).find("still open"), std::string::npos);
}

// ------------------------------------------------------------------
// Point limit and determinism
// ------------------------------------------------------------------

TEST(GridRefinement, KinkStaysOpenAtPointLimit) {
    GridLimits limits;
    limits.max_points = 6;
    RefinedGrid grid = refine_grid({1.0, 2.0, 3.0}, unit_axis,
                                   serial([](double s, double) { return GridValues{1.0 + 4.0 * std::fabs(s - 1.3)}; }),
                                   limits);
    EXPECT_EQ(grid.index_1.size(), 6u);
    ASSERT_FALSE(grid.open.empty());
    for (const auto& interval : grid.open) {
        EXPECT_EQ(interval.axis, 1);
        EXPECT_LE(interval.lower, 1.3);
        EXPECT_GE(interval.upper, 1.3);
    }
}

// The kink at 1.3 misses by 4 times the limits on a full axis of four points.
// Beyond points let that interval alone split on, while a miss of 1.5 times
// the limits on [2, 3] stays open at the axis limit.
TEST(GridRefinement, BeyondBoundSplitsPastPointLimit) {
    auto kink_and_curve = serial([](double s, double) {
        const double curve = s > 2.0 ? 0.225 * (s - 2.0) * (3.0 - s) : 0.0;
        return GridValues{1.0 + 0.4 * std::fabs(s - 1.3) + curve};
    });
    GridLimits limits;
    limits.max_points = 4;
    RefinedGrid capped = refine_grid({1.0, 2.0, 3.0}, unit_axis, kink_and_curve, limits);
    EXPECT_EQ(capped.index_1.size(), 4u);

    limits.beyond_points = 8;
    RefinedGrid beyond = refine_grid({1.0, 2.0, 3.0}, unit_axis, kink_and_curve, limits);
    EXPECT_GT(beyond.index_1.size(), 4u);
    EXPECT_LE(beyond.index_1.size(), 8u);
    for (double slew : beyond.index_1) {
        EXPECT_TRUE(slew <= 2.0 || slew == 3.0) << "point " << slew << " added outside the kink's interval";
    }
    bool curve_open = false;
    for (const auto& interval : beyond.open) curve_open |= interval.lower == 2.0 && interval.upper == 3.0;
    EXPECT_TRUE(curve_open);
}

TEST(GridRefinement, BadBeyondLimitsFail) {
    const auto flat = serial([](double, double) { return GridValues{1.0}; });
    GridLimits limits;
    limits.max_points = 8;
    limits.beyond_points = 7;
    EXPECT_THROW(refine_grid(unit_axis, unit_axis, flat, limits), Error);
    limits.beyond_points = 8;
    EXPECT_NO_THROW(refine_grid(unit_axis, unit_axis, flat, limits));
    limits.beyond_ratio = 0.9;
    EXPECT_THROW(refine_grid(unit_axis, unit_axis, flat, limits), Error);
}

TEST(GridRefinement, GateLikeTablesOnKitGrid) {
    LibertyHeader header = read_liberty_header(kit::typical_liberty());
    std::atomic<int> calls{0};
    PointEvaluator point = [&](const GridSample& sample, int) {
        ++calls;
        return gate_like(sample.slew, sample.load);
    };
    RefinedGrid parallel = refine_grid(header.delay_template.index_1, header.delay_template.index_2,
                                       parallel_evaluator(point, 3));
    RefinedGrid serial_grid = refine_grid(header.delay_template.index_1, header.delay_template.index_2,
                                          serial(gate_like));

    EXPECT_EQ(static_cast<std::size_t>(calls.load()), parallel.evaluations);
    EXPECT_EQ(parallel.index_1, serial_grid.index_1);
    EXPECT_EQ(parallel.index_2, serial_grid.index_2);
    EXPECT_EQ(parallel.values, serial_grid.values);
    EXPECT_TRUE(parallel.open.empty());
    ASSERT_EQ(parallel.values.size(), 2u);
    EXPECT_LE(parallel.index_1.size(), 16u);
    EXPECT_LE(parallel.index_2.size(), 16u);

    TimingTable delay = parallel.table(0);
    EXPECT_DOUBLE_EQ(delay.values[3][4], gate_like(delay.index_1[3], delay.index_2[4])[0]);
    EXPECT_THROW(parallel.table(2), Error);
}

// ------------------------------------------------------------------
// Open intervals against the specification's bound
// ------------------------------------------------------------------

TEST(OpenIntervalBound, RelativeEdgeWithAbsoluteOverTwoPicoseconds) {
    // 1 ns, so 4.9% and 5.1% are 49 ps and 51 ps
    expect_edge(1.0, 0.049, 0.051);
    IntervalMiss miss = classify(missed(1.0, 1.051));
    EXPECT_NEAR(miss.relative, 0.051, 1e-12);
    EXPECT_NEAR(miss.absolute, 0.051, 1e-12);
}

TEST(OpenIntervalBound, AbsoluteEdgeWithRelativeOverFivePercent) {
    // 20 ps, so 1.9 ps and 2.1 ps are 9.5% and 10.5%
    expect_edge(0.02, 0.0019, 0.0021);
    IntervalMiss miss = classify(missed(0.02, 0.0179));
    EXPECT_NEAR(miss.relative, 0.105, 1e-9);
    EXPECT_NEAR(miss.absolute, 0.0021, 1e-12);
}

TEST(OpenIntervalBound, OverFivePercentWithinTwoPicosecondsPasses) {
    IntervalMiss miss = classify(missed(0.01, 0.0115));
    EXPECT_NEAR(miss.relative, 0.15, 1e-9);
    EXPECT_FALSE(miss.beyond);
    EXPECT_FALSE(classify(missed(0.01, 0.0085)).beyond);
}

TEST(OpenIntervalBound, WorstIsFurthestBeyondInBothOrders) {
    OpenInterval near = missed(1.0, 1.06);
    OpenInterval far = missed(1.0, 1.09);
    OpenInterval within = missed(1.0, 1.01);
    EXPECT_EQ(worst_beyond({near, far, within}), 1);
    EXPECT_EQ(worst_beyond({far, near, within}), 0);
    EXPECT_EQ(worst_beyond({within, near}), 1);
    EXPECT_EQ(worst_beyond({}), -1);
}

TEST(OpenIntervalBound, FigureGivesBothMisses) {
    OpenInterval interval = missed(0.04, 0.0431);
    EXPECT_EQ(miss_text(interval), "misses by 7.75% (3.10 ps) at slew 0.15 ns, load 0.02 pF");
    EXPECT_NE(describe(interval).find("(+7.75%, +3.10 ps)"), std::string::npos) << describe(interval);
}

TEST(OpenIntervalBound, ZeroOrNonFiniteValues) {
    EXPECT_TRUE(classify(missed(0.0, 0.003)).beyond);
    EXPECT_FALSE(classify(missed(0.0, 0.001)).beyond);
    EXPECT_FALSE(classify(missed(0.0, 0.0)).beyond);
    EXPECT_THROW(classify(missed(std::numeric_limits<double>::quiet_NaN(), 1.0)), Error);
    AccuracyBound none;
    none.relative = 0.0;
    EXPECT_THROW(classify(missed(1.0, 1.1), none), Error);
}

TEST(OpenIntervalBound, StepNeverConvergesAndStaysBeyond) {
    // A 0.5 ns step inside [1, 2] leaves a miss of 0.25 ns at every split
    RefinedGrid grid = refine_grid(unit_axis, unit_axis, serial([](double slew, double) {
        return GridValues{slew > 1.3 ? 1.5 : 1.0};
    }));
    EXPECT_EQ(grid.index_1.size(), GridLimits{}.max_points);
    ASSERT_EQ(grid.open.size(), 1u);
    EXPECT_TRUE(classify(grid.open[0]).beyond);
    EXPECT_EQ(worst_beyond(grid.open), 0);
}

// ------------------------------------------------------------------
// Bad evaluators and limits
// ------------------------------------------------------------------

TEST(GridRefinement, NonFiniteValueFails) {
    auto broken = serial([](double s, double l) {
        return GridValues{s > 1.4 && l > 1.4 ? std::numeric_limits<double>::quiet_NaN() : 1.0};
    });
    EXPECT_THROW(refine_grid(unit_axis, unit_axis, broken), Error);
}

TEST(GridRefinement, ChangingValueCountFails) {
    auto uneven = serial([](double s, double) { return s > 1.9 ? GridValues{1.0, 2.0} : GridValues{1.0}; });
    EXPECT_THROW(refine_grid(unit_axis, unit_axis, uneven), Error);
    auto empty = serial([](double, double) { return GridValues{}; });
    EXPECT_THROW(refine_grid(unit_axis, unit_axis, empty), Error);
}

TEST(GridRefinement, ShortBatchFails) {
    GridEvaluator short_batch = [](const std::vector<GridSample>& samples) {
        return std::vector<GridValues>(samples.size() - 1, GridValues{1.0});
    };
    EXPECT_THROW(refine_grid(unit_axis, unit_axis, short_batch), Error);
}

TEST(GridRefinement, FailingPointStopsParallelBatch) {
    PointEvaluator point = [](const GridSample& sample, int) -> GridValues {
        if (sample.slew > 1.4) throw Error("run failed");
        return {1.0};
    };
    EXPECT_THROW(refine_grid(unit_axis, unit_axis, parallel_evaluator(point, 3)), Error);
}

TEST(GridRefinement, BadIndexOrLimitsFail) {
    auto flat = serial([](double, double) { return GridValues{1.0}; });
    EXPECT_THROW(refine_grid({2.0, 1.0}, unit_axis, flat), Error);
    EXPECT_THROW(refine_grid(unit_axis, {1.0}, flat), Error);
    GridLimits zero;
    zero.relative = 0.0;
    EXPECT_THROW(refine_grid(unit_axis, unit_axis, flat, zero), Error);
}

}  // namespace oa
