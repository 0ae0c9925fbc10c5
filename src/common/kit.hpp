// ------------------------------------------------------------------
// kit.hpp  Paths into the IHP SG13G2 kit and the project
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace oa::kit {

namespace fs = std::filesystem;

// Kits that the tool supports, by the name the limits file gives
const std::vector<std::string>& supported_kits();

// $PDK_ROOT/ihp-sg13g2; an unset PDK_ROOT or a missing folder is an error
fs::path root();

fs::path stdcell_spice();     // libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
fs::path stdcell_cdl();       // libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
fs::path stdcell_lef();       // libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
fs::path typical_liberty();   // libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
fs::path spiceinit();         // libs.tech/ngspice/.spiceinit
fs::path ngspice_models();    // libs.tech/ngspice/models
fs::path mos_corners();       // libs.tech/ngspice/models/cornerMOSlv.lib

// .LIB sections of a model file, in file order
std::vector<std::string> model_sections(const fs::path& model_file);

// Section mos_<process> of cornerMOSlv.lib; a section that the file lacks is
// an error naming the sections it has
std::string mos_section(const std::string& process);

// Project source tree (where spice/, sta/ and signoff/ live)
fs::path source_dir();

// Build folder with the device cache (device/), scratch (runs/) and the
// default Liberty folder (lib/). Defaults to the CMake build folder.
fs::path build_dir();
void set_build_dir(const fs::path& folder);

// Scratch root of this process, build/runs/<pid>-XXXXXX, made on first use
// so that two runs at once never share a run folder
fs::path run_root();

}  // namespace oa::kit
