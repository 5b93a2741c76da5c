// dalyx shared types
#pragma once

#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace dalyx {

// All lengths are integer nanometres; the kit's grid is 5 nm.
using Coord = std::int64_t;

// Convert micrometres from a rule file to nanometres, rounding to 1 nm.
Coord to_nm(double micrometres);

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool operator==(const Rect &other) const {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
};

struct LayerId {
    int layer = 0;
    int datatype = 0;
    bool operator==(const LayerId &other) const {
        return layer == other.layer && datatype == other.datatype;
    }
};

// One drawn rectangle; net is empty for shapes that belong to no net.
struct Shape {
    std::string layer;  // kit layer name such as "metal1_drw"
    Rect rect;
    std::string net;
};

struct Label {
    std::string layer;  // such as "metal1_text"
    Coord x = 0, y = 0;
    std::string text;
};

// The kit's values that the program uses, read at run time.
struct Kit {
    std::string name;                        // ihp-sg13g2
    std::string root;                        // $PDK_ROOT/ihp-sg13g2
    std::map<std::string, double> rules;     // sg13g2_tech_default.json, micrometres
    std::map<std::string, LayerId> layers;   // layers_def.drc, such as metal1_drw -> 8/0
    LayerId outline;                         // prBoundary.boundary of sg13g2.lyp, where the kit's cells draw their outline
    // Technology LEF
    Coord metal1_pitch = 0, metal2_pitch = 0;
    Coord metal1_width = 0, metal2_width = 0;
    Coord via1_size = 0;
    // CoreSite and rails of sg13g2_stdcell.lef
    Coord site_width = 0, row_height = 0;
    Rect vss_rail, vdd_rail;                 // in one site, x0 = 0 and x1 = site_width

    double rule(const std::string &key) const;      // micrometres; throws naming the key
    Coord rule_nm(const std::string &key) const;    // nanometres
    LayerId layer(const std::string &name) const;   // throws naming the layer
};

// Edges of the row measured from sg13g2_fill_1 (scripts/row_template.py).
struct RowTemplate {
    Rect nwell;            // x0 and x1 are the overhang past a cell of width 0 ... site_width
    Rect psd_top;          // pSD over the PMOS row
    Rect psd_bottom;       // pSD over the VSS tap
    Rect tap_bottom;       // Activ under VSS
    Rect tap_top;          // Activ under VDD
    Coord tap_contact_size = 0;
    Coord tap_contact_pitch = 0;  // along x
    Coord tap_contact_offset = 0; // x of the first contact's left edge
    Coord tap_contact_bottom_y = 0, tap_contact_top_y = 0; // lower edge of each row of tap contacts
};

enum class Channel { N, P };

struct Device {
    std::string name;
    Channel type = Channel::N;
    std::string drain, gate, source, bulk;
    Coord w = 0, l = 0;   // total width and length
    int ng = 1;           // gate fingers requested in the netlist
};

struct Schematic {
    std::string name;
    std::vector<std::string> ports;  // in the subcircuit's order
    std::vector<Device> devices;
};

// Per-cell options (cells/NAME.toml).
struct Options {
    int max_sites = 0;                       // upper bound of the width search
    std::int64_t place_rlimit = 0;           // z3 rlimit of each place call
    std::int64_t route_rlimit = 0;           // z3 rlimit of each route call
    std::int64_t compact_rlimit = 0;         // z3 rlimit of each compaction call
    int tighten_steps = 4;                   // decision steps for later objectives
    int unpaired_gates = 1 << 30;            // most gates placed without their partner of the other row, or across a gate of another net
    unsigned seed = 1;
    unsigned relevancy = 2;                  // z3's smt.relevancy for place and compaction; 2 is z3's own default
    int strip_crossings = 0;                 // most trunks that may pass a strip on its row's side, each crossed on Metal2
};

// One transistor finger after folding.
struct Finger {
    int device = 0;       // index into Schematic::devices
    Channel type = Channel::N;
    std::string gate, left, right;   // left and right as drawn with orientation 0
    Coord w = 0, l = 0;
    int group = -1;
};

// Fingers of both rows that place keeps together, at most eight.
struct Group {
    std::vector<int> fingers;
};

// Record of one z3 call for the report.
struct SolverCall {
    std::string stage;     // place or route, with the question asked
    std::string answer;    // sat or unsat
    double seconds = 0;
    std::uint64_t rlimit_count = 0;
};

}  // namespace dalyx
