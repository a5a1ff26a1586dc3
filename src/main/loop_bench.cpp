// -----------------------------------------------------------------------------
// loop_bench.cpp -- closed transistor loop at 1 GHz, N = 20
// -----------------------------------------------------------------------------
#include "loop_metrics.hpp"
#include "spice_run.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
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
constexpr int    pump_code           = 10;
constexpr double target_frequency    = reference_frequency * divide_ratio;

constexpr double reference_edge      = 200e-12;  // 10-90 of the source
constexpr double reference_impedance = 200;      // ohm
constexpr double phase_step          = 1e-9;
constexpr int    cycles_before_step  = 10;
constexpr int    cycles_after_step   = 55;
constexpr int    judged_cycles       = 20;
constexpr double max_time_step       = 20e-12;   // 50 points a 1 GHz cycle

constexpr double window_low          = 0.40;
constexpr double window_high         = 1.20;

// The PFD acts on rising edges of ref and fb.
constexpr Edge detector_edge = Edge::rising;

std::string bits(int value, int count, const char* high, const char* low)
{
    std::string text;
    for (int bit = count - 1; bit >= 0; --bit)
        text += std::string(" ") + (((value >> bit) & 1) ? high : low);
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
// Preset: band, control voltage and first feedback edge
// ============================================================================
// The loop starts near lock. Short runs of the ring on its own bias pick the
// band. Two open-loop runs of the loop's own oscillator path then give the
// control voltage by a secant, and the first feedback edge, to which the
// reference is aligned.
struct Preset {
    int band = -1;
    double control = 0;
    double first_feedback_edge = 0;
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

// Every run starts from power-up (uic): the dividers' dynamic nodes give no
// DC operating point.
std::string control_block(const std::string& stop, const std::string& table,
                          const std::vector<std::string>& columns)
{
    std::ostringstream text;
    text << ".option method=trap\n.save";
    for (const auto& column : columns)
        text << " " << column;
    text << "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
         << "tran 5p " << stop << " 0 " << max_time_step << " uic\n"
         << "wrdata " << table;
    for (const auto& column : columns)
        text << " " << column;
    text << "\n.endc\n.end\n";
    return text.str();
}

// Ring, both buffers and bias, with a clock input of each divider as load.
std::string ring_instance(const std::string& id, int band, double control)
{
    std::ostringstream text;
    text << "* band " << band << ", vctrl " << control << " V\n"
         << "Vc_" << id << " vc_" << id << " 0 " << control << "\n"
         << "Xbias_" << id << " vdd 0 vdd icp_" << id << " iamp_" << id
         << " iring_" << id << " ibuf_" << id << " bias\n"
         << "Xring_" << id << " vc_" << id << bits(band, 3, "vdd", "0")
         << " vdd p_" << id << " n_" << id << " iring_" << id << " vdd 0 ring\n"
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

// The loop's oscillator path and bias, the detector as the feedback load and
// the clock-buffer load on the output, with the control voltage held.
std::string path_instance(const std::string& id, int band, double control)
{
    std::ostringstream text;
    text << "* band " << band << ", vctrl " << control << " V\n"
         << "Vc_" << id << " vc_" << id << " 0 " << control << "\n"
         << "Xbias_" << id << " vdd 0 vdd icp_" << id << " iamp_" << id
         << " iring_" << id << " ibuf_" << id << " bias\n"
         << "Xpfd_" << id << " 0 fb_" << id << " up_" << id << " upb_" << id
         << " dn_" << id << " dnb_" << id << " vdd 0 pfd\n"
         << "Xosc_" << id << " vc_" << id << bits(band, 3, "vdd", "0") << " vdd"
         << bits(divide_ratio, 5, "vdd", "0") << " vdd 0 0 fb_" << id << " out_" << id
         << " iring_" << id << " ibuf_" << id << " vdd 0 scuclk_oscillator\n";
    for (int k = 1; k <= 4; ++k)
        text << "Xl" << k << "_" << id << " out_" << id << " 0 0 vdd_load vdd_load l" << k
             << "_" << id << " sky130_fd_sc_hd__clkbuf_16\n";
    text << "Cwo_" << id << " out_" << id << " 0 50f\n"
         << ".ic v(xosc_" << id << ".ring_p)={vdd} v(xosc_" << id << ".ring_n)={vdd-0.6}\n";
    return text.str();
}

std::string preset_header(const Corner& corner, const std::string& title)
{
    return header(corner, title) + ".include " + corner.root + "/spice/scuclk.spice\n" +
           ".include " + standard_cell_spice() + "\n" +
           "Vdd vdd 0 {vdd}\nVload vdd_load 0 {vdd}\n";
}

// Frequency of the ring on its own bias, at the feedback buffer's output.
double ring_frequency(const Corner& corner, int band, double control)
{
    std::ostringstream deck;
    deck << preset_header(corner, "scuclk preset, ring alone")
         << ring_instance("r", band, control)
         << control_block("40n", "preset_ring.txt", {"v(fb_r)"});
    run_ngspice(corner, "preset_ring", deck.str());
    Table table = Table::read(corner.folder + "/preset_ring.txt");
    double frequency = mean_frequency(edges_after(table, "v(fb_r)", corner.vdd, 15e-9));
    std::printf("ring alone: band %d, vctrl %.4f V, %.2f MHz\n", band, control, frequency / 1e6);
    return frequency;
}

struct PathRun {
    double frequency;
    double first_feedback_edge;
};

// The loop's own oscillator path, open, at a held control voltage.
PathRun path_frequency(const Corner& corner, int band, double control)
{
    std::ostringstream deck;
    deck << preset_header(corner, "scuclk preset, oscillator path")
         << path_instance("p", band, control)
         << control_block("100n", "preset_path.txt", {"v(fb_p)", "v(out_p)"});
    run_ngspice(corner, "preset_path", deck.str());
    Table table = Table::read(corner.folder + "/preset_path.txt");
    auto feedback = edges_after(table, "v(fb_p)", corner.vdd, 1e-9);
    if (feedback.empty())
        throw MeasureError("no feedback edge in the oscillator path run");
    PathRun run{mean_frequency(edges_after(table, "v(out_p)", corner.vdd, 30e-9)), feedback.front()};
    std::printf("oscillator path: band %d, vctrl %.4f V, %.3f MHz, first fb edge %.3f ns\n",
                band, control, run.frequency / 1e6, run.first_feedback_edge * 1e9);
    return run;
}

Preset find_preset(const Corner& corner)
{
    // band whose middle lies nearest the target (frequency falls as band rises)
    const double middle = 0.5 * (window_low + window_high);
    std::vector<double> at_middle(8, NAN);
    auto middle_frequency = [&](int band) {
        if (std::isnan(at_middle[band]))
            at_middle[band] = ring_frequency(corner, band, middle);
        return at_middle[band];
    };
    int band = 3;
    int direction = middle_frequency(band) > target_frequency ? 1 : -1;
    while (band + direction >= 0 && band + direction <= 7) {
        double here = std::fabs(std::log(middle_frequency(band) / target_frequency));
        double next = std::fabs(std::log(middle_frequency(band + direction) / target_frequency));
        if (next >= here)
            break;
        band += direction;
    }

    // the band's ends; step to a neighbour if the target lies outside
    Preset preset;
    for (int attempt = 0; attempt < 3 && preset.band < 0; ++attempt) {
        double low = ring_frequency(corner, band, window_low);
        double mid = middle_frequency(band);
        double high = ring_frequency(corner, band, window_high);
        if (target_frequency < low && band < 7) {
            ++band;
        } else if (target_frequency > high && band > 0) {
            --band;
        } else if (low <= target_frequency && target_frequency <= high) {
            preset.band = band;
            preset.control = target_frequency < mid
                ? window_low + (target_frequency - low) / (mid - low) * (middle - window_low)
                : middle + (target_frequency - mid) / (high - mid) * (window_high - middle);
        } else {
            break;
        }
    }
    if (preset.band < 0)
        throw MeasureError("no band reaches the target inside the control window");

    // secant on the loop's own oscillator path
    const double nudge = 0.02;
    PathRun first = path_frequency(corner, preset.band, preset.control);
    double second_control = preset.control + (first.frequency < target_frequency ? nudge : -nudge);
    PathRun second = path_frequency(corner, preset.band, second_control);
    double slope = (second.frequency - first.frequency) / (second_control - preset.control);
    if (!(slope > 0))
        throw MeasureError("the oscillator path does not rise with vctrl");
    preset.control = second_control + (target_frequency - second.frequency) / slope;
    preset.first_feedback_edge = second.first_feedback_edge;
    return preset;
}

// ============================================================================
// Closed loop
// ============================================================================
std::string reference_source(double vdd, double first_edge, double stop)
{
    std::ostringstream pwl;
    pwl << "PWL(0 0";
    const double ramp = reference_edge / 0.8;
    const double step_time = first_edge + cycles_before_step * reference_period - ramp;
    for (int cycle = 0; first_edge + cycle * reference_period < stop; ++cycle) {
        double start = first_edge - ramp / 2 + cycle * reference_period;
        if (start >= step_time)
            start += phase_step;
        double half = start + reference_period / 2;
        pwl << "\n+ " << start << " 0 " << start + ramp << " " << vdd
            << " " << half << " " << vdd << " " << half + ramp << " 0";
    }
    pwl << ")";
    return pwl.str();
}

std::string loop_deck(const Corner& corner, const Preset& preset, double stop)
{
    std::ostringstream deck;
    deck << header(corner, "scuclk closed loop at 1 GHz")
         << ".include " << corner.root << "/spice/scuclk.spice\n"
         << ".include " << standard_cell_spice() << "\n\n"
         << "Vdd      vdd      0  {vdd}\n"
         << "Vload    vdd_load 0  {vdd}\n\n"
         << "Vref     ref_source 0 " << reference_source(corner.vdd, preset.first_feedback_edge, stop) << "\n"
         << "Rref     ref_source ref " << reference_impedance << "\n"
         << "Cwref    ref 0 50f\n\n"
         << "Xpll ref clk_out vdd" << bits(preset.band, 3, "vdd", "0")
         << bits(pump_code, 4, "vdd", "0") << " 0 0 vdd"
         << bits(divide_ratio, 5, "vdd", "0") << " vdd 0 0 vdd 0 scuclk\n\n"
         << "Xload1 clk_out 0 0 vdd_load vdd_load load1 sky130_fd_sc_hd__clkbuf_16\n"
         << "Xload2 clk_out 0 0 vdd_load vdd_load load2 sky130_fd_sc_hd__clkbuf_16\n"
         << "Xload3 clk_out 0 0 vdd_load vdd_load load3 sky130_fd_sc_hd__clkbuf_16\n"
         << "Xload4 clk_out 0 0 vdd_load vdd_load load4 sky130_fd_sc_hd__clkbuf_16\n"
         << "Cwout  clk_out 0 50f\n\n"
         << ".ic v(xpll.vctrl)=" << preset.control << " v(xpll.cp_out)=" << preset.control
         << " v(xpll.c1_top)=" << preset.control << "\n"
         << ".ic v(xpll.xosc.ring_p)={vdd} v(xpll.xosc.ring_n)={vdd-0.6}\n"
         << ".option method=trap\n"
         << ".save v(ref) v(xpll.fb) v(clk_out) v(xpll.vctrl) i(vdd)\n"
         << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
         << "tran 5p " << stop << " 0 " << max_time_step << " uic\n"
         << "wrdata loop.txt v(ref) v(xpll.fb) v(clk_out) v(xpll.vctrl) i(vdd)\n"
         << ".endc\n.end\n";
    return deck.str();
}

struct LoopFigures {
    double lock_error = 0, static_error = 0, spur = 0, power = 0;
};

LoopFigures measure_loop(const Table& table, double vdd, double stop, const std::string& trace,
                         bool with_power, const std::string& feedback_column = "v(xpll.fb)")
{
    const auto& time = table.time();
    auto reference = crossings(time, table.column("v(ref)"), vdd / 2, detector_edge);
    auto feedback = crossings(time, table.column(feedback_column), vdd / 2, detector_edge);
    auto samples = phase_errors(reference, feedback, reference_period);

    std::ofstream file(trace);
    file << "# reference edge (s), feedback minus reference (s)\n";
    for (const auto& sample : samples)
        file << sample.time << " " << sample.error << "\n";

    // keep the edges whose whole period lies inside the run
    while (!samples.empty() && samples.back().time + reference_period / 2 > stop)
        samples.pop_back();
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
    figures.static_error = std::fabs(mean_error(judged));
    figures.spur = reference_spur_dbc(output_edges, reference_frequency);
    if (with_power)
        figures.power = -vdd * time_average(time, table.column("i(vdd)"), window_start, window_stop);
    return figures;
}

int run_bench()
{
    Corner corner = Corner::from_environment();
    std::printf("loop bench at %s: %.2f V, %.0f C, transistors, N = %d, code %d\n",
                corner.name.c_str(), corner.vdd, corner.temp, divide_ratio, pump_code);

    Preset preset = find_preset(corner);
    std::printf("preset_band = %d\npreset_vctrl_v = %.4f\n", preset.band, preset.control);

    const double stop = preset.first_feedback_edge +
                        (cycles_before_step + cycles_after_step) * reference_period + 5e-9;
    run_ngspice(corner, "loop", loop_deck(corner, preset, stop));
    Table table = Table::read(corner.folder + "/loop.txt");
    LoopFigures figures = measure_loop(table, corner.vdd, stop, corner.folder + "/phase_error.txt", true);

    std::printf("lock_error_ps = %.2f\n", figures.lock_error * 1e12);
    std::printf("spe_ps = %.2f\n", figures.static_error * 1e12);
    std::printf("spur_dbc = %.2f\n", figures.spur);
    std::printf("power_mw = %.3f\n", figures.power * 1e3);
    return 0;
}

// Measures a table written by another deck with the same columns, less
// the supply current (the behavioural development bench has none).
int run_measure(const std::string& path, double vdd)
{
    Table table = Table::read(path);
    double stop = table.time().back();
    LoopFigures figures = measure_loop(table, vdd, stop, path + ".phase", false, "v(fb)");
    std::printf("lock_error_ps = %.2f\nspe_ps = %.2f\nspur_dbc = %.2f\n",
                figures.lock_error * 1e12, figures.static_error * 1e12, figures.spur);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    try {
        if (argc == 1)
            return run_bench();
        if (argc == 4 && std::string(argv[1]) == "measure")
            return run_measure(argv[2], std::stod(argv[3]));
        std::fprintf(stderr, "usage: scuclk_loop            (bench, from the SIGNOFF_* environment)\n"
                             "       scuclk_loop measure TABLE VDD\n");
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "scuclk_loop: %s\n", error.what());
        return 1;
    }
}
