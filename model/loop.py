"""Second-order charge-balancing loop with the errors of its blocks.

Each clock n the latch decides on integrator 2 at the start of phi1, and in phi2 both integrators take
the VBE packet (bs = 1) or the opposite dVBE packet (bs = 0) from the front end in its steering state
s[n]. Per side j of an integrator, with y_j the side's output taken with the sign that a VBE packet
raises, the charge at the summing node is conserved from the end of phi1 to the end of phi2:

    bs[n]   = S2[n-1] < 0,  S = y_P - y_N
    q_P     = Cv_P VBE1(phi2)                    if bs else  Cd_P (VBE1(phi2) - VBE2(phi1))
    q_N     = -Cv_N VBE1(phi1)                   if bs else  Cd_N (VBE2(phi2) - VBE1(phi1))
    q_j    += +-Co_j S1[n-1] / 2                 (integrator 2 only: integrator 1's crossed outputs)
    y_j[n]  = (a_j y_j[n-1] + q_j - Ct_j o_j) / d_j
    a_j     = Ci_j (1 + 1/A) + Cg_j / A
    d_j     = Ci_j (1 + 1/A) + (Cg_j + Ct_j) / A

Cv, Cd, Co and Ci are the VBE, dVBE, output-sampling and integration capacitors, Ct everything on the
top-plate node that joins the summing node in phi2 (sampling capacitors and their top-plate
parasitic), Cg the parasitic of the summing node itself, A the OTA's differential gain at the present
output and o_j = +-v_os / 2 the OTA's input offset in the present chop state, v_os = v(vgp) - v(vgn).

The front end's outputs are sampled where the capacitors take them. Each phase edge connects
capacitors whose bottom plates (with their parasitic Cb) come from another level, which kicks the node
by dQ / C_node, and the kick has decayed by exp(-t_settle / (r C_node)) at the sampling edge.

Noise is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient,
so each cycle adds a seeded normal increment to integrator 1 whose variance is kT Ct / Ci^2 a side
(phi1 sampling) plus the phi2 output noise that .noise gives.
"""

from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
SETTLE_TIME = 110e-9


@dataclass(frozen=True)
class Side:
    vbe_sampling: float
    dvbe_sampling: float
    integration: float
    output_sampling: float = 0.0
    top_parasitic: float = 0.0
    integration_parasitic: float = 0.0
    vbe_bottom_parasitic: float = 0.0
    dvbe_bottom_parasitic: float = 0.0

    def __post_init__(self):
        for name in ("vbe_sampling", "dvbe_sampling", "integration"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be a positive capacitance, not {getattr(self, name)!r}")
        for name in ("output_sampling", "top_parasitic", "integration_parasitic",
                     "vbe_bottom_parasitic", "dvbe_bottom_parasitic"):
            if not getattr(self, name) >= 0:
                raise ValueError(f"{name} must not be negative, not {getattr(self, name)!r}")

    @property
    def alpha(self):
        return self.dvbe_sampling / self.vbe_sampling

    @property
    def top(self):
        """Capacitance on the top-plate node, which joins the summing node in phi2."""
        return self.vbe_sampling + self.dvbe_sampling + self.output_sampling + self.top_parasitic

    def step(self, previous, charge, offset, gain):
        """Output of the side after phi2, from its previous output, packet charge and OTA offset share."""
        inverse = 1.0 / gain
        held = self.integration * (1 + inverse) + self.integration_parasitic * inverse
        shared = self.integration * (1 + inverse) + (self.integration_parasitic + self.top) * inverse
        return (held * previous + charge - self.top * offset) / shared


@dataclass(frozen=True)
class Gain:
    """DC differential gain of an OTA against its differential output, held beyond the measured ends."""
    output: tuple
    gain: tuple

    def __post_init__(self):
        output, gain = np.asarray(self.output, float), np.asarray(self.gain, float)
        if output.ndim != 1 or output.shape != gain.shape or len(output) < 1:
            raise ValueError("a gain curve needs as many gains as output levels, at least one")
        if np.any(np.diff(output) <= 0):
            raise ValueError("the output levels of a gain curve must rise")
        if not np.all(gain > 1):
            raise ValueError(f"every gain must exceed 1, not {gain.min()}")

    def __call__(self, differential):
        return np.interp(differential, self.output, self.gain)

    @classmethod
    def infinite(cls):
        return cls((0.0,), (np.inf,))


@dataclass(frozen=True)
class Integrator:
    positive: Side
    negative: Side
    gain: Gain = field(default_factory=Gain.infinite)

    @classmethod
    def symmetric(cls, side, gain=None):
        return cls(side, side, gain or Gain.infinite())

    @property
    def alpha(self):
        """dVBE to VBE sampling capacitance, each side weighted by its integration capacitor."""
        sides = (self.positive, self.negative)
        dvbe = sum(side.dvbe_sampling / side.integration for side in sides)
        vbe = sum(side.vbe_sampling / side.integration for side in sides)
        return dvbe / vbe


@dataclass(frozen=True)
class FrontEnd:
    """VBE1 and VBE2 of each steering state, an array of shape (lanes, states) each.

    With twelve states the 1x unit rotates over six units and the groups swap (state = unit + 6 swap);
    with one state nothing is steered. r and c are each node's output resistance and capacitance.
    """
    vbe1: np.ndarray
    vbe2: np.ndarray
    r_vbe1: float = 0.0
    r_vbe2: float = 0.0
    c_vbe1: float = 1.0
    c_vbe2: float = 1.0

    def __post_init__(self):
        vbe1, vbe2 = np.atleast_2d(self.vbe1).astype(float), np.atleast_2d(self.vbe2).astype(float)
        if vbe1.shape != vbe2.shape or vbe1.shape[1] not in (1, 12):
            raise ValueError(f"need VBE1 and VBE2 of 1 or 12 states alike, got {vbe1.shape} and {vbe2.shape}")
        if not np.all(np.isfinite(vbe1)) or not np.all((0 < vbe1) & (vbe1 < vbe2)):
            raise ValueError("every state needs 0 < VBE1 < VBE2")
        if min(self.r_vbe1, self.r_vbe2) < 0 or min(self.c_vbe1, self.c_vbe2) <= 0:
            raise ValueError("output resistances must not be negative and node capacitances must be positive")
        object.__setattr__(self, "vbe1", vbe1)
        object.__setattr__(self, "vbe2", vbe2)

    @property
    def states(self):
        return self.vbe1.shape[1]

    def decay(self, node):
        resistance, capacitance = (self.r_vbe1, self.c_vbe1) if node == 1 else (self.r_vbe2, self.c_vbe2)
        return np.exp(-SETTLE_TIME / (resistance * capacitance)) if resistance > 0 else 0.0


@dataclass(frozen=True)
class Rotation:
    """ardtherm_ctrl's element-matching schedule: the 1x unit steps after every dVBE packet, and the
    groups swap at every wrap of the unit pointer. swap_at_wrap=False holds the swap low."""
    units: int = 6
    swap_at_wrap: bool = True

    def start(self, lanes):
        return np.zeros(lanes, dtype=int), np.zeros(lanes, dtype=int)

    def step(self, unit, swap, bs):
        moved = ~bs
        unit = np.where(moved, (unit + 1) % self.units, unit)
        if self.swap_at_wrap:
            swap = np.where(moved & (unit == 0), 1 - swap, swap)
        return unit, swap

    def state(self, unit, swap):
        return unit + self.units * swap


HELD = Rotation(units=1, swap_at_wrap=False)


def packet_charge(side, sign, bs, sampled1, sampled2):
    """Charge that a side's packet brings to its summing node, from (VBE1, VBE2) sampled in phi1 and phi2."""
    if sign > 0:
        return np.where(bs, side.vbe_sampling * sampled2[0], side.dvbe_sampling * (sampled2[0] - sampled1[1]))
    return np.where(bs, -side.vbe_sampling * sampled1[0], side.dvbe_sampling * (sampled2[1] - sampled1[0]))


@dataclass(frozen=True)
class Modulator:
    """The whole loop. offset_chop holds v(vgp) - v(vgn) of OTA 1 at zero output for chop low and high,
    output_noise the phi2 output noise of integrator 1 (V rms), temperature the die's in C, one for all
    lanes or one a lane."""
    first: Integrator
    second: Integrator
    frontend: FrontEnd
    offset_chop: tuple = (0.0, 0.0)
    output_noise: float = 0.0
    temperature: float | np.ndarray = 27.0

    def __post_init__(self):
        if self.second.positive.output_sampling <= 0 or self.second.negative.output_sampling <= 0:
            raise ValueError("integrator 2 has no output-sampling capacitance")
        if self.output_noise < 0:
            raise ValueError(f"output noise must not be negative, not {self.output_noise}")

    def schedule(self, held_swap=False):
        if self.frontend.states == 1:
            return HELD
        return Rotation(swap_at_wrap=not held_swap)

    def sampling_noise(self):
        """rms increment of integrator 1's differential state per cycle (estimate, see the module)."""
        kelvin = self.temperature + 273.15
        sides = (self.first.positive, self.first.negative)
        variance = sum(BOLTZMANN * kelvin * side.top / side.integration ** 2 for side in sides)
        return np.sqrt(variance + self.output_noise ** 2)

    def kicks(self, bs, previous, vbe1, vbe2):
        """Residues of the phase-edge kicks on VBE1 and VBE2 at the phi1 and phi2 sampling edges."""
        dvbe = vbe2 - vbe1
        sides = (self.first.positive, self.second.positive)
        vbe_load = sum(side.vbe_sampling + side.vbe_bottom_parasitic for side in sides)
        dvbe_load = sum(side.dvbe_sampling + side.dvbe_bottom_parasitic for side in sides)
        last, now = previous.astype(float), bs.astype(float)

        # phi1: the N-side VBE capacitor back from vss after a VBE packet, the dVBE capacitors back
        # to VBE2 (P) and VBE1 (N) after a dVBE packet; phi2: the selected packet's capacitors move
        first1 = (-last * vbe_load * vbe1 + (1 - last) * dvbe_load * dvbe) / self.frontend.c_vbe1
        first2 = -(1 - last) * dvbe_load * dvbe / self.frontend.c_vbe2
        second1 = (-now * vbe_load * vbe1 + (1 - now) * dvbe_load * dvbe) / self.frontend.c_vbe1
        second2 = -(1 - now) * dvbe_load * dvbe / self.frontend.c_vbe2
        decay1, decay2 = self.frontend.decay(1), self.frontend.decay(2)
        return first1 * decay1, first2 * decay2, second1 * decay1, second2 * decay2

    def run(self, cycles, seed=None, held_swap=False, lanes=None, schedule=None):
        """Bitstreams of one conversion from reset, shape (lanes, cycles), with the chop inverted after
        cycles // 2 and the front end's state of every cycle, shape (lanes, cycles). Without a seed
        the run is noiseless, as the transistors are in a transient. schedule replaces the controller's
        steering schedule."""
        bits, states, _ = self.conversion(cycles, seed, held_swap, lanes, schedule)
        return bits, states

    def balance(self, cycles, lanes=None, schedule=None):
        """Bitstream mean with integrator 1's end state added back, one a lane, and the bitstreams of
        the noiseless run.

        Integrator 1 takes every packet, so after N clocks with K VBE packets its differential state is

            S1[N] = K v VBE1 - (N - K) d dVBE,   v = sum of Cv/Ci,  d = sum of Cd/Ci over both sides,

        and the mean that balances the charge is K/N - S1[N] / (N (v VBE1 + d dVBE)). This is exact for
        the loop with infinite gain, whatever its capacitors and offset; finite gain leaves a residue of
        the order of 1/A of a count. VBE1 and dVBE are the means of the front end's states.
        """
        bits, _, state = self.conversion(cycles, lanes=lanes, schedule=schedule)
        sides = (self.first.positive, self.first.negative)
        vbe_step = sum(side.vbe_sampling / side.integration for side in sides)
        dvbe_step = sum(side.dvbe_sampling / side.integration for side in sides)
        vbe1 = self.frontend.vbe1.mean(axis=1)
        dvbe = (self.frontend.vbe2 - self.frontend.vbe1).mean(axis=1)
        packets = vbe_step * vbe1 + dvbe_step * dvbe
        return bits.mean(axis=1) - state / (cycles * packets), bits

    def conversion(self, cycles, seed=None, held_swap=False, lanes=None, schedule=None):
        """As run, and integrator 1's differential state at the end, one a lane."""
        if cycles < 2:
            raise ValueError(f"cycles must be at least 2, not {cycles}")
        lanes = lanes or self.frontend.vbe1.shape[0]
        if self.frontend.vbe1.shape[0] not in (1, lanes):
            raise ValueError(f"the front end has {self.frontend.vbe1.shape[0]} lanes, not {lanes}")
        noise = self.sampling_noise()
        generator = None if seed is None else np.random.default_rng(seed)

        schedule = schedule or self.schedule(held_swap)
        unit, swap = schedule.start(lanes)
        rows = np.arange(lanes) % self.frontend.vbe1.shape[0]
        first = [np.zeros(lanes), np.zeros(lanes)]
        second = [np.zeros(lanes), np.zeros(lanes)]
        previous = np.zeros(lanes, dtype=bool)
        bits = np.zeros((lanes, cycles), dtype=np.int8)
        states = np.zeros((lanes, cycles), dtype=np.int8)

        for n in range(cycles):
            bs = (second[0] - second[1]) < 0
            state = schedule.state(unit, swap)
            bits[:, n], states[:, n] = bs, state
            vbe1, vbe2 = self.frontend.vbe1[rows, state], self.frontend.vbe2[rows, state]
            kick11, kick12, kick21, kick22 = self.kicks(bs, previous, vbe1, vbe2)
            sampled1 = (vbe1 + kick11, vbe2 + kick12)
            sampled2 = (vbe1 + kick21, vbe2 + kick22)
            offset = self.offset_chop[int(n >= cycles // 2)] / 2
            state1 = first[0] - first[1]

            for integrator, sides, coupling, share in ((self.first, first, 0.0, offset),
                                                       (self.second, second, state1, 0.0)):
                gain = integrator.gain(sides[0] - sides[1])
                for j, (side, sign) in enumerate(((integrator.positive, 1), (integrator.negative, -1))):
                    charge = packet_charge(side, sign, bs, sampled1, sampled2) + sign * side.output_sampling * coupling / 2
                    sides[j] = side.step(sides[j], charge, sign * share, gain)

            if generator is not None:
                increment = generator.normal(0.0, noise, lanes)
                first[0] = first[0] + increment / 2
                first[1] = first[1] - increment / 2
            previous = bs
            unit, swap = schedule.step(unit, swap, bs)
        return bits, states, first[0] - first[1]


def first_packets(modulator, bits, states, before=False):
    """Integrator 1's packets of the given cycles, as the model takes them: the increment of its
    differential state from zero in each cycle, with the cycle's bit, the kicks left by the bit before (before
    is the bit ahead of the first cycle) and the front end's state of the cycle (lane 0). Also the increments that the OTA's offset alone gives in
    chop states 0 and 1 and the leak g of the finite gain, dS = g S for a state S held."""
    bits, states = np.asarray(bits).astype(bool), np.asarray(states, int)
    if bits.ndim != 1 or bits.shape != states.shape or len(bits) < 1:
        raise ValueError("need one front-end state for each bit, and at least one bit")
    if states.min() < 0 or states.max() >= modulator.frontend.states:
        raise ValueError(f"front-end states must lie in 0 to {modulator.frontend.states - 1}")
    first = modulator.first
    vbe1, vbe2 = modulator.frontend.vbe1[0, states], modulator.frontend.vbe2[0, states]
    previous = np.concatenate([[bool(before)], bits[:-1]])
    kick11, kick12, kick21, kick22 = modulator.kicks(bits, previous, vbe1, vbe2)
    sampled1, sampled2 = (vbe1 + kick11, vbe2 + kick12), (vbe1 + kick21, vbe2 + kick22)
    gain = first.gain(0.0)
    sides = ((first.positive, 1), (first.negative, -1))

    packets = sum(sign * side.step(0.0, packet_charge(side, sign, bits, sampled1, sampled2), 0.0, gain)
                  for side, sign in sides)
    offsets = tuple(sum(sign * side.step(0.0, 0.0, sign * offset / 2, gain) for side, sign in sides)
                    for offset in modulator.offset_chop)
    leak = np.mean([side.step(1.0, 0.0, 0.0, gain) - 1 for side, _ in sides])
    return packets, offsets, float(leak)


def ideal_mu(vbe1, vbe2, alpha):
    """Bitstream mean that balances the charge: alpha dVBE / (VBE1 + alpha dVBE)."""
    dvbe = vbe2 - vbe1
    return alpha * dvbe / (vbe1 + alpha * dvbe)


def matching_residue(first, second, frontend, cycles, schedule=None):
    """Relative X error, one a lane, that the steering sequence of an ideal loop leaves against the mean of
    the twelve states, X = mean VBE1 / (alpha mean dVBE).

    The loop keeps only the capacitors of both integrators (no finite gain, offset, noise or kicks), so the
    sequence of states is all that differs. Its X is read from the packets it took,

        X = <VBE1 over the VBE packets> / (alpha <dVBE over the dVBE packets>),

    which is 1/mu - 1 with integrator 1's end state added back. A plain count is not used because one count
    in 2048 is up to 0.2 % of X, twice the residue to be judged.
    """
    if frontend.states != 12:
        raise ValueError(f"the element-matching residue needs the front end's 12 steering states, not {frontend.states}")
    loop = Modulator(Integrator(first.positive, first.negative), Integrator(second.positive, second.negative),
                     FrontEnd(frontend.vbe1, frontend.vbe2))
    bits, states = loop.run(cycles, schedule=schedule)
    taken = bits.astype(bool)

    rows = np.arange(bits.shape[0])[:, None]
    vbe1 = frontend.vbe1[rows, states]
    dvbe = frontend.vbe2[rows, states] - vbe1
    alpha = first.alpha
    taken_x = (np.sum(vbe1 * taken, axis=1) / taken.sum(axis=1)) / \
        (alpha * np.sum(dvbe * ~taken, axis=1) / (~taken).sum(axis=1))
    mean_x = frontend.vbe1.mean(axis=1) / (alpha * (frontend.vbe2 - frontend.vbe1).mean(axis=1))
    return taken_x / mean_x - 1
