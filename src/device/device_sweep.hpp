// ------------------------------------------------------------------
// device_sweep.hpp  ngspice sweeps that fill device tables
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <memory>
#include <string>
#include <vector>

#include "device/device_table.hpp"
#include "device/raw_file.hpp"
#include "netlist/netlist.hpp"

namespace oa {

// ------------------------------------------------------------------
// Sweep grids
// ------------------------------------------------------------------
// Both grids start at -0.15 V against the bulk and end on the first 50 mV
// node at or above the supply plus 0.15 V. The current grid ends there too,
// 25 mV past its own step for some supplies, because the small currents of
// the charge grid are read from the current sweep. The channel takes the
// finer step, chosen by the tables check.
constexpr double kSweepStart   = -0.15;   // V
constexpr double kSweepMargin  = 0.15;    // V above the supply
constexpr double kSweepCeiling = 1.35;    // V, highest top, that of 1.2 V
constexpr double kCurrentStep  = 0.025;   // V
constexpr double kChargeStep   = 0.05;    // V
constexpr int    kAcRatio      = 3;       // charge steps per AC step

// Top of the grids of a supply. A supply that is not positive, or whose
// top would lie above the ceiling, is an error.
double sweep_top(double vdd);

GridAxis device_current_axis(double vdd);
GridAxis device_charge_axis(double vdd);

// The AC decks sweep every third charge node. Where the charge grid's steps
// are no multiple of three, the AC grid reaches past its top, and the
// operating-point sweep, on the charge step, ends there too.
GridAxis device_ac_axis(double vdd);
GridAxis device_point_axis(double vdd);

// Top in a file name, 0.55 V as v0p55
std::string range_text(double top);

// AC frequency of the charge decks and the table check (Hz)
constexpr double kChargeFrequency = 1e6;

struct TableRequest {
    Geometry geometry;
    std::string process;   // section mos_<process> of cornerMOSlv.lib
    double temp_c = 25.0;
    double vdd = 0.0;      // V, supply whose range is swept
};

struct ChargeBlock {
    int first_gate = 0;
    int gates = 0;
    int first_source = 0;
    int sources = 0;
};

// ------------------------------------------------------------------
// Decks and keys
// ------------------------------------------------------------------

// Decks of one table as they are written to a run folder. They name their
// raw files current.raw, band.raw and charge.raw, without a folder, and use
// the section of the request's process, so a process that the kit lacks is
// an error.
std::string render_current_deck(const TableRequest& request, const GridAxis& axis);
std::string render_band_deck(const TableRequest& request, const GridAxis& axis);
std::string render_charge_deck(const TableRequest& request, const GridAxis& axis,
                               const ChargeBlock& block);
std::string render_capacitance_deck(const TableRequest& request, const GridAxis& axis);

// Charge blocks of one table, gate rows outside and source levels inside
std::vector<ChargeBlock> charge_blocks(const GridAxis& axis);

// What every sweep reads besides its decks: the kit model files, psp103.osdi
// and .spiceinit, the ngspice version and the sources that build tables
std::string sweep_key();

// Deck key of one table, the sweep key with every deck of the table
std::string table_deck_key(const std::string& sweep_key, const TableRequest& request);

// ------------------------------------------------------------------
// Sweeps
// ------------------------------------------------------------------

// Runs every sweep of the requests on a fixed pool of workers, one run
// folder each under the run root's device/w<k>, and builds the tables. A
// line is printed when a table's first run starts and when its last ends,
// with the CPU time of its runs. The run folders are removed once every
// table is built and kept when the batch fails.
std::vector<std::shared_ptr<DeviceTable>> sweep_tables(const std::vector<TableRequest>& requests,
                                                       int workers);

// Parsers of the sweep outputs, exposed for tests
void read_current_sweep(const std::vector<RawPlot>& plots, MosType type, SweepData& sweep);
void read_band_sweep(const std::vector<RawPlot>& plots, MosType type, SweepData& sweep);
void read_charge_sweep(const std::vector<RawPlot>& plots, const ChargeBlock& block,
                       SweepData& sweep);
void read_capacitance_sweep(const std::vector<RawPlot>& plots, MosType type, SweepData& sweep);

// Capacitance matrices at every charge node: the operating-point matrix plus
// the AC correction, which is exact on AC nodes and interpolated between them
void merge_capacitance(SweepData& sweep);

// Values on a cubic grid of count nodes per axis, refined by factor to
// (count - 1) * factor + 1 nodes per axis with cubic Lagrange interpolation
// along each axis in turn (one-sided in the first and last interval). At
// least four nodes per axis.
std::vector<double> refine_grid(const std::vector<double>& values, int count, int factor);

// Instance of the PSP model inside the kit subcircuit, e.g. n.x1.nsg13_lv_nmos
std::string psp_instance(const Geometry& geometry, const std::string& subcircuit);

}  // namespace oa
