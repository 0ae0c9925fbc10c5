// ------------------------------------------------------------------
// files.hpp  Whole files written under a temporary name
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>

namespace oa {

// Writes bytes to a new file of folder named pattern with a mkstemp suffix
// (pattern.XXXXXX), synced and with mode 0644 less the umask, and returns its
// path. A failure removes the file and names it.
std::filesystem::path write_temporary(const std::filesystem::path& folder,
                                      const std::string& pattern, const std::string& bytes);

// Every byte of a file; a file that cannot be read is an error naming it
std::string read_whole_file(const std::filesystem::path& path, const std::string& what = "");

}  // namespace oa
