#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <string>
#include <vector>

#include "cache/cache.h"
#include "deck/template.h"
#include "measure/bench.h"

namespace {

using namespace zoset;

// The digest the build made must be the one of the sources in the tree now
TEST(ReadingCodeDigest, FollowsTheSources)
{
    const std::string root = ZOSET_SOURCE_DIR;
    std::vector<std::string> files;
    for (const char* folder : {"src/measure", "src/spice", "src/stimulus", "src/deck"})
        for (const auto& entry : std::filesystem::directory_iterator(root + "/" + folder))
            if (entry.is_regular_file())
                files.push_back(std::filesystem::relative(entry.path(), root).string());
    std::sort(files.begin(), files.end());
    ASSERT_GE(files.size(), 8u);
    std::string text;
    for (const auto& file : files)
        text += file + " " + cache::sha256_hex(deck::read_file(root + "/" + file)) + "\n";
    EXPECT_EQ(measure::reading_code(), cache::sha256_hex(text));
}

TEST(ReadingCodeDigest, EveryPartChangesTheIdentity)
{
    const std::string base = measure::bench_identity("code", "init", "deck", "netlist", "models", "tt");
    EXPECT_EQ(base.size(), 64u);
    EXPECT_EQ(base, measure::bench_identity("code", "init", "deck", "netlist", "models", "tt"));
    EXPECT_NE(base, measure::bench_identity("code2", "init", "deck", "netlist", "models", "tt"));
    EXPECT_NE(base, measure::bench_identity("code", "init2", "deck", "netlist", "models", "tt"));
    EXPECT_NE(base, measure::bench_identity("code", "init", "deck2", "netlist", "models", "tt"));
    EXPECT_NE(base, measure::bench_identity("code", "init", "deck", "netlist2", "models", "tt"));
    EXPECT_NE(base, measure::bench_identity("code", "init", "deck", "netlist", "models2", "tt"));
    EXPECT_NE(base, measure::bench_identity("code", "init", "deck", "netlist", "models", "ss"));

    // text moved between parts is another identity
    EXPECT_NE(measure::bench_identity("ab", "i", "c", "n", "m", "tt"),
              measure::bench_identity("a", "i", "bc", "n", "m", "tt"));
    EXPECT_NE(measure::bench_identity("c", "set a", "d", "n", "m", "tt"),
              measure::bench_identity("c", "set", "a d", "n", "m", "tt"));
}

}  // namespace
