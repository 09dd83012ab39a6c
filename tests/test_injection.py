from pathlib import Path

import numpy as np
import pytest

from benches import blocks, injection
from benches.runner import BenchError
from model.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 250e-9
VDD = 1.2


def sequence(first, second, step=5e-3, quarter=4):
    """Readings of a state that rises by first per cycle with chop low and by second with chop high, and
    jumps by step at every chop change, on the bench's own chop schedule."""
    levels, _, _, _ = injection.schedule(quarter)
    values = [0.0]
    for previous, level in zip(levels, levels[1:]):
        values.append(values[-1] + (second if level else first) + (step if level != previous else 0.0))
    return np.array(values), np.array(levels)


def test_schedule_is_abba():
    levels, high_from, low_from, last = injection.schedule(4)
    assert levels == [0] * 6 + [1] * 9 + [0] * 5
    assert (high_from, low_from, last) == (6, 15, 19)


def test_drifts_leave_out_the_chop_changes():
    values, levels = sequence(300e-6, -250e-6)
    assert injection.drifts(values, levels) == pytest.approx((300e-6, -250e-6), abs=1e-12)


def test_drifts_follow_the_chop_level():
    values, levels = sequence(300e-6, -250e-6)
    assert injection.drifts(values, 1 - levels) == pytest.approx((-250e-6, 300e-6), abs=1e-12)


def test_drifts_reject_a_missing_state_or_a_garbled_reading():
    values, levels = sequence(1e-4, -1e-4)
    with pytest.raises(MeasureError, match="chop held at 1"):
        injection.drifts(values, np.zeros_like(levels))
    values[7] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        injection.drifts(values, levels)
    with pytest.raises(MeasureError, match="one chop level"):
        injection.drifts(values[:5], levels)
    with pytest.raises(MeasureError, match="neither 0 nor 1"):
        injection.drifts(np.zeros(5), np.array([0, 0, 2, 1, 1]))


def clocked(cycles=6):
    """A 4 MHz clock from 1 us, a state that steps by 1 mV at every falling edge and a chop that rises
    1 ns after the fourth rising edge."""
    time = np.arange(0, 1e-6 + cycles * PERIOD, 0.1e-9)
    inside = np.mod(time - 1e-6, PERIOD)
    clock = np.where((time >= 1e-6) & (inside < PERIOD / 2), VDD, 0.0)
    state = 1e-3 * np.floor((time - 1e-6 - PERIOD / 2) / PERIOD + 1).clip(0)
    chop = np.where(time > 1e-6 + 3 * PERIOD + 1e-9, VDD, 0.0)
    return time, state, clock, chop


def test_readings_sit_in_phi1_after_each_rising_edge():
    time, state, clock, chop = clocked()
    values, levels = injection.readings(time, state, clock, chop, VDD / 2, 0.9e-6, 5)
    assert values == pytest.approx([0.0, 1e-3, 2e-3, 3e-3, 4e-3], abs=1e-9)
    assert list(levels) == [0, 0, 0, 1, 1]


def test_readings_need_every_cycle():
    time, state, clock, chop = clocked()
    with pytest.raises(MeasureError, match="expected 9 rising clock edges"):
        injection.readings(time, state, clock, chop, VDD / 2, 0.9e-6, 9)


def test_quarter_argument():
    assert injection.quarter_cycles([]) == injection.QUARTER
    assert injection.quarter_cycles(["--quarter", "8"]) == 8
    for wrong in (["--quarter"], ["--quarter", "0"], ["--quarter", "x"], ["8"]):
        with pytest.raises(BenchError):
            injection.quarter_cycles(wrong)


def test_deck_holds_integrator_2_on_the_drives():
    text = injection.deck("h", "c", 1.2, 0.67, (5e3, 1.5e3), 4)
    assert "cload" not in text and "bop2 bon2 outn outp q1 q1_n q2 q2_n sw2" in text
    assert "rvbe1 level vbe1 5000" in text and "rvbe2 level vbe2 1500" in text


def test_ratio_of_the_drawn_caps1():
    text = (CASES / "injection_caps.spice").read_text()
    assert injection.ratio(text) == pytest.approx(5 / 13)


def frontend():
    log = (CASES / "blocks_frontend_states.log").read_text()
    return blocks.parse_frontend_states(log, [-20, 110], blocks.STATES)


def test_offset_error_matches_the_budget_and_its_sign():
    # the error budget books 0.55 C for 0.22 mV; an offset that raises the output state reads warmer at 110 C
    text = (CASES / "injection_caps.spice").read_text()
    grid, added = injection.offset_error(text, frontend(), -0.22e-3, step=5.0, cycles=8192)
    assert grid[0] == -20 and grid[-1] == 110
    assert 0.4 < added[-1] < 0.7
    assert -0.4 < added[0] < -0.1
    _, none = injection.offset_error(text, frontend(), 0.0, step=5.0, cycles=2048)
    assert np.all(none == 0)
