#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <string>

#include <unistd.h>

#include <nlohmann/json.hpp>

#include "error.h"
#include "job/assemble.h"
#include "liberty/writer.h"
#include "real_inventory.h"

namespace {

using nlohmann::json;

// Job results of tests/cases/job_results with the worst centre shares of the CLK to Q
// delay tables replaced. A null share drops the key.
class AssembleCentreShare : public ::testing::Test {
protected:
    void SetUp() override
    {
        folder_ = std::filesystem::temp_directory_path() / ("zoset-assemble-" + std::to_string(getpid()));
        std::filesystem::remove_all(folder_);
        std::filesystem::copy(std::string(ZOSET_TEST_CASES) + "/job_results", folder_);
        std::ifstream in(std::string(ZOSET_TEST_CASES) + "/job_results/dfrtp_2.delays.json");
        delays_ = json::parse(in);
    }

    void TearDown() override { std::filesystem::remove_all(folder_); }

    zoset::job::Assembled assemble(const json& rise, const json& fall)
    {
        json delays = delays_;
        auto& tables = delays["arcs"][0]["tables"];
        for (auto [edge, share] : {std::pair{"rise", rise}, std::pair{"fall", fall}}) {
            if (share.is_null())
                tables[edge].erase("worst_centre_share");
            else
                tables[edge]["worst_centre_share"] = share;
        }
        return assemble_delays(delays);
    }

    // The results with their delays file replaced
    zoset::job::Assembled assemble_delays(const json& delays)
    {
        std::ofstream(folder_ / "dfrtp_2.delays.json") << delays.dump(1);

        zoset::job::LibrarySpec spec;
        spec.library = "sky130_fd_sc_hdll";
        spec.corner = "tt_025C_1v60";
        spec.cells = {"dfrtp_2"};
        spec.rule = "stable-window";
        spec.results = folder_.string();
        spec.root = ZOSET_SOURCE_DIR;
        spec.run = "unit test";
        spec.inventory = zoset::inventory::real_inventory_path();
        spec.reading_code = "made up for tests";
        return zoset::job::assemble(spec);
    }

    std::filesystem::path folder_;
    json delays_;
};

}  // namespace

// limit of 2, a miss past the whole arc bound

TEST_F(AssembleCentreShare, AtTwoTheCellIsKept)
{
    for (auto [rise, fall] : {std::pair{2.0, 0.6}, std::pair{0.6, 2.0}, std::pair{2.0, 2.0}}) {
        auto assembled = assemble(rise, fall);
        EXPECT_TRUE(assembled.omitted.empty()) << assembled.omitted.front().reason;
        EXPECT_EQ(assembled.library.cells.size(), 1u);
    }
}

TEST_F(AssembleCentreShare, JustPastTwoLeavesTheCellOut)
{
    for (auto [rise, fall, edge] : {std::tuple{2.001, 0.6, "rise"}, std::tuple{0.6, 2.001, "fall"}}) {
        auto assembled = assemble(rise, fall);
        EXPECT_TRUE(assembled.library.cells.empty());
        ASSERT_EQ(assembled.omitted.size(), 1u);
        const std::string& reason = assembled.omitted[0].reason;
        EXPECT_EQ(assembled.omitted[0].cell, "sky130_fd_sc_hdll__dfrtp_2");
        EXPECT_NE(reason.find(std::string("CLK to Q ") + edge), std::string::npos) << reason;
        EXPECT_NE(reason.find("1.000500 of the arc bound"), std::string::npos) << reason;
    }
}

TEST_F(AssembleCentreShare, ReasonGivesTheGreatestShareInBothOrders)
{
    for (auto [rise, fall, edge] : {std::tuple{3.4, 2.6, "rise"}, std::tuple{2.6, 3.4, "fall"}}) {
        auto assembled = assemble(rise, fall);
        ASSERT_EQ(assembled.omitted.size(), 1u);
        const std::string& reason = assembled.omitted[0].reason;
        EXPECT_NE(reason.find(std::string("CLK to Q ") + edge), std::string::npos) << reason;
        EXPECT_NE(reason.find("1.700000 of the arc bound"), std::string::npos) << reason;
    }
}

TEST_F(AssembleCentreShare, MissingOrGarbledShareFails)
{
    EXPECT_THROW(assemble(nullptr, 0.6), zoset::Error);
    EXPECT_THROW(assemble(0.6, nullptr), zoset::Error);
    EXPECT_THROW(assemble("0.6", 0.6), zoset::Error);
    EXPECT_THROW(assemble(0.6, -0.1), zoset::Error);
}

// RESET_B to Q clear arc of the made-up results, the second arc of the delays file

using AssembleClearArc = AssembleCentreShare;

TEST_F(AssembleClearArc, WrittenPositiveUnateWithFallTablesOnly)
{
    auto assembled = assemble_delays(delays_);
    ASSERT_TRUE(assembled.omitted.empty()) << assembled.omitted.front().reason;
    ASSERT_EQ(assembled.library.cells.size(), 1u);
    const zoset::model::Pin* q = nullptr;
    for (const auto& pin : assembled.library.cells[0].pins)
        if (pin.name == "Q")
            q = &pin;
    ASSERT_NE(q, nullptr);
    ASSERT_EQ(q->delays.size(), 2u);

    // the clock arc as before
    const auto& clock = q->delays[0];
    EXPECT_EQ(clock.related_pin, "CLK");
    EXPECT_EQ(clock.timing_type, "rising_edge");
    EXPECT_EQ(clock.timing_sense, "");
    EXPECT_NEAR(clock.cell_rise.values[1][1], 0.41, 1e-12);
    EXPECT_NEAR(clock.fall_transition.values[0][1], 0.06, 1e-12);

    const auto& clear = q->delays[1];
    EXPECT_EQ(clear.related_pin, "RESET_B");
    EXPECT_EQ(clear.timing_type, "clear");
    EXPECT_EQ(clear.timing_sense, "positive_unate");
    EXPECT_TRUE(clear.cell_rise.values.empty());
    EXPECT_TRUE(clear.rise_transition.values.empty());
    EXPECT_EQ(clear.cell_fall.index_2, (std::vector<double>{0.0005, 0.2}));
    EXPECT_NEAR(clear.cell_fall.values[0][1], 0.23, 1e-12);
    EXPECT_NEAR(clear.fall_transition.values[1][0], 0.125, 1e-12);

    // In Liberty the group follows the clock's and closes at the timing group's depth
    std::string text = zoset::liberty::write(assembled.library);
    auto at = text.find("related_pin : \"RESET_B\";");
    ASSERT_NE(at, std::string::npos);
    auto end = text.find("\n            }\n", at);
    ASSERT_NE(end, std::string::npos);
    std::string group = text.substr(at, end - at);
    EXPECT_NE(group.find("timing_type : clear;"), std::string::npos) << group;
    EXPECT_NE(group.find("timing_sense : positive_unate;"), std::string::npos) << group;
    EXPECT_NE(group.find("cell_fall ("), std::string::npos) << group;
    EXPECT_NE(group.find("fall_transition ("), std::string::npos) << group;
    EXPECT_EQ(group.find("rise"), std::string::npos) << group;
    EXPECT_LT(text.find("related_pin : \"CLK\";\n                timing_type : rising_edge;"), at);
}

TEST_F(AssembleClearArc, GarbledClearEntryFails)
{
    auto message = [&](const json& delays) {
        try {
            assemble_delays(delays);
        } catch (const zoset::Error& error) {
            return std::string(error.what());
        }
        return std::string();
    };

    json with_rise = delays_;
    with_rise["arcs"][1]["tables"]["rise"] = with_rise["arcs"][1]["tables"]["fall"];
    EXPECT_NE(message(with_rise).find("RESET_B to Q clear has tables other than fall, among them rise"),
              std::string::npos)
        << message(with_rise);

    json without_fall = delays_;
    without_fall["arcs"][1]["tables"].erase("fall");
    EXPECT_NE(message(without_fall).find("RESET_B to Q clear has no fall tables"), std::string::npos)
        << message(without_fall);

    json without_arc = delays_;
    without_arc["arcs"].erase(1);
    EXPECT_NE(message(without_arc).find("no RESET_B to Q clear arc"), std::string::npos) << message(without_arc);

    json one_state = delays_;
    one_state["arcs"][1].erase("slowest_states");
    EXPECT_NE(message(one_state).find("RESET_B to Q clear does not say which states were slowest"), std::string::npos)
        << message(one_state);
}
