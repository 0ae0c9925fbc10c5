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

TEST(BuildPlan, MissingPendingOrBadLimitsNameFails) {
    EXPECT_THROW(build_plan("signoff/ci.limits.toml", "signoff/no_such_pending"), Error);
    auto pending = write_pending("pending_e", "");
    EXPECT_THROW(build_plan("signoff/ci.toml", pending), Error);
}

}  // namespace oa
