// ------------------------------------------------------------------
// hermite_grid.cpp  Tricubic Hermite fields on a regular grid
// ------------------------------------------------------------------
#include "device/hermite_grid.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"

namespace oa {

namespace {

// Cubic Hermite basis of one axis: four value weights, indexed corner * 2 +
// order, then their four derivatives against the voltage
void axis_basis(double t, double step, double inverse_step, double* basis) {
    const double t2 = t * t;
    const double t3 = t2 * t;
    basis[0] = 2 * t3 - 3 * t2 + 1;
    basis[1] = step * (t3 - 2 * t2 + t);
    basis[2] = -2 * t3 + 3 * t2;
    basis[3] = step * (t3 - t2);
    basis[4] = (6 * t2 - 6 * t) * inverse_step;
    basis[5] = 3 * t2 - 4 * t + 1;
    basis[6] = (6 * t - 6 * t2) * inverse_step;
    basis[7] = 3 * t2 - 2 * t;
}

struct AxisPosition {
    int cell = 0;
    double t = 0.0;
    double outside = 0.0;   // signed distance beyond the grid
};

AxisPosition locate(const GridAxis& axis, double inverse_step, double value) {
    AxisPosition position;
    const double last = axis.stop();
    double clamped = value;
    if (value < axis.start) {
        clamped = axis.start;
        position.outside = value - axis.start;
    } else if (value > last) {
        clamped = last;
        position.outside = value - last;
    }
    const double scaled = (clamped - axis.start) * inverse_step;
    const int cell = std::clamp(static_cast<int>(scaled), 0, axis.count - 2);
    position.cell = cell;
    position.t = std::clamp(scaled - cell, 0.0, 1.0);
    return position;
}

}  // namespace

// ------------------------------------------------------------------
// Grid
// ------------------------------------------------------------------

HermiteGrid::HermiteGrid(const std::array<GridAxis, 3>& axes, int fields)
    : axes_(axes), fields_(fields) {
    for (int axis = 0; axis < 3; ++axis) inverse_step_[axis] = 1.0 / axes_[axis].step;
    for (const auto& axis : axes_) {
        if (axis.count < 5 || !(axis.step > 0.0)) {
            throw Error("Hermite grid axis needs at least five points and a positive step");
        }
    }
    if (fields < 1 || fields > kMaxFields) throw Error("Hermite grid holds one to eight fields");
    data_.assign(nodes() * fields_ * kSlots, 0.0);
}

std::size_t HermiteGrid::nodes() const {
    return static_cast<std::size_t>(axes_[0].count) * axes_[1].count * axes_[2].count;
}

std::size_t HermiteGrid::node(int i, int j, int k) const {
    return (static_cast<std::size_t>(i) * axes_[1].count + j) * axes_[2].count + k;
}

// ------------------------------------------------------------------
// Lookup
// ------------------------------------------------------------------

// Sums the 64 node terms of every field, contracting z, then y, then x.
// Fields is the field count, or 0 for a count known only at run time.
template <int Fields>
void HermiteGrid::contract(const double* const corner[2][2], const double* basis_x,
                           const double* basis_y, const double* basis_z, double* values,
                           std::array<double, 3>* gradients) const {
    const int count = Fields > 0 ? Fields : fields_;
    const std::size_t next_z = static_cast<std::size_t>(count) * kSlots;

    // basis_*: weight[corner][order] then slope[corner][order], four each
    double y_value[2][2][kMaxFields] = {}, y_slope[2][2][kMaxFields] = {},
           y_z[2][2][kMaxFields] = {};
    for (int cx = 0; cx < 2; ++cx) {
        for (int cy = 0; cy < 2; ++cy) {
            const double* low = corner[cx][cy];
            const double* high = low + next_z;
            for (int ox = 0; ox < 2; ++ox) {
                for (int oy = 0; oy < 2; ++oy) {
                    const int s = ox + 2 * oy;
                    const double* low_value = low + s * count;
                    const double* low_slope = low + (s + 4) * count;
                    const double* high_value = high + s * count;
                    const double* high_slope = high + (s + 4) * count;
                    const double weight_y = basis_y[cy * 2 + oy];
                    const double slope_y = basis_y[4 + cy * 2 + oy];
                    for (int f = 0; f < count; ++f) {
                        const double z_value = basis_z[0] * low_value[f] + basis_z[1] * low_slope[f] +
                                               basis_z[2] * high_value[f] + basis_z[3] * high_slope[f];
                        const double z_slope = basis_z[4] * low_value[f] + basis_z[5] * low_slope[f] +
                                               basis_z[6] * high_value[f] + basis_z[7] * high_slope[f];
                        y_value[cx][ox][f] += weight_y * z_value;
                        y_slope[cx][ox][f] += slope_y * z_value;
                        y_z[cx][ox][f] += weight_y * z_slope;
                    }
                }
            }
        }
    }
    for (int f = 0; f < count; ++f) {
        double value = 0.0, gx = 0.0, gy = 0.0, gz = 0.0;
        for (int cx = 0; cx < 2; ++cx) {
            for (int ox = 0; ox < 2; ++ox) {
                const double weight_x = basis_x[cx * 2 + ox];
                value += weight_x * y_value[cx][ox][f];
                gx += basis_x[4 + cx * 2 + ox] * y_value[cx][ox][f];
                gy += weight_x * y_slope[cx][ox][f];
                gz += weight_x * y_z[cx][ox][f];
            }
        }
        values[f] = value;
        gradients[f] = {gx, gy, gz};
    }
}

double HermiteGrid::evaluate(const std::array<double, 3>& point, double* values,
                             std::array<double, 3>* gradients) const {
    AxisPosition position[3];
    double basis[3][8];
    double outside = 0.0;
    for (int axis = 0; axis < 3; ++axis) {
        if (!std::isfinite(point[axis])) throw Error("device lookup at a non-finite voltage");
        position[axis] = locate(axes_[axis], inverse_step_[axis], point[axis]);
        axis_basis(position[axis].t, axes_[axis].step, inverse_step_[axis], basis[axis]);
        outside = std::max(outside, std::abs(position[axis].outside));
    }

    // Corner node pairs along z are adjacent in memory
    const double* corner[2][2];
    for (int cx = 0; cx < 2; ++cx) {
        for (int cy = 0; cy < 2; ++cy) {
            corner[cx][cy] = &data_[node(position[0].cell + cx, position[1].cell + cy,
                                         position[2].cell) * kSlots * fields_];
        }
    }
    const std::size_t next_z = static_cast<std::size_t>(fields_) * kSlots;

    switch (fields_) {
        case 1: contract<1>(corner, basis[0], basis[1], basis[2], values, gradients); break;
        case 6: contract<6>(corner, basis[0], basis[1], basis[2], values, gradients); break;
        default: contract<0>(corner, basis[0], basis[1], basis[2], values, gradients);
    }
    if (outside == 0.0) return 0.0;

    // Linear extension off the grid
    for (int clamped = 0; clamped < 3; ++clamped) {
        const double distance = position[clamped].outside;
        if (distance == 0.0) continue;
        for (int field = 0; field < fields_; ++field) {
            values[field] += gradients[field][clamped] * distance;
        }
    }

    // The extension's gradient along a free axis picks up the mixed second
    // derivative of the interpolant at the clamped point.
    for (int free_axis = 0; free_axis < 3; ++free_axis) {
        if (position[free_axis].outside != 0.0) continue;
        for (int clamped = 0; clamped < 3; ++clamped) {
            const double distance = position[clamped].outside;
            if (distance == 0.0) continue;
            for (int field = 0; field < fields_; ++field) {
                double mixed = 0.0;
                for (int c = 0; c < 8; ++c) {
                    const int cc[3] = {c & 1, (c >> 1) & 1, (c >> 2) & 1};
                    const double* slots = corner[cc[0]][cc[1]] + cc[2] * next_z + field;
                    for (int s = 0; s < kSlots; ++s) {
                        const int o[3] = {s & 1, (s >> 1) & 1, (s >> 2) & 1};
                        double product = 1.0;
                        for (int axis = 0; axis < 3; ++axis) {
                            const int offset = (axis == free_axis || axis == clamped) ? 4 : 0;
                            product *= basis[axis][offset + cc[axis] * 2 + o[axis]];
                        }
                        mixed += slots[s * fields_] * product;
                    }
                }
                gradients[field][free_axis] += mixed * distance;
            }
        }
    }
    return outside;
}

// ------------------------------------------------------------------
// Node derivatives
// ------------------------------------------------------------------

std::vector<double> HermiteGrid::axis_derivative(int field, int source_slot, int axis) const {
    const int n[3] = {axes_[0].count, axes_[1].count, axes_[2].count};
    const double step = axes_[axis].step;
    std::vector<double> result(nodes(), 0.0);
    std::vector<double> line(n[axis]);

    const int other_a = axis == 0 ? 1 : 0;
    const int other_b = axis == 2 ? 1 : 2;
    for (int a = 0; a < n[other_a]; ++a) {
        for (int b = 0; b < n[other_b]; ++b) {
            auto index_of = [&](int position) {
                int index[3];
                index[axis] = position;
                index[other_a] = a;
                index[other_b] = b;
                return node(index[0], index[1], index[2]);
            };
            for (int p = 0; p < n[axis]; ++p) line[p] = slot(index_of(p), field, source_slot);

            // Five-point stencils, exact up to quartics
            const int last = n[axis] - 1;
            for (int p = 0; p <= last; ++p) {
                double derivative;
                if (p >= 2 && p <= last - 2) {
                    derivative = line[p - 2] - 8 * line[p - 1] + 8 * line[p + 1] - line[p + 2];
                } else if (p == 0) {
                    derivative = -25 * line[0] + 48 * line[1] - 36 * line[2] + 16 * line[3] - 3 * line[4];
                } else if (p == 1) {
                    derivative = -3 * line[0] - 10 * line[1] + 18 * line[2] - 6 * line[3] + line[4];
                } else if (p == last) {
                    derivative = 25 * line[last] - 48 * line[last - 1] + 36 * line[last - 2] -
                                 16 * line[last - 3] + 3 * line[last - 4];
                } else {
                    derivative = 3 * line[last] + 10 * line[last - 1] - 18 * line[last - 2] +
                                 6 * line[last - 3] - line[last - 4];
                }
                result[index_of(p)] = derivative / (12 * step);
            }
        }
    }
    return result;
}

void HermiteGrid::differentiate(int field) {
    const int first[3] = {1, 2, 4};
    for (int axis = 0; axis < 3; ++axis) {
        auto derivative = axis_derivative(field, 0, axis);
        for (std::size_t n = 0; n < nodes(); ++n) slot(n, field, first[axis]) = derivative[n];
    }
    auto xy = axis_derivative(field, 1, 1);
    auto xz = axis_derivative(field, 1, 2);
    auto yz = axis_derivative(field, 2, 2);
    for (std::size_t n = 0; n < nodes(); ++n) {
        slot(n, field, 3) = xy[n];
        slot(n, field, 5) = xz[n];
        slot(n, field, 6) = yz[n];
    }
    auto xyz = axis_derivative(field, 3, 2);
    for (std::size_t n = 0; n < nodes(); ++n) slot(n, field, 7) = xyz[n];
}

void HermiteGrid::differentiate_cross(int field) {
    auto x_by_y = axis_derivative(field, 1, 1);
    auto y_by_x = axis_derivative(field, 2, 0);
    auto x_by_z = axis_derivative(field, 1, 2);
    auto z_by_x = axis_derivative(field, 4, 0);
    auto y_by_z = axis_derivative(field, 2, 2);
    auto z_by_y = axis_derivative(field, 4, 1);
    for (std::size_t n = 0; n < nodes(); ++n) {
        slot(n, field, 3) = 0.5 * (x_by_y[n] + y_by_x[n]);
        slot(n, field, 5) = 0.5 * (x_by_z[n] + z_by_x[n]);
        slot(n, field, 6) = 0.5 * (y_by_z[n] + z_by_y[n]);
    }
    auto xy_by_z = axis_derivative(field, 3, 2);
    auto xz_by_y = axis_derivative(field, 5, 1);
    auto yz_by_x = axis_derivative(field, 6, 0);
    for (std::size_t n = 0; n < nodes(); ++n) {
        slot(n, field, 7) = (xy_by_z[n] + xz_by_y[n] + yz_by_x[n]) / 3.0;
    }
}

}  // namespace oa
