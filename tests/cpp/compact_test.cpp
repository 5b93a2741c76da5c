// dalyx compaction tests

#include "cases.hpp"
#include "io.hpp"
#include "layout.hpp"
#include "rules.hpp"

#include <gtest/gtest.h>

#include <cstdlib>

using namespace dalyx;
using namespace dalyx::test;

namespace {

// The kit and a row plan that needs no row template: only the rules, sides and pitches are used here.
struct Bench {
    Kit kit;
    RowPlan plan;
    Options options;
    SolverLog log;
};

Bench prepare_bench() {
    if (std::getenv("PDK_ROOT") == nullptr) throw Error("PDK_ROOT is not set; the compaction tests need the installed kit");
    Bench s;
    s.kit = read_kit("ihp-sg13g2", find_kit("ihp-sg13g2"));
    s.plan = plan_row(s.kit, read_row_template(case_path("row_template.json")));
    s.options = read_options(case_path("layout_options.toml"));
    return s;
}

// Columns at the route pitch of 1.44 um from x = 1.44 um.
std::vector<Coord> route_columns(int count) {
    std::vector<Coord> x;
    for (int k = 0; k < count; ++k) x.push_back(1440 * (k + 1));
    return x;
}

Piece metal1(Coord x0, Coord y0, Coord x1, Coord y1, int net) {
    return Piece{Layer::Metal1, Rect{x0, y0, x1, y1}, net};
}

Compaction run(Bench &s, const std::vector<Coord> &x, const std::vector<Piece> &pieces,
               const std::vector<LandingSpot> &landings = {}) {
    std::vector<std::string> owners;
    for (size_t i = 0; i < pieces.size(); ++i) owners.push_back("piece " + std::to_string(i));
    return compact(x, pieces, owners, landings, s.plan, s.kit, s.options, s.log);
}

}  // namespace

TEST(Compact, DifferentNetsKeepExactlyTheirSpace) {
    Bench s = prepare_bench();
    Coord space = s.kit.rule_nm("M1_b");
    std::vector<Coord> x = route_columns(2);
    Piece left = metal1(x[0] - 80, 1000, x[0] + 80, 1160, 0), right = metal1(x[1] - 80, 1050, x[1] + 80, 1210, 1);
    RuleChecker checker(s.kit);
    for (bool swapped : {false, true}) {
        say(std::string("two Metal1 pieces of different nets whose y ranges overlap come to exactly M1_b = 0.18 um, ") +
            (swapped ? "listed right piece first" : "listed left piece first"));
        std::vector<Piece> pieces = swapped ? std::vector<Piece>{right, left} : std::vector<Piece>{left, right};
        Compaction done = run(s, x, pieces);
        const Piece &a = done.pieces[swapped ? 1 : 0], &b = done.pieces[swapped ? 0 : 1];
        EXPECT_EQ(b.rect.x0 - a.rect.x1, space);
        EXPECT_FALSE(checker.pair(a, b)) << "the compacted pair breaks a rule";

        say("the same pair moved 5 nm closer in the test is refused by the rule checker");
        Piece closer = b;
        closer.rect.x0 -= 5;
        closer.rect.x1 -= 5;
        auto finding = swapped ? checker.pair(closer, a) : checker.pair(a, closer);
        ASSERT_TRUE(finding.has_value());
        EXPECT_EQ(finding->rule, "M1.b");
    }
}

TEST(Compact, PiecesClearInYMayOverlapInX) {
    say("two Metal1 pieces of different nets 0.18 um apart in y may overlap in x");
    Bench s = prepare_bench();
    std::vector<Coord> x = route_columns(2);
    Compaction done = run(s, x, {metal1(x[0] - 80, 1000, x[0] + 80, 1160, 0), metal1(x[1] - 80, 1340, x[1] + 80, 1500, 1)});
    EXPECT_LT(gap_x(done.pieces[0].rect, done.pieces[1].rect), 0) << "the pieces do not overlap in x";
    EXPECT_EQ(done.sites, 1);
}

TEST(Compact, TouchingPiecesReachTheLeastArea) {
    say("a trunk between two columns and a Via1 pad on its right end touch at the route pitch; with nothing between "
        "the columns the first round brings them under M1_d, and a later round lengthens the trunk");
    Bench s = prepare_bench();
    std::vector<Coord> x = route_columns(2);
    Piece trunk = metal1(x[0] - 80, 1570, x[1] + 80, 1730, 3);
    Piece pad = metal1(x[1] - 105, 1505, x[1] + 105, 1795, 3);
    Compaction done = run(s, x, {trunk, pad});
    const Rect &t = done.pieces[0].rect, &p = done.pieces[1].rect;
    EXPECT_LE(gap_x(t, p), 0) << "the trunk and its pad came apart";
    double area = union_area({t, p});
    std::cout << "merged area " << area / 1e6 << " um2 after " << done.rounds << " rounds" << std::endl;
    EXPECT_GE(area, s.kit.rule("M1_d") * 1e6);
    EXPECT_GT(done.rounds, 1);
    EXPECT_TRUE(done.left_over.empty());
}

TEST(Compact, CoveredEdgeIsNotSpaced) {
    say("a strip and a pad of one net are joined by a bar of the pad's height, which covers the whole gap between "
        "them: the gap is not spaced to M1_b, and the bar still covers it");
    Bench s = prepare_bench();
    std::vector<Coord> x = route_columns(3);
    Piece left = metal1(x[0] - 80, 600, x[0] + 80, 1400, 2), right = metal1(x[2] - 145, 900, x[2] + 145, 1060, 2);
    Piece bar = metal1(x[0] - 80, 900, x[2] + 80, 1060, 2);
    Compaction done = run(s, x, {left, right, bar});
    const Rect &a = done.pieces[0].rect, &b = done.pieces[1].rect, &c = done.pieces[2].rect;
    std::cout << "strip and pad " << b.x0 - a.x1 << " nm apart" << std::endl;
    EXPECT_LT(b.x0 - a.x1, s.kit.rule_nm("M1_b"));
    EXPECT_LE(c.x0, a.x1);
    EXPECT_GE(c.x1, b.x0);
    RuleChecker checker(s.kit);
    for (const std::string &finding : checker.check(done.pieces)) ADD_FAILURE() << finding;
}

TEST(Compact, LandingLeavesItsColumnForTheGrid) {
    say("a landing on a column whose least x is off the 0.48 um grid moves off its column, within 0.105 um, onto the "
        "grid");
    Bench s = prepare_bench();
    std::vector<Coord> x = route_columns(1);
    int pin = 4;
    Piece bar = metal1(x[0] - 80, 1500, x[0] + 80, 1785, pin);
    std::vector<Piece> pieces{bar};
    Piece pad = metal1(x[0] - 145, 1575, x[0] + 145, 1785, pin), via{Layer::Via1, Rect{x[0] - 95, 1585, x[0] + 95, 1775}, pin, false},
          piece{Layer::Metal2, Rect{x[0] - 100, 1320, x[0] + 100, 2040}, pin, false};
    for (Piece p : {pad, via, piece}) {
        p.landing = pin;
        pieces.push_back(p);
    }
    Compaction done = run(s, x, pieces, {LandingSpot{pin, 0}});
    Coord landing = done.landing.at(pin);
    std::cout << "column at " << done.x[0] << ", landing at " << landing << std::endl;
    EXPECT_EQ(landing % s.kit.metal2_pitch, 0);
    EXPECT_NE(done.x[0] % s.kit.metal2_pitch, 0) << "the column's least x is on the grid, so the case shows nothing";
    EXPECT_LE(std::abs(landing - done.x[0]), s.plan.landing_offset);
    Rect moved_via = done.pieces[2].rect;
    EXPECT_EQ((moved_via.x0 + moved_via.x1) / 2, landing);
}

TEST(Compact, LeastXDoesNotDependOnTheModel) {
    say("the same pieces compacted with seeds 1 and 7 give the same x, since every column is set to its least");
    Bench s = prepare_bench();
    std::vector<Coord> x = route_columns(4);
    std::vector<Piece> pieces;
    std::vector<LandingSpot> landings;
    for (int k = 0; k < 4; ++k) {
        int pin = 10 + k;
        Coord y = k % 2 ? 1650 : 970;
        pieces.push_back(metal1(x[k] - 80, y - 80, x[k] + 80, y + 230, pin));
        Piece pad = metal1(x[k] - 145, y + 45, x[k] + 145, y + 255, pin);
        pad.landing = pin;
        Piece via{Layer::Via1, Rect{x[k] - 95, y + 55, x[k] + 95, y + 245}, pin, false};
        via.landing = pin;
        pieces.push_back(pad);
        pieces.push_back(via);
        landings.push_back(LandingSpot{pin, k});
    }
    Compaction first = run(s, x, pieces, landings);
    s.options.seed = 7;
    Compaction second = run(s, x, pieces, landings);
    EXPECT_EQ(first.x, second.x);
    EXPECT_EQ(first.sites, second.sites);
}

TEST(Compact, StackNodeStaysBetweenItsGates) {
    say("a stack node with no contact in either row keeps its column clear of both gates");
    Bench s = prepare_bench();
    std::vector<Coord> x = route_columns(5);
    std::vector<Piece> pieces;

    // Draw two stacked fingers on one island, joined at column 2, and their gate lines on columns 1 and 3
    int island = 1000;
    pieces.push_back(Piece{Layer::Activ, Rect{x[0] - 150, 480, x[2], 900}, island});
    pieces.push_back(Piece{Layer::Activ, Rect{x[2], 480, x[4] + 150, 900}, island});
    pieces.push_back(Piece{Layer::Poly, Rect{x[1] - 65, 300, x[1] + 65, 1080}, 21});
    pieces.push_back(Piece{Layer::Poly, Rect{x[3] - 65, 300, x[3] + 65, 1080}, 22});
    Compaction result = run(s, x, pieces);

    say("column 2 lies at least half a gate length from the gates on columns 1 and 3");
    std::cout << "x: " << result.x[1] << " " << result.x[2] << " " << result.x[3] << "\n";
    EXPECT_GE(result.x[2] - result.x[1], 65);
    EXPECT_GE(result.x[3] - result.x[2], 65);
}
