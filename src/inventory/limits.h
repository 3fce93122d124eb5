#pragma once

#include <string>
#include <vector>

namespace zoset::inventory {

// A corner of the specification's locked limits
struct LockedCorner {
    std::string name;     // tt_025C_1v60
    std::string process;  // tt
    double vdd = 0;
    double temperature = 0;
    std::string role;     // delivered or comparison
    std::string library;  // sky130_fd_sc_hd
    std::string source;   // the limits file
    int line = 0;
};

// Kit library of a signoff kit name (sky130hd); throws for a kit this project does not read
std::string kit_library(const std::string& kit);

// [[corner]] entries of one locked limits file; role is delivered or comparison
std::vector<LockedCorner> read_locked_corners(const std::string& path, const std::string& role);

}  // namespace zoset::inventory
