// ------------------------------------------------------------------
// table.cpp  NLDM table checks and OpenSTA lookup
// ------------------------------------------------------------------
#include "liberty/table.hpp"

#include <cmath>

#include "common/error.hpp"

namespace oa {

// ------------------------------------------------------------------
// Checks
// ------------------------------------------------------------------

void check_index(const std::vector<double>& index, const std::string& what) {
    if (index.size() < 2) throw Error(what + ": an index needs at least two entries");
    for (std::size_t i = 0; i < index.size(); ++i) {
        if (!std::isfinite(index[i])) throw Error(what + ": index entry is not finite");
        if (i > 0 && !(index[i] > index[i - 1])) {
            throw Error(what + ": index is not strictly increasing at entry " + std::to_string(i));
        }
    }
}

void check_table(const TimingTable& table, const std::string& what) {
    check_index(table.index_1, what + " index_1");
    check_index(table.index_2, what + " index_2");
    if (table.values.size() != table.index_1.size()) {
        throw Error(what + ": " + std::to_string(table.values.size()) + " rows for " +
                    std::to_string(table.index_1.size()) + " index_1 entries");
    }
    for (std::size_t i = 0; i < table.values.size(); ++i) {
        const auto& row = table.values[i];
        if (row.size() != table.index_2.size()) {
            throw Error(what + ": row " + std::to_string(i) + " has " + std::to_string(row.size()) +
                        " values for " + std::to_string(table.index_2.size()) + " index_2 entries");
        }
        for (double value : row) {
            if (!std::isfinite(value)) throw Error(what + ": value in row " + std::to_string(i) +
                                                   " is not finite");
        }
    }
}

// ------------------------------------------------------------------
// Lookup
// ------------------------------------------------------------------

std::size_t axis_interval(const std::vector<double>& index, double value) {
    std::size_t size = index.size();
    if (size <= 1 || value <= index.front()) return 0;
    if (value >= index.back()) return size - 2;

    std::size_t lower = 0;
    std::size_t upper = size - 1;
    while (upper - lower > 1) {
        std::size_t middle = (lower + upper) / 2;
        if (value >= index[middle]) {
            lower = middle;
        } else {
            upper = middle;
        }
    }
    return lower;
}

double table_value(const TimingTable& table, double slew, double load) {
    const auto& index_1 = table.index_1;
    const auto& index_2 = table.index_2;
    bool fits = !index_1.empty() && !index_2.empty() && table.values.size() == index_1.size();
    for (const auto& row : table.values) fits = fits && row.size() == index_2.size();
    if (!fits) throw Error("table lookup on an empty or malformed table");
    auto value = [&](std::size_t i, std::size_t j) { return table.values.at(i).at(j); };

    double fraction_1 = 0.0;
    double fraction_2 = 0.0;
    std::size_t i = 0;
    std::size_t j = 0;
    if (index_1.size() > 1) {
        i = axis_interval(index_1, slew);
        fraction_1 = (slew - index_1[i]) / (index_1[i + 1] - index_1[i]);
    }
    if (index_2.size() > 1) {
        j = axis_interval(index_2, load);
        fraction_2 = (load - index_2[j]) / (index_2[j + 1] - index_2[j]);
    }

    if (index_1.size() == 1 && index_2.size() == 1) return value(0, 0);
    if (index_1.size() == 1) return (1 - fraction_2) * value(0, j) + fraction_2 * value(0, j + 1);
    if (index_2.size() == 1) return (1 - fraction_1) * value(i, 0) + fraction_1 * value(i + 1, 0);

    return (1 - fraction_1) * (1 - fraction_2) * value(i, j) +
           fraction_1 * (1 - fraction_2) * value(i + 1, j) +
           fraction_1 * fraction_2 * value(i + 1, j + 1) +
           (1 - fraction_1) * fraction_2 * value(i, j + 1);
}

}  // namespace oa
