# ---------------------------------------------------------------------------
# netlist.py   Capacitor ratios read from the integrators' arrays
# ---------------------------------------------------------------------------
import re
from pathlib import Path

from lpf import ladder
from lpf.capacitors import EDGE_GROWTH, UNIT_MODEL, branch_name

_SUBCKT = re.compile(r"^\.subckt\s+(lpf_caps([1-5]))\s+(.*?)$(.*?)^\.ends", re.I | re.M | re.S)
_UNIT   = re.compile(rf"^x\S*\s+(\S+)\s+(\S+)\s+{UNIT_MODEL}\s+(.*)$", re.I | re.M)
_SIZE   = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)", re.I)


class NetlistError(ValueError):
    pass


def read_arrays(text):
    """{integrator: {array: {"p": units, "n": units, "area": um2 of one unit}}}."""
    found = {}
    for match in _SUBCKT.finditer(text):
        integrator = int(match[2])
        arrays = {}
        for top, bottom, rest in _UNIT.findall(match[4]):
            name, plate, side = _split(top)
            if plate != "top" or _split(bottom) != (name, "bottom", side):
                raise NetlistError(f"lpf_caps{integrator}: unit between {top} and {bottom} is not top to bottom of one array")
            sizes = {key.lower(): float(value) for key, value in _SIZE.findall(rest)}
            if set(sizes) != {"w", "l"}:
                raise NetlistError(f"lpf_caps{integrator}: unit of {name} has no W and L")
            area = (sizes["w"] + EDGE_GROWTH) * (sizes["l"] + EDGE_GROWTH)
            entry = arrays.setdefault(name, {"p": 0, "n": 0, "area": area})
            if abs(entry["area"] - area) > 1e-9:
                raise NetlistError(f"lpf_caps{integrator}: {name} mixes unit sizes")
            entry[side] += 1
        found[integrator] = arrays
    if sorted(found) != [1, 2, 3, 4, 5]:
        raise NetlistError(f"capacitor arrays found for integrators {sorted(found)}, need 1 to 5")
    return found


def _split(node):
    match = re.fullmatch(r"(\w+?)_(top|bottom)_([pn])", node)
    if not match:
        raise NetlistError(f"node {node} is not ARRAY_top|bottom_p|n")
    return match[1], match[2], match[3]


def coefficients(arrays):
    """Signed branch coefficients keyed as in the ladder, from unit counts."""
    result = {}
    for (integrator, source), sign in ladder.SIGNS.items():
        cell = arrays[integrator]
        name = branch_name(integrator, source)
        for wanted in (name, "integrate"):
            if wanted not in cell:
                raise NetlistError(f"lpf_caps{integrator} has no array {wanted}")
        branch = (cell[name]["p"] + cell[name]["n"]) * cell[name]["area"]
        integrate = (cell["integrate"]["p"] + cell["integrate"]["n"]) * cell["integrate"]["area"]
        result[(integrator, source)] = (1 if sign > 0 else -1) * branch / integrate
    return result


def capacitances(arrays, density):
    """{integrator: {array: farads per side}} at an area density in F/um2."""
    return {integrator: {name: (entry["p"] + entry["n"]) / 2 * entry["area"] * density
                         for name, entry in cell.items()}
            for integrator, cell in arrays.items()}


def read(paths):
    return read_arrays("\n".join(Path(path).read_text() for path in paths))
