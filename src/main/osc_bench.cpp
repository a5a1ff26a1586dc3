// -----------------------------------------------------------------------------
// osc_bench.cpp -- ring tuning range, overlap, KVCO and pushing
// -----------------------------------------------------------------------------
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

// ============================================================================
// Targets and temperature range
// ============================================================================
constexpr double reference_frequency = 50e6;
constexpr int    divide_low          = 10;
constexpr int    divide_high         = 20;
constexpr double temp_cold           = -40;
constexpr double temp_hot            = 125;

double mhz(double hz) { return hz / 1e6; }

// The band search keeps the band whose mid-tap frequency lies nearest the
// target, so a target's lock point follows from the mid-tap frequencies.
int chosen_band(const RingTable& table, double tap_mid, double target)
{
    int best = 0;
    for (int band = 1; band < 8; ++band)
        if (std::fabs(table.band[band].at(tap_mid) - target) <
            std::fabs(table.band[best].at(tap_mid) - target))
            best = band;
    return best;
}

// ============================================================================
// Log tables
// ============================================================================
void print_tuning(const RingTable& table)
{
    std::printf("\ntuning table (transistors): band, vctrl (V), frequency (MHz)\n");
    for (int band = 0; band < 8; ++band)
        for (std::size_t k = 0; k < table.band[band].control.size(); ++k)
            std::printf("tuning %d %.3f %.2f\n", band, table.band[band].control[k],
                        mhz(table.band[band].frequency[k]));
}

void print_kvco(const RingTable& table, double vdd)
{
    const double taps[3] = {tap_low_share * vdd, tap_mid_share * vdd, tap_high_share * vdd};
    std::printf("\nKVCO table (transistors, settled sweep), MHz/V: local slope at the window ends and taps, "
                "chord between the low and high taps\n");
    std::printf("kvco band  f_mid_mhz  at_%.2f  tap_%.3f  tap_%.3f  tap_%.3f  at_%.2f  chord  mid/chord\n",
                control_window_low, taps[0], taps[1], taps[2], control_window_high);
    for (int band = 0; band < 8; ++band) {
        const BandCurve& curve = table.band[band];
        double chord = chord_slope(curve, taps[0], taps[2]);
        std::printf("kvco %d %9.1f %8.1f %9.1f %9.1f %9.1f %8.1f %6.1f %9.3f\n", band,
                    mhz(curve.at(taps[1])), mhz(local_slope(curve, control_window_low)),
                    mhz(local_slope(curve, taps[0])), mhz(local_slope(curve, taps[1])),
                    mhz(local_slope(curve, taps[2])), mhz(local_slope(curve, control_window_high)),
                    mhz(chord), local_slope(curve, taps[1]) / chord);
    }
}

// Every target frequency of the loop, its band, lock point, the local slope
// there against the trim's chord, and the room left to the window ends
// against the drift over supply and temperature at fixed band and vctrl.
void print_lock_points(const RingTable& table, const std::vector<double>& drift_temp)
{
    const double vdd = table.vdd;
    const double tap_low = tap_low_share * vdd, tap_mid = tap_mid_share * vdd,
                 tap_high = tap_high_share * vdd;
    std::printf("\nlock points (transistors): target MHz, band, vctrl V, local/chord slope, "
                "room below and above %%, drift over supply and temperature %%\n");
    double worst_ratio_low = INFINITY, worst_ratio_high = 0, worst_room = INFINITY;
    for (int n = divide_low; n <= divide_high; ++n) {
        double target = n * reference_frequency;
        int band = chosen_band(table, tap_mid, target);
        const BandCurve& curve = table.band[band];
        double control = curve.control_for(target);
        if (std::isnan(control)) {
            std::printf("lock %.0f band %d outside the control window\n", mhz(target), band);
            worst_room = -INFINITY;
            continue;
        }
        double ratio = local_slope(curve, control) / chord_slope(curve, tap_low, tap_high);
        double below = 100 * (1 - band_low(curve) / target);
        double above = 100 * (band_high(curve) / target - 1);
        double drift = 100 * (std::fabs(table.pushing[band]) * (supply_high - supply_low) /
                              curve.at(tap_mid) + std::fabs(drift_temp[band]));
        std::printf("lock %.0f %d %.3f %.3f %.1f %.1f %.1f\n", mhz(target), band, control, ratio,
                    below, above, drift);
        worst_ratio_low = std::min(worst_ratio_low, ratio);
        worst_ratio_high = std::max(worst_ratio_high, ratio);
        worst_room = std::min(worst_room, std::min(below, above) - drift);
    }
    std::printf("lock worst local/chord slope %.3f to %.3f, least room after drift %.1f %%\n",
                worst_ratio_low, worst_ratio_high, worst_room);
}

void print_pushing(const RingTable& table, const std::vector<double>& drift_temp, double other_temp)
{
    const double tap_mid = tap_mid_share * table.vdd;
    std::printf("\npushing table (transistors) at vctrl %.3f V, %.2f to %.2f V: band, f MHz, MHz/V, %%/V, "
                "change to %.0f C %%\n", tap_mid, supply_low, supply_high, other_temp);
    for (int band = 0; band < 8; ++band) {
        double frequency = table.band[band].at(tap_mid);
        std::printf("pushing %d %.1f %.1f %.2f %.2f\n", band, mhz(frequency), mhz(table.pushing[band]),
                    100 * table.pushing[band] / frequency, 100 * drift_temp[band]);
    }
}

// ============================================================================
// Bench
// ============================================================================
int run_bench()
{
    Corner corner = Corner::from_environment();
    std::printf("osc bench at %s: %.2f V, %.0f C, transistors (ring, bias, both cmos_buffer with "
                "kit inverter loads)\n", corner.name.c_str(), corner.vdd, corner.temp);

    RingTable table = measure_ring_table(corner, corner.vdd, corner.temp, "osc");

    // mid-tap frequency at the other end of the temperature range
    const double other_temp = corner.temp < 0.5 * (temp_cold + temp_hot) ? temp_hot : temp_cold;
    const double tap_mid = tap_mid_share * corner.vdd;
    std::vector<RingPoint> other;
    for (int band = 0; band < 8; ++band)
        other.push_back({band, tap_mid, corner.vdd, table.band[band].at(tap_mid), 0});
    measure_ring_points(corner, other_temp, other, "osc_other_temp");
    std::vector<double> drift_temp(8);
    for (int band = 0; band < 8; ++band)
        drift_temp[band] = other[band].frequency / table.band[band].at(tap_mid) - 1;

    print_tuning(table);
    print_kvco(table, corner.vdd);
    print_pushing(table, drift_temp, other_temp);
    print_lock_points(table, drift_temp);

    double low = INFINITY, high = 0;
    for (const auto& curve : table.band) {
        low = std::min(low, band_low(curve));
        high = std::max(high, band_high(curve));
    }
    WorstOverlap overlap = least_overlap(table);
    std::printf("\nleast overlap between bands %d and %d\n", overlap.band, overlap.band + 1);
    std::printf("f_low_mhz = %.2f\n", mhz(low));
    std::printf("f_high_mhz = %.2f\n", mhz(high));
    std::printf("overlap_pct = %.2f\n", overlap.percent);
    return 0;
}

}  // namespace

int main()
{
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    try {
        return run_bench();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "scuclk_osc: %s\n", error.what());
        return 1;
    }
}
