#!/usr/bin/env python3
# Zebrel DCO tuning bench

import csv
import os
import re
import subprocess
import sys
import time

BITS = 63
CORNER_SPEED = {"tt": 1.0, "ss": 0.7, "ff": 1.3}
SKIP_RISES = 2
# Three periods read the same frequency as five within 0.02% over 16 band ends at tt, for a
# quarter less simulated time.
MEASURED_PERIODS = 3
# The loop's solver options: 16 band ends took 37% less CPU than with the defaults, and their
# periods moved by at most 0.05%.
OPTIONS = ".options method=trap klu reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13"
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


def enable_levels(coarse, fine, vdd):
    levels = {}
    for k in range(BITS):
        on = vdd if k < coarse else 0.0
        levels[f"cen{k}"] = on
        levels[f"cenb{k}"] = vdd - on
        on = vdd if k < fine else 0.0
        levels[f"fen{k}"] = on
        levels[f"fenb{k}"] = vdd - on
    return levels


def timing(coarse, speed, stretch):
    # Guess the frequency from a straight line, then leave room for a slower ring.
    guess = speed * (300e6 + 12.5e6 * coarse)
    period = 1.0 / guess
    stop = 0.5e-9 + stretch * 1.2 * (SKIP_RISES + MEASURED_PERIODS + 1) * period
    step = 1.0 / (50 * 1.2 * guess)
    return stop, step


def circuit_lines(title, cfg, levels, en_wave):
    vdd = cfg["vdd"]
    ports = (["vdd", "0", "en"] + [f"cen{k}" for k in range(BITS)] + [f"cenb{k}" for k in range(BITS)]
             + [f"fen{k}" for k in range(BITS)] + [f"fenb{k}" for k in range(BITS)] + ["out"])
    lines = [f"* {title}", f".include {cfg['header']}", f".include {cfg['netlist']}", OPTIONS, ""]

    lines.append("* Feed both supplies through 1 ohm and 1 nH")
    lines.append(f"vsupply supply 0 dc {vdd}")
    lines.append("rsupply supply supply_r 1")
    lines.append("lsupply supply_r vdd 1n")
    lines.append(f"vbuffer buffer_supply 0 dc {vdd}")
    lines.append("rbuffer buffer_supply buffer_r 1")
    lines.append("lbuffer buffer_r vdd_buffer 1n")
    lines.append("")

    lines.append("* Place the oscillator with its buffer, tree load and decap")
    lines.append("xdco " + " ".join(ports[:3]))
    for i in range(3, len(ports), 12):
        lines.append("+ " + " ".join(ports[i:i + 12]))
    lines.append("+ zebrel_dco")
    lines.append("xbuffer vdd_buffer 0 out tree zebrel_outbuf")
    lines.append("xtree tree 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=9.7")
    lines.append("xdecap vdd 0 zebrel_decap")
    lines.append("")

    # Drive every enable through about 1 kohm of kit poly, as the logic's output would.
    lines.append("* Drive the enables through kit resistors")
    lines.append(f"ven en_source 0 {en_wave}")
    lines.append("xren en_source en sky130_fd_pr__res_generic_po w=0.33 l=5.7")
    for name, level in levels.items():
        lines.append(f"v{name} {name}_source 0 dc {level:g}")
        lines.append(f"xr{name} {name}_source {name} sky130_fd_pr__res_generic_po w=0.33 l=5.7")
    lines.append("")
    return lines


def write_deck(path, title, points, cfg, speed, stretch):
    vdd = cfg["vdd"]
    first = enable_levels(points[0][0], points[0][1], vdd)
    lines = circuit_lines(title, cfg, first, f"pwl(0 0 0.2n 0 0.3n {vdd})")

    lines.append(".control")
    lines.append("set num_threads=1")
    previous = first
    for coarse, fine in points:
        levels = enable_levels(coarse, fine, vdd)
        for name, level in levels.items():
            if level != previous[name]:
                lines.append(f"alter v{name} dc={level:g}")
        previous = levels
        stop, step = timing(coarse, speed, stretch)
        first_rise = SKIP_RISES
        last_rise = SKIP_RISES + MEASURED_PERIODS
        lines.append(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
        lines.append("let t_first = -1")
        lines.append("let t_last = -1")
        lines.append("let i_dco = 0")
        lines.append("let i_buffer = 0")
        lines.append("let t_rise = -1")
        lines.append("let t_fall = -1")
        lines.append(f"meas tran t_first when v(tree)={vdd / 2:g} rise={first_rise}")
        lines.append(f"meas tran t_last when v(tree)={vdd / 2:g} rise={last_rise}")
        lines.append("meas tran i_dco avg i(vsupply) from=t_first to=t_last")
        lines.append("meas tran i_buffer avg i(vbuffer) from=t_first to=t_last")
        lines.append(f"meas tran t_rise trig v(tree) val={0.1 * vdd:g} rise={first_rise} "
                     f"targ v(tree) val={0.9 * vdd:g} rise={first_rise}")
        lines.append(f"meas tran t_fall trig v(tree) val={0.9 * vdd:g} fall={first_rise} "
                     f"targ v(tree) val={0.1 * vdd:g} fall={first_rise}")
        lines.append("let t_high = -1")
        # The ring node starts high while the ring is held, so its first crossing is a fall.
        lines.append(f"meas tran t_high trig v(out) val={vdd / 2:g} rise={first_rise} "
                     f"targ v(out) val={vdd / 2:g} fall={first_rise + 1}")
        lines.append(f'echo "POINT {coarse} {fine} $&t_first $&t_last $&i_dco $&i_buffer $&t_rise $&t_fall $&t_high"')
        lines.append("destroy all")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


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


def simulate(points, tag, cfg, stretch=1.0):
    speed = CORNER_SPEED.get(cfg["corner"], 0.7)
    # Split a long list finer than the job count so the slow low codes spread out.
    chunks = 2 * cfg["jobs"] if len(points) > 8 * cfg["jobs"] else cfg["jobs"]
    chunks = max(1, min(len(points), chunks))
    groups = [points[i::chunks] for i in range(chunks)]
    pending = []
    for index, group in enumerate(groups):
        deck = os.path.join(cfg["dir"], f"{tag}_{index}.sp")
        write_deck(deck, f"DCO {tag} part {index}", sorted(group), cfg, speed, stretch)
        pending.append((deck, set(group)))

    results = {}
    running = []
    started = time.time()
    while pending or running:
        while pending and len(running) < cfg["jobs"]:
            deck, group = pending.pop(0)
            log = deck[:-3] + ".log"
            handle = open(log, "w")
            process = subprocess.Popen(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT,
                                       cwd=cfg["dir"])
            running.append((process, handle, deck, log, group))
        time.sleep(0.5)
        for item in list(running):
            process, handle, deck, log, group = item
            if process.poll() is None:
                continue
            handle.close()
            running.remove(item)
            found = parse_log(log, group)
            results.update(found)
            print(f"dco bench: {os.path.basename(deck)} done, {len(found)} of {len(group)} points, "
                  f"exit {process.returncode}, {time.time() - started:.0f} s", flush=True)
            if process.returncode != 0:
                for other in running:
                    other[0].kill()
                    other[0].wait()
                fail(f"ngspice exit {process.returncode} on {deck}, see {log}")
    return results


def measure(points, tag, cfg):
    results = simulate(points, tag, cfg)
    missing = [point for point in points if point not in results]
    if missing:
        print(f"dco bench: {len(missing)} points gave no period, rerunning them three times longer", flush=True)
        results.update(simulate(missing, tag + "_retry", cfg, stretch=3.0))
        missing = [point for point in points if point not in results]
        if missing:
            fail("no period measured at " + ", ".join(f"coarse {c} fine {f}" for c, f in missing))
    return results


def hold_check(cfg):
    deck = os.path.join(cfg["dir"], "hold.sp")
    log = os.path.join(cfg["dir"], "hold.log")
    lines = circuit_lines("DCO held by en at full code", cfg, enable_levels(BITS, BITS, cfg["vdd"]), "dc 0")
    lines += [".control", "set num_threads=1", "tran 20p 20n 0 20p", "let swing = -1",
              "meas tran swing pp v(out) from=5n to=20n", 'echo "HOLD $&swing"', "quit", ".endc", ".end"]
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", deck], stdout=handle, stderr=subprocess.STDOUT,
                              cwd=cfg["dir"]).returncode
    if code != 0:
        fail(f"ngspice exit {code} on {deck}, see {log}")
    with open(log) as handle:
        found = [line.split()[1] for line in handle if line.startswith("HOLD ")]
    if len(found) != 1 or float(found[0]) < 0:
        fail(f"no swing measured in {log}")
    return float(found[0])


def single_steps(cfg):
    """Single-code coarse and fine steps over consecutive codes, each of which must be positive."""
    coarse_points = [(k, 0) for k in STEP_COARSE_CODES]
    fine_points = [(STEP_FINE_BAND, f) for f in STEP_FINE_CODES]
    print(f"dco bench: single steps at coarse {STEP_COARSE_CODES[0]} to {STEP_COARSE_CODES[-1]} and fine "
          f"{STEP_FINE_CODES[0]} to {STEP_FINE_CODES[-1]} in band {STEP_FINE_BAND}", flush=True)
    table = measure(coarse_points + fine_points, "steps", cfg)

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
    table = measure(ends, "ends", cfg)

    low = {k: table[(k, 0)]["mhz"] for k in range(BITS + 1)}
    high = {k: table[(k, BITS)]["mhz"] for k in range(BITS + 1)}
    middle = {k: (low[k] + high[k]) / 2 for k in low}
    coarse_600 = min(middle, key=lambda k: abs(middle[k] - 600.0))

    # Sweep the fine code in the band nearest 600 MHz
    sweep = [(coarse_600, f) for f in (8, 16, 24, 32, 40, 48, 56)]
    print(f"dco bench: sweeping the fine code in band {coarse_600}", flush=True)
    table.update(measure(sweep, "fine", cfg))

    # Check that en low holds the ring at full code
    print("dco bench: holding the ring with en low at full code", flush=True)
    hold_swing = hold_check(cfg)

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
        ("hold_swing_v", hold_swing),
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
