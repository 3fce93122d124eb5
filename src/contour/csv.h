#pragma once

#include <istream>
#include <optional>
#include <string>
#include <vector>

#include "solver/types.h"

namespace zoset::contour {

enum class Edge { rise, fall };
enum class Criterion { pushout, disturbance };

// Table point of one contour
struct TablePoint {
    std::string pin;
    Edge edge = Edge::rise;   // data edge
    std::string side_state;   // may be empty when the cell has no side pins
    double clock_slew_ns = 0;
    double data_slew_ns = 0;
};

// One row. value is in ns for pushout (value_ns) and a share of the swing for disturbance
// (value_swing).
struct Record {
    std::string pin;
    Edge edge = Edge::rise;
    std::string side_state;
    double clock_slew_ns = 0;
    double data_slew_ns = 0;
    double setup_ns = 0;
    double hold_ns = 0;
    Criterion criterion = Criterion::pushout;
    double value = 0;
    solver::Kind kind = solver::Kind::traced;
    solver::Status status = solver::Status::complete;
    std::optional<double> window_excess_ns;  // picked rows only: setup plus hold over the least on the contour
};

struct File {
    std::vector<std::string> comment;  // without the leading '#'
    std::vector<Record> records;
};

// Rows of one solver contour, converted from ps to ns. binding[i] is the criterion
// that was zero at contour.points[i], because the solver's points do not carry it.
std::vector<Record> records(const TablePoint& point, const solver::Contour& contour,
                            const std::vector<Criterion>& binding);

// comment holds the generator, command and run lines. Each is written after "# ", and a
// line that gives the unit of each value column follows them.
std::string write_csv(const std::vector<std::string>& comment, const std::vector<Record>& records);
void write_csv_file(const std::string& path, const std::vector<std::string>& comment,
                    const std::vector<Record>& records);

// source names the input in error messages
File read_csv(std::istream& in, const std::string& source);
File read_csv_file(const std::string& path);

std::string to_string(Edge edge);
std::string to_string(Criterion criterion);

}  // namespace zoset::contour
