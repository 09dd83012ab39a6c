import numpy as np
import pytest

from model import packets

VBE_PACKET = 0.262
DVBE_PACKET = -0.201
RESIDUAL = 40e-6
HALF = 38e-3
LEAK = -4.3e-3
CYCLES = 256


def bitstream(cycles, mu=0.43):
    """A first-order loop's bits, so that both packets and a bounded state come out."""
    bits, level = [], 0.0
    for _ in range(cycles):
        bit = level < 0
        bits.append(int(bit))
        level += (1 - mu) if bit else -mu
    return np.array(bits)


def sequence(vbe=VBE_PACKET, dvbe=DVBE_PACKET, half=HALF, residual=RESIDUAL, noise=0.0, seed=7, inversion=0.0,
             chop_packet=0.0):
    """State of an integrator with known packets, chop offsets r +- d and leak, chop inverted at mid-run
    with a one-off step in the increment that spans the inversion."""
    bits = bitstream(CYCLES)
    chop = (np.arange(CYCLES) >= CYCLES // 2).astype(int)
    generator = np.random.default_rng(seed)
    state = [0.01]
    for bit, level in zip(bits, chop):
        step = vbe * bit + dvbe * (1 - bit) + residual + half * (1 - 2 * level) + LEAK * state[-1]
        step += inversion * (len(state) == CYCLES // 2) + chop_packet * (1 - 2 * level) * (2 * bit - 1)
        state.append(state[-1] + step + generator.normal(0.0, noise))
    return np.array(state), bits, chop


def test_fit_reads_back_known_packets_offsets_and_leak():
    state, bits, chop = sequence()
    result = packets.fit(state, bits, chop, residual=RESIDUAL)
    assert result.vbe == pytest.approx(VBE_PACKET, abs=1e-9)
    assert result.dvbe == pytest.approx(DVBE_PACKET, abs=1e-9)
    assert result.offset_chop0 == pytest.approx(RESIDUAL + HALF, abs=1e-9)
    assert result.offset_chop1 == pytest.approx(RESIDUAL - HALF, abs=1e-9)
    assert result.leak == pytest.approx(LEAK, abs=1e-9)
    assert result.offsets_opposite
    # the increment that spans the inversion is left out
    assert result.cycles == CYCLES - 1


def test_fit_sees_a_packet_error_of_a_tenth_of_a_percent_through_noise():
    # 20 uV rms of noise a cycle, about what the transient's tolerances leave
    state, bits, chop = sequence(noise=20e-6)
    nominal = packets.fit(state, bits, chop, residual=RESIDUAL)
    state, bits, chop = sequence(vbe=VBE_PACKET * 1.001, noise=20e-6)
    raised = packets.fit(state, bits, chop, residual=RESIDUAL)
    assert abs(nominal.vbe - VBE_PACKET) < 0.2e-3 * VBE_PACKET
    assert raised.vbe - nominal.vbe == pytest.approx(1e-3 * VBE_PACKET, rel=0.2)
    assert raised.dvbe == pytest.approx(nominal.dvbe, abs=0.2e-3 * abs(DVBE_PACKET))


def test_packets_that_follow_the_chop_state_average_over_both():
    # 0.9 mV more VBE packet and 0.9 mV less dVBE packet in chop state 0, with unequal cycle counts
    state, bits, chop = sequence(chop_packet=0.9e-3)
    result = packets.fit(state, bits, chop, residual=RESIDUAL)
    assert result.vbe == pytest.approx(VBE_PACKET, abs=1e-9)
    assert result.dvbe == pytest.approx(DVBE_PACKET, abs=1e-9)
    assert result.chop_packet == pytest.approx(0.9e-3, abs=1e-9)
    assert result.offset_chop0 == pytest.approx(RESIDUAL + HALF, abs=1e-9)


def test_the_step_of_the_inversion_is_left_out():
    state, bits, chop = sequence(inversion=5e-3)
    result = packets.fit(state, bits, chop, residual=RESIDUAL)
    assert result.vbe == pytest.approx(VBE_PACKET, abs=1e-9)
    assert result.dvbe == pytest.approx(DVBE_PACKET, abs=1e-9)
    assert result.rms < 1e-9


def test_a_chopper_that_does_not_invert_leaves_offsets_of_one_sign():
    state, bits, chop = sequence(half=0.0, residual=38e-3)
    result = packets.fit(state, bits, chop, residual=38e-3)
    assert not result.offsets_opposite
    assert result.offset_chop0 == pytest.approx(result.offset_chop1, abs=1e-9)


def test_swapped_chop_labels_swap_the_offsets():
    state, bits, chop = sequence()
    result = packets.fit(state, bits, 1 - chop, residual=RESIDUAL)
    assert result.offset_chop0 == pytest.approx(RESIDUAL - HALF, abs=1e-9)
    assert result.offset_chop1 == pytest.approx(RESIDUAL + HALF, abs=1e-9)


def test_a_wrong_residual_moves_both_packets_by_its_error():
    state, bits, chop = sequence()
    result = packets.fit(state, bits, chop, residual=RESIDUAL + 100e-6)
    assert result.vbe == pytest.approx(VBE_PACKET - 100e-6, abs=1e-9)
    assert result.dvbe == pytest.approx(DVBE_PACKET - 100e-6, abs=1e-9)


def test_a_missing_state_fails():
    state, bits, chop = sequence()
    with pytest.raises(packets.FitError, match="one state more"):
        packets.fit(state[:-1], bits, chop)


def test_a_garbled_state_fails():
    state, bits, chop = sequence()
    state[100] = np.nan
    with pytest.raises(packets.FitError, match="nan"):
        packets.fit(state, bits, chop)


def test_bits_other_than_zero_and_one_fail():
    state, bits, chop = sequence()
    bits[3] = 2
    with pytest.raises(packets.FitError, match="only 0 and 1"):
        packets.fit(state, bits, chop)


def test_a_run_with_one_kind_of_packet_fails():
    state, bits, chop = sequence()
    with pytest.raises(packets.FitError, match="0 dVBE packets in chop state 0"):
        packets.fit(state, np.ones_like(bits), chop)


def test_a_run_in_one_chop_state_fails():
    state, bits, chop = sequence()
    with pytest.raises(packets.FitError, match="0 VBE packets in chop state 1"):
        packets.fit(state, bits, np.zeros_like(chop))
