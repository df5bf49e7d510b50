// Wire model tests
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <optional>
#include <set>
#include <sstream>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "common/error.h"
#include "kit/kit.h"
#include "wire/wire.h"

namespace {

using namespace imtide;
using namespace imtide::wire;

const std::string root = IMTIDE_ROOT;
const std::string kit_stack_path = "tests/cases/stacks/asap7_kit.toml";

const kit::Kit& asap7() {
    static const kit::Kit kit = kit::Kit::open("asap7");
    return kit;
}

const Stack& kit_stack() {
    static const Stack stack = read_stack(root + "/" + kit_stack_path, asap7());
    return stack;
}

void expect_close(double actual, double expected, double tolerance = 1e-5) {
    EXPECT_NEAR(actual, expected, tolerance * std::fabs(expected)) << "expected " << expected << ", got " << actual;
}

std::string failure_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no imtide::Error was thrown";
    return {};
}

std::string read_text(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    EXPECT_TRUE(in) << "cannot open " << path;
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// Platform layer RC

const double platform_bound = 0.15;

struct PlatformLayer {
    std::string layer;
    std::optional<double> resistance;   // ohm/um
    std::optional<double> capacitance;  // fF/um
    std::string line;
};

struct LayerComparison {
    std::string layer;
    double stack = 0;
    double platform = 0;
};

double platform_number(const std::string& text, const std::string& line) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    EXPECT_TRUE(used == text.size() && std::isfinite(value))
        << asap7().platform_rc_file() << ": bad number " << text << " in: " << line;
    return value;
}

// Read every set_layer_rc -layer line of setRC.tcl
void read_platform_layers(std::vector<PlatformLayer>& layers) {
    const std::string rc_file = asap7().platform_rc_file();
    std::ifstream rc(rc_file);
    ASSERT_TRUE(rc) << "cannot open " << rc_file;

    // Check the Liberty units, which set_layer_rc takes per micron because no distance_unit is given
    for (const std::string& name : asap7().corner_names()) {
        const kit::LibertyHeader header = asap7().corner(name).header;
        ASSERT_EQ(header.resistance_unit, "1kohm") << header.source;
        ASSERT_EQ(header.capacitance_unit, "1ff") << header.source;
    }

    std::string line;
    while (std::getline(rc, line)) {
        const std::size_t start = line.find_first_not_of(" \t");
        if (start == std::string::npos || line[start] == '#') continue;
        if (line.find("set_layer_rc") == std::string::npos || line.find("-layer") == std::string::npos) continue;

        // Read the options in pairs
        std::istringstream words(line);
        std::string command, option, value;
        words >> command;
        ASSERT_EQ(command, "set_layer_rc") << rc_file << ": unparsed line: " << line;
        PlatformLayer entry;
        entry.line = line;
        while (words >> option) {
            ASSERT_TRUE(static_cast<bool>(words >> value)) << rc_file << ": " << option << " has no value in: " << line;
            if (option == "-layer")
                entry.layer = value;
            else if (option == "-resistance")
                entry.resistance = platform_number(value, line) * 1e3;
            else if (option == "-capacitance")
                entry.capacitance = platform_number(value, line);
            else
                FAIL() << rc_file << ": unknown option " << option << " in: " << line;
        }
        ASSERT_TRUE(entry.layer.size() == 2 && entry.layer[0] == 'M' && entry.layer[1] >= '1' && entry.layer[1] <= '9')
            << rc_file << ": unparsed layer in: " << line;
        layers.push_back(entry);
    }
    ASSERT_FALSE(layers.empty()) << rc_file << " has no set_layer_rc -layer line";
}

// Hold each layer within the bound and the misses to the pending rows of the check
void expect_within_platform(const std::string& check, const std::string& stack_unit, const std::string& unit,
                            const std::vector<LayerComparison>& comparisons) {
    std::set<std::string> misses;
    for (const LayerComparison& entry : comparisons) {
        const double error = entry.stack / entry.platform - 1;
        const bool miss = !(std::fabs(error) <= platform_bound);
        if (miss) misses.insert(entry.layer);
        std::cout << fmt::format("{}: stack {:.4g} {}, platform {:.4g} {}, error {:+.3g} %{}\n", entry.layer,
                                 entry.stack, stack_unit, entry.platform, unit, error * 100, miss ? " (miss)" : "");
    }

    // Compare the misses with the pending list
    const std::string pending_file = root + "/signoff/pending";
    std::ifstream pending(pending_file);
    ASSERT_TRUE(pending) << "cannot open " << pending_file;
    const std::string prefix = "tests:" + check + ":";
    std::set<std::string> listed;
    std::string line;
    while (std::getline(pending, line)) {
        std::istringstream words(line);
        std::string key;
        words >> key;
        if (key.rfind(prefix, 0) == 0) listed.insert(key.substr(prefix.size()));
    }
    std::cout << "misses: " << fmt::format("{}", fmt::join(misses, " ")) << ", listed: "
              << fmt::format("{}", fmt::join(listed, " ")) << "\n";
    EXPECT_EQ(misses, listed) << "layers over " << platform_bound * 100 << " % must equal the tests:" << check
                              << " rows of " << pending_file;
}

// Paper defaults

TEST(WireStack, DefaultsCarryTheirSources) {
    const Stack stack = default_stack(asap7());
    ASSERT_EQ(stack.layers.size(), 9u);

    // Check classes and Table 1 thicknesses
    const char* classes[] = {"local", "local", "local", "intermediate", "intermediate",
                             "intermediate", "global", "global", "global"};
    const double thickness_um[] = {0.20, 0.20, 0.20, 0.35, 0.35, 0.35, 1.20, 1.20, 1.20};
    const double heat_length_um[] = {10, 20, 40, 80, 200, 400, 800, 1000, 1500};
    for (int i = 0; i < 9; ++i) {
        const LayerStack& layer = stack.layers[i];
        EXPECT_EQ(layer.name, "M" + std::to_string(i + 1));
        EXPECT_EQ(layer.layer_class, classes[i]);
        expect_close(layer.thickness.value, thickness_um[i] * 1e-6, 1e-12);
        expect_close(layer.height.value, 0.20e-6, 1e-12);
        expect_close(layer.heat_length.value, heat_length_um[i] * 1e-6, 1e-12);
        EXPECT_EQ(layer.thickness.source, "default, Table 1");
        EXPECT_EQ(layer.height.source, "default, Table 1");
        EXPECT_EQ(layer.heat_length.source, "default, Section 2, first nine of ten");
        EXPECT_EQ(layer.width.source, "LEF " + asap7().tech_lef());
        EXPECT_EQ(layer.spacing.source, "LEF " + asap7().tech_lef());
        EXPECT_EQ(layer.width.unit, "m");
    }

    // Check LEF widths on one layer of each class
    expect_close(stack.layer("M2").width.value, 18e-9, 1e-12);
    expect_close(stack.layer("M4").spacing.value, 24e-9, 1e-12);
    expect_close(stack.layer("M8").width.value, 40e-9, 1e-12);
    expect_close(stack.layer("M9").spacing.value, 40e-9, 1e-12);

    // Check the material constants
    expect_close(stack.permittivity.value, 2.2, 1e-12);
    expect_close(stack.resistivity.value, 2.2e-8, 1e-12);
    expect_close(stack.temperature_coefficient.value, 4.3e-3, 1e-12);
    expect_close(stack.metal_conductivity.value, 386, 1e-12);
    expect_close(stack.insulator_conductivity.value, 0.12, 1e-12);
    expect_close(stack.current_density.value, 9.95e9, 1e-12);
    expect_close(stack.substrate_temperature.value, 105, 1e-12);
    expect_close(stack.via_resistivity.value, 2.2e-8, 1e-12);
    EXPECT_EQ(stack.permittivity.source, "default, Table 1");
    EXPECT_EQ(stack.resistivity.source, "default, Section 2");
    EXPECT_EQ(stack.substrate_temperature.source, "default, Section 2");
    EXPECT_EQ(stack.via_resistivity.source, "project default, not given in the paper");
    EXPECT_EQ(stack.resistivity.unit, "ohm m");
    EXPECT_EQ(stack.substrate_temperature.unit, "C");
}

TEST(WireStack, UnknownLayerIsRefused) {
    const std::string message = failure_of([] { default_stack(asap7()).layer("M10"); });
    EXPECT_NE(message.find("M10"), std::string::npos) << message;
}

// Stack files

TEST(WireStack, KitStackFile) {
    const Stack& stack = kit_stack();
    const Stack defaults = default_stack(asap7());
    const std::string source = "stack file " + kit_stack_path;
    EXPECT_EQ(stack.source, source);
    for (const auto& layer : stack.layers) {
        std::cout << fmt::format("{}: w {:g} nm, t {:g} nm, h {:g} nm, heat length {:g} um\n", layer.name,
                                 layer.width.value * 1e9, layer.thickness.value * 1e9, layer.height.value * 1e9,
                                 layer.heat_length.value * 1e6);
        expect_close(layer.thickness.value, 2 * layer.width.value, 1e-9);
        expect_close(layer.height.value, layer.thickness.value, 1e-12);
        EXPECT_EQ(layer.thickness.source, source);
        EXPECT_EQ(layer.height.source, source);
        EXPECT_EQ(layer.width.source, "LEF " + asap7().tech_lef());

        // The file states the paper's lengths, which must read back bit for bit
        EXPECT_EQ(layer.heat_length.value, defaults.layer(layer.name).heat_length.value) << layer.name;
        EXPECT_EQ(layer.heat_length.source, source);
    }
    EXPECT_EQ(stack.permittivity.source, "default, Table 1");
}

TEST(WireStack, FileOverridesDefaults) {
    const Stack stack = read_stack(root + "/tests/cases/stacks/override.toml", asap7());
    const std::string source = "stack file tests/cases/stacks/override.toml";
    expect_close(stack.permittivity.value, 3, 1e-12);
    EXPECT_EQ(stack.permittivity.source, source);
    expect_close(stack.substrate_temperature.value, 85.5, 1e-12);
    EXPECT_EQ(stack.substrate_temperature.source, source);
    expect_close(stack.layer("M4").thickness.value, 0.06e-6, 1e-12);
    EXPECT_EQ(stack.layer("M4").thickness.source, source);
    expect_close(stack.layer("M4").heat_length.value, 150e-6, 1e-12);
    EXPECT_EQ(stack.layer("M4").heat_length.source, source);
    expect_close(stack.layer("M4").height.value, 0.20e-6, 1e-12);
    EXPECT_EQ(stack.layer("M4").height.source, source);

    // Keep what the file does not set
    expect_close(stack.layer("M5").thickness.value, 0.35e-6, 1e-12);
    EXPECT_EQ(stack.layer("M5").thickness.source, "default, Table 1");
    expect_close(stack.layer("M5").height.value, 0.20e-6, 1e-12);
    EXPECT_EQ(stack.layer("M5").height.source, "default, Table 1");
    EXPECT_EQ(stack.resistivity.source, "default, Section 2");
}

struct BadFile {
    const char* file;
    std::vector<const char*> words;
};

TEST(WireStack, BadFilesAreRefused) {
    const std::vector<BadFile> cases = {
        {"bad_unknown_key.toml", {"line 4", "layers.M4.thikness_um", "unknown"}},
        {"bad_unknown_global_key.toml", {"line 2", "permitivity", "unknown"}},
        {"bad_width_key.toml", {"line 3", "layers.M4.width_um", "LEF"}},
        {"bad_negative_thickness.toml", {"line 3", "layers.M7.thickness_um", "positive"}},
        {"bad_zero_height.toml", {"line 3", "layers.M2.height_um", "positive"}},
        {"bad_string_value.toml", {"line 2", "permittivity", "number"}},
        {"bad_layer_m10.toml", {"line 2", "layers.M10", "M1 to M9"}},
        {"bad_syntax.toml", {"line 2", "syntax"}},
        {"bad_substrate_absolute_zero.toml", {"line 2", "substrate_temperature_c", "absolute zero", "-273.15"}},
        {"bad_substrate_below_absolute_zero.toml", {"line 2", "substrate_temperature_c", "absolute zero", "-300"}},
        {"bad_substrate_string.toml", {"line 2", "substrate_temperature_c", "number"}},
        {"bad_missing_height.toml", {"line 2", "layers.M4", "has no height_um,"}},
        {"bad_missing_thickness.toml", {"line 2", "layers.M7", "has no thickness_um,"}},
    };
    for (const auto& bad : cases) {
        const std::string relative = std::string("tests/cases/stacks/") + bad.file;
        const std::string message = failure_of([&] { read_stack(root + "/" + relative, asap7()); });
        std::cout << bad.file << ": " << message << "\n";
        EXPECT_NE(message.find(relative), std::string::npos) << message;
        for (const char* word : bad.words) EXPECT_NE(message.find(word), std::string::npos) << message;

        // Check that every other file fails for its own fault
        const bool partial = std::string(bad.file).rfind("bad_missing_", 0) == 0;
        if (!partial) {
            EXPECT_EQ(message.find("every layer table must give"), std::string::npos)
                << bad.file << " is refused as a partial layer table: " << message;
        }
    }
}

TEST(WireStack, SubstrateAtOrBelowZeroCelsius) {
    // The ff corner runs at 0 C, and any temperature above absolute zero is read
    const std::vector<std::pair<const char*, double>> cases = {
        {"substrate_zero_c.toml", 0.0},
        {"substrate_near_absolute_zero.toml", -273.1},
    };
    for (const auto& [file, expected] : cases) {
        const std::string relative = std::string("tests/cases/stacks/") + file;
        const Stack stack = read_stack(root + "/" + relative, asap7());
        std::cout << file << ": substrate at " << stack.substrate_temperature.value << " C\n";
        EXPECT_EQ(stack.substrate_temperature.value, expected) << file;
        EXPECT_EQ(stack.substrate_temperature.source, "stack file " + relative);
    }
}

TEST(WireStack, MissingFileIsRefused) {
    const std::string path = (std::filesystem::temp_directory_path() / "imtide_no_such_stack.toml").string();
    ASSERT_FALSE(std::filesystem::exists(path));
    const std::string message = failure_of([&] { read_stack(path, asap7()); });
    EXPECT_NE(message.find(path), std::string::npos) << message;
}

TEST(WireStack, GeneratorMatchesCommittedFile) {
    // Write the text the way the tool does and compare the bytes
    const std::string path = (std::filesystem::temp_directory_path() / "imtide_asap7_stack.toml").string();
    {
        std::ofstream out(path, std::ios::binary);
        out << asap7_stack_text(asap7());
    }
    const std::string written = read_text(path);
    std::filesystem::remove(path);
    EXPECT_EQ(written, read_text(root + "/" + kit_stack_path));
    EXPECT_EQ(written.rfind("# Generated by tools/make_asap7_stack from the technology LEF", 0), 0u);
}

TEST(WireStack, ResistanceAgainstPlatform) {
    std::vector<PlatformLayer> platform;
    ASSERT_NO_FATAL_FAILURE(read_platform_layers(platform));

    // Compare at 25 C in ohm/um
    const Stack& stack = kit_stack();
    std::vector<LayerComparison> comparisons;
    for (const PlatformLayer& entry : platform) {
        ASSERT_TRUE(entry.resistance) << asap7().platform_rc_file() << ": no -resistance in: " << entry.line;
        const LayerStack& layer = stack.layer(entry.layer);
        const double own = resistance(stack.resistivity.value, stack.temperature_coefficient.value, 25,
                                      layer.width.value, layer.thickness.value) * 1e-6;
        comparisons.push_back({entry.layer, own, *entry.resistance});
    }
    expect_within_platform("stack_resistance", "ohm/um at 25 C", "ohm/um", comparisons);
}

TEST(WireStack, CapacitanceAgainstPlatform) {
    std::vector<PlatformLayer> platform;
    ASSERT_NO_FATAL_FAILURE(read_platform_layers(platform));

    // Compare Cg + Cc at the wire's pitch in fF/um, one neighbour
    const Stack& stack = kit_stack();
    std::vector<LayerComparison> comparisons;
    for (const PlatformLayer& entry : platform) {
        ASSERT_TRUE(entry.capacitance) << asap7().platform_rc_file() << ": no -capacitance in: " << entry.line;
        const PerUnitLength values = per_unit_length(stack, entry.layer, 100e-6, 25);
        const double own = (values.ground_capacitance + values.coupling_capacitance) * 1e9;
        comparisons.push_back({entry.layer, own, *entry.capacitance});
    }
    expect_within_platform("stack_capacitance", "fF/um (Cg + Cc, one ground plane and one neighbour)", "fF/um",
                           comparisons);
}

// Equations 14 to 17

TEST(WireParasitics, KitStackM4) {
    const PerUnitLength values = per_unit_length(kit_stack(), "M4", 100e-6, 25);
    expect_close(values.inductance, 1.68591299e-6);
    expect_close(values.mutual, 1.46707033e-6);
    expect_close(values.ground_capacitance, 1.93831961e-11);
    expect_close(values.coupling_capacitance, 5.35002461e-11);
    expect_close(values.resistance, 2.11501736e7);
    EXPECT_EQ(values.temperature, 25);
}

TEST(WireParasitics, FreeFunctionsM4) {
    expect_close(self_inductance(24e-9, 48e-9, 100e-6), 1.68591299e-6);
    expect_close(mutual_inductance(24e-9, 24e-9, 100e-6), 1.46707033e-6);
    expect_close(ground_capacitance(24e-9, 24e-9, 48e-9, 48e-9, 2.2), 1.93831961e-11);
    expect_close(coupling_capacitance(24e-9, 24e-9, 48e-9, 48e-9, 2.2), 5.35002461e-11);
    expect_close(resistance(2.2e-8, 4.3e-3, 25, 24e-9, 48e-9), 2.11501736e7);
}

TEST(WireParasitics, KitStackM7Long) {
    const PerUnitLength values = per_unit_length(kit_stack(), "M7", 2000e-6, 25);
    expect_close(values.inductance, 2.22749346e-6);
    expect_close(values.mutual, 2.00859077e-6);
}

TEST(WireParasitics, ResistancePerMicron) {
    const std::vector<std::pair<const char*, double>> expected = {
        {"M2", 37.6003}, {"M4", 21.1502}, {"M7", 11.8970}, {"M9", 7.61406}};
    for (const auto& [layer, ohm_per_um] : expected) {
        const PerUnitLength values = per_unit_length(kit_stack(), layer, 100e-6, 25);
        std::cout << layer << ": " << values.resistance * 1e-6 << " ohm/um\n";
        expect_close(values.resistance * 1e-6, ohm_per_um);
    }
}

TEST(WireParasitics, BadLengthIsRefused) {
    for (double length : {0.0, -1e-6}) {
        const std::string message = failure_of([&] { per_unit_length(kit_stack(), "M4", length, 25); });
        EXPECT_NE(message.find("M4"), std::string::npos) << message;
    }
    const std::string message = failure_of([] { per_unit_length(kit_stack(), "M10", 100e-6, 25); });
    EXPECT_NE(message.find("M10"), std::string::npos) << message;
}

// Passivity

TEST(WirePassive, PaperDefaultsStopOnM7) {
    const Stack stack = default_stack(asap7());
    const PerUnitLength values = per_unit_length(stack, "M7", 100e-6, 25);
    expect_close(values.mutual / values.inductance, 1.26025);

    const std::string message = failure_of([&] { check_passive(values, stack.layer("M7"), 100e-6); });
    std::cout << message << "\n";
    for (const char* word : {"M7", "100 um", "1.26025", "19.25", "e^1.5", "thickness 1.2 um from default, Table 1"})
        EXPECT_NE(message.find(word), std::string::npos) << "no '" << word << "' in: " << message;
}

TEST(WirePassive, PaperDefaultsStopOnEveryLayer) {
    const Stack stack = default_stack(asap7());
    for (const auto& layer : stack.layers) {
        const std::string message = failure_of([&] { cold_segments(stack, layer.name, 100e-6, 10e-12, 25); });
        EXPECT_NE(message.find(layer.name), std::string::npos) << message;
    }
}

TEST(WirePassive, KitStackPassesEveryLayer) {
    for (const auto& layer : kit_stack().layers) {
        for (double length : {100e-6, 2000e-6}) {
            const PerUnitLength values = per_unit_length(kit_stack(), layer.name, length, 25);
            std::cout << fmt::format("{} at {:g} um: M/L = {:.4f}\n", layer.name, length * 1e6,
                                     values.mutual / values.inductance);
            EXPECT_NO_THROW(check_passive(values, layer, length));
        }
    }
}

TEST(WirePassive, EdgeOfTheCheck) {
    const LayerStack& layer = kit_stack().layer("M4");
    PerUnitLength values;
    values.inductance = 1e-6;
    values.mutual = 1e-6;
    const std::string message = failure_of([&] { check_passive(values, layer, 100e-6); });
    std::cout << message << "\n";
    EXPECT_NE(message.find("thickness 0.048 um from stack file " + kit_stack_path), std::string::npos) << message;
    values.mutual = 1e-6 * (1 - 1e-12);
    EXPECT_NO_THROW(check_passive(values, layer, 100e-6));
}

// Segment count

struct Rule {
    PerUnitLength values;
    double length;
    double delay;  // sqrt(L C) l, seconds
};

Rule m4_rule(double length) {
    Rule rule;
    rule.values = per_unit_length(kit_stack(), "M4", length, 25);
    rule.length = length;
    const double capacitance = rule.values.ground_capacitance + 2 * rule.values.coupling_capacitance;
    rule.delay = std::sqrt(rule.values.inductance * capacitance) * length;
    return rule;
}

TEST(WireSegments, StepOfTheRule) {
    const Rule rule = m4_rule(1000e-6);
    for (int k : {21, 37, 150}) {
        const double below = 10 * rule.delay / (k - 1e-6);
        const double above = 10 * rule.delay / (k + 1e-6);
        std::cout << fmt::format("k = {}: edge {:.6g} ps gives {}, edge {:.6g} ps gives {}\n", k, below * 1e12,
                                 segment_count(rule.values, rule.length, below), above * 1e12,
                                 segment_count(rule.values, rule.length, above));
        EXPECT_EQ(segment_count(rule.values, rule.length, below), k);
        EXPECT_EQ(segment_count(rule.values, rule.length, above), k + 1);
    }
}

TEST(WireSegments, NeverBelowTwenty) {
    const Rule rule = m4_rule(1000e-6);
    EXPECT_EQ(segment_count(rule.values, rule.length, 10 * rule.delay / (20 - 1e-6)), 20);
    EXPECT_EQ(segment_count(rule.values, rule.length, 10 * rule.delay / (20 + 1e-6)), 21);
    EXPECT_EQ(segment_count(rule.values, rule.length, 10 * rule.delay / (19 - 1e-6)), 20);

    // Check a short line with a slow edge
    const Rule short_rule = m4_rule(10e-6);
    EXPECT_LT(10 * short_rule.delay / 20e-12, 1);
    EXPECT_EQ(segment_count(short_rule.values, short_rule.length, 20e-12), 20);
}

TEST(WireSegments, BadEdgeOrLengthIsRefused) {
    const Rule rule = m4_rule(1000e-6);
    EXPECT_THROW(segment_count(rule.values, rule.length, 0), Error);
    EXPECT_THROW(segment_count(rule.values, rule.length, -10e-12), Error);
    EXPECT_THROW(segment_count(rule.values, 0, 10e-12), Error);
    EXPECT_THROW(segment_count(rule.values, -1e-6, 10e-12), Error);
}

TEST(WireSegments, ColdSegmentsAddUp) {
    const double length = 1000e-6;
    const double edge = 5e-12;
    const SegmentList list = cold_segments(kit_stack(), "M4", length, edge, 25);
    const PerUnitLength values = per_unit_length(kit_stack(), "M4", length, 25);
    EXPECT_EQ(list.layer, "M4");
    EXPECT_EQ(list.length, length);
    ASSERT_EQ(static_cast<int>(list.segments.size()), segment_count(values, length, edge));
    std::cout << "M4 at 1000 um with a 5 ps edge: " << list.segments.size() << " segments\n";

    // Sum each element along the line
    Segment total;
    for (const auto& segment : list.segments) {
        total.resistance += segment.resistance;
        total.inductance += segment.inductance;
        total.mutual += segment.mutual;
        total.ground_capacitance += segment.ground_capacitance;
        total.coupling_capacitance += segment.coupling_capacitance;
        EXPECT_EQ(segment.temperature, 25);
    }
    expect_close(total.resistance, values.resistance * length, 1e-9);
    expect_close(total.inductance, values.inductance * length, 1e-9);
    expect_close(total.mutual, values.mutual * length, 1e-9);
    expect_close(total.ground_capacitance, values.ground_capacitance * length, 1e-9);
    expect_close(total.coupling_capacitance, values.coupling_capacitance * length, 1e-9);

    // Check the total resistance by hand (21.1502 ohm/um over 1000 um)
    expect_close(total.resistance, 21150.1736);
}

}  // namespace
