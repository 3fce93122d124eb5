#include <algorithm>
#include <cmath>
#include <limits>
#include <random>
#include <sstream>
#include <vector>

#include <gtest/gtest.h>

#include "error.h"
#include "solver/bisect.h"
#include "solver/pick.h"
#include "solver/tracer.h"

namespace zoset::solver {
namespace {

// (s - a)(t - b) = c written as f = b + c / (s - a) - t, in ps. Left of the
// setup asymptote nothing is captured, so there is no value.
struct Hyperbola {
    double a = 50;
    double b = -30;
    double c = 2000;

    std::optional<double> operator()(Offsets x) const {
        if (x.setup <= a)
            return std::nullopt;
        return b + c / (x.setup - a) - x.hold;
    }
    double hold_at(double setup) const { return b + c / (setup - a); }
    double setup_at(double hold) const { return a + c / (hold - b); }
    Endpoints endpoints(double held_setup, double held_hold) const {
        return {setup_at(held_hold), hold_at(held_setup), held_setup, held_hold};
    }
    Eigen::Vector2d tangent_at(double setup) const {
        const double slope = -c / ((setup - a) * (setup - a));
        return Eigen::Vector2d(1, slope).normalized();
    }
};

// Uniform reading noise with a standard deviation of 0.05 ps, from a fixed seed
class Noise {
public:
    double operator()() {
        const double unit = static_cast<double>(engine_()) / 4294967295.0;
        return 0.05 * std::sqrt(3.0) * (2 * unit - 1);
    }

private:
    std::mt19937 engine_{12345};
};

double angle(const Eigen::Vector2d& from, const Eigen::Vector2d& to) {
    return std::acos(std::clamp(from.normalized().dot(to.normalized()), -1.0, 1.0)) * 180 / 3.14159265358979323846;
}

Contour contour_of(std::initializer_list<Offsets> points) {
    Contour contour;
    for (Offsets at : points)
        contour.points.push_back({at, 0.0, Kind::traced});
    return contour;
}

// names

TEST(SolverTypes, Names) {
    EXPECT_EQ(to_string(Kind::endpoint), "endpoint");
    EXPECT_EQ(to_string(Kind::traced), "traced");
    EXPECT_EQ(to_string(Kind::corner), "corner");
    EXPECT_EQ(to_string(Kind::picked), "picked");
    EXPECT_EQ(to_string(Status::complete), "complete");
    EXPECT_EQ(to_string(Status::incomplete), "incomplete");
    EXPECT_THROW(to_string(static_cast<Kind>(7)), Error);
    EXPECT_THROW(to_string(static_cast<Status>(7)), Error);
}

// bisection

TEST(SolverBisect, FindsSetupBoundary) {
    const Predicate passes = [](Offsets x) { return x.setup > 37.3; };
    const Boundary found = bisect(passes, {1000, 500}, Axis::setup, -1);

    // probes 990 to 370 pass, -270 fails, then 640 ps halved 13 times
    EXPECT_EQ(found.evaluations, 1 + 7 + 13);
    EXPECT_GT(found.passing.setup, 37.3);
    EXPECT_LT(found.passing.setup - found.failing.setup, 0.1);
    EXPECT_LE(found.failing.setup, 37.3);
    EXPECT_EQ(found.passing.hold, 500);
}

TEST(SolverBisect, FindsHoldBoundary) {
    const Predicate passes = [](Offsets x) { return x.hold > -12.0; };
    const Boundary found = bisect(passes, {800, 800}, Axis::hold, -1);
    EXPECT_GT(found.passing.hold, -12.0);
    EXPECT_LT(found.passing.hold, -11.9);
    EXPECT_EQ(found.passing.setup, 800);
}

TEST(SolverBisect, StopsOnlyBelowResolution) {
    const Predicate passes = [](Offsets x) { return x.setup >= 0; };
    BisectLimits limits;

    limits.first_step = 0.1 + 1e-9;
    EXPECT_EQ(bisect(passes, {0, 0}, Axis::setup, -1, limits).evaluations, 3);

    limits.first_step = 0.1;
    EXPECT_EQ(bisect(passes, {0, 0}, Axis::setup, -1, limits).evaluations, 3);

    limits.first_step = 0.1 - 1e-9;
    const Boundary narrow = bisect(passes, {0, 0}, Axis::setup, -1, limits);
    EXPECT_EQ(narrow.evaluations, 2);
    EXPECT_EQ(narrow.passing.setup, 0);
}

TEST(SolverBisect, HalvingLimit) {
    const Predicate passes = [](Offsets x) { return x.setup >= 0; };
    BisectLimits limits;

    // width after 40 halvings is exactly 0.1 ps, one more would be needed
    limits.first_step = std::ldexp(0.1, 40);
    EXPECT_THROW(bisect(passes, {0, 0}, Axis::setup, -1, limits), Error);

    limits.first_step = std::ldexp(std::nextafter(0.1, 0.0), 40);
    EXPECT_EQ(bisect(passes, {0, 0}, Axis::setup, -1, limits).evaluations, 1 + 1 + 40);
}

TEST(SolverBisect, BracketStepLimit) {
    BisectLimits limits;
    limits.first_step = 1;

    // the twelfth probe is at -4095 ps
    const Predicate late = [](Offsets x) { return x.setup > -5000; };
    EXPECT_THROW(bisect(late, {0, 0}, Axis::setup, -1, limits), Error);

    const Predicate twelfth = [](Offsets x) { return x.setup > -4000; };
    const Boundary found = bisect(twelfth, {0, 0}, Axis::setup, -1, limits);
    EXPECT_GT(found.passing.setup, -4000);
    EXPECT_LT(found.passing.setup, -3999.9);
}

TEST(SolverBisect, NeverFailingPredicateThrows) {
    int calls = 0;
    const Predicate always = [&](Offsets) {
        ++calls;
        return true;
    };
    EXPECT_THROW(bisect(always, {0, 0}, Axis::hold, -1), Error);
    EXPECT_EQ(calls, 13);
}

TEST(SolverBisect, GarbledInputThrows) {
    const Predicate passes = [](Offsets x) { return x.setup > 0; };
    EXPECT_THROW(bisect(passes, {-5, 0}, Axis::setup, -1), Error);
    EXPECT_THROW(bisect(passes, {5, 0}, Axis::setup, 0), Error);
    EXPECT_THROW(bisect(passes, {std::nan(""), 0}, Axis::setup, -1), Error);
    EXPECT_THROW(bisect(Predicate(), {5, 0}, Axis::setup, -1), Error);
    BisectLimits limits;
    limits.resolution = 0;
    EXPECT_THROW(bisect(passes, {5, 0}, Axis::setup, -1, limits), Error);
}

// corrector

TEST(SolverCorrector, StepOnLinearSurface) {
    const Criterion f = [](Offsets x) -> std::optional<double> { return 2 * x.setup + 3 * x.hold - 7; };

    // f(1, 1) = -2, J = (2, 3), dx = (4, 6) / 13
    const std::optional<Gradient> jacobian = central_jacobian(f, {1, 1}, 2.0);
    ASSERT_TRUE(jacobian);
    EXPECT_DOUBLE_EQ((*jacobian)(0), 2);
    EXPECT_DOUBLE_EQ((*jacobian)(1), 3);
    const Eigen::Vector2d step = newton_step(*jacobian, -2);
    EXPECT_DOUBLE_EQ(step.x(), 4.0 / 13);
    EXPECT_DOUBLE_EQ(step.y(), 6.0 / 13);

    const Correction corrected = correct(f, {1, 1});
    EXPECT_TRUE(corrected.converged);
    EXPECT_EQ(corrected.iterations, 1);
    EXPECT_EQ(corrected.evaluations, 6);
    EXPECT_NEAR(corrected.at.setup, 1 + 4.0 / 13, 1e-12);
    EXPECT_NEAR(corrected.at.hold, 1 + 6.0 / 13, 1e-12);
}

TEST(SolverCorrector, StepOnQuadraticSurface) {
    const Criterion f = [](Offsets x) -> std::optional<double> {
        return x.setup * x.setup + x.hold * x.hold - 25;
    };

    // f(3, 5) = 9, J = (6, 10) (central differences are exact here), dx = -(6, 10) 9 / 136
    const std::optional<Gradient> jacobian = central_jacobian(f, {3, 5}, 2.0);
    ASSERT_TRUE(jacobian);
    EXPECT_NEAR((*jacobian)(0), 6, 1e-12);
    EXPECT_NEAR((*jacobian)(1), 10, 1e-12);
    const Eigen::Vector2d step = newton_step(*jacobian, 9);
    EXPECT_NEAR(step.x(), -54.0 / 136, 1e-12);
    EXPECT_NEAR(step.y(), -90.0 / 136, 1e-12);

    // first step takes |f| from 9 to 0.598, so J is kept for the second
    const Correction corrected = correct(f, {3, 5});
    EXPECT_TRUE(corrected.converged);
    EXPECT_EQ(corrected.iterations, 2);
    EXPECT_EQ(corrected.evaluations, 1 + 4 + 1 + 1);
    EXPECT_LT(std::abs(corrected.value), 0.2);
    EXPECT_TRUE(corrected.jacobian);
}

// Noisy corrections from guesses 8 ps inside to 12 ps outside the curve. Every guess runs in
// this one order, so each sees the same noise draws in both tests below.
struct NoisyGuess {
    double setup;
    double miss;
    Offsets guess;
    Correction corrected;
};

std::vector<NoisyGuess> noisy_corrections() {
    const Hyperbola curve;
    Noise noise;
    const Criterion f = [&](Offsets x) -> std::optional<double> {
        const std::optional<double> value = curve(x);
        if (!value)
            return value;
        return *value + noise();
    };

    std::vector<NoisyGuess> runs;
    for (double setup : {60.0, 80.0, 120.0, 250.0, 600.0}) {
        for (double miss : {-8.0, 3.0, 12.0}) {
            const Offsets guess{setup + miss, curve.hold_at(setup) + miss};
            runs.push_back({setup, miss, guess, correct(f, guess)});
        }
    }
    return runs;
}

// the two guesses of the listed miss, 10 ps right of the setup asymptote
bool listed_guess(const NoisyGuess& run) { return run.setup == 60 && (run.miss == -8 || run.miss == 12); }

TEST(SolverCorrector, ConvergesWithReadingNoise) {
    const Hyperbola curve;
    int checked = 0;
    for (const NoisyGuess& run : noisy_corrections()) {
        if (listed_guess(run))
            continue;
        ++checked;
        const Correction& corrected = run.corrected;
        EXPECT_TRUE(corrected.converged) << "guess " << run.guess.setup << ", " << run.guess.hold << ": "
                                         << corrected.reason;
        if (!corrected.converged)
            continue;
        EXPECT_LE(corrected.iterations, 8);
        EXPECT_LT(std::abs(*curve(corrected.at)), 0.2 + 0.05 * std::sqrt(3.0));
    }
    EXPECT_EQ(checked, 13);
}

TEST(SolverCorrector, ReadingNoiseNearSetupAsymptote) {
    const Hyperbola curve;
    int checked = 0;
    for (const NoisyGuess& run : noisy_corrections()) {
        if (!listed_guess(run))
            continue;
        ++checked;
        const Correction& corrected = run.corrected;
        std::ostringstream miss;
        miss << "guess " << run.guess.setup << ", " << run.guess.hold << " ends at " << corrected.at.setup << ", "
             << corrected.at.hold;
        if (const std::optional<double> value = curve(corrected.at))
            miss << ", " << std::abs(*value) << " ps off the curve";
        miss << ", after " << corrected.iterations << " iterations";
        EXPECT_TRUE(corrected.converged) << "listed miss: " << miss.str() << ": " << corrected.reason;
        if (!corrected.converged)
            continue;
        EXPECT_LT(std::abs(*curve(corrected.at)), 0.2 + 0.05 * std::sqrt(3.0)) << "listed miss: " << miss.str();
    }
    EXPECT_EQ(checked, 2);
}

TEST(SolverCorrector, ConvergesFromPredictorStepsWithNoise) {
    const Hyperbola curve;
    Noise noise;
    const Criterion f = [&](Offsets x) -> std::optional<double> {
        const std::optional<double> value = curve(x);
        if (!value)
            return value;
        return *value + noise();
    };

    // guesses a 5 to 50 ps Euler step along the analytic tangent from the curve
    for (double setup : {56.0, 70.0, 100.0, 200.0, 500.0}) {
        for (double length : {5.0, 20.0, 50.0}) {
            const Eigen::Vector2d step = length * curve.tangent_at(setup);
            const Offsets guess{setup + step.x(), curve.hold_at(setup) + step.y()};
            const Correction corrected = correct(f, guess);
            ASSERT_TRUE(corrected.converged) << "guess " << guess.setup << ", " << guess.hold << ": "
                                             << corrected.reason;
            EXPECT_LT(std::abs(*curve(corrected.at)), 0.2 + 0.05 * std::sqrt(3.0));
        }
    }
}

TEST(SolverCorrector, IterationLimit) {
    const Criterion f = [](Offsets x) -> std::optional<double> { return std::exp(x.setup) - 1; };

    const Correction eight = correct(f, {3.25, 0});
    EXPECT_TRUE(eight.converged);
    EXPECT_EQ(eight.iterations, 8);

    const Correction nine = correct(f, {3.5, 0});
    EXPECT_FALSE(nine.converged);
    EXPECT_EQ(nine.iterations, 8);
    EXPECT_FALSE(nine.reason.empty());
}

TEST(SolverCorrector, StepHalvingLimit) {
    // Newton targets give no value for the first `missing` tries after the guess and J
    auto run = [](int missing) {
        int calls = 0;
        const Criterion f = [&](Offsets x) -> std::optional<double> {
            ++calls;
            if (calls > 5 && calls <= 5 + missing)
                return std::nullopt;
            return x.setup + x.hold - 10;
        };
        return correct(f, {0, 0});
    };

    const Correction four = run(4);
    EXPECT_TRUE(four.converged) << four.reason;

    const Correction five = run(5);
    EXPECT_FALSE(five.converged);
    EXPECT_NE(five.reason.find("halvings"), std::string::npos);
}

TEST(SolverCorrector, MissingOrGarbledReading) {
    const Criterion none = [](Offsets) -> std::optional<double> { return std::nullopt; };
    const Correction missing = correct(none, {1, 1});
    EXPECT_FALSE(missing.converged);
    EXPECT_FALSE(missing.reason.empty());

    const Criterion garbled = [](Offsets) -> std::optional<double> { return std::nan(""); };
    EXPECT_THROW(correct(garbled, {1, 1}), Error);

    // a difference point 2 ps to the left has no value
    const Hyperbola curve;
    const Correction beside = correct(std::cref(curve), {51.5, 100});
    EXPECT_FALSE(beside.converged);
    EXPECT_NE(beside.reason.find("no value within 2 ps"), std::string::npos) << beside.reason;

    const Criterion flat = [](Offsets) -> std::optional<double> { return 3.0; };
    EXPECT_FALSE(correct(flat, {1, 1}).converged);

    CorrectorLimits limits;
    limits.tolerance = -1;
    EXPECT_THROW(correct(flat, {1, 1}, limits), Error);
}

// tangent and orientation

TEST(SolverTangent, UnitAndOriented) {
    const Eigen::Vector2d raw = tangent(Gradient(2, 3));
    EXPECT_DOUBLE_EQ(raw.x(), -3 / std::sqrt(13.0));
    EXPECT_DOUBLE_EQ(raw.y(), 2 / std::sqrt(13.0));

    const Eigen::Vector2d first = orient(raw, first_heading);
    EXPECT_LT(first.y(), 0);
    EXPECT_DOUBLE_EQ(first.x(), 3 / std::sqrt(13.0));

    EXPECT_EQ(orient(raw, Eigen::Vector2d(-1, 0)), raw);
    EXPECT_EQ(orient(raw, Eigen::Vector2d(1, 0)), Eigen::Vector2d(-raw));
    EXPECT_THROW(tangent(Gradient(0, 0)), Error);
}

TEST(SolverTangent, MatchesHyperbola) {
    const Hyperbola curve;
    const Criterion f = std::cref(curve);
    for (double setup : {60.0, 70.0, 150.0, 600.0}) {
        const Offsets at{setup, curve.hold_at(setup)};
        const std::optional<Gradient> jacobian = central_jacobian(f, at, 2.0);
        ASSERT_TRUE(jacobian);
        const Eigen::Vector2d heading = orient(tangent(*jacobian), first_heading);
        EXPECT_LT(angle(heading, curve.tangent_at(setup)), 0.5) << "at setup " << setup;
    }
}

// tracer

TEST(SolverTracer, FollowsHyperbola) {
    const Hyperbola curve;
    int calls = 0;
    const Criterion f = [&](Offsets x) {
        ++calls;
        return curve(x);
    };
    const Endpoints ends = curve.endpoints(1000, 1000);

    const Contour contour = trace(f, ends);
    ASSERT_EQ(contour.status, Status::complete) << contour.reason;
    ASSERT_GE(contour.points.size(), 3u);
    EXPECT_EQ(contour.evaluations, calls);

    const ContourPoint& first = contour.points.front();
    const ContourPoint& last = contour.points.back();
    EXPECT_DOUBLE_EQ(first.at.setup, ends.setup + 1);

    // The trace ends at its first corrected point within 1 ps of the hold asymptote
    EXPECT_LE(last.at.hold, ends.hold + 1);
    EXPECT_GT(last.at.hold, ends.hold);
    EXPECT_GT(contour.points[contour.points.size() - 2].at.hold, ends.hold + 1);
    EXPECT_NEAR(first.at.setup, curve.a + 1, 2.5);
    EXPECT_NEAR(last.at.hold, curve.b + 1, 2.5);

    for (size_t i = 0; i < contour.points.size(); ++i) {
        const ContourPoint& point = contour.points[i];
        EXPECT_EQ(point.kind, Kind::traced);
        EXPECT_LT(std::abs(*curve(point.at)), 0.2) << "point " << i;
        EXPECT_DOUBLE_EQ(point.value, *curve(point.at));
        if (i > 0) {
            EXPECT_GT(point.at.setup, contour.points[i - 1].at.setup);
            EXPECT_LT(point.at.hold, contour.points[i - 1].at.hold);
        }
    }
}

TEST(SolverTracer, TravelsAlongAnalyticTangent) {
    const Hyperbola curve;
    const Contour contour = trace(std::cref(curve), curve.endpoints(1000, 1000));
    ASSERT_EQ(contour.status, Status::complete) << contour.reason;

    // each chord lies within the turn limit of the analytic tangent at its start
    for (size_t i = 0; i + 1 < contour.points.size(); ++i) {
        const Offsets from = contour.points[i].at;
        const Offsets to = contour.points[i + 1].at;
        const Eigen::Vector2d chord(to.setup - from.setup, to.hold - from.hold);
        EXPECT_LT(angle(chord, curve.tangent_at(from.setup)), 15.0 + 1.0) << "segment " << i;
    }
}

TEST(SolverTracer, FollowsHyperbolaWithReadingNoise) {
    const Hyperbola curve;
    Noise noise;
    const Criterion f = [&](Offsets x) -> std::optional<double> {
        const std::optional<double> value = curve(x);
        if (!value)
            return value;
        return *value + noise();
    };

    const Contour contour = trace(f, curve.endpoints(1000, 1000));
    ASSERT_EQ(contour.status, Status::complete) << contour.reason;
    for (const ContourPoint& point : contour.points)
        EXPECT_LT(std::abs(*curve(point.at)), 0.2 + 0.05 * std::sqrt(3.0));
}

// The tangent-sign fault flips the oriented step. Walking the same predictor and
// corrector with the step negated climbs the setup asymptote out of the box. T is
// 600 ps here because above about 770 ps the 2 ps differences straddle the
// asymptote and the corrector fails before the box edge.
TEST(SolverTracer, NegatedTangentLeavesTheBox) {
    const Hyperbola curve;
    const Criterion f = std::cref(curve);
    const Endpoints ends = curve.endpoints(1000, 600);
    const Box box = trace_box(ends, 50);

    auto walk = [&](double sign) {
        Offsets at{ends.setup + 1, curve.hold_at(ends.setup + 1)};
        Eigen::Vector2d heading = first_heading;
        for (int k = 0; k < 200; ++k) {
            const std::optional<Gradient> jacobian = central_jacobian(f, at, 2.0);
            if (!jacobian)
                return at;
            heading = orient(tangent(*jacobian), heading);
            const Eigen::Vector2d step = sign * 10.0 * heading;
            const Correction corrected = correct(f, {at.setup + step.x(), at.hold + step.y()});
            if (!corrected.converged || !box.contains(corrected.at) || corrected.at.hold <= ends.hold + 1)
                return corrected.at;
            at = corrected.at;
        }
        return at;
    };

    const Offsets forward = walk(+1);
    EXPECT_LE(forward.hold, ends.hold + 1);
    EXPECT_TRUE(box.contains(forward));

    const Offsets backward = walk(-1);
    EXPECT_FALSE(box.contains(backward));
    EXPECT_GT(backward.hold, ends.held_hold);
}

TEST(SolverTracer, LeavingTheBoxIsIncomplete) {
    // t0 placed 20 ps below the hold asymptote, so the end is never reached
    const Hyperbola curve;
    Endpoints ends = curve.endpoints(1000, 1000);
    ends.hold = curve.b - 20;

    Contour contour;
    ASSERT_NO_THROW(contour = trace(std::cref(curve), ends));
    EXPECT_EQ(contour.status, Status::incomplete);
    EXPECT_NE(contour.reason.find("left the box"), std::string::npos) << contour.reason;
    ASSERT_FALSE(contour.points.empty());
    for (const ContourPoint& point : contour.points)
        EXPECT_LT(std::abs(*curve(point.at)), 0.2);
}

TEST(SolverTracer, PointLimit) {
    const Hyperbola curve;
    const Endpoints ends = curve.endpoints(1000, 1000);
    const Contour full = trace(std::cref(curve), ends);
    ASSERT_EQ(full.status, Status::complete) << full.reason;
    const int count = static_cast<int>(full.points.size());

    TraceLimits limits;
    limits.max_points = count;
    EXPECT_EQ(trace(std::cref(curve), ends, limits).status, Status::complete);

    limits.max_points = count - 1;
    const Contour short_of = trace(std::cref(curve), ends, limits);
    EXPECT_EQ(short_of.status, Status::incomplete);
    EXPECT_EQ(static_cast<int>(short_of.points.size()), count - 1);
    EXPECT_NE(short_of.reason.find("points"), std::string::npos);

    // default 200 points at 0.5 ps cover only part of the curve
    TraceLimits slow;
    slow.max_step = 0.5;
    const Contour crawl = trace(std::cref(curve), ends, slow);
    EXPECT_EQ(crawl.status, Status::incomplete);
    EXPECT_EQ(crawl.points.size(), 200u);
    EXPECT_NE(crawl.reason.find("200 points"), std::string::npos) << crawl.reason;
}

TEST(SolverTracer, FailingRegionAcrossTheCurveIsIncomplete) {
    const Hyperbola curve;
    const Criterion f = [&](Offsets x) -> std::optional<double> {
        if (x.setup > 300)
            return std::nullopt;
        return curve(x);
    };

    Contour contour;
    ASSERT_NO_THROW(contour = trace(f, curve.endpoints(1000, 1000)));
    EXPECT_EQ(contour.status, Status::incomplete);
    EXPECT_NE(contour.reason.find("minimum step"), std::string::npos) << contour.reason;
    EXPECT_FALSE(contour.points.empty());
}

// The start point lies 1 ps right of the setup endpoint and its 2 ps differences
// reach 1 ps left of it. Where that side gives no value the trace cannot start.
TEST(SolverTracer, NoValueLeftOfTheStartIsIncomplete) {
    const Hyperbola curve{50, -30, 500};
    Contour contour;
    ASSERT_NO_THROW(contour = trace(std::cref(curve), curve.endpoints(1000, 1000)));
    EXPECT_EQ(contour.status, Status::incomplete);
    EXPECT_TRUE(contour.points.empty());
    EXPECT_NE(contour.reason.find("no gradient"), std::string::npos) << contour.reason;
}

// Two straight branches that meet at a right angle: the contour runs down the line s = 100
// and on along t = 100, passing where both offsets exceed 100 ps. One step of 150 ps from the
// start crosses the corner, so the tangent turns 90 degrees between two points. Broyden's
// update from the predictor's secant turns J by only part of that, so J must be taken
// afresh by central differences at the new point, and the trace then runs along t = 100.
TEST(SolverTracer, RightAngleTakesFreshDifferences) {
    const Criterion corner = [](Offsets x) -> std::optional<double> {
        return std::max(100 - x.setup, 100 - x.hold);
    };
    TraceLimits limits;
    limits.first_step = limits.min_step = limits.max_step = 150;
    limits.max_points = 3;
    std::vector<Phase> phases;
    limits.corrector.account = [&](Phase phase) { phases.push_back(phase); };

    const Contour contour = trace(corner, {99, -1000, 1000, 200}, limits);
    ASSERT_EQ(contour.points.size(), 3u) << contour.reason;
    EXPECT_NE(contour.reason.find("3 points"), std::string::npos) << contour.reason;
    EXPECT_NEAR(contour.points[0].at.setup, 100, 1e-9);
    EXPECT_NEAR(contour.points[0].at.hold, 200, 1e-9);

    // the corner step: central differences after its predictor
    const auto first_step = std::find(phases.begin(), phases.end(), Phase::step_begin);
    const auto second_step = std::find(first_step + 1, phases.end(), Phase::step_begin);
    ASSERT_NE(second_step, phases.end());
    EXPECT_NE(std::find(first_step, second_step, Phase::jacobian), second_step);

    // the gradient kept at the point past the corner is the horizontal branch's own
    ASSERT_TRUE(contour.gradients[1]);
    EXPECT_NEAR(contour.gradients[1]->first, 0, 1e-9);
    EXPECT_NEAR(contour.gradients[1]->second, -1, 1e-9);
    EXPECT_NEAR(contour.points[1].at.hold, 100, 0.2);
    EXPECT_NEAR(contour.points[2].at.hold, 100, 0.2);
    EXPECT_NEAR(contour.points[2].at.setup - contour.points[1].at.setup, 150, 0.2);
}

// DR-23: readings with 0.4 ps of noise (uniform, from a fixed seed) on the hold tail of the
// hyperbola, where t < 0. Short secants there turn J on noise, and a corrector that counted a
// reduction only when |f| halved would keep taking fresh differences and halving the step. With
// the noise rules the trace must finish complete.
TEST(SolverTracer, NoisyHoldTailFinishesComplete) {
    const Hyperbola curve;
    std::mt19937 engine{4242};
    const double spread = 0.4;
    const Criterion f = [&](Offsets x) -> std::optional<double> {
        const std::optional<double> value = curve(x);
        if (!value || x.hold >= 0)
            return value;
        const double unit = static_cast<double>(engine()) / 4294967295.0;
        return *value + spread * std::sqrt(3.0) * (2 * unit - 1);
    };
    TraceLimits limits;
    limits.corrector.noise = spread;
    int noisy_points = 0;

    const Contour contour = trace(f, curve.endpoints(1000, 1000), limits);
    ASSERT_EQ(contour.status, Status::complete) << contour.reason;
    for (const ContourPoint& point : contour.points) {
        noisy_points += point.at.hold < 0;
        EXPECT_LT(std::abs(*curve(point.at)), 0.2 + spread * std::sqrt(3.0));
    }
    EXPECT_GE(noisy_points, 3);
    EXPECT_LT(contour.points.size(), 60u);
}

TEST(SolverTracer, GarbledInputThrows) {
    const Hyperbola curve;
    const Endpoints ends = curve.endpoints(1000, 1000);

    Endpoints missing = ends;
    missing.hold = std::nan("");
    EXPECT_THROW(trace(std::cref(curve), missing), Error);

    Endpoints inverted = ends;
    inverted.held_setup = ends.setup + 0.5;
    EXPECT_THROW(trace(std::cref(curve), inverted), Error);

    const Criterion garbled = [](Offsets) -> std::optional<double> {
        return std::numeric_limits<double>::infinity();
    };
    EXPECT_THROW(trace(garbled, ends), Error);
    EXPECT_THROW(trace(Criterion(), ends), Error);

    TraceLimits limits;
    limits.min_step = limits.max_step + 10;
    EXPECT_THROW(trace(std::cref(curve), ends, limits), Error);
}

// pair rules

TEST(SolverPairRule, MinWindowUnequalBothOrders) {
    const Offsets least{30, 5};
    const Offsets middle{10, 40};
    const Offsets greatest{80, 20};

    for (const Contour& contour : {contour_of({least, middle, greatest}), contour_of({greatest, middle, least})}) {
        const Offsets picked = min_window(contour);
        EXPECT_EQ(picked.setup, least.setup);
        EXPECT_EQ(picked.hold, least.hold);
    }
}

TEST(SolverPairRule, MinWindowTieTakesLowerSetup) {
    const Offsets lower{10, 20};
    const Offsets higher{25, 5};
    for (const Contour& contour : {contour_of({lower, higher}), contour_of({higher, lower})}) {
        const Offsets picked = min_window(contour);
        EXPECT_EQ(picked.setup, 10);
        EXPECT_EQ(picked.hold, 20);
    }
}

TEST(SolverPairRule, MinWindowSkipsEndpointRows) {
    Contour contour = contour_of({{40, 40}});
    contour.points.push_back({{-100, -100}, 0.0, Kind::endpoint});
    contour.points.push_back({{-90, -90}, 0.0, Kind::picked});
    const Offsets picked = min_window(contour);
    EXPECT_EQ(picked.setup, 40);
}

TEST(SolverPairRule, MinWindowRefusesEmptyOrIncomplete) {
    EXPECT_THROW(min_window(Contour()), Error);

    Contour endpoints_only;
    endpoints_only.points.push_back({{1, 1}, 0.0, Kind::endpoint});
    EXPECT_THROW(min_window(endpoints_only), Error);

    Contour incomplete = contour_of({{10, 10}});
    incomplete.status = Status::incomplete;
    incomplete.reason = "left the box";
    EXPECT_THROW(min_window(incomplete), Error);
}

TEST(SolverPairRule, IndependentAndNames) {
    const Endpoints ends{69, -35, 2000, 2000};
    const Offsets kit = independent(ends);
    EXPECT_EQ(kit.setup, 69);
    EXPECT_EQ(kit.hold, -35);

    EXPECT_EQ(pair_rule("stable-window"), PairRule::stable_window);
    EXPECT_EQ(pair_rule("independent"), PairRule::independent);
    EXPECT_EQ(to_string(PairRule::stable_window), "stable-window");
    EXPECT_EQ(to_string(PairRule::independent), "independent");
    EXPECT_THROW(pair_rule("min-window"), Error);
    EXPECT_THROW(pair_rule("stable_window"), Error);
    EXPECT_THROW(pair_rule(""), Error);
    EXPECT_THROW(independent({std::nan(""), 0, 1, 1}), Error);
}

}  // namespace
}  // namespace zoset::solver
