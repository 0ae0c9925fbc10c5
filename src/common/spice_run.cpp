// ------------------------------------------------------------------
// spice_run.cpp  ngspice batch runs and their printed values
// ------------------------------------------------------------------
#include "common/spice_run.hpp"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/kit.hpp"

namespace oa {

namespace {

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

SpiceResult run_ngspice(const fs::path& folder, const std::string& deck_name,
                        const std::string& deck_text) {
    fs::create_directories(folder);
    fs::copy_file(kit::spiceinit(), folder / ".spiceinit", fs::copy_options::overwrite_existing);
    {
        // ngspice 45 runs OpenMP threads whatever OMP_NUM_THREADS says
        std::ofstream init(folder / ".spiceinit", std::ios::app);
        init << "\nset num_threads=1\n";
    }
    fs::path deck = folder / deck_name;
    {
        std::ofstream out(deck);
        if (!out) throw Error("cannot write deck " + deck.string());
        out << deck_text;
    }
    fs::path output_path = folder / (deck.stem().string() + ".out");
    std::string command = "cd '" + folder.string() + "' && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 " +
                          "ngspice -b '" + deck_name + "' > '" + output_path.filename().string() +
                          "' 2>&1";
    int status = std::system(command.c_str());
    std::ifstream in(output_path);
    if (!in) throw Error(deck.string() + ": ngspice wrote no output");
    std::stringstream text;
    text << in.rdbuf();
    SpiceResult result{text.str(), folder};
    if (status != 0) {
        throw Error(deck.string() + ": ngspice exited with status " + std::to_string(status) +
                    "; see " + output_path.string());
    }
    std::istringstream lines(result.output);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.rfind("Error", 0) == 0 || line.find("fatal") != std::string::npos) {
            throw Error(deck.string() + ": ngspice: " + line);
        }
    }
    return result;
}

SpiceResult run_measures(const fs::path& folder, const std::string& deck_name,
                         const std::string& deck_text, std::set<std::string>& failed) {
    failed.clear();
    try {
        return run_ngspice(folder, deck_name, deck_text);
    } catch (const Error&) {
        // The runner names its output after the deck stem
        fs::path output_path = folder / (fs::path(deck_name).stem().string() + ".out");
        std::ifstream in(output_path);
        if (!in) throw;
        std::stringstream text;
        text << in.rdbuf();
        bool other_error = false;
        failed = failed_measures(text.str(), other_error);
        if (other_error || failed.empty()) throw;
        return SpiceResult{text.str(), folder};
    }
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
