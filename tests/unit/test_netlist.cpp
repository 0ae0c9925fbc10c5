// ------------------------------------------------------------------
// test_netlist.cpp  Kit SPICE reader and its errors
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include "test_netlist_text.hpp"

#include <fstream>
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
std::vector<Cell> read_spice_file(const std::string& path) { return read_spice(path); }

const std::string nmos_sizes =
    "w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1";
const std::string pmos_sizes =
    "w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1";

std::string inverter(const std::string& nmos_line) {
    return "* test inverter\n"
           ".subckt test_inv_1 Y A VDD VSS\n"
           "XP0 Y A VDD VDD sg13_lv_pmos " + pmos_sizes + "\n" +
           nmos_line + "\n"
           ".ends\n";
}

}  // namespace

// ------------------------------------------------------------------
// Kit netlist
// ------------------------------------------------------------------

TEST(KitNetlist, ReadsEverySubcircuit) {
    const std::vector<Cell> cells = read_spice(kit::stdcell_spice());
    EXPECT_EQ(cells.size(), 84u);

    int diodes = 0;
    for (const auto& cell : cells) diodes += static_cast<int>(cell.diodes.size());
    EXPECT_EQ(diodes, 2);
}

TEST(KitNetlist, Nor3Transistors) {
    const Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_nor3_2");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"Y", "A", "B", "C", "VDD", "VSS"}));
    ASSERT_EQ(cell.transistors.size(), 6u);

    const Transistor& top = find(cell, "XP0");
    EXPECT_EQ(top.drain, "net3");
    EXPECT_EQ(top.gate, "A");
    EXPECT_EQ(top.source, "VDD");
    EXPECT_EQ(top.bulk, "VDD");
    EXPECT_EQ(top.geometry.type, MosType::Pmos);
    EXPECT_DOUBLE_EQ(top.geometry.w, 2.24e-6);
    EXPECT_DOUBLE_EQ(top.geometry.l, 130e-9);
    EXPECT_EQ(top.geometry.ng, 2);
    EXPECT_EQ(top.geometry.m, 1);
    EXPECT_DOUBLE_EQ(top.geometry.ad, 4.256e-13);
    EXPECT_DOUBLE_EQ(top.geometry.as, 7.616e-13);
    EXPECT_DOUBLE_EQ(top.geometry.pd, 3e-6);
    EXPECT_DOUBLE_EQ(top.geometry.ps, 5.84e-6);

    const Transistor& bottom = find(cell, "XN2");
    EXPECT_EQ(bottom.drain, "Y");
    EXPECT_EQ(bottom.gate, "C");
    EXPECT_EQ(bottom.source, "VSS");
    EXPECT_EQ(bottom.geometry.type, MosType::Nmos);
    EXPECT_DOUBLE_EQ(bottom.geometry.w, 1.48e-6);
    EXPECT_EQ(bottom.geometry.ng, 2);
    EXPECT_DOUBLE_EQ(bottom.geometry.ps, 4.32e-6);

    EXPECT_EQ(geometries({cell}).size(), 2u);
}

TEST(KitNetlist, Buf8Transistors) {
    const Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_buf_8");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"X", "A", "VDD", "VSS"}));
    ASSERT_EQ(cell.transistors.size(), 4u);

    const Transistor& driver = find(cell, "XP1");
    EXPECT_EQ(driver.drain, "X");
    EXPECT_EQ(driver.gate, "net1");
    EXPECT_EQ(driver.geometry.type, MosType::Pmos);
    EXPECT_DOUBLE_EQ(driver.geometry.w, 8.96e-6);
    EXPECT_EQ(driver.geometry.ng, 8);
    EXPECT_DOUBLE_EQ(driver.geometry.ad, 1.702e-12);
    EXPECT_DOUBLE_EQ(driver.geometry.as, 2.038e-12);

    const Transistor& first = find(cell, "XN0");
    EXPECT_EQ(first.drain, "net1");
    EXPECT_EQ(first.gate, "A");
    EXPECT_DOUBLE_EQ(first.geometry.w, 2.22e-6);
    EXPECT_EQ(first.geometry.ng, 3);

    const std::vector<Geometry> shapes = geometries({cell});
    ASSERT_EQ(shapes.size(), 4u);
    EXPECT_EQ(shapes.front().key().rfind("nmos_w2.22u_l130n_ng3_m1", 0), 0u);
    EXPECT_EQ(driver.geometry.spice_parameters().rfind("w=8.96u l=130n ng=8", 0), 0u);
}

TEST(KitNetlist, AntennaDiodeTerminals) {
    const Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_antennanp");
    ASSERT_EQ(cell.diodes.size(), 2u);
    EXPECT_EQ(cell.diodes[0].model, "dantenna");
    EXPECT_EQ(cell.diodes[0].anode, "VSS");
    EXPECT_EQ(cell.diodes[0].cathode, "A");
    EXPECT_EQ(cell.diodes[1].model, "dpantenna");
    EXPECT_EQ(cell.diodes[1].anode, "A");
    EXPECT_EQ(cell.diodes[1].cathode, "VDD");
}

TEST(KitNetlist, MissingCellFails) {
    EXPECT_THROW(read_spice_cell(kit::stdcell_spice(), "sg13g2_nokit_1"), Error);
}

// ------------------------------------------------------------------
// Small netlists
// ------------------------------------------------------------------

TEST(Netlist, ReadsContinuationAndComments) {
    const std::string path = write_netlist(
        "continued.spice",
        ".subckt test_inv_1 Y A VDD VSS\n"
        "* comment inside\n"
        "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n\n"
        "+ ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1\n"
        "XP0 Y A VDD VDD sg13_lv_pmos " + pmos_sizes + "\n"
        ".ends\n");
    const Cell cell = read_spice_cell(path, "test_inv_1");
    ASSERT_EQ(cell.transistors.size(), 2u);
    EXPECT_EQ(cell.transistors[0].line, 3);
    EXPECT_DOUBLE_EQ(cell.transistors[0].geometry.ps, 2.16e-6);
    EXPECT_EQ(cell.transistors[1].line, 5);
}

TEST(Netlist, MissingFileFails) {
    EXPECT_THROW(read_spice(testing::TempDir() + "no_such.spice"), Error);
}

TEST(Netlist, EmptyFileFails) {
    const std::string path = write_netlist("empty.spice", "* nothing here\n");
    EXPECT_NE(read_error(read_spice_file, path).find("no subcircuit"), std::string::npos);
}

TEST(Netlist, MissingCellFails) {
    const std::string path =
        write_netlist("one_cell.spice", inverter("XN0 Y A VSS VSS sg13_lv_nmos " + nmos_sizes));
    EXPECT_NO_THROW(read_spice_cell(path, "test_inv_1"));
    EXPECT_THROW(read_spice_cell(path, "test_inv_2"), Error);
}

TEST(Netlist, MissingParameterNamesFileAndLine) {
    const std::string path = write_netlist(
        "no_ps.spice",
        inverter("XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n ng=1 ad=1e-13 as=1e-13 pd=2e-6 m=1"));
    const std::string message = read_error(read_spice_file, path);
    EXPECT_NE(message.find(path + ":4:"), std::string::npos) << message;
    EXPECT_NE(message.find("lacks parameter ps"), std::string::npos) << message;
}

TEST(Netlist, UnknownDeviceNamesFileAndLine) {
    const std::string path = write_netlist(
        "hv_device.spice", inverter("XN0 Y A VSS VSS sg13_hv_nmos " + nmos_sizes));
    const std::string message = read_error(read_spice_file, path);
    EXPECT_NE(message.find(path + ":4:"), std::string::npos) << message;
    EXPECT_NE(message.find("unknown device"), std::string::npos) << message;
}

TEST(Netlist, BareElementIsUnknownDevice) {
    const std::string path =
        write_netlist("resistor.spice", inverter("R0 Y VSS 1k"));
    const std::string message = read_error(read_spice_file, path);
    EXPECT_NE(message.find(path + ":4:"), std::string::npos) << message;
    EXPECT_NE(message.find("unknown device"), std::string::npos) << message;
}

TEST(Netlist, GarbledParameterNamesFileAndLine) {
    for (const std::string bad : {"w=7x40n", "w=", "w", "=740n", "w=nan", "w=inf", "ng=1.5"}) {
        std::string sizes = nmos_sizes;
        sizes.replace(0, sizes.find(' '), bad);
        const std::string path =
            write_netlist("garbled.spice", inverter("XN0 Y A VSS VSS sg13_lv_nmos " + sizes));
        const std::string message = read_error(read_spice_file, path);
        EXPECT_NE(message.find(path + ":4:"), std::string::npos) << bad << ": " << message;
    }
}

TEST(Netlist, NonPositiveSizeFails) {
    std::string sizes = nmos_sizes;
    sizes.replace(0, sizes.find(' '), "w=-740n");
    const std::string path =
        write_netlist("negative.spice", inverter("XN0 Y A VSS VSS sg13_lv_nmos " + sizes));
    EXPECT_NE(read_error(read_spice_file, path).find(":4:"), std::string::npos);
}

TEST(Netlist, TooFewNetsFails) {
    const std::string path =
        write_netlist("three_nets.spice", inverter("XN0 Y A VSS sg13_lv_nmos " + nmos_sizes));
    EXPECT_NE(read_error(read_spice_file, path).find(path + ":4:"), std::string::npos);
}

TEST(Netlist, FloatingGateNamesFileAndLine) {
    const std::string path = write_netlist(
        "floating.spice", inverter("XN0 Y A_typo VSS VSS sg13_lv_nmos " + nmos_sizes));
    const std::string message = read_error(read_spice_file, path);
    EXPECT_NE(message.find(path + ":4:"), std::string::npos) << message;
    EXPECT_NE(message.find("floating gate"), std::string::npos) << message;
}

TEST(Netlist, GarbledStructureFails) {
    const std::string body = "XN0 Y A VSS VSS sg13_lv_nmos " + nmos_sizes + "\n";
    const std::vector<std::string> garbled = {
        "+ w=1u\n" + inverter(body),
        "garbage before any cell\n" + inverter(body),
        ".subckt test_inv_1 Y A VDD VSS\n" + body,
        ".ends\n",
        body,
        ".subckt\n.ends\n",
        ".subckt test_inv_1 Y A VDD VSS\n.subckt test_inv_2 Y A VDD VSS\n.ends\n.ends\n",
        inverter(body) + inverter(body),
        ".subckt test_inv_1 Y A VDD VSS\n" + body + body + ".ends\n",
    };
    for (size_t index = 0; index < garbled.size(); ++index) {
        const std::string path =
            write_netlist("structure_" + std::to_string(index) + ".spice", garbled[index]);
        const std::string message = read_error(read_spice_file, path);
        EXPECT_NE(message.find(path), std::string::npos) << index << ": " << message;
    }
}

// ------------------------------------------------------------------
// Ports and side levels
// ------------------------------------------------------------------

TEST(NetlistPorts, DirectionsInPortOrder) {
    const Cell mux = read_spice_cell(kit::stdcell_spice(), "sg13g2_mux4_1");
    EXPECT_EQ(cell_inputs(mux), (std::vector<std::string>{"A0", "A1", "A2", "A3", "S0", "S1"}));
    EXPECT_EQ(cell_outputs(mux), std::vector<std::string>{"X"});
    const Cell buffer = read_spice_cell(kit::stdcell_spice(), "sg13g2_ebufn_2");
    EXPECT_EQ(cell_outputs(buffer), std::vector<std::string>{"Z"});
}

TEST(NetlistPorts, PortOnNoTransistorFails) {
    Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_inv_1");
    cell.ports.push_back("N");
    EXPECT_THROW(cell_inputs(cell), Error);
    EXPECT_EQ(cell_outputs(cell), std::vector<std::string>{"Y"});
}

TEST(NetlistPorts, SideLevelsInPinOrder) {
    EXPECT_EQ(assignment_text({{"C", true}, {"A", false}, {"B", true}}), "A=0 B=1 C=1");
    EXPECT_EQ(assignment_text({}), "-");
}

}  // namespace oa
