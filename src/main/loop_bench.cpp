// -----------------------------------------------------------------------------
// loop_bench.cpp -- closed loop at 1 GHz, N = 20, and its model
// -----------------------------------------------------------------------------
#include "loop_metrics.hpp"
#include "loop_sim.hpp"
#include "measure_blocks.hpp"
#include "ring_table.hpp"
#include "spice_run.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <functional>
#include <future>
#include <cstdio>
#include <fstream>
#include <iomanip>
#include <map>
#include <sstream>
#include <vector>

using namespace scuclk;

namespace {

// ============================================================================
// Loop settings
// ============================================================================
constexpr double reference_frequency = 50e6;
constexpr double reference_period    = 1 / reference_frequency;
constexpr int    divide_ratio        = 20;
constexpr int    pump_code           = 10;       // trim code at 1 GHz, kept at every N
constexpr double target_frequency    = reference_frequency * divide_ratio;

// Feedback divide and post-divide of the transistor runs. The sign-off bench
// and the whole loop run at divide_ratio with post-divide 1, and the cycles
// mode at any N and post-divide.
struct Setting {
    int divide = divide_ratio;
    int post_divide = 1;

    double ring_frequency() const { return reference_frequency * divide; }
};
constexpr int    divide_least        = 10;
constexpr int    divide_most         = 20;

constexpr double reference_edge      = 200e-12;  // 10-90 of the source
constexpr double reference_impedance = 200;      // ohm
constexpr double phase_step          = 1e-9;
// Cycles of a closed run: the pump code is set half a cycle before the
// release cycle, and the step comes on the step cycle. The settling run
// costs little, so it settles longer before its step, because the loop's
// R1 C1 doublet (0.6 to 0.75 us) still moves the phase error by about 1 ps a
// cycle at cycle 15 at ss.
struct Schedule {
    int release;
    int step;
    int after;  // cycles from the step to the end
};
constexpr Schedule whole_schedule    = {6, 20, 33};
constexpr Schedule settling_schedule = {3, 35, 33};
constexpr int    judged_cycles       = 20;
constexpr int    settled_cycles      = 5;        // just before the step
constexpr double settled_limit       = 50e-12;   // spread over those cycles
constexpr double held_limit          = 100e-12;  // error up to release
constexpr double drift_limit_cycle   = 1e-12;    // settled cycles, a cycle
constexpr double max_time_step       = 20e-12;   // 50 points a 1 GHz cycle

// Held runs (code at zero) start settled and last past the feedback edge
// of the release cycle. Their part after the settling time gives the
// frequency. The whole loop releases on cycle 6, the ten cycles on cycle 2.
// Cycle 1 is the first counted feedback edge, the end of the dividers'
// partial first count, within about 20 ns of the start, and cycle 0 has no
// reference edge. At 44 ns the runs at ss, -40 C, 1.71 V still drifted by
// 0.11%, and at ff, 125 C, 1.71 V, with no power-up edge, gave two feedback
// edges, one short of the dividers' phase check, so they last 62 ns.
struct HeldLength {
    double run;
    double settled_from;
    int edges;  // counted feedback edges the run must give
};
constexpr HeldLength held_for_whole  = {140e-9, 70e-9, 6};
constexpr HeldLength held_for_cycles = {62e-9, 20e-9, 2};
constexpr int    counted_from        = 2;        // clock edges before a usable fb edge
constexpr int    held_edges_least    = 20;       // settled ring edges at divide_ratio
constexpr double held_first_edge     = 30e-9;    // reference grid of a held run
constexpr double latency_from        = 5e-9;     // feedback edges before are not judged
constexpr double latency_spread      = 4e-12;    // between the two judged latencies
constexpr int    held_runs_most      = 4;
constexpr double drift_limit         = 1e-3;     // between the settled halves of a run
constexpr double held_probe          = 0.03;     // V, second run of the first pair
constexpr double divider_phase_limit = 0.3;      // ring cycles

// Span of the model's ring curve on each side of the preset, V
constexpr double model_ring_reach    = 0.2;

// A held run within this of the target is taken as the preset.
constexpr double preset_miss_limit   = 1e-3;
constexpr double no_release          = 1;        // s, after the end of any run

// Ten reference cycles on transistors from power-up. The pump is released
// before cycle 2, once a whole edge pair has cleared the detector's
// power-up state. The reference then leads by the offset for three cycles
// and lags by it for three, so the pump must charge C1 and then discharge it.
constexpr int    transistor_cycles   = 10;
constexpr int    first_judged        = 2;
constexpr double correction_offset   = 400e-12;
constexpr int    lead_from           = 3;
constexpr int    lag_from            = 6;
constexpr int    offset_cycles       = 3;
// The run ends this long after the last reference edge, so the last edge
// keeps a feedback partner up to half of it late. A later partner leaves a
// feedback interval out, and the count fails.
constexpr double cycles_tail         = 2e-9;

// The settling run's oscillator is digital, so its time step can be longer.
// Its events place a time point at every ring edge, and at 100 ps a step the
// phase error moved by at most 1.2 ps from the 50 ps run at tt.
constexpr double settling_time_step  = 100e-12;

constexpr double window_low          = 0.40;
constexpr double window_high         = 1.20;

// The PFD acts on rising edges of ref and fb.
constexpr Edge detector_edge = Edge::rising;

// park and tap2 to tap0 of the closed loop: park off, mid tap
constexpr const char* trim_pins = "0 0 0 vdd";

std::string bits(int value, int count, const char* high, const char* low)
{
    std::string text;
    for (int bit = count - 1; bit >= 0; --bit)
        text += std::string(" ") + (((value >> bit) & 1) ? high : low);
    return text;
}

// Pins of a code: a named net (icp3, icp1, ...) where the bit is set.
std::string code_pins(int value, int count, const std::string& prefix)
{
    std::string text;
    for (int bit = count - 1; bit >= 0; --bit)
        text += " " + (((value >> bit) & 1) ? prefix + std::to_string(bit) : std::string("0"));
    return text;
}

std::string header(const Corner& corner, const std::string& title)
{
    std::ostringstream deck;
    deck << "* " << title << ", corner " << corner.name << " (transistors)\n"
         << ".include " << corner.header << "\n"
         << ".include " << corner.netlist << "\n";
    return deck.str();
}

// ============================================================================
// Closed-loop deck
// ============================================================================
// The loop starts in lock. Short runs of the ring on its own bias pick the
// band. Runs of the closed-loop deck with the pump code held at zero, each
// started settled at its own control voltage, then give the preset control
// voltage and the loop's own feedback edges, which place the reference edges.
struct Preset {
    int band = -1;
    double control = 0;
    std::vector<double> feedback_edges;  // code held at zero, from the preset
    double reference_delay = 0;          // source edge to the ref pin
    double divider_latency = 0;          // ring crossing to fb, from the held runs
    std::vector<std::pair<double, double>> tuning;  // held runs: control, output frequency
};

std::vector<double> edges_after(const Table& table, const std::string& column,
                                double vdd, double after)
{
    std::vector<double> result;
    for (double t : crossings(table.time(), table.column(column), vdd / 2, Edge::rising))
        if (t > after)
            result.push_back(t);
    return result;
}

// ============================================================================
// Settled start
// ============================================================================
// The dividers' dynamic nodes give the closed-loop deck no DC operating
// point, so its runs start from power-up (uic). Every node of the loop less
// its detector and dividers is preset, from the operating point of that part
// alone with the filter held at the run's control voltage, so bias, pump,
// filter, ring and buffers start settled. Supply included, because a node
// preset against a supply at zero is kicked by the supply's first step.
// Detector, dividers and code buffers start from zero, and the ring's
// outputs are pushed apart to start it.
struct OperatingPoint {
    std::string run;
    NodeVoltages nodes;  // named as in the closed-loop deck
};

// The start pushes ring_p to the supply and ring_n this far below it.
constexpr double start_split = 0.6;  // V
constexpr int    bank_units  = 7;

// Where each part of the operating point's deck sits in the closed-loop deck
const std::map<std::string, std::string> core_places = {
    {"vdd",      ""},
    {"xbias",    "xpll.xcore."},
    {"xpump",    "xpll.xcore."},
    {"xfilter",  "xpll.xcore."},
    {"ib_cp",    "xpll.xcore."},
    {"ib_amp",   "xpll.xcore."},
    {"ib_ring",  "xpll.xcore."},
    {"ib_buf",   "xpll.xcore."},
    {"cp_out",   "xpll.xcore."},
    {"c1_top",   "xpll.xcore."},
    {"vctrl",    "xpll.xcore."},
    {"xring",    "xpll.xcore.xosc."},
    {"xbuf_fb",  "xpll.xcore.xosc."},
    {"xbuf_out", "xpll.xcore.xosc."},
    {"ring_p",   "xpll.xcore.xosc."},
    {"ring_n",   "xpll.xcore.xosc."},
    {"clk_fb",   "xpll.xcore.xosc."},
    {"clk_post", "xpll.xcore.xosc."},
};

// Adds step to the plates of one output's band bank whose unit is open in
// band. Unit k is switched in from band k on, and its plate's name ends in k.
void move_open_plates(OperatingPoint& point, const std::string& bank, int band, double step)
{
    int plates = 0;
    for (auto& [node, voltage] : point.nodes) {
        if (node.rfind(bank, 0) != 0)
            continue;
        ++plates;
        int unit = node.back() - '0';
        if (unit < 1 || unit > bank_units)
            throw MeasureError("band bank node " + node + " names no unit");
        if (unit > band)
            voltage += step;
    }
    if (plates != bank_units)
        throw MeasureError(point.run + " holds " + std::to_string(plates) + " plates of " + bank + ", not " +
                           std::to_string(bank_units));
}

// The pump idles at code zero with up and down low, as the detector leaves
// them between edges. Only a transient's starting point honours .ic without
// uic, so the deck runs 2 fs and its first row is the operating point.
OperatingPoint operating_point(const Corner& corner, int band, double control, const std::string& name)
{
    std::ostringstream deck;
    deck << header(corner, "scuclk loop less detector and dividers, operating point")
         << ".include " << standard_cell_spice() << "\n\n"
         << "Vdd      vdd 0 {vdd}\n"
         << "Xbias    vdd 0 vdd ib_cp ib_amp ib_ring ib_buf bias\n"
         << "Xpump    0 vdd 0 vdd 0 0 0 0 " << trim_pins << " cp_out c1_top ib_cp ib_amp vdd 0 charge_pump\n"
         << "Xfilter  cp_out c1_top vctrl 0 loop_filter\n"
         << "Xring    vctrl" << bits(band, 3, "vdd", "0") << " vdd 0 ring_p ring_n ib_ring vdd 0 ring\n"
         << "Xbuf_fb  ring_p ring_n clk_fb ib_buf vdd 0 cmos_buffer\n"
         << "Xbuf_out ring_p ring_n clk_post ib_buf vdd 0 cmos_buffer\n\n"
         << std::setprecision(9)
         << ".ic v(vctrl)=" << control << " v(c1_top)=" << control << " v(cp_out)=" << control << "\n"
         << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
         << "tran 1f 2f\nwrdata " << name << ".txt all\n.endc\n.end\n";
    run_ngspice(corner, name, deck.str());
    Table table = Table::read(corner.folder + "/" + name + ".txt");
    OperatingPoint point{name, operating_point_nodes(table, core_places, {"ring_p", "ring_n"})};

    // The open units' plates float, so the start's push on ring_p and ring_n
    // carries them along. Each is preset by the same step, which keeps its
    // charge as at the operating point. Left at the operating point, the
    // plates on ring_p went 0.3 V below ground at ss, band 0, where the open
    // switches conduct, and slowed the ring by 0.2% for over 100 ns.
    const std::string ring = core_places.at("xring") + "xring.";
    move_open_plates(point, ring + "xboutp", band, corner.vdd - table.column("ring_p").front());
    move_open_plates(point, ring + "xboutn", band, corner.vdd - start_split - table.column("ring_n").front());
    return point;
}

std::string preset_lines(const OperatingPoint& point)
{
    std::ostringstream text;
    text << std::setprecision(9) << "* preset from " << point.run << "\n";
    for (const auto& [node, voltage] : point.nodes)
        text << ".ic v(" << node << ")=" << voltage << "\n";
    return text.str();
}

// For the log: the run, the count and the bias block's outputs.
std::string describe(const OperatingPoint& point)
{
    auto voltage = [&](const std::string& node) {
        for (const auto& [name, value] : point.nodes)
            if (name == node)
                return value;
        throw MeasureError(point.run + " gives no voltage at " + node);
    };
    char text[300];
    std::snprintf(text, sizeof text,
                  "operating point %s, %zu nodes of bias, pump, filter, ring and buffers "
                  "(ib_ring %.4f V, ib_buf %.4f V, ib_cp %.4f V, ib_amp %.4f V)",
                  point.run.c_str(), point.nodes.size(), voltage("xpll.xcore.ib_ring"),
                  voltage("xpll.xcore.ib_buf"), voltage("xpll.xcore.ib_cp"), voltage("xpll.xcore.ib_amp"));
    return text;
}

// Ring, both buffers and bias, with a clock input of each divider as load.
std::string ring_instance(const std::string& id, int band, double control, bool ac = false)
{
    std::ostringstream text;
    text << "* band " << band << ", vctrl " << control << " V\n"
         << "Vc_" << id << " vc_" << id << " 0 dc " << control << (ac ? " ac 1" : "") << "\n"
         << "Xbias_" << id << " vdd 0 vdd icp_" << id << " iamp_" << id
         << " iring_" << id << " ibuf_" << id << " bias\n"
         << "Xring_" << id << " vc_" << id << bits(band, 3, "vdd", "0")
         << " vdd 0 p_" << id << " n_" << id << " iring_" << id << " vdd 0 ring\n"
         << "Xfb_" << id << " p_" << id << " n_" << id << " fb_" << id
         << " ibuf_" << id << " vdd 0 cmos_buffer\n"
         << "Xpo_" << id << " p_" << id << " n_" << id << " po_" << id
         << " ibuf_" << id << " vdd 0 cmos_buffer\n"
         << "Xlf_" << id << " fb_" << id << " 0 0 vdd vdd lf_" << id << " sky130_fd_sc_hd__inv_4\n"
         << "Xlp_" << id << " po_" << id << " 0 0 vdd vdd lp_" << id << " sky130_fd_sc_hd__inv_4\n"
         << "Cwf_" << id << " fb_" << id << " 0 10f\n"
         << "Cwp_" << id << " po_" << id << " 0 10f\n"
         << ".ic v(p_" << id << ")={vdd} v(n_" << id << ")={vdd-0.6}\n";
    return text.str();
}

std::string reference_source(double vdd, const std::vector<double>& edges)
{
    std::ostringstream pwl;
    pwl << std::setprecision(12) << "PWL(0 0";
    const double ramp = reference_edge / 0.8;
    for (double edge : edges) {
        double start = edge - ramp / 2;
        double half = start + reference_period / 2;
        pwl << "\n+ " << start << " 0 " << start + ramp << " " << vdd
            << " " << half << " " << vdd << " " << half + ramp << " 0";
    }
    pwl << ")";
    return pwl.str();
}

// The pump code is zero until release and the code of the run after it, as a
// controller writes it, through kit buffers. Up to release the pump's
// reset pulses carry no charge while bias and pump settle.
std::string code_drivers(double vdd, double release)
{
    std::ostringstream text;
    text << std::setprecision(12)
         << "Vcode code 0 PWL(0 0 " << release << " 0 " << release + reference_edge / 0.8 << " " << vdd << ")\n";
    for (int bit = 3; bit >= 0; --bit)
        if ((pump_code >> bit) & 1)
            text << "Xcode" << bit << " code 0 0 vdd vdd icp" << bit << " sky130_fd_sc_hd__buf_2\n";
    return text.str();
}

// Pins sel1, sel2 and sel4 of the post-divider, one-hot.
std::string select_pins(int post_divide)
{
    switch (post_divide) {
    case 1: return "vdd 0 0";
    case 2: return "0 vdd 0";
    case 4: return "0 0 vdd";
    }
    throw MeasureError("no post-divide of " + std::to_string(post_divide));
}

std::string loop_title(const Setting& setting)
{
    const double frequency = setting.ring_frequency();
    char text[120];
    if (frequency >= 1e9)
        std::snprintf(text, sizeof text, "scuclk closed loop at %g GHz", frequency / 1e9);
    else
        std::snprintf(text, sizeof text, "scuclk closed loop at %g MHz", frequency / 1e6);
    std::string title = text;
    if (setting.post_divide != 1)
        title += ", post-divide " + std::to_string(setting.post_divide);
    return title;
}

// The ring's outputs and the divider's clock give the divider latency.
const char* const loop_columns =
    "v(ref) v(xpll.fb) v(clk_out) v(xpll.xcore.vctrl) v(xpll.xcore.c1_top) i(vdd) "
    "v(xpll.xcore.xosc.ring_p) v(xpll.xcore.xosc.ring_n) v(xpll.xcore.xosc.clk_fb)";

std::string loop_deck(const Corner& corner, const Setting& setting, int band, const OperatingPoint& point,
                      const std::vector<double>& edges, double release, double stop,
                      const std::string& table)
{
    std::ostringstream deck;
    deck << header(corner, loop_title(setting))
         << ".include " << corner.root << "/spice/scuclk.spice\n"
         << ".include " << standard_cell_spice() << "\n\n"
         << "Vdd      vdd      0  {vdd}\n"
         << "Vload    vdd_load 0  {vdd}\n\n"
         << "Vref     ref_source 0 " << reference_source(corner.vdd, edges) << "\n"
         << "Rref     ref_source ref " << reference_impedance << "\n"
         << "Cwref    ref 0 50f\n\n"
         << "Xpll ref clk_out vdd 0" << bits(band, 3, "vdd", "0")
         << code_pins(pump_code, 4, "icp") << " " << trim_pins
         << bits(setting.divide, 5, "vdd", "0") << " " << select_pins(setting.post_divide)
         << " vdd 0 scuclk\n\n"
         << code_drivers(corner.vdd, release) << "\n"
         << "Xload1 clk_out 0 0 vdd_load vdd_load load1 sky130_fd_sc_hd__clkbuf_16\n"
         << "Xload2 clk_out 0 0 vdd_load vdd_load load2 sky130_fd_sc_hd__clkbuf_16\n"
         << "Xload3 clk_out 0 0 vdd_load vdd_load load3 sky130_fd_sc_hd__clkbuf_16\n"
         << "Xload4 clk_out 0 0 vdd_load vdd_load load4 sky130_fd_sc_hd__clkbuf_16\n"
         << "Cwout  clk_out 0 50f\n\n"
         << preset_lines(point)
         << ".ic v(xpll.xcore.xosc.ring_p)={vdd} v(xpll.xcore.xosc.ring_n)={vdd-" << start_split << "}\n"
         // No KLU here: at ff it stopped on "timestep too small" at a code
         // driver's branch where the default solver runs through.
         << ".option method=trap\n"
         << ".save " << loop_columns << "\n"
         << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
         << "tran 5p " << stop << " 0 " << max_time_step << " uic\n"
         << "wrdata " << table << " " << loop_columns << "\n"
         << ".endc\n.end\n";
    return deck.str();
}

// ============================================================================
// Preset
// ============================================================================
std::string preset_header(const Corner& corner, const std::string& title)
{
    return header(corner, title) + ".include " + corner.root + "/spice/scuclk.spice\n" +
           ".include " + standard_cell_spice() + "\n" +
           "Vdd vdd 0 {vdd}\nVload vdd_load 0 {vdd}\n";
}

// Mean frequency of a run's settled edges. Halves further apart than the
// drift limit mean the run has not settled, and it is refused.
struct Settled {
    double frequency;
    double drift;  // second half over first, less one
};

Settled settled_frequency(const std::vector<double>& edges, const std::string& what)
{
    auto halves = half_frequencies(edges);
    double drift = halves.second / halves.first - 1;
    if (!(std::fabs(drift) <= drift_limit))
        throw MeasureError(what + " still drifts: " + std::to_string(halves.first / 1e6) +
                           " then " + std::to_string(halves.second / 1e6) + " MHz");
    return {mean_frequency(edges), drift};
}

// Frequency of the ring on its own bias, at the feedback buffer's output, as
// the model bench's ring tables take it: from the balanced operating point
// with a start pulse, sized by an estimate and refused until settled.
double ring_frequency(const Corner& corner, int band, double control, double estimate)
{
    const std::string name = "preset_ring_" + std::to_string(band) + "_" +
                             std::to_string(std::lround(control * 1e3));
    std::vector<model::RingPoint> point{{band, control, corner.vdd, estimate, 0}};
    model::measure_ring_points(corner, corner.temp, point, name);
    std::printf("ring alone: band %d, vctrl %.4f V, %.2f MHz, settled from its balanced operating point\n",
                band, control, point.front().frequency / 1e6);
    return point.front().frequency;
}

struct HeldRun {
    double control;
    double frequency;                    // settled ring frequency
    std::vector<double> feedback_edges;  // counted, from cycle 1
    std::vector<double> all_feedback_edges;
    double reference_delay;
    double latency;                      // ring crossing to fb rise
};

// Latency from a ring crossing through the feedback buffer and divider to the
// fb pin, as the model bench's divider run takes it.
double held_latency(const Table& table, double vdd)
{
    std::vector<double> difference(table.rows());
    const auto& p = table.column("v(xpll.xcore.xosc.ring_p)");
    const auto& n = table.column("v(xpll.xcore.xosc.ring_n)");
    for (std::size_t row = 0; row < table.rows(); ++row)
        difference[row] = p[row] - n[row];
    auto ring = crossings(table.time(), difference, 0, Edge::rising);
    auto falling = crossings(table.time(), difference, 0, Edge::falling);
    ring.insert(ring.end(), falling.begin(), falling.end());
    std::sort(ring.begin(), ring.end());
    auto clock = crossings(table.time(), table.column("v(xpll.xcore.xosc.clk_fb)"), vdd / 2, Edge::rising);
    auto feedback = crossings(table.time(), table.column("v(xpll.fb)"), vdd / 2, Edge::rising);
    return model::divider_latency(ring, clock, feedback, latency_from, latency_spread);
}

// The closed-loop deck from one preset with the pump code held at zero, so
// the reference moves no charge. At post-divide 1 the ring frequency is read
// at the output, as the sign-off bench reads it. A divided output gives too
// few edges in the settled part, so the divider's clock is read instead.
HeldRun held_run(const Corner& corner, const Setting& setting, int band, double control,
                 const HeldLength& length, const std::string& name)
{
    std::vector<double> edges;
    for (double edge = held_first_edge; edge < length.run; edge += reference_period)
        edges.push_back(edge);
    OperatingPoint point = operating_point(corner, band, control, name + "_point");
    run_ngspice(corner, name, loop_deck(corner, setting, band, point, edges, no_release, length.run,
                                        name + ".txt"));
    Table table = Table::read(corner.folder + "/" + name + ".txt");

    const char* column = setting.post_divide == 1 ? "v(clk_out)" : "v(xpll.xcore.xosc.clk_fb)";
    auto output = edges_after(table, column, corner.vdd, length.settled_from);
    const std::size_t least = held_edges_least * setting.divide / divide_ratio;
    if (output.size() < least)
        throw MeasureError("the held loop gave " + std::to_string(output.size()) + " edges at " + column +
                           " in its settled part, fewer than " + std::to_string(least));
    auto settled = settled_frequency(output, "the held loop");

    // The dividers start from zero, so fb rises once before the ring has run
    // a cycle (0.15 ns at tt, 0.26 ns at ss, -40 C). A reference placed on
    // that edge left the loop 673 ps off before release at ss, -40 C, so an
    // edge needs two clock edges before it. The end of the partial first
    // count is kept: the dividers stand at their terminal count there, and
    // every count after it is whole, which the ten cycles check. Waiting for
    // a whole count would add 20 ns to every closed-loop run.
    auto reference = edges_after(table, "v(ref)", corner.vdd, 0);
    auto counted = counted_feedback_edges(table, "v(xpll.fb)", "v(xpll.xcore.xosc.clk_fb)", corner.vdd,
                                          counted_from);
    HeldRun run{control, settled.frequency, counted, edges_after(table, "v(xpll.fb)", corner.vdd, 0),
                reference.empty() ? NAN : reference.front() - edges.front(), held_latency(table, corner.vdd)};
    if (run.feedback_edges.size() < std::size_t(length.edges))
        throw MeasureError("the held loop gave " + std::to_string(run.feedback_edges.size()) +
                           " counted feedback edges, fewer than the cycles to release");
    if (!(std::fabs(run.reference_delay) < 100e-12))
        throw MeasureError("the held loop's reference pin shows no edge near its source's");
    std::printf("held loop: band %d, preset %.4f V, C1 %.4f V at the end, %.3f MHz, "
                "halves %+.0f ppm apart, %zu counted fb edges from %.3f ns, divider latency %.1f ps, started from %s\n",
                band, control, table.column("v(xpll.xcore.c1_top)").back(), run.frequency / 1e6,
                settled.drift * 1e6, run.feedback_edges.size(), run.feedback_edges.front() * 1e9,
                run.latency * 1e12, describe(point).c_str());
    return run;
}

// Two held runs whose frequencies bracket the target give the preset by
// interpolation, edges included, when their dividers left power-up on the
// same ring edge. A ring cycle between them shows as an offset of the edge
// differences that does not shrink towards time zero.
bool same_divider_phase(const HeldRun& low, const HeldRun& high, double ring_frequency)
{
    double offset = divider_phase_offset(low.all_feedback_edges, high.all_feedback_edges);
    return std::fabs(offset) < divider_phase_limit / ring_frequency;
}

// ============================================================================
// Band choice
// ============================================================================
// Ring-alone runs of the preset search, each point run once. A point starts
// its run when it is first asked for, so points asked for together run side
// by side, each sized by the scale of the last run to finish.
class RingRuns {
public:
    explicit RingRuns(const Corner& corner) : corner(corner) {}

    void start(int band, double control)
    {
        auto& run = runs[key(band, control)];
        if (run.valid())
            return;
        run = std::async(std::launch::async, ring_frequency, std::cref(corner), band, control,
                         scale * model::first_guess(band, control)).share();
        order.emplace_back(band, control);
    }

    double frequency(int band, double control)
    {
        start(band, control);
        double result = runs.at(key(band, control)).get();
        scale = result / model::first_guess(band, control);
        return result;
    }

    // Points of one band run so far, as control and frequency
    std::vector<std::pair<double, double>> points(int band)
    {
        std::vector<std::pair<double, double>> result;
        for (const auto& [run_band, control] : order)
            if (run_band == band)
                result.emplace_back(control, frequency(band, control));
        return result;
    }

    const std::vector<std::pair<int, double>>& asked() const { return order; }

private:
    static std::pair<int, long> key(int band, double control) { return {band, std::lround(control * 1e4)}; }

    const Corner& corner;
    double scale = 1;
    std::map<std::pair<int, long>, std::shared_future<double>> runs;
    std::vector<std::pair<int, double>> order;
};

// The controller's counts at the mid tap and rooms at the bottom and top
// taps, from the points its search asked for, in the order asked.
void print_band_choice(RingRuns& runs, double vdd, double target, int band)
{
    const double mid = model::tap_mid_share * vdd;
    const double bottom = model::tap_bottom_share * vdd;
    std::printf("band search on the ring alone (transistors) as the controller counts, target %.3f MHz:\n",
                target / 1e6);
    std::vector<std::pair<int, double>> rooms;
    for (const auto& [asked_band, control] : runs.asked()) {
        double frequency = runs.frequency(asked_band, control);
        double count = frequency / target;
        if (std::fabs(control - mid) < 1e-6) {
            std::printf("  band %d at the mid tap %.4f V: %8.3f MHz, count %6.2f of 32, %s\n", asked_band, control,
                        frequency / 1e6, 32 * count, count > 1 ? "fast" : "slow");
            continue;
        }
        bool at_bottom = std::fabs(control - bottom) < 1e-6;
        double room = at_bottom ? 96 * (1 - count) : 96 * (count - 1);
        rooms.emplace_back(asked_band, room);
        std::printf("  band %d at the %s tap %.4f V: %8.3f MHz, room %+6.2f of 96\n", asked_band,
                    at_bottom ? "bottom" : "top", control, frequency / 1e6, room);
    }
    if (rooms.size() == 2)
        std::printf("band %d kept: rooms %+.2f in band %d and %+.2f in band %d, allowance %d of pair %d "
                    "at half weight\n",
                    band, rooms[0].second, rooms[0].first, rooms[1].second, rooms[1].first,
                    model::room_allowance.at(rooms[0].first), rooms[0].first);
    else
        std::printf("band %d kept: still fast at the mid tap\n", band);
}

// The search starts at most together ngspice runs side by side (two or three).
Preset find_preset(const Corner& corner, const Setting& setting, const HeldLength& length, int together)
{
    const double target = setting.ring_frequency();
    const double bottom = model::tap_bottom_share * corner.vdd;
    const double mid = model::tap_mid_share * corner.vdd;
    const double top = model::tap_top_share * corner.vdd;

    // The room rule asks for the bottom tap of the faster band and then the
    // top tap of the band after it, so the second starts beside the first.
    RingRuns ring(corner);
    auto frequency = [&](int band, double control) {
        if (together >= 2 && band < 7 && std::fabs(control - bottom) < 1e-9) {
            ring.start(band, control);
            ring.start(band + 1, top);
        }
        return ring.frequency(band, control);
    };
    Preset preset;
    preset.band = model::chosen_band(frequency, corner.vdd, target);
    print_band_choice(ring, corner.vdd, target, preset.band);

    // The first preset lies between the band's two points that bracket the
    // target. The mid tap, then the window end, is added on the side that
    // lacks one.
    auto points = ring.points(preset.band);
    preset.control = points.size() >= 2 ? bracketed_control(points, target) : NAN;
    while (std::isnan(preset.control)) {
        bool higher = std::all_of(points.begin(), points.end(),
                                  [target](const auto& point) { return point.second < target; });
        auto lowest = std::min_element(points.begin(), points.end());
        auto highest = std::max_element(points.begin(), points.end());
        double next = NAN;
        for (double control : higher ? std::vector<double>{mid, window_high} : std::vector<double>{mid, window_low})
            if (std::isnan(next) && (higher ? control > highest->first : control < lowest->first))
                next = control;
        if (std::isnan(next))
            throw MeasureError("band " + std::to_string(preset.band) +
                               ", the controller's choice, does not reach the target inside the control window");
        points.emplace_back(next, ring.frequency(preset.band, next));
        preset.control = bracketed_control(points, target);
    }
    if (!(preset.control >= window_low && preset.control <= window_high))
        throw MeasureError("band " + std::to_string(preset.band) + " reaches the target at " +
                           std::to_string(preset.control) + " V, outside the control window");
    std::printf("preset search: band %d, first preset %.4f V from %zu ring-alone points of the band\n",
                preset.band, preset.control, points.size());

    // A pair of held runs at once, a little apart, then a secant on the two
    // nearest the target until one lands or two bracket it on the same
    // divider phase.
    auto miss = [target](const HeldRun& run) { return run.frequency / target - 1; };
    auto nearer = [&](const HeldRun& a, const HeldRun& b) { return std::fabs(miss(a)) < std::fabs(miss(b)); };
    double probe = preset.control + held_probe > window_high ? -held_probe : held_probe;
    auto second = std::async(std::launch::async, held_run, std::cref(corner), std::cref(setting), preset.band,
                             preset.control + probe, std::cref(length), std::string("preset_held_1"));
    std::vector<HeldRun> runs;
    runs.push_back(held_run(corner, setting, preset.band, preset.control, length, "preset_held_0"));
    runs.push_back(second.get());

    for (;;) {
        preset.tuning.clear();
        for (const auto& run : runs)
            preset.tuning.emplace_back(run.control, run.frequency);
        std::sort(preset.tuning.begin(), preset.tuning.end());

        std::sort(runs.begin(), runs.end(), nearer);
        const HeldRun& best = runs.front();
        if (std::fabs(miss(best)) <= preset_miss_limit) {
            std::printf("preset: held run at %.4f V lands %.1f ppm from the target\n",
                        best.control, miss(best) * 1e6);
            preset.control = best.control;
            preset.feedback_edges = best.feedback_edges;
            preset.reference_delay = best.reference_delay;
            preset.divider_latency = best.latency;
            return preset;
        }

        // the closest bracketing pair on one divider phase
        const HeldRun* low = nullptr;
        const HeldRun* high = nullptr;
        for (const auto& a : runs)
            for (const auto& b : runs)
                if (miss(a) < 0 && miss(b) > 0 && same_divider_phase(a, b, target) &&
                    (!low || b.control - a.control < high->control - low->control)) {
                    low = &a;
                    high = &b;
                }
        if (low) {
            double weight = (target - low->frequency) / (high->frequency - low->frequency);
            std::size_t count = std::min(low->feedback_edges.size(), high->feedback_edges.size());
            preset.control = low->control + weight * (high->control - low->control);
            for (std::size_t k = 0; k < count; ++k)
                preset.feedback_edges.push_back(low->feedback_edges[k] +
                                                weight * (high->feedback_edges[k] - low->feedback_edges[k]));
            preset.reference_delay = low->reference_delay + weight * (high->reference_delay - low->reference_delay);
            preset.divider_latency = low->latency + weight * (high->latency - low->latency);
            std::printf("preset: %.4f V between held runs at %.4f and %.4f V (weight %.3f)\n",
                        preset.control, low->control, high->control, weight);
            return preset;
        }

        if (int(runs.size()) >= held_runs_most)
            throw MeasureError("no held run lands on the target, and no two bracket it on one divider phase, after " +
                               std::to_string(runs.size()) + " runs");
        const HeldRun& next = runs[1];
        double slope = (best.frequency - next.frequency) / (best.control - next.control);
        if (!(slope > 0))
            throw MeasureError("the held loop does not rise with the preset");
        double control = best.control + (target - best.frequency) / slope;
        runs.push_back(held_run(corner, setting, preset.band, control, length,
                                "preset_held_" + std::to_string(runs.size())));
    }
}

// Rising reference edges at the pin: the preset's feedback edges, then a
// steady 20 ns grid from the last of them. Edges from the step on are moved
// by the step, and every edge leaves the source early by the pin's delay.
std::vector<double> reference_edges(const std::vector<double>& feedback_edges, double reference_delay,
                                    int count, const std::function<double(int)>& shift)
{
    if (feedback_edges.empty())
        throw MeasureError("no feedback edge to place the reference on");
    std::vector<double> edges;
    for (int cycle = 0; cycle < count; ++cycle) {
        double edge = cycle < int(feedback_edges.size())
            ? feedback_edges[cycle]
            : feedback_edges.back() + (cycle + 1 - int(feedback_edges.size())) * reference_period;
        edges.push_back(edge + shift(cycle) - reference_delay);
    }
    return edges;
}

// A held run's counted edges start on cycle 1. Cycle 0 lies a period before
// and is left out of the reference source.
std::vector<double> from_cycle_one(const std::vector<double>& counted_edges)
{
    if (counted_edges.empty())
        throw MeasureError("no counted feedback edge to place the reference on");
    std::vector<double> edges{counted_edges.front() - reference_period};
    edges.insert(edges.end(), counted_edges.begin(), counted_edges.end());
    return edges;
}

std::vector<double> step_edges(const std::vector<double>& feedback_edges, double reference_delay,
                               const Schedule& schedule)
{
    return reference_edges(feedback_edges, reference_delay, schedule.step + schedule.after,
                           [&](int cycle) { return cycle >= schedule.step ? phase_step : 0.0; });
}

// ============================================================================
// Model at the same corner
// ============================================================================
// Only what a step response reads is measured: the pump at every code, the
// filter, the detector's reset and the divider's latency at the preset
// control, and the chosen band of the ring on its own bias.
model::LoopParams model_parameters(const Corner& corner, const Preset& preset)
{
    model::LoopParams params;
    params.corner = corner.name;
    params.vdd = corner.vdd;
    params.temp = corner.temp;
    params.reference = reference_frequency;

    model::Ladder ladder;
    model::measure_pump(corner, params.pump, ladder);
    params.tap_low = ladder.low;
    params.tap_mid = ladder.mid;
    params.tap_high = ladder.high;
    params.filter = model::measure_filter(corner, preset.control);
    params.pfd_reset = model::measure_pfd_reset(corner, preset.control);
    params.divider_delay = preset.divider_latency;

    // The step moves vctrl by millivolts, so the band is measured only at the
    // table points within 0.2 V of the preset.
    std::vector<model::RingPoint> points;
    for (double control : model::table_controls())
        if (std::fabs(control - preset.control) <= model_ring_reach + 1e-9)
            points.push_back({preset.band, control, corner.vdd, 0, 0});
    if (points.size() < 3)
        throw MeasureError("fewer than three table points lie within " + std::to_string(model_ring_reach) +
                           " V of the preset");
    model::measure_ring_points(corner, corner.temp, points, "model_ring");
    params.ring.vdd = corner.vdd;
    params.ring.temp = corner.temp;
    for (const auto& point : points) {
        params.ring.band[preset.band].control.push_back(point.control);
        params.ring.band[preset.band].frequency.push_back(point.frequency);
    }

    const auto& filter = params.filter;
    std::printf("model parameters (transistor block runs): up %.2f uA, down %.2f uA at code %d, "
                "R1 %.0f ohm, C1 %.2f pF, C2 %.3f pF, R3 %.0f ohm, C3 %.3f pF, reset %.0f ps, "
                "divider %.0f ps (held runs)\n",
                params.pump.up[pump_code] * 1e6, params.pump.down[pump_code] * 1e6, pump_code,
                filter.r1, filter.c1 * 1e12, filter.c2 * 1e12, filter.r3, filter.c3 * 1e12,
                params.pfd_reset * 1e12, params.divider_delay * 1e12);
    return params;
}

// The model starts in lock at its own control voltage, feedback on the first
// reference edge, and takes the same step at the same cycle. Its response is
// returned cycle by cycle from the first reference edge.
std::vector<double> model_response(const model::LoopParams& params, int band, const Schedule& schedule)
{
    const auto& curve = params.ring.band[band];
    double lock = curve.control_for(target_frequency);
    if (!std::isfinite(lock))
        throw MeasureError("the model's band " + std::to_string(band) + " does not reach the target");
    std::printf("model lock point: band %d, vctrl %.4f V, KVCO %.0f MHz/V\n", band, lock,
                curve.slope(lock) / 1e6);

    model::StepPreset preset;
    preset.band = band;
    preset.code = pump_code;
    preset.ndiv = divide_ratio;
    preset.filter = {lock, lock, lock};
    preset.first_feedback = 0;
    const long cycles = schedule.step + schedule.after;
    auto samples = model::phase_step_response(params, preset, schedule.step, phase_step, cycles);
    if (long(samples.size()) != cycles)
        throw MeasureError("the model gave " + std::to_string(samples.size()) + " cycles");

    std::vector<double> errors;
    for (long cycle = 0; cycle < cycles; ++cycle) {
        if (samples[cycle].cycle != cycle)
            throw MeasureError("the model's cycles are out of order");
        errors.push_back(samples[cycle].error);
    }
    return errors;
}

// ============================================================================
// Figures
// ============================================================================
std::vector<PhaseSample> loop_phase(const Table& table, double vdd, double stop,
                                    const std::string& feedback_column,
                                    double reach = reference_period / 2)
{
    const auto& time = table.time();
    auto reference = crossings(time, table.column("v(ref)"), vdd / 2, detector_edge);
    auto feedback = crossings(time, table.column(feedback_column), vdd / 2, detector_edge);
    auto samples = phase_errors(reference, feedback, reference_period);

    return samples_reached(samples, stop, reach);
}

void write_trace(const std::string& path, const std::vector<PhaseSample>& samples,
                 const std::string& source)
{
    std::ofstream file(path);
    file << "# " << source << "\n# reference edge (s), feedback minus reference (s)\n";
    for (const auto& sample : samples)
        file << sample.time << " " << sample.error << "\n";
    if (!file)
        throw MeasureError("cannot write " + path);
}

struct LoopFigures {
    double lock_error = 0, spur = 0, power = 0;
};

// Lock error, spur and power over the last judged cycles of the run.
LoopFigures measure_tail(const Table& table, const std::vector<PhaseSample>& samples,
                         double vdd, double stop, bool with_power)
{
    const auto& time = table.time();
    auto judged = last_samples(samples, judged_cycles);
    double window_start = judged.front().time - reference_period / 2;
    double window_stop = judged.back().time + reference_period / 2;
    if (window_stop > stop)
        throw MeasureError("judged window runs past the end of the run");

    std::vector<double> output_edges;
    for (double t : crossings(time, table.column("v(clk_out)"), vdd / 2, Edge::rising))
        if (t >= window_start && t < window_stop)
            output_edges.push_back(t);

    LoopFigures figures;
    figures.lock_error = largest_error(judged);
    figures.spur = reference_spur_dbc(output_edges, reference_frequency);
    if (with_power)
        figures.power = -vdd * time_average(time, table.column("i(vdd)"), window_start, window_stop);
    return figures;
}

// The settled cycles just before the step. The reference edges of the run
// name them, and every one must have its feedback partner.
std::vector<PhaseSample> before_step(const std::vector<PhaseSample>& samples,
                                     const std::vector<double>& edges, int step_cycle)
{
    if (step_cycle < settled_cycles || step_cycle > int(edges.size()))
        throw MeasureError("no room for the settled cycles before the step");
    std::vector<double> expected(edges.begin() + step_cycle - settled_cycles,
                                 edges.begin() + step_cycle);
    return samples_at(samples, expected, reference_period / 4);
}

// ============================================================================
// Ten cycles on transistors
// ============================================================================
// The whole loop on transistors from the preset, released before its first
// judged cycle. The report and the counts are handed back in run, since the
// run goes on beside others in the sign-off bench. The divider must count N
// ring cycles a reference cycle, the output must give N / P edges a
// reference cycle, and the pump must charge C1 while the reference leads and
// discharge it while it lags. C1 is read a quarter cycle before each
// reference edge, with the pump idle.
struct CyclesRun {
    std::string report;
    CycleCount count;
};

void transistor_run(const Corner& corner, const Setting& setting, const Preset& preset, CyclesRun& run)
{
    std::string& report = run.report;
    auto say = [&report](const char* format, auto... values) {
        char line[200];
        std::snprintf(line, sizeof line, format, values...);
        report += line;
    };

    auto shift = [](int cycle) {
        if (cycle >= lag_from && cycle < lag_from + offset_cycles)
            return correction_offset;
        if (cycle >= lead_from && cycle < lead_from + offset_cycles)
            return -correction_offset;
        return 0.0;
    };
    auto edges = reference_edges(from_cycle_one(preset.feedback_edges), preset.reference_delay,
                                 transistor_cycles + 1, shift);
    const double stop = edges.back() + cycles_tail;
    const double release = edges[first_judged] - reference_period / 2;
    OperatingPoint point = operating_point(corner, preset.band, preset.control, "cycles_point");
    report += "ten cycles on transistors: started from " + describe(point) + "\n";
    run_ngspice(corner, "cycles", loop_deck(corner, setting, preset.band, point, {edges.begin() + 1, edges.end()},
                                            release, stop, "cycles.txt"));
    Table table = Table::read(corner.folder + "/cycles.txt");
    auto samples = loop_phase(table, corner.vdd, stop, "v(xpll.fb)", cycles_tail / 2);
    write_trace(corner.folder + "/cycles_phase_error.txt", samples,
                "ten cycles on transistors, corner " + corner.name);
    auto judged = samples_at(samples, {edges.begin() + first_judged, edges.end()}, reference_period / 4);

    double start_error = std::fabs(judged.front().error);
    say("cycles_start_error_ps = %.2f\n", start_error * 1e12);
    if (!(start_error <= held_limit))
        throw MeasureError("the ten cycles do not start in lock: " + std::to_string(start_error * 1e12) + " ps");

    // ring cycles a reference cycle at the divider's clock, output edges at clk_out
    auto rising = [&](const char* column) {
        return crossings(table.time(), table.column(column), corner.vdd / 2, Edge::rising);
    };
    std::vector<double> feedback;
    for (double t : rising("v(xpll.fb)"))
        if (t >= edges[first_judged] - reference_period / 2)
            feedback.push_back(t);
    run.count = count_cycles(feedback, rising("v(xpll.xcore.xosc.clk_fb)"), rising("v(clk_out)"),
                             setting.divide, setting.post_divide);
    const auto& counts = run.count.ring;
    if (counts.size() < std::size_t(transistor_cycles - first_judged))
        throw MeasureError("the ten cycles gave " + std::to_string(counts.size()) + " feedback intervals");
    auto [fewest, most] = std::minmax_element(counts.begin(), counts.end());
    say("cycles_count_min = %d\ncycles_count_max = %d\n", *fewest, *most);
    if (!run.count.fault.empty())
        throw MeasureError(run.count.fault);

    // correction: C1 up while the reference leads, down while it lags
    const auto& time = table.time();
    const auto& c1 = table.column("v(xpll.xcore.c1_top)");
    auto c1_before = [&](int cycle) { return value_at(time, c1, edges[cycle] - reference_period / 4); };
    double lead_change = c1_before(lead_from + offset_cycles) - c1_before(lead_from);
    double lag_change = c1_before(lag_from + offset_cycles) - c1_before(lag_from);
    say("lead_c1_mv = %+.3f\nlag_c1_mv = %+.3f\n", lead_change * 1e3, lag_change * 1e3);
    for (int cycle = first_judged; cycle <= transistor_cycles; ++cycle)
        say("cycle %2d: reference moved %+4.0f ps, feedback minus reference %+7.1f ps\n", cycle,
                    shift(cycle) * 1e12, judged[cycle - first_judged].error * 1e12);
    if (!(lead_change > 0) || !(lag_change < 0))
        throw MeasureError("the pump corrects with the wrong sign: C1 moves " +
                           std::to_string(lead_change * 1e3) + " mV while the reference leads and " +
                           std::to_string(lag_change * 1e3) + " mV while it lags");

    double power = -corner.vdd * time_average(time, table.column("i(vdd)"), edges[first_judged], edges.back());
    say("power over the ten cycles (transistors, run cycles)\npower_mw = %.3f\n", power * 1e3);
}

// ============================================================================
// Settling run
// ============================================================================
// Detector, pump, filter and bias on transistors. The ring and both
// dividers are XSPICE models fitted at the corner: the oscillator to the
// held runs' output frequencies, the feedback divider's delay to its block
// run, and the ring's input at vctrl to its capacitance from an .ac run.
double ring_input_capacitance(const Corner& corner, int band, double control)
{
    const std::string name = "ring_input";
    std::ostringstream deck;
    deck << preset_header(corner, "scuclk ring's control input, small signal")
         << ring_instance("r", band, control, true)
         << ".control\nset num_threads=1\nac lin 1 1meg 1meg\n"
         << "let input_f = -imag(i(vc_r))/(2*pi*1e6)\n"
         << "echo \"input_f = $&input_f\" > " << name << ".txt\n.endc\n.end\n";
    run_ngspice(corner, name, deck.str());
    double capacitance = model::Figures::read(corner.folder + "/" + name + ".txt").get("input_f");
    if (!(capacitance > 10e-15 && capacitance < 5e-12))
        throw MeasureError("the ring's control input reads " + std::to_string(capacitance * 1e12) + " pF");
    std::printf("ring's control input: %.3f pF at %.4f V in band %d (transistors, run %s)\n",
                capacitance * 1e12, control, band, name.c_str());
    return capacitance;
}

struct Behavioural {
    std::vector<std::pair<double, double>> tuning;  // control, ring frequency
    double divider_delay = 0;
    double input_capacitance = 0;
};

std::string settling_deck(const Corner& corner, const Preset& preset, const Behavioural& oscillator,
                          const std::vector<double>& edges, double release, double stop,
                          const std::string& table)
{
    std::ostringstream deck;
    deck << std::setprecision(9)
         << "* scuclk loop settling run, corner " << corner.name
         << " (transistor detector, pump, filter and bias; behavioural oscillator and dividers)\n"
         << ".include " << corner.header << "\n"
         << ".include " << corner.netlist << "\n"
         << ".include " << standard_cell_spice() << "\n\n"
         << "Vdd      vdd      0  {vdd}\n\n"
         << "Vref     ref_source 0 " << reference_source(corner.vdd, edges) << "\n"
         << "Rref     ref_source ref " << reference_impedance << "\n"
         << "Cwref    ref 0 50f\n\n"
         << "Xpfd     ref fb up upb dn dnb vdd 0 pfd\n"
         << "Xbias    vdd 0 vdd ib_cp ib_amp ib_ring ib_buf bias\n"
         << "Xpump    up upb dn dnb" << code_pins(pump_code, 4, "icp") << " " << trim_pins
         << " cp_out c1_top ib_cp ib_amp vdd 0 charge_pump\n"
         << "Xfilter  cp_out c1_top vctrl 0 loop_filter\n"
         << "Cwup     up  0 3f\nCwdn     dn  0 3f\nCwupb    upb 0 3f\nCwdnb    dnb 0 3f\n\n"
         << code_drivers(corner.vdd, release) << "\n"
         << "* oscillator and dividers, fitted at this corner\n"
         << "Cring    vctrl 0 " << oscillator.input_capacitance << "\n"
         << "Aring    vctrl ring_d ring\n"
         << ".model ring d_osc(cntl_array=[";
    for (const auto& [control, frequency] : oscillator.tuning)
        deck << " " << control;
    deck << " ] freq_array=[";
    for (const auto& [control, frequency] : oscillator.tuning)
        deck << " " << frequency;
    deck << " ]\n+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)\n"
         << "Adivide  ring_d fb_d divide\n"
         << ".model divide d_fdiv(div_factor=" << divide_ratio << " high_cycles=" << divide_ratio / 2
         << " i_count=0\n+ rise_delay=" << oscillator.divider_delay << " fall_delay="
         << oscillator.divider_delay << ")\n"
         << "Aout     [fb_d ring_d] [fb clk_out] drive\n"
         << ".model drive dac_bridge(out_low=0 out_high=" << corner.vdd << " t_rise=50p t_fall=50p)\n\n"
         << ".ic v(vctrl)=" << preset.control << " v(c1_top)=" << preset.control
         << " v(cp_out)=" << preset.control << "\n"
         // The detector starts idle. Left to the operating point, its latches
         // settled with up and dn both near 0.59 V at tt, and the first edges
         // then kicked vctrl by 23 mV, so the held run's halves came 0.15% apart.
         << ".ic v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}\n"
         << ".option method=trap\n"
         << ".save v(ref) v(fb) v(clk_out) v(vctrl) v(c1_top)\n"
         << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
         << "tran 5p " << stop << " 0 " << settling_time_step << "\n"
         << "wrdata " << table << " v(ref) v(fb) v(clk_out) v(vctrl) v(c1_top)\n"
         << ".endc\n.end\n";
    return deck.str();
}

// The settling run's own feedback edges with the code held at zero, which
// place its reference edges as the held runs place the transistor loop's.
std::vector<double> settling_feedback(const Corner& corner, const Preset& preset,
                                      const Behavioural& oscillator, double& reference_delay)
{
    std::vector<double> grid;
    for (int cycle = 0; cycle <= settling_schedule.release + 2; ++cycle)
        grid.push_back(2e-9 + cycle * reference_period);
    const double stop = grid.back() + reference_period / 2;
    run_ngspice(corner, "settling_held",
                settling_deck(corner, preset, oscillator, grid, no_release, stop, "settling_held.txt"));
    Table table = Table::read(corner.folder + "/settling_held.txt");
    auto feedback = edges_after(table, "v(fb)", corner.vdd, 0);
    auto reference = edges_after(table, "v(ref)", corner.vdd, 0);
    if (feedback.size() < std::size_t(settling_schedule.release + 1) || reference.empty())
        throw MeasureError("the held settling run gave " + std::to_string(feedback.size()) +
                           " feedback edges");
    reference_delay = reference.front() - grid.front();
    if (!(std::fabs(reference_delay) < 100e-12))
        throw MeasureError("the settling run's reference pin shows no edge near its source's");
    auto settled = settled_frequency(feedback, "the held settling run");
    std::printf("held settling run: %.4f MHz at the feedback, %zu fb edges from %.3f ns\n",
                settled.frequency / 1e6, feedback.size(), feedback.front() * 1e9);
    return feedback;
}

// ============================================================================
// Judging a closed run
// ============================================================================
// Phase error from release to the end: started in lock, settled before the
// step, lock error and spur over the last judged cycles, and the step
// response against the model's from the same preset.
void judge_closed_run(const Corner& corner, const Table& table, const std::vector<double>& edges,
                      double stop, const std::string& feedback_column, const std::string& run,
                      bool with_power, const model::LoopParams& params, int band,
                      const Schedule& schedule)
{
    auto samples = loop_phase(table, corner.vdd, stop, feedback_column);
    write_trace(corner.folder + "/phase_error.txt", samples, run + ", corner " + corner.name);

    // Up to release the loop must follow its held run's edges, or it was
    // not started in lock.
    auto held = samples_at(samples, {edges.begin() + 2, edges.begin() + schedule.release + 1},
                           reference_period / 4);
    double held_error = largest_error(held);
    std::printf("pre_release_error_ps = %.2f\n", held_error * 1e12);
    if (!(held_error <= held_limit))
        throw MeasureError("the loop leaves its preset's edges before release by " +
                           std::to_string(held_error * 1e12) + " ps");

    // settled before the step: the error must stay inside the limit's band
    auto settled = before_step(samples, edges, schedule.step);
    double spread = error_spread(settled);
    std::printf("pre_step_spread_ps = %.2f\n", spread * 1e12);
    std::printf("pre_step_error_ps = %.2f\n", largest_error(settled) * 1e12);
    if (!(spread <= settled_limit))
        std::printf("loop bench: the loop is not settled before the step (spread %.1f ps against %.0f ps), "
                    "so spe_ps and step_error_pct are not taken from a settled loop\n",
                    spread * 1e12, settled_limit * 1e12);

    // The static phase error is a mean over these cycles, so they must
    // not be a ramp.
    double drift = error_drift(settled, reference_period);
    std::printf("pre_step_drift_ps = %+.3f a cycle\n", drift * 1e12);
    if (!(std::fabs(drift) <= drift_limit_cycle))
        throw MeasureError("the phase error still drifts " + std::to_string(drift * 1e12) +
                           " ps a cycle before the step");

    LoopFigures figures = measure_tail(table, samples, corner.vdd, stop, with_power);
    std::printf("figures below from %s\n", run.c_str());
    std::printf("lock_error_ps = %.2f\n", figures.lock_error * 1e12);
    std::printf("spe_ps = %.2f\n", std::fabs(mean_error(settled)) * 1e12);
    std::printf("spur_dbc = %.2f\n", figures.spur);
    if (with_power)
        std::printf("power_mw = %.3f\n", figures.power * 1e3);
    std::printf("static phase error over the %d cycles before the step (cycles %d to %d)\n",
                settled_cycles, schedule.step - settled_cycles, schedule.step - 1);

    // model from the same preset and step
    auto model_errors = model_response(params, band, schedule);
    auto after = samples_at(samples, {edges.begin() + schedule.step, edges.end()},
                            reference_period / 4);
    std::vector<double> closed, predicted;
    std::vector<PhaseSample> model_trace;
    for (std::size_t k = 0; k < edges.size(); ++k)
        model_trace.push_back({edges[k], model_errors[k]});
    for (std::size_t k = 0; k < after.size(); ++k) {
        closed.push_back(after[k].error);
        predicted.push_back(model_errors[schedule.step + k]);
    }
    write_trace(corner.folder + "/model_phase_error.txt", model_trace,
                "loop model at corner " + corner.name + ", parameters from this run's block runs");
    std::vector<PhaseSample> model_settled(model_trace.begin() + schedule.step - settled_cycles,
                                           model_trace.begin() + schedule.step);
    std::printf("model_pre_step_error_ps = %.2f\n", largest_error(model_settled) * 1e12);

    // The responses are compared from each side's settled error before the
    // step. The model carries no static phase error of the detector's paths,
    // and that is judged by its own row.
    std::vector<double> settled_errors, model_settled_errors;
    for (const auto& sample : settled)
        settled_errors.push_back(sample.error);
    for (const auto& sample : model_settled)
        model_settled_errors.push_back(sample.error);
    auto closed_response = step_response(closed, settled_errors);
    auto model_step = step_response(predicted, model_settled_errors);
    std::printf("with the settled errors left in, the responses differ by %.2f%% of the step\n",
                100 * largest_difference(closed, predicted) / phase_step);
    std::printf("step_error_pct = %.2f\n",
                100 * largest_difference(closed_response, model_step) / phase_step);
}

// ============================================================================
// Bench
// ============================================================================
// The closed loop on transistors takes over 30 minutes a corner under a
// whole CI's load, so the bench runs it as two runs: the settling run with
// the behavioural oscillator and dividers, and ten cycles on transistors.
// The whole transistor loop stays as its own mode.
int run_bench(bool whole)
{
    Corner corner = Corner::from_environment();
    std::printf("loop bench at %s: %.2f V, %.0f C, N = %d, code %d, %s\n",
                corner.name.c_str(), corner.vdd, corner.temp, divide_ratio, pump_code,
                whole ? "whole loop on transistors" : "settling run and ten cycles on transistors");

    const Setting setting;
    Preset preset = find_preset(corner, setting, whole ? held_for_whole : held_for_cycles, 3);
    std::printf("preset_band = %d\npreset_vctrl_v = %.4f\n", preset.band, preset.control);

    // the model's block runs go on beside the transistor run
    auto parameters = std::async(std::launch::async, model_parameters, std::cref(corner), std::cref(preset));

    if (whole) {
        auto edges = step_edges(from_cycle_one(preset.feedback_edges), preset.reference_delay, whole_schedule);
        const double stop = edges.back() + reference_period / 2 + 2e-9;
        const double release = edges[whole_schedule.release] - reference_period / 2;
        OperatingPoint point = operating_point(corner, preset.band, preset.control, "loop_point");
        std::printf("closed loop: started from %s\n", describe(point).c_str());
        run_ngspice(corner, "loop", loop_deck(corner, setting, preset.band, point, {edges.begin() + 1, edges.end()},
                                              release, stop, "loop.txt"));
        Table table = Table::read(corner.folder + "/loop.txt");
        auto params = parameters.get();
        judge_closed_run(corner, table, edges, stop, "v(xpll.fb)", "the whole loop on transistors (run loop)",
                         true, params, preset.band, whole_schedule);
        return 0;
    }

    CyclesRun cycles_run;
    auto cycles = std::async(std::launch::async, transistor_run, std::cref(corner), std::cref(setting),
                             std::cref(preset), std::ref(cycles_run));
    // The settling run takes only the held runs and the ring's input from
    // this point, so it does not wait for the model's block runs.
    double input_capacitance = ring_input_capacitance(corner, preset.band, preset.control);

    Behavioural oscillator;
    for (const auto& [control, frequency] : preset.tuning)
        oscillator.tuning.emplace_back(control, frequency);
    oscillator.divider_delay = preset.divider_latency;
    oscillator.input_capacitance = input_capacitance;
    if (oscillator.tuning.size() < 2)
        throw MeasureError("the held runs give fewer than two points of the tuning curve");
    std::printf("behavioural oscillator: %.4f V %.3f MHz to %.4f V %.3f MHz (%zu held runs), "
                "divider delay %.0f ps\n",
                oscillator.tuning.front().first, oscillator.tuning.front().second / 1e6,
                oscillator.tuning.back().first, oscillator.tuning.back().second / 1e6,
                oscillator.tuning.size(), oscillator.divider_delay * 1e12);

    double reference_delay = 0;
    auto feedback = settling_feedback(corner, preset, oscillator, reference_delay);
    auto edges = step_edges(feedback, reference_delay, settling_schedule);
    const double stop = edges.back() + reference_period / 2 + 2e-9;
    const double release = edges[settling_schedule.release] - reference_period / 2;
    run_ngspice(corner, "settling", settling_deck(corner, preset, oscillator, edges, release, stop, "settling.txt"));
    Table table = Table::read(corner.folder + "/settling.txt");
    auto params = parameters.get();
    judge_closed_run(corner, table, edges, stop, "v(fb)",
                     "the settling run (transistor detector, pump, filter and bias; behavioural oscillator "
                     "and dividers; run settling)",
                     false, params, preset.band, settling_schedule);
    cycles.get();
    std::fputs(cycles_run.report.c_str(), stdout);
    return 0;
}

// ============================================================================
// Ten cycles alone
// ============================================================================
// The preset search and the ten cycles on transistors at any N and
// post-divide, with no settling run and no model. The report is printed
// before a failed check is passed on, so a sweep keeps the figures of a
// failing setting.
int run_cycles(const Setting& setting)
{
    Corner corner = Corner::from_environment();
    std::printf("loop bench at %s: %.2f V, %.0f C, N = %d, post-divide %d, code %d, "
                "ten cycles on transistors alone\n",
                corner.name.c_str(), corner.vdd, corner.temp, setting.divide, setting.post_divide, pump_code);
    std::printf("cycles_divide_ratio = %d\ncycles_post_divide = %d\n", setting.divide, setting.post_divide);

    Preset preset = find_preset(corner, setting, held_for_cycles, 2);
    std::printf("preset_band = %d\npreset_vctrl_v = %.4f\n", preset.band, preset.control);

    CyclesRun run;
    auto print = [&run] {
        std::fputs(run.report.c_str(), stdout);
        if (!run.count.output.empty())
            std::printf("output edges over the judged cycles (transistors, run cycles)\n"
                        "cycles_output_edges = %d\ncycles_output_expected = %.1f\n",
                        run.count.output_total, run.count.output_expected);
    };
    try {
        transistor_run(corner, setting, preset, run);
    } catch (...) {
        print();
        throw;
    }
    print();
    return 0;
}

// A whole number of up to three digits, or nothing.
bool parse_whole(const std::string& text, int& value)
{
    auto digit = [](unsigned char c) { return std::isdigit(c) != 0; };
    if (text.empty() || text.size() > 3 || !std::all_of(text.begin(), text.end(), digit))
        return false;
    value = std::stoi(text);
    return true;
}

// Measures a table written by another deck with the same columns, less
// the supply current (the behavioural development bench has none). The
// step edge, when given, marks the settled cycles before it.
int run_measure(const std::string& path, double vdd, double step_edge)
{
    Table table = Table::read(path);
    double stop = table.time().back();
    auto samples = loop_phase(table, vdd, stop, "v(fb)");
    write_trace(path + ".phase", samples, "behavioural loop, " + path);
    LoopFigures figures = measure_tail(table, samples, vdd, stop, false);
    std::printf("lock_error_ps = %.2f\nspur_dbc = %.2f\n", figures.lock_error * 1e12, figures.spur);
    if (std::isfinite(step_edge)) {
        std::vector<double> expected;
        for (int k = settled_cycles; k >= 1; --k)
            expected.push_back(step_edge - k * reference_period);
        auto settled = samples_at(samples, expected, reference_period / 4);
        std::printf("pre_step_error_ps = %.2f\nspe_ps = %.2f\n", largest_error(settled) * 1e12,
                    std::fabs(mean_error(settled)) * 1e12);
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    try {
        if (argc == 1 || (argc == 2 && std::string(argv[1]) == "whole")) {
            int status = run_bench(argc == 2);
            print_processor_time("scuclk_loop");
            return status;
        }
        Setting setting;
        if (argc == 4 && std::string(argv[1]) == "cycles" && parse_whole(argv[2], setting.divide) &&
            parse_whole(argv[3], setting.post_divide) && setting.divide >= divide_least &&
            setting.divide <= divide_most &&
            (setting.post_divide == 1 || setting.post_divide == 2 || setting.post_divide == 4))
            return run_cycles(setting);
        if ((argc == 4 || argc == 5) && std::string(argv[1]) == "measure")
            return run_measure(argv[2], std::stod(argv[3]), argc == 5 ? std::stod(argv[4]) : NAN);
        std::fprintf(stderr, "usage: scuclk_loop            (bench, from the SIGNOFF_* environment)\n"
                             "       scuclk_loop whole      (the whole loop on transistors instead)\n"
                             "       scuclk_loop cycles N P (ten cycles on transistors alone, N 10 to 20, P 1, 2 or 4)\n"
                             "       scuclk_loop measure TABLE VDD [STEP_EDGE]\n");
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "scuclk_loop: %s\n", error.what());
        return 1;
    }
}
