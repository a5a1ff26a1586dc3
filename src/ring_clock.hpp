// -----------------------------------------------------------------------------
// ring_clock.hpp -- ring output capture and its replay as a clock
// -----------------------------------------------------------------------------
#pragma once

#include "waveform.hpp"

#include <string>
#include <vector>

namespace scuclk {

// One period of the ring's differential outputs, from a rising crossing of
// p - n (time zero) to the next. The last sample repeats the first.
struct RingWave {
    std::vector<double> time;  // s
    std::vector<double> p, n;  // V
    double period() const { return time.empty() ? 0 : time.back(); }
};

// The last whole period of columns v(p) and v(n) of a ring-alone table.
// Its length must lie within 1% of 1/frequency, the run's settled figure,
// and the feedback buffer's output v(fb) must rise exactly once in it. A
// period with fewer than min_samples samples, a swing under 0.1 V or ends
// that differ by more than 2% of the swing also throws.
RingWave capture_period(const Table& table, double frequency, double threshold, int min_samples = 24);

// One output as a mean and harmonics of the fundamental, each an amplitude
// (V) and a phase (degrees) of a sine, in the form of ngspice's sin source.
struct Harmonics {
    double mean = 0;
    std::vector<double> amplitude, phase;
    double at(double frequency, double t) const;
};

// Both outputs of a ring wave at its fundamental, which can be replayed at
// another frequency by changing it.
struct RingSeries {
    double frequency = 0;  // Hz
    Harmonics p, n;
};

// The fewest harmonics, up to most, that give every sample of p and of n
// within tolerance. A wave that needs more throws.
RingSeries fitted_series(const RingWave& wave, double tolerance, int most);

// Largest distance of the series from the wave's samples of p and n, with
// the series at the wave's own period.
double series_error(const RingSeries& series, const RingWave& wave);

// A chain of sin sources, the mean on the first, from node to ground. The
// inner nodes are node_1, node_2 and so on.
std::string series_sources(const std::string& name, const std::string& node, const Harmonics& harmonics,
                           double frequency);

// The run that wrote a ring-alone table: the table's file name without its
// point number and extension (clock_all_0 for .../clock_all_0_1.txt).
std::string table_run(const std::string& table);

}  // namespace scuclk
