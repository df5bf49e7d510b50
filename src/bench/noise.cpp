// Noise bench
#include "bench/noise.h"

#include <algorithm>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <thread>
#include <tuple>

#include <fmt/format.h>
#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include "char/library.h"
#include "common/error.h"
#include "model/table_driver.h"

namespace fs = std::filesystem;

namespace imtide::bench {

using characterization::CellData;
using characterization::CornerData;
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
using deck::runner_init;
using deck::use_cell;
using deck::wire_temperature;
using model::Characterization;
using model::HoldingStage;
using model::NoiseBounds;
using model::PointError;
using model::StartRuns;
using model::TableCase;
using model::TableDriver;
using model::TablePrediction;
using model::characterize;
using model::line_edge;
using model::point_error;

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

template <typename T>
T required(const toml::table& table, const std::string& key, const std::string& file) {
    std::optional<T> value = table[key].value<T>();
    if (!value) throw Error(fmt::format("{}: {} is missing or has the wrong type", file, key));
    return *value;
}

std::vector<std::string> names(const toml::table& table, const std::string& key, const std::string& file) {
    std::vector<std::string> values;
    if (!table.contains(key)) return values;
    const toml::array* list = table[key].as_array();
    if (!list) throw Error(fmt::format("{}: {} must be a list of cell names", file, key));
    for (const toml::node& item : *list) {
        std::optional<std::string> value = item.value<std::string>();
        if (!value) throw Error(fmt::format("{}: {} holds a value that is not a cell name", file, key));
        if (std::find(values.begin(), values.end(), *value) != values.end())
            throw Error(fmt::format("{}: {} lists {} twice", file, key, *value));
        values.push_back(*value);
    }
    return values;
}

void only_keys(const toml::table& table, const std::set<std::string>& keys, const std::string& file, const std::string& where) {
    for (const auto& [key, value] : table)
        if (!keys.count(std::string(key.str()))) throw Error(fmt::format("{}: unknown key {}{}", file, key.str(), where));
}

toml::table parse(const std::string& path) {
    if (!fs::is_regular_file(path)) throw Error(fmt::format("{}: file not found", path));
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw Error(fmt::format("{}: line {}: {}", path, error.source().begin.line, error.description()));
    }
}

// Flavour of a kit cell name: the part after its last underscore
std::string flavour_of(const std::string& cell) {
    const size_t at = cell.rfind('_');
    return at == std::string::npos ? "" : cell.substr(at + 1);
}

NoiseLine read_line(const toml::node& node, const std::string& file) {
    const toml::table* table = node.as_table();
    if (!table) throw Error(fmt::format("{}: lines must be tables of layer and lengths_um", file));
    only_keys(*table, {"layer", "lengths_um", "cases"}, file, " in lines");

    NoiseLine line;
    line.layer = required<std::string>(*table, "layer", file);
    const toml::array* lengths = (*table)["lengths_um"].as_array();
    if (!lengths || lengths->empty())
        throw Error(fmt::format("{}: lines: layer {} needs lengths_um, a list of lengths in um", file, line.layer));
    for (const toml::node& item : *lengths) {
        std::optional<double> value = item.value<double>();
        if (!value || !(*value > 0))
            throw Error(fmt::format("{}: lines: lengths_um of {} holds a value that is not a positive length", file, line.layer));
        const double length = *value * 1e-6;
        if (std::find(line.lengths.begin(), line.lengths.end(), length) != line.lengths.end())
            throw Error(fmt::format("{}: lines: lengths_um of {} lists {:g} um twice", file, line.layer, *value));
        line.lengths.push_back(length);
    }

    // Limit a line to one kind of case when it says so
    if (table->contains("cases")) {
        const std::string cases = required<std::string>(*table, "cases", file);
        if (cases != "drivers" && cases != "pairs")
            throw Error(fmt::format("{}: lines: cases of {} is '{}', not drivers or pairs", file, line.layer, cases));
        line.drivers = cases == "drivers";
        line.pairs = cases == "pairs";
    }
    return line;
}

}  // namespace

NoiseSample read_noise_sample(const std::string& path, const std::string& root) {
    const std::string file = resolve(root, path);
    toml::table table = parse(file);

    // Refuse the settings of a fitted model
    if (table.contains("bounds"))
        throw Error(fmt::format("{}: [bounds] may not be set, because the bounds are the specification's ({:g} mV, {:g} % or "
                                "{:g} ps, whichever is larger)",
                                path, NoiseBounds::peak * 1e3, NoiseBounds::time_fraction * 100, NoiseBounds::time_floor * 1e12));
    const std::map<std::string, std::string> gone{
        {"training_um", "nothing is fitted, so every length is judged"},
        {"lengths", "the lengths of each layer are listed under [[lines]]"},
        {"pade", "the model uses the delayed Pade form alone"},
        {"time_scale", "nothing is fitted, so there is no time scale"},
    };
    for (const auto& [key, reason] : gone)
        if (table.contains(key)) throw Error(fmt::format("{}: {} may not be set, because {}", path, key, reason));
    only_keys(table, {"stack", "drivers", "pairs", "receiver", "input_slew_ps", "lines"}, path, "");

    NoiseSample sample;
    sample.source = path;
    sample.stack = resolve(root, required<std::string>(table, "stack", path));
    sample.drivers = names(table, "drivers", path);

    // Read ordered pairs of two cells of one flavour
    if (table.contains("pairs")) {
        const toml::array* list = table["pairs"].as_array();
        if (!list) throw Error(fmt::format("{}: pairs must be a list of [aggressor, victim] cell names", path));
        for (const toml::node& item : *list) {
            const toml::array* pair = item.as_array();
            if (!pair || pair->size() != 2 || !(*pair)[0].value<std::string>() || !(*pair)[1].value<std::string>())
                throw Error(fmt::format("{}: pairs: each pair must be [aggressor, victim] cell names", path));
            const std::pair<std::string, std::string> cells{*(*pair)[0].value<std::string>(), *(*pair)[1].value<std::string>()};
            if (cells.first == cells.second)
                throw Error(fmt::format("{}: pairs: [{}, {}] is a cell against itself; list it under drivers", path, cells.first,
                                        cells.second));
            if (flavour_of(cells.first) != flavour_of(cells.second))
                throw Error(fmt::format("{}: pairs: [{}, {}] mixes the flavours {} and {}", path, cells.first, cells.second,
                                        flavour_of(cells.first), flavour_of(cells.second)));
            if (std::find(sample.pairs.begin(), sample.pairs.end(), cells) != sample.pairs.end())
                throw Error(fmt::format("{}: pairs: [{}, {}] is listed twice", path, cells.first, cells.second));
            sample.pairs.push_back(cells);
        }
    }
    if (sample.drivers.empty() && sample.pairs.empty()) throw Error(fmt::format("{}: drivers and pairs are both empty", path));

    sample.receiver_kind = required<std::string>(table, "receiver", path);
    sample.input_slew = required<double>(table, "input_slew_ps", path) * 1e-12;
    if (!(sample.input_slew > 0)) throw Error(fmt::format("{}: input_slew_ps must be positive", path));

    // Read the lines and refuse a layer that two of them give to one kind of case
    const toml::array* lines = table["lines"].as_array();
    if (!lines || lines->empty()) throw Error(fmt::format("{}: lines must be a list of [[lines]] tables", path));
    for (const toml::node& node : *lines) {
        NoiseLine line = read_line(node, path);
        for (const NoiseLine& other : sample.lines)
            if (other.layer == line.layer && ((other.drivers && line.drivers) || (other.pairs && line.pairs)))
                throw Error(fmt::format("{}: lines: layer {} is listed twice", path, line.layer));
        sample.lines.push_back(line);
    }

    // Refuse a kind of case that no line serves
    bool driver_lines = false, pair_lines = false;
    for (const NoiseLine& line : sample.lines) {
        driver_lines = driver_lines || line.drivers;
        pair_lines = pair_lines || line.pairs;
    }
    if (!sample.drivers.empty() && !driver_lines) throw Error(fmt::format("{}: lines: no line serves the drivers", path));
    if (!sample.pairs.empty() && !pair_lines) throw Error(fmt::format("{}: lines: no line serves the pairs", path));
    return sample;
}

std::string layer_class(const std::string& layer) {
    static const std::map<std::string, std::string> classes{{"M2", "M2 and M3"}, {"M3", "M2 and M3"}, {"M4", "M4 and M5"},
                                                            {"M5", "M4 and M5"}, {"M6", "M6 and M7"}, {"M7", "M6 and M7"},
                                                            {"M8", "M8 and M9"}, {"M9", "M8 and M9"}};
    const auto found = classes.find(layer);
    return found == classes.end() ? layer : found->second;
}

std::string layer_class_tag(const std::string& layer) {
    std::string tag = layer_class(layer);
    const size_t joint = tag.find(" and ");
    if (joint != std::string::npos) tag.replace(joint, 5, "-");
    return tag;
}

std::string JudgedCase::name() const {
    return (pair() ? aggressor + "+" + victim : aggressor) + "/" + edge + (group.empty() ? "" : "/" + group);
}

NoiseVerdict judge_noise(const std::vector<JudgedCase>& cases, const std::map<std::string, NoiseExcuse>& excuses,
                         const std::string& corner) {
    NoiseVerdict verdict;
    std::set<std::string> looked_up, judged_cases;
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
            own.key = noise_excuse_key(check, item.aggressor, item.victim, corner, item.edge, item.group);
            looked_up.insert(own.key);
            judged_cases.insert(noise_excuse_key(check, item.aggressor, item.victim, corner, item.edge));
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

    // Count a row of a judged case and corner that names no layer class of
    // the stack, such as one keyed without its class, because it would excuse
    // nothing; a class that this sample does not run is left alone
    std::set<std::string> classes;
    for (int level = 1; level <= 9; ++level) classes.insert(layer_class_tag(fmt::format("M{}", level)));
    for (const auto& [key, excuse] : excuses) {
        if (looked_up.count(key)) continue;
        for (const std::string& prefix : judged_cases) {
            if (key != prefix && key.rfind(prefix + "/", 0) != 0) continue;
            if (key != prefix && classes.count(key.substr(prefix.size() + 1))) continue;
            verdict.unmatched.push_back(key);
            ++verdict.stale;
        }
    }
    return verdict;
}

std::vector<NoiseSummary> summarise_noise(const std::vector<JudgedCase>& cases) {
    // Order the rows by kind, then by the stack's classes, then by name
    const std::vector<std::string> order{"M2 and M3", "M4 and M5", "M6 and M7", "M8 and M9"};
    auto rank = [&](const std::string& name) {
        return static_cast<int>(std::find(order.begin(), order.end(), name) - order.begin());
    };
    using Key = std::tuple<int, int, std::string>;
    std::map<Key, NoiseSummary> rows;

    for (const JudgedCase& item : cases) {
        std::map<Key, bool> met_in_class;
        for (const JudgedPoint& point : item.points) {
            const std::string name = layer_class(point.layer);
            const Key key{item.pair() ? 1 : 0, rank(name), name};
            NoiseSummary& row = rows[key];
            row.kind = item.pair() ? "mixed" : "same cell";
            row.layer_class = name;
            ++row.points;
            const bool met = point.has_value && point.error.peak_met() && point.error.time_met();
            row.points_met += met;
            if (point.has_value) {
                row.peak_error.take(std::fabs(point.error.peak) * 1e3, item.name() + " " + point.where);
                row.time_ratio.take(std::fabs(point.error.time_ratio), item.name() + " " + point.where);
            }
            const auto [entry, first] = met_in_class.emplace(key, met);
            if (!first) entry->second = entry->second && met;
        }
        for (const auto& [key, met] : met_in_class) {
            ++rows[key].cases;
            rows[key].cases_met += met;
        }
    }

    std::vector<NoiseSummary> summary;
    for (const auto& [key, row] : rows) summary.push_back(row);
    return summary;
}

namespace {

std::string optional_figure(const std::optional<double>& value, double scale, int digits) {
    return value ? fmt::format("{:.{}f}", *value * scale, digits) : "";
}

}  // namespace

std::string noise_csv_header() {
    return "aggressor,victim,edge,layer,length_um,segments,spice_peak_mv,spice_time_ps,spice_sample_time_ps,model_peak_mv,"
           "model_time_ps,model_sample_time_ps,holding_resistance_ohm,holding_steps,peak_error_mv,time_ratio,status\n";
}

std::string noise_csv_row(const NoiseRow& row) {
    std::string status = row.status;
    std::replace(status.begin(), status.end(), '"', '\'');
    return fmt::format("{},{},{},{},{:g},{},{},{},{},{},{},{},{},{},{},{},\"{}\"\n", row.aggressor, row.victim, row.edge, row.layer,
                       row.length * 1e6, row.segments, optional_figure(row.spice_peak, 1e3, 4),
                       optional_figure(row.spice_time, 1e12, 3), optional_figure(row.spice_sample_time, 1e12, 3),
                       optional_figure(row.model_peak, 1e3, 4), optional_figure(row.model_time, 1e12, 3),
                       optional_figure(row.model_sample_time, 1e12, 3), optional_figure(row.holding_resistance, 1, 2),
                       row.holding_steps ? std::to_string(*row.holding_steps) : "", optional_figure(row.peak_error, 1e3, 4),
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

LadderFigures ladder_figures(const spice::Result& result, const std::string& deck, double rail, double stop_time,
                             double max_step) {
    LadderFigures figures;
    if (!result.ok) {
        figures.failure = result.failure;
        return figures;
    }
    std::map<std::string, double> values;
    for (const char* name : {"tin", "vpeak", "tpeak", "twin_start", "twin_end"}) {
        const auto found = result.measures.find(name);
        if (found == result.measures.end() || !std::isfinite(found->second)) {
            figures.failure = fmt::format("deck {}, point {}: measure {} is missing", deck, result.tag, name);
            return figures;
        }
        values[name] = found->second;
    }

    // Fail a peak or a window that reaches the stop time, and a window that does not hold the peak
    const double end = stop_time - 2 * max_step;
    if (values["tpeak"] >= end) {
        figures.failure = fmt::format("deck {}, point {}: noise peak at the stop time {:g} s", deck, result.tag, stop_time);
        return figures;
    }
    if (values["twin_end"] >= end) {
        figures.failure = fmt::format("deck {}, point {}: the 1 mV window around the peak is still open at the stop time {:g} s",
                                      deck, result.tag, stop_time);
        return figures;
    }
    if (!(values["twin_start"] <= values["tpeak"] && values["tpeak"] <= values["twin_end"])) {
        figures.failure = fmt::format("deck {}, point {}: window {:g} to {:g} s does not hold the peak at {:g} s", deck,
                                      result.tag, values["twin_start"], values["twin_end"], values["tpeak"]);
        return figures;
    }
    figures.ok = true;
    figures.peak = std::fabs(values["vpeak"] - rail);
    figures.time = 0.5 * (values["twin_start"] + values["twin_end"]) - values["tin"];
    figures.sample_time = values["tpeak"] - values["tin"];
    return figures;
}

namespace {

std::string length_tag(const std::string& layer, double length) { return fmt::format("{}_L{:g}", layer, length * 1e6); }

struct Point : LadderPoint {
    bool ran = false;
    std::string failure;
    double peak = 0, time = 0, sample_time = 0;   // ngspice, times from the input's 50 % crossing
    TablePrediction model;
    PointError error;
    bool has_value() const { return ran && model.ok; }
};

// Aggressor driver of one arc and edge, with its input shift, or why it has none
struct DriverEntry {
    TableDriver driver;
    double shift = 0;
    std::string failure;
};
struct HoldingEntry {
    HoldingStage stage;
    std::string failure;
};

// One edge of a same-cell arc or of a pair of two cells
struct Case : LadderCase {
    double far_capacitance = 0;        // receiver pin from the characterisation data
    const DriverEntry* driver = nullptr;
    const HoldingEntry* holding = nullptr;
    std::vector<Point> points;
    std::string model_failure() const {
        if (!driver->failure.empty()) return "driver: " + driver->failure;
        if (!holding->failure.empty()) return "holding stage: " + holding->failure;
        return "";
    }
};

std::string side_state(const CellUse& use) {
    std::string text = use.input;
    for (const auto& [pin, level] : use.side) text += fmt::format(", {}={}", pin, level ? 1 : 0);
    return text;
}

const CellData* find_cell(const CornerData& data, const std::string& name) {
    for (const CellData& cell : data.cells)
        if (cell.name == name) return &cell;
    return nullptr;
}

std::string status_of(const Point& point) {
    if (!point.ran) return "failed: " + point.failure;
    if (!point.model.ok) return (point.model.unstable ? "unstable fit: " : "model failed: ") + point.model.reason;
    return "ok";
}

// Row that would list a missed check, its figure rounded up so that the run
// meets it, with the model and ngspice figures of its worst point
std::string suggested_row(const CheckVerdict& check, bool peak, const Case& item, const std::string& run) {
    const double figure = peak ? std::ceil(check.worst.value * 10) / 10 : std::ceil(check.worst.value * 100) / 100;
    std::string figures;
    for (const Point& point : item.points)
        if (point.where() == check.worst.where)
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

std::string worst_text(const Worst& worst, const std::string& unit, int digits) {
    return worst.seen ? fmt::format("{:.{}f}{} ({})", worst.value, digits, unit, worst.where) : "no value";
}

// Predict every point on its own thread share; each point is written by
// exactly one thread, and an imtide error stops that point alone
void predict_points(std::vector<Case>& cases, double input_slew, double vdd, int jobs) {
    std::vector<std::pair<size_t, size_t>> tasks;
    for (size_t c = 0; c < cases.size(); ++c)
        for (size_t p = 0; p < cases[c].points.size(); ++p) tasks.emplace_back(c, p);
    const int threads = std::max(1, std::min(jobs, static_cast<int>(tasks.size())));

    auto predict = [&](size_t c, size_t p) {
        Case& item = cases[c];
        Point& point = item.points[p];
        const std::string failure = item.model_failure();
        if (!failure.empty()) {
            point.model.reason = failure;
            return;
        }
        try {
            point.model = model::predict_table(point.line, TableCase{&item.driver->driver, &item.holding->stage,
                                                                     item.far_capacitance, input_slew, vdd, item.driver->shift});
        } catch (const Error& error) {
            point.model = TablePrediction{};
            point.model.reason = error.what();
        }
    };

    std::vector<std::exception_ptr> errors(threads);
    std::vector<std::thread> pool;
    for (int t = 0; t < threads; ++t)
        pool.emplace_back([&, t] {
            try {
                for (size_t i = t; i < tasks.size(); i += threads) predict(tasks[i].first, tasks[i].second);
            } catch (...) {
                errors[t] = std::current_exception();
            }
        });
    for (std::thread& thread : pool) thread.join();
    for (const std::exception_ptr& error : errors)
        if (error) std::rethrow_exception(error);
}

std::string femto(double farad) { return fmt::format("{:.3f}", farad * 1e15); }
std::string pico(double seconds) { return fmt::format("{:.2f}", seconds * 1e12); }

}  // namespace

std::string LadderPoint::where() const { return fmt::format("{} {:g} um", layer, length * 1e6); }

std::string LadderCase::name() const { return (pair() ? aggressor + "+" + victim : aggressor) + "/" + edge_name(edge); }

std::vector<LadderCase> ladder_cases(const Setting& setting, const NoiseSample& sample, std::map<std::string, CellUse>& uses) {
    auto cell_use = [&](const std::string& name) -> const CellUse& {
        auto found = uses.find(name);
        if (found == uses.end()) found = uses.emplace(name, use_cell(setting, name)).first;
        return found->second;
    };
    std::vector<std::pair<std::string, std::string>> couples;
    for (const std::string& driver : sample.drivers) couples.emplace_back(driver, driver);
    for (const auto& pair : sample.pairs) couples.push_back(pair);

    std::vector<LadderCase> cases;
    for (const auto& [aggressor, victim] : couples) {
        const CellUse& use = cell_use(aggressor);
        const CellUse& victim_use = cell_use(victim);
        if (victim_use.cell.flavour != use.cell.flavour)
            throw Error(fmt::format("{}: pair {} and {} mixes flavours", sample.source, aggressor, victim));
        const CellUse& receiver = cell_use(sample.receiver_kind + "_ASAP7_75t_" + use.cell.flavour);
        for (Edge edge : {Edge::rise, Edge::fall}) {
            LadderCase item;
            item.aggressor = aggressor;
            item.victim = victim;
            item.edge = edge;
            item.use = use;
            item.victim_use = victim_use;
            item.receiver = receiver;
            cases.push_back(item);
        }
    }
    return cases;
}

std::vector<LadderPoint> ladder_points(const NoiseSample& sample, const wire::Stack& stack, bool pair, const StartRuns& runs,
                                       double receiver_capacitance, double vdd, double temperature) {
    std::vector<LadderPoint> points;
    const double edge = line_edge(sample.input_slew, runs);
    for (const NoiseLine& line : sample.lines) {
        if (pair ? !line.pairs : !line.drivers) continue;
        for (double length : line.lengths) {
            LadderPoint point;
            point.layer = line.layer;
            point.length = length;
            point.line = wire::cold_segments(stack, line.layer, length, edge, temperature);
            const NoiseCase bounded = bounded_case(length_tag(line.layer, length), point.line, runs, vdd, receiver_capacitance,
                                                   sample.input_slew, kLadderInputStart, edge);
            point.max_step = bounded.max_step;
            point.stop_time = bounded.stop_time;
            points.push_back(point);
        }
    }
    return points;
}

std::string ladder_group(const LadderCase& item, const LadderPoint& point) {
    return fmt::format("{} {} {} {}", item.aggressor, item.victim, edge_name(item.edge), ladder_text(point.line).topology);
}

spice::Deck ladder_deck(const Setting& setting, const kit::Corner& corner, double input_slew, const LadderCase& item,
                        const std::vector<const LadderPoint*>& points) {
    if (points.empty()) throw Error(fmt::format("noise: no point for the deck of {}", item.name()));
    NoiseDeckSpec spec;
    spec.corner = corner;
    spec.driver = item.use;
    if (item.pair()) spec.victim = item.victim_use;
    spec.receiver = item.receiver;
    spec.edge = item.edge;
    spec.input_slew = input_slew;
    spec.input_start = kLadderInputStart;
    spec.title = fmt::format("noise_{}{}_{}_{}_n{}", item.aggressor, item.pair() ? "_on_" + item.victim : "", corner.name,
                             edge_name(item.edge), points.front()->line.segments.size());
    for (const LadderPoint* point : points)
        spec.cases.push_back({length_tag(point->layer, point->length), point->line, point->stop_time, point->max_step});
    return noise_deck(setting, spec);
}

NoiseRun run_noise(const Setting& setting, const NoiseSample& sample, const NoiseOptions& options) {
    const kit::Corner corner = setting.kit.corner(options.corner);
    if (!options.header.empty()) check_header(options.header, corner);
    const double vdd = corner.header.voltage;
    const WireTemperature wire_temp = wire_temperature(corner, std::nullopt);
    const double temperature = wire_temp.value;
    const wire::Stack stack = wire::read_stack(sample.stack, setting.kit);
    const std::map<std::string, NoiseExcuse> excuses = noise_excuses(read_pending(options.pending));

    // Read the characterisation data of the corner
    if (options.characterisation.empty()) throw Error("noise: no characterisation run given");
    if (options.characterisation == options.run)
        throw Error(fmt::format("noise: the run and its characterisation run are both {}", options.run));
    const std::string data_path =
        fmt::format("{}/characterisation_{}.json", deck::report_folder(setting, options.characterisation), corner.name);
    const CornerData data = characterization::read_corner_data(data_path);
    if (data.corner != corner.name)
        throw Error(fmt::format("{}: characterisation data of corner {}, the bench runs {}", data_path, data.corner, corner.name));
    std::cerr << fmt::format("noise: characterisation data of run {} from {}\n", data.run, data_path);

    // Resolve the cells of every case and its receiver
    std::map<std::string, CellUse> uses;
    std::vector<Case> cases;
    for (const LadderCase& ladder : ladder_cases(setting, sample, uses)) {
        for (const std::string& name : {ladder.aggressor, ladder.victim, ladder.receiver.cell.name})
            if (!find_cell(data, name))
                throw Error(fmt::format("{}: characterisation run {} holds no cell {}, which sample {} needs", data_path,
                                        options.characterisation, name, sample.source));
        Case item;
        static_cast<LadderCase&>(item) = ladder;
        cases.push_back(item);
    }

    NoiseRun run;
    run.folder = fresh_report_folder(setting, options.run);
    run.drivers = fmt::format("{}/drivers_{}.json", run.folder, corner.name);

    // Build each aggressor driver, holding stage and receiver load once
    std::map<std::string, DriverEntry> drivers;
    std::map<std::string, HoldingEntry> holdings;
    for (Case& item : cases) {
        const bool rise = item.edge == Edge::rise;
        const std::string driver_key = item.aggressor + "/" + edge_name(item.edge);
        if (!drivers.count(driver_key)) {
            DriverEntry entry;
            try {
                entry.driver = model::table_driver(data, item.aggressor, item.use.input, item.use.side, rise, sample.input_slew, vdd);
                entry.shift = model::input_shift(entry.driver, sample.input_slew, vdd);
            } catch (const Error& error) {
                entry.failure = error.what();
                std::cerr << fmt::format("noise: no driver for {}: {}\n", driver_key, entry.failure);
            }
            drivers.emplace(driver_key, entry);
        }
        item.driver = &drivers.at(driver_key);

        const std::string holding_key = item.victim + (rise ? "/low" : "/high");
        if (!holdings.count(holding_key)) {
            HoldingEntry entry;
            try {
                entry.stage = model::holding_stage(data, item.victim, item.victim_use.input, item.victim_use.side, !rise, vdd);
            } catch (const Error& error) {
                entry.failure = error.what();
                std::cerr << fmt::format("noise: no holding stage for {}: {}\n", holding_key, entry.failure);
            }
            holdings.emplace(holding_key, entry);
        }
        item.holding = &holdings.at(holding_key);

        const CellData& receiver = *find_cell(data, item.receiver.cell.name);
        const auto pin = receiver.capacitance.find(item.receiver.input);
        if (pin == receiver.capacitance.end())
            throw Error(fmt::format("{}: receiver {} has no capacitance of pin {}", data_path, receiver.name, item.receiver.input));
        item.far_capacitance = rise ? pin->second.rise : pin->second.fall;
    }

    spice::RunnerOptions runner;
    runner.root = setting.root;
    runner.build = setting.build;
    runner.jobs = options.jobs;
    runner.init = runner_init(setting);

    // Run the start decks that bound the ladders and set their segment counts
    std::vector<CellUse> all;
    for (const auto& [name, use] : uses) all.push_back(use);
    runner.label = fmt::format("noise {}", corner.name);
    Characterization figures = characterize(setting, corner, all, sample.input_slew, runner);
    run.points_run = figures.points;
    run.points_failed = static_cast<int>(figures.failures.size());
    for (const std::string& failure : figures.failures) std::cerr << "noise: failed " << failure << "\n";
    if (run.points_failed) {
        std::ofstream(fmt::format("{}/noise_{}.md", run.folder, corner.name))
            << fmt::format("# Noise bench at {}\n\nRun `{}` stopped: {} start runs failed, so no ladder was bounded.\n",
                           corner.name, options.run, run.points_failed);
        std::cerr << "noise: start runs failed, so no ladder can be bounded\n";
        return run;
    }

    // Build each case's lines and bound them by count
    std::map<std::string, std::vector<std::pair<size_t, size_t>>> groups;   // deck key: (case, point)
    for (size_t c = 0; c < cases.size(); ++c) {
        Case& item = cases[c];
        item.runs = figures.cells.at(item.aggressor).runs(item.edge);
        const double deck_capacitance = figures.cells.at(item.receiver.cell.name).pin_capacitance;
        for (const LadderPoint& ladder : ladder_points(sample, stack, item.pair(), item.runs, deck_capacitance, vdd, temperature)) {
            Point point;
            static_cast<LadderPoint&>(point) = ladder;
            run.time_points += point.stop_time / point.max_step;
            item.points.push_back(point);
            groups[ladder_group(item, point)].emplace_back(c, item.points.size() - 1);
        }
    }

    // Predict every point from the tables
    const int threads = options.jobs > 0 ? options.jobs : static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
    size_t point_count = 0;
    for (const Case& item : cases) point_count += item.points.size();
    std::cerr << fmt::format("noise: predicting {} points from the tables on {} threads\n", point_count, threads);
    const auto model_start = std::chrono::steady_clock::now();
    predict_points(cases, sample.input_slew, vdd, threads);
    std::cerr << fmt::format("noise: model done in {:.1f} s\n",
                             std::chrono::duration<double>(std::chrono::steady_clock::now() - model_start).count());

    // Render one deck per topology and run them all
    std::vector<spice::Deck> decks;
    std::vector<std::vector<std::pair<size_t, size_t>>> members;
    for (const auto& [key, group] : groups) {
        std::vector<const LadderPoint*> points;
        for (auto [c, p] : group) points.push_back(&cases[c].points[p]);
        decks.push_back(ladder_deck(setting, corner, sample.input_slew, cases[group.front().first], points));
        members.push_back(group);
    }
    std::cerr << fmt::format("noise: {} ladder points in {} decks, at most {:.0f} time points\n", point_count, decks.size(),
                             run.time_points);
    runner.label = fmt::format("noise {} ladders", corner.name);
    std::vector<std::vector<spice::Result>> results = spice::run(decks, runner);

    // Read the ngspice figures
    for (size_t d = 0; d < decks.size(); ++d)
        for (size_t k = 0; k < members[d].size(); ++k) {
            auto [c, p] = members[d][k];
            Point& point = cases[c].points[p];
            ++run.points_run;
            const LadderFigures figures = ladder_figures(results[d][k], decks[d].name, cases[c].edge == Edge::rise ? 0.0 : vdd,
                                                         point.stop_time, point.max_step);
            point.ran = figures.ok;
            point.failure = figures.failure;
            point.peak = figures.peak;
            point.time = figures.time;
            point.sample_time = figures.sample_time;
            if (!point.ran) ++run.points_failed;
        }

    // Count the model's failures and judge every point
    // Judge each case in each layer class apart, because the far-end receiver
    // that one pin capacitance stands for sets most misses on the resistive
    // classes and a row must not excuse the classes where the case is met
    std::vector<JudgedCase> judged;
    std::vector<size_t> owners;
    for (size_t c = 0; c < cases.size(); ++c) {
        Case& item = cases[c];
        std::map<std::string, size_t> groups;
        for (Point& point : item.points) {
            const std::string tag = layer_class_tag(point.layer);
            auto found = groups.find(tag);
            if (found == groups.end()) {
                found = groups.emplace(tag, judged.size()).first;
                JudgedCase entry{item.aggressor, item.victim, edge_name(item.edge), {}, tag};
                judged.push_back(entry);
                owners.push_back(c);
            }
            JudgedCase& entry = judged[found->second];
            if (!point.model.ok) {
                const std::string listed = fmt::format("{} {}: {}", item.name(), point.where(), point.model.reason);
                if (point.model.unstable) {
                    ++run.unstable;
                    run.unstable_points.push_back(listed);
                } else {
                    ++run.model_failures;
                    run.failed_models.push_back(listed);
                }
            }
            if (point.has_value()) point.error = point_error(point.model.peak, point.model.time, point.peak, point.time);
            entry.points.push_back({point.where(), point.has_value(), point.error, point.layer});
        }
    }
    run.verdict = judge_noise(judged, excuses, corner.name);
    run.summary = summarise_noise(judged);
    const std::vector<CaseVerdict>& verdicts = run.verdict.cases;

    // Tell what each case needs from the pending list
    for (const std::string& key : run.verdict.unmatched)
        std::cerr << fmt::format("noise: {} names a judged case but no layer class of the stack; key it by class or remove it\n",
                                 key);
    for (size_t v = 0; v < verdicts.size(); ++v)
        for (bool peak : {true, false}) {
            const CaseVerdict& verdict = verdicts[v];
            const CheckVerdict& check = peak ? verdict.peak : verdict.time;
            const std::string what = peak ? "peak" : "peak time";
            if (!check.limit && !check.met && verdict.complete)
                std::cerr << fmt::format("noise: {} misses on {}; a row would read: {}\n", verdict.name, what,
                                         suggested_row(check, peak, cases[owners[v]], options.run));
            if (check.stale)
                std::cerr << fmt::format("noise: {} is listed in {} but meets its bound; remove the row\n", check.key,
                                         options.pending);
            if (check.grown)
                std::cerr << fmt::format("noise: {} allows up to {:g} but the run gives {:.2f} at {}\n", check.key, *check.limit,
                                         check.worst.value, check.worst.where);
        }

    // Write the driver figures with what made them
    const std::string stack_name = fs::path(sample.stack).lexically_relative(setting.root).string();
    nlohmann::json record = nlohmann::json::object();
    record["run"] = options.run;
    record["characterisation"] = options.characterisation;
    record["corner"] = corner.name;
    record["sample"] = sample.source;
    record["stack"] = stack_name;
    record["input_slew_ps"] = sample.input_slew * 1e12;
    record["receiver_kind"] = sample.receiver_kind;
    record["drivers"] = nlohmann::json::object();
    for (const auto& [key, entry] : drivers) {
        const size_t slash = key.rfind('/');
        nlohmann::json& arc = record["drivers"][key.substr(0, slash)][key.substr(slash + 1)];
        if (!entry.failure.empty()) {
            arc["failure"] = entry.failure;
            continue;
        }
        const TableDriver& driver = entry.driver;
        arc["arc"] = driver.arc;
        arc["stages"] = driver.two_stage ? 2 : 1;
        arc["input_shift_ps"] = entry.shift * 1e12;
        arc["own_delay_ps"] = driver.own_delay * 1e12;
        arc["smallest_load_ff"] = driver.smallest_load * 1e15;
        if (driver.two_stage) {
            arc["miller_first_ff"] = driver.miller_first * 1e15;
            arc["node_capacitance_ff"] = driver.node_capacitance * 1e15;
        }
        arc["miller_last_ff"] = driver.miller_last * 1e15;
    }
    {
        std::ofstream out(run.drivers + ".tmp");
        out << record.dump(2) << "\n";
        out.close();
        if (!out) throw Error(fmt::format("cannot write {}", run.drivers));
    }
    fs::rename(run.drivers + ".tmp", run.drivers);

    // Write the report's opening and its drivers
    std::ofstream csv(fmt::format("{}/noise_{}.csv", run.folder, corner.name));
    csv << noise_csv_header();
    std::ofstream md(fmt::format("{}/noise_{}.md", run.folder, corner.name));
    md << fmt::format("# Noise bench at {}\n\n", corner.name);
    md << fmt::format("Run `{}` of sample {} on the characterisation data of run `{}` ({}). Corner {} at {:g} V and {:g} C from "
                      "{}. Wires at {:g} C ({}). Stack {}. Input slew {:g} ps. Receiver {} at both far ends, in the flavour of "
                      "each case. Every point is judged against {:g} mV and {:g} % or {:g} ps of the peak time.\n\n",
                      options.run, sample.source, options.characterisation,
                      fs::path(data_path).lexically_relative(setting.root).string(), corner.name, vdd, corner.header.temperature,
                      corner.header.source, temperature, wire_temp.source, stack_name, sample.input_slew * 1e12,
                      sample.receiver_kind, NoiseBounds::peak * 1e3, NoiseBounds::time_fraction * 100,
                      NoiseBounds::time_floor * 1e12);
    md << "## Drivers\n\nEach aggressor is driven by its own `dc_current` tables, with its input shifted so that it meets its "
          "own delay into the smallest grid load.\n\n";
    md << "| Arc | Input and side state | Stages | C_m first (fF) | C_m last (fF) | C node (fF) | Own delay (ps) | "
          "Input shift (ps) |\n|---|---|---|---|---|---|---|---|\n";
    for (const auto& [key, entry] : drivers) {
        const CellUse& use = uses.at(key.substr(0, key.rfind('/')));
        if (!entry.failure.empty()) {
            md << fmt::format("| {} | {} | failed: {} | | | | | |\n", key, side_state(use), entry.failure);
            continue;
        }
        const TableDriver& driver = entry.driver;
        md << fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} |\n", key, driver.arc, driver.two_stage ? 2 : 1,
                          driver.two_stage ? femto(driver.miller_first) : "", femto(driver.miller_last),
                          driver.two_stage ? femto(driver.node_capacitance) : "", pico(driver.own_delay), pico(entry.shift));
    }
    md << "\n| Victim held | Input and side state | Block | Block input (V) | Rail (V) |\n|---|---|---|---|---|\n";
    for (const auto& [key, entry] : holdings) {
        const CellUse& use = uses.at(key.substr(0, key.rfind('/')));
        if (!entry.failure.empty()) {
            md << fmt::format("| {} | {} | failed: {} | | |\n", key, side_state(use), entry.failure);
            continue;
        }
        md << fmt::format("| {} | {} | {} to {} ({}) | {:.3f} | {:.3f} |\n", key, side_state(use), entry.stage.table.from,
                          entry.stage.table.to, characterization::stage_name(entry.stage.table.stage), entry.stage.input,
                          entry.stage.rail);
    }
    md << "\n| Receiver | Edge | C_f (fF) |\n|---|---|---|\n";
    std::set<std::string> receivers_seen;
    for (const Case& item : cases)
        if (receivers_seen.insert(item.receiver.cell.name + "/" + edge_name(item.edge)).second)
            md << fmt::format("| {} pin {} | {} | {} |\n", item.receiver.cell.name, item.receiver.input, edge_name(item.edge),
                              femto(item.far_capacitance));

    // Write every point
    md << "\n## Points\n\nTimes are from the 50 % crossing of the aggressor's input. The window time is the midpoint of the "
          "two times at which the victim's far end lies within 1 mV of its extremum, and the sample time is that of the "
          "extreme sample.\n\n";
    md << "| Case | Layer | Length (um) | n | ngspice peak (mV) | ngspice window (ps) | ngspice sample (ps) | model peak (mV) "
          "| model window (ps) | model sample (ps) | R_d (ohm) | R_d steps | peak error (mV) | time ratio | status |\n";
    md << "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const Case& item : cases)
        for (const Point& point : item.points) {
            NoiseRow row;
            row.aggressor = item.aggressor;
            row.victim = item.victim;
            row.edge = edge_name(item.edge);
            row.layer = point.layer;
            row.length = point.length;
            row.segments = point.line.segments.size();
            row.status = status_of(point);
            if (point.ran) {
                row.spice_peak = point.peak;
                row.spice_time = point.time;
                row.spice_sample_time = point.sample_time;
            }
            if (point.model.ok) {
                row.model_peak = point.model.peak;
                row.model_time = point.model.time;
                row.model_sample_time = point.model.sample_time;
                row.holding_resistance = point.model.holding_resistance;
                row.holding_steps = point.model.holding_steps;
            }
            if (point.has_value()) {
                row.peak_error = point.error.peak;
                row.time_ratio = point.error.time_ratio;
            }
            csv << noise_csv_row(row);
            md << fmt::format("| {} | {} | {:g} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |\n", item.name(),
                              point.layer, point.length * 1e6, row.segments, optional_figure(row.spice_peak, 1e3, 2),
                              optional_figure(row.spice_time, 1e12, 1), optional_figure(row.spice_sample_time, 1e12, 1),
                              optional_figure(row.model_peak, 1e3, 2), optional_figure(row.model_time, 1e12, 1),
                              optional_figure(row.model_sample_time, 1e12, 1), optional_figure(row.holding_resistance, 1, 0),
                              row.holding_steps ? std::to_string(*row.holding_steps) : "", optional_figure(row.peak_error, 1e3, 2),
                              optional_figure(row.time_ratio, 1, 2), row.status);
        }

    // Say how each case was judged
    md << "\n## Cases\n\nA check that a row of the pending list names is held to the figure in that row and left out of the "
          "bench's worst figure.\n\n";
    md << "| Case | Peak | Peak time |\n|---|---|---|\n";
    for (const CaseVerdict& verdict : verdicts)
        md << fmt::format("| {} | {} | {} |\n", verdict.name, check_text(verdict.peak, true), check_text(verdict.time, false));

    // Sum up by kind and layer class
    md << fmt::format("\n## Summary\n\nFigures of every point at {}, whatever the pending list holds. A case is met in a "
                      "layer class when every one of its points there is met on both checks.\n\n",
                      corner.name);
    md << "| Kind | Layer class | Corner | Points | Points met | Cases met | Worst peak error | Worst time ratio |\n";
    md << "|---|---|---|---|---|---|---|---|\n";
    for (const NoiseSummary& row : run.summary)
        md << fmt::format("| {} | {} | {} | {} | {} | {} of {} | {} | {} |\n", row.kind, row.layer_class, corner.name, row.points,
                          row.points_met, row.cases_met, row.cases, worst_text(row.peak_error, " mV", 2),
                          worst_text(row.time_ratio, "", 2));
    md << fmt::format("\nThe ladder points come to at most {:.0f} time points (stop time over largest step). {} points failed "
                      "in ngspice, {} predictions had an unstable fit and {} failed otherwise.\n",
                      run.time_points, run.points_failed, run.unstable, run.model_failures);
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

    // List every prediction that failed
    for (const std::string& point : run.unstable_points) std::cerr << "noise: unstable fit at " << point << "\n";
    for (const std::string& point : run.failed_models) std::cerr << "noise: model failed at " << point << "\n";

    // Print the figures. The errors cover the points with values; a point
    // without one counts as unstable, failed in the model or failed in
    // ngspice, and those rows hold at zero.
    if (verdict.peak_error.seen) fmt::print("noise_peak_error_mv = {:.4f}\n", verdict.peak_error.value);
    else fmt::print("noise_peak_error_mv = nan\n");
    if (verdict.time_ratio.seen) fmt::print("noise_time_ratio = {:.4f}\n", verdict.time_ratio.value);
    else fmt::print("noise_time_ratio = nan\n");
    if (!verdict.peak_error.seen || !verdict.time_ratio.seen)
        std::cerr << "noise: no point of a judged check has a value, so its error is not a number\n";
    fmt::print("noise_unstable_fits = {}\n", run.unstable);
    fmt::print("noise_model_failures = {}\n", run.model_failures);
    fmt::print("noise_points_run = {}\n", run.points_run);
    fmt::print("noise_points_failed = {}\n", run.points_failed);
    fmt::print("noise_time_points = {:.0f}\n", run.time_points);
    fmt::print("noise_arcs_judged = {}\n", verdict.arcs_judged);
    fmt::print("noise_stale_pending = {}\n", verdict.stale);
    fmt::print("noise_grown_rows = {}\n", verdict.grown);
    if (verdict.peak_error.seen && verdict.time_ratio.seen)
        std::cerr << fmt::format("noise: worst peak error {:.2f} mV at {}, worst time ratio {:.2f} at {}\n",
                                 verdict.peak_error.value, verdict.peak_error.where, verdict.time_ratio.value,
                                 verdict.time_ratio.where);
    std::cerr << fmt::format("noise: report and driver figures in {}\n", run.folder);
    if (run.points_failed) std::cerr << fmt::format("noise: {} points failed\n", run.points_failed);
    return noise_exit_status(run);
}

}  // namespace imtide::bench
