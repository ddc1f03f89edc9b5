# ---------------------------------------------------------------------------
# test_extraction.py   Merged fingers and capacitors of an extraction
# ---------------------------------------------------------------------------
import pytest

from lpf import extraction

PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"


def netlist(*body):
    return "\n".join(["* cell, extracted", ".subckt cell a b g vdd vss", *body, ".ends cell"])


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xm")]


def values(words):
    return dict(word.split("=") for word in words if "=" in word)


def capacitors(text):
    return {tuple(line.split()[1:3]): float(line.split()[3]) for line in text.splitlines() if line.startswith("Cw")}


# ---------------------------------------------------------------------------
# Fingers
# ---------------------------------------------------------------------------
def test_fingers_in_both_orientations_merge_with_their_areas():
    text = extraction.merge(netlist(
        f"X0 a g b vdd {PFET} ad=1 pd=4 as=3 ps=8 w=5 l=2",
        f"X1 b g a vdd {PFET} ad=3 pd=8 as=1 ps=4 w=5 l=2",
        f"X2 a g b vdd {PFET} ad=2 pd=6 as=2 ps=6 w=5 l=2"))
    [device] = devices(text)
    assert device[1:5] == ["a", "g", "b", "vdd"]
    found = values(device)
    assert (found["m"], found["mult"]) == ("3", "3")
    assert float(found["ad"]) == pytest.approx(4 / 3, rel=1e-5)
    assert float(found["as"]) == pytest.approx(8 / 3, rel=1e-5)
    assert float(found["pd"]) == pytest.approx(14 / 3, rel=1e-5)
    assert float(found["ps"]) == pytest.approx(22 / 3, rel=1e-5)


def test_fingers_of_other_size_gate_or_kind_stay_apart():
    text = extraction.merge(netlist(
        f"X0 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15",
        f"X1 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=1 l=0.15",
        f"X2 a vdd b vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15",
        f"X3 a g b vdd {PFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15",
        f"X4 a g vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15"))
    assert len(devices(text)) == 5
    assert all(values(device)["m"] == "1" for device in devices(text))


def test_units_pass_unchanged_and_shorted_dummies_go():
    unit = "X5 a b sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65"
    dummy = "X6 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65"
    text = extraction.merge(netlist(f"X0 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15", unit, dummy, unit))
    assert text.count(unit) == 2
    assert "X6" not in text


# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------
def test_small_couplings_go_to_ground_and_every_net_keeps_its_total():
    found = extraction.reduce_capacitors([("a", "b", 0.4e-15), ("a", "vss", 2e-15), ("vss", "a", 1e-15),
                                          ("a", "g", 3e-15), ("b", "b", 5e-15)])
    assert found == pytest.approx({("a", "vss"): 3.4e-15, ("b", "vss"): 0.4e-15, ("a", "g"): 3e-15})


def test_coupling_at_the_threshold_stays():
    found = extraction.reduce_capacitors([("b", "a", 1e-15)])
    assert found == {("a", "b"): 1e-15}


# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("line", [
    f"X0 a g b vss {NFET} ad=1 pd=4 as=1 w=2 l=0.15",
    f"X0 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15 m=2",
    f"X0 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15 oops",
    "R0 a b 1k",
    "Cw0 a b 1f",
    "Cw0 a b -1e-15",
])
def test_garbled_lines_fail(line):
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(netlist(f"X9 a g b vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.15", line))


def test_two_subcircuits_or_no_device_fail():
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(netlist() + "\n" + netlist())
    with pytest.raises(extraction.ExtractionError):
        extraction.merge(netlist("Cw0 a b 1e-15"))
