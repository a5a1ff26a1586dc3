// -----------------------------------------------------------------------------
// loop_metrics.hpp -- phase error, static phase error and spur
// -----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <utility>
#include <vector>

namespace scuclk {

class Table;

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

// The samples whose reference edge lies reach or more before the end of
// the run, in order. A later edge may have lost its feedback partner to the
// run's end. A stop or reach that is not finite, or a negative reach, throws.
std::vector<PhaseSample> samples_reached(const std::vector<PhaseSample>& samples,
                                         double stop, double reach);

// Largest magnitude of the phase error, s.
double largest_error(const std::vector<PhaseSample>& samples);

// Mean phase error, s (signed: feedback late is positive).
double mean_error(const std::vector<PhaseSample>& samples);

// The sample nearest each expected reference edge. An expected edge with
// no sample within tolerance is an error, so a gap never shortens a window.
std::vector<PhaseSample> samples_at(const std::vector<PhaseSample>& samples,
                                    const std::vector<double>& expected_edges,
                                    double tolerance);

// Largest minus smallest phase error, s.
double error_spread(const std::vector<PhaseSample>& samples);

// Drift of the phase error, s a reference cycle: the slope of a straight
// line fitted to the samples against their reference edges. Fewer than
// three samples, a non-finite value or edges out of order throw.
double error_drift(const std::vector<PhaseSample>& samples, double reference_period);

// Largest magnitude of one - other, element by element, s. Responses of
// unequal length, empty or holding a non-finite value are an error.
double largest_difference(const std::vector<double>& one,
                          const std::vector<double>& other);

// Response to a step: each error less the mean of the settled errors just
// before the step, so a static phase error is no part of it. No settled
// errors, or a non-finite value, is an error.
std::vector<double> step_response(const std::vector<double>& errors,
                                  const std::vector<double>& settled);

// Gap between two runs' feedback edges carried back to time zero along the
// line through the second and last gaps, s (other minus one). Runs of the
// same start whose dividers left power-up a ring cycle apart show about one
// ring period. Fewer than three edges in either, or a non-finite edge, is an
// error.
double divider_phase_offset(const std::vector<double>& one,
                            const std::vector<double>& other);

// Control voltage at which a band reaches the target, on the straight line
// between its two neighbouring points (control, frequency) that bracket it.
// The points may come in any order. NaN when no two points bracket the
// target. Fewer than two points, a value that is not a number, or a
// frequency that does not rise with control throw.
double bracketed_control(std::vector<std::pair<double, double>> points, double target);

// Rising feedback edges of a run from power-up, from the first that ends a
// whole count of the divider on: divide or more rising clock edges since the
// feedback edge before it (or since the run's start). Edges before it come
// from power-up or from a partial first count. Both columns are crossed at
// vdd / 2. A missing column, clock or feedback edges out of order or not
// finite, a divide below one, or no edge after a whole count throw.
std::vector<double> counted_feedback_edges(const Table& table,
                                           const std::string& feedback_column,
                                           const std::string& clock_column,
                                           double vdd, int divide);

// Frequencies of the first and second halves of a run of like edges, the
// middle edge counted in both. Fewer than three edges, a non-finite edge or
// edges out of order throw.
struct HalfFrequencies {
    double first;
    double second;
};
HalfFrequencies half_frequencies(const std::vector<double>& edges);

// Output edges in each interval from one feedback edge to the next, the
// interval's first edge counted and its last not. Fewer than two feedback
// edges, no output edge, or edges out of order or not finite throw.
std::vector<int> edges_per_interval(const std::vector<double>& feedback_edges,
                                    const std::vector<double>& output_edges);

// Counts of a closed run over its judged feedback intervals: ring cycles in
// each interval from the divider's own clock, and output edges in each
// interval and from the first feedback edge to the last. The counts are
// right when every interval holds divide ring cycles and the output holds
// divide x intervals / post_divide edges within less than one. Where divide
// is a multiple of post_divide, every interval must also hold exactly
// divide / post_divide output edges. Otherwise the output's count alternates
// from interval to interval, so only its total is judged. Fewer than two
// feedback edges, no clock or output edge, edges out of order or not finite,
// or a divide or post-divide below one throw.
struct CycleCount {
    std::vector<int> ring;        // ring cycles in each interval
    std::vector<int> output;      // output edges in each interval
    int output_total = 0;
    double output_expected = 0;
    std::string fault;            // empty when the counts are right
};
CycleCount count_cycles(const std::vector<double>& feedback_edges,
                        const std::vector<double>& clock_edges,
                        const std::vector<double>& output_edges,
                        int divide, int post_divide);

// A waveform's value at a time, interpolated between its points. A time
// outside the waveform, unequal lengths or a non-finite value throw.
double value_at(const std::vector<double>& time, const std::vector<double>& value,
                double when);

// Sideband at the reference frequency, dBc, from the output's rising edge
// times: the edge-time deviation from a straight-line fit is resolved at
// f_ref, and a peak phase deviation beta gives 20 log10(beta/2).
double reference_spur_dbc(const std::vector<double>& output_edges,
                          double reference_frequency);

}  // namespace scuclk
