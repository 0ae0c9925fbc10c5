// ------------------------------------------------------------------
// workers.cpp  Worker count
// ------------------------------------------------------------------
#include "common/workers.hpp"

#include <cstdlib>
#include <string>

namespace oa {

int worker_count() {
    const char* text = std::getenv("OPERANDARCS_WORKERS");
    if (text != nullptr && *text != '\0') return std::max(1, std::stoi(text));
    return std::max(1u, std::thread::hardware_concurrency());
}

}  // namespace oa
