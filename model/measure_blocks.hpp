// -----------------------------------------------------------------------------
// measure_blocks.hpp -- loop model parameters from block simulations
// -----------------------------------------------------------------------------
#pragma once

#include "params.hpp"
#include "spice_run.hpp"

#include <complex>
#include <future>
#include <map>
#include <string>
#include <vector>

namespace scuclk::model {

// Every parameter of the loop at the corner, from ngspice runs of the
// blocks in corner.folder (transistors), in two steps: all but the ring
// table at the other temperature end, whose runs go on while the caller
// uses the rest. Nothing is typed in.
struct StagedBlocks {
    LoopParams params;                // ring_other still empty
    std::future<RingTable> other;
};
StagedBlocks start_blocks(const Corner& corner);

// Summary for the bench log, one parameter a line, with no "name = value"
// lines so that nothing in it is read as a figure.
std::string describe(const LoopParams& params);

// The parts, one run each.
struct Ladder {
    double bottom = 0, low = 0, mid = 0, high = 0, top = 0;  // V
};
void measure_pump(const Corner& corner, PumpTable& pump, Ladder& ladder);
Filter measure_filter(const Corner& corner, double hold);
double measure_pfd_reset(const Corner& corner, double hold);
double measure_divider_delay(const Corner& corner, double hold);

// Divider latency from sorted edge times: the ring's zero crossings both
// ways, the buffer's rising edges and the feedback's rising edges. For each
// feedback edge from the given time on, the time back to the ring crossing
// before the buffer edge before it. Returns the mean of the last two, which
// must agree within spread; fewer than two, or more apart, throws.
double divider_latency(const std::vector<double>& ring, const std::vector<double>& clock,
                       const std::vector<double>& feedback, double from, double spread);

// Pole of the ring's control path (vctrl to tail current) against vctrl, Hz,
// from the AC response of the ring outputs' common mode at each table point,
// in one band.
constexpr int control_pole_band = 2;
BandCurve measure_control_pole(const Corner& corner);

// Single pole that gives the response's phase lag between from and to,
// least squares in tan(lag) = f/fp, with the first point taken as near DC.
// Throws when there is no lag or more than one pole's.
double fit_single_pole(const std::vector<double>& frequency,
                       const std::vector<std::complex<double>>& response, double from, double to);

// The other end of the temperature range.
double other_temperature(double temp);

// ============================================================================
// Result reading
// ============================================================================
// "name = number" lines of a simulator log. A repeated name, a value that is
// not a finite number or a name asked for and absent throws MeasureError.
class Figures {
public:
    static Figures parse(const std::string& text, const std::string& origin);
    static Figures read(const std::string& path);

    double get(const std::string& name) const;

private:
    std::string origin;
    std::map<std::string, double> values;
};

// ============================================================================
// Filter fit
// ============================================================================
// Two-port impedances of the filter with its loads, port 1 cp_out and port 2
// vctrl, at each frequency (z12 = z21 for a passive network).
struct FilterSweep {
    std::vector<double> frequency;
    std::vector<std::complex<double>> z11, z21, z12, z22;
    double hold_conductance = 0;  // S, the bench's own shunt on port 1
};

// R1, C1, C2, R3 and C3 of the third-order network that matches the sweep.
// Inverting to admittances gives -1/R3 in y12 and s C3 in y22 + y12 exactly;
// y11 + y12 = s C1/(1 + s R1 C1) + s C2 is fitted by a search on R1 C1 with
// C1 and C2 solved at each step. Throws when the result leaves any point
// more than the tolerance (relative) off, or a part comes out negative.
Filter fit_filter(const FilterSweep& sweep, double tolerance = 0.02);

// Largest relative error of the fitted network's z11 and z21 against the
// sweep.
double worst_fit_error(const FilterSweep& sweep, const Filter& filter);

}  // namespace scuclk::model
