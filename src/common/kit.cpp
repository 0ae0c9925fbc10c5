// ------------------------------------------------------------------
// kit.cpp  Paths into the IHP SG13G2 kit and the project
// ------------------------------------------------------------------
#include "common/kit.hpp"

#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <mutex>
#include <sstream>

#include "common/error.hpp"

namespace oa::kit {

namespace {

fs::path existing(const fs::path& path) {
    if (!fs::exists(path)) throw Error("kit file not found: " + path.string());
    return path;
}

fs::path stdcell() { return root() / "libs.ref" / "sg13g2_stdcell"; }

std::mutex folders_mutex;
fs::path chosen_build_dir;
fs::path process_run_root;

std::string lower(std::string text) {
    for (auto& character : text) character = static_cast<char>(std::tolower(character));
    return text;
}

}  // namespace

const std::vector<std::string>& supported_kits() {
    static const std::vector<std::string> kits = {"ihp-sg13g2"};
    return kits;
}

fs::path root() {
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (pdk_root == nullptr || *pdk_root == '\0') throw Error("PDK_ROOT is not set");
    return existing(fs::path(pdk_root) / "ihp-sg13g2");
}

fs::path stdcell_spice() { return existing(stdcell() / "spice" / "sg13g2_stdcell.spice"); }
fs::path stdcell_cdl() { return existing(stdcell() / "cdl" / "sg13g2_stdcell.cdl"); }
fs::path stdcell_lef() { return existing(stdcell() / "lef" / "sg13g2_stdcell.lef"); }
fs::path typical_liberty() {
    return existing(stdcell() / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib");
}
fs::path spiceinit() { return existing(root() / "libs.tech" / "ngspice" / ".spiceinit"); }
fs::path ngspice_models() { return existing(root() / "libs.tech" / "ngspice" / "models"); }
fs::path mos_corners() { return existing(ngspice_models() / "cornerMOSlv.lib"); }

// ------------------------------------------------------------------
// Model sections
// ------------------------------------------------------------------

std::vector<std::string> model_sections(const fs::path& model_file) {
    std::ifstream in(model_file);
    if (!in) throw Error("cannot read model file " + model_file.string());
    std::vector<std::string> sections;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string keyword, name, extra;
        if (!(words >> keyword) || lower(keyword) != ".lib") continue;
        // A .lib line with a file name is an include, not a section
        if (!(words >> name) || (words >> extra)) continue;
        sections.push_back(name);
    }
    return sections;
}

std::string mos_section(const std::string& process) {
    const std::string section = "mos_" + process;
    const fs::path file = mos_corners();
    const std::vector<std::string> sections = model_sections(file);
    if (std::find(sections.begin(), sections.end(), section) == sections.end()) {
        std::string known;
        for (const auto& name : sections) known += (known.empty() ? "" : ", ") + name;
        throw Error("process " + process + ": " + file.string() + " has no section " + section +
                    " (it has " + (known.empty() ? "none" : known) + ")");
    }
    return section;
}

// ------------------------------------------------------------------
// Project folders
// ------------------------------------------------------------------

fs::path source_dir() {
    const char* override_dir = std::getenv("OPERANDARCS_SOURCE_DIR");
    if (override_dir != nullptr && *override_dir != '\0') return override_dir;
    return OPERANDARCS_SOURCE_DIR;
}

fs::path build_dir() {
    std::lock_guard<std::mutex> lock(folders_mutex);
    if (!chosen_build_dir.empty()) return chosen_build_dir;
    return OPERANDARCS_BUILD_DIR;
}

void set_build_dir(const fs::path& folder) {
    if (folder.empty()) throw Error("the build folder is empty");
    std::lock_guard<std::mutex> lock(folders_mutex);
    if (!process_run_root.empty()) throw Error("the build folder is set after its first use");
    chosen_build_dir = fs::absolute(folder);
}

fs::path run_root() {
    const fs::path runs = build_dir() / "runs";
    std::lock_guard<std::mutex> lock(folders_mutex);
    if (!process_run_root.empty()) return process_run_root;
    std::error_code error;
    fs::create_directories(runs, error);
    std::string name = (runs / (std::to_string(::getpid()) + "-XXXXXX")).string();
    if (error || ::mkdtemp(name.data()) == nullptr) {
        throw Error("cannot make a run folder under " + runs.string());
    }
    process_run_root = name;
    return process_run_root;
}

}  // namespace oa::kit
