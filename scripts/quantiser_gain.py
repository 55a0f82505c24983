#!/usr/bin/env python3
"""Mean gain of the dithered TDC in the locked loop, cycle by cycle."""

import math
import sys

import numpy as np

KP_SCALE = 4096.0      # fine LSB per TDC cell, 12 fractional bits
KI_SCALE = 65536.0     # 16 fractional bits
FRAC = 16


class InputError(Exception):
    pass


def tdc_error(x, threshold, cell, dither_step, dither):
    """e in half cells, as the logic forms it from one sample of lead x (s)."""
    code = 8 + math.ceil((x + dither_step * dither - threshold) / cell)
    code = min(max(code, 0), 16)
    return 2 * (code - 8) - dither


def locked_loop(gain, kp, ki, threshold, cell, dither_step, sigma, offset, cycles, seed, dither=True):
    """Leads and errors of the locked loop.

    gain is G, the lead in TDC cells that one fine LSB moves in a reference
    cycle. kp and ki are register values. The loop runs the RTL's PI with
    its fractional bits, the first-order sigma-delta and one cycle from
    sample to code. offset is the fraction of a fine LSB by which the wanted
    frequency lies above a whole code. Every sample carries a white random
    time error of rms sigma (s).
    """
    if cycles < 1000:
        raise InputError("the loop needs at least 1000 cycles")
    rng = np.random.default_rng(seed)
    noise = rng.normal(0.0, sigma, cycles) if sigma > 0 else np.zeros(cycles)
    lsb_lead = gain * cell                  # s of lead a cycle for one fine LSB
    integ = 32 << FRAC
    accum = 0
    code = 32
    lead = 0.0
    wanted = 32 + offset
    leads = np.empty(cycles)
    errors = np.empty(cycles)
    half = 0
    for k in range(cycles):
        x = lead + noise[k]
        e = tdc_error(x, threshold, cell, dither_step, half) if dither else tdc_error(x, threshold, cell, 0.0, 0)
        leads[k] = x
        errors[k] = e
        half = 1 - half if dither else 0
        # the code of this sample takes effect one cycle later
        lead += (wanted - code) * lsb_lead
        integ = min(max(integ + ((e * ki) >> 1), 0), 63 << FRAC)
        y = min(max(integ + ((e * kp) << (FRAC - 13)), 0), 63 << FRAC)
        total = accum + (y & ((1 << FRAC) - 1))
        accum = total & ((1 << FRAC) - 1)
        code = min((y >> FRAC) + (total >> FRAC), 63)
    return leads, errors


def mean_gain(leads, errors, cell, skip):
    """Least-squares slope of e (in s, half a cell a step) on the sampled lead, over the linear TDC gain."""
    x = leads[skip:] - leads[skip:].mean()
    y = errors[skip:] * cell / 2
    y = y - y.mean()
    if not np.any(x):
        raise InputError("the sampled lead does not move")
    return float(np.dot(x, y) / np.dot(x, x))


def quantiser_gain(gain, kp, ki, threshold, cell, dither_step, sigma, cycles=1 << 15, offsets=8, seed=1, dither=True):
    """Mean of the gains over offsets spread evenly across one fine LSB."""
    for name, value in (("G", gain), ("KP", kp), ("cell delay", cell)):
        if not value > 0:
            raise InputError(f"{name} must be positive")
    if ki < 0 or sigma < 0 or dither_step < 0 or dither_step >= cell:
        raise InputError("KI and sigma must not be negative, and the dither step must lie within one cell")
    gains = []
    for j in range(offsets):
        leads, errors = locked_loop(gain, int(kp), int(ki), threshold, cell, dither_step, sigma,
                                    (j + 0.5) / offsets, cycles, seed + j, dither)
        gains.append(mean_gain(leads, errors, cell, cycles // 8))
    return float(np.mean(gains)), gains


def main(argv):
    if len(argv) != 7:
        raise InputError("usage: quantiser_gain.py G KP KI THRESHOLD CELL DITHER_STEP SIGMA (s, register units)")
    try:
        gain, kp, ki, threshold, cell, dither_step, sigma = (float(a) for a in argv)
    except ValueError:
        raise InputError("an argument is not a number") from None
    value, gains = quantiser_gain(gain, kp, ki, threshold, cell, dither_step, sigma)
    print("gains by offset: " + " ".join(f"{g:.3f}" for g in gains))
    print(f"quantiser_gain = {value:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except InputError as error:
        print(f"quantiser_gain: {error}", file=sys.stderr)
        sys.exit(2)
