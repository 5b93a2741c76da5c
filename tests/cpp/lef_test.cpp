// dalyx LEF writer tests

#include "cases.hpp"
#include "io.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iterator>

using namespace dalyx;
using namespace dalyx::test;

namespace {

Kit site_kit() {
    Kit kit;
    kit.name = "ihp-sg13g2";
    kit.site_width = 480;
    kit.row_height = 3780;
    return kit;
}

CellView small_cell() {
    CellView cell;
    cell.name = "small_cell";
    cell.width = 960;
    cell.height = 3780;
    cell.shapes = {{"metal1_drw", {0, -220, 960, 220}, "VSS"},
                   {"metal1_drw", {0, 3560, 960, 4000}, "VDD"},
                   {"metal1_drw", {705, 605, 865, 3105}, "Y"},
                   {"metal1_pin", {705, 605, 865, 3105}, "Y"},
                   {"metal1_drw", {100, 1500, 400, 1850}, "A"},
                   {"metal1_drw", {100, 1000, 260, 1500}, "A"},
                   {"metal1_drw", {450, 900, 610, 1300}, "n1"},
                   {"metal2_drw", {480, 700, 680, 3000}, "n1"},
                   {"gatpoly_drw", {300, 500, 430, 3000}, "A"}};
    cell.signal_ports = {"A", "Y"};
    cell.output_ports = {"Y"};
    return cell;
}

std::string write_and_read(const CellView &cell, const std::string &name) {
    std::string folder = source_path("build/test");
    std::filesystem::create_directories(folder);
    std::string path = folder + "/" + name;
    write_lef(path, cell, site_kit());
    std::ifstream in(path, std::ios::binary);
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

}  // namespace

TEST(Lef, WritesPinsObstructionsAndSize) {
    say("a two-site cell gives SIZE, INPUT A, OUTPUT Y, the rails and OBS on Metal1 and Metal2");
    const std::string expected =
        "VERSION 5.8 ;\n"
        "BUSBITCHARS \"[]\" ;\n"
        "DIVIDERCHAR \"/\" ;\n"
        "\n"
        "MACRO small_cell\n"
        "  CLASS CORE ;\n"
        "  ORIGIN 0 0 ;\n"
        "  FOREIGN small_cell 0 0 ;\n"
        "  SIZE 0.96 BY 3.78 ;\n"
        "  SYMMETRY X Y ;\n"
        "  SITE CoreSite ;\n"
        "  PIN A\n"
        "    DIRECTION INPUT ;\n"
        "    USE SIGNAL ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0.1 1 0.26 1.5 ;\n"
        "        RECT 0.1 1.5 0.4 1.85 ;\n"
        "    END\n"
        "  END A\n"
        "  PIN Y\n"
        "    DIRECTION OUTPUT ;\n"
        "    USE SIGNAL ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0.705 0.605 0.865 3.105 ;\n"
        "    END\n"
        "  END Y\n"
        "  PIN VDD\n"
        "    DIRECTION INOUT ;\n"
        "    USE POWER ;\n"
        "    SHAPE ABUTMENT ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0 3.56 0.96 4 ;\n"
        "    END\n"
        "  END VDD\n"
        "  PIN VSS\n"
        "    DIRECTION INOUT ;\n"
        "    USE GROUND ;\n"
        "    SHAPE ABUTMENT ;\n"
        "    PORT\n"
        "      LAYER Metal1 ;\n"
        "        RECT 0 -0.22 0.96 0.22 ;\n"
        "    END\n"
        "  END VSS\n"
        "  OBS\n"
        "    LAYER Metal1 ;\n"
        "      RECT 0.45 0.9 0.61 1.3 ;\n"
        "    LAYER Metal2 ;\n"
        "      RECT 0.48 0.7 0.68 3 ;\n"
        "  END\n"
        "END small_cell\n"
        "\n"
        "END LIBRARY\n";
    EXPECT_EQ(write_and_read(small_cell(), "small_cell.lef"), expected);
}

TEST(Lef, ShapeOrderDoesNotMatter) {
    say("reversed shape order gives the same bytes");
    CellView reversed = small_cell();
    std::reverse(reversed.shapes.begin(), reversed.shapes.end());
    EXPECT_EQ(write_and_read(reversed, "reversed.lef"), write_and_read(small_cell(), "forward.lef"));
}

TEST(Lef, PinWithoutMetal1Fails) {
    say("a signal port without Metal1 fails naming it");
    CellView cell = small_cell();
    cell.signal_ports.push_back("B");
    std::string message = error_of([&] { write_and_read(cell, "no_pin.lef"); });
    EXPECT_TRUE(contains(message, "pin 'B'")) << message;
}

TEST(Lef, OffSiteWidthFails) {
    say("a width that is not a whole number of sites fails");
    CellView cell = small_cell();
    cell.width = 1000;
    std::string message = error_of([&] { write_and_read(cell, "off_site.lef"); });
    EXPECT_TRUE(contains(message, "CoreSite")) << message;
}
