// -----------------------------------------------------------------------------
// ring_table.hpp -- ring tuning table from transistor runs
// -----------------------------------------------------------------------------
#pragma once

#include "params.hpp"
#include "spice_run.hpp"
#include "waveform.hpp"

#include <array>
#include <functional>
#include <string>
#include <vector>

namespace scuclk::model {

// ============================================================================
// Control window, park taps and supply range
// ============================================================================
constexpr double control_window_low  = 0.40;   // V
constexpr double control_window_high = 1.20;   // V
constexpr double tap_low_share       = 0.306;  // of VDD
constexpr double tap_mid_share       = 0.444;
constexpr double tap_high_share      = 0.583;
constexpr double tap_bottom_share    = 8.0 / 36;
constexpr double tap_top_share       = 24.0 / 36;

// Warming allowance of each band pair F, F + 1 in counts of 96, as the
// controller holds it
constexpr std::array<int, 7> room_allowance = {10, 8, 5, 2, 0, -2, -3};
constexpr double supply_low          = 1.71;   // V
constexpr double supply_high         = 1.89;   // V

// Typical frequency of a band at a control voltage, that sizes a first run.
double first_guess(int band, double control);

// Control voltages of every band curve, window ends included.
std::vector<double> table_controls();

// Control voltages of the model's ring tables at the given supply: those of
// table_controls, two below the window and one above it, so that the loop
// is simulated past the window's ends.
std::vector<double> model_table_controls(double vdd);

// The part of a band curve inside the control window, with an end
// interpolated where the curve runs past it. Everything that judges the
// window reads the curve through this.
BandCurve window_part(const BandCurve& curve);

// The window ends and its middle: the band edges and the band order.
std::vector<double> range_controls();

// ============================================================================
// Transistor runs
// ============================================================================
// One setting of the ring on its own bias, both buffers loaded by a kit
// inverter each. The estimate sizes the run and its time step. A point that
// has not settled is run again with twice the settling time, and one that
// ran faster than its time step allows is run again on its own frequency.
struct RingPoint {
    int band = 0;
    double control = 0;    // V
    double supply = 0;     // V, ring, bias and buffers together
    double estimate = 0;   // Hz
    double frequency = 0;  // Hz, at the feedback buffer's output
    double stretch = 1;    // settling time, times the standard
    bool outputs = false;  // the table also holds the ring outputs v(p), v(n)
    std::string table{};   // simulator table of the run that gave frequency
};

// Runs every point at the given temperature, one ngspice session a band, or
// one for all when every point carries an estimate. The bands run in up to
// chains sessions side by side, inside the bench's ngspice slots and at the
// calling thread's priority. Decks and tables are written to
// corner.folder with names that start with run_name. A point that does not
// oscillate or settle throws MeasureError.
void measure_ring_points(const Corner& corner, double temp, std::vector<RingPoint>& points,
                         const std::string& run_name, int chains = 1);

// Bands whose pushing a ring table measures at the mid tap, across
// supply_low to supply_high. The pushing of a band not measured is NaN.
enum class Pushing { none, every_band, one_band };
constexpr int pushing_band = 4;   // the band that Pushing::one_band measures

// Tuning table of all eight bands at one supply and temperature, at the
// given control voltages, with two supply points for each band whose
// pushing is measured.
RingTable measure_ring_table(const Corner& corner, double vdd, double temp,
                             const std::string& run_name, Pushing pushing = Pushing::every_band, int chains = 1,
                             const std::vector<double>& controls = table_controls());

// Pushing of every band of other from the pushing_band that it measured: each
// band keeps the share of its mid-tap frequency per volt that own gives it,
// times the ratio of the two tables' shares in pushing_band. This saves 14
// supply points (about 17 s of processor time a corner). Against a run that
// measured every band at tt, ss and ff, the carried pushing came within 3%
// except in band 0 at ss, where it was 12% low at -40 C. A pushing of own or
// of other's pushing_band that is not a number throws.
void fill_pushing(RingTable& other, const RingTable& own);

// A run whose frequency still moves between the halves of its measured span.
struct UnsettledError : MeasureError {
    using MeasureError::MeasureError;
};

// Mean frequency of the rising crossings after settle, over at least
// cycles whole periods. The halves of that span must agree within
// tolerance (a share), or the run has not settled.
double settled_frequency(const std::vector<double>& time, const std::vector<double>& value,
                         double threshold, double settle, int cycles, double tolerance = 0.01);

// Estimate for the rerun of a point whose run ended with too few settled
// edges: the frequency over its last two periods, or half the old estimate
// when the run has fewer than three rising edges. Edges that do not rise
// throw.
double rerun_estimate(const std::vector<double>& edges, double estimate);

// Frequency of column v(fb) of one point's simulator table.
double point_frequency(const std::string& path, double threshold, double settle, int cycles);

// ============================================================================
// Table analysis
// ============================================================================
// Slope of the parabola through the three table points nearest vctrl, Hz/V.
double local_slope(const BandCurve& curve, double vctrl);

// Frequency change between two control voltages over their distance, Hz/V.
double chord_slope(const BandCurve& curve, double from, double to);

// Lowest and highest frequency of a band over the control window.
double band_low(const BandCurve& curve);
double band_high(const BandCurve& curve);

// Overlap of two bands' frequency ranges as a percentage of the span of the
// lower one (the band with the lower lowest frequency). Negative is a gap.
double overlap_percent(const BandCurve& first, const BandCurve& second);

struct WorstOverlap {
    int band = -1;        // faster band of the pair; the pair is band, band + 1
    double percent = 0;
};

// Least overlap over the seven adjacent pairs.
WorstOverlap least_overlap(const RingTable& table);

// Throws MeasureError unless every band has rising control points and
// positive frequencies, frequency rising with control inside the window,
// and every band below the band before it.
void check_tuning(const RingTable& table);

// ============================================================================
// Log tables
// ============================================================================
// The band that the controller keeps for the target, from the exact
// frequencies: successive approximation at the mid tap, then the rooms of
// the two candidates at the bottom and top taps.
int chosen_band(const RingTable& table, double target);

// The same choice on frequencies from a function of band and control
// voltage, which is asked only for the points that the search visits: three
// at the mid tap and two at the bottom and top taps.
int chosen_band(const std::function<double(int, double)>& frequency, double vdd, double target);

// KVCO of every band at the window ends and taps, and the taps' chord.
void print_kvco(const RingTable& table);

// Pushing of every band at the mid tap, the change of the mid-tap
// frequency from table to other (another temperature, same supply), and
// other's own pushing (NaN where it was not measured).
void print_pushing(const RingTable& table, const RingTable& other);

// Band, lock point in the window, local slope against the taps' chord, and
// the room to the window ends against pushing over the supply range plus
// the change to other, for N = 10 to 20 at 50 MHz.
void print_lock_points(const RingTable& table, const RingTable& other);

}  // namespace scuclk::model
