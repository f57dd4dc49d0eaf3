#!/usr/bin/env python3
# Plot of the DCO tuning table

import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    if len(sys.argv) != 3:
        print("usage: plot_tuning.py dco_table.csv out.png", file=sys.stderr)
        sys.exit(2)
    table, image = sys.argv[1], sys.argv[2]

    # Read the measured points
    points = {}
    with open(table) as handle:
        for row in csv.DictReader(handle):
            points[(int(row["coarse"]), int(row["fine"]))] = float(row["mhz"])
    if not points:
        print(f"plot_tuning.py: no points in {table}", file=sys.stderr)
        sys.exit(1)
    print(f"plot_tuning.py: {len(points)} points from {table}")

    # Draw both ends of every coarse band
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    bands = sorted(c for c in {c for c, _ in points} if (c, 0) in points and (c, 63) in points)
    low = [points[(c, 0)] for c in bands]
    high = [points[(c, 63)] for c in bands]
    left.fill_between(bands, low, high, color="tab:blue", alpha=0.25, linewidth=0)
    left.plot(bands, low, color="tab:blue", linewidth=0.8, label="fine 0")
    left.plot(bands, high, color="tab:red", linewidth=0.8, label="fine 63")
    left.legend(fontsize=7)
    left.set_xlabel("coarse code")
    left.set_ylabel("frequency (MHz)")
    left.grid(alpha=0.3)

    # Show the fine sweep of the band nearest 600 MHz
    swept = [c for c in {c for c, _ in points} if sum(1 for p in points if p[0] == c) > 2]
    for coarse in swept:
        codes = sorted(f for c, f in points if c == coarse)
        right.plot(codes, [points[(coarse, f)] for f in codes], marker="o", markersize=3,
                   label=f"coarse {coarse}")
        for neighbour in (coarse - 1, coarse + 1):
            if (neighbour, 0) in points and (neighbour, 63) in points:
                right.plot([0, 63], [points[(neighbour, 0)], points[(neighbour, 63)]], linestyle="--",
                           linewidth=0.8, label=f"coarse {neighbour}, ends")
    right.set_xlabel("fine code")
    right.set_ylabel("frequency (MHz)")
    right.grid(alpha=0.3)
    right.legend(fontsize=7)

    figure.suptitle("DCO tuning, tt 1.8 V 27 C, schematic (DCO bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(image)
    print(f"plot_tuning.py: wrote {image}")


if __name__ == "__main__":
    main()
