// ------------------------------------------------------------------
// reader.cpp  Cells and timing tables read back from a library
// ------------------------------------------------------------------
#include "liberty/reader.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <iterator>
#include <optional>
#include <tuple>

#include "common/error.hpp"
#include "liberty/parser.hpp"
#include "liberty/table.hpp"
#include "solver/stimulus.hpp"

namespace oa {

namespace {

using Kind = LibertyStatement::Kind;

struct TemplateIndex {
    std::string variable_1;
    std::string variable_2;
    std::optional<std::vector<double>> index_1;
    std::optional<std::vector<double>> index_2;
};

const char* const table_kinds[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

// Rows of a driver waveform written with six digits agree to this, in slews
constexpr double kShapeRowTolerance = 1e-4;

bool is_slew_variable(const std::string& name) {
    return name == "input_net_transition" || name == "input_transition_time";
}

bool is_load_variable(const std::string& name) { return name == "total_output_net_capacitance"; }

// SI factor of a unit name such as ns or pf
std::optional<double> unit_scale(std::string name, const std::map<std::string, double>& known) {
    std::transform(name.begin(), name.end(), name.begin(), [](unsigned char c) { return std::tolower(c); });
    auto found = known.find(name);
    if (found == known.end()) return std::nullopt;
    return found->second;
}

const std::map<std::string, double> time_units = {
    {"s",  1.0},
    {"ms", 1e-3},
    {"us", 1e-6},
    {"ns", 1e-9},
    {"ps", 1e-12},
};

const std::map<std::string, double> capacitance_units = {
    {"f",  1.0},
    {"mf", 1e-3},
    {"uf", 1e-6},
    {"nf", 1e-9},
    {"pf", 1e-12},
    {"ff", 1e-15},
};

class TableReader {
public:
    explicit TableReader(const LibertyDocument& document)
        : document_(document), origin_(document.origin) {}

    LibraryTables read() {
        const LibertyStatement& library = document_.library;
        LibraryTables result;
        result.library = library.arguments.at(0);
        result.origin  = origin_;

        // Units and corner
        result.units.time        = time_unit(library);
        result.units.capacitance = capacitance_unit(library);
        result.nom_voltage       = number(library, "nom_voltage");
        result.nom_temperature   = number(library, "nom_temperature");
        result.thresholds        = read_thresholds(library, origin_);

        // Templates
        for (const LibertyStatement* group : library.find_all("lu_table_template")) {
            if (group->kind != Kind::Group || group->arguments.size() != 1) {
                fail(*group, "lu_table_template needs one name");
            }
            TemplateIndex index;
            index.variable_1 = simple(*group, "variable_1").value_or("");
            index.variable_2 = simple(*group, "variable_2").value_or("");
            index.index_1    = optional_index(*group, "index_1");
            index.index_2    = optional_index(*group, "index_2");
            templates_[group->arguments[0]] = index;
        }

        // Cells
        for (const LibertyStatement* group : library.find_all("cell")) {
            if (group->kind != Kind::Group || group->arguments.size() != 1) fail(*group, "cell needs one name");
            CellData cell;
            cell.name = group->arguments[0];
            cell.area = optional_number(*group, "area").value_or(0.0);
            for (const LibertyStatement* pin : group->find_all("pin")) {
                if (pin->kind != Kind::Group || pin->arguments.size() != 1) fail(*pin, "pin needs one name");
                cell.pins.push_back(read_pin(cell.name, *pin, result));
            }
            result.cells.push_back(std::move(cell));
        }
        if (result.tables.empty()) throw Error(origin_ + ": no timing tables");
        result.edges = input_edges(library, result);
        return result;
    }

private:
    [[noreturn]] void fail(const LibertyStatement& statement, const std::string& message) const {
        throw Error(origin_, statement.line, message);
    }

    std::optional<std::string> simple(const LibertyStatement& group, const std::string& name) const {
        const LibertyStatement* found = find_single(group, name, Kind::Simple, origin_);
        if (found == nullptr) return std::nullopt;
        return found->value;
    }

    double number(const LibertyStatement& group, const std::string& name) const {
        const LibertyStatement& statement = find_required(group, name, Kind::Simple, origin_);
        return liberty_number(statement.value, origin_, statement.line);
    }

    std::optional<double> optional_number(const LibertyStatement& group, const std::string& name) const {
        const LibertyStatement* found = find_single(group, name, Kind::Simple, origin_);
        if (found == nullptr) return std::nullopt;
        return liberty_number(found->value, origin_, found->line);
    }

    std::optional<std::vector<double>> optional_index(const LibertyStatement& group,
                                                      const std::string& name) const {
        const LibertyStatement* found = find_single(group, name, Kind::Complex, origin_);
        if (found == nullptr) return std::nullopt;
        return liberty_index(*found, origin_);
    }

    // ------------------------------------------------------------------
    // Units
    // ------------------------------------------------------------------

    // "1ns" or "10ps"
    double time_unit(const LibertyStatement& library) const {
        const LibertyStatement& statement = find_required(library, "time_unit", Kind::Simple, origin_);
        const std::string& text = statement.value;
        std::size_t split = text.find_first_not_of("0123456789.");
        if (split == 0 || split == std::string::npos) fail(statement, "garbled time_unit '" + text + "'");
        std::optional<double> scale = unit_scale(text.substr(split), time_units);
        if (!scale) fail(statement, "unknown time unit '" + text.substr(split) + "'");
        return liberty_number(text.substr(0, split), origin_, statement.line) * *scale;
    }

    double capacitance_unit(const LibertyStatement& library) const {
        const LibertyStatement& statement =
            find_required(library, "capacitive_load_unit", Kind::Complex, origin_);
        if (statement.arguments.size() != 2) fail(statement, "capacitive_load_unit needs a scale and a unit");
        std::optional<double> scale = unit_scale(statement.arguments[1], capacitance_units);
        if (!scale) fail(statement, "unknown capacitance unit '" + statement.arguments[1] + "'");
        return liberty_number(statement.arguments[0], origin_, statement.line) * *scale;
    }

    // ------------------------------------------------------------------
    // Pins and timing groups
    // ------------------------------------------------------------------

    PinData read_pin(const std::string& cell, const LibertyStatement& group, LibraryTables& result) const {
        PinData pin;
        pin.name             = group.arguments[0];
        pin.direction        = find_required(group, "direction", Kind::Simple, origin_).value;
        pin.function         = simple(group, "function").value_or("");
        pin.three_state      = simple(group, "three_state").value_or("");
        pin.rise_capacitance = optional_number(group, "rise_capacitance").value_or(0.0);
        pin.fall_capacitance = optional_number(group, "fall_capacitance").value_or(0.0);
        pin.max_capacitance  = optional_number(group, "max_capacitance").value_or(0.0);
        pin.driver_waveform_rise = simple(group, "driver_waveform_rise").value_or("");
        pin.driver_waveform_fall = simple(group, "driver_waveform_fall").value_or("");
        if (auto capacitance = optional_number(group, "capacitance")) {
            pin.capacitance = *capacitance;
            result.capacitance[{cell, pin.name}] = *capacitance;
        }

        for (const LibertyStatement* timing : group.find_all("timing")) {
            if (timing->kind != Kind::Group) fail(*timing, "timing is not a group");
            TimingGroup arc;
            auto related_pin = simple(*timing, "related_pin");
            if (!related_pin) fail(*timing, "timing group has no related_pin");
            arc.related_pin  = *related_pin;
            arc.timing_sense = simple(*timing, "timing_sense").value_or("");
            arc.timing_type  = simple(*timing, "timing_type").value_or("combinational");
            arc.when         = simple(*timing, "when").value_or("");
            arc.sdf_cond     = simple(*timing, "sdf_cond").value_or("");

            std::optional<TimingTable>* slots[] = {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition,
                                                   &arc.fall_transition};
            for (std::size_t k = 0; k < std::size(table_kinds); ++k) {
                const char* kind = table_kinds[k];
                const LibertyStatement* found = find_single(*timing, kind, Kind::Group, origin_);
                if (found == nullptr) continue;

                TableKey key{cell, pin.name, arc.related_pin, arc.timing_type, arc.when, kind};
                if (result.tables.count(key) != 0) fail(*found, "repeated table " + describe(key));
                *slots[k] = table(*found);
                result.tables[key] = **slots[k];
                result.lines[key]  = found->line;
            }
            pin.timing.push_back(std::move(arc));
        }
        return pin;
    }

    // ------------------------------------------------------------------
    // Driver waveforms
    // ------------------------------------------------------------------

    // Shape of the first row in slews from the input threshold. Every other
    // row must be the same shape, scaled.
    EdgeShape driver_waveform(const LibertyStatement& group, const SwitchThresholds& thresholds) const {
        if (group.kind != Kind::Group || group.arguments.size() != 1) {
            fail(group, "normalized_driver_waveform needs one template name");
        }
        auto found = templates_.find(group.arguments[0]);
        if (found == templates_.end()) fail(group, "no lu_table_template " + group.arguments[0]);
        if (!is_slew_variable(found->second.variable_1) || found->second.variable_2 != "normalized_voltage") {
            fail(group, "lu_table_template " + group.arguments[0] +
                            " is not indexed by input transition and normalized voltage");
        }
        auto slews = optional_index(group, "index_1");
        auto shares = optional_index(group, "index_2");
        if (!slews) slews = found->second.index_1;
        if (!shares) shares = found->second.index_2;
        if (!slews || !shares) fail(group, "normalized_driver_waveform has no index from group or template");

        std::vector<const LibertyStatement*> values = group.find_all("values");
        if (values.size() != 1 || values[0]->kind != Kind::Complex) {
            fail(group, "normalized_driver_waveform needs one values attribute");
        }
        if (values[0]->arguments.size() != slews->size()) {
            fail(group, "normalized_driver_waveform has " + std::to_string(values[0]->arguments.size()) +
                            " rows for " + std::to_string(slews->size()) + " slews");
        }

        EdgeShape first;
        for (std::size_t row = 0; row < slews->size(); ++row) {
            const std::vector<double> times = liberty_list(values[0]->arguments[row], origin_, values[0]->line);
            if (times.size() != shares->size()) fail(group, "a driver waveform row does not fit its index_2");
            EdgeShape shape{times, *shares};
            try {
                const double middle = shape_time(shape, thresholds.input);
                const double slew = shape_time(shape, thresholds.slew_high) - shape_time(shape, thresholds.slew_low);
                if (!(slew > 0.0)) throw Error("its slew thresholds coincide");
                for (double& time : shape.time) time = (time - middle) / slew;
                check_edge_shape(shape, thresholds, "driver waveform");
            } catch (const Error& error) {
                fail(group, std::string("driver waveform row ") + std::to_string(row + 1) + ": " + error.what());
            }
            if (row == 0) {
                first = shape;
                continue;
            }
            for (std::size_t k = 0; k < shape.time.size(); ++k) {
                if (std::abs(shape.time[k] - first.time[k]) > kShapeRowTolerance) {
                    fail(group, "driver waveform row " + std::to_string(row + 1) + " is not the shape of the first");
                }
            }
        }
        return first;
    }

    // The edges that every input pin names, none when neither the library
    // nor any pin gives one
    InputEdges input_edges(const LibertyStatement& library, const LibraryTables& result) const {
        std::vector<const LibertyStatement*> groups = library.find_all("normalized_driver_waveform");
        std::string rise;
        std::string fall;
        bool named = false;
        for (const auto& cell : result.cells) {
            for (const auto& pin : cell.pins) {
                named = named || !pin.driver_waveform_rise.empty() || !pin.driver_waveform_fall.empty();
            }
        }
        if (groups.empty() && !named) return {};

        for (const auto& cell : result.cells) {
            for (const auto& pin : cell.pins) {
                if (pin.direction != "input") continue;
                if (pin.driver_waveform_rise.empty() || pin.driver_waveform_fall.empty()) {
                    throw Error(origin_ + ": input pin " + cell.name + "/" + pin.name +
                                " names no driver_waveform_rise and driver_waveform_fall");
                }
                if (rise.empty()) {
                    rise = pin.driver_waveform_rise;
                    fall = pin.driver_waveform_fall;
                }
                if (pin.driver_waveform_rise != rise || pin.driver_waveform_fall != fall) {
                    throw Error(origin_ + ": " + cell.name + "/" + pin.name +
                                " names other driver waveforms than the first input pin, and the checks take one "
                                "edge per direction");
                }
            }
        }
        if (rise.empty()) throw Error(origin_ + ": no input pin names a driver waveform");

        const SwitchThresholds thresholds = bench_thresholds(result.thresholds, origin_);
        std::map<std::string, EdgeShape> shapes;
        for (const LibertyStatement* group : groups) {
            const auto name = simple(*group, "driver_waveform_name");
            if (!name) fail(*group, "normalized_driver_waveform has no driver_waveform_name");
            if (!shapes.emplace(*name, driver_waveform(*group, thresholds)).second) {
                fail(*group, "driver waveform " + *name + " is given twice");
            }
        }
        InputEdges edges;
        for (const auto& [name, shape] : {std::pair{rise, &edges.rise}, std::pair{fall, &edges.fall}}) {
            auto found = shapes.find(name);
            if (found == shapes.end()) throw Error(origin_ + ": no normalized_driver_waveform " + name);
            *shape = found->second;
        }
        return edges;
    }

    // ------------------------------------------------------------------
    // Tables
    // ------------------------------------------------------------------

    TimingTable table(const LibertyStatement& group) const {
        if (group.arguments.size() != 1) fail(group, group.name + " needs a template name");
        auto found = templates_.find(group.arguments[0]);
        if (found == templates_.end()) fail(group, "no lu_table_template " + group.arguments[0]);
        const TemplateIndex& shape = found->second;

        bool load_first = is_load_variable(shape.variable_1) && is_slew_variable(shape.variable_2);
        if (!load_first && !(is_slew_variable(shape.variable_1) && is_load_variable(shape.variable_2))) {
            fail(group, "lu_table_template " + group.arguments[0] +
                            " is not indexed by input transition and output capacitance");
        }

        TimingTable result;
        auto index_1 = optional_index(group, "index_1");
        auto index_2 = optional_index(group, "index_2");
        if (!index_1) index_1 = shape.index_1;
        if (!index_2) index_2 = shape.index_2;
        if (!index_1 || !index_2) fail(group, group.name + " has no index from table or template");
        result.index_1 = *index_1;
        result.index_2 = *index_2;

        std::vector<const LibertyStatement*> values = group.find_all("values");
        if (values.size() != 1 || values[0]->kind != Kind::Complex) {
            fail(group, group.name + " needs one values attribute");
        }
        for (const auto& row : values[0]->arguments) {
            result.values.push_back(liberty_list(row, origin_, values[0]->line));
        }
        try {
            check_table(result, group.name);
        } catch (const Error& error) {
            fail(group, error.what());
        }
        return load_first ? transposed(result) : result;
    }

    static TimingTable transposed(const TimingTable& table) {
        TimingTable result;
        result.index_1 = table.index_2;
        result.index_2 = table.index_1;
        result.values.assign(table.index_2.size(), std::vector<double>(table.index_1.size()));
        for (std::size_t i = 0; i < table.index_1.size(); ++i) {
            for (std::size_t j = 0; j < table.index_2.size(); ++j) result.values[j][i] = table.values[i][j];
        }
        return result;
    }

    const LibertyDocument& document_;
    std::string origin_;
    std::map<std::string, TemplateIndex> templates_;
};

}  // namespace

// ------------------------------------------------------------------
// Keys and lookups
// ------------------------------------------------------------------

bool TableKey::operator<(const TableKey& other) const {
    return std::tie(cell, pin, related_pin, timing_type, when, kind) <
           std::tie(other.cell, other.pin, other.related_pin, other.timing_type, other.when, other.kind);
}

std::string describe(const TableKey& key) {
    return key.cell + " " + key.related_pin + "->" + key.pin + " " + key.timing_type +
           (key.when.empty() ? "" : " when " + key.when) + " " + key.kind;
}

TimingTable LibraryUnits::in_si(const TimingTable& table) const {
    if (!(time > 0.0) || !(capacitance > 0.0)) throw Error("library units are not set");
    TimingTable result = table;
    for (double& value : result.index_1) value *= time;
    for (double& value : result.index_2) value *= capacitance;
    for (auto& row : result.values) {
        for (double& value : row) value *= time;
    }
    return result;
}

const TimingTable& LibraryTables::table(const TableKey& key) const {
    auto found = tables.find(key);
    if (found == tables.end()) throw Error("library " + library + " has no table " + describe(key));
    return found->second;
}

double LibraryTables::pin_capacitance(const std::string& cell, const std::string& pin) const {
    auto found = capacitance.find({cell, pin});
    if (found == capacitance.end()) {
        throw Error("library " + library + " gives no capacitance for " + cell + " pin " + pin);
    }
    return found->second;
}

const CellData& LibraryTables::cell(const std::string& name) const {
    for (const auto& candidate : cells) {
        if (candidate.name == name) return candidate;
    }
    throw Error(origin + ": no cell " + name);
}

std::vector<std::string> input_pins(const CellData& cell) {
    std::vector<std::string> names;
    for (const auto& pin : cell.pins) {
        if (pin.direction == "input") names.push_back(pin.name);
    }
    return names;
}

const PinData& find_pin(const CellData& cell, const std::string& name) {
    for (const auto& pin : cell.pins) {
        if (pin.name == name) return pin;
    }
    throw Error("cell " + cell.name + " has no pin " + name);
}

// ------------------------------------------------------------------
// Entry points
// ------------------------------------------------------------------

SwitchThresholds library_thresholds(const LibraryTables& library) {
    if (library.edges.rise.empty() || library.edges.fall.empty()) {
        throw Error(library.origin + ": no normalized driver waveform, so the input edge of its tables is unknown");
    }
    SwitchThresholds thresholds = bench_thresholds(library.thresholds, library.origin);
    thresholds.edges = library.edges;
    return thresholds;
}

LibraryTables parse_library_tables(const std::string& text, const std::string& origin) {
    LibertyDocument document = parse_liberty(text, origin);
    return TableReader(document).read();
}

LibraryTables read_library_tables(const std::filesystem::path& path) {
    LibertyDocument document = read_liberty_file(path);
    return TableReader(document).read();
}

}  // namespace oa
