import contextlib
import io
import math
import tomllib
import unittest
from pathlib import Path

import numpy as np

from nestle import noise
from scripts import budget

CASES = Path(__file__).with_name("cases")


class Folding(unittest.TestCase):
    def test_resistor_only_track_stage(self):
        # R = 20 kOhm into C = 1 pF at 70 C: density^2 = 4kTR / (1 + (f/fc)^2), fc = 1 / (2 pi R C).
        # To 10 fc the integral is (kT/C)(2/pi) atan(10) = 4.7377e-9 * 0.93655 = 4.4371e-9 V^2.
        # Two equal phases, scale 1, over 128: 6.9329e-11 V^2, or 8.3264 uV.
        r, c = 20e3, 1e-12
        fc = 1 / (2 * math.pi * r * c)
        f = np.logspace(0, 10, 20001)
        density = np.sqrt(4 * noise.kt(70) * r / (1 + (f / fc) ** 2))
        frozen = noise.frozen_variance(f, density, fc)
        self.assertAlmostEqual(frozen / 4.4371e-9, 1.0, delta=2e-4)
        folded = noise.folded_input_variance([(frozen, 1.0), (frozen, 1.0)], 128)
        self.assertAlmostEqual(math.sqrt(folded) * 1e6, 8.3264, delta=0.002)

    def test_scale_is_squared(self):
        base = noise.folded_input_variance([(1e-9, 1.0)], 128)
        self.assertAlmostEqual(noise.folded_input_variance([(1e-9, 2.4)], 128) / base, 5.76)

    def test_spectrum_must_reach_ten_times_unity_gain(self):
        f = np.logspace(0, 7, 100)
        with self.assertRaisesRegex(ValueError, "must reach"):
            noise.frozen_variance(f, np.full(f.size, 1e-8), 2e6)
        with self.assertRaisesRegex(ValueError, "NaN"):
            noise.frozen_variance(f, np.full(f.size, np.nan), 1e5)

    def test_flicker_is_not_folded(self):
        # 100 nV/sqrt(Hz) at 1 kHz over 312.5 Hz to 20 kHz: 1e-14 * 1e3 * ln(64) = 4.1589e-11 V^2
        self.assertAlmostEqual(noise.flicker_in_band(100e-9, 1.0, 312.5, 20e3) / 4.1589e-11, 1.0, delta=1e-4)
        self.assertAlmostEqual(noise.flicker_in_band(100e-9, 2.0, 312.5, 20e3) / 4.1589e-11, 4.0, delta=4e-4)


class Budget(unittest.TestCase):
    def setUp(self):
        self.inputs = budget.read_inputs(budget.DEFAULT_INPUTS)

    def rows(self, inputs):
        return dict(budget.noise_table(inputs, budget.choose(inputs)))

    def test_density_from_reset(self):
        ideal, up, down = budget.density_window()
        self.assertAlmostEqual(ideal, 0.3047, places=4)
        self.assertGreater(up, 0.005)
        self.assertGreater(down, up)

    def test_halving_ktc_allotment_doubles_cs1(self):
        plain = budget.choose(self.inputs)
        tight = dict(self.inputs, allocation=dict(self.inputs["allocation"], ktc_uv=self.inputs["allocation"]["ktc_uv"] / 2 ** 0.5))
        self.assertAlmostEqual(budget.choose(tight)["cs1"] / plain["cs1"], 2.0, delta=0.15)

    def test_doubling_cc_halves_opamp_noise_power(self):
        chosen = budget.choose(self.inputs)
        key = "integrator 1 opamp, both phases"
        plain = dict(budget.noise_table(self.inputs, chosen))[key]
        doubled = dict(budget.noise_table(self.inputs, dict(chosen, cc_int1=2 * chosen["cc_int1"])))[key]
        self.assertAlmostEqual((plain / doubled) ** 2, 2.0, places=6)

    def test_allotments_are_met(self):
        rows = self.rows(self.inputs)
        self.assertAlmostEqual(rows["integrator 1 opamp, both phases"] * 1e6, self.inputs["allocation"]["int1_opamp_uv"], delta=0.05)
        self.assertLessEqual(rows["kT/C of Cs1, Cdac1 and Cls1"] * 1e6, self.inputs["allocation"]["ktc_uv"])

    def test_plan_capacitors(self):
        chosen = budget.choose(self.inputs)
        for key, value in (("cs1", 1.0), ("ci1", 4.0), ("cdac1", 0.5), ("cs2", 0.5), ("ci2", 1.0), ("cdac2", 0.125)):
            self.assertAlmostEqual(chosen[key] * 1e12, value, places=6, msg=key)

    def test_level_shift_balances_common_mode(self):
        # per cycle: Cs1 (VOCM - VICM) - Cdac1 VREF / 2 + Cls1 VREF = 2 Ccm1 (VOCM - VICM)
        c = budget.choose(self.inputs)
        charge = c["cs1"] * 0.1 - c["cdac1"] / 2 + c["cls1"]
        self.assertAlmostEqual(charge / (2 * c["ccm1"] * 0.1), 1.0, places=9)


class BadInputs(unittest.TestCase):
    def run_main(self, path):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = budget.main([str(path)])
        return code, out.getvalue(), err.getvalue()

    def test_missing_key(self):
        code, out, err = self.run_main(CASES / "budget_missing_key.toml")
        self.assertEqual(code, 2)
        self.assertIn("[allocation] ktc_uv is missing", err)
        self.assertEqual(out, "")

    def test_garbled(self):
        code, _, err = self.run_main(CASES / "budget_garbled.toml")
        self.assertEqual(code, 2)
        self.assertIn("not valid TOML", err)

    def test_negative(self):
        code, _, err = self.run_main(CASES / "budget_negative.toml")
        self.assertEqual(code, 2)
        self.assertIn("oversampling must be a positive number", err)

    def test_absent_file(self):
        code, _, err = self.run_main(CASES / "no_such_budget.toml")
        self.assertEqual(code, 2)
        self.assertIn("cannot read", err)

    def test_committed_inputs_parse(self):
        self.assertIsInstance(tomllib.loads(budget.DEFAULT_INPUTS.read_text()), dict)


if __name__ == "__main__":
    unittest.main()
