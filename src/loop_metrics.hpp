// -----------------------------------------------------------------------------
// loop_metrics.hpp -- phase error, static phase error and spur
// -----------------------------------------------------------------------------
#pragma once

#include <vector>

namespace scuclk {

struct PhaseSample {
    double time;   // reference edge
    double error;  // feedback edge minus reference edge, s
};

// Pairs every reference edge with the nearest feedback edge within half a
// reference period. A reference edge with no such partner is an error.
std::vector<PhaseSample> phase_errors(const std::vector<double>& reference_edges,
                                      const std::vector<double>& feedback_edges,
                                      double reference_period);

// The last count samples; fewer than count is an error.
std::vector<PhaseSample> last_samples(const std::vector<PhaseSample>& samples,
                                      std::size_t count);

// Largest magnitude of the phase error, s.
double largest_error(const std::vector<PhaseSample>& samples);

// Mean phase error, s (signed: feedback late is positive).
double mean_error(const std::vector<PhaseSample>& samples);

// Sideband at the reference frequency, dBc, from the output's rising edge
// times: the edge-time deviation from a straight-line fit is resolved at
// f_ref, and a peak phase deviation beta gives 20 log10(beta/2).
double reference_spur_dbc(const std::vector<double>& output_edges,
                          double reference_frequency);

}  // namespace scuclk
