// ------------------------------------------------------------------
// progress.cpp  Progress lines, whole and flushed
// ------------------------------------------------------------------
#include "common/progress.hpp"

#include <iostream>
#include <mutex>

namespace oa {

namespace {

std::mutex progress_mutex;
std::ostream* progress_stream = &std::cout;

}  // namespace

void progress(const std::string& line) {
    std::lock_guard<std::mutex> lock(progress_mutex);
    *progress_stream << line << '\n' << std::flush;
}

void set_progress_stream(std::ostream* stream) {
    std::lock_guard<std::mutex> lock(progress_mutex);
    progress_stream = stream == nullptr ? &std::cout : stream;
}

}  // namespace oa
