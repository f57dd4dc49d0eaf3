// Detector count and correction sign
#include "measure/detector_check.hpp"
#include "measure/text.hpp"

#include <algorithm>
#include <cerrno>
#include <charconv>
#include <cmath>
#include <cstring>
#include <fstream>
#include <set>
#include <sstream>

#include "measure/edges.hpp"
#include "measure/phase.hpp"

namespace zebrel::measure {

namespace {

// Hysteresis of the edge finder and the band of undecided levels, as shares of the supply
constexpr double kHysteresisShare = 0.1;
constexpr double kDecidedShare = 0.1;

bool parse_whole(const std::string& text, int& value)
{
    auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
    return error == std::errc() && end == text.data() + text.size();
}

// Level of a column at a time, interpolated between the samples around it
double level_at(const std::vector<double>& time, const std::vector<double>& value, double moment)
{
    const auto after = std::lower_bound(time.begin(), time.end(), moment);
    if (after == time.end() || (after == time.begin() && *after != moment))
        throw MeasureError("no sample around " + std::to_string(moment * 1e9) + " ns");
    const auto k = static_cast<std::size_t>(after - time.begin());
    if (time[k] == moment)
        return value[k];
    const double share = (moment - time[k - 1]) / (time[k] - time[k - 1]);
    return value[k - 1] + share * (value[k] - value[k - 1]);
}

std::vector<double> falling_edges(const std::vector<double>& time, const std::vector<double>& value, double vdd)
{
    std::vector<double> inverted(value.size());
    std::transform(value.begin(), value.end(), inverted.begin(), [](double v) { return -v; });
    return rising_edges(time, inverted, -0.5 * vdd, kHysteresisShare * vdd);
}

}  // namespace

DetectorTables parse_detector_tables(std::istream& input)
{
    DetectorTables tables;
    std::array<std::array<bool, 8>, 2> seen{};
    std::set<std::string> scalars;
    std::set<std::pair<int, int>> codes;
    std::string line;
    std::size_t number = 0;
    while (std::getline(input, line)) {
        ++number;
        const auto label = "line " + std::to_string(number) + ": ";
        const auto fields = record_fields(line);
        if (fields.empty())
            continue;
        const std::string& key = fields[0];

        // Thresholds
        if (key == "tdc_threshold_s") {
            int count = 0;
            double value = 0.0;
            if (fields.size() != 4 || (fields[1] != "+" && fields[1] != "-") || !parse_whole(fields[2], count) ||
                count < 1 || count > 8 || !parse_number(fields[3], value) || !(value > 0.0))
                throw MeasureError(label + "cannot read the tdc_threshold_s record");
            const int side = fields[1] == "+" ? 0 : 1;
            if (seen[side][count - 1])
                throw MeasureError(label + "tdc_threshold_s " + fields[1] + " " + fields[2] + " given twice");
            seen[side][count - 1] = true;
            (side == 0 ? tables.plus_s : tables.minus_s)[count - 1] = value;

        // Arbiter
        } else if (key == "arbiter_switch_s" || key == "arbiter_bb_when_a_leads") {
            if (!scalars.insert(key).second)
                throw MeasureError(label + key + " given twice");
            if (fields.size() != 2)
                throw MeasureError(label + key + " has " + std::to_string(fields.size() - 1) + " values, not 1");
            if (key == "arbiter_switch_s") {
                if (!parse_number(fields[1], tables.arbiter_switch_s))
                    throw MeasureError(label + "cannot read arbiter_switch_s");
            } else if (fields[1] == "0" || fields[1] == "1") {
                tables.bb_when_a_leads = fields[1] == "1" ? 1 : 0;
            } else {
                throw MeasureError(label + "arbiter_bb_when_a_leads must be 0 or 1");
            }

        // Oscillator points
        } else if (key == "dco_point") {
            DcoPoint point;
            if (fields.size() != 4 || !parse_whole(fields[1], point.coarse) || !parse_whole(fields[2], point.fine) ||
                point.coarse < 0 || point.coarse > 63 || point.fine < 0 || point.fine > 63 ||
                !parse_number(fields[3], point.hz) || !(point.hz > 0.0))
                throw MeasureError(label + "cannot read the dco_point record");
            if (!codes.insert({point.coarse, point.fine}).second)
                throw MeasureError(label + "dco_point " + fields[1] + " " + fields[2] + " given twice");
            tables.dco_points.push_back(point);
        }
    }

    // Require every threshold, rising on each side
    for (int side = 0; side < 2; ++side) {
        const auto& thresholds = side == 0 ? tables.plus_s : tables.minus_s;
        for (int k = 0; k < 8; ++k) {
            if (!seen[side][k])
                throw MeasureError(std::string("missing record 'tdc_threshold_s ") + (side == 0 ? "+" : "-") + " " +
                                   std::to_string(k + 1) + "'");
            if (k > 0 && !(thresholds[k] > thresholds[k - 1]))
                throw MeasureError(std::string("tdc_threshold_s ") + (side == 0 ? "+" : "-") + " does not rise at K = " +
                                   std::to_string(k + 1));
        }
    }
    for (const char* key : {"arbiter_switch_s", "arbiter_bb_when_a_leads"})
        if (!scalars.count(key))
            throw MeasureError(std::string("missing record '") + key + "'");
    if (tables.dco_points.empty())
        throw MeasureError("missing record 'dco_point'");
    return tables;
}

DetectorTables read_detector_tables(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw MeasureError(path + ": cannot open file (" + std::strerror(errno) + ")");
    try {
        return parse_detector_tables(input);
    } catch (const MeasureError& error) {
        throw MeasureError(path + ": " + error.what());
    }
}

double mean_lsb_s(const DetectorTables& tables)
{
    return ((tables.plus_s[7] - tables.plus_s[0]) + (tables.minus_s[7] - tables.minus_s[0])) / 14.0;
}

CountRange allowed_counts(const DetectorTables& tables, double b_minus_a_s, double margin_s)
{
    if (!std::isfinite(b_minus_a_s) || !(margin_s >= 0.0))
        throw MeasureError("count range needs a finite difference and a margin of zero or more");
    const auto& thresholds = b_minus_a_s >= 0.0 ? tables.plus_s : tables.minus_s;
    const double size = std::fabs(b_minus_a_s);

    CountRange range;
    while (range.expected < 8 && size >= thresholds[range.expected])
        ++range.expected;
    range.lowest = range.expected;
    range.highest = range.expected;

    // Widen to both counts of each threshold near the difference
    for (int k = 0; k < 8; ++k) {
        if (std::fabs(size - thresholds[k]) < margin_s) {
            range.lowest = std::min(range.lowest, k);
            range.highest = std::max(range.highest, k + 1);
        }
    }
    return range;
}

double fine_slope_hz(const DetectorTables& tables, int coarse, double fine)
{
    const DcoPoint* below = nullptr;
    const DcoPoint* above = nullptr;
    for (const auto& point : tables.dco_points) {
        if (point.coarse != coarse)
            continue;
        if (point.fine <= fine && (!below || point.fine > below->fine))
            below = &point;
        if (point.fine > fine && (!above || point.fine < above->fine))
            above = &point;
    }
    if (!below || !above) {
        std::ostringstream message;
        message << "no dco_point records of band " << coarse << " on both sides of fine code " << fine;
        throw MeasureError(message.str());
    }
    return (above->hz - below->hz) / (above->fine - below->fine);
}

namespace {

void require_reading_columns(const Waveform& waveform, const ReadingColumns& columns)
{
    if (columns.tdc.size() != 8)
        throw MeasureError("the TDC has 8 outputs, " + std::to_string(columns.tdc.size()) + " columns were given");
    if (!(columns.vdd > 0.0))
        throw MeasureError("supply voltage must be positive");
    if (!(columns.reference_hz > 0.0))
        throw MeasureError("reference frequency must be positive");
    std::vector<std::string> wanted{columns.a, columns.b, columns.sample, columns.bb};
    wanted.insert(wanted.end(), columns.tdc.begin(), columns.tdc.end());
    waveform.require_columns(wanted);
}

// Read the outputs of the comparison at each a edge
std::vector<TdcReading> read_at(const Waveform& waveform, const ReadingColumns& columns,
                                const std::vector<double>& a_edges)
{
    const auto& time = waveform.time;
    const double vdd = columns.vdd;
    const auto b_edges = rising_edges(time, waveform.column(columns.b), 0.5 * vdd, kHysteresisShare * vdd);
    const auto samples = falling_edges(time, waveform.column(columns.sample), vdd);
    std::vector<TdcReading> readings;
    for (const double edge : a_edges) {
        const auto pair = pair_with_nearest(edge, b_edges, columns.reference_hz);
        TdcReading reading;
        reading.t_a = edge;
        reading.t_b = edge - pair.error_ps * 1e-12;
        const auto sample = std::upper_bound(samples.begin(), samples.end(), edge);
        if (sample == samples.end() || *sample - edge > 1.0 / columns.reference_hz) {
            std::ostringstream message;
            message << "column '" << columns.sample << "' does not fall within a reference period after the a edge at "
                    << edge * 1e9 << " ns";
            throw MeasureError(message.str());
        }
        reading.sample_time = *sample;
        auto bit = [&](const std::string& column) {
            const double level = level_at(time, waveform.column(column), *sample);
            if (std::fabs(level - 0.5 * vdd) < (0.5 - kDecidedShare) * vdd)
                reading.decided = false;
            return level > 0.5 * vdd ? 1 : 0;
        };
        reading.bb = bit(columns.bb);
        for (const auto& column : columns.tdc)
            reading.count += bit(column);
        readings.push_back(reading);
    }
    return readings;
}

}  // namespace

std::vector<TdcReading> tdc_readings(const Waveform& waveform, const ReadingColumns& columns, double after,
                                     std::size_t count)
{
    require_reading_columns(waveform, columns);
    if (count == 0)
        throw MeasureError("the count check needs at least one comparison");
    const double vdd = columns.vdd;
    const auto a_edges = rising_edges(waveform.time, waveform.column(columns.a), 0.5 * vdd, kHysteresisShare * vdd);
    const auto first = std::upper_bound(a_edges.begin(), a_edges.end(), after);
    if (static_cast<std::size_t>(a_edges.end() - first) < count) {
        std::ostringstream message;
        message << "column '" << columns.a << "' has " << (a_edges.end() - first) << " rising edges after "
                << after * 1e9 << " ns, fewer than the " << count << " comparisons asked for";
        throw MeasureError(message.str());
    }
    return read_at(waveform, columns, std::vector<double>(first, first + static_cast<long>(count)));
}

std::vector<TdcReading> tdc_readings_between(const Waveform& waveform, const ReadingColumns& columns, double from,
                                             double to)
{
    require_reading_columns(waveform, columns);
    if (!(to > from))
        throw MeasureError("the detector window is empty");
    const double vdd = columns.vdd;
    const auto a_edges = rising_edges(waveform.time, waveform.column(columns.a), 0.5 * vdd, kHysteresisShare * vdd);
    const auto first = std::lower_bound(a_edges.begin(), a_edges.end(), from);
    const auto last = std::upper_bound(a_edges.begin(), a_edges.end(), to);
    if (first == last) {
        std::ostringstream message;
        message << "column '" << columns.a << "' has no rising edge from " << from * 1e9 << " to " << to * 1e9 << " ns";
        throw MeasureError(message.str());
    }
    return read_at(waveform, columns, std::vector<double>(first, last));
}

CountCheck check_counts_within(const DetectorTables& tables, const std::vector<TdcReading>& readings,
                               double count_margin_s, double bb_margin_s)
{
    if (readings.empty())
        throw MeasureError("the count check has no reading");
    if (!(bb_margin_s >= 0.0) || !(count_margin_s >= 0.0))
        throw MeasureError("the count and bb margins must not be negative");
    CountCheck check;
    check.margin_s = count_margin_s;
    check.readings = readings.size();
    for (const auto& reading : readings) {
        const double difference = reading.t_b - reading.t_a;
        const auto range = allowed_counts(tables, difference, check.margin_s);
        check.allowed.push_back(range);
        if (!reading.decided || reading.count < range.lowest || reading.count > range.highest)
            ++check.misses;
        const double from_switch = difference - tables.arbiter_switch_s;
        if (std::fabs(from_switch) > bb_margin_s) {
            ++check.bb_judged;
            const int wanted = from_switch > 0.0 ? tables.bb_when_a_leads : 1 - tables.bb_when_a_leads;
            if (!reading.decided || reading.bb != wanted)
                ++check.bb_misses;
        }
    }
    check.ok = check.misses == 0;
    return check;
}

CountCheck check_counts(const DetectorTables& tables, const std::vector<TdcReading>& readings, double bb_margin_s)
{
    return check_counts_within(tables, readings, 0.5 * mean_lsb_s(tables), bb_margin_s);
}

SignCheck check_sign(double first_error_s, double fine_slope_hz, double first_pair_time,
                     const std::vector<double>& up, const std::vector<double>& down, double limit_s)
{
    if (!std::isfinite(first_error_s) || first_error_s == 0.0)
        throw MeasureError("the first pair has no error, so no correction sign is due");
    if (!std::isfinite(fine_slope_hz) || fine_slope_hz == 0.0)
        throw MeasureError("the fine code does not move the DCO frequency, so no correction sign is due");
    if (!(limit_s > 0.0))
        throw MeasureError("the sign check needs a positive time limit");

    // A late a (a - b above zero) needs a higher frequency
    SignCheck check;
    check.wanted = ((first_error_s > 0.0) == (fine_slope_hz > 0.0)) ? 1 : -1;
    auto first_after = [&](const std::vector<double>& changes) {
        const auto found = std::upper_bound(changes.begin(), changes.end(), first_pair_time);
        return found == changes.end() ? INFINITY : *found;
    };
    const double rise = first_after(up);
    const double fall = first_after(down);
    const double earliest = std::min(rise, fall);
    if (rise != fall && earliest - first_pair_time <= limit_s) {
        check.direction = rise < fall ? 1 : -1;
        check.response_s = earliest - first_pair_time;
    }
    check.ok = check.direction == check.wanted;
    return check;
}

}  // namespace zebrel::measure
