// dalyx place, route and solver tests

#include "cases.hpp"
#include "io.hpp"
#include "layout.hpp"
#include "rules.hpp"

#include <gtest/gtest.h>
#include <unistd.h>

#include <sys/wait.h>

#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iterator>
#include <map>
#include <set>
#include <sstream>

using namespace dalyx;
using namespace dalyx::test;

namespace {

std::string output_folder() {
    std::string folder = source_path("build/test");
    std::filesystem::create_directories(folder);
    return folder;
}

std::string read_text(const std::string &path) {
    std::ifstream in(path);
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

Kit real_kit() {
    if (std::getenv("PDK_ROOT") == nullptr)
        throw Error("PDK_ROOT is not set; the layout tests need the installed kit");
    return read_kit("ihp-sg13g2", find_kit("ihp-sg13g2"));
}

// Exit status of a shell command, or -1 when it did not exit by itself.
int run(const std::string &command) {
    int status = std::system(command.c_str());
    if (status == -1 || !WIFEXITED(status)) return -1;
    return WEXITSTATUS(status);
}

// Make the row template once from the kit's sg13g2_fill_1.
const std::string &row_template_path() {
    static const std::string path = [] {
        const char *python = std::getenv("PYTHON_EXE");
        if (python == nullptr)
            throw Error("PYTHON_EXE is not set; the layout tests run scripts/row_template.py");
        // ctest runs each case in its own process at once, so each process writes its own copy
        std::string tag = std::to_string(static_cast<long>(getpid()));
        std::string out = output_folder() + "/row_fill_1_" + tag + ".json";
        std::string log = output_folder() + "/row_fill_1_" + tag + ".log";
        std::filesystem::remove(out);
        std::string command = std::string("'") + python + "' '" + source_path("scripts/row_template.py") +
                              "' '" + out + "' > '" + log + "' 2>&1";
        if (run(command) != 0 || !std::filesystem::exists(out))
            throw Error("scripts/row_template.py failed:\n" + read_text(log));
        return out;
    }();
    return path;
}

// Inputs of the stages for one case.
struct Stages {
    Kit kit;
    RowTemplate row;
    Schematic cell;
    Options options;
    RowPlan plan;
    std::vector<Finger> fingers;
    std::vector<Group> groups;
};

Stages prepare(const std::string &spice, const std::string &options_file) {
    Stages setup;
    setup.kit = real_kit();
    setup.row = read_row_template(row_template_path());
    setup.cell = read_schematic(case_path(spice));
    setup.options = read_options(case_path(options_file));
    setup.plan = plan_row(setup.kit, setup.row);
    setup.fingers = fold(setup.cell, setup.plan, setup.kit);
    setup.groups = group(setup.fingers, setup.cell);
    return setup;
}

std::string describe(const Shape &shape) {
    std::ostringstream text;
    text << shape.net << " (" << shape.rect.x0 << ", " << shape.rect.y0 << ", " << shape.rect.x1 << ", "
         << shape.rect.y1 << ")";
    return text.str();
}

// Gaps between two rectangles along x and y; a negative gap is an overlap.
std::pair<Coord, Coord> gaps(const Rect &a, const Rect &b) {
    return {std::max(a.x0, b.x0) - std::min(a.x1, b.x1), std::max(a.y0, b.y0) - std::min(a.y1, b.y1)};
}

// Run fold, group, place, route and draw on one case.
struct Laid {
    Stages stages;
    LayoutResult layout;
    CellView view;
};

Laid lay_out(const std::string &spice, const std::string &options = "layout_options.toml",
             const std::function<void(RowPlan &)> &change = nullptr) {
    auto start = std::chrono::steady_clock::now();
    Laid laid{prepare(spice, options), {}, {}};
    Stages &s = laid.stages;
    if (change) change(s.plan);
    SolverLog log;
    RouteStage route_stage = [&](const Fixed &fixed, const Placement &placement, Routing &routing) {
        return route(fixed, placement, s.cell, s.plan, s.kit, s.options, log, routing);
    };
    laid.layout = place_and_route(s.fingers, s.groups, s.cell, s.plan, s.row, s.kit, s.options, log, route_stage);
    compact_rounds(laid.layout, s.fingers, s.cell, s.plan, s.row, s.kit, s.options, log);
    laid.view = draw(laid.layout.fixed, laid.layout.placement, laid.layout.routing, s.cell, s.plan, s.row, s.kit);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << "time: " << s.cell.name << " laid out in " << seconds << " s, " << laid.layout.placement.sites
              << " sites, " << laid.layout.retries << " retries, " << laid.layout.routing.elements << " elements, "
              << laid.layout.routing.conflicts << " conflict clauses, " << log.calls.size() << " z3 calls" << std::endl;
    return laid;
}

// Find the first piece of an element on a layer.
Rect piece_of(const Element &e, Layer layer, bool drawn) {
    for (const Piece &p : e.pieces)
        if (p.layer == layer && p.drawn == drawn) return p.rect;
    throw Error("element '" + e.text + "' has no such piece");
}

// Name the way a Metal2 piece leaves a landing's via as its escape, or nothing.
std::string escape_way(const Piece &p, const Rect &via, Coord length) {
    Coord via_x = (via.x0 + via.x1) / 2, via_y = (via.y0 + via.y1) / 2;
    if (p.rect.height() == length && p.rect.y0 == via_y) return "up";
    if (p.rect.height() == length && p.rect.y1 == via_y) return "down";
    if (p.rect.width() == length && p.rect.x1 == via_x) return "left";
    if (p.rect.width() == length && p.rect.x0 == via_x) return "right";
    return "";
}

// Check pins, the rule checker's verdict and poly spacing of a laid-out case.
void check_layout(const Laid &laid) {
    const Stages &s = laid.stages;
    const LayoutResult &layout = laid.layout;

    say(s.cell.name + ": every signal port has a Via1 landing on the block's Metal2 and Metal1 tracks");
    for (const std::string &port : s.cell.ports) {
        if (is_supply(port)) continue;
        bool landed = false;
        for (const Element &e : layout.routing.chosen)
            if (e.kind == Element::Landing && layout.fixed.nets.names[e.net] == port)
                for (const Piece &p : e.pieces)
                    if (p.layer == Layer::Via1 && !p.drawn) {
                        Coord x = (p.rect.x0 + p.rect.x1) / 2, y = (p.rect.y0 + p.rect.y1) / 2;
                        EXPECT_EQ(x % s.kit.metal2_pitch, 0) << port << " lands off the Metal2 grid at x " << x;
                        EXPECT_EQ(y % s.kit.metal1_pitch, 0) << port << " lands off the Metal1 grid at y " << y;
                        landed = true;
                    }
        EXPECT_TRUE(landed) << "port " << port << " has no landing";
    }

    say(s.cell.name + ": no gate column holds gates of two nets");
    for (size_t a = 0; a < s.fingers.size(); ++a)
        for (size_t b = a + 1; b < s.fingers.size(); ++b)
            if (layout.placement.slot[a] == layout.placement.slot[b] && s.fingers[a].gate != s.fingers[b].gate)
                ADD_FAILURE() << "slot " << layout.placement.slot[a] << " holds gates of " << s.fingers[a].gate << " and "
                              << s.fingers[b].gate;

    say(s.cell.name + ": every landing keeps a Metal2 escape up or down, Mn_b from the cell's Metal2 and the other "
                      "landings");
    Coord metal2_space = s.kit.rule_nm("Mn_b");
    for (const Element &e : layout.routing.chosen) {
        if (e.kind != Element::Landing) continue;
        Rect via = piece_of(e, Layer::Via1, false);
        Coord via_y = (via.y0 + via.y1) / 2;
        const Piece *escape = nullptr;
        std::string way;
        for (const Piece &p : e.pieces) {
            if (p.layer != Layer::Metal2 || p.drawn) continue;
            std::string found = escape_way(p, via, s.plan.escape_length);
            if (!found.empty()) {
                escape = &p;
                way = found;
            }
        }
        ASSERT_NE(escape, nullptr) << e.text << " holds no escape";
        std::cout << e.text << ": escape " << way << std::endl;
        std::vector<const Piece *> metal2;
        for (const Piece &p : layout.fixed.pieces) metal2.push_back(&p);
        for (const Element &other : layout.routing.chosen)
            if (&other != &e)
                for (const Piece &p : other.pieces) metal2.push_back(&p);
        for (const Piece *p : metal2) {
            if (p->layer != Layer::Metal2) continue;
            auto [gap_x, gap_y] = gaps(escape->rect, p->rect);
            double space = gap_x > 0 && gap_y > 0 ? std::hypot(static_cast<double>(gap_x), static_cast<double>(gap_y))
                                                  : static_cast<double>(std::max(gap_x, gap_y));
            EXPECT_GE(space, static_cast<double>(metal2_space))
                << e.text << ": its escape comes within Mn_b of Metal2 at x " << p->rect.x0 << " to " << p->rect.x1
                << ", y " << p->rect.y0 << " to " << p->rect.y1;
        }
    }

    Coord side = s.plan.side.at(Layer::Metal1);
    say(s.cell.name + ": routed Metal1 keeps " + std::to_string(side) + " nm from both cell sides");
    for (const Element &e : layout.routing.chosen)
        for (const Piece &p : e.pieces) {
            if (!p.drawn || p.layer != Layer::Metal1) continue;
            EXPECT_TRUE(p.rect.x0 >= side && p.rect.x1 <= layout.placement.width - side)
                << e.text << " has Metal1 from x " << p.rect.x0 << " to " << p.rect.x1 << " in a cell "
                << layout.placement.width << " nm wide";
        }

    say(s.cell.name + ": the drawn cell passes the program's rule checker");
    std::vector<Piece> pieces = layout.fixed.pieces;
    for (const Element &e : layout.routing.chosen)
        for (const Piece &p : e.pieces) pieces.push_back(p);
    RuleChecker checker(s.kit);
    std::vector<std::string> faults = checker.check(pieces);
    for (const std::string &fault : faults) ADD_FAILURE() << fault;

    std::vector<Shape> poly;
    for (const Shape &shape : laid.view.shapes)
        if (shape.layer == "gatpoly_drw") poly.push_back(shape);
    ASSERT_FALSE(poly.empty()) << "no gatpoly_drw shapes drawn";
    Coord gat_b = s.kit.rule_nm("Gat_b");
    say(s.cell.name + ": poly of different nets keeps Gat_b = " + std::to_string(gat_b) + " nm and never touches");
    for (size_t a = 0; a < poly.size(); ++a)
        for (size_t b = a + 1; b < poly.size(); ++b) {
            if (poly[a].net == poly[b].net) continue;
            auto [gap_x, gap_y] = gaps(poly[a].rect, poly[b].rect);
            double space = std::hypot(static_cast<double>(std::max<Coord>(gap_x, 0)),
                                      static_cast<double>(std::max<Coord>(gap_y, 0)));
            EXPECT_GE(space, static_cast<double>(gat_b))
                << describe(poly[a]) << " and " << describe(poly[b]) << " are " << space << " nm apart";
            EXPECT_TRUE(gap_x > 0 || gap_y > 0) << describe(poly[a]) << " and " << describe(poly[b]) << " touch";
        }
}

// Kinds of chosen elements, for the report of a case.
std::string chosen_kinds(const Laid &laid) {
    std::map<std::string, int> kinds;
    for (const Element &e : laid.layout.routing.chosen) {
        std::string text = e.text;
        size_t cut = text.find(" at ");
        kinds[cut == std::string::npos ? text : text.substr(text.find(' ') + 1, cut - text.find(' ') - 1)]++;
    }
    std::string out;
    for (const auto &[kind, count] : kinds) out += (out.empty() ? "" : ", ") + std::to_string(count) + " " + kind;
    return out;
}

// Is a case listed in tests/cases/route_misses.txt?
bool listed_miss(const std::string &name) {
    std::ifstream in(case_path("route_misses.txt"));
    std::string line;
    while (std::getline(in, line))
        if (line.rfind(name + " ", 0) == 0) return true;
    return false;
}

// Lay out a case that must route clean, or that is listed as a miss while it fails.
void route_case(const std::string &name, const std::string &feature = "") {
    std::string message = error_of([&] {
        Laid laid = lay_out(name + ".spice");
        std::cout << "chosen: " << chosen_kinds(laid) << std::endl;
        check_layout(laid);
        if (feature.empty()) return;
        say(name + ": the route uses a " + feature);
        bool used = false;
        for (const Element &e : laid.layout.routing.chosen) used = used || contains(e.text, feature);
        if (!used) throw Error("the route uses no " + feature);
    });
    if (listed_miss(name)) {
        EXPECT_NE(message, "<no error>") << name << " routes now; take it off tests/cases/route_misses.txt";
        std::cout << "listed miss: " << name << ": " << message << std::endl;
        return;
    }
    EXPECT_EQ(message, "<no error>") << name << ": " << message;
}

}  // namespace

TEST(Route, Inverter) {
    route_case("layout_inverter");
    say("the inverter fits in 3 sites, as sg13g2_inv_1 does");
    Laid laid = lay_out("layout_inverter.spice");
    EXPECT_EQ(laid.layout.placement.sites, 3);
}

TEST(Route, SeriesStack) {
    route_case("layout_nand2");
}

TEST(Route, CrossCoupledPair) {
    route_case("layout_cross_coupled");
}

TEST(Route, PinOnLoneGate) {
    route_case("layout_lone_gate");
}

TEST(Route, NetBetweenTwoInverters) {
    route_case("layout_buffer");
}

TEST(Route, NetThatChangesTrack) {
    route_case("layout_dogleg", "dogleg");
}

TEST(Route, CrossingOnMetal2) {
    route_case("layout_metal2_crossing", "Metal2");
}

TEST(Route, LandingBesideMetal2) {
    route_case("layout_landing_beside_metal2", "Metal2");
}

TEST(Route, OutputMux) {
    route_case("layout_output_mux");
}

TEST(Route, TooFewTracksFailsAfterFourRetries) {
    say("with one Metal1 track in the gap for two crossing nets and no Metal2 track, route is unsat, names full columns, "
        "and place retries four times");
    Stages s = prepare("layout_cross_coupled.spice", "layout_options.toml");
    RowPlan narrow = s.plan;
    narrow.tracks = {s.plan.tracks.front(), s.plan.tracks[s.plan.tracks.size() / 2 - 1], s.plan.tracks.back()};
    narrow.metal2_tracks.clear();
    SolverLog log;
    std::vector<int> slots;
    int named = 0;
    RouteStage route_stage = [&](const Fixed &fixed, const Placement &placement, Routing &routing) {
        slots.push_back(placement.slots);
        bool done = route(fixed, placement, s.cell, narrow, s.kit, s.options, log, routing);
        named += routing.full_columns.empty() ? 0 : 1;
        return done;
    };
    std::string message = error_of(
        [&] { place_and_route(s.fingers, s.groups, s.cell, s.plan, s.row, s.kit, s.options, log, route_stage); });
    std::cout << "error: " << message << std::endl;
    ASSERT_EQ(slots.size(), static_cast<size_t>(1 + max_retries));
    say("each retry starts from the columns that the last placement reached, lowering the bounds before it adds one");
    for (size_t i = 1; i < slots.size(); ++i) EXPECT_GE(slots[i], slots[i - 1]) << "placement " << i;
    EXPECT_GT(named, 0) << "no unsat core named a full column";
    EXPECT_TRUE(contains(message, "retries")) << message;
}

TEST(Route, PinWithoutLandingIsRefused) {
    say("a pin with no technology LEF track to land on is refused with its name");
    Stages s = prepare("layout_inverter.spice", "layout_options.toml");
    s.plan.pin_tracks.clear();
    SolverLog log;
    RouteStage route_stage = [&](const Fixed &fixed, const Placement &placement, Routing &routing) {
        return route(fixed, placement, s.cell, s.plan, s.kit, s.options, log, routing);
    };
    std::string message = error_of(
        [&] { place_and_route(s.fingers, s.groups, s.cell, s.plan, s.row, s.kit, s.options, log, route_stage); });
    std::cout << "error: " << message << std::endl;
    EXPECT_TRUE(contains(message, "pin ")) << message;
    EXPECT_TRUE(contains(message, "no legal landing")) << message;
}

TEST(Place, CrossingRanksAreRefusedWithTheColumns) {
    say("strips that cross in every placement two slots wide are refused, naming the diffusion columns");
    Stages s = prepare("layout_rank_cycle.spice", "layout_options_narrow.toml");
    SolverLog log;
    std::string message = error_of(
        [&] { place(s.fingers, s.groups, s.cell, s.plan, s.kit, s.options, PlaceBounds{}, log); });
    std::cout << "error: " << message << std::endl;
    EXPECT_TRUE(contains(message, "trunk ranks can't hold")) << message;
    EXPECT_TRUE(contains(message, "diffusion columns")) << message;
}

TEST(Place, RowPlanMatchesHandValues) {
    say("tracks start at 0.97 um less whole pitches, above a lone NMOS contact at 0.55 to 0.71 um");
    Stages s = prepare("layout_inverter.spice", "layout_options.toml");
    ASSERT_EQ(s.plan.tracks.size(), 8u);
    EXPECT_EQ(s.plan.tracks.front(), 630);
    EXPECT_EQ(s.plan.tracks[1], 970);
    EXPECT_EQ(s.plan.tracks.back(), 3010);

    say("a one-column trunk grown to 0.09 um2 on one side reaches 0.565 - 0.08 = 0.485 um from its column; with the "
        "largest space of 0.22 um the route pitch is 2 x 0.485 + 0.22 = 1.19 um, rounded up to whole sites: 1.44 um");
    EXPECT_EQ(s.plan.route_pitch, 1440);

    say("the cell sides keep Activ 0.11 um (inside the row's pSD), poly and Metal1 0.105 um as the kit's cells do, "
        "and Via1 and Metal2 half their spaces");
    EXPECT_EQ(s.plan.side.at(Layer::Activ), 110);
    EXPECT_EQ(s.plan.side.at(Layer::Poly), 105);
    EXPECT_EQ(s.plan.side.at(Layer::Metal1), 105);
    EXPECT_EQ(s.plan.side.at(Layer::Via1), 110);
    EXPECT_EQ(s.plan.side.at(Layer::Metal2), 105);
}

TEST(Place, StripsStayOutermostWhereTheyCan) {
    say("the buffer keeps every strip's net outermost with no crossing");
    Laid buffer = lay_out("layout_buffer.spice");
    EXPECT_TRUE(buffer.layout.placement.strips_outermost);

    say("the output mux needs one trunk across a strip: none allowed lets Metal2 cross any strip, one keeps the rest outermost");
    for (const char *options : {"layout_options.toml", "layout_options_one_crossing.toml"}) {
        Stages s = prepare("layout_output_mux.spice", options);
        SolverLog log;
        Placement placement = place(s.fingers, s.groups, s.cell, s.plan, s.kit, s.options, PlaceBounds{}, log);
        EXPECT_EQ(placement.strips_outermost, s.options.strip_crossings == 1) << options;
    }

    say("with two crossings allowed the output mux keeps its strips outermost after a retry and routes clean");
    Laid mux = lay_out("layout_output_mux.spice", "layout_options_crossings.toml");
    const Placement &placed = mux.layout.placement;
    EXPECT_TRUE(placed.strips_outermost);
    check_layout(mux);

    say("the crossed columns are listed; compaction gives the Via1 pads beside them their room");
    EXPECT_FALSE(placed.crossed.empty());
}


namespace {

std::string dalyx_binary() {
    std::string path = source_path("build/cmake/dalyx");
    if (!std::filesystem::exists(path)) throw Error("the dalyx program is missing: " + path);
    return path;
}

}  // namespace

TEST(Solver, TinyPlaceRlimitIsUndecided) {
    say("place with place_rlimit = 1 throws dalyx::Undecided");
    Stages s = prepare("layout_inverter.spice", "layout_options_tiny_rlimit.toml");
    ASSERT_EQ(s.options.place_rlimit, 1);
    SolverLog log;
    try {
        place(s.fingers, s.groups, s.cell, s.plan, s.kit, s.options, PlaceBounds{}, log);
        ADD_FAILURE() << "place returned without throwing";
    } catch (const Undecided &error) {
        std::cout << "undecided: " << error.what() << std::endl;
    }
}

TEST(Solver, ProgramReportsUndecided) {
    say("dalyx with place_rlimit = 1 exits 3 and prints undecided");
    std::string folder = output_folder() + "/undecided";
    std::filesystem::create_directories(folder);
    std::string out = folder + "/output.txt";
    std::string command = "'" + dalyx_binary() + "' --kit ihp-sg13g2 --cell '" +
                          case_path("layout_inverter.spice") + "' --options '" +
                          case_path("layout_options_tiny_rlimit.toml") + "' --row '" + row_template_path() +
                          "' --gds '" + folder + "/layout_inverter.gds' --lef '" + folder +
                          "/layout_inverter.lef' > '" + out + "' 2>&1";
    int status = run(command);
    std::string output = read_text(out);
    EXPECT_EQ(status, 3) << output;
    EXPECT_TRUE(contains(output, "undecided")) << output;
}

TEST(Program, RefusesOtherKit) {
    say("dalyx --kit nokit exits non-zero naming nokit");
    std::string folder = output_folder() + "/nokit";
    std::filesystem::create_directories(folder);
    std::string out = folder + "/output.txt";
    std::string command = "'" + dalyx_binary() + "' --kit nokit --cell '" + case_path("layout_inverter.spice") +
                          "' --options '" + case_path("layout_options.toml") + "' --row '" +
                          row_template_path() + "' --gds '" + folder + "/layout_inverter.gds' --lef '" + folder +
                          "/layout_inverter.lef' > '" + out + "' 2>&1";
    int status = run(command);
    std::string output = read_text(out);
    EXPECT_NE(status, 0) << output;
    EXPECT_NE(status, -1) << "dalyx did not exit by itself\n" << output;
    EXPECT_TRUE(contains(output, "nokit")) << output;
}

namespace {

// Keep only the Metal1 tracks from 1.31 um up, or from 1.65 um up, so that the NAND's crossed gate has its landing
// on three free tracks beside it, or on two.
void tracks_from(RowPlan &plan, Coord lowest) {
    std::vector<Coord> kept;
    for (Coord y : plan.tracks)
        if (y >= lowest) kept.push_back(y);
    plan.tracks = kept;
}

}  // namespace

TEST(Place, RowOfAGroupHasRoomForBreaks) {
    say("the pass devices pair across rows into one group, and its NMOS fingers (N1 DB, X N3) share no net");
    Stages s = prepare("layout_pass_output.spice", "layout_options.toml");
    ASSERT_EQ(s.groups.size(), 1u);
    ASSERT_EQ(s.groups[0].fingers.size(), 4u);

    say("split into its rows, each row is placed with a diffusion break between fingers that share no net");
    std::vector<Group> rows;
    for (Channel type : {Channel::N, Channel::P}) {
        Group part;
        for (int f : s.groups[0].fingers)
            if (s.fingers[f].type == type) part.fingers.push_back(f);
        rows.push_back(part);
    }
    SolverLog log;
    Placement placed = place(s.fingers, rows, s.cell, s.plan, s.kit, s.options, PlaceBounds{}, log);
    for (Channel type : {Channel::N, Channel::P}) {
        std::vector<int> slots;
        for (size_t f = 0; f < s.fingers.size(); ++f)
            if (s.fingers[f].type == type) slots.push_back(placed.slot[f]);
        ASSERT_EQ(slots.size(), 2u);
        std::cout << (type == Channel::N ? "NMOS" : "PMOS") << " slots " << slots[0] << " and " << slots[1] << std::endl;
        EXPECT_GE(std::abs(slots[0] - slots[1]), 2) << "fingers that share no net abut";
    }
}

TEST(Group, ThreeStateStacksFormOneGroup) {
    say("the stacks of two three-state inverters on one output join into one group of eight fingers");
    Stages s = prepare("layout_three_state_pair.spice", "layout_options.toml");
    std::map<std::string, int> group_of;
    for (const Finger &f : s.fingers) group_of[s.cell.devices[f.device].name] = f.group;
    int slaves = group_of.at("XSAPD");
    for (const char *name : {"XSAPC", "XSAND", "XSANC", "XSBPC", "XSBPD", "XSBNC", "XSBND"})
        EXPECT_EQ(group_of.at(name), slaves) << name << " left the three-state group";
    EXPECT_EQ(s.groups[slaves].fingers.size(), 8u);

    say("the inverter on A2 shares the gate but no stack node, so it stays apart");
    EXPECT_NE(group_of.at("XIN"), slaves);
    EXPECT_EQ(group_of.at("XIN"), group_of.at("XIP"));

    say("place puts the eight fingers in four columns, each clock column holding one net in both rows");
    SolverLog log;
    Placement placed = place(s.fingers, s.groups, s.cell, s.plan, s.kit, s.options, PlaceBounds{}, log);
    std::set<int> columns;
    for (int f : s.groups[slaves].fingers) columns.insert(placed.slot[f]);
    EXPECT_EQ(columns.size(), 4u);
    EXPECT_EQ(*columns.rbegin() - *columns.begin(), 3);
}

TEST(Place, RelevancyOffStillRoutes) {
    say("with relevancy propagation off in place and compaction, the NAND still places, routes and draws clean");
    Laid laid = lay_out("layout_nand2.spice", "options_relevancy.toml");
    check_layout(laid);
}

TEST(Place, GateCountsItsContactableTracks) {
    say("a gate of 0.30 um fingers has six free tracks (0.97 to 2.67 um) and can be contacted on five (1.31 to 2.67 um)");
    Stages s = prepare("layout_inverter_narrow.spice", "layout_options.toml");
    SolverLog log;
    Placement placed = place(s.fingers, s.groups, s.cell, s.plan, s.kit, s.options, PlaceBounds{}, log);
    ASSERT_EQ(placed.slots, 1);
    EXPECT_EQ(placed.free[1], 6);
    EXPECT_EQ(placed.contactable[1], 5);
    EXPECT_EQ(placed.contactable[0], -1);

    say("in the NAND of 0.62 and 1.12 um fingers, the gate that Y crosses has four free tracks and one contactable, "
        "so its pin's landing, which counts two tracks there, is counted at a neighbouring column");
    Stages nand = prepare("layout_nand2_narrow_gates.spice", "layout_options.toml");
    Placement crossed = place(nand.fingers, nand.groups, nand.cell, nand.plan, nand.kit, nand.options, PlaceBounds{}, log);
    int checked = 0;
    for (size_t f = 0; f < nand.fingers.size(); ++f) {
        int g = 2 * crossed.slot[f] + 1;
        if (crossed.taken[g] < 2) continue;
        const std::string &pin = nand.fingers[f].gate;
        std::cout << "gate " << pin << " at column " << g << ": " << crossed.taken[g] << " nets, " << crossed.free[g]
                  << " free, " << crossed.contactable[g] << " contactable, landing counted at column "
                  << crossed.landing_column.at(pin) << std::endl;
        EXPECT_EQ(crossed.contactable[g], 1);
        EXPECT_GE(crossed.free[g], 3) << "the free tracks alone would hold the landing";
        EXPECT_NE(crossed.landing_column.at(pin), g);
        EXPECT_LE(std::abs(crossed.landing_column.at(pin) - g), 1);
        ++checked;
    }
    EXPECT_GT(checked, 0) << "Y crosses no gate column";
}

TEST(Place, LandingJustAtTheTrackBound) {
    say("with tracks from 1.31 um, the columns beside the NAND's crossed gate have three free tracks for two nets and a "
        "landing: place keeps the bound and the cell routes");
    Laid laid = lay_out("layout_nand2_narrow_gates.spice", "layout_options_six_sites.toml",
                        [](RowPlan &plan) { tracks_from(plan, 1310); });
    check_layout(laid);
    const Placement &placed = laid.layout.placement;
    bool at_bound = false;
    for (const auto &[pin, column] : placed.landing_column) {
        // Place may count a landing one column past the cell's last, beside its net's end, where no bound holds
        if (column < 0 || column >= static_cast<int>(placed.taken.size())) {
            std::cout << "landing of " << pin << " counted at column " << column << ", beside the cell" << std::endl;
            continue;
        }
        std::cout << "landing of " << pin << " counted at column " << column << ": " << placed.taken[column]
                  << " taken of " << placed.bound[column] << std::endl;
        EXPECT_LE(placed.taken[column], placed.bound[column]);
        at_bound = at_bound || (placed.taken[column] == 3 && placed.bound[column] == 3);
    }
    EXPECT_TRUE(at_bound) << "no landing sits at a column whose three free tracks it fills";
}

TEST(Place, LandingJustPastTheTrackBound) {
    say("with tracks from 1.65 um, those columns have two free tracks for two nets and a landing, and place refuses "
        "naming the columns");
    Stages s = prepare("layout_nand2_narrow_gates.spice", "layout_options_six_sites.toml");
    tracks_from(s.plan, 1650);
    SolverLog log;
    std::string message = error_of([&] {
        Placement placed = place(s.fingers, s.groups, s.cell, s.plan, s.kit, s.options, PlaceBounds{}, log);
        for (size_t k = 0; k < placed.taken.size(); ++k)
            std::cout << "column " << k << ": " << placed.taken[k] << " taken of " << placed.bound[k] << ", "
                      << placed.contactable[k] << " contactable" << std::endl;
        for (const auto &[pin, column] : placed.landing_column)
            std::cout << "landing of " << pin << " counted at column " << column << std::endl;
        Fixed fixed = fixed_shapes(s.fingers, placed, s.cell, s.plan, s.row, s.kit);
        for (const std::string &text : fixed.column_text) std::cout << "gates: " << text << std::endl;
    });
    std::cout << "error: " << message << std::endl;
    EXPECT_TRUE(contains(message, "the tracks at columns")) << message;
    EXPECT_TRUE(contains(message, "landings")) << message;
}

namespace {

// A placement that the test sets: each finger's slot and flip, and the x of every column.
struct HandPlaced {
    Stages stages;
    Placement placement;
    Fixed fixed;
    Routing routing;
    SolverLog log;
};

HandPlaced place_by_hand(const std::string &spice, const std::vector<int> &slots, const std::vector<bool> &flips,
                         const std::vector<Coord> &x, int sites) {
    HandPlaced hand{prepare(spice, "layout_options.toml"), {}, {}, {}, {}};
    Placement &placed = hand.placement;
    placed.slot = slots;
    placed.flipped = flips;
    placed.slots = *std::max_element(slots.begin(), slots.end()) + 1;
    placed.x = x;
    placed.sites = sites;
    placed.width = sites * hand.stages.kit.site_width;
    if (static_cast<int>(x.size()) != 2 * placed.slots + 1) throw Error("the placement that the test sets needs one x a column");
    hand.fixed = fixed_shapes(hand.stages.fingers, placed, hand.stages.cell, hand.stages.plan, hand.stages.row,
                              hand.stages.kit);
    return hand;
}

// Block Metal1 with a rectangle of VSS, as another cell's shapes would.
void block(HandPlaced &hand, const Rect &rect, Layer layer = Layer::Metal1) {
    hand.fixed.pieces.push_back(Piece{layer, rect, hand.fixed.nets.id("VSS")});
}

// Route the placement that the test sets, and compact it when it routes, so that short trunks reach their least area.
bool route_by_hand(HandPlaced &hand) {
    Stages &s = hand.stages;
    if (!route(hand.fixed, hand.placement, s.cell, s.plan, s.kit, s.options, hand.log, hand.routing)) return false;
    LayoutResult layout;
    layout.placement = hand.placement;
    layout.fixed = hand.fixed;
    layout.routing = hand.routing;
    compact_layout(layout, s.fingers, s.cell, s.plan, s.row, s.kit, s.options, hand.log);
    hand.placement = layout.placement;
    hand.fixed = layout.fixed;
    hand.routing = layout.routing;
    return true;
}

// Check the whole hand-placed cell with the program's rule checker and return its landings.
std::vector<const Element *> check_by_hand(const HandPlaced &hand) {
    std::vector<Piece> pieces = hand.fixed.pieces;
    std::vector<const Element *> landings;
    for (const Element &e : hand.routing.chosen) {
        std::cout << "chosen: " << e.text << std::endl;
        for (const Piece &p : e.pieces) pieces.push_back(p);
        if (e.kind == Element::Landing) landings.push_back(&e);
    }
    RuleChecker checker(hand.stages.kit);
    for (const std::string &fault : checker.check(pieces)) ADD_FAILURE() << fault;
    return landings;
}

// Columns 240 nm off the 0.48 um grid up to column 4, on it from column 5, so that only those can hold a landing.
std::vector<Coord> off_grid_then_on() {
    std::vector<Coord> x;
    for (int k = 0; k <= 4; ++k) x.push_back(720 + 480 * k);
    for (int k = 5; k <= 8; ++k) x.push_back(3360 + 480 * (k - 5));
    return x;
}

std::vector<Coord> on_grid(int columns, Coord first = 960, Coord step = 480) {
    std::vector<Coord> x;
    for (int k = 0; k < columns; ++k) x.push_back(first + step * k);
    return x;
}

}  // namespace

TEST(Route, LandingOnlyOnDoglegSecondRun) {
    say("P runs from column 0 to column 8; tracks from 1.65 um are blocked over columns 2 and 3 and tracks up to "
        "1.31 um over columns 5 and 6, so P must step from 1.31 to 1.65 um at column 4");
    HandPlaced hand = place_by_hand("route_two_strips.spice", {0, 3}, {false, false}, off_grid_then_on(), 12);
    const std::vector<Coord> &x = hand.placement.x;
    block(hand, Rect{x[2] - 80, 1570, x[3] + 80, 3090});
    block(hand, Rect{x[5] - 80, 550, x[6] + 130, 1390});

    say("only columns 5 to 8 lie within 0.105 um of a Metal2 track, so the landing can sit only on the second run");
    ASSERT_TRUE(route_by_hand(hand));
    std::vector<const Element *> landings = check_by_hand(hand);
    ASSERT_EQ(landings.size(), 1u);
    Rect via = piece_of(*landings.front(), Layer::Via1, false);
    Coord landing_x = (via.x0 + via.x1) / 2, landing_y = (via.y0 + via.y1) / 2;
    std::cout << "landing at x " << landing_x << " y " << landing_y << " on column " << landings.front()->column
              << std::endl;
    EXPECT_GE(landings.front()->column, 5);
    EXPECT_EQ(landing_x % hand.stages.kit.metal2_pitch, 0);
    EXPECT_EQ(landing_y, 1680);
    bool dogleg = false;
    for (const Element &e : hand.routing.chosen) {
        EXPECT_FALSE(e.metal2) << e.text;
        if (e.kind == Element::Trunk && e.runs.size() == 2 && e.runs[1].track == 3 && e.runs[0].track == 2) dogleg = true;
    }
    EXPECT_TRUE(dogleg) << "P's trunk is not a dogleg from 1.31 to 1.65 um";
}

TEST(Route, Metal2TrunkPassesFullColumn) {
    say("every Metal1 track over columns 3 to 5 is blocked, so P passes them only on a horizontal Metal2 trunk");
    HandPlaced hand = place_by_hand("route_two_strips.spice", {0, 3}, {false, false}, on_grid(9), 12);
    const std::vector<Coord> &x = hand.placement.x;
    block(hand, Rect{x[3] - 80, 550, x[5] + 80, 3090});
    ASSERT_TRUE(route_by_hand(hand));
    std::vector<const Element *> landings = check_by_hand(hand);
    const Element *trunk = nullptr;
    for (const Element &e : hand.routing.chosen)
        if (e.metal2) trunk = &e;
    ASSERT_NE(trunk, nullptr) << "no Metal2 trunk chosen";
    Rect metal2 = piece_of(*trunk, Layer::Metal2, true);
    EXPECT_GE(metal2.y0, hand.stages.plan.metal2_low);
    EXPECT_LE(metal2.y1, hand.stages.plan.metal2_high);

    say("the landing's Metal2 piece keeps Mn_b from P's own Metal2 trunk, since the LEF makes the trunk an obstruction");
    ASSERT_EQ(landings.size(), 1u);
    Rect piece = piece_of(*landings.front(), Layer::Metal2, false);
    Coord space = hand.stages.kit.rule_nm("Mn_b");
    EXPECT_TRUE(gap_x(piece, metal2) >= space || gap_y(piece, metal2) >= space)
        << "landing piece " << piece.x0 << " " << piece.y0 << " " << piece.x1 << " " << piece.y1;

    say("the trunk is written to the LEF as a Metal2 obstruction");
    Stages &s = hand.stages;
    CellView view = draw(hand.fixed, hand.placement, hand.routing, s.cell, s.plan, s.row, s.kit);
    std::string lef = output_folder() + "/route_metal2_trunk.lef";
    write_lef(lef, view, s.kit);
    std::string text = read_text(lef);
    std::ostringstream rect;
    rect << "RECT " << metal2.x0 / 1000.0 << " " << metal2.y0 / 1000.0 << " " << metal2.x1 / 1000.0 << " "
         << metal2.y1 / 1000.0 << " ;";
    size_t obstruction = text.find("  OBS"), metal2_layer = text.find("LAYER Metal2", obstruction);
    ASSERT_NE(obstruction, std::string::npos) << text;
    ASSERT_NE(metal2_layer, std::string::npos) << text;
    EXPECT_NE(text.find(rect.str(), metal2_layer), std::string::npos) << rect.str() << " not in\n" << text;
}

TEST(Route, OwnMetal2TrunkRefusesItsLanding) {
    say("with one pin track (1.68 um) and one Metal2 track (1.76 um), every landing of P lies under its own Metal2 "
        "trunk, and route refuses naming the pin");
    HandPlaced hand = place_by_hand("route_two_strips.spice", {0, 3}, {false, false}, on_grid(9), 12);
    hand.stages.plan.pin_tracks = {1680};
    hand.stages.plan.metal2_tracks = {1760};
    const std::vector<Coord> &x = hand.placement.x;
    block(hand, Rect{x[3] - 80, 550, x[5] + 80, 3090});
    std::string message = error_of([&] { route_by_hand(hand); });
    std::cout << "error: " << message << std::endl;
    EXPECT_TRUE(contains(message, "pin P")) << message;
    EXPECT_TRUE(contains(message, "own")) << message;
}

TEST(Route, LandingBetweenMetal2Bars) {
    say("P's only landing is at 1.68 um; a Metal2 bar of another net 0.67 um below leaves its 0.72 um piece "
        "Mn_b = 0.21 um, and route takes it, with the escape up past a bar 1.2 um above");
    for (Coord distance : {670, 665}) {
        HandPlaced hand = place_by_hand("route_lone_strip.spice", {0}, {false}, on_grid(3), 5);
        hand.stages.plan.pin_tracks = {1680};
        const std::vector<Coord> &x = hand.placement.x;
        for (Coord y : {1680 - distance, Coord{1680 + 1200}})
            block(hand, Rect{x[0] - 480, y - 100, x[2] + 480, y + 100}, Layer::Metal2);
        std::string message = error_of([&] {
            if (!route_by_hand(hand)) throw Error("route is unsat");
            check_by_hand(hand);
        });
        std::cout << "bars " << distance << " nm from the landing: " << message << std::endl;
        if (distance == 670) {
            EXPECT_EQ(message, "<no error>");
        } else {
            say("0.665 um leaves 0.205 um, and P is refused");
            EXPECT_TRUE(contains(message, "pin P has no legal landing")) << message;
        }
    }
}

TEST(Route, LandingNeedsMetal2Escape) {
    say("P lands at 0.96 um or 1.44 um, at y 1.68 um, between Metal2 bars of another net above and below and walls "
        "left and right. OpenROAD's pin access needs a Metal2 wire 0.7 um long with its end from the via, up, down, "
        "left or right, Mn_b = 0.21 um from them, and route checks it at both ends of the landing's 0.105 um window");
    struct Case {
        Coord above, below;   // bar centres from y 1.68 um
        Coord left, right;    // the left wall's right edge, 0 for none, and the right wall's left edge
        const char *expect;   // the escape kept, or "refused"
    };
    // The left wall at 0.5 um closes both landings' left escapes, and the right wall at 1.97 um closes both
    // right escapes, 5 nm inside Mn_b of the escape that starts at 1.065 um.
    for (const Case &test : {Case{1010, 1010, 500, 1970, "up"}, Case{1005, 1010, 500, 1970, "down"},
                             Case{1010, 1005, 500, 1970, "up"}, Case{1005, 1005, 500, 1975, "right"},
                             Case{1005, 1005, 500, 1970, "refused"}, Case{1005, 1005, 0, 1970, "left"}}) {
        HandPlaced hand = place_by_hand("route_lone_strip.spice", {0}, {false}, on_grid(3), 5);
        hand.stages.plan.pin_tracks = {1680};
        const std::vector<Coord> &x = hand.placement.x;
        block(hand, Rect{x[0] - 480, 1680 + test.above - 100, x[2] + 480, 1680 + test.above + 100}, Layer::Metal2);
        block(hand, Rect{x[0] - 480, 1680 - test.below - 100, x[2] + 480, 1680 - test.below + 100}, Layer::Metal2);
        if (test.left > 0) block(hand, Rect{test.left - 200, 1280, test.left, 2080}, Layer::Metal2);
        block(hand, Rect{test.right, 1280, test.right + 200, 2080}, Layer::Metal2);
        std::string kept = "none";
        std::string message = error_of([&] {
            if (!route_by_hand(hand)) throw Error("route is unsat");
            for (const Element *landing : check_by_hand(hand)) {
                Rect via = piece_of(*landing, Layer::Via1, false);
                for (const Piece &p : landing->pieces)
                    if (p.layer == Layer::Metal2 && !p.drawn && !escape_way(p, via, hand.stages.plan.escape_length).empty())
                        kept = escape_way(p, via, hand.stages.plan.escape_length);
            }
        });
        std::cout << "bars " << test.above << " nm above and " << test.below << " nm below, walls at " << test.left
                  << " and " << test.right << " nm: " << message << ", escape " << kept << std::endl;
        if (std::string(test.expect) == "refused") {
            EXPECT_TRUE(contains(message, "pin P has no legal landing")) << message;
        } else {
            EXPECT_EQ(message, "<no error>");
            EXPECT_EQ(kept, test.expect);
        }
    }
}

TEST(Route, WallCrossedOnMetal2) {
    say("X and Z pass over W's column, where W's strips in both rows leave no Metal1 track if W joins them on Metal1; "
        "with Metal2 trunks tightened first, W joins its rows through Metal2 and X and Z stay on Metal1");
    HandPlaced hand =
        place_by_hand("route_wall.spice", {0, 2, 2, 3}, {false, false, false, false}, on_grid(9), 12);
    ASSERT_TRUE(route_by_hand(hand));
    check_by_hand(hand);
    bool crossed = false;
    for (const Element &e : hand.routing.chosen) {
        EXPECT_FALSE(e.metal2) << e.text;
        if (hand.fixed.nets.names[e.net] != "W") continue;
        for (const Piece &p : e.pieces) crossed = crossed || p.layer == Layer::Metal2;
    }
    EXPECT_TRUE(crossed) << "W's rows are not joined through Metal2";
}

TEST(Route, TrunkEndsOverShiftedContact) {
    say("G's gate column is blocked on every track between the rows, so its contact shifts over the next column, "
        "where T's strip and its branch sit; G's trunk ends over that column, and the cell routes and compacts clean");
    HandPlaced hand =
        place_by_hand("route_shifted_contact.spice", {0, 0, 2}, {false, false, false}, on_grid(7, 960, 960), 16);
    const std::vector<Coord> &x = hand.placement.x;
    block(hand, Rect{x[1] - 80, 890, x[1] + 80, 2750});
    ASSERT_TRUE(route_by_hand(hand));
    check_by_hand(hand);
    bool shifted = false;
    for (const Element &e : hand.routing.chosen)
        shifted = shifted || (hand.fixed.nets.names[e.net] == "G" && contains(e.text, "shifted gate contact"));
    EXPECT_TRUE(shifted) << "G's contact did not shift";
    std::cout << "compacted to " << hand.placement.sites << " sites" << std::endl;
}

TEST(Route, OutputMuxWithPolyCut) {
    say("the output mux with TUN over TUP and TLN over TLP, the plan's pairing, where each gate column holds an NMOS "
        "gate on one clock and a PMOS gate on the other with the poly cut between the rows");
    std::string message = error_of([] {
        HandPlaced hand = place_by_hand("layout_output_mux.spice", {0, 0, 1, 1}, {true, true, false, false},
                                        on_grid(5, 1440, 1440), 18);
        for (const std::string &text : hand.fixed.column_text) std::cout << "column: " << text << std::endl;
        if (!route_by_hand(hand)) throw Error("route is unsat");
        check_by_hand(hand);
        std::cout << "compacted to " << hand.placement.sites << " sites" << std::endl;
    });
    if (listed_miss("layout_output_mux_poly_cut")) {
        EXPECT_NE(message, "<no error>") << "the mux with the poly cut routes now; take it off tests/cases/route_misses.txt";
        std::cout << "listed miss: layout_output_mux_poly_cut: " << message << std::endl;
        return;
    }
    EXPECT_EQ(message, "<no error>");
}
