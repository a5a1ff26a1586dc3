// -----------------------------------------------------------------------------
// measure_blocks.cpp -- loop model parameters from block simulations
// -----------------------------------------------------------------------------
#include "measure_blocks.hpp"
#include "linear.hpp"
#include "ring_table.hpp"
#include "run_slots.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <future>
#include <sstream>

namespace scuclk::model {

namespace {

using Complex = std::complex<double>;

constexpr double pi = 3.14159265358979323846;

// ============================================================================
// Bench settings
// ============================================================================
constexpr double reference_frequency = 50e6;
constexpr double reference_edge      = 200e-12;  // 0 to 100% of the source
constexpr double reference_impedance = 200;      // ohm
constexpr double reference_lead      = 1e-9;     // ref ahead of fb
constexpr double hold_resistance     = 1e6;      // DC hold of cp_out in the AC run
constexpr int    filter_code         = 10;       // pump idle, any code
constexpr int    filter_band         = 3;
constexpr int    delay_band          = 2;        // near 1 GHz at the mid tap
constexpr int    delay_ratio         = 10;
constexpr double delay_stop          = 30e-9;
constexpr double delay_from          = 5e-9;     // edges before are not judged
constexpr double delay_spread        = 4e-12;    // last two latencies, settled
constexpr double pole_fit_from       = 1e6;      // the loop's band, where the
constexpr double pole_fit_to         = 20e6;     // lag costs phase margin
constexpr int    ring_chains         = 4;        // band chains of each ring table
constexpr int    pump_shape_steps    = 36;       // cp_out steps from ground to the supply
constexpr int    pump_shape_code     = 11;       // middle of the trimmed codes 7 to 15

std::string bits(int value, int count, const std::string& high, const std::string& low)
{
    std::string text;
    for (int bit = count - 1; bit >= 0; --bit)
        text += " " + (((value >> bit) & 1) ? high : low);
    return text;
}

std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

// KLU solves the same equations as ngspice's default sparse solver, about a
// fifth faster on the extracted ring. It breaks .noise, so noise decks keep
// the default.
std::string deck_head(const Corner& corner, const std::string& title)
{
    std::ostringstream deck;
    deck << "* scuclk " << title << ", corner " << corner.name << " (transistors)\n"
         << ".include " << corner.header << "\n"
         << ".include " << corner.netlist << "\n"
         << ".include " << standard_cell_spice() << "\n"
         << ".option method=trap klu\n"
         << "Vdd vdd 0 {vdd}\n";
    return deck.str();
}

// Bias with diode loads on the outputs that the deck does not use.
std::string bias(bool ring_used)
{
    std::ostringstream text;
    text << "Xbias vdd 0 vdd ib_cp ib_amp ib_ring ib_buf bias\n";
    if (!ring_used)
        text << "XDring ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58\n";
    text << "XDbuf1 ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
         << "XDbuf2 ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58\n";
    return text.str();
}

// Pump with static code, park and tap inputs, and the filter on cp_out.
std::string pump_and_filter(int code)
{
    std::ostringstream text;
    for (int bit = 3; bit >= 0; --bit)
        text << "Vicp" << bit << " icp" << bit << "_in 0 " << (((code >> bit) & 1) ? "{vdd}" : "0")
             << "\nRicp" << bit << " icp" << bit << "_in icp" << bit << " 1k\n";
    text << "Vpark park_in 0 0\nRpark park_in park 1k\n"
         << "Vtap2 tap2_in 0 0\nRtap2 tap2_in tap2 1k\n"
         << "Vtap1 tap1_in 0 0\nRtap1 tap1_in tap1 1k\n"
         << "Vtap0 tap0_in 0 0\nRtap0 tap0_in tap0 1k\n"
         << "Xpump up upb dn dnb icp3 icp2 icp1 icp0 park tap2 tap1 tap0 cp_out c1_top ib_cp ib_amp\n"
         << "+ vdd 0 charge_pump\n"
         << "Xfilter cp_out c1_top vctrl 0 loop_filter\n"
         << "Cwup up 0 3f\nCwupb upb 0 3f\nCwdn dn 0 3f\nCwdnb dnb 0 3f\n";
    return text.str();
}

// Static steering through kit inverters, each source the inverse of its
// output.
std::string static_steering()
{
    return "Vup_in up_in 0 {vdd}\nVupb_in upb_in 0 0\nVdn_in dn_in 0 {vdd}\nVdnb_in dnb_in 0 0\n"
           "Xinvup up_in 0 0 vdd vdd up sky130_fd_sc_hd__inv_2\n"
           "Xinvupb upb_in 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2\n"
           "Xinvdn dn_in 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2\n"
           "Xinvdnb dnb_in 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2\n";
}

// Latest of a sorted list strictly before t; NaN when there is none.
double latest_before(const std::vector<double>& edges, double t)
{
    auto after = std::lower_bound(edges.begin(), edges.end(), t);
    return after == edges.begin() ? NAN : *(after - 1);
}

// ============================================================================
// Filter fit helpers
// ============================================================================
struct Admittances {
    Complex y11, y12, y22;
};

Admittances invert(Complex z11, Complex z12, Complex z21, Complex z22)
{
    Complex det = z11 * z22 - z12 * z21;
    if (std::abs(det) == 0 || !std::isfinite(std::abs(det)))
        throw MeasureError("filter sweep has a singular impedance matrix");
    return {z22 / det, -0.5 * (z12 + z21) / det, z11 / det};
}

struct ZeroBranch {
    double c1 = 0, c2 = 0, residual = INFINITY;
};

// C1 and C2 for y = s C1/(1 + s tau) + s C2 at a given tau, least squares
// relative to |y|.
ZeroBranch solve_zero_branch(const std::vector<double>& frequency,
                             const std::vector<Complex>& y, double tau)
{
    double aa = 0, ab = 0, bb = 0, ay = 0, by = 0;
    std::vector<Complex> a(y.size()), b(y.size());
    for (std::size_t k = 0; k < y.size(); ++k) {
        Complex s(0, 2 * pi * frequency[k]);
        double weight = 1 / std::norm(y[k]);
        a[k] = s / (1.0 + s * tau);
        b[k] = s;
        aa += weight * std::norm(a[k]);
        bb += weight * std::norm(b[k]);
        ab += weight * std::real(std::conj(a[k]) * b[k]);
        ay += weight * std::real(std::conj(a[k]) * y[k]);
        by += weight * std::real(std::conj(b[k]) * y[k]);
    }
    double det = aa * bb - ab * ab;
    ZeroBranch result;
    if (!(std::fabs(det) > 0))
        return result;
    result.c1 = (ay * bb - by * ab) / det;
    result.c2 = (aa * by - ab * ay) / det;
    result.residual = 0;
    for (std::size_t k = 0; k < y.size(); ++k)
        result.residual += std::norm((y[k] - result.c1 * a[k] - result.c2 * b[k]) / y[k]);
    return result;
}

}  // namespace

// ============================================================================
// Figures
// ============================================================================
Figures Figures::parse(const std::string& text, const std::string& origin)
{
    Figures figures;
    figures.origin = origin;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        auto equals = line.find(" = ");
        if (equals == std::string::npos)
            continue;
        std::string name = line.substr(0, equals);
        bool is_name = !name.empty() && name.find_first_not_of(
            "abcdefghijklmnopqrstuvwxyz0123456789_") == std::string::npos;
        if (!is_name)
            continue;
        std::string word = line.substr(equals + 3);
        word.erase(word.find_last_not_of(" \t\r") + 1);
        char* end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (word.empty() || *end != '\0' || !std::isfinite(value))
            throw MeasureError(origin + ": " + name + " is not a number: '" + word + "'");
        if (!figures.values.emplace(name, value).second)
            throw MeasureError(origin + ": " + name + " is given twice");
    }
    return figures;
}

Figures Figures::read(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot open " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parse(text.str(), path);
}

double Figures::get(const std::string& name) const
{
    auto found = values.find(name);
    if (found == values.end())
        throw MeasureError(origin + ": no figure " + name);
    return found->second;
}

std::string describe(const LoopParams& params)
{
    char line[200];
    std::string text = "block parameters, corner " + params.corner + " (transistors, measure_blocks)\n";
    std::snprintf(line, sizeof line, "  taps            %.4f  %.4f  %.4f  %.4f  %.4f V\n", params.tap_bottom,
                  params.tap_low, params.tap_mid, params.tap_high, params.tap_top);
    text += line;
    std::snprintf(line, sizeof line, "  pump code 10    up %.2f uA, down %.2f uA\n",
                  params.pump.up[10] * 1e6, params.pump.down[10] * 1e6);
    text += line;
    std::snprintf(line, sizeof line,
                  "  filter          R1 %.0f ohm, C1 %.2f pF, C2 %.3f pF, R3 %.0f ohm, C3 %.3f pF\n",
                  params.filter.r1, params.filter.c1 * 1e12, params.filter.c2 * 1e12,
                  params.filter.r3, params.filter.c3 * 1e12);
    text += line;
    std::snprintf(line, sizeof line, "  pfd reset       %.1f ps\n  divider delay   %.1f ps\n",
                  params.pfd_reset * 1e12, params.divider_delay * 1e12);
    text += line;
    for (const RingTable* table : {&params.ring, &params.ring_other}) {
        for (int band = 0; band < 8; ++band) {
            const BandCurve& curve = table->band[band];
            if (curve.frequency.empty())
                continue;
            std::snprintf(line, sizeof line,
                          "  ring %4.0f C     band %d: %.1f to %.1f MHz over the window, pushing %.0f MHz/V\n",
                          table->temp, band, curve.at(control_window_low) / 1e6,
                          curve.at(control_window_high) / 1e6, table->pushing[band] / 1e6);
            text += line;
        }
    }
    return text;
}

double other_temperature(double temp)
{
    return temp > 40 ? -40 : 125;
}

// ============================================================================
// Filter fit
// ============================================================================
Filter fit_filter(const FilterSweep& sweep, double tolerance)
{
    std::size_t count = sweep.frequency.size();
    if (count < 8 || sweep.z11.size() != count || sweep.z21.size() != count ||
        sweep.z12.size() != count || sweep.z22.size() != count)
        throw MeasureError("filter sweep needs eight or more points of z11, z21, z12 and z22");
    for (double f : sweep.frequency)
        if (!(f > 0) || !std::isfinite(f))
            throw MeasureError("filter sweep has a frequency that is not positive");

    // R3 and C3
    std::vector<Complex> zero_side(count);
    double conductance = 0, capacitance = 0;
    for (std::size_t k = 0; k < count; ++k) {
        Admittances y = invert(sweep.z11[k], sweep.z12[k], sweep.z21[k], sweep.z22[k]);
        y.y11 -= sweep.hold_conductance;
        conductance += -std::real(y.y12);
        capacitance += std::imag(y.y22 + y.y12) / (2 * pi * sweep.frequency[k]);
        zero_side[k] = y.y11 + y.y12;
    }
    Filter filter;
    filter.r3 = count / conductance;
    filter.c3 = capacitance / count;

    // R1 C1 by a log grid, then golden section about the best point
    constexpr int grid = 161;
    constexpr double tau_low = 1e-10, tau_high = 1e-2;
    auto tau_at = [&](double k) { return tau_low * std::pow(tau_high / tau_low, k / (grid - 1)); };
    int best = 0;
    double best_residual = INFINITY;
    for (int k = 0; k < grid; ++k) {
        double residual = solve_zero_branch(sweep.frequency, zero_side, tau_at(k)).residual;
        if (residual < best_residual) {
            best_residual = residual;
            best = k;
        }
    }
    double low = std::log(tau_at(std::max(best - 1, 0)));
    double high = std::log(tau_at(std::min(best + 1, grid - 1)));
    const double ratio = 0.5 * (std::sqrt(5.0) - 1);
    for (int k = 0; k < 80; ++k) {
        double left = high - ratio * (high - low);
        double right = low + ratio * (high - low);
        double at_left = solve_zero_branch(sweep.frequency, zero_side, std::exp(left)).residual;
        double at_right = solve_zero_branch(sweep.frequency, zero_side, std::exp(right)).residual;
        if (at_left < at_right)
            high = right;
        else
            low = left;
    }
    double tau = std::exp(0.5 * (low + high));
    ZeroBranch branch = solve_zero_branch(sweep.frequency, zero_side, tau);
    filter.c1 = branch.c1;
    filter.c2 = branch.c2;
    filter.r1 = tau / branch.c1;

    bool positive = filter.r1 > 0 && filter.c1 > 0 && filter.c2 > 0 && filter.r3 > 0 &&
                    filter.c3 > 0 && std::isfinite(filter.r1 + filter.c1 + filter.c2 +
                                                   filter.r3 + filter.c3);
    if (!positive)
        throw MeasureError("filter fit gave a part that is not positive: R1 " +
                           std::to_string(filter.r1) + ", C1 " + std::to_string(filter.c1) +
                           ", C2 " + std::to_string(filter.c2) + ", R3 " +
                           std::to_string(filter.r3) + ", C3 " + std::to_string(filter.c3));
    double error = worst_fit_error(sweep, filter);
    if (!(error <= tolerance))
        throw MeasureError("filter fit is " + std::to_string(100 * error) +
                           "% off the sweep at its worst point");
    return filter;
}

double worst_fit_error(const FilterSweep& sweep, const Filter& filter)
{
    double worst = 0;
    for (std::size_t k = 0; k < sweep.frequency.size(); ++k) {
        double f = sweep.frequency[k];
        // the bench's hold is part of the measured port 1
        Complex y_in = filter_admittance(filter, f) + sweep.hold_conductance;
        Complex s(0, 2 * pi * f);
        Complex z11 = 1.0 / y_in;
        Complex z21 = z11 / (1.0 + s * filter.r3 * filter.c3);
        worst = std::max(worst, std::abs(z11 - sweep.z11[k]) / std::abs(sweep.z11[k]));
        worst = std::max(worst, std::abs(z21 - sweep.z21[k]) / std::abs(sweep.z21[k]));
    }
    return worst;
}

// ============================================================================
// Pump currents and ladder taps
// ============================================================================
// Operating points with the steering held through kit inverters and cp_out
// held at the mid tap: idle, up alone and down alone, at every code. Then the
// same three states swept over cp_out from ground to the supply at code 11,
// whose shape scales every code. Against every code's own sweep at ss,
// 125 C, the shape of codes 7 and 15 differs by at most 2.6% of their
// mid-tap current, near 1.57 V (transistors). In the benches' HSPICE
// compatibility mode a sweep point costs about as much as an operating
// point, so one code stands for all.
void measure_pump(const Corner& corner, PumpTable& pump, Ladder& ladder)
{
    std::ostringstream deck;
    deck << deck_head(corner, "pump table") << bias(false) << pump_and_filter(0)
         << static_steering()
         << "Vhold hold 0 {vdd/2}\nRhold hold cp_out 1\n"
         << ".control\nset num_threads=1\n"
         << "op\n"
         << "let tap_bottom = v(xpump.tap_bottom)\nlet tap_low = v(xpump.tap_low)\n"
         << "let tap_mid = v(xpump.tap_mid)\nlet tap_high = v(xpump.tap_high)\n"
         << "let tap_top = v(xpump.tap_top)\n"
         << "echo \"tap_bottom = $&tap_bottom\" > pump_table.txt\n"
         << "echo \"tap_low = $&tap_low\" >> pump_table.txt\n"
         << "echo \"tap_mid = $&tap_mid\" >> pump_table.txt\n"
         << "echo \"tap_high = $&tap_high\" >> pump_table.txt\n"
         << "echo \"tap_top = $&tap_top\" >> pump_table.txt\n"
         << "alter Vhold dc = $&tap_mid\n";
    std::string high = number(corner.vdd);
    for (int code = 0; code < 16; ++code) {
        for (int bit = 0; bit < 4; ++bit)
            deck << "alter Vicp" << bit << " dc = " << (((code >> bit) & 1) ? high : "0") << "\n";
        std::string tag = std::to_string(code);
        deck << "op\nlet idle = i(Vhold)\necho \"idle_" << tag << " = $&idle\" >> pump_table.txt\n"
             << "alter Vup_in dc = 0\nalter Vupb_in dc = " << high << "\n"
             << "op\nlet source = i(Vhold)\necho \"up_" << tag << " = $&source\" >> pump_table.txt\n"
             << "alter Vup_in dc = " << high << "\nalter Vupb_in dc = 0\n"
             << "alter Vdn_in dc = 0\nalter Vdnb_in dc = " << high << "\n"
             << "op\nlet sink = i(Vhold)\necho \"down_" << tag << " = $&sink\" >> pump_table.txt\n"
             << "alter Vdn_in dc = " << high << "\nalter Vdnb_in dc = 0\n";
    }

    // Each sweep is a plot of its own, dc1 to dc3 after the destroy, and the
    // last plot takes the idle and up sweeps over.
    std::string sweep = "dc Vhold 0 " + high + " " + number(corner.vdd / pump_shape_steps) + "\n";
    deck << "set wr_singlescale\nset wr_vecnames\ndestroy all\n";
    for (int bit = 0; bit < 4; ++bit)
        deck << "alter Vicp" << bit << " dc = " << (((pump_shape_code >> bit) & 1) ? high : "0") << "\n";
    deck << sweep << "let idle = i(Vhold)\n"
         << "alter Vup_in dc = 0\nalter Vupb_in dc = " << high << "\n"
         << sweep << "let up = i(Vhold) - dc1.idle\n"
         << "alter Vup_in dc = " << high << "\nalter Vupb_in dc = 0\n"
         << "alter Vdn_in dc = 0\nalter Vdnb_in dc = " << high << "\n"
         << sweep << "let down = dc1.idle - i(Vhold)\nlet up = dc2.up\n"
         << "wrdata pump_shape.txt up down\n";
    deck << ".endc\n.end\n";
    run_deck(corner, "pump_table", deck.str());

    // The figures go to a file of their own: in the log, ngspice's notes on
    // stderr can land inside an echoed line.
    Figures figures = Figures::read(corner.folder + "/pump_table.txt");
    ladder.bottom = figures.get("tap_bottom");
    ladder.low = figures.get("tap_low");
    ladder.mid = figures.get("tap_mid");
    ladder.high = figures.get("tap_high");
    ladder.top = figures.get("tap_top");
    if (!(0 < ladder.bottom && ladder.bottom < ladder.low && ladder.low < ladder.mid && ladder.mid < ladder.high &&
          ladder.high < ladder.top && ladder.top < corner.vdd))
        throw MeasureError("ladder taps out of order: " + std::to_string(ladder.bottom) + ", " +
                           std::to_string(ladder.low) + ", " + std::to_string(ladder.mid) + ", " +
                           std::to_string(ladder.high) + ", " + std::to_string(ladder.top) + " V");

    // Current into the hold source is current the pump sources into cp_out.
    for (int code = 0; code < 16; ++code) {
        std::string tag = std::to_string(code);
        double idle = figures.get("idle_" + tag);
        pump.up[code] = figures.get("up_" + tag) - idle;
        pump.down[code] = idle - figures.get("down_" + tag);
    }
    for (int code = 1; code < 16; ++code)
        if (!(pump.up[code] > 0) || !(pump.down[code] > 0))
            throw MeasureError("pump code " + std::to_string(code) + " gives no current (up " +
                               std::to_string(pump.up[code]) + " A, down " +
                               std::to_string(pump.down[code]) + " A)");

    Table shape = Table::read(corner.folder + "/pump_shape.txt");
    pump.output = shape.time();
    pump.up_shape = shape.column("up");
    pump.down_shape = shape.column("down");
    if (pump.output.size() != static_cast<std::size_t>(pump_shape_steps) + 1)
        throw MeasureError("pump shape has " + std::to_string(pump.output.size()) + " points, " +
                           std::to_string(pump_shape_steps + 1) + " expected");
    for (double& share : pump.up_shape)
        share /= pump.up[pump_shape_code];
    for (double& share : pump.down_shape)
        share /= pump.down[pump_shape_code];
}

// ============================================================================
// Filter
// ============================================================================
// AC current into cp_out and then into vctrl, with the idle pump on cp_out
// and the ring at its DC point on vctrl. A 1 Mohm hold sets cp_out's
// DC level and is taken out of the fit.
Filter measure_filter(const Corner& corner, double hold)
{
    std::ostringstream deck;
    deck << deck_head(corner, "filter impedance") << bias(true) << pump_and_filter(filter_code)
         << static_steering()
         << "Xring vctrl" << bits(filter_band, 3, "vdd", "0")
         << " vdd 0 ring_p ring_n ib_ring vdd 0 ring\n"
         << "Xbuf_fb ring_p ring_n clk_fb ib_buf vdd 0 cmos_buffer\n"
         << "Xbuf_out ring_p ring_n clk_post ib_buf vdd 0 cmos_buffer\n"
         << "Cwrp ring_p 0 4f\nCwrn ring_n 0 4f\nCwcf clk_fb 0 5f\nCwcp clk_post 0 5f\n"
         << "Vhold hold 0 " << number(hold) << "\nRhold hold cp_out " << number(hold_resistance) << "\n"
         << "Iport1 0 cp_out dc 0 ac 1\nIport2 0 vctrl dc 0 ac 0\n"
         << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
         << "ac dec 10 1e4 1e9\n"
         << "let z11_re = real(v(cp_out))\nlet z11_im = imag(v(cp_out))\n"
         << "let z21_re = real(v(vctrl))\nlet z21_im = imag(v(vctrl))\n"
         << "wrdata filter_port1.txt z11_re z11_im z21_re z21_im\n"
         << "alter Iport1 acmag = 0\nalter Iport2 acmag = 1\n"
         << "ac dec 10 1e4 1e9\n"
         << "let z12_re = real(v(cp_out))\nlet z12_im = imag(v(cp_out))\n"
         << "let z22_re = real(v(vctrl))\nlet z22_im = imag(v(vctrl))\n"
         << "wrdata filter_port2.txt z12_re z12_im z22_re z22_im\n"
         << ".endc\n.end\n";
    run_deck(corner, "filter_ac", deck.str());

    Table port1 = Table::read(corner.folder + "/filter_port1.txt");
    Table port2 = Table::read(corner.folder + "/filter_port2.txt");
    if (port1.rows() != port2.rows())
        throw MeasureError("filter sweeps differ in length");
    FilterSweep sweep;
    sweep.hold_conductance = 1 / hold_resistance;
    sweep.frequency = port1.time();
    for (std::size_t k = 0; k < port1.rows(); ++k) {
        if (std::fabs(port2.time()[k] / port1.time()[k] - 1) > 1e-6)
            throw MeasureError("filter sweeps differ in frequency");
        sweep.z11.emplace_back(port1.column("z11_re")[k], port1.column("z11_im")[k]);
        sweep.z21.emplace_back(port1.column("z21_re")[k], port1.column("z21_im")[k]);
        sweep.z12.emplace_back(port2.column("z12_re")[k], port2.column("z12_im")[k]);
        sweep.z22.emplace_back(port2.column("z22_re")[k], port2.column("z22_im")[k]);
    }
    // The loads are not pure capacitors: the run-mode gate into the park
    // buffer and the replica amplifier's input leave about 2% near 30 MHz at
    // ff, against none for the filter alone.
    return fit_filter(sweep, 0.05);
}

// ============================================================================
// Detector reset
// ============================================================================
// The detector drives the pump, ref through its source impedance and fb from
// a kit inverter, ref leading by about 1 ns. The lagging dn pulse lasts the
// reset delay.
double measure_pfd_reset(const Corner& corner, double hold)
{
    const double period = 1 / reference_frequency;
    const double ref_start = 2e-9;
    const double fb_start = ref_start + reference_edge / 2 + reference_lead;
    std::ostringstream deck;
    deck << deck_head(corner, "detector reset") << bias(false) << pump_and_filter(filter_code)
         << "Vref_src ref_src 0 pulse(0 {vdd} " << number(ref_start) << " "
         << number(reference_edge) << " " << number(reference_edge) << " "
         << number(period / 2 - reference_edge) << " " << number(period) << ")\n"
         << "Rref ref_src ref " << number(reference_impedance) << "\n"
         << "Cwref ref 0 5f\n"
         << "Vfb_src fb_src 0 pulse({vdd} 0 " << number(fb_start) << " 100p 100p "
         << number(period / 2 - 100e-12) << " " << number(period) << ")\n"
         << "Xfbdrv fb_src 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2\n"
         << "Cwfb fb 0 5f\n"
         << "Xpfd ref fb up upb dn dnb vdd 0 pfd\n"
         << "Vhold hold 0 " << number(hold) << "\nRhold hold cp_out 1\n"
         // The detector's latches are bistable, and at ff, 125 C, 1.71 V the
         // operating point left dn high, so the run starts them idle.
         << ".ic v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}\n"
         << ".save v(up) v(dn)\n"
         << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
         << "tran 5p " << number(ref_start + 3.25 * period) << " 0 20p\n"
         << "wrdata pfd_reset.txt v(up) v(dn)\n"
         << ".endc\n.end\n";
    run_deck(corner, "pfd_reset", deck.str());

    Table table = Table::read(corner.folder + "/pfd_reset.txt");
    double half = corner.vdd / 2;
    auto pulse_widths = [&](const std::string& column) {
        auto rise = crossings(table.time(), table.column(column), half, Edge::rising);
        auto fall = crossings(table.time(), table.column(column), half, Edge::falling);
        std::vector<double> widths;
        for (double start : rise) {
            if (start < ref_start + period)
                continue;
            auto end = std::upper_bound(fall.begin(), fall.end(), start);
            if (end != fall.end() && *end - start < period / 2)
                widths.push_back(*end - start);
        }
        return widths;
    };
    auto up = pulse_widths("v(up)");
    auto dn = pulse_widths("v(dn)");
    if (up.size() < 3 || dn.size() < 3)
        throw MeasureError("detector run has fewer than three up and dn pulses after the first cycle");
    double up_mean = 0, dn_mean = 0;
    for (std::size_t k = 0; k < 3; ++k) {
        up_mean += up[k] / 3;
        dn_mean += dn[k] / 3;
    }
    // ref comes first, so up must outlast dn by about that offset
    double lead = up_mean - dn_mean;
    if (lead < 0.5 * reference_lead || lead > 1.5 * reference_lead)
        throw MeasureError("detector up outlasts dn by " + std::to_string(lead * 1e12) +
                           " ps with ref leading by " + std::to_string(reference_lead * 1e12) + " ps");
    return dn_mean;
}

// ============================================================================
// Divider latency
// ============================================================================
double divider_latency(const std::vector<double>& ring, const std::vector<double>& clock,
                       const std::vector<double>& feedback, double from, double spread)
{
    std::vector<double> latencies;
    for (double edge : feedback) {
        if (edge < from)
            continue;
        double clock_edge = latest_before(clock, edge);
        double ring_edge = latest_before(ring, clock_edge);
        if (std::isnan(ring_edge))
            continue;
        latencies.push_back(edge - ring_edge);
    }
    if (latencies.size() < 2)
        throw MeasureError("divider run gives fewer than two feedback edges after " +
                           std::to_string(from * 1e9) + " ns");
    double last = latencies.back(), before = latencies[latencies.size() - 2];
    if (!(std::fabs(last - before) <= spread))
        throw MeasureError("divider latency still moving: " + std::to_string(before * 1e12) + " then " +
                           std::to_string(last * 1e12) + " ps");
    return 0.5 * (before + last);
}

// The oscillator path of the top level near 1 GHz with vctrl held at the mid
// tap. Ring crossing to buffer edge, then the rising buffer edge to the
// rising fb edge; each part must be shorter than the ring period, which the
// chain's retimed output keeps at every corner. The run starts from the
// balanced DC operating point with a short pulse into the ring, as the ring
// tables do, so the bias block needs no start-up. With the ring's outputs
// preset apart in place of the pulse the operating point took gmin or
// source stepping, about a quarter of the run. The last two edges past
// delay_from are taken. A run too short for two such edges, or whose two
// disagree, is repeated at twice the length.
double measure_divider_delay(const Corner& corner, double hold)
{
    std::ostringstream deck;
    deck << deck_head(corner, "divider latency")
         << ".include " << corner.root << "/spice/scuclk.spice\n"
         << "Vload vdd_load 0 {vdd}\nVc vc 0 " << number(hold) << "\n"
         << bias(true)
         << "Xpfd 0 fb up upb dn dnb vdd 0 pfd\n"
         << "Xosc vc" << bits(delay_band, 3, "vdd", "0") << " vdd 0"
         << bits(delay_ratio, 5, "vdd", "0") << " vdd 0 0 fb clk_out ib_ring ib_buf vdd 0"
         << " scuclk_oscillator\n";
    for (int k = 1; k <= 4; ++k)
        deck << "Xload" << k << " clk_out 0 0 vdd_load vdd_load load" << k
             << " sky130_fd_sc_hd__clkbuf_16\n";
    deck << "Cwo clk_out 0 50f\n"
         << "Istart 0 xosc.ring_p pwl(0 0 0.1n 0 0.11n 50u 0.15n 50u 0.16n 0)\n"
         << ".save v(xosc.ring_p) v(xosc.ring_n) v(xosc.clk_fb) v(fb)\n";
    const std::string head = deck.str();

    double half = corner.vdd / 2;
    for (double stop = delay_stop;; stop *= 2) {
        std::ostringstream control;
        control << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                << "tran 5p " << number(stop) << " 0 20p\n"
                << "let ring_diff = v(xosc.ring_p) - v(xosc.ring_n)\n"
                << "wrdata divider_delay.txt ring_diff v(xosc.clk_fb) v(fb)\n"
                << ".endc\n.end\n";
        run_deck(corner, "divider_delay", head + control.str());

        Table table = Table::read(corner.folder + "/divider_delay.txt");
        auto ring_up = crossings(table.time(), table.column("ring_diff"), 0, Edge::rising);
        auto ring_down = crossings(table.time(), table.column("ring_diff"), 0, Edge::falling);
        std::vector<double> ring = ring_up;
        ring.insert(ring.end(), ring_down.begin(), ring_down.end());
        std::sort(ring.begin(), ring.end());
        auto clock = crossings(table.time(), table.column("v(xosc.clk_fb)"), half, Edge::rising);
        auto feedback = crossings(table.time(), table.column("v(fb)"), half, Edge::rising);

        bool last = stop >= 2 * delay_stop;
        if (ring_up.size() < 20) {
            if (last)
                throw MeasureError("divider run gives fewer than twenty ring periods");
            continue;
        }
        double ring_period = (ring_up.back() - ring_up.front()) / (ring_up.size() - 1);
        double latency = 0;
        try {
            latency = divider_latency(ring, clock, feedback, delay_from, delay_spread);
        } catch (const MeasureError&) {
            if (last)
                throw;
            continue;
        }
        if (!(latency > 0) || latency > 0.8 * ring_period)
            throw MeasureError("divider latency " + std::to_string(latency * 1e12) +
                               " ps is not well inside one ring period");
        return latency;
    }
}

// ============================================================================
// Ring control pole
// ============================================================================
double fit_single_pole(const std::vector<double>& frequency,
                       const std::vector<std::complex<double>>& response, double from, double to)
{
    if (frequency.size() < 2 || frequency.size() != response.size() || std::abs(response.front()) == 0)
        throw MeasureError("control-path response needs two or more points and a start");
    // A DC gain is real, so the lag is taken from the sign of the first point.
    double dc_sign = std::real(response.front()) < 0 ? -1 : 1;
    double ff = 0, ft = 0;
    int used = 0;
    for (std::size_t k = 0; k < frequency.size(); ++k) {
        if (frequency[k] < from || frequency[k] > to)
            continue;
        double lag = -std::arg(response[k] * dc_sign);
        if (!(lag > 0) || lag >= pi / 2)
            throw MeasureError("control-path phase lag of " + std::to_string(lag * 180 / pi) +
                               " deg at " + std::to_string(frequency[k] / 1e6) + " MHz is not one pole's");
        ff += frequency[k] * frequency[k];
        ft += frequency[k] * std::tan(lag);
        ++used;
    }
    if (used < 3)
        throw MeasureError("control-path response has fewer than three points in the fit band");
    return ff / ft;
}

// The ring with both buffers and their kit-inverter loads at its DC point,
// vctrl carrying the AC drive. The tails' current sets the outputs' common
// mode, so that response holds the control path without probing inside the
// ring.
BandCurve measure_control_pole(const Corner& corner)
{
    std::vector<double> controls = table_controls();
    std::ostringstream deck;
    deck << deck_head(corner, "ring control pole") << bias(true)
         << "Vc vc 0 dc " << number(controls.front()) << " ac 1\n"
         << "Xring vc" << bits(control_pole_band, 3, "vdd", "0") << " vdd 0 ring_p ring_n ib_ring vdd 0 ring\n"
         << "Xbuf_fb ring_p ring_n clk_fb ib_buf vdd 0 cmos_buffer\n"
         << "Xbuf_out ring_p ring_n clk_post ib_buf vdd 0 cmos_buffer\n"
         << "Xload_fb clk_fb 0 0 vdd vdd load_fb sky130_fd_sc_hd__inv_4\n"
         << "Xload_post clk_post 0 0 vdd vdd load_post sky130_fd_sc_hd__inv_4\n"
         << "Cwrp ring_p 0 4f\nCwrn ring_n 0 4f\nCwcf clk_fb 0 10f\nCwcp clk_post 0 10f\n"
         << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n";
    for (std::size_t k = 0; k < controls.size(); ++k) {
        std::string tag = std::to_string(k);
        deck << "alter Vc dc = " << number(controls[k]) << "\n"
             << "ac dec 20 1e5 " << number(pole_fit_to) << "\n"
             << "let common_re = real(v(ring_p) + v(ring_n))\n"
             << "let common_im = imag(v(ring_p) + v(ring_n))\n"
             << "wrdata control_pole_" << tag << ".txt common_re common_im\n";
    }
    deck << ".endc\n.end\n";
    run_deck(corner, "control_pole", deck.str());

    BandCurve poles;
    for (std::size_t k = 0; k < controls.size(); ++k) {
        Table table = Table::read(corner.folder + "/control_pole_" + std::to_string(k) + ".txt");
        std::vector<std::complex<double>> response;
        for (std::size_t row = 0; row < table.rows(); ++row)
            response.emplace_back(table.column("common_re")[row], table.column("common_im")[row]);
        poles.control.push_back(controls[k]);
        poles.frequency.push_back(fit_single_pole(table.time(), response, pole_fit_from, pole_fit_to));
    }
    return poles;
}

// ============================================================================
// Every block
// ============================================================================
// The ring table at the corner's temperature, in four chains of bands, and
// the block runs share the bench's ngspice slots. The block runs after the
// pump table need its mid tap, and they hold one slot from the pump table
// on, which takes about as long as a chain of the ring table. The table
// at the other end is needed last (by the drift cases and the room table
// alone), so it is started when the rest is done, at filler priority, and
// handed back unfinished. The combined drift case needs its pushing, which
// is measured in one band and carried to the others by fill_pushing.
StagedBlocks start_blocks(const Corner& corner)
{
    StagedBlocks staged;
    LoopParams& params = staged.params;
    params.corner = corner.name;
    params.vdd = corner.vdd;
    params.temp = corner.temp;
    params.reference = reference_frequency;

    auto own = std::async(std::launch::async, [&corner] {
        return measure_ring_table(corner, corner.vdd, corner.temp, "ring_own", Pushing::every_band, ring_chains,
                                  model_table_controls(corner.vdd));
    });
    auto pole = std::async(std::launch::async, [&corner] { return measure_control_pole(corner); });
    auto blocks = std::async(std::launch::async, [&corner, &params] {
        run_in_slot(Priority::critical, [&] {
            Ladder ladder;
            measure_pump(corner, params.pump, ladder);
            params.tap_bottom = ladder.bottom;
            params.tap_low = ladder.low;
            params.tap_mid = ladder.mid;
            params.tap_high = ladder.high;
            params.tap_top = ladder.top;
            params.pfd_reset = measure_pfd_reset(corner, ladder.mid);
            params.filter = measure_filter(corner, ladder.mid);
            params.divider_delay = measure_divider_delay(corner, ladder.mid);
        });
    });
    blocks.get();
    params.control_pole = pole.get();
    params.ring = own.get();

    staged.other = std::async(std::launch::async, [&corner, own = params.ring] {
        PriorityScope scope(Priority::filler);
        RingTable other = measure_ring_table(corner, corner.vdd, other_temperature(corner.temp), "ring_other",
                                             Pushing::one_band, ring_chains, model_table_controls(corner.vdd));
        fill_pushing(other, own);
        return other;
    });
    return staged;
}

}  // namespace scuclk::model
