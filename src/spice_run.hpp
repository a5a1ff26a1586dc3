// -----------------------------------------------------------------------------
// spice_run.hpp -- corner settings and ngspice batch runs
// -----------------------------------------------------------------------------
#pragma once

#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace scuclk {

class Table;

struct Corner {
    std::string name;
    std::string header;   // model includes and .param vdd
    std::string netlist;  // the blocks' subcircuits
    std::string folder;   // run folder
    std::string root;     // project root
    double vdd = 0;
    double temp = 0;

    // From SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
    // SIGNOFF_VDD and SIGNOFF_TEMP; a missing one is an error.
    static Corner from_environment();
};

// Node voltages of an operating point, renamed for another deck. The table
// is written by "wrdata FILE all" after a transient without uic, so its
// first row, at time zero, is the operating point. Each node takes the
// prefix that places gives for the first part of its name (up to the first
// dot). Nodes in skip are left out, as are the scale, which "all" repeats
// among the vectors, and ngspice's own vectors, whose names hold '#'
// (device-internal nodes and branch currents). A node with no place, a
// first row not at time zero or no node at all throws.
using NodeVoltages = std::vector<std::pair<std::string, double>>;
NodeVoltages operating_point_nodes(const Table& table,
                                   const std::map<std::string, std::string>& places,
                                   const std::set<std::string>& skip);

// Writes text to folder/name and runs ngspice -b on it with its log beside
// it. Each of variables is set (-D) before the deck is read. A non-zero
// exit, a missing log or a simulator error line throws.
void run_ngspice(const Corner& corner, const std::string& name, const std::string& text,
                 const std::vector<std::string>& variables = {});

std::string standard_cell_spice();

// Processor time of this program and of every simulation it has waited for,
// one line on standard output, for the verification table's CPU column.
void print_processor_time(const std::string& program);

// A bench deck from a committed template: its title line, then the corner's
// header and netlist and the kit's cells, then the rest of the template with
// its one line of run settings (settings, a line that starts with .param)
// replaced by the given line. A template whose settings line is missing or
// given twice, or that has no title line, throws.
std::string deck_from_template(const Corner& corner, const std::string& text,
                               const std::string& origin, const std::string& settings,
                               const std::string& replacement);

// The same from a template file; a file that cannot be read throws.
std::string deck_from_template_file(const Corner& corner, const std::string& path,
                                    const std::string& settings, const std::string& replacement);

// The lines of one subcircuit, from its .subckt line to its .ends, out of
// SPICE text. A subcircuit that is missing, given twice, nested or left
// without .ends throws.
std::string subcircuit_text(const std::string& text, const std::string& name,
                            const std::string& origin);

// The same out of a file.
std::string read_subcircuit(const std::string& path, const std::string& name);

}  // namespace scuclk
