"""Packets of integrator 1 fitted from its differential state, read once a cycle after phi2.

With S[n] the state before cycle n, bs[n] its bit and c[n] = +1 in chop state 0 and -1 in chop state 1,

    S[n+1] - S[n] = Pv bs[n] + Pd (1 - bs[n]) + r + d c[n] + k c[n] (2 bs[n] - 1) + g S[n] + e[n]

Pv and Pd are the VBE and dVBE packets, each the mean of its two chop states and of the front end's
states that its cycles took. The offsets of the two chop states are r + d and r - d, k is the part of
the packets that follows the chop state (half the change of Pv - Pd with chop), g is the leak of the
OTA's finite gain and e[n] what the fit leaves. bs, 1 - bs and the two chop states span only three
constant directions, so r, the mean of the two offsets (the residual after chopping), cannot be told
apart from a shift of both packets. It is given to the fit, and Pv, Pd, d, k and g follow by least
squares.

The state is read after phi2 and the chop state changes at the start of a cycle, so the increment of the
last cycle before an inversion also holds the inversion's one-off step. Such increments are left out.
"""

from dataclasses import dataclass

import numpy as np

MINIMUM_CYCLES = 4


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class PacketFit:
    vbe: float
    dvbe: float
    offset_chop0: float
    offset_chop1: float
    chop_packet: float
    leak: float
    rms: float
    cycles: int

    @property
    def offsets_opposite(self):
        return self.offset_chop0 * self.offset_chop1 < 0


def fit(state, bits, chop, residual=0.0):
    """PacketFit from the state before each cycle and one past the last (len(bits) + 1 values), the bits
    and the chop state of every cycle, and the residual offset r, all in volts of differential state."""
    state = np.asarray(state, float)
    bits, chop = np.asarray(bits), np.asarray(chop)
    cycles = len(bits)
    if state.ndim != 1 or bits.ndim != 1 or chop.ndim != 1:
        raise FitError("state, bits and chop must be one-dimensional")
    if len(state) != cycles + 1 or len(chop) != cycles:
        raise FitError(f"need one state more than the {cycles} bits and one chop state a bit, "
                       f"got {len(state)} states and {len(chop)} chop states")
    if not np.all(np.isfinite(state)) or not np.isfinite(residual):
        raise FitError("the state or the residual holds nan or inf")
    for name, values in (("bits", bits), ("chop", chop)):
        if not np.all((values == 0) | (values == 1)):
            raise FitError(f"{name} must hold only 0 and 1")

    kept = np.append(chop[1:] == chop[:-1], True)
    previous = state[:-1][kept]
    increment = np.diff(state)[kept] - residual
    bits, sign = bits[kept].astype(float), (1 - 2 * chop[kept]).astype(float)
    for chop_state, inside in ((0, sign > 0), (1, sign < 0)):
        for name, values in (("VBE packets", bits), ("dVBE packets", 1 - bits)):
            count = int(values[inside].sum())
            if count < MINIMUM_CYCLES:
                raise FitError(f"the run holds {count} {name} in chop state {chop_state}, fewer than {MINIMUM_CYCLES}")
    columns = np.column_stack([bits, 1 - bits, sign, sign * (2 * bits - 1), previous])
    if np.linalg.matrix_rank(columns) < columns.shape[1]:
        raise FitError("bits, chop and the state do not vary independently, so the packets are not defined")
    solution, *_ = np.linalg.lstsq(columns, increment, rcond=None)
    vbe, dvbe, half, chop_packet, leak = solution
    left = increment - columns @ solution
    return PacketFit(vbe=float(vbe), dvbe=float(dvbe), offset_chop0=float(residual + half),
                     offset_chop1=float(residual - half), chop_packet=float(chop_packet), leak=float(leak),
                     rms=float(np.sqrt(np.mean(left ** 2))), cycles=int(kept.sum()))
