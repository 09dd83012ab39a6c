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
