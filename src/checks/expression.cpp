// ------------------------------------------------------------------
// expression.cpp  Liberty boolean expressions for checks
// ------------------------------------------------------------------
#include "checks/expression.hpp"

#include <cctype>

#include "common/error.hpp"

namespace oa::checks {

namespace {

class ExpressionParser {
public:
    ExpressionParser(const std::string& text, const std::map<std::string, bool>* values)
        : text_(text), values_(values) {}

    bool parse() {
        bool result = parse_or();
        skip_space();
        if (position_ != text_.size()) fail("unexpected '" + text_.substr(position_, 1) + "'");
        return result;
    }

    std::set<std::string> pins;

private:
    [[noreturn]] void fail(const std::string& message) const {
        throw Error("expression \"" + text_ + "\": " + message);
    }

    void skip_space() {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) ++position_;
    }

    char peek() {
        skip_space();
        return position_ < text_.size() ? text_[position_] : '\0';
    }

    static bool starts_name(char character) {
        return std::isalnum(static_cast<unsigned char>(character)) || character == '_';
    }

    bool parse_or() {
        bool result = parse_and();
        while (peek() == '|' || peek() == '+') {
            ++position_;
            bool right = parse_and();
            result = result || right;
        }
        return result;
    }

    // A space between two operands is an and
    bool parse_and() {
        bool result = parse_xor();
        while (true) {
            char next = peek();
            if (next == '&' || next == '*') {
                ++position_;
            } else if (!(next == '!' || next == '(' || starts_name(next))) {
                return result;
            }
            bool right = parse_xor();
            result = result && right;
        }
    }

    bool parse_xor() {
        bool result = parse_unary();
        while (peek() == '^') {
            ++position_;
            bool right = parse_unary();
            result = result != right;
        }
        return result;
    }

    bool parse_unary() {
        if (peek() == '!') {
            ++position_;
            return !parse_unary();
        }
        bool result = parse_primary();
        while (position_ < text_.size() && text_[position_] == '\'') {
            ++position_;
            result = !result;
        }
        return result;
    }

    bool parse_primary() {
        char next = peek();
        if (next == '(') {
            ++position_;
            bool result = parse_or();
            if (peek() != ')') fail("missing ')'");
            ++position_;
            return result;
        }
        if (!starts_name(next)) fail(next == '\0' ? "ends early" : "unexpected '" + std::string(1, next) + "'");
        size_t start = position_;
        while (position_ < text_.size() && starts_name(text_[position_])) ++position_;
        std::string name = text_.substr(start, position_ - start);
        if (name == "0") return false;
        if (name == "1") return true;
        if (std::isdigit(static_cast<unsigned char>(name[0]))) fail("bad constant " + name);
        pins.insert(name);
        if (values_ == nullptr) return false;
        auto found = values_->find(name);
        if (found == values_->end()) fail("pin " + name + " has no value");
        return found->second;
    }

    const std::string& text_;
    const std::map<std::string, bool>* values_;
    size_t position_ = 0;
};

}  // namespace

bool evaluate_expression(const std::string& expression, const std::map<std::string, bool>& values) {
    ExpressionParser parser(expression, &values);
    return parser.parse();
}

std::set<std::string> expression_pins(const std::string& expression) {
    ExpressionParser parser(expression, nullptr);
    parser.parse();
    return parser.pins;
}

}  // namespace oa::checks
