// ------------------------------------------------------------------
// hermite_grid.cpp  Tricubic Hermite fields on a regular grid
// ------------------------------------------------------------------
#include "device/hermite_grid.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"

namespace oa {

namespace {

// Cubic Hermite basis of one axis: value weights [corner][order] and their
// derivatives against the voltage
struct AxisBasis {
    double weight[2][2];
    double slope[2][2];
    double curve[2][2];
};

AxisBasis axis_basis(double t, double step) {
    const double t2 = t * t;
    const double t3 = t2 * t;
    AxisBasis basis;
    basis.weight[0][0] = 2 * t3 - 3 * t2 + 1;
    basis.weight[0][1] = step * (t3 - 2 * t2 + t);
    basis.weight[1][0] = -2 * t3 + 3 * t2;
    basis.weight[1][1] = step * (t3 - t2);
    basis.slope[0][0] = (6 * t2 - 6 * t) / step;
    basis.slope[0][1] = 3 * t2 - 4 * t + 1;
    basis.slope[1][0] = (6 * t - 6 * t2) / step;
    basis.slope[1][1] = 3 * t2 - 2 * t;
    basis.curve[0][0] = (12 * t - 6) / (step * step);
    basis.curve[0][1] = (6 * t - 4) / step;
    basis.curve[1][0] = (6 - 12 * t) / (step * step);
    basis.curve[1][1] = (6 * t - 2) / step;
    return basis;
}

struct AxisPosition {
    int cell = 0;
    double t = 0.0;
    double outside = 0.0;   // signed distance beyond the grid
};

AxisPosition locate(const GridAxis& axis, double value) {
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
    double scaled = (clamped - axis.start) / axis.step;
    int cell = static_cast<int>(std::floor(scaled));
    cell = std::clamp(cell, 0, axis.count - 2);
    position.cell = cell;
    position.t = std::clamp(scaled - cell, 0.0, 1.0);
    return position;
}

}  // namespace

HermiteGrid::HermiteGrid(const std::array<GridAxis, 3>& axes, int fields)
    : axes_(axes), fields_(fields) {
    for (const auto& axis : axes_) {
        if (axis.count < 5 || !(axis.step > 0.0)) {
            throw Error("Hermite grid axis needs at least five points and a positive step");
        }
    }
    if (fields < 1) throw Error("Hermite grid needs at least one field");
    data_.assign(nodes() * fields_ * kSlots, 0.0);
}

std::size_t HermiteGrid::nodes() const {
    return static_cast<std::size_t>(axes_[0].count) * axes_[1].count * axes_[2].count;
}

std::size_t HermiteGrid::node(int i, int j, int k) const {
    return (static_cast<std::size_t>(i) * axes_[1].count + j) * axes_[2].count + k;
}

double HermiteGrid::evaluate(const std::array<double, 3>& point, double* values,
                             std::array<double, 3>* gradients) const {
    AxisPosition position[3];
    AxisBasis basis[3];
    double outside = 0.0;
    for (int axis = 0; axis < 3; ++axis) {
        position[axis] = locate(axes_[axis], point[axis]);
        basis[axis] = axis_basis(position[axis].t, axes_[axis].step);
        outside = std::max(outside, std::abs(position[axis].outside));
    }

    // Corner weights
    double weight[8][kSlots], slope[3][8][kSlots];
    for (int corner = 0; corner < 8; ++corner) {
        const int cx = corner & 1, cy = (corner >> 1) & 1, cz = (corner >> 2) & 1;
        for (int s = 0; s < kSlots; ++s) {
            const int ox = s & 1, oy = (s >> 1) & 1, oz = (s >> 2) & 1;
            const double bx = basis[0].weight[cx][ox];
            const double by = basis[1].weight[cy][oy];
            const double bz = basis[2].weight[cz][oz];
            weight[corner][s] = bx * by * bz;
            slope[0][corner][s] = basis[0].slope[cx][ox] * by * bz;
            slope[1][corner][s] = bx * basis[1].slope[cy][oy] * bz;
            slope[2][corner][s] = bx * by * basis[2].slope[cz][oz];
        }
    }

    std::size_t corner_node[8];
    for (int corner = 0; corner < 8; ++corner) {
        corner_node[corner] = node(position[0].cell + (corner & 1),
                                   position[1].cell + ((corner >> 1) & 1),
                                   position[2].cell + ((corner >> 2) & 1));
    }

    // Weighted sums per field
    for (int field = 0; field < fields_; ++field) {
        double value = 0.0, gx = 0.0, gy = 0.0, gz = 0.0;
        for (int corner = 0; corner < 8; ++corner) {
            const double* slots = &data_[(corner_node[corner] * fields_ + field) * kSlots];
            for (int s = 0; s < kSlots; ++s) {
                value += slots[s] * weight[corner][s];
                gx += slots[s] * slope[0][corner][s];
                gy += slots[s] * slope[1][corner][s];
                gz += slots[s] * slope[2][corner][s];
            }
        }
        values[field] = value;
        gradients[field] = {gx, gy, gz};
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
                for (int corner = 0; corner < 8; ++corner) {
                    const int c[3] = {corner & 1, (corner >> 1) & 1, (corner >> 2) & 1};
                    const double* slots = &data_[(corner_node[corner] * fields_ + field) * kSlots];
                    for (int s = 0; s < kSlots; ++s) {
                        const int o[3] = {s & 1, (s >> 1) & 1, (s >> 2) & 1};
                        double product = 1.0;
                        for (int axis = 0; axis < 3; ++axis) {
                            product *= (axis == free_axis || axis == clamped)
                                           ? basis[axis].slope[c[axis]][o[axis]]
                                           : basis[axis].weight[c[axis]][o[axis]];
                        }
                        mixed += slots[s] * product;
                    }
                }
                gradients[field][free_axis] += mixed * distance;
            }
        }
    }
    return outside;
}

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
