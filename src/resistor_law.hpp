// -----------------------------------------------------------------------------
// resistor_law.hpp -- declared temperature law of kit resistors
// -----------------------------------------------------------------------------
#pragma once

#include <string>

namespace scuclk {

// R(T) = R(tnom) (1 + tc1 (T - tnom) + tc2 (T - tnom)^2), T in C.
struct ResistorLaw {
    double tc1 = 0, tc2 = 0;   // 1/K, 1/K^2
    double tnom = 27;          // C, ngspice's default

    double factor(double temp) const;
};

// The law of ".model NAME r ..." inside one subcircuit of the kit's SPICE
// text. A card without tc1 or tc2 has zero there, and one in braces is taken
// from a .param line of the text that gives a plain number. A missing
// subcircuit or card, a parameter without such a line or a garbled number
// throws.
ResistorLaw read_resistor_law(const std::string& text, const std::string& subcircuit,
                              const std::string& model, const std::string& origin);

}  // namespace scuclk
