// Draw stage
#include "layout.hpp"

#include <algorithm>
#include <iostream>
#include <set>
#include <tuple>

namespace dalyx {

namespace {

Rect box(Coord x, Coord y, Coord half_x, Coord half_y) {
    return Rect{x - half_x, y - half_y, x + half_x, y + half_y};
}

// Stretch a rectangle of the one-site template over the whole cell.
Rect stretch(const Rect &r, Coord site, Coord width) {
    return Rect{r.x0, r.y0, r.x1 + (width - site), r.y1};
}

}  // namespace

CellView draw(const std::vector<Finger> &fingers, const Placement &placement,
              const std::vector<Terminal> &terms, const Routing &routing, const Schematic &cell,
              const RowPlan &plan, const RowTemplate &row, const Kit &kit) {
    CellView view;
    view.name = cell.name;
    view.width = placement.width;
    view.height = plan.height;
    auto add = [&](const std::string &layer, const Rect &r, const std::string &net = "") {
        view.shapes.push_back(Shape{layer, r, net});
    };
    const std::vector<Coord> &x = placement.x;
    Coord width = placement.width;

    // Find the rail nets by name
    std::string vdd = "VDD", vss = "VSS";
    for (const std::string &port : cell.ports) {
        if (lower(port) == "vdd") vdd = port;
        if (lower(port) == "vss") vss = port;
    }

    // Draw wells, implants and taps
    add("nwell_drw", stretch(row.nwell, plan.site, width));
    add("psd_drw", stretch(row.psd_top, plan.site, width));
    add("psd_drw", stretch(row.psd_bottom, plan.site, width));
    add("activ_drw", stretch(row.tap_bottom, plan.site, width));
    add("activ_drw", stretch(row.tap_top, plan.site, width));
    for (Coord left = row.tap_contact_offset; left + row.tap_contact_size <= width - row.tap_contact_offset + 1;
         left += row.tap_contact_pitch) {
        add("cont_drw", Rect{left, row.tap_contact_bottom_y, left + row.tap_contact_size,
                             row.tap_contact_bottom_y + row.tap_contact_size});
        add("cont_drw", Rect{left, row.tap_contact_top_y, left + row.tap_contact_size,
                             row.tap_contact_top_y + row.tap_contact_size});
    }

    // Draw the rails with their pins
    Rect vss_rail{0, kit.vss_rail.y0, width, kit.vss_rail.y1};
    Rect vdd_rail{0, kit.vdd_rail.y0, width, kit.vdd_rail.y1};
    add("metal1_drw", vss_rail, vss);
    add("metal1_drw", vdd_rail, vdd);
    add("metal1_pin", vss_rail, vss);
    add("metal1_pin", vdd_rail, vdd);
    view.labels.push_back(Label{"metal1_text", width / 2, (vss_rail.y0 + vss_rail.y1) / 2, vss});
    view.labels.push_back(Label{"metal1_text", width / 2, (vdd_rail.y0 + vdd_rail.y1) / 2, vdd});

    // Draw diffusion of every finger
    Coord contact_half = kit.rule_nm("Cnt_a") / 2;
    Coord activ_reach = contact_half + kit.rule_nm("Cnt_c");
    for (size_t f = 0; f < fingers.size(); ++f) {
        int gate = 2 * placement.slot[f] + 1;
        Coord y0 = fingers[f].type == Channel::N ? plan.n_bottom : plan.p_top - fingers[f].w;
        add("activ_drw", Rect{x[gate - 1] - activ_reach, y0, x[gate + 1] + activ_reach, y0 + fingers[f].w});
    }

    // Draw gates with their contacts
    Coord extension = kit.rule_nm("Gat_c");
    Coord pad_half = contact_half + kit.rule_nm("Cnt_d");
    Coord endcap = kit.rule_nm("M1_c1");
    Coord m1_half = kit.metal1_width / 2;
    std::map<int, std::pair<bool, bool>> rows_at;   // column -> (NMOS, PMOS)
    std::map<int, Coord> length_at;
    for (size_t f = 0; f < fingers.size(); ++f) {
        int gate = 2 * placement.slot[f] + 1;
        auto &present = rows_at[gate];
        (fingers[f].type == Channel::N ? present.first : present.second) = true;
        length_at[gate] = std::max(length_at[gate], fingers[f].l);
    }
    for (const Terminal &term : terms) {
        if (!term.gate) continue;
        int k = term.column;
        auto present = rows_at[k];
        Coord bottom = present.first ? plan.n_bottom - extension : plan.pad_y - pad_half;
        Coord top = present.second ? plan.p_top + extension : plan.pad_y + pad_half;
        Coord half = length_at[k] / 2;
        add("gatpoly_drw", Rect{x[k] - half, bottom, x[k] + length_at[k] - half, top}, term.net);
        add("gatpoly_drw", box(x[k], plan.pad_y, pad_half, pad_half), term.net);
        add("cont_drw", box(x[k], plan.pad_y, contact_half, contact_half), term.net);
        bool along_x = routing.pad_along_x.count(k) ? routing.pad_along_x.at(k) : false;
        Coord reach = contact_half + endcap;
        add("metal1_drw", along_x ? box(x[k], plan.pad_y, reach, m1_half) : box(x[k], plan.pad_y, m1_half, reach),
            term.net);
    }

    // Draw diffusion contacts and their strips
    for (const Terminal &term : terms) {
        if (term.gate) continue;
        Coord xc = x[term.column];
        for (Coord y : term.contacts)
            add("cont_drw", Rect{xc - contact_half, y, xc + contact_half, y + 2 * contact_half}, term.net);
        Coord y0 = term.y0, y1 = term.y1;
        if (!is_supply(term.net))
            for (int t : term.tracks) {
                y0 = std::min(y0, plan.tracks[t] - m1_half);
                y1 = std::max(y1, plan.tracks[t] + m1_half);
            }
        add("metal1_drw", Rect{xc - m1_half, y0, xc + m1_half, y1}, term.net);
    }

    // Draw routed wires and vias
    Coord m2_half = kit.metal2_width / 2;
    Coord via_half = kit.via1_size / 2;
    Coord m1_along = via_half + kit.rule_nm("V1_c1");
    Coord m1_across = via_half + kit.rule_nm("V1_c");
    std::set<std::pair<int, int>> via_nodes;
    for (const Via &via : routing.vias) via_nodes.insert({via.column, via.track});
    // Metal1 between two vias is as wide as their landings, so that no notch is left between them
    auto m1_wire_half = [&](int c0, int t0, int c1, int t1) {
        return via_nodes.count({c0, t0}) && via_nodes.count({c1, t1}) ? m1_across : m1_half;
    };
    for (const Wire &wire : routing.wires) {
        Coord half = wire.layer == 1 ? m1_wire_half(wire.column0, wire.track0, wire.column1, wire.track1) : m2_half;
        Coord xa = x[wire.column0], xb = x[wire.column1];
        Coord ya = plan.tracks[wire.track0], yb = plan.tracks[wire.track1];
        add(wire.layer == 1 ? "metal1_drw" : "metal2_drw",
            Rect{std::min(xa, xb) - half, std::min(ya, yb) - half, std::max(xa, xb) + half, std::max(ya, yb) + half},
            wire.net);
    }
    // Two vias one pitch apart on Metal2 need 5 nm more each way to reach the minimum area
    Coord m2_along = via_half + kit.rule_nm("V1_c1") + kit.rule_nm("grid") * 2;
    Coord m2_across = std::max(m2_half, via_half + kit.rule_nm("grid"));
    for (const Via &via : routing.vias) {
        Coord xc = x[via.column], yc = plan.tracks[via.track];
        add("via1_drw", box(xc, yc, via_half, via_half), via.net);
        add("metal1_drw", via.metal1_along_x ? box(xc, yc, m1_along, m1_across) : box(xc, yc, m1_across, m1_along),
            via.net);
        add("metal2_drw", via.metal2_along_x ? box(xc, yc, m2_along, m2_across) : box(xc, yc, m2_across, m2_along),
            via.net);
    }

    // Join neighbouring nodes of one net, which would otherwise leave a notch
    int columns = static_cast<int>(x.size()), tracks = static_cast<int>(plan.tracks.size());
    std::map<std::pair<int, int>, std::string> on[2];
    std::set<std::tuple<int, int, int, int, int>> joined;
    for (const Wire &wire : routing.wires) {
        on[wire.layer - 1][{wire.column0, wire.track0}] = wire.net;
        on[wire.layer - 1][{wire.column1, wire.track1}] = wire.net;
        joined.insert({wire.layer - 1, wire.column0, wire.track0, wire.column1, wire.track1});
    }
    for (const Via &via : routing.vias) {
        on[0][{via.column, via.track}] = via.net;
        on[1][{via.column, via.track}] = via.net;
    }
    for (const Terminal &term : terms)
        if (!is_supply(term.net))
            for (int t : term.tracks) on[0][{term.column, t}] = term.net;
    for (int layer : {0, 1})
        for (const auto &[node, net] : on[layer])
            for (auto [dc, dt] : {std::pair<int, int>{1, 0}, {0, 1}}) {
                int c1 = node.first + dc, t1 = node.second + dt;
                if (c1 >= columns || t1 >= tracks) continue;
                auto other = on[layer].find({c1, t1});
                if (other == on[layer].end() || other->second != net) continue;
                if (joined.count({layer, node.first, node.second, c1, t1})) continue;
                Coord half = layer == 0 ? m1_wire_half(node.first, node.second, c1, t1) : m2_half;
                add(layer == 0 ? "metal1_drw" : "metal2_drw",
                    Rect{x[node.first] - half, plan.tracks[node.second] - half, x[c1] + half, plan.tracks[t1] + half}, net);
            }

    // Draw pin bars and labels
    Coord bar_half = m1_across;
    for (const auto &[net, pin] : routing.pins) {
        Coord y = plan.tracks[pin.track];
        Rect bar{x[pin.first] - m1_half, y - bar_half, x[pin.last] + m1_half, y + bar_half};
        add("metal1_drw", bar, net);
        add("metal1_pin", bar, net);
        view.labels.push_back(Label{"metal1_text", pin.access + plan.access_pitch / 2, y, net});
    }

    // List the signal ports and which drive
    for (const std::string &port : cell.ports) {
        if (is_supply(port)) continue;
        view.signal_ports.push_back(port);
        for (const Device &device : cell.devices)
            if (device.drain == port || device.source == port) {
                view.output_ports.push_back(port);
                break;
            }
        if (!routing.pins.count(port)) throw Error(cell.name + ": port " + port + " has no pin");
    }
    std::cout << "draw: " << cell.name << " " << view.shapes.size() << " shapes, " << view.labels.size()
              << " labels\n";
    return view;
}

}  // namespace dalyx
