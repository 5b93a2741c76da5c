// dalyx layout stages
#pragma once

#include "dalyx.hpp"
#include "io.hpp"

#include <array>
#include <functional>
#include <set>
#include <string>
#include <vector>

namespace dalyx {

// Shapes as the rule checker sees them; ContGate is a contact on poly.
enum class Layer { Activ, Poly, ContDiff, ContGate, Metal1, Via1, Metal2 };

// Vertical plan of the row, the column model and the routing grids, from the rules.
struct RowPlan {
    Coord site = 0, height = 0;
    Coord n_bottom = 0, n_top = 0;   // NMOS diffusion limits
    Coord p_bottom = 0, p_top = 0;   // PMOS diffusion limits
    Coord max_finger_n = 0, max_finger_p = 0;
    std::vector<Coord> tracks;       // Metal1 tracks at M1_a + M1_b between the rails
    std::vector<Coord> pin_tracks;   // Metal1 tracks of the technology LEF between the rails
    std::vector<Coord> metal2_tracks;  // horizontal Metal2 tracks at Mn_a + Mn_b inside the Metal2 band
    Coord metal2_low = 0, metal2_high = 0;   // the band that all of a cell's Metal2 keeps to
    Coord contacted_half = 0;        // gate to contact strip, half the contacted gate pitch
    Coord margin = 0;                // cell side to the nearest column, for the widest cell that place tries
    Coord landing_offset = 0;        // how far a pin landing may sit from its own column
    Coord landing_metal2_half = 0;   // half length of the block router's Metal2 piece at a landing
    Coord escape_length = 0;         // the block router's Metal2 wire from a landing's centre, up or down
    Coord access_pitch = 0;          // Metal2 track pitch of the block, from offset 0
    Coord route_pitch = 0;           // column distance at which no shape of one column reaches another's
    std::map<Layer, Coord> side;     // least distance of each layer from the cell's sides
};

RowPlan plan_row(const Kit &kit, const RowTemplate &row);

// fold: split wide devices into equal fingers on the grid.
std::vector<Finger> fold(const Schematic &cell, const RowPlan &plan, const Kit &kit);

// group: pairs, latches and chains of both rows, at most eight fingers to a group.
std::vector<Group> group(std::vector<Finger> &fingers, const Schematic &cell);

// Columns alternate: diffusion columns are even (2 s), gate columns odd (2 s + 1).
struct Placement {
    int slots = 0;                   // gate columns
    std::vector<int> slot;           // per finger
    std::vector<bool> flipped;       // per finger: drawn right side on the left
    std::vector<Coord> x;            // per column, 2 * slots + 1 of them: at the route pitch, then as compacted
    // Per column: tracks that nets, landings and crossing pads take, tracks that the strips leave free,
    // tracks where a gate column's gates can be contacted (-1 at a diffusion column), which bound the gate's own
    // net and its landing, and the bound that place kept for all nets (free, or lower after an unsat route)
    std::vector<int> taken, free, contactable, bound;
    std::map<std::string, int> landing_column;   // pin net -> column where place counted its landing
    bool strips_outermost = false;   // every strip's net is outermost at its column, but for strip_crossings
    std::vector<int> crossed;        // diffusion columns where a trunk crosses a strip on Metal2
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

// Bounds that earlier unsat routes left for the next placement.
struct PlaceBounds {
    std::map<int, int> capacity;     // diffusion column -> at most this many tracks taken by nets and landings
    int start_slots = 0;             // the column count that the last placement reached, where a retry starts
};

// place: order, orient and pair the fingers, and set the columns at the route pitch.
Placement place(const std::vector<Finger> &fingers, const std::vector<Group> &groups,
                const Schematic &cell, const RowPlan &plan, const Kit &kit,
                const Options &options, const PlaceBounds &bounds, SolverLog &log);

struct Piece {
    Layer layer = Layer::Metal1;
    Rect rect;
    int net = -1;          // -1 for shapes of no net
    bool drawn = true;     // false for the block router's landing, which is only checked
    int landing = -1;      // the pin net whose landing x this piece hangs on, instead of a column
    bool stretches = false;   // rails and taps, which run across the whole cell
    bool grows = false;    // a short trunk whose ends compaction sets, for the least area
};

// Net names of one cell; supplies are marked.
struct Nets {
    std::vector<std::string> names;
    std::vector<bool> supply;
    int id(const std::string &name) const;     // throws for an unknown net
    int add(const std::string &name);
};

// A contacted diffusion strip or a gate that route must join to its net.
struct Terminal {
    int net = 0;
    int column = 0;
    bool gate = false;
    Channel row = Channel::N;        // for a gate on both rows, N
    bool both_rows = false;
    Rect metal;                      // strip Metal1, or the gate's poly line
};

// Shapes that placement fixes, and the terminals on them.
struct Fixed {
    Nets nets;
    std::vector<Piece> pieces;
    std::vector<Terminal> terminals;
    std::vector<std::string> column_text;   // per gate column: "N finger / P finger"
};

// Contacts and Metal1 of one contacted strip, before a supply's bar to its rail.
struct StripShape {
    Coord start = 0;        // bottom of the lowest contact
    int contacts = 0;
    Coord y0 = 0, y1 = 0;   // Metal1 over the contacts
    bool lone = false;      // one contact, covered with its end caps across the column
};

StripShape strip_shape(Channel row, Coord w, const RowPlan &plan, const Kit &kit);

Fixed fixed_shapes(const std::vector<Finger> &fingers, const Placement &placement, const Schematic &cell,
                   const RowPlan &plan, const RowTemplate &row, const Kit &kit);

// One routing choice: a trunk of a net, a branch of a terminal, or a pin's landing.
struct Element {
    enum Kind { Trunk, Branch, Jog, Landing } kind = Trunk;
    int net = 0;
    int terminal = -1;               // for branches and jogs
    int target = -1;                 // for jogs: the terminal reached
    struct Run {
        int track;                   // Metal1 tracks first, then Metal2 tracks
        Coord x0, x1;
    };
    std::vector<Run> runs;           // for trunks: the runs that branches may join
    int track = -1;                  // for branches: the track of the trunk it joins
    Coord attach = 0;                // for branches: where it meets the trunk
    int vias = 0;                    // drawn Via1 count
    Coord metal1 = 0;                // Metal1 length
    bool metal2 = false;             // for trunks: a horizontal Metal2 trunk
    int column = -1;                 // for landings: the column whose Metal1 holds it
    std::vector<int> hosts;          // for landings: elements whose Metal1 holds it; empty where a fixed shape does
    std::string text;                // for the report
    std::vector<Piece> pieces;
    std::vector<Piece> window;       // for landings: the pad and the router's pieces at both ends of the window, checked only
    std::array<std::vector<Piece>, 4> escapes;   // for landings: the router's Metal2 escape up, down, left and right,
                                                 // at the landing and both window ends; empty where a fixed shape
                                                 // closes it
};

struct Routing {
    std::vector<Element> chosen;
    std::vector<int> chosen_index;   // each chosen element's index in route's list, which a placement repeats
    int elements = 0;
    std::int64_t conflicts = 0;
    std::vector<int> full_columns;   // diffusion columns named by an unsat core
};

// route: pick one trunk a net and one branch a terminal; false when unsat. No chosen set may hold all of the
// elements of one forbidden list.
bool route(const Fixed &fixed, const Placement &placement, const Schematic &cell, const RowPlan &plan,
           const Kit &kit, const Options &options, SolverLog &log, Routing &result,
           const std::vector<std::vector<int>> &forbidden = {});

// A pin's landing, which compaction sets on the Metal2 grid within the window of its column.
struct LandingSpot {
    int net = 0;
    int column = 0;
};

// A gap between two neighbouring columns that compaction left wider than the contacted half pitch.
struct WideGap {
    int column = 0;                  // the right column of the pair
    Coord gap = 0;
    std::string held_by;             // the two shapes whose rule holds it
    int a = -1, b = -1;              // those shapes, as indices of the pieces given, or -1 for a side
    std::vector<int> elements;       // the route elements among them, as indices of route's list
};

struct Compaction {
    std::vector<Coord> x;            // per column
    std::map<int, Coord> landing;    // pin net -> x of its landing
    std::vector<Piece> pieces;       // the shapes given, moved
    int sites = 0;
    Coord width = 0;
    int route_sites = 0;             // the width at the route pitch
    int rounds = 0;                  // solve rounds, with the least areas and spaces that each added
    std::vector<WideGap> wide_gaps;
    std::vector<std::string> left_over;   // least areas that no column gap can make up
};

// compact: set the x of every column and landing, keeping every shape's offsets from the columns it hangs on.
// Rails and taps (pieces that stretch) are left out and drawn again at the new width.
Compaction compact(const std::vector<Coord> &route_x, const std::vector<Piece> &pieces,
                   const std::vector<std::string> &owners, const std::vector<LandingSpot> &landings,
                   const RowPlan &plan, const Kit &kit, const Options &options, SolverLog &log);

CellView draw(const Fixed &fixed, const Placement &placement, const Routing &routing, const Schematic &cell,
              const RowPlan &plan, const RowTemplate &row, const Kit &kit);

// Place and route with at most four retries after an unsat route.
using RouteStage = std::function<bool(const Fixed &, const Placement &, Routing &)>;
struct LayoutResult {
    Placement placement;
    Fixed fixed;
    Routing routing;
    int retries = 0;
    Compaction compaction;
};
LayoutResult place_and_route(const std::vector<Finger> &fingers, const std::vector<Group> &groups,
                             const Schematic &cell, const RowPlan &plan, const RowTemplate &row, const Kit &kit,
                             const Options &options, SolverLog &log, const RouteStage &route_stage);

constexpr int max_retries = 4;

// Compact a routed cell, then route and compact it again a fixed number of times (tighten_steps), each without the
// route elements that held a wide gap, and keep the narrowest clean one.
void compact_rounds(LayoutResult &layout, const std::vector<Finger> &fingers, const Schematic &cell,
                    const RowPlan &plan, const RowTemplate &row, const Kit &kit, const Options &options, SolverLog &log);

// Compact a routed cell in place: columns, landings and every shape move, and the rails and taps are drawn again.
void compact_layout(LayoutResult &layout, const std::vector<Finger> &fingers, const Schematic &cell,
                    const RowPlan &plan, const RowTemplate &row, const Kit &kit, const Options &options, SolverLog &log);

bool is_supply(const std::string &net);
std::string lower(std::string text);

}  // namespace dalyx
