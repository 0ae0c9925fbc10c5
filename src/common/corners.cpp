// ------------------------------------------------------------------
// corners.cpp  Corner and cell lists from the locked limits
// ------------------------------------------------------------------
#include "common/corners.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "common/error.hpp"
#include "common/kit.hpp"

namespace oa {

namespace {

// Whole count as name text, m for minus
std::string signed_text(double count, int decimals) {
    char text[400];
    std::snprintf(text, sizeof text, "%.0f", std::abs(count));
    std::string digits = text;
    if (decimals > 0) {
        while (digits.size() < static_cast<std::size_t>(decimals) + 1) digits.insert(0, "0");
        digits.insert(digits.size() - decimals, "p");
    }
    return (count < 0.0 ? "m" : "") + digits;
}

std::string number_text(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

// Fields of NAME that differ from PROCESS_SUPPLYV_TEMPC, all three when the
// name is not of that shape
std::vector<std::string> name_disagreements(const Corner& corner, const std::string& expected) {
    const std::size_t expected_temp = expected.rfind('_');
    const std::size_t expected_supply = expected.rfind('_', expected_temp - 1);
    const std::size_t temp_start = corner.name.rfind('_');
    const std::size_t supply_start = temp_start == std::string::npos || temp_start == 0
                                         ? std::string::npos
                                         : corner.name.rfind('_', temp_start - 1);

    const std::vector<std::string> all = {"process = \"" + corner.process + "\"",
                                          "vdd = " + number_text(corner.vdd),
                                          "temp = " + number_text(corner.temp)};
    if (supply_start == std::string::npos) return all;

    std::vector<std::string> differing;
    if (corner.name.substr(0, supply_start) != expected.substr(0, expected_supply)) differing.push_back(all[0]);
    if (corner.name.substr(supply_start, temp_start - supply_start) !=
        expected.substr(expected_supply, expected_temp - expected_supply)) {
        differing.push_back(all[1]);
    }
    if (corner.name.substr(temp_start) != expected.substr(expected_temp)) differing.push_back(all[2]);
    return differing;
}

}  // namespace

std::string corner_name(const std::string& process, double vdd, double temp) {
    const double hundredths = std::round(vdd * 100.0);
    if (!(std::abs(vdd * 100.0 - hundredths) <= 1e-6)) {
        throw Error("vdd = " + number_text(vdd) + " is not in hundredths of a volt, which a corner name gives");
    }
    const double degrees = std::round(temp);
    if (!(std::abs(temp - degrees) <= 1e-6)) {
        throw Error("temp = " + number_text(temp) + " is not in whole degrees, which a corner name gives");
    }
    return process + "_" + signed_text(hundredths, 2) + "V_" + signed_text(degrees, 0) + "C";
}

LibraryPlan read_limits(const std::filesystem::path& path) {
    toml::table table;
    try {
        table = toml::parse_file(path.string());
    } catch (const toml::parse_error& error) {
        throw Error(path.string(), static_cast<int>(error.source().begin.line),
                    std::string(error.description()));
    }

    LibraryPlan plan;
    const toml::node* kit_node = table.get("kit");
    if (kit_node == nullptr) throw Error(path.string() + ": no kit key");
    auto kit_name = kit_node->value<std::string>();
    if (!kit_name) throw Error(path.string() + ": kit is not a string");
    const auto& kits = kit::supported_kits();
    if (std::find(kits.begin(), kits.end(), *kit_name) == kits.end()) {
        std::string supported;
        for (const auto& name : kits) supported += (supported.empty() ? "" : ", ") + name;
        throw Error(path.string() + ": kit = \"" + *kit_name + "\" is not supported; OperandArcs supports " +
                    supported);
    }
    plan.kit = *kit_name;

    const toml::array* corners = table["corner"].as_array();
    if (corners == nullptr || corners->empty()) throw Error(path.string() + ": no [[corner]]");
    for (const auto& node : *corners) {
        const toml::table* entry = node.as_table();
        if (entry == nullptr) throw Error(path.string() + ": [[corner]] is not a table");
        Corner corner;
        auto name = (*entry)["name"].value<std::string>();
        auto process = (*entry)["process"].value<std::string>();
        auto vdd = (*entry)["vdd"].value<double>();
        auto temp = (*entry)["temp"].value<double>();
        if (!name || !process || !vdd || !temp) {
            throw Error(path.string() + ": a corner lacks name, process, vdd or temp");
        }
        corner.name = *name;
        corner.process = *process;
        corner.vdd = *vdd;
        corner.temp = *temp;

        // Name against process, vdd and temp
        std::string expected;
        try {
            expected = corner_name(corner.process, corner.vdd, corner.temp);
        } catch (const Error& error) {
            throw Error(path.string() + ": corner " + corner.name + ": " + error.what());
        }
        if (corner.name != expected) {
            const std::vector<std::string> differing = name_disagreements(corner, expected);
            std::string fields;
            for (std::size_t k = 0; k < differing.size(); ++k) {
                fields += (k == 0 ? "" : k + 1 == differing.size() ? " and " : ", ") + differing[k];
            }
            throw Error(path.string() + ": corner " + corner.name + " disagrees with " + fields +
                        "; the name must be " + expected);
        }
        plan.corners.push_back(corner);
    }

    const toml::array* cells = table["library"]["cells"].as_array();
    if (cells == nullptr || cells->empty()) throw Error(path.string() + ": no [library] cells");
    for (const auto& node : *cells) {
        auto cell = node.value<std::string>();
        if (!cell) throw Error(path.string() + ": a cell name is not a string");
        plan.cells.push_back(*cell);
    }
    return plan;
}

const Corner& find_corner(const LibraryPlan& plan, const std::string& name) {
    for (const auto& corner : plan.corners) {
        if (corner.name == name) return corner;
    }
    throw Error("corner " + name + " is not in the limits file");
}

}  // namespace oa
