// ------------------------------------------------------------------
// deck.cpp  SPICE deck templates and testbench assembly
// ------------------------------------------------------------------
#include "deck/deck.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"

namespace oa {

std::map<std::string, std::string> corner_values(const Corner& corner) {
    if (!(corner.vdd > 0.0)) throw Error("corner " + corner.name + " has no supply");
    return {
        {"section", kit::mos_section(corner.process)},
        {"netlist", kit::stdcell_spice().string()},
        {"temp",    spice_number(corner.temp)},
        {"vdd",     spice_number(corner.vdd)},
    };
}

// ------------------------------------------------------------------
// Template filling
// ------------------------------------------------------------------

std::string render_text(const std::string& text, const std::string& origin,
                        const std::map<std::string, std::string>& values) {
    std::string out;
    std::set<std::string> used;
    size_t position = 0;
    while (true) {
        size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            out += text.substr(position);
            break;
        }
        size_t close = text.find("}}", open);
        if (close == std::string::npos) throw Error(origin + ": unclosed {{ in template");
        out += text.substr(position, open - position);
        std::string key = text.substr(open + 2, close - open - 2);
        auto found = values.find(key);
        if (found == values.end()) throw Error(origin + ": template key {{" + key + "}} has no value");
        out += found->second;
        used.insert(key);
        position = close + 2;
    }
    for (const auto& [key, value] : values) {
        if (!used.count(key)) throw Error(origin + ": value " + key + " is not used by the template");
    }
    return out;
}

std::string render_template(const fs::path& template_path,
                            const std::map<std::string, std::string>& values) {
    return render_text(read_whole_file(template_path, "template"), template_path.string(), values);
}

fs::path spice_template(const std::string& name) {
    fs::path path = kit::source_dir() / "spice" / name;
    if (!fs::exists(path)) throw Error("deck template not found: " + path.string());
    return path;
}

std::string spice_number(double value) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

// ------------------------------------------------------------------
// Bench assembly
// ------------------------------------------------------------------

DeckParts split_template(const fs::path& path, const std::string& section) {
    return split_text(read_whole_file(path, "template"), path.string(), section);
}

DeckParts split_text(const std::string& whole, const std::string& origin, const std::string& section) {
    const std::string begin_marker = "* " + section + " begin\n";
    const std::string end_marker = "* " + section + " end\n";
    size_t begin = whole.find(begin_marker);
    size_t end = whole.find(end_marker);
    if (begin == std::string::npos || end == std::string::npos || end < begin) {
        throw Error(origin + ": " + section + " markers missing");
    }
    DeckParts parts;
    parts.head = whole.substr(0, begin);
    parts.bench = whole.substr(begin + begin_marker.size(), end - begin - begin_marker.size());
    parts.tail = whole.substr(end + end_marker.size());
    return parts;
}

std::string bench_instance_nodes(const Cell& cell, const std::vector<std::string>& outputs,
                                 const std::map<std::string, std::string>& named,
                                 const Assignment& side, const std::string& bench,
                                 const std::string& label) {
    auto is_port = [&](const std::string& pin) {
        return std::find(cell.ports.begin(), cell.ports.end(), pin) != cell.ports.end();
    };
    auto is_output = [&](const std::string& pin) {
        return std::find(outputs.begin(), outputs.end(), pin) != outputs.end();
    };
    for (const auto& [pin, node] : named) {
        if (!is_port(pin) || cell.is_supply(pin)) throw Error(label + ": cell " + cell.name + " has no pin " + pin);
    }
    for (const auto& [pin, level] : side) {
        if (!is_port(pin) || cell.is_supply(pin) || is_output(pin) || named.count(pin) != 0) {
            throw Error(label + ": " + pin + " is not a side input of " + cell.name);
        }
    }

    std::string nodes;
    for (const auto& port : cell.ports) {
        std::string node;
        if (port == cell.power()) {
            node = "vdd";
        } else if (port == cell.ground()) {
            node = "0";
        } else if (auto found = named.find(port); found != named.end()) {
            node = found->second;
        } else if (auto level = side.find(port); level != side.end()) {
            node = level->second ? "vdd" : "0";
        } else if (is_output(port)) {
            node = "b" + bench + "_open_" + port;
        } else {
            // An input left without a level would float in the reference run
            throw Error(label + ": input " + port + " of " + cell.name + " has no level");
        }
        nodes += (nodes.empty() ? "" : " ") + node;
    }
    return nodes;
}

std::string assemble_deck(const DeckParts& parts, const fs::path& template_path,
                          const Corner& corner, const std::string& benches, double step,
                          double stop, const std::map<std::string, std::string>& head_values,
                          const std::map<std::string, std::string>& tail_values) {
    std::map<std::string, std::string> head = corner_values(corner);
    for (const auto& [key, value] : head_values) {
        if (!head.emplace(key, value).second) {
            throw Error(template_path.string() + ": value " + key + " is set by the corner");
        }
    }
    std::map<std::string, std::string> tail = {{"step", spice_number(step)}, {"stop", spice_number(stop)}};
    for (const auto& [key, value] : tail_values) {
        if (!tail.emplace(key, value).second) {
            throw Error(template_path.string() + ": value " + key + " is set by the run length");
        }
    }
    std::string deck = render_text(parts.head, template_path.string(), head);
    deck += benches;
    deck += render_text(parts.tail, template_path.string(), tail);
    return deck;
}

std::string transistor_instance(const std::string& cell_instance, const Transistor& transistor) {
    std::string path = "n." + cell_instance + "." + transistor.name + ".n" + transistor.geometry.model();
    for (auto& character : path) character = static_cast<char>(std::tolower(character));
    return path;
}

std::string render_corner_deck(const fs::path& template_path, const Corner& corner,
                               std::map<std::string, std::string> values) {
    for (auto& [key, value] : corner_values(corner)) {
        if (!values.emplace(key, value).second) {
            throw Error(template_path.string() + ": value " + key + " is set by the corner");
        }
    }
    return render_template(template_path, values);
}

}  // namespace oa
