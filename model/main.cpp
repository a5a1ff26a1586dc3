// -----------------------------------------------------------------------------
// main.cpp -- model bench: block parameters, cases, figures
// -----------------------------------------------------------------------------
#include "cases.hpp"
#include "linear.hpp"
#include "loop_sim.hpp"
#include "measure_blocks.hpp"
#include "noise.hpp"
#include "params_file.hpp"
#include "ring_table.hpp"
#include "room.hpp"
#include "run_slots.hpp"
#include "spice_run.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <future>
#include <string>
#include <vector>

using namespace scuclk;
using namespace scuclk::model;

namespace {

constexpr double pi = 3.14159265358979323846;

// ============================================================================
// Small-signal figures at each lock point
// ============================================================================
struct PointFigures {
    double crossover = NAN;   // Hz
    double margin = NAN;      // deg
    std::string error;
};

PointFigures point_figures(const LoopParams& params, const BootRecord& record)
{
    PointFigures figures;
    try {
        LoopParams local = params;
        if (record.other_table)
            local.ring = params.ring_other;
        // the pump's unit current follows the supply
        if (record.supply > 0)
            for (int code = 0; code < 16; ++code) {
                local.pump.up[code] *= record.supply / params.vdd;
                local.pump.down[code] *= record.supply / params.vdd;
            }
        Crossover result = crossover(loop_point(local, record.ndiv, record.band, record.code, record.vctrl));
        figures.crossover = result.frequency;
        figures.margin = result.phase_margin_deg;
    } catch (const std::exception& error) {
        figures.error = error.what();
    }
    return figures;
}

struct Spread {
    double bw_min = INFINITY, bw_max = -INFINITY, pm_min = INFINITY;
    std::string bw_min_at, bw_max_at, pm_min_at;
    std::vector<std::string> errors;

    void add(const BootRecord& record, const PointFigures& figures)
    {
        if (!figures.error.empty()) {
            errors.push_back(record.origin + ": " + figures.error);
            return;
        }
        char where[160];
        std::snprintf(where, sizeof where, "%s (band %d, code %d, vctrl %.3f V)", record.origin.c_str(),
                      record.band, record.code, record.vctrl);
        if (figures.crossover < bw_min) {
            bw_min = figures.crossover;
            bw_min_at = where;
        }
        if (figures.crossover > bw_max) {
            bw_max = figures.crossover;
            bw_max_at = where;
        }
        if (figures.margin < pm_min) {
            pm_min = figures.margin;
            pm_min_at = where;
        }
    }

    void print_extremes() const
    {
        std::printf("  least fc at %s\n  greatest fc at %s\n  least margin at %s\n", bw_min_at.c_str(),
                    bw_max_at.c_str(), pm_min_at.c_str());
    }
};

// ============================================================================
// Supply ripple in the time domain
// ============================================================================
// The plant runs at the 1 GHz lock point with a 10 mV peak-to-peak sine on
// the supply, and the peak-to-peak of the feedback edge error over the last
// two ripple periods is the deterministic jitter. A cross-check of the
// linear sweep at three frequencies.
double ripple_in_time(const LoopParams& params, const BootRecord& lock, double ripple)
{
    StepPreset preset;
    preset.band = lock.band;
    preset.code = lock.code;
    preset.ndiv = lock.ndiv;
    preset.filter = {lock.vctrl, lock.vctrl, lock.vctrl};
    const double period = 1 / params.reference;
    long settle = static_cast<long>(std::ceil(std::max(4e-6, 3 / ripple) / period));
    long judged = static_cast<long>(std::ceil(2 / ripple / period)) + 2;
    auto supply = [ripple](double t) { return 5e-3 * std::sin(2 * pi * ripple * t); };
    auto samples = phase_step_response(params, preset, settle + judged + 10, 0, settle + judged, supply);
    double low = INFINITY, high = -INFINITY;
    for (long k = settle; k < settle + judged; ++k) {
        low = std::min(low, samples[k].error);
        high = std::max(high, samples[k].error);
    }
    return high - low;
}

// ============================================================================
// Report
// ============================================================================
const BootRecord* find_boot(const CaseResults& results, int ndiv, int postdiv)
{
    for (const auto& boot : results.boots)
        if (boot.ndiv == ndiv && boot.postdiv == postdiv)
            return &boot;
    return nullptr;
}

void print_lock_table(const LoopParams& params, const CaseResults& results)
{
    std::printf("\nlock points from reset, post-divide 1 (model, Verilated controller, corner %s)\n",
                params.corner.c_str());
    std::printf("   N  band  delta  code  vctrl V  lock us  (reset)   fc MHz   PM deg\n");
    for (int ndiv = 10; ndiv <= 20; ++ndiv) {
        const BootRecord* boot = find_boot(results, ndiv, 1);
        if (!boot)
            continue;
        if (std::isnan(boot->lock_time)) {
            std::printf("  %2d  %4d  %5d  %4d  %7.3f  no lock, status 0x%02x\n", ndiv, boot->band, boot->gain,
                        boot->code, boot->vctrl, boot->status);
            continue;
        }
        PointFigures figures = point_figures(params, *boot);
        std::printf("  %2d  %4d  %5d  %4d  %7.3f  %7.2f  %7.2f  %7.3f  %7.1f%s\n", ndiv, boot->band, boot->gain,
                    boot->code, boot->vctrl, boot->lock_time * 1e6, boot->from_reset * 1e6,
                    figures.crossover / 1e6, figures.margin,
                    figures.error.empty() ? "" : ("  " + figures.error).c_str());
    }
}

// Room of each lock point from reset to its band's window ends, at the
// corner and after temperature and supply drift.
void print_room_table(const LoopParams& params, const CaseResults& results, const std::string& prefix)
{
    std::printf("\nroom to the window ends, lock points from reset, post-divide 1 (model, ring tables at %.0f and "
                "%.0f C of this run, pushing to %.2f and %.2f V), %% of the target\n",
                params.ring.temp, params.ring_other.temp, supply_low, supply_high);
    std::printf("room   N  band  vctrl V  below  above  least  set at\n");
    double worst = INFINITY;
    std::string worst_at;
    bool complete = true;
    for (int ndiv = 10; ndiv <= 20; ++ndiv) {
        const BootRecord* boot = find_boot(results, ndiv, 1);
        if (!boot || std::isnan(boot->lock_time)) {
            std::printf("room  %2d  no lock from reset\n", ndiv);
            complete = false;
            continue;
        }
        LockRoom room = lock_room(params.ring, params.ring_other, boot->band, ndiv * params.reference);
        std::printf("room  %2d  %4d  %7.3f  %5.1f  %5.1f  %5.1f  %s\n", ndiv, boot->band, boot->vctrl, room.below,
                    room.above, room.least, room.where().c_str());
        if (room.least < worst) {
            worst = room.least;
            worst_at = "N=" + std::to_string(ndiv) + ", band " + std::to_string(boot->band) + ", " + room.where();
        }
    }
    if (!complete) {
        std::printf("  room_drift_min_pct not given: a lock point from reset is missing\n");
        return;
    }
    std::printf("%sroom_drift_min_pct = %.2f\n", prefix.c_str(), worst);
    std::printf("  least room after drift at %s\n", worst_at.c_str());
}

// cp_out at which a pump shape has fallen to half, from the mid tap toward
// the rail it loses its headroom to; NaN if it never does.
double half_current(const PumpTable& pump, bool up, double tap)
{
    const double step = 1e-3;
    for (double cp_out = tap; up ? cp_out <= pump.output.back() : cp_out >= pump.output.front();
         cp_out += up ? step : -step)
        if ((up ? pump.up_share(cp_out) : pump.down_share(cp_out)) <= 0.5)
            return cp_out;
    return NAN;
}

void print_parameters(const LoopParams& params, const std::string& source)
{
    std::printf("loop parameters at %s, %.2f V, %.0f C (%s):\n", params.corner.c_str(), params.vdd, params.temp,
                source.c_str());
    std::printf("  pump code 10: up %.2f uA, down %.2f uA\n", params.pump.up[10] * 1e6, params.pump.down[10] * 1e6);
    std::printf("  pump against cp_out, half the mid-tap current: up at %.3f V, down at %.3f V\n",
                half_current(params.pump, true, params.tap_mid), half_current(params.pump, false, params.tap_mid));
    std::printf("  filter: R1 %.0f ohm, C1 %.2f pF, C2 %.3f pF, R3 %.0f ohm, C3 %.3f pF\n", params.filter.r1,
                params.filter.c1 * 1e12, params.filter.c2 * 1e12, params.filter.r3, params.filter.c3 * 1e12);
    std::printf("  taps %.3f / %.3f / %.3f / %.3f / %.3f V, reset %.0f ps, divider delay %.0f ps\n",
                params.tap_bottom, params.tap_low, params.tap_mid, params.tap_high, params.tap_top,
                params.pfd_reset * 1e12, params.divider_delay * 1e12);
    std::printf("  ring control-path pole, band %d:", control_pole_band);
    for (std::size_t k = 0; k < params.control_pole.control.size(); ++k)
        std::printf("%s %.1f MHz at %.2f V", k ? "," : "", params.control_pole.frequency[k] / 1e6,
                    params.control_pole.control[k]);
    std::printf("\n");
    for (const RingTable* table : {&params.ring, &params.ring_other})
        std::printf("  ring at %.0f C: band 7 %.1f MHz at 0.40 V, band 0 %.1f MHz at 1.20 V, table from %.2f to "
                    "%.2f V\n", table->temp, table->band[7].at(0.40) / 1e6, table->band[0].at(1.20) / 1e6,
                    table->band[0].control.front(), table->band[0].control.back());
}

// Runs every case and prints the figures. Returns the 1 GHz lock point, or
// null when N = 20 did not lock.
struct Summary {
    const BootRecord* at_1ghz = nullptr;
};

// Small-signal spread after a drift with the trim kept. A point whose lock
// or output did not hold is left out, because it is no lock point and
// already counts as a miss. Figures only, no row reads them.
void report_moved(const LoopParams& params, const std::vector<BootRecord>& points, const std::string& what,
                  const std::string& stem, const std::string& prefix)
{
    Spread moved;
    std::vector<std::string> left_out;
    for (const auto& record : points) {
        if (record.held)
            moved.add(record, point_figures(params, record));
        else
            left_out.push_back(record.origin);
    }
    std::printf("  after %s, trim kept (%zu points, %zu out of lock left out):\n", what.c_str(),
                points.size() - left_out.size(), left_out.size());
    for (const auto& origin : left_out)
        std::printf("  out of lock: %s\n", origin.c_str());
    if (moved.errors.empty() && std::isfinite(moved.bw_min)) {
        std::printf("%sbw_%s_min_mhz = %.4f\n", prefix.c_str(), stem.c_str(), moved.bw_min / 1e6);
        std::printf("%sbw_%s_max_mhz = %.4f\n", prefix.c_str(), stem.c_str(), moved.bw_max / 1e6);
        std::printf("%spm_%s_min_deg = %.3f\n", prefix.c_str(), stem.c_str(), moved.pm_min);
        moved.print_extremes();
    }
    for (const auto& line : moved.errors)
        std::printf("  no crossover: %s\n", line.c_str());
}

Summary report_cases(const LoopParams& params, const CaseResults& results, const std::string& source,
                     const std::string& prefix)
{
    print_lock_table(params, results);

    Spread trimmed;
    for (const auto& record : results.lock_points)
        trimmed.add(record, point_figures(params, record));

    std::printf("\nmisses in the cases: %zu\n", results.misses.size());
    for (const auto& line : results.misses)
        std::printf("  %s\n", line.c_str());
    for (const auto& line : trimmed.errors)
        std::printf("  no crossover: %s\n", line.c_str());

    Summary summary;
    summary.at_1ghz = find_boot(results, 20, 1);
    if (summary.at_1ghz && std::isnan(summary.at_1ghz->lock_time))
        summary.at_1ghz = nullptr;

    std::printf("\nfigures from the model (event-driven loop around the Verilated controller, %s):\n",
                source.c_str());
    std::printf("  over %zu lock points after gain trim, sampling delay included\n", results.lock_points.size());
    if (trimmed.errors.empty() && !results.lock_points.empty()) {
        std::printf("%sbw_min_mhz = %.4f\n", prefix.c_str(), trimmed.bw_min / 1e6);
        std::printf("%sbw_max_mhz = %.4f\n", prefix.c_str(), trimmed.bw_max / 1e6);
        std::printf("%spm_min_deg = %.3f\n", prefix.c_str(), trimmed.pm_min);
        trimmed.print_extremes();
    } else {
        std::printf("  bandwidth and phase margin not given: a lock point has no crossover or none locked\n");
    }

    const BootRecord& worst = worst_boot(results.boots);
    if (std::isnan(worst.lock_time))
        std::printf("  lock_time_us not given: %s never locked within 60 us\n", worst.origin.c_str());
    else
        std::printf("%slock_time_us = %.3f\n", prefix.c_str(), worst.lock_time * 1e6);
    std::printf("  worst lock time: %s, counted from the enable write (%.3f us from the release of reset)\n",
                worst.origin.c_str(), worst.from_reset * 1e6);
    std::printf("%slock_drops = %d\n", prefix.c_str(), results.lock_drops);
    std::printf("  of which %zu holds slipped with the lock bit set (ring phase against N reference cycles, "
                "at most %.1f ring cycles and %.0f ppm)\n", results.falls.size(), slip_limit, rate_limit * 1e6);
    for (const auto& line : results.falls)
        std::printf("  slipped in lock: %s\n", line.c_str());

    report_moved(params, results.drift_points, "the ring moved to the other temperature end", "drift", prefix);
    report_moved(params, results.supply_points, "the supply moved to the other end of its range", "supply",
                 prefix);
    report_moved(params, results.combined_points, "temperature and supply moved to the opposite ends", "combined",
                 prefix);
    print_room_table(params, results, prefix);
    return summary;
}

void report_ripple(const LoopParams& params, const BootRecord& lock, const std::string& prefix)
{
    LoopParams local = params;
    LoopPoint point = loop_point(local, lock.ndiv, lock.band, lock.code, lock.vctrl);
    RippleSweep sweep;
    sweep.pushing = params.ring.pushing[lock.band];
    sweep.output = lock.ndiv * params.reference;
    double linear = ripple_dj_ps(point, sweep);
    std::printf("\nsupply ripple, 10 mV peak to peak, 10 kHz to 10 MHz, at 1 GHz, band %d, pushing %.1f MHz/V "
                "(model, pushing from the ring table of %s)\n", lock.band, sweep.pushing / 1e6, params.corner.c_str());
    for (double ripple : {100e3, 1e6, 3e6})
        std::printf("  time-domain plant at %.1f MHz: %.2f ps peak to peak\n", ripple / 1e6,
                    ripple_in_time(params, lock, ripple) * 1e12);
    std::printf("%sripple_dj_ps = %.3f\n", prefix.c_str(), linear);
}

// ============================================================================
// Modes
// ============================================================================
int run_bench()
{
    Corner corner = Corner::from_environment();
    std::printf("model bench at %s: %.2f V, %.0f C\n", corner.name.c_str(), corner.vdd, corner.temp);

    // The ring's jitter decks need only the lock point at 1 GHz. That comes
    // from the boot case of N = 20 alone, which reads no ring table but the
    // corner's own, so the decks go beside the other end's table and the
    // reference side's runs, which need no lock point.
    const int ndiv = 20;
    StagedBlocks staged = start_blocks(corner);
    const double carrier = ndiv * staged.params.reference;
    auto reference = std::async(std::launch::async, [&corner, carrier] {
        PriorityScope scope(Priority::last);
        return reference_noise(corner, ndiv, carrier);
    });
    std::future<JitterRuns> decks;
    {
        LoopParams early = staged.params;
        early.ring_other = early.ring;
        BootRecord first = boot_from_reset(early, ndiv, 1);
        if (!std::isnan(first.lock_time))
            decks = std::async(std::launch::async, [&corner, first, carrier] {
                return run_jitter_decks(corner, first.band, first.vctrl, first.code, carrier);
            });
        else
            open_filler_slots();
    }
    LoopParams params = staged.params;
    params.ring_other = staged.other.get();

    check_parameters(params);
    print_parameters(params, "transistors, block runs of this bench");
    print_kvco(params.ring);
    print_kvco(params.ring_other);
    print_pushing(params.ring, params.ring_other);
    print_lock_points(params.ring, params.ring_other);
    save_parameters(params, corner.folder + "/loop_params.txt");

    std::string case_log = corner.folder + "/model_cases.log";
    std::FILE* log = std::fopen(case_log.c_str(), "w");
    if (!log)
        throw MeasureError("cannot write " + case_log);
    std::clock_t started = std::clock();
    CaseResults results = run_cases(params, log);
    std::fclose(log);
    std::printf("cases: %.1f s of processor time, log %s\n",
                double(std::clock() - started) / CLOCKS_PER_SEC, case_log.c_str());

    Summary summary = report_cases(params, results,
                                   "parameters from the transistor block runs of this bench at " + corner.name, "");
    if (!summary.at_1ghz) {
        std::printf("  jitter_ps and ripple_dj_ps not given: N = 20 did not lock from reset\n");
        return 0;
    }
    const BootRecord& lock = *summary.at_1ghz;
    report_ripple(params, lock, "");

    // The cases' own boot must have reached the same lock point; otherwise
    // the decks run again at theirs.
    JitterRuns runs;
    if (decks.valid())
        runs = decks.get();
    if (runs.band != lock.band || runs.vctrl != lock.vctrl || runs.code != lock.code) {
        std::printf("jitter: the early boot's lock point differs from the cases', decks run again\n");
        runs = run_jitter_decks(corner, lock.band, lock.vctrl, lock.code, carrier);
    }

    LoopPoint point = loop_point(params, lock.ndiv, lock.band, lock.code, lock.vctrl);
    JitterEstimate jitter = combine_jitter(corner, point, runs, reference.get());
    print_jitter(jitter);
    print_spot_noise(jitter);
    write_phase_noise(corner.folder + "/phase_noise.txt", jitter,
                      "bench model at " + corner.name + ", N = 20, band " + std::to_string(lock.band));
    return 0;
}

// The free ring's spot phase noise in every band at the mid tap of the
// corner's supply, each band in a folder of its own and inside the bench's
// ngspice slots. Nothing is printed as a figure.
int run_ring_noise()
{
    Corner corner = Corner::from_environment();
    const double control = tap_mid_share * corner.vdd;
    std::printf("free ring phase noise at %s, %.2f V, %.0f C, every band at vctrl %.3f V (model, estimate from the "
                "impulse sensitivity function and .noise of transistor runs in %s)\n", corner.name.c_str(),
                corner.vdd, corner.temp, control, corner.folder.c_str());

    std::vector<RingPoint> points;
    for (int band = 0; band < 8; ++band)
        points.push_back({band, control, corner.vdd, first_guess(band, control), 0});
    measure_ring_points(corner, corner.temp, points, "ring_noise_pilot");

    std::vector<std::future<FreeRingNoise>> bands;
    for (const auto& point : points) {
        Corner local = corner;
        local.folder = corner.folder + "/band" + std::to_string(point.band);
        std::filesystem::create_directories(local.folder);
        bands.push_back(std::async(std::launch::async, [local, point] {
            return free_ring_noise(local, point.band, point.control, point.frequency);
        }));
    }

    std::printf("L(f) dBc/Hz at each band's own frequency, then scaled to 1 GHz by 20 log10(1 GHz / f)\n");
    std::printf("band  f MHz    100 kHz    1 MHz   10 MHz   100 kHz@1G  1 MHz@1G  10 MHz@1G\n");
    for (auto& future : bands) {
        FreeRingNoise ring = future.get();
        std::vector<double> total;
        for (std::size_t i = 0; i < ring.offsets.size(); ++i)
            total.push_back(ring.noise.white[i] + ring.noise.flicker[i] + ring.noise.bias[i]);
        std::printf("%4d  %7.1f", ring.band, ring.frequency / 1e6);
        double to_1ghz = 20 * std::log10(1e9 / ring.frequency);
        for (double offset : spot_offsets())
            std::printf("  %7.2f", spot_phase_noise(ring.offsets, total, offset));
        for (double offset : spot_offsets())
            std::printf("  %9.2f", spot_phase_noise(ring.offsets, total, offset) + to_1ghz);
        std::printf("\n");
    }
    return 0;
}

// Stand-in parameters with no simulation behind them, for work on the model
// itself. Nothing is printed as a figure.
int run_typical()
{
    std::printf("development run on typical stand-in parameters (not a bench result)\n");
    LoopParams params = typical_parameters();
    print_parameters(params, "typical stand-in, no simulation");
    CaseResults results = run_cases(params, stdout);
    Summary summary = report_cases(params, results, "typical stand-in parameters", "  stand-in ");
    if (summary.at_1ghz)
        report_ripple(params, *summary.at_1ghz, "  stand-in ");
    return 0;
}

// The cases on parameters saved by an earlier bench run, for work on the
// controller or the model. Nothing is printed as a figure.
int run_replay(const std::string& path)
{
    LoopParams params = load_parameters(path);
    std::printf("development replay on %s (not a bench result)\n", path.c_str());
    print_parameters(params, "transistors, saved by an earlier bench run");
    CaseResults results = run_cases(params, stdout);
    Summary summary = report_cases(params, results, "replayed parameters of " + path, "  replay ");
    if (summary.at_1ghz)
        report_ripple(params, *summary.at_1ghz, "  replay ");
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    try {
        if (argc == 1) {
            int status = run_bench();
            print_processor_time("scuclk_model");
            return status;
        }
        if (argc == 2 && std::string(argv[1]) == "--typical")
            return run_typical();
        if (argc == 2 && std::string(argv[1]) == "--ring-noise") {
            int status = run_ring_noise();
            print_processor_time("scuclk_model --ring-noise");
            return status;
        }
        if (argc == 3 && std::string(argv[1]) == "--replay")
            return run_replay(argv[2]);
        std::fprintf(stderr, "usage: scuclk_model                 (bench, from the SIGNOFF_* environment)\n"
                             "       scuclk_model --typical       (development run on stand-in parameters)\n"
                             "       scuclk_model --ring-noise    (free ring's spot phase noise in every band)\n"
                             "       scuclk_model --replay FILE   (cases on a saved loop_params.txt)\n");
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "scuclk_model: %s\n", error.what());
        return 1;
    }
}
