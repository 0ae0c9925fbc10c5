// ------------------------------------------------------------------
// sample_deck.cpp  ngspice decks of one Monte Carlo sample
// ------------------------------------------------------------------
#include "checks/sample_deck.hpp"

#include "common/error.hpp"
#include "deck/deck.hpp"

namespace oa::checks {

std::string sample_alters(const Cell& cell, size_t benches, const DrawTable& table, int sample,
                          const std::string& instance_path) {
    if (sample < 0 || sample > kSamples) throw Error("sample " + std::to_string(sample) + " is not drawn");
    std::string lines;
    for (size_t bench = 0; bench < benches; ++bench) {
        const std::string instance = "xb" + std::to_string(bench);
        for (const auto& transistor : cell.transistors) {
            const auto& row = table.find(cell.name, instance_path, transistor.name).values.at(sample);
            const std::string path = transistor_instance(instance, transistor);
            for (MismatchTerm term : mismatch_terms()) {
                lines += "alter @" + path + "[" + term_parameter(term) + "] = " +
                         spice_number(row[static_cast<int>(term)]) + "\n";
            }
        }
    }
    return lines;
}

std::string sample_deck(const Cell& cell, const std::vector<ArcPoint>& points, const Corner& corner,
                        const SwitchThresholds& thresholds, const std::vector<double>& run_lengths,
                        int step_divisor, const DrawTable& table, int sample,
                        const std::string& instance_path) {
    const fs::path template_path = spice_template("mc_sample.sp");
    const DeckParts parts = split_template(template_path);
    const ReferenceBenches benches =
        reference_benches(cell, points, corner, thresholds, run_lengths, step_divisor);
    std::string alters = sample_alters(cell, points.size(), table, sample, instance_path);
    if (!alters.empty() && alters.back() == '\n') alters.pop_back();
    return assemble_deck(parts, template_path, corner, benches.text, benches.timing.step,
                         benches.timing.stop,
                         {{"sample", std::to_string(sample)}, {"seed", std::to_string(table.seed)}},
                         {{"alters", alters}});
}

}  // namespace oa::checks
