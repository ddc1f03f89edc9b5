#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# extraction.py   Extracted integrator with its parallel fingers merged
# ---------------------------------------------------------------------------
import argparse
import re
from pathlib import Path

MOS       = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
GROUND    = "vss"
COUPLING  = 1e-15            # F, smaller couplings are split to ground


class ExtractionError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def logical_lines(text):
    """Lines with their '+' continuations joined, comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(words, line):
    values = {}
    for word in words:
        match = PARAMETER.match(word)
        if not match:
            raise ExtractionError(f"unparsed parameter '{word}' in: {line}")
        values[match[1].lower()] = match[2]
    return values


def read(text):
    """(header, MOS fingers, other devices, capacitors) of one flat subcircuit."""
    lines = logical_lines(text)
    headers = [line for line in lines if line.lower().startswith(".subckt")]
    ends = [line for line in lines if line.lower().startswith(".ends")]
    if len(headers) != 1 or len(ends) != 1:
        raise ExtractionError("the netlist must hold exactly one flat subcircuit")

    fingers, others, capacitors = [], [], []
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first.startswith((".subckt", ".ends")):
            continue
        if first.startswith("x") and len(words) >= 6 and MOS.match(words[5]):
            fingers.append({"nodes": words[1:5], "model": words[5], "values": parameters(words[6:], line)})
        elif first.startswith("x") and len(words) >= 4 and "=" not in words[1] + words[2] + words[3]:
            # A dummy unit with both plates on one net holds no charge
            if words[1] != words[2]:
                others.append(line)
        elif first.startswith("c") and len(words) == 4:
            try:
                value = float(words[3])
            except ValueError:
                raise ExtractionError(f"unparsed capacitance in: {line}") from None
            capacitors.append((words[1], words[2], value))
        else:
            raise ExtractionError(f"unparsed line: {line}")
    return headers[0], fingers, others, capacitors


# ---------------------------------------------------------------------------
# Reduction
# ---------------------------------------------------------------------------
def merge_fingers(fingers):
    """One device a group of fingers that share model, size, gate, bulk and channel nets."""
    groups = {}
    for finger in fingers:
        drain, gate, source, bulk = finger["nodes"]
        values = finger["values"]
        try:
            size = (float(values["w"]), float(values["l"]))
            areas = [float(values[key]) for key in ("ad", "as", "pd", "ps")]
        except (KeyError, ValueError):
            raise ExtractionError(f"a finger of {finger['model']} lacks w, l, ad, as, pd or ps") from None
        if "m" in values or "mult" in values or float(values.get("nf", 1)) != 1:
            raise ExtractionError(f"a finger of {finger['model']} is already multiplied")
        key = (finger["model"], size, gate, bulk, frozenset((drain, source)))
        group = groups.setdefault(key, {"nodes": [drain, gate, source, bulk], "count": 0, "areas": [0.0] * 4})
        if group["nodes"][0] != drain:
            areas = [areas[1], areas[0], areas[3], areas[2]]
        group["count"] += 1
        group["areas"] = [total + area for total, area in zip(group["areas"], areas)]
    merged = []
    for (model, (width, length), *_), group in groups.items():
        count = group["count"]
        ad, as_, pd, ps = (total / count for total in group["areas"])
        merged.append((group["nodes"], model, width, length, count, (ad, as_, pd, ps)))
    return merged


def reduce_capacitors(capacitors, ground=GROUND, coupling=COUPLING):
    """Parallel capacitors summed, and couplings below `coupling` split to ground at both ends.

    Each net keeps its whole capacitance, so a switched node sees the load
    that Magic found, while hundreds of femtofarad-scale couplings leave the
    matrix."""
    totals = {}
    for first, second, value in capacitors:
        if value < 0:
            raise ExtractionError(f"negative capacitance between {first} and {second}")
        if first == second:
            continue
        if ground not in (first, second) and value < coupling:
            pairs = [(first, ground), (second, ground)]
        else:
            pairs = [(first, second)]
        for pair in pairs:
            key = tuple(sorted(pair))
            totals[key] = totals.get(key, 0.0) + value
    return totals


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------
def write(header, merged, others, capacitors, source_name):
    name = header.split()[1]
    lines = [f"* {name}, {source_name} with parallel fingers merged by lpf/extraction.py", header]
    for index, (nodes, model, width, length, count, (ad, as_, pd, ps)) in enumerate(merged):
        lines.append(f"Xm{index} {' '.join(nodes)} {model} w={width:g} l={length:g} nf=1 "
                     f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g} m={count} mult={count}")
    lines.extend(others)
    for index, ((first, second), value) in enumerate(sorted(capacitors.items())):
        lines.append(f"Cw{index} {first} {second} {value:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def merge(text, source_name="Magic's extraction", ground=GROUND, coupling=COUPLING):
    header, fingers, others, capacitors = read(text)
    if not fingers:
        raise ExtractionError("the netlist holds no MOS finger")
    return write(header, merge_fingers(fingers), others, reduce_capacitors(capacitors, ground, coupling), source_name)


def main():
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--coupling", type=float, default=COUPLING, help="F, smaller couplings go to ground")
    arguments = parser.parse_args()
    source = Path(arguments.source)
    text = merge(source.read_text(), f"{source.name} from Magic", coupling=arguments.coupling)
    Path(arguments.target).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.target).write_text(text)


if __name__ == "__main__":
    main()
