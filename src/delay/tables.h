#pragma once

#include <functional>
#include <vector>

#include "model/library.h"

namespace zoset::delay {

// Bilinear interpolation inside a table's index range; throws outside it
double interpolate(const model::Table& table, double x, double y);

// Bound of one table entry: the larger of a share of the value and an absolute time (ns)
struct Bound {
    double share = 0.05;
    double absolute = 0.002;
    double limit(double value) const;
};

// Values of one grid point, from a direct run: delay and slew of one output edge
struct Entry {
    double delay = 0;       // ns
    double transition = 0;  // ns
};
using Measure = std::function<Entry(double slew_ns, double load_pf)>;

struct Refined {
    model::Table delay;
    model::Table transition;
    int added_slews = 0;
    int added_loads = 0;
    int runs = 0;
    double worst_share = 0;  // worst interpolation miss at a cell centre, as a share of its bound
};

// Measures the grid, then runs the centre of every cell. A cell whose interpolated delay or
// slew misses its centre run by more than `bound` gains the centre's slew and load as new
// grid lines, and the grid is measured again, at most `rounds` times.
Refined refine(const Measure& measure, std::vector<double> slews, std::vector<double> loads,
               const Bound& bound, int rounds);

}  // namespace zoset::delay
