// ------------------------------------------------------------------
// hermite_grid.hpp  Tricubic Hermite fields on a regular grid
// ------------------------------------------------------------------
#pragma once

#include <array>
#include <cstddef>
#include <vector>

namespace oa {

struct GridAxis {
    double start = 0.0;
    double step = 0.0;
    int count = 0;

    double at(int index) const { return start + index * step; }
    double stop() const { return at(count - 1); }
};

// Every node holds eight slots per field, indexed by derivative bits:
// bit 0 for x, bit 1 for y, bit 2 for z (slot 0 value, 1 fx, 2 fy, 3 fxy,
// 4 fz, 5 fxz, 6 fyz, 7 fxyz). Derivatives are per volt, not per step.
// Fields are innermost, so one slot of all fields is contiguous and the
// lookup runs over the fields as a vector.
class HermiteGrid {
public:
    static constexpr int kSlots = 8;
    static constexpr int kMaxFields = 8;

    HermiteGrid() = default;
    HermiteGrid(const std::array<GridAxis, 3>& axes, int fields);

    const std::array<GridAxis, 3>& axes() const { return axes_; }
    int fields() const { return fields_; }
    std::size_t nodes() const;
    std::size_t node(int i, int j, int k) const;

    double& slot(std::size_t node, int field, int slot) {
        return data_[(node * kSlots + slot) * fields_ + field];
    }
    double slot(std::size_t node, int field, int slot) const {
        return data_[(node * kSlots + slot) * fields_ + field];
    }
    std::vector<double>& data() { return data_; }
    const std::vector<double>& data() const { return data_; }

    // Interpolates every field at a point. Outside the grid each field
    // extends linearly from the nearest grid point, and the gradient is the
    // exact derivative of that extension. Returns the largest distance (V)
    // by which the point lies outside the grid on any axis.
    double evaluate(const std::array<double, 3>& point, double* values,
                    std::array<double, 3>* gradients) const;

    // Node derivatives by fourth-order finite differences of slot 0
    void differentiate(int field);
    // Cross slots from given first-derivative slots 1, 2 and 4
    void differentiate_cross(int field);
    // Fourth-order difference of one slot along one axis, node by node
    std::vector<double> axis_derivative(int field, int slot, int axis) const;

private:
    template <int Fields>
    void contract(const double* const corner[2][2], const double* basis_x, const double* basis_y,
                  const double* basis_z, double* values, std::array<double, 3>* gradients) const;

    std::array<GridAxis, 3> axes_{};
    std::array<double, 3> inverse_step_{};
    int fields_ = 0;
    std::vector<double> data_;
};

}  // namespace oa
