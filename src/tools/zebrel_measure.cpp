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
#include "measure/loop.hpp"
#include "measure/trajectory.hpp"
#include "measure/waveform.hpp"

namespace {

const char* const kUsage =
    "usage: zebrel-measure --file FILE --vdd VOLTS [--from SECONDS --to SECONDS]\n"
    "                      [--start-after SECONDS [--trajectory OUT] [--trajectory-pairs COUNT]]\n"
    "                      [--fref HZ] [--lock-bound-ps PS]\n"
    "                      [--clk-column NAME] [--a-column NAME] [--b-column NAME]\n"
    "       zebrel-measure --transistor FILE --model FILE [--pairs COUNT]\n"
    "\n"
    "The first form reads a loop waveform written by ngspice's wrdata with wr_singlescale and\n"
    "wr_vecnames. --from and --to give the window of the loop figures and the lock judgement.\n"
    "--start-after prints the error a - b of the first counted pair after that time\n"
    "(start_error_ps), and --trajectory writes that pair and the ones after it (40 unless\n"
    "--trajectory-pairs says otherwise) as records \"pair INDEX TIME_S ERROR_S\".\n"
    "\n"
    "The second form reads two such trajectories and prints model_error_pct, which is\n"
    "100 x RMS(model - transistor) / RMS(transistor) over the first 40 pairs.\n";

constexpr std::size_t kAgreementPairs = 40;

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
    std::string trajectory;
    std::size_t trajectory_pairs = kAgreementPairs;
    std::string transistor;
    std::string model;
    std::size_t pairs = kAgreementPairs;
    bool help = false;
};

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
        else if (option == "--trajectory")
            arguments.trajectory = take();
        else if (option == "--trajectory-pairs") {
            arguments.trajectory_pairs = parse_count(option, take());
            has_trajectory_pairs = true;
        } else if (option == "--transistor")
            arguments.transistor = take();
        else if (option == "--model")
            arguments.model = take();
        else if (option == "--pairs") {
            arguments.pairs = parse_count(option, take());
            has_pairs = true;
        } else
            throw UsageError("unknown option '" + option + "'");
    }
    if (arguments.help)
        return arguments;

    // Compare two trajectories
    if (!arguments.transistor.empty() || !arguments.model.empty()) {
        if (arguments.transistor.empty() || arguments.model.empty())
            throw UsageError("--transistor and --model go together");
        if (!arguments.file.empty() || has_from || has_to || has_vdd || arguments.start_after || !arguments.trajectory.empty())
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
    if (!arguments.window && !arguments.start_after)
        throw UsageError("missing --from and --to, or --start-after");
    if ((!arguments.trajectory.empty() || has_trajectory_pairs) && !arguments.start_after)
        throw UsageError("--trajectory needs --start-after");
    if (has_trajectory_pairs && arguments.trajectory.empty())
        throw UsageError("--trajectory-pairs needs --trajectory");
    if (!has_vdd)
        throw UsageError("missing --vdd");
    return arguments;
}

std::vector<double> errors_of(const std::vector<zebrel::measure::ErrorPair>& pairs)
{
    std::vector<double> errors;
    for (const auto& pair : pairs)
        errors.push_back(pair.error_ps);
    return errors;
}

int compare(const Arguments& arguments)
{
    // Read both trajectories before printing, so a failure prints no figure
    double error_pct = 0.0;
    std::string current = arguments.transistor;
    try {
        const auto transistor = zebrel::measure::read_trajectory(arguments.transistor);
        current = arguments.model;
        const auto model = zebrel::measure::read_trajectory(arguments.model);
        current = arguments.transistor + " and " + arguments.model;
        error_pct = zebrel::measure::model_error_pct(errors_of(transistor), errors_of(model), arguments.pairs);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "zebrel-measure: error: %s: %s\n", current.c_str(), error.what());
        return 1;
    }
    std::printf("model_error_pct = %.3f\n", error_pct);
    std::printf("agreement_pairs = %zu\n", arguments.pairs);
    return 0;
}

int measure(const Arguments& arguments)
{
    // Measure everything before printing, so a failure prints no figure
    zebrel::measure::LoopResult result;
    std::vector<zebrel::measure::ErrorPair> start;
    try {
        const auto waveform = zebrel::measure::read_waveform(arguments.file);
        if (arguments.window)
            result = zebrel::measure::measure_loop(waveform, arguments.settings);
        if (arguments.start_after) {
            const std::size_t count = arguments.trajectory.empty() ? 1 : arguments.trajectory_pairs;
            start = zebrel::measure::loop_trajectory(waveform, arguments.settings, *arguments.start_after, count);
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
    if (arguments.start_after) {
        std::printf("start_error_ps = %.3f\n", start.front().error_ps);
        std::printf("start_pair_ns = %.4f\n", start.front().time * 1e9);
    }
    if (!arguments.trajectory.empty())
        std::printf("trajectory_pairs = %zu\n", start.size());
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
