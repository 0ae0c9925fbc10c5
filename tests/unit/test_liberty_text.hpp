// ------------------------------------------------------------------
// test_liberty_text.hpp  Edits and error checks on Liberty test text
// ------------------------------------------------------------------
#pragma once

#include <gtest/gtest.h>

#include <string>

#include "common/error.hpp"
#include "solver/stimulus.hpp"

namespace oa::testing_text {

// Straight ramps at the kit's thresholds, as a written library's input edges
inline InputEdges ramp_edges() {
    const EdgeShape ramp = ramp_shape(SwitchThresholds{});
    return {ramp, ramp};
}

// Text with the first from replaced; a missing from fails the test
inline std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
    std::size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    std::string result = text;
    return at == std::string::npos ? result : result.replace(at, from.size(), to);
}

// Expects read(text, origin) to throw an error that starts with origin:line
// and holds fragment
template <typename Read>
void expect_error_at(Read read, const std::string& text, const std::string& origin, int line,
                     const std::string& fragment) {
    try {
        read(text, origin);
        ADD_FAILURE() << "no error for " << fragment;
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_EQ(message.rfind(origin + ":" + std::to_string(line) + ":", 0), 0u) << message;
        EXPECT_NE(message.find(fragment), std::string::npos) << message;
    }
}

}  // namespace oa::testing_text
