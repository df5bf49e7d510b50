// Terminated coupled ladder
#include "model/ladder.h"

#include <fmt/format.h>

#include "common/error.h"

namespace imtide::model {

Mna build_mna(const wire::SegmentList& line, const Terminations& ends) {
    const int n = static_cast<int>(line.segments.size());
    if (n < 1) throw Error(fmt::format("ladder on {} has no segments", line.layer));
    if (!(ends.forced || ends.source_resistance > 0) || !(ends.holding_resistance > 0) || !(ends.far_capacitance >= 0))
        throw Error(fmt::format("ladder on {}: R_th {:g} ohm and R_d {:g} ohm must be positive, C_f {:g} F not negative",
                                line.layer, ends.source_resistance, ends.holding_resistance, ends.far_capacitance));

    Mna mna;
    mna.segments = n;
    mna.forced = ends.forced;
    std::vector<Eigen::Triplet<double>> g, c;
    mna.b = Eigen::VectorXd::Zero(mna.size());

    // Stamp the aggressor source as a Norton pair, or as a voltage source on
    // the near end, and the victim holder
    if (ends.forced) {
        g.emplace_back(mna.aggressor_node(0), mna.source_current(), -1.0);
        g.emplace_back(mna.source_current(), mna.aggressor_node(0), 1.0);
        mna.b(mna.source_current()) = 1.0;
    } else {
        g.emplace_back(mna.aggressor_node(0), mna.aggressor_node(0), 1.0 / ends.source_resistance);
        mna.b(mna.aggressor_node(0)) = 1.0 / ends.source_resistance;
    }
    g.emplace_back(mna.victim_node(0), mna.victim_node(0), 1.0 / ends.holding_resistance);

    for (int k = 1; k <= n; ++k) {
        const wire::Segment& segment = line.segments[k - 1];
        const int a_from = mna.aggressor_node(k - 1), a_to = mna.aggressor_node(k);
        const int v_from = mna.victim_node(k - 1), v_to = mna.victim_node(k);
        const int ia = mna.aggressor_current(k), iv = mna.victim_current(k);

        // Stamp each series R-L branch: KCL at both ends, then
        // v(k-1) - v(k) - R i - L di/dt - M di_other/dt = 0
        for (auto [from, to, current, other] : {std::tuple{a_from, a_to, ia, iv}, std::tuple{v_from, v_to, iv, ia}}) {
            g.emplace_back(from, current, 1.0);
            g.emplace_back(to, current, -1.0);
            g.emplace_back(current, from, 1.0);
            g.emplace_back(current, to, -1.0);
            g.emplace_back(current, current, -segment.resistance);
            c.emplace_back(current, current, -segment.inductance);
            c.emplace_back(current, other, -segment.mutual);
        }

        // Stamp ground and coupling capacitance at node k
        c.emplace_back(a_to, a_to, segment.ground_capacitance + segment.coupling_capacitance);
        c.emplace_back(v_to, v_to, segment.ground_capacitance + segment.coupling_capacitance);
        c.emplace_back(a_to, v_to, -segment.coupling_capacitance);
        c.emplace_back(v_to, a_to, -segment.coupling_capacitance);
    }

    // Stamp the receiver pins
    c.emplace_back(mna.aggressor_node(n), mna.aggressor_node(n), ends.far_capacitance);
    c.emplace_back(mna.victim_node(n), mna.victim_node(n), ends.far_capacitance);

    mna.G.resize(mna.size(), mna.size());
    mna.C.resize(mna.size(), mna.size());
    mna.G.setFromTriplets(g.begin(), g.end());
    mna.C.setFromTriplets(c.begin(), c.end());
    return mna;
}

std::vector<Eigen::VectorXd> moments(const Mna& mna, int count) {
    Eigen::SparseLU<Eigen::SparseMatrix<double>> lu;
    lu.analyzePattern(mna.G);
    lu.factorize(mna.G);
    if (lu.info() != Eigen::Success) throw Error("ladder conductance matrix is singular");

    std::vector<Eigen::VectorXd> result;
    Eigen::VectorXd x = lu.solve(mna.b);
    result.push_back(x);
    for (int k = 1; k < count; ++k) {
        x = lu.solve(-(mna.C * x));
        result.push_back(x);
    }
    return result;
}

std::vector<double> victim_far_moments(const wire::SegmentList& line, const Terminations& ends, int count) {
    Mna mna = build_mna(line, ends);
    std::vector<double> result;
    for (const Eigen::VectorXd& x : moments(mna, count)) result.push_back(x(mna.victim_node(mna.segments)));
    return result;
}

ForcedMoments forced_moments(const wire::SegmentList& line, double holding_resistance, double far_capacitance, int count) {
    Terminations ends;
    ends.forced = true;
    ends.holding_resistance = holding_resistance;
    ends.far_capacitance = far_capacitance;
    Mna mna = build_mna(line, ends);
    ForcedMoments result;
    for (const Eigen::VectorXd& x : moments(mna, count)) {
        result.admittance.push_back(x(mna.source_current()));
        result.victim_near.push_back(x(mna.victim_node(0)));
        result.victim_far.push_back(x(mna.victim_node(mna.segments)));
    }
    return result;
}

}  // namespace imtide::model
