#!/usr/bin/env python3

import subprocess
import sys
import unittest
from collections import Counter
from pathlib import Path

HERE = Path(__file__).resolve().parent
SCRIPT = HERE.parent / "scripts" / "quantiser_gain.py"
sys.path.insert(0, str(SCRIPT.parent))
import quantiser_gain as qg  # noqa: E402

# tt-like loop: G 0.191 for a 10 ps cell at N = 20, Kp G = 0.124, zero at 1.5 MHz
GAIN, KP, KI = 0.191, 2659, 1604
THRESHOLD, CELL = 2.7e-12, 10.0e-12
EIGHTHS = [k * CELL / 8 for k in range(8)]


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


class Dither(unittest.TestCase):
    def test_codes_match_the_logic(self):
        # the LFSR's reset state 0x5a5b gives 3 first, then steps three bits
        codes = qg.dither_codes(4)
        self.assertEqual([int(c) for c in codes], [3, 6, 7, 3])

    def test_every_code_nearly_equally(self):
        counts = Counter(qg.dither_codes(32767))
        self.assertEqual(sorted(counts), list(range(8)))
        self.assertEqual(counts[0], 4095)
        self.assertTrue(all(counts[k] == 4096 for k in range(1, 8)))


class Error(unittest.TestCase):
    def test_codes(self):
        # code 0 steps from 8 to 9 at the threshold; the code's shift moves
        # the sample later, and the logic takes out 2d - 7 sixteenths
        self.assertEqual(qg.tdc_error(2.6e-12, THRESHOLD, CELL, EIGHTHS, 0), 7)
        self.assertEqual(qg.tdc_error(2.8e-12, THRESHOLD, CELL, EIGHTHS, 0), 23)
        self.assertEqual(qg.tdc_error(-2.0e-12, THRESHOLD, CELL, EIGHTHS, 3), 1)
        self.assertEqual(qg.tdc_error(-2.0e-12, THRESHOLD, CELL, EIGHTHS, 4), -1 + 16)
        self.assertEqual(qg.tdc_error(-2.0e-12, THRESHOLD, CELL, EIGHTHS, 7), -7 + 16)
        self.assertEqual(qg.tdc_error(-1e-9, THRESHOLD, CELL, EIGHTHS, 0), -128 + 7)
        self.assertEqual(qg.tdc_error(1e-9, THRESHOLD, CELL, EIGHTHS, 7), 128 - 7)

    def test_without_dither_no_correction(self):
        self.assertEqual(qg.tdc_error(2.6e-12, THRESHOLD, CELL, [0.0] * 8, 5, dither=False), 0)

    def test_mean_over_codes_is_centred(self):
        # a lead just above the code-0 threshold of the 7 to 8 step averages
        # to zero over the eight codes
        lead = THRESHOLD - CELL + 0.5e-12
        errors = [qg.tdc_error(lead, THRESHOLD, CELL, EIGHTHS, d) for d in range(8)]
        self.assertEqual(sum(errors), 0)


class Loop(unittest.TestCase):
    def test_lock_holds(self):
        # with the right sign the lead stays within a cell of the threshold
        leads, errors = qg.locked_loop(GAIN, KP, KI, THRESHOLD, CELL, EIGHTHS, 0.3e-12, 0.37, 4096, 3)
        self.assertLess(abs(leads[1000:] - THRESHOLD).max(), 2 * CELL)
        self.assertLess(abs(errors[1000:].mean()), 0.05 * CELL)

    def test_eighths_give_one(self):
        value, _ = qg.quantiser_gain(GAIN, KP, KI, THRESHOLD, CELL, EIGHTHS, 0.3e-12, cycles=8192, offsets=4)
        self.assertAlmostEqual(value, 1.0, delta=0.05)

    def test_dither_too_large_raises_the_gain(self):
        # eighths 8% large leave the gap at the lock point 56% short
        large = [k * CELL / 8 * 1.08 for k in range(8)]
        value, _ = qg.quantiser_gain(GAIN, KP, KI, THRESHOLD, CELL, large, 0.3e-12, cycles=8192, offsets=4)
        self.assertGreater(value, 1.1)

    def test_dead_zone_without_dither(self):
        quiet, _ = qg.quantiser_gain(GAIN, KP, KI, THRESHOLD, CELL, EIGHTHS, 0.3e-12, cycles=8192, offsets=4, dither=False)
        self.assertLess(quiet, 0.5)

    def test_worst_deviation_in_both_orders(self):
        self.assertAlmostEqual(qg.worst_deviation([0.95, 1.02, 1.08]), 0.08)
        self.assertAlmostEqual(qg.worst_deviation([1.08, 1.02, 0.95]), 0.08)
        self.assertAlmostEqual(qg.worst_deviation([0.91, 1.05]), 0.09)
        self.assertAlmostEqual(qg.worst_deviation([1.05, 0.91]), 0.09)

    def test_garbled_gain_fails(self):
        with self.assertRaises(qg.InputError):
            qg.worst_deviation([1.0, float("nan")])
        with self.assertRaises(qg.InputError):
            qg.worst_deviation([])

    def test_spread_takes_the_worst(self):
        result = qg.spread(GAIN, KP, KI, THRESHOLD, CELL, EIGHTHS, 0.3e-12, cycles=4096, offsets=2)
        worst = max(abs(result[name] - 1.0) for name in ("half", "one", "twice"))
        self.assertEqual(result["deviation"], worst)

    def test_same_seed_same_figure(self):
        first, _ = qg.quantiser_gain(GAIN, KP, KI, THRESHOLD, CELL, EIGHTHS, 0.3e-12, cycles=4096, offsets=2)
        second, _ = qg.quantiser_gain(GAIN, KP, KI, THRESHOLD, CELL, EIGHTHS, 0.3e-12, cycles=4096, offsets=2)
        self.assertEqual(first, second)


class Inputs(unittest.TestCase):
    SHIFTS = [f"{k * 1.25e-12:.4e}" for k in range(1, 8)]

    def test_command_line_prints_the_figures(self):
        output = run("0.191", "2659", "1604", "2.7e-12", "10e-12", "0.3e-12", *self.SHIFTS)
        self.assertEqual(output.returncode, 0, output.stderr)
        for name in ("quantiser_gain_half", "quantiser_gain", "quantiser_gain_twice", "quantiser_gain_deviation_pct"):
            self.assertRegex(output.stdout, rf"(?m)^{name} = [0-9.]+$")

    def test_garbled_argument_fails(self):
        output = run("0.191", "2659", "1604", "2.7e-12", "10e-12x", "0.3e-12", *self.SHIFTS)
        self.assertEqual(output.returncode, 2)
        self.assertIn("not a number", output.stderr)

    def test_missing_shift_fails(self):
        self.assertEqual(run("0.191", "2659", "1604", "2.7e-12", "10e-12", "0.3e-12", *self.SHIFTS[:6]).returncode, 2)

    def test_shifts_out_of_order_fail(self):
        shifts = [0.0, 2.5e-12, 1.25e-12] + EIGHTHS[3:]
        with self.assertRaises(qg.InputError):
            qg.quantiser_gain(GAIN, KP, KI, THRESHOLD, CELL, shifts, 0.3e-12)

    def test_dither_of_a_cell_fails(self):
        with self.assertRaises(qg.InputError):
            qg.quantiser_gain(GAIN, KP, KI, THRESHOLD, CELL, [k * CELL / 7 for k in range(8)], 0.3e-12)

    def test_negative_cell_fails(self):
        with self.assertRaises(qg.InputError):
            qg.quantiser_gain(GAIN, KP, KI, THRESHOLD, -CELL, EIGHTHS, 0.3e-12)


if __name__ == "__main__":
    unittest.main()
