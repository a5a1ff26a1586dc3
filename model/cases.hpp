// -----------------------------------------------------------------------------
// cases.hpp -- closed-loop cases around the Verilated controller
// -----------------------------------------------------------------------------
#pragma once

#include "loop_sim.hpp"
#include "params.hpp"

#include <cstdio>
#include <memory>
#include <string>
#include <vector>

namespace scuclk::model {

// ============================================================================
// Registers
// ============================================================================
namespace reg {
constexpr int ctrl    = 0;
constexpr int ndiv    = 1;
constexpr int postdiv = 2;
constexpr int band    = 3;
constexpr int gain    = 4;
constexpr int icp     = 5;
constexpr int status  = 6;
}  // namespace reg

namespace status {
constexpr int lock          = 1 << 0;
constexpr int lock_lost     = 1 << 1;
constexpr int band_error    = 1 << 2;
constexpr int gain_error    = 1 << 3;
constexpr int reference_lost = 1 << 4;
constexpr int calibrated    = 1 << 5;
constexpr int setting_error = 1 << 6;
constexpr int lock_timeout  = 1 << 7;
}  // namespace status

// ============================================================================
// Lock-bit measurements
// ============================================================================
struct LevelChange {
    double time;
    bool level;
};

// Start of a span in which a fall of the lock bit has a known cause (a write
// of N or of CTRL, or a stopped reference). The span ends at the next rise
// of lock.
struct Excuse {
    double from;
};

// First rise of lock at or after the enable write, minus the write's time;
// NaN when lock never rose.
double lock_time(const std::vector<LevelChange>& lock_trace, double enable_write);

// Falls of lock that lie in no excused span.
int uncommanded_falls(const std::vector<LevelChange>& lock_trace, const std::vector<Excuse>& excuses);

// ============================================================================
// Lock judged by the loop
// ============================================================================
// Ring phase at one reference rise.
struct PhaseSample {
    double time;    // s
    double ring;    // ring cycles since the start
};

// A locked integer-N loop gains no ring cycle on N reference cycles. The
// slip is the ring phase against N times the reference phase from the first
// sample to the last, and the late rate its least-squares slope over the
// last half, as a share of the output frequency.
struct HoldJudgement {
    double slip = 0;         // ring cycles
    double late_rate = 0;
    bool off_target = false;
    bool growing = false;

    bool slipping() const { return off_target || growing; }
    std::string describe() const;
};

constexpr double slip_limit = 0.5;     // ring cycles over a hold
constexpr double rate_limit = 1e-5;    // share, over a hold's last half

// Judges a hold sampled at each of its reference rises, N fixed. Throws
// with fewer than eight samples, samples out of time order or N below one.
HoldJudgement judge_hold(const std::vector<PhaseSample>& samples, int ndiv);

// Largest distance of the ring phase from N times the reference phase, from
// the first sample on, in ring cycles. A slipped feedback cycle moves it by
// N, a loop that tracks a drift by a small fraction of a cycle. Samples as
// for judge_hold, which throws alike.
double largest_excursion(const std::vector<PhaseSample>& samples, int ndiv);

// ============================================================================
// Lock records
// ============================================================================
struct BootRecord {
    int ndiv = 0;
    int postdiv = 0;
    double lock_time = 0;   // s from the enable write, NaN if lock never rose
    double from_reset = 0;  // s from the release of rst_n
    int band = -1;
    int gain = -1;          // delta count
    int code = -1;
    int status = 0;
    double vctrl = 0;       // V, at the end of the hold after lock
    double output = 0;      // Hz, post-divider output over the hold
    HoldJudgement judged;   // ring phase over the hold
    bool other_table = false;  // ring at the other temperature end
    double supply = 0;      // V, at the end of the hold
    bool held = false;      // lock held over the hold at the expected output
    std::string origin;     // case that reached this lock
};

// The boot with the longest lock time; a boot that never locked is the
// worst. Throws on an empty list.
const BootRecord& worst_boot(const std::vector<BootRecord>& boots);

// ============================================================================
// Plant with the Verilated controller
// ============================================================================
struct ControllerState;

// Forces the feedback clock instead of the divider, for the logic bench.
struct ForcedFeedback {
    bool active = false;
    double period = 0;   // s, 0 for a stopped clock
};

class LoopRunner {
public:
    explicit LoopRunner(const LoopParams& params, std::FILE* log = nullptr);
    ~LoopRunner();
    LoopRunner(const LoopRunner&) = delete;
    LoopRunner& operator=(const LoopRunner&) = delete;

    Plant plant;
    ForcedFeedback forced;

    // Register port. A queued write is driven as an APB setup after the next
    // reference edge and as the access after the one that follows, so it
    // lands on the third edge. Reads are taken between edges.
    void write(int address, int value);
    int read(int address);

    void run_for(double seconds);
    // Runs until lock rises or timeout passes; returns whether it rose.
    bool run_until_lock(double timeout);
    // Runs until the predicate holds, checked after every clock edge.
    template <typename Predicate>
    bool run_until(Predicate done, double timeout)
    {
        double stop = time() + timeout;
        while (time() < stop) {
            if (done())
                return true;
            step(stop);
        }
        return done();
    }
    // Runs until every queued write has been performed.
    void flush_writes();

    bool lock() const;
    double time() const { return plant.time(); }
    double reset_release() const { return released; }
    double last_write_time() const { return write_time; }

    // Stops the reference for a span from now; its effects on lock are excused.
    void stop_reference(double duration);
    // Excuses falls of lock from now until it rises again.
    void excuse_falls();

    const std::vector<LevelChange>& lock_trace() const { return trace; }
    const std::vector<Excuse>& excuses() const { return excused; }
    int drops() const { return uncommanded_falls(trace, excused); }

    // Ring cycles since the start, for the post-divider output.
    double ring_cycles() const { return plant.ring_phase(); }

    // Ring phase at every reference rise from now until it is taken.
    void record_phase();
    std::vector<PhaseSample> take_phase();

    // Clock edges after which the post-divide select was not one-hot.
    int select_faults() const { return not_one_hot; }

private:
    void step(double stop);
    void on_edge(const ClockEdge& edge);
    void apply_outputs();
    void note_lock();

    std::unique_ptr<ControllerState> controller;
    std::FILE* log;
    struct Access { int address, value; };
    std::vector<Access> queue;
    int bus_phase = 0;          // 0 idle, 1 setup presented, 2 access presented
    double write_time = -1;
    std::vector<LevelChange> trace;
    std::vector<Excuse> excused;
    bool last_lock = false;
    double forced_next = 0;
    bool forced_high = false;
    int not_one_hot = 0;
    double released = 0;
    bool recording = false;
    std::vector<PhaseSample> phase_samples;
};

// True when the controller was built into the library.
bool controller_available();

// ============================================================================
// Model cases
// ============================================================================
struct CaseResults {
    std::vector<BootRecord> boots;        // from reset, every N and post-divide
    std::vector<BootRecord> lock_points;  // every lock reached right after a gain trim
    std::vector<BootRecord> drift_points; // after the ring moved to the other temperature end
    std::vector<BootRecord> supply_points; // after the supply moved to the other end of its range
    std::vector<BootRecord> combined_points; // after temperature and supply moved to the opposite ends
    int lock_drops = 0;
    std::vector<std::string> falls;    // holds that slipped with the lock bit set
    std::vector<std::string> misses;   // a line for each failed expectation
};

// The boot case of one N and post-divide alone, as run_cases runs it. It
// reads the ring table of the corner's temperature only.
BootRecord boot_from_reset(const LoopParams& params, int ndiv, int postdiv);

// One temperature drift case as run_cases runs it, calibrated at the
// corner's temperature or at the other end, with its lock points, falls and
// misses.
CaseResults drift_case(const LoopParams& params, int ndiv, bool from_other_end);

// Every case of the model bench at the parameters' corner, with a log.
CaseResults run_cases(const LoopParams& params, std::FILE* log);

// Stand-in parameters for development runs only: typical figures of the
// datasheet, no simulation behind them.
LoopParams typical_parameters();

// Stand-in pump shape against cp_out: whole to 0.3 V from either rail and
// falling straight to nothing at the rail.
void stand_in_pump_shape(PumpTable& pump, double vdd);

}  // namespace scuclk::model
