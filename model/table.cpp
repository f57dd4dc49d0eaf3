// Model tables of one corner
#include "model/table.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace zebrel::model {

namespace {

class Reader {
public:
    Reader(std::string source) : source_(std::move(source)) {}

    [[noreturn]] void fail(const std::string& message) const {
        throw std::runtime_error(source_ + ":" + std::to_string(line_) + ": " + message);
    }

    void set_line(int line) { line_ = line; }

    double number(const std::string& text) const {
        const char* begin = text.c_str();
        char* end = nullptr;
        errno = 0;
        const double value = std::strtod(begin, &end);
        if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value)) {
            fail("not a number: '" + text + "'");
        }
        return value;
    }

    int integer(const std::string& text) const {
        const char* begin = text.c_str();
        char* end = nullptr;
        errno = 0;
        const long value = std::strtol(begin, &end, 10);
        if (end == begin || *end != '\0' || errno == ERANGE || value < -1000000 || value > 1000000) {
            fail("not an integer: '" + text + "'");
        }
        return static_cast<int>(value);
    }

    void fields(const std::vector<std::string>& words, std::size_t count) const {
        if (words.size() != count + 1) {
            fail("'" + words[0] + "' takes " + std::to_string(count) + " field" + (count == 1 ? "" : "s") +
                 ", found " + std::to_string(words.size() - 1));
        }
    }

    void once(const std::string& key) {
        if (!seen_.insert(key).second) {
            fail("record '" + key + "' given twice");
        }
    }

    bool seen(const std::string& key) const { return seen_.count(key) != 0; }

private:
    std::string source_;
    int line_ = 0;
    std::set<std::string> seen_;
};

double positive(const Reader& reader, double value, const std::string& key) {
    if (!(value > 0.0)) {
        reader.fail("'" + key + "' must be positive");
    }
    return value;
}

}  // namespace

Table parse_table(std::istream& input, const std::string& source) {
    Reader reader(source);
    Table table;
    table.source = source;

    const std::vector<std::string> scalars = {
        "corner", "vdd", "temp", "step_s", "tree_delay_s", "divider_delay_s", "receiver_delay_s", "mux_delay_s",
        "arbiter_switch_s", "arbiter_bb_when_a_leads", "detector_valid_s", "link_delay_s",
        "link_mismatch_sigma_s"};
    std::set<std::pair<int, int>> codes;
    std::array<std::array<bool, 8>, 2> threshold_seen{};

    std::string text;
    int line = 0;
    while (std::getline(input, text)) {
        ++line;
        reader.set_line(line);

        // Drop the comment and split on blanks
        const auto hash = text.find('#');
        if (hash != std::string::npos) {
            text.erase(hash);
        }
        std::istringstream words_in(text);
        std::vector<std::string> words;
        for (std::string word; words_in >> word;) {
            words.push_back(word);
        }
        if (words.empty()) {
            continue;
        }
        const std::string& key = words[0];

        // Read one record
        if (key == "corner") {
            reader.fields(words, 1);
            reader.once(key);
            table.corner = words[1];
        } else if (key == "vdd") {
            reader.fields(words, 1);
            reader.once(key);
            table.vdd = positive(reader, reader.number(words[1]), key);
        } else if (key == "temp") {
            reader.fields(words, 1);
            reader.once(key);
            table.temp = reader.number(words[1]);
        } else if (key == "step_s") {
            reader.fields(words, 1);
            reader.once(key);
            table.step_s = positive(reader, reader.number(words[1]), key);
        } else if (key == "dco_point") {
            reader.fields(words, 3);
            DcoPoint point{reader.integer(words[1]), reader.integer(words[2]), reader.number(words[3])};
            if (point.coarse < 0 || point.coarse > 63 || point.fine < 0 || point.fine > 63) {
                reader.fail("dco_point codes must lie in 0..63");
            }
            positive(reader, point.hz, key);
            if (!codes.insert({point.coarse, point.fine}).second) {
                reader.fail("dco_point " + words[1] + " " + words[2] + " given twice");
            }
            table.dco_points.push_back(point);
        } else if (key == "tree_delay_s") {
            reader.fields(words, 1);
            reader.once(key);
            table.tree_delay_s = reader.number(words[1]);
        } else if (key == "divider_delay_s") {
            reader.fields(words, 1);
            reader.once(key);
            table.divider_delay_s = reader.number(words[1]);
        } else if (key == "divider_phase") {
            reader.fields(words, 3);
            const int divide = reader.integer(words[1]);
            const DividerPhase phase{reader.integer(words[2]), reader.integer(words[3])};
            if (divide < 9 || divide > 15) {
                reader.fail("divider_phase N must lie in 9..15");
            }
            if (phase.high < 1 || phase.low < 1 || phase.high + phase.low != divide) {
                reader.fail("divider_phase " + words[1] + ": high and low must be positive and add up to N");
            }
            if (!table.divider_phase.emplace(divide, phase).second) {
                reader.fail("divider_phase " + words[1] + " given twice");
            }
        } else if (key == "receiver_delay_s") {
            reader.fields(words, 1);
            reader.once(key);
            table.receiver_delay_s = reader.number(words[1]);
        } else if (key == "mux_delay_s") {
            reader.fields(words, 1);
            reader.once(key);
            table.mux_delay_s = reader.number(words[1]);
        } else if (key == "arbiter_switch_s") {
            reader.fields(words, 1);
            reader.once(key);
            table.arbiter_switch_s = reader.number(words[1]);
        } else if (key == "arbiter_bb_when_a_leads") {
            reader.fields(words, 1);
            reader.once(key);
            if (words[1] != "0" && words[1] != "1") {
                reader.fail("arbiter_bb_when_a_leads must be 0 or 1");
            }
            table.arbiter_bb_when_a_leads = words[1] == "1" ? 1 : 0;
        } else if (key == "tdc_threshold_s") {
            reader.fields(words, 3);
            if (words[1] != "+" && words[1] != "-") {
                reader.fail("tdc_threshold_s sign must be + or -");
            }
            const int side = words[1] == "+" ? 0 : 1;
            const int count = reader.integer(words[2]);
            if (count < 1 || count > 8) {
                reader.fail("tdc_threshold_s K must lie in 1..8");
            }
            const double value = positive(reader, reader.number(words[3]), key);
            if (threshold_seen[side][count - 1]) {
                reader.fail("tdc_threshold_s " + words[1] + " " + words[2] + " given twice");
            }
            threshold_seen[side][count - 1] = true;
            (side == 0 ? table.tdc_threshold_plus_s : table.tdc_threshold_minus_s)[count - 1] = value;
        } else if (key == "detector_valid_s") {
            reader.fields(words, 1);
            reader.once(key);
            table.detector_valid_s = positive(reader, reader.number(words[1]), key);
        } else if (key == "link_delay_s") {
            reader.fields(words, 1);
            reader.once(key);
            table.link_delay_s = reader.number(words[1]);
        } else if (key == "link_mismatch_sigma_s") {
            reader.fields(words, 1);
            reader.once(key);
            table.link_mismatch_sigma_s = reader.number(words[1]);
            if (table.link_mismatch_sigma_s < 0.0) {
                reader.fail("link_mismatch_sigma_s must not be negative");
            }
        } else {
            reader.fail("unknown record '" + key + "'");
        }
    }
    if (input.bad()) {
        throw std::runtime_error(source + ": read error");
    }

    // Check that every record is there
    reader.set_line(line);
    for (const auto& key : scalars) {
        if (!reader.seen(key)) {
            reader.fail("missing record '" + key + "'");
        }
    }
    for (int divide = 9; divide <= 15; ++divide) {
        if (table.divider_phase.count(divide) == 0) {
            reader.fail("missing record 'divider_phase " + std::to_string(divide) + "'");
        }
    }
    for (int side = 0; side < 2; ++side) {
        const auto& thresholds = side == 0 ? table.tdc_threshold_plus_s : table.tdc_threshold_minus_s;
        for (int k = 0; k < 8; ++k) {
            if (!threshold_seen[side][k]) {
                reader.fail(std::string("missing record 'tdc_threshold_s ") + (side == 0 ? "+" : "-") + " " +
                            std::to_string(k + 1) + "'");
            }
            if (k > 0 && thresholds[k] < thresholds[k - 1]) {
                reader.fail(std::string("tdc_threshold_s ") + (side == 0 ? "+" : "-") + " falls at K = " +
                            std::to_string(k + 1));
            }
        }
    }

    // Check the DCO points: both fine ends at two coarse codes or more
    int ends = 0;
    for (int coarse = 0; coarse < 64; ++coarse) {
        if (codes.count({coarse, 0}) && codes.count({coarse, 63})) {
            ++ends;
        }
    }
    if (ends < 2) {
        reader.fail("dco_point needs fine 0 and 63 at two coarse codes or more");
    }
    return table;
}

Table read_table(const std::string& path) {
    std::ifstream input(path);
    if (!input) {
        throw std::runtime_error(path + ": cannot open the model table");
    }
    return parse_table(input, path);
}

}  // namespace zebrel::model
