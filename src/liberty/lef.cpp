// ------------------------------------------------------------------
// lef.cpp  Cell size from the kit LEF
// ------------------------------------------------------------------
#include "liberty/lef.hpp"

#include <fstream>
#include <sstream>
#include <vector>

#include "common/error.hpp"
#include "liberty/parser.hpp"

namespace oa {

namespace {

std::vector<std::string> words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> result;
    std::string word;
    while (stream >> word) result.push_back(word);
    return result;
}

}  // namespace

CellSize parse_cell_size(const std::string& text, const std::string& origin, const std::string& cell) {
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    int macro_line = 0;
    bool inside = false;
    bool found = false;
    CellSize size;

    while (std::getline(lines, line)) {
        ++number;
        std::vector<std::string> fields = words(line);
        if (fields.empty()) continue;

        if (fields[0] == "MACRO" && fields.size() >= 2 && fields[1] == cell) {
            if (macro_line != 0) throw Error(origin, number, "MACRO " + cell + " is given twice");
            macro_line = number;
            inside = true;
            continue;
        }
        if (!inside) continue;

        if (fields[0] == "END" && fields.size() >= 2 && fields[1] == cell) {
            inside = false;
            continue;
        }
        if (fields[0] == "MACRO") throw Error(origin, number, "MACRO " + cell + " has no END");
        if (fields[0] != "SIZE") continue;

        if (found) throw Error(origin, number, "MACRO " + cell + " has two SIZE lines");
        if (fields.size() != 5 || fields[2] != "BY" || fields[4] != ";") {
            throw Error(origin, number, "expected 'SIZE width BY height ;'");
        }
        size.width  = liberty_number(fields[1], origin, number);
        size.height = liberty_number(fields[3], origin, number);
        if (size.width <= 0.0 || size.height <= 0.0) {
            throw Error(origin, number, "SIZE of " + cell + " is not positive");
        }
        found = true;
    }

    if (macro_line == 0) throw Error(origin + ": no MACRO " + cell);
    if (inside) throw Error(origin, macro_line, "MACRO " + cell + " has no END");
    if (!found) throw Error(origin, macro_line, "MACRO " + cell + " has no SIZE");
    return size;
}

CellSize read_cell_size(const std::filesystem::path& lef, const std::string& cell) {
    std::ifstream in(lef);
    if (!in) throw Error("cannot read LEF file " + lef.string());
    std::stringstream text;
    text << in.rdbuf();
    return parse_cell_size(text.str(), lef.string(), cell);
}

}  // namespace oa
