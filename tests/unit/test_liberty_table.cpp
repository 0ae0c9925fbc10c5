// ------------------------------------------------------------------
// test_liberty_table.cpp  Table checks and bilinear lookup
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include "test_paths.hpp"

#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>

#include "common/corners.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "liberty/header.hpp"
#include "liberty/table.hpp"
#include "liberty/tool_check.hpp"
#include "liberty/writer.hpp"
#include "test_liberty_text.hpp"

namespace oa {

namespace {

// Every corner differs, and no row or column is a multiple of another
TimingTable uneven_table() {
    return {{0.1, 0.3, 0.7},
            {0.01, 0.05, 0.2},
            {{1.0, 1.5, 3.0},
             {2.0, 2.7, 4.4},
             {3.5, 4.6, 7.9}}};
}

}  // namespace

// ------------------------------------------------------------------
// Lookup against bilinear arithmetic on the table
// ------------------------------------------------------------------

TEST(TableLookup, OffGridInFirstCell) {
    EXPECT_NEAR(table_value(uneven_table(), 0.15, 0.02), 1.3875, 1e-12);
}

TEST(TableLookup, OffGridInLastInterval) {
    EXPECT_NEAR(table_value(uneven_table(), 0.6, 0.14), 5.865, 1e-12);
}

TEST(TableLookup, LastSlewIntervalFirstLoadInterval) {
    EXPECT_NEAR(table_value(uneven_table(), 0.5, 0.03), 3.2, 1e-12);
}

TEST(TableLookup, ExtrapolatesAboveBothAxes) {
    EXPECT_NEAR(table_value(uneven_table(), 0.9, 0.26), 11.29, 1e-12);
}

TEST(TableLookup, ExtrapolatesBelowBothAxes) {
    EXPECT_NEAR(table_value(uneven_table(), 0.05, 0.0), 0.6375, 1e-12);
}

TEST(TableLookup, GridNodesAndLastEntries) {
    EXPECT_DOUBLE_EQ(table_value(uneven_table(), 0.3, 0.05), 2.7);
    EXPECT_DOUBLE_EQ(table_value(uneven_table(), 0.7, 0.2), 7.9);
    EXPECT_DOUBLE_EQ(table_value(uneven_table(), 0.1, 0.01), 1.0);
}

TEST(TableLookup, SingleEntryAxisIsConstant) {
    TimingTable row{{0.2}, {0.01, 0.05}, {{1.0, 2.0}}};
    EXPECT_NEAR(table_value(row, 5.0, 0.03), 1.5, 1e-12);
    TimingTable column{{0.1, 0.3}, {0.02}, {{1.0}, {3.0}}};
    EXPECT_NEAR(table_value(column, 0.4, 9.0), 4.0, 1e-12);
}

TEST(TableLookup, AxisIntervalClamps) {
    std::vector<double> index{1.0, 2.0, 4.0, 8.0};
    EXPECT_EQ(axis_interval(index, 0.5), 0u);
    EXPECT_EQ(axis_interval(index, 1.0), 0u);
    EXPECT_EQ(axis_interval(index, 2.0), 1u);
    EXPECT_EQ(axis_interval(index, 7.9), 2u);
    EXPECT_EQ(axis_interval(index, 8.0), 2u);
    EXPECT_EQ(axis_interval(index, 100.0), 2u);
}

TEST(TableLookup, MalformedTableFails) {
    TimingTable empty;
    EXPECT_THROW(table_value(empty, 0.1, 0.1), Error);

    // One load entry against rows of three would otherwise read as a constant axis
    TimingTable short_index = uneven_table();
    short_index.index_2 = {0.01};
    EXPECT_THROW(table_value(short_index, 0.2, 0.01), Error);

    TimingTable ragged = uneven_table();
    ragged.values[1].pop_back();
    EXPECT_THROW(table_value(ragged, 0.2, 0.03), Error);
}

// ------------------------------------------------------------------
// Table checks
// ------------------------------------------------------------------

TEST(TableCheck, AcceptsUnevenTable) { EXPECT_NO_THROW(check_table(uneven_table(), "t")); }

TEST(TableCheck, RowCountMismatchFails) {
    TimingTable table = uneven_table();
    table.values.pop_back();
    EXPECT_THROW(check_table(table, "t"), Error);
}

TEST(TableCheck, ColumnCountMismatchFails) {
    TimingTable table = uneven_table();
    table.values[1].push_back(5.0);
    EXPECT_THROW(check_table(table, "t"), Error);
}

TEST(TableCheck, IndexNotIncreasingFails) {
    TimingTable table = uneven_table();
    table.index_2 = {0.01, 0.05, 0.05};
    EXPECT_THROW(check_table(table, "t"), Error);
    table.index_2 = {0.01, 0.2, 0.05};
    EXPECT_THROW(check_table(table, "t"), Error);
}

TEST(TableCheck, NonFiniteValueFails) {
    TimingTable table = uneven_table();
    table.values[2][2] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(check_table(table, "t"), Error);
    EXPECT_THROW(check_index({0.1, std::numeric_limits<double>::infinity()}, "i"), Error);
    EXPECT_THROW(check_index({0.1}, "i"), Error);
}

// ------------------------------------------------------------------
// Agreement with OpenSTA
// ------------------------------------------------------------------

// OpenSTA's report_dcalc prints the axis values it used and the result of its
// own lookup. Each point is compared at those axis values, and OpenSTA's
// float arithmetic allows about 1e-6 relative.
TEST(TableLookup, AgreesWithOpenSta) {
    LibertyHeader header = read_liberty_header(kit::typical_liberty());
    Corner corner = find_corner(read_limits(kit::source_dir() / "signoff" / "ci.limits.toml"), "tt_1p20V_25C");

    TimingTable fall = uneven_table();
    TimingTable rise = fall;
    for (auto& row : rise.values) {
        for (double& value : row) value *= 1.3;
    }
    TimingGroup group;
    group.related_pin     = "A";
    group.timing_sense    = "negative_unate";
    group.timing_type     = "combinational";
    group.cell_rise       = rise;
    group.rise_transition = rise;
    group.cell_fall       = fall;
    group.fall_transition = fall;

    CellData cell;
    cell.name = "lookup_cell";
    cell.area = 2.0;
    cell.pins.push_back({"A", "input", 0.002, 0.002, 0.002, "", "", 0.0, {}});
    cell.pins.push_back({"Y", "output", 0.0, 0.0, 0.0, "!A", "", 0.3, {group}});

    std::filesystem::path folder = scratch_folder("liberty", "lookup");
    std::filesystem::path library = write_library(header, corner, {cell}, testing_text::ramp_edges(), folder);
    {
        std::ofstream verilog(folder / "lookup_top.v");
        verilog << "module lookup_top (in, out);\n  input in;\n  output out;\n"
                   "  lookup_cell u1 (.A(in), .Y(out));\nendmodule\n";
    }

    const std::vector<std::pair<double, double>> points = {
        {0.15, 0.02}, {0.6, 0.14}, {0.5, 0.03}, {0.9, 0.26}, {0.05, 0.004}};
    std::ostringstream script;
    script << "read_liberty \"" << std::filesystem::absolute(library).string() << "\"\n"
           << "read_verilog \"" << std::filesystem::absolute(folder / "lookup_top.v").string() << "\"\n"
           << "link_design lookup_top\n";
    for (const auto& [slew, load] : points) {
        script << "set_input_transition " << slew << " [get_ports in]\n"
               << "set_load " << load << " [get_ports out]\n"
               << "report_dcalc -from u1/A -to u1/Y -digits 8\n";
    }
    script << "puts \"lookup points done\"\n";
    std::string output = run_opensta(folder, "lookup.tcl", script.str(), "lookup points done");

    // Each report has four lookups: fall delay, fall slew, rise delay, rise slew
    std::istringstream lines(output);
    std::string line;
    double slew = 0.0;
    double load = 0.0;
    int lookups = 0;
    while (std::getline(lines, line)) {
        if (line.rfind("------- input_net_transition = ", 0) == 0) slew = std::stod(line.substr(31));
        if (line.rfind("|       total_output_net_capacitance = ", 0) == 0) load = std::stod(line.substr(39));
        if (line.rfind("Table value = ", 0) != 0) continue;
        double reported = std::stod(line.substr(14));
        const TimingTable& table = (lookups % 4) < 2 ? fall : rise;
        double expected = table_value(table, slew, load);
        EXPECT_NEAR(reported, expected, 2e-6 * std::fabs(expected) + 1e-7)
            << "slew " << slew << " load " << load;
        const auto& point = points.at(lookups / 4);
        EXPECT_NEAR(slew, point.first, 1e-6);
        EXPECT_NEAR(load, point.second, 1e-6);
        ++lookups;
    }
    EXPECT_EQ(lookups, 4 * static_cast<int>(points.size()));
}

}  // namespace oa
