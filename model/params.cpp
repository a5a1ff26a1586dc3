// -----------------------------------------------------------------------------
// params.cpp -- tuning-table look-ups
// -----------------------------------------------------------------------------
#include "params.hpp"

#include <cmath>
#include <stdexcept>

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

}  // namespace

double BandCurve::at(double vctrl) const
{
    check(*this);
    if (vctrl <= control.front())
        return frequency.front();
    if (vctrl >= control.back())
        return frequency.back();
    std::size_t k = segment(control, vctrl);
    double share = (vctrl - control[k]) / (control[k + 1] - control[k]);
    return frequency[k] + share * (frequency[k + 1] - frequency[k]);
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
