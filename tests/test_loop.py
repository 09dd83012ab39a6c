import numpy as np
import pytest

from model import temperature
from model.loop import (FrontEnd, Gain, Integrator, Modulator, Rotation, Side, first_packets, ideal_mu,
                        matching_residue)

UNIT = 38e-15
FIRST = Integrator.symmetric(Side(UNIT, 12 * UNIT, 5 * UNIT))
SECOND = Integrator.symmetric(Side(UNIT / 2, 6 * UNIT, 2.5 * UNIT, output_sampling=UNIT))
THERMAL = 8.617333e-5


def single(vbe1, dvbe):
    vbe1 = np.atleast_1d(np.asarray(vbe1, float))[:, None]
    return FrontEnd(vbe1, vbe1 + dvbe)


@pytest.mark.parametrize("mu", [0.1, 0.3, 1 / 3, 0.5, 0.54, 0.9])
def test_bitstream_mean_matches_a_known_mu(mu):
    # VBE1 = alpha dVBE (1 - mu) / mu gives exactly this mu
    dvbe = 0.05
    vbe1 = 12 * dvbe * (1 - mu) / mu
    assert ideal_mu(vbe1, vbe1 + dvbe, 12) == pytest.approx(mu)
    bits, _ = Modulator(FIRST, SECOND, single(vbe1, dvbe)).run(2048)
    assert set(np.unique(bits)) <= {0, 1}
    assert bits.mean() == pytest.approx(mu, abs=2 / 2048)


def test_short_conversion_stays_within_a_few_counts():
    vbe1 = np.array([0.55, 0.65, 0.75])
    bits, _ = Modulator(FIRST, SECOND, single(vbe1, 0.06)).run(256)
    assert np.all(np.abs(bits.sum(axis=1) - 256 * ideal_mu(vbe1, vbe1 + 0.06, 12)) <= 2)


def test_vbe_packet_raises_the_state_and_dvbe_packet_lowers_it():
    side = FIRST.positive
    assert side.step(0.0, side.vbe_sampling * 0.7, 0.0, np.inf) == pytest.approx(0.7 / 5)
    assert side.step(0.0, -side.dvbe_sampling * 0.05, 0.0, np.inf) == pytest.approx(-12 * 0.05 / 5)


def test_finite_gain_shrinks_the_packet_and_leaks_the_state():
    side = Side(UNIT, 12 * UNIT, 5 * UNIT, top_parasitic=2 * UNIT, integration_parasitic=UNIT)
    gain = 100.0
    shared = 5 * UNIT * (1 + 1 / gain) + (UNIT + 15 * UNIT) / gain
    assert side.step(0.0, UNIT * 0.7, 0.0, gain) == pytest.approx(UNIT * 0.7 / shared)
    held = 5 * UNIT * (1 + 1 / gain) + UNIT / gain
    assert side.step(1.0, 0.0, 0.0, gain) == pytest.approx(held / shared)
    assert side.step(1.0, 0.0, 0.0, gain) < 1.0


def test_gain_curve_is_read_between_and_held_beyond_its_points():
    curve = Gain((-0.4, 0.0, 0.4), (500.0, 2000.0, 1000.0))
    assert curve(0.2) == pytest.approx(1500.0)
    assert curve(-0.2) == pytest.approx(1250.0)
    assert curve(0.9) == pytest.approx(1000.0)
    for output, gain in (((0.0, 0.0), (10.0, 10.0)), ((0.0,), (0.5,)), ((0.0, 1.0), (10.0,))):
        with pytest.raises(ValueError):
            Gain(output, gain)


def test_offset_moves_mu_and_the_chop_cancels_it():
    vbe1, dvbe = 0.65, 0.06
    offset = 1e-3
    straight = Modulator(FIRST, SECOND, single(vbe1, dvbe), offset_chop=(offset, offset))
    chopped = Modulator(FIRST, SECOND, single(vbe1, dvbe), offset_chop=(offset, -offset))
    clean = ideal_mu(vbe1, vbe1 + dvbe, 12)
    # charge balance with Ct v_os / 2 taken by each side every cycle:
    # mu (VBE1 + alpha dVBE) 2 Cv = alpha dVBE 2 Cv + Ct v_os, with Ct = 13 Cv
    shifted = (12 * dvbe + 6.5 * offset) / (vbe1 + 12 * dvbe)
    assert straight.run(4096)[0].mean() == pytest.approx(shifted, abs=2 / 4096)
    assert chopped.run(4096)[0].mean() == pytest.approx(clean, abs=2 / 4096)
    assert abs(shifted - clean) > 10 / 4096


def groups(celsius_values, area_error, unit_errors):
    """Twelve steering states of a front end whose group B is area_error larger than group A."""
    kelvin = np.asarray(celsius_values, float) + 273.15
    thermal = THERMAL * kelvin[:, None]
    vbe1 = np.zeros((len(kelvin), 12))
    vbe2 = np.zeros((len(kelvin), 12))
    currents = 4e-6 * (1 + np.asarray(unit_errors))
    saturation = {0: 1e-17 * (kelvin[:, None] / 300) ** 4, 1: 1e-17 * (1 + area_error) * (kelvin[:, None] / 300) ** 4}
    for swap in (0, 1):
        for unit in range(6):
            state = unit + 6 * swap
            single_group, five_group = (0, 1) if swap == 0 else (1, 0)
            vbe1[:, state] = (thermal * np.log(currents[unit] / saturation[single_group]))[:, 0] - 1.2e-3 * (kelvin - 300)
            five = currents.sum() - currents[unit]
            vbe2[:, state] = (thermal * np.log(five / saturation[five_group]))[:, 0] - 1.2e-3 * (kelvin - 300)
    return vbe1, vbe2


def ideal_ratio(celsius_values):
    """X of a front end without mismatch, from its exact dVBE = (kT/q) ln 5."""
    vbe1, vbe2 = groups(celsius_values, 0.0, np.zeros(6))
    return vbe1[:, 0] / (12 * (vbe2[:, 0] - vbe1[:, 0]))


def test_element_matching_cancels_a_ratio_error_that_a_held_swap_leaves():
    celsius_values = np.array([-20.0, 10.0, 40.0, 70.0, 100.0, 110.0])
    vbe1, vbe2 = groups(celsius_values, 0.05, [0.01, -0.02, 0.015, 0.0, -0.01, 0.005])
    modulator = Modulator(FIRST, SECOND, FrontEnd(vbe1, vbe2))
    exact = ideal_ratio(celsius_values)
    matched = temperature.ratio(modulator.run(8192)[0].mean(axis=1))
    held = temperature.ratio(modulator.run(8192, held_swap=True)[0].mean(axis=1))
    # a 5 % area error between the groups scales dVBE by ln(5 * 1.05) / ln 5, about 3 %
    assert np.max(np.abs(matched / exact - 1)) < 1.5e-3
    assert np.min(np.abs(held / exact - 1)) > 1e-2


def test_rotation_steps_after_dvbe_packets_and_swaps_at_every_wrap():
    rotation = Rotation()
    unit, swap = rotation.start(1)
    seen = []
    for bs in [1, 0, 0, 1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0]:
        seen.append(int(rotation.state(unit, swap)[0]))
        unit, swap = rotation.step(unit, swap, np.array([bool(bs)]))
    assert seen == [0, 0, 1, 2, 2, 3, 4, 5, 6, 6, 7, 8, 9, 10, 11, 0]


def test_every_state_takes_one_dvbe_packet_a_rotation():
    bits, states = Modulator(FIRST, SECOND, FrontEnd(*groups([100.0], 0.05, np.zeros(6)))).run(2048)
    taken = states[0][bits[0] == 0]
    counts = np.bincount(taken, minlength=12)
    assert counts.max() - counts.min() <= 1


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        single(0.75, -0.05)
    with pytest.raises(ValueError):
        Modulator(FIRST, SECOND, single(0.7, 0.05)).run(1)
    with pytest.raises(ValueError):
        Modulator(FIRST, FIRST, single(0.7, 0.05))
    with pytest.raises(ValueError):
        Side(vbe_sampling=0, dvbe_sampling=12, integration=5)
    with pytest.raises(ValueError):
        FrontEnd(np.full((1, 6), 0.7), np.full((1, 6), 0.75))
    with pytest.raises(ValueError):
        FrontEnd(np.array([[np.nan]]), np.array([[0.75]]))


def test_noise_is_seeded_and_small_against_a_count():
    modulator = Modulator(FIRST, SECOND, single(np.full(64, 0.65), 0.06), output_noise=50e-6)
    first, _ = modulator.run(2048, seed=3)
    again, _ = modulator.run(2048, seed=3)
    assert np.array_equal(first, again)
    spread = first.sum(axis=1)
    assert 0 < spread.std() < 2.0


class EveryClock(Rotation):
    """The first-cut schedule's stepping: the 1x unit moves on every clock, whatever the packet."""

    def step(self, unit, swap, bs):
        return super().step(unit, swap, np.zeros_like(bs))


def ratio_errors(mu, unit_errors, swap_error):
    """Twelve states with dVBE scaled by 1 + unit error +- half the swap error, at VBE1 for a known mu."""
    dvbe = 0.06
    vbe1 = np.repeat((12 * dvbe * (1 - np.asarray(mu)) / np.asarray(mu))[:, None], 12, axis=1)
    errors = np.concatenate([np.asarray(unit_errors) + swap_error / 2, np.asarray(unit_errors) - swap_error / 2])
    return FrontEnd(vbe1, vbe1 + dvbe * (1 + errors))


UNIT_ERRORS = [0.01, -0.008, 0.004, -0.002, 0.006, -0.01]
# mu near 1/3 and 1/2, where a bitstream of period 3 or 2 can lock to the rotation
NEAR_LOCK = [1 / 3 + np.linspace(-2e-3, 2e-3, 21), 1 / 2 + np.linspace(-2e-3, 2e-3, 21)]


def test_residue_is_zero_without_mismatch():
    frontend = ratio_errors(np.linspace(0.3, 0.56, 27), np.zeros(6), 0.0)
    assert np.max(np.abs(matching_residue(FIRST, SECOND, frontend, 2048))) < 1e-12


@pytest.mark.parametrize("mu", NEAR_LOCK)
def test_controller_schedule_cancels_a_ratio_error_that_every_clock_or_a_held_swap_leaves(mu):
    frontend = ratio_errors(mu, UNIT_ERRORS, 0.03)
    matched = matching_residue(FIRST, SECOND, frontend, 2048)
    every_clock = matching_residue(FIRST, SECOND, frontend, 2048, schedule=EveryClock())
    held = matching_residue(FIRST, SECOND, frontend, 2048, schedule=Rotation(swap_at_wrap=False))
    # up to six unpaired dVBE packets of some 1000 are left at the end, each off by at most 2.5 %
    assert np.max(np.abs(matched)) < 2e-4
    assert np.max(np.abs(every_clock)) > 1e-3
    assert np.min(np.abs(held)) > 1e-2


def test_residue_fails_on_missing_or_garbled_states():
    with pytest.raises(ValueError, match="12 steering states"):
        matching_residue(FIRST, SECOND, single(0.7, 0.06), 2048)
    with pytest.raises(ValueError):
        matching_residue(FIRST, SECOND, FrontEnd(np.full((1, 11), 0.7), np.full((1, 11), 0.76)), 2048)
    with pytest.raises(ValueError):
        matching_residue(FIRST, SECOND, FrontEnd(np.full((1, 12), np.nan), np.full((1, 12), 0.76)), 2048)


def test_balance_reads_the_exact_mean_that_a_count_only_nears():
    vbe1 = np.linspace(0.5, 0.8, 13)
    mu, bits = Modulator(FIRST, SECOND, single(vbe1, 0.06)).balance(2048)
    assert np.max(np.abs(mu - ideal_mu(vbe1, vbe1 + 0.06, 12))) < 1e-12
    assert np.max(np.abs(bits.mean(axis=1) - mu)) > 0.2 / 2048


def test_balance_reads_a_known_alpha_error_and_residual_offset():
    vbe1, dvbe = np.linspace(0.5, 0.8, 7), 0.06
    wide = Integrator.symmetric(Side(UNIT, 12.012 * UNIT, 5 * UNIT))
    mu, _ = Modulator(wide, SECOND, single(vbe1, dvbe)).balance(2048)
    assert np.max(np.abs(mu - ideal_mu(vbe1, vbe1 + dvbe, 12.012))) < 1e-12
    # the chop leaves (1.0 - 0.6) / 2 mV, taken as Ct / (2 Cv) = 6.5 times that on the dVBE packet
    for offsets, residual in (((1e-3, -0.6e-3), 0.2e-3), ((-1e-3, 0.6e-3), -0.2e-3)):
        mu, _ = Modulator(FIRST, SECOND, single(vbe1, dvbe), offset_chop=offsets).balance(2048)
        assert np.max(np.abs(mu - (12 * dvbe + 6.5 * residual) / (vbe1 + 12 * dvbe))) < 1e-12


def test_balance_of_a_finite_gain_is_settled_within_2048_clocks():
    gained = Integrator(FIRST.positive, FIRST.negative, Gain((0.0,), (2000.0,)))
    modulator = Modulator(gained, SECOND, single(np.linspace(0.5, 0.8, 7), 0.06))
    short, _ = modulator.balance(2048)
    long, _ = modulator.balance(16384)
    assert np.max(np.abs(short - long)) < 1e-6


def test_balance_fails_on_bad_input():
    modulator = Modulator(FIRST, SECOND, single([0.6, 0.7], 0.06))
    with pytest.raises(ValueError):
        modulator.balance(1)
    with pytest.raises(ValueError):
        modulator.balance(64, lanes=3)


def test_first_packets_of_an_ideal_integrator():
    # infinite gain and no kicks: 2 Cv/Ci VBE1 and -2 Cd/Ci dVBE, offsets -Ct/Ci v_os, no leak
    vbe1 = np.array([[0.60 + 0.001 * k for k in range(12)]])
    frontend = FrontEnd(vbe1, vbe1 + 0.04)
    loop = Modulator(FIRST, SECOND, frontend, offset_chop=(2e-3, -1e-3))
    bits, states = np.array([1, 0, 0, 1]), np.array([0, 3, 11, 5])
    packets, offsets, leak = first_packets(loop, bits, states)
    assert packets == pytest.approx([0.4 * 0.600, -4.8 * 0.04, -4.8 * 0.04, 0.4 * 0.605], abs=1e-12)
    assert offsets == pytest.approx((-13 / 5 * 2e-3, 13 / 5 * 1e-3), abs=1e-12)
    assert leak == 0.0


def test_first_packets_leak_follows_the_gain():
    gain = Gain((0.0,), (500.0,))
    loop = Modulator(Integrator(FIRST.positive, FIRST.negative, gain), SECOND, single(0.6, 0.04))
    packets, _, leak = first_packets(loop, np.array([1, 0]), np.array([0, 0]))
    # a held state loses Ct / (A Ci) of itself a cycle, to first order
    assert leak == pytest.approx(-(13 / 5) / 500, rel=0.01)
    assert packets[0] == pytest.approx(0.4 * 0.6, rel=0.01)
    assert packets[0] < 0.4 * 0.6


def test_first_packets_reject_a_state_outside_the_front_end():
    with pytest.raises(ValueError, match="states must lie"):
        first_packets(Modulator(FIRST, SECOND, single(0.6, 0.04)), np.array([1, 0]), np.array([0, 1]))
