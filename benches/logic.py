#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py   Benches of lpf_ctrl in Icarus
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

from lpf import bench, model, readiness

RTL      = Path("rtl/lpf_ctrl.sv")
NETLIST  = Path("build/ctrl/lpf_ctrl.v")
RESET_TB = Path("benches/logic_reset.sv")
MODEL_TB = Path("benches/logic_bench.sv")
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
# Self-checking bench around the model
# ---------------------------------------------------------------------------
THRESHOLD = 0.7e-3                 # V, 0.1 % of the 0.7 V full-scale peak
SHORTEST  = 300                    # periods that a settled value needs
GAIN      = 10 ** (66 / 20)        # ota_gain row's least value
SWING     = 0.99                   # V, below the least that the model bench reads
KNOWN     = 5e-3                   # V at int1, the chopoff bench's offset


def model_parameters(folder):
    """The model on the committed arrays and wiring with the slowest amplifier
    that the rows allow, and the chopoff bench's offset at int1, so that a
    change of the chopper mode steps the output. Noise is off, so that every
    input and mode has one settled value."""
    arrays = folder / "arrays.spice"
    arrays.write_text("\n".join(Path(f"cells/lpf_caps{k}.spice").read_text() for k in range(1, 6)))
    changes = {"use_noise": 0.0, "use_flicker": 0.0, "offset_1": KNOWN}
    for k in range(1, 6):
        changes.update({f"gain_{k}": GAIN, f"swing_{k}": SWING})
    path = folder / "logic.par"
    model.write_parameters(path, model.ideal(model.coefficients_at(arrays), **changes))
    return path


def model_bench(folder):
    """Clock edges at which ready is high while the pin differs from the
    latched mode, and record rows at which ready is high before the model's
    output has settled, after reset and after chop_off changes."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    parameters = model_parameters(folder)
    image = folder / "logic_bench.vvp"
    command([iverilog, "-g2012", "-s", "logic_bench", "-o", image,
             MODEL_TB.resolve(), Path("model/lpf_model.sv").resolve(), RTL.resolve()], folder, "logic_bench_compile.log")
    output = command([vvp, "-n", image, f"+parameters={parameters}", f"+record={folder / 'logic_record.txt'}"],
                     folder, "logic_bench.log")
    found = re.search(r"(?m)^pin_failures = (\d+)$", output)
    if not found:
        raise bench.BenchError("the logic bench printed no pin_failures")
    pin = int(found[1])
    early, worst = readiness.early_ready(readiness.read_record(folder / "logic_record.txt"), THRESHOLD, SHORTEST)
    print(f"pin_failures = {pin}")
    print(f"early_ready = {early}")
    print(f"early_error_mv = {worst * 1e3:.3f}")
    print(f"failures = {pin + early}")


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
# Each prints its own figures.
BENCHES = [reset_test, model_bench]


def main():
    folder = bench.run_folder()
    for step in BENCHES:
        step(folder)


if __name__ == "__main__":
    bench.script(main)
