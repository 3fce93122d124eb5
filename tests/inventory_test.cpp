#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "deck/template.h"
#include "error.h"
#include "inventory/inventory.h"
#include "inventory/limits.h"
#include "kit_text.h"
#include "real_inventory.h"

namespace {

using namespace zoset;
using namespace zoset::inventory;
using zoset::kit::after_colon;
using zoset::kit::error_of;
using zoset::kit::kit_attribute;
using zoset::kit::kit_line;
using zoset::kit::pdk_set;
using zoset::kit::quoted_numbers;
using zoset::kit::quoted_text;
using zoset::kit::shell;
using zoset::kit::table_of;
using zoset::kit::timing_of;

const char* hdll = "sky130_fd_sc_hdll";
const char* hd = "sky130_fd_sc_hd";

std::string inventory_case(const std::string& name)
{
    return std::string(ZOSET_TEST_CASES) + "/inventory/" + name;
}

std::string kit_file(const LibraryInventory& library, const std::string& file)
{
    return kit::pdk_root() + library.folder.substr(std::string("$PDK_ROOT").size()) + "/" + file;
}

const KitFile& file_at(const LibraryInventory& library, const std::string& corner)
{
    for (const auto& file : library.files)
        if (file.corner == corner && file.variant.empty())
            return file;
    throw std::runtime_error(library.library + " has no file at " + corner);
}

// A kit folder of small libraries made from tests/cases/inventory/kit.lib.in
class SmallKit : public ::testing::Test {
protected:
    void SetUp() override
    {
        root_ = std::filesystem::temp_directory_path() /
                ("zoset-small-kit-" + std::to_string(getpid()) + "-" +
                 ::testing::UnitTest::GetInstance()->current_test_info()->name());
        std::filesystem::remove_all(root_);
        folder_ = root_ / hdll;
        std::filesystem::create_directories(folder_);
        add("tt_025C_1v80", "1.8", "25");
        add("ss_n40C_1v44", "1.44", "-40");
    }

    void TearDown() override { std::filesystem::remove_all(root_); }

    // Writes LIBRARY__CORNER.lib with the fields filled in; returns its path
    std::string add(const std::string& corner, const std::string& voltage, const std::string& temperature,
                    const std::string& derate = "0.75", const std::string& slews = "0.01, 0.5, 1.5")
    {
        std::string text = deck::read_file(inventory_case("kit.lib.in"));
        for (auto [key, value] : std::vector<std::pair<std::string, std::string>>{{"@CORNER@", corner},
                                                                                  {"@VOLTAGE@", voltage},
                                                                                  {"@TEMPERATURE@", temperature},
                                                                                  {"@DERATE@", derate},
                                                                                  {"@CLOCK_SLEWS@", slews}})
            for (size_t at = text.find(key); at != std::string::npos; at = text.find(key))
                text.replace(at, key.size(), value);
        std::string path = (folder_ / (std::string(hdll) + "__" + corner + ".lib")).string();
        deck::write_file(path, text);
        return path;
    }

    Input input(const std::string& plan = "plan.txt") const
    {
        Input input;
        input.kit_root = root_.string();
        input.folders = {{hdll, folder_.string()}};
        input.plan = read_plan(inventory_case(plan));
        for (const auto& corner : read_locked_corners(inventory_case("delivered.limits.toml"), "delivered"))
            input.locked.push_back(corner);
        for (const auto& corner : read_locked_corners(inventory_case("comparison.limits.toml"), "comparison"))
            input.locked.push_back(corner);
        return input;
    }

    std::filesystem::path root_;
    std::filesystem::path folder_;
};

}  // namespace

// The kit on this machine

TEST(Inventory, CornerTablesMatchTheKitFolders)
{
    ASSERT_TRUE(pdk_set()) << "PDK_ROOT is not set";
    const Inventory& inventory = real_inventory();
    const auto& hd_library = inventory.library(hd);
    const auto& hdll_library = inventory.library(hdll);

    EXPECT_EQ(hd_library.files.size(), 18u);
    EXPECT_EQ(hd_library.corners().size(), 16u);
    size_t variants = std::count_if(hd_library.files.begin(), hd_library.files.end(),
                                    [](const KitFile& file) { return file.variant == "ccsnoise"; });
    EXPECT_EQ(variants, 2u);
    EXPECT_EQ(hdll_library.corners(), (std::vector<std::string>{"ff_100C_1v95", "ss_n40C_1v44", "tt_025C_1v80"}));

    // Second reading: the folder listing, and each file's default_operating_conditions line
    for (const auto* library : {&hd_library, &hdll_library}) {
        std::string folder = kit_file(*library, "");
        std::istringstream listing(shell("ls '" + folder + "'"));
        std::vector<std::string> names;
        for (std::string name; std::getline(listing, name);)
            names.push_back(name);
        ASSERT_EQ(names.size(), library->files.size()) << library->library;
        for (size_t i = 0; i < names.size(); ++i) {
            EXPECT_EQ(library->files[i].file, names[i]);
            std::string line = kit_attribute(folder + names[i], "default_operating_conditions");
            EXPECT_EQ(library->files[i].corner, quoted_text(line)) << names[i];
        }
    }
}

TEST(Inventory, DerateAndThresholdsMatchKitText)
{
    ASSERT_TRUE(pdk_set()) << "PDK_ROOT is not set";
    const Inventory& inventory = real_inventory();

    // Derate at a file other than the reference, read with grep
    std::string hd_path = kit_file(inventory.library(hd), "sky130_fd_sc_hd__ss_100C_1v60.lib");
    std::string hdll_path = kit_file(inventory.library(hdll), "sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz");
    EXPECT_DOUBLE_EQ(inventory.header(hd).header.slew_derate_from_library, 1.0);
    EXPECT_EQ(inventory.header(hd).header.slew_derate_from_library,
              after_colon(kit_attribute(hd_path, "slew_derate_from_library")));
    EXPECT_DOUBLE_EQ(inventory.header(hdll).header.slew_derate_from_library, 0.75);
    EXPECT_EQ(inventory.header(hdll).header.slew_derate_from_library,
              after_colon(kit_attribute(hdll_path, "slew_derate_from_library")));

    // Thresholds of hdll ff_100C_1v95
    std::string path = kit_file(inventory.library(hdll), "sky130_fd_sc_hdll__ff_100C_1v95.lib.gz");
    const auto& header = file_at(inventory.library(hdll), "ff_100C_1v95").header.header;
    for (const auto& [name, field] : model::thresholds)
        EXPECT_EQ(header.*field, after_colon(kit_attribute(path, name))) << name;
    EXPECT_EQ(header.slew_lower_threshold_pct_rise, 20);
    EXPECT_EQ(header.slew_upper_threshold_pct_fall, 80);

    // Nominal voltage follows the corner
    const auto& slow = file_at(inventory.library(hdll), "ss_n40C_1v44").header;
    EXPECT_DOUBLE_EQ(slow.nom_voltage, 1.44);
    EXPECT_EQ(slow.nom_voltage, after_colon(kit_attribute(hdll_path, "nom_voltage")));
    EXPECT_EQ(slow.nom_temperature, after_colon(kit_attribute(hdll_path, "nom_temperature")));
    EXPECT_EQ(file_at(inventory.library(hdll), "ss_n40C_1v44").header.header.default_max_transition,
              after_colon(kit_attribute(hdll_path, "default_max_transition")));
}

TEST(Inventory, CellTableOfThePlan)
{
    ASSERT_TRUE(pdk_set()) << "PDK_ROOT is not set";
    const Inventory& inventory = real_inventory();
    for (const char* cell : {"dfrtp_2", "dfstp_4", "sdfxtp_1", "dlxtn_1", "dlrtp_1", "sdlclkp_1"})
        for (const char* library : {hd, hdll}) {
            EXPECT_TRUE(inventory.library(library).cell(cell).planned) << library << " " << cell;
            EXPECT_TRUE(inventory.library(library).cell(cell).present) << library << " " << cell;
        }
    EXPECT_TRUE(inventory.library(hd).cell("dfxtp_1").planned);
    EXPECT_TRUE(inventory.library(hd).cell("dfxtp_1").present);
    EXPECT_TRUE(inventory.library(hd).cell("dlxtp_1").present);
    EXPECT_FALSE(inventory.library(hd).cell("dlxtp_1").planned);
    for (const char* cell : {"dfxtp_1", "dlxtp_1"}) {
        EXPECT_FALSE(inventory.library(hdll).cell(cell).present) << cell;
        EXPECT_FALSE(inventory.library(hdll).cell(cell).planned) << cell;
        EXPECT_NE(error_of([&] { inventory.grid(hdll, cell); }).find("absent"), std::string::npos);
    }

    // Second reading: no cell group of either name in the hdll file
    std::string path = kit_file(inventory.library(hdll), "sky130_fd_sc_hdll__tt_025C_1v80.lib.gz");
    EXPECT_EQ(shell("zcat '" + path + "' | grep -c -E 'cell *\\(\"sky130_fd_sc_hdll__(dfxtp_1|dlxtp_1)\"' || true"),
              "0\n");
}

TEST(Inventory, GridsMatchKitText)
{
    ASSERT_TRUE(pdk_set()) << "PDK_ROOT is not set";
    const Inventory& inventory = real_inventory();

    // Constraint grid of hdll dfrtp_2 at the reference corner
    std::string path = kit_file(inventory.library(hdll), "sky130_fd_sc_hdll__tt_025C_1v80.lib.gz");
    std::string cell = "sky130_fd_sc_hdll__dfrtp_2";
    auto grid = inventory.grid(hdll, "dfrtp_2");
    const auto& setup = table_of(timing_of(grid.pin("D"), "setup_rising"), "rise_constraint");
    EXPECT_EQ(setup.index_1, (std::vector<double>{0.01, 0.5, 1.5}));
    EXPECT_EQ(setup.index_2, quoted_numbers(kit_line(path, "cell (\"" + cell + "\")|pin (\"D\")|setup_rising|rise_constraint",
                                                     "index_2(")));

    // Delay loads of hd dfxtp_1
    std::string hd_path = kit_file(inventory.library(hd), "sky130_fd_sc_hd__tt_025C_1v80.lib");
    std::string hd_cell = "sky130_fd_sc_hd__dfxtp_1";
    auto hd_grid = inventory.grid(hd, "dfxtp_1");
    const auto& delay = table_of(timing_of(hd_grid.pin("Q"), "rising_edge"), "cell_rise");
    EXPECT_EQ(delay.index_2, quoted_numbers(kit_line(hd_path, "cell (\"" + hd_cell + "\")|pin (\"Q\")|cell_rise",
                                                     "index_2(")));
    EXPECT_EQ(delay.index_1.size(), 7u);

    // The slow hdll file has another constraint grid, and the inventory says so
    std::string slow = kit_file(inventory.library(hdll), "sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz");
    auto slow_index = quoted_numbers(kit_line(slow, "cell (\"" + cell + "\")|pin (\"D\")|setup_rising|rise_constraint",
                                              "index_1("));
    EXPECT_NE(slow_index, setup.index_1);
    const auto& differ = inventory.library(hdll).cell("dfrtp_2").grids_differ_at;
    auto found = std::find_if(differ.begin(), differ.end(), [](const std::string& text) {
        return text.rfind("sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz: ", 0) == 0;
    });
    ASSERT_NE(found, differ.end());
    EXPECT_NE(found->find("constraint index_1"), std::string::npos) << *found;
}

TEST(Inventory, LockedCornersAreShippedByNeitherKit)
{
    ASSERT_TRUE(pdk_set()) << "PDK_ROOT is not set";
    const Inventory& inventory = real_inventory();
    int delivered = 0;
    for (const auto& entry : inventory.locked) {
        if (entry.corner.role == "delivered") {
            ++delivered;
            EXPECT_TRUE(entry.shipped_by.empty()) << entry.corner.name;
            EXPECT_GE(entry.corner.temperature, -40);
            EXPECT_LE(entry.corner.temperature, 125);
        } else {
            EXPECT_EQ(entry.corner.name, "tt_025C_1v80");
            EXPECT_NE(std::find(entry.shipped_by.begin(), entry.shipped_by.end(), entry.corner.library),
                      entry.shipped_by.end());
        }
    }
    EXPECT_EQ(delivered, 4);
    EXPECT_EQ(inventory.library(hd).reference_corner, "tt_025C_1v80");
    EXPECT_EQ(inventory.corner(hdll, "ss_125C_1v60").temperature, 125);
    EXPECT_NE(error_of([&] { inventory.corner(hdll, "ss_n40C_1v44"); }).find("not a locked corner"),
              std::string::npos);
}

TEST(Inventory, JsonReadsBackTheSameValues)
{
    ASSERT_TRUE(pdk_set()) << "PDK_ROOT is not set";
    Inventory loaded = load(real_inventory_path());
    const Inventory& taken = real_inventory();
    for (const char* library : {hd, hdll}) {
        auto a = loaded.header(library);
        auto b = taken.header(library);
        EXPECT_EQ(a.header.slew_derate_from_library, b.header.slew_derate_from_library);
        EXPECT_EQ(a.header.slew_upper_threshold_pct_fall, b.header.slew_upper_threshold_pct_fall);
        EXPECT_EQ(a.header.conditions.name, b.header.conditions.name);
        EXPECT_EQ(a.header.voltage_map, b.header.voltage_map);
        EXPECT_EQ(a.nom_voltage, b.nom_voltage);
        EXPECT_EQ(a.driver_model, b.driver_model);
        EXPECT_EQ(loaded.library(library).files.size(), taken.library(library).files.size());
    }
    auto a = loaded.grid(hd, "dfrtp_2");
    auto b = taken.grid(hd, "dfrtp_2");
    EXPECT_EQ(table_of(timing_of(a.pin("Q"), "clear"), "cell_fall").index_2,
              table_of(timing_of(b.pin("Q"), "clear"), "cell_fall").index_2);
    EXPECT_EQ(loaded.locked.size(), taken.locked.size());
}

TEST(Inventory, DocumentHoldsTheCornerTable)
{
    ASSERT_TRUE(pdk_set()) << "PDK_ROOT is not set";
    std::string text = document(real_inventory(), "test");
    EXPECT_NE(text.find("sky130_fd_sc_hd ships 18 files for 16 corners, 2 of them ccsnoise variants"), std::string::npos);
    EXPECT_NE(text.find("sky130_fd_sc_hdll ships 3 files for 3 corners,"), std::string::npos);
    EXPECT_NE(text.find("Generated by zoset inventory"), std::string::npos);
    EXPECT_TRUE(std::regex_search(text, std::regex("\nslew_derate_from_library +1 +0.75\n")));
    EXPECT_TRUE(std::regex_search(text, std::regex("\ndfxtp_1 +present, built +absent, not built\n")));
}

// Small kits

TEST_F(SmallKit, TakesHeaderCornersAndGrids)
{
    Inventory inventory = take(input());
    const auto& library = inventory.library(hdll);
    EXPECT_EQ(library.corners(), (std::vector<std::string>{"ss_n40C_1v44", "tt_025C_1v80"}));
    EXPECT_EQ(library.folder, "$PDK_ROOT/sky130_fd_sc_hdll");
    EXPECT_DOUBLE_EQ(inventory.header(hdll).header.slew_derate_from_library, 0.75);
    EXPECT_EQ(inventory.header(hdll).driver_model, "snps_predriver");
    EXPECT_TRUE(library.cell("dfrtp_2").planned);
    EXPECT_FALSE(library.cell("dlxtp_1").present);
    EXPECT_TRUE(library.cell("dfrtp_2").grids_differ_at.empty());
    auto grid = inventory.grid(hdll, "dfrtp_2");
    EXPECT_EQ(table_of(timing_of(grid.pin("D"), "setup_rising"), "rise_constraint").index_2,
              (std::vector<double>{0.01, 0.5, 1.5}));
}

TEST_F(SmallKit, GridThatDiffersIsListed)
{
    add("ss_n40C_1v44", "1.44", "-40", "0.75", "0.01, 2.5, 5.0");
    Inventory inventory = take(input());
    const auto& differ = inventory.library(hdll).cell("dfrtp_2").grids_differ_at;
    ASSERT_EQ(differ.size(), 1u);
    EXPECT_EQ(differ[0], "sky130_fd_sc_hdll__ss_n40C_1v44.lib: constraint index_1");
}

TEST_F(SmallKit, GarbledHeaderLineFails)
{
    std::string path = add("tt_025C_1v80", "1.8", "25");
    std::string text = deck::read_file(path);
    text.replace(text.find("time_unit : "), 12, "time_unit ");
    deck::write_file(path, text);
    std::string message = error_of([&] { take(input()); });
    EXPECT_NE(message.find("sky130_fd_sc_hdll__tt_025C_1v80.lib:5:"), std::string::npos) << message;
}

TEST_F(SmallKit, TruncatedGzipFails)
{
    std::string path = add("tt_025C_1v80", "1.8", "25");
    shell("gzip -f '" + path + "' && head -c 700 '" + path + ".gz' > '" + path + ".cut' && mv '" + path +
          ".cut' '" + path + ".gz' && echo done");
    std::string message = error_of([&] { take(input()); });
    EXPECT_NE(message.find("sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"), std::string::npos) << message;
    EXPECT_NE(message.find("truncated"), std::string::npos) << message;
}

TEST_F(SmallKit, WholeGzipFileIsRead)
{
    std::string path = add("tt_025C_1v80", "1.8", "25");
    shell("gzip -f '" + path + "' && echo done");
    Inventory inventory = take(input());
    EXPECT_EQ(inventory.library(hdll).reference().file, "sky130_fd_sc_hdll__tt_025C_1v80.lib.gz");
}

TEST_F(SmallKit, MissingLibraryFolderNokit)
{
    Input in = input();
    in.folders.push_back({"nokit", (root_ / "nokit").string()});
    std::string message = error_of([&] { take(in); });
    EXPECT_NE(message.find("kit library nokit: folder"), std::string::npos) << message;
    EXPECT_NE(message.find("is missing"), std::string::npos) << message;
}

TEST_F(SmallKit, CornerPastEitherTemperatureLimitIsRefused)
{
    for (const char* name : {"hot_126C.limits.toml", "cold_n41C.limits.toml"}) {
        Input in = input();
        for (const auto& corner : read_locked_corners(inventory_case(name), "delivered"))
            in.locked.push_back(corner);
        std::string message = error_of([&] { take(in); });
        EXPECT_NE(message.find("lies outside -40 to 125 C"), std::string::npos) << name << ": " << message;
    }

    // The limits themselves are inside
    Input in = input();
    for (const auto& corner : read_locked_corners(inventory_case("cold_n40C.limits.toml"), "delivered"))
        in.locked.push_back(corner);
    EXPECT_EQ(error_of([&] { take(in); }), "");
    EXPECT_EQ(take(input()).corner(hdll, "ss_125C_1v60").temperature, 125);
}

TEST_F(SmallKit, ShippedDeliveredCornerFails)
{
    Input in = input();
    for (const auto& corner : read_locked_corners(inventory_case("shipped.limits.toml"), "delivered"))
        in.locked.push_back(corner);
    std::string message = error_of([&] { take(in); });
    EXPECT_NE(message.find("ss_n40C_1v44 is to be delivered, but sky130_fd_sc_hdll already ships it"),
              std::string::npos)
        << message;
}

TEST_F(SmallKit, ComparisonCornerTheKitLacksFails)
{
    std::filesystem::remove(folder_ / "sky130_fd_sc_hdll__tt_025C_1v80.lib");
    std::string message = error_of([&] { take(input()); });
    EXPECT_NE(message.find("does not ship it"), std::string::npos) << message;
}

TEST_F(SmallKit, PlannedCellAbsentFails)
{
    std::string message = error_of([&] { take(input("plan_absent.txt")); });
    EXPECT_NE(message.find("cell dlxtp_1 is planned for sky130_fd_sc_hdll but is absent from"), std::string::npos)
        << message;
}

TEST_F(SmallKit, DerateThatDiffersBetweenFilesFails)
{
    add("ss_n40C_1v44", "1.44", "-40", "1.0");
    std::string message = error_of([&] { take(input()); });
    EXPECT_NE(message.find("slew_derate_from_library is 1 in sky130_fd_sc_hdll__ss_n40C_1v44.lib but 0.75 in "
                           "sky130_fd_sc_hdll__tt_025C_1v80.lib"),
              std::string::npos)
        << message;
}

TEST_F(SmallKit, HeaderThatDisagreesWithTheFileNameFails)
{
    add("tt_025C_1v80", "1.6", "25");
    std::string message = error_of([&] { take(input()); });
    EXPECT_NE(message.find("do not both match tt_025C_1v80"), std::string::npos) << message;
}

TEST_F(SmallKit, FileThatIsNoCornerFails)
{
    deck::write_file((folder_ / "README").string(), "notes\n");
    std::string message = error_of([&] { take(input()); });
    EXPECT_NE(message.find("is not a file named sky130_fd_sc_hdll__CORNER.lib"), std::string::npos) << message;
}

TEST_F(SmallKit, EmptyFolderFails)
{
    for (const auto& entry : std::filesystem::directory_iterator(folder_))
        std::filesystem::remove(entry.path());
    EXPECT_NE(error_of([&] { take(input()); }).find("holds no Liberty file"), std::string::npos);
}

// Limits and plan readers

TEST(LockedCorners, ReadsCornersOfALimitsFile)
{
    auto corners = read_locked_corners(inventory_case("delivered.limits.toml"), "delivered");
    ASSERT_EQ(corners.size(), 2u);
    EXPECT_EQ(corners[1].name, "ss_125C_1v60");
    EXPECT_EQ(corners[1].process, "ss");
    EXPECT_DOUBLE_EQ(corners[1].vdd, 1.6);
    EXPECT_DOUBLE_EQ(corners[1].temperature, 125);
    EXPECT_EQ(corners[1].library, hdll);
    EXPECT_EQ(corners[1].line, 11);
    EXPECT_EQ(read_locked_corners(inventory_case("comparison.limits.toml"), "comparison").size(), 1u);
}

TEST(LockedCorners, BadFilesFail)
{
    EXPECT_NE(error_of([] { read_locked_corners(inventory_case("garbled.limits.toml"), "delivered"); })
                  .find("garbled.limits.toml:5:"),
              std::string::npos);
    EXPECT_NE(error_of([] { read_locked_corners(inventory_case("nokit.limits.toml"), "delivered"); }).find("nokit"),
              std::string::npos);
    EXPECT_NE(error_of([] { read_locked_corners(inventory_case("mismatch.limits.toml"), "delivered"); })
                  .find("does not match"),
              std::string::npos);
    EXPECT_NE(error_of([] { read_locked_corners(inventory_case("no_such.limits.toml"), "delivered"); })
                  .find("cannot open"),
              std::string::npos);
    EXPECT_NE(error_of([] { read_locked_corners(inventory_case("delivered.limits.toml"), "shipped"); }), "");
}

TEST(LockedCorners, ProjectLimitsNameTheLockedCorners)
{
    std::string source = ZOSET_SOURCE_DIR;
    for (const char* name : {"hd", "hdll"}) {
        auto delivered = read_locked_corners(source + "/signoff/" + name + ".limits.toml", "delivered");
        ASSERT_EQ(delivered.size(), 2u) << name;
        EXPECT_EQ(delivered[0].name, "tt_025C_1v60");
        EXPECT_EQ(delivered[1].name, "ss_125C_1v60");
        auto comparison = read_locked_corners(source + "/signoff/" + name + "-kit.limits.toml", "comparison");
        ASSERT_EQ(comparison.size(), 1u) << name;
        EXPECT_EQ(comparison[0].name, "tt_025C_1v80");
    }
}

TEST(Plan, ReadsCellsAndLibraries)
{
    auto plan = read_plan(std::string(ZOSET_SOURCE_DIR) + "/cells/plan.txt");
    ASSERT_EQ(plan.size(), 8u);
    EXPECT_EQ(plan[0].cell, "dfrtp_2");
    EXPECT_EQ(plan[0].libraries, (std::vector<std::string>{hd, hdll}));
    EXPECT_EQ(plan[6].cell, "dfxtp_1");
    EXPECT_EQ(plan[6].libraries, (std::vector<std::string>{hd}));
    EXPECT_EQ(plan[7].cell, "dlxtp_1");
    EXPECT_TRUE(plan[7].libraries.empty());
}

TEST(Plan, BadPlansFail)
{
    EXPECT_NE(error_of([] { read_plan(inventory_case("plan_no_library.txt")); }).find("plan_no_library.txt:2:"),
              std::string::npos);
    EXPECT_NE(error_of([] { read_plan(inventory_case("plan_twice.txt")); }).find("listed twice"), std::string::npos);
    EXPECT_NE(error_of([] { read_plan(inventory_case("no_such_plan.txt")); }), "");
}

TEST(InventoryFile, MissingOrGarbledFileFails)
{
    auto folder = std::filesystem::temp_directory_path() / ("zoset-inventory-file-" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    std::string path = (folder / "inventory.json").string();

    EXPECT_NE(error_of([&] { load(path); }), "");

    // Cut short
    std::string whole = "{\"generator\": \"zoset inventory\", \"libraries\": [], \"locked_corners\": []}\n";
    deck::write_file(path, whole.substr(0, 40));
    EXPECT_NE(error_of([&] { load(path); }).find(path), std::string::npos);

    // Another generator, or a key missing
    deck::write_file(path, "{\"generator\": \"zoset library\", \"libraries\": [], \"locked_corners\": []}\n");
    EXPECT_NE(error_of([&] { load(path); }).find("not written by zoset inventory"), std::string::npos);
    deck::write_file(path, "{\"generator\": \"zoset inventory\", \"libraries\": [{\"library\": \"x\"}]}\n");
    EXPECT_NE(error_of([&] { load(path); }).find(path), std::string::npos);

    deck::write_file(path, whole);
    EXPECT_EQ(error_of([&] { load(path); }), "");
    std::filesystem::remove_all(folder);
}
