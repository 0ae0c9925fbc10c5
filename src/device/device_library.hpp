// ------------------------------------------------------------------
// device_library.hpp  Cached device tables by geometry and temperature
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <memory>
#include <mutex>
#include <string>
#include <vector>

#include "device/device_sweep.hpp"
#include "device/device_table.hpp"

namespace oa {

using TableBuilder = std::function<std::vector<std::shared_ptr<DeviceTable>>(
    const std::vector<TableRequest>& requests)>;

// Tables are looked up in memory, then in the cache folder, and built when
// missing or stale. Every member may be called from several threads at once.
class DeviceLibrary {
public:
    // build/device, the kit hash and ngspice sweeps on worker_count() workers
    DeviceLibrary();
    DeviceLibrary(std::filesystem::path cache_folder, std::string hash, TableBuilder builder);

    std::shared_ptr<const DeviceTable> table(const Geometry& geometry, double temp_c);

    // Builds every missing table of a set in one parallel batch
    void prepare(const std::vector<Geometry>& geometries, double temp_c);

    std::filesystem::path cache_path(const Geometry& geometry, double temp_c) const;
    const std::string& hash() const { return hash_; }
    int built() const;   // tables built since construction

private:
    std::shared_ptr<const DeviceTable> find(const std::string& key) const;
    static std::string entry_key(const Geometry& geometry, double temp_c);

    std::filesystem::path cache_folder_;
    std::string hash_;
    TableBuilder builder_;

    mutable std::mutex tables_mutex_;
    std::map<std::string, std::shared_ptr<const DeviceTable>> tables_;
    int built_ = 0;
    std::mutex build_mutex_;   // one batch at a time, because batches share run folders
};

}  // namespace oa
