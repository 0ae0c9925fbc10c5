// ------------------------------------------------------------------
// tables_check.hpp  Device tables against fresh ngspice points
// ------------------------------------------------------------------
#pragma once

#include <array>
#include <filesystem>
#include <ostream>
#include <string>
#include <vector>

#include "device/device_table.hpp"
#include "device/raw_file.hpp"
#include "netlist/netlist.hpp"

namespace oa {

// ------------------------------------------------------------------
// Limits
// ------------------------------------------------------------------
constexpr double kCurrentRelative     = 0.01;
constexpr double kCurrentAbsolute     = 1e-12;   // A
constexpr double kCapacitanceRelative = 0.02;

// Error over its allowance: 1 is exactly at the limit
double current_error(double table, double reference);
double capacitance_error(double table, double reference);

// Largest value offered so far, with where it was seen
struct Worst {
    double value = 0.0;
    std::string where;
    bool seen = false;

    void offer(double candidate, const std::string& label);
};

// ------------------------------------------------------------------
// Points and reference runs
// ------------------------------------------------------------------

// Bias against the bulk in the mirrored frame (PMOS voltages taken downwards)
struct CheckPoint {
    double vg = 0.0, vd = 0.0, vs = 0.0;
    std::string region;
};

struct Reference {
    std::array<double, 3> current{};       // into gate, drain, source (A)
    std::array<double, 3> capacitance{};   // d charge[i] / d v[i] from AC (F)
};

// Points inside the given axes and off every grid plane, in subthreshold,
// linear and saturation as the range allows, some with |vd - vs| under
// 50 mV. A range without a subthreshold or near-diagonal point is an error.
std::vector<CheckPoint> check_points(const std::vector<GridAxis>& axes);

// Deck of the reference run, which names its raw file check.raw without a
// folder. A process that the kit lacks is an error.
std::string render_check_deck(const Geometry& geometry, const std::string& process,
                              double temp_c, const std::vector<CheckPoint>& points);

std::vector<Reference> read_check_output(const std::vector<RawPlot>& plots, std::size_t count);
std::vector<Reference> reference_points(const Geometry& geometry, const std::string& process,
                                        double temp_c, const std::vector<CheckPoint>& points,
                                        const std::filesystem::path& folder);

// Compares one table with its references, prints every point and the worst
// of each kind, and returns true when every figure is inside its limit.
bool compare_table(const DeviceTable& table, const std::vector<CheckPoint>& points,
                   const std::vector<Reference>& references, std::ostream& out);

// The own tables check on the grids of a supply: 0 pass, 1 fail. A run
// that cannot complete fails.
int run_tables_check(const std::vector<Geometry>& geometries, const std::string& process,
                     double temp_c, double vdd, std::ostream& out);

}  // namespace oa
