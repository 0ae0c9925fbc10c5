// ------------------------------------------------------------------
// test_device_fixtures.hpp  Synthetic sweeps for device table tests
// ------------------------------------------------------------------
#pragma once

#include <array>
#include <cmath>

#include "device/device_table.hpp"

namespace oa::testing_device {

// ------------------------------------------------------------------
// Analytic device
// ------------------------------------------------------------------
// G is quadratic and the charges are cubic, so a tricubic table must
// reproduce every field exactly.

inline double channel_log(double vg, double vd, double vs) {
    return -14.0 + 8.0 * vg - 2.0 * vs + 0.3 * vd + 0.5 * vg * vd;
}
inline double gate_current(double vg, double vd, double vs) {
    return 1e-12 * (1.0 + vg + 0.2 * vd * vs);
}
inline double drain_rest(double vg, double vd, double vs) {
    return 1e-13 * (vd - 0.3 * vg * vs);
}
inline double source_rest(double vg, double vd, double vs) {
    return -2e-13 * (vs + 0.1 * vg * vg) + 0.5e-13 * vd * vg;
}

inline std::array<double, 3> charge(double vg, double vd, double vs) {
    return {1e-15 * (2.0 * vg + 0.5 * vg * vg * vg - 0.4 * vd - 0.3 * vs * vg),
            1e-15 * (-0.4 * vg + 1.2 * vd + 0.2 * vd * vs * vs),
            1e-15 * (-0.3 * vg * vs + 0.7 * vs + 0.1 * vd * vd * vd)};
}

inline std::array<double, 9> capacitance(double vg, double vd, double vs) {
    return {1e-15 * (2.0 + 1.5 * vg * vg - 0.3 * vs), -0.4e-15, -0.3e-15 * vg,
            -0.4e-15, 1e-15 * (1.2 + 0.2 * vs * vs), 0.4e-15 * vd * vs,
            -0.3e-15 * vs, 0.3e-15 * vd * vd, 1e-15 * (0.7 - 0.3 * vg)};
}

// Bend of ln G along vd = vs, like PSP's but polynomial in |vd - vs| on each
// side, so a band of 2.5 mV steps must reproduce it. Both sides meet on the
// diagonal, differ in shape and vanish with their slope at 25 mV.
inline double kink(double vg, double vd, double vs) {
    const double width = 0.025;
    const double u = std::abs(vd - vs) / width;
    if (u >= 1.0) return 0.0;
    const double amplitude = 0.01 * (1.0 + vg - 0.5 * vs);
    return vd > vs ? amplitude * (1.0 - u) * (1.0 - u)
                   : amplitude * (1.0 - u) * (1.0 - u) * (1.0 + 2.0 * u);
}

// Terminal currents into gate, drain and source in the mirrored frame
inline std::array<double, 3> currents(double vg, double vd, double vs, double bend = 0.0) {
    const double channel =
        (vd - vs) * std::exp(channel_log(vg, vd, vs) + bend * kink(vg, vd, vs));
    return {gate_current(vg, vd, vs), channel + drain_rest(vg, vd, vs),
            -channel + source_rest(vg, vd, vs)};
}

// bend scales the kink along the diagonal, 0 for none
inline SweepData analytic_sweep(const GridAxis& current_axis, const GridAxis& charge_axis,
                                double bend = 0.0) {
    SweepData sweep;
    sweep.current_axis = current_axis;
    sweep.charge_axis = charge_axis;
    sweep.allocate();
    const int n = current_axis.count;
    for (int g = 0; g < n; ++g) {
        for (int d = 0; d < n; ++d) {
            for (int s = 0; s < n; ++s) {
                const double vg = current_axis.at(g), vd = current_axis.at(d), vs = current_axis.at(s);
                const std::size_t at = SweepData::index(current_axis, g, d, s);
                sweep.channel_ratio[at] = d == s ? std::nan("") : std::exp(channel_log(vg, vd, vs));
            }
        }
    }
    for (int g = 0; g < n; ++g) {
        for (int s = 0; s < n; ++s) {
            for (int k = 0; k < kBandOffsets; ++k) {
                const double vg = current_axis.at(g), vs = current_axis.at(s);
                const double vd = vs + SweepData::band_offset(k);
                sweep.band_ratio[SweepData::band_index(current_axis, g, s, k)] =
                    k == kBandNodes - 2
                        ? std::nan("")
                        : std::exp(channel_log(vg, vd, vs) + bend * kink(vg, vd, vs));
            }
        }
    }
    const int m = charge_axis.count;
    for (int g = 0; g < m; ++g) {
        for (int d = 0; d < m; ++d) {
            for (int s = 0; s < m; ++s) {
                const double vg = charge_axis.at(g), vd = charge_axis.at(d), vs = charge_axis.at(s);
                const std::size_t at = SweepData::index(charge_axis, g, d, s);
                sweep.capacitance[at] = capacitance(vg, vd, vs);
                sweep.gate_current[at] = gate_current(vg, vd, vs);
                sweep.drain_rest[at] = drain_rest(vg, vd, vs);
                sweep.source_rest[at] = source_rest(vg, vd, vs);
            }
        }
    }
    return sweep;
}

// Small grids that hold 0 V: -0.15 V to 0.25 V, the grids of a 0.1 V supply
constexpr double kSmallVdd = 0.1;    // V
constexpr double kSmallTop = 0.25;   // V
inline GridAxis small_current_axis() { return GridAxis{-0.15, 0.025, 17}; }
inline GridAxis small_charge_axis() { return GridAxis{-0.15, 0.05, 9}; }

inline Geometry test_geometry(MosType type) {
    Geometry geometry;
    geometry.type = type;
    geometry.w = 1.48e-6;
    geometry.l = 130e-9;
    geometry.ng = 2;
    geometry.ad = 2.812e-13;
    geometry.as = 5.032e-13;
    geometry.pd = 2.24e-6;
    geometry.ps = 4.32e-6;
    return geometry;
}

}  // namespace oa::testing_device
