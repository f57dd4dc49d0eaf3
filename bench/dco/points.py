# Zebrel DCO bench points

import re

from dco import UNITS, check_merged, code_levels, held_point, point_deck
from zebrel_bench import BenchError, measures, parallel, say

# Ring speed against tt, only to set each run's time step and length
SPEED = {"tt": 1.0, "ss": 0.7, "ff": 1.3}
SKIP_RISES = 2
# Three periods read the same frequency as five within 0.02% over 16 band ends at tt
MEASURED_PERIODS = 3
# Fifty steps a cycle of a ring up to 1.2 times faster than its guess
STEPS_PER_GUESS = 60
FIGURES = ("t_first", "t_last", "i_supply", "t_rise", "t_fall", "t_high", "merged_spread_v")


def guess_hz(coarse, speed):
    return speed * (300e6 + 12.5e6 * coarse)


def analysis(vdd, step, stop, saves, check, shift=None):
    """One transient from the held ring, with the rises of the tree and the ring's high time measured.
    shift, (source, volts), moves one of the deck's DC sources at vdd, such as vsupply_dco or vlogic."""
    first, last = SKIP_RISES, SKIP_RISES + MEASURED_PERIODS
    return "\n".join([
        saves,
        "save v(clk_out) v(osc) vsupply_dco#branch",
        *([f"alter {shift[0]} dc = {vdd + shift[1]:.6g}"] if shift else []),
        f"tran {step:.4g} {stop:.6e} 0 {step:.4g}",
        f"meas tran t_first when v(clk_out)={vdd / 2:g} rise={first}",
        f"meas tran t_last when v(clk_out)={vdd / 2:g} rise={last}",
        "meas tran i_supply avg i(vsupply_dco) from=t_first to=t_last",
        f"meas tran t_rise trig v(clk_out) val={0.1 * vdd:g} rise={first} targ v(clk_out) val={0.9 * vdd:g} rise={first}",
        f"meas tran t_fall trig v(clk_out) val={0.9 * vdd:g} fall={first} targ v(clk_out) val={0.1 * vdd:g} fall={first}",
        # The ring node starts high while the ring is held, so its first crossing is a fall
        f"meas tran t_high trig v(osc) val={vdd / 2:g} rise={first} targ v(osc) val={vdd / 2:g} fall={first + 1}",
        check,
    ])


def point(corner, coarse, fine, shift=None):
    """Frequency, supply power, tree edges and ring duty at one code, in a run from the held ring, with
    one DC source moved by shift, (source, volts), if given."""
    speed = SPEED.get(corner.process, SPEED["ss"])
    name = f"c{coarse}_f{fine}" + (f"_{shift[0]}_{shift[1] * 1e3:+.0f}mv" if shift else "")
    levels = code_levels(coarse, fine)
    cells, saves, check = held_point(corner.netlist.read_text(), levels, f"{name} run")
    step = 1 / (STEPS_PER_GUESS * guess_hz(coarse, speed))

    # Run again three times longer when the ring gave too few rises
    for stretch in (1, 3):
        stop = 0.5e-9 + stretch * 1.2 * (SKIP_RISES + MEASURED_PERIODS + 1) / guess_hz(coarse, speed)
        deck = point_deck(f"DCO bench, coarse {coarse} fine {fine}", levels, "",
                          analysis(corner.vdd, step, stop, saves, check, shift))
        try:
            found = measures(corner.run(deck, name, cells=cells), *FIGURES)
            break
        except BenchError:
            log = (corner.folder / name / f"{name}.log").read_text()
            if stretch > 1 or not re.search(r"measure\s+t_(first|last)\b.*out of interval", log):
                raise
            say(f"{name}: too few rises in {stop * 1e9:.1f} ns, running it three times longer")
    check_merged(found["merged_spread_v"], name)
    period = (found["t_last"] - found["t_first"]) / MEASURED_PERIODS
    return {"mhz": 1e-6 / period, "power_mw": -found["i_supply"] * corner.vdd * 1e3, "t_rise": found["t_rise"],
            "t_fall": found["t_fall"], "duty": found["t_high"] / period}


def measure(corner, codes):
    """Every code's point, at most two runs at once."""
    say(f"{len(codes)} codes, each its own run")
    return dict(zip(codes, parallel(lambda code: point(corner, *code), codes, workers=2)))


def hold_deck(vdd, saves, check):
    """Every unit on with en held low, and the swing left on the ring node after 5 ns. en's source sits on
    the logic's high level, so it holds en low at minus vdd."""
    return point_deck("DCO bench, held at full code", code_levels(UNITS, UNITS), "", "\n".join([
        saves, "save v(osc)", f"alter @ven[pwl] = [ 0 {-vdd:g} ]", "tran 20p 20n 0 20p",
        "meas tran swing pp v(osc) from=5n to=20n", check]))
