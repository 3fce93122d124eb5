#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "error.h"
#include "solver/pick.h"
#include "solver/tracer.h"

namespace zoset::solver {
namespace {

// Contour cut from a committed contour file by tests/cases/pick/cut.sh, in ps
struct Cut {
    std::vector<Offsets> traced;
    Endpoints endpoints;
};

Cut read_cut(const std::string& name)
{
    const std::string path = std::string(ZOSET_TEST_CASES) + "/pick/" + name;
    std::ifstream in(path);
    if (!in)
        throw Error("cannot open " + path);
    Cut cut;
    std::vector<Offsets> ends;
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        std::string setup, hold, kind;
        std::getline(fields, setup, ',');
        std::getline(fields, hold, ',');
        std::getline(fields, kind);
        const Offsets at{std::stod(setup) * 1000, std::stod(hold) * 1000};
        if (kind == "traced" || kind == "corner")
            cut.traced.push_back(at);
        else if (kind == "endpoint")
            ends.push_back(at);
    }
    if (ends.size() != 2 || cut.traced.size() < 2)
        throw Error(path + ": expected two endpoints and a traced contour");
    cut.endpoints = {ends[0].setup, ends[1].hold, ends[1].setup, ends[0].hold};
    return cut;
}

Contour contour_of(const std::vector<Offsets>& points)
{
    Contour contour;
    for (const Offsets& at : points)
        contour.points.push_back({at, 0.0, Kind::traced});
    return contour;
}

// Signed distance to a polyline traced from the setup asymptote toward the hold asymptote,
// positive on the failing side (smaller offsets): a criterion of 1 ps per ps across the curve.
// A contour file holds no gradients, so this stands for the cell's criterion near the curve.
struct PolylineCriterion {
    std::vector<Offsets> points;

    std::optional<double> operator()(Offsets at) const
    {
        double nearest = std::numeric_limits<double>::infinity();
        double signed_distance = 0;
        for (size_t k = 0; k + 1 < points.size(); ++k) {
            const Offsets a = points[k], b = points[k + 1];
            const double ds = b.setup - a.setup, dt = b.hold - a.hold;
            const double share =
                std::clamp(((at.setup - a.setup) * ds + (at.hold - a.hold) * dt) / (ds * ds + dt * dt), 0.0, 1.0);
            const double qs = a.setup + share * ds, qt = a.hold + share * dt;
            const double distance = std::hypot(at.setup - qs, at.hold - qt);
            if (distance < nearest) {
                nearest = distance;
                const double side = (at.setup - qs) * dt - (at.hold - qt) * ds;
                signed_distance = side >= 0 ? distance : -distance;
            }
        }
        return signed_distance;
    }
};

// (s - a)(t - b) = c, in ps, with its failing side positive; scale sets |grad f|
struct Hyperbola {
    double a = 50;
    double b = -30;
    double c = 2000;
    double scale = 1;

    std::optional<double> operator()(Offsets x) const
    {
        if (x.setup <= a)
            return std::nullopt;
        return scale * (b + c / (x.setup - a) - x.hold);
    }
    Endpoints endpoints() const { return {a + c / (1000 - b), b + c / (1000 - a), 1000, 1000}; }
    Eigen::Vector2d gradient(Offsets x) const
    {
        return Eigen::Vector2d(-scale * c / ((x.setup - a) * (x.setup - a)), -scale);
    }
    // Exact point on the diagonal through (s0, t0): (u + s0 - a)(u + t0 - b) = c
    Offsets diagonal(Endpoints ends) const
    {
        const double p = ends.setup - a, q = ends.hold - b;
        const double u = (-(p + q) + std::sqrt((p - q) * (p - q) + 4 * c)) / 2;
        return {ends.setup + u, ends.hold + u};
    }
};

double largest_move(Offsets from, Offsets to)
{
    return std::max(std::abs(to.setup - from.setup), std::abs(to.hold - from.hold));
}

StablePair one_state(const Contour& contour, Endpoints ends, Criterion criterion)
{
    return stable_window({{&contour, ends, std::move(criterion)}});
}

// Ordering (DR-26)

// hdll dfrtp_2 at tt_025C_1v60 as one side state (s0 167.9, t0 -36.0 ps) and the same contour
// moved later by (setup, hold) as the other, each listed first in turn; pair.state is then
// the index of the moved state
std::vector<StablePair> scan_pairs(Offsets shift)
{
    const Cut cut = read_cut("hdll_tt_025C_1v60_dfrtp_2_fall.csv");
    std::vector<Offsets> later = cut.traced;
    for (Offsets& at : later)
        at = {at.setup + shift.setup, at.hold + shift.hold};
    Endpoints later_ends = cut.endpoints;
    later_ends.setup += shift.setup;
    later_ends.hold += shift.hold;
    const Contour early_contour = contour_of(cut.traced), late_contour = contour_of(later);
    const SideState early{&early_contour, cut.endpoints, PolylineCriterion{cut.traced}};
    const SideState late{&late_contour, later_ends, PolylineCriterion{later}};
    return {stable_window({early, late}), stable_window({late, early})};
}

TEST(StableWindow, ScanEnvelopeTakesTheLargerCornerAndTheCrossingFurtherOut)
{
    const auto pairs = scan_pairs({160, 0});
    for (size_t k = 0; k < 2; ++k) {
        EXPECT_NEAR(pairs[k].at.setup, 365.8, 0.05) << k;
        EXPECT_NEAR(pairs[k].at.hold, 1.9, 0.05) << k;
        EXPECT_DOUBLE_EQ(pairs[k].corner.setup, 327.9375);
        EXPECT_DOUBLE_EQ(pairs[k].corner.hold, -36.0);
        EXPECT_EQ(pairs[k].state, k == 0 ? 1u : 0u);
    }
}

// Moved 160 ps in hold, the other state's traced points all lie on the far side of the
// diagonal through (167.9, 124.0), so its crossing is on its setup asymptote and the pair is
// (205.8, 161.9), the crossing of the moved contour
TEST(StableWindow, ScanEnvelopeMovedInHoldTakesTheLargerHoldCorner)
{
    const auto pairs = scan_pairs({0, 160});
    for (size_t k = 0; k < 2; ++k) {
        EXPECT_NEAR(pairs[k].at.setup, 205.82, 0.05) << k;
        EXPECT_NEAR(pairs[k].at.hold, 161.88, 0.05) << k;
        EXPECT_DOUBLE_EQ(pairs[k].corner.hold, 124.0);
        EXPECT_EQ(pairs[k].state, k == 0 ? 1u : 0u);
    }
}

// No crossing

TEST(StableWindow, ContourWithoutACrossingFails)
{
    const Hyperbola curve;
    const Endpoints ends = curve.endpoints();

    Contour incomplete = contour_of({{60, 170}, {100, 10}, {300, -22}});
    incomplete.status = Status::incomplete;
    incomplete.reason = "left the box";
    try {
        one_state(incomplete, ends, curve);
        FAIL() << "an incomplete contour gave a pair";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("incomplete contour (left the box)"), std::string::npos)
            << error.what();
    }

    // stops on the setup asymptote, before the diagonal
    const Contour short_trace = contour_of({{52, 970}, {55, 370}, {60, 170}});
    try {
        one_state(short_trace, ends, curve);
        FAIL() << "a contour ending before the diagonal gave a pair";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("ends before the diagonal"), std::string::npos) << error.what();
    }

    // starts past it
    const Contour late_start = contour_of({{100, 10}, {300, -22}});
    EXPECT_THROW(one_state(late_start, ends, curve), Error);

    EXPECT_THROW(stable_window({}), Error);
    EXPECT_THROW(one_state(contour_of({{60, 170}}), ends, curve), Error);
}

TEST(StableWindow, CriterionWithoutAReadingOnTheDiagonalFails)
{
    const Hyperbola curve;
    const Endpoints ends = curve.endpoints();
    const Contour contour = contour_of({{55, 370}, {70, 70}, {100, 10}, {300, -22}});
    const Criterion blind = [](Offsets) -> std::optional<double> { return std::nullopt; };
    EXPECT_THROW(one_state(contour, ends, blind), Error);
    const Criterion garbled = [](Offsets) -> std::optional<double> { return std::nan(""); };
    EXPECT_THROW(one_state(contour, ends, garbled), Error);
}

// Solve on the diagonal: measured value within the tolerance, near the exact point

TEST(StableWindow, SolvedPointLiesOnTheCurveAndCarriesItsValue)
{
    const Hyperbola curve;
    const Endpoints ends = curve.endpoints();
    const Contour contour = contour_of({{55, 370}, {70, 70}, {100, 10}, {300, -22}});
    const auto pair = one_state(contour, ends, curve);
    const Offsets exact = curve.diagonal(ends);
    EXPECT_LT(largest_move(exact, pair.at), 0.25);
    EXPECT_NEAR(pair.at.setup - ends.setup, pair.at.hold - ends.hold, 1e-9);
    EXPECT_LE(std::abs(pair.value), CorrectorLimits{}.tolerance);
    EXPECT_NEAR(pair.value, *curve(pair.at), 1e-12);
    EXPECT_GT(pair.evaluations, 0);
    // (100, 10) has the least window of the traced points
    EXPECT_NEAR(pair.excess, pair.at.setup + pair.at.hold - 110, 1e-12);
}

// Stability (DR-25, DR-27): constructed worst-case moves, each of which must move the pair by
// less than 1 ps

Contour traced_contour(const Hyperbola& curve, double first_step, double max_step)
{
    TraceLimits limits;
    limits.first_step = first_step;
    limits.max_step = max_step;
    Contour contour = trace(curve, curve.endpoints(), limits);
    if (contour.status != Status::complete)
        throw Error("analytic trace is incomplete: " + contour.reason);
    return contour;
}

// Index of the first traced point of the segment that meets the diagonal through the corner
size_t crossing_segment(const Contour& contour, Offsets corner)
{
    for (size_t k = 0; k + 1 < contour.points.size(); ++k) {
        const double ga = contour.points[k].at.setup - corner.setup - (contour.points[k].at.hold - corner.hold);
        const double gb =
            contour.points[k + 1].at.setup - corner.setup - (contour.points[k + 1].at.hold - corner.hold);
        if ((ga <= 0) != (gb <= 0))
            return k;
    }
    throw Error("no crossing segment");
}

class StableWindowMoves : public ::testing::TestWithParam<double> {};

TEST_P(StableWindowMoves, PairMovesUnderOnePicosecond)
{
    Hyperbola curve;
    curve.scale = GetParam();
    const Endpoints ends = curve.endpoints();
    const Offsets exact = curve.diagonal(ends);
    const Contour first = traced_contour(curve, 10, 100);
    const auto base = one_state(first, ends, curve);

    // a second step schedule
    const Contour second = traced_contour(curve, 7, 60);
    EXPECT_LT(largest_move(base.at, one_state(second, ends, curve).at), 1.0);

    // the crossing segment moved normal to itself, both senses, by the tolerance over |grad f|
    const size_t k = crossing_segment(first, {ends.setup, ends.hold});
    const Offsets a = first.points[k].at, b = first.points[k + 1].at;
    Eigen::Vector2d normal(-(b.hold - a.hold), b.setup - a.setup);
    normal.normalize();
    const double shift = CorrectorLimits{}.tolerance / curve.gradient(exact).norm();
    for (double sense : {-1.0, 1.0}) {
        Contour moved = first;
        for (size_t m : {k, k + 1}) {
            moved.points[m].at.setup += sense * shift * normal(0);
            moved.points[m].at.hold += sense * shift * normal(1);
        }
        EXPECT_LT(largest_move(base.at, one_state(moved, ends, curve).at), 1.0) << sense;
    }

    // s0 and t0 moved by the bisection's resolution in opposite senses
    const double resolution = BisectLimits{}.resolution;
    for (double sense : {-1.0, 1.0}) {
        Endpoints moved = ends;
        moved.setup += sense * resolution;
        moved.hold -= sense * resolution;
        EXPECT_LT(largest_move(base.at, one_state(first, moved, curve).at), 1.0) << sense;
    }
}

// 1 and a quarter of it in ps of criterion per ps of hold
INSTANTIATE_TEST_SUITE_P(Gradients, StableWindowMoves, ::testing::Values(1.0, 0.25));

// Outward normal at each point of a polyline, from its neighbours
std::vector<Eigen::Vector2d> outward_normals(const std::vector<Offsets>& points)
{
    std::vector<Eigen::Vector2d> normals;
    for (size_t k = 0; k < points.size(); ++k) {
        const Offsets a = points[k == 0 ? 0 : k - 1], b = points[k + 1 < points.size() ? k + 1 : k];
        normals.push_back(Eigen::Vector2d(-(b.hold - a.hold), b.setup - a.setup).normalized());
        normals.back() *= -1;  // toward larger offsets
    }
    return normals;
}

size_t index_of(const std::vector<Offsets>& points, Offsets at)
{
    for (size_t k = 0; k < points.size(); ++k)
        if (points[k].setup == at.setup && points[k].hold == at.hold)
            return k;
    throw Error("picked point is not one of the points");
}

// Largest move of the least-window pick when its point moves outward and one other point
// inward, each by `shift` along its normal
double least_window_normal_move(const std::vector<Offsets>& points, double shift)
{
    const size_t least = index_of(points, min_window(contour_of(points)));
    const auto normals = outward_normals(points);
    double worst = 0;
    for (size_t other = 0; other < points.size(); ++other) {
        if (other == least)
            continue;
        std::vector<Offsets> moved = points;
        moved[least].setup += shift * normals[least](0);
        moved[least].hold += shift * normals[least](1);
        moved[other].setup -= shift * normals[other](0);
        moved[other].hold -= shift * normals[other](1);
        const size_t picked = index_of(moved, min_window(contour_of(moved)));
        worst = std::max(worst, largest_move(points[least], points[picked]));
    }
    return worst;
}

// The polyline sampled again with the same step lengths moved half a step along it, at the
// midpoints of its segments
std::vector<Offsets> shifted_schedule(const std::vector<Offsets>& points)
{
    std::vector<Offsets> shifted{points.front()};
    for (size_t k = 0; k + 1 < points.size(); ++k)
        shifted.push_back({(points[k].setup + points[k + 1].setup) / 2, (points[k].hold + points[k + 1].hold) / 2});
    shifted.push_back(points.back());
    return shifted;
}

TEST(StableWindow, SameMovesFailTheLeastWindowPickAndPassTheStablePair)
{
    // hd dfxtp_1 at ss_125C_1v60, D falling, both slews 0.01 ns; a move of 0.2 ps is the
    // corrector's tolerance at 1 ps of criterion per ps of normal distance
    const Cut cut = read_cut("hd_ss_125C_1v60_dfxtp_1_fall.csv");
    const double shift = CorrectorLimits{}.tolerance;
    const Offsets least = min_window(contour_of(cut.traced));
    const double moved_schedule = largest_move(least, min_window(contour_of(shifted_schedule(cut.traced))));
    const double worst = std::max(least_window_normal_move(cut.traced, shift), moved_schedule);
    EXPECT_GT(worst, 1.0) << "normal moves " << least_window_normal_move(cut.traced, shift) << " ps, step schedule "
                          << moved_schedule << " ps";

    const Contour contour = contour_of(cut.traced);
    const PolylineCriterion curve{cut.traced};
    const auto base = one_state(contour, cut.endpoints, curve);
    const Offsets corner{cut.endpoints.setup, cut.endpoints.hold};
    const size_t k = crossing_segment(contour, corner);
    const Offsets a = cut.traced[k], b = cut.traced[k + 1];
    Eigen::Vector2d normal(-(b.hold - a.hold), b.setup - a.setup);
    normal.normalize();
    for (double sense : {-1.0, 1.0}) {
        std::vector<Offsets> moved = cut.traced;
        for (size_t m : {k, k + 1}) {
            moved[m].setup += sense * shift * normal(0);
            moved[m].hold += sense * shift * normal(1);
        }
        // the criterion stays the committed curve's, so only the start of the solve moves
        EXPECT_LT(largest_move(base.at, one_state(contour_of(moved), cut.endpoints, curve).at), 1.0) << sense;
    }
    EXPECT_LT(largest_move(base.at, one_state(contour_of(shifted_schedule(cut.traced)), cut.endpoints, curve).at), 1.0);
    for (double sense : {-1.0, 1.0}) {
        Endpoints moved = cut.endpoints;
        moved.setup += sense * BisectLimits{}.resolution;
        moved.hold -= sense * BisectLimits{}.resolution;
        EXPECT_LT(largest_move(base.at, one_state(contour, moved, curve).at), 1.0) << sense;
    }
}

}  // namespace
}  // namespace zoset::solver
