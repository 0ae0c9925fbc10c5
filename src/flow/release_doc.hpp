// ------------------------------------------------------------------
// release_doc.hpp  Release datasheet from sign-off and check logs
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "common/plan.hpp"

namespace oa {

// Worst line of one corner of the unseen-point log, figures as printed
struct UnseenWorst {
    std::string label;
    std::string error_ps;
    std::string allowed_ps;
    std::string percent;
    bool pass = false;
};

// Worst lines of one corner of the timed-path log: the paths held at 10%
// and the receiver-range chains with their largest floor
struct PathWorst {
    std::string percent;
    std::string range_percent;
    std::string range_limit;
    std::string floor_percent;
    bool pass = false;
};

// Items of one corner of the sign-off report
struct CornerItems {
    int passed = 0;
    int open = 0;
    int failed = 0;
    int not_applicable = 0;
    bool no_lib = false;
};

struct SignoffReport {
    std::string version;
    std::string name;
    std::string verdict;
    bool release = false;
    std::vector<std::string> not_run;
    std::map<std::string, std::string> figures;   // text as stored, parsed where read
    std::map<std::string, CornerItems> corners;
};

struct ReleaseInputs {
    std::filesystem::path report;
    std::filesystem::path unseen_log;
    std::filesystem::path paths_log;
    std::string run;
};

// Blocks of every corner found in a log. A block without its worst or
// verdict line, a worst line that does not parse, a corner twice or one
// that the given list lacks is an error naming the file and line. A block
// of the timed-path log must also hold one receiver-range line.
std::map<std::string, UnseenWorst> read_unseen_log(const std::filesystem::path& path,
                                                   const std::vector<Corner>& corners);
std::map<std::string, PathWorst> read_path_log(const std::filesystem::path& path,
                                               const std::vector<Corner>& corners);

// Items of signoff's report.json counted per corner, an item belonging to
// each corner that is one segment of its name. An item that failed counts
// as open where signoff counts it so: it carries a pending reason, and the
// run is no release or the item may stand at one.
SignoffReport read_signoff_report(const std::filesystem::path& path, const std::vector<Corner>& corners);

// PASS, OPEN or FAIL of one corner's items
std::string corner_verdict(const CornerItems& items);

// Text of doc/release.rst. Any missing or garbled input, or a report of a
// name other than the plan's, is an error and no text is made.
std::string release_document(const BuildPlan& plan, const ReleaseInputs& inputs);

// The document written under a temporary name and renamed to out
void write_release_document(const BuildPlan& plan, const ReleaseInputs& inputs, const std::filesystem::path& out);

}  // namespace oa
