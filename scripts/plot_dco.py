#!/usr/bin/env python3
import argparse
import csv
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

READING = re.compile(r"band (\d+) fine (\d+): ([0-9.]+) GHz")


def from_log(path):
    points = {}
    with open(path) as log:
        for line in log:
            match = READING.search(line)
            if match and not line.startswith("mismatch"):
                band, fine, f = int(match[1]), int(match[2]), float(match[3])
                points[(band, fine)] = f
    return points


def from_table(path):
    with open(path) as table:
        return {(int(row["band"]), int(row["fine"])): float(row["frequency_ghz"])
                for row in csv.DictReader(table)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+", help="LABEL=PATH, a bench log or a sweep.csv")
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for run in args.runs:
        label, _, path = run.partition("=")
        points = from_table(path) if path.endswith(".csv") else from_log(path)
        if not points:
            sys.exit(f"plot_dco: no readings in {path}")
        # 32 fine codes to a band, near the coarse step
        codes = sorted(points, key=lambda key: key[0] + key[1] / 32)
        axes.plot([band + fine / 32 for band, fine in codes], [points[key] for key in codes],
                  ".-", markersize=4, linewidth=0.8, label=label)
    axes.axhspan(2.5, 5.0, color="0.9", zorder=0)
    axes.set_yscale("log")
    axes.set_xlabel("band + fine code / 32")
    axes.set_ylabel("frequency (GHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
