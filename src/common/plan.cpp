// ------------------------------------------------------------------
// plan.cpp  Cells and corners to build, less those left out
// ------------------------------------------------------------------
#include "common/plan.hpp"

#include <algorithm>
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

    std::ifstream in(pending);
    if (!in) throw Error("cannot read pending list " + pending.string());
    std::vector<std::string> corners_out;
    const std::string prefix = plan.name + ":liberty:";
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string key;
        if (!(words >> key) || key[0] == '#') continue;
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
