// Peak window of the coupled-ladder deck
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "deck/ladder_deck.h"
#include "deck/setting.h"
#include "kit/kit.h"
#include "spice/spice.h"
#include "support.h"
#include "wire/wire.h"

namespace fs = std::filesystem;
using namespace imtide;
using namespace imtide::deck;

namespace {

const fs::path kRoot = IMTIDE_ROOT;
const imtide::testing::ScratchArea kScratch("imtide_test_noise_window", "peak window runs");

const kit::Kit& asap7() {
    static const kit::Kit kit = kit::Kit::open("asap7");
    return kit;
}

// Inverter pair on 150 um of M4 at tt, 20 ps input
struct WindowBench {
    std::unique_ptr<Setting> setting;
    kit::Corner corner;
    CellUse inverter;
    wire::SegmentList line;
    std::vector<std::string> init;
    static constexpr double input_slew = 20e-12, input_start = 10e-12, max_step = 0.1e-12, stop_time = 400e-12;
};

const WindowBench& bench() {
    static std::unique_ptr<WindowBench> made;
    if (made) return *made;
    auto bench = std::make_unique<WindowBench>();
    const fs::path build = kScratch.fresh("build");
    bench->setting = std::make_unique<Setting>(Setting{asap7(), kRoot.string(), build.string(), (kRoot / "templates").string()});
    bench->corner = asap7().corner("tt");
    bench->inverter = use_cell(*bench->setting, "INVx1_ASAP7_75t_R");
    const wire::Stack stack = wire::read_stack((kRoot / "tests/cases/stacks/asap7_kit.toml").string(), asap7());
    bench->line = wire::cold_segments(stack, "M4", 150e-6, WindowBench::input_slew, bench->corner.header.temperature);
    bench->init = runner_init(*bench->setting);
    made = std::move(bench);
    return *made;
}

spice::Deck window_deck(Edge edge, double stop_time) {
    const WindowBench& b = bench();
    NoiseDeckSpec spec;
    spec.title = fmt::format("window_inv_m4_150_{}_{:g}ps", edge_name(edge), stop_time * 1e12);
    spec.corner = b.corner;
    spec.driver = b.inverter;
    spec.receiver = b.inverter;
    spec.edge = edge;
    spec.input_slew = WindowBench::input_slew;
    spec.input_start = WindowBench::input_start;
    spec.cases.push_back({"m4_150", b.line, stop_time, WindowBench::max_step});
    return noise_deck(*b.setting, spec);
}

spice::Result run_one(const spice::Deck& deck) {
    const WindowBench& b = bench();
    spice::RunnerOptions options;
    options.root = kRoot.string();
    options.build = b.setting->build;
    options.jobs = 1;
    options.label = deck.name;
    options.use_cache = false;
    options.init = b.init;
    std::cout << "  running " << deck.name << ", " << b.line.segments.size() << " segments\n";
    return spice::run({deck}, options).at(0).at(0);
}

// Victim far-end voltage at both ends of the window, measured in the same run
spice::Deck with_window_levels(spice::Deck deck) {
    const std::string far = fmt::format("v(v{})", bench().line.segments.size());
    spice::Point& point = deck.points.at(0);
    point.measures.push_back(fmt::format("meas tran vstart find {} at=twin_start", far));
    point.measures.push_back(fmt::format("meas tran vend find {} at=twin_end", far));
    point.expected.push_back("vstart");
    point.expected.push_back("vend");
    return deck;
}

// ngspice output of a one-point deck with the given lines inside its block
std::string point_output(const spice::Deck& deck, const std::vector<std::string>& lines) {
    const std::string& tag = deck.points.at(0).tag;
    std::string text = fmt::format("{} begin {}\n", spice::kEchoPrefix, tag);
    for (const std::string& line : lines) text += line + "\n";
    text += fmt::format("{} end {} last={:.6e} gap=0\n", spice::kEchoPrefix, tag, deck.points.at(0).stop_time);
    return text;
}

}  // namespace

// Both glitch senses: the window brackets the highest sample, and each end
// lies 1 mV inside the extremum
TEST(NoiseWindow, BracketsThePeakAtOneMillivolt) {
    for (Edge edge : {Edge::rise, Edge::fall}) {
        const spice::Result result = run_one(with_window_levels(window_deck(edge, WindowBench::stop_time)));
        ASSERT_TRUE(result.ok) << result.failure;
        const auto& m = result.measures;
        const double inward = edge == Edge::rise ? -kPeakWindow : kPeakWindow;
        std::cout << fmt::format("  {} edge: vpeak {:.7f} V at {:.4f} ps, window {:.4f} to {:.4f} ps, "
                                 "ends {:.7f} and {:.7f} V\n",
                                 edge_name(edge), m.at("vpeak"), m.at("tpeak") * 1e12, m.at("twin_start") * 1e12,
                                 m.at("twin_end") * 1e12, m.at("vstart"), m.at("vend"));
        EXPECT_LT(m.at("twin_start"), m.at("tpeak"));
        EXPECT_LT(m.at("tpeak"), m.at("twin_end"));
        EXPECT_NEAR(m.at("vstart"), m.at("vpeak") + inward, 1e-6);
        EXPECT_NEAR(m.at("vend"), m.at("vpeak") + inward, 1e-6);
        if (edge == Edge::rise) {
            EXPECT_GT(m.at("vpeak"), 0.0);
        } else {
            EXPECT_LT(m.at("vpeak"), bench().corner.header.voltage);
        }
    }
}

// A stop time a few steps past the window's end passes; a few steps short of
// it fails the point
TEST(NoiseWindow, OpenWindowAtTheStopTimeFails) {
    const spice::Result full = run_one(window_deck(Edge::rise, WindowBench::stop_time));
    ASSERT_TRUE(full.ok) << full.failure;
    const double end = full.measures.at("twin_end");

    const double after = printed(end + 5 * WindowBench::max_step);
    const spice::Result closed = run_one(window_deck(Edge::rise, after));
    ASSERT_TRUE(closed.ok) << closed.failure;
    EXPECT_NEAR(closed.measures.at("twin_end"), end, WindowBench::max_step);

    const double before = printed(end - 5 * WindowBench::max_step);
    const spice::Result open = run_one(window_deck(Edge::rise, before));
    EXPECT_FALSE(open.ok);
    std::cout << "  stop at " << before * 1e12 << " ps: " << open.failure << "\n";
    EXPECT_NE(open.failure.find("twin_end"), std::string::npos) << open.failure;
}

// The parser's side without ngspice: the window's measures are expected, and
// a missing or garbled one or the open-window error fails the point
TEST(NoiseWindow, MissingOrGarbledWindowFails) {
    const spice::Deck deck = window_deck(Edge::rise, WindowBench::stop_time);
    const std::vector<std::string>& expected = deck.points.at(0).expected;
    for (const char* name : {"tin", "vpeak", "tpeak", "twin_start", "twin_end"})
        EXPECT_NE(std::find(expected.begin(), expected.end(), name), expected.end()) << name;

    const std::vector<std::string> good = {"tin = 2.000000e-11", "vpeak = 4.000000e-02", "tpeak = 6.000000e-11",
                                           "twin_start = 5.800000e-11", "twin_end = 6.300000e-11"};
    const spice::Result whole = spice::parse_output(deck, point_output(deck, good), 0).at(0);
    ASSERT_TRUE(whole.ok) << whole.failure;
    EXPECT_EQ(whole.measures.at("twin_end"), 6.3e-11);

    std::vector<std::string> missing(good.begin(), good.end() - 1);
    const spice::Result lost = spice::parse_output(deck, point_output(deck, missing), 0).at(0);
    EXPECT_FALSE(lost.ok);
    EXPECT_NE(lost.failure.find("twin_end missing"), std::string::npos) << lost.failure;

    std::vector<std::string> garbled = good;
    garbled[3] = "twin_start = 5.8e-11x";
    const spice::Result bad = spice::parse_output(deck, point_output(deck, garbled), 0).at(0);
    EXPECT_FALSE(bad.ok);
    EXPECT_NE(bad.failure.find("twin_start is not numeric"), std::string::npos) << bad.failure;

    std::vector<std::string> open = good;
    open.push_back(fmt::format("Error: v(v{}) lies inside its peak window at the stop time", bench().line.segments.size()));
    const spice::Result still = spice::parse_output(deck, point_output(deck, open), 0).at(0);
    EXPECT_FALSE(still.ok);
    EXPECT_NE(still.failure.find("inside its peak window"), std::string::npos) << still.failure;
}

// A source with two equal humps: the window runs from the first hump's rise
// to the second one's fall, and a stop on the second hump fails the point
// although a falling crossing exists before it
TEST(NoiseWindow, TwoHumpsFromASource) {
    struct Shape {
        std::string tag;
        bool maximum;
        std::string wave;
        double stop;
        bool closes;
    };
    const std::vector<Shape> shapes = {
        {"high_closed", true, "0 0 10p 0.1 20p 0.05 30p 0.1 40p 0", 50e-12, true},
        {"high_open", true, "0 0 10p 0.1 20p 0.05 30p 0.1 40p 0.1", 40e-12, false},
        {"low_closed", false, "0 0.7 10p 0.6 20p 0.65 30p 0.6 40p 0.7", 50e-12, true},
        {"low_open", false, "0 0.7 10p 0.6 20p 0.65 30p 0.6 40p 0.6", 40e-12, false},
    };
    std::vector<spice::Deck> decks;
    for (const Shape& shape : shapes) {
        spice::Deck deck;
        deck.name = "window_source_" + shape.tag;
        deck.netlist = fmt::format("Window source {}\nvfar far 0 pwl({})\nrfar far 0 1k\n", shape.tag, shape.wave);
        spice::Point point;
        point.tag = shape.tag;
        point.analysis = fmt::format("tran 0.1p {} 0 0.1p", number(shape.stop));
        point.stop_time = printed(shape.stop);
        point.measures = window_measures("v(far)", shape.maximum);
        point.expected = {"twin_start", "twin_end"};
        deck.points.push_back(point);
        decks.push_back(deck);
    }
    spice::RunnerOptions options;
    options.root = kRoot.string();
    options.build = kScratch.fresh("sources").string();
    options.jobs = 1;
    options.label = "window sources";
    options.use_cache = false;
    const auto results = spice::run(decks, options);

    for (size_t k = 0; k < shapes.size(); ++k) {
        const spice::Result& result = results.at(k).at(0);
        std::cout << "  " << shapes[k].tag << ": " << (result.ok ? "ok" : result.failure) << "\n";
        if (shapes[k].closes) {
            ASSERT_TRUE(result.ok) << result.failure;
            EXPECT_NEAR(result.measures.at("twin_start"), 9.9e-12, 1e-17);
            EXPECT_NEAR(result.measures.at("twin_end"), 30.1e-12, 1e-17);
        } else {
            EXPECT_FALSE(result.ok);
            EXPECT_NE(result.failure.find("inside its peak window at the stop time"), std::string::npos) << result.failure;
        }
    }
}

// The window follows the glitch's sense
TEST(NoiseWindow, MeasureLinesFollowTheSense) {
    auto joined = [](const std::vector<std::string>& lines) {
        std::string text;
        for (const std::string& line : lines) text += line + "\n";
        return text;
    };
    const std::string high = joined(window_measures("v(v3)", true));
    const std::string low = joined(window_measures("v(v3)", false));
    std::cout << high << low;
    EXPECT_NE(high.find("vecmax(v(v3)) - 0.001"), std::string::npos);
    EXPECT_NE(high.find("far_excess = v(v3) - far_level"), std::string::npos);
    EXPECT_NE(low.find("vecmin(v(v3)) + 0.001"), std::string::npos);
    EXPECT_NE(low.find("far_excess = far_level - v(v3)"), std::string::npos);
}
