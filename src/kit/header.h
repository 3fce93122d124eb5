#pragma once

#include <optional>
#include <string>
#include <vector>

#include "kit/liberty_parser.h"
#include "model/library.h"

namespace zoset::kit {

// Index grid of one table; the values are never read
struct TableGrid {
    std::string name;           // cell_rise, rise_constraint, ...
    std::string template_name;  // scalar has no index
    std::vector<double> index_1;
    std::vector<double> index_2;
};

// Attributes left out of the kit group are empty strings
struct TimingGrid {
    std::string related_pin;
    std::string timing_type;
    std::string timing_sense;
    std::string when;
    std::vector<TableGrid> tables;
};

struct PinGrid {
    std::string name;
    std::string direction;
    double max_transition = 0;   // 0 when the pin has none
    double max_capacitance = 0;
    std::vector<TimingGrid> timings;
};

struct CellGrid {
    std::string name;
    std::vector<PinGrid> pins;

    const PinGrid& pin(const std::string& name) const;
};

struct KitHeader {
    std::string path;
    model::Header header;  // conditions holds the default operating conditions
    double nom_process = 0;
    double nom_voltage = 0;
    double nom_temperature = 0;
    std::string default_operating_conditions;  // empty when the kit names none
    std::string driver_model;                  // empty when the kit names none
    std::vector<model::OperatingConditions> corners;
};

// $PDK_ROOT, throws when it is unset or empty
std::string pdk_root();

// Kit Liberty file of one library and corner; throws when $PDK_ROOT, the library or the file is missing
std::string kit_liberty_path(const std::string& library, const std::string& corner);

// Folder of a library's Liberty files under $PDK_ROOT; throws for an unknown library
std::string kit_liberty_folder(const std::string& library);

// Full kit cell name (sky130_fd_sc_hdll__dfrtp_2); throws for an unknown library
std::string kit_cell_name(const std::string& library, const std::string& cell);

KitHeader read_header(const std::string& path);
KitHeader read_header(const Group& root, const std::string& path);

// cell is the name as the file spells it
CellGrid read_cell_grid(const std::string& path, const std::string& cell);

// Grid of a cell in a parsed library that kept its lu_table_template groups; empty when absent
std::optional<CellGrid> find_cell_grid(const Group& root, const std::string& path, const std::string& cell);

}  // namespace zoset::kit
