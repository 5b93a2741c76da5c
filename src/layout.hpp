// dalyx layout stages
#pragma once

#include "dalyx.hpp"
#include "io.hpp"

#include <functional>
#include <set>
#include <string>
#include <vector>

namespace dalyx {

// Vertical plan of the row and the routing grid, derived from the rules.
struct RowPlan {
    Coord site = 0, height = 0;
    Coord n_bottom = 0, n_top = 0;   // NMOS diffusion limits
    Coord p_bottom = 0, p_top = 0;   // PMOS diffusion limits
    Coord pad_y = 0;                 // centre of every gate contact
    int pad_track = 0;               // the Metal1 track that holds the gate contacts
    std::vector<Coord> tracks;       // Metal1 track centres inside the cell
    Coord pitch = 0;                 // column pitch, equal in both rows
    Coord margin = 0;                // side to the first column centre
    Coord access_pitch = 0;          // Metal2 grid of the block
    Coord access_offset = 0;         // first Metal2 track in a cell
    Coord max_finger_n = 0, max_finger_p = 0;
};

RowPlan plan_row(const Kit &kit, const RowTemplate &row);

// fold: split wide devices into equal fingers on the grid.
std::vector<Finger> fold(const Schematic &cell, const RowPlan &plan, const Kit &kit);

// group: channel-connected fingers of one row, at most eight to a group.
std::vector<Group> group(std::vector<Finger> &fingers, const Schematic &cell);

// A column is a gate (odd index) or a diffusion strip (even index).
struct Placement {
    int slots = 0;                   // gate columns per row
    std::vector<int> slot;           // per finger
    std::vector<bool> flipped;       // per finger: source on the left
    std::vector<Coord> x;            // per column, 2 * slots + 1 of them
    Coord width = 0;
    int sites = 0;
};

// Any z3 answer other than sat or unsat throws this, with z3's reason.
struct Undecided : Error {
    using Error::Error;
};

struct SolverLog {
    std::vector<SolverCall> calls;
};

// place: order, orient and set x of every finger; min_slots widens a retry.
Placement place(const std::vector<Finger> &fingers, const std::vector<Group> &groups,
                const Schematic &cell, const RowPlan &plan, const Kit &kit,
                const Options &options, int min_slots, SolverLog &log);

// What a diffusion strip or gate contact gives the router.
struct Terminal {
    std::string net;
    int column = 0;
    std::vector<int> tracks;         // Metal1 tracks that the terminal's metal reaches
    bool gate = false;
    Channel row = Channel::N;
    Coord y0 = 0, y1 = 0;            // contact span on diffusion
    std::vector<Coord> contacts;     // lower edges of the contacts
    Coord activ_y0 = 0, activ_y1 = 0;
};

std::vector<Terminal> terminals(const std::vector<Finger> &fingers, const Placement &placement,
                                const Schematic &cell, const RowPlan &plan, const Kit &kit);

struct Wire {
    std::string net;
    int layer = 1;                   // 1 Metal1, 2 Metal2
    int column0 = 0, track0 = 0, column1 = 0, track1 = 0;
};

struct Via {
    std::string net;
    int column = 0, track = 0;
    bool metal1_along_x = true;      // axis of the end enclosure on each metal
    bool metal2_along_x = true;
};

// A pin's straight Metal1 bar over two Metal2 access points.
struct Pin {
    int track = 0, first = 0, last = 0;   // columns at the ends of the bar
    Coord access = 0;                      // x of the left access point
};

struct Routing {
    std::vector<Wire> wires;
    std::vector<Via> vias;
    std::map<int, bool> pad_along_x;       // gate column -> axis of the contact's end enclosure
    std::map<std::string, Pin> pins;
};

// route: Metal1 and Metal2 on the placed columns; returns false when unsat.
bool route(const std::vector<Terminal> &terms, const Placement &placement, const Schematic &cell,
           const RowPlan &plan, const Kit &kit, const Options &options, SolverLog &log,
           Routing &result);

CellView draw(const std::vector<Finger> &fingers, const Placement &placement,
              const std::vector<Terminal> &terms, const Routing &routing, const Schematic &cell,
              const RowPlan &plan, const RowTemplate &row, const Kit &kit);

// Place and route with at most four widenings after an unsat route.
using RouteStage = std::function<bool(const std::vector<Terminal> &, const Placement &, Routing &)>;
struct LayoutResult {
    Placement placement;
    std::vector<Terminal> terms;
    Routing routing;
    int widenings = 0;
};
LayoutResult place_and_route(const std::vector<Finger> &fingers, const std::vector<Group> &groups,
                             const Schematic &cell, const RowPlan &plan, const Kit &kit,
                             const Options &options, SolverLog &log, const RouteStage &route_stage);

constexpr int max_widenings = 4;

bool is_supply(const std::string &net);
std::string lower(std::string text);

}  // namespace dalyx
