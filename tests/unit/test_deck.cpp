// ------------------------------------------------------------------
// test_deck.cpp  Template filling and bench assembly
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include "test_paths.hpp"

#include <fstream>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "deck/deck.hpp"

namespace oa {

namespace {

const Corner kTypical{"tt_1p20V_25C", "tt", 1.2, 25.0};
const Corner kCold{"tt_0p40V_m40C", "tt", 0.4, -40.0};

fs::path write_template(const std::string& name, const std::string& text) {
    fs::path path = scratch_path(name);
    std::ofstream out(path);
    out << text;
    return path;
}

const std::string kBenchTemplate =
    "* made-up deck\n"
    ".lib cornerMOSlv.lib {{section}}\n"
    ".include '{{netlist}}'\n"
    ".temp {{temp}}\n"
    "vdd vdd 0 {{vdd}}\n"
    "* bench begin\n"
    "x{{bench}} {{nodes}}\n"
    "* bench end\n"
    ".tran {{step}} {{stop}}\n"
    ".end\n";

Cell nor3() { return read_spice_cell(kit::stdcell_spice(), "sg13g2_nor3_2"); }

}  // namespace

// ------------------------------------------------------------------
// Template filling
// ------------------------------------------------------------------

TEST(Template, FillsEveryKey) {
    EXPECT_EQ(render_text("v {{a}} {{b}} {{a}}", "t", {{"a", "1"}, {"b", "2"}}), "v 1 2 1");
}

TEST(Template, UnfilledKeyFails) {
    EXPECT_THROW(render_text("v {{a}} {{b}}", "t", {{"a", "1"}}), Error);
}

TEST(Template, UnusedValueFails) {
    EXPECT_THROW(render_text("v {{a}}", "t", {{"a", "1"}, {"c", "3"}}), Error);
}

TEST(Template, UnclosedBraceFails) {
    EXPECT_THROW(render_text("v {{a", "t", {{"a", "1"}}), Error);
}

TEST(Template, MissingFileFails) {
    EXPECT_THROW(render_template(scratch_path("absent.sp"), {}), Error);
    EXPECT_THROW(spice_template("nokit_absent.sp"), Error);
}

TEST(Template, NumbersKeepNineDigits) {
    EXPECT_EQ(spice_number(1.0 / 3.0), "0.333333333");
    EXPECT_EQ(spice_number(2.5e-10), "2.5e-10");
    EXPECT_EQ(spice_number(-40.0), "-40");
}

// ------------------------------------------------------------------
// Bench assembly
// ------------------------------------------------------------------

TEST(DeckParts, SplitAtBenchMarkers) {
    DeckParts parts = split_template(write_template("bench.sp", kBenchTemplate));
    EXPECT_EQ(parts.bench, "x{{bench}} {{nodes}}\n");
    EXPECT_EQ(parts.tail, ".tran {{step}} {{stop}}\n.end\n");
    EXPECT_NE(parts.head.find("{{section}}"), std::string::npos);
}

TEST(DeckParts, MissingOrSwappedMarkersFail) {
    EXPECT_THROW(split_template(write_template("none.sp", "* deck\n.end\n")), Error);
    EXPECT_THROW(split_template(write_template("swapped.sp", "* bench end\n* bench begin\n.end\n")), Error);
    EXPECT_THROW(split_template(scratch_path("absent.sp")), Error);
}

TEST(DeckParts, SplitAtNamedSection) {
    const DeckParts parts = split_text("v1\n* source begin\nv{{pin}}\n* source end\n.end\n", "t", "source");
    EXPECT_EQ(parts.head, "v1\n");
    EXPECT_EQ(parts.bench, "v{{pin}}\n");
    EXPECT_EQ(parts.tail, ".end\n");
    EXPECT_THROW(split_text("* bench begin\n* bench end\n", "t", "source"), Error);
}

TEST(DeckAssembly, HeadFromTheCorner) {
    fs::path path = write_template("bench.sp", kBenchTemplate);
    DeckParts parts = split_template(path);
    std::string deck = assemble_deck(parts, path, kCold, "xb0 a b\n", 1e-11, 2e-9);
    EXPECT_NE(deck.find(".lib cornerMOSlv.lib mos_tt\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find(".include '" + kit::stdcell_spice().string() + "'"), std::string::npos) << deck;
    EXPECT_NE(deck.find(".temp -40\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("vdd vdd 0 0.4\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("xb0 a b\n.tran 1e-11 2e-09\n"), std::string::npos) << deck;

    Corner unpowered = kCold;
    unpowered.vdd = 0.0;
    EXPECT_THROW(assemble_deck(parts, path, unpowered, "", 1e-11, 2e-9), Error);
}

TEST(DeckAssembly, CornerProcessPicksItsSection) {
    fs::path path = write_template("bench_ff.sp", kBenchTemplate);
    DeckParts parts = split_template(path);
    Corner fast = kTypical;
    fast.process = "ff";
    std::string deck = assemble_deck(parts, path, fast, "xb0 a b\n", 1e-11, 2e-9);
    EXPECT_NE(deck.find(".lib cornerMOSlv.lib mos_ff\n"), std::string::npos) << deck;
    EXPECT_EQ(deck.find("mos_tt"), std::string::npos) << deck;

    Corner unknown = kTypical;
    unknown.process = "nokit";
    EXPECT_THROW(assemble_deck(parts, path, unknown, "", 1e-11, 2e-9), Error);
}

TEST(DeckAssembly, SampleHeadAndTailKeys) {
    fs::path path = write_template("sample.sp", ".lib x {{section}}\n* sample {{sample}}\n.temp {{temp}}\n"
                                                "v1 a 0 {{vdd}}\n.include '{{netlist}}'\n* bench begin\n"
                                                "* bench end\n{{alters}}\ntran {{step}} {{stop}}\n");
    DeckParts parts = split_template(path);
    std::string deck = assemble_deck(parts, path, kTypical, "xb0 a b\n", 1e-11, 2e-9, {{"sample", "7"}},
                                     {{"alters", "alter @n.xb0.xn0.nsg13_lv_nmos[l] = 1.3e-07"}});
    EXPECT_NE(deck.find("* sample 7\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("xb0 a b\nalter @n.xb0.xn0.nsg13_lv_nmos[l] = 1.3e-07\ntran 1e-11 2e-09\n"),
              std::string::npos)
        << deck;
    EXPECT_THROW(assemble_deck(parts, path, kTypical, "", 1e-11, 2e-9, {{"sample", "7"}, {"vdd", "1"}},
                               {{"alters", ""}}),
                 Error);
    EXPECT_THROW(assemble_deck(parts, path, kTypical, "", 1e-11, 2e-9, {{"sample", "7"}},
                               {{"alters", ""}, {"step", "1"}}),
                 Error);
    EXPECT_THROW(assemble_deck(parts, path, kTypical, "", 1e-11, 2e-9, {{"sample", "7"}}), Error);
}

TEST(DeckAssembly, TransistorInstancePath) {
    Transistor nmos;
    nmos.name = "XN0";
    nmos.geometry.type = MosType::Nmos;
    Transistor pmos;
    pmos.name = "XP10";
    pmos.geometry.type = MosType::Pmos;
    EXPECT_EQ(transistor_instance("xb3", nmos), "n.xb3.xn0.nsg13_lv_nmos");
    EXPECT_EQ(transistor_instance("xb0", pmos), "n.xb0.xp10.nsg13_lv_pmos");
}

TEST(DeckAssembly, WholeFileDeckKeepsCornerKeys) {
    fs::path path = write_template("whole.sp", ".lib x {{section}}\n.temp {{temp}}\nv1 a 0 {{vdd}}\n"
                                               ".include '{{netlist}}'\nc1 a 0 {{load}}\n");
    std::string deck = render_corner_deck(path, kTypical, {{"load", "1e-14"}});
    EXPECT_NE(deck.find(".lib x mos_tt\n.temp 25\nv1 a 0 1.2\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("c1 a 0 1e-14"), std::string::npos) << deck;
    EXPECT_THROW(render_corner_deck(path, kTypical, {{"load", "1e-14"}, {"vdd", "0.8"}}), Error);
}

// ------------------------------------------------------------------
// Instance nodes
// ------------------------------------------------------------------

// sg13g2_nor3_2 ports are Y A B C VDD VSS
TEST(BenchNodes, PortOrderWithRailsAndSideLevels) {
    const Cell cell = nor3();
    EXPECT_EQ(bench_instance_nodes(cell, {"Y"}, {{"A", "b0_in"}, {"Y", "b0_out"}}, {{"B", true}, {"C", false}},
                                   "0", "label"),
              "b0_out b0_in vdd 0 vdd 0");
    EXPECT_EQ(bench_instance_nodes(cell, {"Y"}, {{"B", "b3_in"}}, {{"A", false}, {"C", false}}, "3", "label"),
              "b3_open_Y 0 b3_in 0 vdd 0");
}

// sg13g2_ebufn_2 ports are Z A TE_B VDD VSS. Its output is driven by the bench
// source with the driver off, so the enable and the data input are side inputs.
TEST(BenchNodes, DrivenThreeStateOutput) {
    const Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_ebufn_2");
    EXPECT_EQ(bench_instance_nodes(cell, {"Z"}, {{"Z", "b2_pin"}}, {{"A", false}, {"TE_B", true}}, "2", "label"),
              "b2_pin 0 vdd vdd 0");
    EXPECT_THROW(bench_instance_nodes(cell, {"Z"}, {{"Z", "b2_pin"}}, {{"A", false}, {"TE_B", true}, {"Z", false}},
                                      "2", "label"),
                 Error);
    EXPECT_THROW(bench_instance_nodes(cell, {"Z"}, {{"Z", "b2_pin"}}, {{"A", false}}, "2", "label"), Error);
}

TEST(BenchNodes, WrongPinsFailByLabel) {
    const Cell cell = nor3();
    const std::map<std::string, std::string> named = {{"A", "in"}, {"Y", "out"}};
    try {
        bench_instance_nodes(cell, {"Y"}, named, {{"B", false}}, "0", "nor3 A rise");
        FAIL() << "an input without a level passed";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("nor3 A rise: input C"), std::string::npos) << error.what();
    }
    EXPECT_THROW(bench_instance_nodes(cell, {"Y"}, named, {{"B", false}, {"C", false}, {"D", true}}, "0", "x"),
                 Error);
    EXPECT_THROW(bench_instance_nodes(cell, {"Y"}, named, {{"B", false}, {"C", false}, {"Y", true}}, "0", "x"),
                 Error);
    EXPECT_THROW(bench_instance_nodes(cell, {"Y"}, {{"VDD", "x"}}, {}, "0", "x"), Error);
    EXPECT_THROW(bench_instance_nodes(cell, {"Y"}, named, {{"A", true}, {"B", false}, {"C", false}}, "0", "x"),
                 Error);
}

}  // namespace oa
