// imtide command line
#include <cstdlib>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <thread>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "bench/deck_cost.h"
#include "bench/noise.h"
#include "bench/noise_forms.h"
#include "bench/paper_table.h"
#include "bench/pending.h"
#include "bench/study.h"
#include "cli/characterise.h"
#include "common/error.h"
#include "format/spef.h"
#include "format/verilog.h"
#include "model/driver.h"
#include "wire/wire.h"

namespace fs = std::filesystem;
using namespace imtide;

namespace {

// Take the project root from the working folder, which must hold templates/
deck::Setting project_setting() {
    const std::string root = fs::current_path().string();
    if (!fs::is_directory(root + "/templates"))
        throw Error(fmt::format("{} has no templates/ folder; run imtide from the project root", root));
    return deck::Setting{kit::Kit::open("asap7"), root, root + "/build", root + "/templates"};
}

struct SpefOptions {
    std::string corner = "tt";
    std::string layer = "M7";
    double length_um = 1000;
    std::string driver = "BUFx4_ASAP7_75t_R";
    std::string receiver = "INVx1_ASAP7_75t_R";
    std::string stack = "tests/cases/stacks/asap7_kit.toml";
    double edge_ps = 20;
    std::string date = "not recorded";
    std::string out;
    std::string liberty;   // empty: build/lib/<corner>/imtide_asap7_<corner>.lib
};

void write_file(const fs::path& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
    file.close();
    if (!file) throw Error(fmt::format("cannot write {}", path.string()));
}

// Write the SPEF and Verilog of a cold pair and read them into OpenSTA
int spef_command(const deck::Setting& setting, const SpefOptions& options) {
    const kit::Corner corner = setting.kit.corner(options.corner);
    const wire::Stack stack = wire::read_stack((fs::path(setting.root) / options.stack).string(), setting.kit);
    const deck::WireTemperature temperature = deck::wire_temperature(corner, std::nullopt);
    if (!(options.edge_ps > 0) || !std::isfinite(options.edge_ps))
        throw Error(fmt::format("spef: edge {} ps must be positive", options.edge_ps));
    const wire::SegmentList line =
        wire::cold_segments(stack, options.layer, options.length_um * 1e-6, options.edge_ps * 1e-12, temperature.value);
    std::cerr << fmt::format("spef: {} {:g} um at {} C ({}), {} segments for a {:g} ps edge\n", options.layer, options.length_um,
                             temperature.value, temperature.source, line.segments.size(), options.edge_ps);

    // Write the netlist and the parasitics
    const kit::Cell driver = setting.kit.cell(options.driver), receiver = setting.kit.cell(options.receiver);
    const format::PairDesign design = format::pair_design("coupled_pair", driver, receiver);
    format::SpefPair pair{design.module, options.date, design.aggressor, design.victim, line, true};
    const format::Spef spef = format::write_spef(pair);
    const fs::path folder = fs::path(setting.root) / options.out;
    fs::create_directories(folder);
    const fs::path verilog = folder / (design.module + ".v"), parasitics = folder / (design.module + ".spef");
    write_file(verilog, format::write_verilog(design));
    write_file(parasitics, spef.text);
    std::cerr << fmt::format("spef: wrote {} and {}\n", verilog.string(), parasitics.string());
    if (spef.inductance_left_out) std::cerr << "spef: inductance left out: " << spef.inductance_note << "\n";

    // Read both into OpenSTA over Imtide's own Liberty of the corner
    format::StaRead read;
    read.script = (fs::path(setting.root) / "sta/read_spef.tcl").string();
    const fs::path liberty = options.liberty.empty()
                                 ? fs::path(setting.build) / "lib" / corner.name / ("imtide_asap7_" + corner.name + ".lib")
                                 : fs::path(setting.root) / options.liberty;
    if (!fs::is_regular_file(liberty))
        throw Error(fmt::format("spef: {} is missing; make liberty characterises the cells and writes it", liberty.string()));
    const std::string library_text = [&] {
        std::ifstream in(liberty);
        std::stringstream buffer;
        buffer << in.rdbuf();
        return buffer.str();
    }();
    for (const kit::Cell& cell : {driver, receiver})
        if (library_text.find("cell (" + cell.name + ")") == std::string::npos)
            throw Error(fmt::format("spef: {} holds no cell {}; it was not characterised or missed its bound", liberty.string(), cell.name));
    read.liberty = {liberty.string()};
    read.verilog = verilog.string();
    read.top = design.module;
    read.spef = parasitics.string();
    read.nets = {design.aggressor.name, design.victim.name};
    read.log = (folder / "sta.log").string();
    for (const std::string& library : read.liberty) std::cerr << "spef: OpenSTA reads " << library << "\n";
    const format::StaReport report = format::read_in_sta(read);
    std::cout << report.output << std::flush;

    // Judge the read
    bool good = report.clean();
    for (const std::string& text : report.problems) std::cerr << "spef: sta printed: " << text << "\n";
    if (report.status != 0) std::cerr << fmt::format("spef: sta exited with status {}\n", report.status);
    for (const format::PairNet& net : {design.aggressor, design.victim}) {
        if (!report.annotated(net)) {
            std::cerr << fmt::format("spef: net {} is not annotated\n", net.name);
            good = false;
            continue;
        }
        const double read_back = report.wire_capacitance.at(net.name);
        const bool equal = format::capacitance_read_back(read_back, spef.total_capacitance) &&
                           format::capacitance_read_back(report.wire_capacitance_low.at(net.name), spef.total_capacitance);
        std::cerr << fmt::format("spef: net {} annotated, wire capacitance {:.4f} fF in sta, {:.4f} fF written{}\n", net.name,
                                 read_back * 1e15, spef.total_capacitance * 1e15, equal ? "" : " (differs)");
        good = good && equal;
    }
    std::cerr << fmt::format("spef: {} warning or error lines from sta; log {}\n", report.problems.size(), read.log);
    return good ? 0 : 1;
}

// Refuse a pending list whose rows would pass CI with an accuracy gate unmet
int pending_command(const std::string& path, const std::vector<std::string>& configurations) {
    const std::vector<bench::PendingRow> rows = bench::read_pending(path);
    const std::map<std::string, bench::NoiseExcuse> excuses = bench::noise_excuses(rows);
    const std::vector<std::string> faults = bench::accuracy_rows(rows, configurations);
    for (const std::string& fault : faults) std::cerr << "pending: " << fault << "\n";
    std::cerr << fmt::format("pending: {} rows in {}, {} of them noise rows of drivers and pairs, {} refused\n", rows.size(), path,
                             excuses.size(), faults.size());
    return faults.empty() ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv) {
    CLI::App app{"Imtide: coupling noise and wire self-heating on long ASAP7 nets"};
    app.require_subcommand(1);

    // Noise bench
    CLI::App* bench = app.add_subcommand("bench", "Run a bench and print its figures as name = value lines");
    bench->require_subcommand(1);
    CLI::App* noise = bench->add_subcommand("noise", "Analytical noise against ngspice with cells as drivers");
    std::string sample_path = "tests/cases/noise_sample.toml";
    bench::NoiseOptions noise_options;
    noise_options.pending = "signoff/pending";
    noise_options.run = "noise";
    noise->add_option("--corner", noise_options.corner, "Corner (tt, ss or ff)")->required();
    noise->add_option("--characterisation", noise_options.characterisation,
                      "Run whose characterisation data of the corner drive the model, e.g. char-ci-tt")
        ->required();
    noise->add_option("--sample", sample_path, "Sample file");
    noise->add_option("--run", noise_options.run, "Report folder under build/reports");
    noise->add_option("--pending", noise_options.pending, "Pending list");
    noise->add_option("--header", noise_options.header, "Sign-off SPICE header to check against the corner");
    noise->add_option("-j,--jobs", noise_options.jobs, "ngspice workers and model threads (default: the core count)");

    // Three noise models on the bench's points
    CLI::App* forms = bench->add_subcommand("forms", "Table-driven, behavioural and fitted noise models on the noise bench's points");
    std::string forms_sample = "tests/cases/noise_sample.toml";
    bench::FormsOptions forms_options;
    forms_options.run = "forms";
    forms->add_option("--corner", forms_options.corner, "Corner (tt, ss or ff)")->required();
    forms->add_option("--characterisation", forms_options.characterisation,
                      "Run whose characterisation data of the corner drive the table-driven models, e.g. char-ci-tt")
        ->required();
    forms->add_option("--sample", forms_sample, "Sample file");
    forms->add_option("--run", forms_options.run, "Report folder under build/reports");
    forms->add_option("-j,--jobs", forms_options.jobs, "ngspice workers and model threads (default: the core count)");
    bool forms_no_cache = false;
    forms->add_flag("--no-cache", forms_no_cache, "Simulate the behavioural and training decks again, for timing them");

    // Timing bench
    CLI::App* timing = bench->add_subcommand("timing", "Time one representative deck of each kind on one core");
    bench::TimingOptions timing_options;
    timing->add_option("--run", timing_options.run, "Report folder under build/reports");
    timing->add_option("--corner", timing_options.corner, "Corner (tt, ss or ff)");
    timing->add_option("--stack", timing_options.stack, "Stack file");
    timing->add_option("--sample", timing_options.sample, "Noise sample file whose ladders are estimated");

    // Paper's Table 2
    CLI::App* paper = bench->add_subcommand("paper", "The paper's Table 2 on its own inputs: analytical model and linear ngspice ladders");
    bench::PaperTableOptions paper_options;
    paper->add_option("--run", paper_options.run, "Report folder under build/reports");
    paper->add_option("--fixture", paper_options.fixture, "Table 2 fixture written by tools/extract_paper_table2");
    paper->add_option("-j,--jobs", paper_options.jobs, "ngspice workers (default: the core count)");

    // Single-net study
    CLI::App* study = app.add_subcommand("study", "Analytical and ngspice glitch of one coupled net, with its inputs");
    bench::StudyOptions study_options;
    double length_um = 1000;
    study->add_option("--corner", study_options.corner, "Corner (tt, ss or ff)");
    study->add_option("--layer", study_options.layer, "Metal layer");
    study->add_option("--length", length_um, "Line length in um");
    study->add_option("--aggressor", study_options.aggressor, "Aggressor driver cell");
    study->add_option("--victim", study_options.victim, "Victim driver cell (default: the aggressor)");
    study->add_option("--receiver", study_options.receiver, "Receiver cell at both far ends");
    study->add_option("--characterisation", study_options.characterisation,
                      "Run under build/reports whose characterisation data of the corner hold the three cells")
        ->required();
    study->add_option("--stack", study_options.stack, "Stack file");
    study->add_option("--run", study_options.run, "Report folder under build/reports");
    study->add_option("-j,--jobs", study_options.jobs, "ngspice workers (default: the core count)");

    // SPEF of one pair
    CLI::App* spef = app.add_subcommand("spef", "Write the SPEF and Verilog of a cold coupled pair and read them into OpenSTA");
    SpefOptions spef_options;
    spef->add_option("--corner", spef_options.corner, "Corner (tt, ss or ff)");
    spef->add_option("--layer", spef_options.layer, "Metal layer");
    spef->add_option("--length", spef_options.length_um, "Line length in um");
    spef->add_option("--driver", spef_options.driver, "Driver cell of both lines");
    spef->add_option("--receiver", spef_options.receiver, "Receiver cell of both lines");
    spef->add_option("--stack", spef_options.stack, "Stack file");
    spef->add_option("--edge", spef_options.edge_ps, "Edge in ps that sets the segment count");
    spef->add_option("--date", spef_options.date, "Text of *DATE, fixed so that the file is reproducible");
    spef->add_option("--liberty", spef_options.liberty, "Liberty file (default: Imtide's own of the corner)");
    spef->add_option("--out", spef_options.out, "Output folder, e.g. build/spef/<name>")->required();

    // Thermal profile and heated segments of one line
    CLI::App* wire_app = app.add_subcommand("wire", "Thermal profile of the stack and the heated segment list of one line");
    wire::WireOptions wire_options;
    wire_app->add_option("--layer", wire_options.layer, "Metal layer")->required();
    wire_app->add_option("--length", wire_options.length_um, "Line length in um")->required();
    wire_app->add_option("--stack", wire_options.stack, "Stack file");
    wire_app->add_option("--current-density", wire_options.current_density, "Current density in A/m^2 (default: the stack's)");
    wire_app->add_option("--substrate", wire_options.substrate_temperature, "Substrate temperature in C (default: the stack's)");
    wire_app->add_option("--edge", wire_options.edge_ps, "Edge in ps that sets the segment count (default 20)");

    // Characterisation and Liberty
    CLI::App* characterise = app.add_subcommand("characterise", "Characterise driver cells at one corner and write their Liberty");
    CharacteriseOptions characterise_options;
    bool no_cache = false;
    characterise->add_option("--corner", characterise_options.corner, "Corner (tt, ss or ff)")->required();
    // Refuse an option as a cell name, because CLI11 takes the first word after
    // --cells whatever it is
    const CLI::Validator cell_name(
        [](std::string& name) {
            return name.empty() || name.front() != '-'
                       ? std::string()
                       : fmt::format("{} is an option, not a cell name; give one cell name or more after --cells", name);
        },
        "CELL");
    characterise->add_option("--cells", characterise_options.cells, "Kit cells, one name or more")->required()->check(cell_name);
    characterise->add_option("--grid", characterise_options.grid, "Grid file");
    characterise->add_option("--run", characterise_options.run, "Report folder under build/reports (default: char-<corner>)");
    characterise->add_option("--library-folder", characterise_options.library_folder, "Folder of the written Liberty (default build/lib)");
    characterise->add_option("-j,--jobs", characterise_options.jobs, "ngspice workers (default: the core count)");
    characterise->add_flag("--no-cache", no_cache, "Simulate every deck, for timing the characterisation");

    // Pending list
    CLI::App* pending = app.add_subcommand("pending", "Check signoff/pending: no accuracy row under a configuration's name, "
                                                      "and every noise row with its check and figure");
    std::string pending_path = "signoff/pending";
    std::vector<std::string> configurations{"imtide", "imtide_full"};
    pending->add_option("--list", pending_path, "Pending list");
    pending->add_option("--configuration", configurations, "Sign-off configuration names");

    CLI11_PARSE(app, argc, argv);

    try {
        if (study->parsed()) {
            study_options.length = length_um * 1e-6;
            return bench::noise_study(project_setting(), study_options);
        }
        if (noise->parsed()) {
            deck::Setting setting = project_setting();
            const bench::NoiseSample sample = bench::read_noise_sample(sample_path, setting.root);
            return bench::noise_bench(setting, sample, noise_options);
        }
        if (forms->parsed()) {
            forms_options.use_cache = !forms_no_cache;
            deck::Setting setting = project_setting();
            return bench::forms_bench(setting, bench::read_noise_sample(forms_sample, setting.root), forms_options);
        }
        if (characterise->parsed()) {
            characterise_options.use_cache = !no_cache;
            return characterise_command(project_setting(), characterise_options);
        }
        if (pending->parsed()) return pending_command(pending_path, configurations);
        if (timing->parsed()) return bench::timing_bench(project_setting(), timing_options);
        if (paper->parsed()) return bench::paper_table_bench(project_setting(), paper_options);
        if (spef->parsed()) return spef_command(project_setting(), spef_options);
        if (wire_app->parsed()) {
            const deck::Setting setting = project_setting();
            return wire::wire_command(setting.kit, setting.root, wire_options);
        }
    } catch (const Error& error) {
        std::cerr << "imtide: " << error.what() << "\n";
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "imtide: internal error: " << error.what() << "\n";
        return 3;
    }
    return 0;
}
