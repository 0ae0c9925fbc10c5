// ------------------------------------------------------------------
// decks.hpp  Audit of the Monte Carlo sample decks
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

#include "checks/reference.hpp"
#include "common/corners.hpp"
#include "variation/draws.hpp"

namespace oa::checks {

// ------------------------------------------------------------------
// Statistics
// ------------------------------------------------------------------

// Level of each of `tests` independent tests that pass together with
// probability `whole`
double corrected_level(double whole, int tests);

// Two-sided interval of s / sigma, s the root mean square deviation of
// `samples` draws about their known mean, at the given level (chi-square
// with `samples` degrees of freedom, quantiles from Boost.Math)
std::pair<double, double> spread_interval(int samples, double level);

// ------------------------------------------------------------------
// Audit
// ------------------------------------------------------------------

struct TermAudit {
    std::string transistor;
    MismatchTerm term = MismatchTerm::Delvto;
    double ratio = 0.0;   // spread of the decks over the kit's sigma
};

struct DeckAudit {
    std::vector<std::string> problems;   // empty when the decks pass
    std::vector<TermAudit> terms;
    std::pair<double, double> interval;
};

// Audits the kSamples decks of one cell, decks[k] holding sample k + 1.
// Every cell instance xb<n> must carry one alter line of each term on each
// transistor of the cell, before the analysis and under a nominal section,
// with one value per transistor in a deck. Each term's values over the
// samples must lie inside the interval of the kit's spread at `level`.
// Alter lines are matched by their text alone, never by the writer's code.
DeckAudit audit_sample_decks(const Cell& cell, const std::vector<std::string>& decks,
                             const KitMismatch& kit, double level);

// Term whose ratio lies furthest toward an end of the interval, in log
// terms, the first on a tie; null for none
const TermAudit* furthest_term(const std::vector<TermAudit>& terms, const std::pair<double, double>& interval);

// ------------------------------------------------------------------
// Check
// ------------------------------------------------------------------

// Points of the sample decks of a cell: for each combinational timing group
// of the corner's Liberty, the first unseen point of its cell_fall table at
// the first side state that makes the output fall
std::vector<ArcPoint> sample_points(const LibraryTables& library, const std::string& cell);

// Writes the kSamples decks and the draw table of every cell at each corner
// under build/decks/<corner>/, audits the written files at a level corrected
// for every distinct transistor and term of the run, and prints the worst
// term of each cell. With other_seeds above zero the audit is repeated in
// memory on that many seeds after the configured one, and the share that
// passes is printed. Returns 0 when every audit of the configured seed
// passes.
int run_decks_check(const std::vector<Corner>& corners,
                    const std::vector<std::vector<std::string>>& cells,
                    const std::vector<std::filesystem::path>& libraries, int other_seeds,
                    std::ostream& out);

}  // namespace oa::checks
