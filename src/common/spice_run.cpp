// ------------------------------------------------------------------
// spice_run.cpp  ngspice batch runs and deck templates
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

std::string render_text(const std::string& text, const std::string& origin,
                        const std::map<std::string, std::string>& values) {
    std::string out;
    std::set<std::string> used;
    size_t position = 0;
    while (true) {
        size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            out += text.substr(position);
            break;
        }
        size_t close = text.find("}}", open);
        if (close == std::string::npos) throw Error(origin + ": unclosed {{ in template");
        out += text.substr(position, open - position);
        std::string key = text.substr(open + 2, close - open - 2);
        auto found = values.find(key);
        if (found == values.end()) throw Error(origin + ": template key {{" + key + "}} has no value");
        out += found->second;
        used.insert(key);
        position = close + 2;
    }
    for (const auto& [key, value] : values) {
        if (!used.count(key)) throw Error(origin + ": value " + key + " is not used by the template");
    }
    return out;
}

std::string render_template(const fs::path& template_path,
                            const std::map<std::string, std::string>& values) {
    std::ifstream in(template_path);
    if (!in) throw Error("cannot read template " + template_path.string());
    std::stringstream text;
    text << in.rdbuf();
    return render_text(text.str(), template_path.string(), values);
}

fs::path spice_template(const std::string& name) {
    fs::path path = kit::source_dir() / "spice" / name;
    if (!fs::exists(path)) throw Error("deck template not found: " + path.string());
    return path;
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

std::string spice_number(double value) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

}  // namespace oa
