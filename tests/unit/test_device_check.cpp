// ------------------------------------------------------------------
// test_device_check.cpp  Tables check limits, parsing and one run
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdlib>
#include <sstream>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "device/device_sweep.hpp"
#include "device/tables_check.hpp"
#include "test_device_fixtures.hpp"

namespace oa {

namespace {

using namespace testing_device;

std::vector<Reference> own_references(const DeviceTable& table,
                                      const std::vector<CheckPoint>& points) {
    std::vector<Reference> references;
    for (const auto& point : points) {
        const TerminalEval eval = table.evaluate(point.vg, point.vd, point.vs, 0.0);
        Reference reference;
        for (int t = 0; t < 3; ++t) {
            reference.current[t] = eval.current[t];
            reference.capacitance[t] = eval.dcharge[t][t];
        }
        references.push_back(reference);
    }
    return references;
}

std::vector<CheckPoint> small_points() {
    return {{0.113, 0.071, 0.058, "linear"}, {0.187, -0.031, 0.006, "linear"},
            {-0.066, 0.213, -0.121, "subthreshold"}};
}

RawPlot check_plot(bool complex_values, double scale) {
    RawPlot plot;
    plot.is_complex = complex_values;
    plot.points = 1;
    plot.variables = {"i(vg0)", "i(vd0)", "i(vs0)"};
    const double omega = 2.0 * M_PI * kChargeFrequency;
    if (complex_values) {
        plot.complex = {{0.0, -omega * scale}, {0.0, -omega * 2 * scale}, {0.0, -omega * 3 * scale}};
    } else {
        plot.real = {-1e-12, -2e-6, 2e-6};
    }
    return plot;
}

}  // namespace

// ------------------------------------------------------------------
// Limits
// ------------------------------------------------------------------

TEST(TablesCheckLimit, CurrentJustPastOnePercent) {
    EXPECT_GT(current_error(1.0101e-6, 1e-6), 1.0);
    EXPECT_LT(current_error(1.0099e-6, 1e-6), 1.0);
    EXPECT_GT(current_error(-0.9899e-6, -1e-6), 1.0);
    EXPECT_LT(current_error(-0.9901e-6, -1e-6), 1.0);
}

TEST(TablesCheckLimit, CurrentJustPastOnePicoamp) {
    EXPECT_GT(current_error(1e-14 + 1.01e-12, 1e-14), 1.0);
    EXPECT_LT(current_error(1e-14 + 0.99e-12, 1e-14), 1.0);
    EXPECT_GT(current_error(-1.01e-12, 0.0), 1.0);
    EXPECT_LT(current_error(-0.99e-12, 0.0), 1.0);
}

TEST(TablesCheckLimit, CapacitanceJustPastTwoPercent) {
    EXPECT_GT(capacitance_error(1.0201e-15, 1e-15), 1.0);
    EXPECT_LT(capacitance_error(1.0199e-15, 1e-15), 1.0);
    EXPECT_GT(capacitance_error(0.9799e-15, 1e-15), 1.0);
    EXPECT_LT(capacitance_error(-1.0199e-15, 1e-15), 1.0);
}

TEST(TablesCheckLimit, GarbledValuesFail) {
    EXPECT_THROW(capacitance_error(1e-15, 0.0), Error);
    EXPECT_THROW(capacitance_error(std::nan(""), 1e-15), Error);
    EXPECT_THROW(current_error(1e-6, std::nan("")), Error);
}

TEST(TablesCheckLimit, WorstPickedInBothOrders) {
    Worst rising, falling;
    rising.offer(0.3, "a");
    rising.offer(0.7, "b");
    falling.offer(0.7, "b");
    falling.offer(0.3, "a");
    EXPECT_EQ(rising.where, "b");
    EXPECT_EQ(falling.where, "b");
    EXPECT_DOUBLE_EQ(rising.value, 0.7);
    EXPECT_DOUBLE_EQ(falling.value, 0.7);
    EXPECT_THROW(rising.offer(std::nan(""), "c"), Error);
}

// ------------------------------------------------------------------
// Points and parsing
// ------------------------------------------------------------------

TEST(TablesCheckPoints, OffGridInEveryRegion) {
    const auto points = check_points({device_current_axis(1.2), device_charge_axis(1.2)});
    int subthreshold = 0, linear = 0, saturation = 0, near_diagonal = 0;
    int band_above = 0, band_below = 0, first_band_node = 0;
    for (const auto& point : points) {
        subthreshold += point.region == "subthreshold";
        linear += point.region == "linear";
        saturation += point.region == "saturation";
        const double vds = point.vd - point.vs;
        near_diagonal += std::abs(vds) < 0.05;
        band_above += vds > 0.0 && vds < kBandStep * (kBandNodes - 1);
        band_below += vds < 0.0 && -vds < kBandStep * (kBandNodes - 1);
        first_band_node += std::abs(vds) < kBandStep;
    }
    EXPECT_GT(subthreshold, 0);
    EXPECT_GT(linear, 0);
    EXPECT_GT(saturation, 0);
    EXPECT_GT(near_diagonal, 0);
    EXPECT_GT(band_above, 0);
    EXPECT_GT(band_below, 0);
    EXPECT_GT(first_band_node, 0);
}

TEST(TablesCheckPoints, PointFourVoltPointsInsideTheirGrid) {
    const GridAxis current = device_current_axis(0.4);
    const auto points = check_points({current, device_charge_axis(0.4)});
    int subthreshold = 0, near_diagonal = 0;
    for (const auto& point : points) {
        for (double value : {point.vg, point.vd, point.vs}) {
            EXPECT_GT(value, current.start);
            EXPECT_LT(value, current.stop());
        }
        subthreshold += point.region == "subthreshold";
        near_diagonal += std::abs(point.vd - point.vs) < 0.05;
    }
    EXPECT_GT(subthreshold, 0);
    EXPECT_GT(near_diagonal, 0);
    EXPECT_LT(points.size(), check_points({device_current_axis(1.2), device_charge_axis(1.2)}).size());
}

TEST(TablesCheckPoints, GridWithoutPointsInsideFails) {
    EXPECT_THROW(check_points({GridAxis{-0.15, 0.025, 7}}), Error);
}

TEST(TablesCheckPoints, PointOnGridPlaneFails) {
    EXPECT_THROW(check_points({GridAxis{-0.158, 0.025, 61}}), Error);
    EXPECT_THROW(check_points({}), Error);
}

TEST(TablesCheckOutput, ReadsCurrentsAndCapacitances) {
    const std::vector<RawPlot> plots = {check_plot(false, 0), check_plot(true, 1e-15),
                                        check_plot(true, 2e-15), check_plot(true, 3e-15)};
    const auto references = read_check_output(plots, 1);
    ASSERT_EQ(references.size(), 1u);
    EXPECT_DOUBLE_EQ(references[0].current[1], 2e-6);
    EXPECT_NEAR(references[0].capacitance[0], 1e-15, 1e-27);
    EXPECT_NEAR(references[0].capacitance[1], 4e-15, 1e-27);
    EXPECT_NEAR(references[0].capacitance[2], 9e-15, 1e-27);
}

TEST(TablesCheckOutput, MissingOrGarbledPlotsFail) {
    std::vector<RawPlot> plots = {check_plot(false, 0), check_plot(true, 1e-15),
                                  check_plot(true, 2e-15)};
    EXPECT_THROW(read_check_output(plots, 1), Error);
    plots.push_back(check_plot(true, 3e-15));
    EXPECT_THROW(read_check_output(plots, 2), Error);
    plots[0] = check_plot(true, 1e-15);
    EXPECT_THROW(read_check_output(plots, 1), Error);
}

// ------------------------------------------------------------------
// Comparison
// ------------------------------------------------------------------

TEST(TablesCheckCompare, PassesOnOwnValues) {
    auto table = make_table(test_geometry(MosType::Nmos), "tt", 25.0,
                            analytic_sweep(small_current_axis(), small_charge_axis()));
    const auto points = small_points();
    std::ostringstream out;
    EXPECT_TRUE(compare_table(*table, points, own_references(*table, points), out));
    EXPECT_NE(out.str().find("worst drain current"), std::string::npos);
}

TEST(TablesCheckCompare, FailsJustPastEachLimit) {
    auto table = make_table(test_geometry(MosType::Nmos), "tt", 25.0,
                            analytic_sweep(small_current_axis(), small_charge_axis()));
    const auto points = small_points();
    std::ostringstream out;

    auto current_off = own_references(*table, points);
    current_off[1].current[kDrain] *= 1.0102;
    EXPECT_TRUE(std::abs(current_off[1].current[kDrain]) > 1e-10);
    EXPECT_FALSE(compare_table(*table, points, current_off, out));

    auto capacitance_off = own_references(*table, points);
    capacitance_off[2].capacitance[kSource] *= 1.0205;
    EXPECT_FALSE(compare_table(*table, points, capacitance_off, out));

    EXPECT_THROW(compare_table(*table, points, {}, out), Error);
}

TEST(TablesCheckDeck, ProcessSection) {
    const Geometry geometry = test_geometry(MosType::Nmos);
    const auto points = check_points({device_current_axis(1.2), device_charge_axis(1.2)});
    const std::string fast = render_check_deck(geometry, "ff", 25.0, points);
    EXPECT_NE(fast.find("\n.lib cornerMOSlv.lib mos_ff\n"), std::string::npos);
    EXPECT_EQ(fast.find("mos_tt"), std::string::npos);
    const std::string typical = render_check_deck(geometry, "tt", 25.0, points);
    EXPECT_NE(typical.find("\n.lib cornerMOSlv.lib mos_tt\n"), std::string::npos);
    EXPECT_NE(typical.find("write check.raw\n"), std::string::npos);
    EXPECT_THROW(render_check_deck(geometry, "nokit", 25.0, points), Error);
}

TEST(TablesCheckRun, ProcessMissingFromKitFails) {
    std::ostringstream out;
    EXPECT_EQ(run_tables_check({test_geometry(MosType::Nmos)}, "nokit", 25.0, 1.2, out), 1);
    EXPECT_NE(out.str().find("mos_nokit"), std::string::npos) << out.str();
}

TEST(TablesCheckRun, MissingKitFails) {
    const char* saved = std::getenv("PDK_ROOT");
    const std::string previous = saved ? saved : "";
    setenv("PDK_ROOT", (std::filesystem::path(testing::TempDir()) / "nokit").c_str(), 1);
    std::ostringstream out;
    Geometry geometry = test_geometry(MosType::Nmos);
    EXPECT_EQ(run_tables_check({geometry}, "tt", 25.0, 1.2, out), 1);
    EXPECT_NE(out.str().find("FAIL"), std::string::npos);
    if (saved) {
        setenv("PDK_ROOT", previous.c_str(), 1);
    } else {
        unsetenv("PDK_ROOT");
    }
    EXPECT_EQ(run_tables_check({}, "tt", 25.0, 1.2, out), 1);
}

// One small kit geometry against fresh ngspice, table built or read from build/device
TEST(TablesCheckRun, InverterNmosAgainstNgspice) {
    const Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_inv_1");
    std::vector<Geometry> nmos;
    for (const auto& geometry : geometries({cell})) {
        if (geometry.type == MosType::Nmos) nmos.push_back(geometry);
    }
    ASSERT_EQ(nmos.size(), 1u);
    std::ostringstream out;
    const int status = run_tables_check(nmos, "tt", 25.0, 1.2, out);
    const std::string text = out.str();
    const size_t summary = text.find("  worst");
    std::cout << (summary == std::string::npos ? text : text.substr(summary));
    EXPECT_EQ(status, 0);
}

}  // namespace oa
