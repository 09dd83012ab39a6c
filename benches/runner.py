"""Shared pieces of the command benches: signoff's environment, includes and ngspice runs."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path.cwd()
LEVELS = ["spice/reference.spice", "spice/integrator1.spice", "spice/integrator2.spice", "spice/ardtherm.spice"]


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def includes(header, cells):
    return "\n".join([f".include {header}", f".include {cells}", *(f".include {ROOT / path}" for path in LEVELS)])


def simulate(folder, name, deck):
    """Run one deck in batch mode; returns its log and the CPU seconds it took."""
    path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log_file:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = log_path.read_text(errors="replace")
    # a singular-matrix warning at the zero-volt operating point is not a failure; a stopped run is
    trouble = re.search(r"(?im)^.*(error|timestep too small|aborted).*$", log)
    if done.returncode != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {name}: {reason}; see {log_path}")
    return log, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def printed(log, key, count):
    """The numbers of the one line that starts with key."""
    match = re.findall(rf"(?m)^{key}((?: +\S+){{{count}}})\s*$", log)
    if len(match) != 1:
        raise BenchError(f"ngspice printed {len(match)} '{key}' lines, not one")
    try:
        return [float(word) for word in match[0].split()]
    except ValueError:
        raise BenchError(f"the '{key}' line is garbled: {match[0]!r}") from None
