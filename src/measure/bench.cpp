#include "measure/bench.h"

#include <cmath>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <functional>
#include <regex>
#include <sstream>

#include "deck/template.h"
#include "measure/waveform.h"
#include "stimulus/pulse.h"

namespace zoset::measure {

namespace {

// Initialising pulse and quiet time
constexpr double first_edge = 0.2e-9;
constexpr double second_edge = 1.9e-9;
constexpr double fast_ramp = 20e-12;
constexpr double quiet = 2.4e-9;

std::string number(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.17g", value);
    return buffer;
}

std::string spice_number(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

// Initialising pulse, reference edge, return
void apply_clock(const cell::Description& cell, double vdd, double reference, double ramp, double stop,
                 double release = 0)
{
    stimulus::ClockTiming timing;
    timing.first_edge = first_edge;
    timing.second_edge = second_edge;
    timing.fast_ramp = fast_ramp;
    timing.reference = reference;
    timing.ramp = ramp;
    timing.release = release;
    double inactive = cell.clock_rise ? 0 : vdd;
    double active = cell.clock_rise ? vdd : 0;
    spice::Session::instance().alter_pwl("vclock", stimulus::clock_wave(inactive, active, timing, stop));
}

}  // namespace

Corner parse_corner(const std::string& name)
{
    static const std::regex pattern("(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9])v([0-9]+)");
    std::smatch match;
    if (!std::regex_match(name, match, pattern))
        throw Error("corner name '" + name + "' is not PROCESS_TEMPC_VvMV");
    Corner corner;
    corner.name = name;
    corner.process = match[1];
    corner.temperature = std::stod(match[3]) * (match[2].length() ? -1 : 1);
    corner.vdd = std::stod(match[4].str() + "." + match[5].str());
    return corner;
}

double full_ramp(double transition_ns, const Levels& levels)
{
    double span = levels.slew_upper - levels.slew_lower;
    if (!(transition_ns > 0) || !(span > 0) || !(levels.derate > 0))
        throw Error("ramp needs a positive transition, threshold span and derate");
    return transition_ns * 1e-9 * levels.derate / span;
}

std::string fill_deck(const BenchConfig& config)
{
    const auto& cell = config.cell;
    const double vdd = config.corner.vdd;
    std::string supplies;
    for (const auto& pin : cell.power)
        supplies += "V" + pin + " " + pin + " 0 " + spice_number(vdd) + "\n";
    for (const auto& pin : cell.ground)
        supplies += "V" + pin + " " + pin + " 0 0\n";
    std::string sides;
    for (const auto& side : cell.side)
        sides += "V" + side.pin + " " + side.pin + " 0 PWL(0 " + spice_number(side.high ? vdd : 0) + " 1 " +
                 spice_number(side.high ? vdd : 0) + ")\n";
    std::string ports;
    for (const auto& port : cell.ports)
        ports += (ports.empty() ? "" : " ") + port;
    if (cell.constraints.empty())
        throw Error(cell.name + " has no constrained pin");

    std::map<std::string, std::string> values = {
        {"cell", config.subcircuit},
        {"corner", config.corner.name},
        {"models", config.models},
        {"process", config.corner.process},
        {"netlist", config.netlist},
        {"temperature", spice_number(config.corner.temperature)},
        {"options", config.options},
        {"supplies", supplies},
        {"sides", sides},
        {"clock", cell.clock},
        {"clock_inactive", spice_number(cell.clock_rise ? 0 : vdd)},
        {"data", cell.constraints.front().pin},
        {"data_from", "0"},
        {"ports", ports},
        {"subcircuit", config.subcircuit},
        {"output", cell.output},
        {"load", spice_number(config.load_pf * 1e-12)},
    };
    for (const auto& [name, value] : config.extra)
        values[name] = value;
    return deck::fill(deck::read_file(config.deck), values, config.deck);
}

std::string bench_identity(const std::string& reading_code, const std::string& init, const std::string& deck,
                           const std::string& netlist, const std::string& models, const std::string& process)
{
    std::string text;
    for (const auto* part : {&reading_code, &init, &deck, &netlist, &models, &process})
        text += cache::sha256_hex(*part) + "\n";
    return cache::sha256_hex(text);
}

std::string encode(const Reading& reading)
{
    std::ostringstream text;
    text << "carried " << reading.carried << " crossed " << reading.crossed << " tq "
         << number(reading.tq) << " disturbance " << number(reading.disturbance) << " final "
         << reading.final_ok << "\n";
    return text.str();
}

Reading decode(const std::string& text)
{
    std::istringstream stream(text);
    Reading reading;
    std::string carried, crossed, tq, disturbance, final_ok;
    if (!(stream >> carried >> reading.carried >> crossed >> reading.crossed >> tq >> reading.tq >>
          disturbance >> reading.disturbance >> final_ok >> reading.final_ok) ||
        carried != "carried" || crossed != "crossed" || tq != "tq" || disturbance != "disturbance" ||
        final_ok != "final")
        throw Error("garbled cached reading: " + text);
    std::string rest;
    if (stream >> rest)
        throw Error("garbled cached reading, text after the last field: " + text);
    return reading;
}

bool reads_back(std::optional<double> clock, std::optional<double> data_first, std::optional<double> data_second,
                double reference, double setup, double hold, double stop)
{
    const bool returned = reference + hold < stop;
    return clock && std::abs(*clock - reference) <= stimulus_tolerance && data_first &&
           std::abs(*data_first - (reference - setup)) <= stimulus_tolerance &&
           (returned ? data_second && std::abs(*data_second - (reference + hold)) <= stimulus_tolerance
                     : !data_second);
}

ConstraintBench::ConstraintBench(BenchConfig config, NoDeck) : config_(std::move(config)), quiet_(quiet) {}

ConstraintBench::ConstraintBench(BenchConfig config, std::shared_ptr<cache::Store> cache)
    : config_(std::move(config)), cache_(std::move(cache)), quiet_(quiet)
{
    const auto& cell = config_.cell;
    const auto& arc = cell.constraints.front();
    if (cell.ff.count("next_state") == 0 || cell.ff.at("next_state") != arc.pin)
        throw Error(cell.name + ": only a flip-flop whose next state is its data pin is built");
    if (std::abs(config_.levels.input - 0.5) > 1e-9)
        throw Error("input thresholds other than 50% are not built");

    std::string deck_text = fill_deck(config_);
    std::string deck_path = config_.run_folder + "/constraint.sp";
    deck::write_file(deck_path, deck_text);
    auto& session = spice::Session::instance();
    std::string init;
    for (const auto& line : session.init())
        init += line + "\n";
    identity_ = bench_identity(reading_code(), init, deck_text, deck::read_file(config_.netlist),
                               deck::read_file(config_.models), config_.corner.process);
    double start = cpu_now();
    session.load(deck_path);
    split["model load"].cpu_seconds += cpu_now() - start;
}

double cpu_now()
{
    timespec now{};
    if (clock_gettime(CLOCK_PROCESS_CPUTIME_ID, &now) != 0)
        throw Error("cannot read the process CPU clock");
    return now.tv_sec + 1e-9 * now.tv_nsec;
}

bool ConstraintBench::output_rises() const { return edge_.data_rise; }

double ConstraintBench::stop_time(double setup) const
{
    return reference_time(setup) + clock_ramp() / 2 + window_;
}

double ConstraintBench::reference_time(double setup) const
{
    return quiet_ + std::max({std::max(setup, span_setup_) + data_ramp() / 2, clock_ramp() / 2, 0.0});
}

double ConstraintBench::data_ramp() const { return full_ramp(edge_.data_slew_ns, config_.levels); }

double ConstraintBench::store_gap() const { return quiet_ - second_edge; }

void ConstraintBench::set_store_gap(double gap)
{
    if (!(gap > 0) || !std::isfinite(gap))
        throw Error("the gap after the storing pulse must be positive");
    quiet_ = second_edge + gap;
}

double ConstraintBench::clock_ramp() const { return full_ramp(edge_.clock_slew_ns, config_.levels); }

void ConstraintBench::set_edge(const Edge& edge)
{
    edge_ = edge;
    data_ramp();
    clock_ramp();
}

void ConstraintBench::set_window(double expected_tq)
{
    if (!(expected_tq > 0))
        throw Error("window needs a positive expected output time");
    window_ = 2 * expected_tq + 0.5e-9;
}

void ConstraintBench::set_span(double setup, double hold)
{
    if (!std::isfinite(setup) || !std::isfinite(hold))
        throw Error("timeline span is not a number");
    span_setup_ = setup;
    span_hold_ = hold;
}

void ConstraintBench::settle(double held_offset, double target_tq)
{
    // Margin for the corrector's differences
    constexpr double margin = 10e-12;
    set_span(held_offset + margin, held_offset + margin);
    set_window(target_tq);
}

std::string ConstraintBench::key(double setup, double hold) const
{
    return cache::sha256_hex(identity_ + " rise " + std::to_string(edge_.data_rise) + " clock " +
                             number(edge_.clock_slew_ns) + " data " + number(edge_.data_slew_ns) +
                             " window " + number(window_) + " step " + number(max_step) + " span " +
                             number(span_setup_) + " " + number(span_hold_) +
                             " setup " + number(setup) + " hold " + number(hold) + " quiet " + number(quiet_));
}

Reading ConstraintBench::read(double setup, double hold)
{
    ++evaluations;
    Tally& tally = split[purpose];
    ++tally.evaluations;
    // A pulse whose 50% points cross never carries the new value
    if (!(setup + hold > 0)) {
        Reading reading;
        reading.carried = false;
        return reading;
    }

    std::string cache_key;
    if (cache_) {
        cache_key = key(setup, hold);
        if (auto text = cache_->get(cache_key)) {
            ++cache_hits;
            return decode(*text);
        }
    }

    Reading reading;
    const double start = cpu_now();
    const int simulations_before = simulations;
    struct Count {
        Tally& tally;
        double start;
        const int& simulations;
        int before;
        ~Count()
        {
            tally.cpu_seconds += cpu_now() - start;
            tally.simulations += simulations - before;
        }
    } count{tally, start, simulations, simulations_before};
    try {
        reading = simulate(setup, hold, max_step);
    } catch (const spice::SimulatorError& first) {
        // Rerun a failed transient at half the step, because a simulator failure is not a failing point
        ++reruns;
        try {
            reading = simulate(setup, hold, max_step / 2);
        } catch (const spice::SimulatorError& second) {
            throw spice::SimulatorError(std::string("evaluation at setup ") + number(setup) +
                                        " s, hold " + number(hold) + " s failed twice:\n" +
                                        first.what() + "\n" + second.what());
        }
    }
    if (cache_)
        cache_->put(cache_key, encode(reading));
    return reading;
}

Reading ConstraintBench::simulate(double setup, double hold, double step_limit)
{
    // A pulse that arrives after the stop never carries either and is not run
    if (!(reference_time(setup) - setup < stop_time(setup))) {
        Reading reading;
        reading.carried = false;
        return reading;
    }
    ++simulations;
    auto& session = spice::Session::instance();
    const double vdd = config_.corner.vdd;
    const double data_ramp_s = data_ramp();
    const double clock_ramp_s = clock_ramp();

    // Timeline of the run
    double reference = reference_time(setup);
    // The stop is fixed from the stimulus before the run (DR-22, DR-24): the end of the reference
    // edge and the window for the output's target time, its settling and its disturbance. A data
    // return after it is not simulated and not read back, and reaching the stop is still what
    // makes an evaluation count.
    double stop = stop_time(setup);

    const bool rise = edge_.data_rise;
    double data_from = rise ? 0 : vdd;
    double data_to = rise ? vdd : 0;
    apply_clock(config_.cell, vdd, reference, clock_ramp_s, stop);
    session.alter_pwl("vdata", stimulus::data_pulse(data_from, data_to, data_ramp_s, reference - setup,
                                                    reference + hold, stop));

    spice::TransientSettings settings;
    settings.step = std::min(1e-12, step_limit);
    settings.stop = stop;
    settings.max_step = step_limit;
    const std::string& output = config_.cell.output;
    const std::string& clock = config_.cell.clock;
    const std::string& data = config_.cell.constraints.front().pin;
    auto wave = session.transient(settings, {output, clock, data});

    // Stimulus read back
    auto clock_direction = config_.cell.clock_rise ? Direction::rise : Direction::fall;
    auto clock_cross = crossing(wave.time, wave.node(clock), vdd * config_.levels.input, clock_direction, quiet_);
    auto data_direction = rise ? Direction::rise : Direction::fall;
    auto back_direction = rise ? Direction::fall : Direction::rise;
    auto data_first = crossing(wave.time, wave.node(data), vdd * config_.levels.input, data_direction, quiet_);
    std::optional<double> data_second;
    if (data_first)
        data_second = crossing(wave.time, wave.node(data), vdd * config_.levels.input, back_direction, *data_first);
    if (!reads_back(clock_cross, data_first, data_second, reference, setup, hold, stop))
        throw spice::SimulatorError("stimulus 50% points did not read back as applied");

    // Output before the edge
    const auto& out = wave.node(output);
    double old_level = rise ? 0 : vdd;
    double new_level = rise ? vdd : 0;
    double before = value_at(wave.time, out, reference - clock_ramp_s / 2);
    if (std::abs(before - old_level) > 0.1 * vdd)
        throw Error(config_.cell.name + ": output is not at its initial level before the reference edge (setup " +
                    number(setup) + " s, hold " + number(hold) + " s, output " + number(before) + " V)");

    Reading reading;
    double threshold = vdd * (rise ? config_.levels.output_rise : config_.levels.output_fall);
    auto cross = crossing(wave.time, out, threshold, data_direction, reference - clock_ramp_s / 2);
    reading.crossed = cross.has_value();
    if (cross) {
        reading.tq = *cross - *clock_cross;
        reading.disturbance = disturbance(wave.time, out, data_direction, *cross, vdd);
    }
    double final_value = out.back();
    reading.final_ok = std::abs(final_value - new_level) <= 0.1 * vdd;
    return reading;
}

HeldLarge find_held_large(ConstraintBench& bench)
{
    HeldLarge held;
    // Past half the clock ramp, since a data edge inside the lower half of a slow clock ramp
    // is not captured (DR-29)
    held.offset = bench.data_ramp() + bench.clock_ramp() / 2 + 0.5e-9;
    bench.set_span(held.offset, held.offset);
    auto first = bench.read(held.offset, held.offset);
    if (!first.crossed || !first.final_ok)
        throw Error(bench.config().cell.name + ": output does not capture at held-large offsets of " +
                    std::to_string(held.offset * 1e9) + " ns");
    double previous = first.tq;
    for (int doubling = 1; doubling <= held_doublings; ++doubling) {
        held.offset *= 2;
        bench.set_span(held.offset, held.offset);
        bench.set_window(previous);
        auto next = bench.read(held.offset, held.offset);
        if (!next.crossed || !next.final_ok)
            throw Error(bench.config().cell.name + ": output does not capture at held-large offsets of " +
                        std::to_string(held.offset * 1e9) + " ns");
        held.doublings = doubling;
        if (std::abs(next.tq - previous) < held_settle) {
            held.tq = next.tq;
            return held;
        }
        previous = next.tq;
    }
    throw Error(bench.config().cell.name + ": tq did not settle within 0.5 ps after four doublings of the held-large offset");
}

}  // namespace zoset::measure

namespace zoset::measure {

namespace {

// Delay window settling
constexpr double settled_share = 0.02;
constexpr int window_doublings = 4;

// Delay from the input's 50% point and transition of the output's first edge after start
std::optional<DelayReading> output_edge(const std::vector<double>& time, const std::vector<double>& out, bool rise,
                                        double vdd, const Levels& levels, double start, double input_cross)
{
    auto direction = rise ? Direction::rise : Direction::fall;
    double delay_level = vdd * (rise ? levels.output_rise : levels.output_fall);
    double first_level = vdd * (rise ? levels.slew_lower : levels.slew_upper);
    double second_level = vdd * (rise ? levels.slew_upper : levels.slew_lower);
    auto cross = crossing(time, out, delay_level, direction, start);
    auto first = crossing(time, out, first_level, direction, start);
    auto second = first ? crossing(time, out, second_level, direction, *first) : std::nullopt;
    if (!cross || !first || !second)
        return std::nullopt;
    DelayReading reading;
    reading.delay = *cross - input_cross;
    reading.transition = (*second - *first) / levels.derate;
    return reading;
}

}  // namespace

DelayBench::DelayBench(BenchConfig config) : config_(std::move(config))
{
    std::string deck_text = fill_deck(config_);
    std::string deck_path = config_.run_folder + "/delay.sp";
    deck::write_file(deck_path, deck_text);
    spice::Session::instance().load(deck_path);
}

spice::Waveform DelayBench::run(bool data_rise, double clock_ramp, double data_ramp, double data_middle,
                                double reference, double stop, double step_limit, double release,
                                double data_back)
{
    ++simulations;
    auto& session = spice::Session::instance();
    const double vdd = config_.corner.vdd;
    apply_clock(config_.cell, vdd, reference, clock_ramp, stop, release);
    double from = data_rise ? 0 : vdd;
    double to = vdd - from;
    session.alter_pwl("vdata", data_back != 0
                                   ? stimulus::data_pulse(from, to, data_ramp, data_middle, data_back, stop)
                                   : stimulus::single_edge(from, to, data_ramp, data_middle, stop));

    spice::TransientSettings settings;
    settings.step = std::min(1e-12, step_limit);
    settings.stop = stop;
    settings.max_step = step_limit;
    const std::string& data = config_.cell.constraints.front().pin;
    std::vector<std::string> nodes = {config_.cell.output, config_.cell.clock, data, "vclock#branch", "vdata#branch"};
    for (const auto& side : config_.cell.side) {
        nodes.push_back("v" + side.pin + "#branch");
        nodes.push_back(side.pin);
    }
    return session.transient(settings, nodes);
}

spice::Waveform DelayBench::run_twice(bool data_rise, double clock_ramp, double data_ramp,
                                      double data_middle, double reference, double stop, double release,
                                      double data_back)
{
    try {
        return run(data_rise, clock_ramp, data_ramp, data_middle, reference, stop, max_step, release, data_back);
    } catch (const spice::SimulatorError& first) {
        ++reruns;
        try {
            return run(data_rise, clock_ramp, data_ramp, data_middle, reference, stop, max_step / 2, release,
                       data_back);
        } catch (const spice::SimulatorError& second) {
            throw spice::SimulatorError(std::string("delay run failed twice:\n") + first.what() + "\n" +
                                        second.what());
        }
    }
}

DelayReading DelayBench::read(const DelayPoint& point)
{
    auto& session = spice::Session::instance();
    session.alter("cload", point.load_pf * 1e-12);

    const double vdd = config_.corner.vdd;
    const auto& levels = config_.levels;
    double clock_ramp = full_ramp(point.input_slew_ns, levels);
    double data_middle = quiet;
    double target = point.output_rise ? vdd : 0;

    // Double the lead or the window until the output settles before and after the edge,
    // because a heavy load at a slow corner needs longer than the first guess
    double lead = 1e-9;
    double window = 2e-9;
    for (int attempt = 0; attempt <= 2 * window_doublings; ++attempt) {
        double reference = quiet + fast_ramp + lead + clock_ramp / 2;
        double start = reference - clock_ramp / 2;
        double stop = reference + clock_ramp / 2 + window;
        auto wave = run_twice(point.output_rise, clock_ramp, fast_ramp, data_middle, reference, stop);
        const auto& out = wave.node(config_.cell.output);
        bool settled_before = std::abs(value_at(wave.time, out, start) - (vdd - target)) <= settled_share * vdd;
        bool settled_after = std::abs(out.back() - target) <= settled_share * vdd;
        if (!settled_before || !settled_after) {
            if (!settled_before)
                lead *= 2;
            if (!settled_after)
                window *= 2;
            continue;
        }

        auto clock_cross = crossing(wave.time, wave.node(config_.cell.clock), vdd * levels.input,
                                    config_.cell.clock_rise ? Direction::rise : Direction::fall, quiet + fast_ramp);
        if (!clock_cross || std::abs(*clock_cross - reference) > stimulus_tolerance)
            throw spice::SimulatorError("clock 50% point did not read back as applied");

        auto reading = output_edge(wave.time, out, point.output_rise, vdd, levels, start, *clock_cross);
        if (!reading)
            throw Error(config_.cell.name + ": output threshold crossing missing in a delay run");
        return *reading;
    }
    throw Error(config_.cell.name + ": output did not settle within 2% of its rail before and after the edge at " +
                std::to_string(point.input_slew_ns) + " ns, " + std::to_string(point.load_pf) + " pF");
}

CapacitanceReading DelayBench::clock_capacitance(double slew_ns)
{
    // Both clock edges
    auto& session = spice::Session::instance();
    session.alter("cload", config_.load_pf * 1e-12);
    const double vdd = config_.corner.vdd;
    double ramp = full_ramp(slew_ns, config_.levels);
    double reference = quiet + fast_ramp + 1e-9 + ramp / 2;
    double release = reference + ramp + 1e-9;
    double stop = release + ramp / 2 + 2e-9;
    auto wave = run_twice(true, ramp, fast_ramp, quiet, reference, stop, release);
    double charge = integrate(wave.time, wave.node("vclock#branch"), reference - ramp / 2, reference + ramp / 2 + 0.2e-9);
    double release_charge =
        integrate(wave.time, wave.node("vclock#branch"), release - ramp / 2, release + ramp / 2 + 0.2e-9);
    CapacitanceReading reading;
    bool rising_first = config_.cell.clock_rise;
    reading.rise = std::abs(rising_first ? charge : release_charge) / vdd * 1e12;
    reading.fall = std::abs(rising_first ? release_charge : charge) / vdd * 1e12;
    return reading;
}

CapacitanceReading DelayBench::data_capacitance(double slew_ns)
{
    auto& session = spice::Session::instance();
    session.alter("cload", config_.load_pf * 1e-12);
    const double vdd = config_.corner.vdd;
    double ramp = full_ramp(slew_ns, config_.levels);
    double clock_ramp = fast_ramp;
    double middle = quiet + ramp / 2;
    double reference = middle + ramp / 2 + 1e-9;
    double stop = reference + 2e-9;
    CapacitanceReading reading;
    for (bool rise : {true, false}) {
        auto wave = run_twice(rise, clock_ramp, ramp, middle, reference, stop);
        double charge = integrate(wave.time, wave.node("vdata#branch"), middle - ramp / 2,
                                  middle + ramp / 2 + 0.2e-9);
        (rise ? reading.rise : reading.fall) = std::abs(charge) / vdd * 1e12;
    }
    return reading;
}

}  // namespace zoset::measure

namespace zoset::measure {

namespace {

// Source of a side pin in the filled deck, as ngspice names it
std::string side_source(const std::string& pin)
{
    std::string source = "v" + pin;
    for (auto& c : source)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return source;
}

}  // namespace

CapacitanceReading DelayBench::side_capacitance(const std::string& pin, double slew_ns)
{
    const cell::SidePin* side = config_.cell.side_pin(pin);
    if (!side)
        throw Error(pin + " is not a side pin of " + config_.cell.name);

    // Pulse away and back
    auto& session = spice::Session::instance();
    session.alter("cload", config_.load_pf * 1e-12);
    const double vdd = config_.corner.vdd;
    double ramp = full_ramp(slew_ns, config_.levels);
    double level = side->high ? vdd : 0;
    double away = quiet + ramp / 2;
    double back = away + ramp + 1.5e-9;
    double stop = back + ramp / 2 + 1.5e-9;
    std::string source = side_source(pin);
    session.alter_pwl(source, stimulus::data_pulse(level, vdd - level, ramp, away, back, stop));
    auto restore = [&]() { session.alter_pwl(source, {0, level, stop, level}); };

    spice::Waveform wave;
    try {
        double reference = stop - 0.5e-9;
        wave = run_twice(true, fast_ramp, fast_ramp, quiet - 0.2e-9, reference, stop);
    } catch (...) {
        restore();
        throw;
    }
    restore();

    std::string current = source + "#branch";
    double first = integrate(wave.time, wave.node(current), away - ramp / 2, away + ramp / 2 + 0.2e-9);
    double second = integrate(wave.time, wave.node(current), back - ramp / 2, back + ramp / 2 + 0.2e-9);
    CapacitanceReading reading;
    (side->high ? reading.fall : reading.rise) = std::abs(first) / vdd * 1e12;
    (side->high ? reading.rise : reading.fall) = std::abs(second) / vdd * 1e12;
    return reading;
}

DelayReading DelayBench::read_async(const std::string& pin, const DelayPoint& point, const AsyncState& state)
{
    const cell::SidePin* side = config_.cell.side_pin(pin);
    if (!side)
        throw Error(pin + " is not a side pin of " + config_.cell.name);

    auto& session = spice::Session::instance();
    session.alter("cload", point.load_pf * 1e-12);
    const double vdd = config_.corner.vdd;
    const auto& levels = config_.levels;
    const auto& cell = config_.cell;
    const std::string& data = cell.constraints.front().pin;
    double ramp = full_ramp(point.input_slew_ns, levels);
    double level = side->high ? vdd : 0;
    auto pin_direction = side->high ? Direction::fall : Direction::rise;
    double target = point.output_rise ? vdd : 0;
    bool stored_high = !point.output_rise;
    const std::string source = side_source(pin);
    const std::string name = state_name(cell, state);

    // Storing edge and state levels
    double data_middle = quiet;
    double reference = quiet + fast_ramp + 1e-9;
    double release = state.clock_high != cell.clock_rise ? reference + async_layout.release : 0;
    double data_back = state.data_high != stored_high ? reference + async_layout.data_move : 0;

    // Double until the output settles
    double lead = async_layout.lead;
    double window = 2e-9;
    for (int attempt = 0; attempt <= 2 * window_doublings; ++attempt) {
        double start = reference + fast_ramp / 2 + lead;
        double middle = start + ramp / 2;
        double stop = middle + ramp / 2 + window;
        session.alter_pwl(source, stimulus::single_edge(level, vdd - level, ramp, middle, stop));
        auto restore = [&]() { session.alter_pwl(source, {0, level, stop, level}); };
        spice::Waveform wave;
        try {
            wave = run_twice(stored_high, fast_ramp, fast_ramp, data_middle, reference, stop, release, data_back);
        } catch (...) {
            restore();
            throw;
        }
        restore();

        // The clock and D must be at the state's levels when the pin starts to move. A miss
        // here is a wrong timeline, which a longer lead would not mend.
        auto at_level = [&](const std::string& node, bool high) {
            return std::abs(value_at(wave.time, wave.node(node), start) - (high ? vdd : 0)) <= settled_share * vdd;
        };
        if (!at_level(cell.clock, state.clock_high) || !at_level(data, state.data_high))
            throw Error(cell.name + ": " + cell.clock + " and " + data + " are not at " + name + " when " + pin +
                        " starts to move");

        // Q at the target before the pin moves means the stored value was lost
        const auto& out = wave.node(cell.output);
        double before = value_at(wave.time, out, start);
        if (std::abs(before - target) <= settled_share * vdd)
            throw Error(cell.name + ": " + cell.output + " does not hold the stored " + (stored_high ? "1" : "0") +
                        " before the " + pin + " edge in state " + name);
        bool settled_before = std::abs(before - (vdd - target)) <= settled_share * vdd;
        bool settled_after = std::abs(out.back() - target) <= settled_share * vdd;
        if (!settled_before || !settled_after) {
            if (!settled_before)
                lead *= 2;
            if (!settled_after)
                window *= 2;
            continue;
        }

        auto pin_cross = crossing(wave.time, wave.node(pin), vdd * levels.input, pin_direction, reference);
        if (!pin_cross || std::abs(*pin_cross - middle) > stimulus_tolerance)
            throw spice::SimulatorError(pin + " 50% point did not read back as applied");

        auto reading = output_edge(wave.time, out, point.output_rise, vdd, levels, start, *pin_cross);
        if (!reading)
            throw Error(cell.name + ": output threshold crossing missing in a " + pin + " delay run in state " + name);
        return *reading;
    }
    throw Error(cell.name + ": output did not settle within 2% of its rail before and after the " + pin +
                " edge in state " + name + " at " + std::to_string(point.input_slew_ns) + " ns, " +
                std::to_string(point.load_pf) + " pF");
}

std::vector<DelayReading> DelayBench::read_async_states(const std::string& pin, const DelayPoint& point)
{
    std::vector<DelayReading> readings;
    for (const auto& state : async_states())
        readings.push_back(read_async(pin, point, state));
    return readings;
}

double DelayBench::step_error(const DelayPoint& point, double reference_step, double share, double absolute,
                              const std::string& async_pin)
{
    auto miss = [&](double value, double against) {
        return std::abs(value - against) / std::max(share * std::abs(against), absolute);
    };
    auto compare = [&](const std::function<DelayReading()>& read_point) {
        double step = max_step;
        max_step = reference_step;
        DelayReading reference = read_point();
        max_step = step;
        DelayReading reading = read_point();
        return std::max(miss(reading.delay, reference.delay), miss(reading.transition, reference.transition));
    };
    if (async_pin.empty())
        return compare([&]() { return read(point); });

    // Every state is checked, not only the slowest one. A table entry takes the largest of
    // the states, and that entry moves by no more than the worst state does.
    double worst = 0;
    for (const auto& state : async_states())
        worst = std::max(worst, compare([&]() { return read_async(async_pin, point, state); }));
    return worst;
}

const std::vector<AsyncState>& async_states()
{
    static const std::vector<AsyncState> states = {{true, true}, {true, false}, {false, true}, {false, false}};
    return states;
}

std::string state_name(const cell::Description& cell, const AsyncState& state)
{
    if (cell.constraints.empty())
        throw Error(cell.name + " has no constrained pin");
    return std::string(state.clock_high ? "" : "!") + cell.clock + "&" + (state.data_high ? "" : "!") +
           cell.constraints.front().pin;
}

Slowest slowest(const std::vector<DelayReading>& readings)
{
    if (readings.empty())
        throw Error("no state readings to take the slowest of");
    Slowest result;
    result.reading = readings.front();
    for (size_t i = 1; i < readings.size(); ++i) {
        if (readings[i].delay > result.reading.delay) {
            result.reading.delay = readings[i].delay;
            result.delay_state = i;
        }
        if (readings[i].transition > result.reading.transition) {
            result.reading.transition = readings[i].transition;
            result.transition_state = i;
        }
    }
    return result;
}

}  // namespace zoset::measure
