// ------------------------------------------------------------------
// test_plan.cpp  Build plan from limits and pending rows
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include "test_paths.hpp"

#include <fstream>

#include "common/error.hpp"
#include "common/plan.hpp"

namespace oa {

namespace {

std::string write_pending(const std::string& name, const std::string& text) {
    std::string path = scratch_path(name);
    std::ofstream(path) << text;
    return path;
}

}  // namespace

TEST(BuildPlan, LeavesOutNamedCellsAndCorners) {
    auto pending = write_pending("pending_a",
        "# comment\n"
        "ci:liberty:sg13g2_mux4_1/tt_1p20V_25C/present   not characterised yet here\n"
        "ci:liberty:tt_0p40V_m40C/present                not characterised yet here\n"
        "operandarcs:liberty:*/present                   release corners later on\n"
        "unbuilt:report                                  not written yet here\n");
    BuildPlan plan = build_plan("signoff/ci.limits.toml", pending);
    EXPECT_EQ(plan.name, "ci");
    ASSERT_EQ(plan.corners.size(), 1u);
    EXPECT_EQ(plan.corners[0].name, "tt_1p20V_25C");
    auto cells = plan.cells_at("tt_1p20V_25C");
    EXPECT_EQ(cells.size(), 7u);
    EXPECT_EQ(std::count(cells.begin(), cells.end(), "sg13g2_mux4_1"), 0);
    EXPECT_TRUE(plan.cells_at("tt_0p40V_m40C").empty());
}

TEST(BuildPlan, WildcardLeavesOutNothing) {
    auto pending = write_pending("pending_b", "ci:liberty:*/present   cells left out until they pass\n");
    BuildPlan plan = build_plan("signoff/ci.limits.toml", pending);
    EXPECT_EQ(plan.corners.size(), 2u);
    EXPECT_EQ(plan.cells_at("tt_0p40V_m40C").size(), 8u);
}

TEST(BuildPlan, UnknownCornerOrCellFails) {
    auto corner = write_pending("pending_c", "ci:liberty:nokit_corner/present   not a corner of it\n");
    EXPECT_THROW(build_plan("signoff/ci.limits.toml", corner), Error);
    auto cell = write_pending("pending_d", "ci:liberty:nokit_inv/tt_1p20V_25C/present   not a cell of it\n");
    EXPECT_THROW(build_plan("signoff/ci.limits.toml", cell), Error);
}

TEST(BuildPlan, ReadsArcRows) {
    auto pending = write_pending("pending_arcs",
        "# arcs left out\n"
        "arc:*                                            arcs are left out until they pass\n"
        "arc:sg13g2_nor3_2/tt_1p20V_25C/A/Y               misses by 7.31% (3.20 ps) at slew 0.0186 ns, load 0.0102 pF\n"
        "arc:sg13g2_xnor2_1/tt_0p40V_m40C/A/Y/when=!B     misses by 6.02% (41.50 ps) at slew 1.263 ns, load 0.3 pF  \n");
    BuildPlan plan = build_plan("signoff/ci.limits.toml", pending);
    EXPECT_EQ(plan.pending, pending);
    ASSERT_EQ(plan.arcs_left_out.size(), 2u);

    const ArcRow& plain = plan.arcs_left_out[0];
    EXPECT_EQ(plain.key, "sg13g2_nor3_2/tt_1p20V_25C/A/Y");
    EXPECT_EQ(plain.cell, "sg13g2_nor3_2");
    EXPECT_EQ(plain.corner, "tt_1p20V_25C");
    EXPECT_EQ(plain.related_pin, "A");
    EXPECT_EQ(plain.output, "Y");
    EXPECT_TRUE(plain.when.empty());
    EXPECT_EQ(plain.reason, "misses by 7.31% (3.20 ps) at slew 0.0186 ns, load 0.0102 pF");
    EXPECT_EQ(plain.line, 3);

    const ArcRow& conditional = plan.arcs_left_out[1];
    EXPECT_EQ(conditional.when, "!B");
    EXPECT_EQ(conditional.reason, "misses by 6.02% (41.50 ps) at slew 1.263 ns, load 0.3 pF");
    EXPECT_EQ(plan.arc_row("sg13g2_xnor2_1/tt_0p40V_m40C/A/Y/when=!B"), &conditional);
    EXPECT_EQ(plan.arc_row("sg13g2_xnor2_1/tt_0p40V_m40C/A/Y"), nullptr);

    // Arc rows leave out no whole cell
    EXPECT_EQ(plan.cells_at("tt_1p20V_25C").size(), 8u);
}

TEST(BuildPlan, ArcKeyDropsSpacesOfWhen) {
    EXPECT_EQ(arc_key("sg13g2_a221oi_1", "tt_1p20V_25C", "A1", "Y", "!A2 & !B1 & (B2 | C1)"),
              "sg13g2_a221oi_1/tt_1p20V_25C/A1/Y/when=!A2&!B1&(B2|C1)");
    EXPECT_EQ(arc_key("sg13g2_inv_1", "tt_1p20V_25C", "A", "Y", ""), "sg13g2_inv_1/tt_1p20V_25C/A/Y");
}

TEST(BuildPlan, ThreeStateKeysCarryTheirType) {
    EXPECT_EQ(arc_key("sg13g2_ebufn_2", "tt_1p20V_25C", "TE_B", "Z", "", "three_state_enable"),
              "sg13g2_ebufn_2/tt_1p20V_25C/TE_B/Z/three_state_enable");
    EXPECT_EQ(arc_key("sg13g2_ebufn_2", "tt_1p20V_25C", "TE_B", "Z", "", "three_state_disable"),
              "sg13g2_ebufn_2/tt_1p20V_25C/TE_B/Z/three_state_disable");
    EXPECT_EQ(arc_key("sg13g2_ebufn_2", "tt_1p20V_25C", "A", "Z", "", "combinational"),
              "sg13g2_ebufn_2/tt_1p20V_25C/A/Z");

    auto pending = write_pending("pending_three_state",
        "arc:sg13g2_ebufn_2/tt_1p20V_25C/TE_B/Z/three_state_enable   misses by 9%\n"
        "arc:sg13g2_ebufn_2/tt_1p20V_25C/TE_B/Z/three_state_disable   misses by 8%\n");
    BuildPlan plan = build_plan("signoff/ci.limits.toml", pending);
    EXPECT_NE(plan.arc_row("sg13g2_ebufn_2/tt_1p20V_25C/TE_B/Z/three_state_enable"), nullptr);
    EXPECT_NE(plan.arc_row("sg13g2_ebufn_2/tt_1p20V_25C/TE_B/Z/three_state_disable"), nullptr);
    EXPECT_EQ(plan.arc_row("sg13g2_ebufn_2/tt_1p20V_25C/TE_B/Z"), nullptr);
}

TEST(BuildPlan, BadArcRowsFailNamingTheRow) {
    const std::pair<const char*, const char*> rows[] = {
        {"arc:nokit_inv/tt_1p20V_25C/A/Y   misses by 9%", "nokit_inv"},
        {"arc:sg13g2_inv_1/nokit_corner/A/Y   misses by 9%", "nokit_corner"},
        {"arc:sg13g2_inv_1/tt_1p20V_25C/A/Y", "no reason"},
        {"arc:sg13g2_inv_1/tt_1p20V_25C/A   misses by 9%", "arc:CELL/CORNER"},
        {"arc:sg13g2_inv_1/tt_1p20V_25C/A/Y/B   misses by 9%", "arc:CELL/CORNER"},
        {"arc:sg13g2_ebufn_2/tt_1p20V_25C/TE_B/Z/three_state   misses by 9%", "arc:CELL/CORNER"},
        {"arc:sg13g2_ebufn_2/tt_1p20V_25C/TE_B/Z/three_state_enable/B   misses by 9%", "arc:CELL/CORNER"},
        {"arc:sg13g2_inv_1/tt_1p20V_25C/A/Y/when=   misses by 9%", "empty when"},
        {"arc:sg13g2_inv_1//A/Y   misses by 9%", "garbled"},
    };
    int index = 0;
    for (const auto& [row, fragment] : rows) {
        auto pending = write_pending("pending_bad_" + std::to_string(index++), "# one row\n" + std::string(row) + "\n");
        try {
            build_plan("signoff/ci.limits.toml", pending);
            ADD_FAILURE() << "no error for " << row;
        } catch (const Error& error) {
            EXPECT_EQ(std::string(error.what()).rfind(pending + ":2: ", 0), 0u) << error.what();
            EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos) << error.what();
        }
    }

    auto twice = write_pending("pending_twice",
        "arc:sg13g2_inv_1/tt_1p20V_25C/A/Y   misses by 9%\n"
        "arc:sg13g2_inv_1/tt_1p20V_25C/A/Y   misses by 8%\n");
    EXPECT_THROW(build_plan("signoff/ci.limits.toml", twice), Error);
}

TEST(BuildPlan, ArcRowAtCornerOfAnotherPlanIsLeftToIt) {
    auto pending = write_pending("pending_release_arc",
        "arc:sg13g2_nor3_2/tt_0p80V_25C/A/Y   misses by 6.5% (4.10 ps) at slew 0.0186 ns, load 0.0102 pF\n");
    BuildPlan ci = build_plan("signoff/ci.limits.toml", pending);
    EXPECT_TRUE(ci.arcs_left_out.empty());
    BuildPlan release = build_plan("signoff/operandarcs.limits.toml", pending);
    ASSERT_EQ(release.arcs_left_out.size(), 1u);
    EXPECT_EQ(release.arcs_left_out[0].corner, "tt_0p80V_25C");
}

TEST(BuildPlan, MissingPendingOrBadLimitsNameFails) {
    EXPECT_THROW(build_plan("signoff/ci.limits.toml", "signoff/no_such_pending"), Error);
    auto pending = write_pending("pending_e", "");
    EXPECT_THROW(build_plan("signoff/ci.toml", pending), Error);
}

}  // namespace oa
