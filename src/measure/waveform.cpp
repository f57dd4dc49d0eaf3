// Waveform text reader
#include "measure/waveform.hpp"
#include "measure/text.hpp"

#include <cerrno>
#include <charconv>
#include <cmath>
#include <cstring>
#include <fstream>
#include <sstream>

namespace zebrel::measure {

namespace {

std::vector<std::string> split_fields(const std::string& line)
{
    std::vector<std::string> fields;
    std::istringstream stream(line);
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

std::string line_label(std::size_t number)
{
    return "line " + std::to_string(number) + ": ";
}

}  // namespace

bool Waveform::has_column(const std::string& name) const
{
    for (const auto& present : names)
        if (present == name)
            return true;
    return false;
}

const std::vector<double>& Waveform::column(const std::string& name) const
{
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return columns[i];
    throw MeasureError("no column named '" + name + "'");
}

void Waveform::require_columns(const std::vector<std::string>& wanted) const
{
    std::string missing;
    for (const auto& name : wanted)
        if (!has_column(name))
            missing += (missing.empty() ? "'" : ", '") + name + "'";
    if (missing.empty())
        return;

    std::string present;
    for (const auto& name : names)
        present += (present.empty() ? "'" : ", '") + name + "'";
    throw MeasureError("header has no column " + missing + " (columns: 'time', " + present + ")");
}

Waveform parse_waveform(std::istream& input)
{
    Waveform waveform;
    std::string line;
    std::size_t number = 0;
    std::size_t width = 0;
    bool header_seen = false;
    std::vector<double> row;

    while (std::getline(input, line)) {
        ++number;
        const auto fields = split_fields(line);
        if (fields.empty())
            continue;

        // Take the first non-blank line as the column names
        if (!header_seen) {
            double probe = 0.0;
            if (parse_number(fields[0], probe))
                throw MeasureError(line_label(number) + "no header line with column names (write the file with wr_vecnames)");
            if (fields[0] != "time")
                throw MeasureError(line_label(number) + "first column is '" + fields[0] + "', not 'time'");
            if (fields.size() < 2)
                throw MeasureError(line_label(number) + "header names no signal column");
            for (std::size_t i = 1; i < fields.size(); ++i) {
                if (fields[i] == "time")
                    throw MeasureError(line_label(number) + "column 'time' appears more than once (write the file with wr_singlescale)");
                waveform.names.push_back(fields[i]);
            }
            width = fields.size();
            waveform.columns.resize(width - 1);
            header_seen = true;
            continue;
        }

        // Parse one row of samples
        if (fields.size() != width)
            throw MeasureError(line_label(number) + "has " + std::to_string(fields.size()) + " fields, header has " + std::to_string(width));
        row.assign(width, 0.0);
        for (std::size_t i = 0; i < width; ++i)
            if (!parse_number(fields[i], row[i]))
                throw MeasureError(line_label(number) + "cannot read '" + fields[i] + "' as a number");

        // Reject time that stands still or runs back
        if (!waveform.time.empty() && !(row[0] > waveform.time.back())) {
            std::ostringstream message;
            message.precision(12);
            message << line_label(number) << "time " << row[0] << " s does not increase (previous " << waveform.time.back() << " s)";
            throw MeasureError(message.str());
        }

        waveform.time.push_back(row[0]);
        for (std::size_t i = 1; i < width; ++i)
            waveform.columns[i - 1].push_back(row[i]);
    }

    if (!header_seen)
        throw MeasureError("file is empty");
    if (waveform.time.size() < 2)
        throw MeasureError("file has " + std::to_string(waveform.time.size()) + " data rows, fewer than 2");
    return waveform;
}

Waveform read_waveform(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw MeasureError(std::string("cannot open file (") + std::strerror(errno) + ")");
    return parse_waveform(input);
}

}  // namespace zebrel::measure
