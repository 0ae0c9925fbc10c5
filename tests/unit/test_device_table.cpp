// ------------------------------------------------------------------
// test_device_table.cpp  Device tables, mirroring and cache files
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <fstream>
#include <iostream>
#include <random>

#include <sys/stat.h>

#include "common/error.hpp"
#include "device/device_sweep.hpp"
#include "device/device_table.hpp"
#include "test_device_fixtures.hpp"

namespace oa {

namespace {

using namespace testing_device;

std::shared_ptr<DeviceTable> analytic_table(MosType type) {
    return make_table(test_geometry(type), "tt", 25.0,
                      analytic_sweep(small_current_axis(), small_charge_axis()));
}

// Off both grids in all three axes, some with |vd - vs| under 50 mV and one
// in the last interval
const std::array<std::array<double, 3>, 5> kPoints = {{{0.113, 0.071, 0.058},
                                                       {0.187, -0.031, 0.006},
                                                       {-0.066, 0.213, -0.121},
                                                       {0.244, 0.238, 0.237},
                                                       {0.021, 0.139, 0.163}}};

}  // namespace

TEST(DeviceTable, ReproducesAnalyticDeviceOffGrid) {
    auto table = analytic_table(MosType::Nmos);
    for (const auto& p : kPoints) {
        const TerminalEval eval = table->evaluate(p[0], p[1], p[2], 0.0);
        const auto current = currents(p[0], p[1], p[2]);
        const auto expected = charge(p[0], p[1], p[2]);
        for (int i = 0; i < 3; ++i) {
            EXPECT_NEAR(eval.current[i], current[i], 1e-9 * std::abs(current[i]) + 1e-20);
            EXPECT_NEAR(eval.charge[i], expected[i], 1e-24);
        }
    }
}

// Analytic slopes of a lookup against central differences, at points given
// in the mirrored frame
void expect_slopes_match(const DeviceTable& table, MosType type,
                         const std::vector<std::array<double, 3>>& points) {
    const double bulk = type == MosType::Pmos ? 1.2 : 0.0;
    const double sign = type == MosType::Pmos ? -1.0 : 1.0;
    const double delta = 1e-6;
    for (const auto& p : points) {
        std::array<double, 3> v = {bulk + sign * p[0], bulk + sign * p[1], bulk + sign * p[2]};
        const TerminalEval eval = table.evaluate(v[0], v[1], v[2], bulk);
        for (int j = 0; j < 3; ++j) {
            auto up = v, down = v;
            up[j] += delta;
            down[j] -= delta;
            const TerminalEval high = table.evaluate(up[0], up[1], up[2], bulk);
            const TerminalEval low = table.evaluate(down[0], down[1], down[2], bulk);
            for (int i = 0; i < 3; ++i) {
                const double current_slope = (high.current[i] - low.current[i]) / (2 * delta);
                const double charge_slope = (high.charge[i] - low.charge[i]) / (2 * delta);
                EXPECT_NEAR(eval.dcurrent[i][j], current_slope, 1e-6 * std::abs(current_slope) + 1e-15)
                    << "at " << p[0] << " " << p[1] << " " << p[2];
                EXPECT_NEAR(eval.dcharge[i][j], charge_slope, 1e-21);
            }
        }
    }
}

TEST(DeviceTable, DerivativesMatchDifferencesOfLookup) {
    for (MosType type : {MosType::Nmos, MosType::Pmos}) {
        expect_slopes_match(*analytic_table(type), type, {kPoints.begin(), kPoints.end()});
    }
}

// Off the band's nodes on all three axes, on both sides of the diagonal,
// in the band's last interval and just past it
const std::array<std::array<double, 3>, 7> kBandPoints = {{{0.113, 0.0592, 0.058},
                                                           {0.187, 0.0023, 0.006},
                                                           {-0.066, -0.1323, -0.121},
                                                           {0.244, 0.2201, 0.237},
                                                           {0.021, 0.1866, 0.163},
                                                           {0.139, 0.0328, 0.0088},
                                                           {0.071, 0.0349, 0.0611}}};

std::shared_ptr<DeviceTable> bent_table(MosType type) {
    return make_table(test_geometry(type), "tt", 25.0,
                      analytic_sweep(small_current_axis(), small_charge_axis(), 1.0));
}

TEST(DeviceTable, BandFollowsBendOffGrid) {
    for (MosType type : {MosType::Nmos, MosType::Pmos}) {
        auto table = bent_table(type);
        const double bulk = type == MosType::Pmos ? 1.2 : 0.0;
        const double sign = type == MosType::Pmos ? -1.0 : 1.0;
        for (const auto& p : kBandPoints) {
            const TerminalEval eval =
                table->evaluate(bulk + sign * p[0], bulk + sign * p[1], bulk + sign * p[2], bulk);
            const auto bent = currents(p[0], p[1], p[2], 1.0);
            const auto straight = currents(p[0], p[1], p[2]);
            for (int i = 1; i < 3; ++i) {
                EXPECT_NEAR(sign * eval.current[i], bent[i], 1e-9 * std::abs(bent[i]) + 1e-20)
                    << "at " << p[0] << " " << p[1] << " " << p[2];
            }
            // The bend must show, or the points test nothing
            if (std::abs(p[1] - p[2]) < 0.0245) {
                EXPECT_GT(std::abs(bent[kDrain] - straight[kDrain]), 1e-5 * std::abs(bent[kDrain]));
            }
        }
    }
}

TEST(DeviceTable, BandSlopesMatchDifferencesAcrossItsEdge) {
    std::vector<std::array<double, 3>> points(kBandPoints.begin(), kBandPoints.end());
    points.push_back({0.113, 0.0580 + 0.025 + 3e-7, 0.058});
    points.push_back({0.113, 0.0580 - 0.025 - 3e-7, 0.058});
    expect_slopes_match(*bent_table(MosType::Pmos), MosType::Pmos, points);
}

TEST(DeviceTable, BandWithoutLogarithmFails) {
    SweepData sweep = analytic_sweep(small_current_axis(), small_charge_axis(), 1.0);
    sweep.band_ratio[SweepData::band_index(sweep.current_axis, 3, 5, 2)] = 0.0;
    EXPECT_THROW(make_table(test_geometry(MosType::Nmos), "tt", 25.0, sweep), Error);
    sweep.band_ratio[SweepData::band_index(sweep.current_axis, 3, 5, 2)] = std::nan("");
    EXPECT_THROW(make_table(test_geometry(MosType::Nmos), "tt", 25.0, sweep), Error);
}

TEST(DeviceTable, PmosIsMirroredAboutItsBulk) {
    auto nmos = analytic_table(MosType::Nmos);
    auto pmos = analytic_table(MosType::Pmos);
    const double bulk = 1.2;
    for (const auto& p : kPoints) {
        const TerminalEval n = nmos->evaluate(p[0], p[1], p[2], 0.0);
        const TerminalEval m = pmos->evaluate(bulk - p[0], bulk - p[1], bulk - p[2], bulk);
        // Rebasing on a 1.2 V bulk rounds the voltages, so agreement is to 1e-9
        auto near = [](double a, double b) { return std::abs(a - b) <= 1e-9 * std::abs(b) + 1e-30; };
        for (int i = 0; i < 3; ++i) {
            EXPECT_TRUE(near(m.current[i], -n.current[i])) << m.current[i] << " " << n.current[i];
            EXPECT_TRUE(near(m.charge[i], -n.charge[i])) << m.charge[i] << " " << n.charge[i];
            for (int j = 0; j < 3; ++j) {
                EXPECT_TRUE(near(m.dcurrent[i][j], n.dcurrent[i][j]));
                EXPECT_TRUE(near(m.dcharge[i][j], n.dcharge[i][j]));
            }
        }
    }
}

TEST(DeviceTable, CountsExcursionsPastLimit) {
    auto table = analytic_table(MosType::Nmos);
    const double top = small_current_axis().stop();
    table->evaluate(0.1, top + 0.05, 0.0, 0.0);
    table->evaluate(0.1, top + 0.099, 0.0, 0.0);
    EXPECT_EQ(table->excursions(), 0u);
    table->evaluate(0.1, top + 0.101, 0.0, 0.0);
    EXPECT_EQ(table->excursions(), 1u);
    table->evaluate(-0.15 - 0.101, 0.0, 0.0, 0.0);
    EXPECT_EQ(table->excursions(), 2u);
    table->clear_excursions();
    EXPECT_EQ(table->excursions(), 0u);
}

TEST(DeviceTable, ChannelWithoutLogarithmFails) {
    SweepData sweep = analytic_sweep(small_current_axis(), small_charge_axis());
    sweep.channel_ratio[SweepData::index(sweep.current_axis, 3, 4, 5)] = 0.0;
    EXPECT_THROW(make_table(test_geometry(MosType::Nmos), "tt", 25.0, sweep), Error);
    sweep.channel_ratio[SweepData::index(sweep.current_axis, 3, 4, 5)] = -1e-9;
    EXPECT_THROW(make_table(test_geometry(MosType::Nmos), "tt", 25.0, sweep), Error);
}

TEST(DeviceTable, ShortSweepFails) {
    SweepData sweep = analytic_sweep(small_current_axis(), small_charge_axis());
    sweep.gate_current.pop_back();
    EXPECT_THROW(make_table(test_geometry(MosType::Nmos), "tt", 25.0, sweep), Error);
    sweep = analytic_sweep(small_current_axis(), small_charge_axis());
    sweep.capacitance.pop_back();
    EXPECT_THROW(make_table(test_geometry(MosType::Nmos), "tt", 25.0, sweep), Error);
    sweep = analytic_sweep(small_current_axis(), small_charge_axis());
    sweep.band_ratio.pop_back();
    EXPECT_THROW(make_table(test_geometry(MosType::Nmos), "tt", 25.0, sweep), Error);
}

TEST(DeviceTable, GridWithoutZeroFails) {
    const GridAxis shifted{-0.14, 0.05, 9};
    EXPECT_THROW(make_table(test_geometry(MosType::Nmos), "tt", 25.0,
                            analytic_sweep(small_current_axis(), shifted)),
                 Error);
}

// Prints the cost of one lookup with gradient on full-size grids, for
// scattered points and for a slow walk as a transient makes; the time is
// reported, not judged
TEST(DeviceTable, LookupCost) {
    auto table = make_table(test_geometry(MosType::Nmos), "tt", 25.0,
                            analytic_sweep(device_current_axis(1.2), device_charge_axis(1.2)));
    std::mt19937 generator(7);
    std::uniform_real_distribution<double> level(0.0, 1.2);
    std::uniform_real_distribution<double> nudge(-0.005, 0.005);
    const int lookups = 200000;

    std::vector<std::array<double, 3>> scattered(lookups), walk(lookups);
    std::array<double, 3> position = {0.6, 0.6, 0.1};
    for (int k = 0; k < lookups; ++k) {
        scattered[k] = {level(generator), level(generator), level(generator)};
        for (auto& v : position) v = std::clamp(v + nudge(generator), 0.0, 1.2);
        walk[k] = position;
    }

    // Best of five passes, because other jobs share the machine
    for (const auto* points : {&scattered, &walk}) {
        double best = 1e9, sink = 0.0;
        for (int pass = 0; pass < 5; ++pass) {
            const auto start = std::chrono::steady_clock::now();
            for (const auto& p : *points) {
                const TerminalEval eval = table->evaluate(p[0], p[1], p[2], 0.0);
                sink += eval.current[kDrain] + eval.dcharge[kGate][kGate];
            }
            best = std::min(best, std::chrono::duration<double>(
                                      std::chrono::steady_clock::now() - start).count());
        }
        std::cout << "device lookup with gradient, " << (points == &walk ? "walk" : "scattered")
                  << ": " << 1e6 * best / lookups << " us\n";
        EXPECT_TRUE(std::isfinite(sink));
    }
}

// ------------------------------------------------------------------
// Cache files
// ------------------------------------------------------------------

TEST(DeviceTableFile, RoundTrip) {
    auto table = analytic_table(MosType::Pmos);
    const auto path = std::filesystem::path(testing::TempDir()) / "round_trip.table";
    write_table(*table, "key1", path);
    auto back = read_table(path, "key1", table->geometry(), "tt", 25.0, kSmallTop);
    EXPECT_EQ(back->process(), "tt");
    const TerminalEval a = table->evaluate(1.1, 1.05, 0.98, 1.2);
    const TerminalEval b = back->evaluate(1.1, 1.05, 0.98, 1.2);
    for (int i = 0; i < 3; ++i) {
        EXPECT_EQ(a.current[i], b.current[i]);
        EXPECT_EQ(a.charge[i], b.charge[i]);
    }
}

TEST(DeviceTableFile, MismatchFails) {
    auto table = analytic_table(MosType::Nmos);
    const auto path = std::filesystem::path(testing::TempDir()) / "mismatch.table";
    write_table(*table, "key1", path);
    EXPECT_THROW(read_table(path, "key2", table->geometry(), "tt", 25.0, kSmallTop), Error);
    EXPECT_THROW(read_table(path, "key1", table->geometry(), "tt", -40.0, kSmallTop), Error);
    EXPECT_THROW(read_table(path, "key1", table->geometry(), "ff", 25.0, kSmallTop), Error);
    EXPECT_THROW(read_table(path, "key1", test_geometry(MosType::Pmos), "tt", 25.0, kSmallTop), Error);
    EXPECT_THROW(read_table(path, "key1", table->geometry(), "tt", 25.0, kSmallTop + 0.05), Error);
}

TEST(DeviceTableFile, PublishedWithModeLessUmask) {
    auto table = analytic_table(MosType::Nmos);
    const auto folder = std::filesystem::path(testing::TempDir()) / "table_mode";
    std::filesystem::remove_all(folder);
    const mode_t saved = ::umask(027);
    write_table(*table, "key1", folder / "mode.table");
    ::umask(saved);
    struct stat status {};
    ASSERT_EQ(::stat((folder / "mode.table").c_str(), &status), 0);
    EXPECT_EQ(status.st_mode & 0777, 0640u);
    int entries = 0;
    for (const auto& entry : std::filesystem::directory_iterator(folder)) {
        ++entries;
        EXPECT_EQ(entry.path().filename(), "mode.table");
    }
    EXPECT_EQ(entries, 1);
}

TEST(DeviceTableFile, GarbledOrShortFileFails) {
    auto table = analytic_table(MosType::Nmos);
    const auto path = std::filesystem::path(testing::TempDir()) / "short.table";
    write_table(*table, "key1", path);
    std::filesystem::resize_file(path, std::filesystem::file_size(path) - 8);
    EXPECT_THROW(read_table(path, "key1", table->geometry(), "tt", 25.0, kSmallTop), Error);

    // A count of 999 nodes per axis must fail on the length, not allocate
    write_table(*table, "key1", path);
    {
        std::fstream file(path, std::ios::in | std::ios::out | std::ios::binary);
        const std::size_t count_offset =
            8 + 4 + 4 + 4 + table->geometry().key().size() + 4 + 2 + 8 + 8 + 8;
        file.seekp(static_cast<std::streamoff>(count_offset));
        const std::int32_t count = 999;
        file.write(reinterpret_cast<const char*>(&count), sizeof count);
    }
    EXPECT_THROW(read_table(path, "key1", table->geometry(), "tt", 25.0, kSmallTop), Error);

    std::ofstream(path, std::ios::trunc) << "not a table";
    EXPECT_THROW(read_table(path, "key1", table->geometry(), "tt", 25.0, kSmallTop), Error);
    EXPECT_THROW(read_table(std::filesystem::path(testing::TempDir()) / "missing.table", "key1",
                            table->geometry(), "tt", 25.0, kSmallTop),
                 Error);
}

TEST(DeviceTableFile, ReasonNamesFile) {
    auto table = analytic_table(MosType::Nmos);
    const auto path = std::filesystem::path(testing::TempDir()) / "reason.table";
    auto reason = [&](const std::string& key) {
        try {
            read_table(path, key, table->geometry(), "tt", 25.0, kSmallTop);
        } catch (const Error& error) {
            return std::string(error.what());
        }
        return std::string("read");
    };
    const std::string prefix = "device table " + path.string() + ": ";

    write_table(*table, "key1", path);
    EXPECT_EQ(reason("key2"), prefix + "deck key differs");
    try {
        read_table(path, "key1", table->geometry(), "tt", 25.0, 0.55);
        ADD_FAILURE() << "a table to 0.25 V was read for a 0.55 V top";
    } catch (const Error& error) {
        EXPECT_EQ(std::string(error.what()),
                  prefix + "voltage range differs (grid ends at 0.25 V, not 0.55 V)");
    }

    // One flipped bit in the last grid value
    {
        std::fstream file(path, std::ios::in | std::ios::out | std::ios::binary);
        file.seekg(-9, std::ios::end);
        char byte = 0;
        file.read(&byte, 1);
        byte ^= 1;
        file.seekp(-9, std::ios::end);
        file.write(&byte, 1);
    }
    EXPECT_EQ(reason("key1"), prefix + "content checksum differs");

    write_table(*table, "key1", path);
    std::ofstream(path, std::ios::app | std::ios::binary) << "x";
    EXPECT_EQ(reason("key1"), prefix + "trailing bytes");

    write_table(*table, "key1", path);
    std::filesystem::resize_file(path, std::filesystem::file_size(path) / 2);
    EXPECT_EQ(reason("key1"), prefix + "file is short");

    // The magic of the previous layout
    write_table(*table, "key1", path);
    {
        std::fstream file(path, std::ios::in | std::ios::out | std::ios::binary);
        file.seekp(7);
        file.put('3');
    }
    EXPECT_EQ(reason("key1"), prefix + "layout version 3, expected 5");
}

}  // namespace oa
