#!/usr/bin/env python3
"""The scan sequencer through the stock OpenROAD flow, with the figures of the flow rows."""

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "scan_sequencer" / "base"
RESULTS = WORK / "results" / STAGE
REPORTS = WORK / "reports" / STAGE
LOGS = WORK / "logs" / STAGE
THREADS = 2


class FlowError(Exception):
    pass


def run(command, log, env, accept=(0,)):
    print(f"flow: {Path(command[0]).name} > {log.relative_to(ROOT)}", file=sys.stderr)
    with open(log, "w") as out:
        result = subprocess.run([str(part) for part in command], cwd=WORK, env=env,
                                stdout=out, stderr=subprocess.STDOUT)
    if result.returncode not in accept:
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.returncode


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def orfs(env):
    # The outer make's flags would reach ORFS through MAKEFLAGS, with its -j and its variables.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)
    run(["make", "-f", Path(env["FLOW_HOME"]) / "Makefile",
         f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}",
         "finish"], WORK / "orfs.log", env)


def timing(env):
    env.update(RESULTS_DIR=str(RESULTS), REPORTS_DIR=str(REPORTS),
               SEQUENCER_SDC=str(FLOW / "scan_sequencer.sdc"))
    log = WORK / "timing.log"
    run(["openroad", "-no_init", "-exit", "-threads", THREADS, FLOW / "timing.tcl"], log, env)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", read_text(log), re.MULTILINE))
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns", "clock_period_ns", "derate_pct",
                 "antenna_violations"):
        if name not in printed:
            raise FlowError(f"{log} has no {name}")
        figures[name] = float(printed[name])
    return figures


def router_violations():
    metrics = json.loads(read_text(LOGS / "5_2_route.json"))
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError(f"{LOGS / '5_2_route.json'} has no detailedroute__route__drc_errors")
    # The router leaves its report empty when it ends clean.
    markers = read_text(REPORTS / "5_route_drc.rpt").count("violation type")
    return max(int(metrics["detailedroute__route__drc_errors"]), markers)


def kit_drc(env):
    deck = Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    folder = WORK / "drc"
    folder.mkdir()
    gds = RESULTS / "6_final.gds"
    if not gds.is_file():
        raise FlowError(f"{gds} is missing")

    # Main and extra rules. The block has no metal fill, so the density rules are left out. The deck imports
    # klayout.db, so it runs in the Python that has it ($PYTHON_EXE on this machine), not the one running this
    # script: a python3 without the module ends the deck at once and leaves no report.
    python = env.get("KLAYOUT_PYTHON") or env.get("PYTHON_EXE") or sys.executable
    code = run([python, deck / "run_drc.py", f"--path={gds}", f"--run_dir={folder}",
                "--mp=1", f"--density_thr={THREADS}", "--no_density"],
               folder / "run_drc.log", env, accept=(0, 1))

    report = folder / "6_final_scan_sequencer_full.lyrdb"
    database = ElementTree.fromstring(read_text(report))
    if not database.findall("categories/category") or database.find("items") is None:
        raise FlowError(f"{report} holds no rules or no item list")
    markers = len(database.findall("items/item"))
    if code == 1 and markers == 0:
        raise FlowError(f"run_drc.py failed with no marker in {report}, see {folder / 'run_drc.log'}")
    return markers


def main():
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise FlowError(f"{name} is not set")

    # ORFS does not track its configuration, so every run starts from an empty folder.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    orfs(env)
    figures = timing(env)
    route = router_violations() + int(figures.pop("antenna_violations"))
    drc = kit_drc(env)

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"clock_period_ns = {figures['clock_period_ns']:g}")
    print(f"derate_pct = {figures['derate_pct']:g}")
    print(f"route_violations = {route}")
    print(f"drc_errors = {drc}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
