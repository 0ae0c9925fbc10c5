// ------------------------------------------------------------------
// parser.hpp  Liberty statement tree with line numbers
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <set>
#include <string>
#include <vector>

namespace oa {

struct LibertyStatement {
    enum class Kind { Simple, Complex, Group };

    Kind kind = Kind::Simple;
    std::string name;
    std::string value;                    // simple attribute
    bool quoted = false;                  // simple value was a string
    std::vector<std::string> arguments;   // complex attribute or group
    std::vector<LibertyStatement> children;
    int line = 0;

    const LibertyStatement* find(const std::string& child) const;
    std::vector<const LibertyStatement*> find_all(const std::string& child) const;
};

struct LibertyDocument {
    std::string origin;                   // file name used in errors
    LibertyStatement library;
};

// Groups whose name is in skipped_groups are passed over by brace count and
// never enter the tree (the header reader skips "cell").
LibertyDocument parse_liberty(const std::string& text, const std::string& origin,
                              const std::set<std::string>& skipped_groups = {});
LibertyDocument read_liberty_file(const std::filesystem::path& path,
                                  const std::set<std::string>& skipped_groups = {});

// Strict number and list parsing; anything left over is an error at origin:line
double liberty_number(const std::string& text, const std::string& origin, int line);
std::vector<double> liberty_list(const std::string& text, const std::string& origin, int line);

// The one statement of that name in group, or nullptr when there is none. A
// second one or one of another kind is an error at origin:line.
const LibertyStatement* find_single(const LibertyStatement& group, const std::string& name,
                                    LibertyStatement::Kind kind, const std::string& origin);
const LibertyStatement& find_required(const LibertyStatement& group, const std::string& name,
                                      LibertyStatement::Kind kind, const std::string& origin);

// Quoted index list of an index_1 or index_2 statement, strictly increasing
std::vector<double> liberty_index(const LibertyStatement& statement, const std::string& origin);

// Number text for written libraries, six significant digits
std::string liberty_text(double value);

}  // namespace oa
