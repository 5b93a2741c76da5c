// Route stage by track assignment
#include "layout.hpp"
#include "rules.hpp"
#include "solver.hpp"

#include <algorithm>
#include <iostream>
#include <memory>
#include <set>
#include <sstream>

namespace dalyx {

namespace {

Rect around(Coord x, Coord y, Coord half_x, Coord half_y) {
    return Rect{x - half_x, y - half_y, x + half_x, y + half_y};
}

Rect span(Coord xa, Coord ya, Coord xb, Coord yb, Coord half) {
    return Rect{std::min(xa, xb) - half, std::min(ya, yb) - half, std::max(xa, xb) + half, std::max(ya, yb) + half};
}

Rect bounds_of(const std::vector<Piece> &pieces) {
    Rect box = pieces.front().rect;
    for (const Piece &p : pieces) {
        box.x0 = std::min(box.x0, p.rect.x0);
        box.y0 = std::min(box.y0, p.rect.y0);
        box.x1 = std::max(box.x1, p.rect.x1);
        box.y1 = std::max(box.y1, p.rect.y1);
    }
    return box;
}

bool near(const Rect &a, const Rect &b, Coord reach) {
    return gap_x(a, b) < reach && gap_y(a, b) < reach;
}

// A rule finding between two pieces. The block router's landing pieces are only checked against
// shapes of their own layer, and always as another net's, because the LEF makes every cell Metal2 an obstruction.
std::optional<Finding> clash(const RuleChecker &checker, const Piece &a, const Piece &b) {
    if (a.drawn && b.drawn) return checker.pair(a, b);
    if (a.layer != b.layer) return std::nullopt;
    Piece own = a, other = b;
    own.net = -5;
    other.net = -3;
    return checker.pair(own, other);
}

// Sizes of every drawn piece, from the kit's rules.
struct Sizes {
    Coord m1_half, contact_half, pad_half, contact_end, via_half, via_along, via_across, m2_half, m2_along;
    Coord m2_length, m1_length, poly_half, grid;

    explicit Sizes(const Kit &kit) {
        grid = kit.rule_nm("grid");
        m1_half = kit.rule_nm("M1_a") / 2;
        contact_half = kit.rule_nm("Cnt_a") / 2;
        pad_half = contact_half + kit.rule_nm("Cnt_d");
        contact_end = contact_half + kit.rule_nm("M1_c1");
        via_half = kit.via1_size / 2;
        via_along = via_half + kit.rule_nm("V1_c1");
        via_across = via_half + kit.rule_nm("V1_c");
        m2_half = std::max(kit.rule_nm("Mn_a") / 2, via_half + kit.rule_nm("Mn_c"));
        m2_along = via_half + kit.rule_nm("V1_c1");
        poly_half = kit.rule_nm("Gat_a") / 2;
        auto least_length = [&](double area_um2, Coord width) {
            Coord length = static_cast<Coord>(area_um2 * 1e6 / static_cast<double>(width)) + 1;
            return (length + grid - 1) / grid * grid;
        };
        m2_length = least_length(kit.rule("Mn_d"), 2 * m2_half);
        m1_length = least_length(kit.rule("M1_d"), 2 * m1_half);
    }
};

class Router {
public:
    Router(const Fixed &fixed, const Placement &placement, const Schematic &cell, const RowPlan &plan, const Kit &kit)
        : fixed_(fixed), placement_(placement), cell_(cell), plan_(plan), checker_(kit), size_(kit) {
        for (Coord y : plan.tracks) track_y_.push_back(y);
        general_ = static_cast<int>(track_y_.size());
        for (Coord y : plan.metal2_tracks) track_y_.push_back(y);
        metal1_area_ = kit.rule("M1_d") * 1e6;
        lowest_pad_ = kit.vss_rail.y1 + kit.rule_nm("M1_b");
        highest_pad_ = kit.vdd_rail.y0 - kit.rule_nm("M1_b");
        lanes_ = {plan.n_bottom - kit.rule_nm("Gat_d") - size_.poly_half,
                  plan.p_top + kit.rule_nm("Gat_d") + size_.poly_half};
    }

    std::vector<Element> elements;
    std::vector<std::vector<int>> trunks_of;      // per net
    std::vector<std::vector<int>> choices_of;     // per terminal
    std::vector<std::vector<int>> landings_of;    // per net
    std::vector<bool> routed;                     // per net

    void build();
    bool pin(int net) const {
        for (const std::string &port : cell_.ports)
            if (port == fixed_.nets.names[net]) return !fixed_.nets.supply[net];
        return false;
    }

private:
    const Fixed &fixed_;
    const Placement &placement_;
    const Schematic &cell_;
    const RowPlan &plan_;
    RuleChecker checker_;
    Sizes size_;
    std::vector<Coord> track_y_;                  // Metal1 tracks, then Metal2 tracks
    int general_ = 0;                             // count of Metal1 tracks
    std::vector<Coord> lanes_;
    double metal1_area_ = 0;
    Coord lowest_pad_ = 0, highest_pad_ = 0;      // pad edges that keep M1_b from the rails

    Coord x(int column) const { return placement_.x[column]; }
    bool metal2(int track) const { return track >= general_; }
    int columns() const { return static_cast<int>(placement_.x.size()); }
    bool legal_alone(const std::vector<Piece> &pieces, int net) const;
    bool inside_cell(const std::vector<Piece> &pieces) const;
    void add_trunks(int net, const std::vector<int> &terms);
    void add_strip_branches(int term, const std::set<int> &tracks);
    void add_gate_branches(int term, const std::set<int> &tracks);
    void add_jogs(int term);
    void add_strip_joins(int term);
    void add_landings(int net, const std::vector<int> &terms);
    std::vector<Piece> gate_poly(const Terminal &term, Coord xc, Coord yc) const;

    // Two Via1 and the Metal2 between them, from (xc, yv) to the trunk at y.
    void add_metal2_join(Element &e, Coord xc, Coord yv, Coord y, const Rect &joined) const {
        Rect pad = joined.width() > 0 ? strip_pad(xc, yv, joined) : tall_pad(xc, yv, y, joined);
        Coord low = std::min(yv, y) - size_.m2_along, high = std::max(yv, y) + size_.m2_along;
        if (high - low < size_.m2_length) {
            Coord grow = (size_.m2_length - (high - low) + 1) / 2;
            grow = (grow + size_.grid - 1) / size_.grid * size_.grid;
            low -= grow;
            high += grow;
        }
        e.pieces.push_back(Piece{Layer::Metal1, pad, e.net});
        e.pieces.push_back(Piece{Layer::Via1, around(xc, yv, size_.via_half, size_.via_half), e.net});
        e.pieces.push_back(Piece{Layer::Metal2, Rect{xc - size_.m2_half, low, xc + size_.m2_half, high}, e.net});
        e.pieces.push_back(Piece{Layer::Via1, around(xc, y, size_.via_half, size_.via_half), e.net});
        e.pieces.push_back(Piece{Layer::Metal1, around(xc, y, size_.via_along, size_.via_across), e.net});
        e.vias += 2;
    }

    // One Via1 at (xc, y) onto a horizontal Metal2 trunk, with a Metal1 pad that joins the metal below it.
    void add_trunk_via(Element &e, Coord xc, Coord y, const Rect &joined) const {
        Rect pad = tall_pad(xc, y, y, joined);
        e.pieces.push_back(Piece{Layer::Metal1, pad, e.net});
        e.pieces.push_back(Piece{Layer::Via1, around(xc, y, size_.via_half, size_.via_half), e.net});
        e.vias += 1;
    }

    // A Via1 pad on a strip that stays within the strip's side toward the gap; sets yv.
    // A short strip takes the pad lengthwise, flush with its gap side, and grows it toward the rail for the least area.
    Rect strip_pad(Coord xc, Coord &yv, const Rect &strip) const {
        yv = (strip.y0 + strip.y1) / 2 / size_.grid * size_.grid;
        if (strip.height() >= 2 * size_.via_along) return tall_pad(xc, yv, yv, strip);
        bool n_row = (strip.y0 + strip.y1) / 2 < plan_.height / 2;
        yv = n_row ? strip.y1 - size_.via_across : strip.y0 + size_.via_across;
        yv = n_row ? yv / size_.grid * size_.grid : (yv + size_.grid - 1) / size_.grid * size_.grid;
        Rect pad = around(xc, yv, size_.via_along, size_.via_across);
        while (union_area({pad, strip}) < metal1_area_) {
            if (n_row && pad.y0 - size_.grid >= lowest_pad_) pad.y0 -= size_.grid;
            else if (!n_row && pad.y1 + size_.grid <= highest_pad_) pad.y1 += size_.grid;
            else {
                pad.x0 -= size_.grid;
                pad.x1 += size_.grid;
            }
        }
        return pad;
    }

    // A Via1 pad at (xc, yv) grown toward y until it and the metal it joins reach the least area.
    Rect tall_pad(Coord xc, Coord yv, Coord y, const Rect &joined) const {
        Rect pad = around(xc, yv, size_.via_across, size_.via_along);
        double area = union_area(joined.width() > 0 ? std::vector<Rect>{pad, joined} : std::vector<Rect>{pad});
        while (area < metal1_area_) {
            if (y > yv) pad.y1 += size_.grid;
            else pad.y0 -= size_.grid;
            area = union_area(joined.width() > 0 ? std::vector<Rect>{pad, joined} : std::vector<Rect>{pad});
        }
        return pad;
    }
};

// Does a set of pieces keep every rule against another net's fixed shapes?
bool Router::legal_alone(const std::vector<Piece> &pieces, int net) const {
    Coord reach = checker_.reach();

    // Keep all drawn Metal2 inside the band that the block's power grid leaves free
    for (const Piece &p : pieces)
        if (p.drawn && p.layer == Layer::Metal2 && (p.rect.y0 < plan_.metal2_low || p.rect.y1 > plan_.metal2_high))
            return false;

    // A gap of one net is allowed where the net's fixed metal or these pieces fill it
    auto filled = [&](Layer layer, const Rect &gap) {
        for (const Piece &q : fixed_.pieces)
            if (q.layer == layer && q.net == net && covers(q.rect, gap)) return true;
        for (const Piece &q : pieces)
            if (q.layer == layer && q.drawn && covers(q.rect, gap)) return true;
        return false;
    };
    for (const Piece &p : pieces)
        for (const Piece &f : fixed_.pieces) {
            if (!near(p.rect, f.rect, reach)) continue;
            auto finding = clash(checker_, p, f);
            if (!finding) continue;
            if (finding->rule == "Gat.d" && gate_of_island(p, f, fixed_.pieces)) continue;
            if (finding->same_net && filled(p.layer, finding->gap)) continue;
            return false;
        }

    // Check the pieces against each other, for notches that none of the net's metal fills
    for (size_t i = 0; i < pieces.size(); ++i)
        for (size_t j = i + 1; j < pieces.size(); ++j) {
            const Piece &p = pieces[i], &q = pieces[j];
            if (p.layer != q.layer || !near(p.rect, q.rect, reach)) continue;
            if (!p.drawn && !q.drawn) continue;
            auto finding = clash(checker_, p, q);
            if (!finding) continue;
            if (p.drawn && q.drawn && filled(p.layer, finding->gap)) continue;
            return false;
        }
    return true;
}

// Does every drawn piece keep its layer's distance from the cell's sides, where the next cell's shapes may sit?
bool Router::inside_cell(const std::vector<Piece> &pieces) const {
    for (const Piece &p : pieces) {
        if (!p.drawn) continue;
        Coord side = plan_.side.at(p.layer);
        if (p.rect.x0 < side || p.rect.x1 > placement_.width - side) return false;
    }
    return true;
}

void Router::add_trunks(int net, const std::vector<int> &terms) {
    std::set<int> own_columns;
    bool big_strip = false;
    for (int t : terms) {
        const Terminal &term = fixed_.terminals[t];
        own_columns.insert(term.column);
        big_strip = big_strip || (!term.gate && static_cast<double>(term.metal.width()) * term.metal.height() >= metal1_area_);
    }
    const std::string &name = fixed_.nets.names[net];

    // Let a trunk end over a gate's own column or a neighbour, where its contact may sit
    auto ends = [&](int column) {
        bool strip = false;
        for (int t : terms)
            if (fixed_.terminals[t].column == column && !fixed_.terminals[t].gate) strip = true;
        std::vector<Coord> options;
        for (int shift : {0, -1, 1}) {
            if (strip && shift != 0) continue;
            if (column + shift < 0 || column + shift >= columns()) continue;
            options.push_back(x(column + shift));
        }
        return options;
    };
    std::vector<Coord> left_ends = ends(*own_columns.begin()), right_ends = ends(*own_columns.rbegin());

    // Let a trunk stop short of an end gate that a poly jog joins to the next gate
    auto only_gates = [&](int column) {
        bool gates = true, any = false;
        for (int t : terms)
            if (fixed_.terminals[t].column == column) {
                any = true;
                gates = gates && fixed_.terminals[t].gate;
            }
        return any && gates;
    };
    if (own_columns.size() > 2) {
        int second = *std::next(own_columns.begin()), before_last = *std::next(own_columns.rbegin());
        if (only_gates(*own_columns.begin()) && only_gates(second))
            for (Coord end : ends(second)) left_ends.push_back(end);
        if (only_gates(*own_columns.rbegin()) && only_gates(before_last))
            for (Coord end : ends(before_last)) right_ends.push_back(end);
    }
    std::sort(left_ends.begin(), left_ends.end());
    left_ends.erase(std::unique(left_ends.begin(), left_ends.end()), left_ends.end());
    std::sort(right_ends.begin(), right_ends.end());
    right_ends.erase(std::unique(right_ends.begin(), right_ends.end()), right_ends.end());

    // Runs of one Metal1 track. A short run of a net without a strip of the least area is left to compaction,
    // which sets its ends for the area of the merged polygon.
    auto run = [&](Coord from, Coord to, int track, std::vector<Piece> &pieces) {
        Coord y = track_y_[track];
        Piece piece{Layer::Metal1, Rect{from - size_.m1_half, y - size_.m1_half, to + size_.m1_half, y + size_.m1_half}, net};
        piece.grows = !big_strip && piece.rect.width() < size_.m1_length;
        pieces.push_back(piece);
    };

    auto add = [&](std::vector<Piece> pieces, std::vector<Element::Run> runs, const std::string &text, Coord metal1,
                   bool on_metal2) {
        if (!inside_cell(pieces) || !legal_alone(pieces, net)) return;
        Element e;
        e.kind = Element::Trunk;
        e.net = net;
        e.runs = std::move(runs);
        e.pieces = std::move(pieces);
        e.metal1 = metal1;
        e.metal2 = on_metal2;
        e.text = text;
        trunks_of[net].push_back(static_cast<int>(elements.size()));
        elements.push_back(std::move(e));
    };
    auto at = [&](Coord value) { return std::to_string(value); };

    // Offer one Metal1 trunk a track and a pair of ends
    for (int t = 0; t < general_; ++t)
            for (Coord left : left_ends)
                for (Coord right : right_ends) {
                    if (left > right) continue;
                    std::vector<Piece> pieces;
                    run(left, right, t, pieces);
                    add(pieces, {{t, left, right}},
                        name + " trunk at y " + at(track_y_[t]) + " from x " + at(left) + " to " + at(right),
                        right - left, false);
                }

    // Offer doglegs at the net's own columns, and to a neighbouring track at any column inside it
    Coord first = x(*own_columns.begin()), last = x(*own_columns.rbegin());
    for (int j = *own_columns.begin() + 1; j < *own_columns.rbegin(); ++j) {
        Coord xj = x(j);
        for (int low = 0; low < general_; ++low)
            for (int high = 0; high < general_; ++high) {
                if (low == high || (std::abs(low - high) != 1 && !own_columns.count(j))) continue;
                std::vector<Piece> pieces;
                run(first, xj, low, pieces);
                run(xj, last, high, pieces);
                pieces.push_back(Piece{Layer::Metal1, span(xj, track_y_[low], xj, track_y_[high], size_.m1_half), net});
                add(pieces, {{low, first, xj}, {high, xj, last}},
                    name + " dogleg at column " + std::to_string(j) + " from y " + at(track_y_[low]) + " to " +
                        at(track_y_[high]),
                    last - first + std::abs(track_y_[high] - track_y_[low]), false);
            }
    }

    // Offer horizontal Metal2 trunks, for nets that Metal1 can't carry past a full column
    if (terms.size() < 2) return;
    for (int t = general_; t < static_cast<int>(track_y_.size()); ++t)
        for (Coord left : left_ends)
            for (Coord right : right_ends) {
                if (left > right) continue;
                Coord y = track_y_[t];
                Coord x0 = left - size_.m2_along, x1 = right + size_.m2_along;
                if (x1 - x0 < size_.m2_length) {
                    Coord half = ((size_.m2_length - (x1 - x0) + 1) / 2 + size_.grid - 1) / size_.grid * size_.grid;
                    x0 -= half;
                    x1 += half;
                }
                std::vector<Piece> pieces{Piece{Layer::Metal2, Rect{x0, y - size_.m2_half, x1, y + size_.m2_half}, net}};
                add(pieces, {{t, left, right}},
                    name + " Metal2 trunk at y " + at(y) + " from x " + at(left) + " to " + at(right), 0, true);
            }
}

void Router::add_strip_branches(int term_index, const std::set<int> &tracks) {
    const Terminal &term = fixed_.terminals[term_index];
    Coord xc = x(term.column);
    for (int t : tracks) {
        Coord y = track_y_[t];
        Element base;
        base.kind = Element::Branch;
        base.net = term.net;
        base.terminal = term_index;
        base.track = t;
        base.attach = xc;
        auto offer = [&](const Element &e) {
            if (!e.pieces.empty() && !legal_alone(e.pieces, term.net)) return;
            choices_of[term_index].push_back(static_cast<int>(elements.size()));
            elements.push_back(e);
        };

        // Reach the track on Metal1 along the strip's own column
        Element e = base;
        bool on_strip = y - size_.m1_half >= term.metal.y0 && y + size_.m1_half <= term.metal.y1;
        Rect bar{xc - size_.m1_half, std::min(term.metal.y0, y - size_.m1_half), xc + size_.m1_half,
                 std::max(term.metal.y1, y + size_.m1_half)};
        if (!on_strip) {
            e.pieces.push_back(Piece{Layer::Metal1, bar, term.net});
            e.metal1 = bar.height() - term.metal.height();
        }

        // Drop onto a Metal2 trunk through one Via1
        if (metal2(t)) {
            add_trunk_via(e, xc, y, on_strip ? term.metal : bar);
            e.text = "Via1 from the strip to a Metal2 trunk";
            offer(e);
            continue;
        }
        e.text = on_strip ? "strip on its own track" : "Metal1 from the strip";
        offer(e);
        if (y >= term.metal.y0 && y <= term.metal.y1) continue;

        // Join on Metal2 between a Via1 on the strip and one on the trunk
        Element m2 = base;
        m2.text = "Metal2 from the strip";
        Coord yv = (term.metal.y0 + term.metal.y1) / 2 / size_.grid * size_.grid;
        add_metal2_join(m2, xc, yv, y, term.metal);
        offer(m2);
    }
}

// Poly that joins a gate line to a contact at (xc, yc).
std::vector<Piece> Router::gate_poly(const Terminal &term, Coord xc, Coord yc) const {
    std::vector<Piece> poly;
    Coord xg = x(term.column);
    poly.push_back(Piece{Layer::Poly, around(xc, yc, size_.pad_half, size_.pad_half), term.net});
    if (xc != xg)
        poly.push_back(Piece{Layer::Poly,
                             Rect{std::min(xg, xc) - size_.pad_half, yc - size_.pad_half,
                                  std::max(xg, xc) + size_.pad_half, yc + size_.pad_half},
                             term.net});
    if (yc > term.metal.y1 || yc < term.metal.y0)
        poly.push_back(Piece{Layer::Poly,
                             Rect{term.metal.x0, std::min(term.metal.y1, yc), term.metal.x1, std::max(term.metal.y0, yc)},
                             term.net});
    return poly;
}

void Router::add_gate_branches(int term_index, const std::set<int> &tracks) {
    const Terminal &term = fixed_.terminals[term_index];
    Coord xg = x(term.column);

    // Find every legal contact position, in the gate's column or shifted over a neighbour
    struct Spot {
        Coord xc, yc;
        std::vector<Piece> pieces;
    };
    std::vector<Spot> spots;
    std::set<Coord> heights(track_y_.begin(), track_y_.begin() + general_);
    for (int shift : {0, -1, 1}) {
        int column = term.column + shift;
        if (column < 0 || column >= columns()) continue;
        Coord xc = x(column);
        for (Coord yc : heights) {
            std::vector<Piece> pieces = gate_poly(term, xc, yc);
            pieces.push_back(Piece{Layer::ContGate, around(xc, yc, size_.contact_half, size_.contact_half), term.net});
            if (legal_alone(pieces, term.net)) spots.push_back(Spot{xc, yc, pieces});
        }
    }

    auto offer = [&](Element e) {
        if (!legal_alone(e.pieces, term.net)) return;
        choices_of[term_index].push_back(static_cast<int>(elements.size()));
        elements.push_back(std::move(e));
    };
    for (int t : tracks) {
        Coord y = track_y_[t];

        // Join off-track contacts from the nearest spot on each side of the track, for each shift
        std::set<std::pair<Coord, Coord>> nearest;
        for (int below = 0; below < 2; ++below)
            for (Coord xc : {x(term.column), term.column > 0 ? x(term.column - 1) : -1,
                             term.column + 1 < columns() ? x(term.column + 1) : -1}) {
                const Spot *best = nullptr;
                for (const Spot &spot : spots) {
                    if (spot.xc != xc || spot.yc == y || (spot.yc < y) != (below == 1)) continue;
                    if (!best || std::abs(spot.yc - y) < std::abs(best->yc - y)) best = &spot;
                }
                if (best) nearest.insert({best->xc, best->yc});
            }
        for (const Spot &spot : spots) {
            if (spot.yc != y && !nearest.count({spot.xc, spot.yc})) continue;
            Element e;
            e.kind = Element::Branch;
            e.net = term.net;
            e.terminal = term_index;
            e.track = t;
            e.attach = spot.xc;
            e.pieces = spot.pieces;
            Rect along{spot.xc - size_.contact_end, y - size_.m1_half, spot.xc + size_.contact_end, y + size_.m1_half};

            // Contact on the trunk's own track
            if (spot.yc == y) {
                e.pieces.push_back(Piece{Layer::Metal1, along, term.net});
                e.metal1 = along.width();
                e.text = spot.xc == xg ? "gate contact on the trunk" : "shifted gate contact on the trunk";
                offer(e);
                continue;
            }

            // Contact joined on Metal1 to another track, or to a Via1 onto a Metal2 trunk
            Element m1 = e;
            Rect bar{spot.xc - size_.m1_half, std::min(spot.yc - size_.contact_end, y - size_.m1_half),
                     spot.xc + size_.m1_half, std::max(spot.yc + size_.contact_end, y + size_.m1_half)};
            m1.pieces.push_back(Piece{Layer::Metal1, bar, term.net});
            m1.metal1 = bar.height();
            std::string contact = spot.xc == xg ? "gate contact" : "shifted gate contact";
            if (metal2(t)) {
                add_trunk_via(m1, spot.xc, y, bar);
                m1.text = contact + " with a Via1 to a Metal2 trunk";
                offer(m1);
                continue;
            }
            m1.text = contact + " joined on Metal1";
            offer(m1);

            // Contact on another track, joined on Metal2
            Element m2 = e;
            add_metal2_join(m2, spot.xc, spot.yc, y, Rect{});
            m2.text = contact + " joined on Metal2";
            offer(m2);
        }
    }
}

void Router::add_jogs(int term_index) {
    const Terminal &term = fixed_.terminals[term_index];

    // Reach the nearest gate of the net on each side
    for (int side : {-1, 1}) {
        int target = -1;
        for (size_t i = 0; i < fixed_.terminals.size(); ++i) {
            const Terminal &other = fixed_.terminals[i];
            if (!other.gate || other.net != term.net || (other.column - term.column) * side <= 0) continue;
            if (target < 0 || (other.column - fixed_.terminals[target].column) * side < 0) target = static_cast<int>(i);
        }
        if (target < 0) continue;
        const Terminal &other = fixed_.terminals[target];
        Coord x0 = std::min(other.metal.x0, term.metal.x0), x1 = std::max(other.metal.x1, term.metal.x1);
        std::set<Coord> heights(track_y_.begin(), track_y_.begin() + general_);
        heights.insert(lanes_.begin(), lanes_.end());
        for (Coord y : heights) {
            Element e;
            e.kind = Element::Jog;
            e.net = term.net;
            e.terminal = term_index;
            e.target = target;
            e.text = "poly jog to column " + std::to_string(other.column) + " at y " + std::to_string(y);
            e.pieces.push_back(Piece{Layer::Poly, Rect{x0, y - size_.poly_half, x1, y + size_.poly_half}, term.net});
            for (const Terminal *line : {&term, &other})
                if (y > line->metal.y1 || y < line->metal.y0)
                    e.pieces.push_back(Piece{Layer::Poly,
                                             Rect{line->metal.x0, std::min(line->metal.y1, y - size_.poly_half), line->metal.x1,
                                                  std::max(line->metal.y0, y + size_.poly_half)},
                                             term.net});
            if (!legal_alone(e.pieces, term.net)) continue;
            choices_of[term_index].push_back(static_cast<int>(elements.size()));
            elements.push_back(std::move(e));
        }
    }
}

// Metal2 from one strip to the other row's strip of the same net in the same column.
// It leaves every track between the rows free, where a branch from each strip would close the column.
void Router::add_strip_joins(int term_index) {
    const Terminal &term = fixed_.terminals[term_index];
    for (size_t i = 0; i < fixed_.terminals.size(); ++i) {
        const Terminal &other = fixed_.terminals[i];
        if (other.gate || other.net != term.net || other.column != term.column || other.row == term.row) continue;
        Coord xc = x(term.column);
        Coord y_here = 0, y_there = 0;
        Rect pad_here = strip_pad(xc, y_here, term.metal), pad_there = strip_pad(xc, y_there, other.metal);
        Element e;
        e.kind = Element::Jog;
        e.net = term.net;
        e.terminal = term_index;
        e.target = static_cast<int>(i);
        e.text = "Metal2 to the other row's strip";
        e.pieces.push_back(Piece{Layer::Metal1, pad_here, term.net});
        e.pieces.push_back(Piece{Layer::Metal1, pad_there, term.net});
        e.pieces.push_back(Piece{Layer::Via1, around(xc, y_here, size_.via_half, size_.via_half), term.net});
        e.pieces.push_back(Piece{Layer::Via1, around(xc, y_there, size_.via_half, size_.via_half), term.net});
        e.pieces.push_back(Piece{Layer::Metal2,
                                 Rect{xc - size_.m2_half, std::min(y_here, y_there) - size_.m2_along, xc + size_.m2_half,
                                      std::max(y_here, y_there) + size_.m2_along},
                                 term.net});
        e.vias = 2;
        if (!legal_alone(e.pieces, term.net)) continue;
        choices_of[term_index].push_back(static_cast<int>(elements.size()));
        elements.push_back(std::move(e));
    }
}

// Pin landings: a Via1 on a technology LEF Metal1 track and a Metal2 track, on the net's Metal1 at any of its columns.
void Router::add_landings(int net, const std::vector<int> &terms) {
    int first = columns(), last = -1;
    for (int t : terms) {
        first = std::min(first, fixed_.terminals[t].column);
        last = std::max(last, fixed_.terminals[t].column);
    }
    const std::string &name = fixed_.nets.names[net];
    Coord pitch = plan_.access_pitch;

    // Metal1 of the net that may hold a landing: fixed strips, and the trunks and branches offered
    std::vector<int> own;
    for (size_t e = 0; e < elements.size(); ++e)
        if (elements[e].net == net && elements[e].kind != Element::Landing) own.push_back(static_cast<int>(e));
    auto hosts_of = [&](const Rect &spot, bool &fixed_host) {
        std::vector<int> hosts;
        fixed_host = false;
        for (const Piece &f : fixed_.pieces)
            if (f.layer == Layer::Metal1 && f.net == net && covers(f.rect, spot)) fixed_host = true;
        if (fixed_host) return hosts;
        for (int e : own)
            for (const Piece &p : elements[e].pieces)
                if (p.drawn && p.layer == Layer::Metal1 && covers(p.rect, spot)) {
                    hosts.push_back(e);
                    break;
                }
        return hosts;
    };

    // Put the landing on the Metal2 track nearest its column, and check it at both ends of its window,
    // where compaction may move it
    Coord window = plan_.landing_offset;
    // The pad covers the band of the metal it joins, so that it merges with a trunk however far the trunk grows
    auto landing_pieces = [&](Coord landing, Coord pin_y, Coord joined, std::vector<Piece> &pieces) {
        pieces.push_back(Piece{Layer::Metal1,
                               Rect{landing - size_.via_along, std::min(pin_y - size_.via_across, joined - size_.m1_half),
                                    landing + size_.via_along, std::max(pin_y + size_.via_across, joined + size_.m1_half)},
                               net});
        pieces.push_back(Piece{Layer::Via1, around(landing, pin_y, size_.via_half, size_.via_half), net, false});
        pieces.push_back(Piece{Layer::Metal2, around(landing, pin_y, size_.m2_half, plan_.landing_metal2_half), net, false});
        for (Piece &p : pieces) p.landing = net;
    };
    for (int c = std::max(0, first - 1); c <= std::min(columns() - 1, last + 1); ++c) {
        Coord xc = x(c);
        Coord landing = (xc + pitch / 2) / pitch * pitch;
        if (std::abs(landing - xc) > window || landing < pitch) continue;

        // Join the landing to a Metal1 track of the net, or to the net's strip at the landing's own height
        std::set<std::pair<Coord, Coord>> anchors;   // (height joined, pin track)
        for (int t = 0; t < general_; ++t)
            for (Coord pin_y : plan_.pin_tracks)
                if (std::abs(pin_y - track_y_[t]) <= size_.via_across + size_.m1_half) anchors.insert({track_y_[t], pin_y});
        for (Coord pin_y : plan_.pin_tracks) anchors.insert({pin_y, pin_y});
        for (auto [joined, pin_y] : anchors) {
            bool fixed_host = false;
            std::vector<int> hosts = hosts_of(around(xc, joined, size_.m1_half, size_.m1_half), fixed_host);
            if (!fixed_host && hosts.empty()) continue;
            Element e;
            e.kind = Element::Landing;
            e.net = net;
            e.column = c;
            e.hosts = std::move(hosts);
            e.pieces.push_back(Piece{Layer::Metal1,
                                     Rect{xc - size_.m1_half, std::min(joined - size_.m1_half, pin_y - size_.via_across),
                                          xc + size_.m1_half, std::max(joined + size_.m1_half, pin_y + size_.via_across)},
                                     net});
            landing_pieces(landing, pin_y, joined, e.pieces);
            for (Coord end : {xc - window, xc + window})
                if (end != landing) landing_pieces(end, pin_y, joined, e.window);
            std::vector<Piece> all = e.pieces;
            all.insert(all.end(), e.window.begin(), e.window.end());
            if (!inside_cell(all) || !legal_alone(all, net)) continue;

            // Offer the router's Metal2 escape each way, and drop a landing that the fixed shapes close all round
            for (int way = 0; way < 4; ++way) {
                std::vector<Coord> spots = {landing};
                for (Coord end : {xc - window, xc + window})
                    if (end != landing) spots.push_back(end);
                std::vector<Piece> escape;
                for (Coord at : spots) {
                    Coord reach_out = plan_.escape_length, half = size_.m2_half;
                    Rect rect = way == 0   ? Rect{at - half, pin_y, at + half, pin_y + reach_out}
                                : way == 1 ? Rect{at - half, pin_y - reach_out, at + half, pin_y}
                                : way == 2 ? Rect{at - reach_out, pin_y - half, at, pin_y + half}
                                           : Rect{at, pin_y - half, at + reach_out, pin_y + half};
                    Piece piece{Layer::Metal2, rect, net, false};
                    piece.landing = net;
                    escape.push_back(piece);
                }
                if (legal_alone(escape, net)) e.escapes[way] = std::move(escape);
            }
            if (std::all_of(e.escapes.begin(), e.escapes.end(), [](const auto &escape) { return escape.empty(); }))
                continue;
            e.text = name + " landing at x " + std::to_string(landing) + " y " + std::to_string(pin_y) +
                     " on column " + std::to_string(c) + " joined at y " + std::to_string(joined);
            landings_of[net].push_back(static_cast<int>(elements.size()));
            elements.push_back(std::move(e));
        }
    }
}

void Router::build() {
    int nets = static_cast<int>(fixed_.nets.names.size());
    trunks_of.assign(nets, {});
    choices_of.assign(fixed_.terminals.size(), {});
    landings_of.assign(nets, {});
    routed.assign(nets, false);
    std::vector<std::vector<int>> terms_of(nets);
    for (size_t t = 0; t < fixed_.terminals.size(); ++t) terms_of[fixed_.terminals[t].net].push_back(static_cast<int>(t));

    for (int n = 0; n < nets; ++n) {
        if (terms_of[n].empty()) {
            if (pin(n)) throw Error(cell_.name + ": pin " + fixed_.nets.names[n] + " has no terminal");
            continue;
        }
        if (terms_of[n].size() < 2 && !pin(n)) continue;
        routed[n] = true;
        add_trunks(n, terms_of[n]);
        if (trunks_of[n].empty()) continue;

        // Offer branches to every track that a trunk offers at the terminal's column
        for (int t : terms_of[n]) {
            std::set<int> tracks;
            int column = fixed_.terminals[t].column;
            for (int e : trunks_of[n])
                for (const Element::Run &r : elements[e].runs)
                    for (int shift : {-1, 0, 1}) {
                        int k = column + shift;
                        if (k >= 0 && k < columns() && r.x0 <= x(k) && r.x1 >= x(k)) tracks.insert(r.track);
                    }
            if (fixed_.terminals[t].gate) {
                add_gate_branches(t, tracks);
                add_jogs(t);
            } else {
                add_strip_branches(t, tracks);
                add_strip_joins(t);
            }
        }

        // Offer the pin's landings on the Metal1 just offered
        if (!pin(n)) continue;
        add_landings(n, terms_of[n]);
        if (landings_of[n].empty())
            throw Error(cell_.name + ": pin " + fixed_.nets.names[n] + " has no legal landing on a Metal2 track");

        // Refuse a pin whose every landing meets every trunk of its own net, which the LEF makes an obstruction
        bool clear = false;
        for (int l : landings_of[n])
            for (int t : trunks_of[n]) {
                bool meets = false;
                for (const std::vector<Piece> *pieces : {&elements[l].pieces, &elements[l].window})
                    for (const Piece &p : *pieces)
                        for (const Piece &q : elements[t].pieces)
                            if (!p.drawn && clash(checker_, p, q)) meets = true;
                clear = clear || !meets;
            }
        if (!clear)
            throw Error(cell_.name + ": pin " + fixed_.nets.names[n] +
                        ": every landing comes within a rule's space of the net's own trunk on Metal2");
    }
}

}  // namespace

bool route(const Fixed &fixed, const Placement &placement, const Schematic &cell, const RowPlan &plan,
           const Kit &kit, const Options &options, SolverLog &log, Routing &result,
           const std::vector<std::vector<int>> &forbidden) {
    result = Routing();
    Router router(fixed, placement, cell, plan, kit);
    router.build();
    std::vector<Element> &elements = router.elements;
    int count = static_cast<int>(elements.size());
    result.elements = count;
    int routed_nets = 0, metal2_trunks = 0, landings = 0;
    for (bool r : router.routed) routed_nets += r;
    for (const Element &e : elements) {
        metal2_trunks += e.metal2;
        landings += e.kind == Element::Landing;
    }
    std::cout << "route: " << cell.name << " " << routed_nets << " nets, " << fixed.terminals.size()
              << " terminals, " << count << " elements (" << metal2_trunks << " Metal2 trunks, " << landings
              << " landings)\n";

    // Give each element a Boolean, each diffusion column a guard
    z3::context c;
    z3::solver solver = make_boolean_solver(c, options.route_rlimit, options.seed);
    std::vector<z3::expr> chosen;
    for (int i = 0; i < count; ++i) chosen.push_back(c.bool_const(("e" + std::to_string(i)).c_str()));
    int diffusion_columns = placement.slots + 1;
    z3::expr_vector guards(c);
    for (int d = 0; d < diffusion_columns; ++d) guards.push_back(c.bool_const(("column_" + std::to_string(d)).c_str()));
    auto guard_at = [&](const Rect &gap) {
        Coord middle = (gap.x0 + gap.x1) / 2;
        int best = 0;
        for (int d = 0; d < diffusion_columns; ++d)
            if (std::abs(placement.x[2 * d] - middle) < std::abs(placement.x[2 * best] - middle)) best = d;
        return best;
    };

    // Pick exactly one trunk a net, one branch a terminal and one landing a pin
    bool impossible = false;
    auto exactly_one = [&](const std::vector<int> &options_here) {
        z3::expr_vector literals(c);
        for (int e : options_here) literals.push_back(chosen[e]);
        solver.add(z3::mk_or(literals));
        solver.add(z3::atmost(literals, 1));
    };
    for (size_t n = 0; n < router.trunks_of.size(); ++n) {
        if (!router.routed[n]) continue;
        if (router.trunks_of[n].empty()) {
            std::cout << "route: net " << fixed.nets.names[n] << " has no legal trunk\n";
            impossible = true;
            continue;
        }
        exactly_one(router.trunks_of[n]);
        if (router.pin(static_cast<int>(n))) exactly_one(router.landings_of[n]);
    }
    for (size_t t = 0; t < fixed.terminals.size(); ++t) {
        if (!router.routed[fixed.terminals[t].net]) continue;
        if (router.choices_of[t].empty()) {
            std::cout << "route: the " << (fixed.terminals[t].gate ? "gate" : "strip") << " of "
                      << fixed.nets.names[fixed.terminals[t].net] << " at column " << fixed.terminals[t].column
                      << " has no legal branch\n";
            impossible = true;
            continue;
        }
        exactly_one(router.choices_of[t]);
    }
    if (impossible) return false;

    // Leave out the sets of elements that earlier compactions found holding a wide gap
    for (const std::vector<int> &set : forbidden) {
        z3::expr_vector none(c);
        for (int e : set)
            if (e >= 0 && e < count) none.push_back(!chosen[e]);
        if (!none.empty()) solver.add(z3::mk_or(none));
    }

    // Hold each landing on Metal1 that is chosen
    for (int i = 0; i < count; ++i) {
        const Element &e = elements[i];
        if (e.kind != Element::Landing || e.hosts.empty()) continue;
        z3::expr_vector hosts(c);
        for (int h : e.hosts) hosts.push_back(chosen[h]);
        solver.add(z3::implies(chosen[i], z3::mk_or(hosts)));
    }

    // Keep two gates from reaching each other by jogs alone
    std::map<std::pair<int, int>, z3::expr_vector> jogs_between;
    for (int i = 0; i < count; ++i)
        if (elements[i].kind == Element::Jog)
            jogs_between.try_emplace({elements[i].terminal, elements[i].target}, c).first->second.push_back(chosen[i]);
    for (auto &[ends, forward] : jogs_between) {
        auto back = jogs_between.find({ends.second, ends.first});
        if (ends.first < ends.second && back != jogs_between.end())
            solver.add(!z3::mk_or(forward) || !z3::mk_or(back->second));
    }

    // Tie each branch to the trunks that pass its column on its track
    for (int i = 0; i < count; ++i) {
        const Element &e = elements[i];
        if (e.kind != Element::Branch) continue;
        z3::expr_vector trunks(c);
        for (int k : router.trunks_of[e.net])
            for (const Element::Run &r : elements[k].runs)
                if (r.track == e.track && r.x0 <= e.attach && r.x1 >= e.attach) {
                    trunks.push_back(chosen[k]);
                    break;
                }
        solver.add(z3::implies(chosen[i], trunks.empty() ? c.bool_val(false) : z3::mk_or(trunks)));
    }

    // Forbid every pair of elements whose shapes break a rule
    std::vector<std::vector<Piece>> checked(count);
    std::vector<Rect> box(count);
    std::vector<int> order;
    for (int i = 0; i < count; ++i) {
        checked[i] = elements[i].pieces;
        checked[i].insert(checked[i].end(), elements[i].window.begin(), elements[i].window.end());
        if (checked[i].empty()) continue;
        box[i] = bounds_of(checked[i]);
        order.push_back(i);
    }
    std::sort(order.begin(), order.end(), [&](int a, int b) { return box[a].x0 < box[b].x0; });
    RuleChecker checker(kit);
    Coord reach = checker.reach();
    auto exclusive = [&](const Element &a, const Element &b) {
        if (a.net != b.net) return false;
        if (a.kind == Element::Trunk && b.kind == Element::Trunk) return true;
        if (a.kind == Element::Landing && b.kind == Element::Landing) return true;
        return a.terminal >= 0 && a.terminal == b.terminal;
    };
    auto covering = [&](int net, Layer layer, const Rect &gap, int skip_a, int skip_b) {
        z3::expr_vector found(c);
        for (int k : router.trunks_of[net]) {
            if (k == skip_a || k == skip_b) continue;
            for (const Piece &p : elements[k].pieces)
                if (p.layer == layer && p.drawn && covers(p.rect, gap)) {
                    found.push_back(chosen[k]);
                    break;
                }
        }
        return found;
    };
    std::int64_t conflicts = 0;
    for (size_t a = 0; a < order.size(); ++a) {
        int i = order[a];
        for (size_t b = a + 1; b < order.size() && box[order[b]].x0 < box[i].x1 + reach; ++b) {
            int j = order[b];
            if (!near(box[i], box[j], reach) || exclusive(elements[i], elements[j])) continue;
            std::optional<Finding> found;
            for (const Piece &p : checked[i]) {
                for (const Piece &q : checked[j]) {
                    if (!near(p.rect, q.rect, reach)) continue;
                    auto finding = clash(checker, p, q);
                    if (!finding) continue;
                    if (finding->same_net) {
                        // A gap of one net is allowed where a fixed shape of the net or a piece of either element fills it
                        bool filled = false;
                        for (const Piece &f : fixed.pieces)
                            if (f.layer == p.layer && f.net == p.net && covers(f.rect, finding->gap)) filled = true;
                        for (int k : {i, j})
                            for (const Piece &f : elements[k].pieces)
                                if (f.drawn && f.layer == p.layer && covers(f.rect, finding->gap)) filled = true;
                        if (filled) continue;
                        z3::expr_vector fill = covering(p.net, p.layer, finding->gap, i, j);
                        z3::expr either = z3::mk_or(fill);
                        solver.add(!chosen[i] || !chosen[j] || (fill.empty() ? c.bool_val(false) : either));
                        ++conflicts;
                        continue;
                    }
                    found = finding;
                    break;
                }
                if (found) break;
            }
            if (!found) continue;
            solver.add(!guards[guard_at(found->gap)] || !chosen[i] || !chosen[j]);
            ++conflicts;
        }
    }

    result.conflicts = conflicts;
    std::cout << "route: " << cell.name << " " << conflicts << " conflict clauses\n";

    // List the elements whose Metal2 meets each landing's escape each way
    // The router checks an escape against the cell's obstructions only. Other pins' landings count too here,
    // since their vias will stand there, and the program's rule check sees both.
    std::vector<std::array<std::vector<std::pair<int, int>>, 4>> escape_blocked(count);   // (element, guard)
    for (int l = 0; l < count; ++l) {
        const Element &landing = elements[l];
        if (landing.kind != Element::Landing) continue;
        for (int way = 0; way < 4; ++way) {
            if (landing.escapes[way].empty()) continue;
            Rect reach_box = bounds_of(landing.escapes[way]);
            for (int j = 0; j < count; ++j) {
                if (j == l || checked[j].empty() || !near(reach_box, box[j], reach) || exclusive(landing, elements[j]))
                    continue;
                std::optional<Finding> found;
                for (const Piece &p : landing.escapes[way])
                    for (const Piece &q : checked[j])
                        if (!found && near(p.rect, q.rect, reach)) found = clash(checker, p, q);
                if (found) escape_blocked[l][way].push_back({j, guard_at(found->gap)});
            }
        }
    }

    // Find the escape of a chosen landing that a model leaves clear, or -1
    auto clear_way = [&](const z3::model &model, int l) {
        for (int way = 0; way < 4; ++way) {
            if (elements[l].escapes[way].empty()) continue;
            bool clear = true;
            for (auto [j, guard] : escape_blocked[l][way])
                if (model.eval(chosen[j], true).is_true()) clear = false;
            if (clear) return way;
        }
        return -1;
    };

    // Add the escape clauses of each landing that a model chose without a clear escape
    // They are added only when a model needs them, so the question of a cell whose routes leave every
    // landing an escape stays as it was.
    std::vector<bool> escape_held(count, false);
    int escape_clauses = 0;
    auto hold_escapes = [&](const z3::model &model) {
        int added = 0;
        for (int l = 0; l < count; ++l) {
            if (elements[l].kind != Element::Landing || escape_held[l] || !model.eval(chosen[l], true).is_true() ||
                clear_way(model, l) >= 0)
                continue;
            escape_held[l] = true;
            ++added;
            z3::expr_vector ways(c);
            for (int way = 0; way < 4; ++way) {
                if (elements[l].escapes[way].empty()) continue;
                z3::expr open = c.bool_const(("escape_" + std::to_string(l) + "_" + std::to_string(way)).c_str());
                ways.push_back(open);
                for (auto [j, guard] : escape_blocked[l][way]) {
                    solver.add(!guards[guard] || !open || !chosen[j]);
                    ++escape_clauses;
                }
            }
            solver.add(z3::implies(chosen[l], z3::mk_or(ways)));
            std::cout << "route: keep an escape clear for " << elements[l].text << "\n";
        }
        return added;
    };

    // Ask whether any route exists at this placement
    std::string question = "route " + cell.name + " in " + std::to_string(placement.slots) + " slots" +
                           (forbidden.empty() ? "" : " without " + std::to_string(forbidden.size()) + " sets");
    bool routes = solver_decide(solver, guards, question, log);
    while (routes && hold_escapes(solver.get_model()) > 0)
        routes = solver_decide(solver, guards, question + " with escapes", log);
    if (!routes) {
        z3::expr_vector core = solver.unsat_core();
        std::ostringstream named;
        for (unsigned k = 0; k < core.size(); ++k) {
            std::string name = core[k].to_string();
            int d = std::stoi(name.substr(name.rfind('_') + 1));
            result.full_columns.push_back(d);
            named << " " << d;
        }
        std::cout << "route: unsat; the core names diffusion columns" << (named.str().empty() ? " none" : named.str())
                  << "\n";
        return false;
    }
    std::unique_ptr<z3::model> kept = std::make_unique<z3::model>(solver.get_model());
    for (unsigned k = 0; k < guards.size(); ++k) solver.add(guards[k]);

    // Tighten the Metal2 trunk count first, since each blocks the block's Metal2 over the cell, then the Via1 count
    z3::expr_vector literals(c);
    for (int i = 0; i < count; ++i) literals.push_back(chosen[i]);
    for (int objective = 0; objective < 2; ++objective) {
        std::vector<int> weights;
        for (const Element &e : elements) weights.push_back(objective == 0 ? (e.metal2 ? 1 : 0) : e.vias);
        auto total = [&]() {
            long sum = 0;
            for (int i = 0; i < count; ++i)
                if (kept->eval(chosen[i], true).is_true()) sum += weights[i];
            return sum;
        };
        long current = total();
        const char *what = objective == 0 ? "Metal2 trunks" : "Via1 count";
        for (int step = 0; step < options.tighten_steps && current > 0; ++step) {
            long target = objective == 0 ? current - 1 : current - std::max(1L, current / 10);
            // Ask again after holding the escapes that a model broke, outside the pushed bound
            std::string asked = "route " + cell.name + " " + what + " <= " + std::to_string(target);
            std::unique_ptr<z3::model> found;
            for (;;) {
                solver.push();
                solver.add(z3::pble(literals, weights.data(), static_cast<int>(target)));
                bool sat = decide(solver, asked, log);
                if (sat) found = std::make_unique<z3::model>(solver.get_model());
                solver.pop();
                if (!sat || hold_escapes(*found) == 0) break;
                found.reset();
                asked = "route " + cell.name + " " + what + " <= " + std::to_string(target) + " with escapes";
            }
            if (!found) break;
            kept = std::move(found);
            current = total();
        }
        solver.add(z3::pble(literals, weights.data(), static_cast<int>(current)));
        std::cout << "route: " << what << " " << current << "\n";
    }

    // Read the chosen elements back, with the escape of each landing that stays clear
    for (int i = 0; i < count; ++i)
        if (kept->eval(chosen[i], true).is_true()) {
            result.chosen.push_back(elements[i]);
            result.chosen_index.push_back(i);
        }
    for (size_t k = 0; k < result.chosen.size(); ++k) {
        Element &e = result.chosen[k];
        if (e.kind != Element::Landing) continue;
        int way = clear_way(*kept, result.chosen_index[k]);
        if (way < 0) throw Error(cell.name + ": route chose " + e.text + " with no clear Metal2 escape");
        e.pieces.push_back(e.escapes[way].front());
    }
    result.elements = count;
    std::cout << "route: " << cell.name << " chose " << result.chosen.size() << " elements, " << escape_clauses
              << " escape clauses\n";
    return true;
}

}  // namespace dalyx
