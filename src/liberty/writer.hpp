// ------------------------------------------------------------------
// writer.hpp  Liberty file of one corner
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "common/corners.hpp"
#include "liberty/header.hpp"
#include "liberty/model.hpp"

namespace oa {

std::string library_name(const Corner& corner);        // operandarcs_sg13g2_<corner>
std::string library_file_name(const Corner& corner);   // operandarcs_sg13g2_<corner>.lib

// Template name for a table of the given size: the header's delay template
// when the size matches it, delay_template_<n1>x<n2> otherwise
std::string template_name(const LibertyHeader& header, std::size_t rows, std::size_t columns);

// Library text with the header's units, thresholds, defaults, wire loads and
// delay template, the corner's operating conditions and the cells. Cell data
// that a reader would reject is an error naming cell, pin and group.
std::string format_library(const LibertyHeader& header, const Corner& corner,
                           const std::vector<CellData>& cells);

// Writes format_library into folder/library_file_name(corner)
std::filesystem::path write_library(const LibertyHeader& header, const Corner& corner,
                                    const std::vector<CellData>& cells,
                                    const std::filesystem::path& folder);

}  // namespace oa
