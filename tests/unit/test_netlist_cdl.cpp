// ------------------------------------------------------------------
// test_netlist_cdl.cpp  Kit CDL reader and its errors
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include "test_netlist_text.hpp"

#include <fstream>
#include <map>
#include <string>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "netlist/netlist.hpp"

namespace oa {

namespace {

using testing_netlist::find;
using testing_netlist::read_error;
using testing_netlist::write_netlist;

// Reader of one file, for read_error
std::vector<Cell> read_cdl_file(const std::string& path) { return read_cdl(path); }

const std::string pininfo = "*.PININFO A:I Y:O VDD:B VSS:B";
const std::string pmos_line = "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1";
const std::string nmos_line = "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1";

// Subcircuit on line 2, PININFO on 3, transistors on 4 and 5
std::string inverter(const std::string& pininfo_line, const std::string& last_line) {
    return "* test inverter\n"
           ".SUBCKT test_inv_1 Y A VDD VSS\n" +
           pininfo_line + "\n" +
           pmos_line + "\n" +
           last_line + "\n"
           ".ENDS\n";
}

void expect_error(const std::string& path, int line, const std::string& words) {
    const std::string message = read_error(read_cdl_file, path);
    EXPECT_NE(message.find(path + ":" + std::to_string(line) + ":"), std::string::npos) << message;
    EXPECT_NE(message.find(words), std::string::npos) << message;
}

}  // namespace

// ------------------------------------------------------------------
// Kit CDL against kit SPICE
// ------------------------------------------------------------------

TEST(KitCdl, MatchesSpiceForm) {
    const std::vector<Cell> spice = read_spice(kit::stdcell_spice());
    const std::vector<Cell> cdl = read_cdl(kit::stdcell_cdl());
    ASSERT_EQ(cdl.size(), spice.size());

    int cells = 0;
    int transistors = 0;
    int diodes = 0;
    for (size_t index = 0; index < cdl.size(); ++index) {
        const Cell& spice_cell = spice[index];
        const Cell& cdl_cell = cdl[index];
        ASSERT_EQ(cdl_cell.name, spice_cell.name);
        EXPECT_EQ(cdl_cell.ports, spice_cell.ports) << cdl_cell.name;
        ASSERT_EQ(cdl_cell.transistors.size(), spice_cell.transistors.size()) << cdl_cell.name;
        ASSERT_EQ(cdl_cell.diodes.size(), spice_cell.diodes.size()) << cdl_cell.name;
        ++cells;

        // Pairs by name without the element letter (XN0 and MN0)
        std::map<std::string, const Transistor*> twins;
        for (const auto& transistor : spice_cell.transistors) {
            twins[transistor.name.substr(1)] = &transistor;
        }
        for (const auto& transistor : cdl_cell.transistors) {
            const std::string label = cdl_cell.name + " " + transistor.name;
            const auto found = twins.find(transistor.name.substr(1));
            ASSERT_NE(found, twins.end()) << label;
            const Transistor& twin = *found->second;
            EXPECT_EQ(transistor.drain, twin.drain) << label;
            EXPECT_EQ(transistor.gate, twin.gate) << label;
            EXPECT_EQ(transistor.source, twin.source) << label;
            EXPECT_EQ(transistor.bulk, twin.bulk) << label;

            const Geometry& shape = transistor.geometry;
            const Geometry& spice_shape = twin.geometry;
            EXPECT_EQ(shape.type, spice_shape.type) << label;
            EXPECT_EQ(shape.w, spice_shape.w) << label;
            EXPECT_EQ(shape.l, spice_shape.l) << label;
            EXPECT_EQ(shape.ng, spice_shape.ng) << label;
            EXPECT_EQ(shape.m, spice_shape.m) << label;
            EXPECT_EQ(shape.ad, spice_shape.ad) << label;
            EXPECT_EQ(shape.as, spice_shape.as) << label;
            EXPECT_EQ(shape.pd, spice_shape.pd) << label;
            EXPECT_EQ(shape.ps, spice_shape.ps) << label;
            EXPECT_EQ(shape.key(), spice_shape.key()) << label;
            ++transistors;
        }

        std::map<std::string, const Diode*> diode_twins;
        for (const auto& diode : spice_cell.diodes) diode_twins[diode.name.substr(1)] = &diode;
        for (const auto& diode : cdl_cell.diodes) {
            const std::string label = cdl_cell.name + " " + diode.name;
            const auto found = diode_twins.find(diode.name.substr(1));
            ASSERT_NE(found, diode_twins.end()) << label;
            EXPECT_EQ(diode.anode, found->second->anode) << label;
            EXPECT_EQ(diode.cathode, found->second->cathode) << label;
            EXPECT_EQ(diode.model, found->second->model) << label;
            ++diodes;
        }
    }
    EXPECT_EQ(cells, 84);
    EXPECT_EQ(transistors, 924);
    EXPECT_EQ(diodes, 2);
    EXPECT_EQ(geometries(cdl).size(), geometries(spice).size());
}

TEST(KitCdl, PinDirections) {
    const Cell buffer = read_cdl_cell(kit::stdcell_cdl(), "sg13g2_ebufn_2");
    EXPECT_EQ(buffer.directions, (std::map<std::string, PinDirection>{
                                     {"A", PinDirection::Input},
                                     {"TE_B", PinDirection::Input},
                                     {"Z", PinDirection::Output},
                                     {"VDD", PinDirection::Bidirectional},
                                     {"VSS", PinDirection::Bidirectional}}));

    const Cell flop = read_cdl_cell(kit::stdcell_cdl(), "sg13g2_dfrbp_1");
    EXPECT_EQ(flop.directions.at("CLK"), PinDirection::Input);
    EXPECT_EQ(flop.directions.at("Q"), PinDirection::Output);
    EXPECT_EQ(flop.directions.at("Q_N"), PinDirection::Output);

    // A sits on diodes only, SH is a signal marked B
    const Cell antenna = read_cdl_cell(kit::stdcell_cdl(), "sg13g2_antennanp");
    EXPECT_EQ(antenna.directions.at("A"), PinDirection::Input);
    EXPECT_TRUE(antenna.transistors.empty());
    const Cell hold = read_cdl_cell(kit::stdcell_cdl(), "sg13g2_sighold");
    EXPECT_EQ(hold.directions.at("SH"), PinDirection::Bidirectional);

    EXPECT_TRUE(read_spice_cell(kit::stdcell_spice(), "sg13g2_ebufn_2").directions.empty());
}

TEST(KitCdl, JunctionsRoundLikeSpice) {
    const Cell cell = read_cdl_cell(kit::stdcell_cdl(), "sg13g2_buf_8");
    const Geometry& driver = find(cell, "MN1").geometry;
    EXPECT_EQ(driver.ad, 1.125e-12);
    EXPECT_EQ(driver.as, 1.347e-12);
    EXPECT_EQ(driver.pd, 8.96e-06);
    EXPECT_EQ(driver.ps, 1.104e-05);
}

TEST(KitCdl, MissingCellFails) {
    try {
        read_cdl_cell(kit::stdcell_cdl(), "sg13g2_nokit_1");
        FAIL() << "no error";
    } catch (const Error& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find(kit::stdcell_cdl().string()), std::string::npos) << message;
        EXPECT_NE(message.find("no cell sg13g2_nokit_1"), std::string::npos) << message;
    }
}

// ------------------------------------------------------------------
// Model card junctions
// ------------------------------------------------------------------

// sg13g2_buf_8 MN0: w = 2.22u, ng = 3, so a finger is 0.74u
//   as = ad = 0.74u * (0.34u + 1 * 0.38u)           = 0.5328p
//   ps = pd = 2 * (0.74u * 2 + 0.34u + 1 * 0.38u)   = 4.4u
TEST(CdlJunctions, OddFingers) {
    Geometry geometry;
    geometry.w = 2.22e-6;
    geometry.ng = 3;
    derive_junctions(geometry);
    EXPECT_NEAR(geometry.as, 0.5328e-12, 1e-24);
    EXPECT_NEAR(geometry.ad, 0.5328e-12, 1e-24);
    EXPECT_NEAR(geometry.ps, 4.4e-6, 1e-18);
    EXPECT_NEAR(geometry.pd, 4.4e-6, 1e-18);
}

// sg13g2_buf_8 MN1: w = 5.92u, ng = 8, so a finger is 0.74u
//   as = 0.74u * (2 * 0.34u + 3 * 0.38u)            = 1.3468p
//   ad = 0.74u * 0.38u / 2 * 8                      = 1.1248p
//   ps = 2 * (0.74u * (2 + 3) + 2 * 0.34u + 3 * 0.38u) = 11.04u
//   pd = (0.74u + 0.38u) * 8                        = 8.96u
TEST(CdlJunctions, EvenFingers) {
    Geometry geometry;
    geometry.w = 5.92e-6;
    geometry.ng = 8;
    derive_junctions(geometry);
    EXPECT_NEAR(geometry.as, 1.3468e-12, 1e-24);
    EXPECT_NEAR(geometry.ad, 1.1248e-12, 1e-24);
    EXPECT_NEAR(geometry.ps, 11.04e-6, 1e-18);
    EXPECT_NEAR(geometry.pd, 8.96e-6, 1e-18);
}

// w = 0.2u, ng = 2: a 0.1u finger is widened to wmin = 0.15u
//   as = 0.15u * 2 * 0.34u                          = 0.102p
//   ad = 0.15u * 0.38u / 2 * 2                      = 0.057p
TEST(CdlJunctions, NarrowFingerTakesMinimum) {
    Geometry geometry;
    geometry.w = 0.2e-6;
    geometry.ng = 2;
    derive_junctions(geometry);
    EXPECT_NEAR(geometry.as, 0.102e-12, 1e-24);
    EXPECT_NEAR(geometry.ad, 0.057e-12, 1e-24);
}

// ------------------------------------------------------------------
// Small netlists
// ------------------------------------------------------------------

TEST(Cdl, ReadsContinuationCaseAndOrder) {
    const std::string path = write_netlist(
        "continued.cdl",
        "*.PININFO X:O\n"
        ".subckt test_inv_1 Y A VDD VSS\n"
        "* comment inside\n"
        "*.pininfo A:I Y:O\n"
        "+ VDD:B VSS:B\n"
        "mn0 Y A VSS VSS sg13_lv_nmos ng=1 l=130.00n\n"
        "+ w=740.00n m=1\n"
        + pmos_line + "\n"
        ".ends\n");
    const Cell cell = read_cdl_cell(path, "test_inv_1");
    ASSERT_EQ(cell.transistors.size(), 2u);
    EXPECT_EQ(cell.transistors[0].line, 6);
    EXPECT_EQ(cell.transistors[0].geometry.w, 740e-9);
    EXPECT_EQ(cell.transistors[0].geometry.ad, 2.516e-13);
    EXPECT_EQ(cell.transistors[0].geometry.pd, 2.16e-06);
    EXPECT_EQ(cell.directions.size(), 4u);
    EXPECT_EQ(cell.directions.at("Y"), PinDirection::Output);
}

TEST(Cdl, GivenJunctionsAreKept) {
    const std::string path = write_netlist(
        "given.cdl",
        inverter(pininfo, nmos_line + " ad=1e-13 as=2e-13 pd=1e-6 ps=2e-6"));
    const Geometry& geometry = read_cdl_cell(path, "test_inv_1").transistors[1].geometry;
    EXPECT_EQ(geometry.ad, 1e-13);
    EXPECT_EQ(geometry.as, 2e-13);
    EXPECT_EQ(geometry.pd, 1e-6);
    EXPECT_EQ(geometry.ps, 2e-6);
}

TEST(Cdl, InputOnDiodesOnly) {
    const std::string path = write_netlist(
        "antenna.cdl",
        ".SUBCKT test_antenna A VDD VSS\n"
        "*.PININFO A:I VDD:B VSS:B\n"
        "DD1 VSS A dantenna m=1 w=780n l=780n a=608.4f p=3.12u\n"
        ".ENDS\n");
    const Cell cell = read_cdl_cell(path, "test_antenna");
    ASSERT_EQ(cell.diodes.size(), 1u);
    EXPECT_EQ(cell.diodes[0].anode, "VSS");
    EXPECT_EQ(cell.diodes[0].cathode, "A");
    EXPECT_EQ(cell.diodes[0].model, "dantenna");
}

TEST(Cdl, SpiceSkipsPininfo) {
    const std::string path = write_netlist(
        "pininfo.spice",
        ".subckt test_inv_1 Y A VDD VSS\n"
        "*.PININFO A:Q\n"
        "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 "
        "pd=2.16e-06 ps=2.16e-06 m=1\n"
        ".ends\n");
    EXPECT_NO_THROW(read_spice(path));
}

TEST(Cdl, MissingPininfoFails) {
    const std::string path = write_netlist(
        "no_pininfo.cdl",
        ".SUBCKT test_inv_1 Y A VDD VSS\n" + pmos_line + "\n" + nmos_line + "\n.ENDS\n");
    expect_error(path, 1, "no *.PININFO");
}

TEST(Cdl, SecondPininfoFails) {
    const std::string path = write_netlist("second_pininfo.cdl", inverter(pininfo, pininfo));
    expect_error(path, 5, "second *.PININFO");
}

TEST(Cdl, UnknownDirectionFails) {
    const std::string path =
        write_netlist("direction.cdl", inverter("*.PININFO A:X Y:O VDD:B VSS:B", nmos_line));
    expect_error(path, 3, "unknown direction 'X'");
}

TEST(Cdl, GarbledPinEntryFails) {
    const std::string path =
        write_netlist("pin_entry.cdl", inverter("*.PININFO A Y:O VDD:B VSS:B", nmos_line));
    expect_error(path, 3, "garbled pin entry");
}

TEST(Cdl, PortMissingFromPininfoFails) {
    const std::string path =
        write_netlist("port_missing.cdl", inverter("*.PININFO Y:O VDD:B VSS:B", nmos_line));
    expect_error(path, 3, "port A is missing");
}

TEST(Cdl, PininfoNameNotPortFails) {
    const std::string path =
        write_netlist("not_port.cdl", inverter(pininfo + " Z:O", nmos_line));
    expect_error(path, 3, "Z, which is not a port");
}

TEST(Cdl, InputOnChannelFails) {
    const std::string path =
        write_netlist("input_channel.cdl", inverter("*.PININFO A:I Y:I VDD:B VSS:B", nmos_line));
    expect_error(path, 3, "input Y sits on the channel");
}

TEST(Cdl, OutputOnNoChannelFails) {
    const std::string path =
        write_netlist("output_gate.cdl", inverter("*.PININFO A:O Y:O VDD:B VSS:B", nmos_line));
    expect_error(path, 3, "output A is on no channel");
}

TEST(Cdl, SupplyNotBidirectionalFails) {
    const std::string path =
        write_netlist("supply_input.cdl", inverter("*.PININFO A:I Y:O VDD:I VSS:B", nmos_line));
    expect_error(path, 3, "supply VDD must be B");
}

TEST(Cdl, UnknownDeviceFails) {
    expect_error(write_netlist("resistor.cdl", inverter(pininfo, "R1 a b 1k")), 5, "unknown device");
    expect_error(write_netlist("subcircuit.cdl", inverter(pininfo, "X1 Y A VSS VSS sg13_lv_nmos")), 5,
                 "unknown device");
    expect_error(write_netlist("hv_device.cdl",
                           inverter(pininfo, "MN0 Y A VSS VSS sg13_hv_nmos m=1 w=740n l=130n ng=1")),
                 5, "unknown device");
    expect_error(write_netlist("diode_model.cdl", inverter(pininfo, "DD0 A VDD dschottky m=1")), 5,
                 "unknown device");
}

TEST(Cdl, MissingWidthFails) {
    const std::string path = write_netlist(
        "no_width.cdl", inverter(pininfo, "MN0 Y A VSS VSS sg13_lv_nmos m=1 l=130.00n ng=1"));
    expect_error(path, 5, "lacks parameter w");
}

TEST(Cdl, GarbledParameterFails) {
    for (const std::string bad : {"w=7x40n", "w=", "w", "=740n", "w=nan", "ng=1.5"}) {
        const std::string path = write_netlist(
            "garbled.cdl", inverter(pininfo, "MN0 Y A VSS VSS sg13_lv_nmos m=1 l=130.00n ng=1 " + bad));
        const std::string message = read_error(read_cdl_file, path);
        EXPECT_NE(message.find(path + ":5:"), std::string::npos) << bad << ": " << message;
    }
    expect_error(write_netlist("diode_garbled.cdl", inverter(pininfo, nmos_line + "\nDD0 A VDD dpantenna m=1 w")),
                 6, "garbled parameter 'w'");
}

TEST(Cdl, MissingFileFails) {
    const std::string path = testing::TempDir() + "no_such.cdl";
    const std::string message = read_error(read_cdl_file, path);
    EXPECT_NE(message.find(path), std::string::npos) << message;
}

TEST(Cdl, MissingCellFails) {
    const std::string path = write_netlist("one_cell.cdl", inverter(pininfo, nmos_line));
    EXPECT_NO_THROW(read_cdl_cell(path, "test_inv_1"));
    try {
        read_cdl_cell(path, "test_inv_2");
        FAIL() << "no error";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find(path + ": no cell test_inv_2"), std::string::npos);
    }
}

TEST(Cdl, SubcircuitWithoutEndsFails) {
    const std::string path = write_netlist(
        "no_ends.cdl", ".SUBCKT test_inv_1 Y A VDD VSS\n" + pininfo + "\n" + nmos_line + "\n");
    expect_error(path, 1, "has no .ends");
}

TEST(Cdl, FloatingGateComesFirst) {
    const std::string path = write_netlist(
        "floating.cdl",
        inverter("*.PININFO A:I Y:O VDD:B", "MN0 Y A_typo VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1"));
    expect_error(path, 5, "floating gate");
}

}  // namespace oa
