#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>
#include <utility>
#include <vector>

#include "delay/tables.h"
#include "error.h"

namespace {

using namespace zoset;

// Interpolation

// f = x^2 + x y / 10 + y^2 / 50 on x = 1, 2, 4 and y = 10, 20, 40; no two grid values are equal
model::Table curved_table() {
    model::Table table;
    table.index_1 = {1, 2, 4};
    table.index_2 = {10, 20, 40};
    table.values = {{4, 11, 37}, {8, 16, 44}, {22, 32, 64}};
    return table;
}

TEST(DelayInterpolate, GridHoldsTheFunction) {
    auto table = curved_table();
    for (size_t i = 0; i < 3; ++i)
        for (size_t j = 0; j < 3; ++j) {
            double x = table.index_1[i], y = table.index_2[j];
            EXPECT_DOUBLE_EQ(table.values[i][j], x * x + x * y / 10 + y * y / 50);
        }
}

TEST(DelayInterpolate, OffGridInFirstCell) {
    // x = 1.25, y = 17.5: u = 0.25, v = 0.75
    // 0.1875 x 4 + 0.0625 x 8 + 0.5625 x 11 + 0.1875 x 16 = 10.4375
    EXPECT_DOUBLE_EQ(delay::interpolate(curved_table(), 1.25, 17.5), 10.4375);
}

TEST(DelayInterpolate, OffGridInLastCell) {
    // x = 3.5, y = 25: u = 0.75, v = 0.25
    // 0.1875 x 16 + 0.5625 x 32 + 0.0625 x 44 + 0.1875 x 64 = 35.75
    EXPECT_DOUBLE_EQ(delay::interpolate(curved_table(), 3.5, 25), 35.75);
}

TEST(DelayInterpolate, OnGridLines) {
    auto table = curved_table();

    // inner line x = 2, halfway between y = 20 and 40: (16 + 44) / 2
    EXPECT_DOUBLE_EQ(delay::interpolate(table, 2, 30), 30);

    // inner line y = 20, halfway between x = 2 and 4: (16 + 32) / 2
    EXPECT_DOUBLE_EQ(delay::interpolate(table, 3, 20), 24);

    // grid points, the table corners included
    EXPECT_DOUBLE_EQ(delay::interpolate(table, 2, 20), 16);
    EXPECT_DOUBLE_EQ(delay::interpolate(table, 1, 10), 4);
    EXPECT_DOUBLE_EQ(delay::interpolate(table, 4, 40), 64);
    EXPECT_DOUBLE_EQ(delay::interpolate(table, 4, 10), 22);
    EXPECT_DOUBLE_EQ(delay::interpolate(table, 1, 40), 37);
}

TEST(DelayInterpolate, OutsideTableThrows) {
    auto table = curved_table();
    EXPECT_THROW(delay::interpolate(table, 0.999, 20), Error);
    EXPECT_THROW(delay::interpolate(table, 4.001, 20), Error);
    EXPECT_THROW(delay::interpolate(table, 2, 9.999), Error);
    EXPECT_THROW(delay::interpolate(table, 2, 40.001), Error);
    EXPECT_THROW(delay::interpolate(table, std::nan(""), 20), Error);
}

TEST(DelayInterpolate, BadTableThrows) {
    auto short_row = curved_table();
    short_row.values[1].pop_back();
    EXPECT_THROW(delay::interpolate(short_row, 2, 20), Error);

    auto missing_row = curved_table();
    missing_row.values.pop_back();
    EXPECT_THROW(delay::interpolate(missing_row, 2, 20), Error);

    model::Table single{{1}, {10, 20}, {{1, 2}}};
    EXPECT_THROW(delay::interpolate(single, 1, 15), Error);
}

// Refinement

const std::vector<double> kSlews = {0.1, 0.5, 1.5};
const std::vector<double> kLoads = {0.001, 0.01, 0.1};

// 1 at the centre of the cell from slews[i] to slews[i + 1] and loads[j] to loads[j + 1],
// 0 on and outside its edges. Each quarter of the cell is bilinear, so the bump is exact
// once the cell's centre lines are on the grid.
double bump(double slew, double load, size_t i, size_t j) {
    double slew_centre = (kSlews[i] + kSlews[i + 1]) / 2;
    double load_centre = (kLoads[j] + kLoads[j + 1]) / 2;
    double across = 1 - std::abs(slew - slew_centre) / (slew_centre - kSlews[i]);
    double along = 1 - std::abs(load - load_centre) / (load_centre - kLoads[j]);
    return std::max(0.0, across) * std::max(0.0, along);
}

// Fake measurement that counts its calls and every point it was asked for
struct Recorder {
    std::function<delay::Entry(double, double)> shape;
    std::vector<std::pair<double, double>> calls;

    delay::Measure measure() {
        return [this](double slew, double load) {
            calls.emplace_back(slew, load);
            return shape(slew, load);
        };
    }
    size_t distinct() const {
        return std::set<std::pair<double, double>>(calls.begin(), calls.end()).size();
    }
};

delay::Entry linear(double slew, double load) {
    return {0.1 + 0.5 * slew + 2 * load, 0.05 + 0.3 * slew + 4 * load};
}

TEST(DelayRefine, LinearNeedsNoPoints) {
    Recorder recorder{linear, {}};
    auto result = delay::refine(recorder.measure(), kSlews, kLoads, delay::Bound{}, 3);
    EXPECT_EQ(result.added_slews, 0);
    EXPECT_EQ(result.added_loads, 0);
    EXPECT_LT(result.worst_share, 1e-9);
    EXPECT_EQ(result.delay.index_1, kSlews);
    EXPECT_EQ(result.delay.index_2, kLoads);

    // 9 grid points and 4 centres, each run once
    EXPECT_EQ(result.runs, 13);
    EXPECT_EQ(recorder.calls.size(), 13u);
    EXPECT_EQ(recorder.distinct(), 13u);
    ASSERT_EQ(result.delay.values.size(), 3u);
    EXPECT_DOUBLE_EQ(result.delay.values[2][1], linear(1.5, 0.01).delay);
    EXPECT_DOUBLE_EQ(result.transition.values[1][2], linear(0.5, 0.1).transition);
}

TEST(DelayRefine, BendInOneCellGainsItsCentreLines) {
    // 0.2 ns bump in the middle cell against a 5% bound of about 1 ns
    Recorder recorder{[](double slew, double load) {
                          auto entry = linear(slew, load);
                          entry.delay += 0.2 * bump(slew, load, 1, 1);
                          return entry;
                      },
                      {}};
    auto result = delay::refine(recorder.measure(), kSlews, kLoads, delay::Bound{}, 3);
    EXPECT_EQ(result.added_slews, 1);
    EXPECT_EQ(result.added_loads, 1);
    EXPECT_EQ(result.delay.index_1, (std::vector<double>{0.1, 0.5, 1.0, 1.5}));
    ASSERT_EQ(result.delay.index_2.size(), 4u);
    EXPECT_DOUBLE_EQ(result.delay.index_2[2], 0.055);
    EXPECT_EQ(result.transition.index_1, result.delay.index_1);
    EXPECT_LE(result.worst_share, 1);
    EXPECT_LT(result.worst_share, 1e-9);

    // the bump's peak is now a grid value
    EXPECT_DOUBLE_EQ(delay::interpolate(result.delay, 1.0, result.delay.index_2[2]),
                     linear(1.0, result.delay.index_2[2]).delay + 0.2);
    EXPECT_EQ(static_cast<size_t>(result.runs), recorder.calls.size());
    EXPECT_EQ(recorder.distinct(), recorder.calls.size());
}

TEST(DelayRefine, RoundLimitStopsRefinement) {
    Recorder recorder{[](double slew, double load) {
                          auto entry = linear(slew, load);
                          entry.delay += 0.2 * bump(slew, load, 1, 1);
                          return entry;
                      },
                      {}};
    auto result = delay::refine(recorder.measure(), kSlews, kLoads, delay::Bound{}, 0);
    EXPECT_EQ(result.added_slews, 0);
    EXPECT_EQ(result.added_loads, 0);
    EXPECT_GT(result.worst_share, 1);
}

// Delay of a flat 0.01 ns plus a bump in one cell whose miss at its centre is `share`
// of the bound there. The bound is the larger of 5% and the 0.002 ns floor.
delay::Refined refine_with_miss(double share, bool on_floor) {
    const delay::Bound bound;
    const double base = on_floor ? 0.01 : 1.0;
    // height h misses by h against a bound of max(0.05 (base + h), 0.002)
    double height = on_floor ? share * bound.absolute : share * bound.share * base / (1 - share * bound.share);
    auto shape = [=](double slew, double load) {
        return delay::Entry{base + height * bump(slew, load, 0, 1), 0.02};
    };
    return delay::refine(shape, kSlews, kLoads, bound, 1);
}

TEST(DelayRefine, MissJustPastBoundAddsPoint) {
    for (bool on_floor : {true, false}) {
        SCOPED_TRACE(on_floor ? "absolute floor" : "share of the value");
        auto over = refine_with_miss(1.0001, on_floor);
        EXPECT_EQ(over.added_slews, 1);
        EXPECT_EQ(over.added_loads, 1);

        auto under = refine_with_miss(0.9999, on_floor);
        EXPECT_EQ(under.added_slews, 0);
        EXPECT_EQ(under.added_loads, 0);
        EXPECT_NEAR(under.worst_share, 0.9999, 1e-9);
    }
}

// Two cells missing by unequal shares below the bound, in delay or slew
delay::Refined refine_two_misses(double first, double second, bool in_slew) {
    const double floor = delay::Bound{}.absolute;
    auto shape = [=](double slew, double load) {
        double extra = floor * (first * bump(slew, load, 0, 0) + second * bump(slew, load, 1, 1));
        return in_slew ? delay::Entry{0.01, 0.02 + extra} : delay::Entry{0.01 + extra, 0.02};
    };
    return delay::refine(shape, kSlews, kLoads, delay::Bound{}, 3);
}

TEST(DelayRefine, WorstShareOfUnequalMisses) {
    for (bool in_slew : {false, true}) {
        SCOPED_TRACE(in_slew ? "slew" : "delay");
        EXPECT_NEAR(refine_two_misses(0.3, 0.6, in_slew).worst_share, 0.6, 1e-9);
        EXPECT_NEAR(refine_two_misses(0.6, 0.3, in_slew).worst_share, 0.6, 1e-9);
    }

    // delay and slew of one cell
    auto both = [](double delay_share, double slew_share) {
        const double floor = delay::Bound{}.absolute;
        auto shape = [=](double slew, double load) {
            double shape_at = floor * bump(slew, load, 1, 0);
            return delay::Entry{0.01 + delay_share * shape_at, 0.02 + slew_share * shape_at};
        };
        return delay::refine(shape, kSlews, kLoads, delay::Bound{}, 3).worst_share;
    };
    EXPECT_NEAR(both(0.3, 0.6), 0.6, 1e-9);
    EXPECT_NEAR(both(0.6, 0.3), 0.6, 1e-9);
}

TEST(DelayRefine, BadInputThrows) {
    EXPECT_THROW(delay::refine(linear, {0.1}, kLoads, delay::Bound{}, 3), Error);
    EXPECT_THROW(delay::refine(linear, kSlews, {0.01}, delay::Bound{}, 3), Error);
    auto broken = [](double, double) {
        return delay::Entry{std::numeric_limits<double>::quiet_NaN(), 0.02};
    };
    EXPECT_THROW(delay::refine(broken, kSlews, kLoads, delay::Bound{}, 3), Error);
}

}  // namespace
