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

// Table grids, -0.15 V to 1.35 V against the bulk. The channel takes the
// finer step, chosen by the tables check.
GridAxis device_current_axis();
GridAxis device_charge_axis();

// AC frequency of the charge decks and the table check (Hz)
constexpr double kChargeFrequency = 1e6;

struct TableRequest {
    Geometry geometry;
    double temp_c = 25.0;
};

// Hash of the kit model files and deck templates that a sweep reads
std::string device_model_hash();

// Runs every sweep of the requests on a fixed pool of workers, one run
// folder each under build/runs/device/w<k>, and builds the tables.
std::vector<std::shared_ptr<DeviceTable>> sweep_tables(const std::vector<TableRequest>& requests,
                                                       int workers);

// Parsers of the sweep outputs, exposed for tests
void read_current_sweep(const std::vector<RawPlot>& plots, MosType type, SweepData& sweep);

struct ChargeBlock {
    int first_gate = 0;
    int gates = 0;
    int first_source = 0;
    int sources = 0;
};
void read_charge_sweep(const std::vector<RawPlot>& plots, const ChargeBlock& block,
                       SweepData& sweep);

// Instance of the PSP model inside the kit subcircuit, e.g. n.x1.nsg13_lv_nmos
std::string psp_instance(const Geometry& geometry, const std::string& subcircuit);

}  // namespace oa
