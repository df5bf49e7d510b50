// Re-run of the paper's Table 2
#include "bench/paper_table.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>

#include <fmt/format.h>

#include "common/error.h"
#include "deck/ladder_deck.h"
#include "model/ladder.h"
#include "model/pade.h"
#include "spice/spice.h"

namespace fs = std::filesystem;

namespace imtide::bench {

using deck::LinearSpec;
using deck::Setting;
using deck::fresh_report_folder;
using deck::linear_deck;
using deck::number;
using model::PadeForm;
using model::Peak;
using model::Terminations;
using model::glitch_peak;
using model::victim_far_moments;

namespace {

const std::vector<std::string> table_layers = {"M4", "M5", "M6", "M7", "M8", "M9", "M10"};
const std::string table_header = "layer,n,analytical_peak_mv,hspice_peak_mv,error_percent,peak_time_ps";

std::vector<std::string> split_fields(const std::string& line) {
    std::vector<std::string> fields;
    std::string field;
    std::istringstream in(line);
    while (std::getline(in, field, ',')) fields.push_back(field);
    if (!line.empty() && line.back() == ',') fields.emplace_back();
    return fields;
}

double parse_number(const std::string& text, const std::string& where, const std::string& what) {
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || errno != 0 || !std::isfinite(value))
        throw Error(fmt::format("{}: {} '{}' is not a number", where, what, text));
    return value;
}

// Peaks and times of one layer
struct LayerRun {
    std::string layer;
    double length = 0;
    int segments = 0;
    int varying = 0;
    int rule_segments = 0;
    double diffusion_length = 0;
    double average_temperature = 0;
    double peak_temperature = 0;
    double mutual_ratio = 0;
    double resistance = 0;      // whole line, ohm
    double capacitance = 0;     // Cg + Cc of the whole line, F
    Peak paper;
    Peak delayed;
    double ramp_start = 0;
    double stop_time = 0;
    double max_step = 0;
    bool simulated = false;
    bool spice_ok = false;
    double spice_peak = 0;
    double spice_time = 0;      // from the start of the ramp
    double opposite_peak = 0;   // extremum of the other sign
    double opposite_time = 0;
    std::string failure;
    PaperRow table;
};

std::string millivolts(const Peak& peak) { return peak.stable() ? fmt::format("{:.1f}", peak.value * 1e3) : "unstable"; }
std::string picoseconds(const Peak& peak) { return peak.stable() ? fmt::format("{:.1f}", peak.time * 1e12) : "unstable"; }

std::string peak_text(const Peak& peak) {
    return peak.stable() ? fmt::format("{:.1f} mV at {:.1f} ps", peak.value * 1e3, peak.time * 1e12) : "unstable";
}

std::string percent(double model, double reference) {
    return fmt::format("{:+.1f} %", 100 * (model - reference) / reference);
}

void write_atomically(const std::string& path, const std::string& text) {
    {
        std::ofstream out(path + ".tmp");
        out << text;
        out.close();
        if (!out) throw Error(fmt::format("cannot write {}", path));
    }
    fs::rename(path + ".tmp", path);
}

std::string input_row(const std::string& name, const wire::Input& input, double scale, const std::string& unit) {
    return fmt::format("| {} | {:.6g} {} | {} |\n", name, input.value * scale, unit, input.source);
}

}  // namespace

std::vector<PaperRow> read_paper_table(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(fmt::format("paper table fixture {} cannot be read; write it with tools/extract_paper_table2", path));

    std::vector<PaperRow> rows;
    bool header = false;
    std::string line;
    int number = 0;
    const std::regex layer_name("M[0-9]+");
    while (std::getline(in, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.empty() || line[0] == '#') continue;
        const std::string where = fmt::format("{}:{}", path, number);

        // Check the column heads
        if (!header) {
            if (line != table_header)
                throw Error(fmt::format("{}: column heads '{}' are not '{}'", where, line, table_header));
            header = true;
            continue;
        }

        // Read one row
        const std::vector<std::string> fields = split_fields(line);
        if (fields.size() != 6)
            throw Error(fmt::format("{}: {} fields, expected 6 ({})", where, fields.size(), table_header));
        PaperRow row;
        row.layer = fields[0];
        if (!std::regex_match(row.layer, layer_name))
            throw Error(fmt::format("{}: layer '{}' is not a metal layer name", where, row.layer));
        const double segments = parse_number(fields[1], where, "partition number");
        if (segments < 1 || segments != std::floor(segments) || segments > 1e6)
            throw Error(fmt::format("{}: partition number '{}' is not a positive whole number", where, fields[1]));
        row.segments = static_cast<int>(segments);
        row.analytical_peak = parse_number(fields[2], where, "analytical peak") * 1e-3;
        row.hspice_peak = parse_number(fields[3], where, "HSPICE peak") * 1e-3;
        row.error = parse_number(fields[4], where, "error") * 1e-2;
        row.peak_time = parse_number(fields[5], where, "peak time") * 1e-12;
        if (!(row.analytical_peak > 0) || !(row.hspice_peak > 0) || !(row.peak_time > 0))
            throw Error(fmt::format("{}: peaks and peak time of {} must be positive", where, row.layer));
        rows.push_back(row);
    }
    if (!header) throw Error(fmt::format("{}: no column heads '{}'", path, table_header));

    // Hold the row set to the table's layers
    std::vector<std::string> found;
    for (const PaperRow& row : rows) found.push_back(row.layer);
    if (found != table_layers) {
        std::string listed;
        for (const std::string& name : found) listed += (listed.empty() ? "" : ", ") + name;
        throw Error(fmt::format("{}: rows are {}, expected M4 to M10 in order", path, listed.empty() ? "none" : listed));
    }
    return rows;
}

Excursion far_end_excursion(const std::map<std::string, double>& measures, double stop_time, double max_step) {
    for (const char* name : {"vpeak", "tpeak", "vlow", "tlow"})
        if (!measures.count(name)) throw Error(fmt::format("ladder run has no measure {}", name));
    const double high = measures.at("vpeak"), low = measures.at("vlow");
    const bool upward = std::fabs(high) >= std::fabs(low);

    Excursion excursion;
    excursion.peak = upward ? high : low;
    excursion.time = measures.at(upward ? "tpeak" : "tlow");
    excursion.opposite = upward ? low : high;
    excursion.opposite_time = measures.at(upward ? "tlow" : "tpeak");
    if (excursion.time >= stop_time - max_step)
        throw Error(fmt::format("peak at {:.2f} ps lies within one step of the stop time {:.2f} ps", excursion.time * 1e12,
                                stop_time * 1e12));
    return excursion;
}

int paper_table_bench(const Setting& setting, const PaperTableOptions& options) {
    const std::string folder = fresh_report_folder(setting, options.run);
    const std::string fixture =
        fs::path(options.fixture).is_absolute() ? options.fixture : setting.root + "/" + options.fixture;
    const std::vector<PaperRow> table = read_paper_table(fixture);
    const wire::Stack stack = wire::paper_stack();
    const PaperInputs inputs;
    const Terminations ends{inputs.source_resistance, inputs.holding_resistance, inputs.far_capacitance};

    // Solve each layer at its heat-model length with the table's partition number
    std::vector<LayerRun> runs;
    std::vector<spice::Deck> decks;
    std::vector<std::size_t> simulated;
    for (const PaperRow& row : table) {
        LayerRun run;
        run.layer = row.layer;
        run.table = row;
        run.length = stack.layer(row.layer).heat_length.value;
        run.segments = row.segments;

        const wire::ThermalProfile profile = wire::solve_thermal(stack, row.layer, run.length, inputs.current_density,
                                                                 inputs.substrate_temperature);
        const wire::LayerProfile& heat = profile.layer(row.layer);
        run.diffusion_length = heat.diffusion_length;
        run.average_temperature = heat.average_temperature;
        run.peak_temperature = heat.peak_temperature;
        const wire::PerUnitLength values = wire::per_unit_length(stack, row.layer, run.length, heat.average_temperature);
        run.mutual_ratio = values.mutual / values.inductance;
        run.rule_segments = wire::segment_count(values, run.length, inputs.edge);

        const wire::SegmentList line = wire::heated_segments(stack, row.layer, run.length, run.segments, profile);
        run.varying = wire::varying_segment_count(heat.diffusion_length, run.length, run.segments);
        for (const wire::Segment& segment : line.segments) {
            run.resistance += segment.resistance;
            run.capacitance += segment.ground_capacitance + segment.coupling_capacitance;
        }

        // Take both analytical forms from one set of moments
        const std::vector<double> h = victim_far_moments(line, ends, 5);
        run.paper = glitch_peak(h, inputs.swing, inputs.edge, PadeForm::paper);
        run.delayed = glitch_peak(h, inputs.swing, inputs.edge, PadeForm::delayed);

        // Bound the ladder run by the paper form's peak time, or the delayed form's when that one is unstable
        const Peak* bound = run.paper.stable() ? &run.paper : run.delayed.stable() ? &run.delayed : nullptr;
        if (!bound) {
            run.failure = fmt::format("not simulated: both Pade forms are unstable ({}; {})", run.paper.reason,
                                      run.delayed.reason);
            runs.push_back(run);
            continue;
        }
        LinearSpec spec;
        spec.title = "paper_table2_" + row.layer;
        spec.line = line;
        spec.source_resistance = inputs.source_resistance;
        spec.holding_resistance = inputs.holding_resistance;
        spec.far_capacitance = inputs.far_capacitance;
        spec.swing = inputs.swing;
        spec.edge = inputs.edge;
        spec.ramp_start = inputs.edge;
        spec.max_step = inputs.edge / 20;
        spec.stop_time = spec.ramp_start + 5 * bound->time + inputs.edge;
        run.ramp_start = spec.ramp_start;
        run.stop_time = spec.stop_time;
        run.max_step = spec.max_step;
        spice::Deck deck = linear_deck(setting, spec);

        // Measure the opposite extremum too, since the far end of an inductive pair can swing either way
        const std::string far = fmt::format("v(v{})", line.segments.size());
        deck.points.front().measures.push_back(fmt::format("meas tran vlow min {}", far));
        deck.points.front().measures.push_back(fmt::format("meas tran tlow min_at {}", far));
        deck.points.front().expected.push_back("vlow");
        deck.points.front().expected.push_back("tlow");
        run.simulated = true;
        simulated.push_back(runs.size());
        decks.push_back(deck);
        runs.push_back(run);
    }

    // Run the ladders, one thread each
    spice::RunnerOptions runner;
    runner.root = setting.root;
    runner.build = setting.build;
    runner.jobs = options.jobs;
    runner.label = "paper table";
    std::string version = spice::ngspice_version();
    if (const std::size_t start = version.find("ngspice"); start != std::string::npos) version = version.substr(start);
    if (const std::size_t end = version.find(" :"); end != std::string::npos) version = version.substr(0, end);
    const std::vector<std::vector<spice::Result>> results = decks.empty() ? std::vector<std::vector<spice::Result>>{}
                                                                          : spice::run(decks, runner);
    for (std::size_t index = 0; index < simulated.size(); ++index) {
        LayerRun& run = runs[simulated[index]];
        const std::vector<spice::Result>& result = results.at(index);
        if (result.size() != 1 || !result.front().ok) {
            run.failure = result.empty() ? "no result" : result.front().failure;
            continue;
        }

        // Take the larger excursion from the quiet rail
        try {
            const Excursion excursion = far_end_excursion(result.front().measures, run.stop_time, run.max_step);
            run.spice_peak = excursion.peak;
            run.spice_time = excursion.time - run.ramp_start;
            run.opposite_peak = excursion.opposite;
            run.opposite_time = excursion.opposite_time - run.ramp_start;
            run.spice_ok = true;
        } catch (const Error& error) {
            run.failure = fmt::format("{}: {}", decks[index].name, error.what());
        }
    }

    // List the inputs with their sources
    std::ostringstream md;
    md << "# Paper's Table 2 on its own inputs\n\n";
    md << fmt::format("Run `{}` of `imtide bench paper`, {}. The fixture is {}.\n\n", options.run, version,
                      fs::relative(fixture, setting.root).string());
    md << "| Input | Value | Source |\n|---|---|---|\n";
    md << fmt::format("| Aggressor ramp | {:g} V, {:g} ps from 0 to 100 % | paper, Section 4 |\n", inputs.swing,
                      inputs.edge * 1e12);
    md << fmt::format("| Source resistance R_th | {:g} ohm | paper, Section 4 |\n", inputs.source_resistance);
    md << fmt::format("| Load C_f at each far end | {:g} fF | paper, Section 4 |\n", inputs.far_capacitance * 1e15);
    md << fmt::format("| Victim holding resistance R_d | {:g} ohm | not given in the paper (the aggressor's R_th) |\n",
                      inputs.holding_resistance);
    md << "| Line length | heat-model length of the layer | not given for Table 2 (Section 2 lengths) |\n";
    md << "| Partition number n | 20 on M4 to M6, 30 on M7 to M10 | paper, Table 2 |\n";
    md << fmt::format("| Current density J | {:g} A/m^2 | paper, Section 2 |\n", inputs.current_density);
    md << fmt::format("| Substrate temperature | {:g} C | paper, Section 2 |\n", inputs.substrate_temperature);
    md << input_row("Relative permittivity", stack.permittivity, 1, "");
    md << input_row("Resistivity at 0 C", stack.resistivity, 1, "ohm m");
    md << input_row("Temperature coefficient", stack.temperature_coefficient, 1, "1/C");
    md << input_row("Metal thermal conductivity", stack.metal_conductivity, 1, "W/(m K)");
    md << input_row("Insulator thermal conductivity", stack.insulator_conductivity, 1, "W/(m K)");
    md << input_row("Via resistivity", stack.via_resistivity, 1, "ohm m");

    // Describe the lines
    md << "\n| Layer | w = s (um) | t (um) | Length (um) | n | n* | Rule n | L_D (um) | T_avg (C) | T_max (C) | M/L | R (ohm) | Cg + Cc (fF) |\n";
    md << "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const LayerRun& run : runs) {
        const wire::LayerStack& layer = stack.layer(run.layer);
        md << fmt::format("| {} | {:g} | {:g} | {:g} | {} | {} | {} | {:.2f} | {:.3f} | {:.3f} | {:.3f} | {:.2f} | {:.2f} |\n",
                          run.layer, layer.width.value * 1e6, layer.thickness.value * 1e6, run.length * 1e6, run.segments,
                          run.varying, run.rule_segments, run.diffusion_length * 1e6, run.average_temperature,
                          run.peak_temperature, run.mutual_ratio, run.resistance, run.capacitance * 1e15);
    }

    // Set the results beside the paper's columns
    md << "\nPeaks are in mV and times in ps from the start of the aggressor ramp. The paper's columns are copied "
          "from the fixture.\n\n";
    md << "| Layer | Paper form | Time | Delayed form | Time | ngspice | Time | ngspice opposite lobe | Paper form "
          "against ngspice | Paper's model | Paper's HSPICE | Paper's error | Paper's time |\n";
    md << "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    std::ostringstream csv;
    csv << "layer,length_um,n,varying,t_avg_c,t_max_c,mutual_ratio,paper_peak_mv,paper_time_ps,delayed_peak_mv,"
           "delayed_time_ps,ngspice_status,ngspice_peak_mv,ngspice_time_ps,ngspice_opposite_mv,ngspice_opposite_time_ps,"
           "table_analytical_mv,table_hspice_mv,"
           "table_error_percent,table_time_ps\n";
    int failed = 0, unstable = 0;
    for (const LayerRun& run : runs) {
        const bool both = run.spice_ok && run.paper.stable();
        if (!run.spice_ok || !run.paper.stable()) ++failed;
        unstable += !run.paper.stable() + !run.delayed.stable();
        md << fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} | {} | {:.1f} | {:.1f} | {:.3g} % | {:.1f} |\n",
                          run.layer, millivolts(run.paper), picoseconds(run.paper), millivolts(run.delayed),
                          picoseconds(run.delayed), run.spice_ok ? fmt::format("{:.1f}", run.spice_peak * 1e3) : "failed",
                          run.spice_ok ? fmt::format("{:.1f}", run.spice_time * 1e12) : "failed",
                          run.spice_ok ? fmt::format("{:.1f} at {:.1f}", run.opposite_peak * 1e3, run.opposite_time * 1e12)
                                       : "failed",
                          both ? fmt::format("{}, {}", percent(run.paper.value, run.spice_peak),
                                             percent(run.paper.time, run.spice_time))
                               : "-",
                          run.table.analytical_peak * 1e3, run.table.hspice_peak * 1e3, run.table.error * 100,
                          run.table.peak_time * 1e12);
        const auto value = [](bool ok, double number) { return ok ? fmt::format("{:.6g}", number) : std::string(); };
        csv << fmt::format("{},{:g},{},{},{:.6g},{:.6g},{:.6g},{},{},{},{},{},{},{},{},{},{:g},{:g},{:g},{:g}\n", run.layer,
                           run.length * 1e6, run.segments, run.varying, run.average_temperature, run.peak_temperature,
                           run.mutual_ratio, value(run.paper.stable(), run.paper.value * 1e3),
                           value(run.paper.stable(), run.paper.time * 1e12),
                           value(run.delayed.stable(), run.delayed.value * 1e3),
                           value(run.delayed.stable(), run.delayed.time * 1e12), run.spice_ok ? "ok" : "failed",
                           value(run.spice_ok, run.spice_peak * 1e3), value(run.spice_ok, run.spice_time * 1e12),
                           value(run.spice_ok, run.opposite_peak * 1e3), value(run.spice_ok, run.opposite_time * 1e12),
                           run.table.analytical_peak * 1e3, run.table.hspice_peak * 1e3, run.table.error * 100,
                           run.table.peak_time * 1e12);
    }
    for (const LayerRun& run : runs) {
        if (!run.failure.empty()) md << fmt::format("\n{} failed: {}\n", run.layer, run.failure);
        if (!run.paper.stable()) md << fmt::format("\n{} paper form is unstable: {}\n", run.layer, run.paper.reason);
        if (!run.delayed.stable()) md << fmt::format("\n{} delayed form is unstable: {}\n", run.layer, run.delayed.reason);
    }
    md << fmt::format("\nEach ladder ran to the ramp start plus five times the paper form's peak time plus the ramp, "
                      "with a largest step of {:g} ps, so its peak time is resolved to that step. A layer fails when its "
                      "ladder run fails or its paper form is unstable. {} of {} layers failed, and {} of {} Pade fits "
                      "are unstable.\n",
                      inputs.edge / 20 * 1e12, failed, runs.size(), unstable, 2 * runs.size());

    // Write the report and the table
    write_atomically(folder + "/paper_table2.md", md.str());
    write_atomically(folder + "/paper_table2.csv", csv.str());

    // Print one line per layer
    for (const LayerRun& run : runs) {
        std::cerr << fmt::format(
            "paper table: {} {:g} um n = {}: paper form {}, delayed form {}, ngspice {}; paper's model {:.1f} mV, "
            "HSPICE {:.1f} mV at {:.1f} ps\n",
            run.layer, run.length * 1e6, run.segments, peak_text(run.paper), peak_text(run.delayed),
            run.spice_ok ? fmt::format("{:.1f} mV at {:.1f} ps", run.spice_peak * 1e3, run.spice_time * 1e12)
                         : "failed (" + run.failure + ")",
            run.table.analytical_peak * 1e3, run.table.hspice_peak * 1e3, run.table.peak_time * 1e12);
    }
    std::cerr << fmt::format("paper table: {} layers, {} failed, {} unstable fits, report {}/paper_table2.md\n", runs.size(),
                             failed, unstable, folder);
    return failed ? 1 : 0;
}

}  // namespace imtide::bench
