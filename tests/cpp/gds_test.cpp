// dalyx GDS writer tests

#include "cases.hpp"
#include "io.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <sstream>

using namespace dalyx;
using namespace dalyx::test;

namespace {

Kit small_kit() {
    Kit kit;
    kit.name = "ihp-sg13g2";
    kit.layers = {{"gatpoly_drw", {5, 0}},  {"metal1_drw", {8, 0}},  {"metal1_text", {8, 25}},
                  {"metal2_drw", {10, 0}},  {"prboundary_drw", {189, 0}}};
    kit.outline = {189, 4};
    return kit;
}

CellView small_cell() {
    CellView cell;
    cell.name = "roundtrip_cell";
    cell.width = 960;
    cell.height = 3780;
    cell.shapes = {{"metal1_drw", {0, -220, 960, 220}, "VSS"},
                   {"metal1_drw", {100, 1000, 260, 2000}, "A"},
                   {"gatpoly_drw", {300, 500, 430, 3000}, "A"},
                   {"metal2_drw", {-50, 100, 150, 900}, "n1"}};
    cell.labels = {{"metal1_text", 180, 1500, "A"}};
    return cell;
}

std::string read_bytes(const std::string &path) {
    std::ifstream in(path, std::ios::binary);
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

std::string output_folder() {
    std::string folder = source_path("build/test");
    std::filesystem::create_directories(folder);
    return folder;
}

}  // namespace

TEST(Gds, RoundTripThroughKlayout) {
    std::string gds = output_folder() + "/roundtrip.gds";
    std::string listing = output_folder() + "/roundtrip.txt";
    std::filesystem::remove(listing);
    say("write " + gds);
    write_gds(gds, small_cell(), small_kit());

    // Read it back with KLayout
    const char *python = std::getenv("PYTHON_EXE");
    ASSERT_NE(python, nullptr) << "PYTHON_EXE is not set; the round trip needs KLayout's Python module";
    std::string command = std::string("\"") + python + "\" \"" + source_path("tests/gds_roundtrip.py") + "\" \"" +
                          gds + "\" \"" + listing + "\"";
    say("run " + command);
    ASSERT_EQ(std::system(command.c_str()), 0) << "gds_roundtrip.py failed";

    std::vector<std::string> expected = {
        "cell roundtrip_cell",    "dbu 0.001",          "8/0 0 -220 960 220", "8/0 100 1000 260 2000",
        "5/0 300 500 430 3000",   "10/0 -50 100 150 900", "8/25 TEXT A 180 1500", "189/4 0 0 960 3780",
    };
    std::sort(expected.begin(), expected.end());

    std::vector<std::string> actual;
    std::ifstream in(listing);
    ASSERT_TRUE(in) << "no listing at " << listing;
    for (std::string line; std::getline(in, line);)
        actual.push_back(line);

    say("every rectangle, text, the outline on prBoundary.boundary (189/4) and the 1 nm unit come back as written");
    EXPECT_EQ(actual, expected);
}

TEST(Gds, EqualInputGivesEqualBytes) {
    say("two writes of one cell give the same bytes");
    std::string first = output_folder() + "/repeat_first.gds";
    std::string second = output_folder() + "/repeat_second.gds";
    write_gds(first, small_cell(), small_kit());
    write_gds(second, small_cell(), small_kit());
    std::string bytes = read_bytes(first);
    ASSERT_FALSE(bytes.empty());
    EXPECT_EQ(bytes, read_bytes(second));

    say("the stream starts with HEADER 600 and holds UNITS 1e-3 and 1e-9 as 8-byte reals");
    EXPECT_EQ(bytes.substr(0, 6), std::string("\x00\x06\x00\x02\x02\x58", 6));

    // The doubles nearest 1e-3 and 1e-9 fit the 56-bit fraction exactly; writers that truncate give A7EF and 5A51.
    const std::string units("\x00\x14\x03\x05"
                            "\x3E\x41\x89\x37\x4B\xC6\xA7\xF0"
                            "\x39\x44\xB8\x2F\xA0\x9B\x5A\x54",
                            20);
    EXPECT_NE(bytes.find(units), std::string::npos);
    EXPECT_EQ(bytes.substr(bytes.size() - 4), std::string("\x00\x04\x04\x00", 4));
}

TEST(Gds, UnknownLayerFails) {
    say("a shape on a layer the kit does not define fails naming the layer");
    CellView cell = small_cell();
    cell.shapes.push_back({"metal9_drw", {0, 0, 100, 100}, ""});
    std::string message = error_of([&] { write_gds(output_folder() + "/unknown_layer.gds", cell, small_kit()); });
    EXPECT_TRUE(contains(message, "'metal9_drw'")) << message;
}
