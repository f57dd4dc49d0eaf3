#!/usr/bin/env python3
# Divider and retime bench

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODULI = range(9, 16)
NUMBER = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.M)
FAILURE = re.compile(r"^\s*(error|fatal)\b|failed!|timestep too small|aborted", re.I | re.M)

DECK = """* Divider bench, N = {n}, {label}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/zebrel_divider.spice"
.param period={period}

* Supply through the package, with the node's decoupling
vsupply supply 0 {{vdd}}
rsupply supply supply_r 1
lsupply supply_r vdd_dut 1n
xdecap vdd_dut 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Clock source and the buffer pair standing in for the oscillator's output buffer
vdriver vdd_driver 0 {{vdd}}
vclock source 0 pulse(0 {{vdd}} 0 100p 100p {{period/2-100p}} {{period}})
rsource source buffer_in 100
xb1 buffer_mid buffer_in vdd_driver vdd_driver sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2 buffer_mid buffer_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3 tree_fb buffer_mid vdd_driver vdd_driver sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb4 tree_fb buffer_mid 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Modulus bits
vp0 p0 0 {p0}
vp1 p1 0 {p1}
vp2 p2 0 {p2}

* Blocks under test
xdivider vdd_dut 0 tree_fb p0 p1 p2 div_out clk_half zebrel_divider
xretime vdd_dut 0 div_out tree_fb clk_fb zebrel_retime

* Load the logic clock with its net and two detector input muxes, and the half clock with its counter
cfb_wire clk_fb 0 20f
vload vdd_load 0 {{vdd}}
xmux_a vdd_load 0 0 clk_fb vdd_load mux_a zebrel_mux
xmux_b vdd_load 0 0 clk_fb vdd_load mux_b zebrel_mux
cmux_a mux_a 0 4f
cmux_b mux_b 0 4f
chalf clk_half 0 10f

.tran {step} {stop}

.control
run
let half = {vdd}/2
meas tran rise1 when v({probe})=$&half rise=1 td={settle}
meas tran rise2 when v({probe})=$&half rise=2 td={settle}
meas tran rise3 when v({probe})=$&half rise=3 td={settle}
meas tran rise4 when v({probe})=$&half rise=4 td={settle}
meas tran fall1 when v({probe})=$&half fall=1 td=$&rise1
meas tran clock1 when v(tree_fb)=$&half rise=1 td={settle}
meas tran clock11 when v(tree_fb)=$&half rise=11 td={settle}
meas tran half1 when v(clk_half)=$&half rise=1 td={settle}
meas tran half2 when v(clk_half)=$&half rise=2 td={settle}
meas tran supply avg i(vsupply) from=$&rise1 to=$&rise4
let clock = (clock11 - clock1) / 10
let ratio1 = (rise2 - rise1) / clock
let ratio2 = (rise3 - rise2) / clock
let ratio3 = (rise4 - rise3) / clock
let high = (fall1 - rise1) * 1e9
let low = (rise2 - fall1) * 1e9
let half_ratio = (half2 - half1) / clock
let lag = rise1 - clock1
let clock_to_q = (lag - clock * floor(lag / clock)) * 1e12
let power = -supply * {vdd} * 1e3
echo "ratio1 = $&ratio1"
echo "ratio2 = $&ratio2"
echo "ratio3 = $&ratio3"
echo "high = $&high"
echo "low = $&low"
echo "half_ratio = $&half_ratio"
echo "clock_to_q = $&clock_to_q"
echo "power = $&power"
.endc
.end
"""


def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"divider bench: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def simulate(folder, n, frequency, label, env, probe):
    code = n - 8
    vdd = float(env["SIGNOFF_VDD"])
    period = 1.0 / frequency
    cycles = 7 * n
    settle = 4 * n * period
    deck = DECK.format(
        n=n, label=label, header=Path(env["SIGNOFF_HEADER"]).resolve(),
        netlist=Path(env["SIGNOFF_NETLIST"]).resolve(), root=ROOT, period=period, vdd=vdd,
        p0=vdd * (code & 1), p1=vdd * (code >> 1 & 1), p2=vdd * (code >> 2 & 1),
        step=period / 50, stop=settle + cycles * period, settle=settle, probe=probe)
    path = folder / f"{label}_n{n}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    values = {name: float(value) for name, value in NUMBER.findall(log)}
    wanted = ["ratio1", "ratio2", "ratio3", "half_ratio", "clock_to_q", "high", "low", "power"]
    problem = FAILURE.search(log)
    if done.returncode != 0 or problem or any(name not in values for name in wanted):
        reason = problem.group(0).strip() if problem else f"exit {done.returncode} or a missing value"
        raise RuntimeError(f"{path.name} failed ({reason}); see {path.with_suffix('.log')}")
    return values


def main():
    env = environment()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "divider")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    print(f"divider bench at {env['SIGNOFF_CORNER']} ({env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C) in {folder}", flush=True)

    # Run the logic clock at 600 MHz, and the divider alone at 1.8 GHz and at 250 MHz
    jobs = [(n, 600e6, "f600m", "clk_fb") for n in MODULI] + [(n, 1.8e9, "f1g8", "div_out") for n in MODULI]
    jobs += [(n, 250e6, "f250m", "div_out") for n in MODULI]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {job: pool.submit(simulate, folder, *job[:3], env, job[3]) for job in jobs}
        results = {}
        for job, future in futures.items():
            try:
                results[job] = future.result()
            except RuntimeError as error:
                sys.exit(f"divider bench: {error}")
            print(f"  {job[2]} N = {job[0]} done", flush=True)

    # Report phases and ratios at 600 MHz
    shortest = 100.0
    for n in MODULI:
        values = results[(n, 600e6, "f600m", "clk_fb")]
        print(f"n{n}_ratio = {values['ratio1']:.3f}")
        print(f"n{n}_high_ns = {values['high']:.3f}")
        print(f"n{n}_low_ns = {values['low']:.3f}")
        period = values["high"] + values["low"]
        shortest = min(shortest, 100 * values["high"] / period, 100 * values["low"] / period)
    print(f"min_phase_pct = {shortest:.2f}")
    print(f"power_mw_n12 = {results[(12, 600e6, 'f600m', 'clk_fb')]['power']:.4f}")
    print(f"n12_clock_to_q_ps = {results[(12, 600e6, 'f600m', 'clk_fb')]['clock_to_q']:.1f}")

    # Check every modulus over three output periods, and the half clock over one
    for frequency, label, probe, name in [(600e6, "f600m", "clk_fb", "divides_600m"), (1.8e9, "f1g8", "div_out", "divides_1g8"),
                                          (250e6, "f250m", "div_out", "divides_250m")]:
        divides = 1
        for n in MODULI:
            values = results[(n, frequency, label, probe)]
            ratios = [values[f"ratio{k}"] for k in (1, 2, 3)]
            good = all(abs(ratio - n) < 0.05 for ratio in ratios) and abs(values["half_ratio"] - 2 * n) < 0.1
            print(f"  {label} N = {n}: ratios {' '.join(f'{ratio:.3f}' for ratio in ratios)},"
                  f" half {values['half_ratio']:.3f}", "divides" if good else "FAILS")
            divides &= good
        print(f"{name} = {int(divides)}")


if __name__ == "__main__":
    main()
