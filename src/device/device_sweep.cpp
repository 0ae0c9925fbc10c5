// ------------------------------------------------------------------
// device_sweep.cpp  ngspice sweeps that fill device tables
// ------------------------------------------------------------------
#include "device/device_sweep.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <limits>
#include <map>
#include <mutex>
#include <sstream>
#include <unordered_map>

#include "common/checksum.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/progress.hpp"
#include "common/spice_run.hpp"
#include "common/workers.hpp"
#include "deck/deck.hpp"

namespace oa {

namespace {

// Channel current above which the drain current must follow its sign (A)
constexpr double kSignCheckCurrent = 1e-7;

// ngspice holds about 0.5 MB per PSP instance (500 MB for 961 devices), so a
// charge deck stays near 1000 devices
constexpr int    kChargeDevices = 1000;
constexpr int    kChargeSources = 8;      // source levels per charge deck
constexpr double kGridTolerance = 1e-6;   // V, sweep point against its grid node
constexpr double kStepTolerance = 1e-6;   // steps, so a supply on a node keeps that node

const char kCurrentRaw[]     = "current.raw";
const char kBandRaw[]        = "band.raw";
const char kChargeRaw[]      = "charge.raw";
const char kCapacitanceRaw[] = "capacitance.raw";

// Operating-point values of the PSP instance, as the capacitance deck saves them
const char* const kPointNames[] = {"cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg",
                                   "csd", "css", "cgsol", "cgdol", "cjs", "cjd"};
constexpr int kPointValues = sizeof kPointNames / sizeof kPointNames[0];

double type_sign(MosType type) { return type == MosType::Pmos ? -1.0 : 1.0; }

std::string file_bytes(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("cannot read " + path.string() + " for the sweep key");
    std::stringstream bytes;
    bytes << in.rdbuf();
    return bytes.str();
}

std::unordered_map<std::string, std::size_t> vector_index(const RawPlot& plot) {
    std::unordered_map<std::string, std::size_t> index;
    for (std::size_t k = 0; k < plot.variables.size(); ++k) {
        std::string name = plot.variables[k];
        for (auto& character : name) character = static_cast<char>(std::tolower(character));
        index[name] = k;
    }
    return index;
}

std::size_t find_vector(const std::unordered_map<std::string, std::size_t>& index,
                        const RawPlot& plot, const std::string& name) {
    auto found = index.find(name);
    if (found == index.end()) throw Error("raw plot '" + plot.name + "' has no vector " + name);
    return found->second;
}

double run_current_sweep(const TableRequest& request, const fs::path& folder, SweepData& sweep) {
    const fs::path raw = folder / kCurrentRaw;
    fs::remove(raw);
    const SpiceResult result =
        run_ngspice(folder, "current.sp", render_current_deck(request, sweep.current_axis));
    read_current_sweep(read_raw(raw), request.geometry.type, sweep);
    return result.cpu_seconds;
}

double run_band_sweep(const TableRequest& request, const fs::path& folder, SweepData& sweep) {
    const fs::path raw = folder / kBandRaw;
    fs::remove(raw);
    const SpiceResult result =
        run_ngspice(folder, "band.sp", render_band_deck(request, sweep.current_axis));
    read_band_sweep(read_raw(raw), request.geometry.type, sweep);
    return result.cpu_seconds;
}

double run_charge_sweep(const TableRequest& request, const ChargeBlock& block,
                        const fs::path& folder, SweepData& sweep) {
    const fs::path raw = folder / kChargeRaw;
    fs::remove(raw);
    const SpiceResult result =
        run_ngspice(folder, "charge.sp", render_charge_deck(request, sweep.ac_axis, block));
    read_charge_sweep(read_raw(raw), block, sweep);
    return result.cpu_seconds;
}

double run_capacitance_sweep(const TableRequest& request, const fs::path& folder, SweepData& sweep) {
    const fs::path raw = folder / kCapacitanceRaw;
    fs::remove(raw);
    const SpiceResult result = run_ngspice(folder, "capacitance.sp",
                                           render_capacitance_deck(request, sweep.point_axis));
    read_capacitance_sweep(read_raw(raw), request.geometry.type, sweep);
    return result.cpu_seconds;
}

std::string number_text(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

}  // namespace

// ------------------------------------------------------------------
// Public entry points
// ------------------------------------------------------------------

double sweep_top(double vdd) {
    char text[160];
    if (!(vdd > 0.0) || !std::isfinite(vdd)) {
        std::snprintf(text, sizeof text, "vdd %g V is not a supply", vdd);
        throw Error(text);
    }

    const double reach = (vdd + kSweepMargin - kSweepStart) / kChargeStep;
    const double top = kSweepStart + std::ceil(reach - kStepTolerance) * kChargeStep;
    if (top > kSweepCeiling + kGridTolerance) {
        std::snprintf(text, sizeof text,
                      "vdd %g V is above the device tables, which end at %g V at most and must "
                      "reach %g V above the supply",
                      vdd, kSweepCeiling, kSweepMargin);
        throw Error(text);
    }
    return top;
}

GridAxis device_current_axis(double vdd) {
    const int steps = static_cast<int>(std::lround((sweep_top(vdd) - kSweepStart) / kCurrentStep));
    return GridAxis{kSweepStart, kCurrentStep, steps + 1};
}

GridAxis device_charge_axis(double vdd) {
    const int steps = static_cast<int>(std::lround((sweep_top(vdd) - kSweepStart) / kChargeStep));
    return GridAxis{kSweepStart, kChargeStep, steps + 1};
}

GridAxis device_ac_axis(double vdd) {
    const int charge_steps = device_charge_axis(vdd).count - 1;
    return GridAxis{kSweepStart, kAcRatio * kChargeStep, (charge_steps + kAcRatio - 1) / kAcRatio + 1};
}

GridAxis device_point_axis(double vdd) {
    return GridAxis{kSweepStart, kChargeStep, kAcRatio * (device_ac_axis(vdd).count - 1) + 1};
}

std::string range_text(double top) {
    char text[32];
    std::snprintf(text, sizeof text, "v%.2f", top);
    std::string result = text;
    for (auto& character : result) {
        if (character == '.') character = 'p';
    }
    return result;
}

// ------------------------------------------------------------------
// Current sweep deck
// ------------------------------------------------------------------

namespace {

// Keys of a DC sweep deck: the device, and source and gate levels on the axis
std::map<std::string, std::string> dc_deck_values(const TableRequest& request, const GridAxis& axis,
                                                  const char* raw) {
    const double sign = type_sign(request.geometry.type);
    std::string instance = psp_instance(request.geometry, "x1");
    instance = instance.substr(instance.rfind('.') + 1);
    return {{"section", kit::mos_section(request.process)},
            {"temp", spice_number(request.temp_c)},
            {"model", request.geometry.model()},
            {"geometry", request.geometry.spice_parameters()},
            {"instance", instance},
            {"count", std::to_string(axis.count)},
            {"start", spice_number(sign * axis.start)},
            {"stop", spice_number(sign * (axis.stop() + 1e-3 * axis.step))},
            {"step", spice_number(sign * axis.step)},
            {"raw", raw}};
}

}  // namespace

std::string render_current_deck(const TableRequest& request, const GridAxis& axis) {
    return render_template(spice_template("device_sweep.sp"), dc_deck_values(request, axis, kCurrentRaw));
}

std::string render_capacitance_deck(const TableRequest& request, const GridAxis& axis) {
    return render_template(spice_template("device_capacitance.sp"),
                           dc_deck_values(request, axis, kCapacitanceRaw));
}

std::string render_band_deck(const TableRequest& request, const GridAxis& axis) {
    const double sign = type_sign(request.geometry.type);
    auto values = dc_deck_values(request, axis, kBandRaw);
    values["offset_start"] = spice_number(sign * SweepData::band_offset(0));
    values["offset_stop"] = spice_number(sign * (SweepData::band_offset(kBandOffsets - 1) + 1e-3 * kBandStep));
    values["offset_step"] = spice_number(sign * kBandStep);
    return render_template(spice_template("device_band.sp"), values);
}

// ------------------------------------------------------------------
// Charge deck
// ------------------------------------------------------------------
// The PSP operating-point values split the channel charge between drain and
// source differently from what AC and transient runs see (cdg 0.285 fF
// against 0.385 fF from AC for the 1.48 um NMOS at vg 0.9 V, vd 0.6 V,
// vs 0.1 V). The difference is smooth, zero at vd = vs and in subthreshold,
// so AC decks on every third charge node correct the operating-point sweep.

std::vector<ChargeBlock> charge_blocks(const GridAxis& axis) {
    const int n = axis.count;
    const int gates_per_block = std::max(1, std::min(n, kChargeDevices / n));
    std::vector<ChargeBlock> blocks;
    for (int gate = 0; gate < n; gate += gates_per_block) {
        for (int source = 0; source < n; source += kChargeSources) {
            blocks.push_back({gate, std::min(gates_per_block, n - gate), source,
                              std::min(kChargeSources, n - source)});
        }
    }
    return blocks;
}

std::string render_charge_deck(const TableRequest& request, const GridAxis& axis,
                               const ChargeBlock& block) {
    const int n = axis.count;
    const double sign = type_sign(request.geometry.type);

    std::ostringstream drivers, devices, analyses;
    for (int row = 0; row < block.gates; ++row) {
        drivers << "vg" << row << " g" << row << " 0 dc "
                << spice_number(sign * axis.at(block.first_gate + row)) << " ac 0\n";
    }
    for (int column = 0; column < n; ++column) {
        drivers << "vd" << column << " d" << column << " 0 dc "
                << spice_number(sign * axis.at(column)) << " ac 0\n";
    }
    for (int row = 0; row < block.gates; ++row) {
        for (int column = 0; column < n; ++column) {
            const int k = row * n + column;
            devices << "vmg" << k << " g" << row << " mg" << k << " 0\n"
                    << "vmd" << k << " d" << column << " md" << k << " 0\n"
                    << "vms" << k << " s ms" << k << " 0\n"
                    << "x" << k << " md" << k << " mg" << k << " ms" << k << " 0 "
                    << request.geometry.model() << " " << request.geometry.spice_parameters()
                    << "\n";
        }
    }

    const std::string frequency = spice_number(kChargeFrequency);
    auto excite = [&](const std::vector<std::string>& sources) {
        for (const auto& source : sources) analyses << "alter " << source << " ac = 1\n";
        analyses << "ac lin 1 " << frequency << " " << frequency << "\n"
                 << "write " << kChargeRaw << "\n"
                 << "destroy all\n";
        for (const auto& source : sources) analyses << "alter " << source << " ac = 0\n";
    };
    std::vector<std::string> gate_sources, drain_sources;
    for (int row = 0; row < block.gates; ++row) gate_sources.push_back("vg" + std::to_string(row));
    for (int column = 0; column < n; ++column) drain_sources.push_back("vd" + std::to_string(column));
    for (int level = 0; level < block.sources; ++level) {
        analyses << "alter vs dc = "
                 << spice_number(sign * axis.at(block.first_source + level)) << "\n";
        excite(gate_sources);
        excite(drain_sources);
        excite({"vs"});
    }

    return render_template(spice_template("device_charge.sp"),
                           {{"section", kit::mos_section(request.process)},
                            {"temp", spice_number(request.temp_c)},
                            {"drivers", drivers.str()},
                            {"devices", devices.str()},
                            {"analyses", analyses.str()}});
}

// ------------------------------------------------------------------
// Keys
// ------------------------------------------------------------------

std::string sweep_key() {
    const fs::path models = kit::ngspice_models();
    const fs::path osdi = kit::root() / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi";
    std::uint64_t hash = kFnvOffset;
    for (const fs::path& path : {models / "cornerMOSlv.lib", models / "sg13g2_moslv_mod.lib",
                                 models / "sg13g2_moslv_parm.lib", osdi, kit::spiceinit()}) {
        const std::string bytes = file_bytes(path);
        hash = fnv1a(hash, path.filename().string() + " " + std::to_string(bytes.size()) + "\n");
        hash = fnv1a(hash, bytes);
    }
    hash = fnv1a(hash, ngspice_version() + "\n");
    hash = fnv1a(hash, std::string("table sources ") + OPERANDARCS_TABLE_SOURCES + "\n");
    return hex_text(hash);
}

std::string table_deck_key(const std::string& sweep_key, const TableRequest& request) {
    std::uint64_t hash = fnv1a(kFnvOffset, sweep_key + "\n");
    auto add = [&hash](const std::string& deck) {
        hash = fnv1a(hash, "deck " + std::to_string(deck.size()) + "\n");
        hash = fnv1a(hash, deck);
    };
    add(render_current_deck(request, device_current_axis(request.vdd)));
    add(render_band_deck(request, device_current_axis(request.vdd)));
    add(render_capacitance_deck(request, device_point_axis(request.vdd)));
    const GridAxis ac_axis = device_ac_axis(request.vdd);
    for (const auto& block : charge_blocks(ac_axis)) {
        add(render_charge_deck(request, ac_axis, block));
    }
    return hex_text(hash);
}

// ------------------------------------------------------------------
// Readers
// ------------------------------------------------------------------

std::string psp_instance(const Geometry& geometry, const std::string& subcircuit) {
    std::string name = "n." + subcircuit + ".n" + geometry.model();
    for (auto& character : name) character = static_cast<char>(std::tolower(character));
    return name;
}

namespace {

// Vectors of one sweep plane, after its kind and size are checked
struct PlaneVectors {
    std::size_t gate = 0, drain = 0, source = 0, channel = 0;
};

void check_plane_count(const std::vector<RawPlot>& plots, const char* kind, int count) {
    if (plots.size() != static_cast<std::size_t>(count)) {
        throw Error(std::string(kind) + " sweep has " + std::to_string(plots.size()) +
                    " source levels, expected " + std::to_string(count));
    }
}

std::string instance_name(MosType type) {
    return type == MosType::Pmos ? "nsg13_lv_pmos" : "nsg13_lv_nmos";
}

PlaneVectors node_vectors(const RawPlot& plot, const char* kind, int plane, std::size_t expected) {
    if (plot.is_complex || plot.points != expected) {
        throw Error(std::string(kind) + " sweep plane " + std::to_string(plane) + " has " +
                    std::to_string(plot.points) + " points, expected " + std::to_string(expected));
    }
    const auto index = vector_index(plot);
    PlaneVectors vectors;
    vectors.gate = find_vector(index, plot, "v(g)");
    vectors.drain = find_vector(index, plot, "v(d)");
    vectors.source = find_vector(index, plot, "v(s)");
    return vectors;
}

PlaneVectors plane_vectors(const RawPlot& plot, const char* kind, int plane, std::size_t expected,
                           MosType type) {
    PlaneVectors vectors = node_vectors(plot, kind, plane, expected);
    vectors.channel =
        find_vector(vector_index(plot), plot, "i(@n.x1." + instance_name(type) + "[ids])");
    return vectors;
}

// Node voltages of a point, in the mirrored frame, against the grid bias
void check_on_grid(const RawPlot& plot, const PlaneVectors& vectors, std::size_t point, double sign,
                   const double (&bias)[3], const char* kind, int plane) {
    const double seen[3] = {sign * plot.value(point, vectors.gate), sign * plot.value(point, vectors.drain),
                            sign * plot.value(point, vectors.source)};
    for (int t = 0; t < 3; ++t) {
        if (std::abs(seen[t] - bias[t]) > kGridTolerance) {
            throw Error(std::string(kind) + " sweep point " + std::to_string(point) + " of plane " +
                        std::to_string(plane) + " is off the grid");
        }
    }
}

// Channel current with the sign of vds. PSP reports ids as a magnitude in
// reverse mode. A reversed channel sign shows at every strong point, so only
// those are compared with the drain current. At 125 C the drain junction of
// the 8.96 um PMOS leaks 1.05 nA beside a 2.09 nA channel, which is no sign
// error.
double check_channel_sign(double magnitude, double vds, double drain, const char* kind,
                          std::size_t point, int plane) {
    const double channel_current = vds > 0 ? magnitude : -magnitude;
    if (std::abs(channel_current) > kSignCheckCurrent &&
        std::abs(drain - channel_current) > 0.5 * std::abs(channel_current)) {
        char text[160];
        std::snprintf(text, sizeof text, "channel current %.4g A disagrees with drain current %.4g A",
                      channel_current, drain);
        throw Error(std::string(text) + " at " + kind + " sweep point " + std::to_string(point) +
                    " of plane " + std::to_string(plane));
    }
    return channel_current;
}

}  // namespace

void read_current_sweep(const std::vector<RawPlot>& plots, MosType type, SweepData& sweep) {
    const GridAxis& axis = sweep.current_axis;
    const int n = axis.count;
    const double sign = type_sign(type);
    check_plane_count(plots, "current", n);

    // Plane s holds the drain from the source up; the mirror fills the rest
    for (int s = 0; s < n; ++s) {
        const RawPlot& plot = plots[s];
        const int drains = n - s;
        const std::size_t expected = static_cast<std::size_t>(n) * drains;
        const PlaneVectors vectors = plane_vectors(plot, "current", s, expected, type);
        const std::size_t drain_branch = find_vector(vector_index(plot), plot, "i(vd)");

        for (std::size_t point = 0; point < expected; ++point) {
            const int g = static_cast<int>(point / drains);
            const int d = s + static_cast<int>(point % drains);
            const double x[3] = {axis.at(g), axis.at(d), axis.at(s)};
            check_on_grid(plot, vectors, point, sign, x, "current", s);

            const double drain = -sign * plot.value(point, drain_branch);
            const double magnitude = plot.value(point, vectors.channel);
            if (!std::isfinite(drain) || !std::isfinite(magnitude)) {
                throw Error("current sweep holds a non-finite value");
            }
            const std::size_t at = SweepData::index(axis, g, d, s);
            const std::size_t mirror = SweepData::index(axis, g, s, d);
            if (d == s) {
                sweep.channel_ratio[at] = std::numeric_limits<double>::quiet_NaN();
                continue;
            }
            const double vds = x[1] - x[2];
            check_channel_sign(magnitude, vds, drain, "current", point, s);
            sweep.channel_ratio[at] = magnitude / std::abs(vds);
            sweep.channel_ratio[mirror] = sweep.channel_ratio[at];
        }
    }
}

void read_band_sweep(const std::vector<RawPlot>& plots, MosType type, SweepData& sweep) {
    const GridAxis& axis = sweep.current_axis;
    const int n = axis.count;
    const double sign = type_sign(type);
    const std::size_t expected = static_cast<std::size_t>(n) * kBandOffsets;
    check_plane_count(plots, "band", n);

    for (int s = 0; s < n; ++s) {
        const RawPlot& plot = plots[s];
        const PlaneVectors vectors = plane_vectors(plot, "band", s, expected, type);

        for (std::size_t point = 0; point < expected; ++point) {
            const int g = static_cast<int>(point / kBandOffsets);
            const int k = static_cast<int>(point % kBandOffsets);
            const double offset = SweepData::band_offset(k);
            const double x[3] = {axis.at(g), axis.at(s) + offset, axis.at(s)};
            check_on_grid(plot, vectors, point, sign, x, "band", s);
            const double magnitude = plot.value(point, vectors.channel);
            if (!std::isfinite(magnitude)) throw Error("band sweep holds a non-finite value");
            sweep.band_ratio[SweepData::band_index(axis, g, s, k)] =
                k == kBandNodes - 2 ? std::numeric_limits<double>::quiet_NaN()
                                    : magnitude / std::abs(offset);
        }
    }
}

void read_charge_sweep(const std::vector<RawPlot>& plots, const ChargeBlock& block,
                       SweepData& sweep) {
    const GridAxis& axis = sweep.ac_axis;
    if (sweep.ac_capacitance.size() != SweepData::points(axis)) {
        throw Error("AC capacitance has the wrong size");
    }
    const int n = axis.count;
    const std::size_t expected = static_cast<std::size_t>(block.sources) * 3;
    if (plots.size() != expected) {
        throw Error("charge sweep has " + std::to_string(plots.size()) + " AC plots, expected " +
                    std::to_string(expected));
    }
    const double omega = 2.0 * M_PI * kChargeFrequency;
    const char* terminal[3] = {"g", "d", "s"};

    for (int level = 0; level < block.sources; ++level) {
        for (int excited = 0; excited < 3; ++excited) {
            const RawPlot& plot = plots[level * 3 + excited];
            if (!plot.is_complex || plot.points != 1) {
                throw Error("charge sweep plot " + std::to_string(level * 3 + excited) +
                            " is not one complex point");
            }
            const auto index = vector_index(plot);
            for (int row = 0; row < block.gates; ++row) {
                for (int column = 0; column < n; ++column) {
                    const int k = row * n + column;
                    auto& entry = sweep.ac_capacitance[SweepData::index(
                        axis, block.first_gate + row, column, block.first_source + level)];
                    for (int t = 0; t < 3; ++t) {
                        const std::string meter =
                            std::string("i(vm") + terminal[t] + std::to_string(k) + ")";
                        const double value =
                            plot.complex_value(0, find_vector(index, plot, meter)).imag() / omega;
                        if (!std::isfinite(value)) throw Error("charge sweep holds a non-finite value");
                        entry[t * 3 + excited] = value;
                    }
                }
            }
        }
    }
}

void read_capacitance_sweep(const std::vector<RawPlot>& plots, MosType type, SweepData& sweep) {
    const GridAxis& axis = sweep.point_axis;
    const int n = axis.count;
    const double sign = type_sign(type);
    const std::size_t expected = static_cast<std::size_t>(n) * n;
    check_plane_count(plots, "capacitance", n);
    if (sweep.point_capacitance.size() != SweepData::points(axis)) {
        throw Error("operating-point capacitance has the wrong size");
    }

    const GridAxis& charge = sweep.charge_axis;
    if (charge.start != axis.start || charge.step != axis.step || charge.count > n) {
        throw Error("charge grid is not part of the operating-point grid");
    }

    for (int s = 0; s < n; ++s) {
        const RawPlot& plot = plots[s];
        const PlaneVectors vectors = plane_vectors(plot, "capacitance", s, expected, type);
        const auto index = vector_index(plot);
        const std::size_t gate_branch = find_vector(index, plot, "i(vg)");
        const std::size_t drain_branch = find_vector(index, plot, "i(vd)");
        const std::size_t source_branch = find_vector(index, plot, "i(vs)");
        std::size_t slot[kPointValues];
        for (int k = 0; k < kPointValues; ++k) {
            slot[k] = find_vector(index, plot,
                                  "@n.x1." + instance_name(type) + "[" + kPointNames[k] + "]");
        }

        for (std::size_t point = 0; point < expected; ++point) {
            const int g = static_cast<int>(point / n);
            const int d = static_cast<int>(point % n);
            const double x[3] = {axis.at(g), axis.at(d), axis.at(s)};
            check_on_grid(plot, vectors, point, sign, x, "capacitance", s);
            double v[kPointValues];
            for (int k = 0; k < kPointValues; ++k) {
                v[k] = plot.value(point, slot[k]);
                if (!std::isfinite(v[k])) throw Error("capacitance sweep holds a non-finite value");
            }

            // Small currents on the charge grid. Branch currents flow into the
            // sources, so the device sees their negative.
            const double gate = -sign * plot.value(point, gate_branch);
            const double drain = -sign * plot.value(point, drain_branch);
            const double source = -sign * plot.value(point, source_branch);
            const double magnitude = plot.value(point, vectors.channel);
            for (double value : {gate, drain, source, magnitude}) {
                if (!std::isfinite(value)) throw Error("capacitance sweep holds a non-finite value");
            }
            const double channel_current =
                d == s ? 0.0 : check_channel_sign(magnitude, x[1] - x[2], drain, "capacitance", point, s);
            if (g < charge.count && d < charge.count && s < charge.count) {
                const std::size_t at = SweepData::index(charge, g, d, s);
                sweep.gate_current[at] = gate;
                sweep.drain_rest[at] = drain - channel_current;
                sweep.source_rest[at] = source + channel_current;
            }
            const double cgg = v[0], cgd = v[1], cgs = v[2], cdg = v[3], cdd = v[4], cds = v[5],
                         csg = v[6], csd = v[7], css = v[8], cgsol = v[9], cgdol = v[10],
                         cjs = v[11], cjd = v[12];

            // PSP gives cxy as -d charge[x] / d v[y] off the diagonal. Where vd
            // lies below vs it reports every value with drain and source
            // swapped. On the diagonal the sweep's rounding decides (vd - vs of
            // -1.4e-17 V swaps the junctions of a 1.48 um NMOS of two fingers),
            // so the node voltages as swept are compared, not the grid indices.
            const double drain_above =
                sign * (plot.value(point, vectors.drain) - plot.value(point, vectors.source));
            const std::array<double, 9> own = {cgg + cgsol + cgdol, -(cgd + cgdol), -(cgs + cgsol),
                                               -(cdg + cgdol),      cdd + cgdol + cjd, -cds,
                                               -(csg + cgsol),      -csd,              css + cgsol + cjs};
            std::array<double, 9>& entry = sweep.point_capacitance[SweepData::index(axis, g, d, s)];
            if (drain_above < 0.0) {
                const int swap[3] = {0, 2, 1};
                for (int i = 0; i < 3; ++i) {
                    for (int j = 0; j < 3; ++j) entry[i * 3 + j] = own[swap[i] * 3 + swap[j]];
                }
            } else {
                entry = own;
            }
        }
    }
}

// ------------------------------------------------------------------
// Capacitance merge
// ------------------------------------------------------------------

namespace {

// One axis of a box of values refined by factor
std::vector<double> refine_axis(const std::vector<double>& values, const int (&size)[3], int axis,
                                int factor) {
    int fine[3] = {size[0], size[1], size[2]};
    const int count = size[axis];
    fine[axis] = (count - 1) * factor + 1;
    auto at = [](const int (&dims)[3], int a, int b, int c) {
        return (static_cast<std::size_t>(a) * dims[1] + b) * dims[2] + c;
    };

    // Four nodes and their weights for each fine node
    std::vector<int> first(fine[axis]);
    std::vector<std::array<double, 4>> weights(fine[axis]);
    for (int node = 0; node < fine[axis]; ++node) {
        const double x = static_cast<double>(node) / factor;
        first[node] = std::clamp(node / factor - 1, 0, count - 4);
        for (int k = 0; k < 4; ++k) {
            double weight = 1.0;
            for (int j = 0; j < 4; ++j) {
                if (j != k) weight *= (x - first[node] - j) / (k - j);
            }
            weights[node][k] = node % factor == 0 ? (first[node] + k == node / factor ? 1.0 : 0.0)
                                                  : weight;
        }
    }

    std::vector<double> result(static_cast<std::size_t>(fine[0]) * fine[1] * fine[2]);
    for (int a = 0; a < fine[0]; ++a) {
        for (int b = 0; b < fine[1]; ++b) {
            for (int c = 0; c < fine[2]; ++c) {
                int position[3] = {a, b, c};
                const int node = position[axis];
                double value = 0.0;
                for (int k = 0; k < 4; ++k) {
                    int coarse[3] = {a, b, c};
                    coarse[axis] = first[node] + k;
                    value += weights[node][k] * values[at(size, coarse[0], coarse[1], coarse[2])];
                }
                result[at(fine, a, b, c)] = value;
            }
        }
    }
    return result;
}

}  // namespace

std::vector<double> refine_grid(const std::vector<double>& values, int count, int factor) {
    if (count < 4 || factor < 1) {
        throw Error("a grid of " + std::to_string(count) + " nodes per axis cannot be refined by " +
                    std::to_string(factor));
    }
    if (values.size() != static_cast<std::size_t>(count) * count * count) {
        throw Error("refined grid holds " + std::to_string(values.size()) + " values, expected " +
                    std::to_string(count) + " cubed");
    }
    std::vector<double> result = values;
    int size[3] = {count, count, count};
    for (int axis = 0; axis < 3; ++axis) {
        result = refine_axis(result, size, axis, factor);
        size[axis] = (count - 1) * factor + 1;
    }
    return result;
}

void merge_capacitance(SweepData& sweep) {
    const GridAxis& ac = sweep.ac_axis;
    const GridAxis& point = sweep.point_axis;
    const GridAxis& charge = sweep.charge_axis;
    if (point.count != kAcRatio * (ac.count - 1) + 1 || point.start != ac.start ||
        charge.start != point.start || std::abs(kAcRatio * point.step - ac.step) > 1e-12 ||
        std::abs(charge.step - point.step) > 1e-12 || charge.count > point.count) {
        throw Error("AC, operating-point and charge grids do not nest");
    }
    if (sweep.ac_capacitance.size() != SweepData::points(ac) ||
        sweep.point_capacitance.size() != SweepData::points(point) ||
        sweep.capacitance.size() != SweepData::points(charge)) {
        throw Error("capacitance sweeps have the wrong size");
    }

    // AC less operating point on the AC nodes, refined to the charge step
    const int m = ac.count;
    std::array<std::vector<double>, 9> correction;
    for (int entry = 0; entry < 9; ++entry) {
        std::vector<double> coarse(SweepData::points(ac));
        for (int g = 0; g < m; ++g) {
            for (int d = 0; d < m; ++d) {
                for (int s = 0; s < m; ++s) {
                    const std::size_t at = SweepData::index(ac, g, d, s);
                    const std::size_t below = SweepData::index(point, kAcRatio * g, kAcRatio * d, kAcRatio * s);
                    coarse[at] = sweep.ac_capacitance[at][entry] - sweep.point_capacitance[below][entry];
                }
            }
        }
        correction[entry] = refine_grid(coarse, m, kAcRatio);
    }

    const int n = charge.count;
    for (int g = 0; g < n; ++g) {
        for (int d = 0; d < n; ++d) {
            for (int s = 0; s < n; ++s) {
                const std::size_t from = SweepData::index(point, g, d, s);
                auto& entry = sweep.capacitance[SweepData::index(charge, g, d, s)];
                for (int k = 0; k < 9; ++k) {
                    entry[k] = sweep.point_capacitance[from][k] + correction[k][from];
                }
            }
        }
    }
}

// ------------------------------------------------------------------
// Sweep batch
// ------------------------------------------------------------------

std::vector<std::shared_ptr<DeviceTable>> sweep_tables(const std::vector<TableRequest>& requests,
                                                       int workers) {
    // Batches share the worker run folders, so one runs at a time
    static std::mutex batch_mutex;
    std::lock_guard<std::mutex> batch_lock(batch_mutex);

    std::vector<SweepData> sweeps(requests.size());
    for (std::size_t r = 0; r < requests.size(); ++r) {
        sweeps[r].current_axis = device_current_axis(requests[r].vdd);
        sweeps[r].charge_axis = device_charge_axis(requests[r].vdd);
        sweeps[r].point_axis = device_point_axis(requests[r].vdd);
        sweeps[r].ac_axis = device_ac_axis(requests[r].vdd);
        sweeps[r].allocate();
    }

    // Jobs: current, band and capacitance sweeps and AC charge blocks per table
    enum class Sweep { Charge, Current, Band, Capacitance };
    struct Job {
        std::size_t request;
        Sweep kind;
        ChargeBlock block;
    };
    std::vector<Job> jobs;
    for (std::size_t r = 0; r < requests.size(); ++r) {
        for (const auto& block : charge_blocks(sweeps[r].ac_axis)) {
            jobs.push_back({r, Sweep::Charge, block});
        }
        jobs.push_back({r, Sweep::Current, {}});
        jobs.push_back({r, Sweep::Band, {}});
        jobs.push_back({r, Sweep::Capacitance, {}});
    }

    // Progress per table
    struct Tally {
        bool started = false;
        int jobs_left = 0;
        double cpu_seconds = 0.0;
    };
    std::vector<Tally> tallies(requests.size());
    for (const auto& job : jobs) ++tallies[job.request].jobs_left;
    std::mutex tally_mutex;
    auto label = [&](std::size_t r) {
        return "device sweep " + std::to_string(r + 1) + " of " + std::to_string(requests.size()) +
               ": " + requests[r].geometry.key() + " at " + requests[r].process + ", " +
               number_text(requests[r].temp_c) + " C, to " +
               number_text(sweeps[r].current_axis.stop()) + " V";
    };

    const fs::path device_runs = kit::run_root() / "device";
    run_jobs(jobs.size(), workers, [&](std::size_t index, int worker) {
        const Job& job = jobs[index];
        {
            std::lock_guard<std::mutex> lock(tally_mutex);
            if (!tallies[job.request].started) {
                tallies[job.request].started = true;
                progress(label(job.request) + " started");
            }
        }

        const fs::path folder = device_runs / ("w" + std::to_string(worker));
        const TableRequest& request = requests[job.request];
        SweepData& sweep = sweeps[job.request];
        double cpu_seconds = 0.0;
        switch (job.kind) {
            case Sweep::Charge: cpu_seconds = run_charge_sweep(request, job.block, folder, sweep); break;
            case Sweep::Current: cpu_seconds = run_current_sweep(request, folder, sweep); break;
            case Sweep::Band: cpu_seconds = run_band_sweep(request, folder, sweep); break;
            case Sweep::Capacitance: cpu_seconds = run_capacitance_sweep(request, folder, sweep); break;
        }

        std::lock_guard<std::mutex> lock(tally_mutex);
        Tally& tally = tallies[job.request];
        tally.cpu_seconds += cpu_seconds;
        if (--tally.jobs_left == 0) {
            char text[48];
            std::snprintf(text, sizeof text, " done, %.1f CPU s", tally.cpu_seconds);
            progress(label(job.request) + text);
        }
    });

    std::vector<std::shared_ptr<DeviceTable>> tables;
    for (std::size_t r = 0; r < requests.size(); ++r) {
        merge_capacitance(sweeps[r]);
        tables.push_back(make_table(requests[r].geometry, requests[r].process, requests[r].temp_c,
                                    sweeps[r]));
    }

    // Raw files of a built batch are not kept. A failed batch never gets
    // here, so its folders stay for inspection.
    for (int worker = 0; worker < workers; ++worker) {
        fs::remove_all(device_runs / ("w" + std::to_string(worker)));
    }
    std::error_code not_empty;
    fs::remove(device_runs, not_empty);
    return tables;
}

}  // namespace oa
