// Heated segment list
#include "wire/wire.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "common/error.h"

namespace imtide::wire {

int varying_segment_count(double diffusion_length, double length, int count) {
    if (count < 1) throw Error(fmt::format("split: segment count must be at least 1, got {}", count));
    if (!std::isfinite(length) || length <= 0)
        throw Error(fmt::format("split: line length must be positive, got {} m", length));
    if (!std::isfinite(diffusion_length) || diffusion_length <= 0)
        throw Error(fmt::format("split: diffusion length must be positive, got {} m", diffusion_length));

    const double share = std::floor(6 * diffusion_length * count / length);
    if (share >= count) return count;
    return std::max(1, static_cast<int>(share));
}

SegmentList heated_segments(const Stack& stack, const std::string& layer, double length, double edge,
                            const ThermalProfile& profile) {
    const PerUnitLength values = per_unit_length(stack, layer, length, profile.layer(layer).average_temperature);
    return heated_segments(stack, layer, length, segment_count(values, length, edge), profile);
}

SegmentList heated_segments(const Stack& stack, const std::string& layer, double length, int count,
                            const ThermalProfile& profile) {
    // Check that the profile was solved for this line
    if (profile.victim_layer != layer || std::fabs(profile.victim_length - length) > 1e-12 * length)
        throw Error(fmt::format("heated segments: the profile was solved for {} at {:g} um, not for {} at {:g} um",
                                profile.victim_layer, profile.victim_length * 1e6, layer, length * 1e6));
    if (count < 1) throw Error(fmt::format("heated segments of {}: segment count must be at least 1, got {}", layer, count));
    const LayerProfile& heat = profile.layer(layer);
    const LayerStack& geometry = stack.layer(layer);

    const PerUnitLength values = per_unit_length(stack, layer, length, heat.average_temperature);
    check_passive(values, geometry, length);
    const int varying = varying_segment_count(heat.diffusion_length, length, count);
    const int driver_end = (varying + 1) / 2;
    const int far_end = varying - driver_end;

    // Set R1 at T_avg and R2 at T_max, equations 20 and 21
    const double piece = length / count;
    const double rho = stack.resistivity.value;
    const double beta = stack.temperature_coefficient.value;
    const double w = geometry.width.value;
    const double t = geometry.thickness.value;
    const double varying_resistance = rho * piece / (w * t) * (1 + beta * heat.average_temperature);
    const double constant_resistance = rho * piece / (w * t) * (1 + beta * heat.peak_temperature);

    SegmentList list;
    list.layer = layer;
    list.length = length;
    list.segments.reserve(count);
    for (int index = 0; index < count; ++index) {
        const bool at_end = index < driver_end || index >= count - far_end;
        Segment segment;
        segment.resistance = at_end ? varying_resistance : constant_resistance;
        segment.inductance = values.inductance * piece;
        segment.mutual = values.mutual * piece;
        segment.ground_capacitance = values.ground_capacitance * piece;
        segment.coupling_capacitance = values.coupling_capacitance * piece;
        segment.temperature = at_end ? heat.average_temperature : heat.peak_temperature;
        list.segments.push_back(segment);
    }
    return list;
}

}  // namespace imtide::wire
