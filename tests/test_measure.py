import numpy as np
import pytest

from model import measure
from model.loop import ideal_mu

PERIOD = 250e-9
CYCLES = 8
VDD = 1.2
ALPHA = 12.0


def phases(time):
    """phi1e high for the first 120 ns of each cycle, phi2e from 125 ns to 245 ns."""
    inside = np.mod(time, PERIOD)
    first = np.where(inside < 120e-9, VDD, 0.0)
    second = np.where((inside >= 125e-9) & (inside < 245e-9), VDD, 0.0)
    return first, second


BITS = np.array([1, 0, 1, 1, 0, 1, 0, 0])


def synthetic():
    """VBE waves that dip after every phase edge and sit at known values where phi1e and phi2e fall,
    and a bitstream that settles 10 ns into each cycle."""
    time = np.arange(0, CYCLES * PERIOD + 1e-12, 0.1e-9)
    first, second = phases(time)
    inside = np.mod(time, PERIOD)
    cycle = np.floor(time / PERIOD)
    vbe1 = 0.700 + 0.001 * cycle + np.where(inside < 125e-9, 0.0, 0.002)
    vbe2 = 0.760 + 0.001 * cycle + np.where(inside < 125e-9, 0.0, 0.004)
    # packet dips just after each rising edge, recovered long before the falling edges
    dip = np.where((inside < 20e-9) | ((inside >= 125e-9) & (inside < 145e-9)), -0.050, 0.0)
    index = np.clip(cycle.astype(int) - (inside < 10e-9), 0, CYCLES - 1)
    bits = VDD * BITS[index] * (cycle >= (inside < 10e-9))
    return time, vbe1 + dip, vbe2 + dip, first, second, bits


def expected_mu():
    cycle = np.arange(CYCLES)
    low = (0.701 + 0.001 * cycle)[BITS == 1].mean()
    step = 0.061
    return ideal_mu(low, low + step, ALPHA), low, low + step


def test_reference_mu_uses_the_falling_edges_of_the_early_phases():
    time, vbe1, vbe2, first, second, bits = synthetic()
    mu, low, high = measure.reference_mu(time, vbe1, vbe2, first, second, bits, 0.0, CYCLES * PERIOD,
                                         ALPHA, VDD / 2, CYCLES)
    want, want_low, want_high = expected_mu()
    assert low == pytest.approx(want_low, abs=1e-6)
    assert high == pytest.approx(want_high, abs=1e-6)
    assert mu == pytest.approx(want, abs=1e-6)


def test_reference_mu_balances_the_cycles_it_ran():
    time, vbe1, vbe2, first, second, bits = synthetic()
    mu = measure.reference_mu(time, vbe1, vbe2, first, second, bits, 0.0, CYCLES * PERIOD, ALPHA, VDD / 2,
                              CYCLES)[0]
    cycle = np.arange(CYCLES)
    low = 0.701 + 0.001 * cycle
    # the charge of the cycles run balances only for the returned mu
    assert mu * low[BITS == 1].mean() == pytest.approx((1 - mu) * ALPHA * 0.061, rel=1e-6)
    plain = ideal_mu(low.mean(), low.mean() + 0.061, ALPHA)
    assert abs(mu - plain) > 1e-4


def test_one_kind_of_packet_fails():
    time, vbe1, vbe2, first, second, _ = synthetic()
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.reference_mu(time, vbe1, vbe2, first, second, np.full_like(time, VDD), 0.0, CYCLES * PERIOD,
                             ALPHA, VDD / 2, CYCLES)


def test_time_average_would_read_differently():
    time, vbe1, vbe2, *_ = synthetic()
    averaged = ideal_mu(vbe1.mean(), vbe2.mean(), ALPHA)
    assert abs(averaged - expected_mu()[0]) > 2e-3


def test_rising_edges_give_other_samples():
    time, vbe1, _, first, _, _ = synthetic()
    falling = measure.falling_edges(time, first, VDD / 2)
    rising = measure.rising_edges(time, first, VDD / 2)
    assert len(falling) == CYCLES
    assert np.allclose(np.mod(falling, PERIOD), 120e-9, atol=0.1e-9)
    offset = np.mod(rising + PERIOD / 2, PERIOD) - PERIOD / 2
    assert np.allclose(offset, 0.0, atol=0.1e-9)
    assert not np.allclose(measure.sample(time, vbe1, falling), measure.sample(time, vbe1, rising[:CYCLES]))


def test_swapped_phases_fail():
    time, vbe1, vbe2, first, second, bits = synthetic()
    with pytest.raises(measure.MeasureError, match="alternate"):
        measure.reference_mu(time, vbe1, vbe2, second, first, bits, 0.0, CYCLES * PERIOD, ALPHA, VDD / 2, CYCLES)


def test_swapped_vbe_fails():
    time, vbe1, vbe2, first, second, bits = synthetic()
    with pytest.raises(measure.MeasureError, match="VBE1"):
        measure.reference_mu(time, vbe2, vbe1, first, second, bits, 0.0, CYCLES * PERIOD, ALPHA, VDD / 2, CYCLES)


def test_alpha_scales_the_reference():
    time, vbe1, vbe2, first, second, bits = synthetic()
    single = measure.reference_mu(time, vbe1, vbe2, first, second, bits, 0.0, CYCLES * PERIOD, ALPHA, VDD / 2, CYCLES)[0]
    double = measure.reference_mu(time, vbe1, vbe2, first, second, bits, 0.0, CYCLES * PERIOD, 2 * ALPHA, VDD / 2, CYCLES)[0]
    assert double > single + 0.05


def test_missing_cycle_fails():
    time, vbe1, vbe2, first, second, bits = synthetic()
    with pytest.raises(measure.MeasureError, match="expected"):
        measure.reference_mu(time, vbe1, vbe2, first, second, bits, 0.0, (CYCLES - 1) * PERIOD, ALPHA, VDD / 2, CYCLES)


def test_mean_over_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    current = 1e-4 * time / 1e-6
    assert measure.mean_over(time, current, 0.2e-6, 0.6e-6) == pytest.approx(0.4e-4, rel=1e-9)
    assert measure.mean_over(time, current, 0.6e-6, 0.8e-6) == pytest.approx(0.7e-4, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, current, 0.5e-6, 2e-6)


@pytest.mark.parametrize("count", [0, 1, 85, 128, 255, 256, 32768, 0xA5A5])
def test_count_from_levels(count):
    levels = [VDD * ((count >> bit) & 1) for bit in range(16)]
    assert measure.count_from_levels(levels, VDD) == count
    assert measure.count_from_levels(list(reversed(levels)), VDD) == int(f"{count:016b}"[::-1], 2)


def test_count_from_a_level_between_rails_fails():
    levels = [0.0] * 16
    levels[3] = 0.6
    with pytest.raises(measure.MeasureError, match="bit 3"):
        measure.count_from_levels(levels, VDD)


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a) i(vsupply)\n0 1.0 -1e-4\n1e-9 1.1 -2e-4\n")
    wave = measure.read_wrdata(path, ["v(a)", "i(vsupply)"])
    assert list(wave["v(a)"]) == [1.0, 1.1]
    with pytest.raises(measure.MeasureError, match="lacks"):
        measure.read_wrdata(path, ["v(b)"])


def test_garbled_wrdata_fails():
    from pathlib import Path
    case = Path(__file__).parent / "cases" / "garbled.txt"
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wrdata(case, ["v(xdut.vbe1)", "v(xdut.vbe2)"])


def test_short_row_and_empty_file_fail(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 1.0\n1e-9\n")
    with pytest.raises(measure.MeasureError, match="length"):
        measure.read_wrdata(short, ["v(a)"])
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(measure.MeasureError, match="no data"):
        measure.read_wrdata(empty, ["v(a)"])
    with pytest.raises(measure.MeasureError, match="can't read"):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def cycle_waves(units, swaps):
    """Integrator outputs that step once a cycle, with known chop, swap and select levels per cycle."""
    time = np.arange(0, CYCLES * PERIOD + 1e-12, 0.1e-9)
    first, second = phases(time)
    cycle = np.floor(time / PERIOD).astype(int).clip(0, CYCLES - 1)
    state = 0.01 * np.arange(CYCLES) ** 2
    chop = (np.arange(CYCLES) >= CYCLES // 2).astype(int)
    pointer = np.zeros((6, CYCLES))
    pointer[units, np.arange(CYCLES)] = 1
    selects = np.where(np.array(swaps, bool), 1 - pointer, pointer)
    waves = {"outp": 0.6 + state[cycle] / 2, "outn": 0.6 - state[cycle] / 2, "p1e": first, "p2e": second,
             "bs": VDD * BITS[cycle], "chop": VDD * chop[cycle], "swap": VDD * np.array(swaps)[cycle]}
    waves.update({f"sela{unit}": VDD * selects[unit][cycle] for unit in range(6)})
    return time, waves, state, chop


UNITS = [0, 1, 2, 3, 4, 5, 0, 1]
SWAPS = [0, 0, 0, 0, 0, 0, 1, 1]


def test_integrator_cycles_reads_state_bits_and_steering():
    time, waves, state, chop = cycle_waves(UNITS, SWAPS)
    read, bits, chops, states = measure.integrator_cycles(time, waves, 0.0, CYCLES * PERIOD, VDD, CYCLES)
    assert read == pytest.approx(state, abs=1e-12)
    assert list(bits) == list(BITS)
    assert list(chops) == list(chop)
    assert list(states) == [0, 1, 2, 3, 4, 5, 6, 7]


def test_integrator_cycles_fails_on_two_units_at_once():
    time, waves, _, _ = cycle_waves(UNITS, SWAPS)
    waves["sela3"] = np.full_like(time, VDD)
    with pytest.raises(measure.MeasureError, match="exactly one 1x unit"):
        measure.integrator_cycles(time, waves, 0.0, CYCLES * PERIOD, VDD, CYCLES)


def test_integrator_cycles_fails_on_a_level_between_the_rails():
    time, waves, _, _ = cycle_waves(UNITS, SWAPS)
    waves["chop"] = np.full_like(time, VDD / 2)
    with pytest.raises(measure.MeasureError, match="chop sits between the rails"):
        measure.integrator_cycles(time, waves, 0.0, CYCLES * PERIOD, VDD, CYCLES)


def test_integrator_cycles_fails_on_a_missing_cycle():
    time, waves, _, _ = cycle_waves(UNITS, SWAPS)
    with pytest.raises(measure.MeasureError, match="falling edges"):
        measure.integrator_cycles(time, waves, 0.0, CYCLES * PERIOD, VDD, CYCLES + 1)
