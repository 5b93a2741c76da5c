// Place stage
#include "layout.hpp"
#include "solver.hpp"

#include <algorithm>
#include <iostream>
#include <memory>
#include <set>
#include <sstream>

namespace dalyx {

namespace {

struct Local {
    int span = 0;
    std::string rank_columns;  // the group's own diffusion columns where ranks cost a slot
    int unpaired = 0;
    std::vector<int> slot;     // per member
    std::vector<bool> flipped; // per member
};

// Count gate columns that hold one row only, or two nets; only both-row pairs on one net count nothing.
z3::expr unpaired_count(const std::vector<int> &members, const std::vector<Finger> &fingers,
                        const std::vector<z3::expr> &slot, z3::context &c) {
    z3::expr count = c.int_val(0);
    for (size_t i = 0; i < members.size(); ++i) {
        const Finger &a = fingers[members[i]];
        bool partner = false;
        z3::expr paired = c.bool_val(false);
        for (size_t j = 0; j < members.size(); ++j) {
            const Finger &b = fingers[members[j]];
            if (b.type == a.type) continue;
            if (a.gate == b.gate) {
                partner = true;
                paired = paired || slot[i] == slot[j];
            } else if (a.type == Channel::N) {
                count = count + z3::ite(slot[i] == slot[j], c.int_val(1), c.int_val(0));
            }
        }
        if (partner) count = count + z3::ite(paired, c.int_val(0), c.int_val(1));
    }
    return count;
}

// Order and orient the fingers of one group in the fewest slots, then pair its gates.
Local place_group(const Group &g, const std::vector<Finger> &fingers, const Options &options, SolverLog &log,
                  int index) {
    z3::context c;
    z3::solver solver = make_solver(c, options.place_rlimit, options.seed, options.relevancy);
    std::map<std::string, int> ids;
    auto id = [&](const std::string &net) { return ids.emplace(net, static_cast<int>(ids.size())).first->second; };
    int count = static_cast<int>(g.fingers.size());

    // Give a group of one row room for a break between every pair, since its fingers need not share nets
    bool one_row = true;
    for (int f : g.fingers) one_row = one_row && fingers[f].type == fingers[g.fingers[0]].type;
    int room = one_row ? 2 * count - 1 : count;
    std::vector<z3::expr> slot, flipped;
    for (int i = 0; i < count; ++i) {
        slot.push_back(c.int_const(("s" + std::to_string(i)).c_str()));
        flipped.push_back(c.bool_const(("o" + std::to_string(i)).c_str()));
        solver.add(slot[i] >= 0 && slot[i] < room);
    }
    auto side = [&](int i, bool right) {
        const Finger &f = fingers[g.fingers[i]];
        int plain = id(right ? f.right : f.left), turned = id(right ? f.left : f.right);
        return z3::ite(flipped[i], c.int_val(turned), c.int_val(plain));
    };

    // Keep fingers of one row apart; abutting ones share a net
    for (int i = 0; i < count; ++i)
        for (int j = 0; j < count; ++j) {
            if (i == j || fingers[g.fingers[i]].type != fingers[g.fingers[j]].type) continue;
            if (i < j) solver.add(slot[i] != slot[j]);
            solver.add(z3::implies(slot[j] == slot[i] + 1, side(i, true) == side(j, false)));
        }

    // Keep gates of two nets out of one column, since route can't cross them there
    for (int i = 0; i < count; ++i)
        for (int j = 0; j < count; ++j) {
            const Finger &n = fingers[g.fingers[i]], &p = fingers[g.fingers[j]];
            if (n.type == Channel::N && p.type == Channel::P && n.gate != p.gate) solver.add(slot[i] != slot[j]);
        }

    // Rank the strips of each column as the whole cell will, under a guard a column
    z3::sort int_sort = c.int_sort();
    z3::func_decl rank = c.function("rank", int_sort, int_sort);
    z3::expr_vector guards(c);
    for (int d = 0; d <= room; ++d) guards.push_back(c.bool_const(("ranks_at_" + std::to_string(d)).c_str()));
    for (int i = 0; i < count; ++i)
        for (int j = 0; j < count; ++j) {
            const Finger &n = fingers[g.fingers[i]], &p = fingers[g.fingers[j]];
            if (n.type != Channel::N || p.type != Channel::P) continue;
            for (int a = 0; a < 2; ++a)
                for (int b = 0; b < 2; ++b) {
                    z3::expr n_net = side(i, a != 0), p_net = side(j, b != 0);
                    z3::expr signal = c.bool_val(true);
                    for (auto &[name, number] : ids)
                        if (is_supply(name)) signal = signal && n_net != number && p_net != number;
                    for (int d = 0; d <= room; ++d)
                        solver.add(z3::implies(guards[d] && slot[i] + a == d && slot[j] + b == d && signal && n_net != p_net,
                                               rank(p_net) > rank(n_net)));
                }
        }

    // Come down from the loose bound until unsat
    Local best;
    std::unique_ptr<z3::model> kept;
    auto bound = [&](int span) {
        z3::expr_vector limits(c);
        for (int i = 0; i < count; ++i) limits.push_back(slot[i] <= span - 1);
        return z3::mk_and(limits);
    };
    for (int span = room; span >= 1; --span) {
        solver.push();
        solver.add(bound(span));
        bool sat = solver_decide(solver, guards, "place group " + std::to_string(index) + " in " + std::to_string(span) + " slots", log);
        if (sat) {
            best.span = span;
            kept = std::make_unique<z3::model>(solver.get_model());
        }
        solver.pop();
        if (!sat) break;
    }
    if (best.span == 0) throw Error("group " + std::to_string(index) + " has no placement");

    // Name the columns where the ranks cost a slot
    if (best.span > 1) {
        solver.push();
        solver.add(bound(best.span - 1));
        if (decide(solver, "place group " + std::to_string(index) + " in " + std::to_string(best.span - 1) + " slots without ranks", log) &&
            !solver_decide(solver, guards, "place group " + std::to_string(index) + " in " + std::to_string(best.span - 1) + " slots with every rank", log)) {
            z3::expr_vector core = solver.unsat_core();
            for (unsigned k = 0; k < core.size(); ++k) {
                std::string name = core[k].to_string();
                best.rank_columns += (best.rank_columns.empty() ? "" : ", ") + name.substr(name.rfind('_') + 1);
            }
        }
        solver.pop();
    }
    for (unsigned d = 0; d < guards.size(); ++d) solver.add(guards[d]);
    solver.add(bound(best.span));

    // Halve the range of an objective a fixed number of times
    auto search = [&](const z3::expr &objective, int high, int range, const std::string &what) {
        int low = 0;
        for (; range > 0 && low < high; range /= 2) {
            int target = (low + high) / 2;
            solver.push();
            solver.add(objective <= target);
            bool sat = decide(solver, "place group " + std::to_string(index) + " " + what + " <= " + std::to_string(target), log);
            if (sat) {
                kept = std::make_unique<z3::model>(solver.get_model());
                high = kept->eval(objective, true).get_numeral_int();
            } else {
                low = target + 1;
            }
            solver.pop();
        }
        solver.add(objective <= high);
        return high;
    };

    // Pair the gates
    z3::expr unpaired = unpaired_count(g.fingers, fingers, slot, c);
    int paired_best = search(unpaired, kept->eval(unpaired, true).get_numeral_int(), 2 * count, "unpaired gates");

    // Shorten the group's own nets by a search of fixed length
    std::map<int, std::pair<z3::expr, z3::expr>> reach;
    auto touch = [&](int net, const z3::expr &when, const z3::expr &column) {
        auto found = reach.find(net);
        if (found == reach.end()) {
            std::string name = "n" + std::to_string(net);
            found = reach.emplace(net, std::make_pair(c.int_const((name + "_left").c_str()),
                                                      c.int_const((name + "_right").c_str()))).first;
        }
        solver.add(z3::implies(when, found->second.first <= column && found->second.second >= column));
    };
    for (int i = 0; i < count; ++i) {
        const Finger &f = fingers[g.fingers[i]];
        touch(id(f.gate), c.bool_val(true), 2 * slot[i] + 1);
        for (const std::string &net : {f.left, f.right})
            if (!is_supply(net))
                for (int right = 0; right < 2; ++right)
                    touch(id(net), side(i, right != 0) == id(net), 2 * slot[i] + 2 * right);
    }
    z3::expr spread = c.int_val(0);
    for (auto &[net, ends] : reach) spread = spread + (ends.second - ends.first);
    int most_spread = 2 * room * static_cast<int>(reach.size());
    search(spread, most_spread, most_spread, "net spans");

    for (int i = 0; i < count; ++i) {
        best.slot.push_back(kept->eval(slot[i], true).get_numeral_int());
        best.flipped.push_back(kept->eval(flipped[i], true).is_true());
    }
    int lowest = *std::min_element(best.slot.begin(), best.slot.end());
    for (int &s : best.slot) s -= lowest;
    best.span = *std::max_element(best.slot.begin(), best.slot.end()) + 1;
    best.unpaired = paired_best;
    return best;
}

// Metal1 span of a contacted strip; supplies run to their rail.
std::pair<Coord, Coord> strip_span(Channel row, Coord w, bool supply, const RowPlan &plan, const Kit &kit) {
    StripShape shape = strip_shape(row, w, plan, kit);
    Coord y0 = shape.y0, y1 = shape.y1;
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
    auto cover_of = [&](int f, const std::string &net) {
        return internal(net) ? 0 : strip_cover(fingers[f].type, fingers[f].w, is_supply(net), plan, kit);
    };

    z3::context c;
    z3::solver solver = make_solver(c, options.place_rlimit, options.seed, options.relevancy);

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

    // Find each group's end fingers in each row
    struct End {
        bool present = false;
        int left = -1, right = -1;   // net ids at the group's first and last slot, as placed unmirrored
    };
    std::vector<std::array<End, 2>> ends(groups.size());
    for (size_t g = 0; g < groups.size(); ++g)
        for (size_t m = 0; m < groups[g].fingers.size(); ++m) {
            const Finger &f = fingers[groups[g].fingers[m]];
            End &end = ends[g][f.type == Channel::N ? 0 : 1];
            int local = locals[g].slot[m];
            if (local == 0) {
                end.present = true;
                end.left = nets.id(locals[g].flipped[m] ? f.right : f.left);
            }
            if (local == locals[g].span - 1) {
                end.present = true;
                end.right = nets.id(locals[g].flipped[m] ? f.left : f.right);
            }
        }

    // Keep groups apart; abutting groups share the nets where both rows meet
    auto edge_net = [&](size_t g, int r, bool right) {
        const End &end = ends[g][r];
        return right ? z3::ite(mirror[g], c.int_val(end.left), c.int_val(end.right))
                     : z3::ite(mirror[g], c.int_val(end.right), c.int_val(end.left));
    };
    auto edge_present = [&](size_t g, int r, bool right) {
        const End &end = ends[g][r];
        bool plain = right ? end.right >= 0 : end.left >= 0, turned = right ? end.left >= 0 : end.right >= 0;
        return z3::ite(mirror[g], c.bool_val(turned), c.bool_val(plain));
    };
    auto meet = [&](size_t g, size_t h) {
        z3::expr fits = c.bool_val(true);
        for (int r = 0; r < 2; ++r)
            fits = fits && z3::implies(edge_present(g, r, true) && edge_present(h, r, false),
                                       edge_net(g, r, true) == edge_net(h, r, false));
        return fits;
    };
    auto rows_of = [&](size_t g) {
        int rows = 0;
        for (int f : groups[g].fingers) rows |= fingers[f].type == Channel::N ? 1 : 2;
        return rows;
    };
    for (size_t g = 0; g < groups.size(); ++g)
        for (size_t h = g + 1; h < groups.size(); ++h) {
            if ((rows_of(g) & rows_of(h)) == 0) continue;
            int span_g = locals[g].span, span_h = locals[h].span;
            solver.add(offset[h] >= offset[g] + span_g + 1 || offset[g] >= offset[h] + span_h + 1 ||
                       (offset[h] == offset[g] + span_g && meet(g, h)) ||
                       (offset[g] == offset[h] + span_h && meet(h, g)));
        }

    // Keep gates of two nets out of one column, as each group does
    for (int f = 0; f < count; ++f)
        for (int h = 0; h < count; ++h)
            if (fingers[f].type == Channel::N && fingers[h].type == Channel::P && fingers[f].gate != fingers[h].gate)
                solver.add(slot[f] != slot[h]);

    // Start the cell at slot 0, where the bounds of earlier routes count their columns
    z3::expr_vector at_start(c);
    for (int f = 0; f < count; ++f) at_start.push_back(slot[f] == 0);
    solver.add(z3::mk_or(at_start));

    // Bound the slots by the widest cell allowed
    int most = static_cast<int>((options.max_sites * plan.site - 2 * plan.margin) / (2 * plan.contacted_half));
    int least = 1;
    int unpaired = 0;
    for (int row : {1, 2}) {
        int sum = 0;
        for (size_t g = 0; g < groups.size(); ++g)
            if (rows_of(g) & row) sum += locals[g].span;
        least = std::max(least, sum);
    }
    for (size_t g = 0; g < groups.size(); ++g) unpaired += locals[g].unpaired;
    if (least > most) {
        for (size_t g = 0; g < groups.size(); ++g)
            if (!locals[g].rank_columns.empty())
                throw Error(cell.name + ": trunk ranks can't hold within " + std::to_string(most) +
                            " slots; the PMOS and NMOS strips of group " + std::to_string(g) +
                            " cross at its diffusion columns " + locals[g].rank_columns);
        throw Error(cell.name + ": needs " + std::to_string(least) + " slots but max_sites " +
                    std::to_string(options.max_sites) + " allows " + std::to_string(most));
    }
    if (unpaired > options.unpaired_gates)
        throw Error(cell.name + ": its groups leave " + std::to_string(unpaired) +
                    " unpaired or crossed gates, more than unpaired_gates " + std::to_string(options.unpaired_gates));
    for (size_t g = 0; g < groups.size(); ++g) solver.add(offset[g] + locals[g].span <= most);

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
            z3::expr cover = z3::ite(flipped[f], c.int_val(cover_of(f, turned)), c.int_val(cover_of(f, plain)));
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

    // Keep each strip's net outermost among the trunks that pass its column, so no branch crosses them
    z3::expr outermost = c.bool_const("strips_outermost");
    z3::expr_vector crossings(c);
    std::vector<z3::expr_vector> crossings_at;
    for (int d = 0; d <= most; ++d) {
        crossings_at.emplace_back(c);
        z3::expr guard = rank_guards[d] && outermost;
        z3::expr wall = signal(n_net[d]) && n_net[d] == p_net[d];
        z3::expr from_below = c.bool_const(("wall_from_below_" + std::to_string(d)).c_str());
        for (size_t n = 0; n < nets.names.size(); ++n) {
            if (!routed[n] || nets.supply[n]) continue;
            z3::expr net = c.int_val(static_cast<int>(n));
            z3::expr passes = leftmost[n] < 2 * d && rightmost[n] > 2 * d;
            for (int side = 0; side < 2; ++side) {
                z3::expr crossed = c.bool_const(("cross_" + std::to_string(d) + "_" + nets.names[n] + (side ? "_p" : "_n")).c_str());
                crossings.push_back(crossed);
                crossings_at[d].push_back(crossed);
                const z3::expr &strip_net = side ? p_net[d] : n_net[d];
                z3::expr applies = guard && passes && signal(strip_net) && strip_net != net && !crossed &&
                                   (side ? !wall || !from_below : !wall || from_below);
                solver.add(z3::implies(applies, side ? rank(strip_net) > rank(net) : rank(strip_net) < rank(net)));
            }
        }
    }
    solver.add(z3::implies(outermost, z3::atmost(crossings, options.strip_crossings)));

    // Count a landing at one column of each pin, or beside its ends where a trunk may reach over a shifted contact.
    // Its pad blocks the next track too, which matters only to another net, so it counts where two or more nets meet.
    std::map<std::string, z3::expr> landing_column;
    std::map<std::string, int> pin_net;
    for (const std::string &port : cell.ports) {
        int n = nets.id(port);
        if (nets.supply[n] || !routed[n]) continue;
        z3::expr column = c.int_const(("landing_" + port).c_str());

        // Keep it within one column of the net's real terminals, since leftmost and rightmost bound them only loosely
        z3::expr right_of_some = c.bool_val(false), left_of_some = c.bool_val(false);
        for (int f = 0; f < count; ++f) {
            std::vector<z3::expr> own;
            if (fingers[f].gate == port) own.push_back(2 * slot[f] + 1);
            for (int right = 0; right < 2; ++right)
                if ((right ? fingers[f].right : fingers[f].left) == port && !internal(port))
                    own.push_back(z3::ite(side_net(f, right != 0) == n, 2 * slot[f] + 2 * right, 2 * slot[f] + 2 * (1 - right)));
            for (const z3::expr &at : own) {
                right_of_some = right_of_some || at <= column + 1;
                left_of_some = left_of_some || at >= column - 1;
            }
        }
        solver.add(right_of_some && left_of_some && column >= 0);
        landing_column.emplace(port, column);
        pin_net[port] = n;
    }
    auto nets_at = [&](int column) {
        z3::expr count_here = c.int_val(0);
        for (size_t n = 0; n < nets.names.size(); ++n)
            if (routed[n] && !nets.supply[n])
                count_here = count_here + z3::ite(leftmost[n] <= column && rightmost[n] >= column, c.int_val(1), c.int_val(0));
        for (auto &[port, at] : landing_column) {
            int n = pin_net[port];
            count_here = count_here + z3::ite(at == column && (column < leftmost[n] || column > rightmost[n]),
                                              c.int_val(1), c.int_val(0));
        }
        return count_here;
    };
    auto landing_here = [&](const std::string &port, int column, const z3::expr &nets_here) {
        return nets_here >= 2 && landing_column.at(port) == column;
    };
    auto landings_at = [&](int column, const z3::expr &nets_here) {
        z3::expr count_here = c.int_val(0);
        for (auto &[port, at] : landing_column)
            count_here = count_here + z3::ite(landing_here(port, column, nets_here), c.int_val(1), c.int_val(0));
        return count_here;
    };

    // Guard the track bound of every column, so that a refusal can name the full ones
    int tracks = static_cast<int>(plan.tracks.size());
    z3::expr_vector track_guards(c);
    for (int k = 0; k <= 2 * most; ++k) track_guards.push_back(c.bool_const(("tracks_at_" + std::to_string(k)).c_str()));

    // Bound the nets at every diffusion column by its free tracks
    for (int d = 0; d <= most; ++d) {
        // A crossing's Via1 on the strip net's trunk blocks the tracks on both sides of it
        z3::expr crossed_here = outermost && z3::mk_or(crossings_at[d]);
        z3::expr present = nets_at(2 * d);
        z3::expr taken = present + landings_at(2 * d, present) + z3::ite(crossed_here, c.int_val(2), c.int_val(0));
        solver.add(z3::implies(track_guards[2 * d], taken + n_cover[d] + p_cover[d] <= tracks));
        auto lowered = bounds.capacity.find(d);
        if (lowered != bounds.capacity.end()) solver.add(z3::implies(track_guards[2 * d], taken <= lowered->second));
    }

    // Bound the nets at every gate column by the tracks that either neighbour's strips leave free.
    // The gate's own net, with its landing's blocked track, counts only on the tracks where the gate can be contacted.
    auto larger = [](const z3::expr &a, const z3::expr &b) { return z3::ite(a >= b, a, b); };
    Coord contact_reach = kit.rule_nm("Cnt_a") / 2 + kit.rule_nm("Cnt_e");
    std::vector<z3::expr> contactable;
    for (int d = 0; d < most; ++d) {
        int g = 2 * d + 1;
        z3::expr present = nets_at(g);
        z3::expr taken = present + landings_at(g, present);
        solver.add(z3::implies(track_guards[g], taken + larger(n_cover[d], n_cover[d + 1]) +
                                                    larger(p_cover[d], p_cover[d + 1]) <= tracks));
        z3::expr open = c.int_val(0);
        for (Coord y : plan.tracks) {
            z3::expr blocked = c.bool_val(false);
            for (int f = 0; f < count; ++f) {
                bool n_row = fingers[f].type == Channel::N;
                bool blocks = n_row ? y < plan.n_bottom + fingers[f].w + contact_reach
                                    : y > plan.p_top - fingers[f].w - contact_reach;
                if (blocks) blocked = blocked || slot[f] == d;
            }
            open = open + z3::ite(blocked, c.int_val(0), c.int_val(1));
        }
        contactable.push_back(open);
        z3::expr own = c.int_val(0);
        for (int f = 0; f < count; ++f) {
            z3::expr landed = c.bool_val(false);
            if (landing_column.count(fingers[f].gate)) landed = landing_here(fingers[f].gate, g, present);
            own = z3::ite(slot[f] == d, z3::ite(landed, c.int_val(2), c.int_val(1)), own);
        }
        solver.add(z3::implies(track_guards[g], own <= open));
    }

    // Find the first column count that holds, from where the last placement stopped, then tighten it a fixed
    // number of steps. Compaction, not place, proves the width, so no step asks for a final unsat.
    auto bound = [&](int slots) {
        z3::expr_vector limits(c);
        for (int f = 0; f < count; ++f) limits.push_back(slot[f] <= slots - 1);
        return z3::mk_and(limits);
    };
    auto used = [&](z3::model &model) {
        int widest = 0;
        for (int f = 0; f < count; ++f) widest = std::max(widest, model.eval(slot[f], true).get_numeral_int() + 1);
        return widest;
    };
    int slots = 0;
    std::unique_ptr<z3::model> kept;
    int start = bounds.start_slots > 0 ? std::max(least, std::min(bounds.start_slots, most)) : most;
    z3::expr_vector assumed(c);
    for (unsigned i = 0; i < track_guards.size(); ++i) assumed.push_back(track_guards[i]);
    for (unsigned i = 0; i < rank_guards.size(); ++i) assumed.push_back(rank_guards[i]);
    assumed.push_back(outermost);
    for (int pass = 0; pass < 2 && slots == 0; ++pass) {
        // A placement whose strips must be crossed leaves those crossings to Metal2
        if (pass == 1) {
            assumed.pop_back();
            std::cout << "place: " << cell.name << " can't keep the strips' nets outermost with at most "
                      << options.strip_crossings << " crossings within " << most << " slots; Metal2 may cross any strip\n";
        }
        std::string how = pass == 0 ? " slots, strips outermost" : " slots";
        for (int s = start; s <= most && slots == 0; ++s) {
            solver.push();
            solver.add(bound(s));
            if (solver_decide(solver, assumed, "place " + cell.name + " in " + std::to_string(s) + how, log)) {
                kept = std::make_unique<z3::model>(solver.get_model());
                slots = used(*kept);
            }
            solver.pop();
        }
        if (slots == 0) continue;

        // Halve the distance to the least count, a fixed number of times
        int low = least;
        for (int step = 0; step < options.tighten_steps && low < slots; ++step) {
            int target = std::max(low, slots - std::max(1, (slots - low) / 2));
            solver.push();
            solver.add(bound(target));
            if (solver_decide(solver, assumed, "place " + cell.name + " in " + std::to_string(target) + how, log)) {
                kept = std::make_unique<z3::model>(solver.get_model());
                slots = used(*kept);
            } else {
                low = target + 1;
            }
            solver.pop();
        }
    }
    if (slots == 0) {
        // Name the columns whose tracks can't hold their nets, else those where the ranks fail
        solver.push();
        solver.add(bound(most));
        auto named = [&](const std::string &prefix) {
            std::string columns;
            z3::expr_vector core = solver.unsat_core();
            for (unsigned i = 0; i < core.size(); ++i) {
                std::string name = core[i].to_string();
                if (name.rfind(prefix, 0) == 0)
                    columns += (columns.empty() ? "" : ", ") + name.substr(name.rfind('_') + 1);
            }
            return columns;
        };
        std::string full, crossing;
        if (!solver_decide(solver, track_guards, "place " + cell.name + " in " + std::to_string(most) +
                                                     " slots with every track bound", log)) {
            full = named("tracks_at_");
        } else {
            z3::expr_vector all(c);
            for (unsigned i = 0; i < track_guards.size(); ++i) all.push_back(track_guards[i]);
            for (unsigned i = 0; i < rank_guards.size(); ++i) all.push_back(rank_guards[i]);
            if (!solver_decide(solver, all, "place " + cell.name + " with every rank", log)) crossing = named("ranks_at_");
        }
        solver.pop();
        if (!full.empty())
            throw Error(cell.name + ": the tracks at columns " + full + " can't hold their nets, strips, landings and gate "
                        "contacts within " + std::to_string(most) + " slots");
        if (!crossing.empty())
            throw Error(cell.name + ": trunk ranks can't hold within " + std::to_string(most) +
                        " slots; the PMOS and NMOS strips cross at diffusion columns " + crossing);
        throw Error(cell.name + ": no placement within " + std::to_string(most) + " slots");
    }
    solver.add(bound(slots));

    // Tighten an objective a fixed number of times, by a tenth
    auto tighten = [&](const z3::expr &objective, const std::string &what) {
        auto value = [&](z3::model &model) { return model.eval(objective, true).get_numeral_int(); };
        int low = 0, high = value(*kept);
        for (int step = 0; step < options.tighten_steps && low < high; ++step) {
            // A tenth keeps the question near sat answers, which z3 finds far faster than unsat proofs
            int target = std::max(low, high - std::max(1, high / 10));
            solver.push();
            solver.add(objective <= target);
            bool sat = solver_decide(solver, assumed, "place " + cell.name + " " + what + " <= " + std::to_string(target), log);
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

    // Shorten the nets
    z3::expr_vector spans(c);
    for (size_t n = 0; n < nets.names.size(); ++n)
        if (routed[n] && !nets.supply[n]) spans.push_back(rightmost[n] - leftmost[n]);
    tighten(z3::sum(spans), "net spans");

    Placement result;
    result.strips_outermost = assumed.size() > rank_guards.size() + track_guards.size();
    for (int f = 0; f < count; ++f) {
        result.slot.push_back(kept->eval(slot[f], true).get_numeral_int());
        result.flipped.push_back(kept->eval(flipped[f], true).is_true());
    }
    int lowest = *std::min_element(result.slot.begin(), result.slot.end());
    for (int &s : result.slot) s -= lowest;
    result.slots = *std::max_element(result.slot.begin(), result.slot.end()) + 1;

    // Find the diffusion columns where a trunk crosses a strip
    std::set<int> crossed_columns;
    if (result.strips_outermost)
        for (int d = lowest; d <= lowest + result.slots; ++d)
            for (unsigned i = 0; i < crossings_at[d].size(); ++i)
                if (kept->eval(crossings_at[d][i], true).is_true()) crossed_columns.insert(2 * (d - lowest));
    result.crossed.assign(crossed_columns.begin(), crossed_columns.end());
    // Count the covers from the placement, since the model bounds them only from below
    std::vector<std::array<int, 2>> cover_at(result.slots + 1, {0, 0});
    for (int f = 0; f < count; ++f)
        for (int right = 0; right < 2; ++right) {
            const std::string &net = (right != 0) != result.flipped[f] ? fingers[f].right : fingers[f].left;
            int &row_cover = cover_at[result.slot[f] + right][fingers[f].type == Channel::N ? 0 : 1];
            row_cover = std::max(row_cover, cover_of(f, net));
        }

    // Count the nets at each column from their real spans, which the model bounds only from outside
    std::vector<int> first(nets.names.size(), 1 << 30), last(nets.names.size(), -1);
    auto reach = [&](const std::string &name, int column) {
        int n = nets.id(name);
        if (!routed[n] || nets.supply[n]) return;
        first[n] = std::min(first[n], column);
        last[n] = std::max(last[n], column);
    };
    for (int f = 0; f < count; ++f) {
        reach(fingers[f].gate, 2 * result.slot[f] + 1);
        for (int right = 0; right < 2; ++right) {
            const std::string &net = (right != 0) != result.flipped[f] ? fingers[f].right : fingers[f].left;
            if (!internal(net)) reach(net, 2 * result.slot[f] + 2 * right);
        }
    }
    std::vector<int> landings_here(2 * result.slots + 1, 0);
    for (auto &[port, at] : landing_column) {
        int column = kept->eval(at, true).get_numeral_int() - 2 * lowest;
        result.landing_column[port] = column;
        if (column >= 0 && column <= 2 * result.slots) ++landings_here[column];
    }
    auto taken_at = [&](int column) {
        int present = 0;
        for (size_t n = 0; n < nets.names.size(); ++n) present += first[n] <= column && last[n] >= column;
        for (auto &[port, at] : result.landing_column) {
            int n = nets.id(port);
            present += at == column && (column < first[n] || column > last[n]);
        }
        bool crossed = column % 2 == 0 && crossed_columns.count(column);
        return present + (present >= 2 ? landings_here[column] : 0) + (crossed ? 2 : 0);
    };
    for (int k = 0; k <= 2 * result.slots; ++k) {
        int d = k / 2;
        if (k % 2 == 0) {
            int free = tracks - cover_at[d][0] - cover_at[d][1];
            auto lowered = bounds.capacity.find(d);
            result.taken.push_back(taken_at(k));
            result.free.push_back(free);
            result.contactable.push_back(-1);
            result.bound.push_back(lowered == bounds.capacity.end() ? free : std::min(free, lowered->second));
        } else {
            int free = tracks - std::max(cover_at[d][0], cover_at[d + 1][0]) - std::max(cover_at[d][1], cover_at[d + 1][1]);
            int open = kept->eval(contactable[d + lowest], true).get_numeral_int();
            result.taken.push_back(taken_at(k));
            result.free.push_back(free);
            result.contactable.push_back(open);
            result.bound.push_back(free);
        }
    }
    // Set the columns at the route pitch, on the Metal2 grid, where no shape of one column reaches another
    int columns = 2 * result.slots + 1;
    for (int k = 0; k < columns; ++k) result.x.push_back(plan.route_pitch * (k + 1));
    result.width = plan.route_pitch * (columns + 1);
    result.sites = static_cast<int>(result.width / plan.site);

    std::cout << "place: " << cell.name << " in " << result.slots << " slots, " << result.sites
              << " sites at the route pitch of " << plan.route_pitch / 1000.0 << " um\n";
    return result;
}

// Print each column's strips and gates, NMOS first.
static void print_columns(const Fixed &fixed, const Schematic &cell) {
    std::vector<std::string> strips(fixed.column_text.size() + 1);
    for (const Terminal &t : fixed.terminals) {
        if (t.gate || t.column < 0 || t.column >= static_cast<int>(strips.size())) continue;
        std::string &text = strips[t.column];
        std::string side = t.both_rows ? "N+P " : t.row == Channel::N ? "N " : "P ";
        text += (text.empty() ? "" : ", ") + side + fixed.nets.names[t.net];
    }
    std::cout << "place: " << cell.name << " columns";
    for (size_t k = 0; k < fixed.column_text.size(); ++k) {
        const std::string &text = k % 2 ? fixed.column_text[k] : strips[k];
        std::cout << (k ? " | " : " ") << k << " " << (text.empty() ? "-" : text);
    }
    std::cout << "\n";
}

LayoutResult place_and_route(const std::vector<Finger> &fingers, const std::vector<Group> &groups,
                             const Schematic &cell, const RowPlan &plan, const RowTemplate &row, const Kit &kit,
                             const Options &options, SolverLog &log, const RouteStage &route_stage) {
    LayoutResult result;
    PlaceBounds bounds;

    // Split each group into its rows for the later retries
    std::vector<Group> rows;
    for (const Group &g : groups)
        for (Channel type : {Channel::N, Channel::P}) {
            Group part;
            for (int f : g.fingers)
                if (fingers[f].type == type) part.fingers.push_back(f);
            if (!part.fingers.empty()) rows.push_back(part);
        }

    // Place, dropping lowered bounds that leave no placement, so that the cell only widens
    auto place_within_bounds = [&](const std::vector<Group> &units) {
        try {
            return place(fingers, units, cell, plan, kit, options, bounds, log);
        } catch (const Undecided &) {
            throw;
        } catch (const Error &error) {
            if (bounds.capacity.empty()) throw;
            std::cout << "place: " << error.what() << "; dropping the lowered bounds and adding a column\n";
            bounds.capacity.clear();
            ++bounds.start_slots;
            return place(fingers, units, cell, plan, kit, options, bounds, log);
        }
    };

    bool split = false;
    for (int attempt = 0; attempt <= max_retries; ++attempt) {
        // Keep the groups whole until they find no placement, or none within the bounds that route left
        bool placed = false;
        if (!split && rows.size() > groups.size()) {
            try {
                result.placement = place(fingers, groups, cell, plan, kit, options, bounds, log);
                placed = true;
            } catch (const Undecided &) {
                throw;
            } catch (const Error &error) {
                std::cout << "place: " << error.what() << "; placing each row's fingers apart\n";
                split = true;
            }
        }
        if (!placed) result.placement = place_within_bounds(split ? rows : groups);
        result.fixed = fixed_shapes(fingers, result.placement, cell, plan, row, kit);
        print_columns(result.fixed, cell);
        result.routing = Routing();
        if (route_stage(result.fixed, result.placement, result.routing)) {
            result.retries = attempt;
            return result;
        }
        if (attempt == max_retries) break;

        // Lower the bound where the core says the cell is full, else widen
        std::ostringstream named;
        for (int d : result.routing.full_columns) {
            if (d < 0 || 2 * d >= static_cast<int>(result.placement.taken.size())) continue;
            int lowered = std::max(0, result.placement.taken[2 * d] - 1);
            auto found = bounds.capacity.find(d);
            bounds.capacity[d] = found == bounds.capacity.end() ? lowered : std::min(found->second, lowered);
            named << " " << d;
        }
        bounds.start_slots = result.placement.slots + (named.str().empty() ? 1 : 0);
        std::cout << "route: unsat, full diffusion columns" << (named.str().empty() ? " none named" : named.str())
                  << "; placing again with lower bounds from " << bounds.start_slots << " slots\n";
    }
    throw Error(cell.name + ": route is unsat after " + std::to_string(max_retries) + " retries");
}

}  // namespace dalyx
