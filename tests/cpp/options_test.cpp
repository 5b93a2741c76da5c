// dalyx options reader tests

#include "cases.hpp"
#include "io.hpp"

#include <gtest/gtest.h>

using namespace dalyx;
using namespace dalyx::test;

TEST(Options, ReadsWithDefaults) {
    say("options.toml reads; tighten_steps takes its default 4");
    Options options = read_options(case_path("options.toml"));
    EXPECT_EQ(options.max_sites, 12);
    EXPECT_EQ(options.place_rlimit, 50000000);
    EXPECT_EQ(options.route_rlimit, 80000000);
    EXPECT_EQ(options.compact_rlimit, 50000000);
    EXPECT_EQ(options.tighten_steps, 4);
    EXPECT_EQ(options.seed, 7u);
}

TEST(Options, MissingKeyFails) {
    say("a file without route_rlimit fails naming it");
    std::string message = error_of([] { read_options(case_path("options_missing_key.toml")); });
    EXPECT_TRUE(contains(message, "key 'route_rlimit' missing from")) << message;
}

TEST(Options, MissingCompactRlimitFails) {
    say("a file without compact_rlimit fails naming it");
    std::string message = error_of([] { read_options(case_path("options_missing_compact.toml")); });
    EXPECT_TRUE(contains(message, "key 'compact_rlimit' missing from")) << message;
}

TEST(Options, WrongTypeFails) {
    say("max_sites given as text fails naming it");
    std::string message = error_of([] { read_options(case_path("options_wrong_type.toml")); });
    EXPECT_TRUE(contains(message, "key 'max_sites'")) << message;
    EXPECT_TRUE(contains(message, "not an integer")) << message;
}

TEST(Options, UnknownKeyFails) {
    say("a misspelt key fails naming it");
    std::string message = error_of([] { read_options(case_path("options_unknown_key.toml")); });
    EXPECT_TRUE(contains(message, "unknown key 'tighten_step'")) << message;
}

TEST(Options, GarbledFileFails) {
    say("a file that is not TOML fails naming it");
    std::string message = error_of([] { read_options(case_path("garbled.spice")); });
    EXPECT_TRUE(contains(message, "cannot parse")) << message;
    EXPECT_TRUE(contains(message, "garbled.spice")) << message;
}

TEST(Options, UnpairedGatesBound) {
    say("unpaired_gates reads when given and leaves place unbounded when absent");
    EXPECT_EQ(read_options(case_path("options_unpaired.toml")).unpaired_gates, 3);
    EXPECT_GT(read_options(case_path("options.toml")).unpaired_gates, 1000000);

    say("a negative unpaired_gates fails naming it");
    std::string message = error_of([] { read_options(case_path("options_unpaired_negative.toml")); });
    EXPECT_TRUE(contains(message, "unpaired_gates")) << message;
}

TEST(Options, StripCrossingsBound) {
    say("strip_crossings reads when given and is 0 when absent");
    EXPECT_EQ(read_options(case_path("options_crossings.toml")).strip_crossings, 2);
    EXPECT_EQ(read_options(case_path("options.toml")).strip_crossings, 0);

    say("a negative strip_crossings fails naming it");
    std::string message = error_of([] { read_options(case_path("options_crossings_negative.toml")); });
    EXPECT_TRUE(contains(message, "strip_crossings")) << message;
}

TEST(Options, RelevancyBound) {
    say("relevancy reads when given and is z3's default 2 when absent");
    EXPECT_EQ(read_options(case_path("options_relevancy.toml")).relevancy, 0u);
    EXPECT_EQ(read_options(case_path("options.toml")).relevancy, 2u);

    say("a relevancy of 3, one past z3's largest level, fails naming it");
    std::string message = error_of([] { read_options(case_path("options_relevancy_past.toml")); });
    EXPECT_TRUE(contains(message, "relevancy")) << message;
}
