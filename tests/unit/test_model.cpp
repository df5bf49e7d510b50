// Analytical noise model tests
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include <toml++/toml.hpp>

#include <gtest/gtest.h>

#include "common/error.h"
#include "model/driver.h"
#include "model/ladder.h"
#include "bench/noise.h"
#include "model/pade.h"
#include "support.h"

using namespace imtide;
using namespace imtide::bench;
using namespace imtide::deck;
using namespace imtide::model;

namespace {

// One segment of the sizes of 100 um of M4 in the stack file
wire::SegmentList one_segment() {
    wire::SegmentList line;
    line.layer = "M4";
    line.length = 100e-6;
    wire::Segment segment;
    segment.resistance = 2115.0;
    segment.inductance = 1.686e-10;
    segment.mutual = 1.467e-10;
    segment.ground_capacitance = 1.938e-15;
    segment.coupling_capacitance = 5.350e-15;
    line.segments.push_back(segment);
    return line;
}

double coefficient(const Eigen::SparseMatrix<double>& matrix, int row, int column) {
    return Eigen::MatrixXd(matrix)(row, column);
}

}  // namespace

// Stamps of one segment against the circuit written out by hand
TEST(Ladder, OneSegmentStamps) {
    wire::SegmentList line = one_segment();
    const wire::Segment& s = line.segments[0];
    Terminations ends{2400, 2900, 0.6e-15};
    Mna mna = build_mna(line, ends);
    ASSERT_EQ(mna.size(), 6);
    const int a0 = 0, a1 = 1, v0 = 2, v1 = 3, ia = 4, iv = 5;
    std::cout << "one segment: R " << s.resistance << " ohm, Cc " << s.coupling_capacitance << " F\n";

    // Conductances: source and holder at the near ends, the branch incidence, and -R
    EXPECT_DOUBLE_EQ(coefficient(mna.G, a0, a0), 1 / 2400.0);
    EXPECT_DOUBLE_EQ(coefficient(mna.G, v0, v0), 1 / 2900.0);
    EXPECT_DOUBLE_EQ(mna.b(a0), 1 / 2400.0);
    EXPECT_DOUBLE_EQ(mna.b(v0), 0.0);
    EXPECT_DOUBLE_EQ(coefficient(mna.G, a0, ia), 1);
    EXPECT_DOUBLE_EQ(coefficient(mna.G, a1, ia), -1);
    EXPECT_DOUBLE_EQ(coefficient(mna.G, v0, iv), 1);
    EXPECT_DOUBLE_EQ(coefficient(mna.G, v1, iv), -1);
    EXPECT_DOUBLE_EQ(coefficient(mna.G, ia, ia), -s.resistance);
    EXPECT_DOUBLE_EQ(coefficient(mna.G, iv, iv), -s.resistance);

    // Capacitances: Cg + Cc + Cf on each far node, -Cc between them, and the inductances
    const double total = s.ground_capacitance + s.coupling_capacitance + 0.6e-15;
    EXPECT_DOUBLE_EQ(coefficient(mna.C, a1, a1), total);
    EXPECT_DOUBLE_EQ(coefficient(mna.C, v1, v1), total);
    EXPECT_DOUBLE_EQ(coefficient(mna.C, a1, v1), -s.coupling_capacitance);
    EXPECT_DOUBLE_EQ(coefficient(mna.C, v1, a1), -s.coupling_capacitance);
    EXPECT_DOUBLE_EQ(coefficient(mna.C, ia, ia), -s.inductance);
    EXPECT_DOUBLE_EQ(coefficient(mna.C, ia, iv), -s.mutual);
    EXPECT_DOUBLE_EQ(coefficient(mna.C, iv, ia), -s.mutual);
    EXPECT_DOUBLE_EQ(coefficient(mna.C, a0, a0), 0);
}

// Victim far-end moments of one segment in closed form:
// h1 = Cc (R + Rd), h2 = -(R + Rd) Cc Ct (Rth + 2R + Rd) + L Cc - M Ct, Ct = Cg + Cc + Cf
TEST(Ladder, OneSegmentMoments) {
    wire::SegmentList line = one_segment();
    const wire::Segment& s = line.segments[0];
    const double rth = 2400, rd = 2900, cf = 0.6e-15;
    std::vector<double> h = victim_far_moments(line, {rth, rd, cf}, 3);
    const double ct = s.ground_capacitance + s.coupling_capacitance + cf;
    const double h1 = s.coupling_capacitance * (s.resistance + rd);
    const double h2 = -(s.resistance + rd) * s.coupling_capacitance * ct * (rth + 2 * s.resistance + rd) +
                      s.inductance * s.coupling_capacitance - s.mutual * ct;
    std::cout << "h0 " << h[0] << ", h1 " << h[1] << " (hand " << h1 << "), h2 " << h[2] << " (hand " << h2 << ")\n";
    EXPECT_NEAR(h[0], 0, 1e-12);
    EXPECT_NEAR(h[1], h1, 1e-9 * std::fabs(h1));
    EXPECT_NEAR(h[2], h2, 1e-9 * std::fabs(h2));
}

TEST(Ladder, BadTerminationsFail) {
    EXPECT_THROW(build_mna(one_segment(), {0, 2900, 0}), Error);
    EXPECT_THROW(build_mna(one_segment(), {2400, -1, 0}), Error);
    wire::SegmentList empty;
    EXPECT_THROW(build_mna(empty, {2400, 2900, 0}), Error);
}

// Equation 28 with m0 = 1, m1 = -3, m2 = 7: b1 = 3, b2 = 2, poles -1 and -0.5,
// v(t) = exp(-t/2) - exp(-t), peak 1/4 at t = 2 ln 2
TEST(Pade, RealPoles) {
    Pade pade = pade2(1, -3, 7);
    EXPECT_DOUBLE_EQ(pade.a0, 1);
    EXPECT_NEAR(pade.b1, 3, 1e-12);
    EXPECT_NEAR(pade.b2, 2, 1e-12);
    Peak peak = two_pole_peak(pade);
    ASSERT_EQ(peak.kind, PoleKind::real);
    EXPECT_NEAR(peak.time, 2 * std::log(2.0), 1e-12);
    EXPECT_NEAR(peak.value, 0.25, 1e-12);
}

// b1 = 1, b2 = 1: poles -1/2 +- j sqrt(3)/2, first peak at (pi/3)/(sqrt(3)/2)
TEST(Pade, ComplexPoles) {
    Peak peak = two_pole_peak(pade2(1, -1, 0));
    ASSERT_EQ(peak.kind, PoleKind::complex);
    const double omega = std::sqrt(3.0) / 2, t = (M_PI / 3) / omega;
    EXPECT_NEAR(peak.time, t, 1e-12);
    EXPECT_NEAR(peak.value, std::exp(-0.5 * t) * std::sin(omega * t) / omega, 1e-12);
}

// b1 = 2, b2 = 1: double pole at -1, v = t exp(-t), peak 1/e at t = 1
TEST(Pade, RepeatedPole) {
    Peak peak = two_pole_peak(pade2(1, -2, 3));
    ASSERT_EQ(peak.kind, PoleKind::repeated);
    EXPECT_NEAR(peak.time, 1, 1e-9);
    EXPECT_NEAR(peak.value, std::exp(-1.0), 1e-9);
}

// b2 = 1 - 2 < 0 gives a pole in the right half plane; it is counted, never given a value
TEST(Pade, UnstableFit) {
    Peak peak = two_pole_peak(pade2(1, -1, 2));
    EXPECT_FALSE(peak.stable());
    EXPECT_NE(peak.reason.find("right half plane"), std::string::npos);
    EXPECT_EQ(peak.value, 0);
    std::cout << "unstable: " << peak.reason << "\n";
}

// A step glitch exp(-0.5 s)/(1 + 3 s + 2 s^2) is recovered exactly by the delayed form
TEST(Pade, DelayedFormRecoversShiftedPair) {
    const double tau = 0.5;
    // Moments of 1/(1 + 3 s + 2 s^2): 1, -3, 7, -15; times exp(-tau s)
    const double c[4] = {1, -3, 7, -15};
    const double s0 = c[0], s1 = c[1] - tau * c[0], s2 = c[2] - tau * c[1] + tau * tau / 2 * c[0];
    const double s3 = c[3] - tau * c[2] + tau * tau / 2 * c[1] - tau * tau * tau / 6 * c[0];
    std::vector<double> h{0, s0, s1, s2, s3};
    Peak step = glitch_peak(h, 1.0, 0.0, PadeForm::delayed);
    ASSERT_TRUE(step.stable()) << step.reason;
    EXPECT_NEAR(step.delay, tau, 1e-9);
    EXPECT_NEAR(step.time, tau + 2 * std::log(2.0), 1e-9);
    EXPECT_NEAR(step.value, 0.25, 1e-9);

    // With a 1 s ramp the peak is that of (F(t) - F(t - 1)), F the integral of the step glitch,
    // found here by brute force on a fine grid
    auto integral = [&](double t) {
        const double u = t - tau;
        return u <= 0 ? 0.0 : 2 * (1 - std::exp(-u / 2)) - (1 - std::exp(-u));
    };
    double best = 0, best_time = 0;
    for (int i = 0; i <= 400000; ++i) {
        const double t = i * 1e-5;
        const double v = integral(t) - integral(t - 1);
        if (v > best) best = v, best_time = t;
    }
    Peak ramp = glitch_peak(h, 1.0, 1.0, PadeForm::delayed);
    std::cout << "ramp: model " << ramp.value << " at " << ramp.time << ", grid " << best << " at " << best_time << "\n";
    EXPECT_NEAR(ramp.value, best, 1e-6);
    EXPECT_NEAR(ramp.time, best_time, 2e-5);

    // A falling swing gives the same shape with the opposite sign
    Peak falling = glitch_peak(h, -1.0, 1.0, PadeForm::delayed);
    EXPECT_NEAR(falling.value, -ramp.value, 1e-9);
    EXPECT_NEAR(falling.time, ramp.time, 1e-9);
}

// The paper form folds the ramp series into the moments: with no ramp it is equation 28 itself
TEST(Pade, PaperFormWithoutRampIsEquation28) {
    std::vector<double> h{0, 1, -3, 7};
    Peak peak = glitch_peak(h, 1.0, 0.0, PadeForm::paper);
    EXPECT_NEAR(peak.value, 0.25, 1e-12);
    EXPECT_NEAR(peak.time, 2 * std::log(2.0), 1e-12);
    EXPECT_THROW(glitch_peak({0, 1, -3}, 1.0, 0.0, PadeForm::paper), Error);
    EXPECT_THROW(pade_form("cubic"), Error);
}

// Worst keeps the larger value in either order
TEST(Worst, EitherOrder) {
    Worst up, down;
    up.take(1.5, "first");
    up.take(2.5, "second");
    down.take(2.5, "second");
    down.take(1.5, "first");
    EXPECT_EQ(up.value, 2.5);
    EXPECT_EQ(up.where, "second");
    EXPECT_EQ(down.value, 2.5);
    EXPECT_EQ(down.where, "second");
    Worst bad;
    EXPECT_THROW(bad.take(std::nan(""), "nowhere"), Error);
}

TEST(Bounds, TimeAllowance) {
    NoiseBounds bounds;
    EXPECT_DOUBLE_EQ(bounds.time_allowance(100e-12), 5e-12);
    EXPECT_DOUBLE_EQ(bounds.time_allowance(39e-12), 2e-12);   // 5 % is 1.95 ps, under the floor
    EXPECT_DOUBLE_EQ(bounds.time_allowance(41e-12), 2.05e-12);
}

// The fit recovers terms from figures that the model itself made
TEST(Fit, RecoversOwnTerms) {
    DriverTerms truth{3000, 30e-12, 5e-12, 2500, 0};
    NoiseModel model;
    model.form = PadeForm::paper;
    std::vector<Observation> seen;
    for (double length : {100e-6, 400e-6, 1600e-6}) {
        wire::SegmentList line;
        line.layer = "M4";
        line.length = length;
        const int n = 20;
        for (int k = 0; k < n; ++k) {
            wire::Segment s;
            s.resistance = 2.115e7 * length / n;
            s.inductance = 2.0e-6 * length / n;
            s.mutual = 1.8e-6 * length / n;
            s.ground_capacitance = 1.938e-11 * length / n;
            s.coupling_capacitance = 5.35e-11 * length / n;
            line.segments.push_back(s);
        }
        Prediction made = predict(line, truth, 0.6e-15, 0.7, model);
        ASSERT_TRUE(made.stable);
        seen.push_back({"L", line, made.peak, made.time});
        seen.push_back({"L", line, made.peak, made.time});
    }
    DriverTerms start{1500, 15e-12, 0, 4000, 0};
    FitResult fit = fit_terms(seen, start, 0.6e-15, 0.7, model);
    std::cout << "fit: R_th " << fit.terms.source_resistance << " t_r " << fit.terms.edge << " t0 " << fit.terms.start
              << " R_d " << fit.terms.holding_resistance << " cost " << fit.cost << " after " << fit.iterations << "\n";
    EXPECT_LT(fit.cost, 1e-6);
    for (const Observation& o : seen) {
        Prediction p = predict(o.line, fit.terms, 0.6e-15, 0.7, model);
        EXPECT_NEAR(p.peak, o.peak, 1e-5);
        EXPECT_NEAR(p.time, o.time, 1e-14);
    }
}

// A cold wire follows its corner unless a temperature is stated
TEST(Noise, WireTemperatureFollowsCorner) {
    kit::Kit kit = kit::Kit::open("asap7");
    for (const char* name : {"tt", "ss", "ff"}) {
        kit::Corner corner = kit.corner(name);
        WireTemperature own = wire_temperature(corner, std::nullopt);
        EXPECT_EQ(own.value, corner.header.temperature);
        EXPECT_NE(own.source.find(name), std::string::npos);
        std::cout << name << ": wire at " << own.value << " C from " << own.source << "\n";
    }
    WireTemperature stated = wire_temperature(kit.corner("ff"), 105.0);
    EXPECT_EQ(stated.value, 105.0);
    EXPECT_EQ(stated.source, "stated");
    EXPECT_EQ(kit.corner("ff").header.temperature, 0.0);
}

// The sign-off's header must load the corner's own model at its temperature and supply
TEST(Noise, SignoffHeaderMatchesCorner) {
    kit::Kit kit = kit::Kit::open("asap7");
    kit::Corner tt = kit.corner("tt");
    const std::string cases = std::string(IMTIDE_ROOT) + "/tests/cases/headers/";
    const std::string pdk = std::getenv("PDK_ROOT");
    auto expanded = [&](const std::string& name) {
        std::ifstream in(cases + name);
        std::stringstream text;
        text << in.rdbuf();
        std::string body = text.str();
        for (size_t at; (at = body.find("$PDK_ROOT")) != std::string::npos;) body.replace(at, 9, pdk);
        const std::string path = std::filesystem::temp_directory_path().string() + "/imtide_" + name;
        std::ofstream(path) << body;
        return path;
    };
    EXPECT_NO_THROW(check_header(expanded("tt_good.spice"), tt));
    EXPECT_THROW(check_header(expanded("tt_wrong_temp.spice"), tt), Error);
    EXPECT_THROW(check_header(expanded("tt_wrong_model.spice"), tt), Error);
    EXPECT_THROW(check_header(cases + "no_such_header.spice", tt), Error);
    std::cout << "good header accepted, wrong temperature, wrong model and missing file refused\n";
}

// The corners of the locked specification are those of the shipped Liberty headers
TEST(Noise, SignoffCornersMatchHeaders) {
    kit::Kit kit = kit::Kit::open("asap7");
    std::ifstream in(std::string(IMTIDE_ROOT) + "/signoff/imtide.limits.toml");
    ASSERT_TRUE(in);
    std::stringstream text;
    text << in.rdbuf();
    toml::table config = toml::parse(text.str());
    const toml::array* corners = config["corner"].as_array();
    ASSERT_NE(corners, nullptr);
    ASSERT_EQ(corners->size(), 3u);
    for (const toml::node& node : *corners) {
        const toml::table& corner = *node.as_table();
        const std::string name = corner["name"].value<std::string>().value();
        kit::Corner own = kit.corner(name);
        EXPECT_DOUBLE_EQ(corner["vdd"].value<double>().value(), own.header.voltage) << name;
        EXPECT_DOUBLE_EQ(corner["temp"].value<double>().value(), own.header.temperature) << name;
        std::cout << name << ": " << own.header.voltage << " V, " << own.header.temperature << " C\n";
    }
}

// The sample reader refuses bad files and a length listed twice
TEST(NoiseSample, ReadsAndRefuses) {
    const std::string root = IMTIDE_ROOT;
    NoiseSample sample = read_noise_sample("tests/cases/noise_sample.toml", root);
    EXPECT_EQ(sample.lines.size(), 4u);
    EXPECT_EQ(sample.lines.front().lengths.size(), 2u);
    EXPECT_DOUBLE_EQ(sample.input_slew, 20e-12);
    for (const char* name : {"sample_length_twice.toml", "sample_unknown_key.toml", "sample_garbled.toml",
                             "sample_pade.toml", "no_such_sample.toml"}) {
        try {
            read_noise_sample(std::string("tests/cases/noise/") + name, root);
            ADD_FAILURE() << name << " was accepted";
        } catch (const Error& error) {
            std::cout << name << ": " << error.what() << "\n";
        }
    }
}

// Elmore delay of two segments by hand: Rs (C1 + C2 + Cf) + R1 (C1 + C2 + Cf) + R2 (C2 + Cf)
TEST(Bound, ElmoreDelayByHand) {
    wire::SegmentList line;
    line.layer = "M4";
    wire::Segment first, second;
    first.resistance = 100;
    first.ground_capacitance = 1e-15;
    first.coupling_capacitance = 2e-15;
    second.resistance = 300;
    second.ground_capacitance = 4e-15;
    second.coupling_capacitance = 8e-15;
    line.segments = {first, second};
    const double hand = 1000 * 15.5e-15 + 100 * 15.5e-15 + 300 * 12.5e-15;
    EXPECT_NEAR(elmore_delay(line, 1000, 0.5e-15), hand, 1e-24);
    std::cout << "Elmore " << elmore_delay(line, 1000, 0.5e-15) << " s, by hand " << hand << " s\n";

    // The bound: ramp end, twice the unloaded delay and the Elmore delay, then the edge
    StartRuns runs;
    runs.output_current = 0.35 / 1000;   // R_th = VDD/2 / I = 1000 ohm at 0.7 V
    runs.holding_current = 1e-6;
    runs.holding_step = 7e-3;
    runs.unloaded_delay = 5e-12;
    runs.unloaded_slew = 8e-12;
    NoiseCase bounded = bounded_case("M4_L1", line, runs, 0.7, 0.5e-15, 20e-12, 10e-12, 8e-12);
    EXPECT_NEAR(bounded.stop_time, 10e-12 + 25e-12 + 2 * (5e-12 + hand) + 8e-12, 1e-22);
    EXPECT_NEAR(bounded.max_step, 1e-12, 1e-24);
}

// Start terms and the fit refuse what they cannot use
TEST(DriverTerms, ErrorPaths) {
    StartRuns runs;
    runs.output_current = 3e-4;
    runs.holding_current = 1e-5;
    runs.holding_step = 7e-3;
    runs.unloaded_delay = 5e-12;
    runs.unloaded_slew = 8e-12;
    EXPECT_NO_THROW(start_terms(runs, 0.7));
    for (const auto& [field, value] : std::vector<std::pair<double StartRuns::*, double>>{
             {&StartRuns::output_current, 0}, {&StartRuns::holding_current, 0}, {&StartRuns::unloaded_slew, 0},
             {&StartRuns::unloaded_slew, -8e-12}, {&StartRuns::output_current, std::nan("")}}) {
        StartRuns bad = runs;
        bad.*field = value;
        EXPECT_ERROR_NAMING(start_terms(bad, 0.7), "start runs give", "must be non-zero");
    }

    // Refuse too few figures, a start that is not positive and figures with no finite cost
    const wire::SegmentList line = one_segment();
    NoiseModel model;
    model.time_scale = true;
    const DriverTerms start{1500, 15e-12, 0, 4000, 0};
    const std::vector<Observation> two{{"a", line, 0.1, 50e-12}, {"b", line, 0.1, 50e-12}};
    EXPECT_ERROR_NAMING(fit_terms(two, start, 0.6e-15, 0.7, model), "4 figures for 5 terms");
    const std::vector<Observation> three{{"a", line, 0.1, 50e-12}, {"b", line, 0.1, 50e-12}, {"c", line, 0.1, 50e-12}};
    DriverTerms no_source = start;
    no_source.source_resistance = 0;
    EXPECT_ERROR_NAMING(fit_terms(three, no_source, 0.6e-15, 0.7, model), "R_th 0 ohm", "must be positive");
    DriverTerms no_holder = start;
    no_holder.holding_resistance = -1;
    EXPECT_ERROR_NAMING(fit_terms(three, no_holder, 0.6e-15, 0.7, model), "R_d -1 ohm");
    const std::vector<Observation> garbled{{"a", line, std::nan(""), 50e-12}, {"b", line, 0.1, 50e-12}, {"c", line, 0.1, 50e-12}};
    EXPECT_ERROR_NAMING(fit_terms(garbled, start, 0.6e-15, 0.7, model, 5), "no finite cost");
}
