// ------------------------------------------------------------------
// device_library.cpp  Cached device tables by geometry and corner
// ------------------------------------------------------------------
#include "device/device_library.hpp"

#include <cmath>
#include <cstdio>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/progress.hpp"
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
    : DeviceLibrary(
          kit::build_dir() / "device",
          [key = sweep_key()](const TableRequest& request) { return table_deck_key(key, request); },
          [](const std::vector<TableRequest>& requests) {
              return sweep_tables(requests, worker_count());
          }) {}

DeviceLibrary::DeviceLibrary(std::filesystem::path cache_folder, DeckKey deck_key,
                             TableBuilder builder)
    : cache_folder_(std::move(cache_folder)), deck_key_(std::move(deck_key)),
      builder_(std::move(builder)) {
    if (!deck_key_ || !builder_) throw Error("device library needs a deck key and a builder");
}

DeviceLibrary::DeviceLibrary(std::filesystem::path cache_folder, const std::string& deck_key,
                             TableBuilder builder)
    : DeviceLibrary(std::move(cache_folder),
                    [deck_key](const TableRequest&) { return deck_key; }, std::move(builder)) {
    if (deck_key.empty()) throw Error("device library needs a deck key");
}

std::string DeviceLibrary::entry_key(const Geometry& geometry, const std::string& process,
                                     double temp_c, double vdd) {
    return geometry.key() + "_" + process + "_t" + temperature_text(temp_c) + "_" +
           range_text(sweep_top(vdd));
}

std::filesystem::path DeviceLibrary::cache_path(const Geometry& geometry,
                                                const std::string& process, double temp_c,
                                                double vdd) const {
    return cache_folder_ / (entry_key(geometry, process, temp_c, vdd) + ".table");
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

std::shared_ptr<const DeviceTable> DeviceLibrary::table(const Geometry& geometry,
                                                        const std::string& process,
                                                        double temp_c, double vdd) {
    const std::string key = entry_key(geometry, process, temp_c, vdd);
    if (auto ready = find(key)) return ready;
    prepare({geometry}, process, temp_c, vdd);
    auto ready = find(key);
    if (!ready) throw Error("device table " + key + " was not built");
    return ready;
}

void DeviceLibrary::prepare(const std::vector<Geometry>& geometries, const std::string& process,
                            double temp_c, double vdd) {
    kit::mos_section(process);
    const double top = sweep_top(vdd);
    std::lock_guard<std::mutex> build_lock(build_mutex_);

    // Memory, then cache files
    std::vector<TableRequest> missing;
    std::vector<std::string> missing_keys;
    for (const auto& geometry : geometries) {
        const std::string key = entry_key(geometry, process, temp_c, vdd);
        if (find(key)) continue;
        bool duplicate = false;
        for (const auto& request : missing) duplicate |= request.geometry == geometry;
        if (duplicate) continue;

        const TableRequest request{geometry, process, temp_c, vdd};
        const std::string deck_key = deck_key_(request);
        const auto path = cache_path(geometry, process, temp_c, vdd);
        if (std::filesystem::exists(path)) {
            try {
                auto cached = read_table(path, deck_key, geometry, process, temp_c, top);
                std::lock_guard<std::mutex> lock(tables_mutex_);
                tables_[key] = cached;
                continue;
            } catch (const Error& error) {
                progress(std::string(error.what()) + "; sweeping it again");
            }
        }
        missing.push_back(request);
        missing_keys.push_back(deck_key);
    }
    if (missing.empty()) return;

    auto fresh = builder_(missing);
    if (fresh.size() != missing.size()) throw Error("device table builder returned the wrong count");
    for (std::size_t k = 0; k < missing.size(); ++k) {
        const TableRequest& request = missing[k];
        if (!fresh[k] || !(fresh[k]->geometry() == request.geometry) ||
            fresh[k]->process() != request.process || fresh[k]->temperature() != request.temp_c ||
            std::abs(fresh[k]->top() - top) > DeviceTable::kTopTolerance) {
            throw Error("device table builder returned the wrong table for " +
                        entry_key(request.geometry, request.process, request.temp_c, vdd));
        }
        write_table(*fresh[k], missing_keys[k], cache_path(request.geometry, process, temp_c, vdd));
        std::lock_guard<std::mutex> lock(tables_mutex_);
        tables_[entry_key(request.geometry, process, temp_c, vdd)] = fresh[k];
        ++built_;
    }
}

}  // namespace oa
