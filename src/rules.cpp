// dalyx rule checker
#include "rules.hpp"

#include <algorithm>
#include <cmath>
#include <numeric>
#include <sstream>

namespace dalyx {

Coord gap_x(const Rect &a, const Rect &b) {
    return std::max(a.x0, b.x0) - std::min(a.x1, b.x1);
}

Coord gap_y(const Rect &a, const Rect &b) {
    return std::max(a.y0, b.y0) - std::min(a.y1, b.y1);
}

bool covers(const Rect &outer, const Rect &inner) {
    return outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && outer.x1 >= inner.x1 && outer.y1 >= inner.y1;
}

double union_area(const std::vector<Rect> &rects) {
    std::vector<Coord> xs;
    for (const Rect &r : rects) {
        xs.push_back(r.x0);
        xs.push_back(r.x1);
    }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    double area = 0;
    for (size_t i = 0; i + 1 < xs.size(); ++i) {
        std::vector<std::pair<Coord, Coord>> spans;
        for (const Rect &r : rects)
            if (r.x0 <= xs[i] && r.x1 >= xs[i + 1]) spans.push_back({r.y0, r.y1});
        std::sort(spans.begin(), spans.end());
        Coord covered = 0, top = std::numeric_limits<Coord>::min();
        for (auto [y0, y1] : spans) {
            if (y1 <= top) continue;
            covered += y1 - std::max(y0, top);
            top = y1;
        }
        area += static_cast<double>(covered) * static_cast<double>(xs[i + 1] - xs[i]);
    }
    return area;
}

std::string RuleChecker::name(Layer layer) {
    switch (layer) {
    case Layer::Activ: return "Activ";
    case Layer::Poly: return "GatPoly";
    case Layer::ContDiff: return "Cont";
    case Layer::ContGate: return "Cont";
    case Layer::Metal1: return "Metal1";
    case Layer::Via1: return "Via1";
    case Layer::Metal2: return "Metal2";
    }
    return "?";
}

RuleChecker::RuleChecker(const Kit &kit) {
    poly_space_ = kit.rule_nm("Gat_b");
    poly_activ_ = kit.rule_nm("Gat_d");
    gate_contact_activ_ = kit.rule_nm("Cnt_e");
    contact_poly_ = kit.rule_nm("Cnt_f");
    contact_space_ = kit.rule_nm("Cnt_b");
    activ_space_ = kit.rule_nm("Act_b");
    metal1_space_ = kit.rule_nm("M1_b");
    metal1_wide_space_ = kit.rule_nm("M1_e");
    metal1_wide_width_ = kit.rule_nm("M1_e_w");
    metal1_wide_run_ = kit.rule_nm("M1_e_cr");
    via1_space_ = kit.rule_nm("V1_b");
    metal2_space_ = kit.rule_nm("Mn_b");
    metal1_width_ = kit.rule_nm("M1_a");
    metal2_width_ = kit.rule_nm("Mn_a");
    poly_width_ = kit.rule_nm("Gat_a");
    contact_metal1_side_ = kit.rule_nm("M1_c");
    contact_metal1_end_ = kit.rule_nm("M1_c1");
    contact_poly_side_ = kit.rule_nm("Cnt_d");
    contact_activ_side_ = kit.rule_nm("Cnt_c");
    via1_metal1_side_ = kit.rule_nm("V1_c");
    via1_metal1_end_ = kit.rule_nm("V1_c1");
    via1_metal2_side_ = kit.rule_nm("Mn_c");
    // The rule file has no key for the Metal2 end cap of Via1 (M2.c1), which equals the Metal1 one
    via1_metal2_end_ = kit.rule_nm("V1_c1");
    metal1_area_ = kit.rule("M1_d") * 1e6;
    metal2_area_ = kit.rule("Mn_d") * 1e6;
    poly_area_ = kit.rule("Gat_e") * 1e6;
    reach_ = std::max({poly_space_, gate_contact_activ_, contact_space_, activ_space_, metal1_wide_space_,
                       via1_space_, metal2_space_});
}

std::optional<Finding> RuleChecker::space(const Piece &a, const Piece &b, Coord rule, const std::string &name,
                                          bool merges) const {
    Coord gx = gap_x(a.rect, b.rect), gy = gap_y(a.rect, b.rect);
    bool same = a.net >= 0 && a.net == b.net;
    Rect gap{std::min(a.rect.x1, b.rect.x1), std::min(a.rect.y1, b.rect.y1), std::max(a.rect.x0, b.rect.x0),
             std::max(a.rect.y0, b.rect.y0)};
    if (gap.x0 > gap.x1) std::swap(gap.x0, gap.x1);
    if (gap.y0 > gap.y1) std::swap(gap.y0, gap.y1);

    // Shapes of one net that share an edge merge; a corner overlap must leave the least width
    if (gx <= 0 && gy <= 0 && !(gx == 0 && gy == 0)) {
        if (same && merges) {
            Coord width = name == "M1.b" ? metal1_width_ : name == "Gat.b" ? poly_width_ : metal2_width_;
            bool spans_x = (a.rect.x0 <= b.rect.x0 && a.rect.x1 >= b.rect.x1) ||
                           (b.rect.x0 <= a.rect.x0 && b.rect.x1 >= a.rect.x1);
            bool spans_y = (a.rect.y0 <= b.rect.y0 && a.rect.y1 >= b.rect.y1) ||
                           (b.rect.y0 <= a.rect.y0 && b.rect.y1 >= a.rect.y1);
            if (spans_x || spans_y || (gx < 0 && gy < 0 && std::min(-gx, -gy) >= width)) return std::nullopt;
            return Finding{name.substr(0, name.size() - 1) + "a", gap, true};
        }
        if (!same || !merges) return Finding{name, gap, same};
        return std::nullopt;
    }
    double dx = std::max<Coord>(gx, 0), dy = std::max<Coord>(gy, 0);
    if (std::hypot(dx, dy) >= static_cast<double>(rule)) return std::nullopt;
    return Finding{name, gap, same};
}

std::optional<Finding> RuleChecker::pair(const Piece &a_in, const Piece &b_in) const {
    Piece a = a_in, b = b_in;
    if (static_cast<int>(a.layer) > static_cast<int>(b.layer)) std::swap(a, b);
    Layer la = a.layer, lb = b.layer;
    bool contact_a = la == Layer::ContDiff || la == Layer::ContGate;
    bool contact_b = lb == Layer::ContDiff || lb == Layer::ContGate;

    if (la == Layer::Activ && lb == Layer::Activ) return space(a, b, activ_space_, "Act.b", true);
    if (la == Layer::Poly && lb == Layer::Poly) return space(a, b, poly_space_, "Gat.b", true);
    if (la == Layer::Activ && lb == Layer::Poly) {
        // A gate crosses its diffusion from end cap to end cap
        if (b.rect.y0 < a.rect.y0 && b.rect.y1 > a.rect.y1 && b.rect.x0 >= a.rect.x0 && b.rect.x1 <= a.rect.x1)
            return std::nullopt;
        Piece neutral = b;
        neutral.net = -2;
        return space(a, neutral, poly_activ_, "Gat.d", false);
    }
    if (la == Layer::Activ && lb == Layer::ContGate) {
        Piece neutral = b;
        neutral.net = -2;
        return space(a, neutral, gate_contact_activ_, "Cnt.e", false);
    }
    if (la == Layer::Poly && lb == Layer::ContDiff) {
        Piece neutral = b;
        neutral.net = -2;
        return space(a, neutral, contact_poly_, "Cnt.f", false);
    }
    if (contact_a && contact_b) {
        if (a.net == b.net && a.rect == b.rect) return std::nullopt;
        Piece first = a, second = b;
        if (first.net == second.net) second.net = -2;
        return space(first, second, contact_space_, "Cnt.b", false);
    }
    if (la == Layer::Metal1 && lb == Layer::Metal1) {
        if (auto found = space(a, b, metal1_space_, "M1.b", true)) return found;

        // Keep the wider space beside a wide line over a long parallel run
        bool wide = std::min(a.rect.width(), a.rect.height()) > metal1_wide_width_ ||
                    std::min(b.rect.width(), b.rect.height()) > metal1_wide_width_;
        Coord gx = gap_x(a.rect, b.rect), gy = gap_y(a.rect, b.rect);
        if (wide && (a.net != b.net || a.net < 0)) {
            Coord run = gx < 0 ? -gx : gy < 0 ? -gy : 0;
            Coord distance = gx < 0 ? gy : gx;
            if (run > metal1_wide_run_ && distance >= 0 && distance < metal1_wide_space_)
                return Finding{"M1.e", Rect{std::min(a.rect.x1, b.rect.x1), std::min(a.rect.y1, b.rect.y1),
                                            std::max(a.rect.x0, b.rect.x0), std::max(a.rect.y0, b.rect.y0)},
                               false};
        }
        return std::nullopt;
    }
    if (la == Layer::Via1 && lb == Layer::Via1) {
        if (a.net == b.net && a.rect == b.rect) return std::nullopt;
        Piece first = a, second = b;
        if (first.net == second.net) second.net = -2;
        return space(first, second, via1_space_, "V1.b", false);
    }
    if (la == Layer::Metal2 && lb == Layer::Metal2) return space(a, b, metal2_space_, "M2.b", true);
    return std::nullopt;
}

namespace {

// Is inner enclosed by one of the outer shapes, by side all round and by end on two opposite sides?
bool enclosed(const Rect &inner, const std::vector<Rect> &outer, Coord side, Coord end) {
    for (const Rect &o : outer) {
        Coord left = inner.x0 - o.x0, right = o.x1 - inner.x1, below = inner.y0 - o.y0, above = o.y1 - inner.y1;
        if (std::min({left, right, below, above}) < side) continue;
        if ((left >= end && right >= end) || (below >= end && above >= end)) return true;
    }
    return false;
}

std::string where(const Rect &r) {
    std::ostringstream text;
    text << "(" << r.x0 / 1000.0 << ", " << r.y0 / 1000.0 << ")";
    return text.str();
}

}  // namespace

std::vector<std::string> RuleChecker::enclosures(const std::vector<Piece> &pieces) const {
    std::vector<std::string> found;
    auto rects_of = [&](Layer layer, int net, bool any_net) {
        std::vector<Rect> rects;
        for (const Piece &p : pieces)
            if (p.layer == layer && (any_net || p.net == net)) rects.push_back(p.rect);
        return rects;
    };
    for (const Piece &p : pieces) {
        if (p.layer == Layer::ContDiff || p.layer == Layer::ContGate) {
            if (!enclosed(p.rect, rects_of(Layer::Metal1, p.net, false), contact_metal1_side_, contact_metal1_end_))
                found.push_back("M1.c1: contact at " + where(p.rect) + " lacks its Metal1 end cap");
            if (p.layer == Layer::ContGate &&
                !enclosed(p.rect, rects_of(Layer::Poly, p.net, false), contact_poly_side_, contact_poly_side_))
                found.push_back("Cnt.d: gate contact at " + where(p.rect) + " lacks its poly enclosure");
            if (p.layer == Layer::ContDiff &&
                !enclosed(p.rect, rects_of(Layer::Activ, 0, true), contact_activ_side_, contact_activ_side_))
                found.push_back("Cnt.c: contact at " + where(p.rect) + " lacks its Activ enclosure");
        }
        if (p.layer == Layer::Via1) {
            if (!enclosed(p.rect, rects_of(Layer::Metal1, p.net, false), via1_metal1_side_, via1_metal1_end_))
                found.push_back("V1.c1: Via1 at " + where(p.rect) + " lacks its Metal1 enclosure");
            if (!enclosed(p.rect, rects_of(Layer::Metal2, p.net, false), via1_metal2_side_, via1_metal2_end_))
                found.push_back("M2.c1: Via1 at " + where(p.rect) + " lacks its Metal2 enclosure");
        }
    }
    return found;
}

std::vector<std::string> RuleChecker::areas(const std::vector<Piece> &pieces) const {
    std::vector<std::string> found;
    for (auto [layer, least, rule] : {std::tuple<Layer, double, const char *>{Layer::Metal1, metal1_area_, "M1.d"},
                                      {Layer::Metal2, metal2_area_, "M2.d"},
                                      {Layer::Poly, poly_area_, "Gat.e"}}) {
        std::vector<Rect> rects;
        for (const Piece &p : pieces)
            if (p.layer == layer) rects.push_back(p.rect);

        // Join touching shapes into connected pieces
        std::vector<int> parent(rects.size());
        std::iota(parent.begin(), parent.end(), 0);
        std::function<int(int)> find = [&](int i) { return parent[i] == i ? i : parent[i] = find(parent[i]); };
        for (size_t i = 0; i < rects.size(); ++i)
            for (size_t j = i + 1; j < rects.size(); ++j) {
                Coord gx = gap_x(rects[i], rects[j]), gy = gap_y(rects[i], rects[j]);
                if (gx <= 0 && gy <= 0 && !(gx == 0 && gy == 0)) parent[find(static_cast<int>(i))] = find(static_cast<int>(j));
            }
        std::map<int, std::vector<Rect>> parts;
        for (size_t i = 0; i < rects.size(); ++i) parts[find(static_cast<int>(i))].push_back(rects[i]);
        for (const auto &[root, part] : parts) {
            double area = union_area(part);
            if (area < least) {
                std::ostringstream text;
                text << rule << ": " << name(layer) << " at " << where(part.front()) << " has " << area / 1e6
                     << " um2, under " << least / 1e6;
                found.push_back(text.str());
            }
        }
    }
    return found;
}

bool gate_of_island(const Piece &a, const Piece &b, const std::vector<Piece> &pieces) {
    const Piece &poly = a.layer == Layer::Poly ? a : b;
    const Piece &activ = a.layer == Layer::Poly ? b : a;
    // The Activ beside the gate must lie within the band of the diffusion that the gate crosses. A wider piece of
    // the island sticks out of that band, and its step faces the gate, which the kit's deck measures.
    for (const Piece &p : pieces)
        if (p.layer == Layer::Activ && p.net == activ.net && poly.rect.y0 < p.rect.y0 && poly.rect.y1 > p.rect.y1 &&
            poly.rect.x0 >= p.rect.x0 && poly.rect.x1 <= p.rect.x1 && activ.rect.y0 >= p.rect.y0 &&
            activ.rect.y1 <= p.rect.y1)
            return true;
    return false;
}

std::vector<std::string> RuleChecker::check(const std::vector<Piece> &pieces) const {
    std::vector<std::string> found;

    // Check every pair, allowing a gap that a third shape of the net fills
    for (size_t i = 0; i < pieces.size(); ++i)
        for (size_t j = i + 1; j < pieces.size(); ++j) {
            if ((!pieces[i].drawn || !pieces[j].drawn) && pieces[i].layer != pieces[j].layer) continue;
            auto finding = pair(pieces[i], pieces[j]);
            if (!finding) continue;
            if (finding->rule == "Gat.d" && gate_of_island(pieces[i], pieces[j], pieces)) continue;
            if (finding->same_net) {
                bool filled = false;
                for (const Piece &third : pieces)
                    if (third.layer == pieces[i].layer && third.net == pieces[i].net && covers(third.rect, finding->gap))
                        filled = true;
                if (filled) continue;
            }
            found.push_back(finding->rule + ": " + name(pieces[i].layer) + " at " + where(pieces[i].rect) + " and " +
                            name(pieces[j].layer) + " at " + where(pieces[j].rect));
        }
    for (const std::string &text : enclosures(pieces)) found.push_back(text);
    std::vector<Piece> drawn;
    for (const Piece &p : pieces)
        if (p.drawn) drawn.push_back(p);
    for (const std::string &text : areas(drawn)) found.push_back(text);
    return found;
}

}  // namespace dalyx
