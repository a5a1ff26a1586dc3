// -----------------------------------------------------------------------------
// cases.cpp -- closed-loop cases around the Verilated controller
// -----------------------------------------------------------------------------
#include "cases.hpp"
#include "ring_table.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

// Verilator's own headers trip -Wextra.
#ifdef SCUCLK_HAVE_CONTROLLER
#pragma GCC diagnostic push
#pragma GCC diagnostic ignored "-Wunused-parameter"
#pragma GCC diagnostic ignored "-Wsign-compare"
#include "Vscuclk_ctrl.h"
#include "verilated.h"
#pragma GCC diagnostic pop
#endif

namespace scuclk::model {

// ============================================================================
// Lock-bit measurements
// ============================================================================
double lock_time(const std::vector<LevelChange>& lock_trace, double enable_write)
{
    if (!std::isfinite(enable_write))
        throw std::runtime_error("lock time: no enable write");
    for (const auto& change : lock_trace)
        if (change.level && change.time >= enable_write)
            return change.time - enable_write;
    return NAN;
}

int uncommanded_falls(const std::vector<LevelChange>& lock_trace, const std::vector<Excuse>& excuses)
{
    int falls = 0;
    for (std::size_t k = 0; k < lock_trace.size(); ++k) {
        if (lock_trace[k].level)
            continue;
        double fall = lock_trace[k].time;
        bool excused = false;
        for (const auto& excuse : excuses) {
            if (excuse.from > fall)
                continue;
            bool risen = false;
            for (const auto& change : lock_trace)
                if (change.level && change.time > excuse.from && change.time < fall)
                    risen = true;
            if (!risen)
                excused = true;
        }
        if (!excused)
            ++falls;
    }
    return falls;
}

const BootRecord& worst_boot(const std::vector<BootRecord>& boots)
{
    if (boots.empty())
        throw std::runtime_error("no boot records");
    const BootRecord* worst = &boots.front();
    for (const auto& boot : boots) {
        if (std::isnan(worst->lock_time))
            break;
        if (std::isnan(boot.lock_time) || boot.lock_time > worst->lock_time)
            worst = &boot;
    }
    return *worst;
}

// ============================================================================
// Lock judged by the loop
// ============================================================================
std::string HoldJudgement::describe() const
{
    char text[96];
    std::snprintf(text, sizeof text, "%.3f ring cycles slipped, late rate %.2f ppm", slip, late_rate * 1e6);
    return text;
}

double largest_excursion(const std::vector<PhaseSample>& samples, int ndiv)
{
    judge_hold(samples, ndiv);
    double largest = 0;
    for (std::size_t k = 0; k < samples.size(); ++k)
        largest = std::max(largest, std::fabs(samples[k].ring - samples.front().ring - double(ndiv) * double(k)));
    return largest;
}

HoldJudgement judge_hold(const std::vector<PhaseSample>& samples, int ndiv)
{
    if (ndiv < 1)
        throw std::runtime_error("hold judgement: N below one");
    if (samples.size() < 8)
        throw std::runtime_error("hold judgement: fewer than eight reference rises");
    const std::size_t count = samples.size();
    const double period = (samples.back().time - samples.front().time) / (count - 1);
    for (std::size_t k = 0; k < count; ++k) {
        if (!std::isfinite(samples[k].time) || !std::isfinite(samples[k].ring))
            throw std::runtime_error("hold judgement: a sample is not a number");
        // a missing rise would count as a slipped reference cycle
        if (k > 0 && !(std::fabs(samples[k].time - samples[k - 1].time - period) < 0.01 * period))
            throw std::runtime_error("hold judgement: reference rises not evenly spaced at sample " +
                                     std::to_string(k));
    }

    auto slip = [&](std::size_t k) { return samples[k].ring - samples.front().ring - double(ndiv) * double(k); };
    HoldJudgement judged;
    judged.slip = slip(count - 1);

    const std::size_t first = count / 2;
    double mean_k = 0, mean_slip = 0;
    for (std::size_t k = first; k < count; ++k) {
        mean_k += double(k) / double(count - first);
        mean_slip += slip(k) / double(count - first);
    }
    double covariance = 0, spread = 0;
    for (std::size_t k = first; k < count; ++k) {
        covariance += (double(k) - mean_k) * (slip(k) - mean_slip);
        spread += (double(k) - mean_k) * (double(k) - mean_k);
    }
    judged.late_rate = covariance / spread / ndiv;
    judged.off_target = std::fabs(judged.slip) >= slip_limit;
    judged.growing = std::fabs(judged.late_rate) > rate_limit;
    return judged;
}

// ============================================================================
// Stand-in parameters
// ============================================================================
void stand_in_pump_shape(PumpTable& pump, double vdd)
{
    const double headroom = 0.3;
    const int steps = 36;
    pump.output.clear();
    pump.up_shape.clear();
    pump.down_shape.clear();
    for (int k = 0; k <= steps; ++k) {
        double cp_out = vdd * k / steps;
        pump.output.push_back(cp_out);
        pump.up_shape.push_back(std::clamp((vdd - cp_out) / headroom, 0.0, 1.0));
        pump.down_shape.push_back(std::clamp(cp_out / headroom, 0.0, 1.0));
    }
}

// Typical figures of the datasheet (tt, transistors, development benches):
// band 0 from 1138 MHz at 0.4 V, 46% span over the window, adjacent bands
// 1.18 apart, pushing 0.45 of the frequency per volt, Iunit 7.14 uA with
// 0.36% mismatch, reset 317 ps, and the stand-in pump shape. Nothing here
// is measured by this program.
LoopParams typical_parameters()
{
    LoopParams params;
    params.corner = "typical stand-in";
    params.vdd = 1.8;
    params.temp = 25;
    params.reference = 50e6;
    for (int code = 0; code < 16; ++code) {
        params.pump.up[code] = code * 7.14e-6 * 1.0018;
        params.pump.down[code] = code * 7.14e-6 * 0.9982;
    }
    stand_in_pump_shape(params.pump, params.vdd);
    params.filter = {10e3, 56e-12, 0.6e-12, 4e3, 0.15e-12};
    params.pfd_reset = 317e-12;
    params.divider_delay = 0.6e-9;
    params.tap_bottom = 8.0 / 36 * params.vdd;
    params.tap_low = 11.0 / 36 * params.vdd;
    params.tap_mid = 16.0 / 36 * params.vdd;
    params.tap_high = 21.0 / 36 * params.vdd;
    params.tap_top = 24.0 / 36 * params.vdd;

    auto fill = [](RingTable& table, double vdd, double temp, double scale) {
        table.vdd = vdd;
        table.temp = temp;
        for (int band = 0; band < 8; ++band) {
            double low = scale * 1138e6 / std::pow(1.18, band);
            BandCurve& curve = table.band[band];
            for (int k = 0; k <= 18; ++k) {
                double v = 0.1 * k;
                double f = v < 0.4 ? low * (0.7 + 0.75 * v) : low * (1 + 0.575 * (v - 0.4));
                if (v > 1.2)
                    f = low * (1.46 + 0.2 * (v - 1.2));
                curve.control.push_back(v);
                curve.frequency.push_back(f);
            }
            table.pushing[band] = 0.45 * curve.at(0.8);
        }
    };
    fill(params.ring, params.vdd, params.temp, 1.0);
    fill(params.ring_other, params.vdd, -40, 1.03);
    return params;
}

// ============================================================================
// Controller
// ============================================================================
#ifdef SCUCLK_HAVE_CONTROLLER

struct ControllerState {
    VerilatedContext context;
    Vscuclk_ctrl top{&context, "scuclk_ctrl"};
};

bool controller_available() { return true; }

#else

struct ControllerState {};

bool controller_available() { return false; }

#endif

LoopRunner::LoopRunner(const LoopParams& params, std::FILE* log_file)
    : plant(params), log(log_file)
{
#ifdef SCUCLK_HAVE_CONTROLLER
    controller = std::make_unique<ControllerState>();
    auto& top = controller->top;
    top.clk_ref = 0;
    top.fb = 0;
    top.psel = 0;
    top.penable = 0;
    top.pwrite = 0;
    top.paddr = 0;
    top.pwdata = 0;
    // a real falling edge on rst_n, so that the asynchronous reset acts at once
    top.rst_n = 1;
    top.eval();
    top.rst_n = 0;
    top.eval();
    apply_outputs();
    not_one_hot = 0;

    // reset held over two reference cycles
    double release = plant.reference.edge(2) - 1e-9;
    while (time() < release)
        step(release);
    top.rst_n = 1;
    top.eval();
    released = time();
    apply_outputs();
    note_lock();
#else
    throw std::runtime_error("the controller rtl/scuclk_ctrl.sv was not built into the model");
#endif
}

LoopRunner::~LoopRunner() = default;

bool LoopRunner::lock() const
{
#ifdef SCUCLK_HAVE_CONTROLLER
    return controller->top.lock;
#else
    return false;
#endif
}

void LoopRunner::write(int address, int value)
{
    queue.push_back({address, value});
}

void LoopRunner::flush_writes()
{
    // writes go out on reference edges; a stopped reference never ends them
    double stop = time() + 200 / plant.reference.frequency;
    while ((!queue.empty() || bus_phase != 0) && time() < stop)
        step(stop);
    if (!queue.empty() || bus_phase != 0)
        throw std::runtime_error("register writes did not complete");
}

int LoopRunner::read(int address)
{
#ifdef SCUCLK_HAVE_CONTROLLER
    auto& top = controller->top;
    auto psel = top.psel, penable = top.penable, pwrite = top.pwrite, paddr = top.paddr;
    top.psel = 1;
    top.penable = 0;
    top.pwrite = 0;
    top.paddr = address;
    top.eval();
    int value = top.prdata;
    top.psel = psel;
    top.penable = penable;
    top.pwrite = pwrite;
    top.paddr = paddr;
    top.eval();
    return value;
#else
    (void)address;
    return 0;
#endif
}

void LoopRunner::stop_reference(double duration)
{
    plant.reference.add_stop(time(), time() + duration);
    excuse_falls();
}

void LoopRunner::excuse_falls()
{
    excused.push_back({time()});
}

void LoopRunner::record_phase()
{
    phase_samples.clear();
    recording = true;
}

std::vector<PhaseSample> LoopRunner::take_phase()
{
    recording = false;
    return std::move(phase_samples);
}

void LoopRunner::run_for(double seconds)
{
    double stop = time() + seconds;
    while (time() < stop)
        step(stop);
}

bool LoopRunner::run_until_lock(double timeout)
{
    return run_until([this] { return lock(); }, timeout);
}

void LoopRunner::step(double stop)
{
    if (forced.active && forced.period > 0) {
        if (forced_next <= time())
            forced_next = time() + forced.period / 2;
        stop = std::min(stop, forced_next);
    }
    ClockEdge edge = plant.advance(stop);
    if (edge.clock == Clock::none) {
        if (forced.active && forced.period > 0 && time() >= forced_next) {
            forced_high = !forced_high;
            forced_next += forced.period / 2;
            on_edge({Clock::feedback, forced_high, time()});
        }
        return;
    }
    if (edge.clock == Clock::feedback && forced.active)
        return;
    on_edge(edge);
}

void LoopRunner::on_edge(const ClockEdge& edge)
{
#ifdef SCUCLK_HAVE_CONTROLLER
    auto& top = controller->top;
    controller->context.time(static_cast<uint64_t>(edge.time * 1e12));
    if (edge.clock == Clock::feedback) {
        top.fb = edge.rising;
        top.eval();
        apply_outputs();
        note_lock();
        return;
    }

    if (recording && edge.rising)
        phase_samples.push_back({edge.time, plant.ring_phase()});
    top.clk_ref = edge.rising;
    top.eval();
    if (edge.rising) {
        // APB: setup on one edge, access on the next
        if (bus_phase == 2) {
            const Access done = queue.front();
            queue.erase(queue.begin());
            write_time = edge.time;
            bool commanded = done.address == reg::ndiv ||
                             (done.address == reg::ctrl && ((done.value & 2) || !(done.value & 1)));
            if (commanded)
                excused.push_back({edge.time});
            if (log)
                std::fprintf(log, "  %9.3f us  write %d <- 0x%02x\n", edge.time * 1e6, done.address, done.value);
            top.psel = 0;
            top.penable = 0;
            top.pwrite = 0;
            bus_phase = 0;
        } else if (bus_phase == 1) {
            top.penable = 1;
            bus_phase = 2;
        }
        if (bus_phase == 0 && !queue.empty()) {
            top.psel = 1;
            top.penable = 0;
            top.pwrite = 1;
            top.paddr = queue.front().address;
            top.pwdata = queue.front().value;
            bus_phase = 1;
        }
        top.eval();
    }
    apply_outputs();
    note_lock();
#else
    (void)edge;
#endif
}

void LoopRunner::apply_outputs()
{
#ifdef SCUCLK_HAVE_CONTROLLER
    auto& top = controller->top;
    Controls controls;
    controls.enable = top.en;
    controls.band = top.band & 7;
    controls.code = top.icp & 15;
    controls.park = top.park;
    controls.tap = top.tap & 7;
    controls.ndiv = std::max<int>(top.ndiv & 31, 1);
    int select = (top.sel1 ? 1 : 0) | (top.sel2 ? 2 : 0) | (top.sel4 ? 4 : 0);
    controls.postdiv = (select == 1 || select == 2 || select == 4) ? select : 0;
    if (controls.postdiv == 0)
        ++not_one_hot;
    const Controls& now = plant.controls();
    if (controls.enable != now.enable || controls.band != now.band || controls.code != now.code ||
        controls.park != now.park || controls.tap != now.tap || controls.ndiv != now.ndiv ||
        controls.postdiv != now.postdiv)
        plant.set(controls);
#endif
}

void LoopRunner::note_lock()
{
    bool level = lock();
    if (level != last_lock) {
        trace.push_back({time(), level});
        last_lock = level;
        if (log)
            std::fprintf(log, "  %9.3f us  lock %s\n", time() * 1e6, level ? "rises" : "falls");
    }
}

// ============================================================================
// Cases
// ============================================================================
namespace {

constexpr double lock_timeout = 60e-6;    // s, twice the specification's lock time
constexpr double hold_time    = 5e-6;     // s, locked run after each lock
constexpr double drift_time   = 100e-6;   // s, ring moved between temperature ends
// The detector drops lock at a net slip of two feedback cycles, which an
// error of 0.1% builds in 40 us. The ring phase judges smaller errors over
// the same hold.
constexpr double moved_hold   = 40e-6;    // s, locked run after a drift

int postdiv_code(int postdiv) { return postdiv == 1 ? 0 : postdiv == 2 ? 1 : 2; }

std::string number(double value, int decimals)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    return text;
}

std::string hex(int value)
{
    char text[8];
    std::snprintf(text, sizeof text, "0x%02x", value);
    return text;
}

struct CaseLog {
    CaseResults& results;
    std::FILE* log;

    void miss(const std::string& line)
    {
        results.misses.push_back(line);
        if (log)
            std::fprintf(log, "MISS %s\n", line.c_str());
    }

    // A hold whose ring slipped while the lock bit stayed set is a fall
    // that the detector has not yet seen.
    void fall(const std::string& line)
    {
        results.falls.push_back(line);
        ++results.lock_drops;
        if (log)
            std::fprintf(log, "FALL %s\n", line.c_str());
    }
};

// Band, gain, code and status read back, vctrl now, and the post-divider
// output over a locked hold.
BootRecord hold_and_record(LoopRunner& runner, int ndiv, int postdiv, double locked_after,
                           const std::string& origin, CaseLog& cases, double hold = hold_time)
{
    BootRecord record;
    record.ndiv = ndiv;
    record.postdiv = postdiv;
    record.lock_time = locked_after;
    record.origin = origin;
    double start_cycles = runner.ring_cycles(), start = runner.time();
    runner.record_phase();
    runner.run_for(hold);
    record.judged = judge_hold(runner.take_phase(), ndiv);
    record.output = (runner.ring_cycles() - start_cycles) / postdiv / (runner.time() - start);
    record.band = runner.read(reg::band) & 7;
    record.gain = runner.read(reg::gain);
    record.code = runner.read(reg::icp) & 15;
    record.status = runner.read(reg::status);
    record.vctrl = runner.plant.filter().vctrl;
    record.other_table = runner.plant.table_blend && runner.plant.table_blend(runner.time()) > 0.5;
    record.supply = runner.plant.supply(runner.time());

    double expected = ndiv * runner.plant.reference.frequency / postdiv;
    record.held = true;
    if (std::fabs(record.output / expected - 1) > 1e-3) {
        cases.miss(origin + ": output " + number(record.output / 1e6, 3) + " MHz, expected " +
                   number(expected / 1e6, 3) + " MHz");
        record.held = false;
    }
    if (runner.plant.controls().postdiv != postdiv)
        cases.miss(origin + ": post-divide select is not the one-hot code of /" + std::to_string(postdiv));
    if (!runner.lock()) {
        cases.miss(origin + ": lock not held over " + number(hold * 1e6, 0) + " us");
        record.held = false;
    } else if (record.judged.slipping()) {
        cases.fall(origin + ": lock set, " + record.judged.describe() + " over " + number(hold * 1e6, 0) + " us");
        record.held = false;
    }
    return record;
}

// From reset to lock and over the hold, and the miss lines that go with it.
BootRecord boot_and_record(const LoopParams& params, int ndiv, int postdiv, CaseLog& cases)
{
    LoopRunner runner(params, nullptr);
    runner.write(reg::ndiv, ndiv);
    runner.write(reg::postdiv, postdiv_code(postdiv));
    runner.write(reg::ctrl, 1);
    runner.flush_writes();
    double enable = runner.last_write_time();
    std::string origin = "boot N=" + std::to_string(ndiv) + " /" + std::to_string(postdiv);
    runner.run_until_lock(lock_timeout);
    double locked_after = lock_time(runner.lock_trace(), enable);
    BootRecord record;
    if (std::isnan(locked_after)) {
        record.ndiv = ndiv;
        record.postdiv = postdiv;
        record.lock_time = NAN;
        record.from_reset = NAN;
        record.status = runner.read(reg::status);
        record.band = runner.read(reg::band) & 7;
        record.gain = runner.read(reg::gain);
        record.code = runner.read(reg::icp) & 15;
        record.vctrl = runner.plant.filter().vctrl;
        record.supply = runner.plant.supply(runner.time());
        record.origin = origin;
        cases.miss(origin + ": no lock within " + number(lock_timeout * 1e6, 0) +
                   " us, status " + hex(record.status));
    } else {
        record = hold_and_record(runner, ndiv, postdiv, locked_after, origin, cases);
        record.from_reset = enable + locked_after - runner.reset_release();
    }
    cases.results.lock_drops += runner.drops();
    return record;
}

void boot_cases(const LoopParams& params, CaseLog& cases)
{
    for (int ndiv = 10; ndiv <= 20; ++ndiv) {
        for (int postdiv : {1, 2, 4}) {
            BootRecord record = boot_and_record(params, ndiv, postdiv, cases);
            if (!std::isnan(record.lock_time))
                cases.results.lock_points.push_back(record);
            cases.results.boots.push_back(record);
            if (cases.log)
                std::fprintf(cases.log, "%-16s lock %8.3f us  band %d  gain %3d  code %2d  vctrl %.3f V  status 0x%02x\n",
                             record.origin.c_str(), record.lock_time * 1e6, record.band, record.gain, record.code,
                             record.vctrl, record.status);
        }
    }
}

// One loop moved across every N and post-divide setting while running.
void retarget_case(const LoopParams& params, CaseLog& cases)
{
    LoopRunner runner(params, cases.log);
    if (cases.log)
        std::fprintf(cases.log, "retarget across every N and post-divide\n");
    runner.write(reg::ndiv, 20);
    runner.write(reg::ctrl, 1);
    runner.flush_writes();
    if (!runner.run_until_lock(lock_timeout)) {
        cases.miss("retarget: first lock at N=20 not reached");
        cases.results.lock_drops += runner.drops();
        return;
    }
    for (int ndiv : {15, 10, 20, 12, 18, 11, 19, 13, 17, 14, 16}) {
        runner.write(reg::ndiv, ndiv);
        runner.flush_writes();
        double written = runner.last_write_time();
        std::string origin = "retarget N=" + std::to_string(ndiv);
        if (!runner.run_until([&] { return !runner.lock(); }, 2e-6))
            cases.miss(origin + ": lock still set 2 us after the write of N");
        if (!runner.run_until_lock(lock_timeout)) {
            cases.miss(origin + ": no lock within " + number(lock_timeout * 1e6, 0) + " us of the write");
            continue;
        }
        double locked_after = runner.time() - written;
        for (int postdiv : {2, 4, 1}) {
            runner.write(reg::postdiv, postdiv_code(postdiv));
            runner.flush_writes();
            BootRecord record = hold_and_record(runner, ndiv, postdiv, locked_after,
                                                origin + " /" + std::to_string(postdiv), cases);
            cases.results.lock_points.push_back(record);
        }
    }
    cases.results.lock_drops += runner.drops();
}

// The reference stops for 5 us while locked and returns on its own grid.
void reference_loss_case(const LoopParams& params, CaseLog& cases)
{
    LoopRunner runner(params, cases.log);
    if (cases.log)
        std::fprintf(cases.log, "reference lost and returned\n");
    runner.write(reg::ndiv, 16);
    runner.write(reg::ctrl, 1);
    runner.flush_writes();
    if (!runner.run_until_lock(lock_timeout)) {
        cases.miss("reference loss: first lock not reached");
        cases.results.lock_drops += runner.drops();
        return;
    }
    runner.run_for(hold_time);
    runner.stop_reference(5e-6);
    runner.run_for(5e-6);
    double returned = runner.time();
    if (!runner.run_until_lock(lock_timeout))
        cases.miss("reference loss: no lock within " + number(lock_timeout * 1e6, 0) + " us of the return");
    else if (cases.log)
        std::fprintf(cases.log, "  lock again %.3f us after the return\n", (runner.time() - returned) * 1e6);
    int status_bits = runner.read(reg::status);
    if (!(status_bits & status::reference_lost))
        cases.miss("reference loss: reference-lost flag not set");
    runner.write(reg::status, status::reference_lost | status::lock_lost);
    runner.flush_writes();
    if (runner.lock()) {
        BootRecord record = hold_and_record(runner, 16, 1, runner.time() - returned, "reference return", cases);
        cases.results.lock_points.push_back(record);
    }
    cases.results.lock_drops += runner.drops();
}

// Lowest and highest ring frequency inside the control window.
void window_range(const RingTable& table, double& lowest, double& highest)
{
    lowest = table.band[7].at(0.40);
    highest = table.band[0].at(1.20);
    for (int band = 0; band < 8; ++band) {
        lowest = std::min(lowest, table.band[band].at(0.40));
        highest = std::max(highest, table.band[band].at(1.20));
    }
}

// A target no band reaches: an N beyond the measured range at this corner if
// one exists, else a reference that puts N = 20 at 1.1 times the top of the
// range. Band error, park, and a later good setting must lock.
void out_of_range_case(const LoopParams& params, CaseLog& cases)
{
    double lowest, highest;
    window_range(params.ring, lowest, highest);
    int ndiv = 20;
    double reference = params.reference;
    if (20 * params.reference > highest) {
        ndiv = 20;
    } else if (10 * params.reference < lowest) {
        ndiv = 10;
    } else {
        reference = 1.1 * highest / 20;
    }

    LoopRunner runner(params, cases.log);
    if (cases.log)
        std::fprintf(cases.log, "out of range: N=%d, reference %.2f MHz, target %.1f MHz, window range %.1f to %.1f MHz\n",
                     ndiv, reference / 1e6, ndiv * reference / 1e6, lowest / 1e6, highest / 1e6);
    if (reference != params.reference)
        runner.plant.reference.retune(1, reference);
    runner.write(reg::ndiv, ndiv);
    runner.write(reg::ctrl, 1);
    runner.flush_writes();
    bool flagged = runner.run_until([&] { return (runner.read(reg::status) & status::band_error) != 0; },
                                    lock_timeout);
    runner.run_for(2e-6);
    if (!flagged)
        cases.miss("out of range: band error not raised within " + number(lock_timeout * 1e6, 0) + " us");
    if (!runner.plant.controls().park)
        cases.miss("out of range: loop not parked after the band error");
    if (runner.lock())
        cases.miss("out of range: lock set on an unreachable target");

    // a reachable setting afterwards must lock
    long cycle = static_cast<long>(std::ceil((runner.time() - runner.plant.reference.first_edge) * reference)) + 2;
    runner.plant.reference.retune(cycle, params.reference);
    runner.run_for(4 / reference);
    runner.write(reg::ndiv, 15);
    runner.flush_writes();
    double written = runner.last_write_time();
    if (!runner.run_until_lock(lock_timeout))
        cases.miss("out of range: no lock at N=15 after the band error");
    else
        cases.results.lock_points.push_back(
            hold_and_record(runner, 15, 1, runner.time() - written, "after out of range", cases));
    cases.results.lock_drops += runner.drops();
}

// From the enable write to lock, then over the drift that the plant's
// functions begin at start and the hold after it, and the moved lock point
// recorded. With trimmed, the calibration's own lock point goes to the lock
// points first. A first lock that never comes is a miss.
void lock_and_move(LoopRunner& runner, int ndiv, double& start, const std::string& origin,
                   std::vector<BootRecord>& points, CaseLog& cases, bool trimmed)
{
    runner.write(reg::ndiv, ndiv);
    runner.write(reg::ctrl, 1);
    runner.flush_writes();
    if (!runner.run_until_lock(lock_timeout)) {
        cases.miss(origin + ": first lock not reached, status " + hex(runner.read(reg::status)) + ", band " +
                   std::to_string(runner.read(reg::band) & 7) + ", gain " + std::to_string(runner.read(reg::gain)));
        cases.results.lock_drops += runner.drops();
        return;
    }
    if (trimmed)
        cases.results.lock_points.push_back(hold_and_record(runner, ndiv, 1, 0, origin + ", trimmed", cases));
    double v_start = runner.plant.filter().vctrl;
    start = runner.time();
    runner.record_phase();
    runner.run_for(drift_time);
    double excursion = largest_excursion(runner.take_phase(), ndiv);
    BootRecord record =
        hold_and_record(runner, ndiv, 1, 0, trimmed ? origin + ", moved" : origin, cases, moved_hold);
    points.push_back(record);

    // A feedback cycle slipped during the move leaves one count, which the
    // detector forgives, so the ramp is judged on the ring phase too.
    if (runner.lock() && excursion >= 0.5 * ndiv) {
        cases.fall(origin + ": lock set, the ring phase left N reference cycles by " + number(excursion, 2) +
                   " ring cycles during the move");
        points.back().held = false;
    }
    int drops = runner.drops();
    cases.results.lock_drops += drops;
    if (cases.log)
        std::fprintf(cases.log,
                     "%-56s band %d  code %2d  vctrl %.3f -> %.3f V  up %.2f  down %.2f uA  drops %d  slip %.3f"
                     "  ramp %.3f\n",
                     origin.c_str(), record.band, record.code, v_start, record.vctrl,
                     runner.plant.up_current() * 1e6, runner.plant.down_current() * 1e6, drops, record.judged.slip,
                     excursion);
}

// Calibrated at one temperature end, the ring is moved to the other over
// 100 us while locked, and lock must hold.
void drift_case(const LoopParams& params, int ndiv, bool from_other_end, CaseLog& cases)
{
    LoopRunner runner(params, nullptr);
    double from = from_other_end ? 1.0 : 0.0, to = 1 - from;
    double start = -1;
    runner.plant.table_blend = [&start, from, to](double t) {
        if (start < 0 || t <= start)
            return from;
        return from + (to - from) * std::min(1.0, (t - start) / drift_time);
    };
    std::string origin = "drift N=" + std::to_string(ndiv) + " from the " +
                         (from_other_end ? "other end" : "corner's temperature");
    lock_and_move(runner, ndiv, start, origin, cases.results.drift_points, cases, true);
}

void drift_cases(const LoopParams& params, CaseLog& cases)
{
    for (bool from_other_end : {false, true})
        for (int ndiv = 10; ndiv <= 20; ++ndiv)
            drift_case(params, ndiv, from_other_end, cases);
}

// Calibrated at the corner's supply, the supply is moved to the farther end
// of 1.71 to 1.89 V over 100 us while locked (both ends when they are equally
// far), and lock must hold. The ring follows by its pushing.
void supply_drift_cases(const LoopParams& params, CaseLog& cases)
{
    const double low = 1.71 - params.vdd, high = 1.89 - params.vdd;
    std::vector<double> targets;
    if (std::fabs(low) >= std::fabs(high) - 1e-6)
        targets.push_back(low);
    if (std::fabs(high) >= std::fabs(low) - 1e-6)
        targets.push_back(high);
    for (double target : targets) {
        for (int ndiv = 10; ndiv <= 20; ++ndiv) {
            LoopRunner runner(params, nullptr);
            double start = -1;
            runner.plant.supply_deviation = [&start, target](double t) {
                if (start < 0 || t <= start)
                    return 0.0;
                return target * std::min(1.0, (t - start) / drift_time);
            };
            char origin[80];
            std::snprintf(origin, sizeof origin, "supply N=%d to %.2f V", ndiv, params.vdd + target);
            lock_and_move(runner, ndiv, start, origin, cases.results.supply_points, cases, false);
        }
    }
}

// Calibrated at one temperature end and one end of the supply range, both
// are moved to the opposite ends together over 100 us while locked, from
// each of the four starting combinations, and lock must hold. The
// calibrations' own lock points join the lock points, so that the figures
// judge every end of temperature and supply.
void combined_drift_cases(const LoopParams& params, CaseLog& cases)
{
    for (int band = 0; band < 8; ++band)
        if (!std::isfinite(params.ring_other.pushing[band]))
            throw std::runtime_error("combined drift: the other end's ring table has no pushing");
    for (int start_end = 0; start_end < 4; ++start_end) {
        const double blend_from = start_end & 1 ? 1.0 : 0.0, blend_to = 1 - blend_from;
        const double supply_from = (start_end & 2 ? supply_high : supply_low) - params.vdd;
        const double supply_to = (start_end & 2 ? supply_low : supply_high) - params.vdd;
        const double temp_from = start_end & 1 ? params.ring_other.temp : params.ring.temp;
        const double temp_to = start_end & 1 ? params.ring.temp : params.ring_other.temp;
        for (int ndiv = 10; ndiv <= 20; ++ndiv) {
            LoopRunner runner(params, nullptr);
            double start = -1;
            auto moved = [&start](double t) {
                return start < 0 || t <= start ? 0.0 : std::min(1.0, (t - start) / drift_time);
            };
            runner.plant.table_blend = [moved, blend_from, blend_to](double t) {
                return blend_from + (blend_to - blend_from) * moved(t);
            };
            runner.plant.supply_deviation = [moved, supply_from, supply_to](double t) {
                return supply_from + (supply_to - supply_from) * moved(t);
            };
            char origin[96];
            std::snprintf(origin, sizeof origin, "combined N=%d from %.0f C, %.2f V to %.0f C, %.2f V", ndiv,
                          temp_from, params.vdd + supply_from, temp_to, params.vdd + supply_to);
            lock_and_move(runner, ndiv, start, origin, cases.results.combined_points, cases, true);
        }
    }
}

}  // namespace

BootRecord boot_from_reset(const LoopParams& params, int ndiv, int postdiv)
{
    check_parameters(params);
    if (!controller_available())
        throw std::runtime_error("the controller rtl/scuclk_ctrl.sv was not built into the model");
    CaseResults results;
    CaseLog cases{results, nullptr};
    return boot_and_record(params, ndiv, postdiv, cases);
}

CaseResults drift_case(const LoopParams& params, int ndiv, bool from_other_end)
{
    check_parameters(params);
    if (!controller_available())
        throw std::runtime_error("the controller rtl/scuclk_ctrl.sv was not built into the model");
    CaseResults results;
    CaseLog cases{results, nullptr};
    drift_case(params, ndiv, from_other_end, cases);
    return results;
}

CaseResults run_cases(const LoopParams& params, std::FILE* log)
{
    check_parameters(params);
    if (!controller_available())
        throw std::runtime_error("the controller rtl/scuclk_ctrl.sv was not built into the model");
    CaseResults results;
    CaseLog cases{results, log};
    if (log)
        std::fprintf(log, "boot from reset at every N and post-divide\n");
    boot_cases(params, cases);
    retarget_case(params, cases);
    reference_loss_case(params, cases);
    out_of_range_case(params, cases);
    if (log)
        std::fprintf(log, "calibrated at one temperature end, run at the other\n");
    drift_cases(params, cases);
    if (log)
        std::fprintf(log, "calibrated at the corner's supply, run at the other end of the supply range\n");
    supply_drift_cases(params, cases);
    if (log)
        std::fprintf(log, "calibrated at one temperature and supply end, run at the opposite ends\n");
    combined_drift_cases(params, cases);
    return results;
}

}  // namespace scuclk::model
