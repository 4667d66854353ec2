// ============================================================================
// refusal.hpp         refusals and edits of inline test sources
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

// text with its first from replaced by to, and a test failure where from is missing
inline std::string with(std::string text, const std::string &from, const std::string &to) {
    const std::size_t at = text.find(from);
    if (at == std::string::npos) {
        ADD_FAILURE() << "no '" << from << "' in the source";
        return text;
    }
    return text.replace(at, from.size(), to);
}

inline Cell placed_text(const std::string &text) { return place_cell(parse_symbolic(text, "inline.sym")); }

}  // namespace ipcalm
