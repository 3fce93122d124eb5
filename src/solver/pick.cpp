#include "solver/pick.h"

#include <cmath>

#include "error.h"

namespace zoset::solver {

Offsets min_window(const Contour& contour) {
    if (contour.status != Status::complete)
        throw Error("min-window pick on an incomplete contour (" + contour.reason + ")");

    const ContourPoint* best = nullptr;
    for (const ContourPoint& point : contour.points) {
        if (point.kind != Kind::traced && point.kind != Kind::corner)
            continue;
        if (!std::isfinite(point.at.setup) || !std::isfinite(point.at.hold))
            throw Error("min-window pick: contour point is not a number");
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
        throw Error("min-window pick on a contour without traced points");
    return best->at;
}

Offsets independent(const Endpoints& endpoints) {
    if (!std::isfinite(endpoints.setup) || !std::isfinite(endpoints.hold))
        throw Error("independent pick: endpoints are not numbers");
    return {endpoints.setup, endpoints.hold};
}

Offsets pick(PairRule rule, const Contour& contour, const Endpoints& endpoints) {
    switch (rule) {
        case PairRule::min_window: return min_window(contour);
        case PairRule::independent: return independent(endpoints);
    }
    throw Error("unknown pair rule " + std::to_string(static_cast<int>(rule)));
}

std::string to_string(PairRule rule) {
    switch (rule) {
        case PairRule::min_window: return "min-window";
        case PairRule::independent: return "independent";
    }
    throw Error("unknown pair rule " + std::to_string(static_cast<int>(rule)));
}

PairRule pair_rule(const std::string& name) {
    if (name == "min-window")
        return PairRule::min_window;
    if (name == "independent")
        return PairRule::independent;
    throw Error("unknown pair rule '" + name + "', expected min-window or independent");
}

}  // namespace zoset::solver
