// ------------------------------------------------------------------
// raw_file.hpp  ngspice binary raw file reader
// ------------------------------------------------------------------
#pragma once

#include <complex>
#include <filesystem>
#include <string>
#include <vector>

namespace oa {

// One plot of a raw file. Real plots fill real, complex plots fill complex;
// values are stored point by point, variable by variable.
struct RawPlot {
    std::string name;
    bool is_complex = false;
    std::vector<std::string> variables;
    std::size_t points = 0;
    std::vector<double> real;
    std::vector<std::complex<double>> complex;

    std::size_t index(const std::string& variable) const;
    double value(std::size_t point, std::size_t variable) const;
    std::complex<double> complex_value(std::size_t point, std::size_t variable) const;
};

// Reads every plot of a binary raw file, as written by "write" with
// appendwrite set. A missing file, a garbled header or a short data block
// is an error that names the file.
std::vector<RawPlot> read_raw(const std::filesystem::path& path);
std::vector<RawPlot> parse_raw(const std::string& bytes, const std::string& origin);

}  // namespace oa
