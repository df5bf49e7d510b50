// Logic state and operating point tests
#include <algorithm>
#include <cctype>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <optional>
#include <sstream>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <unistd.h>

#include "common/error.h"
#include "support.h"
#include "kit/kit.h"
#include "spice/spice.h"

namespace fs = std::filesystem;
using namespace imtide;

namespace {

const std::string root = IMTIDE_ROOT;
const std::string made_up_netlist = root + "/tests/cases/kit/logic_cells.sp";

using Levels = std::map<std::string, bool>;

const kit::Kit& asap7() {
    static const kit::Kit kit = kit::Kit::open("asap7");
    return kit;
}

// Cell record for a subcircuit of the made-up netlist
kit::Cell made_up_cell(const std::string& name, const std::vector<std::string>& inputs) {
    kit::Cell cell;
    cell.name = name;
    cell.flavour = "R";
    cell.kit_netlist = made_up_netlist;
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

std::string show(const Levels& levels) {
    std::string text;
    for (const auto& [name, level] : levels) text += fmt::format("{}{}={}", text.empty() ? "" : " ", name, level ? 1 : 0);
    return text;
}

fs::path scratch_root() {
    return fs::temp_directory_path() / fmt::format("imtide_test_logic_{}", getpid());
}

// Remove the scratch folders after a clean pass, and keep them for the logs otherwise
class ScratchCleanup : public ::testing::Environment {
public:
    void TearDown() override {
        if (::testing::UnitTest::GetInstance()->Passed())
            fs::remove_all(scratch_root());
        else if (fs::exists(scratch_root()))
            std::cout << "logic test runs are kept in " << scratch_root().string() << "\n";
    }
};

[[maybe_unused]] auto* const kCleanup = ::testing::AddGlobalTestEnvironment(new ScratchCleanup);

fs::path scratch(const std::string& name) {
    fs::path path = scratch_root() / name;
    fs::remove_all(path);
    fs::create_directories(path);
    return path;
}

std::string read_text(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// Input pins in port order
std::vector<std::string> input_pins(const kit::Cell& cell) {
    std::vector<std::string> pins;
    for (const std::string& port : cell.ports)
        for (const kit::Pin& pin : cell.pins)
            if (pin.name == port && pin.direction == "INPUT" && pin.use == "SIGNAL") pins.push_back(port);
    return pins;
}

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// Logic functions of the seven kinds, written from their names
struct Kind {
    std::string cell;
    std::function<bool(const Levels&)> output;
};

const std::vector<Kind> kinds = {
    {"INVx1_ASAP7_75t_R", [](const Levels& in) { return !in.at("A"); }},
    {"INVx2_ASAP7_75t_R", [](const Levels& in) { return !in.at("A"); }},
    {"BUFx4_ASAP7_75t_R", [](const Levels& in) { return in.at("A"); }},
    {"NAND2x1_ASAP7_75t_R", [](const Levels& in) { return !(in.at("A") && in.at("B")); }},
    {"AOI22x1_ASAP7_75t_R",
     [](const Levels& in) { return !((in.at("A1") && in.at("A2")) || (in.at("B1") && in.at("B2"))); }},
    {"XOR2x1_ASAP7_75t_R", [](const Levels& in) { return in.at("A") != in.at("B"); }},
    {"MAJx2_ASAP7_75t_R",
     [](const Levels& in) { return in.at("A") + in.at("B") + in.at("C") >= 2; }},
};

}  // namespace

// Made-up cells

TEST(LogicStates, NandStackAndNestedPieces) {
    kit::Cell cell = made_up_cell("MADE_NAND2", {"A", "B"});
    struct Row {
        bool a, b, y, mid;
    };
    // n_mid with both devices off leaks to the lower side, VSS
    for (Row row : {Row{false, false, true, false}, Row{false, true, true, false}, Row{true, false, true, true},
                    Row{true, true, false, false}}) {
        Levels inputs = {{"A", row.a}, {"B", row.b}};
        std::cout << "MADE_NAND2 at " << show(inputs) << "\n";
        Levels states = asap7().node_states(cell, inputs);
        std::cout << "  " << show(states) << "\n";

        Levels expected = {{"Y", row.y},         {"n_mid", row.mid},    {"n_m0_d", row.y},
                           {"n_m2_d", row.y},    {"n_m0_g", row.a},     {"n_m2_g", row.a},
                           {"n_m1_g", row.b},    {"n_m3_g", row.b}};
        EXPECT_EQ(states, expected);
    }
}

TEST(LogicStates, StackNodeLeaksTowardsTheOffDevices) {
    std::cout << "stack nodes with every device off, in both device orders\n";
    for (std::string name : {"MADE_NAND2", "MADE_NAND2_SWAPPED"}) {
        Levels states = asap7().node_states(made_up_cell(name, {"A", "B"}), {{"A", false}, {"B", false}});
        std::cout << "  " << name << ": " << show(states) << "\n";
        EXPECT_EQ(states.at("n_mid"), false) << name;
    }
    for (std::string name : {"MADE_NOR2", "MADE_NOR2_SWAPPED"}) {
        Levels states = asap7().node_states(made_up_cell(name, {"A", "B"}), {{"A", true}, {"B", true}});
        std::cout << "  " << name << ": " << show(states) << "\n";
        EXPECT_EQ(states.at("p_mid"), true) << name;
        EXPECT_EQ(states.at("Y"), false) << name;
    }
}

TEST(LogicStates, FloatingNodeFails) {
    kit::Cell cell = made_up_cell("MADE_FLOAT", {"A"});
    EXPECT_ERROR_NAMING(asap7().node_states(cell, {{"A", true}}), "MADE_FLOAT", "A=1", "n_island", "n_stub",
                        "floating");
}

TEST(LogicStates, FightFails) {
    kit::Cell cell = made_up_cell("MADE_FIGHT", {"A"});
    std::cout << "MADE_FIGHT at A=0 holds, at A=1 the nmos fights the resistor to VDD\n";
    EXPECT_EQ(asap7().node_states(cell, {{"A", false}}).at("Y"), true);
    EXPECT_ERROR_NAMING(asap7().node_states(cell, {{"A", true}}), "MADE_FIGHT", "A=1", "n_m0_d", "both rails");
}

TEST(LogicStates, OpposedLeakageFails) {
    kit::Cell cell = made_up_cell("MADE_OPPOSED", {"A"});
    EXPECT_ERROR_NAMING(asap7().node_states(cell, {{"A", false}}), "MADE_OPPOSED", "n_between", "off nmos",
                        "off pmos");
}

TEST(LogicStates, GateOnLeakedNodeFails) {
    kit::Cell cell = made_up_cell("MADE_LEAK_GATE", {"A"});
    EXPECT_ERROR_NAMING(asap7().node_states(cell, {{"A", true}}), "MADE_LEAK_GATE", "n_cut", "gate");
}

TEST(LogicStates, UnreadableCardsFail) {
    EXPECT_ERROR_NAMING(asap7().node_states(made_up_cell("MADE_BAD_MODEL", {"A"}), {{"A", true}}),
                        "logic_cells.sp:", "nfet_rvt");
    EXPECT_ERROR_NAMING(asap7().node_states(made_up_cell("MADE_SOURCE", {"A"}), {{"A", true}}), "logic_cells.sp:",
                        "v1", "MADE_SOURCE");
    EXPECT_ERROR_NAMING(asap7().node_states(made_up_cell("MADE_MISSING", {"A"}), {{"A", true}}), "MADE_MISSING",
                        "logic_cells.sp");
}

// Kit cells

TEST(LogicStates, MissingInputLevelFails) {
    kit::Cell cell = asap7().cell("NAND2x1_ASAP7_75t_R");
    EXPECT_ERROR_NAMING(asap7().node_states(cell, {{"A", true}}), "NAND2x1_ASAP7_75t_R", "input pin B");
    EXPECT_ERROR_NAMING(asap7().node_states(cell, {}), "NAND2x1_ASAP7_75t_R", "input pin A");
}

TEST(LogicStates, LevelOnOutputOrUnknownPinFails) {
    kit::Cell cell = asap7().cell("INVx1_ASAP7_75t_R");
    EXPECT_ERROR_NAMING(asap7().node_states(cell, {{"A", true}, {"Y", false}}), "INVx1_ASAP7_75t_R", "Y",
                        "not an input pin");
    EXPECT_ERROR_NAMING(asap7().node_states(cell, {{"A", true}, {"VDD", true}}), "VDD", "not an input pin");
    EXPECT_ERROR_NAMING(asap7().node_states(cell, {{"a", true}}), "a", "not an input pin");
}

TEST(LogicStates, InverterNodesByHand) {
    kit::Cell cell = asap7().cell("INVx1_ASAP7_75t_R");
    Levels states = asap7().node_states(cell, {{"A", true}});
    std::cout << "INVx1 at A=1: " << show(states) << "\n";

    // Gate side from A, drain side from Y, as the kit's PM_ subcircuits join them
    Levels expected = {{"n_m0_g", true},  {"n_m1_g", true},  {"n_a_9", true},   {"n_a_3", true},  {"n_m0_d", false},
                       {"n_m1_d", false}, {"n_y_11", false}, {"n_y_8", false},  {"n_y_7", false}, {"Y", false}};
    EXPECT_EQ(states, expected);

    auto lines = asap7().nodeset_lines(cell, "xinv", {{"A", false}}, 0.7, {{"Y", "out"}});
    for (const auto& line : lines) std::cout << "  " << line << "\n";
    ASSERT_EQ(lines.size(), 10u);
    EXPECT_EQ(lines.front(), ".nodeset v(xinv.n_a_3)=0");
    EXPECT_NE(std::find(lines.begin(), lines.end(), ".nodeset v(xinv.n_m1_d)=0.7"), lines.end());
    EXPECT_EQ(lines.back(), ".nodeset v(out)=0.7");
    EXPECT_EQ(asap7().nodeset_lines(cell, "xinv", {{"A", false}}, 0.7).size(), 9u);
}

TEST(LogicStates, NodesetArgumentsAreChecked) {
    kit::Cell cell = asap7().cell("INVx1_ASAP7_75t_R");
    EXPECT_ERROR_NAMING(asap7().nodeset_lines(cell, "xinv", {{"A", true}}, 0.7, {}), "output pin Y");
    EXPECT_ERROR_NAMING(asap7().nodeset_lines(cell, "xinv", {{"A", true}}, 0.7, {{"Y", "out"}, {"A", "in"}}),
                        "A", "not an output pin");
    EXPECT_ERROR_NAMING(asap7().nodeset_lines(cell, "", {{"A", true}}, 0.7), "instance name");
    EXPECT_ERROR_NAMING(asap7().nodeset_lines(cell, "xinv", {{"A", true}}, 0.0), "positive");
    EXPECT_ERROR_NAMING(asap7().nodeset_lines(cell, "xinv", {{"A", true}}, NAN), "positive");
}

// Operating point of every kind from its nodeset, through the runner

TEST(LogicOperatingPoint, EveryCellKind) {
    const char* pdk = std::getenv("PDK_ROOT");
    ASSERT_NE(pdk, nullptr) << "PDK_ROOT is not set";
    const fs::path osdi = fs::path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi";
    ASSERT_TRUE(fs::exists(osdi)) << osdi;
    const kit::Corner tt = asap7().corner("tt");
    const double vdd = tt.header.voltage;
    const fs::path build = scratch("operating_point");

    // Write one deck per cell and input vector
    struct Check {
        Levels inputs;
        Levels states;
        std::string output;
        bool expected = false;
    };
    std::vector<spice::Deck> decks;
    std::vector<Check> checks;
    for (const Kind& kind : kinds) {
        kit::Cell cell = asap7().cell(kind.cell);
        std::string netlist = asap7().convert_netlist(cell, (build / "netlists").string());
        std::vector<std::string> inputs = input_pins(cell);
        std::string output;
        for (const kit::Pin& pin : cell.pins)
            if (pin.direction == "OUTPUT") output = pin.name;
        ASSERT_FALSE(output.empty()) << kind.cell;

        for (unsigned code = 0; code < (1u << inputs.size()); ++code) {
            Check check;
            check.output = output;
            std::string tag;
            for (std::size_t bit = 0; bit < inputs.size(); ++bit) {
                bool level = (code >> (inputs.size() - 1 - bit)) & 1u;
                check.inputs[inputs[bit]] = level;
                tag += fmt::format("_{}{}", inputs[bit], level ? 1 : 0);
            }
            check.expected = kind.output(check.inputs);
            check.states = asap7().node_states(cell, check.inputs);

            std::ostringstream text;
            text << fmt::format("* {} operating point at {}\n", kind.cell, show(check.inputs));
            text << ".include \"" << tt.model_file << "\"\n";
            text << ".include \"" << netlist << "\"\n";
            text << ".temp " << tt.header.temperature << "\n";
            text << "vdd vdd 0 " << vdd << "\n";
            for (const std::string& pin : inputs)
                text << fmt::format("v{0} {0} 0 {1}\n", lower(pin), check.inputs.at(pin) ? vdd : 0.0);
            text << "xa";
            for (const std::string& port : cell.ports)
                text << " " << (port == "VSS" ? "0" : lower(port));
            text << " " << kind.cell << "\n";
            text << fmt::format("cload {} 0 1f\n", lower(output));
            for (const std::string& line : asap7().nodeset_lines(cell, "xa", check.inputs, vdd, {{output, lower(output)}}))
                text << line << "\n";

            spice::Point point;
            point.tag = "op";
            point.analysis = "op";
            for (const auto& [node, level] : check.states) {
                std::string vector = node == output ? fmt::format("v({})", lower(output)) : fmt::format("v(xa.{})", node);
                point.measures.push_back("print " + vector);
                point.expected.push_back(vector);
            }

            spice::Deck deck;
            deck.name = kind.cell + tag;
            deck.netlist = text.str();
            deck.points = {point};
            decks.push_back(deck);
            checks.push_back(check);
        }
    }

    // Run them without the cache, so that every deck leaves its log
    spice::RunnerOptions options;
    options.root = root;
    options.build = build.string();
    options.jobs = 4;
    options.label = "operating points";
    options.use_cache = false;
    // Turn off the transient fallback of op, so that a point that Newton
    // iteration, gmin stepping and source stepping cannot solve fails after a
    // bounded number of iterations. The fallback itself has no bound by count.
    options.init = {"osdi " + osdi.string(), "optran 1 1 1 0 0 0"};
    std::cout << "running " << decks.size() << " operating points of " << kinds.size() << " cell kinds at tt, "
              << vdd << " V\n";
    auto start = std::chrono::steady_clock::now();
    auto results = spice::run(decks, options);
    std::cout << fmt::format("  {:.1f} s\n", std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
    ASSERT_EQ(results.size(), decks.size());

    int stepped = 0;
    for (std::size_t i = 0; i < decks.size(); ++i) {
        const Check& check = checks[i];
        ASSERT_EQ(results[i].size(), 1u);
        const spice::Result& result = results[i][0];
        SCOPED_TRACE(decks[i].name);

        // Compare the evaluated output with the logic function
        EXPECT_EQ(check.states.at(check.output), check.expected) << show(check.inputs);

        // Check the deck and its log
        EXPECT_EQ(spice::deck_text(decks[i]).find("noopiter"), std::string::npos);
        std::string log;
        for (int worker = 0; worker < options.jobs; ++worker) {
            fs::path path = build / "runs" / fmt::format("worker{}", worker) / (decks[i].name + ".log");
            if (fs::exists(path)) log = read_text(path);
        }
        if (log.empty()) {
            ADD_FAILURE() << "no log of " << decks[i].name;
            continue;
        }
        EXPECT_EQ(log.find("Nodeset on non-existent node"), std::string::npos) << log.substr(0, 2000);
        bool stepping = log.find("gmin stepping") != std::string::npos || log.find("source stepping") != std::string::npos;
        stepped += stepping;
        if (!result.ok) {
            ADD_FAILURE() << result.failure;
            continue;
        }

        // Output against the logic function, and every node against its state
        double out = result.measures.at(fmt::format("v({})", lower(check.output)));
        std::cout << fmt::format("  {}: {} = {:.4f} V, expected {}{}, {} nodes\n", decks[i].name, check.output, out,
                                 check.expected ? 1 : 0, stepping ? ", with gmin or source stepping" : "",
                                 check.states.size());
        if (check.expected) EXPECT_GT(out, 0.9 * vdd);
        else EXPECT_LT(out, 0.1 * vdd);

        for (const auto& [node, level] : check.states) {
            std::string vector = node == check.output ? fmt::format("v({})", lower(node)) : fmt::format("v(xa.{})", node);
            double volts = result.measures.at(vector);
            if (level) EXPECT_GT(volts, 0.9 * vdd) << vector << " at " << show(check.inputs);
            else EXPECT_LT(volts, 0.1 * vdd) << vector << " at " << show(check.inputs);
        }
    }
    std::cout << "  " << stepped << " of " << decks.size() << " decks needed gmin or source stepping\n";
}
