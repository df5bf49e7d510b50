// Shared test helpers
#pragma once

#include <functional>
#include <iostream>
#include <optional>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "common/error.h"

namespace imtide::testing {

// Message of the imtide::Error that an action throws, if it throws one
inline std::optional<std::string> error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const imtide::Error& error) {
        return std::string(error.what());
    }
    return std::nullopt;
}

}  // namespace imtide::testing

// Expect the call to throw an imtide::Error whose message holds every given part
#define EXPECT_ERROR_NAMING(call, ...)                                                                  \
    do {                                                                                                \
        auto message = ::imtide::testing::error_of([&] { call; });                                      \
        ASSERT_TRUE(message.has_value()) << #call << " did not throw";                                  \
        std::cout << "  error: " << *message << "\n";                                                   \
        for (const std::string& part : std::vector<std::string>{__VA_ARGS__})                           \
            EXPECT_NE(message->find(part), std::string::npos) << "'" << part << "' not in: " << *message; \
    } while (0)
