// dalyx schematic reader tests

#include "cases.hpp"
#include "io.hpp"

#include <gtest/gtest.h>

using namespace dalyx;
using namespace dalyx::test;

TEST(Schematic, ReadsInverter) {
    say("inverter.spice reads with its ports, devices and sizes in nm");
    Schematic schematic = read_schematic(case_path("inverter.spice"));
    EXPECT_EQ(schematic.name, "inverter");
    EXPECT_EQ(schematic.ports, (std::vector<std::string>{"Y", "A", "VDD", "VSS"}));
    ASSERT_EQ(schematic.devices.size(), 2u);

    const Device &n = schematic.devices[0];
    EXPECT_EQ(n.name, "XMN1");
    EXPECT_EQ(n.type, Channel::N);
    EXPECT_EQ(n.drain, "Y");
    EXPECT_EQ(n.gate, "A");
    EXPECT_EQ(n.source, "VSS");
    EXPECT_EQ(n.bulk, "VSS");
    EXPECT_EQ(n.w, 740);
    EXPECT_EQ(n.l, 130);
    EXPECT_EQ(n.ng, 1);

    say("the PMOS line with a continuation, plain metres and an upper-case model reads");
    const Device &p = schematic.devices[1];
    EXPECT_EQ(p.name, "MMP1");
    EXPECT_EQ(p.type, Channel::P);
    EXPECT_EQ(p.bulk, "VDD");
    EXPECT_EQ(p.w, 1120);
    EXPECT_EQ(p.l, 130);
    EXPECT_EQ(p.ng, 2);
}

TEST(Schematic, GarbledLineFails) {
    say("a device line with too few nodes fails with its line");
    std::string message = error_of([] { read_schematic(case_path("garbled.spice")); });
    EXPECT_TRUE(contains(message, "too few nodes in line 4 of")) << message;
    EXPECT_TRUE(contains(message, "garbled.spice")) << message;
}

TEST(Schematic, UnknownDeviceFails) {
    say("a subcircuit of another model fails as an unknown device");
    std::string message = error_of([] { read_schematic(case_path("unknown_device.spice")); });
    EXPECT_TRUE(contains(message, "unknown device 'XR1' in line 4 of")) << message;

    say("a capacitor element fails as an unknown device");
    message = error_of([] { read_schematic(case_path("capacitor.spice")); });
    EXPECT_TRUE(contains(message, "unknown device 'C1' in line 4 of")) << message;
}

TEST(Schematic, BadNumberFails) {
    say("a width with an unknown scale fails with its line");
    std::string message = error_of([] { read_schematic(case_path("bad_number.spice")); });
    EXPECT_TRUE(contains(message, "bad number '0.74q' in line 3 of")) << message;
}

TEST(Schematic, MissingEndsFails) {
    say("a .subckt without .ends fails naming the .subckt line");
    std::string message = error_of([] { read_schematic(case_path("missing_ends.spice")); });
    EXPECT_TRUE(contains(message, ".ends missing")) << message;
    EXPECT_TRUE(contains(message, "line 2 of")) << message;
}

TEST(Schematic, MultiplierFails) {
    say("m=2 fails");
    std::string message = error_of([] { read_schematic(case_path("multiplier.spice")); });
    EXPECT_TRUE(contains(message, "m=2")) << message;
    EXPECT_TRUE(contains(message, "line 3 of")) << message;
}

TEST(Schematic, MissingFileFails) {
    say("a missing netlist fails naming it");
    std::string message = error_of([] { read_schematic(case_path("absent.spice")); });
    EXPECT_TRUE(contains(message, "absent.spice")) << message;
}
