#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "error.h"
#include "kit/header.h"
#include "kit/lef.h"
#include "kit/liberty_parser.h"
#include "kit_text.h"

namespace {

using namespace zoset;
using namespace zoset::kit;

const char* hdll = "sky130_fd_sc_hdll";
const char* hd = "sky130_fd_sc_hd";

class PdkRootGuard {
public:
    PdkRootGuard() {
        const char* root = std::getenv("PDK_ROOT");
        if (root) saved_ = root, had_ = true;
    }
    ~PdkRootGuard() {
        if (had_)
            setenv("PDK_ROOT", saved_.c_str(), 1);
        else
            unsetenv("PDK_ROOT");
    }

private:
    std::string saved_;
    bool had_ = false;
};

}  // namespace

// Kit headers

TEST(KitHeader, HdllTypicalMatchesKitText) {
    ASSERT_TRUE(pdk_set()) << "PDK_ROOT is not set";
    std::string path = kit_liberty_path(hdll, "tt_025C_1v80");
    KitHeader kit = read_header(path);
    const model::Header& header = kit.header;

    EXPECT_EQ(header.name, "sky130_fd_sc_hdll__tt_025C_1v80");
    EXPECT_EQ(header.name, quoted_text(kit_attribute(path, "library")));

    struct Unit {
        const char* name;
        const std::string& value;
        const char* expected;
    };
    for (const Unit& unit : {Unit{"time_unit", header.time_unit, "1ns"},
                             Unit{"voltage_unit", header.voltage_unit, "1V"},
                             Unit{"current_unit", header.current_unit, "1mA"},
                             Unit{"pulling_resistance_unit", header.pulling_resistance_unit, "1kohm"},
                             Unit{"leakage_power_unit", header.leakage_power_unit, "1nW"}}) {
        EXPECT_EQ(unit.value, unit.expected) << unit.name;
        EXPECT_EQ(unit.value, quoted_text(kit_attribute(path, unit.name))) << unit.name;
    }

    std::string load_line = kit_attribute(path, "capacitive_load_unit");
    EXPECT_EQ(header.capacitive_load_unit, 1.0);
    EXPECT_EQ(header.capacitive_load_unit, std::strtod(load_line.c_str() + load_line.find('(') + 1, nullptr));
    EXPECT_EQ(quoted_text(load_line), "pf");

    struct Figure {
        const char* name;
        double value;
        double expected;
    };
    for (const Figure& figure : {Figure{"input_threshold_pct_rise", header.input_threshold_pct_rise, 50},
                                 Figure{"input_threshold_pct_fall", header.input_threshold_pct_fall, 50},
                                 Figure{"output_threshold_pct_rise", header.output_threshold_pct_rise, 50},
                                 Figure{"output_threshold_pct_fall", header.output_threshold_pct_fall, 50},
                                 Figure{"slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise, 20},
                                 Figure{"slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall, 20},
                                 Figure{"slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise, 80},
                                 Figure{"slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall, 80},
                                 Figure{"slew_derate_from_library", header.slew_derate_from_library, 0.75},
                                 Figure{"default_max_transition", header.default_max_transition, 1.5},
                                 Figure{"nom_process", kit.nom_process, 1.0},
                                 Figure{"nom_voltage", kit.nom_voltage, 1.8},
                                 Figure{"nom_temperature", kit.nom_temperature, 25.0}}) {
        EXPECT_DOUBLE_EQ(figure.value, figure.expected) << figure.name;
        EXPECT_EQ(figure.value, after_colon(kit_attribute(path, figure.name))) << figure.name;
    }

    ASSERT_EQ(kit.corners.size(), 1u);
    EXPECT_EQ(kit.default_operating_conditions, "tt_025C_1v80");
    EXPECT_EQ(header.conditions.name, "tt_025C_1v80");
    EXPECT_DOUBLE_EQ(header.conditions.voltage, 1.8);
    EXPECT_DOUBLE_EQ(header.conditions.temperature, 25.0);
    EXPECT_DOUBLE_EQ(header.conditions.process, 1.0);
    std::string corner = "operating_conditions (\"tt_025C_1v80\")";
    EXPECT_EQ(header.conditions.voltage, after_colon(kit_line(path, corner, "voltage :")));
    EXPECT_EQ(header.conditions.temperature, after_colon(kit_line(path, corner, "temperature :")));
    EXPECT_EQ(header.conditions.process, after_colon(kit_line(path, corner, "process :")));

    ASSERT_EQ(header.voltage_map.size(), 4u);
    EXPECT_DOUBLE_EQ(header.voltage_map.at("VPWR"), 1.8);
    EXPECT_DOUBLE_EQ(header.voltage_map.at("VGND"), 0.0);
    EXPECT_DOUBLE_EQ(header.voltage_map.at("VPB"), 1.8);
    EXPECT_DOUBLE_EQ(header.voltage_map.at("VNB"), 0.0);
    EXPECT_EQ(header.voltage_map.at("VPWR"), last_argument(shell("zcat -f '" + path + "' | grep -m1 -F 'voltage_map(\"VPWR\"'")));
}

TEST(KitHeader, HdTypicalMatchesKitText) {
    ASSERT_TRUE(pdk_set()) << "PDK_ROOT is not set";
    std::string path = kit_liberty_path(hd, "tt_025C_1v80");
    KitHeader kit = read_header(path);

    EXPECT_EQ(kit.header.name, "sky130_fd_sc_hd__tt_025C_1v80");
    EXPECT_DOUBLE_EQ(kit.header.slew_derate_from_library, 1.0);
    EXPECT_EQ(kit.header.slew_derate_from_library, after_colon(kit_attribute(path, "slew_derate_from_library")));
    EXPECT_DOUBLE_EQ(kit.header.slew_lower_threshold_pct_rise, 20);
    EXPECT_DOUBLE_EQ(kit.header.slew_upper_threshold_pct_fall, 80);
    EXPECT_DOUBLE_EQ(kit.header.input_threshold_pct_rise, 50);
    EXPECT_EQ(kit.header.conditions.name, "tt_025C_1v80");
    EXPECT_DOUBLE_EQ(kit.header.conditions.voltage, 1.8);
    EXPECT_EQ(kit.header.conditions.voltage,
              after_colon(kit_line(path, "operating_conditions (\"tt_025C_1v80\")", "voltage :")));
    EXPECT_DOUBLE_EQ(kit.header.voltage_map.at("VPWR"), 1.8);
}

TEST(KitHeader, SmallLibraryPlainAndGzipAgree) {
    for (const char* name : {"kit_small.lib", "kit_small.lib.gz"}) {
        KitHeader kit = read_header(case_path(name));
        const model::Header& header = kit.header;
        SCOPED_TRACE(name);

        EXPECT_EQ(header.name, "kit_small");
        EXPECT_EQ(header.time_unit, "1ns");
        EXPECT_EQ(header.leakage_power_unit, "1nW");
        EXPECT_DOUBLE_EQ(header.capacitive_load_unit, 1.0);  // 1000 ff
        EXPECT_EQ(header.input_threshold_pct_rise, 55.0);
        EXPECT_EQ(header.input_threshold_pct_fall, 45.0);
        EXPECT_EQ(header.output_threshold_pct_rise, 52.0);
        EXPECT_EQ(header.output_threshold_pct_fall, 48.0);
        EXPECT_EQ(header.slew_lower_threshold_pct_rise, 30.0);
        EXPECT_EQ(header.slew_lower_threshold_pct_fall, 10.0);
        EXPECT_EQ(header.slew_upper_threshold_pct_rise, 70.0);
        EXPECT_EQ(header.slew_upper_threshold_pct_fall, 90.0);
        EXPECT_EQ(header.slew_derate_from_library, 0.6);
        EXPECT_EQ(header.default_max_transition, 1.25);
        EXPECT_EQ(kit.nom_process, 1.1);
        EXPECT_EQ(kit.nom_voltage, 1.6);
        EXPECT_EQ(kit.nom_temperature, 125.0);

        ASSERT_EQ(kit.corners.size(), 2u);
        EXPECT_EQ(kit.corners[0].name, "fast");
        EXPECT_EQ(kit.corners[0].temperature, -40.0);
        EXPECT_EQ(kit.corners[1].name, "slow");
        EXPECT_EQ(header.conditions.name, "slow");
        EXPECT_EQ(header.conditions.voltage, 1.6);
        EXPECT_EQ(header.conditions.process, 1.1);
        EXPECT_EQ(header.conditions.temperature, 125.0);

        ASSERT_EQ(header.voltage_map.size(), 2u);
        EXPECT_EQ(header.voltage_map.at("VPWR"), 1.6);
        EXPECT_EQ(header.voltage_map.at("VGND"), 0.0);
    }
}

TEST(KitHeader, DefaultConditionsPickedByNameInEitherOrder) {
    KitHeader second = read_header(case_path("kit_small.lib"));
    EXPECT_EQ(second.header.conditions.name, "slow");
    EXPECT_EQ(second.header.conditions.voltage, 1.6);

    KitHeader first = read_header(case_path("kit_default_first.lib"));
    EXPECT_EQ(first.header.conditions.name, "fast");
    EXPECT_EQ(first.header.conditions.voltage, 1.95);
    EXPECT_EQ(first.header.conditions.process, 0.9);
}

TEST(KitHeader, StringsCommentsAndContinuationsAreKept) {
    Group root = read_liberty(case_path("kit_small.lib"));
    const Attribute* comment = root.attribute("comment");
    ASSERT_NE(comment, nullptr);
    EXPECT_EQ(comment->values.at(0), "a string with ; and { } inside");
    EXPECT_EQ(comment->line, 46);
    EXPECT_EQ(root.line, 3);

    const Attribute* derate = root.attribute("slew_derate_from_library");
    ASSERT_NE(derate, nullptr);
    EXPECT_EQ(derate->values.at(0), "0.6");
    EXPECT_EQ(derate->line, 40);

    const Attribute* define = root.attribute("technology");
    ASSERT_NE(define, nullptr);
    EXPECT_TRUE(define->complex);
    EXPECT_EQ(define->values, std::vector<std::string>{"cmos"});
}

TEST(KitHeader, GarbledLineWithoutColonFails) {
    std::string message = error_of([] { read_header(case_path("kit_garbled_colon.lib")); });
    EXPECT_NE(message.find("kit_garbled_colon.lib:6:"), std::string::npos) << message;
    EXPECT_NE(message.find("time_unit"), std::string::npos) << message;
}

TEST(KitHeader, GarbledLineWithoutSemicolonFails) {
    std::string message = error_of([] { read_header(case_path("kit_garbled_semicolon.lib")); });
    EXPECT_NE(message.find("kit_garbled_semicolon.lib:7:"), std::string::npos) << message;
    EXPECT_NE(message.find("voltage_unit"), std::string::npos) << message;
}

TEST(KitHeader, UnclosedStringFails) {
    std::string message = error_of([] { read_header(case_path("kit_unclosed_string.lib")); });
    EXPECT_NE(message.find("kit_unclosed_string.lib:6:"), std::string::npos) << message;
}

TEST(KitHeader, UnterminatedGroupFails) {
    std::string message = error_of([] { read_header(case_path("kit_unterminated_group.lib")); });
    EXPECT_NE(message.find("kit_unterminated_group.lib:3:"), std::string::npos) << message;
    EXPECT_NE(message.find("not closed"), std::string::npos) << message;
}

TEST(KitHeader, TruncatedGzipFails) {
    std::string message = error_of([] { read_header(case_path("kit_truncated.lib.gz")); });
    EXPECT_NE(message.find("kit_truncated.lib.gz:"), std::string::npos) << message;
    EXPECT_NE(message.find("gzip"), std::string::npos) << message;
}

TEST(KitHeader, MissingFileFails) {
    std::string message = error_of([] { read_header(case_path("kit_absent.lib")); });
    EXPECT_NE(message.find("kit_absent.lib"), std::string::npos) << message;
}

TEST(KitHeader, MissingDerateFails) {
    std::string message = error_of([] { read_header(case_path("kit_missing_derate.lib")); });
    EXPECT_NE(message.find("kit_missing_derate.lib:3:"), std::string::npos) << message;
    EXPECT_NE(message.find("slew_derate_from_library"), std::string::npos) << message;
}

TEST(KitHeader, NonNumericValueFails) {
    std::string message = error_of([] { read_header(case_path("kit_bad_number.lib")); });
    EXPECT_NE(message.find("kit_bad_number.lib:37:"), std::string::npos) << message;
    EXPECT_NE(message.find("1.6V"), std::string::npos) << message;
}

TEST(KitHeader, DuplicateAttributeFails) {
    std::string message = error_of([] { read_header(case_path("kit_duplicate_attribute.lib")); });
    EXPECT_NE(message.find("kit_duplicate_attribute.lib:8:"), std::string::npos) << message;
    EXPECT_NE(message.find("time_unit"), std::string::npos) << message;
}

TEST(KitHeader, EqualSlewThresholdsFail) {
    std::string message = error_of([] { read_header(case_path("kit_equal_slew_thresholds.lib")); });
    EXPECT_NE(message.find("kit_equal_slew_thresholds.lib:45:"), std::string::npos) << message;
}

TEST(KitHeader, ZeroDerateFails) {
    std::string message = error_of([] { read_header(case_path("kit_zero_derate.lib")); });
    EXPECT_NE(message.find("kit_zero_derate.lib:40:"), std::string::npos) << message;
}

TEST(KitHeader, UnknownDefaultConditionsFails) {
    std::string message = error_of([] { read_header(case_path("kit_unknown_default.lib")); });
    EXPECT_NE(message.find("kit_unknown_default.lib:13:"), std::string::npos) << message;
    EXPECT_NE(message.find("typical"), std::string::npos) << message;
}

// Kit lookup

TEST(KitLookup, ShippedFilesAreFound) {
    ASSERT_TRUE(pdk_set()) << "PDK_ROOT is not set";
    std::string root = std::getenv("PDK_ROOT");
    EXPECT_EQ(kit_liberty_path(hdll, "tt_025C_1v80"),
              root + "/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz");
    EXPECT_EQ(kit_liberty_path(hd, "tt_025C_1v80"),
              root + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    EXPECT_EQ(kit_lef_path(hdll), root + "/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef");
    EXPECT_EQ(kit_lef_path(hd), root + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
    EXPECT_EQ(kit_cell_name(hdll, "dfrtp_2"), "sky130_fd_sc_hdll__dfrtp_2");
}

TEST(KitLookup, UnknownLibraryFails) {
    ASSERT_TRUE(pdk_set()) << "PDK_ROOT is not set";
    EXPECT_NE(error_of([] { kit_liberty_path("nokit", "tt_025C_1v80"); }).find("nokit"), std::string::npos);
    EXPECT_NE(error_of([] { kit_lef_path("nokit"); }).find("nokit"), std::string::npos);
    EXPECT_NE(error_of([] { kit_cell_name("nokit", "dfrtp_2"); }).find("nokit"), std::string::npos);
}

TEST(KitLookup, MissingCornerFails) {
    ASSERT_TRUE(pdk_set()) << "PDK_ROOT is not set";
    for (const char* library : {hdll, hd}) {
        std::string message = error_of([library] { kit_liberty_path(library, "tt_025C_1v60"); });
        EXPECT_NE(message.find("tt_025C_1v60"), std::string::npos) << library << ": " << message;
    }
    EXPECT_NE(error_of([] { kit_liberty_path(hdll, ""); }), "");
    EXPECT_NE(error_of([] { kit_liberty_path(hdll, "../nldm/tt_025C_1v80"); }), "");
}

TEST(KitLookup, UnsetPdkRootFails) {
    PdkRootGuard guard;
    unsetenv("PDK_ROOT");
    EXPECT_NE(error_of([] { kit_liberty_path(hdll, "tt_025C_1v80"); }).find("PDK_ROOT"), std::string::npos);
    EXPECT_NE(error_of([] { kit_lef_path(hdll); }).find("PDK_ROOT"), std::string::npos);
    setenv("PDK_ROOT", "", 1);
    EXPECT_NE(error_of([] { kit_liberty_path(hdll, "tt_025C_1v80"); }).find("PDK_ROOT"), std::string::npos);
}

// Cell grids

TEST(KitGrid, HdllDfrtp2MatchesKitText) {
    ASSERT_TRUE(pdk_set()) << "PDK_ROOT is not set";
    std::string path = kit_liberty_path(hdll, "tt_025C_1v80");
    std::string cell = kit_cell_name(hdll, "dfrtp_2");
    CellGrid grid = read_cell_grid(path, cell);
    std::string in_cell = "cell (\"" + cell + "\")";
    const std::vector<double> constraint_index{0.01, 0.5, 1.5};

    ASSERT_EQ(grid.pins.size(), 4u);  // CLK, D, Q, RESET_B

    // D setup and hold
    const PinGrid& d = grid.pin("D");
    EXPECT_EQ(d.direction, "input");
    EXPECT_EQ(d.max_transition, 1.5);
    EXPECT_EQ(d.max_transition, after_colon(kit_line(path, in_cell + "|pin (\"D\")", "max_transition")));
    for (const char* type : {"setup_rising", "hold_rising"}) {
        const TimingGrid& timing = timing_of(d, type);
        EXPECT_EQ(timing.related_pin, "CLK") << type;
        EXPECT_EQ(timing.when, "") << type;
        ASSERT_EQ(timing.tables.size(), 2u) << type;
        for (const char* table_name : {"rise_constraint", "fall_constraint"}) {
            const TableGrid& table = table_of(timing, table_name);
            EXPECT_EQ(table.template_name, "vio_3_3_1") << type << " " << table_name;
            EXPECT_EQ(table.index_1, constraint_index) << type << " " << table_name;
            EXPECT_EQ(table.index_2, constraint_index) << type << " " << table_name;
        }
    }
    EXPECT_EQ(table_of(timing_of(d, "setup_rising"), "fall_constraint").index_2,
              quoted_numbers(kit_line(path, in_cell + "|pin (\"D\")|timing ()|fall_constraint", "index_2(")));
    EXPECT_EQ(table_of(timing_of(d, "hold_rising"), "rise_constraint").index_1,
              quoted_numbers(kit_line(path, in_cell + "|pin (\"D\")|timing ()|timing ()|rise_constraint", "index_1(")));
    EXPECT_EQ(quoted_text(kit_line(path, in_cell + "|pin (\"D\")|timing ()|timing ()", "timing_type")), "hold_rising");

    // Q from CLK
    const PinGrid& q = grid.pin("Q");
    EXPECT_EQ(q.direction, "output");
    EXPECT_EQ(q.max_capacitance, 0.220423);
    EXPECT_EQ(q.max_capacitance, after_colon(kit_line(path, in_cell + "|pin (\"Q\")", "max_capacitance")));
    EXPECT_EQ(q.max_transition, 1.501083);
    EXPECT_EQ(q.max_transition, after_colon(kit_line(path, in_cell + "|pin (\"Q\")", "max_transition")));

    const TimingGrid& clock_to_q = q.timings.at(0);
    EXPECT_EQ(clock_to_q.related_pin, "CLK");
    EXPECT_EQ(clock_to_q.timing_type, "rising_edge");
    EXPECT_EQ(clock_to_q.timing_sense, "positive_unate");
    EXPECT_EQ(clock_to_q.when, "(D&RESET_B)");
    const TableGrid& rise = table_of(clock_to_q, "cell_rise");
    EXPECT_EQ(rise.template_name, "del_1_7_7");
    ASSERT_EQ(rise.index_1.size(), 7u);
    ASSERT_EQ(rise.index_2.size(), 7u);
    EXPECT_EQ(rise.index_1.front(), 0.01);
    EXPECT_EQ(rise.index_1.back(), 1.5);
    EXPECT_EQ(rise.index_2.front(), 0.0005);
    EXPECT_EQ(rise.index_2.back(), 0.220423);
    EXPECT_EQ(rise.index_2, quoted_numbers(kit_line(path, in_cell + "|pin (\"Q\")|timing ()|cell_rise", "index_2(")));
    EXPECT_EQ(rise.index_1, quoted_numbers(kit_line(path, in_cell + "|pin (\"Q\")|timing ()|cell_rise", "index_1(")));
    EXPECT_EQ(table_of(clock_to_q, "rise_transition").index_2, rise.index_2);

    int clock_arcs = 0, clear_arcs = 0;
    for (const TimingGrid& timing : q.timings) {
        if (timing.related_pin == "CLK" && timing.timing_type == "rising_edge") ++clock_arcs;
        if (timing.related_pin == "RESET_B" && timing.timing_type == "clear") ++clear_arcs;
    }
    EXPECT_EQ(clock_arcs, 2);
    EXPECT_EQ(clear_arcs, 4);
}

TEST(KitGrid, HdDfxtp1ConstraintGrid) {
    ASSERT_TRUE(pdk_set()) << "PDK_ROOT is not set";
    std::string path = kit_liberty_path(hd, "tt_025C_1v80");
    std::string cell = kit_cell_name(hd, "dfxtp_1");
    CellGrid grid = read_cell_grid(path, cell);

    const TableGrid& setup = table_of(timing_of(grid.pin("D"), "setup_rising"), "rise_constraint");
    EXPECT_EQ(setup.index_1, (std::vector<double>{0.01, 0.5, 1.5}));
    EXPECT_EQ(setup.index_2,
              quoted_numbers(kit_line(path, "cell (\"" + cell + "\")|pin (\"D\")|timing ()|rise_constraint", "index_2(")));
    const TableGrid& delay = table_of(grid.pin("Q").timings.at(0), "cell_rise");
    EXPECT_EQ(delay.index_2.front(), 0.0005);
    EXPECT_EQ(delay.index_2,
              quoted_numbers(kit_line(path, "cell (\"" + cell + "\")|pin (\"Q\")|timing ()|cell_rise", "index_2(")));
}

TEST(KitGrid, SmallLibraryTemplatesAndScalars) {
    for (const char* name : {"kit_small.lib", "kit_small.lib.gz"}) {
        SCOPED_TRACE(name);
        CellGrid grid = read_cell_grid(case_path(name), "flop");
        ASSERT_EQ(grid.pins.size(), 3u);

        const PinGrid& clock = grid.pin("CLK");
        EXPECT_EQ(clock.max_transition, 1.5);
        EXPECT_EQ(clock.max_capacitance, 0.0);
        EXPECT_TRUE(clock.timings.empty());

        const PinGrid& d = grid.pin("D");
        EXPECT_EQ(d.direction, "input");
        EXPECT_EQ(d.max_transition, 1.25);
        const TimingGrid& setup = timing_of(d, "setup_rising");
        const TableGrid& from_template = table_of(setup, "rise_constraint");
        EXPECT_EQ(from_template.index_1, (std::vector<double>{0.05, 1.0}));
        EXPECT_EQ(from_template.index_2, (std::vector<double>{0.06, 1.1}));
        const TableGrid& own = table_of(setup, "fall_constraint");
        EXPECT_EQ(own.index_1, (std::vector<double>{0.01, 0.5, 1.5}));
        EXPECT_EQ(own.index_2, (std::vector<double>{0.02, 0.6, 1.6}));
        const TableGrid& scalar = table_of(timing_of(d, "hold_rising"), "rise_constraint");
        EXPECT_EQ(scalar.template_name, "scalar");
        EXPECT_TRUE(scalar.index_1.empty());
        EXPECT_TRUE(scalar.index_2.empty());

        const PinGrid& q = grid.pin("Q");
        EXPECT_EQ(q.direction, "output");
        EXPECT_EQ(q.max_capacitance, 0.25);
        const TimingGrid& arc = q.timings.at(0);
        EXPECT_EQ(arc.timing_sense, "non_unate");
        EXPECT_EQ(arc.when, "D & !CLK");
        EXPECT_EQ(table_of(arc, "cell_rise").index_2, (std::vector<double>{0.0005, 0.01, 0.2}));
    }

    CellGrid other = read_cell_grid(case_path("kit_small.lib"), "other");
    ASSERT_EQ(other.pins.size(), 1u);
    EXPECT_EQ(other.pins[0].name, "A");
}

TEST(KitGrid, TableValuesAreDropped) {
    LibertyOptions options;
    Group root = read_liberty(case_path("kit_small.lib"), options);
    const Group& fall = root.groups.back().groups.at(1).groups.at(0).groups.at(1);
    EXPECT_EQ(fall.type, "fall_constraint");
    EXPECT_EQ(fall.attribute("values"), nullptr);

    options.keep_values = true;
    Group kept = read_liberty(case_path("kit_small.lib"), options);
    const Group& kept_fall = kept.groups.back().groups.at(1).groups.at(0).groups.at(1);
    ASSERT_NE(kept_fall.attribute("values"), nullptr);
    EXPECT_EQ(kept_fall.attribute("values")->values.size(), 3u);
}

TEST(KitGrid, UnknownCellFails) {
    std::string message = error_of([] { read_cell_grid(case_path("kit_small.lib"), "latch"); });
    EXPECT_NE(message.find("kit_small.lib:3:"), std::string::npos) << message;
    EXPECT_NE(message.find("latch"), std::string::npos) << message;
}

TEST(KitGrid, UnknownKitCellFails) {
    ASSERT_TRUE(pdk_set()) << "PDK_ROOT is not set";
    std::string path = kit_liberty_path(hdll, "tt_025C_1v80");
    std::string message = error_of([&] { read_cell_grid(path, kit_cell_name(hdll, "dfxtp_1")); });
    EXPECT_NE(message.find("sky130_fd_sc_hdll__dfxtp_1"), std::string::npos) << message;
}

TEST(KitGrid, DuplicateCellFails) {
    std::string message = error_of([] { read_cell_grid(case_path("kit_duplicate_cell.lib"), "flop"); });
    EXPECT_NE(message.find("kit_duplicate_cell.lib:52:"), std::string::npos) << message;
}

TEST(KitGrid, TableWithoutIndexFails) {
    std::string message = error_of([] { read_cell_grid(case_path("kit_missing_index.lib"), "flop"); });
    EXPECT_NE(message.find("kit_missing_index.lib:65:"), std::string::npos) << message;
    EXPECT_NE(message.find("vio_absent"), std::string::npos) << message;
}

TEST(KitGrid, GarbledCellFileFails) {
    std::string message = error_of([] { read_cell_grid(case_path("kit_garbled_semicolon.lib"), "flop"); });
    EXPECT_NE(message.find("kit_garbled_semicolon.lib:7:"), std::string::npos) << message;
    message = error_of([] { read_cell_grid(case_path("kit_truncated.lib.gz"), "flop"); });
    EXPECT_NE(message.find("gzip"), std::string::npos) << message;
}

// LEF area

TEST(KitLef, HdllDfrtp2AreaMatchesSizeLine) {
    ASSERT_TRUE(pdk_set()) << "PDK_ROOT is not set";
    std::string path = kit_lef_path(hdll);
    double area = lef_cell_area(path, kit_cell_name(hdll, "dfrtp_2"));

    EXPECT_NEAR(area, 10.120 * 2.720, 1e-9);  // SIZE 10.120 BY 2.720
    std::string size = shell("awk '$1 == \"MACRO\" && $2 == \"sky130_fd_sc_hdll__dfrtp_2\" { m = 1 }"
                             " m && $1 == \"SIZE\" { print $2 * $4; exit }' '" + path + "'");
    EXPECT_NEAR(area, std::strtod(size.c_str(), nullptr), 1e-9);
    EXPECT_NEAR(area, 27.5264, 1e-9);
}

TEST(KitLef, HdDfxtp1Area) {
    ASSERT_TRUE(pdk_set()) << "PDK_ROOT is not set";
    std::string path = kit_lef_path(hd);
    double area = lef_cell_area(path, kit_cell_name(hd, "dfxtp_1"));
    std::string size = shell("awk '$1 == \"MACRO\" && $2 == \"sky130_fd_sc_hd__dfxtp_1\" { m = 1 }"
                             " m && $1 == \"SIZE\" { print $2 * $4; exit }' '" + path + "'");
    EXPECT_NEAR(area, std::strtod(size.c_str(), nullptr), 1e-9);
}

TEST(KitLef, SmallCells) {
    EXPECT_NEAR(lef_cell_area(case_path("kit_cells.lef"), "wide_cell"), 4.6 * 2.72, 1e-12);
    EXPECT_NEAR(lef_cell_area(case_path("kit_cells.lef"), "narrow_cell"), 0.46 * 5.44, 1e-12);
}

TEST(KitLef, MissingMacroFails) {
    std::string message = error_of([] { lef_cell_area(case_path("kit_cells.lef"), "commented_out"); });
    EXPECT_NE(message.find("kit_cells.lef"), std::string::npos) << message;
    EXPECT_NE(message.find("commented_out"), std::string::npos) << message;

    ASSERT_TRUE(pdk_set()) << "PDK_ROOT is not set";
    message = error_of([] { lef_cell_area(kit_lef_path(hdll), kit_cell_name(hdll, "dfxtp_1")); });
    EXPECT_NE(message.find("sky130_fd_sc_hdll__dfxtp_1"), std::string::npos) << message;
}

TEST(KitLef, MacroWithoutSizeFails) {
    std::string message = error_of([] { lef_cell_area(case_path("kit_cells.lef"), "no_size"); });
    EXPECT_NE(message.find("kit_cells.lef:18:"), std::string::npos) << message;
}

TEST(KitLef, ZeroWidthFails) {
    std::string message = error_of([] { lef_cell_area(case_path("kit_cells.lef"), "zero_width"); });
    EXPECT_NE(message.find("kit_cells.lef:27:"), std::string::npos) << message;
}

TEST(KitLef, GarbledSizeFails) {
    std::string message = error_of([] { lef_cell_area(case_path("kit_cells.lef"), "garbled_size"); });
    EXPECT_NE(message.find("kit_cells.lef:32:"), std::string::npos) << message;
}

TEST(KitLef, MissingFileFails) {
    std::string message = error_of([] { lef_cell_area(case_path("kit_absent.lef"), "wide_cell"); });
    EXPECT_NE(message.find("kit_absent.lef"), std::string::npos) << message;
}
