// ------------------------------------------------------------------
// error.hpp  Error type that names file and line
// ------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>

namespace oa {

class Error : public std::runtime_error {
public:
    explicit Error(const std::string& message) : std::runtime_error(message) {}
    Error(const std::string& file, int line, const std::string& message)
        : std::runtime_error(file + ":" + std::to_string(line) + ": " + message) {}
};

}  // namespace oa
