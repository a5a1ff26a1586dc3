// -----------------------------------------------------------------------------
// flow_report.cpp -- figures read from the OpenROAD flow's reports
// -----------------------------------------------------------------------------
#include "flow_report.hpp"
#include "waveform.hpp"

#include <cstdlib>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

namespace scuclk {

namespace {

std::string slurp(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

double number(const std::string& text, const std::string& where)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0')
        throw MeasureError(where + ": not a number: '" + text + "'");
    return value;
}

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

bool blank(const std::string& line)
{
    return line.find_first_not_of(" \t") == std::string::npos;
}

}  // namespace

// ============================================================================
// Detailed routing
// ============================================================================
int route_violations_text(const std::string& drc_text, const std::string& log_text)
{
    int listed = 0;
    for (const auto& line : lines_of(drc_text)) {
        if (blank(line))
            continue;
        auto start = line.find_first_not_of(" \t");
        if (line.compare(start, 15, "violation type:") == 0)
            ++listed;
        else if (start == 0)
            throw MeasureError("DRC report: unread line '" + line + "'");
    }

    static const std::regex count_line(R"(\[INFO DRT-0199\]\s+Number of violations = (\d+)\.)");
    static const std::regex done_line(R"(\[INFO DRT-0198\] Complete detail routing\.)");
    int last = -1;
    bool done = false;
    for (const auto& line : lines_of(log_text)) {
        std::smatch match;
        if (std::regex_search(line, match, count_line))
            last = std::stoi(match[1]);
        if (std::regex_search(line, done_line))
            done = true;
    }
    if (last < 0)
        throw MeasureError("route log: no violation count");
    if (!done)
        throw MeasureError("route log: detailed routing did not complete");
    if (last != listed)
        throw MeasureError("route log counts " + std::to_string(last) + " violations, DRC report lists " +
                           std::to_string(listed));
    return listed;
}

int route_violations(const std::string& drc_report, const std::string& route_log)
{
    return route_violations_text(slurp(drc_report), slurp(route_log));
}

// ============================================================================
// Slack at each corner
// ============================================================================
std::map<std::string, CornerSlack> corner_slacks_text(const std::string& text,
                                                      const std::vector<std::string>& corners)
{
    static const std::regex section(R"(corner (\S+) path (max|min))");
    static const std::regex row(R"((\S.*\S|\S)\s+(\S+))");

    std::map<std::string, std::map<std::string, double>> worst;    // corner, path
    std::set<std::string> wanted(corners.begin(), corners.end());
    std::string corner, path;
    int rows = 0;

    auto close = [&] {
        if (!corner.empty() && rows == 0)
            throw MeasureError("slack report: no path group at corner " + corner + " " + path);
    };

    for (const auto& line : lines_of(text)) {
        std::smatch match;
        if (std::regex_match(line, match, section)) {
            close();
            corner = match[1];
            path = match[2];
            rows = 0;
            if (!wanted.count(corner))
                throw MeasureError("slack report: unknown corner " + corner);
            if (worst[corner].count(path))
                throw MeasureError("slack report: corner " + corner + " " + path + " twice");
            continue;
        }
        if (blank(line) || line.rfind("derate", 0) == 0)
            continue;
        if (line.rfind("Group", 0) == 0 || line.find_first_not_of('-') == std::string::npos)
            continue;
        if (corner.empty())
            throw MeasureError("slack report: row before any corner: '" + line + "'");
        if (!std::regex_match(line, match, row))
            throw MeasureError("slack report: unread line '" + line + "'");
        double slack = number(match[2], "slack report, group " + match[1].str());
        auto found = worst[corner].find(path);
        if (found == worst[corner].end() || slack < found->second)
            worst[corner][path] = slack;
        ++rows;
    }
    close();

    std::map<std::string, CornerSlack> slacks;
    for (const auto& name : corners) {
        auto paths = worst.find(name);
        if (paths == worst.end() || !paths->second.count("max") || !paths->second.count("min"))
            throw MeasureError("slack report: corner " + name + " lacks setup or hold");
        slacks[name] = {paths->second.at("max"), paths->second.at("min")};
    }
    return slacks;
}

std::map<std::string, CornerSlack> corner_slacks(const std::string& report,
                                                 const std::vector<std::string>& corners)
{
    return corner_slacks_text(slurp(report), corners);
}

// ============================================================================
// Derates
// ============================================================================
Derates sdc_derates_text(const std::string& text)
{
    static const std::regex derate(R"(set_timing_derate\s+-(early|late)\s+(\S+)\s*)");
    Derates derates;
    bool early = false, late = false;
    for (const auto& line : lines_of(text)) {
        std::smatch match;
        if (!std::regex_match(line, match, derate))
            continue;
        double value = number(match[2], "SDC derate");
        if (match[1] == "early") {
            derates.early = value;
            early = true;
        } else {
            derates.late = value;
            late = true;
        }
    }
    if (!early || !late)
        throw MeasureError("SDC: no global early and late derate");
    return derates;
}

Derates sdc_derates(const std::string& sdc)
{
    return sdc_derates_text(slurp(sdc));
}

}  // namespace scuclk
