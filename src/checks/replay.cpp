// ------------------------------------------------------------------
// replay.cpp  The kit's own mismatch draws replayed in sample decks
// ------------------------------------------------------------------
#include "checks/replay.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <cstdio>
#include <regex>
#include <set>
#include <sstream>

#include "checks/decks.hpp"
#include "checks/sample_deck.hpp"
#include "checks/unseen.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/workers.hpp"
#include "deck/deck.hpp"
#include "liberty/header.hpp"

namespace oa::checks {

namespace {

const char kReplayCell[]  = "sg13g2_nor3_2";
const char kReplayInput[] = "A";
constexpr int    kKitDecks      = 8;      // kit runs are split into this many decks
constexpr double kRunMargin     = 3.0;    // run length over the nominal run's output edge
constexpr int    kStepDivisor   = 300;    // so the step is that edge over 100

const char* kMeasures[] = {"_delay", "_transition", "_last", "_before", "_after"};


double sample_sigma(const std::vector<double>& values) {
    double mean = 0.0;
    for (double value : values) mean += value;
    mean /= values.size();
    double squares = 0.0;
    for (double value : values) squares += (value - mean) * (value - mean);
    return std::sqrt(squares / (values.size() - 1));
}

}  // namespace

// ------------------------------------------------------------------
// Kit deck
// ------------------------------------------------------------------

std::string kit_draws_deck(const Cell& cell, const ArcPoint& point, const Corner& corner,
                           const SwitchThresholds& thresholds, double run_length, int step_divisor,
                           std::uint64_t seed, int count) {
    if (count < 1) throw Error("a kit deck needs one run or more");
    const fs::path template_path = spice_template("mc_kit.sp");
    const DeckParts parts = split_template(template_path);
    const ReferenceBenches benches =
        reference_benches(cell, {point}, corner, thresholds, {run_length}, step_divisor);

    std::string prints;
    for (const auto& transistor : cell.transistors) {
        const std::string path = transistor_instance("xb0", transistor);
        for (MismatchTerm term : mismatch_terms()) {
            prints += "  print @" + path + "[" + term_parameter(term) + "]\n";
        }
    }
    prints.pop_back();

    // Section mos_<process>_mismatch, checked against the kit file like any other
    Corner mismatch = corner;
    mismatch.process += "_mismatch";
    const std::map<std::string, std::string> keys = {{"seed", std::to_string(seed)},
                                                     {"count", std::to_string(count)}};
    std::map<std::string, std::string> tail = keys;
    tail["prints"] = prints;
    return assemble_deck(parts, template_path, mismatch, benches.text, benches.timing.step,
                         benches.timing.stop, keys, tail);
}

std::vector<KitRun> read_kit_runs(const std::string& output, const fs::path& folder, const Cell& cell,
                                  const ArcPoint& point, const Corner& corner, int count) {
    static const std::regex marker(R"(^kit run (\d+)\s*$)");
    std::vector<std::string> before(1), after(1);
    std::vector<int> numbers;

    // Measures come before each marker and the prints after it
    std::istringstream lines(output);
    bool printing = false;
    for (std::string line; std::getline(lines, line);) {
        std::smatch match;
        if (std::regex_match(line, match, marker)) {
            numbers.push_back(std::stoi(match[1]));
            before.emplace_back();
            after.emplace_back();
            printing = true;
            continue;
        }
        if (printing && line.rfind("@", 0) == 0) {
            after[numbers.size() - 1] += line + "\n";
        } else {
            printing = false;
            before[numbers.size()] += line + "\n";
        }
    }
    if (static_cast<int>(numbers.size()) != count) {
        throw Error(folder.string() + ": " + std::to_string(numbers.size()) + " kit runs printed, expected " +
                    std::to_string(count));
    }

    std::vector<KitRun> runs;
    for (int run = 0; run < count; ++run) {
        const std::string label = folder.string() + " kit run " + std::to_string(run);
        if (numbers[run] != run) throw Error(label + ": printed out of order");
        std::set<std::string> failed;
        std::istringstream block(before[run]);
        for (std::string line; std::getline(block, line);) {
            for (const char* measure : kMeasures) {
                const std::string name = std::string("b0") + measure;
                if (line.find(name) != std::string::npos && line.find("failed") != std::string::npos) {
                    failed.insert(name);
                }
            }
        }
        const BenchOutcome outcome =
            read_outcome(SpiceResult{before[run], folder, 0.0}, failed, 0, cell.name, point, corner);
        if (!outcome.settled) throw Error(label + ": output did not settle");

        KitRun kit_run;
        kit_run.timing = outcome.timing;
        const SpiceResult prints{after[run], folder, 0.0};
        for (const auto& transistor : cell.transistors) {
            std::array<double, kMismatchTerms> values{};
            for (MismatchTerm term : mismatch_terms()) {
                const std::string name = "@" + transistor_instance("xb0", transistor) + "\\[" +
                                         term_parameter(term) + "\\]";
                values[static_cast<int>(term)] = spice_value(prints, name);
            }
            kit_run.draws.push_back(values);
        }
        runs.push_back(kit_run);
    }
    return runs;
}

DrawTable kit_draw_table(const Cell& cell, const std::vector<KitRun>& runs, std::uint64_t seed,
                         bool delvto_only) {
    if (runs.size() != static_cast<size_t>(kSamples)) {
        throw Error("kit draws hold " + std::to_string(runs.size()) + " runs, expected " + std::to_string(kSamples));
    }
    DrawTable table;
    table.seed = seed;
    for (size_t t = 0; t < cell.transistors.size(); ++t) {
        const Transistor& transistor = cell.transistors[t];
        TransistorDraws entry;
        entry.cell = cell.name;
        entry.transistor = transistor.name;
        entry.geometry = transistor.geometry;
        entry.values.resize(kSamples + 1);
        for (MismatchTerm term : mismatch_terms()) {
            entry.values[0][static_cast<int>(term)] = KitMismatch::nominal(transistor.geometry, term);
        }
        for (int sample = 1; sample <= kSamples; ++sample) {
            entry.values[sample] = runs[sample - 1].draws.at(t);
            if (delvto_only) {
                for (MismatchTerm term : {MismatchTerm::Factuo, MismatchTerm::Width, MismatchTerm::Length}) {
                    entry.values[sample][static_cast<int>(term)] = entry.values[0][static_cast<int>(term)];
                }
            }
        }
        table.transistors.push_back(std::move(entry));
    }
    return table;
}

double replay_error(double replayed, double kit) {
    if (!std::isfinite(replayed) || !std::isfinite(kit)) throw Error("replay compares a non-finite delay");
    return std::abs(replayed - kit) / std::max(kRelativeLimit * std::abs(kit), kAbsoluteLimit);
}

size_t worst_sample(const std::vector<double>& kit, const std::vector<double>& replayed) {
    if (kit.empty() || kit.size() != replayed.size()) throw Error("replay needs one delay per kit run");
    size_t worst = 0;
    for (size_t k = 1; k < kit.size(); ++k) {
        if (replay_error(replayed[k], kit[k]) > replay_error(replayed[worst], kit[worst])) worst = k;
    }
    return worst;
}

// ------------------------------------------------------------------
// Check
// ------------------------------------------------------------------

int run_replay_check(const fs::path& liberty, const Corner& corner, std::ostream& out) {
    const LibraryTables library = read_corner_library(liberty, corner);
    const SwitchThresholds thresholds = library_thresholds(library);
    const Cell cell = read_spice_cell(kit::stdcell_spice(), kReplayCell);
    const KitMismatch kit = read_kit_mismatch(kit::mos_corners(), corner.process);
    const std::uint64_t seed = configured_seed(variation_config());

    ArcPoint point;
    bool found = false;
    for (const auto& candidate : sample_points(library, kReplayCell)) {
        if (!found && candidate.stimulus.input == kReplayInput) {
            point = candidate;
            found = true;
        }
    }
    if (!found) throw Error(liberty.string() + ": " + kReplayCell + " has no " + kReplayInput + " fall table");
    // A kit deck runs its samples in sequence with one length and step, and
    // cannot rerun one sample longer as the reference runner does. The
    // length is therefore set from a settled nominal run: three times the
    // time by which its output edge has ended, at a step of a hundredth of
    // that time, the step of a settled reference run.
    const fs::path root = kit::run_root() / "replay" / corner.name;
    const ArcTiming nominal = ngspice_arc(kReplayCell, point.stimulus, corner, thresholds, point.slew, point.load,
                                          root / "nominal");
    const double edge_end =
        edge_time(point.slew, thresholds, point.stimulus.input_rises) + nominal.delay + nominal.transition;
    const double length = kRunMargin * edge_end;
    out << "replay at " << corner.name << ": " << describe_point(kReplayCell, point) << ", nominal delay "
        << format_ps(nominal.delay) << " ps, runs of " << format_ps(length) << " ps, " << kSamples
        << " kit runs of " << kit.section << " from setseed " << seed << " on\n";

    // The kit's runs, split over decks of consecutive seeds
    const int per_deck = kSamples / kKitDecks;
    std::vector<std::vector<KitRun>> parts(kKitDecks);
    run_jobs(kKitDecks, worker_count(), [&](size_t part, int) {
        const fs::path folder = root / ("kit" + std::to_string(part));
        const std::string deck =
            kit_draws_deck(cell, point, corner, thresholds, length, kStepDivisor, seed + part, per_deck);
        const SpiceResult result = run_ngspice(folder, "kit.sp", deck);
        parts[part] = read_kit_runs(result.output, folder, cell, point, corner, per_deck);
    });
    std::vector<KitRun> runs;
    for (const auto& part : parts) runs.insert(runs.end(), part.begin(), part.end());

    // Each sample replayed on the nominal section, with all four terms and with delvto alone
    const DrawTable all_terms = kit_draw_table(cell, runs, seed, false);
    const DrawTable delvto = kit_draw_table(cell, runs, seed, true);
    std::vector<double> replayed(kSamples), delvto_delays(kSamples);
    run_jobs(2 * kSamples, worker_count(), [&](size_t job, int worker) {
        const bool alone = job >= static_cast<size_t>(kSamples);
        const int sample = static_cast<int>(job % kSamples) + 1;
        const fs::path folder = root / ("w" + std::to_string(worker));
        char name[32];
        std::snprintf(name, sizeof name, "%s_%03d.sp", alone ? "delvto" : "sample", sample);
        const std::string deck = sample_deck(cell, {point}, corner, thresholds, {length}, kStepDivisor,
                                             alone ? delvto : all_terms, sample);
        std::set<std::string> failed;
        const SpiceResult result = run_measures(folder, name, deck, failed);
        const BenchOutcome outcome = read_outcome(result, failed, 0, cell.name, point, corner);
        if (!outcome.settled) throw Error((folder / name).string() + ": output did not settle");
        (alone ? delvto_delays : replayed)[sample - 1] = outcome.timing.delay;
    });

    // Samples and the worst
    bool pass = true;
    std::vector<double> kit_delays;
    for (const auto& run : runs) kit_delays.push_back(run.timing.delay);
    for (int k = 0; k < kSamples; ++k) {
        const double error = replay_error(replayed[k], kit_delays[k]);
        pass = pass && error <= 1.0;
        out << "  sample " << format_value(k + 1.0, "%3.0f") << ": kit " << format_ps(kit_delays[k]) << " ps, replay "
            << format_ps(replayed[k]) << " ps, " << format_value(error, "%.3f") << " of the limit"
            << (error <= 1.0 ? "" : "  FAIL") << "\n";
    }
    const size_t worst = worst_sample(kit_delays, replayed);
    const double sigma_all = sample_sigma(replayed);
    const double sigma_delvto = sample_sigma(delvto_delays);
    out << "  worst sample " << worst + 1 << ": " << format_value(replay_error(replayed[worst], kit_delays[worst]), "%.3f")
        << " of the limit (5% or 2 ps), " << format_value(100.0 * (replayed[worst] / kit_delays[worst] - 1.0), "%+.2f")
        << "%\n";
    out << "  sigma of the kit runs " << format_ps(sample_sigma(kit_delays)) << " ps, of the replay "
        << format_ps(sigma_all) << " ps, with delvto alone " << format_ps(sigma_delvto)
        << " ps: factuo, w and l add " << format_value(100.0 * (sigma_all / sigma_delvto - 1.0), "%.1f")
        << "% to sigma\n";
    out << (pass ? "replay check PASS\n" : "replay check FAIL\n");
    return pass ? 0 : 1;
}

}  // namespace oa::checks
