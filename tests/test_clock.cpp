// -----------------------------------------------------------------------------
// test_clock.cpp -- known-answer tests of the ring clock replay
// -----------------------------------------------------------------------------
#include "check.hpp"
#include "ring_clock.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>

using namespace scuclk;
using namespace scuclk::test;

namespace {

constexpr double period = 2e-9;

std::string case_file(const std::string& name)
{
    return std::string(SCUCLK_TEST_CASES) + "/" + name;
}

// ngspice wrdata text of a ring alone: p and n swing 0.4 V apart about
// means of 1.25 and 1.15 V, each with a common second harmonic, and fb a
// square that rises delay after p rises through n. The time step is uneven
// and the run starts 0.3 ns into a period.
std::string ring_table(double delay, bool swapped = false, int periods = 6)
{
    std::ostringstream text;
    text << " time v(fb) " << (swapped ? "v(n) v(p)" : "v(p) v(n)") << "\n";
    double t = 0;
    for (int i = 0; t < periods * period; ++i) {
        double phase = 2 * M_PI * (t + 0.3e-9) / period;
        double common = 0.03 * std::sin(2 * phase + 0.4);
        double p = 1.25 + 0.2 * std::sin(phase) + common;
        double n = 1.15 - 0.2 * std::sin(phase) + common;
        double lagged = std::sin(phase - 2 * M_PI * delay / period);
        double fb = lagged > 0 ? 1.8 : 0.0;
        text << t << " " << fb << " " << p << " " << n << "\n";
        t += (i % 3 == 0) ? 11e-12 : 23e-12;
    }
    return text.str();
}

double at(const RingWave& wave, const std::vector<double>& value, double t)
{
    for (std::size_t k = 1; k < wave.time.size(); ++k)
        if (wave.time[k] >= t)
            return value[k - 1] + (t - wave.time[k - 1]) / (wave.time[k] - wave.time[k - 1]) *
                                      (value[k] - value[k - 1]);
    return value.back();
}

RingWave harmonic_wave(double first, double second)
{
    RingWave wave;
    for (int k = 0; k <= 200; ++k) {
        double t = period * k / 200;
        double phase = 2 * M_PI * t / period;
        wave.time.push_back(t);
        wave.p.push_back(1.2 + first * std::sin(phase) + second * std::sin(2 * phase + M_PI / 3));
        wave.n.push_back(1.2 - first * std::sin(phase) + second * std::sin(2 * phase + M_PI / 3));
    }
    return wave;
}

// ============================================================================
// Cases
// ============================================================================
const Cases cases = {
    {"capture_known", [] {
        Table table = Table::parse(ring_table(0.3e-9), "ring");
        RingWave wave = capture_period(table, 1 / period, 0.9);
        expect_near(wave.period(), period, 1e-13, "period");
        expect(wave.time.front() == 0, "starts at time zero");
        expect_near(wave.p.front() - wave.n.front(), 0, 1e-3, "starts where p crosses n");
        expect(wave.p.back() == wave.p.front() && wave.n.back() == wave.n.front(), "ends repeat the start");

        // p - n = 0.1 + 0.4 sin(phase) rises through zero at -asin(0.25), so a
        // quarter period on it is 0.1 + 0.4 cos(asin(0.25)); a falling start
        // would give 0.1 - 0.387
        const double start = -std::asin(0.25), quarter = start + M_PI / 2;
        expect_near(at(wave, wave.p, period / 4) - at(wave, wave.n, period / 4),
                    0.1 + 0.4 * std::cos(start), 2e-3, "p - n a quarter period after the start");
        expect_near(at(wave, wave.p, period / 4), 1.25 + 0.2 * std::sin(quarter) + 0.03 * std::sin(2 * quarter + 0.4),
                    2e-3, "p a quarter period after the start");
        expect_near(at(wave, wave.n, period / 4), 1.15 - 0.2 * std::sin(quarter) + 0.03 * std::sin(2 * quarter + 0.4),
                    2e-3, "n a quarter period after the start");
    }},
    {"capture_keeps_p_and_n", [] {
        // p runs 0.1 V above n on average, in the wave and in its series
        RingWave wave = capture_period(Table::parse(ring_table(0.3e-9), "ring"), 1 / period, 0.9);
        RingSeries series = fitted_series(wave, 2e-3, 10);
        expect_near(series.p.mean, 1.25, 2e-3, "mean of p");
        expect_near(series.n.mean, 1.15, 2e-3, "mean of n");

        // the columns in the other order give the same wave
        RingWave other = capture_period(Table::parse(ring_table(0.3e-9, true), "ring"), 1 / period, 0.9);
        expect(other.time.size() == wave.time.size(), "column order does not matter");
    }},
    {"capture_wrong_period", [] {
        Table table = Table::parse(ring_table(0.3e-9), "ring");
        expect_throws([&] { capture_period(table, 2 / period, 0.9); }, "half the settled period");
        expect_throws([&] { capture_period(table, 0.5 / period, 0.9); }, "twice the settled period");
        expect_throws([&] { capture_period(table, 1.02 / period, 0.9); }, "2% off the settled period");
    }},
    {"capture_needs_fb", [] {
        Table table = Table::parse(ring_table(0.3e-9), "ring");
        expect_throws([&] { capture_period(table, 1 / period, 1.9); }, "fb never crossing");
        expect_throws([&] { capture_period(table, 1 / period, 0.9, 200); }, "too few samples a period");
        Table short_run = Table::parse(ring_table(0.3e-9, false, 1), "ring");
        expect_throws([&] { capture_period(short_run, 1 / period, 0.9); }, "less than two periods");
    }},
    {"capture_missing", [] {
        expect_throws([] { capture_period(Table::read(case_file("no_such_ring.txt")), 1 / period, 0.9); },
                      "missing table");
        expect_throws([] { capture_period(Table::read(case_file("clock_ring_garbled.txt")), 1 / period, 0.9); },
                      "garbled table");
        expect_throws([] { capture_period(Table::parse(" time v(fb) v(p)\n0 0 1\n1e-9 1 1.2\n", "no n"),
                                          1 / period, 0.9); }, "no v(n) column");
    }},
    {"series_known", [] {
        RingWave wave = harmonic_wave(0.2, 0.03);
        RingSeries series = fitted_series(wave, 1e-3, 10);
        expect(series.p.amplitude.size() == 2, "two harmonics: " + std::to_string(series.p.amplitude.size()));
        expect_near(series.frequency, 1 / period, 1, "fundamental");
        expect_near(series.p.mean, 1.2, 1e-4, "mean");
        expect_near(series.p.amplitude[0], 0.2, 1e-3, "first harmonic of p");
        expect_near(series.n.amplitude[0], 0.2, 1e-3, "first harmonic of n");
        expect_near(series.p.phase[0], 0, 0.5, "p in phase with sin");
        expect_near(std::fabs(series.n.phase[0]), 180, 0.5, "n opposite");
        expect_near(series.p.amplitude[1], 0.03, 1e-3, "second harmonic");
        expect_near(series.p.phase[1], 60, 1, "second harmonic's phase");
        expect(series_error(series, wave) < 1e-3, "series within the tolerance");

        // twice the frequency replays the same samples at half the time
        double t = 0.37 * period;
        expect_near(series.p.at(2 / period, t / 2), series.p.at(1 / period, t), 1e-12, "replay at 2f");
    }},
    {"series_too_few", [] {
        // a square wave needs many harmonics for 1 mV
        RingWave wave;
        for (int k = 0; k <= 400; ++k) {
            wave.time.push_back(period * k / 400);
            wave.p.push_back(k < 200 ? 1.4 : 1.0);
            wave.n.push_back(k < 200 ? 1.0 : 1.4);
        }
        expect_throws([&] { fitted_series(wave, 1e-3, 5); }, "five harmonics for a square");
        RingWave garbled = harmonic_wave(0.2, 0);
        garbled.n.pop_back();
        expect_throws([&] { fitted_series(garbled, 1e-3, 5); }, "p and n of unequal length");
    }},
    {"series_sources_text", [] {
        RingSeries series = fitted_series(harmonic_wave(0.2, 0.03), 1e-3, 10);
        std::string text = series_sources("Vclkp", "clock_p", series.p, 1e9);
        std::istringstream lines(text);
        std::string first, second, more;
        std::getline(lines, first);
        std::getline(lines, second);
        expect(!std::getline(lines, more), "two sources for two harmonics:\n" + text);
        expect(first.rfind("Vclkp_1 clock_p clock_p_1 sin(1.200000 0.2", 0) == 0 ||
                   first.rfind("Vclkp_1 clock_p clock_p_1 sin(1.200000 0.19", 0) == 0, "mean on the first: " + first);
        expect(first.find(" 1.000000000e+09 0 0 ") != std::string::npos, "fundamental at 1 GHz: " + first);
        expect(second.rfind("Vclkp_2 clock_p_1 0 sin(0.000000 0.0", 0) == 0, "second ends at ground: " + second);
        expect(second.find(" 2.000000000e+09 0 0 60.0") != std::string::npos, "second at 2 GHz, 60 degrees: " + second);
        expect_throws([] { series_sources("V", "x", Harmonics{}, 1e9); }, "no harmonics");
    }},
    {"table_run_name", [] {
        expect(table_run("/tmp/run/clock_all_0_1.txt") == "clock_all_0", "run of a clock table");
        expect(table_run("capture_0_all_2_0.txt") == "capture_0_all_2", "run without a folder");
        expect_throws([] { table_run("/tmp/run/clock.log"); }, "not a table");
    }},
};

}  // namespace

int main(int argc, char** argv)
{
    return run_case(argc, argv, cases, "test_clock");
}
