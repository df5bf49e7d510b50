// Shared test helpers
#pragma once

#include <filesystem>
#include <functional>
#include <iostream>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <unistd.h>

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

// Liberty groups of a text that open with the given line and close at the
// same indent
inline std::vector<std::string> groups_of(const std::string& text, const std::string& opening, const std::string& indent) {
    std::vector<std::string> groups;
    for (size_t start = text.find(opening); start != std::string::npos; start = text.find(opening, start + 1)) {
        const size_t end = text.find("\n" + indent + "}\n", start);
        groups.push_back(text.substr(start, end == std::string::npos ? std::string::npos : end - start));
    }
    return groups;
}

// Text of one cell group in a Liberty file
inline std::string cell_group(const std::string& text, const std::string& cell) {
    const size_t start = text.find("  cell (" + cell + ") {");
    if (start == std::string::npos) return "";
    const size_t end = text.find("\n  cell (", start + 1);
    return text.substr(start, end == std::string::npos ? std::string::npos : end - start);
}

// Numbers of the values block of a named table inside a group
inline std::vector<double> values_of(const std::string& group, const std::string& table) {
    const size_t start = group.find(table + " (");
    if (start == std::string::npos) throw std::runtime_error("no table " + table);
    const size_t open = group.find("values (", start), close = group.find(");", open);
    if (open == std::string::npos || close == std::string::npos) throw std::runtime_error("no values in " + table);
    std::string body = group.substr(open + 8, close - open - 8);
    for (char& c : body)
        if (c == '"' || c == '\\' || c == '\n') c = ' ';
    std::vector<double> numbers;
    size_t from = 0;
    while (from < body.size()) {
        size_t comma = body.find(',', from);
        if (comma == std::string::npos) comma = body.size();
        numbers.push_back(std::stod(body.substr(from, comma - from)));
        from = comma + 1;
    }
    return numbers;
}

// Scratch folders of one test file under the temporary folder, named with
// the process id, removed after a clean pass and kept for the logs otherwise
class ScratchArea {
public:
    ScratchArea(const std::string& name, const std::string& what)
        : root_(std::filesystem::temp_directory_path() / (name + "_" + std::to_string(getpid()))), what_(what) {
        ::testing::AddGlobalTestEnvironment(new Cleanup(*this));
    }

    const std::filesystem::path& root() const { return root_; }

    // An empty folder of the given name
    std::filesystem::path fresh(const std::string& name) const {
        const std::filesystem::path path = root_ / name;
        std::filesystem::remove_all(path);
        std::filesystem::create_directories(path);
        return path;
    }

private:
    class Cleanup : public ::testing::Environment {
    public:
        explicit Cleanup(const ScratchArea& area) : area_(area) {}
        void TearDown() override {
            if (!std::filesystem::exists(area_.root_)) return;
            if (::testing::UnitTest::GetInstance()->Passed())
                std::filesystem::remove_all(area_.root_);
            else
                std::cout << area_.what_ << " are kept in " << area_.root_.string() << "\n";
        }

    private:
        const ScratchArea& area_;
    };

    std::filesystem::path root_;
    std::string what_;
};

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
