#!/usr/bin/env python3
"""Short block runs that give the error model its parameters at one corner and mismatch sample."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd()))

from benches.runner import ROOT, BenchError, environment, includes, simulate  # noqa: E402
from model import netlist  # noqa: E402

TEMPERATURES = list(range(-20, 111, 10))
STATES = 12
TARGETS = [-0.4, -0.2, 0.0, 0.2, 0.4]
SETTINGS = "set num_threads=1\nset width=100000\nset numdgt=10"
BOLTZMANN_OVER_Q = 8.617333e-5

# cpu seconds of every ngspice run, by function
cpu = {}


def values(log, name, count):
    """The numbers of the one line 'name = value' or 'name = ( value value ... )' that ngspice printed."""
    lines = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", log)
    if len(lines) != 1:
        raise BenchError(f"ngspice printed {len(lines)} '{name}' lines, not one")
    words = lines[0].strip()
    if words.startswith("("):
        if not words.endswith(")"):
            raise BenchError(f"the '{name}' line is cut: {words[:60]!r}")
        words = words[1:-1]
    words = words.split()
    if len(words) != count:
        raise BenchError(f"the '{name}' line has {len(words)} numbers, not {count}")
    try:
        numbers = [float(word) for word in words]
    except ValueError:
        raise BenchError(f"the '{name}' line is garbled: {lines[0][:60]!r}") from None
    if not all(math.isfinite(number) for number in numbers):
        raise BenchError(f"the '{name}' line holds a nan or an infinity")
    return numbers


def value(log, name):
    return values(log, name, 1)[0]


def elements(path, names):
    """The lines of the named elements of a deck, with their continuation lines, in the deck's order."""
    chosen, found, keep = [], set(), False
    for line in (ROOT / path).read_text().splitlines():
        if line.startswith("+"):
            if keep:
                chosen.append(line)
            continue
        words = line.split()
        keep = bool(words) and words[0].lower() in names
        if keep:
            chosen.append(line)
            found.add(words[0].lower())
    missing = sorted(set(names) - found)
    if missing:
        raise BenchError(f"{path} has no {', '.join(missing)}")
    return "\n".join(chosen)


def circuit(path):
    """A deck's netlist without its title, includes, control block and .end."""
    lines = (ROOT / path).read_text().split(".control")[0].splitlines()[1:]
    return "\n".join(line for line in lines if not line.lower().startswith((".include", ".end")))


def replace(text, pattern, new, count=1):
    """re.sub that fails unless the pattern matched exactly count times."""
    result, found = re.subn(pattern, new, text, flags=re.M)
    if found != count:
        raise BenchError(f"expected {count} match of {pattern!r} in the reused deck, found {found}")
    return result


def source(text, name, level):
    return replace(text, rf"^({name} \S+ \S+) .*$", rf"\g<1> {level}")


def deck(title, header, cells, netlist_text, control, extra=None):
    if extra is None:
        files = includes(header, cells)
    else:
        files = "\n".join(f".include {path}" for path in [header, cells, *extra])
    return f"{title}\n{files}\n\n{netlist_text}\n\n.control\n{SETTINGS}\n{control}\n.endc\n.end\n"


def run(folder, name, text):
    log, seconds = simulate(Path(folder), name, text)
    cpu[name] = cpu.get(name, 0.0) + seconds
    return log


# front end with both switch cells held in phi1

SWITCHES = ["xsw1", "xsw2", "vhi", "vlo"]
STEERING = ["vstate", "bswap", ".func", *(f"b{group}{unit}" for group in "ab" for unit in range(6))]


def frontend_circuit():
    switches = elements("benches/leakage.sp", SWITCHES)
    front = elements("benches/frontend_mismatch.sp", ["vdd", "vunits", "xbias", "xload1", "xload2", "xfe", *STEERING])
    return front + "\n" + switches


def sweep(temperatures):
    if len(temperatures) == 1:
        return f"temp {temperatures[0]} {temperatures[0]} 1"
    step = temperatures[1] - temperatures[0]
    if step <= 0 or any(abs(b - a - step) > 1e-9 for a, b in zip(temperatures, temperatures[1:])):
        raise BenchError("the temperatures must rise in even steps")
    return f"temp {temperatures[0]} {temperatures[-1]} {step}"


def parse_frontend_states(log, temperatures, states):
    count = len(temperatures) * states
    first, second = values(log, "vbe1_points", count), values(log, "vbe2_points", count)
    size = len(temperatures)
    vbe1 = [first[state * size:(state + 1) * size] for state in range(states)]
    vbe2 = [second[state * size:(state + 1) * size] for state in range(states)]
    for state in range(states):
        for index, celsius in enumerate(temperatures):
            low, high = vbe1[state][index], vbe2[state][index]
            nominal = BOLTZMANN_OVER_Q * (celsius + 273.15) * math.log(5)
            if not 0.3 < low < 1.0 or not 0.8 * nominal < high - low < 1.3 * nominal:
                raise BenchError(f"front end operating point failed at state {state}, {celsius} C: "
                                 f"VBE1 {low:.4f} V, dVBE {high - low:.4f} V")
        if len(temperatures) > 1 and any(b >= a for a, b in zip(vbe1[state], vbe1[state][1:])):
            raise BenchError(f"VBE1 of state {state} does not fall with temperature")
    return {"temperatures": list(temperatures), "vbe1": vbe1, "vbe2": vbe2}


def frontend_states(header, cells, folder, temperatures=TEMPERATURES):
    """VBE1 and VBE2 (V) of the front end loaded by sw1 and sw2 in phi1, [state][temperature].

    State k < 6 steers unit k to the 1x group with swap low, state 6 + k the same with swap high.
    """
    temperatures = list(temperatures)
    analysis = f"dc {sweep(temperatures)} vstate 0 {STATES - 1} 1"
    # a tight reltol keeps dVBE to a microvolt, as in the ratio error bench. Each step of the state, in the
    # outer sweep, starts Newton far from its solution and may need gmin stepping.
    control = f"""option reltol=1e-6
{analysis}
let vbe1_points = v(vbe1)
let vbe2_points = v(vbe2)
print line vbe1_points
print line vbe2_points"""
    name = "frontend_states" + ("" if temperatures == TEMPERATURES else f"_at_{temperatures[0]:g}c")
    text = deck("ardtherm front end loaded by the switches, every steering state over temperature",
                header, cells, frontend_circuit(), control)
    return parse_frontend_states(run(folder, name, text), temperatures, STATES)


# front end impedance at the sampling nodes

LOW_FREQUENCY = 1e3
HIGH_FREQUENCY = 1e6


def attached_capacitors(cells_text):
    """caps1 and caps2 on the nets that leakage.sp gives sw1 and sw2."""
    lines = []
    for switch, capacitors in (("sw1", "caps1"), ("sw2", "caps2")):
        instance = " ".join(elements("benches/leakage.sp", [f"x{switch}"]).replace("\n+", " ").split()[1:-1])
        ports, _ = netlist.subcircuit(cells_text, switch)
        nets = dict(zip(ports, instance.split()))
        wanted, _ = netlist.subcircuit(cells_text, capacitors)
        if len(nets) != len(ports) or any(port not in nets for port in wanted):
            raise BenchError(f"x{switch} of the leakage bench no longer fits {switch} and {capacitors}")
        lines.append(f"x{capacitors} {' '.join('0' if port == 'vss' else nets[port] for port in wanted)} {capacitors}")
    return "\n".join(lines)


def parse_impedance(log):
    result = {}
    for node in ("vbe1", "vbe2"):
        resistance, capacitance = value(log, f"r_{node}"), value(log, f"c_{node}")
        if not 10 < resistance < 1e8 or not 1e-15 < capacitance < 1e-9:
            raise BenchError(f"implausible {node} impedance: {resistance:.4g} ohm, {capacitance:.4g} F")
        result[f"r_{node}"], result[f"c_{node}"] = resistance, capacitance
    return result


def frontend_impedance(header, cells, folder):
    """Output resistance (ohm, at 1 kHz) and node capacitance (F, at 1 MHz) of VBE1 and VBE2.

    State 0 at the corner temperature, with sw1, sw2, caps1 and caps2 attached in phi1.
    """
    text = frontend_circuit() + "\n" + attached_capacitors(Path(cells).read_text()) + """
itest1 0 vbe1 dc 0 ac 0
itest2 0 vbe2 dc 0 ac 0"""
    measures = []
    for node, probe, other in (("vbe1", "itest1", "itest2"), ("vbe2", "itest2", "itest1")):
        measures.append(f"""alter @{probe}[acmag] = 1
alter @{other}[acmag] = 0
ac dec 1 {LOW_FREQUENCY} {HIGH_FREQUENCY}
let admittance = 1 / v({node})
let r_{node} = 1 / real(admittance[0])
let c_{node} = imag(admittance[3]) / (2 * pi * real(frequency[3]))
print r_{node} c_{node}""")
    text = deck("ardtherm front end impedance at the sampling nodes", header, cells, text, "\n".join(measures))
    return parse_impedance(run(folder, "frontend_impedance", text))


# capacitor arrays

FREQUENCY = 1e6


def capacitor_drives(index):
    """Drive groups of the capacitor bench: name, driven sources, probed sources."""
    suffix = str(index)
    top = {side: f"vt{side}{suffix}" for side in "pn"}
    gate = {side: f"vg{side}{suffix}" for side in "pn"}
    groups = [
        ("sampling", [f"vbsp{suffix}", f"vbsn{suffix}", f"voutp{suffix}", f"voutn{suffix}"],
         [top["p"], top["n"], gate["p"], gate["n"]]),
        ("dvbe", [f"vbdp{suffix}", f"vbdn{suffix}"], [top["p"], top["n"]]),
    ]
    if index == 2:
        groups.append(("output", [f"vbop{suffix}", f"vbon{suffix}"], [top["p"], top["n"]]))
    for side in "pn":
        groups.append((f"top{side}", [top[side]], [top[side]]))
        groups.append((f"gate{side}", [gate[side]], [gate[side]]))
        for group in ("bs", "bd", *(["bo"] if index == 2 else [])):
            groups.append((f"{group}{side}", [f"v{group}{side}{suffix}"], ["vsub"]))
    return groups


def parse_capacitors(log, cell):
    index = int(cell[-1])
    measured = {}
    for name, _, probes in capacitor_drives(index):
        for probe in probes:
            measured[(name, probe)] = value(log, f"{name}_{probe}")
    result = {}
    for side in "pn":
        top, gate = f"vt{side}{index}", f"vg{side}{index}"
        entry = {
            "vbe_sampling": measured[("sampling", top)],
            "dvbe_sampling": measured[("dvbe", top)],
            "integration": measured[("sampling", gate)],
            "output_sampling": measured[("output", top)] if index == 2 else 0.0,
        }
        entry["top_parasitic"] = measured[(f"top{side}", top)] - entry["vbe_sampling"] - entry["dvbe_sampling"] \
            - entry["output_sampling"]
        entry["integration_parasitic"] = measured[(f"gate{side}", gate)] - entry["integration"]
        entry["bottom_parasitic_vbe"] = measured[(f"bs{side}", "vsub")]
        entry["bottom_parasitic_dvbe"] = measured[(f"bd{side}", "vsub")]
        entry["bottom_parasitic_output"] = measured[(f"bo{side}", "vsub")] if index == 2 else 0.0
        for key in ("vbe_sampling", "dvbe_sampling", "integration"):
            if not 1e-15 < entry[key] < 1e-10:
                raise BenchError(f"{cell} {key} of side {side} is {entry[key]:.4g} F")
        # a parasitic is a difference of two currents, so only clearly negative ones are an error
        for key, number in entry.items():
            if number < -1e-17:
                raise BenchError(f"{cell} {key} of side {side} is negative: {number:.4g} F")
        result[side] = entry
    return result


def capacitors(header, cells, folder, cell):
    """Capacitances (F) of caps1 or caps2 per side, each from the current that one driven group moves.

    The main capacitors are read as the mismatch capacitor benches read them, with every other net at
    ac ground. top_parasitic and integration_parasitic are the rest of the total capacitance at tp and
    vg, and each bottom_parasitic is the capacitance of one bottom-plate group to the substrate pin.
    """
    if cell not in ("caps1", "caps2"):
        raise BenchError(f"no capacitor bench for {cell}")
    index = int(cell[-1])
    text = replace(circuit(f"benches/mismatch_{cell}.sp"), rf"^(x{cell} .*) 0 {cell}$", rf"\1 sub {cell}")
    text += "\nvsub sub 0 0"
    drives = [line.split()[0] for line in text.splitlines() if re.match(r"v\w+ \S+ 0 ", line) and "vsub" not in line]
    measures = []
    for name, driven, probes in capacitor_drives(index):
        measures.extend(f"alter @{drive}[acmag] = {1 if drive in driven else 0}" for drive in drives)
        measures.append(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
        for probe in probes:
            measures.append(f"let {name}_{probe} = mag(i({probe})) / (2 * pi * {FREQUENCY})")
        measures.append("print " + " ".join(f"{name}_{probe}" for probe in probes))
    text = deck(f"ardtherm {cell} capacitances per group and side", header, cells, text, "\n".join(measures))
    return parse_capacitors(run(folder, f"capacitors_{cell}", text), cell)


# ota at dc, biased from the bias cell

CHOP_LEVELS = {0: ("{vdd}", "0", "0", "{vdd}"), 1: ("0", "{vdd}", "{vdd}", "0")}


def ota_circuit(output_cm, chop, subckt="ota"):
    """The circuit of the ota offset bench with the given chopper state, output common mode and its ota's bias."""
    if output_cm not in ("vcmo1", "vcmo2") or chop not in CHOP_LEVELS:
        raise BenchError(f"no ota bench for {output_cm} with chop {chop}")
    text = circuit("benches/ota1_offset.sp")
    for name, level in zip(("vcha", "vchan", "vchb", "vchbn"), CHOP_LEVELS[chop]):
        text = source(text, name, level)
    text = replace(text, r"^(xdut .*) ota$", rf"\1 {subckt}")
    if output_cm == "vcmo2":
        text = replace(text, r"^xload2 ibo2 ibo2 ", "xload1 ibo1 ibo1 ")
        text = replace(text, r"^(xdut .*) ibo1 ", r"\1 ibo2 ")
        text = replace(text, r"v\(vcmo1\)", "v(vcmo2)")
    return text


SWING = 0.44
SWING_STEP = 0.01


def parse_ota_gain(log, targets=TARGETS):
    count = round(2 * SWING / SWING_STEP) + 1
    output, difference = values(log, "output_sweep", count), values(log, "input_sweep", count)
    middle = count // 2

    def held(point):
        return abs(output[point + 1] - output[point - 1] - 2 * SWING_STEP) < 0.2 * SWING_STEP

    reached, gain = [], []
    for target in targets:
        index = min(range(1, count - 1), key=lambda point: abs(output[point] - target))
        # a target beyond the swing is clipped to the last level that still follows the servo
        while not held(index) and index != middle:
            index += 1 if index < middle else -1
        if not held(index):
            raise BenchError("the ota output does not follow its servo at any level")
        step = difference[index + 1] - difference[index - 1]
        if step <= 0:
            raise BenchError(f"ota output does not rise with its input near {output[index]:.3f} V")
        slope = (output[index + 1] - output[index - 1]) / step
        if abs(output[index] - target) > 0.02:
            print(f"blocks: ota output reaches {output[index]:.3f} V, not {target} V", file=sys.stderr)
        reached.append(output[index])
        gain.append(slope)
    zero_gain = gain[min(range(len(targets)), key=lambda item: abs(targets[item]))]
    if zero_gain < 10:
        raise BenchError(f"ota operating point failed: gain {zero_gain:.4g} at zero output")
    return {"output": reached, "gain": gain}


def ota_gain(header, cells, folder, output_cm, chop):
    """Differential dc gain (V/V) of the ota against its differential output (V).

    The offset bench's servo holds the output at levels 10 mV apart across the swing, and the gain is
    the slope between the levels on either side of each target. output holds the levels used, so a
    target beyond the ota's swing shows as a level short of it. output_cm vcmo1 is the first
    integrator's ota on ibo1, vcmo2 the second's on ibo2.
    """
    text = ota_circuit(output_cm, chop)
    for side in ("p", "n"):
        text = replace(text, rf"^(bs{side} .*)\(v\(outp\) - v\(outn\)\)\)$", r"\1(v(outp) - v(outn) - v(target)))")
    text += "\nvtarget target 0 0"
    # a tight reltol keeps the input steps of a few microvolts to 0.1 %
    control = f"""option rshunt=1e12 reltol=1e-6
dc vtarget {-SWING} {SWING} {SWING_STEP}
let output_sweep = v(outp) - v(outn)
let input_sweep = v(inp) - v(inn)
print line output_sweep
print line input_sweep"""
    text = deck(f"ardtherm ota gain over its output swing, {output_cm}, chop {chop}", header, cells, text,
                control, extra=[])
    return parse_ota_gain(run(folder, f"ota_gain_{output_cm}_chop{chop}", text))


def parse_ota_offset(log):
    result = {f"offset_chop{chop}": value(log, f"offset_chop{chop}_mv") * 1e-3 for chop in (0, 1)}
    for name, number in result.items():
        if abs(number) > 0.05:
            raise BenchError(f"ota {name} of {number * 1e3:.3g} mV means the servo lost hold")
    return result


def ota_offset(header, cells, folder, subckt="ota", extra_include=None):
    """Input-referred offset (V) of the first integrator's ota in each chopper state.

    Chop state 0 is cha = vdd, cha_n = 0, chb = 0, chb_n = vdd, which swlogic drives for chop = 0.
    The offset is v(inn) - v(inp) with the differential output held at zero, so the ota acts as an
    ideal one with the offset added to v(inp) - v(inn).
    """
    text = (ROOT / "benches" / "ota1_offset.sp").read_text()
    text = "\n".join(line for line in text.splitlines()[1:] if not line.lower().startswith(".include"))
    text = replace(text, r"^(xdut .*) ota$", rf"\1 {subckt}")
    files = "\n".join(f".include {path}" for path in [header, cells, *([extra_include] if extra_include else [])])
    text = f"ardtherm {subckt} input-referred offset in each chopper state\n{files}\n{text}\n"
    return parse_ota_offset(run(folder, f"ota_offset_{subckt}", text))


# integrator 1 noise

# phi2 with the vbe packet selected, chop 0
PHI2 = {"vt1": "0", "vt2": "{vdd}", "vsa": "0", "vsan": "{vdd}", "vsb": "{vdd}", "vsbn": "0",
        "vsc": "{vdd}", "vscn": "0", "vsd": "0", "vsdn": "{vdd}", "vq1": "0", "vq1n": "{vdd}",
        "vq2": "{vdd}", "vq2n": "0"}
INTEGRATOR1 = ["vdd", "vsense1", "xbias", "xbiasfe", "xfrontend", *PHI2, "vrs", "vrsn", "vcha", "vchan", "vchb", "vchbn",
               "xota1", "xcmfb1", "xsw1", "xcaps1", "vpr1p", "ipr1p", "vpr1n", "ipr1n", "vpr1c", "ipr1c",
               "vtarget1", "bs1p", "bs1n", "bs1c", "ls1p", "ls1n", "ls1c"]
NOISE_LOW, NOISE_HIGH, NOISE_SPOT = 1e3, 1e9, 1e6


def parse_noise(log):
    total, density = value(log, "output_noise_rms"), value(log, "input_noise_density")
    frequency, resistor = value(log, "spot_frequency"), value(log, "resistor_noise_rms")
    if abs(frequency / NOISE_SPOT - 1) > 1e-3:
        raise BenchError(f"the noise spot is at {frequency:.6g} Hz, not {NOISE_SPOT:.6g} Hz")
    if resistor <= 0:
        raise BenchError("the bias resistor shows no noise")
    if not 1e-7 < total < 1e-2 or not 1e-10 < density < 1e-5:
        raise BenchError(f"implausible noise: {total:.4g} V rms, {density:.4g} V/sqrt(Hz)")
    return {"output_noise_rms": total, "input_noise_density": density}


def integrator_noise(header, cells, folder, vbe1=None, vbe2=None):
    """Differential output noise of integrator 1 in phi2 (V rms, 1 kHz to 1 GHz) and its ota's
    input-referred noise density at 1 MHz (V/sqrt(Hz)), from .noise with the switches held.

    ngspice has no periodic noise analysis and its devices are silent in a transient, so this is the
    held circuit's noise, with the ota's flicker noise as if it were not chopped. Given vbe1 and vbe2
    (V), ideal sources at those levels stand for the front end, whose own noise is then left out.
    """
    names = INTEGRATOR1 if vbe1 is None else [name for name in INTEGRATOR1 if name not in ("xbiasfe", "xfrontend")]
    text = elements("benches/ota_context.inc", names)
    for name, level in PHI2.items():
        text = source(text, name, level)
    text += "\n.nodeset v(o1p)={11 * vdd / 24} v(o1n)={11 * vdd / 24} v(g1p)={vdd / 4} v(g1n)={vdd / 4}"
    if vbe1 is None:
        text += "\n.nodeset v(vbe1)=0.65 v(vbe2)=0.69 v(xfrontend.nqa)=0.65 v(xfrontend.nqb)=0.69"
    else:
        if not 0 < vbe1 < vbe2 < 1.5:
            raise BenchError(f"front-end levels {vbe1} V and {vbe2} V are not 0 < VBE1 < VBE2")
        text += f"\nvfront1 vbe1 0 {vbe1:.9g}\nvfront2 vbe2 0 {vbe2:.9g}"
    per_decade = 10
    spot = round(per_decade * math.log10(NOISE_SPOT / NOISE_LOW))
    # KLU gives wrong .noise results, so this deck asks for the sparse solver. The summary of every
    # device shows that the poly resistors are noisy.
    control = f"""option sparse
option rshunt=1e12
noise v(o1p, o1n) vpr1p dec {per_decade} {NOISE_LOW} {NOISE_HIGH} 1
setplot noise1
let input_noise_density = inoise_spectrum[{spot}]
let spot_frequency = real(frequency[{spot}])
print input_noise_density spot_frequency
setplot noise2
let output_noise_rms = onoise_total
let resistor_noise_rms = "onoise_total_n.xbias.xr1.nr1_body thermal noise"
print output_noise_rms resistor_noise_rms"""
    text = deck("ardtherm integrator 1 noise held in phi2", header, cells, text, control)
    return parse_noise(run(folder, "integrator_noise", text))


def flat(name, data):
    if isinstance(data, dict):
        for key, item in data.items():
            yield from flat(f"{name}_{key}" if name else key, item)
    elif isinstance(data, list):
        for index, item in enumerate(data):
            yield from flat(f"{name}_{index}", item)
    else:
        yield name, data


def main():
    header, cells, folder = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), Path(environment("SIGNOFF_DIR"))
    results = {
        "states": frontend_states(header, cells, folder),
        "states_27c": frontend_states(header, cells, folder, temperatures=[27]),
        "impedance": frontend_impedance(header, cells, folder),
        "caps1": capacitors(header, cells, folder, "caps1"),
        "caps2": capacitors(header, cells, folder, "caps2"),
        "gain1_chop0": ota_gain(header, cells, folder, "vcmo1", 0),
        "gain1_chop1": ota_gain(header, cells, folder, "vcmo1", 1),
        "gain2": ota_gain(header, cells, folder, "vcmo2", 0),
        "ota1": ota_offset(header, cells, folder),
        "noise": integrator_noise(header, cells, folder),
    }
    for name, number in flat("", results):
        print(f"{name} = {number:.8g}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, netlist.NetlistError, OSError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
