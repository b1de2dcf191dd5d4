"""Parameter file of the real-number model: one corner's block figures in full-scale units."""

import math
from pathlib import Path

SETTLE_POINTS = 5

# name: number of values
FIELDS = {
    "full_scale_v": 1,
    "sampler_gain": 1,
    "sampler_cubic": 1,
    "sampler_offset": 1,
    "int1_input_gain": 1,
    "int1_dac_gain": 1,
    "int1_leak": 1,
    "int1_cubic": 1,
    "int2_input_gain": 1,
    "int2_dac_gain": 1,
    "int2_leak": 1,
    "int2_cubic": 1,
    "settle_steps": SETTLE_POINTS,
    "int1_residue_integrate": SETTLE_POINTS,
    "int1_residue_reset": SETTLE_POINTS,
    "int2_residue_integrate": SETTLE_POINTS,
    "int2_residue_reset": SETTLE_POINTS,
    "comparator_offset": 1,
    "comparator_hysteresis": 1,
    "noise_uvrms": 1,
}

IDEAL = {
    "full_scale_v": 0.5,
    "sampler_gain": 1.0,
    "sampler_cubic": 0.0,
    "sampler_offset": 0.0,
    "int1_input_gain": 0.25,
    "int1_dac_gain": 0.25,
    "int1_leak": 0.0,
    "int1_cubic": 0.0,
    "int2_input_gain": 0.5,
    "int2_dac_gain": 0.25,
    "int2_leak": 0.0,
    "int2_cubic": 0.0,
    "settle_steps": [0.05, 0.1, 0.2, 0.4, 0.8],
    "int1_residue_integrate": [0.0] * SETTLE_POINTS,
    "int1_residue_reset": [0.0] * SETTLE_POINTS,
    "int2_residue_integrate": [0.0] * SETTLE_POINTS,
    "int2_residue_reset": [0.0] * SETTLE_POINTS,
    "comparator_offset": 0.0,
    "comparator_hysteresis": 0.0,
    "noise_uvrms": 0.0,
}


class ParameterError(Exception):
    pass


def _values(name, value):
    values = list(value) if isinstance(value, (list, tuple)) else [value]
    if len(values) != FIELDS[name]:
        raise ParameterError(f"{name} takes {FIELDS[name]} values, not {len(values)}")
    values = [float(v) for v in values]
    if not all(math.isfinite(v) for v in values):
        raise ParameterError(f"{name} holds NaN or infinity")
    return values


def check(params):
    """The parameter set with every value as a float or a list of floats; raises on any fault."""
    missing = [n for n in FIELDS if n not in params]
    unknown = [n for n in params if n not in FIELDS]
    if missing or unknown:
        raise ParameterError(f"missing {missing or 'none'}, unknown {unknown or 'none'}")
    checked = {}
    for name in FIELDS:
        values = _values(name, params[name])
        checked[name] = values if FIELDS[name] > 1 else values[0]
    steps = checked["settle_steps"]
    if not all(0.0 < a < b for a, b in zip(steps, steps[1:])):
        raise ParameterError("settle_steps must be positive and rising")
    if checked["full_scale_v"] <= 0.0 or checked["noise_uvrms"] < 0.0 or checked["comparator_hysteresis"] < 0.0:
        raise ParameterError("full_scale_v must be positive, noise_uvrms and comparator_hysteresis not negative")
    return checked


def write(path, params, title):
    """Write a checked parameter set, with a title line."""
    checked = check(params)
    lines = [f"# {title}"]
    for name in FIELDS:
        value = checked[name]
        text = " ".join(f"{v:.9g}" for v in value) if isinstance(value, list) else f"{value:.9g}"
        lines.append(f"{name} = {text}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Read and check a parameter file."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, rest = text.partition("=")
        name = name.strip()
        if not equals or not name or not rest.split():
            raise ParameterError(f"{path}:{number}: expected 'name = value', got {line!r}")
        if name in params:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        try:
            params[name] = [float(v) for v in rest.split()]
        except ValueError:
            raise ParameterError(f"{path}:{number}: not a number in {line!r}") from None
    return check(params)
