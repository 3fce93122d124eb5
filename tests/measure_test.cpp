#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <string>
#include <vector>

#include "cache/cache.h"
#include "error.h"
#include "measure/bench.h"
#include "measure/waveform.h"

namespace {

using namespace zoset;
using measure::Direction;

// Crossing

TEST(Crossing, RiseBetweenTwoPoints) {
    // 0.25 V at 1 s to 1.25 V at 2 s crosses 0.5 V a quarter of the way along
    const std::vector<double> time = {0, 1, 2, 3};
    const std::vector<double> value = {0, 0.25, 1.25, 1.25};
    auto at = measure::crossing(time, value, 0.5, Direction::rise, 0);
    ASSERT_TRUE(at.has_value());
    EXPECT_DOUBLE_EQ(*at, 1.25);
    EXPECT_FALSE(measure::crossing(time, value, 0.5, Direction::fall, 0).has_value());
}

TEST(Crossing, FallBetweenTwoPoints) {
    // 1 V at 1 s to 0 V at 2 s crosses 0.25 V three quarters of the way along
    const std::vector<double> time = {0, 1, 2, 3};
    const std::vector<double> value = {1, 1, 0, 0};
    auto at = measure::crossing(time, value, 0.25, Direction::fall, 0);
    ASSERT_TRUE(at.has_value());
    EXPECT_DOUBLE_EQ(*at, 1.75);
    EXPECT_FALSE(measure::crossing(time, value, 0.25, Direction::rise, 0).has_value());
}

TEST(Crossing, AfterBoundAroundCrossing) {
    // rising crossings of 0.5 at 1.25 and 5.25
    const std::vector<double> time = {0, 1, 2, 3, 4, 5, 6};
    const std::vector<double> value = {0, 0.25, 1.25, 1.25, 0, 0.25, 1.25};

    // inside the crossing's own interval, just before it and at it
    EXPECT_DOUBLE_EQ(*measure::crossing(time, value, 0.5, Direction::rise, 1.1), 1.25);
    EXPECT_DOUBLE_EQ(*measure::crossing(time, value, 0.5, Direction::rise, 1.25 - 1e-12), 1.25);
    EXPECT_DOUBLE_EQ(*measure::crossing(time, value, 0.5, Direction::rise, 1.25), 1.25);

    // just after it the next one is found
    EXPECT_DOUBLE_EQ(*measure::crossing(time, value, 0.5, Direction::rise, 1.25 + 1e-12), 5.25);

    // just after the last one there is none
    EXPECT_FALSE(measure::crossing(time, value, 0.5, Direction::rise, 5.25 + 1e-12).has_value());
}

TEST(Crossing, NoCrossingIsEmpty) {
    const std::vector<double> time = {0, 1, 2};
    const std::vector<double> value = {0, 0.4, 0.49};
    EXPECT_FALSE(measure::crossing(time, value, 0.5, Direction::rise, 0).has_value());
    EXPECT_FALSE(measure::crossing(time, value, 0.5, Direction::fall, 0).has_value());
}

TEST(Crossing, BadWaveformThrows) {
    EXPECT_THROW(measure::crossing({0, 1, 2}, {0, 1}, 0.5, Direction::rise, 0), Error);
    EXPECT_THROW(measure::crossing({0, 1}, {0, 1, 2}, 0.5, Direction::rise, 0), Error);
    EXPECT_THROW(measure::crossing({0}, {0}, 0.5, Direction::rise, 0), Error);
    EXPECT_THROW(measure::crossing({}, {}, 0.5, Direction::rise, 0), Error);
}

// Disturbance

TEST(Disturbance, RisingDipOfKnownDepth) {
    // output at 1 V dips to 0.75 V and recovers: 0.25 of a 1 V swing, 0.125 of 2 V
    const std::vector<double> time = {0, 1, 2, 3, 4};
    const std::vector<double> value = {0, 1, 0.75, 1, 1};
    EXPECT_DOUBLE_EQ(measure::disturbance(time, value, Direction::rise, 0, 1), 0.25);
    EXPECT_DOUBLE_EQ(measure::disturbance(time, value, Direction::rise, 0, 2), 0.125);
}

TEST(Disturbance, DeeperOfTwoDipsEitherOrder) {
    const std::vector<double> time = {0, 1, 2, 3, 4, 5};
    const std::vector<double> shallow_first = {0, 1, 0.75, 1, 0.5, 1};
    const std::vector<double> deep_first = {0, 1, 0.5, 1, 0.75, 1};
    EXPECT_DOUBLE_EQ(measure::disturbance(time, shallow_first, Direction::rise, 0, 1), 0.5);
    EXPECT_DOUBLE_EQ(measure::disturbance(time, deep_first, Direction::rise, 0, 1), 0.5);
}

TEST(Disturbance, FallingMirror) {
    const std::vector<double> time = {0, 1, 2, 3, 4, 5};
    EXPECT_DOUBLE_EQ(measure::disturbance(time, {1, 0, 0.25, 0, 0, 0}, Direction::fall, 0, 1), 0.25);
    EXPECT_DOUBLE_EQ(measure::disturbance(time, {1, 0, 0.25, 0, 0.5, 0}, Direction::fall, 0, 1), 0.5);
    EXPECT_DOUBLE_EQ(measure::disturbance(time, {1, 0, 0.5, 0, 0.25, 0}, Direction::fall, 0, 1), 0.5);
}

TEST(Disturbance, WindowLeavesOutEarlierDip) {
    // the 0.5 dip at 2 s lies before the window
    const std::vector<double> time = {0, 1, 2, 3, 4, 5};
    const std::vector<double> value = {0, 1, 0.5, 1, 0.75, 1};
    EXPECT_DOUBLE_EQ(measure::disturbance(time, value, Direction::rise, 3, 1), 0.25);
}

TEST(Disturbance, WindowAfterLastPointThrows) {
    const std::vector<double> time = {0, 1, 2};
    const std::vector<double> value = {0, 1, 1};
    EXPECT_THROW(measure::disturbance(time, value, Direction::rise, 2.5, 1), Error);
    EXPECT_NO_THROW(measure::disturbance(time, value, Direction::rise, 2, 1));
}

TEST(Disturbance, BadSwingThrows) {
    EXPECT_THROW(measure::disturbance({0, 1}, {0, 1}, Direction::rise, 0, 0), Error);
    EXPECT_THROW(measure::disturbance({0, 1}, {0, 1}, Direction::rise, 0, -1), Error);
}

// Value and charge

const std::vector<double> kTriangleTime = {0, 1, 2};
const std::vector<double> kTriangle = {0, 2, 0};

TEST(ValueAt, Triangle) {
    EXPECT_DOUBLE_EQ(measure::value_at(kTriangleTime, kTriangle, 0), 0);
    EXPECT_DOUBLE_EQ(measure::value_at(kTriangleTime, kTriangle, 0.25), 0.5);
    EXPECT_DOUBLE_EQ(measure::value_at(kTriangleTime, kTriangle, 1), 2);
    EXPECT_DOUBLE_EQ(measure::value_at(kTriangleTime, kTriangle, 1.5), 1);
    EXPECT_DOUBLE_EQ(measure::value_at(kTriangleTime, kTriangle, 2), 0);
}

TEST(ValueAt, OutsideTimeThrows) {
    EXPECT_THROW(measure::value_at(kTriangleTime, kTriangle, -0.001), Error);
    EXPECT_THROW(measure::value_at(kTriangleTime, kTriangle, 2.001), Error);
}

TEST(Integrate, Triangle) {
    // whole triangle: base 2, height 2
    EXPECT_DOUBLE_EQ(measure::integrate(kTriangleTime, kTriangle, 0, 2), 2);

    // 0.5 to 1.5: two trapezoids of 0.5 x (1 + 2) / 2
    EXPECT_DOUBLE_EQ(measure::integrate(kTriangleTime, kTriangle, 0.5, 1.5), 1.5);

    // inside one interval: 0.5 x (0.5 + 1.5) / 2
    EXPECT_DOUBLE_EQ(measure::integrate(kTriangleTime, kTriangle, 0.25, 0.75), 0.5);
}

TEST(Integrate, WindowOutsideTimeThrows) {
    EXPECT_THROW(measure::integrate(kTriangleTime, kTriangle, -0.5, 1), Error);
    EXPECT_THROW(measure::integrate(kTriangleTime, kTriangle, 1, 2.5), Error);
    EXPECT_THROW(measure::integrate(kTriangleTime, kTriangle, 1, 1), Error);
    EXPECT_THROW(measure::integrate(kTriangleTime, kTriangle, 1.5, 0.5), Error);
}

// Ramps and corners

measure::Levels hdll_levels() {
    measure::Levels levels;
    levels.slew_lower = 0.2;
    levels.slew_upper = 0.8;
    levels.derate = 0.75;
    return levels;
}

TEST(FullRamp, HdllDerate) {
    // 1.5 ns x 0.75 / 0.6 = 1.875 ns
    EXPECT_DOUBLE_EQ(measure::full_ramp(1.5, hdll_levels()), 1.875e-9);

    // derate 1 with 10/90 thresholds: 0.01 ns / 0.8 = 12.5 ps
    measure::Levels plain;
    plain.slew_lower = 0.1;
    plain.slew_upper = 0.9;
    EXPECT_DOUBLE_EQ(measure::full_ramp(0.01, plain), 12.5e-12);
}

TEST(FullRamp, BadInputThrows) {
    auto zero_derate = hdll_levels();
    zero_derate.derate = 0;
    EXPECT_THROW(measure::full_ramp(1.5, zero_derate), Error);

    auto equal_thresholds = hdll_levels();
    equal_thresholds.slew_upper = 0.2;
    EXPECT_THROW(measure::full_ramp(1.5, equal_thresholds), Error);

    EXPECT_THROW(measure::full_ramp(0, hdll_levels()), Error);
    EXPECT_THROW(measure::full_ramp(-0.1, hdll_levels()), Error);
}

TEST(ParseCorner, Names) {
    auto typical = measure::parse_corner("tt_025C_1v60");
    EXPECT_EQ(typical.name, "tt_025C_1v60");
    EXPECT_EQ(typical.process, "tt");
    EXPECT_DOUBLE_EQ(typical.temperature, 25);
    EXPECT_DOUBLE_EQ(typical.vdd, 1.60);

    auto cold = measure::parse_corner("ss_n40C_1v44");
    EXPECT_EQ(cold.process, "ss");
    EXPECT_DOUBLE_EQ(cold.temperature, -40);
    EXPECT_DOUBLE_EQ(cold.vdd, 1.44);

    auto hot = measure::parse_corner("ff_100C_1v95");
    EXPECT_EQ(hot.process, "ff");
    EXPECT_DOUBLE_EQ(hot.temperature, 100);
    EXPECT_DOUBLE_EQ(hot.vdd, 1.95);
}

TEST(ParseCorner, GarbledNameThrows) {
    for (const char* name : {"", "nokit", "tt-025C-1v60", "xx_025C_1v60", "tt_025_1v60", "tt_025C_1.60",
                             "tt_025C_1v60_extra", "tt_-40C_1v60", "TT_025C_1v60"}) {
        SCOPED_TRACE(name);
        try {
            measure::parse_corner(name);
            ADD_FAILURE() << "no error";
        } catch (const Error& error) {
            EXPECT_NE(std::string(error.what()).find(name), std::string::npos) << error.what();
        }
    }
}

// Slowest of the clear states

TEST(SlowestState, DelayAndTransitionEachTakeTheirLargest) {
    // A has the larger delay and B the larger transition, then the other way round
    const measure::DelayReading a{0.256e-9, 0.243e-9};
    const measure::DelayReading b{0.253e-9, 0.258e-9};
    auto first = measure::slowest({a, b});
    EXPECT_EQ(first.reading.delay, a.delay);
    EXPECT_EQ(first.reading.transition, b.transition);
    EXPECT_EQ(first.delay_state, 0u);
    EXPECT_EQ(first.transition_state, 1u);

    auto second = measure::slowest({b, a});
    EXPECT_EQ(second.reading.delay, a.delay);
    EXPECT_EQ(second.reading.transition, b.transition);
    EXPECT_EQ(second.delay_state, 1u);
    EXPECT_EQ(second.transition_state, 0u);

    const measure::DelayReading c{0.251e-9, 0.250e-9};
    const measure::DelayReading d{0.249e-9, 0.241e-9};
    auto third = measure::slowest({c, d, b, a});
    EXPECT_EQ(third.reading.delay, a.delay);
    EXPECT_EQ(third.reading.transition, b.transition);
    EXPECT_EQ(third.delay_state, 3u);
    EXPECT_EQ(third.transition_state, 2u);

    EXPECT_THROW(measure::slowest({}), Error);
}

TEST(SlowestState, StatesAndTheirNames) {
    auto cell = cell::load(std::string(ZOSET_SOURCE_DIR) + "/cells/dfrtp_2.cell");
    std::vector<std::string> names;
    for (const auto& state : measure::async_states())
        names.push_back(measure::state_name(cell, state));
    EXPECT_EQ(names, (std::vector<std::string>{"CLK&D", "CLK&!D", "!CLK&D", "!CLK&!D"}));
}

// Cached readings

TEST(ReadingCode, RoundTrip) {
    measure::Reading reading;
    reading.carried = true;
    reading.crossed = true;
    reading.tq = 3.4567890123456789e-10;
    reading.disturbance = 0.012345678901234567;
    reading.final_ok = false;
    auto back = measure::decode(measure::encode(reading));
    EXPECT_EQ(back.carried, reading.carried);
    EXPECT_EQ(back.crossed, reading.crossed);
    EXPECT_EQ(back.tq, reading.tq);
    EXPECT_EQ(back.disturbance, reading.disturbance);
    EXPECT_EQ(back.final_ok, reading.final_ok);

    measure::Reading empty;
    empty.carried = false;
    auto none = measure::decode(measure::encode(empty));
    EXPECT_FALSE(none.carried);
    EXPECT_FALSE(none.crossed);
    EXPECT_EQ(none.tq, 0);
}

TEST(ReadingCode, GarbledLineThrows) {
    for (const char* text : {
             "",
             "carried 1 crossed 1 tq 3.4e-10 disturbance 0.01",
             "carried 1 crossed 1 tq abc disturbance 0.01 final 1",
             "carried 1 crossed 1 delay 3.4e-10 disturbance 0.01 final 1",
             "carried 2 crossed 1 tq 3.4e-10 disturbance 0.01 final 1",
             "crossed 1 carried 1 tq 3.4e-10 disturbance 0.01 final 1",
         }) {
        SCOPED_TRACE(text);
        EXPECT_THROW(measure::decode(text), Error);
    }
}

TEST(ReadingCode, TrailingTextThrows) {
    // an entry with more than one reading, or a field from another format, is garbled too
    EXPECT_THROW(measure::decode("carried 1 crossed 1 tq 3.4e-10 disturbance 0.01 final 1 extra\n"), Error);
    EXPECT_THROW(measure::decode("carried 1 crossed 1 tq 3.4e-10 disturbance 0.01 final 1\n"
                                 "carried 1 crossed 1 tq 3.5e-10 disturbance 0.01 final 1\n"),
                 Error);
}

// Cache

TEST(Cache, Sha256OfAbc) {
    EXPECT_EQ(cache::sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    EXPECT_EQ(cache::sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
}

class CacheStore : public ::testing::Test {
protected:
    void SetUp() override {
        folder_ = std::filesystem::temp_directory_path() /
                  ("zoset-measure-test-" + std::to_string(::getpid()));
        std::filesystem::remove_all(folder_);
    }
    void TearDown() override { std::filesystem::remove_all(folder_); }

    std::filesystem::path folder_;
};

TEST_F(CacheStore, PutThenGet) {
    cache::Store store((folder_ / "cache").string());
    const std::string key = cache::sha256_hex("abc");
    EXPECT_FALSE(store.get(key).has_value());

    const std::string text = "carried 1 crossed 1 tq 3.5e-10 disturbance 0 final 1\n";
    store.put(key, text);
    auto back = store.get(key);
    ASSERT_TRUE(back.has_value());
    EXPECT_EQ(*back, text);

    // overwrite, and no partial file left behind
    store.put(key, "second\n");
    EXPECT_EQ(*store.get(key), "second\n");
    EXPECT_TRUE(std::filesystem::exists(folder_ / "cache" / "ba" / key));
    EXPECT_FALSE(std::filesystem::exists(folder_ / "cache" / "ba" / (key + ".part")));

    // a second store on the same folder reads the entry
    cache::Store again((folder_ / "cache").string());
    EXPECT_EQ(*again.get(key), "second\n");
    EXPECT_FALSE(again.get(cache::sha256_hex("abd")).has_value());
}

TEST_F(CacheStore, MalformedKeyThrows) {
    cache::Store store((folder_ / "cache").string());
    const std::string good = cache::sha256_hex("abc");
    std::string upper = good;
    upper[0] = 'B';
    for (const std::string& key : {std::string(), good.substr(1), good + "0", upper,
                                   std::string("../") + good.substr(3), std::string(64, 'g')}) {
        SCOPED_TRACE(key);
        EXPECT_THROW(store.get(key), Error);
        EXPECT_THROW(store.put(key, "x"), Error);
    }
}

}  // namespace
