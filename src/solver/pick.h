#pragma once

// Written setup/hold pair

#include <string>

#include "solver/types.h"

namespace zoset::solver {

enum class PairRule { min_window, independent };

// Traced or corner point with the least setup plus hold, the lower setup on a tie.
// Throws on an incomplete contour or one without such a point.
Offsets min_window(const Contour& contour);

// (s0, t0)
Offsets independent(const Endpoints& endpoints);

Offsets pick(PairRule rule, const Contour& contour, const Endpoints& endpoints);

std::string to_string(PairRule rule);
PairRule pair_rule(const std::string& name);  // "min-window" or "independent"

}  // namespace zoset::solver
