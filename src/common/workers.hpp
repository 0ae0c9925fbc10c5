// ------------------------------------------------------------------
// workers.hpp  Fixed pool of workers, one run folder each
// ------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <atomic>
#include <cstddef>
#include <exception>
#include <functional>
#include <mutex>
#include <string>
#include <thread>
#include <vector>

namespace oa {

// Worker count: the one set by the command line, else OPERANDARCS_WORKERS,
// else the core count. A count that is not a whole number of at least 1 is
// an error naming where it came from.
int worker_count();
void set_worker_count(int workers);
int parse_worker_count(const std::string& text, const std::string& origin);

// Runs job(index, worker) for index 0..count-1 on the given number of workers.
// The first exception thrown by any job is rethrown after all workers stop.
inline void run_jobs(std::size_t count, int workers,
                     const std::function<void(std::size_t, int)>& job) {
    workers = std::max(1, std::min<int>(workers, static_cast<int>(std::max<std::size_t>(count, 1))));
    std::atomic<std::size_t> next{0};
    std::exception_ptr failure;
    std::mutex failure_mutex;
    std::vector<std::thread> threads;
    for (int worker = 0; worker < workers; ++worker) {
        threads.emplace_back([&, worker] {
            while (true) {
                std::size_t index = next.fetch_add(1);
                if (index >= count) return;
                try {
                    job(index, worker);
                } catch (...) {
                    std::lock_guard<std::mutex> lock(failure_mutex);
                    if (!failure) failure = std::current_exception();
                    next = count;
                    return;
                }
            }
        });
    }
    for (auto& thread : threads) thread.join();
    if (failure) std::rethrow_exception(failure);
}

}  // namespace oa
