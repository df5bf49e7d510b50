// Noise bench
#include "bench/noise.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include <fmt/format.h>
#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include "common/error.h"

namespace fs = std::filesystem;

namespace imtide::bench {

using deck::CellUse;
using deck::Edge;
using deck::NoiseCase;
using deck::NoiseDeckSpec;
using deck::Setting;
using deck::WireTemperature;
using deck::edge_name;
using deck::fresh_report_folder;
using deck::ladder_text;
using deck::noise_deck;
using deck::number;
using deck::runner_init;
using deck::use_cell;
using deck::wire_temperature;
using model::Characterization;
using model::DriverTerms;
using model::FitResult;
using model::NoiseBounds;
using model::Observation;
using model::PointError;
using model::Prediction;
using model::StartRuns;
using model::characterize;
using model::fit_terms;
using model::line_edge;
using model::pade_form;
using model::pade_form_name;
using model::point_error;
using model::predict;
using model::start_terms;

deck::NoiseCase bounded_case(const std::string& tag, const wire::SegmentList& line, const model::StartRuns& runs, double vdd,
                            double far_capacitance, double input_slew, double input_start, double edge) {
    const model::DriverTerms start = model::start_terms(runs, vdd);
    deck::NoiseCase point;
    point.tag = tag;
    point.line = line;
    const double settle = runs.unloaded_delay + model::elmore_delay(line, start.source_resistance, far_capacitance);
    point.stop_time = input_start + input_slew / 0.8 + 2 * std::max(settle, 0.0) + edge;
    point.max_step = input_slew / 20;
    return point;
}

void Worst::take(double candidate, const std::string& place) {
    if (!std::isfinite(candidate)) throw Error(fmt::format("figure at {} is not finite", place));
    if (!seen || candidate > value) {
        value = candidate;
        where = place;
        seen = true;
    }
}

namespace {

std::string resolve(const std::string& root, const std::string& path) {
    return fs::path(path).is_absolute() ? path : (fs::path(root) / path).string();
}

std::vector<double> lengths_um(const toml::table& table, const std::string& key, const std::string& file) {
    const toml::array* list = table[key].as_array();
    if (!list || list->empty()) throw Error(fmt::format("{}: {} must be a list of lengths in um", file, key));
    std::vector<double> values;
    for (const toml::node& item : *list) {
        std::optional<double> value = item.value<double>();
        if (!value || !(*value > 0)) throw Error(fmt::format("{}: {} holds a value that is not a positive length", file, key));
        values.push_back(*value * 1e-6);
    }
    return values;
}

template <typename T>
T required(const toml::table& table, const std::string& key, const std::string& file) {
    std::optional<T> value = table[key].value<T>();
    if (!value) throw Error(fmt::format("{}: {} is missing or has the wrong type", file, key));
    return *value;
}

std::vector<std::string> strings(const toml::table& table, const std::string& key, const std::string& file) {
    const toml::array* list = table[key].as_array();
    if (!list || list->empty()) throw Error(fmt::format("{}: {} must be a list of names", file, key));
    std::vector<std::string> values;
    for (const toml::node& item : *list) {
        std::optional<std::string> value = item.value<std::string>();
        if (!value) throw Error(fmt::format("{}: {} holds a value that is not a name", file, key));
        values.push_back(*value);
    }
    return values;
}

void only_keys(const toml::table& table, const std::set<std::string>& keys, const std::string& file) {
    for (const auto& [key, value] : table)
        if (!keys.count(std::string(key.str()))) throw Error(fmt::format("{}: unknown key {}", file, key.str()));
}

toml::table parse(const std::string& path) {
    if (!fs::is_regular_file(path)) throw Error(fmt::format("{}: file not found", path));
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw Error(fmt::format("{}: line {}: {}", path, error.source().begin.line, error.description()));
    }
}

}  // namespace

NoiseSample read_noise_sample(const std::string& path, const std::string& root) {
    const std::string file = resolve(root, path);
    toml::table table = parse(file);
    if (table.contains("bounds"))
        throw Error(fmt::format("{}: [bounds] may not be set, because the bounds are the specification's ({:g} mV, {:g} % or "
                                "{:g} ps, whichever is larger)",
                                path, NoiseBounds::peak * 1e3, NoiseBounds::time_fraction * 100, NoiseBounds::time_floor * 1e12));
    only_keys(table, {"lengths", "stack", "drivers", "pairs", "receiver", "layers", "input_slew_ps", "pade", "time_scale"}, path);

    NoiseSample sample;
    sample.source = path;
    sample.drivers = strings(table, "drivers", path);

    // Pairs of two drivers, both of them in the drivers list
    if (const toml::node_view pairs = table["pairs"]; pairs) {
        const toml::array* list = pairs.as_array();
        if (!list) throw Error(fmt::format("{}: pairs must be a list of [aggressor, victim] driver names", path));
        for (const toml::node& item : *list) {
            const toml::array* pair = item.as_array();
            if (!pair || pair->size() != 2 || !(*pair)[0].value<std::string>() || !(*pair)[1].value<std::string>())
                throw Error(fmt::format("{}: each pair must be [aggressor, victim] driver names", path));
            std::pair<std::string, std::string> names{*(*pair)[0].value<std::string>(), *(*pair)[1].value<std::string>()};
            for (const std::string& name : {names.first, names.second})
                if (std::find(sample.drivers.begin(), sample.drivers.end(), name) == sample.drivers.end())
                    throw Error(fmt::format("{}: pair driver {} is not in drivers", path, name));
            if (names.first == names.second) throw Error(fmt::format("{}: pair {} drives itself", path, names.first));
            sample.pairs.push_back(names);
        }
    }
    sample.receiver_kind = required<std::string>(table, "receiver", path);
    sample.layers = strings(table, "layers", path);
    sample.input_slew = required<double>(table, "input_slew_ps", path) * 1e-12;
    if (!(sample.input_slew > 0)) throw Error(fmt::format("{}: input_slew_ps must be positive", path));
    sample.stack = resolve(root, required<std::string>(table, "stack", path));
    sample.model.form = pade_form(required<std::string>(table, "pade", path));
    sample.model.time_scale = required<bool>(table, "time_scale", path);

    // Read the lengths and refuse a length that both lists hold
    const std::string lengths_path = required<std::string>(table, "lengths", path);
    toml::table lengths = parse(resolve(root, lengths_path));
    only_keys(lengths, {"training_um", "unseen_um"}, lengths_path);
    sample.training = lengths_um(lengths, "training_um", lengths_path);
    sample.unseen = lengths_um(lengths, "unseen_um", lengths_path);
    for (double length : sample.training)
        if (std::find(sample.unseen.begin(), sample.unseen.end(), length) != sample.unseen.end())
            throw Error(fmt::format("{}: {:g} um is both a training and an unseen length", lengths_path, length * 1e6));
    return sample;
}

std::pair<double, double> judged_span(const NoiseSample& sample) {
    if (sample.unseen.empty()) throw Error(fmt::format("{}: no unseen lengths", sample.source));
    return {*std::min_element(sample.unseen.begin(), sample.unseen.end()), *std::max_element(sample.unseen.begin(), sample.unseen.end())};
}

std::string JudgedCase::name() const { return (pair() ? aggressor + "+" + victim : aggressor) + "/" + edge; }

NoiseVerdict judge_noise(const std::vector<JudgedCase>& cases, const std::map<std::string, NoiseExcuse>& excuses,
                         const std::string& corner) {
    NoiseVerdict verdict;
    for (const JudgedCase& item : cases) {
        CaseVerdict result;
        result.name = item.name();
        result.pair = item.pair();

        // Take each check's worst over the points with values
        result.complete = !item.points.empty();
        result.peak.met = result.time.met = result.complete;
        for (const JudgedPoint& point : item.points) {
            if (!point.has_value) {
                result.complete = result.peak.met = result.time.met = false;
                continue;
            }
            result.peak.worst.take(std::fabs(point.error.peak) * 1e3, point.where);
            result.time.worst.take(std::fabs(point.error.time_ratio), point.where);
            if (!point.error.peak_met()) result.peak.met = false;
            if (!point.error.time_met()) result.time.met = false;
        }

        // Hold a listed check to its row and add the others to the bench's worst
        for (NoiseCheck check : {NoiseCheck::peak, NoiseCheck::time}) {
            CheckVerdict& own = check == NoiseCheck::peak ? result.peak : result.time;
            Worst& total = check == NoiseCheck::peak ? verdict.peak_error : verdict.time_ratio;
            own.key = noise_excuse_key(check, item.aggressor, item.victim, corner, item.edge);
            const auto found = excuses.find(own.key);
            if (found == excuses.end()) {
                if (own.worst.seen) total.take(own.worst.value, result.name + " " + own.worst.where);
                continue;
            }
            own.limit = found->second.limit;
            own.stale = own.met;
            own.grown = own.worst.seen && own.worst.value > *own.limit;
            verdict.stale += own.stale;
            verdict.grown += own.grown;
        }
        if (!result.pair && !result.peak.limit && !result.time.limit) ++verdict.arcs_judged;
        verdict.cases.push_back(result);
    }
    return verdict;
}

namespace {

std::string optional_figure(const std::optional<double>& value, double scale, int digits) {
    return value ? fmt::format("{:.{}f}", *value * scale, digits) : "";
}

}  // namespace

std::string noise_csv_header() {
    return "driver,holder,edge,layer,length_um,set,segments,spice_peak_mv,spice_time_ps,model_peak_mv,model_time_ps,"
           "peak_error_mv,time_ratio,status\n";
}

std::string noise_csv_row(const NoiseRow& row) {
    std::string status = row.status;
    std::replace(status.begin(), status.end(), '"', '\'');
    return fmt::format("{},{},{},{},{:g},{},{},{},{},{},{},{},{},\"{}\"\n", row.driver, row.holder, row.edge, row.layer,
                       row.length * 1e6, row.set, row.segments, optional_figure(row.spice_peak, 1e3, 4),
                       optional_figure(row.spice_time, 1e12, 3), optional_figure(row.model_peak, 1e3, 4),
                       optional_figure(row.model_time, 1e12, 3), optional_figure(row.peak_error, 1e3, 4),
                       optional_figure(row.time_ratio, 1, 4), status);
}

namespace {

// Number of a header card, or an error naming the file and line
double header_number(const std::string& text, const std::string& path, int line) {
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(begin, &end);
    if (text.empty() || end != begin + text.size() || errno != 0 || !std::isfinite(value))
        throw Error(fmt::format("{}: line {}: '{}' is not a number", path, line, text));
    return value;
}

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

}  // namespace

void check_header(const std::string& path, const kit::Corner& corner) {
    std::ifstream in(path);
    if (!in) throw Error(fmt::format("{}: sign-off header not found", path));
    bool model = false, temperature = false, supply = false;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string card, value, rest;
        if (!(words >> card) || card[0] == '*') continue;
        card = lower(card);
        words >> value;
        const bool more = static_cast<bool>(words >> rest);
        const std::string where = fmt::format("{}: line {}", path, number);

        if ((card == ".include" || card == ".inc") && !more) {
            value.erase(std::remove(value.begin(), value.end(), '"'), value.end());
            std::error_code error;
            if (!fs::equivalent(value, corner.model_file, error))
                throw Error(fmt::format("{}: .include {} is not the corner's model file {}", where, value, corner.model_file));
            model = true;
        } else if (card == ".option" && lower(value).rfind("seed=", 0) == 0 && !more) {
            const double seed = header_number(value.substr(5), path, number);
            if (seed != std::floor(seed)) throw Error(fmt::format("{}: seed {} is not a whole number", where, value.substr(5)));
        } else if (card == ".temp" && !more) {
            const double celsius = header_number(value, path, number);
            if (std::fabs(celsius - corner.header.temperature) > 1e-9)
                throw Error(fmt::format("{}: .temp {} differs from corner {} at {:g} C", where, value, corner.name,
                                        corner.header.temperature));
            temperature = true;
        } else if (card == ".param" && lower(value).rfind("vdd=", 0) == 0 && !more) {
            const double vdd = header_number(value.substr(4), path, number);
            if (std::fabs(vdd - corner.header.voltage) > 1e-9)
                throw Error(fmt::format("{}: vdd {:g} V differs from corner {} at {:g} V", where, vdd, corner.name,
                                        corner.header.voltage));
            supply = true;
        } else {
            throw Error(fmt::format("{}: '{}' is not one of the cards a header may hold (the corner's model .include, "
                                    ".option seed, .temp, .param vdd)",
                                    where, line));
        }
    }
    if (!model) throw Error(fmt::format("{}: no .include of the corner's model file {}", path, corner.model_file));
    if (!temperature) throw Error(fmt::format("{}: .temp is missing", path));
    if (!supply) throw Error(fmt::format("{}: .param vdd is missing", path));
}

namespace {

std::string length_tag(const std::string& layer, double length) { return fmt::format("{}_L{:g}", layer, length * 1e6); }

struct Point {
    std::string layer;
    double length = 0;
    bool training = false;
    wire::SegmentList line;
    double stop_time = 0, max_step = 0;
    bool ran = false;
    std::string failure;
    double peak = 0, time = 0;    // ngspice
    Prediction model;             // fitted terms
    PointError error;
    std::string where() const { return fmt::format("{} {:g} um", layer, length * 1e6); }
};

// One arc of a driver (its own pair), or a pair of two drivers on unseen lengths
struct Case {
    std::string driver;     // aggressor driver
    std::string holder;     // victim driver
    Edge edge = Edge::rise;
    CellUse use, holder_use, receiver;
    double far_capacitance = 0;
    StartRuns runs;
    DriverTerms start;
    FitResult fit;
    bool fitted = false;
    std::string fit_failure;
    std::vector<Point> points;
    bool pair() const { return driver != holder; }
    std::string arc() const { return driver + "/" + edge_name(edge); }
    std::string name() const { return pair() ? driver + "+" + holder + "/" + edge_name(edge) : arc(); }
};

std::string fmt_ps(double seconds) { return fmt::format("{:.2f}", seconds * 1e12); }

std::string join_um(const std::vector<double>& lengths) {
    std::string text;
    for (double length : lengths) text += (text.empty() ? "" : ", ") + fmt::format("{:g}", length * 1e6);
    return text;
}

std::string side_state(const CellUse& use) {
    std::string text = use.input;
    for (const auto& [pin, level] : use.side) text += fmt::format(", {}={}", pin, level ? 1 : 0);
    return text;
}

std::vector<double> in_um(const std::vector<double>& lengths) {
    std::vector<double> values;
    for (double length : lengths) values.push_back(length * 1e6);
    return values;
}

// Row that would list a missed check, its figure rounded up so that the run
// meets it, with the model and ngspice figures of its worst point
std::string suggested_row(const CheckVerdict& check, bool peak, const Case& item, const std::string& run) {
    const double figure = peak ? std::ceil(check.worst.value * 10) / 10 : std::ceil(check.worst.value * 100) / 100;
    std::string figures;
    for (const Point& point : item.points)
        if (!point.training && point.where() == check.worst.where)
            figures = peak ? fmt::format(" (model {:.1f} mV, ngspice {:.1f} mV)", point.model.peak * 1e3, point.peak * 1e3)
                           : fmt::format(" (model {:.1f} ps, ngspice {:.1f} ps)", point.model.time * 1e12, point.time * 1e12);
    return fmt::format("{}   up to {:.{}f} {} on {}{}; run {}", check.key, figure, peak ? 1 : 2, peak ? "mV" : "times its bound",
                       check.worst.where, figures, run);
}

std::string check_text(const CheckVerdict& check, bool peak) {
    const std::string unit = peak ? " mV" : "";
    const std::string worst = check.worst.seen ? fmt::format("worst {:.2f}{} at {}", check.worst.value, unit, check.worst.where)
                                               : "no point with a value";
    if (!check.limit) return fmt::format("judged, {}{}", worst, check.met ? "" : ", misses");
    return fmt::format("listed up to {:g}{}, {}{}{}", *check.limit, unit, worst, check.stale ? ", meets its bound (stale row)" : "",
                       check.grown ? ", past its row" : "");
}

}  // namespace

NoiseRun run_noise(const Setting& setting, const NoiseSample& sample, const NoiseOptions& options) {
    const kit::Corner corner = setting.kit.corner(options.corner);
    if (!options.header.empty()) check_header(options.header, corner);
    const double vdd = corner.header.voltage;
    const WireTemperature wire_temp = wire_temperature(corner, std::nullopt);
    const double temperature = wire_temp.value;
    const wire::Stack stack = wire::read_stack(sample.stack, setting.kit);
    const std::map<std::string, NoiseExcuse> excuses = noise_excuses(read_pending(options.pending));

    NoiseRun run;
    run.folder = fresh_report_folder(setting, options.run);
    run.models = fmt::format("{}/drivers_{}.json", run.folder, corner.name);

    spice::RunnerOptions runner;
    runner.root = setting.root;
    runner.build = setting.build;
    runner.jobs = options.jobs;
    runner.init = runner_init(setting);

    // Resolve the drivers, the pairs and their receivers
    std::map<std::string, CellUse> uses;
    auto cell_use = [&](const std::string& name) -> const CellUse& {
        auto found = uses.find(name);
        if (found == uses.end()) found = uses.emplace(name, use_cell(setting, name)).first;
        return found->second;
    };
    std::vector<std::pair<std::string, std::string>> couples;
    for (const std::string& driver : sample.drivers) couples.emplace_back(driver, driver);
    for (const auto& pair : sample.pairs) couples.push_back(pair);
    std::vector<Case> cases;
    for (const auto& [driver, holder] : couples) {
        const CellUse& use = cell_use(driver);
        const CellUse& holder_use = cell_use(holder);
        if (holder_use.cell.flavour != use.cell.flavour)
            throw Error(fmt::format("{}: pair {} and {} mixes flavours", sample.source, driver, holder));
        const CellUse& receiver = cell_use(sample.receiver_kind + "_ASAP7_75t_" + use.cell.flavour);
        for (Edge edge : {Edge::rise, Edge::fall}) {
            Case item;
            item.driver = driver;
            item.holder = holder;
            item.edge = edge;
            item.use = use;
            item.holder_use = holder_use;
            item.receiver = receiver;
            cases.push_back(item);
        }
    }

    // Run the start decks: output current, holding current, unloaded arc, pin capacitance
    std::vector<CellUse> all;
    for (const auto& [name, use] : uses) all.push_back(use);
    runner.label = fmt::format("noise {}", corner.name);
    Characterization figures = characterize(setting, corner, all, sample.input_slew, runner);
    run.points_run = figures.points;
    run.points_failed = static_cast<int>(figures.failures.size());
    for (const std::string& failure : figures.failures) std::cerr << "noise: failed " << failure << "\n";
    if (run.points_failed) {
        std::ofstream(fmt::format("{}/noise_{}.md", run.folder, corner.name))
            << fmt::format("# Noise bench at {}\n\nRun `{}` stopped: {} start runs failed, so no driver was fitted.\n",
                           corner.name, options.run, run.points_failed);
        std::cerr << "noise: start runs failed, so no driver can be fitted\n";
        return run;
    }

    // Build each case's lines and bound them by count; pairs take the unseen lengths only
    const double input_start = 10e-12;
    std::map<std::string, std::vector<std::pair<size_t, size_t>>> groups;  // deck key: (case, point)
    for (size_t c = 0; c < cases.size(); ++c) {
        Case& item = cases[c];
        item.runs = figures.cells.at(item.driver).runs(item.edge);
        item.start = start_terms(item.runs, vdd);
        item.far_capacitance = figures.cells.at(item.receiver.cell.name).pin_capacitance;
        const double edge = line_edge(sample.input_slew, item.runs);

        for (const std::string& layer : sample.layers)
            for (bool training : {true, false}) {
                if (training && item.pair()) continue;
                for (double length : training ? sample.training : sample.unseen) {
                    Point point;
                    point.layer = layer;
                    point.length = length;
                    point.training = training;
                    point.line = wire::cold_segments(stack, layer, length, edge, temperature);
                    NoiseCase bounded = bounded_case(length_tag(layer, length), point.line, item.runs, vdd,
                                                     item.far_capacitance, sample.input_slew, input_start, edge);
                    point.max_step = bounded.max_step;
                    point.stop_time = bounded.stop_time;
                    item.points.push_back(point);
                    const std::string key = fmt::format("{} {} {} {}", item.driver, item.holder, edge_name(item.edge),
                                                        ladder_text(point.line).topology);
                    groups[key].emplace_back(c, item.points.size() - 1);
                }
            }
    }

    // Render one deck per topology and run them all
    std::vector<spice::Deck> decks;
    std::vector<std::vector<std::pair<size_t, size_t>>> members;
    for (const auto& [key, group] : groups) {
        const Case& item = cases[group.front().first];
        NoiseDeckSpec spec;
        spec.corner = corner;
        spec.driver = item.use;
        if (item.pair()) spec.victim = item.holder_use;
        spec.receiver = item.receiver;
        spec.edge = item.edge;
        spec.input_slew = sample.input_slew;
        spec.input_start = input_start;
        spec.title = fmt::format("noise_{}{}_{}_{}_n{}", item.driver, item.pair() ? "_on_" + item.holder : "", corner.name,
                                 edge_name(item.edge), item.points[group.front().second].line.segments.size());
        for (auto [c, p] : group) {
            const Point& point = cases[c].points[p];
            spec.cases.push_back({length_tag(point.layer, point.length), point.line, point.stop_time, point.max_step});
        }
        decks.push_back(noise_deck(setting, spec));
        members.push_back(group);
    }
    runner.label = fmt::format("noise {} ladders", corner.name);
    std::vector<std::vector<spice::Result>> results = spice::run(decks, runner);

    // Read peaks; a peak at the stop time fails the point
    for (size_t d = 0; d < decks.size(); ++d)
        for (size_t k = 0; k < members[d].size(); ++k) {
            auto [c, p] = members[d][k];
            Point& point = cases[c].points[p];
            const spice::Result& result = results[d][k];
            ++run.points_run;
            if (!result.ok) {
                point.failure = result.failure;
                ++run.points_failed;
                continue;
            }
            const double rail = cases[c].edge == Edge::rise ? 0.0 : vdd;
            const double tpeak = result.measures.at("tpeak");
            if (tpeak >= point.stop_time - 2 * point.max_step) {
                point.failure = fmt::format("deck {}, point {}: noise peak at the stop time {:g} s", decks[d].name,
                                            result.tag, point.stop_time);
                ++run.points_failed;
                continue;
            }
            point.ran = true;
            point.peak = std::fabs(result.measures.at("vpeak") - rail);
            point.time = tpeak - result.measures.at("tin");
        }

    // Fit each arc on its training lengths; a pair takes the fitted terms of
    // its aggressor and the holding resistance of its victim
    std::map<std::string, const Case*> arcs;
    for (Case& item : cases) {
        if (item.pair()) continue;
        std::vector<Observation> seen;
        for (const Point& point : item.points)
            if (point.training) {
                if (!point.ran) item.fit_failure = "a training point failed";
                seen.push_back({length_tag(point.layer, point.length), point.line, point.peak, point.time});
            }
        if (item.fit_failure.empty()) {
            item.fit = fit_terms(seen, item.start, item.far_capacitance, vdd, sample.model);
            item.fitted = true;
        }
        arcs[item.arc()] = &item;
    }
    for (Case& item : cases) {
        if (!item.pair()) continue;
        const Case* aggressor = arcs.at(item.arc());
        const Case* holder = arcs.at(item.holder + "/" + edge_name(item.edge));
        if (!aggressor->fitted || !holder->fitted) {
            item.fit_failure = "a driver of the pair was not fitted";
            continue;
        }
        item.fit = aggressor->fit;
        item.fit.terms.holding_resistance = holder->fit.terms.holding_resistance;
        item.fitted = true;
    }

    // Evaluate every point with the fitted terms and judge the unseen ones
    std::vector<JudgedCase> judged;
    for (Case& item : cases) {
        JudgedCase entry{item.driver, item.holder, edge_name(item.edge), {}};
        for (Point& point : item.points) {
            if (item.fitted) {
                point.model = predict(point.line, item.fit.terms, item.far_capacitance, vdd, sample.model);
                if (!point.model.stable) ++run.unstable;
            }
            const bool has_value = item.fitted && point.ran && point.model.stable;
            if (has_value) point.error = point_error(point.model.peak, point.model.time, point.peak, point.time);
            if (!point.training) entry.points.push_back({point.where(), has_value, point.error});
        }
        judged.push_back(entry);
    }
    run.verdict = judge_noise(judged, excuses, corner.name);
    const std::vector<CaseVerdict>& verdicts = run.verdict.cases;

    // Tell what each case needs from the pending list
    for (size_t c = 0; c < cases.size(); ++c)
        for (bool peak : {true, false}) {
            const CaseVerdict& verdict = verdicts[c];
            const CheckVerdict& check = peak ? verdict.peak : verdict.time;
            const std::string what = peak ? "peak" : "peak time";
            if (!check.limit && !check.met && verdict.complete)
                std::cerr << fmt::format("noise: {} misses on {}; a row would read: {}\n", verdict.name, what,
                                         suggested_row(check, peak, cases[c], options.run));
            if (check.stale)
                std::cerr << fmt::format("noise: {} is listed in {} but meets its bound; remove the row\n", check.key,
                                         options.pending);
            if (check.grown)
                std::cerr << fmt::format("noise: {} allows up to {:g} but the run gives {:.2f} at {}\n", check.key, *check.limit,
                                         check.worst.value, check.worst.where);
        }

    // Write the driver models of the arcs that meet both bounds, with what made them
    nlohmann::json models = nlohmann::json::object();
    models["run"] = options.run;
    models["corner"] = corner.name;
    models["sample"] = sample.source;
    models["sample_drivers"] = sample.drivers;
    models["receiver_kind"] = sample.receiver_kind;
    models["stack"] = fs::path(sample.stack).lexically_relative(setting.root).string();
    models["pade"] = pade_form_name(sample.model.form);
    models["time_scale"] = sample.model.time_scale;
    models["input_slew_ps"] = sample.input_slew * 1e12;
    models["training_um"] = in_um(sample.training);
    models["unseen_um"] = in_um(sample.unseen);

    // Record the span that the terms were judged on, the unseen lengths;
    // outside it they are not a model of the cell
    models["layers"] = sample.layers;
    const auto [shortest, longest] = judged_span(sample);
    models["length_um"] = {shortest * 1e6, longest * 1e6};
    models["drivers"] = nlohmann::json::object();
    for (size_t c = 0; c < cases.size(); ++c) {
        const Case& item = cases[c];
        if (item.pair() || !verdicts[c].met()) continue;
        nlohmann::json& entry = models["drivers"][item.driver];
        entry["receiver"] = item.receiver.cell.name;
        entry["far_capacitance_ff"] = item.far_capacitance * 1e15;
        entry["input"] = side_state(item.use);
        nlohmann::json terms;
        terms["source_resistance_ohm"] = item.fit.terms.source_resistance;
        terms["edge_ps"] = item.fit.terms.edge * 1e12;
        terms["start_ps"] = item.fit.terms.start * 1e12;
        terms["holding_resistance_ohm"] = item.fit.terms.holding_resistance;
        if (sample.model.time_scale) terms["time_scale"] = item.fit.terms.time_scale;
        entry[edge_name(item.edge)] = terms;
    }
    {
        std::ofstream out(run.models + ".tmp");
        out << models.dump(2) << "\n";
        out.close();
        if (!out) throw Error(fmt::format("cannot write {}", run.models));
    }
    fs::rename(run.models + ".tmp", run.models);

    // Write the report
    std::ofstream csv(fmt::format("{}/noise_{}.csv", run.folder, corner.name));
    csv << noise_csv_header();
    std::ofstream md(fmt::format("{}/noise_{}.md", run.folder, corner.name));
    md << fmt::format("# Noise bench at {}\n\n", corner.name);
    md << fmt::format("Run `{}` of sample {}{}. Corner {} at {:g} V and {:g} C from {}. Wires at {:g} C ({}). Stack {}. "
                      "Pade form {}{}. Stimulus slew {:g} ps. Training lengths {} um, unseen lengths {} um.\n\n",
                      options.run, sample.source, sample.narrowing.empty() ? "" : ", " + sample.narrowing, corner.name, vdd, corner.header.temperature, corner.header.source,
                      temperature, wire_temp.source, models["stack"].get<std::string>(), pade_form_name(sample.model.form),
                      sample.model.time_scale ? " with a fitted time scale" : "", sample.input_slew * 1e12,
                      join_um(sample.training), join_um(sample.unseen));
    md << "| Arc | Switching input and side state | R_th start (ohm) | t_r start (ps) | t0 start (ps) | R_d start (ohm) | C_f (fF) "
          "| R_th fit (ohm) | t_r fit (ps) | t0 fit (ps) | R_d fit (ohm) | kappa | cost |\n";
    md << "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const Case& item : cases) {
        if (item.pair()) continue;
        md << fmt::format("| {} | {} | {:.0f} | {} | {} | {:.0f} | {:.3f} | {} | {} | {} | {} | {} | {} |\n", item.arc(),
                          side_state(item.use), item.start.source_resistance, fmt_ps(item.start.edge), fmt_ps(item.start.start),
                          item.start.holding_resistance, item.far_capacitance * 1e15,
                          item.fitted ? fmt::format("{:.0f}", item.fit.terms.source_resistance) : "not fitted",
                          item.fitted ? fmt_ps(item.fit.terms.edge) : "", item.fitted ? fmt_ps(item.fit.terms.start) : "",
                          item.fitted ? fmt::format("{:.0f}", item.fit.terms.holding_resistance) : "",
                          item.fitted && sample.model.time_scale ? fmt::format("{:.4f}", item.fit.terms.time_scale) : "",
                          item.fitted ? fmt::format("{:.3g}", item.fit.cost) : item.fit_failure);
    }
    md << "\n| Case | Layer | Length (um) | Set | n | ngspice peak (mV) | ngspice time (ps) | model peak (mV) | model time (ps) "
          "| peak error (mV) | time ratio | status |\n";
    md << "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const Case& item : cases)
        for (const Point& point : item.points) {
            NoiseRow row;
            row.driver = item.driver;
            row.holder = item.holder;
            row.edge = edge_name(item.edge);
            row.layer = point.layer;
            row.length = point.length;
            row.set = item.pair() ? "pair" : point.training ? "training" : "unseen";
            row.segments = point.line.segments.size();
            row.status = !item.fitted ? "not fitted: " + item.fit_failure
                         : !point.ran ? "failed: " + point.failure
                         : !point.model.stable ? "unstable fit: " + point.model.reason
                                               : "ok";
            if (point.ran) {
                row.spice_peak = point.peak;
                row.spice_time = point.time;
            }
            if (item.fitted && point.model.stable) {
                row.model_peak = point.model.peak;
                row.model_time = point.model.time;
            }
            if (row.spice_peak && row.model_peak) {
                row.peak_error = point.error.peak;
                row.time_ratio = point.error.time_ratio;
            }
            csv << noise_csv_row(row);
            md << fmt::format("| {} | {} | {:g} | {} | {} | {} | {} | {} | {} | {} | {} | {} |\n", item.name(), point.layer,
                              point.length * 1e6, row.set, row.segments, optional_figure(row.spice_peak, 1e3, 2),
                              optional_figure(row.spice_time, 1e12, 1), optional_figure(row.model_peak, 1e3, 2),
                              optional_figure(row.model_time, 1e12, 1), optional_figure(row.peak_error, 1e3, 2),
                              optional_figure(row.time_ratio, 1, 2), row.status);
        }

    // Say how each case was judged
    md << "\nEvery case is judged on its unseen lengths, pairs of two drivers too. A pair takes the fitted terms of its "
          "aggressor and the holding resistance of its victim's own fit. A check that a row of the pending list names is "
          "held to the figure in that row and left out of the bench's worst figure.\n\n";
    md << "| Case | Peak | Peak time |\n|---|---|---|\n";
    for (const CaseVerdict& verdict : verdicts)
        md << fmt::format("| {} | {} | {} |\n", verdict.name, check_text(verdict.peak, true), check_text(verdict.time, false));
    md << fmt::format("\nThe arcs that meet both bounds on every unseen length are written to {}.\n",
                      fs::path(run.models).lexically_relative(setting.root).string());
    return run;
}

int noise_exit_status(const NoiseRun& run) { return run.points_failed > 0 || run.verdict.cases.empty() ? 1 : 0; }

int noise_bench(const Setting& setting, const NoiseSample& sample, const NoiseOptions& options) {
    const NoiseRun run = run_noise(setting, sample, options);
    const NoiseVerdict& verdict = run.verdict;
    if (run.verdict.cases.empty()) {
        fmt::print("noise_points_run = {}\nnoise_points_failed = {}\n", run.points_run, run.points_failed);
        return noise_exit_status(run);
    }

    // Print the figures. The errors cover the points with values; a point
    // without one counts as unstable or failed, and both rows hold at zero.
    if (verdict.peak_error.seen) fmt::print("noise_peak_error_mv = {:.4f}\n", verdict.peak_error.value);
    else fmt::print("noise_peak_error_mv = nan\n");
    if (verdict.time_ratio.seen) fmt::print("noise_time_ratio = {:.4f}\n", verdict.time_ratio.value);
    else fmt::print("noise_time_ratio = nan\n");
    if (!verdict.peak_error.seen || !verdict.time_ratio.seen)
        std::cerr << "noise: no point of a judged check has a value, so its error is not a number\n";
    fmt::print("noise_unstable_fits = {}\n", run.unstable);
    fmt::print("noise_points_run = {}\n", run.points_run);
    fmt::print("noise_points_failed = {}\n", run.points_failed);
    fmt::print("noise_arcs_judged = {}\n", verdict.arcs_judged);
    fmt::print("noise_stale_pending = {}\n", verdict.stale);
    fmt::print("noise_grown_rows = {}\n", verdict.grown);
    if (verdict.peak_error.seen && verdict.time_ratio.seen)
        std::cerr << fmt::format("noise: worst peak error {:.2f} mV at {}, worst time ratio {:.2f} at {}\n",
                                 verdict.peak_error.value, verdict.peak_error.where, verdict.time_ratio.value,
                                 verdict.time_ratio.where);
    std::cerr << fmt::format("noise: report and driver models in {}\n", run.folder);
    if (run.points_failed) std::cerr << fmt::format("noise: {} points failed\n", run.points_failed);
    return noise_exit_status(run);
}

ModelOrigin read_model_origin(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(fmt::format("{}: driver models not found", path));
    try {
        nlohmann::json models;
        in >> models;
        ModelOrigin origin;
        origin.run = models.at("run").get<std::string>();
        origin.sample = models.at("sample").get<std::string>();
        origin.stack = models.at("stack").get<std::string>();
        origin.pade = models.at("pade").get<std::string>();
        origin.time_scale = models.at("time_scale").get<bool>();
        origin.input_slew_ps = models.at("input_slew_ps").get<double>();
        origin.drivers = models.at("sample_drivers").get<std::vector<std::string>>();
        origin.layers = models.at("layers").get<std::vector<std::string>>();
        origin.training_um = models.at("training_um").get<std::vector<double>>();
        origin.unseen_um = models.at("unseen_um").get<std::vector<double>>();
        return origin;
    } catch (const nlohmann::json::exception& error) {
        throw Error(fmt::format("{}: {}", path, error.what()));
    }
}

DriverModel read_driver_model(const std::string& path, const ModelRequest& request) {
    std::ifstream in(path);
    if (!in) throw Error(fmt::format("{}: driver models not found", path));
    nlohmann::json models;
    try {
        in >> models;

        // Refuse models made another way
        const std::string form = models.at("pade").get<std::string>();
        if (form != pade_form_name(request.model.form))
            throw Error(fmt::format("{}: models of Pade form {}, the study uses {}", path, form, pade_form_name(request.model.form)));
        if (models.at("time_scale").get<bool>() != request.model.time_scale)
            throw Error(fmt::format("{}: models {} a time scale, the study {}", path,
                                    models.at("time_scale").get<bool>() ? "fit" : "do not fit",
                                    request.model.time_scale ? "fits one" : "does not"));
        const double slew = models.at("input_slew_ps").get<double>();
        if (std::fabs(slew - request.input_slew * 1e12) > 1e-9 * slew)
            throw Error(fmt::format("{}: models made with a {:g} ps input slew, the study uses {:g} ps", path, slew,
                                    request.input_slew * 1e12));
        const std::string stack = models.at("stack").get<std::string>();
        if (stack != request.stack)
            throw Error(fmt::format("{}: models made on stack {}, the study uses {}", path, stack, request.stack));
        const std::string run = models.at("run").get<std::string>();

        // Find the arc
        DriverModel found;
        const auto sampled = models.at("sample_drivers").get<std::vector<std::string>>();
        const auto& drivers = models.at("drivers");
        if (std::find(sampled.begin(), sampled.end(), request.driver) == sampled.end()) {
            found.why_not = fmt::format("the sample of run {} does not hold {}", run, request.driver);
            return found;
        }
        if (!drivers.contains(request.driver) || !drivers.at(request.driver).contains(edge_name(request.edge))) {
            found.why_not = fmt::format("{}/{} missed its bounds in run {}", request.driver, edge_name(request.edge), run);
            return found;
        }
        const auto& entry = drivers.at(request.driver);
        const std::string receiver = entry.at("receiver").get<std::string>();
        if (receiver != request.receiver)
            throw Error(fmt::format("{}: {} was judged with receiver {}, the study uses {}", path, request.driver, receiver,
                                    request.receiver));

        // Keep to the span the arc was judged on
        const auto layers = models.at("layers").get<std::vector<std::string>>();
        const auto span = models.at("length_um").get<std::vector<double>>();
        if (span.size() != 2) throw Error(fmt::format("{}: length_um must hold two lengths", path));
        const double length_um = request.length * 1e6;
        if (std::find(layers.begin(), layers.end(), request.layer) == layers.end() || length_um < span[0] * (1 - 1e-9) ||
            length_um > span[1] * (1 + 1e-9)) {
            std::string names;
            for (const std::string& layer : layers) names += (names.empty() ? "" : ", ") + layer;
            found.why_not = fmt::format("{} at {:g} um lies outside the span run {} judged ({} from {:g} to {:g} um)", request.layer,
                                        length_um, run, names, span[0], span[1]);
            return found;
        }
        const auto& terms = entry.at(edge_name(request.edge));
        DriverTerms values;
        values.source_resistance = terms.at("source_resistance_ohm").get<double>();
        values.edge = terms.at("edge_ps").get<double>() * 1e-12;
        values.start = terms.at("start_ps").get<double>() * 1e-12;
        values.holding_resistance = terms.at("holding_resistance_ohm").get<double>();
        if (request.model.time_scale) values.time_scale = terms.at("time_scale").get<double>();
        found.terms = values;
        return found;
    } catch (const nlohmann::json::exception& error) {
        throw Error(fmt::format("{}: {}", path, error.what()));
    }
}

}  // namespace imtide::bench
