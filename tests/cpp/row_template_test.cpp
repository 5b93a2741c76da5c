// dalyx row template reader tests

#include "cases.hpp"
#include "io.hpp"

#include <gtest/gtest.h>

using namespace dalyx;
using namespace dalyx::test;

TEST(RowTemplate, Reads) {
    say("row_template.json reads into nm rectangles and tap contact steps");
    RowTemplate row = read_row_template(case_path("row_template.json"));
    EXPECT_EQ(row.nwell, (Rect{-240, 1750, 720, 4170}));
    EXPECT_EQ(row.psd_top, (Rect{-70, 1760, 550, 3600}));
    EXPECT_EQ(row.psd_bottom, (Rect{-70, -180, 550, 180}));
    EXPECT_EQ(row.tap_bottom, (Rect{0, -150, 480, 150}));
    EXPECT_EQ(row.tap_top, (Rect{0, 3630, 480, 3930}));
    EXPECT_EQ(row.tap_contact_size, 160);
    EXPECT_EQ(row.tap_contact_offset, 160);
    EXPECT_EQ(row.tap_contact_pitch, 480);
    EXPECT_EQ(row.tap_contact_bottom_y, -80);
    EXPECT_EQ(row.tap_contact_top_y, 3700);
}

TEST(RowTemplate, MissingKeyFails) {
    say("a template without tap_top fails naming it");
    std::string message = error_of([] { read_row_template(case_path("row_template_missing.json")); });
    EXPECT_TRUE(contains(message, "key 'tap_top' missing from")) << message;
}

TEST(RowTemplate, GarbledFileFails) {
    say("a truncated template fails naming the file");
    std::string message = error_of([] { read_row_template(case_path("row_template_truncated.json")); });
    EXPECT_TRUE(contains(message, "cannot parse")) << message;
    EXPECT_TRUE(contains(message, "row_template_truncated.json")) << message;
}
