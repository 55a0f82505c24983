#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

F_REF = 250e6
T_CLOSE = 13.5e-9  # the model's closing edge
ERRORS = {
    "transistors": re.compile(r"^check run: div-to-reference error (.*) ps$", re.M),
    "model": re.compile(r"^phase step, model: div-to-reference error (.*) ps$", re.M),
}


def fail(message):
    print(f"plot_lock: {message}", file=sys.stderr)
    sys.exit(2)


def step_errors(log):
    result = {}
    for name, pattern in ERRORS.items():
        match = pattern.search(log)
        if not match:
            fail(f"no {name} errors of the phase step in the log")
        try:
            result[name] = [float(value) for value in match.group(1).split()]
        except ValueError:
            fail(f"garbled {name} errors: {match.group(1)}")
    return result


def settling_leads(path):
    if not path.is_file():
        fail(f"no settling table at {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    times = data[:, names.index("time")]
    edges = T_CLOSE + 15e-12 + np.arange(0, 101) / F_REF
    edges = edges[edges <= times[-1]]
    lead = np.interp(edges, times, data[:, names.index("v(lead)")])
    fine = np.interp(edges, times, data[:, names.index("v(fine_code)")])
    return (edges - edges[0]) * 1e9, lead, fine


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="loop bench folder of one corner")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()
    log_path = arguments.folder / "command.log"
    if not log_path.is_file():
        fail(f"no log at {log_path}")
    steps = step_errors(log_path.read_text())
    cycles, lead, fine = settling_leads(arguments.folder / "settling" / "settling.txt")

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.4))
    top.plot(cycles, lead, ".-", markersize=3)
    top.set_ylabel("div lead (ps)")
    top.set_title(f"Settling run, model DCO and transistor TDC {arguments.title}".strip())
    middle.plot(cycles, fine, ".-", markersize=3)
    middle.set_ylabel("fine code")
    middle.set_xlabel("time after closing (ns)")
    for name, errors in steps.items():
        bottom.plot(np.arange(len(errors)) * 4.0, errors, "o-" if name == "model" else "s-", label=name)
    bottom.set_ylabel("div lead (ps)")
    bottom.set_xlabel("time after closing (ns)")
    bottom.set_title("Phase step at closing: model and transistor run")
    bottom.legend()
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=80)


if __name__ == "__main__":
    main()
