// ------------------------------------------------------------------
// corners.cpp  Corner and cell lists from the locked limits
// ------------------------------------------------------------------
#include "common/corners.hpp"

#include <toml++/toml.hpp>

#include <algorithm>

#include "common/error.hpp"
#include "common/kit.hpp"

namespace oa {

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
