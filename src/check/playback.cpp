#include "check/playback.h"

#include <cmath>
#include <cstdio>
#include <sstream>

#include <nlohmann/json.hpp>

#include "contour/csv.h"
#include "deck/template.h"
#include "error.h"
#include "kit/liberty_parser.h"

namespace zoset::check {

namespace {

constexpr double ps = 1e-12;

std::vector<double> numbers(const std::string& text, const std::string& where)
{
    std::vector<double> values;
    std::string item;
    std::istringstream stream(text);
    while (std::getline(stream, item, ',')) {
        size_t used = 0;
        double value = 0;
        try {
            value = std::stod(item, &used);
        } catch (const std::exception&) {
            throw Error(where + ": '" + item + "' is not a number");
        }
        for (size_t k = used; k < item.size(); ++k)
            if (!std::isspace(static_cast<unsigned char>(item[k])))
                throw Error(where + ": '" + item + "' is not a number");
        values.push_back(value);
    }
    if (values.empty())
        throw Error(where + ": empty list");
    return values;
}

model::Table table_of(const kit::Group& group, const std::string& where)
{
    model::Table table;
    auto single = [&](const char* name) {
        const auto* attribute = group.attribute(name);
        if (!attribute || attribute->values.size() != 1)
            throw Error(where + ": " + name + " missing");
        return numbers(attribute->values[0], where + " " + name);
    };
    table.index_1 = single("index_1");
    table.index_2 = single("index_2");
    const auto* values = group.attribute("values");
    if (!values || values->values.size() != table.index_1.size())
        throw Error(where + ": values do not match index_1");
    for (const auto& row : values->values) {
        table.values.push_back(numbers(row, where + " values"));
        if (table.values.back().size() != table.index_2.size())
            throw Error(where + ": a row does not match index_2");
    }
    return table;
}

size_t find(const std::vector<double>& index, double value, const std::string& where)
{
    for (size_t i = 0; i < index.size(); ++i)
        if (std::abs(index[i] - value) <= 1e-9)
            return i;
    throw Error(where + ": " + std::to_string(value) + " is not in the written index");
}

std::string fixed(double value, int digits = 2)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.*f", digits, value);
    return buffer;
}

}  // namespace

double playback_bound(double target_ps)
{
    if (!(target_ps > 0) || !std::isfinite(target_ps))
        throw Error("playback target must be a positive time");
    return std::max(0.05 * target_ps, 2.0);
}

void judge(Check& check, double glitch)
{
    check.bound = playback_bound(check.target);
    if (!std::isfinite(check.tq) || !std::isfinite(check.disturbance))
        throw Error("playback reading at " + check.where + " is not a number");
    check.error = check.crossed ? std::abs(check.tq - check.target) : INFINITY;
    check.passed = check.crossed && check.final_ok && check.error <= check.bound && check.disturbance < glitch;
}

void add(PlaybackResult& result, const Check& check)
{
    result.worst_share = std::max(result.worst_share, check.error / check.bound);
    if (!check.passed)
        ++result.failures;
    result.checks.push_back(check);
}

WrittenConstraints read_written(const std::string& liberty_path, const std::string& cell, const std::string& pin,
                                const std::string& related_pin)
{
    kit::LibertyOptions options;
    options.keep_values = true;
    kit::Group root = kit::read_liberty(liberty_path, options);
    const kit::Group* found_cell = nullptr;
    for (const auto* candidate : root.children("cell"))
        if (!candidate->names.empty() && candidate->names[0] == cell)
            found_cell = candidate;
    if (!found_cell)
        throw Error(liberty_path + ": no cell " + cell);
    const kit::Group* found_pin = nullptr;
    for (const auto* candidate : found_cell->children("pin"))
        if (!candidate->names.empty() && candidate->names[0] == pin)
            found_pin = candidate;
    if (!found_pin)
        throw Error(liberty_path + ": cell " + cell + " has no pin " + pin);

    WrittenConstraints written;
    int found = 0;
    for (const auto* timing : found_pin->children("timing")) {
        const auto* related = timing->attribute("related_pin");
        const auto* type = timing->attribute("timing_type");
        if (!related || !type || related->values.empty() || type->values.empty() || related->values[0] != related_pin)
            continue;
        std::string kind = type->values[0];
        if (kind != "setup_rising" && kind != "hold_rising")
            continue;
        bool setup = kind == "setup_rising";
        for (const auto& group_item : timing->groups) {
            const auto* group = &group_item;
            std::string where = liberty_path + ": " + cell + " " + pin + " " + kind + " " + group->type;
            if (group->type == "rise_constraint")
                (setup ? written.setup_rise : written.hold_rise) = table_of(*group, where);
            else if (group->type == "fall_constraint")
                (setup ? written.setup_fall : written.hold_fall) = table_of(*group, where);
            else
                continue;
            ++found;
        }
    }
    if (found != 4)
        throw Error(liberty_path + ": " + cell + " " + pin + " has " + std::to_string(found) +
                    " of its four setup and hold tables");
    return written;
}

solver::Offsets written_pair(const WrittenConstraints& written, bool rise, double clock_slew, double data_slew,
                             const std::string& source)
{
    size_t i = find(written.setup_rise.index_1, clock_slew, source + " index_1");
    size_t j = find(written.setup_rise.index_2, data_slew, source + " index_2");
    const auto& setup_table = rise ? written.setup_rise : written.setup_fall;
    const auto& hold_table = rise ? written.hold_fall : written.hold_rise;
    for (const model::Table* table : {&setup_table, &hold_table})
        if (table->values.size() <= i || table->values[i].size() <= j)
            throw Error(source + ": a constraint table is smaller than its index");
    return {setup_table.values[i][j] * 1000, hold_table.values[i][j] * 1000};
}

double characterised_step(const job::Spec& spec, const std::string& results, bool rise,
                          std::pair<size_t, size_t> index)
{
    std::string path = job::point_result_path(results, spec.cell, rise, index);
    auto part = job::read_point_result(path, spec, measure::reading_code());
    try {
        double step = part.at("points").at(0).at("max_step_ps");
        if (!(step > 0))
            throw Error(path + ": time step is not positive");
        return step;
    } catch (const nlohmann::json::exception& error) {
        throw Error(path + ": " + error.what());
    }
}

PlaybackResult playback(const job::Spec& spec, const std::string& liberty_path, const std::string& contours_path,
                        const std::string& results)
{
    job::Setup setup = job::prepare(spec);
    auto config = setup.bench;
    config.deck = spec.root + "/decks/constraint.sp";
    config.run_folder += "/playback" + (spec.grid_point ? "-" + job::grid_point_name(*spec.grid_point) : "");
    job::enter(config.run_folder);
    measure::ConstraintBench bench(config, nullptr);
    bool delivered = spec.rule == "stable-window";

    auto indices = job::grid_points(spec, setup);

    contour::File contours;
    if (delivered)
        contours = contour::read_csv_file(contours_path);

    PlaybackResult result;
    for (const auto& arc : setup.cell.constraints) {
        auto written = read_written(liberty_path, setup.bench.subcircuit, arc.pin, setup.cell.clock);
        for (bool rise : {true, false}) {
            for (const auto& index : indices) {
                double clock_slew = setup.clock_slews[index.first];
                double data_slew = setup.data_slews[index.second];
                // Characterised time step
                measure::Edge edge{rise, clock_slew, data_slew};
                bench.max_step = characterised_step(spec, results, rise, index) * ps;
                bench.set_edge(edge);
                auto held = measure::find_held_large(bench);
                double target = (1 + spec.pushout) * held.tq / ps;
                bench.settle(held.offset, target * ps);
                std::string where = arc.pin + " " + (rise ? "rise" : "fall") + " clock " + fixed(clock_slew, 3) +
                                    " data " + fixed(data_slew, 3);

                auto check = [&](const std::string& what, double setup_ps, double hold_ps) {
                    auto reading = bench.read(setup_ps * ps, hold_ps * ps);
                    Check item;
                    item.what = what;
                    item.where = where;
                    item.setup = setup_ps;
                    item.hold = hold_ps;
                    item.crossed = reading.carried && reading.crossed;
                    item.final_ok = reading.final_ok;
                    item.tq = reading.tq / ps;
                    item.target = target;
                    item.disturbance = reading.disturbance;
                    judge(item, spec.glitch);
                    add(result, item);
                };

                const solver::Offsets pair = written_pair(written, rise, clock_slew, data_slew, liberty_path);
                const double pair_setup = pair.setup;
                const double pair_hold = pair.hold;

                if (!delivered) {
                    check("setup endpoint", pair_setup, held.offset / ps);
                    check("hold endpoint", held.offset / ps, pair_hold);
                    continue;
                }
                check("pair", pair_setup, pair_hold);

                // Contour points and midpoints
                std::vector<const contour::Record*> rows;
                for (const auto& record : contours.records)
                    if (record.pin == arc.pin && record.edge == (rise ? contour::Edge::rise : contour::Edge::fall) &&
                        std::abs(record.clock_slew_ns - clock_slew) < 1e-9 &&
                        std::abs(record.data_slew_ns - data_slew) < 1e-9 &&
                        (record.kind == solver::Kind::traced || record.kind == solver::Kind::corner))
                        rows.push_back(&record);
                if (rows.size() < 2)
                    throw Error(contours_path + ": " + where + " has fewer than two contour points");
                for (size_t k = 0; k < rows.size(); ++k) {
                    check("contour", rows[k]->setup_ns * 1000, rows[k]->hold_ns * 1000);
                    if (k + 1 < rows.size())
                        check("midpoint", (rows[k]->setup_ns + rows[k + 1]->setup_ns) * 500,
                              (rows[k]->hold_ns + rows[k + 1]->hold_ns) * 500);
                }
            }
        }
    }
    if (result.checks.empty())
        throw Error("playback of " + spec.cell + " found nothing to check");
    return result;
}

std::string report(const PlaybackResult& result, const job::Spec& spec)
{
    std::ostringstream text;
    text << "# Playback of " << spec.library << " " << spec.corner << " " << spec.cell << " (" << spec.rule << ")"
         << (spec.grid_point ? " at grid point " + job::grid_point_name(*spec.grid_point) : std::string())
         << ", generated by zoset playback\n";
    text << "# what, where, setup_ps, hold_ps, tq_ps, target_ps, error_ps, bound_ps, disturbance, verdict\n";
    for (const auto& check : result.checks)
        text << check.what << ", " << check.where << ", " << fixed(check.setup) << ", " << fixed(check.hold) << ", "
             << (check.crossed ? fixed(check.tq) : std::string("none")) << ", " << fixed(check.target) << ", "
             << (check.crossed ? fixed(check.error) : std::string("none")) << ", " << fixed(check.bound) << ", "
             << fixed(check.disturbance, 4) << ", " << (check.passed ? "pass" : "FAIL") << "\n";
    text << "# " << result.checks.size() << " points, " << result.failures << " failed, worst error "
         << fixed(result.worst_share * 100, 1) << "% of its bound\n";
    return text.str();
}

}  // namespace zoset::check
