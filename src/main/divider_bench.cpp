// -----------------------------------------------------------------------------
// divider_bench.cpp -- feedback_divider counts for N = 10 to 20 on the ring clock
// -----------------------------------------------------------------------------
// benches/divider.sp runs at the ring's fastest and slowest settings, side by
// side, on transistors: ring, bias, both buffers and a feedback_divider on
// each. Its N steps are timed in clock periods, and the period comes from a
// run of the ring alone on its own bias at the same setting.
#include "measure_blocks.hpp"
#include "ring_table.hpp"
#include "spice_run.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <future>
#include <string>
#include <vector>

using namespace scuclk;
using namespace scuclk::model;

namespace {

// A span is four clock periods of the ring alone, stretched by this margin:
// the deck's ring starts from a supply ramp, carries other loads on its
// buffers and runs under damped integration, and ran 3.6 to 5.5% faster than
// the ring alone at tt, ss and ff. A clock slower than the span allows would
// move an N change into a checked period, so such a run is refused.
constexpr double span_periods = 4;
constexpr double span_margin  = 1.05;

const char* const settings_line = ".param vc=1.2 b2=0 b1=0 b0=0 span=2n";

struct Setting {
    const char* name;
    int band;
    double control;
};
constexpr Setting fastest{"fastest", 0, control_window_high};
constexpr Setting slowest{"slowest", 7, control_window_low};

struct Counted {
    double clock = 0;  // Hz, over 200 cycles of the run
    int checks = 0;
    int miscounts = 0;
};

Counted count_run(const Corner& corner, const Setting& setting, double ring)
{
    const double span = span_periods * span_margin / ring;
    char settings[160];
    std::snprintf(settings, sizeof settings, ".param vc=%.4f b2=%d b1=%d b0=%d span=%.6g",
                  setting.control, (setting.band >> 2) & 1, (setting.band >> 1) & 1, setting.band & 1, span);
    const std::string name = std::string("count_") + setting.name;
    run_ngspice(corner, name,
                deck_from_template_file(corner, corner.root + "/benches/divider.sp", settings_line, settings));

    Figures figures = Figures::read(corner.folder + "/" + name + ".log");
    Counted counted;
    counted.clock = figures.get("clock_mhz") * 1e6;
    counted.checks = int(std::lround(figures.get("checks")));
    counted.miscounts = int(std::lround(figures.get("miscounts")));
    if (!(counted.clock * span >= span_periods))
        throw MeasureError(std::string("the ") + setting.name + " run's clock, " +
                           std::to_string(counted.clock / 1e6) + " MHz, is slower than its span allows");
    std::printf("%s setting: band %d, vctrl %.2f V, ring alone %.2f MHz, run %.2f MHz, %d checks, "
                "%d miscounts (transistors, run %s)\n", setting.name, setting.band, setting.control,
                ring / 1e6, counted.clock / 1e6, counted.checks, counted.miscounts, name.c_str());
    return counted;
}

int run_bench()
{
    Corner corner = Corner::from_environment();
    std::printf("divider bench at %s: %.2f V, %.0f C, transistors (ring, bias, both cmos_buffer and "
                "two feedback_divider)\n", corner.name.c_str(), corner.vdd, corner.temp);

    std::vector<RingPoint> points{
        {fastest.band, fastest.control, corner.vdd, first_guess(fastest.band, fastest.control), 0},
        {slowest.band, slowest.control, corner.vdd, first_guess(slowest.band, slowest.control), 0}};
    measure_ring_points(corner, corner.temp, points, "clock", 2);

    auto slow = std::async(std::launch::async, count_run, std::cref(corner), std::cref(slowest),
                           points[1].frequency);
    Counted fast = count_run(corner, fastest, points[0].frequency);
    Counted slow_counted = slow.get();

    const int checks = fast.checks + slow_counted.checks;
    if (checks != 22)
        throw MeasureError("the runs made " + std::to_string(checks) + " checks, not 22");
    std::printf("fastest_clock_mhz = %.2f\n", fast.clock / 1e6);
    std::printf("slowest_clock_mhz = %.2f\n", slow_counted.clock / 1e6);
    std::printf("checks = %d\n", checks);
    std::printf("miscounts = %d\n", fast.miscounts + slow_counted.miscounts);
    return 0;
}

}  // namespace

int main(int argc, char**)
{
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    if (argc != 1) {
        std::fprintf(stderr, "usage: scuclk_divider    (bench, from the SIGNOFF_* environment)\n");
        return 2;
    }
    try {
        return run_bench();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "scuclk_divider: %s\n", error.what());
        return 1;
    }
}
