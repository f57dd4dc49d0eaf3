// Detector count and correction sign
#pragma once

#include <array>
#include <cstddef>
#include <istream>
#include <string>
#include <vector>

#include "measure/waveform.hpp"

namespace zebrel::measure {

struct DcoPoint {
    int coarse = 0;
    int fine = 0;
    double hz = 0.0;
};

// The records of the model tables that the checks read. Thresholds are |t_b - t_a| at which the
// count reaches K = 1..8, on the side where b is later (plus) or earlier (minus).
struct DetectorTables {
    std::array<double, 8> plus_s{};
    std::array<double, 8> minus_s{};
    double arbiter_switch_s = 0.0;
    int bb_when_a_leads = 0;
    std::vector<DcoPoint> dco_points;
};

// Reads tdc_threshold_s, arbiter_switch_s, arbiter_bb_when_a_leads and dco_point, and skips the
// other records. Throws on a garbled or repeated record of these, or a missing one.
DetectorTables parse_detector_tables(std::istream& input);
DetectorTables read_detector_tables(const std::string& path);

// Mean step between the first and the eighth threshold, over both sides
double mean_lsb_s(const DetectorTables& tables);

// Counts that the thresholds allow for t_b - t_a: the count they give, and both counts either side
// of every threshold that lies within margin of the difference.
struct CountRange {
    int expected = 0;
    int lowest = 0;
    int highest = 0;
};

CountRange allowed_counts(const DetectorTables& tables, double b_minus_a_s, double margin_s);

// Frequency change per fine code in one band, from the two dco_point records of that band that
// bracket the fine code. Throws when the band has no such pair.
double fine_slope_hz(const DetectorTables& tables, int coarse, double fine);

// One comparison as the logic captures it, at the falling edge of its clock
struct TdcReading {
    double t_a = 0.0;
    double t_b = 0.0;
    double sample_time = 0.0;
    int count = 0;         // ones among t0..t7
    int bb = 0;
    bool decided = true;   // every output within a tenth of the supply of a rail
};

// Columns and levels of the detector readings
struct ReadingColumns {
    std::string a;
    std::string b;
    std::string sample;
    std::string bb;
    std::vector<std::string> tdc;
    double vdd = 0.0;
    double reference_hz = 0.0;
};

// The first count a edges after the given time, each paired with its nearest b edge, and the
// outputs (bb, then t0..t7) at the first falling edge of the sample column after the a edge.
std::vector<TdcReading> tdc_readings(const Waveform& waveform, const ReadingColumns& columns, double after,
                                     std::size_t count);

// Every a edge in [from, to], read in the same way. Throws when the window holds none.
std::vector<TdcReading> tdc_readings_between(const Waveform& waveform, const ReadingColumns& columns, double from,
                                             double to);

struct CountCheck {
    bool ok = false;
    double margin_s = 0.0;
    std::size_t readings = 0;
    std::size_t misses = 0;
    std::size_t bb_judged = 0;
    std::size_t bb_misses = 0;
    std::vector<CountRange> allowed;  // one a reading
};

// Every reading decided and its count within the range allowed at count_margin_s. bb is judged
// apart, and only where t_b - t_a lies beyond bb_margin_s of the arbiter's switching point.
CountCheck check_counts_within(const DetectorTables& tables, const std::vector<TdcReading>& readings,
                               double count_margin_s, double bb_margin_s);

// The same at half the mean LSB. Where the difference is taken at the mux inputs, whose delay in
// the loop differs from the fit by 5 to 10 ps, a count is only held to the TDC's own quantisation.
CountCheck check_counts(const DetectorTables& tables, const std::vector<TdcReading>& readings, double bb_margin_s);

struct SignCheck {
    bool ok = false;
    int wanted = 0;       // +1 when the fine code must rise, -1 when it must fall
    int direction = 0;    // of the first change, 0 when none came within the limit
    double response_s = 0.0;
};

// The first change of the fine code out of its dither band after first_pair_time and within
// limit_s of it: a time in up is a rise above the band, a time in down a fall below it. The
// code must move so that the DCO frequency follows the sign of a - b of the first pair.
SignCheck check_sign(double first_error_s, double fine_slope_hz, double first_pair_time,
                     const std::vector<double>& up, const std::vector<double>& down, double limit_s);

}  // namespace zebrel::measure
