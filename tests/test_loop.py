import numpy as np
import pytest

from model.loop import Integrator, Loop, ideal_mu

FIRST = Integrator(vbe_sampling=1, dvbe_sampling=12, integration=5)
SECOND = Integrator(vbe_sampling=1, dvbe_sampling=12, integration=5, output_sampling=2)


@pytest.mark.parametrize("mu", [0.1, 0.3, 0.5, 0.54, 0.9])
def test_bitstream_mean_matches_a_known_mu(mu):
    # VBE1 = alpha dVBE (1 - mu) / mu gives exactly this mu
    dvbe = 0.05
    vbe1 = 12 * dvbe * (1 - mu) / mu
    assert ideal_mu(vbe1, vbe1 + dvbe, 12) == pytest.approx(mu)
    bits = Loop(FIRST, SECOND).run(vbe1, vbe1 + dvbe, 2048)
    assert set(np.unique(bits)) <= {0, 1}
    assert bits.mean() == pytest.approx(mu, abs=2 / 2048)


def test_short_conversion_stays_within_a_few_counts():
    for vbe1 in (0.55, 0.65, 0.75):
        dvbe = 0.06
        bits = Loop(FIRST, SECOND).run(vbe1, vbe1 + dvbe, 256)
        assert abs(bits.sum() - 256 * ideal_mu(vbe1, vbe1 + dvbe, 12)) <= 2


def test_vbe_packet_is_positive_and_dvbe_negative():
    assert FIRST.packet(True, 0.7, 0.75) == pytest.approx(2 * 0.7 / 5)
    assert FIRST.packet(False, 0.7, 0.75) == pytest.approx(-2 * 12 * 0.05 / 5)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        Loop(FIRST, SECOND).run(0.75, 0.7, 256)
    with pytest.raises(ValueError):
        Loop(FIRST, SECOND).run(0.7, 0.75, 0)
    with pytest.raises(ValueError):
        Loop(FIRST, FIRST).run(0.7, 0.75, 256)
    with pytest.raises(ValueError):
        Integrator(vbe_sampling=0, dvbe_sampling=12, integration=5)
