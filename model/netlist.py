"""Capacitor arrays read from a SPICE netlist, so the model sees the capacitors under test."""

import re
from collections import defaultdict

from .loop import Side

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", re.I)
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}

# top and bottom nets of each capacitor group, per side P
GROUPS = {
    "vbe_sampling": ("tp", "bsp"),
    "dvbe_sampling": ("tp", "bdp"),
    "integration": ("vgp", "outn"),
    "output_sampling": ("tp", "bop"),
}


class NetlistError(ValueError):
    pass


def value(word):
    word = word.strip()
    match = NUMBER.match(word)
    if not match or not (match.end() == len(word) or word[match.end():].isalpha()):
        raise NetlistError(f"not a number: {word!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def subcircuit(text, name):
    """Ports and element lines of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", joined)
    if not match:
        raise NetlistError(f"no .subckt {name} in the netlist")
    ports = [word for word in match[1].split() if "=" not in word]
    lines = [line.strip() for line in match[2].split("\n") if line.strip() and not line.lstrip().startswith("*")]
    return ports, lines


def capacitor_areas(text, cell):
    """Summed cap_cmim area (square metres) between each (top, bottom) pair of nets of the cell."""
    ports, lines = subcircuit(text, cell)
    areas = defaultdict(float)
    for line in lines:
        words = line.split()
        if len(words) < 4 or words[3].lower() != "cap_cmim":
            continue
        settings = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        if "w" not in settings or "l" not in settings:
            raise NetlistError(f"cap_cmim without w and l: {line}")
        if value(settings.get("m", "1")) != 1:
            raise NetlistError(f"unit capacitor with m other than 1: {line}")
        areas[(words[1].lower(), words[2].lower())] += value(settings["w"]) * value(settings["l"])
    if not areas:
        raise NetlistError(f"{cell} has no cap_cmim")
    return ports, areas


def integrator(text, cell):
    """The P-side capacitor groups of caps1 or caps2 as a Side (areas stand for capacitance)."""
    _, areas = capacitor_areas(text, cell)
    sizes = {group: areas.get(nets, 0.0) for group, nets in GROUPS.items()}
    missing = [group for group in ("vbe_sampling", "dvbe_sampling", "integration") if not sizes[group]]
    if missing:
        raise NetlistError(f"{cell} has no {', '.join(missing)} capacitor")
    return Side(**sizes)


PSP_MODELS = re.compile(r"^(sg13_lv_nmos|sg13_lv_pmos|sg13_hv_\w+)$", re.I)


def instance_model(line):
    """Subcircuit or model that an x line calls: its last word that is not a parameter."""
    words = [word for word in line.split() if "=" not in word]
    return words[-1].lower() if len(words) > 2 else None


def psp_instances(texts, top):
    """PSP MOS instances under the x lines of top, expanded through the subcircuits that texts define.

    A subcircuit defined twice, or one that calls itself, is an error. Calls of subcircuits that texts
    do not define (the kit's own devices) count only if they are PSP MOS devices.
    """
    bodies = {}
    for text in texts:
        joined = re.sub(r"\n\+", " ", text)
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", joined):
            name = match[1].lower()
            if name in bodies:
                raise NetlistError(f"subcircuit {name} is defined twice")
            bodies[name] = [line.strip() for line in match[2].split("\n")]
    counted = {}

    def count(lines, path):
        total = 0
        for line in lines:
            if not line.lower().startswith("x"):
                continue
            model = instance_model(line)
            if model is None:
                raise NetlistError(f"cannot read the instance line {line!r}")
            if PSP_MODELS.match(model):
                total += 1
            elif model in bodies:
                if model in path:
                    raise NetlistError(f"subcircuit {model} calls itself")
                if model not in counted:
                    counted[model] = count(bodies[model], path | {model})
                total += counted[model]
        return total

    top_lines = [line.strip() for line in re.sub(r"\n\+", " ", top).split("\n")]
    return count(top_lines, frozenset())
