// Compact stage
#include "layout.hpp"
#include "rules.hpp"
#include "solver.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <limits>
#include <memory>
#include <numeric>
#include <set>
#include <sstream>

namespace dalyx {

namespace {

// An x edge hung on a variable: a column, or a landing after the columns.
struct Edge {
    int var = 0;
    Coord offset = 0;
};

// value(to) - value(from) >= weight, for the pieces a and b, or a bound when from is -1.
struct Difference {
    int from = -1, to = 0;
    Coord weight = 0;
    int a = -1, b = -1;
    std::string rule;
};

// Pieces further apart than this many columns at the route pitch are spaced only if a round finds them too close.
constexpr int pair_columns = 4;

// Solve rounds, each adding the least areas and spaces that the last one broke.
constexpr int most_rounds = 8;

class Compactor {
public:
    Compactor(const std::vector<Coord> &route_x, const std::vector<Piece> &pieces, const std::vector<std::string> &owners,
              const std::vector<LandingSpot> &landings, const RowPlan &plan, const Kit &kit, const Options &options,
              SolverLog &log)
        : route_x_(route_x), pieces_(pieces), owners_(owners), landings_(landings), plan_(plan), kit_(kit),
          options_(options), log_(log) {
        grid_ = kit.rule_nm("grid");
        columns_ = static_cast<int>(route_x.size());
        read_rules();
        hang();
    }

    Compaction run();

private:
    const std::vector<Coord> &route_x_;
    const std::vector<Piece> &pieces_;
    const std::vector<std::string> &owners_;
    const std::vector<LandingSpot> &landings_;
    const RowPlan &plan_;
    const Kit &kit_;
    const Options &options_;
    SolverLog &log_;
    Coord grid_ = 5;
    int columns_ = 0;
    std::vector<Coord> route_landing_;             // landing x at the route pitch
    std::vector<Edge> left_, right_;               // per piece
    std::vector<int> column_of_;                   // per variable: its column, or its landing's or trunk's column
    std::vector<int> growing_;                     // pieces whose ends have variables of their own
    std::vector<Difference> differences_;
    std::set<std::pair<int, int>> spaced_;         // pairs already given a space

    Coord activ_space_, poly_space_, poly_activ_, contact_space_, gate_contact_activ_, contact_poly_;
    Coord metal1_space_, metal1_wide_space_, metal1_wide_width_, metal1_wide_run_, via1_space_, metal2_space_;
    std::map<Layer, Coord> width_;
    std::map<Layer, double> area_;

    Coord round_up(Coord value) const { return (value + grid_ - 1) / grid_ * grid_; }
    int variables() const { return static_cast<int>(column_of_.size()); }
    bool landing_var(int var) const { return var >= columns_ && var < columns_ + static_cast<int>(landings_.size()); }
    void read_rules();
    void hang();
    Coord space_between(const Piece &a, const Piece &b) const;
    bool covered_gap(int a, int b, const Rect &gap) const;
    void add(int from, Coord from_offset, int to, Coord to_offset, Coord space, int a, int b, const std::string &rule);
    void space_pair(int a, int b);
    void keep_touching(int a, int b);
    void build();
    std::string describe(const Difference &d) const;
    std::string name(int piece) const;

    // Values of every variable at a solution
    struct Solution {
        std::vector<Coord> value;
        std::vector<int> held;                     // per column: the difference that set it, -1 for a side
        Coord width = 0;
    };
    Solution least(const std::vector<Coord> &landing_x) const;
    std::vector<Piece> moved(const Solution &solution) const;
    bool repair(const Solution &solution, std::vector<std::string> &left_over);
};

void Compactor::read_rules() {
    activ_space_ = kit_.rule_nm("Act_b");
    poly_space_ = kit_.rule_nm("Gat_b");
    poly_activ_ = kit_.rule_nm("Gat_d");
    contact_space_ = kit_.rule_nm("Cnt_b");
    gate_contact_activ_ = kit_.rule_nm("Cnt_e");
    contact_poly_ = kit_.rule_nm("Cnt_f");
    metal1_space_ = kit_.rule_nm("M1_b");
    metal1_wide_space_ = kit_.rule_nm("M1_e");
    metal1_wide_width_ = kit_.rule_nm("M1_e_w");
    metal1_wide_run_ = kit_.rule_nm("M1_e_cr");
    via1_space_ = kit_.rule_nm("V1_b");
    metal2_space_ = kit_.rule_nm("Mn_b");
    width_ = {{Layer::Activ, kit_.rule_nm("Act_a")}, {Layer::Poly, kit_.rule_nm("Gat_a")},
              {Layer::Metal1, kit_.rule_nm("M1_a")}, {Layer::Metal2, kit_.rule_nm("Mn_a")}};
    area_ = {{Layer::Metal1, kit_.rule("M1_d") * 1e6}, {Layer::Metal2, kit_.rule("Mn_d") * 1e6},
             {Layer::Poly, kit_.rule("Gat_e") * 1e6}};
}

// Hang every edge on the nearest column, or on its landing.
void Compactor::hang() {
    for (const LandingSpot &spot : landings_) {
        Coord at = -1;
        for (const Piece &p : pieces_)
            if (p.landing == spot.net && p.layer == Layer::Via1) at = (p.rect.x0 + p.rect.x1) / 2;
        if (at < 0) throw Error("compaction: the landing on column " + std::to_string(spot.column) + " has no Via1");
        route_landing_.push_back(at);
    }
    auto nearest = [&](Coord edge) {
        int best = 0;
        for (int k = 1; k < columns_; ++k)
            if (std::abs(route_x_[k] - edge) < std::abs(route_x_[best] - edge)) best = k;
        return Edge{best, edge - route_x_[best]};
    };
    for (int k = 0; k < columns_; ++k) column_of_.push_back(k);
    for (const LandingSpot &spot : landings_) column_of_.push_back(spot.column);
    for (const Piece &p : pieces_) {
        if (p.stretches) throw Error("compaction: rails and taps are drawn again, not moved");

        // Give a short trunk's ends variables of their own, held about its column
        if (p.grows) {
            int column = nearest((p.rect.x0 + p.rect.x1) / 2).var, var = variables();
            growing_.push_back(static_cast<int>(left_.size()));
            column_of_.push_back(column);
            column_of_.push_back(column);
            left_.push_back(Edge{var, 0});
            right_.push_back(Edge{var + 1, 0});
            continue;
        }
        if (p.landing >= 0) {
            int index = -1;
            for (size_t l = 0; l < landings_.size(); ++l)
                if (landings_[l].net == p.landing) index = static_cast<int>(l);
            if (index < 0) throw Error("compaction: a piece hangs on a landing that is not listed");
            left_.push_back(Edge{columns_ + index, p.rect.x0 - route_landing_[index]});
            right_.push_back(Edge{columns_ + index, p.rect.x1 - route_landing_[index]});
            continue;
        }
        left_.push_back(nearest(p.rect.x0));
        right_.push_back(nearest(p.rect.x1));
    }
}

// The space rule between two pieces' layers, 0 where none applies.
Coord Compactor::space_between(const Piece &a_in, const Piece &b_in) const {
    Piece a = a_in, b = b_in;
    if (!a.drawn || !b.drawn) {
        if (a.layer != b.layer) return 0;
        return a.layer == Layer::Via1 ? via1_space_ : a.layer == Layer::Metal2 ? metal2_space_ : 0;
    }
    if (static_cast<int>(a.layer) > static_cast<int>(b.layer)) std::swap(a, b);
    Layer la = a.layer, lb = b.layer;
    bool contact_a = la == Layer::ContDiff || la == Layer::ContGate;
    bool contact_b = lb == Layer::ContDiff || lb == Layer::ContGate;
    if (la == Layer::Activ && lb == Layer::Activ) return activ_space_;
    if (la == Layer::Poly && lb == Layer::Poly) return poly_space_;
    if (la == Layer::Activ && lb == Layer::Poly) return poly_activ_;
    if (la == Layer::Activ && lb == Layer::ContGate) return gate_contact_activ_;
    if (la == Layer::Poly && lb == Layer::ContDiff) return contact_poly_;
    if (contact_a && contact_b) return contact_space_;
    if (la == Layer::Metal1 && lb == Layer::Metal1) {
        // Keep the wider space beside a wide line over a long parallel run
        bool wide = std::min(a.rect.width(), a.rect.height()) > metal1_wide_width_ ||
                    std::min(b.rect.width(), b.rect.height()) > metal1_wide_width_;
        return wide && -gap_y(a.rect, b.rect) > metal1_wide_run_ ? metal1_wide_space_ : metal1_space_;
    }
    if (la == Layer::Via1 && lb == Layer::Via1) return via1_space_;
    if (la == Layer::Metal2 && lb == Layer::Metal2) return metal2_space_;
    return 0;
}

// Is the gap between two pieces of one net and layer filled by a third that touches both? The kit's deck
// checks merged polygons, so such a gap is not spaced, and keeping the third touching both holds it in place.
bool Compactor::covered_gap(int a, int b, const Rect &gap) const {
    const Piece &pa = pieces_[a], &pb = pieces_[b];
    if (pa.layer != pb.layer || pa.net < 0 || pa.net != pb.net || !pa.drawn || !pb.drawn) return false;
    for (size_t c = 0; c < pieces_.size(); ++c) {
        const Piece &pc = pieces_[c];
        if (static_cast<int>(c) == a || static_cast<int>(c) == b || pc.layer != pa.layer || pc.net != pa.net || !pc.drawn)
            continue;
        if (covers(pc.rect, gap) && gap_x(pc.rect, pa.rect) <= 0 && gap_x(pc.rect, pb.rect) <= 0 &&
            gap_y(pc.rect, pa.rect) <= 0 && gap_y(pc.rect, pb.rect) <= 0)
            return true;
    }
    return false;
}

void Compactor::add(int from, Coord from_offset, int to, Coord to_offset, Coord space, int a, int b,
                    const std::string &rule) {
    // Facing edges on one variable keep the offsets that route has checked
    if (from == to) return;
    differences_.push_back(Difference{from, to, space + from_offset - to_offset, a, b, rule});
}

// Space two pieces that don't touch at the route pitch, whatever their nets, in the order they have there.
void Compactor::space_pair(int a, int b) {
    const Piece &pa = pieces_[a], &pb = pieces_[b];
    Coord space = space_between(pa, pb);
    if (space <= 0) return;
    Coord dy = gap_y(pa.rect, pb.rect);
    if (dy >= space) return;
    Coord dx = gap_x(pa.rect, pb.rect);
    if (dx < 0) return;

    // Let a gate sit beside the rest of its own diffusion, and leave a gap of one net that a third piece fills
    Layer la = pa.layer, lb = pb.layer;
    if (la == Layer::Poly && lb == Layer::Activ && gate_of_island(pa, pb, pieces_)) return;
    if (la == Layer::Activ && lb == Layer::Poly && gate_of_island(pb, pa, pieces_)) return;
    Rect gap{std::min(pa.rect.x1, pb.rect.x1), std::max(std::min(pa.rect.y1, pb.rect.y1), std::max(pa.rect.y0, pb.rect.y0)),
             std::max(pa.rect.x0, pb.rect.x0), std::min(std::max(pa.rect.y0, pb.rect.y0), std::min(pa.rect.y1, pb.rect.y1))};
    if (gap.y0 > gap.y1) std::swap(gap.y0, gap.y1);
    if (covered_gap(a, b, gap)) return;
    if (!spaced_.insert({std::min(a, b), std::max(a, b)}).second) return;

    // Corner pairs need only the rest of the space along x, since y does not move
    Coord need = space;
    if (dy > 0)
        need = round_up(static_cast<Coord>(std::ceil(std::sqrt(static_cast<double>(space) * space -
                                                               static_cast<double>(dy) * dy))));
    std::string rule = RuleChecker::name(la) + "/" + RuleChecker::name(lb) + " space " + std::to_string(space) + " nm";
    if (pa.rect.x1 <= pb.rect.x0) add(right_[a].var, right_[a].offset, left_[b].var, left_[b].offset, need, a, b, rule);
    else add(right_[b].var, right_[b].offset, left_[a].var, left_[a].offset, need, b, a, rule);
}

// Keep two pieces of one layer that touch at the route pitch touching, and their merge legal.
void Compactor::keep_touching(int a, int b) {
    const Piece &pa = pieces_[a], &pb = pieces_[b];
    Coord overlap_y = -gap_y(pa.rect, pb.rect);
    bool spans_y = (pa.rect.y0 <= pb.rect.y0 && pa.rect.y1 >= pb.rect.y1) ||
                   (pb.rect.y0 <= pa.rect.y0 && pb.rect.y1 >= pa.rect.y1);
    auto found = width_.find(pa.layer);
    Coord width = found == width_.end() ? 0 : found->second;
    bool loose = spans_y || overlap_y >= width;
    Coord ab = pa.rect.x1 - pb.rect.x0, ba = pb.rect.x1 - pa.rect.x0;
    std::string rule = RuleChecker::name(pa.layer) + " kept touching";
    add(left_[b].var, left_[b].offset, right_[a].var, right_[a].offset, loose ? 0 : std::min(ab, width), b, a, rule);
    add(left_[a].var, left_[a].offset, right_[b].var, right_[b].offset, loose ? 0 : std::min(ba, width), a, b, rule);
    if (loose) return;

    // A corner merge stays legal only while one piece spans the other along x. A short trunk that grows is the
    // one that spans, since it only gets longer.
    for (auto [outer, inner] : {std::pair<int, int>{a, b}, {b, a}}) {
        const Rect &o = pieces_[outer].rect, &i = pieces_[inner].rect;
        bool grows = pieces_[outer].grows, other_grows = pieces_[inner].grows;
        if (other_grows && !grows) continue;
        if (!grows && (o.x0 > i.x0 || o.x1 < i.x1)) continue;
        add(left_[outer].var, left_[outer].offset, left_[inner].var, left_[inner].offset, 0, outer, inner, rule);
        add(right_[inner].var, right_[inner].offset, right_[outer].var, right_[outer].offset, 0, inner, outer, rule);
    }
}

void Compactor::build() {
    // Keep the columns in order
    for (int k = 0; k + 1 < columns_; ++k) differences_.push_back(Difference{k, k + 1, 0, -1, -1, "column order"});

    // Keep the diffusion columns beside a gate line off it
    // A stack node with no contact in either row has no piece of its own, so nothing else holds its column
    // away from the gates, and a diffusion end on it would fall under a gate.
    for (size_t p = 0; p < pieces_.size(); ++p) {
        const Rect &r = pieces_[p].rect;
        int column = left_[p].var;
        if (pieces_[p].layer != Layer::Poly || column != right_[p].var || column >= columns_ || column % 2 == 0 ||
            r.height() <= r.width())
            continue;
        std::string rule = "the gate line of " + owners_[p];
        if (column > 0) differences_.push_back(Difference{column - 1, column, route_x_[column] - r.x0, -1, -1, rule});
        if (column + 1 < columns_)
            differences_.push_back(Difference{column, column + 1, r.x1 - route_x_[column], -1, -1, rule});
    }

    // Keep each short trunk over its column, long enough to reach the least area by itself
    for (int p : growing_) {
        const Rect &r = pieces_[p].rect;
        int column = column_of_[left_[p].var];
        std::string rule = "the ends of " + owners_[p];
        auto least = area_.find(pieces_[p].layer);
        Coord length = r.width();
        if (least != area_.end()) length = std::max(length, round_up(static_cast<Coord>(std::ceil(least->second / r.height()))));
        differences_.push_back(Difference{left_[p].var, column, route_x_[column] - r.x0, p, p, rule});
        differences_.push_back(Difference{column, right_[p].var, r.x1 - route_x_[column], p, p, rule});
        differences_.push_back(Difference{left_[p].var, right_[p].var, length, p, p, "least area of " + owners_[p]});
    }

    // Keep each landing within the window of its column
    for (size_t l = 0; l < landings_.size(); ++l) {
        int var = columns_ + static_cast<int>(l), column = landings_[l].column;
        std::string rule = "the window of the landing on column " + std::to_string(column);
        differences_.push_back(Difference{column, var, -plan_.landing_offset, -1, -1, rule});
        differences_.push_back(Difference{var, column, -plan_.landing_offset, -1, -1, rule});
    }

    // Space or keep touching every pair of pieces near each other
    int count = static_cast<int>(pieces_.size());
    for (int a = 0; a < count; ++a)
        for (int b = a + 1; b < count; ++b) {
            const Piece &pa = pieces_[a], &pb = pieces_[b];
            auto apart = [&](const Edge &u, const Edge &v) { return std::abs(column_of_[u.var] - column_of_[v.var]); };
            int near = std::min({apart(left_[a], left_[b]), apart(right_[a], left_[b]), apart(left_[a], right_[b]),
                                 apart(right_[a], right_[b])});
            bool free_end = pieces_[a].grows || pieces_[b].grows;
            if (near > pair_columns + (free_end ? 1 : 0)) continue;
            Coord dx = gap_x(pa.rect, pb.rect), dy = gap_y(pa.rect, pb.rect);
            bool touching = dx <= 0 && dy <= 0 && !(dx == 0 && dy == 0);
            if (touching && pa.layer == pb.layer && pa.drawn && pb.drawn) keep_touching(a, b);
            else if (!touching) space_pair(a, b);

            // Keep poly of different nets at least a grid step apart, apart from Gat_b, so that a lost Gat_b
            // shows in the kit's DRC rather than as merged gates in LVS
            if (pa.layer == Layer::Poly && pb.layer == Layer::Poly && pa.net != pb.net && !touching && dy < 0 && dx >= 0) {
                if (pa.rect.x1 <= pb.rect.x0)
                    add(right_[a].var, right_[a].offset, left_[b].var, left_[b].offset, grid_, a, b, "poly apart");
                else
                    add(right_[b].var, right_[b].offset, left_[a].var, left_[a].offset, grid_, b, a, "poly apart");
            }
        }
}

std::string Compactor::name(int piece) const {
    const Piece &p = pieces_[piece];
    std::ostringstream text;
    text << RuleChecker::name(p.layer) << " of " << owners_[piece] << " (x " << p.rect.x0 / 1000.0 << " to "
         << p.rect.x1 / 1000.0 << ", y " << p.rect.y0 / 1000.0 << " to " << p.rect.y1 / 1000.0 << " at the route pitch)";
    return text.str();
}

std::string Compactor::describe(const Difference &d) const {
    if (d.a < 0 || d.b < 0) return d.rule;
    return d.rule + " between " + name(d.a) + " and " + name(d.b);
}

// Set every column to its least x, with the landings held where z3's model put them.
Compactor::Solution Compactor::least(const std::vector<Coord> &landing_x) const {
    Solution solution;
    int vars = variables();
    solution.value.assign(vars, 0);
    solution.held.assign(columns_, -1);
    for (size_t l = 0; l < landing_x.size(); ++l) solution.value[columns_ + l] = landing_x[l];

    // Start each column at the least x that the sides allow
    for (size_t p = 0; p < pieces_.size(); ++p) {
        if (!pieces_[p].drawn || landing_var(left_[p].var)) continue;
        Coord bound = plan_.side.at(pieces_[p].layer) - left_[p].offset;
        solution.value[left_[p].var] = std::max(solution.value[left_[p].var], bound);
    }

    // Relax every difference until nothing moves; a feasible system has no cycle that gains
    for (int pass = 0;; ++pass) {
        bool moved = false;
        for (size_t i = 0; i < differences_.size(); ++i) {
            const Difference &d = differences_[i];
            if (landing_var(d.to)) continue;
            Coord wanted = solution.value[d.from] + d.weight;
            if (wanted > solution.value[d.to]) {
                solution.value[d.to] = wanted;
                if (d.to < columns_) solution.held[d.to] = static_cast<int>(i);
                moved = true;
            }
        }
        if (!moved) break;
        if (pass > vars + 1) throw Error("compaction: the least x does not settle, so the differences hold a cycle");
    }

    // Pull each short trunk's left end as far right as its other ends allow, so that it grows no further than needed
    for (int p : growing_) {
        int var = left_[p].var;
        Coord most = std::numeric_limits<Coord>::max();
        for (const Difference &d : differences_)
            if (d.from == var) most = std::min(most, solution.value[d.to] - d.weight);
        solution.value[var] = std::max(solution.value[var], most);
    }

    // Check the differences that bound from above, and find the width
    for (const Difference &d : differences_)
        if (solution.value[d.to] - solution.value[d.from] < d.weight)
            throw Error("compaction: the least x breaks " + describe(d));
    for (size_t p = 0; p < pieces_.size(); ++p) {
        if (!pieces_[p].drawn) continue;
        Coord edge = solution.value[right_[p].var] + right_[p].offset + plan_.side.at(pieces_[p].layer);
        solution.width = std::max(solution.width, edge);
    }
    return solution;
}

std::vector<Piece> Compactor::moved(const Solution &solution) const {
    std::vector<Piece> result = pieces_;
    for (size_t p = 0; p < result.size(); ++p) {
        result[p].rect.x0 = solution.value[left_[p].var] + left_[p].offset;
        result[p].rect.x1 = solution.value[right_[p].var] + right_[p].offset;
    }
    return result;
}

// Add a least length where a merged polygon is under its least area, and a space where two pieces came too
// close; true when something was added.
bool Compactor::repair(const Solution &solution, std::vector<std::string> &left_over) {
    std::vector<Piece> now = moved(solution);
    bool added = false;
    left_over.clear();

    // Space pieces that the first rounds left apart and that came too close
    int count = static_cast<int>(now.size());
    std::vector<int> order(count);
    std::iota(order.begin(), order.end(), 0);
    std::sort(order.begin(), order.end(), [&](int a, int b) { return now[a].rect.x0 < now[b].rect.x0; });
    Coord reach = std::max({activ_space_, poly_space_, metal1_wide_space_, via1_space_, metal2_space_});
    size_t before = differences_.size();
    for (int i = 0; i < count; ++i)
        for (int j = i + 1; j < count && now[order[j]].rect.x0 < now[order[i]].rect.x1 + reach; ++j) {
            int a = order[i], b = order[j];
            if (spaced_.count({std::min(a, b), std::max(a, b)})) continue;
            Coord dx = gap_x(pieces_[a].rect, pieces_[b].rect), dy = gap_y(pieces_[a].rect, pieces_[b].rect);
            if (dx <= 0 && dy <= 0) continue;
            Coord space = space_between(now[a], now[b]);
            Coord ndx = gap_x(now[a].rect, now[b].rect), ndy = gap_y(now[a].rect, now[b].rect);
            double distance = std::hypot(static_cast<double>(std::max<Coord>(ndx, 0)), static_cast<double>(std::max<Coord>(ndy, 0)));
            if (space > 0 && (distance < static_cast<double>(space) || (ndx < 0 && ndy < 0))) {
                size_t had = differences_.size();
                space_pair(a, b);
                if (differences_.size() > had)
                    left_over.push_back(name(a) + " and " + name(b) + " came closer than " + std::to_string(space) + " nm");
            }
        }
    added = differences_.size() > before;

    // Join touching pieces of one layer into merged polygons
    for (auto [layer, least_area] : area_) {
        std::vector<int> parent(count);
        std::iota(parent.begin(), parent.end(), 0);
        std::function<int(int)> find = [&](int i) { return parent[i] == i ? i : parent[i] = find(parent[i]); };
        std::vector<int> members;
        for (int p = 0; p < count; ++p)
            if (now[p].layer == layer && now[p].drawn) members.push_back(p);
        for (size_t i = 0; i < members.size(); ++i)
            for (size_t j = i + 1; j < members.size(); ++j) {
                Coord dx = gap_x(now[members[i]].rect, now[members[j]].rect);
                Coord dy = gap_y(now[members[i]].rect, now[members[j]].rect);
                if (dx <= 0 && dy <= 0 && !(dx == 0 && dy == 0)) parent[find(members[i])] = find(members[j]);
            }
        std::map<int, std::vector<int>> polygons;
        for (int p : members) polygons[find(p)].push_back(p);
        for (auto &[root, polygon] : polygons) {
            // Polygons on a rail take the rail's area, which stretches with the cell
            bool on_rail = false;
            for (int p : polygon)
                if (layer == Layer::Metal1 && (now[p].rect.y0 <= kit_.vss_rail.y1 || now[p].rect.y1 >= kit_.vdd_rail.y0))
                    on_rail = true;
            std::vector<Rect> rects;
            for (int p : polygon) rects.push_back(now[p].rect);
            double area = union_area(rects);
            if (on_rail || area >= least_area) continue;

            // Lengthen a short trunk of the polygon, else its tallest piece that stretches between two columns
            int best = -1;
            for (int p : polygon)
                if (pieces_[p].grows && (best < 0 || now[p].rect.height() > now[best].rect.height())) best = p;
            for (int p : polygon)
                if (best < 0 && left_[p].var != right_[p].var && !landing_var(left_[p].var) && !landing_var(right_[p].var) &&
                    (best < 0 || now[p].rect.height() > now[best].rect.height()))
                    best = p;
            if (best < 0) {
                left_over.push_back(RuleChecker::name(layer) + " of " + owners_[polygon.front()] + " has " +
                                    std::to_string(area / 1e6) + " um2, and no piece of it stretches between two columns");
                continue;
            }
            // Growth over another piece of the polygon adds no area, so a later round may lengthen it again
            Coord missing = round_up(static_cast<Coord>(std::ceil((least_area - area) / now[best].rect.height())));
            Coord length = now[best].rect.width() + missing;
            left_over.push_back(RuleChecker::name(layer) + " of " + owners_[polygon.front()] + " has " +
                                std::to_string(area / 1e6) + " um2, under its least area");
            differences_.push_back(Difference{left_[best].var, right_[best].var, length + left_[best].offset - right_[best].offset,
                                              best, best, "least area of " + RuleChecker::name(layer)});
            added = true;
        }
    }
    return added;
}

Compaction Compactor::run() {
    build();
    Compaction result;
    Coord route_width = route_x_.back() + route_x_.front();
    result.route_sites = static_cast<int>((route_width + plan_.site - 1) / plan_.site);
    std::cout << "compact: " << columns_ << " columns, " << landings_.size() << " landings, " << pieces_.size()
              << " pieces, " << differences_.size() << " differences, " << result.route_sites
              << " sites at the route pitch\n";

    Solution best;
    for (int round = 0; round < most_rounds; ++round) {
        result.rounds = round + 1;

        // Give z3 each difference over integer columns on the grid and landings on the Metal2 grid
        z3::context c;
        z3::solver solver = make_solver(c, options_.compact_rlimit, options_.seed, options_.relevancy);
        std::vector<z3::expr> value;
        for (int k = 0; k < columns_; ++k)
            value.push_back(c.int_const(("x" + std::to_string(k)).c_str()) * static_cast<int>(grid_));
        for (size_t l = 0; l < landings_.size(); ++l)
            value.push_back(c.int_const(("landing" + std::to_string(l)).c_str()) * static_cast<int>(plan_.access_pitch));
        for (int v = columns_ + static_cast<int>(landings_.size()); v < variables(); ++v)
            value.push_back(c.int_const(("end" + std::to_string(v)).c_str()) * static_cast<int>(grid_));
        for (const Difference &d : differences_) solver.add(value[d.to] - value[d.from] >= c.int_val(d.weight));
        z3::expr sites = c.int_const("sites");
        for (size_t p = 0; p < pieces_.size(); ++p) {
            if (!pieces_[p].drawn) continue;
            Coord side = plan_.side.at(pieces_[p].layer);
            solver.add(value[left_[p].var] >= c.int_val(side - left_[p].offset));
            solver.add(value[right_[p].var] + c.int_val(right_[p].offset + side) <= sites * static_cast<int>(plan_.site));
        }

        // Come down from the route pitch's width; each model's least x gives a width that holds, so the next
        // question asks one site less than that
        auto ask = [&](int width) {
            solver.push();
            solver.add(sites <= width);
            bool sat = decide(solver, "compact in " + std::to_string(width) + " sites", log_);
            std::unique_ptr<z3::model> model;
            if (sat) model = std::make_unique<z3::model>(solver.get_model());
            solver.pop();
            return model;
        };
        std::unique_ptr<z3::model> model = ask(result.route_sites);
        if (!model) {
            // Name the pieces whose differences can't hold together, which is a fault of the program
            z3::expr_vector tracks(c);
            z3::solver named = make_solver(c, options_.compact_rlimit, options_.seed, options_.relevancy);
            for (size_t i = 0; i < differences_.size(); ++i) {
                z3::expr track = c.bool_const(("difference" + std::to_string(i)).c_str());
                tracks.push_back(track);
                const Difference &d = differences_[i];
                named.add(z3::implies(track, value[d.to] - value[d.from] >= c.int_val(d.weight)));
            }
            for (size_t p = 0; p < pieces_.size(); ++p) {
                if (!pieces_[p].drawn) continue;
                Coord side = plan_.side.at(pieces_[p].layer);
                named.add(value[left_[p].var] >= c.int_val(side - left_[p].offset));
                named.add(value[right_[p].var] + c.int_val(right_[p].offset + side) <=
                          c.int_val(static_cast<int>(result.route_sites * plan_.site)));
            }
            std::string text;
            if (!solver_decide(named, tracks, "compact in " + std::to_string(result.route_sites) + " sites, each difference named", log_)) {
                z3::expr_vector core = named.unsat_core();
                for (unsigned k = 0; k < core.size() && k < 4; ++k) {
                    std::string label = core[k].to_string();
                    text += "\n  " + describe(differences_[std::stoul(label.substr(10))]);
                }
            }
            throw Error("compaction is unsat at the route pitch's width of " + std::to_string(result.route_sites) +
                        " sites, which is a fault of the program:" + text);
        }
        int proved = result.route_sites;
        while (model) {
            std::vector<Coord> landing_x;
            for (size_t l = 0; l < landings_.size(); ++l)
                landing_x.push_back(model->eval(value[columns_ + l], true).get_numeral_int64());
            best = least(landing_x);
            proved = static_cast<int>((best.width + plan_.site - 1) / plan_.site);
            model = proved > 1 ? ask(proved - 1) : nullptr;
        }
        result.sites = proved;
        std::cout << "compact: round " << round + 1 << " proves " << proved << " sites\n";
        if (!repair(best, result.left_over)) break;
        if (round + 1 == most_rounds) break;
        std::cout << "compact: round " << round + 1 << " left pieces under their least area or too close; "
                  << differences_.size() << " differences now\n";
    }

    // Report the result at the least x of the proved width
    result.width = result.sites * plan_.site;
    result.x.assign(best.value.begin(), best.value.begin() + columns_);
    for (size_t l = 0; l < landings_.size(); ++l) result.landing[landings_[l].net] = best.value[columns_ + l];
    result.pieces = moved(best);
    for (int k = 1; k < columns_; ++k) {
        Coord gap = result.x[k] - result.x[k - 1];
        if (gap <= plan_.contacted_half) continue;
        int held = best.held[k];
        WideGap wide{k, gap, held < 0 ? "a side of the cell" : describe(differences_[held]), -1, -1, {}};
        if (held >= 0) {
            wide.a = differences_[held].a;
            wide.b = differences_[held].b;
        }
        result.wide_gaps.push_back(wide);
    }
    std::cout << "compact: " << result.sites << " sites (" << result.width / 1000.0 << " um), "
              << result.wide_gaps.size() << " gaps wider than " << plan_.contacted_half / 1000.0 << " um\n";
    return result;
}

}  // namespace

Compaction compact(const std::vector<Coord> &route_x, const std::vector<Piece> &pieces,
                   const std::vector<std::string> &owners, const std::vector<LandingSpot> &landings,
                   const RowPlan &plan, const Kit &kit, const Options &options, SolverLog &log) {
    if (route_x.empty()) throw Error("compaction: no columns");
    if (owners.size() != pieces.size()) throw Error("compaction: every piece needs an owner");
    Compactor compactor(route_x, pieces, owners, landings, plan, kit, options, log);
    return compactor.run();
}

void compact_layout(LayoutResult &layout, const std::vector<Finger> &fingers, const Schematic &cell,
                    const RowPlan &plan, const RowTemplate &row, const Kit &kit, const Options &options, SolverLog &log) {
    // Gather every shape that moves, with what it belongs to
    const Nets &nets = layout.fixed.nets;
    auto net_name = [&](int net) {
        return net >= 0 && net < static_cast<int>(nets.names.size()) ? nets.names[net] : std::string("diffusion");
    };
    std::vector<Piece> pieces;
    std::vector<std::string> owners;
    for (const Piece &p : layout.fixed.pieces) {
        if (p.stretches) continue;
        pieces.push_back(p);
        owners.push_back("the fixed shapes of " + net_name(p.net));
    }
    std::vector<LandingSpot> landings;
    std::vector<int> element_of(pieces.size(), -1);
    for (size_t i = 0; i < layout.routing.chosen.size(); ++i) {
        const Element &e = layout.routing.chosen[i];
        for (const Piece &p : e.pieces) {
            element_of.push_back(i < layout.routing.chosen_index.size() ? layout.routing.chosen_index[i] : -1);
            pieces.push_back(p);
            owners.push_back(e.text.empty() ? net_name(e.net) : net_name(e.net) + " " + e.text);
        }
        if (e.kind == Element::Landing) landings.push_back(LandingSpot{e.net, e.column});
    }

    // Compact, then put the moved shapes back where they came from
    layout.compaction = compact(layout.placement.x, pieces, owners, landings, plan, kit, options, log);
    Compaction &done = layout.compaction;

    // Name the route elements that hold each wide gap
    for (WideGap &gap : done.wide_gaps)
        for (int piece : {gap.a, gap.b})
            if (piece >= 0 && element_of[piece] >= 0 &&
                std::find(gap.elements.begin(), gap.elements.end(), element_of[piece]) == gap.elements.end())
                gap.elements.push_back(element_of[piece]);
    size_t next = 0;
    std::vector<Piece> fixed_pieces;
    for (const Piece &p : layout.fixed.pieces)
        if (!p.stretches) fixed_pieces.push_back(done.pieces[next++]);
    for (Element &e : layout.routing.chosen)
        for (Piece &p : e.pieces) p = done.pieces[next++];
    layout.placement.x = done.x;
    layout.placement.width = done.width;
    layout.placement.sites = done.sites;

    // Draw the rails and taps again at the new width
    Fixed again = fixed_shapes(fingers, layout.placement, cell, plan, row, kit);
    for (const Piece &p : again.pieces)
        if (p.stretches) fixed_pieces.push_back(p);
    layout.fixed.pieces = fixed_pieces;
}

void compact_rounds(LayoutResult &layout, const std::vector<Finger> &fingers, const Schematic &cell,
                    const RowPlan &plan, const RowTemplate &row, const Kit &kit, const Options &options, SolverLog &log) {
    LayoutResult routed = layout;
    compact_layout(layout, fingers, cell, plan, row, kit, options, log);

    // Route and compact again a fixed number of times, each without the elements that held a wide gap
    std::vector<std::vector<int>> forbidden;
    LayoutResult last = layout;
    for (int round = 0; round < options.tighten_steps; ++round) {
        size_t before = forbidden.size();
        for (const WideGap &gap : last.compaction.wide_gaps)
            for (int element : gap.elements)
                if (std::find(forbidden.begin(), forbidden.end(), std::vector<int>{element}) == forbidden.end())
                    forbidden.push_back({element});
        if (forbidden.size() == before) break;
        last = routed;
        std::cout << "route: " << cell.name << " again without " << forbidden.size()
                  << " elements that held wide gaps\n";
        if (!route(last.fixed, last.placement, cell, plan, kit, options, log, last.routing, forbidden)) break;
        compact_layout(last, fingers, cell, plan, row, kit, options, log);
        bool cleaner = last.compaction.left_over.empty() && !layout.compaction.left_over.empty();
        bool as_clean = last.compaction.left_over.empty() == layout.compaction.left_over.empty();
        if (cleaner || (as_clean && last.compaction.sites < layout.compaction.sites)) layout = last;
    }
    std::cout << "compact: " << cell.name << " kept at " << layout.compaction.sites << " sites\n";
}

}  // namespace dalyx
