// ------------------------------------------------------------------
// tool_check.hpp  OpenSTA and Yosys reading a library
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>

namespace oa {

inline constexpr const char* opensta_done_marker = "operandarcs: library read";

// Runs program -no_init -no_splash -exit on the script, written into folder,
// and returns its output. A missing program, a non-zero exit, a line with
// "Error" or "Warning", or an output without end_marker is an error.
std::string run_opensta(const std::filesystem::path& folder, const std::string& script_name,
                        const std::string& script_text, const std::string& end_marker,
                        const std::string& program = "sta");

// OpenSTA read_liberty of the library through sta/read_liberty.tcl
std::string check_with_opensta(const std::filesystem::path& library, const std::filesystem::path& folder,
                               const std::string& program = "sta");

// yosys -p "read_liberty -lib FILE"; the same failures as run_opensta, with
// "End of script." as the end marker
std::string check_with_yosys(const std::filesystem::path& library, const std::filesystem::path& folder,
                             const std::string& program = "yosys");

}  // namespace oa
