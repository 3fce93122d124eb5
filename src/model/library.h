#pragma once

#include <map>
#include <string>
#include <vector>

namespace zoset::model {

// Lookup table in library units (ns, pF). values[i][j] belongs to index_1[i], index_2[j]
struct Table {
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<std::vector<double>> values;
};

// setup_rising or hold_rising group of one constrained pin; rise is the data pin rising
struct ConstraintGroup {
    std::string related_pin;
    std::string timing_type;
    Table rise_constraint;  // index_1 related_pin_transition, index_2 constrained_pin_transition
    Table fall_constraint;
};

struct DelayGroup {
    std::string related_pin;
    std::string timing_type;   // rising_edge, clear, combinational
    std::string timing_sense;  // empty for an edge arc
    std::string when;          // empty when every side state is allowed
    Table cell_rise;           // index_1 input_net_transition, index_2 total_output_net_capacitance
    Table cell_fall;
    Table rise_transition;
    Table fall_transition;
};

struct Pin {
    std::string name;
    std::string direction;  // input, output
    bool clock = false;
    double capacitance = 0;       // pF, inputs only
    double rise_capacitance = 0;
    double fall_capacitance = 0;
    double max_transition = 0;    // ns, 0 leaves it out
    double max_capacitance = 0;   // pF, outputs, 0 leaves it out
    std::string function;         // outputs
    std::string related_power_pin = "VPWR";
    std::string related_ground_pin = "VGND";
    std::vector<ConstraintGroup> constraints;
    std::vector<DelayGroup> delays;
};

struct PgPin {
    std::string name;
    std::string pg_type;       // primary_power, primary_ground, nwell, pwell
    std::string voltage_name;
};

// ff or latch group
struct Sequential {
    std::string kind;  // ff, latch
    std::string state = "IQ";
    std::string state_negated = "IQ_N";
    std::string clocked_on;   // ff
    std::string next_state;   // ff
    std::string enable;       // latch
    std::string data_in;      // latch
    std::string clear;
    std::string preset;
};

struct Cell {
    std::string name;
    double area = 0;  // um2
    std::vector<PgPin> pg_pins;
    Sequential sequential;
    std::vector<Pin> pins;
};

struct OperatingConditions {
    std::string name;
    double process = 0;
    double voltage = 0;
    double temperature = 0;
};

// Header values taken from the kit library of the same cell library. Nothing has a default, so a value
// the inventory did not supply fails the writer's checks.
struct Header {
    std::string name;
    std::string time_unit;
    std::string voltage_unit;
    std::string current_unit;
    std::string pulling_resistance_unit;
    std::string leakage_power_unit;
    double capacitive_load_unit = 0;  // of pf
    double input_threshold_pct_rise = 0;
    double input_threshold_pct_fall = 0;
    double output_threshold_pct_rise = 0;
    double output_threshold_pct_fall = 0;
    double slew_lower_threshold_pct_rise = 0;
    double slew_lower_threshold_pct_fall = 0;
    double slew_upper_threshold_pct_rise = 0;
    double slew_upper_threshold_pct_fall = 0;
    double slew_derate_from_library = 0;
    double default_max_transition = 0;
    OperatingConditions conditions;
    std::map<std::string, double> voltage_map;  // VPWR 1.6, VGND 0, ...
};

// The eight threshold attributes of a header, by their Liberty names
struct Threshold {
    const char* name;
    double Header::*field;
};
inline constexpr Threshold thresholds[] = {
    {"input_threshold_pct_rise", &Header::input_threshold_pct_rise},
    {"input_threshold_pct_fall", &Header::input_threshold_pct_fall},
    {"output_threshold_pct_rise", &Header::output_threshold_pct_rise},
    {"output_threshold_pct_fall", &Header::output_threshold_pct_fall},
    {"slew_lower_threshold_pct_rise", &Header::slew_lower_threshold_pct_rise},
    {"slew_lower_threshold_pct_fall", &Header::slew_lower_threshold_pct_fall},
    {"slew_upper_threshold_pct_rise", &Header::slew_upper_threshold_pct_rise},
    {"slew_upper_threshold_pct_fall", &Header::slew_upper_threshold_pct_fall},
};

struct Library {
    Header header;
    std::vector<std::string> comment;  // generator, command and run, one line each
    std::vector<Cell> cells;
};

}  // namespace zoset::model
