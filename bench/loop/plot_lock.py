#!/usr/bin/env python3
# Lock transient plot

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
from zebrel_bench import read_columns, rising_edges  # noqa: E402


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: plot_lock.py WAVE VDD PNG TITLE")
    wave, vdd, png, title = sys.argv[1], float(sys.argv[2]), sys.argv[3], sys.argv[4]

    # Read the detector inputs
    times, a_values, b_values = read_columns(wave, "v(xcore.det_a)", "v(xcore.det_b)")

    # Pair each clk_fb edge with the nearest reference edge
    own, other = rising_edges(times, a_values, vdd / 2), rising_edges(times, b_values, vdd / 2)
    points = []
    for edge in own:
        nearest = min(other, key=lambda t: abs(t - edge))
        if abs(nearest - edge) < 10e-9:
            points.append((edge * 1e6, (edge - nearest) * 1e12))
    if not points:
        sys.exit("no edge pairs")

    # Plot the error at each comparison
    figure, axes = plt.subplots(figsize=(8, 3.2))
    axes.plot([p[0] for p in points], [p[1] for p in points], ".-", markersize=3, linewidth=0.8)
    axes.axhspan(-100, 100, color="0.9", label="lock window, 100 ps")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("clk_fb - reference (ps)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    print(f"[plot] {len(points)} comparisons to {png}")


if __name__ == "__main__":
    main()
