// Timing of representative decks
#include "bench/deck_cost.h"

#include <algorithm>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>
#include <thread>

#include <fcntl.h>
#include <sys/file.h>
#include <sys/resource.h>
#include <unistd.h>

#include <fmt/format.h>

#include "bench/noise.h"
#include "common/error.h"

namespace fs = std::filesystem;

namespace imtide::bench {

using deck::CellUse;
using deck::Edge;
using deck::LinearSpec;
using deck::NoiseCase;
using deck::NoiseDeckSpec;
using deck::Setting;
using deck::edge_name;
using deck::fresh_report_folder;
using deck::linear_deck;
using deck::noise_deck;
using deck::runner_init;
using deck::use_cell;
using deck::wire_temperature;
using model::CellFigures;
using model::Characterization;
using model::DriverTerms;
using model::StartRuns;
using model::characterize;
using model::driver_arc_deck;
using model::line_edge;
using model::start_terms;

namespace {

constexpr double kInputStart = 10e-12;

std::string short_name(const std::string& cell) { return cell.substr(0, cell.find('_')); }

std::string side_text(const CellUse& use) {
    std::string text;
    for (const auto& [pin, high] : use.side) text += fmt::format("{}{}={}", text.empty() ? "" : " ", pin, high ? 1 : 0);
    return text;
}

std::string net_name(const TimingCells& cells, const TimingSpec& spec, double length) {
    return fmt::format("{} to {}, {} {:g} um, {}", short_name(cells.driver.cell.name), short_name(cells.inverter.cell.name),
                       spec.layer, length * 1e6, edge_name(spec.edge));
}

wire::SegmentList ladder_line(const kit::Corner& corner, const wire::Stack& stack, const TimingSpec& spec,
                              const StartRuns& runs, double length) {
    const double edge = line_edge(spec.input_slew, runs);
    const double temperature = wire_temperature(corner, std::nullopt).value;
    return wire::cold_segments(stack, spec.layer, length, edge, temperature);
}

TimedDeck arc_deck(const Setting& setting, const kit::Corner& corner, const CellUse& use, const std::string& kind,
                   const TimingSpec& spec) {
    TimedDeck timed;
    timed.kind = kind;
    timed.subject = fmt::format("{} {} to {} {}, {:g} fF", use.cell.name, use.input, use.output, edge_name(spec.edge),
                                spec.load * 1e15);
    if (!use.side.empty()) timed.subject += fmt::format(" ({})", side_text(use));
    timed.edge = spec.edge;
    timed.deck = driver_arc_deck(setting, corner, use, spec.edge, spec.input_slew, spec.load);
    return timed;
}

// Fill the stop time and largest step from the deck's own point
TimedDeck& finish(TimedDeck& timed) {
    if (timed.deck.points.size() != 1)
        throw Error(fmt::format("timed deck {} has {} points; it must have one", timed.deck.name, timed.deck.points.size()));
    count_time_points(timed.deck);
    const spice::Point& point = timed.deck.points.front();
    timed.stop_time = point.stop_time;
    timed.max_step = largest_step(timed.deck, point);
    return timed;
}

}  // namespace

TimingCells timing_cells(const Setting& setting) {
    TimingCells cells;
    cells.inverter = use_cell(setting, "INVx1_ASAP7_75t_R");
    cells.complex = use_cell(setting, "AOI22x1_ASAP7_75t_R");
    cells.driver = use_cell(setting, "BUFx4_ASAP7_75t_R");
    return cells;
}

const CellFigures& figures_of(const Characterization& figures, const std::string& cell) {
    auto found = figures.cells.find(cell);
    if (found == figures.cells.end())
        throw Error(fmt::format("no start-run figures for {}, so its ladder has no terms", cell));
    return found->second;
}

void count_time_points(spice::Deck& deck) {
    for (spice::Point& point : deck.points) {
        point.measures.push_back("let imtide_points = length(time)");
        point.measures.push_back("print imtide_points");
        point.expected.push_back("imtide_points");
    }
}

double largest_step(const spice::Deck& deck, const spice::Point& point) {
    std::istringstream words(point.analysis);
    std::vector<std::string> fields;
    for (std::string word; words >> word;) fields.push_back(word);
    const std::string where = fmt::format("deck {}, point {}", deck.name, point.tag);
    if (fields.size() != 5 || fields.front() != "tran")
        throw Error(fmt::format("{}: analysis '{}' is not 'tran step stop start largest'", where, point.analysis));
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(fields.back(), &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != fields.back().size() || !(value > 0) || !std::isfinite(value))
        throw Error(fmt::format("{}: largest step '{}' is not a positive number of seconds", where, fields.back()));
    return value;
}

long time_points(const spice::Result& result, const std::string& deck) {
    const std::string where = fmt::format("deck {}, point {}", deck, result.tag);
    auto found = result.measures.find("imtide_points");
    if (found == result.measures.end()) throw Error(fmt::format("{}: no time point count (imtide_points)", where));
    const double count = found->second;
    if (!std::isfinite(count) || count < 2 || count != std::floor(count))
        throw Error(fmt::format("{}: time point count {:g} is not a whole number of at least 2", where, count));
    return static_cast<long>(count);
}

TimedDeck coupled_timing_deck(const Setting& setting, const kit::Corner& corner, const wire::Stack& stack,
                              const TimingCells& cells, const Characterization& figures, const TimingSpec& spec,
                              double length, double max_step, const std::string& label) {
    const double vdd = corner.header.voltage;
    const StartRuns& runs = figures_of(figures, cells.driver.cell.name).runs(spec.edge);
    const double far_capacitance = figures_of(figures, cells.inverter.cell.name).pin_capacitance;
    const std::string tag = fmt::format("{}_L{:g}", spec.layer, length * 1e6);
    if (!(max_step > 0) || !std::isfinite(max_step))
        throw Error(fmt::format("coupled ladder {}: largest step {:g} s must be positive", tag, max_step));

    // Bound the point as the noise bench does, with the step given here
    NoiseCase point = bounded_case(tag, ladder_line(corner, stack, spec, runs, length), runs, vdd, far_capacitance,
                                   spec.input_slew, kInputStart, line_edge(spec.input_slew, runs));
    point.tag = tag;
    point.max_step = max_step;

    NoiseDeckSpec deck_spec;
    deck_spec.title = fmt::format("timing_{}_{}_{}_{}_{}", label, cells.driver.cell.name, corner.name, edge_name(spec.edge), tag);
    deck_spec.corner = corner;
    deck_spec.driver = cells.driver;
    deck_spec.receiver = cells.inverter;
    deck_spec.edge = spec.edge;
    deck_spec.input_slew = spec.input_slew;
    deck_spec.input_start = kInputStart;
    deck_spec.cases = {point};

    TimedDeck timed;
    timed.kind = "coupled ladder";
    timed.subject = net_name(cells, spec, length);
    timed.segments = static_cast<int>(point.line.segments.size());
    timed.edge = spec.edge;
    timed.deck = noise_deck(setting, deck_spec);
    return finish(timed);
}

std::vector<TimedDeck> timing_decks(const Setting& setting, const kit::Corner& corner, const wire::Stack& stack,
                                    const TimingCells& cells, const Characterization& figures,
                                    const TimingSpec& spec) {
    std::vector<TimedDeck> decks;
    const double step = spec.input_slew / 20;

    // Cell arcs with a lumped load
    TimedDeck inverter = arc_deck(setting, corner, cells.inverter, "INVx1 arc", spec);
    decks.push_back(finish(inverter));
    TimedDeck complex = arc_deck(setting, corner, cells.complex, "16-device cell arc", spec);
    decks.push_back(finish(complex));

    // Coupled ladders with cells
    decks.push_back(coupled_timing_deck(setting, corner, stack, cells, figures, spec, spec.short_length, step, "coupled"));
    decks.push_back(coupled_timing_deck(setting, corner, stack, cells, figures, spec, spec.long_length, step, "coupled"));

    // Linear ladder of the analytical model; its times run from the ramp start
    const double vdd = corner.header.voltage;
    const StartRuns& runs = figures_of(figures, cells.driver.cell.name).runs(spec.edge);
    DriverTerms terms = start_terms(runs, vdd);
    terms.start = 0;
    LinearSpec linear;
    linear.line = ladder_line(corner, stack, spec, runs, spec.long_length);
    linear.source_resistance = terms.source_resistance;
    linear.holding_resistance = terms.holding_resistance;
    linear.far_capacitance = figures_of(figures, cells.inverter.cell.name).pin_capacitance;
    linear.swing = spec.edge == Edge::rise ? vdd : -vdd;
    linear.edge = terms.edge;
    linear.ramp_start = kInputStart;

    // Bound it as the long coupled ladder, so the two rows differ in their cells only
    const NoiseCase bound = bounded_case(fmt::format("{}_L{:g}", spec.layer, spec.long_length * 1e6), linear.line, runs, vdd,
                                         linear.far_capacitance, spec.input_slew, kInputStart, line_edge(spec.input_slew, runs));
    linear.stop_time = bound.stop_time;
    linear.max_step = bound.max_step;
    linear.title = fmt::format("timing_linear_{}_{}_{}_{}_L{:g}", cells.driver.cell.name, corner.name, edge_name(spec.edge),
                               spec.layer, spec.long_length * 1e6);

    TimedDeck line;
    line.kind = "linear ladder";
    line.subject = fmt::format("R_th {:.0f} ohm, R_d {:.0f} ohm, C_f {:.3f} fF, {} {:g} um", linear.source_resistance,
                               linear.holding_resistance, linear.far_capacitance * 1e15, spec.layer, spec.long_length * 1e6);
    line.segments = static_cast<int>(linear.line.segments.size());
    line.edge = spec.edge;
    line.deck = linear_deck(setting, linear);
    decks.push_back(finish(line));
    return decks;
}

namespace {

struct Row {
    const TimedDeck* timed = nullptr;
    double wall = 0, cpu = 0;
    long points = 0;
    bool ok = false;
    std::string failure;
    double peak = 0, peak_time = 0;
};

double child_cpu_seconds() {
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    auto seconds = [](const timeval& value) { return value.tv_sec + value.tv_usec * 1e-6; };
    return seconds(usage.ru_utime) + seconds(usage.ru_stime);
}

std::string load_average() {
    std::ifstream in("/proc/loadavg");
    std::string one, five, fifteen;
    if (!(in >> one >> five >> fifteen)) return "unknown";
    return fmt::format("{} {} {}", one, five, fifteen);
}

std::string utc_now() {
    std::time_t now = std::time(nullptr);
    std::tm parts{};
    gmtime_r(&now, &parts);
    char text[32];
    std::strftime(text, sizeof text, "%Y-%m-%d %H:%M UTC", &parts);
    return text;
}

std::string ps(double seconds) { return fmt::format("{:.{}f}", seconds * 1e12, seconds < 10e-12 ? 3 : 1); }

// Run one deck alone and read its figures
Row time_deck(const TimedDeck& timed, spice::RunnerOptions runner, double vdd) {
    Row row;
    row.timed = &timed;
    runner.jobs = 1;
    runner.use_cache = false;
    runner.label = fmt::format("timing {}", timed.deck.name);

    // Wait for any other run before the clock starts, because the runner
    // takes the same hold inside the timed span
    { spice::RunFolderLock wait(runner.build, runner.label); }

    const double cpu_before = child_cpu_seconds();
    const auto begin = std::chrono::steady_clock::now();
    std::vector<std::vector<spice::Result>> results = spice::run({timed.deck}, runner);
    const auto end = std::chrono::steady_clock::now();
    row.wall = std::chrono::duration<double>(end - begin).count();
    row.cpu = child_cpu_seconds() - cpu_before;

    const spice::Result& result = results.front().front();
    if (!result.ok) {
        row.failure = result.failure;
        return row;
    }
    const spice::Point& point = timed.deck.points.front();
    if (point.stop_time > 0) {
        try {
            row.points = time_points(result, timed.deck.name);
        } catch (const Error& error) {
            row.failure = error.what();
            return row;
        }
    }

    // Peak of a ladder's victim; one at the stop time fails the point
    if (result.measures.count("vpeak") && result.measures.count("tpeak")) {
        const double tpeak = result.measures.at("tpeak");
        if (tpeak >= point.stop_time - 2 * timed.max_step) {
            row.failure = fmt::format("deck {}, point {}: noise peak at the stop time {:g} s", timed.deck.name, point.tag,
                                      point.stop_time);
            return row;
        }
        const double rail = timed.edge == Edge::rise ? 0.0 : vdd;
        row.peak = std::fabs(result.measures.at("vpeak") - rail);
        row.peak_time = tpeak - (result.measures.count("tin") ? result.measures.at("tin") : kInputStart);
    }
    row.ok = true;
    return row;
}

// Ladders of the noise sample at one corner, priced by the line through the
// short and the long coupled-ladder rows
std::string sample_estimate(const Setting& setting, const kit::Corner& corner, const NoiseSample& sample,
                            const std::string& sample_path, const std::map<std::string, CellUse>& uses,
                            const Characterization& figures, const Row& short_row, const Row& long_row) {
    const double vdd = corner.header.voltage;
    const double per_point = (long_row.wall - short_row.wall) / (long_row.points - short_row.points);
    const double fixed_cost = short_row.wall - per_point * short_row.points;
    const double step = sample.input_slew / 20;
    const wire::Stack stack = wire::read_stack(sample.stack, setting.kit);
    const double temperature = wire_temperature(corner, std::nullopt).value;

    std::string md = fmt::format("\n## Estimate for the noise sample at {}\n\n", corner.name);
    md += fmt::format("Ladder points of {} at {}, both edges, with the stop time and step rule of the noise bench. "
                      "Time points are the stop time over the largest step, which ngspice exceeds slightly. "
                      "Seconds are {:.3f} s per point plus {:.3f} ms per time point, the line through the two coupled-ladder rows, "
                      "with every point in its own ngspice process.\n\n",
                      sample_path, corner.name, fixed_cost, per_point * 1e3);
    md += "| Driver | Layer | Points | Time points | Longest stop time (ps) | One-core seconds |\n";
    md += "|---|---|---|---|---|---|\n";
    int total_points = 0;
    double total_time_points = 0, total_seconds = 0;
    for (const std::string& driver : sample.drivers) {
        const CellUse& use = uses.at(driver);
        const double far_capacitance = figures_of(figures, sample.receiver_kind + "_ASAP7_75t_" + use.cell.flavour).pin_capacitance;
        for (const NoiseLine& sampled : sample.lines) {
            if (!sampled.drivers) continue;
            const std::string& layer = sampled.layer;
            int count = 0;
            double time_points = 0, longest = 0;
            for (Edge edge : {Edge::rise, Edge::fall}) {
                const StartRuns& runs = figures_of(figures, driver).runs(edge);
                const double wire_edge = line_edge(sample.input_slew, runs);
                for (double length : sampled.lengths) {
                    const wire::SegmentList line = wire::cold_segments(stack, layer, length, wire_edge, temperature);
                    const double stop = bounded_case(fmt::format("{}_L{:g}", layer, length * 1e6), line, runs, vdd,
                                                     far_capacitance, sample.input_slew, kInputStart, wire_edge).stop_time;
                    ++count;
                    time_points += stop / step;
                    longest = std::max(longest, stop);
                }
            }
            const double seconds = count * fixed_cost + time_points * per_point;
            md += fmt::format("| {} | {} | {} | {:.0f} | {:.1f} | {:.1f} |\n", driver, layer, count, time_points, longest * 1e12,
                              seconds);
            total_points += count;
            total_time_points += time_points;
            total_seconds += seconds;
        }
    }
    md += fmt::format("| all | | {} | {:.0f} | | {:.1f} |\n", total_points, total_time_points, total_seconds);
    return md;
}

}  // namespace

int timing_bench(const Setting& setting, const TimingOptions& options) {
    const std::string folder = fresh_report_folder(setting, options.run);
    const kit::Corner corner = setting.kit.corner(options.corner);
    const double vdd = corner.header.voltage;
    const std::string stack_path = fs::path(options.stack).is_absolute() ? options.stack : setting.root + "/" + options.stack;
    const wire::Stack stack = wire::read_stack(stack_path, setting.kit);
    const TimingSpec spec;
    const TimingCells cells = timing_cells(setting);

    // Cells of the noise sample, for the estimate of its ladders
    const NoiseSample sample = read_noise_sample(options.sample, setting.root);
    if (std::fabs(sample.input_slew - spec.input_slew) > 1e-15)
        throw Error(fmt::format("{}: input slew {:g} ps differs from the timed decks' {:g} ps", options.sample,
                                sample.input_slew * 1e12, spec.input_slew * 1e12));
    std::map<std::string, CellUse> uses;
    for (const CellUse& use : {cells.driver, cells.inverter}) uses.emplace(use.cell.name, use);
    for (const std::string& driver : sample.drivers) {
        const CellUse& use = uses.emplace(driver, use_cell(setting, driver)).first->second;
        const std::string receiver = sample.receiver_kind + "_ASAP7_75t_" + use.cell.flavour;
        if (!uses.count(receiver)) uses.emplace(receiver, use_cell(setting, receiver));
    }
    std::vector<CellUse> characterized;
    for (const auto& [name, use] : uses) characterized.push_back(use);

    spice::RunnerOptions runner;
    runner.root = setting.root;
    runner.build = setting.build;
    runner.init = runner_init(setting);

    // Characterise the ladder cells; these runs are not timed
    runner.label = fmt::format("timing {}", corner.name);
    Characterization figures = characterize(setting, corner, characterized, spec.input_slew, runner);
    for (const std::string& failure : figures.failures) std::cerr << "timing: failed " << failure << "\n";
    if (!figures.failures.empty()) {
        std::cerr << "timing: start runs failed, so the ladders have no terms\n";
        return 1;
    }

    // Render the decks: the five kinds, the long ladder again with the
    // output-slew step, and the INVx1 deck with an operating point only
    std::vector<TimedDeck> decks = timing_decks(setting, corner, stack, cells, figures, spec);
    const StartRuns& runs = figures_of(figures, cells.driver.cell.name).runs(spec.edge);
    TimedDeck fine = coupled_timing_deck(setting, corner, stack, cells, figures, spec, spec.long_length,
                                         runs.unloaded_slew / 20, "coupled_output_step");
    fine.kind = "coupled ladder, output-slew step";
    decks.push_back(fine);
    TimedDeck fixed = decks.front();
    fixed.kind = "INVx1 operating point only";
    fixed.deck.name += "_op";
    spice::Point& op = fixed.deck.points.front();
    op.tag = "op";
    op.analysis = "op";
    op.stop_time = 0;
    op.measures.clear();
    op.expected.clear();
    fixed.stop_time = fixed.max_step = 0;
    decks.push_back(fixed);

    // Time each deck alone on one worker
    const std::string version = spice::ngspice_version();
    const std::string date = utc_now();
    const std::string load_before = load_average();
    std::vector<Row> rows;
    int failed = 0;
    for (const TimedDeck& timed : decks) {
        Row row = time_deck(timed, runner, vdd);
        if (!row.ok) {
            ++failed;
            std::cerr << "timing: failed " << row.failure << "\n";
        }
        rows.push_back(row);
    }
    const std::string load_after = load_average();

    // Write the report
    const DriverTerms start = start_terms(runs, vdd);
    const double far_capacitance = figures_of(figures, cells.inverter.cell.name).pin_capacitance;
    std::ostringstream md;
    md << fmt::format("# Timing of representative decks\n\n");
    md << fmt::format("Run `{}` on {}. Corner {} at {:g} V and {:g} C. {}.\n\n", options.run, date, corner.name, vdd,
                      corner.header.temperature, version);
    md << fmt::format("The machine has {} cores, with a load average of {} at the start of the timed runs and {} at their end. "
                      "Every deck ran alone on one worker (one ngspice process, `set num_threads=1`) without the cache. "
                      "Wall time is taken around `spice::run` and holds the ngspice start, the model load and the operating point. "
                      "CPU time is that of the finished child processes over the same span.\n\n",
                      std::thread::hardware_concurrency(), load_before, load_after);
    md << fmt::format("Input slew {:g} ps, arc load {:g} fF, stack {}. Ladder terms from the {} start runs: R_th {:.0f} ohm, "
                      "t_r {:.2f} ps, t0 {:.2f} ps, R_d {:.0f} ohm, C_f {:.3f} fF, unloaded output slew {:.2f} ps.\n\n",
                      spec.input_slew * 1e12, spec.load * 1e15, options.stack, cells.driver.cell.name, start.source_resistance,
                      start.edge * 1e12, start.start * 1e12, start.holding_resistance, far_capacitance * 1e15,
                      runs.unloaded_slew * 1e12);
    md << "| Deck kind | Cell or net | Segments | Time points | Stop time (ps) | Largest step (ps) | Wall (s) | Wall per 1000 points (s) | ngspice CPU (s) |\n";
    md << "|---|---|---|---|---|---|---|---|---|\n";
    for (const Row& row : rows) {
        const TimedDeck& timed = *row.timed;
        const bool transient = timed.stop_time > 0;
        const std::string segments = timed.segments > 0 ? std::to_string(timed.segments) : "-";
        if (!row.ok) {
            md << fmt::format("| {} | {} | {} | failed | {} | {} | {:.3f} | - | {:.3f} |\n", timed.kind, timed.subject, segments,
                              transient ? ps(timed.stop_time) : "-", transient ? ps(timed.max_step) : "-", row.wall, row.cpu);
            continue;
        }
        md << fmt::format("| {} | {} | {} | {} | {} | {} | {:.3f} | {} | {:.3f} |\n", timed.kind, timed.subject, segments,
                          transient ? std::to_string(row.points) : "-", transient ? ps(timed.stop_time) : "-",
                          transient ? ps(timed.max_step) : "-", row.wall,
                          transient ? fmt::format("{:.3f}", row.wall / row.points * 1000) : "-", row.cpu);
    }

    md << "\n| Largest step | Step (ps) | Time points | Wall (s) | Peak (mV) | Peak time (ps) |\n";
    md << "|---|---|---|---|---|---|\n";
    for (const Row& row : rows) {
        const TimedDeck& timed = *row.timed;
        if (timed.kind.rfind("coupled ladder", 0) != 0 || timed.subject != net_name(cells, spec, spec.long_length)) continue;
        const std::string rule = timed.kind == "coupled ladder" ? "input slew / 20" : "unloaded output slew / 20";
        if (!row.ok) {
            md << fmt::format("| {} | {} | failed | {:.3f} | - | - |\n", rule, ps(timed.max_step), row.wall);
            continue;
        }
        md << fmt::format("| {} | {} | {} | {:.3f} | {:.2f} | {:.2f} |\n", rule, ps(timed.max_step), row.points, row.wall,
                          row.peak * 1e3, row.peak_time * 1e12);
    }
    for (const Row& row : rows)
        if (!row.ok) md << fmt::format("\nFailed: {}\n", row.failure);

    // Estimate the noise sample's ladders from the two coupled-ladder rows
    if (rows[2].ok && rows[3].ok && rows[3].points > rows[2].points)
        md << sample_estimate(setting, corner, sample, options.sample, uses, figures, rows[2], rows[3]);

    const std::string path = folder + "/timing.md";
    {
        std::ofstream out(path + ".tmp");
        out << md.str();
        if (!out) throw Error(fmt::format("cannot write {}", path));
    }
    fs::rename(path + ".tmp", path);
    std::cout << md.str();
    std::cerr << fmt::format("timing: {} decks, {} failed, report {}\n", rows.size(), failed, path);
    return failed ? 1 : 0;
}

}  // namespace imtide::bench
