// ------------------------------------------------------------------
// test_solver_models.hpp  Analytic transistors for solver tests
// ------------------------------------------------------------------
#pragma once

#include <cmath>
#include <limits>
#include <map>
#include <memory>
#include <string>

#include "device/device_model.hpp"
#include "netlist/netlist.hpp"
#include "solver/arc_bench.hpp"

namespace oa::testing_models {

// ------------------------------------------------------------------
// EKV-like transistor
// ------------------------------------------------------------------
// Forward and reverse currents are squared softplus terms, so the current is
// smooth from subthreshold to saturation and odd in drain and source. Charges
// come from a constant capacitance matrix.
struct AnalyticParameters {
    double specific_current = 3e-6;      // A, at W/L = 1 / n
    double threshold        = 0.35;      // V
    double slope            = 1.3;
    double thermal          = 0.025693;  // V at 25 C
    double gate_source      = 0.6e-15;   // F
    double gate_drain       = 0.3e-15;
    double gate_bulk        = 0.1e-15;
    double drain_bulk       = 0.5e-15;
    double source_bulk      = 0.5e-15;
};

class AnalyticMos : public DeviceModel {
public:
    AnalyticMos(bool pmos, const AnalyticParameters& parameters) : pmos_(pmos), p_(parameters) {}

    TerminalEval evaluate(double vg, double vd, double vs, double vb) const override {
        // PMOS is the NMOS mirrored about its bulk
        const double sign = pmos_ ? -1.0 : 1.0;
        const double g = sign * (vg - vb);
        const double d = sign * (vd - vb);
        const double s = sign * (vs - vb);

        TerminalEval eval;
        const double pinch = (g - p_.threshold) / p_.slope;
        double forward = 0.0;
        double forward_pinch = 0.0;
        double forward_terminal = 0.0;
        level(pinch, s, forward, forward_pinch, forward_terminal);
        double reverse = 0.0;
        double reverse_pinch = 0.0;
        double reverse_terminal = 0.0;
        level(pinch, d, reverse, reverse_pinch, reverse_terminal);

        const double current = p_.specific_current * (forward - reverse);
        const double by_gate = p_.specific_current * (forward_pinch - reverse_pinch) / p_.slope;
        const double by_drain = -p_.specific_current * reverse_terminal;
        const double by_source = p_.specific_current * forward_terminal;

        eval.current = {0.0, sign * current, -sign * current};
        eval.dcurrent[kDrain] = {by_gate, by_drain, by_source};
        eval.dcurrent[kSource] = {-by_gate, -by_drain, -by_source};

        const double cgs = p_.gate_source;
        const double cgd = p_.gate_drain;
        const double cgb = p_.gate_bulk;
        eval.charge = {sign * (cgs * (g - s) + cgd * (g - d) + cgb * g),
                       sign * (cgd * (d - g) + p_.drain_bulk * d),
                       sign * (cgs * (s - g) + p_.source_bulk * s)};
        eval.dcharge[kGate] = {cgs + cgd + cgb, -cgd, -cgs};
        eval.dcharge[kDrain] = {-cgd, cgd + p_.drain_bulk, 0.0};
        eval.dcharge[kSource] = {-cgs, 0.0, cgs + p_.source_bulk};
        return eval;
    }

private:
    // Normalised current of one channel end and its derivatives against the
    // pinch-off voltage and that end's voltage
    void level(double pinch, double terminal, double& value, double& by_pinch,
               double& by_terminal) const {
        const double argument = (pinch - terminal) / (2.0 * p_.thermal);
        const double softplus = argument > 30.0 ? argument : std::log1p(std::exp(argument));
        const double logistic = 1.0 / (1.0 + std::exp(-argument));
        value = softplus * softplus;
        const double by_argument = 2.0 * softplus * logistic;
        by_pinch = by_argument / (2.0 * p_.thermal);
        by_terminal = -by_argument / (2.0 * p_.thermal);
    }

    bool pmos_;
    AnalyticParameters p_;
};

// Model whose currents turn to NaN once its gate passes a level
class BrokenMos : public DeviceModel {
public:
    explicit BrokenMos(double gate_limit) : inner_(false, AnalyticParameters{}), limit_(gate_limit) {}
    TerminalEval evaluate(double vg, double vd, double vs, double vb) const override {
        TerminalEval eval = inner_.evaluate(vg, vd, vs, vb);
        if (vg > limit_) eval.current[kDrain] = std::numeric_limits<double>::quiet_NaN();
        return eval;
    }

private:
    AnalyticMos inner_;
    double limit_;
};

// ------------------------------------------------------------------
// Lookup by geometry
// ------------------------------------------------------------------
// Sizes scale with the total width in micrometres. PMOS has half the
// specific current of NMOS.
class AnalyticLibrary {
public:
    const DeviceModel* model(const Geometry& geometry) {
        auto& slot = models_[geometry.key()];
        if (!slot) slot = std::make_unique<AnalyticMos>(geometry.type == MosType::Pmos, scaled(geometry));
        return slot.get();
    }

    DeviceLookup lookup() {
        return [this](const Geometry& geometry) { return model(geometry); };
    }

    static AnalyticParameters scaled(const Geometry& geometry) {
        const double width = geometry.w * geometry.m * 1e6;
        AnalyticParameters parameters;
        parameters.specific_current *= width * (geometry.type == MosType::Pmos ? 0.5 : 1.0);
        parameters.gate_source *= width;
        parameters.gate_drain *= width;
        parameters.gate_bulk *= width;
        parameters.drain_bulk *= width;
        parameters.source_bulk *= width;
        return parameters;
    }

private:
    std::map<std::string, std::unique_ptr<AnalyticMos>> models_;
};

inline Geometry geometry(MosType type, double width) {
    Geometry result;
    result.type = type;
    result.w = width;
    result.l = 130e-9;
    result.ad = width * 0.34e-6;
    result.as = result.ad;
    result.pd = 2 * width + 0.68e-6;
    result.ps = result.pd;
    return result;
}

// Inverter and two-input NAND in kit form, for benches without the kit
inline Cell inverter_cell() {
    Cell cell;
    cell.name = "test_inv";
    cell.ports = {"Y", "A", "VDD", "VSS"};
    cell.transistors = {{"XN0", "Y", "A", "VSS", "VSS", geometry(MosType::Nmos, 0.74e-6), 1},
                        {"XP0", "Y", "A", "VDD", "VDD", geometry(MosType::Pmos, 1.12e-6), 2}};
    return cell;
}

inline Cell nand2_cell() {
    Cell cell;
    cell.name = "test_nand2";
    cell.ports = {"Y", "A", "B", "VDD", "VSS"};
    cell.transistors = {{"XN0", "Y", "A", "stack", "VSS", geometry(MosType::Nmos, 0.74e-6), 1},
                        {"XN1", "stack", "B", "VSS", "VSS", geometry(MosType::Nmos, 0.74e-6), 2},
                        {"XP0", "Y", "A", "VDD", "VDD", geometry(MosType::Pmos, 1.12e-6), 3},
                        {"XP1", "Y", "B", "VDD", "VDD", geometry(MosType::Pmos, 1.12e-6), 4}};
    return cell;
}

}  // namespace oa::testing_models
