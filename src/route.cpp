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

struct Grid {
    int columns = 0, tracks = 0;
    int node(int c, int t) const { return c * tracks + t; }
    bool inside(int c, int t) const { return c >= 0 && c < columns && t >= 0 && t < tracks; }
};

struct NetModel {
    std::string name;
    int low = 0, high = 0;                       // column region
    std::vector<int> terms;                      // terminal indices
    std::vector<z3::expr> used[2];               // per node
    std::vector<bool> fixed[2];                  // node is the net's own metal
    std::map<std::pair<int, int>, z3::expr> edges[2];   // (node, node) with first < second
    std::map<int, z3::expr> vias;
    std::map<int, z3::expr> axis[2];             // per via node
    std::map<int, z3::expr> pad_axis;            // per gate contact node
    std::vector<std::pair<z3::expr, Pin>> pins;
};

}  // namespace

bool route(const std::vector<Terminal> &terms, const Placement &placement, const Schematic &cell,
           const RowPlan &plan, const Kit &kit, const Options &options, SolverLog &log,
           Routing &result) {
    Grid grid{2 * placement.slots + 1, static_cast<int>(plan.tracks.size())};
    int nodes = grid.columns * grid.tracks;
    z3::context c;
    z3::solver solver = make_solver(c, options.route_rlimit, options.seed);

    // Mark metal that terminals own
    std::vector<int> owner(nodes, -1);           // Metal1 only; -2 is a rail strip
    std::map<std::string, std::vector<int>> by_net;
    for (size_t i = 0; i < terms.size(); ++i) {
        const Terminal &term = terms[i];
        for (int t : term.tracks) {
            int n = grid.node(term.column, t);
            int mark = is_supply(term.net) ? -2 : static_cast<int>(i);
            if (owner[n] != -1 && (owner[n] == -2 || mark == -2 || terms[owner[n]].net != term.net))
                throw Error(cell.name + ": terminals of " + term.net + " and another net claim one node");
            if (owner[n] == -1) owner[n] = mark;
        }
        if (!is_supply(term.net)) by_net[term.net].push_back(static_cast<int>(i));
    }

    // Route nets with two terminals or a pin
    std::set<std::string> ports(cell.ports.begin(), cell.ports.end());
    std::vector<NetModel> nets;
    for (const auto &[name, list] : by_net) {
        if (list.size() < 2 && !ports.count(name)) continue;
        NetModel net;
        net.name = name;
        net.terms = list;
        int low = grid.columns, high = 0;
        for (int i : list) {
            low = std::min(low, terms[i].column);
            high = std::max(high, terms[i].column);
        }
        int extra = ports.count(name) ? 4 : 2;
        net.low = std::max(0, low - extra);
        net.high = std::min(grid.columns - 1, high + extra);
        nets.push_back(std::move(net));
    }
    int count = static_cast<int>(nets.size());
    auto net_of_owner = [&](int n) { return owner[n] >= 0 ? terms[owner[n]].net : std::string(); };

    // Node and via variables
    for (int i = 0; i < count; ++i) {
        NetModel &net = nets[i];
        for (int layer : {M1, M2}) {
            net.used[layer].assign(nodes, c.bool_val(false));
            net.fixed[layer].assign(nodes, false);
        }
        for (int col = net.low; col <= net.high; ++col)
            for (int t = 0; t < grid.tracks; ++t) {
                int n = grid.node(col, t);
                std::string tag = net.name + "_" + std::to_string(col) + "_" + std::to_string(t);
                if (owner[n] == -1) {
                    net.used[M1][n] = c.bool_const(("m1_" + tag).c_str());
                } else if (net_of_owner(n) == net.name) {
                    net.used[M1][n] = c.bool_val(true);
                    net.fixed[M1][n] = true;
                }
                net.used[M2][n] = c.bool_const(("m2_" + tag).c_str());
                if (!net.used[M1][n].is_false()) {
                    z3::expr via = c.bool_const(("v_" + tag).c_str());
                    solver.add(z3::implies(via, net.used[M1][n] && net.used[M2][n]));
                    net.vias.emplace(n, via);
                }
            }

        // Edges between neighbouring nodes
        for (int layer : {M1, M2})
            for (int col = net.low; col <= net.high; ++col)
                for (int t = 0; t < grid.tracks; ++t) {
                    int n = grid.node(col, t);
                    for (auto [dc, dt] : {std::pair<int, int>{1, 0}, {0, 1}}) {
                        if (!grid.inside(col + dc, t + dt) || col + dc > net.high) continue;
                        int m = grid.node(col + dc, t + dt);
                        if (net.used[layer][n].is_false() || net.used[layer][m].is_false()) continue;
                        z3::expr edge = c.bool_const(("e" + std::to_string(layer) + "_" + net.name + "_" +
                                                      std::to_string(n) + "_" + std::to_string(m)).c_str());
                        solver.add(z3::implies(edge, net.used[layer][n] && net.used[layer][m]));
                        net.edges[layer].emplace(std::make_pair(n, m), edge);
                    }
                }

        // Join the nodes of one strip
        for (int ti : net.terms) {
            const Terminal &term = terms[ti];
            for (size_t k = 0; k + 1 < term.tracks.size(); ++k) {
                int n = grid.node(term.column, term.tracks[k]);
                int m = grid.node(term.column, term.tracks[k + 1]);
                auto found = net.edges[M1].find({n, m});
                if (found != net.edges[M1].end()) solver.add(found->second);
            }
        }
    }

    // One net per node and layer
    for (int layer : {M1, M2})
        for (int n = 0; n < nodes; ++n) {
            z3::expr_vector users(c);
            for (int i = 0; i < count; ++i)
                if (!nets[i].used[layer][n].is_false() && !nets[i].fixed[layer][n])
                    users.push_back(nets[i].used[layer][n]);
            if (users.size() > 1) solver.add(z3::atmost(users, 1));
            bool owned_by_other = layer == M1 && owner[n] != -1;
            if (owned_by_other)
                for (int i = 0; i < count; ++i)
                    if (!nets[i].fixed[M1][n] && !nets[i].used[M1][n].is_false())
                        solver.add(!nets[i].used[M1][n]);
        }

    // Neighbour of a node in a direction
    const std::pair<int, int> directions[4] = {{-1, 0}, {1, 0}, {0, -1}, {0, 1}};
    auto edge_of = [&](NetModel &net, int layer, int n, int m) -> z3::expr {
        auto found = net.edges[layer].find({std::min(n, m), std::max(n, m)});
        return found == net.edges[layer].end() ? c.bool_val(false) : found->second;
    };
    auto taken_by_other = [&](int i, int layer, int col, int t) -> z3::expr {
        if (!grid.inside(col, t)) return c.bool_val(false);
        int m = grid.node(col, t);
        if (layer == M1 && owner[m] != -1 && net_of_owner(m) != nets[i].name) return c.bool_val(true);
        z3::expr any = c.bool_val(false);
        for (int j = 0; j < count; ++j)
            if (j != i && !nets[j].used[layer][m].is_false()) any = any || nets[j].used[layer][m];
        return any;
    };

    // End enclosure of a via or contact along one axis
    auto end_rule = [&](int i, int layer, int col, int t, const z3::expr &along_x) {
        int n = grid.node(col, t);
        z3::expr x_ok = c.bool_val(true), y_ok = c.bool_val(true);
        for (int d = 0; d < 4; ++d) {
            int nc = col + directions[d].first, nt = t + directions[d].second;
            z3::expr clear = grid.inside(nc, nt)
                                 ? (edge_of(nets[i], layer, n, grid.node(nc, nt)) || !taken_by_other(i, layer, nc, nt))
                                 : c.bool_val(true);
            if (d < 2) x_ok = x_ok && clear;
            else y_ok = y_ok && clear;
        }
        return z3::ite(along_x, x_ok, y_ok);
    };

    for (int i = 0; i < count; ++i) {
        NetModel &net = nets[i];
        for (auto &[n, via] : net.vias) {
            int col = n / grid.tracks, t = n % grid.tracks;
            for (int layer : {M1, M2}) {
                z3::expr along_x = c.bool_const(("a" + std::to_string(layer) + "_" + net.name + "_" +
                                                 std::to_string(n)).c_str());
                net.axis[layer].emplace(n, along_x);
                solver.add(z3::implies(via, end_rule(i, layer, col, t, along_x)));
            }
        }
        for (int ti : net.terms) {
            const Terminal &term = terms[ti];
            if (!term.gate) continue;
            int n = grid.node(term.column, plan.pad_track);
            z3::expr along_x = c.bool_const(("p_" + net.name + "_" + std::to_string(n)).c_str());
            net.pad_axis.emplace(n, along_x);
            solver.add(end_rule(i, M1, term.column, plan.pad_track, along_x));
        }
    }

    // Connect every node to the root terminal
    Coord min_area = static_cast<Coord>(kit.rule("M1_d") * 1e6 + 0.5);
    Coord m1_width = kit.metal1_width;
    for (int i = 0; i < count; ++i) {
        NetModel &net = nets[i];
        std::set<int> root_nodes;
        for (int t : terms[net.terms.front()].tracks) root_nodes.insert(grid.node(terms[net.terms.front()].column, t));
        std::vector<z3::expr> level[2];
        for (int layer : {M1, M2})
            for (int n = 0; n < nodes; ++n)
                level[layer].push_back(c.int_const(("l" + std::to_string(layer) + "_" + net.name + "_" +
                                                    std::to_string(n)).c_str()));
        for (int layer : {M1, M2})
            for (int n = 0; n < nodes; ++n) {
                if (net.used[layer][n].is_false()) continue;
                bool root = layer == M1 && root_nodes.count(n);
                if (root) {
                    solver.add(level[layer][n] == 0);
                    continue;
                }
                solver.add(level[layer][n] >= 1);
                int col = n / grid.tracks, t = n % grid.tracks;
                z3::expr parent = c.bool_val(false);
                z3::expr_vector incident(c);
                for (auto [dc, dt] : directions) {
                    if (!grid.inside(col + dc, t + dt)) continue;
                    int m = grid.node(col + dc, t + dt);
                    z3::expr edge = edge_of(net, layer, n, m);
                    if (edge.is_false()) continue;
                    parent = parent || (edge && level[layer][m] < level[layer][n]);
                    incident.push_back(edge);
                }
                auto via = net.vias.find(n);
                if (via != net.vias.end())
                    parent = parent || (via->second && level[1 - layer][n] < level[layer][n]);
                solver.add(z3::implies(net.used[layer][n], parent));

                // Leave no stub without a via
                if (!net.fixed[layer][n]) {
                    z3::expr has_via = via != net.vias.end() ? via->second : c.bool_val(false);
                    z3::expr one = incident.size() > 0 ? z3::atleast(incident, 1) : c.bool_val(false);
                    z3::expr two = incident.size() > 1 ? z3::atleast(incident, 2) : c.bool_val(false);
                    solver.add(z3::implies(net.used[layer][n], one && (has_via || two)));
                }
            }

        // Grow small terminal metal with a wire
        for (int ti : net.terms) {
            const Terminal &term = terms[ti];
            Coord length = term.gate ? kit.rule_nm("Cnt_a") + 2 * kit.rule_nm("M1_c1")
                                     : std::max(term.y1, plan.tracks[term.tracks.back()] + m1_width / 2) -
                                           std::min(term.y0, plan.tracks[term.tracks.front()] - m1_width / 2);
            if (length * m1_width >= min_area) continue;
            z3::expr leaves = c.bool_val(false);
            for (int t : term.tracks) {
                int n = grid.node(term.column, t);
                for (auto [dc, dt] : directions) {
                    if (!grid.inside(term.column + dc, t + dt)) continue;
                    int m = grid.node(term.column + dc, t + dt);
                    if (net.fixed[M1][m] && owner[m] == ti) continue;
                    leaves = leaves || edge_of(net, M1, n, m);
                }
            }
            solver.add(leaves);
        }
    }

    // Pins: a straight bar over two access points, Metal2 kept clear
    Coord landing = kit.via1_size / 2 + kit.rule_nm("V1_c1");
    Coord m2_clear = kit.metal2_width / 2 + kit.rule_nm("Mn_b") + landing + kit.rule_nm("grid") * 2;
    for (int i = 0; i < count; ++i) {
        NetModel &net = nets[i];
        if (!ports.count(net.name)) continue;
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
                z3::expr chosen = c.bool_const(("pin_" + net.name + "_" + std::to_string(t) + "_" +
                                                std::to_string(access)).c_str());
                z3::expr need = c.bool_val(true);
                for (int col = first; col < last; ++col)
                    need = need && edge_of(net, M1, grid.node(col, t), grid.node(col + 1, t));
                for (int col = 0; col < grid.columns; ++col)
                    for (int dt = -1; dt <= 1; ++dt) {
                        if (!grid.inside(col, t + dt)) continue;
                        bool near = std::abs(placement.x[col] - access) < m2_clear ||
                                    std::abs(placement.x[col] - access - plan.access_pitch) < m2_clear;
                        if (!near) continue;
                        for (int j = 0; j < count; ++j)
                            if (!nets[j].used[M2][grid.node(col, t + dt)].is_false())
                                need = need && !nets[j].used[M2][grid.node(col, t + dt)];
                    }
                solver.add(z3::implies(chosen, need));
                any = any || chosen;
                Pin pin{t, first, last, access};
                net.pins.emplace_back(chosen, pin);
            }
        if (net.pins.empty()) {
            std::cout << "route: pin " << net.name << " has no room for two access points\n";
            return false;
        }
        solver.add(any);
    }

    // Is there any route at this width
    if (!decide(solver, "route " + cell.name + " at " + std::to_string(placement.slots) + " slots", log))
        return false;
    std::unique_ptr<z3::model> kept = std::make_unique<z3::model>(solver.get_model());

    // Tighten Metal2 use, then wire length
    z3::expr_vector upper(c), lower_wires(c);
    for (NetModel &net : nets) {
        for (auto &[key, edge] : net.edges[M2]) upper.push_back(edge);
        for (auto &[n, via] : net.vias) upper.push_back(via);
        for (auto &[key, edge] : net.edges[M1]) lower_wires.push_back(edge);
    }
    auto total = [&](const z3::expr_vector &list) {
        z3::expr sum = c.int_val(0);
        for (unsigned k = 0; k < list.size(); ++k) sum = sum + z3::ite(list[k], c.int_val(1), c.int_val(0));
        return sum;
    };
    for (auto [name, sum] : {std::pair<std::string, z3::expr>{"Metal2 and vias", total(upper)},
                             {"Metal1 wire", total(lower_wires)}}) {
        int current = kept->eval(sum, true).get_numeral_int();
        int floor = 0;
        for (int step = 0; step < options.tighten_steps && floor < current; ++step) {
            int target = (floor + current - 1) / 2;
            solver.push();
            solver.add(sum <= target);
            bool sat = decide(solver, "route " + name + " <= " + std::to_string(target), log);
            if (sat) {
                kept = std::make_unique<z3::model>(solver.get_model());
                current = kept->eval(sum, true).get_numeral_int();
            } else {
                floor = target + 1;
            }
            solver.pop();
        }
        solver.add(sum <= current);
        std::cout << "route: " << name << " " << current << "\n";
    }

    // Read the wires back
    z3::model &model = *kept;
    for (NetModel &net : nets) {
        for (int layer : {M1, M2})
            for (auto &[key, edge] : net.edges[layer]) {
                if (!model.eval(edge, true).is_true()) continue;
                Wire wire;
                wire.net = net.name;
                wire.layer = layer + 1;
                wire.column0 = key.first / grid.tracks;
                wire.track0 = key.first % grid.tracks;
                wire.column1 = key.second / grid.tracks;
                wire.track1 = key.second % grid.tracks;
                result.wires.push_back(wire);
            }
        for (auto &[n, via] : net.vias) {
            if (!model.eval(via, true).is_true()) continue;
            Via v;
            v.net = net.name;
            v.column = n / grid.tracks;
            v.track = n % grid.tracks;
            v.metal1_along_x = model.eval(net.axis[M1].at(n), true).is_true();
            v.metal2_along_x = model.eval(net.axis[M2].at(n), true).is_true();
            result.vias.push_back(v);
        }
        for (auto &[n, along_x] : net.pad_axis)
            result.pad_along_x[n / grid.tracks] = model.eval(along_x, true).is_true();
        for (auto &[chosen, pin] : net.pins)
            if (model.eval(chosen, true).is_true()) {
                result.pins[net.name] = pin;
                break;
            }
    }
    std::cout << "route: " << cell.name << " " << result.wires.size() << " wires, "
              << result.vias.size() << " vias\n";
    return true;
}

}  // namespace dalyx
