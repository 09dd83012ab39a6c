#!/usr/bin/env python3
"""ardtherm_ctrl in Icarus: the self-checking testbench and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
DESIGN = ROOT / "rtl" / "ardtherm_ctrl.sv"
BENCHES = ROOT / "benches" / "controller"
# top module, its file and the figure it prints
RUNS = [
    ("ardtherm_ctrl_tb", "ardtherm_ctrl_tb.sv", "failures"),
    ("ardtherm_ctrl_reset_tb", "ardtherm_ctrl_reset_tb.sv", "reset_unknowns"),
]
TIMEOUT_S = 300


class BenchError(RuntimeError):
    pass


def run(command, folder, log_path):
    with open(log_path, "w") as log_file:
        try:
            done = subprocess.run(command, cwd=folder, stdout=log_file, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran past {TIMEOUT_S} s; see {log_path}") from None
        except FileNotFoundError:
            raise BenchError(f"{command[0]} is not on PATH") from None
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {log_path}")
    return log_path.read_text(errors="replace")


def printed(log, key, log_path):
    lines = re.findall(rf"(?m)^{key} = (.*)$", log)
    if len(lines) != 1:
        raise BenchError(f"the bench printed {len(lines)} '{key} =' lines, not one; see {log_path}")
    if not re.fullmatch(r"\d+", lines[0].strip()):
        raise BenchError(f"the '{key}' line is garbled: {lines[0]!r}; see {log_path}")
    return int(lines[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "controller")
    folder.mkdir(parents=True, exist_ok=True)
    figures = []
    for top, bench, name in RUNS:
        image = folder / f"{top}.vvp"
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(DESIGN), str(BENCHES / bench)],
            folder, folder / f"{top}.compile.log")
        log_path = folder / f"{top}.log"
        log = run(["vvp", "-n", str(image)], folder, log_path)
        figures.append((name, printed(log, name, log_path)))
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"controller bench: {error}", file=sys.stderr)
        sys.exit(1)
