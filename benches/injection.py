#!/usr/bin/env python3
"""Drift of integrator 1 per cycle from the charge that its switches leave outside the OTA's choppers."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path.cwd()))

from benches import blocks  # noqa: E402
from benches import model as error_model  # noqa: E402
from benches.runner import ROOT, BenchError, environment, simulate  # noqa: E402
from model import loop, measure, netlist, temperature  # noqa: E402

PERIOD = 250e-9
RAMP = 5e-6
CLOCK = 8e-6
RESET_CYCLES = 12
RELEASE = 50e-9
READ = 100e-9
QUARTER = 4
SAVED = ["v(outp)", "v(outn)", "v(clk)", "v(chop)"]
MODEL_CYCLES = 32768
MODEL_STEP = 1.0


def schedule(quarter):
    """Chop level of each cycle after the reset release, and the cycle after which nothing is read.

    Cycle 0 holds the release, so readings start at cycle 1. chop is low for quarter increments, high
    for twice that and low again for quarter, and each change adds one increment that is left out.
    """
    if quarter < 1:
        raise BenchError(f"each chop state needs at least one cycle a quarter, not {quarter}")
    last = 4 * quarter + 3
    high_from, low_from = quarter + 2, 3 * quarter + 3
    levels = [int(high_from <= cycle < low_from) for cycle in range(last + 1)]
    return levels, high_from, low_from, last


def deck(header, cells, vdd, level, resistances, quarter):
    _, high_from, low_from, last = schedule(quarter)
    edge = [CLOCK + (RESET_CYCLES + cycle) * PERIOD for cycle in range(last + 1)]
    release = edge[0] + RELEASE
    rise, fall = edge[high_from] + 1e-9, edge[low_from] + 1e-9
    stop = edge[last] + READ + 20e-9
    return f"""ardtherm integrator 1 drift from charge injection outside the choppers
.include {header}
.include {cells}
.include {ROOT / "spice" / "integrator1.spice"}

* supply ramp, so the operating point is the trivial one at 0 V
vsupply ramp 0 pwl(0 0 {RAMP} {vdd})
rsupply ramp vdd 0.5
xbias vdd 0 ibo1 ibo2 vbp vbpc vcmi vcmo1 vcmo2 bias
xload2 ibo2 ibo2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

* VBE1 and VBE2 at one level, each through the front end's output resistance. bs is held low, so every
* cycle selects the dVBE packet, whose capacitors then move between equal levels and carry no charge,
* while t1, t2 and the cmfb drives switch as in a running conversion. The drift of the state is then the
* offset and the charge that the top-plate switches freeze.
vlevel level 0 pwl(0 0 {RAMP} {level})
rvbe1 level vbe1 {resistances[0]:.6g}
rvbe2 level vbe2 {resistances[1]:.6g}

* 4 MHz clock with 0.5 ns edges through 200 ohm
vclock clock_source 0 pulse(0 {vdd} {CLOCK} 0.5n 0.5n 124.5n {PERIOD})
rclock clock_source clk 200
xclk vdd 0 clk p1 p1e p2 p2e clkgen
xlogic vdd 0 p1 p1e p2 p2e bs rst chop t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n
+ q1 q1_n q2 q2_n cha cha_n chb chb_n lat swlogic
xint1 vdd 0 vbe1 vbe2 vcmi vcmo1 ibo1 outp outn
+ t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n q1 q1_n q2 q2_n cha cha_n chb chb_n integrator1

* integrator 2's switches, array and cmfb on the same drives, sampling integrator 1's crossed outputs,
* with their virtual grounds held at vcmi and their outputs at vcmo2 in place of OTA 2
x2sw vdd 0 vbe1 vbe2 vcmi bsp2 bsn2 bdp2 bdn2 tp2 tn2 vcmi vcmi vcmo2 vcmo2
+ t1 t2 sa sa_n sb sb_n sc sc_n sd sd_n rs rs_n bop2 bon2 outn outp q1 q1_n q2 q2_n sw2
x2caps bsp2 bsn2 bdp2 bdn2 bop2 bon2 tp2 tn2 vcmi vcmi vcmo2 vcmo2 0 caps2
x2cmfb vdd 0 vcmo2 vcmo2 vcmo2 vcmo2 vcmo2 q1 q1_n q2 q2_n cmfb

* rst rises with the supply and falls in phi1 of cycle 0. chop rises and falls 1 ns after a rising
* clock edge, as the controller drives it
vrst rst_source 0 pwl(0 0 {RAMP} {vdd} {release:.6g} {vdd} {release + 1e-9:.6g} 0)
rrst rst_source rst 200
crst rst 0 20f
vchop chop_source 0 pwl(0 0 {rise:.6g} 0 {rise + 1e-9:.6g} {vdd} {fall:.6g} {vdd} {fall + 1e-9:.6g} 0)
rchop chop_source chop 200
cchop chop 0 20f
vbs bs_source 0 0
rbs bs_source bs 200
cbs bs 0 20f

.control
set num_threads=1
save {" ".join(SAVED)}
tran 0.5n {stop:.6g} 0 5n
set wr_singlescale
set wr_vecnames
wrdata injection.txt {" ".join(SAVED)}
.endc
.end
"""


def readings(time, state, clock, chop, threshold, after, cycles, delay=READ):
    """The state delay after each of the first cycles rising clock edges that follow the time after, and
    the chop level (0 or 1) at the same instants."""
    edges = measure.rising_edges(time, clock, threshold)
    edges = edges[edges > after]
    if len(edges) < cycles:
        raise measure.MeasureError(f"expected {cycles} rising clock edges, saw {len(edges)}")
    at = edges[:cycles] + delay
    if at[-1] > time[-1]:
        raise measure.MeasureError("the run ends before the last reading")
    return measure.sample(time, state, at), (measure.sample(time, chop, at) > threshold).astype(int)


def drifts(values, levels):
    """Mean increment of the state per cycle in each chop level, from one reading a cycle.

    An increment whose two readings see different chop levels holds the chop change (the offset's own
    step at the output and the choppers' injection) and is left out.
    """
    values, levels = np.asarray(values, float), np.asarray(levels)
    if values.ndim != 1 or values.shape != levels.shape or len(values) < 3:
        raise measure.MeasureError("need one chop level for each of at least three readings")
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a reading is not finite")
    if not np.all((levels == 0) | (levels == 1)):
        raise measure.MeasureError("a chop level is neither 0 nor 1")
    steps = np.diff(values)
    held = levels[1:] == levels[:-1]
    found = []
    for level in (0, 1):
        chosen = steps[held & (levels[1:] == level)]
        if len(chosen) < 1:
            raise measure.MeasureError(f"no increment with chop held at {level}")
        found.append(float(chosen.mean()))
    return tuple(found)


def ratio(cells_text):
    """Integration over top-plate capacitance of one side of caps1, as drawn."""
    side = netlist.integrator(cells_text, "caps1")
    return side.integration / (side.vbe_sampling + side.dvbe_sampling)


def ideal_loop(cells_text, sweep, celsius_values, offset):
    """The loop with the drawn capacitors of both integrators, infinite gain, no kicks or noise, the
    front end's mean over its twelve states, and one OTA 1 offset v(vgp) - v(vgn) in both chop states."""
    first, second = (loop.Integrator.symmetric(netlist.integrator(cells_text, cell)) for cell in ("caps1", "caps2"))
    mean = {"temperatures": sweep["temperatures"],
            "vbe1": [np.mean(sweep["vbe1"], axis=0)], "vbe2": [np.mean(sweep["vbe2"], axis=0)]}
    frontend = error_model.frontend_on(mean, celsius_values, {})
    return loop.Modulator(first, second, frontend, offset_chop=(offset, offset), temperature=celsius_values)


def readings_after_trim(cells_text, sweep, offset, grid, cycles=MODEL_CYCLES):
    """Readings minus the die's temperature over the grid, after the one-point trim at 30 C, which is taken
    from the grid's own lane at 30 C."""
    trim_lane = np.nonzero(np.isclose(grid, temperature.TRIM_CELSIUS))[0]
    if len(trim_lane) != 1:
        raise BenchError(f"the grid must hold {temperature.TRIM_CELSIUS} C once")
    coefficients = temperature.load()
    means = temperature.mean_of(ideal_loop(cells_text, sweep, grid, offset).run(cycles)[0])
    trim = temperature.trim(means[trim_lane[0]], coefficients)
    return temperature.celsius(means, coefficients, trim) - grid


def smooth(grid, values, order=temperature.SMOOTH_ORDER):
    """The part of values that a polynomial over the grid follows."""
    scaled = (grid - grid.mean()) / (np.ptp(grid) / 2)
    return np.polyval(np.polyfit(scaled, values, order), scaled)


def offset_error(cells_text, sweep, offset, low=error_model.LOW, high=error_model.HIGH, step=MODEL_STEP,
                 cycles=MODEL_CYCLES):
    """Error that the offset alone adds to the reading over temperature, against the same loop without it.
    Each reading holds up to a few counts of quantization, which differs between the two loops, so the
    smooth part of the difference is taken."""
    grid = np.round(np.arange(low, high + step / 2, step), 3)
    added = readings_after_trim(cells_text, sweep, offset, grid, cycles) \
        - readings_after_trim(cells_text, sweep, 0.0, grid, cycles)
    return grid, smooth(grid, added)


def main(quarter):
    header, cells, folder = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), Path(environment("SIGNOFF_DIR"))
    vdd, celsius_value = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))
    text = Path(cells).read_text()

    sweep = blocks.frontend_states(header, cells, folder)
    impedance = blocks.frontend_impedance(header, cells, folder)
    level = float(np.mean(error_model.frontend_on(sweep, [celsius_value], {}).vbe1))

    levels, _, _, last = schedule(quarter)
    run_deck = deck(header, cells, vdd, level, (impedance["r_vbe1"], impedance["r_vbe2"]), quarter)
    _, transient_cpu = simulate(folder, "injection", run_deck)
    wave = measure.read_wrdata(folder / "injection.txt", SAVED)
    time = wave["time"]
    # the edge of cycle 0 lies half a period after this
    after = CLOCK + (RESET_CYCLES - 0.5) * PERIOD
    values, seen = readings(time, wave["v(outp)"] - wave["v(outn)"], wave["v(clk)"], wave["v(chop)"], vdd / 2,
                            after, last + 1)
    if list(seen[1:]) != levels[1:]:
        raise BenchError(f"chop read {''.join(map(str, seen))} at the readings, not {''.join(map(str, levels))}")
    drift0, drift1 = drifts(values[1:], seen[1:])
    residual = (drift0 + drift1) / 2
    residual_input = residual * ratio(text)

    grid, added = offset_error(text, sweep, -residual_input)
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "drift_chop0_uv": drift0 * 1e6,
        "drift_chop1_uv": drift1 * 1e6,
        "residual_uv": residual * 1e6,
        "residual_mv": residual_input * 1e3,
        "state_span_mv": float(np.ptp(values[1:]) * 1e3),
        "vbe_level_mv": level * 1e3,
        "offset_error_cold_c": float(added[0]),
        "offset_error_hot_c": float(added[-1]),
        "budget_offset_c": abs(temperature.worst(added)),
        "transient_cpu_s": transient_cpu,
        "cpu_s": sum(u.ru_utime + u.ru_stime for u in usage),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def quarter_cycles(arguments):
    """Cycles a quarter of the sequence from '--quarter N' (QUARTER when absent)."""
    if not arguments:
        return QUARTER
    if len(arguments) != 2 or arguments[0] != "--quarter" or not arguments[1].isdigit() or int(arguments[1]) < 1:
        raise BenchError("usage: injection.py [--quarter N], N at least 1")
    return int(arguments[1])


if __name__ == "__main__":
    try:
        main(quarter_cycles(sys.argv[1:]))
    except (BenchError, measure.MeasureError, netlist.NetlistError, OSError, ValueError) as error:
        print(f"injection: {error}", file=sys.stderr)
        sys.exit(1)
