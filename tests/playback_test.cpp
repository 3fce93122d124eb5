#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>

#include "check/playback.h"
#include "measure/bench.h"
#include "error.h"

namespace zoset::check {
namespace {

Check judged(double target, double error)
{
    Check check;
    check.what = "pair";
    check.where = "D rise clock 0.010 data 0.010";
    check.crossed = true;
    check.final_ok = true;
    check.target = target;
    check.tq = target + error;
    judge(check, 0.1);
    return check;
}

job::Spec report_spec()
{
    job::Spec spec;
    spec.library = "sky130_fd_sc_hdll";
    spec.corner = "tt_025C_1v60";
    spec.cell = "dfrtp_2";
    spec.rule = "stable-window";
    return spec;
}

}  // namespace

// bound max(5%, 2 ps)

TEST(PlaybackBound, FivePercentAboveFortyPicoseconds)
{
    EXPECT_DOUBLE_EQ(playback_bound(100), 5.0);
    for (double sign : {1.0, -1.0}) {
        const Check inside = judged(100, sign * 4.999);
        EXPECT_TRUE(inside.passed);
        EXPECT_NEAR(inside.error, 4.999, 1e-9);

        const Check past = judged(100, sign * 5.001);
        EXPECT_FALSE(past.passed);
        EXPECT_NEAR(past.error, 5.001, 1e-9);
    }
}

TEST(PlaybackBound, TwoPicosecondsBelowFortyPicoseconds)
{
    EXPECT_DOUBLE_EQ(playback_bound(30), 2.0);
    for (double sign : {1.0, -1.0}) {
        const Check inside = judged(30, sign * 1.999);
        EXPECT_TRUE(inside.passed);
        EXPECT_DOUBLE_EQ(inside.bound, 2.0);

        const Check past = judged(30, sign * 2.001);
        EXPECT_FALSE(past.passed);
    }
}

TEST(PlaybackBound, BothSidesOfFortyPicoseconds)
{
    EXPECT_DOUBLE_EQ(playback_bound(39.9), 2.0);
    EXPECT_DOUBLE_EQ(playback_bound(40), 2.0);
    EXPECT_DOUBLE_EQ(playback_bound(40.2), 2.01);

    EXPECT_TRUE(judged(40.2, 2.009).passed);
    EXPECT_FALSE(judged(40.2, 2.011).passed);
    EXPECT_TRUE(judged(39.9, 1.999).passed);
    EXPECT_FALSE(judged(39.9, 2.001).passed);
}

TEST(PlaybackBound, MissingOrGarbledTargetFails)
{
    EXPECT_THROW(playback_bound(0), Error);
    EXPECT_THROW(playback_bound(-30), Error);
    EXPECT_THROW(playback_bound(NAN), Error);
    EXPECT_THROW(playback_bound(INFINITY), Error);

    Check check;
    check.where = "D rise clock 0.010 data 0.010";
    check.crossed = true;
    check.final_ok = true;
    check.tq = 100;
    EXPECT_THROW(judge(check, 0.1), Error);
}

// worst share of the bound

TEST(PlaybackWorstShare, GreatestShareInBothOrders)
{
    // 4 ps of 5 ps is a smaller share than 1.9 ps of 2 ps
    const Check larger_error = judged(100, 4);
    const Check larger_share = judged(30, -1.9);
    for (bool share_first : {true, false}) {
        PlaybackResult result;
        add(result, share_first ? larger_share : larger_error);
        add(result, share_first ? larger_error : larger_share);
        EXPECT_NEAR(result.worst_share, 0.95, 1e-9);
        EXPECT_EQ(result.failures, 0);
        EXPECT_NE(report(result, report_spec()).find("2 points, 0 failed, worst error 95.0% of its bound"),
                  std::string::npos)
            << report(result, report_spec());
    }
}

TEST(PlaybackWorstShare, FailureSetsTheWorstInBothOrders)
{
    const Check passing = judged(30, 1.9);
    const Check failing = judged(100, 5.5);
    for (bool failing_first : {true, false}) {
        PlaybackResult result;
        add(result, failing_first ? failing : passing);
        add(result, failing_first ? passing : failing);
        EXPECT_NEAR(result.worst_share, 1.1, 1e-9);
        EXPECT_EQ(result.failures, 1);
        const std::string text = report(result, report_spec());
        EXPECT_NE(text.find("2 points, 1 failed, worst error 110.0% of its bound"), std::string::npos) << text;
        EXPECT_NE(text.find(", 5.50, 5.00, 0.0000, FAIL\n"), std::string::npos) << text;
    }
}

TEST(PlaybackWorstShare, MissingCrossingIsTheWorst)
{
    Check none = judged(100, 0);
    none.crossed = false;
    judge(none, 0.1);
    for (bool none_first : {true, false}) {
        PlaybackResult result;
        add(result, none_first ? none : judged(30, 1.9));
        add(result, none_first ? judged(30, 1.9) : none);
        EXPECT_TRUE(std::isinf(result.worst_share));
        EXPECT_EQ(result.failures, 1);
        EXPECT_NE(report(result, report_spec()).find("none, 100.00, none, 5.00"), std::string::npos);
    }
}

}  // namespace zoset::check

namespace zoset::check {
namespace {

// Results folder with one rising-edge file at grid point 1-2
struct StepResults {
    std::filesystem::path folder =
        std::filesystem::temp_directory_path() / ("zoset-playback-step-" + std::to_string(getpid()));
    StepResults() { std::filesystem::create_directories(folder); }
    ~StepResults() { std::filesystem::remove_all(folder); }

    void write(const std::string& text)
    {
        std::ofstream(folder / "dfrtp_2.constraints-rise.1-2.json") << text;
    }

    static std::string file(const std::string& code, const std::string& corner, const std::string& step)
    {
        return R"({"library": "sky130_fd_sc_hdll", "corner": ")" + corner + R"(", "cell": "dfrtp_2",
                   "rule": "stable-window", "reading_code": ")" + code + R"(",
                   "points": [{"max_step_ps": )" + step + "}]}";
    }
};

TEST(CharacterisedStep, ReadsThePointsStep)
{
    StepResults results;
    results.write(StepResults::file(measure::reading_code(), "tt_025C_1v60", "3.125"));
    EXPECT_DOUBLE_EQ(characterised_step(report_spec(), results.folder.string(), true, {1, 2}), 3.125);

    // the falling edge and other points have their own files
    EXPECT_THROW(characterised_step(report_spec(), results.folder.string(), false, {1, 2}), Error);
    EXPECT_THROW(characterised_step(report_spec(), results.folder.string(), true, {2, 1}), Error);
}

TEST(CharacterisedStep, OtherCodeCornerOrGarbledFails)
{
    StepResults results;
    for (const auto& text : {StepResults::file("made up", "tt_025C_1v60", "3.125"),
                             StepResults::file(measure::reading_code(), "ss_125C_1v60", "3.125"),
                             StepResults::file(measure::reading_code(), "tt_025C_1v60", "0"),
                             StepResults::file(measure::reading_code(), "tt_025C_1v60", "\"fast\""),
                             std::string("{\"library\": "), std::string("")}) {
        results.write(text);
        EXPECT_THROW(characterised_step(report_spec(), results.folder.string(), true, {1, 2}), Error) << text;
    }
}

}  // namespace
// Written pair of a data edge: the setup of that edge and the hold of its returning edge, each
// table's values all different, in ns
namespace {

model::Table table_of(double base)
{
    model::Table table;
    table.index_1 = {0.01, 0.5, 1.5};
    table.index_2 = {0.01, 0.5};
    for (int i = 0; i < 3; ++i)
        table.values.push_back({base + 0.01 * i, base + 0.01 * i + 0.001});
    return table;
}

WrittenConstraints four_tables()
{
    return {table_of(0.1), table_of(0.2), table_of(0.3), table_of(0.4)};  // setup rise, setup fall, hold rise, hold fall
}

}  // namespace

TEST(WrittenPair, EachEdgeTakesItsSetupAndItsReturningHold)
{
    const auto written = four_tables();
    const auto rise = written_pair(written, true, 1.5, 0.5, "case");
    EXPECT_NEAR(rise.setup, 121.0, 1e-9);  // setup_rise [2][1]
    EXPECT_NEAR(rise.hold, 421.0, 1e-9);   // hold_fall [2][1]
    const auto fall = written_pair(written, false, 0.5, 0.01, "case");
    EXPECT_NEAR(fall.setup, 210.0, 1e-9);  // setup_fall [1][0]
    EXPECT_NEAR(fall.hold, 310.0, 1e-9);   // hold_rise [1][0]
}

TEST(WrittenPair, PointOffTheIndexOrShortTableFails)
{
    auto written = four_tables();
    EXPECT_THROW(written_pair(written, true, 1.0, 0.5, "case"), Error);
    EXPECT_THROW(written_pair(written, true, 1.5, 1.5, "case"), Error);
    written.hold_fall.values.pop_back();
    EXPECT_THROW(written_pair(written, true, 1.5, 0.5, "case"), Error);
    EXPECT_NO_THROW(written_pair(written, false, 1.5, 0.5, "case"));
}

}  // namespace zoset::check
