// Noise bench rules: sample files, bounds, pending rows, judging and reports
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include <gtest/gtest.h>

#include "bench/noise.h"
#include "bench/pending.h"
#include "char/library.h"
#include "common/error.h"
#include "model/driver.h"
#include "support.h"

using namespace imtide;
using namespace imtide::bench;
using namespace imtide::deck;
using namespace imtide::model;
namespace fs = std::filesystem;

namespace {

const std::string root = IMTIDE_ROOT;
const std::string noise_cases = root + "/tests/cases/noise/";

fs::path scratch(const std::string& name) {
    const fs::path folder = fs::temp_directory_path() / fmt::format("imtide_rules_{}_{}", name, getpid());
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

// A judged point whose layer is the first word of its place
JudgedPoint point(const std::string& where, double peak_mv, double time_ratio) {
    return {where, true, {peak_mv * 1e-3, time_ratio}, where.substr(0, where.find(' '))};
}

JudgedCase arc(const std::string& cell, const std::string& edge, std::vector<JudgedPoint> points) {
    return {cell, cell, edge, std::move(points), ""};
}

const CaseVerdict& verdict_of(const NoiseVerdict& verdict, const std::string& name) {
    for (const CaseVerdict& item : verdict.cases)
        if (item.name == name) return item;
    throw Error("no case " + name);
}

NoiseSample sample_of(const std::string& name) { return read_noise_sample("tests/cases/noise/" + name, root); }

size_t point_count(const NoiseSample& sample) {
    size_t count = 0;
    for (const NoiseLine& line : sample.lines)
        count += line.lengths.size() * ((line.drivers ? sample.drivers.size() : 0) + (line.pairs ? sample.pairs.size() : 0));
    return 2 * count;
}

}  // namespace

TEST(PassRule, JustPastEachBound) {
    struct Case {
        double model_peak, spice_peak, model_time, spice_time;
        bool peak_met, time_met;
        const char* what;
    };
    const Case cases[] = {
        {0.015, 0.0, 100e-12, 100e-12, true, true, "peak exactly 15 mV high"},
        {0.2149999, 0.200, 100e-12, 100e-12, true, true, "peak just inside 15 mV high"},
        {0.2150001, 0.200, 100e-12, 100e-12, false, true, "peak just past 15 mV high"},
        {0.1849999, 0.200, 100e-12, 100e-12, false, true, "peak just past 15 mV low"},
        {0.1850001, 0.200, 100e-12, 100e-12, true, true, "peak just inside 15 mV low"},
        {0.200, 0.200, 104.999e-12, 100e-12, true, true, "time just inside 5 % late"},
        {0.200, 0.200, 105.001e-12, 100e-12, true, false, "time just past 5 % late"},
        {0.200, 0.200, 94.999e-12, 100e-12, true, false, "time just past 5 % early"},
        {0.200, 0.200, 95.001e-12, 100e-12, true, true, "time just inside 5 % early"},
        {0.200, 0.200, 21.999e-12, 20e-12, true, true, "time just inside the 2 ps floor late"},
        {0.200, 0.200, 22.001e-12, 20e-12, true, false, "time just past the 2 ps floor late"},
        {0.200, 0.200, 17.999e-12, 20e-12, true, false, "time just past the 2 ps floor early"},
    };
    for (const Case& item : cases) {
        const PointError error = point_error(item.model_peak, item.model_time, item.spice_peak, item.spice_time);
        std::cout << fmt::format("  {}: peak error {:+.4f} mV, time ratio {:+.5f}\n", item.what, error.peak * 1e3, error.time_ratio);
        EXPECT_EQ(error.peak_met(), item.peak_met) << item.what;
        EXPECT_EQ(error.time_met(), item.time_met) << item.what;
    }
}


// Read the CI sample: five drivers, four ordered pairs and 198 points a corner
TEST(NoiseSample, ReadsTheCiSample) {
    const NoiseSample sample = read_noise_sample("tests/cases/noise_sample.toml", root);
    ASSERT_EQ(sample.drivers.size(), 5u);
    ASSERT_EQ(sample.pairs.size(), 4u);
    EXPECT_EQ(sample.pairs[1].first, "INVx1_ASAP7_75t_R");
    EXPECT_EQ(sample.pairs[1].second, "BUFx4_ASAP7_75t_R");
    EXPECT_EQ(sample.receiver_kind, "INVx1");
    EXPECT_DOUBLE_EQ(sample.input_slew, 20e-12);
    EXPECT_EQ(sample.stack, root + "/tests/cases/stacks/asap7_kit.toml");
    ASSERT_EQ(sample.lines.size(), 4u);
    EXPECT_EQ(sample.lines[0].layer, "M2");
    ASSERT_EQ(sample.lines[0].lengths.size(), 2u);
    EXPECT_DOUBLE_EQ(sample.lines[0].lengths[1], 1000e-6);
    EXPECT_EQ(sample.lines[3].layer, "M9");
    EXPECT_DOUBLE_EQ(sample.lines[3].lengths[2], 2400e-6);
    for (const NoiseLine& line : sample.lines) EXPECT_TRUE(line.drivers && line.pairs) << line.layer;
    std::cout << fmt::format("  {} drivers, {} pairs, {} lines, {} points a corner\n", sample.drivers.size(), sample.pairs.size(),
                             sample.lines.size(), point_count(sample));
    EXPECT_EQ(point_count(sample), 198u);
}

// Read the whole-library sample: 21 drivers on eight layers, 126 pairs on four
TEST(NoiseSample, ReadsTheFullSample) {
    const NoiseSample sample = read_noise_sample("tests/cases/noise_full.toml", root);
    EXPECT_EQ(sample.drivers.size(), 21u);
    EXPECT_EQ(sample.pairs.size(), 126u);
    int driver_lines = 0, pair_lines = 0;
    for (const NoiseLine& line : sample.lines) {
        driver_lines += line.drivers;
        pair_lines += line.pairs;
    }
    EXPECT_EQ(driver_lines, 8);
    EXPECT_EQ(pair_lines, 4);
    std::cout << fmt::format("  {} points a corner\n", point_count(sample));
    EXPECT_EQ(point_count(sample), 4788u);
}

// A line may serve one kind of case, and a pair need not name a driver of the sample
TEST(NoiseSample, LinesOfOneKind) {
    const NoiseSample sample = sample_of("sample_line_kinds.toml");
    EXPECT_TRUE(sample.drivers.empty());
    ASSERT_EQ(sample.pairs.size(), 1u);
    EXPECT_DOUBLE_EQ(sample.input_slew, 10e-12);
    ASSERT_EQ(sample.lines.size(), 4u);
    EXPECT_TRUE(sample.lines[0].drivers && sample.lines[0].pairs);
    EXPECT_TRUE(!sample.lines[1].drivers && sample.lines[1].pairs);
    EXPECT_TRUE(sample.lines[2].drivers && !sample.lines[2].pairs);
    EXPECT_EQ(sample.lines[3].layer, "M2");
    EXPECT_TRUE(sample.lines[3].drivers && !sample.lines[3].pairs);
    EXPECT_EQ(point_count(sample), 6u);
}

// The bounds are the specification's and no sample can set them
TEST(NoiseSample, BoundsAreRefused) {
    for (const char* name : {"sample_bounds_time_wide.toml", "sample_bounds_time_fraction.toml", "sample_bounds_peak.toml",
                             "sample_bounds_floor.toml", "sample_bounds_restated.toml"})
        EXPECT_ERROR_NAMING(sample_of(name), name, "[bounds]", "15 mV", "5 %", "2 ps");
    EXPECT_EQ(NoiseBounds::peak, 15e-3);
    EXPECT_EQ(NoiseBounds::time_fraction, 0.05);
    EXPECT_EQ(NoiseBounds::time_floor, 2e-12);
}

// Nothing is fitted, so the settings of a fit are refused by name
TEST(NoiseSample, FitSettingsAreRefused) {
    EXPECT_ERROR_NAMING(sample_of("sample_training.toml"), "sample_training.toml", "training_um", "every length is judged");
    EXPECT_ERROR_NAMING(sample_of("sample_pade.toml"), "sample_pade.toml", "pade", "delayed Pade form alone");
    EXPECT_ERROR_NAMING(sample_of("sample_time_scale.toml"), "sample_time_scale.toml", "time_scale");
    EXPECT_ERROR_NAMING(sample_of("sample_lengths_file.toml"), "sample_lengths_file.toml", "lengths", "[[lines]]");
}

// A layer or a length listed twice, and a length that is not positive
TEST(NoiseSample, RepeatsAreRefused) {
    EXPECT_ERROR_NAMING(sample_of("sample_layer_twice.toml"), "sample_layer_twice.toml", "lines", "layer M4 is listed twice");
    EXPECT_ERROR_NAMING(sample_of("sample_layer_twice_pairs.toml"), "sample_layer_twice_pairs.toml", "layer M4 is listed twice");
    EXPECT_ERROR_NAMING(sample_of("sample_length_twice.toml"), "sample_length_twice.toml", "lengths_um of M7", "1000 um twice");
    EXPECT_ERROR_NAMING(sample_of("sample_zero_length.toml"), "sample_zero_length.toml", "lengths_um of M4", "positive length");
    EXPECT_ERROR_NAMING(sample_of("sample_driver_twice.toml"), "sample_driver_twice.toml", "drivers", "INVx1_ASAP7_75t_R twice");
    EXPECT_ERROR_NAMING(sample_of("sample_pair_twice.toml"), "sample_pair_twice.toml", "pairs",
                        "[BUFx4_ASAP7_75t_R, INVx1_ASAP7_75t_R] is listed twice");
}

// A pair of one cell with itself, a pair across flavours and a sample with no case
TEST(NoiseSample, BadPairsAreRefused) {
    EXPECT_ERROR_NAMING(sample_of("sample_self_pair.toml"), "sample_self_pair.toml", "pairs", "BUFx4_ASAP7_75t_R",
                        "a cell against itself");
    EXPECT_ERROR_NAMING(sample_of("sample_mixed_flavour.toml"), "sample_mixed_flavour.toml", "pairs", "mixes the flavours R and L");
    EXPECT_ERROR_NAMING(sample_of("sample_no_cases.toml"), "sample_no_cases.toml", "drivers and pairs are both empty");
}

// Unknown keys, a bad kind of line, a slew that is not positive, a missing or garbled file
TEST(NoiseSample, BadFilesAreRefused) {
    EXPECT_ERROR_NAMING(sample_of("sample_unknown_key.toml"), "sample_unknown_key.toml", "unknown key input_slews_ps");
    EXPECT_ERROR_NAMING(sample_of("sample_line_unknown_key.toml"), "sample_line_unknown_key.toml", "unknown key length_um in lines");
    EXPECT_ERROR_NAMING(sample_of("sample_line_cases.toml"), "sample_line_cases.toml", "cases of M4 is 'arcs'");
    EXPECT_ERROR_NAMING(sample_of("sample_no_lines.toml"), "sample_no_lines.toml", "lines must be");
    EXPECT_ERROR_NAMING(sample_of("sample_pairs_without_lines.toml"), "sample_pairs_without_lines.toml", "no line serves the pairs");
    EXPECT_ERROR_NAMING(sample_of("sample_drivers_without_lines.toml"), "sample_drivers_without_lines.toml",
                        "no line serves the drivers");
    EXPECT_ERROR_NAMING(sample_of("sample_zero_slew.toml"), "sample_zero_slew.toml", "input_slew_ps", "positive");
    EXPECT_ERROR_NAMING(sample_of("sample_negative_slew.toml"), "sample_negative_slew.toml", "input_slew_ps", "positive");
    EXPECT_ERROR_NAMING(sample_of("sample_garbled.toml"), "sample_garbled.toml", "line ");
    EXPECT_ERROR_NAMING(sample_of("no_such_sample.toml"), "no_such_sample.toml", "not found");
}

// The stack's layer classes, and a layer outside them as its own class
TEST(NoiseSample, LayerClasses) {
    EXPECT_EQ(layer_class("M2"), "M2 and M3");
    EXPECT_EQ(layer_class("M3"), "M2 and M3");
    EXPECT_EQ(layer_class("M5"), "M4 and M5");
    EXPECT_EQ(layer_class("M6"), "M6 and M7");
    EXPECT_EQ(layer_class("M9"), "M8 and M9");
    EXPECT_EQ(layer_class("M1"), "M1");
}

// Rows, their parts and their reasons
TEST(Pending, ReadsRows) {
    const std::vector<PendingRow> rows = read_pending(noise_cases + "pending_rows");
    ASSERT_EQ(rows.size(), 7u);
    EXPECT_EQ(rows[1].name, "drivers");
    EXPECT_EQ(rows[1].check, "noise_time");
    EXPECT_EQ(rows[1].item, "INVx1_ASAP7_75t_R/ss/fall");
    EXPECT_EQ(rows[1].line, 3);
    EXPECT_EQ(rows[4].item, "20261220:INVx1_ASAP7_75t_R/ff/rise");
    EXPECT_EQ(rows[5].item, "20261221:INVx1_ASAP7_75t_R/ff/rise");
    EXPECT_EQ(rows[6].key, "sow:release2:sdf");
    EXPECT_EQ(rows[6].reason, "not built yet");

    const std::map<std::string, NoiseExcuse> excuses = noise_excuses(rows);
    ASSERT_EQ(excuses.size(), 3u);
    EXPECT_DOUBLE_EQ(excuses.at("drivers:noise_time:INVx1_ASAP7_75t_R/ss/fall").limit, 2.31);
    EXPECT_DOUBLE_EQ(excuses.at("drivers:noise_peak:BUFx4_ASAP7_75t_R/ff/rise").limit, 16.5);
    EXPECT_DOUBLE_EQ(excuses.at("pairs:noise_peak:BUFx4_ASAP7_75t_R+INVx1_ASAP7_75t_R/tt/rise").limit, 35.3);
    EXPECT_EQ(noise_excuse_key(NoiseCheck::time, "INVx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "ss", "fall"),
              "drivers:noise_time:INVx1_ASAP7_75t_R/ss/fall");
    EXPECT_EQ(noise_excuse_key(NoiseCheck::peak, "BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "tt", "rise"),
              "pairs:noise_peak:BUFx4_ASAP7_75t_R+INVx1_ASAP7_75t_R/tt/rise");
}

// Refuse a missing list, a garbled row and a noise row without its check or figure
TEST(Pending, RefusesBadRows) {
    EXPECT_ERROR_NAMING(read_pending(noise_cases + "no_such_list"), "no_such_list", "not found");
    EXPECT_ERROR_NAMING(read_pending(noise_cases + "pending_no_reason"), "line 2", "no reason");
    EXPECT_ERROR_NAMING(read_pending(noise_cases + "pending_no_check"), "line 2", "NAME:CHECK");
    EXPECT_ERROR_NAMING(noise_excuses(read_pending(noise_cases + "pending_old_check")), "line 2", "noise_peak nor noise_time");
    EXPECT_ERROR_NAMING(noise_excuses(read_pending(noise_cases + "pending_no_figure")), "line 2", "up to X times its bound");
    EXPECT_ERROR_NAMING(noise_excuses(read_pending(noise_cases + "pending_wrong_unit")), "line 2", "up to X mV");
    EXPECT_ERROR_NAMING(noise_excuses(read_pending(noise_cases + "pending_pair_under_drivers")), "line 2", "pair under drivers");
    EXPECT_ERROR_NAMING(noise_excuses(read_pending(noise_cases + "pending_twice")), "line 3", "twice");
    EXPECT_ERROR_NAMING(read_pending(noise_cases + "pending_twice_draw"), "line 3", "listed twice (first at line 2)");
    EXPECT_ERROR_NAMING(read_pending(noise_cases + "pending_twice_project"), "line 4", "listed twice (first at line 2)");
    EXPECT_ERROR_NAMING(read_pending(noise_cases + "pending_draw_no_seed"), "line 2", "draw:CHECK:SEED:ITEM");
    EXPECT_ERROR_NAMING(noise_excuses(read_pending(noise_cases + "pending_pattern")), "line 2", "one arc");
}

// No row under a configuration's name may excuse an accuracy gate
TEST(Pending, AccuracyRowsUnderTheConfigurations) {
    const std::vector<std::string> configurations{"imtide", "imtide_full"};
    const std::vector<std::string> found = accuracy_rows(read_pending(noise_cases + "pending_accuracy"), configurations);
    for (const std::string& message : found) std::cout << "  refused: " << message << "\n";
    ASSERT_EQ(found.size(), 8u);
    for (int line = 2; line <= 9; ++line)
        EXPECT_NE(found[line - 2].find(fmt::format("line {}:", line)), std::string::npos) << found[line - 2];

    // Accept the project's own list
    const std::vector<std::string> own = accuracy_rows(read_pending(root + "/signoff/pending"), configurations);
    for (const std::string& message : own) std::cout << "  signoff/pending: " << message << "\n";
    EXPECT_TRUE(own.empty());
}

// A row excuses only its own check and holds it to its figure
TEST(Judge, ListedArcIsJudgedOnItsOtherCheck) {
    std::map<std::string, NoiseExcuse> excuses;
    excuses["drivers:noise_time:INVx1_ASAP7_75t_R/ss/fall"] = {"drivers:noise_time:INVx1_ASAP7_75t_R/ss/fall", 2.31, 3};

    // Raise the listed arc's peak error from 8.5 mV to 40 mV
    const std::vector<JudgedCase> cases{
        arc("INVx1_ASAP7_75t_R", "fall", {point("M7 250 um", 40.0, 2.31), point("M4 600 um", 3.0, 0.5)}),
        arc("INVx1_ASAP7_75t_R", "rise", {point("M7 250 um", 14.2, 0.4)}),
    };
    const NoiseVerdict verdict = judge_noise(cases, excuses, "ss");
    std::cout << fmt::format("  worst peak {:.2f} mV at {}, worst time {:.2f} at {}\n", verdict.peak_error.value,
                             verdict.peak_error.where, verdict.time_ratio.value, verdict.time_ratio.where);
    EXPECT_DOUBLE_EQ(verdict.peak_error.value, 40.0);
    EXPECT_EQ(verdict.peak_error.where, "INVx1_ASAP7_75t_R/fall M7 250 um");
    EXPECT_DOUBLE_EQ(verdict.time_ratio.value, 0.4);
    EXPECT_EQ(verdict.arcs_judged, 1);
    EXPECT_EQ(verdict.grown, 0);
    EXPECT_EQ(verdict.stale, 0);
    EXPECT_TRUE(verdict_of(verdict, "INVx1_ASAP7_75t_R/fall").time.limit.has_value());
}

// Count a listed error that grows past its row, and a listed check that is met
TEST(Judge, GrownAndStaleRows) {
    std::map<std::string, NoiseExcuse> excuses;
    for (const auto& [key, limit] : std::map<std::string, double>{{"drivers:noise_time:A/tt/rise", 2.31},
                                                                  {"drivers:noise_time:B/tt/rise", 2.31},
                                                                  {"pairs:noise_peak:A+B/tt/rise", 35.3}})
        excuses[key] = {key, limit, 1};
    const std::vector<JudgedCase> cases{
        arc("A", "rise", {point("M4 2000 um", 5.0, 2.3101)}),
        arc("B", "rise", {point("M4 2000 um", 5.0, 0.99)}),
        {"A", "B", "rise", {point("M7 600 um", 35.31, 0.5)}, ""},
    };
    const NoiseVerdict verdict = judge_noise(cases, excuses, "tt");
    EXPECT_EQ(verdict.grown, 2);
    EXPECT_EQ(verdict.stale, 1);
    EXPECT_TRUE(verdict_of(verdict, "A/rise").time.grown);
    EXPECT_TRUE(verdict_of(verdict, "B/rise").time.stale);
    EXPECT_TRUE(verdict_of(verdict, "A+B/rise").peak.grown);
    EXPECT_EQ(verdict.arcs_judged, 0);

    // An error exactly on its row's figure has not grown
    const NoiseVerdict level = judge_noise({arc("A", "rise", {point("M4 2000 um", 5.0, 2.31)})}, excuses, "tt");
    EXPECT_EQ(level.grown, 0);
}

// An unlisted pair counts in the worst figures like an arc
TEST(Judge, UnlistedPairCounts) {
    const std::vector<JudgedCase> cases{arc("A", "fall", {point("M4 150 um", 3.0, 0.2)}),
                                        {"A", "B", "fall", {point("M7 600 um", -27.6, -2.89)}, ""}};
    const NoiseVerdict verdict = judge_noise(cases, {}, "tt");
    EXPECT_DOUBLE_EQ(verdict.peak_error.value, 27.6);
    EXPECT_DOUBLE_EQ(verdict.time_ratio.value, 2.89);
    EXPECT_EQ(verdict.peak_error.where, "A+B/fall M7 600 um");
    EXPECT_FALSE(verdict_of(verdict, "A+B/fall").met());
    EXPECT_TRUE(verdict_of(verdict, "A/fall").met());
}

// Pick the worst of unequal cases in both orders
TEST(Judge, WorstInBothOrders) {
    const JudgedCase first = arc("A", "rise", {point("M4 150 um", 10.0, 0.7)});
    const JudgedCase second = arc("B", "rise", {point("M4 150 um", -12.0, -0.3)});
    for (const auto& order : {std::vector<JudgedCase>{first, second}, std::vector<JudgedCase>{second, first}}) {
        const NoiseVerdict verdict = judge_noise(order, {}, "tt");
        EXPECT_DOUBLE_EQ(verdict.peak_error.value, 12.0);
        EXPECT_EQ(verdict.peak_error.where, "B/rise M4 150 um");
        EXPECT_DOUBLE_EQ(verdict.time_ratio.value, 0.7);
        EXPECT_EQ(verdict.time_ratio.where, "A/rise M4 150 um");
    }

    // Take the worst point within a case in both orders
    for (const auto& points : {std::vector<JudgedPoint>{point("M4 150 um", 1, 0.1), point("M7 600 um", 2, 0.2)},
                               std::vector<JudgedPoint>{point("M7 600 um", 2, 0.2), point("M4 150 um", 1, 0.1)}}) {
        const NoiseVerdict verdict = judge_noise({arc("A", "rise", points)}, {}, "tt");
        EXPECT_EQ(verdict.peak_error.where, "A/rise M7 600 um");
    }
}

// A point with no value leaves its case incomplete and unmet, never stale
TEST(Judge, PointWithoutValue) {
    std::map<std::string, NoiseExcuse> excuses;
    excuses["drivers:noise_time:A/tt/rise"] = {"drivers:noise_time:A/tt/rise", 2.0, 1};
    JudgedPoint failed{"M4 2000 um", false, {}, "M4"};
    const NoiseVerdict verdict = judge_noise({arc("A", "rise", {point("M4 150 um", 1, 0.1), failed})}, excuses, "tt");
    const CaseVerdict& only = verdict_of(verdict, "A/rise");
    EXPECT_FALSE(only.complete);
    EXPECT_FALSE(only.met());
    EXPECT_FALSE(only.time.stale);
    EXPECT_EQ(verdict.stale, 0);
    EXPECT_DOUBLE_EQ(verdict.peak_error.value, 1.0);
}


// Count points and cases per kind and layer class, each bound just inside and just past
TEST(Summary, CountsPerKindAndClass) {
    const std::vector<JudgedCase> cases{
        arc("A", "rise", {point("M4 250 um", 15.0, 1.0), point("M5 1000 um", 14.9, -0.99), point("M7 250 um", 15.0001, 0.1)}),
        arc("B", "rise", {point("M4 250 um", -3.0, 1.0001), point("M2 1000 um", 2.0, 0.2)}),
        {"A", "B", "rise", {point("M4 250 um", 1.0, 0.1), {"M9 2400 um", false, {}, "M9"}}, ""},
    };
    const std::vector<NoiseSummary> summary = summarise_noise(cases);
    for (const NoiseSummary& row : summary)
        std::cout << fmt::format("  {} {}: {} points, {} met, {} of {} cases met, worst {:.4f} mV at {}, {:.4f} at {}\n", row.kind,
                                 row.layer_class, row.points, row.points_met, row.cases_met, row.cases, row.peak_error.value,
                                 row.peak_error.where, row.time_ratio.value, row.time_ratio.where);
    ASSERT_EQ(summary.size(), 5u);

    // Same cell first, in the stack's order
    EXPECT_EQ(summary[0].kind, "same cell");
    EXPECT_EQ(summary[0].layer_class, "M2 and M3");
    EXPECT_EQ(summary[1].layer_class, "M4 and M5");
    EXPECT_EQ(summary[2].layer_class, "M6 and M7");
    EXPECT_EQ(summary[3].kind, "mixed");
    EXPECT_EQ(summary[3].layer_class, "M4 and M5");
    EXPECT_EQ(summary[4].layer_class, "M8 and M9");

    // M4 and M5: 15 mV and a ratio of 1 meet, a ratio of 1.0001 misses
    EXPECT_EQ(summary[1].points, 3);
    EXPECT_EQ(summary[1].points_met, 2);
    EXPECT_EQ(summary[1].cases, 2);
    EXPECT_EQ(summary[1].cases_met, 1);
    EXPECT_DOUBLE_EQ(summary[1].peak_error.value, 15.0);
    EXPECT_EQ(summary[1].peak_error.where, "A/rise M4 250 um");
    EXPECT_DOUBLE_EQ(summary[1].time_ratio.value, 1.0001);
    EXPECT_EQ(summary[1].time_ratio.where, "B/rise M4 250 um");

    // M6 and M7: 15.0001 mV misses
    EXPECT_EQ(summary[2].points_met, 0);
    EXPECT_EQ(summary[2].cases_met, 0);

    // A point with no value is counted and misses, and has no worst
    EXPECT_EQ(summary[4].points, 1);
    EXPECT_EQ(summary[4].points_met, 0);
    EXPECT_EQ(summary[4].cases_met, 0);
    EXPECT_FALSE(summary[4].peak_error.seen);
    EXPECT_EQ(summary[3].cases_met, 1);
}

// Pick the worst of unequal points in both orders
TEST(Summary, WorstInBothOrders) {
    const JudgedCase first = arc("A", "fall", {point("M7 250 um", 10.0, -0.7)});
    const JudgedCase second = arc("B", "fall", {point("M6 1000 um", -12.0, 0.3)});
    for (const auto& order : {std::vector<JudgedCase>{first, second}, std::vector<JudgedCase>{second, first}}) {
        const std::vector<NoiseSummary> summary = summarise_noise(order);
        ASSERT_EQ(summary.size(), 1u);
        EXPECT_EQ(summary[0].cases, 2);
        EXPECT_DOUBLE_EQ(summary[0].peak_error.value, 12.0);
        EXPECT_EQ(summary[0].peak_error.where, "B/fall M6 1000 um");
        EXPECT_DOUBLE_EQ(summary[0].time_ratio.value, 0.7);
        EXPECT_EQ(summary[0].time_ratio.where, "A/fall M7 250 um");
    }
    for (const auto& points : {std::vector<JudgedPoint>{point("M4 150 um", 1, 0.1), point("M5 600 um", -2, -0.2)},
                               std::vector<JudgedPoint>{point("M5 600 um", -2, -0.2), point("M4 150 um", 1, 0.1)}}) {
        const std::vector<NoiseSummary> summary = summarise_noise({arc("A", "rise", points)});
        ASSERT_EQ(summary.size(), 1u);
        EXPECT_EQ(summary[0].peak_error.where, "A/rise M5 600 um");
        EXPECT_EQ(summary[0].time_ratio.where, "A/rise M5 600 um");
    }
}

// A failed point writes no figure, only its reason
TEST(NoiseReport, FailedPointHasNoFigures) {
    NoiseRow row;
    row.aggressor = "BUFx4_ASAP7_75t_R";
    row.victim = "INVx1_ASAP7_75t_R";
    row.edge = "rise";
    row.layer = "M4";
    row.length = 2400e-6;
    row.segments = 20;
    row.status = "failed: deck noise_x, point M4_L2400: \"Timestep too small\"";
    const std::string failed = noise_csv_row(row);
    std::cout << "  " << failed;
    EXPECT_EQ(failed, "BUFx4_ASAP7_75t_R,INVx1_ASAP7_75t_R,rise,M4,2400,20,,,,,,,,,,,"
                      "\"failed: deck noise_x, point M4_L2400: 'Timestep too small'\"\n");
    EXPECT_EQ(failed.find("0.0000"), std::string::npos);

    // Keep the ngspice figures of a point whose model failed
    row.spice_peak = 0.25699;
    row.spice_time = 975e-12;
    row.spice_sample_time = 990e-12;
    row.status = "unstable fit: pole at 1e9";
    const std::string unstable = noise_csv_row(row);
    std::cout << "  " << unstable;
    EXPECT_NE(unstable.find(",256.9900,975.000,990.000,,,,,,,,"), std::string::npos);

    // Count the columns against the header; one comma sits inside the quoted reason
    const std::string header = noise_csv_header();
    EXPECT_EQ(std::count(header.begin(), header.end(), ','), std::count(failed.begin(), failed.end(), ',') - 1);

    // Write every figure of a point with values
    row.model_peak = 0.2601;
    row.model_time = 980e-12;
    row.model_sample_time = 1001e-12;
    row.holding_resistance = 1234.567;
    row.holding_steps = 4;
    row.peak_error = 0.00311;
    row.time_ratio = 0.1026;
    row.status = "ok";
    const std::string full = noise_csv_row(row);
    std::cout << "  " << full;
    EXPECT_EQ(full, "BUFx4_ASAP7_75t_R,INVx1_ASAP7_75t_R,rise,M4,2400,20,256.9900,975.000,990.000,260.1000,980.000,1001.000,"
                    "1234.57,4,3.1100,0.1026,\"ok\"\n");
}

// A failed point makes the bench exit non-zero
TEST(NoiseReport, ExitStatus) {
    NoiseRun run;
    run.verdict.cases.resize(1);
    run.points_run = 245;
    EXPECT_EQ(noise_exit_status(run), 0);
    run.points_failed = 1;
    EXPECT_EQ(noise_exit_status(run), 1);
    NoiseRun stopped;
    stopped.points_failed = 3;
    EXPECT_EQ(noise_exit_status(stopped), 1);
    std::cout << "  no failed point: 0, one failed point: 1, failed start runs: 1\n";
}

// A run empties its report folder first, and a run name is one plain name
TEST(NoiseReport, FreshFolder) {
    const fs::path build = scratch("fresh");
    const Setting setting{kit::Kit::open("asap7"), root, build.string(), root + "/templates"};
    const fs::path old = build / "reports" / "ci-noise-tt" / "noise_tt.md";
    fs::create_directories(old.parent_path());
    std::ofstream(old) << "old report\n";
    EXPECT_EQ(fresh_report_folder(setting, "ci-noise-tt"), (build / "reports" / "ci-noise-tt").string());
    EXPECT_FALSE(fs::exists(old));
    EXPECT_TRUE(fs::is_directory(old.parent_path()));
    for (const char* bad : {"", ".", "..", "../outside", "a/b", "with space"})
        EXPECT_ERROR_NAMING(fresh_report_folder(setting, bad), "run name");
    fs::remove_all(build);
}

// The header may hold only the corner's model, seed, temperature and supply
TEST(Header, RefusesEveryOtherCard) {
    kit::Kit kit = kit::Kit::open("asap7");
    const kit::Corner tt = kit.corner("tt");
    const fs::path folder = scratch("headers");
    const std::string pdk = std::getenv("PDK_ROOT");
    auto expanded = [&](const std::string& name) {
        std::ifstream in(root + "/tests/cases/headers/" + name);
        std::stringstream text;
        text << in.rdbuf();
        std::string body = text.str();
        for (size_t at; (at = body.find("$PDK_ROOT")) != std::string::npos;) body.replace(at, 9, pdk);
        const std::string path = (folder / name).string();
        std::ofstream(path) << body;
        return path;
    };
    EXPECT_NO_THROW(check_header(expanded("tt_good.spice"), tt));
    EXPECT_ERROR_NAMING(check_header(expanded("tt_wrong_vdd.spice"), tt), "line 5", "vdd 0.77 V differs");
    EXPECT_ERROR_NAMING(check_header(expanded("tt_no_temp.spice"), tt), "tt_no_temp.spice", ".temp is missing");
    EXPECT_ERROR_NAMING(check_header(expanded("tt_no_vdd.spice"), tt), "tt_no_vdd.spice", ".param vdd is missing");
    EXPECT_ERROR_NAMING(check_header(expanded("tt_garbled_vdd.spice"), tt), "tt_garbled_vdd.spice", "line 5", "'abc' is not a number");
    EXPECT_ERROR_NAMING(check_header(expanded("tt_garbled_temp.spice"), tt), "line 3", "'25C' is not a number");
    EXPECT_ERROR_NAMING(check_header(expanded("tt_extra_param.spice"), tt), "line 6", ".param vss=0.1");
    EXPECT_ERROR_NAMING(check_header(expanded("tt_second_include.spice"), tt), "line 3", "not the corner's model file");
    EXPECT_ERROR_NAMING(check_header(expanded("tt_other_option.spice"), tt), "line 3", ".option reltol");
    EXPECT_ERROR_NAMING(check_header(expanded("tt_fraction_seed.spice"), tt), "line 3", "whole number");
    fs::remove_all(folder);
}

// The bench refuses characterisation data of another corner, data that lack a
// cell of the sample, a missing file and a run that would empty its own data
TEST(NoiseRun, RefusesCharacterisationData) {
    const fs::path build = scratch("characterisation");
    const Setting setting{kit::Kit::open("asap7"), root, build.string(), root + "/templates"};
    const NoiseSample sample = read_noise_sample("tests/cases/noise_sample.toml", root);
    NoiseOptions options;
    options.corner = "tt";
    options.run = "noise-test";
    options.pending = root + "/signoff/pending";
    options.jobs = 1;

    options.characterisation = "noise-test";
    EXPECT_ERROR_NAMING(run_noise(setting, sample, options), "run and its characterisation run are both noise-test");
    options.characterisation = "";
    EXPECT_ERROR_NAMING(run_noise(setting, sample, options), "no characterisation run");
    options.characterisation = "char-missing";
    EXPECT_ERROR_NAMING(run_noise(setting, sample, options), "char-missing/characterisation_tt.json", "not found");

    // Write data of corner ss under the tt name, then tt data without XOR2x1
    characterization::CornerData data;
    data.run = "char-test";
    data.corner = "ss";
    for (const char* name : {"INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R", "NAND2x1_ASAP7_75t_R"}) {
        characterization::CellData cell;
        cell.name = name;
        data.cells.push_back(cell);
    }
    const fs::path folder = build / "reports" / "char-test";
    fs::create_directories(folder);
    characterization::write_corner_data(data, (folder / "characterisation_tt.json").string());
    options.characterisation = "char-test";
    EXPECT_ERROR_NAMING(run_noise(setting, sample, options), "characterisation_tt.json", "corner ss", "runs tt");
    data.corner = "tt";
    characterization::write_corner_data(data, (folder / "characterisation_tt.json").string());
    EXPECT_ERROR_NAMING(run_noise(setting, sample, options), "char-test", "holds no cell XOR2x1_ASAP7_75t_R");
    EXPECT_FALSE(fs::exists(build / "reports" / "noise-test")) << "the run's folder was made before its inputs were checked";

    // Refuse a garbled data file
    std::ofstream(folder / "characterisation_tt.json") << "{\"run\": \"char-test\", \"corner\": ";
    EXPECT_ERROR_NAMING(run_noise(setting, sample, options), "characterisation_tt.json");
    fs::remove_all(build);
}

// Read a ladder point's peak and window, and fail every point whose figures cannot be trusted
TEST(LadderFigures, ReadsAndFails) {
    const double stop = 1000e-12, step = 1e-12;
    spice::Result result;
    result.ok = true;
    result.tag = "M4_L1000";
    result.measures = {{"tin", 20e-12}, {"vpeak", 0.45}, {"tpeak", 500e-12}, {"twin_start", 440e-12}, {"twin_end", 580e-12}};
    const LadderFigures good = ladder_figures(result, "noise_x", 0.7, stop, step);
    std::cout << fmt::format("  peak {:.1f} mV, window {:.1f} ps, sample {:.1f} ps\n", good.peak * 1e3, good.time * 1e12,
                             good.sample_time * 1e12);
    ASSERT_TRUE(good.ok) << good.failure;
    EXPECT_NEAR(good.peak, 0.25, 1e-15);
    EXPECT_NEAR(good.time, 490e-12, 1e-24);
    EXPECT_NEAR(good.sample_time, 480e-12, 1e-24);

    // A window whose end lies just inside the last two steps, and just before them
    spice::Result late = result;
    late.measures["twin_end"] = stop - 2 * step;
    EXPECT_FALSE(ladder_figures(late, "noise_x", 0.7, stop, step).ok);
    EXPECT_NE(ladder_figures(late, "noise_x", 0.7, stop, step).failure.find("still open at the stop time"), std::string::npos);
    late.measures["twin_end"] = stop - 2.001 * step;
    EXPECT_TRUE(ladder_figures(late, "noise_x", 0.7, stop, step).ok);

    // A peak at the stop time
    late = result;
    late.measures["tpeak"] = late.measures["twin_end"] = stop - step;
    EXPECT_NE(ladder_figures(late, "noise_x", 0.7, stop, step).failure.find("noise peak at the stop time"), std::string::npos);

    // A window on either side of the peak
    for (const auto& [start, end] : std::vector<std::pair<double, double>>{{501e-12, 580e-12}, {440e-12, 499e-12}}) {
        spice::Result outside = result;
        outside.measures["twin_start"] = start;
        outside.measures["twin_end"] = end;
        const LadderFigures figures = ladder_figures(outside, "noise_x", 0.7, stop, step);
        EXPECT_FALSE(figures.ok);
        EXPECT_NE(figures.failure.find("does not hold the peak"), std::string::npos) << figures.failure;
    }

    // A missing or garbled measure, and a failed run
    for (const char* name : {"tin", "vpeak", "tpeak", "twin_start", "twin_end"}) {
        spice::Result missing = result;
        missing.measures.erase(name);
        const LadderFigures figures = ladder_figures(missing, "noise_x", 0.7, stop, step);
        EXPECT_FALSE(figures.ok);
        EXPECT_NE(figures.failure.find(fmt::format("deck noise_x, point M4_L1000: measure {} is missing", name)), std::string::npos)
            << figures.failure;
    }
    spice::Result garbled = result;
    garbled.measures["twin_end"] = std::nan("");
    EXPECT_FALSE(ladder_figures(garbled, "noise_x", 0.7, stop, step).ok);
    spice::Result failed = result;
    failed.ok = false;
    failed.failure = "deck noise_x, point M4_L1000: ngspice exited with 1";
    EXPECT_EQ(ladder_figures(failed, "noise_x", 0.7, stop, step).failure, failed.failure);
}

// A row keyed by layer class excuses that class alone
TEST(Judge, LayerClassRowsExcuseTheirClass) {
    std::cout << "a time row on M2-M3 leaves the M8-M9 points of the same arc judged\n";
    EXPECT_EQ(layer_class_tag("M2"), "M2-M3");
    EXPECT_EQ(layer_class_tag("M9"), "M8-M9");
    EXPECT_EQ(noise_excuse_key(NoiseCheck::time, "A", "A", "tt", "rise", "M2-M3"), "drivers:noise_time:A/tt/rise/M2-M3");
    EXPECT_EQ(noise_excuse_key(NoiseCheck::peak, "A", "B", "ss", "fall", "M8-M9"), "pairs:noise_peak:A+B/ss/fall/M8-M9");
    const std::map<std::string, NoiseExcuse> excuses{
        {"drivers:noise_time:A/tt/rise/M2-M3", {"drivers:noise_time:A/tt/rise/M2-M3", 2.0, 1}}};
    const std::vector<JudgedCase> cases{
        {"A", "A", "rise", {point("M2 250 um", 1.0, 1.6)}, "M2-M3"},
        {"A", "A", "rise", {point("M9 250 um", 1.0, 1.2)}, "M8-M9"},
    };
    const NoiseVerdict verdict = judge_noise(cases, excuses, "tt");
    EXPECT_TRUE(verdict_of(verdict, "A/rise/M2-M3").time.limit.has_value());
    EXPECT_FALSE(verdict_of(verdict, "A/rise/M8-M9").time.limit.has_value());
    EXPECT_DOUBLE_EQ(verdict.time_ratio.value, 1.2);
    EXPECT_EQ(verdict.arcs_judged, 1);
    EXPECT_EQ(verdict.grown, 0);
}

// A row of a judged case keyed without its class, or with a class the stack
// lacks, excuses nothing and counts as stale; a class outside the sample does not
TEST(Judge, RowsWithoutAClassAreStale) {
    std::cout << "whole-case and garbled-class rows are stale, a row on an unjudged class or corner is not\n";
    const std::map<std::string, NoiseExcuse> excuses{
        {"drivers:noise_time:A/tt/rise", {"drivers:noise_time:A/tt/rise", 2.0, 1}},
        {"drivers:noise_time:A/tt/rise/M2M3", {"drivers:noise_time:A/tt/rise/M2M3", 2.0, 2}},
        {"drivers:noise_time:A/tt/rise/M8-M9", {"drivers:noise_time:A/tt/rise/M8-M9", 2.0, 3}},
        {"drivers:noise_time:A/ss/rise", {"drivers:noise_time:A/ss/rise", 2.0, 4}},
        {"drivers:noise_time:B/tt/rise", {"drivers:noise_time:B/tt/rise", 2.0, 5}},
    };
    const std::vector<JudgedCase> cases{{"A", "A", "rise", {point("M2 250 um", 1.0, 0.5)}, "M2-M3"}};
    const NoiseVerdict verdict = judge_noise(cases, excuses, "tt");
    EXPECT_EQ(verdict.stale, 2);
    ASSERT_EQ(verdict.unmatched.size(), 2u);
    EXPECT_EQ(verdict.unmatched[0], "drivers:noise_time:A/tt/rise");
    EXPECT_EQ(verdict.unmatched[1], "drivers:noise_time:A/tt/rise/M2M3");
}
