// Terminated coupled ladder
#pragma once

#include <vector>

#include <Eigen/Sparse>

#include "wire/wire.h"

namespace imtide::model {

// The three ends of the paper's Fig. 6 around the wires
struct Terminations {
    double source_resistance = 0;   // R_th, aggressor driver
    double holding_resistance = 0;  // R_d, victim driver at its quiet rail
    double far_capacitance = 0;     // C_f, receiver pin at each far end
    bool forced = false;            // aggressor near end forced by u, R_th unused
};

// Modified nodal equations G x + C dx/dt = b u of the ladder. Unknowns are
// the node voltages a0..an, v0..vn and the 2n segment currents. The source u
// is the aggressor's Thevenin voltage, or the voltage of its near end when it
// is forced, which adds the source current as the last unknown.
struct Mna {
    Eigen::SparseMatrix<double> G;
    Eigen::SparseMatrix<double> C;
    Eigen::VectorXd b;
    int segments = 0;
    bool forced = false;
    int aggressor_node(int k) const { return k; }
    int victim_node(int k) const { return segments + 1 + k; }
    int aggressor_current(int k) const { return 2 * (segments + 1) + k - 1; }  // k = 1..n
    int victim_current(int k) const { return 2 * (segments + 1) + segments + k - 1; }
    int source_current() const { return 2 * (segments + 1) + 2 * segments; }   // into a0, when forced
    int size() const { return 2 * (segments + 1) + 2 * segments + (forced ? 1 : 0); }
};

Mna build_mna(const wire::SegmentList& line, const Terminations& ends);

// Moments x_k of every unknown, (G + sC) x(s) = b: x_0 = G^-1 b,
// x_k = -G^-1 C x_(k-1). One sparse LU serves all of them.
std::vector<Eigen::VectorXd> moments(const Mna& mna, int count);

// Transfer moments h_0 .. h_(count-1) from u to the victim far end
std::vector<double> victim_far_moments(const wire::SegmentList& line, const Terminations& ends, int count);

// Moments of the ladder with the aggressor's near end forced by u: the
// driving-point admittance Y(s) = I(s) / U(s) and the transfers from u to the
// victim's near and far end, victim held by R_d and both far ends loaded by C_f
struct ForcedMoments {
    std::vector<double> admittance, victim_near, victim_far;
};
ForcedMoments forced_moments(const wire::SegmentList& line, double holding_resistance, double far_capacitance, int count);

}  // namespace imtide::model
