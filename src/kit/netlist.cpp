// Kit SPICE netlist reading and conversion
#include <cstdlib>
#include <cctype>
#include <fstream>
#include <sstream>

#include <fmt/format.h>

#include "common/error.h"
#include "kit/readers.h"

namespace imtide::kit::detail {

std::vector<std::string> split(const std::string& line) {
    std::vector<std::string> words;
    std::istringstream stream(line);
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

namespace {

bool is_keyword(const std::string& line, const std::string& keyword) {
    auto words = split(line);
    return !words.empty() && lower(words[0]) == keyword;
}

bool is_w_parameter(const std::string& word) {
    return word.size() > 2 && (word[0] == 'W' || word[0] == 'w') && word[1] == '=';
}

}  // namespace

std::vector<std::string> connection_words(const std::string& line) {
    std::vector<std::string> words;
    for (const std::string& word : split(line)) {
        if (word[0] == '$' || word.find('=') != std::string::npos || lower(word) == "params:") break;
        words.push_back(word);
    }
    return words;
}

std::map<std::string, SubcktEntry> index_subckts(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(fmt::format("cannot open kit netlist {}", path));

    std::map<std::string, SubcktEntry> index;
    std::string line;
    std::streamoff offset = 0;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.size() > 7 && line[0] == '.' && lower(line.substr(0, 7)) == ".subckt" &&
            std::isspace(static_cast<unsigned char>(line[7]))) {
            auto words = split(line);
            if (words.size() < 2) throw Error(fmt::format("{}:{}: .subckt without a name", path, number));
            auto [found, added] = index.emplace(words[1], SubcktEntry{offset, number});
            if (!added)
                throw Error(fmt::format("{}:{}: subcircuit {} is defined again (first at line {})", path, number,
                                        words[1], found->second.line));
        }
        offset += static_cast<std::streamoff>(line.size()) + 1;
    }
    if (in.bad()) throw Error(fmt::format("{}: read failed", path));
    return index;
}

SubcktText read_subckt(const std::string& path, const std::string& name, const SubcktEntry& entry) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(fmt::format("cannot open kit netlist {}", path));
    in.seekg(entry.offset);

    SubcktText text;
    text.name = name;
    std::string line;
    bool ended = false;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        text.lines.push_back(line);
        if (is_keyword(line, ".ends")) {
            ended = true;
            break;
        }
    }
    auto first = text.lines.empty() ? std::vector<std::string>() : split(text.lines[0]);
    if (first.size() < 2 || lower(first[0]) != ".subckt" || first[1] != name)
        throw Error(fmt::format("{}:{}: index does not point at .subckt {}; the file changed while it was read",
                                path, entry.line, name));
    if (!ended) throw Error(fmt::format("{}:{}: subcircuit {} has no .ends", path, entry.line, name));

    // Collect ports from the .subckt card and its '+' lines
    std::string card = text.lines[0];
    for (std::size_t i = 1; i < text.lines.size() && !text.lines[i].empty() && text.lines[i][0] == '+'; ++i)
        card += " " + text.lines[i].substr(1);
    auto words = connection_words(card);
    text.ports.assign(words.begin() + 2, words.end());
    return text;
}

std::string called_subckt(const std::string& logical_line) {
    auto words = connection_words(logical_line);
    return words.size() >= 2 ? words.back() : std::string();
}

std::string convert_line(const std::string& line, bool in_device) {
    bool device = !line.empty() && (line[0] == 'M' || line[0] == 'm');
    bool continuation = in_device && !line.empty() && line[0] == '+';

    // Raise the extraction's 10 uohm shorts to 1 mohm. Left as they are, they
    // make the matrix so badly conditioned that the operating point of NAND2x1
    // (A = B = 0) and MAJx2 fails in Newton, gmin and source stepping alike.
    if (!line.empty() && (line[0] == 'R' || line[0] == 'r')) {
        auto words = split(line);
        if (words.size() >= 4) {
            char* end = nullptr;
            const double value = std::strtod(words[3].c_str(), &end);
            if (end && *end == '\0' && value > 0 && value < kLeastResistance) {
                std::string raised;
                for (std::size_t i = 0; i < words.size(); ++i)
                    raised += (i ? " " : "") + (i == 3 ? std::string("1e-3") : words[i]);
                return raised;
            }
        }
        return line;
    }
    if (!device && !continuation) return line;

    auto words = split(line);
    std::string converted;
    for (std::size_t i = 0; i < words.size(); ++i) {
        if (is_w_parameter(words[i])) continue;
        if (!converted.empty()) converted += ' ';
        if (device && i == 0) converted += 'N';
        converted += words[i];
    }
    return converted;
}

}  // namespace imtide::kit::detail
