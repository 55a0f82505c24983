#!/usr/bin/env python3

import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

F_OUT = 5.0e9


def main():
    parser = argparse.ArgumentParser(description="Phase noise of the jitter budget by source")
    parser.add_argument("spectra", nargs="+", help="spectra files written by jitter_budget.py --spectra")
    parser.add_argument("--labels", nargs="+", required=True, help="one title a file, such as the corner")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    if len(args.labels) != len(args.spectra):
        parser.error("give one label a spectra file")

    figure, axes = plt.subplots(1, len(args.spectra), figsize=(5.2 * len(args.spectra), 3.8),
                                sharey=True, squeeze=False)
    for axis, path, label in zip(axes[0], args.spectra, args.labels):
        with open(path) as source:
            names = source.readline().split()
        data = np.loadtxt(path, skiprows=1)
        frequency = data[:, 0]
        total = np.zeros_like(frequency)
        for index, name in enumerate(names[1:], start=1):
            # time error in s^2/Hz to single-sideband phase noise at 5.0 GHz
            level = 10 * np.log10(data[:, index] * (2 * math.pi * F_OUT) ** 2 / 2 + 1e-30)
            if name == "free_ring":
                axis.semilogx(frequency, level, "k:", label="free ring")
                continue
            total += data[:, index]
            axis.semilogx(frequency, level, label=name.replace("_", " "))
        axis.semilogx(frequency, 10 * np.log10(total * (2 * math.pi * F_OUT) ** 2 / 2), color="0.6", lw=4,
                      zorder=0, label="total")
        axis.set_title(f"{label}, estimate")
        axis.set_xlabel("offset (Hz)")
        axis.set_ylim(-170, -80)
        axis.grid(True, which="both", alpha=0.3)
    axes[0][0].set_ylabel("L(f) at 5.0 GHz (dBc/Hz)")
    axes[0][-1].legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(args.output, dpi=60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
