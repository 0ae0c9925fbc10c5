// ------------------------------------------------------------------
// test_checks_path.cpp  OpenSTA path delay against ngspice
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include "test_paths.hpp"

#include <cstdlib>
#include <sstream>

#include "checks/path_check.hpp"
#include "common/error.hpp"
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

TEST(PathCases, BothPathsWithTheirFiles) {
    std::vector<PathCase> paths = path_cases();
    ASSERT_EQ(paths.size(), 2u);
    EXPECT_EQ(paths[0].name, "nor3_buf8");
    EXPECT_EQ(paths[1].name, "ebufn_inv");
    EXPECT_EQ(paths[1].top_module, "path_ebufn_inv");
    for (const auto& path : paths) {
        EXPECT_TRUE(fs::exists(kit::source_dir() / path.netlist)) << path.netlist;
        EXPECT_NO_THROW(spice_template(path.deck)) << path.deck;
        EXPECT_GT(path.input_slew, 0.0);
        EXPECT_GT(path.output_load, 0.0);
    }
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
    EXPECT_NE(out.str().find("nor3_buf8    rise"), std::string::npos);
    EXPECT_NE(out.str().find("nor3_buf8    fall"), std::string::npos);
    EXPECT_NE(out.str().find("ebufn_inv    rise"), std::string::npos);
    EXPECT_NE(out.str().find("ebufn_inv    fall"), std::string::npos);
    EXPECT_NE(out.str().find("timed-path check FAIL"), std::string::npos);
}

}  // namespace oa::checks
