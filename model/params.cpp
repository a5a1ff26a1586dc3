// -----------------------------------------------------------------------------
// params.cpp -- ring-table and pump-curve look-ups
// -----------------------------------------------------------------------------
#include "params.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace scuclk::model {

namespace {

void check(const BandCurve& curve)
{
    if (curve.control.size() < 2 || curve.control.size() != curve.frequency.size())
        throw std::runtime_error("band curve needs two or more points of control and frequency");
}

// Index of the segment holding x, clamped to the first and last.
std::size_t segment(const std::vector<double>& x, double value)
{
    std::size_t k = 0;
    while (k + 2 < x.size() && value > x[k + 1])
        ++k;
    return k;
}

// Piecewise linear, held at the ends.
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double value)
{
    if (value <= x.front())
        return y.front();
    if (value >= x.back())
        return y.back();
    std::size_t k = segment(x, value);
    double share = (value - x[k]) / (x[k + 1] - x[k]);
    return y[k] + share * (y[k + 1] - y[k]);
}

double pump_curve_at(const std::vector<double>& output, const std::array<std::vector<double>, 16>& curves,
                     int code, double cp_out)
{
    if (code < 0 || code > 15)
        throw std::runtime_error("pump code " + std::to_string(code) + " out of range");
    const std::vector<double>& curve = curves[code];
    if (output.size() < 2 || curve.size() != output.size())
        throw std::runtime_error("pump code " + std::to_string(code) + " has no curve against cp_out");
    return interpolate(output, curve, cp_out);
}

}  // namespace

double PumpTable::up_at(int code, double cp_out) const
{
    return pump_curve_at(output, up_curve, code, cp_out);
}

double PumpTable::down_at(int code, double cp_out) const
{
    return pump_curve_at(output, down_curve, code, cp_out);
}

double BandCurve::at(double vctrl) const
{
    check(*this);
    return interpolate(control, frequency, vctrl);
}

double BandCurve::slope(double vctrl) const
{
    check(*this);
    std::size_t k = segment(control, vctrl);
    return (frequency[k + 1] - frequency[k]) / (control[k + 1] - control[k]);
}

double BandCurve::control_for(double target) const
{
    check(*this);
    for (std::size_t k = 0; k + 1 < control.size(); ++k) {
        double low = frequency[k], high = frequency[k + 1];
        if ((target - low) * (target - high) <= 0 && high != low)
            return control[k] + (target - low) / (high - low) * (control[k + 1] - control[k]);
    }
    return NAN;
}

}  // namespace scuclk::model
