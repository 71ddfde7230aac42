#include "views/views.hpp"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace aglo::views {

namespace {

// LIBERTY FUNCTION PARSER
// Precedence as in Liberty: ! and ' bind tightest, then & (or a space), then ^, then |.
class FunctionParser {
public:
    FunctionParser(const std::string& text, const std::string& where) : text_(text), where_(where) {}

    std::string verilog() {
        std::string out = parse_or();
        skip_space();
        if (at_ < text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
        return out;
    }

private:
    std::string parse_or() {
        std::string out = parse_xor();
        while (take('|') || take('+')) out = out + " | " + parse_xor();
        return out;
    }

    std::string parse_xor() {
        std::string out = parse_and();
        while (take('^')) out = out + " ^ " + parse_and();
        return out;
    }

    std::string parse_and() {
        std::string out = parse_unary();
        while (true) {
            if (take('&') || take('*')) {
                out = out + " & " + parse_unary();
            } else if (starts_operand()) {
                out = out + " & " + parse_unary();
            } else {
                return out;
            }
        }
    }

    std::string parse_unary() {
        if (take('!')) return "~" + parse_unary();
        std::string out = parse_primary();
        while (take('\'')) out = "~" + out;
        return out;
    }

    std::string parse_primary() {
        skip_space();
        if (take('(')) {
            std::string inner = parse_or();
            if (!take(')')) fail("missing ')'");
            return "(" + inner + ")";
        }
        if (at_ < text_.size() && (text_[at_] == '0' || text_[at_] == '1'))
            return text_[at_++] == '0' ? "1'b0" : "1'b1";
        std::string name;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
            name += text_[at_++];
        if (name.empty()) fail(at_ < text_.size() ? "unexpected '" + std::string(1, text_[at_]) + "'" : "missing operand");
        return name;
    }

    bool starts_operand() {
        skip_space();
        if (at_ >= text_.size()) return false;
        const char c = text_[at_];
        return c == '(' || c == '!' || c == '_' || std::isalnum(static_cast<unsigned char>(c));
    }

    bool take(char c) {
        skip_space();
        if (at_ < text_.size() && text_[at_] == c) {
            ++at_;
            return true;
        }
        return false;
    }

    void skip_space() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    }

    [[noreturn]] void fail(const std::string& what) const {
        throw cells::DescriptionError(where_ + ": function \"" + text_ + "\": " + what);
    }

    const std::string& text_;
    std::string where_;
    std::size_t at_ = 0;
};

}  // namespace

std::string verilog_expression(const std::string& function, const std::string& where) {
    return FunctionParser(function, where).verilog();
}

// Functions come from each description, never from its topology, so a topology fault shows in
// signoff's logic check.
namespace {

// Whether a Liberty function names the pin as one of its identifiers
bool names_pin(const std::string& function, const std::string& pin) {
    std::string word;
    for (std::size_t i = 0; i <= function.size(); ++i) {
        const char c = i < function.size() ? function[i] : ' ';
        if (std::isalnum(static_cast<unsigned char>(c)) || c == '_') {
            word += c;
            continue;
        }
        if (word == pin) return true;
        word.clear();
    }
    return false;
}

}  // namespace

std::string verilog(const std::vector<cells::Description>& descriptions, const std::vector<PathDelay>* delays) {
    std::ostringstream out;
    out << "// AGLO cell functions, written by aglo verilog from cells/*.json; do not edit\n";
    out << "`timescale 1ns/1ps\n";
    for (const auto& d : descriptions) {
        std::vector<std::string> inputs;
        std::vector<const layout::Pin*> outputs;
        for (const auto& pin : d.pins) {
            if (pin.direction == layout::Direction::input) inputs.push_back(pin.name);
            if (pin.direction == layout::Direction::output) outputs.push_back(&pin);
        }
        out << "\nmodule " << d.name << " (";
        bool first = true;
        for (const auto& pin : d.pins) {
            if (pin.use != layout::Use::signal) continue;
            out << (first ? "" : ", ") << pin.name;
            first = false;
        }
        out << ");\n";
        for (const auto* pin : outputs) out << "  output " << pin->name << ";\n";
        if (!inputs.empty()) {
            out << "  input ";
            for (std::size_t i = 0; i < inputs.size(); ++i) out << (i ? ", " : "") << inputs[i];
            out << ";\n";
        }
        for (const auto* pin : outputs)
            out << "  assign " << pin->name << " = "
                << verilog_expression(pin->function, d.file.string() + ": " + pin->name) << ";\n";
        // A cell the Liberty does not hold yet gets no specify block.
        const bool timed = delays && std::any_of(delays->begin(), delays->end(),
                                                 [&](const PathDelay& path) { return path.cell == d.name; });
        if (timed) {
            out << "  specify\n";
            // A path for each input the output's function names (the slice's GATE_P does not follow
            // BIT_CAL_N); the Liberty must hold each of them.
            for (const auto* pin : outputs)
                for (const auto& input : inputs) {
                    if (!names_pin(pin->function, input)) continue;
                    const auto found = std::find_if(delays->begin(), delays->end(), [&](const PathDelay& path) {
                        return path.cell == d.name && path.input == input && path.output == pin->name;
                    });
                    if (found == delays->end())
                        throw std::runtime_error("the Liberty has no timing from " + input + " to " + pin->name + " of " + d.name);
                    char line[160];
                    std::snprintf(line, sizeof line, "    (%s => %s) = (%.4f, %.4f);\n", input.c_str(), pin->name.c_str(),
                                  found->rise, found->fall);
                    out << line;
                }
            out << "  endspecify\n";
        }
        out << "endmodule\n";
    }
    return out.str();
}

}  // namespace aglo::views
