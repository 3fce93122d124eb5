#pragma once

#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "kit/header.h"
#include "measure/bench.h"
#include "measure/core.h"

namespace zoset::job {

struct Spec {
    std::string library;  // sky130_fd_sc_hdll
    std::string corner;   // tt_025C_1v60
    std::string cell;     // dfrtp_2
    std::string rule;     // stable-window or independent
    std::string root = ".";       // project root: cells/, decks/, build/
    std::string netlist;          // default build/netlists/LIBRARY/LIBRARY__CELL.spice
    std::string run_folder;       // default build/runs/LIBRARY/CORNER/CELL
    std::string inventory;        // default build/inventory/inventory.json
    std::vector<std::pair<double, double>> points;  // (clock, data) slews in ns; empty: the kit's grid
    std::optional<std::pair<size_t, size_t>> grid_point;  // (clock, data) index of one kit grid point
    std::string cache_folder;     // empty: no cache
    double pushout = 0.10;
    double glitch = 0.10;
};

// Everything a job takes from the kit and the cell description
struct Setup {
    cell::Description cell;
    kit::KitHeader kit;
    kit::CellGrid grid;
    measure::Levels levels;
    std::vector<double> clock_slews;  // constraint index_1, ns
    std::vector<double> data_slews;   // constraint index_2, ns
    std::vector<double> delay_slews;  // ns
    std::vector<double> delay_loads;  // pF
    measure::BenchConfig bench;       // without the deck
};

Setup prepare(const Spec& spec);

// Makes a folder the current one; every path a worker uses after this is absolute
void enter(const std::string& folder);

// Runs every constraint table point of the given data edges and writes PATH as JSON
// Index of one constraint grid point as CLOCK-DATA, for example 2-0
std::pair<size_t, size_t> parse_grid_point(const std::string& text);
std::string grid_point_name(std::pair<size_t, size_t> point);

// Make variables naming every constraint grid point of each job of a job list, one
// POINTS.LIBRARY.CORNER.CELL line per job, so that make runs a worker per point
std::string points_fragment(const std::string& root, const std::string& jobs_path, const std::string& inventory);

// Index pairs of a job's constraint grid points: the one asked for, checked against the
// grid, or every one
std::vector<std::pair<size_t, size_t>> grid_points(const Spec& spec, const Setup& setup);

// Result file of one grid point and data edge, as make names it
std::string point_result_path(const std::string& folder, const std::string& cell, bool rise,
                              std::pair<size_t, size_t> point);

// Reads a point's result file, refusing one of another library, corner, cell, rule or
// reading code
nlohmann::json read_point_result(const std::string& path, const Spec& spec, const std::string& reading_code);

// Table points of a constraint job: one grid point, the slews asked for, or the whole grid
std::vector<std::pair<double, double>> constraint_points(const Spec& spec, const Setup& setup);

void run_constraints(const Spec& spec, const std::vector<bool>& rising_edges, const std::string& out_path);

// Several grid points of one data edge in one worker, which loads its models and deck once;
// each point's result goes to its own file in FOLDER, as point_result_path names it, with the
// evaluations and CPU seconds spent on it (the model load in the first)
void run_constraint_group(const Spec& spec, const std::vector<bool>& rising_edges,
                          const std::vector<std::pair<size_t, size_t>>& group, const std::string& folder);

// Convergence of the step check's reference step at one grid point, both data edges: tq at the
// step check's points read at 1, 0.5 and 0.25 ps, written to PATH as JSON
void run_reference_check(const Spec& spec, const std::string& out_path);

// Runs the delay tables and pin capacitances and writes PATH as JSON
void run_delays(const Spec& spec, const std::string& out_path);

std::string models_path();

// The inventory's output, build/inventory/inventory.json under root unless a path is given
std::string inventory_path(const std::string& root, const std::string& path);

}  // namespace zoset::job
