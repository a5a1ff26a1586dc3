// -----------------------------------------------------------------------------
// loop_sim.cpp -- event-driven plant of the loop
// -----------------------------------------------------------------------------
#include "loop_sim.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace scuclk::model {

namespace {

using Vector = Network::Vector;
using Matrix = Network::Matrix;

// Jacobi rotations of a symmetric 3 x 3 matrix: eigenvalues and the matrix
// whose columns are the eigenvectors.
void symmetric_eigen(Matrix a, Vector& values, Matrix& vectors)
{
    vectors = {{{1, 0, 0}, {0, 1, 0}, {0, 0, 1}}};
    for (int sweep = 0; sweep < 60; ++sweep) {
        double off = std::fabs(a[0][1]) + std::fabs(a[0][2]) + std::fabs(a[1][2]);
        double scale = std::fabs(a[0][0]) + std::fabs(a[1][1]) + std::fabs(a[2][2]);
        if (off <= 1e-18 * scale)
            break;
        for (int p = 0; p < 2; ++p) {
            for (int q = p + 1; q < 3; ++q) {
                if (a[p][q] == 0)
                    continue;
                double theta = (a[q][q] - a[p][p]) / (2 * a[p][q]);
                double t = (theta >= 0 ? 1.0 : -1.0) / (std::fabs(theta) + std::sqrt(theta * theta + 1));
                double c = 1 / std::sqrt(t * t + 1), s = t * c;
                for (int k = 0; k < 3; ++k) {
                    double akp = a[k][p], akq = a[k][q];
                    a[k][p] = c * akp - s * akq;
                    a[k][q] = s * akp + c * akq;
                }
                for (int k = 0; k < 3; ++k) {
                    double apk = a[p][k], aqk = a[q][k];
                    a[p][k] = c * apk - s * aqk;
                    a[q][k] = s * apk + c * aqk;
                }
                for (int k = 0; k < 3; ++k) {
                    double vkp = vectors[k][p], vkq = vectors[k][q];
                    vectors[k][p] = c * vkp - s * vkq;
                    vectors[k][q] = s * vkp + c * vkq;
                }
            }
        }
    }
    for (int k = 0; k < 3; ++k)
        values[k] = a[k][k];
}

// The pump shapes reach this close to each rail, and are whole at the mid
// tap to this share.
constexpr double pump_shape_reach   = 0.1;    // V
constexpr double pump_tap_agreement = 0.02;

bool positive(double value) { return value > 0 && std::isfinite(value); }

void require(bool condition, const std::string& what)
{
    if (!condition)
        throw std::runtime_error("loop parameters: " + what);
}

}  // namespace

// ============================================================================
// Network
// ============================================================================
Network::Network(const Vector& capacitance, const Matrix& conductance)
{
    Matrix scaled{};
    for (int i = 0; i < 3; ++i) {
        if (!positive(capacitance[i]))
            throw std::runtime_error("network capacitance must be positive");
        root_capacitance[i] = std::sqrt(capacitance[i]);
    }
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            scaled[i][j] = conductance[i][j] / (root_capacitance[i] * root_capacitance[j]);
    symmetric_eigen(scaled, lambda, modes);

    // The floating mode of the free network comes out at rounding level.
    double largest = std::max({std::fabs(lambda[0]), std::fabs(lambda[1]), std::fabs(lambda[2])});
    for (double& rate : lambda)
        if (std::fabs(rate) < 1e-12 * largest)
            rate = 0;
}

Vector Network::advance(const Vector& state, const Vector& current, double dt, Vector* integral) const
{
    Vector y{}, drive{};
    for (int i = 0; i < 3; ++i) {
        y[i] = root_capacitance[i] * state[i];
        drive[i] = current[i] / root_capacitance[i];
    }

    Vector z{}, z_integral{};
    for (int k = 0; k < 3; ++k) {
        double z0 = 0, w = 0;
        for (int i = 0; i < 3; ++i) {
            z0 += modes[i][k] * y[i];
            w += modes[i][k] * drive[i];
        }
        double rate = lambda[k];
        double x = rate * dt;
        double first, second;  // (1 - e^-x)/rate and (dt - first)/rate
        if (rate == 0) {
            first = dt;
            second = dt * dt / 2;
        } else if (std::fabs(x) < 1e-4) {
            first = dt * (1 - x / 2 + x * x / 6);
            second = dt * dt * (0.5 - x / 6 + x * x / 24);
        } else {
            first = -std::expm1(-x) / rate;
            second = (dt - first) / rate;
        }
        z[k] = z0 * std::exp(-x) + w * first;
        z_integral[k] = z0 * first + w * second;
    }

    Vector result{};
    for (int i = 0; i < 3; ++i) {
        double value = 0, area = 0;
        for (int k = 0; k < 3; ++k) {
            value += modes[i][k] * z[k];
            area += modes[i][k] * z_integral[k];
        }
        result[i] = value / root_capacitance[i];
        if (integral)
            (*integral)[i] = area / root_capacitance[i];
    }
    return result;
}

// ============================================================================
// Loop filter
// ============================================================================
// Nodes 0, 1 and 2 are c1_top, cp_out and vctrl.
LoopFilter::LoopFilter(const Filter& filter, double park_time_constant) : parts(filter)
{
    if (!positive(filter.r1) || !positive(filter.c1) || !positive(filter.c2) ||
        !positive(filter.r3) || !positive(filter.c3))
        throw std::runtime_error("loop filter values must be positive");
    if (!positive(park_time_constant))
        throw std::runtime_error("park time constant must be positive");

    double g1 = 1 / filter.r1, g3 = 1 / filter.r3;
    Vector capacitance{filter.c1, filter.c2, filter.c3};
    Matrix free{{{g1, -g1, 0}, {-g1, g1 + g3, -g3}, {0, -g3, g3}}};
    auto parked_with = [&](double g) {
        Matrix parked = free;
        parked[0][0] += g;
        parked[1][1] += g;
        return Network(capacitance, parked);
    };
    auto slowest = [](const Network& network) {
        return std::min({network.rates()[0], network.rates()[1], network.rates()[2]});
    };

    // driver conductance whose slowest parked mode has the park time constant
    double low = 0, high = 100 * filter.c1 / park_time_constant;
    if (slowest(parked_with(high)) * park_time_constant < 1)
        throw std::runtime_error("park time constant shorter than the filter allows");
    for (int iteration = 0; iteration < 100; ++iteration) {
        double middle = 0.5 * (low + high);
        (slowest(parked_with(middle)) * park_time_constant < 1 ? low : high) = middle;
    }
    park_g = 0.5 * (low + high);
    free_network = Network(capacitance, free);
    parked_network = parked_with(park_g);
}

FilterState LoopFilter::advance(const FilterState& state, double pump_current, bool parked,
                                double tap, double dt, double* mean_vctrl) const
{
    Vector x{state.c1_top, state.cp_out, state.vctrl};
    Vector integral{};
    Vector next = parked
        ? parked_network.advance(x, {park_g * tap, park_g * tap, 0}, dt, &integral)
        : free_network.advance(x, {0, pump_current, 0}, dt, &integral);
    if (mean_vctrl)
        *mean_vctrl = dt > 0 ? integral[2] / dt : state.vctrl;
    return {next[0], next[1], next[2]};
}

// ============================================================================
// Reference
// ============================================================================
void Reference::retune(long cycle, double new_frequency)
{
    if (!positive(new_frequency))
        throw std::runtime_error("reference frequency must be positive");
    auto later = std::upper_bound(retunes.begin(), retunes.end(), cycle,
                                  [](long at, const Retune& change) { return at < change.cycle; });
    retunes.insert(later, {cycle, new_frequency});
}

double Reference::period_at(long cycle) const
{
    double f = frequency;
    for (const auto& change : retunes)
        if (change.cycle <= cycle)
            f = change.frequency;
    return 1 / f;
}

double Reference::edge(long cycle) const
{
    double t = first_edge, f = frequency;
    long at = 0;
    for (const auto& change : retunes) {
        if (change.cycle > cycle)
            break;
        t += (change.cycle - at) / f;
        at = change.cycle;
        f = change.frequency;
    }
    t += (cycle - at) / f;
    for (const auto& step : steps)
        if (step.cycle <= cycle)
            t += step.size;
    return t;
}

bool Reference::stopped(double time) const
{
    for (const auto& stop : stops)
        if (time >= stop.from && time < stop.to)
            return true;
    return false;
}

// ============================================================================
// Plant
// ============================================================================
Plant::Plant(const LoopParams& loop_params, const PlantSettings& plant_settings, Checked checked)
    : params(loop_params), settings(plant_settings)
{
    if (checked == Checked::all)
        check_parameters(params);
    network = LoopFilter(params.filter, settings.park_time_constant);
    reference.frequency = params.reference;
    next_rise = present.ndiv;
    next_fall = present.ndiv / 2.0;
}

void Plant::set(const Controls& controls)
{
    if (controls.band < 0 || controls.band > 7 || controls.code < 0 || controls.code > 15 ||
        controls.ndiv < 1)
        throw std::runtime_error("plant controls out of range");
    bool starting = controls.enable && !present.enable;
    present = controls;
    if (starting) {
        // the divider restarts from its present output level
        if (fall_is_next) {
            next_fall = phase + present.ndiv / 2.0;
            next_rise = phase + present.ndiv;
        } else {
            next_rise = phase + present.ndiv;
        }
    }
}

void Plant::preset(double time, const FilterState& filter, double cycles_to_feedback_edge)
{
    now = time;
    state = filter;
    phase = 0;
    next_rise = cycles_to_feedback_edge;
    next_fall = cycles_to_feedback_edge - present.ndiv / 2.0;
    fall_is_next = next_fall > 0;
    divider_out.clear();
    detector_up = detector_down = false;
    reset_end = -1;
    reference_cycle = 0;
    reference_high = false;
    while (reference.edge(reference_cycle) < now)
        ++reference_cycle;
}

double Plant::frequency_at(int band, double vctrl, double time) const
{
    double blend = table_blend ? std::clamp(table_blend(time), 0.0, 1.0) : 0.0;
    double supply = supply_deviation ? supply_deviation(time) : 0.0;
    double own = params.ring.band[band].at(vctrl) + params.ring.pushing[band] * supply;
    if (blend == 0)
        return std::max(own, 0.0);
    double other = params.ring_other.band[band].at(vctrl);
    if (supply != 0) {
        // the other end's table is measured at the corner's supply alone
        if (!std::isfinite(params.ring_other.pushing[band]))
            throw std::runtime_error("supply moved on the other temperature's table, which has no pushing");
        other += params.ring_other.pushing[band] * supply;
    }
    return std::max((1 - blend) * own + blend * other, 0.0);
}

double Plant::ring_frequency() const
{
    return present.enable ? frequency_at(present.band, state.vctrl, now) : 0.0;
}

double Plant::supply(double time) const
{
    return params.vdd + (supply_deviation ? supply_deviation(time) : 0.0);
}

double Plant::up_current() const
{
    const double vdd = supply(now);
    return vdd / params.vdd * params.pump.up_at(present.code, state.cp_out - (vdd - params.vdd));
}

double Plant::down_current() const
{
    return supply(now) / params.vdd * params.pump.down_at(present.code, state.cp_out);
}

double Plant::pump_current() const
{
    if (present.park || (!detector_up && !detector_down))
        return 0;
    return (detector_up ? up_current() : 0.0) - (detector_down ? down_current() : 0.0);
}

double Plant::tap_voltage() const
{
    const double scale = supply(now) / params.vdd;
    switch (present.tap) {
    case 0: return scale * params.tap_low;
    case 2: return scale * params.tap_high;
    case 4: return scale * params.tap_bottom;
    case 6: return scale * params.tap_top;
    default: return scale * params.tap_mid;
    }
}

void Plant::schedule_thresholds()
{
    if (fall_is_next) {
        fall_is_next = false;
    } else {
        next_fall = next_rise + present.ndiv / 2.0;
        next_rise += present.ndiv;
        fall_is_next = true;
    }
}

// Advances the filter exactly and the ring phase by the mean frequency of
// each sub-step, f(mean vctrl), which is exact while vctrl stays on one
// segment of the band curve. Stops early at a divider threshold.
void Plant::integrate(double until)
{
    const double tap = tap_voltage();
    while (now < until) {
        double current = pump_current();
        double h = std::min(settings.max_step, until - now);
        double mean = 0;
        FilterState next = network.advance(state, current, present.park, tap, h, &mean);
        double step_phase = present.enable ? h * frequency_at(present.band, mean, now + h / 2) : 0.0;
        double threshold = fall_is_next ? next_fall : next_rise;

        if (step_phase > 0 && phase + step_phase >= threshold) {
            // Newton on the crossing time inside the sub-step
            double needed = threshold - phase;
            double tau = h * needed / step_phase;
            for (int iteration = 0; iteration < 4; ++iteration) {
                double partial_mean = 0;
                FilterState partial = network.advance(state, current, present.park, tap, tau, &partial_mean);
                double reached = tau * frequency_at(present.band, partial_mean, now + tau / 2);
                double rate = frequency_at(present.band, partial.vctrl, now + tau);
                if (!(rate > 0))
                    break;
                tau = std::clamp(tau - (reached - needed) / rate, 0.0, h);
            }
            state = network.advance(state, current, present.park, tap, tau);
            now += tau;
            phase = threshold;
            divider_out.push_back({now + params.divider_delay, !fall_is_next});
            schedule_thresholds();
            return;
        }

        state = next;
        phase += step_phase;
        now += h;
    }
}

ClockEdge Plant::advance(double stop)
{
    for (;;) {
        // next reference edge, skipping rises while the reference is stopped
        double reference_time;
        if (reference_high) {
            reference_time = reference.edge(reference_cycle - 1) + reference.period_at(reference_cycle - 1) / 2;
        } else {
            while (reference.stopped(reference.edge(reference_cycle)))
                ++reference_cycle;
            reference_time = reference.edge(reference_cycle);
        }
        double divider_time = divider_out.empty() ? INFINITY : divider_out.front().time;
        double reset_time = reset_end >= 0 ? reset_end : INFINITY;
        double target = std::min({reference_time, divider_time, reset_time, stop});

        if (now < target) {
            std::size_t pending = divider_out.size();
            integrate(target);
            if (divider_out.size() != pending || now < target)
                continue;
        }

        // detector reset ends first at a tie, so that a coincident edge is seen
        if (reset_time <= now) {
            detector_up = detector_down = false;
            reset_end = -1;
            continue;
        }
        if (reference_time <= now) {
            ClockEdge edge{Clock::reference, !reference_high, now};
            if (!reference_high) {
                if (reset_end < 0)
                    detector_up = true;
                ++reference_cycle;
            }
            reference_high = !reference_high;
            if (detector_up && detector_down && reset_end < 0)
                reset_end = now + params.pfd_reset;
            return edge;
        }
        if (divider_time <= now) {
            Pending out = divider_out.front();
            divider_out.pop_front();
            if (out.rising && reset_end < 0)
                detector_down = true;
            if (detector_up && detector_down && reset_end < 0)
                reset_end = now + params.pfd_reset;
            return {Clock::feedback, out.rising, now};
        }
        if (stop <= now)
            return {Clock::none, true, now};
    }
}

// ============================================================================
// Checks and step response
// ============================================================================
namespace {

void check_band(const RingTable& table, int band, bool with_pushing = true)
{
    const BandCurve& curve = table.band[band];
    require(curve.control.size() >= 2 && curve.control.size() == curve.frequency.size(),
            "ring band " + std::to_string(band) + " needs two or more points");
    for (std::size_t k = 0; k < curve.control.size(); ++k) {
        require(std::isfinite(curve.control[k]) && positive(curve.frequency[k]),
                "ring band " + std::to_string(band) + " has a bad point");
        if (k > 0)
            require(curve.control[k] > curve.control[k - 1],
                    "ring band " + std::to_string(band) + " control must rise");
    }
    if (with_pushing)
        require(std::isfinite(table.pushing[band]), "ring pushing is not a number");
}

// The shapes reach from ground to the supply, the sources lose their
// headroom toward the supply and the sinks toward ground, and both are
// whole at the mid tap.
void check_shapes(const PumpTable& pump, double vdd, double tap)
{
    const auto& output = pump.output;
    require(output.size() >= 2, "pump shapes need two or more cp_out points");
    require(pump.up_shape.size() == output.size() && pump.down_shape.size() == output.size(),
            "pump shape against cp_out missing or of the wrong length");
    for (std::size_t k = 0; k < output.size(); ++k) {
        require(std::isfinite(output[k]) && std::isfinite(pump.up_shape[k]) && std::isfinite(pump.down_shape[k]),
                "pump shape is not a number");
        if (k > 0)
            require(output[k] > output[k - 1], "pump shape cp_out must rise");
    }
    require(output.front() <= pump_shape_reach && output.back() >= vdd - pump_shape_reach,
            "pump shapes must reach from ground to the supply");
    require(pump.up_shape.front() > pump.up_shape.back() && pump.down_shape.back() > pump.down_shape.front(),
            "pump up shape must fall toward the supply and down toward ground");
    if (tap > 0)
        require(std::fabs(pump.up_share(tap) - 1) <= pump_tap_agreement &&
                    std::fabs(pump.down_share(tap) - 1) <= pump_tap_agreement,
                "pump shape is not whole at the mid tap");
}

void check_code(const PumpTable& pump, int code)
{
    require(code >= 1 && code <= 15, "pump code " + std::to_string(code) + " out of range");
    require(positive(pump.up[code]) && positive(pump.down[code]),
            "pump current of code " + std::to_string(code) + " must be positive");
}

void check_common(const LoopParams& params)
{
    require(positive(params.vdd), "vdd must be positive");
    require(positive(params.reference), "reference frequency must be positive");
    require(positive(params.filter.r1) && positive(params.filter.c1) && positive(params.filter.c2) &&
            positive(params.filter.r3) && positive(params.filter.c3), "filter values must be positive");
    require(positive(params.pfd_reset) && params.pfd_reset < 5e-9, "detector reset width out of range");
    require(std::isfinite(params.divider_delay) && params.divider_delay >= 0 && params.divider_delay < 5e-9,
            "divider delay out of range");
}

}  // namespace

void check_parameters(const LoopParams& params)
{
    check_common(params);
    require(std::isfinite(params.temp), "temperature is not a number");
    for (int band = 0; band < 8; ++band) {
        check_band(params.ring, band);
        check_band(params.ring_other, band, false);
    }
    for (int code = 1; code < 16; ++code)
        check_code(params.pump, code);
    require(positive(params.tap_bottom) && params.tap_bottom < params.tap_low && params.tap_low < params.tap_mid &&
            params.tap_mid < params.tap_high && params.tap_high < params.tap_top && params.tap_top < params.vdd,
            "park taps must rise inside the supply");
    check_shapes(params.pump, params.vdd, params.tap_mid);
}

void check_step_parameters(const LoopParams& params, int band, int code)
{
    check_common(params);
    require(band >= 0 && band <= 7, "band " + std::to_string(band) + " out of range");
    check_band(params.ring, band);
    check_shapes(params.pump, params.vdd, params.tap_mid);
    check_code(params.pump, code);
}

std::vector<PhaseErrorSample> phase_step_response(const LoopParams& params, const StepPreset& preset,
                                                  long step_cycle, double step_size, long cycles,
                                                  const std::function<double(double)>& supply)
{
    check_step_parameters(params, preset.band, preset.code);
    Plant plant(params, {}, Checked::by_caller);
    plant.supply_deviation = supply;
    Controls controls;
    controls.enable = true;
    controls.band = preset.band;
    controls.code = preset.code;
    controls.ndiv = preset.ndiv;
    controls.park = false;
    plant.set(controls);

    // first reference edge late enough for a feedback edge before it
    const double period = 1 / params.reference;
    double first = 2e-9 + params.divider_delay + std::max(0.0, -preset.first_feedback);
    plant.reference.first_edge = first;
    plant.reference.add_step(step_cycle, step_size);
    double ring = params.ring.band[preset.band].at(preset.filter.vctrl);
    double cycles_to_edge = ring * (first + preset.first_feedback - params.divider_delay);
    plant.preset(0, preset.filter, cycles_to_edge);

    std::vector<double> reference_edges, feedback_edges;
    double stop = plant.reference.edge(cycles) + period;
    for (;;) {
        ClockEdge edge = plant.advance(stop);
        if (edge.clock == Clock::none)
            break;
        if (!edge.rising)
            continue;
        (edge.clock == Clock::reference ? reference_edges : feedback_edges).push_back(edge.time);
    }

    std::vector<PhaseErrorSample> samples;
    std::size_t next = 0;
    for (long cycle = 0; cycle < cycles && cycle < static_cast<long>(reference_edges.size()); ++cycle) {
        double t = reference_edges[cycle];
        while (next + 1 < feedback_edges.size() &&
               std::fabs(feedback_edges[next + 1] - t) < std::fabs(feedback_edges[next] - t))
            ++next;
        if (feedback_edges.empty() || std::fabs(feedback_edges[next] - t) > period / 2)
            throw std::runtime_error("phase step response: reference cycle " + std::to_string(cycle) +
                                     " has no feedback edge within half a period");
        samples.push_back({cycle, t, feedback_edges[next] - t});
    }
    if (static_cast<long>(samples.size()) < cycles)
        throw std::runtime_error("phase step response: run ended early");
    return samples;
}

}  // namespace scuclk::model
