// ------------------------------------------------------------------
// parser.cpp  Liberty statement tree with line numbers
// ------------------------------------------------------------------
#include "liberty/parser.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "common/error.hpp"
#include "liberty/table.hpp"

namespace oa {

// ------------------------------------------------------------------
// Tokens
// ------------------------------------------------------------------

namespace {

enum class TokenKind { Word, String, Symbol, End };

struct Token {
    TokenKind kind = TokenKind::End;
    std::string text;
    int line = 0;
};

bool is_symbol(char c) {
    return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
}

std::vector<Token> tokenize(const std::string& text, const std::string& origin) {
    std::vector<Token> tokens;
    int line = 1;
    std::size_t i = 0;
    const std::size_t size = text.size();

    while (i < size) {
        char c = text[i];

        if (c == '\n') {
            ++line;
            ++i;
            continue;
        }
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
            continue;
        }

        // Comments
        if (c == '/' && i + 1 < size && text[i + 1] == '*') {
            int start = line;
            std::size_t close = text.find("*/", i + 2);
            if (close == std::string::npos) throw Error(origin, start, "comment is not closed");
            for (std::size_t k = i; k < close; ++k) {
                if (text[k] == '\n') ++line;
            }
            i = close + 2;
            continue;
        }

        // Line continuation
        if (c == '\\') {
            std::size_t k = i + 1;
            while (k < size && (text[k] == ' ' || text[k] == '\t' || text[k] == '\r')) ++k;
            if (k < size && text[k] != '\n') throw Error(origin, line, "stray backslash");
            i = k;
            continue;
        }

        if (c == '"') {
            int start = line;
            std::string value;
            std::size_t k = i + 1;
            while (k < size && text[k] != '"') {
                if (text[k] == '\n') throw Error(origin, start, "string is not closed on its line");
                if (text[k] == '\\' && k + 1 < size && text[k + 1] == '\n') {
                    ++line;
                    k += 2;
                    continue;
                }
                value += text[k];
                ++k;
            }
            if (k >= size) throw Error(origin, start, "string is not closed");
            tokens.push_back({TokenKind::String, value, start});
            i = k + 1;
            continue;
        }

        if (is_symbol(c)) {
            tokens.push_back({TokenKind::Symbol, std::string(1, c), line});
            ++i;
            continue;
        }

        std::size_t k = i;
        while (k < size && !std::isspace(static_cast<unsigned char>(text[k])) &&
               !is_symbol(text[k]) && text[k] != '"' && text[k] != '\\') {
            if (text[k] == '/' && k + 1 < size && text[k + 1] == '*') break;
            ++k;
        }
        tokens.push_back({TokenKind::Word, text.substr(i, k - i), line});
        i = k;
    }
    tokens.push_back({TokenKind::End, "", line});
    return tokens;
}

// ------------------------------------------------------------------
// Statements
// ------------------------------------------------------------------

class Parser {
public:
    Parser(std::vector<Token> tokens, std::string origin, const std::set<std::string>& skipped)
        : tokens_(std::move(tokens)), origin_(std::move(origin)), skipped_(skipped) {}

    LibertyStatement document() {
        const Token& first = peek();
        if (first.kind != TokenKind::Word || first.text != "library") {
            fail(first, "expected 'library (...) {'");
        }
        LibertyStatement library;
        if (!statement(library) || library.kind != LibertyStatement::Kind::Group) {
            fail(first, "'library' is not a group");
        }
        if (library.arguments.size() != 1) fail(first, "library group needs one name");
        if (peek().kind != TokenKind::End) fail(peek(), "text after the library group");
        return library;
    }

private:
    const Token& peek() const { return tokens_[position_]; }
    const Token& take() { return tokens_[position_ < tokens_.size() - 1 ? position_++ : position_]; }

    [[noreturn]] void fail(const Token& token, const std::string& message) const {
        std::string seen = token.kind == TokenKind::End ? "end of file" : "'" + token.text + "'";
        throw Error(origin_, token.line, message + ", found " + seen);
    }

    void expect(const std::string& symbol) {
        const Token& token = take();
        if (token.kind != TokenKind::Symbol || token.text != symbol) {
            fail(token, "expected '" + symbol + "'");
        }
    }

    bool at_symbol(const std::string& symbol) const {
        return peek().kind == TokenKind::Symbol && peek().text == symbol;
    }

    // Returns false for a skipped group, which leaves out nothing else
    bool statement(LibertyStatement& result) {
        const Token& name = take();
        if (name.kind != TokenKind::Word) fail(name, "expected an attribute or group name");
        result.name = name.text;
        result.line = name.line;

        if (at_symbol(":")) {
            take();
            const Token& value = take();
            if (value.kind != TokenKind::Word && value.kind != TokenKind::String) {
                fail(value, "expected a value for " + name.text);
            }
            result.kind = LibertyStatement::Kind::Simple;
            result.value = value.text;
            result.quoted = value.kind == TokenKind::String;
            expect(";");
            return true;
        }

        expect("(");
        while (!at_symbol(")")) {
            const Token& argument = take();
            if (argument.kind != TokenKind::Word && argument.kind != TokenKind::String) {
                fail(argument, "expected an argument of " + name.text);
            }
            result.arguments.push_back(argument.text);
            if (at_symbol(",")) {
                take();
                if (at_symbol(")")) fail(peek(), "expected an argument after ','");
            }
        }
        expect(")");

        if (at_symbol(";")) {
            take();
            result.kind = LibertyStatement::Kind::Complex;
            return true;
        }

        const Token& open = peek();
        expect("{");
        result.kind = LibertyStatement::Kind::Group;
        if (skipped_.count(result.name) != 0) {
            skip_body(open);
            return false;
        }
        while (!at_symbol("}")) {
            if (peek().kind == TokenKind::End) fail(open, "group " + name.text + " is not closed");
            LibertyStatement child;
            if (statement(child)) result.children.push_back(std::move(child));
        }
        expect("}");
        return true;
    }

    void skip_body(const Token& open) {
        int depth = 1;
        while (depth > 0) {
            const Token& token = take();
            if (token.kind == TokenKind::End) fail(open, "group is not closed");
            if (token.kind != TokenKind::Symbol) continue;
            if (token.text == "{") ++depth;
            if (token.text == "}") --depth;
        }
    }

    std::vector<Token> tokens_;
    std::string origin_;
    const std::set<std::string>& skipped_;
    std::size_t position_ = 0;
};

}  // namespace

// ------------------------------------------------------------------
// Tree access
// ------------------------------------------------------------------

const LibertyStatement* LibertyStatement::find(const std::string& child) const {
    for (const auto& statement : children) {
        if (statement.name == child) return &statement;
    }
    return nullptr;
}

std::vector<const LibertyStatement*> LibertyStatement::find_all(const std::string& child) const {
    std::vector<const LibertyStatement*> found;
    for (const auto& statement : children) {
        if (statement.name == child) found.push_back(&statement);
    }
    return found;
}

LibertyDocument parse_liberty(const std::string& text, const std::string& origin,
                              const std::set<std::string>& skipped_groups) {
    Parser parser(tokenize(text, origin), origin, skipped_groups);
    return {origin, parser.document()};
}

LibertyDocument read_liberty_file(const std::filesystem::path& path,
                                  const std::set<std::string>& skipped_groups) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read Liberty file " + path.string());
    std::stringstream text;
    text << in.rdbuf();
    return parse_liberty(text.str(), path.string(), skipped_groups);
}

// ------------------------------------------------------------------
// Numbers
// ------------------------------------------------------------------

double liberty_number(const std::string& text, const std::string& origin, int line) {
    std::size_t begin = text.find_first_not_of(" \t");
    std::size_t end = text.find_last_not_of(" \t");
    if (begin == std::string::npos) throw Error(origin, line, "empty number");
    std::string trimmed = text.substr(begin, end - begin + 1);

    char* stop = nullptr;
    double value = std::strtod(trimmed.c_str(), &stop);
    if (stop == trimmed.c_str() || *stop != '\0' || !std::isfinite(value)) {
        throw Error(origin, line, "'" + trimmed + "' is not a number");
    }
    return value;
}

std::vector<double> liberty_list(const std::string& text, const std::string& origin, int line) {
    std::vector<double> values;
    std::size_t start = 0;
    while (true) {
        std::size_t comma = text.find(',', start);
        values.push_back(liberty_number(text.substr(start, comma - start), origin, line));
        if (comma == std::string::npos) break;
        start = comma + 1;
    }
    return values;
}

// ------------------------------------------------------------------
// Statement lookups
// ------------------------------------------------------------------

const LibertyStatement* find_single(const LibertyStatement& group, const std::string& name,
                                    LibertyStatement::Kind kind, const std::string& origin) {
    std::vector<const LibertyStatement*> found = group.find_all(name);
    if (found.empty()) return nullptr;
    if (found.size() > 1) throw Error(origin, found[1]->line, name + " is given twice");
    if (found[0]->kind != kind) throw Error(origin, found[0]->line, name + " has the wrong form");
    return found[0];
}

const LibertyStatement& find_required(const LibertyStatement& group, const std::string& name,
                                      LibertyStatement::Kind kind, const std::string& origin) {
    const LibertyStatement* found = find_single(group, name, kind, origin);
    if (found == nullptr) throw Error(origin, group.line, group.name + " lacks " + name);
    return *found;
}

std::vector<double> liberty_index(const LibertyStatement& statement, const std::string& origin) {
    if (statement.kind != LibertyStatement::Kind::Complex || statement.arguments.size() != 1) {
        throw Error(origin, statement.line, statement.name + " needs one quoted list");
    }
    std::vector<double> values = liberty_list(statement.arguments[0], origin, statement.line);
    try {
        check_index(values, statement.name);
    } catch (const Error& error) {
        throw Error(origin, statement.line, error.what());
    }
    return values;
}

// ------------------------------------------------------------------
// Written numbers
// ------------------------------------------------------------------

std::string liberty_text(double value) {
    if (!std::isfinite(value)) throw Error("cannot write a non-finite number to Liberty");
    if (value == 0.0) return "0";
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

}  // namespace oa
