// -----------------------------------------------------------------------------
// room.hpp -- room of a lock point to its band's window ends
// -----------------------------------------------------------------------------
#pragma once

#include "params.hpp"

#include <string>

namespace scuclk::model {

// Rooms in % of the target: below is the target's distance above the band's
// frequency at 0.40 V, above the band's frequency at 1.20 V over the target.
// The least is taken over the corner and the four combinations of the two
// tables' temperatures with 1.71 and 1.89 V, each table moved by its own
// pushing from its supply, as the plant moves it.
struct LockRoom {
    double below = 0;           // %, at the corner
    double above = 0;           // %, at the corner
    double least = 0;           // %
    double least_temp = 0;      // C
    double least_supply = 0;    // V
    bool least_above = false;   // the least room is the one above the target

    std::string where() const;  // "125 C, 1.71 V, above"
};

// Throws MeasureError on a band outside 0 to 7, a band curve that does not
// span the control window, a pushing that is not a number, tables at
// different supplies or a target that is not positive.
LockRoom lock_room(const RingTable& own, const RingTable& other, int band, double target);

}  // namespace scuclk::model
