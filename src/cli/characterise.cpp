// characterise subcommand
#include "cli/characterise.h"

#include <algorithm>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstring>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>
#include <thread>

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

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

// Process id, start time and command line of this run, for a lock file
std::string holder_text() {
    std::ifstream file("/proc/self/cmdline", std::ios::binary);
    std::stringstream buffer;
    buffer << file.rdbuf();
    std::string command = buffer.str();
    while (!command.empty() && command.back() == '\0') command.pop_back();
    std::replace(command.begin(), command.end(), '\0', ' ');
    const std::time_t now = std::time(nullptr);
    char started[64] = "";
    std::strftime(started, sizeof started, "%Y-%m-%d %H:%M:%S %Z", std::localtime(&now));
    return fmt::format("pid {}, started {}, command: {}", getpid(), started, command);
}

// Exclusive hold of one output of a run, taken without waiting. The lock file
// names its holder, and a second run stops at once with that holder named.
class OutputLock {
public:
    OutputLock(const fs::path& path, const std::string& what) {
        fs::create_directories(path.parent_path());
        descriptor_ = ::open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
        if (descriptor_ < 0) throw Error(fmt::format("characterise: cannot open {}: {}", path.string(), std::strerror(errno)));
        if (::flock(descriptor_, LOCK_EX | LOCK_NB) != 0) {
            const int code = errno;
            std::ifstream file(path);
            std::string holder;
            std::getline(file, holder);
            ::close(descriptor_);
            if (code != EWOULDBLOCK)
                throw Error(fmt::format("characterise: cannot lock {}: {}", path.string(), std::strerror(code)));
            throw Error(fmt::format("characterise: {} is in use by another run ({}), as its lock {} says; this run stops "
                                    "before it changes anything",
                                    what, holder.empty() ? "which has not yet written its name" : holder, path.string()));
        }

        // Name this run as the holder
        const std::string text = holder_text() + "\n";
        if (::ftruncate(descriptor_, 0) != 0 || ::pwrite(descriptor_, text.data(), text.size(), 0) != static_cast<ssize_t>(text.size())) {
            const int code = errno;
            ::close(descriptor_);
            throw Error(fmt::format("characterise: cannot write {}: {}", path.string(), std::strerror(code)));
        }
    }
    ~OutputLock() {
        if (::ftruncate(descriptor_, 0) != 0) std::cerr << "characterise: cannot clear a lock file\n";
        ::close(descriptor_);
    }
    OutputLock(const OutputLock&) = delete;
    OutputLock& operator=(const OutputLock&) = delete;

private:
    int descriptor_ = -1;
};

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
    any = false;
    for (const characterization::CellData& cell : data.cells)
        for (const std::string& reason : cell.unforced) {
            if (!any) text += "\nArcs written without their noise groups, because a block could not be forced:\n\n";
            any = true;
            text += fmt::format("- {}\n", reason);
        }
    text += fmt::format("\nngspice: {} points, {} decks simulated and {} taken from the cache, {:.1f} s of ngspice CPU; wall "
                        "time {:.1f} s with {} workers.\n",
                        outcome.points, outcome.totals.decks_simulated, outcome.totals.decks_cached,
                        outcome.totals.ngspice_cpu_seconds, wall, jobs);
    text += fmt::format("Of the arc points, {} failed at first and ran again with a shorter largest step: {} of them were recovered "
                        "by a retry and {} failed every retry.\n",
                        outcome.failed_at_first, outcome.retried, outcome.failed_at_first - outcome.retried);
    if (!outcome.failures.empty())
        text += fmt::format("{} points failed in all, each named above with its cell.\n", outcome.failures.size());
    text += fmt::format("\nLiberty: {}\n", liberty);
    return text;
}

}  // namespace

int characterise_command(const deck::Setting& setting, const CharacteriseOptions& options) {
    const auto start = std::chrono::steady_clock::now();

    // Check every argument and input before anything is removed
    const kit::Corner corner = setting.kit.corner(options.corner);
    format::check_header_units(corner.header);
    const characterization::Grid grid = characterization::read_grid((fs::path(setting.root) / options.grid).string());
    if (options.cells.empty()) throw Error("characterise: no cells given");
    std::set<std::string> named;
    for (const std::string& cell : options.cells) {
        if (!named.insert(cell).second) throw Error(fmt::format("characterise: cell {} is named twice in --cells", cell));
        setting.kit.cell(cell);
    }
    const std::string run = options.run.empty() ? "char-" + corner.name : options.run;
    const fs::path library_folder = fs::path(setting.root) / options.library_folder / corner.name;
    const std::string library_name = "imtide_asap7_" + corner.name;
    const fs::path liberty = library_folder / (library_name + ".lib");

    // Hold the Liberty file and the run folder alone, then empty the folder
    const OutputLock library_lock(library_folder / ("." + library_name + ".lib.lock"), "Liberty file " + liberty.string());
    const fs::path run_folder = deck::report_folder(setting, run);
    const OutputLock run_lock(run_folder.parent_path() / ("." + run + ".lock"), "run folder " + run_folder.string());
    const std::string folder = deck::fresh_report_folder(setting, run);

    spice::RunnerOptions runner;
    runner.root = setting.root;
    runner.build = setting.build;
    runner.jobs = options.jobs;
    runner.label = fmt::format("characterise {}", corner.name);
    runner.use_cache = options.use_cache;
    runner.init = deck::runner_init(setting);
    const characterization::Outcome outcome = characterization::characterise(setting, corner, options.cells, grid, run, runner);
    const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    // Keep every arc with its error in the run folder
    const std::string data_path = folder + "/characterisation_" + corner.name + ".json";
    characterization::write_corner_data(outcome.data, data_path);
    write_text(folder + "/arcs_" + corner.name + ".csv", arcs_csv(outcome.data));

    // Write the cells that met their checks through a temporary file, or
    // after a failure remove the file of this library name, because it is
    // not this run's result
    std::string refusal;
    std::string library_text;
    if (outcome.failures.empty()) {
        try {
            library_text = format::write_liberty(outcome.data, library_name);
        } catch (const Error& error) {
            refusal = error.what();
        }
    }
    std::string liberty_note = liberty.string();
    if (outcome.failures.empty() && refusal.empty()) {
        const fs::path temporary = library_folder / fmt::format(".{}.lib.{}.tmp", library_name, getpid());
        try {
            write_text(temporary, library_text);
            fs::rename(temporary, liberty);
        } catch (...) {
            std::error_code ignored;
            fs::remove(temporary, ignored);
            throw;
        }
    } else {
        const std::string cause = refusal.empty() ? fmt::format("{} points failed", outcome.failures.size()) : refusal;
        liberty_note = fmt::format("none written, because {}", cause);
        if (fs::exists(liberty)) {
            fs::remove(liberty);
            liberty_note += fmt::format("; {} of an earlier run was removed", liberty.string());
            std::cerr << fmt::format("characterise: removed {}, so that no earlier Liberty stands for this failed run\n",
                                     liberty.string());
        }
    }

    const int jobs = options.jobs > 0 ? options.jobs : static_cast<int>(std::thread::hardware_concurrency());
    write_text(folder + "/characterisation.md", summary(outcome.data, outcome, wall, liberty_note, jobs));

    // Print the figures and keep them beside the data
    int written = 0, arcs = 0, unforced = 0;
    for (const auto& cell : outcome.data.cells) {
        arcs += static_cast<int>(cell.arcs.size());
        unforced += static_cast<int>(cell.unforced.size());
        if (cell.misses.empty()) ++written;
        for (const std::string& miss : cell.misses) std::cerr << fmt::format("characterise: {} left out: {}\n", cell.name, miss);
    }
    std::string figures = fmt::format("characterise_cells = {}\ncharacterise_cells_written = {}\ncharacterise_arcs = {}\n",
                                      outcome.data.cells.size(), written, arcs);
    figures += fmt::format("characterise_points = {}\ncharacterise_failed_points = {}\ncharacterise_retried_points = {}\n",
                           outcome.points, outcome.failures.size(), outcome.retried);
    figures += fmt::format("characterise_points_failed_at_first = {}\ncharacterise_points_failed_every_retry = {}\n",
                           outcome.failed_at_first, outcome.failed_at_first - outcome.retried);
    figures += fmt::format("characterise_arcs_without_noise_groups = {}\n", unforced);
    figures += fmt::format("characterise_wall_s = {:.2f}\ncharacterise_ngspice_cpu_s = {:.2f}\ncharacterise_decks_simulated = {}\n",
                           wall, outcome.totals.ngspice_cpu_seconds, outcome.totals.decks_simulated);
    figures += fmt::format("characterise_decks_cached = {}\ncharacterise_workers = {}\n", outcome.totals.decks_cached, jobs);
    write_text(folder + "/figures_" + corner.name + ".txt", figures);
    std::cout << figures;
    std::cerr << fmt::format("characterise: data {}\ncharacterise: Liberty {}\n", data_path, liberty_note);
    if (!refusal.empty()) throw Error(refusal);
    return outcome.failures.empty() ? 0 : 1;
}

}  // namespace imtide
