// ------------------------------------------------------------------
// arc_bench.hpp  Arc testbench on kit cells and netlists
// ------------------------------------------------------------------
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "netlist/netlist.hpp"
#include "solver/circuit.hpp"
#include "solver/measure.hpp"
#include "solver/stimulus.hpp"
#include "solver/transient.hpp"

namespace oa {

// A null model is an error that names the geometry
using DeviceLookup = std::function<const DeviceModel*(const Geometry&)>;

// Threshold shift dV of the series gate source, keyed by transistor name
// ("XN0" in a lone cell, "X12.XN0" in a netlist)
using GateShifts = std::map<std::string, double>;

struct BenchSettings {
    double         vdd        = 1.2;   // V
    SwitchThresholds     thresholds;
    SolverSettings solver;
    int            extensions = 24;    // doublings of the run before a missing edge fails
};

// ------------------------------------------------------------------
// Netlists of kit cells
// ------------------------------------------------------------------
struct Instance {
    std::string name;                          // X1
    const Cell* cell = nullptr;
    std::map<std::string, std::string> pins;   // every port -> net
};

// Appends each instance's transistors. Inner nets become "<instance>.<net>"
// and transistors "<instance>.<name>". A shift for a transistor that is not
// added is an error.
void add_instances(Circuit& circuit, const std::vector<Instance>& instances,
                   const DeviceLookup& lookup, const GateShifts& shifts = {});

// One cell on its own net names, without sources
Circuit cell_circuit(const Cell& cell, const DeviceLookup& lookup, const GateShifts& shifts = {});

struct Watch {
    std::string net;
    double level = 0.0;   // V
    bool rising = true;
};

// Runs to first_stop, then doubles the run length until every watched net
// has passed its level, and returns the doublings used. Past `extensions` it
// throws naming the net.
int run_until_passed(Transient& run, const std::vector<Watch>& watches, double first_stop,
                     int extensions, const std::string& label);

// ------------------------------------------------------------------
// Arc and pin measurements
// ------------------------------------------------------------------
// The output direction follows from its start level, and a run that starts
// at the rail the expected edge ends on fails. Nets in `initial` are held only
// for the start state, as a three-state enable arc holds its output at the
// rail it leaves.
ArcTiming simulate_arc(const Cell& cell, const DeviceLookup& lookup, const BenchSettings& settings,
                       const ArcStimulus& stimulus, double slew, double load,
                       const std::string& label, const GateShifts& shifts = {},
                       const std::map<std::string, double>& initial = {});

// One disable edge of a three-state arc at one data side state. The delay
// runs from the input threshold to the time at which the conductance of the
// enable-gated output transistor has fallen to 10% of its value before the
// edge (Architecture, Section 6). The conductance is gds, the derivative of
// the channel current against the effective drain with gate and effective
// source held, as the PSP model reports it. The output carries the load
// capacitance only.
struct DisableStimulus {
    std::string input;
    bool input_rises = true;   // the disabling edge
    std::string output;
    bool output_high = false;  // level held before the edge: 1 to Z is the cell_fall table
    Assignment side;           // every other input, held
    std::string transistor;    // the enable-gated transistor, named as in the cell
};

constexpr double kDisableConductanceShare = 0.1;

// Fails unless a disable edge's output stays on the rail side of its first
// slew threshold (the upper one when it starts high) until `until`, the
// later of the end of the input edge and the disable time. Past both the
// output floats, and its drift is leakage over however long the run lasts.
void check_output_holds(const std::vector<double>& time, const std::vector<double>& output, bool high,
                        double until, const BenchSettings& settings, const std::string& label);

// gds of one transistor of a circuit at the given net voltages, with its
// series gate shift applied. The effective drain is the higher terminal of
// an NMOS and the lower of a PMOS.
double channel_conductance(const Circuit::Mos& mos, double vg, double vd, double vs, double vb);

// Delay of one disable edge. The output holds its level on the load, so the
// edge launches no slew and its transition is written as zero. A conductance
// that does not fall that far within the run's extensions, an output that
// does not start at the level named, or one that passes its first slew
// threshold during the run, fails by name.
ArcTiming simulate_disable(const Cell& cell, const DeviceLookup& lookup, const BenchSettings& settings,
                           const DisableStimulus& stimulus, double slew, double load,
                           const std::string& label, const GateShifts& shifts = {});

// Charge delivered through `pin` over its swing, the mean of the rising and
// falling edge, with `load` on every other output. The pin is an input, or a
// three-state output whose driver the side inputs turn off.
//
// A run ends once no node moves faster than a small share of VDD per ramp
// time and every stage output named in the edge's rails lies within
// kRailShare of VDD of its rail. The rails are needed at low supply, where
// an inner stage still switches for hundreds of nanoseconds after a fast
// edge has ended, and its Miller charge belongs to the pin. Stack nodes are
// not named, because they creep with the log of time and never settle.
struct EdgeRails {
    Assignment after_rise;   // net -> ends at VDD
    Assignment after_fall;
};

constexpr double kRailShare = 0.02;

struct PinCapacitance {
    double rise = 0.0;   // F, charge over swing of the rising edge
    double fall = 0.0;   // F
};

PinCapacitance pin_capacitance_edges(const Cell& cell, const DeviceLookup& lookup,
                                     const BenchSettings& settings, const std::string& pin,
                                     const Assignment& side, const EdgeRails& rails, double slew,
                                     double load, const std::string& label,
                                     const GateShifts& shifts = {});

double pin_capacitance(const Cell& cell, const DeviceLookup& lookup,
                       const BenchSettings& settings, const std::string& pin,
                       const Assignment& side, const EdgeRails& rails, double slew, double load,
                       const std::string& label, const GateShifts& shifts = {});

}  // namespace oa
