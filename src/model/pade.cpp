// Second-order Pade fit and glitch peak
#include "model/pade.h"

#include <cmath>

#include <Eigen/Dense>
#include <fmt/format.h>

#include "common/error.h"

namespace imtide::model {

namespace {

// Impulse response of a stable a0 / (1 + b1 s + b2 s^2) and its integral
struct TwoPole {
    Pade pade;
    PoleKind kind = PoleKind::unstable;
    double p1 = 0, p2 = 0;         // real poles, p2 < p1 < 0
    double sigma = 0, omega = 0;   // complex pair sigma +- j omega

    double value(double t) const {
        if (t <= 0) return 0;
        const double a0 = pade.a0, b2 = pade.b2;
        switch (kind) {
            case PoleKind::real: return a0 / (b2 * (p1 - p2)) * (std::exp(p1 * t) - std::exp(p2 * t));
            case PoleKind::repeated: return a0 / b2 * t * std::exp(p1 * t);
            case PoleKind::complex: return a0 / (b2 * omega) * std::exp(sigma * t) * std::sin(omega * t);
            default: return 0;
        }
    }

    double integral(double t) const {
        if (t <= 0) return 0;
        const double a0 = pade.a0, b2 = pade.b2;
        switch (kind) {
            case PoleKind::real:
                return a0 / (b2 * (p1 - p2)) * (std::expm1(p1 * t) / p1 - std::expm1(p2 * t) / p2);
            case PoleKind::repeated: {
                const double p = p1;
                return a0 / b2 * ((std::exp(p * t) * (p * t - 1) + 1) / (p * p));
            }
            case PoleKind::complex: {
                const double e = std::exp(sigma * t), s = std::sin(omega * t), c = std::cos(omega * t);
                return a0 / (b2 * omega) * (e * (sigma * s - omega * c) + omega) / (sigma * sigma + omega * omega);
            }
            default: return 0;
        }
    }

    double first_peak_time() const {
        switch (kind) {
            case PoleKind::real: return std::log(p2 / p1) / (p1 - p2);
            case PoleKind::repeated: return -1.0 / p1;
            case PoleKind::complex: return std::atan2(omega, -sigma) / omega;
            default: return 0;
        }
    }
};

TwoPole classify(const Pade& pade, std::string& reason) {
    TwoPole shape;
    shape.pade = pade;
    if (!std::isfinite(pade.a0) || !std::isfinite(pade.b1) || !std::isfinite(pade.b2) || pade.a0 == 0) {
        reason = "moments give no finite fit";
        return shape;
    }

    // Both roots of b2 s^2 + b1 s + 1 lie in the left half plane exactly when b1 > 0 and b2 > 0
    if (!(pade.b2 > 0) || !(pade.b1 > 0)) {
        reason = fmt::format("pole in the right half plane (b1 {:.4g} s, b2 {:.4g} s^2)", pade.b1, pade.b2);
        return shape;
    }

    const double discriminant = pade.b1 * pade.b1 - 4 * pade.b2;
    if (std::fabs(discriminant) <= 1e-12 * pade.b1 * pade.b1) {
        shape.kind = PoleKind::repeated;
        shape.p1 = shape.p2 = -pade.b1 / (2 * pade.b2);
    } else if (discriminant > 0) {
        shape.kind = PoleKind::real;
        const double root = std::sqrt(discriminant);
        shape.p1 = (-pade.b1 + root) / (2 * pade.b2);
        shape.p2 = (-pade.b1 - root) / (2 * pade.b2);
    } else {
        shape.kind = PoleKind::complex;
        shape.sigma = -pade.b1 / (2 * pade.b2);
        shape.omega = std::sqrt(-discriminant) / (2 * pade.b2);
    }
    return shape;
}

// Least root above 1 of y^3 - 3 y + gamma = 0, which exists for gamma < 2
double skew_root(double gamma) {
    double low = 1, high = 2;
    while (high * high * high - 3 * high + gamma < 0) high *= 2;
    for (int step = 0; step < 200; ++step) {
        const double middle = 0.5 * (low + high);
        if (middle * middle * middle - 3 * middle + gamma < 0)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

}  // namespace

Pade pade2(double m0, double m1, double m2) {
    Eigen::Matrix2d system;
    system << m0, 0,
              m1, m0;
    Eigen::Vector2d right(-m1, -m2);
    Eigen::Vector2d b = system.fullPivLu().solve(right);

    Pade pade;
    pade.a0 = m0;
    pade.b1 = b(0);
    pade.b2 = b(1);
    return pade;
}

PadeForm pade_form(const std::string& name) {
    if (name == "paper") return PadeForm::paper;
    if (name == "delayed") return PadeForm::delayed;
    throw Error(fmt::format("unknown Pade form '{}' (paper or delayed)", name));
}

std::string pade_form_name(PadeForm form) { return form == PadeForm::paper ? "paper" : "delayed"; }

Peak two_pole_peak(const Pade& pade) {
    Peak peak;
    TwoPole shape = classify(pade, peak.reason);
    if (shape.kind == PoleKind::unstable) return peak;
    peak.kind = shape.kind;
    peak.time = shape.first_peak_time();
    peak.value = shape.value(peak.time);
    return peak;
}

DelayedFit delayed_fit(const std::vector<double>& h, double swing) {
    if (h.size() < 5) throw Error(fmt::format("delayed Pade form needs 5 moments, got {}", h.size()));

    // Take cumulants of the step glitch s0 + s1 s + s2 s^2 + s3 s^3
    DelayedFit fit;
    const double s0 = swing * h[1], s1 = swing * h[2], s2 = swing * h[3], s3 = swing * h[4];
    if (s0 == 0 || !std::isfinite(s0)) {
        fit.reason = "step glitch has no area";
        return fit;
    }
    const double mean = -s1 / s0, second = 2 * s2 / s0, third = -6 * s3 / s0;
    const double variance = second - mean * mean;
    const double third_cumulant = third - 3 * mean * second + 2 * mean * mean * mean;
    if (!(variance > 0)) {
        fit.reason = fmt::format("step glitch variance {:.4g} s^2 is not positive", variance);
        return fit;
    }

    // Choose the delay so that the two poles match the skew, then fit the
    // delayed moments by equation 28. A skew of 2 or more has no stable pair.
    const double skew = third_cumulant / std::pow(variance, 1.5);
    if (!(skew < 2)) {
        fit.reason = fmt::format("step glitch skew {:.4g} is 2 or more", skew);
        return fit;
    }
    const double delay = mean - std::sqrt(variance) * skew_root(skew);
    if (delay < 0) {
        fit.reason = fmt::format("delay {:.4g} s is negative", delay);
        return fit;
    }
    const double g0 = s0, g1 = s1 + delay * s0, g2 = s2 + delay * s1 + delay * delay / 2 * s0;
    fit.pade = pade2(g0, g1, g2);
    fit.delay = delay;
    fit.kind = classify(fit.pade, fit.reason).kind;
    return fit;
}

Peak glitch_peak(const std::vector<double>& h, double swing, double edge, PadeForm form) {
    const size_t needed = form == PadeForm::paper ? 4 : 5;
    if (h.size() < needed) throw Error(fmt::format("{} Pade form needs {} moments, got {}", pade_form_name(form), needed, h.size()));
    if (edge < 0) throw Error(fmt::format("ramp edge {:g} s is negative", edge));

    // Fold the ramp VDD/s (1 - s tr/2 + s^2 tr^2/6) into the moments, equations 25 and 26
    if (form == PadeForm::paper) {
        const double m0 = swing * h[1];
        const double m1 = swing * (h[2] - h[1] * edge / 2);
        const double m2 = swing * (h[3] - h[2] * edge / 2 + h[1] * edge * edge / 6);
        return two_pole_peak(pade2(m0, m1, m2));
    }

    const DelayedFit fit = delayed_fit(h, swing);
    Peak peak;
    if (!fit.stable()) {
        peak.reason = fit.reason;
        return peak;
    }
    std::string reason;
    TwoPole shape = classify(fit.pade, reason);
    const double delay = fit.delay;

    // Apply the ramp exactly: v(t) = (F(t) - F(t - tr)) / tr with F the integral of the step glitch
    const double first = shape.first_peak_time();
    peak.kind = shape.kind;
    peak.delay = delay;
    if (edge <= 0) {
        peak.time = delay + first;
        peak.value = shape.value(first);
        return peak;
    }
    double low = first, high = first + edge;
    for (int step = 0; step < 200; ++step) {
        const double middle = 0.5 * (low + high);
        const double slope = shape.value(middle) - shape.value(middle - edge);
        if (slope * swing > 0)
            low = middle;
        else
            high = middle;
    }
    const double u = 0.5 * (low + high);
    peak.time = delay + u;
    peak.value = (shape.integral(u) - shape.integral(u - edge)) / edge;
    return peak;
}

}  // namespace imtide::model
