// ------------------------------------------------------------------
// test_variation.cpp  Kit mismatch terms and the draw table
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <regex>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "netlist/netlist.hpp"
#include "test_paths.hpp"
#include "variation/draws.hpp"
#include "variation/kit_mismatch.hpp"

namespace oa {

namespace {

namespace fs = std::filesystem;

const char* kModelFiles[] = {"cornerMOSlv.lib", "sg13g2_moslv_mismatch.lib",
                             "sg13g2_moslv_mod_mismatch.lib"};

// Copy of the kit's corner file and the mismatch files it includes, with one
// text replaced in one of them
fs::path kit_copy(const std::string& file, const std::string& from, const std::string& to) {
    const fs::path folder = scratch_folder("variation", "models");
    fs::remove_all(folder);
    fs::create_directories(folder);
    bool replaced = from.empty();
    for (const char* name : kModelFiles) {
        std::string text = read_whole_file(kit::ngspice_models() / name);
        if (name == file && !from.empty()) {
            const auto at = text.find(from);
            if (at != std::string::npos) {
                text.replace(at, from.size(), to);
                replaced = true;
            }
        }
        std::ofstream(folder / name) << text;
    }
    EXPECT_TRUE(replaced) << from << " not found in " << file;
    return folder / "cornerMOSlv.lib";
}

std::string error_text(const std::function<void()>& action) {
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

Cell kit_cell(const std::string& name) { return read_spice_cell(kit::stdcell_spice(), name); }

}  // namespace

// ------------------------------------------------------------------
// Kit terms
// ------------------------------------------------------------------

TEST(KitMismatch, ReadsFourTermsOfEachType) {
    const KitMismatch kit = read_kit_mismatch(kit::mos_corners(), "tt");
    EXPECT_EQ(kit.section, "mos_tt_mismatch");
    EXPECT_EQ(kit.files.size(), 2u);
    EXPECT_DOUBLE_EQ(kit.term(MosType::Nmos, MismatchTerm::Delvto).spread, 0.0039);
    EXPECT_DOUBLE_EQ(kit.term(MosType::Pmos, MismatchTerm::Delvto).spread, 0.0022);
    EXPECT_DOUBLE_EQ(kit.term(MosType::Nmos, MismatchTerm::Factuo).spread, 0.005);
    EXPECT_DOUBLE_EQ(kit.term(MosType::Pmos, MismatchTerm::Factuo).spread, 0.0033);
    for (MosType type : {MosType::Nmos, MosType::Pmos}) {
        EXPECT_TRUE(kit.term(type, MismatchTerm::Delvto).area_scaled);
        EXPECT_TRUE(kit.term(type, MismatchTerm::Factuo).area_scaled);
        EXPECT_FALSE(kit.term(type, MismatchTerm::Width).area_scaled);
        EXPECT_FALSE(kit.term(type, MismatchTerm::Length).area_scaled);
        EXPECT_DOUBLE_EQ(kit.term(type, MismatchTerm::Width).spread, 4e-9);
        EXPECT_DOUBLE_EQ(kit.term(type, MismatchTerm::Length).spread, 2e-9);
    }
}

TEST(KitMismatch, SpreadFollowsTheFile) {
    const fs::path copy = kit_copy("sg13g2_moslv_mismatch.lib", "sg13g2_lv_pmos_delvto_mm  = 0.0022",
                                   "sg13g2_lv_pmos_delvto_mm  = 0.0031");
    const KitMismatch kit = read_kit_mismatch(copy, "tt");
    EXPECT_DOUBLE_EQ(kit.term(MosType::Pmos, MismatchTerm::Delvto).spread, 0.0031);
    EXPECT_DOUBLE_EQ(kit.term(MosType::Nmos, MismatchTerm::Delvto).spread, 0.0039);
}

TEST(KitMismatch, MissingTermFailsByName) {
    const std::string factuo =
        "+ factuo='agauss(1, sg13g2_lv_pmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'";
    const fs::path copy = kit_copy("sg13g2_moslv_mod_mismatch.lib", "", "");
    std::string text = read_whole_file(copy.parent_path() / "sg13g2_moslv_mod_mismatch.lib");
    text = std::regex_replace(text, std::regex(R"(\n\s*\+ factuo='agauss\(1, sg13g2_lv_pmos[^\n]*)"), "");
    std::ofstream(copy.parent_path() / "sg13g2_moslv_mod_mismatch.lib") << text;
    const std::string reason = error_text([&] { read_kit_mismatch(copy, "tt"); });
    EXPECT_NE(reason.find("factuo"), std::string::npos) << reason;
    EXPECT_NE(reason.find("sg13_lv_pmos"), std::string::npos) << reason;
}

TEST(KitMismatch, MissingSpreadParameterFailsByName) {
    const fs::path copy = kit_copy("sg13g2_moslv_mismatch.lib", ".param sg13g2_lv_nmos_dl_mm", "* removed");
    const std::string reason = error_text([&] { read_kit_mismatch(copy, "tt"); });
    EXPECT_NE(reason.find("sg13g2_lv_nmos_dl_mm"), std::string::npos) << reason;
}

TEST(KitMismatch, GarbledTermFailsByName) {
    for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
             {"delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)",
              "delvto='agauss(0, 2*sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)"},
             {"w='agauss(w, sg13g2_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'",
              "w='agauss(w, sg13g2_lv_nmos_dw_mm, 2)'"}}) {
        const fs::path copy = kit_copy("sg13g2_moslv_mod_mismatch.lib", from, to);
        const std::string reason = error_text([&] { read_kit_mismatch(copy, "tt"); });
        const std::string term = from.substr(0, from.find('='));
        EXPECT_NE(reason.find("term " + term + " of sg13_lv_nmos"), std::string::npos) << reason;
    }
    const fs::path copy = kit_copy("sg13g2_moslv_mismatch.lib", "sg13g2_lv_nmos_dw_mm      = 4e-9",
                                   "sg13g2_lv_nmos_dw_mm      = 4e-9x");
    const std::string reason = error_text([&] { read_kit_mismatch(copy, "tt"); });
    EXPECT_NE(reason.find("sg13g2_lv_nmos_dw_mm"), std::string::npos) << reason;
}

TEST(KitMismatch, SectionMissingFails) {
    EXPECT_THROW(read_kit_mismatch(kit::mos_corners(), "nokit"), Error);
}

// ------------------------------------------------------------------
// Draws
// ------------------------------------------------------------------

TEST(Draws, AddingTransistorOrCellChangesNoOtherDraw) {
    const KitMismatch kit = read_kit_mismatch(kit::mos_corners(), "tt");
    const Cell nor3 = kit_cell("sg13g2_nor3_2");
    const Cell inv = kit_cell("sg13g2_inv_1");
    Cell grown = nor3;
    Transistor extra = grown.transistors.front();
    extra.name = "XN9";
    grown.transistors.insert(grown.transistors.begin(), extra);

    const DrawTable alone = make_draw_table(7, {{"", &nor3}}, kit, 2);
    const DrawTable with_cell = make_draw_table(7, {{"", &inv}, {"", &nor3}}, kit, 2);
    const DrawTable with_transistor = make_draw_table(7, {{"", &grown}}, kit, 2);
    for (const auto& entry : alone.transistors) {
        EXPECT_EQ(with_cell.find("sg13g2_nor3_2", "", entry.transistor).values, entry.values);
        EXPECT_EQ(with_transistor.find("sg13g2_nor3_2", "", entry.transistor).values, entry.values);
    }
}

TEST(Draws, TwoInstancePathsNeverShareADraw) {
    const KitMismatch kit = read_kit_mismatch(kit::mos_corners(), "tt");
    const Cell nor3 = kit_cell("sg13g2_nor3_2");
    const DrawTable table = make_draw_table(7, {{"xs0", &nor3}, {"xs1", &nor3}}, kit, 2);
    for (const auto& transistor : nor3.transistors) {
        const auto& first = table.find("sg13g2_nor3_2", "xs0", transistor.name).values;
        const auto& second = table.find("sg13g2_nor3_2", "xs1", transistor.name).values;
        EXPECT_EQ(first[0], second[0]);
        for (int sample = 1; sample <= kSamples; ++sample) {
            for (int term = 0; term < kMismatchTerms; ++term) {
                EXPECT_NE(first[sample][term], second[sample][term]);
            }
        }
    }
    EXPECT_THROW(make_draw_table(7, {{"xs0", &nor3}, {"xs0", &nor3}}, kit, 2), Error);
}

TEST(Draws, OneSeedGivesOneTableForEveryWorkerCount) {
    const KitMismatch kit = read_kit_mismatch(kit::mos_corners(), "tt");
    const Cell nor3 = kit_cell("sg13g2_nor3_2");
    const Cell mux = kit_cell("sg13g2_mux4_1");
    const std::string one = draw_table_text(make_draw_table(11, {{"", &nor3}, {"", &mux}}, kit, 1));
    for (int workers : {3, 8}) {
        EXPECT_EQ(draw_table_text(make_draw_table(11, {{"", &nor3}, {"", &mux}}, kit, workers)), one);
    }
    EXPECT_NE(draw_table_text(make_draw_table(12, {{"", &nor3}, {"", &mux}}, kit, 1)), one);
}

// Sample standard deviation of 128 delvto draws against A / sqrt(m W L).
// XN0 of nor3_2: 3.9 mV / sqrt(1 * 1.48 um * 0.13 um) = 3.9 mV / 0.43863 = 8.8913 mV.
// XP0: 2.2 mV / sqrt(1 * 2.24 um * 0.13 um) = 2.2 mV / 0.53963 = 4.0769 mV.
// The 95% chi-square interval of 128 samples is 0.891 to 1.140 of sigma,
// which a doubled spread or swapped NMOS and PMOS spreads leave.
TEST(Draws, DelvtoSpreadFollowsTheKitFormula) {
    const KitMismatch kit = read_kit_mismatch(kit::mos_corners(), "tt");
    const Cell nor3 = kit_cell("sg13g2_nor3_2");
    const DrawTable table = make_draw_table(20261221, {{"", &nor3}}, kit, 2);
    for (const auto& [name, sigma] : std::vector<std::pair<std::string, double>>{
             {"XN0", 8.8913e-3}, {"XP0", 4.0769e-3}}) {
        const auto& values = table.find("sg13g2_nor3_2", "", name).values;
        double sum = 0.0;
        for (int sample = 1; sample <= kSamples; ++sample) sum += values[sample][0] * values[sample][0];
        const double spread = std::sqrt(sum / kSamples);
        EXPECT_GT(spread, 0.891 * sigma) << name;
        EXPECT_LT(spread, 1.140 * sigma) << name;
        EXPECT_NEAR(kit.sigma(table.find("sg13g2_nor3_2", "", name).geometry, MismatchTerm::Delvto), sigma, 1e-7);
    }
}

TEST(Draws, SampleOutsideTheRunFails) {
    EXPECT_THROW(standard_normal({1, "", "XN0", MismatchTerm::Delvto, 0}), Error);
    EXPECT_THROW(standard_normal({1, "", "XN0", MismatchTerm::Delvto, kSamples + 1}), Error);
    EXPECT_THROW(standard_normal({1, "", "", MismatchTerm::Delvto, 1}), Error);
}

TEST(Draws, DrawsAreStandardNormal) {
    double sum = 0.0, squares = 0.0;
    const int count = 20000;
    for (int k = 0; k < count; ++k) {
        const double z = standard_normal({3, "x" + std::to_string(k / kSamples), "XN0",
                                          MismatchTerm::Factuo, 1 + k % kSamples});
        sum += z;
        squares += z * z;
    }
    EXPECT_NEAR(sum / count, 0.0, 0.03);
    EXPECT_NEAR(squares / count, 1.0, 0.04);
}

TEST(Draws, ConfiguredSeed) {
    EXPECT_GT(configured_seed(variation_config()), 0u);
    const std::string path = scratch_path("variation.toml");
    std::ofstream(path) << "seed = 1.5\n";
    EXPECT_THROW(configured_seed(path), Error);
    std::ofstream(path) << "samples = 128\n";
    EXPECT_THROW(configured_seed(path), Error);
    EXPECT_THROW(configured_seed(path + ".missing"), Error);
}

TEST(Draws, SeedAloneIsRead) {
    const std::string path = scratch_path("variation.toml");
    std::ofstream(path) << "# seed only\nseed = 20261221\n";
    EXPECT_EQ(configured_seed(path), 20261221u);
}

TEST(Draws, UnknownVariationKeyFailsNamingIt) {
    const std::string path = scratch_path("variation.toml");
    for (const char* text : {"seed = 20261221\nsamples = 0\n", "samples = 0\nseed = 20261221\n"}) {
        std::ofstream(path) << text;
        try {
            configured_seed(path);
            FAIL() << "an unknown key was read: " << text;
        } catch (const Error& error) {
            const std::string message = error.what();
            EXPECT_NE(message.find(path + ": samples = 0 is not a key"), std::string::npos) << message;
            EXPECT_NE(message.find("seed only"), std::string::npos) << message;
        }
    }
    std::ofstream(path) << "seed = 20261221\n[samples]\ncount = 0\n";
    EXPECT_THROW(configured_seed(path), Error);
    std::ofstream(path) << "seed = 20261221\nSeed = 1\n";
    EXPECT_THROW(configured_seed(path), Error);
}

TEST(Draws, GarbledVariationFileFails) {
    const std::string path = scratch_path("variation.toml");
    for (const char* text : {"seed = \n", "seed = 20261221\nsamples = \n", "seed = 1\nseed = 2\n", "",
                             "seed = -1\n", "seed = \"20261221\"\n"}) {
        std::ofstream(path) << text;
        EXPECT_THROW(configured_seed(path), Error) << text;
    }
}

}  // namespace oa
