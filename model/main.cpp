// Zebrel loop model tool
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <iostream>
#include <string>

#include "model/scenarios.hpp"
#include "model/table.hpp"
#include "model/verilated_logic.hpp"

namespace {

const char* const usage =
    "usage: zebrel-model SCENARIO --table FILE [options]\n"
    "\n"
    "Runs the event-driven loop model around the Verilated zebrel_logic, with the DCO, divider\n"
    "and detector of the table's corner, and prints `name = value` lines. Progress goes to\n"
    "stderr.\n"
    "\n"
    "Scenarios:\n"
    "  step      one node from a warm start with a first-pair error; writes the trajectory\n"
    "  cold      cold starts at N = 9, 12 and 15, the target slid over one coarse step\n"
    "  mesh2     seeded 2x2 two-step starts, each followed by the restart of one node\n"
    "  relock    one node in lock, then a quarter-period reference phase step\n"
    "  mesh4     4x4 mesh in bidirectional lock, clock error between neighbours, worst of 8 seeds\n"
    "  margins   phase margin of every mode of the linearised loop, N = 9 to 15\n"
    "  sweep     limit cycle against the integrator fraction, N = 9 to 15\n"
    "  drift     DCO drift through a band change\n"
    "  stopped   a neighbour's clock stops in a locked 2x2\n"
    "  all       every scenario above, in that order\n"
    "  calibrate one node's cold start at N; prints the register 11 word it measured and its codes\n"
    "\n"
    "Options:\n"
    "  --table FILE            model tables of one corner (required)\n"
    "  --seed S                first seed of the mismatch draws (default 1)\n"
    "  --mesh4-seeds K         mesh4: seeds S.., of which the worst is printed (default 8)\n"
    "  --starts S              2x2 starts of mesh2, seeds S.. (default 500)\n"
    "  --divide N              N of step, relock, mesh2, mesh4, drift, stopped, calibrate; the N whose\n"
    "                          modes margins prints (default 12)\n"
    "  --coarse C --fine F     step: warm-start codes, F with its fraction (default: the table's\n"
    "                          band nearest mid-scale for N x 50 MHz)\n"
    "  --error-ps E            step: error a - b of the first counted pair (default 300)\n"
    "  --pairs K               step: pairs written (default 40)\n"
    "  --out FILE              step and all: trajectory file (required there)\n"
    "  --fine-per-coarse W     step: register 11 word for the warm start (default: reset value)\n"
    "  --slides K              cold: target positions over one coarse step (default 8)\n"
    "  --fractions K           sweep: integrator fractions over one fine code (default 16)\n"
    "  --sweep-divide N        sweep: sweep this N alone (default 9 to 15)\n"
    "  --kp W --ki W           sweep: KP and KI register words, {shift, mantissa} (default: reset values)\n"
    "  --gain-scale G          sweep: gain scale field of register 11, as the register holds it, in\n"
    "                          place of the one the cold start measured at each N\n"
    "  --arbiter-sigma-ps S    mesh2, mesh4, stopped: sigma of each arbiter's offset (default 6.667)\n"
    "  --frequency-sigma-pct S mesh2, mesh4, stopped: sigma of each node's DCO frequency (default 1)\n"
    "  --logic-delay S         clock edge to new enables at the DCO (default 0.4e-9)\n";

double number(const std::string& option, const char* text) {
    char* end = nullptr;
    const double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(value)) {
        throw std::invalid_argument("option " + option + " needs a number, got '" + text + "'");
    }
    return value;
}

long whole(const std::string& option, const char* text) {
    char* end = nullptr;
    const long value = std::strtol(text, &end, 10);
    if (end == text || *end != '\0' || value < 0) {
        throw std::invalid_argument("option " + option + " needs a whole number, got '" + text + "'");
    }
    return value;
}

}  // namespace

int main(int argc, char** argv) {
    using namespace zebrel::model;
    try {
        if (argc < 2 || std::string(argv[1]) == "--help" || std::string(argv[1]) == "-h") {
            std::fputs(usage, argc < 2 ? stderr : stdout);
            return argc < 2 ? 2 : 0;
        }
        const std::string scenario = argv[1];
        ScenarioOptions options;
        std::string table_path;

        // Read the options
        for (int k = 2; k < argc; ++k) {
            const std::string option = argv[k];
            if (k + 1 >= argc) {
                throw std::invalid_argument("option " + option + " needs a value");
            }
            const char* value = argv[++k];
            if (option == "--table") {
                table_path = value;
            } else if (option == "--seed") {
                options.seed = static_cast<unsigned long>(whole(option, value));
            } else if (option == "--mesh4-seeds") {
                options.mesh4_seeds = int(whole(option, value));
            } else if (option == "--starts") {
                options.starts = int(whole(option, value));
            } else if (option == "--divide") {
                options.divide = int(whole(option, value));
                if (options.divide < 9 || options.divide > 15) {
                    throw std::invalid_argument("--divide must lie in 9..15");
                }
            } else if (option == "--coarse") {
                options.coarse = int(whole(option, value));
            } else if (option == "--fine") {
                options.fine = number(option, value);
            } else if (option == "--error-ps") {
                options.error_ps = number(option, value);
            } else if (option == "--pairs") {
                options.pairs = int(whole(option, value));
            } else if (option == "--out") {
                options.out = value;
            } else if (option == "--fine-per-coarse") {
                options.fine_per_coarse_register = int(whole(option, value));
            } else if (option == "--slides") {
                options.slides = int(whole(option, value));
            } else if (option == "--sweep-divide") {
                options.sweep_divide = int(whole(option, value));
                if (options.sweep_divide < 9 || options.sweep_divide > 15) {
                    throw std::invalid_argument("--sweep-divide must lie in 9..15");
                }
            } else if (option == "--fractions") {
                options.fractions = int(whole(option, value));
            } else if (option == "--kp" || option == "--ki" || option == "--gain-scale") {
                const long word = whole(option, value);
                const long most = option == "--gain-scale" ? long(gain_scale_mask) : 255;
                if (word < 1 || word > most) {
                    throw std::invalid_argument(option + " must lie in 1.." + std::to_string(most));
                }
                (option == "--kp" ? options.kp_register
                                  : option == "--ki" ? options.ki_register : options.gain_scale) = int(word);
            } else if (option == "--arbiter-sigma-ps") {
                options.mismatch.arbiter_sigma_s = number(option, value) * 1e-12;
            } else if (option == "--frequency-sigma-pct") {
                options.mismatch.frequency_sigma = number(option, value) * 1e-2;
            } else if (option == "--logic-delay") {
                options.logic_delay_s = number(option, value);
            } else {
                throw std::invalid_argument("unknown option " + option);
            }
        }
        if (table_path.empty()) {
            throw std::invalid_argument("--table is required");
        }
        if ((options.coarse < 0) != (options.fine < 0.0)) {
            throw std::invalid_argument("--coarse and --fine go together");
        }
        if ((scenario == "step" || scenario == "all") && options.out.empty()) {
            throw std::invalid_argument(scenario + " writes the step trajectory and needs --out FILE");
        }
        if (options.mismatch.arbiter_sigma_s < 0.0 || options.mismatch.frequency_sigma < 0.0) {
            throw std::invalid_argument("a mismatch sigma cannot be negative");
        }
        if (options.pairs < 1 || options.slides < 1 || options.fractions < 1 || options.starts < 1) {
            throw std::invalid_argument("--pairs, --slides, --fractions and --starts must be at least 1");
        }

        const Table table = read_table(table_path);
        run_scenario(scenario, table, verilated_logic(), options, std::cout, std::cerr);
        return 0;
    } catch (const std::invalid_argument& error) {
        std::fprintf(stderr, "zebrel-model: %s\n\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "zebrel-model: %s\n", error.what());
        return 1;
    }
}
