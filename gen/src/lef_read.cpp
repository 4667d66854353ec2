// ============================================================================
// lef_read.cpp        LEF macro reader for the access counter
// ============================================================================

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <utility>
#include <vector>

#include "lef_read.hpp"

namespace ipcalm {

namespace {

const std::map<std::string, LayerId> read_layers = {
    {"Metal1", layer::Metal1},
    {"Via1", layer::Via1},
    {"Metal2", layer::Metal2},
};

// statements that carry nothing the counter needs
const std::vector<std::string> macro_ignored = {"FOREIGN", "SYMMETRY", "SITE", "PROPERTY", "SOURCE", "EEQ", "LEQ", "FIXEDMASK"};
const std::vector<std::string> pin_ignored = {"SHAPE", "NETEXPR", "MUSTJOIN", "TAPERRULE", "SUPPLYSENSITIVITY",
                                              "GROUNDSENSITIVITY", "PROPERTY"};

bool listed(const std::vector<std::string> &words, const std::string &word) {
    return std::find(words.begin(), words.end(), word) != words.end();
}

struct Token {
    std::string text;
    int line = 0;
};

// Words, quoted strings and semicolons, with comments dropped.
std::vector<Token> tokenise(const std::string &text, int &lines) {
    std::vector<Token> tokens;
    std::istringstream in(text);
    std::string line;
    lines = 0;
    while (std::getline(in, line)) {
        ++lines;
        std::size_t at = 0;
        while (at < line.size()) {
            const char c = line[at];
            if (std::isspace(static_cast<unsigned char>(c))) {
                ++at;
            } else if (c == '#') {
                break;
            } else if (c == ';') {
                tokens.push_back({";", lines});
                ++at;
            } else if (c == '"') {
                const std::size_t close = line.find('"', at + 1);
                const std::size_t end = close == std::string::npos ? line.size() : close + 1;
                tokens.push_back({line.substr(at, end - at), lines});
                at = end;
            } else {
                std::size_t end = at;
                while (end < line.size() && !std::isspace(static_cast<unsigned char>(line[end])) && line[end] != ';')
                    ++end;
                tokens.push_back({line.substr(at, end - at), lines});
                at = end;
            }
        }
    }
    return tokens;
}

// Manhattan polygon as rectangles, one band between each pair of adjacent
// vertex heights, filled by the even-odd rule.
std::optional<std::vector<Rect>> decompose(const std::vector<std::pair<Coord, Coord>> &points) {
    struct Edge {
        Coord x, y0, y1;
    };
    std::vector<Edge> verticals;
    std::vector<Coord> heights;
    for (std::size_t k = 0; k < points.size(); ++k) {
        const auto &[xa, ya] = points[k];
        const auto &[xb, yb] = points[(k + 1) % points.size()];
        if (xa != xb && ya != yb) return std::nullopt;
        if (xa == xb && ya != yb) verticals.push_back({xa, std::min(ya, yb), std::max(ya, yb)});
        heights.push_back(ya);
    }
    std::sort(heights.begin(), heights.end());
    heights.erase(std::unique(heights.begin(), heights.end()), heights.end());

    std::vector<Rect> rects;
    for (std::size_t j = 0; j + 1 < heights.size(); ++j) {
        std::vector<Coord> crossings;
        for (const Edge &edge : verticals)
            if (edge.y0 <= heights[j] && edge.y1 >= heights[j + 1]) crossings.push_back(edge.x);
        std::sort(crossings.begin(), crossings.end());
        for (std::size_t k = 0; k + 1 < crossings.size(); k += 2)
            if (crossings[k] < crossings[k + 1]) rects.push_back({crossings[k], heights[j], crossings[k + 1], heights[j + 1]});
    }
    return rects;
}

// ----------------------------------------------------------------------------
// Macro reader
// ----------------------------------------------------------------------------

class MacroReader {
  public:
    MacroReader(std::vector<Token> tokens, int lines, std::string path, std::string macro)
        : tokens_(std::move(tokens)), lines_(lines), path_(std::move(path)), macro_(std::move(macro)) {}

    Cell read() {
        // the macro's own MACRO line, other macros are skipped unread
        while (at_ + 1 < tokens_.size() && !(tokens_[at_].text == "MACRO" && tokens_[at_ + 1].text == macro_)) ++at_;
        if (at_ + 1 >= tokens_.size()) throw LefError(path_, lines_, "no MACRO " + macro_);
        at_ += 2;

        cell_.name = macro_;
        std::optional<std::pair<Coord, Coord>> size;
        Coord origin_x = 0, origin_y = 0;
        while (true) {
            const Token &token = peek();
            if (token.text == "END") {
                take();
                const Token closing = take();
                if (closing.text != macro_) fail(closing.line, "END " + closing.text + " inside MACRO " + macro_);
                if (!size) fail(closing.line, "MACRO " + macro_ + " has no SIZE");
                break;
            }
            if (token.text == "PIN") {
                take();
                read_pin(take().text);
                continue;
            }
            if (token.text == "OBS") {
                take();
                read_geometry("");
                continue;
            }

            const int line = token.line;
            const std::vector<std::string> words = statement();
            const std::string keyword = words.empty() ? ";" : words[0];
            if (keyword == "SIZE") {
                Coord width = 0, height = 0;
                if (words.size() != 4 || words[2] != "BY" || !parse_microns(words[1], width) ||
                    !parse_microns(words[3], height) || width <= 0 || height <= 0)
                    fail(line, "SIZE must read SIZE width BY height");
                size = {width, height};
            } else if (keyword == "ORIGIN") {
                if (words.size() != 3 || !parse_microns(words[1], origin_x) || !parse_microns(words[2], origin_y))
                    fail(line, "ORIGIN needs two numbers");
            } else if (keyword == "CLASS" && words.size() > 1) {
                cell_.lef_class = words[1];
                for (std::size_t k = 2; k < words.size(); ++k) cell_.lef_class += " " + words[k];
            } else if (!listed(macro_ignored, keyword)) {
                fail(line, "unparsed statement '" + keyword + "' in MACRO " + macro_);
            }
        }

        cell_.width = size->first;
        cell_.height = size->second;
        for (Shape &shape : cell_.shapes) shape.rect = {shape.rect.x0 + origin_x, shape.rect.y0 + origin_y,
                                                        shape.rect.x1 + origin_x, shape.rect.y1 + origin_y};
        return cell_;
    }

  private:
    std::vector<Token> tokens_;
    int lines_;
    std::string path_, macro_;
    std::size_t at_ = 0;
    Cell cell_;

    [[noreturn]] void fail(int line, const std::string &reason) const { throw LefError(path_, line, reason); }

    const Token &peek() const {
        if (at_ >= tokens_.size()) fail(lines_, "MACRO " + macro_ + " has no END");
        return tokens_[at_];
    }

    Token take() {
        const Token token = peek();
        ++at_;
        return token;
    }

    // words up to the next semicolon
    std::vector<std::string> statement() {
        std::vector<std::string> words;
        for (Token token = take(); token.text != ";"; token = take()) words.push_back(token.text);
        return words;
    }

    void read_pin(const std::string &name) {
        Pin pin{name, "", "", false};
        while (true) {
            const Token &token = peek();
            if (token.text == "END") {
                take();
                const Token closing = take();
                if (closing.text != name) fail(closing.line, "END " + closing.text + " inside PIN " + name);
                cell_.pins.push_back(pin);
                return;
            }
            if (token.text == "PORT") {
                take();
                read_geometry(name);
                continue;
            }

            const int line = token.line;
            const std::vector<std::string> words = statement();
            const std::string keyword = words.empty() ? ";" : words[0];
            if (keyword == "DIRECTION" && words.size() > 1) {
                pin.direction = words[1];
            } else if (keyword == "USE" && words.size() == 2) {
                pin.use = words[1];
            } else if (!listed(pin_ignored, keyword) && keyword.rfind("ANTENNA", 0) != 0) {
                fail(line, "unparsed statement '" + keyword + "' in PIN " + name);
            }
        }
    }

    // a PORT or OBS block up to its END
    void read_geometry(const std::string &net) {
        std::optional<LayerId> layer;
        bool layer_given = false;
        while (true) {
            if (peek().text == "END") {
                take();
                return;
            }

            const int line = peek().line;
            std::vector<std::string> words = statement();
            const std::string keyword = words.empty() ? ";" : words[0];
            if (keyword == "LAYER" && words.size() > 1) {
                const auto found = read_layers.find(words[1]);
                layer = found == read_layers.end() ? std::nullopt : std::optional<LayerId>(found->second);
                layer_given = true;
                continue;
            }
            if (keyword == "WIDTH" || keyword == "CLASS") continue;
            if (keyword != "RECT" && keyword != "POLYGON" && keyword != "PATH" && keyword != "VIA")
                fail(line, "unparsed statement '" + keyword + "' in a " + (net.empty() ? "OBS" : "PORT of PIN " + net));
            if (keyword == "VIA") fail(line, "VIA in a port or obstruction is not read");
            if (!layer_given) fail(line, keyword + " before any LAYER");
            if (!layer) continue;
            if (keyword == "PATH") fail(line, "PATH on a routing or cut layer is not read");

            // coordinates, after an optional MASK number
            std::size_t first = 1;
            if (words.size() > 2 && words[1] == "MASK") first = 3;
            std::vector<Coord> values;
            for (std::size_t k = first; k < words.size(); ++k) {
                Coord value = 0;
                if (!parse_microns(words[k], value)) fail(line, "'" + words[k] + "' is not a length on the 1 nm grid");
                values.push_back(value);
            }

            if (keyword == "RECT") {
                if (values.size() != 4) fail(line, "RECT needs four numbers");
                const Rect rect{std::min(values[0], values[2]), std::min(values[1], values[3]),
                                std::max(values[0], values[2]), std::max(values[1], values[3])};
                if (rect.empty()) fail(line, "RECT has no area");
                cell_.add(*layer, rect, net);
            } else {
                if (values.size() < 8 || values.size() % 2) fail(line, "POLYGON needs at least four points");
                std::vector<std::pair<Coord, Coord>> points;
                for (std::size_t k = 0; k < values.size(); k += 2) points.emplace_back(values[k], values[k + 1]);
                const auto rects = decompose(points);
                if (!rects) fail(line, "POLYGON is not Manhattan");
                if (rects->empty()) fail(line, "POLYGON has no area");
                for (const Rect &rect : *rects) cell_.add(*layer, rect, net);
            }
        }
    }
};

}  // namespace

// ----------------------------------------------------------------------------
// Entry points
// ----------------------------------------------------------------------------

bool parse_microns(const std::string &text, Coord &nm) {
    std::size_t at = 0;
    const bool negative = !text.empty() && text[0] == '-';
    if (!text.empty() && (text[0] == '-' || text[0] == '+')) ++at;

    Coord whole = 0, fraction = 0;
    int digits = 0, places = 0;
    for (; at < text.size() && std::isdigit(static_cast<unsigned char>(text[at])); ++at, ++digits) {
        if (digits >= 12) return false;
        whole = whole * 10 + (text[at] - '0');
    }
    if (at < text.size() && text[at] == '.') {
        for (++at; at < text.size() && std::isdigit(static_cast<unsigned char>(text[at])); ++at, ++places) {
            if (places >= 3) {
                if (text[at] != '0') return false;
            } else {
                fraction = fraction * 10 + (text[at] - '0');
            }
        }
    }
    if (at != text.size() || digits + places == 0) return false;
    for (int k = std::min(places, 3); k < 3; ++k) fraction *= 10;
    nm = (negative ? -1 : 1) * (whole * 1000 + fraction);
    return true;
}

Cell parse_lef_macro(const std::string &text, const std::string &path, const std::string &macro) {
    int lines = 0;
    std::vector<Token> tokens = tokenise(text, lines);
    return MacroReader(std::move(tokens), lines, path, macro).read();
}

Cell read_lef_macro(const std::string &path, const std::string &macro) {
    if (!std::filesystem::is_regular_file(path)) throw LefError(path, 0, "no such file");
    std::ifstream file(path, std::ios::binary);
    if (!file) throw LefError(path, 0, "cannot open");
    std::ostringstream text;
    text << file.rdbuf();
    if (file.bad()) throw LefError(path, 0, "cannot read");
    return parse_lef_macro(text.str(), path, macro);
}

}  // namespace ipcalm
