// Energy of arcs with side pins against second runs
#include <algorithm>
#include <cmath>
#include <exception>
#include <filesystem>
#include <iostream>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <unistd.h>

#include "char/characterise.h"
#include "char/library.h"
#include "format/liberty.h"
#include "kit/kit.h"
#include "deck/ladder_deck.h"
#include "deck/setting.h"
#include "spice/spice.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace imtide;
using namespace imtide::characterization;

namespace {

const fs::path kRoot = IMTIDE_ROOT;
const fs::path kGrid = kRoot / "tests" / "cases" / "liberty" / "side_pin_energy_grid.toml";
const fs::path kLibraryGrid = kRoot / "tests" / "cases" / "liberty" / "grid.toml";

const imtide::testing::ScratchArea kScratch("imtide_test_char_energy", "energy test runs");

fs::path scratch(const std::string& name) { return kScratch.fresh(name); }

kit::Kit& asap7() {
    static kit::Kit kit = kit::Kit::open("asap7");
    return kit;
}

double relative(double found, double wanted) { return std::fabs(found - wanted) / std::fabs(wanted); }

// One arc of a check: its cell, switching pin, side state and sense
struct SideArc {
    std::string kind;
    std::string input;
    State side;
    bool inverting = false;
    std::string cell() const { return kind + "_ASAP7_75t_R"; }
};

std::string arc_text(const SideArc& arc) {
    return arc.kind + " from " + arc.input + (arc.side.empty() ? "" : " when " + when_text(arc.side));
}

void PrintTo(const SideArc& arc, std::ostream* out) { *out << arc_text(arc); }

// One characterisation run of a few cells at one corner on the side pin grid
struct CellsRun {
    std::unique_ptr<deck::Setting> setting;
    kit::Corner corner;
    Grid grid;
    Outcome outcome;
    std::vector<std::string> init;
};

const CellsRun& cells_run(const std::string& corner, const std::vector<std::string>& kinds, const fs::path& grid = kGrid) {
    static std::map<std::string, std::unique_ptr<CellsRun>> runs;
    static std::map<std::string, std::exception_ptr> failures;
    std::string key = grid.stem().string() + "_" + corner;
    for (const std::string& kind : kinds) key += "_" + kind;
    if (failures.count(key)) std::rethrow_exception(failures.at(key));
    if (runs.count(key)) return *runs.at(key);
    try {
        auto made = std::make_unique<CellsRun>();
        const fs::path build = scratch("run_" + key);
        made->setting = std::make_unique<deck::Setting>(
            deck::Setting{asap7(), kRoot.string(), build.string(), (kRoot / "templates").string()});
        made->corner = asap7().corner(corner);
        made->grid = read_grid(grid.string());
        made->init = deck::runner_init(*made->setting);

        spice::RunnerOptions runner;
        runner.root = kRoot.string();
        runner.build = build.string();
        runner.jobs = 2;
        runner.label = "char energy " + key;
        runner.use_cache = false;
        runner.init = made->init;
        std::vector<std::string> cells;
        for (const std::string& kind : kinds) cells.push_back(kind + "_ASAP7_75t_R");
        std::cout << fmt::format("  characterising {} cells at {} in {}\n", cells.size(), corner, build.string());
        made->outcome = characterise(*made->setting, made->corner, cells, made->grid, "energytest", runner);
        std::cout << fmt::format("  {} points, {} failed, {} retried\n", made->outcome.points, made->outcome.failures.size(),
                                 made->outcome.retried);
        for (const std::string& failure : made->outcome.failures) std::cout << "  failure: " << failure << "\n";
        for (const CellData& cell : made->outcome.data.cells)
            for (const std::string& miss : cell.misses) std::cout << "  miss: " << miss << "\n";
        runs[key] = std::move(made);
    } catch (...) {
        failures[key] = std::current_exception();
        throw;
    }
    return *runs.at(key);
}

const Arc& characterised_arc(const CellsRun& run, const SideArc& wanted) {
    for (const CellData& cell : run.outcome.data.cells) {
        if (cell.name != wanted.cell()) continue;
        for (const Arc& arc : cell.arcs)
            if (arc.input == wanted.input && arc.side == wanted.side) return arc;
        throw std::runtime_error(fmt::format("{} has no arc from {} when {}", wanted.cell(), wanted.input, when_text(wanted.side)));
    }
    throw std::runtime_error(wanted.cell() + " is not in the run");
}

// Deck head of the hand runs: models, the converted netlist, the supply, a
// source of its own on every side pin, and the cell between in and out
std::string hand_netlist(const CellsRun& run, const SideArc& arc, const std::string& title, const std::string& netlist,
                         const std::string& body) {
    const kit::Cell cell = asap7().cell(arc.cell());
    const double vdd = run.corner.header.voltage;
    std::string sources, line = "xcell";
    size_t sides = 0;
    for (const std::string& port : cell.ports) {
        if (port == "VSS") {
            line += " 0";
        } else if (port == "VDD") {
            line += " vdd";
        } else if (port == arc.input) {
            line += " in";
        } else if (port == "Y") {
            line += " out";
        } else if (auto side = arc.side.find(port); side != arc.side.end()) {
            line += " side_" + port;
            sources += fmt::format("vside_{0} side_{0} 0 {1}\n", port, deck::number(side->second ? vdd : 0.0));
            ++sides;
        } else {
            throw std::runtime_error(fmt::format("{} port {} has no node in the hand deck", arc.cell(), port));
        }
    }
    if (sides != arc.side.size()) throw std::runtime_error(fmt::format("{} lacks a side pin of the hand arc", arc.cell()));
    line += " " + arc.cell();
    return fmt::format("* {}\n.include \"{}\"\n.include \"{}\"\n.temp {}\nvdd vdd 0 {}\n{}{}\n{}\n", title, run.corner.model_file,
                       netlist, deck::number(run.corner.header.temperature), deck::number(vdd), sources, line, body);
}

// Runs the hand decks in their own build folder and returns the measures by deck and point
std::vector<std::vector<std::map<std::string, double>>> run_hand(const CellsRun& run, const std::vector<spice::Deck>& decks,
                                                                 const std::string& name) {
    const fs::path build = scratch("hand_" + name);
    spice::RunnerOptions options;
    options.root = kRoot.string();
    options.build = build.string();
    options.jobs = 2;
    options.label = "hand " + name;
    options.use_cache = false;
    options.init = run.init;
    for (const spice::Deck& deck : decks) std::cout << "  hand deck " << deck.name << ":\n" << deck.netlist;
    const std::vector<std::vector<spice::Result>> results = spice::run(decks, options);
    std::vector<std::vector<std::map<std::string, double>>> measures;
    for (const std::vector<spice::Result>& deck : results) {
        measures.emplace_back();
        for (const spice::Result& result : deck) {
            if (!result.ok) throw std::runtime_error("hand deck point failed: " + result.failure);
            measures.back().push_back(result.measures);
        }
    }
    return measures;
}

// Deck that holds the input at each rail for the supply current at rest
spice::Deck rest_deck(const CellsRun& run, const SideArc& arc, const std::string& name, const std::string& title,
                      const std::string& netlist) {
    const double vdd = run.corner.header.voltage;
    spice::Deck deck;
    deck.name = name + "_rest";
    deck.netlist = hand_netlist(run, arc, title + ", at rest", netlist, ".param level=0\nvin in 0 dc {level}");
    for (bool high : {false, true}) {
        spice::Point point;
        point.tag = high ? "input_high" : "input_low";
        point.params = {{"level", high ? vdd : 0.0}};
        point.analysis = "op";
        point.measures = {"let idrawn = -vdd#branch", "print idrawn"};
        point.expected = {"idrawn"};
        deck.points.push_back(point);
    }
    return deck;
}

// Leakage power at rest, the mean of the two input levels of the rest deck
double rest_leakage(const std::vector<std::map<std::string, double>>& rest, double vdd) {
    return 0.5 * vdd * (rest.at(0).at("idrawn") + rest.at(1).at("idrawn"));
}

// Internal energy of both output edges from decks written here
struct HandEnergy {
    double rise = 0, fall = 0;              // J
    double side_rise = 0, side_fall = 0;    // J, drawn through the sources of the high side pins
    double load_energy = 0;                 // J, C V^2
    double rise_output = 0, fall_output = 0;   // V, at the stop time
};

HandEnergy hand_energy(const CellsRun& run, const SideArc& arc, double slew, double load) {
    const kit::LibertyHeader& h = run.corner.header;
    const double vdd = h.voltage;
    const std::string name = fmt::format("{}_{}_{}", arc.kind, run.corner.name, arc.input);
    const std::string netlist = asap7().convert_netlist(asap7().cell(arc.cell()), scratch("netlist_" + name).string());
    const std::string title = fmt::format("{} at {}", arc_text(arc), run.corner.name);

    std::vector<spice::Deck> decks = {rest_deck(run, arc, name, title, netlist)};

    // Ramp the input each way, the slew spread over the thresholds of its own edge and derated
    std::vector<std::string> high_sides;
    for (const auto& [pin, level] : arc.side)
        if (level) high_sides.push_back(pin);
    std::map<bool, double> stops;
    for (bool output_rise : {true, false}) {
        const bool input_rise = output_rise != arc.inverting;
        const double lower = input_rise ? h.slew_lower_rise : h.slew_lower_fall;
        const double upper = input_rise ? h.slew_upper_rise : h.slew_upper_fall;
        const double ramp = slew * h.slew_derate / ((upper - lower) / 100);
        const double start = 10e-12;
        stops[output_rise] = deck::printed(start + ramp + 400e-12);
        const double from = input_rise ? 0.0 : vdd, to = input_rise ? vdd : 0.0;

        spice::Deck deck;
        deck.name = fmt::format("{}_{}", name, output_rise ? "rise" : "fall");
        deck.netlist = hand_netlist(run, arc, fmt::format("{}, output {} into a lumped load", title, output_rise ? "rise" : "fall"), netlist,
                                    fmt::format("vin in 0 pwl(0 {0} {1} {0} {2} {3})\ncload out 0 {4}", deck::number(from),
                                                deck::number(start), deck::number(start + ramp), deck::number(to),
                                                deck::number(load)));
        spice::Point point;
        point.tag = "edge";
        point.analysis = fmt::format("tran 0.1p {} 0 0.5p", deck::number(stops[output_rise]));
        point.stop_time = stops[output_rise];
        point.measures = {fmt::format("meas tran qdrawn integ i(vdd) from=0 to={}", deck::number(stops[output_rise]))};
        point.expected = {"qdrawn"};
        for (size_t k = 0; k < high_sides.size(); ++k) {
            point.measures.push_back(
                fmt::format("meas tran qside{} integ i(vside_{}) from=0 to={}", k, high_sides[k], deck::number(stops[output_rise])));
            point.expected.push_back(fmt::format("qside{}", k));
        }
        point.measures.push_back("let vfinal = v(out)[length(time) - 1]");
        point.measures.push_back("print vfinal");
        point.expected.push_back("vfinal");
        deck.points.push_back(point);
        std::cout << fmt::format("  hand {}: input {} over a ramp of {:g} ps, load {:g} fF, stop {:g} ps\n", output_rise ? "rise" : "fall",
                                 input_rise ? "rises" : "falls", ramp * 1e12, load * 1e15, stops[output_rise] * 1e12);
        decks.push_back(deck);
    }
    const auto measures = run_hand(run, decks, name);

    // Take off the leakage at rest over each run and C V^2 from the rise
    HandEnergy hand;
    const double leakage = rest_leakage(measures.at(0), vdd);
    hand.load_energy = load * vdd * vdd;
    for (bool output_rise : {true, false}) {
        const std::map<std::string, double>& edge = measures.at(output_rise ? 1 : 2).at(0);
        const double drawn = -vdd * edge.at("qdrawn");
        double side = 0;
        for (size_t k = 0; k < high_sides.size(); ++k) side += -vdd * edge.at(fmt::format("qside{}", k));
        const double internal = drawn - leakage * stops[output_rise] - (output_rise ? hand.load_energy : 0.0);
        (output_rise ? hand.rise : hand.fall) = internal;
        (output_rise ? hand.side_rise : hand.side_fall) = side;
        (output_rise ? hand.rise_output : hand.fall_output) = edge.at("vfinal");
        std::cout << fmt::format("  hand {}: supply {:.5f} fJ, leakage {:.2e} fJ, C V^2 {:.5f} fJ, internal {:.5f} fJ; high side pins "
                                 "{:.5f} fJ; output ends at {:.4f} V\n",
                                 output_rise ? "rise" : "fall", drawn * 1e15, leakage * stops[output_rise] * 1e15,
                                 output_rise ? hand.load_energy * 1e15 : 0.0, internal * 1e15, side * 1e15, edge.at("vfinal"));
    }
    return hand;
}

// Holds the rise and fall entries of one arc at grid point (i, j) to the hand
// runs, and returns the hand figures for the callers' own checks
struct Compared {
    double rise_entry = 0, fall_entry = 0, fall_bound = 0;
    HandEnergy hand;
};

Compared compare_energy(const CellsRun& run, const SideArc& wanted, size_t i, size_t j) {
    const Arc& arc = characterised_arc(run, wanted);
    EXPECT_EQ(arc.inverting, wanted.inverting) << wanted.cell() << " from " << wanted.input;
    const double vdd = run.corner.header.voltage;
    const double slew = run.grid.slews.at(i), load = run.grid.loads.at(j);

    Compared compared;
    compared.rise_entry = arc.rise.energy.values.at(i).at(j);
    compared.fall_entry = arc.fall.energy.values.at(i).at(j);
    compared.hand = hand_energy(run, wanted, slew, load);
    const HandEnergy& hand = compared.hand;

    // Hold the fall entry to 3 % of the larger edge, since the fall energy is a small difference of large charges
    compared.fall_bound = 0.03 * std::max(std::fabs(hand.rise), std::fabs(hand.fall));
    std::cout << fmt::format("  {} at {}, {:g} ps, {:g} fF: table rise {:.4f} / fall {:.4f} fJ, second run {:.4f} / "
                             "{:.4f} fJ, rise {:+.2f} %, fall off by {:.4f} fJ against a bound of {:.4f} fJ\n",
                             arc_text(wanted), run.corner.name, slew * 1e12, load * 1e15,
                             compared.rise_entry * 1e15, compared.fall_entry * 1e15, hand.rise * 1e15, hand.fall * 1e15,
                             100 * (compared.rise_entry - hand.rise) / hand.rise, (compared.fall_entry - hand.fall) * 1e15,
                             compared.fall_bound * 1e15);
    std::cout << fmt::format("  with the high side pins on vdd the run would give rise {:.4f} / fall {:.4f} fJ\n",
                             (hand.rise + hand.side_rise) * 1e15, (hand.fall + hand.side_fall) * 1e15);

    EXPECT_NEAR(hand.rise_output, vdd, 0.01 * vdd);
    EXPECT_NEAR(hand.fall_output, 0, 0.01 * vdd);
    EXPECT_GT(hand.rise, 0);
    EXPECT_LT(relative(compared.rise_entry, hand.rise), 0.03);
    EXPECT_LT(std::fabs(compared.fall_entry - hand.fall), compared.fall_bound);
    EXPECT_GT(relative(compared.rise_entry, hand.rise + hand.load_energy), 0.03) << "C V^2 left in";
    EXPECT_GT(relative(compared.rise_entry, hand.fall), 0.03) << "the rise entry matches the hand fall";
    EXPECT_GT(std::fabs(compared.fall_entry - hand.rise), compared.fall_bound) << "the fall entry matches the hand rise";
    return compared;
}

}  // namespace

// The arc deck gives every side pin a source of its own, at its level, and
// leaves vdd on the supply pin alone
TEST(CharSideEnergy, ArcDeckPutsEverySidePinOnASource) {
    const fs::path build = scratch("deck_text");
    const deck::Setting setting{asap7(), kRoot.string(), build.string(), (kRoot / "templates").string()};
    const kit::Corner corner = asap7().corner("tt");
    auto deck_of = [&](const std::string& name, const ArcSense& sense) {
        const kit::Cell cell = asap7().cell(name);
        const std::string netlist = asap7().convert_netlist(cell, build.string());
        const deck::CellUse use = arc_use(cell, netlist, "Y", sense);
        return arc_deck(setting, corner, use, true, {{40e-12, 5.76e-15}}, 2e3, "p").netlist;
    };
    auto lines_of = [](const std::string& text) {
        std::vector<std::string> lines;
        std::istringstream stream(text);
        for (std::string line; std::getline(stream, line);) lines.push_back(line);
        return lines;
    };
    auto has = [](const std::vector<std::string>& lines, const std::string& wanted) {
        return std::find(lines.begin(), lines.end(), wanted) != lines.end();
    };

    // Check one pin high and two low, in the port order B2 B1 A2 A1
    const std::vector<std::string> aoi = lines_of(deck_of("AOI22x1_ASAP7_75t_R", {"B1", {{"A1", false}, {"A2", false}, {"B2", true}}, true}));
    for (const std::string& line : aoi)
        if (line.rfind("vside", 0) == 0 || line.rfind("xcell", 0) == 0) std::cout << "  AOI22x1: " << line << "\n";
    EXPECT_TRUE(has(aoi, "vside_B2 side_B2 0 0.7"));
    EXPECT_TRUE(has(aoi, "vside_A1 side_A1 0 0"));
    EXPECT_TRUE(has(aoi, "vside_A2 side_A2 0 0"));
    EXPECT_TRUE(has(aoi, "xcell 0 vdd side_B2 in side_A2 side_A1 out AOI22x1_ASAP7_75t_R"));

    // Check a cell with no side pin: no side source, and the same instance as before
    const std::vector<std::string> buffer = lines_of(deck_of("BUFx4_ASAP7_75t_R", {"A", {}, false}));
    for (const std::string& line : buffer) EXPECT_NE(line.rfind("vside", 0), 0u) << line;
    EXPECT_TRUE(has(buffer, "xcell 0 vdd in out BUFx4_ASAP7_75t_R"));
}

// NAND2x1 at ff from B with A high, at 40 ps and 5.76 fF: the grid's first
// slew and second load, so that a swapped table reads 160 ps and 2.88 fF
TEST(CharSideEnergy, Nand2FromBWithAHighMatchesSupplyCharge) {
    const SideArc wanted{"NAND2x1", "B", {{"A", true}}, true};
    const CellsRun& run = cells_run("ff", {wanted.kind});
    const size_t i = 0, j = 1;
    ASSERT_NEAR(run.grid.slews.at(i), 40e-12, 1e-18);
    ASSERT_NEAR(run.grid.loads.at(j), 5.76e-15, 1e-21);
    const Compared compared = compare_energy(run, wanted, i, j);
    const HandEnergy& hand = compared.hand;

    // Hold the entries apart from the old bookkeeping and from the swapped axes
    const Arc& arc = characterised_arc(run, wanted);
    const double swapped_rise = arc.rise.energy.values.at(j).at(i), swapped_fall = arc.fall.energy.values.at(j).at(i);
    std::cout << fmt::format("  entry at the swapped indices: rise {:.4f} / fall {:.4f} fJ\n", swapped_rise * 1e15, swapped_fall * 1e15);
    EXPECT_GT(relative(compared.rise_entry, hand.rise + hand.side_rise), 0.03) << "side pin charge booked to the supply";
    EXPECT_GT(std::fabs(compared.fall_entry - (hand.fall + hand.side_fall)), compared.fall_bound)
        << "side pin charge booked to the supply";
    EXPECT_GT(relative(swapped_rise, hand.rise), 0.03) << "the grid cannot tell its axes apart";
    EXPECT_GT(std::fabs(swapped_fall - hand.fall), compared.fall_bound) << "the grid cannot tell its axes apart";
}

// One arc with a side pin high per kind at tt, and the arcs of INVx2 and BUFx4
// for the kinds of one input (INVx1 has its own hand check)
class CharSideEnergyKinds : public ::testing::TestWithParam<SideArc> {};

TEST_P(CharSideEnergyKinds, EntriesMatchSupplyCharge) {
    const CellsRun& run = cells_run("tt", {"NAND2x1", "AOI22x1", "XOR2x1", "MAJx2", "INVx2", "BUFx4"});
    const Compared compared = compare_energy(run, GetParam(), 0, 1);
    std::cout << fmt::format("  {}: rise {:+.2f} %, fall {:+.2f} % of the larger edge\n", GetParam().kind,
                             100 * (compared.rise_entry - compared.hand.rise) / compared.hand.rise,
                             100 * (compared.fall_entry - compared.hand.fall) /
                                 std::max(std::fabs(compared.hand.rise), std::fabs(compared.hand.fall)));
}

INSTANTIATE_TEST_SUITE_P(Tt, CharSideEnergyKinds,
                         ::testing::Values(SideArc{"NAND2x1", "B", {{"A", true}}, true},
                                           SideArc{"AOI22x1", "B1", {{"A1", false}, {"A2", false}, {"B2", true}}, true},
                                           SideArc{"XOR2x1", "A", {{"B", true}}, true},
                                           SideArc{"MAJx2", "A", {{"B", true}, {"C", false}}, false},
                                           SideArc{"INVx2", "A", {}, true}, SideArc{"BUFx4", "A", {}, false}),
                         [](const ::testing::TestParamInfo<SideArc>& info) { return info.param.kind; });

namespace {

// One rise_power entry of a library written on the Liberty grid, with the
// window and the step of its reference run
struct LargeLoadRow {
    std::string kind;
    bool inverting = false;
    double slew = 0, load = 0;   // s, F
    double window = 0;           // s after the ramp
    double step = 0;             // s, largest step of the first reference run
};

void PrintTo(const LargeLoadRow& row, std::ostream* out) {
    *out << fmt::format("{} at {:g} ps and {:g} fF", row.kind, row.slew * 1e12, row.load * 1e15);
}

// Numbers of an index list of a named table inside a group, such as index_1 ("5, 10")
std::vector<double> axis_of(const std::string& group, const std::string& table, const std::string& axis) {
    const size_t start = group.find(table + " (");
    const size_t open = group.find(axis + " (\"", start), close = group.find("\");", open);
    if (start == std::string::npos || open == std::string::npos || close == std::string::npos)
        throw std::runtime_error(table + " lacks " + axis);
    std::vector<double> numbers;
    std::stringstream list(group.substr(open + axis.size() + 3, close - open - axis.size() - 3));
    for (std::string token; std::getline(list, token, ',');) numbers.push_back(std::stod(token));
    return numbers;
}

// Entry of the first named table of a cell in written Liberty text, at the
// given index values
double liberty_entry(const std::string& text, const std::string& cell, const std::string& table, double index_1, double index_2) {
    const std::string group = imtide::testing::cell_group(text, cell);
    if (group.empty()) throw std::runtime_error(cell + " is not in the written Liberty");
    const std::vector<double> first = axis_of(group, table, "index_1"), second = axis_of(group, table, "index_2");
    const std::vector<double> values = imtide::testing::values_of(group, table);
    if (values.size() != first.size() * second.size()) throw std::runtime_error(cell + " " + table + " has the wrong number of values");
    auto position = [&](const std::vector<double>& axis, double value, const std::string& name) {
        for (size_t k = 0; k < axis.size(); ++k)
            if (std::fabs(axis[k] - value) < 1e-9 * std::max(1.0, value)) return k;
        throw std::runtime_error(fmt::format("{} {} has no {} of {:g}", cell, table, name, value));
    };
    return values.at(position(first, index_1, "index_1") * second.size() + position(second, index_2, "index_2"));
}

// Rise energy of an arc from a deck written here, with the supply's charge
// integrated over the run's time points at one largest step
struct ReferenceRise {
    double energy = 0;         // J
    double load_charge = 0;    // C, taken by the load over the run
    double final_output = 0;   // V
    double stop = 0;           // s
};

std::vector<ReferenceRise> reference_rise(const CellsRun& run, const SideArc& arc, double slew, double load, double window,
                                          const std::vector<double>& steps) {
    const kit::LibertyHeader& h = run.corner.header;
    const double vdd = h.voltage;
    const std::string name = fmt::format("{}_{}_reference_{:g}ps_{:g}fF", arc.kind, run.corner.name, slew * 1e12, load * 1e15);
    const std::string netlist = asap7().convert_netlist(asap7().cell(arc.cell()), scratch("netlist_" + name).string());
    const std::string title = fmt::format("{} at {}", arc_text(arc), run.corner.name);
    const bool input_rise = !arc.inverting;

    std::vector<spice::Deck> decks = {rest_deck(run, arc, name, title, netlist)};

    // Ramp the input over the slew thresholds of its own edge, derated as the library says
    const double lower = input_rise ? h.slew_lower_rise : h.slew_lower_fall;
    const double upper = input_rise ? h.slew_upper_rise : h.slew_upper_fall;
    const double ramp = slew * h.slew_derate / ((upper - lower) / 100);
    const double start = 10e-12;
    const double stop = deck::printed(start + ramp + window);
    const double from = input_rise ? 0.0 : vdd, to = input_rise ? vdd : 0.0;
    for (double step : steps) {
        spice::Deck deck;
        deck.name = fmt::format("{}_{:g}fs", name, step * 1e15);
        deck.netlist = hand_netlist(run, arc, title + ", output rise into a lumped load", netlist,
                                    fmt::format("vin in 0 pwl(0 {0} {1} {0} {2} {3})\ncload out 0 {4}", deck::number(from),
                                                deck::number(start), deck::number(start + ramp), deck::number(to),
                                                deck::number(load)));
        spice::Point point;
        point.tag = "rise";
        point.analysis = fmt::format("tran {0} {1} 0 {0}", deck::number(step), deck::number(stop));
        point.stop_time = stop;
        point.measures = {fmt::format("meas tran qdrawn integ i(vdd) from=0 to={}", deck::number(stop)),
                          "let vfirst = v(out)[0]", "print vfirst", "let vfinal = v(out)[length(time) - 1]", "print vfinal"};
        point.expected = {"qdrawn", "vfirst", "vfinal"};
        deck.points.push_back(point);
        std::cout << fmt::format("  reference: input {} over a ramp of {:g} ps, load {:g} fF, stop {:g} ps, largest step {:g} fs\n",
                                 input_rise ? "rises" : "falls", ramp * 1e12, load * 1e15, stop * 1e12, step * 1e15);
        decks.push_back(deck);
    }
    const auto measures = run_hand(run, decks, name);

    // Take off the leakage at rest and the energy that the load's charge took from the supply
    const double leakage = rest_leakage(measures.at(0), vdd);
    std::vector<ReferenceRise> found;
    for (size_t k = 0; k < steps.size(); ++k) {
        const std::map<std::string, double>& edge = measures.at(k + 1).at(0);
        ReferenceRise rise;
        rise.stop = stop;
        rise.final_output = edge.at("vfinal");
        rise.load_charge = load * (edge.at("vfinal") - edge.at("vfirst"));
        rise.energy = -vdd * edge.at("qdrawn") - leakage * stop - vdd * rise.load_charge;
        std::cout << fmt::format("  reference at {:g} fs: supply {:.5f} fJ, leakage {:.2e} fJ, load {:.5f} fJ, internal {:.5f} fJ; "
                                 "output ends at {:.7f} V\n",
                                 steps[k] * 1e15, -vdd * edge.at("qdrawn") * 1e15, leakage * stop * 1e15, vdd * rise.load_charge * 1e15,
                                 rise.energy * 1e15, rise.final_output);
        found.push_back(rise);
    }
    return found;
}

}  // namespace

// Large-load rise_power entries of the library that make run writes (BUFx4
// and INVx1 at tt on the Liberty grid), read from the written Liberty and held
// to 3 % of a reference run whose energy moves by less than 0.3 % when its
// largest step is halved. At these loads the internal energy is under 2 % of
// the supply's, so the entry is a small difference of large charges.
class CharLargeLoadEnergy : public ::testing::TestWithParam<LargeLoadRow> {};

TEST_P(CharLargeLoadEnergy, RiseEntryMatchesAConvergedRun) {
    const LargeLoadRow& row = GetParam();
    const CellsRun& run = cells_run("tt", {"BUFx4", "INVx1"}, kLibraryGrid);
    for (const CellData& cell : run.outcome.data.cells) ASSERT_TRUE(cell.misses.empty()) << cell.name << " has misses";
    const std::string text = format::write_liberty(run.outcome.data, "imtide_test");
    ASSERT_NE(text.find("capacitive_load_unit (1, ff);"), std::string::npos);
    ASSERT_NE(text.find("voltage_unit : \"1V\";"), std::string::npos);

    // Entries in fJ, from a library in fF and V
    const std::string cell = row.kind + "_ASAP7_75t_R";
    const double rise_entry = 1e-15 * liberty_entry(text, cell, "rise_power", row.slew * 1e12, row.load * 1e15);
    const double fall_entry = 1e-15 * liberty_entry(text, cell, "fall_power", row.slew * 1e12, row.load * 1e15);
    const double vdd = run.corner.header.voltage;

    const SideArc arc{row.kind, "A", {}, row.inverting};
    const std::vector<ReferenceRise> reference = reference_rise(run, arc, row.slew, row.load, row.window, {row.step, row.step / 2});
    const ReferenceRise& converged = reference.at(1);
    const double moved = relative(reference.at(0).energy, converged.energy);
    std::cout << fmt::format("  {}: Liberty rise {:.4f} fJ, fall {:.4f} fJ; reference {:.4f} fJ, {:.3f} % from the run at twice "
                             "the step; rise entry {:+.2f} %, {:.2f} of the 3 % bound\n",
                             cell, rise_entry * 1e15, fall_entry * 1e15, converged.energy * 1e15, 100 * moved,
                             100 * (rise_entry - converged.energy) / converged.energy,
                             relative(rise_entry, converged.energy) / 0.03);

    // The reference must be settled and converged before it judges the entry
    EXPECT_NEAR(converged.final_output, vdd, 1e-4 * vdd) << "the load has not settled in the reference window";
    EXPECT_LT(moved, 0.003) << "the reference moves when its step is halved";
    EXPECT_GT(converged.energy, 0);
    EXPECT_LT(relative(rise_entry, converged.energy), 0.03);
    EXPECT_GT(relative(rise_entry, converged.energy + vdd * converged.load_charge), 0.03) << "C V^2 left in";
    EXPECT_GT(relative(fall_entry, converged.energy), 0.03) << "the fall entry matches the rise";
}

INSTANTIATE_TEST_SUITE_P(Tt, CharLargeLoadEnergy,
                         ::testing::Values(LargeLoadRow{"BUFx4", false, 80e-12, 92.16e-15, 2e-9, 0.2e-12},
                                           LargeLoadRow{"INVx1", true, 40e-12, 92.16e-15, 8e-9, 0.2e-12}),
                         [](const ::testing::TestParamInfo<LargeLoadRow>& info) { return info.param.kind; });
