// ------------------------------------------------------------------
// test_solver_transient.cpp  Transient and DC solver on exact cases
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <functional>
#include <string>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "netlist/netlist.hpp"
#include "solver/arc_bench.hpp"
#include "solver/measure.hpp"
#include "solver/transient.hpp"
#include "test_solver_models.hpp"

namespace oa {

namespace {

using testing_models::AnalyticLibrary;
using testing_models::AnalyticMos;
using testing_models::AnalyticParameters;
using testing_models::BrokenMos;

// Root of a monotone function on [low, high]
double bisect(const std::function<double(double)>& function, double low, double high) {
    const bool rising = function(high) > function(low);
    for (int halving = 0; halving < 200; ++halving) {
        const double middle = 0.5 * (low + high);
        if ((function(middle) < 0.0) == rising) {
            low = middle;
        } else {
            high = middle;
        }
    }
    return 0.5 * (low + high);
}

bool message_has(const std::function<void()>& action, const std::string& text) {
    try {
        action();
    } catch (const Error& error) {
        return std::string(error.what()).find(text) != std::string::npos;
    }
    return false;
}

// ------------------------------------------------------------------
// RC ramp response
// ------------------------------------------------------------------
constexpr double kOhms   = 10e3;
constexpr double kFarads = 10e-15;
constexpr double kTau    = kOhms * kFarads;
constexpr double kVdd    = 1.2;

double rc_response(double t, double ramp, double tau) {
    if (t <= 0.0) return 0.0;
    if (t <= ramp) return kVdd / ramp * (t - tau * (1.0 - std::exp(-t / tau)));
    return kVdd - kVdd * tau / ramp * (std::exp(-(t - ramp) / tau) - std::exp(-t / tau));
}

double rc_crossing(double fraction, double ramp, double tau = kTau) {
    return bisect([&](double t) { return rc_response(t, ramp, tau) - fraction * kVdd; }, 0.0,
                  ramp + 40.0 * tau);
}

Circuit rc_circuit(double ramp) {
    Circuit circuit;
    circuit.sources["in"] = Pwl{{0.0, ramp}, {0.0, kVdd}};
    circuit.resistors.push_back({"in", "out", kOhms});
    circuit.capacitors.push_back({"out", "0", kFarads});
    return circuit;
}

EdgeTiming rc_edge(double ramp, const SolverSettings& settings) {
    const Waveforms waves = simulate(rc_circuit(ramp), ramp + 10.0 * kTau, settings, "rc");
    return measure_edge(waves, "in", true, "out", true, kVdd, SwitchThresholds{}, "rc");
}

// Inverter with its input at a fixed level
Circuit inverter_dc(AnalyticLibrary& library, double input) {
    Circuit circuit = cell_circuit(testing_models::inverter_cell(), library.lookup());
    circuit.sources["VDD"] = Pwl::constant(kVdd);
    circuit.sources["VSS"] = Pwl::constant(0.0);
    circuit.sources["A"] = Pwl::constant(input);
    return circuit;
}

// Largest current left at an unknown node, summed from the models directly
double largest_kcl_error(const Circuit& circuit, const std::map<std::string, double>& levels) {
    std::map<std::string, double> sum;
    for (const auto& [net, level] : levels) {
        if (circuit.sources.count(net) == 0 && net != "0") sum[net] = 1e-12 * level;
    }
    for (const auto& mos : circuit.devices) {
        const TerminalEval eval = mos.model->evaluate(
            levels.at(mos.gate), levels.at(mos.drain), levels.at(mos.source), levels.at(mos.bulk));
        const std::array<std::string, 3> nets = {mos.gate, mos.drain, mos.source};
        for (int k = 0; k < 3; ++k) {
            if (sum.count(nets[k])) sum[nets[k]] += eval.current[k];
        }
    }
    double largest = 0.0;
    for (const auto& [net, current] : sum) largest = std::max(largest, std::abs(current));
    return largest;
}

}  // namespace

// ------------------------------------------------------------------
// PWL sources
// ------------------------------------------------------------------
TEST(SolverPwl, InterpolatesInsideEveryInterval) {
    const Pwl pwl{{0.0, 1.0, 3.0}, {0.2, 1.0, 0.4}};
    EXPECT_DOUBLE_EQ(pwl.at(-1.0), 0.2);
    EXPECT_DOUBLE_EQ(pwl.at(0.25), 0.4);
    EXPECT_DOUBLE_EQ(pwl.at(2.5), 0.55);
    EXPECT_DOUBLE_EQ(pwl.at(3.0), 0.4);
    EXPECT_DOUBLE_EQ(pwl.at(7.0), 0.4);
    EXPECT_DOUBLE_EQ(Pwl::constant(0.7).at(5.0), 0.7);
}

TEST(SolverPwl, GarbledSourceFails) {
    EXPECT_THROW(Pwl{}.at(0.0), Error);
    EXPECT_THROW((Pwl{{0.0, 1.0}, {0.0}}.at(0.5)), Error);
    EXPECT_THROW((Pwl{{1.0, 0.0}, {0.0, 1.0}}.at(0.5)), Error);

    Circuit circuit = rc_circuit(1e-12);
    circuit.sources["in"] = Pwl{{0.0, 2e-12, 1e-12}, {0.0, 1.0, 1.2}};
    EXPECT_THROW(Transient(circuit, SolverSettings{}, "rc"), Error);
}

// ------------------------------------------------------------------
// Exact linear circuits
// ------------------------------------------------------------------
TEST(SolverRc, StepResponseMatchesExponential) {
    const double ramp = kTau * 1e-3;
    const EdgeTiming edge = rc_edge(ramp, SolverSettings{});
    const double delay = rc_crossing(0.5, ramp) - 0.5 * ramp;
    const double transition = rc_crossing(0.8, ramp) - rc_crossing(0.2, ramp);
    EXPECT_NEAR(edge.delay / delay, 1.0, 5e-4);
    EXPECT_NEAR(edge.transition / transition, 1.0, 5e-4);
    EXPECT_NEAR(delay / (kTau * std::log(2.0)), 1.0, 1e-3);
}

TEST(SolverRc, RampResponseMatchesExponential) {
    for (double ramp : {0.5 * kTau, 2.0 * kTau, 10.0 * kTau}) {
        const EdgeTiming edge = rc_edge(ramp, SolverSettings{});
        const double delay = rc_crossing(0.5, ramp) - 0.5 * ramp;
        const double transition = rc_crossing(0.8, ramp) - rc_crossing(0.2, ramp);
        EXPECT_NEAR(edge.delay / delay, 1.0, 5e-4) << "ramp " << ramp;
        EXPECT_NEAR(edge.transition / transition, 1.0, 5e-4) << "ramp " << ramp;
    }
}

// Step control follows the worse of two nodes whichever comes first by name
TEST(SolverRc, FastNodeSetsStepInEitherOrder) {
    const double ramp = 0.5 * kTau;
    for (const auto& [fast, slow] : {std::pair<std::string, std::string>{"a", "b"}, {"b", "a"}}) {
        Circuit circuit;
        circuit.sources["in"] = Pwl{{0.0, ramp}, {0.0, kVdd}};
        circuit.resistors = {{"in", fast, kOhms / 10.0}, {"in", slow, kOhms}};
        circuit.capacitors = {{fast, "0", kFarads}, {slow, "0", kFarads}};
        const Waveforms waves = simulate(circuit, ramp + 10.0 * kTau, SolverSettings{}, "two rc");

        const EdgeTiming slow_edge =
            measure_edge(waves, "in", true, slow, true, kVdd, SwitchThresholds{}, "slow");
        EXPECT_NEAR(slow_edge.delay / (rc_crossing(0.5, ramp) - 0.5 * ramp), 1.0, 5e-4);

        const EdgeTiming fast_edge =
            measure_edge(waves, "in", true, fast, true, kVdd, SwitchThresholds{}, "fast");
        const double fast_delay = rc_crossing(0.5, ramp, 0.1 * kTau) - 0.5 * ramp;
        EXPECT_NEAR(fast_edge.delay / fast_delay, 1.0, 5e-4) << "fast node " << fast;
    }
}

TEST(SolverRc, ChargeSharingThroughResistor) {
    const double first = 10e-15;
    const double second = 30e-15;
    const double ohms = 5e3;
    Circuit circuit;
    circuit.capacitors = {{"a", "0", first}, {"b", "0", second}};
    circuit.resistors = {{"a", "b", ohms}};

    Transient run(circuit, SolverSettings{}, "share", {{"a", 1.0}, {"b", 0.0}});
    run.run_until(500e-12);
    const Waveforms& waves = run.waveforms();
    const double tau = ohms * first * second / (first + second);
    const double settled = first / (first + second);
    for (size_t k = 0; k < waves.time.size(); ++k) {
        const double decay = std::exp(-waves.time[k] / tau);
        ASSERT_NEAR(waves.net("a")[k], settled + (1.0 - settled) * decay, 2e-4);
        ASSERT_NEAR(waves.net("b")[k], settled * (1.0 - decay), 2e-4);
        ASSERT_NEAR(first * waves.net("a")[k] + second * waves.net("b")[k], first, 1e-21);
    }
}

// ------------------------------------------------------------------
// Charge conservation through a transistor
// ------------------------------------------------------------------
TEST(SolverCharge, PassTransistorSharesChargeExactly) {
    const AnalyticParameters p;
    AnalyticMos pass(false, p);
    const double first = 20e-15;
    const double second = 20e-15;
    Circuit circuit;
    circuit.sources["g"] = Pwl{{10e-12, 30e-12}, {0.0, kVdd}};
    circuit.devices.push_back({"XN0", &pass, "g", "a", "b", "0", 0.0, false});
    circuit.capacitors = {{"a", "0", first}, {"b", "0", second}};

    Transient run(circuit, SolverSettings{}, "pass", {{"a", 1.0}, {"b", 0.0}});
    run.run_until(2e-9);
    const Waveforms& waves = run.waveforms();

    // Charge on a and b before and after, from the linear capacitances
    const double before = first * 1.0 + p.gate_drain * (1.0 - 0.0) + p.drain_bulk * 1.0;
    const double per_volt = first + second + p.gate_drain + p.drain_bulk + p.gate_source + p.source_bulk;
    const double settled = (before + (p.gate_drain + p.gate_source) * kVdd) / per_volt;
    EXPECT_NEAR(waves.net("a").back(), settled, 1e-5);
    EXPECT_NEAR(waves.net("b").back(), settled, 1e-5);

    const double gate_before = p.gate_drain * (0.0 - 1.0);
    const double gate_after = (p.gate_source + p.gate_drain) * (kVdd - settled) + p.gate_bulk * kVdd;
    EXPECT_NEAR(waves.source_charge("g").back(), gate_after - gate_before, 1e-21);
}

// ------------------------------------------------------------------
// DC start state
// ------------------------------------------------------------------
TEST(SolverDc, InverterMatchesBisection) {
    AnalyticLibrary library;
    const testing_models::AnalyticMos& nmos = *static_cast<const AnalyticMos*>(
        library.model(testing_models::inverter_cell().transistors[0].geometry));
    const testing_models::AnalyticMos& pmos = *static_cast<const AnalyticMos*>(
        library.model(testing_models::inverter_cell().transistors[1].geometry));
    for (double input : {0.0, 0.45, 0.6, 0.75, kVdd}) {
        const auto levels = operating_point(inverter_dc(library, input), SolverSettings{}, "inv");
        const double expected = bisect(
            [&](double v) {
                return nmos.evaluate(input, v, 0.0, 0.0).current[kDrain] +
                       pmos.evaluate(input, v, kVdd, kVdd).current[kDrain] + 1e-12 * v;
            },
            0.0, kVdd);
        EXPECT_NEAR(levels.at("Y"), expected, 1e-7) << "input " << input;
    }
}

TEST(SolverDc, StackNodesMeetKirchhoff) {
    AnalyticLibrary library;
    const Cell cell = testing_models::nand2_cell();
    for (bool a : {false, true}) {
        for (bool b : {false, true}) {
            Circuit circuit = cell_circuit(cell, library.lookup());
            circuit.sources["VDD"] = Pwl::constant(kVdd);
            circuit.sources["VSS"] = Pwl::constant(0.0);
            circuit.sources["A"] = Pwl::constant(a ? kVdd : 0.0);
            circuit.sources["B"] = Pwl::constant(b ? kVdd : 0.0);
            const auto levels = operating_point(circuit, SolverSettings{}, "nand2");
            EXPECT_LT(largest_kcl_error(circuit, levels), 1e-15) << a << b;
            EXPECT_NEAR(levels.at("Y"), a && b ? 0.0 : kVdd, 1e-3) << a << b;
        }
    }
}

// Every input state of every cell of the library, floating three-state
// output and pass nodes included
TEST(SolverDc, EveryStateOfKitCellsSolves) {
    AnalyticLibrary library;
    for (const std::string name : {"sg13g2_a221oi_1", "sg13g2_mux4_1", "sg13g2_xnor2_1",
                                   "sg13g2_nor3_2", "sg13g2_ebufn_2", "sg13g2_buf_8",
                                   "sg13g2_inv_1", "sg13g2_nand2_1"}) {
        const Cell cell = read_spice_cell(kit::stdcell_spice(), name);
        const std::vector<std::string> inputs = cell_inputs(cell);
        for (unsigned state = 0; state < (1u << inputs.size()); ++state) {
            Circuit circuit = cell_circuit(cell, library.lookup());
            circuit.sources["VDD"] = Pwl::constant(kVdd);
            circuit.sources["VSS"] = Pwl::constant(0.0);
            for (size_t pin = 0; pin < inputs.size(); ++pin) {
                circuit.sources[inputs[pin]] = Pwl::constant((state >> pin) & 1u ? kVdd : 0.0);
            }
            const auto levels = operating_point(circuit, SolverSettings{}, name);
            EXPECT_LT(largest_kcl_error(circuit, levels), 1e-15) << name << " state " << state;
        }
    }
}

TEST(SolverDc, ShuntSteppingRescuesShortNewton) {
    AnalyticLibrary library;
    Circuit circuit = cell_circuit(testing_models::nand2_cell(), library.lookup());
    circuit.sources["VDD"] = Pwl::constant(kVdd);
    circuit.sources["VSS"] = Pwl::constant(0.0);
    circuit.sources["A"] = Pwl::constant(0.0);
    circuit.sources["B"] = Pwl::constant(0.0);
    const auto expected = operating_point(circuit, SolverSettings{}, "nand2");

    SolverSettings short_newton;
    short_newton.newton_iterations = 6;
    short_newton.gmin_stages = 0;
    short_newton.source_stages = 0;
    EXPECT_THROW(operating_point(circuit, short_newton, "nand2"), Error);

    short_newton.gmin_stages = 9;
    const auto stepped = operating_point(circuit, short_newton, "nand2");
    EXPECT_NEAR(stepped.at("Y"), expected.at("Y"), 1e-6);
    EXPECT_NEAR(stepped.at("stack"), expected.at("stack"), 1e-6);
}

TEST(SolverDc, SourceSteppingRescuesShortNewton) {
    AnalyticLibrary library;
    const Circuit circuit = inverter_dc(library, 0.0);
    const double expected = operating_point(circuit, SolverSettings{}, "inv").at("Y");

    SolverSettings short_newton;
    short_newton.newton_iterations = 4;
    short_newton.gmin_stages = 0;
    short_newton.source_stages = 0;
    EXPECT_THROW(operating_point(circuit, short_newton, "inv"), Error);

    short_newton.source_stages = 200;
    EXPECT_NEAR(operating_point(circuit, short_newton, "inv").at("Y"), expected, 1e-6);
}

// ------------------------------------------------------------------
// Limits, each just met and just missed
// ------------------------------------------------------------------
TEST(SolverLimits, StepLimitJustPastFails) {
    const double ramp = 2.0 * kTau;
    const double stop = ramp + 10.0 * kTau;
    Transient free_run(rc_circuit(ramp), SolverSettings{}, "rc");
    free_run.run_until(stop);
    const int steps = free_run.statistics().steps;

    SolverSettings settings;
    settings.step_limit = steps;
    EXPECT_NO_THROW(simulate(rc_circuit(ramp), stop, settings, "rc"));
    settings.step_limit = steps - 1;
    EXPECT_TRUE(message_has([&] { simulate(rc_circuit(ramp), stop, settings, "rc step"); },
                            "rc step: step limit"));
}

TEST(SolverLimits, MinimumStepJustPastFails) {
    const double ramp = 2.0 * kTau;
    const double stop = ramp + 10.0 * kTau;
    Transient free_run(rc_circuit(ramp), SolverSettings{}, "rc");
    free_run.run_until(stop);
    const double smallest = free_run.statistics().smallest_step;

    SolverSettings settings;
    settings.min_step_fraction = smallest / stop * (1.0 - 1e-6);
    EXPECT_NO_THROW(simulate(rc_circuit(ramp), stop, settings, "rc"));
    settings.min_step_fraction = smallest / stop * (1.0 + 1e-6);
    EXPECT_TRUE(message_has([&] { simulate(rc_circuit(ramp), stop, settings, "rc min"); },
                            "below the minimum"));
}

TEST(SolverLimits, NewtonLimitJustPastFails) {
    AnalyticLibrary library;
    const Circuit circuit = inverter_dc(library, 0.5);
    SolverSettings settings;
    settings.gmin_stages = 0;
    settings.source_stages = 0;
    Transient run(circuit, settings, "inv");
    const int needed = run.statistics().dc_iterations;
    ASSERT_GT(needed, 1);

    settings.newton_iterations = needed;
    EXPECT_NO_THROW(Transient(circuit, settings, "inv"));
    settings.newton_iterations = needed - 1;
    EXPECT_TRUE(message_has([&] { Transient(circuit, settings, "inv dc"); }, "inv dc: no DC solution"));
}

TEST(SolverLimits, DenseLimitJustPastGoesSparse) {
    AnalyticLibrary library;
    const Circuit circuit = inverter_dc(library, 0.3);
    SolverSettings settings;
    settings.dense_limit = 1;
    EXPECT_FALSE(Transient(circuit, settings, "inv").statistics().sparse);
    settings.dense_limit = 0;
    EXPECT_TRUE(Transient(circuit, settings, "inv").statistics().sparse);
}

// ------------------------------------------------------------------
// Failures carry the caller's label
// ------------------------------------------------------------------
TEST(SolverFailure, NonConvergenceNamesLabel) {
    BrokenMos broken(0.6);
    AnalyticMos pmos(true, AnalyticParameters{});
    Circuit circuit;
    circuit.sources["VDD"] = Pwl::constant(kVdd);
    circuit.sources["A"] = Pwl{{0.0, 50e-12}, {0.0, kVdd}};
    circuit.devices.push_back({"XN0", &broken, "A", "Y", "0", "0", 0.0, false});
    circuit.devices.push_back({"XP0", &pmos, "A", "Y", "VDD", "VDD", 0.0, true});
    const std::string label = "inv A->Y fall, point (2,3), sample 17";

    Transient run(circuit, SolverSettings{}, label);
    try {
        run.run_until(200e-12);
        FAIL() << "a NaN model must not converge";
    } catch (const Error& error) {
        EXPECT_EQ(std::string(error.what()).rfind(label + ":", 0), 0u) << error.what();
    }
    // Device reuse lets the gate pass 0.6 V by up to the bypass voltage
    EXPECT_LT(run.now(), 50e-12 * (0.6 + 1e-3) / kVdd);
}

// The NaN lands on the VDD rail only, where no residual would see it
TEST(SolverFailure, NanOnRailCurrentFails) {
    BrokenMos broken(0.6);
    Circuit circuit;
    circuit.sources["VDD"] = Pwl::constant(kVdd);
    circuit.sources["A"] = Pwl{{0.0, 50e-12}, {0.0, kVdd}};
    circuit.devices.push_back({"XN0", &broken, "A", "VDD", "out", "0", 0.0, false});
    circuit.capacitors.push_back({"out", "0", 5e-15});
    Transient run(circuit, SolverSettings{}, "follower");
    EXPECT_TRUE(message_has([&] { run.run_until(200e-12); }, "follower: time step"));
}

TEST(SolverFailure, DcWithoutSolutionNamesLabel) {
    BrokenMos broken(-1.0);
    Circuit circuit;
    circuit.sources["VDD"] = Pwl::constant(kVdd);
    circuit.resistors.push_back({"VDD", "Y", 1e4});
    circuit.devices.push_back({"XN0", &broken, "VDD", "Y", "0", "0", 0.0, false});
    EXPECT_TRUE(message_has([&] { Transient(circuit, SolverSettings{}, "broken dc"); },
                            "broken dc: no DC solution"));
}

TEST(SolverFailure, GarbledCircuitFails) {
    AnalyticMos nmos(false, AnalyticParameters{});
    auto expect_fail = [](const Circuit& circuit, const std::map<std::string, double>& initial = {}) {
        EXPECT_THROW(Transient(circuit, SolverSettings{}, "bad", initial), Error);
    };
    Circuit base = rc_circuit(1e-12);

    Circuit circuit = base;
    circuit.capacitors[0].farads = -1e-15;
    expect_fail(circuit);
    circuit = base;
    circuit.resistors[0].ohms = 0.0;
    expect_fail(circuit);
    circuit = base;
    circuit.devices.push_back({"XN0", nullptr, "in", "out", "0", "0", 0.0, false});
    expect_fail(circuit);
    circuit = base;
    circuit.devices.push_back({"XN0", &nmos, "in", "out", "0", "out", 0.0, false});
    expect_fail(circuit);
    expect_fail(base, {{"in", 0.5}});
    expect_fail(base, {{"nowhere", 0.5}});

    Transient run(base, SolverSettings{}, "rc");
    run.run_until(1e-12);
    EXPECT_THROW(run.run_until(1e-12), Error);
}

// ------------------------------------------------------------------
// Gate shift sign
// ------------------------------------------------------------------
TEST(SolverShift, SeriesGateSourceMatchesMovedGate) {
    for (bool pmos : {false, true}) {
        AnalyticMos device(pmos, AnalyticParameters{});
        auto drain_level = [&](double gate, double shift) {
            Circuit circuit;
            circuit.sources["G"] = Pwl::constant(gate);
            circuit.sources["VDD"] = Pwl::constant(kVdd);
            if (pmos) {
                circuit.devices.push_back({"XP0", &device, "G", "D", "VDD", "VDD", shift, true});
                circuit.resistors.push_back({"D", "0", 20e3});
            } else {
                circuit.devices.push_back({"XN0", &device, "G", "D", "0", "0", shift, false});
                circuit.resistors.push_back({"D", "VDD", 20e3});
            }
            return operating_point(circuit, SolverSettings{}, "shift").at("D");
        };
        const double shift = 0.05;
        const double moved = pmos ? 0.7 + shift : 0.5 - shift;
        EXPECT_NEAR(drain_level(pmos ? 0.7 : 0.5, shift), drain_level(moved, 0.0), 1e-9);

        // A positive shift weakens the device in both polarities
        const double nominal = drain_level(pmos ? 0.7 : 0.5, 0.0);
        if (pmos) {
            EXPECT_LT(drain_level(0.7, shift), nominal);
        } else {
            EXPECT_GT(drain_level(0.5, shift), nominal);
        }
    }
}

}  // namespace oa
