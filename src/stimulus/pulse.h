#pragma once

#include <vector>

namespace zoset::stimulus {

// PWL points as time, value pairs flattened for `alter @source[pwl]`
using Pwl = std::vector<double>;

// Data pulse from `from` to `to` and back. Both edges are full-swing ramps of `ramp` s
// whose 50% points lie at `first` and `second`. When the ramps overlap, the pulse is the
// triangle where they meet, so both 50% points and both slopes stay where they were asked
// for. Throws unless first < second and the pulse starts after 0 and before `stop`. A pulse
// that returns after `stop` keeps its points, and the transient ends before them.
Pwl data_pulse(double from, double to, double ramp, double first, double second, double stop);

// One edge from `from` to `to` with its 50% point at `middle`
Pwl single_edge(double from, double to, double ramp, double middle, double stop);

struct ClockTiming {
    double first_edge = 0;   // 50% point of the initialising edge
    double second_edge = 0;  // 50% point of its return
    double fast_ramp = 0;    // ramp of both initialising edges
    double reference = 0;    // 50% point of the reference edge
    double ramp = 0;         // ramp of the reference edge
    double release = 0;      // 50% point of the return to inactive, at the reference ramp; 0 for none
};

// Clock that starts inactive, pulses once to initialise the cell and then makes the
// reference edge toward its active level, holding it to `stop`
Pwl clock_wave(double inactive, double active, const ClockTiming& timing, double stop);

}  // namespace zoset::stimulus
