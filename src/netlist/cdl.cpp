#include "netlist/cdl.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <vector>

#include "error.h"

namespace zoset::netlist {
namespace {

constexpr const char* kPrefix = "sky130_fd_pr__";
constexpr double kTolerance = 1e-9;  // um, far below the 5 nm grid

// Model bins in um, from the kit's sky130_fd_pr__special_*_01v8*.pm3.spice files. The regular
// 1.8 V models start at w = 0.42, and the special ones cover w = 0.36 to 0.42 at l = 0.15 to 0.18.
constexpr double kRegularMinWidth = 0.42;
constexpr double kSpecialMinWidth = 0.36;
constexpr double kSpecialMaxWidth = 0.42;
constexpr double kSpecialMinLength = 0.15;
constexpr double kSpecialMaxLength = 0.18;

struct Model {
    const char* name;    // without the prefix
    const char* narrow;  // model taken below kRegularMinWidth, nullptr when there is none
};

// known models and their narrow bins
constexpr Model kModels[] = {
    {"nfet_01v8", "special_nfet_01v8"},
    {"pfet_01v8_hvt", "special_pfet_01v8_hvt"},
    {"pfet_01v8", nullptr},
    {"nfet_01v8_lvt", nullptr},
    {"pfet_01v8_lvt", nullptr},
    {"special_nfet_01v8", "special_nfet_01v8"},
    {"special_pfet_01v8_hvt", "special_pfet_01v8_hvt"},
};

// dropped CDL parameters
const char* const kDropped[] = {"sa", "sb", "sd", "topography", "area", "perim"};

struct Statement {
    int line = 0;                 // first physical line
    std::vector<std::string> tokens;
    std::vector<int> token_lines;  // physical line of each token
};

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string where(const std::string& path, int line) {
    return path + ":" + std::to_string(line) + ": ";
}

void split_into(const std::string& text, int line, Statement& statement) {
    std::istringstream words(text);
    std::string word;
    while (words >> word) {
        statement.tokens.push_back(word);
        statement.token_lines.push_back(line);
    }
}

// CDL statements, continuations joined
std::vector<Statement> read_statements(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot open CDL file");
    std::vector<Statement> statements;
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        const auto first = text.find_first_not_of(" \t\r");
        if (first == std::string::npos || text[first] == '*') continue;
        if (text[first] == '+') {
            if (statements.empty())
                throw Error(where(path, number) + "continuation line with nothing to continue");
            split_into(text.substr(first + 1), number, statements.back());
            continue;
        }
        statements.push_back({number, {}, {}});
        split_into(text.substr(first), number, statements.back());
    }
    if (in.bad()) throw Error(path + ": read error");
    return statements;
}

// The CDL writes lengths as plain decimals in um, so a unit suffix (0.42u) is refused
bool parse_number(const std::string& text, double& value) {
    size_t i = 0;
    if (i < text.size() && (text[i] == '+' || text[i] == '-')) ++i;
    size_t digits = 0;
    while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) ++i, ++digits;
    if (i < text.size() && text[i] == '.') {
        ++i;
        while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) ++i, ++digits;
    }
    if (digits == 0) return false;
    if (i < text.size() && (text[i] == 'e' || text[i] == 'E')) {
        ++i;
        if (i < text.size() && (text[i] == '+' || text[i] == '-')) ++i;
        size_t exponent = 0;
        while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i])))
            ++i, ++exponent;
        if (exponent == 0) return false;
    }
    if (i != text.size()) return false;
    value = std::strtod(text.c_str(), nullptr);
    return std::isfinite(value);
}

std::string format(double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

struct Device {
    std::string name;
    std::vector<std::string> nodes;  // d g s b
    std::string model;               // with the prefix
    double w = 0;
    double l = 0;
    long m = 1;
};

std::string known_models() {
    std::string list;
    for (const auto& model : kModels) list += std::string(list.empty() ? "" : ", ") + model.name;
    return list;
}

std::string spice_model(const std::string& cdl_model, double w, double l, const std::string& at) {
    std::string name = lower(cdl_model);
    if (name.rfind(kPrefix, 0) == 0) name = name.substr(std::string(kPrefix).size());
    const Model* found = nullptr;
    for (const auto& model : kModels)
        if (name == model.name) found = &model;
    if (!found)
        throw Error(at + "unknown device model " + cdl_model + " (known: " + known_models() + ")");
    const bool special = name.rfind("special_", 0) == 0;
    if (!special && w >= kRegularMinWidth - kTolerance) return kPrefix + name;
    const bool narrow_bin = w >= kSpecialMinWidth - kTolerance &&
                            w <= kSpecialMaxWidth + kTolerance &&
                            l >= kSpecialMinLength - kTolerance &&
                            l <= kSpecialMaxLength + kTolerance;
    if (found->narrow && narrow_bin) return kPrefix + std::string(found->narrow);
    throw Error(at + "no model bin for " + cdl_model + " at w = " + format(w) +
                " um, l = " + format(l) + " um");
}

long parse_count(const std::string& key, const std::string& text, const std::string& at) {
    double value = 0;
    if (!parse_number(text, value) || value < 1 || value != std::floor(value) || value > 1e6)
        throw Error(at + key + " = '" + text + "' is not a positive whole number");
    return static_cast<long>(value);
}

Device parse_device(const Statement& statement, const std::string& path) {
    const std::string at = where(path, statement.line);
    const auto& tokens = statement.tokens;
    Device device;
    device.name = tokens[0];
    size_t positional = 1;
    while (positional < tokens.size() && tokens[positional].find('=') == std::string::npos)
        ++positional;
    // name, four nodes, model
    if (positional < 6)
        throw Error(at + "device " + device.name + " has " + std::to_string(positional - 1) +
                    " fields before its parameters, four nodes and a model are needed");
    device.nodes.assign(tokens.begin() + 1, tokens.begin() + 5);
    const std::string cdl_model = tokens[5];

    std::map<std::string, std::string> parameters;
    std::map<std::string, int> lines;
    for (size_t i = 6; i < tokens.size(); ++i) {
        const auto equals = tokens[i].find('=');
        const std::string here = where(path, statement.token_lines[i]);
        if (equals == std::string::npos || equals == 0 || equals + 1 == tokens[i].size())
            throw Error(here + "device " + device.name + ": parameter '" + tokens[i] +
                        "' is not key=value");
        const std::string key = lower(tokens[i].substr(0, equals));
        if (!parameters.emplace(key, tokens[i].substr(equals + 1)).second)
            throw Error(here + "device " + device.name + ": parameter " + key + " given twice");
        lines[key] = statement.token_lines[i];
    }

    bool has_w = false, has_l = false;
    long m = 1, mult = 1;
    for (const auto& [key, value] : parameters) {
        const std::string here = where(path, lines[key]) + "device " + device.name + ": ";
        if (key == "w" || key == "l") {
            double number = 0;
            if (!parse_number(value, number) || number <= 0)
                throw Error(here + key + " = '" + value + "' is not a positive number in um");
            (key == "w" ? device.w : device.l) = number;
            (key == "w" ? has_w : has_l) = true;
        } else if (key == "m") {
            m = parse_count(key, value, here);
        } else if (key == "mult") {
            mult = parse_count(key, value, here);
        } else if (key == "nf") {
            if (parse_count(key, value, here) != 1)
                throw Error(here + "nf other than 1 is not supported");
        } else if (std::find(std::begin(kDropped), std::end(kDropped), key) ==
                   std::end(kDropped)) {
            throw Error(here + "unsupported parameter " + key);
        }
    }
    if (!has_w || !has_l)
        throw Error(at + "device " + device.name + " has no " + (has_w ? "l" : "w"));
    device.m = m * mult;
    device.model = spice_model(cdl_model, device.w, device.l,
                               where(path, statement.token_lines[5]) + "device " + device.name +
                                   ": ");
    return device;
}

}  // namespace

std::string convert_cdl(const std::string& cdl_path, const std::string& cell) {
    const auto statements = read_statements(cdl_path);

    // the cell's .SUBCKT
    size_t begin = statements.size();
    for (size_t i = 0; i < statements.size(); ++i) {
        const auto& tokens = statements[i].tokens;
        if (lower(tokens[0]) != ".subckt") continue;
        if (tokens.size() < 2)
            throw Error(where(cdl_path, statements[i].line) + ".SUBCKT without a name");
        if (tokens[1] != cell) continue;
        if (begin != statements.size())
            throw Error(where(cdl_path, statements[i].line) + "cell " + cell + " defined twice");
        begin = i;
    }
    if (begin == statements.size()) throw Error(cdl_path + ": cell " + cell + " not found");
    const Statement& header = statements[begin];
    size_t end = begin + 1;
    while (end < statements.size() && lower(statements[end].tokens[0]) != ".ends" &&
           lower(statements[end].tokens[0]) != ".subckt")
        ++end;
    if (end == statements.size() || lower(statements[end].tokens[0]) != ".ends")
        throw Error(where(cdl_path, header.line) + ".SUBCKT " + cell + " has no .ENDS");
    const auto& ends = statements[end].tokens;
    if (ends.size() > 1 && ends[1] != cell)
        throw Error(where(cdl_path, statements[end].line) + ".ENDS " + ends[1] +
                    " closes .SUBCKT " + cell);

    // ports
    std::vector<std::string> ports(header.tokens.begin() + 2, header.tokens.end());
    for (const auto& port : ports)
        if (port.find('=') != std::string::npos || lower(port) == "params:")
            throw Error(where(cdl_path, header.line) + "subcircuit parameters are not supported");

    // devices
    std::vector<Device> devices;
    for (size_t i = begin + 1; i < end; ++i) {
        const auto& statement = statements[i];
        if (std::toupper(static_cast<unsigned char>(statement.tokens[0][0])) != 'M')
            throw Error(where(cdl_path, statement.line) + "element " + statement.tokens[0] +
                        " is not a MOSFET; only M devices are converted");
        devices.push_back(parse_device(statement, cdl_path));
    }

    // SPICE text
    std::ostringstream out;
    out << "* Generated by `zoset netlist` from " << cdl_path << ", cell " << cell << "\n"
        << "* For the sky130_fd_pr__ models of libs.tech/combined (.option scale=1.0u: w, l, pd, ps"
           " in um, ad, as in um2)\n"
        << "* Diffusion per finger (Netlists, section Diffusion rule): ad = as = " << format(diffusion_area(1))
        << " * w, pd = ps = " << format(diffusion_perimeter(1) - diffusion_perimeter(0))
        << " * w + " << format(diffusion_perimeter(0)) << "\n";
    out << ".subckt " << cell;
    for (const auto& port : ports) out << " " << port;
    out << "\n";
    for (const auto& device : devices) {
        const std::string area = format(diffusion_area(device.w));
        const std::string perimeter = format(diffusion_perimeter(device.w));
        out << "X" << device.name;
        for (const auto& node : device.nodes) out << " " << node;
        out << " " << device.model << " w=" << format(device.w) << " l=" << format(device.l)
            << " m=" << device.m << " ad=" << area << " as=" << area << " pd=" << perimeter
            << " ps=" << perimeter << "\n";
    }
    out << ".ends " << cell << "\n";
    return out.str();
}

}  // namespace zoset::netlist
