#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py   Benches of lpf_ctrl in Icarus
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

from lpf import bench

RTL      = Path("rtl/lpf_ctrl.sv")
NETLIST  = Path("build/ctrl/lpf_ctrl.v")
RESET_TB = Path("benches/logic_reset.sv")
STATES   = range(8)                    # clk, chop_mode, chop_off
CELLS    = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# The kit's functional cell models with unit delays
CELL_ARGUMENTS = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]


def tool(name):
    path = shutil.which(name)
    if not path:
        raise bench.BenchError(f"{name} is not installed")
    return path


def command(arguments, folder, log):
    try:
        done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise bench.BenchError(f"{Path(arguments[0]).name} ran past 10 minutes") from None
    (folder / log).write_text(" ".join(map(str, arguments)) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise bench.BenchError(f"{Path(arguments[0]).name} failed; see {folder / log}")
    return done.stdout


def design_files(design):
    """Sources of one view of lpf_ctrl: the RTL, or the synthesized netlist
    with the kit's cell models."""
    if design == "rtl":
        return [RTL.resolve()], []
    if not NETLIST.is_file():
        raise bench.BenchError(f"{NETLIST} is missing; make builds it")
    if NETLIST.stat().st_mtime < RTL.stat().st_mtime:
        raise bench.BenchError(f"{NETLIST} is older than {RTL}; make rebuilds it")
    models = [CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise bench.BenchError(f"{model} is missing")
    return models + [NETLIST.resolve()], CELL_ARGUMENTS


# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------
def reset_test(folder):
    """Output samples of ready that are x or z after reset, every input state,
    on the RTL and on the synthesized netlist."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    total, samples = 0, 0
    for design in ("rtl", "netlist"):
        files, arguments = design_files(design)
        image = folder / f"reset_{design}.vvp"
        command([iverilog, "-g2012", *arguments, "-s", "logic_reset", "-o", image,
                 RESET_TB.resolve(), *files], folder, f"reset_{design}_compile.log")

        unknown = 0
        for state in STATES:
            output = command([vvp, "-n", image, f"+state={state}"], folder, f"reset_{design}_{state}.log")
            found = re.search(rf"(?m)^state = {state} samples = (\d+) unknown = (\d+)$", output)
            if not found:
                raise bench.BenchError(f"reset run of the {design} in state {state} printed no count")
            samples += int(found[1])
            unknown += int(found[2])
        print(f"unknown_{design} = {unknown}")
        total += unknown

    if samples == 0:
        raise bench.BenchError("the reset test took no samples")
    print(f"reset_samples = {samples}")
    print(f"unknown_outputs = {total}")


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
# Each prints its own figures. The self-checking bench around the model,
# which prints failures, is added to this list.
BENCHES = [reset_test]


def main():
    folder = bench.run_folder()
    for step in BENCHES:
        step(folder)


if __name__ == "__main__":
    bench.script(main)
