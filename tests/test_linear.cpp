// -----------------------------------------------------------------------------
// test_linear.cpp -- known-answer tests of the loop analysis and fit
// -----------------------------------------------------------------------------
#include "check.hpp"
#include "linear.hpp"
#include "measure_blocks.hpp"
#include "waveform.hpp"

#include <cmath>
#include <complex>
#include <cstdio>
#include <functional>
#include <map>
#include <string>

using namespace scuclk;
using namespace scuclk::test;
using namespace scuclk::model;

namespace {

using Complex = std::complex<double>;

constexpr double pi = 3.14159265358979323846;

void expect_relative(double value, double expected, double tolerance, const std::string& what)
{
    expect(std::fabs(value - expected) <= tolerance * std::fabs(expected),
           what + ": " + std::to_string(value) + " against " + std::to_string(expected));
}

// The planned filter, pump and ring near 1 GHz
LoopPoint planned_point()
{
    LoopPoint point;
    point.icp_up = 72e-6;
    point.icp_down = 72e-6;
    point.kvco = 500e6;
    point.n = 20;
    point.filter = {10e3, 56e-12, 0.6e-12, 4e3, 0.15e-12};
    point.reference = 50e6;
    return point;
}

// Second order: R1 and C1 alone
LoopPoint second_order_point()
{
    LoopPoint point = planned_point();
    point.icp_up = 60e-6;
    point.icp_down = 80e-6;
    point.filter = {12e3, 47e-12, 0, 0, 0};
    return point;
}

// Two-port impedances of a filter with a shunt on port 1, by nodal analysis
// written out here rather than taken from the code under test.
FilterSweep synthetic_sweep(const Filter& filter, double hold)
{
    FilterSweep sweep;
    sweep.hold_conductance = hold;
    for (int k = 0; k <= 50; ++k) {
        double f = 1e4 * std::pow(10.0, k / 10.0);
        Complex s(0, 2 * pi * f);
        Complex g3 = 1 / filter.r3;
        Complex y11 = hold + 1.0 / (filter.r1 + 1.0 / (s * filter.c1)) + s * filter.c2 + g3;
        Complex y22 = g3 + s * filter.c3;
        Complex y12 = -g3;
        Complex det = y11 * y22 - y12 * y12;
        sweep.frequency.push_back(f);
        sweep.z11.push_back(y22 / det);
        sweep.z21.push_back(-y12 / det);
        sweep.z12.push_back(-y12 / det);
        sweep.z22.push_back(y11 / det);
    }
    return sweep;
}

// ============================================================================
// Cases
// ============================================================================
const std::map<std::string, std::function<void()>> cases = {
    {"second_order_crossover", [] {
        // |L| = a sqrt(1 + w^2 tau^2)/w^2 with a = Icp KVCO/(N C1), phase
        // -180 + atan(w tau) less the delay
        LoopPoint point = second_order_point();
        point.delay = 0.4e-9;
        double icp = 70e-6, tau = 12e3 * 47e-12;
        double a = icp * point.kvco / (point.n * 47e-12);
        double omega = std::sqrt(0.5 * (a * a * tau * tau + std::sqrt(std::pow(a * tau, 4) + 4 * a * a)));
        double frequency = omega / (2 * pi);
        double margin = std::atan(omega * tau) * 180 / pi -
                        360 * frequency * (0.5 / point.reference + point.delay);
        Crossover result = crossover(point);
        expect_relative(result.frequency, frequency, 1e-4, "second-order crossover");
        expect_near(result.phase_margin_deg, margin, 0.01, "second-order margin");
    }},
    {"planned_loop", [] {
        // 2.8 MHz and 66 degrees for the planned filter at 72 uA and 500 MHz/V
        Crossover result = crossover(planned_point());
        expect_relative(result.frequency, 2.816e6, 0.005, "planned crossover");
        expect_near(result.phase_margin_deg, 66.0, 0.3, "planned margin");
    }},
    {"sampling_delay_phase", [] {
        // e^(-sT/2) at 2.8 MHz and 50 MHz: -10.08 degrees; 1 ns more: -1.008
        LoopPoint sampled = planned_point();
        LoopPoint instant = planned_point();
        instant.reference = 1e15;
        double lag = open_loop_phase_deg(sampled, 2.8e6) - open_loop_phase_deg(instant, 2.8e6);
        expect_near(lag, -10.08, 0.01, "sampling delay phase");
        LoopPoint delayed = sampled;
        delayed.delay = 1e-9;
        double extra = open_loop_phase_deg(delayed, 2.8e6) - open_loop_phase_deg(sampled, 2.8e6);
        expect_near(extra, -1.008, 0.001, "loop delay phase");
        // the unwrapped phase agrees with the complex gain
        double wrapped = std::arg(open_loop_gain(sampled, 2.8e6)) * 180 / pi;
        double difference = std::remainder(open_loop_phase_deg(sampled, 2.8e6) - wrapped, 360.0);
        expect_near(difference, 0, 1e-6, "unwrapped phase against the complex gain");
    }},
    {"third_order_network", [] {
        // vctrl per cp_out current from a two-node solve
        Filter filter{10e3, 56e-12, 0.6e-12, 4e3, 0.15e-12};
        for (double f : {1e4, 3e6, 2e8}) {
            Complex s(0, 2 * pi * f);
            Complex y11 = 1.0 / (filter.r1 + 1.0 / (s * filter.c1)) + s * filter.c2 + 1 / filter.r3;
            Complex y22 = 1 / filter.r3 + s * filter.c3;
            Complex y12 = -1 / filter.r3;
            Complex expected = -y12 / (y11 * y22 - y12 * y12);
            Complex value = filter_transimpedance(filter, f);
            expect_relative(std::abs(value), std::abs(expected), 1e-9, "transimpedance magnitude");
            expect_near(std::arg(value), std::arg(expected), 1e-9, "transimpedance phase");
        }
    }},
    {"swapped_kvco", [] {
        LoopPoint point = planned_point();
        point.kvco = -500e6;
        expect_throws([&] { crossover(point); }, "crossover with KVCO of swapped sign");
        expect_throws([&] { open_loop_gain(point, 1e6); }, "gain with KVCO of swapped sign");
        LoopPoint pump = planned_point();
        pump.icp_down = -72e-6;
        expect_throws([&] { crossover(pump); }, "crossover with a negative pump current");
    }},
    {"no_crossing", [] {
        // 1 nA: unity gain lies below 1 kHz
        LoopPoint point = planned_point();
        point.icp_up = point.icp_down = 1e-12;
        expect_throws([&] { crossover(point); }, "crossover of a loop with no unity crossing");
    }},
    {"transfers", [] {
        LoopPoint point = planned_point();
        expect_relative(std::abs(closed_loop(point, 1e4)), 20, 1e-3, "in-band closed-loop gain N");
        expect(std::abs(error_transfer(point, 1e4)) < 1e-3, "error transfer in band");
        expect_relative(std::abs(error_transfer(point, 24e6)), 1, 0.1, "error transfer far out");
        for (double f : {1e5, 2.8e6, 1e7}) {
            Complex sum = closed_loop(point, f) + double(point.n) * error_transfer(point, f);
            expect_near(std::abs(sum - 20.0), 0, 1e-9, "closed loop and error transfer add to N");
        }
    }},
    {"ripple_known", [] {
        // With a loop too slow to act, 2 K A/(fm 2 pi f0) at the sweep's low end
        LoopPoint point = planned_point();
        point.icp_up = point.icp_down = 1e-12;
        RippleSweep sweep;
        sweep.pushing = -100e6;
        sweep.output = 1e9;
        sweep.ripple_pp = 10e-3;
        sweep.from = 10e6;
        sweep.to = 20e6;
        double expected = 2 * 100e6 * 5e-3 / (10e6 * 2 * pi * 1e9) * 1e12;
        expect_relative(ripple_dj_ps(point, sweep), expected, 1e-3, "open-loop ripple jitter");
        // inside the loop bandwidth the loop takes most of it out
        sweep.from = 10e3;
        sweep.to = 20e3;
        double tracked = ripple_dj_ps(planned_point(), sweep);
        expect(tracked < 0.05 * 2 * 100e6 * 5e-3 / (10e3 * 2 * pi * 1e9) * 1e12,
               "ripple well inside the loop is suppressed");
    }},
    {"ripple_worst_both_ends", [] {
        // Below the crossover the tracked deviation grows with fm, so the
        // worst is the sweep's top; far above it falls, so the worst is its
        // bottom.
        LoopPoint point = planned_point();
        RippleSweep sweep;
        sweep.pushing = 300e6;
        auto deviation = [&](double fm) {
            return 2 * 300e6 * 5e-3 / fm * std::abs(error_transfer(point, fm)) / (2 * pi * 1e9) * 1e12;
        };
        sweep.from = 10e3;
        sweep.to = 40e3;
        expect(deviation(40e3) > 2 * deviation(10e3), "tracked deviation rises below the crossover");
        expect_relative(ripple_dj_ps(point, sweep), deviation(40e3), 1e-9, "worst at the top end");
        sweep.from = 15e6;
        sweep.to = 24e6;
        expect(deviation(15e6) > 1.2 * deviation(24e6), "deviation falls far above the crossover");
        expect_relative(ripple_dj_ps(point, sweep), deviation(15e6), 1e-9, "worst at the bottom end");
    }},
    {"loop_point_from_table", [] {
        LoopParams params;
        params.reference = 50e6;
        params.filter = {10e3, 56e-12, 0.6e-12, 4e3, 0.15e-12};
        for (int code = 0; code < 16; ++code) {
            params.pump.up[code] = 7e-6 * code;
            params.pump.down[code] = 7.2e-6 * code;
        }
        params.divider_delay = 0.3e-9;
        for (int band = 0; band < 8; ++band) {
            // 400 MHz/V in band 2, other bands far from it
            double slope = band == 2 ? 400e6 : 900e6;
            for (double v : {0.0, 0.4, 0.8, 1.2, 1.6}) {
                params.ring.band[band].control.push_back(v);
                params.ring.band[band].frequency.push_back(600e6 + slope * v);
            }
        }
        LoopPoint point = loop_point(params, 18, 2, 11, 0.7);
        expect_relative(point.icp_up, 77e-6, 1e-9, "up current at code 11");
        expect_relative(point.icp_down, 79.2e-6, 1e-9, "down current at code 11");
        expect_relative(point.kvco, 400e6, 1e-6, "KVCO of band 2");
        expect(point.n == 18, "N carried");
        expect_near(point.delay, 0.3e-9, 1e-15, "divider delay carried");
        expect_throws([&] { loop_point(params, 18, 8, 11, 0.7); }, "band 8");
        expect_throws([&] { loop_point(params, 18, 2, 16, 0.7); }, "code 16");
    }},
    {"filter_fit_synthetic", [] {
        // unequal parts, so a swap of any two shows
        Filter truth{12e3, 47e-12, 0.7e-12, 3.3e3, 0.2e-12};
        Filter fitted = fit_filter(synthetic_sweep(truth, 1e-6));
        expect_relative(fitted.r1, truth.r1, 1e-3, "fitted R1");
        expect_relative(fitted.c1, truth.c1, 1e-3, "fitted C1");
        expect_relative(fitted.c2, truth.c2, 1e-3, "fitted C2");
        expect_relative(fitted.r3, truth.r3, 1e-3, "fitted R3");
        expect_relative(fitted.c3, truth.c3, 1e-3, "fitted C3");
    }},
    {"filter_fit_bad_sweep", [] {
        Filter truth{12e3, 47e-12, 0.7e-12, 3.3e3, 0.2e-12};
        FilterSweep short_port = synthetic_sweep(truth, 0);
        short_port.z22.pop_back();
        expect_throws([&] { fit_filter(short_port); }, "sweep with a short z22");
        FilterSweep spoiled = synthetic_sweep(truth, 0);
        spoiled.z11[25] *= 2.0;
        expect_throws([&] { fit_filter(spoiled); }, "sweep with one point doubled");
        FilterSweep few = synthetic_sweep(truth, 0);
        few.frequency.resize(4);
        few.z11.resize(4);
        few.z21.resize(4);
        few.z12.resize(4);
        few.z22.resize(4);
        expect_throws([&] { fit_filter(few); }, "sweep of four points");
    }},
    {"single_pole_fit", [] {
        // inverting response, -0.13/(1 + j f/45 MHz), then one of 90 MHz
        for (double pole : {45e6, 90e6}) {
            std::vector<double> frequency;
            std::vector<Complex> response;
            for (int k = 0; k <= 40; ++k) {
                double f = 1e5 * std::pow(10.0, k / 20.0);
                frequency.push_back(f);
                response.push_back(-0.13 / (1.0 + Complex(0, f / pole)));
            }
            expect_relative(fit_single_pole(frequency, response, 1e6, 20e6), pole, 1e-3,
                            "single-pole fit");
        }
    }},
    {"single_pole_bad", [] {
        std::vector<double> frequency{1e5, 1e6, 3e6, 1e7, 2e7};
        std::vector<Complex> lead;
        for (double f : frequency)
            lead.push_back(1.0 + Complex(0, f / 50e6));
        expect_throws([&] { fit_single_pole(frequency, lead, 1e6, 20e6); }, "phase lead");
        std::vector<Complex> short_response(lead.begin(), lead.begin() + 3);
        expect_throws([&] { fit_single_pole(frequency, short_response, 1e6, 20e6); },
                      "response shorter than its frequencies");
        std::vector<Complex> flat(frequency.size(), Complex(0.2, 0));
        expect_throws([&] { fit_single_pole(frequency, flat, 1e6, 20e6); }, "no lag");
    }},
    {"control_pole_phase", [] {
        // a 50 MHz control pole costs atan(3/50) = 3.43 degrees at 3 MHz
        LoopPoint with = planned_point();
        with.control_pole = 50e6;
        double lag = open_loop_phase_deg(planned_point(), 3e6) - open_loop_phase_deg(with, 3e6);
        expect_near(lag, std::atan(3.0 / 50) * 180 / pi, 1e-9, "control pole phase");
        expect_relative(std::abs(open_loop_gain(with, 3e6)) * std::sqrt(1 + 0.0036),
                        std::abs(open_loop_gain(planned_point(), 3e6)), 1e-9, "control pole magnitude");
        expect(crossover(with).phase_margin_deg < crossover(planned_point()).phase_margin_deg - 3,
               "control pole lowers the margin");
    }},
    {"figures_read", [] {
        Figures figures = Figures::parse(
            "Circuit: pump table\ntap_low = 5.50e-01\nidle_3 = -1.2e-09\n"
            "  v(x) = 3\nup_3 = 2.1440e-05  \n", "inline");
        expect_near(figures.get("tap_low"), 0.55, 1e-12, "tap_low");
        expect_near(figures.get("up_3"), 2.144e-5, 1e-15, "up_3");
        expect_near(figures.get("idle_3"), -1.2e-9, 1e-20, "idle_3");
        expect_throws([&] { figures.get("down_3"); }, "absent figure");
    }},
    {"describe_has_no_figures", [] {
        // the summary goes to the bench log, where a "name = value" line
        // would be read as a figure
        LoopParams params;
        params.corner = "tt";
        params.filter = {10e3, 56e-12, 0.6e-12, 4e3, 0.15e-12};
        params.ring.temp = 25;
        params.ring.band[2].control = {0.4, 1.2};
        params.ring.band[2].frequency = {800e6, 1170e6};
        std::string text = describe(params);
        expect(text.find(" = ") == std::string::npos, "summary holds a name = value line");
        expect(text.find("1170.0 MHz") != std::string::npos, "summary gives band 2's top");
        Figures figures = Figures::parse(text, "summary");
        expect_throws([&] { figures.get("taps"); }, "summary read as figures");
    }},
    {"figures_garbled", [] {
        expect_throws([] { Figures::parse("tap_low = 0.55V\n", "inline"); }, "number with a unit");
        expect_throws([] { Figures::parse("tap_low = nan\n", "inline"); }, "nan");
        expect_throws([] { Figures::parse("tap_low = \n", "inline"); }, "empty value");
        expect_throws([] { Figures::parse("up_1 = 1e-6\nup_1 = 2e-6\n", "inline"); }, "repeated figure");
        expect_throws([] { Figures::read(SCUCLK_TEST_CASES "/linear_pump_table_garbled.log"); },
                      "pump log with a garbled current");
        expect_throws([] { Figures::read(SCUCLK_TEST_CASES "/no_such_log.log"); }, "missing log");
    }},
};

}  // namespace

int main(int argc, char** argv)
{
    return run_case(argc, argv, cases, "test_linear");
}
