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

// Name of a corner, PROCESS_SUPPLYV_TEMPC (tt_0p40V_m40C). A supply that is
// not in hundredths of a volt or a temperature that is not whole is an error.
std::string corner_name(const std::string& process, double vdd, double temp);

// Reads kit, [[corner]] and [library] cells of a limits file such as
// signoff/ci.limits.toml. A missing file, key or empty list, a kit that the
// tool does not support, or a corner whose name differs from corner_name of
// its own process, vdd and temp, is an error.
LibraryPlan read_limits(const std::filesystem::path& path);

const Corner& find_corner(const LibraryPlan& plan, const std::string& name);

}  // namespace oa
