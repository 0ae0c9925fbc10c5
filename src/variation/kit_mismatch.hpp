// ------------------------------------------------------------------
// kit_mismatch.hpp  Mismatch terms of the kit's MOS model cards
// ------------------------------------------------------------------
#pragma once

#include <array>
#include <filesystem>
#include <string>
#include <vector>

#include "netlist/netlist.hpp"

namespace oa {

// ------------------------------------------------------------------
// Terms
// ------------------------------------------------------------------
// Each transistor instance of a mismatch section draws these four with
// agauss. Their order is that of the draw table and the deck alter lines.
enum class MismatchTerm { Delvto = 0, Factuo, Width, Length };
constexpr int kMismatchTerms = 4;

// Instance parameter name as ngspice reads and alters it: delvto, factuo, w, l
const char* term_parameter(MismatchTerm term);
const std::array<MismatchTerm, kMismatchTerms>& mismatch_terms();

// One term of one device type, as its agauss call in the kit reads
struct TermSpread {
    std::string parameter;      // .param name holding the spread, e.g. sg13g2_lv_nmos_delvto_mm
    double spread = 0.0;        // its value (V, factor or m)
    bool area_scaled = false;   // divided by sqrt(m*l*w*1e12)
};

struct KitMismatch {
    std::string section;                     // e.g. mos_tt_mismatch
    std::vector<std::filesystem::path> files;   // files the section includes
    std::array<TermSpread, kMismatchTerms> nmos;
    std::array<TermSpread, kMismatchTerms> pmos;

    const TermSpread& term(MosType type, MismatchTerm term) const;

    // One-sigma spread of a term on a transistor of the given geometry
    double sigma(const Geometry& geometry, MismatchTerm term) const;

    // Value of the term at zero draw: 0 V, factor 1, the drawn w or l
    static double nominal(const Geometry& geometry, MismatchTerm term);
};

// Reads section mos_<process>_mismatch of the corner file, the .param
// spreads of the files it includes, and the agauss call of every term in the
// sg13_lv_nmos and sg13_lv_pmos subcircuits. A section, file, parameter or
// agauss call that is missing, garbled or of a form other than
// agauss(nominal, spread[/sqrt(m*l*w*1e12)], (mm_ok != 1 ? 0 : 1)) is an
// error that names it.
KitMismatch read_kit_mismatch(const std::filesystem::path& corner_file, const std::string& process);

}  // namespace oa
