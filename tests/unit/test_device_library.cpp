// ------------------------------------------------------------------
// test_device_library.cpp  Table cache, rebuilds and threads
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <atomic>
#include <fstream>
#include <set>
#include <sstream>
#include <thread>

#include "common/error.hpp"
#include "common/progress.hpp"
#include "device/device_library.hpp"
#include "test_device_fixtures.hpp"

namespace oa {

namespace {

using namespace testing_device;

struct CountingBuilder {
    std::atomic<int> calls{0};
    std::atomic<int> tables{0};

    TableBuilder builder() {
        return [this](const std::vector<TableRequest>& requests) {
            ++calls;
            std::vector<std::shared_ptr<DeviceTable>> built;
            for (const auto& request : requests) {
                ++tables;
                built.push_back(make_table(request.geometry, request.process, request.temp_c,
                                           analytic_sweep(device_current_axis(request.vdd),
                                                          device_charge_axis(request.vdd))));
            }
            return built;
        };
    }
};

// Progress lines of one test, captured until it ends
struct CapturedProgress {
    std::ostringstream text;
    CapturedProgress() { set_progress_stream(&text); }
    ~CapturedProgress() { set_progress_stream(nullptr); }
};

std::filesystem::path fresh_folder(const std::string& name) {
    auto folder = std::filesystem::path(testing::TempDir()) / name;
    std::filesystem::remove_all(folder);
    return folder;
}

std::string file_bytes(const std::filesystem::path& path) {
    std::ifstream in(path, std::ios::binary);
    std::ostringstream bytes;
    bytes << in.rdbuf();
    return bytes.str();
}

void write_bytes(const std::filesystem::path& path, const std::string& bytes) {
    std::ofstream(path, std::ios::binary | std::ios::trunc) << bytes;
}

// Names in a folder, temporary files included
std::set<std::string> folder_names(const std::filesystem::path& folder) {
    std::set<std::string> names;
    for (const auto& entry : std::filesystem::directory_iterator(folder)) {
        names.insert(entry.path().filename().string());
    }
    return names;
}

}  // namespace

TEST(DeviceLibrary, CachesAndReloads) {
    const auto folder = fresh_folder("library_reload");
    CountingBuilder first;
    {
        DeviceLibrary library(folder, "key1", first.builder());
        auto table = library.table(test_geometry(MosType::Nmos), "tt", 25.0, kSmallVdd);
        EXPECT_EQ(library.table(test_geometry(MosType::Nmos), "tt", 25.0, kSmallVdd), table);
        EXPECT_EQ(library.built(), 1);
        EXPECT_TRUE(std::filesystem::exists(
            library.cache_path(test_geometry(MosType::Nmos), "tt", 25.0, kSmallVdd)));
    }
    CountingBuilder second;
    DeviceLibrary again(folder, "key1", second.builder());
    again.table(test_geometry(MosType::Nmos), "tt", 25.0, kSmallVdd);
    EXPECT_EQ(second.calls.load(), 0);
    EXPECT_EQ(again.built(), 0);

    // Another temperature or process is another table
    again.table(test_geometry(MosType::Nmos), "tt", -40.0, kSmallVdd);
    EXPECT_EQ(again.built(), 1);
    auto fast = again.table(test_geometry(MosType::Nmos), "ff", 25.0, kSmallVdd);
    EXPECT_EQ(again.built(), 2);
    EXPECT_EQ(fast->process(), "ff");
}

TEST(DeviceLibrary, CacheNameCarriesProcessTemperatureAndRange) {
    CountingBuilder builder;
    DeviceLibrary library(fresh_folder("library_names"), "key1", builder.builder());
    const std::string geometry = test_geometry(MosType::Nmos).key();
    EXPECT_EQ(library.cache_path(test_geometry(MosType::Nmos), "tt", 25.0, 1.2).filename(),
              geometry + "_tt_t25_v1p35.table");
    EXPECT_EQ(library.cache_path(test_geometry(MosType::Nmos), "ff", -40.0, 0.4).filename(),
              geometry + "_ff_tm40_v0p55.table");
    EXPECT_EQ(library.cache_path(test_geometry(MosType::Nmos), "tt", -40.0, 0.62).filename(),
              geometry + "_tt_tm40_v0p80.table");
    EXPECT_THROW(library.cache_path(test_geometry(MosType::Nmos), "tt", 25.0, 2.5), Error);
}

// A table of one range never serves a request of another, from memory or
// from a cache file, and supplies that share a top share its table
TEST(DeviceLibrary, OtherRangeIsAnotherTable) {
    const auto folder = fresh_folder("library_range");
    const Geometry nmos = test_geometry(MosType::Nmos);
    CountingBuilder builder;
    DeviceLibrary library(folder, "key1", builder.builder());
    auto low = library.table(nmos, "tt", 25.0, kSmallVdd);
    auto higher = library.table(nmos, "tt", 25.0, 0.2);
    EXPECT_EQ(builder.tables.load(), 2);
    EXPECT_NE(low, higher);
    EXPECT_NEAR(low->top(), kSmallTop, 1e-12);
    EXPECT_NEAR(higher->top(), 0.35, 1e-12);
    EXPECT_EQ(library.table(nmos, "tt", 25.0, 0.09), low);
    EXPECT_EQ(builder.tables.load(), 2);

    // A file of the low range put in the place of the higher one
    const auto higher_path = library.cache_path(nmos, "tt", 25.0, 0.2);
    std::filesystem::copy_file(library.cache_path(nmos, "tt", 25.0, kSmallVdd), higher_path,
                               std::filesystem::copy_options::overwrite_existing);
    CapturedProgress progress;
    CountingBuilder second;
    DeviceLibrary again(folder, "key1", second.builder());
    again.table(nmos, "tt", 25.0, kSmallVdd);
    EXPECT_EQ(second.tables.load(), 0);
    auto rebuilt = again.table(nmos, "tt", 25.0, 0.2);
    EXPECT_EQ(second.tables.load(), 1);
    EXPECT_NEAR(rebuilt->top(), 0.35, 1e-12);
    EXPECT_EQ(progress.text.str(), "device table " + higher_path.string() +
                                       ": voltage range differs (grid ends at 0.25 V, not 0.35 V)"
                                       "; sweeping it again\n");
}

// The builder sees the supply, so it sweeps the grids of that supply
TEST(DeviceLibrary, RequestCarriesTheSupply) {
    const auto folder = fresh_folder("library_request");
    std::vector<double> supplies;
    CountingBuilder inner;
    TableBuilder counting = inner.builder();
    DeviceLibrary library(folder, "key1", [&](const std::vector<TableRequest>& requests) {
        for (const auto& request : requests) supplies.push_back(request.vdd);
        return counting(requests);
    });
    library.prepare({test_geometry(MosType::Nmos), test_geometry(MosType::Pmos)}, "tt", -40.0, 0.2);
    EXPECT_EQ(supplies, std::vector<double>({0.2, 0.2}));
}

TEST(DeviceLibrary, ProcessMissingFromKitFails) {
    const auto folder = fresh_folder("library_nokit");
    CountingBuilder builder;
    DeviceLibrary library(folder, "key1", builder.builder());
    EXPECT_THROW(library.prepare({test_geometry(MosType::Nmos)}, "nokit", 25.0, kSmallVdd), Error);
    EXPECT_THROW(library.table(test_geometry(MosType::Nmos), "nokit", 25.0, kSmallVdd), Error);
    EXPECT_EQ(builder.calls.load(), 0);
    EXPECT_FALSE(std::filesystem::exists(folder));
}

TEST(DeviceLibrary, ChangedDeckKeyIsReportedAndRebuilt) {
    const auto folder = fresh_folder("library_stale");
    CountingBuilder first;
    DeviceLibrary old_key(folder, "key1", first.builder());
    old_key.table(test_geometry(MosType::Pmos), "tt", 25.0, kSmallVdd);
    const auto path = old_key.cache_path(test_geometry(MosType::Pmos), "tt", 25.0, kSmallVdd);

    CapturedProgress progress;
    CountingBuilder second;
    DeviceLibrary new_key(folder, "key2", second.builder());
    new_key.table(test_geometry(MosType::Pmos), "tt", 25.0, kSmallVdd);
    EXPECT_EQ(second.tables.load(), 1);
    EXPECT_EQ(new_key.built(), 1);
    EXPECT_EQ(progress.text.str(),
              "device table " + path.string() + ": deck key differs; sweeping it again\n");

    CountingBuilder third;
    DeviceLibrary reread(folder, "key2", third.builder());
    reread.table(test_geometry(MosType::Pmos), "tt", 25.0, kSmallVdd);
    EXPECT_EQ(third.calls.load(), 0);
}

// Every damaged file must be named on a progress line and swept again, and
// the file written in its place must read back.
TEST(DeviceLibrary, DamagedFilesAreReportedAndRebuilt) {
    const auto folder = fresh_folder("library_damaged");
    const Geometry geometry = test_geometry(MosType::Nmos);
    std::string intact;
    std::filesystem::path path;
    {
        CountingBuilder builder;
        DeviceLibrary library(folder, "key1", builder.builder());
        library.table(geometry, "tt", 25.0, kSmallVdd);
        path = library.cache_path(geometry, "tt", 25.0, kSmallVdd);
        intact = file_bytes(path);
    }
    const std::size_t size = intact.size();
    const std::size_t header = 8 + 4 + 4 + 4 + geometry.key().size() + 4 + 2 + 8;
    ASSERT_GT(size, header + 64);

    // Eight bytes inverted at offsets in the header, the grids and the trailer
    std::vector<std::string> damaged;
    for (std::size_t offset : {std::size_t{0}, std::size_t{6}, std::size_t{12}, std::size_t{20},
                               header - 8, header, header + 20, size / 3, size / 2,
                               size - 16, size - 8}) {
        std::string bytes = intact;
        for (std::size_t k = offset; k < offset + 8; ++k) bytes[k] = static_cast<char>(~bytes[k]);
        damaged.push_back(bytes);
    }

    // Cut to several lengths
    for (std::size_t length : {std::size_t{0}, std::size_t{5}, header / 2, header, size / 2,
                               size - 9, size - 8, size - 1}) {
        damaged.push_back(intact.substr(0, length));
    }
    damaged.push_back(intact + std::string(8, '\0'));

    for (std::size_t k = 0; k < damaged.size(); ++k) {
        SCOPED_TRACE("damaged file " + std::to_string(k) + " of " + std::to_string(size) +
                     " bytes cut or changed to " + std::to_string(damaged[k].size()));
        write_bytes(path, damaged[k]);
        CapturedProgress progress;
        CountingBuilder builder;
        DeviceLibrary library(folder, "key1", builder.builder());
        library.table(geometry, "tt", 25.0, kSmallVdd);
        EXPECT_EQ(builder.tables.load(), 1);
        const std::string text = progress.text.str();
        EXPECT_EQ(text.rfind("device table " + path.string() + ": ", 0), 0u) << text;
        EXPECT_NE(text.find("; sweeping it again\n"), std::string::npos) << text;
        EXPECT_EQ(std::count(text.begin(), text.end(), '\n'), 1) << text;
        EXPECT_EQ(file_bytes(path), intact);
    }
}

TEST(DeviceLibrary, GarbledCacheRebuilds) {
    const auto folder = fresh_folder("library_garbled");
    CountingBuilder builder;
    DeviceLibrary probe(folder, "key1", builder.builder());
    const auto path = probe.cache_path(test_geometry(MosType::Nmos), "tt", 25.0, kSmallVdd);
    std::filesystem::create_directories(folder);
    std::ofstream(path) << "garbled";
    CapturedProgress progress;
    probe.table(test_geometry(MosType::Nmos), "tt", 25.0, kSmallVdd);
    EXPECT_EQ(builder.tables.load(), 1);
    EXPECT_NE(progress.text.str().find(path.string()), std::string::npos);
}

TEST(DeviceLibrary, PrepareBuildsMissingOnesInOneBatch) {
    const auto folder = fresh_folder("library_batch");
    CountingBuilder builder;
    DeviceLibrary library(folder, "key1", builder.builder());
    library.table(test_geometry(MosType::Nmos), "tt", 25.0, kSmallVdd);
    library.prepare({test_geometry(MosType::Nmos), test_geometry(MosType::Pmos),
                     test_geometry(MosType::Pmos)},
                    "tt", 25.0, kSmallVdd);
    EXPECT_EQ(builder.calls.load(), 2);
    EXPECT_EQ(builder.tables.load(), 2);
}

TEST(DeviceLibrary, ThreadsShareOneBuild) {
    const auto folder = fresh_folder("library_threads");
    CountingBuilder builder;
    DeviceLibrary library(folder, "key1", builder.builder());
    std::vector<std::shared_ptr<const DeviceTable>> seen(8);
    std::vector<std::thread> threads;
    for (int k = 0; k < 8; ++k) {
        threads.emplace_back([&, k] {
            seen[k] = library.table(test_geometry(k % 2 ? MosType::Pmos : MosType::Nmos), "tt", 25.0,
                                    kSmallVdd);
            seen[k]->evaluate(0.6, 0.1, 0.0, 0.0);
        });
    }
    for (auto& thread : threads) thread.join();
    EXPECT_EQ(builder.tables.load(), 2);
    for (int k = 2; k < 8; ++k) EXPECT_EQ(seen[k], seen[k % 2]);
}

// Two libraries on one folder build the same tables at once. Each builder
// waits until the other has started, so both publish the same files.
TEST(DeviceLibrary, TwoLibrariesPublishTheSameTables) {
    const auto folder = fresh_folder("library_publish");
    const std::vector<Geometry> geometries = {test_geometry(MosType::Nmos),
                                              test_geometry(MosType::Pmos)};
    std::atomic<int> entered{0};
    CountingBuilder counting[2];
    auto waiting_builder = [&](int k) {
        TableBuilder inner = counting[k].builder();
        return [&entered, inner](const std::vector<TableRequest>& requests) {
            ++entered;
            while (entered.load() < 2) std::this_thread::yield();
            return inner(requests);
        };
    };
    DeviceLibrary first(folder, "key1", waiting_builder(0));
    DeviceLibrary second(folder, "key1", waiting_builder(1));

    std::exception_ptr failure[2];
    std::thread threads[2];
    DeviceLibrary* libraries[2] = {&first, &second};
    for (int k = 0; k < 2; ++k) {
        threads[k] = std::thread([&, k] {
            try {
                libraries[k]->prepare(geometries, "tt", 25.0, kSmallVdd);
            } catch (...) {
                failure[k] = std::current_exception();
            }
        });
    }
    for (auto& thread : threads) thread.join();
    for (const auto& error : failure) EXPECT_FALSE(error);
    EXPECT_EQ(first.built(), 2);
    EXPECT_EQ(second.built(), 2);

    std::set<std::string> expected;
    for (const auto& geometry : geometries) {
        expected.insert(first.cache_path(geometry, "tt", 25.0, kSmallVdd).filename().string());
    }
    EXPECT_EQ(folder_names(folder), expected);

    CountingBuilder unused;
    DeviceLibrary reader(folder, "key1", unused.builder());
    reader.prepare(geometries, "tt", 25.0, kSmallVdd);
    EXPECT_EQ(unused.calls.load(), 0);
}

TEST(DeviceLibrary, BuilderFailurePropagates) {
    const auto folder = fresh_folder("library_failure");
    DeviceLibrary library(folder, "key1",
                          [](const std::vector<TableRequest>&)
                              -> std::vector<std::shared_ptr<DeviceTable>> {
                              throw Error("sweep failed");
                          });
    EXPECT_THROW(library.table(test_geometry(MosType::Nmos), "tt", 25.0, kSmallVdd), Error);
    EXPECT_FALSE(std::filesystem::exists(
        library.cache_path(test_geometry(MosType::Nmos), "tt", 25.0, kSmallVdd)));
}

TEST(DeviceLibrary, WrongTableFromBuilderFails) {
    const auto folder = fresh_folder("library_wrong");
    auto returning = [](const Geometry& geometry, const std::string& process) {
        return [geometry, process](const std::vector<TableRequest>& requests) {
            std::vector<std::shared_ptr<DeviceTable>> built;
            for (size_t k = 0; k < requests.size(); ++k) {
                built.push_back(make_table(geometry, process, 25.0,
                                           analytic_sweep(small_current_axis(), small_charge_axis())));
            }
            return built;
        };
    };
    DeviceLibrary wrong_geometry(folder, "key1", returning(test_geometry(MosType::Pmos), "tt"));
    EXPECT_THROW(wrong_geometry.table(test_geometry(MosType::Nmos), "tt", 25.0, kSmallVdd), Error);
    DeviceLibrary wrong_process(folder, "key1", returning(test_geometry(MosType::Nmos), "ff"));
    EXPECT_THROW(wrong_process.table(test_geometry(MosType::Nmos), "tt", 25.0, kSmallVdd), Error);
    DeviceLibrary wrong_range(folder, "key1", returning(test_geometry(MosType::Nmos), "tt"));
    EXPECT_THROW(wrong_range.table(test_geometry(MosType::Nmos), "tt", 25.0, 0.2), Error);
}

}  // namespace oa
