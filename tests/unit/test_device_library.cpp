// ------------------------------------------------------------------
// test_device_library.cpp  Table cache, rebuilds and threads
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <atomic>
#include <fstream>
#include <thread>

#include "common/error.hpp"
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
                built.push_back(make_table(request.geometry, request.temp_c,
                                           analytic_sweep(small_current_axis(), small_charge_axis())));
            }
            return built;
        };
    }
};

std::filesystem::path fresh_folder(const std::string& name) {
    auto folder = std::filesystem::path(testing::TempDir()) / name;
    std::filesystem::remove_all(folder);
    return folder;
}

}  // namespace

TEST(DeviceLibrary, CachesAndReloads) {
    const auto folder = fresh_folder("library_reload");
    CountingBuilder first;
    {
        DeviceLibrary library(folder, "kit1", first.builder());
        auto table = library.table(test_geometry(MosType::Nmos), 25.0);
        EXPECT_EQ(library.table(test_geometry(MosType::Nmos), 25.0), table);
        EXPECT_EQ(library.built(), 1);
        EXPECT_TRUE(std::filesystem::exists(library.cache_path(test_geometry(MosType::Nmos), 25.0)));
    }
    CountingBuilder second;
    DeviceLibrary again(folder, "kit1", second.builder());
    again.table(test_geometry(MosType::Nmos), 25.0);
    EXPECT_EQ(second.calls.load(), 0);
    EXPECT_EQ(again.built(), 0);

    // Another temperature is another table
    again.table(test_geometry(MosType::Nmos), -40.0);
    EXPECT_EQ(again.built(), 1);
}

TEST(DeviceLibrary, StaleCacheRebuilds) {
    const auto folder = fresh_folder("library_stale");
    CountingBuilder first;
    DeviceLibrary old_kit(folder, "kit1", first.builder());
    old_kit.table(test_geometry(MosType::Pmos), 25.0);

    CountingBuilder second;
    DeviceLibrary new_kit(folder, "kit2", second.builder());
    new_kit.table(test_geometry(MosType::Pmos), 25.0);
    EXPECT_EQ(second.tables.load(), 1);
    EXPECT_EQ(new_kit.built(), 1);

    CountingBuilder third;
    DeviceLibrary reread(folder, "kit2", third.builder());
    reread.table(test_geometry(MosType::Pmos), 25.0);
    EXPECT_EQ(third.calls.load(), 0);
}

TEST(DeviceLibrary, GarbledCacheRebuilds) {
    const auto folder = fresh_folder("library_garbled");
    CountingBuilder builder;
    DeviceLibrary probe(folder, "kit1", builder.builder());
    const auto path = probe.cache_path(test_geometry(MosType::Nmos), 25.0);
    std::filesystem::create_directories(folder);
    std::ofstream(path) << "garbled";
    probe.table(test_geometry(MosType::Nmos), 25.0);
    EXPECT_EQ(builder.tables.load(), 1);
}

TEST(DeviceLibrary, PrepareBuildsMissingOnesInOneBatch) {
    const auto folder = fresh_folder("library_batch");
    CountingBuilder builder;
    DeviceLibrary library(folder, "kit1", builder.builder());
    library.table(test_geometry(MosType::Nmos), 25.0);
    library.prepare({test_geometry(MosType::Nmos), test_geometry(MosType::Pmos),
                     test_geometry(MosType::Pmos)},
                    25.0);
    EXPECT_EQ(builder.calls.load(), 2);
    EXPECT_EQ(builder.tables.load(), 2);
}

TEST(DeviceLibrary, ThreadsShareOneBuild) {
    const auto folder = fresh_folder("library_threads");
    CountingBuilder builder;
    DeviceLibrary library(folder, "kit1", builder.builder());
    std::vector<std::shared_ptr<const DeviceTable>> seen(8);
    std::vector<std::thread> threads;
    for (int k = 0; k < 8; ++k) {
        threads.emplace_back([&, k] {
            seen[k] = library.table(test_geometry(k % 2 ? MosType::Pmos : MosType::Nmos), 25.0);
            seen[k]->evaluate(0.6, 0.1, 0.0, 0.0);
        });
    }
    for (auto& thread : threads) thread.join();
    EXPECT_EQ(builder.tables.load(), 2);
    for (int k = 2; k < 8; ++k) EXPECT_EQ(seen[k], seen[k % 2]);
}

TEST(DeviceLibrary, BuilderFailurePropagates) {
    const auto folder = fresh_folder("library_failure");
    DeviceLibrary library(folder, "kit1",
                          [](const std::vector<TableRequest>&)
                              -> std::vector<std::shared_ptr<DeviceTable>> {
                              throw Error("sweep failed");
                          });
    EXPECT_THROW(library.table(test_geometry(MosType::Nmos), 25.0), Error);
    EXPECT_FALSE(std::filesystem::exists(library.cache_path(test_geometry(MosType::Nmos), 25.0)));
}

TEST(DeviceLibrary, WrongTableFromBuilderFails) {
    const auto folder = fresh_folder("library_wrong");
    DeviceLibrary library(folder, "kit1", [](const std::vector<TableRequest>& requests) {
        std::vector<std::shared_ptr<DeviceTable>> built;
        for (size_t k = 0; k < requests.size(); ++k) {
            built.push_back(make_table(test_geometry(MosType::Pmos), 25.0,
                                       analytic_sweep(small_current_axis(), small_charge_axis())));
        }
        return built;
    });
    EXPECT_THROW(library.table(test_geometry(MosType::Nmos), 25.0), Error);
}

}  // namespace oa
