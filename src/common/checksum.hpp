// ------------------------------------------------------------------
// checksum.hpp  FNV-1a 64 hashes of byte strings
// ------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <cstdint>
#include <cstdio>
#include <string>

namespace oa {

constexpr std::uint64_t kFnvOffset = 14695981039346656037ull;
constexpr std::uint64_t kFnvPrime  = 1099511628211ull;

inline std::uint64_t fnv1a(std::uint64_t hash, const char* bytes, std::size_t size) {
    for (std::size_t k = 0; k < size; ++k) {
        hash ^= static_cast<unsigned char>(bytes[k]);
        hash *= kFnvPrime;
    }
    return hash;
}

inline std::uint64_t fnv1a(std::uint64_t hash, const std::string& bytes) {
    return fnv1a(hash, bytes.data(), bytes.size());
}

inline std::string hex_text(std::uint64_t hash) {
    char text[20];
    std::snprintf(text, sizeof text, "%016llx", static_cast<unsigned long long>(hash));
    return text;
}

}  // namespace oa
