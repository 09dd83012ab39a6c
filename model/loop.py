"""Behavioural model of the second-order charge-balancing loop.

Each clock the latch gives bs from the sign of integrator 2, and in phi2 both integrators take the
VBE packet (bs = 1) or the opposite dVBE packet (bs = 0). Integrator 2 also takes integrator 1's output,
sampled in phi1 on its output-sampling capacitors. With S1 and S2 the differential states:

    p        = VBE1            if bs else  -alpha * (VBE2 - VBE1)
    S2[n]    = S2[n-1] + 2 * (Cs2 / Ci2) * p2 + (Co2 / Ci2) * S1[n-1]
    S1[n]    = S1[n-1] + 2 * (Cs1 / Ci1) * p1
    bs[n+1]  = S2[n] < 0
"""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Integrator:
    vbe_sampling: float
    dvbe_sampling: float
    integration: float
    output_sampling: float = 0.0

    def __post_init__(self):
        for name in ("vbe_sampling", "dvbe_sampling", "integration"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be a positive capacitance, not {getattr(self, name)!r}")
        if self.output_sampling < 0:
            raise ValueError(f"output_sampling must not be negative, not {self.output_sampling!r}")

    @property
    def alpha(self):
        return self.dvbe_sampling / self.vbe_sampling

    def packet(self, bs, vbe1, vbe2):
        """Differential output step of one packet, in volts."""
        if bs:
            charge = self.vbe_sampling * vbe1
        else:
            charge = -self.dvbe_sampling * (vbe2 - vbe1)
        return 2.0 * charge / self.integration


@dataclass(frozen=True)
class Loop:
    first: Integrator
    second: Integrator

    def run(self, vbe1, vbe2, cycles):
        """Bitstream of one conversion from reset, as an array of 0 and 1."""
        if cycles < 1:
            raise ValueError(f"cycles must be at least 1, not {cycles}")
        if not 0 < vbe1 < vbe2:
            raise ValueError(f"need 0 < vbe1 < vbe2, got {vbe1} and {vbe2}")
        if self.second.output_sampling <= 0:
            raise ValueError("integrator 2 has no output-sampling capacitance")

        coupling = self.second.output_sampling / self.second.integration
        first_state = second_state = 0.0
        bits = np.zeros(cycles, dtype=int)
        for n in range(cycles):
            bs = second_state < 0
            bits[n] = bs
            second_state += self.second.packet(bs, vbe1, vbe2) + coupling * first_state
            first_state += self.first.packet(bs, vbe1, vbe2)
        return bits


def ideal_mu(vbe1, vbe2, alpha):
    """Bitstream mean that balances the charge: alpha dVBE / (VBE1 + alpha dVBE)."""
    dvbe = vbe2 - vbe1
    return alpha * dvbe / (vbe1 + alpha * dvbe)
