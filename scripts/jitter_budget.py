#!/usr/bin/env python3

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

RING_NODES = ("v(ring_out)", "v(xdco.ring_1)", "v(xdco.ring_2)")
STAGE = "xdco.xstage_0"
DEVICES = {"pull-down": "nfall", "pull-up": "npull", "header": "nheader"}
F_OUT = 5.0e9
BAND = (1e4, 1e8)
FLICKER_PROBE = 1e4  # Hz, where flicker is read from each spectrum
HARMONICS = 5
SETTLE_PERIODS = 1.0  # a kick's ringing is gone one period later
LINEARITY_LIMIT = 0.15  # of the ISF's rms
REF_BUFFER_JITTER = 0.2e-12  # s rms a reference edge, hand estimate


class InputError(Exception):
    pass


# TABLES
def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no table at {path}")
    lines = path.read_text().split("\n")
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise InputError(f"{path} holds no data")
    names = lines[0].split()
    try:
        values = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise InputError(f"{path}: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise InputError(f"{path}: rows do not match the {len(names)} names of its header")
    if not np.all(np.isfinite(values)):
        raise InputError(f"{path}: a value is not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def column(table, name, path=""):
    if name not in table:
        raise InputError(f"{path}: no column {name} (have {', '.join(table)})")
    return table[name]


def crossings(times, values, threshold, edge):
    above = values >= threshold
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


# IMPULSE SENSITIVITY
def edge_delays(free, kicked, threshold):
    """Every crossing of every ring node in the unkicked run, with the delay
    of the same crossing in the kicked run."""
    times, delays = [], []
    for node in RING_NODES:
        for edge in ("rise", "fall"):
            a = crossings(column(free, "time"), column(free, node), threshold, edge)
            b = crossings(column(kicked, "time"), column(kicked, node), threshold, edge)
            if abs(len(a) - len(b)) > 1:
                raise InputError(f"{node} has {len(a)} {edge} crossings unkicked and {len(b)} kicked")
            count = min(len(a), len(b))
            times.append(a[:count])
            delays.append(b[:count] - a[:count])
    times = np.concatenate(times)
    delays = np.concatenate(delays)
    order = np.argsort(times)
    return times[order], delays[order]


def kick_shifts(edge_times, delays, kick_times, period):
    """Lasting delay added by each kick: the mean delay of the edges between
    its settling and the next kick, less the same before it."""
    ends = np.append(kick_times[1:], edge_times[-1] + period)
    levels = []
    start = edge_times[0]
    for k in range(-1, len(kick_times)):
        low = start if k < 0 else kick_times[k] + SETTLE_PERIODS * period
        high = (kick_times[0] if k < 0 else ends[k]) - 0.05 * period
        inside = (edge_times >= low) & (edge_times <= high)
        if inside.sum() < 2:
            raise InputError(f"kick {k}: fewer than 2 edges between {low:.4e} and {high:.4e} s")
        levels.append(delays[inside].mean())
    return np.diff(np.array(levels))


def kick_phases(rises, kick_times):
    """Phase of each kick in cycles, zero at a rising crossing of ring_out."""
    index = np.searchsorted(rises, kick_times) - 1
    if np.any(index < 0) or np.any(index + 1 >= len(rises)):
        raise InputError("a kick lies outside the rising edges of ring_out")
    return (kick_times - rises[index]) / (rises[index + 1] - rises[index])


def fourier_fit(phases, values, harmonics=HARMONICS):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * n * phases), np.sin(2 * math.pi * n * phases)]
    matrix = np.array(columns).T
    if len(phases) < matrix.shape[1] + 2:
        raise InputError(f"{len(phases)} kicks cannot fit {harmonics} harmonics")
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    result = np.full_like(phases, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * n - 1] * np.cos(2 * math.pi * n * phases)
        result += coefficients[2 * n] * np.sin(2 * math.pi * n * phases)
    return result


def fourier_rms(coefficients):
    return math.sqrt(coefficients[0] ** 2 + 0.5 * np.sum(np.asarray(coefficients[1:]) ** 2))


def isf(free, kicked, kicks, vdd):
    """Phase shift per unit charge, in rad/C, as a Fourier series in the phase
    (cycles) of ring_out, with the linearity of the doubled kicks."""
    threshold = vdd / 2
    kick_times, charges = kicks[:, 0], kicks[:, 1]
    rises = crossings(column(free, "time"), column(free, "v(ring_out)"), threshold, "rise")
    window = (rises > kick_times[0]) & (rises < kick_times[-1])
    if window.sum() < 4:
        raise InputError("too few rising edges of ring_out under the kicks")
    period = np.mean(np.diff(rises[window]))
    edge_times, delays = edge_delays(free, kicked, threshold)
    shifts = kick_shifts(edge_times, delays, kick_times, period)
    phases = kick_phases(rises, kick_times)
    per_charge = -2 * math.pi * shifts / period / charges
    small = charges == charges.min()
    if small.all():
        raise InputError("no kick of a second size, so linearity cannot be checked")
    coefficients = fourier_fit(phases[small], per_charge[small])
    deviation = per_charge[~small] - fourier_value(coefficients, phases[~small])
    linearity = math.sqrt(np.mean(deviation ** 2)) / fourier_rms(coefficients)
    return {
        "coefficients": coefficients, "period": period, "phases": phases, "per_charge": per_charge,
        "small": small, "linearity": linearity, "charges": np.unique(charges),
    }


# DEVICE NOISE
def noise_groups(path):
    """Current noise densities (A^2/Hz) at ring_out by group, from a .noise
    spectrum taken through a 1 Ohm transresistance."""
    table = read_table(path)
    frequency = column(table, "frequency", path)
    total = column(table, "onoise_spectrum", path) ** 2
    groups = {}
    for group, device in DEVICES.items():
        groups[group] = column(table, f"onoise_n.{STAGE}.{device}", path) ** 2
    groups["bank and loads"] = np.maximum(total - sum(groups.values()), 0.0)
    return frequency, groups


def log_interp(x, xs, ys):
    return float(np.exp(np.interp(math.log(x), np.log(xs), np.log(np.maximum(ys, 1e-60)))))


def bias_noise(folder, phases, f_ring):
    """White density at the ring's frequency and flicker coefficient (A^2)
    of each group at each bias point."""
    white, flicker = {}, {}
    for index in range(len(phases)):
        frequency, groups = noise_groups(Path(folder) / f"noise_{index}.txt")
        if frequency[0] > FLICKER_PROBE or frequency[-1] < f_ring:
            raise InputError(f"noise_{index}.txt does not span {FLICKER_PROBE:g} Hz to {f_ring:g} Hz")
        for group, density in groups.items():
            level = log_interp(f_ring, frequency, density)
            low = log_interp(FLICKER_PROBE, frequency, density)
            white.setdefault(group, []).append(level)
            flicker.setdefault(group, []).append(max(low - level, 0.0) * FLICKER_PROBE)
    return ({g: np.array(v) for g, v in white.items()}, {g: np.array(v) for g, v in flicker.items()})


def ring_phase_noise(frequency, sensitivity, white, flicker, nodes=3):
    """Single-sided phase noise (rad^2/Hz) of the free ring by group, from
    the ISF with cyclostationary sources: the white part through the mean of
    the squared effective ISF, flicker through the square of its mean. The
    three nodes are alike and their sources independent."""
    omega2 = (2 * math.pi * np.asarray(frequency)) ** 2
    result = {}
    for group in white:
        level = np.mean(sensitivity ** 2 * white[group])
        corner = np.mean(sensitivity * np.sqrt(flicker[group])) ** 2
        result[f"ring {group}"] = nodes * (level + corner / np.asarray(frequency)) / omega2
    return result


# LOOP
def loop_gains(path):
    """Register values of KP and KI as the RTL's reset derivation makes them."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no gains file at {path}")
    text = path.read_text()
    values = {}
    for name in ("LoopRefPeriod", "LoopFineStep", "LoopTdcDelay", "LoopAlpha", "LoopZeroFreq"):
        match = re.search(rf"localparam\s+real\s+{name}\s*=\s*([0-9.eE+-]+)\s*;", text)
        if not match:
            raise InputError(f"{path}: no value for {name}")
        values[name] = float(match.group(1))
    fractions = {}
    for name in ("KpFracBits", "KiFracBits"):
        match = re.search(rf"localparam\s+int\s+{name}\s*=\s*([0-9]+)\s*;", text)
        if not match:
            raise InputError(f"{path}: no value for {name}")
        fractions[name] = int(match.group(1))
    # SystemVerilog rounds a real cast to int, so the registers are rounded here too.
    gain = values["LoopFineStep"] * values["LoopRefPeriod"] / values["LoopTdcDelay"]
    kp = values["LoopAlpha"] / gain
    ki = kp * 2 * math.pi * values["LoopZeroFreq"] * values["LoopRefPeriod"]
    kp = round(kp * 2 ** fractions["KpFracBits"]) / 2 ** fractions["KpFracBits"]
    ki = round(ki * 2 ** fractions["KiFracBits"]) / 2 ** fractions["KiFracBits"]
    return {"kp": kp, "ki": ki, "t_ref": values["LoopRefPeriod"]}


def open_loop(frequency, gain, kp, ki, t_ref):
    """Sampled loop gain: PI on the TDC error, one reference cycle from sample
    to code, and the DCO's phase integration over the next cycle."""
    z = np.exp(2j * math.pi * np.asarray(frequency) * t_ref)
    filter_gain = kp + ki / (1 - 1 / z)
    return gain * filter_gain * z ** -2 / (1 - 1 / z)


def loop_figures(gain, kp, ki, t_ref):
    frequency = np.logspace(4, math.log10(0.5 / t_ref), 20000)
    loop = open_loop(frequency, gain, kp, ki, t_ref)
    closed = np.abs(loop / (1 + loop))
    crossover = np.argmin(np.abs(np.abs(loop) - 1))
    below = np.nonzero(closed < 1 / math.sqrt(2))[0]
    if not len(below):
        raise InputError("the closed loop does not fall 3 dB below the reference's Nyquist frequency")
    return {
        "bandwidth": frequency[below[0]],
        "margin": 180 + math.degrees(np.angle(loop[crossover])),
        "peaking": 20 * math.log10(closed.max()),
    }


# BUDGET
def integrate_rms(frequency, density, band=BAND):
    """rms of a single-sided density over the band, trapezoids in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 2 or frequency[inside][0] > band[0] * 1.001 or frequency[inside][-1] < band[1] * 0.999:
        raise InputError("the spectrum does not cover the integration band")
    if np.any(density[inside] < 0) or not np.all(np.isfinite(density[inside])):
        raise InputError("a density in the band is negative or not finite")
    f, s = frequency[inside], density[inside]
    return math.sqrt(float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(f))))


def output_spectra(frequency, ring, f_ring, gain, kp, ki, t_ref, tdc_delay, fine_fraction, ref_jitter):
    """Single-sided densities of the output's time error (s^2/Hz) by source."""
    loop = open_loop(frequency, gain, kp, ki, t_ref)
    error = np.abs(1 / (1 + loop)) ** 2
    closed = np.abs(loop / (1 + loop)) ** 2
    spectra = {name: density / (2 * math.pi * f_ring) ** 2 * error for name, density in ring.items()}
    spectra["TDC quantisation"] = tdc_delay ** 2 / 12 * 2 * t_ref * closed
    spectra["fine-step quantisation"] = (fine_fraction * t_ref) ** 2 / 12 * 2 * t_ref * error
    spectra["reference buffer"] = ref_jitter ** 2 * 2 * t_ref * closed
    return spectra


def ring_power(free, period, start):
    """Mean power from vdd_dco over the whole cycles from start on."""
    times = column(free, "time")
    power = column(free, "v(vdd_dco)") * column(free, "i(vsense_dco)")
    cycles = math.floor((times[-1] - start) / period)
    if cycles < 1:
        raise InputError("the unkicked run holds no whole cycle for the ring's power")
    stop = start + cycles * period
    grid = np.linspace(start, stop, 20 * cycles * 50 + 1)
    samples = np.interp(grid, times, power)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1])) * (grid[1] - grid[0]) / (stop - start))


def read_kicks(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no kick list at {path}")
    try:
        kicks = np.array([[float(x) for x in line.split()] for line in path.read_text().split("\n") if line.strip()])
    except ValueError as error:
        raise InputError(f"{path}: {error}") from None
    if kicks.ndim != 2 or kicks.shape[1] != 2 or len(kicks) < 2 * HARMONICS + 4:
        raise InputError(f"{path}: expected at least {2 * HARMONICS + 4} rows of time and charge")
    if np.any(np.diff(kicks[:, 0]) <= 0) or np.any(kicks[:, 1] <= 0):
        raise InputError(f"{path}: kick times must rise and charges be positive")
    return kicks


def read_pairs(path, prefix):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no file at {path}")
    values = {}
    for line in path.read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not fields[0].startswith(prefix):
            raise InputError(f"{path}: unexpected line '{line}'")
        try:
            values[int(fields[0][len(prefix):])] = float(fields[1])
        except ValueError:
            raise InputError(f"{path}: unexpected line '{line}'") from None
    return [values[k] for k in sorted(values)]


def budget(folder, vdd, fine_step, tdc_delay, gains_path, ref_jitter=REF_BUFFER_JITTER):
    folder = Path(folder)
    free = read_table(folder / "isf_free.txt")
    kicked = read_table(folder / "isf_kick.txt")
    kicks = read_kicks(folder / "kicks.txt")
    sensitivity = isf(free, kicked, kicks, vdd)
    f_ring = 1 / sensitivity["period"]

    bias = read_table(folder / "bias.txt")
    bias_phases = column(bias, "phase", folder / "bias.txt")
    capacitance = np.array(read_pairs(folder / "node.txt", "cnode_"))
    if len(capacitance) == 0 or np.any(capacitance <= 0):
        raise InputError("node.txt holds no positive capacitance")
    times = column(free, "time")
    steady = times > kicks[0, 0] - 2 * sensitivity["period"]
    swing = np.ptp(column(free, "v(ring_out)")[steady])
    power = ring_power(free, sensitivity["period"], kicks[0, 0])
    charge_max = capacitance.mean() * swing

    coefficients = sensitivity["coefficients"]
    at_bias = fourier_value(coefficients, bias_phases)
    white, flicker = bias_noise(folder, bias_phases, f_ring)

    frequency = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 2001)
    ring = ring_phase_noise(frequency, at_bias, white, flicker)

    gains = loop_gains(gains_path)
    fine_fraction = fine_step / F_OUT
    gain = fine_fraction * gains["t_ref"] / tdc_delay
    spectra = output_spectra(frequency, ring, f_ring, gain, gains["kp"], gains["ki"], gains["t_ref"],
                             tdc_delay, fine_fraction, ref_jitter)
    jitter = {name: integrate_rms(frequency, density) for name, density in spectra.items()}
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    free_ring = sum(ring.values())
    return {
        "isf": sensitivity, "f_ring": f_ring, "charge_max": charge_max, "swing": swing,
        "capacitance": capacitance.mean(), "gain": gain, "gains": gains,
        "loop": loop_figures(gain, gains["kp"], gains["ki"], gains["t_ref"]),
        "frequency": frequency, "ring": ring, "spectra": spectra, "jitter": jitter, "total": total,
        "free_ring_1mhz": 10 * math.log10(0.5 * float(np.interp(1e6, frequency, free_ring))), "power": power,
        "free_ring_jitter": integrate_rms(frequency, free_ring / (2 * math.pi * f_ring) ** 2),
    }


def report(result):
    sensitivity = result["isf"]
    coefficients = sensitivity["coefficients"]
    gamma_rms = fourier_rms(coefficients) * result["charge_max"]
    lines = [
        "estimate: random jitter from the ISF of simulated kicks, .noise at the cycle's bias points "
        "and a linear loop model, not a noise simulation",
        f"ring_frequency_ghz = {result['f_ring'] / 1e9:.4f}",
        f"isf_kicks = {int(sensitivity['small'].sum())} at {sensitivity['charges'][0] * 1e15:.1f} fC, "
        f"{int((~sensitivity['small']).sum())} at {sensitivity['charges'][-1] * 1e15:.1f} fC",
        f"isf_node_capacitance_pf = {result['capacitance'] * 1e12:.4f}",
        f"isf_swing_v = {result['swing']:.4f}",
        f"isf_gamma_rms = {gamma_rms:.4f}",
        f"isf_gamma_dc = {coefficients[0] * result['charge_max']:.4f}",
        f"isf_linearity_pct = {100 * sensitivity['linearity']:.2f}",
        f"free_ring_phase_noise_1mhz_dbc = {result['free_ring_1mhz']:.2f}",
        f"free_ring_jitter_ps = {result['free_ring_jitter'] * 1e12:.4f}",
        f"ring_power_mw = {result['power'] * 1e3:.3f}",
        f"ring_fom_1mhz_db = {-result['free_ring_1mhz'] + 20 * math.log10(result['f_ring'] / 1e6) - 10 * math.log10(result['power'] / 1e-3):.2f}",
        f"loop_alpha = {result['gain'] * result['gains']['kp']:.4f}",
        f"loop_bandwidth_mhz = {result['loop']['bandwidth'] / 1e6:.3f}",
        f"loop_phase_margin_deg = {result['loop']['margin']:.2f}",
    ]
    total = result["total"]
    for name, value in sorted(result["jitter"].items(), key=lambda item: -item[1]):
        label = re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")
        lines.append(f"jitter_{label}_ps = {value * 1e12:.4f}")
        lines.append(f"share_{label}_pct = {100 * value ** 2 / total ** 2:.1f}")
    lines.append(f"jitter_rms_ps = {total * 1e12:.4f}")
    return "\n".join(lines)


def write_spectra(result, path):
    """Output time-error densities by source and the free ring's, in s^2/Hz."""
    spectra = dict(result["spectra"])
    spectra["free ring"] = sum(result["ring"].values()) / (2 * math.pi * result["f_ring"]) ** 2
    with open(path, "w") as out:
        out.write("frequency " + " ".join(name.replace(" ", "_") for name in spectra) + "\n")
        for index, f in enumerate(result["frequency"]):
            out.write(f"{f:.6e} " + " ".join(f"{density[index]:.6e}" for density in spectra.values()) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Random-jitter estimate of dhara-tile at 5.0 GHz")
    parser.add_argument("folder", help="run folder of the jitter decks")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--fine-step-hz", type=float, required=True, help="fine step near 5.0 GHz at the corner")
    parser.add_argument("--tdc-delay-s", type=float, required=True, help="TDC cell delay at the corner")
    parser.add_argument("--gains", required=True, help="rtl/loop_gains.svh")
    parser.add_argument("--ref-jitter-s", type=float, default=REF_BUFFER_JITTER)
    parser.add_argument("--spectra", help="write the output densities by source to this file")
    args = parser.parse_args(argv)
    if not (args.vdd > 0 and args.fine_step_hz > 0 and args.tdc_delay_s > 0 and args.ref_jitter_s >= 0):
        parser.error("vdd, fine step and TDC delay must be positive")
    try:
        result = budget(args.folder, args.vdd, args.fine_step_hz, args.tdc_delay_s, args.gains, args.ref_jitter_s)
        print(report(result))
        linearity = result["isf"]["linearity"]
        if linearity > LINEARITY_LIMIT:
            raise InputError(f"the doubled kicks stray {100 * linearity:.1f}% of the ISF's rms from it, "
                             f"above {100 * LINEARITY_LIMIT:.0f}%, so the kicks are not small enough")
    except InputError as error:
        print(f"jitter_budget: {error}", file=sys.stderr)
        return 1
    if args.spectra:
        write_spectra(result, args.spectra)
    return 0


if __name__ == "__main__":
    sys.exit(main())
