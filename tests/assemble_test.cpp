#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <string>

#include <unistd.h>

#include <nlohmann/json.hpp>

#include "error.h"
#include "job/assemble.h"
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
        std::ofstream(folder_ / "dfrtp_2.delays.json") << delays.dump(1);

        zoset::job::LibrarySpec spec;
        spec.library = "sky130_fd_sc_hdll";
        spec.corner = "tt_025C_1v60";
        spec.cells = {"dfrtp_2"};
        spec.rule = "min-window";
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
