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
    // s. We take 1 ps and not 0.5 ps, because at hdll dfrtp_2 ss_125C_1v60 (D rising, clock
    // 0.5 ns, data 0.01 ns) ngspice failed the setup endpoint run (timestep too small) at 0.5
    // and again at 0.25 ps, which stops the job. 1 ps runs lay up to 0.266 ps and 0.5 ps runs
    // within 0.044 ps of 0.25 ps runs, at the step check's points of one table point per corner
    // and data edge of the CI sample (make reference-check, the Benchmark report).
    double reference_step = 1e-12;
    double settle_limit = 0.1;        // ps, largest move of the settle check
    double settle_resolution = 0.01;  // ps, of its endpoint bisection
    int step_halvings = 5;
    double trace_step = 50e-12;   // s, time step of the trace that is then corrected at the checked step
    double trace_endpoint_gap = 2;  // ps, largest move of an endpoint between the two steps
    solver::TraceLimits trace;
};

// Step check point
struct StepProbe {
    std::string name;  // setup endpoint, diagonal or hold endpoint
    solver::Offsets at;
    double first_error = 0;  // ps, against the reference step, at the step the held-large check chose
    double error = 0;        // ps, at the step finally chosen
};

// Table point time step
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

// Result of one table point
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

// Pass rule and binding criterion
class Core {
public:
    Core(ConstraintBench& bench, CoreSettings settings);

    // Largest max_step, halving from the bench's own, whose readings lie within accuracy_limit
    // of reference-step runs at held-large offsets and then at both endpoints and the point
    // where setup equals hold (the endpoints only with contour_probes false). Past
    // step_halvings the reference step is taken. Leaves the bench at the step chosen.
    // The step must also keep the noise near the setup endpoint within noise_limit, because a
    // coarse step can pass the accuracy probes and still read 0.06 ps of spread there, which
    // would stop the job.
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

    // Settle check of a point whose endpoints and target are known. Runs at the reference step
    // and leaves the bench's gap and step as they were.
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
