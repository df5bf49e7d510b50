// Second-order Pade fit and glitch peak
#pragma once

#include <string>
#include <vector>

namespace imtide::model {

// v(s) = a0 / (1 + b1 s + b2 s^2), equation 28
struct Pade {
    double a0 = 0;
    double b1 = 0;
    double b2 = 0;
};

// Solves [[m0, 0], [m1, m0]] [b1 b2]^T = [-m1 -m2]^T with a0 = m0
Pade pade2(double m0, double m1, double m2);

enum class PoleKind { real, repeated, complex, unstable };

struct Peak {
    PoleKind kind = PoleKind::unstable;
    double value = 0;   // signed extremum of the glitch, V
    double time = 0;    // from the start of the aggressor ramp, s
    double delay = 0;   // delay term of the delayed form, s
    std::string reason; // why a fit is unstable
    bool stable() const { return kind != PoleKind::unstable; }
};

// Which reading of Section 3 gives the peak
enum class PadeForm {
    paper,    // ramp folded into the moments (equations 25 and 26), poles of equation 28
    delayed,  // step glitch fitted by equation 28 after a delay that matches the fourth moment, ramp applied exactly
};

PadeForm pade_form(const std::string& name);   // "paper" or "delayed"; throws otherwise
std::string pade_form_name(PadeForm form);

// Step glitch of the delayed form: a0 / (1 + b1 s + b2 s^2) after `delay`,
// fitted to the cumulants of swing times the transfer moments h (h_0 = 0)
struct DelayedFit {
    PoleKind kind = PoleKind::unstable;
    Pade pade;
    double delay = 0;     // s
    std::string reason;   // why the fit is unstable
    bool stable() const { return kind != PoleKind::unstable; }
};
DelayedFit delayed_fit(const std::vector<double>& h, double swing);

// Peak of the victim glitch. h holds the transfer moments h_0.. from the
// aggressor source to the victim far end (h_0 = 0), swing is the source step
// (VDD or -VDD) and edge the 0 to 100 % time of its ramp.
Peak glitch_peak(const std::vector<double>& h, double swing, double edge, PadeForm form);

// Poles and first extremum of a0 / (1 + b1 s + b2 s^2); time from t = 0
Peak two_pole_peak(const Pade& pade);

}  // namespace imtide::model
