// ------------------------------------------------------------------
// test_paths.hpp  Scratch file names unique to the running test
// ------------------------------------------------------------------
#pragma once

#include <gtest/gtest.h>

#include <filesystem>
#include <string>

#include "common/kit.hpp"

namespace oa {

inline std::string current_test() {
    const auto* info = testing::UnitTest::GetInstance()->current_test_info();
    return info == nullptr ? "global" : std::string(info->test_suite_name()) + "." + info->name();
}

// Run folder under build/runs, one per test
inline std::filesystem::path scratch_folder(const std::string& module, const std::string& name) {
    return kit::build_dir() / "runs" / module / current_test() / name;
}

// CTest runs tests in parallel, so every scratch file carries the test's name
inline std::string scratch_path(const std::string& name) {
    return testing::TempDir() + current_test() + "." + name;
}

}  // namespace oa
