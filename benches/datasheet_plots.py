#!/usr/bin/env python3
"""Draws the datasheet's transfer and error plots from the model runs that `make datasheet-plots` leaves."""

import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = {"tt": "tt, 1.2 V", "slow_cold": "slow_cold (ss, 1.08 V, wcs)", "fast_hot": "fast_hot (ff, 1.32 V, bcs)"}
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
# 2 C of the 0.1 C grid: a mean over about five quantization steps of a 2048-clock reading
WINDOW = 21


def read(folder):
    path = folder / "errors.csv"
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        columns = {name: [float(row[name]) for row in rows] for name in ("celsius", "mu_2048", "error_2048_c", "error_512_c")}
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"datasheet_plots: can't read {path}: {error}")
    if len(rows) < 100:
        raise SystemExit(f"datasheet_plots: {path} holds only {len(rows)} temperatures")
    return columns


def runs(folder):
    """Every model run of each corner, its die without mismatch first."""
    found = {}
    for corner in CORNERS:
        samples = sorted(folder.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
        nominal = folder / corner
        if not nominal.is_dir() or len(samples) < 8:
            raise SystemExit(f"datasheet_plots: {corner} lacks its run without mismatch or its 8 samples in {folder}")
        found[corner] = [nominal, *samples]
    return found


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: datasheet_plots.py RUNS_FOLDER OUTPUT.png")
    found = runs(Path(sys.argv[1]))
    figure, (transfer, errors) = plt.subplots(1, 2, figsize=(10, 4))
    spread = []
    for corner, folders in found.items():
        for index, folder in enumerate(folders):
            data = read(folder)
            label = CORNERS[corner] if index == 0 else None
            width, alpha = (1.5, 1.0) if index == 0 else (0.6, 0.5)
            if index == 0:
                transfer.plot(data["celsius"], data["mu_2048"], color=COLOURS[corner], label=label)
            smooth = np.convolve(data["error_2048_c"], np.ones(WINDOW) / WINDOW, mode="valid")
            middle = np.asarray(data["celsius"])[WINDOW // 2:len(data["celsius"]) - WINDOW // 2]
            errors.plot(middle, smooth, color=COLOURS[corner], linewidth=width, alpha=alpha, label=label)
            spread.append(np.max(np.abs(data["error_2048_c"])))
    transfer.set_xlabel("die temperature (C)")
    transfer.set_ylabel("bitstream mean over 2048 clocks")
    transfer.set_title("Transfer, die without mismatch (model)", fontsize=10)
    transfer.grid(True, alpha=0.3)
    transfer.legend(fontsize=8)
    errors.axhline(2.0, color="black", linestyle="--", linewidth=0.8)
    errors.axhline(-2.0, color="black", linestyle="--", linewidth=0.8)
    errors.set_xlabel("die temperature (C)")
    errors.set_ylabel("error after the trim at 30 C, 2 C running mean (C)")
    errors.set_title(f"Error, 9 dies a corner (model); single readings up to {max(spread):.2f} C", fontsize=10)
    errors.grid(True, alpha=0.3)
    errors.legend(fontsize=8)
    figure.tight_layout()
    output = Path(sys.argv[2])
    figure.savefig(output, dpi=110)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
