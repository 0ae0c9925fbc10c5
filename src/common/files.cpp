// ------------------------------------------------------------------
// files.cpp  Whole files written under a temporary name
// ------------------------------------------------------------------
#include "common/files.hpp"

#include <sys/stat.h>
#include <unistd.h>

#include <cerrno>
#include <cstring>
#include <fstream>
#include <sstream>

#include "common/error.hpp"

namespace oa {

namespace {

// Umask read from /proc where it can be, because setting it to read it would
// race with files that other threads create
mode_t process_umask() {
    std::ifstream status("/proc/self/status");
    std::string line;
    while (std::getline(status, line)) {
        if (line.rfind("Umask:", 0) == 0) return static_cast<mode_t>(std::stoul(line.substr(6), nullptr, 8));
    }
    const mode_t current = ::umask(0);
    ::umask(current);
    return current;
}

void write_whole(int descriptor, const std::string& bytes) {
    std::size_t written = 0;
    while (written < bytes.size()) {
        const ssize_t count = ::write(descriptor, bytes.data() + written, bytes.size() - written);
        if (count < 0 && errno == EINTR) continue;
        if (count <= 0) throw Error(std::strerror(errno));
        written += static_cast<std::size_t>(count);
    }
}

}  // namespace

std::filesystem::path write_temporary(const std::filesystem::path& folder,
                                      const std::string& pattern, const std::string& bytes) {
    std::filesystem::create_directories(folder);
    std::string name = (folder / (pattern + ".XXXXXX")).string();
    const int descriptor = ::mkstemp(name.data());
    if (descriptor < 0) {
        throw Error("cannot make a temporary file " + name + ": " + std::strerror(errno));
    }

    // mkstemp makes the file 0600, which other users of a shared folder could not read
    try {
        write_whole(descriptor, bytes);
        if (::fchmod(descriptor, 0644 & ~process_umask()) != 0) throw Error(std::strerror(errno));
        if (::fsync(descriptor) != 0) throw Error(std::strerror(errno));
        const int closed = ::close(descriptor);
        if (closed != 0) {
            ::unlink(name.c_str());
            throw Error("cannot write " + name + ": " + std::strerror(errno));
        }
    } catch (const Error& error) {
        ::close(descriptor);
        ::unlink(name.c_str());
        throw Error("cannot write " + name + ": " + error.what());
    }
    return name;
}

std::string read_whole_file(const std::filesystem::path& path, const std::string& what) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("cannot read " + (what.empty() ? "" : what + " ") + path.string());
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace oa
