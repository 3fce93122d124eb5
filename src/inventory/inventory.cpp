#include "inventory/inventory.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <regex>
#include <set>
#include <sstream>

#include <nlohmann/json.hpp>

#include "deck/template.h"
#include "error.h"
#include "kit/liberty_parser.h"
#include "measure/bench.h"

namespace zoset::inventory {

using nlohmann::json;
namespace fs = std::filesystem;

namespace {

std::string shown(double value)
{
    std::ostringstream text;
    text << value;
    return text.str();
}

std::string joined(const std::vector<std::string>& items, const std::string& separator = ", ")
{
    std::string out;
    for (const auto& item : items)
        out += (out.empty() ? "" : separator) + item;
    return out;
}

std::string joined(const std::vector<double>& values)
{
    std::vector<std::string> items;
    for (double value : values)
        items.push_back(shown(value));
    return joined(items);
}

bool close(double a, double b)
{
    return std::fabs(a - b) <= 1e-9 * std::max(1.0, std::fabs(b));
}

// Folder as reports show it, under $PDK_ROOT
std::string display(const std::string& kit_root, const std::string& folder)
{
    std::string root = fs::path(kit_root).lexically_normal().string();
    while (root.size() > 1 && root.back() == '/')
        root.pop_back();
    std::string path = fs::path(folder).lexically_normal().string();
    if (!root.empty() && path.compare(0, root.size() + 1, root + "/") == 0)
        return "$PDK_ROOT/" + path.substr(root.size() + 1);
    return path;
}

struct Listed {
    std::string path;
    std::string file;
    std::string corner;
    std::string variant;
};

// LIBRARY__CORNER.lib, LIBRARY__CORNER_VARIANT.lib and the same with .gz
std::vector<Listed> list_folder(const KitFolder& folder)
{
    std::error_code error;
    if (!fs::is_directory(folder.folder, error))
        throw Error("kit library " + folder.library + ": folder " + folder.folder + " is missing");
    static const std::regex pattern("((tt|ss|ff|sf|fs)_n?[0-9]+C_[0-9]v[0-9]+)(_([a-z]+))?\\.lib(\\.gz)?");
    std::vector<Listed> files;
    for (const auto& entry : fs::directory_iterator(folder.folder)) {
        std::string name = entry.path().filename().string();
        std::string prefix = folder.library + "__";
        std::smatch match;
        std::string rest = name.compare(0, prefix.size(), prefix) == 0 ? name.substr(prefix.size()) : "";
        if (!entry.is_regular_file() || !std::regex_match(rest, match, pattern))
            throw Error("kit library " + folder.library + ": " + entry.path().string() + " is not a file named " +
                        prefix + "CORNER.lib or " + prefix + "CORNER.lib.gz");
        files.push_back({entry.path().string(), name, match[1].str(), match[4].str()});
    }
    if (files.empty())
        throw Error("kit library " + folder.library + ": folder " + folder.folder + " holds no Liberty file");
    std::sort(files.begin(), files.end(), [](const Listed& a, const Listed& b) { return a.file < b.file; });
    return files;
}

// Units, thresholds, derate and driver model, which every file of a library must share
std::vector<std::pair<std::string, std::string>> shared_values(const kit::KitHeader& kit)
{
    const auto& header = kit.header;
    std::vector<std::pair<std::string, std::string>> values = {
        {"time_unit", header.time_unit},
        {"voltage_unit", header.voltage_unit},
        {"current_unit", header.current_unit},
        {"pulling_resistance_unit", header.pulling_resistance_unit},
        {"leakage_power_unit", header.leakage_power_unit},
        {"capacitive_load_unit", shown(header.capacitive_load_unit) + " pf"},
    };
    for (const auto& [name, field] : model::thresholds)
        values.push_back({name, shown(header.*field)});
    values.push_back({"slew_derate_from_library", shown(header.slew_derate_from_library)});
    values.push_back({"driver_model", kit.driver_model.empty() ? "(none)" : kit.driver_model});
    return values;
}

// The default operating conditions and nominal values spell the corner of the file's name
void check_corner(const Listed& listed, const kit::KitHeader& kit)
{
    measure::Corner named = measure::parse_corner(listed.corner);
    const auto& conditions = kit.header.conditions;
    std::string where = listed.path + ": ";
    if (conditions.name != listed.corner)
        throw Error(where + "default operating conditions are '" + conditions.name + "', the file name says " +
                    listed.corner);
    if (!close(conditions.voltage, named.vdd) || !close(kit.nom_voltage, named.vdd))
        throw Error(where + "voltage " + shown(conditions.voltage) + " V and nom_voltage " +
                    shown(kit.nom_voltage) + " V do not both match " + listed.corner);
    if (!close(conditions.temperature, named.temperature) || !close(kit.nom_temperature, named.temperature))
        throw Error(where + "temperature " + shown(conditions.temperature) + " C and nom_temperature " +
                    shown(kit.nom_temperature) + " C do not both match " + listed.corner);
}

bool is_constraint(const std::string& timing_type)
{
    for (const char* prefix : {"setup_", "hold_", "recovery_", "removal_", "skew_", "non_seq_", "nochange_"})
        if (timing_type.rfind(prefix, 0) == 0)
            return true;
    return timing_type == "min_pulse_width" || timing_type == "minimum_period";
}

// Kinds of grid where two readings of one cell differ (constraint index_1, delay index_2, arcs), empty when
// they agree
std::vector<std::string> grid_differences(const kit::CellGrid& a, const kit::CellGrid& b)
{
    std::vector<std::string> found;
    auto note = [&found](const std::string& text) {
        if (std::find(found.begin(), found.end(), text) == found.end())
            found.push_back(text);
    };
    if (a.pins.size() != b.pins.size()) {
        note("arcs");
        return found;
    }
    for (size_t p = 0; p < a.pins.size(); ++p) {
        const auto& left = a.pins[p];
        const auto& right = b.pins[p];
        if (left.name != right.name || left.timings.size() != right.timings.size()) {
            note("arcs");
            continue;
        }
        for (size_t t = 0; t < left.timings.size(); ++t) {
            const auto& x = left.timings[t];
            const auto& y = right.timings[t];
            if (x.related_pin != y.related_pin || x.timing_type != y.timing_type || x.when != y.when ||
                x.tables.size() != y.tables.size()) {
                note("arcs");
                continue;
            }
            std::string kind = is_constraint(x.timing_type) ? "constraint" : "delay";
            for (size_t k = 0; k < x.tables.size(); ++k) {
                if (x.tables[k].name != y.tables[k].name)
                    note("arcs");
                if (x.tables[k].index_1 != y.tables[k].index_1)
                    note(kind + " index_1");
                if (x.tables[k].index_2 != y.tables[k].index_2)
                    note(kind + " index_2");
            }
        }
    }
    std::sort(found.begin(), found.end());
    return found;
}

// JSON of the kit reader's types
json to_json(const model::OperatingConditions& conditions)
{
    return {{"name", conditions.name},
            {"process", conditions.process},
            {"voltage", conditions.voltage},
            {"temperature", conditions.temperature}};
}

model::OperatingConditions conditions_from(const json& item)
{
    return {item.at("name").get<std::string>(), item.at("process").get<double>(), item.at("voltage").get<double>(),
            item.at("temperature").get<double>()};
}

json to_json(const kit::KitHeader& kit)
{
    const auto& header = kit.header;
    json corners = json::array();
    for (const auto& corner : kit.corners)
        corners.push_back(to_json(corner));
    json item = {{"path", kit.path},
            {"library_name", header.name},
            {"time_unit", header.time_unit},
            {"voltage_unit", header.voltage_unit},
            {"current_unit", header.current_unit},
            {"pulling_resistance_unit", header.pulling_resistance_unit},
            {"leakage_power_unit", header.leakage_power_unit},
            {"capacitive_load_unit_pf", header.capacitive_load_unit},
            {"slew_derate_from_library", header.slew_derate_from_library},
            {"default_max_transition", header.default_max_transition},
            {"default_operating_conditions", kit.default_operating_conditions},
            {"operating_conditions", corners},
            {"voltage_map", header.voltage_map},
            {"driver_model", kit.driver_model},
            {"nom_process", kit.nom_process},
            {"nom_voltage", kit.nom_voltage},
            {"nom_temperature", kit.nom_temperature}};
    for (const auto& [name, field] : model::thresholds)
        item[name] = header.*field;
    return item;
}

kit::KitHeader header_from(const json& item)
{
    kit::KitHeader kit;
    auto& header = kit.header;
    kit.path = item.at("path").get<std::string>();
    header.name = item.at("library_name").get<std::string>();
    header.time_unit = item.at("time_unit").get<std::string>();
    header.voltage_unit = item.at("voltage_unit").get<std::string>();
    header.current_unit = item.at("current_unit").get<std::string>();
    header.pulling_resistance_unit = item.at("pulling_resistance_unit").get<std::string>();
    header.leakage_power_unit = item.at("leakage_power_unit").get<std::string>();
    header.capacitive_load_unit = item.at("capacitive_load_unit_pf").get<double>();
    for (const auto& [name, field] : model::thresholds)
        header.*field = item.at(name).get<double>();
    header.slew_derate_from_library = item.at("slew_derate_from_library").get<double>();
    header.default_max_transition = item.at("default_max_transition").get<double>();
    header.voltage_map = item.at("voltage_map").get<std::map<std::string, double>>();
    kit.default_operating_conditions = item.at("default_operating_conditions").get<std::string>();
    for (const auto& corner : item.at("operating_conditions"))
        kit.corners.push_back(conditions_from(corner));
    for (const auto& corner : kit.corners)
        if (corner.name == kit.default_operating_conditions || kit.corners.size() == 1)
            header.conditions = corner;
    kit.driver_model = item.at("driver_model").get<std::string>();
    kit.nom_process = item.at("nom_process").get<double>();
    kit.nom_voltage = item.at("nom_voltage").get<double>();
    kit.nom_temperature = item.at("nom_temperature").get<double>();
    return kit;
}

json to_json(const kit::CellGrid& grid)
{
    json pins = json::array();
    for (const auto& pin : grid.pins) {
        json timings = json::array();
        for (const auto& timing : pin.timings) {
            json tables = json::array();
            for (const auto& table : timing.tables)
                tables.push_back({{"name", table.name},
                                  {"template", table.template_name},
                                  {"index_1", table.index_1},
                                  {"index_2", table.index_2}});
            timings.push_back({{"related_pin", timing.related_pin},
                               {"timing_type", timing.timing_type},
                               {"timing_sense", timing.timing_sense},
                               {"when", timing.when},
                               {"tables", tables}});
        }
        pins.push_back({{"name", pin.name},
                        {"direction", pin.direction},
                        {"max_transition", pin.max_transition},
                        {"max_capacitance", pin.max_capacitance},
                        {"timings", timings}});
    }
    return {{"name", grid.name}, {"pins", pins}};
}

kit::CellGrid grid_from(const json& item)
{
    kit::CellGrid grid;
    grid.name = item.at("name").get<std::string>();
    for (const auto& pin_item : item.at("pins")) {
        kit::PinGrid pin;
        pin.name = pin_item.at("name").get<std::string>();
        pin.direction = pin_item.at("direction").get<std::string>();
        pin.max_transition = pin_item.at("max_transition").get<double>();
        pin.max_capacitance = pin_item.at("max_capacitance").get<double>();
        for (const auto& timing_item : pin_item.at("timings")) {
            kit::TimingGrid timing;
            timing.related_pin = timing_item.at("related_pin").get<std::string>();
            timing.timing_type = timing_item.at("timing_type").get<std::string>();
            timing.timing_sense = timing_item.at("timing_sense").get<std::string>();
            timing.when = timing_item.at("when").get<std::string>();
            for (const auto& table_item : timing_item.at("tables"))
                timing.tables.push_back({table_item.at("name").get<std::string>(),
                                         table_item.at("template").get<std::string>(),
                                         table_item.at("index_1").get<std::vector<double>>(),
                                         table_item.at("index_2").get<std::vector<double>>()});
            pin.timings.push_back(timing);
        }
        grid.pins.push_back(pin);
    }
    return grid;
}

json to_json(const LockedCorner& corner)
{
    return {{"name", corner.name},       {"process", corner.process}, {"vdd", corner.vdd},
            {"temperature", corner.temperature}, {"role", corner.role}, {"library", corner.library},
            {"source", corner.source},   {"line", corner.line}};
}

LockedCorner corner_from(const json& item)
{
    LockedCorner corner;
    corner.name = item.at("name").get<std::string>();
    corner.process = item.at("process").get<std::string>();
    corner.vdd = item.at("vdd").get<double>();
    corner.temperature = item.at("temperature").get<double>();
    corner.role = item.at("role").get<std::string>();
    corner.library = item.at("library").get<std::string>();
    corner.source = item.at("source").get<std::string>();
    corner.line = item.at("line").get<int>();
    return corner;
}

// reStructuredText simple table
std::string rst_table(const std::vector<std::string>& headings, const std::vector<std::vector<std::string>>& rows)
{
    std::vector<size_t> widths;
    for (const auto& heading : headings)
        widths.push_back(heading.size());
    for (const auto& row : rows)
        for (size_t i = 0; i < row.size() && i < widths.size(); ++i)
            widths[i] = std::max(widths[i], row[i].size());

    auto rule = [&]() {
        std::string line;
        for (size_t i = 0; i < widths.size(); ++i)
            line += (i ? "  " : "") + std::string(widths[i], '=');
        return line + "\n";
    };
    auto line = [&](const std::vector<std::string>& cells) {
        std::string text;
        for (size_t i = 0; i < widths.size(); ++i) {
            // an empty first cell would continue the row above
            std::string cell = i < cells.size() ? cells[i] : "";
            if (cell.empty())
                cell = "-";
            text += (i ? "  " : "") + cell + std::string(widths[i] - std::min(widths[i], cell.size()), ' ');
        }
        while (!text.empty() && text.back() == ' ')
            text.pop_back();
        return text + "\n";
    };

    for (auto& width : widths)
        width = std::max<size_t>(width, 1);
    std::string out = rule() + line(headings) + rule();
    for (const auto& row : rows)
        out += line(row);
    return out + rule();
}

std::string heading(const std::string& title, char mark)
{
    return title + "\n" + std::string(title.size(), mark) + "\n\n";
}

}  // namespace

std::vector<std::string> LibraryInventory::corners() const
{
    std::vector<std::string> out;
    for (const auto& file : files)
        if (std::find(out.begin(), out.end(), file.corner) == out.end())
            out.push_back(file.corner);
    return out;
}

const KitFile& LibraryInventory::reference() const
{
    for (const auto& file : files)
        if (file.corner == reference_corner && file.variant.empty())
            return file;
    throw Error("inventory of " + library + " has no file at its reference corner " + reference_corner);
}

const CellEntry& LibraryInventory::cell(const std::string& name) const
{
    for (const auto& entry : cells)
        if (entry.cell == name)
            return entry;
    throw Error("inventory of " + library + " holds no cell " + name + " (it records the cells of cells/plan.txt)");
}

const LibraryInventory& Inventory::library(const std::string& name) const
{
    for (const auto& entry : libraries)
        if (entry.library == name)
            return entry;
    throw Error("inventory holds no library " + name);
}

kit::KitHeader Inventory::header(const std::string& name) const
{
    return library(name).reference().header;
}

kit::CellGrid Inventory::grid(const std::string& name, const std::string& cell) const
{
    const CellEntry& entry = library(name).cell(cell);
    if (!entry.present)
        throw Error(name + "__" + cell + " is absent from the kit, so it has no grids");
    return entry.grid;
}

const LockedCorner& Inventory::corner(const std::string& name, const std::string& corner) const
{
    for (const auto& entry : locked)
        if (entry.corner.library == name && entry.corner.name == corner)
            return entry.corner;
    throw Error("corner " + corner + " is not a locked corner of " + name + " in the inventory");
}

std::vector<KitFolder> kit_folders(const std::string& kit_root)
{
    std::vector<KitFolder> out;
    for (const char* library : {"sky130_fd_sc_hd", "sky130_fd_sc_hdll"})
        out.push_back({library, kit_root + "/" + kit::kit_liberty_folder(library)});
    return out;
}

std::vector<PlannedCell> read_plan(const std::string& path)
{
    std::istringstream in(deck::read_file(path));
    std::vector<PlannedCell> plan;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream fields(line);
        PlannedCell cell;
        cell.line = number;
        if (!(fields >> cell.cell))
            continue;
        std::string library;
        while (fields >> library)
            cell.libraries.push_back(library);
        std::string where = path + ":" + std::to_string(number) + ": ";
        if (cell.libraries.empty())
            throw Error(where + "cell " + cell.cell + " names no library (write none for a cell only reported)");
        if (cell.libraries.size() == 1 && cell.libraries[0] == "none")
            cell.libraries.clear();
        else if (std::find(cell.libraries.begin(), cell.libraries.end(), "none") != cell.libraries.end())
            throw Error(where + "none cannot stand beside a library");
        for (const auto& earlier : plan)
            if (earlier.cell == cell.cell)
                throw Error(where + "cell " + cell.cell + " is listed twice");
        plan.push_back(cell);
    }
    if (plan.empty())
        throw Error(path + ": the plan lists no cell");
    return plan;
}

Inventory take(const Input& input)
{
    Inventory inventory;

    // File names of every folder
    std::vector<std::vector<Listed>> listings;
    for (const auto& folder : input.folders)
        listings.push_back(list_folder(folder));
    for (const auto& cell : input.plan)
        for (const auto& library : cell.libraries)
            if (std::none_of(input.folders.begin(), input.folders.end(),
                             [&](const KitFolder& folder) { return folder.library == library; }))
                throw Error("the plan builds " + cell.cell + " in " + library + ", which has no kit folder here");

    // Locked corners: inside the range, delivered ones shipped by no kit
    if (input.locked.empty())
        throw Error("no locked corners were given");
    for (const auto& corner : input.locked) {
        std::string where = corner.source + ":" + std::to_string(corner.line) + ": corner " + corner.name;
        if (corner.temperature < lowest_temperature || corner.temperature > highest_temperature)
            throw Error(where + " at " + shown(corner.temperature) + " C lies outside " +
                        shown(lowest_temperature) + " to " + shown(highest_temperature) + " C");
        ShippedCorner shipped{corner, {}};
        for (size_t i = 0; i < input.folders.size(); ++i)
            for (const auto& listed : listings[i])
                if (listed.corner == corner.name) {
                    shipped.shipped_by.push_back(input.folders[i].library);
                    break;
                }
        if (corner.role == "delivered" && !shipped.shipped_by.empty())
            throw Error(where + " is to be delivered, but " + joined(shipped.shipped_by) + " already ships it");
        if (corner.role == "comparison" &&
            std::find(shipped.shipped_by.begin(), shipped.shipped_by.end(), corner.library) ==
                shipped.shipped_by.end())
            throw Error(where + " is the kit comparison corner of " + corner.library + ", which does not ship it");
        for (const auto& earlier : inventory.locked)
            if (earlier.corner.name == corner.name && earlier.corner.library == corner.library)
                throw Error(where + " is locked twice for " + corner.library + " (also " + earlier.corner.source +
                            ")");
        inventory.locked.push_back(shipped);
    }

    // Every file of every library
    for (size_t i = 0; i < input.folders.size(); ++i) {
        const KitFolder& folder = input.folders[i];
        LibraryInventory library;
        library.library = folder.library;
        library.folder = display(input.kit_root, folder.folder);

        std::vector<std::string> reference;
        for (const auto& corner : input.locked)
            if (corner.role == "comparison" && corner.library == folder.library)
                reference.push_back(corner.name);
        if (reference.size() != 1)
            throw Error("kit library " + folder.library + " has " + std::to_string(reference.size()) +
                        " comparison corners in the locked limits; its header and grids need exactly one");
        library.reference_corner = reference[0];

        std::set<std::string> wanted;
        for (const auto& cell : input.plan)
            wanted.insert(folder.library + "__" + cell.cell);
        kit::LibertyOptions options;
        options.keep = [&wanted](int depth, std::string_view type, const std::vector<std::string_view>& names) {
            if (depth != 1)
                return true;
            if (type == "operating_conditions" || type == "lu_table_template")
                return true;
            return type == "cell" && names.size() == 1 && wanted.count(std::string(names[0])) > 0;
        };

        // grids[cell][file], empty where the file lacks the cell
        std::vector<std::vector<std::optional<kit::CellGrid>>> grids(input.plan.size());
        for (const Listed& listed : listings[i]) {
            kit::Group root = kit::read_liberty(listed.path, options);
            KitFile file;
            file.file = listed.file;
            file.corner = listed.corner;
            file.variant = listed.variant;
            file.header = kit::read_header(root, listed.path);
            check_corner(listed, file.header);
            file.header.path = display(input.kit_root, listed.path);
            for (size_t c = 0; c < input.plan.size(); ++c)
                grids[c].push_back(kit::find_cell_grid(root, listed.path, folder.library + "__" + input.plan[c].cell));

            // Shared values agree with the first file
            if (!library.files.empty()) {
                auto first = shared_values(library.files.front().header);
                auto here = shared_values(file.header);
                for (size_t k = 0; k < first.size(); ++k)
                    if (first[k].second != here[k].second)
                        throw Error("kit library " + folder.library + ": " + first[k].first + " is " +
                                    first[k].second + " in " + library.files.front().file + " but " +
                                    here[k].second + " in " + file.file);
            }
            library.files.push_back(std::move(file));
        }

        // Cells: planned ones present in every file, grids from the reference corner
        size_t reference_index = library.files.size();
        for (size_t f = 0; f < library.files.size(); ++f)
            if (library.files[f].corner == library.reference_corner && library.files[f].variant.empty())
                reference_index = f;
        if (reference_index == library.files.size())
            throw Error("kit library " + folder.library + " has no file at its comparison corner " +
                        library.reference_corner);
        for (size_t c = 0; c < input.plan.size(); ++c) {
            const PlannedCell& plan = input.plan[c];
            CellEntry entry;
            entry.cell = plan.cell;
            entry.planned = std::find(plan.libraries.begin(), plan.libraries.end(), folder.library) !=
                            plan.libraries.end();
            std::vector<std::string> missing;
            for (size_t f = 0; f < library.files.size(); ++f)
                if (!grids[c][f])
                    missing.push_back(library.files[f].file);
            if (entry.planned && !missing.empty())
                throw Error("cell " + plan.cell + " is planned for " + folder.library + " but is absent from " +
                            joined(missing));
            entry.present = grids[c][reference_index].has_value();
            if (entry.present) {
                entry.grid = *grids[c][reference_index];
                for (size_t f = 0; f < library.files.size(); ++f) {
                    if (!grids[c][f])
                        continue;
                    auto differences = grid_differences(*grids[c][f], entry.grid);
                    if (!differences.empty())
                        entry.grids_differ_at.push_back(library.files[f].file + ": " + joined(differences));
                }
            }
            library.cells.push_back(entry);
        }
        inventory.libraries.push_back(std::move(library));
    }
    return inventory;
}

void write_json(const Inventory& inventory, const std::string& path)
{
    json libraries = json::array();
    for (const auto& library : inventory.libraries) {
        json files = json::array();
        for (const auto& file : library.files)
            files.push_back({{"file", file.file},
                             {"corner", file.corner},
                             {"variant", file.variant},
                             {"header", to_json(file.header)}});
        json cells = json::array();
        for (const auto& cell : library.cells) {
            json item = {{"cell", cell.cell},
                         {"planned", cell.planned},
                         {"present", cell.present},
                         {"grids_differ_at", cell.grids_differ_at}};
            if (cell.present)
                item["grid"] = to_json(cell.grid);
            cells.push_back(item);
        }
        libraries.push_back({{"library", library.library},
                             {"folder", library.folder},
                             {"reference_corner", library.reference_corner},
                             {"files", files},
                             {"cells", cells}});
    }
    json locked = json::array();
    for (const auto& corner : inventory.locked)
        locked.push_back({{"corner", to_json(corner.corner)}, {"shipped_by", corner.shipped_by}});
    json out = {{"generator", "zoset inventory"}, {"libraries", libraries}, {"locked_corners", locked}};
    fs::path target(path);
    if (target.has_parent_path())
        fs::create_directories(target.parent_path());
    deck::write_file(path, out.dump(1) + "\n");
}

Inventory load(const std::string& path)
{
    json in;
    try {
        in = json::parse(deck::read_file(path));
    } catch (const json::exception& error) {
        throw Error(path + ": " + error.what());
    }
    try {
        if (in.at("generator").get<std::string>() != "zoset inventory")
            throw Error(path + ": not written by zoset inventory");
        Inventory inventory;
        for (const auto& item : in.at("libraries")) {
            LibraryInventory library;
            library.library = item.at("library").get<std::string>();
            library.folder = item.at("folder").get<std::string>();
            library.reference_corner = item.at("reference_corner").get<std::string>();
            for (const auto& file_item : item.at("files"))
                library.files.push_back({file_item.at("file").get<std::string>(),
                                         file_item.at("corner").get<std::string>(),
                                         file_item.at("variant").get<std::string>(),
                                         header_from(file_item.at("header"))});
            for (const auto& cell_item : item.at("cells")) {
                CellEntry cell;
                cell.cell = cell_item.at("cell").get<std::string>();
                cell.planned = cell_item.at("planned").get<bool>();
                cell.present = cell_item.at("present").get<bool>();
                cell.grids_differ_at = cell_item.at("grids_differ_at").get<std::vector<std::string>>();
                if (cell.present)
                    cell.grid = grid_from(cell_item.at("grid"));
                library.cells.push_back(cell);
            }
            library.reference();
            inventory.libraries.push_back(library);
        }
        for (const auto& item : in.at("locked_corners"))
            inventory.locked.push_back(
                {corner_from(item.at("corner")), item.at("shipped_by").get<std::vector<std::string>>()});
        return inventory;
    } catch (const json::exception& error) {
        throw Error(path + ": " + error.what());
    }
}

std::string document(const Inventory& inventory, const std::string& command)
{
    std::ostringstream out;
    out << ".. Generated by zoset inventory (" << command << "); do not edit.\n\n";
    out << heading("Kit inventory", '=');
    out << "The inventory reads the header and the timing index grids of every Liberty file that the sky130 "
           "standard-cell kits ship, and no table values. The written libraries take their units, thresholds, "
           "slew derate and index grids from it, through build/inventory/inventory.json. "
           "Each library's values come from its file at the kit comparison corner, "
           "and the inventory fails when a unit, threshold, derate or driver model differs between the files "
           "of one library.\n\n";

    // Corners
    out << heading("Corners", '-');
    for (const auto& library : inventory.libraries) {
        size_t variants = 0;
        std::vector<std::string> kinds;
        for (const auto& file : library.files) {
            if (file.variant.empty())
                continue;
            ++variants;
            if (std::find(kinds.begin(), kinds.end(), file.variant) == kinds.end())
                kinds.push_back(file.variant);
        }
        out << library.library << " ships " << library.files.size() << " files for " << library.corners().size()
            << " corners";
        if (variants)
            out << ", " << variants << " of them " << joined(kinds) << " variants";
        out << ", in " << library.folder << ".\n\n";
        std::vector<std::vector<std::string>> rows;
        for (const auto& file : library.files) {
            const auto& kit = file.header;
            rows.push_back({file.file, file.corner, file.variant, shown(kit.header.conditions.process),
                            shown(kit.header.conditions.voltage), shown(kit.header.conditions.temperature),
                            shown(kit.nom_process), shown(kit.nom_voltage), shown(kit.nom_temperature),
                            shown(kit.header.default_max_transition)});
        }
        out << rst_table({"File", "Corner", "Variant", "Process", "Voltage (V)", "Temperature (C)", "nom_process",
                          "nom_voltage", "nom_temperature", "default_max_transition (ns)"},
                         rows)
            << "\n";
    }

    // Locked corners
    out << heading("Locked corners", '-');
    out << "The corners come from the specification's locked limits. A delivered corner must lie inside " +
               shown(lowest_temperature) + " to " + shown(highest_temperature) +
               " C and be shipped by neither kit, and a comparison corner must be shipped by its own kit.\n\n";
    std::vector<std::vector<std::string>> locked_rows;
    for (const auto& entry : inventory.locked) {
        const auto& corner = entry.corner;
        locked_rows.push_back({corner.name, corner.role, corner.library, corner.process, shown(corner.vdd),
                               shown(corner.temperature),
                               entry.shipped_by.empty() ? "neither kit" : joined(entry.shipped_by)});
    }
    out << rst_table({"Corner", "Role", "Library", "Process", "VDD (V)", "Temperature (C)", "Shipped by"},
                     locked_rows)
        << "\n";

    // Header values
    out << heading("Header values", '-');
    out << "Every file of a library holds the values below. The nominal and operating conditions follow each "
           "file's corner and stand in the corner tables.\n\n";
    std::vector<std::string> titles = {"Attribute"};
    std::vector<std::vector<std::pair<std::string, std::string>>> values;
    for (const auto& library : inventory.libraries) {
        titles.push_back(library.library);
        values.push_back(shared_values(library.reference().header));
    }
    std::vector<std::vector<std::string>> header_rows;
    if (!values.empty()) {
        for (size_t k = 0; k < values[0].size(); ++k) {
            std::vector<std::string> row = {values[0][k].first};
            for (const auto& library : values)
                row.push_back(library[k].second);
            header_rows.push_back(row);
        }
        std::vector<std::string> row = {"reference corner"};
        for (const auto& library : inventory.libraries)
            row.push_back(library.reference_corner);
        header_rows.push_back(row);
    }
    out << rst_table(titles, header_rows) << "\n";

    // Cells
    out << heading("Cells", '-');
    out << "A cell of the plan (cells/plan.txt) must be present in every file of each library it is built in.\n\n";
    std::vector<std::string> cell_titles = {"Cell"};
    for (const auto& library : inventory.libraries)
        cell_titles.push_back(library.library);
    std::vector<std::vector<std::string>> cell_rows;
    if (!inventory.libraries.empty()) {
        for (size_t c = 0; c < inventory.libraries[0].cells.size(); ++c) {
            std::vector<std::string> row = {inventory.libraries[0].cells[c].cell};
            for (const auto& library : inventory.libraries) {
                const auto& entry = library.cells[c];
                std::string text = entry.present ? "present" : "absent";
                text += entry.planned ? ", built" : ", not built";
                row.push_back(text);
            }
            cell_rows.push_back(row);
        }
    }
    out << rst_table(cell_titles, cell_rows) << "\n";

    // Grids
    out << heading("Grids", '-');
    out << "Index grids of every timing table of each present cell at the library's reference corner, in ns "
           "and pF. Tables of one arc with the same grid share a row.\n\n";
    for (const auto& library : inventory.libraries) {
        for (const auto& entry : library.cells) {
            if (!entry.present)
                continue;
            out << heading(library.library + "__" + entry.cell, '~');
            std::vector<std::vector<std::string>> rows;
            for (const auto& pin : entry.grid.pins) {
                for (const auto& timing : pin.timings) {
                    // tables with one grid share a row
                    std::vector<std::pair<std::vector<std::string>, const kit::TableGrid*>> groups;
                    for (const auto& table : timing.tables) {
                        bool placed = false;
                        for (auto& group : groups)
                            if (group.second->index_1 == table.index_1 && group.second->index_2 == table.index_2) {
                                group.first.push_back(table.name);
                                placed = true;
                            }
                        if (!placed)
                            groups.push_back({{table.name}, &table});
                    }
                    for (const auto& group : groups)
                        rows.push_back({pin.name, timing.related_pin, timing.timing_type, timing.when,
                                        joined(group.first), joined(group.second->index_1),
                                        joined(group.second->index_2)});
                }
            }
            out << rst_table({"Pin", "Related pin", "Timing type", "When", "Tables", "index_1", "index_2"}, rows);
            out << "\n";
        }

        // Other files, grouped by what differs
        std::vector<std::pair<std::string, std::vector<std::string>>> differ;  // "FILE: kinds", cells
        size_t present = 0;
        for (const auto& entry : library.cells) {
            if (!entry.present)
                continue;
            ++present;
            for (const auto& text : entry.grids_differ_at) {
                auto found = std::find_if(differ.begin(), differ.end(),
                                          [&](const auto& item) { return item.first == text; });
                if (found == differ.end())
                    differ.push_back({text, {entry.cell}});
                else
                    found->second.push_back(entry.cell);
            }
        }
        if (differ.empty()) {
            out << "Every file of " << library.library << " has the grids above.\n\n";
        } else {
            out << "The other files of " << library.library << " differ from the grids above as listed.\n\n";
            std::sort(differ.begin(), differ.end());
            std::vector<std::vector<std::string>> rows;
            for (const auto& [text, cells] : differ) {
                size_t colon = text.find(": ");
                rows.push_back({text.substr(0, colon), cells.size() == present ? "every cell" : joined(cells),
                                text.substr(colon + 2)});
            }
            out << rst_table({"File", "Cells", "Differs in"}, rows) << "\n";
        }
    }
    std::string text = out.str();
    while (text.size() > 1 && text[text.size() - 1] == '\n' && text[text.size() - 2] == '\n')
        text.pop_back();
    return text;
}

}  // namespace zoset::inventory
