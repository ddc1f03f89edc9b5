#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lpf_int.py   Layout and LEF of the five integrators
# ---------------------------------------------------------------------------
import argparse
from collections import Counter
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "li":    (67, 20), "mcon":  (67, 44), "met1":  (68, 20),
    "via1":  (68, 44), "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20),
    "via3":  (70, 44), "met4":  (71, 20), "capm":  (89, 44), "nsdm":  (93, 44),
    "psdm":  (94, 20), "lvtn":  (125, 44), "npc":  (95, 20), "label": (70, 5),
}

# ---------------------------------------------------------------------------
# Transistor geometry, um
# ---------------------------------------------------------------------------
SD          = 0.43           # source or drain strip between gates
ENDCAP      = 0.13
BAR_GAP     = 0.40           # diffusion edge to gate bar
BAR         = 0.30
PAD_OFFSET  = 0.60           # diffusion edge to gate contact
ISLAND_GAP  = 2.50
TAP_GAP     = 1.10           # row top to tap strip
TAP         = 0.50
TAP_REACH   = 10.0           # islands taller than this get tap columns beside them
CHANNEL_GAP = 2.00           # row top to first track
TRACK       = 0.32           # met2 track width
TRACK_PITCH = 0.56
ROW_GAP     = 1.20           # last track to the next row's lowest shape
SPINE       = 0.40           # met3 and met4 spine width
SPINE_PITCH = 0.80

# ---------------------------------------------------------------------------
# Capacitor array geometry, um
# ---------------------------------------------------------------------------
UNIT        = 15.65          # capm side of one sky130_fd_pr__cap_mim_m3_1
PLATE       = 0.20           # met3 bottom plate beyond capm
PLATE_FOOT  = 1.00           # plate below capm, for the bottom-plate via
UNIT_PITCH  = 17.30          # 1.2 um between bottom plates
MIM_TRACK   = 0.50
MIM_PITCH   = 1.00
TAB         = 0.50
TOP_TAB_X   = 7.825          # top-plate tab, from the unit's left edge
FOOT_TAB_X  = 2.00           # bottom-plate tab
CHANNEL_TOP = 1.60           # capm bottom to the first track
PIN         = 1.00           # port pin, bottom of each port's spine

# Units across and up, inside the dummy ring. Each grid holds exactly the
# integrator's units and its CMFB's six, except lpf_int2's 606, which leave
# one mirrored pair of dummies beside the corners.
GRID = {
    "lpf_int1": (32, 19),
    "lpf_int2": (32, 19),
    "lpf_int3": (26, 20),
    "lpf_int4": (20, 23),
    "lpf_int5": (16, 19),
}
CELLS = Path(__file__).resolve().parent.parent / "cells"

# ---------------------------------------------------------------------------
# Rows of transistors, bottom to top
# ---------------------------------------------------------------------------
# An island is one diffusion: kind, W, L and its terminals from left to right
# as source or drain nets with the gate nets between them. A gate net in
# brackets is drawn on the bar below the diffusion, every other one on the bar
# above. Matched pairs are interleaved ABBA.

# Draw every finger of the OTA's current sources at the schematic's unit W,
# because lpf_bias's replica copies that unit: wider fingers fall in other
# model bins, and 8 % more sink current put the outputs 25 mV below vcmo.
# The sinks and loads sit inside the choppers, so their groups are
# interleaved ABAB rather than centred. The loads are L 2, the tail L 1.
SINK_N, SINK_P = ["vss", "vbn", "fold_n", "vbn"], ["vss", "vbn", "fold_p", "vbn"]
CMC_N,  CMC_P  = ["vss", "cmc", "fold_n", "cmc"], ["vss", "cmc", "fold_p", "cmc"]
PAIR_A, PAIR_B = ["tail", "gate_a", "fold_n", "gate_a"], ["tail", "[gate_b]", "fold_p", "[gate_b]"]
LOAD_N, LOAD_P = ["vdd", "vbp", "load_n", "vbp"], ["vdd", "vbp", "load_p", "vbp"]
NCAS_N, NCAS_P = ["ncas_n", "vbnc", "outn", "vbnc"], ["ncas_p", "vbnc", "outp", "vbnc"]
PCAS_N, PCAS_P = ["pcas_n", "vbpc", "outn", "vbpc"], ["pcas_p", "vbpc", "outp", "vbpc"]
TAIL           = 7 * ["vdd", "vbp", "tail", "vbp"] + ["vdd", "vbp", "tail"]


def abba(first, second, end):
    return first + second + second + first + [end]


def abba_pair():
    return abba(PAIR_A, PAIR_B, "tail")[:-1] + abba(PAIR_A, PAIR_B, "tail")


CURRENT_ROW = ("nmos", "vss", [
    ("nlvt", 3.0,  4.0,  4 * (SINK_N + SINK_P) + ["vss"]),
    ("nlvt", 3.0,  4.0,  3 * (CMC_N + CMC_P) + ["vss"]),
    ("nstd", 5.0,  2.0,  3 * NCAS_N + ["ncas_n"]),
    ("nstd", 5.0,  2.0,  3 * NCAS_P + ["ncas_p"]),
])
TAIL_ROW = ("pmos", "vdd", [
    ("plvt", 5.0,  1.0,  TAIL),
    ("plvt", 5.0,  2.0,  6 * (LOAD_N + LOAD_P) + ["vdd"]),
])
PAIR_ROW = ("pair", "tail", [
    ("plvt", 63.0, 0.5,  abba_pair()),
])


def switch_rows(block):
    """The n and p switch rows: choppers, branches, reset and CMFB."""
    bottoms_n, bottoms_p, tops = [], [], []
    for branch in block.branches:
        source_p, source_n = branch["source"]
        sample, transfer = branch["sample"], branch["transfer"]
        low = f"{branch['name']}_bottom_p", f"{branch['name']}_bottom_n"
        if branch["short"]:
            middle = [low[0], f"[{transfer}]", low[1]]
        else:
            middle = [low[0], f"[{transfer}]", "vcmo", f"[{transfer}]", low[1]]
        bottoms_n.append(("nlvt", 2.0, 0.15, [source_p, sample] + middle + [sample, source_n]))
        middle_p = [net if not net.startswith("[") else f"[{transfer}_n]" for net in middle]
        bottoms_p.append(("plvt", 6.0, 0.35, [source_p, f"{sample}_n"] + middle_p + [f"{sample}_n", source_n]))
        top = f"{branch['name']}_top_p", f"{branch['name']}_top_n"
        dump, reset = branch["dump"], branch["reset"]
        tops.append(("nlvt", 2.0, 0.15, ["sump", dump, top[0], f"[{reset}]", "vcmi", f"[{reset}]", top[1], dump, "sumn"]))

    share, refresh = block.share, block.refresh
    switches_n = ("nmos", "vss", [
        ("nlvt", 1.0,  0.15, ["gate_a", "cha", "sumn", "[chb]", "gate_b", "cha", "sump", "[chb]", "gate_a"]),
        ("nlvt", 2.0,  0.15, ["ncas_n", "cha", "fold_n", "[chb]", "ncas_p", "cha", "fold_p", "[chb]", "ncas_n"]),
        *bottoms_n,
        *tops,
        ("nlvt", 2.0,  0.15, ["sump", "reset", "vcmi", "reset", "sumn"]),
        ("nlvt", 2.0,  0.15, ["outp", "reset", "outn"]),
        ("nlvt", 2.0,  0.15, ["outp", share, "cmfb_bottom_p", f"[{refresh}]", "vcmo", f"[{refresh}]", "cmfb_bottom_n", share, "outn"]),
        ("nlvt", 2.0,  0.15, ["cmc", share, "cmfb_top_p", f"[{refresh}]", "vcmc", f"[{refresh}]", "cmfb_top_n", share, "cmc"]),
    ])
    switches_p = ("pmos", "vdd", [
        ("plvt", 4.0,  0.35, ["pcas_n", "cha_n", "load_n", "[chb_n]", "pcas_p", "cha_n", "load_p", "[chb_n]", "pcas_n"]),
        *bottoms_p,
        ("plvt", 6.0,  0.35, ["outp", "reset_n", "outn"]),
        ("plvt", 6.0,  0.35, ["outp", f"{share}_n", "cmfb_bottom_p", f"[{refresh}_n]", "vcmo", f"[{refresh}_n]", "cmfb_bottom_n", f"{share}_n", "outn"]),
        ("plvt", 5.0,  2.0,  6 * PCAS_N + ["pcas_n"]),
        ("plvt", 5.0,  2.0,  6 * PCAS_P + ["pcas_p"]),
    ])
    return [CURRENT_ROW, switches_n, switches_p, TAIL_ROW, PAIR_ROW]


# ---------------------------------------------------------------------------
# Integrator from its netlists
# ---------------------------------------------------------------------------
def statements(path):
    """Cards of a SPICE file as word lists, continuations joined."""
    cards = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += line[1:].split()
        elif line.strip() and not line.startswith("*"):
            cards.append(line.split())
    return cards


class Block:
    """Ports, branches, phases and unit counts of lpf_intK."""

    def __init__(self, name):
        self.name = name
        self.columns, self.rows = GRID[name]
        cards = {card[0]: card for card in statements(CELLS / f"{name}.spice")}
        self.ports = cards[".subckt"][2:]
        cmfb = cards["Xcmfb"]
        self.refresh, self.share = cmfb[6], cmfb[8]

        # Unit counts a side, by the array subcircuit's own port names
        caps = cards["Xcaps"]
        array_cards = statements(CELLS / f"{caps[-1]}.spice")
        inner = next(card for card in array_cards if card[0].lower() == ".subckt")[2:]
        if len(inner) != len(caps) - 2:
            raise ValueError(f"{name}'s Xcaps has {len(caps) - 2} nets, {caps[-1]} {len(inner)} ports")
        outer = dict(zip(inner, caps[1:-1]))
        tops = Counter(card[1] for card in array_cards if card[0].upper().startswith("XC"))
        self.units = {port[:-6]: tops[port] for port in inner if port.endswith("_top_p")}
        if any(tops[port] != tops[port[:-1] + "n"] for port in inner if port.endswith("_top_p")):
            raise ValueError(f"{caps[-1]} has arrays with unequal sides")

        # Branches in netlist order, each traced through its switches
        self.branches = []
        for array in self.units:
            if array == "integrate":
                continue
            if outer[f"{array}_top_p"] != f"{array}_top_p":
                raise ValueError(f"{name} wires {array}'s top plate to {outer[f'{array}_top_p']}")
            short = f"X{array}_short" in cards
            self.branches.append({
                "name":     array,
                "source":   (cards[f"X{array}_sample_p"][1], cards[f"X{array}_sample_n"][1]),
                "sample":   cards[f"X{array}_sample_p"][3],
                "transfer": cards[f"X{array}_short" if short else f"X{array}_return_p"][3],
                "short":    short,
                "reset":    cards[f"XM{array}_reset_p"][2],
                "dump":     cards[f"XM{array}_dump_p"][2],
            })

        # Array name: (top-plate net, bottom-plate net). The CMFB's units
        # sit in the array too, so that every unit sees the same neighbours.
        self.arrays = {"integrate_p": ("sump", "outp"), "integrate_n": ("sumn", "outn")}
        for branch in self.branches:
            for side in "pn":
                self.arrays[f"{branch['name']}_{side}"] = (f"{branch['name']}_top_{side}", f"{branch['name']}_bottom_{side}")
        self.arrays.update({
            "sense_p":  ("cmc", "outp"),               "sense_n":  ("cmc", "outn"),
            "switch_p": ("cmfb_top_p", "cmfb_bottom_p"), "switch_n": ("cmfb_top_n", "cmfb_bottom_n"),
            "dummy":    ("vss", "vss"),
        })

        # Top plates and summing nodes rest near vcmi. Their spines and
        # tracks are kept together behind a vss spine or track, because a
        # switched bottom plate beside them over hundreds of um couples
        # enough charge to move the gain.
        self.quiet = {top for key, (top, _) in self.arrays.items() if key != "dummy"} | {"sump", "sumn"}
        self.islands = switch_rows(self)

    def shielded(self, nets):
        """Switched nets first, then vss, then the quiet nets."""
        nets = set(nets)
        return sorted(nets - self.quiet - {"vss"}) + ["vss"] * ("vss" in nets) + sorted(nets & self.quiet)


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.pins = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def text(self, name, x, y):
        self.top.shapes(self.index["label"]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def licons(self, x, y1, y2, layer="licon"):
        """A column of 0.17 um cuts from y1 to y2 at x."""
        count = max(1, int((y2 - y1 - 0.17) / 0.34) + 1)
        start = (y1 + y2) / 2 - (count - 1) * 0.17
        for k in range(count):
            self.square(layer, x, start + k * 0.34, 0.17)

    def mcons(self, x, y1, y2):
        count = max(1, int((y2 - y1 - 0.17) / 0.36) + 1)
        start = (y1 + y2) / 2 - (count - 1) * 0.18
        for k in range(count):
            self.square("mcon", x, start + k * 0.36, 0.17)

    def write(self, path):
        self.layout.write(str(path))


class Pins:
    """Where each net needs a connection: per channel, the x of every stub."""

    def __init__(self):
        self.stubs = {}

    def add(self, channel, net, x, y):
        self.stubs.setdefault(channel, []).append((net, x, y))


def gate_contact(cell, x, y):
    cell.square("poly", x, y, 0.37)
    cell.square("licon", x, y, 0.17)
    cell.square("npc", x, y, 0.47)
    cell.square("li", x, y, 0.33)
    cell.square("mcon", x, y, 0.17)
    cell.square("met1", x, y, 0.32)


def island(cell, pins, channel, kind, width, length, terminals, x0, top):
    """Draw one diffusion with its gates and contacts; returns its right edge."""
    fingers = (len(terminals) - 1) // 2
    pitch = SD + length
    right = x0 + fingers * pitch + SD
    y0 = top - width
    cell.box("diff", x0, y0, right, top)

    implant = "psdm" if kind[0] == "p" else "nsdm"
    cell.box(implant, x0 - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
    if kind.endswith("lvt"):
        cell.box("lvtn", x0 - 0.25, y0 - 0.25, right + 0.25, top + 0.25)

    # Source and drain strips
    for k in range(fingers + 1):
        x = x0 + SD / 2 + k * pitch
        cell.licons(x, y0 + 0.06, top - 0.06)
        cell.box("li", x - 0.085, y0 - 0.05, x + 0.085, top + 0.05)
        cell.mcons(x, y0 + 0.06, top - 0.06)
        cell.box("met1", x - 0.13, y0, x + 0.13, top + 0.3)
        pins.add(channel, terminals[2 * k], x, top)

    # Gates on their bars
    above = [k for k in range(fingers) if not terminals[2 * k + 1].startswith("[")]
    below = [k for k in range(fingers) if terminals[2 * k + 1].startswith("[")]
    bar_top = top + BAR_GAP
    bar_bottom = y0 - BAR_GAP
    for k in range(fingers):
        x = x0 + SD + k * pitch
        if k in above:
            cell.box("poly", x, y0 - ENDCAP if not below else y0 - ENDCAP, x + length, bar_top + BAR)
        else:
            cell.box("poly", x, bar_bottom - BAR, x + length, top + ENDCAP)
    assert len({terminals[2 * k + 1] for k in above}) <= 1 and len({terminals[2 * k + 1] for k in below}) <= 1
    if above:
        net = terminals[2 * above[0] + 1]
        pad = right + PAD_OFFSET
        first = x0 + SD + above[0] * pitch
        cell.box("poly", first, bar_top, pad, bar_top + BAR)
        gate_contact(cell, pad, bar_top + BAR / 2)
        pins.add(channel, net, pad, bar_top + BAR / 2)
    if below:
        net = terminals[2 * below[0] + 1].strip("[]")
        pad = x0 - PAD_OFFSET
        last = x0 + SD + below[-1] * pitch + length
        cell.box("poly", pad, bar_bottom - BAR, last, bar_bottom)
        gate_contact(cell, pad, bar_bottom - BAR / 2)
        pins.add(channel, net, pad, bar_bottom - BAR / 2)
    return right + PAD_OFFSET


def tap_column(cell, kind, x, bottom, top):
    """A vertical tap beside a tall island, joined to the row's tap strip."""
    y1, y2 = bottom, top + TAP_GAP
    cell.box("tap", x - TAP / 2, y1, x + TAP / 2, y2)
    cell.box("psdm" if kind == "nmos" else "nsdm", x - TAP / 2 - 0.125, y1 - 0.125, x + TAP / 2 + 0.125, y2)
    cell.licons(x, y1 + 0.1, y2 - 0.1)
    cell.box("li", x - 0.085, y1 + 0.02, x + 0.085, y2 + 0.1)


def tap_strip(cell, pins, channel, net, kind, left, right, top):
    y1, y2 = top + TAP_GAP, top + TAP_GAP + TAP
    cell.box("tap", left, y1, right, y2)
    cell.box("psdm" if kind == "nmos" else "nsdm", left - 0.125, y1 - 0.125, right + 0.125, y2 + 0.125)
    y = (y1 + y2) / 2
    x = left + 0.3
    while x < right - 0.3:
        cell.square("licon", x, y, 0.17)
        x += 0.6
    cell.box("li", left + 0.1, y - 0.165, right - 0.1, y + 0.165)
    cell.square("mcon", right - 0.3, y, 0.17)
    cell.square("met1", right - 0.3, y, 0.32)
    pins.add(channel, net, right - 0.3, y)


# ---------------------------------------------------------------------------
# Placement of the capacitor units
# ---------------------------------------------------------------------------
def spread(cells, counts):
    """Deal the names over the cells so that each name is spread evenly."""
    total = sum(counts.values())
    dealt = {name: 0 for name in counts}
    result = {}
    for index, cell in enumerate(cells):
        name = max(counts, key=lambda n: (counts[n] * (index + 1) / total - dealt[n], counts[n]))
        dealt[name] += 1
        result[cell] = name
    return result


def unit_plan(block):
    """{(row, column): array} with every array point-symmetric about the centre."""
    rows, columns = block.rows, block.columns

    def mirror(row, column):
        return rows - 1 - row, columns - 1 - column

    # Branch units and the CMFB's sense units fill a band of middle rows
    branches = {branch["name"]: block.units[branch["name"]] for branch in block.branches}
    band_rows = -(-2 * (sum(branches.values()) + 1) // columns)
    band_rows += (rows - band_rows) % 2
    first = (rows - band_rows) // 2
    half = [(r, c) for r in range(rows) for c in range(columns) if (r, c) < mirror(r, c)]
    branch = [cell for cell in half if first <= cell[0] < first + band_rows]
    integrate = [cell for cell in half if not first <= cell[0] < first + band_rows]
    plan = {}

    # The odd arrays take one unit each of a mirrored pair near the centre
    odd = [name for name, count in branches.items() if count % 2] + ["sense"]
    odd += ["integrate"] * (block.units["integrate"] % 2)
    for index, name in enumerate(odd):
        centre = (rows // 2, columns // 2 - 1 - 2 * index)
        plan[centre], plan[mirror(*centre)] = f"{name}_p", f"{name}_n"
    branch = [cell for cell in branch if cell not in plan and mirror(*cell) not in plan]

    # Band cells that the branches leave go to the integrating arrays, at
    # the band's outer rows
    counts = {f"{name}_{side}": count // 2 for name, count in branches.items() for side in "pn"}
    branch = sorted(branch, key=lambda rc: (rc[0], rc[1] if rc[0] % 2 else -rc[1]))
    spare = len(branch) - sum(counts.values())
    if spare < 0:
        raise ValueError(f"{block.name}'s band holds {len(branch)} of {sum(counts.values())} branch units a half")
    dealt = spread(branch[spare:], counts)
    integrate += branch[:spare]

    # CMFB switched units at the corners, then dummies beside them
    corners = [(0, 0), (0, columns - 1)]
    dealt[corners[0]], dealt[corners[1]] = "switch_p", "switch_n"
    dummies = (rows * columns - 2 * sum(block.units.values()) - 6) // 2
    beside = [(0, 1 + k // 2) if k % 2 == 0 else (0, columns - 2 - k // 2) for k in range(dummies)]
    for cell in beside:
        dealt[cell] = "dummy"
    rest = sorted(cell for cell in integrate if cell not in corners and cell not in beside)
    sides = ["pn"[(index + cell[0]) % 2] for index, cell in enumerate(rest)]

    # Rows of odd length leave the sides unequal: the last cells of the
    # larger side, nearest the band, change over
    excess = (sides.count("p") - sides.count("n")) // 2
    larger, smaller = ("p", "n") if excess > 0 else ("n", "p")
    if excess:
        for index in [k for k, side in enumerate(sides) if side == larger][-abs(excess):]:
            sides[index] = smaller
    for cell, side in zip(rest, sides):
        dealt[cell] = f"integrate_{side}"
    for cell, name in dealt.items():
        plan[cell] = name
        plan[mirror(*cell)] = name
    return plan


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
def build(block):
    cell = Cell(block.name)
    pins = Pins()
    plan = unit_plan(block)
    shielded = block.shielded

    # Nets of each capacitor row's channel: bottom plates, shield, top plates
    mim_rows = []
    for row in range(block.rows):
        arrays = [plan[(row, column)] for column in range(block.columns)]
        mim_rows.append(shielded({net for a in arrays for net in block.arrays[a]} | {"vss"}))

    # Spine order, one column a net
    row_nets = [sorted({t.strip("[]") for i in islands for t in i[3]} | {tap}) for _, tap, islands in block.islands]
    spread_nets = {}
    for channel, nets in enumerate(row_nets):
        for net in nets:
            spread_nets.setdefault(net, set()).add(channel)
    mim_nets = sorted({net for nets in mim_rows for net in nets})
    spined = shielded({net for net in spread_nets if len(spread_nets[net]) > 1 or net in mim_nets} | set(block.ports))[::-1]
    spine_x = {net: 1.0 + k * SPINE_PITCH for k, net in enumerate(spined)}
    rows_left = 1.0 + len(spined) * SPINE_PITCH + 2.0

    # Transistor rows and their channels
    y = 3.0
    tracks = {}
    for channel, (kind, tap, islands) in enumerate(block.islands):
        lowest = max(w + (BAR_GAP + BAR + 0.4 if any(t.startswith("[") for t in terms) else ENDCAP + 0.3)
                     for _, w, _, terms in islands)
        top = y + lowest
        x = rows_left + 2.5
        for device, width, length, terminals in islands:
            start = x
            x = island(cell, pins, channel, device, width, length, terminals, x, top) + ISLAND_GAP
            if width > TAP_REACH:
                tap_column(cell, kind, start - 1.4, top - width, top)
                tap_column(cell, kind, x - ISLAND_GAP + 0.8, top - width, top)
        right = x
        tap_strip(cell, pins, channel, tap, kind, rows_left, right, top)
        if kind != "nmos":
            cell.box("nwell", rows_left - 0.5, y - 0.3, right + 0.5, top + TAP_GAP + TAP + 0.5)

        # One track a net; stubs rise from every pin to their track
        nets = shielded({net for net, _, _ in pins.stubs[channel]})
        base = top + CHANNEL_GAP
        for index, net in enumerate(nets):
            track_y = base + index * TRACK_PITCH
            xs = [px for n, px, _ in pins.stubs[channel] if n == net]
            left = spine_x[net] - 0.2 if net in spine_x else min(xs) - 0.2
            cell.box("met2", left, track_y - TRACK / 2, max(xs) + 0.2, track_y + TRACK / 2)
            tracks.setdefault(net, []).append(track_y)
            if net in spine_x:
                cell.square("via2", spine_x[net], track_y, 0.2)
            for n, px, py in pins.stubs[channel]:
                if n == net:
                    cell.box("met1", px - 0.13, py, px + 0.13, track_y + 0.16)
                    cell.square("via1", px, track_y, 0.15)
        y = base + len(nets) * TRACK_PITCH + ROW_GAP + 2.0
    split = y

    # Capacitor array, with one ring of dummy units
    array_left = rows_left + 2.0
    unit_y = []
    y = split + 2.0
    for row in range(-1, block.rows + 1):
        if 0 <= row < block.rows:
            y += CHANNEL_TOP + len(mim_rows[row]) * MIM_PITCH + 1.4
        unit_y.append(y)
        y += UNIT + PLATE + PLATE_FOOT + 1.5
    for row in range(-1, block.rows + 1):
        base = unit_y[row + 1]
        for column in range(-1, block.columns + 1):
            ux = array_left + (column + 1) * UNIT_PITCH
            cell.box("capm", ux, base, ux + UNIT, base + UNIT)
            cell.box("met3", ux - PLATE, base - PLATE_FOOT, ux + UNIT + PLATE, base + UNIT + PLATE)
            for i in range(4):
                for j in range(4):
                    cell.square("via3", ux + TOP_TAB_X - 0.9 + 0.6 * i, base + UNIT / 2 - 0.9 + 0.6 * j, 0.2)
            cell.square("via3", ux + FOOT_TAB_X, base - 0.6, 0.2)
            if 0 <= row < block.rows and 0 <= column < block.columns:
                top_net, bottom_net = block.arrays[plan[(row, column)]]
                cell.square("met4", ux + TOP_TAB_X, base + UNIT / 2, 3.0)
                channel = mim_rows[row]
                for net, tab_x in ((top_net, TOP_TAB_X), (bottom_net, FOOT_TAB_X)):
                    track_y = base - CHANNEL_TOP - channel.index(net) * MIM_PITCH - MIM_TRACK / 2
                    start = base + UNIT / 2 if net == top_net else base - 0.6 + 0.165
                    cell.box("met4", ux + tab_x - TAB / 2, track_y - 0.165, ux + tab_x + TAB / 2, start)
                    cell.square("via3", ux + tab_x, track_y, 0.2)
            else:
                # Dummy: both plates on vss, joined to the neighbours in the ring
                cell.box("met4", ux + 1.5, base - 0.8, ux + 9.5, base + 9.5)
                if column in (-1, block.columns) and row < block.rows:
                    cell.box("met4", ux + 1.75, base + 9.5, ux + 2.25, unit_y[row + 2] - 0.8)
                if row in (-1, block.rows) and column < block.columns:
                    cell.box("met4", ux + 9.5, base + 4.75, ux + UNIT_PITCH + 1.5, base + 5.25)

    # Capacitor channels, tracks on met3 out to the spines
    for row in range(block.rows):
        base = unit_y[row + 1]
        for index, net in enumerate(mim_rows[row]):
            track_y = base - CHANNEL_TOP - index * MIM_PITCH - MIM_TRACK / 2
            columns = [c for c in range(block.columns) if net in block.arrays[plan[(row, c)]]]
            right = array_left + (max(columns) + 1) * UNIT_PITCH + TOP_TAB_X + 0.5 if columns else array_left
            cell.box("met3", spine_x[net] - 0.3, track_y - MIM_TRACK / 2, right, track_y + MIM_TRACK / 2)
            cell.square("via3", spine_x[net], track_y, 0.2)
            tracks.setdefault(net, []).append(track_y)

    # Ring to vss, a met3 strap under the spines
    ring_y = unit_y[0] + 3.0
    cell.box("met3", spine_x["vss"] - 0.3, ring_y - 0.5, array_left, ring_y + 0.5)
    cell.square("via3", spine_x["vss"], ring_y, 0.2)
    tracks["vss"].append(ring_y)

    # Spines, met3 below the array and met4 beside it
    for net, x in spine_x.items():
        # ph1e_n and ph2e_n reach no device of the schematic, so they are
        # bare labelled stubs
        low = 1.0 if net in block.ports else min(tracks[net]) - 0.3
        high = max(tracks.get(net, [low + 1.7])) + 0.3
        cell.box("met3", x - SPINE / 2, low, x + SPINE / 2, min(high, split + 1.0))
        if high > split:
            cell.square("via3", x, split + 0.5, 0.2)
            cell.box("met4", x - SPINE / 2, split, x + SPINE / 2, high)
        if net in block.ports:
            cell.text(net, x, 1.3)
            cell.pins[net] = db.DBox(x - SPINE / 2, 1.0, x + SPINE / 2, 1.0 + PIN)
    cell.pins = {net: cell.pins[net] for net in block.ports}
    return cell


# ---------------------------------------------------------------------------
# Abstract
# ---------------------------------------------------------------------------
METALS = [("li", "li1"), ("met1", "met1"), ("met2", "met2"), ("met3", "met3"), ("met4", "met4")]
SUPPLIES = {"vdd": "POWER", "vss": "GROUND"}
CONTROLS = {"ph1", "ph1_n", "ph1e", "ph1e_n", "ph2", "ph2_n", "ph2e", "ph2e_n",
            "cha", "cha_n", "chb", "chb_n", "reset", "reset_n"}


def lef(cell):
    """A LEF macro: the ports' pins on met3, every other metal under one
    obstruction a layer, cut around the pins."""
    top, name = cell.top, cell.top.name
    size = cell.top.dbbox()
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {size.right:.3f} BY {size.top:.3f} ;"]

    # Pins
    for net, box in cell.pins.items():
        if net in SUPPLIES:
            direction, use = "INOUT", SUPPLIES[net]
        else:
            direction = "OUTPUT" if net in ("outp", "outn") else "INPUT"
            use = "SIGNAL" if net in CONTROLS else "ANALOG"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  "      LAYER met3 ;",
                  f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;",
                  "    END", f"  END {net}"]

    # Obstructions
    dbu = cell.layout.dbu
    lines.append("  OBS")
    pins = db.Region([box.to_itype(dbu) for box in cell.pins.values()])
    for layer, lef_layer in METALS:
        metal = db.Region(top.begin_shapes_rec(cell.index[layer]))
        if metal.is_empty():
            continue
        cover = db.Region(metal.bbox())
        if layer == "met3":
            cover -= pins
        lines.append(f"    LAYER {lef_layer} ;")
        for polygon in cover.each_merged():
            for piece in polygon.decompose_trapezoids():
                box = piece.bbox().to_dtype(dbu)
                lines.append(f"      RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="draw one integrator and its LEF")
    parser.add_argument("block", help="lpf_int1 to lpf_int5")
    parser.add_argument("gds")
    parser.add_argument("lef")
    arguments = parser.parse_args()
    cell = build(Block(arguments.block))
    for output in (arguments.gds, arguments.lef):
        Path(output).parent.mkdir(parents=True, exist_ok=True)
    cell.write(arguments.gds)
    Path(arguments.lef).write_text(lef(cell))


if __name__ == "__main__":
    main()
