// dalyx kit reader tests

#include "cases.hpp"
#include "io.hpp"

#include <gtest/gtest.h>

#include <cstdlib>

using namespace dalyx;
using namespace dalyx::test;

namespace {

KitFiles real_files() {
    if (std::getenv("PDK_ROOT") == nullptr)
        throw Error("PDK_ROOT is not set; the kit tests need the installed kit");
    return find_kit("ihp-sg13g2");
}

}  // namespace

TEST(Kit, ConvertsMicrometresToNanometres) {
    say("to_nm rounds micrometres to whole nanometres");
    EXPECT_EQ(to_nm(0.13), 130);
    EXPECT_EQ(to_nm(0.0049999), 5);
    EXPECT_EQ(to_nm(-0.22), -220);
    EXPECT_EQ(to_nm(3.78), 3780);
}

TEST(Kit, RefusesOtherKit) {
    say("find_kit(\"nokit\") fails naming the kit and the supported one");
    std::string message = error_of([] { find_kit("nokit"); });
    EXPECT_TRUE(contains(message, "kit 'nokit' is not supported")) << message;
    EXPECT_TRUE(contains(message, "ihp-sg13g2")) << message;

    say("read_kit(\"nokit\", ...) fails as well");
    message = error_of([] { read_kit("nokit", KitFiles{}); });
    EXPECT_TRUE(contains(message, "kit 'nokit' is not supported")) << message;
}

TEST(Kit, NeedsPdkRoot) {
    say("find_kit fails clearly without $PDK_ROOT");
    const char *saved = std::getenv("PDK_ROOT");
    std::string value = saved ? saved : "";
    unsetenv("PDK_ROOT");
    std::string message = error_of([] { find_kit("ihp-sg13g2"); });
    if (saved)
        setenv("PDK_ROOT", value.c_str(), 1);
    EXPECT_TRUE(contains(message, "$PDK_ROOT is not set")) << message;
}

TEST(Kit, ReadsInstalledKit) {
    say("the installed kit reads with its known values");
    Kit kit = read_kit("ihp-sg13g2", real_files());
    EXPECT_EQ(kit.name, "ihp-sg13g2");
    EXPECT_TRUE(contains(kit.root, "/ihp-sg13g2")) << kit.root;
    EXPECT_DOUBLE_EQ(kit.rule("Gat_b"), 0.18);
    EXPECT_EQ(kit.rule_nm("Gat_b"), 180);
    EXPECT_EQ(kit.rule_nm("grid"), 5);
    EXPECT_EQ(kit.site_width, 480);
    EXPECT_EQ(kit.row_height, 3780);
    EXPECT_EQ(kit.metal1_pitch, 420);
    EXPECT_EQ(kit.metal2_pitch, 480);
    EXPECT_EQ(kit.metal1_width, 160);
    EXPECT_EQ(kit.metal2_width, 200);
    EXPECT_EQ(kit.via1_size, 190);
    EXPECT_EQ(kit.vss_rail, (Rect{0, -220, 480, 220}));
    EXPECT_EQ(kit.vdd_rail, (Rect{0, 3560, 480, 4000}));
    EXPECT_EQ(kit.layer("metal1_drw"), (LayerId{8, 0}));
    EXPECT_EQ(kit.layer("metal1_text"), (LayerId{8, 25}));
    EXPECT_EQ(kit.layer("prboundary_drw"), (LayerId{189, 0}));

    say("the outline layer is prBoundary.boundary of the kit's layer properties, 189/4, where the kit's cells draw theirs");
    EXPECT_EQ(kit.outline, (LayerId{189, 4}));

    say("an unknown rule or layer fails naming it");
    EXPECT_TRUE(contains(error_of([&] { kit.rule("Gat_zz"); }), "'Gat_zz'"));
    EXPECT_TRUE(contains(error_of([&] { kit.layer("metal9_drw"); }), "'metal9_drw'"));
}

TEST(Kit, MissingRuleFails) {
    say("a rule file without Gat_b fails naming Gat_b and the file");
    KitFiles files = real_files();
    files.rules_json = case_path("rules_missing_gat_b.json");
    std::string message = error_of([&] { read_kit("ihp-sg13g2", files); });
    EXPECT_TRUE(contains(message, "rule 'Gat_b' missing from")) << message;
    EXPECT_TRUE(contains(message, "rules_missing_gat_b.json")) << message;
}

TEST(Kit, GarbledRuleFileFails) {
    say("a truncated rule file fails naming the file");
    KitFiles files = real_files();
    files.rules_json = case_path("rules_truncated.json");
    std::string message = error_of([&] { read_kit("ihp-sg13g2", files); });
    EXPECT_TRUE(contains(message, "cannot parse")) << message;
    EXPECT_TRUE(contains(message, "rules_truncated.json")) << message;
}

TEST(Kit, MissingLayerFails) {
    say("layer definitions without via1_drw fail naming it");
    KitFiles files = real_files();
    files.layers_drc = case_path("layers_missing_via1.drc");
    std::string message = error_of([&] { read_kit("ihp-sg13g2", files); });
    EXPECT_TRUE(contains(message, "layer 'via1_drw' missing from")) << message;
}

TEST(Kit, GarbledLayerFails) {
    say("a broken layer definition fails with its line");
    KitFiles files = real_files();
    files.layers_drc = case_path("layers_garbled.drc");
    std::string message = error_of([&] { read_kit("ihp-sg13g2", files); });
    EXPECT_TRUE(contains(message, "line 3 of")) << message;
    EXPECT_TRUE(contains(message, "layers_garbled.drc")) << message;
}

TEST(Kit, MissingFileFails) {
    say("a missing technology LEF fails naming its path");
    KitFiles files = real_files();
    files.tech_lef = case_path("absent_tech.lef");
    std::string message = error_of([&] { read_kit("ihp-sg13g2", files); });
    EXPECT_TRUE(contains(message, "absent_tech.lef")) << message;
}

TEST(Kit, MissingOutlineLayerFails) {
    say("layer properties without prBoundary.boundary fail naming the layer and the file");
    KitFiles files = real_files();
    files.layer_properties = case_path("layer_properties_no_boundary.lyp");
    std::string message = error_of([&] { read_kit("ihp-sg13g2", files); });
    EXPECT_TRUE(contains(message, "layer 'prBoundary.boundary' missing from")) << message;
    EXPECT_TRUE(contains(message, "layer_properties_no_boundary.lyp")) << message;

    say("an entry of prBoundary.boundary without a source fails as well");
    files.layer_properties = case_path("layer_properties_no_source.lyp");
    message = error_of([&] { read_kit("ihp-sg13g2", files); });
    EXPECT_TRUE(contains(message, "has no source")) << message;

    say("a missing layer properties file fails naming its path");
    files.layer_properties = case_path("absent.lyp");
    message = error_of([&] { read_kit("ihp-sg13g2", files); });
    EXPECT_TRUE(contains(message, "absent.lyp")) << message;
}
