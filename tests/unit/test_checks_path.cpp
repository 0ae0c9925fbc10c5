// ------------------------------------------------------------------
// test_checks_path.cpp  OpenSTA path delay against ngspice
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include "test_paths.hpp"

#include <cmath>
#include <cstdlib>
#include <map>
#include <sstream>

#include "checks/path_check.hpp"
#include "checks/reference.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "deck/deck.hpp"
#include "test_checks_liberty.hpp"

namespace oa::checks {

namespace made_up = testing_liberty;

namespace {

const Corner kTypical{"tt_1p20V_25C", "tt", 1.2, 25.0};

fs::path run_folder(const std::string& name) { return scratch_folder("test_checks", name); }

fs::path made_up_library(const std::string& name, double voltage = 1.2) {
    fs::create_directories(run_folder("libraries"));
    fs::path path = run_folder("libraries") / name;
    made_up::write(path.string(), made_up::path_library(voltage));
    return path;
}

// The nor3_buf8 path with extra capacitance on named nets
PathCase loaded_nor_buffer(const std::vector<NetLoad>& net_loads) {
    PathCase path = path_cases().front();
    path.name += "_loaded";
    path.net_loads = net_loads;
    return path;
}

// Arrival at the end of a chain of made-up inverters from a 120 ps input,
// one load per stage in pF, in ns
double inverter_chain_arrival(const std::vector<double>& loads, bool last_rises) {
    const auto& planes = made_up::inverter_planes();
    auto value = [](const made_up::Plane& plane, double slew, double load) {
        return plane.intercept + plane.per_slew * slew + plane.per_load * load;
    };
    bool rises = loads.size() % 2 == 1 ? last_rises : !last_rises;
    double slew = 0.12;
    double arrival = 0.0;
    for (double load : loads) {
        arrival += value(rises ? planes.cell_rise : planes.cell_fall, slew, load);
        slew = value(rises ? planes.rise_transition : planes.fall_transition, slew, load);
        rises = !rises;
    }
    return arrival;
}

const char* kGoodOutput =
    "operandarcs_path rise in 2.075000000e-10\n"
    "operandarcs_path fall in 1.402000000e-10\n"
    "operandarcs_path_done\n";

}  // namespace

// ------------------------------------------------------------------
// Limit
// ------------------------------------------------------------------

TEST(PathRule, JustPastTenPercent) {
    EXPECT_LE(path_error(109.99e-12, 100e-12), kPathLimit);
    EXPECT_GT(path_error(110.01e-12, 100e-12), kPathLimit);
    EXPECT_LE(path_error(90.01e-12, 100e-12), kPathLimit);
    EXPECT_GT(path_error(89.99e-12, 100e-12), kPathLimit);
}

TEST(PathRule, NonPositiveReferenceFails) {
    EXPECT_THROW(path_error(1e-10, 0.0), Error);
    EXPECT_THROW(path_error(1e-10, -1e-10), Error);
}

// ------------------------------------------------------------------
// OpenSTA output
// ------------------------------------------------------------------

TEST(PathSta, ParsesBothEdges) {
    PathDelays delays = parse_sta_paths(kGoodOutput, "in");
    EXPECT_DOUBLE_EQ(delays.rise, 2.075e-10);
    EXPECT_DOUBLE_EQ(delays.fall, 1.402e-10);
}

TEST(PathSta, BrokenOutputFails) {
    std::string good = kGoodOutput;
    auto without = [&](const std::string& line) {
        std::string text = good;
        text.erase(text.find(line), line.size());
        return text;
    };
    EXPECT_THROW(parse_sta_paths(without("operandarcs_path fall in 1.402000000e-10\n"), "in"), Error);
    EXPECT_THROW(parse_sta_paths(without("operandarcs_path_done\n"), "in"), Error);
    EXPECT_THROW(parse_sta_paths("", "in"), Error);
    EXPECT_THROW(parse_sta_paths("operandarcs_path rise in 2.0x5e-10\n" + without("operandarcs_path rise in 2.075000000e-10\n"), "in"), Error);
    EXPECT_THROW(parse_sta_paths("operandarcs_path rise in\n" + good, "in"), Error);
    EXPECT_THROW(parse_sta_paths(good + "operandarcs_path rise in 2.0e-10\n", "in"), Error);
    EXPECT_THROW(parse_sta_paths("Error: cell sg13g2_nor3_2 not found.\n" + good, "in"), Error);
    EXPECT_THROW(parse_sta_paths("Warning: made_up.lib line 3, unknown attribute.\n" + good, "in"), Error);
    EXPECT_THROW(parse_sta_paths("operandarcs_path_error fall 0 paths\n" + good, "in"), Error);
    EXPECT_THROW(parse_sta_paths(good, "other_in"), Error);
    EXPECT_THROW(parse_sta_paths("operandarcs_path fall in -1.0e-10\n" + without("operandarcs_path fall in 1.402000000e-10\n"), "in"), Error);
}

TEST(PathCases, TwentyThreePathsWithTheirFiles) {
    std::vector<PathCase> paths = path_cases();
    ASSERT_EQ(paths.size(), 23u);
    const std::vector<std::string> names = {
        "nor3_buf8",       "ebufn_inv",      "inv8_chain",      "inv8_fanout",     "nand2_nor3_chain",
        "inv8_loaded",     "inv8_loaded_wire", "inv8_unloaded", "inv8_loaded_60",  "inv8_loaded_150",
        "inv8_loaded_300", "inv8_nor3",      "inv8_nor3_loaded_60", "inv8_nor3_loaded_150", "inv8_nor3_loaded_300",
        "inv8_one_inv",    "inv8_one_inv_300", "inv8_two_inv",  "inv8_two_inv_300", "inv8_one_nor3",
        "inv8_one_nor3_300", "inv8_two_nor3", "inv8_two_nor3_300"};
    const std::vector<std::string> netlists = {
        "nor3_buf8",   "ebufn_inv",   "inv8_chain",  "inv8_fanout", "nand2_nor3_chain",
        "inv8_fanout", "inv8_fanout", "inv8_fanout", "inv8_fanout", "inv8_fanout",
        "inv8_fanout", "inv8_nor3",   "inv8_nor3",   "inv8_nor3",   "inv8_nor3",
        "inv8_one_inv", "inv8_one_inv", "inv8_two_inv", "inv8_two_inv", "inv8_one_nor3",
        "inv8_one_nor3", "inv8_two_nor3", "inv8_two_nor3"};
    std::vector<int> stages(paths.size(), 8);
    stages[0] = stages[1] = 2;
    for (size_t n = 0; n < paths.size(); ++n) {
        EXPECT_EQ(paths[n].name, names[n]);
        EXPECT_EQ(paths[n].top_module, "path_" + netlists[n]) << names[n];
        EXPECT_EQ(paths[n].netlist, fs::path("tests") / "cases" / ("path_" + netlists[n] + ".v")) << names[n];
        EXPECT_EQ(paths[n].deck, "path_" + names[n] + ".sp");
        EXPECT_EQ(paths[n].stages, stages[n]) << names[n];
    }
    for (const auto& path : paths) {
        EXPECT_TRUE(fs::exists(kit::source_dir() / path.netlist)) << path.netlist;
        EXPECT_NO_THROW(spice_template(path.deck)) << path.deck;
        EXPECT_DOUBLE_EQ(path.input_slew, 120e-12);
        EXPECT_GT(path.output_load, 0.0);
    }
    EXPECT_DOUBLE_EQ(paths[2].output_load, 10e-15);
    for (size_t n = 3; n < paths.size(); ++n) EXPECT_DOUBLE_EQ(paths[n].output_load, 20e-15) << names[n];
}

TEST(PathCases, WireAndExtraLoads) {
    std::vector<PathCase> paths = path_cases();
    ASSERT_EQ(paths.size(), 23u);
    for (size_t n = 0; n < 3; ++n) EXPECT_TRUE(paths[n].net_loads.empty()) << paths[n].name;

    const std::vector<std::string> stage_nets = {"node_1", "node_2", "node_3", "node_4",
                                                 "node_5", "node_6", "node_7", "out"};
    for (size_t n : {3u, 4u}) {
        const PathCase& path = paths[n];
        const size_t extras = n == 3 ? 3 : 2;
        ASSERT_EQ(path.net_loads.size(), 2u) << path.name;
        EXPECT_EQ(path.net_loads[0].name, "wire");
        EXPECT_DOUBLE_EQ(path.net_loads[0].capacitance, 3e-15);
        EXPECT_EQ(path.net_loads[0].nets, stage_nets);
        EXPECT_EQ(path.net_loads[1].name, "extra");
        EXPECT_DOUBLE_EQ(path.net_loads[1].capacitance, 1e-15);
        ASSERT_EQ(path.net_loads[1].nets.size(), 8 * extras) << path.name;
        EXPECT_EQ(path.net_loads[1].nets.front(), "extra_out_1_1");
        EXPECT_EQ(path.net_loads[1].nets.back(), "extra_out_8_" + std::to_string(extras));
    }

    // Loaded receivers: 15 fF on each of three, and wire on the inner nets only
    const std::vector<std::string> inner_nets(stage_nets.begin(), stage_nets.end() - 1);
    ASSERT_EQ(paths[5].net_loads.size(), 1u);
    EXPECT_EQ(paths[5].net_loads[0].name, "extra");
    EXPECT_DOUBLE_EQ(paths[5].net_loads[0].capacitance, 15e-15);
    EXPECT_EQ(paths[5].net_loads[0].nets.size(), 24u);
    ASSERT_EQ(paths[6].net_loads.size(), 2u);
    EXPECT_EQ(paths[6].net_loads[0].name, "wire");
    EXPECT_DOUBLE_EQ(paths[6].net_loads[0].capacitance, 3e-15);
    EXPECT_EQ(paths[6].net_loads[0].nets, inner_nets);
    EXPECT_EQ(paths[6].net_loads[1].name, "extra");
    EXPECT_DOUBLE_EQ(paths[6].net_loads[1].capacitance, 15e-15);
    EXPECT_EQ(paths[6].net_loads[1].nets.size(), 24u);

    // Receivers without a load carry no net load; loaded ones carry theirs on
    // all 24 receiver outputs and no wire
    for (size_t n : {7u, 11u}) EXPECT_TRUE(paths[n].net_loads.empty()) << paths[n].name;
    const std::vector<std::pair<size_t, double>> loaded = {{8u, 60e-15},  {9u, 150e-15},  {10u, 300e-15},
                                                           {12u, 60e-15}, {13u, 150e-15}, {14u, 300e-15}};
    for (const auto& [n, load] : loaded) {
        ASSERT_EQ(paths[n].net_loads.size(), 1u) << paths[n].name;
        EXPECT_EQ(paths[n].net_loads[0].name, "extra");
        EXPECT_DOUBLE_EQ(paths[n].net_loads[0].capacitance, load) << paths[n].name;
        EXPECT_EQ(paths[n].net_loads[0].nets.size(), 24u);
    }

    // One and two receivers a stage: 300 fF on each of their 8 or 16 outputs
    for (size_t n : {15u, 17u, 19u, 21u}) EXPECT_TRUE(paths[n].net_loads.empty()) << paths[n].name;
    for (size_t n : {16u, 18u, 20u, 22u}) {
        const size_t count = n == 16 || n == 20 ? 1 : 2;
        ASSERT_EQ(paths[n].net_loads.size(), 1u) << paths[n].name;
        EXPECT_DOUBLE_EQ(paths[n].net_loads[0].capacitance, 300e-15) << paths[n].name;
        ASSERT_EQ(paths[n].net_loads[0].nets.size(), 8 * count) << paths[n].name;
        EXPECT_EQ(paths[n].net_loads[0].nets.back(), "extra_out_8_" + std::to_string(count)) << paths[n].name;
    }
}

// The seven paths keep 10%, and only the receiver-range chains of one, two
// and three receivers a stage take the wider bound: 10.5% fails an existing
// row and passes a receiver chain
TEST(PathCases, LimitsByPath) {
    const std::vector<PathCase> paths = path_cases();
    const double error = path_error(110.5e-12, 100e-12);
    for (size_t n = 0; n < paths.size(); ++n) {
        const bool range = n >= 7;
        EXPECT_EQ(paths[n].receiver.empty(), n < 7) << paths[n].name;
        EXPECT_EQ(paths[n].receivers, n < 7 ? 0 : (n < 15 ? 3 : (n - 15) % 4 < 2 ? 1 : 2)) << paths[n].name;
        EXPECT_DOUBLE_EQ(path_limit(paths[n]), range ? kReceiverRangeLimit : kPathLimit) << paths[n].name;
        EXPECT_EQ(error <= path_limit(paths[n]), range) << paths[n].name;
    }
    EXPECT_GT(kReceiverRangeLimit, kPathLimit);
    EXPECT_LE(kReceiverRangeLimit, 2.0 * kPathLimit);

    // Just inside and just past the receiver-range bound, on both sides
    const PathCase& chain = paths.back();
    EXPECT_LE(path_error(115.99e-12, 100e-12), path_limit(chain));
    EXPECT_GT(path_error(116.01e-12, 100e-12), path_limit(chain));
    EXPECT_LE(path_error(84.01e-12, 100e-12), path_limit(chain));
    EXPECT_GT(path_error(83.99e-12, 100e-12), path_limit(chain));

    // Each receiver cell and count runs from no load to 300 fF
    std::map<std::pair<std::string, int>, std::vector<double>> loads;
    for (const auto& path : paths) {
        if (!path.receiver.empty()) loads[{path.receiver, path.receivers}].push_back(path.receiver_load);
    }
    ASSERT_EQ(loads.size(), 6u);
    for (const std::string cell : {"sg13g2_inv_1", "sg13g2_nor3_2"}) {
        EXPECT_EQ(loads[std::make_pair(cell, 3)], (std::vector<double>{0.0, 60e-15, 150e-15, 300e-15})) << cell;
        for (int count : {1, 2}) {
            EXPECT_EQ(loads[std::make_pair(cell, count)], (std::vector<double>{0.0, 300e-15})) << cell;
        }
    }
}

// 100 and 60: (100 - 60) / (100 + 60) = 25%, in any order and with delays
// between them
TEST(ReceiverFloor, ExtremesInAnyOrder) {
    EXPECT_DOUBLE_EQ(receiver_floor({100e-12, 60e-12}), 0.25);
    EXPECT_DOUBLE_EQ(receiver_floor({60e-12, 100e-12}), 0.25);
    EXPECT_DOUBLE_EQ(receiver_floor({80e-12, 60e-12, 100e-12, 70e-12}), 0.25);
    EXPECT_DOUBLE_EQ(receiver_floor({70e-12, 70e-12}), 0.0);
    EXPECT_THROW(receiver_floor({100e-12}), Error);
    EXPECT_THROW(receiver_floor({}), Error);
    EXPECT_THROW(receiver_floor({100e-12, 0.0}), Error);
    EXPECT_THROW(receiver_floor({100e-12, NAN}), Error);
}

// The chains must reach the max_capacitance that the library writes
TEST(ReceiverRange, ChainsReachMaxCapacitance) {
    LibraryTables library = read_corner_library(made_up_library("path_range.lib"), kTypical);
    const std::vector<PathCase> paths = path_cases();
    EXPECT_NO_THROW(check_receiver_range(paths, library));

    // A family without its unloaded or its max_capacitance chain: inv8_loaded_300,
    // inv8_nor3, inv8_one_inv and inv8_two_nor3_300
    for (size_t dropped : {10u, 11u, 15u, 22u}) {
        std::vector<PathCase> short_family = paths;
        short_family.erase(short_family.begin() + dropped);
        EXPECT_THROW(check_receiver_range(short_family, library), Error) << paths[dropped].name;
    }
    std::vector<PathCase> beyond = paths;
    beyond[9].receiver_load = 600e-15;
    EXPECT_THROW(check_receiver_range(beyond, library), Error);

    for (auto& cell : library.cells) {
        for (auto& pin : cell.pins) pin.max_capacitance = 0.6;
    }
    EXPECT_THROW(check_receiver_range(paths, library), Error);
    std::vector<PathCase> other = paths;
    other[7].receiver = "sg13g2_no_such_cell";
    EXPECT_THROW(check_receiver_range(other, read_corner_library(made_up_library("path_range.lib"), kTypical)),
                 Error);
}

// The receivers' deck carries the capacitor only where the path loads them,
// and sg13g2_nor3_2 receives on C with A and B low
TEST(PathCases, ReceiverDecks) {
    std::string unloaded = read_whole_file(spice_template("path_inv8_unloaded.sp"));
    std::string loaded = read_whole_file(spice_template("path_inv8_loaded_60.sp"));
    std::string nor3 = read_whole_file(spice_template("path_inv8_nor3.sp"));
    std::string nor3_loaded = read_whole_file(spice_template("path_inv8_nor3_loaded_60.sp"));
    EXPECT_EQ(unloaded.find("{{extra}}"), std::string::npos);
    EXPECT_EQ(nor3.find("{{extra}}"), std::string::npos);
    EXPECT_NE(loaded.find("crise_extra_8_3 rise_extra_out_8_3 0 {{extra}}"), std::string::npos);
    EXPECT_NE(nor3_loaded.find("cfall_extra_8_3 fall_extra_out_8_3 0 {{extra}}"), std::string::npos);
    EXPECT_NE(nor3.find("xrise_extra_1_1 rise_extra_out_1_1 0 0 rise_node_1 vdd 0 sg13g2_nor3_2"),
              std::string::npos);
    EXPECT_NE(unloaded.find("xfall_extra_8_3 fall_extra_out_8_3 fall_out vdd 0 sg13g2_inv_1"), std::string::npos);
    std::string verilog = read_whole_file(kit::source_dir() / "tests" / "cases" / "path_inv8_nor3.v");
    EXPECT_NE(verilog.find("sg13g2_nor3_2 extra_8_3 (.Y(extra_out_8_3), .A(1'b0), .B(1'b0), .C(out));"),
              std::string::npos);

    // Two nor3_2 receivers a stage: the second is there and no third
    std::string two = read_whole_file(spice_template("path_inv8_two_nor3_300.sp"));
    EXPECT_NE(two.find("cfall_extra_8_2 fall_extra_out_8_2 0 {{extra}}"), std::string::npos);
    EXPECT_EQ(two.find("extra_8_3"), std::string::npos);
    std::string one = read_whole_file(spice_template("path_inv8_one_inv.sp"));
    EXPECT_EQ(one.find("{{extra}}"), std::string::npos);
    EXPECT_EQ(one.find("extra_1_2"), std::string::npos);
}

// The made-up tables are planes, so OpenSTA's delays follow from this arithmetic:
// rise: nor Y rises 0.13+0.3*0.12+5*0.006 = 0.196 with slew 0.086, then buf X
// rises 0.04+0.25*0.086+1*0.05 = 0.1115, total 0.3075 ns. fall: 0.156 with
// slew 0.046, then 0.035+0.2*0.046+0.8*0.05 = 0.0842, total 0.2402 ns.
TEST(PathSta, MadeUpLibraryByHand) {
    fs::path liberty = made_up_library("path_by_hand.lib");
    LibraryUnits units = read_library_tables(liberty).units;
    PathDelays delays = sta_path_delays(liberty, units, path_cases().front(), run_folder("path_by_hand"));
    EXPECT_NEAR(delays.rise, 0.3075e-9, 1e-15);
    EXPECT_NEAR(delays.fall, 0.2402e-9, 1e-15);
}

// Z carries its own pin capacitance on the net besides inv_1 A (3 fF), rise
// 4 fF on a rising Z and fall 5 fF on a falling one. rise: Z falls into 8 fF,
// 0.06+0.15*0.12+2.5*0.008 = 0.098 with slew 0.015+0.08*0.12+5*0.008 = 0.0646,
// then inv Y rises 0.03+0.3*0.0646+4*0.01 = 0.08938, total 0.18738 ns. fall: Z
// rises into 7 fF, 0.095 with slew 0.074, then 0.025+0.25*0.074+3*0.01 =
// 0.0735, total 0.1685 ns. Without the pin capacitance the rise would be
// 0.16738 ns, and with the edges swapped 0.18338 ns.
TEST(PathSta, ThreeStatePinCapacitanceOnItsNet) {
    fs::path liberty = made_up_library("path_three_state.lib");
    LibraryUnits units = read_library_tables(liberty).units;
    PathDelays delays = sta_path_delays(liberty, units, path_cases().at(1), run_folder("path_three_state"));
    EXPECT_NEAR(delays.rise, 0.18738e-9, 1e-15);
    EXPECT_NEAR(delays.fall, 0.1685e-9, 1e-15);
}

// ------------------------------------------------------------------
// Net loads
// ------------------------------------------------------------------

TEST(PathSta, NetLoadsInRunScript) {
    fs::path liberty = made_up_library("path_script.lib");
    LibraryUnits units = read_library_tables(liberty).units;
    PathCase path = loaded_nor_buffer({{"wire", 3e-15, {"mid", "out"}}, {"extra", 1e-15, {"mid"}}});
    std::string script = path_sta_script(liberty, units, path, "path.v", "path_delay.tcl");
    EXPECT_NE(script.find("set output_load  0.05\n"), std::string::npos) << script;
    EXPECT_NE(script.find("set net_loads    {\n  0.003 {mid out}\n  0.001 {mid}\n}\n"), std::string::npos) << script;

    std::string plain = path_sta_script(liberty, units, path_cases().front(), "path.v", "path_delay.tcl");
    EXPECT_NE(plain.find("set net_loads    {}\n"), std::string::npos) << plain;
}

TEST(PathSta, NetLoadWithoutNetsFails) {
    fs::path liberty = made_up_library("path_no_nets.lib");
    LibraryUnits units = read_library_tables(liberty).units;
    auto script = [&](const NetLoad& load) {
        return path_sta_script(liberty, units, loaded_nor_buffer({load}), "path.v", "path_delay.tcl");
    };
    EXPECT_THROW(script({"wire", 3e-15, {}}), Error);
    EXPECT_THROW(script({"wire", 0.0, {"mid"}}), Error);
    EXPECT_THROW(script({"wire", 3e-15, {"mid out"}}), Error);
    EXPECT_THROW(script({"wire", 3e-15, {"mid}"}}), Error);
    EXPECT_THROW(script({"wire", 3e-15, {""}}), Error);
    EXPECT_THROW(sta_path_delays(liberty, units, loaded_nor_buffer({{"wire", 3e-15, {}}}), run_folder("path_no_nets")),
                 Error);
}

TEST(PathSta, MissingNetFails) {
    fs::path liberty = made_up_library("path_missing_net.lib");
    LibraryUnits units = read_library_tables(liberty).units;
    PathCase path = loaded_nor_buffer({{"wire", 3e-15, {"mid", "no_such_net"}}});
    EXPECT_THROW(sta_path_delays(liberty, units, path, run_folder("path_missing_net")), Error);
}

// 10 fF on mid besides buf_8 A (6 fF), and 5 fF on out besides the 50 fF
// port load. rise: nor Y rises 0.13+0.3*0.12+5*0.016 = 0.246 with slew
// 0.02+0.15*0.12+8*0.016 = 0.166, then buf X rises 0.04+0.25*0.166+1*0.055
// = 0.1365, total 0.3825 ns. fall: 0.12+0.2*0.12+2*0.016 = 0.176 with slew
// 0.086, then 0.035+0.2*0.086+0.8*0.055 = 0.0962, total 0.2722 ns.
TEST(PathSta, NetLoadsByHand) {
    fs::path liberty = made_up_library("path_net_loads.lib");
    LibraryUnits units = read_library_tables(liberty).units;
    PathCase path = loaded_nor_buffer({{"wire", 10e-15, {"mid"}}, {"port", 5e-15, {"out"}}});
    PathDelays delays = sta_path_delays(liberty, units, path, run_folder("path_net_loads"));
    EXPECT_NEAR(delays.rise, 0.3825e-9, 1e-15);
    EXPECT_NEAR(delays.fall, 0.2722e-9, 1e-15);
}

// Stages 1 to 7 drive the next inv_1 and three extra ones (3 fF each) and
// 3 fF of wire. The last drives the three extra, its wire and 20 fF.
TEST(PathSta, InverterFanoutByHand) {
    fs::path liberty = made_up_library("path_inverter_fanout.lib");
    LibraryUnits units = read_library_tables(liberty).units;
    PathCase path = path_cases().at(3);
    ASSERT_EQ(path.name, "inv8_fanout");

    std::vector<double> loads(7, 4 * made_up::kInverterInputCapacitance + 0.003);
    loads.push_back(3 * made_up::kInverterInputCapacitance + 0.003 + 0.020);
    PathDelays delays = sta_path_delays(liberty, units, path, run_folder("path_inverter_fanout"));
    EXPECT_NEAR(delays.rise, inverter_chain_arrival(loads, true) * 1e-9, 1e-15);
    EXPECT_NEAR(delays.fall, inverter_chain_arrival(loads, false) * 1e-9, 1e-15);
}

// ------------------------------------------------------------------
// ngspice input
// ------------------------------------------------------------------

// 120 ps from 20% to 80% is a 200 ps ramp, started at a twentieth of it
TEST(PathSpice, InputRampPoints) {
    SwitchThresholds thresholds = made_up::fractions();
    EXPECT_EQ(path_input_points(true, 1.2, 120e-12, thresholds), "0 0 1e-11 0 2.1e-10 1.2");
    EXPECT_EQ(path_input_points(false, 0.4, 120e-12, thresholds), "0 0.4 1e-11 0.4 2.1e-10 0");
}

TEST(PathSpice, NoStageCountFails) {
    PathCase path = path_cases().front();
    path.stages = 0;
    EXPECT_THROW(spice_path_delays(path, kTypical, made_up::fractions(), run_folder("path_no_stages")), Error);
}

TEST(PathSta, MissingToolFails) {
    fs::path liberty = made_up_library("path_no_tool.lib");
    LibraryUnits units = read_library_tables(liberty).units;
    std::string saved = std::getenv("PATH") ? std::getenv("PATH") : "";
    setenv("PATH", "", 1);
    EXPECT_THROW(sta_path_delays(liberty, units, path_cases().front(), run_folder("path_no_tool")), Error);
    setenv("PATH", saved.c_str(), 1);
}

// ------------------------------------------------------------------
// Whole check
// ------------------------------------------------------------------

TEST(PathCheck, MissingLibertyFails) {
    std::ostringstream out;
    EXPECT_THROW(run_path_check(run_folder("libraries") / "no_such.lib", kTypical, out), Error);
}

TEST(PathCheck, OtherCornerLibertyFails) {
    std::ostringstream out;
    EXPECT_THROW(run_path_check(made_up_library("path_other_corner.lib", 0.4), kTypical, out), Error);
}

// The made-up numbers are far from the kit's transistors, so both edges miss
TEST(PathCheck, MadeUpLibraryFailsAgainstNgspice) {
    std::ostringstream out;
    int status = run_path_check(made_up_library("path_made_up.lib"), kTypical, out);
    std::cout << out.str();
    EXPECT_EQ(status, 1);
    for (const auto& path : path_cases()) {
        for (const char* edge : {" rise ", " fall "}) {
            std::string name = path.name + std::string(20 - path.name.size(), ' ');
            EXPECT_NE(out.str().find(name + edge), std::string::npos) << path.name << edge;
        }
    }
    EXPECT_NE(out.str().find("timed-path check FAIL"), std::string::npos);
    // The kit's own library is timed beside it at this corner
    EXPECT_NE(out.str().find("kit library: sg13g2_stdcell_typ_1p20V_25C.lib, printed, not judged"),
              std::string::npos);
}

// The kit ships a typical library at 1.2 V and 25 C only; a corner just off
// its supply or temperature has none
TEST(PathCheck, KitLibraryOnlyAtItsOwnCorner) {
    const KitLibrary typical = kit_library_at(kTypical);
    EXPECT_EQ(typical.file, kit::typical_liberty());
    EXPECT_DOUBLE_EQ(typical.units.time, 1e-9);
    EXPECT_DOUBLE_EQ(typical.units.capacitance, 1e-12);
    EXPECT_TRUE(kit_library_at(Corner{"tt_0p40V_m40C", "tt", 0.4, -40.0}).file.empty());
    EXPECT_TRUE(kit_library_at(Corner{"tt_1p20V_m40C", "tt", 1.2, -40.0}).file.empty());
    EXPECT_TRUE(kit_library_at(Corner{"tt_1p19V_25C", "tt", 1.19, 25.0}).file.empty());
}

}  // namespace oa::checks
