// dalyx test paths and checks
#pragma once

#include "dalyx.hpp"

#include <iostream>
#include <string>

namespace dalyx::test {

inline std::string source_path(const std::string &relative) {
    return std::string(DALYX_SOURCE_DIR) + "/" + relative;
}

inline std::string case_path(const std::string &name) {
    return source_path("tests/cases/" + name);
}

inline void say(const std::string &what) {
    std::cout << "check: " << what << std::endl;
}

// Message of the dalyx::Error that action throws, or a marker when it throws none.
template <typename Action>
std::string error_of(Action action) {
    try {
        action();
    } catch (const Error &error) {
        return error.what();
    }
    return "<no error>";
}

inline bool contains(const std::string &text, const std::string &part) {
    return text.find(part) != std::string::npos;
}

}  // namespace dalyx::test
