// Place stage
#include "layout.hpp"
#include "solver.hpp"

#include <algorithm>
#include <iostream>
#include <memory>
#include <sstream>

namespace dalyx {

namespace {

struct Local {
    int span = 0;
    std::vector<int> slot;     // per member
    std::vector<bool> flipped; // per member
};

// Order and orient the fingers of one group in the fewest slots.
Local place_group(const Group &g, const std::vector<Finger> &fingers, const Options &options, SolverLog &log,
                  int index) {
    z3::context c;
    z3::solver solver = make_solver(c, options.place_rlimit, options.seed);
    std::map<std::string, int> ids;
    auto id = [&](const std::string &net) { return ids.emplace(net, static_cast<int>(ids.size())).first->second; };
    int count = static_cast<int>(g.fingers.size());
    std::vector<z3::expr> slot, flipped;
    for (int i = 0; i < count; ++i) {
        slot.push_back(c.int_const(("s" + std::to_string(i)).c_str()));
        flipped.push_back(c.bool_const(("o" + std::to_string(i)).c_str()));
        solver.add(slot[i] >= 0);
    }
    auto side = [&](int i, bool right) {
        const Finger &f = fingers[g.fingers[i]];
        int plain = id(right ? f.right : f.left), turned = id(right ? f.left : f.right);
        return z3::ite(flipped[i], c.int_val(turned), c.int_val(plain));
    };

    // Keep fingers apart; abutting ones share a net
    for (int i = 0; i < count; ++i)
        for (int j = 0; j < count; ++j) {
            if (i == j) continue;
            if (i < j) solver.add(slot[i] != slot[j]);
            solver.add(z3::implies(slot[j] == slot[i] + 1, side(i, true) == side(j, false)));
        }

    // Come down from the loose bound until unsat
    Local best;
    for (int span = 2 * count - 1; span >= count; --span) {
        solver.push();
        for (int i = 0; i < count; ++i) solver.add(slot[i] <= span - 1);
        bool sat = decide(solver, "place group " + std::to_string(index) + " in " + std::to_string(span) + " slots", log);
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
    int lowest = *std::min_element(best.slot.begin(), best.slot.end());
    for (int &s : best.slot) s -= lowest;
    best.span = *std::max_element(best.slot.begin(), best.slot.end()) + 1;
    return best;
}

// Metal1 span of a contacted strip; supplies run to their rail.
std::pair<Coord, Coord> strip_span(Channel row, Coord w, bool supply, const RowPlan &plan, const Kit &kit) {
    Coord contact = kit.rule_nm("Cnt_a"), space = kit.rule_nm("Cnt_b"), enclosure = kit.rule_nm("Cnt_c");
    Coord grid = kit.rule_nm("grid");
    Coord activ0 = row == Channel::N ? plan.n_bottom : plan.p_top - w;
    int count = static_cast<int>((w - 2 * enclosure - contact) / (contact + space)) + 1;
    Coord total = count * contact + (count - 1) * space;
    Coord start = activ0 + (w - total) / 2 / grid * grid;
    Coord y0 = start - kit.rule_nm("M1_c1"), y1 = start + total + kit.rule_nm("M1_c1");
    if (supply) {
        if (row == Channel::N) y0 = kit.vss_rail.y1;
        else y1 = kit.vdd_rail.y0;
    }
    return {y0, y1};
}

// Tracks that a strip's Metal1 takes; its own net can seldom run a trunk there, since other strips block them.
int strip_cover(Channel row, Coord w, bool supply, const RowPlan &plan, const Kit &kit) {
    auto [y0, y1] = strip_span(row, w, supply, plan, kit);
    Coord half = kit.rule_nm("M1_a") / 2, space = kit.rule_nm("M1_b");
    int count = 0;
    for (Coord y : plan.tracks)
        if (y - half < y1 + space && y + half > y0 - space) ++count;
    return count;
}

}  // namespace

Placement place(const std::vector<Finger> &fingers, const std::vector<Group> &groups, const Schematic &cell,
                const RowPlan &plan, const Kit &kit, const Options &options, const PlaceBounds &bounds,
                SolverLog &log) {
    int count = static_cast<int>(fingers.size());
    std::vector<Local> locals;
    for (size_t g = 0; g < groups.size(); ++g)
        locals.push_back(place_group(groups[g], fingers, options, log, static_cast<int>(g)));

    // Number the nets and find those that need no contact
    Nets nets;
    for (const std::string &port : cell.ports) nets.add(port);
    for (const Finger &f : fingers) {
        nets.add(f.gate);
        nets.add(f.left);
        nets.add(f.right);
    }
    std::set<std::string> ports(cell.ports.begin(), cell.ports.end());
    std::map<std::string, int> diffusion_uses;
    std::set<std::string> gate_nets;
    for (const Finger &f : fingers) {
        gate_nets.insert(f.gate);
        if (f.left != f.right) {
            ++diffusion_uses[f.left];
            ++diffusion_uses[f.right];
        }
    }
    auto internal = [&](const std::string &net) {
        return !is_supply(net) && !ports.count(net) && !gate_nets.count(net) && diffusion_uses[net] == 2;
    };

    z3::context c;
    z3::solver solver = make_solver(c, options.place_rlimit, options.seed);

    // Offset and mirror of every group
    std::vector<z3::expr> offset, mirror;
    for (size_t g = 0; g < groups.size(); ++g) {
        offset.push_back(c.int_const(("offset" + std::to_string(g)).c_str()));
        mirror.push_back(c.bool_const(("mirror" + std::to_string(g)).c_str()));
        solver.add(offset[g] >= 0);
    }
    std::vector<z3::expr> slot(count, c.int_val(0)), flipped(count, c.bool_val(false));
    for (size_t g = 0; g < groups.size(); ++g)
        for (size_t m = 0; m < groups[g].fingers.size(); ++m) {
            int f = groups[g].fingers[m];
            int local = locals[g].slot[m];
            slot[f] = z3::ite(mirror[g], offset[g] + (locals[g].span - 1 - local), offset[g] + local);
            flipped[f] = locals[g].flipped[m] ? !mirror[g] : mirror[g];
        }

    // Net on each side of a finger as placed
    auto side_net = [&](int f, bool right) {
        int plain = nets.id(right ? fingers[f].right : fingers[f].left);
        int turned = nets.id(right ? fingers[f].left : fingers[f].right);
        return z3::ite(flipped[f], c.int_val(turned), c.int_val(plain));
    };

    // Keep groups of one row apart; abutting groups share their boundary net
    auto boundary = [&](size_t g, bool right) {
        int first = -1, last = -1;
        for (size_t m = 0; m < groups[g].fingers.size(); ++m) {
            if (locals[g].slot[m] == 0) first = static_cast<int>(m);
            if (locals[g].slot[m] == locals[g].span - 1) last = static_cast<int>(m);
        }
        const Finger &head = fingers[groups[g].fingers[first]];
        const Finger &tail = fingers[groups[g].fingers[last]];
        int head_left = nets.id(locals[g].flipped[first] ? head.right : head.left);
        int tail_right = nets.id(locals[g].flipped[last] ? tail.left : tail.right);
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

    // Bound the slots by the widest cell allowed
    int most = static_cast<int>((options.max_sites * plan.site - 2 * plan.margin) / (2 * plan.contacted_half));
    int least = std::max(1, bounds.min_slots);
    for (Channel row : {Channel::N, Channel::P}) {
        int sum = 0;
        for (size_t g = 0; g < groups.size(); ++g)
            if (groups[g].type == row) sum += locals[g].span;
        least = std::max(least, sum);
    }
    if (least > most)
        throw Error(cell.name + ": needs " + std::to_string(least) + " slots but max_sites " +
                    std::to_string(options.max_sites) + " allows " + std::to_string(most));

    // Name the strip nets of every diffusion column in both rows
    std::vector<z3::expr> n_net, p_net, n_cover, p_cover;
    for (int d = 0; d <= most; ++d) {
        n_net.push_back(c.int_const(("nnet" + std::to_string(d)).c_str()));
        p_net.push_back(c.int_const(("pnet" + std::to_string(d)).c_str()));
        n_cover.push_back(c.int_const(("ncover" + std::to_string(d)).c_str()));
        p_cover.push_back(c.int_const(("pcover" + std::to_string(d)).c_str()));
        solver.add(n_cover[d] >= 0 && p_cover[d] >= 0);
    }
    for (int f = 0; f < count; ++f)
        for (int right = 0; right < 2; ++right) {
            const std::string &plain = right ? fingers[f].right : fingers[f].left;
            const std::string &turned = right ? fingers[f].left : fingers[f].right;
            auto cover_of = [&](const std::string &net) {
                return internal(net) ? 0 : strip_cover(fingers[f].type, fingers[f].w, is_supply(net), plan, kit);
            };
            z3::expr cover = z3::ite(flipped[f], c.int_val(cover_of(turned)), c.int_val(cover_of(plain)));
            bool n_row = fingers[f].type == Channel::N;
            for (int d = 0; d <= most; ++d) {
                z3::expr here = slot[f] + right == d;
                solver.add(z3::implies(here, (n_row ? n_net[d] : p_net[d]) == side_net(f, right != 0)));
                solver.add(z3::implies(here, (n_row ? n_cover[d] : p_cover[d]) >= cover));
            }
        }

    // Rank trunks so that no column asks two of them to cross
    z3::sort int_sort = c.int_sort();
    z3::func_decl rank = c.function("rank", int_sort, int_sort);
    auto signal = [&](const z3::expr &net) {
        z3::expr any = c.bool_val(false);
        for (size_t n = 0; n < nets.names.size(); ++n)
            if (!nets.supply[n]) any = any || net == c.int_val(static_cast<int>(n));
        return any;
    };
    z3::expr_vector rank_guards(c);
    for (int d = 0; d <= most; ++d) {
        z3::expr guard = c.bool_const(("ranks_at_" + std::to_string(d)).c_str());
        rank_guards.push_back(guard);
        solver.add(z3::implies(guard && signal(n_net[d]) && signal(p_net[d]) && n_net[d] != p_net[d],
                               rank(p_net[d]) > rank(n_net[d])));
    }

    // Find each net's leftmost and rightmost column
    std::vector<z3::expr> leftmost, rightmost;
    for (size_t n = 0; n < nets.names.size(); ++n) {
        leftmost.push_back(c.int_const(("left_" + nets.names[n]).c_str()));
        rightmost.push_back(c.int_const(("right_" + nets.names[n]).c_str()));
    }
    std::vector<bool> routed(nets.names.size(), false);
    for (int f = 0; f < count; ++f) {
        int g = nets.id(fingers[f].gate);
        z3::expr column = 2 * slot[f] + 1;
        solver.add(leftmost[g] <= column && rightmost[g] >= column);
        routed[g] = true;
        for (int right = 0; right < 2; ++right) {
            z3::expr net = side_net(f, right != 0);
            z3::expr strip = 2 * slot[f] + 2 * right;
            for (const std::string *name : {&fingers[f].left, &fingers[f].right}) {
                int n = nets.id(*name);
                if (nets.supply[n] || internal(*name)) continue;
                routed[n] = true;
                solver.add(z3::implies(net == n, leftmost[n] <= strip && rightmost[n] >= strip));
            }
        }
    }

    // Bound the nets at every diffusion column by its free tracks
    int tracks = static_cast<int>(plan.tracks.size());
    std::vector<z3::expr> demand;
    for (int d = 0; d <= most; ++d) {
        z3::expr_vector present(c);
        for (size_t n = 0; n < nets.names.size(); ++n)
            if (routed[n] && !nets.supply[n])
                present.push_back(leftmost[n] <= 2 * d && rightmost[n] >= 2 * d);
        z3::expr count_here = c.int_val(0);
        for (unsigned i = 0; i < present.size(); ++i) count_here = count_here + z3::ite(present[i], c.int_val(1), c.int_val(0));
        demand.push_back(count_here);
        int cap = tracks;
        auto lowered = bounds.capacity.find(d);
        if (lowered != bounds.capacity.end()) cap = std::min(cap, lowered->second);
        solver.add(count_here + n_cover[d] + p_cover[d] <= cap);

        // A net on both strips of a column walls it off from all others
        solver.add(z3::implies(n_net[d] == p_net[d] && signal(n_net[d]), count_here <= 1));
    }

    // Pair NMOS and PMOS gates of one net in a column, and cross few gates of two nets; count both rows
    z3::expr unpaired = c.int_val(0);
    for (int f = 0; f < count; ++f) {
        if (fingers[f].type != Channel::N) continue;
        bool partner = false;
        z3::expr paired = c.bool_val(false);
        for (int g = 0; g < count; ++g) {
            if (fingers[g].type != Channel::P) continue;
            if (fingers[f].gate == fingers[g].gate) {
                partner = true;
                paired = paired || slot[f] == slot[g];
            } else {
                unpaired = unpaired + z3::ite(slot[f] == slot[g], c.int_val(1), c.int_val(0));
            }
        }
        if (partner) unpaired = unpaired + z3::ite(paired, c.int_val(0), c.int_val(1));
    }
    for (int g = 0; g < count; ++g) {
        if (fingers[g].type != Channel::P) continue;
        bool partner = false;
        z3::expr paired = c.bool_val(false);
        for (int f = 0; f < count; ++f)
            if (fingers[f].type == Channel::N && fingers[f].gate == fingers[g].gate) {
                partner = true;
                paired = paired || slot[f] == slot[g];
            }
        if (partner) unpaired = unpaired + z3::ite(paired, c.int_val(0), c.int_val(1));
    }
    if (options.unpaired_gates < (1 << 30)) solver.add(unpaired <= options.unpaired_gates);

    // Come down from the upper bound until unsat
    auto bound = [&](int slots) {
        z3::expr_vector limits(c);
        for (int f = 0; f < count; ++f) limits.push_back(slot[f] <= slots - 1);
        return z3::mk_and(limits);
    };
    int slots = 0;
    std::unique_ptr<z3::model> kept;
    int start = most;
    for (int s = start; s >= least; --s) {
        solver.push();
        solver.add(bound(s));
        bool sat = solver_decide(solver, rank_guards, "place " + cell.name + " in " + std::to_string(s) + " slots", log);
        if (sat) {
            slots = s;
            kept = std::make_unique<z3::model>(solver.get_model());
        }
        solver.pop();
        if (!sat) break;
    }
    if (slots == 0) {
        // Name the columns where the ranks fail
        solver.push();
        solver.add(bound(start));
        bool free_of_ranks = decide(solver, "place " + cell.name + " in " + std::to_string(start) +
                                                " slots without ranks", log);
        std::string columns;
        if (free_of_ranks) {
            z3::expr_vector all(c);
            for (unsigned i = 0; i < rank_guards.size(); ++i) all.push_back(rank_guards[i]);
            bool sat = solver_decide(solver, all, "place " + cell.name + " with every rank", log);
            if (!sat) {
                z3::expr_vector core = solver.unsat_core();
                for (unsigned i = 0; i < core.size(); ++i) {
                    std::string name = core[i].to_string();
                    columns += (columns.empty() ? "" : ", ") + name.substr(name.rfind('_') + 1);
                }
            }
        }
        solver.pop();
        if (!columns.empty())
            throw Error(cell.name + ": trunk ranks can't hold within " + std::to_string(start) +
                        " slots; the PMOS and NMOS strips cross at diffusion columns " + columns);
        throw Error(cell.name + ": no placement within " + std::to_string(start) + " slots");
    }
    solver.add(bound(slots));

    // Tighten an objective a fixed number of times, by halving or by a tenth
    auto tighten = [&](const z3::expr &objective, const std::string &what, bool halve) {
        auto value = [&](z3::model &model) { return model.eval(objective, true).get_numeral_int(); };
        int low = 0, high = value(*kept);
        for (int step = 0; step < options.tighten_steps && low < high; ++step) {
            // A tenth keeps the question near sat answers, which z3 finds far faster than unsat proofs
            int target = halve ? (low + high) / 2 : std::max(low, high - std::max(1, high / 10));
            solver.push();
            solver.add(objective <= target);
            bool sat = solver_decide(solver, rank_guards, "place " + cell.name + " " + what + " <= " + std::to_string(target), log);
            if (sat) {
                kept = std::make_unique<z3::model>(solver.get_model());
                high = value(*kept);
            } else {
                low = target + 1;
            }
            solver.pop();
        }
        solver.add(objective <= high);
    };

    tighten(unpaired, "unpaired and crossed gates", true);

    // Shorten the nets
    z3::expr_vector spans(c);
    for (size_t n = 0; n < nets.names.size(); ++n)
        if (routed[n] && !nets.supply[n]) spans.push_back(rightmost[n] - leftmost[n]);
    tighten(z3::sum(spans), "net spans", false);

    Placement result;
    for (int f = 0; f < count; ++f) {
        result.slot.push_back(kept->eval(slot[f], true).get_numeral_int());
        result.flipped.push_back(kept->eval(flipped[f], true).is_true());
    }
    int lowest = *std::min_element(result.slot.begin(), result.slot.end());
    for (int &s : result.slot) s -= lowest;
    result.slots = *std::max_element(result.slot.begin(), result.slot.end()) + 1;
    for (int d = lowest; d <= lowest + result.slots; ++d) {
        result.demand.push_back(kept->eval(demand[d], true).get_numeral_int() +
                                kept->eval(n_cover[d], true).get_numeral_int() +
                                kept->eval(p_cover[d], true).get_numeral_int());
        auto lowered = bounds.capacity.find(d - lowest);
        result.capacity.push_back(lowered == bounds.capacity.end() ? tracks : std::min(tracks, lowered->second));
    }

    // Find what each column holds in each row
    int columns = 2 * result.slots + 1;
    struct Side {
        std::string net;
        bool present = false;
    };
    std::vector<std::array<Side, 2>> strip(columns);
    std::vector<std::array<bool, 2>> gate(columns, {false, false});
    for (int f = 0; f < count; ++f) {
        int r = fingers[f].type == Channel::N ? 0 : 1;
        int g = 2 * result.slot[f] + 1;
        gate[g][r] = true;
        strip[g - 1][r] = Side{result.flipped[f] ? fingers[f].right : fingers[f].left, true};
        strip[g + 1][r] = Side{result.flipped[f] ? fingers[f].left : fingers[f].right, true};
    }

    // Set every x coordinate on the grid
    z3::context xc;
    z3::solver xs = make_solver(xc, options.place_rlimit, options.seed);
    Coord grid = kit.rule_nm("grid");
    auto value = [&](Coord nm) { return xc.int_val(static_cast<int>(nm)); };
    std::vector<z3::expr> x;
    for (int k = 0; k < columns; ++k) x.push_back(xc.int_const(("u" + std::to_string(k)).c_str()) * static_cast<int>(grid));
    xs.add(x[0] >= value(plan.margin));
    std::vector<Coord> least_gap;
    std::vector<std::array<int, 2>> users(columns, {0, 0});
    for (int f = 0; f < count; ++f) {
        int r = fingers[f].type == Channel::N ? 0 : 1;
        ++users[2 * result.slot[f]][r];
        ++users[2 * result.slot[f] + 2][r];
    }
    auto contacted = [&](int d, int r) { return !(internal(strip[d][r].net) && users[d][r] == 2); };
    for (int k = 0; k + 1 < columns; ++k) {
        int g = k % 2 == 1 ? k : k + 1;
        int d = k % 2 == 1 ? k + 1 : k;
        Coord gap = plan.shared_half;
        for (int r = 0; r < 2; ++r)
            if (gate[g][r] && strip[d][r].present && contacted(d, r)) gap = plan.contacted_half;
        xs.add(x[k + 1] - x[k] >= value(gap));
        least_gap.push_back(gap);
    }
    for (int r = 0; r < 2; ++r)
        for (int d = 0; d + 2 < columns; d += 2)
            if (strip[d][r].present && strip[d + 2][r].present && !gate[d + 1][r])
                xs.add(x[d + 2] - x[d] >= value(plan.break_pitch));

    // Leave room for a gate contact beside a net that joins both rows in one column
    std::vector<std::string> gate_net(columns);
    for (int f = 0; f < count; ++f) gate_net[2 * result.slot[f] + 1] = fingers[f].gate;
    for (int d = 0; d < columns; d += 2) {
        const Side &n = strip[d][0], &p = strip[d][1];
        if (!n.present || !p.present || n.net != p.net || is_supply(n.net)) continue;
        for (int g : {d - 1, d + 1})
            if (g > 0 && g < columns && !gate_net[g].empty() && gate_net[g] != n.net)
                xs.add(g > d ? x[g] - x[d] >= value(plan.wall_clearance) : x[d] - x[g] >= value(plan.wall_clearance));
    }

    // Put each pin's landing on a Metal2 track over one of its own columns
    std::vector<std::string> pins;
    for (const std::string &port : cell.ports)
        if (!is_supply(port)) pins.push_back(port);
    std::vector<z3::expr> landing;
    for (const std::string &pin : pins) {
        z3::expr m = xc.int_const(("landing_" + pin).c_str());
        landing.push_back(m * static_cast<int>(plan.access_pitch));
        z3::expr near = xc.bool_val(false);
        for (int k = 0; k < columns; ++k) {
            bool own = false;
            for (int r = 0; r < 2; ++r)
                if (k % 2 == 0 && strip[k][r].present && strip[k][r].net == pin) own = true;
            for (int f = 0; f < count; ++f) {
                int g = 2 * result.slot[f] + 1;
                if (fingers[f].gate == pin && std::abs(k - g) <= 1) own = true;
            }
            if (own)
                near = near || (landing.back() - x[k] <= value(plan.landing_offset) &&
                                x[k] - landing.back() <= value(plan.landing_offset));
        }
        xs.add(near);
        xs.add(landing.back() >= value(plan.margin));
    }
    for (size_t a = 0; a < landing.size(); ++a)
        for (size_t b = a + 1; b < landing.size(); ++b) xs.add(landing[a] != landing[b]);

    // Come down in sites until unsat
    int sites = 0;
    std::unique_ptr<z3::model> xmodel;
    int least_sites = std::max(1, bounds.min_sites);
    for (int s = options.max_sites; s >= least_sites; --s) {
        xs.push();
        z3::expr edge = value(s * plan.site - plan.margin);
        xs.add(x[columns - 1] <= edge);
        for (const z3::expr &l : landing) xs.add(l <= edge);
        bool sat = decide(xs, "x of " + cell.name + " in " + std::to_string(s) + " sites", log);
        if (sat) {
            sites = s;
            xmodel = std::make_unique<z3::model>(xs.get_model());
        }
        xs.pop();
        if (!sat) break;
    }
    if (sites == 0)
        throw Error(cell.name + ": columns and pin landings do not fit in " + std::to_string(options.max_sites) +
                    " sites");

    // Share the spare width among the gaps, halving the share after each unsat
    xs.add(x[columns - 1] <= value(sites * plan.site - plan.margin));
    for (const z3::expr &l : landing) xs.add(l <= value(sites * plan.site - plan.margin));
    Coord spare = sites * plan.site - 2 * plan.margin;
    for (Coord gap : least_gap) spare -= gap;
    Coord share = spare / (columns + 1) / grid * grid;
    for (int step = 0; step < options.tighten_steps && share > 0; ++step) {
        xs.push();
        xs.add(x[0] >= value(plan.margin + share));
        for (int k = 0; k + 1 < columns; ++k) xs.add(x[k + 1] - x[k] >= value(least_gap[k] + share));
        bool sat = decide(xs, "x of " + cell.name + " with " + std::to_string(share) + " nm more in every gap", log);
        if (sat) xmodel = std::make_unique<z3::model>(xs.get_model());
        xs.pop();
        if (sat) break;
        share = share / 2 / grid * grid;
    }
    for (int k = 0; k < columns; ++k) result.x.push_back(xmodel->eval(x[k], true).get_numeral_int64());
    for (size_t p = 0; p < pins.size(); ++p) result.landing[pins[p]] = xmodel->eval(landing[p], true).get_numeral_int64();
    result.sites = sites;
    result.width = sites * plan.site;

    std::cout << "place: " << cell.name << " in " << result.slots << " slots, " << sites << " sites ("
              << result.width / 1000.0 << " um)\n";
    return result;
}

LayoutResult place_and_route(const std::vector<Finger> &fingers, const std::vector<Group> &groups,
                             const Schematic &cell, const RowPlan &plan, const RowTemplate &row, const Kit &kit,
                             const Options &options, SolverLog &log, const RouteStage &route_stage) {
    LayoutResult result;
    PlaceBounds bounds;
    for (int attempt = 0; attempt <= max_retries; ++attempt) {
        result.placement = place(fingers, groups, cell, plan, kit, options, bounds, log);
        result.fixed = fixed_shapes(fingers, result.placement, cell, plan, row, kit);
        result.routing = Routing();
        if (route_stage(result.fixed, result.placement, result.routing)) {
            result.retries = attempt;
            return result;
        }
        if (attempt == max_retries) break;

        // Lower the bound where the core says the cell is full, else widen
        std::ostringstream named;
        for (int d : result.routing.full_columns) {
            if (d < 0 || d >= static_cast<int>(result.placement.demand.size())) continue;
            int lowered = std::max(0, result.placement.demand[d] - 1);
            auto found = bounds.capacity.find(d);
            bounds.capacity[d] = found == bounds.capacity.end() ? lowered : std::min(found->second, lowered);
            named << " " << d;
        }
        bounds.min_sites = result.placement.sites + 1;
        std::cout << "route: unsat, full diffusion columns" << (named.str().empty() ? " none named" : named.str())
                  << "; placing again with lower bounds in at least " << bounds.min_sites << " sites\n";
    }
    throw Error(cell.name + ": route is unsat after " + std::to_string(max_retries) + " retries");
}

}  // namespace dalyx
