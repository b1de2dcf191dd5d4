"""Per-phase .noise decks of the sampler and both integrators: filling, running and reading them."""

import re
import subprocess
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

import numpy as np

from nestle import noise

TEMPLATES = Path(__file__).resolve().parents[1] / "benches" / "noise"

# configuration of each block that is open at the end of each phase
PHASES = {
    "phi1": {"sampler": "track", "int1": "reset", "int2": "integrate"},
    "phi2": {"sampler": "reset", "int1": "integrate", "int2": "reset"},
}

# top-level nets of the chain in the templates: frozen node and the net its sampling capacitor faces
FROZEN_NODES = {"sampler": ("tp", None), "int1": ("xint1.xp", "tp"), "int2": ("xint2.xp", "o1p")}

# output of the half whose frozen node is walked
OUTPUTS = {"int1": "o1p", "int2": "o2p"}

# bias lines, fixed for the walk like the nets the deck's sources hold
BIAS_NETS = ("vicm", "vref", "vbp")
SUPPLIES = ("vdd", "0")

# amplifier of each classified configuration: its instance and the output net of each half
AMPLIFIERS = {"sampler": ("xsmp", ("amps", "tn")), "int1": ("xint1", ("amp1", "o1n"))}
CLASSES = ("load", "pair", "second_stage", "resistors", "rest")

# In integration the tail of the input pair follows about half the gate's move, so the gate
# charge seen from X is cgg less half of cgs and cgb.
TAIL_FOLLOWS = 0.5

LOG_FAILURES = re.compile(r"error|warning|aborted|no such vector|not available|singular|too many iterations|"
                          r"transient op|timestep too small|cannot|unknown", re.IGNORECASE)


class NoiseRunError(Exception):
    pass


@dataclass
class Spectrum:
    """A .noise output spectrum with every device's share (V/sqrt(Hz))."""

    frequency: np.ndarray
    total: np.ndarray
    devices: dict = field(default_factory=dict)
    flicker: dict = field(default_factory=dict)

    def white(self):
        """Total less every device's 1/f part."""
        flicker = sum((f**2 for f in self.flicker.values()), np.zeros_like(self.total))
        return np.sqrt(np.maximum(self.total**2 - flicker, 0.0))

    def share(self, names):
        return np.sqrt(sum((self.devices[n] ** 2 for n in names), np.zeros_like(self.total)))

    def white_share(self, names):
        """The named devices' density less their 1/f parts."""
        power = np.zeros_like(self.total)
        for name in names:
            flicker = self.flicker.get(name, np.zeros_like(self.total))
            power += np.maximum(self.devices[name] ** 2 - flicker**2, 0.0)
        return np.sqrt(power)

    def poly_resistors(self):
        """Device names of the kit's resistors, which sit inside subcircuits (r.x...)."""
        return [n for n in self.devices if n.startswith("r.x")]


@dataclass
class Element:
    path: str
    model: str
    nodes: list
    value: str = None

    @property
    def transistor(self):
        return "fet" in self.model and len(self.nodes) == 4

    @property
    def resistor(self):
        return self.model == "r" or "__res_" in self.model

    @property
    def channel(self):
        return (self.nodes[0], self.nodes[2])

    def across(self, node):
        """The channel's other end from node."""
        drain, source = self.channel
        return source if drain == node else drain


# netlists

def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def parse_netlist(text):
    """Subcircuits and top-level elements of a SPICE text, as {name: (ports, elements)} and a list."""
    subckts, top = {}, []
    current = None
    in_control = False
    for line in _lines(text):
        words = line.split()
        if words[0] == ".control":
            in_control = True
        elif words[0] == ".endc":
            in_control = False
        elif in_control:
            continue
        elif words[0] == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = subckts.setdefault(words[1], (ports, []))
        elif words[0] == ".ends":
            current = None
        elif not words[0].startswith("."):
            (current[1] if current else top).append(words)
    return subckts, top


def flatten(subckts, top):
    """Leaf elements with ngspice's hierarchical names and global node names."""
    leaves = []

    def walk(elements, prefix, resolve, depth):
        if depth > 20:
            raise NoiseRunError("the netlist nests subcircuits more than 20 deep")
        for words in elements:
            name = words[0]
            if name.startswith("x"):
                plain = [w for w in words[1:] if "=" not in w]
                model, nodes = plain[-1], [resolve(n) for n in plain[:-1]]
                path = prefix + name
                if model in subckts:
                    ports, body = subckts[model]
                    if len(ports) != len(nodes):
                        raise NoiseRunError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
                    mapping = dict(zip(ports, nodes))

                    def inner(node, mapping=mapping, path=path):
                        if node in ("0", "gnd"):
                            return "0"
                        return mapping.get(node, f"{path}.{node}")

                    walk(body, path + ".", inner, depth + 1)
                else:
                    leaves.append(Element(path, model, nodes))
            elif name[0] in "cr":
                value = words[3] if len(words) > 3 else None
                leaves.append(Element(prefix + name, name[0], [resolve(n) for n in words[1:3]], value))

    walk(top, "", lambda node: "0" if node in ("0", "gnd") else node, 0)
    return leaves


def node_capacitors(leaves, node):
    """Capacitors and input gates on a node, each as (key, ngspice expression, kind, far node).

    kind is "cap" for a capacitor and "gate" for a transistor whose gate is the node; the far
    node is the capacitor's other plate.
    """
    found = []
    for element in leaves:
        if element.model == "c" and node in element.nodes:
            far = element.nodes[1] if element.nodes[0] == node else element.nodes[0]
            found.append((f"@c.{element.path}[capacitance]", "cap", far))
        elif "cap_mim" in element.model and node in element.nodes[:2]:
            far = element.nodes[1] if element.nodes[0] == node else element.nodes[0]
            found.append((f"@c.{element.path}.c1[capacitance]", "cap", far))
        elif "fet" in element.model and len(element.nodes) == 4 and element.nodes[1] == node:
            device = f"@m.{element.path}.m{element.model}"
            found.append((device, "gate", None))
    return [(f"cap_{i}", expression, kind, far) for i, (expression, kind, far) in enumerate(found)]


def held_levels(top):
    """Nets that the deck's sources hold against ground: "high" at VDD, "low" at 0, else the value."""
    levels = {"0": "low"}
    for words in top:
        if not words[0].startswith("v") or len(words) < 3 or words[2] not in ("0", "gnd"):
            continue
        values = [w for w in words[3:] if w != "dc"]
        value = values[0] if values else "0"
        if value in ("{vdd}", "vdd"):
            levels[words[1]] = "high"
            continue
        try:
            levels[words[1]] = "low" if float(value) == 0 else value
        except ValueError:
            levels[words[1]] = value
    return levels


def conducts(element, levels):
    gate = element.nodes[1]
    level = levels.get(gate)
    if level not in ("high", "low"):
        held = "not held by the deck" if level is None else f"held at {level}, neither 0 nor VDD"
        raise NoiseRunError(f"{element.path}: its gate {gate} is {held}, so it is neither open nor closed")
    if "nfet" in element.model:
        return level == "high"
    if "pfet" in element.model:
        return level == "low"
    raise NoiseRunError(f"{element.path}: {element.model} is neither an nfet nor a pfet")


def island_capacitors(leaves, node, output, levels):
    """Capacitance of the island that node forms through the switches the deck holds closed.

    The walk goes from node through every transistor whose channel touches the island and whose
    gate sits at a held level (an nfet at VDD, a pfet at 0), and it fails on a gate that the deck
    does not hold. It stops at fixed nets (the deck's sources and the bias lines) and at the half's
    output, which drives the reset switch's far end rather than floating with X.

    Ci1 is every capacitor between the output and a floating plate, an island node other than
    node whose switches all lead back to node (node B behind the node-B switch). A plate that a
    switch ties to a fixed net, as the common-mode capacitors' plate is tied to VICM in reset, is
    not floating, so its capacitors to the output stay in C_X. The rule reads the same on the
    schematic and on the extracted netlist, whose routing from B to the output adds to Ci1.
    Capacitors with both plates on the island hold no charge from the island's voltage and are
    left out. Returns the probes in node_capacitors() form and those of Ci1.
    """
    fixed = set(levels) | set(BIAS_NETS)
    transistors = [e for e in leaves if e.transistor]
    nodes, pending = [node], [node]
    while pending:
        here = pending.pop()
        for element in transistors:
            if here not in element.channel:
                continue
            far = element.across(here)
            if conducts(element, levels) and far not in nodes and far not in fixed and far != output:
                nodes.append(far)
                pending.append(far)

    floating = set()
    for plate in nodes[1:]:
        switches = [e for e in transistors if plate in e.channel]
        if all(e.across(plate) == node for e in switches):
            floating.add(plate)

    kept, integrating = [], []
    for plate in nodes:
        for _, expression, kind, far in node_capacitors(leaves, plate):
            if far in nodes:
                continue
            probe = (expression, kind, far)
            (integrating if plate in floating and far == output else kept).append(probe)
    return ([(f"cap_{i}", *probe) for i, probe in enumerate(kept)],
            [(f"ci_{i}", *probe) for i, probe in enumerate(integrating)])


def capacitance_lines(probes):
    """Deck lines that print every capacitance a probe list asks for."""
    lines = []
    for key, expression, kind, _ in probes:
        if kind == "cap":
            lines.append(f"let {key} = {expression}")
        else:
            lines.append(f"let {key} = {expression}[cgg] + {TAIL_FOLLOWS} * ({expression}[cgs] + {expression}[cgb])")
        lines.append(f"print {key}")
    return "\n".join(lines)


def amplifier_classes(leaves, block):
    """Leaf paths of one amplifier's device classes, found from terminals rather than names.

    Second stage: transistors between a half's output and a supply. Pair drain: a second-stage gate
    that another transistor's channel also touches (D2). Tail: the far end of a pfet from a pair
    drain, when that end is not a supply. Pair: transistors from a tail to another node that is
    not a supply (a dummy shorted to the tail is not one), whose far ends are the pair drains.
    Load: nfets on a pair drain outside the pair, with poly resistors on their far ends (source
    degeneration). Poly resistors with an end on a pair drain (the Miller resistor) join the
    second stage, and the block's other resistors make the resistor class. Drain and source are taken alike, since an extracted netlist may swap them. Returns the
    classes and the pair's gates.
    """
    instance, outputs = AMPLIFIERS[block]
    inside = [e for e in leaves if e.path.startswith(instance + ".")]
    transistors = [e for e in inside if e.transistor]
    second = [e for e in transistors if set(e.channel) & set(outputs) and set(e.channel) & set(SUPPLIES)]
    others = [e for e in transistors if e not in second]
    drains = {e.nodes[1] for e in second} & {n for e in others for n in e.channel}
    tails = {e.across(d) for d in drains for e in others if d in e.channel and "pfet" in e.model} - set(SUPPLIES)
    pair = [e for e in transistors if any(t in e.channel and e.across(t) not in (t, *SUPPLIES) for t in tails)]
    pair_drains = {e.across(t) for e in pair for t in tails if t in e.channel}
    load = [e for e in others if "nfet" in e.model and e not in pair and set(e.channel) & pair_drains]
    resistors = [e for e in inside if e.resistor]
    miller = [e for e in resistors if set(e.nodes[:2]) & pair_drains]
    load_sources = {e.across(d) for e in load for d in pair_drains if d in e.channel} - set(SUPPLIES) - pair_drains
    degeneration = [e for e in resistors if set(e.nodes[:2]) & load_sources]
    if len(tails) != len(outputs) or not (pair and load and second):
        raise NoiseRunError(f"{instance}: the terminals from {', '.join(outputs)} give {len(tails)} tails, "
                            f"{len(pair)} pair, {len(load)} load and {len(second)} second-stage devices")
    classes = {
        "load": [e.path for e in load + degeneration],
        "pair": [e.path for e in pair],
        "second_stage": [e.path for e in second + miller],
        "resistors": [e.path for e in resistors if e not in miller and e not in degeneration],
    }
    return classes, sorted({e.nodes[1] for e in pair})


def leaf_of(name, paths):
    """Leaf path of a .noise device name (m.PATH.mMODEL, r.PATH.INNER, or a top-level name)."""
    kind, dot, rest = name.partition(".")
    candidate = rest if dot and len(kind) == 1 else name
    while candidate and candidate not in paths:
        candidate = candidate.rpartition(".")[0]
    return candidate or None


# decks

def fill(template, netlists, folder, capacitances=""):
    text = Path(template).read_text()
    includes = "\n".join(f".include {Path(n).resolve()}" for n in netlists)
    text = text.replace("{{netlists}}", includes).replace("{{folder}}", str(Path(folder).resolve()))
    text = text.replace("{{capacitances}}", capacitances)
    left = re.findall(r"\{\{\w*\}\}", text)
    if left:
        raise NoiseRunError(f"{template}: unfilled {', '.join(sorted(set(left)))}")
    return text


def run(deck, log, ngspice="ngspice"):
    """Run a deck in batch mode; any error, abort or missing vector in its log fails."""
    deck, log = Path(deck).resolve(), Path(log).resolve()
    try:
        with open(log, "w") as handle:
            result = subprocess.run([ngspice, "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                                    cwd=deck.parent, check=False)
    except OSError as error:
        raise NoiseRunError(f"{deck}: cannot run {ngspice} ({error.strerror})") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise NoiseRunError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    check_log(text, log)
    return text


def check_log(text, name="the log"):
    failures = [line.strip() for line in text.splitlines() if LOG_FAILURES.search(line)]
    if failures:
        raise NoiseRunError(f"{name}: {failures[0]} (and {len(failures) - 1} more lines like it)")
    if "Simulation executed from .control section" not in text:
        raise NoiseRunError(f"{name}: the control section did not finish")


# outputs

def read_table(path):
    """Header and numbers of a wrdata file written with wr_singlescale and wr_vecnames.

    Lines that start with # are skipped, so that a recorded output can say where it came from.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise NoiseRunError(f"{path}: cannot read the ngspice output ({error.strerror})") from None
    header, rows = (lines[0], lines[1:]) if lines else ([], [])
    if not header or header[0].lower() != "frequency":
        raise NoiseRunError(f"{path}: the first line must name the columns, starting with frequency")
    if len(rows) < 2:
        raise NoiseRunError(f"{path}: fewer than two frequencies")
    bad = next((i for i, row in enumerate(rows) if len(row) != len(header)), None)
    if bad is not None:
        raise NoiseRunError(f"{path}: row {bad + 2} holds {len(rows[bad])} fields, the header {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise NoiseRunError(f"{path}: a row holds something that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise NoiseRunError(f"{path}: the output holds NaN or infinity")
    if table[0, 0] <= 0 or np.any(np.diff(table[:, 0]) <= 0):
        raise NoiseRunError(f"{path}: frequencies must rise from above 0 Hz")
    return [name.lower() for name in header], table


def read_noise(path):
    """Spectrum and device shares of a noise1 plot written with 'wrdata FILE all'."""
    header, table = read_table(path)
    if "onoise_spectrum" not in header:
        raise NoiseRunError(f"{path}: no onoise_spectrum column")
    columns = {}
    for index, name in enumerate(header):
        if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum":
            columns[name[len("onoise_"):]] = table[:, index]
    names = set(columns)
    devices, flicker = {}, {}
    for name, values in columns.items():
        for separator in (".", "_"):
            base, _, part = name.rpartition(separator)
            if base in names:
                if part == "1overf":
                    flicker[base] = values
                break
        else:
            devices[name] = values
    if not devices:
        raise NoiseRunError(f"{path}: no device shares (run .noise with a summary count of 1)")
    if np.any(table[:, 1:] < 0):
        raise NoiseRunError(f"{path}: a noise density is negative")
    spectrum = Spectrum(table[:, 0], table[:, header.index("onoise_spectrum")], devices, flicker)
    power = sum(v**2 for v in devices.values())
    if not np.allclose(power, spectrum.total**2, rtol=1e-3, atol=1e-40):
        raise NoiseRunError(f"{path}: the device shares do not add up to onoise_spectrum")
    return spectrum


def read_loop(voltage_path, current_path):
    """Frequency and loop gain from the two probe runs of a Tian probe."""
    v_header, v_table = read_table(voltage_path)
    i_header, i_table = read_table(current_path)
    if v_table.shape[1] != 5 or i_table.shape[1] != 3:
        raise NoiseRunError(f"{voltage_path}: expected two complex voltages and, in {current_path}, one complex current")
    if v_table.shape[0] != i_table.shape[0] or not np.allclose(v_table[:, 0], i_table[:, 0]):
        raise NoiseRunError(f"{voltage_path} and {current_path}: the probe runs have different frequencies")
    amplifier = v_table[:, 1] + 1j * v_table[:, 2]
    node = v_table[:, 3] + 1j * v_table[:, 4]
    current = i_table[:, 1] + 1j * i_table[:, 2]
    return v_table[:, 0], noise.tian_loop_gain(amplifier, node, current)


def read_scalars(log, names):
    """Values printed as 'name = number' in an ngspice log."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1).lower() in names:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise NoiseRunError(f"the log prints {match.group(1)} as {match.group(2)!r}") from None
    missing = [n for n in names if n not in values]
    if missing:
        raise NoiseRunError(f"the log does not print {', '.join(missing)}")
    return values


def flicker_difference(first, second, low_hz, high_hz):
    """In-band 1/f variance of a node frozen in two configurations whose difference is what counts.

    Each device's 1/f noise is the same slow signal in both and is taken to reach the node with
    the same sign, so the two densities subtract device by device before the band is integrated.
    """
    if first.frequency.shape != second.frequency.shape or not np.allclose(first.frequency, second.frequency):
        raise NoiseRunError("the two configurations' spectra have different frequencies")
    power = np.zeros_like(first.frequency)
    for name, density in first.flicker.items():
        if name not in second.flicker:
            raise NoiseRunError(f"{name} makes 1/f noise in one configuration's output but is not in the other's")
        power += (density - second.flicker[name]) ** 2
    return noise.band_variance(first.frequency, np.sqrt(power), low_hz, high_hz)


# phases

@dataclass
class Configuration:
    """One block in the configuration that is open when a phase ends."""

    block: str
    name: str
    spectrum: Spectrum
    frequency: np.ndarray
    loop_gain: np.ndarray
    capacitors: list = field(default_factory=list)
    leaves: list = field(default_factory=list)

    @cached_property
    def unity_gain_hz(self):
        return noise.unity_gain_frequency(self.frequency, self.loop_gain)

    def frozen_variance(self, names=None):
        """White variance frozen at the phase's end, or that of the named devices alone."""
        density = self.spectrum.white() if names is None else self.spectrum.share(names)
        return noise.frozen_variance(self.spectrum.frequency, density, self.unity_gain_hz)

    def above_unity_gain(self):
        """Part of the white frozen variance above the loop's unity-gain frequency."""
        return noise.fraction_above(self.spectrum.frequency, self.spectrum.white(), self.unity_gain_hz)

    def shares(self):
        """Each class's part of the white frozen variance, and the devices in the rest, largest first.

        A device that no class takes goes to the rest with its own part, so that nothing drops out.
        """
        classes, _ = amplifier_classes(self.leaves, self.block)
        paths = {e.path for e in self.leaves}
        owner = {path: name for name, members in classes.items() for path in members}
        names = {name: [] for name in CLASSES}
        for device in self.spectrum.devices:
            names[owner.get(leaf_of(device, paths), "rest")].append(device)
        whole = self.frozen_variance()
        if not whole > 0:
            raise NoiseRunError(f"{self.block} {self.name}: the white frozen variance is zero")

        def part(devices):
            if not devices:
                return 0.0
            density = self.spectrum.white_share(devices)
            return noise.frozen_variance(self.spectrum.frequency, density, self.unity_gain_hz) / whole

        rest = sorted(((d, part([d])) for d in names["rest"]), key=lambda item: (-item[1], item[0]))
        return {name: part(devices) for name, devices in names.items()}, rest


def capacitances(configuration, sampling_net):
    """Sampling, switched and total capacitance on a frozen node, from the probes the deck printed."""
    totals = {"sampling": 0.0, "switched": 0.0, "total": 0.0}
    node = FROZEN_NODES[configuration.block][0]
    inside = node.rsplit(".", 1)[0] + "."
    for value, kind, far in configuration.capacitors:
        if value < 0:
            raise NoiseRunError(f"{configuration.block}: a negative capacitance on {node} ({value:g} F)")
        totals["total"] += value
        if kind == "cap" and far == sampling_net:
            totals["sampling"] += value
        elif kind == "cap" and far.startswith(inside):
            totals["switched"] += value
    if totals["sampling"] <= 0:
        raise NoiseRunError(f"{configuration.block}: no capacitor between {node} and {sampling_net}")
    return totals


def run_phase(phase, folder, netlists, ngspice="ngspice"):
    """Fill, run and read one phase's deck; returns its configurations by block."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    template = TEMPLATES / f"{phase}.sp"
    draft = fill(template, netlists, folder)
    subckts, top = {}, []
    for text in [Path(n).read_text() for n in netlists] + [draft]:
        more, elements = parse_netlist(text)
        subckts.update(more)
        top.extend(elements)
    leaves = flatten(subckts, top)

    levels = held_levels(top)
    probes = {}
    for block, (node, _) in FROZEN_NODES.items():
        if block != "sampler":
            found, integrating = island_capacitors(leaves, node, OUTPUTS[block], levels)
            if not found:
                raise NoiseRunError(f"{phase}: nothing in the netlist touches {node}")
            if PHASES[phase][block] == "integrate" and not integrating:
                raise NoiseRunError(f"{phase}: no integrating capacitor from {node}'s island to {OUTPUTS[block]}")
            probes[block] = [(f"{block}_{key}", expression, kind, far) for key, expression, kind, far in found]
    deck = folder / f"{phase}.sp"
    deck.write_text(fill(template, netlists, folder, "\n".join(capacitance_lines(p) for p in probes.values())))
    log = run(deck, folder / f"{phase}.log", ngspice)
    values = read_scalars(log, [key for p in probes.values() for key, *_ in p])

    configurations = {}
    for block, name in PHASES[phase].items():
        stem = folder / f"loop_{block}_{name}"
        frequency, loop_gain = read_loop(f"{stem}_v.dat", f"{stem}_i.dat")
        spectrum = read_noise(folder / f"noise_{block}_{name}.dat")
        capacitors = [(values[key], kind, far) for key, _, kind, far in probes.get(block, [])]
        configurations[block] = Configuration(block, name, spectrum, frequency, loop_gain, capacitors, leaves)
    return configurations
