// Table reading tests
#include <gtest/gtest.h>

#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "model/table.hpp"

namespace zebrel::model {
namespace {

const std::string cases = ZEBREL_MODEL_CASES;

std::string text_of(const std::string& path) {
    std::ifstream input(path);
    std::stringstream buffer;
    buffer << input.rdbuf();
    return buffer.str();
}

// Parse text and return the message it fails with, or "" when it reads
std::string failure(const std::string& text) {
    std::istringstream input(text);
    try {
        parse_table(input, "case");
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

// Drop every line that begins with the given words
std::string without(const std::string& text, const std::string& start) {
    std::istringstream input(text);
    std::string out;
    for (std::string line; std::getline(input, line);) {
        if (line.rfind(start, 0) != 0) {
            out += line + "\n";
        }
    }
    return out;
}

std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
    std::string out = text;
    const auto at = out.find(from);
    if (at == std::string::npos) {
        throw std::logic_error("test text lacks " + from);
    }
    out.replace(at, from.size(), to);
    return out;
}

TEST(Table, ReadsTheTypedTable) {
    std::printf("table: reading typed_tt.table\n");
    const Table table = read_table(cases + "/typed_tt.table");
    EXPECT_EQ(table.corner, "tt");
    EXPECT_DOUBLE_EQ(table.vdd, 1.8);
    EXPECT_EQ(table.dco_points.size(), 53u);
    EXPECT_EQ(table.divider_phase.at(15).high, 9);
    EXPECT_EQ(table.divider_phase.at(15).low, 6);
    EXPECT_DOUBLE_EQ(table.tdc_threshold_plus_s[0], 45.0e-12);
    EXPECT_DOUBLE_EQ(table.tdc_threshold_minus_s[7], 378.9e-12);
    EXPECT_EQ(table.arbiter_bb_when_a_leads, 0);
    EXPECT_DOUBLE_EQ(table.detector_valid_s, 1.69e-9);
    EXPECT_DOUBLE_EQ(table.link_mismatch_sigma_s, 2e-12);
}

TEST(Table, EveryMissingRecordFails) {
    const std::string text = text_of(cases + "/typed_tt.table");
    ASSERT_EQ(failure(text), "");
    for (const char* key : {"corner", "vdd", "temp", "step_s", "tree_delay_s", "divider_delay_s", "receiver_delay_s",
                            "mux_delay_s", "arbiter_switch_s", "arbiter_bb_when_a_leads", "detector_valid_s",
                            "link_delay_s", "link_mismatch_sigma_s", "divider_phase 13", "tdc_threshold_s + 4",
                            "tdc_threshold_s - 8"}) {
        std::printf("table: without %s\n", key);
        const std::string message = failure(without(text, std::string(key) + " "));
        EXPECT_NE(message.find("missing record '" + std::string(key)), std::string::npos) << message;
    }
    std::printf("table: without the DCO points\n");
    EXPECT_NE(failure(without(text, "dco_point")).find("dco_point needs fine 0 and 63"), std::string::npos);
}

TEST(Table, GarbledRecordsFailWithTheirLine) {
    const std::string text = text_of(cases + "/typed_tt.table");
    struct Case {
        const char* from;
        const char* to;
        const char* message;
    };
    const Case garbled[] = {
        {"vdd 1.8", "vdd 1.8V", "not a number: '1.8V'"},
        {"mux_delay_s 80e-12", "mux_delay_s", "'mux_delay_s' takes 1 field, found 0"},
        {"dco_point 22 40 601.0316e6", "dco_point 22 40 601.0316e6 7", "'dco_point' takes 3 fields, found 4"},
        {"dco_point 22 40 601.0316e6", "dco_point 22 64 601.0316e6", "codes must lie in 0..63"},
        {"dco_point 22 40 601.0316e6", "dco_point 22 40 nan", "not a number: 'nan'"},
        {"divider_phase 12 6 6", "divider_phase 12 6 5", "add up to N"},
        {"arbiter_bb_when_a_leads 0", "arbiter_bb_when_a_leads 2", "must be 0 or 1"},
        {"tdc_threshold_s + 3 140.4e-12", "tdc_threshold_s * 3 140.4e-12", "sign must be + or -"},
        {"tdc_threshold_s + 3 140.4e-12", "tdc_threshold_s + 3 40.4e-12", "falls at K = 3"},
        {"tdc_threshold_s - 2 92.7e-12", "tdc_threshold_s - 9 92.7e-12", "K must lie in 1..8"},
        {"link_delay_s 100e-12", "link_dealy_s 100e-12", "unknown record 'link_dealy_s'"},
        {"step_s 3e-11", "step_s 3e-11\nstep_s 3e-11", "given twice"},
        {"detector_valid_s 1.69e-9", "detector_valid_s -1.69e-9", "must be positive"},
    };
    for (const auto& one : garbled) {
        std::printf("table: '%s' for '%s'\n", one.to, one.from);
        const std::string message = failure(replaced(text, one.from, one.to));
        EXPECT_NE(message.find(one.message), std::string::npos) << message;
        EXPECT_EQ(message.rfind("case:", 0), 0u) << message;
    }
}

TEST(Table, CaseFilesFail) {
    for (const char* name : {"garbled.table", "missing.table", "no_such.table"}) {
        std::printf("table: %s\n", name);
        EXPECT_THROW(read_table(cases + "/" + name), std::runtime_error);
    }
    try {
        read_table(cases + "/garbled.table");
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("garbled.table:"), std::string::npos) << error.what();
    }
}

}  // namespace
}  // namespace zebrel::model
