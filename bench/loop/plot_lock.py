#!/usr/bin/env python3
# Lock transient plot

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from zebrel_bench import BenchError, measures, read_columns, rising_edges  # noqa: E402

LOCK_BOUND_PS = 100


def run_conditions(run, name):
    """Corner, N and supply of a loop run, from its deck title and header."""
    deck = run / name / f"{name}.spice"
    if not deck.is_file():
        raise BenchError(f"{deck} does not exist")
    title = deck.read_text().split("\n", 1)[0]
    found = re.fullmatch(r"\* Zebrel closed loop at (\S+), N = (\d+), (\w+) run", title.strip())
    if not found:
        raise BenchError(f"{deck}: title line '{title}' names no corner, N and run")
    supply = re.search(r"(?m)^\.param vdd=(\S+)", (run / "header.spice").read_text())
    if not supply:
        raise BenchError(f"{run / 'header.spice'} sets no vdd")
    return found[1], int(found[2]), float(supply[1])


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_lock.py RUN_FOLDER PNG [step|whole]")
    run, png = Path(sys.argv[1]), sys.argv[2]
    name = sys.argv[3] if len(sys.argv) == 4 else "step"
    try:
        corner, divide, vdd = run_conditions(run, name)
        placed = measures((run / name / f"{name}.log").read_text(), "placed_delay")["placed_delay"]
        times, a_values, b_values = read_columns(run / name / "wave.txt", "v(xcore.det_a)", "v(xcore.det_b)")
    except (BenchError, OSError) as error:
        sys.exit(f"plot_lock.py: {error}")

    # Pair each clk_fb edge after the reference's placement with the nearest reference edge
    own, other = rising_edges(times, a_values, vdd / 2), rising_edges(times, b_values, vdd / 2)
    other = [edge for edge in other if edge > placed]
    points = []
    for edge in (edge for edge in own if edge > placed):
        nearest = min(other, key=lambda t: abs(t - edge))
        if abs(nearest - edge) < 10e-9:
            points.append((edge * 1e6, (edge - nearest) * 1e12))
    if not points:
        sys.exit("plot_lock.py: no edge pairs")

    # Plot the error at each comparison
    figure, axes = plt.subplots(figsize=(8, 3.2))
    axes.plot([p[0] for p in points], [p[1] for p in points], ".-", markersize=3, linewidth=0.8)
    axes.axhspan(-LOCK_BOUND_PS, LOCK_BOUND_PS, color="0.9", label=f"lock window, {LOCK_BOUND_PS} ps")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("clk_fb - reference (ps)")
    axes.set_title(f"Lock transient, {corner}, N = {divide}: transistor loop, logic in d_cosim\n"
                   f"{name} run of bench loop in {run}, schematic", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    print(f"[plot] {len(points)} comparisons to {png}")


if __name__ == "__main__":
    main()
