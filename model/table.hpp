// Model tables of one corner
#pragma once

#include <array>
#include <istream>
#include <map>
#include <string>
#include <vector>

namespace zebrel::model {

struct DcoPoint {
    int coarse = 0;
    int fine = 0;
    double hz = 0.0;
};

struct DividerPhase {
    int high = 0;
    int low = 0;
};

// Thresholds are |t_b - t_a| at which the TDC count reaches 1..8, for b late (+) and b early (-).
struct Table {
    std::string corner;
    double vdd = 0.0;
    double temp = 0.0;
    double step_s = 0.0;
    std::vector<DcoPoint> dco_points;
    double tree_delay_s = 0.0;
    double divider_delay_s = 0.0;
    std::map<int, DividerPhase> divider_phase;
    double receiver_delay_s = 0.0;
    double mux_delay_s = 0.0;
    double arbiter_switch_s = 0.0;
    int arbiter_bb_when_a_leads = 0;
    std::array<double, 8> tdc_threshold_plus_s{};
    std::array<double, 8> tdc_threshold_minus_s{};
    double detector_valid_s = 0.0;
    double link_delay_s = 0.0;
    double link_mismatch_sigma_s = 0.0;
    std::string source;
};

// Read a table, throwing std::runtime_error naming the source and line on any fault.
Table read_table(const std::string& path);
Table parse_table(std::istream& input, const std::string& source);

}  // namespace zebrel::model
