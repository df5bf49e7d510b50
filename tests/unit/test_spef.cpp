// SPEF and Verilog writer tests
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <unistd.h>

#include "common/error.h"
#include "format/spef.h"
#include "format/verilog.h"
#include "kit/kit.h"
#include "deck/ladder_deck.h"
#include "deck/setting.h"
#include "model/driver.h"
#include "support.h"
#include "wire/wire.h"

namespace fs = std::filesystem;
using namespace imtide;

namespace {

const std::string root = IMTIDE_ROOT;
const std::string script = root + "/sta/read_spef.tcl";

fs::path scratch_root() { return fs::temp_directory_path() / fmt::format("imtide_test_spef_{}", getpid()); }

// Remove the written files when the tests end
class ScratchCleanup : public ::testing::Environment {
public:
    void TearDown() override { fs::remove_all(scratch_root()); }
};

[[maybe_unused]] auto* const kCleanup = ::testing::AddGlobalTestEnvironment(new ScratchCleanup);

const kit::Kit& asap7() {
    static const kit::Kit kit = kit::Kit::open("asap7");
    return kit;
}

const wire::Stack& kit_stack() {
    static const wire::Stack stack = wire::read_stack(root + "/tests/cases/stacks/asap7_kit.toml", asap7());
    return stack;
}

// Cold M4 line of 1000 um at the tt corner's temperature
wire::SegmentList m4_line() {
    const deck::WireTemperature temperature = deck::wire_temperature(asap7().corner("tt"), std::nullopt);
    return wire::cold_segments(kit_stack(), "M4", 1000e-6, 20e-12, temperature.value);
}

format::PairDesign design_of(const std::string& driver, const std::string& receiver) {
    return format::pair_design("coupled_pair", asap7().cell(driver), asap7().cell(receiver));
}

format::SpefPair pair_of(const format::PairDesign& design, const wire::SegmentList& line) {
    return {design.module, "fixed", design.aggressor, design.victim, line, true};
}

// One net of a written SPEF, read back from the text
struct NetRead {
    double total = 0;        // F, from *D_NET
    double ground = 0;       // F
    double coupling = 0;     // F
    double resistance = 0;   // ohm
    std::vector<std::string> connections;                      // "pin direction"
    std::map<std::string, double> ground_at;                   // node: F
    std::map<std::pair<std::string, std::string>, double> coupling_at;
    std::vector<std::pair<std::string, std::string>> resistors;
};

double unit_scale(const std::string& value, const std::string& unit) {
    static const std::map<std::string, double> units = {{"FF", 1e-15}, {"PF", 1e-12}, {"OHM", 1}, {"KOHM", 1e3}};
    auto found = units.find(unit);
    if (found == units.end()) ADD_FAILURE() << "unknown SPEF unit " << unit;
    return std::stod(value) * (found == units.end() ? 0 : found->second);
}

std::map<std::string, NetRead> read_spef_text(const std::string& text) {
    std::map<std::string, NetRead> nets;
    double farads = 0, ohms = 0;
    std::string net, section;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        std::istringstream words(line);
        std::vector<std::string> tokens;
        for (std::string token; words >> token;) tokens.push_back(token);
        if (tokens.empty() || line.rfind("//", 0) == 0) continue;

        if (tokens[0] == "*C_UNIT" && tokens.size() == 3) farads = unit_scale(tokens[1], tokens[2]);
        else if (tokens[0] == "*R_UNIT" && tokens.size() == 3) ohms = unit_scale(tokens[1], tokens[2]);
        else if (tokens[0] == "*D_NET" && tokens.size() == 3) {
            net = tokens[1];
            nets[net].total = std::stod(tokens[2]) * farads;
            section.clear();
        } else if (tokens[0] == "*CONN" || tokens[0] == "*CAP" || tokens[0] == "*RES") {
            section = tokens[0];
        } else if (tokens[0] == "*END") {
            net.clear();
            section.clear();
        } else if (tokens[0][0] == '*' && net.empty()) {
            continue;   // other header lines
        } else if (section == "*CONN" && tokens[0] == "*I" && tokens.size() == 3) {
            nets[net].connections.push_back(tokens[1] + " " + tokens[2]);
        } else if (section == "*CAP" && tokens.size() == 3) {
            const double value = std::stod(tokens[2]) * farads;
            nets[net].ground += value;
            nets[net].ground_at[tokens[1]] += value;
        } else if (section == "*CAP" && tokens.size() == 4) {
            const double value = std::stod(tokens[3]) * farads;
            nets[net].coupling += value;
            nets[net].coupling_at[{tokens[1], tokens[2]}] += value;
        } else if (section == "*RES" && tokens.size() == 4) {
            nets[net].resistance += std::stod(tokens[3]) * ohms;
            nets[net].resistors.emplace_back(tokens[1], tokens[2]);
        } else {
            ADD_FAILURE() << "unparsed SPEF line: " << line;
        }
    }
    EXPECT_GT(farads, 0) << "no *C_UNIT";
    EXPECT_GT(ohms, 0) << "no *R_UNIT";
    return nets;
}

void expect_relative(double actual, double expected, double tolerance, const std::string& what) {
    std::cout << fmt::format("  {}: {:.9g} against {:.9g}\n", what, actual, expected);
    EXPECT_NEAR(actual, expected, tolerance * std::fabs(expected)) << what;
}

fs::path scratch(const std::string& name) {
    const fs::path folder = scratch_root() / name;
    fs::create_directories(folder);
    return folder;
}

void write_file(const fs::path& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
    ASSERT_TRUE(file.good()) << "cannot write " << path;
}

// Write the pair's files and read them into OpenSTA through the project's script
format::StaReport read_pair(const std::string& name, const format::PairDesign& design, const std::string& spef_text,
                            const std::string& spef_path = "") {
    const fs::path folder = scratch(name);
    format::StaRead read;
    read.script = script;
    read.liberty = format::shipped_liberty(asap7().corner("tt"), {design.driver, design.receiver});
    read.verilog = (folder / "coupled_pair.v").string();
    read.top = design.module;
    read.spef = spef_path.empty() ? (folder / "coupled_pair.spef").string() : spef_path;
    read.nets = {design.aggressor.name, design.victim.name};
    read.log = (folder / "sta.log").string();
    write_file(read.verilog, format::write_verilog(design));
    if (spef_path.empty()) write_file(read.spef, spef_text);

    std::cout << "  sta reads " << read.spef << "\n";
    const format::StaReport report = format::read_in_sta(read);
    std::cout << report.output;
    std::cout << fmt::format("  sta status {}, {} warning or error lines\n", report.status, report.problems.size());
    return report;
}

}  // namespace

TEST(Spef, CapacitanceAgainstHandValues) {
    // Equations 16 and 17 on M4 of the kit stack, from an independent script
    const double ground_per_metre = 1.93831961e-11, coupling_per_metre = 5.35002461e-11;
    const format::Spef spef = format::write_spef(pair_of(design_of("BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R"), m4_line()));
    const auto nets = read_spef_text(spef.text);
    ASSERT_EQ(nets.size(), 2u);
    for (const auto& [name, net] : nets) {
        std::cout << "net " << name << "\n";
        expect_relative(net.ground, ground_per_metre * 1000e-6, 1e-4, "ground capacitance (F)");
        expect_relative(net.coupling, coupling_per_metre * 1000e-6, 1e-4, "coupling capacitance (F)");
        expect_relative(net.total, (ground_per_metre + coupling_per_metre) * 1000e-6, 1e-4, "*D_NET total (F)");
    }
}

TEST(Spef, ResistanceAgainstHandValue) {
    // Copper at 25 C on the M4 cross-section of the kit stack
    const double ohms_per_metre = 2.11501736e7;
    EXPECT_EQ(deck::wire_temperature(asap7().corner("tt"), std::nullopt).value, 25.0);
    const format::Spef spef = format::write_spef(pair_of(design_of("BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R"), m4_line()));
    for (const auto& [name, net] : read_spef_text(spef.text)) {
        std::cout << "net " << name << "\n";
        expect_relative(net.resistance, ohms_per_metre * 1000e-6, 1e-6, "resistance (ohm)");
    }
}

TEST(Spef, NetworkIsTheDeckLadder) {
    const wire::SegmentList line = m4_line();
    const format::PairDesign design = design_of("BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R");
    const auto nets = read_spef_text(format::write_spef(pair_of(design, line)).text);
    const std::string deck = deck::ladder_text(line).elements;
    const size_t n = line.segments.size();
    std::cout << "  " << n << " segments\n";

    // Map deck nodes a<k> and v<k> to SPEF nodes
    auto spef_node = [&](const std::string& deck_node) {
        const format::PairNet& net = deck_node[0] == 'a' ? design.aggressor : design.victim;
        const size_t k = std::stoul(deck_node.substr(1));
        if (k == 0) return net.driver_node();
        if (k == n) return net.receiver_node();
        return fmt::format("{}:{}", net.name, k);
    };
    auto net_name = [&](const std::string& deck_node) { return deck_node[0] == 'a' ? std::string("agg") : std::string("vic"); };

    // Every deck element has its SPEF counterpart between the same nodes
    const std::regex resistor(R"(^r([av])(\d+) ([av]\d+) ([av]m\d+) )"), inductor(R"(^l([av])(\d+) ([av]m\d+) ([av]\d+) )"),
        ground(R"(^cg([av])(\d+) ([av]\d+) 0 )"), coupling(R"(^cc(\d+) (a\d+) (v\d+) )");
    std::map<std::string, std::string> series_start;   // mid node: start node
    size_t resistors = 0, grounds = 0, couplings = 0;
    std::istringstream stream(deck);
    for (std::string text; std::getline(stream, text);) {
        std::smatch match;
        if (std::regex_search(text, match, resistor)) {
            series_start[match[4]] = match[3];
        } else if (std::regex_search(text, match, inductor)) {
            const std::string from = spef_node(series_start.at(match[3])), to = spef_node(match[4]);
            const auto& list = nets.at(net_name(match[4])).resistors;
            EXPECT_NE(std::find(list.begin(), list.end(), std::make_pair(from, to)), list.end()) << "no resistor " << from << " " << to;
            ++resistors;
        } else if (std::regex_search(text, match, ground)) {
            EXPECT_TRUE(nets.at(net_name(match[3])).ground_at.count(spef_node(match[3]))) << "no ground capacitance at " << spef_node(match[3]);
            ++grounds;
        } else if (std::regex_search(text, match, coupling)) {
            const std::string agg = spef_node(match[2]), vic = spef_node(match[3]);
            EXPECT_TRUE(nets.at("agg").coupling_at.count({agg, vic})) << "agg lacks coupling " << agg << " " << vic;
            EXPECT_TRUE(nets.at("vic").coupling_at.count({vic, agg})) << "vic lacks coupling " << vic << " " << agg;
            ++couplings;
        }
    }
    std::cout << fmt::format("  deck: {} series R-L, {} ground and {} coupling capacitors\n", resistors, grounds, couplings);
    EXPECT_EQ(resistors, 2 * n);
    EXPECT_EQ(grounds, 2 * n);
    EXPECT_EQ(couplings, n);

    // And the SPEF holds nothing more, with no capacitance on the driver pin
    for (const auto& [name, net] : nets) {
        EXPECT_EQ(net.resistors.size(), n) << name;
        EXPECT_EQ(net.ground_at.size(), n) << name;
        EXPECT_EQ(net.coupling_at.size(), n) << name;
    }
    EXPECT_FALSE(nets.at("agg").ground_at.count("xagg:Y"));
    EXPECT_TRUE(nets.at("agg").ground_at.count("xrecv_agg:A"));
}

TEST(Spef, OpenStaReadsItCleanly) {
    const format::PairDesign design = design_of("BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R");
    const format::Spef spef = format::write_spef(pair_of(design, m4_line()));
    const format::StaReport report = read_pair("clean", design, spef.text);
    EXPECT_EQ(report.status, 0);
    EXPECT_TRUE(report.problems.empty());
    EXPECT_TRUE(report.annotation_reported);
    for (const format::PairNet& net : {design.aggressor, design.victim}) {
        EXPECT_TRUE(report.annotated(net)) << net.name;
        ASSERT_TRUE(report.wire_capacitance.count(net.name)) << net.name;
        // Coupling grounded at factor 1 gives exactly the written total
        expect_relative(report.wire_capacitance.at(net.name), spef.total_capacitance, 1e-4, "sta wire capacitance of " + net.name);
    }
}

TEST(Spef, ShippedLibertyWarningsAreCounted) {
    // The SIMPLE library of every corner warns on its FAx1 and HAxp5 cells; the
    // read must show those lines, never hide them
    const format::PairDesign design = design_of("NAND2x1_ASAP7_75t_R", "INVx1_ASAP7_75t_R");
    const format::StaReport report = read_pair("simple", design, format::write_spef(pair_of(design, m4_line())).text);
    ASSERT_FALSE(report.problems.empty());
    EXPECT_NE(report.problems.front().find("Warning 1212"), std::string::npos) << report.problems.front();
    EXPECT_FALSE(report.clean());
    EXPECT_TRUE(report.annotated(design.aggressor));
}

TEST(Spef, EmptySegmentListFails) {
    wire::SegmentList line;
    line.layer = "M4";
    line.length = 1000e-6;
    EXPECT_ERROR_NAMING(format::write_spef(pair_of(design_of("BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R"), line)), "M4", "empty");
}

TEST(Spef, GarbledSegmentFails) {
    wire::SegmentList line = m4_line();
    line.segments[2].ground_capacitance = -1e-15;
    EXPECT_ERROR_NAMING(format::write_spef(pair_of(design_of("BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R"), line)), "M4", "segment 3");
    line = m4_line();
    line.segments.back().resistance = 0;
    EXPECT_ERROR_NAMING(format::write_spef(pair_of(design_of("BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R"), line)), "segment 20");
}

TEST(Spef, MissingSpefFailsTheRead) {
    const format::PairDesign design = design_of("BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R");
    const std::string missing = (scratch_root() / "no_such.spef").string();
    const format::StaReport report = read_pair("missing", design, "", missing);
    EXPECT_NE(report.status, 0);
    EXPECT_FALSE(report.problems.empty());
    EXPECT_FALSE(report.clean());
    EXPECT_FALSE(report.annotated(design.aggressor));
    EXPECT_FALSE(report.annotated(design.victim));
}

TEST(Spef, MissingScriptFails) {
    format::StaRead read;
    read.script = (scratch_root() / "no_such.tcl").string();
    read.log = (scratch("script") / "sta.log").string();
    EXPECT_ERROR_NAMING(format::read_in_sta(read), "no_such.tcl");
}

TEST(Spef, ConnPinsAreDriverOutputAndReceiverInput) {
    // Take cells whose pins differ, so that a swap shows
    const format::PairDesign design = design_of("NAND2x1_ASAP7_75t_R", "AOI22x1_ASAP7_75t_R");
    const auto nets = read_spef_text(format::write_spef(pair_of(design, m4_line())).text);
    const std::vector<std::string> aggressor = {"xagg:Y O", "xrecv_agg:A1 I"}, victim = {"xvic:Y O", "xrecv_vic:A1 I"};
    EXPECT_EQ(nets.at("agg").connections, aggressor);
    EXPECT_EQ(nets.at("vic").connections, victim);
    for (const std::string& text : nets.at("agg").connections) std::cout << "  agg *I " << text << "\n";

    // Both pins have those directions in the kit LEF
    auto direction = [](const kit::Cell& cell, const std::string& name) {
        for (const kit::Pin& pin : cell.pins)
            if (pin.name == name) return pin.direction;
        return std::string("none");
    };
    EXPECT_EQ(direction(design.driver, "Y"), "OUTPUT");
    EXPECT_EQ(direction(design.receiver, "A1"), "INPUT");
}

TEST(Spef, InductanceLeftOutAndSaid) {
    format::SpefPair pair = pair_of(design_of("BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R"), m4_line());
    const format::Spef with = format::write_spef(pair);
    EXPECT_TRUE(with.inductance_left_out);
    EXPECT_NE(with.text.find("\n// inductance left out: OpenSTA"), std::string::npos);
    EXPECT_EQ(with.text.find("\n*INDUC"), std::string::npos);
    std::cout << "  note: " << with.inductance_note << "\n";

    pair.inductance = false;
    const format::Spef without = format::write_spef(pair);
    EXPECT_FALSE(without.inductance_left_out);
    EXPECT_EQ(without.text.find("inductance left out"), std::string::npos);
}

TEST(Spef, DateIsWrittenAsGiven) {
    format::SpefPair pair = pair_of(design_of("BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R"), m4_line());
    EXPECT_EQ(format::write_spef(pair).text, format::write_spef(pair).text);
    EXPECT_NE(format::write_spef(pair).text.find("*DATE \"fixed\"\n"), std::string::npos);
    pair.date = "say \"now\"";
    EXPECT_ERROR_NAMING(format::write_spef(pair), "date");
}

TEST(Spef, AnnotationOfSta) {
    const format::PairNet aggressor{"agg", "xagg", "Y", "xrecv_agg", "A"}, victim{"vic", "xvic", "Y", "xrecv_vic", "A"};
    const std::string nets =
        "Net agg\n Wire capacitance: 72.883446\n\nNet vic\n Wire capacitance: 72.883446\n";

    // An open network shows as a partly annotated driver
    const format::StaReport partial = format::parse_sta_output(
        "Found 1 unannotated drivers.\n xagg_A\nFound 1 partially unannotated drivers.\n xvic/Y\n  xrecv_vic/A\n" + nets, 0);
    EXPECT_TRUE(partial.annotated(aggressor));
    EXPECT_FALSE(partial.annotated(victim));
    EXPECT_NEAR(partial.wire_capacitance.at("agg"), 72.883446e-15, 1e-21);

    // No annotation report is no annotation
    EXPECT_FALSE(format::parse_sta_output(nets, 0).annotated(aggressor));

    // A wire capacitance that does not read fails
    EXPECT_ERROR_NAMING(format::parse_sta_output("Net agg\n Wire capacitance: 72.8x\n", 0), "agg", "72.8x");

    // A range, as OpenSTA printed it over the ss Liberty, keeps both ends
    const format::StaReport range = format::parse_sta_output("Net agg\n Wire capacitance: 72.883438-72.883446\n", 0);
    EXPECT_NEAR(range.wire_capacitance_low.at("agg"), 72.883438e-15, 1e-21);
    EXPECT_NEAR(range.wire_capacitance.at("agg"), 72.883446e-15, 1e-21);
    EXPECT_NEAR(partial.wire_capacitance_low.at("agg"), 72.883446e-15, 1e-21);
    EXPECT_ERROR_NAMING(format::parse_sta_output("Net agg\n Wire capacitance: 72.9-72.8\n", 0), "agg", "72.9-72.8");
    EXPECT_ERROR_NAMING(format::parse_sta_output("Net agg\n Wire capacitance: 72.9-\n", 0), "agg", "72.9-");
}

TEST(Verilog, PortsAndInstances) {
    const format::PairDesign design = design_of("BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R");
    const std::string text = format::write_verilog(design);
    std::cout << text;
    for (const char* part : {"module coupled_pair (xagg_A, xvic_A, xrecv_agg_Y, xrecv_vic_Y);", "  input xagg_A;",
                                    "  output xrecv_vic_Y;", "  BUFx4_ASAP7_75t_R xagg (.A(xagg_A), .Y(agg));",
                                    "  INVx1_ASAP7_75t_R xrecv_vic (.A(vic), .Y(xrecv_vic_Y));", "endmodule"})
        EXPECT_NE(text.find(part), std::string::npos) << part;
    EXPECT_EQ(text.find("VDD"), std::string::npos);
}

TEST(Verilog, DriverWithTwoOutputsFails) {
    kit::Cell driver = asap7().cell("BUFx4_ASAP7_75t_R");
    driver.pins.push_back({"Z", "OUTPUT", "SIGNAL"});
    EXPECT_ERROR_NAMING(format::pair_design("coupled_pair", driver, asap7().cell("INVx1_ASAP7_75t_R")), "BUFx4_ASAP7_75t_R", "2");

    format::PairDesign design = design_of("BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R");
    design.victim.receiver_pin = "B";
    EXPECT_ERROR_NAMING(format::write_verilog(design), "vic", "INVx1_ASAP7_75t_R", "B");
}

// Hold sta's wire capacitance to the written total within 1e-4, on both sides
TEST(Spef, CapacitanceReadBackTolerance) {
    const double written = 130.0e-15;
    struct Case {
        double read_back;
        bool equal;
        const char* what;
    };
    const Case cases[] = {
        {130.0e-15, true, "equal"},
        {130.0129e-15, true, "just inside, high"},
        {130.0131e-15, false, "just past, high"},
        {129.9871e-15, true, "just inside, low"},
        {129.9869e-15, false, "just past, low"},
        {65.0e-15, false, "half, as with one net's coupling lost"},
        {std::nan(""), false, "not a number"},
    };
    for (const Case& item : cases) {
        std::cout << fmt::format("  {}: {:.4f} fF against {:.4f} fF\n", item.what, item.read_back * 1e15, written * 1e15);
        EXPECT_EQ(format::capacitance_read_back(item.read_back, written), item.equal) << item.what;
    }
    EXPECT_FALSE(format::capacitance_read_back(0.0, 0.0));
}
