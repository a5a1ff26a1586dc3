// -----------------------------------------------------------------------------
// ring_table.cpp -- ring tuning table from transistor runs
// -----------------------------------------------------------------------------
#include "ring_table.hpp"
#include "run_slots.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <future>
#include <map>
#include <set>
#include <sstream>

namespace scuclk::model {

namespace {

// ============================================================================
// Run sizing
// ============================================================================
constexpr double steps_a_cycle     = 50;
constexpr int    measured_cycles   = 4;
constexpr int    settling_cycles   = 4;
constexpr double start_time        = 0.2e-9;  // end of the start pulse
constexpr double band_step         = 1.20;    // frequency ratio of adjacent bands
constexpr double first_band_guess  = 1.1e9;   // band 0 at 0.40 V, typical
constexpr double estimate_margin   = 1.35;    // rerun a point whose estimate is further off
constexpr double neighbour_margin  = 1.10;    // run length over an estimate from a measured band
constexpr double step_margin       = 1.08;    // time step over the estimate, and the rerun limit
constexpr double settled_share     = 0.002;   // halves of the measured span
constexpr int    band_attempts     = 3;

double settle_time(const RingPoint& point)
{
    return point.stretch * (start_time + settling_cycles / point.estimate);
}

// An estimate taken from the faster band at the same control is good to a
// few percent, and a first guess only to estimate_margin.
double stop_time(const RingPoint& point, bool measured_estimate)
{
    double margin = measured_estimate ? neighbour_margin : estimate_margin;
    return settle_time(point) + (measured_cycles * margin + 1) / point.estimate;
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// ============================================================================
// Deck of a group of points
// ============================================================================
// The ring starts from its balanced DC point with a short current pulse into
// p, so neither the bias block nor the V-to-I needs a start-up, and it is
// settled about four cycles on. A start with one output forced high in the
// operating point drifts by 0.7% over its first 40 ns (band 3, ff) and
// settles 0.3% below the balanced start.
std::string points_head(const Corner& corner, double temp, const std::string& group, const RingPoint& first,
                        bool outputs = false)
{
    const double first_supply = first.supply;
    const int first_band = first.band;
    std::ostringstream deck;
    deck << "* ring tuning points, " << group << ", corner " << corner.name
         << " at " << number(temp) << " C (transistors)\n"
         << ".include " << corner.header << "\n"
         << ".temp " << number(temp) << "\n"
         << ".param vdd=" << number(first_supply) << "\n"
         << ".include " << corner.netlist << "\n"
         << ".include " << standard_cell_spice() << "\n\n";

    deck << "* supply and controls\n"
         << "Vdd     vdd    0 " << number(first_supply) << "\n"
         << "Vc      vc     0 " << number(first.control) << "\n";
    for (int bit = 2; bit >= 0; --bit)
        deck << "Vb" << bit << "     band" << bit << "  0 "
             << (((first_band >> bit) & 1) ? number(first_supply) : "0") << "\n";

    deck << "\n* bias, with the pump's outputs on their own mirror diodes\n"
         << "Xbias   vdd 0 vdd icp iamp iring ibuf bias\n"
         << "Xdcp    icp  icp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
         << "Xdamp   iamp iamp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n\n"
         << "* ring, both buffers and their next stages\n"
         << "Xring   vc band2 band1 band0 vdd 0 p n iring vdd 0 ring\n"
         << "Xfb     p n fb   ibuf vdd 0 cmos_buffer\n"
         << "Xpost   p n post ibuf vdd 0 cmos_buffer\n"
         << "Xlfb    fb   0 0 vdd vdd lfb   sky130_fd_sc_hd__inv_4\n"
         << "Xlpost  post 0 0 vdd vdd lpost sky130_fd_sc_hd__inv_4\n"
         << "Cwfb    fb   0 10f\n"
         << "Cwpost  post 0 10f\n"
         << "Istart  0 p pwl(0 0 0.1n 0 0.11n 50u 0.15n 50u 0.16n 0)\n\n"
         // KLU: the default solver's equations, a fifth faster on this deck
         << ".option method=trap klu\n"
         << ".save v(fb)" << (outputs ? " v(p) v(n)" : "") << "\n"
         << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n";
    return deck.str();
}

std::string point_run(const RingPoint& point, bool measured_estimate, const std::string& table)
{
    std::ostringstream run;
    run << "alter vdd dc=" << number(point.supply) << "\n";
    for (int bit = 2; bit >= 0; --bit)
        run << "alter vb" << bit << " dc=" << (((point.band >> bit) & 1) ? number(point.supply) : "0") << "\n";
    run << "alter vc dc=" << number(point.control) << "\n"
        << "tran 5p " << number(stop_time(point, measured_estimate)) << " 0 "
        << number(1 / (steps_a_cycle * step_margin * point.estimate)) << "\n"
        << "wrdata " << table << " v(fb)" << (point.outputs ? " v(p) v(n)" : "") << "\n"
        << "destroy all\n";
    return run.str();
}

// Runs a group of points in one session and fills in their frequencies.
// Returns the points whose estimate was too far off for the run's length or
// time step, each carrying a better estimate for the next run. Points in
// measured carry an estimate taken from a measured frequency; a rerun on a
// measured frequency joins them.
std::vector<RingPoint*> run_group(const Corner& corner, double temp, const std::string& group,
                                  std::vector<RingPoint*>& points, const std::string& run_name, int attempt,
                                  std::set<const RingPoint*>& measured)
{
    std::string stem = run_name + "_" + group + "_" + std::to_string(attempt);
    std::ostringstream deck;
    bool outputs = std::any_of(points.begin(), points.end(),
                               [](const RingPoint* point) { return point->outputs; });
    deck << points_head(corner, temp, group, *points.front(), outputs);
    for (std::size_t k = 0; k < points.size(); ++k)
        deck << point_run(*points[k], measured.count(points[k]) > 0, stem + "_" + std::to_string(k) + ".txt");
    deck << ".endc\n.end\n";
    run_deck(corner, stem, deck.str());

    std::vector<RingPoint*> again;
    for (std::size_t k = 0; k < points.size(); ++k) {
        RingPoint& point = *points[k];
        std::string path = corner.folder + "/" + stem + "_" + std::to_string(k) + ".txt";
        std::string where = "band " + std::to_string(point.band) + ", vctrl " + number(point.control) +
                            " V, supply " + number(point.supply) + " V: ";
        bool last = attempt + 1 >= band_attempts;

        // a missing or garbled table fails at once; too few edges or a drift gets a longer run
        Table table = Table::read(path);
        const auto& feedback = table.column("v(fb)");
        double frequency = 0;
        try {
            frequency = settled_frequency(table.time(), feedback, point.supply / 2,
                                          settle_time(point), measured_cycles, settled_share);
        } catch (const MeasureError& error) {
            if (last)
                throw MeasureError(where + error.what());
            if (dynamic_cast<const UnsettledError*>(&error)) {
                point.stretch *= 2;
            } else {
                // A ring well under its estimate ends its run before enough
                // settled edges, and half the estimate would coarsen the next
                // run's step below the rerun limit (band 4 of the schematic
                // ring at tt, 20% under the estimate from band 3).
                auto edges = crossings(table.time(), feedback, point.supply / 2, Edge::rising);
                point.estimate = rerun_estimate(edges, point.estimate);
                if (edges.size() >= 3)
                    measured.insert(&point);
                else
                    measured.erase(&point);
            }
            again.push_back(&point);
            continue;
        }
        point.frequency = frequency;
        point.table = path;

        // fewer than steps_a_cycle time steps a cycle, or a run sized far off
        bool fast = frequency > point.estimate * step_margin;
        bool slow = frequency < point.estimate / estimate_margin;
        if (fast && last)
            throw MeasureError(where + number(frequency / 1e6) + " MHz, above the estimate of its last run by " +
                               number(100 * (frequency / point.estimate - 1)) + "%");
        if (!last && (fast || slow)) {
            point.estimate = frequency;
            measured.insert(&point);
            again.push_back(&point);
        }
    }
    return again;
}

}  // namespace

// ============================================================================
// Transistor runs
// ============================================================================
// Above the window the V-to-I saturates, and the guess rises at a sixth of
// its slope inside.
double first_guess(int band, double control)
{
    double shape = 0.7 + 0.6 * std::min(control, control_window_high) +
                   0.1 * std::max(0.0, control - control_window_high);
    return first_band_guess / std::pow(band_step, band) * shape;
}

std::vector<double> table_controls()
{
    std::vector<double> controls;
    for (int k = 0; k <= 8; ++k)
        controls.push_back(control_window_low + 0.1 * k);
    return controls;
}

// The ring's V-to-I is a native NMOS over a resistor. At 0 V it carries
// 2 to 13 uA at ss (cold and hot) against the fixed part's 80 uA, so the
// table starts where the fixed part alone runs the ring, and 0.2 V holds the
// bend where the V-to-I turns on. Above the window the V-to-I saturates from
// about 1.4 V, and the pump's up current halves about 0.1 V under the supply
// (ss and ff), where the table ends and the frequency is held. These come
// from .dc and transient runs of the extracted ring and the pump schematic.
// A point between the window's top and the table's end moved the curve by
// at most 1.5% (1.4 V, hot) and cost about 24 CPU-seconds a corner, so the
// top segment is one straight line.
std::vector<double> model_table_controls(double vdd)
{
    constexpr double bottom = 0.0, below = 0.2;   // V
    constexpr double pump_top = 0.1;              // V under the supply
    const double top = vdd - pump_top;
    if (!(top > control_window_high + 0.1))
        throw MeasureError("supply of " + number(vdd) + " V leaves no room above the control window");
    std::vector<double> controls{bottom, below};
    for (double control : table_controls())
        controls.push_back(control);
    controls.push_back(top);
    return controls;
}

BandCurve window_part(const BandCurve& curve)
{
    if (curve.control.size() < 2 || curve.control.size() != curve.frequency.size())
        return curve;
    constexpr double slack = 1e-9;
    BandCurve part;
    auto add = [&](double control, double frequency) {
        part.control.push_back(control);
        part.frequency.push_back(frequency);
    };
    if (curve.control.front() < control_window_low - slack && curve.control.back() > control_window_low)
        add(control_window_low, curve.at(control_window_low));
    for (std::size_t k = 0; k < curve.control.size(); ++k) {
        double control = curve.control[k];
        bool inside = control >= control_window_low - slack && control <= control_window_high + slack;
        if (inside && (part.control.empty() || control > part.control.back() + slack))
            add(control, curve.frequency[k]);
    }
    if (curve.control.back() > control_window_high + slack && curve.control.front() < control_window_high &&
        (part.control.empty() || part.control.back() < control_window_high - slack))
        add(control_window_high, curve.at(control_window_high));
    return part;
}

std::vector<double> range_controls()
{
    return {control_window_low, 0.5 * (control_window_low + control_window_high), control_window_high};
}

void measure_ring_points(const Corner& corner, double temp, std::vector<RingPoint>& points,
                         const std::string& run_name, int chains)
{
    // Points that all carry estimates share one session; otherwise each band
    // has its own, so that it can start from the faster band's results.
    bool estimated = true;
    for (const auto& point : points)
        estimated = estimated && point.estimate > 0;
    std::map<int, std::vector<RingPoint*>> bands;
    for (auto& point : points) {
        if (point.band < 0 || point.band > 7)
            throw MeasureError("band " + std::to_string(point.band) + " outside 0 to 7");
        bands[estimated ? -1 : point.band].push_back(&point);
    }
    if (chains < 1)
        throw MeasureError("ring points need one or more chains of bands");

    // A single probe point sets the scale of the first guesses, so that a
    // fast or slow corner does not rerun its whole first band. It is the
    // first band's first point inside the control window, because the first
    // guess follows the window's slope and misses the bend below it by up to
    // a fifth when cold.
    double scale = 1;
    if (!estimated) {
        const auto& first_band = bands.begin()->second;
        auto inside = std::find_if(first_band.begin(), first_band.end(), [](const RingPoint* point) {
            return point->control >= control_window_low - 1e-9 && point->control <= control_window_high + 1e-9;
        });
        const RingPoint& first = **(inside != first_band.end() ? inside : first_band.begin());
        RingPoint probe{first.band, first.control, first.supply, first_guess(first.band, first.control), 0};
        std::vector<RingPoint*> pending{&probe};
        std::set<const RingPoint*> measured;
        for (int attempt = 0; attempt < band_attempts && !(probe.frequency > 0); ++attempt)
            run_group(corner, temp, "probe", pending, run_name, attempt, measured);
        scale = probe.frequency / first_guess(first.band, first.control);
    }

    // Each band starts from the faster band's result, scaled by one step, and
    // with the settling time that the faster band needed. The bands are split
    // into chains of neighbours that run side by side, and the first band of
    // a chain starts from the probe's scale.
    auto run_band = [&](int band, std::vector<RingPoint*>& members, bool chain_start) {
        std::set<const RingPoint*> measured;
        for (RingPoint* point : members) {
            if (point->estimate > 0)
                continue;
            auto before = bands.find(band - 1);
            double estimate = 0;
            if (!chain_start && before != bands.end())
                for (RingPoint* other : before->second)
                    if (other->frequency > 0 && std::fabs(other->control - point->control) < 1e-6 &&
                        std::fabs(other->supply - point->supply) < 1e-6) {
                        estimate = other->frequency / band_step;
                        point->stretch = std::max(point->stretch, other->stretch);
                    }
            point->estimate = estimate > 0 ? estimate : scale * first_guess(band, point->control);
            if (estimate > 0)
                measured.insert(point);
        }

        std::string group = band < 0 ? "all" : "band" + std::to_string(band);
        std::vector<RingPoint*> pending = members;
        for (int attempt = 0; attempt < band_attempts && !pending.empty(); ++attempt)
            pending = run_group(corner, temp, group, pending, run_name, attempt, measured);
        if (!pending.empty())
            throw MeasureError(group + ": run size still off after " + std::to_string(band_attempts) +
                               " attempts");
    };

    std::vector<std::vector<int>> chain_bands(std::min<std::size_t>(chains, bands.size()));
    std::size_t index = 0;
    for (const auto& entry : bands)
        chain_bands[index++ * chain_bands.size() / bands.size()].push_back(entry.first);
    const Priority priority = thread_priority();
    std::vector<std::future<void>> running;
    for (const auto& members : chain_bands)
        running.push_back(std::async(std::launch::async, [&, members] {
            PriorityScope scope(priority);
            for (std::size_t k = 0; k < members.size(); ++k)
                run_band(members[k], bands.at(members[k]), k == 0);
        }));
    for (auto& chain : running)
        chain.get();
}

RingTable measure_ring_table(const Corner& corner, double vdd, double temp, const std::string& run_name,
                             Pushing pushing, int chains, const std::vector<double>& controls)
{
    const double tap_mid = tap_mid_share * vdd;
    auto with_pushing = [pushing](int band) {
        return pushing == Pushing::every_band || (pushing == Pushing::one_band && band == pushing_band);
    };
    std::vector<RingPoint> points;
    for (int band = 0; band < 8; ++band) {
        for (double control : controls)
            points.push_back({band, control, vdd, 0, 0});
        if (with_pushing(band)) {
            points.push_back({band, tap_mid, supply_low, 0, 0});
            points.push_back({band, tap_mid, supply_high, 0, 0});
        }
    }

    measure_ring_points(corner, temp, points, run_name, chains);

    RingTable table;
    table.vdd = vdd;
    table.temp = temp;
    for (const auto& point : points) {
        if (std::fabs(point.supply - vdd) < 1e-9 && std::fabs(point.control - tap_mid) > 1e-9) {
            table.band[point.band].control.push_back(point.control);
            table.band[point.band].frequency.push_back(point.frequency);
        }
    }
    for (int band = 0; band < 8; ++band) {
        table.pushing[band] = NAN;
        if (!with_pushing(band))
            continue;
        double low = 0, high = 0;
        for (const auto& point : points) {
            if (point.band != band || std::fabs(point.control - tap_mid) > 1e-9)
                continue;
            if (std::fabs(point.supply - supply_low) < 1e-9)
                low = point.frequency;
            if (std::fabs(point.supply - supply_high) < 1e-9)
                high = point.frequency;
        }
        table.pushing[band] = (high - low) / (supply_high - supply_low);
    }
    check_tuning(table);
    return table;
}

void fill_pushing(RingTable& other, const RingTable& own)
{
    auto share = [](const RingTable& table, int band) {
        double value = table.pushing[band] / table.band[band].at(tap_mid_share * table.vdd);
        if (!std::isfinite(value))
            throw MeasureError("ring table at " + number(table.temp) + " C has no pushing in band " +
                               std::to_string(band));
        return value;
    };
    const double ratio = share(other, pushing_band) / share(own, pushing_band);
    for (int band = 0; band < 8; ++band)
        other.pushing[band] = ratio * share(own, band) * other.band[band].at(tap_mid_share * other.vdd);
}

double rerun_estimate(const std::vector<double>& edges, double estimate)
{
    for (std::size_t k = 1; k < edges.size(); ++k)
        if (!(edges[k] > edges[k - 1]))
            throw MeasureError("ring edges do not rise at edge " + std::to_string(k));
    if (edges.size() < 3)
        return estimate / 2;
    return 2 / (edges.back() - edges[edges.size() - 3]);
}

double point_frequency(const std::string& path, double threshold, double settle, int cycles)
{
    Table table = Table::read(path);
    return settled_frequency(table.time(), table.column("v(fb)"), threshold, settle, cycles);
}

double settled_frequency(const std::vector<double>& time, const std::vector<double>& value,
                         double threshold, double settle, int cycles, double tolerance)
{
    if (cycles < 2)
        throw MeasureError("a settled frequency needs two or more cycles");
    std::vector<double> edges;
    for (double t : crossings(time, value, threshold, Edge::rising))
        if (t >= settle)
            edges.push_back(t);
    if (static_cast<int>(edges.size()) < cycles + 1)
        throw MeasureError(std::to_string(edges.size()) + " rising edges after " + number(settle * 1e9) +
                           " ns, " + std::to_string(cycles + 1) + " needed");

    std::size_t half = (edges.size() - 1) / 2;
    std::vector<double> first(edges.begin(), edges.begin() + half + 1);
    std::vector<double> second(edges.end() - (half + 1), edges.end());
    double early = mean_frequency(first), late = mean_frequency(second);
    if (std::fabs(late - early) > tolerance * late)
        throw UnsettledError("frequency still moving: " + number(early / 1e6) + " then " +
                           number(late / 1e6) + " MHz");
    return mean_frequency(edges);
}

// ============================================================================
// Table analysis
// ============================================================================
double local_slope(const BandCurve& curve, double vctrl)
{
    const auto& x = curve.control;
    const auto& y = curve.frequency;
    if (x.size() < 3 || x.size() != y.size())
        throw MeasureError("a local slope needs three or more table points");

    // three points nearest vctrl
    std::size_t first = 0;
    double best = INFINITY;
    for (std::size_t k = 0; k + 2 < x.size(); ++k) {
        double distance = std::fabs(vctrl - x[k]) + std::fabs(vctrl - x[k + 1]) + std::fabs(vctrl - x[k + 2]);
        if (distance < best) {
            best = distance;
            first = k;
        }
    }
    double x0 = x[first], x1 = x[first + 1], x2 = x[first + 2];
    double y0 = y[first], y1 = y[first + 1], y2 = y[first + 2];

    // derivative of the Lagrange parabola
    return y0 * ((vctrl - x1) + (vctrl - x2)) / ((x0 - x1) * (x0 - x2)) +
           y1 * ((vctrl - x0) + (vctrl - x2)) / ((x1 - x0) * (x1 - x2)) +
           y2 * ((vctrl - x0) + (vctrl - x1)) / ((x2 - x0) * (x2 - x1));
}

double chord_slope(const BandCurve& curve, double from, double to)
{
    if (!(to > from))
        throw MeasureError("a chord needs two rising control voltages");
    return (curve.at(to) - curve.at(from)) / (to - from);
}

double band_low(const BandCurve& curve)
{
    BandCurve part = window_part(curve);
    if (part.frequency.empty())
        throw MeasureError("band curve has no point in the control window");
    return *std::min_element(part.frequency.begin(), part.frequency.end());
}

double band_high(const BandCurve& curve)
{
    BandCurve part = window_part(curve);
    if (part.frequency.empty())
        throw MeasureError("band curve has no point in the control window");
    return *std::max_element(part.frequency.begin(), part.frequency.end());
}

double overlap_percent(const BandCurve& first, const BandCurve& second)
{
    const BandCurve& lower = band_low(first) <= band_low(second) ? first : second;
    const BandCurve& upper = &lower == &first ? second : first;
    double span = band_high(lower) - band_low(lower);
    if (!(span > 0))
        throw MeasureError("a band with no span has no overlap share");
    return 100 * (band_high(lower) - band_low(upper)) / span;
}

WorstOverlap least_overlap(const RingTable& table)
{
    WorstOverlap worst;
    for (int band = 0; band + 1 < 8; ++band) {
        double percent = overlap_percent(table.band[band], table.band[band + 1]);
        if (worst.band < 0 || percent < worst.percent)
            worst = {band, percent};
    }
    return worst;
}

void check_tuning(const RingTable& table)
{
    for (int band = 0; band < 8; ++band) {
        const BandCurve& whole = table.band[band];
        std::string name = "band " + std::to_string(band);
        if (whole.control.size() != whole.frequency.size())
            throw MeasureError(name + ": control and frequency differ in length");
        for (std::size_t k = 0; k < whole.control.size(); ++k) {
            if (!std::isfinite(whole.frequency[k]) || !(whole.frequency[k] > 0))
                throw MeasureError(name + ": no frequency at " + number(whole.control[k]) + " V");
            if (k > 0 && !(whole.control[k] > whole.control[k - 1]))
                throw MeasureError(name + ": control points not rising");
        }
        const BandCurve curve = window_part(whole);
        if (curve.control.size() < 3)
            throw MeasureError(name + ": fewer than three table points in the control window");
        for (std::size_t k = 1; k < curve.control.size(); ++k)
            if (!(curve.frequency[k] > curve.frequency[k - 1]))
                throw MeasureError(name + ": frequency does not rise with control near " +
                                   number(curve.control[k]) + " V");
        if (band > 0 && !(curve.at(0.5 * (control_window_low + control_window_high)) <
                          table.band[band - 1].at(0.5 * (control_window_low + control_window_high))))
            throw MeasureError(name + " is not slower than band " + std::to_string(band - 1));
    }
}

// ============================================================================
// Log tables
// ============================================================================
namespace {

constexpr double reference_frequency = 50e6;
constexpr int    divide_low          = 10;
constexpr int    divide_high         = 20;

double mhz(double hz) { return hz / 1e6; }

}  // namespace

int chosen_band(const std::function<double(int, double)>& frequency, double vdd, double target)
{
    auto count = [&](int band, double share, int window) {
        return window * frequency(band, share * vdd) / target;
    };

    // Successive approximation, too fast keeps the bit
    int band = 4, kept = 0;
    bool fast = false;
    for (int bit = 2; bit >= 0; --bit) {
        fast = count(band, tap_mid_share, 32) > 32;
        if (bit == 0)
            break;
        kept = fast ? band : kept;
        band = kept | (1 << (bit - 1));
    }
    if (fast && band == 7)
        return 7;

    // Rooms of the two candidates, the allowance at half weight
    int faster = fast ? band : band - 1, slower = faster + 1;
    double room_faster = 96 - count(faster, tap_bottom_share, 96);
    double room_slower = count(slower, tap_top_share, 96) - 96;
    if (room_faster >= 0 && room_slower < 0)
        return faster;
    if (room_faster < 0 && room_slower >= 0)
        return slower;
    return 2 * room_faster + room_allowance[faster] >= 2 * room_slower ? faster : slower;
}

int chosen_band(const RingTable& table, double target)
{
    return chosen_band([&table](int band, double control) { return table.band[band].at(control); }, table.vdd,
                       target);
}

void print_kvco(const RingTable& table)
{
    const double vdd = table.vdd;
    const double taps[3] = {tap_low_share * vdd, tap_mid_share * vdd, tap_high_share * vdd};
    std::printf("\nKVCO table (transistors, settled sweep, %.0f C), MHz/V: local slope at the window ends and "
                "taps, chord between the low and high taps\n", table.temp);
    std::printf("kvco band  f_mid_mhz  at_%.2f  tap_%.3f  tap_%.3f  tap_%.3f  at_%.2f  chord  mid/chord\n",
                control_window_low, taps[0], taps[1], taps[2], control_window_high);
    for (int band = 0; band < 8; ++band) {
        const BandCurve curve = window_part(table.band[band]);
        double chord = chord_slope(curve, taps[0], taps[2]);
        std::printf("kvco %d %9.1f %8.1f %9.1f %9.1f %9.1f %8.1f %6.1f %9.3f\n", band,
                    mhz(curve.at(taps[1])), mhz(local_slope(curve, control_window_low)),
                    mhz(local_slope(curve, taps[0])), mhz(local_slope(curve, taps[1])),
                    mhz(local_slope(curve, taps[2])), mhz(local_slope(curve, control_window_high)),
                    mhz(chord), local_slope(curve, taps[1]) / chord);
    }
}

void print_pushing(const RingTable& table, const RingTable& other)
{
    const double tap_mid = tap_mid_share * table.vdd;
    std::printf("\npushing table (transistors) at vctrl %.3f V, %.2f to %.2f V, %.0f C: band, f MHz, MHz/V, %%/V, "
                "change to %.0f C %%, %%/V at %.0f C (band %d measured, the others carried over)\n", tap_mid, supply_low,
                supply_high, table.temp, other.temp, other.temp, pushing_band);
    for (int band = 0; band < 8; ++band) {
        double frequency = table.band[band].at(tap_mid);
        double change = other.band[band].at(tap_mid) / frequency - 1;
        std::printf("pushing %d %.1f %.1f %.2f %.2f %.2f\n", band, mhz(frequency), mhz(table.pushing[band]),
                    100 * table.pushing[band] / frequency, 100 * change,
                    100 * other.pushing[band] / other.band[band].at(tap_mid));
    }
}

void print_lock_points(const RingTable& table, const RingTable& other)
{
    const double vdd = table.vdd;
    const double tap_low = tap_low_share * vdd, tap_mid = tap_mid_share * vdd,
                 tap_high = tap_high_share * vdd;
    std::printf("\nlock points (transistors, %.0f C): target MHz, band, vctrl V, local/chord slope, "
                "room below and above %%, drift over supply and to %.0f C %%\n", table.temp, other.temp);
    double worst_ratio_low = INFINITY, worst_ratio_high = 0, worst_room = INFINITY;
    for (int n = divide_low; n <= divide_high; ++n) {
        double target = n * reference_frequency;
        int band = chosen_band(table, target);
        const BandCurve curve = window_part(table.band[band]);
        double control = curve.control_for(target);
        if (std::isnan(control)) {
            std::printf("lock %.0f band %d outside the control window\n", mhz(target), band);
            worst_room = -INFINITY;
            continue;
        }
        double ratio = local_slope(curve, control) / chord_slope(curve, tap_low, tap_high);
        double below = 100 * (1 - band_low(curve) / target);
        double above = 100 * (band_high(curve) / target - 1);
        double change = other.band[band].at(tap_mid) / curve.at(tap_mid) - 1;
        double drift = 100 * (std::fabs(table.pushing[band]) * (supply_high - supply_low) /
                              curve.at(tap_mid) + std::fabs(change));
        std::printf("lock %.0f %d %.3f %.3f %.1f %.1f %.1f\n", mhz(target), band, control, ratio,
                    below, above, drift);
        worst_ratio_low = std::min(worst_ratio_low, ratio);
        worst_ratio_high = std::max(worst_ratio_high, ratio);
        worst_room = std::min(worst_room, std::min(below, above) - drift);
    }
    std::printf("lock worst local/chord slope %.3f to %.3f, least room less the summed drift %.1f %%\n",
                worst_ratio_low, worst_ratio_high, worst_room);
}

}  // namespace scuclk::model
