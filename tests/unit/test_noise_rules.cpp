// Noise bench rules: bounds, pending rows, judging, reports and driver models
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
#include "bench/study.h"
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

JudgedPoint point(const std::string& where, double peak_mv, double time_ratio) {
    return {where, true, {peak_mv * 1e-3, time_ratio}};
}

JudgedCase arc(const std::string& cell, const std::string& edge, std::vector<JudgedPoint> points) {
    return {cell, cell, edge, std::move(points)};
}

const CaseVerdict& verdict_of(const NoiseVerdict& verdict, const std::string& name) {
    for (const CaseVerdict& item : verdict.cases)
        if (item.name == name) return item;
    throw Error("no case " + name);
}

}  // namespace

// Check each bound just inside and just past its edge, with the model high and low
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

// The bounds are the specification's and no sample can set them
TEST(NoiseSample, BoundsAreRefused) {
    for (const char* name : {"sample_bounds_time_wide.toml", "sample_bounds_time_fraction.toml", "sample_bounds_peak.toml",
                             "sample_bounds_floor.toml", "sample_bounds_restated.toml"})
        EXPECT_ERROR_NAMING(read_noise_sample(std::string("tests/cases/noise/") + name, root), name, "[bounds]", "15 mV", "5 %",
                            "2 ps");
    EXPECT_EQ(NoiseBounds::peak, 15e-3);
    EXPECT_EQ(NoiseBounds::time_fraction, 0.05);
    EXPECT_EQ(NoiseBounds::time_floor, 2e-12);
}

// Refuse a pair outside the drivers, a self pair and a slew that is not positive
TEST(NoiseSample, BadPairsAndSlews) {
    EXPECT_ERROR_NAMING(read_noise_sample("tests/cases/noise/sample_pair_outside.toml", root), "XOR2x1_ASAP7_75t_R",
                        "not in drivers");
    EXPECT_ERROR_NAMING(read_noise_sample("tests/cases/noise/sample_self_pair.toml", root), "BUFx4_ASAP7_75t_R", "drives itself");
    EXPECT_ERROR_NAMING(read_noise_sample("tests/cases/noise/sample_zero_slew.toml", root), "input_slew_ps", "positive");
    EXPECT_ERROR_NAMING(read_noise_sample("tests/cases/noise/sample_negative_slew.toml", root), "input_slew_ps", "positive");
}

// Judge the models on the unseen lengths alone
TEST(NoiseSample, SpanIsTheUnseenLengths) {
    const NoiseSample sample = read_noise_sample("tests/cases/noise_sample.toml", root);
    const auto [shortest, longest] = judged_span(sample);
    std::cout << fmt::format("  training from {:g} um, judged span {:g} to {:g} um\n", sample.training.front() * 1e6, shortest * 1e6,
                             longest * 1e6);
    EXPECT_DOUBLE_EQ(shortest, 150e-6);
    EXPECT_DOUBLE_EQ(longest, 2000e-6);
    NoiseSample empty = sample;
    empty.unseen.clear();
    EXPECT_THROW(judged_span(empty), Error);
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
        {"A", "B", "rise", {point("M7 600 um", 35.31, 0.5)}},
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
                                        {"A", "B", "fall", {point("M7 600 um", -27.6, -2.89)}}};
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
    JudgedPoint failed{"M4 2000 um", false, {}};
    const NoiseVerdict verdict = judge_noise({arc("A", "rise", {point("M4 150 um", 1, 0.1), failed})}, excuses, "tt");
    const CaseVerdict& only = verdict_of(verdict, "A/rise");
    EXPECT_FALSE(only.complete);
    EXPECT_FALSE(only.met());
    EXPECT_FALSE(only.time.stale);
    EXPECT_EQ(verdict.stale, 0);
    EXPECT_DOUBLE_EQ(verdict.peak_error.value, 1.0);
}

// A failed point writes no figure, only its reason
TEST(NoiseReport, FailedPointHasNoFigures) {
    NoiseRow row;
    row.driver = row.holder = "INVx1_ASAP7_75t_R";
    row.edge = "rise";
    row.layer = "M4";
    row.set = "unseen";
    row.length = 2000e-6;
    row.segments = 20;
    row.status = "failed: deck noise_x, point M4_L2000: \"Timestep too small\"";
    const std::string failed = noise_csv_row(row);
    std::cout << "  " << failed;
    EXPECT_EQ(failed, "INVx1_ASAP7_75t_R,INVx1_ASAP7_75t_R,rise,M4,2000,unseen,20,,,,,,,"
                      "\"failed: deck noise_x, point M4_L2000: 'Timestep too small'\"\n");
    EXPECT_EQ(failed.find("0.0000"), std::string::npos);

    row.spice_peak = 0.25699;
    row.spice_time = 975e-12;
    row.status = "unstable fit: pole at 1e9";
    const std::string unstable = noise_csv_row(row);
    std::cout << "  " << unstable;
    EXPECT_NE(unstable.find(",256.9900,975.000,,,,,"), std::string::npos);

    // Count the columns against the header; one comma sits inside the quoted reason
    const std::string header = noise_csv_header();
    EXPECT_EQ(std::count(header.begin(), header.end(), ','), std::count(failed.begin(), failed.end(), ',') - 1);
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

// The study's reader keeps to the judged span and refuses models made another way
TEST(DriverModels, StudyReader) {
    const std::string path = root + "/tests/cases/models/drivers_tt.json";
    ModelRequest request;
    request.driver = "BUFx4_ASAP7_75t_R";
    request.receiver = "INVx1_ASAP7_75t_R";
    request.layer = "M7";
    request.edge = Edge::fall;
    request.input_slew = 20e-12;
    request.model.form = PadeForm::paper;
    request.model.time_scale = true;
    request.stack = "tests/cases/stacks/asap7_kit.toml";

    // Check the span's edges and just outside them
    for (const auto& [length, inside] : std::vector<std::pair<double, bool>>{
             {150e-6, true}, {149.9e-6, false}, {2000e-6, true}, {2000.1e-6, false}, {120e-6, false}}) {
        request.length = length;
        const DriverModel model = read_driver_model(path, request);
        std::cout << fmt::format("  {} at {:g} um: {}\n", request.layer, length * 1e6, model.terms ? "terms" : model.why_not);
        EXPECT_EQ(model.terms.has_value(), inside) << length;
    }
    request.length = 1000e-6;
    const DriverModel found = read_driver_model(path, request);
    ASSERT_TRUE(found.terms);
    EXPECT_DOUBLE_EQ(found.terms->source_resistance, 1290.0);
    EXPECT_DOUBLE_EQ(found.terms->edge, 10.5e-12);
    EXPECT_DOUBLE_EQ(found.terms->time_scale, -0.08);

    // Give no terms outside the layers, for a missed arc and for a driver outside the sample
    ModelRequest other = request;
    other.layer = "M2";
    EXPECT_NE(read_driver_model(path, other).why_not.find("outside the span"), std::string::npos);
    other = request;
    other.driver = "INVx1_ASAP7_75t_R";
    EXPECT_NE(read_driver_model(path, other).why_not.find("missed its bounds in run models-test"), std::string::npos);
    other.driver = "XOR2x1_ASAP7_75t_R";
    EXPECT_NE(read_driver_model(path, other).why_not.find("does not hold XOR2x1_ASAP7_75t_R"), std::string::npos);

    // Refuse another receiver, form, slew or stack
    other = request;
    other.receiver = "INVx2_ASAP7_75t_R";
    EXPECT_ERROR_NAMING(read_driver_model(path, other), "receiver INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R");
    const fs::path folder = scratch("models");
    nlohmann::json text = nlohmann::json::parse(std::ifstream(path));
    for (const auto& [key, value, named] : std::vector<std::tuple<std::string, nlohmann::json, std::string>>{
             {"pade", "delayed", "Pade form delayed"},
             {"time_scale", false, "do not fit"},
             {"input_slew_ps", 10.0, "10 ps input slew"},
             {"stack", "tests/cases/stacks/override.toml", "override.toml"}}) {
        nlohmann::json changed = text;
        changed[key] = value;
        const std::string changed_path = (folder / (key + ".json")).string();
        std::ofstream(changed_path) << changed.dump(2);
        EXPECT_ERROR_NAMING(read_driver_model(changed_path, request), named);
    }

    // Refuse a missing or garbled file
    EXPECT_ERROR_NAMING(read_driver_model(root + "/tests/cases/models/no_such.json", request), "no_such.json", "not found");
    EXPECT_ERROR_NAMING(read_driver_model(root + "/tests/cases/models/drivers_garbled.json", request), "drivers_garbled.json");
    nlohmann::json short_span = text;
    short_span["length_um"] = {150.0};
    std::ofstream((folder / "short_span.json").string()) << short_span.dump(2);
    EXPECT_ERROR_NAMING(read_driver_model((folder / "short_span.json").string(), request), "two lengths");
    fs::remove_all(folder);
}

// The study's own driver models: which drivers a file serves, and what made it
namespace {

NoiseSample study_sample() {
    NoiseSample sample;
    sample.source = "tests/cases/noise_sample.toml";
    sample.stack = root + "/tests/cases/stacks/asap7_kit.toml";
    sample.model.form = PadeForm::paper;
    sample.model.time_scale = true;
    sample.input_slew = 20e-12;
    return sample;
}

const std::string study_cases = root + "/tests/cases/study/";

}  // namespace

TEST(StudyModels, ServedDrivers) {
    const NoiseSample sample = study_sample();
    const std::vector<std::string> served = own_model_drivers(study_cases + "models_two_drivers.json", sample, root);
    ASSERT_EQ(served.size(), 2u);
    EXPECT_EQ(served[0], "BUFx4_ASAP7_75t_R");
    EXPECT_EQ(served[1], "INVx2_ASAP7_75t_R");
    EXPECT_TRUE(own_model_drivers(study_cases + "no_such_models.json", sample, root).empty());
}

// A file made from another sample or slew serves nothing, so the study builds it again
TEST(StudyModels, OtherSourcesServeNothing) {
    const NoiseSample sample = study_sample();
    EXPECT_TRUE(own_model_drivers(study_cases + "models_other_sample.json", sample, root).empty());
    EXPECT_TRUE(own_model_drivers(study_cases + "models_other_slew.json", sample, root).empty());
    NoiseSample other_stack = sample;
    other_stack.stack = root + "/tests/cases/stacks/override.toml";
    EXPECT_TRUE(own_model_drivers(study_cases + "models_two_drivers.json", other_stack, root).empty());
    NoiseSample other_form = sample;
    other_form.model.time_scale = false;
    EXPECT_TRUE(own_model_drivers(study_cases + "models_two_drivers.json", other_form, root).empty());
}

TEST(StudyModels, GarbledFileFails) {
    const NoiseSample sample = study_sample();
    EXPECT_ERROR_NAMING(own_model_drivers(study_cases + "models_garbled.json", sample, root), "models_garbled.json",
                        "remove its folder");
    EXPECT_ERROR_NAMING(own_model_drivers(study_cases + "models_no_drivers.json", sample, root), "models_no_drivers.json",
                        "sample_drivers");
}

TEST(StudyModels, OriginNamesDriversAndLengths) {
    const ModelOrigin origin = read_model_origin(study_cases + "models_two_drivers.json");
    EXPECT_EQ(origin.run, "study-models-tt");
    EXPECT_EQ(origin.sample, "tests/cases/noise_sample.toml");
    ASSERT_EQ(origin.drivers.size(), 2u);
    EXPECT_EQ(origin.drivers[1], "INVx2_ASAP7_75t_R");
    ASSERT_EQ(origin.layers.size(), 2u);
    ASSERT_EQ(origin.training_um.size(), 3u);
    EXPECT_DOUBLE_EQ(origin.training_um[2], 1600);
    ASSERT_EQ(origin.unseen_um.size(), 5u);
    EXPECT_DOUBLE_EQ(origin.unseen_um[0], 150);
    EXPECT_ERROR_NAMING(read_model_origin(study_cases + "no_such_models.json"), "no_such_models.json", "not found");
    EXPECT_ERROR_NAMING(read_model_origin(study_cases + "models_garbled.json"), "models_garbled.json");
    EXPECT_ERROR_NAMING(read_model_origin(study_cases + "models_no_drivers.json"), "sample_drivers");
}

// A study never builds models under a run that --models names, and stops when it has none
TEST(StudyModels, NamedRunWithoutModelsFails) {
    const fs::path build = scratch("study_models");
    const Setting setting{kit::Kit::open("asap7"), root, build.string(), root + "/templates"};
    StudyOptions options;
    options.run = "study-named";
    const fs::path kept = build / "reports" / "study-named" / "drivers_tt.json";
    fs::create_directories(kept.parent_path());
    std::ofstream(kept) << "{}\n";
    options.models = "ci-noise-tt";
    EXPECT_ERROR_NAMING(noise_study(setting, options), "run ci-noise-tt has no driver models", "leave out --models");
    EXPECT_FALSE(fs::exists(build / "reports" / "ci-noise-tt"));
    EXPECT_TRUE(fs::exists(kept)) << "the study's folder was emptied before its models' run was checked";
    options.models = "study-named";
    EXPECT_ERROR_NAMING(noise_study(setting, options), "both study-named");
    EXPECT_TRUE(fs::exists(kept)) << "the models of a run named twice were removed";
    fs::remove_all(build);
}
