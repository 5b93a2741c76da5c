// dalyx cell options reader

#include "io.hpp"

#include <toml++/toml.hpp>

#include <limits>
#include <optional>
#include <set>
#include <sstream>

namespace dalyx {

namespace {

// An integer key; a missing optional key keeps fallback.
std::int64_t integer(const toml::table &table, const std::string &key, bool required,
                     std::int64_t fallback, std::int64_t least, std::int64_t most, const std::string &path) {
    const toml::node *node = table.get(key);
    if (node == nullptr) {
        if (required)
            throw Error("key '" + key + "' missing from " + path);
        return fallback;
    }
    std::optional<std::int64_t> value = node->value_exact<std::int64_t>();
    if (!value)
        throw Error("key '" + key + "' in " + path + " is not an integer");
    if (*value < least || *value > most)
        throw Error("key '" + key + "' in " + path + " is " + std::to_string(*value) + ", outside " +
                    std::to_string(least) + " ... " + std::to_string(most));
    return *value;
}

}  // namespace

Options read_options(const std::string &path) {
    toml::table table;
    try {
        table = toml::parse_file(path);
    } catch (const toml::parse_error &error) {
        std::ostringstream message;
        message << "cannot parse " << path << ": " << error.description() << " at line "
                << error.source().begin.line;
        throw Error(message.str());
    }

    // Reject keys that the program does not know, so that a misspelt key is not ignored.
    const std::set<std::string> known = {"max_sites", "place_rlimit", "route_rlimit", "compact_rlimit", "tighten_steps",
                                           "seed", "unpaired_gates", "strip_crossings", "relevancy"};
    for (const auto &[key, node] : table)
        if (known.count(std::string(key.str())) == 0)
            throw Error("unknown key '" + std::string(key.str()) + "' in " + path);

    const std::int64_t most = std::numeric_limits<std::int64_t>::max();
    const std::int64_t most_int = std::numeric_limits<int>::max();
    const std::int64_t most_unsigned = std::numeric_limits<unsigned>::max();

    Options options;
    options.max_sites = static_cast<int>(integer(table, "max_sites", true, 0, 1, most_int, path));
    options.place_rlimit = integer(table, "place_rlimit", true, 0, 1, most, path);
    options.route_rlimit = integer(table, "route_rlimit", true, 0, 1, most, path);
    options.compact_rlimit = integer(table, "compact_rlimit", true, 0, 1, most, path);
    options.tighten_steps = static_cast<int>(integer(table, "tighten_steps", false, 4, 0, most_int, path));
    options.unpaired_gates = static_cast<int>(integer(table, "unpaired_gates", false, most_int, 0, most_int, path));
    options.seed = static_cast<unsigned>(integer(table, "seed", false, 1, 0, most_unsigned, path));
    options.strip_crossings = static_cast<int>(integer(table, "strip_crossings", false, 0, 0, most_int, path));
    options.relevancy = static_cast<unsigned>(integer(table, "relevancy", false, 2, 0, 2, path));
    return options;
}

}  // namespace dalyx
