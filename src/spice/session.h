#pragma once

#include <map>
#include <string>
#include <vector>

#include "error.h"

namespace zoset::spice {

// Simulator failure: never a reading, never a failing point
class SimulatorError : public Error {
public:
    explicit SimulatorError(const std::string& message) : Error(message) {}
};

// Accepted time points of one transient, with the saved node voltages
struct Waveform {
    std::vector<double> time;
    std::map<std::string, std::vector<double>> nodes;  // lower-case node name

    const std::vector<double>& node(const std::string& name) const;
};

struct TransientSettings {
    double step = 1e-12;      // print step, s
    double stop = 0;          // s
    double max_step = 50e-12; // s
};

// The one libngspice instance of this process. ngspice keeps global state, so a worker
// owns exactly one session and drives it from one thread.
class Session {
public:
    static Session& instance();

    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    // Loads a deck once; it must carry no analysis of its own
    void load(const std::string& deck_path);

    // Commands of the kit's ngspice init, as run before the first deck
    const std::vector<std::string>& init() const { return init_; }

    void command(const std::string& line);
    void alter_pwl(const std::string& source, const std::vector<double>& points);
    void alter(const std::string& device, double value);

    // One transient; throws SimulatorError unless it reached its stop time cleanly
    Waveform transient(const TransientSettings& settings, const std::vector<std::string>& nodes);

    // Text ngspice printed since the last call, for diagnostics
    std::string take_output();

    // Callback entry points
    void on_text(const std::string& text);
    void on_exit(int status);
    void on_init_data(const std::vector<std::string>& names);
    void on_data(const std::vector<double>& values);

private:
    Session();

    void run_command(const std::string& line);
    void check_clean(const std::string& what) const;

    std::vector<std::string> init_;
    std::string output_;
    std::vector<std::string> problems_;
    bool exited_ = false;
    bool loaded_ = false;

    std::vector<std::string> wanted_;
    std::vector<int> columns_;  // vector index of each wanted node, -1 for time
    int time_column_ = -1;
    Waveform current_;
};

// The kit's ngspice init (sky130A's libs.tech/ngspice/spinit under $PDK_ROOT)
std::string kit_init_path();

// Commands of an init file, one per line that is neither blank nor a comment; throws on a file
// without any
std::vector<std::string> init_commands(const std::string& text, const std::string& path);

// Lines of ngspice output that void an evaluation
bool is_problem_line(const std::string& line);

// Model card notices that are known and accepted (BSIM4's negative Eta0 of the ss and ff cards)
bool is_model_notice(const std::string& line);

}  // namespace zoset::spice
