// -----------------------------------------------------------------------------
// params.cpp -- ring-table and pump-shape look-ups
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

double shape_at(const std::vector<double>& output, const std::vector<double>& shape, double cp_out)
{
    if (output.size() < 2 || shape.size() != output.size())
        throw std::runtime_error("pump has no shape against cp_out");
    return interpolate(output, shape, cp_out);
}

double current_of(const std::array<double, 16>& currents, int code)
{
    if (code < 0 || code > 15)
        throw std::runtime_error("pump code " + std::to_string(code) + " out of range");
    return currents[code];
}

}  // namespace

double PumpTable::up_share(double cp_out) const
{
    return shape_at(output, up_shape, cp_out);
}

double PumpTable::down_share(double cp_out) const
{
    return shape_at(output, down_shape, cp_out);
}

double PumpTable::up_at(int code, double cp_out) const
{
    return current_of(up, code) * up_share(cp_out);
}

double PumpTable::down_at(int code, double cp_out) const
{
    return current_of(down, code) * down_share(cp_out);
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
