#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py   OpenROAD flow of lpf_ctrl, violations and slack
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from lpf import bench

CONFIG  = Path("flow/config.mk")
TIMING  = Path("flow/timing.tcl")
LIBS    = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = ("slow", "fast")
MINUTES = 30


def logged(arguments, log, environment=None):
    if not shutil.which(arguments[0]):
        raise bench.BenchError(f"{arguments[0]} is not installed")
    try:
        with open(log, "w") as stream:
            done = subprocess.run(arguments, stdout=stream, stderr=subprocess.STDOUT, text=True,
                                  env=environment, timeout=60 * MINUTES)
    except subprocess.TimeoutExpired:
        raise bench.BenchError(f"{arguments[0]} ran past {MINUTES} minutes; see {log}") from None
    if done.returncode != 0:
        raise bench.BenchError(f"{Path(arguments[0]).name} failed; see {log}")
    return Path(log).read_text(errors="replace")


def figure(text, name, source):
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    if not found:
        raise bench.BenchError(f"{source} printed no {name}")
    value = float(found[-1])
    if not math.isfinite(value) or abs(value) > 1e6:
        raise bench.BenchError(f"{source} gave {name} = {found[-1]}, so nothing was timed")
    return value


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------
def run_flow(work):
    """The stock flow through its final report, never its LVS."""
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise bench.BenchError("FLOW_HOME does not hold the OpenROAD flow")

    # Yosys's abc hangs with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    logged(["make", "-C", home, f"DESIGN_CONFIG={CONFIG.resolve()}", f"WORK_HOME={work}", "finish"],
           work / "flow.log", environment)
    return work / "results/sky130hd/lpf_ctrl/base"


def routing_violations(work):
    metrics = work / "logs/sky130hd/lpf_ctrl/base/5_2_route.json"
    if not metrics.is_file():
        raise bench.BenchError(f"{metrics} is missing; routing did not finish")
    try:
        return int(json.loads(metrics.read_text())["detailedroute__route__drc_errors"])
    except (json.JSONDecodeError, KeyError, ValueError) as error:
        raise bench.BenchError(f"{metrics} holds no routing DRC count: {error}") from None


# ---------------------------------------------------------------------------
# Timing and antennas, one corner a session
# ---------------------------------------------------------------------------
def corner_library(corner):
    """The corner's Liberty file, as the flow's configuration names it."""
    found = re.search(rf"(?m)^export {corner.upper()}_LIB_FILES\s*=\s*\$\(CTRL_LIBS\)/(\S+)$", CONFIG.read_text())
    if not found:
        raise bench.BenchError(f"{CONFIG} names no single Liberty file for the {corner} corner")
    return LIBS / found[1]


def check_corner(work, results, corner):
    library = corner_library(corner)
    files = {"FLOW_ODB": results / "6_final.odb", "FLOW_SDC": results / "6_final.sdc",
             "FLOW_SPEF": results / "6_final.spef", "FLOW_LIB": library}
    for path in files.values():
        if not Path(path).is_file():
            raise bench.BenchError(f"{path} is missing")
    environment = dict(os.environ, **{key: str(path) for key, path in files.items()})
    text = logged(["openroad", "-exit", "-no_init", str(TIMING.resolve())], work / f"timing_{corner}.log", environment)

    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", text)
    if not nets or not pins:
        raise bench.BenchError(f"timing_{corner}.log holds no antenna count")
    setup = figure(text, "setup_ns", f"timing_{corner}.log")
    hold = figure(text, "hold_ns", f"timing_{corner}.log")
    return setup, hold, int(nets[-1])


def main():
    work = bench.run_folder().resolve() / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    results = run_flow(work)
    routing = routing_violations(work)

    antennas = 0
    for corner in CORNERS:
        setup, hold, antennas = check_corner(work, results, corner)
        print(f"setup_{corner}_ns = {setup:.3f}")
        print(f"hold_{corner}_ns = {hold:.3f}")
        print(f"slack_{corner}_ns = {min(setup, hold):.3f}")

    print(f"routing_violations = {routing}")
    print(f"antenna_violations = {antennas}")
    print(f"violations = {routing + antennas}")


if __name__ == "__main__":
    bench.script(main)
