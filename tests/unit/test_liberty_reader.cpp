// ------------------------------------------------------------------
// test_liberty_reader.cpp  Table read-back from library text
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>

#include "common/error.hpp"
#include "liberty/reader.hpp"

namespace oa {

namespace {

// Line numbers below depend on this layout
const std::string small_library = R"(library (small) {
  lu_table_template (t2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02, 0.04");
  }
  cell (one) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        cell_fall (t2x3) {
          index_2 ("0.015, 0.03");
          values ("1, 2", "3, 4");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "B";
        rise_transition (t2x3) {
          values ("7, 8, 9", "10, 11, 12");
        }
      }
    }
  }
}
)";

std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
    std::size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    std::string result = text;
    return at == std::string::npos ? result : result.replace(at, from.size(), to);
}

void expect_error_at(const std::string& text, int line, const std::string& fragment) {
    try {
        parse_library_tables(text, "small.lib");
        ADD_FAILURE() << "no error for " << fragment;
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_EQ(message.rfind("small.lib:" + std::to_string(line) + ":", 0), 0u) << message;
        EXPECT_NE(message.find(fragment), std::string::npos) << message;
    }
}

}  // namespace

TEST(LibertyReader, IndexFromTemplateOrTable) {
    LibraryTables tables = parse_library_tables(small_library, "small.lib");
    EXPECT_EQ(tables.library, "small");
    ASSERT_EQ(tables.tables.size(), 3u);

    const TimingTable& rise = tables.table({"one", "Y", "A", "combinational", "", "cell_rise"});
    EXPECT_EQ(rise.index_1, (std::vector<double>{0.1, 0.2}));
    EXPECT_EQ(rise.index_2, (std::vector<double>{0.01, 0.02, 0.04}));
    EXPECT_EQ(rise.values[1][2], 6.0);

    const TimingTable& fall = tables.table({"one", "Y", "A", "combinational", "", "cell_fall"});
    EXPECT_EQ(fall.index_2, (std::vector<double>{0.015, 0.03}));
    EXPECT_EQ(fall.values[1][0], 3.0);

    const TimingTable& when = tables.table({"one", "Y", "A", "combinational", "B", "rise_transition"});
    EXPECT_EQ(when.values[0][1], 8.0);
    EXPECT_DOUBLE_EQ(tables.pin_capacitance("one", "A"), 0.002);
}

TEST(LibertyReader, UnknownTemplateNamesLine) {
    expect_error_at(replaced(small_library, "cell_rise (t2x3)", "cell_rise (t7x7)"), 16, "t7x7");
}

TEST(LibertyReader, RowCountMismatchNamesLine) {
    expect_error_at(replaced(small_library, "values (\"1, 2, 3\", \"4, 5, 6\")", "values (\"1, 2, 3\")"), 16,
                    "rows");
}

TEST(LibertyReader, ColumnCountMismatchNamesLine) {
    expect_error_at(replaced(small_library, "values (\"1, 2\", \"3, 4\")", "values (\"1, 2\", \"3, 4, 5\")"), 19,
                    "values");
}

TEST(LibertyReader, GarbledValueNamesLine) {
    expect_error_at(replaced(small_library, "\"7, 8, 9\"", "\"7, 8x, 9\""), 29, "not a number");
}

TEST(LibertyReader, RepeatedTableFails) {
    std::string text = replaced(small_library, "when : \"B\";", "");
    expect_error_at(replaced(text, "rise_transition (t2x3)", "cell_rise (t2x3)"), 28, "repeated");
}

TEST(LibertyReader, TimingWithoutRelatedPinFails) {
    expect_error_at(replaced(small_library, "        related_pin : \"A\";\n        timing_sense", "        timing_sense"),
                    13, "related_pin");
}

TEST(LibertyReader, TemplateWithoutIndexNeedsTableIndex) {
    std::string text = replaced(small_library, "    index_1 (\"0.1, 0.2\");\n", "");
    expect_error_at(text, 15, "no index");
}

TEST(LibertyReader, NoTablesFails) {
    EXPECT_THROW(parse_library_tables("library (empty) {\n  cell (x) {\n  }\n}\n", "empty.lib"), Error);
}

TEST(LibertyReader, MissingFileFails) {
    EXPECT_THROW(read_library_tables("tests/no_such_library.lib"), Error);
}

TEST(LibertyReader, MissingKeyNamesTable) {
    LibraryTables tables = parse_library_tables(small_library, "small.lib");
    try {
        tables.table({"one", "Y", "A", "combinational", "", "fall_transition"});
        ADD_FAILURE();
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("fall_transition"), std::string::npos);
    }
    EXPECT_THROW(tables.pin_capacitance("one", "Y"), Error);
}

}  // namespace oa
