#pragma once

#include <map>
#include <string>
#include <vector>

namespace zoset::cell {

struct ConstraintArc {
    std::string pin;
    std::string setup_type;  // setup_rising
    std::string hold_type;   // hold_rising
};

struct DelayArc {
    std::string from;
    std::string to;
    std::string timing_type;  // rising_edge or falling_edge from the clock, clear or preset from a side pin
};

// Edge arcs run from the clock; clear and preset arcs from a side pin leaving its level
bool is_edge_arc(const std::string& timing_type);
bool is_async_arc(const std::string& timing_type);

struct SidePin {
    std::string pin;
    bool high = true;
};

// One cell's sensitisation, from cells/CELL.cell
struct Description {
    std::string name;                    // dfrtp_2, without the library prefix
    std::vector<std::string> libraries;  // where the cell is characterised
    std::string kind;                    // flip-flop
    std::vector<std::string> ports;      // subcircuit order
    std::vector<std::string> power;      // VPWR VPB
    std::vector<std::string> ground;     // VGND VNB
    std::string clock;
    bool clock_rise = true;              // reference edge of the clock
    std::string output;
    std::string state = "IQ";
    std::string state_negated = "IQ_N";
    std::map<std::string, std::string> ff;        // clocked_on, next_state, clear, preset
    std::map<std::string, std::string> functions; // output pin to function
    std::vector<SidePin> side;
    std::vector<ConstraintArc> constraints;
    std::vector<DelayArc> delays;

    std::vector<std::string> inputs() const;  // ports that are neither supply nor output
    bool is_supply(const std::string& port) const;
    const SidePin* side_pin(const std::string& pin) const;  // null unless a side pin
};

Description parse(const std::string& text, const std::string& origin);
Description load(const std::string& path);

}  // namespace zoset::cell
