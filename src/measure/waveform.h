#pragma once

#include <optional>
#include <vector>

namespace zoset::measure {

enum class Direction { rise, fall };

// First time at or after `after` where the signal crosses `level` in `direction`,
// interpolated linearly between accepted time points
std::optional<double> crossing(const std::vector<double>& time, const std::vector<double>& value,
                               double level, Direction direction, double after);

// Largest excursion toward the wrong rail after `after`, as a share of `swing`: the
// deepest fall below the running maximum of a rising output, or the mirror for a falling one
double disturbance(const std::vector<double>& time, const std::vector<double>& value,
                   Direction direction, double after, double swing);

// Value at time `at`, interpolated
double value_at(const std::vector<double>& time, const std::vector<double>& value, double at);

// Charge of a current waveform between two times, trapezoidal
double integrate(const std::vector<double>& time, const std::vector<double>& value, double from,
                 double to);

}  // namespace zoset::measure
