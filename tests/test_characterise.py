import tempfile
import unittest
from pathlib import Path

import numpy as np

from nestle import characterise as ch

CASES = Path(__file__).with_name("cases")

INT1 = {"leak": 2.0e-3, "gain": 0.26, "dac": 0.24, "offset": 3.0e-4, "cubic": 0.02}
INT2 = {"leak": 8.0e-4, "gain": 0.49, "dac": 0.255, "offset": -5.0e-5, "cubic": -0.03}


def loop_chain(first=INT1, second=INT2, reset1=2e-5, cycles=ch.LOOP_CYCLES):
    """Per-cycle record of a loop that follows the two maps exactly, indexed as read_chain gives it."""
    x = ch.loop_input()[:cycles]
    charge = 1.01 * x + 0.002 * x**3
    u1 = np.zeros(cycles)
    u2 = np.zeros(cycles + 1)
    y = np.zeros(cycles)
    before1, last = 0.0, -1.0
    for n in range(cycles):
        y[n] = 1.0 if u2[n] >= 0 else -1.0
        u1[n] = ch.predict(first, before1, charge[n], last)
        u2[n + 1] = ch.predict(second, u2[n], u1[n] - reset1, y[n])
        before1, last = u1[n], y[n]
    applied = np.concatenate(([-1.0], y))
    return {"x": x, "charge": charge, "u1": u1, "u1_reset": np.full(cycles + 1, reset1), "u2": u2,
            "u2_reset": np.zeros(cycles), "dac1": applied[:-1], "dac2": applied, "y": y,
            "cm1": np.full(cycles, 0.45), "cm2": np.full(cycles + 1, 0.45)}


class IntegratorFit(unittest.TestCase):
    def test_known_maps_come_back_from_the_loop_record(self):
        chain = loop_chain()
        first, second = ch.integrator_records(chain, 3)
        for record, known in ((first, INT1), (second, INT2)):
            fit = ch.fit_integrator(record["before"], record["drive"], record["decided"], record["after"])
            for name, value in known.items():
                self.assertAlmostEqual(fit[name], value, delta=1e-7 + 1e-6 * abs(value), msg=name)
            self.assertLess(fit["rms"], 1e-9)

    def test_the_records_pair_each_integrator_with_its_own_decision(self):
        # Integrator 1 takes the decision before, integrator 2 the newest one.
        chain = loop_chain()
        first, second = ch.integrator_records(chain, 3)
        np.testing.assert_array_equal(first["decided"], chain["y"][2:-1])
        np.testing.assert_array_equal(second["decided"], chain["y"][3:-1])
        swapped = dict(first, decided=chain["y"][3:])
        fit = ch.fit_integrator(swapped["before"], swapped["drive"], swapped["decided"], swapped["after"])
        self.assertGreater(fit["rms"], 1e-3)

    def test_a_halved_gain_or_swapped_sign_is_seen(self):
        first, _ = ch.integrator_records(loop_chain(), 3)
        for known in (dict(INT1, gain=0.13), dict(INT1, dac=-0.24), dict(INT1, offset=-3.0e-4)):
            after = ch.predict(known, first["before"], first["drive"], first["decided"])
            fit = ch.fit_integrator(first["before"], first["drive"], first["decided"], after)
            for name, value in known.items():
                self.assertAlmostEqual(fit[name], value, delta=1e-7 + 1e-6 * abs(value), msg=name)

    def test_too_few_cycles_or_one_decision_fail(self):
        chain = loop_chain()
        first, _ = ch.integrator_records(chain, 3)
        short = {k: v[:ch.FEWEST_FIT_CYCLES - 1] for k, v in first.items()}
        with self.assertRaisesRegex(ch.CharacterisationError, "needs 40 cycles"):
            ch.fit_integrator(short["before"], short["drive"], short["decided"], short["after"])
        with self.assertRaisesRegex(ch.CharacterisationError, "both signs"):
            ch.fit_integrator(first["before"], first["drive"], np.ones(first["before"].size), first["after"])
        garbled = first["after"].copy()
        garbled[5] = np.nan
        with self.assertRaisesRegex(ch.CharacterisationError, "NaN"):
            ch.fit_integrator(first["before"], first["drive"], first["decided"], garbled)

    def test_the_output_curve_inverts(self):
        v = np.linspace(-0.9, 0.9, 19)
        np.testing.assert_allclose(ch.inverse_curve(ch.curve(v, 0.05), 0.05), v, atol=1e-12)


class SamplerFit(unittest.TestCase):
    def test_known_curve(self):
        x = ch.SAMPLER_LEVELS
        fit = ch.fit_sampler(x, 0.004 + 0.997 * x - 0.003 * x**3)
        self.assertAlmostEqual(fit["offset"], 0.004, delta=1e-12)
        self.assertAlmostEqual(fit["gain"], 0.997, delta=1e-12)
        self.assertAlmostEqual(fit["cubic"], -0.003, delta=1e-12)
        inverted = ch.fit_sampler(x, -x)
        self.assertAlmostEqual(inverted["gain"], -1.0, delta=1e-12)

    def test_too_few_levels_fail(self):
        x = ch.SAMPLER_LEVELS[:6]
        with self.assertRaisesRegex(ch.CharacterisationError, "7 levels"):
            ch.fit_sampler(x, x)


class ResidueTable(unittest.TestCase):
    NODES = [0.05, 0.1, 0.2, 0.4, 0.8]
    KNOWN = np.array([4e-3, 2.5e-3, 1e-3, 6e-4, 1e-4])

    def shortfall(self, expected):
        weights = ch.node_weights(np.abs(expected), self.NODES)
        return expected * (weights @ self.KNOWN)

    def test_known_residues_in_both_orders(self):
        steps = np.linspace(0.02, 0.95, 60) * np.where(np.arange(60) % 2, 1, -1)
        for order in (steps, steps[::-1]):
            residues, reached, constant = ch.residue_table(order, self.shortfall(order), self.NODES)
            np.testing.assert_allclose(residues, self.KNOWN, rtol=1e-9, atol=1e-12)
            self.assertEqual(reached, 5)

    def test_offset_and_leak_apart_from_residues(self):
        steps = np.linspace(0.02, 0.95, 60) * np.where(np.arange(60) % 2, 1, -1)
        for order in (steps, steps[::-1]):
            state = np.cos(np.arange(order.size))
            lost = self.shortfall(order) + 2e-4 - 3e-4 * state
            residues, _, terms = ch.residue_table(order, lost, self.NODES, extra=(state,))
            np.testing.assert_allclose(residues, self.KNOWN, rtol=1e-6, atol=1e-10)
            self.assertAlmostEqual(terms[0], 2e-4, delta=1e-9)
            self.assertAlmostEqual(terms[1], -3e-4, delta=1e-9)

    def test_nodes_beyond_the_steps_are_held(self):
        steps = np.linspace(0.03, 0.3, 40)
        residues, reached, constant = ch.residue_table(steps, self.shortfall(steps), self.NODES)
        self.assertEqual(reached, 4)
        np.testing.assert_allclose(residues[:3], self.KNOWN[:3], rtol=0.05)
        self.assertEqual(residues[4], residues[3])

    def test_weights_hold_beyond_the_ends(self):
        weights = ch.node_weights([0.01, 0.15, 2.0], self.NODES)
        np.testing.assert_allclose(weights[0], [1, 0, 0, 0, 0])
        np.testing.assert_allclose(weights[1], [0, 0.5, 0.5, 0, 0])
        np.testing.assert_allclose(weights[2], [0, 0, 0, 0, 1])

    def test_missing_or_garbled_tables_fail(self):
        steps = np.linspace(0.05, 0.8, 30)
        with self.assertRaisesRegex(ch.CharacterisationError, "needs 20 steps"):
            ch.residue_table(steps[:10], steps[:10] * 1e-3, self.NODES)
        with self.assertRaisesRegex(ch.CharacterisationError, "as many"):
            ch.residue_table(steps, steps[:-1], self.NODES)
        garbled = steps * 1e-3
        garbled[3] = np.inf
        with self.assertRaisesRegex(ch.CharacterisationError, "NaN or infinity"):
            ch.residue_table(steps, garbled, self.NODES)
        with self.assertRaisesRegex(ch.CharacterisationError, "reach only 1"):
            ch.residue_table(np.full(30, 0.8), np.full(30, 1e-4), self.NODES)


class Comparator(unittest.TestCase):
    @staticmethod
    def decisions(u2, offset, hysteresis, start=-1):
        before, decided = [], []
        last = start
        for u in u2:
            before.append(last)
            last = 1 if u > offset - 0.5 * hysteresis * last else -1
            decided.append(last)
        return np.array(decided), np.array(before)

    def ramp(self):
        steps = np.linspace(-0.06, 0.06, 241)
        return np.concatenate((steps, steps[::-1]))

    def test_offset_and_hysteresis_of_both_signs(self):
        u2 = self.ramp()
        for offset, hysteresis in ((0.004, 0.01), (-0.003, 0.0), (0.002, -0.012)):
            decided, before = self.decisions(u2, offset, hysteresis)
            found = ch.comparator_thresholds(u2, decided, before, resolution=0.0005)
            self.assertAlmostEqual(found["offset"], offset, delta=0.0006)
            self.assertAlmostEqual(found["hysteresis"], hysteresis, delta=0.0006)
            self.assertEqual(found["unexplained"], 0)

    def test_less_than_a_step_is_no_hysteresis(self):
        u2 = self.ramp()
        # both thresholds fall between the same two ramp points
        for hysteresis in (0.0001, -0.0001):
            decided, before = self.decisions(u2, 0.00125, hysteresis)
            found = ch.comparator_thresholds(u2, decided, before, resolution=0.0005)
            self.assertEqual(found["hysteresis"], 0.0)
            self.assertAlmostEqual(found["offset"], 0.00125, delta=0.0003)

    def test_a_threshold_outside_the_ramp_fails(self):
        u2 = self.ramp()
        decided, before = self.decisions(u2, 0.08, 0.0)
        with self.assertRaisesRegex(ch.CharacterisationError, "does not cross|outside"):
            ch.comparator_thresholds(u2, decided, before, resolution=0.0005)


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[n] for n in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def chain_waveforms(chain, vdd, period, newest_first=False):
    """Waveforms of a whole-loop run that hold each per-cycle value from just after one phase ends
    until the next one ends."""
    cycles = ch.RESET_CYCLES + ch.LOOP_CYCLES + 1
    fractions = (0.0, 0.003, 0.012, 0.02, 0.025, 0.25, 0.5, 0.505, 0.51, 0.515, 0.53, 0.535, 0.75)
    time_ = np.array([(k + f) * period for k in range(cycles) for f in fractions] + [cycles * period])
    phase = (time_ / period) % 1.0
    ph1 = np.where((phase > 0.022) & (phase < 0.507), vdd, 0.0)
    ph2 = np.where((phase > 0.532) | (phase < 0.001), vdd, 0.0)
    shifted = time_ / period - 0.01
    n = np.floor(shifted).astype(int) - ch.RESET_CYCLES
    late = shifted % 1.0 >= 0.505
    u1, u2, charge = (np.zeros(time_.size) for _ in range(3))
    y, dac1, dac2 = np.ones(time_.size), -np.ones(time_.size), -np.ones(time_.size)
    if newest_first:
        applied1 = np.concatenate((chain["y"], [1.0]))
    else:
        applied1 = np.concatenate(([-1.0], chain["y"]))
    for i, m in enumerate(n):
        if 0 <= m < ch.LOOP_CYCLES:
            u1[i] = chain["u1"][m] if late[i] else chain["u1_reset"][m]
            u2[i] = chain["u2_reset"][m] if late[i] else chain["u2"][m]
            charge[i] = chain["charge"][m] if late[i] else 0.0
            y[i] = chain["y"][m] if late[i] else (chain["y"][m - 1] if m > 0 else 1.0)
            dac1[i] = applied1[m]
            dac2[i] = chain["dac2"][m]
        elif m == ch.LOOP_CYCLES:
            u1[i] = chain["u1_reset"][m]
            u2[i] = chain["u2"][m]
            dac2[i] = chain["dac2"][m]
    half = 0.5 * ch.FULL_SCALE_V
    return {"time": time_,
            "v(xdut.o1p)": 0.45 - half * u1, "v(xdut.o1n)": 0.45 + half * u1,
            "v(xdut.o2p)": 0.45 - half * u2, "v(xdut.o2n)": 0.45 + half * u2,
            "v(xdut.tp)": 0.45 + half * charge, "v(xdut.tn)": 0.45 - half * charge,
            "v(xdut.ph1)": ph1, "v(xdut.ph2)": ph2,
            "v(xdut.dac1pb)": np.where(dac1 < 0, 0.0, vdd), "v(xdut.dac1nb)": np.where(dac1 > 0, 0.0, vdd),
            "v(xdut.dac2pb)": np.where(dac2 < 0, 0.0, vdd), "v(xdut.dac2nb)": np.where(dac2 > 0, 0.0, vdd),
            "v(xdut.d)": np.where(y > 0, vdd, 0.0)}


class ChainReader(unittest.TestCase):
    VDD = 1.4

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "chain.dat"
        self.chain = loop_chain()
        self.chain["u1_reset"] = np.linspace(-1e-4, 1e-4, ch.LOOP_CYCLES + 1)
        self.chain["u2_reset"] = np.linspace(2e-4, -2e-4, ch.LOOP_CYCLES)

    def tearDown(self):
        self.folder.cleanup()

    def test_per_cycle_states_and_decisions_come_back(self):
        write_wrdata(self.path, chain_waveforms(self.chain, self.VDD, ch.PERIOD))
        found = ch.read_chain(self.path, self.VDD, ch.PERIOD)
        for name in ("u1", "u1_reset", "u2", "u2_reset", "charge", "y", "dac1", "dac2"):
            np.testing.assert_allclose(found[name], self.chain[name], atol=1e-9, err_msg=name)

    def test_integrator_1_taking_the_newest_decision_fails(self):
        write_wrdata(self.path, chain_waveforms(self.chain, self.VDD, ch.PERIOD, newest_first=True))
        with self.assertRaisesRegex(ch.CharacterisationError, "DAC1 applies"):
            ch.read_chain(self.path, self.VDD, ch.PERIOD)

    def test_a_missing_phase_edge_fails(self):
        waves = chain_waveforms(self.chain, self.VDD, ch.PERIOD)
        cut = waves["time"] < 40 * ch.PERIOD
        write_wrdata(self.path, {k: v[cut] for k, v in waves.items()})
        with self.assertRaisesRegex(ch.CharacterisationError, "0 edges in cycle"):
            ch.read_chain(self.path, self.VDD, ch.PERIOD)

    def test_missing_or_garbled_records_fail(self):
        with self.assertRaisesRegex(ch.CharacterisationError, "cannot read"):
            ch.read_chain(Path(self.folder.name) / "none.dat", self.VDD, ch.PERIOD)
        with self.assertRaisesRegex(ch.CharacterisationError, "no column for v\\(xdut.d\\)"):
            ch.read_chain(CASES / "characterise_missing_column.dat", self.VDD, ch.PERIOD)
        with self.assertRaisesRegex(ch.CharacterisationError, "not a number"):
            ch.read_chain(CASES / "characterise_garbled.dat", self.VDD, ch.PERIOD)


class Netlists(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        folder = Path(self.folder.name)
        self.header = folder / "header.spice"
        self.header.write_text("* ss_cold\n.temp 0\n.param vdd=1.3\n")
        self.cells = folder / "cells.spice"
        self.cells.write_text("".join(f".subckt {c} a b\nr1 a b 1k\n.ends {c}\n" for c in ch.CELLS))

    def tearDown(self):
        self.folder.cleanup()

    def test_the_corner_must_match_the_header(self):
        ch.check_netlists([self.header, self.cells], 0.0, 1.3)
        with self.assertRaisesRegex(ch.CharacterisationError, "sets vdd = 1.3"):
            ch.check_netlists([self.header, self.cells], 0.0, 1.4)
        with self.assertRaisesRegex(ch.CharacterisationError, "sets .temp 0"):
            ch.check_netlists([self.header, self.cells], 27.0, 1.3)

    def test_a_missing_file_or_block_fails(self):
        with self.assertRaisesRegex(ch.CharacterisationError, "no such file"):
            ch.check_netlists([self.header, Path(self.folder.name) / "none.spice"], 0.0, 1.3)
        self.cells.write_text(self.cells.read_text().replace(".subckt logic", ".subckt logik"))
        with self.assertRaisesRegex(ch.CharacterisationError, "lacks logic"):
            ch.check_netlists([self.header, self.cells], 0.0, 1.3)


class Logs(unittest.TestCase):
    DONE = "Note: Simulation executed from .control section\n"

    def test_recovered_operating_point_passes(self):
        text = ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                "Note: True gmin stepping completed\n" + self.DONE)
        ch.check_log(text)

    def test_failures(self):
        for text in ("Warning: Dynamic gmin stepping failed\n" + self.DONE,
                     "Error: unknown subckt: int3_core\n" + self.DONE,
                     "Warning: singular matrix:  check node db\n" + self.DONE,
                     "Note: Transient op started\n" + self.DONE,
                     "Note: no problems\n"):
            with self.assertRaises(ch.CharacterisationError, msg=text):
                ch.check_log(text)

    def test_unfilled_template_fails(self):
        with self.assertRaisesRegex(ch.CharacterisationError, "unfilled"):
            ch.fill(ch.TEMPLATES / "chain.sp", {"vdd": 1.4})


if __name__ == "__main__":
    unittest.main()
