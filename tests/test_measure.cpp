// -----------------------------------------------------------------------------
// test_measure.cpp -- known-answer tests of the loop measurements
// -----------------------------------------------------------------------------
#include "check.hpp"
#include "loop_metrics.hpp"
#include "spice_run.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <algorithm>
#include <functional>
#include <map>
#include <string>

using namespace scuclk;
using namespace scuclk::test;

namespace {

std::vector<double> edges_every(double period, int count, double offset)
{
    std::vector<double> edges;
    for (int k = 0; k < count; ++k)
        edges.push_back(offset + k * period);
    return edges;
}

// Ring edges every nanosecond, with the divider's fb edge every divide ring
// cycles and the output every post_divide, each behind the ring by its own
// latency. Output edges start on ring cycle phase.
struct DividedEdges {
    std::vector<double> feedback, clock, output;
};

DividedEdges divided_edges(int divide, int post_divide, int intervals, int phase)
{
    const double ring = 1e-9;
    const int cycles = divide * (intervals + 2);
    DividedEdges edges;
    edges.clock = edges_every(ring, cycles, 0.1e-9);
    for (int k = 1; k <= intervals + 1; ++k)
        edges.feedback.push_back(k * divide * ring + 0.35e-9);
    for (int k = phase; k < cycles; k += post_divide)
        edges.output.push_back(k * ring + 0.55e-9);
    return edges;
}

CycleCount count_of(const DividedEdges& edges, int divide, int post_divide)
{
    return count_cycles(edges.feedback, edges.clock, edges.output, divide, post_divide);
}

// A held run's feedback and divider clock from power-up, sampled every
// 10 ps to 64 ns with 20 ps ramps at 1.8 V. The clock's buffer rises once at
// 0.1 ns, then the ring clocks it every nanosecond from 1.1 ns. The divider
// output rises at 0.26 ns from power-up, ends a partial count of 17 cycles
// at 17.45 ns, then a whole count of 20 every 20 ns, high for half of it.
Table held_trace(bool startup_edge)
{
    auto level = [](double t, const std::vector<std::pair<double, double>>& pulses) {
        for (const auto& [rise, fall] : pulses) {
            if (t >= rise && t < fall)
                return std::min(1.0, (t - rise) / 20e-12) * 1.8;
            if (t >= fall && t < fall + 20e-12)
                return (1 - (t - fall) / 20e-12) * 1.8;
        }
        return 0.0;
    };
    std::vector<std::pair<double, double>> clock{{0.1e-9, 0.6e-9}};
    for (int k = 1; k < 64; ++k)
        clock.push_back({(k + 0.1) * 1e-9, (k + 0.6) * 1e-9});
    std::vector<std::pair<double, double>> feedback;
    if (startup_edge)
        feedback.push_back({0.26e-9, 5e-9});
    for (double rise : {17.45e-9, 37.45e-9, 57.45e-9})
        feedback.push_back({rise, rise + 10e-9});

    std::string text = "time v(xpll.fb) v(clk_fb)\n";
    char row[100];
    for (int k = 0; k <= 6400; ++k) {
        double t = k * 10e-12;
        std::snprintf(row, sizeof row, "%.6e %.6f %.6f\n", t, level(t, feedback), level(t, clock));
        text += row;
    }
    return Table::parse(text, "held trace");
}

void expect_edges(const std::vector<double>& edges, const std::vector<double>& expected,
                  const std::string& what)
{
    expect(edges.size() == expected.size(), what + ": " + std::to_string(edges.size()) + " edges");
    for (std::size_t k = 0; k < std::min(edges.size(), expected.size()); ++k)
        expect_near(edges[k], expected[k], 1e-12, what + ", edge " + std::to_string(k));
}

// ============================================================================
// Cases
// ============================================================================
const std::map<std::string, std::function<void()>> cases = {
    {"sine_frequency", [] {
        // 123 MHz sine on an uneven time grid
        std::vector<double> time, value;
        double t = 0;
        for (int i = 0; t < 200e-9; ++i) {
            time.push_back(t);
            value.push_back(0.9 + 0.5 * std::sin(2 * M_PI * 123e6 * t + 0.3));
            t += (i % 3 == 0) ? 7e-12 : 13e-12;
        }
        auto rising = crossings(time, value, 0.9, Edge::rising);
        expect_near(mean_frequency(rising), 123e6, 123e6 * 1e-4, "sine frequency");
        expect(rising.size() == 24 || rising.size() == 25, "sine edge count");
    }},
    {"square_edges", [] {
        // 30% duty square with 20 ps edges: rises at 1 ns + k 10 ns, falls 3 ns later
        std::vector<double> time, value;
        for (int k = 0; k < 5; ++k) {
            double rise = 1e-9 + k * 10e-9;
            for (double t : {rise - 1e-12, rise + 20e-12, rise + 3e-9, rise + 3e-9 + 20e-12}) {
                time.push_back(t);
                value.push_back(t <= rise - 1e-12 || t >= rise + 3e-9 + 20e-12 ? 0.0 : 1.8);
            }
        }
        auto rising = crossings(time, value, 0.9, Edge::rising);
        auto falling = crossings(time, value, 0.9, Edge::falling);
        expect(rising.size() == 5 && falling.size() == 5, "square edge counts");
        expect_near(rising[2], 21e-9 + 9.5e-12, 1e-12, "third rising edge");
        expect_near(falling[2], 24e-9 + 10e-12, 1e-12, "third falling edge");
    }},
    {"phase_error_sign", [] {
        auto reference = edges_every(20e-9, 30, 5e-9);
        auto late = edges_every(20e-9, 30, 5.3e-9);
        auto early = edges_every(20e-9, 30, 4.6e-9);
        auto late_errors = phase_errors(reference, late, 20e-9);
        auto early_errors = phase_errors(reference, early, 20e-9);
        expect_near(mean_error(late_errors), 0.3e-9, 1e-15, "feedback late is positive");
        expect_near(mean_error(early_errors), -0.4e-9, 1e-15, "feedback early is negative");
        expect(late_errors.size() == 30, "every edge paired");
    }},
    {"worst_in_both_orders", [] {
        std::vector<PhaseSample> one = {{0, 0.1e-9}, {1, -0.4e-9}, {2, 0.2e-9}};
        std::vector<PhaseSample> other = {{0, -0.4e-9}, {1, 0.2e-9}, {2, 0.1e-9}};
        expect_near(largest_error(one), 0.4e-9, 1e-18, "worst, negative in the middle");
        expect_near(largest_error(other), 0.4e-9, 1e-18, "worst, negative first");
        std::vector<PhaseSample> positive = {{0, 0.5e-9}, {1, -0.1e-9}};
        std::vector<PhaseSample> reversed = {{0, -0.1e-9}, {1, 0.5e-9}};
        expect_near(largest_error(positive), 0.5e-9, 1e-18, "worst, positive first");
        expect_near(largest_error(reversed), 0.5e-9, 1e-18, "worst, positive last");
    }},
    {"spur_known_modulation", [] {
        // 1 GHz edges with a 50 MHz sinusoidal deviation of 2 ps:
        // beta = 2 pi f0 A, spur = 20 log10(beta / 2) = 20 log10(pi f0 A)
        const double amplitude = 2e-12;
        std::vector<double> edges;
        for (int k = 0; k < 400; ++k) {
            double ideal = k * 1e-9;
            edges.push_back(ideal + amplitude * std::sin(2 * M_PI * 50e6 * ideal + 0.7));
        }
        double expected = 20 * std::log10(M_PI * 1e9 * amplitude);
        expect_near(reference_spur_dbc(edges, 50e6), expected, 0.1, "spur of 2 ps deviation");

        std::vector<double> doubled;
        for (int k = 0; k < 400; ++k) {
            double ideal = k * 1e-9;
            doubled.push_back(ideal + 2 * amplitude * std::sin(2 * M_PI * 50e6 * ideal));
        }
        expect_near(reference_spur_dbc(doubled, 50e6), expected + 6.02, 0.1, "spur of 4 ps deviation");
    }},
    {"settled_window_known", [] {
        // reference every 20 ns from 5 ns; the step moves the edge of cycle 15
        std::vector<PhaseSample> samples;
        const std::vector<double> errors = {-900e-12, -400e-12, -150e-12, -60e-12, -20e-12,
                                            12e-12, -31e-12, 18e-12, 25e-12, -9e-12};
        for (std::size_t k = 0; k < errors.size(); ++k)
            samples.push_back({5e-9 + 20e-9 * (k + 5), errors[k]});
        std::vector<double> expected;
        for (int k = 10; k < 15; ++k)
            expected.push_back(5e-9 + 20e-9 * k);
        auto window = samples_at(samples, expected, 5e-9);
        expect(window.size() == 5, "five cycles picked");
        expect_near(window.front().error, 12e-12, 1e-18, "first cycle of the window");
        expect_near(largest_error(window), 31e-12, 1e-18, "largest error in the window");
        expect_near(error_spread(window), 56e-12, 1e-18, "spread in the window");

        // the same window with the worst cycle last and then first
        std::vector<PhaseSample> late = {{0, 12e-12}, {1, 18e-12}, {2, 25e-12}, {3, -9e-12}, {4, -31e-12}};
        std::vector<PhaseSample> early = {{0, -31e-12}, {1, 25e-12}, {2, 18e-12}, {3, -9e-12}, {4, 12e-12}};
        expect_near(error_spread(late), 56e-12, 1e-18, "spread, lowest last");
        expect_near(error_spread(early), 56e-12, 1e-18, "spread, lowest first");
        std::vector<PhaseSample> rising = {{0, 40e-12}, {1, 45e-12}, {2, 50e-12}, {3, 55e-12}, {4, 60e-12}};
        std::vector<PhaseSample> falling = {{0, 60e-12}, {1, 55e-12}, {2, 50e-12}, {3, 45e-12}, {4, 40e-12}};
        expect_near(error_spread(rising), 20e-12, 1e-18, "spread of a rising drift");
        expect_near(error_spread(falling), 20e-12, 1e-18, "spread of a falling drift");
    }},
    {"settled_window_gap", [] {
        // cycle 12 has no feedback partner: the window must fail, not shrink
        std::vector<PhaseSample> samples;
        for (int k = 0; k < 15; ++k)
            if (k != 12)
                samples.push_back({20e-9 * k, 10e-12});
        std::vector<double> expected;
        for (int k = 10; k < 15; ++k)
            expected.push_back(20e-9 * k);
        expect_throws([&] { samples_at(samples, expected, 5e-9); }, "window with a missing cycle");
        expect_throws([&] { samples_at({}, expected, 5e-9); }, "no samples");
        expect_throws([&] { samples_at(samples, {}, 5e-9); }, "no expected edges");
        expect_throws([&] { error_spread({}); }, "spread of nothing");
    }},
    {"step_difference_known", [] {
        // 1 ns step decaying with 3 cycles against one decaying with 4
        std::vector<double> transistors, model;
        double worst = 0;
        for (int k = 0; k < 40; ++k) {
            transistors.push_back(-1e-9 * std::exp(-k / 3.0));
            model.push_back(-1e-9 * std::exp(-k / 4.0));
            worst = std::max(worst, std::fabs(transistors.back() - model.back()));
        }
        expect(worst > 0.1e-9 && worst < 0.2e-9, "constructed difference in range");
        expect_near(largest_difference(transistors, model), worst, 1e-18, "transistors first");
        expect_near(largest_difference(model, transistors), worst, 1e-18, "model first");

        // a factor of two and a swapped sign
        std::vector<double> doubled, negated;
        for (double value : transistors) {
            doubled.push_back(2 * value);
            negated.push_back(-value);
        }
        expect_near(largest_difference(transistors, doubled), 1e-9, 1e-18, "factor of two");
        expect_near(largest_difference(transistors, negated), 2e-9, 1e-18, "swapped sign");

        // worst cycle early in one pair and late in the other
        std::vector<double> base(10, 0.0), early(10, 0.0), late(10, 0.0);
        early[1] = 150e-12;
        early[8] = -60e-12;
        late[1] = 60e-12;
        late[8] = -150e-12;
        expect_near(largest_difference(base, early), 150e-12, 1e-18, "worst early");
        expect_near(largest_difference(base, late), 150e-12, 1e-18, "worst late, negative");
    }},
    {"step_difference_garbled", [] {
        std::vector<double> five(5, 1e-12), four(4, 1e-12);
        expect_throws([&] { largest_difference(five, four); }, "unequal lengths");
        expect_throws([&] { largest_difference({}, {}); }, "empty responses");
        std::vector<double> broken = five;
        broken[2] = NAN;
        expect_throws([&] { largest_difference(five, broken); }, "not a number in the model");
        expect_throws([&] { largest_difference(broken, five); }, "not a number in the transistors");
    }},
    {"step_response_known", [] {
        // settled at -90 ps before a 1 ns step
        auto response = step_response({-1090e-12, -600e-12, -95e-12}, {-85e-12, -95e-12, -90e-12});
        expect(response.size() == 3, "one value a cycle");
        expect_near(response[0], -1000e-12, 1e-18, "step itself");
        expect_near(response[2], -5e-12, 1e-18, "tail");
        auto raised = step_response({-1090e-12}, {85e-12, 95e-12, 90e-12});
        expect_near(raised[0], -1180e-12, 1e-18, "baseline of the other sign");
    }},
    {"step_response_garbled", [] {
        expect_throws([] { step_response({1e-12}, {}); }, "no settled errors");
        expect_throws([] { step_response({NAN}, {1e-12}); }, "response not a number");
        expect_throws([] { step_response({1e-12}, {NAN}); }, "baseline not a number");
    }},
    {"divider_phase_known", [] {
        // same start, 1% apart in frequency, then the faster a ring cycle late
        std::vector<double> slow, fast, slipped;
        for (int k = 0; k < 7; ++k) {
            double t = 30e-9 + 20e-9 * k;
            slow.push_back(t);
            fast.push_back(t * 0.99);
            slipped.push_back(t * 0.99 + 1e-9);
        }
        expect_near(divider_phase_offset(slow, fast), 0, 1e-15, "same phase");
        expect_near(divider_phase_offset(slow, slipped), 1e-9, 1e-15, "a ring cycle late");
        // timed on the slipped run, the line reaches zero 1 ns later
        expect_near(divider_phase_offset(slipped, slow), -1e-9 - 0.01e-9 / 0.99, 1e-15,
                    "a ring cycle late, other order");
        expect_near(divider_phase_offset(fast, slow), 0, 1e-15, "same phase, other order");
    }},
    {"divider_phase_garbled", [] {
        expect_throws([] { divider_phase_offset({30e-9, 50e-9}, {30e-9, 50e-9, 70e-9}); }, "two edges");
        expect_throws([] { divider_phase_offset({30e-9, NAN, 70e-9}, {30e-9, 50e-9, 70e-9}); }, "not a number");
        expect_throws([] { divider_phase_offset({}, {}); }, "no edges");
    }},
    {"counted_edges_known", [] {
        Table trace = held_trace(true);
        auto counted = [&](int divide) {
            return counted_feedback_edges(trace, "v(xpll.fb)", "v(clk_fb)", 1.8, divide);
        };
        // mid-ramp crossings: 10 ps after each rise
        expect_edges(counted(20), {37.46e-9, 57.46e-9}, "start-up edge and partial count skipped");
        expect_edges(counted(10), {17.46e-9, 37.46e-9, 57.46e-9}, "half the count keeps the partial one");
        expect_edges(counted(17), {17.46e-9, 37.46e-9, 57.46e-9}, "17 clock edges after the start-up edge");
        expect_edges(counted(18), {37.46e-9, 57.46e-9}, "one short of 18");
        expect_edges(counted(1), {0.27e-9, 17.46e-9, 37.46e-9, 57.46e-9}, "the clock's start-up edge counts one");
        expect_edges(counted(2), {17.46e-9, 37.46e-9, 57.46e-9}, "power-up edge dropped, partial count kept");
        // with no start-up edge the first interval runs from the start and
        // holds the clock's own start-up edge too
        Table plain = held_trace(false);
        expect_edges(counted_feedback_edges(plain, "v(xpll.fb)", "v(clk_fb)", 1.8, 18),
                     {17.46e-9, 37.46e-9, 57.46e-9}, "from the start");
        expect_edges(counted_feedback_edges(plain, "v(xpll.fb)", "v(clk_fb)", 1.8, 20),
                     {37.46e-9, 57.46e-9}, "from the start, whole count");
    }},
    {"counted_edges_garbled", [] {
        Table trace = held_trace(true);
        expect_throws([&] { counted_feedback_edges(trace, "v(fb)", "v(clk_fb)", 1.8, 20); }, "missing feedback");
        expect_throws([&] { counted_feedback_edges(trace, "v(xpll.fb)", "v(clk)", 1.8, 20); }, "missing clock");
        expect_throws([&] { counted_feedback_edges(trace, "v(xpll.fb)", "v(clk_fb)", 1.8, 21); },
                      "no whole count of 21");
        expect_throws([&] { counted_feedback_edges(trace, "v(xpll.fb)", "v(clk_fb)", 1.8, 0); }, "divide zero");
        expect_throws([&] { counted_feedback_edges(trace, "v(xpll.fb)", "v(clk_fb)", NAN, 20); }, "no supply");
        // clock and feedback swapped: the clock never holds 20 fb edges
        expect_throws([&] { counted_feedback_edges(trace, "v(clk_fb)", "v(xpll.fb)", 1.8, 20); }, "swapped");
        Table flat = Table::parse("time v(xpll.fb) v(clk_fb)\n0 0 0\n1e-9 0 1.8\n2e-9 0 0\n", "flat");
        expect_throws([&] { counted_feedback_edges(flat, "v(xpll.fb)", "v(clk_fb)", 1.8, 1); }, "no feedback edge");
    }},
    {"half_frequencies_known", [] {
        // ten periods of 1 ns, then ten of 1.01 ns: the middle edge closes both halves
        std::vector<double> edges = edges_every(1e-9, 11, 2e-9);
        for (int k = 1; k <= 10; ++k)
            edges.push_back(12e-9 + k * 1.01e-9);
        auto halves = half_frequencies(edges);
        expect_near(halves.first, 1e9, 1e-3, "first half at 1 GHz");
        expect_near(halves.second, 1e9 / 1.01, 1e-3, "second half slower");
        auto odd = half_frequencies(edges_every(0.5e-9, 6, 0));
        expect_near(odd.first, 2e9, 1e-3, "odd count, first half");
        expect_near(odd.second, 2e9, 1e-3, "odd count, second half");
    }},
    {"half_frequencies_garbled", [] {
        expect_throws([] { half_frequencies({1e-9, 2e-9}); }, "two edges");
        expect_throws([] { half_frequencies({1e-9, NAN, 3e-9}); }, "not a number");
        expect_throws([] { half_frequencies({1e-9, 3e-9, 2e-9, 4e-9}); }, "out of order");
        expect_throws([] { half_frequencies({1e-9, 1e-9, 2e-9}); }, "repeated edge");
    }},
    {"bracketed_control_known", [] {
        // band 0 at ss, 125 C: bottom tap, mid tap and window top
        std::vector<std::pair<double, double>> points = {{0.38, 896e6}, {0.7592, 1076e6}, {1.2, 1252.5e6}};
        const double expected = 0.38 + 104.0 / 180 * 0.3792;
        expect_near(bracketed_control(points, 1e9), expected, 1e-12, "between the bottom and mid taps");
        std::reverse(points.begin(), points.end());
        expect_near(bracketed_control(points, 1e9), expected, 1e-12, "same points, other order");
        expect_near(bracketed_control(points, 1.2e9), 0.7592 + 124.0 / 176.5 * 0.4408, 1e-12,
                    "between the mid tap and the window top");
        expect_near(bracketed_control(points, 896e6), 0.38, 1e-12, "on a point");
        expect(std::isnan(bracketed_control(points, 800e6)), "below every point");
        expect(std::isnan(bracketed_control(points, 1.3e9)), "above every point");
    }},
    {"bracketed_control_garbled", [] {
        expect_throws([] { bracketed_control({}, 1e9); }, "no points");
        expect_throws([] { bracketed_control({{0.4, 900e6}}, 1e9); }, "one point");
        expect_throws([] { bracketed_control({{0.4, NAN}, {0.8, 1.1e9}}, 1e9); }, "frequency not a number");
        expect_throws([] { bracketed_control({{NAN, 900e6}, {0.8, 1.1e9}}, 1e9); }, "control not a number");
        expect_throws([] { bracketed_control({{0.4, 900e6}, {0.8, 1.1e9}}, NAN); }, "target not a number");
        expect_throws([] { bracketed_control({{0.4, 1.1e9}, {0.8, 900e6}}, 1e9); }, "frequency falls");
        expect_throws([] { bracketed_control({{0.4, 900e6}, {0.4, 1.1e9}}, 1e9); }, "control repeated");
    }},
    {"samples_reached_known", [] {
        // edges every 20 ns; the run ends 1.5 ns after the last
        std::vector<PhaseSample> samples;
        for (int k = 0; k < 5; ++k)
            samples.push_back({k * 20e-9, (k - 2) * 1e-12});
        auto whole = samples_reached(samples, 81.5e-9, 1e-9);
        expect(whole.size() == 5, "an edge 1.5 ns before the end kept at 1 ns reach");
        auto half = samples_reached(samples, 81.5e-9, 10e-9);
        expect(half.size() == 4 && half.back().error == 1e-12, "the last edge dropped at 10 ns reach");
        auto exact = samples_reached(samples, samples[3].time + 10e-9, 10e-9);
        expect(exact.size() == 4 && exact.back().error == 1e-12, "an edge exactly reach before the end kept");
        expect(samples_reached(samples, 5e-9, 10e-9).empty(), "none reached");
    }},
    {"samples_reached_garbled", [] {
        std::vector<PhaseSample> samples = {{0, 1e-12}, {20e-9, 2e-12}};
        expect_throws([&] { samples_reached(samples, NAN, 1e-9); }, "stop not a number");
        expect_throws([&] { samples_reached(samples, 40e-9, -1e-9); }, "negative reach");
        expect_throws([&] { samples_reached(samples, 40e-9, INFINITY); }, "reach not finite");
    }},
    {"error_drift_known", [] {
        // error falling 2 ps a 20 ns cycle with a 1 ps wobble that cancels
        std::vector<PhaseSample> falling;
        for (int k = 0; k < 5; ++k)
            falling.push_back({k * 20e-9, 50e-12 - 2e-12 * k + (k == 2 ? 1e-12 : 0)});
        expect_near(error_drift(falling, 20e-9), -2e-12 + 0, 0.11e-12, "falling 2 ps a cycle");
        std::vector<PhaseSample> rising = {{0, -10e-12}, {20e-9, -7e-12}, {40e-9, -4e-12}};
        expect_near(error_drift(rising, 20e-9), 3e-12, 1e-18, "rising 3 ps a cycle");
        expect_near(error_drift(rising, 10e-9), 1.5e-12, 1e-18, "per cycle of the period given");
    }},
    {"error_drift_garbled", [] {
        expect_throws([] { error_drift({{0, 1e-12}, {20e-9, 2e-12}}, 20e-9); }, "two samples");
        expect_throws([] { error_drift({{0, 1e-12}, {20e-9, NAN}, {40e-9, 0}}, 20e-9); }, "not a number");
        expect_throws([] { error_drift({{0, 1e-12}, {40e-9, 2e-12}, {20e-9, 0}}, 20e-9); }, "out of order");
    }},
    {"edges_per_interval_known", [] {
        // twenty output edges a feedback interval, then nineteen, then twenty-one
        std::vector<double> output = edges_every(1e-9, 60, 0.3e-9);
        std::vector<double> feedback = {0, 20e-9, 39e-9, 60e-9};
        auto counts = edges_per_interval(feedback, output);
        expect(counts.size() == 3, "three intervals");
        if (counts.size() == 3)
            expect(counts[0] == 20 && counts[1] == 19 && counts[2] == 21, "20, 19 and 21 in order");
        auto on_edge = edges_per_interval({1e-9, 3e-9}, {1e-9, 2e-9, 3e-9});
        expect(on_edge.size() == 1 && on_edge[0] == 2, "an edge on the interval's start counts, on its end not");
    }},
    {"edges_per_interval_garbled", [] {
        expect_throws([] { edges_per_interval({1e-9}, {1e-9, 2e-9}); }, "one feedback edge");
        expect_throws([] { edges_per_interval({0, 2e-9}, {}); }, "no output edge");
        expect_throws([] { edges_per_interval({2e-9, 1e-9}, {1e-9}); }, "feedback out of order");
        expect_throws([] { edges_per_interval({0, 2e-9}, {1e-9, NAN}); }, "output not a number");
    }},
    {"count_cycles_known", [] {
        const std::vector<std::pair<int, int>> settings = {{20, 1}, {10, 2}, {16, 4}, {10, 4}, {13, 4}, {17, 2}};
        for (const auto& setting : settings) {
            const int divide = setting.first, post_divide = setting.second;
            const std::string name = "N = " + std::to_string(divide) + ", P = " + std::to_string(post_divide);
            auto count = count_of(divided_edges(divide, post_divide, 8, 1), divide, post_divide);
            expect(count.fault.empty(), name + " judged right: " + count.fault);
            expect(count.ring.size() == 8, name + ": eight intervals");
            expect(std::all_of(count.ring.begin(), count.ring.end(), [&](int n) { return n == divide; }),
                   name + ": divide ring cycles in every interval");
            expect(count.output_total == 8 * divide / post_divide, name + ": output total");
            expect_near(count.output_expected, 8.0 * divide / post_divide, 1e-12, name + ": output expected");
        }

        // N = 10, P = 4 alternates two and three output edges an interval
        auto alternating = count_of(divided_edges(10, 4, 8, 0), 10, 4);
        expect(alternating.fault.empty(), "N = 10, P = 4 judged right: " + alternating.fault);
        auto [fewest, most] = std::minmax_element(alternating.output.begin(), alternating.output.end());
        expect(*fewest == 2 && *most == 3, "N = 10, P = 4: two to three output edges an interval");
        expect(alternating.output_total == 20, "N = 10, P = 4: twenty output edges over eight intervals");

        // three intervals expect 7.5 output edges: 7 and 8 both pass, by phase
        for (int phase : {0, 2}) {
            auto odd = count_of(divided_edges(10, 4, 3, phase), 10, 4);
            expect(odd.fault.empty(), "N = 10, P = 4, three intervals, phase " + std::to_string(phase) +
                                          ": " + odd.fault);
            expect(odd.output_total == (phase == 0 ? 7 : 8), "three intervals, phase " +
                                                                  std::to_string(phase) + ": output total");
        }
    }},
    {"count_cycles_wrong", [] {
        auto judged_wrong = [](const DividedEdges& edges, int divide, int post_divide, const std::string& what) {
            expect(!count_of(edges, divide, post_divide).fault.empty(), what + " passed");
        };

        // one output edge too many or too few
        auto extra = divided_edges(20, 1, 8, 0);
        extra.output.push_back(50.8e-9);
        std::sort(extra.output.begin(), extra.output.end());
        judged_wrong(extra, 20, 1, "N = 20, P = 1 with an extra output edge");
        for (int post_divide : {2, 4}) {
            auto missing = divided_edges(10, post_divide, 8, 0);
            missing.output.erase(missing.output.begin() + 10);
            judged_wrong(missing, 10, post_divide, "N = 10, P = " + std::to_string(post_divide) +
                                                       " with a missing output edge");
            auto added = divided_edges(10, post_divide, 8, 0);
            added.output.push_back(60.9e-9);
            std::sort(added.output.begin(), added.output.end());
            judged_wrong(added, 10, post_divide, "N = 10, P = " + std::to_string(post_divide) +
                                                     " with an extra output edge");
        }

        // one output edge moved across an fb edge: the total holds, an interval does not
        auto moved = divided_edges(20, 1, 8, 0);
        moved.output[39] = 40.4e-9;
        judged_wrong(moved, 20, 1, "N = 20, P = 1 with 21 and 19 output edges in two intervals");

        // a factor of two in the output or the ring
        judged_wrong(divided_edges(10, 2, 8, 0), 10, 4, "output at P = 2 judged as P = 4");
        judged_wrong(divided_edges(10, 4, 8, 0), 10, 2, "output at P = 4 judged as P = 2");
        judged_wrong(divided_edges(10, 1, 8, 0), 20, 1, "ring at N = 10 judged as N = 20");
        judged_wrong(divided_edges(20, 4, 8, 0), 10, 4, "ring at N = 20 judged as N = 10");

        // the divider swallows one ring cycle
        auto swallowed = divided_edges(10, 4, 8, 0);
        swallowed.clock.erase(swallowed.clock.begin() + 35);
        auto count = count_of(swallowed, 10, 4);
        expect(!count.fault.empty() && count.fault.find("ring cycles") != std::string::npos,
               "a swallowed ring cycle is judged as a miscount: " + count.fault);
    }},
    {"count_cycles_garbled", [] {
        auto edges = divided_edges(10, 4, 8, 0);
        expect_throws([&] { count_cycles({}, edges.clock, edges.output, 10, 4); }, "no feedback edge");
        expect_throws([&] { count_cycles({10.35e-9}, edges.clock, edges.output, 10, 4); }, "one feedback edge");
        expect_throws([&] { count_cycles(edges.feedback, {}, edges.output, 10, 4); }, "no clock edge");
        expect_throws([&] { count_cycles(edges.feedback, edges.clock, {}, 10, 4); }, "no output edge");
        expect_throws([&] { count_cycles({20e-9, 10e-9}, edges.clock, edges.output, 10, 4); },
                      "feedback out of order");
        expect_throws([&] { count_cycles(edges.feedback, edges.clock, {1e-9, NAN}, 10, 4); },
                      "output not a number");
        expect_throws([&] { count_cycles(edges.feedback, edges.clock, edges.output, 0, 4); }, "divide zero");
        expect_throws([&] { count_cycles(edges.feedback, edges.clock, edges.output, 10, 0); }, "post-divide zero");
    }},
    {"value_at_known", [] {
        std::vector<double> time = {0, 1e-9, 3e-9};
        std::vector<double> rising = {0.8, 0.9, 0.7};
        expect_near(value_at(time, rising, 0.5e-9), 0.85, 1e-12, "inside the first segment");
        expect_near(value_at(time, rising, 2e-9), 0.8, 1e-12, "falling segment");
        expect_near(value_at(time, rising, 3e-9), 0.7, 1e-12, "last point");
        expect_near(value_at(time, rising, 0), 0.8, 1e-12, "first point");
    }},
    {"value_at_garbled", [] {
        std::vector<double> time = {0, 1e-9};
        expect_throws([&] { value_at(time, {0.8, 0.9}, 2e-9); }, "after the end");
        expect_throws([&] { value_at(time, {0.8, 0.9}, -1e-9); }, "before the start");
        expect_throws([&] { value_at(time, {0.8}, 0.5e-9); }, "unequal lengths");
        expect_throws([&] { value_at(time, {0.8, NAN}, 0.5e-9); }, "not a number");
    }},
    {"operating_point_known", [] {
        // first row is the operating point; the second must not be read
        Table table = Table::parse(
            "time vdd ib_ring xring.nbias m.xbias.x0.msky130_fd_pr__nfet_01v8#body vdd#branch ring_p time\n"
            "0 1.8 0.8936 0.7334 0.01 -0.0031 1.1032 0\n"
            "1e-15 1.8 0.9 0.74 0.01 -0.0031 1.2 1e-15\n", "known");
        auto nodes = operating_point_nodes(table, {{"vdd", ""}, {"ib_ring", "xpll.xcore."},
                                                   {"xring", "xpll.xcore.xosc."}}, {"ring_p"});
        expect(nodes.size() == 3, "three nodes: scale, device-internal, branch and skipped left out");
        if (nodes.size() == 3) {
            expect(nodes[0].first == "vdd" && nodes[0].second == 1.8, "supply at the top");
            expect(nodes[1].first == "xpll.xcore.ib_ring" && nodes[1].second == 0.8936, "port net moved");
            expect(nodes[2].first == "xpll.xcore.xosc.xring.nbias" && nodes[2].second == 0.7334,
                   "inner node moved, first row");
        }
    }},
    {"operating_point_garbled", [] {
        const std::map<std::string, std::string> places = {{"vdd", ""}, {"ib_ring", "xpll.xcore."}};
        Table stray = Table::parse("time vdd ib_ring cp_out\n0 1.8 0.89 0.85\n1e-15 1.8 0.89 0.85\n", "stray");
        expect_throws([&] { operating_point_nodes(stray, places, {}); }, "node with no place");
        Table late = Table::parse("time vdd ib_ring\n1e-9 1.8 0.89\n2e-9 1.8 0.89\n", "late");
        expect_throws([&] { operating_point_nodes(late, places, {}); }, "first row not at zero");
        Table internal = Table::parse("time vdd#branch\n0 -0.003\n1e-15 -0.003\n", "internal");
        expect_throws([&] { operating_point_nodes(internal, places, {}); }, "no node voltage");
        Table skipped = Table::parse("time vdd\n0 1.8\n1e-15 1.8\n", "skipped");
        expect_throws([&] { operating_point_nodes(skipped, places, {"vdd"}); }, "every node skipped");
    }},
    {"time_average_ramp", [] {
        std::vector<double> time = {0, 1e-9, 3e-9, 4e-9};
        std::vector<double> value = {0, 1, 3, 4};
        expect_near(time_average(time, value, 0, 4e-9), 2.0, 1e-12, "ramp average");
        expect_near(time_average(time, value, 1e-9, 2e-9), 1.5, 1e-12, "part of a segment");
        expect_throws([&] { time_average(time, value, 0, 5e-9); }, "window past the end");
    }},
    {"subcircuit_known", [] {
        const std::string text =
            "* two blocks\n"
            ".subckt ring_inverter a y vdd vss\nXN y a vss vss nfet w=0.42\n.ends ring_inverter\n"
            ".SUBCKT ring_stage inp inn outp outn nbias vdd vss\nXIP outn inp tail vss nfet w=16\n"
            "+ l=0.15\n.ENDS\n"
            ".subckt ring vctrl\nXS1 a b c d e f g ring_stage\n.ends ring\n";
        std::string stage = subcircuit_text(text, "ring_stage", "known");
        expect(stage == ".SUBCKT ring_stage inp inn outp outn nbias vdd vss\nXIP outn inp tail vss nfet w=16\n"
                        "+ l=0.15\n.ENDS\n", "ring_stage alone, continuation kept");
        std::string first = subcircuit_text(text, "ring_inverter", "known");
        expect(first.find("ring_stage") == std::string::npos && first.find("XN y a") != std::string::npos,
               "first block alone");
        expect(subcircuit_text(text, "RING", "known").find("XS1") != std::string::npos, "name in any case");
    }},
    {"subcircuit_schematic", [] {
        std::string stage = read_subcircuit(SCUCLK_TEST_CASES "/../../spice/ring.spice", "ring_stage");
        expect(stage.rfind(".subckt ring_stage inp inn outp outn nbias vdd vss", 0) == 0, "stage ports");
        expect(stage.find(".ends ring_stage") != std::string::npos, "stage end");
        expect(stage.find("ring_bank") == std::string::npos, "nothing past the stage");
    }},
    {"subcircuit_garbled", [] {
        const std::string twice = ".subckt a x\nR1 x 0 1\n.ends\n.subckt a x\nR1 x 0 2\n.ends\n";
        expect_throws([&] { subcircuit_text(twice, "a", "twice"); }, "defined twice");
        expect_throws([] { subcircuit_text(".subckt a x\nR1 x 0 1\n", "a", "open"); }, "no .ends");
        expect_throws([] { subcircuit_text(".subckt a x\n.subckt b y\n.ends\n.ends\n", "a", "nested"); },
                      "nested");
        expect_throws([] { subcircuit_text(".subckt ab x\n.ends\n", "a", "prefix"); }, "name prefix only");
        expect_throws([] { read_subcircuit(SCUCLK_TEST_CASES "/no_such_netlist.spice", "ring_stage"); },
                      "missing file");
    }},
    {"missing_file", [] {
        expect_throws([] { Table::read("tests/cases/no_such_table.txt"); }, "missing file");
    }},
    {"garbled_number", [] {
        expect_throws([] { Table::parse("time v(a)\n0 1\n1e-9 1.x\n", "garbled"); }, "garbled number");
    }},
    {"wrong_column_count", [] {
        expect_throws([] { Table::parse("time v(a)\n0 1\n1e-9\n", "short"); }, "short row");
    }},
    {"missing_column", [] {
        Table table = Table::parse("time v(a)\n0 1\n1e-9 2\n", "good");
        expect(table.rows() == 2, "two rows read");
        expect_throws([&] { table.column("v(b)"); }, "missing column");
    }},
    {"time_backwards", [] {
        expect_throws([] { Table::parse("time v(a)\n0 1\n2e-9 2\n1e-9 3\n", "backwards"); }, "time backwards");
    }},
    {"header_only", [] {
        expect_throws([] { Table::parse("time v(a)\n", "empty"); }, "header only");
        expect_throws([] { Table::parse("", "nothing"); }, "empty text");
    }},
    {"too_few_samples", [] {
        std::vector<PhaseSample> samples(5, {0, 0});
        expect_throws([&] { last_samples(samples, 20); }, "five samples for twenty");
    }},
    {"deck_template_known", [] {
        // the title stays first, the corner's files follow it, and the one
        // settings line is replaced
        Corner corner;
        corner.header = "/run/header.spice";
        corner.netlist = "/run/cells.spice";
        std::string text = "* bench title\n.option method=trap\n.param vc=0.8 b0=0\nVc vc 0 {vc}\n.end\n";
        std::string deck = deck_from_template(corner, text, "case", ".param vc=0.8 b0=0", ".param vc=1.1 b0=1");
        expect(deck.rfind("* bench title\n.include /run/header.spice\n.include /run/cells.spice\n.include ", 0) == 0,
               "title, header, netlist and cells first");
        expect(deck.find(".param vc=1.1 b0=1\n") != std::string::npos, "settings replaced");
        expect(deck.find(".param vc=0.8") == std::string::npos, "old settings gone");
        expect(deck.find("Vc vc 0 {vc}\n.end\n") != std::string::npos, "rest kept in order");
    }},
    {"deck_template_garbled", [] {
        Corner corner;
        corner.header = "/run/header.spice";
        corner.netlist = "/run/cells.spice";
        const std::string line = ".param vc=0.8 b0=0";
        expect_throws([&] { deck_from_template(corner, "* title\nVc vc 0 1\n", "missing", line, ".param vc=1"); },
                      "settings line missing");
        expect_throws([&] { deck_from_template(corner, "* title\n" + line + "\n" + line + "\n", "twice", line,
                                               ".param vc=1"); }, "settings line twice");
        expect_throws([&] { deck_from_template(corner, line + "\n", "untitled", line, ".param vc=1"); },
                      "no title line");
        expect_throws([&] { deck_from_template(corner, "", "empty", line, ".param vc=1"); }, "empty template");
        expect_throws([&] { deck_from_template_file(corner, "/nonexistent/nokit.sp", line, ".param vc=1"); },
                      "missing template file");
        expect_throws([&] { deck_from_template(corner, "* title\n" + line + "\n", "bad", line, "vc=1"); },
                      "replacement not a .param line");
    }},
    {"no_feedback_edges", [] {
        auto reference = edges_every(20e-9, 10, 0);
        expect_throws([&] { phase_errors(reference, {}, 20e-9); }, "no feedback");
        expect_throws([&] { mean_frequency({1e-9}); }, "one edge");
    }},
};

}  // namespace

int main(int argc, char** argv)
{
    return run_case(argc, argv, cases, "test_measure");
}
