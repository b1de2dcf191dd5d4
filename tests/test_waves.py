import os
import subprocess
import sys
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


def release(cycles=12, step=0.05e-9, l2_moves=(), rsti_moves=(), rsti_fall=None, l2_captures=False):
    """Phases, RST_N, RSTI and L2 of a clean reset release, with faults added where asked.

    RST_N rises at 4.75 T, so phi1 of cycle 5 ends the release. l2_moves are extra toggles of L2
    and rsti_moves extra toggles of RSTI (times in s); rsti_fall moves RSTI's one fall.
    """
    time = np.arange(0, cycles * PERIOD, step)

    def pulses(starts, stops):
        level = np.zeros_like(time)
        for start, stop in zip(starts, stops):
            level += np.interp(time, [start, start + 0.5e-9, stop, stop + 0.5e-9], [0, VDD, VDD, 0], left=0, right=0)
        return level

    k = np.arange(cycles)
    ph1_up, ph1_down = k * PERIOD + 5e-9, k * PERIOD + PERIOD / 2 - 2e-9
    ph1 = pulses(ph1_up, ph1_down)
    ph2 = pulses(k * PERIOD + PERIOD / 2 + 2e-9, (k + 1) * PERIOD - 4e-9)
    rst_n = np.interp(time, [4.75 * PERIOD, 4.75 * PERIOD + 1e-9], [0, VDD])
    fall = ph1_down[5] + 1.5e-9 if rsti_fall is None else rsti_fall
    rsti = np.interp(time, [fall, fall + 0.5e-9], [VDD, 0])

    def toggle(level, at):
        flips = np.zeros(time.size, dtype=int)
        for moment in at:
            flips += time >= moment
        return np.where(flips % 2 == 1, VDD - level, level)

    # L2 takes a new decision 0.5 ns into each phi1 from cycle 6 on: 1, 0, 1, 1, 0, ...
    pattern = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0]
    l2 = np.zeros_like(time)
    for cycle in range(6, cycles):
        l2 = np.where(time >= ph1_up[cycle] + 0.5e-9, VDD * pattern[cycle - 6], l2)
    if l2_captures:
        l2 = np.where((time > ph1_down[5] + 1e-9) & (time < ph1_up[6]), VDD, l2)
    return {"time": time, "ph1": ph1, "ph2": ph2, "rst_n": rst_n, "rsti": toggle(rsti, rsti_moves), "l2": toggle(l2, l2_moves)}


class ResetRelease(unittest.TestCase):
    def test_clean_release(self):
        result = waves.reset_release(release(), VDD)
        self.assertEqual(result, {"errors": 0, "cycles": 7})

    def test_latch_moving_after_phi1_counts_each_cycle(self):
        after_phi1 = [8 * PERIOD + PERIOD / 2 + 1e-9, 10 * PERIOD + PERIOD / 2 + 1e-9]
        self.assertEqual(waves.reset_release(release(l2_moves=after_phi1), VDD)["errors"], 2)

    def test_latch_moving_in_phi2_and_back_counts_once(self):
        in_phi2 = [9 * PERIOD + 0.6 * PERIOD, 9 * PERIOD + 0.7 * PERIOD]
        self.assertEqual(waves.reset_release(release(l2_moves=in_phi2), VDD)["errors"], 1)

    def test_latch_taking_a_decision_in_the_release_cycle(self):
        self.assertEqual(waves.reset_release(release(l2_captures=True), VDD)["errors"], 1)

    def test_reset_glitch(self):
        glitch = [7 * PERIOD + 6e-9, 7 * PERIOD + 7e-9]
        self.assertEqual(waves.reset_release(release(rsti_moves=glitch), VDD)["errors"], 1)

    def test_reset_released_on_the_wrong_edge(self):
        early = release(rsti_fall=5 * PERIOD + 5e-9)
        late = release(rsti_fall=5 * PERIOD + PERIOD / 2 + 3e-9)
        for case in (early, late):
            with self.subTest():
                self.assertEqual(waves.reset_release(case, VDD)["errors"], 1)

    def test_reset_not_held_when_rst_n_rises(self):
        # counted at RST_N's rise in cycle 4, and again for the missing fall in cycle 5
        data = release()
        data["rsti"] = np.zeros_like(data["time"])
        self.assertEqual(waves.reset_release(data, VDD)["errors"], 2)

    def test_swapped_phases_show(self):
        data = release()
        data["ph1"], data["ph2"] = data["ph2"], data["ph1"]
        self.assertGreater(waves.reset_release(data, VDD)["errors"], 3)

    def test_reset_never_released_fails(self):
        data = release()
        data["rst_n"] = np.zeros_like(data["time"])
        with self.assertRaisesRegex(ValueError, "RST_N never rises"):
            waves.reset_release(data, VDD)

    def test_short_record_fails(self):
        with self.assertRaisesRegex(ValueError, "fewer than two falls"):
            waves.reset_release(release(cycles=6), VDD)

    def test_post_script_reads_its_file_and_checks_the_length(self):
        names = ("ph1", "ph2", "rst_n", "rsti", "l2")
        script = Path(__file__).resolve().parents[1] / "benches" / "reset_release_post.py"
        with tempfile.TemporaryDirectory() as folder:
            write(Path(folder) / "reset_release.dat", release(step=0.2e-9), names)
            env = {**os.environ, "SIGNOFF_DIR": folder, "SIGNOFF_VDD": str(VDD)}
            done = subprocess.run([sys.executable, str(script), "--cycles", "7"], env=env, capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertEqual(done.stdout.split("\n")[:2], ["errors = 0", "cycles = 7"])
            short = subprocess.run([sys.executable, str(script), "--cycles", "64"], env=env, capture_output=True, text=True)
            self.assertNotEqual(short.returncode, 0)
            write(Path(folder) / "reset_release.dat", release(step=0.2e-9), names[:-1])
            garbled = subprocess.run([sys.executable, str(script), "--cycles", "7"], env=env, capture_output=True, text=True)
            self.assertIn("no column for l2", garbled.stderr)


def strobes(d_moves=(), cycles=6, step=0.05e-9):
    """PHC strobing 1 ns rise, 94 ns high, every period from 10 ns, and D toggling at the given times."""
    time = np.arange(0, cycles * PERIOD, step)
    phc = np.zeros_like(time)
    for k in range(cycles):
        start = 10e-9 + k * PERIOD
        phc += np.interp(time, [start, start + 1e-9, start + 95e-9, start + 96e-9], [0, VDD, VDD, 0], left=0, right=0)
    flips = np.zeros(time.size, dtype=int)
    for moment in d_moves:
        flips += time >= moment
    return {"time": time, "phc": phc, "d": np.where(flips % 2 == 1, VDD, 0.0)}


class DecisionHolds(unittest.TestCase):
    def test_decisions_inside_the_settling_time_do_not_count(self):
        decided = [10e-9 + k * PERIOD + 3e-9 for k in range(6)]
        self.assertEqual(waves.decision_holds(strobes(decided), VDD, 4e-9), {"flips": 0, "strobes": 6})

    def test_flips_up_and_down_after_the_decision_count_once_a_strobe(self):
        # strobe 1: D rises at 3 ns, falls back at 30 ns and rises at 40 ns; strobe 4: falls 6 ns after rise
        start = [10e-9 + k * PERIOD for k in range(6)]
        moves = [start[1] + 3e-9, start[1] + 30e-9, start[1] + 40e-9, start[4] + 6e-9]
        self.assertEqual(waves.decision_holds(strobes(moves), VDD, 4e-9)["flips"], 2)
        # the same flip 6 ns after the rise escapes a decision twice as long
        self.assertEqual(waves.decision_holds(strobes([start[4] + 6e-9]), VDD, 8e-9)["flips"], 0)

    def test_moves_while_phc_is_low_do_not_count(self):
        # D moving in the precharge; an inverted PHC would take these for flips
        moves = [10e-9 + k * PERIOD + 120e-9 for k in (1, 3)]
        data = strobes(moves)
        self.assertEqual(waves.decision_holds(data, VDD, 4e-9)["flips"], 0)
        data["phc"] = VDD - data["phc"]
        self.assertEqual(waves.decision_holds(data, VDD, 4e-9)["flips"], 2)

    def test_strobe_cut_by_the_record_end_is_left_out(self):
        data = strobes([10e-9 + 5 * PERIOD + 50e-9])
        keep = data["time"] < 10e-9 + 5 * PERIOD + 60e-9
        cut = {name: values[keep] for name, values in data.items()}
        self.assertEqual(waves.decision_holds(cut, VDD, 4e-9), {"flips": 0, "strobes": 5})

    def test_no_whole_strobe_fails(self):
        data = strobes()
        data["phc"] = np.zeros_like(data["time"])
        with self.assertRaisesRegex(ValueError, "no whole strobe"):
            waves.decision_holds(data, VDD, 4e-9)
        with self.assertRaisesRegex(ValueError, "within"):
            waves.decision_holds(strobes(), VDD, 100e-9)

    def test_post_script_reads_its_file_and_checks_the_count(self):
        script = Path(__file__).resolve().parents[1] / "benches" / "comparator_post.py"
        moves = [10e-9 + 2 * PERIOD + 50e-9]
        with tempfile.TemporaryDirectory() as folder:
            write(Path(folder) / "comparator.dat", strobes(moves, step=0.2e-9), ("phc", "d"))
            env = {**os.environ, "SIGNOFF_DIR": folder, "SIGNOFF_VDD": str(VDD)}
            args = [sys.executable, str(script), "--settle", "4e-9"]
            done = subprocess.run(args + ["--strobes", "6"], env=env, capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertEqual(done.stdout.split("\n")[:2], ["hold_flips = 1", "hold_strobes = 6"])
            short = subprocess.run(args + ["--strobes", "13"], env=env, capture_output=True, text=True)
            self.assertNotEqual(short.returncode, 0)
            write(Path(folder) / "comparator.dat", strobes(moves, step=0.2e-9), ("phc",))
            garbled = subprocess.run(args + ["--strobes", "6"], env=env, capture_output=True, text=True)
            self.assertIn("no column for d", garbled.stderr)
