#include <gtest/gtest.h>

#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sstream>

#include "error.h"
#include "liberty/writer.h"

namespace {

using namespace zoset;

// Liberty reader just good enough to find groups and attributes again

struct Node {
    std::string name;
    std::vector<std::string> args;
    bool group = false;
    std::vector<std::pair<std::string, std::string>> attributes;
    std::vector<Node> children;

    const std::string& attribute(const std::string& key) const {
        for (const auto& [name, value] : attributes)
            if (name == key) return value;
        throw std::runtime_error("no attribute " + key + " in " + name);
    }

    const Node& child(const std::string& kind, const std::string& arg = "") const {
        for (const auto& node : children)
            if (node.name == kind && (arg.empty() || (!node.args.empty() && node.args[0] == arg))) return node;
        throw std::runtime_error("no " + kind + " " + arg + " in " + name);
    }

    const Node& timing(const std::string& timing_type) const {
        for (const auto& node : children)
            if (node.name == "timing" && node.attribute("timing_type") == timing_type) return node;
        throw std::runtime_error("no timing " + timing_type);
    }
};

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    Node library() {
        Node root;
        statement(root);
        skip();
        if (position_ != text_.size()) throw std::runtime_error("text after the library group");
        return root.children.at(0);
    }

private:
    void skip() {
        while (position_ < text_.size()) {
            if (std::isspace(static_cast<unsigned char>(text_[position_])) || text_[position_] == '\\') {
                ++position_;
            } else if (text_.compare(position_, 2, "/*") == 0) {
                size_t end = text_.find("*/", position_ + 2);
                if (end == std::string::npos) throw std::runtime_error("open comment");
                position_ = end + 2;
            } else {
                return;
            }
        }
    }

    std::string token() {
        skip();
        if (position_ >= text_.size()) throw std::runtime_error("end of text");
        char c = text_[position_];
        if (c == '"') {
            size_t end = text_.find('"', position_ + 1);
            std::string word = text_.substr(position_ + 1, end - position_ - 1);
            position_ = end + 1;
            return word;
        }
        if (std::string("(){}:;,").find(c) != std::string::npos) {
            ++position_;
            return std::string(1, c);
        }
        size_t start = position_;
        while (position_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[position_])) &&
               std::string("(){}:;,\"").find(text_[position_]) == std::string::npos)
            ++position_;
        return text_.substr(start, position_ - start);
    }

    void expect(const std::string& wanted) {
        std::string got = token();
        if (got != wanted) throw std::runtime_error("expected " + wanted + ", got " + got);
    }

    void statement(Node& parent) {
        std::string name = token();
        std::string next = token();
        if (next == ":") {
            std::string value = token();
            expect(";");
            parent.attributes.push_back({name, value});
            return;
        }
        if (next != "(") throw std::runtime_error("unexpected " + next + " after " + name);
        Node node;
        node.name = name;
        for (std::string arg = token(); arg != ")"; arg = token())
            if (arg != ",") node.args.push_back(arg);
        skip();
        if (text_[position_] == ';') {
            ++position_;
        } else {
            expect("{");
            node.group = true;
            skip();
            while (text_[position_] != '}') {
                statement(node);
                skip();
            }
            ++position_;
        }
        parent.children.push_back(node);
    }

    const std::string& text_;
    size_t position_ = 0;
};

std::vector<double> numbers(const std::string& text) {
    std::vector<double> values;
    std::stringstream in(text);
    std::string item;
    while (std::getline(in, item, ',')) values.push_back(std::stod(item));
    return values;
}

// value of a written table at one (index_1, index_2) pair, found through its own index
double lookup(const Node& table, double index_1, double index_2) {
    auto first = numbers(table.child("index_1").args.at(0));
    auto second = numbers(table.child("index_2").args.at(0));
    const auto& rows = table.child("values").args;
    for (size_t i = 0; i < first.size(); ++i)
        for (size_t j = 0; j < second.size(); ++j)
            if (first[i] == index_1 && second[j] == index_2) return numbers(rows.at(i)).at(j);
    throw std::runtime_error("no such point in " + table.name);
}

// made-up flip-flop

model::Table table(std::vector<double> index_1, std::vector<double> index_2, double base) {
    model::Table result{index_1, index_2, {}};
    for (size_t i = 0; i < index_1.size(); ++i) {
        result.values.emplace_back();
        for (size_t j = 0; j < index_2.size(); ++j) result.values.back().push_back(base + 0.01 * i + 0.001 * j);
    }
    return result;
}

const std::vector<double> kClockSlews = {0.012, 0.47, 1.43};
const std::vector<double> kDataSlews = {0.018, 0.53, 1.37};
const std::vector<double> kLoads = {0.0007, 0.011, 0.19};

model::Library flip_flop_library() {
    model::Library library;
    library.comment = {"Generated by zoset. Do not edit.", "command: zoset run test", "run: test-run"};
    auto& header = library.header;
    header.name = "zoset_test__tt_025C_1v60";
    header.time_unit = "1ns";
    header.voltage_unit = "1V";
    header.current_unit = "1mA";
    header.pulling_resistance_unit = "1kohm";
    header.leakage_power_unit = "1nW";
    header.capacitive_load_unit = 1;
    header.input_threshold_pct_rise = 50;
    header.input_threshold_pct_fall = 50;
    header.output_threshold_pct_rise = 50;
    header.output_threshold_pct_fall = 50;
    header.slew_lower_threshold_pct_rise = 20;
    header.slew_lower_threshold_pct_fall = 20;
    header.slew_upper_threshold_pct_rise = 80;
    header.slew_upper_threshold_pct_fall = 80;
    header.default_max_transition = 1.5;
    header.slew_derate_from_library = 0.75;
    header.conditions = {"tt_025C_1v60", 1, 1.6, 25};
    header.voltage_map = {{"VPWR", 1.6}, {"VGND", 0}, {"VPB", 1.6}, {"VNB", 0}};

    model::Cell cell;
    cell.name = "test_dfxtp_1";
    cell.area = 19.3792;
    cell.pg_pins = {{"VGND", "primary_ground", "VGND"},
                    {"VNB", "pwell", "VNB"},
                    {"VPB", "nwell", "VPB"},
                    {"VPWR", "primary_power", "VPWR"}};
    cell.sequential.kind = "ff";
    cell.sequential.clocked_on = "CLK";
    cell.sequential.next_state = "D";

    model::Pin clock;
    clock.name = "CLK";
    clock.direction = "input";
    clock.clock = true;
    clock.capacitance = 0.00181;
    clock.rise_capacitance = 0.00187;
    clock.fall_capacitance = 0.00166;
    clock.max_transition = 1.5;

    model::Pin data;
    data.name = "D";
    data.direction = "input";
    data.capacitance = 0.00174;
    data.rise_capacitance = 0.00179;
    data.fall_capacitance = 0.00168;
    data.constraints.push_back({"CLK", "setup_rising", table(kClockSlews, kDataSlews, 0.11),
                                table(kClockSlews, kDataSlews, 0.23)});
    data.constraints.push_back({"CLK", "hold_rising", table(kClockSlews, kDataSlews, -0.35),
                                table(kClockSlews, kDataSlews, -0.47)});

    model::Pin output;
    output.name = "Q";
    output.direction = "output";
    output.function = "IQ";
    output.max_capacitance = 0.19;
    output.max_transition = 1.49;
    model::DelayGroup arc;
    arc.related_pin = "CLK";
    arc.timing_type = "rising_edge";
    arc.cell_rise = table(kClockSlews, kLoads, 0.31);
    arc.cell_fall = table(kClockSlews, kLoads, 0.37);
    arc.rise_transition = table(kClockSlews, kLoads, 0.041);
    arc.fall_transition = table(kClockSlews, kLoads, 0.053);
    output.delays.push_back(arc);

    cell.pins = {clock, data, output};
    library.cells.push_back(cell);
    return library;
}

model::Pin& pin(model::Library& library, const std::string& name) {
    for (auto& pin : library.cells.at(0).pins)
        if (pin.name == name) return pin;
    throw std::runtime_error("no pin " + name);
}

std::string error_of(const model::Library& library) {
    try {
        liberty::write(library);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

TEST(LibertyWriter, ConstraintValuesLandUnderTheirIndex) {
    auto library = flip_flop_library();
    std::string text = liberty::write(library);
    Node root = Parser(text).library();
    const Node& data = root.child("cell", "test_dfxtp_1").child("pin", "D");

    // index_1 is the clock slew, index_2 the data slew, and rise is the data pin rising
    const Node& setup = data.timing("setup_rising");
    EXPECT_EQ(setup.attribute("related_pin"), "CLK");
    EXPECT_DOUBLE_EQ(lookup(setup.child("rise_constraint"), 0.47, 1.37), 0.11 + 0.01 + 0.002);
    EXPECT_DOUBLE_EQ(lookup(setup.child("rise_constraint"), 1.43, 0.018), 0.11 + 0.02);
    EXPECT_DOUBLE_EQ(lookup(setup.child("fall_constraint"), 0.012, 0.53), 0.23 + 0.001);

    const Node& hold = data.timing("hold_rising");
    EXPECT_DOUBLE_EQ(lookup(hold.child("rise_constraint"), 1.43, 0.53), -0.35 + 0.02 + 0.001);
    EXPECT_DOUBLE_EQ(lookup(hold.child("fall_constraint"), 0.47, 0.018), -0.47 + 0.01);

    std::string template_name = setup.child("rise_constraint").args.at(0);
    const Node& shape = root.child("lu_table_template", template_name);
    EXPECT_EQ(shape.attribute("variable_1"), "related_pin_transition");
    EXPECT_EQ(shape.attribute("variable_2"), "constrained_pin_transition");
}

TEST(LibertyWriter, DelayTablesUseTransitionByLoad) {
    auto library = flip_flop_library();
    Node root = Parser(liberty::write(library)).library();
    const Node& arc = root.child("cell", "test_dfxtp_1").child("pin", "Q").timing("rising_edge");

    EXPECT_DOUBLE_EQ(lookup(arc.child("cell_rise"), 0.47, 0.19), 0.31 + 0.01 + 0.002);
    EXPECT_DOUBLE_EQ(lookup(arc.child("cell_fall"), 1.43, 0.0007), 0.37 + 0.02);
    EXPECT_DOUBLE_EQ(lookup(arc.child("rise_transition"), 0.012, 0.011), 0.041 + 0.001);
    EXPECT_DOUBLE_EQ(lookup(arc.child("fall_transition"), 0.012, 0.19), 0.053 + 0.002);

    const Node& shape = root.child("lu_table_template", arc.child("cell_rise").args.at(0));
    EXPECT_EQ(shape.attribute("variable_1"), "input_net_transition");
    EXPECT_EQ(shape.attribute("variable_2"), "total_output_net_capacitance");
}

TEST(LibertyWriter, HeaderAndPins) {
    auto library = flip_flop_library();
    std::string text = liberty::write(library);
    Node root = Parser(text).library();

    EXPECT_EQ(root.args.at(0), "zoset_test__tt_025C_1v60");
    EXPECT_EQ(text.rfind("/*\n * Generated by zoset. Do not edit.\n * command: zoset run test\n", 0), 0u);
    EXPECT_EQ(root.attribute("time_unit"), "1ns");
    EXPECT_EQ(root.attribute("delay_model"), "table_lookup");
    EXPECT_EQ(root.attribute("slew_derate_from_library"), "0.75");
    EXPECT_EQ(root.attribute("nom_voltage"), "1.6");
    EXPECT_EQ(root.attribute("default_operating_conditions"), "tt_025C_1v60");
    EXPECT_EQ(root.child("operating_conditions", "tt_025C_1v60").attribute("temperature"), "25");
    EXPECT_EQ(root.child("capacitive_load_unit").args, (std::vector<std::string>{"1", "pf"}));
    EXPECT_EQ(root.child("voltage_map", "VPB").args.at(1), "1.6");

    const Node& cell = root.child("cell", "test_dfxtp_1");
    EXPECT_EQ(cell.attribute("area"), "19.3792");
    EXPECT_EQ(cell.child("pg_pin", "VNB").attribute("pg_type"), "pwell");
    EXPECT_EQ(cell.child("ff", "IQ").attribute("next_state"), "D");
    EXPECT_EQ(cell.child("pin", "CLK").attribute("clock"), "true");
    EXPECT_EQ(cell.child("pin", "CLK").attribute("fall_capacitance"), "0.00166");
    EXPECT_EQ(cell.child("pin", "D").attribute("rise_capacitance"), "0.00179");
    EXPECT_EQ(cell.child("pin", "Q").attribute("function"), "IQ");
    EXPECT_EQ(cell.child("pin", "Q").attribute("related_ground_pin"), "VGND");
    EXPECT_THROW(cell.child("pin", "D").attribute("clock"), std::runtime_error);
}

TEST(LibertyWriter, OneTemplatePerShape) {
    auto library = flip_flop_library();
    // one hold table gains a fourth clock slew
    auto& hold = pin(library, "D").constraints[1].rise_constraint;
    hold = table({0.012, 0.47, 0.95, 1.43}, kDataSlews, -0.35);

    Node root = Parser(liberty::write(library)).library();
    std::vector<std::string> names;
    for (const auto& node : root.children)
        if (node.name == "lu_table_template") names.push_back(node.args.at(0));
    EXPECT_EQ(names, (std::vector<std::string>{"delay_3x3", "constraint_3x3", "constraint_4x3"}));
    const Node& data = root.child("cell", "test_dfxtp_1").child("pin", "D");
    EXPECT_EQ(data.timing("hold_rising").child("rise_constraint").args.at(0), "constraint_4x3");
    EXPECT_EQ(data.timing("hold_rising").child("fall_constraint").args.at(0), "constraint_3x3");
}

TEST(LibertyWriter, SameLibrarySameText) {
    auto library = flip_flop_library();
    EXPECT_EQ(liberty::write(library), liberty::write(library));
}

TEST(LibertyWriter, KeepsNineDigits) {
    auto library = flip_flop_library();
    pin(library, "D").constraints[0].rise_constraint.values[1][2] = 0.123456789;
    pin(library, "D").constraints[0].rise_constraint.values[2][0] = -1234.5678e-6;
    Node root = Parser(liberty::write(library)).library();
    const Node& setup = root.child("cell", "test_dfxtp_1").child("pin", "D").timing("setup_rising");
    EXPECT_DOUBLE_EQ(lookup(setup.child("rise_constraint"), 0.47, 1.37), 0.123456789);
    EXPECT_DOUBLE_EQ(lookup(setup.child("rise_constraint"), 1.43, 0.018), -0.0012345678);
}

TEST(LibertyWriter, WrongRowCountThrows) {
    auto library = flip_flop_library();
    pin(library, "D").constraints[1].fall_constraint.values.pop_back();
    std::string message = error_of(library);
    EXPECT_NE(message.find("cell test_dfxtp_1 pin D hold_rising fall_constraint"), std::string::npos) << message;
    EXPECT_NE(message.find("2 rows for 3 index_1 values"), std::string::npos) << message;
}

TEST(LibertyWriter, WrongColumnCountThrows) {
    auto library = flip_flop_library();
    pin(library, "Q").delays[0].cell_fall.values[2].push_back(0.5);
    std::string message = error_of(library);
    EXPECT_NE(message.find("pin Q rising_edge from CLK cell_fall"), std::string::npos) << message;
    EXPECT_NE(message.find("row 2 has 4 values for 3 index_2 values"), std::string::npos) << message;
}

TEST(LibertyWriter, NanThrows) {
    auto library = flip_flop_library();
    pin(library, "D").constraints[0].rise_constraint.values[0][1] = std::nan("");
    std::string message = error_of(library);
    EXPECT_NE(message.find("pin D setup_rising rise_constraint"), std::string::npos) << message;
    EXPECT_NE(message.find("row 0 column 1 is not finite"), std::string::npos) << message;
}

TEST(LibertyWriter, InfiniteIndexThrows) {
    auto library = flip_flop_library();
    pin(library, "D").constraints[0].fall_constraint.index_2[2] = std::numeric_limits<double>::infinity();
    EXPECT_NE(error_of(library).find("setup_rising fall_constraint: index_2 value 2 is not finite"),
              std::string::npos);
}

TEST(LibertyWriter, MissingTableThrows) {
    auto library = flip_flop_library();
    pin(library, "D").constraints[1].rise_constraint = {};
    EXPECT_NE(error_of(library).find("pin D hold_rising rise_constraint: table is missing"), std::string::npos);
}

TEST(LibertyWriter, EmptyIndexThrows) {
    auto library = flip_flop_library();
    auto& target = pin(library, "D").constraints[0].fall_constraint;
    target.index_2.clear();
    EXPECT_NE(error_of(library).find("setup_rising fall_constraint: empty index_2"), std::string::npos);
}

TEST(LibertyWriter, IndexOutOfOrderThrows) {
    auto library = flip_flop_library();
    auto& target = pin(library, "D").constraints[0].rise_constraint;
    std::swap(target.index_1[0], target.index_1[1]);
    EXPECT_NE(error_of(library).find("index_1 is not increasing at 0.012"), std::string::npos);

    library = flip_flop_library();
    pin(library, "D").constraints[0].rise_constraint.index_2[1] = kDataSlews[0];
    EXPECT_NE(error_of(library).find("index_2 is not increasing at 0.018"), std::string::npos);
}

TEST(LibertyWriter, TransitionWithoutDelayThrows) {
    auto library = flip_flop_library();
    pin(library, "Q").delays[0].cell_rise = {};
    EXPECT_NE(error_of(library).find("rise_transition has no cell_rise"), std::string::npos);
}

TEST(LibertyWriter, SplitArcsMustCoverBothEdges) {
    auto library = flip_flop_library();
    auto& output = pin(library, "Q");
    auto falling = output.delays[0];
    falling.cell_rise = {};
    falling.rise_transition = {};
    falling.timing_sense = "negative_unate";
    falling.when = "!D";
    output.delays[0].cell_fall = {};
    output.delays[0].fall_transition = {};
    output.delays[0].timing_sense = "positive_unate";
    output.delays[0].when = "D";

    output.delays.push_back(falling);
    EXPECT_EQ(error_of(library), "");

    output.delays.pop_back();
    EXPECT_NE(error_of(library).find("from CLK: arcs cover only the rise edge"), std::string::npos);
}

TEST(LibertyWriter, ClearArcDrivesOneEdge) {
    auto library = flip_flop_library();
    library.cells[0].sequential.clear = "!RESET_B";
    model::Pin reset = pin(library, "D");
    reset.name = "RESET_B";
    reset.constraints.clear();
    library.cells[0].pins.push_back(reset);

    model::DelayGroup clear;
    clear.related_pin = "RESET_B";
    clear.timing_type = "clear";
    clear.timing_sense = "positive_unate";
    clear.cell_fall = table(kClockSlews, kLoads, 0.29);
    clear.fall_transition = table(kClockSlews, kLoads, 0.061);
    pin(library, "Q").delays.push_back(clear);

    Node root = Parser(liberty::write(library)).library();
    const Node& arc = root.child("cell", "test_dfxtp_1").child("pin", "Q").timing("clear");
    EXPECT_EQ(arc.attribute("related_pin"), "RESET_B");
    EXPECT_DOUBLE_EQ(lookup(arc.child("cell_fall"), 0.47, 0.011), 0.29 + 0.01 + 0.001);
    EXPECT_THROW(arc.child("cell_rise"), std::runtime_error);

    // a clear only drives the output low
    auto& written = pin(library, "Q").delays.back();
    written.cell_rise = table(kClockSlews, kLoads, 0.3);
    written.rise_transition = table(kClockSlews, kLoads, 0.07);
    EXPECT_NE(error_of(library).find("clear from RESET_B: a clear arc has rise tables"), std::string::npos)
        << error_of(library);
}

TEST(LibertyWriter, ConstraintNeedsClockRelatedPin) {
    auto library = flip_flop_library();
    pin(library, "CLK").clock = false;
    EXPECT_NE(error_of(library).find("related_pin 'CLK' is not a clock pin"), std::string::npos);

    library = flip_flop_library();
    pin(library, "D").constraints[0].related_pin = "CLKX";
    EXPECT_NE(error_of(library).find("related_pin 'CLKX' is not a pin of the cell"), std::string::npos);
}

TEST(LibertyWriter, UnknownTimingTypeThrows) {
    auto library = flip_flop_library();
    pin(library, "D").constraints[0].timing_type = "setup_rise";
    EXPECT_NE(error_of(library).find("unknown constraint timing_type 'setup_rise'"), std::string::npos);
}

TEST(LibertyWriter, InputCapacitanceMustBeMeasured) {
    auto library = flip_flop_library();
    pin(library, "D").fall_capacitance = 0;
    EXPECT_NE(error_of(library).find("pin D: fall_capacitance must be above zero"), std::string::npos);
}

TEST(LibertyWriter, HeaderUnitsMustMatchTheModel) {
    auto library = flip_flop_library();
    library.header.time_unit = "1ps";
    EXPECT_NE(error_of(library).find("time_unit must be 1ns, got 1ps"), std::string::npos);

    library = flip_flop_library();
    library.header.capacitive_load_unit = 1000;
    EXPECT_NE(error_of(library).find("capacitive_load_unit must be 1 pf"), std::string::npos);
}

TEST(LibertyWriter, SupplyMustBeInVoltageMap) {
    auto library = flip_flop_library();
    library.header.voltage_map.erase("VPB");
    EXPECT_NE(error_of(library).find("pg_pin VPB: voltage_name 'VPB' is not in the voltage_map"),
              std::string::npos);
}

TEST(LibertyWriter, CommentMustSayHowItWasMade) {
    auto library = flip_flop_library();
    library.comment.clear();
    EXPECT_NE(error_of(library).find("no comment lines"), std::string::npos);

    library = flip_flop_library();
    library.comment.push_back("command: zoset run --out build/*/");
    EXPECT_NE(error_of(library).find("cannot go inside a Liberty comment"), std::string::npos);
}

TEST(LibertyWriter, FileIsWholeOrAbsent) {
    std::filesystem::path folder = std::filesystem::path(testing::TempDir()) / "zoset_liberty_test";
    std::filesystem::create_directories(folder);
    std::string path = (folder / "sample.lib").string();
    std::filesystem::remove(path);

    auto library = flip_flop_library();
    liberty::write_file(path, library);
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    EXPECT_EQ(text.str(), liberty::write(library));
    EXPECT_FALSE(std::filesystem::exists(path + ".partial"));

    std::filesystem::remove(path);
    pin(library, "D").constraints[0].rise_constraint.values[0][0] = std::nan("");
    EXPECT_THROW(liberty::write_file(path, library), Error);
    EXPECT_FALSE(std::filesystem::exists(path));
    EXPECT_FALSE(std::filesystem::exists(path + ".partial"));
}

}  // namespace
