// ------------------------------------------------------------------
// test_device_sweep.cpp  Raw files and sweep readers
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <cstring>
#include <fstream>
#include <sstream>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "device/device_sweep.hpp"
#include "device/raw_file.hpp"
#include "test_device_fixtures.hpp"

namespace oa {

namespace {

// Binary raw text as ngspice writes it
std::string raw_bytes(const RawPlot& plot) {
    std::ostringstream text;
    text << "Title: test\nDate: Sat Dec 19 21:16:29  2026\nPlotname: " << plot.name << "\n"
         << "Flags: " << (plot.is_complex ? "complex" : "real") << "\n"
         << "No. Variables: " << plot.variables.size() << "\n"
         << "No. Points: " << plot.points << "\nVariables:\n";
    for (size_t k = 0; k < plot.variables.size(); ++k) {
        text << "\t" << k << "\t" << plot.variables[k] << "\tcurrent\n";
    }
    text << "Binary:\n";
    std::string bytes = text.str();
    std::vector<double> data;
    if (plot.is_complex) {
        for (const auto& value : plot.complex) {
            data.push_back(value.real());
            data.push_back(value.imag());
        }
    } else {
        data = plot.real;
    }
    bytes.append(reinterpret_cast<const char*>(data.data()), data.size() * sizeof(double));
    return bytes;
}

RawPlot real_plot(const std::vector<std::string>& variables, std::size_t points) {
    RawPlot plot;
    plot.name = "DC transfer characteristic";
    plot.variables = variables;
    plot.points = points;
    plot.real.assign(points * variables.size(), 0.0);
    return plot;
}

RawPlot complex_plot(const std::vector<std::string>& variables) {
    RawPlot plot;
    plot.name = "AC Analysis";
    plot.is_complex = true;
    plot.variables = variables;
    plot.points = 1;
    plot.complex.assign(variables.size(), {0.0, 0.0});
    return plot;
}

const GridAxis kAxis{-0.15, 0.05, 5};

// One plane per source level of an NMOS with a linear channel
std::vector<RawPlot> current_planes(MosType type) {
    const double sign = type == MosType::Pmos ? -1.0 : 1.0;
    const std::string instance = type == MosType::Pmos ? "nsg13_lv_pmos" : "nsg13_lv_nmos";
    const std::vector<std::string> names = {"v(v-sweep)", "v(d)", "v(g)", "v(s)", "i(vd)",
                                            "i(vg)", "i(vs)", "i(@n.x1." + instance + "[ids])"};
    std::vector<RawPlot> plots;
    const int n = kAxis.count;
    for (int s = 0; s < n; ++s) {
        RawPlot plot = real_plot(names, n * n);
        for (int g = 0; g < n; ++g) {
            for (int d = 0; d < n; ++d) {
                const std::size_t row = (g * n + d) * names.size();
                const double vg = kAxis.at(g), vd = kAxis.at(d), vs = kAxis.at(s);
                const double channel = 1e-4 * (vg + 0.5) * (vd - vs);
                const double leak = 1e-13 * (1.0 + vg);
                plot.real[row + 0] = sign * vd;
                plot.real[row + 1] = sign * vd;
                plot.real[row + 2] = sign * vg;
                plot.real[row + 3] = sign * vs;
                plot.real[row + 4] = -sign * (channel + 0.25 * leak);
                plot.real[row + 5] = -sign * leak;
                plot.real[row + 6] = -sign * (-channel + 0.75 * leak);
                plot.real[row + 7] = std::abs(channel);
            }
        }
        plots.push_back(plot);
    }
    return plots;
}

// One offset-gate plane per source level, ids a magnitude as PSP reports it
std::vector<RawPlot> band_planes(MosType type) {
    const double sign = type == MosType::Pmos ? -1.0 : 1.0;
    const std::string instance = type == MosType::Pmos ? "nsg13_lv_pmos" : "nsg13_lv_nmos";
    const std::vector<std::string> names = {"v(v-sweep)", "v(d)", "v(g)", "v(s)",
                                            "i(@n.x1." + instance + "[ids])"};
    std::vector<RawPlot> plots;
    const int n = kAxis.count;
    for (int s = 0; s < n; ++s) {
        RawPlot plot = real_plot(names, n * kBandOffsets);
        for (int g = 0; g < n; ++g) {
            for (int k = 0; k < kBandOffsets; ++k) {
                const std::size_t row = (g * kBandOffsets + k) * names.size();
                const double offset = SweepData::band_offset(k);
                const double vg = kAxis.at(g), vs = kAxis.at(s);
                plot.real[row + 0] = sign * offset;
                plot.real[row + 1] = sign * (vs + offset);
                plot.real[row + 2] = sign * vg;
                plot.real[row + 3] = sign * vs;
                plot.real[row + 4] = std::abs(1e-4 * (vg + 0.5) * offset);
            }
        }
        plots.push_back(plot);
    }
    return plots;
}

SweepData empty_sweep() {
    SweepData sweep;
    sweep.current_axis = kAxis;
    sweep.charge_axis = kAxis;
    sweep.allocate();
    return sweep;
}

}  // namespace

// ------------------------------------------------------------------
// Raw files
// ------------------------------------------------------------------

TEST(RawFile, ReadsAppendedRealAndComplexPlots) {
    RawPlot first = real_plot({"v(d)", "i(vd)"}, 2);
    first.real = {0.1, -1e-6, 0.2, -2e-6};
    RawPlot second = complex_plot({"i(vmg0)"});
    second.complex[0] = {1e-9, -6.2e-9};
    auto plots = parse_raw(raw_bytes(first) + raw_bytes(second), "test");
    ASSERT_EQ(plots.size(), 2u);
    EXPECT_EQ(plots[0].value(1, plots[0].index("I(VD)")), -2e-6);
    EXPECT_TRUE(plots[1].is_complex);
    EXPECT_EQ(plots[1].complex_value(0, 0).imag(), -6.2e-9);
    EXPECT_THROW(plots[0].index("i(vx)"), Error);
}

TEST(RawFile, ShortDataFails) {
    RawPlot plot = real_plot({"v(d)", "i(vd)"}, 2);
    std::string bytes = raw_bytes(plot);
    bytes.resize(bytes.size() - 1);
    EXPECT_THROW(parse_raw(bytes, "test"), Error);
}

TEST(RawFile, GarbledHeaderFails) {
    RawPlot plot = real_plot({"v(d)"}, 1);
    std::string bytes = raw_bytes(plot);
    std::string no_colon = bytes;
    no_colon.replace(no_colon.find("Flags:"), 6, "Flags ");
    EXPECT_THROW(parse_raw(no_colon, "test"), Error);

    std::string bad_count = bytes;
    bad_count.replace(bad_count.find("No. Points: 1"), 13, "No. Points: x");
    EXPECT_THROW(parse_raw(bad_count, "test"), Error);

    EXPECT_THROW(parse_raw(bytes.substr(0, bytes.find("Binary:")), "test"), Error);
    EXPECT_THROW(parse_raw("", "test"), Error);
}

TEST(RawFile, MissingFileFails) {
    EXPECT_THROW(read_raw(std::filesystem::path(testing::TempDir()) / "no_such.raw"), Error);
}

// ------------------------------------------------------------------
// Current sweep
// ------------------------------------------------------------------

TEST(CurrentSweep, SplitsChannelFromRest) {
    for (MosType type : {MosType::Nmos, MosType::Pmos}) {
        SweepData sweep = empty_sweep();
        read_current_sweep(current_planes(type), type, sweep);
        const std::size_t at = SweepData::index(kAxis, 3, 4, 1);   // vg 0, vd 0.05, vs -0.1
        EXPECT_NEAR(sweep.channel_ratio[at], 1e-4 * 0.5, 1e-15);
        EXPECT_NEAR(sweep.gate_current[at], 1e-13, 1e-25);
        EXPECT_NEAR(sweep.drain_rest[at], 0.25e-13, 1e-20);
        EXPECT_NEAR(sweep.source_rest[at], 0.75e-13, 1e-20);
        EXPECT_TRUE(std::isnan(sweep.channel_ratio[SweepData::index(kAxis, 3, 2, 2)]));
    }
}

TEST(CurrentSweep, WrongPlaneCountFails) {
    auto plots = current_planes(MosType::Nmos);
    plots.pop_back();
    SweepData sweep = empty_sweep();
    EXPECT_THROW(read_current_sweep(plots, MosType::Nmos, sweep), Error);
}

TEST(CurrentSweep, OffGridPointFails) {
    auto plots = current_planes(MosType::Nmos);
    plots[2].real[7 * plots[2].variables.size() + 3] += 1e-4;
    SweepData sweep = empty_sweep();
    EXPECT_THROW(read_current_sweep(plots, MosType::Nmos, sweep), Error);
}

TEST(CurrentSweep, MissingVectorFails) {
    auto plots = current_planes(MosType::Nmos);
    plots[0].variables[7] = "i(@n.x1.nsg13_lv_pmos[ids])";
    SweepData sweep = empty_sweep();
    EXPECT_THROW(read_current_sweep(plots, MosType::Nmos, sweep), Error);
}

TEST(CurrentSweep, ChannelAgainstDrainCurrentFails) {
    auto plots = current_planes(MosType::Nmos);
    for (auto& plot : plots) {
        for (std::size_t point = 0; point < plot.points; ++point) {
            plot.real[point * plot.variables.size() + 4] *= -1.0;
        }
    }
    SweepData sweep = empty_sweep();
    EXPECT_THROW(read_current_sweep(plots, MosType::Nmos, sweep), Error);
}

// A drain leaking half the channel current is junction leakage below the
// sign check's floor, and the same share at 1 uA is not
TEST(CurrentSweep, LeakageBesideWeakChannelPasses) {
    const std::size_t row = (3 * kAxis.count + 4) * 8;   // vg 0, vd 0.05, plane vs -0.1
    for (double channel : {2.09e-9, 1e-6}) {
        auto plots = current_planes(MosType::Nmos);
        plots[1].real[row + 7] = channel;
        plots[1].real[row + 4] = -(channel + 0.5 * channel);
        SweepData sweep = empty_sweep();
        if (channel < 1e-7) {
            EXPECT_NO_THROW(read_current_sweep(plots, MosType::Nmos, sweep));
        } else {
            EXPECT_THROW(read_current_sweep(plots, MosType::Nmos, sweep), Error);
        }
    }
}

TEST(CurrentSweep, NonFiniteValueFails) {
    auto plots = current_planes(MosType::Nmos);
    plots[1].real[3 * plots[1].variables.size() + 5] = std::nan("");
    SweepData sweep = empty_sweep();
    EXPECT_THROW(read_current_sweep(plots, MosType::Nmos, sweep), Error);
}

// ------------------------------------------------------------------
// Band sweep
// ------------------------------------------------------------------

TEST(BandSweep, ReadsRatioBesideTheDiagonal) {
    for (MosType type : {MosType::Nmos, MosType::Pmos}) {
        SweepData sweep = empty_sweep();
        read_band_sweep(band_planes(type), type, sweep);
        for (int k : {0, 3, 8, 10, kBandOffsets - 1}) {
            EXPECT_NEAR(sweep.band_ratio[SweepData::band_index(kAxis, 3, 1, k)], 1e-4 * 0.5, 1e-15);
        }
        EXPECT_TRUE(std::isnan(sweep.band_ratio[SweepData::band_index(kAxis, 3, 1, kBandNodes - 2)]));
    }
    EXPECT_DOUBLE_EQ(SweepData::band_offset(0), -0.0225);
    EXPECT_DOUBLE_EQ(SweepData::band_offset(kBandOffsets - 1), 0.0225);
}

TEST(BandSweep, WrongPlaneOrPointCountFails) {
    auto plots = band_planes(MosType::Nmos);
    plots.pop_back();
    SweepData sweep = empty_sweep();
    EXPECT_THROW(read_band_sweep(plots, MosType::Nmos, sweep), Error);

    plots = band_planes(MosType::Nmos);
    plots[2].points -= 1;
    plots[2].real.resize(plots[2].points * plots[2].variables.size());
    EXPECT_THROW(read_band_sweep(plots, MosType::Nmos, sweep), Error);
}

TEST(BandSweep, OffGridPointFails) {
    auto plots = band_planes(MosType::Nmos);
    plots[2].real[7 * plots[2].variables.size() + 1] += 1e-4;
    SweepData sweep = empty_sweep();
    EXPECT_THROW(read_band_sweep(plots, MosType::Nmos, sweep), Error);
}

TEST(BandSweep, MissingVectorFails) {
    auto plots = band_planes(MosType::Nmos);
    plots[0].variables[4] = "i(@n.x1.nsg13_lv_pmos[ids])";
    SweepData sweep = empty_sweep();
    EXPECT_THROW(read_band_sweep(plots, MosType::Nmos, sweep), Error);
}

TEST(BandSweep, NonFiniteValueFails) {
    auto plots = band_planes(MosType::Pmos);
    plots[1].real[3 * plots[1].variables.size() + 4] = std::nan("");
    SweepData sweep = empty_sweep();
    EXPECT_THROW(read_band_sweep(plots, MosType::Pmos, sweep), Error);
}

// ------------------------------------------------------------------
// Charge sweep
// ------------------------------------------------------------------

TEST(ChargeSweep, ReadsMatrixPerExcitation) {
    const ChargeBlock block{1, 2, 3, 1};
    std::vector<std::string> names;
    for (int k = 0; k < 2 * kAxis.count; ++k) {
        for (const char* terminal : {"g", "d", "s"}) {
            names.push_back(std::string("i(vm") + terminal + std::to_string(k) + ")");
        }
    }
    const double omega = 2.0 * M_PI * kChargeFrequency;
    std::vector<RawPlot> plots;
    for (int excited = 0; excited < 3; ++excited) {
        RawPlot plot = complex_plot(names);
        for (std::size_t v = 0; v < names.size(); ++v) {
            plot.complex[v] = {1e-6, omega * 1e-15 * (1 + excited + 10 * (v % 3))};
        }
        plots.push_back(plot);
    }
    SweepData sweep = empty_sweep();
    read_charge_sweep(plots, block, sweep);
    const auto& entry = sweep.capacitance[SweepData::index(kAxis, 2, 4, 3)];
    EXPECT_NEAR(entry[1 * 3 + 2], 1e-15 * (1 + 2 + 10), 1e-27);   // d charge[d] / d v[s]
    EXPECT_NEAR(entry[0 * 3 + 0], 1e-15, 1e-27);

    plots.pop_back();
    EXPECT_THROW(read_charge_sweep(plots, block, sweep), Error);
    plots.push_back(real_plot(names, 1));
    EXPECT_THROW(read_charge_sweep(plots, block, sweep), Error);
}

// ------------------------------------------------------------------
// Sweep grids
// ------------------------------------------------------------------

TEST(SweepGrids, FullRangeAtOnePointTwoVolts) {
    const GridAxis current = device_current_axis(1.2);
    const GridAxis charge = device_charge_axis(1.2);
    EXPECT_EQ(current.start, -0.15);
    EXPECT_EQ(current.step, 0.025);
    EXPECT_EQ(current.count, 61);
    EXPECT_EQ(charge.start, -0.15);
    EXPECT_EQ(charge.step, 0.05);
    EXPECT_EQ(charge.count, 31);
    EXPECT_NEAR(current.stop(), 1.35, 1e-12);
    EXPECT_NEAR(charge.stop(), 1.35, 1e-12);
    EXPECT_NEAR(sweep_top(1.2), 1.35, 1e-12);
}

TEST(SweepGrids, PointFourVoltsEndsAtPointFiveFive) {
    EXPECT_EQ(device_current_axis(0.4).count, 29);
    EXPECT_EQ(device_charge_axis(0.4).count, 15);
    EXPECT_NEAR(device_current_axis(0.4).stop(), 0.55, 1e-12);
    EXPECT_NEAR(device_charge_axis(0.4).stop(), 0.55, 1e-12);
    EXPECT_EQ(range_text(sweep_top(0.4)), "v0p55");
    EXPECT_EQ(range_text(sweep_top(1.2)), "v1p35");
}

// 0.62 V plus the margin is 0.77 V: the charge grid ends at 0.80 V, and the
// current grid with it rather than at 0.775 V
TEST(SweepGrids, SupplyBetweenNodesRoundsUpToChargeNode) {
    EXPECT_EQ(device_charge_axis(0.62).count, 20);
    EXPECT_EQ(device_current_axis(0.62).count, 39);
    EXPECT_NEAR(device_current_axis(0.62).stop(), 0.80, 1e-12);
    EXPECT_NEAR(device_charge_axis(0.62).stop(), 0.80, 1e-12);
    EXPECT_EQ(device_current_axis(0.61).count, 39);
    EXPECT_EQ(device_current_axis(0.65).count, 39);
    EXPECT_EQ(device_current_axis(0.6501).count, 41);
    EXPECT_EQ(device_charge_axis(0.6501).count, 21);
}

TEST(SweepGrids, SmallFixtureGridsAreThoseOfTheirSupply) {
    using namespace testing_device;
    EXPECT_EQ(device_current_axis(kSmallVdd).count, small_current_axis().count);
    EXPECT_EQ(device_charge_axis(kSmallVdd).count, small_charge_axis().count);
    EXPECT_NEAR(sweep_top(kSmallVdd), kSmallTop, 1e-12);
}

TEST(SweepGrids, SupplyOutsideTheTablesFails) {
    EXPECT_THROW(sweep_top(0.0), Error);
    EXPECT_THROW(sweep_top(-0.4), Error);
    EXPECT_THROW(sweep_top(std::nan("")), Error);
    EXPECT_THROW(device_current_axis(1.21), Error);
    EXPECT_THROW(device_charge_axis(2.5), Error);
    try {
        sweep_top(2.5);
        ADD_FAILURE() << "a 2.5 V supply has a sweep top";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("above the device tables"), std::string::npos);
    }
}

TEST(SweepGrids, PointFourVoltDecksSweepTheirOwnGrid) {
    const TableRequest request{testing_device::test_geometry(MosType::Nmos), "tt", -40.0, 0.4};
    const std::string current = render_current_deck(request, device_current_axis(0.4));
    EXPECT_NE(current.find("while index < 29\n"), std::string::npos);
    EXPECT_EQ(current.find("1.35"), std::string::npos);
    const std::string band = render_band_deck(request, device_current_axis(0.4));
    EXPECT_NE(band.find("while index < 29\n"), std::string::npos);
    EXPECT_EQ(band.find("1.35"), std::string::npos);
    EXPECT_EQ(charge_blocks(device_charge_axis(0.4)).size(), 2u);
    EXPECT_EQ(charge_blocks(device_charge_axis(1.2)).size(), 4u);
}

// ------------------------------------------------------------------
// Decks and keys
// ------------------------------------------------------------------

TEST(DeviceDecks, FfDecksUseFfSection) {
    const TableRequest request{testing_device::test_geometry(MosType::Pmos), "ff", 25.0, 1.2};
    std::vector<std::string> decks = {render_current_deck(request, device_current_axis(1.2)),
                                      render_band_deck(request, device_current_axis(1.2))};
    for (const auto& block : charge_blocks(device_charge_axis(1.2))) {
        decks.push_back(render_charge_deck(request, device_charge_axis(1.2), block));
    }
    ASSERT_EQ(decks.size(), 6u);
    for (const auto& deck : decks) {
        EXPECT_NE(deck.find("\n.lib cornerMOSlv.lib mos_ff\n"), std::string::npos);
        EXPECT_EQ(deck.find("mos_tt"), std::string::npos);
    }
}

TEST(DeviceDecks, FolderFreeAndTtSection) {
    const TableRequest request{testing_device::test_geometry(MosType::Nmos), "tt", 25.0, 1.2};
    const std::string current = render_current_deck(request, device_current_axis(1.2));
    const std::string band = render_band_deck(request, device_current_axis(1.2));
    const std::string charge =
        render_charge_deck(request, device_charge_axis(1.2),
                           charge_blocks(device_charge_axis(1.2)).front());
    for (const auto& deck : {current, band, charge}) {
        EXPECT_NE(deck.find("\n.lib cornerMOSlv.lib mos_tt\n"), std::string::npos);
        EXPECT_EQ(deck.find(kit::build_dir().string()), std::string::npos);
        EXPECT_EQ(deck.find("{{"), std::string::npos);
    }
    EXPECT_NE(current.find("write current.raw\n"), std::string::npos);
    EXPECT_NE(band.find("write band.raw\n"), std::string::npos);
    EXPECT_NE(band.find("dc voff -0.0225 0.0225025 0.0025 vg"), std::string::npos);
    EXPECT_NE(charge.find("write charge.raw\n"), std::string::npos);
}

TEST(DeviceDecks, ChargeBlocksCoverTheGrid) {
    const GridAxis axis = device_charge_axis(1.2);
    std::vector<int> seen(static_cast<std::size_t>(axis.count) * axis.count, 0);
    for (const auto& block : charge_blocks(axis)) {
        EXPECT_LE(block.gates * axis.count, 1000);
        for (int g = 0; g < block.gates; ++g) {
            for (int s = 0; s < block.sources; ++s) {
                ++seen[(block.first_gate + g) * axis.count + block.first_source + s];
            }
        }
    }
    for (int count : seen) EXPECT_EQ(count, 1);
}

TEST(DeviceDecks, ProcessMissingFromKitFails) {
    const TableRequest request{testing_device::test_geometry(MosType::Nmos), "nokit", 25.0, 1.2};
    EXPECT_THROW(render_current_deck(request, device_current_axis(1.2)), Error);
    EXPECT_THROW(render_band_deck(request, device_current_axis(1.2)), Error);
    EXPECT_THROW(render_charge_deck(request, device_charge_axis(1.2),
                                    charge_blocks(device_charge_axis(1.2)).front()),
                 Error);
    EXPECT_THROW(table_deck_key("key1", request), Error);
}

TEST(DeviceDecks, DeckKeyFollowsEveryInput) {
    const Geometry nmos = testing_device::test_geometry(MosType::Nmos);
    const std::string tt = table_deck_key("key1", {nmos, "tt", 25.0, 1.2});
    EXPECT_EQ(tt.size(), 16u);
    EXPECT_EQ(table_deck_key("key1", {nmos, "tt", 25.0, 1.2}), tt);
    EXPECT_NE(table_deck_key("key2", {nmos, "tt", 25.0, 1.2}), tt);
    EXPECT_NE(table_deck_key("key1", {nmos, "ff", 25.0, 1.2}), tt);
    EXPECT_NE(table_deck_key("key1", {nmos, "tt", -40.0, 1.2}), tt);
    EXPECT_NE(table_deck_key("key1", {testing_device::test_geometry(MosType::Pmos), "tt", 25.0, 1.2}),
              tt);
    EXPECT_NE(table_deck_key("key1", {nmos, "tt", 25.0, 0.4}), tt);
    EXPECT_EQ(table_deck_key("key1", {nmos, "tt", 25.0, 1.19}), tt);

    const std::string sweep = sweep_key();
    EXPECT_EQ(sweep.size(), 16u);
    EXPECT_EQ(sweep_key(), sweep);
}

TEST(DeviceSweep, InstanceInsideKitSubcircuit) {
    Geometry geometry;
    geometry.type = MosType::Pmos;
    EXPECT_EQ(psp_instance(geometry, "X1"), "n.x1.nsg13_lv_pmos");
}

}  // namespace oa
