// Single-net noise study
#include "bench/study.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <vector>

#include <fmt/format.h>

#include "bench/noise.h"
#include "common/error.h"
#include "model/driver.h"
#include "model/table_driver.h"

namespace fs = std::filesystem;

namespace imtide::bench {

using characterization::CellData;
using characterization::CornerData;
using characterization::PinCapacitance;
using deck::CellUse;
using deck::Edge;
using deck::NoiseDeckSpec;
using deck::Setting;
using deck::WireTemperature;
using deck::edge_name;

namespace {

std::string input_row(const std::string& name, const wire::Input& input, double scale, const std::string& unit) {
    return fmt::format("| {} | {:.6g} {} | {} |\n", name, input.value * scale, unit, input.source);
}

std::string data_path(const Setting& setting, const std::string& run, const std::string& corner) {
    return fmt::format("{}/characterisation_{}.json", deck::report_folder(setting, run), corner);
}

// Path from the project root, or as it is when it lies outside the root
std::string relative(const Setting& setting, const std::string& path) {
    const std::string inside = fs::path(path).lexically_relative(setting.root).string();
    return inside.empty() || inside.rfind("..", 0) == 0 ? path : inside;
}

const CellData* find_cell(const CornerData& data, const std::string& name) {
    for (const CellData& cell : data.cells)
        if (cell.name == name) return &cell;
    return nullptr;
}

std::string cell_names(const CornerData& data) {
    std::string text;
    for (const CellData& cell : data.cells) text += (text.empty() ? "" : ", ") + cell.name;
    return text.empty() ? "no cells" : text;
}

// Input pin with the levels of the other inputs, e.g. "A, B=0"
std::string arc_text(const CellUse& use) {
    std::string text = use.input;
    for (const auto& [pin, level] : use.side) text += fmt::format(", {}={}", pin, level ? 1 : 0);
    return text;
}

std::string figure(bool present, double value, const char* format) {
    return present ? fmt::format(fmt::runtime(format), value) : "-";
}

}  // namespace

CornerData study_data(const Setting& setting, const StudyOptions& options) {
    const std::string path = data_path(setting, options.characterisation, options.corner);

    // Name the corners that the run does hold when the asked one is missing
    if (!fs::exists(path)) {
        std::vector<std::string> corners;
        const fs::path folder = deck::report_folder(setting, options.characterisation);
        if (fs::is_directory(folder))
            for (const fs::directory_entry& entry : fs::directory_iterator(folder)) {
                const std::string stem = entry.path().stem().string();
                if (stem.rfind("characterisation_", 0) == 0 && entry.path().extension() == ".json")
                    corners.push_back(stem.substr(std::string("characterisation_").size()));
            }
        std::sort(corners.begin(), corners.end());
        std::string held;
        for (const std::string& name : corners) held += (held.empty() ? "" : ", ") + name;
        throw Error(fmt::format("study: characterisation run {} has no data of corner {} ({} not found; {}); run imtide "
                                "characterise --corner {} with the study's cells and --run {} first",
                                options.characterisation, options.corner, relative(setting, path),
                                held.empty() ? "it holds no corner" : "it holds " + held, options.corner,
                                options.characterisation));
    }
    CornerData data = characterization::read_corner_data(path);
    if (data.corner != options.corner)
        throw Error(fmt::format("study: {} holds the characterisation of corner {}, not {}", relative(setting, path),
                                data.corner, options.corner));

    // Check that every cell of the net was characterised
    const std::string victim = options.victim.empty() ? options.aggressor : options.victim;
    for (const auto& [role, name] : std::vector<std::pair<std::string, std::string>>{
             {"aggressor", options.aggressor}, {"victim", victim}, {"receiver", options.receiver}})
        if (!find_cell(data, name))
            throw Error(fmt::format("study: characterisation run {} lacks {} {} ({} holds {}); characterise the study's "
                                    "cells together into one run",
                                    options.characterisation, role, name, relative(setting, path), cell_names(data)));
    return data;
}

int noise_study(const Setting& setting, const StudyOptions& options) {
    if (options.characterisation.empty())
        throw Error("study: name the characterisation run of the study's cells with --characterisation");
    if (options.characterisation == options.run)
        throw Error(fmt::format("study: the study's run and its characterisation run are both {}", options.run));
    const std::string victim_name = options.victim.empty() ? options.aggressor : options.victim;
    const NoiseSample sample = read_noise_sample(options.sample, setting.root);
    const kit::Corner corner = setting.kit.corner(options.corner);
    const double vdd = corner.header.voltage;
    const wire::Stack stack = wire::read_stack((fs::path(setting.root) / options.stack).string(), setting.kit);
    const wire::LayerStack& layer = stack.layer(options.layer);
    const WireTemperature temperature = deck::wire_temperature(corner, std::nullopt);

    // Wire values at the corner's temperature
    const wire::PerUnitLength values = wire::per_unit_length(stack, options.layer, options.length, temperature.value);
    wire::check_passive(values, layer, options.length);

    // Read the cells' own data
    const CornerData data = study_data(setting, options);
    const std::string source = relative(setting, data_path(setting, options.characterisation, corner.name));
    const CellUse aggressor = deck::use_cell(setting, options.aggressor);
    const CellUse victim = deck::use_cell(setting, victim_name);
    const CellUse receiver = deck::use_cell(setting, options.receiver);
    const auto pin = find_cell(data, receiver.cell.name)->capacitance.find(receiver.input);
    if (pin == find_cell(data, receiver.cell.name)->capacitance.end())
        throw Error(fmt::format("study: {} holds no capacitance of pin {} of receiver {}", source, receiver.input,
                                receiver.cell.name));
    const PinCapacitance far_pin = pin->second;

    // Build the drivers of both edges before the study's folder is emptied
    struct Row {
        Edge edge;
        model::TableDriver driver;
        model::HoldingStage holder;
        double far_capacitance = 0;
        wire::SegmentList line;
        model::TablePrediction model;
        bool spice_ran = false;
        double peak = 0, time = 0, sample_time = 0;
        std::string failure;   // of the ngspice point
        model::PointError error;
    };
    std::vector<Row> rows;
    for (Edge edge : {Edge::rise, Edge::fall}) {
        const bool rise = edge == Edge::rise;
        Row row;
        row.edge = edge;
        row.driver = model::table_driver(data, aggressor.cell.name, aggressor.input, aggressor.side, rise, sample.input_slew, vdd);
        row.holder = model::holding_stage(data, victim.cell.name, victim.input, victim.side, !rise, vdd);
        row.far_capacitance = rise ? far_pin.rise : far_pin.fall;
        rows.push_back(row);
    }
    const std::string folder = deck::fresh_report_folder(setting, options.run);

    // Run the aggressor's start runs, which bound the ladder decks
    spice::RunnerOptions runner;
    runner.root = setting.root;
    runner.build = setting.build;
    runner.jobs = options.jobs;
    runner.init = deck::runner_init(setting);
    runner.label = "study";
    const model::Characterization figures = model::characterize(setting, corner, {aggressor}, sample.input_slew, runner);
    for (const std::string& failure : figures.failures) std::cerr << "study: failed " << failure << "\n";
    if (!figures.failures.empty()) throw Error("study: start runs of the aggressor failed, so the ladder decks have no bound");

    // Predict each edge and render its ladder deck
    std::vector<spice::Deck> decks;
    std::vector<deck::NoiseCase> cases;
    const double input_start = 10e-12;
    for (Row& row : rows) {
        const model::StartRuns& runs = figures.cells.at(aggressor.cell.name).runs(row.edge);
        const double edge_of_line = model::line_edge(sample.input_slew, runs);
        row.line = wire::cold_segments(stack, options.layer, options.length, edge_of_line, temperature.value);

        model::TableCase item;
        item.aggressor = &row.driver;
        item.victim = &row.holder;
        item.far_capacitance = row.far_capacitance;
        item.input_slew = sample.input_slew;
        item.vdd = vdd;
        std::cerr << fmt::format("study: {} edge, table-driven model on {} segments\n", edge_name(row.edge),
                                 row.line.segments.size());
        try {
            row.model = model::predict_table(row.line, item);
        } catch (const Error& error) {
            row.model = model::TablePrediction();
            row.model.reason = error.what();
        }

        NoiseDeckSpec spec;
        spec.title = fmt::format("study_{}{}_{}_{}_{}", aggressor.cell.name,
                                 victim_name == aggressor.cell.name ? "" : "_on_" + victim_name, corner.name,
                                 edge_name(row.edge), options.layer);
        spec.corner = corner;
        spec.driver = aggressor;
        if (victim_name != aggressor.cell.name) spec.victim = victim;
        spec.receiver = receiver;
        spec.edge = row.edge;
        spec.input_slew = sample.input_slew;
        spec.input_start = input_start;
        spec.cases.push_back(bounded_case(fmt::format("{}_L{:g}", options.layer, options.length * 1e6), row.line, runs, vdd,
                                          row.far_capacitance, sample.input_slew, input_start, edge_of_line));
        cases.push_back(spec.cases.front());
        decks.push_back(deck::noise_deck(setting, spec));
    }

    // Run both ladders and read their peaks
    runner.label = "study ladders";
    const std::vector<std::vector<spice::Result>> results = spice::run(decks, runner);
    for (size_t i = 0; i < rows.size(); ++i) {
        Row& row = rows[i];
        const LadderFigures figures = ladder_figures(results[i].front(), decks[i].name, row.edge == Edge::rise ? 0.0 : vdd,
                                                     cases[i].stop_time, cases[i].max_step);
        if (!figures.ok) {
            row.failure = figures.failure;
            continue;
        }
        row.spice_ran = true;
        row.peak = figures.peak;
        row.time = figures.time;
        row.sample_time = figures.sample_time;
        if (row.model.ok) row.error = model::point_error(row.model.peak, row.model.time, row.peak, row.time);
    }

    // Write the inputs
    std::ostringstream md;
    md << fmt::format("# Noise study of {:g} um of {} at {}\n\n", options.length * 1e6, options.layer, corner.name);
    md << fmt::format("Run `{}`. {} drives the aggressor, {} holds the victim and {} receives both far ends. "
                      "Corner {} at {:g} V and {:g} C from {}. The drivers come from characterisation run `{}` ({}).\n\n",
                      options.run, aggressor.cell.name, victim.cell.name, receiver.cell.name, corner.name, vdd,
                      corner.header.temperature, corner.header.source, options.characterisation, source);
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
    md << fmt::format("| aggressor arc | {} | {}, dc_current and Miller capacitance |\n", arc_text(aggressor), source);
    md << fmt::format("| victim holding arc | {} | {}, dc_current of its output stage |\n", arc_text(victim), source);
    md << fmt::format("| receiver pin capacitance | {:.4g} fF rising, {:.4g} fF falling | {}, pin {} of {} |\n",
                      far_pin.rise * 1e15, far_pin.fall * 1e15, source, receiver.input, receiver.cell.name);
    md << "\n## Wire\n\n| Quantity | Value |\n|---|---|\n";
    md << fmt::format("| R | {:.4g} ohm/um |\n| L (equation 14) | {:.4g} pH/um |\n| M (equation 15) | {:.4g} pH/um |\n",
                      values.resistance * 1e-6, values.inductance * 1e6, values.mutual * 1e6);
    md << fmt::format("| Cg (equation 16) | {:.4g} fF/um |\n| Cc (equation 17) | {:.4g} fF/um |\n| M/L | {:.4f} |\n",
                      values.ground_capacitance * 1e9, values.coupling_capacitance * 1e9, values.mutual / values.inductance);

    // Write the glitch of both edges
    md << "\n## Glitch at the victim's far end\n\n";
    md << "| Edge | Segments | Model peak (mV) | ngspice peak (mV) | Peak error (mV) | Model time (ps) | ngspice time (ps) | "
          "Time error (share of bound) | Model highest sample (ps) | ngspice highest sample (ps) |\n";
    md << "|---|---|---|---|---|---|---|---|---|---|\n";
    bool failed = false;
    for (const Row& row : rows) {
        const bool both = row.model.ok && row.spice_ran;
        md << fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |\n", edge_name(row.edge), row.line.segments.size(),
                          row.model.ok ? fmt::format("{:.2f}", row.model.peak * 1e3) : "failed",
                          row.spice_ran ? fmt::format("{:.2f}", row.peak * 1e3) : "failed",
                          figure(both, row.error.peak * 1e3, "{:+.2f}"), figure(row.model.ok, row.model.time * 1e12, "{:.1f}"),
                          figure(row.spice_ran, row.time * 1e12, "{:.1f}"), figure(both, row.error.time_ratio, "{:+.3f}"),
                          figure(row.model.ok, row.model.sample_time * 1e12, "{:.1f}"),
                          figure(row.spice_ran, row.sample_time * 1e12, "{:.1f}"));
        if (!row.model.ok || !row.spice_ran) failed = true;
    }
    md << "\nTimes run from the 50 % crossing of the aggressor driver's input. The peak time is the midpoint of the two "
          "times at which the far end lies within 1 mV of its extremum, and the time of the highest sample is given beside "
          "it. Errors are the model less ngspice. The peak bound is 15 mV, and a time error of 1 is its bound (5 % or "
          "2 ps, whichever is larger).\n";
    for (const Row& row : rows) {
        if (!row.model.ok)
            md << fmt::format("\nThe model gives no figure on the {} edge{}: {}\n", edge_name(row.edge),
                              row.model.unstable ? " (unstable fit)" : "", row.model.reason);
        if (!row.spice_ran) md << fmt::format("\nThe ngspice point of the {} edge failed: {}\n", edge_name(row.edge), row.failure);
    }

    // Write the model's own terms
    md << "\n## Model terms\n\n";
    md << "| Edge | Aggressor stages | Own delay (ps) | Input shift (ps) | Victim held at (V) | R_d (ohm) | Secant steps | "
          "Near-end glitch (mV) | C_f (fF) | Load C0 (fF) | Load branches (ohm, fF) | Step (fs) | Steps |\n";
    md << "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const Row& row : rows) {
        std::string branches;
        for (const model::FosterLoad::Branch& branch : row.model.load.branches)
            branches += fmt::format("{}{:.4g}, {:.4g}", branches.empty() ? "" : "; ", branch.resistance,
                                    branch.capacitance * 1e15);
        const bool terms = row.model.ok;
        md << fmt::format("| {} | {} | {:.2f} at {:.3g} fF | {} | {:.3f} | {} | {} | {} | {:.4g} | {} | {} | {} | {} |\n",
                          edge_name(row.edge), row.driver.two_stage ? 2 : 1, row.driver.own_delay * 1e12,
                          row.driver.smallest_load * 1e15, figure(terms, row.model.input_shift * 1e12, "{:.2f}"),
                          row.holder.rail, figure(terms, row.model.holding_resistance, "{:.1f}"),
                          terms ? std::to_string(row.model.holding_steps) : "-", figure(terms, row.model.near_peak * 1e3, "{:.2f}"),
                          row.far_capacitance * 1e15, figure(terms, row.model.load.capacitance * 1e15, "{:.4g}"),
                          branches.empty() ? "-" : branches, figure(terms, row.model.step * 1e15, "{:.1f}"),
                          terms ? std::to_string(row.model.steps) : "-");
    }
    md << fmt::format("\nThe aggressor is its own dc_current tables with their Miller capacitances, its input ramp shifted so "
                      "that it meets its own delay at the smallest grid load. Its load is a two-branch RC model that matches "
                      "five driving-point moments of the ladder, and its near-end waveform reaches the victim's far end "
                      "through the delayed Pade transfer. R_d is iterated with the near-end glitch by secant steps, at most "
                      "{}, until it moves by less than {:g} relative.\n",
                      model::TableLimits::max_holding, model::TableLimits::holding_tolerance);

    std::ofstream(folder + "/study.md") << md.str();
    std::cout << md.str();
    if (failed) std::cerr << "study: an edge has no model figure or no ngspice figure; see the table\n";
    return failed ? 1 : 0;
}

}  // namespace imtide::bench
