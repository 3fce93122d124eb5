#include "contour/csv.h"

#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "error.h"

namespace zoset::contour {
namespace {

// Each row fills the value column of its criterion and leaves the other empty, because a
// pushout is a time and a disturbance a share of the swing
const char* const kHeader =
    "pin,edge,side_state,clock_slew_ns,data_slew_ns,setup_ns,hold_ns,criterion,value_ns,value_swing,kind,status,window_excess_ns";
const char* const kValueNote =
    "value_ns is the pushout criterion's value, the output time minus its target, in ns. "
    "value_swing is the disturbance criterion's value as a share of the swing. "
    "window_excess_ns is the picked pair's setup plus hold over the least setup plus hold of the traced points, in ns.";
constexpr size_t kColumns = 13;
constexpr double kPsPerNs = 1000;

[[noreturn]] void fail(const std::string& what) { throw Error("contour file: " + what); }

// Shortest text that reads back to the same double, so a file round trip is exact
std::string number(double value) {
    if (value == 0) return "0";
    char buffer[48];
    auto result = std::to_chars(buffer, buffer + sizeof buffer, value);
    return std::string(buffer, result.ptr);
}

std::string field(const std::string& text, const char* column, bool may_be_empty) {
    if (text.empty() && !may_be_empty) fail(std::string(column) + " is empty");
    for (char c : text)
        if (c == ',' || c == '"' || c == '\n' || c == '\r')
            fail(std::string(column) + " '" + text + "' contains a comma, quote or line break");
    return text;
}

std::string measured(double value, const char* column) {
    if (!std::isfinite(value)) fail(std::string(column) + " is not finite");
    return number(value);
}

// Reading the file

struct Line {
    const std::string& source;
    size_t number;

    [[noreturn]] void fail(const std::string& what) const {
        contour::fail(source + " line " + std::to_string(number) + ": " + what);
    }

    double real(const std::string& text, const char* column) const {
        double value = 0;
        const char* end = text.data() + text.size();
        auto result = std::from_chars(text.data(), end, value);
        if (text.empty() || result.ec != std::errc() || result.ptr != end)
            fail(std::string(column) + " '" + text + "' is not a number");
        if (!std::isfinite(value)) fail(std::string(column) + " is not finite");
        return value;
    }

    Edge edge(const std::string& text) const {
        if (text == "rise") return Edge::rise;
        if (text == "fall") return Edge::fall;
        fail("edge '" + text + "' is neither rise nor fall");
    }

    Criterion criterion(const std::string& text) const {
        if (text == "pushout") return Criterion::pushout;
        if (text == "disturbance") return Criterion::disturbance;
        fail("criterion '" + text + "' is neither pushout nor disturbance");
    }

    solver::Kind kind(const std::string& text) const {
        for (auto kind : {solver::Kind::endpoint, solver::Kind::traced, solver::Kind::corner, solver::Kind::picked})
            if (text == solver::to_string(kind)) return kind;
        fail("kind '" + text + "' is not endpoint, traced, corner or picked");
    }

    solver::Status status(const std::string& text) const {
        for (auto status : {solver::Status::complete, solver::Status::incomplete})
            if (text == solver::to_string(status)) return status;
        fail("status '" + text + "' is neither complete nor incomplete");
    }
};

std::vector<std::string> split(const std::string& text) {
    std::vector<std::string> fields;
    size_t start = 0;
    while (true) {
        size_t comma = text.find(',', start);
        fields.push_back(text.substr(start, comma - start));
        if (comma == std::string::npos) return fields;
        start = comma + 1;
    }
}

}  // namespace

std::string to_string(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

std::string to_string(Criterion criterion) {
    return criterion == Criterion::pushout ? "pushout" : "disturbance";
}

std::vector<Record> records(const TablePoint& point, const solver::Contour& contour,
                            const std::vector<Criterion>& binding) {
    std::string where = point.pin + " " + to_string(point.edge) + " at clock slew " +
                        number(point.clock_slew_ns) + " ns, data slew " + number(point.data_slew_ns) + " ns";
    if (contour.points.empty())
        fail("contour of " + where + " has no points" + (contour.reason.empty() ? "" : ": " + contour.reason));
    if (binding.size() != contour.points.size())
        fail("contour of " + where + " has " + std::to_string(contour.points.size()) + " points but " +
             std::to_string(binding.size()) + " binding criteria");

    std::vector<Record> rows;
    rows.reserve(contour.points.size());
    for (size_t i = 0; i < contour.points.size(); ++i) {
        const auto& at = contour.points[i];
        Record row;
        row.pin = point.pin;
        row.edge = point.edge;
        row.side_state = point.side_state;
        row.clock_slew_ns = point.clock_slew_ns;
        row.data_slew_ns = point.data_slew_ns;
        row.setup_ns = at.at.setup / kPsPerNs;
        row.hold_ns = at.at.hold / kPsPerNs;
        row.criterion = binding[i];
        // disturbance is a share of the swing and has no time unit
        row.value = binding[i] == Criterion::pushout ? at.value / kPsPerNs : at.value;
        row.kind = at.kind;
        row.status = contour.status;
        rows.push_back(row);
    }
    return rows;
}

std::string write_csv(const std::vector<std::string>& comment, const std::vector<Record>& records) {
    if (comment.empty()) fail("no comment lines to say how it was generated");
    if (records.empty()) fail("no rows to write");

    std::ostringstream out;
    for (const auto& text : comment) {
        if (text.find('\n') != std::string::npos || text.find('\r') != std::string::npos)
            fail("comment line contains a line break: " + text);
        out << "# " << text << "\n";
    }
    out << "# " << kValueNote << "\n";
    out << kHeader << "\n";

    for (const auto& row : records) {
        if (!std::isfinite(row.clock_slew_ns) || row.clock_slew_ns <= 0 || !std::isfinite(row.data_slew_ns) ||
            row.data_slew_ns <= 0)
            fail("row of " + row.pin + " has a table point slew that is not above zero");
        const bool pushout = row.criterion == Criterion::pushout;
        const std::string value = measured(row.value, pushout ? "value_ns" : "value_swing");
        out << field(row.pin, "pin", false) << ',' << to_string(row.edge) << ','
            << field(row.side_state, "side_state", true) << ',' << number(row.clock_slew_ns) << ','
            << number(row.data_slew_ns) << ',' << measured(row.setup_ns, "setup_ns") << ','
            << measured(row.hold_ns, "hold_ns") << ',' << to_string(row.criterion) << ','
            << (pushout ? value : "") << ',' << (pushout ? "" : value) << ','
            << solver::to_string(row.kind) << ',' << solver::to_string(row.status) << ',';
        const bool picked = row.kind == solver::Kind::picked;
        if (picked != row.window_excess_ns.has_value())
            fail("row of " + row.pin + (picked ? " is picked without" : " is not picked but has") + " a window excess");
        out << (picked ? measured(*row.window_excess_ns, "window_excess_ns") : "") << "\n";
    }
    return out.str();
}

void write_csv_file(const std::string& path, const std::vector<std::string>& comment,
                    const std::vector<Record>& records) {
    std::string text = write_csv(comment, records);
    std::string partial = path + ".partial";
    {
        std::ofstream out(partial, std::ios::binary | std::ios::trunc);
        if (!out) fail("cannot open " + partial + " for writing");
        out << text;
        out.close();
        if (!out) fail("writing " + partial + " failed");
    }
    std::error_code error;
    std::filesystem::rename(partial, path, error);
    if (error) fail("cannot rename " + partial + " to " + path + ": " + error.message());
}

File read_csv(std::istream& in, const std::string& source) {
    File file;
    std::string text;
    size_t count = 0;
    bool header = false;

    while (std::getline(in, text)) {
        Line at{source, ++count};
        if (!text.empty() && text.back() == '\r') text.pop_back();

        // Comments before the header
        if (!header) {
            if (!text.empty() && text[0] == '#') {
                file.comment.push_back(text.compare(0, 2, "# ") == 0 ? text.substr(2) : text.substr(1));
                continue;
            }
            if (text != kHeader) at.fail("expected the header '" + std::string(kHeader) + "', got '" + text + "'");
            header = true;
            continue;
        }

        auto fields = split(text);
        if (fields.size() < kColumns)
            at.fail("missing column: " + std::to_string(fields.size()) + " of " + std::to_string(kColumns));
        if (fields.size() > kColumns)
            at.fail("extra column: " + std::to_string(fields.size()) + " of " + std::to_string(kColumns));

        Record row;
        if (fields[0].empty()) at.fail("pin is empty");
        row.pin = fields[0];
        row.edge = at.edge(fields[1]);
        row.side_state = fields[2];
        row.clock_slew_ns = at.real(fields[3], "clock_slew_ns");
        row.data_slew_ns = at.real(fields[4], "data_slew_ns");
        if (row.clock_slew_ns <= 0 || row.data_slew_ns <= 0) at.fail("table point slew is not above zero");
        row.setup_ns = at.real(fields[5], "setup_ns");
        row.hold_ns = at.real(fields[6], "hold_ns");
        row.criterion = at.criterion(fields[7]);
        if (row.criterion == Criterion::pushout) {
            if (!fields[9].empty()) at.fail("value_swing '" + fields[9] + "' is set on a pushout row");
            row.value = at.real(fields[8], "value_ns");
        } else {
            if (!fields[8].empty()) at.fail("value_ns '" + fields[8] + "' is set on a disturbance row");
            row.value = at.real(fields[9], "value_swing");
        }
        row.kind = at.kind(fields[10]);
        row.status = at.status(fields[11]);
        if (row.kind == solver::Kind::picked)
            row.window_excess_ns = at.real(fields[12], "window_excess_ns");
        else if (!fields[12].empty())
            at.fail("window_excess_ns '" + fields[12] + "' is set on a row that is not picked");
        file.records.push_back(row);
    }
    if (in.bad()) fail(source + ": read error");
    if (!header) fail(source + ": no header line");
    if (file.records.empty()) fail(source + ": no rows");
    return file;
}

File read_csv_file(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) fail("cannot open " + path);
    return read_csv(in, path);
}

}  // namespace zoset::contour
