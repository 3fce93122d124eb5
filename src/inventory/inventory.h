#pragma once

#include <string>
#include <vector>

#include "inventory/limits.h"
#include "kit/header.h"

namespace zoset::inventory {

// Liberty folder of one kit library
struct KitFolder {
    std::string library;  // sky130_fd_sc_hd
    std::string folder;   // absolute
};

// A cell of the plan and the libraries it is built in; none means reported only
struct PlannedCell {
    std::string cell;  // dfrtp_2
    std::vector<std::string> libraries;
    int line = 0;
};

struct KitFile {
    std::string file;     // base name
    std::string corner;   // tt_025C_1v80
    std::string variant;  // ccsnoise, or empty
    kit::KitHeader header;
};

struct CellEntry {
    std::string cell;  // dfrtp_2
    bool planned = false;
    bool present = false;
    kit::CellGrid grid;                        // at the reference corner
    std::vector<std::string> grids_differ_at;  // "FILE: arcs and axes" where a file's grids differ
};

struct LibraryInventory {
    std::string library;
    std::string folder;            // as written in reports, under $PDK_ROOT
    std::string reference_corner;  // header and grids for the written libraries
    std::vector<KitFile> files;    // in file name order
    std::vector<CellEntry> cells;  // in plan order

    std::vector<std::string> corners() const;  // distinct, in file order
    const KitFile& reference() const;
    const CellEntry& cell(const std::string& name) const;
};

struct ShippedCorner {
    LockedCorner corner;
    std::vector<std::string> shipped_by;  // libraries with a file at this corner
};

struct Inventory {
    std::vector<LibraryInventory> libraries;
    std::vector<ShippedCorner> locked;

    const LibraryInventory& library(const std::string& name) const;

    // Header of the written libraries: the reference corner's, which every file of the library shares
    kit::KitHeader header(const std::string& library) const;
    kit::CellGrid grid(const std::string& library, const std::string& cell) const;

    // The locked corner of a library, throws when the inventory did not confirm it
    const LockedCorner& corner(const std::string& library, const std::string& name) const;
};

struct Input {
    std::string kit_root;  // shown as $PDK_ROOT in folder names
    std::vector<KitFolder> folders;
    std::vector<PlannedCell> plan;
    std::vector<LockedCorner> locked;
};

// Both sky130 standard-cell libraries under a kit root
std::vector<KitFolder> kit_folders(const std::string& kit_root);

std::vector<PlannedCell> read_plan(const std::string& path);

// Lowest and highest temperature of a new corner, in C
constexpr double lowest_temperature = -40;
constexpr double highest_temperature = 125;

Inventory take(const Input& input);

void write_json(const Inventory& inventory, const std::string& path);
Inventory load(const std::string& path);

// Generated reStructuredText of the corner, header, cell and grid tables
std::string document(const Inventory& inventory, const std::string& command);

}  // namespace zoset::inventory
