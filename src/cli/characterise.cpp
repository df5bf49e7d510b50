// characterise subcommand
#include "cli/characterise.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <thread>

#include <fmt/format.h>

#include "char/characterise.h"
#include "common/error.h"
#include "format/liberty.h"

namespace fs = std::filesystem;

namespace imtide {

namespace {

void write_text(const fs::path& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
    file.close();
    if (!file) throw Error(fmt::format("cannot write {}", path.string()));
}

std::string ps(double seconds) { return fmt::format("{:.2f}", seconds * 1e12); }

// One line per arc and edge with its worst error between grid points
std::string arcs_csv(const characterization::CornerData& data) {
    std::string text = "cell,input,side,sense,edge,worst_delay_ratio,worst_slew_ratio,worst_at_slew_ps,worst_at_load_ff\n";
    for (const characterization::CellData& cell : data.cells)
        for (const characterization::JudgedEdge& edge : characterization::judged_edges(cell)) {
            double delay = 0, slew = 0;
            const characterization::CheckPoint* worst = nullptr;
            for (const auto& point : edge.tables.delay_checks) {
                delay = std::max(delay, point.error_ratio());
                if (!worst || point.error_ratio() > worst->error_ratio()) worst = &point;
            }
            for (const auto& point : edge.tables.slew_checks) {
                slew = std::max(slew, point.error_ratio());
                if (!worst || point.error_ratio() > worst->error_ratio()) worst = &point;
            }
            text += fmt::format("{},{},{},{},{},{:.3f},{:.3f},{},{}\n", cell.name, edge.input, edge.side, edge.sense,
                                edge.rise ? "rise" : "fall", delay, slew, worst ? ps(worst->slew) : "",
                                worst ? fmt::format("{:.2f}", worst->load * 1e15) : "");
        }
    return text;
}

std::string summary(const characterization::CornerData& data, const characterization::Outcome& outcome, double wall,
                    const std::string& liberty, int jobs) {
    std::string text = fmt::format("# Characterisation {} at {}\n\n", data.run, data.corner);
    text += fmt::format("Header values from {}. Grid: {} input transitions by {} loads, checked at the centre of every grid "
                        "cell.\n\n",
                        data.header.source, data.slews.size(), data.loads.size());
    text += "| Cell | Function | Arcs | Worst between grid points (share of 5 % or 2 ps) | Written |\n|---|---|---|---|---|\n";
    for (const characterization::CellData& cell : data.cells) {
        double worst = 0;
        for (const auto& edge : characterization::judged_edges(cell)) worst = std::max(worst, edge.tables.worst_ratio());
        std::string function = cell.function;
        for (size_t at = function.find('|'); at != std::string::npos; at = function.find('|', at + 2)) function.replace(at, 1, "\\|");
        text += fmt::format("| {} | `{}` | {} | {} | {} |\n", cell.name, function, cell.arcs.size(),
                            cell.arcs.empty() ? "" : fmt::format("{:.2f}", worst), cell.misses.empty() ? "yes" : "no");
    }
    bool any = false;
    for (const characterization::CellData& cell : data.cells)
        for (const std::string& miss : cell.misses) {
            if (!any) text += "\nLeft out of the Liberty:\n\n";
            any = true;
            text += fmt::format("- {}: {}\n", cell.name, miss);
        }
    text += fmt::format("\nngspice: {} points, {} decks simulated and {} taken from the cache, {:.1f} s of ngspice CPU; wall "
                        "time {:.1f} s with {} workers.\n",
                        outcome.points, outcome.totals.decks_simulated, outcome.totals.decks_cached,
                        outcome.totals.ngspice_cpu_seconds, wall, jobs);
    text += fmt::format("{} points failed at first and ran with a shorter largest step.\n", outcome.retried);
    text += fmt::format("\nLiberty: {}\n", liberty);
    return text;
}

}  // namespace

int characterise_command(const model::Setting& setting, const CharacteriseOptions& options) {
    const auto start = std::chrono::steady_clock::now();
    const kit::Corner corner = setting.kit.corner(options.corner);
    const characterization::Grid grid = characterization::read_grid((fs::path(setting.root) / options.grid).string());
    if (options.cells.empty()) throw Error("characterise: no cells given");
    const std::string run = options.run.empty() ? "char-" + corner.name : options.run;
    const std::string folder = model::fresh_report_folder(setting, run);

    spice::RunnerOptions runner;
    runner.root = setting.root;
    runner.build = setting.build;
    runner.jobs = options.jobs;
    runner.label = fmt::format("characterise {}", corner.name);
    runner.use_cache = options.use_cache;
    runner.init = model::runner_init(setting);
    const characterization::Outcome outcome = characterization::characterise(setting, corner, options.cells, grid, run, runner);
    const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    // Keep every arc with its error in the run folder
    const std::string data_path = folder + "/characterisation_" + corner.name + ".json";
    characterization::write_corner_data(outcome.data, data_path);
    write_text(folder + "/arcs_" + corner.name + ".csv", arcs_csv(outcome.data));

    // Write the cells that met their checks
    const fs::path library_folder = fs::path(setting.root) / options.library_folder / corner.name;
    fs::create_directories(library_folder);
    const std::string library_name = "imtide_asap7_" + corner.name;
    const fs::path liberty = library_folder / (library_name + ".lib");
    for (const auto& entry : fs::directory_iterator(library_folder))
        if (entry.path().extension() == ".lib") fs::remove(entry.path());
    write_text(liberty, format::write_liberty(outcome.data, library_name));

    const int jobs = options.jobs > 0 ? options.jobs : static_cast<int>(std::thread::hardware_concurrency());
    write_text(folder + "/characterisation.md", summary(outcome.data, outcome, wall, liberty.string(), jobs));

    // Print the figures and keep them beside the data
    int written = 0, arcs = 0;
    for (const auto& cell : outcome.data.cells) {
        arcs += static_cast<int>(cell.arcs.size());
        if (cell.misses.empty()) ++written;
        for (const std::string& miss : cell.misses) std::cerr << fmt::format("characterise: {} left out: {}\n", cell.name, miss);
    }
    std::string figures = fmt::format("characterise_cells = {}\ncharacterise_cells_written = {}\ncharacterise_arcs = {}\n",
                                      outcome.data.cells.size(), written, arcs);
    figures += fmt::format("characterise_points = {}\ncharacterise_failed_points = {}\ncharacterise_retried_points = {}\n",
                           outcome.points, outcome.failures.size(), outcome.retried);
    figures += fmt::format("characterise_wall_s = {:.2f}\ncharacterise_ngspice_cpu_s = {:.2f}\ncharacterise_decks_simulated = {}\n",
                           wall, outcome.totals.ngspice_cpu_seconds, outcome.totals.decks_simulated);
    figures += fmt::format("characterise_decks_cached = {}\ncharacterise_workers = {}\n", outcome.totals.decks_cached, jobs);
    write_text(folder + "/figures_" + corner.name + ".txt", figures);
    std::cout << figures;
    std::cerr << fmt::format("characterise: data {}\ncharacterise: Liberty {}\n", data_path, liberty.string());
    return outcome.failures.empty() ? 0 : 1;
}

}  // namespace imtide
