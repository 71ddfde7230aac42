#include "views/liberty.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <sstream>

namespace aglo::views {

namespace {

// TOKENS
struct Token {
    enum class Kind { word, string, symbol, end } kind = Kind::end;
    std::string text;
    int line = 0;
};

class Lexer {
public:
    Lexer(std::string text, std::string file) : text_(std::move(text)), file_(std::move(file)) {}

    Token next() {
        skip();
        Token token;
        token.line = line_;
        if (at_ >= text_.size()) return token;
        const char c = text_[at_];
        if (c == '"') {
            token.kind = Token::Kind::string;
            ++at_;
            while (at_ < text_.size() && text_[at_] != '"') {
                if (text_[at_] == '\n') ++line_;
                if (text_[at_] == '\\' && at_ + 1 < text_.size()) ++at_;
                token.text += text_[at_++];
            }
            if (at_ >= text_.size()) fail(token.line, "a string is not closed");
            ++at_;
        } else if (std::string("(){}:;,").find(c) != std::string::npos) {
            token.kind = Token::Kind::symbol;
            token.text = std::string(1, c);
            ++at_;
        } else {
            token.kind = Token::Kind::word;
            while (at_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[at_])) &&
                   std::string("(){}:;,\"").find(text_[at_]) == std::string::npos)
                token.text += text_[at_++];
        }
        return token;
    }

    [[noreturn]] void fail(int line, const std::string& what) const {
        throw LibertyError(file_ + ":" + std::to_string(line) + ": " + what);
    }

private:
    // Blanks, comments and the backslash that continues a line
    void skip() {
        while (at_ < text_.size()) {
            const char c = text_[at_];
            if (c == '\n') {
                ++line_;
                ++at_;
            } else if (std::isspace(static_cast<unsigned char>(c)) || c == '\\') {
                ++at_;
            } else if (text_.compare(at_, 2, "/*") == 0) {
                const auto end = text_.find("*/", at_ + 2);
                if (end == std::string::npos) fail(line_, "a comment is not closed");
                line_ += static_cast<int>(std::count(text_.begin() + at_, text_.begin() + end, '\n'));
                at_ = end + 2;
            } else {
                return;
            }
        }
    }

    std::string text_;
    std::string file_;
    std::size_t at_ = 0;
    int line_ = 1;
};

// GROUPS
class Parser {
public:
    explicit Parser(Lexer& lexer) : lexer_(lexer) { advance(); }

    LibertyGroup library() {
        LibertyGroup root;
        statement(root);
        if (root.groups.size() != 1 || root.groups.front().type != "library")
            lexer_.fail(1, "the file holds no library group");
        if (token_.kind != Token::Kind::end) lexer_.fail(token_.line, "text after the library group");
        return root.groups.front();
    }

private:
    void advance() { token_ = lexer_.next(); }

    bool symbol(const char* text) const { return token_.kind == Token::Kind::symbol && token_.text == text; }

    void expect(const char* text) {
        if (!symbol(text)) lexer_.fail(token_.line, std::string("'") + text + "' expected, not '" + token_.text + "'");
        advance();
    }

    // name : value ; | name ( args ) ; | name ( args ) { statements }
    void statement(LibertyGroup& parent) {
        if (token_.kind != Token::Kind::word) lexer_.fail(token_.line, "a name expected, not '" + token_.text + "'");
        const std::string name = token_.text;
        const int line = token_.line;
        advance();
        if (symbol(":")) {
            advance();
            if (token_.kind != Token::Kind::word && token_.kind != Token::Kind::string)
                lexer_.fail(token_.line, name + ": no value");
            std::string value = token_.text;
            advance();
            while (token_.kind == Token::Kind::word) {  // expressions such as a + b
                value += " " + token_.text;
                advance();
            }
            expect(";");
            parent.attributes.emplace_back(name, value);
            return;
        }
        expect("(");
        std::vector<std::string> arguments;
        while (!symbol(")")) {
            if (token_.kind == Token::Kind::end) lexer_.fail(line, name + ": the argument list is not closed");
            if (!symbol(",")) arguments.push_back(token_.text);
            advance();
        }
        advance();
        if (symbol("{")) {
            advance();
            LibertyGroup group;
            group.type = name;
            group.arguments = arguments;
            group.line = line;
            while (!symbol("}")) {
                if (token_.kind == Token::Kind::end) lexer_.fail(line, name + ": the group is not closed");
                statement(group);
            }
            advance();
            parent.groups.push_back(std::move(group));
            return;
        }
        if (symbol(";")) advance();
        parent.complex.emplace_back(name, arguments);
    }

    Lexer& lexer_;
    Token token_;
};

std::vector<double> numbers(const std::vector<std::string>& texts, const std::string& where) {
    std::vector<double> out;
    for (const auto& text : texts) {
        std::stringstream in(text);
        std::string item;
        while (std::getline(in, item, ',')) {
            std::size_t used = 0;
            double value = 0;
            try {
                value = std::stod(item, &used);
            } catch (const std::exception&) {
                throw LibertyError(where + ": '" + item + "' is not a number");
            }
            if (item.find_first_not_of(" \t", used) != std::string::npos)
                throw LibertyError(where + ": '" + item + "' is not a number");
            out.push_back(value);
        }
    }
    return out;
}

// The entry at the middle of a square table given as rows of values
double middle_entry(const LibertyGroup& table, const std::string& where) {
    const auto* values = table.complex_attribute("values");
    if (!values || values->empty()) throw LibertyError(where + ": " + table.type + " has no values");
    const std::size_t rows = values->size();
    const auto middle_row = numbers({(*values)[rows / 2]}, where);
    if (middle_row.size() != rows) throw LibertyError(where + ": " + table.type + " is not square");
    return middle_row[rows / 2];
}

double time_scale(const LibertyGroup& library, const std::string& where) {
    const auto* unit = library.attribute("time_unit");
    if (!unit) throw LibertyError(where + ": no time_unit");
    if (*unit == "1ns") return 1;
    if (*unit == "1ps") return 1e-3;
    throw LibertyError(where + ": time_unit " + *unit + " is neither 1ns nor 1ps");
}

}  // namespace

const std::string* LibertyGroup::attribute(const std::string& name) const {
    for (const auto& [key, value] : attributes)
        if (key == name) return &value;
    return nullptr;
}

const std::vector<std::string>* LibertyGroup::complex_attribute(const std::string& name) const {
    for (const auto& [key, value] : complex)
        if (key == name) return &value;
    return nullptr;
}

LibertyGroup read_liberty(const std::filesystem::path& file) {
    std::ifstream in(file);
    if (!in) throw LibertyError(file.string() + ": cannot be read");
    std::stringstream text;
    text << in.rdbuf();
    if (text.str().empty()) throw LibertyError(file.string() + ": empty");
    Lexer lexer(text.str(), file.string());
    return Parser(lexer).library();
}

std::vector<PathDelay> path_delays(const LibertyGroup& library, const std::string& where) {
    const double scale = time_scale(library, where);
    std::vector<PathDelay> out;
    for (const auto& cell : library.groups) {
        if (cell.type != "cell" || cell.arguments.empty()) continue;
        for (const auto& pin : cell.groups) {
            if (pin.type != "pin" || pin.arguments.empty()) continue;
            const auto* direction = pin.attribute("direction");
            if (!direction || *direction != "output") continue;
            std::map<std::string, PathDelay> by_input;
            for (const auto& timing : pin.groups) {
                if (timing.type != "timing") continue;
                const std::string at = where + ": " + cell.arguments[0] + "/" + pin.arguments[0] + " line " +
                                       std::to_string(timing.line);
                const auto* related = timing.attribute("related_pin");
                if (!related) throw LibertyError(at + ": timing without related_pin");
                PathDelay& path = by_input[*related];
                path.cell = cell.arguments[0];
                path.input = *related;
                path.output = pin.arguments[0];
                bool any = false;
                for (const auto& table : timing.groups) {
                    if (table.type == "cell_rise") path.rise = std::max(path.rise, middle_entry(table, at) * scale);
                    if (table.type == "cell_fall") path.fall = std::max(path.fall, middle_entry(table, at) * scale);
                    any = any || table.type == "cell_rise" || table.type == "cell_fall";
                }
                if (!any) throw LibertyError(at + ": timing without cell_rise or cell_fall");
            }
            for (auto& [input, path] : by_input) out.push_back(path);
        }
    }
    return out;
}

}  // namespace aglo::views
