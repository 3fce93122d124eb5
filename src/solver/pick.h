#pragma once

// Written setup/hold pair

#include <string>
#include <vector>

#include "solver/tracer.h"
#include "solver/types.h"

namespace zoset::solver {

enum class PairRule { stable_window, independent };

// Traced or corner point with the least setup plus hold, the lower setup on a tie.
// Throws on an incomplete contour or one without such a point.
Offsets min_window(const Contour& contour);

// (s0, t0)
Offsets independent(const Endpoints& endpoints);

// Contour of one side state
struct SideState {
    const Contour* contour = nullptr;
    Endpoints endpoints;
    Criterion criterion;
};

struct StablePair {
    Offsets at;
    double value = 0;     // binding criterion at `at`
    double excess = 0;    // ps, setup plus hold over the least of the state's traced points
    Offsets corner;       // (larger s0, larger t0)
    Offsets crossing;     // where the traced polyline met the diagonal
    size_t state = 0;     // side state whose contour holds the pair
    int evaluations = 0;
};

// Furthest point where the polyline of traced and corner points meets the diagonal
// s - s0 = t - t0 out of the corner. Throws when they do not meet.
Offsets diagonal_crossing(const Contour& contour, Offsets corner);

// The stable-window pair (DR-25, DR-26): each state's point on the diagonal through the corner
// of the larger s0 and the larger t0, solved on that line by secant steps of its criterion
// from the polyline crossing until |f| is under the corrector's tolerance, and the pair the
// one furthest out. Throws on an incomplete contour, a contour that does not meet the
// diagonal and a solve that does not converge.
StablePair stable_window(const std::vector<SideState>& states, const CorrectorLimits& limits = {});

std::string to_string(PairRule rule);
PairRule pair_rule(const std::string& name);  // "stable-window" or "independent"

}  // namespace zoset::solver
