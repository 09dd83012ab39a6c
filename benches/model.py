#!/usr/bin/env python3
"""Temperature error and resolution of ardtherm from its error model, with parameters from block runs."""

import csv
import dataclasses
import os
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(Path.cwd()))

from benches import blocks  # noqa: E402
from benches.runner import BenchError, environment  # noqa: E402
from model import loop, netlist, temperature  # noqa: E402

CYCLES = 2048
SHORT_CYCLES = 512
TRIM_CYCLES = 32768
LOW, HIGH, STEP = -20.0, 110.0, 0.1
SIDE_KEYS = {
    "vbe_sampling": "vbe_sampling",
    "dvbe_sampling": "dvbe_sampling",
    "integration": "integration",
    "output_sampling": "output_sampling",
    "top_parasitic": "top_parasitic",
    "integration_parasitic": "integration_parasitic",
    "vbe_bottom_parasitic": "bottom_parasitic_vbe",
    "dvbe_bottom_parasitic": "bottom_parasitic_dvbe",
}


def sides(capacitances):
    """Both Sides of an integrator from its capacitor run."""
    found = []
    for side in ("p", "n"):
        values = capacitances.get(side)
        if not isinstance(values, dict) or any(key not in values for key in SIDE_KEYS.values()):
            raise BenchError(f"the capacitor run gave no complete side {side}")
        found.append(loop.Side(**{field: values[key] for field, key in SIDE_KEYS.items()}))
    return found


def integrator(capacitances, *gains):
    """An Integrator from the capacitances of both sides and the gain runs of its OTA."""
    return loop.Integrator(*sides(capacitances), gain_curve(*gains))


def gain_curve(*curves):
    """The lowest gain at each output level over the given runs, as a Gain."""
    outputs = np.concatenate([np.asarray(curve["output"], float) for curve in curves])
    gains = np.concatenate([np.asarray(curve["gain"], float) for curve in curves])
    if not curves or outputs.shape != gains.shape or not np.all(np.isfinite(outputs)) or not np.all(np.isfinite(gains)):
        raise BenchError("a gain run gave levels and gains that do not pair up")
    levels = np.unique(np.round(outputs, 3))
    lowest = [gains[np.round(outputs, 3) == level].min() for level in levels]
    return loop.Gain(tuple(levels), tuple(lowest))


def frontend_on(sweep, celsius_values, impedance):
    """VBE1 and VBE2 of every state on a temperature grid, by cubic splines through the block run."""
    if any(key not in sweep for key in ("temperatures", "vbe1", "vbe2")):
        raise BenchError("the front-end sweep gave no temperatures, VBE1 or VBE2")
    try:
        temperatures = np.asarray(sweep["temperatures"], float)
        vbe1, vbe2 = np.asarray(sweep["vbe1"], float), np.asarray(sweep["vbe2"], float)
    except (TypeError, ValueError):
        raise BenchError("the front-end sweep holds ragged or non-numeric VBE arrays") from None
    if vbe1.shape != vbe2.shape or vbe1.ndim != 2 or vbe1.shape[1] != len(temperatures):
        raise BenchError(f"the front-end sweep gave VBE arrays of shape {vbe1.shape} and {vbe2.shape}")
    celsius_values = np.atleast_1d(np.asarray(celsius_values, float))
    if len(temperatures) > 1 and (celsius_values.min() < temperatures.min() or celsius_values.max() > temperatures.max()):
        raise BenchError("the front-end sweep does not cover the temperatures asked for")
    if len(temperatures) == 1:
        low, step = np.repeat(vbe1, len(celsius_values), axis=1), np.repeat(vbe2 - vbe1, len(celsius_values), axis=1)
    else:
        low = CubicSpline(temperatures, vbe1, axis=1)(celsius_values)
        step = CubicSpline(temperatures, vbe2 - vbe1, axis=1)(celsius_values)
    return loop.FrontEnd(low.T, (low + step).T, **impedance)


def noise_run(header, cells, folder, frontend):
    """Noise of integrator 1 with the front end's state 0 at the run's temperature as ideal sources. With
    the front end itself in that deck the operating point at slow_cold was lost on some dies."""
    levels = frontend_on(frontend, [float(environment("SIGNOFF_TEMP"))], {})
    return blocks.integrator_noise(header, cells, folder, float(levels.vbe1[0, 0]), float(levels.vbe2[0, 0]))


def run_blocks(header, cells, folder, temperatures=blocks.TEMPERATURES, ota="ota", ota_levels=None, noise=True):
    """Every block run of this corner and sample. The sensor bench asks for the front end at one
    temperature, its own copy of the first OTA and no noise, because its transient is noiseless."""
    frontend = blocks.frontend_states(header, cells, folder, temperatures)
    return {
        "frontend": frontend,
        "impedance": blocks.frontend_impedance(header, cells, folder),
        "caps1": blocks.capacitors(header, cells, folder, "caps1"),
        "caps2": blocks.capacitors(header, cells, folder, "caps2"),
        "gain1": [blocks.ota_gain(header, cells, folder, "vcmo1", chop) for chop in (0, 1)],
        # integrator 2 holds its chopper in state 0
        "gain2": [blocks.ota_gain(header, cells, folder, "vcmo2", 0)],
        "offset": blocks.ota_offset(header, cells, folder, subckt=ota, extra_include=ota_levels),
        "noise": noise_run(header, cells, folder, frontend) if noise else {"output_noise_rms": 0.0},
    }


def modulator(parameters, frontend, celsius_values):
    offset = parameters["offset"]
    return loop.Modulator(
        first=integrator(parameters["caps1"], *parameters["gain1"]),
        second=integrator(parameters["caps2"], *parameters["gain2"]),
        frontend=frontend,
        # the block run gives v(inn) - v(inp) at zero output; the loop takes v(vgp) - v(vgn)
        offset_chop=(-offset["offset_chop0"], -offset["offset_chop1"]),
        output_noise=parameters["noise"]["output_noise_rms"],
        temperature=celsius_values,
    )


def conversions(parameters, seed):
    """Readings after the trim over the temperature grid, for 2048 and 512 clocks, and the trim."""
    coefficients = temperature.load()
    grid = np.round(np.arange(LOW, HIGH + STEP / 2, STEP), 1)
    impedance = parameters["impedance"]

    trimming = modulator(parameters, frontend_on(parameters["frontend"], [temperature.TRIM_CELSIUS], impedance),
                         np.array([temperature.TRIM_CELSIUS]))
    trim_bits, _ = trimming.run(TRIM_CYCLES, seed=seed)
    trim = temperature.trim(trim_bits.mean(), coefficients)

    sensor = modulator(parameters, frontend_on(parameters["frontend"], grid, impedance), grid)
    readings, means = {}, {}
    for cycles, offset in ((CYCLES, 1), (SHORT_CYCLES, 2)):
        bits, _ = sensor.run(cycles, seed=seed + offset)
        means[cycles] = temperature.mean_of(bits)
        readings[cycles] = temperature.celsius(means[cycles], coefficients, trim) - grid
    return grid, readings, means[CYCLES], trim, trim_bits.mean()


def matching_residue(parameters, grid):
    """Worst relative X error of the element matching over the temperature grid and where it falls."""
    frontend = frontend_on(parameters["frontend"], grid, {})
    first, second = (loop.Integrator(*sides(parameters[name])) for name in ("caps1", "caps2"))
    residue = loop.matching_residue(first, second, frontend, CYCLES)
    worst = temperature.worst(residue)
    return worst * 100, float(grid[np.argmax(np.abs(residue))])


def mean_of_states(frontend):
    """The front end's mean of its steering states as a front end of one state, with its impedance."""
    return dataclasses.replace(frontend, vbe1=frontend.vbe1.mean(axis=1, keepdims=True),
                               vbe2=frontend.vbe2.mean(axis=1, keepdims=True))


def drawn_integrators(cells_text):
    """Integrators 1 and 2 as drawn: both sides alike, from the cap_cmim areas, with no parasitics."""
    return tuple(loop.Integrator.symmetric(netlist.integrator(cells_text, cell)) for cell in ("caps1", "caps2"))


def budget(parameters, drawn, grid, trim_mu, coefficients):
    """Each entry of the temperature error budget in C, worst over the grid after the one-point trim.

    One error source at a time is turned on in an otherwise ideal loop, and its reading is taken against
    the reference loop's, each with its own trim at 30 C. Every loop is noiseless and read by its
    balance, the mean with integrator 1's end state added back (Modulator.balance), so a 2048-clock run
    on the 0.1 C grid reads each entry without the count's quantization. The entries and their loops:

        curvature     ideal loop (drawn alpha, infinite gain, no offset, no kicks) on the twelve states'
                      mean, against the true temperature
        matching      per-state values on the controller's schedule, drawn capacitors, against the
                      ideal loop; its trim from a 32768-clock run at 30 C, as the trim conversion
        capacitors    the sample's capacitors of both integrators against the ideal loop; their
                      parasitics act only through finite gain and the kicks, so this is their ratios
        offset        OTA 1's offsets in both chop states on the sample's capacitors, against the same
                      loop without them
        gain          the OTA gain curves of both integrators and the front end's settling kicks on the
                      sample's capacitors, against the same loop without them
        trim          the whole loop read with the trim of trim_mu (the 32768-clock trim with noise)
                      against the trim of its balance over 32768 clocks without noise
        quantization  the whole loop's 2048-clock count without noise against its balance, both with
                      that exact trim

    The offset and gain entries keep the sample's capacitors, because an offset or a finite gain acts
    through the parasitics of the top-plate and summing nodes, which the drawn capacitors lack.
    """
    at = np.flatnonzero(np.isclose(grid, temperature.TRIM_CELSIUS))
    if len(at) != 1:
        raise BenchError(f"the grid holds the trim temperature {len(at)} times, not once")
    at = int(at[0])
    states = frontend_on(parameters["frontend"], grid, parameters["impedance"])
    unkicked = loop.FrontEnd(states.vbe1, states.vbe2)
    mean = mean_of_states(states)
    unkicked_mean = mean_of_states(unkicked)
    first, second = (loop.Integrator(*sides(parameters[name])) for name in ("caps1", "caps2"))
    offset = parameters["offset"]

    def balance(first, second, frontend, offset_chop=(0.0, 0.0), cycles=CYCLES):
        return loop.Modulator(first, second, frontend, offset_chop=offset_chop).balance(cycles)[0]

    def against(mu, reference, trim_mu=None):
        return temperature.contribution(mu, mu[at] if trim_mu is None else trim_mu, reference, reference[at],
                                        coefficients)

    # ideal loop on the states' mean
    ideal = loop.ideal_mu(mean.vbe1[:, 0], mean.vbe2[:, 0], drawn[0].alpha)
    entries = {"curvature": temperature.contribution(ideal, ideal[at], grid, None, coefficients)}

    # element matching
    matched = balance(*drawn, unkicked)
    matched_trim = balance(*drawn, loop.FrontEnd(unkicked.vbe1[at], unkicked.vbe2[at]), cycles=TRIM_CYCLES)
    entries["matching"] = against(matched, ideal, matched_trim[0])

    # capacitors, offset, gain and kicks
    sample = balance(first, second, unkicked_mean)
    entries["capacitors"] = against(sample, ideal)
    shifted = balance(first, second, unkicked_mean, (-offset["offset_chop0"], -offset["offset_chop1"]))
    entries["offset"] = against(shifted, sample)
    gained = balance(integrator(parameters["caps1"], *parameters["gain1"]),
                     integrator(parameters["caps2"], *parameters["gain2"]), mean)
    entries["gain"] = against(gained, sample)

    # trim and reading of the whole loop
    whole, bits = modulator(parameters, states, grid).balance(CYCLES)
    trimming = modulator(parameters, frontend_on(parameters["frontend"], [temperature.TRIM_CELSIUS],
                                                 parameters["impedance"]), np.array([temperature.TRIM_CELSIUS]))
    exact_mu = trimming.balance(TRIM_CYCLES)[0][0]
    entries["trim"] = temperature.contribution(whole, trim_mu, whole, exact_mu, coefficients)
    entries["quantization"] = temperature.contribution(bits.mean(axis=1), exact_mu, whole, exact_mu, coefficients)
    return entries


def main():
    header, cells, folder = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), Path(environment("SIGNOFF_DIR"))
    seed = 1000 * int(os.environ.get("SIGNOFF_SEED") or 0)

    parameters = run_blocks(header, cells, folder)
    grid, readings, means, trim, trim_mu = conversions(parameters, seed)
    errors, short_errors = readings[CYCLES], readings[SHORT_CYCLES]
    worst = temperature.worst(errors)
    residue_pct, residue_at = matching_residue(parameters, grid)
    drawn = drawn_integrators(Path(cells).read_text())
    entries = budget(parameters, drawn, grid, trim_mu, temperature.load())

    with open(folder / "errors.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["celsius", "mu_2048", "error_2048_c", "error_512_c"])
        writer.writerows(zip(grid, means, np.round(errors, 5), np.round(short_errors, 5)))

    first = integrator(parameters["caps1"], *parameters["gain1"])
    frontend = parameters["frontend"]
    dvbe = np.asarray(frontend["vbe2"]) - np.asarray(frontend["vbe1"])
    mu = loop.ideal_mu(np.asarray(frontend["vbe1"]), np.asarray(frontend["vbe2"]), first.alpha)
    offset = parameters["offset"]
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "temp_error_c": abs(worst),
        "temp_error_signed_c": worst,
        "temp_error_at_c": float(grid[np.argmax(np.abs(errors))]),
        "resolution_c": temperature.resolution(grid, errors),
        "resolution_128us_c": temperature.resolution(grid, short_errors),
        "temp_error_128us_c": float(np.max(np.abs(short_errors))),
        "residue_x_pct": residue_pct,
        "residue_x_at_c": residue_at,
        "trim_x": trim,
        "trim_mu": trim_mu,
        "mu_cold": float(mu[:, 0].mean()),
        "mu_hot": float(mu[:, -1].mean()),
        "alpha_1": first.alpha,
        "dvbe_state_spread_pct": float(np.max(np.ptp(dvbe, axis=0) / dvbe.mean(axis=0)) * 100),
        "gain1_db": float(20 * np.log10(first.gain(0.0))),
        "offset_chop0_mv": offset["offset_chop0"] * 1e3,
        "offset_chop1_mv": offset["offset_chop1"] * 1e3,
        "residual_offset_mv": (offset["offset_chop0"] + offset["offset_chop1"]) / 2 * 1e3,
        "noise_per_cycle_uv": float(np.max(modulator(parameters, frontend_on(frontend, grid, parameters["impedance"]),
                                                     grid).sampling_noise()) * 1e6),
        **{f"budget_{name}_c": abs(value) for name, value in entries.items()},
        "budget_sum_c": sum(abs(value) for value in entries.values()),
        "cpu_s": sum(u.ru_utime + u.ru_stime for u in usage),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
