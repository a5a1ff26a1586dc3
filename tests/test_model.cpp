// -----------------------------------------------------------------------------
// test_model.cpp -- known-answer tests of the loop model
// -----------------------------------------------------------------------------
#include "check.hpp"
#include "cases.hpp"
#include "loop_sim.hpp"
#include "measure_blocks.hpp"
#include "params_file.hpp"
#include "ring_table.hpp"
#include "room.hpp"
#include "run_slots.hpp"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <tuple>
#include <vector>

#include <unistd.h>

using namespace scuclk::model;
using namespace scuclk::test;

namespace {

// ============================================================================
// Parameters
// ============================================================================
// A ring whose frequency is the same at every control voltage.
LoopParams flat_ring(double frequency)
{
    LoopParams params = typical_parameters();
    for (RingTable* table : {&params.ring, &params.ring_other})
        for (int band = 0; band < 8; ++band) {
            table->band[band].control = {0.0, 1.8};
            table->band[band].frequency = {frequency, frequency};
            table->pushing[band] = 0;
        }
    return params;
}

// Band 3 linear across the window at 1.8 V, every other band a copy of it
// one band step away, so that each table is whole.
RingTable straight_table(double temp, double at_low, double at_high, double pushing)
{
    RingTable table;
    table.vdd = 1.8;
    table.temp = temp;
    for (int band = 0; band < 8; ++band) {
        double scale = std::pow(1.2, 3 - band);
        table.band[band].control = {0.4, 1.2};
        table.band[band].frequency = {scale * at_low, scale * at_high};
        table.pushing[band] = scale * pushing;
    }
    return table;
}

// Typical parameters with every pump current 1e-5 as large, so that a run
// of the pump moves cp_out by microvolts.
LoopParams faint_pump()
{
    LoopParams params = typical_parameters();
    for (int code = 0; code < 16; ++code) {
        params.pump.up[code] *= 1e-5;
        params.pump.down[code] *= 1e-5;
    }
    return params;
}

// Reference rises every 20 ns, the ring phase a function of the rise's index.
std::vector<PhaseSample> phase_trace(int count, const std::function<double(int)>& ring)
{
    std::vector<PhaseSample> samples;
    for (int k = 0; k < count; ++k)
        samples.push_back({10e-9 + 20e-9 * k, ring(k)});
    return samples;
}

// Every band of the table at one frequency, whatever the control.
void flatten(RingTable& table, double frequency)
{
    for (auto& curve : table.band) {
        curve.control = {0.0, 1.8};
        curve.frequency = {frequency, frequency};
    }
}

std::string temporary_file(const std::string& stem)
{
    return (std::filesystem::temp_directory_path() / (stem + "_" + std::to_string(::getpid()) + ".txt")).string();
}

// Unequal parts, so that a swapped R or C shows.
const Filter test_filter{12e3, 47e-12, 0.8e-12, 3e3, 0.2e-12};

// vctrl after a current step I into cp_out from rest, by partial fractions.
// The node determinant is s P(s) with
//     P(s) = C1 C2 C3 s^2 + (g1 C2 C3 + C1 C3 (g1 + g3) + C1 C2 g3) s + g1 g3 (C1 + C2 + C3)
// and V3(s) = I g3 (g1 + s C1) / (s^2 P(s)), so
//     vctrl(t) = I [H(0) t + H'(0) + sum_k g3 (g1 + C1 p_k) e^(p_k t) / (p_k^2 P'(p_k))]
// with H(s) = g3 (g1 + s C1) / P(s) and p_k the roots of P.
double closed_form_vctrl(const Filter& f, double current, double t)
{
    double g1 = 1 / f.r1, g3 = 1 / f.r3;
    double a = f.c1 * f.c2 * f.c3;
    double b = g1 * f.c2 * f.c3 + f.c1 * f.c3 * (g1 + g3) + f.c1 * f.c2 * g3;
    double c = g1 * g3 * (f.c1 + f.c2 + f.c3);
    double root = std::sqrt(b * b - 4 * a * c);
    double p[2] = {(-b + root) / (2 * a), (-b - root) / (2 * a)};
    double h0 = g3 * g1 / c;
    double h1 = (g3 * f.c1 * c - g3 * g1 * b) / (c * c);
    double v = h0 * t + h1;
    for (double pole : p)
        v += g3 * (g1 + f.c1 * pole) * std::exp(pole * t) / (pole * pole * (2 * a * pole + b));
    return current * v;
}

// ============================================================================
// Cases
// ============================================================================
// Ring crossings every 0.5 ns, a buffer edge 0.3 ns after every second one
// and a feedback edge 0.35 ns after every tenth buffer edge, so the latency
// is 0.65 ns; a ring edge taken before the feedback edge instead gives 0.15.
struct DividerEdges {
    std::vector<double> ring, clock, feedback;
};

DividerEdges divider_edges()
{
    DividerEdges edges;
    for (int k = 0; k < 100; ++k)
        edges.ring.push_back(0.5e-9 * k);
    for (int k = 0; k < 50; ++k)
        edges.clock.push_back(1e-9 * k + 0.3e-9);
    for (int k = 0; k < 5; ++k)
        edges.feedback.push_back(10e-9 * k + 0.65e-9);
    return edges;
}

const std::map<std::string, std::function<void()>> cases = {
    {"filter_step_closed_form", [] {
        LoopFilter filter(test_filter, 40e-9);
        const double current = 50e-6;
        for (double t : {0.2e-9, 1e-9, 5e-9, 30e-9, 400e-9, 3e-6}) {
            FilterState state = filter.advance({}, current, false, 0, t);
            double expected = closed_form_vctrl(test_filter, current, t);
            expect_near(state.vctrl, expected, 1e-6 * std::fabs(expected) + 1e-12,
                        "vctrl at " + std::to_string(t * 1e9) + " ns");
        }
        // the ramp: all charge on the three capacitors
        FilterState late = filter.advance({}, current, false, 0, 3e-6);
        double charge = test_filter.c1 * late.c1_top + test_filter.c2 * late.cp_out + test_filter.c3 * late.vctrl;
        expect_near(charge, current * 3e-6, 1e-9 * current * 3e-6, "charge after 3 us");
    }},
    {"filter_steps_compose", [] {
        // many unequal steps land where one step does
        LoopFilter filter(test_filter, 40e-9);
        FilterState start{0.3, 0.9, 0.7};
        FilterState stepped = start;
        double t = 0;
        for (int k = 0; t < 200e-9; ++k) {
            double dt = (k % 3 + 1) * 0.37e-9;
            stepped = filter.advance(stepped, -20e-6, false, 0, dt);
            t += dt;
        }
        FilterState once = filter.advance(start, -20e-6, false, 0, t);
        expect_near(stepped.vctrl, once.vctrl, 1e-9, "vctrl");
        expect_near(stepped.c1_top, once.c1_top, 1e-9, "c1_top");
        expect_near(stepped.cp_out, once.cp_out, 1e-9, "cp_out");
    }},
    {"park_time_constant", [] {
        // the slowest parked mode decays with the stated time constant
        const double tau = 40e-9, tap = 1.05;
        LoopFilter filter(test_filter, tau);
        FilterState start{0.55, 0.55, 0.55};
        FilterState early = filter.advance(start, 0, true, tap, 5 * tau);
        FilterState late = filter.advance(start, 0, true, tap, 8 * tau);
        expect_near((tap - late.c1_top) / (tap - early.c1_top), std::exp(-3.0), 1e-3, "C1 decay over 3 tau");
        expect(std::fabs(tap - late.vctrl) < 0.5 * std::exp(-7.0), "vctrl settles to the tap");
        // pump current has no effect while parked
        FilterState pumped = filter.advance(start, 1e-3, true, tap, 8 * tau);
        expect_near(pumped.vctrl, late.vctrl, 1e-12, "parked pump current");
    }},
    {"ring_phase_constant", [] {
        // 1 GHz everywhere, N = 20: fb edges every 20 ns, delayed by the divider
        LoopParams params = flat_ring(1e9);
        params.divider_delay = 0.7e-9;
        Plant plant(params);
        Controls controls;
        controls.enable = true;
        controls.ndiv = 20;
        controls.park = true;
        plant.set(controls);
        plant.reference.first_edge = 1e-3;   // no reference in the run
        plant.preset(0, {0.8, 0.8, 0.8}, 3.5);
        std::vector<double> rises, falls;
        for (;;) {
            ClockEdge edge = plant.advance(300e-9);
            if (edge.clock == Clock::none)
                break;
            if (edge.clock == Clock::feedback)
                (edge.rising ? rises : falls).push_back(edge.time);
        }
        expect(rises.size() == 15, "fb rises in 300 ns: " + std::to_string(rises.size()));
        if (rises.size() >= 2) {
            expect_near(rises.front(), 3.5e-9 + 0.7e-9, 1e-15, "first fb rise");
            expect_near(rises.back() - rises.front(), (rises.size() - 1) * 20e-9, 1e-14, "fb period");
        }
        if (!falls.empty() && !rises.empty())
            expect_near(falls.back() - rises.back(), 10e-9, 1e-14, "fb high time");
        expect_near(plant.ring_phase(), 300.0 - 0.0, 1e-6, "ring cycles in 300 ns");
    }},
    {"detector_net_charge", [] {
        // ring held at exactly N fref; a 1 ns offset each way over one cycle
        LoopParams params = flat_ring(1e9);
        params.divider_delay = 0;
        const Filter& f = params.filter;
        for (double offset : {1e-9, -1e-9}) {
            Plant plant(params);
            Controls controls;
            controls.enable = true;
            controls.code = 10;
            controls.ndiv = 20;
            controls.park = false;
            plant.set(controls);
            plant.reference.first_edge = 20e-9;
            // fb rises offset after ref (positive offset: ref leads)
            plant.preset(0, {0.8, 0.8, 0.8}, (20e-9 + offset) * 1e9);
            auto charge = [&] {
                const FilterState& s = plant.filter();
                return f.c1 * s.c1_top + f.c2 * s.cp_out + f.c3 * s.vctrl;
            };
            double before = charge();
            while (plant.advance(35e-9).clock != Clock::none) {
            }
            double up = params.pump.up[10], down = params.pump.down[10];
            double reset = params.pfd_reset, lead = std::fabs(offset);
            double expected = offset > 0 ? up * (lead + reset) - down * reset
                                         : up * reset - down * (lead + reset);
            expect_near(charge() - before, expected, 1e-3 * std::fabs(expected),
                        "net charge for offset " + std::to_string(offset * 1e9) + " ns");
        }
    }},
    {"step_response_sign", [] {
        // settled at 1 GHz in band 2, then the reference 1 ns later
        LoopParams params = typical_parameters();
        StepPreset preset;
        preset.band = 2;
        preset.code = 10;
        preset.ndiv = 20;
        double v = params.ring.band[2].control_for(1e9);
        preset.filter = {v, v, v};
        auto samples = phase_step_response(params, preset, 10, 1e-9, 80);
        expect(samples.size() == 80, "sample count");
        if (samples.size() < 80)
            return;
        for (int k = 0; k < 10; ++k)
            expect(std::fabs(samples[k].error) < 30e-12, "settled before the step, cycle " + std::to_string(k));
        expect_near(samples[10].error, -1e-9, 30e-12, "error at the step");
        expect(samples[20].error > samples[10].error + 0.3e-9, "error shrinks after the step");
        expect(std::fabs(samples[79].error) < 0.15e-9, "error after 70 cycles: " +
                                                           std::to_string(samples[79].error * 1e12) + " ps");
    }},
    {"reference_schedule", [] {
        // 50 MHz from 10 ns, 1 ns later from cycle 5, 100 MHz from cycle 10
        Reference reference;
        reference.first_edge = 10e-9;
        reference.add_step(5, 1e-9);
        reference.retune(10, 100e6);
        expect_near(reference.edge(3), 70e-9, 1e-18, "edge 3");
        expect_near(reference.edge(5), 111e-9, 1e-18, "edge 5, stepped");
        expect_near(reference.edge(12), 231e-9, 1e-18, "edge 12, retuned");
        expect_near(reference.period_at(9), 20e-9, 1e-18, "period before the retune");
        expect_near(reference.period_at(10), 10e-9, 1e-18, "period after the retune");
        expect_throws<std::runtime_error>([&] { reference.retune(20, 0); }, "zero reference frequency");

        // a stop from 45 to 105 ns removes the rises at 50, 70 and 90 ns
        LoopParams params = typical_parameters();
        Plant plant(params);
        plant.reference.first_edge = 10e-9;
        plant.reference.add_stop(45e-9, 105e-9);
        std::vector<double> rises;
        for (ClockEdge edge = plant.advance(160e-9); edge.clock != Clock::none; edge = plant.advance(160e-9))
            if (edge.clock == Clock::reference && edge.rising)
                rises.push_back(edge.time);
        expect(rises.size() == 5, "rises with the stop: " + std::to_string(rises.size()));
        if (rises.size() == 5)
            expect_near(rises[2], 110e-9, 1e-18, "first rise after the stop");
    }},
    {"register_write_timing", [] {
        // setup driven after the first reference edge past the queue, access
        // after the second, so the write lands on the third
        if (!controller_available()) {
            expect(false, "controller not built");
            return;
        }
        LoopParams params = typical_parameters();
        LoopRunner runner(params);
        double queued = runner.time();
        runner.write(reg::ndiv, 15);
        runner.flush_writes();
        const Reference& reference = runner.plant.reference;
        long cycle = 0;
        while (reference.edge(cycle) <= queued)
            ++cycle;
        expect_near(runner.last_write_time() * 1e9, reference.edge(cycle + 2) * 1e9, 1e-6, "write on the third edge, ns");
        expect(runner.read(reg::ndiv) == 15, "NDIV reads back");
        expect(runner.plant.controls().ndiv == 15, "ndiv output follows");
        runner.write(reg::ndiv, 9);
        runner.flush_writes();
        expect(runner.read(reg::ndiv) == 15, "N = 9 refused");
        expect((runner.read(reg::status) & status::setting_error) != 0, "setting error for N = 9");
    }},
    {"boot_alone_matches_cases", [] {
        // the early boot reads the corner's own table only, so a wrong other table does not move it
        LoopParams params = typical_parameters();
        CaseResults results = run_cases(params, nullptr);
        LoopParams other_wrong = params;
        other_wrong.ring_other = params.ring;
        for (auto& curve : other_wrong.ring_other.band)
            for (auto& frequency : curve.frequency)
                frequency *= 0.9;
        BootRecord alone = boot_from_reset(other_wrong, 20, 1);
        const BootRecord* in_cases = nullptr;
        for (const auto& boot : results.boots)
            if (boot.ndiv == 20 && boot.postdiv == 1)
                in_cases = &boot;
        expect(in_cases != nullptr, "N = 20 /1 among the boots");
        if (in_cases) {
            expect(alone.band == in_cases->band && alone.code == in_cases->code, "same band and code");
            expect(alone.vctrl == in_cases->vctrl, "same vctrl to the bit");
            expect(alone.lock_time == in_cases->lock_time, "same lock time");
        }
        expect(!std::isnan(alone.lock_time), "N = 20 locks on typical parameters");
    }},
    {"slots_limit_and_order", [] {
        // one slot, so that the jobs start strictly one after another
        Slots slots(1, 1);
        std::mutex guard;
        std::vector<int> started;
        std::atomic<bool> release{false};
        auto job = [&](int tag) {
            {
                std::lock_guard<std::mutex> lock(guard);
                started.push_back(tag);
            }
            while (!release)
                std::this_thread::sleep_for(std::chrono::milliseconds(1));
        };
        // a filler holds the slot while a last job, a filler, a critical job, a filler and a normal one queue
        std::vector<std::thread> threads;
        threads.emplace_back([&] { slots.run(Priority::filler, [&] { job(1); }); });
        while (slots.most_at_once() < 1)
            std::this_thread::sleep_for(std::chrono::milliseconds(1));
        auto queue = [&](Priority priority, int tag) {
            int before = slots.queued();
            threads.emplace_back([&, priority, tag] { slots.run(priority, [&, tag] { job(tag); }); });
            while (slots.queued() == before)
                std::this_thread::sleep_for(std::chrono::milliseconds(1));
        };
        queue(Priority::last, 7);
        queue(Priority::filler, 3);
        queue(Priority::critical, 4);
        queue(Priority::filler, 6);
        queue(Priority::normal, 5);
        {
            std::lock_guard<std::mutex> lock(guard);
            expect(started.size() == 1 && slots.queued() == 5, "one job running, five waiting");
        }
        release = true;
        for (auto& thread : threads)
            thread.join();
        expect(started == std::vector<int>{1, 4, 5, 3, 6, 7},
               "critical, then normal, then the fillers in the order they asked, then the last");
        expect(slots.most_at_once() == 1, "never more than one at once");
    }},
    {"slots_limit", [] {
        Slots slots(2, 2);
        std::mutex guard;
        int inside = 0, most = 0;
        std::vector<std::thread> threads;
        for (int k = 0; k < 6; ++k)
            threads.emplace_back([&] {
                slots.run(Priority::normal, [&] {
                    {
                        std::lock_guard<std::mutex> lock(guard);
                        most = std::max(most, ++inside);
                    }
                    std::this_thread::sleep_for(std::chrono::milliseconds(5));
                    std::lock_guard<std::mutex> lock(guard);
                    --inside;
                });
            });
        for (auto& thread : threads)
            thread.join();
        expect(most <= 2 && slots.most_at_once() <= 2, "never more than two at once");
        expect_throws<std::invalid_argument>([] { Slots none(0, 1); }, "pool of no slots");
        expect_throws<std::invalid_argument>([] { Slots wide(2, 3); }, "more filler slots than slots");
    }},
    {"slots_filler_share", [] {
        // three slots, one filler at a time: a second filler waits while a normal job goes by
        Slots slots(3, 1);
        std::atomic<bool> release{false}, second_ran{false}, normal_ran{false};
        std::thread first([&] {
            slots.run(Priority::filler, [&] {
                while (!release)
                    std::this_thread::sleep_for(std::chrono::milliseconds(1));
            });
        });
        while (slots.most_at_once() < 1)
            std::this_thread::sleep_for(std::chrono::milliseconds(1));
        std::thread second([&] { slots.run(Priority::filler, [&] { second_ran = true; }); });
        while (slots.queued() < 1)
            std::this_thread::sleep_for(std::chrono::milliseconds(1));
        slots.run(Priority::normal, [&] { normal_ran = true; });
        expect(normal_ran && !second_ran, "normal job ran beside the filler, the second filler waits");
        // a wider share lets the second filler go while the first still runs
        slots.set_filler_share(2);
        second.join();
        expect(second_ran && !release, "second filler ran beside the first once the share was widened");
        release = true;
        first.join();
        expect_throws<std::invalid_argument>([&] { slots.set_filler_share(4); }, "share above the slots");
    }},
    {"slots_free_on_failure", [] {
        Slots slots(1, 1);
        expect_throws<std::runtime_error>([&] {
            slots.run(Priority::normal, [] { throw std::runtime_error("run failed"); });
        }, "a failing job throws through");
        bool ran = false;
        slots.run(Priority::normal, [&] { ran = true; });
        expect(ran, "the slot is free again after a failure");
    }},
    {"lock_time_known_trace", [] {
        std::vector<LevelChange> trace{{5e-6, true}, {7e-6, false}, {26.5e-6, true}, {40e-6, false}};
        expect_near(lock_time(trace, 6e-6), 20.5e-6, 1e-15, "lock time after the write");
        expect_near(lock_time(trace, 4e-6), 1e-6, 1e-15, "lock time, earlier write");
        expect(std::isnan(lock_time(trace, 30e-6)), "no rise after the write gives NaN");
        expect(std::isnan(lock_time({}, 1e-6)), "empty trace gives NaN");
        expect_throws<std::runtime_error>([&] { lock_time(trace, NAN); }, "missing enable write");
    }},
    {"worst_lock_in_both_orders", [] {
        BootRecord fast, slow, never;
        fast.ndiv = 12;
        fast.lock_time = 14e-6;
        slow.ndiv = 19;
        slow.lock_time = 23e-6;
        never.ndiv = 15;
        never.lock_time = NAN;
        expect(worst_boot({fast, slow}).ndiv == 19, "slow last");
        expect(worst_boot({slow, fast}).ndiv == 19, "slow first");
        expect(worst_boot({fast, never, slow}).ndiv == 15, "unlocked in the middle");
        expect(worst_boot({never, slow}).ndiv == 15, "unlocked first");
        expect_throws<std::runtime_error>([] { worst_boot({}); }, "empty boot list");
    }},
    {"uncommanded_falls_known_trace", [] {
        // falls at 7 (after a write at 6.9), 12 (none), 30 (reference stop at 25)
        std::vector<LevelChange> trace{{5e-6, true}, {7e-6, false}, {9e-6, true}, {12e-6, false},
                                       {20e-6, true}, {30e-6, false}, {40e-6, true}, {50e-6, false}};
        expect(uncommanded_falls(trace, {{6.9e-6}, {25e-6}}) == 2, "falls at 12 and 50 us");
        expect(uncommanded_falls(trace, {{6.9e-6}}) == 3, "without the stop");
        expect(uncommanded_falls(trace, {}) == 4, "no excuse");
        // an excuse ends at the next rise
        expect(uncommanded_falls(trace, {{3e-6}}) == 4, "excuse before a rise covers nothing later");
    }},
    {"missing_parameters", [] {
        LoopParams params = typical_parameters();
        params.ring.band[3].control.clear();
        params.ring.band[3].frequency.clear();
        expect_throws<std::runtime_error>([&] { check_parameters(params); }, "empty band curve");
        expect_throws<std::runtime_error>([&] { Plant plant(params); }, "plant on an empty band curve");
        expect_throws<std::runtime_error>([&] { run_cases(params, nullptr); }, "cases on an empty band curve");
        LoopParams no_other = typical_parameters();
        no_other.ring_other = RingTable{};
        expect_throws<std::runtime_error>([&] { check_parameters(no_other); }, "missing table at the other end");
        LoopParams empty;
        expect_throws<std::runtime_error>([&] { check_parameters(empty); }, "default parameters");
    }},
    {"other_table_without_pushing", [] {
        // the other end at 0.9 of the own table, no pushing measured there
        LoopParams params = typical_parameters();
        for (int band = 0; band < 8; ++band) {
            params.ring_other.band[band] = params.ring.band[band];
            for (double& f : params.ring_other.band[band].frequency)
                f *= 0.9;
            params.ring_other.pushing[band] = NAN;
        }
        check_parameters(params);
        Plant plant(params);
        double own = params.ring.band[2].at(0.8);
        plant.table_blend = [](double) { return 1.0; };
        expect_near(plant.frequency_at(2, 0.8, 0), 0.9 * own, 1e-3 * own, "other table, no supply move");
        plant.supply_deviation = [](double) { return 0.05; };
        expect_throws<std::runtime_error>([&] { plant.frequency_at(2, 0.8, 0); }, "supply moved on the other table");
        plant.table_blend = nullptr;
        expect_near(plant.frequency_at(2, 0.8, 0), own + 0.05 * params.ring.pushing[2], 1e-3 * own,
                    "own table follows its pushing");
        LoopParams own_nan = typical_parameters();
        own_nan.ring.pushing[4] = NAN;
        expect_throws<std::runtime_error>([&] { check_parameters(own_nan); }, "own table without pushing");
    }},
    {"room_known_answer", [] {
        // 880 MHz in 800 to 1000 MHz at 25 C, 760 to 950 MHz at 125 C; 18 and
        // 17.1 MHz of pushing over 0.09 V. Least: 932.9 MHz at 125 C, 1.71 V.
        RingTable own = straight_table(25, 800e6, 1000e6, 200e6);
        RingTable other = straight_table(125, 760e6, 950e6, 190e6);
        LockRoom room = lock_room(own, other, 3, 880e6);
        expect_near(room.below, 100.0 * 80 / 880, 1e-9, "room below at the corner");
        expect_near(room.above, 100.0 * 120 / 880, 1e-9, "room above at the corner");
        expect_near(room.least, 100 * (932.9 / 880 - 1), 1e-9, "least room");
        expect(room.least_temp == 125 && room.least_supply == 1.71 && room.least_above, "least at " + room.where());
    }},
    {"room_least_both_orders", [] {
        // the other end faster: least is below, 858.9 MHz at 1.89 V
        RingTable own = straight_table(25, 800e6, 1000e6, 200e6);
        RingTable fast = straight_table(125, 840e6, 1050e6, 210e6);
        LockRoom room = lock_room(own, fast, 3, 880e6);
        expect_near(room.least, 100 * (1 - 858.9 / 880), 1e-9, "least room below");
        expect(room.least_temp == 125 && room.least_supply == 1.89 && !room.least_above, "least at " + room.where());

        // tables swapped: the own table now sets the least
        RingTable slow = straight_table(125, 760e6, 950e6, 190e6);
        room = lock_room(slow, own, 3, 880e6);
        expect_near(room.least, 100 * (932.9 / 880 - 1), 1e-9, "least room from the own table");
        expect(room.least_temp == 125 && room.least_above, "least at " + room.where());
        expect_near(room.below, 100.0 * 120 / 880, 1e-9, "room below from the own table");
    }},
    {"room_missing_band_or_table", [] {
        RingTable own = straight_table(25, 800e6, 1000e6, 200e6);
        RingTable other = straight_table(125, 760e6, 950e6, 190e6);
        expect_throws([&] { lock_room(own, other, 8, 880e6); }, "band 8");
        expect_throws([&] { lock_room(own, other, -1, 880e6); }, "band -1");
        expect_throws([&] { lock_room(own, other, 3, 0); }, "no target");
        RingTable broken = other;
        broken.band[3] = BandCurve{};
        expect_throws([&] { lock_room(own, broken, 3, 880e6); }, "other table without band 3");
        expect_throws([&] { lock_room(broken, own, 3, 880e6); }, "own table without band 3");
        expect_throws([&] { lock_room(own, RingTable{}, 3, 880e6); }, "empty other table");
        broken = other;
        broken.pushing[3] = NAN;
        expect_throws([&] { lock_room(own, broken, 3, 880e6); }, "other table without pushing");
        broken = other;
        broken.band[3].control = {0.5, 1.2};
        expect_throws([&] { lock_room(own, broken, 3, 880e6); }, "band short of the window");
        broken = other;
        broken.vdd = 1.71;
        expect_throws([&] { lock_room(own, broken, 3, 880e6); }, "tables at two supplies");
        expect_near(lock_room(own, other, 4, 880e6 / 1.2).least, 100 * (932.9 / 880 - 1), 1e-9,
                    "band 4 of the same shape");
    }},
    {"pushing_carried_from_one_band", [] {
        // own: 20 %/V in band 4, 25 %/V in band 0; other measured 18 %/V in
        // band 4, so band 0 carries 22.5 %/V of its own frequency there
        RingTable own = straight_table(25, 800e6, 1000e6, 0);
        RingTable other = straight_table(125, 760e6, 950e6, 0);
        const double mid = tap_mid_share * 1.8;
        for (int band = 0; band < 8; ++band) {
            own.pushing[band] = (band == 0 ? 0.25 : 0.20) * own.band[band].at(mid);
            other.pushing[band] = NAN;
        }
        other.pushing[4] = 0.18 * other.band[4].at(mid);
        fill_pushing(other, own);
        expect_near(other.pushing[0] / other.band[0].at(mid), 0.225, 1e-12, "band 0 carried");
        expect_near(other.pushing[7] / other.band[7].at(mid), 0.18, 1e-12, "band 7 carried");
        expect_near(other.pushing[4] / other.band[4].at(mid), 0.18, 1e-12, "band 4 kept");

        RingTable unmeasured = other;
        unmeasured.pushing[4] = NAN;
        expect_throws([&] { fill_pushing(unmeasured, own); }, "other table without band 4's pushing");
        RingTable gap = own;
        gap.pushing[6] = NAN;
        expect_throws([&] { fill_pushing(other, gap); }, "own table without band 6's pushing");
    }},
    {"supply_moves_taps_and_pump", [] {
        LoopParams params = typical_parameters();
        // parked: each tap at its share of the moved supply
        for (auto [tap, deviation, share] : {std::tuple{4, 0.09, 8.0 / 36}, std::tuple{6, -0.09, 24.0 / 36}}) {
            Plant plant(params);
            plant.supply_deviation = [deviation = deviation](double) { return deviation; };
            Controls controls;
            controls.park = true;
            controls.tap = tap;
            plant.set(controls);
            plant.reference.first_edge = 1e-3;
            while (plant.time() < 2e-6)
                plant.advance(2e-6);
            expect_near(plant.filter().vctrl, share * (1.8 + deviation), 1e-4,
                        "tap " + std::to_string(tap) + " at " + std::to_string(1.8 + deviation) + " V");
        }

        // up held on from the first reference edge with the ring off, so the
        // charge on the filter is the pump current times 190 ns
        auto charge = [&](double deviation) {
            Plant plant(params);
            plant.supply_deviation = [deviation](double) { return deviation; };
            Controls controls;
            controls.park = false;
            controls.code = 10;
            plant.set(controls);
            while (plant.time() < 200e-9)
                plant.advance(200e-9);
            const Filter& f = params.filter;
            const FilterState& v = plant.filter();
            return f.c1 * v.c1_top + f.c2 * v.cp_out + f.c3 * v.vctrl;
        };
        double nominal = charge(0);
        expect_near(nominal, params.pump.up[10] * 190e-9, 1e-3 * nominal, "charge at 1.80 V");
        expect_near(charge(-0.09) / nominal, 1.71 / 1.8, 1e-6, "pump current at 1.71 V");
        expect_near(charge(0.09) / nominal, 1.89 / 1.8, 1e-6, "pump current at 1.89 V");
    }},
    {"step_parameters_partial", [] {
        // a step run needs only its own band and code
        LoopParams params = typical_parameters();
        params.ring_other = RingTable{};
        for (int band : {0, 1, 3, 4, 5, 6, 7})
            params.ring.band[band] = BandCurve{};
        for (int code = 0; code < 16; ++code)
            if (code != 10)
                params.pump.up[code] = params.pump.down[code] = 0;
        params.tap_low = params.tap_mid = params.tap_high = 0;
        StepPreset preset;
        preset.band = 2;
        preset.code = 10;
        double v = params.ring.band[2].control_for(1e9);
        preset.filter = {v, v, v};
        expect(phase_step_response(params, preset, 5, 1e-9, 20).size() == 20, "partial parameters run");
        preset.band = 3;
        expect_throws<std::runtime_error>([&] { phase_step_response(params, preset, 5, 1e-9, 20); }, "band without a curve");
        preset.band = 2;
        preset.code = 11;
        expect_throws<std::runtime_error>([&] { phase_step_response(params, preset, 5, 1e-9, 20); }, "code without a current");
        preset.code = 10;
        params.filter.c3 = NAN;
        expect_throws<std::runtime_error>([&] { phase_step_response(params, preset, 5, 1e-9, 20); }, "garbled filter");
    }},
    {"hold_judgement_known_answer", [] {
        // N = 16 over 250 reference rises: settling, a slow slip both ways,
        // a step alone and a late drift alone
        HoldJudgement settling = judge_hold(phase_trace(250, [](int k) { return 16.0 * k + 0.05 * std::exp(-k / 40.0); }), 16);
        expect_near(settling.slip, 0.05 * (std::exp(-249 / 40.0) - 1), 1e-9, "settling slip");
        expect(!settling.slipping(), "a settling loop slips no cycle: " + settling.describe());
        for (double sign : {1.0, -1.0}) {
            HoldJudgement slow = judge_hold(phase_trace(250, [sign](int k) { return 16.0 * k * (1 + sign * 1.2e-3); }), 16);
            expect_near(slow.slip, sign * 16 * 249 * 1.2e-3, 1e-9, "slow slip");
            expect_near(slow.late_rate, sign * 1.2e-3, 1e-12, "slow slip's late rate");
            expect(slow.off_target && slow.growing, "slow slip judged off target and growing");
        }
        HoldJudgement step = judge_hold(phase_trace(250, [](int k) { return 16.0 * k + (k >= 50 ? 0.6 : 0.0); }), 16);
        expect_near(step.slip, 0.6, 1e-9, "step");
        expect(step.off_target && !step.growing, "a step is off target, not growing");
        HoldJudgement late = judge_hold(phase_trace(250, [](int k) { return 16.0 * k + 16 * 2e-5 * std::max(0, k - 125); }), 16);
        expect_near(late.late_rate, 2e-5, 1e-12, "late drift");
        expect(late.growing && !late.off_target, "a late drift is growing, not off target");
    }},
    {"hold_judgement_limits", [] {
        auto slipped = [](double slip) {
            return judge_hold(phase_trace(250, [slip](int k) { return 20.0 * k + (k >= 10 ? slip : 0.0); }), 20);
        };
        expect(!slipped(0.3).off_target && !slipped(-0.3).off_target, "0.3 ring cycles either way is in lock");
        expect(slipped(0.6).off_target && slipped(-0.6).off_target, "0.6 ring cycles either way is off target");
        auto drifting = [](double rate) {
            return judge_hold(phase_trace(250, [rate](int k) { return 20.0 * k * (1 + rate); }), 20);
        };
        expect(!drifting(6e-6).growing && !drifting(-6e-6).growing, "6 ppm either way is in lock");
        expect(drifting(1.5e-5).growing && drifting(-1.5e-5).growing, "15 ppm either way is growing");
    }},
    {"ramp_excursion_known_answer", [] {
        // N = 20: a tracking error of 0.03 ring cycles, then one slipped
        // feedback cycle either way in the middle of the ramp
        auto tracking = [](int k) { return 20.0 * k + 0.03 * std::sin(k / 30.0); };
        expect_near(largest_excursion(phase_trace(250, tracking), 20), 0.03, 1e-4, "tracking");
        for (double sign : {1.0, -1.0}) {
            auto slipped = [sign](int k) { return 20.0 * k + (k >= 120 ? sign * 20.0 : 0.0) + 0.01 * k / 250.0; };
            double expected = sign > 0 ? 20.0 + 0.01 * 249 / 250.0 : 20.0 - 0.01 * 120 / 250.0;
            expect_near(largest_excursion(phase_trace(250, slipped), 20), expected, 1e-9, "one slipped cycle");
        }
        auto half = [](int k) { return 20.0 * k + (k >= 60 && k < 80 ? 9.0 : 0.0); };
        expect_near(largest_excursion(phase_trace(250, half), 20), 9.0, 1e-9, "an excursion that returns");
        auto even = [](int k) { return 16.0 * k; };
        expect_throws<std::runtime_error>([&] { largest_excursion(phase_trace(7, even), 16); }, "seven rises");
        auto nan = phase_trace(100, even);
        nan[30].ring = NAN;
        expect_throws<std::runtime_error>([&] { largest_excursion(nan, 16); }, "a phase that is not a number");
    }},
    {"hold_judgement_garbled", [] {
        auto even = [](int k) { return 16.0 * k; };
        expect_throws<std::runtime_error>([&] { judge_hold(phase_trace(7, even), 16); }, "seven rises");
        expect_throws<std::runtime_error>([&] { judge_hold(phase_trace(100, even), 0); }, "N of zero");
        auto gap = phase_trace(100, even);
        gap.erase(gap.begin() + 40);
        expect_throws<std::runtime_error>([&] { judge_hold(gap, 16); }, "a missing rise");
        auto nan = phase_trace(100, even);
        nan[30].ring = NAN;
        expect_throws<std::runtime_error>([&] { judge_hold(nan, 16); }, "a phase that is not a number");
        auto backwards = phase_trace(100, even);
        std::swap(backwards[20], backwards[21]);
        expect_throws<std::runtime_error>([&] { judge_hold(backwards, 16); }, "rises out of order");
    }},
    {"slow_slip_counts_a_fall", [] {
        // After the drift the ring sits 250 ppm off 1 GHz whatever vctrl,
        // which the detector takes 160 us to see: a fall all the same
        if (!controller_available()) {
            expect(false, "controller not built");
            return;
        }
        for (double error : {-2.5e-4, 2.5e-4}) {
            LoopParams params = typical_parameters();
            flatten(params.ring_other, 1e9 * (1 + error));
            CaseResults results = drift_case(params, 20, false);
            std::string what = "error " + std::to_string(error * 1e6) + " ppm: ";
            expect(results.falls.size() == 1 && results.lock_drops == 1, what + "one fall");
            if (!results.falls.empty())
                expect(results.falls[0].find("drift N=20 from the corner's temperature, moved") == 0,
                       what + "fall named: " + results.falls[0]);
            expect(results.drift_points.size() == 1, what + "moved point recorded");
            if (results.drift_points.empty())
                continue;
            const HoldJudgement& judged = results.drift_points[0].judged;
            // 1999 reference periods of 20 ns at 1 GHz
            expect_near(judged.slip, error * 1e9 * 1999 * 20e-9, 0.02, what + "slip over the hold");
            expect_near(judged.late_rate, error, 1e-6, what + "late rate");
            expect(!results.drift_points[0].held, what + "not held");
        }
    }},
    {"locked_drift_counts_none", [] {
        if (!controller_available()) {
            expect(false, "controller not built");
            return;
        }
        LoopParams params = typical_parameters();
        for (auto& curve : params.ring_other.band)
            for (double& frequency : curve.frequency)
                frequency *= 1.003;
        CaseResults results = drift_case(params, 20, false);
        expect(results.falls.empty() && results.lock_drops == 0 && results.misses.empty(), "no fall, no miss");
        expect(results.lock_points.size() == 1 && results.drift_points.size() == 1, "trimmed and moved points");
        if (!results.drift_points.empty()) {
            expect(results.drift_points[0].held, "moved point held");
            expect(std::fabs(results.drift_points[0].judged.slip) < 0.1, "slip of the moved hold: " +
                                                                             results.drift_points[0].judged.describe());
        }
    }},
    {"lock_below_window_reached", [] {
        // The other end is faster by as much as band 2 gains from 0.30 V to
        // its lock point, so the moved lock sits at 0.30 V, below the window
        if (!controller_available()) {
            expect(false, "controller not built");
            return;
        }
        LoopParams params = typical_parameters();
        BootRecord boot = boot_from_reset(params, 20, 1);
        expect(boot.band == 2 && boot.vctrl > 0.6, "N = 20 locks in band 2 inside the window");
        const double faster = 1e9 / params.ring.band[boot.band].at(0.30);
        for (int band = 0; band < 8; ++band) {
            params.ring_other.band[band] = params.ring.band[band];
            for (double& frequency : params.ring_other.band[band].frequency)
                frequency *= faster;
        }
        CaseResults results = drift_case(params, 20, false);
        expect(results.falls.empty() && results.lock_drops == 0 && results.misses.empty(), "held below the window");
        if (!results.drift_points.empty()) {
            expect_near(results.drift_points[0].vctrl, 0.30, 0.005, "moved lock point");
            expect(results.drift_points[0].held, "moved point held");
        }

        // the same move on tables cut at the window cannot be followed
        LoopParams cut = params;
        for (RingTable* table : {&cut.ring, &cut.ring_other})
            for (auto& curve : table->band)
                curve = window_part(curve);
        CaseResults clamped = drift_case(cut, 20, false);
        expect(clamped.lock_drops >= 1, "tables cut at the window lose lock");
    }},
    {"model_table_controls", [] {
        std::vector<double> controls = model_table_controls(1.71);
        std::vector<double> expected{0.0, 0.2, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.61};
        expect(controls.size() == expected.size(), "twelve points at 1.71 V");
        for (std::size_t k = 0; k < std::min(controls.size(), expected.size()); ++k)
            expect_near(controls[k], expected[k], 1e-12, "point " + std::to_string(k));
        expect_near(model_table_controls(1.89).back(), 1.79, 1e-12, "top at 1.89 V");
        expect_throws([] { model_table_controls(1.3); }, "supply with no room above the window");
        expect(table_controls().size() == 9, "the osc and loop benches' nine points");
        expect_near(table_controls().front(), control_window_low, 1e-12, "their first point");
        expect_near(table_controls().back(), control_window_high, 1e-12, "their last point");
    }},
    {"window_judged_on_extended_table", [] {
        // band 3 from 600 MHz at 0 V; 800 to 1000 MHz over the window, and
        // falling again above it
        BandCurve curve;
        curve.control = {0.0, 0.2, 0.4, 0.8, 1.2, 1.4, 1.6};
        curve.frequency = {600e6, 700e6, 800e6, 900e6, 1000e6, 1020e6, 990e6};
        BandCurve part = window_part(curve);
        expect(part.control == std::vector<double>({0.4, 0.8, 1.2}), "window points");
        expect(band_low(curve) == 800e6 && band_high(curve) == 1000e6, "band ends at the window ends");
        BandCurve offset;
        offset.control = {0.3, 0.5, 1.3};
        offset.frequency = {750e6, 850e6, 1050e6};
        part = window_part(offset);
        expect(part.control == std::vector<double>({0.4, 0.5, 1.2}), "window ends interpolated");
        if (part.frequency.size() == 3) {
            expect_near(part.frequency.front(), 800e6, 1e-3, "frequency at 0.40 V");
            expect_near(part.frequency.back(), 1025e6, 1e-3, "frequency at 1.20 V");
        }

        RingTable table = straight_table(25, 800e6, 1000e6, 200e6);
        for (int band = 0; band < 8; ++band) {
            double scale = std::pow(1.2, 3 - band);
            table.band[band] = curve;
            table.band[band].control.insert(table.band[band].control.begin() + 4, 1.0);
            table.band[band].frequency.insert(table.band[band].frequency.begin() + 4, 950e6);
            for (double& frequency : table.band[band].frequency)
                frequency *= scale;
        }
        check_tuning(table);
        RingTable window = table;
        for (auto& band : window.band)
            band = window_part(band);
        expect_near(overlap_percent(table.band[2], table.band[3]), overlap_percent(window.band[2], window.band[3]),
                    1e-9, "overlap over the window");
        table.band[5].frequency[4] = table.band[5].frequency[3];
        expect_throws([&] { check_tuning(table); }, "flat inside the window");
        table = window;
        table.band[6].frequency[1] = NAN;
        expect_throws([&] { check_tuning(table); }, "no frequency in the window");
    }},
    {"pump_curve_known_answer", [] {
        // code 7 at 40 uA up and 39 uA down, code 14 at twice that
        PumpTable pump;
        pump.up[7] = 40e-6;
        pump.down[7] = 39e-6;
        pump.up[14] = 80e-6;
        pump.down[14] = 78e-6;
        pump.output = {0.0, 0.2, 0.4, 1.4, 1.6, 1.8};
        pump.up_shape = {1.0, 1.0, 1.0, 0.95, 0.75, 0.0};
        pump.down_shape = {0.0, 0.75, 1.0, 1.0, 1.0, 1.0};
        expect_near(pump.up_at(7, 1.5) * 1e6, 34, 1e-9, "up between 1.4 and 1.6 V, uA");
        expect_near(pump.up_at(14, 1.5) * 1e6, 68, 1e-9, "up of code 14 there, uA");
        expect_near(pump.up_at(7, 1.7) * 1e6, 15, 1e-9, "up near the supply, uA");
        expect_near(pump.up_at(7, 1.9), 0, 1e-15, "up held past the supply");
        expect_near(pump.up_at(7, -0.1) * 1e6, 40, 1e-9, "up held below ground, uA");
        expect_near(pump.down_at(7, 0.1) * 1e6, 39 * 0.375, 1e-9, "down near ground, uA");
        expect_near(pump.down_at(14, 0.3) * 1e6, 78 * 0.875, 1e-9, "down of code 14 below the window, uA");
        expect_near(pump.down_at(7, -0.5), 0, 1e-15, "down held below ground");
        expect_near(pump.down_share(1.0), 1, 1e-12, "down whole inside the window");
        expect_throws<std::runtime_error>([&] { pump.down_at(16, 1.0); }, "code 16");
        expect_throws<std::runtime_error>([&] { pump.up_at(-1, 1.0); }, "code -1");
        pump.down_shape.pop_back();
        expect_throws<std::runtime_error>([&] { pump.down_at(7, 1.0); }, "shape one point short");
        pump.up_shape.clear();
        expect_throws<std::runtime_error>([&] { pump.up_at(7, 1.0); }, "no shape");
    }},
    {"pump_curve_in_plant", [] {
        // faint typical currents, which fall straight from 0.3 V off either
        // rail to nothing at the rail
        const LoopParams params = faint_pump();
        const double unit = params.pump.up[10], sink = params.pump.down[10];
        auto charge = [&](const Plant& plant) {
            const Filter& f = params.filter;
            const FilterState& v = plant.filter();
            return f.c1 * v.c1_top + f.c2 * v.cp_out + f.c3 * v.vctrl;
        };

        // up on from the first reference rise at 10 ns, the ring off; the
        // up curve moves with the supply
        for (auto [deviation, share] : {std::tuple{0.0, 0.5}, std::tuple{0.09, 0.8}, std::tuple{-0.09, 0.2}}) {
            Plant plant(params);
            plant.supply_deviation = [deviation = deviation](double) { return deviation; };
            Controls controls;
            controls.park = false;
            controls.code = 10;
            plant.set(controls);
            plant.preset(0, {1.65, 1.65, 1.65}, 1e9);
            double before = charge(plant);
            while (plant.time() < 200e-9)
                plant.advance(200e-9);
            // in aC
            double expected = (1.8 + deviation) / 1.8 * share * unit * 190e-9 * 1e18;
            expect_near((charge(plant) - before) * 1e18, expected, 2e-3 * expected,
                        "up at 1.65 V with the supply at " + std::to_string(1.8 + deviation) + " V");
        }

        // down on from the first feedback rise at 10.6 ns, the reference away;
        // the down curve stays at ground
        for (double deviation : {0.0, 0.09, -0.09}) {
            LoopParams flat = params;
            for (RingTable* table : {&flat.ring, &flat.ring_other}) {
                flatten(*table, 1e9);
                table->pushing.fill(0);
            }
            Plant plant(flat);
            plant.supply_deviation = [deviation](double) { return deviation; };
            Controls controls;
            controls.enable = true;
            controls.park = false;
            controls.code = 10;
            controls.ndiv = 20;
            plant.set(controls);
            plant.reference.first_edge = 1e-3;
            plant.preset(0, {0.1, 0.1, 0.1}, 10.0);
            double before = charge(plant);
            while (plant.time() < 200.6e-9)
                plant.advance(200.6e-9);
            double expected = -(1.8 + deviation) / 1.8 * sink / 3 * 190e-9 * 1e18;
            expect_near((charge(plant) - before) * 1e18, expected, 2e-3 * std::fabs(expected),
                        "down at 0.10 V with the supply at " + std::to_string(1.8 + deviation) + " V");
        }
    }},
    {"pump_curve_missing_or_garbled", [] {
        auto broken = [](const std::function<void(LoopParams&)>& change, const std::string& what) {
            LoopParams params = typical_parameters();
            change(params);
            expect_throws<std::runtime_error>([&] { check_parameters(params); }, what);
            expect_throws<std::runtime_error>([&] { Plant plant(params); }, "plant on " + what);
        };
        broken([](LoopParams& p) { p.pump.output.clear(); }, "no cp_out points");
        broken([](LoopParams& p) { p.pump.up_shape.pop_back(); }, "up shape one point short");
        broken([](LoopParams& p) { p.pump.down_shape.clear(); }, "no down shape");
        broken([](LoopParams& p) { p.pump.down_shape[5] = NAN; }, "down shape not a number");
        broken([](LoopParams& p) { std::swap(p.pump.output[3], p.pump.output[4]); }, "cp_out not rising");
        broken([](LoopParams& p) { std::swap(p.pump.up_shape, p.pump.down_shape); }, "up and down swapped");
        broken([](LoopParams& p) {
            for (double& share : p.pump.up_shape)
                share *= 2;
        }, "up shape twice the mid-tap current");
        broken([](LoopParams& p) {
            for (double& share : p.pump.down_shape)
                share = -share;
        }, "down shape of the wrong sign");
        broken([](LoopParams& p) {
            PumpTable window = p.pump;
            window.output.clear();
            window.up_shape.clear();
            window.down_shape.clear();
            for (double cp_out : p.pump.output)
                if (cp_out >= 0.4 && cp_out <= 1.2) {
                    window.output.push_back(cp_out);
                    window.up_shape.push_back(p.pump.up_share(cp_out));
                    window.down_shape.push_back(p.pump.down_share(cp_out));
                }
            p.pump = window;
        }, "shapes over the window alone");
    }},
    {"parameter_file_round_trip_and_garbled", [] {
        const std::string path = temporary_file("scuclk_params");
        LoopParams params = typical_parameters();
        save_parameters(params, path);
        LoopParams loaded = load_parameters(path);
        expect(loaded.pump.output == params.pump.output, "cp_out points read back");
        expect(loaded.pump.up_shape == params.pump.up_shape && loaded.pump.down_shape == params.pump.down_shape,
               "pump shapes read back to the bit");
        expect(loaded.ring.band[2].control == params.ring.band[2].control, "ring table read back");

        std::stringstream text;
        text << std::ifstream(path).rdbuf();
        const std::string whole = text.str();
        auto garbled = [&](const std::function<std::string(std::string)>& change, const std::string& what) {
            std::ofstream(path) << change(whole);
            expect_throws<std::runtime_error>([&] { load_parameters(path); }, what);
        };
        auto drop_line = [](std::string text, const std::string& key) {
            std::size_t at = text.find("\n" + key);
            if (at != std::string::npos)
                text.erase(at, text.find('\n', at + 1) - at);
            return text;
        };
        garbled([&](std::string t) { return drop_line(t, "pump_output"); }, "no pump_output line");
        garbled([&](std::string t) { return drop_line(t, "pump_up_shape"); }, "no up shape");
        garbled([&](std::string t) { return drop_line(t, "pump_down_shape"); }, "no down shape");
        garbled([](std::string t) {
            std::size_t end = t.find('\n', t.find("pump_down_shape"));
            std::size_t last = t.rfind(' ', end - 1);
            return t.erase(last, end - last);
        }, "down shape one value short");
        garbled([](std::string t) {
            std::size_t at = t.find(' ', t.find("pump_up_shape") + 14);
            return t.replace(at + 1, 1, "x");
        }, "a garbled up share");
        garbled([](std::string t) {
            std::size_t at = t.find("pump_output ");
            return t.replace(at, 15, "pump_output 99 ");
        }, "more cp_out points than given");
        std::filesystem::remove(path);
        expect_throws<std::runtime_error>([&] { load_parameters(path); }, "missing file");
    }},
    {"combined_calibrations_in_lock_points", [] {
        if (!controller_available()) {
            expect(false, "controller not built");
            return;
        }
        CaseResults results = run_cases(typical_parameters(), nullptr);
        expect(results.lock_drops == 0 && results.falls.empty(), "typical stand-in: no fall");
        int trimmed = 0, cold_low = 0, cold_high = 0;
        for (const auto& point : results.lock_points) {
            if (point.origin.rfind("combined", 0) != 0)
                continue;
            expect(point.origin.find(", trimmed") != std::string::npos, "combined lock point is a calibration: " +
                                                                           point.origin);
            ++trimmed;
            if (point.other_table && std::fabs(point.supply - 1.71) < 1e-9)
                ++cold_low;
            if (point.other_table && std::fabs(point.supply - 1.89) < 1e-9)
                ++cold_high;
        }
        expect(trimmed == 44, "44 combined calibrations, " + std::to_string(trimmed) + " found");
        expect(cold_low == 11 && cold_high == 11, "11 at the other end at each supply end");
    }},
    {"divider_latency_known", [] {
        DividerEdges edges = divider_edges();
        expect_near(divider_latency(edges.ring, edges.clock, edges.feedback, 15e-9, 2e-12), 0.65e-9, 1e-15,
                    "latency of the last two edges");
        edges.feedback.back() += 1e-12;
        expect_near(divider_latency(edges.ring, edges.clock, edges.feedback, 15e-9, 2e-12), 0.6505e-9, 1e-15,
                    "mean of the last two");
        edges.feedback.back() += 4e-12;
        expect_throws([&] { divider_latency(edges.ring, edges.clock, edges.feedback, 15e-9, 2e-12); },
                      "latency still moving");
    }},
    {"divider_latency_missing", [] {
        DividerEdges edges = divider_edges();
        expect_throws([&] { divider_latency(edges.ring, edges.clock, edges.feedback, 35e-9, 2e-12); },
                      "one feedback edge after the start");
        expect_throws([&] { divider_latency({}, edges.clock, edges.feedback, 15e-9, 2e-12); }, "no ring edge");
        expect_throws([&] { divider_latency(edges.ring, {}, edges.feedback, 15e-9, 2e-12); }, "no buffer edge");
        expect_throws([&] { divider_latency(edges.ring, edges.clock, {}, 15e-9, 2e-12); }, "no feedback edge");
    }},
    {"garbled_parameters", [] {
        LoopParams params = typical_parameters();
        params.filter.r1 = NAN;
        expect_throws<std::runtime_error>([&] { check_parameters(params); }, "NaN R1");
        params = typical_parameters();
        params.pump.down[7] = -params.pump.down[7];
        expect_throws<std::runtime_error>([&] { check_parameters(params); }, "negative pump current");
        params = typical_parameters();
        std::swap(params.tap_low, params.tap_high);
        expect_throws<std::runtime_error>([&] { check_parameters(params); }, "swapped taps");
        params = typical_parameters();
        std::swap(params.tap_bottom, params.tap_top);
        expect_throws<std::runtime_error>([&] { check_parameters(params); }, "swapped end taps");
        params = typical_parameters();
        params.ring.band[2].control[4] = params.ring.band[2].control[3];
        expect_throws<std::runtime_error>([&] { check_parameters(params); }, "control not rising");
        params = typical_parameters();
        params.pfd_reset = 3e-6;
        expect_throws<std::runtime_error>([&] { check_parameters(params); }, "reset width in microseconds");
    }},
};

}  // namespace

int main(int argc, char** argv)
{
    return run_case(argc, argv, cases, "test_model");
}
