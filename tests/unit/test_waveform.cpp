// Waveform reader tests
#include <gtest/gtest.h>

#include <sstream>

#include "measure/waveform.hpp"

using namespace zebrel;

namespace {

measure::Waveform parse(const std::string& text)
{
    std::istringstream input(text);
    return measure::parse_waveform(input);
}

std::string error_of(const std::string& text)
{
    try {
        parse(text);
    } catch (const measure::MeasureError& error) {
        return error.what();
    }
    return "no error";
}

const char* const kHeader = " time            v(clk_out)      v(a)            v(b)           \n";

}  // namespace

TEST(Waveform, ReadsWrdataLayout)
{
    const auto waveform = parse(std::string(kHeader) +
                                " 0.00000000e+00  0.00000000e+00  1.00000000e-01  1.80000000e+00 \n"
                                " 3.00000000e-13  9.00000000e-01 -2.50000000e-03  1.79999998e+00 \n");
    ASSERT_EQ(waveform.time.size(), 2u);
    EXPECT_EQ(waveform.names, (std::vector<std::string>{"v(clk_out)", "v(a)", "v(b)"}));
    EXPECT_DOUBLE_EQ(waveform.time[1], 3e-13);
    EXPECT_DOUBLE_EQ(waveform.column("v(clk_out)")[1], 0.9);
    EXPECT_DOUBLE_EQ(waveform.column("v(a)")[1], -2.5e-3);
    EXPECT_DOUBLE_EQ(waveform.column("v(b)")[0], 1.8);
}

TEST(Waveform, RefusesEmptyInput)
{
    EXPECT_EQ(error_of(""), "file is empty");
    EXPECT_EQ(error_of("\n  \n"), "file is empty");
}

TEST(Waveform, RefusesMissingHeader)
{
    EXPECT_NE(error_of(" 0.0 0.0 0.0 0.0\n 1e-9 1.8 0 0\n").find("no header line"), std::string::npos);
}

TEST(Waveform, RefusesRepeatedTimeColumn)
{
    EXPECT_NE(error_of(" time v(a) time v(b)\n 0 0 0 0\n 1e-9 0 1e-9 0\n").find("wr_singlescale"), std::string::npos);
}

TEST(Waveform, ListsMissingColumns)
{
    const auto waveform = parse(" time v(clk_out)\n 0 0\n 1e-9 1.8\n");
    try {
        waveform.require_columns({"v(clk_out)", "v(a)", "v(b)"});
        FAIL() << "no error for missing columns";
    } catch (const measure::MeasureError& error) {
        EXPECT_EQ(std::string(error.what()), "header has no column 'v(a)', 'v(b)' (columns: 'time', 'v(clk_out)')");
    }
}

TEST(Waveform, RefusesGarbledField)
{
    const auto message = error_of(std::string(kHeader) + " 0 0 0 0\n 1e-9 1.8 0.0x 0\n");
    EXPECT_EQ(message, "line 3: cannot read '0.0x' as a number");
}

TEST(Waveform, RefusesNonFiniteField)
{
    EXPECT_NE(error_of(std::string(kHeader) + " 0 0 0 0\n 1e-9 nan 0 0\n").find("line 3"), std::string::npos);
}

TEST(Waveform, RefusesShortRow)
{
    EXPECT_EQ(error_of(std::string(kHeader) + " 0 0 0 0\n 1e-9 1.8 0\n"), "line 3: has 3 fields, header has 4");
}

TEST(Waveform, RefusesTimeThatStandsStill)
{
    EXPECT_NE(error_of(std::string(kHeader) + " 0 0 0 0\n 1e-9 0 0 0\n 1e-9 0 0 0\n").find("line 4: time"),
              std::string::npos);
}

TEST(Waveform, RefusesTimeThatRunsBack)
{
    EXPECT_NE(error_of(std::string(kHeader) + " 0 0 0 0\n 2e-9 0 0 0\n 1e-9 0 0 0\n").find("does not increase"),
              std::string::npos);
}

TEST(Waveform, RefusesMissingFile)
{
    try {
        measure::read_waveform("/nonexistent/zebrel/waveform.txt");
        FAIL() << "no error for a missing file";
    } catch (const measure::MeasureError& error) {
        EXPECT_NE(std::string(error.what()).find("cannot open file"), std::string::npos) << error.what();
    }
}
