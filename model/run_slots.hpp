// -----------------------------------------------------------------------------
// run_slots.hpp -- limit and order of ngspice runs side by side
// -----------------------------------------------------------------------------
#pragma once

#include "spice_run.hpp"

#include <condition_variable>
#include <functional>
#include <mutex>
#include <set>
#include <string>
#include <utility>

namespace scuclk::model {

// ============================================================================
// Priorities
// ============================================================================
// Lower runs first: the runs on the bench's longest path, then the other
// block runs, then the runs that only fill the slots that are left, the
// longest chains of them first.
enum class Priority { critical = 0, normal = 1, filler = 2, last = 3 };

// ============================================================================
// Slots
// ============================================================================
// At most count jobs at once, and at most filler_share of them fillers
// (filler or last), so that a run on the longest path does not wait for a
// long filler run. A freed slot goes to the waiting job of the lowest
// priority value, and among equals to the one that asked first.
class Slots {
public:
    Slots(int count, int filler_share);

    void run(Priority priority, const std::function<void()>& job);

    // A new share takes effect for the next jobs that start.
    void set_filler_share(int share);

    int most_at_once() const;
    int queued() const;

private:
    mutable std::mutex lock;
    std::condition_variable freed;
    std::set<std::pair<int, long>> waiting;
    int count;
    int filler_share;
    int busy = 0;
    int fillers = 0;
    int peak = 0;
    long tickets = 0;
};

// ============================================================================
// ngspice runs of the model bench
// ============================================================================
// Three slots, so that sign-off's four bench runs at a time keep the machine
// near one simulation a core. With eight slots the bench took 1657 to 1941
// CPU-seconds in CI runs against about 1250 alone, because more simulations
// than cores ran at once.
constexpr int ngspice_slots = 3;
constexpr int filler_slots  = 1;

// run_ngspice in the bench's one pool, at the calling thread's priority.
// Inside run_in_slot it runs in the slot held there.
void run_deck(const Corner& corner, const std::string& name, const std::string& text,
              const std::vector<std::string>& variables = {});

// Holds one slot of the pool over a chain of runs, so that no other job
// takes it between them.
void run_in_slot(Priority priority, const std::function<void()>& chain);

// Lets fillers take every slot of the pool, once the runs on the longest
// path have all started.
void open_filler_slots();

// The calling thread's priority. A thread starts at Priority::normal, and
// one started by it does not take its priority over.
Priority thread_priority();

// Sets the calling thread's priority until the end of the scope.
class PriorityScope {
public:
    explicit PriorityScope(Priority priority);
    ~PriorityScope();
    PriorityScope(const PriorityScope&) = delete;
    PriorityScope& operator=(const PriorityScope&) = delete;

private:
    Priority saved;
};

}  // namespace scuclk::model
