#include "job/job.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <tuple>

#include <nlohmann/json.hpp>

#include "deck/template.h"
#include "delay/tables.h"
#include "error.h"
#include "inventory/inventory.h"
#include "solver/pick.h"

namespace zoset::job {

using nlohmann::json;

namespace {

const kit::TableGrid& table(const kit::PinGrid& pin, const std::string& related, const std::string& type,
                            const std::string& name)
{
    for (const auto& timing : pin.timings)
        if (timing.related_pin == related && timing.timing_type == type)
            for (const auto& grid : timing.tables)
                if (grid.name == name)
                    return grid;
    throw Error("kit has no " + name + " table for pin " + pin.name + " related to " + related + " (" + type + ")");
}

// Equal up to the kit's printed digits
bool same_index(const std::vector<double>& a, const std::vector<double>& b)
{
    if (a.size() != b.size())
        return false;
    for (size_t i = 0; i < a.size(); ++i)
        if (std::abs(a[i] - b[i]) > 1e-6 * std::max(std::abs(a[i]), std::abs(b[i])))
            return false;
    return true;
}

double share(double percent, const std::string& what)
{
    if (!(percent > 0 && percent < 100))
        throw Error("kit threshold " + what + " is not a percentage");
    return percent / 100;
}

json contour_json(const solver::Contour& contour)
{
    json points = json::array();
    for (const auto& point : contour.points)
        points.push_back({point.at.setup, point.at.hold, point.value, solver::to_string(point.kind)});
    return points;
}

json step_json(const measure::StepCheck& step)
{
    json probes = json::array();
    for (const auto& probe : step.probes)
        probes.push_back({{"name", probe.name},
                          {"setup_ps", probe.at.setup},
                          {"hold_ps", probe.at.hold},
                          {"first_error_ps", probe.first_error},
                          {"error_ps", probe.error}});
    json noisy = json::array();
    for (const auto& [rejected, spread] : step.noisy)
        noisy.push_back({{"step_ps", rejected * 1e12}, {"noise_ps", spread}});
    return {{"held_error_ps", step.held_error}, {"at_reference", step.at_reference}, {"probes", probes},
            {"noise_ps", step.noise}, {"noisy_steps", noisy}};
}

// Worker spending by purpose
json split_json(const std::map<std::string, measure::Tally>& split)
{
    json out = json::object();
    for (const auto& [purpose, tally] : split)
        out[purpose] = {{"evaluations", tally.evaluations},
                        {"simulations", tally.simulations},
                        {"cpu_seconds", tally.cpu_seconds}};
    return out;
}

void log(const std::string& line)
{
    std::cerr << line << std::endl;
}

// Entries each state gave
json state_counts(const cell::Description& cell,
                  const std::map<std::pair<double, double>, measure::Slowest>& picked,
                  const std::vector<double>& slews, const std::vector<double>& loads)
{
    const auto& states = measure::async_states();
    std::map<std::string, int> delay, transition;
    for (const auto& state : states)
        delay[measure::state_name(cell, state)] = transition[measure::state_name(cell, state)] = 0;
    for (double slew : slews)
        for (double load : loads) {
            auto found = picked.find({slew, load});
            if (found == picked.end())
                throw Error("no state readings at " + std::to_string(slew) + " ns, " + std::to_string(load) + " pF");
            ++delay[measure::state_name(cell, states.at(found->second.delay_state))];
            ++transition[measure::state_name(cell, states.at(found->second.transition_state))];
        }
    return {{"delay", delay}, {"transition", transition}};
}

}  // namespace

std::string inventory_path(const std::string& root, const std::string& path)
{
    return path.empty() ? root + "/build/inventory/inventory.json" : path;
}

std::string models_path()
{
    return kit::pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice";
}

Setup prepare(const Spec& spec)
{
    Setup setup;
    setup.cell = cell::load(spec.root + "/cells/" + spec.cell + ".cell");
    if (std::find(setup.cell.libraries.begin(), setup.cell.libraries.end(), spec.library) ==
        setup.cell.libraries.end())
        throw Error(spec.cell + " is not planned for " + spec.library);
    if (spec.rule != "stable-window" && spec.rule != "independent")
        throw Error("pair rule '" + spec.rule + "' is neither stable-window nor independent");

    // Kit header and grids
    auto kit = inventory::load(inventory_path(spec.root, spec.inventory));
    kit.corner(spec.library, spec.corner);
    if (!kit.library(spec.library).cell(spec.cell).planned)
        throw Error(spec.cell + " is not built in " + spec.library + " by the inventory's plan");
    setup.kit = kit.header(spec.library);
    std::string full_name = kit::kit_cell_name(spec.library, spec.cell);
    setup.grid = kit.grid(spec.library, spec.cell);

    // Kit thresholds
    const auto& header = setup.kit.header;
    if (header.input_threshold_pct_rise != header.input_threshold_pct_fall ||
        header.slew_lower_threshold_pct_rise != header.slew_lower_threshold_pct_fall ||
        header.slew_upper_threshold_pct_rise != header.slew_upper_threshold_pct_fall)
        throw Error("kit thresholds differ between rise and fall; only equal ones are built");
    setup.levels.input = share(header.input_threshold_pct_rise, "input");
    setup.levels.output_rise = share(header.output_threshold_pct_rise, "output rise");
    setup.levels.output_fall = share(header.output_threshold_pct_fall, "output fall");
    setup.levels.slew_lower = share(header.slew_lower_threshold_pct_rise, "slew lower");
    setup.levels.slew_upper = share(header.slew_upper_threshold_pct_rise, "slew upper");
    setup.levels.derate = header.slew_derate_from_library;

    // Constraint and delay grids
    const auto& arc = setup.cell.constraints.front();
    const auto& constraint = table(setup.grid.pin(arc.pin), setup.cell.clock, arc.setup_type, "rise_constraint");
    setup.clock_slews = constraint.index_1;
    setup.data_slews = constraint.index_2;
    const cell::DelayArc* delay_arc = nullptr;
    for (const auto& arc : setup.cell.delays)
        if (!delay_arc && cell::is_edge_arc(arc.timing_type))
            delay_arc = &arc;
    if (!delay_arc)
        throw Error(spec.cell + " has no clock-to-output delay arc to give the delay grid");
    const auto& delay = table(setup.grid.pin(delay_arc->to), delay_arc->from, delay_arc->timing_type, "cell_rise");
    setup.delay_slews = delay.index_1;
    setup.delay_loads = delay.index_2;
    if (setup.clock_slews.empty() || setup.data_slews.empty() || setup.delay_slews.size() < 2 ||
        setup.delay_loads.size() < 2)
        throw Error("kit grids of " + full_name + " are incomplete");

    // A clear or preset arc is measured on the clock arc's grid, which must be the kit's grid of it
    for (const auto& arc : setup.cell.delays) {
        if (!cell::is_async_arc(arc.timing_type))
            continue;
        const auto& own = table(setup.grid.pin(arc.to), arc.from, arc.timing_type,
                                arc.timing_type == "clear" ? "cell_fall" : "cell_rise");
        if (!same_index(own.index_1, setup.delay_slews) || !same_index(own.index_2, setup.delay_loads))
            throw Error("kit grid of the " + arc.from + " to " + arc.to + " " + arc.timing_type + " arc of " +
                        full_name + " differs from that of " + delay_arc->from + " to " + delay_arc->to);
    }

    // Bench configuration
    auto& bench = setup.bench;
    bench.cell = setup.cell;
    bench.subcircuit = full_name;
    bench.netlist = spec.netlist.empty() ? spec.root + "/build/netlists/" + spec.library + "/" + full_name + ".spice"
                                         : spec.netlist;
    bench.models = models_path();
    bench.corner = measure::parse_corner(spec.corner);
    bench.levels = setup.levels;
    bench.run_folder = spec.run_folder.empty()
                           ? spec.root + "/build/runs/" + spec.library + "/" + spec.corner + "/" + spec.cell
                           : spec.run_folder;
    bench.load_pf = setup.delay_loads.front();
    std::filesystem::create_directories(bench.run_folder);
    return setup;
}

void enter(const std::string& folder)
{
    // Run each worker in its own folder, because BSIM4 writes its card check into the current one
    std::filesystem::create_directories(folder);
    std::filesystem::current_path(folder);
}

std::pair<size_t, size_t> parse_grid_point(const std::string& text)
{
    static const std::regex pattern("([0-9]{1,3})-([0-9]{1,3})");
    std::smatch match;
    if (!std::regex_match(text, match, pattern))
        throw Error("grid point '" + text + "' is not CLOCK-DATA indices, for example 2-0");
    return {std::stoul(match[1]), std::stoul(match[2])};
}

std::string grid_point_name(std::pair<size_t, size_t> point)
{
    return std::to_string(point.first) + "-" + std::to_string(point.second);
}

std::string points_fragment(const std::string& root, const std::string& jobs_path, const std::string& inventory)
{
    std::istringstream lines(deck::read_file(jobs_path));
    std::string line, text;
    int count = 0;
    for (int number = 1; std::getline(lines, line); ++number) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        Spec spec;
        spec.root = root;
        spec.inventory = inventory;
        std::string rest;
        if (!(fields >> spec.library >> spec.corner >> spec.cell >> spec.rule) || (fields >> rest))
            throw Error(jobs_path + ":" + std::to_string(number) + ": expected LIBRARY CORNER CELL RULE, got '" +
                        line + "'");
        Setup setup = prepare(spec);
        text += "POINTS." + spec.library + "." + spec.corner + "." + spec.cell + " :=";
        for (auto point : grid_points(spec, setup))
            text += " " + grid_point_name(point);
        text += "\n";
        ++count;
    }
    if (count == 0)
        throw Error(jobs_path + " lists no job");
    return "# Generated by zoset points from " + jobs_path + " and the kit inventory; do not edit.\n" + text;
}

std::vector<std::pair<size_t, size_t>> grid_points(const Spec& spec, const Setup& setup)
{
    std::vector<std::pair<size_t, size_t>> points;
    if (spec.grid_point) {
        auto [i, j] = *spec.grid_point;
        if (i >= setup.clock_slews.size() || j >= setup.data_slews.size())
            throw Error("grid point " + grid_point_name({i, j}) + " is outside the " +
                        std::to_string(setup.clock_slews.size()) + " by " + std::to_string(setup.data_slews.size()) +
                        " constraint grid");
        points.push_back({i, j});
        return points;
    }
    for (size_t i = 0; i < setup.clock_slews.size(); ++i)
        for (size_t j = 0; j < setup.data_slews.size(); ++j)
            points.push_back({i, j});
    return points;
}

std::string point_result_path(const std::string& folder, const std::string& cell, bool rise,
                              std::pair<size_t, size_t> point)
{
    return folder + "/" + cell + ".constraints-" + (rise ? "rise" : "fall") + "." + grid_point_name(point) + ".json";
}

json read_point_result(const std::string& path, const Spec& spec, const std::string& reading_code)
{
    try {
        json part = json::parse(deck::read_file(path));
        const std::pair<const char*, const std::string*> wanted[] = {
            {"library", &spec.library}, {"corner", &spec.corner}, {"cell", &spec.cell},
            {"rule", &spec.rule},       {"reading_code", &reading_code}};
        for (const auto& [key, value] : wanted)
            if (!part.contains(key) || part.at(key) != *value)
                throw Error(path + ": " + key + " is not " + *value);
        return part;
    } catch (const json::exception& error) {
        throw Error(path + ": " + error.what());
    }
}

std::vector<std::pair<double, double>> constraint_points(const Spec& spec, const Setup& setup)
{
    if (spec.grid_point && !spec.points.empty())
        throw Error("a grid point and a list of slews were both given");
    std::vector<std::pair<double, double>> slews = spec.points;
    if (slews.empty())
        for (auto [i, j] : grid_points(spec, setup))
            slews.push_back({setup.clock_slews[i], setup.data_slews[j]});
    for (const auto& [clock_slew, data_slew] : slews)
        if (!(clock_slew > 0) || !(data_slew > 0))
            throw Error("slews must be positive, got clock " + std::to_string(clock_slew) + " and data " +
                        std::to_string(data_slew) + " ns");
    return slews;
}

void run_constraints(const Spec& spec, const std::vector<bool>& rising_edges, const std::string& out_path)
{
    run_constraint_group(spec, rising_edges, {}, out_path);
}

void run_constraint_group(const Spec& spec, const std::vector<bool>& rising_edges,
                          const std::vector<std::pair<size_t, size_t>>& group, const std::string& out)
{
    if (rising_edges.empty())
        throw Error("no data edge to characterise");
    if (!group.empty() && (spec.grid_point || !spec.points.empty()))
        throw Error("a group of grid points is given with another point or list of slews");
    Setup setup = prepare(spec);

    // Table points and result files
    std::vector<std::tuple<std::vector<std::pair<double, double>>, std::optional<std::pair<size_t, size_t>>,
                           std::string>>
        files;
    if (group.empty()) {
        files.emplace_back(constraint_points(spec, setup), spec.grid_point, out);
    } else {
        if (rising_edges.size() != 1)
            throw Error("a group of grid points is characterised for one data edge");
        for (auto point : group) {
            Spec one = spec;
            one.grid_point = point;
            files.emplace_back(constraint_points(one, setup), point,
                               point_result_path(out, spec.cell, rising_edges.front(), point));
        }
    }

    // One run folder per worker
    auto config = setup.bench;
    config.deck = spec.root + "/decks/constraint.sp";
    config.run_folder += rising_edges.size() == 1 ? (rising_edges.front() ? "/rise" : "/fall") : "/both";
    if (spec.grid_point)
        config.run_folder += "-" + grid_point_name(*spec.grid_point);
    else if (!group.empty())
        config.run_folder += "-" + grid_point_name(group.front()) + "-group";
    enter(config.run_folder);
    std::shared_ptr<cache::Store> store;
    if (!spec.cache_folder.empty())
        store = std::make_shared<cache::Store>(spec.cache_folder);
    measure::ConstraintBench bench(config, store);
    const double start_step = bench.max_step;

    measure::CoreSettings settings;
    settings.pushout = spec.pushout;
    settings.glitch = spec.glitch;
    measure::Core core(bench, settings);
    bool trace = spec.rule == "stable-window";
    auto rule = solver::pair_rule(spec.rule);

    // Spending per result file, the model load counted in the first
    std::map<std::string, measure::Tally> split_before;
    double cpu_before = 0;
    auto characterise = [&](const std::vector<std::pair<double, double>>& slews,
                            std::optional<std::pair<size_t, size_t>> grid_point, const std::string& out_path) {
    json points = json::array();
    for (const auto& arc : setup.cell.constraints) {
        for (bool rise : rising_edges) {
            for (const auto& [clock_slew, data_slew] : slews) {
                measure::Edge edge{rise, clock_slew, data_slew};
                std::string where = arc.pin + " " + (rise ? "rise" : "fall") + " clock " +
                                    std::to_string(clock_slew) + " data " + std::to_string(data_slew);

                // Time step of this point
                bench.max_step = start_step;
                auto step = core.choose_step(edge, trace);
                log(where + ": time step " + std::to_string(step.step * 1e12) + " ps; on the contour tq was " +
                    std::to_string(step.worst_first()) + " ps off a reference-step run at the held-large step and " +
                    std::to_string(step.worst()) + " ps at the chosen one");

                auto result = trace ? core.contour(edge, rule) : core.endpoints(edge);

                // Noise near the setup asymptote stops the job above its limit. Near the hold
                // asymptote readings can jump between simulator step sequences, so the spread
                // there is only recorded. The step check has already read the noise at this
                // point's step, unless it fell to the reference step.
                double noise = step.noise >= 0 ? step.noise
                                               : core.measure_noise(edge, measure::Core::noise_point(result.endpoints));
                double hold_end_spread = -1;
                if (result.traced && !result.contour.points.empty())
                    hold_end_spread = core.spread(edge, result.contour.points.back().at);
                log(where + ": reading noise " + std::to_string(noise) + " ps, spread near the hold asymptote " +
                    std::to_string(hold_end_spread) + " ps");

                // Settle check at the fastest slews of each cell and corner (DR-30)
                std::optional<measure::SettleCheck> settle;
                if (clock_slew == setup.clock_slews.front() && data_slew == setup.data_slews.front()) {
                    settle = core.settle_check(result);
                    log(where + ": settle check with a gap of " + std::to_string(settle->gap) + " ps and twice that: setup " +
                        std::to_string(settle->setup) + " and " + std::to_string(settle->setup_doubled) + " ps, tq " +
                        std::to_string(settle->tq) + " and " + std::to_string(settle->tq_doubled) + " ps");
                    // A miss is recorded and listed but not fatal, because lengthening the gap up to
                    // 8 ns did not bring the move under the limit (it grows about 0.1 ps per doubling)
                    if (!settle->passed(settings.settle_limit))
                        log(where + ": settle check missed: the setup endpoint moved " +
                            std::to_string(settle->setup_move()) + " ps and tq " + std::to_string(settle->tq_move()) +
                            " ps, against " + std::to_string(settings.settle_limit) + " ps");
                }

                json point = {
                    {"pin", arc.pin},
                    {"edge", rise ? "rise" : "fall"},
                    {"clock_slew_ns", clock_slew},
                    {"data_slew_ns", data_slew},
                    {"max_step_ps", step.step * 1e12},
                    {"step_check", step_json(step)},
                    {"noise_ps", noise},
                    {"hold_end_spread_ps", hold_end_spread},
                    {"held_ps", result.held},
                    {"tq_nominal_ps", result.tq_nominal},
                    {"target_ps", result.target},
                    {"setup_ps", result.endpoints.setup},
                    {"hold_ps", result.endpoints.hold},
                    {"setup_value_ps", result.setup_value},
                    {"hold_value_ps", result.hold_value},
                    {"traced", result.traced},
                    {"evaluations", result.evaluations},
                };
                if (result.traced) {
                    point["trace_step_ps"] = result.trace_step * 1e12;
                    point["trace_evaluations"] = result.trace_evaluations;
                    point["trace_fallback"] = result.trace_fallback;
                    point["status"] = solver::to_string(result.contour.status);
                    point["reason"] = result.contour.reason;
                    point["contour"] = contour_json(result.contour);
                    point["worst_disturbance"] = result.worst_disturbance;
                }
                if (result.picked)
                    point["picked"] = {result.picked->setup, result.picked->hold};
                if (settle)
                    point["settle"] = {{"gap_ps", settle->gap},
                                       {"setup_ps", {settle->setup, settle->setup_doubled}},
                                       {"tq_ps", {settle->tq, settle->tq_doubled}},
                                       {"limit_ps", settings.settle_limit},
                                       {"passed", settle->passed(settings.settle_limit)}};
                if (result.pair)
                    point["pair"] = {{"value_ps", result.pair->value},
                                     {"window_excess_ps", result.pair->excess},
                                     {"corner_ps", {result.pair->corner.setup, result.pair->corner.hold}},
                                     {"crossing_ps", {result.pair->crossing.setup, result.pair->crossing.hold}},
                                     {"evaluations", result.pair->evaluations}};
                if (!result.pick_error.empty())
                    point["reason"] = result.pick_error;
                if (!result.picked && !trace)
                    point["picked"] = {result.endpoints.setup, result.endpoints.hold};
                points.push_back(point);
                log(where + ": setup " + std::to_string(result.endpoints.setup) + " hold " +
                    std::to_string(result.endpoints.hold) + " ps, " + std::to_string(result.evaluations) +
                    " evaluations" +
                    (result.traced ? ", " + solver::to_string(result.contour.status) + " contour of " +
                                         std::to_string(result.contour.points.size()) + " points"
                                   : ""));
            }
        }
    }

    std::map<std::string, measure::Tally> spent = bench.split;
    for (auto& [purpose, tally] : spent) {
        const measure::Tally before = split_before.count(purpose) ? split_before.at(purpose) : measure::Tally{};
        tally.evaluations -= before.evaluations;
        tally.simulations -= before.simulations;
        tally.cpu_seconds -= before.cpu_seconds;
    }
    const double cpu_now = measure::cpu_now();
    json out = {
        {"generator", "zoset characterise --part constraints"},
        {"reading_code", measure::reading_code()},
        {"library", spec.library},
        {"corner", spec.corner},
        {"cell", spec.cell},
        {"rule", spec.rule},
        {"pushout", spec.pushout},
        {"glitch", spec.glitch},
        {"load_pf", config.load_pf},
        {"evaluations", bench.evaluations},
        {"simulations", bench.simulations},
        {"cache_hits", bench.cache_hits},
        {"reruns", bench.reruns},
        {"points", points},
        {"split", split_json(spent)},
        {"cpu_seconds", cpu_now - cpu_before},
    };
    if (grid_point)
        out["grid_point"] = {grid_point->first, grid_point->second};
    deck::write_file(out_path, out.dump(1) + "\n");
    split_before = bench.split;
    cpu_before = cpu_now;
    };

    for (const auto& [slews, grid_point, path] : files)
        characterise(slews, grid_point, path);
}

void run_reference_check(const Spec& spec, const std::string& out_path)
{
    if (!spec.grid_point)
        throw Error("the reference check reads one grid point; give --point");
    Setup setup = prepare(spec);
    auto slews = constraint_points(spec, setup);
    auto config = setup.bench;
    config.deck = spec.root + "/decks/constraint.sp";
    config.run_folder += "/reference-" + grid_point_name(*spec.grid_point);
    enter(config.run_folder);
    measure::ConstraintBench bench(config, nullptr);
    const double start_step = bench.max_step;
    measure::CoreSettings settings;
    measure::Core core(bench, settings);
    const std::vector<double> steps = {1e-12, 0.5e-12, 0.25e-12};
    json edges = json::array();
    for (bool rise : {true, false}) {
        const auto& [clock_slew, data_slew] = slews.front();
        measure::Edge edge{rise, clock_slew, data_slew};
        bench.max_step = start_step;
        json probes = json::array();
        for (const auto& reading : core.reference_check(edge, steps))
            probes.push_back({{"name", reading.name},
                              {"setup_ps", reading.at.setup},
                              {"hold_ps", reading.at.hold},
                              {"tq_ps", reading.tq}});
        edges.push_back({{"edge", rise ? "rise" : "fall"},
                         {"clock_slew_ns", clock_slew},
                         {"data_slew_ns", data_slew},
                         {"probes", probes}});
        log(std::string(rise ? "rise" : "fall") + ": read " + std::to_string(probes.size()) + " points");
    }
    json steps_ps = json::array();
    for (double step : steps)
        steps_ps.push_back(step * 1e12);
    json out = {
        {"generator", "zoset characterise --part reference-check"},
        {"library", spec.library},
        {"corner", spec.corner},
        {"cell", spec.cell},
        {"grid_point", {spec.grid_point->first, spec.grid_point->second}},
        {"steps_ps", steps_ps},
        {"edges", edges},
        {"split", split_json(bench.split)},
        {"cpu_seconds", measure::cpu_now()},
    };
    deck::write_file(out_path, out.dump(1) + "\n");
}

void run_delays(const Spec& spec, const std::string& out_path)
{
    Setup setup = prepare(spec);
    auto config = setup.bench;
    config.deck = spec.root + "/decks/delay.sp";
    config.run_folder += "/delays";
    enter(config.run_folder);
    std::string currents, voltages;
    for (const auto& side : setup.cell.side) {
        currents += (currents.empty() ? "" : " ") + std::string("i(V") + side.pin + ")";
        voltages += (voltages.empty() ? "" : " ") + std::string("v(") + side.pin + ")";
    }
    config.extra["side_currents"] = currents;
    config.extra["side_voltages"] = voltages;
    measure::DelayBench bench(config);

    // Time step, checked at the smallest slew and load where the output edge is sharpest. It
    // halves from the bench's own until the reading lies within a quarter of the arc bound of a
    // 1 ps run, and past five halvings 1 ps is taken.
    auto choose_step = [&](const measure::DelayPoint& point, const std::string& pin) {
        for (int halvings = 0;; ++halvings) {
            if (halvings > 5) {
                bench.max_step = 1e-12;
                return 0.0;
            }
            double error = bench.step_error(point, 1e-12, 0.05, 2e-12, pin);
            if (error <= 0.25)
                return error;
            bench.max_step /= 2;
        }
    };
    double step_error = choose_step({true, setup.delay_slews.front(), setup.delay_loads.front()}, "");
    log("delay time step " + std::to_string(bench.max_step * 1e12) + " ps, " + std::to_string(step_error) +
        " of the arc bound from a 1 ps run");
    const double clock_step = bench.max_step;

    // Refined kit grid
    delay::Bound bound;
    bound.share = 0.025;
    bound.absolute = 0.001;
    json arcs = json::array();
    for (const auto& arc : setup.cell.delays) {
        // A clear arc drives only the output's fall and a preset arc only its rise. Its time
        // step is checked at its own sharpest point in every one of the four states, against
        // the same bound.
        bool async = cell::is_async_arc(arc.timing_type);
        std::vector<bool> edges = {true, false};
        double arc_step_error = 0;
        if (async) {
            edges = {arc.timing_type == "preset"};
            arc_step_error = choose_step({edges.front(), setup.delay_slews.front(), setup.delay_loads.front()},
                                         arc.from);
            log(arc.from + " to " + arc.to + " " + arc.timing_type + ": " + std::to_string(arc_step_error) +
                " of the arc bound from a 1 ps run");
        }
        json tables;
        json slowest_states;
        for (bool rise : edges) {
            // A clear or preset entry is the slowest of its four states, delay and transition each
            std::map<std::pair<double, double>, measure::Slowest> picked;
            delay::Measure measure = [&](double slew, double load) {
                if (!async) {
                    auto reading = bench.read({rise, slew, load});
                    return delay::Entry{reading.delay * 1e9, reading.transition * 1e9};
                }
                auto worst = measure::slowest(bench.read_async_states(arc.from, {rise, slew, load}));
                picked[{slew, load}] = worst;
                return delay::Entry{worst.reading.delay * 1e9, worst.reading.transition * 1e9};
            };
            auto refined = delay::refine(measure, setup.delay_slews, setup.delay_loads, bound, 2);
            if (async)
                slowest_states = state_counts(setup.cell, picked, refined.delay.index_1, refined.delay.index_2);
            log(arc.from + " to " + arc.to + (rise ? " rise" : " fall") + ": " +
                std::to_string(refined.delay.index_1.size()) + " by " + std::to_string(refined.delay.index_2.size()) +
                " grid, worst centre miss " + std::to_string(refined.worst_share) + " of half the arc bound");
            json entry = {
                {"index_1", refined.delay.index_1},
                {"index_2", refined.delay.index_2},
                {"delay", refined.delay.values},
                {"transition", refined.transition.values},
                {"added_slews", refined.added_slews},
                {"added_loads", refined.added_loads},
                {"runs", refined.runs},
                {"worst_centre_share", refined.worst_share},
            };
            tables[rise ? "rise" : "fall"] = entry;
        }
        json arc_json = {{"from", arc.from}, {"to", arc.to}, {"timing_type", arc.timing_type}, {"tables", tables}};
        if (async) {
            arc_json["max_step_ps"] = bench.max_step * 1e12;
            arc_json["step_error_share"] = arc_step_error;
            arc_json["slowest_states"] = slowest_states;
        }
        arcs.push_back(arc_json);
    }

    // Pin capacitance at middle slew
    double slew = setup.delay_slews[setup.delay_slews.size() / 2];
    auto clock = bench.clock_capacitance(slew);
    auto data = bench.data_capacitance(slew);
    json capacitance = {
        {setup.cell.clock, {{"rise", clock.rise}, {"fall", clock.fall}}},
        {setup.cell.constraints.front().pin, {{"rise", data.rise}, {"fall", data.fall}}},
    };
    for (const auto& side : setup.cell.side) {
        auto reading = bench.side_capacitance(side.pin, slew);
        capacitance[side.pin] = {{"rise", reading.rise}, {"fall", reading.fall}};
    }

    json out = {
        {"generator", "zoset characterise --part delays"},
        {"library", spec.library},
        {"corner", spec.corner},
        {"cell", spec.cell},
        {"max_step_ps", clock_step * 1e12},
        {"step_error_share", step_error},
        {"capacitance_slew_ns", slew},
        {"simulations", bench.simulations},
        {"reruns", bench.reruns},
        {"cpu_seconds", measure::cpu_now()},
        {"arcs", arcs},
        {"capacitance", capacitance},
        {"max_transition_ns", setup.delay_slews.back()},
        {"max_capacitance_pf", setup.delay_loads.back()},
    };
    deck::write_file(out_path, out.dump(1) + "\n");
}

}  // namespace zoset::job
