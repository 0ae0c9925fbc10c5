// ------------------------------------------------------------------
// release_doc.cpp  Release datasheet from sign-off and check logs
// ------------------------------------------------------------------
#include "flow/release_doc.hpp"

#include <boost/property_tree/json_parser.hpp>
#include <boost/property_tree/ptree.hpp>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <regex>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/files.hpp"

namespace oa {

namespace {

using Tree = boost::property_tree::ptree;

bool known_corner(const std::vector<Corner>& corners, const std::string& name) {
    return std::any_of(corners.begin(), corners.end(), [&](const Corner& corner) { return corner.name == name; });
}

bool is_number(const std::string& text) {
    if (text.empty()) return false;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    return end == text.c_str() + text.size() && std::isfinite(value);
}

std::string trimmed(const std::string& text) {
    std::size_t first = 0;
    std::size_t last = text.size();
    while (first < last && std::isspace(static_cast<unsigned char>(text[first]))) ++first;
    while (last > first && std::isspace(static_cast<unsigned char>(text[last - 1]))) --last;
    return text.substr(first, last - first);
}

// ------------------------------------------------------------------
// Check logs
// ------------------------------------------------------------------

// A figure line that each block must hold once, found by its prefix
struct LineFormat {
    std::string prefix;        // worst
    std::string shape;         // the line as the check prints it
    std::regex pattern;        // its figures as groups
    std::size_t text_groups;   // leading groups that are not numbers
};

struct LogFormat {
    std::string what;    // unseen-point log
    std::string check;   // unseen-point check
    std::vector<LineFormat> lines;
};

struct LogBlock {
    std::vector<std::vector<std::string>> figures;   // per line of the format
    bool pass = false;
};

// Blocks run from the header line to the verdict line. Table and step lines
// between them are not read, but any line starting with the prefix of a
// figure line must parse.
std::map<std::string, LogBlock> read_blocks(const std::filesystem::path& path, const LogFormat& format,
                                            const std::vector<Corner>& corners) {
    std::istringstream text(read_whole_file(path, format.what));
    const std::string file = path.string();
    const std::regex header("^" + format.check + " (\\S+) corner (\\S+)$");
    const std::string pass_line = format.check + " PASS";
    const std::string fail_line = format.check + " FAIL";

    std::map<std::string, LogBlock> blocks;
    std::string corner;
    int header_line = 0;
    std::string line;
    int number = 0;
    while (std::getline(text, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();

        if (line.rfind(format.check + " ", 0) == 0) {
            std::smatch match;
            if (line == pass_line || line == fail_line) {
                if (corner.empty()) throw Error(file, number, "verdict line outside a corner's block");
                for (std::size_t kind = 0; kind < format.lines.size(); ++kind) {
                    if (blocks[corner].figures[kind].empty()) {
                        throw Error(file, number, "the block of corner " + corner + " has no line \"" +
                                                  format.lines[kind].shape + "\"");
                    }
                }
                blocks[corner].pass = line == pass_line;
                corner.clear();
                continue;
            }
            if (!std::regex_match(line, match, header)) {
                throw Error(file, number, "unparsed line \"" + line + "\", expected \"" + format.check +
                                          " FILE corner CORNER\", PASS or FAIL");
            }
            if (!corner.empty()) {
                throw Error(file, header_line, "the block of corner " + corner + " has no verdict line");
            }
            corner = match[2];
            if (!known_corner(corners, corner)) {
                throw Error(file, number, "corner " + corner + " is not in the limits file");
            }
            if (blocks.count(corner) != 0) throw Error(file, number, "corner " + corner + " is given twice");
            blocks[corner] = LogBlock{std::vector<std::vector<std::string>>(format.lines.size()), false};
            header_line = number;
            continue;
        }

        for (std::size_t kind = 0; kind < format.lines.size(); ++kind) {
            const LineFormat& shape = format.lines[kind];
            if (line.rfind(shape.prefix, 0) != 0) continue;
            if (corner.empty()) throw Error(file, number, shape.prefix + " line outside a corner's block");
            std::vector<std::string>& figures = blocks[corner].figures[kind];
            if (!figures.empty()) {
                throw Error(file, number, "the block of corner " + corner + " has two " + shape.prefix + " lines");
            }
            std::smatch match;
            bool parsed = std::regex_match(line, match, shape.pattern);
            for (std::size_t group = 1 + shape.text_groups; parsed && group < match.size(); ++group) {
                parsed = is_number(match[group]);
            }
            if (!parsed) {
                throw Error(file, number, "unparsed " + shape.prefix + " line of corner " + corner +
                                          ", expected \"" + shape.shape + "\"");
            }
            for (std::size_t group = 1; group < match.size(); ++group) figures.push_back(match[group]);
        }
    }
    if (!corner.empty()) throw Error(file, header_line, "the block of corner " + corner + " has no verdict line");
    return blocks;
}

// ------------------------------------------------------------------
// Sign-off report
// ------------------------------------------------------------------

const Tree& child(const Tree& tree, const std::string& key, const std::string& file, const std::string& where) {
    for (const auto& [name, value] : tree) {
        if (name == key) return value;
    }
    throw Error(file + ": " + where + " has no " + key);
}

std::string text_value(const Tree& tree, const std::string& key, const std::string& file, const std::string& where) {
    const Tree& value = child(tree, key, file, where);
    if (!value.empty() || value.data().empty()) throw Error(file + ": " + key + " of " + where + " is not a text");
    return value.data();
}

// Children of a JSON array, whose keys property_tree leaves empty
const Tree& array_value(const Tree& tree, const std::string& key, const std::string& file, const std::string& where) {
    const Tree& value = child(tree, key, file, where);
    for (const auto& [name, element] : value) {
        if (!name.empty()) throw Error(file + ": " + key + " of " + where + " is not a list");
    }
    if (value.empty() && !value.data().empty()) throw Error(file + ": " + key + " of " + where + " is not a list");
    return value;
}

const Tree& object_value(const Tree& tree, const std::string& key, const std::string& file, const std::string& where) {
    const Tree& value = child(tree, key, file, where);
    for (const auto& [name, element] : value) {
        if (name.empty()) throw Error(file + ": " + key + " of " + where + " is not an object");
    }
    if (value.empty() && !value.data().empty()) throw Error(file + ": " + key + " of " + where + " is not an object");
    return value;
}

// An item that a pending row covers keeps status fail in report.json and
// gains the row's reason. signoff counts it open, except at a release,
// where only an item marked may_stand stays open.
enum class ItemState { passed, open, failed, not_applicable };

ItemState item_state(const Tree& item, bool release, const std::string& file, const std::string& where) {
    const std::string status = text_value(item, "status", file, where);
    if (status == "pass") return ItemState::passed;
    if (status == "n/a") return ItemState::not_applicable;
    if (status == "open") return ItemState::open;
    if (status != "fail" && status != "error") throw Error(file + ": " + where + " has status \"" + status + "\"");

    bool pending = false;
    bool may_stand = false;
    for (const auto& [name, value] : item) {
        pending |= name == "pending";
        may_stand |= name == "may_stand" && value.data() == "true";
    }
    return pending && (!release || may_stand) ? ItemState::open : ItemState::failed;
}

// ------------------------------------------------------------------
// Document text
// ------------------------------------------------------------------

// Backslash before reStructuredText markup, so that free text such as a
// pending reason reads as written. A leading list or comment marker is
// escaped as well, because a table cell would turn it into a list.
std::string plain_text(const std::string& text) {
    std::string result;
    static const std::regex list_start("^([-+*]\\s|\\.\\.|#\\.|\\(|[0-9]+[.)]\\s|[A-Za-z][.)]\\s|[:>|]).*");
    if (std::regex_match(text, list_start)) result += '\\';
    for (std::size_t n = 0; n < text.size(); ++n) {
        const char character = text[n];
        const bool ends_word = n + 1 == text.size() || !std::isalnum(static_cast<unsigned char>(text[n + 1]));
        if (character == '\\' || character == '*' || character == '`' || character == '|' ||
            (character == '_' && ends_word)) {
            result += '\\';
        }
        result += character;
    }
    return result;
}

std::string literal(const std::string& text) {
    if (text.empty() || text.find('`') != std::string::npos || std::isspace(static_cast<unsigned char>(text.front())) ||
        std::isspace(static_cast<unsigned char>(text.back()))) {
        return plain_text(text);
    }
    return "``" + text + "``";
}

std::string one_line(const std::string& text) {
    std::string result;
    for (char character : text) {
        const bool space = std::isspace(static_cast<unsigned char>(character));
        if (space && (result.empty() || result.back() == ' ')) continue;
        result += space ? ' ' : character;
    }
    return trimmed(result);
}

std::string percent(double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.2f%%", value);
    return buffer;
}

std::string joined(const std::vector<std::string>& words) {
    std::string result;
    for (std::size_t n = 0; n < words.size(); ++n) {
        if (n > 0) result += n + 1 == words.size() ? (words.size() > 2 ? ", and " : " and ") : ", ";
        result += words[n];
    }
    return result;
}

// Paths under the working folder are shown relative to it, because the
// default pending list is an absolute path into the source tree
std::string shown_path(const std::filesystem::path& path) {
    if (!path.is_absolute()) return plain_text(path.string());
    std::error_code error;
    const std::filesystem::path here = std::filesystem::current_path(error);
    const std::filesystem::path relative = error ? std::filesystem::path() : path.lexically_relative(here);
    if (relative.empty() || *relative.begin() == "..") return plain_text(path.string());
    return plain_text(relative.string());
}

std::string row(const std::vector<std::string>& cells) {
    std::string text;
    for (std::size_t n = 0; n < cells.size(); ++n) text += (n == 0 ? "   * - " : "     - ") + cells[n] + "\n";
    return text;
}

std::string title(const std::string& text, char mark, bool over = false) {
    const std::string rule(text.size(), mark);
    return (over ? rule + "\n" : "") + text + "\n" + rule + "\n\n";
}

// Rows of the pending list that concern the release, in file order
std::vector<std::pair<std::string, std::string>> release_rows(const BuildPlan& plan) {
    std::istringstream text(read_whole_file(plan.pending, "pending list"));
    const std::string own = plan.name + ":";
    const std::string arc = "arc:";
    std::vector<std::pair<std::string, std::string>> rows;
    std::string line;
    int number = 0;
    while (std::getline(text, line)) {
        ++number;
        std::istringstream words(line);
        std::string key;
        if (!(words >> key) || key[0] == '#') continue;
        bool wanted = key.rfind(own, 0) == 0;
        if (key.rfind(arc, 0) == 0) {
            const std::string rest = key.substr(arc.size());
            const std::size_t first = rest.find('/');
            const std::size_t second = first == std::string::npos ? first : rest.find('/', first + 1);
            wanted = second != std::string::npos &&
                     known_corner(plan.all_corners, rest.substr(first + 1, second - first - 1));
        }
        if (!wanted) continue;
        std::string reason;
        std::getline(words, reason);
        reason = trimmed(reason);
        if (reason.empty()) throw Error(plan.pending.string(), number, key + " gives no reason");
        rows.emplace_back(key, reason);
    }
    return rows;
}

}  // namespace

std::map<std::string, UnseenWorst> read_unseen_log(const std::filesystem::path& path,
                                                   const std::vector<Corner>& corners) {
    const LogFormat format{
        "unseen-point log", "unseen-point check",
        {{"worst", "worst: LABEL, error X ps of Y ps allowed (Z% of ngspice)",
          std::regex("^worst: (.+), error (\\S+) ps of (\\S+) ps allowed \\((\\S+)% of ngspice\\)$"), 1}}};
    std::map<std::string, UnseenWorst> result;
    for (const auto& [corner, block] : read_blocks(path, format, corners)) {
        const auto& figures = block.figures[0];
        result[corner] = UnseenWorst{figures[0], figures[1], figures[2], figures[3], block.pass};
    }
    return result;
}

std::map<std::string, PathWorst> read_path_log(const std::filesystem::path& path, const std::vector<Corner>& corners) {
    const LogFormat format{
        "timed-path log", "timed-path check",
        {{"worst", "worst path error X% (limit Y%)", std::regex("^worst path error (\\S+)% \\(limit (\\S+)%\\)$"), 0},
         {"receiver-range", "receiver-range worst path error X% (limit Y%), largest floor Z%",
          std::regex("^receiver-range worst path error (\\S+)% \\(limit (\\S+)%\\), largest floor (\\S+)%$"), 0}}};
    std::map<std::string, PathWorst> result;
    for (const auto& [corner, block] : read_blocks(path, format, corners)) {
        const auto& range = block.figures[1];
        result[corner] = PathWorst{block.figures[0][0], range[0], range[1], range[2], block.pass};
    }
    return result;
}

SignoffReport read_signoff_report(const std::filesystem::path& path, const std::vector<Corner>& corners) {
    const std::string file = path.string();
    std::istringstream text(read_whole_file(path, "sign-off report"));
    Tree tree;
    try {
        boost::property_tree::read_json(text, tree);
    } catch (const boost::property_tree::json_parser_error& error) {
        throw Error(file, static_cast<int>(error.line()), "not JSON: " + error.message());
    }

    SignoffReport report;
    report.version = text_value(tree, "version", file, "the report");
    report.name = text_value(tree, "name", file, "the report");
    report.verdict = text_value(tree, "verdict", file, "the report");
    static const std::set<std::string> verdicts = {"PASS", "OPEN", "PARTIAL", "FAIL"};
    if (verdicts.count(report.verdict) == 0) throw Error(file + ": verdict \"" + report.verdict + "\" is unknown");
    const std::string release = text_value(tree, "release", file, "the report");
    if (release != "true" && release != "false") throw Error(file + ": release is neither true nor false");
    report.release = release == "true";

    for (const auto& [key, check] : array_value(tree, "not_run", file, "the report")) {
        if (!check.empty() || check.data().empty()) throw Error(file + ": not_run holds an entry that is not a name");
        report.not_run.push_back(check.data());
    }
    for (const auto& [key, figure] : object_value(tree, "figures", file, "the report")) {
        report.figures[key] = figure.data();
    }
    for (const auto& corner : corners) report.corners[corner.name] = CornerItems{};

    // Items per corner
    const Tree& checks = object_value(tree, "checks", file, "the report");
    if (checks.empty()) throw Error(file + ": the report holds no check");
    for (const auto& [check_name, check] : checks) {
        const std::string where = "check " + check_name;
        int index = 0;
        for (const auto& [key, item] : array_value(check, "items", file, where)) {
            const std::string item_where = where + ", item " + std::to_string(index++);
            const std::string name = text_value(item, "name", file, item_where);
            const ItemState state = item_state(item, report.release, file, item_where + " (" + name + ")");

            std::set<std::string> found;
            std::istringstream segments(name);
            std::string segment;
            while (std::getline(segments, segment, '/')) {
                if (report.corners.count(segment) != 0) found.insert(segment);
            }
            for (const auto& corner : found) {
                CornerItems& items = report.corners[corner];
                items.passed += state == ItemState::passed;
                items.open += state == ItemState::open;
                items.failed += state == ItemState::failed;
                items.not_applicable += state == ItemState::not_applicable;
                items.no_lib |= check_name == "liberty" && name == corner + "/present";
            }
        }
    }
    return report;
}

std::string corner_verdict(const CornerItems& items) {
    if (items.failed > 0) return "FAIL";
    if (items.open > 0) return "OPEN";
    return "PASS";
}

std::string release_document(const BuildPlan& plan, const ReleaseInputs& inputs) {
    // Inputs
    const std::string run = one_line(inputs.run);
    if (run.empty()) throw Error("the run text is empty, so the document would not name its run");
    const SignoffReport report = read_signoff_report(inputs.report, plan.all_corners);
    if (report.name != plan.name) {
        throw Error(inputs.report.string() + ": the report is of " + report.name + ", not of " + plan.name +
                    " as the limits file's name requires");
    }
    const auto unseen = read_unseen_log(inputs.unseen_log, plan.all_corners);
    const auto paths = read_path_log(inputs.paths_log, plan.all_corners);
    const auto pending_rows = release_rows(plan);

    // Corners built or left out, each with what it needs
    std::vector<std::string> unseen_failed;
    std::vector<std::string> paths_failed;
    std::vector<std::vector<std::string>> corner_rows;
    for (const auto& corner : plan.all_corners) {
        const bool left_out = std::none_of(plan.corners.begin(), plan.corners.end(),
                                           [&](const Corner& built) { return built.name == corner.name; });
        const CornerItems& items = report.corners.at(corner.name);
        const int total = items.passed + items.open + items.failed + items.not_applicable;
        if (total == 0) throw Error(inputs.report.string() + ": no item of corner " + corner.name);
        if (items.no_lib && !left_out) {
            throw Error(inputs.report.string() + ": corner " + corner.name + " has no lib, and no row " + plan.name +
                        ":liberty:" + corner.name + "/present of " + plan.pending.string() + " leaves it out");
        }
        if (left_out && !items.no_lib) {
            throw Error(inputs.report.string() + ": corner " + corner.name + " has a lib, but " +
                        plan.pending.string() + " leaves it out");
        }
        for (const auto& [log, found] : {std::make_pair(inputs.unseen_log, unseen.count(corner.name) != 0),
                                         std::make_pair(inputs.paths_log, paths.count(corner.name) != 0)}) {
            if (!left_out && !found) throw Error(log.string() + ": no block of corner " + corner.name);
            if (left_out && found) {
                throw Error(log.string() + ": a block of corner " + corner.name + ", which " +
                            plan.pending.string() + " leaves out");
            }
        }

        std::vector<std::string> cells = {
            corner.name, left_out ? "left out" : corner_verdict(items), std::to_string(items.passed),
            std::to_string(items.open), std::to_string(items.failed), std::to_string(items.not_applicable)};
        if (left_out) {
            cells.insert(cells.end(), 5, "left out");
            corner_rows.push_back(cells);
            continue;
        }

        const UnseenWorst& worst = unseen.at(corner.name);
        const PathWorst& path = paths.at(corner.name);
        if (!worst.pass) unseen_failed.push_back(corner.name);
        if (!path.pass) paths_failed.push_back(corner.name);
        cells.push_back(worst.percent + "% (" + worst.error_ps + " ps of " + worst.allowed_ps + " ps allowed)");
        cells.push_back(literal(worst.label));
        cells.push_back(path.percent + "%");
        cells.push_back(path.range_percent + "% (floor " + path.floor_percent + "%)");

        const std::string figure = "kit_median_error_" + corner.name + "_plain_pct";
        auto median = report.figures.find(figure);
        if (median == report.figures.end()) {
            cells.push_back("no kit table");
        } else if (!is_number(median->second)) {
            throw Error(inputs.report.string() + ": figure " + figure + " is not a number");
        } else {
            cells.push_back(percent(std::strtod(median->second.c_str(), nullptr)));
        }
        corner_rows.push_back(cells);
    }

    std::ostringstream doc;
    doc << "..\n"
        << "   ------------------------------------------------------------------\n"
        << "   release.rst  Release datasheet of the OperandArcs library\n"
        << "   ------------------------------------------------------------------\n"
        << "   Generated by operandarcs release-doc from the release run named\n"
        << "   below. Do not edit it by hand, because the next release run writes\n"
        << "   it again.\n"
        << "   Run: " << run << "\n\n";
    doc << title("OperandArcs Release", '=', true);

    // Run
    doc << title("1. Run", '=')
        << "The release library holds one Liberty file for each corner of\n"
        << plan.name << ".limits.toml that the pending list does not leave out. It was\n"
        << "characterised, checked and signed off by the run below, and every\n"
        << "figure of this datasheet is from that run.\n\n";
    doc << "The run and its sign-off are given below.\n\n"
        << ".. list-table:: Release run\n"
        << "   :header-rows: 1\n"
        << "   :widths: 30 70\n\n"
        << row({"Item", "Value"})
        << row({"Run", plain_text(run)})
        << row({"Sign-off verdict", report.verdict})
        << row({"Signoff version", plain_text(report.version)})
        << row({"Judged as a release", report.release ? "yes" : "no"});
    std::vector<std::string> not_run;
    for (const auto& check : report.not_run) not_run.push_back(plain_text(check));
    doc << row({"Checks not run", not_run.empty() ? "none" : joined(not_run)})
        << row({"Sign-off report", shown_path(inputs.report)})
        << row({"Unseen-point log", shown_path(inputs.unseen_log)})
        << row({"Timed-path log", shown_path(inputs.paths_log)})
        << row({"Pending list", shown_path(plan.pending)}) << "\n";

    // Corners
    doc << title("2. Corners", '=')
        << "Every figure of this section is from the run of Section 1. A corner\n"
        << "is signed off PASS when each of its sign-off items passed or does not\n"
        << "apply, OPEN when each item that failed stands on the pending list, and\n"
        << "FAIL when any other item failed. A corner that the pending list leaves\n"
        << "out has no Liberty file and is marked left out. The worst unseen point\n"
        << "is the own check's largest error against its allowed error, given in\n"
        << "percent of the ngspice value and in ps, with the arc and point where it\n"
        << "lies. The kit median error is the sign-off's median error of the tables\n"
        << "against the kit's own library at the same corner, and no kit table is\n"
        << "given where the kit ships none. The worst timed path is that of the paths\n"
        << "held at 10%, and the receiver-range chains are given with their own worst\n"
        << "error and the largest floor that no library with one capacitance per pin\n"
        << "edge can beat on them.\n\n";
    doc << "The corners are listed below in the order of the limits file.\n\n"
        << ".. list-table:: Corners of the release run\n"
        << "   :header-rows: 1\n"
        << "   :widths: 11 7 6 5 6 5 13 21 8 10 8\n\n"
        << row({"Corner", "Sign-off", "Items passed", "Open", "Failed", "N/A", "Worst unseen point",
                "Worst unseen arc", "Worst timed path", "Receiver-range chains", "Kit median error"});
    for (const auto& cells : corner_rows) doc << row(cells);
    doc << "\n";
    if (unseen_failed.empty() && paths_failed.empty()) {
        doc << "The unseen-point and timed-path checks passed at every corner that was\nbuilt.\n\n";
    } else {
        if (!unseen_failed.empty()) doc << "The unseen-point check failed at " << joined(unseen_failed) << ".\n";
        if (!paths_failed.empty()) doc << "The timed-path check failed at " << joined(paths_failed) << ".\n";
        doc << "\n";
    }

    // Pending rows
    doc << title("3. Left Out and Open", '=');
    if (pending_rows.empty()) {
        doc << "No row of " << shown_path(plan.pending) << " concerns the release.\n";
        return doc.str();
    }
    doc << "A liberty row names a cell or corner left out of the written library,\n"
        << "and a wildcard liberty row leaves out nothing by itself. An arc row\n"
        << "names a timing group left out, and any other row names a sign-off item\n"
        << "that stays open. The rows of " << shown_path(plan.pending) << " that concern the\n"
        << "release are listed below with their reasons.\n\n"
        << ".. list-table:: Pending rows of the release\n"
        << "   :header-rows: 1\n"
        << "   :widths: 40 60\n\n"
        << row({"Key", "Reason"});
    for (const auto& [key, reason] : pending_rows) doc << row({literal(key), plain_text(reason)});
    return doc.str();
}

void write_release_document(const BuildPlan& plan, const ReleaseInputs& inputs, const std::filesystem::path& out) {
    const std::string document = release_document(plan, inputs);
    const std::filesystem::path folder = out.parent_path().empty() ? "." : out.parent_path();
    const std::filesystem::path temporary = write_temporary(folder, "." + out.filename().string(), document);
    std::error_code error;
    std::filesystem::rename(temporary, out, error);
    if (error) {
        std::filesystem::remove(temporary);
        throw Error("cannot rename " + temporary.string() + " to " + out.string() + ": " + error.message());
    }
}

}  // namespace oa
