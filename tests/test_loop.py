import unittest

import numpy as np

from nestle import loop, spectrum


class IdealLoop(unittest.TestCase):
    def test_density_from_reset(self):
        # the plan's figure for +0.3 FS over 256 cycles from reset
        bits, _, _ = loop.run(np.full(256, 0.3))
        self.assertAlmostEqual(loop.density(bits), 0.3046875, places=7)

    def test_density_follows_sign(self):
        up = loop.density(loop.run(np.full(256, 0.3))[0])
        down = loop.density(loop.run(np.full(256, -0.3))[0])
        self.assertGreater(up, 0.28)
        self.assertLess(down, -0.28)

    def test_reset_state_matters(self):
        # L2 reset to y = -1 or +1 changes the count by one step of 1/128
        low = loop.density(loop.run(np.full(256, 0.3), y_before=-1.0)[0])
        high = loop.density(loop.run(np.full(256, 0.3), y_before=1.0)[0])
        self.assertAlmostEqual(low - high, 1 / 128, places=9)

    def test_state_ranges_at_minus_6_dbfs(self):
        _, u1, u2 = loop.run(loop.coherent_tone(0.5, 13, 65536))
        self.assertLess(np.abs(u1).max(), 0.70)
        self.assertLess(np.abs(u2).max(), 0.55)

    def test_noise_shaping_order(self):
        # SQNR rises by about 15 dB for each doubling of the oversampling ratio: compare two bands
        bits, _, _ = loop.run(loop.coherent_tone(0.5, 13, 65536))
        wide = spectrum.analyse_bits(bits, 13, last_bin=512)["noise_rms_fs"]
        narrow = spectrum.analyse_bits(bits, 13, last_bin=256)["noise_rms_fs"]
        self.assertAlmostEqual(20 * np.log10(wide / narrow), 15.0, delta=2.5)

    def test_newest_decision_still_converts(self):
        # the slip is invisible to density, which is why the logic bench must catch it
        good = loop.run(np.full(4096, 0.3))[0]
        slip = loop.run(np.full(4096, 0.3), newest=True)[0]
        self.assertAlmostEqual(loop.density(good), loop.density(slip), delta=0.01)
        self.assertFalse(np.array_equal(good, slip))

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            loop.run([0.1, float("nan")])
        with self.assertRaises(ValueError):
            loop.run(np.zeros((2, 2)))
        with self.assertRaises(ValueError):
            loop.density([1, -1, 0])


if __name__ == "__main__":
    unittest.main()
