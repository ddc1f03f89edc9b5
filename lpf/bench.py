# ---------------------------------------------------------------------------
# bench.py   Reading ngspice results of the filter benches
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from lpf import clocks, ladder, netlist, ready

PERIOD  = 1 / ladder.CLOCK
RELEASE = 8.5 * PERIOD
AHEAD   = PERIOD / 16
DUTY    = 0.5              # clk duty of benches/harness.spice


class BenchError(RuntimeError):
    pass


def script(main):
    """Run a bench script, turning a failed measurement into an error line and exit code 1."""
    try:
        main()
    except (BenchError, netlist.NetlistError, ValueError, KeyError, TypeError) as error:
        print(f"Error: {error}")
        sys.exit(1)


def ngspice(deck):
    """Run a deck in its folder, its log beside it as DECK.log. Any error fails."""
    deck = Path(deck)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = deck.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b", done.stdout + done.stderr):
        raise BenchError(f"ngspice failed on {deck.name}; see {log}")

    # A d_cosim whose image did not load only warns, and holds its outputs at 0
    if re.search(r"Unable to open input file|mismatched XSPICE/co-simulator", done.stdout + done.stderr):
        raise BenchError(f"a d_cosim image did not load in {deck.name}; see {log}")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise BenchError("SIGNOFF_DIR is not set to the run's folder")
    return Path(folder)


def read_wrdata(path, count):
    """Time and `count` columns of an ngspice wrdata file (time, value pairs)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written; the simulation did not finish")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} has an unreadable line: {error}") from None
    if table.shape[1] != 2 * count or table.shape[0] < 2:
        raise BenchError(f"{path} holds {table.shape[1]} columns and {table.shape[0]} rows, expected {2 * count} columns")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds NaN or inf")
    times = table[:, 0]
    if np.any(np.diff(times) <= 0):
        raise BenchError(f"{path} has times that do not increase")
    return times, table[:, 1::2]


def ladder_samples(times, values, count, release=RELEASE, period=PERIOD):
    """Values a sixteenth of a period before each of `count` rising edges after
    release, interpolated linearly between the simulator's own time points."""
    instants = release + period * np.arange(1, count + 1) - period / 16
    if instants[-1] > times[-1] + 1e-12:
        raise BenchError(f"record ends at {times[-1]:.6g} s, before the last sample at {instants[-1]:.6g} s")
    if instants[0] < times[0]:
        raise BenchError(f"record starts at {times[0]:.6g} s, after the first sample at {instants[0]:.6g} s")
    values = np.asarray(values, dtype=float)
    return np.column_stack([np.interp(instants, times, column) for column in values.reshape(len(times), -1).T])


def supply():
    """The corner's supply voltage."""
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise BenchError("SIGNOFF_VDD is not set, so the corner's supply is unknown")
    return float(vdd)


def clock_faults(times, reset, cha, chb, chop_off=None, period=PERIOD):
    """Clock faults of a whole-filter record, judged at half the corner's supply."""
    return clocks.count_faults(times, reset, cha, chb, period, supply() / 2, chop_off=chop_off).total


def includes(paths, folder):
    """.include lines for netlists of the project. A netlist that names $ROOT
    (lpf_top's d_cosim image) is included as a copy in the run folder with the
    project's root filled in, which signoff does only in decks it writes."""
    root = str(Path.cwd().resolve())
    lines = []
    for path in map(Path, paths):
        text = path.read_text()
        if "$ROOT" in text:
            text = text.replace("$ROOT", root)
            # Check the image first: without it ngspice warns and then mostly hangs
            for image in re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', text):
                if not Path(image).is_file() or Path(image).stat().st_size == 0:
                    raise BenchError(f"{path} loads {image}, which is missing or empty; make ctrl builds it")

            # Rename into place, so that runs side by side never read a half-written copy
            path = Path(folder) / f"rooted_{path.name}"
            partial = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
            partial.write_text(text)
            os.replace(partial, path)
        lines.append(f".include {path.resolve()}")
    return "\n".join(lines)


def ready_periods(times, line, release=RELEASE, period=PERIOD):
    """Clock periods from release to ready's rise, judged at half the corner's supply."""
    return ready.rise_periods(times, line, release, period, supply() / 2)


def netlist_coefficients(folder):
    """Branch coefficients of the arrays in the decks that this run simulated.
    An array that a drawn integrator's extraction replaced is read from its
    schematic, which LVS holds equal to the drawing."""
    paths = sorted(Path(folder).glob("*.sp")) + sorted(Path(folder).glob("*.spice"))
    text = "\n".join(path.read_text(errors="replace") for path in paths)
    for integrator in range(1, 6):
        if f".subckt lpf_caps{integrator} " not in text:
            text += "\n" + Path(f"cells/lpf_caps{integrator}.spice").read_text()
    return netlist.coefficients(netlist.read_arrays(text))


def mode_list(coefficients):
    """The ladder's poles, one of each conjugate pair."""
    return [pole for pole in ladder.poles(coefficients) if pole.imag >= 0]


def read_raw(path):
    """{vector: numpy array} of an ngspice ASCII raw file holding one plot;
    complex vectors come back complex."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written; the simulation did not finish")
    text = path.read_text(errors="replace")
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise BenchError(f"{path} has no Values section")
    header = dict(line.partition(":")[::2] for line in head.split("\n") if ":" in line and not line.startswith("\t"))
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path} has no variable or point count") from None
    names = [line.split()[1] for line in head.split("\nVariables:\n")[1].strip().split("\n")]
    if len(names) != count:
        raise BenchError(f"{path} lists {len(names)} variables, its header says {count}")
    try:
        numbers = [complex(*map(float, word.split(","))) if "," in word else float(word) for word in body.split()]
    except ValueError as error:
        raise BenchError(f"{path} has an unreadable value: {error}") from None
    if len(numbers) != points * (count + 1):
        raise BenchError(f"{path} holds {len(numbers)} numbers, expected {points * (count + 1)}")
    table = np.array(numbers).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds NaN or inf")
    return {name: table[:, k] for k, name in enumerate(names)}
