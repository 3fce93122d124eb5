#include <sys/resource.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "check/playback.h"
#include "contour/csv.h"
#include "deck/template.h"
#include "error.h"
#include "job/assemble.h"
#include "job/job.h"
#include "inventory/inventory.h"
#include "kit/header.h"
#include "liberty/writer.h"
#include "netlist/cdl.h"
#include "spice/session.h"

namespace {

const char* usage = R"(usage: zoset COMMAND [--option value ...]

  netlist       --library L --cell C [--out FILE]
  characterise  --library L --corner K --cell C --rule stable-window|independent
                --part constraints|constraints-rise|constraints-fall|delays|reference-check
                [--out FILE] [--cache DIR] [--pushout 0.10] [--glitch 0.10] [--inventory FILE]
                [--points CLOCK:DATA,...]   slews in ns instead of the kit's constraint grid
                [--point I-J]               one point of the kit's constraint grid, by index
                [--group I-J,I-J,...]       several grid points in one worker, one data edge;
                                            --out is then the folder of their result files
  library       --library L --corner K --cells C1,C2 --rule R --results DIR --out FILE
                [--contours FILE] [--run NAME] [--inventory FILE]   FILE holds {cell}, one file per cell
  playback      --library L --corner K --cell C --rule R --liberty FILE [--contours FILE] --out FILE
                --results DIR [--inventory FILE] [--point I-J]
  bench         --library L --corner K --cell C [--slews 0.01,1.5] [--inventory FILE]
  bench --window yes --library L --corner K --cell C [--slew 1.5] [--edge fall]
                the windowed fine step candidate against the checked step, at one table point
  points        --jobs FILE --out FILE [--inventory FILE]   make variables of every grid point
  inventory     [--out build/inventory/inventory.json] [--doc FILE] [--plan cells/plan.txt]
                [--delivered signoff/hd.limits.toml,signoff/hdll.limits.toml]
                [--comparison signoff/hd-kit.limits.toml,signoff/hdll-kit.limits.toml]

--inventory defaults to build/inventory/inventory.json under the project root.
)";

using Options = std::map<std::string, std::string>;

Options parse(int argc, char** argv, int first)
{
    Options options;
    for (int i = first; i < argc; i += 2) {
        std::string key = argv[i];
        if (key.compare(0, 2, "--") != 0 || i + 1 >= argc)
            throw zoset::Error("expected --option value, got '" + key + "'");
        options[key.substr(2)] = argv[i + 1];
    }
    return options;
}

std::string take(Options& options, const std::string& key, const std::string& fallback = "\x01")
{
    auto found = options.find(key);
    if (found == options.end()) {
        if (fallback == "\x01")
            throw zoset::Error("--" + key + " is required");
        return fallback;
    }
    std::string value = found->second;
    options.erase(found);
    return value;
}

double number(const std::string& text, const std::string& key)
{
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || used == 0)
        throw zoset::Error("--" + key + " needs a number, got '" + text + "'");
    return value;
}

void finish(const Options& options)
{
    if (!options.empty())
        throw zoset::Error("unknown option --" + options.begin()->first);
}

std::vector<std::string> split(const std::string& text)
{
    std::vector<std::string> items;
    std::string item;
    std::istringstream stream(text);
    while (std::getline(stream, item, ','))
        if (!item.empty())
            items.push_back(item);
    return items;
}

std::string join(const std::vector<std::string>& items)
{
    std::string out;
    for (const auto& item : items)
        out += (out.empty() ? "" : ", ") + item;
    return out;
}

double cpu_seconds()
{
    rusage usage{};
    getrusage(RUSAGE_SELF, &usage);
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

double peak_memory_mb()
{
    rusage usage{};
    getrusage(RUSAGE_SELF, &usage);
    return usage.ru_maxrss / 1024.0;
}

// Workers change into their run folder, so every path they are given is made absolute
std::string absolute(const std::string& path)
{
    return path.empty() ? path : std::filesystem::absolute(path).lexically_normal().string();
}

zoset::job::Spec job_spec(Options& options)
{
    zoset::job::Spec spec;
    spec.root = absolute(".");
    spec.library = take(options, "library");
    spec.corner = take(options, "corner");
    spec.cell = take(options, "cell");
    spec.rule = take(options, "rule");
    spec.cache_folder = absolute(take(options, "cache", ""));
    spec.pushout = number(take(options, "pushout", "0.10"), "pushout");
    spec.glitch = number(take(options, "glitch", "0.10"), "glitch");
    spec.inventory = absolute(take(options, "inventory", ""));
    return spec;
}

int netlist(Options options)
{
    std::string library = take(options, "library");
    std::string cell = take(options, "cell");
    std::string out = take(options, "out", "build/netlists/" + library + "/" + zoset::kit::kit_cell_name(library, cell) + ".spice");
    finish(options);
    if (library != "sky130_fd_sc_hdll")
        throw zoset::Error("netlist conversion is built for sky130_fd_sc_hdll only, not " + library);
    std::string cdl = zoset::kit::pdk_root() + "/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl";
    zoset::deck::write_file(out, zoset::netlist::convert_cdl(cdl, zoset::kit::kit_cell_name(library, cell)));
    return 0;
}

int characterise(Options options)
{
    auto spec = job_spec(options);
    std::string part = take(options, "part");
    for (const auto& item : split(take(options, "points", ""))) {
        size_t colon = item.find(':');
        if (colon == std::string::npos)
            throw zoset::Error("--points takes CLOCK:DATA slews in ns, got '" + item + "'");
        spec.points.push_back({number(item.substr(0, colon), "points"), number(item.substr(colon + 1), "points")});
    }
    std::string point = take(options, "point", "");
    if (!point.empty())
        spec.grid_point = zoset::job::parse_grid_point(point);
    std::vector<std::pair<size_t, size_t>> group;
    for (const auto& item : split(take(options, "group", "")))
        group.push_back(zoset::job::parse_grid_point(item));
    std::string out = absolute(take(options, "out", "build/results/" + spec.library + "/" + spec.corner + "/" +
                                                        spec.cell + "." + part + ".json"));
    finish(options);
    if (!group.empty()) {
        if (part != "constraints-rise" && part != "constraints-fall")
            throw zoset::Error("--group takes --part constraints-rise or constraints-fall, not '" + part + "'");
        zoset::job::run_constraint_group(spec, {part == "constraints-rise"}, group, out);
        return 0;
    }
    if (part == "constraints")
        zoset::job::run_constraints(spec, {true, false}, out);
    else if (part == "constraints-rise")
        zoset::job::run_constraints(spec, {true}, out);
    else if (part == "constraints-fall")
        zoset::job::run_constraints(spec, {false}, out);
    else if (part == "delays")
        zoset::job::run_delays(spec, out);
    else if (part == "reference-check")
        zoset::job::run_reference_check(spec, out);
    else
        throw zoset::Error("--part is constraints, constraints-rise, constraints-fall, delays or reference-check, not '" +
                           part + "'");
    return 0;
}

int library(Options options)
{
    zoset::job::LibrarySpec spec;
    spec.library = take(options, "library");
    spec.corner = take(options, "corner");
    spec.cells = split(take(options, "cells"));
    spec.rule = take(options, "rule");
    spec.results = take(options, "results");
    spec.run = take(options, "run", "local");
    spec.inventory = absolute(take(options, "inventory", ""));
    std::string out = take(options, "out");
    std::string contours = take(options, "contours", "");
    finish(options);
    if (spec.cells.empty())
        throw zoset::Error("--cells names no cell");

    auto assembled = zoset::job::assemble(spec);
    for (const auto& omission : assembled.omitted)
        std::cerr << "left out: " << omission.cell << " at " << spec.corner << ": " << omission.reason << "\n";
    std::string omitted_path = out + ".omitted";
    std::ostringstream omitted;
    for (const auto& omission : assembled.omitted)
        omitted << omission.cell << " " << spec.corner << " " << omission.reason << "\n";
    zoset::deck::write_file(omitted_path, omitted.str());
    if (assembled.library.cells.empty())
        throw zoset::Error("every cell of " + spec.library + " " + spec.corner + " was left out");

    // Contours first, so that a library on disk always has its contour files, one per cell
    if (!contours.empty()) {
        if (contours.find("{cell}") == std::string::npos)
            throw zoset::Error("--contours " + contours + " has no {cell} for the cell's name");
        std::vector<std::string> comment = {
            "Generated by zoset library from zoset characterise results; do not edit.",
            "Command: zoset library --library " + spec.library + " --corner " + spec.corner + " --rule " + spec.rule,
            "Run: " + spec.run,
            "Offsets in ns between 50% points. A row's setup constrains its data edge and its hold the returning edge.",
        };
        for (const auto& cell : spec.cells) {
            if (std::none_of(assembled.library.cells.begin(), assembled.library.cells.end(),
                             [&](const auto& written) { return written.name == zoset::kit::kit_cell_name(spec.library, cell); }))
                continue;
            auto rows = assembled.contours.find(cell);
            if (rows == assembled.contours.end() || rows->second.empty())
                throw zoset::Error("no contour rows for " + cell);
            std::string path = contours;
            path.replace(path.find("{cell}"), 6, cell);
            std::filesystem::create_directories(std::filesystem::path(path).parent_path());
            zoset::contour::write_csv_file(path, comment, rows->second);
        }
    }
    zoset::liberty::write_file(out, assembled.library);
    return 0;
}

int playback(Options options)
{
    auto spec = job_spec(options);
    std::string point = take(options, "point", "");
    if (!point.empty())
        spec.grid_point = zoset::job::parse_grid_point(point);
    std::string liberty = absolute(take(options, "liberty"));
    std::string contours = absolute(take(options, "contours", ""));
    std::string results = absolute(take(options, "results"));
    std::string out = absolute(take(options, "out"));
    finish(options);
    if (spec.rule == "stable-window" && contours.empty())
        throw zoset::Error("playback of a delivered library needs --contours");
    auto result = zoset::check::playback(spec, liberty, contours, results);
    std::string text = zoset::check::report(result, spec);
    text += "# cpu_seconds " + std::to_string(cpu_seconds()) + ", model load included\n";
    zoset::deck::write_file(out, text);
    std::cout << spec.library << " " << spec.corner << " " << spec.cell << ": " << result.checks.size()
              << " points played back, " << result.failures << " failed, worst error "
              << result.worst_share * 100 << "% of its bound\n";
    return result.failures == 0 ? 0 : 1;
}

// Library, corner and cell of a bench run, which reads endpoints only
zoset::job::Spec bench_spec(Options& options)
{
    zoset::job::Spec spec;
    spec.root = absolute(".");
    spec.library = take(options, "library");
    spec.corner = take(options, "corner");
    spec.cell = take(options, "cell");
    spec.rule = "independent";
    spec.inventory = absolute(take(options, "inventory", ""));
    return spec;
}

// The windowed fine step candidate (DR-21): the constraint deck with a source whose PWL has a
// corner every `fine` seconds from the start of the earlier of the reference edge and the data
// edge to the output's target time,
// each corner a breakpoint, and the coarse step outside. Without a window the source is flat.
class WindowBench : public zoset::measure::ConstraintBench {
public:
    WindowBench(zoset::measure::BenchConfig config) : ConstraintBench(std::move(config), nullptr) {}
    double fine = 0;        // s, breakpoint spacing; 0 for no window
    double window_end = 0;  // s after the reference edge

protected:
    zoset::measure::Reading simulate(double setup, double hold, double step_limit) override
    {
        std::vector<double> points = {0, 0};
        if (fine > 0) {
            const double reference = reference_time(setup);
            const double from = reference - std::max(clock_ramp() / 2, setup + data_ramp() / 2);
            const double to = reference + window_end;
            int corners = static_cast<int>(std::ceil((to - from) / fine));
            for (int k = 0; k <= corners; ++k)
                points.insert(points.end(), {from + k * fine, k % 2 ? 1e-6 : 0.0});
        }
        points.insert(points.end(), {1, 0});
        zoset::spice::Session::instance().alter_pwl("vwindow", points);
        return ConstraintBench::simulate(setup, hold, step_limit);
    }
};

// At one table point and data edge: CPU seconds per evaluation at the checked step against the
// windowed candidate, and the periodic error of the candidate, read at offsets an eighth of a
// breakpoint period apart over two periods near the setup endpoint
int window_bench(Options options)
{
    zoset::job::Spec spec = bench_spec(options);
    const double slew = number(take(options, "slew", "1.5"), "slew");
    const bool rise = take(options, "edge", "fall") == "rise";
    take(options, "window");
    finish(options);

    auto setup = zoset::job::prepare(spec);
    auto config = setup.bench;
    config.deck = spec.root + "/decks/constraint-window.sp";
    config.run_folder += "/window";
    zoset::job::enter(config.run_folder);
    WindowBench bench(config);
    zoset::measure::CoreSettings settings;
    settings.trace_step = 0;
    zoset::measure::Core core(bench, settings);
    zoset::measure::Edge edge{rise, slew, slew};
    const double coarse = bench.max_step;
    auto step = core.choose_step(edge, false);
    auto point = core.endpoints(edge);
    const double fine = step.step;
    bench.window_end = point.target * 1e-12;

    const double ps = 1e-12;
    std::vector<double> offsets;
    for (int k = 0; k <= 16; ++k)
        offsets.push_back(point.endpoints.setup + 2 + k * fine / ps / 8);
    auto read_all = [&](bool windowed, std::vector<double>& tq) {
        bench.fine = windowed ? fine : 0;
        bench.max_step = windowed ? coarse : fine;
        const double start = cpu_seconds();
        for (double offset : offsets) {
            auto reading = bench.read(offset * ps, point.held * ps);
            if (!reading.crossed)
                throw zoset::Error("window bench: no output crossing at setup " + std::to_string(offset) + " ps");
            tq.push_back(reading.tq / ps);
        }
        return (cpu_seconds() - start) / offsets.size();
    };
    std::vector<double> fixed_tq, window_tq;
    const double fixed_seconds = read_all(false, fixed_tq);
    const double window_seconds = read_all(true, window_tq);
    double mean = 0;
    for (size_t k = 0; k < offsets.size(); ++k)
        mean += (window_tq[k] - fixed_tq[k]) / offsets.size();
    double spread = 0, largest = 0;
    for (size_t k = 0; k < offsets.size(); ++k) {
        spread = std::max(spread, std::abs(window_tq[k] - fixed_tq[k] - mean));
        largest = std::max(largest, std::abs(window_tq[k] - fixed_tq[k]));
    }
    std::cout << "window " << spec.library << " " << spec.corner << " " << spec.cell << " " << (rise ? "rise" : "fall")
              << " slew " << slew << " step_ps " << fine / ps << " window_ps "
              << (bench.window_end + std::max(bench.clock_ramp() / 2, offsets.front() * ps + bench.data_ramp() / 2)) / ps
              << " fixed_seconds " << fixed_seconds << " window_seconds " << window_seconds << " readings "
              << offsets.size() << " periodic_ps " << spread << " largest_ps " << largest << "\n";
    return 0;
}

// Seconds per evaluation at table points, from the endpoint searches of each at the step its
// check chose, and seconds per traced contour: CPU time of this process, without the cache
int bench(Options options)
{
    zoset::job::Spec spec = bench_spec(options);
    std::vector<double> slews;
    for (const auto& item : split(take(options, "slews", "0.01,1.5")))
        slews.push_back(number(item, "slews"));
    finish(options);

    auto setup = zoset::job::prepare(spec);
    auto config = setup.bench;
    config.deck = spec.root + "/decks/constraint.sp";
    config.run_folder += "/bench";
    zoset::job::enter(config.run_folder);
    double load_start = cpu_seconds();
    zoset::measure::ConstraintBench constraint(config, nullptr);
    double load = cpu_seconds() - load_start;
    zoset::measure::Core core(constraint, {});
    // Endpoints alone at the checked step, so that seconds per evaluation are those of that step
    zoset::measure::CoreSettings single_step;
    single_step.trace_step = 0;
    zoset::measure::Core endpoint_core(constraint, single_step);
    std::cout << "library " << spec.library << "\ncorner " << spec.corner << "\ncell " << spec.cell << "\n";
    std::cout << "load_seconds " << load << "\n";
    for (double slew : slews) {
        for (bool rise : {true, false}) {
            zoset::measure::Edge edge{rise, slew, slew};
            constraint.max_step = 50e-12;
            double check_start = cpu_seconds();
            auto step = endpoint_core.choose_step(edge);
            double check_seconds = cpu_seconds() - check_start;
            int before = constraint.evaluations;
            double start = cpu_seconds();
            endpoint_core.endpoints(edge);
            double seconds = cpu_seconds() - start;
            int count = constraint.evaluations - before;
            std::cout << "evaluation_seconds " << (rise ? "rise" : "fall") << " " << slew << " " << seconds / count
                      << " over " << count << " at step " << step.step * 1e12 << " ps, step check " << check_seconds
                      << " s\n";
        }
    }
    for (double slew : slews) {
        zoset::measure::Edge edge{true, slew, slew};
        constraint.max_step = 50e-12;
        auto step = core.choose_step(edge);
        int before = constraint.evaluations;
        double start = cpu_seconds();
        auto result = core.contour(edge, zoset::solver::PairRule::stable_window);
        double seconds = cpu_seconds() - start;
        std::cout << "contour_seconds rise " << slew << " " << seconds << " over " << constraint.evaluations - before
                  << " evaluations, " << result.contour.points.size() << " points, "
                  << zoset::solver::to_string(result.contour.status) << " at step " << step.step * 1e12 << " ps\n";
    }
    std::cout << "peak_memory_mb " << peak_memory_mb() << "\n";
    return 0;
}

int points(Options options)
{
    std::string jobs = take(options, "jobs");
    std::string out = take(options, "out");
    std::string inventory = absolute(take(options, "inventory", ""));
    finish(options);
    zoset::deck::write_file(out, zoset::job::points_fragment(absolute("."), jobs, inventory));
    return 0;
}

// Headers, corners and grids of both kit libraries, checked against the locked corners
int inventory(Options options)
{
    namespace inventory = zoset::inventory;
    inventory::Input input;
    input.kit_root = zoset::kit::pdk_root();
    input.folders = inventory::kit_folders(input.kit_root);
    input.plan = inventory::read_plan(take(options, "plan", "cells/plan.txt"));
    for (const char* role : {"delivered", "comparison"}) {
        std::string fallback = std::string(role) == "delivered"
                                   ? "signoff/hd.limits.toml,signoff/hdll.limits.toml"
                                   : "signoff/hd-kit.limits.toml,signoff/hdll-kit.limits.toml";
        for (const auto& path : split(take(options, role, fallback)))
            for (const auto& corner : inventory::read_locked_corners(path, role))
                input.locked.push_back(corner);
    }
    std::string out = take(options, "out", "build/inventory/inventory.json");
    std::string doc = take(options, "doc", "");
    finish(options);

    auto result = inventory::take(input);
    inventory::write_json(result, out);
    if (!doc.empty())
        zoset::deck::write_file(doc, inventory::document(result, "make inventory"));

    // Summary
    for (const auto& library : result.libraries) {
        const auto& header = library.reference().header;
        std::cout << library.library << ": " << library.files.size() << " files, " << library.corners().size()
                  << " corners, derate " << header.header.slew_derate_from_library << ", thresholds "
                  << header.header.input_threshold_pct_rise << "/" << header.header.slew_lower_threshold_pct_rise
                  << "/" << header.header.slew_upper_threshold_pct_rise << ", reference "
                  << library.reference_corner << "\n";
        for (const auto& cell : library.cells)
            std::cout << "  " << cell.cell << (cell.present ? " present" : " absent")
                      << (cell.planned ? ", built" : ", not built") << "\n";
    }
    for (const auto& entry : result.locked)
        std::cout << "locked " << entry.corner.role << " " << entry.corner.library << " " << entry.corner.name
                  << ": shipped by "
                  << (entry.shipped_by.empty() ? std::string("neither kit") : join(entry.shipped_by)) << "\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::cerr << usage;
        return 2;
    }
    std::string command = argv[1];
    try {
        Options options = parse(argc, argv, 2);
        if (command == "netlist")
            return netlist(options);
        if (command == "characterise")
            return characterise(options);
        if (command == "library")
            return library(options);
        if (command == "playback")
            return playback(options);
        if (command == "bench" && argc > 2 && std::string(argv[2]) == "--window")
            return window_bench(parse(argc, argv, 2));
        if (command == "bench")
            return bench(options);
        if (command == "inventory")
            return inventory(options);
        if (command == "points")
            return points(options);
        std::cerr << usage;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "zoset " << command << ": " << error.what() << "\n";
        return 1;
    }
}
