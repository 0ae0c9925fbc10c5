// ------------------------------------------------------------------
// checks.hpp  Own checks over the corners of a build plan
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <ostream>

#include "common/plan.hpp"

namespace oa {

// Each returns 0 when every corner passes and 1 otherwise, and prints the
// worst figure of every corner
int run_tables(const BuildPlan& plan, std::ostream& out);
int run_unseen(const BuildPlan& plan, const std::filesystem::path& lib_folder, std::ostream& out);
int run_disable(const BuildPlan& plan, const std::filesystem::path& lib_folder, std::ostream& out);
int run_paths(const BuildPlan& plan, const std::filesystem::path& lib_folder, std::ostream& out);
int run_capacitance(const BuildPlan& plan, const std::filesystem::path& lib_folder,
                    std::ostream& out);

// Monte Carlo sample decks of every cell audited against the kit's spreads,
// and the kit's own draws replayed through them
int run_decks(const BuildPlan& plan, const std::filesystem::path& lib_folder, int other_seeds,
              std::ostream& out);
int run_replay(const BuildPlan& plan, const std::filesystem::path& lib_folder, std::ostream& out);

// Logic of every cell of the limits file, from the kit's SPICE and CDL forms,
// against the kit's typical Liberty. run_arcs writes the arcs document to
// write_doc and compares it with compare_doc, each when not empty.
int run_function(const BuildPlan& plan, std::ostream& out);
int run_arcs(const BuildPlan& plan, const std::filesystem::path& write_doc,
             const std::filesystem::path& compare_doc, std::ostream& out);

}  // namespace oa
