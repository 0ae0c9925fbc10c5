// ------------------------------------------------------------------
// test_checks_read.cpp  Liberty tables read back for checks
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include "checks/liberty_read.hpp"
#include "common/error.hpp"
#include "test_checks_liberty.hpp"

namespace oa::checks {

namespace made_up = testing_liberty;

TEST(LibertyRead, MadeUpLibraryInSiUnits) {
    LibertyData data = read_liberty_text(made_up::path_library(), "made_up.lib");
    EXPECT_DOUBLE_EQ(data.nom_voltage, 1.2);
    EXPECT_DOUBLE_EQ(data.time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(data.load_unit, 1e-12);
    EXPECT_DOUBLE_EQ(data.thresholds.lower_rise, 0.2);
    EXPECT_DOUBLE_EQ(data.thresholds.output_fall, 0.5);

    const ReadCell& nor = data.cell("sg13g2_nor3_2");
    EXPECT_EQ(nor.inputs(), (std::vector<std::string>{"A", "B", "C"}));
    const ReadPin& output = nor.pin("Y");
    EXPECT_EQ(output.function, "!(A|B|C)");
    ASSERT_EQ(output.timing.size(), 3u);
    EXPECT_EQ(output.timing[1].related_pin, "B");
    EXPECT_EQ(output.timing[1].timing_sense, "negative_unate");
    EXPECT_NEAR(nor.pin("A").capacitance, 4e-15, 1e-27);

    const ReadTable& fall = output.timing[0].tables.at("cell_fall");
    ASSERT_EQ(fall.slew.size(), 4u);
    EXPECT_NEAR(fall.slew[1], 0.1e-9, 1e-21);
    EXPECT_NEAR(fall.load[3], 0.2e-12, 1e-24);
    const auto& plane = made_up::nor_planes().cell_fall;
    EXPECT_NEAR(fall.values[2][1], (plane.intercept + plane.per_slew * 0.4 + plane.per_load * 0.01) * 1e-9, 1e-20);
}

TEST(LibertyRead, LoadFirstTemplateIsTransposed) {
    std::string text = made_up::path_library();
    std::string from = "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;";
    std::string to = "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;";
    text.replace(text.find(from), from.size(), to);
    LibertyData data = read_liberty_text(text, "transposed.lib");
    const ReadTable& table = data.cell("sg13g2_buf_8").pin("X").timing[0].tables.at("cell_rise");
    // index_1 now holds loads, so the first axis read back is the load
    EXPECT_NEAR(table.load[1], 0.1e-12, 1e-24);
    EXPECT_NEAR(table.slew[1], 0.01e-9, 1e-21);
    const auto& plane = made_up::buffer_planes().cell_rise;
    EXPECT_NEAR(table.values[2][1], (plane.intercept + plane.per_slew * 0.1 + plane.per_load * 0.05) * 1e-9, 1e-20);
}

TEST(LibertyRead, MissingFileFails) {
    EXPECT_THROW(read_liberty("tests/cases/no_such_file.lib"), Error);
}

namespace {

void expect_garbled(const std::string& from, const std::string& to, const std::string& message) {
    std::string text = made_up::path_library();
    size_t at = text.find(from);
    ASSERT_NE(at, std::string::npos) << from;
    text.replace(at, from.size(), to);
    try {
        read_liberty_text(text, "garbled.lib");
        ADD_FAILURE() << "garbled Liberty was read: " << message;
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("garbled.lib"), std::string::npos) << error.what();
    }
}

}  // namespace

TEST(LibertyRead, GarbledInputsFail) {
    expect_garbled("  cell (sg13g2_buf_8) {\n", "  cell (sg13g2_buf_8) \n", "missing brace");
    expect_garbled("\"0.01, 0.1, 0.4, 1\"", "\"0.01, 0.1x, 0.4, 1\"", "bad number");
    expect_garbled("\"0.01, 0.1, 0.4, 1\"", "\"0.01, 0.4, 0.1, 1\"", "index not increasing");
    expect_garbled("time_unit : \"1ns\";", "", "no time unit");
    expect_garbled("time_unit : \"1ns\";", "time_unit : \"1furlong\";", "unknown unit");
    expect_garbled("cell_rise (delay_template_4x4)", "cell_rise (delay_template_9x9)", "unknown template");
    expect_garbled("nom_voltage : 1.2;", "nom_voltage : ;", "empty value");
    expect_garbled("tests */", "tests", "unclosed comment");
}

TEST(LibertyRead, RaggedRowFails) {
    std::string text = made_up::path_library();
    size_t values = text.find("values ( \\\n");
    size_t row_end = text.find("\", \\\n", values);
    text.insert(row_end, ", 9");
    EXPECT_THROW(read_liberty_text(text, "ragged.lib"), Error);
}

TEST(LibertyRead, MissingRowFails) {
    std::string text = made_up::path_library();
    size_t values = text.find("values ( \\\n") + std::string("values ( \\\n").size();
    size_t row_end = text.find("\\\n", values) + 2;
    text.erase(values, row_end - values);
    EXPECT_THROW(read_liberty_text(text, "short.lib"), Error);
}

}  // namespace oa::checks
