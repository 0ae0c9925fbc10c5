// ------------------------------------------------------------------
// expression.cpp  Liberty boolean expressions, written and evaluated
// ------------------------------------------------------------------
#include "logic/expression.hpp"

#include <algorithm>
#include <cctype>
#include <set>
#include <tuple>

#include "common/error.hpp"

namespace oa {

namespace {

// ------------------------------------------------------------------
// Two-level minimisation
// ------------------------------------------------------------------

// Bits set in mask are free in the cube
struct Cube {
    unsigned value = 0;
    unsigned mask = 0;

    bool covers(unsigned row) const { return (row & ~mask) == value; }
    bool operator<(const Cube& other) const {
        return std::tie(value, mask) < std::tie(other.value, other.mask);
    }
};

int literal_count(const Cube& cube, int width) {
    int count = 0;
    for (int bit = 0; bit < width; ++bit) {
        if ((cube.mask & (1u << bit)) == 0) ++count;
    }
    return count;
}

std::vector<Cube> prime_implicants(const std::vector<unsigned>& rows, int width) {
    std::set<Cube> current;
    for (unsigned row : rows) current.insert({row, 0});
    std::set<Cube> primes;
    while (!current.empty()) {
        std::set<Cube> merged;
        std::set<Cube> used;
        for (const auto& cube : current) {
            for (unsigned bit = 1; bit < (1u << width); bit <<= 1) {
                if ((cube.mask & bit) != 0 || (cube.value & bit) != 0) continue;
                const Cube partner{cube.value | bit, cube.mask};
                if (current.count(partner) == 0) continue;
                merged.insert({cube.value, cube.mask | bit});
                used.insert(cube);
                used.insert(partner);
            }
        }
        for (const auto& cube : current) {
            if (used.count(cube) == 0) primes.insert(cube);
        }
        current = merged;
    }
    return {primes.begin(), primes.end()};
}

// Essential primes first, then the prime that covers most of what is left
std::vector<Cube> cover(const std::vector<unsigned>& required, const std::vector<unsigned>& free,
                        int width) {
    std::vector<unsigned> all = required;
    all.insert(all.end(), free.begin(), free.end());
    std::vector<Cube> primes = prime_implicants(all, width);
    std::stable_sort(primes.begin(), primes.end(), [&](const Cube& a, const Cube& b) {
        return literal_count(a, width) < literal_count(b, width);
    });

    std::set<unsigned> open(required.begin(), required.end());
    std::vector<Cube> chosen;
    auto take = [&](const Cube& cube) {
        chosen.push_back(cube);
        for (auto row = open.begin(); row != open.end();) {
            row = cube.covers(*row) ? open.erase(row) : std::next(row);
        }
    };

    for (unsigned row : required) {
        if (open.count(row) == 0) continue;
        const Cube* only = nullptr;
        int count = 0;
        for (const auto& cube : primes) {
            if (cube.covers(row)) {
                only = &cube;
                ++count;
            }
        }
        if (count == 1) take(*only);
    }

    while (!open.empty()) {
        const Cube* best = nullptr;
        size_t best_count = 0;
        for (const auto& cube : primes) {
            size_t count = 0;
            for (unsigned row : open) count += cube.covers(row) ? 1 : 0;
            if (count > best_count) {
                best = &cube;
                best_count = count;
            }
        }
        take(*best);
    }

    return chosen;
}

struct Written {
    std::string text;
    int weight = 0;   // literals plus negations
};

Written write_sum(const std::vector<std::string>& inputs, const std::vector<Cube>& terms,
                  bool negated) {
    const int width = static_cast<int>(inputs.size());
    Written written;
    std::vector<std::string> products;
    for (const auto& term : terms) {
        std::string product;
        int literals = 0;
        for (int index = 0; index < width; ++index) {
            const unsigned bit = 1u << (width - 1 - index);
            if (term.mask & bit) continue;
            if (!product.empty()) product += "*";
            if ((term.value & bit) == 0) {
                product += "!";
                ++written.weight;
            }
            product += inputs[index];
            ++literals;
            ++written.weight;
        }
        const bool wrap = literals > 1 && (terms.size() > 1 || !negated);
        products.push_back(wrap ? "(" + product + ")" : product);
    }

    // Terms sorted by pin names, true literals first
    auto key = [](std::string text) {
        const auto negations = std::count(text.begin(), text.end(), '!');
        text.erase(std::remove(text.begin(), text.end(), '!'), text.end());
        return std::make_pair(text, negations);
    };
    std::sort(products.begin(), products.end(), [&](const std::string& a, const std::string& b) {
        return key(a) < key(b);
    });

    for (size_t index = 0; index < products.size(); ++index) {
        if (index > 0) written.text += "+";
        written.text += products[index];
    }
    if (negated) {
        written.text = "!(" + written.text + ")";
        ++written.weight;
    }
    return written;
}

// ------------------------------------------------------------------
// Expression parser
// ------------------------------------------------------------------

class Parser {
public:
    Parser(const std::string& text, const Assignment& values) : text_(text), values_(values) {}

    bool parse() {
        const bool value = parse_or();
        skip_space();
        if (position_ != text_.size()) fail("unexpected '" + std::string(1, text_[position_]) + "'");
        return value;
    }

private:
    bool parse_or() {
        bool value = parse_and();
        while (take('+') || take('|')) {
            const bool right = parse_and();
            value = value || right;
        }
        return value;
    }

    // Juxtaposed operands are ANDed, as in Liberty
    bool parse_and() {
        bool value = parse_xor();
        while (true) {
            if (take('*') || take('&') || starts_operand()) {
                const bool right = parse_xor();
                value = value && right;
            } else {
                return value;
            }
        }
    }

    bool parse_xor() {
        bool value = parse_unary();
        while (take('^')) value = value != parse_unary();
        return value;
    }

    bool parse_unary() {
        if (take('!')) return !parse_unary();
        bool value = parse_primary();
        while (take('\'')) value = !value;
        return value;
    }

    bool parse_primary() {
        skip_space();
        if (position_ >= text_.size()) fail("operand missing at the end");
        if (take('(')) {
            const bool value = parse_or();
            if (!take(')')) fail("')' missing");
            return value;
        }
        if (take('1')) return true;
        if (take('0')) return false;
        if (!is_name_start(text_[position_])) {
            fail("unexpected '" + std::string(1, text_[position_]) + "'");
        }
        const size_t start = position_;
        while (position_ < text_.size() && is_name_part(text_[position_])) ++position_;
        const std::string name = text_.substr(start, position_ - start);
        auto found = values_.find(name);
        if (found == values_.end()) fail("no value for pin " + name);
        return found->second;
    }

    static bool is_name_start(char character) {
        return std::isalpha(static_cast<unsigned char>(character)) || character == '_';
    }
    static bool is_name_part(char character) {
        return std::isalnum(static_cast<unsigned char>(character)) || character == '_' ||
               character == '[' || character == ']';
    }

    void skip_space() {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_]))) {
            ++position_;
        }
    }

    bool starts_operand() {
        skip_space();
        if (position_ >= text_.size()) return false;
        const char next = text_[position_];
        return next == '(' || next == '!' || next == '0' || next == '1' || is_name_start(next);
    }

    bool take(char wanted) {
        skip_space();
        if (position_ < text_.size() && text_[position_] == wanted) {
            ++position_;
            return true;
        }
        return false;
    }

    [[noreturn]] void fail(const std::string& reason) const {
        throw Error("expression \"" + text_ + "\" at " + std::to_string(position_) + ": " + reason);
    }

    const std::string& text_;
    const Assignment& values_;
    size_t position_ = 0;
};

}  // namespace

// ------------------------------------------------------------------
// Public functions
// ------------------------------------------------------------------

std::string liberty_expression(const std::vector<std::string>& inputs,
                               const std::vector<Truth>& table) {
    // Prime implicants grow as 3^n, so tables wider than the largest kit gate are refused
    const int width = static_cast<int>(inputs.size());
    if (width > 8 || table.size() != (size_t{1} << width)) {
        throw Error("truth table of " + std::to_string(table.size()) + " rows for " +
                    std::to_string(width) + " inputs");
    }

    std::vector<unsigned> ones;
    std::vector<unsigned> zeros;
    std::vector<unsigned> free;
    for (unsigned row = 0; row < table.size(); ++row) {
        if (table[row] == Truth::True) ones.push_back(row);
        if (table[row] == Truth::False) zeros.push_back(row);
        if (table[row] == Truth::DontCare) free.push_back(row);
    }
    if (ones.empty() && zeros.empty()) throw Error("truth table has no defined row");
    if (zeros.empty()) return "1";
    if (ones.empty()) return "0";

    const Written direct = write_sum(inputs, cover(ones, free, width), false);
    const Written inverted = write_sum(inputs, cover(zeros, free, width), true);
    return inverted.weight < direct.weight ? inverted.text : direct.text;
}

bool evaluate_expression(const std::string& expression, const Assignment& values) {
    return Parser(expression, values).parse();
}

}  // namespace oa
