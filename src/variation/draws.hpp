// ------------------------------------------------------------------
// draws.hpp  Counter-based mismatch draws and the draw table
// ------------------------------------------------------------------
#pragma once

#include <array>
#include <cstdint>
#include <filesystem>
#include <string>
#include <vector>

#include "netlist/netlist.hpp"
#include "variation/kit_mismatch.hpp"

namespace oa {

constexpr int kSamples = 128;   // sample 0 is nominal and not one of them

// Standard normal draw of one key. The same key gives the same draw on every
// machine and in every order of evaluation.
struct DrawKey {
    std::uint64_t seed = 0;
    std::string instance_path;   // empty for a cell characterised alone
    std::string transistor;      // name in the kit netlist, e.g. XN0
    MismatchTerm term = MismatchTerm::Delvto;
    int sample = 1;              // 1 to kSamples
};
double standard_normal(const DrawKey& key);

// ------------------------------------------------------------------
// Table
// ------------------------------------------------------------------

// One transistor instance: the values of its four terms per sample, index 0
// nominal, as ngspice takes them (delvto in V, factuo a factor, w and l in m)
struct TransistorDraws {
    std::string instance_path;
    std::string cell;
    std::string transistor;
    Geometry geometry;
    std::vector<std::array<double, kMismatchTerms>> values;   // kSamples + 1 rows
};

struct DrawTable {
    std::uint64_t seed = 0;
    std::vector<TransistorDraws> transistors;   // in the order they were asked for

    const TransistorDraws& find(const std::string& cell, const std::string& instance_path,
                                const std::string& transistor) const;
};

struct DrawRequest {
    std::string instance_path;
    const Cell* cell = nullptr;
};

// Draws every transistor of every requested cell instance on a pool of
// workers. Cells characterised alone all take the empty path, so their
// transistors of one name share draws, which never meet in one circuit. Two
// requests with one instance path and cell are an error.
DrawTable make_draw_table(std::uint64_t seed, const std::vector<DrawRequest>& requests,
                          const KitMismatch& kit, int workers);

// Text form, one line per transistor, sample and term, so a run keeps the
// table its decks were written from
std::string draw_table_text(const DrawTable& table);

// Seed of the committed configuration config/variation.toml. A missing
// file, a missing or unknown key, or a seed that is not a whole number is an
// error.
std::uint64_t configured_seed(const std::filesystem::path& config);
std::filesystem::path variation_config();

}  // namespace oa
