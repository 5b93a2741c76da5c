// Route stage
#include "layout.hpp"
#include "solver.hpp"

#include <algorithm>
#include <iostream>
#include <memory>
#include <set>

namespace dalyx {

std::vector<Terminal> terminals(const std::vector<Finger> &fingers, const Placement &placement,
                                const Schematic &cell, const RowPlan &plan, const Kit &kit) {
    Coord contact = kit.rule_nm("Cnt_a");
    Coord contact_space = kit.rule_nm("Cnt_b");
    Coord enclosure = kit.rule_nm("Cnt_c");
    Coord endcap = kit.rule_nm("M1_c1");
    Coord spacing = kit.rule_nm("M1_b");
    Coord grid = kit.rule_nm("grid");
    Coord reach = kit.via1_size / 2 + kit.rule_nm("V1_c1");
    std::vector<Terminal> result;

    // Collect diffusion columns of each row
    struct Strip {
        std::string net;
        Coord w = 0;
    };
    std::map<std::pair<int, int>, Strip> strips;   // (row, column)
    std::map<int, std::string> gates;
    for (size_t f = 0; f < fingers.size(); ++f) {
        const Finger &finger = fingers[f];
        int gate = 2 * placement.slot[f] + 1;
        int row = finger.type == Channel::N ? 0 : 1;
        std::string left = placement.flipped[f] ? finger.right : finger.left;
        std::string right = placement.flipped[f] ? finger.left : finger.right;
        for (auto [column, net] : {std::pair<int, std::string>{gate - 1, left}, {gate + 1, right}}) {
            auto found = strips.find({row, column});
            if (found == strips.end()) {
                strips[{row, column}] = Strip{net, finger.w};
            } else {
                if (found->second.net != net)
                    throw Error(cell.name + ": nets " + net + " and " + found->second.net +
                                " meet in one diffusion column");
                found->second.w = std::min(found->second.w, finger.w);
            }
        }
        auto found = gates.find(gate);
        if (found != gates.end() && found->second != finger.gate)
            throw Error(cell.name + ": gates " + finger.gate + " and " + found->second + " share a column");
        gates[gate] = finger.gate;
    }

    // Diffusion strips with their contacts
    for (const auto &[key, strip] : strips) {
        Terminal term;
        term.net = strip.net;
        term.column = key.second;
        term.row = key.first == 0 ? Channel::N : Channel::P;
        term.activ_y0 = term.row == Channel::N ? plan.n_bottom : plan.p_top - strip.w;
        term.activ_y1 = term.activ_y0 + strip.w;
        int count = static_cast<int>((strip.w - 2 * enclosure - contact) / (contact + contact_space)) + 1;
        Coord total = count * contact + (count - 1) * contact_space;
        Coord start = term.activ_y0 + (strip.w - total) / 2 / grid * grid;
        for (int i = 0; i < count; ++i) term.contacts.push_back(start + i * (contact + contact_space));
        term.y0 = term.contacts.front() - endcap;
        term.y1 = term.contacts.back() + contact + endcap;
        if (is_supply(term.net)) {
            if (term.row == Channel::N) term.y0 = kit.vss_rail.y1 - 1;
            else term.y1 = kit.vdd_rail.y0 + 1;
        }

        // Tracks too close for another net
        for (size_t t = 0; t < plan.tracks.size(); ++t) {
            Coord y = plan.tracks[t];
            if (y - reach < term.y1 + spacing && y + reach > term.y0 - spacing)
                term.tracks.push_back(static_cast<int>(t));
        }
        if (term.tracks.empty() && !is_supply(term.net))
            throw Error(cell.name + ": diffusion of " + term.net + " reaches no Metal1 track");
        result.push_back(term);
    }

    // Gate contacts in the channel
    for (const auto &[column, net] : gates) {
        Terminal term;
        term.net = net;
        term.column = column;
        term.gate = true;
        term.tracks = {plan.pad_track};
        result.push_back(term);
    }
    return result;
}

namespace {

enum { M1 = 0, M2 = 1 };
const std::pair<int, int> directions[4] = {{-1, 0}, {1, 0}, {0, -1}, {0, 1}};

struct Grid {
    int columns = 0, tracks = 0;
    int node(int c, int t) const { return c * tracks + t; }
    int column(int n) const { return n / tracks; }
    int track(int n) const { return n % tracks; }
    bool inside(int c, int t) const { return c >= 0 && c < columns && t >= 0 && t < tracks; }
};

// What the terminals put on every node before any net is routed.
struct Board {
    Grid grid;
    std::vector<std::string> fixed;          // Metal1 of terminals: net, "#rail" or empty
    std::vector<int> terminal_of;            // Metal1 node -> terminal index, or -1
    std::vector<bool> pad_at;                // gate contacts

    // May this net put metal on the node?
    bool open(const std::string &net, int layer, int n) const {
        return layer == M2 || fixed[n].empty() || fixed[n] == net;
    }

    // Is there another net's gate contact on the node?
    bool pad_of_other(const std::string &net, int c, int t) const {
        if (!grid.inside(c, t)) return false;
        int n = grid.node(c, t);
        return pad_at[n] && fixed[n] != net;
    }
};

}  // namespace

namespace {

// Route every net in one z3 problem, so that no net boxes in another.
bool route_together(const std::vector<Terminal> &terms, const Placement &placement, const Schematic &cell,
                    const RowPlan &plan, const Kit &kit, const Options &options, SolverLog &log,
                    Routing &result) {
    Board board;
    board.grid = Grid{2 * placement.slots + 1, static_cast<int>(plan.tracks.size())};
    const Grid &grid = board.grid;
    int nodes = grid.columns * grid.tracks;
    board.fixed.assign(nodes, "");
    board.terminal_of.assign(nodes, -1);
    board.pad_at.assign(nodes, false);

    // Mark the metal of every terminal
    std::map<std::string, std::vector<int>> by_net;
    for (size_t i = 0; i < terms.size(); ++i) {
        const Terminal &term = terms[i];
        std::string mark = is_supply(term.net) ? "#rail" : term.net;
        for (int t : term.tracks) {
            int n = grid.node(term.column, t);
            if (!board.fixed[n].empty() && board.fixed[n] != mark)
                throw Error(cell.name + ": terminals of " + term.net + " and " + board.fixed[n] + " claim one node");
            board.fixed[n] = mark;
            board.terminal_of[n] = static_cast<int>(i);
            if (term.gate) board.pad_at[n] = true;
        }
        if (!is_supply(term.net)) by_net[term.net].push_back(static_cast<int>(i));
    }

    std::set<std::string> ports(cell.ports.begin(), cell.ports.end());
    std::vector<std::string> names;
    for (const auto &[name, list] : by_net)
        if (list.size() >= 2 || ports.count(name)) names.push_back(name);
    int count = static_cast<int>(names.size());

    Coord min_area = static_cast<Coord>(kit.rule("M1_d") * 1e6 + 0.5);
    Coord m1_width = kit.metal1_width;
    Coord landing = kit.via1_size / 2 + kit.rule_nm("V1_c1");
    Coord m2_clear = kit.metal2_width / 2 + kit.rule_nm("Mn_b") + landing + kit.rule_nm("grid") * 2;

    z3::context c;
    z3::solver solver = make_solver(c, options.route_rlimit, options.seed);
    struct NetVars {
        std::string name;
        int low = 0, high = 0;
        std::vector<z3::expr> used[2];
        std::map<std::pair<int, int>, z3::expr> edges[2];
        std::map<int, z3::expr> vias;
        std::map<int, z3::expr> axis[2];
        std::vector<std::pair<z3::expr, Pin>> pins;
    };
    std::vector<NetVars> nets(count);
    auto edge = [&](NetVars &net, int layer, int n, int m) -> z3::expr {
        auto found = net.edges[layer].find({std::min(n, m), std::max(n, m)});
        return found == net.edges[layer].end() ? c.bool_val(false) : found->second;
    };

    // Variables of every net
    for (int i = 0; i < count; ++i) {
        NetVars &net = nets[i];
        net.name = names[i];
        const std::vector<int> &list = by_net[net.name];
        int low = grid.columns, high = 0;
        for (int ti : list) {
            low = std::min(low, terms[ti].column);
            high = std::max(high, terms[ti].column);
        }
        net.low = std::max(0, low - 2);
        net.high = ports.count(net.name) ? grid.columns - 1 : std::min(grid.columns - 1, high + 2);
        for (int layer : {M1, M2}) net.used[layer].assign(nodes, c.bool_val(false));
        for (int col = net.low; col <= net.high; ++col)
            for (int t = 0; t < grid.tracks; ++t) {
                int n = grid.node(col, t);
                std::string tag = net.name + "_" + std::to_string(col) + "_" + std::to_string(t);
                for (int layer : {M1, M2}) {
                    if (!board.open(net.name, layer, n)) continue;
                    bool forced = layer == M1 && board.fixed[n] == net.name;
                    net.used[layer][n] = forced ? c.bool_val(true)
                                                : c.bool_const(("m" + std::to_string(layer + 1) + "_" + tag).c_str());
                }
                if (!net.used[M1][n].is_false() && !net.used[M2][n].is_false()) {
                    z3::expr via = c.bool_const(("v_" + tag).c_str());
                    solver.add(z3::implies(via, net.used[M1][n] && net.used[M2][n]));
                    net.vias.emplace(n, via);
                }
            }
        for (int layer : {M1, M2})
            for (int col = net.low; col <= net.high; ++col)
                for (int t = 0; t < grid.tracks; ++t) {
                    int n = grid.node(col, t);
                    for (auto [dc, dt] : {std::pair<int, int>{1, 0}, {0, 1}}) {
                        if (!grid.inside(col + dc, t + dt) || col + dc > net.high) continue;
                        int m = grid.node(col + dc, t + dt);
                        if (net.used[layer][n].is_false() || net.used[layer][m].is_false()) continue;
                        z3::expr e = c.bool_const(("e" + std::to_string(layer + 1) + "_" + net.name + "_" +
                                                   std::to_string(n) + "_" + std::to_string(m)).c_str());
                        solver.add(z3::implies(e, net.used[layer][n] && net.used[layer][m]));
                        net.edges[layer].emplace(std::make_pair(n, m), e);
                    }
                }
        for (int ti : list)
            for (size_t k = 0; k + 1 < terms[ti].tracks.size(); ++k)
                solver.add(edge(net, M1, grid.node(terms[ti].column, terms[ti].tracks[k]),
                                grid.node(terms[ti].column, terms[ti].tracks[k + 1])));
    }

    // One net per node and layer
    for (int layer : {M1, M2})
        for (int n = 0; n < nodes; ++n) {
            z3::expr_vector users(c);
            for (NetVars &net : nets)
                if (!net.used[layer][n].is_false() && !net.used[layer][n].is_true()) users.push_back(net.used[layer][n]);
            if (users.size() > 1) solver.add(z3::atmost(users, 1));
        }

    // Reach, stubs, small terminals and pins of each net
    z3::expr_vector upper(c), lower_wires(c);
    for (int i = 0; i < count; ++i) {
        NetVars &net = nets[i];
        const std::vector<int> &list = by_net[net.name];
        std::vector<int> by_column(list);
        std::sort(by_column.begin(), by_column.end(),
                  [&](int a, int b) { return terms[a].column < terms[b].column; });
        const Terminal &root = terms[by_column[by_column.size() / 2]];
        std::set<int> roots;
        for (int t : root.tracks) roots.insert(grid.node(root.column, t));
        std::vector<int> open_nodes[2];
        for (int layer : {M1, M2})
            for (int n = 0; n < nodes; ++n)
                if (!net.used[layer][n].is_false()) open_nodes[layer].push_back(n);

        // A path may run to the far end of the region and detour over every track once
        int steps = std::max(root.column - net.low, net.high - root.column) + 2 * grid.tracks;
        std::map<int, z3::expr> reach[2];
        for (int layer : {M1, M2})
            for (int n : open_nodes[layer]) reach[layer].emplace(n, c.bool_val(layer == M1 && roots.count(n) > 0));
        for (int step = 1; step <= steps; ++step) {
            std::map<int, z3::expr> next[2];
            for (int layer : {M1, M2})
                for (int n : open_nodes[layer]) {
                    if (layer == M1 && roots.count(n)) {
                        next[layer].emplace(n, c.bool_val(true));
                        continue;
                    }
                    z3::expr reached = c.bool_const(("r" + std::to_string(step) + "_" + net.name + "_" +
                                                     std::to_string(layer + 1) + "_" + std::to_string(n)).c_str());
                    z3::expr why = reach[layer].at(n);
                    int col = grid.column(n), t = grid.track(n);
                    for (auto [dc, dt] : directions) {
                        if (!grid.inside(col + dc, t + dt)) continue;
                        int m = grid.node(col + dc, t + dt);
                        z3::expr e = edge(net, layer, n, m);
                        if (e.is_false()) continue;
                        why = why || (e && reach[layer].at(m));
                    }
                    auto via = net.vias.find(n);
                    if (via != net.vias.end()) why = why || (via->second && reach[1 - layer].at(n));
                    solver.add(z3::implies(reached, why));
                    next[layer].emplace(n, reached);
                }
            reach[M1].swap(next[M1]);
            reach[M2].swap(next[M2]);
        }
        for (int layer : {M1, M2})
            for (int n : open_nodes[layer]) {
                solver.add(z3::implies(net.used[layer][n], reach[layer].at(n)));

                // Leave no Metal2 stub without a via; a short Metal1 stub may grow a small terminal
                if (layer == M1 && board.fixed[n] == net.name) continue;
                int col = grid.column(n), t = grid.track(n);
                z3::expr_vector incident(c);
                for (auto [dc, dt] : directions) {
                    if (!grid.inside(col + dc, t + dt)) continue;
                    z3::expr e = edge(net, layer, n, grid.node(col + dc, t + dt));
                    if (!e.is_false()) incident.push_back(e);
                }
                auto via = net.vias.find(n);
                z3::expr has_via = via != net.vias.end() ? via->second : c.bool_val(false);
                z3::expr one = incident.size() > 0 ? z3::atleast(incident, 1) : c.bool_val(false);
                z3::expr two = incident.size() > 1 ? z3::atleast(incident, 2) : c.bool_val(false);
                solver.add(z3::implies(net.used[layer][n], layer == M1 ? one : one && (has_via || two)));
            }

        // Grow small terminal metal with a wire
        for (int ti : list) {
            const Terminal &term = terms[ti];
            Coord length = term.gate ? kit.rule_nm("Cnt_a") + 2 * kit.rule_nm("M1_c1")
                                     : std::max(term.y1, plan.tracks[term.tracks.back()] + m1_width / 2) -
                                           std::min(term.y0, plan.tracks[term.tracks.front()] - m1_width / 2);
            if (length * m1_width >= min_area) continue;
            z3::expr grown = c.bool_val(false);
            for (int t : term.tracks) {
                int n = grid.node(term.column, t);
                for (auto [dc, dt] : directions) {
                    if (!grid.inside(term.column + dc, t + dt)) continue;
                    int m = grid.node(term.column + dc, t + dt);
                    if (board.terminal_of[m] == ti) continue;
                    grown = grown || edge(net, M1, n, m);
                }
            }
            solver.add(grown);
        }

        // Pins: a straight bar over two access points, Metal2 kept clear
        if (ports.count(net.name)) {
            z3::expr any = c.bool_val(false);
            for (int t = 0; t < grid.tracks; ++t)
                for (Coord access = plan.access_offset; access + plan.access_pitch < placement.width;
                     access += plan.access_pitch) {
                    Coord left = access - landing, right = access + plan.access_pitch + landing;
                    int first = -1, last = -1;
                    for (int col = 0; col < grid.columns; ++col) {
                        if (placement.x[col] - m1_width / 2 <= left) first = col;
                        if (last < 0 && placement.x[col] + m1_width / 2 >= right) last = col;
                    }
                    if (first < net.low || last < 0 || last > net.high || first >= last) continue;
                    z3::expr need = c.bool_val(true);
                    for (int col = first; col < last; ++col)
                        need = need && edge(net, M1, grid.node(col, t), grid.node(col + 1, t));
                    if (need.is_false()) continue;
                    for (int col = 0; col < grid.columns; ++col)
                        for (int dt = -1; dt <= 1; ++dt) {
                            if (!grid.inside(col, t + dt)) continue;
                            bool near = std::abs(placement.x[col] - access) < m2_clear ||
                                        std::abs(placement.x[col] - access - plan.access_pitch) < m2_clear;
                            if (!near) continue;
                            int m = grid.node(col, t + dt);
                            for (NetVars &any_net : nets) need = need && !any_net.used[M2][m];
                        }
                    z3::expr chosen = c.bool_const(("pin_" + net.name + "_" + std::to_string(t) + "_" +
                                                    std::to_string(access)).c_str());
                    solver.add(z3::implies(chosen, need));
                    any = any || chosen;
                    net.pins.emplace_back(chosen, Pin{t, first, last, access});
                }
            if (net.pins.empty()) {
                std::cout << "route: pin " << net.name << " has no room for two access points\n";
                return false;
            }
            solver.add(any);
        }

        for (int layer : {M1, M2})
            for (auto &[key, e] : net.edges[layer]) (layer == M1 ? lower_wires : upper).push_back(e);
        for (auto &[n, via] : net.vias) upper.push_back(via);
    }

    // Keep the end enclosure of each via clear of other nets
    auto facing = [&](int i, int layer, int col, int t) -> z3::expr {
        if (!grid.inside(col, t)) return c.bool_val(false);
        int m = grid.node(col, t);
        if (layer == M1 && board.pad_of_other(nets[i].name, col, t)) return c.bool_val(true);
        z3::expr any = c.bool_val(false);

        // A pin bar is as wide as a via landing
        if (layer == M1)
            for (int j = 0; j < count; ++j)
                if (j != i)
                    for (auto &[chosen, pin] : nets[j].pins)
                        if (pin.track == t && col >= pin.first && col <= pin.last) any = any || chosen;
        for (int j = 0; j < count; ++j) {
            if (j == i) continue;
            if (layer == M1) {
                auto via = nets[j].vias.find(m);
                if (via != nets[j].vias.end()) any = any || via->second;
            } else if (!nets[j].used[M2][m].is_false()) {
                any = any || nets[j].used[M2][m];
            }
        }
        return any;
    };
    std::vector<std::pair<int, z3::expr>> pad_axes;
    for (int i = 0; i < count; ++i) {
        NetVars &net = nets[i];
        for (auto &[n, via] : net.vias) {
            int col = grid.column(n), t = grid.track(n);
            for (int layer : {M1, M2}) {
                z3::expr along_x = c.bool_const(("a" + std::to_string(layer + 1) + "_" + net.name + "_" +
                                                 std::to_string(n)).c_str());
                net.axis[layer].emplace(n, along_x);
                z3::expr x_ok = c.bool_val(true), y_ok = c.bool_val(true);
                for (int d = 0; d < 4; ++d) {
                    int nc = col + directions[d].first, nt = t + directions[d].second;
                    if (!grid.inside(nc, nt)) continue;
                    z3::expr clear = edge(net, layer, n, grid.node(nc, nt)) || !facing(i, layer, nc, nt);
                    (d < 2 ? x_ok : y_ok) = (d < 2 ? x_ok : y_ok) && clear;
                }
                solver.add(z3::implies(via, z3::ite(along_x, x_ok, y_ok)));
            }
        }

        // A gate contact's end enclosure takes the axis that is clear
        for (int ti : by_net[net.name]) {
            const Terminal &term = terms[ti];
            if (!term.gate) continue;
            int n = grid.node(term.column, plan.pad_track);
            z3::expr along_x = c.bool_const(("p_" + net.name + "_" + std::to_string(n)).c_str());
            z3::expr x_ok = c.bool_val(true), y_ok = c.bool_val(true);
            for (int d = 0; d < 4; ++d) {
                int nc = term.column + directions[d].first, nt = plan.pad_track + directions[d].second;
                if (!grid.inside(nc, nt)) continue;
                z3::expr clear = edge(net, M1, n, grid.node(nc, nt)) || !facing(i, M1, nc, nt);
                (d < 2 ? x_ok : y_ok) = (d < 2 ? x_ok : y_ok) && clear;
            }
            solver.add(z3::ite(along_x, x_ok, y_ok));
            pad_axes.emplace_back(term.column, along_x);
        }
    }

    // Is there any route at this width
    if (!decide(solver, "route " + cell.name + " at " + std::to_string(placement.slots) + " slots", log))
        return false;
    std::unique_ptr<z3::model> kept = std::make_unique<z3::model>(solver.get_model());

    // Tighten Metal2 use, then wire length
    auto count_true = [&](const z3::expr_vector &items) {
        int on = 0;
        for (unsigned k = 0; k < items.size(); ++k) on += kept->eval(items[k], true).is_true();
        return on;
    };
    for (auto [what, items] : {std::pair<std::string, z3::expr_vector>{"Metal2 and vias", upper},
                               {"Metal1 wire", lower_wires}}) {
        // Steps of a tenth stay near sat answers, which z3 finds far faster than unsat proofs
        int current = count_true(items);
        for (int step = 0; step < options.tighten_steps && current > 0; ++step) {
            int target = current - std::max(1, current / 10);
            solver.push();
            solver.add(z3::atmost(items, target));
            bool sat = decide(solver, "route " + cell.name + " " + what + " <= " + std::to_string(target), log);
            if (sat) {
                kept = std::make_unique<z3::model>(solver.get_model());
                current = count_true(items);
            }
            solver.pop();
            if (!sat) break;
        }
        if (items.size() > 0) solver.add(z3::atmost(items, current));
        std::cout << "route: " << what << " " << current << "\n";
    }

    // Read every net back
    z3::model &model = *kept;
    for (auto &[column, along_x] : pad_axes) result.pad_along_x[column] = model.eval(along_x, true).is_true();
    for (NetVars &net : nets) {
        for (int layer : {M1, M2})
            for (auto &[key, e] : net.edges[layer])
                if (model.eval(e, true).is_true())
                    result.wires.push_back(Wire{net.name, layer + 1, grid.column(key.first), grid.track(key.first),
                                                grid.column(key.second), grid.track(key.second)});
        for (auto &[n, via] : net.vias)
            if (model.eval(via, true).is_true())
                result.vias.push_back(Via{net.name, grid.column(n), grid.track(n),
                                          model.eval(net.axis[M1].at(n), true).is_true(),
                                          model.eval(net.axis[M2].at(n), true).is_true()});
        for (auto &[chosen, pin] : net.pins)
            if (model.eval(chosen, true).is_true()) {
                result.pins[net.name] = pin;
                break;
            }
    }
    std::cout << "route: " << cell.name << " " << result.wires.size() << " wires, " << result.vias.size()
              << " vias\n";
    return true;
}

}  // namespace

bool route(const std::vector<Terminal> &terms, const Placement &placement, const Schematic &cell,
           const RowPlan &plan, const Kit &kit, const Options &options, SolverLog &log,
           Routing &result) {
    result = Routing();
    return route_together(terms, placement, cell, plan, kit, options, log, result);
}

}  // namespace dalyx
