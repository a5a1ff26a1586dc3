// -----------------------------------------------------------------------------
// run_slots.cpp -- limit and order of ngspice runs side by side
// -----------------------------------------------------------------------------
#include "run_slots.hpp"

#include <algorithm>
#include <stdexcept>

namespace scuclk::model {

namespace {

thread_local Priority current_priority = Priority::normal;
thread_local bool holding_slot = false;

Slots& bench_slots()
{
    static Slots slots(ngspice_slots, filler_slots);
    return slots;
}

}  // namespace

// ============================================================================
// Slots
// ============================================================================
Slots::Slots(int count, int filler_share) : count(count), filler_share(filler_share)
{
    if (count < 1 || filler_share < 1 || filler_share > count)
        throw std::invalid_argument("a pool needs one or more slots, and fillers one or more of them");
}

void Slots::run(Priority priority, const std::function<void()>& job)
{
    const bool filler = priority == Priority::filler || priority == Priority::last;
    std::unique_lock<std::mutex> guard(lock);
    const std::pair<int, long> ticket{static_cast<int>(priority), tickets++};
    waiting.insert(ticket);
    freed.wait(guard, [&] {
        return busy < count && *waiting.begin() == ticket && (!filler || fillers < filler_share);
    });
    waiting.erase(waiting.begin());
    peak = std::max(peak, ++busy);
    fillers += filler;
    // another slot may be free for the next in line
    freed.notify_all();
    guard.unlock();

    auto release = [&] {
        guard.lock();
        --busy;
        fillers -= filler;
        freed.notify_all();
    };
    try {
        job();
    } catch (...) {
        release();
        throw;
    }
    release();
}

void Slots::set_filler_share(int share)
{
    if (share < 1 || share > count)
        throw std::invalid_argument("a filler share must lie between one and the pool's slots");
    std::lock_guard<std::mutex> guard(lock);
    filler_share = share;
    freed.notify_all();
}

int Slots::most_at_once() const
{
    std::lock_guard<std::mutex> guard(lock);
    return peak;
}

int Slots::queued() const
{
    std::lock_guard<std::mutex> guard(lock);
    return int(waiting.size());
}

// ============================================================================
// ngspice runs of the model bench
// ============================================================================
void run_deck(const Corner& corner, const std::string& name, const std::string& text,
              const std::vector<std::string>& variables)
{
    if (holding_slot)
        run_ngspice(corner, name, text, variables);
    else
        bench_slots().run(current_priority, [&] { run_ngspice(corner, name, text, variables); });
}

void run_in_slot(Priority priority, const std::function<void()>& chain)
{
    if (holding_slot) {
        chain();
        return;
    }
    bench_slots().run(priority, [&] {
        holding_slot = true;
        try {
            chain();
        } catch (...) {
            holding_slot = false;
            throw;
        }
        holding_slot = false;
    });
}

void open_filler_slots()
{
    bench_slots().set_filler_share(ngspice_slots);
}

Priority thread_priority()
{
    return current_priority;
}

PriorityScope::PriorityScope(Priority priority) : saved(current_priority)
{
    current_priority = priority;
}

PriorityScope::~PriorityScope()
{
    current_priority = saved;
}

}  // namespace scuclk::model
