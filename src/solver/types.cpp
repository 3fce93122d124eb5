#include "solver/types.h"

#include <cstdio>

#include "error.h"

namespace zoset::solver {

std::string to_string(Kind kind) {
    switch (kind) {
        case Kind::endpoint: return "endpoint";
        case Kind::traced: return "traced";
        case Kind::corner: return "corner";
        case Kind::picked: return "picked";
    }
    throw Error("unknown contour point kind " + std::to_string(static_cast<int>(kind)));
}

std::string to_string(Status status) {
    switch (status) {
        case Status::complete: return "complete";
        case Status::incomplete: return "incomplete";
    }
    throw Error("unknown contour status " + std::to_string(static_cast<int>(status)));
}

std::string text(double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.4g", value);
    return buffer;
}

std::string text(Offsets at) {
    return "(setup " + text(at.setup) + " ps, hold " + text(at.hold) + " ps)";
}

}  // namespace zoset::solver
