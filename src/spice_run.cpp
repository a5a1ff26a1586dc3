// -----------------------------------------------------------------------------
// spice_run.cpp -- corner settings and ngspice batch runs
// -----------------------------------------------------------------------------
#include "spice_run.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <sys/resource.h>
#include <unistd.h>
#include <utility>

namespace scuclk {

namespace {

std::string required(const char* name)
{
    const char* value = std::getenv(name);
    if (!value || !*value)
        throw MeasureError(std::string("environment variable ") + name + " is not set");
    return value;
}

double required_number(const char* name)
{
    std::string text = required(name);
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0')
        throw MeasureError(std::string(name) + " is not a number: " + text);
    return value;
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return char(std::tolower(c)); });
    return text;
}

// First two words of a line, lower case.
std::pair<std::string, std::string> leading_words(const std::string& line)
{
    std::istringstream words(line);
    std::string first, second;
    words >> first >> second;
    return {lower(first), lower(second)};
}

}  // namespace

Corner Corner::from_environment()
{
    Corner corner;
    corner.name = required("SIGNOFF_CORNER");
    corner.header = required("SIGNOFF_HEADER");
    corner.netlist = required("SIGNOFF_NETLIST");
    corner.folder = required("SIGNOFF_DIR");
    corner.vdd = required_number("SIGNOFF_VDD");
    corner.temp = required_number("SIGNOFF_TEMP");
    const char* root = std::getenv("SCUCLK_ROOT");
    if (root && *root) {
        corner.root = root;
    } else {
        char buffer[4096];
        if (!getcwd(buffer, sizeof buffer))
            throw MeasureError("cannot read the working folder");
        corner.root = buffer;
    }
    return corner;
}

void run_ngspice(const Corner& corner, const std::string& name, const std::string& text,
                 const std::vector<std::string>& variables)
{
    std::string deck = corner.folder + "/" + name + ".sp";
    std::string log = corner.folder + "/" + name + ".log";
    {
        std::ofstream file(deck);
        if (!(file << text))
            throw MeasureError("cannot write " + deck);
    }
    std::string command = "cd '" + corner.folder + "' && ngspice -b";
    for (const auto& variable : variables)
        command += " -D '" + variable + "'";
    command += " '" + deck + "' > '" + log + "' 2>&1";
    int status = std::system(command.c_str());
    if (status != 0)
        throw MeasureError("ngspice failed on " + deck + " (status " + std::to_string(status) + "), see " + log);

    std::ifstream file(log);
    if (!file)
        throw MeasureError("no log " + log);
    std::string line;
    while (std::getline(file, line)) {
        bool fatal = line.rfind("Error", 0) == 0 || line.find("fatal") != std::string::npos ||
                     line.find("Timestep too small") != std::string::npos ||
                     line.find("simulation(s) aborted") != std::string::npos;
        if (fatal)
            throw MeasureError("ngspice reported '" + line + "' in " + log);
    }
}

NodeVoltages operating_point_nodes(const Table& table,
                                   const std::map<std::string, std::string>& places,
                                   const std::set<std::string>& skip)
{
    if (table.time().front() != 0)
        throw MeasureError("the operating point's table starts at " +
                           std::to_string(table.time().front()) + " s, not at zero");
    NodeVoltages nodes;
    const auto& names = table.column_names();
    for (std::size_t k = 1; k < names.size(); ++k) {
        const std::string& name = names[k];
        if (name == names.front() || name.find('#') != std::string::npos || skip.count(name))
            continue;
        auto place = places.find(name.substr(0, name.find('.')));
        if (place == places.end())
            throw MeasureError("node " + name + " of the operating point has no place in the deck");
        nodes.emplace_back(place->second + name, table.column(name).front());
    }
    if (nodes.empty())
        throw MeasureError("the operating point gives no node voltage");
    return nodes;
}

std::string deck_from_template(const Corner& corner, const std::string& text,
                               const std::string& origin, const std::string& settings,
                               const std::string& replacement)
{
    if (settings.rfind(".param ", 0) != 0 || replacement.rfind(".param ", 0) != 0)
        throw MeasureError(origin + ": run settings must be a .param line");
    std::istringstream lines(text);
    std::string title;
    if (!std::getline(lines, title) || title.empty() || title[0] != '*')
        throw MeasureError(origin + ": no title line");

    std::ostringstream deck;
    deck << title << "\n"
         << ".include " << corner.header << "\n"
         << ".include " << corner.netlist << "\n"
         << ".include " << standard_cell_spice() << "\n";
    int found = 0;
    std::string line;
    while (std::getline(lines, line)) {
        if (line == settings) {
            ++found;
            deck << replacement << "\n";
        } else {
            deck << line << "\n";
        }
    }
    if (found != 1)
        throw MeasureError(origin + ": the settings line '" + settings + "' is given " +
                           std::to_string(found) + " times, not once");
    return deck.str();
}

std::string deck_from_template_file(const Corner& corner, const std::string& path,
                                    const std::string& settings, const std::string& replacement)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot read " + path);
    std::ostringstream text;
    text << file.rdbuf();
    return deck_from_template(corner, text.str(), path, settings, replacement);
}

std::string standard_cell_spice()
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    const char* pdk = std::getenv("PDK");
    std::ostringstream path;
    path << (pdk_root ? pdk_root : "/opt/pdk") << "/" << (pdk ? pdk : "sky130A")
         << "/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
    std::ifstream probe(path.str());
    if (!probe)
        throw MeasureError("no standard-cell netlist at " + path.str());
    return path.str();
}

void print_processor_time(const std::string& program)
{
    rusage self{}, children{};
    getrusage(RUSAGE_SELF, &self);
    getrusage(RUSAGE_CHILDREN, &children);
    auto seconds = [](const timeval& value) { return double(value.tv_sec) + 1e-6 * double(value.tv_usec); };
    std::printf("processor time of %s and its simulations: %.1f s user, %.1f s system\n", program.c_str(),
                seconds(self.ru_utime) + seconds(children.ru_utime),
                seconds(self.ru_stime) + seconds(children.ru_stime));
}

std::string subcircuit_text(const std::string& text, const std::string& name,
                            const std::string& origin)
{
    const std::string wanted = lower(name);
    std::istringstream lines(text);
    std::string line, result;
    int found = 0;
    bool inside = false;
    while (std::getline(lines, line)) {
        auto [first, second] = leading_words(line);
        if (first == ".subckt") {
            if (inside)
                throw MeasureError(origin + ": subcircuit " + name + " holds a nested .subckt");
            if (second == wanted) {
                inside = true;
                ++found;
            }
        }
        if (inside)
            result += line + "\n";
        if (inside && first == ".ends")
            inside = false;
    }
    if (found == 0)
        throw MeasureError(origin + ": no subcircuit " + name);
    if (found > 1)
        throw MeasureError(origin + ": subcircuit " + name + " is defined " + std::to_string(found) + " times");
    if (inside)
        throw MeasureError(origin + ": subcircuit " + name + " has no .ends");
    return result;
}

std::string read_subcircuit(const std::string& path, const std::string& name)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot read " + path);
    std::stringstream text;
    text << file.rdbuf();
    return subcircuit_text(text.str(), name, path);
}

}  // namespace scuclk
