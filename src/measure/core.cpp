#include "measure/core.h"

#include <cmath>
#include <vector>

#include "solver/bisect.h"
#include "solver/pick.h"
#include "spice/session.h"

namespace zoset::measure {

namespace {

constexpr double ps = 1e-12;

std::string text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.4g", value);
    return buffer;
}

}  // namespace

Core::Core(ConstraintBench& bench, CoreSettings settings) : bench_(bench), settings_(std::move(settings))
{
    if (!(settings_.pushout > 0) || !(settings_.glitch > 0))
        throw Error("pushout and glitch limits must be positive");
}

Reading Core::read(solver::Offsets at)
{
    auto key = std::make_pair(at.setup, at.hold);
    auto found = seen_.find(key);
    if (found != seen_.end())
        return found->second;
    Reading reading = bench_.read(at.setup * ps, at.hold * ps);
    seen_.emplace(key, reading);
    return reading;
}

bool Core::passes(const Reading& reading) const
{
    return reading.carried && reading.crossed && reading.final_ok && reading.tq / ps <= target_ &&
           reading.disturbance <= settings_.glitch;
}

double StepCheck::worst_first() const
{
    double worst = 0;
    for (const auto& probe : probes)
        worst = std::max(worst, probe.first_error);
    return worst;
}

double StepCheck::worst() const
{
    double worst = 0;
    for (const auto& probe : probes)
        worst = std::max(worst, probe.error);
    return worst;
}

StepCheck Core::choose_step(const Edge& edge, bool contour_probes)
{
    StepCheck check;
    Purpose purpose(bench_, "step check");
    in_step_check_ = true;
    struct Leave {
        bool& flag;
        ~Leave() { flag = false; }
    } leave{in_step_check_};
    bench_.set_edge(edge);
    double candidate = bench_.max_step;
    int halvings = 0;
    auto error = [&](solver::Offsets at, double reference) {
        auto reading = bench_.read(at.setup * ps, at.hold * ps);
        return reading.crossed ? std::abs(reading.tq - reference) / ps : INFINITY;
    };

    // Halve, then the reference step
    auto next = [&]() {
        if (++halvings > settings_.step_halvings) {
            candidate = settings_.reference_step;
            check.at_reference = true;
        } else {
            candidate /= 2;
        }
    };

    // Held-large check
    HeldLarge reference = find_held_large(bench_);
    bench_.max_step = settings_.reference_step;
    check.held_offset = reference.offset / ps;
    const Reading held_reference = bench_.read(reference.offset, reference.offset);
    if (!held_reference.crossed)
        throw Error("held-large offsets of " + text(reference.offset / ps) +
                    " ps have no output crossing at the reference step");
    reference.tq = held_reference.tq;
    while (!check.at_reference) {
        bench_.max_step = candidate;
        check.held_error = error({reference.offset / ps, reference.offset / ps}, reference.tq);
        if (check.held_error <= settings_.accuracy_limit)
            break;
        next();
    }
    if (check.at_reference) {
        check.held_error = 0;
        bench_.max_step = candidate;
        check.step = candidate;
        return check;
    }

    // Contour probes
    PointResult point;
    prepare(edge, point);
    check.probes = {
        {"setup endpoint", {point.endpoints.setup, point.held}},
        {"hold endpoint", {point.held, point.endpoints.hold}},
    };
    if (contour_probes) {
        auto diagonal = solver::bisect(
            [this](solver::Offsets at) { return passes(read({at.setup, at.setup})); },
            {point.held, point.held}, solver::Axis::setup, -1);
        check.probes.insert(check.probes.begin() + 1,
                            {"diagonal", {diagonal.passing.setup, diagonal.passing.setup}});
    }
    std::vector<double> references;
    bench_.max_step = settings_.reference_step;
    for (const auto& probe : check.probes) {
        auto reading = bench_.read(probe.at.setup * ps, probe.at.hold * ps);
        if (!reading.crossed)
            throw Error(probe.name + " at setup " + text(probe.at.setup) + " ps, hold " + text(probe.at.hold) +
                        " ps has no output crossing at the reference step");
        references.push_back(reading.tq);
    }
    const solver::Offsets near = noise_point(point.endpoints);
    for (bool first = true; !check.at_reference; first = false) {
        bench_.max_step = candidate;
        for (size_t k = 0; k < check.probes.size(); ++k) {
            auto& probe = check.probes[k];
            probe.error = error(probe.at, references[k]);
            if (first)
                probe.first_error = probe.error;
        }
        if (check.worst() <= settings_.accuracy_limit) {
            check.noise = spread(edge, near);
            if (check.noise <= settings_.noise_limit)
                break;
            check.noisy.push_back({candidate, check.noise});
            check.noise = -1;
        }
        next();
    }
    if (check.at_reference)
        for (auto& probe : check.probes)
            probe.error = 0;
    bench_.max_step = candidate;
    check.step = candidate;
    return check;
}

std::vector<Core::ReferenceReading> Core::reference_check(const Edge& edge, const std::vector<double>& steps)
{
    const double own = bench_.max_step;
    StepCheck check = choose_step(edge, true);
    Purpose purpose(bench_, "reference check");
    std::vector<ReferenceReading> readings = {{"held large", {check.held_offset, check.held_offset}, {}}};
    for (const auto& probe : check.probes)
        readings.push_back({probe.name, probe.at, {}});
    for (double step : steps) {
        bench_.max_step = step;
        for (auto& reading : readings) {
            Reading at = bench_.read(reading.at.setup * ps, reading.at.hold * ps);
            if (!at.crossed)
                throw Error(reading.name + " at setup " + text(reading.at.setup) + " ps, hold " +
                            text(reading.at.hold) + " ps has no output crossing at a " + text(step / ps) +
                            " ps step");
            reading.tq.push_back(at.tq / ps);
        }
    }
    bench_.max_step = own;
    return readings;
}

solver::Offsets Core::noise_point(const solver::Endpoints& endpoints)
{
    return {endpoints.setup + 2, endpoints.held_hold};
}

double Core::measure_noise(const Edge& edge, solver::Offsets near)
{
    double sigma = spread(edge, near);
    if (!(sigma <= settings_.noise_limit))
        throw Error("reading noise " + text(sigma) + " ps exceeds " + text(settings_.noise_limit) + " ps");
    return sigma;
}

double Core::spread(const Edge& edge, solver::Offsets near)
{
    Purpose purpose(bench_, "noise probes");
    bench_.set_edge(edge);
    constexpr int count = 6;
    constexpr double spacing = 0.01;  // ps
    std::vector<double> x, y;
    for (int k = 0; k < count; ++k) {
        double setup = near.setup + k * spacing;
        auto reading = bench_.read(setup * ps, near.hold * ps);
        if (!reading.crossed)
            throw Error("noise probe at setup " + text(setup) + " ps has no output crossing");
        x.push_back(k * spacing);
        y.push_back(reading.tq / ps);
    }

    // Least-squares residual spread
    double mean_x = 0, mean_y = 0;
    for (int k = 0; k < count; ++k) {
        mean_x += x[k] / count;
        mean_y += y[k] / count;
    }
    double sxy = 0, sxx = 0;
    for (int k = 0; k < count; ++k) {
        sxy += (x[k] - mean_x) * (y[k] - mean_y);
        sxx += (x[k] - mean_x) * (x[k] - mean_x);
    }
    double slope = sxy / sxx;
    double sum = 0;
    for (int k = 0; k < count; ++k) {
        double residual = y[k] - (mean_y + slope * (x[k] - mean_x));
        sum += residual * residual;
    }
    return std::sqrt(sum / (count - 2));
}

void Core::prepare(const Edge& edge, PointResult& result)
{
    seen_.clear();
    bench_.set_edge(edge);
    int before = bench_.evaluations;
    HeldLarge held = [&] {
        Purpose purpose(bench_, in_step_check_ ? bench_.purpose : "held-large search");
        return find_held_large(bench_);
    }();
    Purpose purpose(bench_, in_step_check_ ? bench_.purpose : "endpoints");
    result.edge = edge;
    result.held = held.offset / ps;
    result.tq_nominal = held.tq / ps;
    result.target = (1 + settings_.pushout) * result.tq_nominal;
    target_ = result.target;
    bench_.settle(held.offset, result.target * ps);

    // Bisect at the cheap trace step first, to bracket the endpoints at the checked step
    if (settings_.trace_step > bench_.max_step) {
        const double step = bench_.max_step;
        bench_.max_step = settings_.trace_step;
        seen_.clear();
        int coarse_before = bench_.evaluations;
        try {
            result.trace_endpoints = bisect_endpoints(result.held);
        } catch (const Error& error) {
            result.trace_endpoint_error = error.what();
        }
        result.trace_evaluations = bench_.evaluations - coarse_before;
        bench_.max_step = step;
        seen_.clear();
    }
    result.endpoints = bisect_endpoints(result.held, &result.setup_value, &result.hold_value,
                                        result.trace_endpoints ? &*result.trace_endpoints : nullptr);
    result.evaluations = bench_.evaluations - before;
}

// Endpoints at the bench's step, each with the other offset held large. Near endpoints from
// another step start the search just on their passing side, and a start that fails there
// searches from the held-large corner.
solver::Endpoints Core::bisect_endpoints(double held, double* setup_value, double* hold_value,
                                         const solver::Endpoints* near)
{
    auto predicate = [this](solver::Offsets at) { return passes(read(at)); };
    solver::Offsets corner{held, held};
    if (!predicate(corner))
        throw Error("held-large point fails after the window was set");
    auto search = [&](solver::Axis axis) {
        if (near) {
            double gap = settings_.trace_endpoint_gap;
            double from = (axis == solver::Axis::setup ? near->setup : near->hold) + gap;
            solver::Offsets start = solver::moved_to(corner, axis, std::min(from, held));
            solver::BisectLimits limits;
            limits.first_step = 2 * gap;
            if (predicate(start))
                return solver::bisect(predicate, start, axis, -1, limits);
        }
        return solver::bisect(predicate, corner, axis, -1);
    };
    auto setup = search(solver::Axis::setup);
    auto hold = search(solver::Axis::hold);
    solver::Endpoints endpoints;
    endpoints.setup = setup.passing.setup;
    endpoints.hold = hold.passing.hold;
    endpoints.held_setup = held;
    endpoints.held_hold = held;
    if (setup_value)
        *setup_value = read(setup.passing).tq / ps - target_;
    if (hold_value)
        *hold_value = read(hold.passing).tq / ps - target_;
    return endpoints;
}

// Pushout: tq minus its target, in ps
solver::Criterion Core::criterion()
{
    return [this](solver::Offsets at) -> std::optional<double> {
        Reading reading = read(at);
        if (!reading.carried || !reading.crossed || !reading.final_ok)
            return std::nullopt;
        return reading.tq / ps - target_;
    };
}

// We trace at the longer trace step, on endpoints bisected there, and correct each point at the
// checked step, because a short checked step makes every evaluation dearer. The trace step
// moves points by only a few ps in tq, so a correction takes one or two evaluations. We trace
// again at the checked step when an endpoint moves by more than the gap between the two steps,
// since the trace would then start or end away from the asymptotes, or when a trace or a
// correction fails.
solver::Contour Core::trace(const solver::Endpoints& endpoints, PointResult& result)
{
    solver::Criterion criterion = this->criterion();
    const double step = bench_.max_step;
    result.trace_step = step;

    // Tally by purpose, moving the evaluations of a step that is given up to "rejected steps"
    solver::TraceLimits limits = settings_.trace;
    limits.corrector.noise = settings_.noise_limit;
    std::map<std::string, Tally> at_step_begin;
    Purpose trace_purpose(bench_, "corrector and Jacobian");
    limits.corrector.account = [&](solver::Phase phase) {
        switch (phase) {
        case solver::Phase::predictor:
            bench_.purpose = "trace-step predictor";
            break;
        case solver::Phase::start:
        case solver::Phase::corrector:
        case solver::Phase::jacobian:
            bench_.purpose = "corrector and Jacobian";
            break;
        case solver::Phase::step_begin:
            at_step_begin = bench_.split;
            break;
        case solver::Phase::step_rejected: {
            Tally moved;
            for (auto& [name, now] : bench_.split) {
                if (name == "rejected steps" || name == "model load")
                    continue;
                const Tally before = at_step_begin.count(name) ? at_step_begin.at(name) : Tally{};
                moved.evaluations += now.evaluations - before.evaluations;
                moved.simulations += now.simulations - before.simulations;
                moved.cpu_seconds += now.cpu_seconds - before.cpu_seconds;
                now = before;
            }
            Tally& rejected = bench_.split["rejected steps"];
            rejected.evaluations += moved.evaluations;
            rejected.simulations += moved.simulations;
            rejected.cpu_seconds += moved.cpu_seconds;
            at_step_begin = bench_.split;
            break;
        }
        }
    };
    solver::CorrectorLimits polish_limits = settings_.trace.corrector;
    polish_limits.noise = settings_.noise_limit;
    if (!(settings_.trace_step > step))
        return solver::trace(criterion, endpoints, limits);

    // Trace at the trace step
    std::string fallback;
    solver::Contour traced;
    if (!result.trace_endpoints) {
        fallback = "endpoints at the trace step: " + result.trace_endpoint_error;
    } else {
        const auto& ends = *result.trace_endpoints;
        double moved = std::max(std::abs(ends.setup - endpoints.setup), std::abs(ends.hold - endpoints.hold));
        if (moved > settings_.trace_endpoint_gap) {
            fallback = "an endpoint moves " + text(moved) + " ps at the trace step, over " +
                       text(settings_.trace_endpoint_gap) + " ps";
        } else {
            bench_.max_step = settings_.trace_step;
            seen_.clear();
            int before = bench_.evaluations;
            try {
                traced = solver::trace(criterion, ends, limits);
            } catch (const Error& error) {
                fallback = std::string("trace at the trace step: ") + error.what();
            }
            result.trace_evaluations += bench_.evaluations - before;
            bench_.max_step = step;
            seen_.clear();
        }
    }
    if (fallback.empty() && traced.status != solver::Status::complete)
        fallback = "trace at the trace step is incomplete: " + traced.reason;

    // Correct at the checked step
    if (fallback.empty()) {
        Purpose purpose(bench_, "checked-step correction");
        auto polished = solver::polish(criterion, traced, polish_limits);
        if (polished.contour) {
            result.trace_step = settings_.trace_step;
            polished.contour->evaluations += traced.evaluations;
            return *polished.contour;
        }
        fallback = "correction at the checked step: " + polished.reason;
    }
    result.trace_fallback = fallback;
    auto contour = solver::trace(criterion, endpoints, limits);
    contour.evaluations += result.trace_evaluations;
    return contour;
}

PointResult Core::endpoints(const Edge& edge)
{
    PointResult result;
    prepare(edge, result);
    return result;
}

PointResult Core::contour(const Edge& edge, solver::PairRule rule)
{
    PointResult result;
    prepare(edge, result);
    int before = bench_.evaluations;

    // Pushout binds on both branches of a flip-flop
    result.contour = trace(result.endpoints, result);
    result.traced = true;

    // Disturbance is only checked on the contour, because switching criteria is not built yet
    for (const auto& point : result.contour.points) {
        Reading reading = read(point.at);
        result.worst_disturbance = std::max(result.worst_disturbance, reading.disturbance);
        if (reading.disturbance > settings_.glitch && result.contour.status == solver::Status::complete) {
            result.contour.status = solver::Status::incomplete;
            result.contour.reason = "disturbance " + text(reading.disturbance) + " binds at setup " +
                                    text(point.at.setup) + " ps, hold " + text(point.at.hold) +
                                    " ps; switching criteria is not built";
        }
    }
    // A contour that misses the diagonal or fails its solve there gets no pair, and nothing is
    // written for its table point.
    if (result.contour.status == solver::Status::complete) {
        if (rule == solver::PairRule::independent) {
            result.picked = solver::independent(result.endpoints);
        } else {
            Purpose purpose(bench_, "stable-window pair");
            solver::CorrectorLimits limits = settings_.trace.corrector;
            limits.noise = settings_.noise_limit;
            try {
                result.pair = solver::stable_window({{&result.contour, result.endpoints, criterion()}}, limits);
                result.picked = result.pair->at;
            } catch (const spice::SimulatorError&) {
                throw;
            } catch (const Error& error) {
                result.pick_error = error.what();
            }
        }
    }
    result.evaluations += bench_.evaluations - before;
    return result;
}

SettleCheck Core::settle_check(const PointResult& point)
{
    // Run at the reference step, because readings at the point's own step may lie up to the
    // 0.2 ps accuracy limit off it, and the settle limit is 0.1 ps
    Purpose purpose(bench_, "settle check");
    bench_.set_edge(point.edge);
    target_ = point.target;
    bench_.settle(point.held * ps, point.target * ps);
    const double usual = bench_.store_gap();
    const double step = bench_.max_step;
    bench_.max_step = settings_.reference_step;

    SettleCheck check;
    check.gap = usual / ps;
    auto measure = [&](double gap, double& setup, double& tq) {
        bench_.set_store_gap(gap);
        seen_.clear();
        const Reading held = read({point.held, point.held});
        if (!held.crossed)
            throw Error("settle check: no output crossing at the held-large offsets with a gap of " + text(gap / ps) +
                        " ps");
        tq = held.tq / ps;
        auto predicate = [this](solver::Offsets at) { return passes(read(at)); };
        solver::BisectLimits limits;
        limits.first_step = 1.0;
        limits.resolution = settings_.settle_resolution;
        setup = solver::bisect(predicate, {point.endpoints.setup + 5.0, point.held}, solver::Axis::setup, -1, limits)
                    .passing.setup;
    };
    try {
        measure(usual, check.setup, check.tq);
        measure(2 * usual, check.setup_doubled, check.tq_doubled);
    } catch (...) {
        bench_.set_store_gap(usual);
        bench_.max_step = step;
        seen_.clear();
        throw;
    }
    bench_.set_store_gap(usual);
    bench_.max_step = step;
    seen_.clear();
    return check;
}

}  // namespace zoset::measure
