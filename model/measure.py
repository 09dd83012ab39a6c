"""Figures of the sensor bench, taken from ngspice's wrdata output."""

import math

import numpy as np

from .loop import ideal_mu


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has rows whose length differs from its header of {len(header)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds nan or inf")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    missing = [name for name in ("time", *names) if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"time runs backwards in {path}")
    return {name: columns[name.lower()] for name in ("time", *names)}


def falling_edges(time, wave, threshold):
    """Times where the wave falls through the threshold, linearly interpolated."""
    above = wave >= threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (v0 - threshold) * (t1 - t0) / (v0 - v1)


def rising_edges(time, wave, threshold):
    return falling_edges(time, -wave, -threshold)


def sample(time, wave, at):
    return np.interp(at, time, wave)


def edges_in(edges, start, stop):
    return edges[(edges > start) & (edges <= stop)]


def cycle_edges(time, phase1_early, phase2_early, start, stop, threshold, cycles):
    """Falling edges of phi1e and phi2e in the window, exactly one of each a cycle, phi1e first."""
    first = edges_in(falling_edges(time, phase1_early, threshold), start, stop)
    second = edges_in(falling_edges(time, phase2_early, threshold), start, stop)
    if len(first) != cycles or len(second) != cycles:
        raise MeasureError(f"expected {cycles} falling edges of each early phase in the window, "
                           f"found {len(first)} of phi1e and {len(second)} of phi2e")
    if np.any(first >= second) or np.any(second[:-1] >= first[1:]):
        raise MeasureError("the falling edges of phi1e and phi2e do not alternate, phi1e first")
    return first, second


def logic_levels(time, wave, at, high, name):
    """0 or 1 of a logic wave at the given times; a level between 10 % and 90 % of high is an error."""
    share = sample(time, wave, at) / high
    if np.any((share > 0.1) & (share < 0.9)):
        raise MeasureError(f"{name} sits between the rails at a sampling edge")
    return (share > 0.5).astype(int)


def integrator_cycles(time, waves, start, stop, high, cycles):
    """Integrator 1's differential state, read at every falling edge of phi1e, where integrator 2 takes
    it, so that the state of cycle n + 1 follows the phi2 of cycle n; and each cycle's bit, chop state and
    front-end state (unit + 6 swap, the 1x unit being the select that differs from swap), all read as
    phi2e falls. waves holds outp, outn, p1e, p2e, bs, chop, swap and sela0 to sela5."""
    first, second = cycle_edges(time, waves["p1e"], waves["p2e"], start, stop, high / 2, cycles)
    state = sample(time, waves["outp"], first) - sample(time, waves["outn"], first)
    bits = logic_levels(time, waves["bs"], second, high, "bs")
    chop = logic_levels(time, waves["chop"], second, high, "chop")
    swap = logic_levels(time, waves["swap"], second, high, "swap")
    selects = np.array([logic_levels(time, waves[f"sela{unit}"], second, high, f"sela{unit}") for unit in range(6)])
    steered = selects != swap
    if np.any(steered.sum(axis=0) != 1):
        raise MeasureError("the selects do not name exactly one 1x unit in every cycle")
    return state, bits, chop, np.argmax(steered, axis=0) + 6 * swap


def reference_mu(time, vbe1, vbe2, phase1_early, phase2_early, bitstream, start, stop, alpha, threshold, cycles):
    """mu that balances the charge of the cycles actually run, from VBE1 and VBE2 sampled where the
    capacitors take them (the falling edges of phi1e and phi2e) and the bit of each cycle (read as
    phi2e falls, inside the window where bs is stable).

    The front end's state changes from cycle to cycle, so each cycle n gets its own samples. A VBE
    packet (bs = 1) moves Cv (VBE1(phi1) + VBE1(phi2)) and a dVBE packet (bs = 0) moves
    -Cd (dVBE(phi1) + dVBE(phi2)). With V the mean of (VBE1(phi1) + VBE1(phi2)) / 2 over the VBE cycles
    and D the mean of (dVBE(phi1) + dVBE(phi2)) / 2 over the dVBE cycles, the charge balances for
    mu V = (1 - mu) alpha D, so mu = alpha D / (V + alpha D). V and V + D are returned with it.

    Every cycle of the window must show exactly one falling edge of each early phase, the two must
    alternate, phi1e first, and the window must hold both kinds of packet.
    """
    if not alpha > 0:
        raise MeasureError(f"alpha must be positive, not {alpha}")
    first, second = cycle_edges(time, phase1_early, phase2_early, start, stop, threshold, cycles)
    bits = sample(time, bitstream, second) > threshold
    if bits.all() or not bits.any():
        raise MeasureError(f"the window holds {int(bits.sum())} VBE packets in {cycles} cycles, "
                           "so one kind of packet is missing")
    low = (sample(time, vbe1, first) + sample(time, vbe1, second)) / 2
    step = (sample(time, vbe2, first) - sample(time, vbe1, first)
            + sample(time, vbe2, second) - sample(time, vbe1, second)) / 2
    vbe, dvbe = low[bits].mean(), step[~bits].mean()
    if not 0 < vbe or not 0 < dvbe:
        raise MeasureError(f"sampled VBE1 {vbe} and dVBE {dvbe} are not both positive")
    return ideal_mu(vbe, vbe + dvbe, alpha), vbe, vbe + dvbe


def mean_over(time, wave, start, stop):
    """Time average of a wave over [start, stop], trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside the run ({time[0]} to {time[-1]})")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def count_from_levels(levels, high):
    """Unsigned count from bit voltages, least significant first; every bit must sit near a rail."""
    count = 0
    for position, level in enumerate(levels):
        if not math.isfinite(level):
            raise MeasureError(f"bit {position} of the count is not a number")
        share = level / high
        if 0.1 < share < 0.9 or share < -0.1 or share > 1.1:
            raise MeasureError(f"bit {position} of the count sits at {level} V, not at a rail")
        count += int(share > 0.5) << position
    return count
