// Waveform text reader
#pragma once

#include <cstddef>
#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace zebrel::measure {

// A measurement that cannot be made, with the reason in words.
class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Waveform {
    std::vector<double> time;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    bool has_column(const std::string& name) const;
    const std::vector<double>& column(const std::string& name) const;
    void require_columns(const std::vector<std::string>& wanted) const;
};

// Read the output of ngspice's wrdata, written with wr_singlescale and wr_vecnames.
Waveform parse_waveform(std::istream& input);
Waveform read_waveform(const std::string& path);

}  // namespace zebrel::measure
