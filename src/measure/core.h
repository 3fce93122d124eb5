#pragma once

#include <cmath>
#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "measure/bench.h"
#include "solver/pick.h"
#include "solver/tracer.h"
#include "solver/types.h"

namespace zoset::measure {

struct CoreSettings {
    double pushout = 0.10;        // share of tq_nom
    double glitch = 0.10;         // share of the swing
    double noise_limit = 0.05;    // ps
    double accuracy_limit = 0.2;  // ps, reading at the chosen step against the reference step
    // s. 1 ps runs lay up to 0.266 ps from 0.25 ps runs at the step check's points of one table
    // point per corner and data edge of the CI sample, and 0.5 ps runs within 0.044 ps (make
    // reference-check, the Benchmark report). The 0.5 ps step is not taken: at hdll dfrtp_2
    // ss_125C_1v60, D rising, clock 0.5 ns, data 0.01 ns, its run of the setup endpoint failed
    // in ngspice (timestep too small) at 0.5 and again at 0.25 ps, which stops the job.
    double reference_step = 1e-12;
    double settle_limit = 0.1;        // ps, largest move of the settle check
    double settle_resolution = 0.01;  // ps, of its endpoint bisection
    int step_halvings = 5;
    double trace_step = 50e-12;   // s, time step of the trace that is then corrected at the checked step
    double trace_endpoint_gap = 2;  // ps, largest move of an endpoint between the two steps
    solver::TraceLimits trace;
};

// Where the step check reads, each a point of the contour with tq at its target
struct StepProbe {
    std::string name;  // setup endpoint, diagonal or hold endpoint
    solver::Offsets at;
    double first_error = 0;  // ps, against the reference step, at the step the held-large check chose
    double error = 0;        // ps, at the step finally chosen
};

// Time step of one table point, checked at held-large offsets and on the contour
struct StepCheck {
    double step = 0;        // s, the largest step that passed every check
    double held_offset = 0; // ps, the held-large offset it read
    bool at_reference = false;  // no halving passed, so the reference step was taken
    double held_error = 0;  // ps, held-large reading against the reference step
    std::vector<StepProbe> probes;
    double noise = -1;      // ps, spread near the setup endpoint at the step chosen; -1 when not read
    std::vector<std::pair<double, double>> noisy;  // steps (s) whose readings passed but whose spread (ps) did not
    double worst_first() const;
    double worst() const;
};

// One constraint table point of one data edge
struct PointResult {
    Edge edge;
    double held = 0;        // ps, S and T
    double tq_nominal = 0;  // ps
    double target = 0;      // ps
    solver::Endpoints endpoints;
    double setup_value = 0;  // ps, tq - target at (s0, T)
    double hold_value = 0;   // ps, tq - target at (S, t0)
    bool traced = false;
    solver::Contour contour;
    std::optional<solver::Offsets> picked;
    std::optional<solver::StablePair> pair;  // stable-window rule only
    std::string pick_error;                  // why a complete contour has no pair
    double worst_disturbance = 0;  // share of the swing, over the contour's points
    int evaluations = 0;
    double trace_step = 0;          // s, the step the contour was traced at
    int trace_evaluations = 0;      // of those, at the trace step
    std::string trace_fallback;     // why the contour was traced again at the checked step, if it was
    std::optional<solver::Endpoints> trace_endpoints;  // bisected at the trace step
    std::string trace_endpoint_error;                  // why there are none
};

// Whether the cell's internal nodes settle between the storing pulse and the data edge (DR-30):
// the setup endpoint, at the held-large hold, and the nominal tq read with the usual gap and
// with twice that gap
struct SettleCheck {
    double gap = 0;                // ps
    double setup = 0;              // ps, at the usual gap
    double setup_doubled = 0;      // ps
    double tq = 0;                 // ps
    double tq_doubled = 0;         // ps
    double setup_move() const { return std::abs(setup_doubled - setup); }
    double tq_move() const { return std::abs(tq_doubled - tq); }
    bool passed(double limit) const { return setup_move() < limit && tq_move() < limit; }
};

// Evaluation of the pass rule and the binding criterion on a bench
class Core {
public:
    Core(ConstraintBench& bench, CoreSettings settings);

    // Largest max_step, from the bench's own and halving, whose readings lie within
    // accuracy_limit of runs at the reference step, first at held-large offsets and then at
    // three points of the contour: both endpoints and the point where setup equals hold.
    // When step_halvings halvings are not enough, the reference step is taken. Leaves the
    // bench at the step chosen.
    // A worker for independent pairs reads no contour, so with contour_probes false only the
    // two endpoints are checked.
    // A step must also keep the reading noise near the setup endpoint, where the job gates on
    // it, within noise_limit. A coarse step can pass the accuracy probes and still read 0.06 ps
    // of spread there, and the job would then stop.
    StepCheck choose_step(const Edge& edge, bool contour_probes = true);

    // Reading noise: the spread of tq about a straight line over six points 0.01 ps apart
    // along setup. measure_noise stops the job above the limit, spread only reports it.
    double measure_noise(const Edge& edge, solver::Offsets near);
    double spread(const Edge& edge, solver::Offsets near);

    // Convergence of the reference step: tq at the step check's points (held large, then its
    // contour probes) read at each of the given steps (s), after a step check from the bench's
    // own step has found them. Throws where a reading has no output crossing.
    struct ReferenceReading {
        std::string name;
        solver::Offsets at;
        std::vector<double> tq;  // ps, one per step
    };
    std::vector<ReferenceReading> reference_check(const Edge& edge, const std::vector<double>& steps);

    // Where the noise is read: 2 ps past the setup endpoint, at the held-large hold
    static solver::Offsets noise_point(const solver::Endpoints& endpoints);

    PointResult endpoints(const Edge& edge);
    PointResult contour(const Edge& edge, solver::PairRule rule);

    // Settle check at a point whose endpoints and target are known, at the bench's step. Leaves
    // the bench at its usual gap.
    SettleCheck settle_check(const PointResult& point);

    const CoreSettings& settings() const { return settings_; }

private:
    void prepare(const Edge& edge, PointResult& result);
    solver::Endpoints bisect_endpoints(double held, double* setup_value = nullptr, double* hold_value = nullptr,
                                       const solver::Endpoints* near = nullptr);
    solver::Contour trace(const solver::Endpoints& endpoints, PointResult& result);
    Reading read(solver::Offsets at);
    solver::Criterion criterion();
    bool passes(const Reading& reading) const;

    ConstraintBench& bench_;
    CoreSettings settings_;
    double target_ = 0;  // ps
    bool in_step_check_ = false;  // every evaluation then counts as the step check's
    std::map<std::pair<double, double>, Reading> seen_;
};

}  // namespace zoset::measure
