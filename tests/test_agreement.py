import importlib.util
import os
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from nestle import bench

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("agreement_bench", ROOT / "benches" / "agreement.py")
agreement = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(agreement)


class Compare(unittest.TestCase):
    def test_known_differences(self):
        transistors = np.array([1, -1, 1, 1, -1, -1, 1, -1] * 32, dtype=float)
        model_bits = transistors.copy()
        model_bits[[3, 10, 200]] = -model_bits[[3, 10, 200]]
        for first, second in ((transistors, model_bits), (model_bits, transistors)):
            figures = agreement.compare(first, second)
            self.assertEqual(figures["bits_differ"], 3)
            self.assertAlmostEqual(figures["density_gap"], 6 / 256, places=12)

    def test_gap_is_the_difference_of_the_means(self):
        transistors = np.where(np.arange(256) % 4 == 0, -1.0, 1.0)
        model_bits = np.where(np.arange(256) % 2 == 0, -1.0, 1.0)
        figures = agreement.compare(transistors, model_bits)
        self.assertAlmostEqual(figures["density_gap"], 0.5, places=12)
        self.assertAlmostEqual(figures["density_transistors"], 0.5, places=12)
        self.assertAlmostEqual(figures["density_model"], 0.0, places=12)

    def test_garbled_or_short_records_fail(self):
        bits = np.ones(256)
        with self.assertRaises(agreement.AgreementError):
            agreement.compare(bits, bits[:-1])
        undecided = bits.copy()
        undecided[7] = 0.0
        with self.assertRaises(agreement.AgreementError):
            agreement.compare(undecided, bits)
        with self.assertRaises(agreement.AgreementError):
            agreement.compare([], [])


class Deck(unittest.TestCase):
    def test_corner_netlists_and_supply_replace_the_deck_own(self):
        text = agreement.transistor_deck(["/kit/header.spice", "/run/cells.spice"], 1.3)
        self.assertIn(".include /kit/header.spice", text)
        self.assertIn(".include /run/cells.spice", text)
        self.assertNotIn(".include ../circuits/dsm_top.spice", text)
        self.assertIn(".param vdd=1.3\n", text)
        self.assertNotIn(".param vdd=1.4", text)
        self.assertIn("set num_threads=1", text)

    def test_a_moved_include_fails(self):
        with mock.patch.object(Path, "read_text", return_value="title\n.param vdd=1.4\n.control\n.endc\n"):
            with self.assertRaises(agreement.AgreementError):
                agreement.transistor_deck(["/kit/header.spice"], 1.4)

    def test_environment_must_come_from_signoff(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": "/run"}, clear=True):
            with self.assertRaisesRegex(bench.BenchError, "SIGNOFF_HEADER"):
                bench.environment()


if __name__ == "__main__":
    unittest.main()
