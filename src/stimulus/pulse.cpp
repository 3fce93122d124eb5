#include "stimulus/pulse.h"

#include <cmath>
#include <string>

#include "error.h"

namespace zoset::stimulus {

namespace {

void append(Pwl& points, double time, double value)
{
    if (!points.empty() && !(time > points[points.size() - 2]))
        throw Error("PWL time points out of order at " + std::to_string(time) + " s");
    points.push_back(time);
    points.push_back(value);
}

void check_finite(std::initializer_list<double> values)
{
    for (double value : values)
        if (!std::isfinite(value))
            throw Error("stimulus time is not finite");
}

}  // namespace

Pwl data_pulse(double from, double to, double ramp, double first, double second, double stop)
{
    check_finite({from, to, ramp, first, second, stop});
    if (!(ramp > 0))
        throw Error("data ramp must be positive");
    if (!(second > first))
        throw Error("data pulse never carries the new value (its 50% points cross)");
    double start = first - ramp / 2;
    double end = second + ramp / 2;
    if (!(start > 0))
        throw Error("data pulse starts before time 0");
    if (!(start < stop))
        throw Error("data pulse starts after the stop time");

    Pwl points;
    append(points, 0, from);
    append(points, start, from);
    if (second - first >= ramp) {
        append(points, first + ramp / 2, to);
        if (second - first > ramp)
            append(points, second - ramp / 2, to);
    } else {
        // Triangle: the rising and returning ramps meet halfway between the 50% points
        double apex = (first + second) / 2;
        double share = (apex - start) / ramp;
        append(points, apex, from + (to - from) * share);
    }
    append(points, end, from);
    // A pulse that returns after the stop keeps its points; the transient ends before them
    if (stop > end)
        append(points, stop, from);
    return points;
}

Pwl single_edge(double from, double to, double ramp, double middle, double stop)
{
    check_finite({from, to, ramp, middle, stop});
    if (!(ramp > 0))
        throw Error("edge ramp must be positive");
    Pwl points;
    append(points, 0, from);
    append(points, middle - ramp / 2, from);
    append(points, middle + ramp / 2, to);
    append(points, stop, to);
    return points;
}

Pwl clock_wave(double inactive, double active, const ClockTiming& timing, double stop)
{
    check_finite({inactive, active, timing.first_edge, timing.second_edge, timing.fast_ramp,
                  timing.reference, timing.ramp, timing.release, stop});
    if (!(timing.fast_ramp > 0) || !(timing.ramp > 0))
        throw Error("clock ramps must be positive");
    double half_fast = timing.fast_ramp / 2;
    Pwl points;
    append(points, 0, inactive);
    append(points, timing.first_edge - half_fast, inactive);
    append(points, timing.first_edge + half_fast, active);
    append(points, timing.second_edge - half_fast, active);
    append(points, timing.second_edge + half_fast, inactive);
    append(points, timing.reference - timing.ramp / 2, inactive);
    append(points, timing.reference + timing.ramp / 2, active);
    if (timing.release != 0) {
        append(points, timing.release - timing.ramp / 2, active);
        append(points, timing.release + timing.ramp / 2, inactive);
    }
    append(points, stop, timing.release != 0 ? inactive : active);
    return points;
}

}  // namespace zoset::stimulus
