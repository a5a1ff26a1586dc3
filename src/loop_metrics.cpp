// -----------------------------------------------------------------------------
// loop_metrics.cpp -- phase error, static phase error and spur
// -----------------------------------------------------------------------------
#include "loop_metrics.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>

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
