// ------------------------------------------------------------------
// decks.cpp  Audit of the Monte Carlo sample decks
// ------------------------------------------------------------------
#include "checks/decks.hpp"

#include <boost/math/distributions/chi_squared.hpp>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "checks/sample_deck.hpp"
#include "checks/unseen.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "common/workers.hpp"
#include "deck/deck.hpp"
#include "liberty/header.hpp"

namespace oa::checks {

namespace {

constexpr double kWholeRun = 0.99;   // chance that a correct table passes the run

std::string lower(std::string text) {
    for (auto& character : text) character = static_cast<char>(std::tolower(character));
    return text;
}

void write_file(const fs::path& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out.flush()) throw Error("cannot write " + path.string());
}


}  // namespace

// ------------------------------------------------------------------
// Statistics
// ------------------------------------------------------------------

double corrected_level(double whole, int tests) {
    if (!(whole > 0.0 && whole < 1.0)) throw Error("a run level must lie between 0 and 1");
    if (tests < 1) throw Error("a corrected level needs at least one test");
    return std::pow(whole, 1.0 / tests);
}

std::pair<double, double> spread_interval(int samples, double level) {
    if (samples < 2) throw Error("a spread interval needs two samples or more");
    if (!(level > 0.0 && level < 1.0)) throw Error("a spread level must lie between 0 and 1");
    const boost::math::chi_squared distribution(samples);
    const double tail = 0.5 * (1.0 - level);
    return {std::sqrt(boost::math::quantile(distribution, tail) / samples),
            std::sqrt(boost::math::quantile(boost::math::complement(distribution, tail)) / samples)};
}

// ------------------------------------------------------------------
// Audit
// ------------------------------------------------------------------

DeckAudit audit_sample_decks(const Cell& cell, const std::vector<std::string>& decks,
                             const KitMismatch& kit, double level) {
    DeckAudit audit;
    audit.interval = spread_interval(kSamples, level);
    if (decks.size() != static_cast<size_t>(kSamples)) {
        audit.problems.push_back(cell.name + ": " + std::to_string(decks.size()) + " sample decks, expected " +
                                 std::to_string(kSamples));
        return audit;
    }

    // Instance path of every transistor under a bench, as ngspice names it
    auto path_of = [](const std::string& bench, const Transistor& transistor) {
        return "n.xb" + bench + "." + lower(transistor.name) + ".nsg13_lv_" +
               (transistor.geometry.type == MosType::Pmos ? "pmos" : "nmos");
    };

    static const std::regex alter_line(R"(^alter @(\S+)\[(\w+)\] = (\S+)$)");
    static const std::regex bench_line(R"(^xb(\d+) )");
    static const std::regex section_line(R"(^\.lib cornerMOSlv\.lib (\S+)$)");
    static const std::regex sample_line(R"(^\* sample (\d+) of the draw table of seed \d+$)");

    // values[transistor][term][sample]
    std::vector<std::array<std::vector<double>, kMismatchTerms>> values(cell.transistors.size());
    for (size_t k = 0; k < decks.size(); ++k) {
        const int sample = static_cast<int>(k) + 1;
        const std::string label = cell.name + " sample " + std::to_string(sample);
        std::vector<std::string> benches;
        std::map<std::pair<std::string, std::string>, std::vector<double>> seen;
        bool analysis = false, nominal = false, numbered = false;
        std::istringstream lines(decks[k]);
        for (std::string line; std::getline(lines, line);) {
            std::smatch match;
            if (std::regex_search(line, match, bench_line)) benches.push_back(match[1]);
            if (std::regex_match(line, match, section_line)) {
                nominal = match[1].str().find("mismatch") == std::string::npos;
            }
            if (std::regex_match(line, match, sample_line)) numbered = std::stoi(match[1]) == sample;
            if (line.rfind("tran ", 0) == 0) analysis = true;
            if (line.rfind("alter", 0) != 0) continue;

            if (!std::regex_match(line, match, alter_line)) {
                audit.problems.push_back(label + ": garbled alter line '" + line + "'");
                continue;
            }
            if (analysis) audit.problems.push_back(label + ": alter after the analysis: " + line);
            const std::string text = match[3];
            size_t used = 0;
            double value = 0.0;
            try {
                value = std::stod(text, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != text.size() || !std::isfinite(value)) {
                audit.problems.push_back(label + ": alter value '" + text + "' is not a number");
                continue;
            }
            seen[{match[1], match[2]}].push_back(value);
        }
        if (!nominal) audit.problems.push_back(label + ": deck does not load a nominal model section");
        if (!numbered) audit.problems.push_back(label + ": deck is not headed as that sample");
        if (!analysis) audit.problems.push_back(label + ": deck runs no transient");
        if (benches.empty()) audit.problems.push_back(label + ": deck holds no cell instance");

        size_t expected_lines = 0;
        for (size_t t = 0; t < cell.transistors.size(); ++t) {
            const Transistor& transistor = cell.transistors[t];
            for (MismatchTerm term : mismatch_terms()) {
                std::set<double> distinct;
                for (const auto& bench : benches) {
                    ++expected_lines;
                    auto found = seen.find({path_of(bench, transistor), term_parameter(term)});
                    if (found == seen.end()) {
                        audit.problems.push_back(label + ": no alter of " + term_parameter(term) + " on " +
                                                 path_of(bench, transistor));
                        continue;
                    }
                    if (found->second.size() != 1) {
                        audit.problems.push_back(label + ": " + std::to_string(found->second.size()) +
                                                 " alters of " + term_parameter(term) + " on " +
                                                 path_of(bench, transistor));
                    }
                    distinct.insert(found->second.begin(), found->second.end());
                }
                if (distinct.size() > 1) {
                    audit.problems.push_back(label + ": " + transistor.name + " takes two values of " +
                                             term_parameter(term) + " in one sample");
                }
                if (!distinct.empty()) values[t][static_cast<int>(term)].push_back(*distinct.begin());
            }
        }
        size_t total_lines = 0;
        for (const auto& [key, list] : seen) total_lines += list.size();
        if (total_lines > expected_lines) {
            audit.problems.push_back(label + ": " + std::to_string(total_lines - expected_lines) +
                                     " alter lines on no transistor of the cell");
        }
    }

    // Spread of each term against the kit
    for (size_t t = 0; t < cell.transistors.size(); ++t) {
        const Transistor& transistor = cell.transistors[t];
        for (MismatchTerm term : mismatch_terms()) {
            const auto& list = values[t][static_cast<int>(term)];
            if (list.size() != static_cast<size_t>(kSamples)) continue;   // already a problem
            const double nominal = KitMismatch::nominal(transistor.geometry, term);
            double squares = 0.0;
            for (double value : list) squares += (value - nominal) * (value - nominal);
            const double ratio = std::sqrt(squares / kSamples) / kit.sigma(transistor.geometry, term);
            audit.terms.push_back({transistor.name, term, ratio});
            if (ratio < audit.interval.first || ratio > audit.interval.second) {
                audit.problems.push_back(cell.name + " " + transistor.name + " " + term_parameter(term) +
                                         ": spread " + format_value(ratio, "%.4f") + " of the kit's, outside " +
                                         format_value(audit.interval.first, "%.4f") + " to " +
                                         format_value(audit.interval.second, "%.4f"));
            }
        }
    }
    return audit;
}

const TermAudit* furthest_term(const std::vector<TermAudit>& terms, const std::pair<double, double>& interval) {
    auto distance = [&](const TermAudit& term) {
        if (!(term.ratio > 0.0)) throw Error(term.transistor + ": spread ratio is not positive");
        return std::max(std::log(term.ratio) / std::log(interval.second),
                        std::log(term.ratio) / std::log(interval.first));
    };
    const TermAudit* worst = nullptr;
    double furthest = 0.0;
    for (const auto& term : terms) {
        const double away = distance(term);
        if (worst == nullptr || away > furthest) {
            worst = &term;
            furthest = away;
        }
    }
    return worst;
}

// ------------------------------------------------------------------
// Check
// ------------------------------------------------------------------

std::vector<ArcPoint> sample_points(const LibraryTables& library, const std::string& cell_name) {
    const CellData& cell = library.cell(cell_name);
    std::vector<ArcPoint> points;
    for (const auto& pin : cell.pins) {
        for (const auto& timing : pin.timing) {
            if (timing.timing_type != "combinational" || !timing.cell_fall) continue;
            const TimingTable table = library.units.in_si(*timing.cell_fall);
            const TablePoint at = unseen_points(table).front();
            const SideState state = sensitising_states(cell, pin, timing, false).front();
            ArcPoint point;
            point.stimulus = {timing.related_pin, state.input_rises, pin.name, false, state.side};
            point.slew = at.slew;
            point.load = at.load;
            points.push_back(point);
        }
    }
    if (points.empty()) throw Error(library.origin + ": " + cell_name + " has no combinational cell_fall table");
    return points;
}

int run_decks_check(const std::vector<Corner>& corners,
                    const std::vector<std::vector<std::string>>& cells,
                    const std::vector<std::filesystem::path>& libraries, int other_seeds,
                    std::ostream& out) {
    if (corners.empty()) throw Error("no corner to check");
    if (cells.size() != corners.size() || libraries.size() != corners.size()) {
        throw Error("one cell list and one library per corner are needed");
    }
    const std::uint64_t seed = configured_seed(variation_config());

    // Distinct tests of the run. Cells characterised alone share the empty
    // instance path, so a transistor name draws the same values in every cell
    // and at every corner, and its spread ratio is one test.
    std::set<std::string> tests;
    std::map<std::string, Cell> netlists;
    for (size_t c = 0; c < corners.size(); ++c) {
        for (const auto& name : cells[c]) {
            auto [entry, added] = netlists.emplace(name, Cell{});
            if (added) entry->second = read_spice_cell(kit::stdcell_spice(), name);
            for (const auto& transistor : entry->second.transistors) {
                for (MismatchTerm term : mismatch_terms()) {
                    tests.insert(transistor.name + " " + term_parameter(term));
                }
            }
        }
    }
    const double level = corrected_level(kWholeRun, static_cast<int>(tests.size()));
    const auto interval = spread_interval(kSamples, level);
    out << "decks check: seed " << seed << ", " << kSamples << " samples, " << tests.size()
        << " distinct transistor terms, each at level " << format_value(level, "%.6f") << ", spread interval "
        << format_value(interval.first, "%.4f") << " to " << format_value(interval.second, "%.4f") << "\n";

    int status = 0;
    for (size_t c = 0; c < corners.size(); ++c) {
        const Corner& corner = corners[c];
        const KitMismatch kit = read_kit_mismatch(kit::mos_corners(), corner.process);
        const LibraryTables library = read_corner_library(libraries[c], corner);
        const SwitchThresholds thresholds = library_thresholds(library);

        std::vector<DrawRequest> requests;
        for (const auto& name : cells[c]) requests.push_back({"", &netlists.at(name)});
        const DrawTable table = make_draw_table(seed, requests, kit, worker_count());
        const fs::path folder = kit::build_dir() / "decks" / corner.name;
        fs::remove_all(folder);
        fs::create_directories(folder);
        write_file(folder / "draws.txt", draw_table_text(table));

        for (const auto& name : cells[c]) {
            const Cell& cell = netlists.at(name);
            const std::vector<ArcPoint> points = sample_points(library, name);
            std::vector<double> lengths;
            for (const auto& point : points) lengths.push_back(first_run_length(corner, point.slew, point.load));

            // Written, then read back, so the audit sees the files a rerun would use
            const fs::path cell_folder = folder / name;
            fs::create_directories(cell_folder);
            std::vector<std::string> decks(kSamples);
            run_jobs(kSamples, worker_count(), [&](size_t k, int) {
                const int sample = static_cast<int>(k) + 1;
                char file[32];
                std::snprintf(file, sizeof file, "sample_%03d.sp", sample);
                write_file(cell_folder / file,
                                sample_deck(cell, points, corner, thresholds, lengths, 200, table, sample));
                decks[k] = read_whole_file(cell_folder / file, "sample deck");
            });

            const DeckAudit audit = audit_sample_decks(cell, decks, kit, level);
            const TermAudit* worst = furthest_term(audit.terms, interval);
            out << corner.name << " " << name << ": " << points.size() << " benches, "
                << audit.terms.size() << " terms";
            if (worst != nullptr) {
                out << ", furthest " << worst->transistor << " " << term_parameter(worst->term) << " at "
                    << format_value(worst->ratio, "%.4f") << " of the kit's spread";
            }
            out << (audit.problems.empty() ? ", pass\n" : ", FAIL\n");
            for (const auto& problem : audit.problems) out << "  " << problem << "\n";
            if (!audit.problems.empty()) status = 1;
        }
    }

    // Other seeds, audited in memory at the first corner
    if (other_seeds > 0) {
        const Corner& corner = corners.front();
        const KitMismatch kit = read_kit_mismatch(kit::mos_corners(), corner.process);
        const LibraryTables library = read_corner_library(libraries.front(), corner);
        const SwitchThresholds thresholds = library_thresholds(library);
        std::map<std::string, std::vector<ArcPoint>> points;
        for (const auto& name : cells.front()) points[name] = sample_points(library, name);
        int passed = 0;
        for (int k = 1; k <= other_seeds; ++k) {
            std::vector<DrawRequest> requests;
            for (const auto& name : cells.front()) requests.push_back({"", &netlists.at(name)});
            const DrawTable table = make_draw_table(seed + k, requests, kit, worker_count());
            bool pass = true;
            for (const auto& name : cells.front()) {
                const Cell& cell = netlists.at(name);
                std::vector<double> lengths;
                for (const auto& point : points[name]) lengths.push_back(first_run_length(corner, point.slew, point.load));
                std::vector<std::string> decks(kSamples);
                run_jobs(kSamples, worker_count(), [&](size_t index, int) {
                    decks[index] = sample_deck(cell, points[name], corner, thresholds, lengths, 200, table,
                                               static_cast<int>(index) + 1);
                });
                pass = audit_sample_decks(cell, decks, kit, level).problems.empty() && pass;
            }
            passed += pass;
        }
        out << "other seeds " << seed + 1 << " to " << seed + other_seeds << " at " << corner.name << ": "
            << passed << " of " << other_seeds << " pass\n";
    }

    out << (status == 0 ? "decks check PASS\n" : "decks check FAIL\n");
    return status;
}

}  // namespace oa::checks
