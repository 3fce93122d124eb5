#include "spice/session.h"

#include <ngspice/sharedspice.h>

#include "deck/template.h"
#include "kit/header.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <regex>
#include <sstream>

namespace zoset::spice {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

// node name without v() and case
std::string node_key(const std::string& vector_name)
{
    std::string key = lower(vector_name);
    if (key.size() > 3 && key.compare(0, 2, "v(") == 0 && key.back() == ')')
        key = key.substr(2, key.size() - 3);
    return key;
}

// callbacks
int send_char(char* text, int, void* user)
{
    static_cast<Session*>(user)->on_text(text ? text : "");
    return 0;
}

int send_stat(char*, int, void*) { return 0; }

int controlled_exit(int status, NG_BOOL, NG_BOOL, int, void* user)
{
    static_cast<Session*>(user)->on_exit(status);
    return 0;
}

int send_data(pvecvaluesall all, int count, int, void* user)
{
    std::vector<double> values(static_cast<size_t>(count));
    for (int i = 0; i < count; ++i)
        values[static_cast<size_t>(i)] = all->vecsa[i]->creal;
    static_cast<Session*>(user)->on_data(values);
    return 0;
}

int send_init_data(pvecinfoall info, int, void* user)
{
    std::vector<std::string> names;
    for (int i = 0; i < info->veccount; ++i)
        names.emplace_back(info->vecs[i]->vecname ? info->vecs[i]->vecname : "");
    static_cast<Session*>(user)->on_init_data(names);
    return 0;
}

int background_running(NG_BOOL, int, void*) { return 0; }

// ngspice can end a hair before the stop time it was given, so a run that falls short by
// less than this still counts
constexpr double stop_tolerance = 1e-16;

std::string format_number(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.12g", value);
    return buffer;
}

}  // namespace

const std::vector<double>& Waveform::node(const std::string& name) const
{
    auto found = nodes.find(lower(name));
    if (found == nodes.end())
        throw SimulatorError("no saved node '" + name + "' in the transient");
    return found->second;
}

bool is_model_notice(const std::string& line)
{
    // BSIM4's parameter check prints this for every transistor in some nshort bins of the kit's
    // ss and ff cards, whose Eta0 is negative at any temperature. The load equations keep the
    // DIBL coefficient positive, and the line describes the card rather than the run, so we
    // accept it at every corner.
    static const std::regex eta0(R"(\s*Warning: Eta0 = -[0-9.]+(e[-+]?[0-9]+)? is negative\.\s*)");
    return std::regex_match(line, eta0);
}

bool is_problem_line(const std::string& line)
{
    if (is_model_notice(line))
        return false;
    std::string text = lower(line);
    for (const char* word : {"error", "warning", "aborted", "too small", "singular", "failed"})
        if (text.find(word) != std::string::npos)
            return true;
    return false;
}

std::string kit_init_path() { return kit::pdk_root() + "/sky130A/libs.tech/ngspice/spinit"; }

std::vector<std::string> init_commands(const std::string& text, const std::string& path)
{
    std::vector<std::string> commands;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        const auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '*' || line[first] == '#')
            continue;
        const auto last = line.find_last_not_of(" \t\r");
        commands.push_back(line.substr(first, last - first + 1));
    }
    if (commands.empty())
        throw SimulatorError("ngspice init " + path + " holds no command");
    return commands;
}

Session& Session::instance()
{
    static Session session;
    return session;
}

Session::Session()
{
    int status = ngSpice_Init(send_char, send_stat, controlled_exit, send_data, send_init_data,
                              background_running, this);
    if (status != 0 || exited_)
        throw SimulatorError("libngspice did not initialise\n" + output_);

    // ngspice's device loop starts OpenMP threads by default. We set one thread, because a
    // worker is one process on one core.
    command("set num_threads=1");

    // The kit's init selects its compatibility mode (ngbehavior=hsa), which ngspice applies
    // when a deck is read, so it runs before any load. In the default mode a length on a bin
    // boundary, such as the hdll pfets' l = 0.18 um, takes the lower bin.
    const std::string path = kit_init_path();
    for (const auto& line : init_commands(deck::read_file(path), path)) {
        command(line);
        init_.push_back(line);
    }
}

void Session::on_text(const std::string& text)
{
    // strip the stream prefix
    std::string line = text;
    for (const char* prefix : {"stdout ", "stderr "})
        if (line.compare(0, 7, prefix) == 0)
            line = line.substr(7);
    output_ += line;
    output_ += '\n';
    if (is_problem_line(line))
        problems_.push_back(line);
}

void Session::on_exit(int status)
{
    exited_ = true;
    problems_.push_back("ngspice asked for a controlled exit, status " + std::to_string(status));
}

void Session::on_init_data(const std::vector<std::string>& names)
{
    // columns of time and the wanted nodes
    columns_.assign(wanted_.size(), -2);
    time_column_ = -1;
    for (size_t i = 0; i < names.size(); ++i) {
        std::string key = node_key(names[i]);
        if (key == "time")
            time_column_ = static_cast<int>(i);
        for (size_t w = 0; w < wanted_.size(); ++w)
            if (key == wanted_[w])
                columns_[w] = static_cast<int>(i);
    }
}

void Session::on_data(const std::vector<double>& values)
{
    if (time_column_ < 0 || static_cast<size_t>(time_column_) >= values.size())
        return;
    current_.time.push_back(values[static_cast<size_t>(time_column_)]);
    for (size_t w = 0; w < wanted_.size(); ++w) {
        int column = columns_[w];
        if (column >= 0 && static_cast<size_t>(column) < values.size())
            current_.nodes[wanted_[w]].push_back(values[static_cast<size_t>(column)]);
    }
}

void Session::run_command(const std::string& line)
{
    if (exited_)
        throw SimulatorError("ngspice has exited; no further command is possible");
    // mutable copy for ngSpice_Command
    std::vector<char> buffer(line.begin(), line.end());
    buffer.push_back('\0');
    int status = ngSpice_Command(buffer.data());
    if (status != 0)
        problems_.push_back("command '" + line + "' returned " + std::to_string(status));
}

void Session::check_clean(const std::string& what) const
{
    if (problems_.empty() && !exited_)
        return;
    std::ostringstream message;
    message << what << " failed in ngspice:";
    for (const auto& problem : problems_)
        message << "\n  " << problem;
    throw SimulatorError(message.str());
}

void Session::load(const std::string& deck_path)
{
    problems_.clear();
    output_.clear();
    run_command("source " + deck_path);
    check_clean("loading " + deck_path);
    loaded_ = true;
}

void Session::command(const std::string& line)
{
    problems_.clear();
    run_command(line);
    check_clean("'" + line + "'");
}

void Session::alter_pwl(const std::string& source, const std::vector<double>& points)
{
    std::string line = "alter @" + source + "[pwl] = [";
    for (double value : points)
        line += " " + format_number(value);
    line += " ]";
    command(line);
}

void Session::alter(const std::string& device, double value)
{
    command("alter " + device + " = " + format_number(value));
}

Waveform Session::transient(const TransientSettings& settings, const std::vector<std::string>& nodes)
{
    if (!loaded_)
        throw SimulatorError("no deck is loaded");

    // fresh state for this run
    problems_.clear();
    output_.clear();
    wanted_.clear();
    for (const auto& node : nodes)
        wanted_.push_back(lower(node));
    columns_.clear();
    time_column_ = -1;
    current_ = Waveform{};

    // run and keep the waveform
    run_command("tran " + format_number(settings.step) + " " + format_number(settings.stop) + " 0 " +
                format_number(settings.max_step));
    Waveform result = std::move(current_);
    current_ = Waveform{};

    // free the plot
    run_command("destroy all");

    // clean run with every node saved
    check_clean("transient");
    if (time_column_ < 0)
        throw SimulatorError("transient sent no time vector");
    for (size_t w = 0; w < wanted_.size(); ++w)
        if (columns_[w] < 0)
            throw SimulatorError("transient did not save node '" + wanted_[w] + "'");

    // stop time reached
    double reached = result.time.empty() ? 0 : result.time.back();
    if (result.time.size() < 2 || reached < settings.stop - stop_tolerance)
        throw SimulatorError("transient stopped at " + format_number(reached) + " s of " +
                             format_number(settings.stop) + " s (" +
                             format_number(settings.stop - reached) + " s short)");
    return result;
}

std::string Session::take_output()
{
    std::string text;
    text.swap(output_);
    return text;
}

}  // namespace zoset::spice
