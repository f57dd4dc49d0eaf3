#!/usr/bin/env python3
# Zebrel DCO tuning bench

import csv
import os
import re
import resource
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
TEMPLATE = os.path.join(HERE, "dco_bench.spice")
BITS = 63
CORNER_SPEED = {"tt": 1.0, "ss": 0.7, "ff": 1.3}
SKIP_RISES = 2
# Three periods read the same frequency as five within 0.02% over 16 band ends at tt, for a
# quarter less simulated time.
MEASURED_PERIODS = 3
EN_RISE = 0.2e-9
EDGE = 100e-12
# Fifty steps a cycle of a ring up to 1.2 times faster than its guess
STEPS_PER_GUESS = 60
# A code's run stops a twentieth after the last measured rise of an earlier code in the same run,
# scaled by their guesses. The time step does not depend on the stop time, so the
# waveform up to that rise is the one a longer run gives. A code that misses its rise is rerun.
STOP_MARGIN = 1.05
# Loading the kit costs 6 to 12 s of CPU a run, so each run takes at least 32 codes
CODES_PER_RUN = 32
# Eleven consecutive single steps of each array, in the coarse codes of the 450 to 750 MHz bands at
# tt and the fine codes around mid-scale. That is enough to show a pattern that repeats every five
# units, because unit k sits in stage k mod 5.
STEP_COARSE_CODES = list(range(15, 27))
STEP_FINE_BAND = 24
STEP_FINE_CODES = list(range(26, 38))


def fail(message):
    print(f"dco bench: error: {message}", flush=True)
    sys.exit(1)


def settings():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("missing environment " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            fail(f"{name} names no file: {os.environ[name]}")
    return {
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "dir": os.path.abspath(os.environ["SIGNOFF_DIR"]),
        "header": os.path.abspath(os.environ["SIGNOFF_HEADER"]),
        "netlist": os.path.abspath(os.environ["SIGNOFF_NETLIST"]),
        "jobs": int(os.environ.get("DCO_BENCH_JOBS", "4")),
    }


def enable_nets():
    return [f"{group}{k}" for group in ("cen", "cenb", "fen", "fenb") for k in range(BITS)]


def enable_levels(coarse, fine, vdd):
    levels = {}
    for k in range(BITS):
        levels[f"cen{k}"] = vdd if k < coarse else 0.0
        levels[f"cenb{k}"] = 0.0 if k < coarse else vdd
        levels[f"fen{k}"] = vdd if k < fine else 0.0
        levels[f"fenb{k}"] = 0.0 if k < fine else vdd
    return levels


def guess_hz(coarse, speed):
    return speed * (300e6 + 12.5e6 * coarse)


def wrap(words, width=110):
    lines, line = [], ""
    for word in words.split():
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    return "\n".join([*lines, line])


def fill(values):
    with open(TEMPLATE) as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if leftover:
        fail(f"{TEMPLATE}: no value for {' '.join(leftover)}")
    return text


def dco_line():
    return wrap("xdco vdd 0 en " + " ".join(enable_nets()) + " out zebrel_dco")


def fallback_stop(coarse, speed, stretch):
    # Guess the frequency from a straight line, then leave room for a slower ring
    return 0.5e-9 + stretch * 1.2 * (SKIP_RISES + MEASURED_PERIODS + 1) / guess_hz(coarse, speed)


def point_lines(index, coarse, fine, history, speed, stretch, vdd):
    """One transient from the held ring at one code, stopped shortly after its last measured rise."""
    step = 1.0 / (STEPS_PER_GUESS * guess_hz(coarse, speed))
    lines = [f"let stop = {fallback_stop(coarse, speed, stretch):.6e}"]
    if history is not None:
        previous, previous_coarse = history
        scale = STOP_MARGIN * guess_hz(previous_coarse, speed) / guess_hz(coarse, speed)
        lines += [f"if last_{previous} > 0", f"let stop = {scale:.6f} * last_{previous}", "end"]
    lines.append(f"tran {step:.4g} $&stop 0 {step:.4g}")

    first_rise, last_rise = SKIP_RISES, SKIP_RISES + MEASURED_PERIODS
    names = ["t_first", "t_last", "i_dco", "i_buffer", "t_rise", "t_fall", "t_high"]
    lines += [f"let {name} = -1" for name in names]
    lines += [
        f"meas tran t_first when v(tree)={vdd / 2:g} rise={first_rise}",
        f"meas tran t_last when v(tree)={vdd / 2:g} rise={last_rise}",
        "meas tran i_dco avg i(vsupply) from=t_first to=t_last",
        "meas tran i_buffer avg i(vbuffer) from=t_first to=t_last",
        f"meas tran t_rise trig v(tree) val={0.1 * vdd:g} rise={first_rise} "
        f"targ v(tree) val={0.9 * vdd:g} rise={first_rise}",
        f"meas tran t_fall trig v(tree) val={0.9 * vdd:g} fall={first_rise} "
        f"targ v(tree) val={0.1 * vdd:g} fall={first_rise}",
        # The ring node starts high while the ring is held, so its first crossing is a fall
        f"meas tran t_high trig v(out) val={vdd / 2:g} rise={first_rise} "
        f"targ v(out) val={vdd / 2:g} fall={first_rise + 1}",
        f"let last_{index} = t_last",
        f'echo "POINT {coarse} {fine} ' + " ".join(f"$&{name}" for name in names) + '"',
        "destroy all",
    ]
    return lines


def run_lines(points, speed, stretch, vdd):
    """Sorted codes, each stop predicted from the last code with the same fine code, or else with the
    same coarse code and a lower fine code, which runs slower."""
    lines, same_fine, same_coarse = [], {}, {}
    for index, (coarse, fine) in enumerate(points):
        levels = enable_levels(coarse, fine, vdd)
        lines += [f"alter v{net} dc={level:g}" for net, level in levels.items()]
        lines.append(f"let last_{index} = -1")
        # Give a rerun the whole fallback length, since a predicted stop has failed it once
        history = same_fine.get(fine, same_coarse.get(coarse)) if stretch == 1.0 else None
        lines += point_lines(index, coarse, fine, history, speed, stretch, vdd)
        same_fine[fine] = same_coarse[coarse] = (index, coarse)
    return lines


def hold_lines(vdd):
    lines = [f"alter v{net} dc={level:g}" for net, level in enable_levels(BITS, BITS, vdd).items()]
    lines += ["alter @ven[pwl] = [ 0 0 ]", "tran 20p 20n 0 20p", "let swing = -1",
              "meas tran swing pp v(out) from=5n to=20n", 'echo "HOLD $&swing"', "destroy all"]
    return lines


def write_deck(path, title, analysis, cfg):
    vdd = cfg["vdd"]
    sources = "\n".join(
        f"v{net} {net}_source 0 dc {level:g}\nxr{net} {net}_source {net} sky130_fd_pr__res_generic_po w=0.33 l=5.7"
        for net, level in enable_levels(0, 0, vdd).items())
    text = fill({
        "TITLE": title, "HEADER": cfg["header"], "NETLIST": cfg["netlist"], "VDD": f"{vdd:g}",
        "DCO": dco_line(), "EN": f"pwl(0 0 {EN_RISE:.6e} 0 {EN_RISE + EDGE:.6e} {vdd:g})",
        "ENABLES": sources, "ANALYSIS": "\n".join(analysis),
    })
    with open(path, "w") as handle:
        handle.write(text)


POINT_LINE = re.compile(r"^POINT (\d+) (\d+)" + r" (\S+)" * 7 + r"\s*$")


def parse_log(path, expected):
    results = {}
    with open(path) as handle:
        for line in handle:
            match = POINT_LINE.match(line)
            if not match:
                continue
            coarse, fine = int(match.group(1)), int(match.group(2))
            t_first, t_last, i_dco, i_buffer, t_rise, t_fall, t_high = (float(x) for x in match.groups()[2:])
            if t_first <= 0 or t_last <= t_first:
                continue
            results[(coarse, fine)] = {
                "mhz": MEASURED_PERIODS / (t_last - t_first) / 1e6,
                "i_dco": -i_dco,
                "i_buffer": -i_buffer,
                "t_rise": t_rise,
                "t_fall": t_fall,
                "duty": t_high * MEASURED_PERIODS / (t_last - t_first),
            }
    return {key: value for key, value in results.items() if key in expected}


def run_decks(decks, cfg):
    """Run (deck, log) pairs, at most cfg jobs at once, and stop at the first failed run."""
    pending, running = list(decks), []
    started = time.time()
    while pending or running:
        while pending and len(running) < cfg["jobs"]:
            deck, log = pending.pop(0)
            handle = open(log, "w")
            process = subprocess.Popen(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT,
                                       cwd=cfg["dir"])
            running.append((process, handle, deck, log))
        time.sleep(0.5)
        for item in list(running):
            process, handle, deck, log = item
            if process.poll() is None:
                continue
            handle.close()
            running.remove(item)
            print(f"dco bench: {os.path.basename(deck)} done, exit {process.returncode}, "
                  f"{time.time() - started:.0f} s", flush=True)
            if process.returncode != 0:
                for other in running:
                    other[0].kill()
                    other[0].wait()
                fail(f"ngspice exit {process.returncode} on {deck}, see {log}")


def simulate(points, tag, cfg, stretch=1.0, hold=False):
    speed = CORNER_SPEED.get(cfg["corner"], 0.7)
    points = sorted(points)

    # Split the codes into runs of neighbours with about equal simulated time
    count = max(1, min(cfg["jobs"], len(points) // CODES_PER_RUN))
    cost = [fallback_stop(coarse, speed, 1.0) / (1.0 / (STEPS_PER_GUESS * guess_hz(coarse, speed)))
            for coarse, _ in points]
    runs, share, total = [[]], sum(cost) / count, 0.0
    for point, weight in zip(points, cost):
        if total >= share * len(runs) and len(runs) < count:
            runs.append([])
        runs[-1].append(point)
        total += weight

    decks = []
    for index, run in enumerate(runs):
        analysis = run_lines(run, speed, stretch, cfg["vdd"])
        if hold and index == 0:
            analysis += hold_lines(cfg["vdd"])
        deck = os.path.join(cfg["dir"], f"{tag}_{index}.sp")
        write_deck(deck, f"DCO {tag} part {index}", analysis, cfg)
        decks.append((deck, deck[:-3] + ".log", set(run)))
    print(f"dco bench: {len(points)} codes in {len(decks)} runs", flush=True)
    run_decks([(deck, log) for deck, log, _ in decks], cfg)

    results = {}
    for deck, log, expected in decks:
        found = parse_log(log, expected)
        print(f"dco bench: {os.path.basename(deck)} measured {len(found)} of {len(expected)} codes", flush=True)
        results.update(found)
    return results, [log for _, log, _ in decks]


def measure(points, tag, cfg, hold=False):
    results, logs = simulate(points, tag, cfg, hold=hold)
    missing = [point for point in points if point not in results]
    if missing:
        print(f"dco bench: {len(missing)} points gave no period, rerunning them three times longer", flush=True)
        results.update(simulate(missing, tag + "_retry", cfg, stretch=3.0)[0])
        missing = [point for point in points if point not in results]
        if missing:
            fail("no period measured at " + ", ".join(f"coarse {c} fine {f}" for c, f in missing))
    return results, logs


def hold_swing(log):
    with open(log) as handle:
        found = [line.split()[1] for line in handle if line.startswith("HOLD ")]
    if len(found) != 1 or float(found[0]) < 0:
        fail(f"no swing measured in {log}")
    return float(found[0])


def report_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"dco bench: ngspice CPU {usage.ru_utime + usage.ru_stime:.0f} s", flush=True)


def single_steps(cfg):
    coarse_points = [(k, 0) for k in STEP_COARSE_CODES]
    fine_points = [(STEP_FINE_BAND, f) for f in STEP_FINE_CODES]
    print(f"dco bench: single steps at coarse {STEP_COARSE_CODES[0]} to {STEP_COARSE_CODES[-1]} and fine "
          f"{STEP_FINE_CODES[0]} to {STEP_FINE_CODES[-1]} in band {STEP_FINE_BAND}", flush=True)
    table = measure(coarse_points + fine_points, "steps", cfg)[0]
    report_cpu()

    # Reduce to the smallest and largest single step of each array
    coarse = [table[(k + 1, 0)]["mhz"] - table[(k, 0)]["mhz"] for k in STEP_COARSE_CODES[:-1]]
    fine = [table[(STEP_FINE_BAND, f + 1)]["mhz"] - table[(STEP_FINE_BAND, f)]["mhz"] for f in STEP_FINE_CODES[:-1]]
    for name, steps, codes in (("coarse", coarse, STEP_COARSE_CODES), ("fine", fine, STEP_FINE_CODES)):
        smallest = min(steps)
        print(f"{name}_single_step_min_mhz = {smallest:.4f}")
        print(f"{name}_single_step_min_code = {codes[steps.index(smallest)]}")
        print(f"{name}_single_step_max_mhz = {max(steps):.4f}")
        print(f"{name}_single_steps = {len(steps)}")


def main():
    # Run below the loop bench, whose transistor runs set the sign-off run's wall time
    os.nice(10)
    cfg = settings()
    os.makedirs(cfg["dir"], exist_ok=True)
    if sys.argv[1:] == ["--steps"]:
        print(f"dco bench: corner {cfg['corner']}, vdd {cfg['vdd']} V, {cfg['jobs']} ngspice jobs", flush=True)
        single_steps(cfg)
        return
    if sys.argv[1:]:
        fail("usage: dco_bench.py [--steps]")
    print(f"dco bench: corner {cfg['corner']}, vdd {cfg['vdd']} V, {cfg['jobs']} ngspice jobs", flush=True)

    # Measure both ends of every coarse band
    ends = [(k, f) for k in range(BITS + 1) for f in (0, BITS)]
    print(f"dco bench: measuring {len(ends)} band ends", flush=True)
    table = measure(ends, "ends", cfg)[0]

    low = {k: table[(k, 0)]["mhz"] for k in range(BITS + 1)}
    high = {k: table[(k, BITS)]["mhz"] for k in range(BITS + 1)}
    middle = {k: (low[k] + high[k]) / 2 for k in low}
    coarse_600 = min(middle, key=lambda k: abs(middle[k] - 600.0))

    # Sweep the fine code in the band nearest 600 MHz, then hold the ring with en low at full code
    sweep = [(coarse_600, f) for f in (8, 16, 24, 32, 40, 48, 56)]
    print(f"dco bench: sweeping the fine code in band {coarse_600}, then holding the ring with en low "
          f"at full code", flush=True)
    found, logs = measure(sweep, "fine", cfg, hold=True)
    table.update(found)
    swing = hold_swing(logs[0])
    report_cpu()

    # Write the tuning table
    with open(os.path.join(cfg["dir"], "dco_table.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["coarse", "fine", "mhz"])
        for (coarse, fine) in sorted(table):
            writer.writerow([coarse, fine, f"{table[(coarse, fine)]['mhz']:.4f}"])

    # Reduce to figures
    steps = [low[k + 1] - low[k] for k in range(BITS)]
    overlaps = [(high[k] - low[k + 1]) / (low[k + 1] - low[k]) * 100 for k in range(BITS)]
    sweep_codes = [0] + [f for _, f in sweep] + [BITS]
    sweep_mhz = [table[(coarse_600, f)]["mhz"] for f in sweep_codes]
    fine_steps = [(sweep_mhz[i + 1] - sweep_mhz[i]) / (sweep_codes[i + 1] - sweep_codes[i])
                  for i in range(len(sweep_codes) - 1)]
    power_point = table[(coarse_600, 32)]
    for name in ("t_rise", "t_fall"):
        if power_point[name] <= 0:
            fail(f"no {name} measured at coarse {coarse_600} fine 32")
    if not 0 < power_point["duty"] < 1:
        fail(f"no ring duty measured at coarse {coarse_600} fine 32")
    all_mhz = [entry["mhz"] for entry in table.values()]

    figures = [
        ("f_min_mhz", min(all_mhz)),
        ("f_max_mhz", max(all_mhz)),
        ("band_overlap_min_pct", min(overlaps)),
        ("band_overlap_min_code", overlaps.index(min(overlaps))),
        ("fine_step_mhz", (high[coarse_600] - low[coarse_600]) / BITS),
        ("fine_step_min_mhz", min(fine_steps)),
        ("fine_step_max_mhz", max(fine_steps)),
        ("coarse_step_mhz", (low[BITS] - low[0]) / BITS),
        ("coarse_step_min_mhz", min(steps)),
        ("coarse_step_max_mhz", max(steps)),
        ("coarse_600", coarse_600),
        ("f_600_mhz", power_point["mhz"]),
        ("power_dco_mw", power_point["i_dco"] * cfg["vdd"] * 1e3),
        ("power_outbuf_mw", power_point["i_buffer"] * cfg["vdd"] * 1e3),
        ("tree_rise_ps", power_point["t_rise"] * 1e12),
        ("tree_fall_ps", power_point["t_fall"] * 1e12),
        ("ring_duty_pct", power_point["duty"] * 100),
        ("hold_swing_v", swing),
    ]
    for name, value in figures:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    if min(steps) <= 0:
        print("dco bench: coarse code is not monotonic", flush=True)


if __name__ == "__main__":
    main()
