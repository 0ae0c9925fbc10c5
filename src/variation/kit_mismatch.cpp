// ------------------------------------------------------------------
// kit_mismatch.cpp  Mismatch terms of the kit's MOS model cards
// ------------------------------------------------------------------
#include "variation/kit_mismatch.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <regex>
#include <sstream>

#include "common/error.hpp"
#include "common/files.hpp"

namespace oa {

namespace {

const char* kTermNames[kMismatchTerms] = {"delvto", "factuo", "w", "l"};

// Zero-draw value in the agauss call of each term
const char* kTermNominal[kMismatchTerms] = {"0", "1", "w", "l"};

const char kAreaScale[] = "/sqrt(m*l*w*1e12)";
const char kSigmaText[] = "(mm_ok != 1 ? 0 : 1)";

std::string lower(std::string text) {
    for (auto& character : text) character = static_cast<char>(std::tolower(character));
    return text;
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    return lines;
}

// ------------------------------------------------------------------
// Section and its includes
// ------------------------------------------------------------------

std::vector<std::filesystem::path> section_includes(const std::filesystem::path& corner_file,
                                                    const std::string& section) {
    const auto lines = lines_of(read_whole_file(corner_file, "kit model file"));
    bool inside = false, found = false;
    std::vector<std::filesystem::path> files;
    for (const auto& raw : lines) {
        std::istringstream words(trim(raw));
        std::string keyword, name;
        words >> keyword >> name;
        keyword = lower(keyword);
        if (keyword == ".lib" && lower(name) == section) {
            inside = found = true;
        } else if (inside && keyword == ".endl") {
            inside = false;
        } else if (inside && keyword == ".include") {
            std::string file = name;
            file.erase(std::remove(file.begin(), file.end(), '\''), file.end());
            file.erase(std::remove(file.begin(), file.end(), '"'), file.end());
            files.push_back(corner_file.parent_path() / file);
        }
    }
    if (!found) throw Error(corner_file.string() + ": no section " + section);
    if (files.empty()) throw Error(corner_file.string() + ": section " + section + " includes no file");
    return files;
}

// .param name = value lines, names in lower case
std::map<std::string, std::string> parameters(const std::string& text) {
    std::map<std::string, std::string> found;
    static const std::regex param(R"(^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$)", std::regex::icase);
    for (const auto& line : lines_of(text)) {
        std::smatch match;
        if (std::regex_match(line, match, param)) found[lower(match[1])] = match[2];
    }
    return found;
}

// Text of one subcircuit, from .subckt to .ends
std::string subcircuit_text(const std::string& text, const std::string& name) {
    std::string out;
    bool inside = false;
    for (const auto& line : lines_of(text)) {
        std::istringstream words(trim(line));
        std::string keyword, subcircuit;
        words >> keyword >> subcircuit;
        keyword = lower(keyword);
        if (keyword == ".subckt" && lower(subcircuit) == name) inside = true;
        if (inside) out += line + "\n";
        if (inside && keyword == ".ends") return out;
    }
    return out;
}

// ------------------------------------------------------------------
// agauss calls
// ------------------------------------------------------------------

TermSpread read_term(const std::string& subcircuit, const std::string& device, MismatchTerm term,
                     const std::map<std::string, std::string>& values, const std::string& origin) {
    const std::string name = kTermNames[static_cast<int>(term)];
    const std::string label = origin + ": term " + name + " of " + device;
    static const std::regex call(R"(^\s*\+\s*(\w+)\s*=\s*'agauss\((.*)\)'\s*$)");

    // Every branch of the subcircuit must draw the term the same way
    std::vector<std::string> arguments;
    for (const auto& line : lines_of(subcircuit)) {
        std::smatch match;
        if (std::regex_match(line, match, call) && lower(match[1]) == name) {
            std::string text = match[2];
            text.erase(std::remove(text.begin(), text.end(), ' '), text.end());
            arguments.push_back(text);
        }
    }
    if (arguments.empty()) throw Error(label + " has no agauss call");
    for (const auto& text : arguments) {
        if (text != arguments.front()) throw Error(label + " is drawn differently in two branches");
    }

    // agauss(nominal, spread, sigma)
    std::string text = arguments.front();
    std::string sigma_text = kSigmaText;
    sigma_text.erase(std::remove(sigma_text.begin(), sigma_text.end(), ' '), sigma_text.end());
    const std::string tail = "," + sigma_text;
    const std::string head = std::string(kTermNominal[static_cast<int>(term)]) + ",";
    if (text.size() < head.size() + tail.size() || text.compare(0, head.size(), head) != 0 ||
        text.compare(text.size() - tail.size(), tail.size(), tail) != 0) {
        throw Error(label + " is garbled: agauss(" + text + ")");
    }
    std::string spread = text.substr(head.size(), text.size() - head.size() - tail.size());

    TermSpread result;
    const std::string scale = kAreaScale;
    if (spread.size() > scale.size() && spread.compare(spread.size() - scale.size(), scale.size(), scale) == 0) {
        result.area_scaled = true;
        spread.erase(spread.size() - scale.size());
    }
    result.parameter = lower(spread);
    if (!std::regex_match(result.parameter, std::regex(R"(\w+)"))) {
        throw Error(label + " has a spread of unknown form: " + spread);
    }
    auto found = values.find(result.parameter);
    if (found == values.end()) throw Error(label + ": parameter " + result.parameter + " is not set");
    try {
        size_t used = 0;
        result.spread = std::stod(found->second, &used);
        if (used != found->second.size()) throw std::invalid_argument("trailing text");
    } catch (const std::exception&) {
        throw Error(label + ": parameter " + result.parameter + " = " + found->second + " is not a number");
    }
    if (!(result.spread > 0.0) || !std::isfinite(result.spread)) {
        throw Error(label + ": parameter " + result.parameter + " = " + found->second + " is not a spread");
    }
    return result;
}

}  // namespace

const char* term_parameter(MismatchTerm term) { return kTermNames[static_cast<int>(term)]; }

const std::array<MismatchTerm, kMismatchTerms>& mismatch_terms() {
    static const std::array<MismatchTerm, kMismatchTerms> terms = {
        MismatchTerm::Delvto, MismatchTerm::Factuo, MismatchTerm::Width, MismatchTerm::Length};
    return terms;
}

const TermSpread& KitMismatch::term(MosType type, MismatchTerm term) const {
    return (type == MosType::Pmos ? pmos : nmos)[static_cast<int>(term)];
}

double KitMismatch::sigma(const Geometry& geometry, MismatchTerm which) const {
    const TermSpread& spread = term(geometry.type, which);
    if (!spread.area_scaled) return spread.spread;
    const double area = geometry.m * geometry.l * geometry.w * 1e12;   // um^2
    if (!(area > 0.0)) throw Error("transistor " + geometry.key() + " has no area");
    return spread.spread / std::sqrt(area);
}

double KitMismatch::nominal(const Geometry& geometry, MismatchTerm term) {
    switch (term) {
        case MismatchTerm::Delvto: return 0.0;
        case MismatchTerm::Factuo: return 1.0;
        case MismatchTerm::Width: return geometry.w;
        case MismatchTerm::Length: return geometry.l;
    }
    return 0.0;
}

KitMismatch read_kit_mismatch(const std::filesystem::path& corner_file, const std::string& process) {
    KitMismatch kit;
    kit.section = "mos_" + lower(process) + "_mismatch";
    kit.files = section_includes(corner_file, kit.section);

    std::map<std::string, std::string> values;
    std::string models;
    for (const auto& file : kit.files) {
        const std::string text = read_whole_file(file, "kit model file");
        values.merge(parameters(text));
        models += text;
    }

    const struct {
        const char* subcircuit;
        std::array<TermSpread, kMismatchTerms>* terms;
    } devices[] = {{"sg13_lv_nmos", &kit.nmos}, {"sg13_lv_pmos", &kit.pmos}};
    const std::string origin = corner_file.filename().string() + " section " + kit.section;
    for (const auto& device : devices) {
        const std::string text = subcircuit_text(models, device.subcircuit);
        if (text.empty()) throw Error(origin + ": no subcircuit " + device.subcircuit);
        for (MismatchTerm term : mismatch_terms()) {
            (*device.terms)[static_cast<int>(term)] = read_term(text, device.subcircuit, term, values, origin);
        }
    }
    return kit;
}

}  // namespace oa
