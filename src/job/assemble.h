#pragma once

#include <map>
#include <string>
#include <vector>

#include "measure/bench.h"

#include "contour/csv.h"
#include "model/library.h"

namespace zoset::job {

struct LibrarySpec {
    std::string library;  // sky130_fd_sc_hdll
    std::string corner;
    std::vector<std::string> cells;
    std::string rule;             // stable-window or independent
    std::string results;          // folder of CELL.constraints-EDGE.I-J.json and CELL.delays.json
    std::string root = ".";
    std::string run;              // names the run in generated files
    std::string inventory;        // default build/inventory/inventory.json
    std::string reading_code = measure::reading_code();  // results made by other code are refused
};

// A cell left out of the library, with the reason
struct Omission {
    std::string cell;
    std::string reason;
};

struct Assembled {
    model::Library library;
    std::map<std::string, std::vector<contour::Record>> contours;  // per cell, as in spec.cells; delivered corners only
    std::vector<Omission> omitted;
};

// Builds one Liberty library of a corner from its job results
Assembled assemble(const LibrarySpec& spec);

// Library and file names of a corner
std::string library_name(const std::string& library, const std::string& corner);

}  // namespace zoset::job
