// ------------------------------------------------------------------
// test_checks_unseen.cpp  Unseen-point check on whole Liberty files
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include "test_paths.hpp"

#include <iostream>
#include <sstream>

#include "checks/reference.hpp"
#include "checks/unseen.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "test_checks_liberty.hpp"
#include "test_liberty_text.hpp"

namespace oa::checks {

namespace made_up = testing_liberty;
using testing_liberty::library_path;

namespace {

const Corner kTypical{"tt_1p20V_25C", "tt", 1.2, 25.0};

std::string nor_only_library() {
    return made_up::header("made_up_unseen", 1.2, 25.0) + made_up::nor_cell(false) + "}\n";
}

using testing_text::replaced;

}  // namespace

// ------------------------------------------------------------------
// Inputs that must fail
// ------------------------------------------------------------------

// ------------------------------------------------------------------
// Step rule
// ------------------------------------------------------------------

namespace {

StateTimings delays(const std::vector<double>& values) {
    StateTimings timings;
    for (double value : values) timings.push_back(ArcTiming{value, 1e-10, true});
    return timings;
}

const std::vector<std::string> two_names = {"first point", "second point"};

}  // namespace

TEST(StepRule, LargestMoveInBothOrders) {
    const StateTimings base = delays({100e-12, 200e-12});
    EXPECT_NEAR(timing_move(base, delays({101e-12, 200.2e-12}), two_names), 0.01, 1e-12);
    EXPECT_NEAR(timing_move(base, delays({100.1e-12, 202e-12}), two_names), 0.01, 1e-12);
}

TEST(StepRule, GarbledRunsFail) {
    const StateTimings base = delays({100e-12, 200e-12});
    EXPECT_THROW(timing_move(base, delays({100e-12}), two_names), Error);
    StateTimings missing = base;
    missing[1].reset();
    try {
        timing_move(base, missing, two_names);
        FAIL() << "a delay in one run only must fail";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("second point"), std::string::npos) << error.what();
    }
    EXPECT_THROW(timing_move(delays({0.0, 200e-12}), base, two_names), Error);

    // A point with no delay in either run is left out
    StateTimings none = base;
    none[0].reset();
    StateTimings none_again = delays({0.0, 200.2e-12});
    none_again[0].reset();
    EXPECT_NEAR(timing_move(none, none_again, two_names), 0.001, 1e-12);
}

// A delay of 1 ns + c / divisor moves by c / (2 divisor) of about 1 ns when
// the step is halved: just inside 0.2% at 200 for c = 0.79 ns, just past it
// for c = 0.81 ns, which passes at 400 on the run already made
TEST(StepRule, DivisorDoublesJustPastTheLimit) {
    const auto run = [](double c, std::vector<int>& asked) {
        return [c, &asked](int divisor) {
            asked.push_back(divisor);
            return delays({1e-9 + c * 1e-9 / divisor});
        };
    };
    const std::vector<std::string> one_name = {"point"};
    std::vector<int> asked;
    StateTimings timings;
    StepResult inside = stepped_run(run(0.79, asked), one_name, timings);
    EXPECT_TRUE(inside.pass);
    EXPECT_EQ(inside.divisor, 200);
    EXPECT_EQ(asked, (std::vector<int>{200, 400}));
    EXPECT_NEAR(timings[0]->delay, 1e-9 + 0.79e-9 / 200, 1e-18);

    asked.clear();
    StepResult past = stepped_run(run(0.81, asked), one_name, timings);
    EXPECT_TRUE(past.pass);
    EXPECT_EQ(past.divisor, 400);
    EXPECT_EQ(asked, (std::vector<int>{200, 400, 800}));
    EXPECT_NEAR(timings[0]->delay, 1e-9 + 0.81e-9 / 400, 1e-18);

    // Never inside: the last divisor tried fails
    asked.clear();
    StepResult never = stepped_run(run(100.0, asked), one_name, timings);
    EXPECT_FALSE(never.pass);
    EXPECT_EQ(never.divisor, 1600);
    EXPECT_EQ(asked, (std::vector<int>{200, 400, 800, 1600, 3200}));
}

TEST(UnseenCheck, MissingLibertyFails) {
    std::ostringstream out;
    EXPECT_THROW(run_unseen_check(kit::build_dir() / "runs" / "no_such.lib", kTypical, out), Error);
}

TEST(UnseenCheck, OtherCornerFails) {
    std::ostringstream out;
    Corner cold = kTypical;
    cold.temp = -40.0;
    EXPECT_THROW(run_unseen_check(library_path("unseen_corner.lib", nor_only_library()), cold, out), Error);
}

TEST(UnseenCheck, UncheckedTimingTypeFails) {
    std::string text = replaced(nor_only_library(), "timing_type : combinational;", "timing_type : setup_rising;");
    std::ostringstream out;
    EXPECT_THROW(run_unseen_check(library_path("unseen_setup.lib", text), kTypical, out), Error);
}

TEST(UnseenCheck, ThreeStateTypeWithoutThreeStatePinFails) {
    std::string text = replaced(nor_only_library(), "timing_type : combinational;", "timing_type : three_state_enable;");
    std::ostringstream out;
    EXPECT_THROW(run_unseen_check(library_path("unseen_three_state.lib", text), kTypical, out), Error);
}

// The first unseen load point of the 4x4 index is 5.5 fF, below a 30 fF pin
TEST(UnseenCheck, ThreeStateLoadBelowPinCapacitanceFails) {
    std::string text = made_up::header("made_up_ebufn", 1.2, 25.0) + made_up::ebufn_cell() + "}\n";
    text = replaced(text, "rise_capacitance : " + made_up::number(made_up::kBufferZRiseCapacitance),
                    "rise_capacitance : 0.03");
    std::ostringstream out;
    try {
        run_unseen_check(library_path("unseen_below_pin.lib", text), kTypical, out);
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("is not above the pin capacitance"), std::string::npos) << error.what();
    }
}

TEST(UnseenCheck, DisableWithoutTransitionFails) {
    std::string text = made_up::header("made_up_ebufn", 1.2, 25.0) + made_up::ebufn_cell() + "}\n";
    const std::string disable = made_up::three_state_timing("three_state_disable", "positive_unate",
                                                            made_up::buffer_planes());
    const std::string transition = made_up::table("rise_transition", made_up::Plane{0.0, 0.0, 0.0});
    std::string bare = disable;
    bare.erase(bare.find(transition), transition.size());
    text = replaced(text, disable, bare);
    std::ostringstream out;
    try {
        run_unseen_check(library_path("unseen_disable_slew.lib", text), kTypical, out);
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("has cell_rise alone"), std::string::npos) << error.what();
    }
}

TEST(UnseenCheck, DelayWithoutTransitionFails) {
    std::string text = replaced(nor_only_library(), "rise_transition (delay_template_4x4)", "rise_power (delay_template_4x4)");
    std::ostringstream out;
    EXPECT_THROW(run_unseen_check(library_path("unseen_alone.lib", text), kTypical, out), Error);
}

TEST(UnseenCheck, NoTimingFails) {
    std::string text = made_up::header("made_up_empty", 1.2, 25.0) + "}\n";
    std::ostringstream out;
    EXPECT_THROW(run_unseen_check(library_path("unseen_empty.lib", text), kTypical, out), Error);
}

// ------------------------------------------------------------------
// Side states of three-state edges
// ------------------------------------------------------------------

TEST(UnseenStates, EbufnEnableAndDisableEdges) {
    const std::string text = made_up::header("made_up_ebufn", 1.2, 25.0) + made_up::ebufn_cell() + "}\n";
    const LibraryTables library = parse_library_tables(text, "made up");
    const CellData& cell = library.cell("sg13g2_ebufn_2");
    const PinData& z = find_pin(cell, "Z");
    ASSERT_EQ(z.timing.size(), 3u);
    const TimingGroup& enable = z.timing[1];
    const TimingGroup& disable = z.timing[2];

    // Enable: TE_B falls and Z leaves Z for the level of A
    for (bool output_rises : {true, false}) {
        const std::vector<SideState> states = sensitising_states(cell, z, enable, output_rises);
        ASSERT_EQ(states.size(), 1u);
        EXPECT_EQ(states[0].side, (Assignment{{"A", output_rises}}));
        EXPECT_FALSE(states[0].input_rises);
    }

    // Disable: TE_B rises, cell_rise leaves 0 and cell_fall leaves 1
    for (bool output_rises : {true, false}) {
        const std::vector<SideState> states = sensitising_states(cell, z, disable, output_rises);
        ASSERT_EQ(states.size(), 1u);
        EXPECT_EQ(states[0].side, (Assignment{{"A", !output_rises}}));
        EXPECT_TRUE(states[0].input_rises);
    }

    // Data arc with the buffer enabled
    const std::vector<SideState> data = sensitising_states(cell, z, z.timing[0], true);
    ASSERT_EQ(data.size(), 1u);
    EXPECT_EQ(data[0].side, (Assignment{{"TE_B", false}}));
    EXPECT_TRUE(data[0].input_rises);
}

TEST(UnseenStates, DisableSenseAgainstThreeStateFails) {
    std::string text = made_up::header("made_up_ebufn", 1.2, 25.0) + made_up::ebufn_cell() + "}\n";
    text = replaced(text, "timing_sense : positive_unate;\n        timing_type : three_state_disable;",
                    "timing_sense : negative_unate;\n        timing_type : three_state_disable;");
    const LibraryTables library = parse_library_tables(text, "made up");
    const CellData& cell = library.cell("sg13g2_ebufn_2");
    const PinData& z = find_pin(cell, "Z");
    EXPECT_THROW(sensitising_states(cell, z, z.timing[2], true), Error);
}

// ------------------------------------------------------------------
// Whole runs
// ------------------------------------------------------------------

TEST(UnseenCheck, MadeUpTablesFail) {
    std::ostringstream out;
    int status = run_unseen_check(library_path("unseen_made_up.lib", nor_only_library()), kTypical, out);
    std::cout << out.str();
    EXPECT_EQ(status, 1);
    EXPECT_NE(out.str().find("worst: sg13g2_nor3_2 A -> Y"), std::string::npos);
    EXPECT_NE(out.str().find("unseen-point check FAIL"), std::string::npos);
}

// Tables filled from our own ngspice runs on a narrow grid must pass, because
// bilinear interpolation over 10% of slew and load is close to the surface.
TEST(UnseenCheck, NarrowNgspiceGridPasses) {
    const std::vector<double> slews = {100e-12, 110e-12};
    const std::vector<double> loads = {20e-15, 22e-15};
    LibraryTables header = parse_library_tables(nor_only_library(), "header");

    std::vector<ArcPoint> points;
    for (bool input_rises : {true, false}) {
        for (double slew : slews) {
            for (double load : loads) {
                ArcStimulus stimulus{"A", input_rises, "Y", !input_rises, {{"B", false}, {"C", false}}};
                points.push_back({stimulus, slew, load});
            }
        }
    }
    std::vector<ArcTiming> timings =
        ngspice_arcs("sg13g2_nor3_2", points, kTypical, bench_thresholds(header.thresholds, header.origin),
                     scratch_folder("test_checks", "narrow_grid"));

    // Rows of one table kind in ns, from the timings of one input edge
    auto rows = [&](bool input_rises, bool delay) {
        std::string text;
        size_t base = input_rises ? 0 : 4;
        for (size_t i = 0; i < 2; ++i) {
            double first = delay ? timings[base + 2 * i].delay : timings[base + 2 * i].transition;
            double second = delay ? timings[base + 2 * i + 1].delay : timings[base + 2 * i + 1].transition;
            text += "\"" + made_up::number(first * 1e9) + ", " + made_up::number(second * 1e9) + "\"";
            text += i == 0 ? ", " : "";
        }
        return text;
    };
    auto table = [&](const std::string& kind, bool input_rises, bool delay) {
        return "        " + kind + " (narrow) {\n          values (" + rows(input_rises, delay) + ");\n        }\n";
    };

    std::string text = made_up::header("ngspice_narrow", 1.2, 25.0);
    text += "  lu_table_template (narrow) {\n"
            "    variable_1 : input_net_transition;\n"
            "    variable_2 : total_output_net_capacitance;\n"
            "    index_1 (\"0.1, 0.11\");\n"
            "    index_2 (\"0.02, 0.022\");\n"
            "  }\n"
            "  cell (sg13g2_nor3_2) {\n";
    for (const char* pin : {"A", "B", "C"}) text += made_up::input_pin(pin, made_up::kNorInputCapacitance);
    text += "    pin (Y) {\n      direction : output;\n      function : \"!(A|B|C)\";\n"
            "      timing () {\n        related_pin : \"A\";\n        timing_sense : negative_unate;\n";
    text += table("cell_rise", false, true) + table("rise_transition", false, false);
    text += table("cell_fall", true, true) + table("fall_transition", true, false);
    text += "      }\n    }\n  }\n}\n";

    std::ostringstream out;
    int status = run_unseen_check(library_path("unseen_narrow.lib", text), kTypical, out);
    std::cout << out.str();
    EXPECT_EQ(status, 0);
    EXPECT_NE(out.str().find("step check"), std::string::npos);
}

}  // namespace oa::checks
