// Single-net noise study
#include "bench/study.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include <fmt/format.h>

#include "bench/noise.h"
#include "common/error.h"
#include "model/driver.h"

namespace fs = std::filesystem;

namespace imtide::bench {

using deck::CellUse;
using deck::Edge;
using deck::NoiseDeckSpec;
using deck::Setting;
using deck::WireTemperature;
using deck::edge_name;
using deck::fresh_report_folder;
using deck::noise_deck;
using deck::runner_init;
using deck::use_cell;
using deck::wire_temperature;
using model::Characterization;
using model::Prediction;
using model::StartRuns;
using model::characterize;
using model::line_edge;
using model::predict;

namespace {

std::string input_row(const std::string& name, const wire::Input& input, double scale, const std::string& unit) {
    return fmt::format("| {} | {:.6g} {} | {} |\n", name, input.value * scale, unit, input.source);
}

std::string join_names(const std::vector<std::string>& names) {
    std::string text;
    for (size_t i = 0; i < names.size(); ++i) text += (i == 0 ? "" : i + 1 == names.size() ? " and " : ", ") + names[i];
    return text;
}

std::string join_lengths(const std::vector<double>& lengths_um) {
    std::vector<std::string> names;
    for (double length : lengths_um) names.push_back(fmt::format("{:.6g}", length));
    return join_names(names);
}

}  // namespace

std::vector<std::string> own_model_drivers(const std::string& path, const NoiseSample& sample, const std::string& root) {
    if (!fs::exists(path)) return {};
    ModelOrigin origin;
    try {
        origin = read_model_origin(path);
    } catch (const Error& error) {
        throw Error(fmt::format("{}; remove its folder and the study builds it again", error.what()));
    }
    const double slew_ps = sample.input_slew * 1e12;
    const bool same = origin.sample == sample.source &&
                      origin.stack == fs::path(sample.stack).lexically_relative(root).string() &&
                      origin.pade == model::pade_form_name(sample.model.form) && origin.time_scale == sample.model.time_scale &&
                      std::fabs(origin.input_slew_ps - slew_ps) <= 1e-9 * slew_ps;
    return same ? origin.drivers : std::vector<std::string>{};
}

int noise_study(const Setting& setting, const StudyOptions& options) {
    const NoiseSample sample = read_noise_sample(options.sample, setting.root);
    const kit::Corner corner = setting.kit.corner(options.corner);
    const double vdd = corner.header.voltage;
    const wire::Stack stack = wire::read_stack((fs::path(setting.root) / options.stack).string(), setting.kit);
    const wire::LayerStack& layer = stack.layer(options.layer);
    const WireTemperature temperature = wire_temperature(corner, std::nullopt);

    // Wire values at the corner's temperature
    wire::PerUnitLength values = wire::per_unit_length(stack, options.layer, options.length, temperature.value);
    wire::check_passive(values, layer, options.length);

    // Check the models' run before the study's own folder is emptied, because the two may be one
    const std::string models_run = options.models.empty() ? "study-models-" + corner.name : options.models;
    if (models_run == options.run) throw Error(fmt::format("study: the study's run and its models' run are both {}", models_run));
    const std::string models = fmt::format("{}/reports/{}/drivers_{}.json", setting.build, models_run, corner.name);
    const kit::Cell driver_cell = setting.kit.cell(options.driver);
    if (!options.models.empty() && !fs::exists(models))
        throw Error(fmt::format("study: run {} has no driver models at {}; run the bench that makes them, or leave out "
                                "--models so that the study builds its own in run study-models-{}",
                                models_run, models, corner.name));
    const std::string folder = fresh_report_folder(setting, options.run);

    // Build or extend the study's own driver models
    if (options.models.empty()) {
        std::vector<std::string> drivers = own_model_drivers(models, sample, setting.root);
        if (std::find(drivers.begin(), drivers.end(), options.driver) == drivers.end()) {
            const std::string bench_receiver = sample.receiver_kind + "_ASAP7_75t_" + driver_cell.flavour;
            if (options.receiver != bench_receiver)
                throw Error(fmt::format("study: the bench of {} builds driver models with receiver {}, not {}", sample.source,
                                        bench_receiver, options.receiver));
            drivers.push_back(options.driver);
            NoiseSample own = sample;
            own.drivers = drivers;
            own.pairs.clear();
            own.narrowing = fmt::format("cut by the study to drivers {} and no pairs", join_names(drivers));
            std::cerr << fmt::format("study: building the driver models of {} in run {} from the bench's runs of {}\n",
                                     join_names(drivers), models_run, sample.source);
            NoiseOptions bench;
            bench.corner = corner.name;
            bench.run = models_run;
            bench.pending = setting.root + "/signoff/pending";
            bench.jobs = options.jobs;
            const NoiseRun built = run_noise(setting, own, bench);
            if (built.points_failed)
                throw Error(fmt::format("study: {} points of the bench failed, so there are no driver models; see {}",
                                        built.points_failed, built.folder));
        }
    }
    const ModelOrigin origin = read_model_origin(models);

    // Characterise the driver and the receiver
    spice::RunnerOptions runner;
    runner.root = setting.root;
    runner.build = setting.build;
    runner.jobs = options.jobs;
    runner.init = runner_init(setting);
    runner.label = "study";
    CellUse driver = use_cell(setting, options.driver), receiver = use_cell(setting, options.receiver);
    Characterization figures = characterize(setting, corner, {driver, receiver}, sample.input_slew, runner);
    for (const std::string& failure : figures.failures) std::cerr << "study: failed " << failure << "\n";
    if (!figures.failures.empty()) throw Error("study: start runs failed, so the net cannot be judged");
    const double far_capacitance = figures.cells.at(receiver.cell.name).pin_capacitance;

    // Ladder runs of both edges and the model's figures
    std::ostringstream md;
    struct Row {
        Edge edge;
        wire::SegmentList line;
        DriverModel terms;
        Prediction model;
        double peak = 0, time = 0;
        std::string failure;   // of the ngspice point, empty when it ran
    };
    std::vector<Row> rows;
    std::vector<spice::Deck> decks;
    const double input_start = 10e-12;
    for (Edge edge : {Edge::rise, Edge::fall}) {
        Row row;
        row.edge = edge;
        const StartRuns& runs = figures.cells.at(driver.cell.name).runs(edge);
        const double edge_of_line = line_edge(sample.input_slew, runs);
        row.line = wire::cold_segments(stack, options.layer, options.length, edge_of_line, temperature.value);

        ModelRequest request;
        request.driver = driver.cell.name;
        request.receiver = receiver.cell.name;
        request.layer = options.layer;
        request.edge = edge;
        request.length = options.length;
        request.input_slew = sample.input_slew;
        request.model = sample.model;
        request.stack = options.stack;
        row.terms = read_driver_model(models, request);
        if (row.terms.terms) row.model = predict(row.line, *row.terms.terms, far_capacitance, vdd, sample.model);

        NoiseDeckSpec spec;
        spec.title = fmt::format("study_{}_{}_{}_{}", driver.cell.name, corner.name, edge_name(edge), options.layer);
        spec.corner = corner;
        spec.driver = driver;
        spec.receiver = receiver;
        spec.edge = edge;
        spec.input_slew = sample.input_slew;
        spec.input_start = input_start;
        spec.cases.push_back(bounded_case(fmt::format("{}_L{:g}", options.layer, options.length * 1e6), row.line, runs, vdd,
                                          far_capacitance, sample.input_slew, input_start, edge_of_line));
        decks.push_back(noise_deck(setting, spec));
        rows.push_back(row);
    }
    runner.label = "study ladders";
    std::vector<std::vector<spice::Result>> results = spice::run(decks, runner);
    for (size_t i = 0; i < rows.size(); ++i) {
        const spice::Result& result = results[i].front();
        if (!result.ok) {
            rows[i].failure = result.failure;
            continue;
        }
        const double rail = rows[i].edge == Edge::rise ? 0.0 : vdd;
        rows[i].peak = std::fabs(result.measures.at("vpeak") - rail);
        rows[i].time = result.measures.at("tpeak") - result.measures.at("tin");
    }

    // Write the report
    md << fmt::format("# Noise study of {:g} um of {} at {}\n\n", options.length * 1e6, options.layer, corner.name);
    md << fmt::format("Run `{}`. {} drives the aggressor and holds the victim, {} receives both far ends. "
                      "Corner {} at {:g} V and {:g} C from {}.\n\n",
                      options.run, driver.cell.name, receiver.cell.name, corner.name, vdd, corner.header.temperature,
                      corner.header.source);
    md << "## Inputs\n\n| Input | Value | Source |\n|---|---|---|\n";
    md << input_row(options.layer + " width", layer.width, 1e6, "um");
    md << input_row(options.layer + " spacing", layer.spacing, 1e6, "um");
    md << input_row(options.layer + " thickness", layer.thickness, 1e6, "um");
    md << input_row(options.layer + " dielectric height", layer.height, 1e6, "um");
    md << input_row("relative permittivity", stack.permittivity, 1, "");
    md << input_row("resistivity at 0 C", stack.resistivity, 1, "ohm m");
    md << input_row("temperature coefficient", stack.temperature_coefficient, 1, "1/C");
    md << fmt::format("| wire temperature | {:g} C | {} |\n", temperature.value, temperature.source);
    md << fmt::format("| input slew | {:g} ps | {} |\n", sample.input_slew * 1e12, sample.source);
    md << fmt::format("| receiver pin capacitance | {:.4g} fF | {} pin {}, charge over swing |\n", far_capacitance * 1e15,
                      receiver.cell.name, receiver.input);
    md << "\n## Wire\n\n| Quantity | Value |\n|---|---|\n";
    md << fmt::format("| R | {:.4g} ohm/um |\n| L (equation 14) | {:.4g} pH/um |\n| M (equation 15) | {:.4g} pH/um |\n",
                      values.resistance * 1e-6, values.inductance * 1e6, values.mutual * 1e6);
    md << fmt::format("| Cg (equation 16) | {:.4g} fF/um |\n| Cc (equation 17) | {:.4g} fF/um |\n| M/L | {:.4f} |\n",
                      values.ground_capacitance * 1e9, values.coupling_capacitance * 1e9, values.mutual / values.inductance);
    md << "\n## Glitch at the victim's far end\n\n";
    md << fmt::format("Driver models come from run `{}` ({}). They were fitted to drivers {} of sample {} on {} at {} um and "
                      "judged at {} um.\n\n",
                      models_run, fs::path(models).lexically_relative(setting.root).string(), join_names(origin.drivers),
                      origin.sample, join_names(origin.layers), join_lengths(origin.training_um), join_lengths(origin.unseen_um));
    md << "| Edge | Segments | Model peak (mV) | Model time (ps) | ngspice peak (mV) | ngspice time (ps) |\n";
    md << "|---|---|---|---|---|---|\n";
    bool answered = true, failed = false;
    for (const Row& row : rows) {
        std::string peak, time;
        if (!row.terms.terms) {
            peak = "no judged model";
            time = row.terms.why_not;
            answered = false;
        } else if (!row.model.stable) {
            peak = "unstable";
            time = row.model.reason;
        } else {
            peak = fmt::format("{:.2f}", row.model.peak * 1e3);
            time = fmt::format("{:.1f}", row.model.time * 1e12);
        }
        const std::string spice_peak = row.failure.empty() ? fmt::format("{:.2f}", row.peak * 1e3) : "failed";
        const std::string spice_time = row.failure.empty() ? fmt::format("{:.1f}", row.time * 1e12) : row.failure;
        md << fmt::format("| {} | {} | {} | {} | {} | {} |\n", edge_name(row.edge), row.line.segments.size(), peak, time,
                          spice_peak, spice_time);
        if (!row.failure.empty()) failed = true;
    }
    md << "\nTimes run from the 50 % crossing of the aggressor driver's input to the extremum.\n";
    if (!answered)
        md << "\nThe model gives no figure for an edge without a judged driver model, and start terms never stand in for one.\n";

    if (failed) md << "\nAn edge whose ngspice point failed has no reference figure, and its model figure is not judged.\n";

    std::ofstream(folder + "/study.md") << md.str();
    std::cout << md.str();
    if (!answered) std::cerr << "study: an edge has no judged driver model; see the table\n";
    if (failed) std::cerr << "study: an ngspice point failed; see the table\n";
    return answered && !failed ? 0 : 1;
}

}  // namespace imtide::bench
