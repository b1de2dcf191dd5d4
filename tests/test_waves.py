import tempfile
import unittest
from pathlib import Path

import numpy as np

from nestle import loop, waves

VDD = 1.4
PERIOD = 195.3125e-9
FIRST = 5 * PERIOD
CASES = Path(__file__).with_name("cases")


def synthetic(bits, newest=False, points=40):
    """Waveforms of D, DB and the DAC1 controls for a decision sequence, as the circuit makes them.

    y[k] is decided in the gap after phi1 of cycle k (at 0.52 T) and held until the next decision;
    the DAC control of phi2 in cycle k carries y[k - 1] (or y[k] for the slip).
    """
    cycles = len(bits)
    time = np.linspace(0, FIRST + (cycles + 2) * PERIOD, (cycles + 7) * points)
    index = np.floor((time - FIRST - 0.52 * PERIOD) / PERIOD).astype(int)
    held = np.where(index >= 0, np.asarray(bits)[np.clip(index, 0, cycles - 1)], 1)
    cycle = np.floor((time - FIRST) / PERIOD).astype(int)
    phase = (time - FIRST) / PERIOD - cycle
    in_phi2 = (phase > 0.52) & (phase < 0.98) & (cycle >= 0)
    previous = np.concatenate(([-1], bits))
    source = np.asarray(bits) if newest else previous[:-1]
    applied = source[np.clip(cycle, 0, cycles - 1)]
    nb = np.where(in_phi2 & (applied > 0), 0.0, VDD)
    pb = np.where(in_phi2 & (applied < 0), 0.0, VDD)
    return {"time": time, "d": np.where(held > 0, VDD, 0.0), "db": np.where(held > 0, 0.0, VDD), "dac1nb": nb, "dac1pb": pb}


def write(path, data, names=("d", "db", "dac1pb", "dac1nb")):
    columns = [data["time"]] + [data[name] for name in names]
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


class Modulator(unittest.TestCase):
    def setUp(self):
        self.bits = loop.run(np.full(256, 0.3))[0]

    def test_known_density(self):
        result = waves.modulator(synthetic(self.bits), VDD, PERIOD, FIRST)
        self.assertAlmostEqual(result["density"], 0.3046875)
        self.assertEqual(result["dac_order_errors"], 0)
        self.assertEqual(result["undecided"], 0)
        self.assertAlmostEqual(result["d_first_v"], VDD)
        self.assertAlmostEqual(result["db_first_v"], 0.0)

    def test_newest_decision_is_counted(self):
        changes = int(np.count_nonzero(np.diff(np.concatenate(([-1], self.bits)))))
        result = waves.modulator(synthetic(self.bits, newest=True), VDD, PERIOD, FIRST)
        self.assertEqual(result["dac_order_errors"], changes)
        self.assertGreater(changes, 100)

    def test_period_off_by_two_shows(self):
        result = waves.modulator(synthetic(self.bits), VDD, PERIOD / 2, FIRST)
        self.assertGreater(result["dac_order_errors"], 50)

    def test_inverted_sense_shows(self):
        data = synthetic(self.bits)
        data["d"], data["db"] = data["db"], data["d"]
        result = waves.modulator(data, VDD, PERIOD, FIRST)
        self.assertAlmostEqual(result["density"], -0.3046875)
        self.assertGreater(result["dac_order_errors"], 100)

    def test_balanced_comparator_is_undecided(self):
        data = synthetic(self.bits)
        data["d"] = np.full(data["time"].size, VDD / 2)
        self.assertEqual(waves.modulator(data, VDD, PERIOD, FIRST)["undecided"], 256)

    def test_short_record_fails(self):
        data = synthetic(self.bits[:100])
        with self.assertRaisesRegex(ValueError, "does not reach"):
            waves.modulator(data, VDD, PERIOD, FIRST)


class Files(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "modulator.dat"
            write(path, synthetic(np.array([1.0, -1.0, 1.0, 1.0])))
            data = waves.read_wrdata(path, ["d", "db", "dac1pb", "dac1nb"])
            self.assertEqual(set(data), {"time", "d", "db", "dac1pb", "dac1nb"})

    def test_garbled_files(self):
        for case, message in (("waves_missing_column.dat", "no column for dac1nb"),
                              ("waves_garbled_row.dat", "not a number"),
                              ("waves_short_row.dat", "every row"),
                              ("waves_no_header.dat", "name the columns"),
                              ("waves_absent.dat", "cannot read")):
            with self.subTest(case=case), self.assertRaisesRegex(ValueError, message):
                waves.read_wrdata(CASES / case, ["d", "db", "dac1pb", "dac1nb"])


if __name__ == "__main__":
    unittest.main()


def startup(tau1, tau2, final1=0.45, final2=0.45, ramp_end=1e-6, stop=6e-6, step=0.5e-9):
    """Clocks and integrator outputs whose common modes settle exponentially after the ramp."""
    time = np.arange(0, stop, step)
    phase = (time / PERIOD) % 1.0
    ph1 = np.where((phase > 0.02) & (phase < 0.48), VDD, 0.0)
    ph2 = np.where((phase > 0.52) & (phase < 0.98), VDD, 0.0)
    after = np.maximum(time - ramp_end, 0.0)
    cm1 = final1 - 0.1 * np.exp(-after / tau1)
    cm2 = final2 - 0.1 * np.exp(-after / tau2)
    return {"time": time, "ph1": ph1, "ph2": ph2, "o1p": cm1 + 0.05, "o1n": cm1 - 0.05, "o2p": cm2 + 0.02, "o2n": cm2 - 0.02}


class CommonMode(unittest.TestCase):
    def test_known_settling(self):
        # 0.1 V decaying with tau reaches 10 mV at tau ln 10; samples come once a period
        for tau1, tau2 in ((0.4e-6, 0.2e-6), (0.2e-6, 0.4e-6)):
            with self.subTest(tau1=tau1, tau2=tau2):
                settle = waves.common_mode_settling(startup(tau1, tau2), VDD, 1e-6)
                self.assertAlmostEqual(settle, 0.4e-6 * np.log(10), delta=PERIOD)

    def test_stuck_output_never_settles(self):
        data = startup(0.2e-6, 0.2e-6, final1=0.3)
        self.assertIsNone(waves.common_mode_settling(data, VDD, 1e-6))

    def test_too_short_record_fails(self):
        with self.assertRaisesRegex(ValueError, "fewer than 6"):
            waves.common_mode_settling(startup(0.2e-6, 0.2e-6, stop=1.5e-6), VDD, 1e-6)
