// ------------------------------------------------------------------
// device_table.cpp  Current and charge tables of one transistor
// ------------------------------------------------------------------
#include "device/device_table.hpp"

#include <unistd.h>

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <sstream>

#include "common/checksum.hpp"
#include "common/error.hpp"
#include "common/files.hpp"

namespace oa {

namespace {

// The last character is the layout version
const char kMagic[8] = {'O', 'A', 'D', 'E', 'V', 'T', 'B', '5'};

int zero_index(const GridAxis& axis) {
    int index = static_cast<int>(std::lround(-axis.start / axis.step));
    if (index < 0 || index >= axis.count || std::abs(axis.at(index)) > 1e-9) {
        throw Error("device grid has no node at 0 V");
    }
    return index;
}

void check_size(const std::vector<double>& values, std::size_t points, const char* name) {
    if (values.size() != points) {
        throw Error(std::string("sweep field ") + name + " has " + std::to_string(values.size()) +
                    " points, expected " + std::to_string(points));
    }
}

// Charge of one terminal from its capacitance row, integrated from zero bias
// with the end-corrected trapezoid rule, exact for cubic charge. The drain
// and source rows that ngspice reports for the kit PSP model are not exact
// gradients (a closed loop in vg and vd moves about 8e-18 C from drain to
// source), so the walk along the terminal's own axis comes last. That keeps
// the terminal's own capacitance exact between nodes and leaves the
// mismatch in the transcapacitances.
void integrate_charge(HermiteGrid& grid, int field, int own_axis) {
    const GridAxis& axis = grid.axes()[0];
    const int n = axis.count;
    const double h = axis.step;
    const int zero = zero_index(axis);
    const int gradient_slot[3] = {1, 2, 4};
    std::array<std::vector<double>, 3> curvature;
    for (int a = 0; a < 3; ++a) curvature[a] = grid.axis_derivative(field, gradient_slot[a], a);

    auto step = [&](std::size_t from, std::size_t to, int a, double direction) {
        const int s = gradient_slot[a];
        const double c0 = grid.slot(from, field, s), c1 = grid.slot(to, field, s);
        const double k0 = curvature[a][from], k1 = curvature[a][to];
        grid.slot(to, field, 0) =
            grid.slot(from, field, 0) +
            direction * (0.5 * h * (c0 + c1) + direction * h * h / 12.0 * (k0 - k1));
    };

    // Walk order: the two other axes, then the own axis
    const int first = own_axis == 0 ? 1 : 0;
    const int second = 3 - own_axis - first;
    const int order[3] = {first, second, own_axis};
    auto walk = [&](int a, int fixed_axis, int fixed_at, int other_axis, int other_at) {
        auto index_of = [&](int p) {
            int index[3];
            index[a] = p;
            index[fixed_axis] = fixed_at;
            index[other_axis] = other_at;
            return grid.node(index[0], index[1], index[2]);
        };
        for (int p = zero + 1; p < n; ++p) step(index_of(p - 1), index_of(p), a, 1.0);
        for (int p = zero - 1; p >= 0; --p) step(index_of(p + 1), index_of(p), a, -1.0);
    };

    grid.slot(grid.node(zero, zero, zero), field, 0) = 0.0;
    walk(order[0], order[1], zero, order[2], zero);
    for (int i = 0; i < n; ++i) walk(order[1], order[0], i, order[2], zero);
    for (int i = 0; i < n; ++i) {
        for (int j = 0; j < n; ++j) walk(order[2], order[0], i, order[1], j);
    }
}

// G on the diagonal vd = vs from its six nearest neighbours along vd. PSP's
// gds at vds = 0 sits about 1% below the limit of ids / vds in subthreshold
// (3.303e-7 S against 3.335e-7 S for the 2.24 um PMOS at 0.75 V gate drive),
// so it is not used.
void fill_diagonal(HermiteGrid& grid) {
    const int n = grid.axes()[1].count;
    for (int g = 0; g < grid.axes()[0].count; ++g) {
        for (int s = 0; s < n; ++s) {
            int offsets[6];
            int found = 0;
            for (int reach = 1; found < 6; ++reach) {
                if (s - reach >= 0) offsets[found++] = -reach;
                if (found < 6 && s + reach < n) offsets[found++] = reach;
            }
            double value = 0.0;
            for (int k = 0; k < 6; ++k) {
                double weight = 1.0;
                for (int j = 0; j < 6; ++j) {
                    if (j != k) weight *= -static_cast<double>(offsets[j]) / (offsets[k] - offsets[j]);
                }
                value += weight * grid.slot(grid.node(g, s + offsets[k], s), kChannelLog, 0);
            }
            grid.slot(grid.node(g, s, s), kChannelLog, 0) = value;
        }
    }
}

// Value at the band's first node by polynomial extrapolation from the six
// nodes beyond it, each side of the kink on its own
double extrapolate_to_edge(const double* beyond) {
    double value = 0.0;
    for (int k = 0; k < 6; ++k) {
        double weight = 1.0;
        for (int j = 0; j < 6; ++j) {
            if (j != k) weight *= -static_cast<double>(j + 1) / (k - j);
        }
        value += weight * beyond[k];
    }
    return value;
}

HermiteGrid make_band(const HermiteGrid& channel, const SweepData& sweep) {
    const GridAxis& axis = sweep.current_axis;
    const GridAxis width = band_width_axis();
    const int n = axis.count;
    HermiteGrid band({axis, axis, width}, kBandFields);
    for (int g = 0; g < n; ++g) {
        for (int s = 0; s < n; ++s) {
            double side[kBandFields][kBandNodes] = {};
            for (int k = 0; k < kBandOffsets; ++k) {
                const double offset = SweepData::band_offset(k);
                if (k == kBandNodes - 2) continue;
                const double ratio = sweep.band_ratio[SweepData::band_index(axis, g, s, k)];
                if (!(ratio > 0.0) || !std::isfinite(ratio)) {
                    throw Error("band conductance " + std::to_string(ratio) + " at vg " +
                                std::to_string(axis.at(g)) + " vs " + std::to_string(axis.at(s)) +
                                " offset " + std::to_string(offset) + " has no logarithm");
                }
                double smooth;
                std::array<double, 3> unused;
                channel.evaluate({axis.at(g), axis.at(s) + offset, axis.at(s)}, &smooth, &unused);
                const int node = static_cast<int>(std::lround(std::abs(offset) / kBandStep));
                side[offset > 0.0 ? kBandAbove : kBandBelow][node] = std::log(ratio) - smooth;
            }

            // Both sides meet on the diagonal, so G stays continuous there
            const double edge = 0.5 * (extrapolate_to_edge(&side[kBandAbove][1]) +
                                       extrapolate_to_edge(&side[kBandBelow][1]));
            for (int field = 0; field < kBandFields; ++field) {
                side[field][0] = edge;
                for (int w = 0; w < kBandNodes; ++w) {
                    band.slot(band.node(g, s, w), field, 0) = side[field][w];
                }
            }
        }
    }

    // The band ends on channel nodes, where it must vanish with its slope
    // across the edge, so G stays smooth when a lookup leaves the band.
    for (int field = 0; field < kBandFields; ++field) {
        band.differentiate(field);
        for (int g = 0; g < n; ++g) {
            for (int s = 0; s < n; ++s) {
                for (int slot = 0; slot < HermiteGrid::kSlots; ++slot) {
                    band.slot(band.node(g, s, kBandNodes - 1), field, slot) = 0.0;
                }
            }
        }
    }
    return band;
}

// ------------------------------------------------------------------
// File layout
// ------------------------------------------------------------------

template <typename T>
void put(std::string& out, const T& value) {
    out.append(reinterpret_cast<const char*>(&value), sizeof value);
}

void put_text(std::string& out, const std::string& text) {
    put(out, static_cast<std::uint32_t>(text.size()));
    out += text;
}

void put_grid(std::string& out, const HermiteGrid& grid) {
    for (const auto& axis : grid.axes()) {
        put(out, axis.start);
        put(out, axis.step);
        put(out, static_cast<std::int32_t>(axis.count));
    }
    put(out, static_cast<std::int32_t>(grid.fields()));
    const auto& data = grid.data();
    put(out, static_cast<std::uint64_t>(data.size()));
    out.append(reinterpret_cast<const char*>(data.data()), data.size() * sizeof(double));
}

// Reads a whole file from memory. Every failure names the file and the reason.
class TableReader {
public:
    TableReader(const std::filesystem::path& path, const std::string& bytes)
        : origin_(path.string()), bytes_(bytes) {}

    [[noreturn]] void fail(const std::string& reason) const {
        throw Error("device table " + origin_ + ": " + reason);
    }

    std::size_t remaining() const { return bytes_.size() - position_; }

    void take_bytes(void* to, std::size_t size) {
        if (remaining() < size) fail("file is short");
        std::memcpy(to, bytes_.data() + position_, size);
        position_ += size;
    }

    template <typename T>
    T take() {
        T value{};
        take_bytes(&value, sizeof value);
        return value;
    }

    std::string take_text() {
        const auto size = take<std::uint32_t>();
        if (size > 4096) fail("garbled header");
        std::string text(size, '\0');
        take_bytes(text.data(), size);
        return text;
    }

    HermiteGrid take_grid(int expected_fields) {
        std::array<GridAxis, 3> axes;
        for (auto& axis : axes) {
            axis.start = take<double>();
            axis.step = take<double>();
            axis.count = take<std::int32_t>();
            if (axis.count < 5 || axis.count > 1000 || !(axis.step > 0.0) ||
                !std::isfinite(axis.start)) {
                fail("garbled grid axis");
            }
        }
        if (take<std::int32_t>() != expected_fields) fail("garbled field count");
        const auto size = take<std::uint64_t>();
        const std::uint64_t expected = static_cast<std::uint64_t>(axes[0].count) * axes[1].count *
                                       axes[2].count * expected_fields * HermiteGrid::kSlots;
        if (size != expected) fail("garbled data size");

        // Check the length before allocating, so a garbled count cannot ask for gigabytes
        if (remaining() < size * sizeof(double)) fail("file is short");
        HermiteGrid grid(axes, expected_fields);
        take_bytes(grid.data().data(), size * sizeof(double));
        return grid;
    }

private:
    std::string origin_;
    const std::string& bytes_;
    std::size_t position_ = 0;
};

}  // namespace

// ------------------------------------------------------------------
// Lookup
// ------------------------------------------------------------------

void SweepData::allocate() {
    const std::size_t current_points = points(current_axis);
    channel_ratio.assign(current_points, 0.0);
    gate_current.assign(points(charge_axis), 0.0);
    drain_rest.assign(points(charge_axis), 0.0);
    source_rest.assign(points(charge_axis), 0.0);
    capacitance.assign(points(charge_axis), {});
    point_capacitance.assign(point_axis.count > 0 ? points(point_axis) : 0, {});
    ac_capacitance.assign(ac_axis.count > 0 ? points(ac_axis) : 0, {});
    band_ratio.assign(band_points(current_axis), 0.0);
}

DeviceTable::DeviceTable(const Geometry& geometry, std::string process, double temp_c,
                         HermiteGrid channel, HermiteGrid terminals, HermiteGrid band)
    : geometry_(geometry), process_(std::move(process)), temp_c_(temp_c),
      channel_(std::move(channel)), terminals_(std::move(terminals)), band_(std::move(band)) {
    if (channel_.fields() != kChannelFields || terminals_.fields() != kTerminalFields ||
        band_.fields() != kBandFields) {
        throw Error("device table has the wrong field count");
    }
}

TerminalEval DeviceTable::evaluate(double vg, double vd, double vs, double vb) const {
    const double sign = geometry_.type == MosType::Pmos ? -1.0 : 1.0;
    const std::array<double, 3> point = {sign * (vg - vb), sign * (vd - vb), sign * (vs - vb)};
    double log_conductance, value[kTerminalFields];
    std::array<double, 3> log_slope, slope[kTerminalFields];
    const double outside = std::max(channel_.evaluate(point, &log_conductance, &log_slope),
                                    terminals_.evaluate(point, value, slope));
    if (outside > kExcursionLimit) ++excursions_;

    // Band along the diagonal
    const double vds = point[1] - point[2];
    const double width = std::abs(vds);
    if (width < band_.axes()[2].stop()) {
        double correction[kBandFields];
        std::array<double, 3> correction_slope[kBandFields];
        band_.evaluate({point[0], point[2], width}, correction, correction_slope);
        const int side = vds >= 0.0 ? kBandAbove : kBandBelow;
        const double sense = vds >= 0.0 ? 1.0 : -1.0;
        log_conductance += correction[side];
        log_slope[0] += correction_slope[side][0];
        log_slope[1] += sense * correction_slope[side][2];
        log_slope[2] += correction_slope[side][1] - sense * correction_slope[side][2];
    }

    // Channel current from its log conductance
    const double conductance = std::exp(log_conductance);
    const double channel = vds * conductance;
    std::array<double, 3> channel_slope;
    for (int j = 0; j < 3; ++j) channel_slope[j] = channel * log_slope[j];
    channel_slope[1] += conductance;
    channel_slope[2] -= conductance;

    // Mirrored terminal values
    TerminalEval result;
    const double terminal[3] = {value[kGateCurrent], channel + value[kDrainRest],
                                -channel + value[kSourceRest]};
    for (int j = 0; j < 3; ++j) {
        result.dcurrent[kGate][j] = slope[kGateCurrent][j];
        result.dcurrent[kDrain][j] = channel_slope[j] + slope[kDrainRest][j];
        result.dcurrent[kSource][j] = -channel_slope[j] + slope[kSourceRest][j];
    }
    for (int i = 0; i < 3; ++i) {
        result.current[i] = sign * terminal[i];
        result.charge[i] = sign * value[kGateCharge + i];
        for (int j = 0; j < 3; ++j) result.dcharge[i][j] = slope[kGateCharge + i][j];
    }
    return result;
}

// ------------------------------------------------------------------
// Construction from a sweep
// ------------------------------------------------------------------

std::shared_ptr<DeviceTable> make_table(const Geometry& geometry, const std::string& process,
                                        double temp_c, const SweepData& sweep) {
    const GridAxis& fine = sweep.current_axis;
    const GridAxis& coarse = sweep.charge_axis;
    const std::size_t fine_points = SweepData::points(fine);
    check_size(sweep.channel_ratio, fine_points, "channel");
    check_size(sweep.gate_current, SweepData::points(coarse), "gate current");
    check_size(sweep.drain_rest, SweepData::points(coarse), "drain rest");
    check_size(sweep.source_rest, SweepData::points(coarse), "source rest");
    if (sweep.capacitance.size() != SweepData::points(coarse)) {
        throw Error("sweep capacitance has the wrong size");
    }
    const int ratio_of_steps = static_cast<int>(std::lround(coarse.step / fine.step));
    if (coarse.start != fine.start || ratio_of_steps < 1 ||
        std::abs(ratio_of_steps * fine.step - coarse.step) > 1e-12 ||
        (coarse.count - 1) * ratio_of_steps > fine.count - 1) {
        throw Error("charge grid nodes are not current grid nodes");
    }

    // Channel on the fine grid
    HermiteGrid channel({fine, fine, fine}, kChannelFields);
    const int n = fine.count;
    for (int g = 0; g < n; ++g) {
        for (int d = 0; d < n; ++d) {
            for (int s = 0; s < n; ++s) {
                if (d == s) continue;
                const double ratio = sweep.channel_ratio[SweepData::index(fine, g, d, s)];
                if (!(ratio > 0.0) || !std::isfinite(ratio)) {
                    throw Error(geometry.key() + ": channel conductance " + std::to_string(ratio) +
                                " at vg " + std::to_string(fine.at(g)) + " vd " +
                                std::to_string(fine.at(d)) + " vs " + std::to_string(fine.at(s)) +
                                " has no logarithm");
                }
                channel.slot(channel.node(g, d, s), kChannelLog, 0) = std::log(ratio);
            }
        }
    }
    fill_diagonal(channel);
    channel.differentiate(kChannelLog);
    if (sweep.band_ratio.size() != SweepData::band_points(fine)) {
        throw Error("sweep band has the wrong size");
    }
    HermiteGrid band = make_band(channel, sweep);

    // Small currents and charges on the coarse grid
    HermiteGrid terminals({coarse, coarse, coarse}, kTerminalFields);
    const int m = coarse.count;
    for (int g = 0; g < m; ++g) {
        for (int d = 0; d < m; ++d) {
            for (int s = 0; s < m; ++s) {
                const std::size_t to = terminals.node(g, d, s);
                const std::size_t from = SweepData::index(coarse, g, d, s);
                terminals.slot(to, kGateCurrent, 0) = sweep.gate_current[from];
                terminals.slot(to, kDrainRest, 0) = sweep.drain_rest[from];
                terminals.slot(to, kSourceRest, 0) = sweep.source_rest[from];

                const auto& c = sweep.capacitance[SweepData::index(coarse, g, d, s)];
                for (int i = 0; i < 3; ++i) {
                    terminals.slot(to, kGateCharge + i, 1) = c[i * 3 + 0];
                    terminals.slot(to, kGateCharge + i, 2) = c[i * 3 + 1];
                    terminals.slot(to, kGateCharge + i, 4) = c[i * 3 + 2];
                }
            }
        }
    }
    for (int field = kGateCurrent; field <= kSourceRest; ++field) terminals.differentiate(field);
    for (int i = 0; i < 3; ++i) {
        integrate_charge(terminals, kGateCharge + i, i);
        terminals.differentiate_cross(kGateCharge + i);
    }
    return std::make_shared<DeviceTable>(geometry, process, temp_c, std::move(channel),
                                         std::move(terminals), std::move(band));
}

// ------------------------------------------------------------------
// Cache files
// ------------------------------------------------------------------

void write_table(const DeviceTable& table, const std::string& deck_key,
                 const std::filesystem::path& path) {
    std::string bytes(kMagic, sizeof kMagic);
    put_text(bytes, deck_key);
    put_text(bytes, table.geometry().key());
    put_text(bytes, table.process());
    put(bytes, table.temperature());
    put_grid(bytes, table.channel());
    put_grid(bytes, table.terminals());
    put_grid(bytes, table.band());
    put(bytes, fnv1a(kFnvOffset, bytes));

    const std::string temporary =
        write_temporary(path.parent_path(), "." + path.filename().string(), bytes).string();
    if (::rename(temporary.c_str(), path.c_str()) != 0) {
        const std::string reason = std::strerror(errno);
        ::unlink(temporary.c_str());
        throw Error("cannot publish device table " + path.string() + ": " + reason);
    }
}

std::shared_ptr<DeviceTable> read_table(const std::filesystem::path& path,
                                        const std::string& deck_key, const Geometry& geometry,
                                        const std::string& process, double temp_c, double top) {
    std::string bytes;
    {
        std::ifstream in(path, std::ios::binary);
        if (!in) throw Error("device table " + path.string() + ": cannot be read");
        std::ostringstream whole;
        whole << in.rdbuf();
        bytes = whole.str();
    }
    TableReader reader(path, bytes);

    // Layout
    char magic[sizeof kMagic];
    reader.take_bytes(magic, sizeof magic);
    if (std::memcmp(magic, kMagic, sizeof kMagic - 1) != 0) reader.fail("not a device table file");
    if (magic[sizeof kMagic - 1] != kMagic[sizeof kMagic - 1]) {
        reader.fail(std::string("layout version ") + magic[sizeof kMagic - 1] + ", expected " +
                    kMagic[sizeof kMagic - 1]);
    }
    const std::string file_key = reader.take_text();
    const std::string file_geometry = reader.take_text();
    const std::string file_process = reader.take_text();
    const double file_temp = reader.take<double>();
    HermiteGrid channel = reader.take_grid(kChannelFields);
    HermiteGrid terminals = reader.take_grid(kTerminalFields);
    HermiteGrid band = reader.take_grid(kBandFields);
    if (reader.remaining() < sizeof(std::uint64_t)) reader.fail("file is short");
    if (reader.remaining() > sizeof(std::uint64_t)) reader.fail("trailing bytes");

    // Content, then what it was built from
    const std::size_t body = bytes.size() - sizeof(std::uint64_t);
    std::uint64_t stored = 0;
    std::memcpy(&stored, bytes.data() + body, sizeof stored);
    if (fnv1a(kFnvOffset, bytes.data(), body) != stored) reader.fail("content checksum differs");
    if (file_key != deck_key) reader.fail("deck key differs");
    if (file_geometry != geometry.key()) reader.fail("geometry differs");
    if (file_process != process) reader.fail("process differs");
    if (file_temp != temp_c) reader.fail("temperature differs");
    for (const HermiteGrid* grid : {&channel, &terminals}) {
        for (const auto& axis : grid->axes()) {
            if (std::abs(axis.stop() - top) > DeviceTable::kTopTolerance) {
                char reason[96];
                std::snprintf(reason, sizeof reason,
                              "voltage range differs (grid ends at %g V, not %g V)", axis.stop(), top);
                reader.fail(reason);
            }
        }
    }
    const GridAxis width = band_width_axis();
    const auto& band_axes = band.axes();
    for (int a = 0; a < 2; ++a) {
        if (band_axes[a].start != channel.axes()[a].start ||
            band_axes[a].step != channel.axes()[a].step ||
            band_axes[a].count != channel.axes()[a].count) {
            reader.fail("band grid differs from the channel grid");
        }
    }
    if (band_axes[2].start != width.start || band_axes[2].step != width.step ||
        band_axes[2].count != width.count) {
        reader.fail("band width axis differs");
    }
    return std::make_shared<DeviceTable>(geometry, process, temp_c, std::move(channel),
                                         std::move(terminals), std::move(band));
}

}  // namespace oa
