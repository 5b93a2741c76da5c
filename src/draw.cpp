// Draw stage
#include "layout.hpp"
#include "rules.hpp"

#include <algorithm>
#include <iostream>

namespace dalyx {

namespace {

const char *kit_layer(Layer layer) {
    switch (layer) {
    case Layer::Activ: return "activ_drw";
    case Layer::Poly: return "gatpoly_drw";
    case Layer::ContDiff: return "cont_drw";
    case Layer::ContGate: return "cont_drw";
    case Layer::Metal1: return "metal1_drw";
    case Layer::Via1: return "via1_drw";
    case Layer::Metal2: return "metal2_drw";
    }
    return "";
}

// Stretch a rectangle of the one-site template over the whole cell.
Rect stretch(const Rect &r, Coord site, Coord width) {
    return Rect{r.x0, r.y0, r.x1 + (width - site), r.y1};
}

}  // namespace

CellView draw(const Fixed &fixed, const Placement &placement, const Routing &routing, const Schematic &cell,
              const RowPlan &plan, const RowTemplate &row, const Kit &kit) {
    CellView view;
    view.name = cell.name;
    view.width = placement.width;
    view.height = plan.height;
    Coord width = placement.width;

    // Check the whole cell before drawing it
    std::vector<Piece> pieces = fixed.pieces;
    for (const Element &e : routing.chosen)
        for (const Piece &p : e.pieces) pieces.push_back(p);
    // The findings go to the cell's report, and a make step after drawing fails on them, so that a cell with a
    // finding still reaches the kit's deck in a fault's build
    RuleChecker checker(kit);
    view.findings = checker.check(pieces);
    for (size_t i = 0; i < view.findings.size() && i < 20; ++i) std::cout << "draw: finding " << view.findings[i] << "\n";

    // Draw wells, implants and tap contacts from the template
    auto add = [&](const std::string &layer, const Rect &r, const std::string &net = "") {
        view.shapes.push_back(Shape{layer, r, net});
    };
    add("nwell_drw", stretch(row.nwell, plan.site, width));
    add("psd_drw", stretch(row.psd_top, plan.site, width));
    add("psd_drw", stretch(row.psd_bottom, plan.site, width));
    for (Coord left = row.tap_contact_offset; left + row.tap_contact_size <= width - row.tap_contact_offset + 1;
         left += row.tap_contact_pitch) {
        add("cont_drw", Rect{left, row.tap_contact_bottom_y, left + row.tap_contact_size,
                             row.tap_contact_bottom_y + row.tap_contact_size});
        add("cont_drw", Rect{left, row.tap_contact_top_y, left + row.tap_contact_size,
                             row.tap_contact_top_y + row.tap_contact_size});
    }

    // Draw every fixed and routed shape that the block sees
    auto net_name = [&](int net) {
        return net >= 0 && net < static_cast<int>(fixed.nets.names.size()) ? fixed.nets.names[net] : std::string();
    };
    for (const Piece &p : pieces)
        if (p.drawn) add(kit_layer(p.layer), p.rect, p.layer == Layer::Activ ? "" : net_name(p.net));

    // Mark rails and pins and label them
    std::set<std::string> ports(cell.ports.begin(), cell.ports.end());
    std::vector<Shape> pins;
    for (const Shape &shape : view.shapes)
        if (shape.layer == "metal1_drw" && ports.count(shape.net)) pins.push_back(Shape{"metal1_pin", shape.rect, shape.net});
    for (const Shape &pin : pins) view.shapes.push_back(pin);
    for (const std::string &port : cell.ports) {
        if (is_supply(port)) {
            const Rect &rail = lower(port) == "vdd" ? kit.vdd_rail : kit.vss_rail;
            view.labels.push_back(Label{"metal1_text", width / 2, (rail.y0 + rail.y1) / 2, port});
            continue;
        }
        bool labelled = false;
        for (const Element &e : routing.chosen)
            if (e.kind == Element::Landing && fixed.nets.names[e.net] == port)
                for (const Piece &p : e.pieces)
                    if (p.layer == Layer::Via1 && !p.drawn && !labelled) {
                        view.labels.push_back(Label{"metal1_text", (p.rect.x0 + p.rect.x1) / 2, (p.rect.y0 + p.rect.y1) / 2, port});
                        labelled = true;
                    }
        if (!labelled) throw Error(cell.name + ": port " + port + " has no pin landing");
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
    }
    std::cout << "draw: " << cell.name << " " << view.shapes.size() << " shapes, " << view.labels.size() << " labels, "
              << (view.findings.empty() ? std::string("clean in the program's own rule check")
                                        : std::to_string(view.findings.size()) + " findings of the program's own rule check")
              << "\n";
    return view;
}

}  // namespace dalyx
