// dalyx readers and writers
#pragma once

#include "dalyx.hpp"

#include <string>
#include <vector>

namespace dalyx {

// Paths of the kit's files that the program reads.
struct KitFiles {
    std::string root;         // $PDK_ROOT/ihp-sg13g2
    std::string rules_json;   // libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
    std::string layers_drc;   // libs.tech/klayout/tech/drc/rule_decks/layers_def.drc
    std::string tech_lef;     // libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    std::string cells_lef;    // libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
    std::string layer_properties;   // libs.tech/klayout/tech/sg13g2.lyp
};

// Find the kit under $PDK_ROOT; only ihp-sg13g2 is accepted.
KitFiles find_kit(const std::string &kit_name);

// Read every value the program uses; a missing file or key throws Error naming it.
Kit read_kit(const std::string &kit_name, const KitFiles &files);

RowTemplate read_row_template(const std::string &path);

// One .subckt with sg13_lv_nmos and sg13_lv_pmos devices (M or X lines).
Schematic read_schematic(const std::string &path);

Options read_options(const std::string &path);

// Pins are Metal1 shapes whose net is a signal port; rails are VDD and VSS.
struct CellView {
    std::string name;
    Coord width = 0, height = 0;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::vector<std::string> signal_ports;   // pins in the schematic's order, rails excluded
    std::vector<std::string> output_ports;   // signal ports driven by the cell
    std::vector<std::string> findings;       // what the program's own rule check found in the whole cell
};

void write_gds(const std::string &path, const CellView &cell, const Kit &kit);
void write_lef(const std::string &path, const CellView &cell, const Kit &kit);

}  // namespace dalyx
