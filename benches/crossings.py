#!/usr/bin/env python3
"""Runs each block's shortest bench at each crossing of crossings/crossings.toml, one signoff sim a crossing,
and writes doc/crossings.rst from the tables (spec/table.md) that the runs leave in their folder.

    benches/crossings.py [CORES]          runs the benches, then writes doc/crossings.rst
    benches/crossings.py doc [CORES]      writes doc/crossings.rst again from the last runs' tables
    benches/crossings.py model [CORES]    runs the error model at the crossing of wcs HBT against bcs
                                          passives and writes doc/crossings_model.rst from its table and
                                          values (spec/values.csv)

One command a crossing, because signoff leaves no value of a row that one of its runs could not measure:
a bench that fails at one crossing would take its figures at the others with it. Each crossing's table is
kept in build/crossings/CROSSING/, since every run of the same benches writes the same folder.

signoff sim exits non-zero when a row is missed as well as when a run fails; the documents are written
either way, and the script passes the worst status on. A bench that gave no value at a crossing shows its
rows as not measured there, and the bench's log in the run's folder says why. The script removes the last
table and values before it simulates, so that a command that wrote none stops it with an error instead
of a stale document.

The corners and their process, supply, temperature, passives and HBT are read from crossings/crossings.toml."""

import csv
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/crossings.toml")
BENCHES = ["startup", "frontend_settling", "ota1", "ota2", "switches", "packet", "latch", "mismatch_phases"]
MODEL_CORNER = "ss_wcs_hbt_bcs_passives"
MODEL_SAMPLES = 8


def corners():
    """Name and description of each crossing, in the configuration's order."""
    entries = tomllib.loads(CONFIG.read_text()).get("corner", [])
    if not entries:
        raise RuntimeError(f"{CONFIG} names no corner")
    return {entry["name"]: (f"{entry['process']}, {entry['vdd']} V, {entry['temp']} C, "
                            f"res {entry['res']}, cap {entry['cap']}, HBT {entry['hbt']}") for entry in entries}


def command(cores, benches, names, samples=0):
    return ["signoff", "sim", str(CONFIG), *benches, "--corner", ",".join(names), "--samples", str(samples),
            "-j", str(cores)]


def folder(benches):
    """Where signoff sim leaves the table and the values of a run of these benches."""
    return Path("build/signoff") / f"{CONFIG.stem}.sim.{'+'.join(benches)}" / "spec"


def simulate(words, spec):
    for name in ("table.md", "values.csv"):
        (spec / name).unlink(missing_ok=True)
    done = subprocess.run(words, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    return done.returncode


def read_table(path):
    """The rows of signoff's Markdown table as lists of cells, header first."""
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    cells = [row for row in cells if not all(set(cell) <= set("-: ") for cell in row)]
    if len(cells) < 2 or any(len(row) != len(cells[0]) for row in cells):
        raise RuntimeError(f"{path} holds no table of rows")
    return cells


def read_values(path):
    with open(path, newline="") as handle:
        values = list(csv.DictReader(handle))
    if not values or not {"row", "where", "value", "unit", "netlist"} <= set(values[0]):
        raise RuntimeError(f"{path} holds no values")
    return values


def place(where, columns):
    """The longest of the columns that a place is or begins with ('ss_low_hot temp=-20' under ss_low_hot), and
    the condition after it; None and the place where it is none of them."""
    column = max((c for c in columns if where == c or where.startswith(c + " ")), key=len, default=None)
    return (column, where[len(column):].strip()) if column else (None, where)


def pivot(values, columns):
    """One line per row: its netlist, unit and the values at each column ('no value' where none was judged).
    A value judged at a column and a condition ('ss_low_hot temp=-20') goes under the column, with the
    condition beside it; each value goes under the longest column that its place begins with."""
    lines = {}
    for value in values:
        column, condition = place(value["where"], columns)
        if column is None:
            raise RuntimeError(f"a value of {value['row']} is at {condition}, which is none of {', '.join(columns)}")
        line = lines.setdefault(value["row"], {"netlist": value["netlist"], "unit": value["unit"]})
        line.setdefault(column, []).append(f"{value['value']} ({condition})" if condition else value["value"])
    return [[name, line["netlist"], line["unit"], *("; ".join(line.get(column, ["no value"])) for column in columns)]
            for name, line in lines.items()]


def list_table(lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in lines:
        out.append(f"   * - {cells[0]}")
        out.extend(f"     - {cell}" for cell in cells[1:])
    return out


def kept(crossing):
    """Where a crossing's table is kept after its run."""
    return Path("build/crossings") / crossing


def row_cells(table, path):
    """Each row of a table by its words, as a dictionary of the header's columns."""
    header, *rows = table
    missing = [name for name in ("Row", "Limit", "Worst", "Unit", "Where", "Status") if name not in header]
    if missing:
        raise RuntimeError(f"{path} has no column {', '.join(missing)}")
    return {row[header.index("Row")]: dict(zip(header, row)) for row in rows}


def crossing_cell(cells, crossing):
    """The worst value of a row at one crossing, the condition it was found at, and its status."""
    column, condition = place(cells["Where"], [crossing])
    if cells["Where"] and column is None:
        raise RuntimeError(f"a row of the run at {crossing} has its worst value at {condition}")
    value = cells["Worst"] + (f" at {condition}" if condition else "")
    return f"{value}, {cells['Status']}" if cells["Worst"] else cells["Status"]


def document(tables, words, crossings):
    """doc/crossings.rst from the table of each crossing's run (a path per crossing) and its command."""
    names = list(crossings)
    rows = {name: row_cells(read_table(tables[name]), tables[name]) for name in names}
    order = list(dict.fromkeys(row for name in names for row in rows[name]))
    out = ["Crossings", "=========", "",
           "Generated by ``make crossings`` (``benches/crossings.py``) from the tables that the runs", ""]
    out += [f"    {line}" for line in words]
    out += ["", "left in their folder, one run a crossing. Each run took each block's shortest bench once, on the",
            "extracted layout of ota, cmfb, sw1 and caps1 and the schematics of the other cells. The corners,",
            "from crossings/crossings.toml, are:", ""]
    out += list_table([["Corner", "Process, supply, temperature, passives and HBT"], *crossings.items()])
    out += ["", "Rows", "----", "",
            "Each row of the sign-off configuration that these benches feed, with its worst value at each",
            "crossing and its status there. A row with a condition (temp=) was run at both ends of the",
            "temperature range and gives the worse. Where a row was not measured, its bench gave no value at",
            "that crossing, and the bench's log in the run's folder says why. The rows of mismatch_phases are",
            "judged over mismatch samples, which these runs (--samples 0) do not take, so none of them is here.",
            ""]
    lines = []
    for row in order:
        first = next(rows[name][row] for name in names if row in rows[name])
        lines.append([row, first["Unit"], first["Limit"],
                      *(crossing_cell(rows[name][row], name) if row in rows[name] else "not in this run's table"
                        for name in names)])
    out += list_table([["Row", "Unit", "Limit", *names], *lines])
    return "\n".join(out) + "\n"


def model_document(spec, words, crossings):
    samples = [f"{MODEL_CORNER} sample {index}" for index in range(1, MODEL_SAMPLES + 1)]
    values = [value for value in read_values(spec / "values.csv") if value["where"] in [MODEL_CORNER, *samples]]
    out = ["Error model at a crossing", "=========================", "",
           "Generated by ``make crossings-model`` (``benches/crossings.py model``) from the values that the run", "",
           f"    {words}", "",
           f"left in its folder, at {MODEL_CORNER}", "",
           f"    {crossings[MODEL_CORNER]}", "",
           "where the HBT's IS shift and the bias current's shift add. The model takes every parameter from its",
           "block runs at this crossing, with the drawn ota, cmfb, sw1 and caps1 extracted, and the trim at 30 C",
           "as in the sign-off runs. Each row of the model is judged over the die without mismatch and the",
           "mismatch samples; a row missed here stands in signoff/pending:", ""]
    out += list_table(read_table(spec / "table.md"))
    out += ["", "Values", "------", "", "Each row's value on the die without mismatch and on each sample:", ""]
    out += list_table([["Row", "Netlist", "Unit", "no mismatch", *(f"sample {index}" for index in
                                                                   range(1, MODEL_SAMPLES + 1))],
                       *pivot(values, [MODEL_CORNER, *samples])])
    return "\n".join(out) + "\n"


def main():
    arguments = sys.argv[1:]
    mode = arguments.pop(0) if arguments and arguments[0] in ("doc", "model") else "run"
    cores = arguments[0] if arguments else "4"
    crossings = corners()
    if mode == "model":
        if MODEL_CORNER not in crossings:
            raise RuntimeError(f"{CONFIG} has no corner {MODEL_CORNER}")
        words = command(cores, ["model"], [MODEL_CORNER], MODEL_SAMPLES)
        status = simulate(words, folder(["model"]))
        Path("doc/crossings_model.rst").write_text(model_document(folder(["model"]), " ".join(words), crossings))
        return status
    status, tables, words = 0, {}, []
    for crossing in crossings:
        run = command(cores, BENCHES, [crossing])
        words.append(" ".join(run))
        tables[crossing] = kept(crossing) / "table.md"
        if mode == "run":
            spec = folder(BENCHES)
            status = max(status, simulate(run, spec))
            kept(crossing).mkdir(parents=True, exist_ok=True)
            tables[crossing].write_bytes((spec / "table.md").read_bytes())
    Path("doc/crossings.rst").write_text(document(tables, words, crossings))
    return status


if __name__ == "__main__":
    sys.exit(main())
