#pragma once

#include <string>
#include <vector>

#include "kit/header.h"
#include "measure/bench.h"
#include "measure/core.h"

namespace zoset::job {

struct Spec {
    std::string library;  // sky130_fd_sc_hdll
    std::string corner;   // tt_025C_1v60
    std::string cell;     // dfrtp_2
    std::string rule;     // min-window or independent
    std::string root = ".";       // project root: cells/, decks/, build/
    std::string netlist;          // default build/netlists/LIBRARY/LIBRARY__CELL.spice
    std::string run_folder;       // default build/runs/LIBRARY/CORNER/CELL
    std::string inventory;        // default build/inventory/inventory.json
    std::vector<std::pair<double, double>> points;  // (clock, data) slews in ns; empty: the kit's grid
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
void run_constraints(const Spec& spec, const std::vector<bool>& rising_edges, const std::string& out_path);

// Runs the delay tables and pin capacitances and writes PATH as JSON
void run_delays(const Spec& spec, const std::string& out_path);

std::string models_path();

// The inventory's output, build/inventory/inventory.json under root unless a path is given
std::string inventory_path(const std::string& root, const std::string& path);

}  // namespace zoset::job
