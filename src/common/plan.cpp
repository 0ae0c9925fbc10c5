// ------------------------------------------------------------------
// plan.cpp  Cells and corners to build, less those left out
// ------------------------------------------------------------------
#include "common/plan.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

#include "common/error.hpp"

namespace oa {

std::vector<std::string> BuildPlan::cells_at(const std::string& corner) const {
    std::vector<std::string> result;
    for (const auto& cell : cells) {
        if (std::find(left_out.begin(), left_out.end(), std::make_pair(cell, corner)) == left_out.end()) {
            result.push_back(cell);
        }
    }
    return result;
}

const ArcRow* BuildPlan::arc_row(const std::string& key) const {
    for (const auto& row : arcs_left_out) {
        if (row.key == key) return &row;
    }
    return nullptr;
}

std::string arc_key(const std::string& cell, const std::string& corner, const std::string& related_pin,
                    const std::string& output, const std::string& when, const std::string& timing_type) {
    std::string key = cell + "/" + corner + "/" + related_pin + "/" + output;
    if (timing_type != "combinational") key += "/" + timing_type;
    if (when.empty()) return key;
    key += "/when=";
    for (char c : when) {
        if (!std::isspace(static_cast<unsigned char>(c))) key += c;
    }
    return key;
}

namespace {

// ------------------------------------------------------------------
// Arc rows
// ------------------------------------------------------------------

bool plain_name(const std::string& text) {
    if (text.empty()) return false;
    for (char c : text) {
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') return false;
    }
    return true;
}

ArcRow read_arc_row(const std::string& key, const std::string& reason, const BuildPlan& plan,
                    const std::string& pending, int number) {
    const std::string row = "arc:" + key;
    std::vector<std::string> parts;
    std::size_t start = 0;
    while (true) {
        std::size_t slash = key.find('/', start);
        parts.push_back(key.substr(start, slash == std::string::npos ? std::string::npos : slash - start));
        if (slash == std::string::npos) break;
        start = slash + 1;
    }
    const std::string when_prefix = "when=";
    const std::string shape = " is not arc:CELL/CORNER/RELATED/OUTPUT[/TYPE][/when=WHEN]";
    if (parts.size() >= 5 && (parts[4] == "three_state_enable" || parts[4] == "three_state_disable")) {
        parts.erase(parts.begin() + 4);
    } else if (parts.size() >= 5 && parts[4].rfind(when_prefix, 0) != 0) {
        throw Error(pending, number, row + shape);
    }
    if (parts.size() == 5 && parts[4].rfind(when_prefix, 0) == 0) {
        parts[4] = parts[4].substr(when_prefix.size());
    } else if (parts.size() != 4) {
        throw Error(pending, number, row + shape);
    }
    for (std::size_t k = 0; k < 4; ++k) {
        if (!plain_name(parts[k])) throw Error(pending, number, row + " has an empty or garbled name");
    }
    if (parts.size() == 5 && parts[4].empty()) throw Error(pending, number, row + " has an empty when");

    ArcRow arc;
    arc.key = key;
    arc.cell = parts[0];
    arc.corner = parts[1];
    arc.related_pin = parts[2];
    arc.output = parts[3];
    if (parts.size() == 5) arc.when = parts[4];
    arc.reason = reason;
    arc.line = number;

    if (std::find(plan.cells.begin(), plan.cells.end(), arc.cell) == plan.cells.end()) {
        throw Error(pending, number, row + " names cell " + arc.cell + ", which the limits file lacks");
    }
    if (reason.empty()) throw Error(pending, number, row + " gives no reason with its measured miss");
    if (plan.arc_row(key) != nullptr) throw Error(pending, number, row + " is given twice");
    return arc;
}

// A row at a corner of another plan, such as a release corner in a CI run,
// belongs to that plan and is judged there
bool corner_in_sibling_limits(const std::filesystem::path& limits, const std::string& corner) {
    const std::filesystem::path folder = limits.has_parent_path() ? limits.parent_path() : ".";
    const std::string suffix = ".limits.toml";
    for (const auto& entry : std::filesystem::directory_iterator(folder)) {
        const std::string name = entry.path().filename().string();
        if (name.size() <= suffix.size() || name.compare(name.size() - suffix.size(), suffix.size(), suffix) != 0) {
            continue;
        }
        for (const auto& known : read_limits(entry.path()).corners) {
            if (known.name == corner) return true;
        }
    }
    return false;
}

}  // namespace

BuildPlan build_plan(const std::filesystem::path& limits, const std::filesystem::path& pending) {
    LibraryPlan library = read_limits(limits);
    BuildPlan plan;
    plan.name = limits.filename().string();
    const std::string suffix = ".limits.toml";
    if (plan.name.size() <= suffix.size() ||
        plan.name.compare(plan.name.size() - suffix.size(), suffix.size(), suffix) != 0) {
        throw Error(limits.string() + ": a limits file is named NAME.limits.toml");
    }
    plan.name.resize(plan.name.size() - suffix.size());
    plan.kit = library.kit;
    plan.cells = library.cells;
    plan.all_corners = library.corners;

    plan.pending = pending;

    std::ifstream in(pending);
    if (!in) throw Error("cannot read pending list " + pending.string());
    std::vector<std::string> corners_out;
    const std::string prefix = plan.name + ":liberty:";
    const std::string arc_prefix = "arc:";
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string key;
        if (!(words >> key) || key[0] == '#') continue;
        if (key.rfind(arc_prefix, 0) == 0) {
            if (key == "arc:*") continue;
            std::string reason;
            std::getline(words >> std::ws, reason);
            while (!reason.empty() && std::isspace(static_cast<unsigned char>(reason.back()))) reason.pop_back();
            ArcRow row = read_arc_row(key.substr(arc_prefix.size()), reason, plan, pending.string(), number);
            bool here = false;
            for (const auto& corner : library.corners) here |= corner.name == row.corner;
            if (here) {
                plan.arcs_left_out.push_back(row);
            } else if (!corner_in_sibling_limits(limits, row.corner)) {
                throw Error(pending.string(), number, key + " names corner " + row.corner +
                            ", which no limits file beside " + limits.string() + " has");
            }
            continue;
        }
        if (key.rfind(prefix, 0) != 0) continue;
        std::string item = key.substr(prefix.size());
        const std::string present = "/present";
        if (item.size() <= present.size() ||
            item.compare(item.size() - present.size(), present.size(), present) != 0) {
            continue;
        }
        item.resize(item.size() - present.size());
        if (item.find('*') != std::string::npos) continue;
        size_t slash = item.find('/');
        if (slash == std::string::npos) {
            find_corner(library, item);
            corners_out.push_back(item);
        } else {
            std::string cell = item.substr(0, slash);
            std::string corner = item.substr(slash + 1);
            find_corner(library, corner);
            if (std::find(plan.cells.begin(), plan.cells.end(), cell) == plan.cells.end()) {
                throw Error(pending.string(), number, "cell " + cell + " is not in " + limits.string());
            }
            plan.left_out.emplace_back(cell, corner);
        }
    }

    for (const auto& corner : library.corners) {
        if (std::find(corners_out.begin(), corners_out.end(), corner.name) != corners_out.end()) {
            for (const auto& cell : plan.cells) plan.left_out.emplace_back(cell, corner.name);
            continue;
        }
        plan.corners.push_back(corner);
    }
    return plan;
}

}  // namespace oa
