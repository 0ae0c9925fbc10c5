// ------------------------------------------------------------------
// kit.hpp  Paths into the IHP SG13G2 kit and the project
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>

namespace oa::kit {

namespace fs = std::filesystem;

// $PDK_ROOT/ihp-sg13g2; an unset PDK_ROOT or a missing folder is an error
fs::path root();

fs::path stdcell_spice();     // libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
fs::path stdcell_cdl();       // libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
fs::path stdcell_lef();       // libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
fs::path typical_liberty();   // libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
fs::path spiceinit();         // libs.tech/ngspice/.spiceinit
fs::path ngspice_models();    // libs.tech/ngspice/models

// Project source tree (where spice/, sta/ and signoff/ live) and build folder
fs::path source_dir();
fs::path build_dir();

}  // namespace oa::kit
