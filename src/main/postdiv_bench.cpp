// -----------------------------------------------------------------------------
// postdiv_bench.cpp -- runt check of the post-divide select on the ring clock
// -----------------------------------------------------------------------------
#include "measure_blocks.hpp"
#include "ring_clock.hpp"
#include "ring_table.hpp"
#include "spice_run.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

using namespace scuclk;
using namespace scuclk::model;

namespace {

constexpr double target      = 1e9;    // Hz, the post-divider's input
constexpr double start_vctrl = 0.8;    // V, the window's middle
constexpr double first_slope = 500e6;  // Hz/V, the first step's

// The clock is one period of the ring alone, replayed at exactly 1 GHz. The
// ring is set within 5% of 1 GHz first, so the replay changes its edges by
// no more than that, and a capture further off gets one more secant step.
constexpr double ring_tolerance = 0.05;
constexpr int    capture_runs   = 2;

constexpr double series_tolerance = 2e-3;  // V
constexpr int    most_harmonics   = 20;

const char* const settings_line = ".param period=1n";

struct Setting {
    int band = 0;
    double control = 0;
    RingPoint ring;
};

// Bands step by a near-constant ratio, so the band comes from bands 0 and 7
// at the window's middle, and vctrl from first_slope. The ring is captured
// there, and once more a secant step on if it is over 5% from 1 GHz.
Setting ring_setting(const Corner& corner)
{
    std::vector<RingPoint> ends{{0, start_vctrl, corner.vdd, first_guess(0, start_vctrl), 0},
                                {7, start_vctrl, corner.vdd, first_guess(7, start_vctrl), 0}};
    measure_ring_points(corner, corner.temp, ends, "tune_bands", 2);
    const double fastest = ends[0].frequency, slowest = ends[1].frequency;
    std::printf("ring alone at %.2f V: band 0 %.2f MHz, band 7 %.2f MHz (transistors, extracted ring, "
                "run tune_bands)\n", start_vctrl, fastest / 1e6, slowest / 1e6);
    if (!(fastest > slowest && slowest > 0))
        throw MeasureError("band 0 is not faster than band 7");

    Setting setting;
    double steps = std::log(fastest / target) / std::log(fastest / slowest) * 7;
    setting.band = std::clamp(int(std::lround(steps)), 0, 7);
    double estimate = fastest * std::pow(slowest / fastest, setting.band / 7.0);

    double control = start_vctrl, previous_control = 0, previous = 0, slope = first_slope;
    control = std::clamp(control + (target - estimate) / slope, control_window_low, control_window_high);
    for (int run = 0; run < capture_runs; ++run) {
        const std::string name = "capture_" + std::to_string(run);
        std::vector<RingPoint> point{{setting.band, control, corner.vdd, estimate, 0}};
        point.front().outputs = true;
        measure_ring_points(corner, corner.temp, point, name);
        const double frequency = point.front().frequency;
        std::printf("ring alone: band %d, vctrl %.4f V, %.2f MHz (transistors, extracted ring, run %s)\n",
                    setting.band, control, frequency / 1e6, name.c_str());
        setting.control = control;
        setting.ring = point.front();
        if (std::fabs(frequency / target - 1) <= ring_tolerance)
            return setting;

        if (run > 0 && std::fabs(control - previous_control) > 1e-3)
            slope = (frequency - previous) / (control - previous_control);
        if (!(slope > 0))
            throw MeasureError("the ring does not rise with vctrl in band " + std::to_string(setting.band));
        previous_control = control;
        previous = frequency;
        control = std::clamp(control + (target - frequency) / slope, control_window_low, control_window_high);
        estimate = target;
    }
    throw MeasureError("the ring alone is still over 5% from 1 GHz at band " + std::to_string(setting.band) +
                       ", vctrl " + std::to_string(setting.control) + " V");
}

int run_bench()
{
    Corner corner = Corner::from_environment();
    std::printf("postdiv bench at %s: %.2f V, %.0f C, transistors (bias, both cmos_buffer, post_divider and "
                "four clkbuf_16, clock replayed at 1 GHz from the extracted ring alone)\n",
                corner.name.c_str(), corner.vdd, corner.temp);

    Setting setting = ring_setting(corner);
    std::printf("ring_band = %d\nring_vctrl_v = %.6f\nring_mhz = %.3f\n", setting.band, setting.control,
                setting.ring.frequency / 1e6);

    RingWave wave = capture_period(Table::read(setting.ring.table), setting.ring.frequency, corner.vdd / 2);
    RingSeries series = fitted_series(wave, series_tolerance, most_harmonics);
    char settings[64];
    std::snprintf(settings, sizeof settings, ".param period=%.6e", 1 / target);
    const std::string sources = std::string(settings) + "\n" +
                                series_sources("Vclkp", "clock_p", series.p, target) +
                                series_sources("Vclkn", "clock_n", series.n, target);
    run_ngspice(corner, "sequence",
                deck_from_template_file(corner, corner.root + "/benches/postdiv.sp", settings_line, sources));
    std::printf("clock replayed at 1 GHz from the extracted ring alone, run %s, with %zu harmonics (%.1f mV)\n",
                table_run(setting.ring.table).c_str(),
                series.p.amplitude.size(), series_error(series, wave) * 1e3);

    Figures figures = Figures::read(corner.folder + "/sequence.log");
    const double clock = figures.get("clock_mhz") * 1e6;
    std::printf("clock_mhz = %.3f\n", clock / 1e6);
    std::printf("div1_current_ua = %.3f\n", figures.get("div1_current_ua"));
    std::printf("crossings = %.0f\nrunts = %.0f\n", figures.get("crossings"), figures.get("runts"));
    if (!(std::fabs(clock / target - 1) <= 1e-3))
        throw MeasureError("the sequence run's buffer clock is at " + std::to_string(clock / 1e6) +
                           " MHz, not the replayed 1 GHz");
    std::printf("min_pulse_ratio = %.5f\n", figures.get("min_pulse_ratio"));
    return 0;
}

}  // namespace
int main(int argc, char**)
{
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    if (argc != 1) {
        std::fprintf(stderr, "usage: scuclk_postdiv    (bench, from the SIGNOFF_* environment)\n");
        return 2;
    }
    try {
        int status = run_bench();
        print_processor_time("scuclk_postdiv");
        return status;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "scuclk_postdiv: %s\n", error.what());
        return 1;
    }
}
