// -----------------------------------------------------------------------------
// room.cpp -- room of a lock point to its band's window ends
// -----------------------------------------------------------------------------
#include "room.hpp"
#include "ring_table.hpp"

#include <cmath>
#include <cstdio>

namespace scuclk::model {

namespace {

void check_band(const RingTable& table, int band)
{
    const std::string name = "room: band " + std::to_string(band) + " at " + std::to_string(table.temp) + " C";
    const BandCurve& curve = table.band[band];
    if (curve.control.size() < 2 || curve.control.size() != curve.frequency.size())
        throw MeasureError(name + " has no curve");
    if (!(curve.control.front() <= control_window_low + 1e-9 && curve.control.back() >= control_window_high - 1e-9))
        throw MeasureError(name + " does not span the control window");
    for (double f : curve.frequency)
        if (!(f > 0) || !std::isfinite(f))
            throw MeasureError(name + " has a frequency that is not positive");
    if (!std::isfinite(table.pushing[band]))
        throw MeasureError(name + " has no pushing");
}

}  // namespace

std::string LockRoom::where() const
{
    char text[64];
    std::snprintf(text, sizeof text, "%.0f C, %.2f V, %s", least_temp, least_supply, least_above ? "above" : "below");
    return text;
}

LockRoom lock_room(const RingTable& own, const RingTable& other, int band, double target)
{
    if (band < 0 || band > 7)
        throw MeasureError("room: band " + std::to_string(band) + " out of range");
    if (!(target > 0) || !std::isfinite(target))
        throw MeasureError("room: target is not positive");
    if (!(own.vdd > 0) || std::fabs(other.vdd - own.vdd) > 1e-9)
        throw MeasureError("room: the tables are not at one supply");
    check_band(own, band);
    check_band(other, band);

    LockRoom room;
    auto rooms = [&](const RingTable& table, double supply, bool judged) {
        const BandCurve& curve = table.band[band];
        double shift = table.pushing[band] * (supply - table.vdd);
        double below = 100 * (1 - (curve.at(control_window_low) + shift) / target);
        double above = 100 * ((curve.at(control_window_high) + shift) / target - 1);
        if (!judged) {
            room.below = below;
            room.above = above;
        }
        for (bool is_above : {false, true}) {
            double value = is_above ? above : below;
            if (!judged || value < room.least) {
                room.least = value;
                room.least_temp = table.temp;
                room.least_supply = supply;
                room.least_above = is_above;
                judged = true;
            }
        }
    };
    rooms(own, own.vdd, false);
    for (const RingTable* table : {&own, &other})
        for (double supply : {supply_low, supply_high})
            rooms(*table, supply, true);
    return room;
}

}  // namespace scuclk::model
