#include <cmath>

#include <gtest/gtest.h>

#include "solver/tracer.h"

namespace zoset::solver {
namespace {

constexpr double pi = 3.14159265358979323846;

double radians(double degrees) { return degrees * pi / 180; }

// f = -(s + t), zero on the line t = -s. With a step of sqrt(2) ps every point lands on
// (k + 1, -k - 1), the corrector converges on its first reading and the tangent never turns.
// J is carried from point to point, and the predictor's secant along the line leaves it as it
// is, so each step after the first point costs 1 reading.
struct Line {
    int* calls = nullptr;

    std::optional<double> operator()(Offsets x) const {
        ++*calls;
        return -(x.setup + x.hold);
    }
};

// 1991 steps after the start at (1, -1), the 1991st within 1 ps of t0 = -1992.5. Above the
// line, the start solve from (1, T) needs 3 bracket probes for T = 50 and 4 for T = 100,
// and one regula falsi step lands on the line; with the start's reading and its 4-reading
// Jacobian the first point costs 9 or 10. The whole trace then takes 2000 or 2001 readings.
Endpoints line_ends(double held_hold) { return {0, -1992.5, 3000, held_hold}; }

TraceLimits line_limits() {
    TraceLimits limits;
    limits.first_step = std::sqrt(2.0);
    limits.max_step = std::sqrt(2.0);
    limits.max_points = 3000;
    return limits;
}

// f = R - |x|, positive inside a circle of radius R about the origin. The corrector moves
// a predicted point back along its radius, so a step of L ps along the tangent turns the
// next tangent by atan(L / R).
struct Circle {
    double radius = 100;

    std::optional<double> operator()(Offsets x) const { return radius - std::hypot(x.setup, x.hold); }
    double angle_at(Offsets x) const { return std::atan2(x.hold, x.setup) * 180 / pi; }
};

// The start lies near 135 degrees on the circle and the trace runs toward 180 degrees.
// Two points stop it after the first step. T is 200 ps so that the fourth bracket probe
// of the start solve, 150 ps lower, lands inside the circle and not beyond it.
const Endpoints circle_ends{-100 * std::sqrt(0.5) - 1, -500, 500, 200};

TraceLimits first_step_limits(double turn_degrees, const Circle& circle) {
    TraceLimits limits;
    limits.first_step = circle.radius * std::tan(radians(turn_degrees));
    limits.max_points = 2;
    return limits;
}

}  // namespace

// evaluation limit

TEST(TracerLimits, LineCostsKnownReadings) {
    for (auto [held_hold, expected] : {std::pair{50.0, 2000}, std::pair{100.0, 2001}}) {
        int calls = 0;
        TraceLimits limits = line_limits();
        limits.max_evaluations = 100000;
        const Contour contour = trace(Line{&calls}, line_ends(held_hold), limits);
        ASSERT_EQ(contour.status, Status::complete) << contour.reason;
        EXPECT_EQ(contour.points.size(), 1992u);
        EXPECT_EQ(contour.evaluations, expected);
        EXPECT_EQ(calls, expected);
        EXPECT_NEAR(contour.points.back().at.setup, 1992, 1e-9);
        EXPECT_NEAR(contour.points.back().at.hold, -1992, 1e-9);
    }
}

TEST(TracerLimits, TraceOf2000ReadingsCompletes) {
    int calls = 0;
    const TraceLimits limits = line_limits();
    ASSERT_EQ(limits.max_evaluations, 2000);

    const Contour contour = trace(Line{&calls}, line_ends(50), limits);
    EXPECT_EQ(contour.status, Status::complete) << contour.reason;
    EXPECT_EQ(contour.evaluations, 2000);
    EXPECT_EQ(contour.points.size(), 1992u);
}

// The limit is read before each step, so the last step is not taken after 2000 readings
TEST(TracerLimits, TraceOf2001ReadingsIsIncomplete) {
    int calls = 0;
    const Contour contour = trace(Line{&calls}, line_ends(100), line_limits());
    EXPECT_EQ(contour.status, Status::incomplete);
    EXPECT_EQ(contour.evaluations, 2000);
    EXPECT_EQ(contour.points.size(), 1991u);
    EXPECT_NE(contour.reason.find("spent 2000 evaluations"), std::string::npos) << contour.reason;
}

// turn limit

// Where the first step of a circle's trace lands. J is carried from the first point, turned by
// Broyden's update with the predictor's secant, and the corrector's own updates lie along its
// Newton steps, so they keep its direction: the point moves from the predicted one along that
// J to where the line meets the circle. With J turned by the half-step angle, a step of
// L = R tan(a) lands a little past a. Also gives the bound on the landing's angle that the
// corrector's tolerance leaves: 0.2 ps along a line tilted off the radius.
struct Landing {
    double angle;  // degrees from the first point
    double bound;  // degrees
};

Landing landing(const Circle& circle, const Contour& contour, double length) {
    const Offsets first = contour.points.at(0).at;
    const auto [ds, dh] = *contour.gradients.at(0);
    const Gradient start(ds, dh);
    const Eigen::Vector2d heading = orient(tangent(start), first_heading);
    const Eigen::Vector2d guess = Eigen::Vector2d(first.setup, first.hold) + length * heading;
    const double df = *circle({guess.x(), guess.y()}) - contour.points.at(0).value;
    const Eigen::Vector2d normal = broyden(start, length * heading, df).transpose().normalized();
    // |guess + s normal| = R, nearest root
    const double b = guess.dot(normal);
    const double c = guess.squaredNorm() - circle.radius * circle.radius;
    const double root = std::sqrt(b * b - c);
    const double s = std::abs(-b + root) < std::abs(-b - root) ? -b + root : -b - root;
    const Eigen::Vector2d at = guess + s * normal;
    const double tilt = std::acos(std::abs(normal.dot(at.normalized())));
    return {circle.angle_at({at.x(), at.y()}) - circle.angle_at(first),
            0.2 * std::tan(tilt) / circle.radius * 180 / pi};
}

TEST(TracerLimits, CircleTurnsByStepOverRadius) {
    const Circle circle;
    for (double turn : {5.0, 10.0, 14.0}) {
        const TraceLimits limits = first_step_limits(turn, circle);
        const Contour contour = trace(std::cref(circle), circle_ends, limits);
        ASSERT_EQ(contour.points.size(), 2u) << contour.reason;
        EXPECT_NEAR(circle.angle_at(contour.points[0].at), 135, 0.5);
        const double moved = circle.angle_at(contour.points[1].at) - circle.angle_at(contour.points[0].at);
        const Landing expected = landing(circle, contour, limits.first_step);
        EXPECT_NEAR(moved, expected.angle, expected.bound + 1e-9);
        EXPECT_GT(expected.angle, turn);
        EXPECT_LT(expected.angle, turn + 0.3);
    }
}

// A predictor step of 14.7 degrees lands 14.95 degrees on, inside the limit
TEST(TracerLimits, TurnJustInsideKeepsTheStep) {
    const Circle circle;
    const TraceLimits limits = first_step_limits(14.7, circle);
    ASSERT_EQ(limits.max_turn, 15.0);

    const Contour contour = trace(std::cref(circle), circle_ends, limits);
    ASSERT_EQ(contour.points.size(), 2u) << contour.reason;
    const double moved = circle.angle_at(contour.points[1].at) - circle.angle_at(contour.points[0].at);
    const Landing expected = landing(circle, contour, limits.first_step);
    EXPECT_LT(expected.angle + expected.bound, 15.0);
    EXPECT_GT(expected.angle, 14.9);
    EXPECT_NEAR(moved, expected.angle, expected.bound + 1e-9);
    EXPECT_NE(contour.reason.find("2 points"), std::string::npos) << contour.reason;
}

// A predictor step of 14.8 degrees lands 15.05 degrees on, past the limit, which the fresh J
// there confirms, so the step is halved
TEST(TracerLimits, TurnJustPastHalvesTheStep) {
    const Circle circle;
    const TraceLimits limits = first_step_limits(14.8, circle);

    const Contour contour = trace(std::cref(circle), circle_ends, limits);
    ASSERT_EQ(contour.points.size(), 2u) << contour.reason;
    const Landing full = landing(circle, contour, limits.first_step);
    EXPECT_GT(full.angle - full.bound, 15.0);
    const double moved = circle.angle_at(contour.points[1].at) - circle.angle_at(contour.points[0].at);
    const Landing half = landing(circle, contour, limits.first_step / 2);
    EXPECT_NEAR(moved, half.angle, half.bound + 1e-9);
    EXPECT_LT(moved, 8.0);
}

// At the minimum step a sharp turn is taken, since no shorter step is allowed
TEST(TracerLimits, TurnPastTheLimitAtMinimumStepIsTaken) {
    const Circle circle;
    TraceLimits limits = first_step_limits(15.1, circle);
    limits.min_step = limits.first_step;

    const Contour contour = trace(std::cref(circle), circle_ends, limits);
    ASSERT_EQ(contour.points.size(), 2u) << contour.reason;
    const double moved = circle.angle_at(contour.points[1].at) - circle.angle_at(contour.points[0].at);
    const Landing expected = landing(circle, contour, limits.first_step);
    EXPECT_GT(expected.angle, 15.1);
    EXPECT_NEAR(moved, expected.angle, expected.bound + 1e-9);
}

// Polish: a contour traced on one reading, corrected on another

// The line f = -(s + t) read 2 ps high, traced, then corrected on the exact line
Contour traced_high_line(int* calls) {
    const Criterion high = [calls](Offsets x) -> std::optional<double> {
        ++*calls;
        return 2 - (x.setup + x.hold);
    };
    TraceLimits limits = line_limits();
    limits.max_points = 20;
    limits.first_step = 5;
    limits.max_step = 5;
    return trace(high, {0, -40, 1000, 50}, limits);
}

TEST(Polish, EveryPointLandsOnTheOtherReadingFromItsGradient) {
    int calls = 0;
    const Contour traced = traced_high_line(&calls);
    ASSERT_EQ(traced.status, Status::complete) << traced.reason;
    ASSERT_EQ(traced.gradients.size(), traced.points.size());

    int exact_calls = 0;
    const Criterion exact = [&exact_calls](Offsets x) -> std::optional<double> {
        ++exact_calls;
        return -(x.setup + x.hold);
    };
    const Polished polished = polish(exact, traced);
    ASSERT_TRUE(polished.contour) << polished.reason;
    ASSERT_EQ(polished.contour->points.size(), traced.points.size());
    for (const auto& point : polished.contour->points)
        EXPECT_LT(std::abs(point.at.setup + point.at.hold), 0.2);

    // The first point takes one reading where it was traced and one after the Newton step,
    // never a new Jacobian. Every later point starts moved as the first one moved, which puts
    // it on the exact line, so it takes one reading.
    EXPECT_EQ(exact_calls, 2 + static_cast<int>(traced.points.size()) - 1);
    EXPECT_EQ(polished.evaluations, exact_calls);
}

// The exact reading steps up by 48 ps at setup 12 ps and has no value below s + t = 1 there,
// so the first point past the step gets no value where the move of the point before would
// start it. It starts again from its traced place and converges; the points after it start
// moved as it moved.
TEST(Polish, StartWithoutAValueStartsAgainFromTheTracedPoint) {
    int calls = 0;
    const Contour traced = traced_high_line(&calls);
    ASSERT_EQ(traced.status, Status::complete) << traced.reason;
    int past = 0;
    for (const auto& point : traced.points)
        past += point.at.setup >= 12;
    ASSERT_GE(past, 2);

    int exact_calls = 0;
    const Criterion stepped = [&exact_calls](Offsets x) -> std::optional<double> {
        ++exact_calls;
        if (x.setup < 12)
            return -(x.setup + x.hold);
        if (x.setup + x.hold < 1)
            return std::nullopt;
        return 48 - (x.setup + x.hold);
    };
    const Polished polished = polish(stepped, traced);
    ASSERT_TRUE(polished.contour) << polished.reason;
    for (const auto& point : polished.contour->points)
        EXPECT_NEAR(point.at.setup + point.at.hold, point.at.setup < 12 ? 0 : 48, 0.2);

    // one reading a point, one more for the first point's Newton step, and for the first point
    // past the step its start without a value and its Newton step from the traced place
    EXPECT_EQ(exact_calls, static_cast<int>(traced.points.size()) + 1 + 2);
    EXPECT_EQ(polished.evaluations, exact_calls);
}

TEST(Polish, PointWithoutAValueFailsNamingIt) {
    int calls = 0;
    const Contour traced = traced_high_line(&calls);
    ASSERT_EQ(traced.status, Status::complete) << traced.reason;
    const Criterion holed = [](Offsets x) -> std::optional<double> {
        if (x.setup > 10 && x.setup < 20)
            return std::nullopt;
        return -(x.setup + x.hold);
    };
    const Polished polished = polish(holed, traced);
    EXPECT_FALSE(polished.contour);
    EXPECT_NE(polished.reason.find("did not converge"), std::string::npos) << polished.reason;
}

TEST(Polish, IncompleteTraceIsRefused) {
    Contour traced;
    traced.status = Status::incomplete;
    traced.points.push_back({{1, 1}, 0, Kind::traced});
    const Criterion exact = [](Offsets x) -> std::optional<double> { return -(x.setup + x.hold); };
    const Polished polished = polish(exact, traced);
    EXPECT_FALSE(polished.contour);
    EXPECT_NE(polished.reason.find("incomplete"), std::string::npos);
    EXPECT_EQ(polished.evaluations, 0);
}

}  // namespace zoset::solver
