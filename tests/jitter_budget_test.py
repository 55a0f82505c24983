#!/usr/bin/env python3

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
import jitter_budget as jb  # noqa: E402

CASES = HERE / "cases"
GAINS = HERE.parent / "rtl" / "loop_gains.svh"
VDD = 0.7
F_RING = 5.0e9


# SYNTHETIC RUNS
def sensitivity_of(phase, coefficients):
    return jb.fourier_value(np.array(coefficients), phase)


def write_table(path, names, columns):
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in zip(*columns):
            out.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_runs(folder, coefficients, kicks, doubled_gain=2.0, step=0.25e-12):
    """Three sine nodes at F_RING, phase zero at the rising crossing of
    ring_out, and a kicked copy whose phase steps by the sensitivity times
    the charge at each kick (the doubled kicks by doubled_gain times it)."""
    t_stop = kicks[-1][0] + 4 / F_RING
    times = np.arange(0, t_stop, step)
    base = 2 * math.pi * F_RING * times
    phase_steps = np.zeros_like(times)
    small = min(charge for _, charge in kicks)
    for t, charge in kicks:
        phase = (t * F_RING) % 1.0
        factor = 1.0 if charge == small else doubled_gain / 2.0
        phase_steps[times >= t] += factor * charge * sensitivity_of(np.array([phase]), coefficients)[0]
    offsets = (0.0, -2 * math.pi / 3, -4 * math.pi / 3)
    free = [VDD / 2 * (1 + np.sin(base + offset)) for offset in offsets]
    kicked = [VDD / 2 * (1 + np.sin(base + phase_steps + offset)) for offset in offsets]
    supply = [np.full_like(times, VDD), 10e-3 * (1 + np.sin(2 * base))]
    names = ["time", *jb.RING_NODES, "v(vdd_dco)", "i(vsense_dco)"]
    write_table(folder / "isf_free.txt", names, [times, *free, *supply])
    write_table(folder / "isf_kick.txt", names, [times, *kicked, *supply])
    with open(folder / "kicks.txt", "w") as out:
        for t, charge in kicks:
            out.write(f"{t:.6e} {charge:.6e}\n")


def kick_list(count=26, charge=10e-15):
    # as the bench places them: every third period, at the golden fraction of it
    golden = (math.sqrt(5) - 1) / 2
    return [(1e-9 + (3 * k + (k * golden) % 1) / F_RING, 2 * charge if k % 4 == 3 else charge)
            for k in range(count)]


def write_noise(folder, count, white, flicker=0.0):
    """Bias points whose pull-down carries white (A^2/Hz) plus flicker/f,
    with nothing from the other devices."""
    frequency = np.logspace(3, 11, 17)
    pull_down = np.sqrt(white + flicker / frequency)
    zero = np.zeros_like(frequency)
    names = ["frequency", "onoise_spectrum"] + [f"onoise_n.{jb.STAGE}.{d}" for d in jb.DEVICES.values()]
    for index in range(count):
        write_table(folder / f"noise_{index}.txt", names, [frequency, pull_down, pull_down, zero, zero])
    phases = np.arange(count) / count
    write_table(folder / "bias.txt", ["phase", *jb.RING_NODES], [phases, phases, phases, phases])
    with open(folder / "node.txt", "w") as out:
        out.write("cnode_0 1.0e-12\ncnode_4 1.2e-12\n")


class Integration(unittest.TestCase):
    def test_flat_density(self):
        frequency = np.logspace(4, 8, 401)
        density = np.full_like(frequency, 1e-30)
        expected = math.sqrt(1e-30 * (1e8 - 1e4))
        self.assertAlmostEqual(jb.integrate_rms(frequency, density) / expected, 1.0, places=6)

    def test_falling_density(self):
        # 1/f^2 from 1e4 to 1e8 integrates to S0*1e8*(1/1e4 - 1/1e8)
        frequency = np.logspace(4, 8, 20001)
        density = 1e-20 / frequency ** 2
        expected = math.sqrt(1e-20 * (1 / 1e4 - 1 / 1e8))
        self.assertAlmostEqual(jb.integrate_rms(frequency, density) / expected, 1.0, places=3)

    def test_short_spectrum_fails(self):
        frequency = np.logspace(4, 7, 301)
        with self.assertRaises(jb.InputError):
            jb.integrate_rms(frequency, np.ones_like(frequency))

    def test_negative_density_fails(self):
        frequency = np.logspace(4, 8, 401)
        density = np.full_like(frequency, 1e-30)
        density[10] = -1e-30
        with self.assertRaises(jb.InputError):
            jb.integrate_rms(frequency, density)


class PhaseNoise(unittest.TestCase):
    def test_white_through_rms(self):
        # h = h1 cos: mean h^2 = h1^2/2, three nodes
        phases = np.arange(16) / 16
        h1 = 2e12
        sensitivity = h1 * np.cos(2 * math.pi * phases)
        white = {"pull-down": np.full(16, 1e-22)}
        flicker = {"pull-down": np.zeros(16)}
        result = jb.ring_phase_noise([1e6], sensitivity, white, flicker)["ring pull-down"][0]
        expected = 3 * h1 ** 2 / 2 * 1e-22 / (2 * math.pi * 1e6) ** 2
        self.assertAlmostEqual(result / expected, 1.0, places=9)

    def test_flicker_through_dc(self):
        # a pure cosine has no dc part and takes up no flicker; an offset does
        phases = np.arange(16) / 16
        white = {"pull-down": np.zeros(16)}
        flicker = {"pull-down": np.full(16, 1e-16)}
        odd = jb.ring_phase_noise([1e5], 1e12 * np.cos(2 * math.pi * phases), white, flicker)
        self.assertLess(odd["ring pull-down"][0], 1e-12)
        offset = jb.ring_phase_noise([1e5], np.full(16, 1e12), white, flicker)["ring pull-down"][0]
        expected = 3 * 1e24 * 1e-16 / 1e5 / (2 * math.pi * 1e5) ** 2
        self.assertAlmostEqual(offset / expected, 1.0, places=9)

    def test_modulation_cancels_between_edges(self):
        # flicker on the rising half where h > 0 and on the falling half where h < 0
        phases = np.arange(16) / 16
        sensitivity = 1e12 * np.sign(np.sin(2 * math.pi * phases + 0.1))
        white = {"up": np.zeros(16), "down": np.zeros(16)}
        flicker = {"up": (sensitivity > 0) * 1e-16, "down": (sensitivity < 0) * 1e-16}
        apart = jb.ring_phase_noise([1e5], sensitivity, white, flicker)
        together = jb.ring_phase_noise([1e5], sensitivity, {"all": np.zeros(16)}, {"all": np.full(16, 1e-16)})
        self.assertGreater(apart["ring up"][0] + apart["ring down"][0], 10 * together["ring all"][0])


class Sensitivity(unittest.TestCase):
    coefficients = [0.3e12, -1.0e12, 2.0e12, 0.4e12, 0.0, 0.0, -0.1e12]

    def run_isf(self, doubled_gain=2.0):
        kicks = kick_list()
        with tempfile.TemporaryDirectory() as folder:
            write_runs(Path(folder), self.coefficients, kicks, doubled_gain)
            free = jb.read_table(Path(folder) / "isf_free.txt")
            kicked = jb.read_table(Path(folder) / "isf_kick.txt")
            return jb.isf(free, kicked, jb.read_kicks(Path(folder) / "kicks.txt"), VDD)

    def test_known_sensitivity(self):
        result = self.run_isf()
        fitted = result["coefficients"]
        scale = jb.fourier_rms(self.coefficients)
        for index, value in enumerate(self.coefficients):
            self.assertLess(abs(fitted[index] - value), 0.02 * scale, f"coefficient {index}")
        self.assertLess(result["linearity"], 0.02)
        self.assertAlmostEqual(result["period"] * F_RING, 1.0, places=4)

    def test_sign_of_an_advance(self):
        # charge that advances the phase gives a positive sensitivity
        result = self.run_isf()
        self.assertGreater(result["coefficients"][0], 0)

    def test_nonlinear_kicks_are_caught(self):
        self.assertGreater(self.run_isf(doubled_gain=1.5)["linearity"], jb.LINEARITY_LIMIT)


class Loop(unittest.TestCase):
    def test_design_point(self):
        # alpha 0.124, zero at 1.5 MHz, one cycle of latency: 8.0 MHz and 63 degrees
        t_ref = 4e-9
        kp = 0.6
        figures = jb.loop_figures(0.124 / kp, kp, kp * 2 * math.pi * 1.5e6 * t_ref, t_ref)
        self.assertAlmostEqual(figures["bandwidth"] / 1e6, 8.0, delta=0.1)
        self.assertAlmostEqual(figures["margin"], 63.0, delta=0.5)

    def test_reset_gains(self):
        gains = jb.loop_gains(GAINS)
        self.assertEqual(round(gains["kp"] * 4096), 2569)
        self.assertEqual(round(gains["ki"] * 65536), 1550)

    def test_garbled_gains_fail(self):
        with self.assertRaises(jb.InputError):
            jb.loop_gains(CASES / "jitter_gains_garbled.svh")

    def test_quantisation_at_low_offset(self):
        # inside the bandwidth the TDC passes whole and the sigma-delta is shaped away
        frequency = np.array([1e4])
        spectra = jb.output_spectra(frequency, {}, F_RING, 0.2, 0.6, 0.02, 4e-9, 14e-12, 6.6e-4, 0.0)
        self.assertAlmostEqual(spectra["TDC quantisation"][0] / (14e-12 ** 2 / 12 * 2 * 4e-9), 1.0, places=3)
        self.assertLess(spectra["fine-step quantisation"][0], 1e-3 * (6.6e-4 * 4e-9) ** 2 / 12 * 2 * 4e-9)


class Inputs(unittest.TestCase):
    def test_missing_table_fails(self):
        with self.assertRaises(jb.InputError):
            jb.read_table(CASES / "no_such_table.txt")

    def test_garbled_table_fails(self):
        with self.assertRaises(jb.InputError):
            jb.read_table(CASES / "jitter_noise_garbled.txt")

    def test_short_row_fails(self):
        with self.assertRaises(jb.InputError):
            jb.read_table(CASES / "jitter_noise_short_row.txt")

    def test_garbled_kicks_fail(self):
        with self.assertRaises(jb.InputError):
            jb.read_kicks(CASES / "jitter_kicks_garbled.txt")


class Budget(unittest.TestCase):
    def make_folder(self, folder):
        write_runs(folder, Sensitivity.coefficients, kick_list())
        write_noise(folder, 16, 1e-22, 1e-18)

    def test_whole_budget(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.make_folder(folder)
            result = jb.budget(folder, VDD, 3.3e6, 14.7e-12, GAINS)
            parts = math.sqrt(sum(value ** 2 for value in result["jitter"].values()))
            self.assertAlmostEqual(result["total"] / parts, 1.0, places=9)
            self.assertEqual(set(result["jitter"]), {
                "ring pull-down", "ring pull-up", "ring header", "ring bank and loads",
                "TDC quantisation", "fine-step quantisation", "reference buffer"})
            self.assertIn("jitter_rms_ps = ", jb.report(result))
            self.assertAlmostEqual(result["power"] / (VDD * 10e-3), 1.0, places=3)

    def test_missing_noise_point_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.make_folder(folder)
            (folder / "noise_7.txt").unlink()
            with self.assertRaises(jb.InputError):
                jb.budget(folder, VDD, 3.3e6, 14.7e-12, GAINS)

    def test_command_fails_on_an_empty_folder(self):
        with tempfile.TemporaryDirectory() as name:
            code = jb.main([name, "--vdd", "0.7", "--fine-step-hz", "3.3e6", "--tdc-delay-s", "14.7e-12",
                            "--gains", str(GAINS)])
            self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
