// -----------------------------------------------------------------------------
// test_noise.cpp -- known-answer tests of the jitter estimate
// -----------------------------------------------------------------------------
#include "check.hpp"
#include "linear.hpp"
#include "noise.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <string>

using namespace scuclk;
using namespace scuclk::test;
using namespace scuclk::model;

namespace {

constexpr double pi = 3.14159265358979323846;

std::vector<double> decade_grid(double from, double to, int per_decade)
{
    std::vector<double> grid;
    int count = int(std::round(std::log10(to / from) * per_decade));
    for (int i = 0; i <= count; ++i)
        grid.push_back(from * std::pow(10.0, double(i) / per_decade));
    return grid;
}

// ============================================================================
// Synthetic kick runs
// ============================================================================
// Free edges every period; each kick advances every later edge by
// h(phi) q / (2 pi) of a period.
constexpr double period = 1e-9;
constexpr double charge = 1e-15;
constexpr double node_step = 0.01;   // V, so C = 100 fF

double known_sensitivity(double phi, int node = 0)
{
    if (node == 1)
        return -1e12 + 6e12 * std::sin(phi);
    return 2e12 + 1e13 * std::cos(phi) + 3e12 * std::sin(2 * phi);
}

struct KickRun {
    std::vector<double> free_edges, kicked_edges;
    std::vector<Kick> kicks;
};

// nodes > 1 sends the kicks to the nodes in turn
KickRun synthetic_run(int count, int nodes = 1)
{
    KickRun run;
    for (int i = 0; i < 6 * count + 10; ++i)
        run.free_edges.push_back(1e-9 + i * period);
    int phases = count / nodes;
    for (int k = 0; k < count; ++k) {
        double phi = 2 * pi * (k / nodes + 0.5) / phases;
        run.kicks.push_back({run.free_edges[5 + 5 * k] + phi / (2 * pi) * period, charge,
                             node_step * (1 + k % nodes), k % nodes});
    }
    for (double edge : run.free_edges) {
        double shift = 0;
        for (const auto& kick : run.kicks)
            if (kick.time < edge) {
                double phi = 2 * pi * (kick.time - 1e-9) / period;
                shift -= known_sensitivity(phi, kick.node) * kick.charge / (2 * pi) * period;
            }
        run.kicked_edges.push_back(edge + shift);
    }
    return run;
}

// ============================================================================
// Loop point of the architecture's filter
// ============================================================================
LoopPoint nominal_point()
{
    LoopPoint point;
    point.icp_up = point.icp_down = 72e-6;
    point.kvco = 500e6;
    point.n = 20;
    point.filter = {10e3, 56e-12, 0.6e-12, 4e3, 0.15e-12};
    point.reference = 50e6;
    point.pfd_reset = 320e-12;
    point.delay = 0.5e-9;
    return point;
}

LoopSources silent_sources(const std::vector<double>& grid)
{
    LoopSources sources;
    sources.frequency = grid;
    sources.ring.assign(grid.size(), 0);
    sources.pump.assign(grid.size(), 0);
    sources.reference.assign(grid.size(), 0);
    sources.temperature = 300;
    return sources;
}

// ============================================================================
// Ring noise with flat sensitivity
// ============================================================================
RingNoise flat_ring(double white, double flicker_at_1mhz, double sum_factor)
{
    RingNoise ring;
    ring.frequency = decade_grid(1e4, 1e9, 10);
    StageModel stage;
    stage.count = 3;
    stage.node.period = period;
    stage.node.phase = {0.5, 2.0, 4.0};
    stage.node.per_charge = {1e13, 1e13, 1e13};
    for (int j = 0; j < 4; ++j) {
        StageNoise point;
        point.phase = 2 * pi * (j + 0.5) / 4;
        for (double f : ring.frequency) {
            double flicker = f < 5e8 ? flicker_at_1mhz * 1e6 / f : 0;
            point.p.push_back(white + flicker);
            point.n.push_back(white + flicker);
            point.sum.push_back(2 * white + sum_factor * flicker);
        }
        stage.points.push_back(point);
    }
    ring.stages.push_back(stage);
    ring.bias_voltage.assign(ring.frequency.size(), 1e-30);
    ring.bias_gain = 0;
    return ring;
}

// .noise table of a resistor driven by a current source: onoise and inoise
// as ngspice writes them, with the given share of its 4kT R and a pole at
// 200 MHz.
Table lone_resistor_table(double resistance, double temperature, double share)
{
    const double boltzmann = 1.380649e-23;
    std::string text = "frequency onoise_spectrum inoise_spectrum\n";
    for (double f : decade_grid(1e4, 1e9, 10)) {
        double roll_off = 1 / std::sqrt(1 + std::pow(f / 200e6, 2));
        double output = std::sqrt(share * 4 * boltzmann * temperature * resistance) * roll_off;
        double input = output / (resistance * roll_off);
        char line[96];
        std::snprintf(line, sizeof line, "%.6e %.6e %.6e\n", f, output, input);
        text += line;
    }
    return Table::parse(text, "lone resistor");
}

std::string case_file(const std::string& name)
{
    return std::string(SCUCLK_TEST_CASES) + "/" + name;
}

// ============================================================================
// Cases
// ============================================================================
const std::map<std::string, std::function<void()>> cases = {
    {"flat_mask_jitter", [] {
        // -120 dBc/Hz from 10 kHz to 20 MHz at 1 GHz: sqrt(2e-12 x 19.99e6)/(2 pi 1e9)
        auto grid = decade_grid(1e3, 1e8, 10);
        std::vector<double> mask(grid.size(), 1e-12);
        double jitter = integrated_jitter(grid, mask, 1e9, 10e3, 20e6);
        expect_near(jitter * 1e12, 1.00633, 0.005, "flat mask jitter, ps");
        expect_near(integrated_jitter(grid, mask, 5e8, 10e3, 20e6) * 1e12, 2.01266, 0.01,
                    "same mask at half the carrier, ps");
    }},
    {"slope_mask_jitter", [] {
        // -100 dBc/Hz at 1 MHz falling 20 dB a decade: 2 x 100 (1/10k - 1/20M)
        auto grid = decade_grid(1e3, 1e8, 10);
        std::vector<double> mask;
        for (double f : grid)
            mask.push_back(100 / (f * f));
        double jitter = integrated_jitter(grid, mask, 1e9, 10e3, 20e6);
        expect_near(jitter * 1e12, 22.502, 0.05, "1/f^2 mask jitter, ps");
    }},
    {"mask_band_between_points", [] {
        // a band edge between grid points still counts exactly its own part
        std::vector<double> grid = {1e3, 1e5, 1e7, 1e9};
        std::vector<double> mask(grid.size(), 1e-12);
        double jitter = integrated_jitter(grid, mask, 1e9, 3e4, 3e8);
        expect_near(jitter * 1e12, std::sqrt(2e-12 * (3e8 - 3e4)) / (2 * pi * 1e9) * 1e12, 1e-4,
                    "flat mask between points, ps");
    }},
    {"mask_outside_table", [] {
        auto grid = decade_grid(1e5, 1e8, 10);
        std::vector<double> mask(grid.size(), 1e-12);
        expect_throws([&] { integrated_jitter(grid, mask, 1e9, 10e3, 20e6); },
                      "band below the table");
    }},
    {"mask_garbled", [] {
        auto grid = decade_grid(1e3, 1e8, 10);
        std::vector<double> mask(grid.size(), 1e-12);
        auto negative = mask;
        negative[10] = -1e-12;
        expect_throws([&] { integrated_jitter(grid, negative, 1e9, 10e3, 20e6); }, "negative L");
        auto not_number = mask;
        not_number[10] = std::nan("");
        expect_throws([&] { integrated_jitter(grid, not_number, 1e9, 10e3, 20e6); }, "NaN L");
        auto backwards = grid;
        std::swap(backwards[3], backwards[4]);
        expect_throws([&] { integrated_jitter(backwards, mask, 1e9, 10e3, 20e6); },
                      "frequencies out of order");
        mask.pop_back();
        expect_throws([&] { integrated_jitter(grid, mask, 1e9, 10e3, 20e6); }, "short table");
    }},
    {"edge_line_known", [] {
        // 1.25 GHz from 20 ns; the edges past the line's span do not move it
        std::vector<double> edges;
        for (int k = 0; k < 15; ++k)
            edges.push_back(20e-9 + k * 0.8e-9 + (k > 10 ? 5e-12 : 0));
        EdgeLine line = edge_line(edges, 10);
        expect_near(line.period, 0.8e-9, 1e-18, "period");
        expect_near(line.start, 20e-9, 1e-18, "start");
        expect_near(line.at(200), 20e-9 + 160e-9, 1e-15, "edge 200");
    }},
    {"edge_line_garbled", [] {
        std::vector<double> edges = {1e-9, 2e-9, 3e-9};
        expect_throws([&] { edge_line(edges, 3); }, "too few edges");
        expect_throws([&] { edge_line(edges, 0); }, "no cycle");
        expect_throws([] { edge_line({1e-9, 3e-9, 2e-9, 4e-9}, 3); }, "falling edge time");
        expect_throws([] { edge_line({1e-9, NAN, 3e-9}, 2); }, "not a number");
    }},
    {"isf_known_answer", [] {
        KickRun run = synthetic_run(32);
        Sensitivity node = impulse_sensitivity(run.free_edges, run.kicked_edges, run.kicks);
        expect(node.phase.size() == 32, "one point a kick");
        for (std::size_t i = 0; i < node.phase.size(); ++i)
            expect_near(node.per_charge[i] / known_sensitivity(node.phase[i]), 1, 1e-6,
                        "h at phase " + std::to_string(node.phase[i]));
        double rms = std::sqrt(4e24 + 0.5e26 + 0.5 * 9e24);
        expect_near(node.rms() / rms, 1, 0.01, "rms of h");
        expect_near(node.mean() / 2e12, 1, 0.02, "mean of h");
        expect_near(node.capacitance * 1e15, 100, 1e-6, "node capacitance from the steps, fF");
        expect_near(node.period * 1e9, 1, 1e-9, "period, ns");
    }},
    {"isf_two_nodes", [] {
        // kicks into two nodes in turn; each node gets only its own kicks
        KickRun run = synthetic_run(40, 2);
        for (int node = 0; node < 2; ++node) {
            Sensitivity sensitivity = impulse_sensitivity(run.free_edges, run.kicked_edges, run.kicks, node);
            expect(sensitivity.phase.size() == 20, "twenty points a node");
            for (std::size_t i = 0; i < sensitivity.phase.size(); ++i)
                expect_near(sensitivity.per_charge[i] / known_sensitivity(sensitivity.phase[i], node), 1,
                            1e-6, "node " + std::to_string(node) + " h at " +
                                      std::to_string(sensitivity.phase[i]));
            expect_near(sensitivity.capacitance * 1e15, 100.0 / (1 + node), 1e-6,
                        "node " + std::to_string(node) + " capacitance, fF");
        }
        expect_throws([&] { impulse_sensitivity(run.free_edges, run.kicked_edges, run.kicks, 2); },
                      "node with no kick");
    }},
    {"isf_swapped_sign", [] {
        KickRun run = synthetic_run(32);
        run.kicks[7].step = -run.kicks[7].step;
        expect_throws([&] { impulse_sensitivity(run.free_edges, run.kicked_edges, run.kicks); },
                      "kick moving its node against its charge");
        KickRun reversed = synthetic_run(32);
        for (auto& kick : reversed.kicks)
            kick.charge = -kick.charge;
        expect_throws([&] {
            impulse_sensitivity(reversed.free_edges, reversed.kicked_edges, reversed.kicks);
        }, "every charge of the wrong sign");
    }},
    {"isf_advance_is_positive", [] {
        // a single kick that moves every later edge 1 ps early
        std::vector<double> free_edges, kicked_edges;
        for (int i = 0; i < 20; ++i) {
            free_edges.push_back(i * period);
            kicked_edges.push_back(i * period - (i > 10 ? 1e-12 : 0));
        }
        Sensitivity node = impulse_sensitivity(free_edges, kicked_edges,
                                               {{10.25 * period, charge, node_step}});
        expect_near(node.per_charge[0], 2 * pi * 1e-3 / charge, 1e6, "advance, rad/C");
        expect_near(node.phase[0], pi / 2, 1e-9, "kick phase");
    }},
    {"isf_missing_edges", [] {
        KickRun run = synthetic_run(32);
        run.kicked_edges.resize(run.kicked_edges.size() / 2);
        expect_throws([&] { impulse_sensitivity(run.free_edges, run.kicked_edges, run.kicks); },
                      "kicked run that stops early");
        expect_throws([&] { impulse_sensitivity({}, {}, run.kicks); }, "no edges");
        KickRun crowded = synthetic_run(32);
        crowded.kicks[4].time = crowded.kicks[3].time + 0.2 * period;
        expect_throws([&] {
            impulse_sensitivity(crowded.free_edges, crowded.kicked_edges, crowded.kicks);
        }, "kicks with no settled edge between them");
    }},
    {"ring_white_known", [] {
        // flat h of 1e13 rad/C, 1e-24 A^2/Hz on each node, uncorrelated:
        // 3 x 1e26 x 2e-24 / (2 w^2) at 1 MHz
        RingNoise ring = flat_ring(1e-24, 0, 0);
        auto result = ring_phase_noise(ring, {1e6});
        double omega = 2 * pi * 1e6;
        expect_near(result.white[0] / (3 * 1e26 * 2e-24 / (2 * omega * omega)), 1, 1e-6,
                    "white ring phase noise");
        expect_near(result.flicker[0], 0, 1e-30, "no flicker");
    }},
    {"ring_flicker_correlation", [] {
        // with equal h on both nodes, correlated flicker adds and opposed
        // flicker cancels
        double omega = 2 * pi * 1e5;
        RingNoise together = flat_ring(1e-24, 1e-22, 4);
        double expected = 3 * std::pow(2 * 1e13 * std::sqrt(1e-21), 2) / (2 * omega * omega);
        expect_near(ring_phase_noise(together, {1e5}).flicker[0] / expected, 1, 0.01,
                    "correlated flicker");
        RingNoise opposed = flat_ring(1e-24, 1e-22, 0);
        expect(ring_phase_noise(opposed, {1e5}).flicker[0] < 1e-3 * expected,
               "opposed flicker cancels");
    }},
    {"ring_n_node_half_cycle", [] {
        // h = H (0.5 + cos phi) on p; n sees it half a cycle later, so noise
        // on n alone at phase 0 meets h(pi) = -0.5 H, not h(0) = 1.5 H
        RingNoise ring = flat_ring(1e-30, 0, 0);
        StageModel& stage = ring.stages.front();
        stage.node.phase.clear();
        stage.node.per_charge.clear();
        for (int i = 0; i < 64; ++i) {
            double phi = 2 * pi * i / 64;
            stage.node.phase.push_back(phi);
            stage.node.per_charge.push_back(1e13 * (0.5 + std::cos(phi)));
        }
        stage.points[0].phase = 0;
        for (auto& value : stage.points[0].n)
            value = 1e-22;
        stage.points[0].sum = stage.points[0].n;
        double omega = 2 * pi * 1e6;
        double expected = 3 * (0.25e26 * 1e-22 / 4) / (2 * omega * omega);
        expect_near(ring_phase_noise(ring, {1e6}).white[0] / expected, 1, 0.01,
                    "n node half a cycle on");
    }},
    {"ring_stage_counts", [] {
        // two measured stages, standing for two and one stages of the ring
        RingNoise ring = flat_ring(1e-24, 0, 0);
        ring.stages.front().count = 2;
        StageModel output = ring.stages.front();
        output.count = 1;
        output.node.per_charge = {0.5e13, 0.5e13, 0.5e13};
        ring.stages.push_back(output);
        double omega = 2 * pi * 1e6;
        double expected = (2 * 1e26 + 0.25e26) * 2e-24 / (2 * omega * omega);
        expect_near(ring_phase_noise(ring, {1e6}).white[0] / expected, 1, 1e-6, "stage counts");
    }},
    {"ring_bias_known", [] {
        // 1 GHz/V on the tails' gate with 1e-16 V^2/Hz there: K^2 S / (2 f^2)
        RingNoise ring = flat_ring(1e-30, 0, 0);
        ring.bias_gain = 1e9;
        ring.bias_voltage.assign(ring.frequency.size(), 1e-16);
        expect_near(ring_phase_noise(ring, {1e6}).bias[0] / 5e-11, 1, 1e-6, "tail gate term");
    }},
    {"ring_short_spectrum", [] {
        RingNoise ring = flat_ring(1e-24, 0, 0);
        ring.stages.front().points[2].sum.pop_back();
        expect_throws([&] { ring_phase_noise(ring, {1e6}); }, "short spectrum");
        RingNoise outside = flat_ring(1e-24, 0, 0);
        expect_throws([&] { ring_phase_noise(outside, {1e3}); }, "offset below the spectrum");
    }},
    {"spot_known_values", [] {
        // 1/f^3 up to 1 MHz, 1/f^2 above: -80, -110 and -130 dBc/Hz at the spots
        auto grid = decade_grid(1e4, 1e8, 10);
        std::vector<double> noise;
        for (double f : grid)
            noise.push_back(f <= 1e6 ? 1e-8 * std::pow(1e5 / f, 3) : 1e-11 * std::pow(1e6 / f, 2));
        const std::vector<double> expected = {-80, -110, -130};
        expect(spot_offsets() == std::vector<double>({100e3, 1e6, 10e6}), "spot offsets");
        for (std::size_t k = 0; k < expected.size(); ++k)
            expect_near(spot_phase_noise(grid, noise, spot_offsets()[k]), expected[k], 1e-9, "spot value");
        // between grid points the power law holds
        expect_near(spot_phase_noise(grid, noise, 3e5), -80 - 30 * std::log10(3.0), 0.02, "off the grid");
        expect_near(spot_phase_noise(grid, noise, 3e6), -110 - 20 * std::log10(3.0), 0.02, "off the grid, 1/f^2");
    }},
    {"spot_garbled", [] {
        auto grid = decade_grid(1e4, 1e8, 10);
        std::vector<double> noise(grid.size(), 1e-12);
        expect_throws([&] { spot_phase_noise(grid, noise, 1e3); }, "offset below the table");
        expect_throws([&] { spot_phase_noise(grid, noise, 2e8); }, "offset above the table");
        auto bad = noise;
        bad[20] = NAN;
        expect_throws([&] { spot_phase_noise(grid, bad, 1e6); }, "a value that is not a number");
        bad = noise;
        bad[3] = 0;
        expect_throws([&] { spot_phase_noise(grid, bad, 1e6); }, "a value of zero");
        bad.pop_back();
        expect_throws([&] { spot_phase_noise(grid, bad, 1e6); }, "a short table");
        auto shuffled = grid;
        std::swap(shuffled[5], shuffled[6]);
        expect_throws([&] { spot_phase_noise(shuffled, noise, 1e6); }, "frequencies that do not rise");
        expect_throws([&] { spot_phase_noise({}, {}, 1e6); }, "an empty table");
    }},
    {"loop_reference_in_band", [] {
        // far inside the loop the reference's phase appears N times larger
        auto grid = decade_grid(1e3, 1e8, 10);
        LoopSources sources = silent_sources(grid);
        sources.reference.assign(grid.size(), 1e-30);
        auto table = loop_phase_noise(nominal_point(), sources);
        double expected = 1e-30 * std::pow(2 * pi * 50e6 * 20, 2) / 2;
        expect_near(table.reference[0] / expected, 1, 0.02, "reference at 1 kHz");
        expect(table.reference.back() < 1e-3 * expected, "reference rolled off at 100 MHz");
    }},
    {"loop_ring_high_pass", [] {
        auto grid = decade_grid(1e3, 1e8, 10);
        LoopSources sources = silent_sources(grid);
        sources.ring.assign(grid.size(), 1e-10);
        auto table = loop_phase_noise(nominal_point(), sources);
        expect_near(table.ring.back() / 1e-10, 1, 0.02, "ring passes at 100 MHz");
        expect(table.ring.front() < 1e-6 * 1e-10, "ring suppressed at 1 kHz");
        expect(table.pump.front() == 0 && table.reference.front() == 0, "silent pump and reference");
        expect_near(table.total.back() / (table.ring.back() + table.resistors.back()), 1, 1e-12,
                    "total is the sum");
    }},
    {"loop_resistor_thermal", [] {
        // above the zero R1's Norton current is 4kT/R1, as a pump current of
        // that density; R3 is set to zero here
        auto grid = decade_grid(1e3, 1e8, 10);
        LoopPoint point = nominal_point();
        point.filter.r3 = 0;
        LoopSources sources = silent_sources(grid);
        auto resistors = loop_phase_noise(point, sources).resistors;
        sources.pump.assign(grid.size(), 4 * 1.380649e-23 * 300 / 10e3);
        auto pump = loop_phase_noise(point, sources).pump;
        std::size_t at_10mhz = 40;
        expect_near(grid[at_10mhz], 1e7, 1, "grid point");
        expect_near(resistors[at_10mhz] / pump[at_10mhz], 1, 0.01, "R1 as 4kT/R1");
        expect(resistors[0] < 0.1 * pump[0], "R1 blocked by C1 at 1 kHz");
    }},
    {"loop_pump_in_band", [] {
        // in band, pump current i gives an output phase of i 2 pi N / Icp
        auto grid = decade_grid(1e3, 1e8, 10);
        LoopSources sources = silent_sources(grid);
        sources.pump.assign(grid.size(), 1e-24);
        auto table = loop_phase_noise(nominal_point(), sources);
        double expected = 1e-24 * std::pow(2 * pi * 20 / 72e-6, 2) / 2;
        expect_near(table.pump[0] / expected, 1, 0.02, "pump at 1 kHz");
    }},
    {"gated_white_keeps_duty", [] {
        // white noise passed 2% of the time keeps 2% of its density, and the
        // other 98% when passed while the pulse is low
        auto grid = decade_grid(1e4, 1e9, 10);
        std::vector<double> white(grid.size(), 1e-22);
        auto high = gated_density(grid, white, 0.02, 50e6, {1e5, 1e7});
        auto low = gated_density(grid, white, 0.02, 50e6, {1e5, 1e7}, false);
        expect_near(high[0] / 2e-24, 1, 1e-6, "white, passed high, 100 kHz");
        expect_near(high[1] / 2e-24, 1, 1e-6, "white, passed high, 10 MHz");
        expect_near(low[0] / 0.98e-22, 1, 1e-6, "white, passed low");
    }},
    {"gated_slow_keeps_square", [] {
        // noise far below the rate is scaled by the duty's square
        auto grid = decade_grid(1e4, 1e9, 10);
        std::vector<double> slow;
        for (double f : grid)
            slow.push_back(f < 2e6 ? 1e-20 : 1e-40);
        auto high = gated_density(grid, slow, 0.02, 50e6, {1e5});
        expect_near(high[0] / (0.02 * 0.02 * 1e-20), 1, 0.01, "slow noise, duty squared");
        expect_throws([&] { gated_density(grid, slow, 0, 50e6, {1e5}); }, "zero duty");
        expect_throws([&] { gated_density(grid, slow, 1.2, 50e6, {1e5}); }, "duty above one");
    }},
    {"spectrum_missing", [] {
        expect_throws([] { read_noise_density(case_file("noise_absent.txt"), {1e4}); },
                      "missing spectrum file");
    }},
    {"spectrum_garbled", [] {
        expect_throws([] { read_noise_density(case_file("noise_garbled.txt"), {1e4, 1e5, 1e6}); },
                      "garbled spectrum");
    }},
    {"spectrum_grid", [] {
        auto density = read_noise_density(case_file("noise_good.txt"), {1e4, 1e5, 1e6});
        expect(density.size() == 3, "three points");
        expect_near(density[1] / 4e-24, 1, 1e-9, "squared density");
        expect_throws([] { read_noise_density(case_file("noise_good.txt"), {1e4, 1e5, 2e6}); },
                      "other frequency grid");
        expect_throws([] { read_noise_density(case_file("noise_negative.txt"), {1e4, 1e5, 1e6}); },
                      "negative density");
    }},
    {"lone_resistor_known", [] {
        expect_near(lone_resistor_noise(lone_resistor_table(400e3, 298.15, 1), 298.15), 1, 1e-4,
                    "400 kohm at 25 C");
        expect_near(lone_resistor_noise(lone_resistor_table(8e3, 233.15, 1.02), 233.15), 1.02, 1e-4,
                    "8 kohm at -40 C, 2% high");
    }},
    {"lone_resistor_noiseless", [] {
        // a body without its noise leaves the heads' 220 ohm of 400 kohm
        expect_throws([] { lone_resistor_noise(lone_resistor_table(400e3, 298.15, 220 / 400e3), 298.15); },
                      "noiseless body");
        expect_throws([] { lone_resistor_noise(lone_resistor_table(400e3, 298.15, 2), 298.15); },
                      "twice 4kT R");
        expect_throws([] { lone_resistor_noise(lone_resistor_table(400e3, 298.15, 0.5), 298.15); },
                      "half 4kT R");
        expect_throws([] { lone_resistor_noise(lone_resistor_table(400e3, 398.15, 1), 298.15); },
                      "run at 125 C judged at 25 C");
    }},
    {"lone_resistor_garbled", [] {
        expect_throws([] { lone_resistor_noise(Table::parse("frequency onoise_spectrum\n1e4 8e-8\n", "one column"),
                                               300); },
                      "no inoise column");
        expect_throws([] {
            lone_resistor_noise(Table::parse("frequency onoise_spectrum inoise_spectrum\n1e4 8e-8 0\n", "zero"), 300);
        }, "zero input noise");
        expect_throws([] {
            lone_resistor_noise(Table::parse("frequency onoise_spectrum inoise_spectrum\n2e6 8e-8 2e-13\n", "high"),
                                300);
        }, "no point up to 1 MHz");
        expect_throws([] { lone_resistor_noise(lone_resistor_table(400e3, 300, 1), 0); }, "no temperature");
    }},
    {"receiver_trip_known", [] {
        expect_near(receiver_trip("coarse = 0.7823\ntrip = 0.7821\n", 0.02), 0.7821, 1e-12, "fine trip");
        expect_near(receiver_trip("noise note\ntrip = 0.801\ncoarse = 0.79\n", 0.02), 0.801, 1e-12,
                    "lines in any order");
        expect_throws([] { receiver_trip("coarse = 0.78\ntrip = 0.83\n", 0.02); }, "trip a step off");
        expect_throws([] { receiver_trip("coarse = 0.78\ntrip = -0.78\n", 0.02); }, "trip of the other sign");
    }},
    {"receiver_trip_garbled", [] {
        expect_throws([] { receiver_trip("coarse = 0.78\n", 0.02); }, "no fine trip");
        expect_throws([] { receiver_trip("trip = 0.78\n", 0.02); }, "no coarse trip");
        expect_throws([] { receiver_trip("coarse = 0.78\ntrip = nan\n", 0.02); }, "trip not a number");
        expect_throws([] { receiver_trip("coarse = 0.78\ntrip = 0.78 V\n", 0.02); }, "trip with a unit");
        expect_throws([] { receiver_trip("coarse = 0.78\ntrip = 0.78\n", 0); }, "no coarse step");
    }},
};

}  // namespace

int main(int argc, char** argv)
{
    return run_case(argc, argv, cases, "test_noise");
}
