// ------------------------------------------------------------------
// test_solver_bench.cpp  Arc bench on analytic and kit cells
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/workers.hpp"
#include "netlist/netlist.hpp"
#include "solver/arc_bench.hpp"
#include "solver/driver_edge.hpp"
#include "test_solver_models.hpp"

namespace oa {

namespace {

using testing_models::AnalyticLibrary;

constexpr double kVdd = 1.2;

struct NamedArc {
    const Cell* cell;
    ArcStimulus stimulus;
};

bool message_has(const std::function<void()>& action, const std::string& text) {
    try {
        action();
    } catch (const Error& error) {
        return std::string(error.what()).find(text) != std::string::npos;
    }
    return false;
}

std::string describe(const NamedArc& arc) {
    return arc.cell->name + " " + arc.stimulus.input + (arc.stimulus.input_rises ? " rise" : " fall");
}

// Chain of kit cells, stage i driving n<i+1> from n<i>
Circuit chain(const Cell& cell, int stages, const std::map<std::string, std::string>& tied,
              const DeviceLookup& lookup) {
    std::vector<Instance> instances;
    for (int stage = 0; stage < stages; ++stage) {
        Instance instance{"X" + std::to_string(stage), &cell, tied};
        instance.pins["A"] = "n" + std::to_string(stage);
        instance.pins[cell_outputs(cell).front()] = "n" + std::to_string(stage + 1);
        instance.pins["VDD"] = "VDD";
        instance.pins["VSS"] = "VSS";
        instances.push_back(instance);
    }
    Circuit circuit;
    add_instances(circuit, instances, lookup);
    circuit.sources["VDD"] = Pwl::constant(kVdd);
    circuit.sources["VSS"] = Pwl::constant(0.0);
    circuit.sources["n0"] = input_edge(kVdd, true, 40e-12, SwitchThresholds{});
    circuit.capacitors.push_back({"n" + std::to_string(stages), "0", 5e-15});
    return circuit;
}

// Delay of every stage of an inverting chain
std::vector<double> stage_delays(const Circuit& circuit, int stages, const SolverSettings& settings,
                                 bool* sparse) {
    Transient run(circuit, settings, "chain");
    const bool last_rises = stages % 2 == 0;
    const std::string last = "n" + std::to_string(stages);
    run_until_passed(run, {{last, (last_rises ? 0.8 : 0.2) * kVdd, last_rises}}, 100e-12, 20, "chain");
    *sparse = run.statistics().sparse;

    std::vector<double> delays;
    for (int stage = 0; stage < stages; ++stage) {
        const EdgeTiming edge =
            measure_edge(run.waveforms(), "n" + std::to_string(stage), stage % 2 == 0,
                         "n" + std::to_string(stage + 1), stage % 2 == 1, kVdd, SwitchThresholds{},
                         "chain stage " + std::to_string(stage));
        delays.push_back(edge.delay);
    }
    return delays;
}

}  // namespace

// ------------------------------------------------------------------
// Cell ports
// ------------------------------------------------------------------
TEST(SolverBench, InputsAndOutputsFromChannels) {
    const Cell nand2 = testing_models::nand2_cell();
    EXPECT_EQ(cell_inputs(nand2), (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(cell_outputs(nand2), (std::vector<std::string>{"Y"}));

    Cell floating = testing_models::inverter_cell();
    floating.ports.push_back("NC");
    EXPECT_THROW(cell_inputs(floating), Error);
}

TEST(SolverBench, KitCellsReadWithTheirPorts) {
    const Cell nor3 = read_spice_cell(kit::stdcell_spice(), "sg13g2_nor3_2");
    EXPECT_EQ(cell_inputs(nor3), (std::vector<std::string>{"A", "B", "C"}));
    EXPECT_EQ(cell_outputs(nor3), (std::vector<std::string>{"Y"}));
    const Cell buf8 = read_spice_cell(kit::stdcell_spice(), "sg13g2_buf_8");
    EXPECT_EQ(cell_inputs(buf8), (std::vector<std::string>{"A"}));
    EXPECT_EQ(cell_outputs(buf8), (std::vector<std::string>{"X"}));
}

// ------------------------------------------------------------------
// Arcs on the analytic inverter and two-stack
// ------------------------------------------------------------------
TEST(SolverBench, InverterEdgesAndLoadOrder) {
    AnalyticLibrary library;
    const Cell inverter = testing_models::inverter_cell();
    for (bool rises : {true, false}) {
        const ArcStimulus stimulus{"A", rises, "Y", !rises, {}};
        const ArcTiming light = simulate_arc(inverter, library.lookup(), BenchSettings{}, stimulus,
                                             30e-12, 2e-15, "inv light");
        const ArcTiming heavy = simulate_arc(inverter, library.lookup(), BenchSettings{}, stimulus,
                                             30e-12, 20e-15, "inv heavy");
        EXPECT_EQ(light.output_rises, !rises);
        EXPECT_GT(light.delay, 0.0);
        EXPECT_GT(heavy.delay, light.delay);
        EXPECT_GT(heavy.transition, light.transition);
    }
}

TEST(SolverBench, TwoStackConservesCharge) {
    AnalyticLibrary library;
    Circuit circuit = cell_circuit(testing_models::nand2_cell(), library.lookup());
    circuit.sources["VDD"] = Pwl::constant(kVdd);
    circuit.sources["VSS"] = Pwl::constant(0.0);
    circuit.sources["B"] = Pwl::constant(kVdd);
    circuit.sources["A"] = input_edge(kVdd, true, 50e-12, SwitchThresholds{});
    circuit.capacitors.push_back({"Y", "0", 10e-15});
    const Waveforms waves = simulate(circuit, 1e-9, SolverSettings{}, "nand2");

    double balance = 0.0;
    double largest = 0.0;
    for (const auto& [source, charge] : waves.delivered) {
        balance += charge.back();
        largest = std::max(largest, std::abs(charge.back()));
    }
    EXPECT_GT(largest, 5e-15);
    EXPECT_LT(std::abs(balance), 1e-22);
    EXPECT_LT(waves.net("Y").back(), 1e-3);
}

TEST(SolverBench, OutputThresholdAboveSlewIsReached) {
    AnalyticLibrary library;
    const Cell inverter = testing_models::inverter_cell();
    BenchSettings late;
    late.thresholds.output = 0.9;
    const ArcStimulus stimulus{"A", false, "Y", true, {}};
    const ArcTiming usual = simulate_arc(inverter, library.lookup(), BenchSettings{}, stimulus,
                                         30e-12, 10e-15, "inv");
    const ArcTiming high = simulate_arc(inverter, library.lookup(), late, stimulus, 30e-12, 10e-15,
                                        "inv late");
    EXPECT_GT(high.delay, usual.delay);
    EXPECT_NEAR(high.transition, usual.transition, 1e-6 * usual.transition);
}

// TE_B falling enables Z. With A low, Z falls from the rail it was held at,
// and without the hold a floating Z starts low, at the rail its edge ends on.
TEST(SolverBench, EnableArcStartsFromHeldRail) {
    AnalyticLibrary library;
    const Cell ebufn = read_spice_cell(kit::stdcell_spice(), "sg13g2_ebufn_2");
    const ArcStimulus enable{"TE_B", false, "Z", false, {{"A", false}}};
    const ArcTiming timing = simulate_arc(ebufn, library.lookup(), BenchSettings{}, enable, 50e-12,
                                          10e-15, "ebufn TE_B", {}, {{"Z", kVdd}});
    EXPECT_FALSE(timing.output_rises);
    EXPECT_GT(timing.delay, 0.0);
    EXPECT_GT(timing.transition, 0.0);

    EXPECT_TRUE(message_has(
        [&] { simulate_arc(ebufn, library.lookup(), BenchSettings{}, enable, 50e-12, 10e-15, "ebufn"); },
        "ebufn: the output starts at the rail that its falling edge ends on"));
}

// An expected edge against the cell's own sense fails on either edge
TEST(SolverBench, OutputAgainstExpectedEdgeFails) {
    AnalyticLibrary library;
    const Cell inverter = testing_models::inverter_cell();
    EXPECT_TRUE(message_has(
        [&] { simulate_arc(inverter, library.lookup(), BenchSettings{}, {"A", true, "Y", true, {}}, 30e-12,
                           2e-15, "inv rise"); },
        "inv rise: the output starts at the rail that its rising edge ends on"));
    EXPECT_TRUE(message_has(
        [&] { simulate_arc(inverter, library.lookup(), BenchSettings{}, {"A", false, "Y", false, {}}, 30e-12,
                           2e-15, "inv fall"); },
        "inv fall: the output starts at the rail that its falling edge ends on"));
}

// ------------------------------------------------------------------
// Integration error against the delay budget
// ------------------------------------------------------------------
// Halving the charge truncation tolerance must move no delay or transition
// by 0.2% or more, on stacks, the kit's nor3_2 and the two-stage buf_8, at
// 1.2 V and at 0.4 V with its 3.3 us slew.
TEST(SolverBench, HalvedToleranceMovesDelayLittle) {
    AnalyticLibrary library;
    const Cell inverter = testing_models::inverter_cell();
    const Cell nand2 = testing_models::nand2_cell();
    const Cell nor3 = read_spice_cell(kit::stdcell_spice(), "sg13g2_nor3_2");
    const Cell buf8 = read_spice_cell(kit::stdcell_spice(), "sg13g2_buf_8");
    const std::vector<NamedArc> arcs = {
        {&inverter, {"A", true, "Y", false, {}}},
        {&inverter, {"A", false, "Y", true, {}}},
        {&nand2, {"A", true, "Y", false, {{"B", true}}}},
        {&nand2, {"B", false, "Y", true, {{"A", true}}}},
        {&nor3, {"A", true, "Y", false, {{"B", false}, {"C", false}}}},
        {&nor3, {"A", false, "Y", true, {{"B", false}, {"C", false}}}},
        {&nor3, {"C", false, "Y", true, {{"A", false}, {"B", false}}}},
        {&buf8, {"A", true, "X", true, {}}},
        {&buf8, {"A", false, "X", false, {}}},
    };
    struct Supply {
        double vdd;
        std::array<double, 2> slews;   // s
        std::array<double, 2> loads;   // F
    };
    const std::array<Supply, 2> supplies = {Supply{1.2, {20e-12, 500e-12}, {2e-15, 50e-15}},
                                            Supply{0.4, {100e-12, 3.3e-6}, {2e-15, 100e-15}}};

    double worst = 0.0;
    for (const auto& supply : supplies) {
        BenchSettings base_settings;
        base_settings.vdd = supply.vdd;
        BenchSettings halved = base_settings;
        halved.solver.truncation_volts *= 0.5;
        for (const auto& arc : arcs) {
            for (double slew : supply.slews) {
                for (double load : supply.loads) {
                    const std::string label = describe(arc) + " at " + std::to_string(supply.vdd) +
                                              " V, slew " + std::to_string(slew) + ", load " +
                                              std::to_string(load);
                    const ArcTiming base = simulate_arc(*arc.cell, library.lookup(), base_settings,
                                                        arc.stimulus, slew, load, label);
                    const ArcTiming fine = simulate_arc(*arc.cell, library.lookup(), halved,
                                                        arc.stimulus, slew, load, label);
                    const double delay_move = std::abs(fine.delay / base.delay - 1.0);
                    const double transition_move = std::abs(fine.transition / base.transition - 1.0);
                    EXPECT_LT(delay_move, 2e-3) << label;
                    EXPECT_LT(transition_move, 2e-3) << label;
                    worst = std::max({worst, delay_move, transition_move});
                }
            }
        }
    }
    std::printf("largest move on halving the truncation tolerance: %.2e\n", worst);
}

// ------------------------------------------------------------------
// Input capacitance
// ------------------------------------------------------------------
// With constant capacitances the inverter's gate charge over a full swing is
// cgs + cgb + 2 cgd of each device, the output swinging the other way.
TEST(SolverBench, InverterInputCapacitanceIsExact) {
    AnalyticLibrary library;
    const Cell inverter = testing_models::inverter_cell();
    double expected = 0.0;
    for (const auto& transistor : inverter.transistors) {
        const auto p = AnalyticLibrary::scaled(transistor.geometry);
        expected += p.gate_source + p.gate_bulk + 2.0 * p.gate_drain;
    }
    for (double load : {0.0, 10e-15}) {
        const double measured = pin_capacitance(inverter, library.lookup(), BenchSettings{}, "A",
                                                  {}, {}, 30e-12, load, "inv A");
        EXPECT_NEAR(measured / expected, 1.0, 1e-4) << "load " << load;
    }
}

// Behind 100 pF the output has hardly moved when the fast edge ends, so the
// node rate alone ends the run early and misses the Miller charge of cgd. The
// output's rail keeps the run going until the whole charge is in.
TEST(SolverBench, InputCapacitanceWaitsForStageOutputRails) {
    AnalyticLibrary library;
    const Cell inverter = testing_models::inverter_cell();
    double expected = 0.0;
    for (const auto& transistor : inverter.transistors) {
        const auto p = AnalyticLibrary::scaled(transistor.geometry);
        expected += p.gate_source + p.gate_bulk + 2.0 * p.gate_drain;
    }
    const EdgeRails rails{{{"Y", false}}, {{"Y", true}}};
    const double early = pin_capacitance(inverter, library.lookup(), BenchSettings{}, "A", {}, {},
                                         30e-12, 100e-12, "inv A");
    const double settled = pin_capacitance(inverter, library.lookup(), BenchSettings{}, "A", {}, rails,
                                           30e-12, 100e-12, "inv A");
    EXPECT_LT(early / expected, 0.9);
    EXPECT_NEAR(settled / expected, 1.0, 1e-3);

    // A rail the output never reaches fails by name
    const EdgeRails wrong{{{"Y", true}}, {{"Y", true}}};
    try {
        pin_capacitance(inverter, library.lookup(), BenchSettings{}, "A", {}, wrong, 30e-12, 1e-15,
                        "inv A");
        FAIL() << "a rail never reached must fail";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("net Y is still off its rail"), std::string::npos)
            << error.what();
    }
}

TEST(SolverBench, SideStateChangesInputCapacitance) {
    AnalyticLibrary library;
    const Cell nand2 = testing_models::nand2_cell();
    const double switching = pin_capacitance(nand2, library.lookup(), BenchSettings{}, "A",
                                               {{"B", true}}, {}, 30e-12, 5e-15, "nand2 A");
    const double blocked = pin_capacitance(nand2, library.lookup(), BenchSettings{}, "A",
                                             {{"B", false}}, {}, 30e-12, 5e-15, "nand2 A");
    EXPECT_GT(switching, 0.0);
    EXPECT_GT(blocked, 0.0);
    EXPECT_NE(switching, blocked);
}

// With TE_B high the driver is off, so Z sees its own drain charge and
// whatever reaches the stack nodes behind it, and no more
TEST(SolverBench, ThreeStateOutputCapacitanceDriverOff) {
    AnalyticLibrary library;
    const Cell ebufn = read_spice_cell(kit::stdcell_spice(), "sg13g2_ebufn_2");
    double own = 0.0;
    double reachable = 0.0;
    for (const auto& transistor : ebufn.transistors) {
        const auto p = AnalyticLibrary::scaled(transistor.geometry);
        const double all = p.gate_source + p.gate_drain + p.gate_bulk + p.drain_bulk + p.source_bulk;
        if (transistor.drain == "Z") own += p.gate_drain + p.drain_bulk;
        if (transistor.drain == "Z" || transistor.source == "net2" || transistor.source == "net4" ||
            transistor.drain == "net2" || transistor.drain == "net4") {
            reachable += all;
        }
    }
    for (bool data : {false, true}) {
        const double measured = pin_capacitance(ebufn, library.lookup(), BenchSettings{}, "Z",
                                                {{"A", data}, {"TE_B", true}}, {}, 30e-12, 0.0, "ebufn Z");
        EXPECT_GT(measured, own) << "A " << data;
        EXPECT_LT(measured, reachable) << "A " << data;
    }
    EXPECT_THROW(pin_capacitance(ebufn, library.lookup(), BenchSettings{}, "Z", {{"A", true}},
                                 {}, 30e-12, 0.0, "ebufn Z"),
                 Error);
}

// ------------------------------------------------------------------
// Threshold shifts
// ------------------------------------------------------------------
TEST(SolverBench, GateShiftSlowsItsOwnEdge) {
    AnalyticLibrary library;
    const Cell nor3 = read_spice_cell(kit::stdcell_spice(), "sg13g2_nor3_2");
    const ArcStimulus rise{"A", false, "Y", true, {{"B", false}, {"C", false}}};
    const ArcStimulus fall{"A", true, "Y", false, {{"B", false}, {"C", false}}};
    auto delay = [&](const ArcStimulus& stimulus, const GateShifts& shifts) {
        return simulate_arc(nor3, library.lookup(), BenchSettings{}, stimulus, 50e-12, 10e-15,
                            "nor3 shift", shifts)
            .delay;
    };
    const double rise_nominal = delay(rise, {});
    EXPECT_GT(delay(rise, {{"XP0", 0.03}}), rise_nominal);
    EXPECT_LT(delay(rise, {{"XP0", -0.03}}), rise_nominal);
    const double fall_nominal = delay(fall, {});
    EXPECT_GT(delay(fall, {{"XN0", 0.03}}), fall_nominal);
    EXPECT_LT(delay(fall, {{"XN0", -0.03}}), fall_nominal);

    // XN1 sits on B, held low, so its shift leaves the fall untouched
    EXPECT_NEAR(delay(fall, {{"XN1", 0.03}}), fall_nominal, 1e-3 * fall_nominal);
    EXPECT_THROW(delay(fall, {{"XN9", 0.03}}), Error);
}

// ------------------------------------------------------------------
// Bad stimulus and missing edges
// ------------------------------------------------------------------
TEST(SolverBench, BadStimulusFails) {
    AnalyticLibrary library;
    const Cell nand2 = testing_models::nand2_cell();
    const BenchSettings settings;
    auto run = [&](const ArcStimulus& stimulus, double slew, double load) {
        simulate_arc(nand2, library.lookup(), settings, stimulus, slew, load, "nand2");
    };
    EXPECT_THROW(run({"A", true, "Y", false, {}}, 20e-12, 1e-15), Error);
    EXPECT_THROW(run({"A", true, "Y", false, {{"B", true}, {"C", true}}}, 20e-12, 1e-15), Error);
    EXPECT_THROW(run({"A", true, "Y", false, {{"B", true}, {"A", true}}}, 20e-12, 1e-15), Error);
    EXPECT_THROW(run({"A", true, "B", false, {{"Y", true}}}, 20e-12, 1e-15), Error);
    EXPECT_THROW(run({"Q", true, "Y", false, {{"A", true}, {"B", true}}}, 20e-12, 1e-15), Error);
    EXPECT_THROW(run({"A", true, "Y", false, {{"B", true}}}, 0.0, 1e-15), Error);
    EXPECT_THROW(run({"A", true, "Y", false, {{"B", true}}}, 20e-12, -1e-15), Error);

    const DeviceLookup none = [](const Geometry&) -> const DeviceModel* { return nullptr; };
    EXPECT_TRUE(message_has(
        [&] { simulate_arc(nand2, none, settings, {"A", true, "Y", false, {{"B", true}}}, 20e-12, 0.0, "n"); },
        "no device model for nmos_w0.74u"));
}

TEST(SolverBench, StuckOutputFailsByName) {
    AnalyticLibrary library;
    const Cell nor3 = read_spice_cell(kit::stdcell_spice(), "sg13g2_nor3_2");
    BenchSettings settings;
    settings.extensions = 3;
    const ArcStimulus blocked{"A", false, "Y", true, {{"B", true}, {"C", false}}};
    EXPECT_TRUE(message_has(
        [&] { simulate_arc(nor3, library.lookup(), settings, blocked, 50e-12, 5e-15, "nor3 A->Y"); },
        "nor3 A->Y: Y did not pass"));
}

TEST(SolverBench, ExtensionCountJustPastFails) {
    Circuit circuit;
    circuit.sources["in"] = Pwl{{0.0, 10e-12}, {0.0, kVdd}};
    circuit.resistors.push_back({"in", "out", 10e3});
    circuit.capacitors.push_back({"out", "0", 10e-15});
    const std::vector<Watch> watches = {{"out", 0.8 * kVdd, true}};

    Transient free_run(circuit, SolverSettings{}, "rc");
    const int needed = run_until_passed(free_run, watches, 10e-12, 20, "rc");
    ASSERT_GT(needed, 1);

    Transient enough(circuit, SolverSettings{}, "rc");
    EXPECT_EQ(run_until_passed(enough, watches, 10e-12, needed, "rc"), needed);
    Transient short_run(circuit, SolverSettings{}, "rc");
    EXPECT_TRUE(message_has([&] { run_until_passed(short_run, watches, 10e-12, needed - 1, "rc"); },
                            "rc: out did not pass"));
}

TEST(SolverBench, SlowestWatchDecidesInEitherOrder) {
    Circuit circuit;
    circuit.sources["in"] = Pwl{{0.0, 10e-12}, {0.0, kVdd}};
    circuit.resistors = {{"in", "fast", 1e3}, {"in", "slow", 100e3}};
    circuit.capacitors = {{"fast", "0", 10e-15}, {"slow", "0", 10e-15}};
    const Watch fast{"fast", 0.8 * kVdd, true};
    const Watch slow{"slow", 0.8 * kVdd, true};

    Transient alone(circuit, SolverSettings{}, "rc");
    const int needed = run_until_passed(alone, {slow}, 10e-12, 20, "rc");
    for (const auto& watches : {std::vector<Watch>{fast, slow}, std::vector<Watch>{slow, fast}}) {
        Transient run(circuit, SolverSettings{}, "rc");
        EXPECT_EQ(run_until_passed(run, watches, 10e-12, 20, "rc"), needed);
        Transient short_run(circuit, SolverSettings{}, "rc");
        EXPECT_TRUE(message_has([&] { run_until_passed(short_run, watches, 10e-12, needed - 1, "rc"); },
                                "rc: slow did not pass"));
    }
}

// ------------------------------------------------------------------
// Netlists of cells
// ------------------------------------------------------------------
TEST(SolverBench, ChainSparseMatchesDense) {
    AnalyticLibrary library;
    const Cell nor3 = read_spice_cell(kit::stdcell_spice(), "sg13g2_nor3_2");
    const int stages = 14;
    const Circuit circuit = chain(nor3, stages, {{"B", "VSS"}, {"C", "VSS"}}, library.lookup());

    SolverSettings dense;
    dense.matrix = MatrixKind::Dense;
    bool dense_used_sparse = true;
    const std::vector<double> reference = stage_delays(circuit, stages, dense, &dense_used_sparse);
    bool automatic_sparse = false;
    const std::vector<double> automatic =
        stage_delays(circuit, stages, SolverSettings{}, &automatic_sparse);

    EXPECT_FALSE(dense_used_sparse);
    EXPECT_TRUE(automatic_sparse);
    for (int stage = 0; stage < stages; ++stage) {
        EXPECT_GT(reference[stage], 0.0);
        EXPECT_NEAR(automatic[stage], reference[stage], 1e-9 * reference[stage]) << stage;
    }
}

TEST(SolverBench, DeviceBypassKeepsChainDelays) {
    AnalyticLibrary library;
    const Cell nor3 = read_spice_cell(kit::stdcell_spice(), "sg13g2_nor3_2");
    const int stages = 14;
    const Circuit circuit = chain(nor3, stages, {{"B", "VSS"}, {"C", "VSS"}}, library.lookup());

    SolverSettings exact;
    exact.bypass_volts = 0.0;
    bool sparse = false;
    const std::vector<double> reference = stage_delays(circuit, stages, exact, &sparse);
    const std::vector<double> bypassed = stage_delays(circuit, stages, SolverSettings{}, &sparse);
    for (int stage = 0; stage < stages; ++stage) {
        EXPECT_NEAR(bypassed[stage], reference[stage], 1e-6 * reference[stage]) << stage;
    }

    Transient run(circuit, SolverSettings{}, "chain");
    run.run_until(300e-12);
    const SolverStatistics& statistics = run.statistics();
    EXPECT_GT(statistics.device_bypasses, 2 * statistics.device_evaluations);
}

// Interior stages of a long chain see the same input slew, so stages two
// apart must repeat their delay
TEST(SolverBench, HundredStageChainInOneSparseSystem) {
    AnalyticLibrary library;
    const Cell nor3 = read_spice_cell(kit::stdcell_spice(), "sg13g2_nor3_2");
    const int stages = 100;
    const Circuit circuit = chain(nor3, stages, {{"B", "VSS"}, {"C", "VSS"}}, library.lookup());

    const auto start = std::chrono::steady_clock::now();
    bool sparse = false;
    const std::vector<double> delays = stage_delays(circuit, stages, SolverSettings{}, &sparse);
    const double seconds =
        std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    EXPECT_TRUE(sparse);
    for (int stage = 0; stage < stages; ++stage) EXPECT_GT(delays[stage], 0.0) << stage;
    for (int stage = 10; stage + 2 < stages - 5; ++stage) {
        EXPECT_NEAR(delays[stage + 2], delays[stage], 1e-3 * delays[stage]) << stage;
    }
    std::printf("100-stage nor3_2 chain, analytic devices: %.2f s, stage delays %.2f ps and %.2f ps\n",
                seconds, 1e12 * delays[50], 1e12 * delays[51]);
}

TEST(SolverBench, NetlistNamesAndShiftsAreChecked) {
    AnalyticLibrary library;
    const Cell inverter = testing_models::inverter_cell();
    const std::map<std::string, std::string> pins = {{"A", "a"}, {"Y", "y"}, {"VDD", "VDD"}, {"VSS", "VSS"}};

    Circuit circuit;
    add_instances(circuit, {{"X1", &inverter, pins}}, library.lookup(), {{"X1.XN0", 0.02}});
    ASSERT_EQ(circuit.devices.size(), 2u);
    EXPECT_EQ(circuit.devices[0].name, "X1.XN0");
    EXPECT_DOUBLE_EQ(circuit.devices[0].gate_shift, 0.02);
    EXPECT_EQ(circuit.devices[0].drain, "y");

    Circuit unused;
    EXPECT_THROW(add_instances(unused, {{"X1", &inverter, pins}}, library.lookup(), {{"XN0", 0.02}}),
                 Error);
    EXPECT_THROW(add_instances(unused, {{"X1", &inverter, pins}, {"X1", &inverter, pins}},
                               library.lookup()),
                 Error);
    auto open = pins;
    open.erase("A");
    EXPECT_THROW(add_instances(unused, {{"X1", &inverter, open}}, library.lookup()), Error);
    auto extra = pins;
    extra["Q"] = "q";
    EXPECT_THROW(add_instances(unused, {{"X1", &inverter, extra}}, library.lookup()), Error);
}

// Runs share nothing but the device models, so three workers must give the
// serial figures bit for bit
TEST(SolverBench, ParallelRunsMatchSerial) {
    AnalyticLibrary library;
    const Cell nor3 = read_spice_cell(kit::stdcell_spice(), "sg13g2_nor3_2");
    std::map<std::string, const DeviceModel*> models;
    for (const auto& geometry : geometries({nor3})) models[geometry.key()] = library.model(geometry);
    const DeviceLookup lookup = [&models](const Geometry& geometry) {
        return models.at(geometry.key());
    };

    const std::vector<double> loads = {1e-15, 4e-15, 16e-15, 64e-15, 256e-15, 1e-12};
    const ArcStimulus stimulus{"B", false, "Y", true, {{"A", false}, {"C", false}}};
    auto run = [&](std::size_t index) {
        return simulate_arc(nor3, lookup, BenchSettings{}, stimulus, 80e-12, loads[index],
                            "nor3 B load " + std::to_string(index));
    };
    std::vector<ArcTiming> parallel(loads.size());
    run_jobs(loads.size(), 3, [&](std::size_t index, int) { parallel[index] = run(index); });
    for (std::size_t index = 0; index < loads.size(); ++index) {
        const ArcTiming serial = run(index);
        EXPECT_EQ(parallel[index].delay, serial.delay) << index;
        EXPECT_EQ(parallel[index].transition, serial.transition) << index;
    }
}

// ------------------------------------------------------------------
// Cost of one transient
// ------------------------------------------------------------------
// Printed only. Analytic models cost far less than table lookups, so this is
// the solver's own share of a run.
TEST(SolverBench, InverterTransientCost) {
    AnalyticLibrary library;
    const Cell inverter = testing_models::inverter_cell();
    const ArcStimulus stimulus{"A", true, "Y", false, {}};
    const int runs = 50;
    const auto start = std::chrono::steady_clock::now();
    for (int run = 0; run < runs; ++run) {
        simulate_arc(inverter, library.lookup(), BenchSettings{}, stimulus, 100e-12, 10e-15, "inv");
    }
    const double seconds =
        std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    Circuit circuit = cell_circuit(inverter, library.lookup());
    circuit.sources["VDD"] = Pwl::constant(kVdd);
    circuit.sources["VSS"] = Pwl::constant(0.0);
    circuit.sources["A"] = input_edge(kVdd, true, 100e-12, SwitchThresholds{});
    circuit.capacitors.push_back({"Y", "0", 10e-15});
    Transient run(circuit, SolverSettings{}, "inv");
    run.run_until(500e-12);
    const SolverStatistics& statistics = run.statistics();
    std::printf("analytic inverter transient: %.3f ms, %d steps, %d rejected, %d Newton updates\n",
                1e3 * seconds / runs, statistics.steps, statistics.rejected,
                statistics.newton_iterations);
    EXPECT_GT(statistics.steps, 0);
}

}  // namespace oa

namespace oa {

// ------------------------------------------------------------------
// Driver edges
// ------------------------------------------------------------------

// The inverter driven by its own edges settles within the round limit, and
// each edge is a normalised shape that a heavier load stretches in time
TEST(DriverEdges, SelfDrivenInverterSettles) {
    testing_models::AnalyticLibrary library;
    const Cell inverter = testing_models::inverter_cell();
    const DriverEdges light =
        derive_driver_edges(inverter, "A", "Y", library.lookup(), BenchSettings{}, 4e-15, 20e-12, "light");
    const DriverEdges heavy =
        derive_driver_edges(inverter, "A", "Y", library.lookup(), BenchSettings{}, 40e-15, 20e-12, "heavy");
    for (const DriverEdges* found : {&light, &heavy}) {
        EXPECT_GE(found->rounds, 2);
        EXPECT_LE(found->rounds, kDriverRounds);
        EXPECT_NO_THROW(check_edge_shape(found->edges.rise, SwitchThresholds{}, "rise"));
        EXPECT_NO_THROW(check_edge_shape(found->edges.fall, SwitchThresholds{}, "fall"));
    }
    EXPECT_GT(heavy.rise_slew, 3.0 * light.rise_slew);
    EXPECT_GT(heavy.fall_slew, 3.0 * light.fall_slew);

    // A run from a ramp of the settled slew gives the same shape again
    const DriverEdges again =
        derive_driver_edges(inverter, "A", "Y", library.lookup(), BenchSettings{}, 4e-15, light.rise_slew, "again");
    for (std::size_t k = 0; k < again.edges.fall.time.size(); ++k) {
        EXPECT_NEAR(again.edges.fall.time[k], light.edges.fall.time[k], 2.0 * kDriverShapeTolerance);
    }
}

TEST(DriverEdges, DriverOtherThanOneInputToAnOutputFails) {
    testing_models::AnalyticLibrary library;
    const Cell inverter = testing_models::inverter_cell();
    const Cell nand = testing_models::nand2_cell();
    EXPECT_THROW(derive_driver_edges(nand, "A", "Y", library.lookup(), BenchSettings{}, 4e-15, 20e-12, "nand"),
                 Error);
    EXPECT_THROW(derive_driver_edges(inverter, "A", "Z", library.lookup(), BenchSettings{}, 4e-15, 20e-12, "Z"),
                 Error);
    EXPECT_THROW(derive_driver_edges(inverter, "B", "Y", library.lookup(), BenchSettings{}, 4e-15, 20e-12, "B"),
                 Error);
    EXPECT_THROW(derive_driver_edges(inverter, "A", "Y", library.lookup(), BenchSettings{}, 0.0, 20e-12, "no load"),
                 Error);
}

}  // namespace oa
