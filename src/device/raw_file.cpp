// ------------------------------------------------------------------
// raw_file.cpp  ngspice binary raw file reader
// ------------------------------------------------------------------
#include "device/raw_file.hpp"

#include <algorithm>
#include <cctype>
#include <cstring>
#include <fstream>
#include <sstream>

#include "common/error.hpp"

namespace oa {

namespace {

std::string lower(std::string text) {
    for (auto& character : text) character = static_cast<char>(std::tolower(character));
    return text;
}

std::string trim(const std::string& text) {
    size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::size_t header_count(const std::string& value, const std::string& origin,
                         const std::string& field) {
    try {
        size_t used = 0;
        long count = std::stol(value, &used);
        if (used != value.size() || count < 0) throw std::invalid_argument(value);
        return static_cast<std::size_t>(count);
    } catch (const std::exception&) {
        throw Error(origin + ": raw header field " + field + " is not a count: '" + value + "'");
    }
}

}  // namespace

std::size_t RawPlot::index(const std::string& variable) const {
    const std::string wanted = lower(variable);
    for (std::size_t position = 0; position < variables.size(); ++position) {
        if (lower(variables[position]) == wanted) return position;
    }
    throw Error("raw plot '" + name + "' has no vector " + variable);
}

double RawPlot::value(std::size_t point, std::size_t variable) const {
    if (is_complex) return complex_value(point, variable).real();
    return real.at(point * variables.size() + variable);
}

std::complex<double> RawPlot::complex_value(std::size_t point, std::size_t variable) const {
    if (!is_complex) return {real.at(point * variables.size() + variable), 0.0};
    return complex.at(point * variables.size() + variable);
}

std::vector<RawPlot> parse_raw(const std::string& bytes, const std::string& origin) {
    std::vector<RawPlot> plots;
    std::size_t position = 0;
    const std::string marker = "Binary:\n";

    while (position < bytes.size()) {
        std::size_t binary = bytes.find(marker, position);
        if (binary == std::string::npos) {
            throw Error(origin + ": raw plot " + std::to_string(plots.size() + 1) +
                        " has no Binary: section");
        }

        // Header lines
        RawPlot plot;
        std::size_t variable_count = 0;
        bool have_points = false, have_variables = false, have_flags = false;
        std::istringstream header(bytes.substr(position, binary - position));
        std::string line;
        while (std::getline(header, line)) {
            size_t colon = line.find(':');
            if (colon == std::string::npos) throw Error(origin + ": garbled raw header line '" + line + "'");
            const std::string field = lower(trim(line.substr(0, colon)));
            const std::string value = trim(line.substr(colon + 1));
            if (field == "plotname") {
                plot.name = value;
            } else if (field == "flags") {
                plot.is_complex = lower(value).find("complex") != std::string::npos;
                have_flags = true;
            } else if (field == "no. variables") {
                variable_count = header_count(value, origin, field);
            } else if (field == "no. points") {
                plot.points = header_count(value, origin, field);
                have_points = true;
            } else if (field == "variables") {
                for (std::size_t row = 0; row < variable_count; ++row) {
                    std::string entry;
                    if (!std::getline(header, entry)) {
                        throw Error(origin + ": raw header lists fewer than " +
                                    std::to_string(variable_count) + " variables");
                    }
                    std::istringstream words(entry);
                    std::string number, name;
                    if (!(words >> number >> name) || number != std::to_string(row)) {
                        throw Error(origin + ": garbled raw variable line '" + entry + "'");
                    }
                    plot.variables.push_back(name);
                }
                have_variables = true;
            }
        }
        if (!have_points || !have_variables || !have_flags || variable_count == 0) {
            throw Error(origin + ": raw header lacks flags, points or variables");
        }

        // Data block
        const std::size_t width = plot.is_complex ? 2 : 1;
        const std::size_t values = plot.points * variable_count * width;
        const std::size_t start = binary + marker.size();
        if (bytes.size() - start < values * sizeof(double)) {
            throw Error(origin + ": raw plot '" + plot.name + "' is shorter than its " +
                        std::to_string(plot.points) + " points");
        }
        std::vector<double> data(values);
        std::memcpy(data.data(), bytes.data() + start, values * sizeof(double));
        if (plot.is_complex) {
            plot.complex.resize(values / 2);
            for (std::size_t k = 0; k < plot.complex.size(); ++k) {
                plot.complex[k] = {data[2 * k], data[2 * k + 1]};
            }
        } else {
            plot.real = std::move(data);
        }
        plots.push_back(std::move(plot));
        position = start + values * sizeof(double);
    }

    if (plots.empty()) throw Error(origin + ": raw file holds no plot");
    return plots;
}

std::vector<RawPlot> read_raw(const std::filesystem::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("cannot read raw file " + path.string());
    std::stringstream bytes;
    bytes << in.rdbuf();
    return parse_raw(bytes.str(), path.string());
}

}  // namespace oa
