# ---------------------------------------------------------------------------
# readiness.py   ready held against the model's settling
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

COLUMNS = ("time", "input", "output", "reset", "mode", "pin", "ready")


class ReadinessError(RuntimeError):
    pass


def read_record(path):
    """The logic bench's record, one row a period, as named columns."""
    path = Path(path)
    if not path.is_file():
        raise ReadinessError(f"{path} was not written; the logic bench did not finish")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ReadinessError(f"{path} has an unreadable line: {error}") from None
    if table.shape[1] != len(COLUMNS) or table.shape[0] < 2:
        raise ReadinessError(f"{path} holds {table.shape[1]} columns and {table.shape[0]} rows, expected {len(COLUMNS)} columns")
    flags = table[:, 3:]
    if not np.all(np.isin(flags, (0, 1))):
        raise ReadinessError(f"{path} holds a flag that is neither 0 nor 1")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def segments(record):
    """Runs of rows with one input, one mode and reset low, as (key, first, last)."""
    keys = list(zip(record["input"], record["mode"], record["reset"]))
    found, first = [], 0
    for index in range(1, len(keys) + 1):
        if index == len(keys) or keys[index] != keys[first]:
            if keys[first][2] == 0:
                found.append((keys[first][:2], first, index - 1))
            first = index
    return found


def settled_values(record, shortest):
    """Each (input, mode)'s settled output, the mean of the last two rows of its
    longest run, which must span at least `shortest` rows."""
    longest = {}
    for key, first, last in segments(record):
        if key not in longest or last - first > longest[key][1] - longest[key][0]:
            longest[key] = (first, last)
    values = {}
    for key, (first, last) in longest.items():
        if last - first + 1 < shortest:
            raise ReadinessError(f"input {key[0]} V in mode {int(key[1])} never lasts {shortest} periods, so its settled value is unknown")
        values[key] = float(np.mean(record["output"][last - 1:last + 1]))
    return values


def early_ready(record, threshold, shortest):
    """Rows with ready high while reset is high or the output is more than
    `threshold` from its settled value, and the largest such distance."""
    values = settled_values(record, shortest)
    count, worst = 0, 0.0
    for index in np.flatnonzero(record["ready"] == 1):
        if record["reset"][index] == 1:
            count += 1
            continue
        error = abs(record["output"][index] - values[(record["input"][index], record["mode"][index])])
        if error > threshold:
            count += 1
            worst = max(worst, error)
    return count, worst
