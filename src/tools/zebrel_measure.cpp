// Loop measurement tool
#include <charconv>
#include <cmath>
#include <cstdio>
#include <exception>
#include <string>

#include "measure/loop.hpp"
#include "measure/waveform.hpp"

namespace {

const char* const kUsage =
    "usage: zebrel-measure --file FILE --from SECONDS --to SECONDS --vdd VOLTS\n"
    "                      [--fref HZ] [--lock-bound-ps PS]\n"
    "                      [--clk-column NAME] [--a-column NAME] [--b-column NAME]\n";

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

struct Arguments {
    std::string file;
    zebrel::measure::LoopSettings settings;
    bool help = false;
};

Arguments parse_arguments(int argc, char** argv)
{
    Arguments arguments;
    bool has_from = false;
    bool has_to = false;
    bool has_vdd = false;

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
        else
            throw UsageError("unknown option '" + option + "'");
    }

    if (arguments.help)
        return arguments;
    if (arguments.file.empty())
        throw UsageError("missing --file");
    if (!has_from || !has_to)
        throw UsageError("missing --from or --to");
    if (!has_vdd)
        throw UsageError("missing --vdd");
    return arguments;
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

    // Measure everything before printing, so a failure prints no figure
    zebrel::measure::LoopResult result;
    try {
        const auto waveform = zebrel::measure::read_waveform(arguments.file);
        result = zebrel::measure::measure_loop(waveform, arguments.settings);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "zebrel-measure: error: %s: %s\n", arguments.file.c_str(), error.what());
        return 1;
    }

    std::printf("locked = %d\n", result.locked ? 1 : 0);
    std::printf("static_phase_error_ps = %.3f\n", result.static_phase_error_ps);
    std::printf("ref_spur_dbc = %.3f\n", result.ref_spur_dbc);
    std::printf("limit_cycle_pp_ps = %.3f\n", result.limit_cycle_pp_ps);
    std::printf("pairs = %zu\n", result.pairs);
    std::printf("expected_pairs = %zu\n", result.expected_pairs);
    std::printf("worst_phase_error_ps = %.3f\n", result.worst_phase_error_ps);
    std::printf("upper_spur_dbc = %.3f\n", result.upper_spur_dbc);
    std::printf("lower_spur_dbc = %.3f\n", result.lower_spur_dbc);
    std::printf("carrier_mhz = %.4f\n", result.carrier_hz / 1e6);
    std::printf("clk_edges = %zu\n", result.clock_edges);
    return 0;
}
