// ------------------------------------------------------------------
// device_table.hpp  Current and charge tables of one transistor
// ------------------------------------------------------------------
#pragma once

#include <array>
#include <atomic>
#include <cstdint>
#include <filesystem>
#include <memory>
#include <string>
#include <vector>

#include "device/device_model.hpp"
#include "device/hermite_grid.hpp"
#include "netlist/netlist.hpp"

namespace oa {

// Fields of a device table, all in the mirrored frame (PMOS voltages taken
// from the bulk downwards, currents and charges negated). The channel sits
// on a fine grid of its own; the small currents and the charges share a
// coarse one whose nodes are every other fine node.
enum ChannelField { kChannelLog = 0, kChannelFields };   // G = ln(ids / (vd - vs))

// Band along vd = vs. PSP's ids / (vd - vs) has a kink on the diagonal and
// bends within about 10 mV of it (0.98% at 0.5 mV, 0.04% at 15 mV for the
// 8.96 um PMOS at 125 C), which the 25 mV channel grid cannot follow. The
// band holds ln G less the channel interpolant over (vg, vs, |vd - vs|),
// one field per sign of vd - vs, so the kink falls on the band's first node.
enum BandField { kBandAbove = 0, kBandBelow, kBandFields };   // vd above or below vs

constexpr double kBandStep    = 0.0025;   // V
constexpr int    kBandNodes   = 11;       // |vd - vs| from 0 to 25 mV
constexpr int    kBandOffsets = 2 * kBandNodes - 3;   // swept vd - vs, -22.5 mV to 22.5 mV
inline GridAxis band_width_axis() { return GridAxis{0.0, kBandStep, kBandNodes}; }

enum TerminalField {
    kGateCurrent = 0,
    kDrainRest,          // drain terminal current less the channel current
    kSourceRest,         // source terminal current plus the channel current
    kGateCharge,
    kDrainCharge,
    kSourceCharge,
    kTerminalFields
};

// Swept operating points on cubic grids over (vg, vd, vs) against the bulk,
// indexed (g * count + d) * count + s. The channel sits on current_axis,
// the small currents and the capacitances on charge_axis. capacitance[n][i * 3 + j] is
// d charge[i] / d v[j] with i, j in gate, drain, source order. It is merged
// from point_capacitance, the PSP operating-point values on point_axis, and
// ac_capacitance, the AC decks on ac_axis. band_ratio
// holds ids / (vd - vs) at vd = vs + (k - kBandNodes + 2) * kBandStep on
// the current axis in vg and vs, indexed band_index(axis, g, s, k); its
// middle entry, vd = vs, is not used.
struct SweepData {
    GridAxis current_axis;
    GridAxis charge_axis;
    GridAxis point_axis;
    GridAxis ac_axis;
    std::vector<double> channel_ratio;
    std::vector<double> band_ratio;
    std::vector<double> gate_current;
    std::vector<double> drain_rest;
    std::vector<double> source_rest;
    std::vector<std::array<double, 9>> capacitance;
    std::vector<std::array<double, 9>> point_capacitance;
    std::vector<std::array<double, 9>> ac_capacitance;

    static std::size_t points(const GridAxis& axis) {
        return static_cast<std::size_t>(axis.count) * axis.count * axis.count;
    }
    static std::size_t index(const GridAxis& axis, int g, int d, int s) {
        return (static_cast<std::size_t>(g) * axis.count + d) * axis.count + s;
    }
    static std::size_t band_points(const GridAxis& axis) {
        return static_cast<std::size_t>(axis.count) * axis.count * kBandOffsets;
    }
    static std::size_t band_index(const GridAxis& axis, int g, int s, int k) {
        return (static_cast<std::size_t>(g) * axis.count + s) * kBandOffsets + k;
    }
    static double band_offset(int k) { return (k - (kBandNodes - 2)) * kBandStep; }
    void allocate();
};

class DeviceTable : public DeviceModel {
public:
    static constexpr double kExcursionLimit = 0.1;    // V beyond the grid
    static constexpr double kTopTolerance   = 1e-9;   // V, grid end against a requested top

    DeviceTable(const Geometry& geometry, std::string process, double temp_c,
                HermiteGrid channel, HermiteGrid terminals, HermiteGrid band);

    TerminalEval evaluate(double vg, double vd, double vs, double vb) const override;

    const Geometry& geometry() const { return geometry_; }
    const std::string& process() const { return process_; }
    double temperature() const { return temp_c_; }
    double top() const { return channel_.axes()[0].stop(); }   // V, end of the grids
    const HermiteGrid& channel() const { return channel_; }
    const HermiteGrid& terminals() const { return terminals_; }
    const HermiteGrid& band() const { return band_; }

    // Lookups that left the grid by more than kExcursionLimit
    std::uint64_t excursions() const { return excursions_.load(); }
    void clear_excursions() const { excursions_ = 0; }

private:
    Geometry geometry_;
    std::string process_;
    double temp_c_;
    HermiteGrid channel_;
    HermiteGrid terminals_;
    HermiteGrid band_;
    mutable std::atomic<std::uint64_t> excursions_{0};
};

// Builds the Hermite fields from a sweep. Charges are integrated from the
// capacitances along the grid axes, with zero charge at zero bias.
std::shared_ptr<DeviceTable> make_table(const Geometry& geometry, const std::string& process,
                                        double temp_c, const SweepData& sweep);

// Binary cache files, ending in an FNV-1a 64 checksum of every byte before
// it. A file is written under a temporary name in its folder and renamed into
// place, so a reader never sees half a table.
void write_table(const DeviceTable& table, const std::string& deck_key,
                 const std::filesystem::path& path);

// A file that is short, garbled or has trailing bytes, whose checksum or deck
// key differs, or that holds another geometry, process, temperature or grid
// top, is an error whose text starts "device table PATH: " and gives the
// reason.
std::shared_ptr<DeviceTable> read_table(const std::filesystem::path& path,
                                        const std::string& deck_key, const Geometry& geometry,
                                        const std::string& process, double temp_c, double top);

}  // namespace oa
