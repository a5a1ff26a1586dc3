// -----------------------------------------------------------------------------
// logic_bench.cpp -- self-checking controller bench around the model
// -----------------------------------------------------------------------------
#include "cases.hpp"
#include "loop_sim.hpp"
#include "ring_table.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <utility>
#include <vector>

using namespace scuclk::model;

namespace {

// ============================================================================
// Synthetic loop
// ============================================================================
// The ring, pump and filter below are written here and simulate nothing.
// Every band is a straight line through its counts at the low and high taps
// (256-cycle windows at N = 20), band 2 at the counts given and each faster
// band 1.18 times the one below. One trim count at N = 20 is 3.90625 MHz of
// ring, so integer counts in band 2 read back exactly.
constexpr double reference     = 50e6;
constexpr double count_unit    = 20 * reference / 256;   // Hz of ring per count
constexpr double vdd           = 1.8;
constexpr double tap_bottom    = 8.0 / 36 * vdd;
constexpr double tap_low       = 11.0 / 36 * vdd;
constexpr double tap_mid       = 16.0 / 36 * vdd;
constexpr double tap_high      = 21.0 / 36 * vdd;
constexpr double tap_top       = 24.0 / 36 * vdd;
constexpr double band_step     = 1.18;
constexpr double lock_limit    = 30e-6;                  // s, from the enable write
constexpr double stuck_offset  = -0.005;                 // share of the target

// Band search figures of the controller
constexpr int    search_window = 32;
constexpr int    room_window   = 96;
constexpr const std::array<int, 7>& allowance = room_allowance;

RingTable straight_ring(double count_low, double count_high, double scale)
{
    RingTable table;
    table.vdd = vdd;
    table.temp = 25;
    for (int band = 0; band < 8; ++band) {
        double factor = scale * std::pow(band_step, 2 - band);
        double low = count_low * count_unit * factor, high = count_high * count_unit * factor;
        BandCurve& curve = table.band[band];
        for (int k = 0; k <= 18; ++k) {
            double v = 0.1 * k;
            curve.control.push_back(v);
            curve.frequency.push_back(low + (high - low) * (v - tap_low) / (tap_high - tap_low));
        }
        table.pushing[band] = 0;
    }
    return table;
}

// A compressive ring: every band follows 1 + 0.75 x - 0.15625 x^2 of its
// frequency at the bottom tap, x = vctrl - 0.40 V, so that the local slope at
// 0.40 V is 1.5 times that at 1.20 V and the window spans 1.5. Band steps run
// from 1.24 (band 0 to 1) down to 1.18 (band 6 to 7).
constexpr std::array<double, 7> compressive_step = {1.24, 1.23, 1.22, 1.21, 1.20, 1.19, 1.18};

double compressive_shape(double vctrl)
{
    double x = vctrl - tap_bottom;
    return 1 + 0.75 * x - 0.15625 * x * x;
}

// Ring scaled so that the given band runs at the given frequency at the bottom tap.
RingTable compressive_ring(int band, double bottom)
{
    std::array<double, 8> bottoms{};
    bottoms[7] = 1;
    for (int k = 6; k >= 0; --k)
        bottoms[k] = bottoms[k + 1] * compressive_step[k];
    RingTable table;
    table.vdd = vdd;
    table.temp = 25;
    for (int k = 0; k < 8; ++k) {
        BandCurve& curve = table.band[k];
        for (int point = 0; point <= 36; ++point) {
            double v = 0.05 * point;
            curve.control.push_back(v);
            curve.frequency.push_back(bottom * bottoms[k] / bottoms[band] * compressive_shape(v));
        }
        table.pushing[k] = 0;
    }
    return table;
}

LoopParams synthetic(double count_low = 224, double count_high = 288, double scale = 1)
{
    LoopParams params;
    params.corner = "synthetic";
    params.vdd = vdd;
    params.temp = 25;
    params.reference = reference;
    for (int code = 0; code < 16; ++code) {
        params.pump.up[code] = code * 7.2e-6 * 1.002;
        params.pump.down[code] = code * 7.2e-6 * 0.998;
    }
    stand_in_pump_shape(params.pump, params.vdd);
    params.filter = {10e3, 56e-12, 0.6e-12, 4e3, 0.15e-12};
    params.pfd_reset = 320e-12;
    params.divider_delay = 0.6e-9;
    params.tap_bottom = tap_bottom;
    params.tap_low = tap_low;
    params.tap_mid = tap_mid;
    params.tap_high = tap_high;
    params.tap_top = tap_top;
    params.ring = straight_ring(count_low, count_high, scale);
    params.ring_other = params.ring;
    return params;
}

// The synthetic loop on the compressive ring, with the target at the given
// multiple of one band's frequency at the bottom tap.
LoopParams compressive(int ndiv, int band, double ratio)
{
    LoopParams params = synthetic();
    params.ring = compressive_ring(band, ndiv * reference / ratio);
    params.ring_other = params.ring;
    return params;
}

// ============================================================================
// Band choice from the exact counts
// ============================================================================
// Real-valued counts of the ring's curves, as the controller's windows would
// read them with no phase error.
struct BandChoice {
    int faster = -1;          // candidates F and S = F + 1, or F = -1 with one
    int slower = -1;
    double search_margin = 0; // least distance of a search count from 32
    double room_faster = 0;   // counts of 96
    double room_slower = 0;
    double decision = 0;      // room_faster + A[F] / 2 - room_slower
    int by_room = -1;         // band of the room rule
    int by_nearer_count = -1; // band of the nearer-count rule at the mid tap
};

BandChoice expected_choice(const LoopParams& params, int ndiv)
{
    double target = ndiv * params.reference;
    auto count = [&](int band, double tap, int window) {
        return window * params.ring.band[band].at(tap) / target;
    };

    // Successive approximation at the mid tap, too fast keeps the bit
    BandChoice choice;
    choice.search_margin = INFINITY;
    int band = 4, kept = 0;
    bool fast = false;
    for (int bit = 2; bit >= 0; --bit) {
        double measured = count(band, params.tap_mid, search_window);
        choice.search_margin = std::min(choice.search_margin, std::fabs(measured - search_window));
        fast = measured > search_window;
        if (bit == 0)
            break;
        kept = fast ? band : kept;
        band = kept | (1 << (bit - 1));
    }
    if (fast && band == 7) {
        choice.by_room = choice.by_nearer_count = 7;
        return choice;
    }

    choice.faster = fast ? band : band - 1;
    choice.slower = choice.faster + 1;
    choice.room_faster = room_window - count(choice.faster, params.tap_bottom, room_window);
    choice.room_slower = count(choice.slower, params.tap_top, room_window) - room_window;
    choice.decision = choice.room_faster + 0.5 * allowance[choice.faster] - choice.room_slower;
    if (choice.room_faster >= 0 && choice.room_slower < 0)
        choice.by_room = choice.faster;
    else if (choice.room_faster < 0 && choice.room_slower >= 0)
        choice.by_room = choice.slower;
    else
        choice.by_room = choice.decision >= 0 ? choice.faster : choice.slower;

    int other = fast ? choice.slower : choice.faster;
    double measured = std::fabs(count(band, params.tap_mid, search_window) - search_window);
    double neighbour = std::fabs(count(other, params.tap_mid, search_window) - search_window);
    choice.by_nearer_count = neighbour >= measured ? band : other;
    return choice;
}

// ============================================================================
// Checks
// ============================================================================
struct Check {
    std::vector<std::string> misses;

    void expect(bool condition, const std::string& reason)
    {
        if (!condition)
            misses.push_back(reason);
    }
};

std::string hex(int value)
{
    char text[8];
    std::snprintf(text, sizeof text, "0x%02x", value);
    return text;
}

std::string megahertz(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.3f MHz", value / 1e6);
    return text;
}

void enable(LoopRunner& runner, int ndiv)
{
    runner.write(reg::ndiv, ndiv);
    runner.write(reg::ctrl, 1);
    runner.flush_writes();
}

bool status_set(LoopRunner& runner, int bits, double timeout)
{
    return runner.run_until([&] { return (runner.read(reg::status) & bits) != 0; }, timeout);
}

// Boots and checks lock within the limit of the specification.
bool boot_and_lock(LoopRunner& runner, int ndiv, Check& check)
{
    enable(runner, ndiv);
    double written = runner.last_write_time();
    bool locked = runner.run_until_lock(lock_limit);
    check.expect(locked, "no lock within 30 us at N=" + std::to_string(ndiv) + ", status " +
                             hex(runner.read(reg::status)));
    if (locked)
        check.expect(runner.time() - written <= lock_limit, "lock later than 30 us");
    return locked;
}

// Mean ring frequency over a run, against the target.
void expect_frequency(LoopRunner& runner, double target, double span, Check& check, const std::string& what)
{
    double cycles = runner.ring_cycles(), start = runner.time();
    runner.run_for(span);
    double frequency = (runner.ring_cycles() - cycles) / (runner.time() - start);
    check.expect(std::fabs(frequency / target - 1) < 1e-3,
                 what + ": ring at " + megahertz(frequency) + ", target " + megahertz(target));
}

// Parked and unlocked over a span, and a recalibration that runs and ends
// with the same flag again.
void expect_parked_no_hang(LoopRunner& runner, int flag, Check& check)
{
    bool always_parked = true, ever_locked = false;
    runner.run_until([&] {
        always_parked = always_parked && runner.plant.controls().park;
        ever_locked = ever_locked || runner.lock();
        return false;
    }, 10e-6);
    check.expect(always_parked, "loop released after the error");
    check.expect(!ever_locked, "lock set after the error");

    runner.write(reg::ctrl, 3);
    runner.flush_writes();
    bool trimmed = runner.run_until([&] { return runner.plant.controls().tap == 0; }, lock_limit);
    check.expect(trimmed, "recalibration after the error did not reach the trim");
    check.expect(trimmed && status_set(runner, flag, lock_limit), "recalibration did not end with the flag again");
}

// ============================================================================
// Cases
// ============================================================================
using Case = std::function<void(Check&)>;

Case boot_case(int ndiv)
{
    return [ndiv](Check& check) {
        LoopRunner runner(synthetic());
        if (!boot_and_lock(runner, ndiv, check))
            return;
        int status_bits = runner.read(reg::status);
        check.expect(!(status_bits & status::band_error), "band error raised, status " + hex(status_bits));
        check.expect(!(status_bits & status::gain_error), "gain error raised, status " + hex(status_bits));
        expect_frequency(runner, ndiv * reference, 5e-6, check, "locked");
        check.expect(runner.drops() == 0, "lock fell while held");
    };
}

// A trim with the given tap counts in band 2 at N = 20: the GAIN register,
// the code, and either a clean trim or the gain error with a parked loop.
Case trim_case(int count_low, int count_high, int code, bool error)
{
    return [=](Check& check) {
        LoopRunner runner(synthetic(count_low, count_high));
        enable(runner, 20);
        int delta = count_high - count_low;
        int flags = status::gain_error | status::band_error | status::calibrated;
        bool done = status_set(runner, flags, lock_limit);
        check.expect(done, "trim did not finish within 30 us");
        if (!done)
            return;
        int status_bits = runner.read(reg::status);
        int gain = runner.read(reg::gain);
        int icp = runner.read(reg::icp) & 15;
        check.expect(gain == std::max(delta, 0), "GAIN reads " + std::to_string(gain) + " for delta " +
                                                     std::to_string(delta));
        check.expect(icp >= 7 && icp <= 15, "code " + std::to_string(icp) + " outside 7 to 15");
        if (code >= 0)
            check.expect(icp == code, "code " + std::to_string(icp) + ", expected " + std::to_string(code));
        check.expect(!(status_bits & status::band_error), "band error raised, status " + hex(status_bits));
        if (error) {
            check.expect(status_bits & status::gain_error, "no gain error, status " + hex(status_bits));
            expect_parked_no_hang(runner, status::gain_error, check);
        } else {
            check.expect(!(status_bits & status::gain_error), "gain error raised, status " + hex(status_bits));
            check.expect((runner.read(reg::band) & 7) == 2, "band " + std::to_string(runner.read(reg::band) & 7) +
                                                                ", expected 2");
            check.expect(runner.run_until_lock(lock_limit), "no lock after the trim");
        }
    };
}

// fb forced from outside: a fast clock, the reference's rate, or none.
Case feedback_case(double period, int band)
{
    return [=](Check& check) {
        LoopRunner runner(synthetic());
        runner.forced.active = true;
        runner.forced.period = period;
        enable(runner, 20);
        bool done = status_set(runner, status::gain_error | status::band_error | status::calibrated, lock_limit);
        check.expect(done, "sequence did not finish within 30 us, status " + hex(runner.read(reg::status)));
        if (!done)
            return;
        int status_bits = runner.read(reg::status);
        check.expect(status_bits & status::gain_error, "no gain error, status " + hex(status_bits));
        check.expect(runner.read(reg::gain) == 0, "GAIN reads " + std::to_string(runner.read(reg::gain)) +
                                                      " with the same count at both taps");
        if (band >= 0)
            check.expect((runner.read(reg::band) & 7) == band, "band " + std::to_string(runner.read(reg::band) & 7) +
                                                                   ", expected " + std::to_string(band));
        expect_parked_no_hang(runner, status::gain_error, check);
    };
}

// Taps and bands the controller drives, each change once.
struct Setting {
    int tap, band;
    bool operator==(const Setting& other) const { return tap == other.tap && band == other.band; }
};

std::string describe(const std::vector<Setting>& settings)
{
    std::string text;
    for (const Setting& setting : settings)
        text += (text.empty() ? "" : " ") + std::to_string(setting.tap) + "/" + std::to_string(setting.band);
    return text;
}

// Target at ratio times one band's bottom-tap frequency on the compressive
// ring, built for the given band. The case first checks its own target on
// the exact curves (a search count at least 1 from 32, and a room decision
// more than 2 counts from the tie, since each of the two room counts errs by
// less than one at any count phase), then runs twice: as built, and with the
// feedback phase moved by half a cycle during the start-up, so that the
// window counts round the other way.
enum class Room { rules_differ, allowance_decides, half_weight, end_band };

Case room_case(int ndiv, int band, double ratio, int expected, Room kind)
{
    return [=](Check& check) {
        LoopParams params = compressive(ndiv, band, ratio);
        BandChoice choice = expected_choice(params, ndiv);
        std::string label = "N=" + std::to_string(ndiv);
        check.expect(choice.by_room == expected, "the curves give band " + std::to_string(choice.by_room) +
                                                     " by room, the case is built for " + std::to_string(expected));
        check.expect(choice.search_margin >= 1, "a search count lies within 1 of 32");
        if (choice.faster >= 0)
            check.expect(std::fabs(choice.decision) > 2.25, "room decision within 2.25 counts of the tie");
        if (kind == Room::rules_differ)
            check.expect(choice.by_nearer_count != choice.by_room, "the nearer-count rule gives the same band");
        if (kind == Room::allowance_decides)
            check.expect(choice.room_slower - choice.room_faster > 2.25 && choice.decision > 2.25,
                         "the allowance does not decide");
        if (kind == Room::half_weight)
            check.expect(choice.by_room == choice.slower &&
                             choice.room_faster + allowance[choice.faster] - choice.room_slower > 0,
                         "the allowance at full weight would keep the same band");

        // Expected taps and bands after the three search windows at mid: bottom
        // with F, top with S, then high, low and mid with the chosen band
        std::vector<Setting> tail;
        if (choice.faster >= 0)
            tail = {{4, choice.faster}, {6, choice.slower}};
        for (int tap : {2, 0, 1})
            tail.push_back({tap, expected});

        std::string times;
        for (int phase = 0; phase < 2; ++phase) {
            std::string when = phase ? " (phase moved)" : "";
            LoopRunner runner(params);
            if (phase == 1)
                runner.plant.reference.add_step(60, 0.5 * ndiv / params.ring.band[4].at(params.tap_mid));

            std::vector<Setting> settings = {{runner.plant.controls().tap, runner.plant.controls().band}};
            enable(runner, ndiv);
            double written = runner.last_write_time();
            bool locked = runner.run_until([&] {
                Setting now{runner.plant.controls().tap, runner.plant.controls().band};
                if (!(now == settings.back()))
                    settings.push_back(now);
                return runner.lock();
            }, lock_limit);
            check.expect(locked, "no lock within 30 us at " + label + when + ", status " +
                                     hex(runner.read(reg::status)));
            if (!locked)
                continue;
            char lock_time[16];
            std::snprintf(lock_time, sizeof lock_time, "%.2f", (runner.time() - written) * 1e6);
            times += (times.empty() ? "" : " and ") + std::string(lock_time);

            int band_read = runner.read(reg::band) & 7;
            int status_bits = runner.read(reg::status);
            check.expect(band_read == expected, "band " + std::to_string(band_read) + when + ", expected " +
                                                    std::to_string(expected));
            check.expect(!(status_bits & status::band_error), "band error raised" + when + ", status " +
                                                                  hex(status_bits));
            check.expect(!(status_bits & status::gain_error), "gain error raised" + when + ", status " +
                                                                  hex(status_bits));
            bool ends_right = settings.size() == tail.size() + 3 &&
                              std::equal(tail.begin(), tail.end(), settings.begin() + 3);
            check.expect(ends_right, "taps/bands " + describe(settings) + when + ", expected to end " +
                                         describe(tail));
            if (kind == Room::end_band) {
                int beyond = 7 - expected;
                bool wrapped = std::any_of(settings.begin(), settings.end(),
                                           [&](const Setting& setting) { return setting.band == beyond; });
                check.expect(!wrapped, "band " + std::to_string(beyond) + " driven" + when + ", a wrap past band " +
                                           std::to_string(expected));
            }
            expect_frequency(runner, ndiv * reference, 5e-6, check, "locked" + when);
        }

        if (choice.faster >= 0)
            std::printf("  %s: bands %d and %d, rooms %.1f and %.1f counts, allowance %d, room rule %d, "
                        "nearer count %d, lock %s us\n",
                        label.c_str(), choice.faster, choice.slower, choice.room_faster, choice.room_slower,
                        allowance[choice.faster], choice.by_room, choice.by_nearer_count, times.c_str());
        else
            std::printf("  %s: one candidate, band %d, lock %s us\n", label.c_str(), choice.by_room, times.c_str());
    };
}

void steady_lock(Check& check)
{
    LoopRunner runner(synthetic());
    if (!boot_and_lock(runner, 20, check))
        return;
    runner.run_for(40e-6);
    runner.write(reg::postdiv, 1);
    runner.flush_writes();
    runner.run_for(5e-6);
    runner.write(reg::ndiv, 14);
    runner.flush_writes();
    check.expect(runner.run_until([&] { return !runner.lock(); }, 2e-6), "lock held through a write of N");
    check.expect(runner.run_until_lock(lock_limit), "no lock at N=14 within 30 us");
    runner.run_for(20e-6);
    runner.write(reg::ctrl, 3);
    runner.flush_writes();
    check.expect(runner.run_until([&] { return !runner.lock(); }, 2e-6), "lock held through a recalibration");
    check.expect(runner.run_until_lock(lock_limit), "no lock after the recalibration");
    runner.run_for(10e-6);
    check.expect(runner.drops() == 0, std::to_string(runner.drops()) + " uncommanded falls of lock");
    check.expect(!(runner.read(reg::status) & status::lock_lost), "lock-lost flag set in steady lock");
}

// The ring moves to a table that ignores vctrl, 0.5% below the target.
void stuck_frequency(Check& check)
{
    LoopParams params = synthetic();
    for (int band = 0; band < 8; ++band) {
        BandCurve& curve = params.ring_other.band[band];
        for (double& f : curve.frequency)
            f = (1 + stuck_offset) * 20 * reference;
    }
    LoopRunner runner(params);
    double stuck = INFINITY;
    runner.plant.table_blend = [&stuck](double t) { return t >= stuck ? 1.0 : 0.0; };
    if (!boot_and_lock(runner, 20, check))
        return;
    runner.run_for(5e-6);
    stuck = runner.time();
    bool fell = runner.run_until([&] { return !runner.lock(); }, 20e-6);
    check.expect(fell, "lock still set 20 us after the ring stuck 0.5% slow");
    runner.run_for(3 / reference);
    check.expect(runner.read(reg::status) & status::lock_lost, "lock-lost flag not set");
}

// No band reaches 1 GHz: band error, parked, and a reachable N afterwards.
void unreachable_target(Check& check)
{
    LoopRunner runner(synthetic(224, 288, 0.55));
    enable(runner, 20);
    bool flagged = status_set(runner, status::band_error, lock_limit);
    check.expect(flagged, "no band error within 30 us, status " + hex(runner.read(reg::status)));
    if (!flagged)
        return;
    expect_parked_no_hang(runner, status::band_error, check);
    runner.write(reg::ndiv, 12);
    runner.flush_writes();
    check.expect(runner.run_until_lock(lock_limit), "no lock at N=12 after the band error");
    check.expect(!(runner.read(reg::status) & status::band_error), "band error still set after locking");
}

// Targets 0.5% beyond band 0's top and 1.5% below band 7's bottom on the
// compressive ring. The line through the tap counts lies above the curve at
// both window ends, so it would still place the top one inside the window.
Case beyond_end_case(int ndiv, int band, double ratio)
{
    return [=](Check& check) {
        LoopRunner runner(compressive(ndiv, band, ratio));
        enable(runner, ndiv);
        bool flagged = status_set(runner, status::band_error, lock_limit);
        check.expect(flagged, "no band error within 30 us, status " + hex(runner.read(reg::status)) + ", band " +
                                  std::to_string(runner.read(reg::band) & 7));
        if (flagged)
            expect_parked_no_hang(runner, status::band_error, check);
    };
}

// The reference stops for 5 us inside the slower candidate's room count.
// The search must start again on its return and keep the band of the room
// rule.
void room_reference_loss(Check& check)
{
    LoopParams params = compressive(14, 4, 1.375);
    int expected = expected_choice(params, 14).by_room;
    LoopRunner runner(params);
    enable(runner, 14);
    bool at_top = runner.run_until([&] { return runner.plant.controls().tap == 6; }, lock_limit);
    check.expect(at_top, "the top tap was never selected");
    if (!at_top)
        return;
    runner.run_for(60 / reference);
    runner.stop_reference(5e-6);
    runner.run_for(5e-6);
    check.expect(runner.run_until_lock(40e-6), "no lock within 40 us of the reference's return");
    int band_read = runner.read(reg::band) & 7;
    check.expect(band_read == expected, "band " + std::to_string(band_read) + " after the return, expected " +
                                            std::to_string(expected));
    check.expect(runner.read(reg::status) & status::reference_lost, "reference-lost flag not set");
    check.expect(!(runner.read(reg::status) & status::band_error), "band error raised after the return");
}

void reference_loss(Check& check)
{
    LoopRunner runner(synthetic());
    if (!boot_and_lock(runner, 20, check))
        return;
    runner.run_for(5e-6);
    runner.stop_reference(5e-6);
    check.expect(runner.run_until([&] { return !runner.lock(); }, 1e-6), "lock still set 1 us after the reference stopped");
    runner.run_for(5e-6);
    double returned = runner.time();
    check.expect(runner.run_until_lock(40e-6), "no lock within 40 us of the reference's return");
    if (runner.lock()) {
        std::printf("  reference_loss: lock again %.2f us after the return\n", (runner.time() - returned) * 1e6);
        expect_frequency(runner, 20 * reference, 5e-6, check, "after the return");
    }
    check.expect(runner.read(reg::status) & status::reference_lost, "reference-lost flag not set");
    runner.write(reg::status, status::reference_lost);
    runner.flush_writes();
    check.expect(!(runner.read(reg::status) & status::reference_lost), "reference-lost flag not cleared by writing 1");
}

void postdiv_select(Check& check)
{
    LoopRunner runner(synthetic());
    if (!boot_and_lock(runner, 20, check))
        return;
    Controls before = runner.plant.controls();
    for (int setting : {1, 2, 0, 2, 1, 0}) {
        runner.write(reg::postdiv, setting);
        runner.flush_writes();
        runner.run_for(2e-6);
        const Controls& now = runner.plant.controls();
        int expected = 1 << setting;
        check.expect(now.postdiv == expected, "select /" + std::to_string(now.postdiv) + " after writing " +
                                                  std::to_string(setting));
        check.expect(now.band == before.band && now.code == before.code && now.ndiv == before.ndiv &&
                         now.enable == before.enable && now.park == before.park && now.tap == before.tap,
                     "a post-divide write moved another control");
    }
    runner.write(reg::postdiv, 3);
    runner.flush_writes();
    runner.run_for(1e-6);
    check.expect(runner.read(reg::status) & status::setting_error, "no setting error for POSTDIV 3");
    check.expect(runner.plant.controls().postdiv == 1, "POSTDIV 3 moved the select");
    check.expect(runner.select_faults() == 0, "select not one-hot after " + std::to_string(runner.select_faults()) +
                                                  " edges");
    check.expect(runner.drops() == 0, "lock fell on a post-divide write");
}

void ndiv_setting_error(Check& check)
{
    LoopRunner runner(synthetic());
    if (!boot_and_lock(runner, 20, check))
        return;
    for (int value : {9, 21, 0, 31}) {
        runner.write(reg::ndiv, value);
        runner.flush_writes();
        runner.run_for(1e-6);
        check.expect(runner.read(reg::status) & status::setting_error,
                     "no setting error for N=" + std::to_string(value));
        check.expect(runner.read(reg::ndiv) == 20, "NDIV reads " + std::to_string(runner.read(reg::ndiv)) +
                                                       " after writing " + std::to_string(value));
        check.expect(runner.lock(), "lock fell on a rejected N=" + std::to_string(value));
    }
    runner.write(reg::ndiv, 10);
    runner.flush_writes();
    runner.run_for(1e-6);
    check.expect(!(runner.read(reg::status) & status::setting_error), "setting error kept after N=10");
    check.expect(runner.run_until_lock(lock_limit), "no lock at N=10");
    if (runner.lock())
        expect_frequency(runner, 10 * reference, 5e-6, check, "N=10");
    check.expect(runner.drops() == 0, "uncommanded fall of lock");
}

const std::vector<std::pair<std::string, Case>> cases = {
    {"boot_n13",               boot_case(13)},
    {"boot_n15",               boot_case(15)},
    {"boot_n18",               boot_case(18)},
    {"boot_n19",               boot_case(19)},
    {"delta_too_small",        trim_case(241, 271, 15, true)},
    {"delta_too_large",        trim_case(206, 306, 7, true)},
    {"code_delta_41",          trim_case(236, 277, 15, false)},
    {"delta_40_beyond",        trim_case(236, 276, 15, true)},
    {"code_delta_96",          trim_case(208, 304, 7, false)},
    {"delta_97_beyond",        trim_case(208, 305, 7, true)},
    {"delta_zero",             trim_case(256, 256, -1, true)},
    {"delta_negative",         trim_case(288, 224, -1, true)},
    {"code_delta_45",          trim_case(234, 279, 14, false)},
    {"code_delta_64",          trim_case(224, 288, 10, false)},
    {"code_delta_76",          trim_case(218, 294, 8, false)},
    {"feedback_200mhz",        feedback_case(5e-9, 7)},
    {"feedback_at_reference",  feedback_case(20e-9, -1)},
    {"feedback_stopped",       feedback_case(0, -1)},
    {"steady_lock_retargets",  steady_lock},
    {"stuck_half_percent",     stuck_frequency},
    {"unreachable_band_error", unreachable_target},
    {"reference_loss",         reference_loss},
    {"postdiv_one_hot",        postdiv_select},
    {"ndiv_setting_error",     ndiv_setting_error},
    {"room_n11",               room_case(11, 5, 1.380, 4, Room::rules_differ)},
    {"room_n14",               room_case(14, 4, 1.375, 3, Room::rules_differ)},
    {"room_n17",               room_case(17, 3, 1.365, 2, Room::rules_differ)},
    {"room_allowance_decides", room_case(20, 1, 1.3525, 0, Room::allowance_decides)},
    {"room_half_allowance",    room_case(20, 2, 1.320, 2, Room::half_weight)},
    {"room_band0_top",         room_case(20, 0, 1.450, 0, Room::end_band)},
    {"room_band7_bottom",      room_case(10, 7, 1.050, 7, Room::end_band)},
    {"beyond_band0_top",       beyond_end_case(20, 0, 1.005 * 1.5)},
    {"below_band7_bottom",     beyond_end_case(10, 7, 0.985)},
    {"room_reference_loss",    room_reference_loss},
};

}  // namespace

int main()
{
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    if (!controller_available()) {
        std::printf("scuclk_logic: the controller rtl/scuclk_ctrl.sv was not built into the model\n");
        return 1;
    }
    std::printf("controller bench: Verilated rtl/scuclk_ctrl.sv closed around the model, synthetic loop\n");
    int failures = 0;
    for (const auto& [name, run] : cases) {
        Check check;
        try {
            run(check);
        } catch (const std::exception& error) {
            check.misses.push_back(std::string("stopped: ") + error.what());
        }
        if (check.misses.empty()) {
            std::printf("%-24s pass\n", name.c_str());
            continue;
        }
        ++failures;
        std::printf("%-24s miss:", name.c_str());
        for (std::size_t k = 0; k < check.misses.size(); ++k)
            std::printf("%s %s", k ? ";" : "", check.misses[k].c_str());
        std::printf("\n");
    }
    std::printf("failures = %d\n", failures);
    return 0;
}
