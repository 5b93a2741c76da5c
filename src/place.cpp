// Place stage
#include "layout.hpp"
#include "solver.hpp"

#include <algorithm>
#include <iostream>

namespace dalyx {

namespace {

struct Local {
    int span = 0;
    std::vector<int> slot;     // per member
    std::vector<bool> flipped; // per member
};

struct NetIds {
    std::map<std::string, int> ids;
    int operator()(const std::string &net) {
        auto found = ids.find(net);
        if (found != ids.end()) return found->second;
        int id = static_cast<int>(ids.size());
        ids[net] = id;
        return id;
    }
};

// Left and right diffusion nets of a finger under its orientation.
z3::expr side_net(z3::context &c, const Finger &finger, NetIds &ids, const z3::expr &flipped, bool right) {
    int drain_side = ids(right ? finger.right : finger.left);
    int other_side = ids(right ? finger.left : finger.right);
    return z3::ite(flipped, c.int_val(other_side), c.int_val(drain_side));
}

// Order and orient the fingers of one group in the fewest slots.
Local place_group(const Group &g, const std::vector<Finger> &fingers, NetIds &ids,
                  const Options &options, SolverLog &log, int index) {
    z3::context c;
    z3::solver solver = make_solver(c, options.place_rlimit, options.seed);
    int count = static_cast<int>(g.fingers.size());
    std::vector<z3::expr> slot, flipped;
    for (int i = 0; i < count; ++i) {
        slot.push_back(c.int_const(("s" + std::to_string(i)).c_str()));
        flipped.push_back(c.bool_const(("o" + std::to_string(i)).c_str()));
        solver.add(slot[i] >= 0);
    }

    // Keep fingers apart; abutting ones share a net
    for (int i = 0; i < count; ++i)
        for (int j = 0; j < count; ++j) {
            if (i == j) continue;
            const Finger &a = fingers[g.fingers[i]];
            const Finger &b = fingers[g.fingers[j]];
            if (i < j) solver.add(slot[i] != slot[j]);
            solver.add(z3::implies(slot[j] == slot[i] + 1,
                                   side_net(c, a, ids, flipped[i], true) ==
                                       side_net(c, b, ids, flipped[j], false)));
        }

    // Come down from the loose bound until unsat
    Local best;
    for (int span = 2 * count - 1; span >= count; --span) {
        solver.push();
        for (int i = 0; i < count; ++i) solver.add(slot[i] <= span - 1);
        bool sat = decide(solver, "place group " + std::to_string(index) + " in " +
                                      std::to_string(span) + " slots", log);
        if (sat) {
            z3::model model = solver.get_model();
            best.span = span;
            best.slot.clear();
            best.flipped.clear();
            for (int i = 0; i < count; ++i) {
                best.slot.push_back(model.eval(slot[i], true).get_numeral_int());
                best.flipped.push_back(model.eval(flipped[i], true).is_true());
            }
        }
        solver.pop();
        if (!sat) break;
    }
    if (best.span == 0) throw Error("group " + std::to_string(index) + " has no placement");

    // Shift to start at slot zero
    int lowest = *std::min_element(best.slot.begin(), best.slot.end());
    for (int &s : best.slot) s -= lowest;
    best.span = *std::max_element(best.slot.begin(), best.slot.end()) + 1;
    return best;
}

// Positions of a finger's gate and diffusion columns.
struct Columns {
    z3::expr gate, left, right;
};

}  // namespace

Placement place(const std::vector<Finger> &fingers, const std::vector<Group> &groups,
                const Schematic &cell, const RowPlan &plan, const Kit &kit,
                const Options &options, int min_slots, SolverLog &log) {
    NetIds ids;
    std::vector<Local> locals;
    for (size_t g = 0; g < groups.size(); ++g)
        locals.push_back(place_group(groups[g], fingers, ids, options, log, static_cast<int>(g)));

    z3::context c;
    z3::solver solver = make_solver(c, options.place_rlimit, options.seed);
    int count = static_cast<int>(fingers.size());

    // Offset and mirror of every group
    std::vector<z3::expr> offset, mirror;
    for (size_t g = 0; g < groups.size(); ++g) {
        offset.push_back(c.int_const(("offset" + std::to_string(g)).c_str()));
        mirror.push_back(c.bool_const(("mirror" + std::to_string(g)).c_str()));
        solver.add(offset[g] >= 0);
    }
    std::vector<z3::expr> slot, flipped;
    for (int f = 0; f < count; ++f) {
        slot.push_back(c.int_val(0));
        flipped.push_back(c.bool_val(false));
    }
    for (size_t g = 0; g < groups.size(); ++g)
        for (size_t m = 0; m < groups[g].fingers.size(); ++m) {
            int f = groups[g].fingers[m];
            int local = locals[g].slot[m];
            slot[f] = z3::ite(mirror[g], offset[g] + (locals[g].span - 1 - local), offset[g] + local);
            flipped[f] = locals[g].flipped[m] ? !mirror[g] : mirror[g];
        }

    // Keep groups of one row apart; abutting groups share their boundary net
    auto boundary = [&](size_t g, bool right) {
        int first = -1, last = -1;
        for (size_t m = 0; m < groups[g].fingers.size(); ++m) {
            if (locals[g].slot[m] == 0) first = static_cast<int>(m);
            if (locals[g].slot[m] == locals[g].span - 1) last = static_cast<int>(m);
        }
        const Finger &head = fingers[groups[g].fingers[first]];
        const Finger &tail = fingers[groups[g].fingers[last]];
        int head_left = ids(locals[g].flipped[first] ? head.right : head.left);
        int tail_right = ids(locals[g].flipped[last] ? tail.left : tail.right);
        // A mirrored group shows its tail on the left
        return right ? z3::ite(mirror[g], c.int_val(head_left), c.int_val(tail_right))
                     : z3::ite(mirror[g], c.int_val(tail_right), c.int_val(head_left));
    };
    for (size_t g = 0; g < groups.size(); ++g)
        for (size_t h = g + 1; h < groups.size(); ++h) {
            if (groups[g].type != groups[h].type) continue;
            int span_g = locals[g].span, span_h = locals[h].span;
            solver.add(offset[h] >= offset[g] + span_g + 1 || offset[g] >= offset[h] + span_h + 1 ||
                       (offset[h] == offset[g] + span_g && boundary(g, true) == boundary(h, false)) ||
                       (offset[g] == offset[h] + span_h && boundary(h, true) == boundary(g, false)));
        }

    // Share a gate column only between equal gate nets
    for (int a = 0; a < count; ++a)
        for (int b = 0; b < count; ++b)
            if (fingers[a].type == Channel::N && fingers[b].type == Channel::P &&
                fingers[a].gate != fingers[b].gate)
                solver.add(slot[a] != slot[b]);

    // Bound the slots by the widest cell allowed
    int most = static_cast<int>((options.max_sites * plan.site - 2 * plan.margin) / (2 * plan.pitch));
    int least = 0;
    for (Channel row : {Channel::N, Channel::P}) {
        int sum = 0;
        for (size_t g = 0; g < groups.size(); ++g)
            if (groups[g].type == row) sum += locals[g].span;
        least = std::max(least, sum);
    }
    // Keep one empty slot per pin, and at least two, at the right end for the pin bars
    int pin_slots = 0;
    for (const std::string &port : cell.ports)
        if (!is_supply(port)) ++pin_slots;
    if (pin_slots > 0) pin_slots = std::max(pin_slots, 2);
    least += pin_slots;
    if (min_slots > 0) least = std::max(least, min_slots);
    if (least > most)
        throw Error(cell.name + ": needs " + std::to_string(least) + " slots but max_sites " +
                    std::to_string(options.max_sites) + " allows " + std::to_string(most));

    // Bring every port within a few slots of the pin bars
    const int port_reach = 4;
    auto bound = [&](int slots) {
        for (int f = 0; f < count; ++f) solver.add(slot[f] <= slots - 1 - pin_slots);
        for (const std::string &port : cell.ports) {
            if (is_supply(port)) continue;
            z3::expr near = c.bool_val(false);
            for (int f = 0; f < count; ++f)
                if (fingers[f].gate == port || fingers[f].left == port || fingers[f].right == port)
                    near = near || slot[f] >= slots - pin_slots - port_reach;
            solver.add(near);
        }
    };

    // Come down from the upper bound until unsat
    int slots = 0;
    std::unique_ptr<z3::model> kept;
    int start = min_slots > 0 ? min_slots : most;
    for (int s = start; s >= least; --s) {
        solver.push();
        bound(s);
        bool sat = decide(solver, "place " + cell.name + " in " + std::to_string(s) + " slots", log);
        if (sat) {
            slots = s;
            kept = std::make_unique<z3::model>(solver.get_model());
        }
        solver.pop();
        if (!sat || min_slots > 0) break;
    }
    if (slots == 0)
        throw Error(cell.name + ": no placement within " + std::to_string(start) + " slots");
    bound(slots);

    Placement result;
    result.slots = slots;
    for (int f = 0; f < count; ++f) {
        result.slot.push_back(kept->eval(slot[f], true).get_numeral_int());
        result.flipped.push_back(kept->eval(flipped[f], true).is_true());
    }

    // Set every x coordinate and bring the width down in sites
    z3::context xc;
    z3::solver xs = make_solver(xc, options.place_rlimit, options.seed);
    int columns = 2 * slots + 1;
    std::vector<z3::expr> x;
    // Keep every column on the manufacturing grid
    int step = static_cast<int>(kit.rule_nm("grid"));
    for (int k = 0; k < columns; ++k) {
        z3::expr units = xc.int_const(("u" + std::to_string(k)).c_str());
        x.push_back(units * step);
    }
    xs.add(x[0] >= xc.int_val(static_cast<int>(plan.margin)));
    for (int k = 0; k + 1 < columns; ++k) xs.add(x[k + 1] - x[k] >= xc.int_val(static_cast<int>(plan.pitch)));

    // Keep poly of different nets apart
    std::vector<std::string> gate_net(columns);
    std::vector<Coord> gate_half(columns, 0);
    for (int f = 0; f < count; ++f) {
        int k = 2 * result.slot[f] + 1;
        gate_net[k] = fingers[f].gate;
        gate_half[k] = std::max(gate_half[k], fingers[f].l / 2);
    }
    Coord pad_half = kit.rule_nm("Cnt_a") / 2 + kit.rule_nm("Cnt_d");
    for (int a = 1; a < columns; a += 2) {
        if (gate_net[a].empty()) continue;
        for (int b = a + 2; b < columns; b += 2) {
            if (gate_net[b].empty()) continue;
            if (gate_net[a] == gate_net[b]) break;
            Coord reach = std::max(gate_half[a], pad_half) + std::max(gate_half[b], pad_half);
            xs.add(x[b] - x[a] >= xc.int_val(static_cast<int>(reach + kit.rule_nm("Gat_b"))));
            xs.add(x[b] - x[a] > xc.int_val(static_cast<int>(reach)));
            break;
        }
    }

    int widest = options.max_sites;
    int sites = 0;
    std::unique_ptr<z3::model> xmodel;
    for (int s = widest; s >= 1; --s) {
        xs.push();
        xs.add(x[columns - 1] + xc.int_val(static_cast<int>(plan.margin)) <=
               xc.int_val(static_cast<int>(s * plan.site)));
        bool sat = decide(xs, "x of " + cell.name + " in " + std::to_string(s) + " sites", log);
        if (sat) {
            sites = s;
            xmodel = std::make_unique<z3::model>(xs.get_model());
        }
        xs.pop();
        if (!sat) break;
    }
    if (sites == 0) throw Error(cell.name + ": columns do not fit in " + std::to_string(widest) + " sites");

    // Spread the spare width evenly on both sides
    std::vector<Coord> packed;
    for (int k = 0; k < columns; ++k) packed.push_back(xmodel->eval(x[k], true).get_numeral_int64());
    Coord spare = sites * plan.site - (packed.back() + plan.margin);
    Coord grid = kit.rule_nm("grid");
    Coord shift = (spare / 2) / grid * grid - (packed.front() - plan.margin);
    for (Coord &value : packed) value += shift;
    result.x = packed;
    result.sites = sites;
    result.width = sites * plan.site;

    std::cout << "place: " << cell.name << " in " << slots << " slots, " << sites << " sites ("
              << result.width / 1000.0 << " um)\n";
    return result;
}

LayoutResult place_and_route(const std::vector<Finger> &fingers, const std::vector<Group> &groups,
                             const Schematic &cell, const RowPlan &plan, const Kit &kit,
                             const Options &options, SolverLog &log, const RouteStage &route_stage) {
    LayoutResult result;
    int min_slots = 0;
    for (int attempt = 0; attempt <= max_widenings; ++attempt) {
        result.placement = place(fingers, groups, cell, plan, kit, options, min_slots, log);
        result.terms = terminals(fingers, result.placement, cell, plan, kit);
        result.routing = Routing();
        if (route_stage(result.terms, result.placement, result.routing)) {
            result.widenings = attempt;
            return result;
        }
        if (attempt == max_widenings) break;
        min_slots = result.placement.slots + 1;
        std::cout << "route: unsat at " << result.placement.slots << " slots, placing again at "
                  << min_slots << "\n";
    }
    throw Error(cell.name + ": route is unsat after " + std::to_string(max_widenings) +
                " widenings");
}

}  // namespace dalyx
