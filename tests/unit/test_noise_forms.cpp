// Noise model forms: summary, behavioural figures, fitted pair terms, rows and inputs
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "bench/noise.h"
#include "bench/noise_forms.h"
#include "char/library.h"
#include "common/error.h"
#include "support.h"

using namespace imtide;
using namespace imtide::bench;
namespace fs = std::filesystem;

namespace {

const std::string root = IMTIDE_ROOT;
const imtide::testing::ScratchArea kScratch("imtide_test_noise_forms", "forms runs");

// ngspice at 200 mV and 500 ps; each model's figures as errors against it
constexpr double kPeak = 0.2, kTime = 500e-12, kAllowance = 25e-12;

FormFigure figure(double peak_error_mv, double time_ratio) {
    FormFigure result;
    result.ok = true;
    result.peak = kPeak + peak_error_mv * 1e-3;
    result.time = kTime + time_ratio * kAllowance;
    return result;
}

FormFigure failed(const std::string& reason) {
    FormFigure result;
    result.failure = reason;
    return result;
}

FormPoint form_point(const std::string& aggressor, const std::string& victim, const std::string& layer, double length_um,
                     const FormFigure& table, const FormFigure& behavioural, const FormFigure& fitted) {
    FormPoint point;
    point.aggressor = aggressor;
    point.victim = victim;
    point.edge = "rise";
    point.layer = layer;
    point.length = length_um * 1e-6;
    point.segments = 20;
    point.spice.ok = true;
    point.spice.peak = kPeak;
    point.spice.time = kTime;
    point.figures = {table, behavioural, fitted};
    return point;
}

const FormSummary& row_of(const std::vector<FormSummary>& summary, Form form, const std::string& kind, const std::string& layer_class) {
    for (const FormSummary& row : summary)
        if (row.form == form && row.noise.kind == kind && row.noise.layer_class == layer_class) return row;
    throw Error(fmt::format("no {} row of {} {}", form_name(form), kind, layer_class));
}

void print(const std::vector<FormSummary>& summary) {
    for (const FormSummary& row : summary)
        std::cout << fmt::format("  {} {} {}: {} points, {} met, {} on peak, {} on time, {} of {} cases, worst {:.4f} mV ({}), {:.4f} ({})\n",
                                 form_name(row.form), row.noise.kind, row.noise.layer_class, row.noise.points, row.noise.points_met,
                                 row.points_peak_met, row.points_time_met, row.noise.cases_met, row.noise.cases,
                                 row.noise.peak_error.value, row.noise.peak_error.where, row.noise.time_ratio.value,
                                 row.noise.time_ratio.where);
}

// A behavioural result of a point whose model zero lies at 100 ps in the deck
model::BehaviouralSpec behavioural_spec() {
    model::BehaviouralSpec spec;
    spec.title = "forms_x";
    spec.driver.output_rise = false;
    spec.vdd = 0.7;
    spec.start = 100e-12;
    spec.max_step = 1e-12;
    spec.stop_time = 1100e-12;
    return spec;
}

spice::Result behavioural_result() {
    spice::Result result;
    result.ok = true;
    result.tag = "table";
    result.measures = {{"tnear10", 120e-12}, {"tnear50", 140e-12}, {"tnear90", 170e-12}, {"vpeak", 0.45},
                       {"tpeak", 600e-12},   {"twin_start", 540e-12}, {"twin_end", 680e-12}};
    return result;
}

size_t columns(const std::string& line) {
    size_t count = 1;
    bool quoted = false;
    for (char c : line) {
        if (c == '"') quoted = !quoted;
        if (c == ',' && !quoted) ++count;
    }
    return count;
}

}  // namespace

// Each form keeps its own worst, and the larger of two unequal points wins in either order
TEST(FormsSummary, WorstInBothOrders) {
    const FormPoint first = form_point("A", "A", "M7", 250, figure(10.0, -0.7), figure(1.0, 0.1), figure(-4.0, 0.2));
    const FormPoint second = form_point("A", "A", "M6", 1000, figure(-12.0, 0.3), figure(2.0, -0.05), figure(3.0, 0.9));
    for (const auto& order : {std::vector<FormPoint>{first, second}, std::vector<FormPoint>{second, first}}) {
        const std::vector<FormSummary> summary = summarise_forms(order);
        print(summary);
        ASSERT_EQ(summary.size(), 3u);
        const FormSummary& table = row_of(summary, Form::table, "same cell", "M6 and M7");
        EXPECT_EQ(table.noise.cases, 1);
        EXPECT_NEAR(table.noise.peak_error.value, 12.0, 1e-9);
        EXPECT_EQ(table.noise.peak_error.where, "A/rise M6 1000 um");
        EXPECT_NEAR(table.noise.time_ratio.value, 0.7, 1e-9);
        EXPECT_EQ(table.noise.time_ratio.where, "A/rise M7 250 um");

        const FormSummary& behavioural = row_of(summary, Form::behavioural, "same cell", "M6 and M7");
        EXPECT_NEAR(behavioural.noise.peak_error.value, 2.0, 1e-9);
        EXPECT_EQ(behavioural.noise.peak_error.where, "A/rise M6 1000 um");
        EXPECT_NEAR(behavioural.noise.time_ratio.value, 0.1, 1e-9);
        EXPECT_EQ(behavioural.noise.time_ratio.where, "A/rise M7 250 um");

        const FormSummary& fitted = row_of(summary, Form::fitted, "same cell", "M6 and M7");
        EXPECT_NEAR(fitted.noise.peak_error.value, 4.0, 1e-9);
        EXPECT_EQ(fitted.noise.peak_error.where, "A/rise M7 250 um");
        EXPECT_NEAR(fitted.noise.time_ratio.value, 0.9, 1e-9);
        EXPECT_EQ(fitted.noise.time_ratio.where, "A/rise M6 1000 um");
    }
}

// A point just inside and just past each bound, counted on each check, and
// a case met only when every point of its class is
TEST(FormsSummary, JustPastEachBound) {
    const std::vector<FormPoint> points{
        form_point("A", "A", "M4", 250, figure(14.9999, 0.9999), figure(15.0001, 0.1), figure(1.0, 1.0001)),
        form_point("A", "A", "M5", 1000, figure(-14.9999, -0.9999), figure(1.0, -1.0001), figure(-15.0001, 0.1)),
        form_point("A", "B", "M4", 250, figure(1.0, 0.1), failed("unstable fit: pole at 0"), figure(1.0, 0.1)),
    };
    const std::vector<FormSummary> summary = summarise_forms(points);
    print(summary);
    ASSERT_EQ(summary.size(), 6u);

    const FormSummary& table = row_of(summary, Form::table, "same cell", "M4 and M5");
    EXPECT_EQ(table.noise.points, 2);
    EXPECT_EQ(table.noise.points_met, 2);
    EXPECT_EQ(table.points_peak_met, 2);
    EXPECT_EQ(table.points_time_met, 2);
    EXPECT_EQ(table.noise.cases_met, 1);

    const FormSummary& behavioural = row_of(summary, Form::behavioural, "same cell", "M4 and M5");
    EXPECT_EQ(behavioural.noise.points_met, 0);
    EXPECT_EQ(behavioural.points_peak_met, 1);
    EXPECT_EQ(behavioural.points_time_met, 1);
    EXPECT_EQ(behavioural.noise.cases_met, 0);

    const FormSummary& fitted = row_of(summary, Form::fitted, "same cell", "M4 and M5");
    EXPECT_EQ(fitted.noise.points_met, 0);
    EXPECT_EQ(fitted.points_peak_met, 1);
    EXPECT_EQ(fitted.points_time_met, 1);

    // A point that a model could not give is judged, misses and has no worst
    const FormSummary& mixed = row_of(summary, Form::behavioural, "mixed", "M4 and M5");
    EXPECT_EQ(mixed.noise.points, 1);
    EXPECT_EQ(mixed.noise.points_met, 0);
    EXPECT_EQ(mixed.points_peak_met, 0);
    EXPECT_EQ(mixed.noise.cases_met, 0);
    EXPECT_FALSE(mixed.noise.peak_error.seen);
    EXPECT_EQ(row_of(summary, Form::fitted, "mixed", "M4 and M5").noise.cases_met, 1);
}

// A point whose ngspice run failed has no value in any form
TEST(FormsSummary, FailedNgspicePoint) {
    FormPoint point = form_point("A", "A", "M9", 2400, figure(1.0, 0.1), figure(1.0, 0.1), figure(1.0, 0.1));
    point.spice = LadderFigures{};
    point.spice.failure = "deck noise_x, point M9_L2400: measure twin_end is missing";
    for (Form form : kForms) EXPECT_FALSE(judge_form(point, form).has_value) << form_name(form);
    const std::vector<FormSummary> summary = summarise_forms({point});
    for (const FormSummary& row : summary) {
        EXPECT_EQ(row.noise.points, 1);
        EXPECT_EQ(row.noise.points_met, 0);
    }
}

// Read a behavioural run's far end in the model's time, and fail every figure that cannot be trusted
TEST(BehaviouralFigure, ReadsAndFails) {
    const model::BehaviouralSpec spec = behavioural_spec();
    const FormFigure good = behavioural_figure(behavioural_result(), spec);
    std::cout << fmt::format("  peak {:.1f} mV, window midpoint {:.1f} ps\n", good.peak * 1e3, good.time * 1e12);
    ASSERT_TRUE(good.ok) << good.failure;
    EXPECT_NEAR(good.peak, 0.25, 1e-15);
    EXPECT_NEAR(good.time, 510e-12, 1e-24);

    // A window end just inside the last two steps, and just before them
    spice::Result late = behavioural_result();
    late.measures["twin_end"] = spec.stop_time - 2 * spec.max_step;
    FormFigure figure_of = behavioural_figure(late, spec);
    EXPECT_FALSE(figure_of.ok);
    EXPECT_NE(figure_of.failure.find("still open at the stop time"), std::string::npos) << figure_of.failure;
    late.measures["twin_end"] = spec.stop_time - 2.001 * spec.max_step;
    EXPECT_TRUE(behavioural_figure(late, spec).ok);

    // A peak at the stop time
    late = behavioural_result();
    late.measures["tpeak"] = late.measures["twin_end"] = spec.stop_time - spec.max_step;
    figure_of = behavioural_figure(late, spec);
    EXPECT_NE(figure_of.failure.find("noise peak at the stop time"), std::string::npos) << figure_of.failure;

    // A window on either side of the peak
    for (const auto& [start, end] : std::vector<std::pair<double, double>>{{601e-12, 680e-12}, {540e-12, 599e-12}}) {
        spice::Result outside = behavioural_result();
        outside.measures["twin_start"] = start;
        outside.measures["twin_end"] = end;
        figure_of = behavioural_figure(outside, spec);
        EXPECT_FALSE(figure_of.ok);
        EXPECT_NE(figure_of.failure.find("does not hold the peak"), std::string::npos) << figure_of.failure;
    }

    // A missing or garbled measure, and a failed run
    spice::Result missing = behavioural_result();
    missing.measures.erase("twin_start");
    figure_of = behavioural_figure(missing, spec);
    EXPECT_FALSE(figure_of.ok);
    EXPECT_NE(figure_of.failure.find("twin_start"), std::string::npos) << figure_of.failure;
    spice::Result garbled = behavioural_result();
    garbled.measures["vpeak"] = std::nan("");
    EXPECT_FALSE(behavioural_figure(garbled, spec).ok);
    spice::Result failed_run = behavioural_result();
    failed_run.ok = false;
    failed_run.failure = "deck forms_x, point table: Error: v(a0) leaves the output_voltage grid";
    EXPECT_EQ(behavioural_figure(failed_run, spec).failure, failed_run.failure);
}

// A pair takes the driver terms of its aggressor and the R_d of its victim, whichever way round
TEST(FittedForm, PairTerms) {
    model::DriverTerms first{1000, 30e-12, 5e-12, 2000, 0.1};
    model::DriverTerms second{400, 12e-12, 2e-12, 7000, -0.2};
    const model::DriverTerms one = pair_terms(first, second);
    EXPECT_EQ(one.source_resistance, 1000);
    EXPECT_EQ(one.edge, 30e-12);
    EXPECT_EQ(one.start, 5e-12);
    EXPECT_EQ(one.time_scale, 0.1);
    EXPECT_EQ(one.holding_resistance, 7000);
    const model::DriverTerms other = pair_terms(second, first);
    EXPECT_EQ(other.source_resistance, 400);
    EXPECT_EQ(other.time_scale, -0.2);
    EXPECT_EQ(other.holding_resistance, 2000);
    EXPECT_EQ(kFittedModel.form, model::PadeForm::paper);
    EXPECT_TRUE(kFittedModel.time_scale);
}

// Every row has the header's columns; a figure a point lacks is empty and its status says why
TEST(FormsCsv, RowsAndStatus) {
    const std::string header = forms_csv_header();
    std::cout << "  " << header;
    const size_t width = columns(header.substr(0, header.size() - 1));
    EXPECT_EQ(width, 9u + 3u * 7u);

    const FormPoint point = form_point("A", "B", "M2", 1000, figure(1.25, 0.5), failed("ngspice \"stopped\", at 2e-14 s"),
                                       figure(15.0001, 0.1));
    const std::string row = forms_csv_row(point);
    std::cout << "  " << row;
    EXPECT_EQ(columns(row.substr(0, row.size() - 1)), width);
    EXPECT_NE(row.find("A,B,rise,M2,1000,20,200.0000,500.000,\"ok\",201.2500,512.500,1.2500,0.5000,1,1,\"ok\""), std::string::npos);
    EXPECT_NE(row.find(",,,,,,\"ngspice 'stopped', at 2e-14 s\""), std::string::npos);
    EXPECT_NE(row.find("15.0001,0.1000,0,1,\"ok\""), std::string::npos);

    FormPoint lost = point;
    lost.spice = LadderFigures{};
    lost.spice.failure = "deck noise_x: measure tin is missing";
    const std::string failed_row = forms_csv_row(lost);
    std::cout << "  " << failed_row;
    EXPECT_NE(failed_row.find("A,B,rise,M2,1000,20,,,\"failed: deck noise_x: measure tin is missing\",201.2500,512.500,,,,,\"ok\""),
              std::string::npos);
}

// A cost row has the header's columns, the table form with no cache setting
TEST(FormsCsv, CostRows) {
    const std::string header = forms_cost_header();
    std::cout << "  " << header;
    FormCost cost;
    cost.form = "behavioural";
    cost.points = 198;
    cost.decks_simulated = 186;
    cost.decks_cached = 12;
    cost.time_points = 539531.4;
    cost.ngspice_seconds = 164.04;
    cost.wall_seconds = 56.06;
    cost.jobs = 3;
    cost.cache = "off";
    const std::string row = forms_cost_row(cost);
    std::cout << "  " << row;
    EXPECT_EQ(row, "behavioural,198,186,12,539531,164.0,56.1,3,off\n");
    EXPECT_EQ(columns(row.substr(0, row.size() - 1)), columns(header.substr(0, header.size() - 1)));
    FormCost table;
    table.form = "table";
    table.points = 198;
    table.jobs = 3;
    EXPECT_EQ(forms_cost_row(table), "table,198,0,0,0,0.0,0.0,3,\n");
}

// The forms run takes the bench's cases in the bench's order
TEST(FormsRun, BenchCasesAndLines) {
    const deck::Setting setting{kit::Kit::open("asap7"), root, kScratch.fresh("cases").string(), root + "/templates"};
    const NoiseSample sample = read_noise_sample("tests/cases/noise_sample.toml", root);
    std::map<std::string, deck::CellUse> uses;
    const std::vector<LadderCase> cases = ladder_cases(setting, sample, uses);
    ASSERT_EQ(cases.size(), 18u);
    EXPECT_EQ(cases[0].name(), "INVx1_ASAP7_75t_R/rise");
    EXPECT_EQ(cases[1].name(), "INVx1_ASAP7_75t_R/fall");
    EXPECT_EQ(cases[10].name(), "BUFx4_ASAP7_75t_R+INVx1_ASAP7_75t_R/rise");
    EXPECT_EQ(cases[17].name(), "XOR2x1_ASAP7_75t_R+INVx2_ASAP7_75t_R/fall");
    EXPECT_EQ(uses.size(), 5u) << "the receiver INVx1 is one of the drivers";

    // Bound the lines from a made-up start run
    model::StartRuns runs;
    runs.output_current = 100e-6;
    runs.holding_current = 20e-6;
    runs.holding_step = 10e-3;
    runs.unloaded_delay = 10e-12;
    runs.unloaded_slew = 8e-12;
    const wire::Stack stack = wire::read_stack(sample.stack, setting.kit);
    const std::vector<LadderPoint> points = ladder_points(sample, stack, false, runs, 0.5e-15, 0.7, 25);
    ASSERT_EQ(points.size(), 11u);
    EXPECT_EQ(points.front().where(), "M2 250 um");
    EXPECT_EQ(points.back().where(), "M9 2400 um");
    for (const LadderPoint& point : points) {
        EXPECT_DOUBLE_EQ(point.max_step, sample.input_slew / 20);
        EXPECT_GT(point.stop_time, kLadderInputStart + sample.input_slew / 0.8);
    }
}

// Missing, garbled and mismatched characterisation data stop the run before its folder is made
TEST(FormsRun, RefusesCharacterisationData) {
    const fs::path build = kScratch.fresh("characterisation");
    const deck::Setting setting{kit::Kit::open("asap7"), root, build.string(), root + "/templates"};
    const NoiseSample sample = read_noise_sample("tests/cases/noise_sample.toml", root);
    FormsOptions options;
    options.corner = "tt";
    options.run = "forms-test";
    options.jobs = 1;

    options.characterisation = "forms-test";
    EXPECT_ERROR_NAMING(run_forms(setting, sample, options), "run and its characterisation run are both forms-test");
    options.characterisation = "";
    EXPECT_ERROR_NAMING(run_forms(setting, sample, options), "no characterisation run");
    options.characterisation = "char-missing";
    EXPECT_ERROR_NAMING(run_forms(setting, sample, options), "char-missing/characterisation_tt.json", "not found");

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
    EXPECT_ERROR_NAMING(run_forms(setting, sample, options), "characterisation_tt.json", "corner ss", "forms run tt");
    data.corner = "tt";
    characterization::write_corner_data(data, (folder / "characterisation_tt.json").string());
    EXPECT_ERROR_NAMING(run_forms(setting, sample, options), "char-test", "holds no cell XOR2x1_ASAP7_75t_R");
    std::ofstream(folder / "characterisation_tt.json") << "{\"run\": \"char-test\", \"corner\": ";
    EXPECT_ERROR_NAMING(run_forms(setting, sample, options), "characterisation_tt.json");
    EXPECT_FALSE(fs::exists(build / "reports" / "forms-test")) << "the run's folder was made before its inputs were checked";
}
