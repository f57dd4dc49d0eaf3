#!/usr/bin/env python3
# Divider and retime bench

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from zebrel_bench import SPICE, BenchError, Corner, figure, measures, ngspice, parallel, say  # noqa: E402

HERE = Path(__file__).resolve().parent
MODULI = range(9, 16)
BAND = (450e6, 750e6)
SETTLE_CYCLES = 4
SWEEP_CYCLES = 8
END_CYCLES = 3
WINDOW_CLOCK = 750e6
WORKERS = 2

PHASE_TABLE = HERE.parents[1] / "rtl" / "zebrel_phase_table.sv"


def fill(name, corner, **values):
    """A deck from its template beside this script, every @field@ filled."""
    text = (HERE / name).read_text()
    values = {"corner": corner.name, "header": corner.header.resolve(), "netlist": corner.netlist.resolve(),
              "divider": SPICE / "zebrel_divider.spice", **values}
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@(\w+)@", text)))
    if left:
        raise BenchError(f"{name}: no value for {' '.join(left)}")
    return text


def logic_phases():
    """High and low phases in DCO cycles by N, as the logic's sigma-delta weights its edges."""
    text = PHASE_TABLE.read_text()
    rows = {int(n): (int(high), int(low)) for n, high, low in
            re.findall(r"4'd(\d+):\s*\{high, low\} = \{4'd(\d+), 4'd(\d+)\}", text)}
    default = re.findall(r"default:\s*\{high, low\} = \{4'd(\d+), 4'd(\d+)\}", text)
    if len(default) == 1:
        rows.setdefault(12, tuple(int(value) for value in default[0]))
    missing = [n for n in MODULI if n not in rows]
    if missing:
        raise BenchError(f"{PHASE_TABLE}: no phases read for N = {' '.join(map(str, missing))}")
    return rows


def modulus_bits(n, vdd):
    code = n - 8
    return {"p0": vdd * (code & 1), "p1": vdd * (code >> 1 & 1), "p2": vdd * (code >> 2 & 1)}


def fixed_deck(corner, n, frequency, probe):
    period = 1.0 / frequency
    settle = 4 * n * period
    return fill("divider.spice", corner, n=n, frequency_mhz=f"{frequency / 1e6:g}", period=f"{period:.6e}",
                step=f"{period / 50:.4e}", stop=f"{settle + 7 * n * period:.6e}", settle=f"{settle:.6e}",
                probe=probe, vdd=corner.vdd, **modulus_bits(n, corner.vdd))


def chirp_times(n):
    """End of the settling cycles at the lowest frequency, end of the sweep, and end of the run."""
    low, high = BAND
    settle = SETTLE_CYCLES * n / low
    sweep = settle + SWEEP_CYCLES * n / ((low + high) / 2)
    return settle, sweep, sweep + END_CYCLES * n / high


def chirp_deck(corner, n):
    """Output cycles at the lowest frequency, over the linear sweep and at the highest."""
    low, high = BAND
    settle, sweep, stop = chirp_times(n)
    return fill("chirp.spice", corner, n=n, f_start=f"{low:.4e}", f_stop=f"{high:.4e}", settle=f"{settle:.6e}",
                sweep=f"{sweep - settle:.6e}", stop=f"{stop:.6e}", step=f"{1 / high / 50:.4e}",
                **modulus_bits(n, corner.vdd))


def window_deck(corner, direction):
    period = 1.0 / WINDOW_CLOCK
    high, low = f"{corner.vdd}", "0"
    # The gate copy inverts, so the source moves opposite to d
    before, after = (high, low) if direction == "rising" else (low, high)
    return fill("retime_window.spice", corner, direction=direction, period=f"{period:.6e}",
                edge_time=f"{2.5 * period + 50e-12:.6e}", stop=f"{4.2 * period:.6e}", step=f"{period / 100:.4e}",
                source_before=before, source_after=after, sign=1 if direction == "rising" else -1,
                half_vdd=corner.vdd / 2)


def read_waves(path, names):
    """Time and named columns of a wrdata file; a malformed line is an error."""
    rows = path.read_text().split("\n")
    header = rows[0].split()
    if header[1:] != [f"v({name})" for name in names]:
        raise BenchError(f"{path}: unexpected columns {header}")
    columns = [[] for _ in range(len(names) + 1)]
    for row in rows[1:]:
        if not row.strip():
            continue
        words = row.split()
        if len(words) != len(names) + 1:
            raise BenchError(f"{path}: unparsed line {row!r}")
        for column, word in zip(columns, words):
            column.append(float(word))
    return columns[0], dict(zip(names, columns[1:]))


def crossings(times, values, level):
    """(time, +1 or -1) where a sampled wave crosses level, by linear interpolation."""
    found = []
    for i in range(1, len(times)):
        low, high = values[i - 1] - level, values[i] - level
        if (low < 0) != (high < 0):
            fraction = low / (low - high)
            found.append((times[i - 1] + fraction * (times[i] - times[i - 1]), 1 if high > low else -1))
    return found


def inside(frequency):
    """Inside the band, with a margin for the measured period of a swept clock."""
    return 0.995 * BAND[0] <= frequency <= 1.005 * BAND[1]


def after(edges, time):
    return next((t for t in edges if t > time), None)


def before(edges, time):
    return next((t for t in reversed(edges) if t < time), None)


def swept(n, times, waves, vdd, need):
    """Slack of every divider output change inside the band, the phases of clk_fb and its sampling edges."""
    half = vdd / 2
    sampling = [t for t, sense in crossings(times, waves["tree_fb"], half) if sense < 0]
    changes = crossings(times, waves["div_out"], half)
    outputs = crossings(times, waves["clk_fb"], half)
    rises = [t for t, sense in outputs if sense > 0]

    def local(time):
        earlier, later = before(sampling, time), after(sampling, time)
        return None if earlier is None or later is None else 1.0 / (later - earlier)

    # Skip the first three output cycles while the divider settles
    start = rises[2] if len(rises) > 3 else None
    if start is None:
        raise BenchError(f"N = {n}: clk_fb gave {len(rises)} rising edges in the sweep")
    result = {"setup": [], "hold": [], "wrong_edges": 0, "phases": set(), "shortest": 100.0, "miscounts": 0,
              "lowest": BAND[1] * 2, "highest": 0.0}
    for time, sense in changes:
        frequency = local(time)
        if time < start or frequency is None or not inside(frequency):
            continue
        result["lowest"], result["highest"] = min(result["lowest"], frequency), max(result["highest"], frequency)
        direction = "rising" if sense > 0 else "falling"
        edge, previous = after(sampling, time), before(sampling, time)
        result["setup"].append((edge - time - need[direction]["setup"], frequency, direction))
        result["hold"].append((time - previous - need[direction]["hold"], frequency, direction))

        # The retime must follow on that edge, not a later one
        follow = next((t for t, s in outputs if t > time and s == sense), None)
        if follow is None or not edge < follow < edge + 0.5 / frequency:
            result["wrong_edges"] += 1

    # Count DCO cycles in each phase of clk_fb
    for rise, fall, next_rise in zip(rises, [after([t for t, s in outputs if s < 0], r) for r in rises], rises[1:]):
        frequency = local(rise)
        if rise < start or fall is None or fall > next_rise or frequency is None \
                or not inside(frequency):
            continue
        high = sum(1 for t in sampling if rise < t <= fall)
        low = sum(1 for t in sampling if fall < t <= next_rise)
        result["phases"].add((high, low))
        if high + low != n:
            result["miscounts"] += 1

        # Take the phases as a share of the period only where the clock frequency is constant
        settle, sweep, _ = chirp_times(n)
        if next_rise < settle or rise > sweep:
            result["shortest"] = min(result["shortest"], 100 * (fall - rise) / (next_rise - rise),
                                     100 * (next_rise - fall) / (next_rise - rise))
    if not result["setup"] or not result["phases"] or result["shortest"] == 100.0:
        raise BenchError(f"N = {n}: no divider output change inside {BAND[0] / 1e6:g} to {BAND[1] / 1e6:g} MHz")
    return result


def options():
    parser = argparse.ArgumentParser(description="Zebrel divider and retime at one corner")
    parser.add_argument("--full", action="store_true",
                        help="also divide every N at 250 MHz, 600 MHz and 1.8 GHz, with power "
                             "(about twelve more minutes of CPU)")
    return parser.parse_args()


def main():
    # Run below the loop bench, whose transistor runs set the sign-off run's wall time
    os.nice(10)
    chosen = options()
    corner = Corner()
    say(f"divider bench at {corner.name} ({corner.vdd} V, {corner.temp} C) in {corner.folder}")

    # Write the decks, longest first
    jobs = [(f"chirp_n{n}", chirp_deck(corner, n)) for n in reversed(MODULI)]
    jobs += [(f"window_{direction}", window_deck(corner, direction)) for direction in ("rising", "falling")]
    fixed = []
    if chosen.full:
        fixed = [(n, 600e6, "f600m", "clk_fb") for n in MODULI] + [(n, 1.8e9, "f1g8", "div_out") for n in MODULI]
        fixed += [(n, 250e6, "f250m", "div_out") for n in MODULI]
    jobs += [(f"{label}_n{n}", fixed_deck(corner, n, frequency, probe)) for n, frequency, label, probe in fixed]
    say(f"{len(jobs)} runs, at most {WORKERS} at once")

    def run(job):
        name, text = job
        log = ngspice(text, corner.folder, name)
        say(f"{name} done")
        return log

    logs = dict(zip((name for name, _ in jobs), parallel(run, jobs, workers=WORKERS)))
    results = {}
    for n, frequency, label, probe in fixed:
        results[label, n] = measures(logs[f"{label}_n{n}"], "ratio1", "ratio2", "ratio3", "half_ratio", "high", "low",
                                     "clock_to_q", "power")

    # Report power and delay at 600 MHz and N = 12, phases at 600 MHz, and check every modulus over
    # three output periods and the half clock over one
    if chosen.full:
        figure("power_mw_n12", results["f600m", 12]["power"])
        figure("n12_clock_to_q_ps", results["f600m", 12]["clock_to_q"])
        shortest = 100.0
        for n in MODULI:
            values = results["f600m", n]
            figure(f"n{n}_ratio", values["ratio1"])
            figure(f"n{n}_high_ns", values["high"])
            figure(f"n{n}_low_ns", values["low"])
            period = values["high"] + values["low"]
            shortest = min(shortest, 100 * values["high"] / period, 100 * values["low"] / period)
        figure("min_phase_pct", shortest)
        for label, name in (("f600m", "divides_600m"), ("f1g8", "divides_1g8"), ("f250m", "divides_250m")):
            divides = 1
            for n in MODULI:
                values = results[label, n]
                ratios = [values[f"ratio{k}"] for k in (1, 2, 3)]
                good = all(abs(ratio - n) < 0.05 for ratio in ratios) and abs(values["half_ratio"] - 2 * n) < 0.1
                say(f"{label} N = {n}: ratios {' '.join(f'{ratio:.3f}' for ratio in ratios)}, "
                    f"half {values['half_ratio']:.3f}, {'divides' if good else 'FAILS'}")
                divides &= good
            figure(name, int(divides))

    # Read the retime's setup and hold need at the sampling edge
    # A window deck changes d in its own direction for the setup search, and returns it the other
    # way for the hold search, so its hold need belongs to the opposite direction.
    need = {"rising": {}, "falling": {}}
    for direction, opposite in (("rising", "falling"), ("falling", "rising")):
        found = measures(logs[f"window_{direction}"], "clock_to_q_ps", "setup_need_ps", "hold_need_ps",
                         "setup_boundary_ps", "hold_boundary_ps")
        for name, low, high in (("setup_boundary_ps", -200, 600), ("hold_boundary_ps", -300, 600)):
            if not low + 1 < found[name] < high - 1:
                raise BenchError(f"{direction} d: {name} {found[name]:.1f} ps is at the end of its search")
        need[direction]["setup"] = found["setup_need_ps"] * 1e-12
        need[opposite]["hold"] = found["hold_need_ps"] * 1e-12
        figure(f"retime_clock_to_q_{direction}_ps", found["clock_to_q_ps"])
    for direction in ("rising", "falling"):
        say(f"{direction} d: setup need {need[direction]['setup'] * 1e12:.1f} ps, "
            f"hold need {need[direction]['hold'] * 1e12:.1f} ps at {WINDOW_CLOCK / 1e6:g} MHz")
        figure(f"retime_setup_need_{direction}_ps", need[direction]["setup"] * 1e12)
        figure(f"retime_hold_need_{direction}_ps", need[direction]["hold"] * 1e12)

    # Sweep the clock over the band at every modulus
    table = logic_phases()
    worst = {"setup": (1.0, 0, 0, ""), "hold": (1.0, 0, 0, "")}
    wrong_edges = miscounts = changes = table_mismatches = 0
    swept_shortest, lowest, highest = 100.0, BAND[1] * 2, 0.0
    for n in MODULI:
        times, waves = read_waves(corner.folder / f"chirp_n{n}" / "waves.txt", ["tree_fb", "div_out", "clk_fb"])
        result = swept(n, times, waves, corner.vdd, need)
        changes += len(result["setup"])
        wrong_edges += result["wrong_edges"]
        miscounts += result["miscounts"]
        swept_shortest = min(swept_shortest, result["shortest"])
        lowest, highest = min(lowest, result["lowest"]), max(highest, result["highest"])
        for kind in ("setup", "hold"):
            slack, frequency, direction = min(result[kind])
            say(f"N = {n}: worst {kind} slack {slack * 1e12:.1f} ps at {frequency / 1e6:.1f} MHz, {direction} d")
            if slack < worst[kind][0]:
                worst[kind] = (slack, n, frequency, direction)
        phases = sorted(result["phases"])
        if len(phases) != 1:
            say(f"N = {n}: clk_fb phases vary over the band: {phases}")
            table_mismatches += 1
        elif phases[0] != table[n]:
            say(f"N = {n}: clk_fb high {phases[0][0]} and low {phases[0][1]} DCO cycles, "
                f"the logic's table has {table[n][0]} and {table[n][1]}")
            table_mismatches += 1
        high, low = phases[0]
        figure(f"n{n}_high_cycles", high)
        figure(f"n{n}_low_cycles", low)
    if lowest > 1.005 * BAND[0] or highest < 0.995 * BAND[1]:
        raise BenchError(f"the sweep covered {lowest / 1e6:.1f} to {highest / 1e6:.1f} MHz only")

    for kind in ("setup", "hold"):
        slack, n, frequency, direction = worst[kind]
        figure(f"retime_{kind}_slack_ps", slack * 1e12)
        figure(f"retime_{kind}_slack_n", n)
        figure(f"retime_{kind}_slack_mhz", frequency / 1e6)
    figure("retime_changes_checked", changes)
    figure("retime_wrong_edges", wrong_edges)
    figure("swept_miscounts", miscounts)
    figure("min_phase_band_pct", swept_shortest)
    figure("phase_table_mismatches", table_mismatches)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        say(f"error: {error}")
        sys.exit(1)
