// -----------------------------------------------------------------------------
// waveform.cpp -- simulator table reading and edge timing
// -----------------------------------------------------------------------------
#include "waveform.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

namespace scuclk {

Table Table::read(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parse(text.str(), path);
}

Table Table::parse(const std::string& text, const std::string& origin)
{
    Table table;
    std::istringstream lines(text);
    std::string line;
    std::size_t line_number = 0;

    // header
    while (std::getline(lines, line)) {
        ++line_number;
        std::istringstream words(line);
        std::string word;
        while (words >> word)
            table.names.push_back(word);
        if (!table.names.empty())
            break;
    }
    if (table.names.size() < 2)
        throw MeasureError(origin + ": no header with a time and a value column");
    table.column_data.resize(table.names.size());

    // rows
    while (std::getline(lines, line)) {
        ++line_number;
        std::istringstream words(line);
        std::vector<double> row;
        std::string word;
        while (words >> word) {
            char* end = nullptr;
            double value = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
                throw MeasureError(origin + ":" + std::to_string(line_number) +
                                   ": not a number: '" + word + "'");
            row.push_back(value);
        }
        if (row.empty())
            continue;
        if (row.size() != table.names.size())
            throw MeasureError(origin + ":" + std::to_string(line_number) + ": " +
                               std::to_string(row.size()) + " values for " +
                               std::to_string(table.names.size()) + " columns");
        if (!table.column_data[0].empty() && row[0] < table.column_data[0].back())
            throw MeasureError(origin + ":" + std::to_string(line_number) +
                               ": time runs backwards");
        for (std::size_t i = 0; i < row.size(); ++i)
            table.column_data[i].push_back(row[i]);
    }
    if (table.rows() < 2)
        throw MeasureError(origin + ": fewer than two rows");
    return table;
}

const std::vector<double>& Table::column(const std::string& name) const
{
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return column_data[i];
    throw MeasureError("no column '" + name + "'");
}

std::vector<double> crossings(const std::vector<double>& time,
                              const std::vector<double>& value,
                              double threshold, Edge edge)
{
    if (time.size() != value.size())
        throw MeasureError("time and value differ in length");
    std::vector<double> result;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double before = value[i - 1] - threshold;
        double after = value[i] - threshold;
        bool rises = before < 0 && after >= 0;
        bool falls = before > 0 && after <= 0;
        if ((edge == Edge::rising && rises) || (edge == Edge::falling && falls)) {
            double fraction = before / (before - after);
            result.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
        }
    }
    return result;
}

double mean_frequency(const std::vector<double>& edges)
{
    if (edges.size() < 2)
        throw MeasureError("fewer than two edges for a frequency");
    return (edges.size() - 1) / (edges.back() - edges.front());
}

double time_average(const std::vector<double>& time,
                    const std::vector<double>& value,
                    double from, double to)
{
    if (time.size() != value.size() || time.size() < 2)
        throw MeasureError("no waveform to average");
    if (!(to > from) || from < time.front() || to > time.back())
        throw MeasureError("average window outside the waveform");

    auto at = [&](double t) {
        for (std::size_t i = 1; i < time.size(); ++i)
            if (time[i] >= t) {
                double span = time[i] - time[i - 1];
                double fraction = span > 0 ? (t - time[i - 1]) / span : 1.0;
                return value[i - 1] + fraction * (value[i] - value[i - 1]);
            }
        return value.back();
    };

    double area = 0;
    double t_last = from;
    double v_last = at(from);
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= from)
            continue;
        double t = std::min(time[i], to);
        double v = time[i] <= to ? value[i] : at(to);
        area += 0.5 * (v + v_last) * (t - t_last);
        t_last = t;
        v_last = v;
        if (time[i] >= to)
            break;
    }
    return area / (to - from);
}

}  // namespace scuclk
