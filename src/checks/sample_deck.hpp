// ------------------------------------------------------------------
// sample_deck.hpp  ngspice decks of one Monte Carlo sample
// ------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "checks/reference.hpp"
#include "variation/draws.hpp"

namespace oa::checks {

// Alter lines of one sample: delvto, factuo, w and l on every transistor of
// each bench's cell instance xb<n>, from the draws of the cell at the
// instance path. Sample 0 gives the nominal values.
std::string sample_alters(const Cell& cell, size_t benches, const DrawTable& table, int sample,
                          const std::string& instance_path = "");

// Deck of the points as reference benches (spice/arc_reference.sp) inside
// spice/mc_sample.sp, on the corner's nominal section with the sample's
// alter lines, so the sample reruns alone
std::string sample_deck(const Cell& cell, const std::vector<ArcPoint>& points, const Corner& corner,
                        const SwitchThresholds& thresholds, const std::vector<double>& run_lengths,
                        int step_divisor, const DrawTable& table, int sample,
                        const std::string& instance_path = "");

}  // namespace oa::checks
