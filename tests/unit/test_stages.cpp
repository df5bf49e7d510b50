// Channel-connected blocks of the driver cells and their DC tables
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <sstream>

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

const imtide::testing::ScratchArea kScratch("imtide_test_stages", "block test runs");

fs::path scratch(const std::string& name) { return kScratch.fresh(name); }

kit::Kit& asap7() {
    static kit::Kit kit = kit::Kit::open("asap7");
    return kit;
}

std::string text_of(const kit::Block& block) {
    std::string nets, gates;
    for (const std::string& net : block.nets) nets += (nets.empty() ? "" : " ") + net;
    for (const std::string& gate : block.gates) gates += (gates.empty() ? "" : " ") + gate;
    return "[" + nets + "] from [" + gates + "]";
}

std::vector<std::string> blocks_of(const std::string& cell) {
    std::vector<std::string> found;
    for (const kit::Block& block : asap7().blocks(asap7().cell(cell))) found.push_back(text_of(block));
    std::cout << "  " << cell << ":";
    for (const std::string& block : found) std::cout << " " << block;
    std::cout << "\n";
    return found;
}

// Plans of every arc of a kit cell, one line each
std::vector<std::string> plans_of(const std::string& name) {
    const kit::Cell cell = asap7().cell(name);
    const std::vector<std::string> inputs = signal_pins(cell, "INPUT");
    const std::string output = signal_pins(cell, "OUTPUT").at(0);
    std::vector<std::string> lines;
    for (const ArcSense& arc : sensitised_arcs(inputs, truth_table(asap7(), cell, inputs, output))) {
        const ArcPlan plan = plan_stages(asap7(), cell, inputs, output, arc);
        std::string line = arc.input + (arc.side.empty() ? "" : " when " + when_text(arc.side)) + ":";
        for (const StagePlan& stage : plan.stages) {
            line += fmt::format(" {} {}>{}{}", stage_name(stage.stage), stage.from, stage.to, stage.inverting ? " inverting" : "");
            if (stage.stage == Stage::last)
                line += fmt::format(" ({} {} for a low node)", stage.pin, stage.pin_for_low_node ? 1 : 0);
        }
        if (!plan.unforced.empty()) line += " unforced: " + plan.unforced;
        lines.push_back(line);
    }
    std::cout << "  " << name << ":\n";
    for (const std::string& line : lines) std::cout << "    " << line << "\n";
    return lines;
}

}  // namespace

// Blocks of the kit netlists of the R flavour. The internal nets take the
// first channel terminal at the cell's top level as their name.
TEST(KitBlocks, SingleBlockCells) {
    EXPECT_EQ(blocks_of("INVx1_ASAP7_75t_R"), std::vector<std::string>{"[Y] from [A]"});
    EXPECT_EQ(blocks_of("NAND2x1_ASAP7_75t_R"), std::vector<std::string>{"[Y n_m0_s] from [A B]"});
    const std::vector<std::string> aoi = blocks_of("AOI22x1_ASAP7_75t_R");
    ASSERT_EQ(aoi.size(), 1u);
    EXPECT_NE(aoi[0].find("] from [A1 A2 B1 B2]"), std::string::npos) << aoi[0];
}

TEST(KitBlocks, TwoBlockCells) {
    EXPECT_EQ(blocks_of("BUFx4_ASAP7_75t_R"), (std::vector<std::string>{"[Y] from [n_m0_s]", "[n_m0_s] from [A]"}));
    EXPECT_EQ(blocks_of("MAJx2_ASAP7_75t_R"),
              (std::vector<std::string>{"[Y] from [n_m0_d]", "[n_m0_d n_m0_s n_m10_d n_m1_d n_m8_d] from [A B C]"}));
    const std::vector<std::string> xor2 = blocks_of("XOR2x1_ASAP7_75t_R");
    ASSERT_EQ(xor2.size(), 2u);
    EXPECT_NE(xor2[0].find("] from [A B n_m0_d]"), std::string::npos) << xor2[0];
    EXPECT_EQ(xor2[1], "[n_m0_d n_m8_d] from [A B]");
}

// The internal node of BUFx4 spans both drains of its first block and the
// gates of its last; a pin's net holds its own port
TEST(KitBlocks, NetsHoldTheirTopLevelNodes) {
    const std::map<std::string, std::vector<std::string>> nets = asap7().nets(asap7().cell("BUFx4_ASAP7_75t_R"));
    ASSERT_TRUE(nets.count("n_m0_s") && nets.count("A") && nets.count("Y"));
    const std::vector<std::string>& node = nets.at("n_m0_s");
    std::cout << fmt::format("  n_m0_s holds {} nodes: {}\n", node.size(), fmt::join(node, " "));
    for (const char* name : {"n_m0_s", "n_m5_s", "n_m1_g", "n_m9_g"})
        EXPECT_TRUE(std::count(node.begin(), node.end(), name)) << name;
    EXPECT_TRUE(std::count(nets.at("A").begin(), nets.at("A").end(), "a"));
    EXPECT_FALSE(nets.count("vdd") || nets.count("vss") || nets.count("VDD")) << "a rail is listed as a net";
}

TEST(KitExpose, WritesACopyWithTheNodeAsAPort) {
    const kit::Cell cell = asap7().cell("BUFx4_ASAP7_75t_R");
    const std::string path = asap7().expose_node(cell, "n_m0_s", scratch("expose").string());
    std::ifstream in(path);
    std::string title, blank, header;
    std::getline(in, title);
    std::getline(in, blank);
    std::getline(in, header);
    std::cout << "  " << path << ": " << header << "\n";
    EXPECT_EQ(header, ".subckt BUFx4_ASAP7_75t_R__n_m0_s VSS VDD A Y n_m0_s");
    std::stringstream rest;
    rest << in.rdbuf();
    EXPECT_NE(rest.str().find("\nNM0 VSS N_M0_g N_M0_s VSS nmos_rvt"), std::string::npos) << "devices are not converted";
    EXPECT_NE(rest.str().find(".ends"), std::string::npos);
}

TEST(KitExpose, RefusesAPortAnUnknownNodeAndABadName) {
    const kit::Cell cell = asap7().cell("BUFx4_ASAP7_75t_R");
    const std::string folder = scratch("expose_bad").string();
    EXPECT_ERROR_NAMING(asap7().expose_node(cell, "A", folder), "BUFx4_ASAP7_75t_R", "A", "port");
    EXPECT_ERROR_NAMING(asap7().expose_node(cell, "y", folder), "port");
    EXPECT_ERROR_NAMING(asap7().expose_node(cell, "n_m99_s", folder), "no internal node n_m99_s");
    EXPECT_ERROR_NAMING(asap7().expose_node(cell, "n m0", folder), "'n m0' is not a node name");
    EXPECT_ERROR_NAMING(asap7().expose_node(cell, "", folder), "is not a node name");
}

// Arcs with their blocks. BUFx4 and MAJx2 pass every arc through an internal
// node; XOR2x1 does so only while the other pin is low.
TEST(CharStages, PlansOfEveryKind) {
    EXPECT_EQ(plans_of("INVx1_ASAP7_75t_R"), std::vector<std::string>{"A: single A>Y inverting"});
    EXPECT_EQ(plans_of("NAND2x1_ASAP7_75t_R"),
              (std::vector<std::string>{"A when B: single A>Y inverting", "B when A: single B>Y inverting"}));
    EXPECT_EQ(plans_of("BUFx4_ASAP7_75t_R"),
              std::vector<std::string>{"A: first A>n_m0_s inverting last n_m0_s>Y inverting (A 1 for a low node)"});
    EXPECT_EQ(plans_of("XOR2x1_ASAP7_75t_R"),
              (std::vector<std::string>{
                  "A when !B: first A>n_m0_d inverting last n_m0_d>Y inverting (A 1 for a low node)",
                  "A when B: single A>Y inverting",
                  "B when !A: first B>n_m0_d inverting last n_m0_d>Y inverting (B 1 for a low node)",
                  "B when A: single B>Y inverting"}));
    const std::vector<std::string> majority = plans_of("MAJx2_ASAP7_75t_R");
    ASSERT_EQ(majority.size(), 6u);
    EXPECT_EQ(majority[0], "A when B & !C: first A>n_m0_d inverting last n_m0_d>Y inverting (A 1 for a low node)");
    for (const std::string& line : majority) EXPECT_NE(line.find(" last n_m0_d>Y inverting"), std::string::npos) << line;
    for (const std::string& line : plans_of("AOI22x1_ASAP7_75t_R")) EXPECT_NE(line.find(": single "), std::string::npos) << line;
}

namespace {

// Cell record for a subcircuit of the made-up block netlist
kit::Cell made_up_cell(const std::string& name, const std::vector<std::string>& inputs) {
    kit::Cell cell;
    cell.name = name;
    cell.flavour = "R";
    cell.kit_netlist = (kRoot / "tests/cases/kit/block_cells.sp").string();
    cell.ports = {"VSS", "VDD"};
    cell.pins = {{"VSS", "INOUT", "GROUND"}, {"VDD", "INOUT", "POWER"}};
    for (const std::string& pin : inputs) {
        cell.ports.push_back(pin);
        cell.pins.push_back({pin, "INPUT", "SIGNAL"});
    }
    cell.ports.push_back("Y");
    cell.pins.push_back({"Y", "OUTPUT", "SIGNAL"});
    return cell;
}

ArcPlan made_up_plan(const std::string& name, const std::vector<std::string>& inputs, const ArcSense& arc) {
    const ArcPlan plan = plan_stages(asap7(), made_up_cell(name, inputs), inputs, "Y", arc);
    std::cout << "  " << name << ": " << plan.unforced << "\n";
    return plan;
}

}  // namespace

// An arc whose blocks cannot be forced gets its reason and one sweep through
// the whole cell, which sets its stop time and is never written
TEST(CharStages, UnforcedArcsNameTheirReason) {
    const ArcPlan chain = made_up_plan("MADE_CHAIN3", {"A"}, {"A", {}, true});
    EXPECT_NE(chain.unforced.find("MADE_CHAIN3 from A: internal node n2 follows the pin through more than one block"), std::string::npos);
    const ArcPlan two = made_up_plan("MADE_TWO_NODES", {"A"}, {"A", {}, false});
    EXPECT_NE(two.unforced.find("2 internal nodes follow the pin into the block that drives Y"), std::string::npos);
    const ArcPlan idle = made_up_plan("MADE_IDLE", {"A", "B"}, {"A", {{"B", false}}, true});
    EXPECT_NE(idle.unforced.find("MADE_IDLE from A when !B: the pin drives no gate of the block that drives Y"), std::string::npos);
    for (const ArcPlan* plan : {&chain, &two, &idle}) {
        ASSERT_EQ(plan->stages.size(), 1u);
        EXPECT_EQ(plan->stages[0].stage, Stage::through);
        EXPECT_EQ(plan->stages[0].from, "A");
        EXPECT_EQ(plan->stages[0].to, "Y");
    }

    // The pin of the idle cell's own arc is one block
    const ArcPlan own = made_up_plan("MADE_IDLE", {"A", "B"}, {"B", {{"A", false}}, true});
    EXPECT_TRUE(own.unforced.empty());
    ASSERT_EQ(own.stages.size(), 1u);
    EXPECT_EQ(own.stages[0].stage, Stage::single);
}

// Trapezoid rule over rising biases, checked by hand: (0.35 (1 + 2) / 2 + 0.35 (2 + 4) / 2) / 0.7
TEST(CharStages, SwingCapacitanceByHand) {
    EXPECT_NEAR(swing_capacitance({0, 0.35, 0.7}, {1e-15, 2e-15, 4e-15}), 2.25e-15, 1e-27);
    EXPECT_NEAR(swing_capacitance({0, 0.35, 0.7}, {4e-15, 2e-15, 1e-15}), 2.25e-15, 1e-27);
    EXPECT_NEAR(swing_capacitance({0, 0.1, 0.7}, {1e-15, 2e-15, 4e-15}), (0.05 * 3 + 0.3 * 6) / 0.7 * 1e-15, 1e-27);
    EXPECT_NEAR(swing_capacitance({0, 0.6, 0.7}, {1e-15, 2e-15, 4e-15}), (0.3 * 3 + 0.05 * 6) / 0.7 * 1e-15, 1e-27);
}

TEST(CharStages, SwingCapacitanceRefusesBadInput) {
    EXPECT_ERROR_NAMING(swing_capacitance({0, 0.35, 0.7}, {1e-15, 2e-15}), "3 biases for 2 values");
    EXPECT_ERROR_NAMING(swing_capacitance({0}, {1e-15}), "1 biases for 1 values");
    EXPECT_ERROR_NAMING(swing_capacitance({0, 0.7, 0.35}, {1e-15, 2e-15, 4e-15}), "must rise");
    EXPECT_ERROR_NAMING(swing_capacitance({0, 0.35, 0.7}, {1e-15, std::nan(""), 4e-15}), "not a number");
}

// The first block's rise and the last block's fall go with a rising node
// when the last block inverts, each Miller value unequal so that a swap shows
TEST(CharStages, NodeCapacitanceTakesOffTheMatchingMillerValues) {
    DcTable first, last;
    first.to = "n_m0_s";
    first.miller_rise = 0.1e-15;
    first.miller_fall = 0.2e-15;
    last.miller_rise = 0.4e-15;
    last.miller_fall = 0.8e-15;
    last.inverting = true;
    EXPECT_EQ(set_node_capacitance(first, last, {0, 0.7}, {2e-15, 2e-15}), "");
    EXPECT_NEAR(first.node_swing_capacitance, 2e-15, 1e-27);
    EXPECT_NEAR(first.node_rise, (2 - 0.1 - 0.8) * 1e-15, 1e-27);
    EXPECT_NEAR(first.node_fall, (2 - 0.2 - 0.4) * 1e-15, 1e-27);
    last.inverting = false;
    EXPECT_EQ(set_node_capacitance(first, last, {0, 0.7}, {2e-15, 2e-15}), "");
    EXPECT_NEAR(first.node_rise, (2 - 0.1 - 0.4) * 1e-15, 1e-27);
    EXPECT_NEAR(first.node_fall, (2 - 0.2 - 0.8) * 1e-15, 1e-27);
}

// A node that the Miller capacitances leave with nothing fails, just past zero
TEST(CharStages, NodeCapacitanceMustStayPositive) {
    DcTable first, last;
    first.to = "n_m0_s";
    first.miller_rise = first.miller_fall = 0.5e-15;
    last.miller_rise = last.miller_fall = 0.5e-15;
    EXPECT_EQ(set_node_capacitance(first, last, {0, 0.7}, {1.001e-15, 1.001e-15}), "");
    const std::string failure = set_node_capacitance(first, last, {0, 0.7}, {0.999e-15, 0.999e-15});
    std::cout << "  " << failure << "\n";
    EXPECT_NE(failure.find("node n_m0_s takes 0.999 fF"), std::string::npos) << failure;
    last.miller_fall = 0.502e-15;
    last.inverting = true;
    EXPECT_NE(set_node_capacitance(first, last, {0, 0.7}, {1.001e-15, 1.001e-15}).find("rising"), std::string::npos)
        << "only the rising value goes below zero";
}

TEST(CharStages, NodeBiasesSpanTheRails) {
    const Grid grid = read_grid((kRoot / "tests/cases/liberty/grid.toml").string());
    const std::vector<double> biases = node_biases(grid, 0.7);
    EXPECT_EQ(biases.size(), 11u);
    EXPECT_EQ(biases.front(), 0.0);
    EXPECT_EQ(biases.back(), 0.7);
    Grid off = grid;
    off.output_low = -0.25;
    off.output_step = 0.3;
    EXPECT_ERROR_NAMING(node_biases(off, 0.7), "both rails");
}

// Hand checks of the BUFx4 blocks against decks written here, with the
// internal node brought out by a copy of the subcircuit that the test makes

namespace {

struct BufferRun {
    std::unique_ptr<deck::Setting> setting;
    kit::Corner corner;
    Grid grid;
    Outcome outcome;
    std::vector<std::string> init;
    std::string hand_netlist;   // the converted netlist and the copy with N_M0_S as a port
};

const BufferRun& buffer_run() {
    static std::unique_ptr<BufferRun> run;
    static std::exception_ptr failure;
    if (failure) std::rethrow_exception(failure);
    if (run) return *run;
    try {
        auto made = std::make_unique<BufferRun>();
        const fs::path build = scratch("buffer_run");
        made->setting = std::make_unique<deck::Setting>(
            deck::Setting{asap7(), kRoot.string(), build.string(), (kRoot / "templates").string()});
        made->corner = asap7().corner("tt");
        made->grid = read_grid((kRoot / "tests/cases/liberty/buffer_grid.toml").string());
        made->init = deck::runner_init(*made->setting);
        spice::RunnerOptions runner;
        runner.root = kRoot.string();
        runner.build = build.string();
        runner.jobs = 2;
        runner.label = "char buffer";
        runner.use_cache = false;
        runner.init = made->init;
        std::cout << "  characterising BUFx4_ASAP7_75t_R at tt in " << build.string() << "\n";
        made->outcome = characterise(*made->setting, made->corner, {"BUFx4_ASAP7_75t_R"}, made->grid, "stagetest", runner);

        // Copy the top subcircuit under another name, with the node as a fifth port
        const fs::path hand = scratch("buffer_hand");
        const kit::Cell cell = asap7().cell("BUFx4_ASAP7_75t_R");
        const std::string converted = asap7().convert_netlist(cell, (hand / "converted").string());
        std::ifstream in(converted);
        std::string line, copy;
        bool inside = false;
        while (std::getline(in, line)) {
            if (line.rfind(".subckt BUFx4_ASAP7_75t_R ", 0) == 0) {
                inside = true;
                copy += ".subckt hand_buffer VSS VDD A Y N_M0_S\n";
                continue;
            }
            if (!inside) continue;
            copy += line + "\n";
            if (line.rfind(".ends", 0) == 0) break;
        }
        if (copy.find(".ends") == std::string::npos) throw std::runtime_error("no BUFx4 subcircuit in " + converted);
        const std::string copy_path = (hand / "hand_buffer.sp").string();
        std::ofstream(copy_path) << "* BUFx4 with its internal node as a port\n" << copy;
        made->hand_netlist = fmt::format(".include \"{}\"\n.include \"{}\"", converted, copy_path);
        run = std::move(made);
    } catch (...) {
        failure = std::current_exception();
        throw;
    }
    return *run;
}

const DcTable& block_of(const BufferRun& run, Stage stage) {
    const CellData& cell = run.outcome.data.cells.at(0);
    for (const DcTable& table : cell.dc)
        if (table.stage == stage) return table;
    throw std::runtime_error("no " + stage_name(stage) + " block");
}

size_t index_of(const std::vector<double>& axis, double value) {
    for (size_t k = 0; k < axis.size(); ++k)
        if (std::fabs(axis[k] - value) < 1e-9) return k;
    throw std::runtime_error(fmt::format("no level {:g} V on the axis", value));
}

// Operating points of the hand copy, each with its sources; returns the named measures
std::vector<std::map<std::string, double>> hand_points(const BufferRun& run, const std::string& name, const std::string& sources,
                                                       const std::vector<std::pair<std::string, std::vector<std::pair<std::string, double>>>>& points,
                                                       const std::vector<std::string>& measures, const std::string& analysis = "op") {
    spice::Deck deck;
    deck.name = name;
    deck.netlist = fmt::format("* {}\n.include \"{}\"\n{}\n.temp {}\nvdd vdd 0 {}\n{}\nxbuf 0 vdd a y n hand_buffer\n", name,
                               run.corner.model_file, run.hand_netlist, run.corner.header.temperature, run.corner.header.voltage,
                               sources);
    for (const auto& [tag, params] : points) {
        spice::Point point;
        point.tag = tag;
        point.params = params;
        point.analysis = analysis;
        for (const std::string& measure : measures) {
            point.measures.push_back(fmt::format("let {0} = {1}", measure.substr(0, measure.find('=')), measure.substr(measure.find('=') + 1)));
            point.measures.push_back("print " + measure.substr(0, measure.find('=')));
            point.expected.push_back(measure.substr(0, measure.find('=')));
        }
        deck.points.push_back(point);
    }
    const fs::path build = scratch("hand_" + name);
    spice::RunnerOptions options;
    options.root = kRoot.string();
    options.build = build.string();
    options.jobs = 1;
    options.label = name;
    options.use_cache = false;
    options.init = run.init;
    std::cout << "  hand deck " << name << ":\n" << deck.netlist;
    std::vector<std::map<std::string, double>> found;
    const std::vector<std::vector<spice::Result>> results = spice::run({deck}, options);
    for (const spice::Result& result : results.at(0)) {
        if (!result.ok) throw std::runtime_error("hand point failed: " + result.failure);
        found.push_back(result.measures);
    }
    return found;
}

double relative(double found, double wanted) { return std::fabs(found - wanted) / std::fabs(wanted); }

}  // namespace

TEST(CharBuffer, TwoBlocksThroughTheInternalNode) {
    const BufferRun& run = buffer_run();
    for (const std::string& failure : run.outcome.failures) std::cout << "  failure: " << failure << "\n";
    ASSERT_TRUE(run.outcome.failures.empty());
    const CellData& cell = run.outcome.data.cells.at(0);
    EXPECT_TRUE(cell.misses.empty());
    EXPECT_TRUE(cell.unforced.empty());
    ASSERT_EQ(cell.dc.size(), 2u);
    const DcTable &first = block_of(run, Stage::first), &last = block_of(run, Stage::last);
    EXPECT_EQ(first.from, "A");
    EXPECT_EQ(first.to, "n_m0_s");
    EXPECT_EQ(last.from, "n_m0_s");
    EXPECT_EQ(last.to, "Y");
    EXPECT_TRUE(first.inverting);
    EXPECT_TRUE(last.inverting);
    std::cout << fmt::format("  node n_m0_s: {:.4f} fF over its swing, {:.4f} fF rising and {:.4f} fF falling less the Miller "
                             "capacitances; Miller of the last block {:.4f} / {:.4f} fF\n",
                             first.node_swing_capacitance * 1e15, first.node_rise * 1e15, first.node_fall * 1e15,
                             last.miller_rise * 1e15, last.miller_fall * 1e15);
    EXPECT_GT(first.node_rise, 0);
    EXPECT_GT(first.node_fall, 0);
}

// The last block is held to the kit cell's own operating point with the
// internal node and Y forced, at both senses, and is far from the current
// through both blocks with the pin at the same voltage
TEST(CharBuffer, LastBlockMatchesAnOperatingPoint) {
    const BufferRun& run = buffer_run();
    const DcTable& last = block_of(run, Stage::last);
    const double vdd = run.corner.header.voltage, middle = 0.5 * vdd;
    const size_t column = index_of(last.output_voltage, middle);

    // The pin holds the node's side: high below half the supply, low from there up
    const auto forced = hand_points(run, "buffer_last_block", ".param vn=0 va=0\nva a 0 {va}\nvn n 0 {vn}\nvy y 0 " + deck::number(middle),
                                    {{"node_low", {{"vn", 0.0}, {"va", vdd}}},
                                     {"node_middle", {{"vn", middle}, {"va", 0.0}}},
                                     {"node_high", {{"vn", vdd}, {"va", 0.0}}}},
                                    {"iy=i(vy)"});
    const auto through = hand_points(run, "buffer_through_pin", fmt::format("va a 0 {0}\nvy y 0 {0}", deck::number(middle)),
                                     {{"pin_middle", {}}}, {"iy=i(vy)"});
    const double low = last.current[index_of(last.input_voltage, 0)][column];
    const double mid = last.current[index_of(last.input_voltage, middle)][column];
    const double high = last.current[index_of(last.input_voltage, vdd)][column];
    std::cout << fmt::format("  out of Y at {:.3f} V: node 0 V table {:.5e} A hand {:.5e} A; node {:.3f} V table {:.5e} A hand {:.5e} A; "
                             "node VDD table {:.5e} A hand {:.5e} A; pin at {:.3f} V through both blocks {:.5e} A\n",
                             middle, low, forced[0].at("iy"), middle, mid, forced[1].at("iy"), high, forced[2].at("iy"), middle,
                             through[0].at("iy"));
    EXPECT_GT(low, 0) << "the pull-up sources current out of Y";
    EXPECT_LT(high, 0) << "the pull-down sinks current into Y";
    EXPECT_LT(relative(low, forced[0].at("iy")), 0.001);
    EXPECT_LT(relative(high, forced[2].at("iy")), 0.001);
    EXPECT_LT(relative(mid, forced[1].at("iy")), 0.01) << "the middle of the swing";
    EXPECT_GT(std::fabs(mid - through[0].at("iy")), 0.2 * std::fabs(through[0].at("iy"))) << "the table describes both blocks";
}

TEST(CharBuffer, FirstBlockMatchesAnOperatingPoint) {
    const BufferRun& run = buffer_run();
    const DcTable& first = block_of(run, Stage::first);
    const double vdd = run.corner.header.voltage, middle = 0.5 * vdd;
    const size_t column = index_of(first.output_voltage, middle);
    const auto forced = hand_points(run, "buffer_first_block", ".param va=0\nva a 0 {va}\nvn n 0 " + deck::number(middle),
                                    {{"pin_low", {{"va", 0.0}}}, {"pin_high", {{"va", vdd}}}}, {"inode=i(vn)"});
    const double low = first.current[index_of(first.input_voltage, 0)][column];
    const double high = first.current[index_of(first.input_voltage, vdd)][column];
    std::cout << fmt::format("  out of the node at {:.3f} V: pin 0 V table {:.5e} A hand {:.5e} A; pin VDD table {:.5e} A hand {:.5e} A\n",
                             middle, low, forced[0].at("inode"), high, forced[1].at("inode"));
    EXPECT_GT(low, 0);
    EXPECT_LT(high, 0);
    EXPECT_LT(relative(low, forced[0].at("inode")), 0.01);
    EXPECT_LT(relative(high, forced[1].at("inode")), 0.01);
}

// The node's charge over its swing from slow ramps of the node, up and back
// down, with the pin and Y held as the characteriser holds them on each half
// of the swing. The first block's conduction is the same on the way up and
// down, so half the difference of the two charges is the capacitive charge.
TEST(CharBuffer, NodeCapacitanceMatchesItsCharge) {
    const BufferRun& run = buffer_run();
    const DcTable& first = block_of(run, Stage::first);
    const double vdd = run.corner.header.voltage, half = 0.5 * vdd, ramp = 200e-12, hold = 50e-12;
    double charge = 0;
    for (bool upper : {false, true}) {
        // Pin high and Y high hold the node's low half, pin low and Y low its high half
        const double from = upper ? half : 0.0, to = upper ? vdd : half;
        const double pin = upper ? 0.0 : vdd, out = upper ? 0.0 : vdd;
        const double t1 = hold, t2 = t1 + ramp, t3 = t2 + hold, t4 = t3 + ramp, stop = t4 + hold;
        spice::Deck deck;
        deck.name = upper ? "buffer_node_upper" : "buffer_node_lower";
        deck.netlist = fmt::format("* {}\n.include \"{}\"\n{}\n.temp {}\nvdd vdd 0 {}\nva a 0 {}\nvy y 0 {}\n"
                                   "vn n 0 pwl(0 {} {} {} {} {} {} {} {} {})\nxbuf 0 vdd a y n hand_buffer\n",
                                   deck.name, run.corner.model_file, run.hand_netlist, run.corner.header.temperature, vdd,
                                   deck::number(pin), deck::number(out), deck::number(from), deck::number(t1),
                                   deck::number(from), deck::number(t2), deck::number(to), deck::number(t3), deck::number(to),
                                   deck::number(t4), deck::number(from));
        spice::Point point;
        point.tag = "ramps";
        point.analysis = fmt::format("tran 0.1p {} 0 0.5p", deck::number(stop));
        point.stop_time = stop;
        point.measures = {fmt::format("meas tran qup integ i(vn) from={} to={}", deck::number(t1), deck::number(t2)),
                          fmt::format("meas tran qdown integ i(vn) from={} to={}", deck::number(t3), deck::number(t4))};
        point.expected = {"qup", "qdown"};
        deck.points.push_back(point);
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
        const spice::Result result = results.at(0).at(0);
        ASSERT_TRUE(result.ok) << result.failure;

        // Charge into the node is the negative of the source's branch current
        const double up = -result.measures.at("qup"), down = -result.measures.at("qdown");
        std::cout << fmt::format("  {} half: {:.4f} fC up, {:.4f} fC down, {:.4f} fC stored\n", upper ? "upper" : "lower", up * 1e15,
                                 down * 1e15, 0.5 * (up - down) * 1e15);
        charge += 0.5 * (up - down);
    }
    const double hand = charge / vdd;
    std::cout << fmt::format("  node n_m0_s over its swing: characterised {:.4f} fF, slow ramps {:.4f} fF\n",
                             first.node_swing_capacitance * 1e15, hand * 1e15);
    EXPECT_LT(relative(first.node_swing_capacitance, hand), 0.03);
    EXPECT_GT(relative(first.node_swing_capacitance, 2 * hand), 0.03);
    EXPECT_GT(relative(first.node_rise, hand), 0.03) << "the Miller capacitances are not taken off";
}

// The Miller capacitance of a stacked block falls with frequency, so the
// file states the 1 GHz at which it is taken: NAND2x1 at ss from A with B
// high and the output held high, the block deck's own point against the
// same deck at 10 MHz
TEST(CharStages, MillerCapacitanceDependsOnFrequency) {
    const fs::path build = scratch("miller");
    const deck::Setting setting{asap7(), kRoot.string(), build.string(), (kRoot / "templates").string()};
    const kit::Corner corner = asap7().corner("ss");
    const Grid grid = read_grid((kRoot / "tests/cases/liberty/inverter_grid.toml").string());
    const kit::Cell cell = asap7().cell("NAND2x1_ASAP7_75t_R");
    StageDeckSpec spec;
    spec.cell = cell;
    spec.inputs = {"A", "B"};
    spec.output = "Y";
    spec.netlist = asap7().convert_netlist(cell, (build / "netlists").string());
    spec.plan.stage = Stage::single;
    spec.plan.from = "A";
    spec.plan.to = "Y";
    spec.plan.inverting = true;
    spec.plan.held = {{"B", true}};
    spice::Deck deck = stage_deck(setting, corner, spec, grid);
    auto high = std::find_if(deck.points.begin(), deck.points.end(), [](const spice::Point& point) { return point.tag == "miller_high"; });
    ASSERT_NE(high, deck.points.end());
    const spice::Point fast_point = *high;
    spice::Point slow = fast_point;
    EXPECT_NE(slow.analysis.find(deck::number(kMillerFrequency)), std::string::npos) << slow.analysis;
    slow.tag = "miller_high_10MHz";
    slow.analysis = "ac lin 1 1e7 1e7";
    slow.measures = {"let cm = abs(imag(vforce#branch)) / (2 * pi * 1e7)", "print cm"};
    deck.points = {fast_point, slow};

    spice::RunnerOptions options;
    options.root = kRoot.string();
    options.build = build.string();
    options.jobs = 1;
    options.label = "miller";
    options.use_cache = false;
    options.init = deck::runner_init(setting);
    const std::vector<std::vector<spice::Result>> results = spice::run({deck}, options);
    ASSERT_TRUE(results.at(0).at(0).ok && results.at(0).at(1).ok);
    const double fast = results[0][0].measures.at("cm"), slower = results[0][1].measures.at("cm");
    std::cout << fmt::format("  NAND2x1_ASAP7_75t_R at ss, A with B high, output held high: {:.4f} fF at 1 GHz, {:.4f} fF at 10 MHz\n",
                             fast * 1e15, slower * 1e15);
    EXPECT_GT(fast, 0);
    EXPECT_LT(fast, 0.5 * slower);
}

// One arc of each kind, its blocks read back from the written Liberty and
// held to operating points of a copy of the kit subcircuit that the test
// writes, with the internal node as a port where the arc has two blocks

namespace {

struct KindArc {
    std::string cell, pin;
    State side;
    size_t blocks = 1;
};

const std::vector<KindArc>& kind_arcs() {
    static const std::vector<KindArc> arcs = {
        {"INVx1_ASAP7_75t_R", "A", {}, 1},
        {"INVx2_ASAP7_75t_R", "A", {}, 1},
        {"BUFx4_ASAP7_75t_R", "A", {}, 2},
        {"NAND2x1_ASAP7_75t_R", "B", {{"A", true}}, 1},
        {"AOI22x1_ASAP7_75t_R", "B1", {{"A1", false}, {"A2", false}, {"B2", true}}, 1},
        {"XOR2x1_ASAP7_75t_R", "A", {{"B", true}}, 1},
        {"XOR2x1_ASAP7_75t_R", "A", {{"B", false}}, 2},
        {"MAJx2_ASAP7_75t_R", "A", {{"B", true}, {"C", false}}, 2},
    };
    return arcs;
}

struct KindRun {
    std::string liberty;
    kit::Corner corner;
    std::vector<std::string> init;
    fs::path hand;
};

// One characterisation of every kind at tt, written as Liberty
const KindRun& kind_run() {
    static std::unique_ptr<KindRun> run;
    static std::exception_ptr failure;
    if (failure) std::rethrow_exception(failure);
    if (run) return *run;
    try {
        auto made = std::make_unique<KindRun>();
        const fs::path build = scratch("kind_run");
        const deck::Setting setting{asap7(), kRoot.string(), build.string(), (kRoot / "templates").string()};
        made->corner = asap7().corner("tt");
        made->init = deck::runner_init(setting);
        made->hand = scratch("kind_hand");
        spice::RunnerOptions runner;
        runner.root = kRoot.string();
        runner.build = build.string();
        runner.jobs = 2;
        runner.label = "char kinds";
        runner.use_cache = false;
        runner.init = made->init;
        std::vector<std::string> cells;
        for (const KindArc& arc : kind_arcs())
            if (std::find(cells.begin(), cells.end(), arc.cell) == cells.end()) cells.push_back(arc.cell);
        std::cout << "  characterising " << cells.size() << " kinds at tt in " << build.string() << "\n";
        const Outcome outcome = characterise(setting, made->corner, cells,
                                             read_grid((kRoot / "tests/cases/liberty/buffer_grid.toml").string()), "kindtest", runner);
        for (const std::string& failed : outcome.failures) std::cout << "  failure: " << failed << "\n";
        if (!outcome.failures.empty()) throw std::runtime_error("the characterisation of the kinds failed");
        CornerData data = outcome.data;
        for (CellData& cell : data.cells) cell.misses.clear();   // the coarse grid misses between points; only the blocks are read
        made->liberty = format::write_liberty(data, "imtide_kinds");
        run = std::move(made);
    } catch (...) {
        failure = std::current_exception();
        throw;
    }
    return *run;
}

std::vector<double> numbers_of(const std::string& group, const std::string& key) {
    const size_t start = group.find(key + " (");
    if (start == std::string::npos) throw std::runtime_error("no " + key);
    const size_t open = group.find('(', start), close = group.find(");", open);
    std::string body = group.substr(open + 1, close - open - 1);
    for (char& c : body)
        if (c == '"' || c == '\\' || c == '\n') c = ' ';
    std::vector<double> numbers;
    std::stringstream stream(body);
    std::string item;
    while (std::getline(stream, item, ',')) numbers.push_back(std::stod(item));
    return numbers;
}

// The written blocks of one arc: its timing group, then each ccsn group in order
std::vector<std::string> written_blocks(const std::string& liberty, const KindArc& arc) {
    const size_t start = liberty.find("  cell (" + arc.cell + ") {");
    if (start == std::string::npos) throw std::runtime_error("no cell " + arc.cell);
    const size_t end = liberty.find("\n  cell (", start + 1);
    const std::string cell = liberty.substr(start, end == std::string::npos ? std::string::npos : end - start);
    const std::string when = arc.side.empty() ? "" : "when : \"" + when_text(arc.side) + "\";";
    for (const std::string& timing : imtide::testing::groups_of(cell, "      timing () {", "      ")) {
        if (timing.find("related_pin : \"" + arc.pin + "\";") == std::string::npos) continue;
        if (when.empty() ? timing.find("when : ") != std::string::npos : timing.find(when) == std::string::npos) continue;
        std::vector<std::string> blocks;
        for (size_t at = timing.find("        ccsn_"); at != std::string::npos; at = timing.find("        ccsn_", at + 1))
            blocks.push_back(timing.substr(at, timing.find("\n        }\n", at) - at));
        return blocks;
    }
    throw std::runtime_error("no timing group of " + arc.cell + " from " + arc.pin + " " + when);
}

// Entry of a written dc_current at an input and output voltage, in A
double entry(const std::string& block, double input, double output) {
    const std::vector<double> inputs = numbers_of(block, "index_1"), outputs = numbers_of(block, "index_2");
    const std::vector<double> values = numbers_of(block, "values");
    const size_t i = index_of(inputs, input), k = index_of(outputs, output);
    return values.at(i * outputs.size() + k) * 1e-3;
}

// Copy of a cell's top subcircuit named hand_CELL, with the node as one more port when given
std::string hand_copy(const KindRun& run, const std::string& name, const std::string& node) {
    const kit::Cell cell = asap7().cell(name);
    const std::string converted = asap7().convert_netlist(cell, (run.hand / "converted").string());
    std::ifstream in(converted);
    std::string line, copy;
    bool inside = false;
    while (std::getline(in, line)) {
        if (line.rfind(".subckt " + name + " ", 0) == 0) {
            inside = true;
            copy += ".subckt hand_" + name + line.substr(8 + name.size()) + (node.empty() ? "" : " " + node) + "\n";
            continue;
        }
        if (!inside) continue;
        copy += line + "\n";
        if (line.rfind(".ends", 0) == 0) break;
    }
    const std::string path = (run.hand / ("hand_" + name + (node.empty() ? "" : "_" + node) + ".sp")).string();
    std::ofstream(path) << "* " << name << " copied by the test\n" << copy;
    return fmt::format(".include \"{}\"\n.include \"{}\"", converted, path);
}

// Current out of `out` at operating points of the hand copy
std::vector<double> hand_currents(const KindRun& run, const std::string& name, const std::string& text,
                                  const std::vector<std::vector<std::pair<std::string, double>>>& points) {
    spice::Deck deck;
    deck.name = name;
    deck.netlist = text;
    for (const auto& params : points) {
        spice::Point point;
        point.tag = fmt::format("point{}", deck.points.size());
        point.params = params;
        point.analysis = "op";
        point.measures = {"let iout = i(vout)", "print iout"};
        point.expected = {"iout"};
        deck.points.push_back(point);
    }
    spice::RunnerOptions options;
    options.root = kRoot.string();
    options.build = scratch("hand_" + name).string();
    options.jobs = 1;
    options.label = name;
    options.use_cache = false;
    options.init = run.init;
    std::cout << "  hand deck " << name << ":\n" << deck.netlist;
    const std::vector<std::vector<spice::Result>> results = spice::run({deck}, options);
    std::vector<double> currents;
    for (const spice::Result& result : results.at(0)) {
        if (!result.ok) throw std::runtime_error("hand point failed: " + result.failure);
        currents.push_back(result.measures.at("iout"));
    }
    return currents;
}

}  // namespace

class CharKindBlocks : public ::testing::TestWithParam<size_t> {};

// The pin (or the node, for a last block) at each rail with the block's
// output forced to half the supply, and at the rail that the block drives
// away from. Each entry must come within 0.5 %, which neither a swapped sign,
// swapped rows or columns nor the other block can meet.
TEST_P(CharKindBlocks, WrittenTablesMatchOperatingPoints) {
    const KindRun& run = kind_run();
    const KindArc& arc = kind_arcs().at(GetParam());
    const double vdd = run.corner.header.voltage, middle = 0.5 * vdd;
    const std::vector<std::string> blocks = written_blocks(run.liberty, arc);
    ASSERT_EQ(blocks.size(), arc.blocks) << arc.cell << " from " << arc.pin;
    const kit::Cell cell = asap7().cell(arc.cell);
    const std::string head = fmt::format(".include \"{}\"", run.corner.model_file);
    const std::string tag = fmt::format("{}_{}{}", arc.cell, arc.pin, arc.side.empty() ? "" : "_" + std::to_string(GetParam()));

    for (size_t b = 0; b < blocks.size(); ++b) {
        const std::string& block = blocks[b];
        const bool last = block.rfind("        ccsn_last_stage", 0) == 0;
        ASSERT_EQ(last, b == 1) << "block " << b << " of " << arc.cell;
        ASSERT_NE(block.find("is_inverting : true;"), std::string::npos) << "every block of these kinds inverts";

        // Wire the copy: a first block drives the node, a last block is driven from it
        const std::string node = blocks.size() == 2 ? asap7().blocks(cell).at(1).nets.at(0) : "";
        std::string wiring = "x" + arc.cell;
        for (const std::string& port : cell.ports) {
            if (port == "VSS") wiring += " 0";
            else if (port == "VDD") wiring += " vdd";
            else if (port == arc.pin) wiring += " pin";
            else if (port == signal_pins(cell, "OUTPUT").at(0)) wiring += blocks.size() == 2 && !last ? " free" : " out";
            else wiring += fmt::format(" {}", arc.side.at(port) ? "vdd" : "0");
        }
        if (!node.empty()) wiring += last ? " in" : " out";
        wiring += " hand_" + arc.cell;
        const std::string sources = last ? ".param vpin=0 vin=0 vout=0\nvpin pin 0 {vpin}\nvin in 0 {vin}\n"
                                         : ".param vpin=0 vout=0\nvpin pin 0 {vpin}\n";
        const std::string text = fmt::format("* {} block {}\n{}\n{}\n.temp {}\nvdd vdd 0 {}\n{}vout out 0 {{vout}}\n{}\n", arc.cell,
                                             b, head, hand_copy(run, arc.cell, node), run.corner.header.temperature, vdd, sources,
                                             wiring);

        // Input low and high at the middle, then input low with the output
        // held at 0 V and input high with it at VDD. A last block's pin holds
        // the node's side: high for a low node, since every first block inverts.
        const std::vector<std::pair<double, double>> points = {{0, middle}, {vdd, middle}, {0, 0}, {vdd, vdd}};
        std::vector<std::vector<std::pair<std::string, double>>> params;
        for (const auto& [input, output] : points)
            params.push_back(last ? std::vector<std::pair<std::string, double>>{{"vin", input}, {"vpin", input > 0 ? 0.0 : vdd}, {"vout", output}}
                                  : std::vector<std::pair<std::string, double>>{{"vpin", input}, {"vout", output}});
        const std::vector<double> hand = hand_currents(run, fmt::format("{}_{}", tag, last ? "last" : "block" + std::to_string(b)), text, params);
        const std::string role = last ? "last" : (blocks.size() == 2 ? "first" : "only");
        for (size_t p = 0; p < points.size(); ++p) {
            const double written = entry(block, points[p].first, points[p].second);
            std::cout << fmt::format("  {} from {} {}: {} block, input {:.3f} V, output {:.3f} V: Liberty {:.5e} A, operating point "
                                     "{:.5e} A ({:+.3f} %)\n",
                                     arc.cell, arc.pin, when_text(arc.side), role, points[p].first, points[p].second, written, hand[p],
                                     100 * (written - hand[p]) / hand[p]);
            EXPECT_LT(relative(written, hand[p]), 0.005) << role << " block, point " << p;
        }
        EXPECT_GT(entry(block, 0, middle), 0);
        EXPECT_LT(entry(block, vdd, middle), 0);
    }
}

INSTANTIATE_TEST_SUITE_P(Tt, CharKindBlocks, ::testing::Range<size_t>(0, 8), [](const ::testing::TestParamInfo<size_t>& info) {
    const KindArc& arc = kind_arcs().at(info.param);
    std::string name = arc.cell.substr(0, arc.cell.find('_')) + "_" + arc.pin;
    for (const auto& [pin, level] : arc.side) name += "_" + pin + (level ? "1" : "0");
    return name;
});

// The internal node of BUFx4 overshoots the rails on a fast input edge, and
// the written input axis of the last block must hold it
TEST(CharBuffer, InternalNodeStaysOnTheInputAxis) {
    const BufferRun& run = buffer_run();
    const DcTable& last = block_of(run, Stage::last);
    const double vdd = run.corner.header.voltage;
    for (double slew : {5e-12, 20e-12}) {
        const double ramp = slew / 0.8, start = 20e-12, fall = start + ramp + 200e-12, stop = fall + ramp + 200e-12;
        spice::Deck deck;
        deck.name = fmt::format("buffer_node_overshoot_{:g}ps", slew * 1e12);
        deck.netlist = fmt::format("* {}\n.include \"{}\"\n{}\n.temp {}\nvdd vdd 0 {}\nva a 0 pwl(0 0 {} 0 {} {} {} {} {} 0)\n"
                                   "cy y 0 4f\nxbuf 0 vdd a y n hand_buffer\n",
                                   deck.name, run.corner.model_file, run.hand_netlist, run.corner.header.temperature, vdd,
                                   deck::number(start), deck::number(start + ramp), vdd, deck::number(fall), vdd,
                                   deck::number(fall + ramp));
        spice::Point point;
        point.tag = "edges";
        point.analysis = fmt::format("tran 0.05p {} 0 0.2p", deck::number(stop));
        point.stop_time = stop;
        // A rising pin first kicks the node above VDD through the gate to drain
        // capacitance before the pull-down takes it, and a falling pin below 0
        point.measures = {fmt::format("meas tran nhigh max v(n) from={} to={}", deck::number(start), deck::number(fall)),
                          fmt::format("meas tran nlow min v(n) from={} to={}", deck::number(fall), deck::number(stop))};
        point.expected = {"nhigh", "nlow"};
        deck.points.push_back(point);
        spice::RunnerOptions options;
        options.root = kRoot.string();
        options.build = scratch("hand_" + deck.name).string();
        options.jobs = 1;
        options.label = deck.name;
        options.use_cache = false;
        options.init = run.init;
        const std::vector<std::vector<spice::Result>> results = spice::run({deck}, options);
        const spice::Result& result = results.at(0).at(0);
        ASSERT_TRUE(result.ok) << result.failure;
        const double high = result.measures.at("nhigh"), low = result.measures.at("nlow");
        std::cout << fmt::format("  {:g} ps input edges: n_m0_s from {:.4f} V to {:.4f} V on a {:.2f} V supply; input axis {:.3f} to {:.3f} V\n",
                                 slew * 1e12, low, high, vdd, last.input_voltage.front(), last.input_voltage.back());
        EXPECT_GT(high, vdd) << "no overshoot above VDD";
        EXPECT_LT(low, 0) << "no undershoot below 0 V";
        EXPECT_GT(high, last.input_voltage.front());
        EXPECT_LT(high, last.input_voltage.back());
        EXPECT_GT(low, last.input_voltage.front());
    }
}
