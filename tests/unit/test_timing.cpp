// Timing bench deck tests
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>
#include <iostream>
#include <optional>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <unistd.h>

#include "common/error.h"
#include "support.h"
#include "bench/deck_cost.h"
#include "wire/wire.h"

namespace fs = std::filesystem;
using namespace imtide;
using namespace imtide::bench;
using namespace imtide::deck;
using namespace imtide::model;

namespace {

const std::string root = IMTIDE_ROOT;

fs::path scratch_root() { return fs::temp_directory_path() / fmt::format("imtide_test_timing_{}", getpid()); }

// Remove the converted netlists when the tests end
class ScratchCleanup : public ::testing::Environment {
public:
    void TearDown() override { fs::remove_all(scratch_root()); }
};

[[maybe_unused]] auto* const kCleanup = ::testing::AddGlobalTestEnvironment(new ScratchCleanup);

// Kit, cells and stack, with converted netlists in a scratch folder
struct Bench {
    Setting setting;
    kit::Corner corner;
    wire::Stack stack;
    TimingCells cells;
};

const Bench& timing_setup() {
    static const Bench made = [] {
        const std::string build = scratch_root().string();
        fs::create_directories(build);
        Bench bench{Setting{kit::Kit::open("asap7"), root, build, root + "/templates"}, {}, {}, {}};
        bench.corner = bench.setting.kit.corner("tt");
        bench.stack = wire::read_stack(root + "/tests/cases/stacks/asap7_kit.toml", bench.setting.kit);
        bench.cells = timing_cells(bench.setting);
        return bench;
    }();
    return made;
}

// Start-run figures of the sizes that BUFx4 and INVx1 give at tt
Characterization made_up_figures(double driver_slew) {
    StartRuns runs;
    runs.output_current = 3.5e-4;
    runs.holding_current = 7e-6;
    runs.holding_step = 0.007;
    runs.unloaded_delay = 12e-12;
    runs.unloaded_slew = driver_slew;
    CellFigures driver{runs, runs, 0.7e-15};
    CellFigures receiver{runs, runs, 0.6e-15};
    Characterization figures;
    figures.cells["BUFx4_ASAP7_75t_R"] = driver;
    figures.cells["INVx1_ASAP7_75t_R"] = receiver;
    return figures;
}

std::vector<TimedDeck> five_decks(double driver_slew, const TimingSpec& spec = TimingSpec{}) {
    const Bench& b = timing_setup();
    return timing_decks(b.setting, b.corner, b.stack, b.cells, made_up_figures(driver_slew), spec);
}

bool has_line(const std::vector<std::string>& lines, const std::string& line) {
    return std::find(lines.begin(), lines.end(), line) != lines.end();
}

}  // namespace

// Every deck has one transient point that counts its time points
TEST(Timing, FiveDecksOfOnePoint) {
    std::vector<TimedDeck> decks = five_decks(7.2e-12);
    ASSERT_EQ(decks.size(), 5u);
    for (const TimedDeck& timed : decks) {
        std::cout << fmt::format("  {}: {}, n {}, stop {:g} ps, step {:g} ps\n", timed.deck.name, timed.subject, timed.segments,
                                 timed.stop_time * 1e12, timed.max_step * 1e12);
        ASSERT_EQ(timed.deck.points.size(), 1u) << timed.deck.name;
        const spice::Point& point = timed.deck.points.front();
        EXPECT_GT(timed.stop_time, 0) << timed.deck.name;
        EXPECT_GT(timed.max_step, 0) << timed.deck.name;
        EXPECT_LT(timed.max_step, timed.stop_time) << timed.deck.name;
        EXPECT_EQ(timed.stop_time, point.stop_time) << timed.deck.name;
        EXPECT_TRUE(has_line(point.measures, "let imtide_points = length(time)")) << timed.deck.name;
        EXPECT_TRUE(has_line(point.measures, "print imtide_points")) << timed.deck.name;
        EXPECT_TRUE(has_line(point.expected, "imtide_points")) << timed.deck.name;
        EXPECT_NO_THROW(spice::deck_text(timed.deck)) << timed.deck.name;
    }
    EXPECT_EQ(decks[0].segments, 0);
    EXPECT_EQ(decks[1].segments, 0);
    EXPECT_NE(decks[0].deck.netlist.find("load=5e-15"), std::string::npos);
    EXPECT_NE(decks[1].deck.netlist.find("AOI22x1_ASAP7_75t_R"), std::string::npos);
}

// The noise bench's step rule, the length order of the ladders and the linear ladder's bound
TEST(Timing, LaddersFollowTheNoiseBench) {
    std::vector<TimedDeck> decks = five_decks(7.2e-12);
    const TimedDeck& short_ladder = decks[2];
    const TimedDeck& long_ladder = decks[3];
    const TimedDeck& linear = decks[4];
    std::cout << fmt::format("  segments: {} at 100 um, {} at 2000 um, {} linear\n", short_ladder.segments,
                             long_ladder.segments, linear.segments);
    EXPECT_GT(long_ladder.segments, short_ladder.segments);
    EXPECT_EQ(linear.segments, long_ladder.segments);
    EXPECT_GE(short_ladder.segments, 20);
    for (const TimedDeck& timed : decks) EXPECT_NEAR(timed.max_step, 1e-12, 1e-24) << timed.deck.name;
    EXPECT_GT(long_ladder.stop_time, short_ladder.stop_time);
    EXPECT_EQ(linear.stop_time, long_ladder.stop_time);
}

// The 2000 um ladder stops where the noise bench's bound puts it, and the
// old rule of three analytical peak times would put it elsewhere
TEST(Timing, LadderStopTimeIsTheNoiseBenchBound) {
    const Bench& b = timing_setup();
    const double vdd = b.corner.header.voltage;
    const TimedDeck ladder = five_decks(7.2e-12)[3];

    // Parts of the bound from the made-up start runs
    const double input_start = 10e-12, input_slew = 20e-12;
    const double ramp_end = input_start + input_slew / 0.8;
    const double unloaded_delay = 12e-12;
    const double source_resistance = 0.5 * vdd / 3.5e-4;
    const double far_capacitance = 0.6e-15;
    const double edge = 7.2e-12;
    const wire::SegmentList line = wire::cold_segments(b.stack, "M7", 2000e-6, edge, b.corner.header.temperature);
    ASSERT_EQ(static_cast<int>(line.segments.size()), ladder.segments);

    // Sum the Elmore delay from the source end, each resistance driving all the capacitance beyond it
    double total = far_capacitance;
    for (const wire::Segment& segment : line.segments) total += segment.ground_capacitance + segment.coupling_capacitance;
    double elmore = source_resistance * total, upstream = 0;
    for (const wire::Segment& segment : line.segments) {
        elmore += segment.resistance * (total - upstream);
        upstream += segment.ground_capacitance + segment.coupling_capacitance;
    }
    const double expected = ramp_end + 2 * (unloaded_delay + elmore) + edge;
    std::cout << fmt::format("  R_th {:.1f} ohm, C_f {:g} fF, {} segments, Elmore {:.3f} ps\n", source_resistance,
                             far_capacitance * 1e15, line.segments.size(), elmore * 1e12);
    std::cout << fmt::format("  stop time: {:.4f} ps by hand, {:.4f} ps in the deck\n", expected * 1e12, ladder.stop_time * 1e12);
    EXPECT_NEAR(ladder.stop_time, expected, 1e-17);
    EXPECT_NEAR(ladder.max_step, input_slew / 20, 1e-24);

    // Price the old rule with the same terms and expect it more than ten steps away
    const Characterization figures = made_up_figures(7.2e-12);
    const DriverTerms terms = start_terms(figures_of(figures, "BUFx4_ASAP7_75t_R").runs(Edge::rise), vdd);
    const Prediction peak = predict(line, terms, far_capacitance, vdd, NoiseModel{});
    ASSERT_TRUE(peak.stable) << peak.reason;
    const double old_rule = ramp_end + 3 * std::max(peak.time, 0.0) + edge;
    std::cout << fmt::format("  three peak times of {:.3f} ps plus the edge would stop at {:.4f} ps\n", peak.time * 1e12,
                             old_rule * 1e12);
    EXPECT_GT(std::fabs(ladder.stop_time - old_rule), 10 * ladder.max_step);
}

// The segment edge is the smaller of the input slew and the driver's slew, in either order
TEST(Timing, SegmentEdgeIsTheSmallerSlew) {
    const Bench& b = timing_setup();
    const double length = 2000e-6, temperature = b.corner.header.temperature;
    const wire::PerUnitLength values = wire::per_unit_length(b.stack, "M7", length, temperature);
    for (auto [driver_slew, edge] : {std::pair{7.2e-12, 7.2e-12}, std::pair{40e-12, 20e-12}}) {
        std::vector<TimedDeck> decks = five_decks(driver_slew);
        const int expected = wire::segment_count(values, length, edge);
        std::cout << fmt::format("  driver slew {:g} ps: {} segments, {} expected\n", driver_slew * 1e12, decks[3].segments, expected);
        EXPECT_EQ(decks[3].segments, expected);
        EXPECT_EQ(decks[4].segments, expected);
    }
    EXPECT_GT(five_decks(7.2e-12)[3].segments, five_decks(40e-12)[3].segments);
}

// The ladder with the output-slew step differs from the bench's own in its step only
TEST(Timing, OutputSlewStep) {
    const Bench& b = timing_setup();
    const Characterization figures = made_up_figures(7.2e-12);
    TimedDeck fine = coupled_timing_deck(b.setting, b.corner, b.stack, b.cells, figures, TimingSpec{}, 2000e-6, 0.36e-12, "fine");
    TimedDeck coarse = five_decks(7.2e-12)[3];
    EXPECT_NEAR(fine.max_step, 0.36e-12, 1e-24);
    EXPECT_EQ(fine.segments, coarse.segments);
    EXPECT_EQ(fine.stop_time, coarse.stop_time);
    EXPECT_ERROR_NAMING(coupled_timing_deck(b.setting, b.corner, b.stack, b.cells, figures, TimingSpec{}, 2000e-6, 0, "zero"),
                        "M7_L2000", "largest step");
}

// Default arc deck is the unloaded start-run deck; a negative load stops
TEST(Timing, ArcLoad) {
    const Bench& b = timing_setup();
    const CellUse& inverter = b.cells.inverter;
    spice::Deck unloaded = driver_arc_deck(b.setting, b.corner, inverter, Edge::rise, 20e-12);
    spice::Deck zero = driver_arc_deck(b.setting, b.corner, inverter, Edge::rise, 20e-12, 0);
    spice::Deck loaded = driver_arc_deck(b.setting, b.corner, inverter, Edge::rise, 20e-12, 5e-15);
    EXPECT_EQ(unloaded.points.front().tag, "unloaded");
    EXPECT_NE(unloaded.netlist.find("load=0\n"), std::string::npos);
    EXPECT_EQ(spice::deck_text(unloaded), spice::deck_text(zero));
    EXPECT_EQ(loaded.points.front().tag, "loaded");
    EXPECT_NE(loaded.netlist.find("load=5e-15\n"), std::string::npos);
    EXPECT_NE(loaded.name, unloaded.name);
    EXPECT_ERROR_NAMING(driver_arc_deck(b.setting, b.corner, inverter, Edge::rise, 20e-12, -1e-18), "INVx1_ASAP7_75t_R",
                        "load");
    EXPECT_ERROR_NAMING(driver_arc_deck(b.setting, b.corner, inverter, Edge::rise, 20e-12, std::nan("")), "INVx1_ASAP7_75t_R",
                        "load");
}

// A ladder without its cells' figures names the missing cell
TEST(Timing, MissingFiguresFail) {
    const Bench& b = timing_setup();
    Characterization figures = made_up_figures(7.2e-12);
    figures.cells.erase("INVx1_ASAP7_75t_R");
    EXPECT_ERROR_NAMING(timing_decks(b.setting, b.corner, b.stack, b.cells, figures, TimingSpec{}), "INVx1_ASAP7_75t_R");
    figures = made_up_figures(7.2e-12);
    figures.cells.erase("BUFx4_ASAP7_75t_R");
    EXPECT_ERROR_NAMING(timing_decks(b.setting, b.corner, b.stack, b.cells, figures, TimingSpec{}), "BUFx4_ASAP7_75t_R");
}

// Largest step from the tran line, and garbled lines
TEST(Timing, LargestStep) {
    spice::Deck deck;
    deck.name = "probe";
    spice::Point point;
    point.tag = "p1";
    point.analysis = "tran 1e-12 4e-10 0 3.6e-13";
    EXPECT_DOUBLE_EQ(largest_step(deck, point), 3.6e-13);
    point.analysis = "tran 1e-12 4e-10";
    EXPECT_ERROR_NAMING(largest_step(deck, point), "probe", "p1");
    point.analysis = "op";
    EXPECT_ERROR_NAMING(largest_step(deck, point), "probe", "p1");
    point.analysis = "tran 1e-12 4e-10 0 1p";
    EXPECT_ERROR_NAMING(largest_step(deck, point), "probe", "p1", "1p");
    point.analysis = "tran 1e-12 4e-10 0 0";
    EXPECT_ERROR_NAMING(largest_step(deck, point), "probe", "p1");
}

// Time point count: at its limit, past it, missing and garbled
TEST(Timing, TimePointCount) {
    spice::Result result;
    result.tag = "p1";
    result.ok = true;
    result.measures["imtide_points"] = 2;
    EXPECT_EQ(time_points(result, "probe"), 2);
    result.measures["imtide_points"] = 435;
    EXPECT_EQ(time_points(result, "probe"), 435);
    result.measures["imtide_points"] = 1;
    EXPECT_ERROR_NAMING(time_points(result, "probe"), "probe", "p1");
    result.measures["imtide_points"] = 435.5;
    EXPECT_ERROR_NAMING(time_points(result, "probe"), "probe", "p1");
    result.measures["imtide_points"] = std::nan("");
    EXPECT_ERROR_NAMING(time_points(result, "probe"), "probe", "p1");
    result.measures.clear();
    EXPECT_ERROR_NAMING(time_points(result, "probe"), "probe", "p1", "imtide_points");
}

// The count as ngspice prints it reaches the result, and a garbled one fails the point
TEST(Timing, TimePointCountFromOutput) {
    const spice::Deck deck = five_decks(7.2e-12)[0].deck;
    const spice::Point& point = deck.points.front();
    auto output = [&](const std::string& count) {
        return fmt::format("@@imtide begin {0}\ntin = 2.6e-11\ntout = 3.9e-11\ntlower = 3.1e-11\ntupper = 4.9e-11\n"
                           "imtide_points = {1}\n@@imtide end {0} last={2:.9g} gap=0\n",
                           point.tag, count, point.stop_time);
    };
    std::vector<spice::Result> results = spice::parse_output(deck, output("4.350000e+02"), 0);
    ASSERT_TRUE(results.front().ok) << results.front().failure;
    EXPECT_EQ(time_points(results.front(), deck.name), 435);

    results = spice::parse_output(deck, output("many"), 0);
    EXPECT_FALSE(results.front().ok);
    std::cout << "  garbled count: " << results.front().failure << "\n";
    EXPECT_NE(results.front().failure.find("imtide_points"), std::string::npos);
}
