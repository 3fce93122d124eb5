#include "cell/description.h"

#include <algorithm>
#include <fstream>
#include <set>
#include <sstream>

#include "error.h"

namespace zoset::cell {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

bool contains(const std::vector<std::string>& list, const std::string& word)
{
    return std::find(list.begin(), list.end(), word) != list.end();
}

}  // namespace

bool is_edge_arc(const std::string& timing_type)
{
    return timing_type == "rising_edge" || timing_type == "falling_edge";
}

bool is_async_arc(const std::string& timing_type)
{
    return timing_type == "clear" || timing_type == "preset";
}

const SidePin* Description::side_pin(const std::string& pin) const
{
    for (const auto& candidate : side)
        if (candidate.pin == pin)
            return &candidate;
    return nullptr;
}

bool Description::is_supply(const std::string& port) const
{
    return contains(power, port) || contains(ground, port);
}

std::vector<std::string> Description::inputs() const
{
    std::vector<std::string> result;
    for (const auto& port : ports)
        if (!is_supply(port) && port != output)
            result.push_back(port);
    return result;
}

Description parse(const std::string& text, const std::string& origin)
{
    Description cell;
    std::set<std::string> seen;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    std::map<std::string, int> key_lines;
    std::vector<int> side_lines, constraint_lines, delay_lines;

    auto fail = [&](const std::string& why) {
        throw Error(origin + ":" + std::to_string(number) + ": " + why);
    };

    while (std::getline(stream, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        auto words = split(line);
        if (words.empty())
            continue;
        const std::string key = words[0];
        std::vector<std::string> args(words.begin() + 1, words.end());
        if (args.empty())
            fail("'" + key + "' has no value");

        auto single = [&]() {
            if (args.size() != 1)
                fail("'" + key + "' takes one value");
            if (seen.count(key))
                fail("'" + key + "' given twice");
            return args[0];
        };

        if (key == "cell") {
            cell.name = single();
        } else if (key == "libraries") {
            cell.libraries = args;
        } else if (key == "kind") {
            cell.kind = single();
            if (cell.kind != "flip-flop")
                fail("kind '" + cell.kind + "' is not built yet");
        } else if (key == "ports") {
            cell.ports = args;
        } else if (key == "power") {
            cell.power = args;
        } else if (key == "ground") {
            cell.ground = args;
        } else if (key == "clock") {
            if (args.size() != 2 || (args[1] != "rise" && args[1] != "fall"))
                fail("'clock' takes a pin and rise or fall");
            cell.clock = args[0];
            cell.clock_rise = args[1] == "rise";
        } else if (key == "output") {
            cell.output = single();
        } else if (key == "state") {
            if (args.size() != 2)
                fail("'state' takes two names");
            cell.state = args[0];
            cell.state_negated = args[1];
        } else if (key == "ff") {
            for (const auto& pair : args) {
                auto equals = pair.find('=');
                if (equals == std::string::npos || equals == 0 || equals + 1 == pair.size())
                    fail("'ff' entry '" + pair + "' is not name=value");
                std::string name = pair.substr(0, equals);
                if (name != "clocked_on" && name != "next_state" && name != "clear" && name != "preset")
                    fail("unknown ff attribute '" + name + "'");
                cell.ff[name] = pair.substr(equals + 1);
            }
        } else if (key == "function") {
            if (args.size() != 2)
                fail("'function' takes a pin and an expression without spaces");
            cell.functions[args[0]] = args[1];
        } else if (key == "side") {
            if (args.size() != 2 || (args[1] != "high" && args[1] != "low"))
                fail("'side' takes a pin and high or low");
            cell.side.push_back({args[0], args[1] == "high"});
            side_lines.push_back(number);
        } else if (key == "constraint") {
            if (args.size() != 3)
                fail("'constraint' takes a pin, a setup type and a hold type");
            cell.constraints.push_back({args[0], args[1], args[2]});
            constraint_lines.push_back(number);
        } else if (key == "delay") {
            if (args.size() != 3)
                fail("'delay' takes a related pin, an output and a timing type");
            if (!is_edge_arc(args[2]) && !is_async_arc(args[2]))
                fail("unknown delay timing type '" + args[2] + "'");
            cell.delays.push_back({args[0], args[1], args[2]});
            delay_lines.push_back(number);
        } else {
            fail("unknown key '" + key + "'");
        }
        seen.insert(key);
        key_lines[key] = number;
    }

    // Consistency, each fault at the line that declared it; a missing key has no line
    for (const char* required : {"cell", "kind", "ports", "power", "ground", "clock", "output", "ff"})
        if (!seen.count(required))
            throw Error(origin + ": missing '" + required + "'");
    auto known = [&](const std::string& pin, const std::string& where, int line) {
        number = line;
        if (!contains(cell.ports, pin))
            fail(where + " pin '" + pin + "' is not a port");
    };
    for (const auto& pin : cell.power)
        known(pin, "power", key_lines["power"]);
    for (const auto& pin : cell.ground)
        known(pin, "ground", key_lines["ground"]);
    known(cell.clock, "clock", key_lines["clock"]);
    known(cell.output, "output", key_lines["output"]);
    for (size_t i = 0; i < cell.side.size(); ++i)
        known(cell.side[i].pin, "side", side_lines[i]);
    for (size_t i = 0; i < cell.constraints.size(); ++i)
        known(cell.constraints[i].pin, "constraint", constraint_lines[i]);
    for (size_t i = 0; i < cell.delays.size(); ++i) {
        const auto& arc = cell.delays[i];
        known(arc.from, "delay", delay_lines[i]);
        known(arc.to, "delay", delay_lines[i]);
        for (size_t j = 0; j < i; ++j)
            if (cell.delays[j].from == arc.from && cell.delays[j].to == arc.to &&
                cell.delays[j].timing_type == arc.timing_type)
                fail("delay " + arc.from + " to " + arc.to + " " + arc.timing_type + " given twice");
        if (is_edge_arc(arc.timing_type)) {
            // measured from the clock's own edge
            if (arc.from != cell.clock)
                fail(arc.timing_type + " arc from '" + arc.from + "', which is not the clock");
            if ((arc.timing_type == "rising_edge") != cell.clock_rise)
                fail(arc.timing_type + " arc on a clock whose edge is " + (cell.clock_rise ? "rise" : "fall"));
        } else {
            // measured by taking a side pin away from its level
            if (!cell.side_pin(arc.from))
                fail(arc.timing_type + " pin '" + arc.from + "' is not a side pin");
            if (!cell.ff.count(arc.timing_type))
                fail(arc.timing_type + " arc without an ff " + arc.timing_type + " attribute");
        }
    }
    number = key_lines["ports"];
    for (const auto& input : cell.inputs()) {
        bool driven = input == cell.clock;
        for (const auto& side : cell.side)
            driven = driven || side.pin == input;
        for (const auto& arc : cell.constraints)
            driven = driven || arc.pin == input;
        if (!driven)
            fail("input '" + input + "' has no level or role");
    }
    return cell;
}

Description load(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("cannot read cell description " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parse(text.str(), path);
}

}  // namespace zoset::cell
