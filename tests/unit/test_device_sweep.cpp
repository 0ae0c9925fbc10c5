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

// Channel of the synthetic device, asymmetric away from the diagonal as a
// table must never assume, and its small currents
double synthetic_channel(double vg, double vd, double vs) { return 1e-4 * (vg + 0.5) * (vd - vs); }
double synthetic_leak(double vg) { return 1e-13 * (1.0 + vg); }

// One plane per source level, the drain from the source up
std::vector<RawPlot> current_planes(MosType type) {
    const double sign = type == MosType::Pmos ? -1.0 : 1.0;
    const std::string instance = type == MosType::Pmos ? "nsg13_lv_pmos" : "nsg13_lv_nmos";
    const std::vector<std::string> names = {"v(v-sweep)", "v(d)", "v(g)", "v(s)", "i(vd)",
                                            "i(@n.x1." + instance + "[ids])"};
    std::vector<RawPlot> plots;
    const int n = kAxis.count;
    for (int s = 0; s < n; ++s) {
        const int drains = n - s;
        RawPlot plot = real_plot(names, n * drains);
        for (int g = 0; g < n; ++g) {
            for (int k = 0; k < drains; ++k) {
                const std::size_t row = (g * drains + k) * names.size();
                const double vg = kAxis.at(g), vd = kAxis.at(s + k), vs = kAxis.at(s);
                const double channel = synthetic_channel(vg, vd, vs);
                plot.real[row + 0] = sign * vd;
                plot.real[row + 1] = sign * vd;
                plot.real[row + 2] = sign * vg;
                plot.real[row + 3] = sign * vs;
                plot.real[row + 4] = -sign * (channel + 0.25 * synthetic_leak(vg));
                plot.real[row + 5] = std::abs(channel);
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
    sweep.point_axis = kAxis;
    sweep.ac_axis = kAxis;
    sweep.allocate();
    return sweep;
}

// PSP operating-point values, distinct per name and point
const std::vector<std::string> kPointNames = {"cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg",
                                              "csd", "css", "cgsol", "cgdol", "cjs", "cjd"};

double point_value(int name, double vg, double vd, double vs) {
    return 1e-16 * (name + 1) * (1.0 + 0.1 * vg + 0.2 * vd + 0.3 * vs);
}

// Columns 4 to 7 hold i(vd), i(vg), i(vs) and ids, then the capacitances
std::vector<RawPlot> capacitance_planes(MosType type) {
    const double sign = type == MosType::Pmos ? -1.0 : 1.0;
    const std::string instance = type == MosType::Pmos ? "nsg13_lv_pmos" : "nsg13_lv_nmos";
    std::vector<std::string> names = {"v(v-sweep)", "v(d)", "v(g)", "v(s)", "i(vd)", "i(vg)",
                                      "i(vs)", "i(@n.x1." + instance + "[ids])"};
    for (const auto& name : kPointNames) names.push_back("@n.x1." + instance + "[" + name + "]");
    std::vector<RawPlot> plots;
    const int n = kAxis.count;
    for (int s = 0; s < n; ++s) {
        RawPlot plot = real_plot(names, n * n);
        for (int g = 0; g < n; ++g) {
            for (int d = 0; d < n; ++d) {
                const std::size_t row = (g * n + d) * names.size();
                const double vg = kAxis.at(g), vd = kAxis.at(d), vs = kAxis.at(s);
                plot.real[row + 0] = sign * vd;
                plot.real[row + 1] = sign * vd;
                plot.real[row + 2] = sign * vg;
                plot.real[row + 3] = sign * vs;
                const double channel = synthetic_channel(vg, vd, vs);
                const double leak = synthetic_leak(vg);
                plot.real[row + 4] = -sign * (channel + 0.25 * leak);
                plot.real[row + 5] = -sign * leak;
                plot.real[row + 6] = -sign * (-channel + 0.75 * leak);
                plot.real[row + 7] = std::abs(channel);
                for (std::size_t k = 0; k < kPointNames.size(); ++k) {
                    plot.real[row + 8 + k] = point_value(static_cast<int>(k), vg, vd, vs);
                }
            }
        }
        plots.push_back(plot);
    }
    return plots;
}

// A field cubic in each axis whose eight corners all differ
double cubic_field(double g, double d, double s) {
    return 1.0 + 2.0 * g - 0.5 * g * g + 0.3 * g * g * g - d * d + 0.7 * d * d * d +
           0.1 * s * s * s - 0.4 * s + 0.05 * g * d * s + 0.02 * g * g * d * s * s;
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

TEST(CurrentSweep, MirrorsTheHalfAboveTheDiagonal) {
    for (MosType type : {MosType::Nmos, MosType::Pmos}) {
        SweepData sweep = empty_sweep();
        read_current_sweep(current_planes(type), type, sweep);
        // vg 0, vd 0.05, vs -0.1 and its mirror vd -0.1, vs 0.05
        EXPECT_NEAR(sweep.channel_ratio[SweepData::index(kAxis, 3, 4, 1)], 1e-4 * 0.5, 1e-15);
        EXPECT_NEAR(sweep.channel_ratio[SweepData::index(kAxis, 3, 1, 4)], 1e-4 * 0.5, 1e-15);
        EXPECT_NEAR(sweep.channel_ratio[SweepData::index(kAxis, 4, 0, 2)], 1e-4 * 0.55, 1e-15);
        EXPECT_TRUE(std::isnan(sweep.channel_ratio[SweepData::index(kAxis, 3, 2, 2)]));
        for (double ratio : sweep.channel_ratio) EXPECT_TRUE(std::isnan(ratio) || ratio > 0.0);
    }
}

TEST(CurrentSweep, WrongPlaneOrPointCountFails) {
    auto plots = current_planes(MosType::Nmos);
    plots.pop_back();
    SweepData sweep = empty_sweep();
    EXPECT_THROW(read_current_sweep(plots, MosType::Nmos, sweep), Error);

    // A whole plane where half is swept
    plots = current_planes(MosType::Nmos);
    plots[2].points = kAxis.count * kAxis.count;
    plots[2].real.resize(plots[2].points * plots[2].variables.size());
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
    plots[0].variables[5] = "i(@n.x1.nsg13_lv_pmos[ids])";
    SweepData sweep = empty_sweep();
    EXPECT_THROW(read_current_sweep(plots, MosType::Nmos, sweep), Error);
    plots = current_planes(MosType::Nmos);
    plots[1].variables[4] = "i(vx)";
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
    const std::size_t row = (3 * (kAxis.count - 1) + 3) * 6;   // vg 0, vd 0.05, plane vs -0.1
    for (double channel : {2.09e-9, 1e-6}) {
        auto plots = current_planes(MosType::Nmos);
        plots[1].real[row + 5] = channel;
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
    plots = current_planes(MosType::Nmos);
    plots[1].real[3 * plots[1].variables.size() + 4] = std::nan("");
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
    const auto& entry = sweep.ac_capacitance[SweepData::index(kAxis, 2, 4, 3)];
    EXPECT_NEAR(entry[1 * 3 + 2], 1e-15 * (1 + 2 + 10), 1e-27);   // d charge[d] / d v[s]
    EXPECT_NEAR(entry[0 * 3 + 0], 1e-15, 1e-27);

    plots.pop_back();
    EXPECT_THROW(read_charge_sweep(plots, block, sweep), Error);
    plots.push_back(real_plot(names, 1));
    EXPECT_THROW(read_charge_sweep(plots, block, sweep), Error);
}

// ------------------------------------------------------------------
// Capacitance sweep and merge
// ------------------------------------------------------------------

TEST(CapacitanceSweep, BuildsMatrixAndSwapsBelowTheDiagonal) {
    for (MosType type : {MosType::Nmos, MosType::Pmos}) {
        SweepData sweep = empty_sweep();
        read_capacitance_sweep(capacitance_planes(type), type, sweep);
        auto value = [](const char* name, double vg, double vd, double vs) {
            int k = 0;
            while (kPointNames[k] != name) ++k;
            return point_value(k, vg, vd, vs);
        };

        // vd above vs: gate, drain and source rows as PSP names them
        const double vg = kAxis.at(3), high = kAxis.at(4), low = kAxis.at(1);
        const auto& above = sweep.point_capacitance[SweepData::index(kAxis, 3, 4, 1)];
        auto v = [&](const char* name) { return value(name, vg, high, low); };
        EXPECT_DOUBLE_EQ(above[0], v("cgg") + v("cgsol") + v("cgdol"));
        EXPECT_DOUBLE_EQ(above[1], -(v("cgd") + v("cgdol")));
        EXPECT_DOUBLE_EQ(above[2], -(v("cgs") + v("cgsol")));
        EXPECT_DOUBLE_EQ(above[3], -(v("cdg") + v("cgdol")));
        EXPECT_DOUBLE_EQ(above[4], v("cdd") + v("cgdol") + v("cjd"));
        EXPECT_DOUBLE_EQ(above[5], -v("cds"));
        EXPECT_DOUBLE_EQ(above[6], -(v("csg") + v("cgsol")));
        EXPECT_DOUBLE_EQ(above[7], -v("csd"));
        EXPECT_DOUBLE_EQ(above[8], v("css") + v("cgsol") + v("cjs"));

        // vd below vs: PSP's drain is the source
        const auto& below = sweep.point_capacitance[SweepData::index(kAxis, 3, 1, 4)];
        auto w = [&](const char* name) { return value(name, vg, low, high); };
        EXPECT_DOUBLE_EQ(below[0], w("cgg") + w("cgsol") + w("cgdol"));
        EXPECT_DOUBLE_EQ(below[1], -(w("cgs") + w("cgsol")));
        EXPECT_DOUBLE_EQ(below[2], -(w("cgd") + w("cgdol")));
        EXPECT_DOUBLE_EQ(below[3], -(w("csg") + w("cgsol")));
        EXPECT_DOUBLE_EQ(below[4], w("css") + w("cgsol") + w("cjs"));
        EXPECT_DOUBLE_EQ(below[5], -w("csd"));
        EXPECT_DOUBLE_EQ(below[6], -(w("cdg") + w("cgdol")));
        EXPECT_DOUBLE_EQ(below[7], -w("cds"));
        EXPECT_DOUBLE_EQ(below[8], w("cdd") + w("cgdol") + w("cjd"));
    }
}

// On the diagonal the sign of vd - vs as swept decides, as it does in PSP
TEST(CapacitanceSweep, DiagonalSwapsByTheSweptVoltages) {
    for (MosType type : {MosType::Nmos, MosType::Pmos}) {
        const double sign = type == MosType::Pmos ? -1.0 : 1.0;
        auto plots = capacitance_planes(type);
        const std::size_t width = plots[2].variables.size();
        const std::size_t below = (3 * kAxis.count + 2) * width;   // vg 0, vd = vs = -0.05
        const std::size_t level = (1 * kAxis.count + 2) * width;   // vg -0.1, vd = vs = -0.05
        plots[2].real[below + 1] = plots[2].real[below + 3] - sign * 1.4e-17;
        plots[2].real[level + 1] = plots[2].real[level + 3];
        SweepData sweep = empty_sweep();
        read_capacitance_sweep(plots, type, sweep);

        const auto& swapped = sweep.point_capacitance[SweepData::index(kAxis, 3, 2, 2)];
        const double v = kAxis.at(2);
        EXPECT_DOUBLE_EQ(swapped[4], point_value(8, 0.0, v, v) + point_value(9, 0.0, v, v) +
                                         point_value(11, 0.0, v, v));   // css + cgsol + cjs
        const auto& kept = sweep.point_capacitance[SweepData::index(kAxis, 1, 2, 2)];
        const double g = kAxis.at(1);
        EXPECT_DOUBLE_EQ(kept[4], point_value(4, g, v, v) + point_value(10, g, v, v) +
                                      point_value(12, g, v, v));   // cdd + cgdol + cjd
    }
}

TEST(CapacitanceSweep, SplitsChannelFromRestOnBothSides) {
    for (MosType type : {MosType::Nmos, MosType::Pmos}) {
        SweepData sweep = empty_sweep();
        read_capacitance_sweep(capacitance_planes(type), type, sweep);
        for (std::size_t at : {SweepData::index(kAxis, 3, 4, 1), SweepData::index(kAxis, 3, 1, 4),
                               SweepData::index(kAxis, 3, 2, 2)}) {
            EXPECT_NEAR(sweep.gate_current[at], 1e-13, 1e-25);     // vg 0
            EXPECT_NEAR(sweep.drain_rest[at], 0.25e-13, 1e-20);
            EXPECT_NEAR(sweep.source_rest[at], 0.75e-13, 1e-20);
        }
    }
}

TEST(CapacitanceSweep, ChannelAgainstDrainCurrentFails) {
    auto plots = capacitance_planes(MosType::Nmos);
    for (auto& plot : plots) {
        for (std::size_t point = 0; point < plot.points; ++point) {
            plot.real[point * plot.variables.size() + 4] *= -1.0;
        }
    }
    SweepData sweep = empty_sweep();
    EXPECT_THROW(read_capacitance_sweep(plots, MosType::Nmos, sweep), Error);
}

TEST(CapacitanceSweep, WrongPlaneOrPointCountFails) {
    SweepData sweep = empty_sweep();
    auto plots = capacitance_planes(MosType::Nmos);
    plots.pop_back();
    EXPECT_THROW(read_capacitance_sweep(plots, MosType::Nmos, sweep), Error);
    plots = capacitance_planes(MosType::Nmos);
    plots[2].points -= 1;
    EXPECT_THROW(read_capacitance_sweep(plots, MosType::Nmos, sweep), Error);
}

TEST(CapacitanceSweep, OffGridPointFails) {
    SweepData sweep = empty_sweep();
    auto plots = capacitance_planes(MosType::Nmos);
    plots[1].real[3 * plots[1].variables.size() + 2] += 1e-3;
    EXPECT_THROW(read_capacitance_sweep(plots, MosType::Nmos, sweep), Error);
}

TEST(CapacitanceSweep, MissingVectorFails) {
    SweepData sweep = empty_sweep();
    auto plots = capacitance_planes(MosType::Nmos);
    plots[0].variables[8 + 11] = "@n.x1.nsg13_lv_nmos[cjx]";
    EXPECT_THROW(read_capacitance_sweep(plots, MosType::Nmos, sweep), Error);
    EXPECT_THROW(read_capacitance_sweep(capacitance_planes(MosType::Pmos), MosType::Nmos, sweep), Error);
    plots = capacitance_planes(MosType::Nmos);
    plots[2].variables[6] = "i(vx)";
    EXPECT_THROW(read_capacitance_sweep(plots, MosType::Nmos, sweep), Error);
}

TEST(CapacitanceSweep, NonFiniteValueFails) {
    SweepData sweep = empty_sweep();
    auto plots = capacitance_planes(MosType::Nmos);
    plots[3].real[7 * plots[3].variables.size() + 9] = std::nan("");
    EXPECT_THROW(read_capacitance_sweep(plots, MosType::Nmos, sweep), Error);
    plots = capacitance_planes(MosType::Nmos);
    plots[3].real[7 * plots[3].variables.size() + 5] = std::nan("");
    EXPECT_THROW(read_capacitance_sweep(plots, MosType::Nmos, sweep), Error);
}

TEST(RefineGrid, CubicFieldExactBetweenNodesOnEveryAxis) {
    const int count = 5;
    std::vector<double> coarse;
    for (int g = 0; g < count; ++g) {
        for (int d = 0; d < count; ++d) {
            for (int s = 0; s < count; ++s) coarse.push_back(cubic_field(g, d, s));
        }
    }
    for (int factor : {2, 3}) {
        const std::vector<double> fine = refine_grid(coarse, count, factor);
        const int n = (count - 1) * factor + 1;
        const double h = 1.0 / factor;
        ASSERT_EQ(fine.size(), static_cast<std::size_t>(n) * n * n);
        for (int g = 0; g < n; ++g) {
            for (int d = 0; d < n; ++d) {
                for (int s = 0; s < n; ++s) {
                    EXPECT_NEAR(fine[(g * n + d) * n + s], cubic_field(h * g, h * d, h * s), 1e-11)
                        << factor << ": " << g << " " << d << " " << s;
                }
            }
        }
    }

    // Off the nodes in all three axes, in the first, an inner and the last interval
    const std::vector<double> fine = refine_grid(coarse, count, 3);
    EXPECT_NEAR(fine[(1 * 13 + 5) * 13 + 11], cubic_field(1.0 / 3, 5.0 / 3, 11.0 / 3), 1e-11);
    EXPECT_NE(cubic_field(0, 0, 0), cubic_field(4, 0, 0));
    EXPECT_NE(cubic_field(0, 4, 4), cubic_field(4, 4, 0));
}

TEST(RefineGrid, QuarticFieldIsNotExact) {
    const int count = 5;
    std::vector<double> coarse;
    for (int g = 0; g < count; ++g) {
        for (int d = 0; d < count; ++d) {
            for (int s = 0; s < count; ++s) coarse.push_back(std::pow(d, 4));
        }
    }
    const std::vector<double> fine = refine_grid(coarse, count, 2);
    const int n = 2 * count - 1;
    // Misses of 0.5625 at 1.5 and 0.9375 at 3.5 (last interval)
    EXPECT_NEAR(fine[(0 * n + 3) * n + 0], std::pow(1.5, 4) - 0.5625, 1e-12);
    EXPECT_NEAR(fine[(0 * n + 7) * n + 0], std::pow(3.5, 4) + 0.9375, 1e-12);
}

TEST(RefineGrid, SmallOrWrongSizedGridFails) {
    EXPECT_THROW(refine_grid(std::vector<double>(27, 1.0), 3, 3), Error);
    EXPECT_THROW(refine_grid(std::vector<double>(63, 1.0), 4, 3), Error);
    EXPECT_THROW(refine_grid(std::vector<double>(64, 1.0), 4, 0), Error);
    EXPECT_NO_THROW(refine_grid(std::vector<double>(64, 1.0), 4, 3));
}

// The charge grid of a supply whose charge steps are no multiple of three
// stops short of the operating-point grid
TEST(MergeCapacitance, OperatingPointPlusRefinedCorrection) {
    SweepData sweep;
    sweep.ac_axis = GridAxis{-0.15, 0.15, 5};
    sweep.point_axis = GridAxis{-0.15, 0.05, 13};
    sweep.charge_axis = GridAxis{-0.15, 0.05, 12};
    sweep.current_axis = GridAxis{-0.15, 0.025, 23};
    sweep.allocate();
    auto operating = [](int entry, double g, double d, double s) {
        return 1e-15 * (1 + entry) * (1.0 + std::sin(3 * g) + d * s);
    };
    auto correction = [](int entry, double g, double d, double s) {
        return 1e-17 * (entry - 4) * cubic_field(g, d, s);
    };
    const GridAxis& point = sweep.point_axis;
    for (int g = 0; g < point.count; ++g) {
        for (int d = 0; d < point.count; ++d) {
            for (int s = 0; s < point.count; ++s) {
                auto& entry = sweep.point_capacitance[SweepData::index(point, g, d, s)];
                for (int k = 0; k < 9; ++k) entry[k] = operating(k, point.at(g), point.at(d), point.at(s));
            }
        }
    }
    const GridAxis& ac = sweep.ac_axis;
    for (int g = 0; g < ac.count; ++g) {
        for (int d = 0; d < ac.count; ++d) {
            for (int s = 0; s < ac.count; ++s) {
                auto& entry = sweep.ac_capacitance[SweepData::index(ac, g, d, s)];
                for (int k = 0; k < 9; ++k) {
                    entry[k] = operating(k, ac.at(g), ac.at(d), ac.at(s)) + correction(k, g, d, s);
                }
            }
        }
    }
    merge_capacitance(sweep);
    const GridAxis& charge = sweep.charge_axis;
    for (int g = 0; g < charge.count; ++g) {
        for (int d = 0; d < charge.count; ++d) {
            for (int s = 0; s < charge.count; ++s) {
                const auto& entry = sweep.capacitance[SweepData::index(charge, g, d, s)];
                for (int k = 0; k < 9; ++k) {
                    const double expected = operating(k, charge.at(g), charge.at(d), charge.at(s)) +
                                            correction(k, g / 3.0, d / 3.0, s / 3.0);
                    EXPECT_NEAR(entry[k], expected, 1e-27) << g << " " << d << " " << s << " " << k;
                }
            }
        }
    }
}

TEST(MergeCapacitance, GridsThatDoNotNestFail) {
    SweepData sweep;
    sweep.ac_axis = GridAxis{-0.15, 0.15, 5};
    sweep.point_axis = GridAxis{-0.15, 0.05, 13};
    sweep.charge_axis = GridAxis{-0.15, 0.05, 13};
    sweep.current_axis = GridAxis{-0.15, 0.025, 25};
    sweep.allocate();
    EXPECT_NO_THROW(merge_capacitance(sweep));

    SweepData longer = sweep;
    longer.charge_axis.count = 14;
    longer.allocate();
    EXPECT_THROW(merge_capacitance(longer), Error);

    SweepData shifted = sweep;
    shifted.ac_axis.start = -0.1;
    EXPECT_THROW(merge_capacitance(shifted), Error);

    SweepData missing = sweep;
    missing.ac_capacitance.pop_back();
    EXPECT_THROW(merge_capacitance(missing), Error);
}

// ------------------------------------------------------------------
// Sweep grids
// ------------------------------------------------------------------

TEST(SweepGrids, AcGridTakesEveryThirdChargeNode) {
    EXPECT_EQ(device_ac_axis(1.2).count, 11);
    EXPECT_EQ(device_point_axis(1.2).count, 31);
    EXPECT_NEAR(device_ac_axis(1.2).stop(), 1.35, 1e-12);

    // 0.4 V: 14 charge steps to 0.55 V, so both grids end at 0.60 V
    EXPECT_EQ(device_ac_axis(0.4).count, 6);
    EXPECT_EQ(device_point_axis(0.4).count, 16);
    EXPECT_NEAR(device_ac_axis(0.4).stop(), 0.60, 1e-12);
    EXPECT_NEAR(device_point_axis(0.4).stop(), 0.60, 1e-12);

    // 0.62 V: 19 charge steps to 0.80 V, so both grids end at 0.90 V
    EXPECT_EQ(device_charge_axis(0.62).count, 20);
    EXPECT_EQ(device_ac_axis(0.62).count, 8);
    EXPECT_EQ(device_point_axis(0.62).count, 22);
    EXPECT_NEAR(device_point_axis(0.62).stop(), 0.90, 1e-12);
    EXPECT_EQ(device_ac_axis(0.6).count, 7);
    EXPECT_EQ(device_point_axis(0.6).count, 19);
}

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
                                      render_band_deck(request, device_current_axis(1.2)),
                                      render_capacitance_deck(request, device_point_axis(1.2))};
    for (const auto& block : charge_blocks(device_ac_axis(1.2))) {
        decks.push_back(render_charge_deck(request, device_ac_axis(1.2), block));
    }
    ASSERT_EQ(decks.size(), 5u);   // 11 AC source levels in two blocks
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
        render_charge_deck(request, device_ac_axis(1.2), charge_blocks(device_ac_axis(1.2)).front());
    const std::string capacitance = render_capacitance_deck(request, device_point_axis(1.2));
    for (const auto& deck : {current, band, charge, capacitance}) {
        EXPECT_NE(deck.find("\n.lib cornerMOSlv.lib mos_tt\n"), std::string::npos);
        EXPECT_EQ(deck.find(kit::build_dir().string()), std::string::npos);
        EXPECT_EQ(deck.find("{{"), std::string::npos);
    }
    EXPECT_NE(current.find("write current.raw\n"), std::string::npos);
    EXPECT_NE(band.find("write band.raw\n"), std::string::npos);
    EXPECT_NE(band.find("dc voff -0.0225 0.0225025 0.0025 vg"), std::string::npos);
    EXPECT_NE(charge.find("write charge.raw\n"), std::string::npos);
    EXPECT_NE(capacitance.find("write capacitance.raw\n"), std::string::npos);
    EXPECT_NE(capacitance.find("+ @n.x1.nsg13_lv_nmos[cjs] @n.x1.nsg13_lv_nmos[cjd]\n"),
              std::string::npos);
    EXPECT_NE(capacitance.find("dc vd -0.15 1.35005 0.05 vg -0.15 1.35005 0.05\n"),
              std::string::npos);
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
    EXPECT_THROW(render_capacitance_deck(request, device_point_axis(1.2)), Error);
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
