// -----------------------------------------------------------------------------
// postdiv_bench.cpp -- runt check of the post-divide select on the ring clock
// -----------------------------------------------------------------------------
// The ring is set nearest 1 GHz from runs of the ring alone on its own bias,
// then benches/postdiv.sp runs the select sequence on transistors: ring,
// bias, both buffers, the post_divider and its clock-tree load.
#include "measure_blocks.hpp"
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
constexpr double first_slope = 500e6;  // Hz/V, the first secant step's
constexpr int    secant_runs = 2;

// The sequence run measures its own ring, which starts as the ring alone
// does but carries other loads on its buffers (991.7 MHz at ss, 125 C, where
// the ring alone was set to 1 GHz). The deck judges phases against the half
// period of the slower of 1 GHz and its own ring, so neither side flatters
// the ratio; a ring more than 5% from 1 GHz is no longer a 1 GHz check and
// is refused.
constexpr double ring_tolerance = 0.05;

const char* const settings_line = ".param vc=0.8 b2=0 b1=0 b0=0";

struct Setting {
    int band = 0;
    double control = 0;
};

double ring_alone(const Corner& corner, int band, double control, double estimate,
                  const std::string& name)
{
    std::vector<RingPoint> point{{band, control, corner.vdd, estimate, 0}};
    measure_ring_points(corner, corner.temp, point, name);
    std::printf("ring alone: band %d, vctrl %.4f V, %.2f MHz (transistors, run %s)\n", band, control,
                point.front().frequency / 1e6, name.c_str());
    return point.front().frequency;
}

// Bands step by a near-constant ratio, so the band comes from bands 0 and 7
// at the window's middle. Two secant steps on vctrl follow, the first at
// first_slope, and the setting is the next step, held inside the window.
Setting ring_setting(const Corner& corner)
{
    std::vector<RingPoint> ends{{0, start_vctrl, corner.vdd, first_guess(0, start_vctrl), 0},
                                {7, start_vctrl, corner.vdd, first_guess(7, start_vctrl), 0}};
    measure_ring_points(corner, corner.temp, ends, "tune_bands", 2);
    const double fastest = ends[0].frequency, slowest = ends[1].frequency;
    std::printf("ring alone at %.2f V: band 0 %.2f MHz, band 7 %.2f MHz (transistors, run tune_bands)\n",
                start_vctrl, fastest / 1e6, slowest / 1e6);
    if (!(fastest > slowest && slowest > 0))
        throw MeasureError("band 0 is not faster than band 7");

    Setting setting;
    double steps = std::log(fastest / target) / std::log(fastest / slowest) * 7;
    setting.band = std::clamp(int(std::lround(steps)), 0, 7);
    double estimate = fastest * std::pow(slowest / fastest, setting.band / 7.0);

    double control = start_vctrl, previous_control = 0, previous = 0, slope = first_slope;
    for (int run = 0; run < secant_runs; ++run) {
        double frequency = ring_alone(corner, setting.band, control, estimate,
                                      "tune_" + std::to_string(run));
        if (run > 0 && std::fabs(control - previous_control) > 1e-3)
            slope = (frequency - previous) / (control - previous_control);
        if (!(slope > 0))
            throw MeasureError("the ring does not rise with vctrl in band " + std::to_string(setting.band));
        previous_control = control;
        previous = frequency;
        control = std::clamp(control + (target - frequency) / slope, control_window_low, control_window_high);
        estimate = target;
    }
    setting.control = control;
    return setting;
}

int run_bench()
{
    Corner corner = Corner::from_environment();
    std::printf("postdiv bench at %s: %.2f V, %.0f C, transistors (ring, bias, both cmos_buffer, "
                "post_divider and four clkbuf_16)\n", corner.name.c_str(), corner.vdd, corner.temp);

    Setting setting = ring_setting(corner);
    std::printf("ring_band = %d\nring_vctrl_v = %.6f\n", setting.band, setting.control);

    char settings[160];
    std::snprintf(settings, sizeof settings, ".param vc=%.6f b2=%d b1=%d b0=%d", setting.control,
                  (setting.band >> 2) & 1, (setting.band >> 1) & 1, setting.band & 1);
    run_ngspice(corner, "sequence",
                deck_from_template_file(corner, corner.root + "/benches/postdiv.sp", settings_line, settings));

    Figures figures = Figures::read(corner.folder + "/sequence.log");
    double ring = figures.get("ring_mhz") * 1e6;
    std::printf("ring_mhz = %.3f\n", ring / 1e6);
    std::printf("div1_current_ua = %.3f\n", figures.get("div1_current_ua"));
    std::printf("crossings = %.0f\nrunts = %.0f\n", figures.get("crossings"), figures.get("runts"));
    if (!(std::fabs(ring / target - 1) <= ring_tolerance))
        throw MeasureError("the sequence run's ring is at " + std::to_string(ring / 1e6) +
                           " MHz, over 5% from 1 GHz");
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
        return run_bench();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "scuclk_postdiv: %s\n", error.what());
        return 1;
    }
}
