#pragma once

#include <functional>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace zoset::solver {

// (setup, hold) offsets in ps
struct Offsets {
    double setup = 0;
    double hold = 0;
};

// Binding criterion at a point, in its own unit (ps for pushout, share of swing for
// disturbance). An empty value is an evaluation that gave no reading: no crossing,
// a wrong final value. Simulator errors are thrown, never returned here.
using Criterion = std::function<std::optional<double>(Offsets)>;

// Pass or fail of a point, for bisection
using Predicate = std::function<bool(Offsets)>;

// Independent endpoints and the held-large offsets, all in ps
struct Endpoints {
    double setup = 0;        // s0, at hold = held_hold
    double hold = 0;         // t0, at setup = held_setup
    double held_setup = 0;   // S
    double held_hold = 0;    // T
};

enum class Kind { endpoint, traced, corner, picked };
enum class Status { complete, incomplete };

struct ContourPoint {
    Offsets at;
    double value = 0;  // criterion at the point
    Kind kind = Kind::traced;
};

struct Contour {
    std::vector<ContourPoint> points;  // in trace order, from the setup asymptote to the hold asymptote
    Status status = Status::complete;
    std::string reason;                // why it is incomplete
    int evaluations = 0;
    // (df/dsetup, df/dhold) of each point where the trace had one
    std::vector<std::optional<std::pair<double, double>>> gradients;
};

std::string to_string(Kind kind);
std::string to_string(Status status);

// Short text of a number or a point, for messages
std::string text(double value);
std::string text(Offsets at);

}  // namespace zoset::solver
