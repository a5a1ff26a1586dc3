// -----------------------------------------------------------------------------
// ring_clock.cpp -- ring output capture and its replay as a clock
// -----------------------------------------------------------------------------
#include "ring_clock.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

namespace scuclk {

namespace {

constexpr double period_tolerance = 0.01;  // of the settled period
constexpr double closure_share    = 0.02;  // of the swing
constexpr double least_swing      = 0.1;   // V

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

double interpolated(const std::vector<double>& time, const std::vector<double>& value, std::size_t after, double t)
{
    double span = time[after] - time[after - 1];
    double fraction = span > 0 ? (t - time[after - 1]) / span : 1.0;
    return value[after - 1] + fraction * (value[after] - value[after - 1]);
}

double swing(const std::vector<double>& value)
{
    auto [low, high] = std::minmax_element(value.begin(), value.end());
    return *high - *low;
}

}  // namespace

// ============================================================================
// Capture
// ============================================================================
RingWave capture_period(const Table& table, double frequency, double threshold, int min_samples)
{
    if (!(frequency > 0))
        throw MeasureError("a ring capture needs the run's settled frequency");
    const auto& time = table.time();
    const auto& p = table.column("v(p)");
    const auto& n = table.column("v(n)");
    const auto& out = table.column("v(fb)");

    std::vector<double> difference(time.size());
    for (std::size_t k = 0; k < time.size(); ++k)
        difference[k] = p[k] - n[k];
    auto starts = crossings(time, difference, 0, Edge::rising);
    if (starts.size() < 2)
        throw MeasureError(std::to_string(starts.size()) + " rising crossings of p - n, two needed");
    const double begin = starts[starts.size() - 2], end = starts.back();
    const double period = end - begin;
    if (std::fabs(period * frequency - 1) > period_tolerance)
        throw MeasureError("the last ring period, " + number(period * 1e9) + " ns, is not the settled " +
                           number(1e9 / frequency) + " ns");

    int rises = 0;
    for (double edge : crossings(time, out, threshold, Edge::rising))
        rises += edge >= begin && edge < end;
    if (rises != 1)
        throw MeasureError("fb rises " + std::to_string(rises) + " times in the last ring period, not once");

    RingWave wave;
    std::size_t first = std::upper_bound(time.begin(), time.end(), begin) - time.begin();
    std::size_t last = std::lower_bound(time.begin(), time.end(), end) - time.begin();
    wave.time.push_back(0);
    wave.p.push_back(interpolated(time, p, first, begin));
    wave.n.push_back(interpolated(time, n, first, begin));
    for (std::size_t k = first; k < last; ++k) {
        if (time[k] - begin <= wave.time.back())
            continue;
        wave.time.push_back(time[k] - begin);
        wave.p.push_back(p[k]);
        wave.n.push_back(n[k]);
    }
    const double end_p = interpolated(time, p, last, end), end_n = interpolated(time, n, last, end);
    if (static_cast<int>(wave.time.size()) < min_samples)
        throw MeasureError("the ring period holds " + std::to_string(wave.time.size()) + " samples, " +
                           std::to_string(min_samples) + " needed");

    // The ends are forced equal for the repeat, so they must already agree.
    const double swing_p = swing(wave.p), swing_n = swing(wave.n);
    if (!(swing_p >= least_swing && swing_n >= least_swing))
        throw MeasureError("ring outputs swing " + number(swing_p) + " and " + number(swing_n) + " V");
    if (std::fabs(end_p - wave.p.front()) > closure_share * swing_p ||
        std::fabs(end_n - wave.n.front()) > closure_share * swing_n)
        throw MeasureError("the ring period does not close on itself: p " + number(wave.p.front()) + " to " +
                           number(end_p) + " V, n " + number(wave.n.front()) + " to " + number(end_n) + " V");
    wave.time.push_back(period);
    wave.p.push_back(wave.p.front());
    wave.n.push_back(wave.n.front());
    return wave;
}

// ============================================================================
// Replay
// ============================================================================
double Harmonics::at(double frequency, double t) const
{
    double value = mean;
    for (std::size_t k = 0; k < amplitude.size(); ++k)
        value += amplitude[k] * std::sin(2 * M_PI * (k + 1) * frequency * t + phase[k] * M_PI / 180);
    return value;
}

double series_error(const RingSeries& series, const RingWave& wave)
{
    const double frequency = 1 / wave.period();
    double worst = 0;
    for (std::size_t k = 0; k < wave.time.size(); ++k) {
        worst = std::max(worst, std::fabs(series.p.at(frequency, wave.time[k]) - wave.p[k]));
        worst = std::max(worst, std::fabs(series.n.at(frequency, wave.time[k]) - wave.n[k]));
    }
    return worst;
}

RingSeries fitted_series(const RingWave& wave, double tolerance, int most)
{
    const std::size_t size = wave.time.size();
    if (size < 3 || wave.p.size() != size || wave.n.size() != size || !(wave.period() > 0))
        throw MeasureError("a ring wave needs three or more samples of p and n over a period");
    for (std::size_t k = 1; k < size; ++k)
        if (!(wave.time[k] > wave.time[k - 1]))
            throw MeasureError("ring wave times must rise");
    if (!(tolerance > 0) || most < 1)
        throw MeasureError("a series fit needs a tolerance and one or more harmonics");

    // coefficients from even samples of the straight segments between samples
    constexpr int even = 4096;
    auto fourier = [&](const std::vector<double>& value, int count) {
        std::vector<double> level(even);
        std::size_t segment = 1;
        for (int j = 0; j < even; ++j) {
            double t = wave.period() * j / even;
            while (wave.time[segment] < t)
                ++segment;
            level[j] = interpolated(wave.time, value, segment, t);
        }
        Harmonics harmonics;
        for (double v : level)
            harmonics.mean += v / even;
        for (int k = 1; k <= count; ++k) {
            double cosine = 0, sine = 0;
            for (int j = 0; j < even; ++j) {
                cosine += 2 * level[j] * std::cos(2 * M_PI * k * j / even) / even;
                sine += 2 * level[j] * std::sin(2 * M_PI * k * j / even) / even;
            }
            harmonics.amplitude.push_back(std::hypot(cosine, sine));
            harmonics.phase.push_back(std::atan2(cosine, sine) * 180 / M_PI);
        }
        return harmonics;
    };

    const Harmonics all_p = fourier(wave.p, most), all_n = fourier(wave.n, most);
    RingSeries series;
    series.frequency = 1 / wave.period();
    double error = 0;
    for (int count = 1; count <= most; ++count) {
        series.p = all_p;
        series.n = all_n;
        for (Harmonics* output : {&series.p, &series.n}) {
            output->amplitude.resize(count);
            output->phase.resize(count);
        }
        error = series_error(series, wave);
        if (error <= tolerance)
            return series;
    }
    throw MeasureError(std::to_string(most) + " harmonics leave the ring wave " + number(error * 1e3) +
                       " mV off, over " + number(tolerance * 1e3) + " mV");
}

std::string series_sources(const std::string& name, const std::string& node, const Harmonics& harmonics,
                           double frequency)
{
    if (harmonics.amplitude.empty() || harmonics.amplitude.size() != harmonics.phase.size())
        throw MeasureError(name + ": no harmonics to write");
    std::ostringstream text;
    char line[200];
    const std::size_t count = harmonics.amplitude.size();
    for (std::size_t k = 0; k < count; ++k) {
        std::string plus = k == 0 ? node : node + "_" + std::to_string(k);
        std::string minus = k + 1 == count ? "0" : node + "_" + std::to_string(k + 1);
        std::snprintf(line, sizeof line, "%s_%zu %s %s sin(%.6f %.6f %.9e 0 0 %.4f)\n", name.c_str(), k + 1,
                      plus.c_str(), minus.c_str(), k == 0 ? harmonics.mean : 0.0, harmonics.amplitude[k],
                      (k + 1) * frequency, harmonics.phase[k]);
        text << line;
    }
    return text.str();
}

std::string table_run(const std::string& table)
{
    std::string name = table.substr(table.find_last_of('/') + 1);
    std::size_t point = name.rfind('_');
    if (point == std::string::npos || point == 0 || name.size() < 4 || name.substr(name.size() - 4) != ".txt")
        throw MeasureError("not a ring-alone table name: " + table);
    return name.substr(0, point);
}

}  // namespace scuclk
