#pragma once

#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "cache/cache.h"
#include "cell/description.h"
#include "spice/session.h"

namespace zoset::measure {

struct Corner {
    std::string name;     // tt_025C_1v60
    std::string process;  // tt
    double vdd = 0;
    double temperature = 0;
};

// tt_025C_1v60, ss_n40C_1v44
Corner parse_corner(const std::string& name);

// Thresholds as shares of the swing, from the kit header
struct Levels {
    double input = 0.5;
    double output_rise = 0.5;
    double output_fall = 0.5;
    double slew_lower = 0.2;
    double slew_upper = 0.8;
    double derate = 1;
};

// Full-swing ramp in s that gives a Liberty transition in ns
double full_ramp(double transition_ns, const Levels& levels);

struct BenchConfig {
    cell::Description cell;
    std::string subcircuit;   // sky130_fd_sc_hdll__dfrtp_2
    std::string netlist;      // converted SPICE netlist
    std::string models;       // sky130.lib.spice
    std::string deck;         // template path
    Corner corner;
    Levels levels;
    std::string run_folder;
    double load_pf = 0;
    std::string options = "reltol=1e-5 trtol=1";
    std::map<std::string, std::string> extra;  // further template values
};

std::string fill_deck(const BenchConfig& config);

// Table point and data edge
struct Edge {
    bool data_rise = true;
    double clock_slew_ns = 0;
    double data_slew_ns = 0;
};

struct Reading {
    bool carried = true;      // false when the data pulse never held the new value
    bool crossed = false;     // output crossed its threshold toward the captured value
    double tq = 0;            // s, from the reference 50% point
    double disturbance = 0;   // share of the swing
    bool final_ok = false;    // output ends the window at the captured value
};

// Digest of the sources that turn a waveform into a reading, made at build time
std::string reading_code();

// Cache identity of a loaded bench. Two builds whose reading code differs never share an entry,
// and neither do two simulator modes (init, the commands run before the deck).
std::string bench_identity(const std::string& reading_code, const std::string& init, const std::string& deck,
                           const std::string& netlist, const std::string& models, const std::string& process);

std::string encode(const Reading& reading);
Reading decode(const std::string& text);

// Spending on one purpose
struct Tally {
    int evaluations = 0;   // readings asked for, cache hits included
    int simulations = 0;   // transients run, reruns included
    double cpu_seconds = 0;
};

// CPU seconds of this process so far, every thread counted
double cpu_now();

// Loads the deck and models once and rewrites the clock and data sources with alter for
// every evaluation
class ConstraintBench {
public:
    ConstraintBench(BenchConfig config, std::shared_ptr<cache::Store> cache);
    virtual ~ConstraintBench() = default;

    void set_edge(const Edge& edge);
    // Window after the reference edge
    void set_window(double expected_tq);

    // Largest offsets the timeline is laid out for. Within them the clock edge and the stop
    // time stay put whatever the offsets, so that moving one data edge moves nothing else.
    void set_span(double setup, double hold);

    // Span and window of a table point once its held-large offset and target are known.
    // Characterisation and playback both call it to see the same timeline.
    void settle(double held_offset, double target_tq);

    // Offsets in s between 50% points: data arrives `setup` before the reference edge
    // and leaves `hold` after it
    Reading read(double setup, double hold);

    double max_step = 50e-12;
    int evaluations = 0;
    int simulations = 0;
    int reruns = 0;
    int cache_hits = 0;

    // Spending by purpose
    std::string purpose = "other";
    std::map<std::string, Tally> split;

    const BenchConfig& config() const { return config_; }
    // Time of the reference edge's 50% point for a data edge `setup` before it, within the span
    double reference_time(double setup) const;
    // Stop of that run, fixed from the stimulus before it (DR-22, DR-24): the end of the
    // reference edge and the window for the output's target time, settling and disturbance
    double stop_time(double setup) const;
    bool output_rises() const;
    double data_ramp() const;
    double clock_ramp() const;

    // Gap in s between the end of the pulse that stores the old value and the earliest data
    // edge. The settle check runs at twice the usual gap (DR-30).
    double store_gap() const;
    void set_store_gap(double gap);

protected:
    // For a bench with its own simulate, which loads no deck and keeps no cache
    struct NoDeck {};
    ConstraintBench(BenchConfig config, NoDeck);

    // One transient at the given largest step. Throws spice::SimulatorError when ngspice fails.
    virtual Reading simulate(double setup, double hold, double step_limit);

private:
    std::string key(double setup, double hold) const;

    BenchConfig config_;
    std::shared_ptr<cache::Store> cache_;
    std::string identity_;  // bench_identity of this bench
    Edge edge_;
    double window_ = 4e-9;
    double span_setup_ = 0;
    double span_hold_ = 0;
    double quiet_ = 0;  // s, end of the quiet time after the storing pulse
};

// Scoped bench purpose
class Purpose {
public:
    Purpose(ConstraintBench& bench, std::string purpose) : bench_(bench), before_(std::move(bench.purpose))
    {
        bench_.purpose = std::move(purpose);
    }
    ~Purpose() { bench_.purpose = std::move(before_); }
    Purpose(const Purpose&) = delete;
    Purpose& operator=(const Purpose&) = delete;

private:
    ConstraintBench& bench_;
    std::string before_;
};

// Stimulus read-back tolerance
constexpr double stimulus_tolerance = 0.01e-12;  // s

// Whether the clock and both data 50% points read back within stimulus_tolerance of the
// times applied: the reference edge, data arriving `setup` before it and leaving `hold` after.
// A return whose 50% point falls at or after the stop was never simulated, so there must be
// no second point then (DR-24).
bool reads_back(std::optional<double> clock, std::optional<double> data_first, std::optional<double> data_second,
                double reference, double setup, double hold, double stop);

// Settled nominal output time
struct HeldLarge {
    double offset = 0;  // s, used for both setup and hold
    double tq = 0;      // s
    int doublings = 0;
};

// Starts at the data ramp plus half the clock ramp plus 0.5 ns and doubles until tq moves by less than 0.5 ps,
// at most four times
constexpr double held_settle = 0.5e-12;  // s
constexpr int held_doublings = 4;
HeldLarge find_held_large(ConstraintBench& bench);

}  // namespace zoset::measure

namespace zoset::measure {

// Delay table point
struct DelayPoint {
    bool output_rise = true;
    double input_slew_ns = 0;
    double load_pf = 0;
};

struct DelayReading {
    double delay = 0;       // s, input to output threshold points
    double transition = 0;  // s, output slew thresholds over the derate
};

// Clear or preset arc state
struct AsyncState {
    bool clock_high = true;
    bool data_high = true;
};

// CLK&D, CLK&!D, !CLK&D, !CLK&!D
const std::vector<AsyncState>& async_states();

// Liberty condition (!CLK&D)
std::string state_name(const cell::Description& cell, const AsyncState& state);

// Slowest of a clear or preset arc's states at one point. The delay and the transition are
// each the largest of the states on their own, so they can come from different states.
struct Slowest {
    DelayReading reading;
    size_t delay_state = 0;  // index of the reading that gave each
    size_t transition_state = 0;
};
Slowest slowest(const std::vector<DelayReading>& readings);

// Times of a clear or preset run after the 50% point of the clock edge that stores the
// output's value (s). The clock's return and D's move are fast edges. The pin's edge starts
// `lead` after the storing edge, and the lead doubles while the output has not settled.
struct AsyncLayout {
    double release = 0.5e-9;
    double data_move = 1e-9;
    double lead = 2e-9;
};

// Input pin capacitance
struct CapacitanceReading {
    double rise = 0;  // pF
    double fall = 0;  // pF
};

// Delay and slew runs
class DelayBench {
public:
    explicit DelayBench(BenchConfig config);

    // Reading of one point at the bench's step against one at the reference step: the worst
    // of the delay and slew differences over the bound max(share of the value, absolute s).
    // With a side pin named, the point is one of that pin's clear or preset arc, and the
    // worst of its four states counts.
    double step_error(const DelayPoint& point, double reference_step, double share, double absolute,
                      const std::string& async_pin = "");

    DelayReading read(const DelayPoint& point);

    // Clear or preset arc of a side pin in one state. The output first stores the opposite of
    // the edge asked for, the clock and D then move to the state's levels, and the pin leaves
    // its side level at the point's slew. The delay runs from the pin's input threshold to the
    // output's. point.output_rise is false for a clear and true for a preset. The pin's source
    // is back at its side level afterwards.
    DelayReading read_async(const std::string& pin, const DelayPoint& point, const AsyncState& state);

    // Every state, in the order of async_states()
    std::vector<DelayReading> read_async_states(const std::string& pin, const DelayPoint& point);
    CapacitanceReading clock_capacitance(double slew_ns);
    CapacitanceReading data_capacitance(double slew_ns);
    CapacitanceReading side_capacitance(const std::string& pin, double slew_ns);

    double max_step = 50e-12;
    AsyncLayout async_layout;
    int simulations = 0;
    int reruns = 0;

    const BenchConfig& config() const { return config_; }

private:
    // data_back is the 50% point of D's return to its first level, 0 for none
    spice::Waveform run(bool data_rise, double clock_ramp, double data_ramp, double data_middle,
                        double reference, double stop, double step_limit, double release = 0,
                        double data_back = 0);
    spice::Waveform run_twice(bool data_rise, double clock_ramp, double data_ramp, double data_middle,
                              double reference, double stop, double release = 0, double data_back = 0);

    BenchConfig config_;
};

}  // namespace zoset::measure
