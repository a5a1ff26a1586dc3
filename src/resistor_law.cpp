// -----------------------------------------------------------------------------
// resistor_law.cpp -- declared temperature law of kit resistors
// -----------------------------------------------------------------------------
#include "resistor_law.hpp"
#include "spice_run.hpp"
#include "waveform.hpp"

#include <cctype>
#include <map>
#include <sstream>
#include <vector>

namespace scuclk {

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = char(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// Cards with their continuation lines joined, comments dropped.
std::vector<std::string> cards(const std::string& text)
{
    std::vector<std::string> result;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        auto cut = line.find_first_of(";$");
        if (cut != std::string::npos)
            line.erase(cut);
        auto start = line.find_first_not_of(" \t\r");
        if (start == std::string::npos || line[start] == '*')
            continue;
        line = line.substr(start);
        if (line[0] == '+') {
            if (!result.empty())
                result.back() += " " + line.substr(1);
        } else {
            result.push_back(line);
        }
    }
    return result;
}

// name = value pairs of one card, a value in braces kept whole.
std::map<std::string, std::string> assignments(const std::string& card)
{
    std::map<std::string, std::string> result;
    std::size_t at = 0;
    auto skip_space = [&] {
        while (at < card.size() && std::isspace(static_cast<unsigned char>(card[at])))
            ++at;
    };
    while (at < card.size()) {
        auto equals = card.find('=', at);
        if (equals == std::string::npos)
            break;
        auto name_end = card.find_last_not_of(" \t", equals - 1);
        auto name_start = card.find_last_of(" \t", name_end);
        name_start = name_start == std::string::npos ? 0 : name_start + 1;
        std::string name = lower(card.substr(name_start, name_end + 1 - name_start));
        at = equals + 1;
        skip_space();
        std::string value;
        if (at < card.size() && card[at] == '{') {
            auto close = card.find('}', at);
            if (close == std::string::npos)
                throw MeasureError("unclosed brace in '" + card + "'");
            value = card.substr(at, close + 1 - at);
            at = close + 1;
        } else {
            auto end = card.find_first_of(" \t", at);
            value = card.substr(at, end == std::string::npos ? std::string::npos : end - at);
            at = end == std::string::npos ? card.size() : end;
        }
        result[name] = value;
    }
    return result;
}

double number(const std::string& text, const std::string& what)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size())
        throw MeasureError(what + " is not a number: '" + text + "'");
    return value;
}

}  // namespace

double ResistorLaw::factor(double temp) const
{
    double delta = temp - tnom;
    return 1 + tc1 * delta + tc2 * delta * delta;
}

ResistorLaw read_resistor_law(const std::string& text, const std::string& subcircuit,
                              const std::string& model, const std::string& origin)
{
    // global .param lines, for values given by name
    std::map<std::string, std::string> params;
    for (const auto& card : cards(text))
        if (lower(card.substr(0, 6)) == ".param")
            for (const auto& [name, value] : assignments(card.substr(6)))
                params[name] = value;

    std::string body = subcircuit_text(text, subcircuit, origin);
    const std::string where = origin + ", " + subcircuit + " " + model;
    for (const auto& card : cards(body)) {
        std::istringstream words(lower(card));
        std::string keyword, name, kind;
        words >> keyword >> name >> kind;
        if (keyword != ".model" || name != lower(model))
            continue;
        if (kind != "r")
            throw MeasureError(where + ": not a resistor card");

        auto values = assignments(card);
        auto resolve = [&](const char* key, double fallback) {
            auto found = values.find(key);
            if (found == values.end())
                return fallback;
            std::string value = found->second;
            if (value.size() > 1 && value.front() == '{') {
                std::string param = lower(value.substr(1, value.size() - 2));
                auto given = params.find(param);
                if (given == params.end())
                    throw MeasureError(where + ": no .param " + param);
                value = given->second;
            }
            return number(value, where + " " + key);
        };
        ResistorLaw law;
        law.tc1 = resolve("tc1", 0);
        law.tc2 = resolve("tc2", 0);
        law.tnom = resolve("tnom", law.tnom);
        return law;
    }
    throw MeasureError(where + ": no such card");
}

}  // namespace scuclk
