// ------------------------------------------------------------------
// replay.hpp  The kit's own mismatch draws replayed in sample decks
// ------------------------------------------------------------------
#pragma once

#include <array>
#include <cstdint>
#include <filesystem>
#include <ostream>
#include <string>
#include <vector>

#include "checks/reference.hpp"
#include "variation/draws.hpp"

namespace oa::checks {

// One run of the kit's own Monte Carlo: its arc timing and every
// transistor's drawn delvto, factuo, w and l, in the cell's transistor order
struct KitRun {
    ArcTiming timing;
    std::vector<std::array<double, kMismatchTerms>> draws;
};

// Deck of `count` runs of one point on the corner's mismatch section
// (mos_<process>_mismatch) from one setseed, printing each instance's drawn
// terms after each run
std::string kit_draws_deck(const Cell& cell, const ArcPoint& point, const Corner& corner,
                           const SwitchThresholds& thresholds, double run_length, int step_divisor,
                           std::uint64_t seed, int count);

// Runs of a finished kit deck, cut at its "kit run N" lines. A run whose
// output did not settle, a measure or term that was not printed, or a run
// count other than `count` is an error naming the run.
std::vector<KitRun> read_kit_runs(const std::string& output, const std::filesystem::path& folder,
                                  const Cell& cell, const ArcPoint& point, const Corner& corner,
                                  int count);

// Draw table that holds the kit's draws as samples 1 to kSamples. With
// delvto_only the other three terms keep their nominal values.
DrawTable kit_draw_table(const Cell& cell, const std::vector<KitRun>& runs, std::uint64_t seed,
                         bool delvto_only);

// Error of a replayed delay over its allowance, the unseen check's 5% or 2 ps
double replay_error(double replayed, double kit);

// Sample whose replay is furthest from the kit's run, the first on a tie.
// Lists of different length or none are an error.
size_t worst_sample(const std::vector<double>& kit, const std::vector<double>& replayed);

// sg13g2_nor3_2 A to Y fall at the first unseen point of the corner's
// Liberty: kSamples runs of the kit's mismatch section, each replayed in a
// sample deck on the nominal section, and again with delvto alone. Prints
// every sample, the worst and the share of sigma that factuo, w and l
// carry. Returns 0 when every sample agrees.
int run_replay_check(const std::filesystem::path& liberty, const Corner& corner, std::ostream& out);

}  // namespace oa::checks
