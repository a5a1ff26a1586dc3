// -----------------------------------------------------------------------------
// divider_bench.cpp -- feedback_divider counts for N = 10 to 20 on the ring clock
// -----------------------------------------------------------------------------
// benches/divider.sp runs at the ring's fastest and slowest settings in two
// parts each, the four side by side, on transistors: ring, bias, both
// buffers and a feedback_divider on each. Its N steps are timed in clock
// periods, and the period comes from a run of the ring alone on its own bias
// at the same setting.
#include "measure_blocks.hpp"
#include "ring_table.hpp"
#include "spice_run.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <future>
#include <set>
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

const char* const settings_line =
    ".param vc=1.2 b2=0 b1=0 b0=0 span=2n na1=20 na2=15 na3=10 nb1=19 nb2=14 nb3=12";

// Three values of N a divider in each part, 45 spans a divider, half the 90
// of one run of N = 10 to 15 and 16 to 20. N = 15 comes twice, and the
// steps go both up and down.
struct Part {
    std::array<int, 3> a, b;
};
constexpr std::array<Part, 2> parts{{{{20, 15, 10}, {19, 14, 12}}, {{18, 16, 11}, {17, 15, 13}}}};
constexpr int checks_a_run = 6;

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

Counted count_run(const Corner& corner, const Setting& setting, double ring, int part)
{
    const double span = span_periods * span_margin / ring;
    const Part& values = parts.at(part);
    char settings[200];
    std::snprintf(settings, sizeof settings,
                  ".param vc=%.4f b2=%d b1=%d b0=%d span=%.6g na1=%d na2=%d na3=%d nb1=%d nb2=%d nb3=%d",
                  setting.control, (setting.band >> 2) & 1, (setting.band >> 1) & 1, setting.band & 1, span,
                  values.a[0], values.a[1], values.a[2], values.b[0], values.b[1], values.b[2]);
    const std::string name = std::string("count_") + setting.name + "_" + std::to_string(part + 1);
    run_ngspice(corner, name,
                deck_from_template_file(corner, corner.root + "/benches/divider.sp", settings_line, settings));

    Figures figures = Figures::read(corner.folder + "/" + name + ".log");
    Counted counted;
    counted.clock = figures.get("clock_mhz") * 1e6;
    counted.checks = int(std::lround(figures.get("checks")));
    counted.miscounts = int(std::lround(figures.get("miscounts")));
    if (counted.checks != checks_a_run)
        throw MeasureError(name + " made " + std::to_string(counted.checks) + " checks, not " +
                           std::to_string(checks_a_run));
    if (!(counted.clock * span >= span_periods))
        throw MeasureError(std::string("the ") + setting.name + " run's clock, " +
                           std::to_string(counted.clock / 1e6) + " MHz, is slower than its span allows");
    std::printf("%s setting, part %d: band %d, vctrl %.2f V, ring alone %.2f MHz, run %.2f MHz, %d checks, "
                "%d miscounts (transistors, run %s)\n", setting.name, part + 1, setting.band, setting.control,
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

    std::set<int> covered;
    for (const Part& part : parts) {
        covered.insert(part.a.begin(), part.a.end());
        covered.insert(part.b.begin(), part.b.end());
    }
    if (covered.size() != 11 || *covered.begin() != 10 || *covered.rbegin() != 20)
        throw MeasureError("the parts do not cover N = 10 to 20");

    std::vector<std::future<Counted>> runs;
    for (const Setting* setting : {&slowest, &fastest})
        for (int part = 0; part < int(parts.size()); ++part)
            runs.push_back(std::async(std::launch::async, count_run, std::cref(corner), std::cref(*setting),
                                      setting == &fastest ? points[0].frequency : points[1].frequency, part));
    std::vector<Counted> counted;
    for (auto& run : runs)
        counted.push_back(run.get());

    // each setting's slower part
    int checks = 0, miscounts = 0;
    for (const Counted& run : counted) {
        checks += run.checks;
        miscounts += run.miscounts;
    }
    std::printf("fastest_clock_mhz = %.2f\n", std::min(counted[2].clock, counted[3].clock) / 1e6);
    std::printf("slowest_clock_mhz = %.2f\n", std::min(counted[0].clock, counted[1].clock) / 1e6);
    std::printf("checks = %d\n", checks);
    std::printf("miscounts = %d\n", miscounts);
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
