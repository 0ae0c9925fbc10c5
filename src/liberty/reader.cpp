// ------------------------------------------------------------------
// reader.cpp  Timing tables read back from a written library
// ------------------------------------------------------------------
#include "liberty/reader.hpp"

#include <optional>
#include <tuple>

#include "common/error.hpp"
#include "liberty/parser.hpp"
#include "liberty/table.hpp"

namespace oa {

namespace {

using Kind = LibertyStatement::Kind;

struct TemplateIndex {
    std::optional<std::vector<double>> index_1;
    std::optional<std::vector<double>> index_2;
};

const char* const table_kinds[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

class TableReader {
public:
    explicit TableReader(const LibertyDocument& document) : document_(document) {}

    LibraryTables read() {
        const LibertyStatement& library = document_.library;
        LibraryTables result;
        result.library = library.arguments.at(0);

        for (const LibertyStatement* group : library.find_all("lu_table_template")) {
            if (group->kind != Kind::Group || group->arguments.size() != 1) {
                fail(*group, "lu_table_template needs one name");
            }
            TemplateIndex index;
            index.index_1 = optional_index(*group, "index_1");
            index.index_2 = optional_index(*group, "index_2");
            templates_[group->arguments[0]] = index;
        }

        for (const LibertyStatement* cell : library.find_all("cell")) {
            if (cell->kind != Kind::Group || cell->arguments.size() != 1) fail(*cell, "cell needs one name");
            for (const LibertyStatement* pin : cell->find_all("pin")) {
                if (pin->kind != Kind::Group || pin->arguments.size() != 1) fail(*pin, "pin needs one name");
                read_pin(cell->arguments[0], *pin, result);
            }
        }
        if (result.tables.empty()) throw Error(document_.origin + ": no timing tables");
        return result;
    }

private:
    [[noreturn]] void fail(const LibertyStatement& statement, const std::string& message) const {
        throw Error(document_.origin, statement.line, message);
    }

    std::optional<std::string> simple(const LibertyStatement& group, const std::string& name) const {
        std::vector<const LibertyStatement*> found = group.find_all(name);
        if (found.empty()) return std::nullopt;
        if (found.size() > 1) fail(*found[1], name + " is given twice");
        if (found[0]->kind != Kind::Simple) fail(*found[0], name + " has the wrong form");
        return found[0]->value;
    }

    std::optional<std::vector<double>> optional_index(const LibertyStatement& group,
                                                      const std::string& name) const {
        std::vector<const LibertyStatement*> found = group.find_all(name);
        if (found.empty()) return std::nullopt;
        if (found.size() > 1) fail(*found[1], name + " is given twice");
        const LibertyStatement& statement = *found[0];
        if (statement.kind != Kind::Complex || statement.arguments.size() != 1) {
            fail(statement, name + " needs one quoted list");
        }
        std::vector<double> values = liberty_list(statement.arguments[0], document_.origin, statement.line);
        try {
            check_index(values, name);
        } catch (const Error& error) {
            fail(statement, error.what());
        }
        return values;
    }

    void read_pin(const std::string& cell, const LibertyStatement& pin, LibraryTables& result) const {
        if (auto capacitance = simple(pin, "capacitance")) {
            result.capacitance[{cell, pin.arguments[0]}] =
                liberty_number(*capacitance, document_.origin, pin.find("capacitance")->line);
        }

        for (const LibertyStatement* timing : pin.find_all("timing")) {
            if (timing->kind != Kind::Group) fail(*timing, "timing is not a group");
            auto related_pin = simple(*timing, "related_pin");
            if (!related_pin) fail(*timing, "timing group has no related_pin");
            auto timing_type = simple(*timing, "timing_type");
            auto when = simple(*timing, "when");

            for (const char* kind : table_kinds) {
                std::vector<const LibertyStatement*> found = timing->find_all(kind);
                if (found.empty()) continue;
                if (found.size() > 1) fail(*found[1], std::string(kind) + " is given twice");

                TableKey key{cell, pin.arguments[0], *related_pin,
                             timing_type.value_or("combinational"), when.value_or(""), kind};
                if (result.tables.count(key) != 0) fail(*found[0], "repeated table " + describe(key));
                result.tables[key] = table(*found[0]);
            }
        }
    }

    TimingTable table(const LibertyStatement& group) const {
        if (group.kind != Kind::Group || group.arguments.size() != 1) {
            fail(group, group.name + " needs a template name");
        }
        auto found = templates_.find(group.arguments[0]);
        if (found == templates_.end()) fail(group, "no lu_table_template " + group.arguments[0]);

        TimingTable result;
        auto index_1 = optional_index(group, "index_1");
        auto index_2 = optional_index(group, "index_2");
        if (!index_1) index_1 = found->second.index_1;
        if (!index_2) index_2 = found->second.index_2;
        if (!index_1 || !index_2) fail(group, group.name + " has no index from table or template");
        result.index_1 = *index_1;
        result.index_2 = *index_2;

        std::vector<const LibertyStatement*> values = group.find_all("values");
        if (values.size() != 1 || values[0]->kind != Kind::Complex) {
            fail(group, group.name + " needs one values attribute");
        }
        for (const auto& row : values[0]->arguments) {
            result.values.push_back(liberty_list(row, document_.origin, values[0]->line));
        }
        try {
            check_table(result, group.name);
        } catch (const Error& error) {
            fail(group, error.what());
        }
        return result;
    }

    const LibertyDocument& document_;
    std::map<std::string, TemplateIndex> templates_;
};

}  // namespace

bool TableKey::operator<(const TableKey& other) const {
    return std::tie(cell, pin, related_pin, timing_type, when, kind) <
           std::tie(other.cell, other.pin, other.related_pin, other.timing_type, other.when, other.kind);
}

std::string describe(const TableKey& key) {
    return key.cell + " " + key.related_pin + "->" + key.pin + " " + key.timing_type +
           (key.when.empty() ? "" : " when " + key.when) + " " + key.kind;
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

LibraryTables parse_library_tables(const std::string& text, const std::string& origin) {
    LibertyDocument document = parse_liberty(text, origin);
    return TableReader(document).read();
}

LibraryTables read_library_tables(const std::filesystem::path& path) {
    LibertyDocument document = read_liberty_file(path);
    return TableReader(document).read();
}

}  // namespace oa
