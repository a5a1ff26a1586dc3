// -----------------------------------------------------------------------------
// noise.cpp -- phase noise and jitter estimate of the loop
// -----------------------------------------------------------------------------
#include "noise.hpp"
#include "measure_blocks.hpp"
#include "run_slots.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <future>
#include <numeric>
#include <sstream>

namespace scuclk::model {

namespace {

using Complex = std::complex<double>;

constexpr double pi        = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;

// ============================================================================
// Bench settings
// ============================================================================
constexpr double time_step        = 5e-12;    // 200 points a 1 GHz cycle
constexpr double settle_time      = 15e-9;    // ring start from its operating point
constexpr int    kick_count       = 40;       // in turn into each kicked node
constexpr int    kick_spacing     = 3;        // cycles from kick to kick
constexpr double kick_charge      = 1e-15;    // C, a few % of qmax
constexpr double kick_rise        = 1e-12;
constexpr double kick_flat        = 8e-12;
constexpr int    bias_points      = 12;       // stage .noise points a cycle
constexpr double bias_injection   = 1e-6;     // A into the tails' common gate
constexpr double bias_settle      = 10e-9;
constexpr double bias_window      = 10e-9;

constexpr double reference_edge   = 200e-12;  // 10-90 of the reference source
constexpr double reference_source = 200;      // ohm
constexpr double divider_edge     = 80e-12;   // edges of the divider's clock source
constexpr double trip_coarse_step = 0.02;     // V, detector input sweeps
constexpr double trip_fine_step   = 0.5e-3;

constexpr double lone_check_to    = 1e6;      // Hz, under the resistors' own poles
constexpr double lone_tolerance   = 0.03;     // of 4kT R

constexpr double jitter_from      = 10e3;     // Hz
constexpr double jitter_to        = 20e6;
constexpr double table_to         = 100e6;

// ============================================================================
// Interpolation and means
// ============================================================================
double wrap(double phi)
{
    phi = std::fmod(phi, 2 * pi);
    return phi < 0 ? phi + 2 * pi : phi;
}

// Linear interpolation at x on rising samples; outside throws.
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (x.size() < 2 || x.size() != y.size() || at < x.front() || at > x.back())
        throw MeasureError("interpolation point " + std::to_string(at) + " outside the table");
    auto upper = std::upper_bound(x.begin(), x.end(), at);
    std::size_t i = std::min<std::size_t>(std::max<std::ptrdiff_t>(upper - x.begin(), 1), x.size() - 1);
    double span = x[i] - x[i - 1];
    double weight = span > 0 ? (at - x[i - 1]) / span : 0;
    return y[i - 1] + weight * (y[i] - y[i - 1]);
}

// Power-law interpolation of a positive density.
double interpolate_log(const std::vector<double>& frequency, const std::vector<double>& density,
                       double at)
{
    std::vector<double> log_frequency(frequency.size()), log_density(density.size());
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        if (!(frequency[i] > 0) || !(density[i] > 0))
            throw MeasureError("noise density or frequency not above zero at point " +
                               std::to_string(i));
        log_frequency[i] = std::log(frequency[i]);
        log_density[i] = std::log(density[i]);
    }
    return std::exp(interpolate(log_frequency, log_density, std::log(at)));
}

double mean_of(const std::vector<double>& values)
{
    if (values.empty())
        throw MeasureError("mean of no values");
    return std::accumulate(values.begin(), values.end(), 0.0) / values.size();
}

}  // namespace

std::vector<double> read_noise_density(const std::string& path,
                                       const std::vector<double>& frequency,
                                       const std::string& column)
{
    Table table = Table::read(path);
    const auto& grid = table.time();
    if (grid.size() != frequency.size())
        throw MeasureError(path + ": " + std::to_string(grid.size()) + " frequencies, not " +
                           std::to_string(frequency.size()));
    std::vector<double> density;
    const auto& values = table.column(column);
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        if (std::fabs(grid[i] / frequency[i] - 1) > 1e-6)
            throw MeasureError(path + ": frequency grid differs at point " + std::to_string(i));
        if (values[i] < 0)
            throw MeasureError(path + ": negative noise at point " + std::to_string(i));
        density.push_back(values[i] * values[i]);
    }
    return density;
}

double lone_resistor_noise(const Table& table, double temperature)
{
    if (!(temperature > 0))
        throw MeasureError("resistor noise check needs a temperature above zero");
    const auto& frequency = table.time();
    const auto& output = table.column("onoise_spectrum");
    const auto& input = table.column("inoise_spectrum");
    std::vector<double> ratios;
    for (std::size_t i = 0; i < table.rows(); ++i) {
        if (frequency[i] > lone_check_to)
            continue;
        if (!(output[i] > 0) || !(input[i] > 0) || !std::isfinite(output[i] * input[i]))
            throw MeasureError("resistor noise not above zero at " + std::to_string(frequency[i]) + " Hz");
        ratios.push_back(output[i] * input[i] / (4 * boltzmann * temperature));
    }
    if (ratios.empty())
        throw MeasureError("resistor noise check has no point up to " + std::to_string(lone_check_to) + " Hz");
    double ratio = mean_of(ratios);
    if (!(std::fabs(ratio - 1) <= lone_tolerance))
        throw MeasureError("lone resistor gives " + std::to_string(ratio) + " of 4kT R in .noise");
    return ratio;
}

std::vector<double> gated_density(const std::vector<double>& frequency,
                                  const std::vector<double>& density, double duty,
                                  double rate, const std::vector<double>& offsets,
                                  bool passed_high)
{
    if (!(duty > 0 && duty < 1) || !(rate > 0))
        throw MeasureError("gating needs a duty between 0 and 1 and a rate above zero");
    if (frequency.size() < 2 || frequency.size() != density.size())
        throw MeasureError("gated noise needs a table of two or more points");
    auto at = [&](double f) {
        f = std::min(std::max(f, frequency.front()), frequency.back());
        return interpolate_log(frequency, density, f);
    };

    // harmonics inside the table, the rest of the pulse's power on the top value
    const int count = int(frequency.back() / rate);
    auto power = [&](int k) {
        if (k == 0)
            return passed_high ? duty * duty : (1 - duty) * (1 - duty);
        double x = pi * k * duty;
        return duty * duty * std::pow(std::sin(x) / x, 2);
    };
    double total = passed_high ? duty : 1 - duty;
    double inside = 0;
    for (int k = -count; k <= count; ++k)
        inside += power(k);

    std::vector<double> result;
    for (double f : offsets) {
        double sum = 0;
        for (int k = -count; k <= count; ++k)
            sum += power(k) * at(std::fabs(f - k * rate));
        result.push_back(sum + std::max(0.0, total - inside) * density.back());
    }
    return result;
}

// ============================================================================
// Impulse sensitivity
// ============================================================================
double Sensitivity::at(double phi) const
{
    if (phase.empty())
        throw MeasureError("empty impulse sensitivity");
    phi = wrap(phi);
    std::vector<double> x, y;
    x.push_back(phase.back() - 2 * pi);
    y.push_back(per_charge.back());
    x.insert(x.end(), phase.begin(), phase.end());
    y.insert(y.end(), per_charge.begin(), per_charge.end());
    x.push_back(phase.front() + 2 * pi);
    y.push_back(per_charge.front());
    return interpolate(x, y, phi);
}

double Sensitivity::rms() const
{
    const int samples = 720;
    double sum = 0;
    for (int i = 0; i < samples; ++i) {
        double h = at(2 * pi * (i + 0.5) / samples);
        sum += h * h;
    }
    return std::sqrt(sum / samples);
}

double Sensitivity::mean() const
{
    const int samples = 720;
    double sum = 0;
    for (int i = 0; i < samples; ++i)
        sum += at(2 * pi * (i + 0.5) / samples);
    return sum / samples;
}

Sensitivity impulse_sensitivity(const std::vector<double>& free_edges,
                                const std::vector<double>& kicked_edges,
                                const std::vector<Kick>& kicks, int node, double settle_cycles)
{
    if (free_edges.size() < 3)
        throw MeasureError("fewer than three edges in the free run");
    if (kicks.empty())
        throw MeasureError("no kicks");
    for (std::size_t k = 1; k < kicks.size(); ++k)
        if (!(kicks[k].time > kicks[k - 1].time))
            throw MeasureError("kick times do not rise");

    Sensitivity result;
    result.period = (free_edges.back() - free_edges.front()) / (free_edges.size() - 1);
    const double period = result.period;

    // pair every free edge with its kicked partner
    std::vector<double> offset(free_edges.size());
    for (std::size_t i = 0; i < free_edges.size(); ++i) {
        auto nearest = std::min_element(kicked_edges.begin(), kicked_edges.end(),
                                        [&](double a, double b) {
                                            return std::fabs(a - free_edges[i]) <
                                                   std::fabs(b - free_edges[i]);
                                        });
        if (nearest == kicked_edges.end() || std::fabs(*nearest - free_edges[i]) > period / 4)
            throw MeasureError("free edge at " + std::to_string(free_edges[i] * 1e9) +
                               " ns has no kicked partner");
        offset[i] = *nearest - free_edges[i];
    }

    // settled offset just before a time
    auto settled_before = [&](double until, double after) {
        std::vector<double> window;
        for (std::size_t i = 0; i < free_edges.size(); ++i)
            if (free_edges[i] < until && free_edges[i] >= until - settle_cycles * period &&
                free_edges[i] > after)
                window.push_back(offset[i]);
        if (window.empty())
            throw MeasureError("no settled edge before " + std::to_string(until * 1e9) + " ns");
        return mean_of(window);
    };

    std::vector<std::pair<double, double>> points;
    std::vector<double> capacitances;
    double before = settled_before(kicks.front().time, -1);
    for (std::size_t k = 0; k < kicks.size(); ++k) {
        const Kick& kick = kicks[k];
        if (!(kick.charge * kick.step > 0))
            throw MeasureError("kick at " + std::to_string(kick.time * 1e9) +
                               " ns moved its node against the sign of its charge");

        auto previous = std::upper_bound(free_edges.begin(), free_edges.end(), kick.time);
        if (previous == free_edges.begin())
            throw MeasureError("kick before the first free edge");
        double phi = wrap(2 * pi * (kick.time - *(previous - 1)) / period);

        double until = k + 1 < kicks.size() ? kicks[k + 1].time : free_edges.back() + period / 2;
        double after = settled_before(until, kick.time);
        double shift = -2 * pi * (after - before) / period;
        before = after;
        if (kick.node != node)
            continue;
        points.emplace_back(phi, shift / kick.charge);
        capacitances.push_back(kick.charge / kick.step);
    }
    if (points.empty())
        throw MeasureError("no kick into node " + std::to_string(node));

    std::sort(points.begin(), points.end());
    for (const auto& [phi, h] : points) {
        result.phase.push_back(phi);
        result.per_charge.push_back(h);
    }
    std::nth_element(capacitances.begin(), capacitances.begin() + capacitances.size() / 2,
                     capacitances.end());
    result.capacitance = capacitances[capacitances.size() / 2];
    return result;
}

EdgeLine edge_line(const std::vector<double>& edges, int cycles)
{
    if (cycles < 1 || edges.size() < std::size_t(cycles + 1))
        throw MeasureError(std::to_string(edges.size()) + " edges, too few for a line over " +
                           std::to_string(cycles) + " cycles");
    for (int k = 0; k <= cycles; ++k) {
        if (!std::isfinite(edges[k]))
            throw MeasureError("edge " + std::to_string(k) + " is not a number");
        if (k > 0 && !(edges[k] > edges[k - 1]))
            throw MeasureError("edges do not rise at edge " + std::to_string(k));
    }
    return {edges[0], (edges[cycles] - edges[0]) / cycles};
}

double receiver_trip(const std::string& text, double coarse_step)
{
    Figures figures = Figures::parse(text, "receiver trip");
    double coarse = figures.get("coarse"), trip = figures.get("trip");
    if (!(coarse_step > 0) || !(std::fabs(trip - coarse) <= coarse_step))
        throw MeasureError("receiver trip " + std::to_string(trip) + " V lies more than a coarse step from " +
                           std::to_string(coarse) + " V");
    return trip;
}

// ============================================================================
// Ring phase noise
// ============================================================================
RingPhaseNoise ring_phase_noise(const RingNoise& noise, const std::vector<double>& offsets)
{
    if (noise.stages.empty())
        throw MeasureError("no ring stages");
    const auto& frequency = noise.frequency;
    for (const auto& stage : noise.stages) {
        if (stage.points.empty() || stage.count < 1)
            throw MeasureError("ring stage with no noise points");
        for (const auto& point : stage.points)
            if (point.p.size() != frequency.size() || point.n.size() != frequency.size() ||
                point.sum.size() != frequency.size())
                throw MeasureError("stage noise point with a short spectrum");
    }
    if (noise.bias_voltage.size() != frequency.size())
        throw MeasureError("bias noise with a short spectrum");

    // white: the 2x2 density at the top frequency, with the node sensitivities
    double white_sum = 0;
    for (const auto& stage : noise.stages) {
        std::vector<double> terms;
        for (const auto& point : stage.points) {
            double hp = stage.node.at(point.phase);
            double hn = stage.node.at(point.phase + pi);
            double wp = point.p.back(), wn = point.n.back();
            double cross = 0.5 * (point.sum.back() - wp - wn);
            terms.push_back(hp * hp * wp + hn * hn * wn + 2 * hp * hn * cross);
        }
        white_sum += stage.count * mean_of(terms);
    }

    RingPhaseNoise result;
    for (double f : offsets) {
        double omega = 2 * pi * f;
        result.white.push_back(white_sum / (2 * omega * omega));

        double flicker_sum = 0;
        for (const auto& stage : noise.stages) {
            std::vector<double> terms;
            for (const auto& point : stage.points) {
                double hp = stage.node.at(point.phase);
                double hn = stage.node.at(point.phase + pi);
                double fp = std::max(0.0, interpolate_log(frequency, point.p, f) - point.p.back());
                double fn = std::max(0.0, interpolate_log(frequency, point.n, f) - point.n.back());
                double fs = interpolate_log(frequency, point.sum, f) - point.sum.back();
                double sign = fs - fp - fn >= 0 ? 1.0 : -1.0;
                terms.push_back(hp * std::sqrt(fp) + sign * hn * std::sqrt(fn));
            }
            double mean = mean_of(terms);
            flicker_sum += stage.count * mean * mean;
        }
        result.flicker.push_back(flicker_sum / (2 * omega * omega));

        double bias = interpolate_log(frequency, noise.bias_voltage, f);
        result.bias.push_back(noise.bias_gain * noise.bias_gain * bias / (2 * f * f));
    }
    return result;
}

// ============================================================================
// Integration
// ============================================================================
double integrated_jitter(const std::vector<double>& frequency,
                         const std::vector<double>& phase_noise,
                         double carrier, double from, double to)
{
    if (frequency.size() < 2 || frequency.size() != phase_noise.size())
        throw MeasureError("phase noise table needs two or more points of equal length");
    if (!(carrier > 0) || !(from > 0) || !(to > from))
        throw MeasureError("integration needs a carrier and a rising band above zero");
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        if (!std::isfinite(frequency[i]) || !std::isfinite(phase_noise[i]) || phase_noise[i] < 0)
            throw MeasureError("phase noise table has a bad value at point " + std::to_string(i));
        if (i > 0 && !(frequency[i] > frequency[i - 1]))
            throw MeasureError("phase noise frequencies do not rise at point " + std::to_string(i));
    }
    if (from < frequency.front() || to > frequency.back())
        throw MeasureError("integration band lies outside the phase noise table");

    // one segment, power law where both ends are above zero
    auto value_at = [](double fa, double la, double fb, double lb, double f) {
        if (la > 0 && lb > 0)
            return la * std::pow(f / fa, std::log(lb / la) / std::log(fb / fa));
        return la + (lb - la) * (f - fa) / (fb - fa);
    };
    auto segment = [](double fa, double la, double fb, double lb) {
        if (la > 0 && lb > 0) {
            double slope = std::log(lb / la) / std::log(fb / fa);
            if (std::fabs(slope + 1) < 1e-9)
                return la * fa * std::log(fb / fa);
            return la * fa / (slope + 1) * (std::pow(fb / fa, slope + 1) - 1);
        }
        return 0.5 * (la + lb) * (fb - fa);
    };

    double area = 0;
    for (std::size_t i = 1; i < frequency.size(); ++i) {
        double fa = frequency[i - 1], fb = frequency[i];
        double la = phase_noise[i - 1], lb = phase_noise[i];
        double lo = std::max(fa, from), hi = std::min(fb, to);
        if (!(hi > lo))
            continue;
        area += segment(lo, value_at(fa, la, fb, lb, lo), hi, value_at(fa, la, fb, lb, hi));
    }
    return std::sqrt(2 * area) / (2 * pi * carrier);
}

double spot_phase_noise(const std::vector<double>& frequency, const std::vector<double>& phase_noise,
                        double offset)
{
    if (frequency.size() < 2 || frequency.size() != phase_noise.size())
        throw MeasureError("phase noise table needs two or more points of equal length");
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        if (!std::isfinite(frequency[i]) || !std::isfinite(phase_noise[i]))
            throw MeasureError("phase noise table has a bad value at point " + std::to_string(i));
        if (i > 0 && !(frequency[i] > frequency[i - 1]))
            throw MeasureError("phase noise frequencies do not rise at point " + std::to_string(i));
    }
    if (!(offset >= frequency.front() && offset <= frequency.back()))
        throw MeasureError("spot offset " + std::to_string(offset) + " Hz lies outside the phase noise table");
    return 10 * std::log10(interpolate_log(frequency, phase_noise, offset));
}

const std::vector<double>& spot_offsets()
{
    static const std::vector<double> offsets = {100e3, 1e6, 10e6};
    return offsets;
}

// ============================================================================
// Loop combination
// ============================================================================
PhaseNoiseTable loop_phase_noise(const LoopPoint& point, const LoopSources& sources)
{
    const std::size_t count = sources.frequency.size();
    if (sources.ring.size() != count || sources.pump.size() != count ||
        sources.reference.size() != count)
        throw MeasureError("noise sources of unequal length");
    const Filter& filter = point.filter;

    PhaseNoiseTable table;
    table.frequency = sources.frequency;
    for (std::size_t i = 0; i < count; ++i) {
        double f = sources.frequency[i];
        Complex s(0, 2 * pi * f);
        Complex error = error_transfer(point, f);
        Complex closed = closed_loop(point, f);
        Complex impedance = filter_transimpedance(filter, f);
        Complex to_phase = 2 * pi * point.kvco / s * error;    // rad per volt on vctrl

        table.ring.push_back(sources.ring[i] * std::norm(error));
        table.pump.push_back(sources.pump[i] * std::norm(impedance * to_phase) / 2);

        // R1 as a Norton current into cp_out; R3 through Y1 Z to vctrl
        Complex branch1 = s * filter.c1 / (1.0 + s * filter.r1 * filter.c1);
        Complex y1 = branch1 + s * filter.c2;
        double r1 = 4 * boltzmann * sources.temperature * filter.r1 * std::norm(branch1 * impedance);
        double r3 = 4 * boltzmann * sources.temperature * filter.r3 * std::norm(y1 * impedance);
        table.resistors.push_back((r1 + r3) * std::norm(to_phase) / 2);

        double reference_phase = 2 * pi * point.reference;
        table.reference.push_back(sources.reference[i] * reference_phase * reference_phase *
                                  std::norm(closed) / 2);

        table.total.push_back(table.ring.back() + table.pump.back() + table.resistors.back() +
                              table.reference.back());
    }
    return table;
}

// ============================================================================
// Decks
// ============================================================================
namespace {

std::string bits(int value, int count, const char* high, const char* low)
{
    std::string text;
    for (int bit = count - 1; bit >= 0; --bit)
        text += std::string(" ") + (((value >> bit) & 1) ? high : low);
    return text;
}

std::string deck_header(const Corner& corner, const std::string& title, bool cells)
{
    std::ostringstream deck;
    deck << "* " << title << ", corner " << corner.name << " (transistors)\n"
         << ".include " << corner.header << "\n"
         << ".include " << corner.netlist << "\n";
    if (cells)
        deck << ".include " << standard_cell_spice() << "\n";
    deck << "Vdd      vdd      0  {vdd}\n";
    return deck.str();
}

std::string noise_control(const std::vector<std::string>& runs)
{
    std::ostringstream text;
    text << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n";
    for (std::size_t i = 0; i < runs.size(); ++i)
        text << runs[i];
    text << ".endc\n.end\n";
    return text.str();
}

// One .noise analysis; its spectrum is plot noise(2k+1).
std::string noise_run(int index, const std::string& output, const std::string& input,
                      const std::string& vector, const std::string& table)
{
    std::ostringstream text;
    text << "noise " << output << " " << input << " dec 10 1e4 1e9\n"
         << "setplot noise" << 2 * index + 1 << "\n"
         << "wrdata " << table << " " << vector << "\n";
    return text.str();
}

// Frequencies of "dec 10 1e4 1e9".
std::vector<double> noise_grid()
{
    std::vector<double> grid;
    for (int i = 0; i <= 50; ++i)
        grid.push_back(1e4 * std::pow(10.0, i / 10.0));
    return grid;
}

// ---------------------------------------------------------------------------
// Ring on its own bias, both buffers and their loads
// ---------------------------------------------------------------------------
std::string ring_instance(int band, double vctrl)
{
    std::ostringstream text;
    text << "Vload    vdd_load 0  {vdd}\n"
         << "Vc       vc       0  " << vctrl << " ac 1\n"
         << "Xbias    vdd 0 vdd icp iamp iring ibuf bias\n"
         << "Xdcp     icp  icp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
         << "Xdamp    iamp iamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
         << "Xring    vc" << bits(band, 3, "vdd", "0") << " vdd 0 p n iring vdd 0 ring\n"
         << "Xfb      p n fb   ibuf vdd 0 cmos_buffer\n"
         << "Xpo      p n po   ibuf vdd 0 cmos_buffer\n"
         << "Xlf      fb 0 0 vdd_load vdd_load lf sky130_fd_sc_hd__inv_4\n"
         << "Xlp      po 0 0 vdd_load vdd_load lp sky130_fd_sc_hd__inv_4\n"
         << "Cwf      fb 0 10f\n"
         << "Cwp      po 0 10f\n";
    return text.str();
}

const std::vector<std::string> ring_columns = {"v(p)", "v(n)", "v(xring.p1)", "v(xring.n1)",
                                               "v(xring.p2)", "v(xring.n2)", "v(xring.nbias)"};

std::string ring_transient(const Corner& corner, int band, double vctrl, double stop,
                           const std::string& sources, const std::string& table)
{
    // A stop half a step past the grid ended the pilot of band 4 at tt with
    // "timestep too small", so the stop is rounded up to a whole step.
    stop = std::ceil(stop / time_step - 1e-6) * time_step;
    std::ostringstream deck;
    deck << deck_header(corner, "scuclk ring impulse sensitivity", true)
         << ring_instance(band, vctrl)
         << "* start-up nudge from the balanced operating point\n"
         << "Istart   0 p pwl(0 0 0.1n 0 0.11n 50u 0.15n 50u 0.16n 0)\n"
         << sources
         // KLU only in transients: it breaks .noise
         << ".option method=trap reltol=1e-4 klu\n.save";
    for (const auto& column : ring_columns)
        deck << " " << column;
    deck << "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
         << "tran " << time_step << " " << stop << " 0 " << time_step << "\n"
         << "wrdata " << table;
    for (const auto& column : ring_columns)
        deck << " " << column;
    deck << "\n.endc\n.end\n";
    return deck.str();
}

std::vector<double> differential_edges(const Table& table)
{
    const auto& p = table.column("v(p)");
    const auto& n = table.column("v(n)");
    std::vector<double> difference(p.size());
    for (std::size_t i = 0; i < p.size(); ++i)
        difference[i] = p[i] - n[i];
    return crossings(table.time(), difference, 0, Edge::rising);
}

std::vector<double> edges_between(const std::vector<double>& edges, double from, double to)
{
    std::vector<double> result;
    for (double t : edges)
        if (t >= from && t < to)
            result.push_back(t);
    return result;
}

// Kicked nodes: an inner stage's output, standing for stages 1 and 2, and
// the ring's output, which also carries both buffers. Each is held for
// .noise at its stage's inputs and outputs (inp, inn, outp, outn).
struct KickedStage {
    const char* node;
    int count;
    std::array<const char*, 4> columns;
};
const std::array<KickedStage, 2> kicked_stages = {{
    {"xring.p1", 2, {"v(n)", "v(p)", "v(xring.p1)", "v(xring.n1)"}},
    {"p",        1, {"v(xring.p2)", "v(xring.n2)", "v(p)", "v(n)"}},
}};

struct RingRuns {
    std::vector<StageModel> stages;
    std::vector<std::vector<std::array<double, 5>>> held;   // inp inn outp outn nbias
    double bias_gain = 0;
    double frequency = 0;
    std::string slip;                                        // log line
};

RingRuns ring_runs(const Corner& corner, int band, double vctrl, double carrier)
{
    const std::string folder = corner.folder + "/";

    // A short pilot gives the settled period, and the kick times follow
    // from it, so that the free and the kicked runs can go side by side.
    // The ring is settled at settle_time, and a free run that leaves the
    // pilot's line by 5% of a period is refused. The line cannot stand in
    // for the free run, because at ss the free ring's edges leave it by
    // 2.5 ps over 100 cycles, which moved the sensitivity's mean by a
    // quarter. The pilot and the first kicked run hold one slot between
    // them.
    const int pilot_cycles = 8;
    const double pilot_stop = settle_time + (pilot_cycles + 2) * 1.12 / carrier;
    const int stage_count = int(kicked_stages.size());
    const int phases = kick_count / stage_count;
    const int span = phases * kick_spacing;
    EdgeLine pilot;
    std::vector<std::vector<Kick>> kicks(stage_count);
    double kicks_end = 0, step_start = 0, stop = 0;
    auto kicked_name = [](int s) { return "jitter_ring_kicked" + std::to_string(s); };

    // The free run needs no kick time, so it starts with the pilot and runs
    // past the latest stop that the pilot's period can give.
    // The frequency after the bias step is judged over the window less a
    // period, which leaves band 7 fewer than three edges in 10 ns, so a slow
    // ring gets eight of its periods.
    const double window = std::max(bias_window, 8 * 1.12 / carrier);
    const double free_stop = settle_time + (span + 4) * 1.12 / carrier + bias_settle + window;
    std::vector<std::future<void>> side_runs;
    side_runs.push_back(std::async(std::launch::async, [&] {
        PriorityScope scope(Priority::critical);
        run_deck(corner, "jitter_ring_free",
                 ring_transient(corner, band, vctrl, free_stop, "", "jitter_ring_free.txt"));
    }));
    run_in_slot(Priority::critical, [&] {
        run_deck(corner, "jitter_ring_pilot",
                 ring_transient(corner, band, vctrl, pilot_stop, "", "jitter_ring_pilot.txt"));
        pilot = edge_line(edges_between(differential_edges(Table::read(folder + "jitter_ring_pilot.txt")),
                                        settle_time, pilot_stop),
                          pilot_cycles);

        // Each kicked node has a run of its own, with its kicks at spread
        // phases, one every kick_spacing cycles. The first carries the bias
        // step after its kicks, and the second stops before it.
        const double amplitude = kick_charge / (kick_flat + kick_rise);
        std::vector<std::string> sources(stage_count);
        for (int s = 0; s < stage_count; ++s) {
            std::ostringstream pwl;
            pwl << "Ikick" << s << "   0 " << kicked_stages[s].node << " pwl(0 0";
            for (int j = 0; j < phases; ++j) {
                double start = pilot.at(1 + j * kick_spacing) + (j + 0.5) / phases * pilot.period -
                               kick_flat / 2 - kick_rise;
                pwl << "\n+ " << start << " 0 " << start + kick_rise << " " << amplitude << " "
                    << start + kick_rise + kick_flat << " " << amplitude << " "
                    << start + 2 * kick_rise + kick_flat << " 0";
                kicks[s].push_back({start + kick_rise + kick_flat / 2, kick_charge, 0, s});
            }
            sources[s] = pwl.str() + ")\n";
        }
        kicks_end = pilot.at(1 + span);
        step_start = kicks_end + 2.5 * pilot.period;
        stop = step_start + bias_settle + window;
        if (stop > free_stop)
            throw MeasureError("ring period from the pilot is more than 10% above the carrier's");
        std::ostringstream step;
        step << "Ibias    0 xring.nbias pwl(0 0 " << step_start << " 0 " << step_start + 1e-9 << " "
             << bias_injection << ")\n";
        sources[0] += step.str();

        for (int s = 1; s < stage_count; ++s)
            side_runs.push_back(std::async(std::launch::async, [&, s, source = sources[s]] {
                run_in_slot(Priority::critical, [&] {
                    open_filler_slots();
                    run_deck(corner, kicked_name(s),
                             ring_transient(corner, band, vctrl, step_start, source, kicked_name(s) + ".txt"));
                });
            }));
        run_deck(corner, kicked_name(0),
                 ring_transient(corner, band, vctrl, stop, sources[0], kicked_name(0) + ".txt"));
    });
    for (auto& done : side_runs)
        done.get();

    Table free_run = Table::read(folder + "jitter_ring_free.txt");
    auto free_edges = differential_edges(free_run);
    auto settled = edges_between(free_edges, settle_time, stop);
    if (settled.size() < std::size_t(span + 4))
        throw MeasureError("free ring run has " + std::to_string(settled.size()) +
                           " settled edges, too few for the kicks");
    double period = (settled[pilot_cycles] - settled[0]) / pilot_cycles;
    double slip = settled[span] - pilot.at(span);
    if (!(std::fabs(slip) < 0.05 * period))
        throw MeasureError("free ring run left its pilot's period by " + std::to_string(slip * 1e12) +
                           " ps over the kicks");
    char slip_line[120];
    std::snprintf(slip_line, sizeof slip_line, "jitter: free ring %.3f ps from its pilot's line at the last kick",
                  slip * 1e12);

    std::vector<Table> kicked_runs;
    std::vector<std::vector<double>> kicked_edges;
    for (int s = 0; s < stage_count; ++s) {
        kicked_runs.push_back(Table::read(folder + kicked_name(s) + ".txt"));
        kicked_edges.push_back(differential_edges(kicked_runs.back()));
    }

    // Voltage step of each kick across its pulse. The runs differ by the
    // phase the earlier kicks left, so the difference is taken at both ends.
    for (int s = 0; s < stage_count; ++s) {
        const Table& kicked_run = kicked_runs[s];
        const std::string column = std::string("v(") + kicked_stages[s].node + ")";
        for (auto& kick : kicks[s]) {
            auto difference = [&](double t) {
                return interpolate(kicked_run.time(), kicked_run.column(column), t) -
                       interpolate(free_run.time(), free_run.column(column), t);
            };
            double half = kick_flat / 2 + kick_rise;
            kick.step = difference(kick.time + half) - difference(kick.time - half);
        }
    }

    RingRuns runs;
    runs.frequency = 1 / period;
    runs.slip = slip_line;
    // the last kick is judged two and three cycles on, as the kicks before it
    auto judged_free = edges_between(free_edges, settle_time, kicks_end + 1.5 * period);
    double origin = settled[span - 1];
    for (int s = 0; s < stage_count; ++s) {
        const KickedStage& kicked = kicked_stages[s];
        StageModel stage;
        stage.count = kicked.count;
        auto judged_kicked = edges_between(kicked_edges[s], settle_time - period / 2, kicks_end + 2 * period);
        stage.node = impulse_sensitivity(judged_free, judged_kicked, kicks[s], s);

        // node swing over the last kick window
        const auto& node_voltage = free_run.column(std::string("v(") + kicked.node + ")");
        double low = 1e9, high = -1e9;
        for (std::size_t i = 0; i < free_run.rows(); ++i) {
            double t = free_run.time()[i];
            if (t >= settled[span - 2] && t < kicks_end) {
                low = std::min(low, node_voltage[i]);
                high = std::max(high, node_voltage[i]);
            }
        }
        stage.node.amplitude = (high - low) / 2;

        // bias points over one settled cycle
        std::vector<std::array<double, 5>> held;
        for (int j = 0; j < bias_points; ++j) {
            double t = origin + (j + 0.5) / bias_points * period;
            StageNoise point;
            point.phase = 2 * pi * (j + 0.5) / bias_points;
            std::array<double, 5> voltages{};
            for (std::size_t c = 0; c < kicked.columns.size(); ++c)
                voltages[c] = interpolate(free_run.time(), free_run.column(kicked.columns[c]), t);
            voltages[4] = interpolate(free_run.time(), free_run.column("v(xring.nbias)"), t);
            stage.points.push_back(point);
            held.push_back(voltages);
        }
        runs.stages.push_back(stage);
        runs.held.push_back(held);
    }

    // tails' gate: frequency per volt from the injected step
    double from = step_start + bias_settle, to = stop - period;
    const Table& stepped_run = kicked_runs.front();
    auto free_window = edges_between(free_edges, from, to);
    auto kicked_window = edges_between(kicked_edges.front(), from, to);
    double gate_free = time_average(free_run.time(), free_run.column("v(xring.nbias)"), from, to);
    double gate_kicked = time_average(stepped_run.time(), stepped_run.column("v(xring.nbias)"), from, to);
    if (free_window.size() < 3 || kicked_window.size() < 3 || !(gate_kicked > gate_free))
        throw MeasureError("bias step gave no usable frequency or gate move");
    runs.bias_gain = (mean_frequency(kicked_window) - mean_frequency(free_window)) /
                     (gate_kicked - gate_free);
    return runs;
}

// ---------------------------------------------------------------------------
// One stage held at the bias points
// ---------------------------------------------------------------------------
void stage_noise(const Corner& corner, RingRuns& runs, std::vector<double>& frequency)
{
    // The netlist under test may be an extracted ring, flat and without
    // ring_stage, so the stage comes from the schematic. The held points
    // still come from the ring of the netlist under test.
    const std::string schematic = corner.root + "/spice/ring.spice";
    std::ostringstream deck;
    deck << "* scuclk ring stage noise at points of the cycle, corner " << corner.name
         << " (transistors, ring_stage of the schematic)\n"
         << ".include " << corner.header << "\n"
         << read_subcircuit(schematic, "ring_stage")
         << "Vdd      vdd      0  {vdd}\n"
         << "Vinp     inp     0  0 ac 1\n"
         << "Vinn     inn     0  0\n"
         << "Vgate    nbias   0  0\n"
         << "Vholdp   outp    0  0\n"
         << "Vholdn   outn    0  0\n"
         << "Hp       sense_p 0     Vholdp 1\n"
         << "Hn       sense_n 0     Vholdn 1\n"
         << "Hsum1    sum_mid 0     Vholdp 1\n"
         << "Hsum2    sense_s sum_mid Vholdn 1\n"
         << "Xstage   inp inn outp outn nbias vdd 0 ring_stage\n";

    std::vector<std::string> runs_text;
    int index = 0;
    auto table = [](std::size_t s, std::size_t j, const char* name) {
        return "jitter_stage" + std::to_string(s) + "_" + std::to_string(j) + "_" + name + ".txt";
    };
    for (std::size_t s = 0; s < runs.held.size(); ++s)
        for (std::size_t j = 0; j < runs.held[s].size(); ++j) {
            const auto& v = runs.held[s][j];
            std::ostringstream alter;
            alter << "alter Vinp dc = " << v[0] << "\nalter Vinn dc = " << v[1]
                  << "\nalter Vholdp dc = " << v[2] << "\nalter Vholdn dc = " << v[3]
                  << "\nalter Vgate dc = " << v[4] << "\n";
            runs_text.push_back(alter.str());
            for (const char* name : {"p", "n", "s"})
                runs_text.push_back(noise_run(index++, std::string("v(sense_") + name + ")", "Vinp",
                                              "onoise_spectrum", table(s, j, name)));
        }
    deck << noise_control(runs_text);
    run_deck(corner, "jitter_stage", deck.str());
    frequency = noise_grid();

    for (std::size_t s = 0; s < runs.stages.size(); ++s)
        for (std::size_t j = 0; j < runs.stages[s].points.size(); ++j) {
            auto read = [&](const char* name) {
                return read_noise_density(corner.folder + "/" + table(s, j, name), frequency);
            };
            auto& point = runs.stages[s].points[j];
            point.p = read("p");
            point.n = read("n");
            point.sum = read("s");
        }
}

// ngspice makes the body of res_xhigh_po (XRF) a behavioural source, which
// is noiseless unless enable_noisy_r is set before the deck is read. Lone
// resistors of XRF's and XRVI's size in the same run must give 4kT R, so a
// run in which either kind lost its thermal noise fails.
struct BiasNoise {
    std::vector<double> voltage;   // V^2/Hz on the tails' gate
    std::string log;               // the lone resistors against 4kT R
};

BiasNoise bias_noise(const Corner& corner, int band, double vctrl, const std::vector<double>& frequency)
{
    std::ostringstream deck;
    deck << deck_header(corner, "scuclk ring bias noise at the tails' gate", true)
         << ring_instance(band, vctrl)
         << "Xlone_x  lone_x   0  0  sky130_fd_pr__res_xhigh_po w=0.35 l=54.3\n"
         << "Ilone_x  0  lone_x   0 ac 1\n"
         << "Xlone_h  lone_h   0  0  sky130_fd_pr__res_high_po w=0.69 l=16\n"
         << "Ilone_h  0  lone_h   0 ac 1\n"
         << noise_control({noise_run(0, "v(xring.nbias)", "Vc", "onoise_spectrum", "jitter_bias.txt"),
                           noise_run(1, "v(lone_x)", "Ilone_x", "onoise_spectrum inoise_spectrum",
                                     "jitter_lone_xhigh.txt"),
                           noise_run(2, "v(lone_h)", "Ilone_h", "onoise_spectrum inoise_spectrum",
                                     "jitter_lone_high.txt")});
    run_deck(corner, "jitter_bias", deck.str(), {"enable_noisy_r"});

    double ratios[2];
    const char* tables[2] = {"jitter_lone_xhigh.txt", "jitter_lone_high.txt"};
    for (int k = 0; k < 2; ++k) {
        const std::string path = corner.folder + "/" + tables[k];
        try {
            ratios[k] = lone_resistor_noise(Table::read(path), corner.temp + 273.15);
        } catch (const MeasureError& error) {
            throw MeasureError(path + ": " + error.what());
        }
    }
    BiasNoise result;
    result.voltage = read_noise_density(corner.folder + "/jitter_bias.txt", frequency);
    char line[160];
    std::snprintf(line, sizeof line,
                  "jitter: lone res_xhigh_po and res_high_po give %.4f and %.4f of 4kT R in the bias .noise run",
                  ratios[0], ratios[1]);
    result.log = line;
    return result;
}

// ---------------------------------------------------------------------------
// Pump output noise, both sources on and both off
// ---------------------------------------------------------------------------
struct PumpNoise {
    std::vector<double> on, off;
};

PumpNoise pump_noise(const Corner& corner, double vctrl, int code,
                     const std::vector<double>& frequency)
{
    std::ostringstream deck;
    deck << deck_header(corner, "scuclk pump output noise", false)
         << "Vup      up      0  {vdd}\n"
         << "Vupb     upb     0  0\n"
         << "Vdn      dn      0  {vdd}\n"
         << "Vdnb     dnb     0  0\n"
         << "Vhold    cp_out  0  " << vctrl << " ac 1\n"
         << "Vc1      c1_top  0  " << vctrl << "\n"
         << "Hsense   sense   0  Vhold 1\n"
         << "Xbias    vdd 0 vdd icp iamp iring ibuf bias\n"
         << "Xdring   iring iring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
         << "Xdbuf    ibuf  ibuf  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
         << "Xpump    up upb dn dnb" << bits(code, 4, "vdd", "0")
         << " 0 0 0 vdd cp_out c1_top icp iamp vdd 0 charge_pump\n";
    std::string off = "alter Vup dc = 0\nalter Vdn dc = 0\nalter Vupb dc = " +
                      std::to_string(corner.vdd) + "\nalter Vdnb dc = " +
                      std::to_string(corner.vdd) + "\n";
    deck << noise_control({noise_run(0, "v(sense)", "Vhold", "onoise_spectrum", "jitter_pump_on.txt"),
                           off,
                           noise_run(1, "v(sense)", "Vhold", "onoise_spectrum", "jitter_pump_off.txt")});
    run_deck(corner, "jitter_pump", deck.str());

    PumpNoise result;
    result.on = read_noise_density(corner.folder + "/jitter_pump_on.txt", frequency);
    result.off = read_noise_density(corner.folder + "/jitter_pump_off.txt", frequency);
    return result;
}

// ---------------------------------------------------------------------------
// Detector input stages at their trip points, and the feedback edge
// ---------------------------------------------------------------------------
// Input-referred white density, V^2/Hz, of one detector input stage with its
// input held where its first inverter's output crosses half the supply. The
// trip is found by a coarse sweep over the supply and a fine one around its
// crossing: every DC point of the detector needs gmin stepping, so a single
// fine sweep over the supply costs about a minute.
double receiver_noise(const Corner& corner, const std::string& input, const std::string& inner)
{
    const std::string stem = "jitter_" + input + "_receiver";
    const std::string node = "v(xpfd." + inner + ")";
    std::ostringstream deck;
    deck << deck_header(corner, "scuclk detector " + input + " receiver noise", false)
         << "Vsource  source  0  0 ac 1\n"
         << "Rsource  source  drive " << reference_source << "\n"
         << "Vother   other   0  0\n"
         << "Xpfd     " << (input == "ref" ? "drive other" : "other drive")
         << " up upb dn dnb vdd 0 pfd\n"
         << "Cwire    drive   0  50f\n"
         << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
         << "dc Vsource 0 " << corner.vdd << " " << trip_coarse_step << "\n"
         << "meas dc coarse when " << node << "=" << corner.vdd / 2 << " fall=1\n"
         << "echo \"coarse = $&coarse\" > " << stem << "_trip.txt\n"
         << "let from = coarse - " << trip_coarse_step << "\n"
         << "let to = coarse + " << trip_coarse_step << "\n"
         << "dc Vsource $&from $&to " << trip_fine_step << "\n"
         << "meas dc trip when " << node << "=" << corner.vdd / 2 << " fall=1\n"
         << "echo \"trip = $&trip\" >> " << stem << "_trip.txt\n"
         << "alter Vsource dc = $&trip\n"
         << "noise " << node << " Vsource dec 10 1e7 1e8\n"
         << "setplot previous\n"
         << "wrdata " << stem << ".txt inoise_spectrum\n"
         << ".endc\n.end\n";
    run_deck(corner, stem, deck.str());
    std::ifstream trip_file(corner.folder + "/" + stem + "_trip.txt");
    std::stringstream trip_text;
    trip_text << trip_file.rdbuf();
    receiver_trip(trip_text.str(), trip_coarse_step);
    Table table = Table::read(corner.folder + "/" + stem + ".txt");
    double density = table.column("inoise_spectrum").back();
    if (!(density > 0))
        throw MeasureError(input + " receiver noise is not above zero");
    return density * density;
}

// 10-90 rise time of the feedback divider's output into the detector.
double feedback_edge(const Corner& corner, int n, double clock)
{
    std::ostringstream deck;
    double period = 1 / clock;
    double width = period / 2 - divider_edge;
    // the first output rise comes about 0.8 N cycles after the start
    double stop = 2.4 * n * period;
    deck << deck_header(corner, "scuclk feedback divider edge", true)
         << "Vclock   source  0  pulse(0 {vdd} 0 " << divider_edge << " "
         << divider_edge << " " << width << " " << period << ")\n"
         << "Rclock   source  drive 100\n"
         << "Xdrive   drive 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4\n"
         << "Xdiv     clk" << bits(n, 5, "vdd", "0") << " fb vdd 0 feedback_divider\n"
         << "Xpfd     0 fb up upb dn dnb vdd 0 pfd\n"
         << "Cwfb     fb 0 5f\n"
         << ".option method=trap klu\n.save v(fb)\n"
         << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
         << "tran " << time_step << " " << stop << " 0 " << time_step << " uic\n"
         << "wrdata jitter_divider.txt v(fb)\n.endc\n.end\n";
    run_deck(corner, "jitter_divider", deck.str());
    Table table = Table::read(corner.folder + "/jitter_divider.txt");
    auto low = crossings(table.time(), table.column("v(fb)"), 0.1 * corner.vdd, Edge::rising);
    auto high = crossings(table.time(), table.column("v(fb)"), 0.9 * corner.vdd, Edge::rising);
    std::vector<double> rises;
    for (double t : low) {
        if (t < 0.5 * n * period)
            continue;
        auto next = std::upper_bound(high.begin(), high.end(), t);
        if (next != high.end() && *next - t < period)
            rises.push_back(*next - t);
    }
    if (rises.size() < 2)
        throw MeasureError("feedback divider gave fewer than two full rising edges");
    return mean_of(rises);
}

void write_sensitivity(const std::string& path, const std::vector<StageModel>& stages)
{
    std::ofstream file(path);
    file << "# impulse sensitivity from kicks (transistors), one block a kicked node\n";
    for (std::size_t s = 0; s < stages.size(); ++s) {
        const Sensitivity& node = stages[s].node;
        file << "# node " << kicked_stages[s].node << ", qmax " << node.qmax() << " C, "
             << "C " << node.capacitance << " F\nphase_rad per_charge_rad_per_c gamma\n";
        for (std::size_t i = 0; i < node.phase.size(); ++i)
            file << node.phase[i] << " " << node.per_charge[i] << " "
                 << node.per_charge[i] * node.qmax() << "\n";
    }
    if (!file)
        throw MeasureError("cannot write " + path);
}

}  // namespace

// ============================================================================
// Estimate at a corner
// ============================================================================
ReferenceNoise reference_noise(const Corner& corner, int ndiv, double carrier)
{
    // three runs at the caller's priority, side by side
    const Priority priority = thread_priority();
    auto side = [&](auto run) {
        return std::async(std::launch::async, [&, run] {
            PriorityScope scope(priority);
            return run();
        });
    };
    auto ref = side([&] { return receiver_noise(corner, "ref", "ref_bar"); });
    auto fb = side([&] { return receiver_noise(corner, "fb", "fb_bar"); });
    auto edge = side([&] { return feedback_edge(corner, ndiv, carrier); });
    ReferenceNoise result;
    result.ref_density = ref.get();
    result.fb_density = fb.get();
    result.fb_rise = edge.get();
    return result;
}

JitterRuns run_jitter_decks(const Corner& corner, int band, double vctrl, int code, double carrier)
{
    PriorityScope scope(Priority::critical);
    JitterRuns result;
    result.band = band;
    result.vctrl = vctrl;
    result.code = code;
    result.carrier = carrier;

    auto others = std::async(std::launch::async, [&] {
        PriorityScope inner(Priority::normal);
        const std::vector<double> grid = noise_grid();
        BiasNoise bias = bias_noise(corner, band, vctrl, grid);
        result.ring.bias_voltage = bias.voltage;
        result.bias_log = bias.log;
        PumpNoise pump = pump_noise(corner, vctrl, code, grid);
        result.pump_on = pump.on;
        result.pump_off = pump.off;
    });
    RingRuns runs = ring_runs(corner, band, vctrl, carrier);
    {
        PriorityScope inner(Priority::normal);
        stage_noise(corner, runs, result.ring.frequency);
    }
    others.get();
    result.ring.stages = runs.stages;
    result.ring.bias_gain = runs.bias_gain;
    result.ring_frequency = runs.frequency;
    result.log = runs.slip;
    return result;
}

JitterEstimate combine_jitter(const Corner& corner, const LoopPoint& point, const JitterRuns& runs,
                              const ReferenceNoise& reference)
{
    JitterEstimate estimate;
    estimate.carrier = point.n * point.reference;
    if (std::fabs(runs.carrier / estimate.carrier - 1) > 1e-9)
        throw MeasureError("jitter decks were run for another carrier");
    const RingNoise& ring = runs.ring;
    std::printf("%s\n%s\n", runs.log.c_str(), runs.bias_log.c_str());
    std::printf("jitter: stage .noise on ring_stage of the schematic %s/spice/ring.spice, held at points of "
                "the ring in %s\n", corner.root.c_str(), corner.netlist.c_str());
    std::printf("jitter: ring %.2f MHz alone, band %d, vctrl %.4f V, %.3g Hz/V on the tails' gate\n",
                runs.ring_frequency / 1e6, runs.band, runs.vctrl, ring.bias_gain);
    for (std::size_t s = 0; s < ring.stages.size(); ++s) {
        const Sensitivity& node = ring.stages[s].node;
        std::printf("jitter: node %s, qmax %.3g C, Gamma rms %.3f, Gamma dc %.3f\n",
                    kicked_stages[s].node, node.qmax(), node.rms() * node.qmax(),
                    node.mean() * node.qmax());
    }
    write_sensitivity(corner.folder + "/jitter_isf.txt", ring.stages);

    std::vector<double> offsets;
    for (double f : ring.frequency)
        if (f <= table_to * 1.0001)
            offsets.push_back(f);
    estimate.ring_free = ring_phase_noise(ring, offsets);

    // pump, on for the reset pulse
    const double duty = point.pfd_reset * point.reference;
    if (!(duty > 0 && duty < 1))
        throw MeasureError("detector reset pulse gives a pump duty of " + std::to_string(duty));

    // detector inputs and the feedback edge
    const double ref_density = reference.ref_density, fb_density = reference.fb_density,
                 fb_rise = reference.fb_rise;
    double swing = 0.8 * corner.vdd;
    double edge_variance = ref_density * reference_edge / (2 * swing * swing) +
                           fb_density * fb_rise / (2 * swing * swing);
    std::printf("jitter: reference side %.3f ps rms an edge (fb rise %.1f ps)\n",
                std::sqrt(edge_variance) * 1e12, fb_rise * 1e12);

    LoopSources sources;
    sources.frequency = offsets;
    sources.temperature = corner.temp + 273.15;
    auto pump_on = gated_density(ring.frequency, runs.pump_on, duty, point.reference, offsets, true);
    auto pump_off = gated_density(ring.frequency, runs.pump_off, duty, point.reference, offsets, false);
    for (std::size_t i = 0; i < offsets.size(); ++i) {
        sources.ring.push_back(estimate.ring_free.white[i] + estimate.ring_free.flicker[i] +
                               estimate.ring_free.bias[i]);
        sources.pump.push_back(pump_on[i] + pump_off[i]);
        sources.reference.push_back(2 * edge_variance / point.reference);
    }

    estimate.table = loop_phase_noise(point, sources);
    const auto& t = estimate.table;
    auto integrate = [&](const std::vector<double>& l) {
        return integrated_jitter(t.frequency, l, estimate.carrier, jitter_from, jitter_to);
    };
    estimate.total = integrate(t.total);
    estimate.ring = integrate(t.ring);
    estimate.pump = integrate(t.pump);
    estimate.resistors = integrate(t.resistors);
    estimate.reference = integrate(t.reference);

    // the ring's parts, each through the same loop suppression
    std::vector<double> white, flicker, bias;
    for (std::size_t i = 0; i < offsets.size(); ++i) {
        double suppression = t.ring[i] / sources.ring[i];
        white.push_back(estimate.ring_free.white[i] * suppression);
        flicker.push_back(estimate.ring_free.flicker[i] * suppression);
        bias.push_back(estimate.ring_free.bias[i] * suppression);
    }
    estimate.ring_white = integrate(white);
    estimate.ring_flicker = integrate(flicker);
    estimate.ring_bias = integrate(bias);
    const Sensitivity& inner = ring.stages.front().node;
    const Sensitivity& output = ring.stages.back().node;
    estimate.isf_rms = inner.rms() * inner.qmax();
    estimate.isf_mean = inner.mean() * inner.qmax();
    estimate.qmax = inner.qmax();
    estimate.output_isf_rms = output.rms() * output.qmax();
    estimate.output_isf_mean = output.mean() * output.qmax();
    estimate.output_qmax = output.qmax();
    estimate.bias_gain = ring.bias_gain;
    return estimate;
}

void print_jitter(const JitterEstimate& estimate)
{
    std::printf("jitter (model, estimate from the impulse sensitivity function and .noise, "
                "10 kHz to 20 MHz at %.0f MHz)\n", estimate.carrier / 1e6);
    std::printf("jitter_ps = %.3f\n", estimate.total * 1e12);
    std::printf("jitter_ring_ps = %.3f\n", estimate.ring * 1e12);
    std::printf("jitter_pump_ps = %.3f\n", estimate.pump * 1e12);
    std::printf("jitter_resistors_ps = %.3f\n", estimate.resistors * 1e12);
    std::printf("jitter_reference_ps = %.3f\n", estimate.reference * 1e12);
    std::printf("jitter_ring_white_ps = %.3f\n", estimate.ring_white * 1e12);
    std::printf("jitter_ring_flicker_ps = %.3f\n", estimate.ring_flicker * 1e12);
    std::printf("jitter_ring_bias_ps = %.3f\n", estimate.ring_bias * 1e12);
    std::printf("ring_isf_rms = %.4f\n", estimate.isf_rms);
    std::printf("ring_isf_dc = %.4f\n", estimate.isf_mean);
    std::printf("ring_output_isf_rms = %.4f\n", estimate.output_isf_rms);
}

namespace {

std::string offset_name(double offset)
{
    char text[16];
    if (offset >= 1e6)
        std::snprintf(text, sizeof text, "%.0fmhz", offset / 1e6);
    else
        std::snprintf(text, sizeof text, "%.0fkhz", offset / 1e3);
    return text;
}

}  // namespace

void print_spot_noise(const JitterEstimate& estimate)
{
    const auto& t = estimate.table;
    std::vector<double> free;
    for (std::size_t i = 0; i < t.frequency.size(); ++i)
        free.push_back(estimate.ring_free.white[i] + estimate.ring_free.flicker[i] + estimate.ring_free.bias[i]);
    std::printf("phase noise at %.0f MHz, dBc/Hz (model, estimate from the impulse sensitivity function and "
                ".noise): the free ring and the locked output\n", estimate.carrier / 1e6);
    for (double offset : spot_offsets())
        std::printf("pn_ring_%s_dbc = %.2f\n", offset_name(offset).c_str(),
                    spot_phase_noise(t.frequency, free, offset));
    for (double offset : spot_offsets())
        std::printf("pn_locked_%s_dbc = %.2f\n", offset_name(offset).c_str(),
                    spot_phase_noise(t.frequency, t.total, offset));
}

FreeRingNoise free_ring_noise(const Corner& corner, int band, double vctrl, double carrier)
{
    FreeRingNoise result;
    result.band = band;
    result.vctrl = vctrl;
    RingNoise ring;
    auto bias = std::async(std::launch::async, [&, priority = thread_priority()] {
        PriorityScope scope(priority);
        return bias_noise(corner, band, vctrl, noise_grid()).voltage;
    });
    RingRuns runs = ring_runs(corner, band, vctrl, carrier);
    stage_noise(corner, runs, ring.frequency);
    ring.bias_voltage = bias.get();
    ring.stages = runs.stages;
    ring.bias_gain = runs.bias_gain;
    result.frequency = runs.frequency;
    for (double f : ring.frequency)
        if (f <= table_to * 1.0001)
            result.offsets.push_back(f);
    result.noise = ring_phase_noise(ring, result.offsets);
    return result;
}

void write_phase_noise(const std::string& path, const JitterEstimate& estimate,
                       const std::string& origin)
{
    std::ofstream file(path);
    if (!file)
        throw MeasureError("cannot write " + path);
    const auto& t = estimate.table;
    auto db = [](double value) { return value > 0 ? 10 * std::log10(value) : -400.0; };
    file << "# phase noise by source at " << estimate.carrier / 1e6 << " MHz, dBc/Hz (model, "
         << "estimate from the impulse sensitivity function and .noise), " << origin << "\n"
         << "# jitter_ps " << estimate.total * 1e12 << "\n"
         << "offset_hz ring_free ring pump resistors reference total ring_white ring_flicker "
            "ring_bias\n";
    for (std::size_t i = 0; i < t.frequency.size(); ++i) {
        double free = estimate.ring_free.white[i] + estimate.ring_free.flicker[i] +
                      estimate.ring_free.bias[i];
        file << t.frequency[i] << " " << db(free) << " " << db(t.ring[i]) << " " << db(t.pump[i])
             << " " << db(t.resistors[i]) << " " << db(t.reference[i]) << " " << db(t.total[i])
             << " " << db(estimate.ring_free.white[i]) << " " << db(estimate.ring_free.flicker[i])
             << " " << db(estimate.ring_free.bias[i]) << "\n";
    }
    if (!file)
        throw MeasureError("cannot write " + path);
}

}  // namespace scuclk::model
