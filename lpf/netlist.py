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


def coefficients(arrays, signs=None):
    """Signed branch coefficients keyed as in the ladder, from unit counts,
    with the ladder's signs or with those that read_wiring traced."""
    result = {}
    for (integrator, source), sign in (signs or ladder.SIGNS).items():
        cell = arrays[integrator]
        name = branch_name(integrator, source)
        for wanted in (name, "integrate"):
            if wanted not in cell:
                raise NetlistError(f"lpf_caps{integrator} has no array {wanted}")
        branch = (cell[name]["p"] + cell[name]["n"]) * cell[name]["area"]
        integrate = (cell["integrate"]["p"] + cell["integrate"]["n"]) * cell["integrate"]["area"]
        result[(integrator, source)] = (0 if sign == 0 else 1 if sign > 0 else -1) * branch / integrate
    return result


def capacitances(arrays, density):
    """{integrator: {array: farads per side}} at an area density in F/um2."""
    return {integrator: {name: (entry["p"] + entry["n"]) / 2 * entry["area"] * density
                         for name, entry in cell.items()}
            for integrator, cell in arrays.items()}


def read(paths):
    return read_arrays("\n".join(Path(path).read_text() for path in paths))


# ---------------------------------------------------------------------------
# Branch signs from the wiring
# ---------------------------------------------------------------------------
_SWITCHES = ("lpf_tg", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
             "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


def _subcircuits(text):
    """{name: (ports, [(instance, nodes, model)])} with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = (words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends" and current:
            found.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current and head.startswith("x"):
            plain = [w.lower() for w in words[1:] if "=" not in w]
            current[2].append((head, plain[:-1], plain[-1]))
    return found


def read_wiring(text):
    """Signed unit {(integrator, source): +1, -1 or 0} of every branch.

    Each branch is traced from the net that its bottom plates sample, through
    lpf_top, to a side of the filter input or of an integrator output, and
    from the summing node that its top plates dump into to the output that
    this node moves. A side wired straight gives +1/2 and a crossed side
    -1/2, so a branch with one side crossed by mistake reads 0.
    """
    circuits = _subcircuits(text)
    if "lpf_top" not in circuits:
        raise NetlistError("no .subckt lpf_top to trace the ladder through")
    top_ports, top_instances = circuits["lpf_top"]
    sides = {}
    for side, port in (("p", "inp"), ("n", "inn")):
        if port not in top_ports:
            raise NetlistError(f"lpf_top has no port {port}")
        sides[port] = ("in", side)
    placed = {}
    for _, nodes, model in top_instances:
        match = re.fullmatch(r"lpf_int([1-5])", model)
        if not match:
            continue
        integrator = int(match[1])
        if model not in circuits:
            raise NetlistError(f"no .subckt {model}")
        ports = circuits[model][0]
        if len(nodes) != len(ports):
            raise NetlistError(f"lpf_top's {model} has {len(nodes)} nodes for {len(ports)} ports")
        placed[integrator] = dict(zip(ports, nodes))
        for side in "pn":
            sides[placed[integrator][f"out{side}"]] = (integrator, side)
    if sorted(placed) != [1, 2, 3, 4, 5]:
        raise NetlistError(f"lpf_top places integrators {sorted(placed)}, need 1 to 5")

    signs = {}
    for integrator, mapping in placed.items():
        ports, instances = circuits[f"lpf_int{integrator}"]
        caps = [entry for entry in instances if entry[2] == f"lpf_caps{integrator}"]
        if len(caps) != 1 or f"lpf_caps{integrator}" not in circuits:
            raise NetlistError(f"lpf_int{integrator} needs exactly one lpf_caps{integrator}")
        plates = dict(zip(circuits[f"lpf_caps{integrator}"][0], caps[0][1]))

        # summing node to the output that it moves
        moves = {}
        for side, sign in (("p", 1), ("n", -1)):
            output = plates.get(f"integrate_bottom_{side}")
            if output not in ("outp", "outn"):
                raise NetlistError(f"lpf_int{integrator}'s integrate_bottom_{side} is on {output}, not an output")
            moves[plates[f"integrate_top_{side}"]] = 1 if output == "outp" else -1

        for name in sorted({port.rsplit("_", 2)[0] for port in plates if port.endswith("_top_p")} - {"integrate"}):
            total, source = 0.0, None
            for side in "pn":
                bottom, top = plates[f"{name}_bottom_{side}"], plates[f"{name}_top_{side}"]
                sampled = _across(instances, bottom, lambda node: node in ports and mapping[node] in sides)
                dumped = _across(instances, top, lambda node: node in moves)
                origin, origin_side = sides[mapping[sampled]]
                if source not in (None, origin):
                    raise NetlistError(f"lpf_int{integrator}'s {name} samples two sources")
                source = origin
                total += 0.5 * (1 if origin_side == "p" else -1) * moves[dumped]
            key = (integrator, source)
            if key not in ladder.SIGNS:
                raise NetlistError(f"lpf_int{integrator}'s {name} samples {source}, which the ladder has no branch from")
            signs[key] = int(round(total))
    missing = set(ladder.SIGNS) - set(signs)
    if missing:
        raise NetlistError(f"no branch found for {sorted(missing, key=str)}")
    return signs


def _across(instances, node, wanted):
    """The node on the far side of the one switch that joins node to a wanted node."""
    found = set()
    for _, nodes, model in instances:
        if model not in _SWITCHES:
            continue
        ends = nodes[:2] if model == "lpf_tg" else [nodes[0], nodes[2]]
        if node in ends:
            other = ends[1] if ends[0] == node else ends[0]
            if wanted(other):
                found.add(other)
    if len(found) != 1:
        raise NetlistError(f"node {node} reaches {sorted(found) or 'nothing'} through its switches, expected one")
    return found.pop()


# ---------------------------------------------------------------------------
# Edits of one subcircuit for test copies
# ---------------------------------------------------------------------------
def rename_nodes(text, cell, select, old, new, count):
    """The netlist with node `old` renamed `new` on the devices of `cell`
    whose four nodes `select` accepts: `count` of them, or one or more for None."""
    match = re.search(rf"(?ms)^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise NetlistError(f"the netlist holds no subcircuit {cell}")
    lines, found = [], 0
    for line in match[0].splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and old in words[1:5] and select(words[1:5]):
            words[1:5] = [new if node == old else node for node in words[1:5]]
            line = " ".join(words)
            found += 1
        lines.append(line)
    if found != count and not (count is None and found):
        raise NetlistError(f"{cell} has {found} devices to rename {old} on, expected {count or 'one or more'}")
    return text[:match.start()] + "\n".join(lines) + text[match.end():]


def add_line(text, cell, line):
    """The netlist with `line` added at the end of subcircuit `cell`."""
    changed, found = re.subn(rf"(?m)^\.ends\s+{cell}\b", f"{line}\n.ends {cell}", text)
    if found != 1:
        raise NetlistError(f"the netlist has {found} ends of {cell}, expected one")
    return changed
