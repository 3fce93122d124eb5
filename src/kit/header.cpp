#include "kit/header.h"

#include <cctype>
#include <cerrno>
#include <cstdlib>
#include <map>
#include <sstream>
#include <sys/stat.h>

#include "error.h"
#include "kit/liberty_parser.h"

namespace zoset::kit {

namespace {

struct KitLibrary {
    const char* name;
    const char* liberty_folder;  // under $PDK_ROOT
    const char* liberty_suffix;
};

const KitLibrary kit_libraries[] = {
    {"sky130_fd_sc_hdll", "sky130_fd_sc_hdll/nldm", ".lib.gz"},
    {"sky130_fd_sc_hd", "sky130A/libs.ref/sky130_fd_sc_hd/lib", ".lib"},
};

const KitLibrary& find_library(const std::string& library) {
    for (const KitLibrary& known : kit_libraries)
        if (library == known.name) return known;
    throw Error("unknown kit library '" + library + "' (known: sky130_fd_sc_hdll, sky130_fd_sc_hd)");
}

std::string shown(double value) {
    std::ostringstream text;
    text << value;
    return text.str();
}

bool is_file(const std::string& path) {
    struct stat info {};
    return stat(path.c_str(), &info) == 0 && S_ISREG(info.st_mode);
}

// Attribute lookup with the file and line in every message
class Reader {
public:
    explicit Reader(const std::string& path) : path_(path) {}

    const Attribute* find(const Group& group, const std::string& name) const {
        const Attribute* first = nullptr;
        for (const Attribute& item : group.attributes) {
            if (item.name != name) continue;
            if (first)
                fail_at(path_, item.line,
                        "attribute '" + name + "' appears twice (first at line " + std::to_string(first->line) + ")");
            first = &item;
        }
        return first;
    }

    const Attribute& require(const Group& group, const std::string& name) const {
        const Attribute* item = find(group, name);
        if (!item) fail_at(path_, group.line, "group '" + group.type + "' has no attribute '" + name + "'");
        return *item;
    }

    std::string text(const Attribute& item) const {
        if (item.complex || item.values.size() != 1)
            fail_at(path_, item.line, "attribute '" + item.name + "' must be written '" + item.name + " : value ;'");
        return item.values[0];
    }

    double number(const std::string& text, const Attribute& item) const {
        const char* begin = text.c_str();
        char* end = nullptr;
        errno = 0;
        double value = std::strtod(begin, &end);
        while (end && (*end == ' ' || *end == '\t')) ++end;
        if (end == begin || *end != '\0' || errno == ERANGE)
            fail_at(path_, item.line, "attribute '" + item.name + "' holds '" + text + "', which is not a number");
        return value;
    }

    double number(const Attribute& item) const { return number(text(item), item); }

    std::string optional_text(const Group& group, const std::string& name) const {
        const Attribute* item = find(group, name);
        return item ? text(*item) : std::string();
    }

    double optional_number(const Group& group, const std::string& name) const {
        const Attribute* item = find(group, name);
        return item ? number(*item) : 0.0;
    }

    // index_1("0.01, 0.5, 1.5"), also split over several strings
    std::vector<double> numbers(const Attribute& item) const {
        if (!item.complex)
            fail_at(path_, item.line, "attribute '" + item.name + "' must be written '" + item.name + "(\"...\");'");
        std::vector<double> list;
        for (const std::string& arg : item.values) {
            size_t pos = 0;
            while (pos < arg.size()) {
                size_t stop = arg.find(',', pos);
                if (stop == std::string::npos) stop = arg.size();
                std::string field = arg.substr(pos, stop - pos);
                size_t first = field.find_first_not_of(" \t");
                if (first == std::string::npos)
                    fail_at(path_, item.line, "attribute '" + item.name + "' has an empty entry");
                list.push_back(number(field.substr(first), item));
                pos = stop + 1;
            }
        }
        if (list.empty()) fail_at(path_, item.line, "attribute '" + item.name + "' is empty");
        return list;
    }

    const std::string& path() const { return path_; }

private:
    const std::string& path_;
};

double capacitance_in_pf(const Reader& reader, const Attribute& item) {
    if (!item.complex || item.values.size() != 2)
        fail_at(reader.path(), item.line, "capacitive_load_unit must be written capacitive_load_unit(1, \"pf\");");
    double scale = reader.number(item.values[0], item);
    std::string unit = item.values[1];
    for (char& c : unit) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (unit == "pf") return scale;
    if (unit == "ff") return scale * 1e-3;
    fail_at(reader.path(), item.line, "capacitive_load_unit has unit '" + item.values[1] + "', expected pf or ff");
}

void check_library(const Reader& reader, const Group& root) {
    if (root.type != "library" || root.names.size() != 1)
        fail_at(reader.path(), root.line, "the top-level group must be library(\"name\")");
}

TableGrid read_table(const Reader& reader, const Group& table, const std::map<std::string, const Group*>& templates) {
    TableGrid grid;
    grid.name = table.type;
    grid.template_name = table.names[0];

    // A table without its own index takes the template's
    const Group* base = nullptr;
    auto found = templates.find(grid.template_name);
    if (found != templates.end()) base = found->second;

    for (int axis = 1; axis <= 2; ++axis) {
        std::string name = "index_" + std::to_string(axis);
        std::vector<double>& index = axis == 1 ? grid.index_1 : grid.index_2;
        if (const Attribute* own = reader.find(table, name)) {
            index = reader.numbers(*own);
        } else if (base) {
            if (const Attribute* inherited = reader.find(*base, name)) index = reader.numbers(*inherited);
        }
    }
    if (grid.index_1.empty() && grid.template_name != "scalar")
        fail_at(reader.path(), table.line,
                "table '" + grid.name + "' has no index_1 of its own or from a template '" + grid.template_name + "'");
    return grid;
}

void add_pins(const Reader& reader, const Group& pin, const std::map<std::string, const Group*>& templates,
              std::vector<PinGrid>& pins) {
    PinGrid grid;
    grid.direction = reader.optional_text(pin, "direction");
    grid.max_transition = reader.optional_number(pin, "max_transition");
    grid.max_capacitance = reader.optional_number(pin, "max_capacitance");

    for (const Group* timing : pin.children("timing")) {
        TimingGrid arc;
        arc.related_pin = reader.optional_text(*timing, "related_pin");
        arc.timing_type = reader.optional_text(*timing, "timing_type");
        arc.timing_sense = reader.optional_text(*timing, "timing_sense");
        arc.when = reader.optional_text(*timing, "when");
        for (const Group& table : timing->groups)
            if (table.names.size() == 1) arc.tables.push_back(read_table(reader, table, templates));
        grid.timings.push_back(std::move(arc));
    }

    if (pin.names.empty()) fail_at(reader.path(), pin.line, "pin group without a name");
    for (const std::string& name : pin.names) {
        pins.push_back(grid);
        pins.back().name = name;
    }
}

}  // namespace

std::string pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw Error("PDK_ROOT is not set, so the sky130 kit cannot be found");
    return root;
}

const PinGrid& CellGrid::pin(const std::string& wanted) const {
    for (const PinGrid& item : pins)
        if (item.name == wanted) return item;
    throw Error("cell " + name + " has no pin '" + wanted + "'");
}

std::string kit_liberty_path(const std::string& library, const std::string& corner) {
    const KitLibrary& known = find_library(library);
    if (corner.empty() || corner.find('/') != std::string::npos)
        throw Error("'" + corner + "' is not a corner name");
    std::string path = pdk_root() + "/" + known.liberty_folder + "/" + library + "__" + corner + known.liberty_suffix;
    if (!is_file(path)) throw Error("library " + library + " has no corner " + corner + " (" + path + " does not exist)");
    return path;
}

std::string kit_liberty_folder(const std::string& library) {
    return find_library(library).liberty_folder;
}

std::string kit_cell_name(const std::string& library, const std::string& cell) {
    return std::string(find_library(library).name) + "__" + cell;
}

KitHeader read_header(const std::string& path) {
    LibertyOptions options;
    options.keep = [](int depth, std::string_view type, const std::vector<std::string_view>&) {
        return depth != 1 || type == "operating_conditions";
    };
    return read_header(read_liberty(path, options), path);
}

KitHeader read_header(const Group& root, const std::string& path) {
    Reader reader(path);
    check_library(reader, root);

    KitHeader kit;
    kit.path = path;
    model::Header& header = kit.header;
    header.name = root.names[0];

    // Units
    header.time_unit = reader.text(reader.require(root, "time_unit"));
    header.voltage_unit = reader.text(reader.require(root, "voltage_unit"));
    header.current_unit = reader.text(reader.require(root, "current_unit"));
    header.pulling_resistance_unit = reader.text(reader.require(root, "pulling_resistance_unit"));
    header.leakage_power_unit = reader.text(reader.require(root, "leakage_power_unit"));
    header.capacitive_load_unit = capacitance_in_pf(reader, reader.require(root, "capacitive_load_unit"));

    // Thresholds and derate
    auto number = [&](const char* name) { return reader.number(reader.require(root, name)); };
    header.input_threshold_pct_rise = number("input_threshold_pct_rise");
    header.input_threshold_pct_fall = number("input_threshold_pct_fall");
    header.output_threshold_pct_rise = number("output_threshold_pct_rise");
    header.output_threshold_pct_fall = number("output_threshold_pct_fall");
    header.slew_lower_threshold_pct_rise = number("slew_lower_threshold_pct_rise");
    header.slew_lower_threshold_pct_fall = number("slew_lower_threshold_pct_fall");
    header.slew_upper_threshold_pct_rise = number("slew_upper_threshold_pct_rise");
    header.slew_upper_threshold_pct_fall = number("slew_upper_threshold_pct_fall");
    header.slew_derate_from_library = number("slew_derate_from_library");
    header.default_max_transition = number("default_max_transition");

    // The ramp time divides by upper - lower, so an empty band or a zero derate is refused
    auto check_band = [&](const char* lower, double low, const char* upper, double high) {
        if (!(low >= 0 && low < high && high <= 100))
            fail_at(path, reader.find(root, upper)->line,
                    std::string(lower) + " " + shown(low) + " and " + upper + " " + shown(high) +
                        " must satisfy 0 <= lower < upper <= 100");
    };
    check_band("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise,
               "slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise);
    check_band("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall,
               "slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall);
    if (!(header.slew_derate_from_library > 0))
        fail_at(path, reader.find(root, "slew_derate_from_library")->line, "slew_derate_from_library must be positive");

    kit.driver_model = reader.optional_text(root, "driver_model");
    kit.nom_process = number("nom_process");
    kit.nom_voltage = number("nom_voltage");
    kit.nom_temperature = number("nom_temperature");

    // Operating conditions
    for (const Group* group : root.children("operating_conditions")) {
        if (group->names.size() != 1)
            fail_at(path, group->line, "operating_conditions must have exactly one name");
        model::OperatingConditions corner;
        corner.name = group->names[0];
        corner.process = reader.number(reader.require(*group, "process"));
        corner.voltage = reader.number(reader.require(*group, "voltage"));
        corner.temperature = reader.number(reader.require(*group, "temperature"));
        kit.corners.push_back(corner);
    }
    if (kit.corners.empty()) fail_at(path, root.line, "library has no operating_conditions group");

    kit.default_operating_conditions = reader.optional_text(root, "default_operating_conditions");
    if (!kit.default_operating_conditions.empty()) {
        bool found = false;
        for (const model::OperatingConditions& corner : kit.corners) {
            if (corner.name != kit.default_operating_conditions) continue;
            header.conditions = corner;
            found = true;
        }
        if (!found)
            fail_at(path, reader.find(root, "default_operating_conditions")->line,
                    "default_operating_conditions names '" + kit.default_operating_conditions +
                        "', which has no operating_conditions group");
    } else if (kit.corners.size() == 1) {
        header.conditions = kit.corners[0];
    } else {
        fail_at(path, root.line, "several operating_conditions groups and no default_operating_conditions");
    }

    // Supply names
    for (const Attribute& item : root.attributes) {
        if (item.name != "voltage_map") continue;
        if (!item.complex || item.values.size() != 2)
            fail_at(path, item.line, "voltage_map must be written voltage_map(NAME, volts);");
        if (header.voltage_map.count(item.values[0]))
            fail_at(path, item.line, "voltage_map names '" + item.values[0] + "' twice");
        header.voltage_map[item.values[0]] = reader.number(item.values[1], item);
    }
    return kit;
}

CellGrid read_cell_grid(const std::string& path, const std::string& cell) {
    LibertyOptions options;
    options.keep = [&cell](int depth, std::string_view type, const std::vector<std::string_view>& names) {
        if (depth != 1) return true;
        if (type == "lu_table_template") return true;
        return type == "cell" && names.size() == 1 && names[0] == cell;
    };
    Group root = read_liberty(path, options);
    std::optional<CellGrid> grid = find_cell_grid(root, path, cell);
    if (!grid) fail_at(path, root.line, "library " + root.names[0] + " has no cell '" + cell + "'");
    return *grid;
}

std::optional<CellGrid> find_cell_grid(const Group& root, const std::string& path, const std::string& cell) {
    Reader reader(path);
    check_library(reader, root);

    std::map<std::string, const Group*> templates;
    for (const Group* group : root.children("lu_table_template"))
        if (group->names.size() == 1) templates[group->names[0]] = group;

    std::vector<const Group*> cells;
    for (const Group* group : root.children("cell"))
        if (group->names.size() == 1 && group->names[0] == cell) cells.push_back(group);
    if (cells.empty()) return std::nullopt;
    if (cells.size() > 1)
        fail_at(path, cells[1]->line,
                "cell '" + cell + "' appears twice (first at line " + std::to_string(cells[0]->line) + ")");

    CellGrid grid;
    grid.name = cell;
    for (const Group& group : cells[0]->groups) {
        if (group.type == "pin") {
            add_pins(reader, group, templates, grid.pins);
        } else if (group.type == "bus" || group.type == "bundle") {
            for (const Group* pin : group.children("pin")) add_pins(reader, *pin, templates, grid.pins);
        }
    }
    return grid;
}

}  // namespace zoset::kit
