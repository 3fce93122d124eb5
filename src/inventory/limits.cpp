#include "inventory/limits.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>

#include "error.h"
#include "measure/bench.h"

namespace zoset::inventory {

namespace {

struct Value {
    std::string text;
    bool quoted = false;
    int line = 0;
};

std::string trim(const std::string& text)
{
    size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

// Drops a # comment that is not inside a string
std::string without_comment(const std::string& line)
{
    bool in_string = false;
    for (size_t i = 0; i < line.size(); ++i) {
        if (line[i] == '"' && (i == 0 || line[i - 1] != '\\'))
            in_string = !in_string;
        else if (line[i] == '#' && !in_string)
            return line.substr(0, i);
    }
    return line;
}

[[noreturn]] void fail(const std::string& path, int line, const std::string& message)
{
    throw Error(path + ":" + std::to_string(line) + ": " + message);
}

double number(const std::string& path, const Value& value, const std::string& key)
{
    const char* begin = value.text.c_str();
    char* end = nullptr;
    double result = std::strtod(begin, &end);
    if (value.quoted || end == begin || *end != '\0' || !std::isfinite(result))
        fail(path, value.line, key + " must be a number, got " + value.text);
    return result;
}

const Value& require(const std::string& path, int line, const std::map<std::string, Value>& table,
                     const std::string& key)
{
    auto found = table.find(key);
    if (found == table.end())
        fail(path, line, "corner has no '" + key + "'");
    return found->second;
}

}  // namespace

std::string kit_library(const std::string& kit)
{
    if (kit == "sky130hd")
        return "sky130_fd_sc_hd";
    if (kit == "sky130hdll")
        return "sky130_fd_sc_hdll";
    throw Error("kit '" + kit + "' is not a sky130 standard-cell kit (sky130hd or sky130hdll)");
}

std::vector<LockedCorner> read_locked_corners(const std::string& path, const std::string& role)
{
    if (role != "delivered" && role != "comparison")
        throw Error("corner role '" + role + "' is neither delivered nor comparison");
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open the locked limits");

    // Top-level keys and the [[corner]] tables, each as key = value
    std::map<std::string, Value> top;
    std::vector<std::map<std::string, Value>> corners;
    std::vector<int> corner_lines;
    std::map<std::string, Value>* table = &top;
    std::map<std::string, Value> ignored;
    std::string raw;
    int number_of_line = 0;
    while (std::getline(in, raw)) {
        ++number_of_line;
        std::string line = trim(without_comment(raw));
        if (line.empty())
            continue;

        // table headers
        if (line.front() == '[') {
            if (line == "[[corner]]") {
                corners.emplace_back();
                corner_lines.push_back(number_of_line);
                table = &corners.back();
            } else if (line.back() == ']') {
                ignored.clear();
                table = &ignored;
            } else {
                fail(path, number_of_line, "table header is not closed: " + line);
            }
            continue;
        }

        // key = value
        size_t equals = line.find('=');
        if (equals == std::string::npos)
            fail(path, number_of_line, "line is neither a table header nor key = value: " + line);
        std::string key = trim(line.substr(0, equals));
        std::string text = trim(line.substr(equals + 1));
        if (key.empty() || text.empty())
            fail(path, number_of_line, "key = value with an empty side: " + line);
        Value value;
        value.line = number_of_line;
        if (text.front() == '"') {
            if (text.size() < 2 || text.back() != '"')
                fail(path, number_of_line, "string is not closed: " + text);
            value.text = text.substr(1, text.size() - 2);
            value.quoted = true;
        } else {
            value.text = text;
        }
        if (table->count(key))
            fail(path, number_of_line, "key '" + key + "' appears twice in one table");
        (*table)[key] = value;
    }

    auto kit = top.find("kit");
    if (kit == top.end() || !kit->second.quoted)
        fail(path, 1, "no kit = \"...\" line");
    std::string library = kit_library(kit->second.text);
    if (corners.empty())
        fail(path, 1, "no [[corner]] table");

    // Corners
    std::vector<LockedCorner> out;
    for (size_t i = 0; i < corners.size(); ++i) {
        const auto& entry = corners[i];
        int line = corner_lines[i];
        for (const auto& [key, value] : entry)
            if (key != "name" && key != "process" && key != "vdd" && key != "temp")
                fail(path, value.line, "corner key '" + key + "' is not name, process, vdd or temp");
        LockedCorner corner;
        corner.name = require(path, line, entry, "name").text;
        corner.process = require(path, line, entry, "process").text;
        corner.vdd = number(path, require(path, line, entry, "vdd"), "vdd");
        corner.temperature = number(path, require(path, line, entry, "temp"), "temp");
        corner.role = role;
        corner.library = library;
        corner.source = path;
        corner.line = line;

        // The name spells the same corner
        measure::Corner named = measure::parse_corner(corner.name);
        if (named.process != corner.process || std::fabs(named.vdd - corner.vdd) > 1e-9 ||
            std::fabs(named.temperature - corner.temperature) > 1e-9)
            fail(path, line, "corner " + corner.name + " does not match its process, vdd and temp entries");
        out.push_back(corner);
    }
    return out;
}

}  // namespace zoset::inventory
