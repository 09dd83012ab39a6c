#!/usr/bin/env python3
"""Fits T = f(X) once at the typical corner from a front-end temperature sweep; make fit commits it."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path.cwd()))

from benches.runner import REFERENCE, BenchError, environment, includes, simulate  # noqa: E402
from model import netlist, temperature  # noqa: E402

LOW, HIGH, STEP = -30, 120, 5
ORDER = 4


def sweep_deck(header, cells):
    return f"""ardtherm front end over temperature
{includes(header, cells)}
{REFERENCE}
.control
dc temp {LOW} {HIGH} {STEP}
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(vbe1) v(vbe2)
.endc
.end
"""


def main():
    header, cells, folder = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), Path(environment("SIGNOFF_DIR"))
    alpha = netlist.integrator(Path(cells).read_text(), "caps1").alpha
    simulate(folder, "sweep", sweep_deck(header, cells))
    table = np.loadtxt(folder / "sweep.txt", skiprows=1)
    expected = np.arange(LOW, HIGH + STEP / 2, STEP)
    if table.ndim != 2 or table.shape[1] != 3 or not np.allclose(table[:, 0], expected):
        raise BenchError("the temperature sweep did not cover every point")
    coefficients, residual = temperature.fit(table[:, 0], table[:, 1], table[:, 2], alpha, ORDER)
    result = {
        "generated_by": "make fit (benches/fit.py at the typical corner); do not edit",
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
