#!/usr/bin/env python3
"""Mean gain of the dithered TDC in the locked loop, cycle by cycle."""

import math
import sys

import numpy as np

KP_SCALE = 4096.0      # fine LSB per TDC cell, 12 fractional bits
KI_SCALE = 65536.0     # 16 fractional bits
FRAC = 16
CODES = 8
LFSR_SEED = 0x5A5B     # the logic's reset value


class InputError(Exception):
    pass


def dither_codes(count, seed=LFSR_SEED):
    """The logic's dither codes: x^15 + x^14 + 1 stepped three bits a cycle."""
    state = seed
    codes = np.empty(count, dtype=int)
    for k in range(count):
        codes[k] = state & 7
        state = ((state << 3) & 0x7FFF) | (((state >> 12) ^ (state >> 11)) & 7)
    return codes


def tdc_error(x, threshold, cell, shifts, code, dither=True):
    """e in sixteenths of a cell, as the logic forms it from one sample of
    lead x (s) taken with the sample clock delayed by shifts[code]."""
    ones = 8 + math.ceil((x + shifts[code] - threshold) / cell)
    ones = min(max(ones, 0), 16)
    correction = 2 * code - 7 if dither else 0
    return 16 * (ones - 8) - correction


def check_shifts(shifts, cell):
    if len(shifts) != CODES:
        raise InputError(f"{len(shifts)} sample clock shifts, one for each of the {CODES} codes expected")
    if shifts[0] != 0.0:
        raise InputError("the shift at code 0 must be 0")
    if any(b <= a for a, b in zip(shifts, shifts[1:])):
        raise InputError("the sample clock shifts must grow with the code")
    if shifts[-1] >= cell:
        raise InputError("the dither must span less than one cell")


def locked_loop(gain, kp, ki, threshold, cell, shifts, sigma, offset, cycles, seed, dither=True):
    """Leads and errors (s) of the locked loop.

    gain is G, the lead in TDC cells that one fine LSB moves in a reference
    cycle. kp and ki are register values. The loop runs the RTL's PI with
    its fractional bits, the first-order sigma-delta and one cycle from
    sample to code. offset is the fraction of a fine LSB by which the wanted
    frequency lies above a whole code. Every sample carries a white random
    time error of rms sigma (s), and is taken with the sample clock shifted
    by the shift of its dither code.
    """
    if cycles < 1000:
        raise InputError("the loop needs at least 1000 cycles")
    rng = np.random.default_rng(seed)
    noise = rng.normal(0.0, sigma, cycles) if sigma > 0 else np.zeros(cycles)
    codes = dither_codes(cycles) if dither else np.zeros(cycles, dtype=int)
    shifts = list(shifts) if dither else [0.0] * CODES
    lsb_lead = gain * cell                  # s of lead a cycle for one fine LSB
    integ = 32 << FRAC
    accum = 0
    code = 32
    lead = 0.0
    wanted = 32 + offset
    leads = np.empty(cycles)
    errors = np.empty(cycles)
    top = 63 << FRAC
    for k in range(cycles):
        x = lead + noise[k]
        e = tdc_error(x, threshold, cell, shifts, codes[k], dither)
        leads[k] = x
        errors[k] = e * cell / 16
        # the code of this sample takes effect one cycle later
        lead += (wanted - code) * lsb_lead
        integ = min(max(integ + ((e * ki) >> 4), 0), top)
        y = min(max(integ + e * kp, 0), top)
        total = accum + (y & ((1 << FRAC) - 1))
        accum = total & ((1 << FRAC) - 1)
        code = min((y >> FRAC) + (total >> FRAC), 63)
    return leads, errors


def mean_gain(leads, errors, skip):
    """Least-squares slope of e (s) on the sampled lead."""
    x = leads[skip:] - leads[skip:].mean()
    y = errors[skip:] - errors[skip:].mean()
    if not np.any(x):
        raise InputError("the sampled lead does not move")
    return float(np.dot(x, y) / np.dot(x, x))


def quantiser_gain(gain, kp, ki, threshold, cell, shifts, sigma, cycles=1 << 15, offsets=8, seed=1, dither=True):
    """Mean of the gains over offsets spread evenly across one fine LSB."""
    for name, value in (("G", gain), ("KP", kp), ("cell delay", cell)):
        if not value > 0:
            raise InputError(f"{name} must be positive")
    if ki < 0 or sigma < 0:
        raise InputError("KI and sigma must not be negative")
    check_shifts(shifts, cell)
    gains = []
    for j in range(offsets):
        leads, errors = locked_loop(gain, int(kp), int(ki), threshold, cell, shifts, sigma,
                                    (j + 0.5) / offsets, cycles, seed + j, dither)
        gains.append(mean_gain(leads, errors, cycles // 8))
    return float(np.mean(gains)), gains


def worst_deviation(gains):
    """The largest distance of a gain from one."""
    if not gains or not all(math.isfinite(g) for g in gains):
        raise InputError("the gains must be finite numbers")
    return max(abs(g - 1.0) for g in gains)


def spread(gain, kp, ki, threshold, cell, shifts, sigma, **options):
    """Gains at half, one and twice sigma, and the worst deviation from one."""
    result = {}
    for name, factor in (("half", 0.5), ("one", 1.0), ("twice", 2.0)):
        result[name], _ = quantiser_gain(gain, kp, ki, threshold, cell, shifts, sigma * factor, **options)
    result["deviation"] = worst_deviation([result[name] for name in ("half", "one", "twice")])
    return result


def main(argv):
    if len(argv) != 13:
        raise InputError("usage: quantiser_gain.py G KP KI THRESHOLD CELL SIGMA SHIFT_1 .. SHIFT_7 "
                         "(s, register units, the sample clock shift of codes 1 to 7 against code 0)")
    try:
        gain, kp, ki, threshold, cell, sigma, *shifts = (float(a) for a in argv)
    except ValueError:
        raise InputError("an argument is not a number") from None
    if not all(math.isfinite(v) for v in (gain, kp, ki, threshold, cell, sigma, *shifts)):
        raise InputError("an argument is not finite")
    result = spread(gain, kp, ki, threshold, cell, [0.0] + shifts, sigma)
    print(f"quantiser_gain_half = {result['half']:.4f}")
    print(f"quantiser_gain = {result['one']:.4f}")
    print(f"quantiser_gain_twice = {result['twice']:.4f}")
    print(f"quantiser_gain_deviation_pct = {100 * result['deviation']:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except InputError as error:
        print(f"quantiser_gain: {error}", file=sys.stderr)
        sys.exit(2)
