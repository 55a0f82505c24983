#!/usr/bin/env python3

import subprocess
import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
SCRIPT = HERE.parent / "scripts" / "quantiser_gain.py"
sys.path.insert(0, str(SCRIPT.parent))
import quantiser_gain as qg  # noqa: E402

# tt-like loop: G 0.196, the gains the logic stored for N = 20 on the model
GAIN, KP, KI = 0.196, 2496, 1506
THRESHOLD, CELL, STEP = 2.7e-12, 10.2e-12, 5.0e-12


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


class Error(unittest.TestCase):
    def test_codes(self):
        # the code steps from 8 to 9 at the threshold, and the dither moves
        # the sample later by its step and takes one half cell out
        self.assertEqual(qg.tdc_error(2.6e-12, THRESHOLD, CELL, STEP, 0), 0)
        self.assertEqual(qg.tdc_error(2.8e-12, THRESHOLD, CELL, STEP, 0), 2)
        self.assertEqual(qg.tdc_error(-2.0e-12, THRESHOLD, CELL, STEP, 1), 1)
        self.assertEqual(qg.tdc_error(-2.6e-12, THRESHOLD, CELL, STEP, 1), -1)
        self.assertEqual(qg.tdc_error(-1e-9, THRESHOLD, CELL, STEP, 0), -16)
        self.assertEqual(qg.tdc_error(1e-9, THRESHOLD, CELL, STEP, 1), 15)


class Loop(unittest.TestCase):
    def test_lock_holds(self):
        # with the right sign the lead stays within a cell of the threshold
        leads, errors = qg.locked_loop(GAIN, KP, KI, THRESHOLD, CELL, STEP, 1e-12, 0.37, 4096, 3)
        self.assertLess(abs(leads[1000:]).max(), 2 * CELL)
        self.assertLess(abs(errors[1000:].mean()), 0.05)

    def test_large_noise_is_linear(self):
        # far above a cell the quantiser is a gain of one, so a factor of 2 is caught
        value, _ = qg.quantiser_gain(GAIN, KP, KI, THRESHOLD, CELL, STEP, 4e-12, cycles=8192, offsets=4)
        self.assertAlmostEqual(value, 1.0, delta=0.05)

    def test_dead_zone_without_dither(self):
        quiet, _ = qg.quantiser_gain(GAIN, KP, KI, THRESHOLD, CELL, STEP, 0.5e-12, cycles=8192, offsets=4, dither=False)
        dithered, _ = qg.quantiser_gain(GAIN, KP, KI, THRESHOLD, CELL, STEP, 0.5e-12, cycles=8192, offsets=4)
        self.assertLess(quiet, 0.2)
        self.assertGreater(dithered, 1.5)

    def test_same_seed_same_figure(self):
        first, _ = qg.quantiser_gain(GAIN, KP, KI, THRESHOLD, CELL, STEP, 1e-12, cycles=4096, offsets=2)
        second, _ = qg.quantiser_gain(GAIN, KP, KI, THRESHOLD, CELL, STEP, 1e-12, cycles=4096, offsets=2)
        self.assertEqual(first, second)


class Inputs(unittest.TestCase):
    def test_garbled_argument_fails(self):
        output = run("0.196", "2496", "1506", "2.7e-12", "10.2e-12x", "5e-12", "1e-12")
        self.assertEqual(output.returncode, 2)
        self.assertIn("not a number", output.stderr)

    def test_missing_argument_fails(self):
        self.assertEqual(run("0.196", "2496").returncode, 2)

    def test_dither_step_of_a_cell_fails(self):
        with self.assertRaises(qg.InputError):
            qg.quantiser_gain(GAIN, KP, KI, THRESHOLD, CELL, CELL, 1e-12)

    def test_negative_cell_fails(self):
        with self.assertRaises(qg.InputError):
            qg.quantiser_gain(GAIN, KP, KI, THRESHOLD, -CELL, STEP, 1e-12)


if __name__ == "__main__":
    unittest.main()
