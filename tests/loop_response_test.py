#!/usr/bin/env python3

import math
import subprocess
import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
SCRIPT = HERE.parent / "scripts" / "loop_response.py"
sys.path.insert(0, str(SCRIPT.parent))
import loop_response as lr  # noqa: E402

T_REF = 4e-9


def register_set(ratio, alpha, zero=1.5e6, kp=0.6):
    """A set whose Kp G is alpha, in register units."""
    ki = kp * 2 * math.pi * zero * T_REF
    return f"{ratio}:{alpha / kp}:{kp * 4096}:{ki * 65536}"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


class Response(unittest.TestCase):
    def test_design_point(self):
        # alpha 0.124 with the zero at 1.5 MHz gives 8.0 MHz and 63 degrees
        result = lr.response(T_REF, [lr.parse_set(register_set(20, 0.124))])
        self.assertAlmostEqual(result[20]["bandwidth"] / 1e6, 8.0, delta=0.1)
        self.assertAlmostEqual(result[20]["margin"], 63.0, delta=0.5)

    def test_twice_the_gain_is_caught(self):
        result = lr.response(T_REF, [lr.parse_set(register_set(20, 0.248))])
        self.assertGreater(result[20]["bandwidth"] / 1e6, 12.0)

    def test_extremes_in_both_orders(self):
        for order in ((0.093, 0.150), (0.150, 0.093)):
            output = run(str(T_REF), register_set(10, order[0]), register_set(20, order[1]))
            self.assertEqual(output.returncode, 0, output.stderr)
            low = lr.response(T_REF, [lr.parse_set(register_set(10, 0.093))])[10]
            high = lr.response(T_REF, [lr.parse_set(register_set(20, 0.150))])[20]
            lines = dict(line.split(" = ") for line in output.stdout.splitlines() if " = " in line)
            self.assertAlmostEqual(float(lines["bw_min_mhz"]), low["bandwidth"] / 1e6, places=2)
            self.assertAlmostEqual(float(lines["bw_max_mhz"]), high["bandwidth"] / 1e6, places=2)
            self.assertAlmostEqual(float(lines["pm_min_deg"]),
                                   min(low["margin"], high["margin"]), places=1)

    def test_garbled_set_fails(self):
        output = run(str(T_REF), "20:0.2:25x9:1550")
        self.assertEqual(output.returncode, 2)
        self.assertIn("not a number", output.stderr)

    def test_missing_field_fails(self):
        output = run(str(T_REF), "20:0.2:2569")
        self.assertEqual(output.returncode, 2)

    def test_no_sets_fail(self):
        self.assertEqual(run(str(T_REF)).returncode, 2)

    def test_repeated_ratio_fails(self):
        with self.assertRaises(lr.InputError):
            lr.response(T_REF, [lr.parse_set(register_set(20, 0.12)), lr.parse_set(register_set(20, 0.13))])


if __name__ == "__main__":
    unittest.main()
