#include "solver/bisect.h"

#include <cmath>

#include "error.h"

namespace zoset::solver {

namespace {

void check(const BisectLimits& limits) {
    if (!(limits.first_step > 0) || !std::isfinite(limits.first_step))
        throw Error("bisection: first step must be a positive number of ps, got " + text(limits.first_step));
    if (!(limits.resolution > 0) || !std::isfinite(limits.resolution))
        throw Error("bisection: resolution must be a positive number of ps, got " + text(limits.resolution));
    if (limits.bracket_steps < 1 || limits.halvings < 0)
        throw Error("bisection: step and halving counts must be positive");
}

}  // namespace

double along(Offsets at, Axis axis) {
    return axis == Axis::setup ? at.setup : at.hold;
}

Offsets moved_to(Offsets at, Axis axis, double position) {
    if (axis == Axis::setup)
        at.setup = position;
    else
        at.hold = position;
    return at;
}

std::string to_string(Axis axis) {
    switch (axis) {
        case Axis::setup: return "setup";
        case Axis::hold: return "hold";
    }
    throw Error("unknown offset axis " + std::to_string(static_cast<int>(axis)));
}

Boundary bisect(const Predicate& passes, Offsets start, Axis axis, int direction,
                const BisectLimits& limits) {
    check(limits);
    if (direction != -1 && direction != 1)
        throw Error("bisection: direction must be -1 or +1, got " + std::to_string(direction));
    if (!std::isfinite(start.setup) || !std::isfinite(start.hold))
        throw Error("bisection: start " + text(start) + " is not a number");
    if (!passes)
        throw Error("bisection: no predicate");

    Boundary result;
    auto evaluate = [&](Offsets at) {
        ++result.evaluations;
        return passes(at);
    };

    if (!evaluate(start))
        throw Error("bisection along " + to_string(axis) + ": start " + text(start) + " does not pass");

    // bracket
    double pass = along(start, axis);
    double fail = pass;
    double step = limits.first_step;
    bool bracketed = false;
    for (int k = 0; k < limits.bracket_steps; ++k) {
        const double probe = pass + direction * step;
        if (!evaluate(moved_to(start, axis, probe))) {
            fail = probe;
            bracketed = true;
            break;
        }
        pass = probe;
        step *= 2;
    }
    if (!bracketed)
        throw Error("bisection along " + to_string(axis) + ": still passing at " +
                    text(moved_to(start, axis, pass)) + " after " +
                    std::to_string(limits.bracket_steps) + " outward steps");

    // halve
    int halvings = 0;
    while (std::abs(fail - pass) >= limits.resolution) {
        if (halvings == limits.halvings)
            throw Error("bisection along " + to_string(axis) + ": bracket still " +
                        text(std::abs(fail - pass)) + " ps wide after " +
                        std::to_string(limits.halvings) + " halvings");
        const double middle = 0.5 * (pass + fail);
        if (evaluate(moved_to(start, axis, middle)))
            pass = middle;
        else
            fail = middle;
        ++halvings;
    }

    result.passing = moved_to(start, axis, pass);
    result.failing = moved_to(start, axis, fail);
    return result;
}

}  // namespace zoset::solver
