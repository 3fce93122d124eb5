#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <memory>
#include <regex>
#include <string>
#include <vector>

#include "cell/description.h"
#include "deck/template.h"
#include "error.h"
#include "kit/header.h"
#include "measure/bench.h"
#include "measure/core.h"
#include "measure/waveform.h"
#include "netlist/cdl.h"
#include "spice/session.h"
#include "stimulus/pulse.h"

namespace {

using namespace zoset;
using measure::Direction;

constexpr double ns = 1e-9;
constexpr double ps = 1e-12;

std::string case_path(const std::string& name) { return std::string(ZOSET_TEST_CASES) + "/" + name; }

// Output lines

TEST(SessionLines, EveryTriggerWordIsAProblem) {
    for (const char* line : {
             "Error: unknown subckt: xdut clk d reset_b vgnd vnb vpb vpwr q sky130_fd_sc_hdll__dfrtp_2",
             "ERROR: no circuit loaded",
             "Warning: non-increasing PWL time points",
             "warning, singular matrix:  check node q",
             "tran simulation(s) aborted",
             "Timestep too small; time = 2.99375e-09, timestep = 1.25e-24: trouble with node \"q\"",
             "Gmin stepping failed",
         }) {
        SCOPED_TRACE(line);
        EXPECT_TRUE(spice::is_problem_line(line));
        EXPECT_FALSE(spice::is_model_notice(line));
    }
}

TEST(SessionLines, OrdinaryOutputIsClean) {
    for (const char* line : {"", "Circuit: * zoset constraint deck: sky130_fd_sc_hdll__dfrtp_2 at tt_025C_1v80",
                             "Doing analysis at TEMP = 25.000000 and TNOM = 25.000000",
                             "Using SPARSE 1.3 as Direct Linear Solver", "No. of Data Rows : 1034"}) {
        SCOPED_TRACE(line);
        EXPECT_FALSE(spice::is_problem_line(line));
    }
}

TEST(SessionLines, Eta0NoticeAccepted) {
    for (const char* line : {"  Warning: Eta0 = -0.0286127 is negative.", "Warning: Eta0 = -0.0286127 is negative.",
                             "Warning: Eta0 = -2.86127e-05 is negative."}) {
        SCOPED_TRACE(line);
        EXPECT_TRUE(spice::is_model_notice(line));
        EXPECT_FALSE(spice::is_problem_line(line));
    }
}

TEST(SessionLines, Eta0NearMissesAreProblems) {
    for (const char* line : {
             "  Warning: Eta0 = 0.0286127 is negative.",
             "  Warning: Eta = -0.0286127 is negative.",
             "  Warning: Dvt0 = -0.0286127 is negative.",
             "  Warning: Eta0 = -0.0286127 is negative. tran simulation(s) aborted",
             "  Warning: Eta0 = -0.0286127 is negative. Timestep too small",
             "  Warning: Eta0 = -0.0286127 is negative",
             "  Warning: Eta0 = -0.0286127 is too small.",
         }) {
        SCOPED_TRACE(line);
        EXPECT_FALSE(spice::is_model_notice(line));
        EXPECT_TRUE(spice::is_problem_line(line));
    }
}

// Templates

TEST(DeckFill, Normal) {
    std::map<std::string, std::string> values = {
        {"title", "fill test"}, {"netlist", "/tmp/cell.spice"}, {"vdd", "1.8"}, {"output", "Q"}, {"load", "5e-16"}};
    auto text = deck::fill(deck::read_file(case_path("deck_basic.sp")), values, "deck_basic.sp");
    EXPECT_EQ(text,
              "* fill test\n"
              ".include \"/tmp/cell.spice\"\n"
              "VDD vdd 0 1.8\n"
              "CLOAD Q 0 5e-16\n"
              ".save v(Q)\n"
              ".end\n");
}

TEST(DeckFill, UnknownPlaceholderThrows) {
    std::map<std::string, std::string> values = {{"title", "fill test"}, {"netlist", "/tmp/cell.spice"},
                                                 {"vdd", "1.8"}, {"load", "5e-16"}};
    try {
        deck::fill(deck::read_file(case_path("deck_basic.sp")), values, "deck_basic.sp");
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("deck_basic.sp"), std::string::npos) << message;
        EXPECT_NE(message.find("{output}"), std::string::npos) << message;
    }
}

TEST(DeckFill, UnusedValueThrows) {
    std::map<std::string, std::string> values = {{"title", "fill test"}, {"netlist", "/tmp/cell.spice"},
                                                 {"vdd", "1.8"}, {"output", "Q"}, {"load", "5e-16"},
                                                 {"temperature", "25"}};
    try {
        deck::fill(deck::read_file(case_path("deck_basic.sp")), values, "deck_basic.sp");
        ADD_FAILURE() << "no error";
    } catch (const Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("deck_basic.sp"), std::string::npos) << message;
        EXPECT_NE(message.find("temperature"), std::string::npos) << message;
    }
}

TEST(DeckFill, UnterminatedPlaceholderThrows) {
    EXPECT_THROW(deck::fill("VDD vdd 0 {vdd\n", {{"vdd", "1.8"}}, "text"), Error);
}

TEST(DeckFill, MissingTemplateThrows) {
    EXPECT_THROW(deck::read_file(case_path("deck_absent.sp")), Error);
}

// Kit's ngspice init

TEST(SessionInit, CommandsSkipCommentsAndBlankLines) {
    const auto commands = spice::init_commands("* title\n\nset ngbehavior=hsa\n  * note\n# note\n  set ng_nomodcheck \r\n", "init");
    EXPECT_EQ(commands, (std::vector<std::string>{"set ngbehavior=hsa", "set ng_nomodcheck"}));
}

TEST(SessionInit, FileWithoutACommandThrows) {
    EXPECT_THROW(spice::init_commands("", "init"), spice::SimulatorError);
    EXPECT_THROW(spice::init_commands("* only a title\n\n  \n", "init"), spice::SimulatorError);
}

TEST(SessionInit, MissingFileThrows) {
    EXPECT_THROW(deck::read_file(kit::pdk_root() + "/nokit/libs.tech/ngspice/spinit"), Error);
}

// The instance ran the kit's own init, which selects the kit's compatibility mode
TEST(SessionInit, InstanceRanTheKitsInit) {
    const std::string path = spice::kit_init_path();
    const auto& ran = spice::Session::instance().init();
    EXPECT_EQ(ran, spice::init_commands(deck::read_file(path), path));
    EXPECT_NE(std::find(ran.begin(), ran.end(), "set ngbehavior=hsa"), ran.end());
}

// Bench setup shared by the deck tests

measure::BenchConfig dfrtp_config(const std::filesystem::path& folder, const std::string& models) {
    measure::BenchConfig config;
    config.cell = cell::load(std::string(ZOSET_SOURCE_DIR) + "/cells/dfrtp_2.cell");
    config.subcircuit = "sky130_fd_sc_hdll__dfrtp_2";
    config.netlist = (folder / "dfrtp_2.spice").string();
    config.models = models;
    config.deck = std::string(ZOSET_SOURCE_DIR) + "/decks/constraint.sp";
    config.corner = measure::parse_corner("tt_025C_1v80");
    config.levels.input = 0.5;
    config.levels.output_rise = 0.5;
    config.levels.output_fall = 0.5;
    config.levels.slew_lower = 0.2;
    config.levels.slew_upper = 0.8;
    config.levels.derate = 0.75;
    config.run_folder = folder.string();
    config.load_pf = 0.0005;
    return config;
}

std::string kit_models() { return kit::pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice"; }

void write_netlist(const std::filesystem::path& folder) {
    std::string cdl = kit::pdk_root() + "/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl";
    deck::write_file((folder / "dfrtp_2.spice").string(), netlist::convert_cdl(cdl, "sky130_fd_sc_hdll__dfrtp_2"));
}

std::filesystem::path fresh_folder(const std::string& name) {
    auto folder = std::filesystem::temp_directory_path() / (name + "-" + std::to_string(::getpid()));
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder;
}

TEST(DeckFill, ConstraintDeckForDfrtp2) {
    auto config = dfrtp_config("/tmp/zoset-fill", "/tmp/models.lib");
    auto text = measure::fill_deck(config);
    for (const char* line : {
             "* zoset constraint deck: sky130_fd_sc_hdll__dfrtp_2 at tt_025C_1v80\n",
             "\n.lib \"/tmp/models.lib\" tt\n",
             "\n.include \"/tmp/zoset-fill/dfrtp_2.spice\"\n",
             "\n.temp 25\n",
             "\nVVPWR VPWR 0 1.8\nVVPB VPB 0 1.8\nVVGND VGND 0 0\nVVNB VNB 0 0\n",
             "\nVRESET_B RESET_B 0 PWL(0 1.8 1 1.8)\n",
             "\nVCLOCK CLK 0 PWL(0 0 1 0)\n",
             "\nVDATA D 0 PWL(0 0 1 0)\n",
             "\nXDUT CLK D RESET_B VGND VNB VPB VPWR Q sky130_fd_sc_hdll__dfrtp_2\n",
             "\nCLOAD Q 0 5e-16\n",
             "\n.save v(Q) v(CLK) v(D)\n",
         }) {
        EXPECT_NE(text.find(line), std::string::npos) << "missing: " << line << "\nin:\n" << text;
    }
    EXPECT_EQ(text.find('{'), std::string::npos) << text;

    // the delay deck needs its side currents and voltages
    config.deck = std::string(ZOSET_SOURCE_DIR) + "/decks/delay.sp";
    EXPECT_THROW(measure::fill_deck(config), Error);
    config.extra["side_currents"] = "i(VRESET_B)";
    EXPECT_THROW(measure::fill_deck(config), Error);
    config.extra["side_voltages"] = "v(RESET_B)";
    EXPECT_NE(measure::fill_deck(config).find("i(VCLOCK) i(VDATA) i(VRESET_B) v(RESET_B)\n"), std::string::npos);
}

// ngspice runs on one loaded deck. libngspice holds one circuit per process and a deck
// load takes about 11 s, so the suite builds one bench and every case shares it.

class ConstraintDeck : public ::testing::Test {
protected:
    static void SetUpTestSuite() {
        try {
            folder_ = fresh_folder("zoset-spice-test");
            write_netlist(folder_);
            bench_ = std::make_unique<measure::ConstraintBench>(dfrtp_config(folder_, kit_models()), nullptr);
        } catch (const std::exception& error) {
            problem_ = error.what();
        }
    }

    static void TearDownTestSuite() {
        bench_.reset();
        std::filesystem::remove_all(folder_);
    }

    // A suite that could not load fails every case, never skips it
    void SetUp() override {
        ASSERT_TRUE(problem_.empty()) << problem_;
        ASSERT_NE(bench_, nullptr);
    }

    static std::filesystem::path folder_;
    static std::unique_ptr<measure::ConstraintBench> bench_;
    static std::string problem_;
};

std::filesystem::path ConstraintDeck::folder_;
std::unique_ptr<measure::ConstraintBench> ConstraintDeck::bench_;
std::string ConstraintDeck::problem_;

// Every crossing of a level in one direction
std::vector<double> crossings(const spice::Waveform& wave, const std::string& node, double level, Direction direction) {
    std::vector<double> result;
    double after = 0;
    while (auto at = measure::crossing(wave.time, wave.node(node), level, direction, after)) {
        result.push_back(*at);
        after = *at + 1e-18;
    }
    return result;
}

// Initialising clock pulse and a 12.5 ps reference edge at 3 ns
stimulus::ClockTiming quiet_clock() {
    stimulus::ClockTiming timing;
    timing.first_edge = 0.2 * ns;
    timing.second_edge = 1.9 * ns;
    timing.fast_ramp = 20 * ps;
    timing.reference = 3 * ns;
    timing.ramp = 12.5 * ps;
    return timing;
}

TEST_F(ConstraintDeck, OverlappingRampsKeepTheirMiddles) {
    // Case of "Overlapping data ramps are simulated silently wrong" in the design review:
    // data falling with a 1.875 ns ramp and s + t = 0.13 ns
    bench_->set_edge({false, 0.01, 1.5});
    const int reruns = bench_->reruns;
    ASSERT_NO_THROW(bench_->read(0.07 * ns, 0.06 * ns));
    EXPECT_EQ(bench_->reruns, reruns) << "the first transient failed in ngspice";

    // Our own transient on the sources as the bench left them
    spice::TransientSettings settings;
    settings.stop = 6 * ns;
    settings.max_step = bench_->max_step;
    auto wave = spice::Session::instance().transient(settings, {"D", "CLK", "Q"});

    // the reference is the last rising clock edge, after the initialising pulse
    const double middle = 0.9;
    auto clock = crossings(wave, "CLK", middle, Direction::rise);
    ASSERT_EQ(clock.size(), 2u);
    const double reference = clock.back();

    auto falls = crossings(wave, "D", middle, Direction::fall);
    auto rises = crossings(wave, "D", middle, Direction::rise);
    ASSERT_EQ(falls.size(), 1u);
    ASSERT_EQ(rises.size(), 1u);
    EXPECT_NEAR(falls[0], reference - 0.07 * ns, 0.01 * ps);
    EXPECT_NEAR(rises[0], reference + 0.06 * ns, 0.01 * ps);

    // the triangle's apex, 0.9624 V below the 1.8 V rail
    const auto& data = wave.node("D");
    EXPECT_NEAR(*std::min_element(data.begin(), data.end()), 1.8 - 0.9624, 1e-6);
}

TEST_F(ConstraintDeck, OverlappingRisingRampsRunClean) {
    bench_->set_edge({true, 0.01, 1.5});
    const int reruns = bench_->reruns;
    ASSERT_NO_THROW(bench_->read(0.07 * ns, 0.06 * ns));
    EXPECT_EQ(bench_->reruns, reruns) << "the first transient failed in ngspice";
}

// Stimulus of "ngspice can abort a transient without an error word" in the design review:
// 0.5 fF, D rising 1 ns before a 12.5 ps clock ramp
void expect_valid_or_simulator_error(measure::ConstraintBench& bench) {
    bench.set_edge({true, 0.01, 0.01});
    EXPECT_DOUBLE_EQ(bench.clock_ramp(), 12.5 * ps);
    try {
        auto reading = bench.read(1 * ns, 1 * ns);
        EXPECT_TRUE(reading.carried);
        EXPECT_TRUE(reading.crossed);
        EXPECT_TRUE(reading.final_ok);
        EXPECT_GT(reading.tq, 0);
    } catch (const spice::SimulatorError& error) {
        std::cout << "simulator error, accepted: " << error.what() << "\n";
    }
}

TEST_F(ConstraintDeck, AbortStimulusGivesReadingOrSimulatorError) {
    expect_valid_or_simulator_error(*bench_);
}

TEST_F(ConstraintDeck, AbortStimulusAtReferenceStep) {
    const double step = bench_->max_step;
    bench_->max_step = 1 * ps;
    expect_valid_or_simulator_error(*bench_);
    bench_->max_step = step;
}

TEST_F(ConstraintDeck, AbortStimulusRawTimeline) {
    // Timeline of the design review's probe: clock ramp from 2.99375 ns and tran 1p 4.2n,
    // with ngspice's default largest step of a fiftieth of the run
    auto& session = spice::Session::instance();
    const double stop = 4.2 * ns;
    session.alter_pwl("vclock", stimulus::clock_wave(0, 1.8, quiet_clock(), stop));
    session.alter_pwl("vdata", stimulus::single_edge(0, 1.8, 12.5 * ps, 2 * ns, stop));
    spice::TransientSettings settings;
    settings.step = 1 * ps;
    settings.stop = stop;
    settings.max_step = stop / 50;
    try {
        auto wave = session.transient(settings, {"Q", "CLK", "D"});
        auto q = measure::crossing(wave.time, wave.node("Q"), 0.9, Direction::rise, 2.99375 * ns);
        ASSERT_TRUE(q.has_value()) << "Q never rose: a failing point from a clean transient";
        EXPECT_NEAR(wave.node("Q").back(), 1.8, 0.18);
    } catch (const spice::SimulatorError& error) {
        std::cout << "simulator error, accepted: " << error.what() << "\n";
    }
}

TEST_F(ConstraintDeck, OutOfOrderSourceFails) {
    // ngspice warns when the alter is given, so the alter fails before any transient
    auto& session = spice::Session::instance();
    const double stop = 4 * ns;
    session.alter_pwl("vclock", stimulus::clock_wave(0, 1.8, quiet_clock(), stop));
    try {
        session.alter_pwl("vdata", {0, 0, 2.5 * ns, 0, 2.4 * ns, 1.8, stop, 1.8});
        spice::TransientSettings settings;
        settings.stop = stop;
        session.transient(settings, {"Q", "CLK", "D"});
        ADD_FAILURE() << "an out-of-order PWL ran without a simulator error";
    } catch (const spice::SimulatorError& error) {
        EXPECT_NE(std::string(error.what()).find("non-increasing PWL"), std::string::npos) << error.what();
    }
}

TEST_F(ConstraintDeck, OverdrivenSourceAbortsTransient) {
    // A 1 kV step on D in 1 fs: ngspice gives up with "Timestep too small" and "aborted"
    // and still returns, like the abort of the design review case
    auto& session = spice::Session::instance();
    const double stop = 4 * ns;
    session.alter_pwl("vclock", stimulus::clock_wave(0, 1.8, quiet_clock(), stop));
    session.alter_pwl("vdata", {0, 0, 3 * ns, 0, 3 * ns + 1e-15, 1000, stop, 1000});
    spice::TransientSettings settings;
    settings.stop = stop;
    try {
        session.transient(settings, {"Q", "CLK", "D"});
        ADD_FAILURE() << "the overdriven transient ran without a simulator error";
    } catch (const spice::SimulatorError& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("too small"), std::string::npos) << message;
        EXPECT_NE(message.find("aborted"), std::string::npos) << message;
    }
}

// Runs after the failed transients above, so it also shows the session recovers
TEST_F(ConstraintDeck, ReadingRepeats) {
    bench_->set_edge({true, 0.01, 0.01});
    const int simulations = bench_->simulations;
    auto first = bench_->read(0.2 * ns, 0.2 * ns);
    auto second = bench_->read(0.2 * ns, 0.2 * ns);
    EXPECT_EQ(bench_->simulations, simulations + 2);
    ASSERT_TRUE(first.crossed);
    ASSERT_TRUE(second.crossed);
    EXPECT_EQ(first.tq, second.tq);
    EXPECT_EQ(first.disturbance, second.disturbance);
}

// The CPU seconds that a purpose is charged are the process's own over its transients: two
// readings charged to one purpose against the process CPU clock around them, close enough to
// catch a reading charged twice or not at all
TEST_F(ConstraintDeck, SplitChargesTheProcessCpu) {
    bench_->set_edge({true, 0.01, 0.01});
    measure::Purpose purpose(*bench_, "cpu check");
    const double before = bench_->split["cpu check"].cpu_seconds;
    const double start = measure::cpu_now();
    bench_->read(0.2 * ns, 0.21 * ns);
    bench_->read(0.2 * ns, 0.22 * ns);
    const double spent = measure::cpu_now() - start;
    const double charged = bench_->split["cpu check"].cpu_seconds - before;
    EXPECT_EQ(bench_->split["cpu check"].evaluations, 2);
    EXPECT_EQ(bench_->split["cpu check"].simulations, 2);
    EXPECT_GT(spent, 0.05);
    EXPECT_LE(charged, spent);
    EXPECT_GT(charged, 0.9 * spent);
}

// The stop is fixed from the stimulus before the run: the end of the reference edge plus the
// window (2 * 1 ns + 0.5 ns here). A data pulse that would arrive after it is not run and
// carries nothing; one that arrives just before it runs, its return after the stop unread.
TEST_F(ConstraintDeck, PulseArrivingAfterTheStopIsNotRun) {
    bench_->set_edge({true, 0.01, 0.01});
    bench_->set_span(0, 0);
    bench_->set_window(1 * ns);
    const double stop_after_reference = bench_->stop_time(0) - bench_->reference_time(0);
    const int simulations = bench_->simulations;
    auto late = bench_->read(-(stop_after_reference + 1 * ps), 6 * ns);
    EXPECT_FALSE(late.carried);
    EXPECT_EQ(bench_->simulations, simulations);
    const int reruns = bench_->reruns;
    auto early = bench_->read(-(stop_after_reference - 100 * ps), 6 * ns);
    EXPECT_TRUE(early.carried);
    EXPECT_EQ(bench_->simulations, simulations + 1);
    EXPECT_EQ(bench_->reruns, reruns);
}

// Reading noise at both ends of one traced contour (D falling, clock slew 0.5 ns, data slew
// 0.01 ns), on the span and window that a job sets after its held-large search. The end point
// near the hold asymptote comes from a trace of this corner. In scripts/unit.sh on 2026-12-20
// at commit 6146041 the spread was 0.0061 ps near the setup asymptote and 0.404 ps near the
// hold asymptote, over the 0.05 ps the solver assumes.
double contour_end_spread(measure::ConstraintBench& bench, solver::Offsets near) {
    measure::Core core(bench, {});
    const measure::Edge edge{false, 0.5, 0.01};
    bench.set_edge(edge);
    auto held = measure::find_held_large(bench);
    bench.settle(held.offset, 1.1 * held.tq);
    return core.spread(edge, near);
}

TEST_F(ConstraintDeck, NoiseNearSetupAsymptote) {
    const double spread = contour_end_spread(*bench_, {50.9219, 123.181});
    RecordProperty("spread_ps", std::to_string(spread));
    EXPECT_LE(spread, 0.05) << "spread near the setup asymptote " << spread << " ps";
}

// Readings here jump between simulator step sequences: 0.404 ps at commit 6146041, and 0.013 ps
// once the held-large search started past half the clock ramp (DR-29) and moved the timeline
TEST_F(ConstraintDeck, NoiseNearHoldAsymptote) {
    const double spread = contour_end_spread(*bench_, {486.241, -7.88515});
    RecordProperty("spread_ps", std::to_string(spread));
    EXPECT_LE(spread, 0.05) << "listed miss: spread near the hold asymptote " << spread << " ps";
}

// Clear arc on the delay deck: RESET_B falls after a clock edge has stored a 1, at the kit grid's
// fourth slew and load of hdll dfrtp_2 (0.122474 ns, 0.0104982 pF) at tt_025C_1v80. Two of the
// four states are run again on a plain deck of this test's own, with a 1 ps step and the
// crossings taken from that waveform. It holds one copy of the cell per state: D high from the
// start, one clock edge at 0.5 ns, then for !CLK&!D the clock back low at 1 ns and D low at
// 1.5 ns, and RESET_B falling at 2.5 ns for both.
//
// ngspice keeps every circuit it has loaded, and each further load takes longer (7.8 s for
// the first delay deck in a process and 59.8 s for the fourth), so the suite loads the bench
// once and both states share one plain deck. Its decks load after the ConstraintDeck suite
// has ended and before the missing-model cases.

constexpr double kClearSlew = 0.122474;   // ns
constexpr double kClearLoad = 0.0104982;  // pF

std::vector<measure::DelayReading> plain_clear_runs(const std::filesystem::path& folder,
                                                    const std::vector<measure::AsyncState>& states) {
    const double vdd = 1.8;
    const double ramp = kClearSlew * ns * 0.75 / 0.6;  // hdll derate over the 20/80 span
    const double reset_middle = 2.5 * ns;
    const double stop = 5 * ns;
    auto time = [](double value) { return std::to_string(value / ps) + "p"; };
    std::string deck =
        "* plain RESET_B to Q runs of sky130_fd_sc_hdll__dfrtp_2\n"
        ".lib \"" + kit_models() + "\" tt\n"
        ".include \"" + (folder / "dfrtp_2.spice").string() + "\"\n"
        ".temp 25\n"
        ".options reltol=1e-5 trtol=1\n"
        "VPWR VPWR 0 1.8\nVPB VPB 0 1.8\nVGND VGND 0 0\nVNB VNB 0 0\n"
        "VR RESET_B 0 PWL(0 1.8 " + time(reset_middle - ramp / 2) + " 1.8 " + time(reset_middle + ramp / 2) + " 0)\n";
    std::string saved = ".save v(RESET_B)";
    std::vector<std::string> nodes = {"RESET_B"};
    for (size_t i = 0; i < states.size(); ++i) {
        std::string n = std::to_string(i);
        std::string clock = states[i].clock_high ? "PWL(0 0 0.49n 0 0.51n 1.8)"
                                                 : "PWL(0 0 0.49n 0 0.51n 1.8 0.99n 1.8 1.01n 0)";
        std::string data = states[i].data_high ? "1.8" : "PWL(0 1.8 1.49n 1.8 1.51n 0)";
        deck += "VD" + n + " D" + n + " 0 " + data + "\n" + "VC" + n + " CLK" + n + " 0 " + clock + "\n" + "X" + n +
                " CLK" + n + " D" + n + " RESET_B VGND VNB VPB VPWR Q" + n + " sky130_fd_sc_hdll__dfrtp_2\n" + "C" +
                n + " Q" + n + " 0 " + std::to_string(kClearLoad * 1000) + "f\n";
        saved += " v(Q" + n + ") v(CLK" + n + ") v(D" + n + ")";
        for (const char* node : {"Q", "CLK", "D"})
            nodes.push_back(node + n);
    }
    deck += saved + "\n.end\n";
    const std::string path = (folder / "plain_clear.sp").string();
    deck::write_file(path, deck);
    auto& session = spice::Session::instance();
    session.load(path);
    spice::TransientSettings settings;
    settings.step = 1 * ps;
    settings.stop = stop;
    settings.max_step = 1 * ps;
    auto wave = session.transient(settings, nodes);

    auto reset = measure::crossing(wave.time, wave.node("RESET_B"), vdd / 2, Direction::fall, 1 * ns);
    EXPECT_TRUE(reset.has_value());
    if (reset) {
        EXPECT_NEAR(*reset, reset_middle, 0.01 * ps);
    }
    const double before = reset_middle - ramp / 2;
    std::vector<measure::DelayReading> readings;
    for (size_t i = 0; i < states.size(); ++i) {
        std::string n = std::to_string(i);
        const auto& q = wave.node("Q" + n);
        EXPECT_NEAR(measure::value_at(wave.time, q, before), vdd, 0.02 * vdd) << "no 1 stored in copy " << n;
        EXPECT_NEAR(measure::value_at(wave.time, wave.node("CLK" + n), before), states[i].clock_high ? vdd : 0, 0.01);
        EXPECT_NEAR(measure::value_at(wave.time, wave.node("D" + n), before), states[i].data_high ? vdd : 0, 0.01);
        EXPECT_NEAR(q.back(), 0, 0.02 * vdd) << "copy " << n << " did not clear";
        auto half = measure::crossing(wave.time, q, vdd / 2, Direction::fall, 1 * ns);
        auto upper = measure::crossing(wave.time, q, 0.8 * vdd, Direction::fall, 1 * ns);
        auto lower = upper ? measure::crossing(wave.time, q, 0.2 * vdd, Direction::fall, *upper) : std::nullopt;
        measure::DelayReading reading;
        if (!reset || !half || !upper || !lower) {
            ADD_FAILURE() << "a crossing is missing in the plain run of copy " << n;
        } else {
            reading.delay = *half - *reset;
            reading.transition = (*lower - *upper) / 0.75;
        }
        readings.push_back(reading);
    }
    return readings;
}

class DelayDeckClear : public ::testing::Test {
protected:
    static void SetUpTestSuite() {
        try {
            folder_ = fresh_folder("zoset-clear-test");
            write_netlist(folder_);
            auto config = dfrtp_config(folder_, kit_models());
            config.deck = std::string(ZOSET_SOURCE_DIR) + "/decks/delay.sp";
            config.extra["side_currents"] = "i(VRESET_B)";
            config.extra["side_voltages"] = "v(RESET_B)";
            bench_ = std::make_unique<measure::DelayBench>(config);
        } catch (const std::exception& error) {
            problem_ = error.what();
        }
    }

    static void TearDownTestSuite() {
        bench_.reset();
        std::filesystem::remove_all(folder_);
    }

    void SetUp() override {
        ASSERT_TRUE(problem_.empty()) << problem_;
        ASSERT_NE(bench_, nullptr) << "the bench's deck was replaced by the plain deck of an earlier case";
    }

    static std::filesystem::path folder_;
    static std::unique_ptr<measure::DelayBench> bench_;
    static std::string problem_;
};

std::filesystem::path DelayDeckClear::folder_;
std::unique_ptr<measure::DelayBench> DelayDeckClear::bench_;
std::string DelayDeckClear::problem_;

// A timeline that loses the state must fail, never give a reading: D leaving the stored 1
// before the storing clock edge leaves a 0 in Q, and D moving after RESET_B has started
// leaves the state not set up when RESET_B moves.
TEST_F(DelayDeckClear, StateNotSetUpFails) {
    auto& bench = *bench_;
    const measure::DelayPoint point{false, kClearSlew, kClearLoad};
    const measure::AsyncState data_low{true, false};
    auto message = [&]() {
        try {
            bench.read_async("RESET_B", point, data_low);
        } catch (const Error& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };

    bench.async_layout.data_move = -0.5 * ns;
    EXPECT_NE(message().find("Q does not hold the stored 1 before the RESET_B edge in state CLK&!D"),
              std::string::npos)
        << message();

    bench.async_layout.data_move = 2.5 * ns;
    EXPECT_NE(message().find("CLK and D are not at CLK&!D when RESET_B starts to move"), std::string::npos)
        << message();

    // the same state on the usual timeline reads
    bench.async_layout = measure::AsyncLayout();
    EXPECT_GT(bench.read_async("RESET_B", point, data_low).delay, 0);
}

// Loads the plain deck, so it is the suite's last case
TEST_F(DelayDeckClear, ResetBToQAgainstAPlainRun) {
    auto& bench = *bench_;
    const measure::DelayPoint point{false, kClearSlew, kClearLoad};

    // at the bench's own step, as a delay job runs it
    auto states = bench.read_async_states("RESET_B", point);
    ASSERT_EQ(states.size(), 4u);
    EXPECT_EQ(bench.reruns, 0) << "the first transient failed in ngspice";
    const auto& high = states[0];  // CLK&D
    const auto& low = states[3];   // !CLK&!D
    for (size_t i = 0; i < states.size(); ++i) {
        auto name = measure::state_name(bench.config().cell, measure::async_states()[i]);
        RecordProperty(name + "_delay_ps", std::to_string(states[i].delay / ps));
        RecordProperty(name + "_transition_ps", std::to_string(states[i].transition / ps));
        std::cout << "clear in " << name << ": delay " << states[i].delay / ps << " ps, transition "
                  << states[i].transition / ps << " ps\n";
        EXPECT_GT(states[i].delay, 0);
        EXPECT_GT(states[i].transition, 0);
    }
    auto one = bench.read_async("RESET_B", point, measure::async_states()[3]);
    EXPECT_EQ(one.delay, low.delay);

    // The two states compared below must differ by more than twice the 1 ps bound, so that a
    // run in the wrong state cannot pass the comparison
    EXPECT_GT(std::max(std::abs(high.delay - low.delay), std::abs(high.transition - low.transition)), 2 * ps);

    // RESET_B is back high: the clock arc still stores a 1 after the clear runs
    auto clock = bench.read({true, kClearSlew, kClearLoad});
    EXPECT_GT(clock.delay, 0);
    EXPECT_THROW(bench.read_async("D", point, {}), Error);

    bench_.reset();
    auto plain = plain_clear_runs(folder_, {{true, true}, {false, false}});
    ASSERT_EQ(plain.size(), 2u);
    RecordProperty("plain_delay_ps", std::to_string(plain[0].delay / ps));
    RecordProperty("plain_transition_ps", std::to_string(plain[0].transition / ps));
    RecordProperty("plain_low_delay_ps", std::to_string(plain[1].delay / ps));
    RecordProperty("plain_low_transition_ps", std::to_string(plain[1].transition / ps));
    std::cout << "clear at " << kClearSlew << " ns, " << kClearLoad << " pF: plain run delay " << plain[0].delay / ps
              << " ps, transition " << plain[0].transition / ps << " ps in CLK&D, " << plain[1].delay / ps << " ps, "
              << plain[1].transition / ps << " ps in !CLK&!D; clock to Q rise after it " << clock.delay / ps
              << " ps\n";
    EXPECT_NEAR(high.delay, plain[0].delay, 1 * ps);
    EXPECT_NEAR(high.transition, plain[0].transition, 1 * ps);
    EXPECT_NEAR(low.delay, plain[1].delay, 1 * ps);
    EXPECT_NEAR(low.transition, plain[1].transition, 1 * ps);
}

// Model bin at a bin boundary

// Bin numbers of every model that the loaded circuit's devices use
std::vector<std::string> bins_in_use(const std::string& text, const std::string& family) {
    std::vector<std::string> bins;
    const std::regex bin(family + R"(\.([0-9]+))");
    for (auto match = std::sregex_iterator(text.begin(), text.end(), bin); match != std::sregex_iterator(); ++match)
        bins.push_back((*match)[1]);
    std::sort(bins.begin(), bins.end());
    bins.erase(std::unique(bins.begin(), bins.end()), bins.end());
    return bins;
}

// Nearly every pfet of the hdll cells is drawn at l = 0.18 um, where phighvt_model.47 (lmin
// 0.18 um) meets phighvt_model.48 (lmax 0.18 um). Under the kit's own ngspice init the rule
// lmin <= L < lmax gives .47; at ss_125C_1v60 the two bins differ by 2.1% in drain current.
TEST(SessionModelBin, BoundaryLengthTakesTheKitsBin) {
    const auto folder = fresh_folder("zoset-spice-bin");
    const std::string deck = (folder / "bin.sp").string();
    deck::write_file(deck, "* pfet_01v8_hvt at a bin boundary\n"
                           ".lib \"" + kit_models() + "\" ss\n"
                           ".temp 125\n"
                           "XP D G S B sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18\n"
                           "VD D 0 0\nVG G 0 0\nVS S 0 1.6\nVB B 0 1.6\n"
                           ".end\n");
    auto& session = spice::Session::instance();
    std::string shown;
    try {
        session.load(deck);
        session.command("op");
        session.take_output();
        session.command("show all : model");
        shown = session.take_output();
        session.command("remcirc");
    } catch (const std::exception& error) {
        ADD_FAILURE() << error.what();
    }
    std::filesystem::remove_all(folder);

    const auto bins = bins_in_use(shown, "phighvt_model");
    ASSERT_FALSE(bins.empty()) << "no phighvt_model bin in ngspice's showmod output:\n" << shown;
    EXPECT_EQ(bins, std::vector<std::string>{"47"})
        << "l = 0.18 um took phighvt_model." << bins.front() << ", not the kit's bin .47";
}

// A missing model file. ngspice asks for a controlled exit when a .lib file is missing and
// cannot run again in this process, so these cases are defined after the shared bench's
// suite and no ngspice case may follow them.

// Temporary folder removed however the case ends
struct ScratchFolder {
    std::filesystem::path path = fresh_folder("zoset-spice-missing");
    ~ScratchFolder() { std::filesystem::remove_all(path); }
};

TEST(ConstraintDeckMissingModels, BenchThrows) {
    ScratchFolder scratch;
    const auto& folder = scratch.path;
    write_netlist(folder);
    const std::string models = (folder / "absent" / "sky130.lib.spice").string();
    try {
        measure::ConstraintBench bench(dfrtp_config(folder, models), nullptr);
        ADD_FAILURE() << "bench loaded without its models";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find(models), std::string::npos) << error.what();
    }
}

TEST(ConstraintDeckMissingModels, SessionLoadThrows) {
    // the bench reads its models before ngspice does, so load the deck directly
    ScratchFolder scratch;
    const auto& folder = scratch.path;
    write_netlist(folder);
    auto config = dfrtp_config(folder, (folder / "absent" / "sky130.lib.spice").string());
    const std::string deck = (folder / "constraint.sp").string();
    deck::write_file(deck, measure::fill_deck(config));
    try {
        spice::Session::instance().load(deck);
        ADD_FAILURE() << "deck loaded without its models";
    } catch (const spice::SimulatorError& error) {
        EXPECT_NE(std::string(error.what()).find("absent/sky130.lib.spice"), std::string::npos) << error.what();
    }
}

}  // namespace
