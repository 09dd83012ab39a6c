import numpy as np
import pytest

from model import temperature
from model.loop import ideal_mu


def test_ratio_inverts_mu():
    assert temperature.ratio(0.5) == pytest.approx(1.0)
    assert temperature.ratio(0.25) == pytest.approx(3.0)
    for bad in (0.0, 1.0, -0.1, 1.5):
        with pytest.raises(ValueError):
            temperature.ratio(bad)


def test_fit_recovers_a_known_polynomial():
    # a synthetic PTAT front end: dVBE = (k/q) T ln 5, VBE1 falling 2 mV/K
    kelvin = np.arange(243.15, 393.16, 5.0)
    dvbe = 8.617e-5 * kelvin * np.log(5)
    vbe1 = 1.20 - 0.002 * kelvin
    celsius = kelvin - 273.15
    coefficients, residual = temperature.fit(celsius, vbe1, vbe1 + dvbe, 12.0, 4)
    assert residual < 0.05
    mu = ideal_mu(vbe1[10], vbe1[10] + dvbe[10], 12.0)
    assert temperature.celsius(mu, coefficients) == pytest.approx(celsius[10], abs=0.05)


def test_trim_moves_the_reading_in_the_sense_of_x():
    coefficients = np.array([-100.0, 200.0])
    assert temperature.celsius(0.5, coefficients) == pytest.approx(100.0)
    assert temperature.celsius(0.5, coefficients, trim=0.01) == pytest.approx(99.0)


def test_committed_fit_reads():
    coefficients = temperature.load()
    assert len(coefficients) >= 2
    # mu of about 0.45 lies inside the fitted range
    assert -40 < temperature.celsius(0.45, coefficients) < 130


def test_fit_file_without_polynomial_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text('{"coefficients": []}')
    with pytest.raises(ValueError):
        temperature.load(path)


def test_bitstreams_of_known_mean_read_their_ratio():
    third = np.tile([1, 0, 0], 700)[:2048]
    half = np.tile([1, 0], 1024)
    means = temperature.mean_of(np.vstack([third, half]))
    assert means[0] == pytest.approx(683 / 2048)
    assert means[1] == pytest.approx(0.5)
    assert temperature.ratio(means[1]) == pytest.approx(1.0)
    for bad in ([[0, 2, 1]], [[]], [[0.5, 1]]):
        with pytest.raises(ValueError):
            temperature.mean_of(bad)


def test_trim_removes_a_known_offset_on_x():
    # f(X) = 100 - 50 X reads 30 C at X = 1.4; a die whose X is 0.02 high there needs a trim of -0.02
    coefficients = np.array([-50.0, 100.0])
    assert temperature.ratio_at(30.0, coefficients) == pytest.approx(1.4)
    mu = 1 / (1.42 + 1)
    trim = temperature.trim(mu, coefficients)
    assert trim == pytest.approx(-0.02)
    assert temperature.celsius(mu, coefficients, trim) == pytest.approx(30.0)
    # the same die at 50 C (X = 1.0, read 0.02 high) reads right once trimmed, 1 C low without
    mu_hot = 1 / (1.02 + 1)
    assert temperature.celsius(mu_hot, coefficients, trim) == pytest.approx(50.0)
    assert temperature.celsius(mu_hot, coefficients) == pytest.approx(49.0)


def test_trim_outside_the_span_fails():
    with pytest.raises(ValueError):
        temperature.ratio_at(500.0, np.array([-50.0, 100.0]))


def test_worst_keeps_sign_in_either_order():
    assert temperature.worst([-3.0, 2.0]) == -3.0
    assert temperature.worst([2.0, -3.0]) == -3.0
    assert temperature.worst([3.0, -2.0]) == 3.0
    assert temperature.worst([-2.0, 3.0]) == 3.0
    for bad in ([], [1.0, np.nan]):
        with pytest.raises(ValueError):
            temperature.worst(bad)


def test_resolution_takes_the_smooth_part_out():
    celsius_values = np.linspace(-20, 110, 261)
    smooth = 0.3 + 0.01 * celsius_values - 2e-5 * celsius_values ** 2
    ripple = 0.1 * np.sqrt(2) * np.sin(celsius_values * 17.3)
    assert temperature.resolution(celsius_values, smooth + ripple) == pytest.approx(0.1, rel=0.05)
    assert temperature.resolution(celsius_values, smooth) < 1e-6
    with pytest.raises(ValueError):
        temperature.resolution(celsius_values[:10], smooth[:10])


# f(X) = 400 - 200 X, so X = (400 - T) / 200 reads T exactly
LINE = np.array([-200.0, 400.0])
GRID = np.linspace(-20.0, 110.0, 131)
AT = 50


def mean_at(ratios):
    return 1 / (np.asarray(ratios) + 1)


def test_contribution_of_a_known_alpha_error_after_the_trim():
    ratios = (400 - GRID) / 200
    reference = mean_at(ratios)
    assert GRID[AT] == 30.0
    # X / (1 + e) with the trim at 30 C reads T - (e / (1 + e)) (T - 30), worst at 110 C
    for error in (1e-3, -1e-3):
        mu = mean_at(ratios / (1 + error))
        expected = -error / (1 + error) * 80
        assert temperature.contribution(mu, mu[AT], reference, reference[AT], LINE) == pytest.approx(expected, abs=1e-9)


def test_contribution_against_the_true_temperature():
    ratios = (400 - GRID) / 200
    assert abs(temperature.contribution(mean_at(ratios), mean_at(ratios)[AT], GRID, None, LINE)) < 1e-9
    # a bow of 0.1 C at 110 C is left as it is; one at 30 C is trimmed away
    bowed = ratios - 0.1 / 200 * ((GRID - 30) / 80) ** 2
    assert temperature.contribution(mean_at(bowed), mean_at(bowed)[AT], GRID, None, LINE) == pytest.approx(0.1)


def test_contribution_of_garbled_input_fails():
    mu = mean_at((400 - GRID) / 200)
    with pytest.raises(ValueError):
        temperature.contribution(mu, mu[AT], mu[:-1], mu[AT], LINE)
    with pytest.raises(ValueError):
        temperature.contribution(np.where(GRID > 100, np.nan, mu), mu[AT], mu, mu[AT], LINE)
    with pytest.raises(ValueError):
        temperature.contribution(mu, 1.2, mu, mu[AT], LINE)
