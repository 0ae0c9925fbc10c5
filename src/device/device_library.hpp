// ------------------------------------------------------------------
// device_library.hpp  Cached device tables by geometry and corner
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

// Deck key that a table file must carry to be used
using DeckKey = std::function<std::string(const TableRequest& request)>;

// Tables are keyed by geometry, process, temperature and the top of the
// sweep grids, which follows the supply (sweep_top). Supplies with the same
// top share a table. Tables are looked up in memory, then in the cache
// folder, and built when missing. A cache file that cannot be used is named
// on a progress line and swept again. Every member may be called from
// several threads at once.
class DeviceLibrary {
public:
    // build/device, deck keys over sweep_key() and ngspice sweeps on
    // worker_count() workers
    DeviceLibrary();
    DeviceLibrary(std::filesystem::path cache_folder, DeckKey deck_key, TableBuilder builder);

    // One deck key for every table
    DeviceLibrary(std::filesystem::path cache_folder, const std::string& deck_key,
                  TableBuilder builder);

    std::shared_ptr<const DeviceTable> table(const Geometry& geometry, const std::string& process,
                                             double temp_c, double vdd);

    // Builds every missing table of a set in one parallel batch. A process
    // whose section cornerMOSlv.lib lacks, or a supply without a sweep top,
    // is an error.
    void prepare(const std::vector<Geometry>& geometries, const std::string& process,
                 double temp_c, double vdd);

    // <geometry>_<process>_t<temperature>_v<top>.table, a minus sign written
    // as m and the point of the top as p (..._tt_tm40_v0p55.table)
    std::filesystem::path cache_path(const Geometry& geometry, const std::string& process,
                                     double temp_c, double vdd) const;
    int built() const;   // tables built since construction

private:
    std::shared_ptr<const DeviceTable> find(const std::string& key) const;
    static std::string entry_key(const Geometry& geometry, const std::string& process,
                                 double temp_c, double vdd);

    std::filesystem::path cache_folder_;
    DeckKey deck_key_;
    TableBuilder builder_;

    mutable std::mutex tables_mutex_;
    std::map<std::string, std::shared_ptr<const DeviceTable>> tables_;
    int built_ = 0;
    std::mutex build_mutex_;   // one batch at a time
};

}  // namespace oa
