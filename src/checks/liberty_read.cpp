// ------------------------------------------------------------------
// liberty_read.cpp  Timing tables read back from a Liberty file
// ------------------------------------------------------------------
#include "checks/liberty_read.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

#include "common/error.hpp"

namespace oa::checks {

// ------------------------------------------------------------------
// Tokens
// ------------------------------------------------------------------

namespace {

struct Token {
    enum Kind { Word, Quoted, Symbol, End } kind = End;
    std::string text;
    int line = 0;
};

class Lexer {
public:
    Lexer(const std::string& text, const std::string& origin) : text_(text), origin_(origin) {}

    Token next() {
        skip_space();
        Token token;
        token.line = line_;
        if (position_ >= text_.size()) return token;

        char character = text_[position_];
        if (std::string("(){}:;,").find(character) != std::string::npos) {
            token.kind = Token::Symbol;
            token.text = std::string(1, character);
            ++position_;
            return token;
        }

        if (character == '"') {
            token.kind = Token::Quoted;
            ++position_;
            while (true) {
                if (position_ >= text_.size()) throw Error(origin_, token.line, "unclosed string");
                char inside = text_[position_];
                if (inside == '\\' && position_ + 1 < text_.size() &&
                    (text_[position_ + 1] == '\n' || text_[position_ + 1] == '\r')) {
                    position_ += 2;
                    if (text_[position_ - 1] == '\r' && position_ < text_.size() &&
                        text_[position_] == '\n') {
                        ++position_;
                    }
                    ++line_;
                    continue;
                }
                if (inside == '"') break;
                if (inside == '\n') ++line_;
                token.text += inside;
                ++position_;
            }
            ++position_;
            return token;
        }

        token.kind = Token::Word;
        while (position_ < text_.size()) {
            char inside = text_[position_];
            if (std::isspace(static_cast<unsigned char>(inside)) ||
                std::string("(){}:;,\"").find(inside) != std::string::npos) {
                break;
            }
            if (inside == '\\') break;
            if (inside == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') break;
            token.text += inside;
            ++position_;
        }
        if (token.text.empty()) throw Error(origin_, line_, std::string("stray character '") + character + "'");
        return token;
    }

private:
    void skip_space() {
        while (position_ < text_.size()) {
            char character = text_[position_];
            if (character == '\n') {
                ++line_;
                ++position_;
            } else if (std::isspace(static_cast<unsigned char>(character))) {
                ++position_;
            } else if (character == '\\' && position_ + 1 < text_.size() &&
                       (text_[position_ + 1] == '\n' || text_[position_ + 1] == '\r')) {
                ++position_;
            } else if (text_.compare(position_, 2, "/*") == 0) {
                size_t close = text_.find("*/", position_ + 2);
                if (close == std::string::npos) throw Error(origin_, line_, "unclosed comment");
                line_ += static_cast<int>(std::count(text_.begin() + position_, text_.begin() + close, '\n'));
                position_ = close + 2;
            } else {
                break;
            }
        }
    }

    const std::string& text_;
    std::string origin_;
    size_t position_ = 0;
    int line_ = 1;
};

// ------------------------------------------------------------------
// Statements
// ------------------------------------------------------------------

class Parser {
public:
    Parser(const std::string& text, const std::string& origin) : lexer_(text, origin), origin_(origin) {
        advance();
    }

    LibertyGroup parse_file() {
        LibertyGroup root;
        root.type = "file";
        parse_body(root, false);
        if (root.groups.size() != 1 || root.groups[0].type != "library") {
            throw Error(origin_ + ": expected exactly one library group");
        }
        return root.groups[0];
    }

private:
    void advance() { current_ = lexer_.next(); }

    bool is_symbol(const char* symbol) const {
        return current_.kind == Token::Symbol && current_.text == symbol;
    }

    void expect_symbol(const char* symbol) {
        if (!is_symbol(symbol)) {
            throw Error(origin_, current_.line,
                        std::string("expected '") + symbol + "', found '" + current_.text + "'");
        }
        advance();
    }

    void parse_body(LibertyGroup& group, bool braced) {
        while (true) {
            if (current_.kind == Token::End) {
                if (braced) throw Error(origin_, current_.line, "group " + group.type + " is not closed");
                return;
            }
            if (is_symbol("}")) {
                if (!braced) throw Error(origin_, current_.line, "unmatched '}'");
                advance();
                return;
            }
            if (is_symbol(";")) {
                advance();
                continue;
            }
            if (current_.kind != Token::Word) {
                throw Error(origin_, current_.line, "expected a name, found '" + current_.text + "'");
            }
            std::string name = current_.text;
            int line = current_.line;
            advance();

            if (is_symbol(":")) {
                advance();
                if (current_.kind != Token::Word && current_.kind != Token::Quoted) {
                    throw Error(origin_, line, "attribute " + name + " has no value");
                }
                group.simple.emplace_back(name, current_.text);
                advance();
                if (is_symbol(";")) advance();
                continue;
            }

            if (!is_symbol("(")) throw Error(origin_, line, "expected ':' or '(' after " + name);
            advance();
            std::vector<std::string> arguments;
            while (!is_symbol(")")) {
                if (current_.kind == Token::Word || current_.kind == Token::Quoted) {
                    arguments.push_back(current_.text);
                    advance();
                } else if (is_symbol(",")) {
                    advance();
                } else {
                    throw Error(origin_, current_.line, "garbled arguments of " + name);
                }
            }
            advance();

            if (is_symbol("{")) {
                advance();
                LibertyGroup child;
                child.type = name;
                child.names = arguments;
                child.line = line;
                parse_body(child, true);
                group.groups.push_back(std::move(child));
            } else {
                group.complex.emplace_back(name, arguments);
                if (is_symbol(";")) advance();
            }
        }
    }

    Lexer lexer_;
    std::string origin_;
    Token current_;
};

// ------------------------------------------------------------------
// Numbers and units
// ------------------------------------------------------------------

double parse_number(const std::string& text, const std::string& origin, int line) {
    size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw Error(origin, line, "not a number: '" + text + "'");
    }
    if (used != text.size()) throw Error(origin, line, "not a number: '" + text + "'");
    return value;
}

std::vector<double> parse_list(const std::string& text, const std::string& origin, int line) {
    std::vector<double> values;
    std::string item;
    std::istringstream stream(text);
    while (std::getline(stream, item, ',')) {
        item.erase(0, item.find_first_not_of(" \t\r\n"));
        item.erase(item.find_last_not_of(" \t\r\n") + 1);
        if (item.empty()) throw Error(origin, line, "empty entry in '" + text + "'");
        values.push_back(parse_number(item, origin, line));
    }
    if (values.empty()) throw Error(origin, line, "empty list");
    return values;
}

double unit_scale(std::string suffix, const std::string& origin, int line) {
    std::transform(suffix.begin(), suffix.end(), suffix.begin(), ::tolower);
    static const std::map<std::string, double> scale = {
        {"s", 1.0},    {"ms", 1e-3},  {"us", 1e-6},  {"ns", 1e-9},  {"ps", 1e-12},
        {"f", 1.0},    {"mf", 1e-3},  {"uf", 1e-6},  {"nf", 1e-9},  {"pf", 1e-12}, {"ff", 1e-15}};
    auto found = scale.find(suffix);
    if (found == scale.end()) throw Error(origin, line, "unknown unit '" + suffix + "'");
    return found->second;
}

// "1ns" or "10ps"
double time_unit(const std::string& text, const std::string& origin, int line) {
    size_t split = text.find_first_not_of("0123456789.");
    if (split == 0 || split == std::string::npos) throw Error(origin, line, "garbled time_unit '" + text + "'");
    return parse_number(text.substr(0, split), origin, line) * unit_scale(text.substr(split), origin, line);
}

const std::string& required_simple(const LibertyGroup& group, const std::string& name,
                                   const std::string& origin) {
    const std::string* value = group.find_simple(name);
    if (value == nullptr) {
        throw Error(origin, group.line, group.type + " lacks " + name);
    }
    return *value;
}

bool increasing(const std::vector<double>& axis) {
    for (size_t i = 1; i < axis.size(); ++i) {
        if (!(axis[i] > axis[i - 1])) return false;
    }
    return true;
}

struct Template {
    bool slew_first = true;
    std::vector<double> index_1;
    std::vector<double> index_2;
};

bool is_slew_variable(const std::string& name) {
    return name == "input_net_transition" || name == "input_transition_time";
}

bool is_load_variable(const std::string& name) {
    return name == "total_output_net_capacitance";
}

ReadTable read_table(const LibertyGroup& group, const std::map<std::string, Template>& templates,
                     double time_scale, double load_scale, const std::string& origin) {
    if (group.names.size() != 1) throw Error(origin, group.line, group.type + " names no template");
    auto found = templates.find(group.names[0]);
    if (found == templates.end()) {
        throw Error(origin, group.line, "unknown template " + group.names[0]);
    }
    const Template& shape = found->second;

    std::vector<double> index_1 = shape.index_1;
    std::vector<double> index_2 = shape.index_2;
    if (const auto* values = group.find_complex("index_1")) {
        if (values->size() != 1) throw Error(origin, group.line, "garbled index_1");
        index_1 = parse_list(values->front(), origin, group.line);
    }
    if (const auto* values = group.find_complex("index_2")) {
        if (values->size() != 1) throw Error(origin, group.line, "garbled index_2");
        index_2 = parse_list(values->front(), origin, group.line);
    }
    if (index_1.size() < 2 || index_2.size() < 2) {
        throw Error(origin, group.line, group.type + " is not a two-axis table");
    }

    const auto* rows = group.find_complex("values");
    if (rows == nullptr) throw Error(origin, group.line, group.type + " has no values");
    if (rows->size() != index_1.size()) {
        throw Error(origin, group.line, group.type + " has " + std::to_string(rows->size()) +
                                            " rows for " + std::to_string(index_1.size()) + " index_1 entries");
    }
    std::vector<std::vector<double>> grid;
    for (const auto& row : *rows) {
        grid.push_back(parse_list(row, origin, group.line));
        if (grid.back().size() != index_2.size()) throw Error(origin, group.line, group.type + " has a ragged row");
    }

    for (const auto* axis : {&index_1, &index_2}) {
        if (!increasing(*axis)) throw Error(origin, group.line, "index is not increasing");
    }

    ReadTable table;
    const auto& slew_index = shape.slew_first ? index_1 : index_2;
    const auto& load_index = shape.slew_first ? index_2 : index_1;
    for (double value : slew_index) table.slew.push_back(value * time_scale);
    for (double value : load_index) table.load.push_back(value * load_scale);
    table.values.assign(table.slew.size(), std::vector<double>(table.load.size()));
    for (size_t i = 0; i < index_1.size(); ++i) {
        for (size_t j = 0; j < index_2.size(); ++j) {
            double value = grid[i][j] * time_scale;
            if (shape.slew_first) {
                table.values[i][j] = value;
            } else {
                table.values[j][i] = value;
            }
        }
    }
    return table;
}

}  // namespace

// ------------------------------------------------------------------
// Group lookups
// ------------------------------------------------------------------

const std::string* LibertyGroup::find_simple(const std::string& name) const {
    for (const auto& [key, value] : simple) {
        if (key == name) return &value;
    }
    return nullptr;
}

const std::vector<std::string>* LibertyGroup::find_complex(const std::string& name) const {
    for (const auto& [key, value] : complex) {
        if (key == name) return &value;
    }
    return nullptr;
}

const ReadPin& ReadCell::pin(const std::string& pin_name) const {
    for (const auto& candidate : pins) {
        if (candidate.name == pin_name) return candidate;
    }
    throw Error("cell " + name + " has no pin " + pin_name);
}

std::vector<std::string> ReadCell::inputs() const {
    std::vector<std::string> names;
    for (const auto& candidate : pins) {
        if (candidate.direction == "input") names.push_back(candidate.name);
    }
    return names;
}

const ReadCell& LibertyData::cell(const std::string& cell_name) const {
    for (const auto& candidate : cells) {
        if (candidate.name == cell_name) return candidate;
    }
    throw Error(file + ": no cell " + cell_name);
}

LibertyGroup parse_liberty_text(const std::string& text, const std::string& origin) {
    Parser parser(text, origin);
    return parser.parse_file();
}

// ------------------------------------------------------------------
// Library contents
// ------------------------------------------------------------------

LibertyData read_liberty_text(const std::string& text, const std::string& origin) {
    LibertyGroup library = parse_liberty_text(text, origin);
    LibertyData data;
    data.file = origin;
    data.name = library.names.empty() ? std::string() : library.names[0];

    // Units and supply
    double time_scale = time_unit(required_simple(library, "time_unit", origin), origin, library.line);
    const auto* load_unit = library.find_complex("capacitive_load_unit");
    if (load_unit == nullptr || load_unit->size() != 2) {
        throw Error(origin, library.line, "library lacks capacitive_load_unit");
    }
    double load_scale = parse_number((*load_unit)[0], origin, library.line) *
                        unit_scale((*load_unit)[1], origin, library.line);
    data.time_unit = time_scale;
    data.load_unit = load_scale;
    data.nom_voltage = parse_number(required_simple(library, "nom_voltage", origin), origin, library.line);
    data.nom_temperature =
        parse_number(required_simple(library, "nom_temperature", origin), origin, library.line);

    // Thresholds
    auto percent = [&](const char* name) {
        return parse_number(required_simple(library, name, origin), origin, library.line) / 100.0;
    };
    Thresholds& thresholds = data.thresholds;
    thresholds.input_rise  = percent("input_threshold_pct_rise");
    thresholds.input_fall  = percent("input_threshold_pct_fall");
    thresholds.output_rise = percent("output_threshold_pct_rise");
    thresholds.output_fall = percent("output_threshold_pct_fall");
    thresholds.lower_rise  = percent("slew_lower_threshold_pct_rise");
    thresholds.upper_rise  = percent("slew_upper_threshold_pct_rise");
    thresholds.lower_fall  = percent("slew_lower_threshold_pct_fall");
    thresholds.upper_fall  = percent("slew_upper_threshold_pct_fall");
    if (const std::string* derate = library.find_simple("slew_derate_from_library")) {
        thresholds.slew_derate = parse_number(*derate, origin, library.line);
    }

    // Templates
    std::map<std::string, Template> templates;
    for (const auto& group : library.groups) {
        if (group.type != "lu_table_template" || group.names.size() != 1) continue;
        Template shape;
        const std::string* first = group.find_simple("variable_1");
        const std::string* second = group.find_simple("variable_2");
        if (first != nullptr && second != nullptr) {
            if (is_slew_variable(*first) && is_load_variable(*second)) {
                shape.slew_first = true;
            } else if (is_load_variable(*first) && is_slew_variable(*second)) {
                shape.slew_first = false;
            } else {
                continue;
            }
        } else {
            continue;
        }
        if (const auto* values = group.find_complex("index_1")) {
            if (!values->empty()) shape.index_1 = parse_list(values->front(), origin, group.line);
        }
        if (const auto* values = group.find_complex("index_2")) {
            if (!values->empty()) shape.index_2 = parse_list(values->front(), origin, group.line);
        }
        for (const auto* axis : {&shape.index_1, &shape.index_2}) {
            if (!increasing(*axis)) throw Error(origin, group.line, "template index is not increasing");
        }
        templates[group.names[0]] = shape;
    }

    // Cells, pins and timing groups
    static const char* kinds[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
    for (const auto& cell_group : library.groups) {
        if (cell_group.type != "cell") continue;
        if (cell_group.names.size() != 1) throw Error(origin, cell_group.line, "cell without a name");
        ReadCell cell;
        cell.name = cell_group.names[0];
        for (const auto& pin_group : cell_group.groups) {
            if (pin_group.type != "pin") continue;
            if (pin_group.names.size() != 1) throw Error(origin, pin_group.line, "pin without a name");
            ReadPin pin;
            pin.name = pin_group.names[0];
            pin.direction = required_simple(pin_group, "direction", origin);
            if (const std::string* value = pin_group.find_simple("function")) pin.function = *value;
            if (const std::string* value = pin_group.find_simple("three_state")) pin.three_state = *value;
            if (const std::string* value = pin_group.find_simple("capacitance")) {
                pin.capacitance = parse_number(*value, origin, pin_group.line) * load_scale;
            }
            for (const auto& timing_group : pin_group.groups) {
                if (timing_group.type != "timing") continue;
                ReadTiming timing;
                timing.line = timing_group.line;
                timing.related_pin = required_simple(timing_group, "related_pin", origin);
                if (const std::string* value = timing_group.find_simple("timing_sense")) timing.timing_sense = *value;
                timing.timing_type = "combinational";
                if (const std::string* value = timing_group.find_simple("timing_type")) timing.timing_type = *value;
                if (const std::string* value = timing_group.find_simple("when")) timing.when = *value;
                for (const auto& table_group : timing_group.groups) {
                    for (const char* kind : kinds) {
                        if (table_group.type == kind) {
                            timing.tables[kind] = read_table(table_group, templates, time_scale, load_scale, origin);
                        }
                    }
                }
                pin.timing.push_back(std::move(timing));
            }
            cell.pins.push_back(std::move(pin));
        }
        data.cells.push_back(std::move(cell));
    }
    return data;
}

LibertyData read_liberty(const fs::path& path) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read Liberty file " + path.string());
    std::stringstream text;
    text << in.rdbuf();
    return read_liberty_text(text.str(), path.string());
}

// ------------------------------------------------------------------
// Lookup
// ------------------------------------------------------------------

namespace {

// Lower index of the interval used for x; the end intervals extend outwards
size_t axis_interval(const std::vector<double>& axis, double x) {
    if (x <= axis.front()) return 0;
    if (x >= axis.back()) return axis.size() - 2;
    size_t upper = static_cast<size_t>(std::upper_bound(axis.begin(), axis.end(), x) - axis.begin());
    return std::min(upper - 1, axis.size() - 2);
}

}  // namespace

double bilinear(const ReadTable& table, double slew, double load) {
    if (table.slew.size() < 2 || table.load.size() < 2 || table.values.size() != table.slew.size()) {
        throw Error("bilinear lookup on a malformed table");
    }
    size_t i = axis_interval(table.slew, slew);
    size_t j = axis_interval(table.load, load);
    double ds = (slew - table.slew[i]) / (table.slew[i + 1] - table.slew[i]);
    double dl = (load - table.load[j]) / (table.load[j + 1] - table.load[j]);
    double y00 = table.values[i][j];
    double y10 = table.values[i + 1][j];
    double y01 = table.values[i][j + 1];
    double y11 = table.values[i + 1][j + 1];
    return (1 - ds) * (1 - dl) * y00 + ds * (1 - dl) * y10 + ds * dl * y11 + (1 - ds) * dl * y01;
}

}  // namespace oa::checks
