// -----------------------------------------------------------------------------
// params.hpp -- loop model parameters measured at one corner
// -----------------------------------------------------------------------------
#pragma once

#include <array>
#include <string>
#include <vector>

namespace scuclk::model {

// Ring frequency against control voltage in one band, at the feedback
// buffer's output. Control rises; frequency rises with it.
struct BandCurve {
    std::vector<double> control;    // V
    std::vector<double> frequency;  // Hz

    double at(double vctrl) const;        // piecewise linear, clamped at the ends
    double slope(double vctrl) const;     // local KVCO, Hz/V
    // Control voltage giving the frequency; NaN outside the table.
    double control_for(double target) const;
};

// The ring's tuning table at one supply and temperature, band 0 fastest.
struct RingTable {
    double vdd = 0;                   // V
    double temp = 0;                  // C
    std::array<BandCurve, 8> band;
    std::array<double, 8> pushing{};  // Hz/V of supply, at the mid tap, each band
};

// Pump currents for every code with cp_out at the mid tap, and their shape
// against cp_out from ground to the supply, measured at one code, both at
// the corner's supply.
struct PumpTable {
    std::array<double, 16> up{};    // A, sourced into cp_out
    std::array<double, 16> down{};  // A, sunk from cp_out

    std::vector<double> output;      // V, cp_out, rising
    std::vector<double> up_shape;    // share of the mid-tap current at each output voltage
    std::vector<double> down_shape;

    // Shapes piecewise linear in cp_out and held at the ends, and the
    // currents as the mid-tap current times the shape. A shape that does
    // not match the output voltages, or a code outside 0 to 15, throws.
    double up_share(double cp_out) const;
    double down_share(double cp_out) const;
    double up_at(int code, double cp_out) const;
    double down_at(int code, double cp_out) const;
};

// Third-order passive filter: R1 in series with C1 from cp_out, C2 on
// cp_out, R3 from cp_out to vctrl and C3 on vctrl, each fitted to the
// filter's netlist at the corner (pump output and ring input included).
struct Filter {
    double r1 = 0, c1 = 0, c2 = 0, r3 = 0, c3 = 0;
};

struct LoopParams {
    std::string corner;
    double vdd = 0;            // V
    double temp = 0;           // C
    double reference = 50e6;   // Hz

    PumpTable pump;
    Filter filter;
    RingTable ring;            // at the corner's own temperature
    RingTable ring_other;      // at the other end of the temperature range

    double pfd_reset = 0;      // s, width of the detector's reset pulse
    double divider_delay = 0;  // s, ring edge to feedback edge
    BandCurve control_pole;    // Hz against vctrl, the ring's control path
    double tap_bottom = 0;     // V, park taps at the corner's supply
    double tap_low = 0;
    double tap_mid = 0;
    double tap_high = 0;
    double tap_top = 0;
};

}  // namespace scuclk::model
