// Noise model forms side by side
#include "bench/noise_forms.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <exception>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <thread>
#include <tuple>

#include <fmt/format.h>

#include "char/library.h"
#include "common/error.h"
#include "deck/ladder_deck.h"
#include "model/table_driver.h"

namespace fs = std::filesystem;

namespace imtide::bench {

using characterization::CellData;
using characterization::CornerData;
using deck::CellUse;
using deck::Edge;
using deck::Setting;
using deck::edge_name;
using model::BehaviouralSpec;
using model::DriverTerms;
using model::FitResult;
using model::HoldingStage;
using model::Observation;
using model::TableDriver;
using model::TablePrediction;

std::string form_name(Form form) {
    switch (form) {
        case Form::table: return "table";
        case Form::behavioural: return "behavioural";
        case Form::fitted: return "fitted";
    }
    throw Error("unknown noise model form");
}

FormFigure behavioural_figure(const spice::Result& result, const BehaviouralSpec& spec) {
    FormFigure figure;
    model::BehaviouralRun run;
    try {
        run = model::read_behavioural(result, spec);
    } catch (const Error& error) {
        figure.failure = error.what();
        return figure;
    }

    // Fail a peak or a window that reaches the stop time, and a window that does not hold the peak
    const double end = spec.stop_time - 2 * spec.max_step - spec.start;
    const model::PeakWindow& far = run.far;
    const std::vector<double> times{far.sample_time, far.window_start, far.window_end};
    if (std::any_of(times.begin(), times.end(), [](double time) { return !std::isfinite(time); }) || !std::isfinite(far.value)) {
        figure.failure = fmt::format("deck {}: a far-end measure is not a number", spec.title);
        return figure;
    }
    if (far.sample_time >= end) {
        figure.failure = fmt::format("deck {}: noise peak at the stop time {:g} s", spec.title, spec.stop_time);
        return figure;
    }
    if (far.window_end >= end) {
        figure.failure =
            fmt::format("deck {}: the 1 mV window around the peak is still open at the stop time {:g} s", spec.title, spec.stop_time);
        return figure;
    }
    if (!(far.window_start <= far.sample_time && far.sample_time <= far.window_end)) {
        figure.failure = fmt::format("deck {}: window {:g} to {:g} s does not hold the peak at {:g} s", spec.title, far.window_start,
                                     far.window_end, far.sample_time);
        return figure;
    }
    figure.ok = true;
    figure.peak = std::fabs(far.value);
    figure.time = far.time();
    return figure;
}

DriverTerms pair_terms(const DriverTerms& aggressor, const DriverTerms& victim) {
    DriverTerms terms = aggressor;
    terms.holding_resistance = victim.holding_resistance;
    return terms;
}

std::string FormPoint::where() const {
    return fmt::format("{}/{} {} {:g} um", aggressor == victim ? aggressor : aggressor + "+" + victim, edge, layer, length * 1e6);
}

JudgedPoint judge_form(const FormPoint& point, Form form) {
    const FormFigure& figure = point.figures[static_cast<size_t>(form)];
    JudgedPoint judged;
    judged.where = fmt::format("{} {:g} um", point.layer, point.length * 1e6);
    judged.layer = point.layer;
    judged.has_value = point.spice.ok && figure.ok;
    if (judged.has_value) judged.error = model::point_error(figure.peak, figure.time, point.spice.peak, point.spice.time);
    return judged;
}

std::vector<FormSummary> summarise_forms(const std::vector<FormPoint>& points) {
    std::vector<FormSummary> summary;
    for (Form form : kForms) {
        // Group the points by case in the order of their first point
        std::vector<JudgedCase> cases;
        std::map<std::tuple<std::string, std::string, std::string>, size_t> index;
        std::map<std::pair<std::string, std::string>, std::pair<int, int>> met;   // kind and class: peak, time
        for (const FormPoint& point : points) {
            const auto key = std::make_tuple(point.aggressor, point.victim, point.edge);
            auto found = index.find(key);
            if (found == index.end()) {
                found = index.emplace(key, cases.size()).first;
                cases.push_back({point.aggressor, point.victim, point.edge, {}, ""});
            }
            const JudgedPoint judged = judge_form(point, form);
            cases[found->second].points.push_back(judged);
            std::pair<int, int>& counts = met[{point.aggressor == point.victim ? "same cell" : "mixed", layer_class(point.layer)}];
            counts.first += judged.has_value && judged.error.peak_met();
            counts.second += judged.has_value && judged.error.time_met();
        }
        for (const NoiseSummary& row : summarise_noise(cases)) {
            const std::pair<int, int>& counts = met.at({row.kind, row.layer_class});
            summary.push_back({form, row, counts.first, counts.second});
        }
    }
    return summary;
}

namespace {

std::string figure_text(bool present, double value, double scale, int digits) {
    return present ? fmt::format("{:.{}f}", value * scale, digits) : "";
}

std::string quoted(std::string text) {
    std::replace(text.begin(), text.end(), '"', '\'');
    std::replace(text.begin(), text.end(), '\n', ' ');
    return "\"" + text + "\"";
}

}  // namespace

std::string forms_csv_header() {
    std::string header = "aggressor,victim,edge,layer,length_um,segments,spice_peak_mv,spice_time_ps,spice_status";
    for (Form form : kForms)
        for (const char* column : {"peak_mv", "time_ps", "peak_error_mv", "time_ratio", "peak_met", "time_met", "status"})
            header += fmt::format(",{}_{}", form_name(form), column);
    return header + "\n";
}

std::string forms_csv_row(const FormPoint& point) {
    std::string row = fmt::format("{},{},{},{},{:g},{},{},{},{}", point.aggressor, point.victim, point.edge, point.layer,
                                  point.length * 1e6, point.segments, figure_text(point.spice.ok, point.spice.peak, 1e3, 4),
                                  figure_text(point.spice.ok, point.spice.time, 1e12, 3),
                                  quoted(point.spice.ok ? "ok" : "failed: " + point.spice.failure));
    for (Form form : kForms) {
        const FormFigure& figure = point.figures[static_cast<size_t>(form)];
        const JudgedPoint judged = judge_form(point, form);
        const bool value = judged.has_value;
        row += fmt::format(",{},{},{},{},{},{},{}", figure_text(figure.ok, figure.peak, 1e3, 4), figure_text(figure.ok, figure.time, 1e12, 3),
                           figure_text(value, judged.error.peak, 1e3, 4), figure_text(value, judged.error.time_ratio, 1, 4),
                           value ? (judged.error.peak_met() ? "1" : "0") : "", value ? (judged.error.time_met() ? "1" : "0") : "",
                           quoted(figure.ok ? "ok" : figure.failure));
    }
    return row + "\n";
}

std::string forms_cost_header() {
    return "form,points,decks_simulated,decks_cached,time_points,ngspice_cpu_s,wall_s,jobs,cache\n";
}

std::string forms_cost_row(const FormCost& cost) {
    return fmt::format("{},{},{},{},{:.0f},{:.1f},{:.1f},{},{}\n", cost.form, cost.points, cost.decks_simulated, cost.decks_cached,
                       cost.time_points, cost.ngspice_seconds, cost.wall_seconds, cost.jobs, cost.cache);
}

namespace {

using Clock = std::chrono::steady_clock;

double seconds_since(Clock::time_point start) { return std::chrono::duration<double>(Clock::now() - start).count(); }

// Run a task for every index on up to `jobs` threads; each index is handled
// by exactly one thread
void for_each_index(size_t count, int jobs, const std::function<void(size_t)>& task) {
    const int threads = std::max(1, std::min(jobs, static_cast<int>(count)));
    std::vector<std::exception_ptr> errors(threads);
    std::vector<std::thread> pool;
    for (int t = 0; t < threads; ++t)
        pool.emplace_back([&, t] {
            try {
                for (size_t i = t; i < count; i += threads) task(i);
            } catch (...) {
                errors[t] = std::current_exception();
            }
        });
    for (std::thread& thread : pool) thread.join();
    for (const std::exception_ptr& error : errors)
        if (error) std::rethrow_exception(error);
}

const CellData* find_cell(const CornerData& data, const std::string& name) {
    for (const CellData& cell : data.cells)
        if (cell.name == name) return &cell;
    return nullptr;
}

// Table-form inputs of one case, or why it has none
struct TableInputs {
    TableDriver driver;
    double shift = 0;
    HoldingStage holding;
    double far_capacitance = 0;   // receiver pin from the characterisation data
    std::string failure;
};

// One case with its judged points and the fitted form's inputs
struct FormCase {
    LadderCase ladder;
    TableInputs table;
    double fit_capacitance = 0;   // receiver pin from the start runs, as the first release fitted with
    std::vector<LadderPoint> points, training;
    std::vector<size_t> rows;     // index of each judged point in the run's points
    std::vector<LadderFigures> training_figures;
    FitResult fit;
    bool fitted = false;
    std::string fit_failure;
};

// Ladder decks of a set of points, grouped as the bench groups them
struct DeckSet {
    std::vector<spice::Deck> decks;
    std::vector<std::vector<std::pair<size_t, size_t>>> members;   // (case, point)
    double time_points = 0;
};

DeckSet ladder_decks(const Setting& setting, const kit::Corner& corner, double input_slew, const std::vector<FormCase>& cases,
                     bool training) {
    DeckSet set;
    std::map<std::string, std::vector<std::pair<size_t, size_t>>> groups;
    for (size_t c = 0; c < cases.size(); ++c) {
        const std::vector<LadderPoint>& points = training ? cases[c].training : cases[c].points;
        for (size_t p = 0; p < points.size(); ++p) {
            groups[ladder_group(cases[c].ladder, points[p])].emplace_back(c, p);
            set.time_points += points[p].stop_time / points[p].max_step;
        }
    }
    for (const auto& [key, group] : groups) {
        std::vector<const LadderPoint*> points;
        for (auto [c, p] : group) points.push_back(training ? &cases[c].training[p] : &cases[c].points[p]);
        set.decks.push_back(ladder_deck(setting, corner, input_slew, cases[group.front().first].ladder, points));
        set.members.push_back(group);
    }
    return set;
}

FormCost cost_of(const std::string& form, const spice::RunTotals& totals, double time_points, double wall,
                 const spice::RunnerOptions& runner, int jobs) {
    FormCost cost;
    cost.form = form;
    cost.jobs = jobs;
    cost.cache = runner.use_cache ? "on" : "off";
    cost.points = totals.points;
    cost.decks_simulated = totals.decks_simulated;
    cost.decks_cached = totals.decks_cached;
    cost.time_points = time_points;
    cost.ngspice_seconds = totals.ngspice_cpu_seconds;
    cost.wall_seconds = wall;
    return cost;
}

std::string table_failure(const TablePrediction& prediction) {
    return (prediction.unstable ? "unstable fit: " : "model failed: ") + prediction.reason;
}

std::string worst_text(const Worst& worst, const std::string& unit) {
    return worst.seen ? fmt::format("{:.2f}{} ({})", worst.value, unit, worst.where) : "no value";
}

void write_report(const FormsRun& run, const NoiseSample& sample, const FormsOptions& options, const std::string& stack_name) {
    const std::string corner = options.corner;
    std::ofstream csv(fmt::format("{}/forms_{}.csv", run.folder, corner));
    csv << forms_csv_header();
    for (const FormPoint& point : run.points) csv << forms_csv_row(point);
    csv.close();
    std::ofstream costs(fmt::format("{}/forms_cost_{}.csv", run.folder, corner));
    costs << forms_cost_header();
    for (const FormCost& cost : run.costs) costs << forms_cost_row(cost);
    costs.close();
    if (!csv || !costs) throw Error(fmt::format("cannot write the forms tables in {}", run.folder));

    std::ofstream md(fmt::format("{}/forms_{}.md", run.folder, corner));
    md << fmt::format("# Noise model forms at {}\n\n", corner);
    md << fmt::format("Run `{}` of sample {} on the characterisation data of run `{}`, stack {}, input slew {:g} ps. Each model is "
                      "judged on the bench's own points against the same transistor-level ngspice runs, with {:g} mV and {:g} % "
                      "or {:g} ps of the peak time.\n\n",
                      options.run, sample.source, options.characterisation, stack_name, sample.input_slew * 1e12,
                      model::NoiseBounds::peak * 1e3, model::NoiseBounds::time_fraction * 100,
                      model::NoiseBounds::time_floor * 1e12);

    md << "| Model | Aggressor | Load | Victim |\n|---|---|---|---|\n";
    md << "| table | `dc_current` tables and Miller capacitances, input shifted to the cell's own delay | two-branch RC load "
          "matching five driving-point moments, delayed Pade transfer | R_d from its own holding stage, iterated with the "
          "glitch |\n";
    md << "| behavioural | the same tables as B sources in ngspice, the same input shift | the full coupled ladder | a resistor "
          "of the table form's converged R_d |\n";
    md << "| fitted | Thevenin ramp (R_th, t_r, t0, kappa) fitted per same-cell arc on M4 and M7 at 100, 400 and 1600 um | the "
          "paper's Pade form of the full ladder | R_d fitted on the victim's own arc |\n\n";

    // Say what each form cost
    md << "## Cost\n\n| Form | ngspice points | Decks simulated | Decks from the cache | Time points | ngspice CPU (s) | Wall (s) "
          "| Workers | Cache |\n|---|---|---|---|---|---|---|---|---|\n";
    for (const FormCost& cost : run.costs)
        md << fmt::format("| {} | {} | {} | {} | {:.0f} | {:.1f} | {:.1f} | {} | {} |\n", cost.form, cost.points, cost.decks_simulated,
                          cost.decks_cached, cost.time_points, cost.ngspice_seconds, cost.wall_seconds, cost.jobs, cost.cache);
    md << "\nThe table row counts model points and model threads. The fitted row holds its training runs, its fits and its "
          "predictions.\n\n";

    // Sum up each form by kind and layer class
    md << "## Summary\n\nA case is met in a layer class when every one of its points there is met on both checks.\n\n";
    md << "| Model | Kind | Layer class | Points | Met on both | Met on peak | Met on time | Cases met | Worst peak error | "
          "Worst time ratio |\n|---|---|---|---|---|---|---|---|---|---|\n";
    for (const FormSummary& row : run.summary)
        md << fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} of {} | {} | {} |\n", form_name(row.form), row.noise.kind,
                          row.noise.layer_class, row.noise.points, row.noise.points_met, row.points_peak_met,
                          row.points_time_met, row.noise.cases_met, row.noise.cases, worst_text(row.noise.peak_error, " mV"),
                          worst_text(row.noise.time_ratio, ""));

    // List what no model could give
    md << "\n## Points without a value\n\n";
    if (!run.spice_failures.empty()) {
        md << fmt::format("{} transistor points failed in ngspice:\n\n", run.spice_failures.size());
        for (const std::string& failure : run.spice_failures) md << "- " << failure << "\n";
        md << "\n";
    }
    for (Form form : kForms) {
        const std::vector<std::string>& failures = run.failures[static_cast<size_t>(form)];
        md << fmt::format("The {} model gave no value at {} points{}\n", form_name(form), failures.size(), failures.empty() ? "." : ":");
        if (!failures.empty()) md << "\n";
        for (const std::string& failure : failures) md << "- " << failure << "\n";
        md << "\n";
    }

    // Write every point
    md << "## Points\n\nTimes are window midpoints from the 50 % crossing of the aggressor's input.\n\n";
    md << "| Point | n | ngspice peak (mV) | ngspice time (ps) | table peak error (mV) | table time ratio | behavioural peak "
          "error (mV) | behavioural time ratio | fitted peak error (mV) | fitted time ratio |\n"
          "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const FormPoint& point : run.points) {
        md << fmt::format("| {} | {} | {} | {} ", point.where(), point.segments, figure_text(point.spice.ok, point.spice.peak, 1e3, 2),
                          figure_text(point.spice.ok, point.spice.time, 1e12, 1));
        for (Form form : kForms) {
            const JudgedPoint judged = judge_form(point, form);
            const std::string missing = point.spice.ok ? "failed" : "";
            md << fmt::format("| {} | {} ", judged.has_value ? fmt::format("{:.2f}", judged.error.peak * 1e3) : missing,
                              judged.has_value ? fmt::format("{:.2f}", judged.error.time_ratio) : missing);
        }
        md << "|\n";
    }
    if (!md) throw Error(fmt::format("cannot write forms_{}.md in {}", corner, run.folder));
}

}  // namespace

FormsRun run_forms(const Setting& setting, const NoiseSample& sample, const FormsOptions& options) {
    const kit::Corner corner = setting.kit.corner(options.corner);
    const double vdd = corner.header.voltage;
    const double temperature = deck::wire_temperature(corner, std::nullopt).value;
    const wire::Stack stack = wire::read_stack(sample.stack, setting.kit);
    const int threads = options.jobs > 0 ? options.jobs : static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));

    // Read the characterisation data of the corner
    if (options.characterisation.empty()) throw Error("forms: no characterisation run given");
    if (options.characterisation == options.run)
        throw Error(fmt::format("forms: the run and its characterisation run are both {}", options.run));
    const std::string data_path =
        fmt::format("{}/characterisation_{}.json", deck::report_folder(setting, options.characterisation), corner.name);
    const CornerData data = characterization::read_corner_data(data_path);
    if (data.corner != corner.name)
        throw Error(fmt::format("{}: characterisation data of corner {}, the forms run {}", data_path, data.corner, corner.name));
    std::cerr << fmt::format("forms: characterisation data of run {} from {}\n", data.run, data_path);

    // Resolve the cases as the bench does and give each its table inputs
    std::map<std::string, CellUse> uses;
    const std::vector<LadderCase> ladders = ladder_cases(setting, sample, uses);
    for (const LadderCase& ladder : ladders)
        for (const std::string& name : {ladder.aggressor, ladder.victim, ladder.receiver.cell.name})
            if (!find_cell(data, name))
                throw Error(fmt::format("{}: characterisation run {} holds no cell {}, which sample {} needs", data_path,
                                        options.characterisation, name, sample.source));
    std::vector<FormCase> cases;
    for (const LadderCase& ladder : ladders) {
        FormCase item;
        item.ladder = ladder;
        const bool rise = ladder.edge == Edge::rise;
        try {
            item.table.driver =
                model::table_driver(data, ladder.aggressor, ladder.use.input, ladder.use.side, rise, sample.input_slew, vdd);
            item.table.shift = model::input_shift(item.table.driver, sample.input_slew, vdd);
            item.table.holding =
                model::holding_stage(data, ladder.victim, ladder.victim_use.input, ladder.victim_use.side, !rise, vdd);
        } catch (const Error& error) {
            item.table.failure = error.what();
            std::cerr << fmt::format("forms: no table inputs for {}: {}\n", ladder.name(), item.table.failure);
        }
        const CellData& receiver = *find_cell(data, ladder.receiver.cell.name);
        const auto pin = receiver.capacitance.find(ladder.receiver.input);
        if (pin == receiver.capacitance.end())
            throw Error(fmt::format("{}: receiver {} has no capacitance of pin {}", data_path, receiver.name, ladder.receiver.input));
        item.table.far_capacitance = rise ? pin->second.rise : pin->second.fall;
        cases.push_back(item);
    }

    FormsRun run;
    run.folder = deck::fresh_report_folder(setting, options.run);
    spice::RunnerOptions runner;
    runner.root = setting.root;
    runner.build = setting.build;
    runner.jobs = threads;
    runner.init = deck::runner_init(setting);

    // Run the start decks that bound the ladders and start the fits
    std::vector<CellUse> all;
    for (const auto& [name, use] : uses) all.push_back(use);
    runner.label = fmt::format("forms {}", corner.name);
    const model::Characterization figures = model::characterize(setting, corner, all, sample.input_slew, runner);
    for (const std::string& failure : figures.failures) std::cerr << "forms: failed " << failure << "\n";
    if (!figures.failures.empty())
        throw Error(fmt::format("forms: {} start runs failed, so no ladder can be bounded", figures.failures.size()));

    // Build the bench's points, and the training lines of every same-cell arc
    NoiseSample training_sample = sample;
    training_sample.lines.clear();
    for (const std::string& layer : kTrainingLayers) training_sample.lines.push_back({layer, kTrainingLengths, true, false});
    for (FormCase& item : cases) {
        LadderCase& ladder = item.ladder;
        ladder.runs = figures.cells.at(ladder.aggressor).runs(ladder.edge);
        item.fit_capacitance = figures.cells.at(ladder.receiver.cell.name).pin_capacitance;
        item.points = ladder_points(sample, stack, ladder.pair(), ladder.runs, item.fit_capacitance, vdd, temperature);
        if (!ladder.pair())
            item.training = ladder_points(training_sample, stack, false, ladder.runs, item.fit_capacitance, vdd, temperature);
        for (const LadderPoint& ladder_point : item.points) {
            FormPoint point;
            point.aggressor = ladder.aggressor;
            point.victim = ladder.victim;
            point.edge = edge_name(ladder.edge);
            point.layer = ladder_point.layer;
            point.length = ladder_point.length;
            point.segments = ladder_point.line.segments.size();
            item.rows.push_back(run.points.size());
            run.points.push_back(point);
        }
    }
    std::cerr << fmt::format("forms: {} points in {} cases\n", run.points.size(), cases.size());

    // Run the transistor decks of the bench's points
    spice::RunTotals totals;
    runner.totals = &totals;
    Clock::time_point start = Clock::now();
    const DeckSet judged = ladder_decks(setting, corner, sample.input_slew, cases, false);
    runner.label = fmt::format("forms {} ladders", corner.name);
    const std::vector<std::vector<spice::Result>> judged_results = spice::run(judged.decks, runner);
    for (size_t d = 0; d < judged.decks.size(); ++d)
        for (size_t k = 0; k < judged.members[d].size(); ++k) {
            auto [c, p] = judged.members[d][k];
            const LadderPoint& ladder_point = cases[c].points[p];
            FormPoint& point = run.points[cases[c].rows[p]];
            point.spice = ladder_figures(judged_results[d][k], judged.decks[d].name, cases[c].ladder.edge == Edge::rise ? 0.0 : vdd,
                                         ladder_point.stop_time, ladder_point.max_step);
            if (!point.spice.ok) run.spice_failures.push_back(point.where() + ": " + point.spice.failure);
        }
    run.costs.push_back(cost_of("transistor", totals, judged.time_points, seconds_since(start), runner, threads));

    // Predict every point from the tables
    start = Clock::now();
    std::vector<TablePrediction> predictions(run.points.size());
    std::vector<std::pair<size_t, size_t>> tasks;
    for (size_t c = 0; c < cases.size(); ++c)
        for (size_t p = 0; p < cases[c].points.size(); ++p) tasks.emplace_back(c, p);
    std::cerr << fmt::format("forms: predicting {} points from the tables on {} threads\n", tasks.size(), threads);
    for_each_index(tasks.size(), threads, [&](size_t task) {
        const auto [c, p] = tasks[task];
        const FormCase& item = cases[c];
        TablePrediction& prediction = predictions[item.rows[p]];
        if (!item.table.failure.empty()) {
            prediction.reason = "table inputs: " + item.table.failure;
            return;
        }
        try {
            prediction = model::predict_table(item.points[p].line,
                                              model::TableCase{&item.table.driver, &item.table.holding, item.table.far_capacitance,
                                                               sample.input_slew, vdd, item.table.shift});
        } catch (const Error& error) {
            prediction = TablePrediction{};
            prediction.reason = error.what();
        }
    });
    for (size_t row = 0; row < run.points.size(); ++row) {
        FormFigure& figure = run.points[row].figures[static_cast<size_t>(Form::table)];
        figure.ok = predictions[row].ok;
        figure.peak = predictions[row].peak;
        figure.time = predictions[row].time;
        if (!figure.ok) figure.failure = table_failure(predictions[row]);
    }
    FormCost table_cost;
    table_cost.form = form_name(Form::table);
    table_cost.points = static_cast<int>(tasks.size());
    table_cost.wall_seconds = seconds_since(start);
    table_cost.jobs = threads;
    run.costs.push_back(table_cost);

    // Run the table form's drivers into the full ladder, R_d and input shift as it found them
    start = Clock::now();
    const double full = sample.input_slew / 0.8;
    std::vector<spice::Deck> behavioural_decks;
    std::vector<BehaviouralSpec> specs;
    std::vector<size_t> behavioural_rows;
    double behavioural_time_points = 0;
    for (const auto& [c, p] : tasks) {
        const FormCase& item = cases[c];
        const size_t row = item.rows[p];
        FormFigure& figure = run.points[row].figures[static_cast<size_t>(Form::behavioural)];
        if (!predictions[row].ok) {
            figure.failure = "no converged R_d, because the table form failed";
            continue;
        }
        const LadderPoint& ladder_point = item.points[p];
        const double lead = std::max(0.0, -item.table.shift);
        BehaviouralSpec spec;
        spec.title = fmt::format("forms_{}{}_{}_{}_{}_L{:g}", item.ladder.aggressor, item.ladder.pair() ? "_on_" + item.ladder.victim : "",
                                 corner.name, edge_name(item.ladder.edge), ladder_point.layer, ladder_point.length * 1e6);
        spec.driver = item.table.driver;
        spec.line = ladder_point.line;
        spec.holding_resistance = predictions[row].holding_resistance;
        spec.far_capacitance = item.table.far_capacitance;
        spec.vdd = vdd;
        spec.input_slew = sample.input_slew;
        spec.shift = item.table.shift;
        spec.start = kLadderInputStart + full / 2 + lead;
        spec.max_step = ladder_point.max_step;
        spec.stop_time = ladder_point.stop_time + lead;
        try {
            behavioural_decks.push_back(model::behavioural_deck(setting, spec));
        } catch (const Error& error) {
            figure.failure = fmt::format("deck {}: {}", spec.title, error.what());
            continue;
        }
        behavioural_time_points += spec.stop_time / spec.max_step;
        specs.push_back(spec);
        behavioural_rows.push_back(row);
    }
    runner.label = fmt::format("forms {} behavioural", corner.name);
    runner.use_cache = options.use_cache;
    const std::vector<std::vector<spice::Result>> behavioural_results = spice::run(behavioural_decks, runner);
    for (size_t d = 0; d < behavioural_decks.size(); ++d)
        run.points[behavioural_rows[d]].figures[static_cast<size_t>(Form::behavioural)] =
            behavioural_figure(behavioural_results[d].at(0), specs[d]);
    run.costs.push_back(
        cost_of(form_name(Form::behavioural), totals, behavioural_time_points, seconds_since(start), runner, threads));

    // Run the training lines of every same-cell arc
    start = Clock::now();
    const DeckSet training = ladder_decks(setting, corner, sample.input_slew, cases, true);
    runner.label = fmt::format("forms {} training", corner.name);
    const std::vector<std::vector<spice::Result>> training_results = spice::run(training.decks, runner);
    const spice::RunTotals training_totals = totals;
    for (FormCase& item : cases) item.training_figures.resize(item.training.size());
    for (size_t d = 0; d < training.decks.size(); ++d)
        for (size_t k = 0; k < training.members[d].size(); ++k) {
            auto [c, p] = training.members[d][k];
            const LadderPoint& ladder_point = cases[c].training[p];
            LadderFigures& figures_of = cases[c].training_figures[p];
            figures_of = ladder_figures(training_results[d][k], training.decks[d].name,
                                        cases[c].ladder.edge == Edge::rise ? 0.0 : vdd, ladder_point.stop_time, ladder_point.max_step);
            if (!figures_of.ok)
                run.spice_failures.push_back(fmt::format("training {} {}: {}", cases[c].ladder.name(), ladder_point.where(),
                                                         figures_of.failure));
        }

    // Fit each same-cell arc on its training lines
    std::vector<size_t> arcs;
    for (size_t c = 0; c < cases.size(); ++c)
        if (!cases[c].ladder.pair()) arcs.push_back(c);
    std::cerr << fmt::format("forms: fitting {} arcs on {} threads\n", arcs.size(), threads);
    for_each_index(arcs.size(), threads, [&](size_t index) {
        FormCase& item = cases[arcs[index]];
        std::vector<Observation> seen;
        for (size_t p = 0; p < item.training.size(); ++p) {
            const LadderFigures& observed = item.training_figures[p];
            if (!observed.ok) {
                item.fit_failure = fmt::format("training point {} failed", item.training[p].where());
                return;
            }
            seen.push_back({item.training[p].where(), item.training[p].line, observed.peak, observed.time});
        }
        try {
            item.fit = model::fit_terms(seen, model::start_terms(item.ladder.runs, vdd), item.fit_capacitance, vdd, kFittedModel);
            item.fitted = true;
        } catch (const Error& error) {
            item.fit_failure = error.what();
        }
    });

    // Predict every point with the fitted terms; a pair takes its victim's R_d
    std::map<std::string, const FormCase*> fitted_arcs;
    for (size_t c : arcs) fitted_arcs[cases[c].ladder.aggressor + "/" + edge_name(cases[c].ladder.edge)] = &cases[c];
    auto arc_failure = [&](const std::string& arc, const std::string& role) -> std::string {
        const auto found = fitted_arcs.find(arc);
        if (found == fitted_arcs.end()) return fmt::format("{} arc {} is not a driver of the sample, so it was not fitted", role, arc);
        if (!found->second->fitted) return fmt::format("{} arc {} was not fitted: {}", role, arc, found->second->fit_failure);
        return "";
    };
    for (const FormCase& item : cases) {
        const std::string edge = edge_name(item.ladder.edge);
        std::string failure = arc_failure(item.ladder.aggressor + "/" + edge, "aggressor");
        if (failure.empty()) failure = arc_failure(item.ladder.victim + "/" + edge, "victim");
        for (size_t p = 0; p < item.points.size(); ++p) {
            FormFigure& figure = run.points[item.rows[p]].figures[static_cast<size_t>(Form::fitted)];
            if (!failure.empty()) {
                figure.failure = failure;
                continue;
            }
            const DriverTerms terms = pair_terms(fitted_arcs.at(item.ladder.aggressor + "/" + edge)->fit.terms,
                                                 fitted_arcs.at(item.ladder.victim + "/" + edge)->fit.terms);
            const model::Prediction prediction = model::predict(item.points[p].line, terms, item.fit_capacitance, vdd, kFittedModel);
            figure.ok = prediction.stable;
            figure.peak = prediction.peak;
            figure.time = prediction.time;
            if (!figure.ok) figure.failure = "unstable fit: " + prediction.reason;
        }
    }
    run.costs.push_back(
        cost_of(form_name(Form::fitted), training_totals, training.time_points, seconds_since(start), runner, threads));

    // List every point that a model could not give, then write the report
    for (Form form : kForms)
        for (const FormPoint& point : run.points) {
            const FormFigure& figure = point.figures[static_cast<size_t>(form)];
            if (!figure.ok) run.failures[static_cast<size_t>(form)].push_back(point.where() + ": " + figure.failure);
        }
    run.summary = summarise_forms(run.points);
    write_report(run, sample, options, fs::path(sample.stack).lexically_relative(setting.root).string());
    return run;
}

int forms_bench(const Setting& setting, const NoiseSample& sample, const FormsOptions& options) {
    const FormsRun run = run_forms(setting, sample, options);
    for (const std::string& failure : run.spice_failures) std::cerr << "forms: ngspice failed at " << failure << "\n";
    for (Form form : kForms)
        for (const std::string& failure : run.failures[static_cast<size_t>(form)])
            std::cerr << fmt::format("forms: {} model gave no value at {}\n", form_name(form), failure);

    // Print each form's totals over every kind and class
    fmt::print("forms_points = {}\n", run.points.size());
    fmt::print("forms_spice_failed = {}\n", run.spice_failures.size());
    for (Form form : kForms) {
        int met = 0, peak = 0, time = 0;
        for (const FormSummary& row : run.summary)
            if (row.form == form) {
                met += row.noise.points_met;
                peak += row.points_peak_met;
                time += row.points_time_met;
            }
        const std::string name = form_name(form);
        fmt::print("forms_{}_points_met = {}\nforms_{}_peak_met = {}\nforms_{}_time_met = {}\nforms_{}_no_value = {}\n", name, met, name,
                   peak, name, time, name, run.failures[static_cast<size_t>(form)].size());
    }
    for (const FormCost& cost : run.costs) {
        if (cost.form != form_name(Form::table)) fmt::print("forms_{}_ngspice_points = {}\n", cost.form, cost.points);
        fmt::print("forms_{}_wall_s = {:.1f}\n", cost.form, cost.wall_seconds);
    }
    std::cerr << fmt::format("forms: report in {}\n", run.folder);
    return run.spice_failures.empty() ? 0 : 1;
}

}  // namespace imtide::bench
