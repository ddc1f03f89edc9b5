# ---------------------------------------------------------------------------
# test_bench.py   Reading bench results and capacitor arrays
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from lpf import bench, capacitors, ladder, netlist


# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------
def write_record(path, times, columns):
    rows = [" ".join(f"{t:.12e} {value:.12e}" for value in values) for t, values in zip(times, columns)]
    path.write_text("\n".join(rows) + "\n")


def test_missing_record_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="was not written"):
        bench.read_wrdata(tmp_path / "none.dat", 2)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("0 1 0 2\n1e-6 x 1e-6 3\n")
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.read_wrdata(path, 2)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "short.dat"
    write_record(path, [0, 1e-6, 2e-6], [[1], [2], [3]])
    with pytest.raises(bench.BenchError, match="expected 4 columns"):
        bench.read_wrdata(path, 2)


def test_samples_land_before_each_edge(tmp_path):
    step = bench.PERIOD / 16
    times = np.arange(0, 200) * step + bench.RELEASE - 16 * step
    path = tmp_path / "ramp.dat"
    write_record(path, times, np.column_stack([times, -times]))
    read_times, values = bench.read_wrdata(path, 2)
    samples = bench.ladder_samples(read_times, values, 4)
    expected = bench.RELEASE + bench.PERIOD * np.arange(1, 5) - step
    assert np.allclose(samples[:, 0], expected, rtol=0, atol=1e-15)
    assert np.allclose(samples[:, 1], -expected, rtol=0, atol=1e-15)


def test_samples_between_points_interpolate():
    # a ramp on uneven points, none of them at a sampling instant
    times = np.cumsum(np.tile([0.3, 1.1, 0.7], 300)) * bench.PERIOD / 13
    values = np.column_stack([2e4 * times + 0.5, -3e4 * times])
    samples = bench.ladder_samples(times, values, 4)
    expected = bench.RELEASE + bench.PERIOD * np.arange(1, 5) - bench.AHEAD
    assert samples.shape == (4, 2)
    assert np.allclose(samples[:, 0], 2e4 * expected + 0.5, rtol=1e-12, atol=0)
    assert np.allclose(samples[:, 1], -3e4 * expected, rtol=1e-12, atol=0)


def test_samples_before_record_fail():
    times = np.linspace(bench.RELEASE + bench.PERIOD, 3 * bench.RELEASE, 777)
    with pytest.raises(bench.BenchError, match="after the first sample"):
        bench.ladder_samples(times, np.zeros((777, 1)), 4)


def test_short_record_fails():
    step = bench.PERIOD / 16
    times = np.arange(0, 150) * step
    with pytest.raises(bench.BenchError, match="before the last sample"):
        bench.ladder_samples(times, np.zeros((150, 1)), 4)


# ---------------------------------------------------------------------------
# Capacitor arrays
# ---------------------------------------------------------------------------
def small_arrays():
    return {1: {"integrate": 20, "input": 4, "self": 3, "from2": 3},
            2: {"integrate": 20, "from1": 2, "from3": 2},
            3: {"integrate": 20, "from2": 2, "from4": 2},
            4: {"integrate": 20, "from3": 2, "from5": 2},
            5: {"integrate": 10, "from4": 2, "self": 1}}


def write_arrays(folder, plan):
    return [capacitors.write_cell(integrator, arrays, folder) for integrator, arrays in plan.items()]


def test_ratios_and_signs_from_units(tmp_path):
    coefficients = netlist.coefficients(netlist.read(write_arrays(tmp_path, small_arrays())))
    assert coefficients[(1, "in")] == pytest.approx(4 / 20)
    assert coefficients[(1, 1)] == pytest.approx(-3 / 20)
    assert coefficients[(2, 1)] == pytest.approx(2 / 20)
    assert coefficients[(2, 3)] == pytest.approx(-2 / 20)
    assert coefficients[(5, 5)] == pytest.approx(-1 / 10)


def test_swapped_plates_fail(tmp_path):
    paths = write_arrays(tmp_path, small_arrays())
    text = paths[2].read_text().replace("from2_top_p from2_bottom_p sky130", "from2_bottom_p from2_top_p sky130", 1)
    paths[2].write_text(text)
    with pytest.raises(netlist.NetlistError, match="not top to bottom"):
        netlist.read(paths)


def test_missing_integrator_fails(tmp_path):
    paths = write_arrays(tmp_path, small_arrays())
    with pytest.raises(netlist.NetlistError, match="need 1 to 5"):
        netlist.read(paths[:4])


def test_missing_branch_fails(tmp_path):
    plan = small_arrays()
    del plan[3]["from4"]
    with pytest.raises(netlist.NetlistError, match="no array from4"):
        netlist.coefficients(netlist.read(write_arrays(tmp_path, plan)))


def test_committed_arrays_keep_the_response():
    paths = [f"cells/lpf_caps{integrator}.spice" for integrator in range(1, 6)]
    quantized = ladder.response(netlist.coefficients(netlist.read(paths)), [1000.0, 8000.0])[:, 4]
    ideal = ladder.response(ladder.scaled(), [1000.0, 8000.0])[:, 4]
    assert 20 * np.log10(abs(quantized[0]) / abs(ideal[0])) == pytest.approx(0, abs=0.1)
    assert 20 * np.log10(abs(quantized[1]) / abs(ideal[1])) == pytest.approx(0, abs=0.5)


def test_committed_arrays_match_generator(tmp_path):
    plan = capacitors.allocate()
    for integrator, arrays in plan.items():
        built = capacitors.write_cell(integrator, arrays, tmp_path).read_text()
        assert built == open(f"cells/lpf_caps{integrator}.spice").read()


# ---------------------------------------------------------------------------
# Offset gain
# ---------------------------------------------------------------------------
def test_offset_gains_match_hand_analysis():
    # The plan's hand analysis gives 2.83, 1.61, 1.72, 1.25 and 1.26.
    gains = [ladder.offset_gain(ladder.scaled(), k, 3000) for k in range(1, 6)]
    assert gains[0] == pytest.approx(2.83, rel=0.02)
    assert gains[1] == pytest.approx(1.61, rel=0.05)
    assert gains[3] == pytest.approx(1.25, rel=0.05)
    assert abs(gains[0]) > abs(gains[1])


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------
RAW = """Title: * test
Date: none
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tgain\tvoltage
Values:
 0\t1.000e+01,0.000e+00
\t2.000e+00,-1.000e+00
 1\t2.000e+01,0.000e+00
\t1.000e+00,5.000e-01
"""


def test_raw_file_reads_complex_values(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(RAW)
    vectors = bench.read_raw(path)
    assert vectors["frequency"].real.tolist() == [10.0, 20.0]
    assert vectors["gain"].tolist() == [2 - 1j, 1 + 0.5j]


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_text(RAW.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(bench.BenchError, match="expected 6"):
        bench.read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="was not written"):
        bench.read_raw(tmp_path / "none.raw")


# ---------------------------------------------------------------------------
# Coefficients of a run with a drawn integrator
# ---------------------------------------------------------------------------
def test_extracted_array_comes_from_its_schematic(tmp_path):
    # the run's netlist lacks lpf_caps5, as it does when lpf_int5 is extracted
    text = "\n".join(Path(f"cells/lpf_caps{k}.spice").read_text() for k in range(1, 5))
    (tmp_path / "cells.spice").write_text(text)
    whole = netlist.coefficients(netlist.read([f"cells/lpf_caps{k}.spice" for k in range(1, 6)]))
    assert bench.netlist_coefficients(tmp_path) == whole


# ---------------------------------------------------------------------------
# Includes of the project's netlists
# ---------------------------------------------------------------------------
def test_root_is_filled_in_a_copy(tmp_path, monkeypatch):
    project = tmp_path / "project"
    (project / "cells").mkdir(parents=True)
    (project / "cells/top.spice").write_text('.model logic d_cosim sim_args=["$ROOT/build/a.vvp"]\n')
    (project / "build").mkdir()
    (project / "build/a.vvp").write_text("#! vvp\n")
    (project / "cells/plain.spice").write_text("R1 a b 1k\n")
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.chdir(project)

    lines = bench.includes(["cells/plain.spice", "cells/top.spice"], folder).split("\n")
    assert lines == [f".include {project / 'cells/plain.spice'}", f".include {folder / 'rooted_top.spice'}"]
    assert (folder / "rooted_top.spice").read_text() == f'.model logic d_cosim sim_args=["{project}/build/a.vvp"]\n'
    assert "$ROOT" in (project / "cells/top.spice").read_text()


def test_missing_image_fails(tmp_path, monkeypatch):
    (tmp_path / "top.spice").write_text('.model logic d_cosim sim_args=["$ROOT/build/none.vvp"]\n')
    monkeypatch.chdir(tmp_path)
    with pytest.raises(bench.BenchError, match="missing or empty"):
        bench.includes(["top.spice"], tmp_path)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(FileNotFoundError):
        bench.includes(["cells/none.spice"], tmp_path)

