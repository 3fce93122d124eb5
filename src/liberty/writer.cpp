#include "liberty/writer.h"

#include <cctype>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

#include "error.h"

namespace zoset::liberty {
namespace {

using model::Table;

enum class TableKind { delay, constraint };

[[noreturn]] void fail(const std::string& where, const std::string& what) {
    throw Error("liberty: " + where + ": " + what);
}

// Nine significant digits keep 0.1 ps on a 10 ns value, and 0.1 still prints as 0.1
std::string number(double value) {
    if (value == 0) return "0";
    char buffer[48];
    auto result = std::to_chars(buffer, buffer + sizeof buffer, value,
                                std::chars_format::general, 9);
    return std::string(buffer, result.ptr);
}

std::string finite(double value, const std::string& where, const std::string& what) {
    if (!std::isfinite(value)) fail(where, what + " is not finite");
    return number(value);
}

std::string positive(double value, const std::string& where, const std::string& what) {
    if (!std::isfinite(value) || value <= 0) fail(where, what + " must be above zero, got " + number(value));
    return number(value);
}

bool is_name(const std::string& text) {
    if (text.empty() || std::isdigit(static_cast<unsigned char>(text[0]))) return false;
    for (char c : text)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') return false;
    return true;
}

std::string name(const std::string& text, const std::string& where, const std::string& what) {
    if (!is_name(text)) fail(where, what + " '" + text + "' is not a plain name");
    return "\"" + text + "\"";
}

std::string quoted(const std::string& text, const std::string& where, const std::string& what) {
    if (text.empty()) fail(where, what + " is empty");
    for (char c : text)
        if (c == '"' || c == '\\' || c == '\n' || c == '\r')
            fail(where, what + " contains a quote, backslash or line break: " + text);
    return "\"" + text + "\"";
}

bool present(const Table& table) {
    return !table.index_1.empty() || !table.index_2.empty() || !table.values.empty();
}

void check_index(const std::vector<double>& index, const std::string& where, const char* label) {
    if (index.empty()) fail(where, std::string("empty ") + label);
    for (size_t i = 0; i < index.size(); ++i) {
        if (!std::isfinite(index[i])) fail(where, std::string(label) + " value " + std::to_string(i) + " is not finite");
        if (index[i] < 0) fail(where, std::string(label) + " value " + number(index[i]) + " is negative");
        if (i > 0 && index[i] <= index[i - 1])
            fail(where, std::string(label) + " is not increasing at " + number(index[i]));
    }
}

std::string joined(const std::vector<double>& values) {
    std::string text;
    for (size_t i = 0; i < values.size(); ++i) {
        if (i > 0) text += ", ";
        text += number(values[i]);
    }
    return text;
}

const std::set<std::string> kPgTypes = {"primary_power", "primary_ground", "nwell", "pwell"};
const std::set<std::string> kConstraintTypes = {"setup_rising", "setup_falling", "hold_rising",
                                                "hold_falling"};
const std::set<std::string> kDelayTypes = {"combinational", "combinational_rise", "combinational_fall",
                                           "rising_edge", "falling_edge", "clear", "preset"};
const std::set<std::string> kSenses = {"positive_unate", "negative_unate", "non_unate"};

class Writer {
public:
    explicit Writer(const model::Library& library) : library_(library) {}

    std::string run() {
        if (library_.cells.empty()) fail("library " + library_.header.name, "no cells");
        std::set<std::string> names;
        for (const auto& cell : library_.cells) {
            if (!names.insert(cell.name).second) fail("cell " + cell.name, "written twice");
            write_cell(cell);
        }

        std::ostringstream out;
        write_header(out);
        write_templates(out);
        out << cells_.str() << "}\n";
        return out.str();
    }

private:
    std::ostream& line(int depth) { return cells_ << std::string(4 * depth, ' '); }

    void write_header(std::ostream& out) {
        const auto& header = library_.header;
        std::string where = "library " + header.name;
        if (!is_name(header.name)) fail("library", "name '" + header.name + "' is not a plain name");

        // comment block
        if (library_.comment.empty()) fail(where, "no comment lines to say how it was generated");
        out << "/*\n";
        for (const auto& text : library_.comment) {
            if (text.find("*/") != std::string::npos || text.find('\n') != std::string::npos)
                fail(where, "comment line cannot go inside a Liberty comment: " + text);
            out << (text.empty() ? " *" : " * " + text) << "\n";
        }
        out << " */\n";

        // units of the model (ns, pF)
        if (header.time_unit != "1ns") fail(where, "time_unit must be 1ns, got " + header.time_unit);
        if (header.voltage_unit != "1V") fail(where, "voltage_unit must be 1V, got " + header.voltage_unit);
        if (header.capacitive_load_unit != 1)
            fail(where, "capacitive_load_unit must be 1 pf, got " + number(header.capacitive_load_unit));
        out << "library (\"" << header.name << "\") {\n";
        out << "    technology (cmos);\n";
        out << "    delay_model : table_lookup;\n";
        out << "    time_unit : \"1ns\";\n";
        out << "    voltage_unit : \"1V\";\n";
        out << "    current_unit : " << quoted(header.current_unit, where, "current_unit") << ";\n";
        out << "    pulling_resistance_unit : "
            << quoted(header.pulling_resistance_unit, where, "pulling_resistance_unit") << ";\n";
        out << "    leakage_power_unit : " << quoted(header.leakage_power_unit, where, "leakage_power_unit")
            << ";\n";
        out << "    capacitive_load_unit (1, pf);\n";

        // thresholds
        for (const auto& [label, field] : model::thresholds) {
            double value = header.*field;
            if (!std::isfinite(value) || value <= 0 || value >= 100)
                fail(where, std::string(label) + " must lie between 0 and 100, got " + number(value));
            out << "    " << label << " : " << number(value) << ";\n";
        }
        if (header.slew_lower_threshold_pct_rise >= header.slew_upper_threshold_pct_rise ||
            header.slew_lower_threshold_pct_fall >= header.slew_upper_threshold_pct_fall)
            fail(where, "slew lower threshold is not below the upper one");
        out << "    slew_derate_from_library : "
            << positive(header.slew_derate_from_library, where, "slew_derate_from_library") << ";\n";

        // operating conditions
        const auto& conditions = header.conditions;
        std::string process = positive(conditions.process, where, "process");
        std::string voltage = positive(conditions.voltage, where, "voltage");
        std::string temperature = finite(conditions.temperature, where, "temperature");
        std::string condition_name = name(conditions.name, where, "operating_conditions name");
        out << "    nom_process : " << process << ";\n";
        out << "    nom_voltage : " << voltage << ";\n";
        out << "    nom_temperature : " << temperature << ";\n";
        out << "    operating_conditions (" << condition_name << ") {\n";
        out << "        process : " << process << ";\n";
        out << "        voltage : " << voltage << ";\n";
        out << "        temperature : " << temperature << ";\n";
        out << "    }\n";
        out << "    default_operating_conditions : " << condition_name << ";\n";
        out << "    default_max_transition : "
            << positive(header.default_max_transition, where, "default_max_transition") << ";\n";

        // supplies
        if (header.voltage_map.empty()) fail(where, "no voltage_map entries");
        for (const auto& [supply, level] : header.voltage_map) {
            if (!is_name(supply)) fail(where, "voltage_map name '" + supply + "' is not a plain name");
            out << "    voltage_map (" << supply << ", " << finite(level, where, "voltage_map " + supply)
                << ");\n";
        }
    }

    void write_templates(std::ostream& out) {
        for (const auto& [key, template_name] : templates_) {
            auto [kind, rows, columns] = key;
            bool delay = kind == static_cast<int>(TableKind::delay);
            out << "    lu_table_template (" << template_name << ") {\n";
            out << "        variable_1 : " << (delay ? "input_net_transition" : "related_pin_transition")
                << ";\n";
            out << "        variable_2 : "
                << (delay ? "total_output_net_capacitance" : "constrained_pin_transition") << ";\n";
            out << "        index_1 (\"" << placeholder(rows) << "\");\n";
            out << "        index_2 (\"" << placeholder(columns) << "\");\n";
            out << "    }\n";
        }
    }

    // Template indexes are only placeholders, since every table carries its own index
    static std::string placeholder(size_t count) {
        std::string text;
        for (size_t i = 1; i <= count; ++i) text += (i > 1 ? ", " : "") + std::to_string(i);
        return text;
    }

    void write_cell(const model::Cell& cell) {
        std::string where = "cell " + cell.name;
        line(1) << "cell (" << name(cell.name, where, "cell name") << ") {\n";
        line(2) << "area : " << positive(cell.area, where, "area") << ";\n";

        // supply pins
        if (cell.pg_pins.empty()) fail(where, "no pg_pin");
        std::set<std::string> supplies;
        for (const auto& pg : cell.pg_pins) {
            std::string at = where + " pg_pin " + pg.name;
            line(2) << "pg_pin (" << name(pg.name, at, "pg_pin name") << ") {\n";
            if (!kPgTypes.count(pg.pg_type)) fail(at, "unknown pg_type '" + pg.pg_type + "'");
            if (!library_.header.voltage_map.count(pg.voltage_name))
                fail(at, "voltage_name '" + pg.voltage_name + "' is not in the voltage_map");
            if (!supplies.insert(pg.name).second) fail(at, "written twice");
            line(3) << "pg_type : " << pg.pg_type << ";\n";
            line(3) << "voltage_name : \"" << pg.voltage_name << "\";\n";
            line(2) << "}\n";
        }

        write_sequential(cell);

        if (cell.pins.empty()) fail(where, "no pins");
        std::set<std::string> pins;
        for (const auto& pin : cell.pins)
            if (!pins.insert(pin.name).second) fail(where + " pin " + pin.name, "written twice");
        for (const auto& pin : cell.pins) write_pin(cell, pin, supplies);
        line(1) << "}\n";
    }

    void write_sequential(const model::Cell& cell) {
        const auto& sequential = cell.sequential;
        std::string where = "cell " + cell.name + " " + (sequential.kind.empty() ? "sequential" : sequential.kind);
        bool ff = sequential.kind == "ff";
        if (!ff && sequential.kind != "latch")
            fail(where, "sequential kind must be ff or latch, got '" + sequential.kind + "'");

        std::vector<std::pair<const char*, std::string>> attributes;
        if (ff) {
            if (!sequential.enable.empty() || !sequential.data_in.empty())
                fail(where, "an ff group has no enable or data_in");
            attributes = {{"clocked_on", sequential.clocked_on}, {"next_state", sequential.next_state}};
        } else {
            if (!sequential.clocked_on.empty() || !sequential.next_state.empty())
                fail(where, "a latch group has no clocked_on or next_state");
            attributes = {{"enable", sequential.enable}, {"data_in", sequential.data_in}};
        }
        // Clear and preset together would need clear_preset_var1 and var2, which the model lacks
        if (!sequential.clear.empty() && !sequential.preset.empty())
            fail(where, "clear and preset together are not supported");
        if (!sequential.clear.empty()) attributes.push_back({"clear", sequential.clear});
        if (!sequential.preset.empty()) attributes.push_back({"preset", sequential.preset});

        line(2) << sequential.kind << " (" << name(sequential.state, where, "state") << ", "
                << name(sequential.state_negated, where, "negated state") << ") {\n";
        for (const auto& [label, value] : attributes)
            line(3) << label << " : " << quoted(value, where, label) << ";\n";
        line(2) << "}\n";
    }

    const model::Pin* find_pin(const model::Cell& cell, const std::string& pin_name) {
        for (const auto& pin : cell.pins)
            if (pin.name == pin_name) return &pin;
        return nullptr;
    }

    void write_pin(const model::Cell& cell, const model::Pin& pin, const std::set<std::string>& supplies) {
        std::string where = "cell " + cell.name + " pin " + pin.name;
        bool input = pin.direction == "input";
        if (!input && pin.direction != "output") fail(where, "direction must be input or output, got '" + pin.direction + "'");

        line(2) << "pin (" << name(pin.name, where, "pin name") << ") {\n";
        line(3) << "direction : " << pin.direction << ";\n";
        if (input) {
            if (!pin.function.empty()) fail(where, "an input pin has no function");
            if (!pin.delays.empty()) fail(where, "delay arcs belong on an output pin");
            if (pin.clock) line(3) << "clock : true;\n";
            line(3) << "capacitance : " << positive(pin.capacitance, where, "capacitance") << ";\n";
            line(3) << "rise_capacitance : " << positive(pin.rise_capacitance, where, "rise_capacitance") << ";\n";
            line(3) << "fall_capacitance : " << positive(pin.fall_capacitance, where, "fall_capacitance") << ";\n";
        } else {
            if (pin.clock) fail(where, "an output pin cannot be a clock");
            if (!pin.constraints.empty()) fail(where, "constraint groups belong on an input pin");
            line(3) << "function : " << quoted(pin.function, where, "function") << ";\n";
        }

        // limits
        if (!std::isfinite(pin.max_transition) || pin.max_transition < 0)
            fail(where, "max_transition must be zero or above, got " + number(pin.max_transition));
        if (pin.max_transition > 0) line(3) << "max_transition : " << number(pin.max_transition) << ";\n";
        if (!std::isfinite(pin.max_capacitance) || pin.max_capacitance < 0)
            fail(where, "max_capacitance must be zero or above, got " + number(pin.max_capacitance));
        if (pin.max_capacitance > 0) {
            if (input) fail(where, "max_capacitance belongs on an output pin");
            line(3) << "max_capacitance : " << number(pin.max_capacitance) << ";\n";
        }

        // related supplies
        if (!supplies.count(pin.related_power_pin))
            fail(where, "related_power_pin '" + pin.related_power_pin + "' is not a pg_pin of the cell");
        if (!supplies.count(pin.related_ground_pin))
            fail(where, "related_ground_pin '" + pin.related_ground_pin + "' is not a pg_pin of the cell");
        line(3) << "related_power_pin : \"" << pin.related_power_pin << "\";\n";
        line(3) << "related_ground_pin : \"" << pin.related_ground_pin << "\";\n";

        for (const auto& group : pin.constraints) write_constraint(cell, pin, group);
        write_delays(cell, pin);
        line(2) << "}\n";
    }

    void check_related(const model::Cell& cell, const model::Pin& pin, const std::string& related,
                       const std::string& where) {
        const model::Pin* other = find_pin(cell, related);
        if (!other) fail(where, "related_pin '" + related + "' is not a pin of the cell");
        if (other->direction != "input") fail(where, "related_pin '" + related + "' is not an input");
        if (other == &pin) fail(where, "related_pin is the pin itself");
    }

    void write_constraint(const model::Cell& cell, const model::Pin& pin, const model::ConstraintGroup& group) {
        std::string where = "cell " + cell.name + " pin " + pin.name + " " + group.timing_type;
        if (!kConstraintTypes.count(group.timing_type))
            fail(where, "unknown constraint timing_type '" + group.timing_type + "'");
        check_related(cell, pin, group.related_pin, where);
        if (!find_pin(cell, group.related_pin)->clock)
            fail(where, "related_pin '" + group.related_pin + "' is not a clock pin");

        line(3) << "timing () {\n";
        line(4) << "related_pin : \"" << group.related_pin << "\";\n";
        line(4) << "timing_type : " << group.timing_type << ";\n";
        write_table(4, "rise_constraint", group.rise_constraint, TableKind::constraint, where);
        write_table(4, "fall_constraint", group.fall_constraint, TableKind::constraint, where);
        line(3) << "}\n";
    }

    void write_delays(const model::Cell& cell, const model::Pin& pin) {
        // output edges per related pin
        std::map<std::string, std::set<std::string>> edges;

        for (const auto& group : pin.delays) {
            std::string where = "cell " + cell.name + " pin " + pin.name + " " + group.timing_type +
                                " from " + group.related_pin;
            if (!kDelayTypes.count(group.timing_type))
                fail(where, "unknown delay timing_type '" + group.timing_type + "'");
            if (!group.timing_sense.empty() && !kSenses.count(group.timing_sense))
                fail(where, "unknown timing_sense '" + group.timing_sense + "'");
            check_related(cell, pin, group.related_pin, where);

            bool rise = present(group.cell_rise);
            bool fall = present(group.cell_fall);
            if (rise != present(group.rise_transition))
                fail(where, rise ? "cell_rise has no rise_transition" : "rise_transition has no cell_rise");
            if (fall != present(group.fall_transition))
                fail(where, fall ? "cell_fall has no fall_transition" : "fall_transition has no cell_fall");
            if (!rise && !fall) fail(where, "no delay tables");
            if (group.timing_type == "combinational_rise" && !rise) fail(where, "cell_rise is missing");
            if (group.timing_type == "combinational_rise" && fall) fail(where, "a rise arc has fall tables");
            if (group.timing_type == "combinational_fall" && !fall) fail(where, "cell_fall is missing");
            if (group.timing_type == "combinational_fall" && rise) fail(where, "a fall arc has rise tables");
            // a clear drives the output low and a preset drives it high, each one edge only
            if (group.timing_type == "clear" && rise) fail(where, "a clear arc has rise tables");
            if (group.timing_type == "preset" && fall) fail(where, "a preset arc has fall tables");
            if (group.timing_type != "clear" && group.timing_type != "preset") {
                auto& driven = edges[group.related_pin];
                if (rise) driven.insert("rise");
                if (fall) driven.insert("fall");
            }

            line(3) << "timing () {\n";
            line(4) << "related_pin : \"" << group.related_pin << "\";\n";
            line(4) << "timing_type : " << group.timing_type << ";\n";
            if (!group.timing_sense.empty()) line(4) << "timing_sense : " << group.timing_sense << ";\n";
            if (!group.when.empty()) line(4) << "when : " << quoted(group.when, where, "when") << ";\n";
            if (rise) write_table(4, "cell_rise", group.cell_rise, TableKind::delay, where);
            if (fall) write_table(4, "cell_fall", group.cell_fall, TableKind::delay, where);
            if (rise) write_table(4, "rise_transition", group.rise_transition, TableKind::delay, where);
            if (fall) write_table(4, "fall_transition", group.fall_transition, TableKind::delay, where);
            line(3) << "}\n";
        }

        // both edges from each related pin
        for (const auto& [related, driven] : edges)
            if (driven.size() != 2)
                fail("cell " + cell.name + " pin " + pin.name + " from " + related,
                     "arcs cover only the " + *driven.begin() + " edge of the output");
    }

    void write_table(int depth, const std::string& group, const Table& table, TableKind kind,
                     const std::string& where) {
        std::string at = where + " " + group;
        if (!present(table)) fail(at, "table is missing");
        check_index(table.index_1, at, "index_1");
        check_index(table.index_2, at, "index_2");
        if (table.values.size() != table.index_1.size())
            fail(at, std::to_string(table.values.size()) + " rows for " + std::to_string(table.index_1.size()) +
                         " index_1 values");
        for (size_t i = 0; i < table.values.size(); ++i) {
            if (table.values[i].size() != table.index_2.size())
                fail(at, "row " + std::to_string(i) + " has " + std::to_string(table.values[i].size()) +
                             " values for " + std::to_string(table.index_2.size()) + " index_2 values");
            for (size_t j = 0; j < table.values[i].size(); ++j)
                if (!std::isfinite(table.values[i][j]))
                    fail(at, "value at row " + std::to_string(i) + " column " + std::to_string(j) +
                                 " is not finite");
        }

        line(depth) << group << " (" << template_name(kind, table.index_1.size(), table.index_2.size())
                    << ") {\n";
        line(depth + 1) << "index_1 (\"" << joined(table.index_1) << "\");\n";
        line(depth + 1) << "index_2 (\"" << joined(table.index_2) << "\");\n";
        for (size_t i = 0; i < table.values.size(); ++i) {
            if (i == 0)
                line(depth + 1) << "values (";
            else
                line(depth + 1) << "        ";
            cells_ << "\"" << joined(table.values[i]) << "\""
                   << (i + 1 < table.values.size() ? ", \\\n" : ");\n");
        }
        line(depth) << "}\n";
    }

    std::string template_name(TableKind kind, size_t rows, size_t columns) {
        auto key = std::make_tuple(static_cast<int>(kind), rows, columns);
        auto found = templates_.find(key);
        if (found != templates_.end()) return found->second;
        std::string label = kind == TableKind::delay ? "delay_" : "constraint_";
        return templates_[key] = label + std::to_string(rows) + "x" + std::to_string(columns);
    }

    const model::Library& library_;
    std::ostringstream cells_;
    std::map<std::tuple<int, size_t, size_t>, std::string> templates_;
};

}  // namespace

std::string write(const model::Library& library) { return Writer(library).run(); }

void write_file(const std::string& path, const model::Library& library) {
    std::string text = write(library);
    std::string partial = path + ".partial";
    {
        std::ofstream out(partial, std::ios::binary | std::ios::trunc);
        if (!out) throw Error("liberty: cannot open " + partial + " for writing");
        out << text;
        out.close();
        if (!out) throw Error("liberty: writing " + partial + " failed");
    }
    std::error_code error;
    std::filesystem::rename(partial, path, error);
    if (error) throw Error("liberty: cannot rename " + partial + " to " + path + ": " + error.message());
}

}  // namespace zoset::liberty
