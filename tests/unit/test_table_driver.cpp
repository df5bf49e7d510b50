// Table-driven driver tests
#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "char/library.h"
#include "common/error.h"
#include "kit/kit.h"
#include "model/ladder.h"
#include "model/pade.h"
#include "model/table_driver.h"
#include "support.h"
#include "wire/wire.h"

using namespace imtide;
using namespace imtide::model;
using characterization::CornerData;
using characterization::DcTable;

namespace {

const std::string root = IMTIDE_ROOT;
const std::string bufx4 = "BUFx4_ASAP7_75t_R";
const std::string invx1 = "INVx1_ASAP7_75t_R";

void expect_relative(double actual, double expected, double tolerance, const std::string& what) {
    std::cout << "  " << what << ": " << actual << " (expected " << expected << ")\n";
    EXPECT_NEAR(actual, expected, tolerance * std::fabs(expected)) << what;
}

// Corner data of the CI cells, read once per corner
const CornerData& fixture(const std::string& corner) {
    static std::map<std::string, CornerData> data;
    auto found = data.find(corner);
    if (found == data.end()) {
        const std::string path = root + "/tests/cases/table_driver/characterisation_" + corner + ".json";
        found = data.emplace(corner, characterization::read_corner_data(path)).first;
    }
    return found->second;
}

const characterization::CellData& cell_of(const CornerData& data, const std::string& name) {
    for (const characterization::CellData& cell : data.cells)
        if (cell.name == name) return cell;
    throw Error("fixture lacks " + name);
}

// Made-up block whose twelve grid values all differ
DcTable uneven_table() {
    DcTable table;
    table.input = "A";
    table.from = "A";
    table.to = "Y";
    table.inverting = true;
    table.input_voltage = {-0.2, 0.1, 0.5, 0.9};
    table.output_voltage = {-0.2, 0.3, 0.9};
    table.current = {{1.1e-4, 0.7e-4, 0.2e-4},
                     {0.9e-4, 0.4e-4, -0.3e-4},
                     {0.5e-4, -0.6e-4, -1.9e-4},
                     {0.1e-4, -1.3e-4, -3.4e-4}};
    return table;
}

// Made-up inverting output block on a 70 mV grid, current positive out of
// the output node: kp (0.7 - in) tanh((0.7 - out) / 0.2) - kn in tanh(out / 0.2)
constexpr double pull_up = 4e-4, pull_down = 5e-4;   // A/V

double holding_current(double input, double output) {
    return pull_up * std::max(0.0, 0.7 - input) * std::tanh((0.7 - output) / 0.2) -
           pull_down * std::max(0.0, input) * std::tanh(output / 0.2);
}

DcTable holding_table(double sign) {
    DcTable table;
    table.input = "A";
    table.from = "A";
    table.to = "Y";
    table.inverting = true;
    table.input_voltage = {-0.21, -0.14, -0.07, 0.0, 0.07, 0.14, 0.21, 0.28, 0.35, 0.42, 0.49, 0.56, 0.63, 0.7, 0.77, 0.84, 0.91};
    table.output_voltage = table.input_voltage;
    for (double input : table.input_voltage) {
        std::vector<double> row;
        for (double output : table.output_voltage) row.push_back(sign * holding_current(input, output));
        table.current.push_back(row);
    }
    return table;
}

HoldingStage made_up_stage(double sign, double input, double rail) {
    HoldingStage stage;
    stage.cell = "made-up inverter";
    stage.table = holding_table(sign);
    stage.input = input;
    stage.rail = rail;
    stage.opposite = 0.7 - rail;
    return stage;
}

// Moments of C0 + sum of s C / (1 + s R C): y1 = C0 + sum C, y(k+1) = sum C (-R C)^k
std::vector<double> foster_moments(double c0, const std::vector<FosterLoad::Branch>& branches) {
    std::vector<double> y(6, 0.0);
    y[1] = c0;
    for (const FosterLoad::Branch& branch : branches) {
        const double tau = branch.resistance * branch.capacitance;
        double term = branch.capacitance;
        y[1] += term;
        for (int k = 2; k <= 5; ++k) {
            term *= -tau;
            y[k] += term;
        }
    }
    return y;
}

// Impulse response integral F(t) of a0 / (1 + b1 s + b2 s^2), written from
// its poles: real pair r1, r2 or complex pair sigma +- j omega
double pade_integral(const Pade& pade, double t) {
    if (t <= 0) return 0;
    const double discriminant = pade.b1 * pade.b1 - 4 * pade.b2;
    if (discriminant > 0) {
        const double r1 = (-pade.b1 + std::sqrt(discriminant)) / (2 * pade.b2);
        const double r2 = (-pade.b1 - std::sqrt(discriminant)) / (2 * pade.b2);
        return pade.a0 / (pade.b2 * (r1 - r2)) * ((std::exp(r1 * t) - 1) / r1 - (std::exp(r2 * t) - 1) / r2);
    }
    const double sigma = -pade.b1 / (2 * pade.b2), omega = std::sqrt(-discriminant) / (2 * pade.b2);
    const double decay = std::exp(sigma * t);
    return pade.a0 / (pade.b2 * omega) *
           (decay * (sigma * std::sin(omega * t) - omega * std::cos(omega * t)) + omega) / (sigma * sigma + omega * omega);
}

// Run the filter on a ramp of unit height over `ramp_steps` steps and hold
// each output against (F(t) - F(t - T)) / T where it is not near a zero
void check_filter(const Pade& pade, double step, int ramp_steps) {
    SlopeFilter filter(pade, step);
    const double ramp = step * ramp_steps;
    double largest = 0;
    std::vector<double> output, expected;
    for (int k = 1; k <= 4000; ++k) {
        output.push_back(filter.advance(k <= ramp_steps ? 1.0 / ramp : 0.0));
        const double t = step * k;
        expected.push_back((pade_integral(pade, t) - pade_integral(pade, t - ramp)) / ramp);
        largest = std::max(largest, std::fabs(expected.back()));
    }
    EXPECT_DOUBLE_EQ(filter.value(), output.back());

    int checked = 0;
    for (size_t k = 0; k < output.size(); k += 97) {
        if (std::fabs(expected[k]) < 0.05 * largest) continue;
        EXPECT_NEAR(output[k], expected[k], 1e-6 * std::fabs(expected[k])) << "at step " << k + 1;
        ++checked;
    }
    std::cout << "  ramp of " << ramp_steps << " steps: " << checked << " times checked, largest output " << largest << "\n";
    EXPECT_GE(checked, 5);
}

Samples samples_of(const std::vector<double>& voltage, double step = 1e-12) {
    Samples samples;
    samples.step = step;
    samples.voltage = voltage;
    return samples;
}

// Bump of 30 mV at 4 ps: the 1 mV window opens between 2 and 3 ps and closes between 5 and 6 ps
const std::vector<double> bump = {0, 0.010, 0.020, 0.0295, 0.0300, 0.0296, 0.025, 0.010, 0};
const double bump_start = 2 + (0.029 - 0.020) / (0.0295 - 0.020);   // ps
const double bump_end = 5 + (0.0296 - 0.029) / (0.0296 - 0.025);     // ps

void expect_bump(const PeakWindow& peak, double sign, double offset) {
    std::cout << "  peak " << peak.value << " V at sample " << peak.sample_time << " s, window " << peak.window_start << " to "
              << peak.window_end << " s, closed " << peak.closed << "\n";
    EXPECT_NEAR(peak.value, sign * 0.030, 1e-15);
    EXPECT_NEAR(peak.sample_time, (offset + 4) * 1e-12, 1e-24);
    EXPECT_NEAR(peak.window_start, (offset + bump_start) * 1e-12, 1e-24);
    EXPECT_NEAR(peak.window_end, (offset + bump_end) * 1e-12, 1e-24);
    EXPECT_NEAR(peak.time(), (offset + 0.5 * (bump_start + bump_end)) * 1e-12, 1e-24);
    EXPECT_TRUE(peak.closed);
}

std::vector<double> joined(std::vector<double> first, const std::vector<double>& second) {
    first.insert(first.end(), second.begin(), second.end());
    return first;
}

std::vector<double> scaled(std::vector<double> values, double factor) {
    for (double& value : values) value *= factor;
    return values;
}

}  // namespace

// Bilinear value and slopes
TEST(TableDriverCurrent, OffGridInBothAxes) {
    std::cout << "table_current inside the cell 0.1..0.5 V by -0.2..0.3 V at (0.25, 0.05) V\n";
    const TableCurrent at = table_current(uneven_table(), 0.25, 0.05, "test block A to Y");

    // tx = 0.15 / 0.4 = 0.375, ty = 0.25 / 0.5 = 0.5 over corners 0.9, 0.4, 0.5, -0.6 (1e-4 A)
    const double value = (0.9 * 0.625 * 0.5 + 0.5 * 0.375 * 0.5 + 0.4 * 0.625 * 0.5 - 0.6 * 0.375 * 0.5) * 1e-4;
    const double d_input = ((0.5 - 0.9) * 0.5 + (-0.6 - 0.4) * 0.5) / 0.4 * 1e-4;
    const double d_output = ((0.4 - 0.9) * 0.625 + (-0.6 - 0.5) * 0.375) / 0.5 * 1e-4;
    expect_relative(at.value, value, 1e-12, "value (A)");
    expect_relative(at.d_input, d_input, 1e-12, "d_input (A/V)");
    expect_relative(at.d_output, d_output, 1e-12, "d_output (A/V)");
    EXPECT_NEAR(value, 0.3875e-4, 1e-18);
}

TEST(TableDriverCurrent, LastIntervalOfBothAxes) {
    std::cout << "table_current in the last cell 0.5..0.9 V by 0.3..0.9 V at (0.8, 0.75) V\n";
    const TableCurrent at = table_current(uneven_table(), 0.8, 0.75, "test block A to Y");

    // tx = 0.3 / 0.4 = 0.75, ty = 0.45 / 0.6 = 0.75 over corners -0.6, -1.9, -1.3, -3.4 (1e-4 A)
    const double value = (-0.6 * 0.25 * 0.25 - 1.3 * 0.75 * 0.25 - 1.9 * 0.25 * 0.75 - 3.4 * 0.75 * 0.75) * 1e-4;
    const double d_input = ((-1.3 + 0.6) * 0.25 + (-3.4 + 1.9) * 0.75) / 0.4 * 1e-4;
    const double d_output = ((-1.9 + 0.6) * 0.25 + (-3.4 + 1.3) * 0.75) / 0.6 * 1e-4;
    expect_relative(at.value, value, 1e-12, "value (A)");
    expect_relative(at.d_input, d_input, 1e-12, "d_input (A/V)");
    expect_relative(at.d_output, d_output, 1e-12, "d_output (A/V)");
    EXPECT_NEAR(value, -2.55e-4, 1e-18);

    std::cout << "table_current on both far corners of the grid\n";
    EXPECT_NEAR(table_current(uneven_table(), -0.2, -0.2, "test block A to Y").value, 1.1e-4, 1e-18);
    EXPECT_NEAR(table_current(uneven_table(), 0.9, 0.9, "test block A to Y").value, -3.4e-4, 1e-18);
}

TEST(TableDriverCurrent, OutsideTheGridThrows) {
    const DcTable table = uneven_table();
    const std::string owner = "test block A to Y";

    std::cout << "table_current 1 nV past each edge of the grid\n";
    EXPECT_THROW(table_current(table, -0.2 - 1e-9, 0.3, owner), Error);
    EXPECT_THROW(table_current(table, 0.9 + 1e-9, 0.3, owner), Error);
    EXPECT_THROW(table_current(table, 0.1, -0.2 - 1e-9, owner), Error);
    EXPECT_THROW(table_current(table, 0.1, 0.9 + 1e-9, owner), Error);

    std::cout << "table_current 10 mV past each edge names the owner, axis and value\n";
    EXPECT_ERROR_NAMING(table_current(table, -0.21, 0.3, owner), owner, "input_voltage", "-0.21");
    EXPECT_ERROR_NAMING(table_current(table, 0.91, 0.3, owner), owner, "input_voltage", "0.91");
    EXPECT_ERROR_NAMING(table_current(table, 0.1, -0.21, owner), owner, "output_voltage", "-0.21");
    EXPECT_ERROR_NAMING(table_current(table, 0.1, 0.91, owner), owner, "output_voltage", "0.91");
}

TEST(TableDriverCurrent, MisshapenTableThrows) {
    std::cout << "table_current on a table with a row missing, and on one with a short row\n";
    DcTable short_of_rows = uneven_table();
    short_of_rows.current.pop_back();
    EXPECT_ERROR_NAMING(table_current(short_of_rows, 0.25, 0.05, "test block A to Y"), "test block A to Y");
    DcTable short_row = uneven_table();
    short_row.current[1].pop_back();
    EXPECT_ERROR_NAMING(table_current(short_row, 0.25, 0.05, "test block A to Y"), "test block A to Y");
}

// Zero of the output current
TEST(TableDriverRest, FindsTheZero) {
    std::cout << "table_rest at 0.25 V, between the input rows 0.1 and 0.5 V\n";

    // Column at tx = 0.375: 0.75, 0.025, -0.9 (1e-4 A) at -0.2, 0.3, 0.9 V, zero in the last interval
    const double column_middle = 0.4 * 0.625 - 0.6 * 0.375, column_last = -0.3 * 0.625 - 1.9 * 0.375;
    const double zero = 0.3 + column_middle / (column_middle - column_last) * 0.6;
    const double rest = table_rest(uneven_table(), 0.25, "test block A to Y");
    std::cout << "  rest " << rest << " V (expected " << zero << " V)\n";
    EXPECT_NEAR(rest, zero, 1e-9);
    EXPECT_NEAR(table_current(uneven_table(), 0.25, rest, "test block A to Y").value, 0, 1e-12);
}

TEST(TableDriverRest, NoZeroThrows) {
    std::cout << "table_rest at -0.2 V, where every current is positive\n";
    EXPECT_ERROR_NAMING(table_rest(uneven_table(), -0.2, "test block A to Y"), "test block A to Y");
    std::cout << "table_rest at an input off the grid\n";
    EXPECT_ERROR_NAMING(table_rest(uneven_table(), 1.0, "test block A to Y"), "test block A to Y", "input_voltage");
}

// R_d of both holding states under both signs of the table
TEST(HoldingResistance, BothStatesBothSigns) {
    const double excursion = 0.07;
    const double low = excursion / (pull_down * 0.7 * std::tanh(excursion / 0.2));
    const double high = excursion / (pull_up * 0.7 * std::tanh(excursion / 0.2));
    for (double sign : {1.0, -1.0}) {
        std::cout << "table " << (sign > 0 ? "positive out of the node" : "negated") << "\n";
        const double held_low = holding_resistance(made_up_stage(sign, 0.7, 0.0), excursion);
        const double held_high = holding_resistance(made_up_stage(sign, 0.0, 0.7), -excursion);
        expect_relative(held_low, low, 1e-9, "R_d held low, 70 mV up (ohm)");
        expect_relative(held_high, high, 1e-9, "R_d held high, 70 mV down (ohm)");
        EXPECT_GT(held_low, 0);
        EXPECT_GT(held_high, 0);
    }
}

TEST(HoldingResistance, ZeroOrPushingAwayThrows) {
    for (double sign : {1.0, -1.0}) {
        std::cout << "table " << (sign > 0 ? "positive out of the node" : "negated") << ": zero excursion\n";
        EXPECT_ERROR_NAMING(holding_resistance(made_up_stage(sign, 0.7, 0.0), 0.0), "made-up inverter");

        // With its input at 0.35 V the block rests near 0.35 V, so at 70 mV its current drives the node up
        std::cout << "table " << (sign > 0 ? "positive out of the node" : "negated") << ": current away from the rail\n";
        EXPECT_GT(holding_current(0.35, 0.07), 0);
        EXPECT_ERROR_NAMING(holding_resistance(made_up_stage(sign, 0.35, 0.0), 0.07), "made-up inverter");
    }
}

TEST(HoldingStage, FixtureInverterHoldsBothRails) {
    const CornerData& data = fixture("tt");
    const double vdd = data.header.voltage;
    for (bool high : {false, true}) {
        const HoldingStage stage = holding_stage(data, invx1, "A", {}, high, vdd);
        const double excursion = high ? -0.05 : 0.05;
        const double resistance = holding_resistance(stage, excursion);
        std::cout << "INVx1 at tt held " << (high ? "high" : "low") << ": input " << stage.input << " V, rail " << stage.rail
                  << " V, R_d at 50 mV " << resistance << " ohm\n";
        EXPECT_DOUBLE_EQ(stage.rail, high ? vdd : 0.0);
        EXPECT_DOUBLE_EQ(stage.input, high ? 0.0 : vdd);
        EXPECT_DOUBLE_EQ(stage.opposite, high ? 0.0 : vdd);
        EXPECT_TRUE(std::isfinite(resistance));
        EXPECT_GT(resistance, 0);

        // Negate the table and expect the same R_d
        HoldingStage negated = stage;
        for (auto& row : negated.table.current)
            for (double& current : row) current = -current;
        EXPECT_NEAR(holding_resistance(negated, excursion), resistance, 1e-12 * resistance);
    }
}

// Foster form of five moments
TEST(FosterMatch, KnownLoadInEitherOrder) {
    const double c0 = 3e-15;
    const std::vector<FosterLoad::Branch> branches = {{500, 7e-15}, {4000, 2e-15}};
    for (bool reversed : {false, true}) {
        std::vector<FosterLoad::Branch> given = branches;
        if (reversed) std::reverse(given.begin(), given.end());
        std::cout << "foster_match of C0 3 fF, 500 ohm with 7 fF, 4 kohm with 2 fF, branches "
                  << (reversed ? "reversed" : "in order") << "\n";
        FosterLoad load;
        std::string reason;
        ASSERT_TRUE(foster_match(foster_moments(c0, given), load, reason)) << reason;
        ASSERT_EQ(load.branches.size(), 2u);
        std::vector<FosterLoad::Branch> found = load.branches;
        std::sort(found.begin(), found.end(), [](const FosterLoad::Branch& a, const FosterLoad::Branch& b) {
            return a.resistance * a.capacitance < b.resistance * b.capacitance;
        });
        expect_relative(load.capacitance, c0, 1e-9, "C0 (F)");
        for (size_t k = 0; k < 2; ++k) {
            expect_relative(found[k].resistance, branches[k].resistance, 1e-9, "branch R (ohm)");
            expect_relative(found[k].capacitance, branches[k].capacitance, 1e-9, "branch C (F)");
        }
    }
}

TEST(FosterMatch, NegativeElementReturnsFalse) {
    struct Case {
        std::string name;
        double c0;
        std::vector<FosterLoad::Branch> branches;
    };
    const std::vector<Case> cases = {{"negative C0 with two branches", -1e-15, {{500, 7e-15}, {4000, 2e-15}}},
                                     {"negative branch capacitance", 3e-15, {{500, 7e-15}, {4000, -2e-15}}},
                                     {"one RC with a negative C0", -0.5e-15, {{1500, 4e-15}}}};
    for (const Case& item : cases) {
        std::cout << "foster_match of a " << item.name << "\n";
        FosterLoad load;
        std::string reason;
        EXPECT_FALSE(foster_match(foster_moments(item.c0, item.branches), load, reason));
        std::cout << "  reason: " << reason << "\n";
        EXPECT_FALSE(reason.empty());
    }
}

TEST(FosterMatch, DcTermOrShortMomentsThrow) {
    std::cout << "foster_match with y0 of 1 mS\n";
    std::vector<double> y = foster_moments(3e-15, {{500, 7e-15}, {4000, 2e-15}});
    y[0] = 1e-3;
    FosterLoad load;
    std::string reason;
    EXPECT_THROW(foster_match(y, load, reason), Error);

    std::cout << "foster_match with y0 to y4 only\n";
    std::vector<double> short_list = foster_moments(3e-15, {{500, 7e-15}, {4000, 2e-15}});
    short_list.pop_back();
    EXPECT_THROW(foster_match(short_list, load, reason), Error);
}

// Forced ladder of one segment against its own equations: with U = 1,
//   1 - A1 = (R + sL) Ia + sM Iv            aggressor branch
//   V0 - V1 = (R + sL) Iv + sM Ia           victim branch
//   V0 = -R_d Iv                            holder
//   Ia = s (Ct A1 - Cc V1), Iv = s (Ct V1 - Cc A1), Ct = Cg + Cc + C_f
// expanded in powers of s order by order
TEST(ForcedMoments, OneSegmentByHand) {
    wire::SegmentList line;
    line.layer = "M4";
    line.length = 100e-6;
    wire::Segment segment;
    segment.resistance = 1830.0;
    segment.inductance = 1.62e-10;
    segment.mutual = 1.41e-10;
    segment.ground_capacitance = 2.07e-15;
    segment.coupling_capacitance = 5.13e-15;
    line.segments.push_back(segment);
    const double holding = 2650.0, far = 0.58e-15;
    const int count = 6;

    const double r = segment.resistance, l = segment.inductance, m = segment.mutual, cc = segment.coupling_capacitance;
    const double ct = segment.ground_capacitance + cc + far;
    std::vector<double> ia(count, 0), iv(count, 0), a1(count, 0), v1(count, 0), v0(count, 0);
    for (int k = 0; k < count; ++k) {
        if (k > 0) {
            ia[k] = ct * a1[k - 1] - cc * v1[k - 1];
            iv[k] = ct * v1[k - 1] - cc * a1[k - 1];
        }
        const double ia_before = k > 0 ? ia[k - 1] : 0, iv_before = k > 0 ? iv[k - 1] : 0;
        a1[k] = (k == 0 ? 1 : 0) - r * ia[k] - l * ia_before - m * iv_before;
        v0[k] = -holding * iv[k];
        v1[k] = v0[k] - r * iv[k] - l * iv_before - m * ia_before;
    }

    std::cout << "forced_moments of one segment: R " << r << " ohm, L " << l << " H, M " << m << " H, Cg "
              << segment.ground_capacitance << " F, Cc " << cc << " F, R_d " << holding << " ohm, C_f " << far << " F\n";
    const ForcedMoments moments = forced_moments(line, holding, far, count);
    ASSERT_EQ(static_cast<int>(moments.admittance.size()), count);
    ASSERT_EQ(static_cast<int>(moments.victim_near.size()), count);
    ASSERT_EQ(static_cast<int>(moments.victim_far.size()), count);
    std::cout << "  y0 " << moments.admittance[0] << " S\n";
    EXPECT_NEAR(moments.admittance[0], 0, 1e-15);
    EXPECT_NEAR(ia[1], ct, 1e-30);
    for (int k = 1; k < count; ++k) {
        expect_relative(moments.admittance[k], ia[k], 1e-9, "y" + std::to_string(k));
        expect_relative(moments.victim_near[k], v0[k], 1e-9, "victim near h" + std::to_string(k));
        expect_relative(moments.victim_far[k], v1[k], 1e-9, "victim far h" + std::to_string(k));
    }
}

TEST(ForcedMoments, BadTerminationsThrow) {
    wire::SegmentList line;
    line.layer = "M4";
    wire::Segment segment;
    segment.resistance = 1830.0;
    segment.ground_capacitance = 2.07e-15;
    segment.coupling_capacitance = 5.13e-15;
    line.segments.push_back(segment);
    std::cout << "forced_moments with R_d of zero, a negative C_f and no segments\n";
    EXPECT_THROW(forced_moments(line, 0, 0.5e-15, 5), Error);
    EXPECT_THROW(forced_moments(line, 2650, -0.5e-15, 5), Error);
    EXPECT_THROW(forced_moments(wire::SegmentList{}, 2650, 0.5e-15, 5), Error);
}

// Two-pole filter against the closed form
TEST(SlopeFilter, RealPolesUnitStep) {
    const Pade pade{0.04, 30e-12, 100e-24};   // b1^2 - 4 b2 = 500e-24 > 0
    std::cout << "SlopeFilter of 0.04 / (1 + 30 ps s + 100 ps^2 s^2) at a 0.05 ps step\n";
    check_filter(pade, 0.05e-12, 1);
    check_filter(pade, 0.05e-12, 300);
}

TEST(SlopeFilter, ComplexPairUnitStep) {
    const Pade pade{0.04, 10e-12, 100e-24};   // b1^2 - 4 b2 = -300e-24 < 0
    std::cout << "SlopeFilter of 0.04 / (1 + 10 ps s + 100 ps^2 s^2) at a 0.05 ps step\n";
    check_filter(pade, 0.05e-12, 1);
    check_filter(pade, 0.05e-12, 300);
}

TEST(SlopeFilter, NonPositiveStepThrows) {
    std::cout << "SlopeFilter with a step of zero and of -1 ps\n";
    const Pade pade{0.04, 30e-12, 100e-24};
    EXPECT_THROW(SlopeFilter(pade, 0.0), Error);
    EXPECT_THROW(SlopeFilter(pade, -1e-12), Error);
}

// Moments of a0 exp(-s delay) / (1 + b1 s + b2 s^2) give the same fit back
TEST(SlopeFilter, DelayedFitGivesItsOwnPadeBack) {
    const double swing = 0.7;
    struct Case {
        std::string name;
        Pade pade;
        double delay;
    };
    const std::vector<Case> cases = {{"real poles", {0.03, 20e-12, 60e-24}, 5e-12},
                                     {"complex pair", {0.03, 10e-12, 30e-24}, 3e-12}};
    for (const Case& item : cases) {
        std::vector<double> d = {1, -item.pade.b1}, shift = {1};
        for (int k = 2; k < 4; ++k) d.push_back(-item.pade.b1 * d[k - 1] - item.pade.b2 * d[k - 2]);
        for (int k = 1; k < 4; ++k) shift.push_back(shift[k - 1] * -item.delay / k);
        std::vector<double> h = {0};
        for (int k = 0; k < 4; ++k) {
            double product = 0;
            for (int j = 0; j <= k; ++j) product += d[j] * shift[k - j];
            h.push_back(item.pade.a0 * product / swing);
        }
        std::cout << "delayed_fit of a known " << item.name << " with a " << item.delay << " s delay\n";
        const DelayedFit fit = delayed_fit(h, swing);
        ASSERT_TRUE(fit.stable()) << fit.reason;
        EXPECT_EQ(fit.kind, item.name == "real poles" ? PoleKind::real : PoleKind::complex);
        expect_relative(fit.delay, item.delay, 1e-6, "delay (s)");
        expect_relative(fit.pade.a0, item.pade.a0, 1e-6, "a0");
        expect_relative(fit.pade.b1, item.pade.b1, 1e-6, "b1 (s)");
        expect_relative(fit.pade.b2, item.pade.b2, 1e-6, "b2 (s^2)");
    }
}

// Extremum and window of sampled excursions
TEST(PeakWindow, PositiveBump) {
    std::cout << "peak_window of a 30 mV bump, 1 mV window\n";
    expect_bump(peak_window(samples_of(bump), 1e-3), 1, 0);
}

TEST(PeakWindow, NegativeBump) {
    std::cout << "peak_window of a -30 mV bump, 1 mV window\n";
    expect_bump(peak_window(samples_of(scaled(bump, -1)), 1e-3), -1, 0);
}

TEST(PeakWindow, UnequalMaximaInBothOrders) {
    const std::vector<double> smaller = {0, 0.008, 0.020, 0.012, 0};
    std::cout << "peak_window of the 30 mV bump followed by a 20 mV bump\n";
    expect_bump(peak_window(samples_of(joined(bump, smaller)), 1e-3), 1, 0);
    std::cout << "peak_window of a 20 mV bump followed by the 30 mV bump\n";
    expect_bump(peak_window(samples_of(joined(smaller, bump)), 1e-3), 1, static_cast<double>(smaller.size()));

    std::cout << "peak_window of +20 mV then -30 mV, and of -30 mV then +20 mV\n";
    expect_bump(peak_window(samples_of(joined(smaller, scaled(bump, -1))), 1e-3), -1, static_cast<double>(smaller.size()));
    expect_bump(peak_window(samples_of(joined(scaled(bump, -1), smaller)), 1e-3), -1, 0);
}

TEST(PeakWindow, NeverLeavesTheWindow) {
    std::cout << "peak_window of a bump that stays within 1 mV of its peak to the last sample\n";
    const PeakWindow peak = peak_window(samples_of({0, 0.010, 0.020, 0.0295, 0.0300, 0.0296, 0.0294}), 1e-3);
    std::cout << "  peak " << peak.value << " V, closed " << peak.closed << "\n";
    EXPECT_NEAR(peak.value, 0.030, 1e-15);
    EXPECT_FALSE(peak.closed);
}

TEST(PeakWindow, EmptyOrGarbledSamplesThrow) {
    std::cout << "peak_window of no samples, and of samples with a step of zero\n";
    EXPECT_THROW(peak_window(samples_of({}), 1e-3), Error);
    EXPECT_THROW(peak_window(samples_of(bump, 0.0), 1e-3), Error);
}

// Drivers built from the characterisation fixture
TEST(TableDriverFixture, EveryCornerReads) {
    for (const std::string corner : {"tt", "ss", "ff"}) {
        const CornerData& data = fixture(corner);
        std::cout << "fixture " << corner << ": run " << data.run << ", " << data.cells.size() << " cells, VDD "
                  << data.header.voltage << " V\n";
        EXPECT_EQ(data.corner, corner);
        EXPECT_EQ(data.cells.size(), 5u);
    }
}

TEST(TableDriverFixture, ChainedBufferStaysOnTheGrid) {
    const double input_slew = 5e-12;
    for (const std::string corner : {"tt", "ss", "ff"}) {
        const CornerData& data = fixture(corner);
        const double vdd = data.header.voltage;
        for (bool rise : {true, false}) {
            const TableDriver driver = table_driver(data, bufx4, "A", {}, rise, input_slew, vdd);
            EXPECT_TRUE(driver.two_stage);
            const double shift = input_shift(driver, input_slew, vdd);
            std::cout << "BUFx4 at " << corner << ", output " << (rise ? "rise" : "fall") << ": own delay " << driver.own_delay
                      << " s, input shift " << shift << " s\n";
            ASSERT_TRUE(std::isfinite(shift));

            const auto& edge = cell_of(data, bufx4).arcs.at(0).edge(rise);
            for (double load : {data.loads.front(), data.loads.back()}) {
                FosterLoad capacitance;
                capacitance.capacitance = load;
                const double slew = characterization::bilinear(edge.slew, input_slew, load, bufx4 + " slew");
                const double delay = characterization::bilinear(edge.delay, input_slew, load, bufx4 + " delay");
                const double step = slew / TableLimits::steps_per_transition;
                const double middle = shift + 20e-12;
                const double stop = middle + delay + 8 * slew;
                Drive drive;
                ASSERT_NO_THROW(drive = drive_load(driver, capacitance, input_slew, middle, step, stop));
                ASSERT_TRUE(drive.ok) << corner << " " << load << " F: " << drive.reason;
                ASSERT_FALSE(drive.near.voltage.empty());
                const double last = drive.near.voltage.back(), rail = rise ? vdd : 0.0;
                std::cout << "  " << load * 1e15 << " fF: " << drive.near.voltage.size() << " samples at " << drive.near.step
                          << " s, last " << last << " V\n";
                EXPECT_NEAR(last, rail, 1e-3);
            }
        }
    }
}

TEST(TableDriverFixture, MissingCellOrArcThrows) {
    const CornerData& data = fixture("tt");
    const double vdd = data.header.voltage;
    std::cout << "table_driver of a cell the data lack\n";
    EXPECT_ERROR_NAMING(table_driver(data, "NOR2x1_ASAP7_75t_R", "A", {}, true, 20e-12, vdd), "NOR2x1_ASAP7_75t_R");
    std::cout << "table_driver of NAND2x1 A with B low, an arc the data lack\n";
    EXPECT_ERROR_NAMING(table_driver(data, "NAND2x1_ASAP7_75t_R", "A", {{"B", false}}, true, 20e-12, vdd),
                        "NAND2x1_ASAP7_75t_R", "B=0");
    std::cout << "table_driver of INVx1 from a pin B it lacks\n";
    EXPECT_ERROR_NAMING(table_driver(data, invx1, "B", {}, true, 20e-12, vdd), invx1);
    std::cout << "holding_stage of a cell the data lack\n";
    EXPECT_ERROR_NAMING(holding_stage(data, "NOR2x1_ASAP7_75t_R", "A", {}, false, vdd), "NOR2x1_ASAP7_75t_R");
}

TEST(TableDriverFixture, PredictsOneInverterPoint) {
    const CornerData& data = fixture("tt");
    const double vdd = data.header.voltage, input_slew = 20e-12;
    const kit::Kit kit = kit::Kit::open("asap7");
    const wire::Stack stack = wire::read_stack(root + "/tests/cases/stacks/asap7_kit.toml", kit);

    // Cut the line at the bench's edge, the input slew or the unloaded slew if less
    const TableDriver aggressor = table_driver(data, invx1, "A", {}, true, input_slew, vdd);
    const HoldingStage victim = holding_stage(data, invx1, "A", {}, false, vdd);
    const auto& cell = cell_of(data, invx1);
    const double unloaded = characterization::bilinear(cell.arcs.at(0).rise.slew, input_slew, data.loads.front(), invx1);
    const wire::SegmentList line = wire::cold_segments(stack, "M4", 1000e-6, std::min(input_slew, unloaded), data.header.temperature);

    TableCase item;
    item.aggressor = &aggressor;
    item.victim = &victim;
    item.far_capacitance = cell.capacitance.at("A").rise;
    item.input_slew = input_slew;
    item.vdd = vdd;
    std::cout << "predict_table: INVx1 on INVx1 at tt, M4 at 1000 um in " << line.segments.size() << " segments, rising\n";
    const TablePrediction prediction = predict_table(line, item);
    std::cout << "  ok " << prediction.ok << ", reason '" << prediction.reason << "', peak " << prediction.peak << " V at "
              << prediction.time << " s (sample " << prediction.sample_time << " s), near " << prediction.near_peak
              << " V, R_d " << prediction.holding_resistance << " ohm in " << prediction.holding_steps << " steps, "
              << prediction.steps << " steps of " << prediction.step << " s\n";
    EXPECT_TRUE(prediction.ok) << prediction.reason;
    EXPECT_FALSE(prediction.unstable);
    EXPECT_GT(prediction.peak, 0.010);
    EXPECT_LT(prediction.peak, vdd);
    EXPECT_GE(prediction.holding_steps, 1);
    EXPECT_LE(prediction.holding_steps, 20);

    // Give the shift that the bench computes once per driver; the point must not move
    item.input_shift = input_shift(aggressor, input_slew, vdd);
    const TablePrediction given = predict_table(line, item);
    std::cout << "  with the shift given: peak " << given.peak << " V at " << given.time << " s\n";
    EXPECT_EQ(given.input_shift, prediction.input_shift);
    EXPECT_EQ(given.peak, prediction.peak);
    EXPECT_EQ(given.time, prediction.time);
}
