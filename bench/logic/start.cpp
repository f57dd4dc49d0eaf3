// Cold start and calibration failure
#include <algorithm>
#include <array>
#include <cmath>
#include <vector>

#include "bench/logic/cases.hpp"

namespace zebrel::logic_bench {

namespace {

using namespace model;

// A search window is 256 reference cycles against 128 counts of clk_half. A count may differ from
// the table's by up to 2: one for the window's whole-cycle quantisation and one for the Gray
// sample that catches the edge in flight at either end.
constexpr int search_length = 256;
constexpr int search_target = 128;
constexpr double count_tolerance = 2.0;
constexpr int measure_window_log2 = 10;

// A code held this long is a counted window; loads in between hold for a few cycles only
constexpr long window_least = 200;

// A cold start runs in about 4900 reference cycles and locks within a few hundred more
constexpr long cold_budget = 12000;

// The nominal relative fine span, which gives a gain scale of 1.0, and one step of the scale
constexpr double nominal_fine_span = 63.0 * 0.426e6 / 600e6;
const double gain_step = std::ldexp(1.0, -gain_scale_fraction_bits);

struct Segment {
    int coarse = -1;
    int fine = -1;
    long first = 0;
    long last = 0;
    long count = -1;  // last COUNT read while the DCO ran at this code

    long length() const { return last - first + 1; }
};

struct StartRun {
    std::vector<Segment> segments;
    std::vector<int> states;  // sequencer states in the order STATUS showed them
    long restart = 0;
    long locked = -1;
    long cal_fail = -1;
    bool lol = false;

    std::vector<Segment> windows() const {
        std::vector<Segment> held;
        std::copy_if(segments.begin(), segments.end(), std::back_inserter(held),
                     [](const Segment& segment) { return segment.length() >= window_least; });
        return held;
    }
};

// Restart node 0 cold at N in reference mode, and follow the code at its DCO and the COUNT
// register until it locks, raises cal_fail or runs out of budget
StartRun follow_start(Rig& rig, int divide, long budget) {
    StartRun run;
    rig.queue(0, reg_div, unsigned(divide));
    rig.queue(0, reg_ctrl, control_word(true, true, mode_reference, false, true));
    rig.drain();
    run.restart = rig.cycle();

    Mesh& mesh = rig.mesh();
    rig.run_until(budget, [&] {
        const long now = rig.cycle();
        if (run.segments.empty() || run.segments.back().coarse != mesh.coarse(0) ||
            run.segments.back().fine != mesh.fine(0)) {
            run.segments.push_back(Segment{mesh.coarse(0), mesh.fine(0), now, now, -1});
        } else {
            run.segments.back().last = now;
        }

        // Read COUNT every other cycle, so that the idle bus still reads STATUS in between
        if (now % 2 == 0 && mesh.bus_idle(0)) {
            mesh.read(0, reg_count, [&run](unsigned value) { run.segments.back().count = long(value); });
        }

        // Take the state on even cycles, when STATUS was read at this edge
        const int state = int((mesh.status(0) >> 4) & 15u);
        if (now % 2 == 0 && now >= run.restart + 2 && (run.states.empty() || run.states.back() != state)) {
            run.states.push_back(state);
        }
        run.lol = run.lol || mesh.outputs(0).lol;
        if (mesh.outputs(0).locked && run.locked < 0) {
            run.locked = now;
        }
        if (mesh.outputs(0).cal_fail && run.cal_fail < 0) {
            run.cal_fail = now;
        }
        return run.locked >= 0 || (run.cal_fail >= 0 && now >= run.cal_fail + 4);
    });
    rig.drain();
    return run;
}

// The states STATUS showed must rise through the allowed ones and include every required one. A
// state of a cycle or two can fall between two reads of STATUS.
void judge_states(Scoreboard& board, const std::string& label, const std::vector<int>& states,
                  const std::vector<int>& allowed, const std::vector<int>& required) {
    std::string text;
    std::size_t at = 0;
    bool rising = true;
    for (int state : states) {
        text += format(" %d", state);
        while (at < allowed.size() && allowed[at] != state) {
            ++at;
        }
        rising = rising && at < allowed.size();
    }
    bool found = rising;
    std::size_t from = 0;
    for (int state : required) {
        const auto where = std::find(states.begin() + long(from), states.end(), state);
        found = found && where != states.end();
        from = where == states.end() ? states.size() : std::size_t(where - states.begin());
    }
    std::string wanted;
    for (int state : required) {
        wanted += format(" %d", state);
    }
    board.check(found, label + ": sequencer states" + text + " (in order, with" + wanted + ")");
}

struct Search {
    bool traced = false;
    int band = -1;  // the band that the logic must measure, from its own counts
    int neighbour = -1;
    bool fail_expected = false;
    std::size_t next = 0;  // first window after the search
};

// Follow the binary search on the logic's own counts: keep a trial bit when the count is at most
// the target, then keep the nearer of the final band and the one above it
Search judge_search(Scoreboard& board, const std::string& label, const std::vector<Segment>& windows,
                    const DcoCurve& curve, double scale, int divide) {
    Search search;
    std::string trace;
    std::string problem;
    double worst = 0.0;
    std::size_t k = 0;

    auto take = [&](int wanted) -> const Segment* {
        if (k >= windows.size()) {
            problem = format("no window at coarse %d", wanted);
            return nullptr;
        }
        const Segment& window = windows[k++];
        trace += format(" %d:%ld", window.coarse, window.count);
        if (window.coarse != wanted || window.fine != 32) {
            problem = format("window %zu ran at coarse %d fine %d where the search tries coarse %d fine 32", k,
                             window.coarse, window.fine, wanted);
            return nullptr;
        }
        if (window.count < 0 || window.length() < search_length) {
            problem = format("coarse %d held %ld cycles with %s", wanted, window.length(),
                             window.count < 0 ? "no COUNT read" : "too short a window");
            return nullptr;
        }
        const double truth = expected_count(curve, window.coarse, window.fine, scale, divide, search_length);
        worst = std::max(worst, std::abs(double(window.count) - truth));
        return &window;
    };

    int code = 0;
    bool have_below = false;
    bool have_above = false;
    long below = 0;
    long above = 0;
    for (int bit = 5; bit >= 0 && problem.empty(); --bit) {
        const int trial = code | (1 << bit);
        const Segment* window = take(trial);
        if (!window) {
            break;
        }
        if (window->count <= search_target) {
            code = trial;
            below = window->count;
            have_below = true;
        } else {
            above = window->count;
            have_above = true;
        }
    }

    // Code 0 is counted only when every trial was too fast
    if (problem.empty() && !have_below) {
        const Segment* window = take(0);
        if (window) {
            below = window->count;
            have_below = true;
        }
    }

    search.traced = problem.empty();
    board.check(search.traced, label + ": coarse enables at each search step (code:count)" + trace +
                                   (search.traced ? "" : ", " + problem));
    board.check(search.traced && worst <= count_tolerance,
                label + (search.traced ? format(": search counts within %.0f of the table, worst %.2f",
                                                count_tolerance, worst)
                                       : std::string(": search counts not judged, since the trace failed")));
    if (!search.traced) {
        return search;
    }

    search.fail_expected = (code == 0 && below > search_target) || (code == 63 && below < search_target);
    search.band = (have_above && above - search_target < search_target - below) ? code + 1 : code;
    search.neighbour = search.band == 63 ? 62 : search.band + 1;
    search.next = k;
    if (have_above) {
        board.note(format("final band %d counts %ld, band %d counts %ld, so band %d is the nearer", code, below,
                          code + 1, above, search.band));
    }
    return search;
}

// FINE_PER_COARSE (codes) and gain scale from the three measurement counts
struct Derived {
    bool usable = false;
    double fine_per_coarse = 0.0;
    double gain = 0.0;
};

Derived derive(double low, double high, double neighbour, bool top_band, int window_log2) {
    const double target = std::ldexp(1.0, window_log2 - 1);
    const double step = top_band ? low - neighbour : neighbour - low;
    const double span = high - low;
    Derived derived;
    derived.usable = step > 0.0 && span > 0.0;
    if (derived.usable) {
        derived.fine_per_coarse = std::clamp(63.0 * step / span, 4.0, 63.75);
        derived.gain = std::clamp(nominal_fine_span * target / span, gain_step, 255.0 * gain_step);
    }
    return derived;
}

// Measurement windows at (band, fine 0), (band, fine 63) and (neighbour, fine 0); returns their counts
bool judge_measurement(Scoreboard& board, const std::string& label, const std::vector<Segment>& windows,
                       const Search& search, const DcoCurve& curve, double scale, int divide,
                       std::array<long, 3>& counts) {
    const int length = 1 << measure_window_log2;
    const std::array<std::array<int, 2>, 3> codes = {{{search.band, 0}, {search.band, 63}, {search.neighbour, 0}}};
    std::string problem;
    std::string trace;
    double worst = 0.0;
    for (std::size_t i = 0; i < 3 && problem.empty(); ++i) {
        const std::size_t k = search.next + i;
        if (k >= windows.size()) {
            problem = format("no window at coarse %d fine %d", codes[i][0], codes[i][1]);
            break;
        }
        const Segment& window = windows[k];
        trace += format(" (%d,%d):%ld", window.coarse, window.fine, window.count);
        if (window.coarse != codes[i][0] || window.fine != codes[i][1]) {
            problem = format("window at coarse %d fine %d where the measurement wants coarse %d fine %d",
                             window.coarse, window.fine, codes[i][0], codes[i][1]);
        } else if (window.count < 0 || window.length() < length) {
            problem = format("coarse %d fine %d held %ld cycles", window.coarse, window.fine, window.length());
        } else {
            counts[i] = window.count;
            const double truth = expected_count(curve, window.coarse, window.fine, scale, divide, length);
            worst = std::max(worst, std::abs(double(window.count) - truth));
        }
    }
    board.check(problem.empty(), label + ": measurement windows in band " + std::to_string(search.band) +
                                     " (code:count)" + trace + (problem.empty() ? "" : ", " + problem));
    board.check(problem.empty() && worst <= count_tolerance,
                label + (problem.empty() ? format(": measurement counts within %.0f of the table, worst %.2f",
                                                  count_tolerance, worst)
                                         : std::string(": measurement counts not judged, since the windows failed")));
    return problem.empty();
}

// Register 11 against the logic's own counts, and against the table within the count tolerance
void judge_register11(Scoreboard& board, const std::string& label, unsigned word, const std::array<long, 3>& counts,
                      const Search& search, const DcoCurve& curve, double scale, int divide) {
    const double fine_per_coarse = (word & 0xffu) / 4.0;
    const double gain = gain_scale_of(word);
    const bool top = search.band == 63;
    const Derived own = derive(double(counts[0]), double(counts[1]), double(counts[2]), top, measure_window_log2);
    board.check(own.usable && std::abs(fine_per_coarse - own.fine_per_coarse) <= 0.25 &&
                    std::abs(gain - own.gain) <= gain_step,
                label + format(": register 11 holds FINE_PER_COARSE %.2f and gain scale %.4f, the counts give %.2f "
                               "and %.4f",
                               fine_per_coarse, gain, own.fine_per_coarse, own.gain));

    // Reach every result that counts within the tolerance of the table could give
    const int length = 1 << measure_window_log2;
    const std::array<double, 3> truth = {expected_count(curve, search.band, 0, scale, divide, length),
                                         expected_count(curve, search.band, 63, scale, divide, length),
                                         expected_count(curve, search.neighbour, 0, scale, divide, length)};
    double least_fpc = 1e9;
    double most_fpc = -1e9;
    double least_gain = 1e9;
    double most_gain = -1e9;
    auto span = [&](double value) {
        return std::make_pair(long(std::ceil(value - count_tolerance)), long(std::floor(value + count_tolerance)));
    };
    const auto [a0, a1] = span(truth[0]);
    const auto [b0, b1] = span(truth[1]);
    const auto [c0, c1] = span(truth[2]);
    for (long a = a0; a <= a1; ++a) {
        for (long b = b0; b <= b1; ++b) {
            for (long c = c0; c <= c1; ++c) {
                const Derived each = derive(double(a), double(b), double(c), top, measure_window_log2);
                if (each.usable) {
                    least_fpc = std::min(least_fpc, each.fine_per_coarse);
                    most_fpc = std::max(most_fpc, each.fine_per_coarse);
                    least_gain = std::min(least_gain, each.gain);
                    most_gain = std::max(most_gain, each.gain);
                }
            }
        }
    }
    const Derived exact = derive(truth[0], truth[1], truth[2], top, measure_window_log2);
    board.check(fine_per_coarse >= least_fpc - 0.25 && fine_per_coarse <= most_fpc + 0.25,
                label + format(": FINE_PER_COARSE %.2f, table %.2f, bound %.2f to %.2f", fine_per_coarse,
                               exact.fine_per_coarse, least_fpc, most_fpc));
    board.check(gain >= least_gain - gain_step && gain <= most_gain + gain_step,
                label + format(": gain scale %.4f, table %.4f, bound %.4f to %.4f", gain, exact.gain, least_gain,
                               most_gain));
}

void one_cold_start(Scoreboard& board, const Table& table, int divide, int slide, int slides) {
    const DcoCurve curve(table);
    const Target nominal = target_for(curve, divide, 1.0);
    const double step = curve.frequency(nominal.coarse + 1, 32) / curve.frequency(nominal.coarse, 32) - 1.0;
    const double scale = 1.0 / (1.0 + step * slide / slides);
    const std::string label = format("%s N %d slide %d/%d", table.corner.c_str(), divide, slide, slides);

    Rig rig(table, 1, 1);
    NodeSetup setup;
    setup.frequency_scale = scale;
    rig.mesh().set_node(0, setup);
    const StartRun run = follow_start(rig, divide, cold_budget);
    const std::vector<Segment> windows = run.windows();

    const Search search = judge_search(board, label, windows, curve, scale, divide);
    board.check(run.cal_fail < 0 && !search.fail_expected, label + ": no cal_fail");
    judge_states(board, label, run.states, {0, 1, 2, 3, 4, 5}, {2, 4, 5});
    if (search.traced) {
        const double target = divide * reference_hz;
        const double low = curve.frequency(search.band, 0) * scale;
        const double high = curve.frequency(search.band, 63) * scale;
        board.check(low <= target && target <= high,
                    label + format(": band %d spans %.2f to %.2f MHz around the target %.2f MHz", search.band,
                                   low / 1e6, high / 1e6, target / 1e6));
    }

    std::array<long, 3> counts{};
    const bool measured = search.traced && judge_measurement(board, label, windows, search, curve, scale, divide, counts);
    const double lock_us = (run.locked - run.restart) * reference_period_s * 1e6;
    board.check(run.locked >= 0 && !run.lol,
                label + (run.locked >= 0 ? format(": locked rose %.1f us after the restart", lock_us)
                                         : format(": locked did not rise within %ld cycles", cold_budget)) +
                    (run.lol ? ", with lol" : ""));
    if (measured && run.locked >= 0) {
        judge_register11(board, label, rig.read(0, reg_fine_per_coarse), counts, search, curve, scale, divide);
    }
    board.check(rig.mesh().code_violation(0).count == 0,
                label + format(": enable pairs complementary thermometer codes (%ld violations)",
                               rig.mesh().code_violation(0).count));
}

}  // namespace

void cold_start(Scoreboard& board, const DesignPoints& points, int slides) {
    board.begin("cold_start",
                "cold starts in reference mode at N 9, 12 and 15 (nominal), N 15 (slow) and N 9 (fast), the "
                "target slid over one coarse step; search trace, nearer band, FINE_PER_COARSE and gain scale, locked");
    const std::vector<std::pair<const Table*, int>> starts = {
        {&points.nominal, 9}, {&points.nominal, 12}, {&points.nominal, 15}, {&points.slow, 15}, {&points.fast, 9}};
    for (const auto& [table, divide] : starts) {
        for (int slide = 0; slide < slides; ++slide) {
            one_cold_start(board, *table, divide, slide, slides);
        }
    }
    board.end();
}

void cal_fail(Scoreboard& board, const Table& table) {
    board.begin("cal_fail",
                "targets beyond both ends of the DCO end in cal_fail with the filter off, and so does a clk_fb "
                "that stops during the search");
    const DcoCurve curve(table);

    // Put N x 50 MHz 10% beyond the table's slowest and fastest codes
    struct Unreachable {
        const char* name;
        int divide;
        double scale;
        int band;
    };
    const Unreachable cases[] = {
        {"too slow", 15, 0.9 * 15 * reference_hz / curve.frequency(63, 63), 63},
        {"too fast", 9, 1.1 * 9 * reference_hz / curve.frequency(0, 0), 0},
    };
    for (const Unreachable& each : cases) {
        const std::string label = format("%s, N %d, DCO scaled by %.3f", each.name, each.divide, each.scale);
        Rig rig(table, 1, 1);
        NodeSetup setup;
        setup.frequency_scale = each.scale;
        rig.mesh().set_node(0, setup);
        const StartRun run = follow_start(rig, each.divide, cold_budget);
        const Search search = judge_search(board, label, run.windows(), curve, each.scale, each.divide);
        board.check(search.traced && search.fail_expected && search.band == each.band,
                    label + format(": the search ends at code %d with the count on the wrong side", each.band));
        board.check(run.cal_fail >= 0,
                    label + (run.cal_fail >= 0 ? format(": cal_fail rose %ld cycles after the restart",
                                                        run.cal_fail - run.restart)
                                               : ": cal_fail did not rise"));
        judge_states(board, label, run.states, {0, 1, 2, 3, 7}, {2, 7});
        if (run.cal_fail < 0) {
            continue;
        }

        // Watch the enables and CODES with the filter off
        long changes = 0;
        rig.on_evaluate = [&](const Evaluation& evaluation) {
            changes += evaluation.after.coarse_en != evaluation.before.coarse_en ||
                       evaluation.after.fine_en != evaluation.before.fine_en;
        };
        const unsigned status = rig.read(0, reg_status);
        const unsigned codes_before = rig.read(0, reg_codes);
        bool locked = false;
        rig.run_until(512, [&] {
            locked = locked || rig.mesh().outputs(0).locked;
            return false;
        });
        const unsigned codes_after = rig.read(0, reg_codes);
        rig.on_evaluate = nullptr;
        const unsigned wanted = (unsigned(each.band) << 8) | 32u;
        board.check(((status >> 4) & 15u) == 7 && (status & status_cal_fail) && !(status & status_locked),
                    label + format(": STATUS 0x%04x shows state 7, cal_fail and no lock", status));
        board.check(changes == 0 && codes_before == wanted && codes_after == wanted && !locked,
                    label + format(": filter off for 512 cycles, %ld enable changes, CODES 0x%04x then 0x%04x "
                                   "(coarse %d, fine 32 wanted), locked %d",
                                   changes, codes_before, codes_after, each.band, int(locked)));
    }

    // Stop clk_fb during the third search window: the next code load is never acknowledged
    {
        const std::string label = "clk_fb stopped in the search, N 12";
        Rig rig(table, 1, 1);
        rig.queue(0, reg_div, 12);
        rig.queue(0, reg_ctrl, control_word(true, true, mode_reference, false, true));
        rig.drain();
        rig.run(600);
        rig.mesh().halt(0);
        const long halted = rig.cycle();

        // The window in progress ends within 256 + 17 cycles, and the load after it times out after 64
        const long bound = search_length + 17 + 64 + 8;
        const bool failed = rig.run_until(bound, [&] { return rig.mesh().outputs(0).cal_fail; });
        const unsigned status = rig.read(0, reg_status);
        board.check(failed, label + (failed ? format(": cal_fail rose %ld cycles after the stop, bound %ld",
                                                     rig.cycle() - halted, bound)
                                            : format(": cal_fail did not rise within %ld cycles", bound)));
        board.check(((status >> 4) & 15u) == 7 && !(status & status_locked),
                    label + format(": STATUS 0x%04x shows state 7 and no lock", status));
    }
    board.end();
}

}  // namespace zebrel::logic_bench
