#include "solver/tracer.h"

#include <algorithm>
#include <cmath>

#include "error.h"

namespace zoset::solver {

namespace {

Offsets shifted(Offsets at, const Eigen::Vector2d& step) {
    return {at.setup + step.x(), at.hold + step.y()};
}

bool finite(Offsets at) {
    return std::isfinite(at.setup) && std::isfinite(at.hold);
}

// evaluation counter
Criterion counted(const Criterion& criterion, int& evaluations) {
    if (!criterion)
        throw Error("curve solver: no criterion");
    return [&criterion, &evaluations](Offsets at) {
        ++evaluations;
        const std::optional<double> value = criterion(at);
        if (value && !std::isfinite(*value))
            throw Error("curve solver: criterion is not a number at " + text(at));
        return value;
    };
}

void check(const CorrectorLimits& limits) {
    if (!(limits.tolerance > 0) || !std::isfinite(limits.tolerance))
        throw Error("corrector: tolerance must be positive, got " + text(limits.tolerance));
    if (!(limits.difference_step > 0) || !std::isfinite(limits.difference_step))
        throw Error("corrector: difference step must be positive, got " + text(limits.difference_step));
    if (limits.iterations < 1 || limits.step_halvings < 0)
        throw Error("corrector: iteration and halving counts must be positive");
}

void check(const TraceLimits& limits) {
    check(limits.corrector);
    const bool steps_ok = limits.min_step > 0 && limits.max_step >= limits.min_step &&
                          std::isfinite(limits.max_step) && std::isfinite(limits.first_step) &&
                          limits.first_step > 0;
    if (!steps_ok)
        throw Error("tracer: steps need 0 < min_step <= max_step and a positive first step");
    if (!(limits.growth >= 1) || !std::isfinite(limits.growth))
        throw Error("tracer: growth must be at least 1, got " + text(limits.growth));
    if (!(limits.asymptote_gap > 0) || !(limits.box_margin >= 0) || !(limits.max_turn > 0) ||
        !std::isfinite(limits.asymptote_gap) || !std::isfinite(limits.box_margin))
        throw Error("tracer: asymptote gap, box margin and turn limit must be positive numbers");
    if (limits.max_points < 2 || limits.quick_iterations < 0)
        throw Error("tracer: at least two points are needed");
    if (limits.max_evaluations < 1)
        throw Error("tracer: the evaluation limit must be positive");
    if (limits.line.bracket_steps < 1 || limits.line.halvings < 1 || !(limits.line.resolution > 0) ||
        !(limits.line.first_step > 0) || !std::isfinite(limits.line.first_step))
        throw Error("tracer: line solve limits must be positive");
}

void check(const Endpoints& endpoints, const TraceLimits& limits) {
    const Offsets low{endpoints.setup, endpoints.hold};
    const Offsets high{endpoints.held_setup, endpoints.held_hold};
    if (!finite(low) || !finite(high))
        throw Error("tracer: endpoints are not numbers");
    if (!(high.setup > low.setup + limits.asymptote_gap) || !(high.hold > low.hold + limits.asymptote_gap))
        throw Error("tracer: held-large offsets " + text(high) + " must exceed the endpoints " +
                    text(low) + " by more than " + text(limits.asymptote_gap) + " ps");
}

// line solve for the first point
struct LineSolve {
    bool found = false;
    Offsets at;
    double value = 0;
    std::string reason;
};

LineSolve solve_on_axis(const Criterion& f, Offsets from, Axis axis, int direction, double first_step,
                        double bound, double tolerance, const BisectLimits& limits) {
    LineSolve result;
    const auto fail = [&](const std::string& why) {
        result.reason = "solve along " + to_string(axis) + " from " + text(from) + ": " + why;
        return result;
    };
    const auto found = [&](double position, double value) {
        result.found = true;
        result.at = moved_to(from, axis, position);
        result.value = value;
        return result;
    };

    std::optional<double> start = f(from);
    if (start && std::abs(*start) < tolerance)
        return found(along(from, axis), *start);
    if (!start || *start > 0)
        return fail(start ? "start fails, f = " + text(*start) : "start gives no value");

    // bracket up to the box edge
    double pass = along(from, axis);
    double pass_value = *start;
    double failing = pass;
    std::optional<double> failing_value;
    double step = first_step;
    bool bracketed = false;
    for (int k = 0; k < limits.bracket_steps && !bracketed; ++k) {
        if (pass == bound)
            return fail("still passing at the box edge");
        double probe = pass + direction * step;
        if (direction * (probe - bound) > 0)
            probe = bound;
        const std::optional<double> value = f(moved_to(from, axis, probe));
        if (value && std::abs(*value) < tolerance)
            return found(probe, *value);
        if (!value || *value > 0) {
            failing = probe;
            failing_value = value;
            bracketed = true;
        } else {
            pass = probe;
            pass_value = *value;
            step *= 2;
        }
    }
    if (!bracketed)
        return fail("still passing after " + std::to_string(limits.bracket_steps) + " outward steps");

    // Illinois regula falsi
    int kept = 0;  // +1 after the failing side moved, -1 after the passing side moved
    for (int k = 0; k < limits.halvings; ++k) {
        if (std::abs(failing - pass) < limits.resolution)
            return fail("f jumps from " + text(pass_value) + " to " +
                        (failing_value ? text(*failing_value) : std::string("no value")) + " within " +
                        text(limits.resolution) + " ps");
        const double next = failing_value
                                ? pass - pass_value * (failing - pass) / (*failing_value - pass_value)
                                : 0.5 * (pass + failing);
        const std::optional<double> value = f(moved_to(from, axis, next));
        if (value && std::abs(*value) < tolerance)
            return found(next, *value);
        if (!value || *value > 0) {
            failing = next;
            failing_value = value;
            if (kept == 1)
                pass_value *= 0.5;
            kept = 1;
        } else {
            pass = next;
            pass_value = *value;
            if (kept == -1 && failing_value)
                *failing_value *= 0.5;
            kept = -1;
        }
    }
    return fail("|f| not below " + text(tolerance) + " after " + std::to_string(limits.halvings) +
                " iterations");
}

class Trace {
public:
    Trace(const Criterion& criterion, const Endpoints& endpoints, const TraceLimits& limits)
        : f_(counted(criterion, contour_.evaluations)),
          endpoints_(endpoints),
          limits_(limits),
          box_(trace_box(endpoints, limits.box_margin)),
          end_hold_(endpoints.hold + limits.asymptote_gap),
          length_(std::clamp(limits.first_step, limits.min_step, limits.max_step)) {}

    Trace(const Trace&) = delete;
    Trace& operator=(const Trace&) = delete;

    Contour run();

private:
    Contour stop(const std::string& reason);
    Contour finish(Offsets at, double value);
    void accept(Offsets at, double value, const Eigen::Vector2d& heading, const Gradient& gradient);

    Contour contour_;
    Criterion f_;
    Endpoints endpoints_;
    TraceLimits limits_;
    Box box_;
    double end_hold_;
    double length_;
    Offsets current_;
    double value_ = 0;            // criterion at current_
    Gradient jacobian_;           // carried J at current_
    Eigen::Vector2d heading_ = first_heading;
};

Contour Trace::stop(const std::string& reason) {
    contour_.status = Status::incomplete;
    contour_.reason = reason;
    return contour_;
}

void Trace::accept(Offsets at, double value, const Eigen::Vector2d& heading, const Gradient& gradient) {
    // We trace one criterion only. The corner search between the pushout and disturbance
    // branches would go here, after each corrected point, and is not built yet.
    contour_.points.push_back({at, value, Kind::traced});
    contour_.gradients.push_back(std::make_pair(gradient(0), gradient(1)));
    current_ = at;
    value_ = value;
    jacobian_ = gradient;
    heading_ = heading;
}

// The first corrected point within 1 ps of the hold asymptote is kept as the last one. We do
// not solve it again along setup at t0 + 1 ps, because the contour runs nearly flat there and
// a line solve would chase reading noise.
Contour Trace::finish(Offsets at, double value) {
    if (!box_.contains(at))
        return stop("end point " + text(at) + " is outside the box");
    contour_.points.push_back({at, value, Kind::traced});
    contour_.gradients.push_back(std::nullopt);
    contour_.status = Status::complete;
    return contour_;
}

Contour Trace::run() {
    const auto tell = [this](Phase phase) {
        if (limits_.corrector.account)
            limits_.corrector.account(phase);
    };

    // first point
    tell(Phase::start);
    const Offsets from{endpoints_.setup + limits_.asymptote_gap, endpoints_.held_hold};
    const LineSolve start = solve_on_axis(f_, from, Axis::hold, -1, limits_.line.first_step, box_.low.hold,
                                          limits_.corrector.tolerance, limits_.line);
    if (!start.found)
        return stop("start point: " + start.reason);
    if (start.at.hold <= end_hold_)
        return finish(start.at, start.value);

    tell(Phase::jacobian);
    const std::optional<Gradient> first = central_jacobian(f_, start.at, limits_.corrector.difference_step);
    if (!first || first->squaredNorm() == 0)
        return stop("start point " + text(start.at) + ": no gradient");
    accept(start.at, start.value, orient(tangent(*first), first_heading), *first);

    while (true) {
        if (static_cast<int>(contour_.points.size()) >= limits_.max_points)
            return stop("reached " + std::to_string(limits_.max_points) + " points at " + text(current_));
        if (contour_.evaluations >= limits_.max_evaluations)
            return stop("spent " + std::to_string(contour_.evaluations) + " evaluations by " + text(current_));

        // predictor, along the tangent of the carried J
        tell(Phase::step_begin);
        const Eigen::Vector2d step = length_ * heading_;
        const Offsets predicted = shifted(current_, step);

        // corrector, from the carried J turned by the predictor's secant
        const Correction corrected =
            correct(f_, predicted, limits_.corrector, jacobian_, Anchor{current_, value_});
        std::optional<Gradient> jacobian = corrected.jacobian;
        bool fresh = false;
        std::string failure = corrected.reason;
        if (corrected.converged) {
            // last point
            if (corrected.at.hold <= end_hold_)
                return finish(corrected.at, corrected.value);
            if (!box_.contains(corrected.at))
                return stop("left the box at " + text(corrected.at) + ", box " + text(box_.low) + " to " +
                            text(box_.high));
            if (!jacobian) {
                tell(Phase::jacobian);
                jacobian = central_jacobian(f_, corrected.at, limits_.corrector.difference_step);
                fresh = true;
            }
            if (!jacobian || jacobian->squaredNorm() == 0)
                failure = "no gradient at " + text(corrected.at);
        }

        // failed step, retry shorter
        if (!failure.empty()) {
            if (length_ <= limits_.min_step)
                return stop("corrector failed at the minimum step from " + text(current_) + ": " + failure);
            tell(Phase::step_rejected);
            length_ = std::max(length_ / 2, limits_.min_step);
            continue;
        }

        // Sharp turn. A secant J lags the curve: on a circle its tangent turns by about half
        // the turn between the true tangents, as does the chord. So a turn past the limit on
        // the carried J, or on twice the chord's angle, is judged again on central differences
        // at the new point, and only a turn that stays past the limit halves the step.
        Eigen::Vector2d heading = orient(tangent(*jacobian), heading_);
        const Eigen::Vector2d chord(corrected.at.setup - current_.setup, corrected.at.hold - current_.hold);
        // Each end of the chord lies |f| / |J| off the curve, and the noise may hide as much
        // again, which moves the chord's direction by up to atan(offsets / |chord|) and the turn
        // by twice that
        double chord_turn = 0, chord_margin = 0;
        if (chord.norm() > 0) {
            const double offsets = (std::abs(value_) + std::abs(corrected.value) + 2 * limits_.corrector.noise) /
                                   jacobian->norm();
            chord_turn = 2 * turn_degrees(heading_, chord.normalized());
            chord_margin = 2 * std::atan(offsets / chord.norm()) * 180.0 / 3.14159265358979323846;
        }
        if (!fresh && (turn_degrees(heading_, heading) > limits_.max_turn ||
                       chord_turn + chord_margin > limits_.max_turn)) {
            tell(Phase::jacobian);
            const std::optional<Gradient> refreshed =
                central_jacobian(f_, corrected.at, limits_.corrector.difference_step);
            if (refreshed && refreshed->squaredNorm() > 0) {
                jacobian = refreshed;
                heading = orient(tangent(*jacobian), heading_);
            }
        }
        if (turn_degrees(heading_, heading) > limits_.max_turn && length_ > limits_.min_step) {
            tell(Phase::step_rejected);
            length_ = std::max(length_ / 2, limits_.min_step);
            continue;
        }

        accept(corrected.at, corrected.value, heading, *jacobian);
        if (corrected.iterations <= limits_.quick_iterations)
            length_ = std::min(length_ * limits_.growth, limits_.max_step);
    }
}

}  // namespace

std::optional<Gradient> central_jacobian(const Criterion& criterion, Offsets at, double step) {
    Gradient jacobian;
    for (int axis = 0; axis < 2; ++axis) {
        const Eigen::Vector2d delta = axis == 0 ? Eigen::Vector2d(step, 0) : Eigen::Vector2d(0, step);
        const std::optional<double> ahead = criterion(shifted(at, delta));
        if (!ahead)
            return std::nullopt;
        const std::optional<double> behind = criterion(shifted(at, -delta));
        if (!behind)
            return std::nullopt;
        jacobian(axis) = (*ahead - *behind) / (2 * step);
    }
    return jacobian;
}

Eigen::Vector2d newton_step(const Gradient& jacobian, double value) {
    const double norm = (jacobian * jacobian.transpose())(0, 0);
    if (!(norm > 0))
        throw Error("Newton step with a zero gradient");
    return -jacobian.transpose() * value / norm;
}

Gradient broyden(const Gradient& jacobian, const Eigen::Vector2d& dx, double df) {
    const double length = dx.squaredNorm();
    if (!(length > 0))
        return jacobian;
    const double miss = df - (jacobian * dx)(0);
    return jacobian + (miss / length) * dx.transpose();
}

bool secant_long_enough(const Gradient& jacobian, double length, const CorrectorLimits& limits) {
    if (!(limits.noise > 0))
        return true;
    const double tangent_of_angle = std::tan(limits.secant_angle * 3.14159265358979323846 / 180.0);
    return length * jacobian.norm() * tangent_of_angle >= limits.noise;
}

Correction correct(const Criterion& criterion, Offsets guess, const CorrectorLimits& limits,
                   std::optional<Gradient> start, std::optional<Anchor> anchor) {
    check(limits);
    Correction result;
    const Criterion f = counted(criterion, result.evaluations);
    const auto tell = [&](Phase phase) {
        if (limits.account)
            limits.account(phase);
    };
    const auto failed = [&](const std::string& why) {
        result.converged = false;
        result.jacobian.reset();
        result.reason = why;
        return result;
    };

    result.at = guess;
    if (!finite(guess))
        return failed("guess is not a number");
    tell(anchor ? Phase::predictor : Phase::corrector);
    const std::optional<double> first = f(guess);
    if (!first)
        return failed("no value at the guess " + text(guess));
    result.value = *first;

    // the predictor's secant turns J, when it is long enough for the noise
    std::optional<Gradient> jacobian = start;
    if (jacobian && anchor) {
        const Eigen::Vector2d dx(guess.setup - anchor->at.setup, guess.hold - anchor->at.hold);
        if (secant_long_enough(*jacobian, dx.norm(), limits))
            jacobian = broyden(*jacobian, dx, *first - anchor->value);
        else
            jacobian.reset();
    }

    while (true) {
        if (std::abs(result.value) < limits.tolerance) {
            result.converged = true;
            result.jacobian = jacobian;
            return result;
        }
        if (result.iterations == limits.iterations)
            return failed("|f| = " + text(std::abs(result.value)) + " after " +
                          std::to_string(limits.iterations) + " iterations, at " + text(result.at));

        if (!jacobian) {
            tell(Phase::jacobian);
            jacobian = central_jacobian(f, result.at, limits.difference_step);
        }
        if (!jacobian)
            return failed("no value within " + text(limits.difference_step) + " ps of " + text(result.at));
        if (jacobian->squaredNorm() == 0)
            return failed("zero gradient at " + text(result.at));

        // Newton step
        tell(Phase::corrector);
        Eigen::Vector2d step = newton_step(*jacobian, result.value);
        Offsets target = shifted(result.at, step);
        std::optional<double> value = f(target);
        for (int halving = 0; !value && halving < limits.step_halvings; ++halving) {
            step /= 2;
            target = shifted(result.at, step);
            value = f(target);
        }
        if (!value)
            return failed("no value after " + std::to_string(limits.step_halvings) +
                          " halvings of the Newton step from " + text(result.at));
        ++result.iterations;

        // A step that reduced |f| updates J by its secant; one that did not takes J afresh
        if (std::abs(*value) <= std::max(0.5 * std::abs(result.value), limits.noise)) {
            if (secant_long_enough(*jacobian, step.norm(), limits))
                jacobian = broyden(*jacobian, step, *value - result.value);
        } else {
            jacobian.reset();
        }
        result.at = target;
        result.value = *value;
    }
}

Polished polish(const Criterion& criterion, const Contour& traced, const CorrectorLimits& limits) {
    Polished result;
    if (traced.status != Status::complete || traced.points.empty()) {
        result.reason = "the trace to correct is incomplete or empty";
        return result;
    }
    Contour contour;
    contour.status = Status::complete;
    std::optional<Gradient> gradient;
    Eigen::Vector2d shift(0, 0);  // how far the point before moved
    for (size_t i = 0; i < traced.points.size(); ++i) {
        const ContourPoint& point = traced.points[i];
        if (i < traced.gradients.size() && traced.gradients[i])
            gradient = Gradient(traced.gradients[i]->first, traced.gradients[i]->second);
        // The two readings differ smoothly along the contour, so each point starts where the
        // move of the point before would take it; a start that does not converge from there
        // starts again from the traced point itself
        Correction corrected = correct(criterion, shifted(point.at, shift), limits, gradient);
        result.evaluations += corrected.evaluations;
        if (!corrected.converged && shift.norm() > 0) {
            corrected = correct(criterion, point.at, limits, gradient);
            result.evaluations += corrected.evaluations;
        }
        shift = Eigen::Vector2d(corrected.at.setup - point.at.setup, corrected.at.hold - point.at.hold);
        if (!corrected.converged) {
            result.reason = "point " + text(point.at) + " did not converge: " + corrected.reason;
            return result;
        }
        contour.points.push_back({corrected.at, corrected.value, point.kind});
        contour.gradients.push_back(corrected.jacobian ? std::make_optional(std::make_pair(
                                                             (*corrected.jacobian)(0), (*corrected.jacobian)(1)))
                                                       : std::nullopt);
    }
    contour.evaluations = result.evaluations;
    result.contour = contour;
    return result;
}

Eigen::Vector2d tangent(const Gradient& jacobian) {
    const double norm = jacobian.norm();
    if (!(norm > 0) || !std::isfinite(norm))
        throw Error("tangent of a zero or non-finite gradient");
    return Eigen::Vector2d(-jacobian(1), jacobian(0)) / norm;
}

Eigen::Vector2d orient(const Eigen::Vector2d& tangent, const Eigen::Vector2d& previous) {
    return tangent.dot(previous) < 0 ? Eigen::Vector2d(-tangent) : tangent;
}

double turn_degrees(const Eigen::Vector2d& from, const Eigen::Vector2d& to) {
    const double cosine = std::clamp(from.dot(to), -1.0, 1.0);
    return std::acos(cosine) * 180.0 / 3.14159265358979323846;
}

bool Box::contains(Offsets at) const {
    return at.setup >= low.setup && at.setup <= high.setup && at.hold >= low.hold && at.hold <= high.hold;
}

Box trace_box(const Endpoints& endpoints, double margin) {
    return {{endpoints.setup - margin, endpoints.hold - margin}, {endpoints.held_setup, endpoints.held_hold}};
}

Contour trace(const Criterion& criterion, const Endpoints& endpoints, const TraceLimits& limits) {
    check(limits);
    check(endpoints, limits);
    return Trace(criterion, endpoints, limits).run();
}

}  // namespace zoset::solver
