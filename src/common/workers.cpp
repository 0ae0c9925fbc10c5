// ------------------------------------------------------------------
// workers.cpp  Worker count
// ------------------------------------------------------------------
#include "common/workers.hpp"

#include <cstdlib>
#include <string>

#include "common/error.hpp"

namespace oa {

namespace {

std::atomic<int> chosen_workers{0};

}  // namespace

int parse_worker_count(const std::string& text, const std::string& origin) {
    // Digits only, so that " 4", "+4" and "4x" are refused too
    long value = 0;
    bool plain = !text.empty() && text.size() <= 4;
    for (char character : text) plain = plain && character >= '0' && character <= '9';
    if (plain) value = std::stol(text);
    if (!plain || value < 1 || value > 4096) {
        throw Error(origin + "=" + text + " is not a worker count (a whole number from 1 to 4096)");
    }
    return static_cast<int>(value);
}

void set_worker_count(int workers) {
    parse_worker_count(std::to_string(workers), "--workers");
    chosen_workers = workers;
}

int worker_count() {
    if (chosen_workers > 0) return chosen_workers;
    const char* text = std::getenv("OPERANDARCS_WORKERS");
    if (text != nullptr && *text != '\0') return parse_worker_count(text, "OPERANDARCS_WORKERS");
    return std::max(1u, std::thread::hardware_concurrency());
}

}  // namespace oa
