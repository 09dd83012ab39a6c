#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
REPORT_TCL = ROOT / "flow" / "report.tcl"
WORK = ROOT / "build" / "flow"
DESIGN = "ardtherm_ctrl"
PLATFORM = "ihp-sg13g2"

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env, cwd):
    start = time.monotonic()
    before = os.times()
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited {result.returncode}; log in {log}")
    return time.monotonic() - start, cpu


def read_figure(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        fail(f"{what}: expected one match of {pattern!r}, found {len(found)}")
    return found[0]


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        fail(f"no OpenROAD-flow-scripts Makefile in {flow_home} (set FLOW_HOME)")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")

    # abc hangs under a long TMPDIR, and make's own variables must not reach the flow's make
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(
        FLOW_HOME=str(flow_home),
        WORK_HOME=str(WORK),
        TMPDIR="/tmp",
        NUM_CORES=os.environ.get("NUM_CORES", str(len(os.sched_getaffinity(0)))),
        OR_SEED=os.environ.get("OR_SEED", "1"),
    )

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    wall, cpu = run(
        ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", "finish"],
        WORK / "flow.log", env, WORK)

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            fail(f"the flow left no {path}")

    # one corner loaded in each session
    session = dict(env, FLOW_ODB=str(odb), FLOW_SPEF=str(spef), FLOW_SDC=str(SDC))
    texts = {}
    for name, corner, report in (("setup", "slow", "max"), ("hold", "fast", "min"), ("power", "typ", "power")):
        log = WORK / f"report_{name}.log"
        liberty = flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(REPORT_TCL)], log,
            dict(session, FLOW_LIBERTY=str(liberty), FLOW_REPORT=report), WORK)
        texts[name] = log.read_text(errors="replace")
        if re.search(r"^\[?(ERROR|Error)", texts[name], re.MULTILINE):
            fail(f"openroad reported an error; see {log}")
        if re.search(r"^Warning: There (is|are) ", texts[name], re.MULTILINE):
            fail(f"check_setup found a constraint missing; see {log}")

    setup = float(read_figure(r"^worst slack max (\S+)$", texts["setup"], "setup slack"))
    hold = float(read_figure(r"^worst slack min (\S+)$", texts["hold"], "hold slack"))
    power = float(read_figure(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100", texts["power"], "total power"))

    drc_file = WORK / "final_drc.rpt"
    run(["openroad", "-no_init", "-no_splash", "-threads", env["NUM_CORES"], "-exit", str(REPORT_TCL)],
        WORK / "report_drc.log", dict(session, FLOW_REPORT="drc", FLOW_DRC_FILE=str(drc_file)), WORK)
    if not drc_file.is_file():
        fail("check_drc wrote no report")
    final_violations = drc_file.read_text().count("violation type:")

    route_metrics = json.loads((logs / "5_2_route.json").read_text())
    finish_metrics = json.loads((logs / "6_report.json").read_text())
    try:
        route_violations = int(route_metrics["detailedroute__route__drc_errors"])
        core_area = float(finish_metrics["finish__design__core__area"])
    except KeyError as missing:
        fail(f"the flow's metrics lack {missing}")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {final_violations}")
    print(f"route_violations = {route_violations}")
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"area_um2 = {core_area:.1f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
