// -----------------------------------------------------------------------------
// divider_bench.cpp -- feedback_divider counts for N = 10 to 20 on the ring clock
// -----------------------------------------------------------------------------
#include "measure_blocks.hpp"
#include "ring_clock.hpp"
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

// The clock is replayed 5% faster than the ring alone at the fastest setting
// and 5% slower at the slowest. A faster clock leaves the TSPC cells less
// time to evaluate, and a slower one holds their dynamic nodes longer, so
// each end is judged a little beyond where the ring itself can go.
constexpr double clock_margin = 1.05;

// Harmonics of the captured period, enough to give every sample within the
// tolerance. Sines leave the simulator free to take long steps between the
// clock's edges, where a pwl source forces short ones after each point.
constexpr double series_tolerance = 2e-3;  // V
constexpr int    most_harmonics   = 20;

const char* const settings_line = ".param period=1n";

struct Setting {
    const char* name;
    int band;
    double control;
    double speed;  // replayed clock over the ring alone
};
const Setting fastest{"fastest", 0, control_window_high, clock_margin};
const Setting slowest{"slowest", 7, control_window_low, 1 / clock_margin};

struct Counted {
    double clock = 0;  // Hz, replayed
    int checks = 0;
    int miscounts = 0;
};

Counted count_run(const Corner& corner, const Setting& setting, const RingPoint& ring)
{
    const double period = 1 / (ring.frequency * setting.speed);
    RingWave wave = capture_period(Table::read(ring.table), ring.frequency, corner.vdd / 2);
    RingSeries series = fitted_series(wave, series_tolerance, most_harmonics);

    char settings[64];
    std::snprintf(settings, sizeof settings, ".param period=%.6e", period);
    const std::string sources = std::string(settings) + "\n" +
                                series_sources("Vclkp", "clock_p", series.p, 1 / period) +
                                series_sources("Vclkn", "clock_n", series.n, 1 / period);
    const std::string name = std::string("count_") + setting.name;
    run_ngspice(corner, name,
                deck_from_template_file(corner, corner.root + "/benches/divider.sp", settings_line, sources));

    Figures figures = Figures::read(corner.folder + "/" + name + ".log");
    Counted counted;
    counted.clock = figures.get("clock_mhz") * 1e6;
    counted.checks = int(std::lround(figures.get("checks")));
    counted.miscounts = int(std::lround(figures.get("miscounts")));
    if (!(std::fabs(counted.clock * period - 1) < 1e-3))
        throw MeasureError(std::string("the ") + setting.name + " run's buffer clock, " +
                           std::to_string(counted.clock / 1e6) + " MHz, is not the replayed clock");
    std::printf("%s setting: band %d, vctrl %.2f V, ring alone %.2f MHz (transistors, extracted ring, run %s), "
                "clock replayed from it at %.2f MHz with %zu harmonics (%.1f mV), %d checks, %d miscounts "
                "(transistors, run %s)\n",
                setting.name, setting.band, setting.control, ring.frequency / 1e6, table_run(ring.table).c_str(),
                counted.clock / 1e6, series.p.amplitude.size(), series_error(series, wave) * 1e3, counted.checks, counted.miscounts, name.c_str());
    return counted;
}

int run_bench()
{
    Corner corner = Corner::from_environment();
    std::printf("divider bench at %s: %.2f V, %.0f C, transistors (bias, both cmos_buffer and two "
                "feedback_divider, clock replayed from the extracted ring alone)\n",
                corner.name.c_str(), corner.vdd, corner.temp);

    std::vector<RingPoint> points{
        {fastest.band, fastest.control, corner.vdd, first_guess(fastest.band, fastest.control), 0},
        {slowest.band, slowest.control, corner.vdd, first_guess(slowest.band, slowest.control), 0}};
    for (auto& point : points)
        point.outputs = true;
    measure_ring_points(corner, corner.temp, points, "clock", 2);

    auto slow = std::async(std::launch::async, count_run, std::cref(corner), std::cref(slowest),
                           std::cref(points[1]));
    Counted fast = count_run(corner, fastest, points[0]);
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
        int status = run_bench();
        print_processor_time("scuclk_divider");
        return status;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "scuclk_divider: %s\n", error.what());
        return 1;
    }
}
