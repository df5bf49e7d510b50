// Deck templates and control loop
#include "spice/spice.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "common/error.h"

namespace imtide::spice {

namespace {

bool is_name_char(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
}

bool is_identifier(const std::string& text) {
    if (text.empty() || std::isdigit(static_cast<unsigned char>(text[0])))
        return false;
    for (char c : text)
        if (!is_name_char(c))
            return false;
    return true;
}

bool is_tag(const std::string& text) {
    if (text.empty())
        return false;
    for (char c : text)
        if (!is_name_char(c) && c != '.' && c != '-')
            return false;
    return true;
}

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

std::string first_word(const std::string& line) {
    std::istringstream stream(line);
    std::string word;
    stream >> word;
    return word;
}

bool is_transient(const Point& point) {
    return lower(first_word(point.analysis)) == "tran";
}

// Check one point before it goes into the loop
void check_point(const Deck& deck, const Point& point) {
    auto where = fmt::format("deck {}, point {}", deck.name, point.tag);
    for (const auto& [name, value] : point.params) {
        if (!is_identifier(name))
            throw Error(fmt::format("{}: parameter name '{}' is not a SPICE identifier", where, name));
        if (!std::isfinite(value))
            throw Error(fmt::format("{}: parameter {} is not finite", where, name));
    }

    if (trim(point.analysis).empty() || point.analysis.find('\n') != std::string::npos)
        throw Error(fmt::format("{}: the analysis must be one line", where));
    if (is_transient(point) && !(point.stop_time > 0))
        throw Error(fmt::format("{}: a transient needs a positive stop time", where));
    if (!is_transient(point) && point.stop_time != 0)
        throw Error(fmt::format("{}: stop time {} given for a '{}' analysis", where, point.stop_time,
                                first_word(point.analysis)));

    for (const auto& line : point.measures)
        if (line.find('\n') != std::string::npos)
            throw Error(fmt::format("{}: measure line '{}' spans lines", where, line));
    for (const auto& name : point.expected)
        if (name.empty() || name.find_first_of(" \t=") != std::string::npos)
            throw Error(fmt::format("{}: expected measure '{}' is not a name", where, name));
}

// Check the netlist part of a deck
void check_netlist(const Deck& deck) {
    if (trim(deck.netlist).empty())
        throw Error(fmt::format("deck {}: empty netlist", deck.name));

    std::istringstream stream(deck.netlist);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        if (number == 1)
            continue;
        auto word = lower(first_word(line));
        if (word == ".control" || word == ".endc" || word == ".end")
            throw Error(fmt::format("deck {}: netlist line {} has {}, which the runner writes itself", deck.name,
                                    number, word));
        bool include = word.rfind(".inc", 0) == 0;
        bool library = word == ".lib";
        if (include || library) {
            std::istringstream rest(line);
            std::string directive, path, section;
            rest >> directive >> path >> section;
            if (library && section.empty())
                continue;
            if (path.size() >= 2 && (path.front() == '"' || path.front() == '\''))
                path = path.substr(1, path.size() - 2);
            if (path.empty() || path[0] != '/')
                throw Error(fmt::format("deck {}: netlist line {} names '{}', which must be an absolute path "
                                        "because every worker runs in its own folder",
                                        deck.name, number, path));
        }
    }
}

}  // namespace

std::string render(const std::string& template_path, const std::map<std::string, std::string>& fields) {
    std::ifstream file(template_path);
    if (!file)
        throw Error(fmt::format("template {}: cannot be read", template_path));
    std::stringstream buffer;
    buffer << file.rdbuf();
    const std::string text = buffer.str();

    std::string out;
    std::set<std::string> used;
    size_t position = 0;
    while (true) {
        size_t open = text.find("{{", position);
        if (open == std::string::npos) {
            out.append(text, position, std::string::npos);
            break;
        }
        out.append(text, position, open - position);
        size_t close = text.find("}}", open + 2);
        int line = 1 + static_cast<int>(std::count(text.begin(), text.begin() + open, '\n'));
        if (close == std::string::npos)
            throw Error(fmt::format("template {}, line {}: '{{{{' has no closing '}}}}'", template_path, line));
        std::string key = trim(text.substr(open + 2, close - open - 2));
        if (!is_identifier(key))
            throw Error(fmt::format("template {}, line {}: field '{}' is not a name", template_path, line, key));
        auto found = fields.find(key);
        if (found == fields.end())
            throw Error(fmt::format("template {}, line {}: no value given for field {}", template_path, line, key));
        out += found->second;
        used.insert(key);
        position = close + 2;
    }

    for (const auto& [key, value] : fields)
        if (!used.count(key))
            throw Error(fmt::format("template {}: value given for {}, which the template does not use",
                                    template_path, key));
    return out;
}

std::string deck_text(const Deck& deck) {
    check_netlist(deck);
    std::set<std::string> tags;
    for (const auto& point : deck.points) {
        if (!is_tag(point.tag))
            throw Error(fmt::format("deck {}: point tag '{}' must use only letters, digits, '_', '.' and '-'",
                                    deck.name, point.tag));
        if (!tags.insert(point.tag).second)
            throw Error(fmt::format("deck {}: point tag {} is used twice", deck.name, point.tag));
        check_point(deck, point);
    }
    if (deck.points.empty())
        throw Error(fmt::format("deck {}: no points to run", deck.name));

    std::string text = deck.netlist;
    if (text.back() != '\n')
        text += '\n';

    text += ".control\n";
    text += "set num_threads=1\n";
    for (const auto& point : deck.points) {
        text += fmt::format("echo \"{} begin {}\"\n", kEchoPrefix, point.tag);

        // Set the point's parameters
        for (const auto& [name, value] : point.params)
            text += fmt::format("alterparam {}={}\n", name, value);
        if (!point.params.empty())
            text += "reset\n";

        // Run and measure
        text += trim(point.analysis) + "\n";
        for (const auto& line : point.measures)
            text += line + "\n";

        // Report the end of the point
        if (is_transient(point)) {
            // echo prints six digits, so the gap to the stop time is echoed as
            // well to judge a stop short of it to 1e-9
            text += "let imtide_last = time[length(time)-1]\n";
            text += fmt::format("let imtide_gap = {} - imtide_last\n", point.stop_time);
            text += fmt::format("echo \"{} end {} last=$&imtide_last gap=$&imtide_gap\"\n", kEchoPrefix,
                                point.tag);
        } else {
            text += fmt::format("echo \"{} end {}\"\n", kEchoPrefix, point.tag);
        }
        text += "destroy all\n";
    }
    text += ".endc\n";
    text += ".end\n";
    return text;
}

}  // namespace imtide::spice
