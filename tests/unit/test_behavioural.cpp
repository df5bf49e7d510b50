// Table-driven driver against ngspice
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "char/library.h"
#include "common/error.h"
#include "deck/setting.h"
#include "kit/kit.h"
#include "model/behavioural_deck.h"
#include "model/driver.h"
#include "model/ladder.h"
#include "model/table_driver.h"
#include "spice/spice.h"
#include "support.h"
#include "wire/wire.h"

namespace fs = std::filesystem;
using namespace imtide;
using namespace imtide::model;
using characterization::CornerData;
using characterization::DcTable;

namespace {

const fs::path kRoot = IMTIDE_ROOT;
const imtide::testing::ScratchArea kScratch("imtide_test_behavioural", "behavioural runs");
const std::string kBuffer = "BUFx4_ASAP7_75t_R";
const std::string kInverter = "INVx1_ASAP7_75t_R";
constexpr double kSlew = 20e-12;

const kit::Kit& asap7() {
    static const kit::Kit kit = kit::Kit::open("asap7");
    return kit;
}

const CornerData& fixture() {
    static const CornerData data =
        characterization::read_corner_data((kRoot / "tests/cases/table_driver/characterisation_tt.json").string());
    return data;
}

const characterization::CellData& cell_of(const std::string& name) {
    for (const characterization::CellData& cell : fixture().cells)
        if (cell.name == name) return cell;
    throw Error("the fixture lacks " + name);
}

deck::Setting setting_in(const std::string& folder) {
    return deck::Setting{asap7(), kRoot.string(), kScratch.fresh(folder).string(), (kRoot / "templates").string()};
}

std::vector<spice::Result> run_deck(const deck::Setting& setting, const spice::Deck& deck, const std::vector<std::string>& init) {
    spice::RunnerOptions options;
    options.root = kRoot.string();
    options.build = setting.build;
    options.jobs = 1;
    options.label = deck.name;
    options.use_cache = false;
    options.init = init;
    return spice::run({deck}, options).at(0);
}

// Foster load with every capacitance scaled and every time constant kept
FosterLoad scaled(const FosterLoad& load, double factor) {
    FosterLoad result = load;
    result.capacitance *= factor;
    for (FosterLoad::Branch& branch : result.branches) {
        branch.capacitance *= factor;
        branch.resistance /= factor;
    }
    return result;
}

// BUFx4 rising into 1000 um of M7, victim held by 800 ohm, INVx1 pins at the far ends
struct BufferPoint {
    double vdd = 0;
    wire::SegmentList line;
    double far_capacitance = 0;
    TableDriver driver;
    FosterLoad load;
    double shift = 0, step = 0, stop = 0;
    Samples near;
    BehaviouralSpec spec;
    BehaviouralRun run;
};

constexpr double kHolding = 800;
const std::vector<double> kProbeFractions = {0.2, 0.4, 0.6, 0.8, 0.95};

// First time the samples reach a level, interpolated
double reach(const Samples& samples, double level) {
    const std::vector<double>& v = samples.voltage;
    for (size_t k = 1; k < v.size(); ++k)
        if ((v[k - 1] - level) * (v[k] - level) <= 0 && v[k] != v[k - 1])
            return samples.time(k - 1) + samples.step * (level - v[k - 1]) / (v[k] - v[k - 1]);
    throw Error(fmt::format("the model's near end never reaches {:g} V", level));
}

const BufferPoint& buffer_point() {
    static std::unique_ptr<BufferPoint> made;
    if (made) return *made;
    auto point = std::make_unique<BufferPoint>();
    const CornerData& data = fixture();
    point->vdd = data.header.voltage;
    const wire::Stack stack = wire::read_stack((kRoot / "tests/cases/stacks/asap7_kit.toml").string(), asap7());
    point->line = wire::cold_segments(stack, "M7", 1000e-6, kSlew, data.header.temperature);
    const characterization::PinCapacitance& pin = cell_of(kInverter).capacitance.at("A");
    point->far_capacitance = 0.5 * (pin.rise + pin.fall);
    point->driver = table_driver(data, kBuffer, "A", {}, true, kSlew, point->vdd);

    // Place the input as the model does and match the load
    const double full = kSlew / 0.8;
    const double own = input_shift(point->driver, kSlew, point->vdd);
    point->shift = full + std::max(0.0, -own) + own;
    const ForcedMoments moments = forced_moments(point->line, kHolding, point->far_capacitance, 6);
    std::string reason;
    if (!foster_match(moments.admittance, point->load, reason)) throw Error("Foster match: " + reason);

    // Step a thousandth of the expected transition
    const DcTable& last = point->driver.last;
    const double on_current = std::fabs(table_current(last, 0.0, 0.5 * point->vdd, kBuffer).value);
    const double transition = full + 0.5 * point->vdd / on_current * moments.admittance[1];
    point->step = transition / TableLimits::steps_per_transition;
    point->stop = point->shift + full + 4 * transition;
    const Drive drive = drive_load(point->driver, point->load, kSlew, point->shift, point->step, point->stop);
    if (!drive.ok) throw Error("drive: " + drive.reason);
    point->near = drive.near;
    std::cout << fmt::format("  {} segments, C_f {:.4f} fF, shift {:.3f} ps, step {:.4f} ps, {} samples\n", point->line.segments.size(),
                             point->far_capacitance * 1e15, point->shift * 1e12, point->step * 1e12, point->near.voltage.size());
    std::cout << fmt::format("  Foster load: C0 {:.6g} F", point->load.capacitance);
    for (const FosterLoad::Branch& branch : point->load.branches)
        std::cout << fmt::format(", {:.6g} ohm with {:.6g} F", branch.resistance, branch.capacitance);
    std::cout << "\n";

    // Probe the near end where the model passes 20, 40, 60, 80 and 95 % of its edge
    BehaviouralSpec& spec = point->spec;
    spec.title = "table_bufx4_m7_1000_rise";
    spec.driver = point->driver;
    spec.line = point->line;
    spec.holding_resistance = kHolding;
    spec.far_capacitance = point->far_capacitance;
    spec.vdd = point->vdd;
    spec.input_slew = kSlew;
    spec.shift = point->shift;
    spec.start = 10e-12;
    for (double fraction : kProbeFractions) spec.probe_times.push_back(reach(point->near, fraction * point->vdd));
    spec.max_step = point->step;
    spec.stop_time = spec.start + 10 * point->stop;

    const deck::Setting setting = setting_in("buffer");
    std::cout << "  running " << spec.title << "\n";
    const std::vector<spice::Result> results = run_deck(setting, behavioural_deck(setting, spec), {});
    point->run = read_behavioural(results.at(0), spec);
    const BehaviouralRun& run = point->run;
    std::cout << fmt::format("  ngspice near end 10/50/90 % at {:.3f}, {:.3f}, {:.3f} ps; far end {:.3f} mV at {:.3f} ps, "
                             "window {:.3f} to {:.3f} ps\n",
                             run.near_10 * 1e12, run.near_50 * 1e12, run.near_90 * 1e12, run.far.value * 1e3,
                             run.far.sample_time * 1e12, run.far.window_start * 1e12, run.far.window_end * 1e12);
    made = std::move(point);
    return *made;
}

// Ramp from 0 to 0.7 V between 100 and 200 ps, sampled every picosecond
Samples ramp_samples() {
    Samples samples;
    samples.step = 1e-12;
    for (int k = 0; k <= 300; ++k) samples.voltage.push_back(0.7 * std::clamp((k - 100) / 100.0, 0.0, 1.0));
    return samples;
}

BehaviouralSpec ramp_spec(double shift) {
    BehaviouralSpec spec;
    spec.title = "ramp";
    spec.driver.output_rise = true;
    spec.vdd = 0.7;
    spec.shift = shift;
    spec.probe_times = {150e-12};
    return spec;
}

BehaviouralRun ramp_run() {
    BehaviouralRun run;
    run.near_10 = 110e-12;
    run.near_50 = 150e-12;
    run.near_90 = 190e-12;
    run.probes = {0.35};
    return run;
}

}  // namespace

// Figures of the model and the behavioural ladder, then the check itself
TEST(Behavioural, NearEndOfTheBufferAgainstTheLadder) {
    const BufferPoint& point = buffer_point();
    const double model_10 = reach(point.near, 0.1 * point.vdd), model_50 = reach(point.near, 0.5 * point.vdd),
                 model_90 = reach(point.near, 0.9 * point.vdd);
    std::cout << fmt::format("  model near end 10/50/90 % at {:.3f}, {:.3f}, {:.3f} ps\n", model_10 * 1e12, model_50 * 1e12,
                             model_90 * 1e12);
    for (size_t k = 0; k < point.spec.probe_times.size(); ++k)
        std::cout << fmt::format("  probe {:.3f} ps: ngspice {:.4f} V\n", point.spec.probe_times[k] * 1e12, point.run.probes[k]);
    const std::vector<std::string> misses = near_end_misses(point.run, point.spec, point.near);
    for (const std::string& miss : misses) std::cout << "  miss: " << miss << "\n";

    // Hold a miss to its tests:near_end row of the pending list, and a met point to none
    const std::string item = "BUFx4_ASAP7_75t_R/tt/rise/M7/1000um";
    const std::string pending_file = (kRoot / "signoff/pending").string();
    std::ifstream pending(pending_file);
    ASSERT_TRUE(pending) << "cannot open " << pending_file;
    bool listed = false;
    std::string line;
    while (std::getline(pending, line)) {
        std::istringstream words(line);
        std::string key;
        words >> key;
        if (key == "tests:near_end:" + item) listed = true;
    }
    std::cout << fmt::format("  {} misses, {}listed in {}\n", misses.size(), listed ? "" : "not ", pending_file);
    EXPECT_EQ(!misses.empty(), listed) << "a near-end miss must stand as tests:near_end:" << item << " in " << pending_file
                                       << ", and a met point must not";
    EXPECT_GT(point.run.far.value, 0.0);
    EXPECT_LT(point.run.far.window_start, point.run.far.sample_time);
    EXPECT_LT(point.run.far.sample_time, point.run.far.window_end);
}

// Twice the load or the other edge in the model must fail the same run
TEST(Behavioural, WrongLoadOrEdgeFails) {
    const BufferPoint& point = buffer_point();
    const Drive doubled = drive_load(point.driver, scaled(point.load, 2), kSlew, point.shift, point.step, point.stop);
    ASSERT_TRUE(doubled.ok) << doubled.reason;
    const std::vector<std::string> heavy = near_end_misses(point.run, point.spec, doubled.near);
    std::cout << "  doubled load: " << heavy.size() << " misses\n";
    for (const std::string& miss : heavy) std::cout << "    " << miss << "\n";
    EXPECT_FALSE(heavy.empty());

    const TableDriver falling = table_driver(fixture(), kBuffer, "A", {}, false, kSlew, point.vdd);
    const Drive swapped = drive_load(falling, point.load, kSlew, point.shift, point.step, point.stop);
    ASSERT_TRUE(swapped.ok) << swapped.reason;
    const std::vector<std::string> other = near_end_misses(point.run, point.spec, swapped.near);
    std::cout << "  swapped edge: " << other.size() << " misses\n";
    for (const std::string& miss : other) std::cout << "    " << miss << "\n";
    EXPECT_FALSE(other.empty());
}

// The deck's driver into the model's own Foster load in place of the ladder
// follows drive_load, so the ladder test above judges the load alone
TEST(Behavioural, DriverIntoItsFosterLoad) {
    const BufferPoint& point = buffer_point();
    const deck::Setting setting = setting_in("foster");
    const spice::Deck ladder = behavioural_deck(setting, point.spec);
    const size_t cut = ladder.netlist.find("* victim held at its quiet rail");
    ASSERT_NE(cut, std::string::npos);

    spice::Deck deck;
    deck.name = "table_bufx4_foster_rise";
    deck.netlist = ladder.netlist.substr(0, cut) + fmt::format("* Foster load\ncload a0 0 {}\n", deck::number(point.load.capacitance));
    for (size_t b = 0; b < point.load.branches.size(); ++b)
        deck.netlist += fmt::format("rbranch{0} a0 branch{0} {1}\ncbranch{0} branch{0} 0 {2}\n", b,
                                    deck::number(point.load.branches[b].resistance), deck::number(point.load.branches[b].capacitance));
    const double gate = table_rest(point.driver.first, point.driver.input_from, kBuffer);
    deck.netlist += fmt::format(".nodeset v(agg_mid)={} v(a0)={}\n", deck::number(gate),
                                deck::number(table_rest(point.driver.last, gate, kBuffer)));

    spice::Point run;
    run.tag = "foster";
    const double stop = point.spec.start + point.stop;
    run.analysis = fmt::format("tran {0} {1} 0 {0}", deck::number(point.step), deck::number(stop));
    run.stop_time = deck::printed(stop);
    const std::vector<double> fractions = {0.1, 0.5, 0.9};
    for (size_t k = 0; k < fractions.size(); ++k) {
        run.measures.push_back(fmt::format("meas tran tcross{} when v(a0)={} cross=1", k, deck::number(fractions[k] * point.vdd)));
        run.expected.push_back(fmt::format("tcross{}", k));
    }
    for (size_t k = 0; k < point.spec.probe_times.size(); ++k) {
        run.measures.push_back(
            fmt::format("meas tran vprobe{} find v(a0) at={}", k, deck::number(point.spec.start + point.spec.probe_times[k])));
        run.expected.push_back(fmt::format("vprobe{}", k));
    }
    deck.points.push_back(run);
    const spice::Result result = run_deck(setting, deck, {}).at(0);
    ASSERT_TRUE(result.ok) << result.failure;

    for (size_t k = 0; k < fractions.size(); ++k) {
        const double found = result.measures.at(fmt::format("tcross{}", k)) - point.spec.start;
        const double model = reach(point.near, fractions[k] * point.vdd);
        std::cout << fmt::format("  {:.0f} %: ngspice {:.4f} ps, model {:.4f} ps\n", 100 * fractions[k], found * 1e12, model * 1e12);
        EXPECT_NEAR(found, model, 0.05e-12);
    }
    for (size_t k = 0; k < point.spec.probe_times.size(); ++k) {
        const double found = result.measures.at(fmt::format("vprobe{}", k));
        const double model = kProbeFractions.at(k) * point.vdd;
        std::cout << fmt::format("  at {:.3f} ps: ngspice {:.5f} V, model {:.5f} V\n", point.spec.probe_times[k] * 1e12, found, model);
        EXPECT_NEAR(found, model, 1e-3);
    }
}

// The B source carries the table's own bilinear current off the grid in both
// axes, in the last interval of both and on a grid point
TEST(Behavioural, BlockSourceIsTheBilinearTable) {
    const DcTable& table = cell_of(kBuffer).dc.at(1);
    const std::vector<std::pair<double, double>> points = {{0.1, 0.33}, {0.88, 0.9}, {-0.2, 0.05}, {0.35, 0.42}, {0.7, 0.0}};
    spice::Deck deck;
    deck.name = "block_source";
    deck.netlist = "Block source\n.param vin=0 vout=0\nvin in 0 {vin}\nvout out 0 {vout}\n" +
                   block_source("bblock", kBuffer, table, "in", "out") + "\n";
    for (size_t k = 0; k < points.size(); ++k) {
        spice::Point point;
        point.tag = fmt::format("p{}", k);
        point.params = {{"vin", points[k].first}, {"vout", points[k].second}};
        point.analysis = "op";
        point.measures = {"let iblock = vout#branch", "print iblock"};
        point.expected = {"iblock"};
        deck.points.push_back(point);
    }
    const std::vector<spice::Result> results = run_deck(setting_in("block"), deck, {});
    for (size_t k = 0; k < points.size(); ++k) {
        ASSERT_TRUE(results.at(k).ok) << results.at(k).failure;
        const double expected = table_current(table, points[k].first, points[k].second, kBuffer).value;
        const double found = results[k].measures.at("iblock");
        std::cout << fmt::format("  in {:.2f} V, out {:.2f} V: B source {:.6e} A, table {:.6e} A\n", points[k].first,
                                 points[k].second, found, expected);
        EXPECT_NEAR(found, expected, 1e-6 * std::fabs(expected) + 1e-12);
    }
}

// Each bound of the near-end check, just inside and just past it
TEST(Behavioural, NearEndBoundsJustPast) {
    const Samples samples = ramp_samples();

    // Hold a crossing to two per cent of its 150 ps from the input
    for (double sign : {1.0, -1.0}) {
        const double limit = 3e-12 / (1 - sign * 0.02);
        BehaviouralRun run = ramp_run();
        run.near_50 = 150e-12 + sign * 0.999 * limit;
        EXPECT_TRUE(near_end_misses(run, ramp_spec(0), samples).empty());
        run.near_50 = 150e-12 + sign * 1.001 * limit;
        const std::vector<std::string> misses = near_end_misses(run, ramp_spec(0), samples);
        ASSERT_EQ(misses.size(), 1u);
        std::cout << "  " << misses[0] << "\n";
        EXPECT_NE(misses[0].find("50 % crossing"), std::string::npos);
    }

    // Hold a crossing near the input's 50 % point to the 1 ps floor
    for (double sign : {1.0, -1.0}) {
        BehaviouralRun run = ramp_run();
        run.near_50 = 150e-12 + sign * 0.99e-12;
        EXPECT_TRUE(near_end_misses(run, ramp_spec(149.5e-12), samples).empty());
        run.near_50 = 150e-12 + sign * 1.01e-12;
        EXPECT_EQ(near_end_misses(run, ramp_spec(149.5e-12), samples).size(), 1u);
    }

    // Hold a probe to 10 mV
    for (double sign : {1.0, -1.0}) {
        BehaviouralRun run = ramp_run();
        run.probes = {0.35 + sign * 9.9e-3};
        EXPECT_TRUE(near_end_misses(run, ramp_spec(0), samples).empty());
        run.probes = {0.35 + sign * 10.1e-3};
        const std::vector<std::string> misses = near_end_misses(run, ramp_spec(0), samples);
        ASSERT_EQ(misses.size(), 1u);
        EXPECT_NE(misses[0].find("near end at 150.0000 ps"), std::string::npos) << misses[0];
    }
}

// A level the model never reaches and a probe past its samples are misses;
// empty samples and unmatched probes throw
TEST(Behavioural, MissingOrGarbledNearEndFails) {
    Samples flat = ramp_samples();
    std::fill(flat.voltage.begin(), flat.voltage.end(), 0.0);
    const std::vector<std::string> never = near_end_misses(ramp_run(), ramp_spec(0), flat);
    EXPECT_EQ(never.size(), 4u);
    EXPECT_NE(never.front().find("never crosses 10 %"), std::string::npos) << never.front();

    BehaviouralSpec late = ramp_spec(0);
    late.probe_times = {400e-12};
    const std::vector<std::string> past = near_end_misses(ramp_run(), late, ramp_samples());
    ASSERT_EQ(past.size(), 1u);
    EXPECT_NE(past[0].find("past the model's samples"), std::string::npos);

    EXPECT_ERROR_NAMING(near_end_misses(ramp_run(), ramp_spec(0), Samples{}), "0 samples");
    BehaviouralRun short_run = ramp_run();
    short_run.probes.clear();
    EXPECT_ERROR_NAMING(near_end_misses(short_run, ramp_spec(0), ramp_samples()), "0 probe voltages for 1 probe times");

    spice::Result failed;
    failed.tag = "table";
    failed.failure = "deck x, point table: measure twin_end failed";
    EXPECT_ERROR_NAMING(read_behavioural(failed, ramp_spec(0)), "measure twin_end failed");
    spice::Result partial;
    partial.tag = "table";
    partial.ok = true;
    partial.measures = {{"tnear10", 1e-11}, {"tnear50", 2e-11}};
    EXPECT_ERROR_NAMING(read_behavioural(partial, ramp_spec(0)), "tnear90");
}

// Decks that cannot run are refused before ngspice
TEST(Behavioural, BadSpecsAndTablesThrow) {
    const BufferPoint& point = buffer_point();
    const deck::Setting setting = setting_in("refused");
    BehaviouralSpec early = point.spec;
    early.start = 0;
    early.shift = 0;
    EXPECT_ERROR_NAMING(behavioural_deck(setting, early), "input ramp starts", "start offset");

    BehaviouralSpec short_stop = point.spec;
    short_stop.stop_time = short_stop.start;
    EXPECT_ERROR_NAMING(behavioural_deck(setting, short_stop), "stop time");

    BehaviouralSpec late_probe = point.spec;
    late_probe.probe_times.push_back(point.spec.stop_time);
    EXPECT_ERROR_NAMING(behavioural_deck(setting, late_probe), "probe time");

    DcTable falling_axis = point.driver.last;
    std::swap(falling_axis.output_voltage[3], falling_axis.output_voltage[4]);
    EXPECT_ERROR_NAMING(block_source("b", kBuffer, falling_axis, "in", "out"), kBuffer, "output_voltage does not rise");
    DcTable short_row = point.driver.last;
    short_row.current[2].pop_back();
    EXPECT_ERROR_NAMING(block_source("b", kBuffer, short_row, "in", "out"), "n_m0_s to Y", "row of 16 values for 17");
}

// R_d of INVx1 from its table against the transistor cell with its output
// forced 0.1 V off each rail, off the table's 70 mV output grid
TEST(Behavioural, HoldingResistanceAgainstTheCell) {
    const deck::Setting setting = setting_in("holding");
    const kit::Corner corner = asap7().corner("tt");
    const double vdd = corner.header.voltage;
    ASSERT_EQ(vdd, fixture().header.voltage);
    const deck::CellUse use = deck::use_cell(setting, kInverter);
    for (bool high : {false, true}) {
        const double excursion = high ? -0.1 : 0.1;
        const HoldingStage stage = holding_stage(fixture(), kInverter, "A", {}, high, vdd);
        const double table = holding_resistance(stage, excursion);

        spice::Deck deck = driver_dc_deck(setting, corner, use, high);
        spice::Point point = deck.points.at(0);
        point.tag = "excursion";
        point.params = {{"vin", stage.input}, {"vforce", stage.rail + excursion}};
        deck.points = {point};
        const std::vector<spice::Result> results = run_deck(setting, deck, deck::runner_init(setting));
        ASSERT_TRUE(results.at(0).ok) << results.at(0).failure;
        const double current = results[0].measures.at("iforce");
        const double cell = std::fabs(excursion) / std::fabs(current);
        std::cout << fmt::format("  held {}, input {:.2f} V, output {:.2f} V: cell {:.6e} A, {:.2f} ohm; table {:.2f} ohm ({:+.2f} %)\n",
                                 high ? "high" : "low", stage.input, stage.rail + excursion, current, cell, table,
                                 100 * (table / cell - 1));

        // Check that the source pushes current into the output against the cell
        EXPECT_LT(current * excursion, 0.0);
        EXPECT_NEAR(table, cell, 0.03 * cell);
    }
}
