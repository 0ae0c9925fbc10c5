// ------------------------------------------------------------------
// kit.cpp  Paths into the IHP SG13G2 kit and the project
// ------------------------------------------------------------------
#include "common/kit.hpp"

#include <cstdlib>

#include "common/error.hpp"

namespace oa::kit {

namespace {

fs::path existing(const fs::path& path) {
    if (!fs::exists(path)) throw Error("kit file not found: " + path.string());
    return path;
}

fs::path stdcell() { return root() / "libs.ref" / "sg13g2_stdcell"; }

}  // namespace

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

fs::path source_dir() {
    const char* override_dir = std::getenv("OPERANDARCS_SOURCE_DIR");
    if (override_dir != nullptr && *override_dir != '\0') return override_dir;
    return OPERANDARCS_SOURCE_DIR;
}

fs::path build_dir() {
    const char* override_dir = std::getenv("OPERANDARCS_BUILD_DIR");
    if (override_dir != nullptr && *override_dir != '\0') return override_dir;
    return source_dir() / "build";
}

}  // namespace oa::kit
