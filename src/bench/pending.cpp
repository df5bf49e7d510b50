// Pending list
#include "bench/pending.h"

#include <cctype>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>

#include <fnmatch.h>

#include <fmt/format.h>

#include "common/error.h"

namespace imtide::bench {

std::vector<PendingRow> read_pending(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(fmt::format("{}: pending list not found", path));
    std::vector<PendingRow> rows;
    std::map<std::string, int> first_line;
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        std::istringstream words(text);
        PendingRow row;
        if (!(words >> row.key) || row.key[0] == '#') continue;
        row.file = path;
        row.line = number;

        // Split the key
        const size_t first = row.key.find(':');
        const size_t second = first == std::string::npos ? std::string::npos : row.key.find(':', first + 1);
        if (first == std::string::npos || first == 0 || first + 1 == row.key.size() || second == first + 1)
            throw Error(fmt::format("{}: line {}: key {} is not NAME:CHECK or NAME:CHECK:ITEM", path, number, row.key));
        row.name = row.key.substr(0, first);
        row.check = row.key.substr(first + 1, second == std::string::npos ? std::string::npos : second - first - 1);
        if (second != std::string::npos) row.item = row.key.substr(second + 1);

        // Take the reason
        std::getline(words, row.reason);
        const size_t start = row.reason.find_first_not_of(" \t");
        row.reason = start == std::string::npos ? "" : row.reason.substr(start);
        while (!row.reason.empty() && std::isspace(static_cast<unsigned char>(row.reason.back()))) row.reason.pop_back();
        if (row.reason.empty()) throw Error(fmt::format("{}: line {}: row {} gives no reason", path, number, row.key));

        // One row a key, and a seed in every draw key, because two draws find the same arcs
        auto [seen, added] = first_line.emplace(row.key, number);
        if (!added)
            throw Error(fmt::format("{}: line {}: row {} is listed twice (first at line {})", path, number, row.key, seen->second));
        static const std::regex seeded(R"(^[0-9]+:.+)");
        if (row.name == "draw" && !std::regex_match(row.item, seeded))
            throw Error(fmt::format("{}: line {}: draw row {} must be draw:CHECK:SEED:ITEM", path, number, row.key));
        rows.push_back(row);
    }
    return rows;
}

const char* noise_check_name(NoiseCheck check) { return check == NoiseCheck::peak ? "noise_peak" : "noise_time"; }

std::map<std::string, NoiseExcuse> noise_excuses(const std::vector<PendingRow>& rows) {
    static const std::regex peak(R"(^up to ([0-9]+(\.[0-9]+)?) mV\b)");
    static const std::regex time(R"(^up to ([0-9]+(\.[0-9]+)?) times its bound\b)");
    std::map<std::string, NoiseExcuse> excuses;
    for (const PendingRow& row : rows) {
        if (row.name != "drivers" && row.name != "pairs") continue;
        const std::string where = fmt::format("{}: line {}", row.file, row.line);
        if (row.check != noise_check_name(NoiseCheck::peak) && row.check != noise_check_name(NoiseCheck::time))
            throw Error(fmt::format("{}: row {} names check {}, which is neither noise_peak nor noise_time", where, row.key,
                                    row.check));
        if (row.item.empty() || row.item.find_first_of("*?[") != std::string::npos)
            throw Error(fmt::format("{}: row {} must name one arc as CELL/CORNER/EDGE[/GROUP] or one pair as AGGRESSOR+VICTIM/CORNER/EDGE[/GROUP]",
                                    where, row.key));
        if ((row.name == "pairs") != (row.item.find('+') != std::string::npos))
            throw Error(fmt::format("{}: row {} puts a {} under {}", where, row.key,
                                    row.item.find('+') != std::string::npos ? "pair" : "single driver", row.name));

        // Read the largest error that the row allows
        const bool is_peak = row.check == noise_check_name(NoiseCheck::peak);
        std::smatch match;
        if (!std::regex_search(row.reason, match, is_peak ? peak : time))
            throw Error(fmt::format("{}: the reason of {} must begin with \"up to X {}\"", where, row.key,
                                    is_peak ? "mV" : "times its bound"));
        if (excuses.count(row.key)) throw Error(fmt::format("{}: row {} is listed twice", where, row.key));
        excuses[row.key] = {row.key, std::strtod(match[1].str().c_str(), nullptr), row.line};
    }
    return excuses;
}

std::string noise_excuse_key(NoiseCheck check, const std::string& aggressor, const std::string& victim,
                             const std::string& corner, const std::string& edge, const std::string& group) {
    const std::string tail = group.empty() ? "" : "/" + group;
    if (aggressor == victim) return fmt::format("drivers:{}:{}/{}/{}{}", noise_check_name(check), aggressor, corner, edge, tail);
    return fmt::format("pairs:{}:{}+{}/{}/{}{}", noise_check_name(check), aggressor, victim, corner, edge, tail);
}

namespace {

bool has_glob(const std::string& text) { return text.find_first_of("*?[") != std::string::npos; }

// Whether a row's NAME covers a configuration or one of its variants
bool covers(const std::string& name, const std::string& configuration) {
    if (fnmatch(name.c_str(), configuration.c_str(), 0) == 0) return true;
    if (name.rfind(configuration + "-", 0) == 0) return true;
    return fnmatch(name.c_str(), (configuration + "-variant").c_str(), 0) == 0;
}

bool names_accuracy_row(std::string item) {
    if (item.rfind("spec.", 0) == 0) item = item.substr(5);
    if (item.empty() || has_glob(item)) return true;
    for (const char* prefix : {"noise", "stage", "path", "heated"})
        if (item.rfind(prefix, 0) == 0) return true;
    return false;
}

}  // namespace

std::vector<std::string> accuracy_rows(const std::vector<PendingRow>& rows, const std::vector<std::string>& configurations) {
    std::vector<std::string> found;
    for (const PendingRow& row : rows) {
        bool own = false;
        for (const std::string& configuration : configurations) own = own || covers(row.name, configuration);
        if (!own) continue;

        // Refuse arcs and reference whole, and spec, goals and bench rows on accuracy
        std::string why;
        if (has_glob(row.check))
            why = "its check is a pattern that can cover arcs, reference or an accuracy row";
        else if (row.check == "arcs" || row.check == "reference")
            why = fmt::format("{} is an accuracy check", row.check);
        else if ((row.check == "spec" || row.check == "goals" || row.check == "bench") && names_accuracy_row(row.item))
            why = row.item.empty() ? fmt::format("it excuses every {} row", row.check)
                                   : fmt::format("{} can name an accuracy row (noise, stage, path, heated shift)", row.item);
        if (!why.empty())
            found.push_back(fmt::format("{}: line {}: row {} may not stand, because {}; an accuracy gate is never pending",
                                        row.file, row.line, row.key, why));
    }
    return found;
}

}  // namespace imtide::bench
