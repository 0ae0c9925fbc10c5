// ------------------------------------------------------------------
// transient.hpp  Charge-based transient and DC solution
// ------------------------------------------------------------------
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

#include "solver/circuit.hpp"

namespace oa {

enum class MatrixKind { Automatic, Dense, Sparse };

// ------------------------------------------------------------------
// Settings
// ------------------------------------------------------------------
// Every limit is a count, a voltage or a fraction of the run length.
struct SolverSettings {
    double     gmin                = 1e-12;   // S, every unknown node to ground
    double     truncation_volts    = 1e-5;    // charge truncation error over node capacitance
    double     newton_volts        = 1e-6;    // largest update of a converged iteration
    double     newton_limit_volts  = 0.3;     // largest update applied to one node per iteration
    double     bypass_volts        = 1e-4;    // terminal move below which a device is reused, 0 off
    int        newton_iterations   = 50;      // updates per time point or DC stage
    int        step_limit          = 200000;  // accepted time points per run
    double     min_step_fraction   = 1e-9;    // of the run length
    double     first_step_fraction = 1e-4;    // of the first interval
    int        gmin_stages         = 9;       // shunt decades from 1e-3 S in the DC fallback
    int        source_stages       = 20;      // supply scaling steps in the last DC fallback
    int        dense_limit         = 40;      // unknowns solved with a dense matrix
    MatrixKind matrix              = MatrixKind::Automatic;
};

struct SolverStatistics {
    int    unknowns           = 0;
    bool   sparse             = false;
    int    dc_iterations      = 0;
    int    steps              = 0;     // accepted time points
    int    rejected           = 0;     // truncation or convergence retries
    int    newton_iterations  = 0;     // over all time points
    long   device_evaluations = 0;     // full model calls
    long   device_bypasses    = 0;     // linear reuses of the last call
    double smallest_step      = 0.0;   // s, accepted
};

// ------------------------------------------------------------------
// Recorded run
// ------------------------------------------------------------------
struct Waveforms {
    std::vector<double> time;
    std::map<std::string, std::vector<double>> voltage;    // every net, sources included
    std::map<std::string, std::vector<double>> delivered;  // C out of each source since t = 0

    const std::vector<double>& net(const std::string& name) const;
    const std::vector<double>& source_charge(const std::string& name) const;
};

// ------------------------------------------------------------------
// Transient run
// ------------------------------------------------------------------
// The start state is the DC solution at t = 0. Nets listed in `initial` are
// held at the given voltage during that solution and released at t = 0+.
// Every failure throws oa::Error beginning with the label.
class Transient {
public:
    Transient(const Circuit& circuit, const SolverSettings& settings, const std::string& label,
              const std::map<std::string, double>& initial = {});
    ~Transient();
    Transient(const Transient&) = delete;
    Transient& operator=(const Transient&) = delete;

    // Continues the run to `stop`, and again on a later call
    void run_until(double stop);

    double now() const;
    const Waveforms& waveforms() const;
    const SolverStatistics& statistics() const;

private:
    struct Engine;
    std::unique_ptr<Engine> engine_;
};

Waveforms simulate(const Circuit& circuit, double stop, const SolverSettings& settings,
                   const std::string& label);

// DC levels of every net, sources included, with each source at `time`
std::map<std::string, double> operating_point(const Circuit& circuit,
                                              const SolverSettings& settings,
                                              const std::string& label, double time = 0.0);

}  // namespace oa
