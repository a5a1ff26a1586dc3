// -----------------------------------------------------------------------------
// linear.hpp -- small-signal loop: gain, crossover, transfers
// -----------------------------------------------------------------------------
#pragma once

#include "params.hpp"

#include <complex>

namespace scuclk::model {

// One operating point of the loop, in lock.
struct LoopPoint {
    double icp_up = 0;        // A
    double icp_down = 0;      // A
    double kvco = 0;          // Hz/V at the lock point, ring frequency
    int n = 0;                // feedback division
    Filter filter;
    double reference = 50e6;  // Hz
    double pfd_reset = 0;     // s, both currents on; no part of the gain
    double delay = 0;         // s, ring edge to feedback edge, in the loop
    double control_pole = 0;  // Hz, ring's vctrl to tail-current path; 0 for none
};

// Pump, KVCO and filter at N, band, pump code and lock voltage. KVCO is
// the local slope of the band's table at vctrl.
LoopPoint loop_point(const LoopParams& params, int n, int band, int code, double vctrl);

// Volts on vctrl per ampere into cp_out, the exact third-order network.
std::complex<double> filter_transimpedance(const Filter& filter, double frequency);

// Ampere into cp_out per volt on cp_out.
std::complex<double> filter_admittance(const Filter& filter, double frequency);

// Open-loop gain Icp/(2 pi) Z(s) 2 pi KVCO/(s N) exp(-s (T/2 + delay)),
// with KVCO rolled off by the ring's control pole.
// Throws MeasureError on a current, KVCO, N or filter part that is not
// positive, since a loop of swapped sign has no margin to report.
std::complex<double> open_loop_gain(const LoopPoint& point, double frequency);

// Phase of the open-loop gain in degrees, unwrapped from -90 at DC.
double open_loop_phase_deg(const LoopPoint& point, double frequency);

struct Crossover {
    double frequency = 0;         // Hz, |L| = 1
    double phase_margin_deg = 0;
};

// Throws unless |L| crosses 1 exactly once between 1 kHz and half the
// reference.
Crossover crossover(const LoopPoint& point);

// Output phase per reference phase, N L/(1 + L); the in-band gain is N.
std::complex<double> closed_loop(const LoopPoint& point, double frequency);

// Output phase per ring phase, 1/(1 + L).
std::complex<double> error_transfer(const LoopPoint& point, double frequency);

// Supply ripple as deterministic jitter.
struct RippleSweep {
    double pushing = 0;          // Hz/V of supply, ring frequency
    double output = 1e9;         // Hz, frequency at which jitter is taken
    double ripple_pp = 10e-3;    // V peak to peak
    double from = 10e3;          // Hz
    double to = 10e6;            // Hz
    int points = 400;            // log-spaced
};

// Worst peak-to-peak time deviation over the sweep, ps. A sine of frequency
// fm and amplitude A on the supply moves the ring's phase by
// pushing A/fm radians (open loop); the loop passes 1/(1 + L) of it.
double ripple_dj_ps(const LoopPoint& point, const RippleSweep& sweep);

}  // namespace scuclk::model
