// ------------------------------------------------------------------
// header.cpp  Library header of the shipped Liberty
// ------------------------------------------------------------------
#include "liberty/header.hpp"

#include <fstream>
#include <sstream>

#include "common/error.hpp"
#include "liberty/parser.hpp"

namespace oa {

namespace {

using Kind = LibertyStatement::Kind;

class HeaderReader {
public:
    HeaderReader(const LibertyDocument& document)
        : origin_(document.origin), library_(document.library) {}

    LibertyHeader read() {
        LibertyHeader header;
        header.source = origin_;

        // Units
        header.time_unit               = text(library_, "time_unit");
        header.voltage_unit            = text(library_, "voltage_unit");
        header.current_unit            = text(library_, "current_unit");
        header.leakage_power_unit      = text(library_, "leakage_power_unit");
        header.pulling_resistance_unit = text(library_, "pulling_resistance_unit");
        const LibertyStatement& load_unit = required(library_, "capacitive_load_unit", Kind::Complex);
        if (load_unit.arguments.size() != 2) {
            throw Error(origin_, load_unit.line, "capacitive_load_unit needs a scale and a unit");
        }
        header.capacitive_load_scale = liberty_number(load_unit.arguments[0], origin_, load_unit.line);
        header.capacitive_load_name  = load_unit.arguments[1];

        // Thresholds, with the derate required here because the written
        // libraries copy it
        header.thresholds = read_thresholds(library_, origin_);
        number(library_, "slew_derate_from_library");

        // Defaults
        for (const auto& statement : library_.children) {
            if (statement.name.rfind("default_", 0) != 0) continue;
            if (statement.name == "default_wire_load" ||
                statement.name == "default_wire_load_selection" ||
                statement.name == "default_operating_conditions") {
                continue;
            }
            if (statement.kind != Kind::Simple) {
                throw Error(origin_, statement.line, statement.name + " is not a simple attribute");
            }
            header.defaults.push_back({statement.name, statement.value, statement.quoted, statement.line});
        }
        number(library_, "default_max_transition");

        // Wire loads
        for (const LibertyStatement* group : library_.find_all("wire_load")) {
            header.wire_loads.push_back(wire_load(*group));
        }
        for (const LibertyStatement* group : library_.find_all("wire_load_selection")) {
            header.wire_load_selections.push_back(selection(*group, header));
        }
        header.default_wire_load = text(library_, "default_wire_load");
        header.wire_load(header.default_wire_load);
        header.default_wire_load_selection = text(library_, "default_wire_load_selection");
        bool selection_found = false;
        for (const auto& entry : header.wire_load_selections) {
            selection_found |= entry.name == header.default_wire_load_selection;
        }
        if (!selection_found) {
            throw Error(origin_, required(library_, "default_wire_load_selection", Kind::Simple).line,
                        "no wire_load_selection " + header.default_wire_load_selection);
        }

        header.delay_template = delay_template();
        return header;
    }

private:
    const LibertyStatement& required(const LibertyStatement& group, const std::string& name,
                                     Kind kind) const {
        return find_required(group, name, kind, origin_);
    }

    std::string text(const LibertyStatement& group, const std::string& name) const {
        const LibertyStatement& statement = required(group, name, Kind::Simple);
        if (statement.value.empty()) throw Error(origin_, statement.line, name + " is empty");
        return statement.value;
    }

    double number(const LibertyStatement& group, const std::string& name) const {
        const LibertyStatement& statement = required(group, name, Kind::Simple);
        return liberty_number(statement.value, origin_, statement.line);
    }

    WireLoad wire_load(const LibertyStatement& group) const {
        if (group.kind != Kind::Group || group.arguments.size() != 1) {
            throw Error(origin_, group.line, "wire_load needs one name");
        }
        WireLoad model;
        model.name        = group.arguments[0];
        model.area        = number(group, "area");
        model.capacitance = number(group, "capacitance");
        model.resistance  = number(group, "resistance");
        model.slope       = number(group, "slope");
        for (const auto& statement : group.children) {
            if (statement.name == "fanout_length" && statement.kind == Kind::Complex &&
                statement.arguments.size() == 2) {
                model.fanout_length.emplace_back(
                    liberty_number(statement.arguments[0], origin_, statement.line),
                    liberty_number(statement.arguments[1], origin_, statement.line));
            } else if (statement.name != "area" && statement.name != "capacitance" &&
                       statement.name != "resistance" && statement.name != "slope") {
                throw Error(origin_, statement.line,
                            "unexpected " + statement.name + " in wire_load " + model.name);
            }
        }
        if (model.fanout_length.empty()) {
            throw Error(origin_, group.line, "wire_load " + model.name + " has no fanout_length");
        }
        return model;
    }

    WireLoadSelection selection(const LibertyStatement& group, const LibertyHeader& header) const {
        if (group.kind != Kind::Group || group.arguments.size() != 1) {
            throw Error(origin_, group.line, "wire_load_selection needs one name");
        }
        WireLoadSelection result;
        result.name = group.arguments[0];
        for (const auto& statement : group.children) {
            if (statement.name != "wire_load_from_area" || statement.kind != Kind::Complex ||
                statement.arguments.size() != 3) {
                throw Error(origin_, statement.line, "expected wire_load_from_area (min, max, model)");
            }
            WireLoadRange range;
            range.min_area  = liberty_number(statement.arguments[0], origin_, statement.line);
            range.max_area  = liberty_number(statement.arguments[1], origin_, statement.line);
            range.wire_load = statement.arguments[2];
            if (range.max_area <= range.min_area) {
                throw Error(origin_, statement.line, "wire_load_from_area range is empty");
            }
            bool known = false;
            for (const auto& model : header.wire_loads) known |= model.name == range.wire_load;
            if (!known) throw Error(origin_, statement.line, "no wire_load " + range.wire_load);
            result.ranges.push_back(range);
        }
        if (result.ranges.empty()) {
            throw Error(origin_, group.line, "wire_load_selection " + result.name + " is empty");
        }
        return result;
    }

    TableTemplate delay_template() const {
        const LibertyStatement* group = nullptr;
        for (const LibertyStatement* candidate : library_.find_all("lu_table_template")) {
            if (candidate->arguments.size() == 1 && candidate->arguments[0] == delay_template_name) {
                group = candidate;
            }
        }
        if (group == nullptr || group->kind != Kind::Group) {
            throw Error(origin_, library_.line,
                        std::string("no lu_table_template ") + delay_template_name);
        }

        TableTemplate result;
        result.name       = delay_template_name;
        result.variable_1 = text(*group, "variable_1");
        result.variable_2 = text(*group, "variable_2");
        if (result.variable_1 != "input_net_transition" ||
            result.variable_2 != "total_output_net_capacitance") {
            throw Error(origin_, group->line, result.name +
                        " is not indexed by input_net_transition and total_output_net_capacitance");
        }
        result.index_1 = index(*group, "index_1");
        result.index_2 = index(*group, "index_2");
        return result;
    }

    std::vector<double> index(const LibertyStatement& group, const std::string& name) const {
        const LibertyStatement& statement = required(group, name, Kind::Complex);
        std::vector<double> values = liberty_index(statement, origin_);
        if (values.front() <= 0.0) throw Error(origin_, statement.line, name + " starts at or below 0");
        return values;
    }

    std::string origin_;
    const LibertyStatement& library_;
};

}  // namespace

// ------------------------------------------------------------------
// Thresholds
// ------------------------------------------------------------------

Thresholds read_thresholds(const LibertyStatement& library, const std::string& origin) {
    auto percent = [&](const std::string& name) {
        const LibertyStatement& statement = find_required(library, name, Kind::Simple, origin);
        double value = liberty_number(statement.value, origin, statement.line);
        if (value <= 0.0 || value >= 100.0) throw Error(origin, statement.line, name + " is outside 0 to 100");
        return value;
    };

    Thresholds limits;
    limits.input_threshold_pct_rise      = percent("input_threshold_pct_rise");
    limits.input_threshold_pct_fall      = percent("input_threshold_pct_fall");
    limits.output_threshold_pct_rise     = percent("output_threshold_pct_rise");
    limits.output_threshold_pct_fall     = percent("output_threshold_pct_fall");
    limits.slew_lower_threshold_pct_rise = percent("slew_lower_threshold_pct_rise");
    limits.slew_lower_threshold_pct_fall = percent("slew_lower_threshold_pct_fall");
    limits.slew_upper_threshold_pct_rise = percent("slew_upper_threshold_pct_rise");
    limits.slew_upper_threshold_pct_fall = percent("slew_upper_threshold_pct_fall");
    if (limits.slew_lower_threshold_pct_rise >= limits.slew_upper_threshold_pct_rise ||
        limits.slew_lower_threshold_pct_fall >= limits.slew_upper_threshold_pct_fall) {
        throw Error(origin, library.line, "slew lower threshold is not below the upper one");
    }

    limits.slew_derate_from_library = 1.0;
    if (const LibertyStatement* derate = find_single(library, "slew_derate_from_library", Kind::Simple, origin)) {
        limits.slew_derate_from_library = liberty_number(derate->value, origin, derate->line);
        if (limits.slew_derate_from_library <= 0.0) {
            throw Error(origin, derate->line, "slew_derate_from_library must be positive");
        }
    }
    return limits;
}

// ------------------------------------------------------------------
// Header
// ------------------------------------------------------------------

double LibertyHeader::default_value(const std::string& name) const {
    for (const auto& attribute : defaults) {
        if (attribute.name == name) return liberty_number(attribute.value, source, attribute.line);
    }
    throw Error(source + ": header has no " + name);
}

const WireLoad& LibertyHeader::wire_load(const std::string& name) const {
    for (const auto& model : wire_loads) {
        if (model.name == name) return model;
    }
    throw Error(source + ": header has no wire_load " + name);
}

LibertyHeader parse_liberty_header(const std::string& text, const std::string& origin) {
    LibertyDocument document = parse_liberty(text, origin, {"cell"});
    return HeaderReader(document).read();
}

SwitchThresholds bench_thresholds(const Thresholds& percent, const std::string& origin) {
    if (percent.input_threshold_pct_rise != percent.input_threshold_pct_fall ||
        percent.output_threshold_pct_rise != percent.output_threshold_pct_fall ||
        percent.slew_lower_threshold_pct_rise != percent.slew_lower_threshold_pct_fall ||
        percent.slew_upper_threshold_pct_rise != percent.slew_upper_threshold_pct_fall) {
        throw Error(origin + ": rise and fall thresholds differ, which the bench does not model");
    }
    if (percent.slew_derate_from_library != 1.0) {
        throw Error(origin + ": slew_derate_from_library is not 1");
    }
    if (!(0.0 < percent.slew_lower_threshold_pct_rise &&
          percent.slew_lower_threshold_pct_rise < percent.slew_upper_threshold_pct_rise &&
          percent.slew_upper_threshold_pct_rise < 100.0)) {
        throw Error(origin + ": slew thresholds are not in order inside the supply");
    }
    SwitchThresholds thresholds;
    thresholds.input = percent.input_threshold_pct_rise / 100.0;
    thresholds.output = percent.output_threshold_pct_rise / 100.0;
    thresholds.slew_low = percent.slew_lower_threshold_pct_rise / 100.0;
    thresholds.slew_high = percent.slew_upper_threshold_pct_rise / 100.0;
    return thresholds;
}

LibertyHeader read_liberty_header(const std::filesystem::path& path) {
    LibertyDocument document = read_liberty_file(path, {"cell"});
    return HeaderReader(document).read();
}

}  // namespace oa
