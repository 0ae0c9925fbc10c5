// ------------------------------------------------------------------
// test_device_grid.cpp  Tricubic Hermite interpolation and extension
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <functional>

#include "common/error.hpp"
#include "device/hermite_grid.hpp"

namespace oa {

namespace {

using Field = std::function<double(double, double, double)>;

// Every corner differs and every axis carries a cubic and cross terms
double cubic(double x, double y, double z) {
    return 0.7 + 1.3 * x - 2.1 * y + 0.4 * z + 3.0 * x * x * y - 1.7 * y * y * y +
           2.2 * x * y * z + 0.9 * z * z * z * x - 1.1 * x * x * x * z * z + 0.6 * y * y * z;
}

double smooth(double x, double y, double z) {
    return std::sin(1.3 * x + 0.2) * std::exp(0.7 * y) * std::cos(0.9 * z + 0.1) + 0.3 * x * y;
}

HermiteGrid grid_of(const Field& field, const GridAxis& axis) {
    HermiteGrid grid({axis, axis, GridAxis{axis.start + 0.1, axis.step, axis.count + 2}}, 1);
    for (int i = 0; i < grid.axes()[0].count; ++i) {
        for (int j = 0; j < grid.axes()[1].count; ++j) {
            for (int k = 0; k < grid.axes()[2].count; ++k) {
                grid.slot(grid.node(i, j, k), 0, 0) =
                    field(grid.axes()[0].at(i), grid.axes()[1].at(j), grid.axes()[2].at(k));
            }
        }
    }
    grid.differentiate(0);
    return grid;
}

double value_at(const HermiteGrid& grid, double x, double y, double z) {
    double value;
    std::array<double, 3> gradient;
    grid.evaluate({x, y, z}, &value, &gradient);
    return value;
}

const GridAxis kAxis{-0.15, 0.05, 9};

// Off the grid in all three axes, the last two in the last interval
const std::array<std::array<double, 3>, 5> kPoints = {{{-0.137, 0.012, 0.071},
                                                       {0.031, -0.088, 0.163},
                                                       {0.119, 0.173, -0.023},
                                                       {0.237, 0.241, 0.398},
                                                       {0.2499, 0.2261, 0.4431}}};

}  // namespace

TEST(HermiteGrid, ReproducesCubicOffGrid) {
    HermiteGrid grid = grid_of(cubic, kAxis);
    for (const auto& p : kPoints) {
        EXPECT_NEAR(value_at(grid, p[0], p[1], p[2]), cubic(p[0], p[1], p[2]), 1e-12)
            << p[0] << " " << p[1] << " " << p[2];
    }
}

TEST(HermiteGrid, CornersOfTestTableDiffer) {
    std::vector<double> corners;
    for (double x : {kAxis.start, kAxis.stop()}) {
        for (double y : {kAxis.start, kAxis.stop()}) {
            for (double z : {kAxis.start + 0.1, kAxis.stop() + 0.2}) corners.push_back(cubic(x, y, z));
        }
    }
    for (size_t a = 0; a < corners.size(); ++a) {
        for (size_t b = a + 1; b < corners.size(); ++b) EXPECT_NE(corners[a], corners[b]);
    }
}

TEST(HermiteGrid, FollowsSmoothFunction) {
    HermiteGrid grid = grid_of(smooth, kAxis);
    for (const auto& p : kPoints) {
        EXPECT_NEAR(value_at(grid, p[0], p[1], p[2]), smooth(p[0], p[1], p[2]), 2e-7);
    }
}

TEST(HermiteGrid, GradientIsDerivativeOfInterpolant) {
    HermiteGrid grid = grid_of(smooth, kAxis);
    const double delta = 1e-6;
    for (const auto& p : kPoints) {
        double value;
        std::array<double, 3> gradient;
        grid.evaluate({p[0], p[1], p[2]}, &value, &gradient);
        for (int axis = 0; axis < 3; ++axis) {
            auto up = p, down = p;
            up[axis] += delta;
            down[axis] -= delta;
            const double difference = (value_at(grid, up[0], up[1], up[2]) -
                                       value_at(grid, down[0], down[1], down[2])) / (2 * delta);
            EXPECT_NEAR(gradient[axis], difference, 1e-7) << "axis " << axis;
        }
    }
}

TEST(HermiteGrid, ExtendsLinearlyOutside) {
    HermiteGrid grid = grid_of(smooth, kAxis);
    const double edge_x = kAxis.stop();
    double edge_value;
    std::array<double, 3> edge_gradient;
    grid.evaluate({edge_x, 0.031, 0.163}, &edge_value, &edge_gradient);

    double value;
    std::array<double, 3> gradient;
    const double outside = grid.evaluate({edge_x + 0.2, 0.031, 0.163}, &value, &gradient);
    EXPECT_NEAR(outside, 0.2, 1e-12);
    EXPECT_NEAR(value, edge_value + 0.2 * edge_gradient[0], 1e-12);
    EXPECT_NEAR(gradient[0], edge_gradient[0], 1e-12);

    const double inside = grid.evaluate({0.1, 0.031, 0.163}, &value, &gradient);
    EXPECT_EQ(inside, 0.0);
}

TEST(HermiteGrid, ExtensionGradientIsExact) {
    HermiteGrid grid = grid_of(smooth, kAxis);
    const double delta = 1e-6;
    const std::array<std::array<double, 3>, 3> outside = {{{0.45, 0.031, 0.163},
                                                           {-0.31, 0.52, 0.201},
                                                           {0.061, -0.4, -0.3}}};
    for (const auto& p : outside) {
        double value;
        std::array<double, 3> gradient;
        grid.evaluate({p[0], p[1], p[2]}, &value, &gradient);
        for (int axis = 0; axis < 3; ++axis) {
            auto up = p, down = p;
            up[axis] += delta;
            down[axis] -= delta;
            const double difference = (value_at(grid, up[0], up[1], up[2]) -
                                       value_at(grid, down[0], down[1], down[2])) / (2 * delta);
            EXPECT_NEAR(gradient[axis], difference, 1e-7) << "axis " << axis;
        }
    }
}

TEST(HermiteGrid, CrossSlotsFromExactGradients) {
    auto dx = [](double x, double y, double z) {
        return 1.3 + 6.0 * x * y + 2.2 * y * z + 0.9 * z * z * z - 3.3 * x * x * z * z;
    };
    auto dy = [](double x, double y, double z) {
        return -2.1 + 3.0 * x * x - 5.1 * y * y + 2.2 * x * z + 1.2 * y * z;
    };
    auto dz = [](double x, double y, double z) {
        return 0.4 + 2.2 * x * y + 2.7 * z * z * x - 2.2 * x * x * x * z + 0.6 * y * y;
    };
    HermiteGrid grid({kAxis, kAxis, kAxis}, 1);
    for (int i = 0; i < kAxis.count; ++i) {
        for (int j = 0; j < kAxis.count; ++j) {
            for (int k = 0; k < kAxis.count; ++k) {
                const double x = kAxis.at(i), y = kAxis.at(j), z = kAxis.at(k);
                const auto n = grid.node(i, j, k);
                grid.slot(n, 0, 0) = cubic(x, y, z);
                grid.slot(n, 0, 1) = dx(x, y, z);
                grid.slot(n, 0, 2) = dy(x, y, z);
                grid.slot(n, 0, 4) = dz(x, y, z);
            }
        }
    }
    grid.differentiate_cross(0);
    EXPECT_NEAR(value_at(grid, 0.031, -0.088, 0.163), cubic(0.031, -0.088, 0.163), 1e-12);
    EXPECT_NEAR(value_at(grid, 0.2361, 0.2413, -0.1412), cubic(0.2361, 0.2413, -0.1412), 1e-12);
}

TEST(HermiteGrid, NonFiniteLookupFails) {
    HermiteGrid grid = grid_of(cubic, kAxis);
    double value;
    std::array<double, 3> gradient;
    EXPECT_THROW(grid.evaluate({0.1, std::nan(""), 0.1}, &value, &gradient), Error);
    EXPECT_THROW(grid.evaluate({HUGE_VAL, 0.1, 0.1}, &value, &gradient), Error);
}

TEST(HermiteGrid, ShortAxisFails) {
    EXPECT_THROW(HermiteGrid({GridAxis{0, 0.1, 4}, kAxis, kAxis}, 1), Error);
    EXPECT_THROW(HermiteGrid({kAxis, GridAxis{0, 0.0, 9}, kAxis}, 1), Error);
    EXPECT_THROW(HermiteGrid({kAxis, kAxis, kAxis}, 0), Error);
    EXPECT_THROW(HermiteGrid({kAxis, kAxis, kAxis}, 9), Error);
}

}  // namespace oa
