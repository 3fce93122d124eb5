// Second readings of kit files for the tests: shell tools, no Liberty parsing
#pragma once

#include <cstdio>
#include <cstdlib>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "error.h"
#include "kit/header.h"

namespace zoset::kit {

inline std::string case_path(const std::string& name) { return std::string(ZOSET_TEST_CASES) + "/" + name; }

inline bool pdk_set() {
    const char* root = std::getenv("PDK_ROOT");
    return root && *root;
}

// Message of the zoset::Error thrown by the action, empty when none is thrown
inline std::string error_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

inline std::string shell(const std::string& command) {
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot run: " + command);
    std::string out;
    char buffer[4096];
    size_t count;
    while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0) out.append(buffer, count);
    int status = pclose(pipe);
    if (status != 0) throw std::runtime_error("exit status " + std::to_string(status) + ": " + command);
    if (out.empty()) throw std::runtime_error("no output: " + command);
    return out;
}

// Second reading of a kit file: zcat and awk, no Liberty parsing.
// Walks the marks in order (plain substrings, one per line), then prints the first line holding want.
inline std::string kit_line(const std::string& path, const std::string& marks, const std::string& want) {
    return shell("zcat -f '" + path + "' | awk -v marks='" + marks + "' -v want='" + want +
                 "' 'BEGIN { n = split(marks, m, \"|\"); s = 0 }"
                 " s < n { if (index($0, m[s + 1])) s++; next }"
                 " index($0, want) { print; exit }'");
}

inline std::string kit_attribute(const std::string& path, const std::string& name) {
    return shell("zcat -f '" + path + "' | grep -m1 -E '^ *" + name + " *[:(]'");
}

inline double after_colon(const std::string& line) {
    size_t colon = line.find(':');
    if (colon == std::string::npos) throw std::runtime_error("no ':' in " + line);
    return std::strtod(line.c_str() + colon + 1, nullptr);
}

inline std::string quoted_text(const std::string& line) {
    size_t open = line.find('"');
    size_t close = line.find('"', open + 1);
    if (open == std::string::npos || close == std::string::npos) throw std::runtime_error("no string in " + line);
    return line.substr(open + 1, close - open - 1);
}

inline std::vector<double> quoted_numbers(const std::string& line) {
    std::string text = quoted_text(line);
    std::vector<double> list;
    const char* cursor = text.c_str();
    for (;;) {
        char* end = nullptr;
        double value = std::strtod(cursor, &end);
        if (end == cursor) break;
        list.push_back(value);
        cursor = end;
        while (*cursor == ',' || *cursor == ' ') ++cursor;
    }
    return list;
}

// Number after the last comma of a complex attribute, voltage_map("VPWR", 1.8)
inline double last_argument(const std::string& line) {
    size_t comma = line.rfind(',');
    if (comma == std::string::npos) throw std::runtime_error("no ',' in " + line);
    return std::strtod(line.c_str() + comma + 1, nullptr);
}

inline const TimingGrid& timing_of(const PinGrid& pin, const std::string& type) {
    for (const TimingGrid& timing : pin.timings)
        if (timing.timing_type == type) return timing;
    throw std::runtime_error("pin " + pin.name + " has no " + type);
}

inline const TableGrid& table_of(const TimingGrid& timing, const std::string& name) {
    for (const TableGrid& table : timing.tables)
        if (table.name == name) return table;
    throw std::runtime_error(timing.timing_type + " has no " + name);
}

}  // namespace zoset::kit
