#!/usr/bin/env python3

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from jitter_budget import InputError, loop_figures  # noqa: E402

KP_SCALE = 4096.0
KI_SCALE = 65536.0


def parse_set(text):
    """N:G:KP:KI, the gains in register units."""
    fields = text.split(":")
    if len(fields) != 4:
        raise InputError(f"'{text}' is not N:G:KP:KI")
    try:
        ratio = int(fields[0])
        gain, kp, ki = (float(field) for field in fields[1:])
    except ValueError:
        raise InputError(f"'{text}' holds a field that is not a number") from None
    if ratio < 1 or gain <= 0 or kp <= 0 or ki < 0:
        raise InputError(f"'{text}' holds a ratio, gain or KP that is not positive, or a negative KI")
    return ratio, gain, kp / KP_SCALE, ki / KI_SCALE


def response(t_ref, sets):
    result = {}
    for ratio, gain, kp, ki in sets:
        if ratio in result:
            raise InputError(f"ratio {ratio} given twice")
        result[ratio] = loop_figures(gain, kp, ki, t_ref)
    return result


def main(argv):
    if len(argv) < 2:
        raise InputError("usage: loop_response.py T_REF N:G:KP:KI...")
    try:
        t_ref = float(argv[0])
    except ValueError:
        raise InputError(f"reference period '{argv[0]}' is not a number") from None
    result = response(t_ref, [parse_set(text) for text in argv[1:]])
    for ratio in sorted(result):
        figures = result[ratio]
        print(f"N = {ratio}: bandwidth {figures['bandwidth'] / 1e6:.3f} MHz, "
              f"phase margin {figures['margin']:.2f} deg, peaking {figures['peaking']:.2f} dB")
    print(f"bw_min_mhz = {min(f['bandwidth'] for f in result.values()) / 1e6:.3f}")
    print(f"bw_max_mhz = {max(f['bandwidth'] for f in result.values()) / 1e6:.3f}")
    print(f"pm_min_deg = {min(f['margin'] for f in result.values()):.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except InputError as error:
        print(f"loop_response: {error}", file=sys.stderr)
        sys.exit(2)
