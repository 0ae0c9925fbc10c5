// ------------------------------------------------------------------
// device_library.cpp  Cached device tables by geometry and temperature
// ------------------------------------------------------------------
#include "device/device_library.hpp"

#include <cstdio>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/workers.hpp"

namespace oa {

namespace {

std::string temperature_text(double temp_c) {
    char text[32];
    std::snprintf(text, sizeof text, "%g", temp_c);
    std::string result = text;
    if (!result.empty() && result[0] == '-') result[0] = 'm';
    return result;
}

}  // namespace

DeviceLibrary::DeviceLibrary()
    : DeviceLibrary(kit::build_dir() / "device", device_model_hash(),
                    [](const std::vector<TableRequest>& requests) {
                        return sweep_tables(requests, worker_count());
                    }) {}

DeviceLibrary::DeviceLibrary(std::filesystem::path cache_folder, std::string hash,
                             TableBuilder builder)
    : cache_folder_(std::move(cache_folder)), hash_(std::move(hash)), builder_(std::move(builder)) {
    if (hash_.empty()) throw Error("device library needs a kit hash");
}

std::string DeviceLibrary::entry_key(const Geometry& geometry, double temp_c) {
    return geometry.key() + "_t" + temperature_text(temp_c);
}

std::filesystem::path DeviceLibrary::cache_path(const Geometry& geometry, double temp_c) const {
    return cache_folder_ / (entry_key(geometry, temp_c) + ".table");
}

int DeviceLibrary::built() const {
    std::lock_guard<std::mutex> lock(tables_mutex_);
    return built_;
}

std::shared_ptr<const DeviceTable> DeviceLibrary::find(const std::string& key) const {
    std::lock_guard<std::mutex> lock(tables_mutex_);
    auto found = tables_.find(key);
    return found == tables_.end() ? nullptr : found->second;
}

std::shared_ptr<const DeviceTable> DeviceLibrary::table(const Geometry& geometry, double temp_c) {
    if (auto ready = find(entry_key(geometry, temp_c))) return ready;
    prepare({geometry}, temp_c);
    auto ready = find(entry_key(geometry, temp_c));
    if (!ready) throw Error("device table " + entry_key(geometry, temp_c) + " was not built");
    return ready;
}

void DeviceLibrary::prepare(const std::vector<Geometry>& geometries, double temp_c) {
    std::lock_guard<std::mutex> build_lock(build_mutex_);

    // Memory, then cache files; a stale or unreadable file is rebuilt
    std::vector<TableRequest> missing;
    for (const auto& geometry : geometries) {
        const std::string key = entry_key(geometry, temp_c);
        if (find(key)) continue;
        bool duplicate = false;
        for (const auto& request : missing) duplicate |= request.geometry == geometry;
        if (duplicate) continue;

        const auto path = cache_path(geometry, temp_c);
        if (std::filesystem::exists(path)) {
            try {
                auto cached = read_table(path, hash_, geometry, temp_c);
                std::lock_guard<std::mutex> lock(tables_mutex_);
                tables_[key] = cached;
                continue;
            } catch (const Error&) {
                std::filesystem::remove(path);
            }
        }
        missing.push_back({geometry, temp_c});
    }
    if (missing.empty()) return;

    auto fresh = builder_(missing);
    if (fresh.size() != missing.size()) throw Error("device table builder returned the wrong count");
    for (std::size_t k = 0; k < missing.size(); ++k) {
        if (!fresh[k] || !(fresh[k]->geometry() == missing[k].geometry) ||
            fresh[k]->temperature() != temp_c) {
            throw Error("device table builder returned the wrong table for " +
                        missing[k].geometry.key());
        }
        write_table(*fresh[k], hash_, cache_path(missing[k].geometry, temp_c));
        std::lock_guard<std::mutex> lock(tables_mutex_);
        tables_[entry_key(missing[k].geometry, temp_c)] = fresh[k];
        ++built_;
    }
}

}  // namespace oa
