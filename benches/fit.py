#!/usr/bin/env python3
"""Fits T = f(X) once at the typical corner from the model's front-end sweep; make fit commits it."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path.cwd()))

from benches import blocks  # noqa: E402
from benches.runner import BenchError, environment  # noqa: E402
from model import netlist, temperature  # noqa: E402

LOW, HIGH, STEP = -30, 120, 5
ORDER = 4


def main():
    header, cells, folder = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), Path(environment("SIGNOFF_DIR"))
    alpha = netlist.integrator(Path(cells).read_text(), "caps1").alpha
    temperatures = list(range(LOW, HIGH + 1, STEP))
    sweep = blocks.frontend_states(header, cells, folder, temperatures)

    # the element matching reads the mean of the twelve steering states
    vbe1, vbe2 = np.mean(sweep["vbe1"], axis=0), np.mean(sweep["vbe2"], axis=0)
    coefficients, residual = temperature.fit(temperatures, vbe1, vbe2, alpha, ORDER)
    result = {
        "generated_by": "make fit (benches/fit.py at the typical corner); do not edit",
        "frontend": "frontend_matched with sw1 and sw2 attached, mean of its twelve steering states",
        "alpha": alpha,
        "range_c": [LOW, HIGH],
        "coefficients": [float(value) for value in coefficients],
        "residual_c": residual,
    }
    (folder / "temperature_fit.json").write_text(json.dumps(result, indent=2) + "\n")
    print(f"fit_residual_c = {residual:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, netlist.NetlistError, OSError, ValueError) as error:
        print(f"fit: {error}", file=sys.stderr)
        sys.exit(1)
