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
#include "solver/thresholds.hpp"

namespace oa {

std::string library_name(const Corner& corner);        // operandarcs_sg13g2_<corner>
std::string library_file_name(const Corner& corner);   // operandarcs_sg13g2_<corner>.lib

// Template name for a table of the given size: the header's delay template
// when the size matches it, delay_template_<n1>x<n2> otherwise
std::string template_name(const LibertyHeader& header, std::size_t rows, std::size_t columns);

// Names of the driver waveforms that every input pin takes
constexpr const char* kDriverWaveformTemplate = "driver_waveform_template";
constexpr const char* kDriverWaveformRise     = "operandarcs_rise";
constexpr const char* kDriverWaveformFall     = "operandarcs_fall";

// Library text with the header's units, thresholds, defaults, wire loads and
// delay template, the corner's operating conditions, the input edges that the
// tables are timed with as normalized driver waveforms, and the cells. Cell
// data that a reader would reject is an error naming cell, pin and group.
std::string format_library(const LibertyHeader& header, const Corner& corner,
                           const std::vector<CellData>& cells, const InputEdges& edges);

// Writes format_library into a new file of folder named after the corner's
// library file with a mkstemp suffix (operandarcs_sg13g2_<corner>.lib.XXXXXX),
// with mode 0644 less the umask, and returns its path
std::filesystem::path write_library(const LibertyHeader& header, const Corner& corner,
                                    const std::vector<CellData>& cells, const InputEdges& edges,
                                    const std::filesystem::path& folder);

// ------------------------------------------------------------------
// Staged libraries
// ------------------------------------------------------------------

// Libraries of one run under temporary names in one folder. publish renames
// every one to its final name, and whatever is not published is removed when
// the stage ends, so a failed run leaves the previous files as they were.
class LibraryStage {
public:
    explicit LibraryStage(std::filesystem::path folder);
    ~LibraryStage();
    LibraryStage(const LibraryStage&) = delete;
    LibraryStage& operator=(const LibraryStage&) = delete;

    // write_library into the folder; one library a corner
    std::filesystem::path write(const LibertyHeader& header, const Corner& corner,
                                const std::vector<CellData>& cells, const InputEdges& edges);

    // Renames every temporary file to its final name and returns those names
    std::vector<std::filesystem::path> publish();

    // Removes every temporary file not published
    void discard();

    const std::filesystem::path& folder() const { return folder_; }

private:
    struct Staged {
        std::filesystem::path temporary;
        std::filesystem::path final;
    };
    std::filesystem::path folder_;
    std::vector<Staged> staged_;
};

}  // namespace oa
