// Wire model of a coupled pair
#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/kit.h"

namespace imtide::wire {

// An input with its value and where it came from (LEF, a stack file, or the
// paper's default with its section)
struct Input {
    double value = 0;
    std::string unit;
    std::string source;
};

// Cross-section of one layer, metres
struct LayerStack {
    std::string name;
    std::string layer_class;  // local, intermediate, global
    Input width;
    Input spacing;
    Input thickness;
    Input height;           // dielectric height to the plane below
    Input heat_length;      // line length used by the heat model
};

// Everything the wire model reads
struct Stack {
    std::string source;  // stack file, or "paper defaults"
    std::vector<LayerStack> layers;  // M1 .. M9, bottom up
    Input permittivity;          // relative
    Input resistivity;           // ohm m at 0 C
    Input temperature_coefficient;  // 1/C
    Input metal_conductivity;    // W/(m K)
    Input insulator_conductivity;
    Input current_density;       // A/m^2
    Input substrate_temperature; // C
    Input via_resistivity;       // ohm m

    const LayerStack& layer(const std::string& name) const;  // throws for an unknown layer
};

// Paper defaults (Table 1, Section 2) over the kit's layer widths and spacings
Stack default_stack(const kit::Kit& kit);
// Stack file (TOML) over the kit's layer widths and spacings
Stack read_stack(const std::string& path, const kit::Kit& kit);
// Text of the ASAP7 stack file (t = h = 2 w on every layer), as tools/make_asap7_stack writes it
std::string asap7_stack_text(const kit::Kit& kit);

// Per-unit-length values of one line at its full length, SI units
struct PerUnitLength {
    double resistance = 0;   // ohm/m at the given temperature
    double inductance = 0;   // H/m, equation 14
    double mutual = 0;       // H/m, equation 15
    double ground_capacitance = 0;    // F/m, equation 16
    double coupling_capacitance = 0;  // F/m, equation 17
    double temperature = 0;  // C
};

double self_inductance(double width, double thickness, double length);           // eq 14
double mutual_inductance(double width, double spacing, double length);           // eq 15
double ground_capacitance(double width, double spacing, double thickness, double height, double permittivity);   // eq 16
double coupling_capacitance(double width, double spacing, double thickness, double height, double permittivity); // eq 17
double resistance(double resistivity0, double beta, double temperature, double width, double thickness);         // ohm/m

PerUnitLength per_unit_length(const Stack& stack, const std::string& layer, double length, double temperature);

// Throws naming the layer and (w + t)/(w + s) when L - M is not positive
void check_passive(const PerUnitLength& values, const LayerStack& layer, double length);

// Least n with sqrt(L_seg C_seg) < edge / 10, C_seg = (Cg + 2 Cc) per segment, never below 20
int segment_count(const PerUnitLength& values, double length, double edge);

struct Segment {
    double resistance = 0;   // ohm
    double inductance = 0;   // H
    double mutual = 0;       // H
    double ground_capacitance = 0;    // F
    double coupling_capacitance = 0;  // F
    double temperature = 0;  // C
};

// One line of a coupled pair; both lines carry the same list
struct SegmentList {
    std::string layer;
    double length = 0;   // metres
    std::vector<Segment> segments;
};

// Every segment at one temperature
SegmentList cold_segments(const Stack& stack, const std::string& layer, double length, double edge, double temperature);

}  // namespace imtide::wire
