// ------------------------------------------------------------------
// corners.hpp  Corner and cell lists from the locked limits
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace oa {

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0.0;
    double temp = 0.0;
};

struct LibraryPlan {
    std::string kit;
    std::vector<Corner> corners;
    std::vector<std::string> cells;
};

// Reads kit, [[corner]] and [library] cells of a limits file such as
// signoff/ci.limits.toml. A missing file, key or empty list, or a kit that
// the tool does not support, is an error.
LibraryPlan read_limits(const std::filesystem::path& path);

const Corner& find_corner(const LibraryPlan& plan, const std::string& name);

}  // namespace oa
