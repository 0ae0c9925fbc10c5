// ------------------------------------------------------------------
// test_checks_mismatch.cpp  Sample decks, their audit and the kit replay
// ------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <regex>

#include "checks/decks.hpp"
#include "checks/replay.hpp"
#include "checks/sample_deck.hpp"
#include "common/corners.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "deck/deck.hpp"

namespace oa::checks {

namespace {

Corner ci_corner() {
    return find_corner(read_limits(kit::source_dir() / "signoff" / "ci.limits.toml"), "tt_1p20V_25C");
}

ArcPoint inverter_fall() {
    ArcPoint point;
    point.stimulus = {"A", true, "Y", false, {}};
    point.slew = 40e-12;
    point.load = 5e-15;
    return point;
}

struct Fixture {
    Cell cell = read_spice_cell(kit::stdcell_spice(), "sg13g2_inv_1");
    KitMismatch kit = read_kit_mismatch(kit::mos_corners(), "tt");
    Corner corner = ci_corner();
};

// Draws at exactly the given multiple of the kit's sigma on every term,
// alternating in sign so the root mean square is that multiple
DrawTable exact_table(const Fixture& fixture, double ratio, const std::string& transistor = "",
                      MismatchTerm term = MismatchTerm::Delvto, double other = 1.0) {
    DrawTable table = make_draw_table(1, {{"", &fixture.cell}}, fixture.kit, 1);
    for (auto& entry : table.transistors) {
        for (MismatchTerm each : mismatch_terms()) {
            const bool chosen = entry.transistor == transistor && each == term;
            const double sigma = fixture.kit.sigma(entry.geometry, each);
            for (int sample = 1; sample <= kSamples; ++sample) {
                const double sign = sample % 2 == 0 ? 1.0 : -1.0;
                entry.values[sample][static_cast<int>(each)] =
                    KitMismatch::nominal(entry.geometry, each) + sign * (chosen ? ratio : other) * sigma;
            }
        }
    }
    return table;
}

std::vector<std::string> decks_of(const Fixture& fixture, const DrawTable& table, size_t benches = 2) {
    std::vector<ArcPoint> points(benches, inverter_fall());
    std::vector<double> lengths(benches, 1e-9);
    std::vector<std::string> decks;
    for (int sample = 1; sample <= kSamples; ++sample) {
        decks.push_back(sample_deck(fixture.cell, points, fixture.corner, SwitchThresholds{}, lengths, 200,
                                    table, sample));
    }
    return decks;
}

bool mentions(const DeckAudit& audit, const std::string& text) {
    for (const auto& problem : audit.problems) {
        if (problem.find(text) != std::string::npos) return true;
    }
    return false;
}

}  // namespace

// ------------------------------------------------------------------
// Statistics
// ------------------------------------------------------------------

// Wilson-Hilferty by hand for 128 degrees of freedom at 95%:
// 128 (1 - 2/1152 -+ 1.959964 sqrt(2/1152))^3 = 98.5707 and 161.2114, so
// s / sigma lies between sqrt(98.5707 / 128) = 0.87754 and
// sqrt(161.2114 / 128) = 1.12226. The approximation is good to about 1e-4.
TEST(DeckStatistics, SpreadIntervalOfOneTwentyEightSamples) {
    const auto interval = spread_interval(128, 0.95);
    EXPECT_NEAR(interval.first, 0.87754, 1e-4);
    EXPECT_NEAR(interval.second, 1.12226, 1e-4);
    const auto wider = spread_interval(128, 0.999);
    EXPECT_LT(wider.first, interval.first);
    EXPECT_GT(wider.second, interval.second);
}

TEST(DeckStatistics, CorrectedLevel) {
    EXPECT_DOUBLE_EQ(corrected_level(0.99, 1), 0.99);
    EXPECT_NEAR(std::pow(corrected_level(0.99, 104), 104), 0.99, 1e-12);
    EXPECT_THROW(corrected_level(0.99, 0), Error);
    EXPECT_THROW(corrected_level(1.0, 3), Error);
    EXPECT_THROW(spread_interval(1, 0.99), Error);
}

// ------------------------------------------------------------------
// Sample decks
// ------------------------------------------------------------------

TEST(SampleDeck, AltersEveryTransistorOfEveryBench) {
    Fixture fixture;
    const DrawTable table = make_draw_table(5, {{"", &fixture.cell}}, fixture.kit, 1);
    const std::string deck = decks_of(fixture, table).at(6);
    EXPECT_NE(deck.find("* sample 7 of the draw table of seed 5"), std::string::npos);
    EXPECT_NE(deck.find(".lib cornerMOSlv.lib mos_tt\n"), std::string::npos);
    const auto& row = table.find("sg13g2_inv_1", "", "XN0").values[7];
    EXPECT_NE(deck.find("alter @n.xb1.xn0.nsg13_lv_nmos[delvto] = " + spice_number(row[0]) + "\n"),
              std::string::npos);
    EXPECT_NE(deck.find("alter @n.xb0.xp0.nsg13_lv_pmos[l] = "), std::string::npos);
    const std::regex alter("\nalter @");
    EXPECT_EQ(std::distance(std::sregex_iterator(deck.begin(), deck.end(), alter), std::sregex_iterator()),
              2 * 2 * kMismatchTerms);
    EXPECT_LT(deck.rfind("alter @"), deck.find("\ntran "));
    EXPECT_THROW(sample_alters(fixture.cell, 1, table, kSamples + 1), Error);
}

// ------------------------------------------------------------------
// Audit
// ------------------------------------------------------------------

TEST(DeckAudit, CorrectDecksPass) {
    Fixture fixture;
    const DrawTable table = make_draw_table(20261221, {{"", &fixture.cell}}, fixture.kit, 1);
    const DeckAudit audit = audit_sample_decks(fixture.cell, decks_of(fixture, table), fixture.kit, 0.9999);
    EXPECT_TRUE(audit.problems.empty()) << audit.problems.front();
    EXPECT_EQ(audit.terms.size(), 8u);
}

TEST(DeckAudit, SpreadJustInsideAndJustOutside) {
    Fixture fixture;
    const double level = 0.9999;
    const auto interval = spread_interval(kSamples, level);
    for (MismatchTerm term : {MismatchTerm::Delvto, MismatchTerm::Width}) {
        for (double edge : {interval.first, interval.second}) {
            const double inward = edge < 1.0 ? 1.001 : 0.999;
            const double outward = edge < 1.0 ? 0.999 : 1.001;
            const DeckAudit inside = audit_sample_decks(
                fixture.cell, decks_of(fixture, exact_table(fixture, edge * inward, "XP0", term)), fixture.kit, level);
            EXPECT_TRUE(inside.problems.empty()) << inside.problems.front();
            const DeckAudit outside = audit_sample_decks(
                fixture.cell, decks_of(fixture, exact_table(fixture, edge * outward, "XP0", term)), fixture.kit, level);
            ASSERT_EQ(outside.problems.size(), 1u);
            EXPECT_TRUE(mentions(outside, std::string("XP0 ") + term_parameter(term) + ": spread"));
        }
    }
}

TEST(DeckAudit, MissingAlterLineFails) {
    Fixture fixture;
    auto decks = decks_of(fixture, exact_table(fixture, 1.0));
    const std::string line = "alter @n.xb1.xn0.nsg13_lv_nmos[factuo] = ";
    const auto at = decks[40].find(line);
    ASSERT_NE(at, std::string::npos);
    decks[40].erase(at, decks[40].find('\n', at) + 1 - at);
    const DeckAudit audit = audit_sample_decks(fixture.cell, decks, fixture.kit, 0.9999);
    EXPECT_TRUE(mentions(audit, "sample 41: no alter of factuo on n.xb1.xn0.nsg13_lv_nmos"));
}

TEST(DeckAudit, GarbledDeckFails) {
    Fixture fixture;
    const auto clean = decks_of(fixture, exact_table(fixture, 1.0));
    auto garbled = clean;
    garbled[3] = std::regex_replace(garbled[3], std::regex(R"(\[delvto\] = )"), "[delvto] =");
    EXPECT_TRUE(mentions(audit_sample_decks(fixture.cell, garbled, fixture.kit, 0.9999), "garbled alter line"));

    garbled = clean;
    garbled[5] = std::regex_replace(garbled[5], std::regex(R"(\[w\] = \S+)"), "[w] = 1.48e-6x");
    EXPECT_TRUE(mentions(audit_sample_decks(fixture.cell, garbled, fixture.kit, 0.9999), "is not a number"));

    garbled = clean;
    garbled[0] = std::regex_replace(garbled[0], std::regex("mos_tt\n"), "mos_tt_mismatch\n");
    EXPECT_TRUE(mentions(audit_sample_decks(fixture.cell, garbled, fixture.kit, 0.9999), "nominal model section"));

    garbled = clean;
    const auto tran = garbled[9].find("\ntran ");
    garbled[9].insert(garbled[9].find('\n', tran + 1) + 1, "alter @n.xb0.xn0.nsg13_lv_nmos[delvto] = 0\n");
    EXPECT_TRUE(mentions(audit_sample_decks(fixture.cell, garbled, fixture.kit, 0.9999), "after the analysis"));

    garbled = clean;
    garbled.pop_back();
    EXPECT_TRUE(mentions(audit_sample_decks(fixture.cell, garbled, fixture.kit, 0.9999), "127 sample decks"));

    garbled = clean;
    std::swap(garbled[0], garbled[1]);
    EXPECT_TRUE(mentions(audit_sample_decks(fixture.cell, garbled, fixture.kit, 0.9999), "not headed as that sample"));
}

TEST(DeckAudit, TwoValuesOfOneTransistorInOneSampleFail) {
    Fixture fixture;
    auto decks = decks_of(fixture, exact_table(fixture, 1.0));
    decks[2] = std::regex_replace(decks[2], std::regex(R"((alter @n\.xb1\.xp0\.nsg13_lv_pmos\[delvto\] = )\S+)"),
                                  "$010.0123");
    EXPECT_TRUE(mentions(audit_sample_decks(fixture.cell, decks, fixture.kit, 0.9999), "takes two values"));
}

TEST(DeckAudit, FurthestTermInBothOrders) {
    const std::pair<double, double> interval{0.8, 1.25};
    const std::vector<TermAudit> low_first = {{"XN0", MismatchTerm::Delvto, 0.85}, {"XP0", MismatchTerm::Width, 1.1}};
    const std::vector<TermAudit> high_first = {{"XP0", MismatchTerm::Width, 1.1}, {"XN0", MismatchTerm::Delvto, 0.85}};
    EXPECT_EQ(furthest_term(low_first, interval)->transistor, "XN0");
    EXPECT_EQ(furthest_term(high_first, interval)->transistor, "XN0");
    EXPECT_EQ(furthest_term({}, interval), nullptr);
    EXPECT_THROW(furthest_term({{"XN0", MismatchTerm::Delvto, 0.0}}, interval), Error);
}

// ------------------------------------------------------------------
// Kit replay
// ------------------------------------------------------------------

namespace {

// Output of a kit deck of the inverter fall, as ngspice prints it
std::string kit_output(int runs, double delay) {
    std::string text;
    for (int run = 0; run < runs; ++run) {
        text += "b0_delay            =  " + spice_number(delay + run * 1e-12) + " targ= 1e-09 trig= 1e-09\n";
        text += "b0_transition       =  3e-11 targ= 1e-09 trig= 1e-09\n";
        text += "b0_last             =  1.1e-09\nb0_before           =  1.2\nb0_after            =  0.001\n";
        text += "kit run " + std::to_string(run) + "\n";
        for (const char* name : {"xp0.nsg13_lv_pmos", "xn0.nsg13_lv_nmos"}) {
            text += std::string("@n.xb0.") + name + "[delvto] = " + spice_number(0.001 * (run + 1)) + "\n";
            text += std::string("@n.xb0.") + name + "[factuo] = 1.01\n";
            text += std::string("@n.xb0.") + name + "[w] = 1e-06\n";
            text += std::string("@n.xb0.") + name + "[l] = 1.3e-07\n";
        }
    }
    return text;
}

}  // namespace

TEST(KitReplay, ReadsEveryRunInOrder) {
    Fixture fixture;
    const auto runs = read_kit_runs(kit_output(3, 20e-12), "kit", fixture.cell, inverter_fall(), fixture.corner, 3);
    ASSERT_EQ(runs.size(), 3u);
    EXPECT_DOUBLE_EQ(runs[2].timing.delay, 22e-12);
    const size_t nmos = fixture.cell.transistors[0].name == "XN0" ? 0 : 1;
    EXPECT_DOUBLE_EQ(runs[1].draws[nmos][0], 0.002);
    EXPECT_DOUBLE_EQ(runs[1].draws[nmos][1], 1.01);
}

TEST(KitReplay, MissingOrFailedOutputFails) {
    Fixture fixture;
    const ArcPoint point = inverter_fall();
    EXPECT_THROW(read_kit_runs(kit_output(3, 20e-12), "kit", fixture.cell, point, fixture.corner, 4), Error);

    std::string output = kit_output(2, 20e-12);
    output.erase(output.find("@n.xb0.xn0.nsg13_lv_nmos[w]"), std::string("@n.xb0.xn0.nsg13_lv_nmos[w] = 1e-06\n").size());
    EXPECT_THROW(read_kit_runs(output, "kit", fixture.cell, point, fixture.corner, 2), Error);

    output = kit_output(2, 20e-12);
    output = std::regex_replace(output, std::regex("b0_last             =  1.1e-09"),
                                "meas b0_last failed!", std::regex_constants::format_first_only);
    EXPECT_THROW(read_kit_runs(output, "kit", fixture.cell, point, fixture.corner, 2), Error);
}

TEST(KitReplay, DelvtoAloneKeepsTheOtherTermsNominal) {
    Fixture fixture;
    std::vector<KitRun> runs =
        read_kit_runs(kit_output(kSamples, 20e-12), "kit", fixture.cell, inverter_fall(), fixture.corner, kSamples);
    const DrawTable all = kit_draw_table(fixture.cell, runs, 3, false);
    const DrawTable alone = kit_draw_table(fixture.cell, runs, 3, true);
    const auto& entry = alone.find("sg13g2_inv_1", "", "XN0");
    EXPECT_DOUBLE_EQ(entry.values[5][0], 0.005);
    EXPECT_DOUBLE_EQ(entry.values[5][1], 1.0);
    EXPECT_DOUBLE_EQ(entry.values[5][2], entry.geometry.w);
    EXPECT_DOUBLE_EQ(all.find("sg13g2_inv_1", "", "XN0").values[5][2], 1e-6);
    runs.pop_back();
    EXPECT_THROW(kit_draw_table(fixture.cell, runs, 3, false), Error);
}

TEST(KitReplay, ErrorJustPastEachLimit) {
    EXPECT_LT(replay_error(104.9e-12, 100e-12), 1.0);
    EXPECT_GT(replay_error(105.1e-12, 100e-12), 1.0);
    EXPECT_GT(replay_error(94.9e-12, 100e-12), 1.0);
    EXPECT_LT(replay_error(11.9e-12, 10e-12), 1.0);
    EXPECT_GT(replay_error(12.1e-12, 10e-12), 1.0);
    EXPECT_THROW(replay_error(std::nan(""), 1e-12), Error);
}

TEST(KitReplay, WorstSampleInBothOrders) {
    EXPECT_EQ(worst_sample({100e-12, 100e-12}, {103e-12, 101e-12}), 0u);
    EXPECT_EQ(worst_sample({100e-12, 100e-12}, {101e-12, 103e-12}), 1u);
    EXPECT_EQ(worst_sample({100e-12, 100e-12}, {98e-12, 98e-12}), 0u);
    EXPECT_THROW(worst_sample({1e-12}, {}), Error);
}

TEST(KitReplay, KitDeckUsesTheMismatchSection) {
    Fixture fixture;
    const std::string deck =
        kit_draws_deck(fixture.cell, inverter_fall(), fixture.corner, SwitchThresholds{}, 1e-9, 200, 42, 16);
    EXPECT_NE(deck.find(".lib cornerMOSlv.lib mos_tt_mismatch\n"), std::string::npos);
    EXPECT_EQ(deck.find(".lib cornerMOSlv.lib mos_tt\n"), std::string::npos);
    EXPECT_NE(deck.find("setseed 42\n"), std::string::npos);
    EXPECT_NE(deck.find("while run < 16\n"), std::string::npos);
    EXPECT_NE(deck.find("  print @n.xb0.xn0.nsg13_lv_nmos[factuo]\n"), std::string::npos);
    Corner unknown = fixture.corner;
    unknown.process = "nokit";
    EXPECT_THROW(kit_draws_deck(fixture.cell, inverter_fall(), unknown, SwitchThresholds{}, 1e-9, 200, 42, 16),
                 Error);
    EXPECT_THROW(kit_draws_deck(fixture.cell, inverter_fall(), fixture.corner, SwitchThresholds{}, 1e-9, 200, 42, 0),
                 Error);
}

}  // namespace oa::checks
