import numpy as np
import pytest

from benches import model
from benches.runner import BenchError
from model import temperature
from model.loop import Integrator, Side, ideal_mu

SIDE = {"vbe_sampling": 38e-15, "dvbe_sampling": 456e-15, "integration": 190e-15, "output_sampling": 0.0,
        "top_parasitic": 60e-15, "integration_parasitic": 10e-15, "bottom_parasitic_vbe": 4e-15,
        "bottom_parasitic_dvbe": 40e-15, "bottom_parasitic_output": 0.0}


def test_gain_curve_takes_the_lower_gain_of_either_run_in_either_order():
    chop0 = {"output": [-0.4, 0.0, 0.4], "gain": [2000.0, 2500.0, 1800.0]}
    chop1 = {"output": [-0.4, 0.0, 0.4], "gain": [1900.0, 2600.0, 1850.0]}
    for first, second in ((chop0, chop1), (chop1, chop0)):
        curve = model.gain_curve(first, second)
        assert curve(-0.4) == pytest.approx(1900.0)
        assert curve(0.0) == pytest.approx(2500.0)
        assert curve(0.4) == pytest.approx(1800.0)


def test_gain_curve_with_unpaired_levels_fails():
    with pytest.raises(BenchError):
        model.gain_curve({"output": [0.0, 0.4], "gain": [2500.0]})
    with pytest.raises(BenchError):
        model.gain_curve({"output": [0.0], "gain": [float("nan")]})


def test_integrator_reads_both_sides_and_fails_on_a_missing_one():
    curve = {"output": [0.0], "gain": [2500.0]}
    negative = dict(SIDE, dvbe_sampling=460e-15)
    integrator = model.integrator({"p": SIDE, "n": negative}, curve)
    assert integrator.alpha == pytest.approx((456 + 460) / (2 * 38))
    assert integrator.positive.vbe_bottom_parasitic == pytest.approx(4e-15)
    with pytest.raises(BenchError):
        model.integrator({"p": SIDE}, curve)
    with pytest.raises(BenchError):
        model.integrator({"p": SIDE, "n": {k: v for k, v in SIDE.items() if k != "top_parasitic"}}, curve)


def test_frontend_is_interpolated_inside_the_sweep_only():
    temperatures = list(range(-20, 111, 10))
    kelvin = np.array(temperatures) + 273.15
    vbe1 = np.tile(1.2 - 0.002 * kelvin, (12, 1))
    vbe2 = vbe1 + 8.617e-5 * kelvin * np.log(5)
    sweep = {"temperatures": temperatures, "vbe1": vbe1.tolist(), "vbe2": vbe2.tolist()}
    impedance = {"r_vbe1": 5e3, "r_vbe2": 1.5e3, "c_vbe1": 1e-12, "c_vbe2": 1e-12}
    frontend = model.frontend_on(sweep, [27.0, 33.3], impedance)
    assert frontend.vbe1.shape == (2, 12)
    assert frontend.vbe1[1, 0] == pytest.approx(1.2 - 0.002 * 306.45, abs=1e-9)
    assert frontend.vbe2[1, 5] - frontend.vbe1[1, 5] == pytest.approx(8.617e-5 * 306.45 * np.log(5), rel=1e-6)
    with pytest.raises(BenchError):
        model.frontend_on(sweep, [115.0], impedance)
    with pytest.raises(BenchError):
        model.frontend_on(dict(sweep, vbe2=vbe2[:, :-1].tolist()), [27.0], impedance)


CAPACITORS = {"p": SIDE, "n": SIDE}
SECOND = dict(SIDE, vbe_sampling=19e-15, dvbe_sampling=228e-15, integration=95e-15, output_sampling=38e-15)


def sweep_of(states, spread=0.0):
    temperatures = list(range(-20, 111, 10))
    kelvin = np.array(temperatures) + 273.15
    vbe1 = np.tile(1.2 - 0.0018 * kelvin, (states, 1))
    scale = 1 + spread * np.cos(np.arange(states))[:, None]
    vbe2 = vbe1 + scale * 8.617e-5 * kelvin * np.log(5)
    return {"temperatures": temperatures, "vbe1": vbe1.tolist(), "vbe2": vbe2.tolist()}


def test_matching_residue_is_zero_for_twelve_equal_states_and_small_for_a_spread():
    grid = np.round(np.arange(-20.0, 110.05, 1.0), 1)
    parameters = {"frontend": sweep_of(12), "caps1": CAPACITORS, "caps2": {"p": SECOND, "n": SECOND}}
    worst, _ = model.matching_residue(parameters, grid)
    assert abs(worst) < 1e-10
    worst, at = model.matching_residue(dict(parameters, frontend=sweep_of(12, 0.02)), grid)
    assert 0 < abs(worst) < 0.02
    assert -20 <= at <= 110


def test_matching_residue_fails_on_missing_or_garbled_states():
    grid = np.array([27.0])
    parameters = {"caps1": CAPACITORS, "caps2": {"p": SECOND, "n": SECOND}}
    with pytest.raises(ValueError, match="12 steering states"):
        model.matching_residue(dict(parameters, frontend=sweep_of(1)), grid)
    with pytest.raises(ValueError):
        model.matching_residue(dict(parameters, frontend=sweep_of(11)), grid)
    ragged = sweep_of(12)
    ragged["vbe2"][3] = ragged["vbe2"][3][:-1]
    with pytest.raises(BenchError, match="ragged"):
        model.matching_residue(dict(parameters, frontend=ragged), grid)
    missing = {key: value for key, value in sweep_of(12).items() if key != "vbe2"}
    with pytest.raises(BenchError, match="no temperatures"):
        model.matching_residue(dict(parameters, frontend=missing), grid)
    with pytest.raises(BenchError):
        model.matching_residue({"frontend": sweep_of(12), "caps1": CAPACITORS, "caps2": {"p": SECOND}}, grid)


def budget_parameters(offsets=(0.0, 0.0), negative=None):
    flat = {"output": [0.0], "gain": [1e9]}
    return {
        "frontend": sweep_of(12),
        "impedance": {"r_vbe1": 1.0, "r_vbe2": 1.0, "c_vbe1": 1e-12, "c_vbe2": 1e-12},
        "caps1": {"p": SIDE, "n": negative or SIDE},
        "caps2": {"p": SECOND, "n": SECOND},
        "gain1": [flat, flat],
        "gain2": [flat],
        "offset": {"offset_chop0": offsets[0], "offset_chop1": offsets[1]},
        "noise": {"output_noise_rms": 0.0},
    }


DRAWN = (Integrator.symmetric(Side(38.0, 456.0, 190.0)),
         Integrator.symmetric(Side(19.0, 228.0, 95.0, output_sampling=38.0)))
BUDGET_GRID = np.round(np.arange(-20.0, 110.05, 2.0), 1)


def synthetic_fit():
    sweep = sweep_of(1)
    coefficients, _ = temperature.fit(sweep["temperatures"], sweep["vbe1"][0], sweep["vbe2"][0], 12.0, 4)
    return coefficients


def test_budget_reads_a_known_offset_and_alpha_error():
    # the block run's v(inn) - v(inp) of -0.5 and +0.3 mV leaves +0.1 mV in the loop, taken as
    # (Ct_P + Ct_N) / (4 Cv) times that on the dVBE packet, Ct = 38 + 456 + 60 fF and 0.912 fF more on N
    negative = dict(SIDE, dvbe_sampling=456e-15 * 1.002)
    coefficients = synthetic_fit()
    parameters = budget_parameters((-0.5e-3, 0.3e-3), negative)
    frontend = model.frontend_on(parameters["frontend"], BUDGET_GRID, {})
    vbe1, dvbe = frontend.vbe1[:, 0], frontend.vbe2[:, 0] - frontend.vbe1[:, 0]
    at = int(np.flatnonzero(BUDGET_GRID == 30.0)[0])
    alpha = (456 + 456 * 1.002) / 76
    ideal = ideal_mu(vbe1, vbe1 + dvbe, 12.0)
    sample = ideal_mu(vbe1, vbe1 + dvbe, alpha)
    shifted = (alpha * dvbe + (2 * 554 + 0.912) / 152 * 1e-4) / (vbe1 + alpha * dvbe)

    entries = model.budget(parameters, DRAWN, BUDGET_GRID, shifted[at] + 1e-3, coefficients)
    expected_capacitors = temperature.contribution(sample, sample[at], ideal, ideal[at], coefficients)
    expected_offset = temperature.contribution(shifted, shifted[at], sample, sample[at], coefficients)
    assert expected_capacitors < -0.05
    assert expected_offset < -0.1
    assert entries["capacitors"] == pytest.approx(expected_capacitors, abs=1e-6)
    assert entries["offset"] == pytest.approx(expected_offset, abs=1e-6)
    assert abs(entries["matching"]) < 1e-6
    assert abs(entries["gain"]) < 1e-4
    assert abs(entries["curvature"]) < 0.05
    late = temperature.celsius(shifted, coefficients, temperature.trim(shifted[at] + 1e-3, coefficients))
    exact = temperature.celsius(shifted, coefficients, temperature.trim(shifted[at], coefficients))
    expected_trim = temperature.worst(late - exact)
    assert entries["trim"] == pytest.approx(expected_trim, abs=1e-4)
    assert 0 < abs(entries["quantization"]) < 0.4


def test_budget_fails_without_the_trim_temperature_or_on_a_garbled_sweep():
    parameters = budget_parameters()
    with pytest.raises(BenchError, match="trim temperature"):
        model.budget(parameters, DRAWN, BUDGET_GRID + 1.0, 0.44, synthetic_fit())
    ragged = sweep_of(12)
    ragged["vbe1"][2] = ragged["vbe1"][2][:-1]
    with pytest.raises(BenchError):
        model.budget(dict(parameters, frontend=ragged), DRAWN, BUDGET_GRID, 0.44, synthetic_fit())
