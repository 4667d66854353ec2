// ============================================================================
// refusal.hpp         message of a source that the generator refuses
// ============================================================================
#pragma once

#include <string>

#include <gtest/gtest.h>

#include "build.hpp"

namespace ipcalm {

// The SourceError of building text, or an empty string and a test failure
// where the source builds.
inline std::string build_refusal(const std::string &text) {
    try {
        build_cell(parse_symbolic(text, "inline.sym"));
    } catch (const SourceError &error) {
        return error.what();
    }
    ADD_FAILURE() << "the source was built";
    return "";
}

}  // namespace ipcalm
