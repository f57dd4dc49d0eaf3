# Zebrel model fit, detector channel

import os
import re
from pathlib import Path

from dco import merged_cells
from zebrel_bench import SPICE, BenchError, crossings, fill, figure, read_columns, say, value_at, wrap

DECK = Path(__file__).resolve().parent / "detector.spice"
LOOP = Path(__file__).resolve().parents[1] / "loop"
LOGIC_LOADS = LOOP / "loads.spice"
LOGIC_FLOPS = LOOP / "logic_flops.spice"
EDGE = 100e-12

# Detector sweep, in ps of b after a at the sources
# The thresholds are placed on a grid of NEAR_ZERO and every COARSE_SPACING out to COARSE_REACH,
# refined inside each bracket by ARBITER_REFINE or THRESHOLD_REFINE points. The sweep measures only
# the grid points that decide a bracket: every second grid point first, then the grid points
# inside each bracket, then the refining points by halves.
NEAR_ZERO = (-20, -15, -10, -5, 0, 5, 10, 15, 20)
COARSE_SPACING = 24
COARSE_REACH = 672
FIRST_STRIDE = 2
ARBITER_REFINE = 4
# More points on the first count, which sets the detector's gain near lock
THRESHOLD_REFINE = {1: 5}
THRESHOLD_REFINE_OTHERS = 2

# The reset of the logic's flops, released at 1.1 ns, rings vdd for about 10 ns, so the first
# comparison starts after that, and vdd's level there is the one that every later gap returns to.
FIRST_COMPARISON = 12e-9

# Comparison timing, hold after the later rise and clearing time after the later fall
# The first run takes a guess for each locked corner, about a third above what the detector needs
# and the supply's ringing asks, and ss's for any other corner, such as a crossing. The later runs
# take the settling and clearing times that the first one measured, with a margin.
FIRST_TIMING = {"tt": (2.3e-9, 7.5e-9), "ss": (3.0e-9, 8.0e-9), "ff": (1.8e-9, 8.0e-9)}
TIMING_SHARE = 1.15
TIMING_EXTRA = 150e-12
READ_GUARD = 0.2e-9
CLEAR_LEVEL = 0.1
LINE_END = "xdet.xtdc.tap7"
# The logic's clock charge rings vdd, decaying with a time constant near 2 ns (twice 1 nH over 1 ohm).
# In the loop the last edge before a comparison lies half a clk_fb cycle back, so vdd must be back
# within this band of its level before the first comparison when the next comparison starts. 5 mV
# moves the TDC's delays by an estimated 0.2%, well inside the fit's brackets.
SUPPLY_BAND = 5e-3
WIDE_MARGIN = 150e-12
INPUTS = ("clk_fb", "ref_clk", "det_a", "det_b")
OUTPUTS = ("bb", *(f"t{k}" for k in range(8)), "toggle")

# Link estimate until zebrel_node exists
# A clk_fb driver like the retime's output stage into about 300 um of met2 between tiles gives
# about 80 ps. The 2 ps sigma stands for the mismatch of that driver and wire against the copy
# on the channel's own input.
LINK_DELAY_S = 80e-12
LINK_MISMATCH_SIGMA_S = 2e-12


def kit_netlist():
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise BenchError(f"no standard cell netlist at {library}")
    return library


def copied_cells(library, text, cells):
    """The subcircuits cells of the kit's netlist, copied so that a run need not read the whole netlist.

    The kit's whole netlist takes about 5 s of CPU to read, in every run that includes it."""
    found = []
    for cell in cells:
        begin = text.find(f".subckt {cell} ")
        end = text.find(".ends", begin)
        if begin < 0 or end < 0:
            raise BenchError(f"{library} has no subcircuit {cell}")
        found.append(text[begin:end + len(".ends")])
    return "\n".join([f"* Cells copied from {library} by bench/model/fit", *found, ""])


def logic_files():
    """The loop's logic loads and flop counts, with the kit cells that they name."""
    library = kit_netlist()
    text = library.read_text()
    named = set(re.findall(r"\bsky130_fd_sc_hd__\w+", LOGIC_LOADS.read_text()))
    merged = sorted(cell.removesuffix("_merged") for cell in named if cell.endswith("_merged"))
    plain = sorted(cell for cell in named if not cell.endswith("_merged"))
    return {"logic_loads.spice": LOGIC_LOADS, "logic_flops.spice": LOGIC_FLOPS,
            "kit_cells.spice": copied_cells(library, text, plain),
            "logic_cells.spice": f"* Kit cells copied from {library} by bench/model/fit\n" + merged_cells(text, merged)}


def clock_source(label, pulses):
    """A source with one pulse (rise, high time) after another, with 100 ps edges."""
    points = ["0 0"]
    for rise, high in pulses:
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}", f"{rise + high:.6e} {{vdd}}",
                   f"{rise + high + EDGE:.6e} 0"]
    return wrap(f"v{label} {label}_source 0 pwl(" + " ".join(points) + ")")


def split_step(points):
    """Where a step lies among points (x, beyond): the middle of the interval with fewest misreads."""
    points = sorted(points)
    cuts = [(a[0] + b[0]) / 2 for a, b in zip(points, points[1:])]
    scores = [sum(1 for x, beyond in points if beyond != (x > cut)) for cut in cuts]
    if not cuts:
        raise BenchError("fewer than two points around a step")
    least = min(scores)
    chosen = [k for k, score in enumerate(scores) if score == least]
    if all(beyond for _, beyond in points) or not any(beyond for _, beyond in points):
        raise BenchError("the step is not bracketed by the points")
    lower, upper = points[chosen[0]][0], points[chosen[-1] + 1][0]
    return (lower + upper) / 2, lower, upper, least


def mean(values):
    values = list(values)
    if not values:
        raise BenchError("nothing to average")
    return sum(values) / len(values)


def comparisons(delays, hold, clear):
    """Source timing of each comparison: a rises, b rises, both stay high until hold after the later
    rise, and the next comparison starts clear after the later fall."""
    timing, free = [], FIRST_COMPARISON
    for delay in delays:
        rise_a, rise_b = free + max(-delay, 0), free + max(delay, 0)
        high = abs(delay) + hold
        following = free + 2 * abs(delay) + hold + clear
        timing.append({"delay": delay, "a": rise_a, "b": rise_b, "high": high, "begin": free,
                       "later_fall": max(rise_a, rise_b) + high, "end": following})
        free = following
    return timing


def order(delays):
    """Each side from its widest delay in to zero, so each comparison follows a slightly wider one of its
    sign, as during pull-in."""
    return sorted(d for d in delays if d < 0) + sorted((d for d in delays if d >= 0), reverse=True)


def grid():
    reach = COARSE_REACH // COARSE_SPACING
    return sorted({*NEAR_ZERO, *(k * COARSE_SPACING for k in range(-reach, reach + 1))})


def side(rows, sign, level):
    points = [(abs(row["source"]), row["m"] >= level) for row in rows if sign * row["source"] > 0]
    if not any(beyond for _, beyond in points):
        raise BenchError(f"count {level} is never reached on the {'+' if sign > 0 else '-'} side")
    return points


def steps(rows, a_leads):
    """Each step that the tables place, as (points, sign): the arbiter's, and each count on both sides."""
    found = {"arbiter": ([(row["source"], row["bb"] == a_leads) for row in rows], 1)}
    for sign in (1, -1):
        for level in range(1, 9):
            found[(sign, level)] = (side(rows, sign, level), sign)
    return found


def bb_when_a_leads(rows):
    wide = {row["bb"] for row in rows if row["source"] > WIDE_MARGIN}
    opposite = {row["bb"] for row in rows if row["source"] < -WIDE_MARGIN}
    if len(wide) != 1 or opposite != {1 - min(wide)}:
        raise BenchError(f"bb does not follow the sign of wide delays (a leads: {sorted(wide)}, b leads: {sorted(opposite)})")
    return min(wide)


class DetectorFit:
    def __init__(self, corner, simulate):
        self.corner, self.simulate = corner, simulate
        self.vdd = corner.vdd
        self.files = {"zebrel_detector.spice": SPICE / "zebrel_detector.spice", **logic_files()}

    def run(self, name, timing):
        """The readings of each comparison of one run."""
        say(f"{name}: {len(timing)} comparisons in {timing[-1]['end'] * 1e9:.0f} ns")
        values = {"PASS": name, "STOP": f"{timing[-1]['end']:.6e}",
                  "SOURCE_A": clock_source("a", [(each["a"], each["high"]) for each in timing]),
                  "SOURCE_B": clock_source("b", [(each["b"], each["high"]) for each in timing])}
        path = self.simulate(name, lambda step: fill(DECK, STEP=f"{step:.5e}", **values), self.files)
        nets = (*INPUTS, *OUTPUTS)
        times, *columns = read_columns(path, *(f"v({net})" for net in (*nets, LINE_END, "vdd")))
        waves = dict(zip((*nets, "line_end", "vdd"), columns))
        rest = value_at(times, waves["vdd"], FIRST_COMPARISON - READ_GUARD)
        outside = [t for t, level in zip(times, waves["vdd"]) if abs(level - rest) > SUPPLY_BAND]
        edges = {net: crossings(times, waves[net], self.vdd / 2) for net in nets}
        line_low = [t for t, sense in crossings(times, waves["line_end"], CLEAR_LEVEL * self.vdd) if sense < 0]

        # Read each comparison just before the next one starts
        rows = []
        for k, each in enumerate(timing):
            begin, end = each["begin"] - 0.1e-9, each["end"]
            at = {}
            for net in INPUTS:
                found = [t for t, sense in edges[net] if sense > 0 and begin <= t <= end]
                if len(found) != 1:
                    raise BenchError(f"{name} comparison {k}: {len(found)} rising edges on {net}")
                at[net] = found[0]
            later = max(at["det_a"], at["det_b"])
            bits = {}
            for output in OUTPUTS:
                level = value_at(times, waves[output], end - READ_GUARD)
                if 0.1 * self.vdd < level < 0.9 * self.vdd:
                    raise BenchError(f"{name} comparison {k}: {output} at {level:.3f} V when read")
                bits[output] = int(level > self.vdd / 2)
            changes = [t for output in OUTPUTS for t, _ in edges[output] if later - 0.2e-9 < t < end]
            fall = min((t for net in ("det_a", "det_b") for t, sense in edges[net] if sense < 0 and t > later), default=end)
            cleared = [t for t in line_low if each["later_fall"] < t < end]
            thermometer = [bits[f"t{j}"] for j in range(8)]
            unsettled = [t for t in outside if each["later_fall"] < t < end]
            rows.append({
                "source": each["delay"], "net": at["ref_clk"] - at["clk_fb"],
                "mux_a": at["det_a"] - at["clk_fb"], "mux_b": at["det_b"] - at["ref_clk"],
                "bb": bits["bb"], "m": sum(thermometer), "toggle": bits["toggle"],
                "bubble": thermometer != sorted(thermometer, reverse=True),
                "settle": max(changes) - later if changes else 0.0, "late": any(t > fall for t in changes),
                "clear": cleared[-1] - each["later_fall"] if cleared else None,
                "line_end": value_at(times, waves["line_end"], end - READ_GUARD),
                "quiet": (unsettled[-1] if unsettled else each["later_fall"]) - each["later_fall"],
                "quiet_late": bool(unsettled) and unsettled[-1] > end - READ_GUARD,
            })
        for k, row in enumerate(rows):
            if k > 0 and row["toggle"] == rows[k - 1]["toggle"]:
                raise BenchError(f"{name} comparison {k}: toggle did not flip")
            if row["late"]:
                raise BenchError(f"{name} comparison {k}: an output changed after an input fell, "
                                 "so the inputs fell too early here")

            # Check the line end, since a line that has not cleared makes the next count too high
            if row["line_end"] > CLEAR_LEVEL * self.vdd:
                raise BenchError(f"{name} comparison {k}: the TDC line end at {row['line_end']:.3f} V before "
                                 "the next comparison, so the comparisons follow too closely here")

            # Check vdd, since the charge of the last edges must not ring into the next comparison
            if row["quiet_late"]:
                raise BenchError(f"{name} comparison {k}: vdd still more than {SUPPLY_BAND * 1e3:.0f} mV off its level "
                                 f"{row['quiet'] * 1e9:.3f} ns after the later fall, so the comparisons follow too "
                                 "closely here")
        return rows

    def first(self, corner):
        """Every second grid point on each side of zero, and the timing that the later runs take."""
        points = grid()
        zero = points.index(0)
        first = [points[k] for k in range(len(points)) if (k - zero) % FIRST_STRIDE == 0]
        hold, gap = FIRST_TIMING.get(corner, FIRST_TIMING["ss"])
        rows = self.run("detector_first", comparisons(order([delay * 1e-12 for delay in first]), hold, gap))
        if any(row["clear"] is None for row in rows):
            raise BenchError("detector_first: the TDC line end did not fall after a comparison")
        valid = max(row["settle"] for row in rows)
        clear = max(row["clear"] for row in rows)
        quiet = max(row["quiet"] for row in rows)
        hold, gap = (TIMING_SHARE * value + TIMING_EXTRA for value in (valid, max(clear, quiet)))
        say(f"detector_first: outputs settled {valid * 1e9:.3f} ns after the later edge, the line cleared "
            f"{clear * 1e9:.3f} ns and vdd came within {SUPPLY_BAND * 1e3:.0f} mV {quiet * 1e9:.3f} ns after the "
            f"later fall, so the next runs hold {hold * 1e9:.3f} ns and leave {gap * 1e9:.3f} ns")
        return rows, hold, gap

    def inside_grid(self, rows, a_leads, hold, gap):
        """The grid points inside the brackets of the first run."""
        done = {row["source"] for row in rows}
        delays = set()
        for points, sign in steps(rows, a_leads).values():
            _, lower, upper, _ = split_step(points)
            delays |= {delay * 1e-12 for delay in grid() if lower < sign * delay * 1e-12 < upper}
        if not delays - done:
            return []
        return self.run("detector_grid", comparisons(order(delays - done), hold, gap))

    @staticmethod
    def refining_points(rows, a_leads):
        """The refining points of every step, inside its bracket on the grid."""
        found = {}
        for name, (points, sign) in steps(rows, a_leads).items():
            _, lower, upper, _ = split_step(points)
            count = ARBITER_REFINE if name == "arbiter" else THRESHOLD_REFINE.get(name[1], THRESHOLD_REFINE_OTHERS)
            found[name] = [sign * (lower + (upper - lower) * j / (count + 1)) for j in range(1, count + 1)]
        return found

    def refine(self, name, rows, a_leads, candidates, hold, gap, middle):
        """Measure the middle refining point of each bracket, or every one left inside it."""
        done = {row["source"] for row in rows}
        delays = set()
        for step, (points, sign) in steps(rows, a_leads).items():
            _, lower, upper, _ = split_step(points)
            inside = [delay for delay in candidates[step] if lower < sign * delay < upper and delay not in done]
            if inside:
                delays |= {inside[len(inside) // 2]} if middle else set(inside)
        if not delays:
            return []
        return self.run(name, comparisons(order(delays), hold, gap))

    def chain(self, corner):
        rows, hold, gap = self.first(corner)
        a_leads = bb_when_a_leads(rows)
        rows += self.inside_grid(rows, a_leads, hold, gap)
        candidates = self.refining_points(rows, a_leads)
        rows += self.refine("detector_halves", rows, a_leads, candidates, hold, gap, middle=True)
        rows += self.refine("detector_rest", rows, a_leads, candidates, hold, gap, middle=False)
        self.keep(rows)
        return rows, a_leads

    def keep(self, rows):
        path = self.corner.folder / "detector.csv"
        with open(path, "w") as handle:
            handle.write("source_delay_s,input_delay_s,bb,count,toggle,settle_s\n")
            for row in sorted(rows, key=lambda row: row["source"]):
                handle.write(f"{row['source']:.4e},{row['net']:.4e},{row['bb']},{row['m']},{row['toggle']},{row['settle']:.4e}\n")
        say(f"detector comparisons in {path}")


def records(rows, a_leads):
    """Table records and figures of the detector, every delay referred to the mux inputs."""
    skew = mean(row["net"] - row["source"] for row in rows)
    mux_a = mean(row["mux_a"] for row in rows)
    mux_b = mean(row["mux_b"] for row in rows)
    figure("mux_delay_ps", round((mux_a + mux_b) / 2 * 1e12, 2))
    figure("mux_delay_mismatch_ps", round((mux_b - mux_a) * 1e12, 3))
    figure("input_skew_ps", round(skew * 1e12, 3))
    found = [f"mux_delay_s {(mux_a + mux_b) / 2:.4e}  # a side {mux_a:.4e}, b side {mux_b:.4e}"]

    # Arbiter
    switch, lower, upper, misreads = split_step([(row["source"], row["bb"] == a_leads) for row in rows])
    figure("arbiter_switch_ps", round((switch + skew) * 1e12, 3))
    figure("arbiter_bracket_ps", round((upper - lower) * 1e12, 3))
    figure("arbiter_misreads", misreads)
    figure("arbiter_bb_when_a_leads", a_leads)
    found.append(f"arbiter_switch_s {switch + skew:.4e}  # t_b - t_a at the mux inputs")
    found.append(f"arbiter_bb_when_a_leads {a_leads}")

    # TDC thresholds on both sides
    misread_total = 0
    for sign, name in ((1, "plus"), (-1, "minus")):
        for level in range(1, 9):
            value, _, _, misreads = split_step(side(rows, sign, level))
            misread_total += misreads
            threshold = value + sign * skew
            figure(f"tdc_{name}_k{level}_ps", round(threshold * 1e12, 2))
            found.append(f"tdc_threshold_s {'+' if sign > 0 else '-'} {level} {threshold:.4e}")
    figure("tdc_misreads", misread_total)
    figure("tdc_bubbles", sum(row["bubble"] for row in rows))

    # Output timing
    valid = max(row["settle"] for row in rows)
    figure("detector_valid_ps", round(valid * 1e12, 1))
    found.append(f"detector_valid_s {valid:.4e}  # bb, tdc and toggle settled after the later input edge")

    # Link estimate
    figure("link_delay_ps", round(LINK_DELAY_S * 1e12, 2))
    figure("link_mismatch_sigma_ps", round(LINK_MISMATCH_SIGMA_S * 1e12, 2))
    found.append(f"link_delay_s {LINK_DELAY_S:.4e}  # estimate until zebrel_node exists: a clk_fb driver and 300 um of wire")
    found.append(f"link_mismatch_sigma_s {LINK_MISMATCH_SIGMA_S:.4e}  # estimate until zebrel_node exists")
    return found
