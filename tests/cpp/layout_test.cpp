// dalyx place, route and solver tests

#include "cases.hpp"
#include "io.hpp"
#include "layout.hpp"

#include <gtest/gtest.h>
#include <unistd.h>

#include <sys/wait.h>

#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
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

// Run fold, group, place and route, and draw; then check pins, Metal1 and poly.
void lay_out_and_check(const std::string &spice) {
    auto start = std::chrono::steady_clock::now();
    Stages s = prepare(spice, "layout_options.toml");
    SolverLog log;
    RouteStage route_stage = [&](const std::vector<Terminal> &terms, const Placement &placement,
                                 Routing &routing) {
        return route(terms, placement, s.cell, s.plan, s.kit, s.options, log, routing);
    };
    LayoutResult layout = place_and_route(s.fingers, s.groups, s.cell, s.plan, s.kit, s.options, log,
                                          route_stage);
    CellView view = draw(s.fingers, layout.placement, layout.terms, layout.routing, s.cell, s.plan, s.row,
                         s.kit);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << "time: " << s.cell.name << " laid out in " << seconds << " s, " << layout.placement.sites
              << " sites, " << layout.widenings << " widenings, " << log.calls.size() << " z3 calls"
              << std::endl;

    say(s.cell.name + ": every signal port has a pin");
    for (const std::string &port : s.cell.ports) {
        if (is_supply(port)) continue;
        EXPECT_EQ(layout.routing.pins.count(port), 1u) << "port " << port;
    }

    say(s.cell.name + ": every port net has Metal1");
    for (const std::string &port : s.cell.ports) {
        bool found = false;
        for (const Shape &shape : view.shapes)
            if (shape.layer == "metal1_drw" && shape.net == port) found = true;
        EXPECT_TRUE(found) << "no metal1_drw shape carries net " << port;
    }

    std::vector<Shape> poly;
    for (const Shape &shape : view.shapes)
        if (shape.layer == "gatpoly_drw") poly.push_back(shape);
    ASSERT_FALSE(poly.empty()) << "no gatpoly_drw shapes drawn";
    for (const Shape &shape : poly) EXPECT_FALSE(shape.net.empty()) << "gatpoly_drw without a net " << describe(shape);

    Coord gat_b = s.kit.rule_nm("Gat_b");
    say(s.cell.name + ": poly of different nets keeps Gat_b = " + std::to_string(gat_b) + " nm");
    for (size_t a = 0; a < poly.size(); ++a)
        for (size_t b = a + 1; b < poly.size(); ++b) {
            if (poly[a].net == poly[b].net) continue;
            auto [gap_x, gap_y] = gaps(poly[a].rect, poly[b].rect);
            double space = std::hypot(static_cast<double>(std::max<Coord>(gap_x, 0)),
                                      static_cast<double>(std::max<Coord>(gap_y, 0)));
            EXPECT_GE(space, static_cast<double>(gat_b))
                << describe(poly[a]) << " and " << describe(poly[b]) << " are " << space << " nm apart";
        }

    say(s.cell.name + ": no poly shapes of different nets overlap or touch");
    for (size_t a = 0; a < poly.size(); ++a)
        for (size_t b = a + 1; b < poly.size(); ++b) {
            if (poly[a].net == poly[b].net) continue;
            auto [gap_x, gap_y] = gaps(poly[a].rect, poly[b].rect);
            EXPECT_TRUE(gap_x > 0 || gap_y > 0)
                << describe(poly[a]) << " and " << describe(poly[b]) << " overlap or touch";
        }
}

std::string dalyx_binary() {
    std::string path = source_path("build/cmake/dalyx");
    if (!std::filesystem::exists(path)) throw Error("the dalyx program is missing: " + path);
    return path;
}

}  // namespace

TEST(Layout, Inverter) {
    lay_out_and_check("layout_inverter.spice");
}

TEST(Layout, SeriesStack) {
    lay_out_and_check("layout_nand2.spice");
}

TEST(Layout, CrossCoupledPair) {
    lay_out_and_check("layout_cross_coupled.spice");
}

TEST(Layout, PinOnLoneGate) {
    lay_out_and_check("layout_lone_gate.spice");
}

TEST(Solver, TinyPlaceRlimitIsUndecided) {
    say("place with place_rlimit = 1 throws dalyx::Undecided");
    Stages s = prepare("layout_inverter.spice", "layout_options_tiny_rlimit.toml");
    ASSERT_EQ(s.options.place_rlimit, 1);
    SolverLog log;
    try {
        place(s.fingers, s.groups, s.cell, s.plan, s.kit, s.options, 0, log);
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

TEST(Solver, WideningStopsAfterFour) {
    say("a route that always answers false places 1 + 4 times, one slot wider each time, then fails");
    Stages s = prepare("layout_inverter.spice", "layout_options.toml");
    // Five placements of the inverter need room for its fewest slots plus four
    s.options.max_sites = 16;
    SolverLog log;
    std::vector<int> slots;
    RouteStage refuse = [&](const std::vector<Terminal> &, const Placement &placement, Routing &) {
        slots.push_back(placement.slots);
        return false;
    };
    std::string message = error_of(
        [&] { place_and_route(s.fingers, s.groups, s.cell, s.plan, s.kit, s.options, log, refuse); });
    std::ostringstream seen;
    for (int count : slots) seen << " " << count;
    std::cout << "slots of each placement:" << seen.str() << std::endl;
    ASSERT_EQ(slots.size(), static_cast<size_t>(1 + max_widenings));
    for (size_t i = 1; i < slots.size(); ++i)
        EXPECT_EQ(slots[i], slots[i - 1] + 1) << "placement " << i << " of" << seen.str();
    EXPECT_TRUE(contains(message, "widenings")) << message;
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
