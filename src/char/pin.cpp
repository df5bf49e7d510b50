// Input pin capacitance deck
#include <map>
#include <string>

#include <fmt/format.h>

#include "char/characterise.h"

namespace imtide::characterization {

using deck::cell_nodeset;
using deck::corner_fields;
using deck::instance_line;
using deck::number;
using deck::printed;

spice::Deck pin_cap_deck(const deck::Setting& setting, const kit::Corner& corner, const deck::CellUse& use, double input_slew) {
    const double vdd = corner.header.voltage;
    const double ramp = input_slew / 0.8;
    const double rise_start = 10e-12, rise_end = rise_start + ramp;
    const double fall_start = rise_end + 100e-12, fall_end = fall_start + ramp, stop = fall_end + 100e-12;
    const double max_step = input_slew / 20;

    std::map<std::string, std::string> fields = corner_fields(corner, {use.netlist});
    fields["title"] = fmt::format("{} pin {} {}", use.cell.name, use.input, corner.name);
    fields["rise_start"] = number(rise_start);
    fields["rise_end"] = number(rise_end);
    fields["fall_start"] = number(fall_start);
    fields["fall_end"] = number(fall_end);
    fields["cell"] = instance_line(use, "xcell", {{use.input, "in"}, {use.output, "out"}});
    fields["nodeset"] = join(cell_nodeset(setting, use, "xcell", false, vdd));

    spice::Deck deck;
    deck.name = fmt::format("pin_cap_{}_{}_{}", use.cell.name, use.input, corner.name);
    deck.netlist = spice::render(setting.templates + "/pin_cap.sp", fields);

    spice::Point point;
    point.tag = "pin";
    point.analysis = fmt::format("tran {} {} 0 {}", number(max_step), number(stop), number(max_step));
    point.stop_time = printed(stop);
    point.measures = {fmt::format("meas tran qrise integ i(vpin) from={} to={}", number(rise_start), number(fall_start)),
                      fmt::format("meas tran qfall integ i(vpin) from={} to={}", number(fall_start), number(stop))};
    point.expected = {"qrise", "qfall"};
    deck.points.push_back(point);
    return deck;
}

}  // namespace imtide::characterization
