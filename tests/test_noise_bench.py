import math
import unittest
from pathlib import Path

import numpy as np

from nestle import noise, noise_decks

CASES = Path(__file__).with_name("cases")

# the recorded RC stage: 20 kOhm into 1 pF at 27 C
R, C, CELSIUS = 20e3, 1e-12, 27.0
CORNER_HZ = 1 / (2 * math.pi * R * C)


def one_pole_loop(frequency, unity_gain_hz, dc_gain=1e3):
    return dc_gain / (1 + 1j * frequency * dc_gain / unity_gain_hz)


def configuration(spectrum, unity_gain_hz):
    frequency = np.geomspace(10, 10e9, 361)
    return noise_decks.Configuration("sampler", "track", spectrum, frequency, one_pole_loop(frequency, unity_gain_hz))


class RecordedRC(unittest.TestCase):
    def setUp(self):
        self.spectrum = noise_decks.read_noise(CASES / "noise_rc.dat")

    def test_resistor_only_stage_folds_to_ktc(self):
        # To 10 fc a one-pole stage holds (kT/C)(2/pi) atan(10) = 4.1440e-9 * 0.93655 = 3.8811e-9 V^2.
        # Two equal phases, scale 1, over 128: 6.0642e-11 V^2, or 7.7873 uV.
        frozen = configuration(self.spectrum, CORNER_HZ).frozen_variance()
        ktc = noise.kt(CELSIUS) / C
        self.assertAlmostEqual(ktc, 4.1440e-9, delta=1e-12)
        self.assertAlmostEqual(frozen / 3.8811e-9, 1.0, delta=0.005)
        folded = noise.folded_input_variance([(frozen, 1.0), (frozen, 1.0)], 128)
        self.assertAlmostEqual(math.sqrt(folded) * 1e6, 7.7873, delta=0.02)

    def test_the_resistor_is_the_whole_spectrum(self):
        self.assertEqual(list(self.spectrum.devices), ["r1"])
        self.assertEqual(list(self.spectrum.flicker), ["r1"])
        np.testing.assert_allclose(self.spectrum.white(), self.spectrum.total, rtol=1e-6)
        whole = configuration(self.spectrum, CORNER_HZ)
        self.assertAlmostEqual(whole.frozen_variance(["r1"]) / whole.frozen_variance(), 1.0, places=6)

    def test_part_above_crossover(self):
        # One pole at fc, frozen to 10 fc: (atan(10) - pi/4) / atan(10) = 0.46613 of it lies above fc.
        above = configuration(self.spectrum, CORNER_HZ).above_unity_gain()
        self.assertAlmostEqual(above, (math.atan(10) - math.pi / 4) / math.atan(10), delta=5e-4)
        self.assertAlmostEqual(above, 0.46613, delta=5e-4)

    def test_spectrum_must_reach_ten_times_unity_gain(self):
        short = noise_decks.read_noise(CASES / "noise_rc_short.dat")
        with self.assertRaisesRegex(ValueError, "must reach"):
            configuration(short, CORNER_HZ).frozen_variance()
        self.assertGreater(configuration(short, 1e6).frozen_variance(), 0)


class BrokenOutputs(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaisesRegex(noise_decks.NoiseRunError, "cannot read"):
            noise_decks.read_noise(CASES / "noise_absent.dat")

    def test_garbled_number(self):
        with self.assertRaisesRegex(noise_decks.NoiseRunError, "not a number"):
            noise_decks.read_noise(CASES / "noise_garbled.dat")

    def test_short_row(self):
        with self.assertRaisesRegex(noise_decks.NoiseRunError, "row 5 holds 6 fields"):
            noise_decks.read_noise(CASES / "noise_short_row.dat")

    def test_no_total(self):
        with self.assertRaisesRegex(noise_decks.NoiseRunError, "no onoise_spectrum"):
            noise_decks.read_noise(CASES / "noise_no_total.dat")

    def test_no_header(self):
        with self.assertRaisesRegex(noise_decks.NoiseRunError, "name the columns"):
            noise_decks.read_table(CASES / "waves_no_header.dat")

    def test_aborted_run(self):
        with self.assertRaisesRegex(noise_decks.NoiseRunError, "Too many iterations"):
            noise_decks.check_log((CASES / "noise_failed.log").read_text())

    def test_unfinished_run(self):
        with self.assertRaisesRegex(noise_decks.NoiseRunError, "did not finish"):
            noise_decks.check_log("Circuit: nestle-sigma noise\nNo. of Data Rows : 161\n")


class LoopGain(unittest.TestCase):
    def test_one_pole_crossing(self):
        frequency = np.geomspace(10, 10e9, 361)
        self.assertAlmostEqual(noise.unity_gain_frequency(frequency, one_pole_loop(frequency, 30e6)) / 30e6, 1.0, delta=2e-3)
        self.assertAlmostEqual(noise.unity_gain_frequency(frequency, one_pole_loop(frequency, 60e6)) / 30e6, 2.0, delta=4e-3)

    def test_loop_below_one(self):
        frequency = np.geomspace(10, 10e9, 361)
        with self.assertRaisesRegex(ValueError, "never falls through 1"):
            noise.unity_gain_frequency(frequency, one_pole_loop(frequency, 30e6, dc_gain=0.5))


class Flicker(unittest.TestCase):
    def spectrum(self, amplitude):
        frequency = np.geomspace(100, 1e6, 161)
        density = amplitude / np.sqrt(frequency)
        return noise_decks.Spectrum(frequency, density, {"m1": density}, {"m1": density})

    def test_phases_subtract(self):
        # 3a in track and a in reset leave (2a)^2 / f, so 4 a^2 ln(64) over 312.5 Hz to 20 kHz.
        a = 1e-6
        track, reset = self.spectrum(3 * a), self.spectrum(a)
        expected = 4 * a**2 * math.log(64)
        self.assertAlmostEqual(noise_decks.flicker_difference(track, reset, 312.5, 20e3) / expected, 1.0, delta=1e-3)
        self.assertAlmostEqual(noise_decks.flicker_difference(track, track, 312.5, 20e3), 0.0)

    def test_device_missing_in_one_phase(self):
        track, reset = self.spectrum(1e-6), self.spectrum(1e-6)
        reset.flicker = {"m2": reset.flicker["m1"]}
        with self.assertRaisesRegex(noise_decks.NoiseRunError, "m1"):
            noise_decks.flicker_difference(track, reset, 312.5, 20e3)


class CapacitanceOnX(unittest.TestCase):
    def setUp(self):
        subckts, top = noise_decks.parse_netlist((CASES / "noise_cx.spice").read_text())
        self.found = noise_decks.node_capacitors(noise_decks.flatten(subckts, top), "xint1.xp")

    def test_walk_finds_what_is_on_x(self):
        expressions = [expression for _, expression, _, _ in self.found]
        self.assertEqual(expressions, [
            "@m.xint1.xhp.xop.xm1.msky130_fd_pr__pfet_01v8_lvt",
            "@c.xint1.xhp.xcs1.c1[capacitance]",
            "@c.xint1.xhp.xcd.c1[capacitance]",
            "@c.xint1.xhp.xcmx.c1[capacitance]",
            "@c.xint1.xhp.cwx[capacitance]",
        ])
        self.assertEqual([far for *_, far in self.found], [None, "tp", "xint1.xhp.dp", "o1n", "0"])

    def test_sums(self):
        values = [0.3e-12, 1.0e-12, 0.5e-12, 0.6e-12, 0.02e-12]
        capacitors = [(value, kind, far) for value, (_, _, kind, far) in zip(values, self.found)]
        spectrum = noise_decks.Spectrum(np.array([1.0, 2.0]), np.zeros(2))
        setup = noise_decks.Configuration("int1", "reset", spectrum, np.array([1.0, 2.0]), np.ones(2), capacitors)
        caps = noise_decks.capacitances(setup, "tp")
        self.assertAlmostEqual(caps["sampling"], 1.0e-12)
        self.assertAlmostEqual(caps["switched"], 0.5e-12)
        self.assertAlmostEqual(caps["total"], 2.42e-12)
        with self.assertRaisesRegex(noise_decks.NoiseRunError, "no capacitor between"):
            noise_decks.capacitances(setup, "tn")


def farads(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


# phase sources of the island toy, with ph2b the complement of ph2 for the transmission gate's pfet
RESET = {"ph1": "{vdd}", "ph2": "0", "ph2b": "{vdd}", "rsti": "0", "dacb": "{vdd}"}
INTEGRATE = {"ph1": "0", "ph2": "{vdd}", "ph2b": "0", "rsti": "0", "dacb": "{vdd}"}


class IslandOnX(unittest.TestCase):
    def setUp(self):
        self.subckts, self.top = noise_decks.parse_netlist((CASES / "noise_island.spice").read_text())
        self.leaves = noise_decks.flatten(self.subckts, self.top)
        self.values = {f"@c.{e.path}[capacitance]": farads(e.value) for e in self.leaves if e.model == "c"}

    def walk(self, held):
        sources = "\n".join(f"v{net} {net} 0 {value}" for net, value in {"vdd": "{vdd}", **held}.items())
        _, deck = noise_decks.parse_netlist(sources)
        return noise_decks.island_capacitors(self.leaves, "xint1.xp", "o1p", noise_decks.held_levels(deck))

    def femtofarads(self, probes):
        return round(sum(self.values[expression] for _, expression, _, _ in probes) * 1e15, 3)

    def test_reset_leaves_the_common_mode_capacitors_at_vicm(self):
        # Cs1 1 pF, Cdac 0.5 pF, CL 0.27 pF, 20 fF of wire and 3 fF to B, with the walk stopped at O
        found, integrating = self.walk(RESET)
        self.assertEqual(self.femtofarads(found), 1793.0)
        self.assertEqual(integrating, [])

    def test_integration_joins_b_and_the_common_mode_plate(self):
        # X less its 3 fF to B, which is now inside, plus 8 fF on B and 2 x 1.2 pF + 10 fF on M.
        found, integrating = self.walk(INTEGRATE)
        self.assertEqual(self.femtofarads(found), 4208.0)
        self.assertEqual(self.femtofarads(integrating), 4000.0)
        self.assertEqual([far for *_, far in integrating], ["o1p"])
        self.assertIn("@c.xint1.xhp.cmx[capacitance]", [expression for _, expression, _, _ in found])

    def test_sums_of_the_integrating_phase(self):
        found, _ = self.walk(INTEGRATE)
        capacitors = [(self.values[expression], kind, far) for _, expression, kind, far in found]
        spectrum = noise_decks.Spectrum(np.array([1.0, 2.0]), np.zeros(2))
        setup = noise_decks.Configuration("int1", "integrate", spectrum, np.array([1.0, 2.0]), np.ones(2), capacitors)
        caps = noise_decks.capacitances(setup, "tp")
        self.assertAlmostEqual(caps["sampling"] * 1e15, 1000.0, places=3)
        self.assertAlmostEqual(caps["total"] * 1e15, 4208.0, places=3)

    def test_gate_the_deck_does_not_hold(self):
        held = {net: value for net, value in INTEGRATE.items() if net != "rsti"}
        with self.assertRaisesRegex(noise_decks.NoiseRunError, "xint1.xhp.xsbr: its gate rsti is not held by the deck"):
            self.walk(held)

    def test_gate_held_between_the_rails(self):
        with self.assertRaisesRegex(noise_decks.NoiseRunError, "held at 0.7, neither 0 nor VDD"):
            self.walk({**RESET, "ph2": "0.7"})


class DeviceClasses(unittest.TestCase):
    # white densities (nV/rtHz) of one half's devices, which the other half's match
    WHITE = {"x4": 3.0, "x5": 3.0, "x1": 2.0, "x2": 2.0, "x6": 1.5, "x7": 1.0, "x8": 1.0, "x10": 1.2,
             "x0": 0.5, "x11": 0.7, "x3": 0.0}
    OTHER_HALF = {"x4": "x16", "x5": "x17", "x1": "x13", "x2": "x14", "x6": "x18", "x7": "x19", "x8": "x20",
                  "x10": "x22", "x0": "x12", "x11": "x23", "x3": "x15"}

    def setUp(self):
        subckts, top = noise_decks.parse_netlist((CASES / "noise_classes.spice").read_text())
        self.leaves = noise_decks.flatten(subckts, top)
        models = {e.path: e.model for e in self.leaves}
        frequency = np.geomspace(100, 10e9, 321)
        devices, flicker = {}, {}
        for name, white in self.WHITE.items():
            for instance in (name, self.OTHER_HALF[name]):
                path = f"xint1.{instance}"
                if models[path] == "sky130_fd_pr__res_high_po_1p41":
                    device = f"r.{path}.x0.rbody"
                elif "res" in models[path]:
                    device = f"r.{path}.rbody"
                else:
                    device = f"m.{path}.m{models[path]}"
                # The loads also flicker, which no share may count.
                corner = 1e6 if name in ("x4", "x5") else 0.0
                flicker[device] = white * 1e-9 * np.sqrt(corner / frequency)
                devices[device] = np.sqrt((white * 1e-9) ** 2 + flicker[device] ** 2)
        devices["rsrc"] = np.full_like(frequency, 0.6e-9)
        total = np.sqrt(sum(d**2 for d in devices.values()))
        spectrum = noise_decks.Spectrum(frequency, total, devices, flicker)
        self.setup = noise_decks.Configuration("int1", "reset", spectrum, frequency,
                                               one_pole_loop(frequency, 30e6), [], self.leaves)

    def test_classes_by_terminals(self):
        classes, gates = noise_decks.amplifier_classes(self.leaves, "int1")
        self.assertEqual(sorted(classes["load"]), ["xint1.x16", "xint1.x17", "xint1.x4", "xint1.x5"])
        self.assertEqual(sorted(classes["pair"]), ["xint1.x1", "xint1.x13", "xint1.x14", "xint1.x2"])
        self.assertEqual(sorted(classes["second_stage"]),
                         ["xint1.x18", "xint1.x19", "xint1.x20", "xint1.x6", "xint1.x7", "xint1.x8"])
        self.assertEqual(sorted(classes["resistors"]), ["xint1.x10", "xint1.x22"])
        self.assertEqual(gates, ["vicm", "xn", "xp"])

    def test_shares(self):
        # powers for both halves: load 36, pair 16, second stage 8.5, resistors 2.88, rest 1.84 (of 65.22)
        shares, rest = self.setup.shares()
        expected = {"load": 36.0, "pair": 16.0, "second_stage": 8.5, "resistors": 2.88, "rest": 1.84}
        for name, power in expected.items():
            self.assertAlmostEqual(shares[name], power / 65.22, delta=1e-4, msg=name)
        self.assertEqual([device for device, _ in rest[:3]], [
            "m.xint1.x11.msky130_fd_pr__nfet_01v8_lvt", "m.xint1.x23.msky130_fd_pr__nfet_01v8_lvt", "rsrc"])
        self.assertAlmostEqual(rest[2][1], 0.36 / 65.22, delta=1e-4)

    def test_degenerated_loads(self):
        # The first half's loads reach VSS through poly resistors: those join the load class, and
        # the loads' far ends are not taken for tails.
        subckts, top = noise_decks.parse_netlist((CASES / "noise_classes_degenerated.spice").read_text())
        classes, gates = noise_decks.amplifier_classes(noise_decks.flatten(subckts, top), "int1")
        self.assertEqual(sorted(classes["load"]), ["xint1.x16", "xint1.x17", "xint1.x24", "xint1.x25",
                                                   "xint1.x4", "xint1.x5"])
        self.assertEqual(sorted(classes["pair"]), ["xint1.x1", "xint1.x13", "xint1.x14", "xint1.x2"])
        self.assertEqual(sorted(classes["resistors"]), ["xint1.x10", "xint1.x22"])
        self.assertEqual(gates, ["vicm", "xn", "xp"])

    def test_amplifier_not_found(self):
        leaves = [e for e in self.leaves if e.path not in ("xint1.x6", "xint1.x7")]
        with self.assertRaisesRegex(noise_decks.NoiseRunError, "1 tails"):
            noise_decks.amplifier_classes(leaves, "int1")


class Shaping(unittest.TestCase):
    def test_ktc_and_first_order_shaping(self):
        # 1 pF with 0.5 pF switched beside it: 2 kT (1.5) / 1 pF
        self.assertAlmostEqual(noise.ktc_variance(27, 1e-12, 0.5e-12) / (3 * noise.kt(27) / 1e-12), 1.0)
        # pi^2 / (3 * 128^2) / 0.25^2
        self.assertAlmostEqual(noise.first_order_shaping(128, 0.25) / 3.2127e-3, 1.0, delta=1e-4)


if __name__ == "__main__":
    unittest.main()
