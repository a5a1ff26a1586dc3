// -----------------------------------------------------------------------------
// noise.hpp -- phase noise and jitter estimate of the loop
// -----------------------------------------------------------------------------
#pragma once

#include "linear.hpp"
#include "params.hpp"
#include "spice_run.hpp"

#include <string>
#include <vector>

namespace scuclk::model {

// ============================================================================
// Impulse sensitivity of one ring node
// ============================================================================
// A charge kick into one node, and the node's voltage step across it
// (kicked run minus free run).
struct Kick {
    double time = 0;     // s, middle of the pulse
    double charge = 0;   // C, into the node
    double step = 0;     // V
    int node = 0;        // which of the kicked nodes
};

// Phase shift per injected charge h(phi) = delta phi / delta q, in rad/C,
// so that Gamma(phi) = qmax h(phi).
struct Sensitivity {
    double period = 0;                // s
    std::vector<double> phase;        // rad, 0 to 2 pi, rising
    std::vector<double> per_charge;   // rad/C
    double capacitance = 0;           // F, from the kicks' voltage steps
    double amplitude = 0;             // V, half the node's swing

    double qmax() const { return capacitance * amplitude; }
    double at(double phi) const;      // periodic, linear between points
    double rms() const;               // of h over one cycle
    double mean() const;
};

// Each kick's phase comes from the free run's rising reference edges, and
// its phase shift from the change of the edge offset (kicked minus free)
// across it, taken from the edges that fall in the last settle_cycles
// periods before the next kick, whichever node the next kick goes to. The
// result holds the kicks of the one node asked for. An edge advanced by the
// kick is a positive phase shift. A kick whose voltage step has the other
// sign to its charge, an edge without a partner, a kick window with no
// settled edge or a node with no kick throws.
Sensitivity impulse_sensitivity(const std::vector<double>& free_edges,
                                const std::vector<double>& kicked_edges,
                                const std::vector<Kick>& kicks, int node = 0,
                                double settle_cycles = 1.5);

// Line through a settled ring's rising edges, from the first to the one
// cycles later: edge k lies at start + k period. Fewer than cycles + 1
// edges, edges that do not rise or a non-finite edge throws.
struct EdgeLine {
    double start = 0;    // s
    double period = 0;   // s

    double at(int edge) const { return start + edge * period; }
};
EdgeLine edge_line(const std::vector<double>& edges, int cycles);

// Trip of a detector input stage from the "coarse = V" and "trip = V" lines
// of its run, the crossings of a coarse sweep and of a fine one about it. A
// fine trip further than one coarse step from the coarse one, or a missing or
// garbled line, throws.
double receiver_trip(const std::string& text, double coarse_step);

// ============================================================================
// Ring phase noise
// ============================================================================
// Short-circuit noise currents of one stage's two outputs with the stage
// held at one point of the cycle, single-sided, A^2/Hz: p, n and their sum.
struct StageNoise {
    double phase = 0;                    // rad, same reference as Sensitivity
    std::vector<double> p, n, sum;       // at the spectrum's frequencies
};

// One measured stage, standing for count stages of the ring that carry the
// same loads.
struct StageModel {
    int count = 1;
    Sensitivity node;                    // of its p output; n is half a cycle on
    std::vector<StageNoise> points;      // over one cycle
};

// The white part of a density is its value at the top frequency, and the
// flicker part what lies above that at each frequency.
struct RingNoise {
    std::vector<double> frequency;       // Hz, rising, last one well above flicker
    std::vector<StageModel> stages;
    std::vector<double> bias_voltage;    // V^2/Hz on the tails' common gate
    double bias_gain = 0;                // Hz/V, ring frequency per volt there
};

// Single-sideband phase noise of the free ring, 1/Hz, at each offset
// (Hajimiri and Lee):
//   white    L = sum over stages of count mean_phi[h' S_w h] / (2 w^2)
//   flicker  L = sum over stages of count (mean_phi[h_p a_p + s h_n a_n])^2 / (2 w^2)
//   bias     L = K^2 S_v / (2 f^2)
// with w = 2 pi f, h = (h_p, h_n), S_w the 2x2 white density of the outputs
// (cross term from the sum), a the square roots of the flicker densities,
// s the sign of their correlation, K the frequency per volt of the tails'
// common gate and S_v its voltage density. The flicker rule treats each
// stage's flicker as one slow source whose share into each node follows
// the node's density over the cycle.
struct RingPhaseNoise {
    std::vector<double> white, flicker, bias;   // 1/Hz
};
RingPhaseNoise ring_phase_noise(const RingNoise& noise, const std::vector<double>& offsets);

// Squared magnitude of a noise spectrum written by wrdata (frequency, then
// the named column), checked against the frequency grid asked for. A missing
// or garbled file, another grid or a negative value throws.
std::vector<double> read_noise_density(const std::string& path,
                                       const std::vector<double>& frequency,
                                       const std::string& column = "onoise_spectrum");

// Thermal noise of a lone resistor against 4kT R, from a .noise run that
// drives it by a current source and writes onoise_spectrum (V) and
// inoise_spectrum (A). Their product is 4kT whatever the resistance. The
// ratio is their mean over the points up to 1 MHz, under the resistor's own
// poles. A ratio more than 3% from one, a missing column, a value not above
// zero or no point in range throws.
double lone_resistor_noise(const Table& table, double temperature);

// Time-averaged baseband density of noise passed only while a pulse train
// of the given duty and rate is high (or, with passed_high false, low): the
// sum over harmonics k of |g_k|^2 S(|f - k rate|), g_k the pulse's Fourier
// coefficients. S is taken from the table (power law between points, its
// end values beyond it). White noise keeps the duty, noise slower than the
// rate keeps the duty's square.
std::vector<double> gated_density(const std::vector<double>& frequency,
                                  const std::vector<double>& density, double duty,
                                  double rate, const std::vector<double>& offsets,
                                  bool passed_high = true);

// ============================================================================
// Integration
// ============================================================================
// RMS time jitter, s, of a carrier with single-sideband phase noise L(f)
// (1/Hz, linear) between from and to: sqrt(2 integral L df) / (2 pi f0).
// L is taken as a power law between points. A range outside the table, a
// frequency that does not rise or a negative or non-finite value throws.
double integrated_jitter(const std::vector<double>& frequency,
                         const std::vector<double>& phase_noise,
                         double carrier, double from, double to);

// Phase noise in dBc/Hz at one offset of L(f) (1/Hz, linear), taken as a
// power law between points. An offset outside the table, a frequency that
// does not rise, or a value that is not above zero or not finite throws.
double spot_phase_noise(const std::vector<double>& frequency, const std::vector<double>& phase_noise,
                        double offset);

// Offsets of the spot values that the model bench prints.
const std::vector<double>& spot_offsets();

// ============================================================================
// Loop combination
// ============================================================================
// Single-sided densities of the sources at offsets f, each where it enters.
struct LoopSources {
    std::vector<double> frequency;      // Hz
    std::vector<double> ring;           // 1/Hz, L of the free ring
    std::vector<double> pump;           // A^2/Hz into cp_out, time-averaged
    std::vector<double> reference;      // s^2/Hz, edge time at the detector
    double temperature = 300;           // K, for R1 and R3
};

// Output phase noise by source, 1/Hz (L at the ring's frequency), with G the
// open-loop gain, Z the filter's transimpedance and K the KVCO:
//   ring        L_ring |1/(1 + G)|^2
//   pump        S_i |Z 2 pi K / s|^2 |1/(1 + G)|^2 / 2
//   resistors   4kT R1 and 4kT R3 through the filter to vctrl, then as the pump
//   reference   S_t (2 pi fref)^2 |N G/(1 + G)|^2 / 2
struct PhaseNoiseTable {
    std::vector<double> frequency;
    std::vector<double> ring, pump, resistors, reference, total;
};
PhaseNoiseTable loop_phase_noise(const LoopPoint& point, const LoopSources& sources);

// ============================================================================
// Estimate at a corner
// ============================================================================
struct JitterEstimate {
    double total = 0, ring = 0, pump = 0, resistors = 0, reference = 0;  // s rms
    double ring_white = 0, ring_flicker = 0, ring_bias = 0;              // s rms, parts of ring
    double carrier = 0;                                                 // Hz
    double isf_rms = 0, isf_mean = 0;       // Gamma of an inner stage's output
    double qmax = 0;                        // C
    double output_isf_rms = 0, output_isf_mean = 0, output_qmax = 0;  // the ring's output node
    double bias_gain = 0;                   // Hz/V
    PhaseNoiseTable table;
    RingPhaseNoise ring_free;               // at table.frequency
};

// Detector input stages at their trip points and the feedback divider's
// output edge, which do not depend on the lock point.
struct ReferenceNoise {
    double ref_density = 0, fb_density = 0;   // V^2/Hz, input-referred
    double fb_rise = 0;                       // s, 10 to 90%
};
ReferenceNoise reference_noise(const Corner& corner, int ndiv, double carrier);

// Transistor runs in corner.folder at the lock point that the controller
// chose: the ring's pilot, free and kicked runs, its stage .noise runs, and
// the bias and pump .noise runs.
struct JitterRuns {
    int band = -1;
    double vctrl = 0;                         // V
    int code = -1;
    double carrier = 0;                       // Hz
    double ring_frequency = 0;                // Hz, the ring alone
    RingNoise ring;
    std::vector<double> pump_on, pump_off;    // A^2/Hz into cp_out
    std::string log;                          // the free ring against its pilot
    std::string bias_log;                     // the bias run's lone resistors
};
JitterRuns run_jitter_decks(const Corner& corner, int band, double vctrl, int code, double carrier);

// The runs combined through the loop at its lock point, integrated from
// 10 kHz to 20 MHz at N times the reference. The kicked nodes' sensitivity
// goes to jitter_isf.txt in corner.folder.
JitterEstimate combine_jitter(const Corner& corner, const LoopPoint& point, const JitterRuns& runs,
                              const ReferenceNoise& reference);

// The figure lines: jitter_ps and one share a source.
void print_jitter(const JitterEstimate& estimate);

// The figure lines of the free ring's and the locked output's phase noise
// at each spot offset, dBc/Hz.
void print_spot_noise(const JitterEstimate& estimate);

// ============================================================================
// Free ring in every band
// ============================================================================
// The free ring's phase noise at one band and control voltage, from the
// ring's kicked runs, its stage .noise runs and the bias .noise run in
// corner.folder. The carrier sizes the runs and must lie within 10% of the
// ring's frequency.
struct FreeRingNoise {
    int band = -1;
    double vctrl = 0;            // V
    double frequency = 0;        // Hz, the ring alone
    std::vector<double> offsets; // Hz
    RingPhaseNoise noise;        // 1/Hz at the offsets
};
FreeRingNoise free_ring_noise(const Corner& corner, int band, double vctrl, double carrier);

// L(f) by source, dBc/Hz, one row an offset, with a header naming the run.
void write_phase_noise(const std::string& path, const JitterEstimate& estimate,
                       const std::string& origin);

}  // namespace scuclk::model
