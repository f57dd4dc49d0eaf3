# Zebrel closed loop at one corner

import csv
import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from dco import check_merged, merge_watch, merged_cells, merged_dco  # noqa: E402
from zebrel_bench import (ROOT, SPICE, BenchError, counted, figure, fill, measures, printed,  # noqa: E402
                          read_columns, rising_edges, say, wrap)

HERE = Path(__file__).resolve().parent
LOOP_DECK = HERE / "loop.spice"
LOGIC_LOADS = HERE / "loads.spice"
LOGIC_FLOPS = HERE / "logic_flops.spice"
STANDIN = HERE / "standin.spice"
COSIM = HERE / "cosim"
MEASURE_TOOL = ROOT / "build" / "bin" / "zebrel-measure"
MODEL_TOOL = ROOT / "build" / "bin" / "zebrel-model"
MODEL_FIT = ROOT / "bench" / "model" / "fit"
PARENTS = ("zebrel_divider", "zebrel_detector", "zebrel_core")
UNITS = 63
REF_HZ = 50e6
EDGE = 3e-9
STEP = 30e-12
RELTOL = 2e-3

# Reference placement
# The reference starts FIRST_DELAY into the run, and the run stops half a nanosecond after the end
# of its fall in cycle PLACE_CYCLES, near 104 ns, to move it into place. The logic counts its first
# comparison near 117 ns at every corner, and the bench checks that this reads the placed reference.
FIRST_DELAY = 10e-9
PLACE_CYCLES = 4
PLACE_AFTER_FALL = 0.5e-9
PLACE_LEAD = 1e-9

# Step run: pairs of the model comparison and of the count check
TRAJECTORY_PAIRS = 40
COUNT_PAIRS = 10
# Cycles run past the last trajectory pair, since the first counted comparison can come one or two
# cycles later than the usual one when the placement lengthens a reference cycle
SPARE_CYCLES = 3
# The step run keeps the fine units within this many codes of the preset apart and merges the
# others that share their nets and level. A 300 ps step moves the fine code by 3 to 6 codes, and the run fails
# if a merged unit's enables part at any time.
STEP_APART = 12
# The logic holds every enable low through the operating point, and the preset codes reach the DCO
# one d_cosim delay later, so an enable that falls before this time is not the filter's.
CODES_SETTLED = 5e-9

# Stand-ins of the settling run
# Edge of the tree, which only stand-ins read
SETTLE_EDGE = 2e-12
# Bridge delays inside the stand-ins. The buffer's output edge adds half its own, and the retime
# reads that edge at its end and adds 1 ps, and 20 ps for its clock inverter.
BUFFER_BRIDGES = SETTLE_EDGE / 2
RETIME_BRIDGES = SETTLE_EDGE / 2 + 1e-12 + 20e-12

# Settling run
# It starts at the loop's lock point, under half the first TDC threshold off, so the detector reads
# e = +-1 from the first comparison. The loop settles from there in about 10 cycles (0.2 us), and
# the window starts 0.4 us into the run, 0.28 us after the placement. The window is as long as the
# whole run's and the one that the settling test's bounds were set for, because the limit cycle
# wanders: in the whole transistor run at tt, windows of 0.8 us read 31.4 to 38.8 ps of it against
# 38.8 ps over 1.5 us.
SETTLE_START_ERROR = 20e-12
SETTLE_START_TOLERANCE = 15e-12
SETTLE_WINDOW = 1.5e-6
SETTLE_STOP = 1.9e-6
# The fine code must stay within one code below and two above its preset integer code through the
# run. Within the first TDC threshold Kp e moves it by at most half a code at the largest gain
# scale, while a comparison before the placement, where the reference lay nanoseconds off, would
# saturate the detector and move it by 2.6 codes at the least.
SETTLE_REACH = 2
# Allowance for reading one edge, interpolated between time points 25 to 30 ps apart around it.
# A cubic through four points moved the detector input crossings of the tt settling run by at
# most 0.7 ps against the straight line.
EDGE_READING = 1e-12
SAVE = ["v(clk_out)", "v(xcore.det_a)", "v(xcore.det_b)"]
# Each run prints the peak-to-peak ripple of both supply pins over its last 0.4 us
SUPPLY_PINS = ("vdd", "vdd_dco")
SUPPLY_WINDOW = 0.4e-6
# The logic reads the detector at the falling edge of clk_fb
DETECTOR = ["v(clk_fb)", "v(ref_clk)", "v(bb)", *[f"v(t{k})" for k in range(8)]]

# Logic ports in the order of the d_cosim wrapper. The register bus and mesh_locked stay low,
# because the loop runs from the reset values, which the build sets for the warm start. Of the
# outputs beyond the DCO and divider controls only the status flags are bridged back, to be saved.
LOGIC_INPUTS = ["rst_n", "ref_clk", "clk_fb", "clk_half", "bb", "toggle", *[f"t{k}" for k in range(8)], *["low"] * 22]
LOGIC_FLAGS = ["locked", "lol", "cal_fail", "bad_write"]
LOGIC_OUTPUTS = [*[f"{group}{k}" for group in ("cen", "cenb", "fen", "fenb") for k in range(UNITS)], "p0", "p1", "p2",
                 "dco_en", "ref_node", *LOGIC_FLAGS, *[f"rdata{k}" for k in range(16)]]
LOGIC_DRIVEN = 257
FLAGS = [f"v({name})" for name in LOGIC_FLAGS]


# The step and settling runs go in two threads, and the sign-off command reads their figures from
# one stream with their progress lines, so every line leaves whole under one lock.
OUTPUT = threading.Lock()


def show(name, value):
    with OUTPUT:
        figure(name, value)


def tell(text):
    with OUTPUT:
        say(text)


def tool_figures(text, source):
    """The numeric figures of a tool's output, which must hold nothing but name = value lines."""
    values = {name: number for name, number, _ in printed(text, source) if number is not None}
    if not values:
        raise BenchError(f"{source} printed no figure")
    return values


def wanted(values, source, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source} printed no {' '.join(missing)}")
    return [values[name] for name in names]


def echo(values, prefix, *names):
    """Print the named figures under the run's prefix."""
    for name in names or values:
        show(f"{prefix}_{name}", values[name])


def read_tables(path):
    """The records of a model tables file, each key with the list of its records' values."""
    records = {}
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        words = line.split("#")[0].split()
        if words:
            records.setdefault(words[0], []).append((number, words[1:]))
    return records


def table_numbers(path, records, key, count):
    """The values of every record of key, as numbers, each record with count of them."""
    if key not in records:
        raise BenchError(f"{path} has no {key} record")
    rows = []
    for number, values in records[key]:
        try:
            row = [float(value) for value in values]
        except ValueError:
            row = []
        if len(row) != count or len(values) != count:
            raise BenchError(f"{path}: line {number}: {key} needs {count} numbers")
        rows.append(row)
    return rows


def check_wrapper(inputs, outputs):
    """Compare the vector widths with the positions listed at the top of the wrapper."""
    text = (COSIM / "zebrel_cosim.sv").read_text()
    found = re.search(r"input vector:(.*?)Output vector:(.*?)\n(?!//)", text, re.S)
    if not found:
        raise BenchError(f"{COSIM / 'zebrel_cosim.sv'} lists no input and output positions at its top")
    widths = [max(int(number) for number in re.findall(r"\b(\d+)\b", part)) + 1 for part in found.groups()]
    if widths != [inputs, outputs]:
        raise BenchError(f"the wrapper lists {widths[0]} inputs and {widths[1]} outputs, the deck has {inputs} and {outputs}")


class Loop:
    """One node's closed loop at the corner that the sign-off command hands the bench, and N."""

    def __init__(self, corner, divide):
        self.corner, self.divide = corner, divide
        self.vdd = corner.vdd
        self.target = divide * REF_HZ
        self.kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        if not self.kit.is_file():
            raise BenchError(f"{self.kit} does not exist (is PDK_ROOT set?)")
        cells = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)_merged\b", LOGIC_LOADS.read_text())))
        self.logic_cells = f"* Kit cells copied from {self.kit} by bench/loop/closed_loop.py\n" + \
            merged_cells(self.kit.read_text(), cells)
        self.runs_cpu = 0.0
        self.runs_lock = threading.Lock()

    @staticmethod
    def describe_supply():
        """Say which supplies the run's figures come from, with the logic's flop counts."""
        counts = {name: int(value) for name, value in re.findall(r"(?m)^\.param (flops_\w+)=(\d+)$", LOGIC_FLOPS.read_text())}
        rise, fall, reference = wanted(counts, str(LOGIC_FLOPS), "flops_clk_fb_rise", "flops_clk_fb_fall",
                                       "flops_ref_clk_rise")
        with OUTPUT:
            print(f"supply: vdd and vdd_dco each through its own 1 ohm and 1 nH, and vdd draws the clock charge of the "
                  f"logic's {rise + fall} clk_fb and {reference} ref_clk flops", flush=True)
        show("supply_pins", len(SUPPLY_PINS))
        show("logic_flops_clk_fb", rise + fall)
        show("logic_flops_ref_clk", reference)

    # Model tables from this corner's own block runs
    def fit(self):
        folder = self.corner.folder / "model"
        folder.mkdir(exist_ok=True)
        tell(f"fitting the model tables around {self.target / 1e6:.0f} MHz")
        tables, output, errors = folder / "tables.txt", folder / "fit.out", folder / "fit.err"
        code, cpu, wall = counted([sys.executable, str(MODEL_FIT), "--output", str(tables), "--divide", str(self.divide)],
                                  ROOT, output, errors, env={**os.environ, "SIGNOFF_DIR": str(folder)})
        if code != 0 or not tables.is_file():
            raise BenchError(f"the model fit failed; see {errors}")
        show("fit_cpu_s", round(cpu, 1))
        show("fit_wall_s", round(wall, 1))
        values = tool_figures(output.read_text(), "the model fit")
        coarse, fine, step = wanted(values, "the model fit", "band_target", "fine_target", "fine_step_mhz")
        if not 4 <= fine <= 59:
            raise BenchError(f"the fit's fine code {fine:.3f} for {self.target / 1e6:.0f} MHz lies too near an end "
                             f"of band {coarse:.0f}")
        show("fit_coarse", int(coarse))
        show("fit_fine", fine)
        show("fit_fine_step_mhz", step)
        return tables, {"coarse": int(coarse), "fine": fine, "fine_step": step * 1e6, "figures": values}

    def model(self, scenario, tables, *arguments):
        """Figures of one model scenario at this N."""
        if not MODEL_TOOL.is_file():
            raise BenchError(f"{MODEL_TOOL} is missing (make build)")
        folder = self.corner.folder / "model"
        log = folder / f"{scenario}.log"
        done = subprocess.run([str(MODEL_TOOL), scenario, "--table", str(tables), *arguments], capture_output=True,
                              text=True)
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"zebrel-model {scenario} failed; see {log}")
        return tool_figures(done.stdout, f"zebrel-model {scenario}")

    def register(self, tables):
        """Register 11 as the node's own cold start measures it at this corner and N, from the model."""
        word, = wanted(self.model("calibrate", tables, "--divide", str(self.divide)), "zebrel-model calibrate",
                       "calibrate_register11")
        show("warm_register_11", int(word))
        return int(word)

    def worst_fraction(self, tables):
        """The integrator fraction of the worst limit cycle of the model's sweep at this N, and the sweep's figures."""
        prefix = f"sweep_N{self.divide}"
        values = self.model("sweep", tables, "--sweep-divide", str(self.divide))
        fraction, pp, mean = wanted(values, "zebrel-model sweep", f"{prefix}_fraction", f"{prefix}_pp_ps",
                                    f"{prefix}_mean_ps")
        show("sweep_fraction", fraction)
        show("sweep_pp_ps", pp)
        show("sweep_mean_ps", mean)
        return fraction

    # Logic through d_cosim
    def build_logic(self, name, coarse, preset, register):
        folder = self.corner.folder / name
        folder.mkdir(exist_ok=True)
        tell(f"building the {name} logic with coarse {coarse}, fine {preset}/1024 and register 11 0x{register:04x}")
        output, errors = folder / "build.out", folder / "build.err"
        code, _, _ = counted(["sh", str(COSIM / "build.sh"), str(folder), str(coarse), str(preset), str(self.divide),
                              "0", "1", str(register)], ROOT, output, errors)
        library = folder / "zebrel_cosim.so"
        if code != 0 or not library.is_file():
            raise BenchError(f"the logic did not build; see {errors}")
        return library

    @staticmethod
    def logic():
        """Bridges and drivers between the deck and the logic, in the wrapper's port order."""
        check_wrapper(len(LOGIC_INPUTS), len(LOGIC_OUTPUTS))
        inputs = [name for name in LOGIC_INPUTS if name != "low"]
        driven = LOGIC_OUTPUTS[:LOGIC_DRIVEN]
        flags = LOGIC_OUTPUTS[LOGIC_DRIVEN:LOGIC_DRIVEN + len(LOGIC_FLAGS)]
        return "\n".join([
            wrap("aread [" + " ".join(inputs) + "] [" + " ".join(f"{n}_d" for n in inputs) + "] to_logic"),
            wrap("alogic [" + " ".join(f"{n}_d" for n in LOGIC_INPUTS) + "] [" + " ".join(f"{n}_q" for n in LOGIC_OUTPUTS)
                 + "] logic"),
            *[f"awrite_{n} [{n}_q] [{n}_logic] from_logic" for n in driven],
            *[f"xdrive_{n} {n}_logic {n} zebrel_drive" for n in driven],
            *[f"awrite_{n} [{n}_q] [{n}] from_logic" for n in flags],
        ])

    # Stand-ins of the settling run
    def standins(self, tables, coarse, fine, run):
        """The stand-in file with the oscillator, buffer, divider and retime fitted from the model tables.

        The oscillator is linear in the enabled units around the presets. Its fine slope comes from
        the two points of the preset band around the preset code, and its coarse slope from the
        nearest measured bands below and above, at fine 0 and 63. Returns the stand-ins' text and
        the oscillator's frequency at the presets."""
        records = read_tables(tables)
        points = {(int(c), int(f)): hz for c, f, hz in table_numbers(tables, records, "dco_point", 3)}

        # Place the preset in its band
        band = sorted((f, hz) for (c, f), hz in points.items() if c == coarse)
        below = [point for point in band if point[0] <= fine]
        above = [point for point in band if point[0] > fine]
        if not below or not above:
            raise BenchError(f"{tables} has no dco_point of band {coarse} on both sides of fine code {fine:.3f}")
        (low_fine, low_hz), (high_fine, high_hz) = below[-1], above[0]
        fine_step = (high_hz - low_hz) / (high_fine - low_fine)
        preset_hz = low_hz + fine_step * (fine - low_fine)

        # Take the coarse step from the measured bands on either side
        measured = sorted({c for c, f in points if (c, 0) in points and (c, UNITS) in points})
        lower = [c for c in measured if c < coarse]
        upper = [c for c in measured if c > coarse]
        if not lower or not upper:
            raise BenchError(f"{tables} has no band measured at fine 0 and 63 on both sides of band {coarse}")
        lower, upper = lower[-1], upper[0]
        coarse_step = sum(points[(upper, f)] - points[(lower, f)] for f in (0, UNITS)) / 2 / (upper - lower)
        base = preset_hz - coarse_step * coarse - fine_step * fine
        if base <= 0:
            raise BenchError(f"the stand-in oscillator's base frequency {base / 1e6:.1f} MHz is not positive")

        # Delays and the divider's high phase
        tree = table_numbers(tables, records, "tree_delay_s", 1)[0][0]
        divider = table_numbers(tables, records, "divider_delay_s", 1)[0][0]
        phases = {int(n): (int(high), int(low)) for n, high, low in table_numbers(tables, records, "divider_phase", 3)}
        if self.divide not in phases or sum(phases[self.divide]) != self.divide:
            raise BenchError(f"{tables} has no divider_phase record for N = {self.divide} that adds up to N")
        if tree <= BUFFER_BRIDGES or divider <= RETIME_BRIDGES:
            raise BenchError(f"tree delay {tree * 1e12:.1f} ps or divider delay {divider * 1e12:.1f} ps is shorter than "
                             "the stand-in bridges")
        show(f"{run}_standin_preset_mhz", round(preset_hz / 1e6, 5))
        show(f"{run}_standin_coarse_step_mhz", round(coarse_step / 1e6, 4))
        show(f"{run}_standin_fine_step_mhz", round(fine_step / 1e6, 5))
        values = {"standin_f0": f"{base:.9e}", "standin_coarse_step": f"{coarse_step:.9e}",
                  "standin_fine_step": f"{fine_step:.9e}", "standin_divide": self.divide,
                  "standin_high": phases[self.divide][0], "standin_buffer_delay": f"{tree - BUFFER_BRIDGES:.4e}",
                  "standin_retime_delay": f"{divider - RETIME_BRIDGES:.4e}", "standin_edge": f"{SETTLE_EDGE:.1e}"}
        return self.write_standins(values), preset_hz

    @staticmethod
    def write_standins(values):
        """The stand-ins with their parameters set to values, each of which they must hold."""
        lines, written = [], set()
        for line in STANDIN.read_text().split("\n"):
            if line.startswith(".param "):
                pairs = [word.split("=", 1) for word in line.split()[1:]]
                if any(len(pair) != 2 for pair in pairs):
                    raise BenchError(f"{STANDIN}: a .param line is not a list of name=value")
                for pair in pairs:
                    if pair[0] in values:
                        pair[1] = str(values[pair[0]])
                        written.add(pair[0])
                line = ".param " + " ".join(f"{key}={value}" for key, value in pairs)
            lines.append(line)
        missing = sorted(set(values) - written)
        if missing:
            raise BenchError(f"{STANDIN} sets no {' '.join(missing)}")
        return "\n".join(lines)

    # DCO with its static units merged, for the step run
    def merged_oscillator(self, coarse, code, apart):
        """The corner's netlist with the DCO units that hold one level merged, and the save and control
        lines that print how far their enables parted.

        The coarse code holds through the step run and the fine code moves by a few codes, so every
        enable holds its preset level except the fine ones within apart of the preset code."""
        def level(net):
            kind, polarity, k = re.fullmatch(r"([cf])en(b?)(\d+)", net).groups()
            k = int(k)
            if kind == "f" and abs(k - code) <= apart:
                return None
            return (k < (coarse if kind == "c" else code)) != (polarity == "b")

        with OUTPUT:
            cells, ties = merged_dco(self.corner.netlist.read_text(), level, "step run")
        return cells, *merge_watch(ties, lambda net: f"{net}_logic")

    # Deck and run
    def simulate(self, run, library, stop, start_error, save, standins=None, cells=None, period=1 / REF_HZ,
                 step=STEP, reltol=RELTOL, watch="", check=""):
        """One closed-loop run in its own folder, with the reference placed start_error ahead of clk_fb."""
        place_at = FIRST_DELAY + PLACE_CYCLES * period + period / 2 + EDGE + PLACE_AFTER_FALL
        ripple = [f"meas tran {pin}_pp pp v({pin}) from={stop - SUPPLY_WINDOW:.6e} to={stop:.6e}" for pin in SUPPLY_PINS]
        deck = fill(LOOP_DECK, RUN=run, CORNER=self.corner.name, DIVIDE=self.divide, LOGIC=self.logic(),
                    LIBRARY=library, DELAY=f"{FIRST_DELAY:.6e}", EDGE=f"{EDGE:.3e}", HIGH=f"{period / 2 - EDGE:.9e}",
                    PERIOD=f"{period:.9e}", VDD=self.vdd, MIDDLE=self.vdd / 2, PLACE_AT=f"{place_at:.6e}",
                    LEAD=f"{PLACE_LEAD:.3e}", START_ERROR=f"{start_error:.6e}",
                    SAVE=" ".join([*save, *(f"v({pin})" for pin in SUPPLY_PINS)]), STEP=f"{step:.3e}", STOP=f"{stop:.6e}",
                    RELTOL=f"{reltol:g}", WATCH=watch, CHECK="\n".join([check, *ripple]))
        files = {"standin.spice": standins or "* No stand-in in this run\n", "logic_loads.spice": LOGIC_LOADS,
                 "logic_flops.spice": LOGIC_FLOPS, "logic_cells.spice": self.logic_cells, "kit_cells.spice": self.kit,
                 **{f"{parent}.spice": SPICE / f"{parent}.spice" for parent in PARENTS}}
        tell(f"{run} run: {stop * 1e6:.3f} us at N = {self.divide}, reference placed {start_error * 1e12:.0f} ps "
            f"ahead of clk_fb at {place_at * 1e9:.1f} ns")
        usage = {}
        try:
            log = self.corner.run(deck, run, cells, files, usage)
        finally:
            with self.runs_lock:
                self.runs_cpu += usage.get("cpu_s", 0.0)
        if check:
            check_merged(measures(log, "merged_spread_v")["merged_spread_v"], f"{run} run")
        placed = measures(log, "placed_delay", "placed_latency", "placed_clk_period")
        placed["place_at"] = place_at
        tell(f"{run} run done in {usage['wall_s']:.0f} s, reference delay {placed['placed_delay'] * 1e9:.4f} ns")
        show(f"{run}_reference_delay_ns", round(placed["placed_delay"] * 1e9, 4))
        for pin, value in measures(log, *(f"{pin}_pp" for pin in SUPPLY_PINS)).items():
            show(f"{run}_{pin}_mv", round(value * 1e3, 2))
        show(f"{run}_stop_us", round(stop * 1e6, 4))
        show(f"{run}_cpu_s", round(usage["cpu_s"], 1))
        show(f"{run}_wall_s", round(usage["wall_s"], 1))
        return self.corner.folder / run, placed

    @staticmethod
    def response(code, reach=1):
        """The fine enables that change when the fine code leaves c - reach + 1 to c + reach, around c.

        The sigma-delta dithers the preset code c between c and c + 1 until the filter runs, so
        with a reach of 1 the first change that the filter makes raises enable c + 1 or drops
        enable c - 1."""
        if not reach <= code <= UNITS - 1 - reach:
            raise BenchError(f"preset fine code {code} leaves no enable {reach} codes away on both sides")
        return f"v(fen{code + reach})", f"v(fen{code - reach})"

    def fine_changes(self, folder, response):
        """Times at which the fine code left the band of a response, in order."""
        up, down = response
        times, rising, falling = read_columns(folder / "wave.txt", up, down)
        changes = rising_edges(times, rising, self.vdd / 2)
        changes += [t for t in rising_edges(times, [-v for v in falling], -self.vdd / 2) if t > CODES_SETTLED]
        return sorted(changes)

    def first_counted(self, folder, response):
        """A time between the comparison before the first counted one and the first counted one.

        The filter's first change of the fine code out of the dither band comes 2.5 cycles after the
        first counted comparison."""
        changes = self.fine_changes(folder, response)
        if not changes:
            raise BenchError(f"neither {response[0]} rose nor {response[1]} fell in {folder}, so the filter never acted")
        return changes[0] - 3 / REF_HZ

    @staticmethod
    def first_checks(tables, coarse, preset, response):
        """zebrel-measure options of the count, bb and sign checks of the first counted comparisons, read
        at the mux inputs, where the tables give the thresholds."""
        return ["--tables", str(tables), "--coarse", str(coarse), "--fine", f"{preset / 1024:.6f}", "--up-column",
                response[0], "--down-column", response[1], "--count-pairs", str(COUNT_PAIRS), "--tdc-a-column",
                DETECTOR[0], "--tdc-b-column", DETECTOR[1], "--sample-column", DETECTOR[0], "--bb-column", DETECTOR[2],
                "--tdc-columns", ",".join(DETECTOR[3:])]

    @staticmethod
    def check_placed(values, placed, run):
        """Fail unless the first counted pair's reference edge came from the placed reference."""
        edge = values["start_pair_ns"] * 1e-9 - values["start_error_ps"] * 1e-12
        if edge < placed["placed_delay"]:
            raise BenchError(f"the first counted comparison of the {run} run took its reference edge at "
                             f"{edge * 1e9:.3f} ns, before the reference was placed at "
                             f"{placed['placed_delay'] * 1e9:.3f} ns")

    def measure(self, folder, *arguments, reference=REF_HZ):
        if not MEASURE_TOOL.is_file():
            raise BenchError(f"{MEASURE_TOOL} is missing: build it first (make measure-build)")
        done = subprocess.run([str(MEASURE_TOOL), "--file", str(folder / "wave.txt"), "--fref", f"{reference:.9e}",
                               "--vdd", str(self.vdd), "--clk-column", SAVE[0], "--a-column", SAVE[1],
                               "--b-column", SAVE[2], *arguments], capture_output=True, text=True)
        with open(folder / "measure.log", "a") as log:
            log.write(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"measurement of the {folder.name} run failed: " + done.stderr.strip())
        return tool_figures(done.stdout, f"zebrel-measure on the {folder.name} run")

    def logic_flags(self, folder, run):
        """The logic's own status at the end of a run, and when it first asserted locked."""
        times, *flags = read_columns(folder / "wave.txt", *FLAGS)
        for name, values in zip(FLAGS, flags):
            show(f"{run}_logic_{name[2:-1]}", int(values[-1] > self.vdd / 2))
        rises = rising_edges(times, flags[0], self.vdd / 2)
        if rises:
            show(f"{run}_logic_lock_us", round(rises[0] * 1e6, 4))

    def compare_model(self, tables, coarse, preset, register, start_error_ps, trajectory, run):
        """model_error_pct of the model's step response from the run's codes, register 11 and first-pair error."""
        tell(f"running the model from the {run} run's start")
        model_trajectory = self.corner.folder / "model" / f"{run}_trajectory.txt"
        self.model("step", tables, "--divide", str(self.divide), "--coarse", str(coarse), "--fine", f"{preset / 1024:.10f}",
                   "--error-ps", f"{start_error_ps:.3f}", "--pairs", str(TRAJECTORY_PAIRS), "--fine-per-coarse",
                   str(register), "--out", str(model_trajectory))
        done = subprocess.run([str(MEASURE_TOOL), "--transistor", str(trajectory), "--model", str(model_trajectory)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError("model comparison failed: " + done.stderr.strip())
        values = tool_figures(done.stdout, "the model comparison")
        for name, value in values.items():
            if name != "model_error_pct":
                show(f"{run}_{name}", value)
        return wanted(values, "the model comparison", "model_error_pct")[0]


def thresholds(tables):
    """The tdc_threshold_s records as {(sign, count): seconds}."""
    found = {}
    for number, values in read_tables(tables).get("tdc_threshold_s", []):
        try:
            key, seconds = (values[0], int(values[1])), float(values[2])
        except (IndexError, ValueError):
            key, seconds = None, 0.0
        if len(values) != 3 or key is None or key[0] not in "+-" or not 1 <= key[1] <= 8 or key in found:
            raise BenchError(f"{tables}: line {number}: cannot read the tdc_threshold_s record")
        found[key] = seconds
    if len(found) != 16:
        raise BenchError(f"{tables} has {len(found)} tdc_threshold_s records, not 16")
    return found


def placement_spread(points, step):
    """Farthest reading of the fit that lies on the wrong side of a step placed at step, or beyond a right one
    nearest it: the largest distance from step to the last reading below it or the first above it."""
    below = [x for x, beyond in points if not beyond]
    above = [x for x, beyond in points if beyond]
    if not below or not above:
        raise BenchError("the fit's comparisons do not bracket a step of the tables")
    return max(abs(max(below) - step), abs(min(above) - step))


def detector_margins(tables, fit):
    """bb and count margins of the window check, from the fit's own comparisons.

    A step of the tables lies between the fit's last reading below it and its first reading above it,
    so a loop comparison nearer a step than those readings may read either way. The fit refers its
    differences to the mux inputs, while the window check reads them at the detector inputs, so the
    mux mismatch of the fit is added, and so is the reading of an edge in each run."""
    records = read_tables(tables)
    switch = table_numbers(tables, records, "arbiter_switch_s", 1)[0][0]
    a_leads = int(table_numbers(tables, records, "arbiter_bb_when_a_leads", 1)[0][0])
    path = tables.parent / "detector.csv"
    try:
        with open(path) as handle:
            rows = [(float(row["input_delay_s"]), int(row["bb"]), int(row["count"])) for row in csv.DictReader(handle)]
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise BenchError(f"cannot read the fit's comparisons in {path}: {error}") from None
    arbiter = placement_spread([(net, bb == a_leads) for net, bb, _ in rows], switch)
    count = max(placement_spread([(abs(net), m >= level) for net, _, m in rows if (net > 0) == (sign == "+")], value)
                for (sign, level), value in thresholds(tables).items())
    mismatch = abs(wanted(fit["figures"], "the model fit", "mux_delay_mismatch_ps")[0]) * 1e-12
    bb_margin = arbiter + mismatch + 2 * EDGE_READING
    count_margin = count + mismatch + 2 * EDGE_READING
    show("settle_arbiter_placement_ps", round(arbiter * 1e12, 3))
    show("settle_threshold_placement_ps", round(count * 1e12, 3))
    show("settle_mux_mismatch_ps", round(mismatch * 1e12, 3))
    show("settle_bb_margin_ps", round(bb_margin * 1e12, 3))
    show("settle_count_margin_ps", round(count_margin * 1e12, 3))
    return bb_margin, count_margin


def settle_run(loop, tables, fit, register, fraction, margins, run="settle", step=STEP, reltol=RELTOL):
    """Stand-ins for the oscillator, buffer, divider and retime, started at the loop's lock point at the fraction."""
    coarse, fine = fit["coarse"], math.floor(fit["fine"]) + fraction
    preset = round(fine * 1024)
    standins, preset_hz = loop.standins(tables, coarse, preset / 1024, run)
    reference = preset_hz / loop.divide
    show(f"{run}_fraction", fraction)
    show(f"{run}_fine", preset / 1024)
    show(f"{run}_reference_offset_khz", round((reference - REF_HZ) / 1e3, 3))
    library = loop.build_logic(f"{run}_logic", coarse, preset, register)
    response = loop.response(preset >> 10, SETTLE_REACH)
    folder, placed = loop.simulate(run, library, SETTLE_STOP, SETTLE_START_ERROR, [*SAVE, *response, *FLAGS, *DETECTOR],
                                   standins=standins, period=1 / reference, step=step, reltol=reltol)

    # Check that the filter never saw the reference before its placement
    moved = loop.fine_changes(folder, response)
    if moved:
        raise BenchError(f"the fine code left {(preset >> 10) - 1} to {(preset >> 10) + 2} at {moved[0] * 1e9:.2f} ns "
                         f"in the {run} run, as a comparison before the placement would move it")

    # Lock judgement, loop figures and the detector over the window
    bb_margin, count_margin = margins
    start = SETTLE_STOP - SETTLE_WINDOW
    values = loop.measure(folder, "--start-after", f"{placed['placed_delay']:.6e}", reference=reference)
    values.update(loop.measure(folder, "--from", f"{start:.6e}", "--to", f"{SETTLE_STOP:.6e}", "--tables", str(tables),
                          "--window-check",
                          "--bb-margin-ps", f"{bb_margin * 1e12:.4f}", "--count-margin-ps", f"{count_margin * 1e12:.4f}",
                          "--tdc-a-column", SAVE[1], "--tdc-b-column", SAVE[2], "--sample-column", DETECTOR[0],
                          "--bb-column", DETECTOR[2], "--tdc-columns", ",".join(DETECTOR[3:]),
                          reference=reference))
    return folder, values
