#pragma once

// Pass/fail boundary along one offset

#include "solver/types.h"

namespace zoset::solver {

enum class Axis { setup, hold };

struct BisectLimits {
    double first_step = 10.0;  // ps, first outward step, doubled after each pass
    int bracket_steps = 12;
    double resolution = 0.1;   // ps, final bracket must be narrower than this
    int halvings = 40;
};

struct Boundary {
    Offsets passing;   // passing side of the final bracket
    Offsets failing;
    int evaluations = 0;
};

// Start must pass. direction is -1 or +1 along axis, toward the failing side.
// Throws zoset::Error when the start fails, no failing side is found within
// bracket_steps, or the bracket is still too wide after the allowed halvings.
Boundary bisect(const Predicate& passes, Offsets start, Axis axis, int direction,
                const BisectLimits& limits = {});

double along(Offsets at, Axis axis);
Offsets moved_to(Offsets at, Axis axis, double position);
std::string to_string(Axis axis);

}  // namespace zoset::solver
