"""Figures of a whole-modulator transient, read from ngspice wrdata files."""

import numpy as np


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read the waveform file ({error.strerror})") from None
    header = [name.lower() for name in header]
    if not header or header[0] != "time":
        raise ValueError(f"{path}: the first line must name the columns, starting with time")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise ValueError(f"{path}: no column for {', '.join(missing)}")
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: every row must hold {len(header)} numbers")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a row holds something that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: the waveforms hold NaN or infinity")
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name: table[:, header.index(name)] for name in ["time", *(n.lower() for n in names)]}


def sample(data, name, times):
    """Values of a waveform at the given times, which must lie inside the record."""
    time = data["time"]
    times = np.asarray(times, dtype=float)
    if times.min() < time[0] or times.max() > time[-1]:
        raise ValueError(f"the record ({time[0]:g} s to {time[-1]:g} s) does not reach every sample of {name}")
    return np.interp(times, time, data[name])


def logic(levels, vdd):
    """+1 above 80% of vdd, -1 below 20%, 0 between (undecided)."""
    levels = np.asarray(levels, dtype=float)
    return np.where(levels > 0.8 * vdd, 1, np.where(levels < 0.2 * vdd, -1, 0))


def decisions(data, vdd, period, first_phi1, cycles=256):
    """Decisions y[k] (+1, -1, or 0 where D and DB are not at opposite rails) with the D and DB levels.

    y[k] is read in the middle of phi1 of cycle k + 1, counted from the cycle whose phi1 starts at
    first_phi1.
    """
    if period <= 0 or cycles < 2:
        raise ValueError("the period must be positive and at least two cycles counted")
    decide = first_phi1 + (np.arange(cycles) + 1.25) * period
    d_levels = sample(data, "d", decide)
    db_levels = sample(data, "db", decide)
    d, db = logic(d_levels, vdd), logic(db_levels, vdd)
    y = np.where((d != 0) & (db == -d), d, 0)
    return y, d_levels, db_levels


def modulator(data, vdd, period, first_phi1, cycles=256):
    """Density, decision order and decision levels of the whole-modulator run.

    first_phi1 is the start of phi1 in the cycle whose following gap releases integrator 1. The
    decision y[k] is read from D (and DB) in the middle of phi1 of cycle k + 1; the decision that
    integrator 1 applies in phi2 of cycle k is read from DAC1NB (low for +1) and DAC1PB (low for -1),
    and must equal y[k - 1], with y[-1] = -1 from reset.
    """
    y, d_levels, db_levels = decisions(data, vdd, period, first_phi1, cycles)
    decided = y != 0
    applied_at = first_phi1 + (np.arange(cycles) + 0.75) * period
    nb = logic(sample(data, "dac1nb", applied_at), vdd)
    pb = logic(sample(data, "dac1pb", applied_at), vdd)
    applied = np.where((nb == -1) & (pb == 1), 1, np.where((pb == -1) & (nb == 1), -1, 0))
    expected = np.concatenate(([-1], y[:-1]))
    return {
        "density": float(np.mean(y)),
        "undecided": int(np.count_nonzero(~decided)),
        "dac_order_errors": int(np.count_nonzero(applied != expected)),
        "d_first_v": float(d_levels[0]),
        "db_first_v": float(db_levels[0]),
    }


def phase_ends(data, clock, vdd, before=2e-9):
    """Times a little before each falling edge of a phase clock, where the outputs are settled."""
    high = data[clock] > vdd / 2
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    return data["time"][falls] - before


def common_mode_settling(data, vdd, ramp_end, target=0.45, window=0.05, tolerance=0.01):
    """Time after the supply ramp from which both integrators' common modes stay settled.

    Integrator 1's common mode is read at the end of each phi2 and integrator 2's at the end of each
    phi1. A sample is settled when it lies within tolerance of its own final value (the mean of the
    last three samples) and within window of target. Returns the time in seconds after ramp_end of
    the first sample of the last settled run, or None if the last sample of either is unsettled.
    """
    worst = 0.0
    for clock, plus, minus in (("ph2", "o1p", "o1n"), ("ph1", "o2p", "o2n")):
        times = phase_ends(data, clock, vdd)
        times = times[times > ramp_end]
        if times.size < 6:
            raise ValueError(f"fewer than 6 falls of {clock} after the ramp")
        cm = 0.5 * (sample(data, plus, times) + sample(data, minus, times))
        final = cm[-3:].mean()
        good = (np.abs(cm - final) <= tolerance) & (np.abs(cm - target) <= window)
        if not good[-1]:
            return None
        bad = np.flatnonzero(~good)
        start = times[bad[-1] + 1] if bad.size else times[0]
        worst = max(worst, start - ramp_end)
    return worst


def crossings(data, name, vdd, rising, fraction=0.5):
    """Times at which a waveform crosses fraction * vdd upwards (rising) or downwards, interpolated."""
    time, level = data["time"], data[name] - fraction * vdd
    above = level > 0
    at = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    return time[at] - level[at] * (time[at + 1] - time[at]) / (level[at + 1] - level[at])


def reset_release(data, vdd):
    """Cycles in which RSTI or latch L2 moves when it must not, around and after the reset release.

    The release cycle is the one whose phi1 ends first after RST_N rises. RSTI must be high when
    RST_N rises, fall once between that fall of PH1 and the next rise of PH2, and stay low. L2 must
    be low when RST_N rises and hold through the release cycle, and from then on it may move only
    while PH1 is above 10% of the supply, because the latch opens before PH1 reaches mid-supply.
    A cycle starts at a rise of PH1 through mid-supply; each cycle with a fault counts once.
    """
    rst_rise = crossings(data, "rst_n", vdd, True)
    if rst_rise.size == 0:
        raise ValueError("RST_N never rises")
    ph1_rise = crossings(data, "ph1", vdd, True)
    ph1_fall = crossings(data, "ph1", vdd, False)
    release = ph1_fall[ph1_fall > rst_rise[0]]
    if release.size < 2:
        raise ValueError("the record holds fewer than two falls of PH1 after RST_N rises")
    release = release[0]
    ph2_rise = crossings(data, "ph2", vdd, True)
    ph2_rise = ph2_rise[ph2_rise > release]
    if ph2_rise.size == 0:
        raise ValueError("PH2 never rises after the release")

    def cycle(times):
        return set(np.searchsorted(ph1_rise, times, side="right").tolist())

    faults = set()
    held = sample(data, "rsti", [rst_rise[0]])[0] > vdd / 2 and sample(data, "l2", [rst_rise[0]])[0] < vdd / 2
    if not held:
        faults |= cycle([rst_rise[0]])

    rsti_moves = np.sort(np.concatenate((crossings(data, "rsti", vdd, True), crossings(data, "rsti", vdd, False))))
    rsti_moves = rsti_moves[rsti_moves > rst_rise[0]]
    rsti_fall = crossings(data, "rsti", vdd, False)
    rsti_fall = rsti_fall[(rsti_fall > release) & (rsti_fall < ph2_rise[0])]
    if rsti_fall.size == 1:
        rsti_moves = rsti_moves[rsti_moves != rsti_fall[0]]
    else:
        faults |= cycle([release])
    faults |= cycle(rsti_moves)

    l2_moves = np.concatenate((crossings(data, "l2", vdd, True), crossings(data, "l2", vdd, False)))
    l2_moves = l2_moves[l2_moves > rst_rise[0]]
    open_rise = crossings(data, "ph1", vdd, True, 0.1)
    open_fall = crossings(data, "ph1", vdd, False, 0.1)
    opened = np.searchsorted(open_rise, l2_moves, side="right") - 1
    opening = open_rise[np.clip(opened, 0, None)]
    closing = np.append(open_fall, np.inf)[np.searchsorted(open_fall, opening, side="left")]
    allowed = (opened >= 0) & (opening >= release) & (l2_moves <= closing)
    faults |= cycle(l2_moves[~allowed])

    return {"errors": len(faults), "cycles": int(np.count_nonzero(ph1_rise > rst_rise[0]))}


def decision_holds(data, vdd, settle):
    """Strobes after which D changes state between the end of the decision and the fall of PHC.

    A strobe runs from a rise of PHC through mid-supply to its next fall through mid-supply, and
    its decision ends settle seconds after the rise. A strobe counts once if D crosses mid-supply
    between the end of its decision and that fall. Only strobes whose fall lies in the record count.
    """
    if settle <= 0:
        raise ValueError("the decision must end after the strobe rises")
    rises = crossings(data, "phc", vdd, True)
    falls = crossings(data, "phc", vdd, False)
    d_moves = np.concatenate((crossings(data, "d", vdd, True), crossings(data, "d", vdd, False)))
    strobes = flips = 0
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            break
        if rise + settle >= after[0]:
            raise ValueError(f"PHC falls within {settle:g} s of its rise at {rise:g} s")
        strobes += 1
        flips += int(np.any((d_moves > rise + settle) & (d_moves < after[0])))
    if strobes == 0:
        raise ValueError("the record holds no whole strobe")
    return {"flips": flips, "strobes": strobes}
