// Analytical peak against a linear ngspice ladder
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>

#include <gtest/gtest.h>
#include <unistd.h>

#include "deck/ladder_deck.h"
#include "deck/setting.h"
#include "model/ladder.h"
#include "model/pade.h"
#include "spice/spice.h"
#include "wire/wire.h"

using namespace imtide;
using namespace imtide::deck;
using namespace imtide::model;
namespace fs = std::filesystem;

// Both writers take the same segment list: the moments from the stamps, and
// the deck from the ladder text. A wrong connection in either shows here.
TEST(Linear, PadePeakAgainstNgspice) {
    const std::string root = IMTIDE_ROOT;
    const fs::path build = fs::temp_directory_path() / ("imtide_test_linear_" + std::to_string(getpid()));
    fs::remove_all(build);
    Setting setting{kit::Kit::open("asap7"), root, build.string(), root + "/templates"};

    // 1000 um of M4 at 25 C between a 2.4 kohm ramp source and a 2.9 kohm holder
    wire::Stack stack = wire::read_stack(root + "/tests/cases/stacks/asap7_kit.toml", setting.kit);
    const double length = 1000e-6, edge = 30e-12, vdd = 0.7;
    wire::SegmentList line = wire::cold_segments(stack, "M4", length, 20e-12, 25.0);
    LinearSpec spec;
    spec.title = "linear_m4_1000";
    spec.line = line;
    spec.source_resistance = 2400;
    spec.holding_resistance = 2900;
    spec.far_capacitance = 0.6e-15;
    spec.swing = vdd;
    spec.edge = edge;
    spec.ramp_start = 10e-12;
    spec.stop_time = 3e-9;
    spec.max_step = 0.5e-12;

    spice::RunnerOptions options;
    options.root = root;
    options.build = build.string();
    options.jobs = 1;
    options.label = "linear";
    options.use_cache = false;
    std::cout << "running the linear ladder: M4 1000 um, " << line.segments.size() << " segments\n";
    std::vector<spice::Result> results = spice::run({linear_deck(setting, spec)}, options).front();
    ASSERT_EQ(results.size(), 1u);
    ASSERT_TRUE(results[0].ok) << results[0].failure;
    const double spice_peak = results[0].measures.at("vpeak");
    const double spice_time = results[0].measures.at("tpeak") - spec.ramp_start;

    std::vector<double> h = victim_far_moments(line, {spec.source_resistance, spec.holding_resistance, spec.far_capacitance}, 5);
    Peak paper = glitch_peak(h, vdd, edge, PadeForm::paper);
    Peak delayed = glitch_peak(h, vdd, edge, PadeForm::delayed);
    ASSERT_TRUE(paper.stable() && delayed.stable());
    std::cout << "ngspice " << spice_peak * 1e3 << " mV at " << spice_time * 1e12 << " ps; paper form " << paper.value * 1e3
              << " mV at " << paper.time * 1e12 << " ps; delayed form " << delayed.value * 1e3 << " mV at "
              << delayed.time * 1e12 << " ps\n";

    // The paper's form runs low and late on this diffusive line (measured -6.5 % and +7.3 %);
    // the delayed form follows the ladder to within a per cent
    EXPECT_NEAR(paper.value, spice_peak, 0.10 * spice_peak);
    EXPECT_NEAR(paper.time, spice_time, 0.10 * spice_time);
    EXPECT_NEAR(delayed.value, spice_peak, 0.01 * spice_peak);
    EXPECT_NEAR(delayed.time, spice_time, 0.01 * spice_time);
    fs::remove_all(build);
}
