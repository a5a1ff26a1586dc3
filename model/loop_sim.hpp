// -----------------------------------------------------------------------------
// loop_sim.hpp -- event-driven plant of the loop
// -----------------------------------------------------------------------------
#pragma once

#include "params.hpp"

#include <array>
#include <deque>
#include <functional>
#include <vector>

namespace scuclk::model {

// ============================================================================
// Loop filter
// ============================================================================
// Node voltages of the filter: the top plate of C1, the pump output and the
// ring's control input.
struct FilterState {
    double c1_top = 0;  // V
    double cp_out = 0;  // V
    double vctrl  = 0;  // V
};

// A grounded RC network of three nodes, C dx/dt = -G x + u, solved in its
// modes. With y = C^(1/2) x and M = C^(-1/2) G C^(-1/2) = Q diag(lambda) Q^T,
// each mode obeys dz/dt = -lambda z + w, so for u constant over dt
//     z(dt)      = z0 e^(-lambda dt) + w (1 - e^(-lambda dt)) / lambda
//     int z dt   = z0 (1 - e^(-lambda dt)) / lambda + w (dt - (1 - e^(-lambda dt)) / lambda) / lambda
// with the limits z0 + w dt and z0 dt + w dt^2 / 2 for the floating mode.
class Network {
public:
    using Vector = std::array<double, 3>;
    using Matrix = std::array<Vector, 3>;

    Network() = default;
    Network(const Vector& capacitance, const Matrix& conductance);

    // State after dt with the node currents u held; integral of each node
    // voltage over the same time if wanted.
    Vector advance(const Vector& state, const Vector& current, double dt,
                   Vector* integral = nullptr) const;

    const Vector& rates() const { return lambda; }  // 1/s, one a mode

private:
    Vector root_capacitance{};  // C^(1/2)
    Matrix modes{};             // Q, columns are modes
    Vector lambda{};
};

// The third-order filter, free and parked. Parked, the park driver holds
// cp_out and the C1 plate at the tap through one conductance each, sized so
// that the slowest parked mode has the park time constant.
class LoopFilter {
public:
    LoopFilter() = default;
    LoopFilter(const Filter& filter, double park_time_constant);

    // Exact step over dt: pump current into cp_out when free, tap voltage
    // when parked. The mean of vctrl over the step is returned if wanted.
    FilterState advance(const FilterState& state, double pump_current, bool parked,
                        double tap, double dt, double* mean_vctrl = nullptr) const;

    const Filter& values() const { return parts; }
    double park_conductance() const { return park_g; }

private:
    Filter parts;
    double park_g = 0;
    Network free_network;
    Network parked_network;
};

// ============================================================================
// Reference source
// ============================================================================
// 50 MHz rising edges on a fixed grid. A phase step moves every edge from a
// given cycle on; a stop removes the edges inside a span, and the grid
// continues when the reference returns.
class Reference {
public:
    double frequency = 50e6;
    double first_edge = 10e-9;

    void add_step(long cycle, double size) { steps.push_back({cycle, size}); }
    void add_stop(double from, double to) { stops.push_back({from, to}); }
    // Period changes at the given cycle and stays.
    void retune(long cycle, double new_frequency);

    // Rising edge of cycle k, ignoring stops.
    double edge(long cycle) const;
    bool stopped(double time) const;
    double period_at(long cycle) const;

private:
    struct Step { long cycle; double size; };
    struct Stop { double from, to; };
    struct Retune { long cycle; double frequency; };
    std::vector<Step> steps;
    std::vector<Stop> stops;
    std::vector<Retune> retunes;   // by cycle
};

// ============================================================================
// Plant
// ============================================================================
// Controls as the controller drives them.
struct Controls {
    bool enable  = false;
    int  band    = 0;    // 0 fastest, 7 slowest
    int  code    = 0;    // pump code, 0 to 15
    bool park    = true;
    int  tap     = 1;    // 0 low, 1 mid, 2 high, 4 bottom, 6 top
    int  ndiv    = 20;
    int  postdiv = 1;    // 1, 2 or 4; 0 while the select is not one-hot
};

enum class Clock { reference, feedback, none };

struct ClockEdge {
    Clock  clock  = Clock::none;
    bool   rising = true;
    double time   = 0;
};

struct PlantSettings {
    // 40 ns settles a 0.25 V park move to 2 mV in 193 ns, inside the 147 to
    // 253 ns the pump's development bench gives across corners.
    double park_time_constant = 40e-9;   // s, slowest parked mode
    double max_step           = 1e-9;    // s, phase integration sub-step
};

// The plant between clock edges:
//     detector  up on a ref rise, dn on an fb rise; once both are on they stay
//               on for pfd_reset and clear together, and an edge inside the
//               reset is lost
//     pump      i = up Iup(code) Sup(cp_out - dVdd) - dn Idn(code) Sdn(cp_out)
//               into cp_out, 0 while parked, both in proportion to the
//               supply (the unit current is 7/36 of VDD across a resistor).
//               The shapes S run from ground to the supply, so the sources'
//               own headroom ends the pump's range, and the up shape moves
//               with the supply because its headroom is to VDD.
//     park      the taps are fixed shares of the supply
//     filter    C dv/dt = -G v + u, exact for constant i (Network)
//     ring      f = (1 - b) (f_own(band, vctrl) + pushing_own dVdd)
//                   + b (f_other(band, vctrl) + pushing_other dVdd),
//               and a supply move on an other table without pushing throws
//               phase = integral of f dt, in ring cycles
//               The model's tables reach past the control window on both
//               sides (model_table_controls) and hold the frequency beyond
//               their ends.
//     divider   fb rises divider_delay after the phase passes k N, falls
//               after k N + N/2, with N taken at each rise

// Parameters checked in full by the plant, or already checked by the caller
// for what its run reads.
enum class Checked { all, by_caller };

class Plant {
public:
    explicit Plant(const LoopParams& params, const PlantSettings& settings = {},
                   Checked checked = Checked::all);

    Reference reference;

    // Supply deviation from the corner's vdd (V) and the ring table blend
    // (0 at the corner's own temperature, 1 at the other end), in time.
    std::function<double(double)> supply_deviation;
    std::function<double(double)> table_blend;

    void set(const Controls& controls);
    const Controls& controls() const { return present; }

    // Starts the plant at a given time with the filter, ring phase and
    // detector as given, the next ring edge a given number of ring cycles
    // away (a fraction of N for a preset loop).
    void preset(double time, const FilterState& filter, double cycles_to_feedback_edge);

    // Runs to the next edge of ref or fb (rising or falling) at or before
    // stop, or to stop itself (Clock::none).
    ClockEdge advance(double stop);

    double time() const { return now; }
    const FilterState& filter() const { return state; }
    double ring_phase() const { return phase; }  // ring cycles
    double ring_frequency() const;                // Hz, at the present state
    double supply(double time) const;             // V
    double frequency_at(int band, double vctrl, double time) const;
    bool up() const { return detector_up; }
    bool down() const { return detector_down; }
    // Pump currents at the present cp_out, code and supply, driven or not.
    double up_current() const;
    double down_current() const;
    const LoopParams& parameters() const { return params; }
    const LoopFilter& loop_filter() const { return network; }

private:
    double pump_current() const;
    double tap_voltage() const;
    void integrate(double until);
    void schedule_thresholds();

    LoopParams params;
    PlantSettings settings;
    LoopFilter network;

    Controls present;
    double now = 0;
    FilterState state;
    double phase = 0;

    // divider
    double next_rise = 0;     // ring phase of the next fb rise
    double next_fall = 0;
    bool fall_is_next = false;
    struct Pending { double time; bool rising; };
    std::deque<Pending> divider_out;

    // detector
    bool detector_up = false;
    bool detector_down = false;
    double reset_end = -1;    // end of the reset pulse, or -1

    // reference
    long reference_cycle = 0;
    bool reference_high = false;
};

// ============================================================================
// Open-loop plant runs for the loop bench
// ============================================================================
struct StepPreset {
    int band = 0;
    int code = 10;
    int ndiv = 20;
    FilterState filter;            // cp_out, c1_top and vctrl
    double first_feedback = 0;     // s, after the first reference edge (0 aligns them)
};

struct PhaseErrorSample {
    long cycle;      // reference cycle
    double time;     // reference edge, s
    double error;    // feedback edge minus reference edge, s
};

// Runs the plant without the controller, pump active and park released, from
// the preset, with the reference stepped by step_size (s, later edges) at
// step_cycle, for the given number of reference cycles. A supply deviation
// (V against time) moves the ring by its pushing, and the pump current in
// proportion.
std::vector<PhaseErrorSample> phase_step_response(const LoopParams& params,
                                                  const StepPreset& preset,
                                                  long step_cycle, double step_size,
                                                  long cycles,
                                                  const std::function<double(double)>& supply = {});

// Checks that the parameters are complete and sane; throws std::runtime_error.
void check_parameters(const LoopParams& params);

// Checks what a run at one band and code reads: that band of the ring at the
// corner's temperature, that pump code, the filter, the reset width and the
// divider delay.
void check_step_parameters(const LoopParams& params, int band, int code);

}  // namespace scuclk::model
