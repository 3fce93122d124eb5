#include "solver/pick.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <optional>

#include "error.h"

namespace zoset::solver {

Offsets min_window(const Contour& contour) {
    if (contour.status != Status::complete)
        throw Error("least-window point of an incomplete contour (" + contour.reason + ")");

    const ContourPoint* best = nullptr;
    for (const ContourPoint& point : contour.points) {
        if (point.kind != Kind::traced && point.kind != Kind::corner)
            continue;
        if (!std::isfinite(point.at.setup) || !std::isfinite(point.at.hold))
            throw Error("least-window point: contour point is not a number");
        if (!best) {
            best = &point;
            continue;
        }
        const double sum = point.at.setup + point.at.hold;
        const double best_sum = best->at.setup + best->at.hold;
        if (sum < best_sum || (sum == best_sum && point.at.setup < best->at.setup))
            best = &point;
    }
    if (!best)
        throw Error("least-window point of a contour without traced points");
    return best->at;
}

Offsets independent(const Endpoints& endpoints) {
    if (!std::isfinite(endpoints.setup) || !std::isfinite(endpoints.hold))
        throw Error("independent pick: endpoints are not numbers");
    return {endpoints.setup, endpoints.hold};
}

namespace {

// Largest secant step along the diagonal, ps
constexpr double largest_step = 25.0;
// Shortest secant that may turn the slope, ps, so that reading noise cannot flip it
constexpr double shortest_secant = 1.0;
// ps, the solve goes on while the next secant step would move the pair by more than this
constexpr double settled_move = 0.25;

struct Crossing {
    Offsets at;
    size_t segment = 0;
    double share = 0;
};

// Where the polyline of traced and corner points meets the diagonal out of the corner, the
// furthest crossing when it meets it more than once. A polyline that lies wholly on the far
// side of the diagonal (larger setup) meets it only on its setup asymptote, before its first
// point, so it has no crossing and `inside` is set to the first point's distance along the
// diagonal, which bounds its crossing from above.
struct Meeting {
    std::optional<Crossing> crossing;
    std::optional<double> inside;
};

Meeting meet_diagonal(const Contour& contour, Offsets corner)
{
    std::vector<size_t> rows;
    for (size_t k = 0; k < contour.points.size(); ++k) {
        const ContourPoint& point = contour.points[k];
        if (point.kind != Kind::traced && point.kind != Kind::corner)
            continue;
        if (!std::isfinite(point.at.setup) || !std::isfinite(point.at.hold))
            throw Error("stable-window pair: contour point is not a number");
        rows.push_back(k);
    }
    if (rows.size() < 2)
        throw Error("stable-window pair: the contour has fewer than two traced points");

    auto gap = [&](Offsets at) { return (at.setup - corner.setup) - (at.hold - corner.hold); };
    Meeting meeting;
    bool far_side = true;
    for (size_t k = 0; k + 1 < rows.size(); ++k) {
        const Offsets a = contour.points[rows[k]].at;
        const Offsets b = contour.points[rows[k + 1]].at;
        const double ga = gap(a), gb = gap(b);
        far_side = far_side && ga > 0 && gb > 0;
        if (!((ga <= 0 && gb >= 0) || (ga >= 0 && gb <= 0)))
            continue;
        Crossing crossing;
        crossing.segment = rows[k];
        crossing.share = ga == gb ? 1 : ga / (ga - gb);
        crossing.at = {a.setup + crossing.share * (b.setup - a.setup), a.hold + crossing.share * (b.hold - a.hold)};
        if (!meeting.crossing || crossing.at.setup > meeting.crossing->at.setup)
            meeting.crossing = crossing;
    }
    if (!meeting.crossing && far_side)
        meeting.inside = contour.points[rows.front()].at.setup - corner.setup;
    if (!meeting.crossing && !meeting.inside)
        throw Error("stable-window pair: the traced contour from " + text(contour.points[rows.front()].at) + " to " +
                    text(contour.points[rows.back()].at) + " ps ends before the diagonal through " + text(corner) +
                    " ps");
    return meeting;
}

// df/du along the diagonal
std::optional<double> traced_slope(const Contour& contour, const Crossing& crossing)
{
    size_t next = crossing.segment + 1;
    while (next < contour.points.size() && contour.points[next].kind != Kind::traced &&
           contour.points[next].kind != Kind::corner)
        ++next;
    if (contour.gradients.size() != contour.points.size() || next >= contour.points.size())
        return std::nullopt;
    const auto& a = contour.gradients[crossing.segment];
    const auto& b = contour.gradients[next];
    if (!a || !b)
        return std::nullopt;
    const double slope = (1 - crossing.share) * (a->first + a->second) + crossing.share * (b->first + b->second);
    if (!std::isfinite(slope) || !(slope < 0))
        return std::nullopt;
    return slope;
}

struct LineSolve {
    Offsets at;
    double value = 0;
    int evaluations = 0;
};

// Secant steps of f(corner + u (1, 1)) from the crossing. f falls outward, where both offsets grow.
LineSolve solve_on_diagonal(const Criterion& criterion, Offsets corner, double start, std::optional<double> slope,
                            const CorrectorLimits& limits)
{
    LineSolve solve;
    auto at = [&](double u) { return Offsets{corner.setup + u, corner.hold + u}; };
    auto evaluate = [&](double u) {
        ++solve.evaluations;
        auto value = criterion(at(u));
        if (value && !std::isfinite(*value))
            throw Error("stable-window pair: the criterion is not a number at " + text(at(u)) + " ps");
        return value;
    };

    double u = start;
    auto first = evaluate(u);
    if (!first)
        throw Error("stable-window pair: no reading at the crossing " + text(at(u)) + " ps");
    double value = *first;

    // Starting slope
    double d = 0;
    if (slope) {
        d = *slope;
    } else {
        auto outward = evaluate(u + limits.difference_step);
        if (!outward)
            throw Error("stable-window pair: no reading a difference step out of " + text(at(u)) + " ps");
        d = (*outward - value) / limits.difference_step;
        if (!(d < 0))
            throw Error("stable-window pair: the criterion does not fall outward along the diagonal at " +
                        text(at(u)) + " ps");
    }

    // Bracket of the root
    std::optional<double> failing, passing;
    auto bound = [&](double where, double reading) { (reading > 0 ? failing : passing) = where; };
    bound(u, value);

    for (int iteration = 0;; ++iteration) {
        double move = -value / d;
        const double settled = std::max(settled_move, 2 * limits.noise / std::abs(d));
        if (std::abs(value) <= limits.tolerance && std::abs(move) <= settled) {
            solve.at = at(u);
            solve.value = value;
            return solve;
        }
        if (iteration >= limits.iterations)
            throw Error("stable-window pair: |f| " + text(std::abs(value)) + " at " + text(at(u)) + " ps after " +
                        std::to_string(limits.iterations) + " secant steps on the diagonal");

        double next = u + std::clamp(move, -largest_step, largest_step);
        if (failing && passing && !(next > std::min(*failing, *passing) && next < std::max(*failing, *passing)))
            next = (*failing + *passing) / 2;
        std::optional<double> reading;
        for (int halving = 0;; ++halving) {
            reading = evaluate(next);
            if (reading)
                break;
            if (halving >= limits.step_halvings)
                throw Error("stable-window pair: no reading at " + text(at(next)) + " ps after " +
                            std::to_string(limits.step_halvings) + " halvings of the secant step");
            next = u + (next - u) / 2;
        }

        const double secant = next - u;
        if (std::abs(secant) >= shortest_secant && *reading != value) {
            const double turned = (*reading - value) / secant;
            if (turned < 0)
                d = turned;
        }
        u = next;
        value = *reading;
        bound(u, value);
    }
}

}  // namespace

Offsets diagonal_crossing(const Contour& contour, Offsets corner)
{
    const Meeting meeting = meet_diagonal(contour, corner);
    if (!meeting.crossing)
        throw Error("stable-window pair: the traced contour lies wholly on the far side of the diagonal through " +
                    text(corner) + " ps");
    return meeting.crossing->at;
}

StablePair stable_window(const std::vector<SideState>& states, const CorrectorLimits& limits)
{
    if (states.empty())
        throw Error("stable-window pair without a contour");
    if (!(limits.tolerance > 0) || !(limits.difference_step > 0) || limits.iterations < 1 || limits.step_halvings < 0)
        throw Error("stable-window pair: bad corrector limits");

    // Corner of larger s0, t0
    Offsets corner{-std::numeric_limits<double>::infinity(), -std::numeric_limits<double>::infinity()};
    for (const SideState& state : states) {
        if (!state.contour || !state.criterion)
            throw Error("stable-window pair: a side state without a contour or a criterion");
        if (state.contour->status != Status::complete)
            throw Error("stable-window pair on an incomplete contour (" + state.contour->reason + ")");
        if (!std::isfinite(state.endpoints.setup) || !std::isfinite(state.endpoints.hold))
            throw Error("stable-window pair: endpoints are not numbers");
        corner.setup = std::max(corner.setup, state.endpoints.setup);
        corner.hold = std::max(corner.hold, state.endpoints.hold);
    }

    // Furthest solved crossing
    std::optional<StablePair> furthest;
    std::optional<double> inside;
    int evaluations = 0;
    for (size_t k = 0; k < states.size(); ++k) {
        const SideState& state = states[k];
        const Meeting meeting = meet_diagonal(*state.contour, corner);
        if (!meeting.crossing) {
            inside = std::max(inside.value_or(*meeting.inside), *meeting.inside);
            continue;
        }
        const Crossing& crossing = *meeting.crossing;
        const LineSolve solve = solve_on_diagonal(state.criterion, corner, crossing.at.setup - corner.setup,
                                                  traced_slope(*state.contour, crossing), limits);
        evaluations += solve.evaluations;
        if (furthest && !(solve.at.setup > furthest->at.setup))
            continue;
        const Offsets least = min_window(*state.contour);
        StablePair pair;
        pair.at = solve.at;
        pair.value = solve.value;
        pair.excess = solve.at.setup + solve.at.hold - (least.setup + least.hold);
        pair.corner = corner;
        pair.crossing = crossing.at;
        pair.state = k;
        furthest = pair;
    }
    if (!furthest)
        throw Error("stable-window pair: no traced contour meets the diagonal through " + text(corner) + " ps");
    if (inside && !(*inside < furthest->at.setup - corner.setup))
        throw Error("stable-window pair: a side state's contour starts " + text(*inside) +
                    " ps out along the diagonal, beyond the furthest crossing, so its own crossing is not known");
    furthest->evaluations = evaluations;
    return *furthest;
}

std::string to_string(PairRule rule) {
    switch (rule) {
        case PairRule::stable_window: return "stable-window";
        case PairRule::independent: return "independent";
    }
    throw Error("unknown pair rule " + std::to_string(static_cast<int>(rule)));
}

PairRule pair_rule(const std::string& name) {
    if (name == "stable-window")
        return PairRule::stable_window;
    if (name == "independent")
        return PairRule::independent;
    throw Error("unknown pair rule '" + name + "', expected stable-window or independent");
}

}  // namespace zoset::solver
