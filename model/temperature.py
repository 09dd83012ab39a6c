"""Reading of a bitstream mean as temperature: X = 1/mu - 1 = VBE1 / (alpha dVBE), T = f(X)."""

import json
from pathlib import Path

import numpy as np

FIT = Path(__file__).with_name("temperature_fit.json")


def ratio(mu):
    if not 0 < mu < 1:
        raise ValueError(f"mu must lie between 0 and 1, not {mu}")
    return 1.0 / mu - 1.0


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
    """Temperature of a bitstream mean, with a constant trim on X."""
    return float(np.polyval(coefficients, ratio(mu) + trim))
