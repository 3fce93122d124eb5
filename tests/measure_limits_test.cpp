#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

#include "cell/description.h"
#include "error.h"
#include "measure/bench.h"
#include "measure/core.h"
#include "spice/session.h"

namespace {

using namespace zoset;

constexpr double ps = 1e-12;

// Reading of an analytic surface at setup and hold in ps and the largest step in s
using Surface = std::function<measure::Reading(double setup, double hold, double step)>;

// Bench whose transient is a formula, and which can fail its first transients
class FakeBench : public measure::ConstraintBench {
public:
    explicit FakeBench(Surface surface) : ConstraintBench(config(), NoDeck{}), surface_(std::move(surface)) {}

    int failures = 0;
    std::vector<double> steps;

protected:
    measure::Reading simulate(double setup, double hold, double step) override
    {
        steps.push_back(step);
        if (failures > 0) {
            --failures;
            throw spice::SimulatorError("planted transient failure");
        }
        return surface_(setup / ps, hold / ps, step);
    }

private:
    static measure::BenchConfig config()
    {
        measure::BenchConfig config;
        config.cell = cell::load(std::string(ZOSET_SOURCE_DIR) + "/cells/dfrtp_2.cell");
        return config;
    }

    Surface surface_;
};

measure::Reading reading_of(double tq_ps, double disturbance = 0)
{
    measure::Reading reading;
    reading.crossed = std::isfinite(tq_ps);
    reading.final_ok = reading.crossed;
    reading.tq = tq_ps * ps;
    reading.disturbance = disturbance;
    return reading;
}

// tq of 300 ps, pushed out by each edge that comes close: the 330 ps target is met where
// exp(-(s - 50) / 20) + exp(-(h + 20) / 20) = 0.5
double pushout_tq(double setup, double hold)
{
    return 300 * (1 + 0.2 * std::exp(-(setup - 50) / 20) + 0.2 * std::exp(-(hold + 20) / 20));
}

const measure::Edge edge{true, 0.01, 0.01};

std::string number(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.17g", value);
    return buffer;
}

// Reruns at half the step

TEST(BenchRerun, FirstTransientFailsAndTheRerunReads)
{
    FakeBench bench([](double setup, double hold, double step) { return reading_of(pushout_tq(setup, hold) + step / ps); });
    bench.failures = 1;
    auto reading = bench.read(100 * ps, 100 * ps);
    EXPECT_EQ(bench.reruns, 1);
    ASSERT_EQ(bench.steps.size(), 2u);
    EXPECT_DOUBLE_EQ(bench.steps[0], 50 * ps);
    EXPECT_DOUBLE_EQ(bench.steps[1], 25 * ps);
    ASSERT_TRUE(reading.crossed);
    EXPECT_NEAR(reading.tq / ps, pushout_tq(100, 100) + 25, 1e-9);
}

TEST(BenchRerun, BothTransientsFailNamingThePoint)
{
    FakeBench bench([](double setup, double hold, double) { return reading_of(pushout_tq(setup, hold)); });
    bench.failures = 2;
    std::string message;
    try {
        bench.read(100 * ps, 70 * ps);
        ADD_FAILURE() << "two failed transients gave a reading";
    } catch (const spice::SimulatorError& error) {
        message = error.what();
    }
    EXPECT_NE(message.find("setup " + number(100 * ps) + " s, hold " + number(70 * ps) + " s failed twice"),
              std::string::npos)
        << message;
    EXPECT_EQ(bench.reruns, 1);
}

TEST(BenchRerun, FailedTransientStopsTheEndpointSearch)
{
    // a simulator error is never read as a failing point
    FakeBench bench([](double setup, double hold, double) { return reading_of(pushout_tq(setup, hold)); });
    bench.failures = 1000;
    measure::Core core(bench, {});
    EXPECT_THROW(core.endpoints(edge), spice::SimulatorError);
}

// Stimulus read-back

TEST(StimulusReadBack, JustInsideAndJustPastEachPoint)
{
    const double reference = 3e-9, setup = 80 * ps, hold = 40 * ps, stop = 5e-9;
    const double inside = 0.0099 * ps, past = 0.0101 * ps;
    EXPECT_TRUE(measure::reads_back(reference, reference - setup, reference + hold, reference, setup, hold, stop));
    for (double sign : {1.0, -1.0}) {
        EXPECT_TRUE(measure::reads_back(reference + sign * inside, reference - setup, reference + hold, reference, setup, hold, stop));
        EXPECT_FALSE(measure::reads_back(reference + sign * past, reference - setup, reference + hold, reference, setup, hold, stop));
        EXPECT_TRUE(measure::reads_back(reference, reference - setup + sign * inside, reference + hold, reference, setup, hold, stop));
        EXPECT_FALSE(measure::reads_back(reference, reference - setup + sign * past, reference + hold, reference, setup, hold, stop));
        EXPECT_TRUE(measure::reads_back(reference, reference - setup, reference + hold + sign * inside, reference, setup, hold, stop));
        EXPECT_FALSE(measure::reads_back(reference, reference - setup, reference + hold + sign * past, reference, setup, hold, stop));
    }
}

// DR-24: with the stop before the returning edge, the return is not simulated and must not be
// read; a second point then means the stop was not where it was fixed. Just before the stop
// the return is read back as before.
TEST(StimulusReadBack, StopBeforeTheReturningEdge)
{
    const double reference = 3e-9, setup = 80 * ps, stop = 4e-9;
    const double after = stop - reference + 0.001 * ps, before = stop - reference - 0.001 * ps;
    EXPECT_TRUE(measure::reads_back(reference, reference - setup, std::nullopt, reference, setup, after, stop));
    EXPECT_FALSE(measure::reads_back(reference, reference - setup, reference + after, reference, setup, after, stop));
    EXPECT_TRUE(measure::reads_back(reference, reference - setup, reference + before, reference, setup, before, stop));
    EXPECT_FALSE(measure::reads_back(reference, reference - setup, std::nullopt, reference, setup, before, stop));
    // the first edge and the clock are still needed
    EXPECT_FALSE(measure::reads_back(reference, std::nullopt, std::nullopt, reference, setup, after, stop));
    EXPECT_FALSE(measure::reads_back(std::nullopt, reference - setup, std::nullopt, reference, setup, after, stop));
}

TEST(StimulusReadBack, MissingPointFails)
{
    const double reference = 3e-9, setup = 80 * ps, hold = 40 * ps, stop = 5e-9;
    EXPECT_FALSE(measure::reads_back(std::nullopt, reference - setup, reference + hold, reference, setup, hold, stop));
    EXPECT_FALSE(measure::reads_back(reference, std::nullopt, reference + hold, reference, setup, hold, stop));
    EXPECT_FALSE(measure::reads_back(reference, reference - setup, std::nullopt, reference, setup, hold, stop));
}

// Held-large settle: tq of the k-th doubling of the first offset

Surface doubling_table(std::vector<double> values)
{
    // the first offset is the data ramp, 0.01 ns over 0.6 of the swing, half the clock ramp, plus 0.5 ns
    const double first = 0.01 / 0.6 * 1000 * 1.5 + 500;
    return [values, first](double setup, double, double) {
        int k = static_cast<int>(std::lround(std::log2(setup / first)));
        if (k < 0 || k >= static_cast<int>(values.size()))
            return reading_of(NAN);
        return reading_of(values[k]);
    };
}

TEST(HeldLarge, SettlesJustInsideHalfAPicosecond)
{
    FakeBench bench(doubling_table({300, 301, 301.499}));
    bench.set_edge(edge);
    auto held = measure::find_held_large(bench);
    EXPECT_EQ(held.doublings, 2);
    EXPECT_NEAR(held.tq / ps, 301.499, 1e-9);
}

TEST(HeldLarge, JustPastHalfAPicosecondDoublesAgain)
{
    FakeBench bench(doubling_table({300, 301, 301.501, 301.6}));
    bench.set_edge(edge);
    auto held = measure::find_held_large(bench);
    EXPECT_EQ(held.doublings, 3);
    EXPECT_NEAR(held.tq / ps, 301.6, 1e-9);
}

TEST(HeldLarge, FourthDoublingIsTheLast)
{
    FakeBench settles(doubling_table({300, 301, 302, 303, 303.499}));
    settles.set_edge(edge);
    EXPECT_EQ(measure::find_held_large(settles).doublings, 4);

    FakeBench never(doubling_table({300, 301, 302, 303, 303.501, 303.6}));
    never.set_edge(edge);
    EXPECT_THROW(measure::find_held_large(never), Error);
}

// At a 5 ns clock slew the clock ramp's lower half lasts 4.17 ns; a data edge inside it is not captured
TEST(HeldLarge, SlowClockStartsPastHalfItsRamp)
{
    const double half_clock = 5.0 / 0.6 * 1000 / 2;
    FakeBench bench([half_clock](double setup, double, double) {
        return reading_of(setup > half_clock ? 300 : NAN);
    });
    bench.set_edge({true, 5.0, 0.01});
    auto held = measure::find_held_large(bench);
    EXPECT_NEAR(held.offset / ps, 2 * (0.01 / 0.6 * 1000 + half_clock + 500), 1e-6);
    EXPECT_EQ(held.doublings, 1);
}

TEST(HeldLarge, NoCaptureFails)
{
    FakeBench bench(doubling_table({300, NAN}));
    bench.set_edge(edge);
    EXPECT_THROW(measure::find_held_large(bench), Error);
}

// Reading noise: a zigzag of amplitude a about a line along setup

Surface zigzag(double amplitude, double from)
{
    return [amplitude, from](double setup, double hold, double) {
        if (hold < 400)
            return reading_of(pushout_tq(setup, hold));
        int k = static_cast<int>(std::lround((setup - from) / 0.01));
        return reading_of(300 + 0.5 * (setup - from) + (k % 2 ? amplitude : -amplitude));
    };
}

TEST(ReadingNoise, GateJustInsideAndJustPast)
{
    const solver::Offsets near{100, 600};
    FakeBench probe(zigzag(0.1, near.setup));
    measure::Core probe_core(probe, {});
    double spread = probe_core.spread(edge, near);
    ASSERT_GT(spread, 0);

    // the spread grows in proportion to the amplitude
    const double at_limit = 0.1 * 0.05 / spread;
    FakeBench inside(zigzag(0.99 * at_limit, near.setup));
    measure::Core inside_core(inside, {});
    EXPECT_NEAR(inside_core.measure_noise(edge, near), 0.0495, 1e-6);
    FakeBench past(zigzag(1.01 * at_limit, near.setup));
    measure::Core past_core(past, {});
    EXPECT_THROW(past_core.measure_noise(edge, near), Error);
}

TEST(ReadingNoise, SixReadingsOverFiveHundredthsOfAPicosecond)
{
    std::vector<double> setups;
    FakeBench bench([&setups](double setup, double hold, double) {
        setups.push_back(setup);
        return reading_of(pushout_tq(setup, hold));
    });
    measure::Core core(bench, {});
    core.spread(edge, {100, 600});
    ASSERT_EQ(setups.size(), 6u);
    EXPECT_EQ(bench.evaluations, 6);
    EXPECT_NEAR(*std::max_element(setups.begin(), setups.end()) - *std::min_element(setups.begin(), setups.end()),
                0.05, 1e-9);
}

TEST(ReadingNoise, StraightLineHasNoSpread)
{
    FakeBench bench(zigzag(0, 100));
    measure::Core core(bench, {});
    EXPECT_NEAR(core.spread(edge, {100, 600}), 0, 1e-9);
}

// Step check: tq moves by `bias` ps per ps of step over the reference step where `where` holds

const double reference_ps = measure::CoreSettings{}.reference_step / ps;
const double span_50 = 50 - reference_ps;  // ps of step from the reference to 50 ps
const double span_25 = 25 - reference_ps;

Surface step_biased(double bias, std::function<bool(double, double)> where)
{
    return [bias, where](double setup, double hold, double step) {
        double tq = pushout_tq(setup, hold);
        if (where(setup, hold))
            tq += bias * (step / ps - reference_ps);
        return reading_of(tq);
    };
}

bool on_contour(double setup, double hold) { return setup < 400 || hold < 400; }
bool held_large(double setup, double hold) { return setup >= 400 && hold >= 400; }

measure::StepCheck check_step(const Surface& surface)
{
    FakeBench bench(surface);
    measure::Core core(bench, {});
    auto check = core.choose_step(edge);
    EXPECT_DOUBLE_EQ(bench.max_step, check.step);
    return check;
}

TEST(StepCheck, ContourJustInsideKeepsTheStep)
{
    auto check = check_step(step_biased(0.199 / span_50, on_contour));
    EXPECT_DOUBLE_EQ(check.step, 50 * ps);
    ASSERT_EQ(check.probes.size(), 3u);
    EXPECT_NEAR(check.worst(), 0.199, 1e-6);
    EXPECT_NEAR(check.held_error, 0, 1e-9);
}

TEST(StepCheck, ContourJustPastHalvesTheStep)
{
    auto check = check_step(step_biased(0.201 / span_50, on_contour));
    EXPECT_DOUBLE_EQ(check.step, 25 * ps);
    EXPECT_NEAR(check.worst_first(), 0.201, 1e-6);
    EXPECT_NEAR(check.worst(), 0.201 * span_25 / span_50, 1e-6);
}

TEST(StepCheck, HeldLargeJustPastHalvesTheStep)
{
    auto inside = check_step(step_biased(0.199 / span_50, held_large));
    EXPECT_DOUBLE_EQ(inside.step, 50 * ps);
    auto past = check_step(step_biased(0.201 / span_50, held_large));
    EXPECT_DOUBLE_EQ(past.step, 25 * ps);
    EXPECT_NEAR(past.held_error, 0.201 * span_25 / span_50, 1e-6);
}

TEST(StepCheck, EachProbeCanDecide)
{
    // the bias only at one of the three contour points
    auto near_setup = [](double setup, double hold) { return hold > 400 && setup < 400; };
    auto near_hold = [](double setup, double hold) { return setup > 400 && hold < 400; };
    auto diagonal = [](double setup, double hold) { return setup == hold && setup < 400; };
    for (const auto& where : {std::function<bool(double, double)>(near_setup), std::function<bool(double, double)>(near_hold),
                              std::function<bool(double, double)>(diagonal)}) {
        auto check = check_step(step_biased(0.201 / span_50, where));
        EXPECT_DOUBLE_EQ(check.step, 25 * ps);
    }
}

TEST(StepCheck, EndpointsOnlySkipTheDiagonal)
{
    auto diagonal = [](double setup, double hold) { return setup == hold && setup < 400; };
    FakeBench bench(step_biased(0.201 / span_50, diagonal));
    measure::Core core(bench, {});
    auto check = core.choose_step(edge, false);
    EXPECT_DOUBLE_EQ(check.step, 50 * ps);
    ASSERT_EQ(check.probes.size(), 2u);
    EXPECT_EQ(check.probes[0].name, "setup endpoint");
    EXPECT_EQ(check.probes[1].name, "hold endpoint");
}

TEST(StepCheck, LastHalvingAndPastIt)
{
    // five halvings reach 1.5625 ps, 0.5625 ps above the 1 ps reference step: 0.169 ps off
    // there and 0.638 ps at 3.125 ps
    ASSERT_DOUBLE_EQ(reference_ps, 1.0);
    auto last = check_step(step_biased(0.3, on_contour));
    EXPECT_DOUBLE_EQ(last.step, 1.5625 * ps);
    EXPECT_FALSE(last.at_reference);
    EXPECT_NEAR(last.worst(), 0.3 * (1.5625 - reference_ps), 1e-6);

    // past it (0.225 ps off at 1.5625 ps) the reference step is taken
    auto past = check_step(step_biased(0.4, on_contour));
    EXPECT_DOUBLE_EQ(past.step, reference_ps * ps);
    EXPECT_TRUE(past.at_reference);
    EXPECT_NEAR(past.worst_first(), 0.4 * span_50, 1e-6);
    EXPECT_DOUBLE_EQ(past.worst(), 0);

    auto held = check_step(step_biased(0.4, held_large));
    EXPECT_DOUBLE_EQ(held.step, reference_ps * ps);
    EXPECT_TRUE(held.at_reference);
    EXPECT_TRUE(held.probes.empty());
}

// Step check with reading noise near the setup endpoint, where the job gates on it: a zigzag
// over the six noise probes whose spread is `spread_at_50` ps at a 50 ps step, in proportion
// to the step when `shrinks`

// First setup of the noise probe on the noise-free surface at the 50 ps step
double noise_probe_start()
{
    FakeBench clean([](double setup, double hold, double) { return reading_of(pushout_tq(setup, hold)); });
    measure::Core clean_core(clean, {});
    return measure::Core::noise_point(clean_core.endpoints(edge).endpoints).setup;
}

Surface noisy_setup_side(double spread_at_50, bool shrinks)
{
    const double from = noise_probe_start();
    FakeBench unit_bench(zigzag(1, 100));
    measure::Core unit_core(unit_bench, {});
    const double unit = unit_core.spread(edge, {100, 600});
    return [=](double setup, double hold, double step) {
        double tq = pushout_tq(setup, hold);
        long k = std::lround((setup - from) / 0.01);
        if (hold > 400 && k >= 0 && k < 6 && std::abs(setup - from - 0.01 * k) < 1e-6) {
            double amplitude = spread_at_50 / unit * (shrinks ? step / (50 * ps) : 1);
            tq += k % 2 ? amplitude : -amplitude;
        }
        return reading_of(tq);
    };
}

TEST(StepCheck, NoiseJustInsideKeepsTheStep)
{
    auto check = check_step(noisy_setup_side(0.0495, true));
    EXPECT_DOUBLE_EQ(check.step, 50 * ps);
    EXPECT_NEAR(check.noise, 0.0495, 1e-6);
    EXPECT_TRUE(check.noisy.empty());
}

TEST(StepCheck, NoiseJustPastHalvesTheStep)
{
    auto check = check_step(noisy_setup_side(0.0505, true));
    EXPECT_DOUBLE_EQ(check.step, 25 * ps);
    EXPECT_NEAR(check.noise, 0.02525, 1e-6);
    ASSERT_EQ(check.noisy.size(), 1u);
    EXPECT_DOUBLE_EQ(check.noisy[0].first, 50 * ps);
    EXPECT_NEAR(check.noisy[0].second, 0.0505, 1e-6);
}

TEST(StepCheck, NoiseThatStaysTakesTheReferenceAndTheJobStops)
{
    FakeBench bench(noisy_setup_side(0.0505, false));
    measure::Core core(bench, {});
    auto check = core.choose_step(edge);
    EXPECT_DOUBLE_EQ(check.step, reference_ps * ps);
    EXPECT_TRUE(check.at_reference);
    EXPECT_EQ(check.noisy.size(), 6u);
    EXPECT_DOUBLE_EQ(check.noise, -1);

    // the job's own gate, at the endpoints found at the reference step, still stops it
    auto result = core.endpoints(edge);
    EXPECT_THROW(core.measure_noise(edge, measure::Core::noise_point(result.endpoints)), Error);
}

TEST(StepCheck, NoiseProbeWithoutCrossingFails)
{
    const double from = noise_probe_start();
    FakeBench bench([from](double setup, double hold, double) {
        return reading_of(hold > 400 && std::abs(setup - from - 0.03) < 1e-6 ? NAN : pushout_tq(setup, hold));
    });
    measure::Core core(bench, {});
    EXPECT_THROW(core.choose_step(edge), Error);
}

TEST(StepCheck, WorstInBothOrders)
{
    measure::StepCheck check;
    check.probes = {{"setup endpoint", {}, 0.3, 0.1}, {"diagonal", {}, 0.2, 0.15}, {"hold endpoint", {}, 0.1, 0.05}};
    EXPECT_DOUBLE_EQ(check.worst_first(), 0.3);
    EXPECT_DOUBLE_EQ(check.worst(), 0.15);
    std::swap(check.probes[0], check.probes[2]);
    EXPECT_DOUBLE_EQ(check.worst_first(), 0.3);
    EXPECT_DOUBLE_EQ(check.worst(), 0.15);
}

// Disturbance on the contour, away from both endpoints: `early` where the hold is still
// large, `late` near the hold end

Surface disturbed(double early, double late)
{
    return [early, late](double setup, double hold, double) {
        double disturbance = 0;
        if (hold > 30 && hold < 200 && setup < 400)
            disturbance = early;
        else if (setup > 100 && setup < 400 && hold < 400)
            disturbance = late;
        return reading_of(pushout_tq(setup, hold), disturbance);
    };
}

measure::PointResult traced(double early, double late)
{
    FakeBench bench(disturbed(early, late));
    measure::Core core(bench, {});
    return core.contour(edge, solver::PairRule::stable_window);
}

TEST(ContourDisturbance, JustInsideTheLimitCompletes)
{
    auto result = traced(0.0999, 0);
    EXPECT_EQ(result.contour.status, solver::Status::complete) << result.contour.reason;
    EXPECT_NEAR(result.worst_disturbance, 0.0999, 1e-12);
    EXPECT_TRUE(result.picked.has_value());
}

TEST(ContourDisturbance, JustPastTheLimitLeavesItIncomplete)
{
    for (auto [early, late] : {std::pair{0.1001, 0.0}, std::pair{0.0, 0.1001}}) {
        auto result = traced(early, late);
        EXPECT_EQ(result.contour.status, solver::Status::incomplete);
        EXPECT_NE(result.contour.reason.find("disturbance 0.1001 binds"), std::string::npos)
            << early << " " << late << ": " << result.contour.reason;
        EXPECT_FALSE(result.picked.has_value());
    }
}

TEST(ContourDisturbance, WorstInBothOrders)
{
    auto first = traced(0.08, 0.06);
    auto second = traced(0.06, 0.08);
    EXPECT_NEAR(first.worst_disturbance, 0.08, 1e-12);
    EXPECT_NEAR(second.worst_disturbance, 0.08, 1e-12);
    EXPECT_EQ(first.contour.status, solver::Status::complete);
    EXPECT_EQ(second.contour.status, solver::Status::complete);
}

// Trace at the trace step, corrected at the checked step

// tq read late by coarse_shift at the 50 ps trace step, exact at any shorter step
Surface step_dependent(double coarse_shift, bool coarse_reads)
{
    return [=](double setup, double hold, double step) {
        if (step >= 50 * ps - 1e-18) {
            if (!coarse_reads && setup < 400)
                return reading_of(NAN);
            return reading_of(pushout_tq(setup, hold) + coarse_shift);
        }
        return reading_of(pushout_tq(setup, hold));
    };
}

measure::PointResult traced_at(FakeBench& bench, double checked_step)
{
    bench.max_step = checked_step;
    measure::Core core(bench, {});
    return core.contour(edge, solver::PairRule::stable_window);
}

int count_at(const std::vector<double>& steps, double step)
{
    int count = 0;
    for (double taken : steps)
        count += std::abs(taken - step) < 1e-18;
    return count;
}

TEST(TraceStep, ContourTracedLongCorrectedShort)
{
    FakeBench bench(step_dependent(2.5, true));
    auto result = traced_at(bench, 3.125 * ps);
    ASSERT_EQ(result.contour.status, solver::Status::complete) << result.contour.reason;
    EXPECT_DOUBLE_EQ(result.trace_step, 50 * ps);
    EXPECT_EQ(result.trace_fallback, "");
    ASSERT_GT(result.contour.points.size(), 5u);
    for (const auto& point : result.contour.points)
        EXPECT_LT(std::abs(pushout_tq(point.at.setup, point.at.hold) - result.target), 0.2)
            << point.at.setup << " " << point.at.hold;

    // most readings at the trace step, about two per point at the checked one
    int fine = count_at(bench.steps, 3.125 * ps);
    int coarse = count_at(bench.steps, 50 * ps);
    EXPECT_EQ(fine + coarse, static_cast<int>(bench.steps.size()));
    EXPECT_GT(result.trace_evaluations, 0);
    EXPECT_EQ(result.trace_evaluations, coarse);
    EXPECT_LT(fine, coarse) << fine << " at 3.125 ps, " << coarse << " at 50 ps";
}

// The split by purpose: every evaluation of a step check, a contour traced at the trace step and
// corrected at the checked step, and the noise probes, counted under exactly one purpose, and
// the contour's own count equal to the sum of its purposes
TEST(Split, EveryEvaluationHasOnePurpose)
{
    FakeBench bench(step_dependent(2.5, true));
    measure::Core core(bench, {});
    bench.max_step = 50 * ps;
    auto check = core.choose_step(edge);
    ASSERT_LT(check.step, 50 * ps);
    auto result = core.contour(edge, solver::PairRule::stable_window);
    ASSERT_EQ(result.contour.status, solver::Status::complete) << result.contour.reason;
    core.spread(edge, measure::Core::noise_point(result.endpoints));

    int total = 0;
    for (const auto& [purpose, tally] : bench.split)
        total += tally.evaluations;
    EXPECT_EQ(total, bench.evaluations);
    for (const char* purpose : {"step check", "noise probes", "held-large search", "endpoints", "trace-step predictor",
                                "corrector and Jacobian", "checked-step correction"})
        EXPECT_GT(bench.split[purpose].evaluations, 0) << purpose;
    int contour = 0;
    for (const char* purpose : {"held-large search", "endpoints", "trace-step predictor", "corrector and Jacobian",
                                "rejected steps", "checked-step correction", "stable-window pair"})
        contour += bench.split[purpose].evaluations;
    EXPECT_EQ(contour, result.evaluations);
    ASSERT_TRUE(result.pair.has_value());
    EXPECT_GT(result.pair->evaluations, 0);
    EXPECT_EQ(result.pair->evaluations, bench.split["stable-window pair"].evaluations);
}

TEST(TraceStep, FailedLongTraceIsTracedAgainShort)
{
    // no crossing at the trace step below setup 400 ps, so its endpoint search fails
    FakeBench bench(step_dependent(3, false));
    auto result = traced_at(bench, 3.125 * ps);
    ASSERT_EQ(result.contour.status, solver::Status::complete) << result.contour.reason;
    EXPECT_DOUBLE_EQ(result.trace_step, 3.125 * ps);
    EXPECT_NE(result.trace_fallback, "");
    for (const auto& point : result.contour.points)
        EXPECT_LT(std::abs(pushout_tq(point.at.setup, point.at.hold) - result.target), 0.2);
}

// tq read late at the trace step by a shift d moves both endpoints by 20 ln(30 / (30 - d))
// ps: 1.85 ps for 2.65 ps, inside the 2 ps gap, and 2.15 ps for 3.06 ps, past it. Each
// endpoint is bisected to 0.1 ps, so the cases stand 0.15 ps either side of the gap.
measure::PointResult shifted_trace(double shift)
{
    FakeBench bench(step_dependent(shift, true));
    return traced_at(bench, 3.125 * ps);
}

TEST(TraceStep, EndpointMoveInsideTheGapIsCorrected)
{
    auto result = shifted_trace(2.65);
    ASSERT_EQ(result.contour.status, solver::Status::complete) << result.contour.reason;
    EXPECT_EQ(result.trace_fallback, "");
    EXPECT_DOUBLE_EQ(result.trace_step, 50 * ps);
}

TEST(TraceStep, EndpointMovePastTheGapTracesAgain)
{
    auto result = shifted_trace(3.06);
    ASSERT_EQ(result.contour.status, solver::Status::complete) << result.contour.reason;
    EXPECT_NE(result.trace_fallback.find("an endpoint moves"), std::string::npos) << result.trace_fallback;
    EXPECT_DOUBLE_EQ(result.trace_step, 3.125 * ps);
}

// Endpoints at the checked step, searched from a bracket about those at the trace step and
// from the held-large corner
std::pair<measure::PointResult, int> endpoints_at(double coarse_shift, double trace_step)
{
    FakeBench bench(step_dependent(coarse_shift, true));
    bench.max_step = 3.125 * ps;
    measure::CoreSettings settings;
    settings.trace_step = trace_step;
    measure::Core core(bench, settings);
    auto result = core.endpoints(edge);
    return {result, count_at(bench.steps, 3.125 * ps)};
}

TEST(TraceStep, BracketedEndpointsMatchTheFullSearch)
{
    // 1 ps late at the trace step moves the endpoints by 0.68 ps
    auto [bracketed, bracketed_readings] = endpoints_at(1, 50 * ps);
    auto [full, full_readings] = endpoints_at(1, 0);
    ASSERT_TRUE(bracketed.trace_endpoints.has_value());
    EXPECT_FALSE(full.trace_endpoints.has_value());
    EXPECT_NEAR(bracketed.endpoints.setup, full.endpoints.setup, 0.1);
    EXPECT_NEAR(bracketed.endpoints.hold, full.endpoints.hold, 0.1);
    EXPECT_LT(bracketed_readings, full_readings - 10) << bracketed_readings << " against " << full_readings;
}

TEST(TraceStep, BracketStartThatFailsSearchesFromTheCorner)
{
    // 3.5 ps early at the trace step moves the endpoints 2.2 ps down, so a start 2 ps above
    // them fails at the checked step
    auto [bracketed, readings] = endpoints_at(-3.5, 50 * ps);
    auto [full, full_readings] = endpoints_at(-3.5, 0);
    ASSERT_TRUE(bracketed.trace_endpoints.has_value());
    EXPECT_GT(full.endpoints.setup - bracketed.trace_endpoints->setup, 2.0);
    EXPECT_NEAR(bracketed.endpoints.setup, full.endpoints.setup, 0.1);
    EXPECT_NEAR(bracketed.endpoints.hold, full.endpoints.hold, 0.1);
}

TEST(TraceStep, CheckedStepAtTheTraceStepTracesOnce)
{
    FakeBench bench(step_dependent(2.5, true));
    auto result = traced_at(bench, 50 * ps);
    ASSERT_EQ(result.contour.status, solver::Status::complete) << result.contour.reason;
    EXPECT_DOUBLE_EQ(result.trace_step, 50 * ps);
    EXPECT_EQ(result.trace_evaluations, 0);
    EXPECT_EQ(count_at(bench.steps, 50 * ps), static_cast<int>(bench.steps.size()));
}

// Settle check (DR-30): with twice the usual gap after the storing pulse, tq reads late by
// tq_shift, or the whole surface moves later in setup by setup_shift
measure::SettleCheck settled(double tq_shift, double setup_shift)
{
    const measure::ConstraintBench* seen = nullptr;
    double usual = 0;
    FakeBench bench([&seen, &usual, tq_shift, setup_shift](double setup, double hold, double) {
        const bool doubled = seen->store_gap() > 1.5 * usual;
        return reading_of(pushout_tq(setup - (doubled ? setup_shift : 0), hold) + (doubled ? tq_shift : 0));
    });
    seen = &bench;
    usual = bench.store_gap();
    measure::Core core(bench, {});
    auto point = core.endpoints(edge);
    auto check = core.settle_check(point);
    EXPECT_EQ(bench.store_gap(), usual);
    return check;
}

TEST(SettleCheck, UsualGapAndItsDouble)
{
    auto check = settled(0, 0);
    EXPECT_NEAR(check.gap, 500, 1e-6);
    EXPECT_NEAR(check.setup_move(), 0, 1e-9);
    EXPECT_NEAR(check.tq_move(), 0, 1e-9);
    EXPECT_NEAR(check.tq, 300, 1e-3);
    EXPECT_TRUE(check.passed(0.1));
}

// tq at the held-large corner moves by the shift itself; the setup endpoint moves by the shift
// over |df/ds| = 1.5 there, inside the limit
TEST(SettleCheck, TqJustInsideAndJustPast)
{
    auto inside = settled(0.099, 0);
    EXPECT_NEAR(inside.tq_move(), 0.099, 1e-6);
    EXPECT_TRUE(inside.passed(0.1)) << inside.setup_move();
    auto past = settled(0.101, 0);
    EXPECT_NEAR(past.tq_move(), 0.101, 1e-6);
    EXPECT_FALSE(past.passed(0.1));
}

// The endpoint is bisected to 0.01 ps, so the cases stand 0.02 ps either side of the limit
TEST(SettleCheck, SetupJustInsideAndJustPast)
{
    auto inside = settled(0, 0.08);
    EXPECT_NEAR(inside.setup_move(), 0.08, 0.011);
    EXPECT_LT(inside.tq_move(), 1e-6);
    EXPECT_TRUE(inside.passed(0.1));
    auto past = settled(0, 0.12);
    EXPECT_NEAR(past.setup_move(), 0.12, 0.011);
    EXPECT_FALSE(past.passed(0.1));
}

TEST(SettleCheck, NoCrossingWithTheLongerGapFails)
{
    const measure::ConstraintBench* seen = nullptr;
    double usual = 0;
    FakeBench bench([&seen, &usual](double setup, double hold, double) {
        return reading_of(seen->store_gap() > 1.5 * usual ? NAN : pushout_tq(setup, hold));
    });
    seen = &bench;
    usual = bench.store_gap();
    measure::Core core(bench, {});
    auto point = core.endpoints(edge);
    EXPECT_THROW(core.settle_check(point), Error);
    EXPECT_EQ(bench.store_gap(), usual);
}

}  // namespace
