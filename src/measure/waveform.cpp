#include "measure/waveform.h"

#include <algorithm>
#include <cmath>

#include "error.h"

namespace zoset::measure {

namespace {

void check_sizes(const std::vector<double>& time, const std::vector<double>& value)
{
    if (time.size() != value.size())
        throw Error("waveform time and value lengths differ");
    if (time.size() < 2)
        throw Error("waveform has fewer than two points");
}

}  // namespace

std::optional<double> crossing(const std::vector<double>& time, const std::vector<double>& value,
                               double level, Direction direction, double after)
{
    check_sizes(time, value);
    for (size_t i = 1; i < time.size(); ++i) {
        if (time[i] < after)
            continue;
        double before = value[i - 1];
        double now = value[i];
        bool crossed = direction == Direction::rise ? (before < level && now >= level)
                                                    : (before > level && now <= level);
        if (!crossed)
            continue;
        double at = time[i - 1] + (level - before) / (now - before) * (time[i] - time[i - 1]);
        if (at >= after)
            return at;
    }
    return std::nullopt;
}

double disturbance(const std::vector<double>& time, const std::vector<double>& value,
                   Direction direction, double after, double swing)
{
    check_sizes(time, value);
    if (!(swing > 0))
        throw Error("disturbance needs a positive swing");
    double sign = direction == Direction::rise ? 1.0 : -1.0;
    bool started = false;
    double extreme = 0;
    double deepest = 0;
    for (size_t i = 0; i < time.size(); ++i) {
        if (time[i] < after)
            continue;
        double level = sign * value[i];
        if (!started) {
            extreme = level;
            started = true;
        }
        extreme = std::max(extreme, level);
        deepest = std::max(deepest, extreme - level);
    }
    if (!started)
        throw Error("disturbance window starts after the last time point");
    return deepest / swing;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at)
{
    check_sizes(time, value);
    if (at < time.front() || at > time.back())
        throw Error("value requested outside the simulated time");
    auto upper = std::lower_bound(time.begin(), time.end(), at);
    size_t i = static_cast<size_t>(upper - time.begin());
    if (i == 0)
        return value[0];
    double share = (at - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + share * (value[i] - value[i - 1]);
}

double integrate(const std::vector<double>& time, const std::vector<double>& value, double from,
                 double to)
{
    check_sizes(time, value);
    if (!(to > from) || from < time.front() || to > time.back())
        throw Error("integration window outside the simulated time");
    double sum = 0;
    for (size_t i = 1; i < time.size(); ++i) {
        double left = std::max(time[i - 1], from);
        double right = std::min(time[i], to);
        if (right <= left)
            continue;
        double a = value_at(time, value, left);
        double b = value_at(time, value, right);
        sum += 0.5 * (a + b) * (right - left);
    }
    return sum;
}

}  // namespace zoset::measure
