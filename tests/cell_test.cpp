#include <gtest/gtest.h>

#include <map>
#include <string>
#include <vector>

#include "cell/description.h"
#include "error.h"

namespace {

using namespace zoset;

const std::string kCells = std::string(ZOSET_SOURCE_DIR) + "/cells";

std::string case_path(const std::string& name) { return std::string(ZOSET_TEST_CASES) + "/" + name; }

// Message of the zoset::Error that loading throws, empty when it loads
std::string error_of(const std::string& path) {
    try {
        cell::load(path);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

std::string error_of_text(const std::string& text) {
    try {
        cell::parse(text, "text");
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

const std::string kGood =
    "cell dfrtp_2\n"
    "kind flip-flop\n"
    "ports CLK D RESET_B VGND VNB VPB VPWR Q\n"
    "power VPWR VPB\n"
    "ground VGND VNB\n"
    "clock CLK rise\n"
    "output Q\n"
    "ff clocked_on=CLK next_state=D clear=!RESET_B\n"
    "side RESET_B high\n"
    "constraint D setup_rising hold_rising\n";

// Committed description

TEST(CellDescription, Dfrtp2) {
    auto cell = cell::load(kCells + "/dfrtp_2.cell");
    EXPECT_EQ(cell.name, "dfrtp_2");
    EXPECT_EQ(cell.libraries, (std::vector<std::string>{"sky130_fd_sc_hdll", "sky130_fd_sc_hd"}));
    EXPECT_EQ(cell.kind, "flip-flop");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"}));
    EXPECT_EQ(cell.power, (std::vector<std::string>{"VPWR", "VPB"}));
    EXPECT_EQ(cell.ground, (std::vector<std::string>{"VGND", "VNB"}));
    EXPECT_EQ(cell.clock, "CLK");
    EXPECT_TRUE(cell.clock_rise);
    EXPECT_EQ(cell.output, "Q");
    EXPECT_EQ(cell.state, "IQ");
    EXPECT_EQ(cell.state_negated, "IQ_N");
    EXPECT_EQ(cell.ff, (std::map<std::string, std::string>{
                           {"clocked_on", "CLK"}, {"next_state", "D"}, {"clear", "!RESET_B"}}));
    EXPECT_EQ(cell.functions, (std::map<std::string, std::string>{{"Q", "IQ"}}));

    ASSERT_EQ(cell.side.size(), 1u);
    EXPECT_EQ(cell.side[0].pin, "RESET_B");
    EXPECT_TRUE(cell.side[0].high);

    ASSERT_EQ(cell.constraints.size(), 1u);
    EXPECT_EQ(cell.constraints[0].pin, "D");
    EXPECT_EQ(cell.constraints[0].setup_type, "setup_rising");
    EXPECT_EQ(cell.constraints[0].hold_type, "hold_rising");

    ASSERT_EQ(cell.delays.size(), 2u);
    EXPECT_EQ(cell.delays[0].from, "CLK");
    EXPECT_EQ(cell.delays[0].to, "Q");
    EXPECT_EQ(cell.delays[0].timing_type, "rising_edge");
    EXPECT_EQ(cell.delays[1].from, "RESET_B");
    EXPECT_EQ(cell.delays[1].to, "Q");
    EXPECT_EQ(cell.delays[1].timing_type, "clear");

    EXPECT_EQ(cell.inputs(), (std::vector<std::string>{"CLK", "D", "RESET_B"}));
    EXPECT_TRUE(cell.is_supply("VNB"));
    EXPECT_FALSE(cell.is_supply("Q"));
}

TEST(CellDescription, FallingClockAndLowSide) {
    std::string text = kGood;
    text.replace(text.find("CLK rise"), 8, "CLK fall");
    text.replace(text.find("RESET_B high"), 12, "RESET_B low");
    auto cell = cell::parse(text, "text");
    EXPECT_FALSE(cell.clock_rise);
    ASSERT_EQ(cell.side.size(), 1u);
    EXPECT_FALSE(cell.side[0].high);
}

// Delay arcs: clear and preset come from a side pin, edge arcs from the clock

TEST(CellDescription, ClearAndPresetArcs) {
    auto cell = cell::parse(kGood + "delay RESET_B Q clear\n", "text");
    ASSERT_EQ(cell.delays.size(), 1u);
    EXPECT_EQ(cell.delays[0].timing_type, "clear");

    std::string preset = kGood;
    preset.replace(preset.find("clear=!RESET_B"), 14, "preset=!RESET_B");
    EXPECT_EQ(error_of_text(preset + "delay RESET_B Q preset\n"), "");

    // D is driven, but it is the constrained pin, not a side pin
    EXPECT_NE(error_of_text(kGood + "delay D Q clear\n").find("text:11: clear pin 'D' is not a side pin"),
              std::string::npos)
        << error_of_text(kGood + "delay D Q clear\n");
    // the ff group has no preset to describe
    EXPECT_NE(error_of_text(kGood + "delay RESET_B Q preset\n").find("text:11: preset arc without an ff preset"),
              std::string::npos);
}

TEST(CellDescription, DelayTimingTypeFaults) {
    EXPECT_NE(error_of_text(kGood + "delay RESET_B Q reset\n").find("text:11: unknown delay timing type 'reset'"),
              std::string::npos)
        << error_of_text(kGood + "delay RESET_B Q reset\n");
    EXPECT_NE(error_of_text(kGood + "delay D Q rising_edge\n").find("text:11: rising_edge arc from 'D'"),
              std::string::npos);
    EXPECT_NE(error_of_text(kGood + "delay CLK Q falling_edge\n").find("text:11: falling_edge arc on a clock"),
              std::string::npos);
    EXPECT_NE(error_of_text(kGood + "delay RESET_B Q clear\ndelay RESET_B Q clear\n").find("text:12: delay RESET_B"),
              std::string::npos);
}

// Faulty descriptions, each naming its file and line

TEST(CellDescription, GarbledLineThrows) {
    auto message = error_of(case_path("cell_garbled.cell"));
    EXPECT_NE(message.find("cell_garbled.cell:9:"), std::string::npos) << message;
    EXPECT_NE(message.find("next_state"), std::string::npos) << message;
}

TEST(CellDescription, UnknownKeyThrows) {
    auto message = error_of(case_path("cell_unknown_key.cell"));
    EXPECT_NE(message.find("cell_unknown_key.cell:10:"), std::string::npos) << message;
    EXPECT_NE(message.find("enable"), std::string::npos) << message;
}

TEST(CellDescription, PinNotInPortsThrows) {
    auto message = error_of(case_path("cell_unknown_pin.cell"));
    EXPECT_NE(message.find("cell_unknown_pin.cell:11:"), std::string::npos) << message;
    EXPECT_NE(message.find("SET_B"), std::string::npos) << message;
}

TEST(CellDescription, PortFaultsNameTheirLine) {
    std::string output = kGood;
    output.replace(output.find("output Q"), 8, "output QN");
    EXPECT_NE(error_of_text(output).find("text:7: output pin 'QN'"), std::string::npos) << error_of_text(output);

    std::string constraint = kGood;
    constraint.replace(constraint.find("constraint D"), 12, "constraint DE");
    EXPECT_NE(error_of_text(constraint).find("text:10: constraint pin 'DE'"), std::string::npos)
        << error_of_text(constraint);

    std::string delay = kGood + "\ndelay CLK Q_N rising_edge\n";
    EXPECT_NE(error_of_text(delay).find("text:12: delay pin 'Q_N'"), std::string::npos) << error_of_text(delay);
}

TEST(CellDescription, MissingKeyThrows) {
    // there is no line to name, so the file and the key must do
    auto message = error_of(case_path("cell_missing_key.cell"));
    EXPECT_NE(message.find("cell_missing_key.cell"), std::string::npos) << message;
    EXPECT_NE(message.find("'output'"), std::string::npos) << message;
}

TEST(CellDescription, InputWithoutRoleThrows) {
    // RESET_B is declared on the ports line and nothing drives it
    auto message = error_of(case_path("cell_no_role.cell"));
    EXPECT_NE(message.find("cell_no_role.cell:4:"), std::string::npos) << message;
    EXPECT_NE(message.find("RESET_B"), std::string::npos) << message;
}

TEST(CellDescription, SmallerFaultsThrow) {
    EXPECT_NE(error_of_text("cell\n").find("text:1:"), std::string::npos);
    EXPECT_NE(error_of_text("cell dfrtp_2\ncell dfrtp_4\n").find("text:2:"), std::string::npos);
    EXPECT_NE(error_of_text("cell dfrtp_2 dfrtp_4\n").find("text:1:"), std::string::npos);
    EXPECT_NE(error_of_text("kind latch\n").find("text:1:"), std::string::npos);
    EXPECT_NE(error_of_text("clock CLK\n").find("text:1:"), std::string::npos);
    EXPECT_NE(error_of_text("ff enable=GATE\n").find("text:1:"), std::string::npos);
    EXPECT_NE(error_of_text("side RESET_B maybe\n").find("text:1:"), std::string::npos);
    EXPECT_NE(error_of_text("constraint D setup_rising\n").find("text:1:"), std::string::npos);
    EXPECT_NE(error_of_text("delay CLK Q\n").find("text:1:"), std::string::npos);

    // the committed form parses, so each fault above is the one named
    EXPECT_EQ(error_of_text(kGood), "");
}

TEST(CellDescription, MissingFileThrows) {
    auto message = error_of(case_path("cell_absent.cell"));
    EXPECT_NE(message.find("cell_absent.cell"), std::string::npos) << message;
}

}  // namespace
