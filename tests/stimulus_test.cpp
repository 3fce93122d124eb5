#include <gtest/gtest.h>

#include <cmath>
#include <vector>

#include "error.h"
#include "measure/waveform.h"
#include "stimulus/pulse.h"

namespace {

using namespace zoset;
using measure::Direction;
using stimulus::Pwl;

constexpr double ns = 1e-9;
constexpr double fs = 1e-15;
constexpr double vdd = 1.8;

// 1.5 ns hdll data slew: 1.5 x 0.75 / (0.8 - 0.2)
constexpr double dr1_ramp = 1.875 * ns;

struct Split {
    std::vector<double> time;
    std::vector<double> value;
};

Split split(const Pwl& points) {
    Split result;
    for (size_t i = 0; i + 1 < points.size(); i += 2) {
        result.time.push_back(points[i]);
        result.value.push_back(points[i + 1]);
    }
    return result;
}

void expect_increasing(const Split& wave) {
    for (size_t i = 1; i < wave.time.size(); ++i)
        EXPECT_GT(wave.time[i], wave.time[i - 1]) << "time point " << i;
}

// 50% points of the linear interpolation of a pulse, toward and back
void expect_middles(const Split& wave, double from, double to, double first, double second) {
    const double middle = (from + to) / 2;
    auto toward = to > from ? Direction::rise : Direction::fall;
    auto back = to > from ? Direction::fall : Direction::rise;
    auto there = measure::crossing(wave.time, wave.value, middle, toward, 0);
    ASSERT_TRUE(there.has_value());
    EXPECT_NEAR(*there, first, 1e-21);
    auto again = measure::crossing(wave.time, wave.value, middle, back, *there);
    ASSERT_TRUE(again.has_value());
    EXPECT_NEAR(*again, second, 1e-21);
}

// Trapezoid

TEST(DataPulse, TrapezoidPoints) {
    // 1 ns ramps with 50% points at 3 and 6 ns: corners at 2.5, 3.5, 5.5 and 6.5 ns
    auto wave = split(stimulus::data_pulse(0, vdd, 1 * ns, 3 * ns, 6 * ns, 10 * ns));
    const std::vector<double> time = {0, 2.5 * ns, 3.5 * ns, 5.5 * ns, 6.5 * ns, 10 * ns};
    const std::vector<double> value = {0, 0, vdd, vdd, 0, 0};
    ASSERT_EQ(wave.time.size(), time.size());
    for (size_t i = 0; i < time.size(); ++i) {
        EXPECT_DOUBLE_EQ(wave.time[i], time[i]) << "point " << i;
        EXPECT_DOUBLE_EQ(wave.value[i], value[i]) << "point " << i;
    }
    expect_middles(wave, 0, vdd, 3 * ns, 6 * ns);
}

TEST(DataPulse, FallingTrapezoidPoints) {
    auto wave = split(stimulus::data_pulse(vdd, 0, 1 * ns, 3 * ns, 6 * ns, 10 * ns));
    const std::vector<double> value = {vdd, vdd, 0, 0, vdd, vdd};
    ASSERT_EQ(wave.value.size(), value.size());
    for (size_t i = 0; i < value.size(); ++i)
        EXPECT_DOUBLE_EQ(wave.value[i], value[i]) << "point " << i;
    expect_middles(wave, vdd, 0, 3 * ns, 6 * ns);
}

// Overlapping ramps

TEST(DataPulse, OverlapTriangleOfDesignReviewCase) {
    // setup 0.07 ns and hold 0.06 ns about a 5 ns reference edge, so s + t = 0.13 ns
    const double first = 5 * ns - 0.07 * ns;
    const double second = 5 * ns + 0.06 * ns;
    for (bool rise : {true, false}) {
        SCOPED_TRACE(rise ? "data rising" : "data falling");
        const double from = rise ? 0 : vdd;
        const double to = rise ? vdd : 0;
        auto wave = split(stimulus::data_pulse(from, to, dr1_ramp, first, second, 10 * ns));
        ASSERT_EQ(wave.time.size(), 5u);
        expect_increasing(wave);

        // apex halfway between the 50% points, at 4.995 ns
        EXPECT_NEAR(wave.time[2], 4.995 * ns, 1e-21);

        // apex share of the swing: 0.5 + 0.13 / (2 x 1.875) = 0.534666..., so 0.9624 V of 1.8 V
        const double apex = rise ? 0.9624 : vdd - 0.9624;
        EXPECT_NEAR(wave.value[2], apex, 1e-12);

        // both slopes are those of a full 1.875 ns ramp
        const double slope = (to - from) / dr1_ramp;
        EXPECT_NEAR((wave.value[2] - wave.value[1]) / (wave.time[2] - wave.time[1]), slope, 1e-6 * std::abs(slope));
        EXPECT_NEAR((wave.value[3] - wave.value[2]) / (wave.time[3] - wave.time[2]), -slope, 1e-6 * std::abs(slope));

        expect_middles(wave, from, to, first, second);
    }
}

TEST(DataPulse, JustPastOverlapLimitKeepsPlateau) {
    const double first = 3 * ns;
    const double second = first + dr1_ramp + 1 * fs;
    auto wave = split(stimulus::data_pulse(0, vdd, dr1_ramp, first, second, 10 * ns));
    ASSERT_EQ(wave.time.size(), 6u);
    expect_increasing(wave);
    EXPECT_DOUBLE_EQ(wave.value[2], vdd);
    EXPECT_DOUBLE_EQ(wave.value[3], vdd);
    EXPECT_NEAR(wave.time[3] - wave.time[2], 1 * fs, 1e-21);
    expect_middles(wave, 0, vdd, first, second);
}

TEST(DataPulse, JustInsideOverlapLimitIsTriangle) {
    const double first = 3 * ns;
    const double second = first + dr1_ramp - 1 * fs;
    auto wave = split(stimulus::data_pulse(0, vdd, dr1_ramp, first, second, 10 * ns));
    ASSERT_EQ(wave.time.size(), 5u);
    expect_increasing(wave);

    // apex falls short of the rail by half a femtosecond of ramp
    EXPECT_LT(wave.value[2], vdd);
    EXPECT_NEAR(wave.value[2], vdd - vdd * 0.5 * fs / dr1_ramp, 1e-12);
    expect_middles(wave, 0, vdd, first, second);
}

// Limits

TEST(DataPulse, CrossedMiddlesThrow) {
    EXPECT_THROW(stimulus::data_pulse(0, vdd, 1 * ns, 3 * ns, 3 * ns, 10 * ns), Error);
    EXPECT_THROW(stimulus::data_pulse(0, vdd, 1 * ns, 3 * ns, 2.9 * ns, 10 * ns), Error);
    EXPECT_NO_THROW(stimulus::data_pulse(0, vdd, 1 * ns, 3 * ns, 3 * ns + 1 * fs, 10 * ns));
}

TEST(DataPulse, StartBeforeZeroThrows) {
    EXPECT_THROW(stimulus::data_pulse(0, vdd, 1 * ns, 0.5 * ns - 1 * fs, 3 * ns, 10 * ns), Error);
    EXPECT_THROW(stimulus::data_pulse(0, vdd, 1 * ns, 0.5 * ns, 3 * ns, 10 * ns), Error);
    EXPECT_NO_THROW(stimulus::data_pulse(0, vdd, 1 * ns, 0.5 * ns + 1 * fs, 3 * ns, 10 * ns));
}

// DR-24: the stop is fixed from the stimulus before the run, and a pulse that returns after it
// keeps all its points (the transient ends before the return). A pulse that would start
// after the stop has nothing to apply and throws.
TEST(DataPulse, ReturnAfterStopKeepsItsPoints) {
    for (double second : {9.5 * ns - 1 * fs, 9.5 * ns, 9.5 * ns + 1 * fs, 20 * ns}) {
        auto wave = split(stimulus::data_pulse(0, vdd, 1 * ns, 3 * ns, second, 10 * ns));
        const bool before_stop = second + 0.5 * ns < 10 * ns;
        ASSERT_EQ(wave.time.size(), before_stop ? 6u : 5u) << second;
        EXPECT_NEAR(wave.time[4], second + 0.5 * ns, 1e-21);
        EXPECT_DOUBLE_EQ(wave.value[4], 0);
        if (before_stop) {
            EXPECT_DOUBLE_EQ(wave.time[5], 10 * ns);
        }
    }
    EXPECT_NO_THROW(stimulus::data_pulse(0, vdd, 1 * ns, 10.5 * ns - 1 * fs, 20 * ns, 10 * ns));
    EXPECT_THROW(stimulus::data_pulse(0, vdd, 1 * ns, 10.5 * ns, 20 * ns, 10 * ns), Error);
}

TEST(DataPulse, BadRampThrows) {
    EXPECT_THROW(stimulus::data_pulse(0, vdd, 0, 3 * ns, 6 * ns, 10 * ns), Error);
    EXPECT_THROW(stimulus::data_pulse(0, vdd, -1 * ns, 3 * ns, 6 * ns, 10 * ns), Error);
    EXPECT_THROW(stimulus::data_pulse(0, vdd, std::nan(""), 3 * ns, 6 * ns, 10 * ns), Error);
}

// Clock

stimulus::ClockTiming timing(double reference) {
    stimulus::ClockTiming result;
    result.first_edge = 0.2 * ns;
    result.second_edge = 1.9 * ns;
    result.fast_ramp = 0.02 * ns;
    result.reference = reference;
    result.ramp = 0.0125 * ns;
    return result;
}

TEST(ClockWave, PointsInOrder) {
    auto wave = split(stimulus::clock_wave(0, vdd, timing(3 * ns), 5 * ns));
    const std::vector<double> time = {0, 0.19 * ns, 0.21 * ns, 1.89 * ns, 1.91 * ns,
                                      2.99375 * ns, 3.00625 * ns, 5 * ns};
    const std::vector<double> value = {0, 0, vdd, vdd, 0, 0, vdd, vdd};
    ASSERT_EQ(wave.time.size(), time.size());
    for (size_t i = 0; i < time.size(); ++i) {
        EXPECT_NEAR(wave.time[i], time[i], 1e-21) << "point " << i;
        EXPECT_DOUBLE_EQ(wave.value[i], value[i]) << "point " << i;
    }
    expect_increasing(wave);
    auto reference = measure::crossing(wave.time, wave.value, vdd / 2, Direction::rise, 1.91 * ns);
    ASSERT_TRUE(reference.has_value());
    EXPECT_NEAR(*reference, 3 * ns, 1e-21);
}

TEST(ClockWave, FallingClockMirrors) {
    auto wave = split(stimulus::clock_wave(vdd, 0, timing(3 * ns), 5 * ns));
    const std::vector<double> value = {vdd, vdd, 0, 0, vdd, vdd, 0, 0};
    ASSERT_EQ(wave.value.size(), value.size());
    for (size_t i = 0; i < value.size(); ++i)
        EXPECT_DOUBLE_EQ(wave.value[i], value[i]) << "point " << i;
}

TEST(ClockWave, ReleaseReturnsAtTheReferenceRamp) {
    auto released = timing(3 * ns);
    released.ramp = 0.5 * ns;
    released.release = 4 * ns;
    auto wave = split(stimulus::clock_wave(0, vdd, released, 6 * ns));
    const std::vector<double> time = {0, 0.19 * ns, 0.21 * ns, 1.89 * ns, 1.91 * ns,
                                      2.75 * ns, 3.25 * ns, 3.75 * ns, 4.25 * ns, 6 * ns};
    const std::vector<double> value = {0, 0, vdd, vdd, 0, 0, vdd, vdd, 0, 0};
    ASSERT_EQ(wave.time.size(), time.size());
    for (size_t i = 0; i < time.size(); ++i) {
        EXPECT_NEAR(wave.time[i], time[i], 1e-21) << "point " << i;
        EXPECT_DOUBLE_EQ(wave.value[i], value[i]) << "point " << i;
    }
    auto back = measure::crossing(wave.time, wave.value, vdd / 2, Direction::fall, 3.25 * ns);
    ASSERT_TRUE(back.has_value());
    EXPECT_NEAR(*back, 4 * ns, 1e-21);

    // the return may not start inside the reference ramp or after the stop
    released.release = 3.4 * ns;
    EXPECT_THROW(stimulus::clock_wave(0, vdd, released, 6 * ns), Error);
    released.release = 5.9 * ns;
    EXPECT_THROW(stimulus::clock_wave(0, vdd, released, 6 * ns), Error);
}

TEST(ClockWave, OutOfOrderTimingThrows) {
    // reference ramp starts before the initialising pulse has returned
    EXPECT_THROW(stimulus::clock_wave(0, vdd, timing(1.9 * ns), 5 * ns), Error);

    auto swapped = timing(3 * ns);
    swapped.second_edge = 0.1 * ns;
    EXPECT_THROW(stimulus::clock_wave(0, vdd, swapped, 5 * ns), Error);

    // stop inside the reference ramp
    EXPECT_THROW(stimulus::clock_wave(0, vdd, timing(3 * ns), 3 * ns), Error);
}

// Single edge

TEST(SingleEdge, Points) {
    auto wave = split(stimulus::single_edge(vdd, 0, 1 * ns, 3 * ns, 10 * ns));
    const std::vector<double> time = {0, 2.5 * ns, 3.5 * ns, 10 * ns};
    const std::vector<double> value = {vdd, vdd, 0, 0};
    ASSERT_EQ(wave.time.size(), time.size());
    for (size_t i = 0; i < time.size(); ++i) {
        EXPECT_DOUBLE_EQ(wave.time[i], time[i]) << "point " << i;
        EXPECT_DOUBLE_EQ(wave.value[i], value[i]) << "point " << i;
    }
    EXPECT_THROW(stimulus::single_edge(0, vdd, 1 * ns, 0.5 * ns, 10 * ns), Error);
}

}  // namespace
