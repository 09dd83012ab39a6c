"""Reading of a bitstream mean as temperature, and the figures of the accuracy rows.

    mu = count / N,   X = 1/mu - 1 = VBE1 / (alpha dVBE),   T = f(X + trim)

f is a polynomial fitted once at the typical corner. The trim is a constant offset on X, found from
one conversion of 32768 clocks at 30 C so that f reads 30 C there. The error of a reading is
T - T_die, and the resolution is the rms of what is left of the error once its smooth part over
temperature (a polynomial) is taken out: quantization and noise.
"""

import json
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

FIT = Path(__file__).with_name("temperature_fit.json")
TRIM_CELSIUS = 30.0
SMOOTH_ORDER = 6


def mean_of(bits):
    """Bitstream mean of each row of 0 and 1."""
    bits = np.atleast_2d(np.asarray(bits))
    if bits.shape[1] < 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a bitstream holds only 0 and 1, at least one bit")
    return bits.mean(axis=1)


def ratio(mu):
    values = np.asarray(mu, float)
    if not np.all((values > 0) & (values < 1)):
        raise ValueError(f"mu must lie between 0 and 1, not {mu}")
    return 1.0 / values - 1.0


def fit(temperatures, vbe1, vbe2, alpha, order=3):
    """Polynomial T(X) through a front-end temperature sweep, highest power first."""
    x = np.asarray(vbe1) / (alpha * (np.asarray(vbe2) - np.asarray(vbe1)))
    coefficients = np.polyfit(x, temperatures, order)
    residual = np.asarray(temperatures) - np.polyval(coefficients, x)
    return coefficients, float(np.max(np.abs(residual)))


def load(path=FIT):
    data = json.loads(Path(path).read_text())
    coefficients = data.get("coefficients")
    if not isinstance(coefficients, list) or len(coefficients) < 2:
        raise ValueError(f"{path} holds no polynomial")
    return np.array(coefficients, dtype=float)


def celsius(mu, coefficients, trim=0.0):
    """Temperature of a bitstream mean (or an array of them), with a constant trim on X."""
    reading = np.polyval(coefficients, ratio(mu) + trim)
    return float(reading) if np.ndim(reading) == 0 else reading


def ratio_at(celsius_value, coefficients, low=0.5, high=3.0):
    """The X that f reads as the given temperature, where f crosses it exactly once between low and high
    (mu from 0.25 to 0.67, wider than the sensor spans)."""
    def residual(x):
        return np.polyval(coefficients, x) - celsius_value
    grid = np.linspace(low, high, 501)
    values = residual(grid)
    exact = np.nonzero(values == 0)[0]
    crossings = np.nonzero(values[:-1] * values[1:] < 0)[0]
    if len(exact) + len(crossings) != 1:
        raise ValueError(f"f(X) crosses {celsius_value} C {len(exact) + len(crossings)} times for X from {low} "
                         f"to {high}, not once")
    if len(exact):
        return float(grid[exact[0]])
    return brentq(residual, grid[crossings[0]], grid[crossings[0] + 1], xtol=1e-12)


def trim(mu_at_trim, coefficients, celsius_value=TRIM_CELSIUS):
    """Offset on X that makes a die whose mean at the trim temperature is mu_at_trim read it."""
    return ratio_at(celsius_value, coefficients) - float(ratio(mu_at_trim))


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, float).ravel()
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("no finite errors to take the worst of")
    return float(errors[np.argmax(np.abs(errors))])


def resolution(celsius_values, errors, order=SMOOTH_ORDER):
    """rms of the errors about their smooth part over temperature."""
    celsius_values, errors = np.asarray(celsius_values, float), np.asarray(errors, float)
    if celsius_values.shape != errors.shape or errors.ndim != 1 or len(errors) <= 4 * order:
        raise ValueError(f"need more than {4 * order} errors, one a temperature")
    if not np.all(np.isfinite(errors)):
        raise ValueError("an error is not finite")
    scaled = (celsius_values - celsius_values.mean()) / (np.ptp(celsius_values) / 2)
    smooth = np.polyval(np.polyfit(scaled, errors, order), scaled)
    return float(np.sqrt(np.mean((errors - smooth) ** 2)))


def contribution(mu, mu_at_trim, reference, reference_at_trim, coefficients):
    """Worst reading of a loop with one error source against the reference loop's, each with its own
    one-point trim: f(X + trim) - f(X_ref + trim_ref), with its sign. reference may be the true
    temperatures themselves (reference_at_trim None), which reads the error of the loop alone."""
    mu = np.asarray(mu, float)
    readings = celsius(mu, coefficients, trim(mu_at_trim, coefficients))
    if reference_at_trim is None:
        against = np.asarray(reference, float)
    else:
        against = celsius(np.asarray(reference, float), coefficients, trim(reference_at_trim, coefficients))
    if np.shape(readings) != np.shape(against):
        raise ValueError(f"need one reference a reading, got {np.shape(against)} against {np.shape(readings)}")
    return worst(np.asarray(readings) - against)
