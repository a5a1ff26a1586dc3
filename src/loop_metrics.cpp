// -----------------------------------------------------------------------------
// loop_metrics.cpp -- phase error, static phase error and spur
// -----------------------------------------------------------------------------
#include "loop_metrics.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace scuclk {

std::vector<PhaseSample> phase_errors(const std::vector<double>& reference_edges,
                                      const std::vector<double>& feedback_edges,
                                      double reference_period)
{
    if (reference_edges.empty() || feedback_edges.empty())
        throw MeasureError("no reference or no feedback edges");
    std::vector<PhaseSample> samples;
    for (double t_ref : reference_edges) {
        auto next = std::lower_bound(feedback_edges.begin(), feedback_edges.end(), t_ref);
        double best = INFINITY;
        if (next != feedback_edges.end())
            best = *next - t_ref;
        if (next != feedback_edges.begin() && std::fabs(*(next - 1) - t_ref) < std::fabs(best))
            best = *(next - 1) - t_ref;
        if (std::fabs(best) < 0.5 * reference_period)
            samples.push_back({t_ref, best});
    }
    return samples;
}

std::vector<PhaseSample> last_samples(const std::vector<PhaseSample>& samples,
                                      std::size_t count)
{
    if (samples.size() < count)
        throw MeasureError("only " + std::to_string(samples.size()) +
                           " paired edges, " + std::to_string(count) + " needed");
    return {samples.end() - count, samples.end()};
}

std::vector<PhaseSample> samples_reached(const std::vector<PhaseSample>& samples,
                                         double stop, double reach)
{
    if (!std::isfinite(stop) || !std::isfinite(reach) || reach < 0)
        throw MeasureError("no run end for the phase samples");
    std::vector<PhaseSample> kept;
    for (const auto& sample : samples)
        if (sample.time + reach <= stop)
            kept.push_back(sample);
    return kept;
}

double largest_error(const std::vector<PhaseSample>& samples)
{
    if (samples.empty())
        throw MeasureError("no phase samples");
    double worst = 0;
    for (const auto& sample : samples)
        worst = std::max(worst, std::fabs(sample.error));
    return worst;
}

double mean_error(const std::vector<PhaseSample>& samples)
{
    if (samples.empty())
        throw MeasureError("no phase samples");
    double sum = 0;
    for (const auto& sample : samples)
        sum += sample.error;
    return sum / samples.size();
}

std::vector<PhaseSample> samples_at(const std::vector<PhaseSample>& samples,
                                    const std::vector<double>& expected_edges,
                                    double tolerance)
{
    if (expected_edges.empty())
        throw MeasureError("no expected reference edges");
    std::vector<PhaseSample> picked;
    for (double expected : expected_edges) {
        const PhaseSample* nearest = nullptr;
        for (const auto& sample : samples)
            if (!nearest || std::fabs(sample.time - expected) < std::fabs(nearest->time - expected))
                nearest = &sample;
        if (!nearest || !(std::fabs(nearest->time - expected) <= tolerance))
            throw MeasureError("no paired reference edge near " + std::to_string(expected * 1e9) + " ns");
        picked.push_back(*nearest);
    }
    return picked;
}

double error_spread(const std::vector<PhaseSample>& samples)
{
    if (samples.empty())
        throw MeasureError("no phase samples");
    double low = INFINITY, high = -INFINITY;
    for (const auto& sample : samples) {
        low = std::min(low, sample.error);
        high = std::max(high, sample.error);
    }
    return high - low;
}

double largest_difference(const std::vector<double>& one, const std::vector<double>& other)
{
    if (one.empty() || one.size() != other.size())
        throw MeasureError("responses of " + std::to_string(one.size()) + " and " +
                           std::to_string(other.size()) + " cycles cannot be compared");
    double worst = 0;
    for (std::size_t k = 0; k < one.size(); ++k) {
        if (!std::isfinite(one[k]) || !std::isfinite(other[k]))
            throw MeasureError("response value at cycle " + std::to_string(k) + " is not a number");
        worst = std::max(worst, std::fabs(one[k] - other[k]));
    }
    return worst;
}

std::vector<double> step_response(const std::vector<double>& errors, const std::vector<double>& settled)
{
    if (settled.empty())
        throw MeasureError("no settled errors before the step");
    double baseline = 0;
    for (double error : settled) {
        if (!std::isfinite(error))
            throw MeasureError("settled error is not a number");
        baseline += error / settled.size();
    }
    std::vector<double> response;
    for (double error : errors) {
        if (!std::isfinite(error))
            throw MeasureError("response value is not a number");
        response.push_back(error - baseline);
    }
    return response;
}

double divider_phase_offset(const std::vector<double>& one, const std::vector<double>& other)
{
    const std::size_t count = std::min(one.size(), other.size());
    if (count < 3)
        throw MeasureError("runs of " + std::to_string(one.size()) + " and " +
                           std::to_string(other.size()) + " feedback edges give no divider phase");
    for (std::size_t k = 0; k < count; ++k)
        if (!std::isfinite(one[k]) || !std::isfinite(other[k]))
            throw MeasureError("feedback edge " + std::to_string(k) + " is not a number");

    double time_first = one[1], time_last = one[count - 1];
    double gap_first = other[1] - one[1], gap_last = other[count - 1] - one[count - 1];
    double slope = (gap_last - gap_first) / (time_last - time_first);
    return gap_first - slope * time_first;
}

HalfFrequencies half_frequencies(const std::vector<double>& edges)
{
    if (edges.size() < 3)
        throw MeasureError(std::to_string(edges.size()) + " edges give no halves");
    for (std::size_t k = 0; k < edges.size(); ++k)
        if (!std::isfinite(edges[k]) || (k > 0 && !(edges[k] > edges[k - 1])))
            throw MeasureError("edge " + std::to_string(k) + " is not a number or not after the one before");
    const std::size_t middle = edges.size() / 2;
    return {mean_frequency({edges.begin(), edges.begin() + middle + 1}),
            mean_frequency({edges.begin() + middle, edges.end()})};
}

double bracketed_control(std::vector<std::pair<double, double>> points, double target)
{
    if (points.size() < 2)
        throw MeasureError(std::to_string(points.size()) + " points bracket no target");
    if (!std::isfinite(target))
        throw MeasureError("the target is not a number");
    for (const auto& [control, frequency] : points)
        if (!std::isfinite(control) || !std::isfinite(frequency))
            throw MeasureError("a point of the band is not a number");

    std::sort(points.begin(), points.end());
    for (std::size_t k = 1; k < points.size(); ++k)
        if (!(points[k].first > points[k - 1].first) || !(points[k].second > points[k - 1].second))
            throw MeasureError("the band's frequency does not rise with control at " +
                               std::to_string(points[k].first) + " V");

    for (std::size_t k = 1; k < points.size(); ++k) {
        const auto& [low_control, low_frequency] = points[k - 1];
        const auto& [high_control, high_frequency] = points[k];
        if (low_frequency <= target && target <= high_frequency)
            return low_control +
                   (target - low_frequency) / (high_frequency - low_frequency) * (high_control - low_control);
    }
    return NAN;
}

namespace {

void check_ordered(const std::vector<double>& edges, const std::string& what)
{
    for (std::size_t k = 0; k < edges.size(); ++k)
        if (!std::isfinite(edges[k]) || (k > 0 && !(edges[k] > edges[k - 1])))
            throw MeasureError(what + " edge " + std::to_string(k) +
                               " is not a number or not after the one before");
}

}  // namespace

std::vector<double> counted_feedback_edges(const Table& table, const std::string& feedback_column,
                                           const std::string& clock_column, double vdd, int divide)
{
    if (divide < 1)
        throw MeasureError("a divide of " + std::to_string(divide) + " counts nothing");
    if (!(vdd > 0))
        throw MeasureError("no supply to cross the feedback and clock at");
    const auto& time = table.time();
    auto feedback = crossings(time, table.column(feedback_column), vdd / 2, Edge::rising);
    auto clock = crossings(time, table.column(clock_column), vdd / 2, Edge::rising);
    check_ordered(feedback, "feedback");
    check_ordered(clock, "clock");

    double previous = time.front();
    for (auto edge = feedback.begin(); edge != feedback.end(); ++edge) {
        auto counted = std::count_if(clock.begin(), clock.end(),
                                     [&](double t) { return t > previous && t < *edge; });
        if (counted >= divide)
            return {edge, feedback.end()};
        previous = *edge;
    }
    throw MeasureError("no edge at " + feedback_column + " ends a whole count of " +
                       std::to_string(divide) + " clock cycles (" + std::to_string(feedback.size()) +
                       " feedback and " + std::to_string(clock.size()) + " clock edges)");
}

double error_drift(const std::vector<PhaseSample>& samples, double reference_period)
{
    if (samples.size() < 3)
        throw MeasureError(std::to_string(samples.size()) + " samples give no drift");
    const std::size_t count = samples.size();
    double mean_time = 0, mean_error = 0;
    for (std::size_t k = 0; k < count; ++k) {
        if (!std::isfinite(samples[k].time) || !std::isfinite(samples[k].error) ||
            (k > 0 && !(samples[k].time > samples[k - 1].time)))
            throw MeasureError("phase sample " + std::to_string(k) + " is not a number or out of order");
        mean_time += samples[k].time / count;
        mean_error += samples[k].error / count;
    }
    double covariance = 0, variance = 0;
    for (const auto& sample : samples) {
        covariance += (sample.time - mean_time) * (sample.error - mean_error);
        variance += (sample.time - mean_time) * (sample.time - mean_time);
    }
    return covariance / variance * reference_period;
}

std::vector<int> edges_per_interval(const std::vector<double>& feedback_edges,
                                    const std::vector<double>& output_edges)
{
    if (feedback_edges.size() < 2)
        throw MeasureError(std::to_string(feedback_edges.size()) + " feedback edges give no interval");
    if (output_edges.empty())
        throw MeasureError("no output edge to count");
    check_ordered(feedback_edges, "feedback");
    check_ordered(output_edges, "output");

    std::vector<int> counts;
    auto next = output_edges.begin();
    for (std::size_t k = 0; k + 1 < feedback_edges.size(); ++k) {
        next = std::lower_bound(next, output_edges.end(), feedback_edges[k]);
        auto end = std::lower_bound(next, output_edges.end(), feedback_edges[k + 1]);
        counts.push_back(int(end - next));
        next = end;
    }
    return counts;
}

CycleCount count_cycles(const std::vector<double>& feedback_edges,
                        const std::vector<double>& clock_edges,
                        const std::vector<double>& output_edges,
                        int divide, int post_divide)
{
    if (divide < 1 || post_divide < 1)
        throw MeasureError("divide " + std::to_string(divide) + " with post-divide " +
                           std::to_string(post_divide) + " gives no count");

    CycleCount count;
    count.ring = edges_per_interval(feedback_edges, clock_edges);
    count.output = edges_per_interval(feedback_edges, output_edges);
    for (int edges : count.output)
        count.output_total += edges;
    count.output_expected = double(divide) * count.ring.size() / post_divide;

    auto [fewest, most] = std::minmax_element(count.ring.begin(), count.ring.end());
    auto [output_fewest, output_most] = std::minmax_element(count.output.begin(), count.output.end());
    const int per_interval = divide / post_divide;
    if (*fewest != divide || *most != divide)
        count.fault = "the divider counts " + std::to_string(*fewest) + " to " + std::to_string(*most) +
                      " ring cycles, not " + std::to_string(divide);
    else if (!(std::fabs(count.output_total - count.output_expected) < 1))
        count.fault = "the output gives " + std::to_string(count.output_total) + " edges over " +
                      std::to_string(count.ring.size()) + " intervals, not " +
                      std::to_string(count.output_expected) + " (post-divide " +
                      std::to_string(post_divide) + ")";
    else if (divide % post_divide == 0 && (*output_fewest != per_interval || *output_most != per_interval))
        count.fault = "the output gives " + std::to_string(*output_fewest) + " to " +
                      std::to_string(*output_most) + " edges an interval, not " +
                      std::to_string(per_interval) + " (post-divide " + std::to_string(post_divide) + ")";
    return count;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double when)
{
    if (time.size() != value.size() || time.size() < 2)
        throw MeasureError("a waveform of " + std::to_string(time.size()) + " times and " +
                           std::to_string(value.size()) + " values");
    if (!std::isfinite(when) || when < time.front() || when > time.back())
        throw MeasureError("time " + std::to_string(when) + " s lies outside the waveform");
    std::size_t k = std::upper_bound(time.begin(), time.end(), when) - time.begin();
    if (k == time.size())
        k = time.size() - 1;
    double span = time[k] - time[k - 1];
    double weight = span > 0 ? (when - time[k - 1]) / span : 1;
    double result = value[k - 1] + weight * (value[k] - value[k - 1]);
    if (!std::isfinite(result))
        throw MeasureError("the waveform is not a number at " + std::to_string(when) + " s");
    return result;
}

double reference_spur_dbc(const std::vector<double>& output_edges,
                          double reference_frequency)
{
    const std::size_t count = output_edges.size();
    if (count < 16)
        throw MeasureError("too few output edges for a spur");

    // straight-line fit t = a + k T
    double sum_k = 0, sum_t = 0, sum_kk = 0, sum_kt = 0;
    for (std::size_t k = 0; k < count; ++k) {
        sum_k += k;
        sum_t += output_edges[k];
        sum_kk += double(k) * k;
        sum_kt += k * output_edges[k];
    }
    double period = (count * sum_kt - sum_k * sum_t) / (count * sum_kk - sum_k * sum_k);
    double offset = (sum_t - period * sum_k) / count;
    if (!(period > 0))
        throw MeasureError("output edges do not advance");

    // deviation resolved at f_ref
    const double two_pi = 2 * M_PI;
    double in_phase = 0, quadrature = 0;
    for (std::size_t k = 0; k < count; ++k) {
        double deviation = output_edges[k] - (offset + k * period);
        double angle = two_pi * reference_frequency * output_edges[k];
        in_phase += deviation * std::cos(angle);
        quadrature += deviation * std::sin(angle);
    }
    double amplitude = 2.0 / count * std::hypot(in_phase, quadrature);

    double beta = two_pi * amplitude / period;
    return 20 * std::log10(std::max(beta / 2, 1e-15));
}

}  // namespace scuclk
