// Fixed shapes of a placement
#include "layout.hpp"

#include <algorithm>
#include <numeric>

namespace dalyx {

int Nets::id(const std::string &name) const {
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return static_cast<int>(i);
    throw Error("unknown net " + name);
}

int Nets::add(const std::string &name) {
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return static_cast<int>(i);
    names.push_back(name);
    supply.push_back(is_supply(name));
    return static_cast<int>(names.size()) - 1;
}

StripShape strip_shape(Channel row, Coord w, const RowPlan &plan, const Kit &kit) {
    Coord contact = kit.rule_nm("Cnt_a"), space = kit.rule_nm("Cnt_b"), enclosure = kit.rule_nm("Cnt_c");
    Coord grid = kit.rule_nm("grid"), endcap = kit.rule_nm("M1_c1");
    Coord activ0 = row == Channel::N ? plan.n_bottom : plan.p_top - w;
    StripShape shape;
    shape.contacts = static_cast<int>((w - 2 * enclosure - contact) / (contact + space)) + 1;
    Coord total = shape.contacts * contact + (shape.contacts - 1) * space;
    shape.start = activ0 + (w - total) / 2 / grid * grid;
    shape.y0 = shape.start - endcap;
    shape.y1 = shape.start + total + endcap;

    // Push a lone contact to the rail side, so that it takes no track of the gap
    if (shape.contacts == 1) {
        shape.lone = true;
        shape.start = row == Channel::N ? activ0 + enclosure : plan.p_top - enclosure - contact;
        shape.y0 = shape.start;
        shape.y1 = shape.start + contact;
    }
    return shape;
}

Fixed fixed_shapes(const std::vector<Finger> &fingers, const Placement &placement, const Schematic &cell,
                   const RowPlan &plan, const RowTemplate &row, const Kit &kit) {
    Fixed fixed;
    Nets &nets = fixed.nets;
    for (const std::string &port : cell.ports) nets.add(port);
    for (const Finger &f : fingers) {
        nets.add(f.gate);
        nets.add(f.left);
        nets.add(f.right);
    }
    const std::vector<Coord> &x = placement.x;
    int columns = static_cast<int>(x.size());
    Coord contact = kit.rule_nm("Cnt_a"), contact_half = contact / 2;
    Coord contact_space = kit.rule_nm("Cnt_b"), enclosure = kit.rule_nm("Cnt_c");
    Coord endcap = kit.rule_nm("M1_c1"), m1_half = kit.rule_nm("M1_a") / 2;
    Coord extension = kit.rule_nm("Gat_c");
    Coord activ_reach = contact_half + enclosure;

    // Find the strips: net and narrowest finger at each column and row
    struct Strip {
        int net = -1;
        Coord w = 0;
        int users = 0;
    };
    std::vector<std::array<Strip, 2>> strips(columns);
    std::map<std::string, int> diffusion_uses;
    std::set<std::string> gate_nets, ports(cell.ports.begin(), cell.ports.end());
    for (const Finger &f : fingers) {
        gate_nets.insert(f.gate);
        if (f.left != f.right) {
            ++diffusion_uses[f.left];
            ++diffusion_uses[f.right];
        }
    }
    for (size_t f = 0; f < fingers.size(); ++f) {
        int r = fingers[f].type == Channel::N ? 0 : 1;
        int g = 2 * placement.slot[f] + 1;
        const std::string &left = placement.flipped[f] ? fingers[f].right : fingers[f].left;
        const std::string &right = placement.flipped[f] ? fingers[f].left : fingers[f].right;
        for (auto [column, net] : {std::pair<int, std::string>{g - 1, left}, {g + 1, right}}) {
            Strip &s = strips[column][r];
            int id = nets.id(net);
            if (s.net >= 0 && s.net != id)
                throw Error(cell.name + ": nets " + net + " and " + nets.names[s.net] + " meet in one diffusion column");
            s.w = s.net < 0 ? fingers[f].w : std::min(s.w, fingers[f].w);
            s.net = id;
            ++s.users;
        }
    }
    auto contacted = [&](int column, int r) {
        const Strip &s = strips[column][r];
        const std::string &net = nets.names[s.net];
        bool internal = !is_supply(net) && !ports.count(net) && !gate_nets.count(net) && diffusion_uses[net] == 2;
        return !(internal && s.users == 2);
    };

    // Join fingers that share diffusion into islands
    std::vector<int> island(fingers.size());
    std::iota(island.begin(), island.end(), 0);
    std::function<int(int)> find = [&](int i) { return island[i] == i ? i : island[i] = find(island[i]); };
    for (size_t a = 0; a < fingers.size(); ++a)
        for (size_t b = a + 1; b < fingers.size(); ++b)
            if (fingers[a].type == fingers[b].type && std::abs(placement.slot[a] - placement.slot[b]) == 1)
                island[find(static_cast<int>(a))] = find(static_cast<int>(b));
    int island_base = static_cast<int>(nets.names.size()) + 1000;

    // Draw diffusion of every finger; a wider one ends Gat_d short of a narrower neighbour's gate, hung on that
    // gate, whose own diffusion encloses the shared contacts
    std::map<std::pair<int, int>, int> finger_at;   // (row, slot) -> finger
    for (size_t f = 0; f < fingers.size(); ++f)
        finger_at[{fingers[f].type == Channel::N ? 0 : 1, placement.slot[f]}] = static_cast<int>(f);
    auto end_at = [&](size_t f, int r, int side) {
        int g = 2 * placement.slot[f] + 1;
        int d = g + side;
        auto next = finger_at.find({r, placement.slot[f] + side});
        if (next != finger_at.end() && fingers[next->second].w < fingers[f].w)
            return x[g + 2 * side] - side * (fingers[next->second].l / 2 + kit.rule_nm("Gat_d"));
        return x[d] + side * (contacted(d, r) ? activ_reach : 0);
    };
    for (size_t f = 0; f < fingers.size(); ++f) {
        int r = fingers[f].type == Channel::N ? 0 : 1;
        Coord y0 = r == 0 ? plan.n_bottom : plan.p_top - fingers[f].w;
        Coord left = end_at(f, r, -1);
        Coord right = end_at(f, r, 1);
        fixed.pieces.push_back(Piece{Layer::Activ, Rect{left, y0, right, y0 + fingers[f].w},
                                     island_base + find(static_cast<int>(f))});
    }

    // Draw gate lines, one a column where both rows share the net
    fixed.column_text.assign(columns, "");
    for (int g = 1; g < columns; g += 2) {
        int finger_at[2] = {-1, -1};
        for (size_t f = 0; f < fingers.size(); ++f)
            if (2 * placement.slot[f] + 1 == g) finger_at[fingers[f].type == Channel::N ? 0 : 1] = static_cast<int>(f);
        std::string text;
        for (int r = 0; r < 2; ++r) {
            if (finger_at[r] < 0) continue;
            const Finger &f = fingers[finger_at[r]];
            text += (text.empty() ? "" : " / ") + cell.devices[f.device].name + " (" + f.gate + ")";
        }
        fixed.column_text[g] = text;
        auto line = [&](int r) {
            const Finger &f = fingers[finger_at[r]];
            Coord y0 = r == 0 ? plan.n_bottom : plan.p_top - f.w;
            Coord half = f.l / 2;
            return Rect{x[g] - half, y0 - extension, x[g] - half + f.l, y0 + f.w + extension};
        };
        bool shared = finger_at[0] >= 0 && finger_at[1] >= 0 &&
                      fingers[finger_at[0]].gate == fingers[finger_at[1]].gate;
        if (shared) {
            Rect n = line(0), p = line(1);
            Rect joined{std::min(n.x0, p.x0), n.y0, std::max(n.x1, p.x1), p.y1};
            int net = nets.id(fingers[finger_at[0]].gate);
            if (nets.supply[net]) throw Error(cell.name + ": a gate on a supply net is not supported");
            fixed.pieces.push_back(Piece{Layer::Poly, joined, net});
            fixed.terminals.push_back(Terminal{net, g, true, Channel::N, true, joined});
            continue;
        }
        for (int r = 0; r < 2; ++r) {
            if (finger_at[r] < 0) continue;
            int net = nets.id(fingers[finger_at[r]].gate);
            if (nets.supply[net]) throw Error(cell.name + ": a gate on a supply net is not supported");
            fixed.pieces.push_back(Piece{Layer::Poly, line(r), net});
            fixed.terminals.push_back(Terminal{net, g, true, r == 0 ? Channel::N : Channel::P, false, line(r)});
        }
    }

    // Draw contacted strips; supplies run to their rail
    for (int d = 0; d < columns; d += 2)
        for (int r = 0; r < 2; ++r) {
            const Strip &s = strips[d][r];
            if (s.net < 0 || !contacted(d, r)) continue;
            StripShape shape = strip_shape(r == 0 ? Channel::N : Channel::P, s.w, plan, kit);
            for (int i = 0; i < shape.contacts; ++i) {
                Coord y = shape.start + i * (contact + contact_space);
                fixed.pieces.push_back(Piece{Layer::ContDiff, Rect{x[d] - contact_half, y, x[d] + contact_half, y + contact}, s.net});
            }

            // Cover a lone contact with end caps across the column, and join a supply's to its rail by a bar
            Coord metal_half = shape.lone ? contact_half + endcap : m1_half;
            Rect metal{x[d] - metal_half, shape.y0, x[d] + metal_half, shape.y1};
            if (shape.lone && nets.supply[s.net]) {
                Rect bar{x[d] - m1_half, r == 0 ? kit.vss_rail.y0 : shape.y0, x[d] + m1_half,
                         r == 0 ? shape.y1 : kit.vdd_rail.y1};
                fixed.pieces.push_back(Piece{Layer::Metal1, bar, s.net});
            } else if (nets.supply[s.net]) {
                if (r == 0) metal.y0 = kit.vss_rail.y0;
                else metal.y1 = kit.vdd_rail.y1;
            }
            fixed.pieces.push_back(Piece{Layer::Metal1, metal, s.net});
            if (!nets.supply[s.net])
                fixed.terminals.push_back(Terminal{s.net, d, false, r == 0 ? Channel::N : Channel::P, false, metal});
        }

    // Draw rails and taps
    Coord width = placement.width;
    auto rail_net = [&](const char *name) {
        for (size_t i = 0; i < nets.names.size(); ++i)
            if (lower(nets.names[i]) == name) return static_cast<int>(i);
        return nets.add(name[1] == 'd' ? "VDD" : "VSS");
    };
    int vss = rail_net("vss"), vdd = rail_net("vdd");
    Coord stretch = width - plan.site;
    for (Piece piece : {Piece{Layer::Metal1, Rect{0, kit.vss_rail.y0, width, kit.vss_rail.y1}, vss},
                        Piece{Layer::Metal1, Rect{0, kit.vdd_rail.y0, width, kit.vdd_rail.y1}, vdd},
                        Piece{Layer::Activ, Rect{row.tap_bottom.x0, row.tap_bottom.y0, row.tap_bottom.x1 + stretch,
                                                 row.tap_bottom.y1}, island_base - 1},
                        Piece{Layer::Activ, Rect{row.tap_top.x0, row.tap_top.y0, row.tap_top.x1 + stretch,
                                                 row.tap_top.y1}, island_base - 2}}) {
        piece.stretches = true;
        fixed.pieces.push_back(piece);
    }
    return fixed;
}

}  // namespace dalyx
