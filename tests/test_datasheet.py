# ---------------------------------------------------------------------------
# test_datasheet.py   Results tables of the datasheet
# ---------------------------------------------------------------------------
import json

import pytest

from lpf import datasheet


def write(folder, text):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + text)
    return path


def test_worst_sample_in_both_orders(tmp_path):
    for order in ("-0.5,0.2", "0.2,-0.5"):
        first, second = order.split(",")
        figures = datasheet.values(write(tmp_path, f"offset,tt sample 1,{first},mV,schematic\n"
                                                   f"offset,tt sample 2,{second},mV,schematic\n"))
        assert datasheet.cell(figures["offset"], "tt") == "-0.5 (worst of 2)"


def test_corner_is_not_mixed_with_another(tmp_path):
    figures = datasheet.values(write(tmp_path, "gain_1k,tt,-0.02,dB,schematic\ngain_1k,ss_cold,-0.03,dB,schematic\n"))
    assert datasheet.cell(figures["gain_1k"], "tt") == "-0.02"
    assert datasheet.cell(figures["gain_1k"], "ff_hot") == "-"


def test_limits():
    assert datasheet.limit({"name": "a", "min": -0.5, "max": 0.5, "unit": "dB"}) == "-0.5 to 0.5 dB"
    assert datasheet.limit({"name": "b", "min": 82, "unit": "dB", "stretch": True}) == "82 dB or more, stretch"
    assert datasheet.limit({"name": "c", "max": 0}) == "0"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.limit({"name": "d"})


def test_missing_and_garbled_values(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path / "values.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(write(tmp_path, "gain_1k,tt,minus,dB,schematic\n"))


def test_timing_table_in_column_order_and_missing_figure(tmp_path):
    logs = {}
    for column, settle in (("tt", 990.0), ("ss_cold", 1200.0)):
        path = tmp_path / f"{column}.log"
        path.write_text("".join(f"{name} = {settle if name.startswith('settle') else 1.5}\n"
                                for name, _ in datasheet.TIMING) + "power_mw = 0.585\n")
        logs[column] = path
    text = datasheet.timing_table(logs, "test", (("power_mw", "power (mW)", "{:.3f}"),))
    assert "     - tt\n     - ss_cold" in text
    assert "     - 990\n     - 1200" in text
    assert text.rstrip().endswith("     - 0.585\n     - 0.585")
    logs["ss_cold"].write_text("step_rise_mv = 1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.timing_table(logs, "test")


def sample(spec, number, text):
    folder = spec / "offset" / f"tt_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_residue_table_in_sample_order(tmp_path):
    for number, residue in ((10, 0.5), (2, 2.2069), (1, 0.6656)):
        sample(tmp_path, number, f"clock_faults = 0\noffset_signed_mv = -0.0016\nresidue_mv = {residue}\n")
    text = datasheet.residue_table(tmp_path)
    assert text.index("   * - 1\n") < text.index("   * - 2\n") < text.index("   * - 10\n")
    assert "     - -0.002\n     - 2.207" in text


def test_residue_table_fails_without_samples_or_figure(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no sample"):
        datasheet.residue_table(tmp_path)
    sample(tmp_path, 1, "offset_signed_mv = 0.1\n")
    with pytest.raises(datasheet.DatasheetError, match="residue_mv"):
        datasheet.residue_table(tmp_path)


def report(folder, cell, size="634.15 by 737.93 um", drc="pass"):
    path = folder / cell / "report.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({
        "verdict": "PASS",
        "figures": {f"{cell}.wiring_fF": 13600.2},
        "checks": {"drc": {"status": drc}, "lvs": {"status": "pass"},
                   "lef": {"items": [{"name": f"{cell}/size", "text": size},
                                     {"name": f"{cell}/pins", "text": "29 pins"}]}}}))


def test_layout_table_reads_every_integrator(tmp_path):
    for k in range(1, 6):
        report(tmp_path, f"lpf_int{k}", drc="fail" if k == 3 else "pass")
    text = datasheet.layout_table(tmp_path)
    assert text.count("634.15 by 737.93") == 5
    assert "     - 13.60" in text
    assert text.count("     - failed") == 1


def test_layout_table_fails_on_a_missing_report_or_size(tmp_path):
    for k in range(1, 5):
        report(tmp_path, f"lpf_int{k}")
    with pytest.raises(datasheet.DatasheetError, match="lpf_int5"):
        datasheet.layout_table(tmp_path)
    report(tmp_path, "lpf_int5", size="")
    with pytest.raises(datasheet.DatasheetError, match="no LEF size"):
        datasheet.layout_table(tmp_path)


def test_locked_rows_need_the_lock_only_where_one_is_included(tmp_path):
    config = tmp_path / "block.toml"
    config.write_text('name = "block"\n[[spec]]\nname = "own"\nfigure = "b.x"\nmax = 1\n')
    assert datasheet.rows(config, locked=True, includes_lock=False) == []
    assert [row["name"] for row in datasheet.rows(config, locked=False)] == ["own"]
    with pytest.raises(datasheet.DatasheetError, match="includes no limits file"):
        datasheet.rows(config, locked=True)
