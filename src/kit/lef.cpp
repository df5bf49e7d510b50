// LEF readers
#include <algorithm>
#include <cctype>
#include <fstream>
#include <optional>
#include <set>

#include <fmt/format.h>

#include "common/error.h"
#include "kit/readers.h"

namespace imtide::kit {

using detail::LefToken;
using detail::parse_number;

namespace detail {

std::vector<LefToken> tokenize_lef(const std::string& path, const std::string& what) {
    std::ifstream in(path);
    if (!in) throw Error(fmt::format("cannot open {} {}", what, path));

    std::vector<LefToken> tokens;
    std::string line;
    int number = 0;
    int quote_line = 0;
    bool in_quote = false;
    while (std::getline(in, line)) {
        ++number;
        std::string word;
        auto flush = [&] {
            if (!word.empty()) tokens.push_back({word, number});
            word.clear();
        };
        for (std::size_t i = 0; i < line.size(); ++i) {
            char c = line[i];
            if (in_quote) {
                if (c == '\\') ++i;
                else if (c == '"') in_quote = false;
                continue;
            }
            if (c == '"') {
                flush();
                in_quote = true;
                quote_line = number;
            } else if (c == '#') {
                break;
            } else if (std::isspace(static_cast<unsigned char>(c))) {
                flush();
            } else if (c == ';') {
                flush();
                tokens.push_back({";", number});
            } else {
                word += c;
            }
        }
        flush();
    }
    if (in_quote) throw Error(fmt::format("{}:{}: quoted string is never closed", path, quote_line));
    return tokens;
}

}  // namespace detail

namespace {

using Statement = std::vector<LefToken>;

struct LayerBlock {
    int line = 0;
    std::vector<Statement> statements;
};

// Take tokens up to the next ';' and step past it
Statement take_statement(const std::vector<LefToken>& tokens, std::size_t& index) {
    Statement statement;
    while (index < tokens.size() && tokens[index].text != ";") statement.push_back(tokens[index++]);
    if (index < tokens.size()) ++index;
    return statement;
}

// Skip to "END <name>" and step past it
void skip_block(const std::vector<LefToken>& tokens, std::size_t& index, const std::string& name) {
    while (index + 1 < tokens.size() && !(tokens[index].text == "END" && tokens[index + 1].text == name)) ++index;
    index = std::min(index + 2, tokens.size());
}

std::map<std::string, LayerBlock> layer_blocks(const std::vector<LefToken>& tokens) {
    static const std::set<std::string> keyword_blocks = {"PROPERTYDEFINITIONS", "UNITS", "SPACING",
                                                         "BEOL", "DIELECTRIC", "IRDROP"};
    static const std::set<std::string> named_blocks = {"VIA", "VIARULE", "SITE", "MACRO",
                                                       "NONDEFAULTRULE", "ARRAY"};
    std::map<std::string, LayerBlock> blocks;
    std::size_t i = 0;
    while (i < tokens.size()) {
        const std::string& word = tokens[i].text;
        if (word == "END" && i + 1 < tokens.size() && tokens[i + 1].text == "LIBRARY") break;

        if (keyword_blocks.count(word)) {
            ++i;
            skip_block(tokens, i, word);
        } else if (named_blocks.count(word) && i + 1 < tokens.size()) {
            std::string name = tokens[i + 1].text;
            i += 2;
            skip_block(tokens, i, name);
        } else if (word == "LAYER" && i + 2 < tokens.size() && tokens[i + 2].text != ";") {
            LayerBlock block;
            block.line = tokens[i].line;
            std::string name = tokens[i + 1].text;
            i += 2;
            while (i < tokens.size() && !(tokens[i].text == "END" && i + 1 < tokens.size() && tokens[i + 1].text == name)) {
                Statement statement = take_statement(tokens, i);
                if (!statement.empty()) block.statements.push_back(std::move(statement));
            }
            i = std::min(i + 2, tokens.size());
            blocks.emplace(name, std::move(block));
        } else {
            ++i;
        }
    }
    return blocks;
}

double number_at(const std::string& path, const std::string& layer, const std::string& keyword, const LefToken& token) {
    double value = 0;
    if (!parse_number(token.text, value))
        throw Error(fmt::format("{}:{}: layer {} {} '{}' is not a number", path, token.line, layer, keyword, token.text));
    return value;
}

// Spacing for the narrowest width at the shortest parallel run length
double table_spacing(const std::string& path, const std::string& layer, const Statement& statement) {
    std::vector<double> run_lengths;
    std::size_t i = 2;
    while (i < statement.size() && statement[i].text != "WIDTH")
        run_lengths.push_back(number_at(path, layer, "PARALLELRUNLENGTH", statement[i++]));
    if (run_lengths.empty())
        throw Error(fmt::format("{}:{}: layer {} SPACINGTABLE has no PARALLELRUNLENGTH values", path, statement[0].line, layer));

    std::size_t shortest = std::min_element(run_lengths.begin(), run_lengths.end()) - run_lengths.begin();
    std::optional<double> narrowest_width;
    double spacing = 0;
    while (i < statement.size()) {
        const LefToken& row = statement[i];
        if (i + 2 + run_lengths.size() > statement.size())
            throw Error(fmt::format("{}:{}: layer {} SPACINGTABLE row is short of {} values", path, row.line, layer, run_lengths.size()));
        double width = number_at(path, layer, "SPACINGTABLE WIDTH", statement[i + 1]);
        std::vector<double> values;
        for (std::size_t k = 0; k < run_lengths.size(); ++k)
            values.push_back(number_at(path, layer, "SPACINGTABLE", statement[i + 2 + k]));
        if (!narrowest_width || width < *narrowest_width) {
            narrowest_width = width;
            spacing = values[shortest];
        }
        i += 2 + run_lengths.size();
        if (i < statement.size() && statement[i].text != "WIDTH")
            throw Error(fmt::format("{}:{}: layer {} SPACINGTABLE row has more than {} values", path, statement[i].line, layer, run_lengths.size()));
    }
    if (!narrowest_width)
        throw Error(fmt::format("{}:{}: layer {} SPACINGTABLE has no WIDTH rows", path, statement[0].line, layer));
    return spacing;
}

LayerGeometry read_layer(const std::string& path, const std::string& name, const LayerBlock& block) {
    std::optional<double> width, spacing, table, pitch_x, pitch_y;
    std::optional<std::string> direction;
    int pitch_line = 0;

    auto once = [&](const auto& seen, const Statement& statement) {
        if (seen)
            throw Error(fmt::format("{}:{}: layer {} gives {} twice", path, statement[0].line, name, statement[0].text));
    };

    for (const Statement& statement : block.statements) {
        const std::string& keyword = statement[0].text;
        if (keyword == "DIRECTION" && statement.size() == 2) {
            if (direction && *direction != statement[1].text)
                throw Error(fmt::format("{}:{}: layer {} has DIRECTION {} after {}", path, statement[0].line, name,
                                        statement[1].text, *direction));
            direction = statement[1].text;
        } else if (keyword == "WIDTH") {
            if (statement.size() != 2)
                throw Error(fmt::format("{}:{}: layer {} WIDTH needs one value", path, statement[0].line, name));
            once(width, statement);
            width = number_at(path, name, "WIDTH", statement[1]);
        } else if (keyword == "SPACING" && statement.size() == 2) {
            once(spacing, statement);
            spacing = number_at(path, name, "SPACING", statement[1]);
        } else if (keyword == "SPACINGTABLE" && statement.size() > 1 && statement[1].text == "PARALLELRUNLENGTH") {
            once(table, statement);
            table = table_spacing(path, name, statement);
        } else if (keyword == "PITCH") {
            if (statement.size() != 2 && statement.size() != 3)
                throw Error(fmt::format("{}:{}: layer {} PITCH needs one or two values", path, statement[0].line, name));
            once(pitch_x, statement);
            pitch_x = number_at(path, name, "PITCH", statement[1]);
            pitch_y = statement.size() == 3 ? number_at(path, name, "PITCH", statement[2]) : *pitch_x;
            pitch_line = statement[0].line;
        }
    }

    if (!width) throw Error(fmt::format("{}: layer {} has no WIDTH", path, name));
    if (!spacing && !table) throw Error(fmt::format("{}: layer {} has no SPACING or SPACINGTABLE PARALLELRUNLENGTH", path, name));
    if (!pitch_x) throw Error(fmt::format("{}: layer {} has no PITCH", path, name));

    // Pick the pitch across the routing direction
    double pitch = *pitch_x;
    if (*pitch_x != *pitch_y) {
        if (!direction)
            throw Error(fmt::format("{}:{}: layer {} has two PITCH values but no DIRECTION", path, pitch_line, name));
        if (*direction == "HORIZONTAL") pitch = *pitch_y;
        else if (*direction != "VERTICAL")
            throw Error(fmt::format("{}: layer {} has DIRECTION {}", path, name, *direction));
    }

    LayerGeometry layer;
    layer.name = name;
    layer.width = *width * 1e-6;
    layer.spacing = (spacing ? *spacing : *table) * 1e-6;
    layer.pitch = pitch * 1e-6;
    return layer;
}

}  // namespace

std::vector<LayerGeometry> read_tech_lef(const std::string& path) {
    auto blocks = layer_blocks(detail::tokenize_lef(path, "tech LEF"));

    std::vector<LayerGeometry> layers;
    for (int index = 1; index <= 9; ++index) {
        std::string name = fmt::format("M{}", index);
        auto found = blocks.find(name);
        if (found == blocks.end()) throw Error(fmt::format("{}: layer {} not found", path, name));
        layers.push_back(read_layer(path, name, found->second));
    }
    return layers;
}

namespace detail {

std::map<std::string, Macro> read_cell_lef(const std::string& path) {
    auto tokens = tokenize_lef(path, "cell LEF");
    std::map<std::string, Macro> macros;

    auto at = [&](std::size_t index) -> const std::string& {
        static const std::string none;
        return index < tokens.size() ? tokens[index].text : none;
    };

    std::size_t i = 0;
    while (i < tokens.size()) {
        if (at(i) != "MACRO" || i + 1 >= tokens.size()) {
            ++i;
            continue;
        }

        // Walk one MACRO block
        Macro macro;
        macro.name = at(i + 1);
        macro.line = tokens[i].line;
        bool sized = false;
        i += 2;
        while (i < tokens.size() && !(at(i) == "END" && at(i + 1) == macro.name)) {
            if (at(i) == "SIZE") {
                Statement statement = take_statement(tokens, i);
                double width = 0, height = 0;
                if (statement.size() != 4 || statement[2].text != "BY" || !parse_number(statement[1].text, width) ||
                    !parse_number(statement[3].text, height))
                    throw Error(fmt::format("{}:{}: macro {} has a malformed SIZE", path, statement[0].line, macro.name));
                macro.width = width * 1e-6;
                macro.height = height * 1e-6;
                sized = true;
            } else if (at(i) == "PIN" && i + 1 < tokens.size()) {
                Pin pin;
                pin.name = at(i + 1);
                int pin_line = tokens[i].line;
                i += 2;
                while (i < tokens.size() && !(at(i) == "END" && at(i + 1) == pin.name)) {
                    if (at(i) == "END" || at(i) == "PORT") {
                        ++i;
                        continue;
                    }
                    Statement statement = take_statement(tokens, i);
                    if (statement.size() == 2 && statement[0].text == "DIRECTION") pin.direction = statement[1].text;
                    if (statement.size() == 2 && statement[0].text == "USE") pin.use = statement[1].text;
                }
                if (i >= tokens.size())
                    throw Error(fmt::format("{}:{}: pin {} of macro {} has no END", path, pin_line, pin.name, macro.name));
                i += 2;
                if (pin.direction.empty())
                    throw Error(fmt::format("{}:{}: pin {} of macro {} has no DIRECTION", path, pin_line, pin.name, macro.name));
                // LEF's own default for a pin without USE
                if (pin.use.empty()) pin.use = "SIGNAL";
                macro.pins.push_back(pin);
            } else if (at(i) == "END" || at(i) == "OBS") {
                ++i;
            } else {
                take_statement(tokens, i);
            }
        }
        if (i >= tokens.size()) throw Error(fmt::format("{}:{}: macro {} has no END", path, macro.line, macro.name));
        i += 2;
        if (!sized) throw Error(fmt::format("{}:{}: macro {} has no SIZE", path, macro.line, macro.name));
        macros.emplace(macro.name, std::move(macro));
    }
    return macros;
}

}  // namespace detail

}  // namespace imtide::kit
