#pragma once

// Euler-Newton trace of one criterion's zero contour

#include <optional>
#include <string>

#include <Eigen/Core>

#include "solver/bisect.h"
#include "solver/types.h"

namespace zoset::solver {

// (df/dsetup, df/dhold)
using Gradient = Eigen::RowVector2d;

// What an evaluation of the trace is for, told to the caller's account before it is made.
// step_begin opens a predictor step; step_rejected says that every evaluation since then
// went into a step that was given up (a failed corrector or a turn past the limit).
enum class Phase { start, predictor, corrector, jacobian, step_begin, step_rejected };
using PhaseAccount = std::function<void(Phase)>;

struct CorrectorLimits {
    double tolerance = 0.2;        // on |f|, in the criterion's unit (0.002 for a disturbance)
    double difference_step = 2.0;  // ps either side of the point
    int iterations = 8;
    int step_halvings = 4;         // per Newton step, for evaluations without a value
    // Reading noise sigma, in the criterion's unit. A Newton iteration counts as reducing |f|
    // when |f_new| <= max(|f| / 2, noise); otherwise the next one takes central differences.
    double noise = 0;
    // A secant of length a turns J by Broyden's rank-one update only when
    // a >= noise / (|J| tan secant_angle); below that, central differences are taken (DR-23)
    double secant_angle = 15.0;    // degrees
    PhaseAccount account;          // may be empty
};

// The last accepted point of a trace and its reading, from which the predictor's secant is taken
struct Anchor {
    Offsets at;
    double value = 0;
};

// Broyden's rank-one update of J for a move dx that changed f by df
Gradient broyden(const Gradient& jacobian, const Eigen::Vector2d& dx, double df);

// Whether a secant of this length is long enough for the noise (see CorrectorLimits)
bool secant_long_enough(const Gradient& jacobian, double length, const CorrectorLimits& limits);

struct Correction {
    bool converged = false;
    Offsets at;                        // last iterate
    double value = 0;                  // criterion at `at`
    std::optional<Gradient> jacobian;  // still valid at `at` under the reuse rule, if any
    int iterations = 0;                // Newton steps taken
    int evaluations = 0;
    std::string reason;                // why it did not converge
};

// Central differences, four evaluations. Empty when one of them gives no value.
std::optional<Gradient> central_jacobian(const Criterion& criterion, Offsets at, double step);

// Moore-Penrose step dx = -J^T f / (J J^T)
Eigen::Vector2d newton_step(const Gradient& jacobian, double value);

// Never throws for a failed correction, only for bad limits or a non-finite reading.
// With a start J and an anchor, J is first turned by the secant from the anchor to the
// guess (or taken afresh by central differences when that secant is too short for the
// noise). After each Newton step that reduces |f|, J is updated by that step's secant.
// The returned J is the one at the last iterate.
Correction correct(const Criterion& criterion, Offsets guess, const CorrectorLimits& limits = {},
                   std::optional<Gradient> start = std::nullopt, std::optional<Anchor> anchor = std::nullopt);

// Unit tangent (-J2, J1) / |J|
Eigen::Vector2d tangent(const Gradient& jacobian);

// Turn a tangent to point the same way as the previous one. The first tangent of
// a trace is oriented against first_heading, so it points toward smaller hold.
Eigen::Vector2d orient(const Eigen::Vector2d& tangent, const Eigen::Vector2d& previous);
inline const Eigen::Vector2d first_heading{0.0, -1.0};

// Angle between two unit vectors
double turn_degrees(const Eigen::Vector2d& from, const Eigen::Vector2d& to);

struct Box {
    Offsets low;
    Offsets high;
    bool contains(Offsets at) const;
};

// From (s0 - margin, t0 - margin) to (S, T)
Box trace_box(const Endpoints& endpoints, double margin);

struct TraceLimits {
    double asymptote_gap = 1.0;  // ps, start and end distance from the asymptotes
    double first_step = 10.0;    // ps
    double min_step = 0.5;
    double max_step = 100.0;
    double growth = 1.5;
    int quick_iterations = 2;    // a corrector this quick grows the step
    double max_turn = 15.0;      // degrees between neighbouring tangents
    double box_margin = 50.0;    // ps below and left of the endpoints
    int max_points = 200;
    int max_evaluations = 2000;  // no step starts after this many
    CorrectorLimits corrector;   // its noise and account serve the whole trace
    BisectLimits line;           // start and end solves, halvings read as iterations
};

// Every point of a contour traced on a cheaper reading of the criterion (a longer time
// step), corrected on this one. Each correction starts from the gradient that the trace had
// at its point, or at the point before. Each point after the first starts moved as the point
// before moved, since the two readings differ smoothly along the contour, and starts again
// from its traced place when it does not converge from there. Empty, with the reason, when a
// point does not converge.
struct Polished {
    std::optional<Contour> contour;
    std::string reason;
    int evaluations = 0;
};
Polished polish(const Criterion& criterion, const Contour& traced, const CorrectorLimits& limits = {});

// Trace from 1 ps off the setup asymptote to the first point within 1 ps of the hold asymptote.
// The first point's J comes from central differences; after that J is carried from point to
// point by Broyden's update (see correct), and taken afresh when a corrector fails to reduce
// |f| or when the tangent turns past max_turn, which is judged again on a fresh J before
// the step is halved. A trace
// that leaves the box, reaches max_points or max_evaluations or cannot go on returns incomplete with
// a reason and the points so far. Bad endpoints or limits, a non-finite reading
// and simulator errors from the criterion are thrown.
Contour trace(const Criterion& criterion, const Endpoints& endpoints, const TraceLimits& limits = {});

}  // namespace zoset::solver
