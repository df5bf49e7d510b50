// Kit input tests
#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <optional>
#include <regex>
#include <set>
#include <sstream>

#include <gtest/gtest.h>
#include <unistd.h>

#include "common/error.h"
#include "support.h"
#include "kit/kit.h"
#include "kit/readers.h"

namespace fs = std::filesystem;
using namespace imtide::kit;

namespace {

const std::string root = IMTIDE_ROOT;
const std::string cases = root + "/tests/cases/kit";

// Message of the imtide::Error that f throws, or nullopt when it returns
// Set or unset an environment variable for one scope
class ScopedEnvironment {
public:
    ScopedEnvironment(const std::string& name, const char* value) : name_(name) {
        if (const char* old = std::getenv(name.c_str())) old_ = old;
        if (value) setenv(name.c_str(), value, 1);
        else unsetenv(name.c_str());
    }
    ~ScopedEnvironment() {
        if (old_) setenv(name_.c_str(), old_->c_str(), 1);
        else unsetenv(name_.c_str());
    }

private:
    std::string name_;
    std::optional<std::string> old_;
};

std::vector<std::string> read_lines(const std::string& path) {
    std::ifstream in(path);
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(in, line)) lines.push_back(line);
    return lines;
}

std::vector<std::string> words_of(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

std::string make_temporary_folder() {
    std::string pattern = (fs::temp_directory_path() / "imtide_kit_XXXXXX").string();
    if (!mkdtemp(pattern.data())) throw std::runtime_error("mkdtemp failed");
    return pattern;
}

const Pin* find_pin(const Cell& cell, const std::string& name) {
    for (const Pin& pin : cell.pins)
        if (pin.name == name) return &pin;
    return nullptr;
}

void expect_layer(const LayerGeometry& layer, double width, double spacing, double pitch) {
    std::cout << "  " << layer.name << ": width " << layer.width << " m, spacing " << layer.spacing << " m, pitch "
              << layer.pitch << " m\n";
    EXPECT_NEAR(layer.width, width, 1e-12) << layer.name;
    EXPECT_NEAR(layer.spacing, spacing, 1e-12) << layer.name;
    EXPECT_NEAR(layer.pitch, pitch, 1e-12) << layer.name;
}

}  // namespace

// Tech LEF

TEST(KitTechLef, AsapLayersMatchTheFile) {
    Kit kit = Kit::open("asap7");
    std::cout << "  reading " << kit.tech_lef() << "\n";
    auto layers = kit.layers();
    ASSERT_EQ(layers.size(), 9u);
    for (int i = 0; i < 9; ++i) EXPECT_EQ(layers[i].name, "M" + std::to_string(i + 1));

    expect_layer(kit.layer("M1"), 0.018e-6, 0.018e-6, 0.036e-6);
    expect_layer(kit.layer("M4"), 0.024e-6, 0.024e-6, 0.048e-6);
    expect_layer(kit.layer("M7"), 0.032e-6, 0.032e-6, 0.064e-6);
    // M9 gives spacing only in its SPACINGTABLE (0.04 at width 0, run length 0)
    // and PITCH 0.08 0.08
    expect_layer(kit.layer("M9"), 0.040e-6, 0.040e-6, 0.080e-6);
    // M2 has PITCH 0.045 0.036 and is horizontal, so its tracks are 0.036 apart
    expect_layer(kit.layer("M2"), 0.018e-6, 0.018e-6, 0.036e-6);
    expect_layer(kit.layer("M8"), 0.040e-6, 0.040e-6, 0.080e-6);

    EXPECT_ERROR_NAMING(kit.layer("M10"), "M10");
}

TEST(KitTechLef, RulesOnSmallLef) {
    std::string path = cases + "/small_tech.lef";
    std::cout << "  reading " << path << "\n";
    auto layers = read_tech_lef(path);
    ASSERT_EQ(layers.size(), 9u);

    // Plain SPACING wins over SPACING RANGE and over a quoted LEF58 rule
    expect_layer(layers[0], 0.018e-6, 0.018e-6, 0.036e-6);
    // Two pitches: horizontal takes the second, vertical the first, with the
    // chosen value the smaller and the larger in turn
    expect_layer(layers[1], 0.018e-6, 0.018e-6, 0.036e-6);
    expect_layer(layers[4], 0.024e-6, 0.024e-6, 0.048e-6);
    expect_layer(layers[2], 0.018e-6, 0.018e-6, 0.036e-6);
    expect_layer(layers[5], 0.032e-6, 0.032e-6, 0.064e-6);
    // Plain SPACING 0.024 wins over the table's 0.030
    expect_layer(layers[3], 0.024e-6, 0.024e-6, 0.048e-6);
    // Quoted WIDTH, SPACING and PITCH over three lines are not read
    expect_layer(layers[6], 0.032e-6, 0.032e-6, 0.064e-6);
    // Spacing tables in ascending and in descending order
    expect_layer(layers[7], 0.040e-6, 0.040e-6, 0.080e-6);
    expect_layer(layers[8], 0.040e-6, 0.044e-6, 0.080e-6);
}

TEST(KitTechLef, GarbledWidthFailsWithLine) {
    EXPECT_ERROR_NAMING(read_tech_lef(cases + "/garbled_tech.lef"), "garbled_tech.lef:51", "M4", "WIDTH", "abc");
}

TEST(KitTechLef, MissingLayerFails) {
    EXPECT_ERROR_NAMING(read_tech_lef(cases + "/no_m7_tech.lef"), "no_m7_tech.lef", "M7");
}

TEST(KitTechLef, MissingSpacingFails) {
    EXPECT_ERROR_NAMING(read_tech_lef(cases + "/no_spacing_tech.lef"), "no_spacing_tech.lef", "M5", "SPACING");
}

TEST(KitTechLef, MissingFileFails) {
    EXPECT_ERROR_NAMING(read_tech_lef(cases + "/absent_tech.lef"), cases + "/absent_tech.lef");
}

// Liberty headers

TEST(KitLiberty, CornersFromShippedHeaders) {
    Kit kit = Kit::open("asap7");
    ASSERT_EQ(kit.corner_names(), (std::vector<std::string>{"tt", "ss", "ff"}));

    struct Expected {
        std::string corner, tag, conditions;
        double voltage, temperature;
    };
    for (const Expected& expected : {Expected{"tt", "TT", "PVT_0P7V_25C", 0.70, 25},
                                     Expected{"ss", "SS", "PVT_0P63V_100C", 0.63, 100},
                                     Expected{"ff", "FF", "PVT_0P77V_0C", 0.77, 0}}) {
        Corner corner = kit.corner(expected.corner);
        const LibertyHeader& header = corner.header;
        std::cout << "  " << expected.corner << ": " << header.source << ", " << header.voltage << " V, "
                  << header.temperature << " C, " << corner.model_file << "\n";

        EXPECT_EQ(corner.name, expected.corner);
        EXPECT_EQ(fs::path(corner.model_file).filename(), "7nm_" + expected.tag + ".pm");
        EXPECT_TRUE(fs::is_regular_file(corner.model_file));
        EXPECT_NE(header.source.find("asap7sc7p5t_INVBUF_RVT_" + expected.tag + "_nldm_"), std::string::npos);
        EXPECT_EQ(header.library, "asap7sc7p5t_INVBUF_RVT_" + expected.tag + "_nldm_211120");
        EXPECT_DOUBLE_EQ(header.voltage, expected.voltage);
        EXPECT_DOUBLE_EQ(header.temperature, expected.temperature);
        EXPECT_EQ(header.operating_conditions, expected.conditions);

        EXPECT_EQ(header.time_unit, "1ps");
        EXPECT_EQ(header.capacitance_unit, "1ff");
        EXPECT_EQ(header.voltage_unit, "1V");
        EXPECT_EQ(header.current_unit, "1mA");
        EXPECT_EQ(header.resistance_unit, "1kohm");
        EXPECT_EQ(header.leakage_power_unit, "1pW");
        EXPECT_EQ(header.input_threshold_rise, 50);
        EXPECT_EQ(header.input_threshold_fall, 50);
        EXPECT_EQ(header.output_threshold_rise, 50);
        EXPECT_EQ(header.output_threshold_fall, 50);
        EXPECT_EQ(header.slew_lower_rise, 10);
        EXPECT_EQ(header.slew_lower_fall, 10);
        EXPECT_EQ(header.slew_upper_rise, 90);
        EXPECT_EQ(header.slew_upper_fall, 90);
        EXPECT_EQ(header.slew_derate, 1);
    }

    EXPECT_ERROR_NAMING(kit.corner("xx"), "xx");
}

TEST(KitLiberty, SmallHeaderReadsLibraryLevelOnly) {
    std::string path = cases + "/small_header.lib";
    std::cout << "  reading " << path << "\n";
    LibertyHeader header = read_liberty_header(path);
    EXPECT_EQ(header.source, path);
    EXPECT_EQ(header.library, "small_header_lib");
    // operating_conditions holds 0.9 V and 99 C, and a later nom_temperature
    // after the cell group holds 99
    EXPECT_DOUBLE_EQ(header.voltage, 0.7);
    EXPECT_DOUBLE_EQ(header.temperature, 25);
    EXPECT_EQ(header.input_threshold_rise, 55);
    EXPECT_EQ(header.input_threshold_fall, 45);
    EXPECT_EQ(header.output_threshold_rise, 60);
    EXPECT_EQ(header.output_threshold_fall, 40);
    EXPECT_EQ(header.slew_lower_rise, 20);
    EXPECT_EQ(header.slew_lower_fall, 10);
    EXPECT_EQ(header.slew_upper_rise, 80);
    EXPECT_EQ(header.slew_upper_fall, 90);
    EXPECT_EQ(header.slew_derate, 0.5);
    EXPECT_EQ(header.operating_conditions, "PVT_0P7V_25C");
    EXPECT_EQ(header.capacitance_unit, "1ff");
}

TEST(KitLiberty, GarbledVoltageFails) {
    EXPECT_ERROR_NAMING(read_liberty_header(cases + "/garbled_header.lib"), "garbled_header.lib:17", "nom_voltage",
                        "x.7");
}

TEST(KitLiberty, MissingTemperatureFails) {
    EXPECT_ERROR_NAMING(read_liberty_header(cases + "/no_temperature_header.lib"), "no_temperature_header.lib",
                        "nom_temperature");
}

TEST(KitLiberty, RailDifferentFromNominalFails) {
    EXPECT_ERROR_NAMING(read_liberty_header(cases + "/vdd_mismatch_header.lib"), "vdd_mismatch_header.lib:12",
                        "voltage_map", "0.77", "0.7");
}

TEST(KitLiberty, MissingFileFails) {
    EXPECT_ERROR_NAMING(read_liberty_header(cases + "/absent.lib.gz"), cases + "/absent.lib.gz");
}

// Kit and environment

TEST(KitOpen, UnknownKitFails) {
    EXPECT_ERROR_NAMING(Kit::open("nokit"), "nokit");
}

TEST(KitOpen, UnsetVariablesFail) {
    {
        ScopedEnvironment unset("FLOW_HOME", nullptr);
        EXPECT_ERROR_NAMING(Kit::open("asap7"), "FLOW_HOME is not set", "export FLOW_HOME", "platforms/asap7");
    }
    {
        ScopedEnvironment unset("PDK_ROOT", nullptr);
        EXPECT_ERROR_NAMING(Kit::open("asap7"), "PDK_ROOT is not set", "export PDK_ROOT", "asap7/models");
    }
    {
        ScopedEnvironment empty("PDK_ROOT", "");
        EXPECT_ERROR_NAMING(Kit::open("asap7"), "export PDK_ROOT");
    }
    EXPECT_NO_THROW(Kit::open("asap7"));
}

TEST(KitOpen, PlatformRcFile) {
    Kit kit = Kit::open("asap7");
    std::string path = kit.platform_rc_file();
    std::cout << "  " << path << "\n";
    EXPECT_EQ(fs::path(path).filename(), "setRC.tcl");
    EXPECT_TRUE(fs::is_regular_file(path));
}

// Cells

TEST(KitCell, ResolvesInverterBufferAndMajority) {
    Kit kit = Kit::open("asap7");

    auto start = std::chrono::steady_clock::now();
    Cell inverter = kit.cell("INVx1_ASAP7_75t_R");
    auto first = std::chrono::steady_clock::now();
    Cell inverter_again = kit.cell("INVx1_ASAP7_75t_R");
    auto second = std::chrono::steady_clock::now();
    std::cout << "  first lookup " << std::chrono::duration<double, std::milli>(first - start).count()
              << " ms (indexes built), second " << std::chrono::duration<double, std::milli>(second - first).count()
              << " ms\n";

    EXPECT_EQ(inverter.flavour, "R");
    EXPECT_EQ(fs::path(inverter.kit_netlist).filename(), "asap7sc7p5t_28_R.sp");
    EXPECT_EQ(fs::path(inverter.lef).filename(), "asap7sc7p5t_28_R_1x_220121a.lef");
    EXPECT_EQ(inverter.ports, (std::vector<std::string>{"VSS", "VDD", "A", "Y"}));
    EXPECT_EQ(inverter_again.ports, inverter.ports);
    EXPECT_NEAR(inverter.width, 0.162e-6, 1e-12);
    EXPECT_NEAR(inverter.height, 0.27e-6, 1e-12);
    ASSERT_EQ(inverter.pins.size(), 4u);
    struct Expected {
        std::string pin, direction, use;
    };
    for (const Expected& expected : {Expected{"A", "INPUT", "SIGNAL"}, Expected{"Y", "OUTPUT", "SIGNAL"},
                                     Expected{"VDD", "INOUT", "POWER"}, Expected{"VSS", "INOUT", "GROUND"}}) {
        const Pin* pin = find_pin(inverter, expected.pin);
        ASSERT_NE(pin, nullptr) << expected.pin;
        EXPECT_EQ(pin->direction, expected.direction) << expected.pin;
        EXPECT_EQ(pin->use, expected.use) << expected.pin;
    }

    Cell buffer = kit.cell("BUFx4_ASAP7_75t_L");
    EXPECT_EQ(buffer.flavour, "L");
    EXPECT_EQ(fs::path(buffer.kit_netlist).filename(), "asap7sc7p5t_28_L.sp");
    EXPECT_EQ(buffer.ports, (std::vector<std::string>{"VSS", "VDD", "A", "Y"}));
    EXPECT_NEAR(buffer.width, 0.378e-6, 1e-12);
    EXPECT_EQ(find_pin(buffer, "A")->direction, "INPUT");
    EXPECT_EQ(find_pin(buffer, "Y")->direction, "OUTPUT");

    Cell majority = kit.cell("MAJx2_ASAP7_75t_SL");
    EXPECT_EQ(majority.flavour, "SL");
    EXPECT_EQ(fs::path(majority.lef).filename(), "asap7sc7p5t_28_SL_1x_220121a.lef");
    EXPECT_EQ(majority.ports, (std::vector<std::string>{"VSS", "VDD", "A", "B", "C", "Y"}));
    EXPECT_NEAR(majority.width, 0.486e-6, 1e-12);
    for (std::string input : {"A", "B", "C"}) EXPECT_EQ(find_pin(majority, input)->direction, "INPUT");
    EXPECT_EQ(find_pin(majority, "Y")->direction, "OUTPUT");
}

TEST(KitCell, EveryStudyCellResolves) {
    Kit kit = Kit::open("asap7");
    for (std::string kind : {"INVx1", "INVx2", "BUFx4", "NAND2x1", "AOI22x1", "XOR2x1", "MAJx2"})
        for (std::string flavour : {"R", "L", "SL"}) {
            std::string name = kind + "_ASAP7_75t_" + flavour;
            Cell cell = kit.cell(name);
            std::cout << "  " << name << ":";
            for (const std::string& port : cell.ports) std::cout << " " << port;
            std::cout << "\n";
            EXPECT_EQ(cell.ports.size(), cell.pins.size()) << name;
        }
}

TEST(KitCell, UnknownCellFails) {
    Kit kit = Kit::open("asap7");
    EXPECT_ERROR_NAMING(kit.cell("NOCELLx1_ASAP7_75t_R"), "NOCELLx1_ASAP7_75t_R", "asap7sc7p5t_28_R.sp");
}

TEST(KitCell, MalformedNameFails) {
    Kit kit = Kit::open("asap7");
    EXPECT_ERROR_NAMING(kit.cell("INVx1"), "INVx1", "malformed");
    EXPECT_ERROR_NAMING(kit.cell("INVx1_ASAP7_75t_X"), "INVx1_ASAP7_75t_X", "malformed");
}

// Netlist conversion on the kit

TEST(KitNetlist, ConvertsInverterAndBuffer) {
    Kit kit = Kit::open("asap7");
    std::string folder = make_temporary_folder();

    for (std::string name : {"INVx1_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"}) {
        Cell cell = kit.cell(name);
        std::string path = kit.convert_netlist(cell, folder);
        std::cout << "  wrote " << path << "\n";
        EXPECT_EQ(path, folder + "/" + name + ".sp");
        auto lines = read_lines(path);
        ASSERT_FALSE(lines.empty());

        // Header names the cell and its source
        EXPECT_EQ(lines[0][0], '*');
        EXPECT_NE(lines[0].find(name), std::string::npos) << lines[0];
        EXPECT_NE(lines[0].find("asap7sc7p5t_28_R.sp"), std::string::npos) << lines[0];

        // Devices, W parameters and subcircuits
        int devices = 0;
        std::set<std::string> defined, called;
        for (const std::string& line : lines) {
            if (line.empty() || line[0] == '*') continue;
            auto words = words_of(line);
            if (line[0] == 'M' || line[0] == 'm') ADD_FAILURE() << "device without N: " << line;
            if (line[0] == 'N') ++devices;
            for (const std::string& word : words)
                EXPECT_FALSE(word.size() > 1 && (word[0] == 'W' || word[0] == 'w') && word[1] == '=') << line;
            if (words[0] == ".subckt") defined.insert(words[1]);
        }
        // Every X card, with its '+' lines, calls a subcircuit in the file
        for (std::size_t i = 0; i < lines.size(); ++i) {
            if (lines[i].empty() || (lines[i][0] != 'x' && lines[i][0] != 'X')) continue;
            std::string card = lines[i];
            for (std::size_t k = i + 1; k < lines.size() && !lines[k].empty() && lines[k][0] == '+'; ++k)
                card += " " + lines[k].substr(1);
            called.insert(words_of(card).back());
        }
        std::cout << "  " << devices << " devices, " << defined.size() << " subcircuits\n";
        EXPECT_GT(devices, 0);
        EXPECT_TRUE(defined.count(name));
        EXPECT_FALSE(called.empty());
        for (const std::string& callee : called) {
            EXPECT_TRUE(defined.count(callee)) << callee << " is called but not defined";
            EXPECT_EQ(callee.rfind("PM_" + name + "%", 0), 0u) << callee;
        }
        // Every PM_ subcircuit of the cell in the kit file is carried over
        std::ifstream kit_file(cell.kit_netlist);
        std::string line;
        std::size_t in_kit = 0;
        while (std::getline(kit_file, line))
            if (line.rfind(".subckt PM_" + name + "%", 0) == 0) ++in_kit;
        EXPECT_EQ(defined.size(), in_kit + 1);
    }

    // Fixed counts for INVx1: two devices, PM_ for A and Y
    auto lines = read_lines(folder + "/INVx1_ASAP7_75t_R.sp");
    std::vector<std::string> devices;
    for (const std::string& line : lines)
        if (!line.empty() && line[0] == 'N') devices.push_back(line);
    ASSERT_EQ(devices.size(), 2u);
    EXPECT_EQ(devices[0], "NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3 $X=0.071 $Y=0.027");
    EXPECT_EQ(devices[1], "NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=3 $X=0.071 $Y=0.162");

    // No temporary file is left behind
    for (const auto& entry : fs::directory_iterator(folder))
        EXPECT_EQ(entry.path().extension(), ".sp") << entry.path();
    fs::remove_all(folder);
}

TEST(KitNetlist, InverterHoldsOutputLowInNgspice) {
    Kit kit = Kit::open("asap7");
    Corner tt = kit.corner("tt");
    std::string folder = make_temporary_folder();
    std::string netlist = kit.convert_netlist(kit.cell("INVx1_ASAP7_75t_R"), folder);
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_NE(pdk_root, nullptr);

    // Write the OSDI init file and the deck
    {
        std::ofstream init(folder + "/.spiceinit");
        init << "osdi " << pdk_root << "/asap7/models/osdi/bsimcmg.osdi\n";
    }
    std::ostringstream deck;
    deck << "* INVx1_ASAP7_75t_R operating points with the input high and low\n"
         << ".include " << tt.model_file << "\n"
         << ".include " << netlist << "\n"
         << ".temp " << tt.header.temperature << "\n"
         << "vdd vdd 0 " << tt.header.voltage << "\n"
         << "vin a 0 " << tt.header.voltage << "\n"
         << "xinv 0 vdd a y INVx1_ASAP7_75t_R\n"
         << ".control\n"
         << "set num_threads=1\n"
         << "op\n"
         << "print v(y)\n"
         << "alter vin dc=0\n"
         << "op\n"
         << "print v(y)\n"
         << ".endc\n"
         << ".end\n";
    {
        std::ofstream out(folder + "/inverter_op.sp");
        out << deck.str();
    }
    std::string command = "cd '" + folder + "' && ngspice -b inverter_op.sp > inverter_op.log 2>&1";
    std::cout << "  running: " << command << "\n  deck:\n" << deck.str();
    int status = std::system(command.c_str());

    std::ifstream log_file(folder + "/inverter_op.log");
    std::string log((std::istreambuf_iterator<char>(log_file)), std::istreambuf_iterator<char>());
    std::cout << "  ngspice output:\n" << log;
    ASSERT_EQ(status, 0) << "ngspice failed";
    std::regex error_line("(^|\\n)[^\\n]*[Ee]rror[^\\n]*");
    EXPECT_FALSE(std::regex_search(log, error_line)) << "ngspice printed an error";

    // Read both points; the low input shows that the output is driven
    std::vector<double> outputs;
    std::regex printed("v\\(y\\)\\s*=\\s*([-+0-9.eE]+)");
    for (std::sregex_iterator match(log.begin(), log.end(), printed), end; match != end; ++match)
        outputs.push_back(std::stod((*match)[1]));
    ASSERT_EQ(outputs.size(), 2u) << "expected two v(y) lines";
    std::cout << "  v(y) = " << outputs[0] << " V with the input high, " << outputs[1]
              << " V with the input low, VDD " << tt.header.voltage << " V\n";
    EXPECT_LT(outputs[0], 0.07);
    EXPECT_GT(outputs[0], -0.01);
    EXPECT_GT(outputs[1], 0.9 * tt.header.voltage);
    fs::remove_all(folder);
}

// Netlist conversion and cell checks on the small kit tree

class SmallKit : public ::testing::Test {
protected:
    SmallKit()
        : flow_("FLOW_HOME", (cases + "/tree/flow").c_str()), pdk_("PDK_ROOT", (cases + "/tree/pdk").c_str()) {}

    ScopedEnvironment flow_;
    ScopedEnvironment pdk_;
};

TEST_F(SmallKit, ConvertsContinuationsAndNestedCalls) {
    Kit kit = Kit::open("asap7");
    Cell cell = kit.cell("TESTx1_ASAP7_75t_R");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"VSS", "VDD", "A", "Y"}));
    EXPECT_NEAR(cell.width, 0.216e-6, 1e-12);
    EXPECT_EQ(find_pin(cell, "Y")->use, "SIGNAL");

    std::string folder = make_temporary_folder();
    std::string path = kit.convert_netlist(cell, folder);
    auto lines = read_lines(path);
    for (const std::string& line : lines) std::cout << "  | " << line << "\n";

    EXPECT_EQ(lines[0].rfind("* TESTx1_ASAP7_75t_R from $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp", 0), 0u) << lines[0];
    auto has = [&](const std::string& text) { return std::find(lines.begin(), lines.end(), text) != lines.end(); };
    EXPECT_TRUE(has("NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08"));
    EXPECT_TRUE(has("+ nfin=3 $X=0.071"));
    EXPECT_TRUE(has("Nm1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=3 $X=0.071 $Y=0.162"));
    // A resistor keeps its W, also on its '+' line, and comments stay as they are
    EXPECT_TRUE(has("r9 N_M1_d Y 1.0 W=2e-08"));
    EXPECT_TRUE(has("+ W=3e-08"));
    EXPECT_TRUE(has("* comment between a card and its continuation, W=1e-08"));

    // Called subcircuits in kit order, the unused one left out
    std::vector<std::string> defined;
    for (const std::string& line : lines)
        if (line.rfind(".subckt ", 0) == 0) defined.push_back(words_of(line)[1]);
    EXPECT_EQ(defined, (std::vector<std::string>{"PM_TESTx1_ASAP7_75t_R%A", "PM_TESTx1_ASAP7_75t_R%Y",
                                                 "LEAF_TESTx1%Z", "TESTx1_ASAP7_75t_R"}));
    fs::remove_all(folder);
}

TEST_F(SmallKit, UndefinedCalleeFails) {
    Kit kit = Kit::open("asap7");
    Cell cell = kit.cell("BROKENx1_ASAP7_75t_R");
    std::string folder = make_temporary_folder();
    EXPECT_ERROR_NAMING(kit.convert_netlist(cell, folder), "MISSING_SUBCKT", "BROKENx1_ASAP7_75t_R");
    EXPECT_TRUE(fs::is_empty(folder));
    fs::remove_all(folder);
}

TEST_F(SmallKit, CellMissingFromLefFails) {
    Kit kit = Kit::open("asap7");
    EXPECT_ERROR_NAMING(kit.cell("NOMACROx1_ASAP7_75t_R"), "NOMACROx1_ASAP7_75t_R", "asap7sc7p5t_28_R_1x_220121a.lef");
}

TEST_F(SmallKit, PortWithoutPinFails) {
    Kit kit = Kit::open("asap7");
    EXPECT_ERROR_NAMING(kit.cell("NOPINx1_ASAP7_75t_R"), "NOPINx1_ASAP7_75t_R", "Y");
}

// Extraction shorts below 1 mohm are raised to it; other lines keep their values
TEST(KitNetlist, TinyResistorsRaised) {
    using imtide::kit::detail::convert_line;
    EXPECT_EQ(convert_line("r16 1 7 1e-05 $l=2e-09 $X=0.054", false), "r16 1 7 1e-3 $l=2e-09 $X=0.054");
    EXPECT_EQ(convert_line("r17 1 7 0.00099 $l=2e-09", false), "r17 1 7 1e-3 $l=2e-09");
    EXPECT_EQ(convert_line("r18 1 7 0.001 $l=2e-09", false), "r18 1 7 0.001 $l=2e-09");
    EXPECT_EQ(convert_line("r19 1 7 14.6259 $w=2.1e-08", false), "r19 1 7 14.6259 $w=2.1e-08");
    EXPECT_EQ(convert_line("c1 1 vss 0.00868151f", false), "c1 1 vss 0.00868151f");
    std::cout << "1e-05 and 0.00099 ohm raised to 1e-3; 0.001 and 14.6 ohm kept\n";
}
