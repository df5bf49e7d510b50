// Characteriser and Liberty writer tests
#include <algorithm>
#include <cctype>
#include <cmath>
#include <exception>
#include <filesystem>
#include <functional>
#include <iostream>
#include <memory>
#include <optional>
#include <stdexcept>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <unistd.h>

#include "char/characterise.h"
#include "char/library.h"
#include "common/error.h"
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
const fs::path kCases = kRoot / "tests" / "cases" / "liberty";

const imtide::testing::ScratchArea kScratch("imtide_test_char", "characterisation test runs");

fs::path scratch(const std::string& name) { return kScratch.fresh(name); }

std::string case_path(const std::string& name) { return (kCases / name).string(); }

// Table of f = 1 + 2x + 3y + 5xy with x in ps and y in fF, and 7 added at
// node (20 ps, 2 fF) so that no bilinear form fits every node
Table bumped_table() {
    Table table;
    table.index_1 = {10e-12, 20e-12, 40e-12};
    table.index_2 = {1e-15, 2e-15, 4e-15};
    for (double x : {10.0, 20.0, 40.0}) {
        std::vector<double> row;
        for (double y : {1.0, 2.0, 4.0}) row.push_back(1 + 2 * x + 3 * y + 5 * x * y);
        table.values.push_back(row);
    }
    table.values[1][1] += 7;
    return table;
}

std::map<State, bool> truth_of(const std::vector<std::string>& inputs, const std::function<bool(const State&)>& rule) {
    std::map<State, bool> truth;
    for (unsigned code = 0; code < (1u << inputs.size()); ++code) {
        State state;
        for (size_t bit = 0; bit < inputs.size(); ++bit) state[inputs[bit]] = code >> bit & 1u;
        truth[state] = rule(state);
    }
    return truth;
}

// Evaluator of Liberty function text with !, &, | and parentheses
class Evaluator {
public:
    Evaluator(const std::string& text, const State& levels) : text_(text), levels_(levels) {}

    bool value() {
        const bool result = any();
        skip();
        if (at_ != text_.size()) fail("unexpected text");
        return result;
    }

private:
    [[noreturn]] void fail(const std::string& what) const {
        throw std::invalid_argument(fmt::format("{} at column {} of '{}'", what, at_, text_));
    }

    void skip() {
        while (at_ < text_.size() && text_[at_] == ' ') ++at_;
    }

    bool take(char symbol) {
        skip();
        if (at_ < text_.size() && text_[at_] == symbol) {
            ++at_;
            return true;
        }
        return false;
    }

    bool any() {
        bool result = all();
        while (take('|')) result = all() || result;
        return result;
    }

    bool all() {
        bool result = single();
        while (take('&')) result = single() && result;
        return result;
    }

    bool single() {
        if (take('!')) return !single();
        if (take('(')) {
            const bool result = any();
            if (!take(')')) fail("missing ')'");
            return result;
        }
        skip();
        const size_t start = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
        if (at_ == start) fail("missing pin name");
        auto found = levels_.find(text_.substr(start, at_ - start));
        if (found == levels_.end()) fail("unknown pin");
        return found->second;
    }

    std::string text_;
    State levels_;
    size_t at_ = 0;
};

bool evaluate(const std::string& text, const State& levels) { return Evaluator(text, levels).value(); }

// Function text of a truth table, printed and evaluated back on every row
std::string expect_function_holds(const std::string& name, const std::vector<std::string>& inputs,
                                  const std::function<bool(const State&)>& rule) {
    const std::map<State, bool> truth = truth_of(inputs, rule);
    const std::string text = function_text(inputs, truth);
    std::cout << "  " << name << ": " << text << "\n";
    for (const auto& [state, level] : truth) EXPECT_EQ(evaluate(text, state), level) << name << " at " << when_text(state);
    return text;
}

kit::Kit& asap7() {
    static kit::Kit kit = kit::Kit::open("asap7");
    return kit;
}

std::vector<std::string> pins_of(const kit::Cell& cell, const std::string& direction) {
    std::vector<std::string> pins;
    for (const kit::Pin& pin : cell.pins)
        if (pin.direction == direction && pin.use == "SIGNAL") pins.push_back(pin.name);
    std::sort(pins.begin(), pins.end());
    return pins;
}

// Hand-made tables on the small corner's 2 x 2 grid
const std::vector<double> kSlews = {10e-12, 40e-12};
const std::vector<double> kLoads = {1e-15, 4e-15};

Table table_of(const std::vector<std::vector<double>>& rows, double scale) {
    Table table;
    table.index_1 = kSlews;
    table.index_2 = kLoads;
    for (const auto& row : rows) {
        table.values.emplace_back();
        for (double value : row) table.values.back().push_back(value * scale);
    }
    return table;
}

EdgeTables edge_of(const std::vector<std::vector<double>>& delay_ps, const std::vector<std::vector<double>>& slew_ps,
                   const std::vector<std::vector<double>>& energy_fj) {
    EdgeTables edge;
    edge.delay = table_of(delay_ps, 1e-12);
    edge.slew = table_of(slew_ps, 1e-12);
    edge.energy = table_of(energy_fj, 1e-15);
    return edge;
}

Arc arc_of(const std::string& input, const State& side, bool inverting, const EdgeTables& rise, const EdgeTables& fall) {
    Arc arc;
    arc.input = input;
    arc.side = side;
    arc.inverting = inverting;
    arc.rise = rise;
    arc.fall = fall;
    return arc;
}

kit::LibertyHeader small_header() {
    kit::LibertyHeader header;
    header.source = "hand-made header";
    header.library = "hand_made";
    header.voltage = 0.7;
    header.temperature = 25;
    header.process = 1;
    header.time_unit = "1ps";
    header.capacitance_unit = "1ff";
    header.voltage_unit = "1V";
    header.current_unit = "1mA";
    header.resistance_unit = "1kohm";
    header.leakage_power_unit = "1pW";
    header.input_threshold_rise = header.input_threshold_fall = 50;
    header.output_threshold_rise = header.output_threshold_fall = 50;
    header.slew_lower_rise = header.slew_lower_fall = 10;
    header.slew_upper_rise = header.slew_upper_fall = 90;
    header.slew_derate = 1;
    header.operating_conditions = "PVT_0P7V_25C";
    return header;
}

// One inverter, one XOR with two side states per input, and a buffer with a miss
CornerData small_corner() {
    CornerData data;
    data.run = "unit";
    data.corner = "tt";
    data.header = small_header();
    data.slews = kSlews;
    data.loads = kLoads;

    CellData inverter;
    inverter.name = "INVx1_ASAP7_75t_R";
    inverter.kind = "INVx1";
    inverter.flavour = "R";
    inverter.output = "Y";
    inverter.function = "!A";
    inverter.inputs = {"A"};
    inverter.area = 0.04374;
    inverter.capacitance["A"] = {0.6e-15, 0.62e-15};
    Arc arc = arc_of("A", {}, true, edge_of({{12.5, 20}, {16, 25}}, {{8, 20}, {11, 23}}, {{0.25, 0.3}, {0.35, 0.4}}),
                     edge_of({{10, 17}, {13, 21}}, {{6, 15}, {9, 18}}, {{0.1, 0.12}, {0.14, 0.16}}));
    arc.rise.delay_checks.push_back({25e-12, 2.5e-15, 19.1e-12, 18.4e-12});
    arc.rise.slew_checks.push_back({25e-12, 2.5e-15, 15.2e-12, 15.5e-12});
    inverter.arcs.push_back(arc);
    // Current out of the output node: the pull-up sources it below VDD
    DcTable dc;
    dc.input = "A";
    dc.stage = Stage::single;
    dc.from = "A";
    dc.to = "Y";
    dc.inverting = true;
    dc.input_voltage = {0, 0.35, 0.7};
    dc.output_voltage = {0, 0.35, 0.7};
    dc.current = {{6e-5, 4.2e-5, 0}, {1e-5, 0, -1e-5}, {0, -4.5e-5, -7e-5}};
    dc.miller_rise = 0.11e-15;
    dc.miller_fall = 0.13e-15;
    inverter.dc.push_back(dc);
    inverter.leakage = {{{{"A", false}}, 3e-11}, {{{"A", true}}, 5e-11}};
    data.cells.push_back(inverter);

    CellData xor2;
    xor2.name = "XOR2x1_ASAP7_75t_R";
    xor2.kind = "XOR2x1";
    xor2.flavour = "R";
    xor2.output = "Y";
    xor2.function = "(A & !B) | (!A & B)";
    xor2.inputs = {"A", "B"};
    xor2.area = 0.1458;
    xor2.capacitance["A"] = {0.9e-15, 0.95e-15};
    xor2.capacitance["B"] = {1.1e-15, 1.05e-15};
    xor2.arcs.push_back(arc_of("A", {{"B", false}}, false,
                               edge_of({{15, 30}, {22, 41}}, {{5, 9}, {7, 11}}, {{0.5, 0.6}, {0.7, 0.8}}),
                               edge_of({{14, 26}, {19, 33}}, {{4, 8}, {6, 10}}, {{0.2, 0.3}, {0.4, 0.5}})));
    xor2.arcs.push_back(arc_of("A", {{"B", true}}, true,
                               edge_of({{18, 27}, {20, 44}}, {{6, 8}, {6.5, 12}}, {{0.55, 0.58}, {0.66, 0.9}}),
                               edge_of({{13, 29}, {21, 31}}, {{3, 9.5}, {7, 9}}, {{0.25, 0.28}, {0.45, 0.42}})));
    xor2.arcs.push_back(arc_of("B", {{"A", false}}, false,
                               edge_of({{16, 31}, {23, 42}}, {{5, 9}, {7, 11}}, {{0.5, 0.6}, {0.7, 0.8}}),
                               edge_of({{15, 27}, {20, 34}}, {{4, 8}, {6, 10}}, {{0.2, 0.3}, {0.4, 0.5}})));
    xor2.arcs.push_back(arc_of("B", {{"A", true}}, true,
                               edge_of({{17, 28}, {21, 45}}, {{6, 8}, {6.5, 12}}, {{0.55, 0.58}, {0.66, 0.9}}),
                               edge_of({{14, 30}, {22, 32}}, {{3, 9.5}, {7, 9}}, {{0.25, 0.28}, {0.45, 0.42}})));
    // Arc A when !B passes the NOR into the internal node, arc A when B is one block
    DcTable first = dc, last = dc, single = dc;
    first.side = last.side = {{"B", false}};
    first.stage = Stage::first;
    first.to = last.from = "n_m0_d";
    first.current = {{5e-5, 3e-5, 0}, {0.5e-5, 0, -0.5e-5}, {0, -3.5e-5, -6e-5}};
    first.node_swing_capacitance = 1.9e-15;
    first.node_rise = 1.2e-15;
    first.node_fall = 1.3e-15;
    last.stage = Stage::last;
    last.current = {{8e-5, 5e-5, 0}, {2e-5, 0, -2e-5}, {0, -5.5e-5, -9e-5}};
    last.miller_rise = 0.31e-15;
    single.side = {{"B", true}};
    single.current = {{4e-5, 2e-5, 0}, {1e-5, 0, -1e-5}, {0, -2.5e-5, -4e-5}};
    xor2.dc = {first, last, single};
    xor2.leakage = {{{{"A", false}, {"B", false}}, 6e-11},
                    {{{"A", true}, {"B", false}}, 7e-11},
                    {{{"A", false}, {"B", true}}, 8e-11},
                    {{{"A", true}, {"B", true}}, 9e-11}};
    data.cells.push_back(xor2);

    CellData buffer = inverter;
    buffer.name = "BUFx2_ASAP7_75t_R";
    buffer.kind = "BUFx2";
    buffer.function = "A";
    buffer.arcs[0].inverting = false;
    buffer.dc.clear();
    buffer.misses = {"unsettled point: BUFx2_ASAP7_75t_R from A rise"};
    data.cells.push_back(buffer);
    return data;
}

using imtide::testing::cell_group;
using imtide::testing::groups_of;
using imtide::testing::values_of;

std::vector<double> scaled(const std::vector<double>& values, double scale) {
    std::vector<double> result;
    for (double value : values) result.push_back(value / scale);
    return result;
}

std::vector<double> flat(const Table& table, double scale) {
    std::vector<double> values;
    for (const auto& row : table.values)
        for (double value : row) values.push_back(value / scale);
    return values;
}

void expect_near_all(const std::vector<double>& found, const std::vector<double>& wanted, const std::string& what) {
    ASSERT_EQ(found.size(), wanted.size()) << what;
    for (size_t k = 0; k < found.size(); ++k) EXPECT_NEAR(found[k], wanted[k], 1e-9 * std::fabs(wanted[k]) + 1e-12) << what << " " << k;
}

}  // namespace

// Bilinear interpolation

TEST(CharBilinear, OffGridInTheFirstInterval) {
    const Table table = bumped_table();

    // Weights u = 0.25, v = 0.75: f(12.5, 1.75) = 140.625, plus 7 u v = 1.3125 from the bumped node
    const double value = bilinear(table, 12.5e-12, 1.75e-15, "bumped delay");
    std::cout << fmt::format("  f(12.5 ps, 1.75 fF) = {:.6f}, by hand 141.9375\n", value);
    EXPECT_NEAR(value, 141.9375, 1e-9);
}

TEST(CharBilinear, OffGridInTheLastInterval) {
    const Table table = bumped_table();

    // Weights u = 0.5, v = 0.75: f(30, 3.5) = 596.5, plus 7 (1 - u)(1 - v) = 0.875 from the bumped node
    const double value = bilinear(table, 30e-12, 3.5e-15, "bumped delay");
    std::cout << fmt::format("  f(30 ps, 3.5 fF) = {:.6f}, by hand 597.375\n", value);
    EXPECT_NEAR(value, 597.375, 1e-9);
}

TEST(CharBilinear, GridPointsAndEnds) {
    const Table table = bumped_table();

    // Read back every node, the two ends among them
    for (size_t i = 0; i < 3; ++i)
        for (size_t j = 0; j < 3; ++j)
            EXPECT_NEAR(bilinear(table, table.index_1[i], table.index_2[j], "bumped delay"), table.values[i][j], 1e-9)
                << i << ", " << j;
    std::cout << "  f(10 ps, 1 fF) = " << bilinear(table, 10e-12, 1e-15, "bumped delay") << ", f(40 ps, 4 fF) = "
              << bilinear(table, 40e-12, 4e-15, "bumped delay") << "\n";
    EXPECT_NEAR(bilinear(table, 10e-12, 1e-15, "bumped delay"), 74, 1e-9);
    EXPECT_NEAR(bilinear(table, 40e-12, 4e-15, "bumped delay"), 1 + 80 + 12 + 800, 1e-9);
}

TEST(CharBilinear, JustOutsideEachAxisFails) {
    const Table table = bumped_table();
    const std::string owner = "INVx1_ASAP7_75t_R from A rise delay";
    EXPECT_ERROR_NAMING(bilinear(table, 9.99999e-12, 2e-15, owner), owner, "input transition", "9.99999");
    EXPECT_ERROR_NAMING(bilinear(table, 40.0001e-12, 2e-15, owner), owner, "input transition", "40.0001");
    EXPECT_ERROR_NAMING(bilinear(table, 20e-12, 0.999999e-15, owner), owner, "load", "0.999999");
    EXPECT_ERROR_NAMING(bilinear(table, 20e-12, 4.00001e-15, owner), owner, "load", "4.00001");
    EXPECT_ERROR_NAMING(bilinear(table, std::nan(""), 2e-15, owner), owner, "input transition");
}

TEST(CharBilinear, MalformedTableFails) {
    Table ragged = bumped_table();
    ragged.values[2].pop_back();
    EXPECT_ERROR_NAMING(bilinear(ragged, 20e-12, 2e-15, "ragged delay"), "ragged delay", "row");

    Table missing_row = bumped_table();
    missing_row.values.pop_back();
    EXPECT_ERROR_NAMING(bilinear(missing_row, 20e-12, 2e-15, "short delay"), "short delay", "rows");

    Table unsorted_slews = bumped_table();
    std::swap(unsorted_slews.index_1[1], unsorted_slews.index_1[2]);
    EXPECT_ERROR_NAMING(bilinear(unsorted_slews, 20e-12, 2e-15, "unsorted delay"), "unsorted delay", "axes");

    Table unsorted_loads = bumped_table();
    unsorted_loads.index_2[1] = unsorted_loads.index_2[0];
    EXPECT_ERROR_NAMING(bilinear(unsorted_loads, 20e-12, 2e-15, "flat delay"), "flat delay", "axes");
}

// Function text

TEST(CharFunction, InverterAndBuffer) {
    EXPECT_EQ(expect_function_holds("inverter", {"A"}, [](const State& s) { return !s.at("A"); }), "!A");
    EXPECT_EQ(expect_function_holds("buffer", {"A"}, [](const State& s) { return s.at("A"); }), "A");
}

TEST(CharFunction, NandAndAoiTakeTheNegatedForm) {
    const std::string nand = expect_function_holds("NAND2", {"A", "B"}, [](const State& s) { return !(s.at("A") && s.at("B")); });
    EXPECT_EQ(nand, "!(A & B)");
    const std::string aoi = expect_function_holds("AOI22", {"A1", "A2", "B1", "B2"}, [](const State& s) {
        return !((s.at("A1") && s.at("A2")) || (s.at("B1") && s.at("B2")));
    });
    EXPECT_EQ(aoi, "!((A1 & A2) | (B1 & B2))");
}

TEST(CharFunction, XorAndMajority) {
    expect_function_holds("XOR2", {"A", "B"}, [](const State& s) { return s.at("A") != s.at("B"); });
    expect_function_holds("MAJ", {"A", "B", "C"},
                          [](const State& s) { return int(s.at("A")) + int(s.at("B")) + int(s.at("C")) >= 2; });
}

TEST(CharFunction, MissingRowFails) {
    std::map<State, bool> truth = truth_of({"A", "B"}, [](const State& s) { return !(s.at("A") && s.at("B")); });
    truth.erase(State{{"A", true}, {"B", false}});
    EXPECT_ERROR_NAMING(function_text({"A", "B"}, truth), "3 rows", "2 inputs");

    // Four rows, one of them over a pin the cell does not have
    std::map<State, bool> renamed = truth_of({"A", "B"}, [](const State& s) { return !(s.at("A") && s.at("B")); });
    renamed.erase(State{{"A", true}, {"B", true}});
    renamed[State{{"A", true}, {"C", true}}] = false;
    EXPECT_ERROR_NAMING(function_text({"A", "B"}, renamed), "no row", "A & B");
}

TEST(CharFunction, ConstantOutputFails) {
    EXPECT_ERROR_NAMING(function_text({"A", "B"}, truth_of({"A", "B"}, [](const State&) { return false; })), "constant");
    EXPECT_ERROR_NAMING(function_text({"A"}, truth_of({"A"}, [](const State&) { return true; })), "constant");
}

// Arcs of the kit's own cells

TEST(CharArcs, KitCellsGiveTheirArcs) {
    struct Expected {
        std::string cell;
        size_t arcs, positive, negative;
    };
    const std::vector<Expected> cells = {{"INVx1_ASAP7_75t_R", 1, 0, 1},   {"NAND2x1_ASAP7_75t_R", 2, 0, 2},
                                         {"XOR2x1_ASAP7_75t_R", 4, 2, 2},  {"AOI22x1_ASAP7_75t_R", 12, 0, 12},
                                         {"MAJx2_ASAP7_75t_R", 6, 6, 0},   {"BUFx4_ASAP7_75t_R", 1, 1, 0}};
    kit::Kit& kit = asap7();
    for (const Expected& expected : cells) {
        const kit::Cell cell = kit.cell(expected.cell);
        const std::vector<std::string> inputs = pins_of(cell, "INPUT"), outputs = pins_of(cell, "OUTPUT");
        ASSERT_EQ(outputs.size(), 1u) << expected.cell;
        const std::map<State, bool> truth = truth_table(kit, cell, inputs, outputs.front());
        const std::vector<ArcSense> arcs = sensitised_arcs(inputs, truth);
        size_t positive = 0, negative = 0;
        std::string listing;
        for (const ArcSense& arc : arcs) {
            (arc.inverting ? negative : positive) += 1;
            listing += fmt::format(" {}[{}]{}", arc.input, when_text(arc.side), arc.inverting ? "-" : "+");
        }
        std::cout << "  " << expected.cell << " " << outputs.front() << " = " << function_text(inputs, truth) << ":" << listing << "\n";
        EXPECT_EQ(arcs.size(), expected.arcs) << expected.cell;
        EXPECT_EQ(positive, expected.positive) << expected.cell;
        EXPECT_EQ(negative, expected.negative) << expected.cell;

        // Check that every arc's side state lets the output follow its input
        for (const ArcSense& arc : arcs) {
            State low = arc.side, high = arc.side;
            low[arc.input] = false;
            high[arc.input] = true;
            EXPECT_NE(truth.at(low), truth.at(high)) << expected.cell << " " << arc.input << " " << when_text(arc.side);
            EXPECT_EQ(truth.at(high), !arc.inverting) << expected.cell << " " << arc.input << " " << when_text(arc.side);
        }
    }
}

TEST(CharArcs, NandSideStatesHoldTheOtherInputHigh) {
    kit::Kit& kit = asap7();
    const kit::Cell cell = kit.cell("NAND2x1_ASAP7_75t_R");
    const std::vector<std::string> inputs = pins_of(cell, "INPUT");
    ASSERT_EQ(inputs.size(), 2u);
    const std::vector<ArcSense> arcs = sensitised_arcs(inputs, truth_table(kit, cell, inputs, pins_of(cell, "OUTPUT").front()));
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(arcs[0].input, inputs[0]);
    EXPECT_EQ(arcs[0].side, (State{{inputs[1], true}}));
    EXPECT_EQ(arcs[1].input, inputs[1]);
    EXPECT_EQ(arcs[1].side, (State{{inputs[0], true}}));
}

TEST(CharArcs, MissingOrForeignRowFails) {
    std::map<State, bool> truth = truth_of({"A", "B"}, [](const State& s) { return s.at("A") != s.at("B"); });
    truth.erase(truth.begin());
    EXPECT_ERROR_NAMING(sensitised_arcs({"A", "B"}, truth), "3 rows");

    // Four rows, one of them over a pin the cell does not have
    std::map<State, bool> renamed = truth_of({"A", "B"}, [](const State& s) { return s.at("A") != s.at("B"); });
    renamed.erase(State{{"A", true}, {"B", true}});
    renamed[State{{"A", true}, {"C", true}}] = false;
    EXPECT_ERROR_NAMING(sensitised_arcs({"A", "B"}, renamed), "A & B");
}

// Default arc

TEST(CharDefaultArc, TakesTheLargestDelayAndSlewPointByPoint) {
    // The first state is slower at (10 ps, 4 fF) and (40 ps, 1 fF), the second at the other two points.
    // At (10 ps, 4 fF) the second state has the larger slew though the first is slower.
    const EdgeTables first = edge_of({{15, 30}, {22, 41}}, {{5, 9}, {7, 11}}, {{0.5, 0.6}, {0.7, 0.8}});
    const EdgeTables second = edge_of({{18, 27}, {20, 44}}, {{6, 10}, {6.5, 12}}, {{0.55, 0.58}, {0.66, 0.9}});
    const std::vector<double> delay = {18, 30, 22, 44}, slew = {6, 10, 7, 12}, energy = {0.55, 0.6, 0.7, 0.9};

    for (const auto& order : {std::vector<const EdgeTables*>{&first, &second}, std::vector<const EdgeTables*>{&second, &first}}) {
        const EdgeTables result = default_edge(order);
        std::cout << fmt::format("  {} first: delay {:g} ps, slew {:g} ps, energy {:g} fJ\n", order.front() == &first ? "state 1" : "state 2",
                                 fmt::join(flat(result.delay, 1e-12), " "), fmt::join(flat(result.slew, 1e-12), " "),
                                 fmt::join(flat(result.energy, 1e-15), " "));
        expect_near_all(flat(result.delay, 1e-12), delay, "delay");
        expect_near_all(flat(result.slew, 1e-12), slew, "slew");
        expect_near_all(flat(result.energy, 1e-15), energy, "energy");
        EXPECT_EQ(result.delay.index_1, kSlews);
        EXPECT_EQ(result.delay.index_2, kLoads);
    }
}

TEST(CharDefaultArc, ChecksTheWorstStateBetweenGridPoints) {
    // One check point at the centre (25 ps, 2.5 fF); bilinear of the default
    // tables there: delay (18 + 30 + 22 + 44) / 4 = 28.5 ps, slew (6 + 10 + 7 + 12) / 4 = 8.75 ps
    EdgeTables first = edge_of({{15, 30}, {22, 41}}, {{5, 9}, {7, 11}}, {{0.5, 0.6}, {0.7, 0.8}});
    EdgeTables second = edge_of({{18, 27}, {20, 44}}, {{6, 10}, {6.5, 12}}, {{0.55, 0.58}, {0.66, 0.9}});
    const double slew = 25e-12, load = 2.5e-15;
    first.delay_checks = {{slew, load, 27e-12, 0}};
    second.delay_checks = {{slew, load, 29e-12, 0}};
    first.slew_checks = {{slew, load, 9.5e-12, 0}};
    second.slew_checks = {{slew, load, 8e-12, 0}};

    for (const auto& order : {std::vector<const EdgeTables*>{&first, &second}, std::vector<const EdgeTables*>{&second, &first}}) {
        const EdgeTables result = default_edge(order);
        ASSERT_EQ(result.delay_checks.size(), 1u);
        ASSERT_EQ(result.slew_checks.size(), 1u);
        EXPECT_NEAR(result.delay_checks[0].simulated, 29e-12, 1e-18);
        EXPECT_NEAR(result.delay_checks[0].table, 28.5e-12, 1e-18);
        EXPECT_NEAR(result.slew_checks[0].simulated, 9.5e-12, 1e-18);
        EXPECT_NEAR(result.slew_checks[0].table, 8.75e-12, 1e-18);
        // 0.75 ps over the 2 ps floor
        EXPECT_NEAR(result.worst_ratio(), 0.375, 1e-9);
    }

    // A state whose check points lie elsewhere
    EdgeTables moved = second;
    moved.delay_checks[0].load = 3e-15;
    EXPECT_ERROR_NAMING(default_edge({&first, &moved}), "check points");
    EdgeTables fewer = second;
    fewer.slew_checks.clear();
    EXPECT_ERROR_NAMING(default_edge({&fewer, &first}), "check points");
}

TEST(CharDefaultArc, OneDefaultPerInputWithItsSenses) {
    CellData cell;
    cell.name = "XOR2x1_ASAP7_75t_R";
    cell.inputs = {"A", "B"};
    const EdgeTables slow = edge_of({{15, 30}, {22, 41}}, {{5, 9}, {7, 11}}, {{0.5, 0.6}, {0.7, 0.8}});
    const EdgeTables fast = edge_of({{10, 20}, {12, 31}}, {{4, 8}, {6, 10}}, {{0.4, 0.5}, {0.6, 0.7}});
    cell.arcs = {arc_of("A", {{"B", false}}, false, fast, fast), arc_of("A", {{"B", true}}, true, slow, fast),
                 arc_of("B", {{"A", false}}, false, fast, slow)};
    const std::vector<DefaultArc> defaults = default_arcs(cell);
    ASSERT_EQ(defaults.size(), 2u);
    EXPECT_EQ(defaults[0].input, "A");
    EXPECT_TRUE(defaults[0].positive && defaults[0].negative);
    expect_near_all(flat(defaults[0].rise.delay, 1e-12), {15, 30, 22, 41}, "A rise delay");
    EXPECT_EQ(defaults[1].input, "B");
    EXPECT_TRUE(defaults[1].positive && !defaults[1].negative);
    expect_near_all(flat(defaults[1].fall.delay, 1e-12), {15, 30, 22, 41}, "B fall delay");
}

TEST(CharDefaultArc, MissesNameArcsAndDefaultsJustPastTheBound) {
    // Two side states of A whose own centres pass; the default delay at the
    // centre reads the bilinear 28.5 ps of its table against the slower state.
    // 2 ps is the bound below 40 ps, so 26.49 ps misses by 1.005 and 26.51 ps
    // passes at 0.995.
    auto cell_with = [](double slower_centre_ps) {
        EdgeTables first = edge_of({{15, 30}, {22, 41}}, {{5, 9}, {7, 11}}, {{0.5, 0.6}, {0.7, 0.8}});
        EdgeTables second = edge_of({{18, 27}, {20, 44}}, {{6, 10}, {6.5, 12}}, {{0.55, 0.58}, {0.66, 0.9}});
        const double slew = 25e-12, load = 2.5e-15;
        for (EdgeTables* edge : {&first, &second}) edge->slew_checks = {{slew, load, 9e-12, 9e-12}};
        first.delay_checks = {{slew, load, 26e-12, 27e-12}};
        second.delay_checks = {{slew, load, slower_centre_ps * 1e-12, slower_centre_ps * 1e-12}};
        CellData cell;
        cell.name = "NAND2x1_ASAP7_75t_R";
        cell.inputs = {"A", "B"};
        cell.arcs = {arc_of("A", {{"B", true}}, true, first, first), arc_of("A", {{"B", false}}, true, second, second)};
        return cell;
    };

    const std::vector<std::string> past = misses_between_grid_points(cell_with(26.49));
    ASSERT_EQ(past.size(), 2u) << fmt::format("{}", fmt::join(past, "; "));
    EXPECT_NE(past[0].find("NAND2x1_ASAP7_75t_R default arc from A rise misses between grid points by up to 1.00"), std::string::npos)
        << past[0];
    EXPECT_NE(past[1].find("default arc from A fall"), std::string::npos) << past[1];
    EXPECT_TRUE(misses_between_grid_points(cell_with(26.51)).empty());

    // A side-state arc past the bound is named as an arc of its own
    CellData arc_miss = cell_with(26.51);
    arc_miss.arcs[0].rise.delay_checks[0].table = 29.1e-12;
    const std::vector<std::string> own = misses_between_grid_points(arc_miss);
    ASSERT_EQ(own.size(), 1u);
    EXPECT_NE(own[0].find("NAND2x1_ASAP7_75t_R from A rise misses between grid points by up to 1.55"), std::string::npos) << own[0];

    // A single input's default is its own arc and is not named twice
    CellData inverter = cell_with(26.51);
    inverter.name = "INVx1_ASAP7_75t_R";
    inverter.inputs = {"A"};
    inverter.arcs.resize(1);
    inverter.arcs[0].side.clear();
    inverter.arcs[0].rise.delay_checks[0].table = 29.1e-12;
    EXPECT_EQ(misses_between_grid_points(inverter).size(), 1u);
}

TEST(CharDefaultArc, MismatchedGridsFail) {
    const EdgeTables first = edge_of({{15, 30}, {22, 41}}, {{5, 9}, {7, 11}}, {{0.5, 0.6}, {0.7, 0.8}});
    EdgeTables other_loads = first;
    other_loads.delay.index_2 = {1e-15, 5e-15};
    EXPECT_ERROR_NAMING(default_edge({&first, &other_loads}), "grid");
    EXPECT_ERROR_NAMING(default_edge({&other_loads, &first}), "grid");

    EdgeTables other_slews = first;
    other_slews.delay.index_1 = {10e-12, 80e-12};
    EXPECT_ERROR_NAMING(default_edge({&first, &other_slews}), "grid");

    // A slew or energy table on another grid than its own delay table
    EdgeTables other_energy = first;
    other_energy.energy.index_2 = {1e-15, 5e-15};
    EXPECT_ERROR_NAMING(default_edge({&first, &other_energy}), "grid");
    EdgeTables other_slew = first;
    other_slew.slew.index_1 = {10e-12, 80e-12};
    EXPECT_ERROR_NAMING(default_edge({&first, &other_slew}), "grid");
}

TEST(CharDefaultArc, EmptyListFails) { EXPECT_ERROR_NAMING(default_edge({}), "side state"); }

// Grid file

TEST(CharGrid, CommittedGridReads) {
    const Grid grid = read_grid(case_path("grid.toml"));
    std::cout << fmt::format("  slews {} ps\n  loads {} fF\n  input {} to {} by {}, output {} to {} by {}, capacitance slew {} ps\n",
                             fmt::join(scaled(grid.slews, 1e-12), " "), fmt::join(scaled(grid.loads, 1e-15), " "),
                             grid.input_low, grid.input_high, grid.input_step, grid.output_low, grid.output_high,
                             grid.output_step, grid.capacitance_slew * 1e12);

    // Check the kit's seven transitions and the load ends
    for (double slew : {5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0})
        EXPECT_TRUE(std::any_of(grid.slews.begin(), grid.slews.end(), [&](double value) { return std::fabs(value - slew * 1e-12) < 1e-24; }))
            << slew << " ps";
    EXPECT_NEAR(grid.slews.front(), 5e-12, 1e-24);
    EXPECT_NEAR(grid.slews.back(), 320e-12, 1e-24);
    EXPECT_EQ(grid.loads.size(), 11u);
    EXPECT_TRUE(std::any_of(grid.loads.begin(), grid.loads.end(), [](double value) { return std::fabs(value - 17.28e-15) < 1e-27; }))
        << "the load that splits the XOR2x1 default arcs' crossing";
    EXPECT_NEAR(grid.loads.front(), 0.72e-15, 1e-27);
    EXPECT_NEAR(grid.loads.back(), 368.64e-15, 1e-27);
    EXPECT_DOUBLE_EQ(grid.input_low, -0.3);
    EXPECT_DOUBLE_EQ(grid.input_high, 1.3);
    EXPECT_DOUBLE_EQ(grid.input_step, 0.1);
    EXPECT_DOUBLE_EQ(grid.output_low, -0.3);
    EXPECT_DOUBLE_EQ(grid.output_high, 1.3);
    EXPECT_DOUBLE_EQ(grid.output_step, 0.1);
    EXPECT_NEAR(grid.capacitance_slew, 20e-12, 1e-24);
    EXPECT_EQ(output_levels(grid, 0.7).size(), 17u);
    EXPECT_EQ(input_levels(grid, 0.7).size(), 17u);

    // Both axes hold the rails exactly and reach past the BUFx4 node's 0.718 V at tt
    for (const std::vector<double>& axis : {input_levels(grid, 0.7), output_levels(grid, 0.7)}) {
        EXPECT_EQ(std::count(axis.begin(), axis.end(), 0.0), 1);
        EXPECT_EQ(std::count(axis.begin(), axis.end(), 0.7), 1);
        EXPECT_LE(axis.front(), -0.21 + 1e-12);
        EXPECT_GE(axis.back(), 0.91 - 1e-12);
    }
}

TEST(CharGrid, ValuesOnTheirLimitsRead) {
    const Grid grid = read_grid(case_path("grid_at_limits.toml"));
    EXPECT_DOUBLE_EQ(grid.input_low, -0.3);
    EXPECT_DOUBLE_EQ(grid.input_high, 1.3);
    EXPECT_DOUBLE_EQ(grid.output_low, -0.5);
    EXPECT_DOUBLE_EQ(grid.output_high, 1.5);
    EXPECT_EQ(input_levels(grid, 0.7).size(), 33u);
    EXPECT_EQ(output_levels(grid, 0.7).size(), 61u);
}

namespace {

// The key is looked for after the path, since some file names hold it too
void expect_grid_fails(const std::string& file, const std::string& key) {
    const std::string path = case_path(file);
    const std::optional<std::string> message = imtide::testing::error_of([&] { read_grid(path); });
    std::cout << "  " << file << ": " << message.value_or("read without an error") << "\n";
    ASSERT_TRUE(message.has_value()) << file << " read";
    ASSERT_EQ(message->rfind(path, 0), 0u) << "path not first in: " << *message;
    EXPECT_NE(message->find(key, path.size()), std::string::npos) << "'" << key << "' not in: " << *message;
}

}  // namespace

TEST(CharGrid, BadFilesFailNamingTheKey) {
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"grid_unsorted_slews.toml", "slews_ps"},         {"grid_zero_load.toml", "loads_ff"},
        {"grid_negative_load.toml", "loads_ff"},          {"grid_missing_loads.toml", "loads_ff"},
        {"grid_missing_output_step.toml", "output_step"}, {"grid_unknown_key.toml", "load_count"},
        {"grid_unknown_dc_key.toml", "output_points"},    {"grid_fractional_steps.toml", "rail 1 off the axis"},
        {"grid_input_short.toml", "input_high"},          {"grid_input_above_limit.toml", "input_low"},
        {"grid_too_many_steps.toml", "input_step"},       {"grid_output_short.toml", "output_high"},
        {"grid_output_above_limit.toml", "output_low"},   {"grid_too_many_output_steps.toml", "output_step"}};
    for (const auto& [file, key] : cases) expect_grid_fails(file, key);
}

TEST(CharGrid, GarbledAndMissingFilesFail) {
    const std::string garbled = case_path("grid_garbled.toml");
    EXPECT_ERROR_NAMING(read_grid(garbled), garbled);
    const std::string missing = case_path("no_such_grid.toml");
    EXPECT_ERROR_NAMING(read_grid(missing), missing);
}

// Data file

namespace {

void expect_same_table(const Table& found, const Table& wanted, const std::string& what) {
    EXPECT_EQ(found.index_1, wanted.index_1) << what;
    EXPECT_EQ(found.index_2, wanted.index_2) << what;
    EXPECT_EQ(found.values, wanted.values) << what;
}

void expect_same_checks(const std::vector<CheckPoint>& found, const std::vector<CheckPoint>& wanted, const std::string& what) {
    ASSERT_EQ(found.size(), wanted.size()) << what;
    for (size_t k = 0; k < found.size(); ++k) {
        EXPECT_EQ(found[k].slew, wanted[k].slew) << what;
        EXPECT_EQ(found[k].load, wanted[k].load) << what;
        EXPECT_EQ(found[k].simulated, wanted[k].simulated) << what;
        EXPECT_EQ(found[k].table, wanted[k].table) << what;
    }
}

void expect_same_edge(const EdgeTables& found, const EdgeTables& wanted, const std::string& what) {
    expect_same_table(found.delay, wanted.delay, what + " delay");
    expect_same_table(found.slew, wanted.slew, what + " slew");
    expect_same_table(found.energy, wanted.energy, what + " energy");
    expect_same_checks(found.delay_checks, wanted.delay_checks, what + " delay checks");
    expect_same_checks(found.slew_checks, wanted.slew_checks, what + " slew checks");
}

}  // namespace

TEST(CharData, RoundTripKeepsEveryCell) {
    const CornerData data = small_corner();
    const std::string path = (scratch("data") / "characterisation_tt.json").string();
    write_corner_data(data, path);
    const CornerData read = read_corner_data(path);
    std::cout << "  wrote and read " << path << ": " << read.cells.size() << " cells\n";

    EXPECT_EQ(read.run, data.run);
    EXPECT_EQ(read.corner, data.corner);
    EXPECT_EQ(read.header.source, data.header.source);
    EXPECT_EQ(read.header.voltage, data.header.voltage);
    EXPECT_EQ(read.header.temperature, data.header.temperature);
    EXPECT_EQ(read.slews, data.slews);
    EXPECT_EQ(read.loads, data.loads);
    ASSERT_EQ(read.cells.size(), data.cells.size());
    for (size_t c = 0; c < data.cells.size(); ++c) {
        const CellData &found = read.cells[c], &wanted = data.cells[c];
        EXPECT_EQ(found.name, wanted.name);
        EXPECT_EQ(found.kind, wanted.kind);
        EXPECT_EQ(found.flavour, wanted.flavour);
        EXPECT_EQ(found.output, wanted.output);
        EXPECT_EQ(found.function, wanted.function);
        EXPECT_EQ(found.inputs, wanted.inputs);
        EXPECT_EQ(found.area, wanted.area);
        EXPECT_EQ(found.misses, wanted.misses);
        EXPECT_EQ(found.unforced, wanted.unforced);
        ASSERT_EQ(found.capacitance.size(), wanted.capacitance.size()) << wanted.name;
        for (const auto& [pin, value] : wanted.capacitance) {
            EXPECT_EQ(found.capacitance.at(pin).rise, value.rise) << wanted.name << " " << pin;
            EXPECT_EQ(found.capacitance.at(pin).fall, value.fall) << wanted.name << " " << pin;
        }
        ASSERT_EQ(found.arcs.size(), wanted.arcs.size()) << wanted.name;
        for (size_t a = 0; a < wanted.arcs.size(); ++a) {
            const std::string what = wanted.name + " arc " + std::to_string(a);
            EXPECT_EQ(found.arcs[a].input, wanted.arcs[a].input) << what;
            EXPECT_EQ(found.arcs[a].side, wanted.arcs[a].side) << what;
            EXPECT_EQ(found.arcs[a].inverting, wanted.arcs[a].inverting) << what;
            expect_same_edge(found.arcs[a].rise, wanted.arcs[a].rise, what + " rise");
            expect_same_edge(found.arcs[a].fall, wanted.arcs[a].fall, what + " fall");
        }
        ASSERT_EQ(found.dc.size(), wanted.dc.size()) << wanted.name;
        for (size_t d = 0; d < wanted.dc.size(); ++d) {
            EXPECT_EQ(found.dc[d].input, wanted.dc[d].input);
            EXPECT_EQ(found.dc[d].side, wanted.dc[d].side);
            EXPECT_EQ(found.dc[d].stage, wanted.dc[d].stage);
            EXPECT_EQ(found.dc[d].from, wanted.dc[d].from);
            EXPECT_EQ(found.dc[d].to, wanted.dc[d].to);
            EXPECT_EQ(found.dc[d].inverting, wanted.dc[d].inverting);
            EXPECT_EQ(found.dc[d].node_swing_capacitance, wanted.dc[d].node_swing_capacitance);
            EXPECT_EQ(found.dc[d].node_rise, wanted.dc[d].node_rise);
            EXPECT_EQ(found.dc[d].node_fall, wanted.dc[d].node_fall);
            EXPECT_EQ(found.dc[d].input_voltage, wanted.dc[d].input_voltage);
            EXPECT_EQ(found.dc[d].output_voltage, wanted.dc[d].output_voltage);
            EXPECT_EQ(found.dc[d].current, wanted.dc[d].current);
            EXPECT_EQ(found.dc[d].miller_rise, wanted.dc[d].miller_rise);
            EXPECT_EQ(found.dc[d].miller_fall, wanted.dc[d].miller_fall);
        }
        ASSERT_EQ(found.leakage.size(), wanted.leakage.size()) << wanted.name;
        for (size_t s = 0; s < wanted.leakage.size(); ++s) {
            EXPECT_EQ(found.leakage[s].state, wanted.leakage[s].state);
            EXPECT_EQ(found.leakage[s].power, wanted.leakage[s].power);
        }
    }
}

// A Liberty written from the data file must be the one written from the run
TEST(CharData, RoundTripKeepsTheHeader) {
    const CornerData data = small_corner();
    const std::string path = (scratch("header") / "characterisation_tt.json").string();
    write_corner_data(data, path);
    const CornerData read = read_corner_data(path);
    const kit::LibertyHeader &found = read.header, &wanted = data.header;
    std::cout << "  units read back: time '" << found.time_unit << "', capacitance '" << found.capacitance_unit << "'\n";
    EXPECT_EQ(found.library, wanted.library);
    EXPECT_EQ(found.process, wanted.process);
    EXPECT_EQ(found.time_unit, wanted.time_unit);
    EXPECT_EQ(found.capacitance_unit, wanted.capacitance_unit);
    EXPECT_EQ(found.voltage_unit, wanted.voltage_unit);
    EXPECT_EQ(found.current_unit, wanted.current_unit);
    EXPECT_EQ(found.resistance_unit, wanted.resistance_unit);
    EXPECT_EQ(found.leakage_power_unit, wanted.leakage_power_unit);
    EXPECT_EQ(found.input_threshold_rise, wanted.input_threshold_rise);
    EXPECT_EQ(found.output_threshold_fall, wanted.output_threshold_fall);
    EXPECT_EQ(found.slew_lower_rise, wanted.slew_lower_rise);
    EXPECT_EQ(found.slew_upper_fall, wanted.slew_upper_fall);
    EXPECT_EQ(found.slew_derate, wanted.slew_derate);
    EXPECT_EQ(found.operating_conditions, wanted.operating_conditions);
    std::string again;
    EXPECT_NO_THROW(again = format::write_liberty(read, "imtide_test"));
    EXPECT_TRUE(again == format::write_liberty(data, "imtide_test")) << "the Liberty from the data file differs from the run's";
}

TEST(CharData, GarbledFileFails) {
    const std::string garbled = case_path("garbled_corner_data.json");
    EXPECT_ERROR_NAMING(read_corner_data(garbled), garbled, "does not read");
    const std::string without_cells = case_path("corner_data_without_cells.json");
    EXPECT_ERROR_NAMING(read_corner_data(without_cells), without_cells, "does not read", "'cells'");
}

TEST(CharData, MissingFileFails) {
    const std::string missing = (scratch("missing") / "characterisation_tt.json").string();
    EXPECT_ERROR_NAMING(read_corner_data(missing), missing, "not found");
}

// Liberty units

TEST(LibertyUnits, KnownUnits) {
    const std::vector<std::pair<std::string, double>> units = {{"1ps", 1e-12}, {"1ff", 1e-15},  {"1mA", 1e-3},
                                                               {"1pW", 1e-12}, {"1kohm", 1e3},  {"1V", 1},
                                                               {"1ns", 1e-9},  {"10ps", 1e-11}, {"1fF", 1e-15}};
    for (const auto& [unit, scale] : units) {
        const double found = format::unit_scale(unit);
        std::cout << "  " << unit << " = " << found << "\n";
        EXPECT_NEAR(found, scale, 1e-12 * scale) << unit;
    }
}

TEST(LibertyUnits, UnknownOrGarbledUnitFails) {
    EXPECT_ERROR_NAMING(format::unit_scale("1xs"), "1xs");
    EXPECT_ERROR_NAMING(format::unit_scale("1furlong"), "1furlong");
    EXPECT_ERROR_NAMING(format::unit_scale(""), "''");
    EXPECT_ERROR_NAMING(format::unit_scale("1.2.3ps"), "1.2.3ps");
}

// Liberty writer

TEST(LibertyWriter, HoldsTheCellsThatMetTheirChecks) {
    const CornerData data = small_corner();
    const std::string text = format::write_liberty(data, "imtide_test");
    std::cout << "  " << text.size() << " characters\n";

    // Library, units and the cells
    EXPECT_NE(text.find("library (imtide_test) {"), std::string::npos);
    EXPECT_NE(text.find("time_unit : \"1ps\";"), std::string::npos);
    EXPECT_NE(text.find("capacitive_load_unit (1, ff);"), std::string::npos);
    EXPECT_NE(text.find("cell (INVx1_ASAP7_75t_R)"), std::string::npos);
    EXPECT_NE(text.find("cell (XOR2x1_ASAP7_75t_R)"), std::string::npos);
    EXPECT_EQ(text.find("BUFx2_ASAP7_75t_R"), std::string::npos) << "a cell with a miss was written";

    // Count the braces, which must pair up
    EXPECT_EQ(std::count(text.begin(), text.end(), '{'), std::count(text.begin(), text.end(), '}'));
    EXPECT_EQ(std::count(text.begin(), text.end(), '('), std::count(text.begin(), text.end(), ')'));
}

TEST(LibertyWriter, ValuesInTheHeaderUnits) {
    const CornerData data = small_corner();
    const std::string inverter = cell_group(format::write_liberty(data, "imtide_test"), "INVx1_ASAP7_75t_R");
    ASSERT_FALSE(inverter.empty());

    // Read back the inverter's tables in ps, fF, fJ, mA and pW
    const std::vector<std::string> timings = groups_of(inverter, "      timing () {", "      ");
    ASSERT_EQ(timings.size(), 1u);
    std::cout << "  inverter cell_rise: " << fmt::format("{}", fmt::join(values_of(timings[0], "cell_rise"), ", ")) << " ps\n";
    expect_near_all(values_of(timings[0], "cell_rise"), {12.5, 20, 16, 25}, "cell_rise");
    expect_near_all(values_of(timings[0], "fall_transition"), {6, 15, 9, 18}, "fall_transition");
    EXPECT_NE(timings[0].find("index_1 (\"10, 40\");"), std::string::npos);
    EXPECT_NE(timings[0].find("index_2 (\"1, 4\");"), std::string::npos);
    EXPECT_NE(timings[0].find("timing_sense : negative_unate;"), std::string::npos);
    EXPECT_EQ(timings[0].find("when"), std::string::npos);
    const std::vector<std::string> powers = groups_of(inverter, "      internal_power () {", "      ");
    ASSERT_EQ(powers.size(), 1u);
    expect_near_all(values_of(powers[0], "rise_power"), {0.25, 0.3, 0.35, 0.4}, "rise_power");
    EXPECT_NE(inverter.find("rise_capacitance : 0.6;"), std::string::npos);
    EXPECT_NE(inverter.find("fall_capacitance : 0.62;"), std::string::npos);
    EXPECT_NE(inverter.find("cell_leakage_power : 40;"), std::string::npos);
    EXPECT_NE(inverter.find("when : \"!A\";\n      value : 30;"), std::string::npos);
    const std::vector<std::string> stages = groups_of(timings[0], "        ccsn_first_stage () {", "        ");
    ASSERT_EQ(stages.size(), 1u);
    expect_near_all(values_of(stages[0], "dc_current"), {0.06, 0.042, 0, 0.01, 0, -0.01, 0, -0.045, -0.07}, "dc_current");
    EXPECT_NE(stages[0].find("miller_cap_rise : 0.11;"), std::string::npos);
    EXPECT_NE(stages[0].find("is_inverting : true;"), std::string::npos);
    EXPECT_EQ(inverter.find("ccsn_last_stage"), std::string::npos);

    // Write again with time in ns, which moves the delays and the slew axis only
    CornerData in_ns = data;
    in_ns.header.time_unit = "1ns";
    const std::string inverter_ns = cell_group(format::write_liberty(in_ns, "imtide_test"), "INVx1_ASAP7_75t_R");
    const std::vector<std::string> timings_ns = groups_of(inverter_ns, "      timing () {", "      ");
    ASSERT_EQ(timings_ns.size(), 1u);
    std::cout << "  inverter cell_rise in ns: " << fmt::format("{}", fmt::join(values_of(timings_ns[0], "cell_rise"), ", ")) << "\n";
    expect_near_all(values_of(timings_ns[0], "cell_rise"), {0.0125, 0.02, 0.016, 0.025}, "cell_rise in ns");
    EXPECT_NE(timings_ns[0].find("index_1 (\"0.01, 0.04\");"), std::string::npos);
    expect_near_all(values_of(groups_of(inverter_ns, "      internal_power () {", "      ")[0], "rise_power"),
                    {0.25, 0.3, 0.35, 0.4}, "rise_power with time in ns");
}

TEST(LibertyWriter, SideStatesAndTheDefaultArc) {
    const CornerData data = small_corner();
    const std::string xor2 = cell_group(format::write_liberty(data, "imtide_test"), "XOR2x1_ASAP7_75t_R");
    ASSERT_FALSE(xor2.empty());

    // Sort the timing groups of input A by their when
    std::map<std::string, std::string> from_a;
    for (const std::string& group : groups_of(xor2, "      timing () {", "      ")) {
        if (group.find("related_pin : \"A\";") == std::string::npos) continue;
        const size_t when = group.find("when : \"");
        const std::string key = when == std::string::npos ? "default" : group.substr(when + 8, group.find('"', when + 8) - when - 8);
        EXPECT_EQ(from_a.count(key), 0u) << key;
        from_a[key] = group;
    }
    for (const auto& [key, group] : from_a) std::cout << "  timing of A: " << key << "\n";
    ASSERT_EQ(from_a.size(), 3u);
    ASSERT_TRUE(from_a.count("!B") && from_a.count("B") && from_a.count("default"));
    EXPECT_NE(from_a["!B"].find("timing_sense : positive_unate;"), std::string::npos);
    EXPECT_NE(from_a["!B"].find("sdf_cond : \"B == 1'b0\";"), std::string::npos);
    EXPECT_NE(from_a["B"].find("timing_sense : negative_unate;"), std::string::npos);
    expect_near_all(values_of(from_a["!B"], "cell_rise"), {15, 30, 22, 41}, "cell_rise when !B");
    expect_near_all(values_of(from_a["B"], "cell_rise"), {18, 27, 20, 44}, "cell_rise when B");

    // Check the default: the slower state at each point, with that state's transition
    const std::string& fallback = from_a["default"];
    EXPECT_NE(fallback.find("timing_sense : non_unate;"), std::string::npos);
    std::cout << "  default cell_rise of A: " << fmt::format("{}", fmt::join(values_of(fallback, "cell_rise"), ", ")) << " ps\n";
    expect_near_all(values_of(fallback, "cell_rise"), {18, 30, 22, 44}, "default cell_rise");
    expect_near_all(values_of(fallback, "rise_transition"), {6, 9, 7, 12}, "default rise_transition");
    expect_near_all(values_of(fallback, "cell_fall"), {14, 29, 21, 33}, "default cell_fall");
    expect_near_all(values_of(fallback, "fall_transition"), {4, 9.5, 7, 10}, "default fall_transition");

    // Internal power comes per side state only
    int with_when = 0, without = 0;
    for (const std::string& group : groups_of(xor2, "      internal_power () {", "      "))
        if (group.find("related_pin : \"A\";") != std::string::npos) (group.find("when : ") != std::string::npos ? with_when : without) += 1;
    EXPECT_EQ(with_when, 2);
    EXPECT_EQ(without, 0);
}

// Each arc with a side state holds the blocks of its own path, and the default none
TEST(LibertyWriter, StagesSitInTheirArcs) {
    const CornerData data = small_corner();
    const std::string xor2 = cell_group(format::write_liberty(data, "imtide_test"), "XOR2x1_ASAP7_75t_R");
    ASSERT_FALSE(xor2.empty());
    std::map<std::string, std::string> from_a;
    for (const std::string& group : groups_of(xor2, "      timing () {", "      ")) {
        if (group.find("related_pin : \"A\";") == std::string::npos) continue;
        const size_t when = group.find("when : \"");
        from_a[when == std::string::npos ? "default" : group.substr(when + 8, group.find('"', when + 8) - when - 8)] = group;
    }
    ASSERT_TRUE(from_a.count("!B") && from_a.count("B") && from_a.count("default"));

    // Two blocks when !B, the first before the last
    const std::string& two = from_a["!B"];
    const std::vector<std::string> firsts = groups_of(two, "        ccsn_first_stage () {", "        ");
    const std::vector<std::string> lasts = groups_of(two, "        ccsn_last_stage () {", "        ");
    ASSERT_EQ(firsts.size(), 1u);
    ASSERT_EQ(lasts.size(), 1u);
    EXPECT_LT(two.find("ccsn_first_stage"), two.find("ccsn_last_stage"));
    expect_near_all(values_of(firsts[0], "dc_current"), {0.05, 0.03, 0, 0.005, 0, -0.005, 0, -0.035, -0.06}, "first block");
    expect_near_all(values_of(lasts[0], "dc_current"), {0.08, 0.05, 0, 0.02, 0, -0.02, 0, -0.055, -0.09}, "last block");
    EXPECT_NE(lasts[0].find("miller_cap_rise : 0.31;"), std::string::npos);
    EXPECT_NE(lasts[0].find("is_inverting : true;"), std::string::npos);

    // One block when B, none on the default
    EXPECT_EQ(groups_of(from_a["B"], "        ccsn_first_stage () {", "        ").size(), 1u);
    EXPECT_EQ(from_a["B"].find("ccsn_last_stage"), std::string::npos);
    expect_near_all(values_of(groups_of(from_a["B"], "        ccsn_first_stage () {", "        ")[0], "dc_current"),
                    {0.04, 0.02, 0, 0.01, 0, -0.01, 0, -0.025, -0.04}, "single block");
    EXPECT_EQ(from_a["default"].find("ccsn_"), std::string::npos);

    // The sweep through the whole cell is never written
    CornerData through = data;
    for (DcTable& table : through.cells[1].dc) table.stage = Stage::through;
    const std::string without = cell_group(format::write_liberty(through, "imtide_test"), "XOR2x1_ASAP7_75t_R");
    EXPECT_EQ(without.find("ccsn_"), std::string::npos);
}

TEST(LibertyWriter, UnknownUnitInTheHeaderFails) {
    CornerData data = small_corner();
    data.header.current_unit = "1xA";
    EXPECT_ERROR_NAMING(format::write_liberty(data, "imtide_test"), "1xA");
}

// Hand checks of an inverter run against ngspice decks written here

namespace {

struct InverterRun {
    std::unique_ptr<deck::Setting> setting;
    kit::Corner corner;
    Grid grid;
    Outcome outcome;
    std::vector<std::string> init;
};

// One characterisation run per slew derate, shared by the hand checks
const InverterRun& inverter_run(double slew_derate = 1) {
    static std::map<double, std::unique_ptr<InverterRun>> runs;
    static std::map<double, std::exception_ptr> failures;
    if (failures.count(slew_derate)) std::rethrow_exception(failures.at(slew_derate));
    if (runs.count(slew_derate)) return *runs.at(slew_derate);
    try {
        auto made = std::make_unique<InverterRun>();
        const fs::path build = scratch(fmt::format("inverter_run_derate_{:g}", slew_derate));
        made->setting = std::make_unique<deck::Setting>(
            deck::Setting{asap7(), kRoot.string(), build.string(), (kRoot / "templates").string()});
        made->corner = asap7().corner("tt");
        made->corner.header.slew_derate = slew_derate;
        made->grid = read_grid(case_path("inverter_grid.toml"));
        made->init = deck::runner_init(*made->setting);

        spice::RunnerOptions runner;
        runner.root = kRoot.string();
        runner.build = build.string();
        runner.jobs = 2;
        runner.label = fmt::format("char inverter derate {:g}", slew_derate);
        runner.use_cache = false;
        runner.init = made->init;
        std::cout << fmt::format("  characterising INVx1_ASAP7_75t_R at tt with a slew derate of {:g} in {}\n", slew_derate,
                                 build.string());
        made->outcome = characterise(*made->setting, made->corner, {"INVx1_ASAP7_75t_R"}, made->grid, "chartest", runner);
        std::cout << fmt::format("  {} points, {} failed, {} retried\n", made->outcome.points, made->outcome.failures.size(),
                                 made->outcome.retried);
        runs[slew_derate] = std::move(made);
    } catch (...) {
        failures[slew_derate] = std::current_exception();
        throw;
    }
    return *runs.at(slew_derate);
}

const CellData& inverter_data(const InverterRun& run) {
    if (run.outcome.data.cells.size() != 1) throw std::runtime_error("the run holds no single cell");
    return run.outcome.data.cells.front();
}

// Deck head of the hand runs: models, the converted netlist, supply and the cell
std::string hand_netlist(const InverterRun& run, const std::string& title, const std::string& netlist, const std::string& body) {
    const kit::Cell cell = asap7().cell("INVx1_ASAP7_75t_R");
    std::string line = "xinv";
    for (const std::string& port : cell.ports) {
        if (port == "VSS") line += " 0";
        else if (port == "VDD") line += " vdd";
        else if (port == "A") line += " in";
        else if (port == "Y") line += " out";
        else throw std::runtime_error("INVx1 port " + port + " has no node in the hand deck");
    }
    line += " INVx1_ASAP7_75t_R";
    return fmt::format("* {}\n.include \"{}\"\n.include \"{}\"\n.temp {}\nvdd vdd 0 {}\n{}\n{}\n", title, run.corner.model_file,
                       netlist, run.corner.header.temperature, run.corner.header.voltage, line, body);
}

// Runs one hand deck in its own build folder and returns its measures by point
std::vector<std::map<std::string, double>> run_hand(const InverterRun& run, const spice::Deck& deck) {
    const fs::path build = scratch("hand_" + deck.name);
    spice::RunnerOptions options;
    options.root = kRoot.string();
    options.build = build.string();
    options.jobs = 1;
    options.label = deck.name;
    options.use_cache = false;
    options.init = run.init;
    std::cout << "  hand deck " << deck.name << ":\n" << deck.netlist;
    const std::vector<std::vector<spice::Result>> results = spice::run({deck}, options);
    std::vector<std::map<std::string, double>> measures;
    for (const spice::Result& result : results.at(0)) {
        if (!result.ok) throw std::runtime_error("hand deck point failed: " + result.failure);
        measures.push_back(result.measures);
    }
    return measures;
}

std::string hand_netlist_path(const std::string& name) {
    const fs::path folder = scratch("hand_netlist_" + name);
    return asap7().convert_netlist(asap7().cell("INVx1_ASAP7_75t_R"), folder.string());
}

// Currents at rest of the inverter at both input levels, from an operating point written here
struct RestCurrents {
    double supply = 0;   // drawn from VDD
    double input = 0;    // into pin A from its own source
};

std::map<bool, RestCurrents> hand_rest_currents(const InverterRun& run) {
    static std::map<bool, RestCurrents> currents;
    if (!currents.empty()) return currents;
    spice::Deck deck;
    deck.name = "inverter_rest";
    deck.netlist = hand_netlist(run, "INVx1 currents at rest", hand_netlist_path("rest"), ".param level=0\nvin in 0 dc {level}");
    for (bool high : {false, true}) {
        spice::Point point;
        point.tag = high ? "input_high" : "input_low";
        point.params = {{"level", high ? run.corner.header.voltage : 0.0}};
        point.analysis = "op";
        point.measures = {"let idrawn = -vdd#branch", "print idrawn", "let iinput = -vin#branch", "print iinput"};
        point.expected = {"idrawn", "iinput"};
        deck.points.push_back(point);
    }
    const auto measures = run_hand(run, deck);
    for (bool high : {false, true})
        currents[high] = {measures.at(high ? 1 : 0).at("idrawn"), measures.at(high ? 1 : 0).at("iinput")};
    return currents;
}

double relative(double found, double wanted) { return std::fabs(found - wanted) / std::fabs(wanted); }

// Output rise of the inverter into a lumped load, its input ramped down over the full swing
struct HandRise {
    double ramp = 0, stop = 0;
    double delay = 0, transition = 0;   // s, threshold to threshold
    double charge = 0;                  // C, integral of i(vdd)
    double final_output = 0;            // V
};

HandRise hand_rise(const InverterRun& run, double slew, double load, const std::string& name) {
    const kit::LibertyHeader& h = run.corner.header;
    const double vdd = h.voltage;
    HandRise rise;

    // Spread the slew over the fall thresholds' share of the swing, derated as the library says
    rise.ramp = slew * h.slew_derate / ((h.slew_upper_fall - h.slew_lower_fall) / 100);
    const double start = 10e-12;
    rise.stop = 400e-12;
    spice::Deck deck;
    deck.name = name;
    deck.netlist = hand_netlist(run, "INVx1 output rise into a lumped load", hand_netlist_path(name),
                                fmt::format("vin in 0 pwl(0 {0} {1} {0} {2} 0)\ncload out 0 {3}", vdd, deck::number(start),
                                            deck::number(start + rise.ramp), deck::number(load)));
    spice::Point point;
    point.tag = "rise";
    point.analysis = fmt::format("tran 0.1p {} 0 0.5p", deck::number(rise.stop));
    point.stop_time = rise.stop;
    point.measures = {fmt::format("meas tran tin when v(in)={} fall=1", deck::number(vdd * h.input_threshold_fall / 100)),
                      fmt::format("meas tran tout when v(out)={} rise=1", deck::number(vdd * h.output_threshold_rise / 100)),
                      fmt::format("meas tran tlower when v(out)={} rise=1", deck::number(vdd * h.slew_lower_rise / 100)),
                      fmt::format("meas tran tupper when v(out)={} rise=1", deck::number(vdd * h.slew_upper_rise / 100)),
                      fmt::format("meas tran qdrawn integ i(vdd) from=0 to={}", deck::number(rise.stop)),
                      "let vfinal = v(out)[length(time) - 1]", "print vfinal"};
    point.expected = {"tin", "tout", "tlower", "tupper", "qdrawn", "vfinal"};
    deck.points.push_back(point);
    const auto measures = run_hand(run, deck).at(0);
    rise.delay = measures.at("tout") - measures.at("tin");
    rise.transition = measures.at("tupper") - measures.at("tlower");
    rise.charge = measures.at("qdrawn");
    rise.final_output = measures.at("vfinal");
    std::cout << fmt::format("  hand rise: ramp {:g} ps, load {:g} fF, delay {:.4f} ps, {:g} to {:g} % in {:.4f} ps, output ends at {:.4f} V\n",
                             rise.ramp * 1e12, load * 1e15, rise.delay * 1e12, h.slew_lower_rise, h.slew_upper_rise,
                             rise.transition * 1e12, rise.final_output);
    return rise;
}

}  // namespace

TEST(CharInverter, RunWritesTheCell) {
    const InverterRun& run = inverter_run();
    for (const std::string& failure : run.outcome.failures) std::cout << "  failure: " << failure << "\n";
    EXPECT_TRUE(run.outcome.failures.empty());
    const CellData& cell = inverter_data(run);
    for (const std::string& miss : cell.misses) std::cout << "  miss: " << miss << "\n";
    std::cout << fmt::format("  {} {} = {}, {} arcs, {} dc tables, {} leakage states, pin A {:.4g} / {:.4g} fF\n", cell.name,
                             cell.output, cell.function, cell.arcs.size(), cell.dc.size(), cell.leakage.size(),
                             cell.capacitance.at("A").rise * 1e15, cell.capacitance.at("A").fall * 1e15);
    EXPECT_TRUE(cell.misses.empty());
    EXPECT_EQ(cell.function, "!A");
    ASSERT_EQ(cell.arcs.size(), 1u);
    EXPECT_TRUE(cell.arcs[0].inverting);
    ASSERT_EQ(cell.dc.size(), 1u);
    EXPECT_EQ(cell.dc[0].input_voltage.size(), 5u);
    EXPECT_EQ(cell.dc[0].output_voltage.size(), 9u);
    EXPECT_EQ(cell.leakage.size(), 2u);
}

// dc_current is positive out of the block's output node, the sense of the
// shipped sky130 I/O Liberty files: the pull-up sources current below VDD and
// the pull-down sinks it above ground
TEST(CharInverter, DcCurrentMatchesASlowRamp) {
    const InverterRun& run = inverter_run();
    const CellData& cell = inverter_data(run);
    ASSERT_EQ(cell.dc.size(), 1u);
    const DcTable& table = cell.dc[0];
    const double vdd = run.corner.header.voltage;
    EXPECT_EQ(table.stage, Stage::single);
    EXPECT_EQ(table.from, "A");
    EXPECT_EQ(table.to, "Y");

    // Find the rows at the rails and the column at VDD/2
    auto index_of = [](const std::vector<double>& axis, double value) {
        for (size_t k = 0; k < axis.size(); ++k)
            if (std::fabs(axis[k] - value) < 1e-9) return k;
        return axis.size();
    };
    const size_t low = index_of(table.input_voltage, 0), high = index_of(table.input_voltage, vdd);
    const size_t middle = index_of(table.output_voltage, 0.5 * vdd);
    ASSERT_LT(low, table.input_voltage.size()) << "no input row at 0 V";
    ASSERT_LT(high, table.input_voltage.size()) << "no input row at VDD";
    ASSERT_LT(middle, table.output_voltage.size()) << "no output level at VDD/2";
    EXPECT_LT(table.input_voltage.front(), 0) << "the input axis stops at ground";
    EXPECT_GT(table.input_voltage.back(), vdd) << "the input axis stops at VDD";
    const double pulling_up = table.current[low][middle], pulling_down = table.current[high][middle];

    // Drive the output with a 100 ns ramp and read the current out of Y at VDD/2, for each input level
    std::map<bool, double> ramp_current;
    for (bool input_high : {false, true}) {
        spice::Deck deck;
        deck.name = input_high ? "inverter_output_ramp_input_high" : "inverter_output_ramp";
        deck.netlist = hand_netlist(run, fmt::format("INVx1 output pulled by a slow ramp, input at {}", input_high ? "VDD" : "0"),
                                    hand_netlist_path(deck.name),
                                    fmt::format("vin in 0 {}\nvramp out 0 pwl(0 0 100n {})", input_high ? vdd : 0.0, vdd));
        spice::Point point;
        point.tag = "ramp";
        point.analysis = "tran 0.5n 100n";
        point.stop_time = 100e-9;
        point.measures = {"meas tran iramp find i(vramp) at=50n"};
        point.expected = {"iramp"};
        deck.points.push_back(point);
        ramp_current[input_high] = run_hand(run, deck).at(0).at("iramp");
    }

    std::cout << fmt::format("  current out of Y at {:.3f} V: input 0 V table {:.4e} A, ramp {:.4e} A; input VDD table {:.4e} A, "
                             "ramp {:.4e} A\n",
                             table.output_voltage[middle], pulling_up, ramp_current[false], pulling_down, ramp_current[true]);
    EXPECT_GT(pulling_up, 0) << "the pull-up sources current out of the pin below VDD";
    EXPECT_GT(ramp_current[false], 0) << "the pull-up sources current out of the pin below VDD";
    EXPECT_LT(pulling_down, 0) << "the pull-down sinks current into the pin above ground";
    EXPECT_LT(ramp_current[true], 0) << "the pull-down sinks current into the pin above ground";
    EXPECT_LT(relative(pulling_up, ramp_current[false]), 0.02);
    EXPECT_LT(relative(pulling_down, ramp_current[true]), 0.02);
    EXPECT_GT(relative(-pulling_up, ramp_current[false]), 0.5) << "the sign is swapped";
    EXPECT_GT(relative(pulling_down, ramp_current[false]), 0.5) << "the input rows are swapped";
}

TEST(CharInverter, LeakageMatchesAnOperatingPoint) {
    const InverterRun& run = inverter_run();
    const CellData& cell = inverter_data(run);
    const double vdd = run.corner.header.voltage;
    const std::map<bool, RestCurrents> rest = hand_rest_currents(run);

    // Compare each input state with VDD times the supply current at rest
    ASSERT_EQ(cell.leakage.size(), 2u);
    for (const Leakage& state : cell.leakage) {
        const bool high = state.state.at("A");
        const double hand = vdd * rest.at(high).supply;
        std::cout << fmt::format("  leakage with A {}: characterised {:.5e} W, operating point {:.5e} W, {:+.2f} %; "
                                 "VDD times the current into A {:.3e} W\n",
                                 high ? 1 : 0, state.power, hand, 100 * (state.power - hand) / hand, vdd * rest.at(high).input);
        EXPECT_GT(hand, 0);
        EXPECT_LT(relative(state.power, hand), 0.01);
    }
}

TEST(CharInverter, RiseEnergyMatchesSupplyCharge) {
    const InverterRun& run = inverter_run();
    const CellData& cell = inverter_data(run);
    ASSERT_EQ(cell.arcs.size(), 1u);
    const kit::LibertyHeader& h = run.corner.header;
    const double vdd = h.voltage;

    // Take the entry at the second slew and the first load, so that the axes cannot trade places
    const size_t i = 1, j = 0;
    const double slew = run.grid.slews.at(i), load = run.grid.loads.at(j);
    const double rise_entry = cell.arcs[0].rise.energy.values.at(i).at(j);
    const double fall_entry = cell.arcs[0].fall.energy.values.at(i).at(j);

    const HandRise rise = hand_rise(run, slew, load, "inverter_rise_energy");

    // Take off the load's C V^2 and the leakage over the run
    const std::map<bool, RestCurrents> rest = hand_rest_currents(run);
    const double leakage = 0.5 * vdd * (rest.at(false).supply + rest.at(true).supply);
    const double drawn = -vdd * rise.charge;
    const double load_energy = load * vdd * vdd;
    const double hand = drawn - load_energy - leakage * rise.stop;
    std::cout << fmt::format("  supply {:.5e} J, C V^2 {:.5e} J, leakage {:.3e} J, internal by hand {:.5e} J\n", drawn, load_energy,
                             leakage * rise.stop, hand);
    std::cout << fmt::format("  characterised rise {:.5e} J, fall {:.5e} J\n", rise_entry, fall_entry);
    EXPECT_NEAR(rise.final_output, vdd, 0.01 * vdd);
    EXPECT_GT(hand, 0);
    EXPECT_LT(relative(rise_entry, hand), 0.03);
    EXPECT_GT(relative(rise_entry, hand + load_energy), 0.03) << "C V^2 left in";
    EXPECT_GT(relative(rise_entry, hand + 0.5 * load_energy), 0.03) << "half of C V^2 left in";
    EXPECT_GT(relative(fall_entry, hand), 0.03) << "the fall entry matches the rise";
}

TEST(CharInverter, RiseDelayAndTransitionMatchATransient) {
    const InverterRun& run = inverter_run();
    const CellData& cell = inverter_data(run);
    ASSERT_EQ(cell.arcs.size(), 1u);

    // Compare the entry at the second slew and the first load
    const size_t i = 1, j = 0;
    const HandRise rise = hand_rise(run, run.grid.slews.at(i), run.grid.loads.at(j), "inverter_rise_delay");
    const double delay = cell.arcs[0].rise.delay.values.at(i).at(j), transition = cell.arcs[0].rise.slew.values.at(i).at(j);
    std::cout << fmt::format("  characterised rise delay {:.4f} ps, transition {:.4f} ps; fall delay {:.4f} ps\n", delay * 1e12,
                             transition * 1e12, cell.arcs[0].fall.delay.values.at(i).at(j) * 1e12);
    EXPECT_LT(relative(delay, rise.delay), 0.02);
    EXPECT_LT(relative(transition, rise.transition), 0.02);
    EXPECT_GT(relative(cell.arcs[0].fall.delay.values.at(i).at(j), rise.delay), 0.02) << "the fall entry matches the rise";
}

// With a derate below 1 the library's transitions are the threshold to
// threshold times divided by the derate, on the input ramp and the output alike
TEST(CharInverter, TransitionFollowsTheSlewDerate) {
    const double derate = 0.5;
    const InverterRun& run = inverter_run(derate);
    const CellData& cell = inverter_data(run);
    ASSERT_EQ(cell.arcs.size(), 1u);

    const size_t i = 1, j = 0;
    const HandRise rise = hand_rise(run, run.grid.slews.at(i), run.grid.loads.at(j), "inverter_rise_derate");
    const double delay = cell.arcs[0].rise.delay.values.at(i).at(j), transition = cell.arcs[0].rise.slew.values.at(i).at(j);
    std::cout << fmt::format("  characterised rise delay {:.4f} ps, transition {:.4f} ps; hand transition over the derate {:.4f} ps\n",
                             delay * 1e12, transition * 1e12, rise.transition / derate * 1e12);
    EXPECT_LT(relative(delay, rise.delay), 0.02);
    EXPECT_LT(relative(transition, rise.transition / derate), 0.02);
}

// The charge that the input source delivers over a whole edge depends only on
// the states at its two ends, so a slower ramp of its own must give the same
// charge over swing as the characterised pin capacitance
TEST(CharInverter, PinCapacitanceMatchesInputCharge) {
    const InverterRun& run = inverter_run();
    const CellData& cell = inverter_data(run);
    const double vdd = run.corner.header.voltage;
    const double start = 10e-12, ramp = 50e-12, settle = 150e-12;

    spice::Deck deck;
    deck.name = "inverter_pin_charge";
    deck.netlist = hand_netlist(run, "INVx1 input charge over a slow edge up and down", hand_netlist_path("pin_charge"),
                                fmt::format("vin in 0 pwl(0 0 {0} 0 {1} {2} {3} {2} {4} 0)", deck::number(start),
                                            deck::number(start + ramp), vdd, deck::number(start + ramp + settle),
                                            deck::number(start + 2 * ramp + settle)));
    spice::Point point;
    point.tag = "edges";
    const double middle = start + ramp + settle, stop = middle + ramp + settle;
    point.analysis = fmt::format("tran 0.1p {} 0 0.5p", deck::number(stop));
    point.stop_time = stop;
    point.measures = {fmt::format("meas tran qup integ i(vin) from=0 to={}", deck::number(middle)),
                      fmt::format("meas tran qdown integ i(vin) from={} to={}", deck::number(middle), deck::number(stop))};
    point.expected = {"qup", "qdown"};
    deck.points.push_back(point);
    const auto measures = run_hand(run, deck).at(0);
    const double rise = std::fabs(measures.at("qup")) / vdd, fall = std::fabs(measures.at("qdown")) / vdd;
    const PinCapacitance& characterised = cell.capacitance.at("A");
    std::cout << fmt::format("  pin A: characterised rise {:.5f} fF, fall {:.5f} fF; slow edges give {:.5f} and {:.5f} fF\n",
                             characterised.rise * 1e15, characterised.fall * 1e15, rise * 1e15, fall * 1e15);

    // Hold both within 1 %, which a factor of 2 or a missing swing cannot meet
    EXPECT_LT(relative(characterised.rise, rise), 0.01);
    EXPECT_LT(relative(characterised.fall, fall), 0.01);
    EXPECT_GT(relative(characterised.rise, 2 * rise), 0.01);
    EXPECT_GT(relative(characterised.rise, 0.5 * rise), 0.01);
}
