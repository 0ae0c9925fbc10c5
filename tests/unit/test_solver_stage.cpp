// ------------------------------------------------------------------
// test_solver_stage.cpp  Centred input capacitance on analytic cells
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "solver/pin_stage.hpp"
#include "test_solver_models.hpp"

namespace oa {

namespace {

using testing_models::AnalyticLibrary;

// Charge over swing of the analytic inverter's input: both gates see the full
// swing on cgs and cgb, and twice on cgd because the output swings back
double inverter_swing(const Cell& inverter) {
    double swing = 0.0;
    for (const auto& transistor : inverter.transistors) {
        const auto p = AnalyticLibrary::scaled(transistor.geometry);
        swing += p.gate_source + p.gate_bulk + 2.0 * p.gate_drain;
    }
    return swing;
}

EdgeStage analytic_stage(const Cell& driver) {
    EdgeStage stage;
    stage.driver = &driver;
    stage.input = "A";
    stage.output = "Y";
    stage.input_capacitance = inverter_swing(driver);
    stage.rise_slew = 40e-12;
    stage.fall_slew = 30e-12;
    return stage;
}

}  // namespace

// ------------------------------------------------------------------
// Ladder
// ------------------------------------------------------------------

TEST(StageLadder, StepsSpanTheRange) {
    const std::vector<double> steps = ladder_capacitances(2e-15);
    ASSERT_GT(steps.size(), 100u);
    EXPECT_GE(steps.front(), kLadderLow * 2e-15 * (1.0 - 1e-9));
    EXPECT_LT(steps.front(), kLadderLow * 2e-15 * kLadderRatio);
    EXPECT_LE(steps.back(), kLadderHigh * 2e-15 * (1.0 + 1e-9));
    EXPECT_GT(steps.back(), kLadderHigh * 2e-15 / kLadderRatio);
    for (size_t step = 1; step < steps.size(); ++step) EXPECT_NEAR(steps[step] / steps[step - 1], kLadderRatio, 1e-12);
    EXPECT_THROW(ladder_capacitances(0.0), Error);
    EXPECT_THROW(ladder_capacitances(NAN), Error);
}

// Delays 10, 20 and 30 ps at 1, 2 and 4 fF: 25 ps lies halfway up the last
// step, and the ends give back the ends
TEST(StageLadder, LinearBetweenSteps) {
    const std::vector<double> capacitance = {1e-15, 2e-15, 4e-15};
    const std::vector<double> delay = {10e-12, 20e-12, 30e-12};
    EXPECT_NEAR(ladder_capacitance(capacitance, delay, 25e-12, "ladder"), 3e-15, 1e-24);
    EXPECT_NEAR(ladder_capacitance(capacitance, delay, 15e-12, "ladder"), 1.5e-15, 1e-24);
    EXPECT_NEAR(ladder_capacitance(capacitance, delay, 10e-12, "ladder"), 1e-15, 1e-24);
    EXPECT_NEAR(ladder_capacitance(capacitance, delay, 30e-12, "ladder"), 4e-15, 1e-24);
}

TEST(StageLadder, OutsideOrFallingFails) {
    const std::vector<double> capacitance = {1e-15, 2e-15, 4e-15};
    const std::vector<double> delay = {10e-12, 20e-12, 30e-12};
    EXPECT_THROW(ladder_capacitance(capacitance, delay, 9.999e-12, "ladder"), Error);
    EXPECT_THROW(ladder_capacitance(capacitance, delay, 30.001e-12, "ladder"), Error);
    EXPECT_THROW(ladder_capacitance(capacitance, delay, NAN, "ladder"), Error);
    EXPECT_THROW(ladder_capacitance(capacitance, {10e-12, 20e-12, 20e-12}, 15e-12, "ladder"), Error);
    EXPECT_THROW(ladder_capacitance(capacitance, {10e-12, 30e-12, 20e-12}, 15e-12, "ladder"), Error);
    EXPECT_THROW(ladder_capacitance({1e-15, 4e-15, 2e-15}, delay, 15e-12, "ladder"), Error);
    EXPECT_THROW(ladder_capacitance(capacitance, {10e-12, 20e-12}, 15e-12, "ladder"), Error);
    EXPECT_THROW(ladder_capacitance({1e-15}, {10e-12}, 10e-12, "ladder"), Error);
}

// The centre is the mean of the two delays, whichever of them is larger
TEST(StageLadder, CentreInBothOrders) {
    StageLadder ladder;
    ladder.capacitance = {1e-15, 2e-15, 4e-15};
    ladder.rise_delay = {10e-12, 20e-12, 30e-12};
    ladder.fall_delay = {12e-12, 22e-12, 32e-12};
    const ReceiverDelays light_first{28e-12, 14e-12, 30e-12, 16e-12};
    const ReceiverDelays heavy_first{14e-12, 28e-12, 16e-12, 30e-12};
    for (const auto& delays : {light_first, heavy_first}) {
        const PinCapacitance centred = centred_capacitance(delays, ladder, "pin");
        EXPECT_NEAR(centred.rise, 2.2e-15, 1e-24);
        EXPECT_NEAR(centred.fall, 2.2e-15, 1e-24);
    }
    const ReceiverDelays beyond{40e-12, 30e-12, 30e-12, 16e-12};
    EXPECT_THROW(centred_capacitance(beyond, ladder, "pin"), Error);
}

// ------------------------------------------------------------------
// Stage
// ------------------------------------------------------------------

// Behind 1 nF the receiver's output stays on its rail through the stage, so
// with constant capacitances its input is a capacitor of cgs + cgb + cgd of
// each transistor. The ladder must give that figure back.
TEST(StageDelay, HeavyReceiverByHand) {
    AnalyticLibrary library;
    const Cell inverter = testing_models::inverter_cell();
    const EdgeStage stage = analytic_stage(inverter);
    const BenchSettings settings;
    double expected = 0.0;
    for (const auto& transistor : inverter.transistors) {
        const auto p = AnalyticLibrary::scaled(transistor.geometry);
        expected += p.gate_source + p.gate_bulk + p.gate_drain;
    }

    const StageLadder ladder = stage_ladder(stage, library.lookup(), settings, 4, "analytic ladder");
    for (bool node_rises : {true, false}) {
        const StageReceiver heavy{&inverter, "A", {}, 1e-9, 0.0};
        const double delay = stage_delay(stage, library.lookup(), settings, node_rises, heavy, "heavy");
        const double found = ladder_capacitance(ladder.capacitance, node_rises ? ladder.rise_delay : ladder.fall_delay,
                                                delay, "heavy");
        EXPECT_NEAR(found / expected, 1.0, 5e-3) << (node_rises ? "rising" : "falling");
    }

    // Unloaded, the output swings back during the node's edge and draws Miller
    // charge, so the centred figure lies above the heavy one and below the swing
    const ReceiverDelays delays = receiver_delays(inverter, library.lookup(), settings, "A", {}, stage, 1e-9, "inv A");
    EXPECT_GT(delays.light_rise, delays.heavy_rise);
    EXPECT_GT(delays.light_fall, delays.heavy_fall);
    const PinCapacitance centred = centred_capacitance(delays, ladder, "inv A");
    EXPECT_GT(centred.rise, expected);
    EXPECT_GT(centred.fall, expected);
    EXPECT_LT(centred.rise, inverter_swing(inverter));
    EXPECT_LT(centred.fall, inverter_swing(inverter));
}

// A larger capacitor in the pin's place is slower on both edges
TEST(StageDelay, CapacitorSlowsTheStage) {
    AnalyticLibrary library;
    const Cell inverter = testing_models::inverter_cell();
    const EdgeStage stage = analytic_stage(inverter);
    for (bool node_rises : {true, false}) {
        const double small = stage_delay(stage, library.lookup(), BenchSettings{}, node_rises,
                                         StageReceiver{nullptr, "", {}, 0.0, 1e-15}, "small");
        const double large = stage_delay(stage, library.lookup(), BenchSettings{}, node_rises,
                                         StageReceiver{nullptr, "", {}, 0.0, 4e-15}, "large");
        EXPECT_GT(small, 0.0);
        EXPECT_GT(large, 1.1 * small);
    }
}

TEST(StageDelay, BadInputsFail) {
    AnalyticLibrary library;
    const Cell inverter = testing_models::inverter_cell();
    const Cell nand2 = testing_models::nand2_cell();
    const EdgeStage stage = analytic_stage(inverter);
    const BenchSettings settings;
    const StageReceiver capacitor{nullptr, "", {}, 0.0, 2e-15};
    const auto delay = [&](const EdgeStage& used, const StageReceiver& receiver) {
        return stage_delay(used, library.lookup(), settings, true, receiver, "bad");
    };
    EXPECT_NO_THROW(delay(stage, capacitor));

    EdgeStage other = stage;
    other.driver = nullptr;
    EXPECT_THROW(delay(other, capacitor), Error);
    other = stage;
    other.driver = &nand2;
    EXPECT_THROW(delay(other, capacitor), Error);
    other = stage;
    other.output = "Q";
    EXPECT_THROW(delay(other, capacitor), Error);
    other = stage;
    other.fall_slew = 0.0;
    EXPECT_THROW(delay(other, capacitor), Error);
    other = stage;
    other.input_capacitance = -1e-15;
    EXPECT_THROW(delay(other, capacitor), Error);

    EXPECT_THROW(delay(stage, StageReceiver{nullptr, "", {}, 0.0, 0.0}), Error);
    EXPECT_THROW(delay(stage, StageReceiver{&inverter, "Y", {}, 0.0, 0.0}), Error);
    EXPECT_THROW(delay(stage, StageReceiver{&nand2, "A", {}, 0.0, 0.0}), Error);
    EXPECT_THROW(delay(stage, StageReceiver{&nand2, "A", {{"A", true}, {"B", true}}, 0.0, 0.0}), Error);
    EXPECT_THROW(delay(stage, StageReceiver{&inverter, "A", {}, -1e-15, 0.0}), Error);
    EXPECT_NO_THROW(delay(stage, StageReceiver{&nand2, "A", {{"B", true}}, 0.0, 0.0}));
    EXPECT_THROW(receiver_delays(inverter, library.lookup(), settings, "A", {}, stage, 0.0, "inv A"), Error);
}

}  // namespace oa
