// dalyx rule checker tests

#include "cases.hpp"
#include "io.hpp"
#include "rules.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <optional>
#include <string>
#include <vector>

using namespace dalyx;
using namespace dalyx::test;

namespace {

// Read the kit once for the whole suite.
const Kit &kit() {
    static const Kit read = read_kit("ihp-sg13g2", find_kit("ihp-sg13g2"));
    return read;
}

Piece metal1(Rect rect, int net) { return Piece{Layer::Metal1, rect, net, true}; }
Piece metal2(Rect rect, int net) { return Piece{Layer::Metal2, rect, net, true}; }
Piece via1(Rect rect, int net) { return Piece{Layer::Via1, rect, net, true}; }
Piece poly(Rect rect, int net) { return Piece{Layer::Poly, rect, net, true}; }
Piece activ(Rect rect, int net) { return Piece{Layer::Activ, rect, net, true}; }

// Rule of a pair, checked both ways round; empty when the pair passes.
std::string pair_rule(const RuleChecker &checker, const Piece &a, const Piece &b, bool *same_net = nullptr) {
    std::optional<Finding> forward = checker.pair(a, b);
    std::optional<Finding> backward = checker.pair(b, a);
    EXPECT_EQ(forward.has_value(), backward.has_value()) << "pair(a, b) and pair(b, a) disagree";
    if (forward && backward) {
        EXPECT_EQ(forward->rule, backward->rule) << "pair(a, b) and pair(b, a) name different rules";
        EXPECT_TRUE(forward->gap == backward->gap) << "pair(a, b) and pair(b, a) give different gaps";
        EXPECT_EQ(forward->same_net, backward->same_net) << "pair(a, b) and pair(b, a) disagree on the net";
    }
    if (same_net != nullptr) *same_net = forward && forward->same_net;
    return forward ? forward->rule : "";
}

int count_starting(const std::vector<std::string> &found, const std::string &rule) {
    return static_cast<int>(std::count_if(found.begin(), found.end(), [&](const std::string &text) {
        return text.rfind(rule + ":", 0) == 0;
    }));
}

std::string joined(const std::vector<std::string> &found) {
    std::string text;
    for (const std::string &line : found) text += "\n  " + line;
    return text.empty() ? " (none)" : text;
}

std::vector<Piece> reversed(std::vector<Piece> pieces) {
    std::reverse(pieces.begin(), pieces.end());
    return pieces;
}

}  // namespace

TEST(Rules, Metal1SpacingSideBySide) {
    RuleChecker checker(kit());
    Coord width = kit().rule_nm("M1_a"), space = kit().rule_nm("M1_b"), grid = kit().rule_nm("grid");
    Piece left = metal1({0, 0, width, 1000}, 1);

    say("Metal1 of two nets exactly M1_b apart passes");
    Piece right = metal1({width + space, 0, 2 * width + space, 1000}, 2);
    EXPECT_EQ(pair_rule(checker, left, right), "");

    say("Metal1 of two nets one grid step closer than M1_b fails M1.b");
    right = metal1({width + space - grid, 0, 2 * width + space - grid, 1000}, 2);
    EXPECT_EQ(pair_rule(checker, left, right), "M1.b");
}

TEST(Rules, Metal1SpacingCornerToCorner) {
    RuleChecker checker(kit());
    Coord width = kit().rule_nm("M1_a"), space = kit().rule_nm("M1_b"), grid = kit().rule_nm("grid");
    Piece lower = metal1({0, 0, width, width}, 1);

    // Offsets of three and four fifths of a distance put the corners exactly that far apart.
    ASSERT_EQ(space % 5, 0) << "M1_b is no multiple of 5 nm";
    ASSERT_EQ(grid % 5, 0) << "the grid is no multiple of 5 nm";
    auto corner_at = [&](Coord distance) {
        Coord dx = distance / 5 * 3, dy = distance / 5 * 4;
        return metal1({width + dx, width + dy, 2 * width + dx, 2 * width + dy}, 2);
    };

    say("Metal1 corners exactly M1_b apart passes, though both axis gaps are under M1_b");
    EXPECT_EQ(pair_rule(checker, lower, corner_at(space)), "");

    say("Metal1 corners one grid step closer than M1_b fails M1.b");
    EXPECT_EQ(pair_rule(checker, lower, corner_at(space - grid)), "M1.b");

    say("Metal1 corners with both axis gaps one grid step under M1_b pass on the euclidean distance");
    Coord gap = space - grid;
    Piece diagonal = metal1({width + gap, width + gap, 2 * width + gap, 2 * width + gap}, 2);
    EXPECT_EQ(pair_rule(checker, lower, diagonal), "");
}

TEST(Rules, Metal1NotchOfOneNet) {
    RuleChecker checker(kit());
    Coord width = kit().rule_nm("M1_a"), space = kit().rule_nm("M1_b"), grid = kit().rule_nm("grid");
    Piece left = metal1({0, 0, width, 1000}, 1);

    say("Metal1 of one net closer than M1_b and apart is a notch: M1.b of the same net");
    Piece right = metal1({width + space - grid, 0, 2 * width + space - grid, 1000}, 1);
    bool same_net = false;
    EXPECT_EQ(pair_rule(checker, left, right, &same_net), "M1.b");
    EXPECT_TRUE(same_net);

    say("the same two Metal1 shapes overlapping merge and pass");
    right = metal1({width / 2, 0, width / 2 + width, 1000}, 1);
    EXPECT_EQ(pair_rule(checker, left, right), "");
}

TEST(Rules, Via1Enclosure) {
    RuleChecker checker(kit());
    Coord size = kit().rule_nm("V1_a"), grid = kit().rule_nm("grid");
    Coord m1_side = kit().rule_nm("V1_c"), end = kit().rule_nm("V1_c1"), m2_side = kit().rule_nm("Mn_c");
    Piece via = via1({0, 0, size, size}, 1);
    Piece upper = metal2({-end, -m2_side, size + end, size + m2_side}, 1);

    say("Via1 with Metal1 V1_c on the sides and V1_c1 on the ends, Metal2 Mn_c and V1_c1, passes");
    Piece lower = metal1({-m1_side, -end, size + m1_side, size + end}, 1);
    std::vector<Piece> pieces{via, lower, upper};
    std::vector<std::string> found = checker.enclosures(pieces);
    EXPECT_TRUE(found.empty()) << joined(found);
    found = checker.enclosures(reversed(pieces));
    EXPECT_TRUE(found.empty()) << "in reverse order:" << joined(found);

    say("Via1 with the Metal1 end cap one grid step short fails V1.c1");
    lower = metal1({-m1_side, -end + grid, size + m1_side, size + end}, 1);
    pieces = {via, lower, upper};
    for (const std::vector<Piece> &order : {pieces, reversed(pieces)}) {
        found = checker.enclosures(order);
        EXPECT_EQ(count_starting(found, "V1.c1"), 1) << joined(found);
        EXPECT_EQ(count_starting(found, "M2.c1"), 0) << joined(found);
        EXPECT_EQ(found.size(), 1u) << joined(found);
    }
}

TEST(Rules, Metal1LeastArea) {
    RuleChecker checker(kit());
    Coord width = kit().rule_nm("M1_a"), grid = kit().rule_nm("grid");
    double least = kit().rule("M1_d") * 1e6;

    // Take the longest pad on the grid that stays under the least area.
    Coord short_length = static_cast<Coord>(std::ceil(least / static_cast<double>(width * grid)) - 1) * grid;
    Coord long_length = short_length + grid;
    ASSERT_LT(static_cast<double>(width * short_length), least);
    ASSERT_GE(static_cast<double>(width * long_length), least);

    say("Metal1 pad just under M1_d fails M1.d");
    std::vector<std::string> found = checker.areas({metal1({0, 0, width, short_length}, 1)});
    EXPECT_EQ(count_starting(found, "M1.d"), 1) << joined(found);
    EXPECT_EQ(found.size(), 1u) << joined(found);

    say("Metal1 pad just over M1_d passes");
    found = checker.areas({metal1({0, 0, width, long_length}, 1)});
    EXPECT_TRUE(found.empty()) << joined(found);

    say("two touching Metal1 pieces that together pass M1_d pass in either order");
    Coord cut = long_length / 2 / grid * grid;
    std::vector<Piece> halves{metal1({0, 0, width, cut}, 1), metal1({0, cut, width, long_length}, 1)};
    found = checker.areas(halves);
    EXPECT_TRUE(found.empty()) << joined(found);
    found = checker.areas(reversed(halves));
    EXPECT_TRUE(found.empty()) << "in reverse order:" << joined(found);

    say("one of the halves alone fails M1.d");
    found = checker.areas({halves.front()});
    EXPECT_EQ(count_starting(found, "M1.d"), 1) << joined(found);

    say("two overlapping Metal1 pieces count their overlap once");
    std::vector<Piece> overlapping{metal1({0, 0, width, cut + grid}, 1),
                                   metal1({0, cut - grid, width, short_length}, 1)};
    found = checker.areas(overlapping);
    EXPECT_EQ(count_starting(found, "M1.d"), 1) << joined(found);
}

TEST(Rules, PolySpacing) {
    RuleChecker checker(kit());
    Coord width = kit().rule_nm("Gat_a"), space = kit().rule_nm("Gat_b"), grid = kit().rule_nm("grid");
    Piece left = poly({0, 0, width, 1000}, 1);

    say("GatPoly of two nets Gat_b apart passes");
    EXPECT_EQ(pair_rule(checker, left, poly({width + space, 0, 2 * width + space, 1000}, 2)), "");

    say("GatPoly of two nets one grid step closer fails Gat.b");
    Coord near = width + space - grid;
    EXPECT_EQ(pair_rule(checker, left, poly({near, 0, near + width, 1000}, 2)), "Gat.b");

    say("GatPoly touching another net's GatPoly fails Gat.b");
    EXPECT_EQ(pair_rule(checker, left, poly({width, 0, 2 * width, 1000}, 2)), "Gat.b");
}

TEST(Rules, PolyToActiv) {
    RuleChecker checker(kit());
    Coord width = kit().rule_nm("Gat_a"), space = kit().rule_nm("Gat_d"), grid = kit().rule_nm("grid");
    Coord cap = kit().rule_nm("Gat_c");
    Piece diffusion = activ({0, 0, 1000, 500}, 1);

    say("GatPoly Gat_d beside Activ passes");
    Coord x = 1000 + space;
    EXPECT_EQ(pair_rule(checker, diffusion, poly({x, -cap, x + width, 500 + cap}, 2)), "");

    say("GatPoly one grid step closer to Activ fails Gat.d");
    x -= grid;
    EXPECT_EQ(pair_rule(checker, diffusion, poly({x, -cap, x + width, 500 + cap}, 2)), "Gat.d");

    say("a gate crossing its Activ past both edges passes");
    EXPECT_EQ(pair_rule(checker, diffusion, poly({400, -cap, 400 + width, 500 + cap}, 2)), "");

    say("a gate ending inside its Activ fails Gat.d");
    EXPECT_EQ(pair_rule(checker, diffusion, poly({400, -cap, 400 + width, 250}, 2)), "Gat.d");
}

TEST(Rules, WiderDiffusionBesideANarrowGate) {
    say("a 0.30 um finger's gate and the 0.42 um diffusion of the next finger on one island: the step of the wider "
        "diffusion 0.04 um from the gate fails Gat.d, as the kit's deck found in dalyx_detff_1, and 0.07 um passes");
    RuleChecker checker(kit());
    Coord width = kit().rule_nm("Gat_a"), cap = kit().rule_nm("Gat_c"), space = kit().rule_nm("Gat_d");
    Piece narrow = activ({5520, 480, 6330, 780}, 9);
    Piece gate = poly({5860, 480 - cap, 5860 + width, 780 + cap}, 2);
    for (Coord gap : {Coord{40}, space}) {
        Piece wide = activ({5860 + width + gap, 480, 6870, 900}, 9);
        std::vector<std::string> found = checker.check({narrow, gate, wide});
        std::cout << "gap " << gap << " nm:" << joined(found) << std::endl;
        EXPECT_EQ(count_starting(found, "Gat.d"), gap < space ? 1 : 0) << joined(found);
    }

    say("diffusion of the island within the band that the gate crosses stays exempt");
    Piece level = activ({5860 + width + 40, 480, 6870, 780}, 9);
    EXPECT_EQ(count_starting(checker.check({narrow, gate, level}), "Gat.d"), 0);
}

TEST(Rules, Metal1WideSpacing) {
    RuleChecker checker(kit());
    Coord width = kit().rule_nm("M1_a"), space = kit().rule_nm("M1_b"), grid = kit().rule_nm("grid");
    Coord wide_space = kit().rule_nm("M1_e"), wide_width = kit().rule_nm("M1_e_w");
    Coord run = kit().rule_nm("M1_e_cr");
    Coord wide = wide_width + grid;
    Piece broad = metal1({0, 0, wide, 2 * run}, 1);
    auto line = [&](Coord gap, Coord length) { return metal1({wide + gap, 0, wide + gap + width, length}, 2); };

    say("Metal1 line M1_b beside a wide line over a run longer than M1_e_cr fails M1.e");
    EXPECT_EQ(pair_rule(checker, broad, line(space, run + grid)), "M1.e");

    say("the same line M1_e beside the wide line passes");
    EXPECT_EQ(pair_rule(checker, broad, line(wide_space, run + grid)), "");

    say("a line M1_b beside the wide line over a run under M1_e_cr passes");
    EXPECT_EQ(pair_rule(checker, broad, line(space, run - grid)), "");
}

TEST(Rules, CheckGarbledInput) {
    RuleChecker checker(kit());
    Coord size = kit().rule_nm("V1_a");

    say("check() of no pieces finds nothing");
    std::vector<std::string> found = checker.check({});
    EXPECT_TRUE(found.empty()) << joined(found);

    say("check() of a Via1 with no metal reports its Metal1 and Metal2 enclosure");
    found = checker.check({via1({0, 0, size, size}, 1)});
    EXPECT_EQ(count_starting(found, "V1.c1"), 1) << joined(found);
    EXPECT_EQ(count_starting(found, "M2.c1"), 1) << joined(found);
    EXPECT_EQ(found.size(), 2u) << joined(found);
}
