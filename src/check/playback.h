#pragma once

#include <string>
#include <vector>

#include "job/job.h"
#include "model/library.h"
#include "solver/types.h"

namespace zoset::check {

// One re-simulated point
struct Check {
    std::string what;   // pair, contour, midpoint, setup endpoint, hold endpoint
    std::string where;  // pin, edge and table point
    double setup = 0;   // ps
    double hold = 0;    // ps
    bool crossed = false;
    bool final_ok = false;
    double tq = 0;      // ps
    double target = 0;  // ps
    double error = 0;   // |tq - target|, ps
    double bound = 0;   // ps
    double disturbance = 0;
    bool passed = false;
};

// Bound of a played-back point: max(5% of the target, 2 ps)
double playback_bound(double target_ps);

// Verdict of one check
void judge(Check& check, double glitch);

struct PlaybackResult {
    std::vector<Check> checks;
    int failures = 0;
    double worst_share = 0;  // worst error over its bound
};

// Written tables of one pin
struct WrittenConstraints {
    model::Table setup_rise, setup_fall, hold_rise, hold_fall;
};

// From a written library
WrittenConstraints read_written(const std::string& liberty_path, const std::string& cell,
                                const std::string& pin, const std::string& related_pin);

// Written pair in ps of a data edge at a table point: the setup of that edge and the hold of
// its returning edge. source names the library in errors.
solver::Offsets written_pair(const WrittenConstraints& written, bool rise, double clock_slew, double data_slew,
                             const std::string& source);

// Time step in ps that a grid point's characterisation chose, from its results in folder
// results; results of another binary's reading code fail
double characterised_step(const job::Spec& spec, const std::string& results, bool rise,
                          std::pair<size_t, size_t> index);

// Re-simulates every written pair, every contour point of the CSV and the midpoint between
// neighbours in this fresh process, without the cache and at the step each characterisation
// chose. The kit-comparison rule re-simulates (s0, T) and (S, t0) instead. Each point is
// judged against playback_bound on tq and the glitch limit on the disturbance.
PlaybackResult playback(const job::Spec& spec, const std::string& liberty_path, const std::string& contours_path,
                        const std::string& results);

// Record a judged check
void add(PlaybackResult& result, const Check& check);

std::string report(const PlaybackResult& result, const job::Spec& spec);

}  // namespace zoset::check
