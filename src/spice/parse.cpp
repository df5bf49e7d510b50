// ngspice output parser
#include "spice/spice.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <regex>
#include <sstream>

#include <fmt/format.h>

namespace imtide::spice {

namespace {

struct Block {
    bool began = false;
    bool ended = false;
    bool repeated = false;
    std::vector<std::string> lines;
    std::map<std::string, std::string> end_fields;  // last=, gap=
};

std::string trim(const std::string& text) {
    size_t begin = text.find_first_not_of(" \t\r");
    if (begin == std::string::npos)
        return "";
    size_t end = text.find_last_not_of(" \t\r");
    return text.substr(begin, end - begin + 1);
}

std::string lower(std::string text) {
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string squeeze(const std::string& text) {
    std::istringstream stream(text);
    std::string word, out;
    while (stream >> word)
        out += (out.empty() ? "" : " ") + word;
    return out;
}

bool starts_with(const std::string& text, const std::string& prefix) {
    return text.rfind(prefix, 0) == 0;
}

std::optional<double> number(const std::string& text) {
    if (text.empty())
        return std::nullopt;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size() || !std::isfinite(value))
        return std::nullopt;
    return value;
}

// Circuit title lines repeat the deck's first line, which may hold any word
bool is_title(const std::string& low) {
    return starts_with(low, "circuit:") || starts_with(low, "reset re-loads circuit");
}

bool is_error(const std::string& line) {
    auto low = lower(trim(line));
    if (is_title(low))
        return false;
    return starts_with(low, "error") || starts_with(low, "doanalyses:") ||
           low.find("timestep too small") != std::string::npos || low.find("fatal error") != std::string::npos ||
           low.find("simulation interrupted due to error") != std::string::npos;
}

bool is_abort(const std::string& line) {
    static const std::regex word(R"(\baborted\b)", std::regex::icase);
    auto low = lower(trim(line));
    return !is_title(low) && std::regex_search(low, word);
}

// An error line, with the lines that complete it when it ends in a colon
// (as "Error on line 5 or its substitute:" does)
std::string error_message(const std::vector<std::string>& lines, size_t number) {
    std::string message = squeeze(lines[number]);
    if (message.empty() || message.back() != ':')
        return message;
    for (size_t next = number + 1; next < lines.size() && next <= number + 2; ++next) {
        auto text = squeeze(lines[next]);
        if (text.empty() || starts_with(text, kEchoPrefix))
            break;
        message += " " + text;
    }
    return message;
}

// Cause of failure inside one point's block, or empty
std::string block_failure(const Block& block) {
    std::string first_error;
    std::string previous_error;
    std::string measure_failure;
    bool aborted = false;
    static const std::regex failed_measure(R"(^meas(ure)?\s+\S+\s+(\S+)\s.*failed!$)", std::regex::icase);

    for (size_t number = 0; number < block.lines.size(); ++number) {
        const auto& line = block.lines[number];
        auto text = squeeze(line);
        std::smatch match;
        if (std::regex_match(text, match, failed_measure)) {
            if (measure_failure.empty()) {
                std::string name = lower(match[2].str());
                std::string reason = previous_error;
                auto own = "error: measure " + name + " ";
                if (starts_with(lower(reason), own))
                    reason = reason.substr(own.size());
                measure_failure = fmt::format("measure {} failed", name);
                if (!reason.empty())
                    measure_failure += fmt::format(" ({})", reason);
            }
            continue;
        }
        if (is_abort(line))
            aborted = true;
        if (is_error(line)) {
            previous_error = error_message(block.lines, number);
            if (first_error.empty())
                first_error = previous_error;
        }
    }

    if (aborted)
        return first_error.empty() ? "analysis aborted" : fmt::format("analysis aborted ({})", first_error);
    if (!measure_failure.empty())
        return measure_failure;
    if (!first_error.empty())
        return fmt::format("ngspice reported \"{}\"", first_error);
    return "";
}

// Values that the block prints as "name = value", by lower-case name
std::map<std::string, std::vector<std::string>> printed_values(const Block& block) {
    static const std::regex assignment(R"(^\s*([^\s=]+)\s*=\s*(\S*).*$)");
    std::map<std::string, std::vector<std::string>> values;
    for (const auto& line : block.lines) {
        std::smatch match;
        auto text = trim(line);
        if (std::regex_match(text, match, assignment))
            values[lower(match[1].str())].push_back(match[2].str());
    }
    return values;
}

}  // namespace

std::vector<Result> parse_output(const Deck& deck, const std::string& output, int exit_status) {
    const std::string begin_mark = std::string(kEchoPrefix) + " begin ";
    const std::string end_mark = std::string(kEchoPrefix) + " end ";

    std::map<std::string, size_t> index;
    for (size_t i = 0; i < deck.points.size(); ++i)
        index[deck.points[i].tag] = i;
    std::vector<Block> blocks(deck.points.size());

    std::vector<std::string> lines;
    std::istringstream stream(output);
    for (std::string line; std::getline(stream, line);)
        lines.push_back(line);

    // Sort the lines into blocks
    std::vector<std::string> outside_errors;
    std::string first_error;
    long current = -1;
    for (size_t number = 0; number < lines.size(); ++number) {
        const auto& line = lines[number];
        auto text = trim(line);
        if (is_error(text) && first_error.empty())
            first_error = error_message(lines, number);

        if (starts_with(text, begin_mark)) {
            auto tag = trim(text.substr(begin_mark.size()));
            auto found = index.find(tag);
            if (found == index.end()) {
                outside_errors.push_back(fmt::format("begin echo of unknown point '{}'", tag));
                current = -1;
                continue;
            }
            auto& block = blocks[found->second];
            block.repeated = block.repeated || block.began;
            block.began = true;
            current = static_cast<long>(found->second);
            continue;
        }

        if (starts_with(text, end_mark)) {
            std::istringstream words(text.substr(end_mark.size()));
            std::string tag, field;
            words >> tag;
            if (current < 0 || deck.points[current].tag != tag) {
                outside_errors.push_back(fmt::format("end echo of point '{}' outside its block", tag));
                current = -1;
                continue;
            }
            auto& block = blocks[current];
            block.ended = true;
            while (words >> field) {
                auto equal = field.find('=');
                if (equal != std::string::npos)
                    block.end_fields[field.substr(0, equal)] = field.substr(equal + 1);
            }
            current = -1;
            continue;
        }

        if (current >= 0)
            blocks[current].lines.push_back(line);
        else if (is_error(text) || is_abort(text))
            outside_errors.push_back(error_message(lines, number));
    }

    // Judge every point
    std::vector<Result> results;
    for (size_t i = 0; i < deck.points.size(); ++i) {
        const auto& point = deck.points[i];
        const auto& block = blocks[i];
        Result result;
        result.tag = point.tag;

        std::string cause = block.began ? block_failure(block) : "";
        if (cause.empty() && exit_status != 0)
            cause = first_error.empty() ? fmt::format("ngspice exited with status {}", exit_status)
                                        : fmt::format("ngspice exited with status {} ({})", exit_status, first_error);
        if (cause.empty() && !outside_errors.empty())
            cause = fmt::format("error outside every point: {}", outside_errors.front());
        if (cause.empty() && !block.began)
            cause = "the point never began";
        if (cause.empty() && block.repeated)
            cause = "the point's block appears twice";
        if (cause.empty() && !block.ended)
            cause = "the point never reached its end echo";

        // Check the stop time
        double last_time = 0;
        if (cause.empty() && point.stop_time > 0) {
            auto last = block.end_fields.count("last") ? number(block.end_fields.at("last")) : std::nullopt;
            auto gap = block.end_fields.count("gap") ? number(block.end_fields.at("gap")) : std::nullopt;
            if (!last || !gap)
                cause = "no last time point";
            else if (*gap > point.stop_time * 1e-9)
                cause = fmt::format("stopped at {:.10g} s, short of its stop time {:.10g} s", point.stop_time - *gap,
                                    point.stop_time);
            else
                last_time = point.stop_time - *gap;
        }

        // Collect the expected measures
        std::map<std::string, double> measures;
        if (cause.empty()) {
            auto printed = printed_values(block);
            for (const auto& name : point.expected) {
                auto found = printed.find(lower(name));
                if (found == printed.end()) {
                    cause = fmt::format("measure {} missing", name);
                    break;
                }
                std::vector<double> values;
                for (const auto& text : found->second) {
                    auto value = number(text);
                    if (!value) {
                        cause = fmt::format("measure {} is not numeric ('{}')", name, text);
                        break;
                    }
                    values.push_back(*value);
                }
                if (!cause.empty())
                    break;
                if (std::count(values.begin(), values.end(), values.front()) != static_cast<long>(values.size())) {
                    cause = fmt::format("measure {} printed {} times with different values", name, values.size());
                    break;
                }
                measures[name] = values.front();
            }
        }

        if (cause.empty()) {
            result.ok = true;
            result.measures = measures;
            result.last_time = last_time;
        } else {
            result.failure = fmt::format("deck {}, point {}: {}", deck.name, point.tag, cause);
        }
        results.push_back(result);
    }
    return results;
}

}  // namespace imtide::spice
