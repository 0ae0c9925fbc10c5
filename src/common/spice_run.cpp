// ------------------------------------------------------------------
// spice_run.cpp  ngspice batch runs and their printed values
// ------------------------------------------------------------------
#include "common/spice_run.hpp"

#include <spawn.h>
#include <sys/resource.h>
#include <sys/wait.h>

#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/kit.hpp"

extern char** environ;

namespace oa {

namespace {

// One finished ngspice run, before its output is judged
struct Launch {
    fs::path deck;
    fs::path output_path;
    std::string output;
    int status = 0;
    double cpu_seconds = 0.0;
};

double seconds(const timeval& time) { return time.tv_sec + 1e-6 * time.tv_usec; }

// Runs a command under /bin/sh -c and waits for it. The usage that wait4
// reports for the shell includes the children it waited for, so the CPU
// time of the program it started is counted.
int run_shell(const std::string& command, double& cpu_seconds) {
    std::string shell = "sh", flag = "-c", text = command;
    char* arguments[] = {shell.data(), flag.data(), text.data(), nullptr};
    pid_t pid = 0;
    const int spawn_error = ::posix_spawn(&pid, "/bin/sh", nullptr, nullptr, arguments, environ);
    if (spawn_error != 0) {
        throw Error(std::string("cannot start /bin/sh: ") + std::strerror(spawn_error));
    }
    int status = 0;
    rusage usage{};
    pid_t waited = 0;
    do {
        waited = ::wait4(pid, &status, 0, &usage);
    } while (waited < 0 && errno == EINTR);
    if (waited != pid) throw Error(std::string("wait for /bin/sh failed: ") + std::strerror(errno));
    cpu_seconds = seconds(usage.ru_utime) + seconds(usage.ru_stime);
    return status;
}

Launch launch_ngspice(const fs::path& folder, const std::string& deck_name,
                      const std::string& deck_text) {
    fs::create_directories(folder);
    fs::copy_file(kit::spiceinit(), folder / ".spiceinit", fs::copy_options::overwrite_existing);
    {
        // ngspice 45 runs OpenMP threads whatever OMP_NUM_THREADS says
        std::ofstream init(folder / ".spiceinit", std::ios::app);
        init << "\nset num_threads=1\n";
    }
    Launch run;
    run.deck = folder / deck_name;
    {
        std::ofstream out(run.deck);
        if (!out) throw Error("cannot write deck " + run.deck.string());
        out << deck_text;
    }
    run.output_path = spice_output(folder, deck_name);
    fs::remove(run.output_path);
    const std::string command = "cd '" + folder.string() + "' && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 " +
                                "ngspice -b '" + deck_name + "' > '" +
                                run.output_path.filename().string() + "' 2>&1";
    run.status = run_shell(command, run.cpu_seconds);
    std::ifstream in(run.output_path);
    if (!in) throw Error(run.deck.string() + ": ngspice wrote no output");
    std::stringstream text;
    text << in.rdbuf();
    run.output = text.str();
    return run;
}

// Why a run failed, or nothing when it did not
std::string run_problem(const Launch& run) {
    if (WIFSIGNALED(run.status)) {
        return run.deck.string() + ": ngspice was stopped by signal " +
               std::to_string(WTERMSIG(run.status)) + "; see " + run.output_path.string();
    }
    const int exit_status = WIFEXITED(run.status) ? WEXITSTATUS(run.status) : -1;
    if (exit_status == 127) {
        return run.deck.string() + ": ngspice was not found on PATH; see " + run.output_path.string();
    }
    if (exit_status != 0) {
        return run.deck.string() + ": ngspice exited with status " + std::to_string(exit_status) +
               "; see " + run.output_path.string();
    }
    std::istringstream lines(run.output);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.rfind("Error", 0) == 0 || line.find("fatal") != std::string::npos) {
            return run.deck.string() + ": ngspice: " + line;
        }
    }
    return "";
}

// Measure names of the "Error: measure NAME ..." lines that ngspice prints for
// a trigger or target that never happened
std::set<std::string> failed_measures(const std::string& output, bool& other_error) {
    std::set<std::string> names;
    other_error = false;
    std::regex measure_error("^Error: measure\\s+(\\S+)");
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        std::smatch match;
        if (std::regex_search(line, match, measure_error)) {
            names.insert(match[1]);
        } else if (line.rfind("Error", 0) == 0 || line.find("fatal") != std::string::npos) {
            other_error = true;
        }
    }
    return names;
}

}  // namespace

void require_program(const std::string& program) {
    if (program.empty() || program.find_first_of(" \t'\"\\$;`|&") != std::string::npos) {
        throw Error("program name is not plain: " + program);
    }
    std::string probe = "command -v '" + program + "' > /dev/null 2>&1";
    if (std::system(probe.c_str()) != 0) throw Error(program + " was not found on PATH");
}

fs::path spice_output(const fs::path& folder, const std::string& deck_name) {
    return folder / (fs::path(deck_name).stem().string() + ".out");
}

SpiceResult run_ngspice(const fs::path& folder, const std::string& deck_name,
                        const std::string& deck_text) {
    const Launch run = launch_ngspice(folder, deck_name, deck_text);
    const std::string problem = run_problem(run);
    if (!problem.empty()) throw Error(problem);
    return SpiceResult{run.output, folder, run.cpu_seconds};
}

SpiceResult run_measures(const fs::path& folder, const std::string& deck_name,
                         const std::string& deck_text, std::set<std::string>& failed) {
    failed.clear();
    const Launch run = launch_ngspice(folder, deck_name, deck_text);
    const std::string problem = run_problem(run);
    if (problem.empty()) return SpiceResult{run.output, folder, run.cpu_seconds};

    bool other_error = false;
    failed = failed_measures(run.output, other_error);
    if (other_error || failed.empty()) throw Error(problem);
    return SpiceResult{run.output, folder, run.cpu_seconds};
}

const std::string& ngspice_version() {
    static const std::string version = [] {
        require_program("ngspice");
        FILE* pipe = ::popen("ngspice --version 2>&1", "r");
        if (pipe == nullptr) throw Error("cannot run ngspice --version");
        std::string text;
        char buffer[512];
        while (std::fgets(buffer, sizeof buffer, pipe) != nullptr) text += buffer;
        const int status = ::pclose(pipe);
        if (status != 0) throw Error("ngspice --version exited with status " + std::to_string(status));

        // The banner opens with a rule of asterisks
        std::istringstream lines(text);
        std::string line;
        while (std::getline(lines, line)) {
            if (line.find("ngspice") != std::string::npos) return line;
        }
        throw Error("ngspice --version printed no version line");
    }();
    return version;
}

double spice_value(const SpiceResult& result, const std::string& name) {
    std::regex pattern("^\\s*" + name + "\\s*=\\s*([-+0-9.eE]+)", std::regex::icase);
    std::istringstream lines(result.output);
    std::string line;
    double value = 0.0;
    bool found = false;
    while (std::getline(lines, line)) {
        std::smatch match;
        if (std::regex_search(line, match, pattern)) {
            const std::string text = match[1];
            size_t used = 0;
            try {
                value = std::stod(text, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != text.size()) {
                throw Error(result.folder.string() + ": garbled value for " + name + ": " + line);
            }
            found = true;
        }
        std::string lower = line;
        for (auto& character : lower) character = static_cast<char>(std::tolower(character));
        std::string key = name;
        for (auto& character : key) character = static_cast<char>(std::tolower(character));
        if (lower.find(key) != std::string::npos && lower.find("failed") != std::string::npos) {
            throw Error(result.folder.string() + ": measure " + name + " failed: " + line);
        }
    }
    if (!found) throw Error(result.folder.string() + ": ngspice printed no value for " + name);
    return value;
}

}  // namespace oa
