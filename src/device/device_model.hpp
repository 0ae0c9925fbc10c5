// ------------------------------------------------------------------
// device_model.hpp  Terminal currents and charges of one transistor
// ------------------------------------------------------------------
#pragma once

#include <array>

namespace oa {

// Terminal order used by every array below
enum Terminal { kGate = 0, kDrain = 1, kSource = 2 };

// Currents flow into the terminal (A); charges sit on the terminal (C).
// Derivatives are taken against the absolute node voltages {vg, vd, vs}.
struct TerminalEval {
    std::array<double, 3> current{};
    std::array<double, 3> charge{};
    std::array<std::array<double, 3>, 3> dcurrent{};  // dcurrent[i][j] = d current[i] / d v[j]
    std::array<std::array<double, 3>, 3> dcharge{};   // dcharge[i][j]  = d charge[i] / d v[j]
};

// A transistor whose bulk sits on a fixed rail. Voltages are absolute node
// voltages; the model applies its own bulk level and, for PMOS, the mirror.
class DeviceModel {
public:
    virtual ~DeviceModel() = default;
    virtual TerminalEval evaluate(double vg, double vd, double vs, double vb) const = 0;
};

}  // namespace oa
