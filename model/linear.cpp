// -----------------------------------------------------------------------------
// linear.cpp -- small-signal loop: gain, crossover, transfers
// -----------------------------------------------------------------------------
#include "linear.hpp"
#include "ring_table.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

namespace scuclk::model {

namespace {

using Complex = std::complex<double>;

constexpr double pi = 3.14159265358979323846;

constexpr double sweep_from      = 1e3;   // Hz
constexpr int    points_a_decade = 200;

void check(const Filter& filter)
{
    bool valid = filter.r1 > 0 && filter.c1 > 0 && filter.c2 >= 0 && filter.r3 >= 0 &&
                 filter.c3 >= 0 && std::isfinite(filter.r1 + filter.c1 + filter.c2 +
                                                 filter.r3 + filter.c3);
    if (!valid)
        throw MeasureError("filter needs R1 and C1 above zero and no negative part");
}

void check(const LoopPoint& point)
{
    check(point.filter);
    if (!(point.icp_up > 0) || !(point.icp_down > 0))
        throw MeasureError("pump currents must be above zero (up " + std::to_string(point.icp_up) +
                           " A, down " + std::to_string(point.icp_down) + " A)");
    if (!(point.kvco > 0) || !std::isfinite(point.kvco))
        throw MeasureError("KVCO must be above zero, frequency rising with vctrl (" +
                           std::to_string(point.kvco) + " Hz/V)");
    if (point.n <= 0 || !(point.reference > 0) || !(point.delay >= 0) || !(point.control_pole >= 0))
        throw MeasureError("N, reference, loop delay and control pole must be positive");
}

// In lock the phase error swings both ways about zero, so the pump's gain
// is the mean of its up and down currents.
double pump_current(const LoopPoint& point)
{
    return 0.5 * (point.icp_up + point.icp_down);
}

// Loop delay: half a reference period for the sampling detector, and the
// divider's latency.
double loop_delay(const LoopPoint& point)
{
    return 0.5 / point.reference + point.delay;
}

}  // namespace

// ============================================================================
// Operating point
// ============================================================================
LoopPoint loop_point(const LoopParams& params, int n, int band, int code, double vctrl)
{
    if (band < 0 || band > 7 || code < 0 || code > 15)
        throw MeasureError("band " + std::to_string(band) + " or pump code " +
                           std::to_string(code) + " out of range");
    LoopPoint point;
    point.icp_up = params.pump.up[code];
    point.icp_down = params.pump.down[code];
    point.kvco = local_slope(params.ring.band[band], vctrl);
    point.n = n;
    point.filter = params.filter;
    point.reference = params.reference;
    point.pfd_reset = params.pfd_reset;
    point.delay = params.divider_delay;
    if (!params.control_pole.control.empty())
        point.control_pole = params.control_pole.at(vctrl);
    return point;
}

// ============================================================================
// Filter
// ============================================================================
std::complex<double> filter_admittance(const Filter& filter, double frequency)
{
    check(filter);
    Complex s(0, 2 * pi * frequency);
    Complex zero_branch = s * filter.c1 / (1.0 + s * filter.r1 * filter.c1);
    Complex pole_branch = s * filter.c3 / (1.0 + s * filter.r3 * filter.c3);
    return zero_branch + s * filter.c2 + pole_branch;
}

std::complex<double> filter_transimpedance(const Filter& filter, double frequency)
{
    Complex s(0, 2 * pi * frequency);
    return 1.0 / (filter_admittance(filter, frequency) * (1.0 + s * filter.r3 * filter.c3));
}

// ============================================================================
// Open loop
// ============================================================================
std::complex<double> open_loop_gain(const LoopPoint& point, double frequency)
{
    check(point);
    Complex s(0, 2 * pi * frequency);
    Complex gain = pump_current(point) * filter_transimpedance(point.filter, frequency) *
                   point.kvco / (s * double(point.n));
    if (point.control_pole > 0)
        gain /= 1.0 + Complex(0, frequency / point.control_pole);
    return gain * std::exp(-s * loop_delay(point));
}

double open_loop_phase_deg(const LoopPoint& point, double frequency)
{
    check(point);
    double omega = 2 * pi * frequency;
    // The admittance has a positive real and imaginary part, so its
    // principal argument needs no unwrapping.
    double admittance = std::arg(filter_admittance(point.filter, frequency));
    double third_pole = std::atan(omega * point.filter.r3 * point.filter.c3);
    double control = point.control_pole > 0 ? std::atan(frequency / point.control_pole) : 0;
    double radians = -pi / 2 - admittance - third_pole - control - omega * loop_delay(point);
    return radians * 180 / pi;
}

Crossover crossover(const LoopPoint& point)
{
    check(point);
    double to = 0.5 * point.reference;
    int points = int(std::ceil(std::log10(to / sweep_from) * points_a_decade)) + 1;
    auto excess = [&](double f) { return std::log(std::abs(open_loop_gain(point, f))); };

    std::vector<std::pair<double, double>> brackets;
    double previous_f = sweep_from;
    double previous = excess(previous_f);
    for (int k = 1; k < points; ++k) {
        double f = sweep_from * std::pow(to / sweep_from, double(k) / (points - 1));
        double here = excess(f);
        if ((previous > 0) != (here > 0))
            brackets.emplace_back(previous_f, f);
        previous_f = f;
        previous = here;
    }
    if (brackets.size() != 1)
        throw MeasureError("open-loop gain crosses unity " + std::to_string(brackets.size()) +
                           " times between 1 kHz and half the reference");

    double low = brackets.front().first, high = brackets.front().second;
    bool rising = excess(low) < 0;
    for (int k = 0; k < 60; ++k) {
        double middle = std::sqrt(low * high);
        if ((excess(middle) < 0) == rising)
            low = middle;
        else
            high = middle;
    }
    Crossover result;
    result.frequency = std::sqrt(low * high);
    result.phase_margin_deg = 180 + open_loop_phase_deg(point, result.frequency);
    return result;
}

// ============================================================================
// Closed loop
// ============================================================================
std::complex<double> closed_loop(const LoopPoint& point, double frequency)
{
    Complex gain = open_loop_gain(point, frequency);
    return double(point.n) * gain / (1.0 + gain);
}

std::complex<double> error_transfer(const LoopPoint& point, double frequency)
{
    return 1.0 / (1.0 + open_loop_gain(point, frequency));
}

double ripple_dj_ps(const LoopPoint& point, const RippleSweep& sweep)
{
    if (!std::isfinite(sweep.pushing) || !(sweep.output > 0) || !(sweep.ripple_pp >= 0) ||
        !(sweep.from > 0) || !(sweep.to > sweep.from) || sweep.points < 2)
        throw MeasureError("ripple sweep needs a finite pushing, an output frequency and a range");
    double worst = 0;
    for (int k = 0; k < sweep.points; ++k) {
        double fm = sweep.from * std::pow(sweep.to / sweep.from, double(k) / (sweep.points - 1));
        double open_phase = std::fabs(sweep.pushing) * 0.5 * sweep.ripple_pp / fm;
        double closed_phase = open_phase * std::abs(error_transfer(point, fm));
        double peak_to_peak = 2 * closed_phase / (2 * pi * sweep.output);
        worst = std::max(worst, peak_to_peak);
    }
    return worst * 1e12;
}

}  // namespace scuclk::model
