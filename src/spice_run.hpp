// -----------------------------------------------------------------------------
// spice_run.hpp -- corner settings and ngspice batch runs
// -----------------------------------------------------------------------------
#pragma once

#include <string>

namespace scuclk {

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

// Writes text to folder/name and runs ngspice -b on it with its log beside
// it. A non-zero exit, a missing log or a simulator error line throws.
void run_ngspice(const Corner& corner, const std::string& name, const std::string& text);

std::string standard_cell_spice();

// The lines of one subcircuit, from its .subckt line to its .ends, out of
// SPICE text. A subcircuit that is missing, given twice, nested or left
// without .ends throws.
std::string subcircuit_text(const std::string& text, const std::string& name,
                            const std::string& origin);

// The same out of a file.
std::string read_subcircuit(const std::string& path, const std::string& name);

}  // namespace scuclk
