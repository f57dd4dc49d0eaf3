// Loop measurement tool
#include <charconv>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <optional>
#include <string>
#include <vector>

#include "measure/agreement.hpp"
#include "measure/detector_check.hpp"
#include "measure/edges.hpp"
#include "measure/loop.hpp"
#include "measure/spectrum.hpp"
#include "measure/trajectory.hpp"
#include "measure/waveform.hpp"

namespace {

const char* const kUsage =
    "usage: zebrel-measure --file FILE --vdd VOLTS [--from SECONDS --to SECONDS]\n"
    "                      [--start-after SECONDS [--trajectory OUT] [--trajectory-pairs COUNT]\n"
    "                       [--entry-pairs COUNT]]\n"
    "                      [--spur-from SECONDS --spur-to SECONDS]\n"
    "                      [--tables FILE [--start-after SECONDS --coarse C --fine F --up-column NAME\n"
    "                                      --down-column NAME [--count-pairs COUNT]]\n"
    "                                     [--window-check]\n"
    "                                     [--count-margin-ps PS] [--bb-margin-ps PS]\n"
    "                                     [--tdc-a-column NAME] [--tdc-b-column NAME]\n"
    "                                     [--sample-column NAME] [--bb-column NAME] [--tdc-columns NAME,...]]\n"
    "                      [--fref HZ] [--lock-bound-ps PS]\n"
    "                      [--clk-column NAME] [--a-column NAME] [--b-column NAME]\n"
    "       zebrel-measure --transistor FILE --model FILE [--pairs COUNT]\n"
    "\n"
    "The first form reads a loop waveform written by ngspice's wrdata with wr_singlescale and\n"
    "wr_vecnames. --from and --to give the window of the loop figures and the lock judgement.\n"
    "--start-after prints the error a - b of the first counted pair after that time\n"
    "(start_error_ps), and --trajectory writes that pair and the ones after it (40 unless\n"
    "--trajectory-pairs says otherwise) as records \"pair INDEX TIME_S ERROR_S\".\n"
    "--entry-pairs prints entered = 1 when each of the trajectory's last COUNT pairs lies\n"
    "within the lock bound (100 ps unless --lock-bound-ps says otherwise), and the worst of\n"
    "them as entry_worst_ps.\n"
    "--spur-from and --spur-to print the reference spur of the clock column over their window\n"
    "alone (spur_dbc), without the loop figures.\n"
    "--tables checks the detector against the model tables. Each comparison is read as the\n"
    "logic reads it: bb and t0..t7 (--tdc-columns) at the next falling edge of the sample\n"
    "column, against t_b - t_a of the --tdc-a-column and --tdc-b-column edges (the a and b\n"
    "columns unless given). Its count of ones must be the one that the tdc_threshold_s records\n"
    "give for that difference, or either count on each side of a threshold that lies within the\n"
    "count margin (--count-margin-ps, half the mean LSB unless given), and every output must be\n"
    "decided. bb must agree with the arbiter records wherever the difference lies beyond the bb\n"
    "margin (--bb-margin-ps, 3 ps unless given) of the switching point.\n"
    "With --start-after the check reads the first counted comparisons (10 unless --count-pairs\n"
    "says otherwise) and prints count_ok and bb_misses. The first change of the fine code after\n"
    "the first counted comparison, a rise of --up-column or a fall of --down-column within 4\n"
    "reference periods, must move the frequency of band --coarse at fine code --fine (dco_point\n"
    "records) so that a - b of the first pair shrinks: sign_ok.\n"
    "With --window-check the check reads every comparison of the window --from to --to and\n"
    "prints window_count_misses and window_bb_misses.\n"
    "\n"
    "The second form reads two such trajectories and prints model_error_pct, which is\n"
    "100 x RMS(model - transistor) / RMS(transistor) over the first 40 pairs (--pairs), from the\n"
    "first pair that a correction reaches, which the model's \"reach FIRST_PAIR LATENCY_CYCLES\"\n"
    "record gives (agreement_first_pair). A model trajectory without that record is refused.\n";

constexpr std::size_t kAgreementPairs = 40;
constexpr std::size_t kCountPairs = 10;
constexpr double kBbMarginPs = 3.0;
constexpr double kResponsePeriods = 4.0;

class UsageError : public std::exception {
public:
    explicit UsageError(std::string text) : text_(std::move(text)) {}
    const char* what() const noexcept override { return text_.c_str(); }

private:
    std::string text_;
};

double parse_value(const std::string& option, const std::string& text)
{
    double value = 0.0;
    const char* first = text.data();
    const char* last = first + text.size();
    if (first != last && *first == '+')
        ++first;
    auto [end, error] = std::from_chars(first, last, value);
    if (error != std::errc() || end != last || !std::isfinite(value))
        throw UsageError("option " + option + " needs a number, got '" + text + "'");
    return value;
}

std::size_t parse_count(const std::string& option, const std::string& text)
{
    std::size_t value = 0;
    auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
    if (error != std::errc() || end != text.data() + text.size() || value == 0)
        throw UsageError("option " + option + " needs a whole number above 0, got '" + text + "'");
    return value;
}

struct Arguments {
    std::string file;
    zebrel::measure::LoopSettings settings;
    bool window = false;
    std::optional<double> start_after;
    std::optional<double> spur_from;
    std::optional<double> spur_to;
    std::string trajectory;
    std::size_t trajectory_pairs = kAgreementPairs;
    std::size_t entry_pairs = 0;
    std::string transistor;
    std::string model;
    std::size_t pairs = kAgreementPairs;
    std::string tables;
    std::optional<double> coarse;
    std::optional<double> fine;
    std::string up_column;
    std::string down_column;
    std::size_t count_pairs = kCountPairs;
    bool window_check = false;
    std::optional<double> count_margin_ps;
    double bb_margin_ps = kBbMarginPs;
    std::string tdc_a_column;
    std::string tdc_b_column;
    std::string sample_column;
    std::string bb_column = "v(bb)";
    std::vector<std::string> tdc_columns{"v(t0)", "v(t1)", "v(t2)", "v(t3)", "v(t4)", "v(t5)", "v(t6)", "v(t7)"};
    bool check_options = false;
    bool help = false;
};

std::vector<std::string> split_names(const std::string& option, const std::string& text)
{
    std::vector<std::string> names;
    std::size_t start = 0;
    while (true) {
        const auto comma = text.find(',', start);
        names.push_back(text.substr(start, comma == std::string::npos ? std::string::npos : comma - start));
        if (names.back().empty())
            throw UsageError("option " + option + " has an empty name in '" + text + "'");
        if (comma == std::string::npos)
            return names;
        start = comma + 1;
    }
}

Arguments parse_arguments(int argc, char** argv)
{
    Arguments arguments;
    bool has_from = false;
    bool has_to = false;
    bool has_vdd = false;
    bool has_trajectory_pairs = false;
    bool has_pairs = false;

    for (int i = 1; i < argc; ++i) {
        std::string option = argv[i];
        std::string value;
        bool has_value = false;
        if (option == "--help" || option == "-h") {
            arguments.help = true;
            continue;
        }
        if (option == "--window-check") {
            arguments.window_check = true;
            continue;
        }

        // Accept both --name value and --name=value
        const auto equals = option.find('=');
        if (option.rfind("--", 0) == 0 && equals != std::string::npos) {
            value = option.substr(equals + 1);
            option = option.substr(0, equals);
            has_value = true;
        } else if (i + 1 < argc) {
            value = argv[i + 1];
            has_value = true;
        }
        auto take = [&]() {
            if (!has_value)
                throw UsageError("option " + option + " needs a value");
            if (equals == std::string::npos)
                ++i;
            return value;
        };

        auto& settings = arguments.settings;
        if (option == "--file")
            arguments.file = take();
        else if (option == "--from") {
            settings.from = parse_value(option, take());
            has_from = true;
        } else if (option == "--to") {
            settings.to = parse_value(option, take());
            has_to = true;
        } else if (option == "--vdd") {
            settings.vdd = parse_value(option, take());
            has_vdd = true;
        } else if (option == "--fref")
            settings.reference_hz = parse_value(option, take());
        else if (option == "--lock-bound-ps")
            settings.lock_bound_ps = parse_value(option, take());
        else if (option == "--clk-column")
            settings.clock_column = take();
        else if (option == "--a-column")
            settings.a_column = take();
        else if (option == "--b-column")
            settings.b_column = take();
        else if (option == "--start-after")
            arguments.start_after = parse_value(option, take());
        else if (option == "--spur-from")
            arguments.spur_from = parse_value(option, take());
        else if (option == "--spur-to")
            arguments.spur_to = parse_value(option, take());
        else if (option == "--trajectory")
            arguments.trajectory = take();
        else if (option == "--trajectory-pairs") {
            arguments.trajectory_pairs = parse_count(option, take());
            has_trajectory_pairs = true;
        } else if (option == "--entry-pairs")
            arguments.entry_pairs = parse_count(option, take());
        else if (option == "--transistor")
            arguments.transistor = take();
        else if (option == "--model")
            arguments.model = take();
        else if (option == "--pairs") {
            arguments.pairs = parse_count(option, take());
            has_pairs = true;
        } else if (option == "--tables")
            arguments.tables = take();
        else if (option == "--coarse") {
            arguments.coarse = parse_value(option, take());
            arguments.check_options = true;
        } else if (option == "--fine") {
            arguments.fine = parse_value(option, take());
            arguments.check_options = true;
        } else if (option == "--up-column") {
            arguments.up_column = take();
            arguments.check_options = true;
        } else if (option == "--down-column") {
            arguments.down_column = take();
            arguments.check_options = true;
        } else if (option == "--count-pairs") {
            arguments.count_pairs = parse_count(option, take());
            arguments.check_options = true;
        } else if (option == "--count-margin-ps") {
            arguments.count_margin_ps = parse_value(option, take());
            arguments.check_options = true;
        } else if (option == "--bb-margin-ps") {
            arguments.bb_margin_ps = parse_value(option, take());
            arguments.check_options = true;
        } else if (option == "--tdc-a-column") {
            arguments.tdc_a_column = take();
            arguments.check_options = true;
        } else if (option == "--tdc-b-column") {
            arguments.tdc_b_column = take();
            arguments.check_options = true;
        } else if (option == "--sample-column") {
            arguments.sample_column = take();
            arguments.check_options = true;
        } else if (option == "--bb-column") {
            arguments.bb_column = take();
            arguments.check_options = true;
        } else if (option == "--tdc-columns") {
            arguments.tdc_columns = split_names(option, take());
            arguments.check_options = true;
        } else
            throw UsageError("unknown option '" + option + "'");
    }
    if (arguments.help)
        return arguments;

    // Compare two trajectories
    if (!arguments.transistor.empty() || !arguments.model.empty()) {
        if (arguments.transistor.empty() || arguments.model.empty())
            throw UsageError("--transistor and --model go together");
        if (!arguments.file.empty() || has_from || has_to || has_vdd || arguments.start_after || !arguments.trajectory.empty() ||
            arguments.entry_pairs > 0 || !arguments.tables.empty() || arguments.check_options || arguments.window_check ||
            arguments.spur_from || arguments.spur_to)
            throw UsageError("--transistor and --model take no waveform options");
        return arguments;
    }
    if (has_pairs)
        throw UsageError("--pairs needs --transistor and --model");

    // Measure a waveform
    if (arguments.file.empty())
        throw UsageError("missing --file");
    if (has_from != has_to)
        throw UsageError("missing --from or --to");
    arguments.window = has_from;
    if (arguments.spur_from.has_value() != arguments.spur_to.has_value())
        throw UsageError("missing --spur-from or --spur-to");
    if (!arguments.window && !arguments.start_after && !arguments.spur_from)
        throw UsageError("missing --from and --to, --start-after, or --spur-from and --spur-to");
    if ((!arguments.trajectory.empty() || has_trajectory_pairs) && !arguments.start_after)
        throw UsageError("--trajectory needs --start-after");
    if (has_trajectory_pairs && arguments.trajectory.empty())
        throw UsageError("--trajectory-pairs needs --trajectory");
    if (arguments.entry_pairs > 0 && arguments.trajectory.empty())
        throw UsageError("--entry-pairs needs --trajectory");
    if (!has_vdd)
        throw UsageError("missing --vdd");

    // Detector and sign checks
    const bool first_check = !arguments.tables.empty() && arguments.start_after;
    if ((arguments.check_options || arguments.window_check) && arguments.tables.empty())
        throw UsageError("--coarse, --fine, the check columns, the margins, --count-pairs and --window-check need --tables");
    if (!arguments.tables.empty()) {
        if (!first_check && !arguments.window_check)
            throw UsageError("--tables needs --start-after or --window-check");
        if (first_check &&
            (!arguments.coarse || !arguments.fine || arguments.up_column.empty() || arguments.down_column.empty()))
            throw UsageError("--tables needs --coarse, --fine, --up-column and --down-column with --start-after");
        if (arguments.window_check && !arguments.window)
            throw UsageError("--window-check needs --from and --to");
        if (arguments.coarse &&
            (*arguments.coarse != std::floor(*arguments.coarse) || *arguments.coarse < 0 || *arguments.coarse > 63))
            throw UsageError("--coarse needs a whole code from 0 to 63");
        if (!(arguments.bb_margin_ps >= 0.0) || (arguments.count_margin_ps && !(*arguments.count_margin_ps >= 0.0)))
            throw UsageError("--bb-margin-ps and --count-margin-ps must not be negative");
        if (arguments.tdc_columns.size() != 8)
            throw UsageError("--tdc-columns needs 8 names, got " + std::to_string(arguments.tdc_columns.size()));
        auto& settings = arguments.settings;
        if (arguments.tdc_a_column.empty())
            arguments.tdc_a_column = settings.a_column;
        if (arguments.tdc_b_column.empty())
            arguments.tdc_b_column = settings.b_column;
        if (arguments.sample_column.empty())
            arguments.sample_column = arguments.tdc_a_column;
    }
    return arguments;
}

int compare(const Arguments& arguments)
{
    // Read both trajectories before printing, so a failure prints no figure
    zebrel::measure::Agreement agreement;
    std::string current = arguments.transistor;
    try {
        const auto transistor = zebrel::measure::read_trajectory_records(arguments.transistor);
        current = arguments.model;
        const auto model = zebrel::measure::read_trajectory_records(arguments.model);
        current = arguments.transistor + " and " + arguments.model;
        agreement = zebrel::measure::model_agreement(transistor, model, arguments.pairs);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "zebrel-measure: error: %s: %s\n", current.c_str(), error.what());
        return 1;
    }
    std::printf("model_error_pct = %.3f\n", agreement.error_pct);
    std::printf("agreement_first_pair = %zu\n", agreement.first_pair);
    std::printf("agreement_pairs = %zu\n", arguments.pairs);
    return 0;
}

zebrel::measure::ReadingColumns reading_columns(const Arguments& arguments)
{
    return {arguments.tdc_a_column, arguments.tdc_b_column, arguments.sample_column, arguments.bb_column,
            arguments.tdc_columns, arguments.settings.vdd, arguments.settings.reference_hz};
}

double count_margin_s(const Arguments& arguments, const zebrel::measure::DetectorTables& tables)
{
    return arguments.count_margin_ps ? *arguments.count_margin_ps * 1e-12 : 0.5 * zebrel::measure::mean_lsb_s(tables);
}

// Count of the first counted comparisons and the sign of the first correction
void check_first(const Arguments& arguments, const zebrel::measure::DetectorTables& tables,
                 const zebrel::measure::Waveform& waveform, const zebrel::measure::ErrorPair& first,
                 std::vector<zebrel::measure::TdcReading>& readings, zebrel::measure::CountCheck& counts,
                 zebrel::measure::SignCheck& sign)
{
    const auto& settings = arguments.settings;
    readings = zebrel::measure::tdc_readings(waveform, reading_columns(arguments), *arguments.start_after,
                                             arguments.count_pairs);
    counts = zebrel::measure::check_counts_within(tables, readings, count_margin_s(arguments, tables),
                                           arguments.bb_margin_ps * 1e-12);

    // Changes of the fine code out of its dither band
    waveform.require_columns({arguments.up_column, arguments.down_column});
    const double vdd = settings.vdd;
    const auto up = zebrel::measure::rising_edges(waveform.time, waveform.column(arguments.up_column), 0.5 * vdd,
                                                  0.1 * vdd);
    std::vector<double> inverted = waveform.column(arguments.down_column);
    for (auto& value : inverted)
        value = -value;
    const auto down = zebrel::measure::rising_edges(waveform.time, inverted, -0.5 * vdd, 0.1 * vdd);
    const double slope = zebrel::measure::fine_slope_hz(tables, static_cast<int>(*arguments.coarse), *arguments.fine);
    sign = zebrel::measure::check_sign(first.error_ps * 1e-12, slope, first.time, up, down,
                                       kResponsePeriods / settings.reference_hz);
}

void print_readings(const char* label, const std::vector<zebrel::measure::TdcReading>& readings,
                    const zebrel::measure::CountCheck& counts)
{
    for (std::size_t k = 0; k < readings.size(); ++k)
        std::fprintf(stderr, "%s %zu at %.4f ns: t_b - t_a %.2f ps, count %d (allowed %d to %d), bb %d%s\n", label, k,
                     readings[k].t_a * 1e9, (readings[k].t_b - readings[k].t_a) * 1e12, readings[k].count,
                     counts.allowed[k].lowest, counts.allowed[k].highest, readings[k].bb,
                     readings[k].decided ? "" : ", an output undecided");
}

int measure(const Arguments& arguments)
{
    // Measure everything before printing, so a failure prints no figure
    zebrel::measure::LoopResult result;
    std::vector<zebrel::measure::ErrorPair> start;
    zebrel::measure::LockEntry entry;
    zebrel::measure::SpurResult spur;
    std::vector<zebrel::measure::TdcReading> readings;
    zebrel::measure::CountCheck counts;
    zebrel::measure::SignCheck sign;
    std::vector<zebrel::measure::TdcReading> window_readings;
    zebrel::measure::CountCheck window_counts;
    const bool first_check = !arguments.tables.empty() && arguments.start_after;
    try {
        const auto waveform = zebrel::measure::read_waveform(arguments.file);
        if (arguments.window)
            result = zebrel::measure::measure_loop(waveform, arguments.settings);
        if (arguments.spur_from) {
            waveform.require_columns({arguments.settings.clock_column});
            spur = zebrel::measure::measure_spur(waveform.time, waveform.column(arguments.settings.clock_column),
                                                 *arguments.spur_from, *arguments.spur_to,
                                                 arguments.settings.reference_hz);
        }
        if (arguments.start_after) {
            const std::size_t count = arguments.trajectory.empty() ? 1 : arguments.trajectory_pairs;
            start = zebrel::measure::loop_trajectory(waveform, arguments.settings, *arguments.start_after, count);
        }
        if (arguments.entry_pairs > 0)
            entry = zebrel::measure::lock_entry(start, arguments.entry_pairs, arguments.settings.lock_bound_ps);
        if (!arguments.tables.empty()) {
            const auto tables = zebrel::measure::read_detector_tables(arguments.tables);
            if (first_check)
                check_first(arguments, tables, waveform, start.front(), readings, counts, sign);
            if (arguments.window_check) {
                window_readings = zebrel::measure::tdc_readings_between(waveform, reading_columns(arguments),
                                                                        arguments.settings.from, arguments.settings.to);
                window_counts = zebrel::measure::check_counts_within(tables, window_readings, count_margin_s(arguments, tables),
                                                              arguments.bb_margin_ps * 1e-12);
            }
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "zebrel-measure: error: %s: %s\n", arguments.file.c_str(), error.what());
        return 1;
    }

    // Write the trajectory
    if (!arguments.trajectory.empty()) {
        std::ofstream output(arguments.trajectory);
        zebrel::measure::write_trajectory(output, start, arguments.file);
        output.close();
        if (!output) {
            std::fprintf(stderr, "zebrel-measure: error: %s: cannot write the trajectory\n", arguments.trajectory.c_str());
            return 1;
        }
    }

    if (arguments.window) {
        const auto& settling = result.settling;
        std::printf("locked = %d\n", result.locked ? 1 : 0);
        std::printf("static_phase_error_ps = %.3f\n", result.static_phase_error_ps);
        std::printf("ref_spur_dbc = %.3f\n", result.ref_spur_dbc);
        std::printf("limit_cycle_pp_ps = %.3f\n", result.limit_cycle_pp_ps);
        std::printf("pairs = %zu\n", result.pairs);
        std::printf("expected_pairs = %zu\n", result.expected_pairs);
        std::printf("worst_phase_error_ps = %.3f\n", result.worst_phase_error_ps);
        std::printf("settled = %d\n", settling.settled ? 1 : 0);
        std::printf("settling_spread_ps = %.3f\n", settling.block_spread_ps);
        std::printf("settling_slope_ps_per_us = %.3f\n", settling.slope_ps_per_us);
        std::printf("settling_drift_ps = %.3f\n", settling.drift_ps);
        std::printf("worst_interval_ps = %.3f\n", settling.worst_interval_ps);
        std::printf("upper_spur_dbc = %.3f\n", result.upper_spur_dbc);
        std::printf("lower_spur_dbc = %.3f\n", result.lower_spur_dbc);
        std::printf("carrier_mhz = %.4f\n", result.carrier_hz / 1e6);
        std::printf("clk_edges = %zu\n", result.clock_edges);
    }
    if (arguments.spur_from) {
        std::printf("spur_dbc = %.3f\n", spur.spur_dbc);
        std::printf("spur_upper_dbc = %.3f\n", spur.upper_dbc);
        std::printf("spur_lower_dbc = %.3f\n", spur.lower_dbc);
        std::printf("spur_carrier_mhz = %.4f\n", spur.carrier_hz / 1e6);
    }
    if (arguments.start_after) {
        std::printf("start_error_ps = %.3f\n", start.front().error_ps);
        std::printf("start_pair_ns = %.4f\n", start.front().time * 1e9);
    }
    if (!arguments.trajectory.empty())
        std::printf("trajectory_pairs = %zu\n", start.size());
    if (arguments.entry_pairs > 0) {
        std::printf("entered = %d\n", entry.entered ? 1 : 0);
        std::printf("entry_worst_ps = %.3f\n", entry.worst_ps);
        std::printf("entry_pairs = %zu\n", arguments.entry_pairs);
    }
    if (first_check) {
        print_readings("comparison", readings, counts);
        std::printf("count_ok = %d\n", counts.ok ? 1 : 0);
        std::printf("count_pairs = %zu\n", counts.readings);
        std::printf("count_misses = %zu\n", counts.misses);
        std::printf("count_margin_ps = %.3f\n", counts.margin_s * 1e12);
        std::printf("count_first = %d\n", readings.front().count);
        std::printf("count_first_expected = %d\n", counts.allowed.front().expected);
        std::printf("bb_misses = %zu\n", counts.bb_misses);
        std::printf("sign_ok = %d\n", sign.ok ? 1 : 0);
        std::printf("sign_wanted = %d\n", sign.wanted);
        std::printf("sign_direction = %d\n", sign.direction);
        std::printf("sign_response_ns = %.4f\n", sign.response_s * 1e9);
    }
    if (arguments.window_check) {
        print_readings("window comparison", window_readings, window_counts);
        std::printf("window_comparisons = %zu\n", window_counts.readings);
        std::printf("window_count_misses = %zu\n", window_counts.misses);
        std::printf("window_count_margin_ps = %.3f\n", window_counts.margin_s * 1e12);
        std::printf("window_bb_judged = %zu\n", window_counts.bb_judged);
        std::printf("window_bb_misses = %zu\n", window_counts.bb_misses);
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    Arguments arguments;
    try {
        arguments = parse_arguments(argc, argv);
    } catch (const UsageError& error) {
        std::fprintf(stderr, "zebrel-measure: error: %s (see --help)\n", error.what());
        return 2;
    }
    if (arguments.help) {
        std::fputs(kUsage, stdout);
        return 0;
    }
    return arguments.transistor.empty() ? measure(arguments) : compare(arguments);
}
