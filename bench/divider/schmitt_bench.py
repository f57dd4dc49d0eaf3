#!/usr/bin/env python3
# Reference receiver bench

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NUMBER = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.M)
FAILURE = re.compile(r"^\s*(error|fatal)\b|failed!|timestep too small|aborted", re.I | re.M)

COMMON = """.include "{header}"
.include "{netlist}"

* Supply through the package
vsupply supply 0 {{vdd}}
rsupply supply supply_r 1
lsupply supply_r vdd_dut 1n
xdecap vdd_dut 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Receiver, loaded with its clock net and the detector input mux
xrx vdd_dut 0 ref_in ref_clk zebrel_schmitt
cclock_wire ref_clk 0 20f
vload vdd_load 0 {{vdd}}
xmux vdd_load 0 0 ref_clk vdd_load mux_out zebrel_mux
cmux mux_out 0 4f
"""

RAMP = """* Receiver thresholds on a slow ramp
{common}
* Ramp up and down over 2 us each, through the pad's 50 ohm
vramp source 0 pwl(0 0 0.2u 0 2.2u {{vdd}} 2.4u {{vdd}} 4.4u 0 4.6u 0)
rsource source ref_in 50

.tran 1n 4.6u

.control
run
let half = {vdd}/2
meas tran up_time when v(ref_clk)=$&half rise=1
meas tran down_time when v(ref_clk)=$&half fall=1
meas tran vth_up find v(ref_in) at=$&up_time
meas tran vth_down find v(ref_in) at=$&down_time
let hysteresis = (vth_up - vth_down) * 1e3
echo "vth_up_v = $&vth_up"
echo "vth_down_v = $&vth_down"
echo "hysteresis_mv = $&hysteresis"
.endc
.end
"""

CLOCK = """* Receiver delay and power with the 50 MHz reference
{common}
* Reference with 3 ns edges through 50 ohm
vclock source 0 pulse(0 {{vdd}} 2n 3n 3n 7n 20n)
rsource source ref_in 50

.tran 10p 100n

.control
run
let half = {vdd}/2
meas tran delay_rise trig v(ref_in) val=$&half rise=3 targ v(ref_clk) val=$&half rise=3
meas tran delay_fall trig v(ref_in) val=$&half fall=3 targ v(ref_clk) val=$&half fall=3
meas tran edge_rise trig v(ref_clk) val={low} rise=3 targ v(ref_clk) val={high} rise=3
meas tran supply avg i(vsupply) from=40n to=100n
let rise_ps = delay_rise * 1e12
let fall_ps = delay_fall * 1e12
let edge_ps = edge_rise * 1e12
let power = -supply * {vdd} * 1e6
echo "delay_rise_ps = $&rise_ps"
echo "delay_fall_ps = $&fall_ps"
echo "edge_rise_ps = $&edge_ps"
echo "power_uw = $&power"
.endc
.end
"""


def run(folder, name, text, wanted):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    values = dict(NUMBER.findall(log))
    problem = FAILURE.search(log)
    if done.returncode != 0 or problem or any(key not in values for key in wanted):
        reason = problem.group(0).strip() if problem else f"exit {done.returncode} or a missing value"
        sys.exit(f"schmitt bench: {path.name} failed ({reason}); see {path.with_suffix('.log')}")
    return values


def main():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"schmitt bench: {', '.join(missing)} not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "schmitt")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    common = COMMON.format(header=Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                           netlist=Path(os.environ["SIGNOFF_NETLIST"]).resolve(), vdd=vdd)
    print(f"schmitt bench at {os.environ['SIGNOFF_CORNER']} in {folder}", flush=True)

    # Find the thresholds
    print("  slow ramp", flush=True)
    ramp = run(folder, "ramp", RAMP.format(common=common, vdd=vdd), ["vth_up_v", "vth_down_v", "hysteresis_mv"])

    # Measure delay and power
    print("  50 MHz clock", flush=True)
    clock = run(folder, "clock", CLOCK.format(common=common, vdd=vdd, low=0.1 * vdd, high=0.9 * vdd),
                ["delay_rise_ps", "delay_fall_ps", "edge_rise_ps", "power_uw"])

    for key in ["vth_up_v", "vth_down_v", "hysteresis_mv"]:
        print(f"{key} = {float(ramp[key]):.4g}")
    for key in ["delay_rise_ps", "delay_fall_ps", "edge_rise_ps", "power_uw"]:
        print(f"{key} = {float(clock[key]):.4g}")


if __name__ == "__main__":
    main()
