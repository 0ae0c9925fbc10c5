// ------------------------------------------------------------------
// test_common.cpp  Limits files, ngspice values and workers
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include "test_paths.hpp"

#include <sys/resource.h>

#include <unistd.h>

#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>

#include "common/corners.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/spice_run.hpp"
#include "common/workers.hpp"

namespace oa {

TEST(Limits, ReadsLockedCiFile) {
    LibraryPlan plan = read_limits("signoff/ci.limits.toml");
    ASSERT_EQ(plan.corners.size(), 2u);
    EXPECT_EQ(plan.corners[0].name, "tt_1p20V_25C");
    EXPECT_DOUBLE_EQ(plan.corners[1].vdd, 0.4);
    EXPECT_DOUBLE_EQ(plan.corners[1].temp, -40.0);
    EXPECT_EQ(plan.cells.size(), 8u);
    EXPECT_EQ(find_corner(plan, "tt_0p40V_m40C").name, "tt_0p40V_m40C");
    EXPECT_THROW(find_corner(plan, "nokit_corner"), Error);
}

TEST(Limits, MissingFileFails) {
    EXPECT_THROW(read_limits("signoff/no_such.limits.toml"), Error);
}

TEST(Limits, GarbledFileFails) {
    std::string path = scratch_path("garbled.limits.toml");
    std::ofstream(path) << "[[corner]]\nname = \"x\"\nvdd = \n";
    EXPECT_THROW(read_limits(path), Error);
}

TEST(Limits, CornerWithoutSupplyFails) {
    std::string path = scratch_path("nosupply.limits.toml");
    std::ofstream(path) << "kit = \"ihp-sg13g2\"\n[[corner]]\nname = \"x\"\nprocess = \"tt\"\n"
                           "temp = 25\n[library]\ncells = [\"a\"]\n";
    EXPECT_THROW(read_limits(path), Error);
}

TEST(Limits, UnsupportedKitFailsNamingKeyValueAndKits) {
    std::string path = scratch_path("nokit.limits.toml");
    std::ofstream(path) << "kit = \"nokit\"\n[[corner]]\nname = \"x\"\nprocess = \"tt\"\n"
                           "vdd = 1.2\ntemp = 25\n[library]\ncells = [\"a\"]\n";
    try {
        read_limits(path);
        FAIL() << "a limits file for nokit was read";
    } catch (const Error& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("kit = \"nokit\""), std::string::npos) << message;
        EXPECT_NE(message.find("ihp-sg13g2"), std::string::npos) << message;
    }
}

TEST(Limits, MissingKitFails) {
    std::string path = scratch_path("nokitkey.limits.toml");
    std::ofstream(path) << "[[corner]]\nname = \"x\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 25\n"
                           "[library]\ncells = [\"a\"]\n";
    EXPECT_THROW(read_limits(path), Error);
}

// ------------------------------------------------------------------
// Corner names
// ------------------------------------------------------------------

namespace {

// Limits file of one corner, read back; the error message if it is refused
std::string corner_message(const std::string& name, const std::string& process, const std::string& vdd,
                           const std::string& temp) {
    const std::string path = scratch_path("corner.limits.toml");
    std::ofstream(path) << "kit = \"ihp-sg13g2\"\n[[corner]]\nname = \"" << name << "\"\nprocess = \"" << process
                        << "\"\nvdd = " << vdd << "\ntemp = " << temp << "\n[library]\ncells = [\"a\"]\n";
    try {
        read_limits(path);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST(CornerName, FromProcessSupplyAndTemperature) {
    EXPECT_EQ(corner_name("tt", 1.2, 25), "tt_1p20V_25C");
    EXPECT_EQ(corner_name("tt", 0.4, -40), "tt_0p40V_m40C");
    EXPECT_EQ(corner_name("tt", 0.8, 125), "tt_0p80V_125C");
    EXPECT_EQ(corner_name("ff", 1.2, 25), "ff_1p20V_25C");
    EXPECT_EQ(corner_name("tt", 0.05, 0), "tt_0p05V_0C");
    EXPECT_EQ(corner_name("tt", 0.0, -0.0), "tt_0p00V_0C");
    EXPECT_THROW(corner_name("tt", 0.405, 25), Error);
    EXPECT_THROW(corner_name("tt", 1.2, 25.5), Error);
    EXPECT_THROW(corner_name("tt", std::nan(""), 25), Error);
}

TEST(CornerName, EveryLimitsFileOfTheTreePasses) {
    const LibraryPlan release = read_limits("signoff/operandarcs.limits.toml");
    EXPECT_EQ(release.corners.size(), 12u);
    for (const char* path : {"signoff/operandarcs.limits.toml", "signoff/ci.limits.toml",
                             "tests/cases/ff.limits.toml", "tests/cases/release/operandarcs.limits.toml"}) {
        for (const auto& corner : read_limits(path).corners) {
            EXPECT_EQ(corner.name, corner_name(corner.process, corner.vdd, corner.temp)) << path;
        }
    }
    EXPECT_EQ(corner_message("tt_0p40V_m40C", "tt", "0.4", "-40"), "");
    EXPECT_EQ(corner_message("tt_0p40V_m40C", "tt", "0.40", "-40.0"), "");
}

TEST(CornerName, SupplyOtherThanTheNameFailsNamingBoth) {
    const std::string message = corner_message("tt_0p40V_m40C", "tt", "0.3", "-40");
    EXPECT_NE(message.find("corner.limits.toml: corner tt_0p40V_m40C disagrees with vdd = 0.3;"), std::string::npos)
        << message;
    EXPECT_NE(message.find("tt_0p30V_m40C"), std::string::npos) << message;
    EXPECT_EQ(message.find("temp"), std::string::npos) << message;

    EXPECT_NE(corner_message("tt_0p40V_m40C", "tt", "0.41", "-40").find("vdd = 0.41"), std::string::npos);
    EXPECT_NE(corner_message("tt_0p4V_m40C", "tt", "0.4", "-40").find("tt_0p40V_m40C"), std::string::npos);
    EXPECT_NE(corner_message("tt_0p40V_m40C", "tt", "0.405", "-40").find("vdd = 0.405 is not in hundredths"),
              std::string::npos);
}

TEST(CornerName, TemperatureOtherThanTheNameFailsNamingBoth) {
    const std::string message = corner_message("tt_0p40V_m40C", "tt", "0.4", "40");
    EXPECT_NE(message.find("corner tt_0p40V_m40C disagrees with temp = 40;"), std::string::npos) << message;
    EXPECT_NE(message.find("tt_0p40V_40C"), std::string::npos) << message;

    EXPECT_NE(corner_message("tt_0p40V_40C", "tt", "0.4", "-40").find("tt_0p40V_m40C"), std::string::npos);
    EXPECT_NE(corner_message("tt_0p40V_m40C", "tt", "0.3", "25").find("vdd = 0.3 and temp = 25"),
              std::string::npos);
    EXPECT_NE(corner_message("tt_0p40V_m40C", "tt", "0.4", "-40.5").find("temp = -40.5 is not in whole degrees"),
              std::string::npos);
}

TEST(CornerName, ProcessOtherThanTheNameFails) {
    const std::string message = corner_message("tt_1p20V_25C", "ff", "1.2", "25");
    EXPECT_NE(message.find("disagrees with process = \"ff\";"), std::string::npos) << message;
    EXPECT_NE(message.find("ff_1p20V_25C"), std::string::npos) << message;
}

TEST(CornerName, GarbledOrEmptyNameFails) {
    for (const char* name : {"tt_low", "", "tt0p40Vm40C", "tt_0p40V_m40C_"}) {
        const std::string message = corner_message(name, "tt", "0.4", "-40");
        EXPECT_NE(message.find("the name must be tt_0p40V_m40C"), std::string::npos) << message;
    }
    EXPECT_NE(corner_message("tt_low", "tt", "0.4", "-40")
                  .find("disagrees with process = \"tt\", vdd = 0.4 and temp = -40"),
              std::string::npos);
}

TEST(KitRunRoot, OneFolderPerProcessNamedByItsId) {
    const std::filesystem::path root = kit::run_root();
    EXPECT_EQ(kit::run_root(), root);
    EXPECT_TRUE(std::filesystem::is_directory(root));
    EXPECT_EQ(root.parent_path(), kit::build_dir() / "runs");
    EXPECT_EQ(root.filename().string().rfind(std::to_string(::getpid()) + "-", 0), 0u) << root;

    // The build folder cannot move once a run folder is in use
    EXPECT_THROW(kit::set_build_dir(kit::build_dir()), Error);
}

TEST(Workers, CommandLineCountServesEveryCheck) {
    set_worker_count(3);
    EXPECT_EQ(worker_count(), 3);
    set_worker_count(5);
    EXPECT_EQ(worker_count(), 5);
    EXPECT_THROW(set_worker_count(0), Error);
    EXPECT_EQ(worker_count(), 5);
}

TEST(Workers, CountFromTextIsStrict) {
    EXPECT_EQ(parse_worker_count("3", "OPERANDARCS_WORKERS"), 3);
    EXPECT_EQ(parse_worker_count("1", "OPERANDARCS_WORKERS"), 1);
    for (const char* bad : {"abc", "", "0", "-2", "4x", "2.5", "4097", " 4", "+4", "99999999999999999999"}) {
        try {
            parse_worker_count(bad, "OPERANDARCS_WORKERS");
            FAIL() << "worker count '" << bad << "' was taken";
        } catch (const Error& error) {
            const std::string message = error.what();
            EXPECT_NE(message.find(std::string("OPERANDARCS_WORKERS=") + bad), std::string::npos)
                << message;
        }
    }
}

TEST(Workers, RunsEveryJobOnce) {
    std::vector<std::atomic<int>> seen(100);
    run_jobs(100, 4, [&](std::size_t index, int) { seen[index]++; });
    for (auto& count : seen) EXPECT_EQ(count.load(), 1);
}

TEST(Workers, RethrowsFailure) {
    EXPECT_THROW(run_jobs(10, 3, [](std::size_t index, int) {
                     if (index == 7) throw Error("job 7");
                 }),
                 Error);
}

}  // namespace oa

namespace oa {

TEST(SpiceValue, ReadsPrintedValue) {
    SpiceResult result{"tdelay = 1.25e-10 targ= 2e-10\n", "run"};
    EXPECT_DOUBLE_EQ(spice_value(result, "tdelay"), 1.25e-10);
}

TEST(SpiceValue, GarbledNumberFails) {
    SpiceResult result{"tdelay = 1.2.3\n", "run"};
    EXPECT_THROW(spice_value(result, "tdelay"), Error);
}

TEST(SpiceValue, MissingOrFailedMeasureFails) {
    SpiceResult missing{"other = 1\n", "run"};
    EXPECT_THROW(spice_value(missing, "tdelay"), Error);
    SpiceResult failed{"tdelay = 1e-10\nmeasure tdelay failed!\n", "run"};
    EXPECT_THROW(spice_value(failed, "tdelay"), Error);
}

// ------------------------------------------------------------------
// ngspice runs
// ------------------------------------------------------------------

namespace {

// About 0.5 s of one core: 100000 time points of a two-stage RC ladder
const char kWorkDeck[] =
    "* work.sp  Transient of an RC ladder\n"
    "r1 in 1 1k\nc1 1 0 1p\nr2 1 2 1k\nc2 2 0 1p\n"
    "vin in 0 sin(0 1 10meg)\n"
    ".tran 10p 1u\n"
    ".control\nrun\nprint mean(v(2))\n.endc\n.end\n";

double children_cpu_seconds() {
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return usage.ru_utime.tv_sec + 1e-6 * usage.ru_utime.tv_usec + usage.ru_stime.tv_sec +
           1e-6 * usage.ru_stime.tv_usec;
}

}  // namespace

// The figure must match what the process's own child accounting saw, and one
// thread cannot use more CPU than wall time.
TEST(SpiceRun, CpuSecondsOfOneRun) {
    const double children_before = children_cpu_seconds();
    const auto start = std::chrono::steady_clock::now();
    SpiceResult result = run_ngspice(scratch_folder("common", "work"), "work.sp", kWorkDeck);
    const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    const double children = children_cpu_seconds() - children_before;
    std::cout << "ngspice run: " << result.cpu_seconds << " CPU s, " << wall << " s wall\n";
    EXPECT_GT(result.cpu_seconds, 0.05);
    EXPECT_LE(result.cpu_seconds, wall + 0.05);
    EXPECT_NEAR(result.cpu_seconds, children, 0.002);
    EXPECT_NE(result.output.find("mean(v(2)) = "), std::string::npos);
}

TEST(SpiceRun, MissingNgspiceFails) {
    const char* saved = std::getenv("PATH");
    const std::string previous = saved ? saved : "";
    const auto empty = scratch_folder("common", "empty_path");
    std::filesystem::create_directories(empty);
    setenv("PATH", empty.c_str(), 1);
    std::string message;
    try {
        run_ngspice(scratch_folder("common", "no_ngspice"), "work.sp", kWorkDeck);
    } catch (const Error& error) {
        message = error.what();
    }
    setenv("PATH", previous.c_str(), 1);
    EXPECT_NE(message.find("ngspice was not found on PATH"), std::string::npos) << message;
}

TEST(SpiceRun, VersionNamesNgspice) {
    EXPECT_NE(ngspice_version().find("ngspice"), std::string::npos);
    EXPECT_EQ(&ngspice_version(), &ngspice_version());
}

}  // namespace oa
