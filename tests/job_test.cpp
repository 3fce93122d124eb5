#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>

#include <unistd.h>

#include "error.h"
#include "job/assemble.h"
#include "job/job.h"
#include "check/playback.h"
#include "liberty/writer.h"
#include "real_inventory.h"

namespace {

using zoset::check::Check;

Check reading(double tq, double target, bool crossed = true, bool final_ok = true, double disturbance = 0)
{
    Check check;
    check.where = "test point";
    check.tq = tq;
    check.target = target;
    check.crossed = crossed;
    check.final_ok = final_ok;
    check.disturbance = disturbance;
    return check;
}

zoset::job::LibrarySpec sample_spec()
{
    zoset::job::LibrarySpec spec;
    spec.library = "sky130_fd_sc_hdll";
    spec.corner = "tt_025C_1v60";
    spec.cells = {"dfrtp_2"};
    spec.rule = "stable-window";
    spec.results = std::string(ZOSET_TEST_CASES) + "/job_results";
    spec.root = ZOSET_SOURCE_DIR;
    spec.run = "unit test";
    spec.inventory = zoset::inventory::real_inventory_path();
    spec.reading_code = "made up for tests";
    return spec;
}

}  // namespace

// Bound
TEST(PlaybackJudge, BoundIsFivePercentOrTwoPicoseconds)
{
    EXPECT_DOUBLE_EQ(zoset::check::playback_bound(100), 5.0);
    EXPECT_DOUBLE_EQ(zoset::check::playback_bound(30), 2.0);
    EXPECT_DOUBLE_EQ(zoset::check::playback_bound(40), 2.0);
    EXPECT_DOUBLE_EQ(zoset::check::playback_bound(41), 2.05);
    EXPECT_THROW(zoset::check::playback_bound(0), zoset::Error);
    EXPECT_THROW(zoset::check::playback_bound(NAN), zoset::Error);
}

TEST(PlaybackJudge, JustInsideAndJustPastTheBound)
{
    for (double sign : {1.0, -1.0}) {
        auto inside = reading(100 + sign * 4.999, 100);
        zoset::check::judge(inside, 0.1);
        EXPECT_TRUE(inside.passed);
        auto outside = reading(100 + sign * 5.001, 100);
        zoset::check::judge(outside, 0.1);
        EXPECT_FALSE(outside.passed);
        EXPECT_NEAR(outside.error, 5.001, 1e-9);
    }
    auto small = reading(32.001, 30);
    zoset::check::judge(small, 0.1);
    EXPECT_FALSE(small.passed);
}

TEST(PlaybackJudge, MissingCrossingWrongFinalValueOrGlitchFails)
{
    auto none = reading(0, 100, false);
    zoset::check::judge(none, 0.1);
    EXPECT_FALSE(none.passed);
    EXPECT_TRUE(std::isinf(none.error));

    auto wrong_end = reading(100, 100, true, false);
    zoset::check::judge(wrong_end, 0.1);
    EXPECT_FALSE(wrong_end.passed);

    auto glitch = reading(100, 100, true, true, 0.1);
    zoset::check::judge(glitch, 0.1);
    EXPECT_FALSE(glitch.passed);
    auto quiet = reading(100, 100, true, true, 0.0999);
    zoset::check::judge(quiet, 0.1);
    EXPECT_TRUE(quiet.passed);

    auto garbled = reading(NAN, 100);
    EXPECT_THROW(zoset::check::judge(garbled, 0.1), zoset::Error);
}

TEST(PlaybackJudge, WorstShareInBothOrders)
{
    auto small = reading(101, 100);
    auto large = reading(104, 100);
    zoset::check::judge(small, 0.1);
    zoset::check::judge(large, 0.1);
    for (bool large_first : {true, false}) {
        zoset::check::PlaybackResult result;
        zoset::check::add(result, large_first ? large : small);
        zoset::check::add(result, large_first ? small : large);
        EXPECT_NEAR(result.worst_share, 4.0 / 5.0, 1e-12);
        EXPECT_EQ(result.failures, 0);
    }
}

// Assembly: a contour's setup constrains its arriving edge, its hold the returning edge
TEST(Assemble, SetupAndHoldLandOnTheirEdges)
{
    auto assembled = zoset::job::assemble(sample_spec());
    ASSERT_TRUE(assembled.omitted.empty());
    ASSERT_EQ(assembled.library.cells.size(), 1u);
    const auto& cell = assembled.library.cells[0];
    EXPECT_EQ(cell.name, "sky130_fd_sc_hdll__dfrtp_2");
    EXPECT_NEAR(cell.area, 27.5264, 1e-9);
    const zoset::model::Pin* data = nullptr;
    for (const auto& pin : cell.pins)
        if (pin.name == "D")
            data = &pin;
    ASSERT_NE(data, nullptr);
    ASSERT_EQ(data->constraints.size(), 2u);
    const auto& setup = data->constraints[0];
    const auto& hold = data->constraints[1];
    EXPECT_EQ(setup.timing_type, "setup_rising");
    EXPECT_EQ(hold.timing_type, "hold_rising");
    EXPECT_EQ(setup.related_pin, "CLK");

    // index_1 clock slew, index_2 data slew; rise pulse picks 11, 21, 31, 41 and -7 .. -13 ps
    EXPECT_NEAR(setup.rise_constraint.values[0][1], 0.021, 1e-12);
    EXPECT_NEAR(setup.rise_constraint.values[1][0], 0.031, 1e-12);
    EXPECT_NEAR(hold.fall_constraint.values[0][1], -0.009, 1e-12);
    EXPECT_NEAR(hold.fall_constraint.values[1][0], -0.011, 1e-12);
    EXPECT_NEAR(setup.fall_constraint.values[1][1], 0.083, 1e-12);
    EXPECT_NEAR(hold.rise_constraint.values[1][1], -0.025, 1e-12);

    // Contour rows: endpoints, traced points and the pick of each of the eighteen table points
    ASSERT_EQ(assembled.contours.size(), 1u);
    EXPECT_EQ(assembled.contours.at("dfrtp_2").size(), 18u * 6u);
}

TEST(Assemble, WrittenTablesReadBackThroughPlayback)
{
    auto assembled = zoset::job::assemble(sample_spec());
    auto path = std::filesystem::temp_directory_path() / ("zoset_job_test-" + std::to_string(getpid()) + ".lib");
    zoset::liberty::write_file(path.string(), assembled.library);
    auto written = zoset::check::read_written(path.string(), "sky130_fd_sc_hdll__dfrtp_2", "D", "CLK");
    EXPECT_NEAR(written.setup_rise.values[0][0], 0.011, 1e-9);
    EXPECT_NEAR(written.hold_fall.values[0][0], -0.007, 1e-9);
    EXPECT_NEAR(written.setup_fall.values[0][0], 0.053, 1e-9);
    EXPECT_NEAR(written.hold_rise.values[0][0], -0.019, 1e-9);
    EXPECT_THROW(zoset::check::read_written(path.string(), "sky130_fd_sc_hdll__dfrtp_2", "D", "RESET_B"), zoset::Error);
    EXPECT_THROW(zoset::check::read_written(path.string(), "sky130_fd_sc_hdll__nokit", "D", "CLK"), zoset::Error);
    std::filesystem::remove(path);
}

namespace {

// Copy of the made-up results whose one file is rewritten
std::filesystem::path results_copy(const std::string& name, const std::string& file, const std::string& from,
                                   const std::string& to)
{
    auto folder = std::filesystem::temp_directory_path() / (name + "-" + std::to_string(getpid()));
    std::filesystem::remove_all(folder);
    std::filesystem::copy(std::string(ZOSET_TEST_CASES) + "/job_results", folder);
    auto path = folder / file;
    std::string text;
    {
        std::ifstream in(path);
        text.assign(std::istreambuf_iterator<char>(in), {});
    }
    auto at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos)
        text.replace(at, from.size(), to);
    std::ofstream out(path);
    out << text;
    return folder;
}

}  // namespace

TEST(Assemble, MissingPairLeavesTheCellOut)
{
    auto spec = sample_spec();
    auto folder = results_copy("zoset_job_missing", "dfrtp_2.constraints-fall.1-1.json", "\"picked\"", "\"unpicked\"");
    spec.results = folder.string();
    auto assembled = zoset::job::assemble(spec);
    EXPECT_TRUE(assembled.library.cells.empty());
    ASSERT_EQ(assembled.omitted.size(), 1u);
    EXPECT_NE(assembled.omitted[0].reason.find("no pair"), std::string::npos);
    std::filesystem::remove_all(folder);
}

TEST(Assemble, PairWithoutItsMeasuredValueFails)
{
    auto spec = sample_spec();
    auto folder = results_copy("zoset_job_pair", "dfrtp_2.constraints-rise.2-1.json", "\"pair\"", "\"unmeasured\"");
    spec.results = folder.string();
    std::string message;
    try {
        zoset::job::assemble(spec);
    } catch (const zoset::Error& error) {
        message = error.what();
    }
    EXPECT_NE(message.find("has a pair without its measured value"), std::string::npos) << message;
    std::filesystem::remove_all(folder);
}

TEST(Assemble, MissingGridPointFails)
{
    auto spec = sample_spec();
    auto folder = results_copy("zoset_job_point", "dfrtp_2.delays.json", "made up", "made up");
    std::filesystem::remove(folder / "dfrtp_2.constraints-rise.2-2.json");
    spec.results = folder.string();
    std::string message;
    try {
        zoset::job::assemble(spec);
    } catch (const zoset::Error& error) {
        message = error.what();
    }
    EXPECT_NE(message.find("dfrtp_2.constraints-rise.2-2.json"), std::string::npos) << message;
    std::filesystem::remove_all(folder);
}

TEST(Assemble, PointOffItsGridPlaceFails)
{
    // The 1-1 file of the rising edge holds the clock slew of row 2
    auto spec = sample_spec();
    auto folder = results_copy("zoset_job_place", "dfrtp_2.constraints-rise.1-1.json", "\"clock_slew_ns\": 0.5",
                               "\"clock_slew_ns\": 1.5");
    spec.results = folder.string();
    EXPECT_THROW(zoset::job::assemble(spec), zoset::Error);
    std::filesystem::remove_all(folder);
}

TEST(Assemble, ResultsOfOtherReadingCodeFail)
{
    auto spec = sample_spec();
    spec.reading_code = zoset::measure::reading_code();
    std::string message;
    try {
        zoset::job::assemble(spec);
    } catch (const zoset::Error& error) {
        message = error.what();
    }
    EXPECT_NE(message.find("reading_code is not " + spec.reading_code), std::string::npos) << message;
}

TEST(Assemble, MissingOrGarbledResultsFail)
{
    auto spec = sample_spec();
    spec.results = std::string(ZOSET_TEST_CASES) + "/no_such_folder";
    EXPECT_THROW(zoset::job::assemble(spec), zoset::Error);
    spec = sample_spec();
    spec.corner = "ss_125C_1v60";
    EXPECT_THROW(zoset::job::assemble(spec), zoset::Error);
    spec = sample_spec();
    spec.rule = "independent";
    EXPECT_THROW(zoset::job::assemble(spec), zoset::Error);
}

TEST(Assemble, CornerOrInventoryMissingFails)
{
    auto spec = sample_spec();
    spec.corner = "ss_126C_1v60";
    std::string message;
    try {
        zoset::job::assemble(spec);
    } catch (const zoset::Error& error) {
        message = error.what();
    }
    EXPECT_NE(message.find("ss_126C_1v60 is not a locked corner of sky130_fd_sc_hdll"), std::string::npos) << message;

    spec = sample_spec();
    spec.inventory = std::string(ZOSET_TEST_CASES) + "/no_such_inventory.json";
    EXPECT_THROW(zoset::job::assemble(spec), zoset::Error);
}

namespace {

zoset::job::Spec constraint_spec(const std::filesystem::path& folder)
{
    zoset::job::Spec spec;
    spec.library = "sky130_fd_sc_hdll";
    spec.corner = "tt_025C_1v80";
    spec.cell = "dfrtp_2";
    spec.rule = "independent";
    spec.root = ZOSET_SOURCE_DIR;
    spec.inventory = zoset::inventory::real_inventory_path();
    spec.run_folder = folder.string();
    return spec;
}

std::string constraint_error(const zoset::job::Spec& spec)
{
    try {
        zoset::job::run_constraints(spec, {true}, spec.run_folder + "/out.json");
    } catch (const zoset::Error& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST(Constraints, PointWithoutAPositiveSlewFails)
{
    auto folder = std::filesystem::temp_directory_path() / ("zoset-points-" + std::to_string(getpid()));
    for (auto point : {std::pair<double, double>{0.0, 0.5}, {0.5, -0.01}}) {
        auto spec = constraint_spec(folder);
        spec.points = {{0.255, 0.255}, point};
        EXPECT_NE(constraint_error(spec).find("slews must be positive"), std::string::npos);
    }
    std::filesystem::remove_all(folder);
}

TEST(Constraints, CornerTheInventoryLacksIsRefused)
{
    auto folder = std::filesystem::temp_directory_path() / ("zoset-corner-" + std::to_string(getpid()));
    auto spec = constraint_spec(folder);
    spec.corner = "ss_126C_1v60";
    EXPECT_NE(constraint_error(spec).find("ss_126C_1v60 is not a locked corner"), std::string::npos);
    spec.corner = "ss_n40C_1v44";
    EXPECT_NE(constraint_error(spec).find("ss_n40C_1v44 is not a locked corner"), std::string::npos);
    std::filesystem::remove_all(folder);
}
