import unittest

import numpy as np

from nestle import loop, spectrum

SAMPLES = 65536


class KnownTone(unittest.TestCase):
    def test_tone_in_white_noise(self):
        # 0.5 FS tone (0.125 FS^2) and sigma = 1e-3 white noise: 246 of 32768 bins are in band
        # outside the lobe, so the noise is 1e-6 * 246 / 32768 and SNDR 72.21 dB
        rng = np.random.default_rng(7)
        record = loop.coherent_tone(0.5, 13, SAMPLES) + rng.normal(0.0, 1e-3, SAMPLES)
        result = spectrum.analyse(record, 13)
        self.assertAlmostEqual(result["sndr_db"], 72.21, delta=0.5)
        self.assertAlmostEqual(result["signal_dbfs"], -6.02, delta=0.05)
        self.assertAlmostEqual(result["noise_rms_fs"], np.sqrt(1e-6 * 246 / 32768), delta=0.1 * np.sqrt(1e-6 * 246 / 32768))

    def test_spur_sets_sfdr(self):
        tone = loop.coherent_tone(0.5, 13, SAMPLES)
        spur = loop.coherent_tone(0.5 * 10 ** (-90 / 20), 39, SAMPLES)
        result = spectrum.analyse(tone + spur, 13)
        self.assertAlmostEqual(result["sfdr_db"], 90.0, delta=0.1)

    def test_ideal_loop_sqnr(self):
        bits, _, _ = loop.run(loop.coherent_tone(10 ** (-6 / 20), 13, SAMPLES))
        result = spectrum.analyse_bits(bits, 13)
        self.assertAlmostEqual(result["sndr_db"], 85.0, delta=1.5)
        self.assertGreater(result["sfdr_db"], 90.0)


class WrongInput(unittest.TestCase):
    def test_swapped_bin(self):
        for actual, stated in ((13, 17), (17, 13)):
            with self.subTest(actual=actual, stated=stated), self.assertRaisesRegex(ValueError, "not the tone bin"):
                spectrum.analyse(loop.coherent_tone(0.5, actual, SAMPLES), stated)

    def test_garbled_record(self):
        record = loop.coherent_tone(0.5, 13, SAMPLES)
        record[100] = np.nan
        with self.assertRaisesRegex(ValueError, "NaN"):
            spectrum.analyse(record, 13)
        with self.assertRaisesRegex(ValueError, "power of two"):
            spectrum.analyse(loop.coherent_tone(0.5, 13, SAMPLES)[:-1], 13)
        with self.assertRaisesRegex(ValueError, "1-D"):
            spectrum.analyse(np.zeros((256, 256)), 13)
        bits = np.sign(loop.coherent_tone(0.5, 13, SAMPLES))
        bits[5] = 0.5
        with self.assertRaisesRegex(ValueError, "only -1 and \\+1"):
            spectrum.analyse_bits(bits, 13)

    def test_tone_outside_band(self):
        with self.assertRaises(ValueError):
            spectrum.analyse(loop.coherent_tone(0.5, 300, SAMPLES), 300)


class WorstCorner(unittest.TestCase):
    def test_higher_is_better_both_orders(self):
        self.assertEqual(spectrum.worst({"tt": 72.0, "ss_cold": 69.5, "ff_hot": 70.1}, "higher"), ("ss_cold", 69.5))
        self.assertEqual(spectrum.worst({"ff_hot": 70.1, "ss_cold": 69.5, "tt": 72.0}, "higher"), ("ss_cold", 69.5))
        self.assertEqual(spectrum.worst({"tt": 69.5, "ff_hot": 70.1}, "higher"), ("tt", 69.5))
        self.assertEqual(spectrum.worst({"ff_hot": 70.1, "tt": 69.5}, "higher"), ("tt", 69.5))

    def test_lower_is_better_both_orders(self):
        self.assertEqual(spectrum.worst({"tt": 40.0, "ff_hot": 46.0}, "lower"), ("ff_hot", 46.0))
        self.assertEqual(spectrum.worst({"ff_hot": 46.0, "tt": 40.0}, "lower"), ("ff_hot", 46.0))

    def test_missing_figure(self):
        with self.assertRaises(ValueError):
            spectrum.worst({"tt": 70.0, "ss_cold": float("nan")}, "higher")
        with self.assertRaises(ValueError):
            spectrum.worst({}, "higher")
        with self.assertRaises(ValueError):
            spectrum.worst({"tt": 70.0}, "best")


if __name__ == "__main__":
    unittest.main()
