// -----------------------------------------------------------------------------
// osc_bench.cpp -- ring tuning range, overlap and KVCO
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

// Band sessions side by side. Each bench run stays at two ngspice runs, so
// a corner's two temperatures take four.
constexpr int osc_chains = 2;

double mhz(double hz) { return hz / 1e6; }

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

// ============================================================================
// Bench
// ============================================================================
int run_bench(bool sweep)
{
    Corner corner = Corner::from_environment();
    std::printf("osc bench at %s: %.2f V, %.0f C, transistors (ring, bias, both cmos_buffer with "
                "kit inverter loads)\n", corner.name.c_str(), corner.vdd, corner.temp);

    // Each band rises with its control, so its range and the overlaps are set
    // by the window ends. The settled sweep for KVCO and the pushing are the
    // model bench's, at each corner's own temperature and the other end.
    std::vector<double> controls = sweep ? table_controls() : range_controls();
    RingTable table = measure_ring_table(corner, corner.vdd, corner.temp, "osc", Pushing::none, osc_chains, controls);
    print_tuning(table);
    if (sweep)
        print_kvco(table);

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

int main(int argc, char** argv)
{
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    bool sweep = argc == 2 && std::string(argv[1]) == "sweep";
    if (argc > 2 || (argc == 2 && !sweep)) {
        std::fprintf(stderr, "usage: scuclk_osc [sweep]\n");
        return 2;
    }
    try {
        int status = run_bench(sweep);
        print_processor_time("scuclk_osc");
        return status;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "scuclk_osc: %s\n", error.what());
        return 1;
    }
}
