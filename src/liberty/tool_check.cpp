// ------------------------------------------------------------------
// tool_check.cpp  OpenSTA and Yosys reading a library
// ------------------------------------------------------------------
#include "liberty/tool_check.hpp"

#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/spice_run.hpp"
#include "deck/deck.hpp"

namespace oa {

namespace fs = std::filesystem;

namespace {

// Paths go into shell, Tcl and Yosys command text unescaped
std::string plain_path(const fs::path& path) {
    std::string text = fs::absolute(path).string();
    if (text.find_first_of(" \t\n'\"\\$[]{};`") != std::string::npos) {
        throw Error("path has characters that the tool commands cannot carry: " + text);
    }
    return text;
}

std::string run_and_check(const fs::path& folder, const std::string& command, const std::string& log_name,
                          const std::string& end_marker, const std::string& what) {
    fs::create_directories(folder);
    fs::path log = folder / log_name;
    std::string line_command = "cd '" + plain_path(folder) + "' && " + command + " > '" + log_name + "' 2>&1";
    int status = std::system(line_command.c_str());

    std::ifstream in(log);
    if (!in) throw Error(what + " wrote no output");
    std::stringstream text;
    text << in.rdbuf();
    std::string output = text.str();

    if (status != 0) {
        throw Error(what + " exited with status " + std::to_string(status) + "; see " + log.string());
    }
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        // Both tools start their messages with the word; a file name may carry it too
        static const std::regex message("^\\s*(Error|ERROR|Warning|WARNING)\\b");
        if (std::regex_search(line, message)) {
            throw Error(what + ": " + line);
        }
    }
    if (output.find(end_marker) == std::string::npos) {
        throw Error(what + " stopped before '" + end_marker + "'; see " + log.string());
    }
    return output;
}

}  // namespace

std::string run_opensta(const fs::path& folder, const std::string& script_name,
                        const std::string& script_text, const std::string& end_marker,
                        const std::string& program) {
    require_program(program);
    fs::create_directories(folder);
    {
        std::ofstream out(folder / script_name);
        if (!out) throw Error("cannot write " + (folder / script_name).string());
        out << script_text;
    }
    plain_path(folder / script_name);
    fs::path stem = fs::path(script_name).stem();
    return run_and_check(folder, program + " -no_init -no_splash -exit '" + script_name + "'",
                         stem.string() + ".log", end_marker, "OpenSTA on " + (folder / script_name).string());
}

std::string check_with_opensta(const fs::path& library, const fs::path& folder, const std::string& program) {
    if (!fs::exists(library)) throw Error("library not found: " + library.string());
    std::string script = render_template(kit::source_dir() / "sta" / "read_liberty.tcl",
                                         {{"liberty", plain_path(library)}});
    return run_opensta(folder, "read_liberty.tcl", script, opensta_done_marker, program);
}

std::string check_with_yosys(const fs::path& library, const fs::path& folder, const std::string& program) {
    require_program(program);
    if (!fs::exists(library)) throw Error("library not found: " + library.string());
    std::string command = program + " -p 'read_liberty -lib " + plain_path(library) + "'";
    return run_and_check(folder, command, "yosys_read_liberty.log", "End of script.",
                         "Yosys on " + library.string());
}

}  // namespace oa
