#!/usr/bin/env python3
"""Whole ardtherm conversion on transistors, with ardtherm_ctrl in the loop through d_cosim."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path.cwd()))

from benches import model as error_model  # noqa: E402
from benches.runner import ROOT, BenchError, environment, printed, simulate  # noqa: E402
from layout import merge_fingers  # noqa: E402
from model import loop, measure, netlist, packets, temperature  # noqa: E402

LENGTH_CODES = range(0, 5)
PERIOD = 250e-9
RAMP = 10e-6
CLOCK = 16e-6
START = 20e-6
COUNT_BITS = 16
# width factors on one half of the first OTA's input pair and of both current-source pairs, each worth
# about +5 mV of input offset at tt (14.6 mV together, flipping sign with chop), so that only a working
# chopper keeps mu_error in its limit. Devices are found by model, gate and channel nets, because an
# extracted OTA names its fingers apart.
OFFSET_DEVICES = [
    ("sg13_lv_pmos", "ga", {"sa", "tail"}, 1.107),
    ("sg13_lv_nmos", "vbn", {"sa", "vss"}, 0.9667),
    ("sg13_lv_pmos", "cmc", {"pa", "vdd"}, 1.10),
]
SAVED = ["v(xdut.vbe1)", "v(xdut.vbe2)", "v(xdut.p1e)", "v(xdut.p2e)", "v(bs)", "v(rst)", "v(done)", "i(vsupply)",
         "v(xdut.x1p)", "v(xdut.x1n)", "v(chop)", "v(swap)", *(f"v(sela{unit})" for unit in range(6))]
WAVES = {"outp": "v(xdut.x1p)", "outn": "v(xdut.x1n)", "p1e": "v(xdut.p1e)", "p2e": "v(xdut.p2e)", "bs": "v(bs)",
         "chop": "v(chop)", "swap": "v(swap)", **{f"sela{unit}": f"v(sela{unit})" for unit in range(6)}}
SELECTS = ["swap", *(f"sel{group}{unit}" for group in "ab" for unit in reversed(range(6)))]


MERGED = ("ota", "sw1")


def merged_cells(cells_text, folder):
    """The bench's own copy of the netlist with the parallel fingers of the drawn OTA and sw1 merged, so
    that the deck does not hold every finger as a PSP instance of its own. A schematic netlist has one
    device per multi-finger transistor already and is copied as it is."""
    text = cells_text
    for cell in MERGED:
        block = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", text)
        if not block:
            raise BenchError(f"the netlist has no .subckt {cell}")
        if not re.search(r"(?im)^x\S*\s.*\bad=", block[0]):
            continue
        try:
            lines, _, _ = merge_fingers.merge(block[0])
        except merge_fingers.MergeError as error:
            raise BenchError(f"{cell}: {error}") from None
        text = text[:block.start()] + "\n".join(lines) + text[block.end():]
    path = folder / "cells_merged.spice"
    path.write_text(text)
    return path, text


def offset_levels(cells_text, folder, name="offset_levels"):
    """The bench's own copies of the first OTA, integrator 1 and the top level, with the OTA skewed."""
    ota = re.search(r"(?ims)^\.subckt\s+ota\s.*?^\.ends\b[^\n]*", cells_text)
    if not ota:
        raise BenchError("the netlist has no .subckt ota")
    text = re.sub(r"(?im)^(\.subckt\s+)ota\b", r"\1ota_offset", ota[0])
    text = re.sub(r"(?im)^(\.ends\s+)ota\b", r"\1ota_offset", text)
    lines = text.split("\n")
    for model, gate, channel, factor in OFFSET_DEVICES:
        found = 0
        for index, line in enumerate(lines):
            words = line.split()
            if len(words) < 6 or words[5].lower() != model or words[2].lower() != gate:
                continue
            if {words[1].lower(), words[3].lower()} != channel:
                continue
            width = re.search(r"(?i)\bw=(\S+)", line)
            if not width:
                raise BenchError(f"the ota device {words[0]} has no width")
            lines[index] = line.replace(width[0], f"w={netlist.value(width[1]) * factor:.6g}")
            found += 1
        if not found:
            raise BenchError(f"the ota has no {model} with gate {gate} between {' and '.join(sorted(channel))}")
    text = "\n".join(lines)
    integrator = (ROOT / "spice" / "integrator1.spice").read_text()
    integrator = re.sub(r"(?m) ota$", " ota_offset", integrator)
    top = (ROOT / "spice" / "ardtherm.spice").read_text()
    if integrator.count("ota_offset") != 1 or top.count(" integrator1") != 1:
        raise BenchError("spice/integrator1.spice or spice/ardtherm.spice no longer has the expected form")
    path = folder / f"{name}.spice"
    path.write_text("\n".join([text, integrator, top]))
    return path


def sensor_deck(header, cells, vdd, controller, levels, length):
    # start at START + 0.1 us, two reset clocks, then the counted clocks; done follows the last edge
    stop = START + ((256 << length) + 6) * PERIOD
    code = [vdd * (length >> bit & 1) for bit in (2, 1, 0)]
    bits = " ".join(f"c{bit}" for bit in reversed(range(COUNT_BITS)))
    outputs = " ".join(f"a{bit}" for bit in reversed(range(COUNT_BITS)))
    steering = " ".join(f"d{name}" for name in SELECTS)
    drives = " ".join(f"{name}_drive" for name in SELECTS)
    wires = "\n".join(f"r{name} {name}_drive {name} 200\nc{name} {name} 0 20f" for name in SELECTS)
    ports = " ".join(f"sel{group}{unit}" for group in "ab" for unit in range(6))
    return f"""ardtherm sensor run
.include {header}
.include {cells}
.include {ROOT / "spice" / "reference.spice"}
.include {ROOT / "spice" / "integrator2.spice"}
.include {levels}

* supply ramp through the source's own impedance
vsupply ramp 0 pwl(0 0 {RAMP} {vdd})
rsupply ramp vdd 0.5

* 4 MHz clock with 0.5 ns edges through 200 ohm, started once the supply is up
vclock clock_source 0 pulse(0 {vdd} {CLOCK} 0.5n 0.5n 124.5n {PERIOD})
rclock clock_source clk 200

xdut vdd 0 clk rst chop swap {ports} bs phi1e ardtherm
* phi1e reaches the controller through a wire of its own
cphi1e phi1e 0 20f

* controller stimulus: reset asserted at 10 ns, because the controller acts on rst_n only at an event and a
* low from t = 0 is none, then released; one start; the length code on len
vrstn rstn_level 0 pwl(0 {vdd} 10n {vdd} 11n 0 {START - 3e-6} 0 {START - 3e-6 + 1e-9} {vdd})
vstart start_level 0 pwl(0 0 {START + 0.1e-6} 0 {START + 0.1e-6 + 1e-9} {vdd} {START + 0.4e-6} {vdd} {START + 0.4e-6 + 1e-9} 0)
vlen2 len2_level 0 {code[0]}
vlen1 len1_level 0 {code[1]}
vlen0 len0_level 0 {code[2]}

abridge_in [clk rstn_level start_level len2_level len1_level len0_level bs phi1e]
+ [dclk drstn dstart dlen2 dlen1 dlen0 dbs dphi1e] to_digital
.model to_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2}
actrl [dclk drstn dstart dlen2 dlen1 dlen0 dbs dphi1e] [drst dchop {steering} {bits} ddone] controller
.model controller d_cosim simulation="ivlng" sim_args=["{controller}"]
abridge_out [drst dchop {steering} {bits} ddone] [rst_drive chop_drive {drives} {outputs} done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* controller outputs reach the macro through a wire
rrst rst_drive rst 200
rchop chop_drive chop 200
crst rst 0 20f
cchop chop 0 20f
{wires}

* d_cosim brings XSPICE event nodes, and with them ngspice holds trtol at 1, so every clock edge takes
* about twice the timepoints of a plain deck. A looser trtol or charge tolerance is faster, but then at
* some edge of clkgen or swlogic the Newton iteration of the PSP MOS devices (which have no voltage
* limiting) runs away to kilovolts until their junction model returns NaN, so the run keeps trtol at 1,
* the default chgtol and the configured reltol. At reltol 3e-4 the fast_hot run stopped that way at 61 us.

.control
save {" ".join(SAVED)} {" ".join(f"v(a{bit})" for bit in range(COUNT_BITS))}
tran 5n {stop} 0 5n
set wr_singlescale
set wr_vecnames
wrdata sensor.txt {" ".join(SAVED)}
let last = length(time) - 1
{chr(10).join(f'let bit{bit} = v(a{bit})[last]' for bit in range(COUNT_BITS))}
echo "count_levels {" ".join(f'$&bit{bit}' for bit in range(COUNT_BITS))}"
.endc
.end
"""


def psp_instances(deck, header):
    """PSP MOS instances that the deck runs, through every netlist it includes but the kit's."""
    files = [line.split(None, 1)[1].strip() for line in deck.splitlines() if line.lower().startswith(".include ")]
    texts = [Path(name).read_text() for name in files if name != str(header)]
    return netlist.psp_instances(texts, deck.split(".control")[0])


def model_count(header, cells, folder, levels, celsius_value, cycles):
    """Count of the error model over the same conversion, its parameters from block runs at this corner
    and temperature: the front end in each of its twelve states on the controller's schedule, the
    bench's own skewed copy of the first OTA, no noise."""
    parameters = error_model.run_blocks(header, cells, folder, [celsius_value], ota="ota_offset",
                                        ota_levels=levels, noise=False)
    frontend = error_model.frontend_on(parameters["frontend"], [celsius_value], parameters["impedance"])
    modulator = error_model.modulator(parameters, frontend, celsius_value)
    bits, _ = modulator.run(cycles)
    return int(bits.sum()), modulator


def packet_figures(wave, start, stop, vdd, cycles, modulator):
    """Integrator 1's packets and chop offsets fitted from the run, against the model's for the same
    bits and front-end states, each packet the mean of its two chop states, in uV of differential state.
    The first cycle is left out because the bit before it, which sets its kicks, falls in the reset."""
    waves = {name: wave[vector] for name, vector in WAVES.items()}
    state, every_bit, chop, states = measure.integrator_cycles(wave["time"], waves, start, stop, vdd, cycles)
    bits, chop, states = every_bit[1:-1], chop[1:-1], states[1:-1]
    model_packets, model_offsets, model_leak = loop.first_packets(modulator, bits, states, before=every_bit[0])
    residual = sum(model_offsets) / 2
    fitted = packets.fit(state[1:], bits, chop, residual=residual)
    taken, inverted = bits.astype(bool), chop.astype(bool)
    model_vbe, model_dvbe = (np.mean([model_packets[kind & (inverted == level)].mean() for level in (False, True)])
                             for kind in (taken, ~taken))
    micro = 1e6
    return {
        "packet_vbe_uv": fitted.vbe * micro,
        "packet_vbe_model_uv": model_vbe * micro,
        "packet_vbe_diff_uv": (fitted.vbe - model_vbe) * micro,
        "packet_dvbe_uv": fitted.dvbe * micro,
        "packet_dvbe_model_uv": model_dvbe * micro,
        "packet_dvbe_diff_uv": (fitted.dvbe - model_dvbe) * micro,
        "chop_offset0_uv": fitted.offset_chop0 * micro,
        "chop_offset1_uv": fitted.offset_chop1 * micro,
        "chop_offset0_model_uv": model_offsets[0] * micro,
        "chop_offset1_model_uv": model_offsets[1] * micro,
        "chop_offset_ratio": fitted.offset_chop0 / fitted.offset_chop1,
        "chop_offset_model_ratio": (fitted.offset_chop0 - fitted.offset_chop1) / (model_offsets[0] - model_offsets[1]),
        "chop_packet_uv": fitted.chop_packet * micro,
        "leak_ppm": fitted.leak * micro,
        "leak_model_ppm": model_leak * micro,
        "packet_fit_rms_uv": fitted.rms * micro,
        "packet_cycles": fitted.cycles,
    }


def main(length):
    cycles = 256 << length
    header, cells, folder = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    controller = ROOT / "build" / "ardtherm_ctrl.vvp"
    if not controller.is_file():
        raise BenchError(f"{controller} is missing; run make first")
    text = Path(cells).read_text()
    first = netlist.integrator(text, "caps1")

    levels = offset_levels(text, folder)
    merged, merged_text = merged_cells(text, folder)
    deck = sensor_deck(header, merged, vdd, controller, offset_levels(merged_text, folder, "offset_levels_merged"),
                       length)
    instances = psp_instances(deck, header)
    log, cpu = simulate(folder, "sensor", deck)
    count = measure.count_from_levels(printed(log, "count_levels", COUNT_BITS), vdd)
    wave = measure.read_wrdata(folder / "sensor.txt", SAVED)
    time = wave["time"]
    start = measure.falling_edges(time, wave["v(rst)"], vdd / 2)
    finish = measure.rising_edges(time, wave["v(done)"], vdd / 2)
    if len(start) != 1 or len(finish) != 1 or finish[0] <= start[0]:
        raise BenchError(f"expected one conversion, saw {len(start)} rst releases and {len(finish)} done edges")
    mu_ref, vbe1, vbe2 = measure.reference_mu(
        time, wave["v(xdut.vbe1)"], wave["v(xdut.vbe2)"], wave["v(xdut.p1e)"], wave["v(xdut.p2e)"], wave["v(bs)"],
        start[0], finish[0], first.alpha, vdd / 2, cycles)
    idd = -measure.mean_over(time, wave["i(vsupply)"], start[0], finish[0])

    counted, modulator = model_count(header, cells, folder, levels, float(environment("SIGNOFF_TEMP")), cycles)
    static_vbe1, static_vbe2 = modulator.frontend.vbe1[0].mean(), modulator.frontend.vbe2[0].mean()

    mu = count / cycles
    figures = {
        "count": count,
        "mu": mu,
        "mu_ref": mu_ref,
        "mu_static": loop.ideal_mu(static_vbe1, static_vbe2, first.alpha),
        "mu_error": abs(mu - mu_ref),
        "temp_c": temperature.celsius(mu, temperature.load()),
        "vbe1_mv": vbe1 * 1e3,
        "dvbe_mv": (vbe2 - vbe1) * 1e3,
        "alpha": first.alpha,
        "idd_ua": idd * 1e6,
        "mu_model": counted / cycles,
        "mu_diff": abs(counted - count) / cycles,
        **packet_figures(wave, start[0], finish[0], vdd, cycles, modulator),
        "cpu_s": cpu,
        "psp_instances": instances,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def length_code(arguments):
    """The conversion's len code from '--len N' (0 when absent): 256 << N clocks."""
    if not arguments:
        return 0
    if len(arguments) != 2 or arguments[0] != "--len" or not arguments[1].isdigit() \
            or int(arguments[1]) not in LENGTH_CODES:
        raise BenchError(f"usage: sensor.py [--len N], N from {LENGTH_CODES[0]} to {LENGTH_CODES[-1]}")
    return int(arguments[1])


if __name__ == "__main__":
    try:
        main(length_code(sys.argv[1:]))
    except (BenchError, measure.MeasureError, netlist.NetlistError, OSError, ValueError) as error:
        print(f"sensor: {error}", file=sys.stderr)
        sys.exit(1)
