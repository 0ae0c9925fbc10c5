// ------------------------------------------------------------------
// circuit.hpp  Flat circuit handed to the solver
// ------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "device/device_model.hpp"

namespace oa {

// Piecewise-linear source; constant before the first and after the last point
struct Pwl {
    std::vector<double> time;
    std::vector<double> value;

    static Pwl constant(double level) { return Pwl{{0.0}, {level}}; }
    double at(double t) const;
};

struct Circuit {
    struct Mos {
        std::string name;              // hierarchical instance name, e.g. "X1.XN0"
        const DeviceModel* model = nullptr;
        std::string gate, drain, source, bulk;
        double gate_shift = 0.0;       // threshold shift dV of the series gate source (V)
        bool pmos = false;
    };
    struct Capacitor {
        std::string a, b;
        double farads = 0.0;
    };
    struct Resistor {
        std::string a, b;
        double ohms = 0.0;
    };

    std::map<std::string, Pwl> sources;   // known nets: supplies, inputs, ground "0"
    std::vector<Mos> devices;
    std::vector<Capacitor> capacitors;
    std::vector<Resistor> resistors;
};

}  // namespace oa
