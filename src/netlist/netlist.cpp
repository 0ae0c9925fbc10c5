// ------------------------------------------------------------------
// netlist.cpp  Kit SPICE and CDL readers
// ------------------------------------------------------------------
#include "netlist/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "common/error.hpp"

namespace oa {

namespace {

std::string format_number(double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

// Lengths in the key and deck keep the kit's own scale
std::string micro(double metres) { return format_number(metres * 1e6) + "u"; }
std::string nano(double metres) { return format_number(metres * 1e9) + "n"; }

std::string lower(std::string text) {
    for (auto& character : text) character = static_cast<char>(std::tolower(character));
    return text;
}

double parse_spice_number(const std::string& text, const std::string& file, int line) {
    static const std::map<std::string, double> scale = {
        {"t", 1e12}, {"g", 1e9}, {"meg", 1e6}, {"k", 1e3}, {"m", 1e-3},
        {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18}};
    // std::stod alone would accept nan, inf and hex floats
    const bool numeric_start =
        !text.empty() && (std::isdigit(static_cast<unsigned char>(text[0])) || text[0] == '.' ||
                          text[0] == '+' || text[0] == '-');
    if (!numeric_start) throw Error(file, line, "not a number: '" + text + "'");
    size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw Error(file, line, "not a number: '" + text + "'");
    }
    if (!std::isfinite(value)) throw Error(file, line, "not a number: '" + text + "'");
    std::string suffix = lower(text.substr(used));
    if (suffix.empty()) return value;
    for (const std::string unit : {"meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"}) {
        if (suffix.rfind(unit, 0) == 0) {
            std::string rest = suffix.substr(unit.size());
            if (!std::all_of(rest.begin(), rest.end(), ::isalpha)) break;
            return value * scale.at(unit);
        }
    }
    throw Error(file, line, "not a number: '" + text + "'");
}

struct LogicalLine {
    std::string text;
    int line = 0;
};

bool is_pininfo(const std::string& text) {
    const std::string head = lower(text.substr(0, 9));
    return head == "*.pininfo" && (text.size() == 9 || std::isspace(static_cast<unsigned char>(text[9])));
}

// Joins '+' continuation lines and drops comments and blank lines. CDL keeps
// its *.PININFO lines, which look like comments to SPICE.
std::vector<LogicalLine> logical_lines(const std::filesystem::path& path, bool keep_pininfo) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read netlist " + path.string());
    std::vector<LogicalLine> lines;
    std::string raw;
    int number = 0;
    while (std::getline(in, raw)) {
        ++number;
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        size_t first = raw.find_first_not_of(" \t");
        if (first == std::string::npos) continue;
        if (raw[first] == '*' && !(keep_pininfo && is_pininfo(raw.substr(first)))) continue;
        if (raw[first] == '+') {
            if (lines.empty()) throw Error(path.string(), number, "continuation without a line");
            lines.back().text += " " + raw.substr(first + 1);
            continue;
        }
        lines.push_back({raw.substr(first), number});
    }
    return lines;
}

std::vector<std::string> split(const std::string& text) {
    std::istringstream stream(text);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

bool is_diode_model(const std::string& word) {
    const std::string model = lower(word);
    return model == "dantenna" || model == "dpantenna";
}

// name=value pairs from words[first] on
std::map<std::string, double> parse_parameters(const std::vector<std::string>& words, size_t first,
                                               const std::string& file, int line) {
    std::map<std::string, double> parameters;
    for (size_t index = first; index < words.size(); ++index) {
        size_t equals = words[index].find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == words[index].size()) {
            throw Error(file, line, "garbled parameter '" + words[index] + "'");
        }
        parameters[lower(words[index].substr(0, equals))] =
            parse_spice_number(words[index].substr(equals + 1), file, line);
    }
    return parameters;
}

// ------------------------------------------------------------------
// Model card junctions
// ------------------------------------------------------------------

// Cards sg13_lv_nmos and sg13_lv_pmos in libs.tech/ngspice/models/sg13g2_moslv_mod.lib,
// which carry the same values
namespace moslv_card {
constexpr double z1   = 0.34e-6;  // m
constexpr double z2   = 0.38e-6;  // m
constexpr double wmin = 0.15e-6;  // m
}  // namespace moslv_card

double round_significant(double value, int digits) {
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.*e", digits - 1, value);
    return std::strtod(buffer, nullptr);
}

enum class Dialect { Spice, Cdl };

Transistor parse_transistor(const std::vector<std::string>& words, Dialect dialect,
                            const std::string& file, int line) {
    if (words.size() < 6) throw Error(file, line, "instance has fewer than four nets and a model");
    Transistor transistor;
    transistor.name = words[0];
    transistor.drain = words[1];
    transistor.gate = words[2];
    transistor.source = words[3];
    transistor.bulk = words[4];
    transistor.line = line;
    const std::string model = lower(words[5]);
    if (model.find('=') != std::string::npos) {
        throw Error(file, line, transistor.name + " has too few nets for a transistor");
    }
    if (model == "sg13_lv_nmos") {
        transistor.geometry.type = MosType::Nmos;
    } else if (model == "sg13_lv_pmos") {
        transistor.geometry.type = MosType::Pmos;
    } else {
        throw Error(file, line, "unknown device " + words[5]);
    }

    const std::map<std::string, double> parameters = parse_parameters(words, 6, file, line);
    auto take = [&](const char* key) {
        auto found = parameters.find(key);
        if (found == parameters.end()) {
            throw Error(file, line, transistor.name + " lacks parameter " + key);
        }
        return found->second;
    };
    auto take_count = [&](const char* key) {
        const double value = take(key);
        if (value != std::round(value)) {
            throw Error(file, line, transistor.name + " has a fractional " + key);
        }
        return static_cast<int>(value);
    };
    Geometry& geometry = transistor.geometry;
    geometry.w = take("w");
    geometry.l = take("l");
    geometry.ng = take_count("ng");
    geometry.m = take_count("m");
    if (geometry.w <= 0 || geometry.l <= 0 || geometry.ng < 1 || geometry.m < 1) {
        throw Error(file, line, transistor.name + " has a non-positive size");
    }

    // The card keeps given junctions when as > 0 and derives them otherwise.
    // Derived values are rounded to 4 significant digits, as the kit's SPICE
    // prints them, to give a CDL transistor the key and device table of its
    // SPICE twin.
    const auto given_as = parameters.find("as");
    if (dialect == Dialect::Spice || (given_as != parameters.end() && given_as->second > 0)) {
        geometry.ad = take("ad");
        geometry.as = take("as");
        geometry.pd = take("pd");
        geometry.ps = take("ps");
    } else {
        derive_junctions(geometry);
        for (double* value : {&geometry.ad, &geometry.as, &geometry.pd, &geometry.ps}) {
            *value = round_significant(*value, 4);
        }
    }
    return transistor;
}

// CDL diodes carry w, l, m, a and p, which are checked but not kept
Diode parse_diode(const std::vector<std::string>& words, const std::string& file, int line) {
    if (words.size() < 4 || !is_diode_model(words[3])) {
        throw Error(file, line, "unknown device '" + words[0] + "'");
    }
    parse_parameters(words, 4, file, line);
    return {words[0], words[1], words[2], lower(words[3]), line};
}

// ------------------------------------------------------------------
// Pin directions
// ------------------------------------------------------------------

void parse_pininfo(const std::vector<std::string>& words, Cell& cell, const std::string& file,
                   int line) {
    for (size_t index = 1; index < words.size(); ++index) {
        const std::string& entry = words[index];
        const size_t colon = entry.rfind(':');
        if (colon == std::string::npos || colon == 0 || colon + 1 == entry.size()) {
            throw Error(file, line, "garbled pin entry '" + entry + "'");
        }
        const std::string pin = entry.substr(0, colon);
        const std::string letter = entry.substr(colon + 1);
        PinDirection direction;
        if (letter == "I") {
            direction = PinDirection::Input;
        } else if (letter == "O") {
            direction = PinDirection::Output;
        } else if (letter == "B") {
            direction = PinDirection::Bidirectional;
        } else {
            throw Error(file, line, "unknown direction '" + letter + "' for pin " + pin);
        }
        if (!cell.directions.emplace(pin, direction).second) {
            throw Error(file, line, "second direction for pin " + pin);
        }
    }
}

// Inputs stay off every channel, outputs sit on one, supplies are B
void check_directions(const Cell& cell, int pininfo_line) {
    const std::string& file = cell.file;
    if (pininfo_line == 0) throw Error(file, cell.line, cell.name + " has no *.PININFO line");

    for (const auto& port : cell.ports) {
        if (cell.directions.count(port) == 0) {
            throw Error(file, pininfo_line, cell.name + ": port " + port + " is missing from *.PININFO");
        }
    }
    for (const auto& [pin, direction] : cell.directions) {
        if (std::find(cell.ports.begin(), cell.ports.end(), pin) == cell.ports.end()) {
            throw Error(file, pininfo_line, cell.name + ": *.PININFO names " + pin + ", which is not a port");
        }
    }

    std::map<std::string, std::string> channel;
    for (const auto& transistor : cell.transistors) {
        channel.emplace(transistor.drain, transistor.name);
        channel.emplace(transistor.source, transistor.name);
    }
    for (const auto& port : cell.ports) {
        const PinDirection direction = cell.directions.at(port);
        const auto on_channel = channel.find(port);
        if (cell.is_supply(port) && direction != PinDirection::Bidirectional) {
            throw Error(file, pininfo_line, cell.name + ": supply " + port + " must be B");
        }
        if (direction == PinDirection::Input && on_channel != channel.end()) {
            throw Error(file, pininfo_line, cell.name + ": input " + port +
                                                " sits on the channel of " + on_channel->second);
        }
        if (direction == PinDirection::Output && on_channel == channel.end()) {
            throw Error(file, pininfo_line, cell.name + ": output " + port + " is on no channel");
        }
    }
}

// ------------------------------------------------------------------
// Netlist reader
// ------------------------------------------------------------------

std::vector<Cell> read_netlist(const std::filesystem::path& path, Dialect dialect) {
    const std::string file = path.string();
    const bool cdl = dialect == Dialect::Cdl;
    std::vector<Cell> cells;
    std::set<std::string> cell_names;
    std::set<std::string> instance_names;
    Cell* open = nullptr;
    int pininfo_line = 0;
    for (const auto& logical : logical_lines(path, cdl)) {
        std::vector<std::string> words = split(logical.text);
        const std::string head = lower(words[0]);
        if (head == ".subckt") {
            if (open != nullptr) throw Error(file, logical.line, ".subckt inside " + open->name);
            if (words.size() < 2) throw Error(file, logical.line, ".subckt without a name");
            if (!cell_names.insert(words[1]).second) {
                throw Error(file, logical.line, "second definition of " + words[1]);
            }
            instance_names.clear();
            pininfo_line = 0;
            cells.push_back(Cell{});
            open = &cells.back();
            open->name = words[1];
            open->ports.assign(words.begin() + 2, words.end());
            open->file = file;
            open->line = logical.line;
        } else if (head == ".ends") {
            if (open == nullptr) throw Error(file, logical.line, ".ends without .subckt");
            check_gates(*open);
            if (cdl) check_directions(*open, pininfo_line);
            open = nullptr;
        } else if (head == "*.pininfo") {
            // A PININFO line outside a subcircuit is only a comment
            if (open == nullptr) continue;
            if (pininfo_line != 0) {
                throw Error(file, logical.line, open->name + " has a second *.PININFO line");
            }
            pininfo_line = logical.line;
            parse_pininfo(words, *open, file, logical.line);
        } else if ((!cdl && head[0] == 'x') || (cdl && (head[0] == 'm' || head[0] == 'd'))) {
            if (open == nullptr) throw Error(file, logical.line, "instance outside a subcircuit");
            if (!instance_names.insert(head).second) {
                throw Error(file, logical.line, "second instance named " + words[0]);
            }
            // Kit diodes take (anode cathode), as in diodes.lib
            if (cdl && head[0] == 'd') {
                open->diodes.push_back(parse_diode(words, file, logical.line));
            } else if (!cdl && words.size() >= 4 && is_diode_model(words[3])) {
                open->diodes.push_back({words[0], words[1], words[2], lower(words[3]), logical.line});
            } else {
                open->transistors.push_back(parse_transistor(words, dialect, file, logical.line));
            }
        } else if (head[0] == '.') {
            continue;
        } else if (open != nullptr) {
            throw Error(file, logical.line, "unknown device '" + words[0] + "'");
        } else {
            throw Error(file, logical.line, "garbled line outside a subcircuit");
        }
    }
    if (open != nullptr) throw Error(file, open->line, open->name + " has no .ends");
    if (cells.empty()) throw Error(file + ": no subcircuit in netlist");
    return cells;
}

Cell find_cell(const std::filesystem::path& path, Dialect dialect, const std::string& cell_name) {
    for (auto& cell : read_netlist(path, dialect)) {
        if (cell.name == cell_name) return cell;
    }
    throw Error(path.string() + ": no cell " + cell_name);
}

}  // namespace

std::string assignment_text(const Assignment& assignment) {
    std::string text;
    for (const auto& [pin, level] : assignment) {
        text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    }
    return text.empty() ? "-" : text;
}

std::vector<std::string> cell_inputs(const Cell& cell) {
    std::set<std::string> channel;
    std::set<std::string> gates;
    for (const auto& transistor : cell.transistors) {
        channel.insert({transistor.drain, transistor.source});
        gates.insert(transistor.gate);
    }
    std::vector<std::string> inputs;
    for (const auto& port : cell.ports) {
        if (cell.is_supply(port) || channel.count(port) != 0) continue;
        if (gates.count(port) == 0) {
            throw Error(cell.file, cell.line, cell.name + ": port " + port + " is on no transistor");
        }
        inputs.push_back(port);
    }
    return inputs;
}

std::vector<std::string> cell_outputs(const Cell& cell) {
    std::set<std::string> channel;
    for (const auto& transistor : cell.transistors) channel.insert({transistor.drain, transistor.source});
    std::vector<std::string> outputs;
    for (const auto& port : cell.ports) {
        if (!cell.is_supply(port) && channel.count(port) != 0) outputs.push_back(port);
    }
    return outputs;
}

void check_gates(const Cell& cell) {
    std::set<std::string> driven(cell.ports.begin(), cell.ports.end());
    driven.insert(cell.power());
    driven.insert(cell.ground());
    for (const auto& transistor : cell.transistors) {
        driven.insert(transistor.drain);
        driven.insert(transistor.source);
    }
    for (const auto& transistor : cell.transistors) {
        if (driven.count(transistor.gate) == 0) {
            throw Error(cell.file, transistor.line,
                        cell.name + ": " + transistor.name + " has a floating gate on " + transistor.gate);
        }
    }
}

std::string Geometry::model() const {
    return type == MosType::Nmos ? "sg13_lv_nmos" : "sg13_lv_pmos";
}

std::string Geometry::key() const {
    return std::string(type == MosType::Nmos ? "nmos" : "pmos") + "_w" + micro(w) + "_l" +
           nano(l) + "_ng" + std::to_string(ng) + "_m" + std::to_string(m) + "_ad" +
           format_number(ad) + "_as" + format_number(as) + "_pd" + format_number(pd) + "_ps" +
           format_number(ps);
}

std::string Geometry::spice_parameters() const {
    return "w=" + micro(w) + " l=" + nano(l) + " ng=" + std::to_string(ng) +
           " ad=" + format_number(ad) + " as=" + format_number(as) + " pd=" + format_number(pd) +
           " ps=" + format_number(ps) + " m=" + std::to_string(m);
}

void derive_junctions(Geometry& geometry) {
    using namespace moslv_card;
    const double ng = geometry.ng;
    const double finger = std::max(geometry.w / ng, wmin);

    // Real division throughout, as ngspice evaluates the card
    if (geometry.ng % 2 != 0) {
        geometry.as = finger * (z1 + ((ng - 1) / 2) * z2);
        geometry.ad = geometry.as;
        geometry.ps = 2 * (finger * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2);
        geometry.pd = geometry.ps;
    } else {
        geometry.as = finger * (2 * z1 + std::max(0.0, (ng - 2) / 2) * z2);
        geometry.ad = finger * z2 / 2 * ng;
        geometry.ps = 2 * (finger * (2 + std::max(ng - 2, 0.0) / 2) + 2 * z1 +
                           std::max(ng - 2, 0.0) / 2 * z2);
        geometry.pd = (finger + z2) * ng;
    }
}

std::vector<Cell> read_spice(const std::filesystem::path& path) {
    return read_netlist(path, Dialect::Spice);
}

Cell read_spice_cell(const std::filesystem::path& path, const std::string& cell_name) {
    return find_cell(path, Dialect::Spice, cell_name);
}

std::vector<Cell> read_cdl(const std::filesystem::path& path) {
    return read_netlist(path, Dialect::Cdl);
}

Cell read_cdl_cell(const std::filesystem::path& path, const std::string& cell_name) {
    return find_cell(path, Dialect::Cdl, cell_name);
}

std::vector<Geometry> geometries(const std::vector<Cell>& cells) {
    std::map<std::string, Geometry> unique;
    for (const auto& cell : cells) {
        for (const auto& transistor : cell.transistors) {
            unique.emplace(transistor.geometry.key(), transistor.geometry);
        }
    }
    std::vector<Geometry> result;
    for (const auto& [key, geometry] : unique) result.push_back(geometry);
    return result;
}

}  // namespace oa
