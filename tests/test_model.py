import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

from nestle import loop, model, params, spectrum

CASES = Path(__file__).resolve().parent / "cases"
SIGNAL = 10 ** (-6 / 20)


def reset_loop(x, leak1=0.0):
    """The loop equations from the model's reset: the comparator's latch holds y[0] at -1."""
    y = np.empty(len(x))
    state1 = state2 = 0.0
    last = -1.0
    for n, value in enumerate(x):
        y[n] = -1.0 if n == 0 else (1.0 if state2 >= 0.0 else -1.0)
        state1 = (1.0 - leak1) * state1 + loop.A1 * value - loop.B1 * last
        state2 = state2 + loop.A2 * state1 - loop.B2 * y[n]
        last = y[n]
    return y


def residue(figures, name, step):
    steps, values, size = figures["settle_steps"], figures[name], abs(step)
    if size <= steps[0]:
        return values[0]
    for k in range(1, len(steps)):
        if size <= steps[k]:
            return values[k - 1] + (size - steps[k - 1]) / (steps[k] - steps[k - 1]) * (values[k] - values[k - 1])
    return values[-1]


def block_loop(x, figures):
    """The loop with every block figure of a parameter file, from the model's reset."""
    f = figures
    y = np.empty(len(x))
    v1 = v2 = u2 = 0.0
    last = decision = -1.0
    for n, value in enumerate(x):
        if n > 0:
            threshold = f["comparator_offset"] - 0.5 * f["comparator_hysteresis"] * decision
            decision = 1.0 if u2 >= threshold else -1.0
        y[n] = decision
        q = f["sampler_offset"] + f["sampler_gain"] * value + f["sampler_cubic"] * value * value * value
        step = f["int1_input_gain"] * q - f["int1_dac_gain"] * last
        v1 = (1.0 - f["int1_leak"]) * v1 + step * (1.0 - residue(f, "int1_residue_integrate", step))
        u1 = v1 + f["int1_cubic"] * v1 * v1 * v1
        seen = u1 * (1.0 - residue(f, "int1_residue_reset", u1))
        step = f["int2_input_gain"] * seen - f["int2_dac_gain"] * y[n]
        v2 = (1.0 - f["int2_leak"]) * v2 + step * (1.0 - residue(f, "int2_residue_integrate", step))
        u2 = v2 + f["int2_cubic"] * v2 * v2 * v2
        last = y[n]
    return y


def sndr(bits):
    return spectrum.analyse_bits(bits, model.TONE_BIN)["sndr_db"]


class ModelRun(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="model_")
        cls.path = Path(cls.folder.name)
        cls.binary = model.build(cls.path / "build")
        cls.ideal = model.write_ideal(cls.path / "ideal.txt")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, params_path, samples, **inputs):
        return model.run(self.binary, params_path, self.path / "runs", samples, **inputs)

    def test_density_from_reset(self):
        # y[0] is read in phi1 of cycle 6, as the transistor bench reads it
        bits = self.run_model(self.ideal, 256, dc=0.3)
        expected = loop.density(loop.run(np.full(256, 0.3))[0])
        self.assertEqual(loop.density(bits), expected)
        self.assertAlmostEqual(expected, 0.3046875, places=9)

    def test_decision_order(self):
        # integrator 1 on the decision before, integrator 2 on the newest: every bit as the equations
        x = loop.coherent_tone(0.6, 3, 512)
        bits = self.run_model(self.ideal, 512, amplitude=0.6, tone_bin=3)
        np.testing.assert_array_equal(bits, reset_loop(x))

    def test_block_figures(self):
        # every figure away from ideal, each small enough to keep the loop stable
        changes = {
            "sampler_gain": 0.98, "sampler_cubic": -0.02, "sampler_offset": 0.01,
            "int1_input_gain": 0.26, "int1_dac_gain": 0.24, "int1_leak": 0.003, "int1_cubic": 0.05,
            "int2_input_gain": 0.48, "int2_dac_gain": 0.26, "int2_leak": 0.002, "int2_cubic": -0.04,
            "int1_residue_integrate": [0.001, 0.002, 0.004, 0.01, 0.03],
            "int1_residue_reset": [0.003, 0.002, 0.005, 0.02, 0.04],
            "int2_residue_integrate": [0.002, 0.004, 0.001, 0.006, 0.05],
            "int2_residue_reset": [0.1, 0.1, 0.1, 0.1, 0.1],
            "comparator_offset": 0.01, "comparator_hysteresis": 0.02,
        }
        path = model.write_ideal(self.path / "blocks.txt", **changes)
        x = loop.coherent_tone(0.6, 3, 2048)
        bits = self.run_model(path, 2048, amplitude=0.6, tone_bin=3)
        np.testing.assert_array_equal(bits, block_loop(x, params.read(path)))
        self.assertGreater(np.count_nonzero(bits != reset_loop(x)), 100)

    def test_sampler_offset_sign(self):
        path = model.write_ideal(self.path / "offset.txt", sampler_offset=0.05)
        self.assertAlmostEqual(loop.density(self.run_model(path, 4096, dc=0.0)), 0.05, delta=0.002)

    def test_sqnr_at_minus_6_dbfs(self):
        bits = self.run_model(self.ideal, model.SAMPLES, amplitude=SIGNAL)
        expected = sndr(loop.run(loop.coherent_tone(SIGNAL, model.TONE_BIN, model.SAMPLES))[0])
        self.assertAlmostEqual(sndr(bits), expected, delta=0.5)
        self.assertGreater(sndr(bits), 83.0)

    def test_integrator_1_leak(self):
        # a leak of 0.05 a cycle moves the NTF zero off DC and costs about 9 dB at -6 dBFS
        x = loop.coherent_tone(SIGNAL, model.TONE_BIN, model.SAMPLES)
        leaky = model.write_ideal(self.path / "leak.txt", int1_leak=0.05)
        ideal = sndr(self.run_model(self.ideal, model.SAMPLES, amplitude=SIGNAL))
        measured = sndr(self.run_model(leaky, model.SAMPLES, amplitude=SIGNAL))
        expected = sndr(loop.run(x, leak1=0.05)[0])
        self.assertAlmostEqual(measured, expected, delta=0.5)
        self.assertAlmostEqual(ideal - measured, sndr(loop.run(x)[0]) - expected, delta=0.7)
        self.assertGreater(ideal - measured, 7.0)

    def test_noise(self):
        # 50 uVrms in band: sigma = 50e-6 sqrt(128) / 0.5 FS a sample, of which 246 of 32768 bins
        # fall in band outside the lobe, so 49.0 uVrms with the loop's own 11 uVrms beside it
        noisy = model.write_ideal(self.path / "noise.txt", noise_uvrms=50.0)
        found = model.figures(self.binary, noisy, self.path / "runs")
        expected = np.hypot(50.0 * np.sqrt(128 * 246 / 32768), 11.3)
        self.assertAlmostEqual(found["noise_uvrms"], expected, delta=0.1 * expected)
        self.assertAlmostEqual(found["dr_db"], 20 * np.log10(0.5 / np.sqrt(2) / (found["noise_uvrms"] * 1e-6)), delta=0.1)

    def test_sfdr_reads_spurs_without_noise(self):
        # a sampler cubic c puts a third harmonic of c A^3 / 4 on a tone of amplitude A (bin 39)
        amplitude = 10 ** (-6 / 20)
        bent = model.write_ideal(self.path / "bent.txt", sampler_cubic=-0.001, noise_uvrms=150.0)
        found = model.figures(self.binary, bent, self.path / "runs")
        self.assertAlmostEqual(found["sfdr_db"], 20 * np.log10(4 / (0.001 * amplitude**2)), delta=0.5)
        self.assertLess(found["sfdr_with_noise_db"], found["sfdr_db"])

    def test_seed_and_noise_switch(self):
        noisy = model.write_ideal(self.path / "noise.txt", noise_uvrms=50.0)
        first = self.run_model(noisy, 4096, dc=0.1, seed=3)
        again = self.run_model(noisy, 4096, dc=0.1, seed=3)
        other = self.run_model(noisy, 4096, dc=0.1, seed=4)
        silent = self.run_model(noisy, 4096, dc=0.1, noise=False)
        np.testing.assert_array_equal(first, again)
        self.assertFalse(np.array_equal(first, other))
        np.testing.assert_array_equal(silent, self.run_model(self.ideal, 4096, dc=0.1))

    def test_icarus_gives_the_same_bits(self):
        iverilog = shutil.which("iverilog")
        self.assertIsNotNone(iverilog, "iverilog is not on PATH")
        compiled = self.path / "model_top.vvp"
        subprocess.run([iverilog, "-g2012", "-o", str(compiled), *map(str, model.SOURCES)], check=True, capture_output=True)
        bits_path = self.path / "icarus_bits.txt"
        subprocess.run(
            ["vvp", "-n", str(compiled), f"+params={self.ideal}", "+samples=256", "+dc=0.3", f"+bits={bits_path}"],
            check=True, capture_output=True,
        )
        icarus = 2.0 * np.array(bits_path.read_text().split()[model.FIRST_DECISION:], dtype=int) - 1.0
        np.testing.assert_array_equal(icarus, self.run_model(self.ideal, 256, dc=0.3))

    def test_bad_parameter_files(self):
        # the model's own message, not only Python's
        cases = {
            self.path / "absent.txt": "cannot open parameter file",
            CASES / "model_missing_name.txt": "missing int1_leak",
            CASES / "model_garbled_value.txt": "int1_dac_gain: '0.2S' is not a number",
            CASES / "model_wrong_count.txt": "settle_steps takes 5 values, not 4",
            CASES / "model_unknown_name.txt": "unknown name 'comparator_ofset'",
        }
        for path, message in cases.items():
            with self.subTest(path=path.name), self.assertRaisesRegex(model.ModelError, "dsm_model: .*" + message):
                self.run_model(path, 16, dc=0.1)

    def test_bad_run_arguments(self):
        with self.assertRaises(ValueError):
            self.run_model(self.ideal, 16)
        with self.assertRaises(ValueError):
            self.run_model(self.ideal, 16, amplitude=0.5, dc=0.1)


class RunFailures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="model_")
        self.path = Path(self.folder.name)
        self.ideal = model.write_ideal(self.path / "ideal.txt")

    def tearDown(self):
        self.folder.cleanup()

    def fake_binary(self, body):
        script = self.path / "fake_model"
        script.write_text("#!/bin/sh\n" + body + "\n")
        script.chmod(0o755)
        return script

    def test_short_bits_file(self):
        # a stand-in that writes three decisions for sixteen samples and exits cleanly
        body = 'for arg; do case "$arg" in +bits=*) printf "0\\n1\\n0\\n" > "${arg#+bits=}";; esac; done'
        with self.assertRaisesRegex(model.ModelError, "3 decisions, expected 22"):
            model.run(self.fake_binary(body), self.ideal, self.path, 16, dc=0.1)

    def test_crash(self):
        with self.assertRaisesRegex(model.ModelError, "exit 3"):
            model.run(self.fake_binary("exit 3"), self.ideal, self.path, 16, dc=0.1)

    def test_build_error(self):
        broken = self.path / "dsm_model.sv"
        broken.write_text((model.ROOT / "model" / "dsm_model.sv").read_text() + "\nmodule broken (;\n")
        sources = [broken if source.name == "dsm_model.sv" else source for source in model.SOURCES]
        with self.assertRaisesRegex(model.ModelError, "model build failed"):
            model.build(self.path / "build", sources)

    def test_unknown_parameter_name(self):
        with self.assertRaises(ValueError):
            model.write_ideal(self.path / "bad.txt", int1_leek=0.1)


if __name__ == "__main__":
    unittest.main()
