# ---------------------------------------------------------------------------
# test_readiness.py   ready against the model's settling
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from lpf import readiness

THRESHOLD = 0.7e-3


def record(output, ready, mode=None, reset=None, value=0.7):
    count = len(output)
    return {"time": np.arange(count, dtype=float), "input": np.full(count, value), "output": np.asarray(output, float),
            "reset": np.zeros(count) if reset is None else np.asarray(reset, float),
            "mode": np.zeros(count) if mode is None else np.asarray(mode, float),
            "pin": np.zeros(count), "ready": np.asarray(ready, float)}


def step(count, rise, tau=32.0):
    periods = np.arange(count)
    output = 0.7 * (1 - np.exp(-periods / tau))
    return output, (periods >= rise).astype(float)


def test_late_ready_passes_and_early_ready_fails():
    output, ready = step(600, 240)
    assert readiness.early_ready(record(output, ready), THRESHOLD, 400)[0] == 0

    # 0.7 V exp(-t/32) falls below 0.7 mV after 221.05 periods, so rows 200 to 221 fail
    output, ready = step(600, 200)
    count, worst = readiness.early_ready(record(output, ready), THRESHOLD, 400)
    assert count == 22
    assert worst == pytest.approx(0.7 * np.exp(-200 / 32), rel=1e-3)


def test_ready_in_reset_fails():
    output, ready = step(600, 240)
    reset = np.zeros(600)
    reset[300:302] = 1
    output[300:302] = 0.7
    assert readiness.early_ready(record(output, ready, reset=reset), THRESHOLD, 250)[0] == 2


def test_each_mode_has_its_own_value():
    output = np.r_[np.full(500, 0.7), np.full(500, 0.714)]
    mode = np.r_[np.zeros(500), np.ones(500)]
    ready = np.ones(1000)
    assert readiness.early_ready(record(output, ready, mode=mode), THRESHOLD, 400)[0] == 0
    ready[500] = 1
    output[500:505] = 0.7
    assert readiness.early_ready(record(output, ready, mode=mode), THRESHOLD, 400)[0] == 5


def test_short_runs_fail():
    output, ready = step(300, 240)
    with pytest.raises(readiness.ReadinessError):
        readiness.early_ready(record(output, ready), THRESHOLD, 400)


def test_missing_and_garbled_records(tmp_path):
    with pytest.raises(readiness.ReadinessError):
        readiness.read_record(tmp_path / "record.txt")
    path = tmp_path / "record.txt"
    path.write_text("0 0.7 0.1 0 0 0 1\n1 0.7 0.1 0 0 0 x\n")
    with pytest.raises(readiness.ReadinessError):
        readiness.read_record(path)
    path.write_text("0 0.7 0.1 0 0 0 2\n1 0.7 0.1 0 0 0 1\n")
    with pytest.raises(readiness.ReadinessError):
        readiness.read_record(path)
