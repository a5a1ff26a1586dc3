// -----------------------------------------------------------------------------
// test_osc.cpp -- known-answer tests of the oscillator measurements
// -----------------------------------------------------------------------------
#include "check.hpp"
#include "ring_table.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace scuclk;
using namespace scuclk::test;
using namespace scuclk::model;

namespace {

std::string case_file(const std::string& name)
{
    return std::string(SCUCLK_TEST_CASES) + "/" + name;
}

// ngspice wrdata text of v(fb) as a sine of the given frequency, with an
// uneven time step and a start-up phase before the first edge.
std::string sine_table(double frequency, double stop, double chirp = 0)
{
    std::ostringstream text;
    text << " time            v(fb)\n";
    double t = 0;
    for (int i = 0; t < stop; ++i) {
        double phase = 2 * M_PI * frequency * (t + 0.5 * chirp * t * t) + 0.7;
        text << t << " " << 0.9 + 0.6 * std::sin(phase) << "\n";
        t += (i % 4 == 0) ? 9e-12 : 17e-12;
    }
    return text.str();
}

BandCurve line(double low, double high)
{
    BandCurve curve;
    curve.control = table_controls();
    for (double control : curve.control)
        curve.frequency.push_back(low + (high - low) * (control - control_window_low) /
                                            (control_window_high - control_window_low));
    return curve;
}

// Eight bands a ratio of step apart, each spanning span times its bottom.
RingTable even_table(double step, double span)
{
    RingTable table;
    table.vdd = 1.8;
    double bottom = 300e6 * std::pow(step, 7);
    for (int band = 0; band < 8; ++band) {
        table.band[band] = line(bottom, bottom * span);
        bottom /= step;
    }
    return table;
}

// ============================================================================
// Cases
// ============================================================================
const std::map<std::string, std::function<void()>> cases = {
    {"sine_frequency", [] {
        // 987.6 MHz through the table reader and the settled measurement
        Table table = Table::parse(sine_table(987.6e6, 14e-9), "sine");
        double frequency = settled_frequency(table.time(), table.column("v(fb)"), 0.9, 1.5e-9, 8);
        expect_near(frequency, 987.6e6, 987.6e6 * 2e-4, "sine frequency");
    }},
    {"sine_file", [] {
        // written to the test's own folder, then read back as a point's table
        {
            std::ofstream file("osc_point_sine.txt");
            file << sine_table(500e6, 20e-9);
        }
        double frequency = point_frequency("osc_point_sine.txt", 0.9, 1e-9, 6);
        expect_near(frequency, 500e6, 500e6 * 1e-3, "500 MHz sine from file");
    }},
    {"drift_rejected", [] {
        // 4% rise across the run is not a settled frequency
        Table table = Table::parse(sine_table(800e6, 14e-9, 0.04 / 14e-9), "chirp");
        expect_throws([&] { settled_frequency(table.time(), table.column("v(fb)"), 0.9, 1e-9, 8); },
                      "drifting sine");
    }},
    {"too_few_edges", [] {
        Table table = Table::parse(sine_table(300e6, 10e-9), "short");
        expect_throws([&] { settled_frequency(table.time(), table.column("v(fb)"), 0.9, 1e-9, 8); },
                      "three cycles for eight");
    }},
    {"rerun_estimate", [] {
        // a start-up that slows to 1.2 ns periods: the last two set the estimate
        std::vector<double> edges = {0.5e-9, 1.2e-9, 2.2e-9, 3.4e-9, 4.6e-9};
        expect_near(rerun_estimate(edges, 981e6) / (1 / 1.2e-9), 1, 1e-9, "last two periods");
        expect_near(rerun_estimate({0.5e-9, 1.2e-9}, 981e6), 490.5e6, 1, "two edges halve the estimate");
        expect_near(rerun_estimate({}, 981e6), 490.5e6, 1, "no edge halves the estimate");
        expect_throws([] { rerun_estimate({0.5e-9, 2.2e-9, 1.2e-9}, 981e6); }, "edges out of order");
    }},
    {"overlap_known", [] {
        // bands step by 1.2 and span 1.5: overlap (1.5 - 1.2) / (1.5 - 1) = 60%
        RingTable table = even_table(1.2, 1.5);
        WorstOverlap worst = least_overlap(table);
        expect_near(worst.percent, 60, 1e-6, "even overlap");
        expect_near(overlap_percent(table.band[3], table.band[4]), 60, 1e-6, "one pair");
    }},
    {"overlap_both_orders", [] {
        RingTable fast_end = even_table(1.2, 1.5);
        RingTable slow_end = even_table(1.2, 1.5);

        // narrow the worst pair's lower band at either end: 1.35 span gives 42.9%
        double bottom = band_low(fast_end.band[1]);
        fast_end.band[1] = line(bottom, bottom * 1.35);
        bottom = band_low(slow_end.band[7]);
        slow_end.band[7] = line(bottom, bottom * 1.35);

        WorstOverlap first = least_overlap(fast_end);
        WorstOverlap last = least_overlap(slow_end);
        expect(first.band == 0, "worst pair at the fast end: band " + std::to_string(first.band));
        expect(last.band == 6, "worst pair at the slow end: band " + std::to_string(last.band));
        expect_near(first.percent, 100 * 0.15 / 0.35, 1e-6, "fast-end overlap");
        expect_near(last.percent, 100 * 0.15 / 0.35, 1e-6, "slow-end overlap");
        expect_near(overlap_percent(fast_end.band[0], fast_end.band[1]),
                    overlap_percent(fast_end.band[1], fast_end.band[0]), 1e-9, "pair in either order");
    }},
    {"overlap_gap", [] {
        // band 4 lifted above band 3's reach leaves a gap of 5% of band 4's span
        RingTable table = even_table(1.2, 1.5);
        double top = band_high(table.band[4]);
        double span = top - band_low(table.band[4]);
        table.band[3] = line(top + 0.05 * span, (top + 0.05 * span) * 1.5);
        WorstOverlap worst = least_overlap(table);
        expect(worst.percent < 0, "gap reads as negative overlap");
        expect(worst.band == 3, "gap between bands 3 and 4: band " + std::to_string(worst.band));
        expect_near(worst.percent, -5, 1e-6, "gap size");
    }},
    {"kvco_slopes", [] {
        // f = 1 GHz + 600 MHz/V (v - 0.4) - 200 MHz/V^2 (v - 0.4)^2
        BandCurve curve;
        curve.control = table_controls();
        for (double v : curve.control)
            curve.frequency.push_back(1e9 + 600e6 * (v - 0.4) - 200e6 * (v - 0.4) * (v - 0.4));
        expect_near(local_slope(curve, 0.551), 600e6 - 400e6 * 0.151, 1, "slope at the low tap");
        expect_near(local_slope(curve, 1.2), 600e6 - 400e6 * 0.8, 1, "slope at the window top");
        expect_near(chord_slope(curve, 0.5, 1.1), 600e6 - 200e6 * 0.8, 1, "chord");
    }},
    {"kvco_swapped_sign", [] {
        RingTable table = even_table(1.2, 1.5);
        std::reverse(table.band[2].frequency.begin(), table.band[2].frequency.end());
        expect(local_slope(table.band[2], 0.8) < 0, "swapped band has a negative slope");
        expect_throws([&] { check_tuning(table); }, "frequency falling with control");
        check_tuning(even_table(1.2, 1.5));
    }},
    {"range_points", [] {
        // bent rising curves: the window ends and middle give the nine-point
        // sweep's band edges and overlap, and a two-point table is refused
        std::vector<double> controls = range_controls();
        expect(controls.size() == 3 && controls.front() == control_window_low &&
               controls.back() == control_window_high, "window ends and middle");
        auto bent = [](const std::vector<double>& at, double bottom) {
            BandCurve curve;
            curve.control = at;
            for (double v : at)
                curve.frequency.push_back(bottom * (1 + 0.9 * (v - 0.4) - 0.3 * (v - 0.4) * (v - 0.4)));
            return curve;
        };
        RingTable sweep, range;
        sweep.vdd = range.vdd = 1.8;
        for (int band = 0; band < 8; ++band) {
            double bottom = 1.5e9 / std::pow(1.25, band);
            sweep.band[band] = bent(table_controls(), bottom);
            range.band[band] = bent(controls, bottom);
        }
        check_tuning(range);
        expect_near(overlap_percent(range.band[2], range.band[3]),
                    overlap_percent(sweep.band[2], sweep.band[3]), 1e-9, "overlap");
        expect_near(band_low(range.band[7]), band_low(sweep.band[7]), 1e-3, "slowest bottom");
        expect_near(band_high(range.band[0]), band_high(sweep.band[0]), 1e-3, "fastest top");
        range.band[4].control.pop_back();
        range.band[4].frequency.pop_back();
        expect_throws([&] { check_tuning(range); }, "two points in a band");
    }},
    {"band_order", [] {
        RingTable table = even_table(1.2, 1.5);
        std::swap(table.band[4], table.band[5]);
        expect_throws([&] { check_tuning(table); }, "band 5 faster than band 4");
    }},
    {"lock_band_room", [] {
        // Bands 1 and 2 are the candidates from 933 to 1120 MHz. Band 1's
        // bottom is 895.8 MHz and band 2's top 1119.7 MHz, so with the
        // allowance of 8 counts at half weight the rooms tie at 987.2 MHz
        // (967.4 MHz at full weight, 1007.8 MHz with none).
        RingTable table = even_table(1.2, 1.5);
        expect_near(table.band[1].at(tap_bottom_share * table.vdd), 300e6 * std::pow(1.2, 6), 1, "band 1 bottom");
        expect_near(table.band[2].at(tap_top_share * table.vdd), 1.5 * 300e6 * std::pow(1.2, 5), 1, "band 2 top");
        expect(chosen_band(table, 975e6) == 2, "below the tie: band 2");
        expect(chosen_band(table, 1000e6) == 1, "above the tie: band 1");
        expect(chosen_band(table, 100e6) == 7, "below every band: band 7");
        expect(chosen_band(table, 5e9) == 0, "above every band: band 0");
    }},
    {"missing_table", [] {
        expect_throws([] { point_frequency(case_file("no_such_point.txt"), 0.9, 1e-9, 6); },
                      "missing table");
    }},
    {"garbled_table", [] {
        expect_throws([] { point_frequency(case_file("osc_point_garbled.txt"), 0.9, 1e-9, 6); },
                      "garbled number");
        expect_throws([] { Table::parse(" time v(out)\n0 0\n1e-9 1\n", "other column").column("v(fb)"); },
                      "no v(fb) column");
    }},
};

}  // namespace

int main(int argc, char** argv)
{
    return run_case(argc, argv, cases, "test_osc");
}
