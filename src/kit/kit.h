// ASAP7 kit inputs
#pragma once

#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

namespace imtide::kit {

// Routing layer from the technology LEF, in metres
struct LayerGeometry {
    std::string name;  // M1 .. M9
    double width = 0;
    double spacing = 0;
    double pitch = 0;
};

// Operating point and units from the header of a shipped Liberty file
struct LibertyHeader {
    std::string source;        // file the values were read from
    std::string library;       // library name in the file
    double voltage = 0;        // V, nom_voltage (checked against voltage_map VDD)
    double temperature = 0;    // C, nom_temperature
    double process = 1;        // nom_process
    std::string time_unit;     // as written, e.g. "1ps"
    std::string capacitance_unit;  // e.g. "1ff" from capacitive_load_unit (1,ff)
    std::string voltage_unit;
    std::string current_unit;
    std::string resistance_unit;   // pulling_resistance_unit
    std::string leakage_power_unit;
    double input_threshold_rise = 0;   // per cent
    double input_threshold_fall = 0;
    double output_threshold_rise = 0;
    double output_threshold_fall = 0;
    double slew_lower_rise = 0;
    double slew_lower_fall = 0;
    double slew_upper_rise = 0;
    double slew_upper_fall = 0;
    double slew_derate = 1;
    std::string operating_conditions;  // default_operating_conditions name
};

struct Corner {
    std::string name;        // tt, ss, ff
    std::string model_file;  // absolute path of the ngspice model card
    LibertyHeader header;
};

struct Pin {
    std::string name;
    std::string direction;  // INPUT, OUTPUT, INOUT
    std::string use;        // SIGNAL, POWER, GROUND
};

struct Cell {
    std::string name;      // e.g. INVx1_ASAP7_75t_R
    std::string flavour;   // R, L, SL
    std::string kit_netlist;  // kit .sp file that holds its .subckt
    std::string lef;          // cell LEF that holds its MACRO
    std::vector<std::string> ports;  // .subckt port order
    std::vector<Pin> pins;           // from the LEF, with directions
    double width = 0;    // metres, LEF SIZE
    double height = 0;
};

// Channel-connected block of a cell: the nets that transistor channels join,
// the rails apart, and the nets on the gates of its devices. A net is named by
// its pin, or else by the first of its channel terminals at the top level of
// the cell (lower case, e.g. n_m0_s), which is a node of the cell's subcircuit.
struct Block {
    std::vector<std::string> nets;
    std::vector<std::string> gates;
};

// Value of FLOW_HOME, PDK_ROOT or another kit variable; when it is unset the
// error says what to export
std::string environment(const std::string& variable);

// Reader of the kit files. Paths come from FLOW_HOME and PDK_ROOT.
class Kit {
public:
    // Throws imtide::Error naming the kit when it is not known here.
    static Kit open(const std::string& name);

    const std::string& name() const { return name_; }
    std::string tech_lef() const;
    std::vector<LayerGeometry> layers() const;            // M1 .. M9
    LayerGeometry layer(const std::string& name) const;    // throws for an unknown layer
    std::vector<std::string> corner_names() const;         // tt, ss, ff
    Corner corner(const std::string& name) const;          // throws for an unknown corner
    Cell cell(const std::string& name) const;              // throws naming the cell
    std::string platform_rc_file() const;                  // setRC.tcl of the platform

    // Writes the cell's netlist as ngspice runs it (device names start with N,
    // no W parameter) with every subcircuit it calls, and returns the path.
    std::string convert_netlist(const Cell& cell, const std::string& folder) const;

    // Logic level of every node of the cell's top subcircuit, from a
    // switch-level evaluation of its kit netlist with a level on every input
    // pin. Internal nodes are keyed by their ngspice names relative to an
    // instance (lower case, e.g. n_m0_d), output pins by their pin names.
    // A node that only off devices reach, such as the middle of an off stack,
    // takes the level its leakage settles at, the lowest level beside it
    // through off nmos or the highest through off pmos.
    // A fight, a floating node and a missing or extra input level throw.
    std::map<std::string, bool> node_states(const Cell& cell, const std::map<std::string, bool>& inputs) const;

    // Channel-connected blocks of the cell's kit netlist, sorted by their nets
    std::vector<Block> blocks(const Cell& cell) const;

    // Top-level nodes of every net but the rails, lower case, by the net's
    // name in blocks(); a pin's own port is among its net's nodes
    std::map<std::string, std::vector<std::string>> nets(const Cell& cell) const;

    // Writes a copy of the cell's subcircuit, named CELL__NODE, with the
    // internal node as one more port after the cell's own, and returns its
    // path. The copy calls the subcircuits of the converted netlist, so a deck
    // includes both. A node that is not a top-level node of the cell, or is
    // one of its ports, stops with the node named.
    std::string expose_node(const Cell& cell, const std::string& node, const std::string& folder) const;

    // .nodeset lines (0 or vdd) for the internal nodes of one instance. The
    // second form also sets the nets that the deck connects to the output pins.
    std::vector<std::string> nodeset_lines(const Cell& cell, const std::string& instance,
                                           const std::map<std::string, bool>& inputs, double vdd) const;
    std::vector<std::string> nodeset_lines(const Cell& cell, const std::string& instance,
                                           const std::map<std::string, bool>& inputs, double vdd,
                                           const std::map<std::string, std::string>& output_nets) const;

private:
    struct Cache;  // file indexes shared by copies of one Kit
    Cache& cache() const;

    std::string name_;
    std::string flow_home_;
    std::string pdk_root_;
    std::shared_ptr<Cache> cache_;
};

// Free readers, also used by tests on garbled inputs
std::vector<LayerGeometry> read_tech_lef(const std::string& path);
LibertyHeader read_liberty_header(const std::string& path);  // .lib or .lib.gz

}  // namespace imtide::kit
