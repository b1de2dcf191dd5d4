"""Block characterisation at one corner: the real-number model's parameter set from transistor runs."""

import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from nestle import noise_decks, noise_estimate, params, waves
from scripts import budget

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "model"
CELLS = ("bias", "sampler", "int1_core", "int2_core", "comparator", "clkgen", "logic")

PERIOD = 195.3125e-9
FULL_SCALE_V = 0.5

# The settled runs stretch the clock so that each phase lasts twice as long. A linearly settling
# stage then leaves the square of its nominal residue, which is far below what we resolve.
SETTLED_STRETCH = 2.0

# whole loop: reset cycles, then the loop on a triangle over the swing
RESET_CYCLES = 2
LOOP_CYCLES = 100
RAMP_AMPLITUDE = 0.85
RAMP_PERIOD = 40
INPUT_MOVES = 0.04  # of a period after CLK rises, early in phi1

# cycles after the reset release are dropped until both output common modes settle
COMMON_MODE_TOLERANCE_V = 0.01
FEWEST_FIT_CYCLES = 40

# sampler curve
SAMPLER_LEVELS = np.linspace(-0.9, 0.9, 9)
SAMPLER_WARMUP = 2
SAMPLER_REPEAT = 2
FEWEST_SAMPLER_LEVELS = 7

# comparator ramps, differential at the integrator 2 outputs
COMPARATOR_COMMON_MODE = 0.45
# An even count of steps keeps exactly zero off the ramp, where the comparator toggles.
COMPARATOR_SPAN_FS = 0.012
COMPARATOR_RAMP_CYCLES = 24
COMPARATOR_HOLD = 4
STROBE_WINDOW = 10e-9
STROBE_STEP = 50e-12

# residue tables
FEWEST_RESIDUE_POINTS = 20
NODE_SUPPORT = 2.0

LOG_FAILURES = re.compile(r"error|abort|no such vector|not available|singular|too many iterations|"
                          r"transient op|timestep too small|cannot|unknown|fatal", re.IGNORECASE)
RECOVERED = re.compile(r"gmin stepping completed|source stepping completed", re.IGNORECASE)


class CharacterisationError(Exception):
    pass


# decks and runs

def fill(template, values):
    text = Path(template).read_text()
    for key, value in values.items():
        text = text.replace("{{" + key + "}}", str(value))
    left = re.findall(r"\{\{\w*\}\}", text)
    if left:
        raise CharacterisationError(f"{template}: unfilled {', '.join(sorted(set(left)))}")
    return text


def check_log(text, name="the log"):
    """Any error, abort or failed operating point in an ngspice log fails.

    A warning that dynamic gmin stepping failed passes only when a later stepping method completed.
    """
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if LOG_FAILURES.search(line):
            raise CharacterisationError(f"{name}: {line.strip()}")
        if re.search(r"warning", line, re.IGNORECASE):
            gmin = re.search(r"gmin stepping failed", line, re.IGNORECASE)
            if not (gmin and any(RECOVERED.search(later) for later in lines[number + 1:])):
                raise CharacterisationError(f"{name}: {line.strip()}")
    if "Simulation executed from .control section" not in text:
        raise CharacterisationError(f"{name}: the control section did not finish")


class Runner:
    """Runs ngspice decks and can stop the ones still running when another has failed."""

    def __init__(self, ngspice="ngspice"):
        self.ngspice = ngspice
        self.running = set()
        self.lock = threading.Lock()
        self.stopped = False
        self.seconds = {}

    def run(self, deck, log):
        deck, log = Path(deck).resolve(), Path(log).resolve()
        start = time.monotonic()
        with open(log, "w") as handle:
            with self.lock:
                if self.stopped:
                    raise CharacterisationError(f"{deck.name}: not started, another run failed")
                try:
                    process = subprocess.Popen([self.ngspice, "-b", str(deck)], stdout=handle,
                                               stderr=subprocess.STDOUT, cwd=deck.parent)
                except OSError as error:
                    raise CharacterisationError(f"{deck}: cannot run {self.ngspice} ({error.strerror})") from None
                self.running.add(process)
            code = process.wait()
            with self.lock:
                self.running.discard(process)
        self.seconds[deck.stem] = time.monotonic() - start
        if code != 0:
            raise CharacterisationError(f"{deck}: ngspice exited with {code}, see {log}")
        check_log(log.read_text(errors="replace"), log)

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.running:
                process.terminate()


def includes(netlists):
    return "\n".join(f".include {Path(n).resolve()}" for n in netlists)


def check_netlists(netlists, temp_c, vdd):
    """The header and cells exist, hold every block, and set the corner that the caller names."""
    if len(netlists) != 2:
        raise CharacterisationError("netlists are the corner's header and the cells, in that order")
    for path in netlists:
        if not Path(path).is_file():
            raise CharacterisationError(f"{path}: no such file")
    header = Path(netlists[0]).read_text()
    subckts, _ = noise_decks.parse_netlist(Path(netlists[1]).read_text())
    missing = [c for c in CELLS if c not in subckts]
    if missing:
        raise CharacterisationError(f"{netlists[1]}: lacks {', '.join(missing)}")
    supply = re.search(r"^\s*\.param\s+vdd\s*=\s*(\S+)", header, re.IGNORECASE | re.MULTILINE)
    if supply and abs(float(supply.group(1)) - vdd) > 1e-6:
        raise CharacterisationError(f"{netlists[0]}: sets vdd = {supply.group(1)}, the call {vdd}")
    temperature = re.search(r"^\s*\.temp\s+(\S+)", header, re.IGNORECASE | re.MULTILINE)
    if temperature and abs(float(temperature.group(1)) - temp_c) > 1e-6:
        raise CharacterisationError(f"{netlists[0]}: sets .temp {temperature.group(1)}, the call {temp_c}")


def clock_values(period, vdd):
    return {"vdd": f"{vdd:.6g}", "period": f"{period:.9e}", "half_period": f"{period / 2 - 1e-9:.9e}"}


def level_pwl(levels, period, moves=INPUT_MOVES, edge=2e-9):
    """PWL points (time, level) holding one level a cycle, moving at the same point of every cycle."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = k * period + moves * period
            points += [(t, levels[k - 1]), (t + edge, levels[k])]
    return points


def differential_pwl(points, common_mode, sign):
    """One side of a differential PWL in FS units: common_mode + sign * level * full scale / 2."""
    return " ".join(f"{t * 1e9:.4f}n {common_mode + sign * level * FULL_SCALE_V / 2:.7f}" for t, level in points)


# waveforms

def read_record(path, names):
    try:
        return waves.read_wrdata(path, names)
    except ValueError as error:
        raise CharacterisationError(str(error)) from None


def falls(record, name, level):
    """Times at which a waveform falls through a level, interpolated."""
    time_, value = record["time"], record[name]
    index = np.flatnonzero((value[:-1] >= level) & (value[1:] < level))
    return time_[index] + (level - value[index]) * (time_[index + 1] - time_[index]) / (value[index + 1] - value[index])


def rises(record, name, level):
    time_, value = record["time"], record[name]
    index = np.flatnonzero((value[:-1] < level) & (value[1:] >= level))
    return time_[index] + (level - value[index]) * (time_[index + 1] - time_[index]) / (value[index + 1] - value[index])


def per_cycle(times, cycles, period, early, late, what):
    """The one event of each cycle k that falls in [k + early, k + late) periods; raises on a gap."""
    found = np.empty(len(cycles))
    for i, k in enumerate(cycles):
        inside = times[(times >= (k + early) * period) & (times < (k + late) * period)]
        if inside.size != 1:
            raise CharacterisationError(f"{what}: {inside.size} edges in cycle {k}, expected one")
        found[i] = inside[0]
    return found


def phase_ends(record, vdd, period, cycles, ph1="ph1", ph2="ph2"):
    """End of phi1 and of phi2 in each cycle: where the phase falls through 90% of the supply,
    while its switches are still fully on."""
    phi1 = per_cycle(falls(record, ph1, 0.9 * vdd), cycles, period, 0.25, 0.75, f"{ph1} falling")
    phi2 = per_cycle(falls(record, ph2, 0.9 * vdd), cycles, period, 0.75, 1.25, f"{ph2} falling")
    return phi1, phi2


def differential(record, plus, minus, times):
    """(plus - minus) in FS at the given times."""
    return (waves.sample(record, plus, times) - waves.sample(record, minus, times)) / FULL_SCALE_V


def decision(record, low_for_plus, low_for_minus, times, vdd):
    """+1 where the first control is low and the second high, -1 the other way, 0 otherwise."""
    plus = waves.logic(waves.sample(record, low_for_plus, times), vdd)
    minus = waves.logic(waves.sample(record, low_for_minus, times), vdd)
    return np.where((plus == -1) & (minus == 1), 1, np.where((minus == -1) & (plus == 1), -1, 0))


# sampler

def sampler_levels():
    return np.concatenate((np.zeros(SAMPLER_WARMUP), np.repeat(SAMPLER_LEVELS, SAMPLER_REPEAT)))


def write_sampler(folder, netlists, vdd):
    levels = sampler_levels()
    points = level_pwl(levels, PERIOD)
    values = clock_values(PERIOD, vdd)
    values.update(netlists=includes(netlists), folder=folder.resolve(),
                  input_p=differential_pwl(points, 0.7, 1), input_n=differential_pwl(points, 0.7, -1),
                  stop=f"{(len(levels) + 0.05) * PERIOD:.9e}")
    deck = folder / "sampler.sp"
    deck.write_text(fill(TEMPLATES / "sampler.sp", values))
    return deck


def read_sampler(path, vdd):
    """Input level (at the source), charge and tracked levels at the last cycle of each level, with the
    earlier cycle's charge."""
    record = read_record(path, ["v(tp)", "v(tn)", "v(ph1)", "v(ph2)"])
    levels = sampler_levels()
    cycles = np.arange(len(levels))
    phi1, phi2 = phase_ends(record, vdd, PERIOD, cycles, "v(ph1)", "v(ph2)")
    track = differential(record, "v(tp)", "v(tn)", phi1)
    reset = differential(record, "v(tp)", "v(tn)", phi2)
    charge = reset - track
    last = SAMPLER_WARMUP + SAMPLER_REPEAT * np.arange(len(SAMPLER_LEVELS)) + SAMPLER_REPEAT - 1
    tracked = np.concatenate((waves.sample(record, "v(tp)", phi1[last]), waves.sample(record, "v(tn)", phi1[last])))
    return {"x": levels[last], "charge": charge[last], "earlier": charge[last - 1], "tracked": tracked}


def fit_sampler(x, charge):
    """q = offset + gain x + cubic x^3 by least squares over the levels."""
    x, charge = np.asarray(x, float), np.asarray(charge, float)
    if x.size < FEWEST_SAMPLER_LEVELS or x.size != charge.size:
        raise CharacterisationError(f"the sampler curve needs {FEWEST_SAMPLER_LEVELS} levels, not {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(charge))):
        raise CharacterisationError("the sampler curve holds NaN or infinity")
    if np.ptp(x) < 1.0:
        raise CharacterisationError("the sampler levels do not span the swing")
    basis = np.column_stack([np.ones_like(x), x, x**3])
    (offset, gain, cubic), *_ = np.linalg.lstsq(basis, charge, rcond=None)
    rms = float(np.sqrt(np.mean((charge - basis @ [offset, gain, cubic]) ** 2)))
    return {"offset": float(offset), "gain": float(gain), "cubic": float(cubic), "rms": rms}


# whole loop

def loop_input():
    """Input of each cycle from the reset release on: a triangle over the swing."""
    n = np.arange(LOOP_CYCLES)
    return RAMP_AMPLITUDE * (2 / np.pi) * np.arcsin(np.sin(2 * np.pi * n / RAMP_PERIOD - np.pi / 2))


def write_chain(folder, netlists, vdd, period, name):
    x = loop_input()
    levels = np.concatenate((np.full(RESET_CYCLES, x[0]), x))
    points = level_pwl(levels, period)
    release = (RESET_CYCLES - 0.25) * period
    values = clock_values(period, vdd)
    values.update(netlists=includes(netlists), folder=folder.resolve(), root=ROOT, name=name,
                  input_p=differential_pwl(points, 0.7, 1), input_n=differential_pwl(points, 0.7, -1),
                  release=f"{release:.9e}", release_end=f"{release + 1e-9:.9e}",
                  step=f"{period / PERIOD * 0.5e-9:.6e}", max_step=f"{period / PERIOD * 1e-9:.6e}",
                  stop=f"{(RESET_CYCLES + LOOP_CYCLES + 0.6) * period:.9e}")
    deck = folder / f"{name}.sp"
    deck.write_text(fill(TEMPLATES / "chain.sp", values))
    return deck


CHAIN_NAMES = ["v(xdut.o1p)", "v(xdut.o1n)", "v(xdut.o2p)", "v(xdut.o2n)", "v(xdut.tp)", "v(xdut.tn)",
               "v(xdut.ph1)", "v(xdut.ph2)", "v(xdut.dac1pb)", "v(xdut.dac1nb)", "v(xdut.dac2pb)",
               "v(xdut.dac2nb)", "v(xdut.d)"]


def read_chain(path, vdd, period):
    """Per-cycle states of the loop, indexed from the release cycle (n = 0).

    u1[n] and u2[n] follow nestle/loop.py: u1 at the end of phi2 of cycle n, u2 at the end of phi1
    of cycle n. Both are read as the N output less the P output, the sign in which a +1 decision
    lowers them. u1_reset[n] is integrator 1's output at the end of phi1 of cycle n and u2_reset[n]
    integrator 2's at the end of phi2 of cycle n. dac1[n] is the decision that DAC1 applies in phi2
    of cycle n and dac2[n] the one that DAC2 applies in phi1 of cycle n. Both come from L2 and must
    equal the comparator's decision y[n - 1] from the gap before, and -1 in the release cycle.
    """
    record = read_record(path, CHAIN_NAMES)
    cycles = np.arange(RESET_CYCLES, RESET_CYCLES + LOOP_CYCLES + 1)
    phi1, phi2 = phase_ends(record, vdd, period, cycles[:-1], "v(xdut.ph1)", "v(xdut.ph2)")
    phi1 = np.append(phi1, per_cycle(falls(record, "v(xdut.ph1)", 0.9 * vdd), cycles[-1:], period, 0.25, 0.75,
                                     "v(xdut.ph1) falling"))
    chain = {
        "x": loop_input(),
        "u1": differential(record, "v(xdut.o1n)", "v(xdut.o1p)", phi2),
        "u1_reset": differential(record, "v(xdut.o1n)", "v(xdut.o1p)", phi1),
        "u2": differential(record, "v(xdut.o2n)", "v(xdut.o2p)", phi1),
        "u2_reset": differential(record, "v(xdut.o2n)", "v(xdut.o2p)", phi2),
        "charge": (differential(record, "v(xdut.tp)", "v(xdut.tn)", phi2)
                   - differential(record, "v(xdut.tp)", "v(xdut.tn)", phi1[:-1])),
        "cm1": 0.5 * (waves.sample(record, "v(xdut.o1p)", phi2) + waves.sample(record, "v(xdut.o1n)", phi2)),
        "cm2": 0.5 * (waves.sample(record, "v(xdut.o2p)", phi1) + waves.sample(record, "v(xdut.o2n)", phi1)),
    }
    middle1 = (cycles + 0.25) * period
    middle2 = (cycles[:-1] + 0.75) * period
    chain["dac2"] = decision(record, "v(xdut.dac2nb)", "v(xdut.dac2pb)", middle1, vdd)
    chain["dac1"] = decision(record, "v(xdut.dac1nb)", "v(xdut.dac1pb)", middle2, vdd)
    chain["y"] = waves.logic(waves.sample(record, "v(xdut.d)", middle2), vdd)
    check_decisions(chain["y"], chain["dac1"], chain["dac2"])
    return chain


def check_decisions(y, dac1, dac2):
    if np.any(y == 0):
        raise CharacterisationError(f"D is undecided in cycle {int(np.flatnonzero(y == 0)[0])} after the release")
    expected = np.concatenate(([-1], y))
    for name, applied, phase, first in (("DAC1", dac1, "phi2", 0), ("DAC2", dac2, "phi1", 1)):
        wrong = np.flatnonzero(applied[first:] != expected[first:applied.size]) + first
        if wrong.size:
            n = int(wrong[0])
            raise CharacterisationError(
                f"{name} applies {applied[n]} in {phase} of cycle {n}, the decision before is {expected[n]}")


def settled_start(chain, tolerance=COMMON_MODE_TOLERANCE_V, tail=10):
    """First cycle from which both output common modes stay within tolerance of their final values."""
    start = 2
    for name in ("cm1", "cm2"):
        cm = chain[name]
        final = np.median(cm[-tail:])
        bad = np.flatnonzero(np.abs(cm - final) > tolerance)
        if bad.size:
            start = max(start, int(bad[-1]) + 1)
    return start


# integrator maps

def curve(v, cubic):
    return v + cubic * v**3


def inverse_curve(u, cubic, iterations=30):
    """v with v + cubic v^3 = u, by Newton's method from v = u."""
    u = np.asarray(u, float)
    v = u.copy()
    for _ in range(iterations):
        v = v - (v + cubic * v**3 - u) / (1.0 + 3.0 * cubic * v**2)
    if not np.allclose(curve(v, cubic), u, rtol=0, atol=1e-12):
        raise CharacterisationError(f"the output curve with cubic {cubic:g} cannot be inverted over the swing")
    return v


def predict(fit, before, drive, decided):
    """An integrator's output after one cycle, from its output before, its input and its decision.

    The state v is linear: v <- (1 - leak) v + gain drive - dac decided + offset, and the output is
    u = v + cubic v^3.
    """
    v = inverse_curve(before, fit["cubic"])
    v = (1.0 - fit["leak"]) * v + fit["gain"] * np.asarray(drive) - fit["dac"] * np.asarray(decided) + fit["offset"]
    return curve(v, fit["cubic"])


def fit_integrator(before, drive, decided, after):
    """Leak, gain, DAC gain, offset and cubic of one integrator from per-cycle states, by least squares."""
    arrays = [np.asarray(a, float) for a in (before, drive, decided, after)]
    sizes = {a.size for a in arrays}
    if len(sizes) != 1:
        raise CharacterisationError("the per-cycle records of an integrator differ in length")
    before, drive, decided, after = arrays
    if before.size < FEWEST_FIT_CYCLES:
        raise CharacterisationError(f"an integrator fit needs {FEWEST_FIT_CYCLES} cycles, not {before.size}")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise CharacterisationError("an integrator record holds NaN or infinity")
    if not np.all(np.isin(decided, (-1.0, 1.0))) or np.unique(decided).size != 2:
        raise CharacterisationError("an integrator fit needs decisions of both signs, and only +1 and -1")

    basis = np.column_stack([-before, drive, -decided, np.ones_like(before)])
    linear, *_ = np.linalg.lstsq(basis, after - before, rcond=None)

    def residual(p):
        fit = dict(zip(("leak", "gain", "dac", "offset", "cubic"), p))
        return predict(fit, before, drive, decided) - after

    solution = least_squares(residual, np.append(linear, 0.0), x_scale=[1e-3, 0.1, 0.1, 1e-3, 1e-2],
                             xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not solution.success:
        raise CharacterisationError(f"an integrator fit did not converge ({solution.message})")
    fit = dict(zip(("leak", "gain", "dac", "offset", "cubic"), map(float, solution.x)))
    fit["rms"] = float(np.sqrt(np.mean(solution.fun**2)))
    fit["cycles"] = int(before.size)
    return fit


def integrator_records(chain, start):
    """Per-cycle (before, drive, decision, after) of each integrator from cycle start on."""
    n = np.arange(start, LOOP_CYCLES)
    first = {"before": chain["u1"][n - 1], "drive": chain["charge"][n], "decided": chain["dac1"][n],
             "after": chain["u1"][n], "reset": chain["u1_reset"][n + 1]}
    n = np.arange(start, LOOP_CYCLES - 1)
    step = chain["u1"][n] - chain["u1_reset"][n + 1]
    second = {"before": chain["u2"][n], "drive": step, "decided": chain["dac2"][n + 1],
              "after": chain["u2"][n + 1], "reset": chain["u2_reset"][n]}
    return first, second


# settling residues

def node_weights(steps, nodes):
    """Weights of each step on the nodes of a table that is linear between nodes and held beyond them."""
    steps, nodes = np.asarray(steps, float), np.asarray(nodes, float)
    clipped = np.clip(steps, nodes[0], nodes[-1])
    weights = np.zeros((steps.size, nodes.size))
    upper = np.clip(np.searchsorted(nodes, clipped, side="right"), 1, nodes.size - 1)
    lower = upper - 1
    share = (clipped - nodes[lower]) / (nodes[upper] - nodes[lower])
    rows = np.arange(steps.size)
    weights[rows, lower] += 1.0 - share
    weights[rows, upper] += share
    return weights


def residue_table(expected, lost, nodes, extra=()):
    """Residue at each node from steps that should have been expected and fell short by lost.

    lost = constant + sum(k_i extra_i) + expected r(|expected|), with r linear in |expected| between
    the nodes and held beyond them, fitted by least squares. A node that too few steps reach takes its
    nearest reached neighbour's value. Returns the residues, the number of nodes that the steps
    reached, and the constant followed by each k_i.
    """
    expected, lost = np.asarray(expected, float), np.asarray(lost, float)
    if expected.size != lost.size:
        raise CharacterisationError("a residue table needs as many shortfalls as steps")
    if expected.size < FEWEST_RESIDUE_POINTS:
        raise CharacterisationError(f"a residue table needs {FEWEST_RESIDUE_POINTS} steps, not {expected.size}")
    if not (np.all(np.isfinite(expected)) and np.all(np.isfinite(lost))):
        raise CharacterisationError("a residue table holds NaN or infinity")
    nodes = np.asarray(nodes, float)
    if nodes.ndim != 1 or nodes.size < 2 or np.any(np.diff(nodes) <= 0) or nodes[0] <= 0:
        raise CharacterisationError("residue nodes must be positive and rising")
    weights = node_weights(np.abs(expected), nodes)
    reached = np.flatnonzero(weights.sum(axis=0) >= NODE_SUPPORT)
    if reached.size < 2:
        raise CharacterisationError(f"the steps reach only {reached.size} of the residue nodes {list(nodes)}")
    nearest = reached[np.argmin(np.abs(np.arange(nodes.size)[:, None] - reached[None, :]), axis=1)]
    merged = np.zeros((expected.size, reached.size))
    for node, target in enumerate(nearest):
        merged[:, np.searchsorted(reached, target)] += weights[:, node]
    # The constant and the extra terms take an offset or a leak that differs between the nominal and
    # the settled run. Left out, they would pass for residues of small steps divided by those steps,
    # and the model would turn them into a false distortion.
    extra = [np.asarray(e, float) for e in extra]
    if any(e.shape != expected.shape or not np.all(np.isfinite(e)) for e in extra):
        raise CharacterisationError("an extra term of a residue fit must be finite and match the steps")
    basis = np.column_stack([merged * expected[:, None], np.ones_like(expected), *extra])
    solution, *_ = np.linalg.lstsq(basis, lost, rcond=None)
    residues = solution[:reached.size][np.searchsorted(reached, nearest)]
    return [float(r) for r in residues], int(reached.size), [float(k) for k in solution[reached.size:]]


def integrate_shortfall(fit, record, drive):
    """Expected step from the settled map at the nominal run's own state, and what the run fell short."""
    expected = predict(fit, record["before"], drive, record["decided"]) - record["before"]
    achieved = record["after"] - record["before"]
    return expected, expected - achieved


def reset_shortfall(before, after, level):
    """Reset step to the settled reset level, and what is left of it at the end of the phase."""
    return level - np.asarray(before), level - np.asarray(after)


# comparator

def comparator_step():
    return 2 * COMPARATOR_SPAN_FS / (COMPARATOR_RAMP_CYCLES - 1)


def comparator_ramp():
    """Input in FS of u2 at each strobe's cycle: hold low, ramp up, hold high, ramp down."""
    span = COMPARATOR_SPAN_FS
    steps = np.linspace(-span, span, COMPARATOR_RAMP_CYCLES)
    return np.concatenate((np.full(COMPARATOR_HOLD, -span), steps, np.full(2, span), steps[::-1], [-span]))


def write_comparator(folder, netlists, vdd):
    levels = comparator_ramp()
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        # moves in phi1, a quarter period before the strobe
        t = (k + 0.25) * PERIOD
        points += [(t, levels[k - 1]), (t + 2e-9, levels[k])]
    release = 0.75 * PERIOD
    steps = []
    for k in range(len(levels) + 1):
        times = (k + 0.5) * PERIOD + np.arange(int(round(STROBE_WINDOW / STROBE_STEP)) + 1) * STROBE_STEP
        steps += [f"{t * 1e9:.4f}n {1e-3 * (i % 2):g}" for i, t in enumerate(times)]
    values = clock_values(PERIOD, vdd)
    values.update(netlists=includes(netlists), folder=folder.resolve(), strobe_steps=" ".join(steps),
                  input_p=differential_pwl(points, COMPARATOR_COMMON_MODE, 1),
                  input_n=differential_pwl(points, COMPARATOR_COMMON_MODE, -1),
                  release=f"{release:.9e}", release_end=f"{release + 1e-9:.9e}",
                  stop=f"{(len(levels) + 0.9) * PERIOD:.9e}")
    deck = folder / "comparator.sp"
    deck.write_text(fill(TEMPLATES / "comparator.sp", values))
    return deck


def read_comparator(path, vdd):
    """u2 at each strobe (PHC rising), the decision read half a period later, and the decision before."""
    record = read_record(path, ["v(phc)", "v(d)", "u2"])
    levels = comparator_ramp()
    strobes = per_cycle(rises(record, "v(phc)", vdd / 2), np.arange(len(levels)), PERIOD, 0.25, 0.75, "PHC rising")
    u2 = waves.sample(record, "u2", strobes) / FULL_SCALE_V
    decided = waves.logic(waves.sample(record, "v(d)", strobes + 0.45 * PERIOD), vdd)
    live = np.arange(COMPARATOR_HOLD - 1, len(levels))
    if np.any(decided[live - 1] == 0) or np.any(decided[live] == 0):
        raise CharacterisationError("the comparator left D undecided at a strobe")
    return {"u2": u2[live], "decided": decided[live], "before": decided[live - 1]}


def best_split(u, decided):
    """Threshold that the fewest decisions disagree with (+1 above it); ties take the middle."""
    u, decided = np.asarray(u, float), np.asarray(decided, float)
    order = np.argsort(u)
    u, decided = u[order], decided[order]
    if u.size < 2 or np.all(decided == decided[0]):
        raise CharacterisationError("the ramp does not cross the comparator's threshold")
    candidates = np.concatenate(([u[0] - 1.0], 0.5 * (u[1:] + u[:-1]), [u[-1] + 1.0]))
    above = np.concatenate(([0], np.cumsum(decided == 1)))  # +1 decisions below each candidate
    below_minus = np.count_nonzero(decided == -1) - np.concatenate(([0], np.cumsum(decided == -1)))
    wrong = above + below_minus
    best = np.flatnonzero(wrong == wrong.min())
    if best[0] == 0 or best[-1] == candidates.size - 1:
        raise CharacterisationError("the comparator's threshold lies outside the ramp")
    return float(np.mean(candidates[best])), int(wrong.min())


def comparator_thresholds(u2, decided, before, resolution):
    """Offset and hysteresis of y = +1 if u2 > offset - (hysteresis / 2) y_before, with the count
    of decisions that the two thresholds do not explain.

    Each threshold is known to within the ramp's step (resolution). Both come from the same grid,
    so a difference of less than half a step is no measured hysteresis and gives zero.
    """
    u2, decided, before = (np.asarray(a, float) for a in (u2, decided, before))
    after_minus, wrong_minus = best_split(u2[before == -1], decided[before == -1])
    after_plus, wrong_plus = best_split(u2[before == 1], decided[before == 1])
    difference = after_minus - after_plus
    return {"offset": 0.5 * (after_minus + after_plus),
            "hysteresis": difference if abs(difference) >= 0.5 * resolution else 0.0,
            "difference": difference, "threshold_after_minus": after_minus, "threshold_after_plus": after_plus,
            "unexplained": wrong_minus + wrong_plus}


# the corner

def characterise(folder, netlists, temp_c, vdd, figures=None, ngspice="ngspice"):
    """Simulate the blocks at the corner that the header sets and return the model's parameter set.

    netlists is [header, cells]. Raw figures go into figures, if a dict is given.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    check_netlists(netlists, temp_c, vdd)
    settled_period = SETTLED_STRETCH * PERIOD
    decks = {
        "chain_settled": write_chain(folder, netlists, vdd, settled_period, "chain_settled"),
        "chain_nominal": write_chain(folder, netlists, vdd, PERIOD, "chain_nominal"),
        "comparator": write_comparator(folder, netlists, vdd),
        "sampler": write_sampler(folder, netlists, vdd),
    }
    runner = Runner(ngspice)
    noise_folder = folder / "noise"

    def noise_phase(phase):
        start = time.monotonic()
        try:
            result = noise_decks.run_phase(phase, noise_folder, netlists, ngspice)
        except noise_decks.NoiseRunError as error:
            raise CharacterisationError(f"noise {phase}: {error}") from None
        runner.seconds[f"noise_{phase}"] = time.monotonic() - start
        return result

    jobs = {name: (lambda deck=deck: runner.run(deck, deck.with_suffix(".log"))) for name, deck in decks.items()}
    jobs.update({f"noise_{phase}": (lambda phase=phase: noise_phase(phase)) for phase in noise_decks.PHASES})
    results = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        failure = None
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except Exception as error:  # stop the other runs, then report the first failure
                if failure is None:
                    failure = error
                    runner.stop()
        if failure is not None:
            raise failure

    # sampler curve, nominal clock
    sampler = read_sampler(folder / "sampler.dat", vdd)
    sampler_fit = fit_sampler(sampler["x"], sampler["charge"])

    # integrator maps from the settled loop
    settled = read_chain(folder / "chain_settled.dat", vdd, settled_period)
    start = settled_start(settled)
    first, second = integrator_records(settled, start)
    int1 = fit_integrator(first["before"], first["drive"], first["decided"], first["after"])
    int2 = fit_integrator(second["before"], second["drive"], second["decided"], second["after"])
    reset1_level = float(np.mean(first["reset"]))
    reset2_level = float(np.mean(second["reset"]))

    # residues of the nominal loop against the settled maps
    nominal = read_chain(folder / "chain_nominal.dat", vdd, PERIOD)
    nominal_start = settled_start(nominal)
    first_nominal, second_nominal = integrator_records(nominal, nominal_start)
    sampler_charge = (sampler_fit["offset"] + sampler_fit["gain"] * nominal["x"]
                      + sampler_fit["cubic"] * nominal["x"] ** 3)
    drive1 = sampler_charge[np.arange(nominal_start, LOOP_CYCLES)]
    nodes = params.IDEAL["settle_steps"]
    tables, reached, constants, leak_shift = {}, {}, {}, {}
    for name, (expected, lost), before in (
        ("int1_residue_integrate", integrate_shortfall(int1, first_nominal, drive1), first_nominal["before"]),
        ("int1_residue_reset", reset_shortfall(first_nominal["after"], first_nominal["reset"], reset1_level), None),
        ("int2_residue_integrate", integrate_shortfall(int2, second_nominal, second_nominal["drive"]),
         second_nominal["before"]),
        ("int2_residue_reset", reset_shortfall(second_nominal["before"], second_nominal["reset"], reset2_level), None),
    ):
        # an integrating shortfall in proportion to the state is the nominal clock's own leak
        extra = () if before is None else (before,)
        tables[name], reached[name], terms = residue_table(expected, lost, nodes, extra)
        constants[name] = terms[0]
        if before is not None:
            leak_shift[name] = terms[1]

    # comparator
    problems = []
    try:
        comparator = comparator_thresholds(**read_comparator(folder / "comparator.dat", vdd),
                                           resolution=comparator_step())
    except CharacterisationError as error:
        problems.append(f"comparator: {error}")
        comparator = dict.fromkeys(("offset", "hysteresis", "difference", "threshold_after_minus",
                                    "threshold_after_plus", "unexplained"), float("nan"))
    if comparator["hysteresis"] < 0:
        problems.append(f"comparator: the thresholds are {comparator['threshold_after_minus']:.4g} FS after a -1 and "
                        f"{comparator['threshold_after_plus']:.4g} FS after a +1, a hysteresis of "
                        f"{comparator['hysteresis']:.4g} FS, and the parameter file takes no negative hysteresis")

    # noise, .noise estimates of each phase's configuration
    settings = budget.read_inputs(budget.DEFAULT_INPUTS)["loop"]
    try:
        noise = noise_estimate.estimate({p: results[f"noise_{p}"] for p in noise_decks.PHASES}, temp_c, settings)
    except (noise_decks.NoiseRunError, ValueError) as error:
        raise CharacterisationError(f"noise estimate: {error}") from None

    # Integrator 1's own offset has no name in the parameter file. It enters with the input charge,
    # so it is referred to the sampler's output and added to sampler_offset, as the nominal clock
    # gives it (the settled run's offset less the constant of the residue fit).
    result = {
        "full_scale_v": FULL_SCALE_V,
        "sampler_gain": sampler_fit["gain"],
        "sampler_cubic": sampler_fit["cubic"],
        "sampler_offset": sampler_fit["offset"] + (int1["offset"] - constants["int1_residue_integrate"]) / int1["gain"],
        "int1_input_gain": int1["gain"],
        "int1_dac_gain": int1["dac"],
        "int1_leak": int1["leak"] + leak_shift["int1_residue_integrate"],
        "int1_cubic": int1["cubic"],
        "int2_input_gain": int2["gain"],
        "int2_dac_gain": int2["dac"],
        "int2_leak": int2["leak"] + leak_shift["int2_residue_integrate"],
        "int2_cubic": int2["cubic"],
        "settle_steps": list(nodes),
        **tables,
        "comparator_offset": comparator["offset"],
        "comparator_hysteresis": comparator["hysteresis"],
        "noise_uvrms": noise["noise_uvrms"],
    }

    if figures is not None:
        nominal_first = fit_integrator(first_nominal["before"], first_nominal["drive"], first_nominal["decided"],
                                       first_nominal["after"])
        figures.update({
            "sampler_offset_alone": sampler_fit["offset"],
            "sampler_fit_rms": sampler_fit["rms"],
            "sampler_repeat": float(np.max(np.abs(sampler["charge"] - sampler["earlier"]))),
            "track_min_v": float(np.min(sampler["tracked"])),
            "track_max_v": float(np.max(sampler["tracked"])),
            "int1_offset": int1["offset"],
            **{f"{name}_constant": value for name, value in constants.items()},
            "int1_settled_leak": int1["leak"],
            "int2_settled_leak": int2["leak"],
            "int1_fit_rms": int1["rms"],
            "int1_nominal_leak": nominal_first["leak"],
            "int2_offset": int2["offset"],
            "int2_fit_rms": int2["rms"],
            "reset1_level": reset1_level,
            "reset2_level": reset2_level,
            "settled_start_cycle": start,
            "nominal_start_cycle": nominal_start,
            "fit_cycles_int1": int1["cycles"],
            "fit_cycles_int2": int2["cycles"],
            "u1_max": float(np.max(np.abs(settled["u1"][start:]))),
            "u2_max": float(np.max(np.abs(settled["u2"][start:]))),
            "loop_decisions_against_u2": int(np.count_nonzero(
                np.where(nominal["u2"][:-1] >= 0, 1, -1)[nominal_start:] != nominal["y"][nominal_start:])),
            "comparator_threshold_after_minus": comparator["threshold_after_minus"],
            "comparator_threshold_after_plus": comparator["threshold_after_plus"],
            "comparator_unexplained": comparator["unexplained"],
            "comparator_threshold_difference": comparator["difference"],
            "comparator_step": comparator_step(),
        })
        figures.update({f"{name}_nodes_reached": count for name, count in reached.items()})
        figures.update({f"noise_{k}": v for k, v in noise.items() if k != "noise_uvrms"})
        figures.update({f"seconds_{k}": v for k, v in runner.seconds.items()})

    if problems:
        if figures is not None:
            figures.update({f"unchecked_{k}": v for k, v in result.items()})
        raise CharacterisationError("; ".join(problems))
    try:
        return params.check(result)
    except params.ParameterError as error:
        if figures is not None:
            figures.update({f"unchecked_{k}": v for k, v in result.items()})
        raise CharacterisationError(f"the measured set is not a valid parameter file: {error}") from None
