// ------------------------------------------------------------------
// draws.cpp  Counter-based mismatch draws and the draw table
// ------------------------------------------------------------------
#include "variation/draws.hpp"

#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "common/checksum.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/workers.hpp"

namespace oa {

namespace {

// ------------------------------------------------------------------
// Philox4x32-10 (Salmon et al., Parallel Random Numbers: As Easy as 1, 2, 3)
// ------------------------------------------------------------------

using Block = std::array<std::uint32_t, 4>;

Block philox(Block counter, std::array<std::uint32_t, 2> key) {
    constexpr std::uint32_t kMultiplier0 = 0xD2511F53u, kMultiplier1 = 0xCD9E8D57u;
    constexpr std::uint32_t kWeyl0 = 0x9E3779B9u, kWeyl1 = 0xBB67AE85u;
    for (int round = 0; round < 10; ++round) {
        const std::uint64_t product0 = static_cast<std::uint64_t>(kMultiplier0) * counter[0];
        const std::uint64_t product1 = static_cast<std::uint64_t>(kMultiplier1) * counter[2];
        counter = {static_cast<std::uint32_t>(product1 >> 32) ^ counter[1] ^ key[0],
                   static_cast<std::uint32_t>(product1),
                   static_cast<std::uint32_t>(product0 >> 32) ^ counter[3] ^ key[1],
                   static_cast<std::uint32_t>(product0)};
        key[0] += kWeyl0;
        key[1] += kWeyl1;
    }
    return counter;
}

// Uniform on (0, 1) from 53 bits, never 0
double open_uniform(std::uint32_t high, std::uint32_t low) {
    const std::uint64_t bits = (static_cast<std::uint64_t>(high) << 21) ^ (low >> 11);
    return (static_cast<double>(bits & ((1ULL << 53) - 1)) + 0.5) / 9007199254740992.0;
}

}  // namespace

double standard_normal(const DrawKey& key) {
    if (key.sample < 1 || key.sample > kSamples) {
        throw Error("draw sample " + std::to_string(key.sample) + " is outside 1 to " +
                    std::to_string(kSamples));
    }
    if (key.transistor.empty()) throw Error("draw without a transistor name");

    // The path and name are hashed with a separator, so "a" + "bc" and "ab" + "c" differ
    std::uint64_t name = fnv1a(kFnvOffset, key.instance_path);
    name = fnv1a(name, std::string(1, '\0'));
    name = fnv1a(name, key.transistor);
    const Block counter = {static_cast<std::uint32_t>(key.sample),
                           static_cast<std::uint32_t>(key.term),
                           static_cast<std::uint32_t>(name), static_cast<std::uint32_t>(name >> 32)};
    const Block bits = philox(counter, {static_cast<std::uint32_t>(key.seed),
                                        static_cast<std::uint32_t>(key.seed >> 32)});

    // Box-Muller, cosine branch only
    const double radius = std::sqrt(-2.0 * std::log(open_uniform(bits[0], bits[1])));
    return radius * std::cos(2.0 * M_PI * open_uniform(bits[2], bits[3]));
}

// ------------------------------------------------------------------
// Table
// ------------------------------------------------------------------

const TransistorDraws& DrawTable::find(const std::string& cell, const std::string& instance_path,
                                       const std::string& transistor) const {
    for (const auto& entry : transistors) {
        if (entry.cell == cell && entry.instance_path == instance_path && entry.transistor == transistor) {
            return entry;
        }
    }
    throw Error("draw table has no transistor " + transistor + " of " + cell + " at instance path '" +
                instance_path + "'");
}

DrawTable make_draw_table(std::uint64_t seed, const std::vector<DrawRequest>& requests,
                          const KitMismatch& kit, int workers) {
    DrawTable table;
    table.seed = seed;
    std::set<std::pair<std::string, std::string>> seen;
    for (const auto& request : requests) {
        if (request.cell == nullptr) throw Error("draw request without a cell");
        if (!seen.insert({request.instance_path, request.cell->name}).second) {
            throw Error("cell " + request.cell->name + " requested twice at instance path '" +
                        request.instance_path + "'");
        }
        for (const auto& transistor : request.cell->transistors) {
            TransistorDraws entry;
            entry.instance_path = request.instance_path;
            entry.cell = request.cell->name;
            entry.transistor = transistor.name;
            entry.geometry = transistor.geometry;
            entry.values.resize(kSamples + 1);
            table.transistors.push_back(std::move(entry));
        }
    }

    run_jobs(table.transistors.size(), workers, [&](std::size_t index, int) {
        TransistorDraws& entry = table.transistors[index];
        for (MismatchTerm term : mismatch_terms()) {
            const int column = static_cast<int>(term);
            const double nominal = KitMismatch::nominal(entry.geometry, term);
            const double sigma = kit.sigma(entry.geometry, term);
            entry.values[0][column] = nominal;
            for (int sample = 1; sample <= kSamples; ++sample) {
                const DrawKey key{seed, entry.instance_path, entry.transistor, term, sample};
                entry.values[sample][column] = nominal + sigma * standard_normal(key);
            }
        }
    });
    return table;
}

std::string draw_table_text(const DrawTable& table) {
    std::string text = "# draw table of seed " + std::to_string(table.seed) +
                       ": sample cell path transistor delvto factuo w l\n";
    char line[256];
    for (const auto& entry : table.transistors) {
        for (int sample = 0; sample <= kSamples; ++sample) {
            const auto& row = entry.values[sample];
            std::snprintf(line, sizeof line, "%d %s %s %s %.9g %.9g %.9g %.9g\n", sample,
                          entry.cell.c_str(),
                          entry.instance_path.empty() ? "." : entry.instance_path.c_str(),
                          entry.transistor.c_str(), row[0], row[1], row[2], row[3]);
            text += line;
        }
    }
    return text;
}

// ------------------------------------------------------------------
// Configuration
// ------------------------------------------------------------------

std::filesystem::path variation_config() { return kit::source_dir() / "config" / "variation.toml"; }

std::uint64_t configured_seed(const std::filesystem::path& config) {
    toml::table file;
    try {
        file = toml::parse_file(config.string());
    } catch (const toml::parse_error& error) {
        throw Error(config.string() + ": " + std::string(error.description()));
    }

    // Known keys only
    for (const auto& [key, node] : file) {
        if (key.str() == "seed") continue;
        std::ostringstream entry;
        entry << key.str();
        if (node.is_value()) {
            entry << " = ";
            node.visit([&](const auto& value) { entry << value; });
        }
        throw Error(config.string() + ": " + entry.str() +
                    " is not a key of the variation file, which takes seed only");
    }

    const auto seed = file["seed"].value<std::int64_t>();
    if (!seed) throw Error(config.string() + ": seed is missing or not a whole number");
    if (*seed < 0) throw Error(config.string() + ": seed is negative");
    return static_cast<std::uint64_t>(*seed);
}

}  // namespace oa
