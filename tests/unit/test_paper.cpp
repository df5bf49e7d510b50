// Paper stack and Table 2 fixture
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <unistd.h>

#include "bench/paper_table.h"
#include "support.h"
#include "wire/wire.h"

using namespace imtide;
namespace fs = std::filesystem;

namespace {

const std::string root = IMTIDE_ROOT;

const wire::Stack& paper() {
    static const wire::Stack stack = wire::paper_stack();
    return stack;
}

fs::path scratch(const std::string& name) {
    const fs::path folder = fs::temp_directory_path() / fmt::format("imtide_test_paper_{}_{}", name, getpid());
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder;
}

}  // namespace

// Table 1 cross-sections and Section 2 lengths
TEST(PaperStack, TableOneGeometry) {
    const wire::Stack& stack = paper();
    ASSERT_EQ(stack.layers.size(), 10u);
    const double lengths_um[] = {10, 20, 40, 80, 200, 400, 800, 1000, 1500, 2000};
    for (std::size_t index = 0; index < stack.layers.size(); ++index) {
        const wire::LayerStack& layer = stack.layers[index];
        const double width_um = index < 3 ? 0.10 : index < 6 ? 0.14 : 0.45;
        const double thickness_um = index < 3 ? 0.20 : index < 6 ? 0.35 : 1.20;
        std::cout << fmt::format("  {} {}: w = s = {:g} um, t = {:g} um, h = {:g} um, heat length {:g} um\n", layer.name,
                                 layer.layer_class, layer.width.value * 1e6, layer.thickness.value * 1e6,
                                 layer.height.value * 1e6, layer.heat_length.value * 1e6);
        EXPECT_EQ(layer.name, fmt::format("M{}", index + 1));
        EXPECT_NEAR(layer.width.value, width_um * 1e-6, 1e-15);
        EXPECT_NEAR(layer.spacing.value, width_um * 1e-6, 1e-15);
        EXPECT_NEAR(layer.thickness.value, thickness_um * 1e-6, 1e-15);
        EXPECT_NEAR(layer.height.value, 0.20e-6, 1e-15);
        EXPECT_NEAR(layer.heat_length.value, lengths_um[index] * 1e-6, 1e-15);
        for (const wire::Input* input : {&layer.width, &layer.spacing, &layer.thickness, &layer.height})
            EXPECT_EQ(input->source, "paper, Table 1");
        EXPECT_EQ(layer.heat_length.source, "paper, Section 2");
    }
    EXPECT_EQ(stack.layers[3].layer_class, "intermediate");
    EXPECT_EQ(stack.layers[9].layer_class, "global");

    // Check the constants of Section 2
    EXPECT_DOUBLE_EQ(stack.permittivity.value, 2.2);
    EXPECT_DOUBLE_EQ(stack.resistivity.value, 2.2e-8);
    EXPECT_DOUBLE_EQ(stack.temperature_coefficient.value, 4.3e-3);
    EXPECT_DOUBLE_EQ(stack.metal_conductivity.value, 386);
    EXPECT_DOUBLE_EQ(stack.insulator_conductivity.value, 0.12);
    EXPECT_DOUBLE_EQ(stack.current_density.value, 9.95e9);
    EXPECT_DOUBLE_EQ(stack.substrate_temperature.value, 105);
    EXPECT_EQ(stack.current_density.source, "paper, Section 2");
}

// L - M > 0 on every layer at its heat-model length, and M/L of 0.83 to 0.90 on the table's layers
TEST(PaperStack, PassiveAtHeatLengths) {
    const wire::Stack& stack = paper();
    for (const wire::LayerStack& layer : stack.layers) {
        const double length = layer.heat_length.value;
        const wire::PerUnitLength values = wire::per_unit_length(stack, layer.name, length, 105);
        const double ratio = values.mutual / values.inductance;
        std::cout << fmt::format("  {} at {:g} um: L = {:.4g} nH/mm, M = {:.4g} nH/mm, M/L = {:.4f}\n", layer.name,
                                 length * 1e6, values.inductance * 1e6, values.mutual * 1e6, ratio);
        EXPECT_NO_THROW(wire::check_passive(values, layer, length)) << layer.name;
        if (layer.name == "M1" || layer.name == "M2" || layer.name == "M3") continue;
        EXPECT_GE(ratio, 0.83) << layer.name;
        EXPECT_LE(ratio, 0.90) << layer.name;
    }
}

// The thermal solve, the rule split and the passivity check take ten layers
TEST(PaperStack, TenLayersThroughTheWireModel) {
    const wire::Stack& stack = paper();
    const wire::ThermalProfile profile = wire::solve_thermal(stack, "M10", 2000e-6, 9.95e9, 105);
    ASSERT_EQ(profile.layers.size(), 10u);
    double below = 105;
    for (const wire::LayerProfile& layer : profile.layers) {
        std::cout << fmt::format("  {}: L_D {:.2f} um, T_avg {:.3f} C, T_max {:.3f} C\n", layer.name,
                                 layer.diffusion_length * 1e6, layer.average_temperature, layer.peak_temperature);
        EXPECT_GT(layer.average_temperature, below) << layer.name;
        EXPECT_GT(layer.peak_temperature, layer.average_temperature) << layer.name;
        below = layer.average_temperature;
    }
    EXPECT_EQ(profile.layer("M10").heat_from_above, 0.0);   // nothing above the top layer
    EXPECT_GT(profile.layer("M9").heat_from_above, 0.0);

    const wire::SegmentList line = wire::heated_segments(stack, "M10", 2000e-6, 10e-12, profile);
    EXPECT_EQ(line.segments.size(), 31u);
}

// The split with a given count equals the rule split when the counts agree
TEST(PaperSplit, FixedCountMatchesRuleSplit) {
    const wire::Stack& stack = paper();
    const double length = 800e-6, edge = 10e-12;
    const wire::ThermalProfile profile = wire::solve_thermal(stack, "M7", length, 9.95e9, 105);
    const wire::SegmentList rule = wire::heated_segments(stack, "M7", length, edge, profile);
    const int count = static_cast<int>(rule.segments.size());
    const wire::SegmentList fixed = wire::heated_segments(stack, "M7", length, count, profile);
    std::cout << fmt::format("  M7 800 um: {} segments by the rule\n", count);
    ASSERT_EQ(fixed.segments.size(), rule.segments.size());
    for (int index = 0; index < count; ++index) {
        const wire::Segment& a = fixed.segments[index];
        const wire::Segment& b = rule.segments[index];
        EXPECT_NEAR(a.resistance, b.resistance, 1e-12 * b.resistance) << index;
        EXPECT_NEAR(a.inductance, b.inductance, 1e-12 * b.inductance) << index;
        EXPECT_NEAR(a.mutual, b.mutual, 1e-12 * b.mutual) << index;
        EXPECT_NEAR(a.ground_capacitance, b.ground_capacitance, 1e-12 * b.ground_capacitance) << index;
        EXPECT_NEAR(a.coupling_capacitance, b.coupling_capacitance, 1e-12 * b.coupling_capacitance) << index;
        EXPECT_EQ(a.temperature, b.temperature) << index;
    }

    // Split the table's 30 segments: n* = floor(6 L_D n / l) at the ends
    const wire::SegmentList table = wire::heated_segments(stack, "M7", length, 30, profile);
    const wire::LayerProfile& heat = profile.layer("M7");
    const int varying = static_cast<int>(std::floor(6 * heat.diffusion_length * 30 / length));
    int at_average = 0;
    for (const wire::Segment& segment : table.segments) at_average += segment.temperature == heat.average_temperature;
    std::cout << fmt::format("  M7 800 um, n = 30: n* = {} at T_avg\n", at_average);
    EXPECT_EQ(at_average, varying);
    EXPECT_EQ(table.segments.front().temperature, heat.average_temperature);
    EXPECT_EQ(table.segments.back().temperature, heat.average_temperature);
    EXPECT_EQ(table.segments[15].temperature, heat.peak_temperature);

    EXPECT_ERROR_NAMING(wire::heated_segments(stack, "M7", length, 0, profile), "M7", "at least 1");
    EXPECT_ERROR_NAMING(wire::heated_segments(stack, "M8", length, 30, profile), "solved for M7");
}

// The committed fixture
TEST(PaperFixture, SevenRows) {
    const std::vector<bench::PaperRow> rows = bench::read_paper_table(root + "/tests/fixtures/paper_table2.csv");
    ASSERT_EQ(rows.size(), 7u);
    for (std::size_t index = 0; index < rows.size(); ++index) {
        const bench::PaperRow& row = rows[index];
        std::cout << fmt::format("  {} n = {}: {:.1f} mV, HSPICE {:.1f} mV, {:.3g} %, {:.1f} ps\n", row.layer, row.segments,
                                 row.analytical_peak * 1e3, row.hspice_peak * 1e3, row.error * 100, row.peak_time * 1e12);
        EXPECT_EQ(row.layer, fmt::format("M{}", index + 4));
        EXPECT_EQ(row.segments, index < 3 ? 20 : 30);
    }
    EXPECT_NEAR(rows[0].analytical_peak, 30.1e-3, 1e-12);
    EXPECT_NEAR(rows[0].hspice_peak, 29.9e-3, 1e-12);
    EXPECT_NEAR(rows[3].error, -0.089e-2, 1e-12);
    EXPECT_NEAR(rows[6].peak_time, 65.7e-12, 1e-20);
}

TEST(PaperFixture, GarbledMissingAndShortFail) {
    EXPECT_ERROR_NAMING(bench::read_paper_table(root + "/tests/cases/paper/garbled_table2.csv"), "garbled_table2.csv:5",
                        "analytical peak", "1O2.3");
    EXPECT_ERROR_NAMING(bench::read_paper_table(root + "/tests/cases/paper/no_such_table2.csv"), "no_such_table2.csv",
                        "cannot be read");
    EXPECT_ERROR_NAMING(bench::read_paper_table(root + "/tests/cases/paper/short_table2.csv"), "short_table2.csv",
                        "M4, M5, M6, M7, M8, M9", "expected M4 to M10");
    EXPECT_ERROR_NAMING(bench::read_paper_table(root + "/tests/cases/paper/made_up_paper.txt"), "made_up_paper.txt:1",
                        "column heads");
}

// The bench reads the fixture before it runs anything
TEST(PaperFixture, BenchStopsWithoutFixture) {
    const fs::path build = scratch("bench");
    deck::Setting setting{kit::Kit::open("asap7"), root, build.string(), root + "/templates"};
    bench::PaperTableOptions options;
    options.run = "missing-fixture";
    options.fixture = "tests/cases/paper/no_such_table2.csv";
    EXPECT_ERROR_NAMING(bench::paper_table_bench(setting, options), "no_such_table2.csv");
    options.fixture = "tests/cases/paper/garbled_table2.csv";
    EXPECT_ERROR_NAMING(bench::paper_table_bench(setting, options), "garbled_table2.csv:5");
    options.fixture = "tests/fixtures/paper_table2.csv";
    options.run = "../outside";
    EXPECT_ERROR_NAMING(bench::paper_table_bench(setting, options), "../outside", "run name");
    EXPECT_FALSE(fs::exists(build / "outside"));
    fs::remove_all(build);
}

// The extraction script on a made-up Table 2
TEST(PaperScript, ExtractsMadeUpTable) {
    const fs::path folder = scratch("script");
    const fs::path output = folder / "table2.csv";
    const std::string command = fmt::format("python3 '{}/tools/extract_paper_table2' '{}/tests/cases/paper/made_up_paper.txt' '{}'",
                                            root, root, output.string());
    std::cout << "  running " << command << std::endl;
    ASSERT_EQ(std::system(command.c_str()), 0);

    std::ifstream in(output);
    std::string first;
    std::getline(in, first);
    EXPECT_EQ(first.rfind("# Extracted by tools/extract_paper_table2 from the text conversion of the paper", 0), 0u) << first;

    const std::vector<bench::PaperRow> rows = bench::read_paper_table(output.string());
    ASSERT_EQ(rows.size(), 7u);
    const double analytical[] = {11.5, 22.0, 33.3, 44.4, 55.5, 66.6, 77.7};
    const double hspice[] = {12.0, 21.0, 33.0, 45.0, 55.0, 70.0, 80.0};
    const double error[] = {-4.17, 4.76, 0.909, -1.33, 0.909, -4.86, -2.88};
    const double time[] = {15.2, 19.9, 25.0, 31.5, 37.0, 48.8, 60.1};
    for (std::size_t index = 0; index < rows.size(); ++index) {
        EXPECT_EQ(rows[index].layer, fmt::format("M{}", index + 4));
        EXPECT_EQ(rows[index].segments, index < 3 ? 12 : 40);
        EXPECT_NEAR(rows[index].analytical_peak, analytical[index] * 1e-3, 1e-12);
        EXPECT_NEAR(rows[index].hspice_peak, hspice[index] * 1e-3, 1e-12);
        EXPECT_NEAR(rows[index].error, error[index] * 1e-2, 1e-12);
        EXPECT_NEAR(rows[index].peak_time, time[index] * 1e-12, 1e-20);
    }

    // A text with no Table 2 stops the script
    const std::string refused = fmt::format("python3 '{}/tools/extract_paper_table2' '{}/tests/cases/paper/garbled_table2.csv' '{}'",
                                            root, root, (folder / "none.csv").string());
    std::cout << "  running " << refused << std::endl;
    EXPECT_NE(std::system(refused.c_str()), 0);
    EXPECT_FALSE(fs::exists(folder / "none.csv"));
    fs::remove_all(folder);
}

// The larger excursion wins in either order, and a peak at the stop time fails
TEST(PaperLadder, FarEndExcursion) {
    const double stop = 100e-12, step = 0.5e-12;
    const bench::Excursion upward =
        bench::far_end_excursion({{"vpeak", 0.12}, {"tpeak", 60e-12}, {"vlow", -0.08}, {"tlow", 20e-12}}, stop, step);
    std::cout << fmt::format("  +120 mV against -80 mV: {:.0f} mV at {:.0f} ps\n", upward.peak * 1e3, upward.time * 1e12);
    EXPECT_DOUBLE_EQ(upward.peak, 0.12);
    EXPECT_DOUBLE_EQ(upward.time, 60e-12);
    EXPECT_DOUBLE_EQ(upward.opposite, -0.08);
    EXPECT_DOUBLE_EQ(upward.opposite_time, 20e-12);

    const bench::Excursion downward =
        bench::far_end_excursion({{"vpeak", 0.08}, {"tpeak", 60e-12}, {"vlow", -0.12}, {"tlow", 20e-12}}, stop, step);
    std::cout << fmt::format("  +80 mV against -120 mV: {:.0f} mV at {:.0f} ps\n", downward.peak * 1e3, downward.time * 1e12);
    EXPECT_DOUBLE_EQ(downward.peak, -0.12);
    EXPECT_DOUBLE_EQ(downward.time, 20e-12);
    EXPECT_DOUBLE_EQ(downward.opposite, 0.08);

    // Hold the peak one step clear of the stop time
    const bench::Excursion inside =
        bench::far_end_excursion({{"vpeak", 0.1}, {"tpeak", 99.4e-12}, {"vlow", -0.01}, {"tlow", 5e-12}}, stop, step);
    EXPECT_DOUBLE_EQ(inside.time, 99.4e-12);
    EXPECT_ERROR_NAMING(bench::far_end_excursion({{"vpeak", 0.1}, {"tpeak", 99.6e-12}, {"vlow", -0.01}, {"tlow", 5e-12}}, stop, step),
                        "99.60 ps", "stop time 100.00 ps");
    EXPECT_ERROR_NAMING(bench::far_end_excursion({{"vpeak", 0.1}, {"tpeak", 60e-12}, {"tlow", 5e-12}}, stop, step), "vlow");
}
