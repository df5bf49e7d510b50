// Noise bench
#include "model/noise.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

#include <fmt/format.h>
#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include "common/error.h"

namespace fs = std::filesystem;

namespace imtide::model {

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
    only_keys(table, {"lengths", "stack", "drivers", "pairs", "receiver", "layers", "input_slew_ps", "pade", "time_scale", "bounds"},
              path);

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

    const toml::table* bounds = table["bounds"].as_table();
    if (!bounds) throw Error(fmt::format("{}: [bounds] is missing", path));
    only_keys(*bounds, {"peak_mv", "time_fraction", "time_floor_ps"}, path + " [bounds]");
    sample.bounds.peak = required<double>(*bounds, "peak_mv", path) * 1e-3;
    sample.bounds.time_fraction = required<double>(*bounds, "time_fraction", path);
    sample.bounds.time_floor = required<double>(*bounds, "time_floor_ps", path) * 1e-12;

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

Listing check_listing(bool passes, bool listed) { return {passes && listed, !passes && !listed}; }

std::set<std::string> pending_keys(const std::string& path, const std::string& prefix) {
    std::ifstream in(path);
    if (!in) throw Error(fmt::format("{}: pending list not found", path));
    std::set<std::string> keys;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string key;
        if (!(words >> key) || key[0] == '#') continue;
        if (key.rfind(prefix, 0) == 0) keys.insert(key);
    }
    return keys;
}

void check_header(const std::string& path, const kit::Corner& corner) {
    std::ifstream in(path);
    if (!in) throw Error(fmt::format("{}: sign-off header not found", path));
    bool model = false, temperature = false, supply = false;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string card, value;
        words >> card;
        std::transform(card.begin(), card.end(), card.begin(), ::tolower);
        if (card == ".include" || card == ".inc") {
            words >> value;
            value.erase(std::remove(value.begin(), value.end(), '"'), value.end());
            std::error_code error;
            if (fs::equivalent(value, corner.model_file, error)) model = true;
        } else if (card == ".temp") {
            words >> value;
            if (std::fabs(std::stod(value) - corner.header.temperature) > 1e-9)
                throw Error(fmt::format("{}: .temp {} differs from corner {} at {:g} C", path, value, corner.name, corner.header.temperature));
            temperature = true;
        } else if (card == ".param" && line.find("vdd=") != std::string::npos) {
            const double vdd = std::stod(line.substr(line.find("vdd=") + 4));
            if (std::fabs(vdd - corner.header.voltage) > 1e-9)
                throw Error(fmt::format("{}: vdd {:g} V differs from corner {} at {:g} V", path, vdd, corner.name, corner.header.voltage));
            supply = true;
        }
    }
    if (!model) throw Error(fmt::format("{}: no .include of the corner's model file {}", path, corner.model_file));
    if (!temperature || !supply) throw Error(fmt::format("{}: .temp or .param vdd is missing", path));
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
    double peak_error = 0, time_ratio = 0;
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
    std::string name() const { return pair() ? driver + " on " + holder + "/" + edge_name(edge) : arc(); }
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

}  // namespace

int noise_bench(const Setting& setting, const NoiseSample& sample, const NoiseOptions& options) {
    const kit::Corner corner = setting.kit.corner(options.corner);
    if (!options.header.empty()) check_header(options.header, corner);
    const double vdd = corner.header.voltage;
    const WireTemperature wire_temp = wire_temperature(corner, std::nullopt);
    const double temperature = wire_temp.value;
    const wire::Stack stack = wire::read_stack(sample.stack, setting.kit);
    const std::set<std::string> listed = pending_keys(options.pending, "drivers:noise:");
    const std::set<std::string> listed_pairs = pending_keys(options.pending, "pairs:noise:");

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
    int failed = static_cast<int>(figures.failures.size()), run_points = figures.points;
    for (const std::string& failure : figures.failures) std::cerr << "noise: failed " << failure << "\n";
    if (failed) {
        fmt::print("noise_points_run = {}\nnoise_points_failed = {}\n", run_points, failed);
        std::cerr << "noise: start runs failed, so no driver can be fitted\n";
        return 1;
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
            ++run_points;
            if (!result.ok) {
                point.failure = result.failure;
                ++failed;
                continue;
            }
            const double rail = cases[c].edge == Edge::rise ? 0.0 : vdd;
            const double tpeak = result.measures.at("tpeak");
            if (tpeak >= point.stop_time - 2 * point.max_step) {
                point.failure = fmt::format("deck {}, point {}: noise peak at the stop time {:g} s", decks[d].name,
                                            result.tag, point.stop_time);
                ++failed;
                continue;
            }
            point.ran = true;
            point.peak = std::fabs(result.measures.at("vpeak") - rail);
            point.time = tpeak - result.measures.at("tin");
        }

    // Fit each arc on its training lengths; a pair takes the fitted terms of
    // its aggressor and the holding resistance of its victim
    int unstable = 0;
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
            item.fit = fit_terms(seen, item.start, item.far_capacitance, vdd, sample.model, sample.bounds);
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

    // Evaluate every point with the fitted terms
    std::map<std::string, bool> passes;   // own arcs that meet the bounds on every unseen length
    std::map<std::string, bool> pair_passes;
    int pairs_stale = 0;
    for (Case& item : cases) {
        bool pass = item.fitted;
        for (Point& point : item.points) {
            if (!item.fitted) break;
            point.model = predict(point.line, item.fit.terms, item.far_capacitance, vdd, sample.model);
            if (!point.model.stable) {
                ++unstable;
                pass = false;
                continue;
            }
            if (!point.ran) {
                pass = false;
                continue;
            }
            point.peak_error = point.model.peak - point.peak;
            point.time_ratio = (point.model.time - point.time) / sample.bounds.time_allowance(point.time);
            if (!point.training && (std::fabs(point.peak_error) > sample.bounds.peak || std::fabs(point.time_ratio) > 1))
                pass = false;
        }
        if (!item.pair()) passes[item.arc()] = pass;
        else pair_passes[item.name()] = pass;
    }

    // Pairs are reported, not judged, but a pair that misses must stand on
    // the pending list and a listed pair that meets the bounds must leave it
    int pairs_unlisted = 0;
    for (const Case& item : cases) {
        if (!item.pair()) continue;
        const std::string key = fmt::format("pairs:noise:{}+{}/{}/{}", item.driver, item.holder, corner.name, edge_name(item.edge));
        const Listing listing = check_listing(pair_passes[item.name()], listed_pairs.count(key) > 0);
        if (listing.unlisted) {
            ++pairs_unlisted;
            std::cerr << fmt::format("noise: pair {} misses and {} has no row {}\n", item.name(), options.pending, key);
        }
        if (listing.stale) {
            ++pairs_stale;
            std::cerr << fmt::format("noise: {} is listed in {} but meets the bounds; remove its row\n", key, options.pending);
        }
    }

    // Judge every own arc of the sample but those that the pending list names
    Worst peak_error, time_ratio;
    bool complete = true;
    int judged = 0, stale = 0;
    std::map<std::string, std::string> misses;
    auto listed_key = [&](const Case& item) {
        return fmt::format("drivers:noise:{}/{}/{}", item.driver, corner.name, edge_name(item.edge));
    };
    for (const Case& item : cases) {
        if (item.pair()) continue;
        Worst own_peak, own_time;
        bool own_complete = item.fitted;
        for (const Point& point : item.points) {
            if (point.training) continue;
            if (!point.ran || !point.model.stable) {
                own_complete = false;
                continue;
            }
            const std::string where = fmt::format("{} {}", item.arc(), length_tag(point.layer, point.length));
            own_peak.take(std::fabs(point.peak_error) * 1e3, where);
            own_time.take(std::fabs(point.time_ratio), where);
        }
        if (!passes[item.arc()])
            misses[item.arc()] = own_complete ? fmt::format("worst peak error {:.2f} mV at {}, worst time ratio {:.2f} at {}",
                                                            own_peak.value, own_peak.where, own_time.value, own_time.where)
                                              : "an unseen point has no value (failed run or unstable fit)";
        if (listed.count(listed_key(item))) {
            if (check_listing(passes[item.arc()], true).stale) {
                ++stale;
                std::cerr << fmt::format("noise: {} is listed in {} but meets the bounds; remove its row\n", listed_key(item),
                                         options.pending);
            }
            continue;
        }
        ++judged;
        if (!own_complete) complete = false;
        if (own_peak.seen) {
            peak_error.take(own_peak.value, own_peak.where);
            time_ratio.take(own_time.value, own_time.where);
        }
        if (!passes[item.arc()]) std::cerr << fmt::format("noise: {} misses at {}: {}\n", item.arc(), corner.name, misses[item.arc()]);
    }

    // Write the driver models of the arcs that pass
    fs::create_directories(setting.build + "/models");
    nlohmann::json models = nlohmann::json::object();
    models["corner"] = corner.name;
    models["pade"] = pade_form_name(sample.model.form);
    models["input_slew_ps"] = sample.input_slew * 1e12;

    // Record the span that the terms were judged on; outside it they are not
    // a model of the cell
    std::vector<double> judged_lengths = sample.training;
    judged_lengths.insert(judged_lengths.end(), sample.unseen.begin(), sample.unseen.end());
    models["layers"] = sample.layers;
    models["length_um"] = {*std::min_element(judged_lengths.begin(), judged_lengths.end()) * 1e6,
                           *std::max_element(judged_lengths.begin(), judged_lengths.end()) * 1e6};
    models["drivers"] = nlohmann::json::object();
    for (const Case& item : cases) {
        if (item.pair() || !passes[item.arc()]) continue;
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
    const std::string model_path = fmt::format("{}/models/drivers_{}.json", setting.build, corner.name);
    {
        std::ofstream out(model_path + ".tmp");
        out << models.dump(2) << "\n";
    }
    fs::rename(model_path + ".tmp", model_path);

    // Write the report
    const std::string folder = fmt::format("{}/reports/{}", setting.build, options.run);
    fs::create_directories(folder);
    std::ofstream csv(fmt::format("{}/noise_{}.csv", folder, corner.name));
    csv << "driver,holder,edge,layer,length_um,set,segments,spice_peak_mv,spice_time_ps,model_peak_mv,model_time_ps,peak_error_mv,time_ratio,status\n";
    std::ofstream md(fmt::format("{}/noise_{}.md", folder, corner.name));
    md << fmt::format("# Noise bench at {}\n\n", corner.name);
    md << fmt::format("Run `{}`. Corner {} at {:g} V and {:g} C from {}. Wires at {:g} C ({}). Stack {}. Pade form {}{}. "
                      "Stimulus slew {:g} ps. Training lengths {} um, unseen lengths {} um.\n\n",
                      options.run, corner.name, vdd, corner.header.temperature, corner.header.source, temperature, wire_temp.source,
                      sample.stack, pade_form_name(sample.model.form), sample.model.time_scale ? " with a fitted time scale" : "",
                      sample.input_slew * 1e12, join_um(sample.training), join_um(sample.unseen));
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
          "| peak error (mV) | time ratio |\n";
    md << "|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const Case& item : cases)
        for (const Point& point : item.points) {
            const std::string set = item.pair() ? "pair" : point.training ? "training" : "unseen";
            std::string status = !item.fitted ? "not fitted: " + item.fit_failure
                                 : !point.ran ? "failed: " + point.failure
                                 : !point.model.stable ? "unstable fit: " + point.model.reason
                                                       : "ok";
            csv << fmt::format("{},{},{},{},{:g},{},{},{:.4f},{:.3f},{:.4f},{:.3f},{:.4f},{:.4f},\"{}\"\n", item.driver, item.holder,
                               edge_name(item.edge), point.layer, point.length * 1e6, set, point.line.segments.size(),
                               point.peak * 1e3, point.time * 1e12, point.model.peak * 1e3, point.model.time * 1e12,
                               point.peak_error * 1e3, point.time_ratio, status);
            md << fmt::format("| {} | {} | {:g} | {} | {} | {:.2f} | {:.1f} | {:.2f} | {:.1f} | {:+.2f} | {:+.2f} |{}\n",
                              item.name(), point.layer, point.length * 1e6, set, point.line.segments.size(), point.peak * 1e3,
                              point.time * 1e12, point.model.peak * 1e3, point.model.time * 1e12, point.peak_error * 1e3,
                              point.time_ratio, status == "ok" ? "" : " " + status);
        }
    md << "\nPairs of two drivers use the fitted terms of the aggressor and the holding resistance of the victim's "
          "own fit. They are reported here and not judged.\n\n";
    for (const Case& item : cases) {
        if (item.pair()) continue;
        if (listed.count(listed_key(item)))
            md << fmt::format("{} is listed in the pending list and is not judged{}.\n", item.arc(),
                              passes[item.arc()] ? ", although it now meets the bounds" : "");
        else if (!passes[item.arc()])
            md << fmt::format("{} misses: {}.\n", item.arc(), misses[item.arc()]);
        else
            md << fmt::format("{} meets the bounds on every unseen length; its terms are in {}.\n", item.arc(), model_path);
    }

    if (judged == 0) {
        std::cerr << "noise: every arc of the sample is on the pending list, so nothing is judged\n";
        fmt::print("noise_arcs_judged = 0\n");
        return 1;
    }

    // Print the figures. The errors cover the points with values; a point
    // without one counts as unstable or failed, and both rows hold at zero.
    if (peak_error.seen) {
        fmt::print("noise_peak_error_mv = {:.4f}\n", peak_error.value);
        fmt::print("noise_time_ratio = {:.4f}\n", time_ratio.value);
    } else {
        std::cerr << "noise: no unseen point of a judged arc has a value, so the errors are not a number\n";
        fmt::print("noise_peak_error_mv = nan\nnoise_time_ratio = nan\n");
    }
    if (!complete) std::cerr << "noise: a judged arc has an unseen point with no value; see the unstable and failed counts\n";
    fmt::print("noise_unstable_fits = {}\n", unstable);
    fmt::print("noise_points_run = {}\n", run_points);
    fmt::print("noise_points_failed = {}\n", failed);
    fmt::print("noise_arcs_judged = {}\n", judged);
    fmt::print("noise_stale_pending = {}\n", stale + pairs_stale);
    fmt::print("noise_unlisted_pairs = {}\n", pairs_unlisted);
    if (peak_error.seen)
        std::cerr << fmt::format("noise: worst peak error {:.2f} mV at {}, worst time ratio {:.2f} at {}\n", peak_error.value,
                                 peak_error.where, time_ratio.value, time_ratio.where);
    return 0;
}

}  // namespace imtide::model
