"""Draws the buffer core (ota, outstage, trimdac) as one flat cell, core, with sizes read from the netlists."""

import argparse
import hashlib
import os
import re
import subprocess
import tempfile
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = [ROOT / "netlist" / name for name in ("core.spice", "ota.spice", "outstage.spice", "trimdac.spice")]
PCELL_SCRIPT = ROOT / "layout" / "pcell.py"

# layers of the kit's sg13g2.lyp
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
LABEL_TYPE = 25
PIN_MARK = (40, 0)

GRID = 0.005
VIA = 0.19
CUT = 0.16
TRACK = 0.4
PITCH = 0.8
TRUNK = 0.5
SUPPLY_TRUNK = 1.0
TRUNK_SPACE = 0.5
STRAP_GAP = 0.43
STRAP = 0.5
WELL_MARGIN = 1.3
DUMMY_GAP = 0.3
DEVICE_GAP = 1.0
SUPPLIES = ("vddio", "vss")


def snap(value):
    return round(value / GRID) * GRID


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([unpm]?)", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the size {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


# netlists

@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict


@dataclass
class Device:
    name: str
    model: str
    nets: list
    width: float = 0.0
    length: float = 0.0
    fingers: int = 1

    @property
    def kind(self):
        return "p" if "pmos" in self.model else "n" if "nmos" in self.model else "cap"

    @property
    def short(self):
        return self.name.rsplit(".", 1)[-1]

    drain = property(lambda self: self.nets[0])
    gate = property(lambda self: self.nets[1])
    source = property(lambda self: self.nets[2])
    bulk = property(lambda self: self.nets[3])


def read_subcircuits(paths):
    circuits = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            text = raw.split(";", 1)[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            elif text.strip() and not text.lstrip().startswith("*"):
                lines.append(text.strip())
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = circuits[words[1]] = {"ports": words[2:], "instances": []}
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                nets = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                current["instances"].append(Instance(words[0], nets[:-1], nets[-1], params))
    return circuits


def flatten(circuits):
    """Devices of the core with core-level nets; trim units are returned apart as (name, out net)."""
    core = circuits["core"]
    devices, units = [], []
    for block in core["instances"]:
        child = circuits[block.model]
        mapping = dict(zip(child["ports"], block.nets))
        for inst in child["instances"]:
            nets = [mapping.get(net, f"{block.name}.{net}") for net in inst.nets]
            name = f"{block.name}.{inst.name}"
            if inst.model in circuits:
                ports = circuits[inst.model]["ports"]
                units.append((name, dict(zip(ports, nets))))
            elif inst.model == "cap_cmim":
                devices.append(Device(name, inst.model, nets, microns(inst.params["w"]), microns(inst.params["l"])))
            elif inst.model not in ("sg13_hv_pmos", "sg13_hv_nmos"):
                raise SystemExit(f"core.py: {name} is a {inst.model}, which this layout does not draw")
            else:
                devices.append(Device(name, inst.model, nets, microns(inst.params["w"]), microns(inst.params["l"]),
                                      int(float(inst.params.get("ng", "1")))))
    return core["ports"], devices, units


def unit_stack(circuits):
    """The trim unit as a series stack: (model, finger width, length, count)."""
    unit = circuits["trimunit"]
    chain = unit["instances"]
    node, width, length = "vddio", None, None
    for inst in chain:
        drain, gate, source, bulk = inst.nets
        if source != node or gate != "vbp" or bulk != "vddio":
            raise SystemExit(f"core.py: the trim unit is no series stack from vddio at {inst.name}")
        size = microns(inst.params["w"]), microns(inst.params["l"])
        if width is not None and size != (width, length):
            raise SystemExit("core.py: the trim unit's devices differ in size")
        width, length, node = *size, drain
    if node != "out":
        raise SystemExit("core.py: the trim unit's stack does not end at out")
    return chain[0].model, width, length, len(chain)


# kit PCells

@dataclass
class PCell:
    cell: gdstk.Cell
    active: tuple
    columns: list
    gates: list


class PCells:
    def __init__(self, folder):
        self.folder = folder
        self.folder.mkdir(parents=True, exist_ok=True)
        self.loaded = {}

    def get(self, name, **params):
        text = " ".join(f"{key}={value}" for key, value in sorted(params.items()))
        key = f"{name}_" + hashlib.sha1(text.encode()).hexdigest()[:10]
        if key in self.loaded:
            return self.loaded[key]
        path = self.folder / f"{key}.gds"
        if not path.exists():
            python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
            partial = path.with_suffix(".part.gds")
            arguments = [python, str(PCELL_SCRIPT), name, str(partial), *text.split()]
            # the kit's PCell library writes a fixed file name into the temporary directory
            with tempfile.TemporaryDirectory(prefix="pcell_") as scratch:
                done = subprocess.run(arguments, capture_output=True, text=True,
                                      env={**os.environ, "TMPDIR": scratch})
            if done.returncode or not partial.exists():
                raise SystemExit(f"core.py: the PCell {name} {text} failed:\n{done.stdout}{done.stderr}")
            os.replace(partial, path)
        library = gdstk.read_gds(str(path))
        cell = library.top_level()[0]
        # pin shapes and texts stay out, since only the top cell's labels may name nets
        kept = [polygon for polygon in cell.polygons
                if (polygon.layer, polygon.datatype) != PIN_MARK and polygon.datatype != 2]
        clean = gdstk.Cell(key)
        clean.add(*kept)
        self.loaded[key] = PCell(clean, *self.geometry(kept))
        return self.loaded[key]

    @staticmethod
    def geometry(polygons):
        def boxes(layer):
            return [tuple(map(tuple, polygon.bounding_box())) for polygon in polygons
                    if (polygon.layer, polygon.datatype) == layer]

        active = boxes(ACTIV) or [tuple(map(tuple, polygon.bounding_box())) for polygon in polygons]
        x0 = min(box[0][0] for box in active)
        y0 = min(box[0][1] for box in active)
        x1 = max(box[1][0] for box in active)
        y1 = max(box[1][1] for box in active)
        columns = sorted({(snap(box[0][0]), snap(box[1][0])) for box in boxes(CONT)})
        merged = []
        for column in columns:
            if not merged or column[0] > merged[-1][1]:
                merged.append(column)
        gates = sorted((snap(box[0][0]), snap(box[1][0])) for box in boxes(GATPOLY))
        return (x0, y0, x1, y1), merged, gates


# drawing

class Drawing:
    def __init__(self):
        self.library = gdstk.Library("akamux", unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell("core")
        self.pcells = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 > 0 and y1 - y0 > 0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def place(self, pcell, x, y):
        if pcell.cell.name not in self.pcells:
            self.pcells[pcell.cell.name] = pcell.cell
            self.library.add(pcell.cell)
        self.cell.add(gdstk.Reference(pcell.cell, (snap(x), snap(y))))
        return Placed(pcell, snap(x), snap(y))

    def via(self, layer, x, y):
        half = VIA / 2
        x, y = snap(x), snap(y)
        self.rect(layer, x - half, y - half, x + half, y + half)

    def via1_on_strip(self, x, y):
        self.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.via(VIA1, x, y)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL_TYPE))


@dataclass
class Placed:
    pcell: PCell
    x: float
    y: float

    @property
    def active(self):
        x0, y0, x1, y1 = self.pcell.active
        return x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y

    @property
    def columns(self):
        return [(a + self.x + b + self.x) / 2 for a, b in self.pcell.columns]

    @property
    def gates(self):
        return [(a + self.x, b + self.x) for a, b in self.pcell.gates]


@dataclass
class Track:
    net: str
    y: float
    x: float
    height: float = TRACK


@dataclass
class Block:
    kind: str
    well: str
    box: list
    tracks: list = field(default_factory=list)
    ties: list = field(default_factory=list)


def mos_pcell(pcells, device, width, fingers):
    name = "pmosHV" if device.kind == "p" else "nmosHV"
    return pcells.get(name, w=f"{snap(width * fingers):.3f}u", l=f"{device.length:.3f}u", ng=str(fingers))


def finger_width(device):
    return round(device.width / device.fingers / 0.01) * 0.01


def strap(drawing, placed, gates, side, net, tracks, via=True, reach=None):
    """Poly strap over the given gates on one side of the active, with contacts and a Metal1 bar."""
    x0, y0, x1, y1 = placed.active
    spans = [placed.gates[index] for index in gates]
    left, right = reach or (min(a for a, _ in spans), max(b for _, b in spans))
    if side == "top":
        bottom = y1 + STRAP_GAP
        for a, b in spans:
            drawing.rect(GATPOLY, a, y1, b, bottom + 0.01)
    else:
        bottom = y0 - STRAP_GAP - STRAP
        for a, b in spans:
            drawing.rect(GATPOLY, a, bottom + STRAP - 0.01, b, y0)
    middle = bottom + STRAP / 2
    drawing.rect(GATPOLY, left, bottom, right, bottom + STRAP)
    drawing.rect(METAL1, left, middle - 0.13, right, middle + 0.13)
    for a, b in spans:
        centre = (a + b) / 2
        drawing.rect(CONT, centre - CUT / 2, middle - CUT / 2, centre + CUT / 2, middle + CUT / 2)
        if via:
            drawing.via(VIA1, centre, middle)
    if via:
        tracks.append(Track(net, middle, left - 0.1))
    return middle, left, right


def tie_strip(drawing, pcells, kind, x0, x1, top, net, tracks):
    """A substrate tie (ptap1) or well tie (ntap1) strip whose active ends at top, with its track."""
    length = snap(x1 - x0)
    pcell = pcells.get("ntap1" if kind == "p" else "ptap1", w=f"{length:.3f}u", l="1.000u")
    ax0, ay0, ax1, ay1 = pcell.active
    placed = drawing.place(pcell, x0 - ax0, top - ay1)
    middle = top - (ay1 - ay0) / 2
    step = 0.8
    x = x0 + 0.4
    while x <= x1 - 0.4:
        drawing.via(VIA1, x, middle)
        x += step
    tracks.append(Track(net, middle, x0 + 0.2, 0.6))
    return placed.active


def sd_tracks(nets, active_bottom, active_top):
    """Track heights for the given nets: inside the active where it has room, the rest below it."""
    heights, y = {}, active_bottom + 0.35
    inside = []
    while y + 0.35 <= active_top and len(inside) < len(nets):
        inside.append(y)
        y += PITCH
    for net, height in zip(nets, reversed(inside)):
        heights[net] = height
    below = active_bottom - 0.6
    for net in nets[len(inside):]:
        heights[net] = below
        below -= PITCH
    return heights


def connect_columns(drawing, placed, column_nets, heights):
    x0, y0, x1, y1 = placed.active
    for centre, net in zip(placed.columns, column_nets):
        if net is None:
            continue
        y = heights[net]
        if y < y0:
            drawing.rect(METAL1, centre - 0.08, y - 0.145, centre + 0.08, y0 + 0.1)
        drawing.via1_on_strip(centre, y)


def column_nets_of(device, count):
    return [device.source if index % 2 == 0 else device.drain for index in range(count)]


# rows of single devices

def device_row(drawing, pcells, devices, x, y):
    """Devices side by side, gates strapped on top, their nets on tracks; returns the block."""
    kind = devices[0].kind
    bulk = devices[0].bulk
    if any(device.bulk != bulk for device in devices) or kind == "n" and bulk != "vss":
        raise SystemExit(f"core.py: a row of {' '.join(device.name for device in devices)} needs one well or the substrate")
    tracks = []
    placed = []
    sd_nets = []
    for device in devices:
        for net in (device.source, device.drain):
            if net not in sd_nets:
                sd_nets.append(net)

    pcell_list = [mos_pcell(pcells, device, finger_width(device), device.fingers) for device in devices]
    smallest = min(p.active[3] - p.active[1] for p in pcell_list)
    trial = sd_tracks(sd_nets, 0.0, smallest)
    lowest = min(trial.values())
    tie_top = y + 1.0
    active_bottom = tie_top + max(0.8, 0.6 - lowest + 0.145 + 0.3)

    cursor = x
    for device, pcell in zip(devices, pcell_list):
        ax0, ay0, _, _ = pcell.active
        placed.append(drawing.place(pcell, cursor - ax0, active_bottom - ay0))
        cursor = placed[-1].active[2] + DEVICE_GAP
    right = placed[-1].active[2]
    heights = {net: active_bottom + value for net, value in trial.items()}

    for device, where in zip(devices, placed):
        connect_columns(drawing, where, column_nets_of(device, len(where.columns)), heights)
    for net in sd_nets:
        if net in heights:
            tracks.append(Track(net, heights[net], x - 0.1))

    gate_nets = []
    for device in devices:
        if device.gate not in gate_nets:
            gate_nets.append(device.gate)
    top = max(where.active[3] for where in placed)
    gate_heights = {net: top + STRAP_GAP + STRAP / 2 + PITCH * index for index, net in enumerate(gate_nets)}
    for device, where in zip(devices, placed):
        middle, left, _ = strap(drawing, where, range(len(where.gates)), "top", device.gate, tracks, via=False)
        wanted = gate_heights[device.gate]
        if abs(wanted - middle) > 1e-6:
            drawing.rect(METAL1, left, middle - 0.13, left + 0.26, wanted + 0.145)
            drawing.via(VIA1, left + 0.13, wanted)
        else:
            for a, b in where.gates:
                drawing.via(VIA1, (a + b) / 2, middle)
    for net, height in gate_heights.items():
        tracks.append(Track(net, height, x - 0.1))

    ties = [tie_strip(drawing, pcells, kind, x, right, tie_top, bulk, tracks)]
    box = [x - 0.2, y, right + 0.2, max(gate_heights.values()) + 0.3]
    block = Block(kind, bulk if kind == "p" else "", box, tracks, ties)
    implants(drawing, block, placed)
    return block


def implants(drawing, block, placed):
    if block.kind != "p":
        return
    x0 = min(where.active[0] for where in placed)
    x1 = max(where.active[2] for where in placed)
    y0 = min(where.active[1] for where in placed)
    y1 = max(where.active[3] for where in placed)
    drawing.rect(PSD, x0 - 0.3, y0 - 0.45, x1 + 0.3, y1 + STRAP_GAP + STRAP + 0.2)
    bx0, by0, bx1, by1 = block.box
    drawing.rect(NWELL, min(bx0, x0) - WELL_MARGIN, by0 - WELL_MARGIN, max(bx1, x1) + WELL_MARGIN, by1 + WELL_MARGIN)


# matched pairs with a common source

def matched(drawing, pcells, first, second, x, y):
    """Two devices with a common source, interdigitated; two rows in point symmetry where the fingers allow."""
    if (first.width, first.length, first.fingers) != (second.width, second.length, second.fingers):
        raise SystemExit(f"core.py: {first.name} and {second.name} differ in size")
    if first.source != second.source:
        raise SystemExit(f"core.py: {first.name} and {second.name} share no source")
    kind, bulk, source = first.kind, first.bulk, first.source
    rows = 2 if first.fingers % 2 == 0 else 1
    per_row = first.fingers // rows
    gates = 2 * per_row
    width = finger_width(first)
    pcell = mos_pcell(pcells, first, width, gates)
    dummy = mos_pcell(pcells, first, width, 1)

    drain_ended = per_row % 2 == 1
    pattern = []
    owner = 0
    for index in range(gates + 1):
        if (index % 2 == 0) == drain_ended:
            pattern.append(("d", owner))
            owner ^= 1
        else:
            pattern.append(("s", None))

    def gate_owner(row_pattern, index):
        left, right = row_pattern[index], row_pattern[index + 1]
        return left[1] if left[0] == "d" else right[1]

    devices = (first, second)
    sd_nets = [source, first.drain, second.drain] + ([bulk] if bulk != source else [])
    tracks, placed_rows, ties = [], [], []
    active_height = pcell.active[3] - pcell.active[1]
    if active_height < 0.35 * 2 + PITCH * (len(sd_nets) - 1):
        raise SystemExit(f"core.py: {first.name} has fingers too narrow for its tracks")

    dummy_width = dummy.active[2] - dummy.active[0]
    main_x = x + dummy_width + DUMMY_GAP
    tie_top = y + 1.0
    base = tie_top + 0.8 + STRAP_GAP + STRAP + 0.3
    for row in range(rows):
        row_pattern = pattern if row == 0 else list(reversed(pattern))
        where = drawing.place(pcell, main_x - pcell.active[0], base - pcell.active[1])
        ax0, ay0, ax1, ay1 = where.active
        column_nets = [source if kind_ == "s" else devices[who].drain for kind_, who in row_pattern]
        heights = sd_tracks(sd_nets, ay0, ay1)
        connect_columns(drawing, where, column_nets, heights)
        for net in sd_nets:
            tracks.append(Track(net, heights[net], x - 0.1))

        # the band between two rows holds one strap for both, so it spans every gate
        owners = [gate_owner(row_pattern, index) for index in range(gates)]
        up = 0 if row == 0 else 1
        shared = (where.gates[0][0], where.gates[-1][1]) if rows == 2 else None
        for who in (0, 1):
            chosen = [index for index, value in enumerate(owners) if value == who]
            side = "top" if who == up else "bottom"
            inner = rows == 2 and (row == 0) == (side == "top")
            strap(drawing, where, chosen, side, devices[who].gate, tracks, via=not (row == 1 and inner),
                  reach=shared if inner else None)

        for dummy_x in (x, ax1 + DUMMY_GAP):
            spare = drawing.place(dummy, dummy_x - dummy.active[0], ay0 - dummy.active[1])
            tie_dummy(drawing, spare, bulk, heights)
        placed_rows.append(where)
        base = ay1 + 2 * STRAP_GAP + STRAP

    right = placed_rows[0].active[2] + DUMMY_GAP + dummy_width
    top_row = placed_rows[-1].active
    ties.append(tie_strip(drawing, pcells, kind, x, right, tie_top, bulk if kind == "p" else "vss", tracks))
    upper_tie = top_row[3] + STRAP_GAP + STRAP + 0.8 + 1.0
    ties.append(tie_strip(drawing, pcells, kind, x, right, upper_tie, bulk if kind == "p" else "vss", tracks))
    box = [x - 0.2, y, right + 0.2, upper_tie + 0.2]
    block = Block(kind, bulk if kind == "p" else "", box, tracks, ties)
    implants(drawing, block, placed_rows + [Placed(dummy, x - dummy.active[0], placed_rows[0].active[1] - dummy.active[1]),
                                       Placed(dummy, right - dummy_width - dummy.active[0], top_row[1] - dummy.active[1])])
    return block


def tie_dummy(drawing, spare, net, heights):
    """A dummy with gate, source and drain on one net, which the comparison drops."""
    x0, y0, x1, y1 = spare.active
    (a, b), = spare.gates
    head = y1 + STRAP_GAP
    drawing.rect(GATPOLY, a, y1, b, head + STRAP)
    middle = head + STRAP / 2
    drawing.rect(CONT, (a + b) / 2 - CUT / 2, middle - CUT / 2, (a + b) / 2 + CUT / 2, middle + CUT / 2)
    left, right = spare.columns[0], spare.columns[-1]
    drawing.rect(METAL1, left - 0.08, middle - 0.13, right + 0.08, middle + 0.13)
    for centre in spare.columns:
        drawing.rect(METAL1, centre - 0.08, y1 - 0.1, centre + 0.08, middle)
        drawing.via1_on_strip(centre, heights[net])


# trim DAC array

def dac_slots(groups):
    """Row order of the trim units: every group in mirrored pairs about the centre, single units paired together."""
    total = sum(len(units) for units in groups.values())
    pairs = total // 2
    bits = max(1, (pairs - 1).bit_length())
    order = sorted(range(pairs), key=lambda k: int(format(k, f"0{bits}b")[::-1], 2)) if pairs == 1 << bits else list(range(pairs))
    singles = sorted(net for net, units in groups.items() if len(units) % 2)
    if len(singles) % 2:
        raise SystemExit("core.py: an odd number of trim groups has an odd unit count")
    queue = []
    for one, other in zip(singles[::2], singles[1::2]):
        queue.append((one, other))
    for net, units in sorted(groups.items(), key=lambda item: (len(item[1]), item[0])):
        queue += [(net, net)] * (len(units) // 2)
    slots = [None] * total
    for pair, (lower, upper) in zip(order, queue):
        slots[pairs - 1 - pair] = lower
        slots[pairs + pair] = upper
    return slots


def dac_array(drawing, pcells, units, stack, x, y):
    """The trim units in two mirrored halves, each with a dummy row at both ends, between three well-tie rows."""
    model, width, length, count = stack
    device = Device("unit", model, ["out", "vbp", "vddio", "vddio"], width * count, length, count)
    pcell = mos_pcell(pcells, device, width, count)
    groups = defaultdict(list)
    for name, nets in units:
        groups[nets["out"]].append(name)
    vbp = units[0][1]["vbp"]
    vddio = units[0][1]["vddio"]
    slots = dac_slots(groups)
    half = len(slots) // 2
    pitch = 0.9
    tracks, ties = [], []
    ax0, ay0, ax1, ay1 = pcell.active
    array_x = x + 1.6
    right = array_x + ax1 - ax0
    tie_right = right + 0.3

    tie_top = y + 1.0
    ties.append(tie_strip(drawing, pcells, "p", x, tie_right, tie_top, vddio, tracks))
    everything = []
    for part in (slots[:half], slots[half:]):
        rows = [None] + part + [None]
        first = tie_top + 1.4
        placed = [drawing.place(pcell, array_x - ax0, first + index * pitch - ay0) for index in range(len(rows))]
        everything.append(placed)
        bottom, top = placed[0].active, placed[-1].active
        columns, gates = placed[0].columns, placed[0].gates

        # gates run through the half and are contacted beyond its dummy rows
        for a, b in gates:
            drawing.rect(GATPOLY, a, bottom[1] - STRAP_GAP - STRAP, b, top[3] + STRAP_GAP + STRAP)
        for edge, upward in ((bottom, False), (top, True)):
            middle = edge[3] + STRAP_GAP + STRAP / 2 if upward else edge[1] - STRAP_GAP - STRAP / 2
            for a, b in gates:
                steps = max(1, int((b - a - 0.4) / 0.6))
                for k in range(steps + 1):
                    centre = a + 0.2 + (b - a - 0.4) * k / steps
                    drawing.rect(CONT, centre - CUT / 2, middle - CUT / 2, centre + CUT / 2, middle + CUT / 2)
                drawing.via(VIA1, (a + b) / 2, middle)
            low, high = (edge[1], middle + 0.13) if upward else (middle - 0.13, edge[3])
            drawing.rect(METAL1, columns[0] - 0.08, low, columns[-1] + 0.08, high)
            tracks.append(Track(vbp, middle, columns[0] - 0.3))

        # units: vddio on the left column, wider internal pads, output on Metal2
        drawing.rect(METAL1, x + 0.1, placed[1].active[1], columns[0] + 0.08, placed[-2].active[3])
        for where, net in zip(placed[1:-1], part):
            wx0, wy0, wx1, wy1 = where.active
            for centre in where.columns[1:-1]:
                drawing.rect(METAL1, centre - 0.19, wy0, centre + 0.19, wy1)
            out = where.columns[-1]
            middle = (wy0 + wy1) / 2
            drawing.rect(METAL1, out - 0.17, wy0, out + 0.17, wy1)
            drawing.via(VIA1, out, middle)
            tracks.append(Track(net, middle, out - 0.15, 0.2))

        tie_top = top[3] + 1.4 + 1.0
        ties.append(tie_strip(drawing, pcells, "p", x, tie_right, tie_top, vddio, tracks))

    drawing.rect(METAL1, x + 0.1, y + 0.2, x + 1.3, tie_top - 0.2)
    box = [x - 0.2, y, tie_right + 0.2, tie_top + 0.2]
    for placed in everything:
        drawing.rect(PSD, array_x - 0.3, placed[0].active[1] - 0.95, right + 0.3, placed[-1].active[3] + 0.95)
    drawing.rect(NWELL, x - WELL_MARGIN, y - WELL_MARGIN, tie_right + WELL_MARGIN, tie_top + WELL_MARGIN)
    return Block("p", vddio, box, tracks, ties)


# MIM capacitors

def capacitor(drawing, pcells, device, x, y):
    pcell = pcells.get("cmim", w=f"{device.width:.3f}u", l=f"{device.length:.3f}u")
    polygons = pcell.cell.polygons
    plate = [tuple(map(tuple, p.bounding_box())) for p in polygons if (p.layer, p.datatype) == METAL5][0]
    top_plate = [tuple(map(tuple, p.bounding_box())) for p in polygons if (p.layer, p.datatype) == TOPMETAL1][0]
    (px0, py0), (px1, py1) = plate
    dx, dy = x + 3.5 - px0, y - py0
    drawing.place(pcell, dx, dy)
    px0, px1, py0, py1 = px0 + dx, px1 + dx, py0 + dy, py1 + dy
    (tx0, ty0), (tx1, ty1) = top_plate
    tx0, tx1, ty0, ty1 = tx0 + dx, tx1 + dx, ty0 + dy, ty1 + dy
    top_net, bottom_net = device.nets
    tracks = []

    # bottom plate: a Metal5 tab to the left, down to Metal4
    tab_y = py0 + 2.0
    drawing.rect(METAL5, px0 - 2.0, tab_y - 0.7, px0 + 0.1, tab_y + 0.7)
    drawing.rect(METAL4, px0 - 2.0, tab_y - 0.7, px0 - 0.6, tab_y + 0.7)
    for k in range(2):
        for j in range(3):
            drawing.via(VIA4, px0 - 1.75 + 0.45 * k, tab_y - 0.45 + 0.45 * j)
    tracks.append(Track(bottom_net, tab_y, px0 - 1.3, 1.4))

    # top plate: TopMetal1 beyond the plate, down through a Metal5 island
    pad_y = ty1 - 3.0
    drawing.rect(TOPMETAL1, x - 0.5, pad_y - 1.2, tx0 + 1.0, pad_y + 1.2)
    drawing.rect(METAL5, x - 0.5, pad_y - 1.0, x + 1.5, pad_y + 1.0)
    drawing.rect(TOPVIA1, x + 0.29, pad_y - 0.21, x + 0.71, pad_y + 0.21)
    drawing.rect(METAL4, x - 0.5, pad_y - 0.7, x + 1.5, pad_y + 0.7)
    for k in range(2):
        for j in range(3):
            drawing.via(VIA4, x - 0.2 + 0.45 * k, pad_y - 0.45 + 0.45 * j)
    tracks.append(Track(top_net, pad_y, x - 0.3, 1.4))
    return Block("cap", "", [x - 0.5, y, px1, py1], tracks)


# stacking and wiring

def gap_between(lower, upper):
    if lower.kind == "p" and upper.kind == "p":
        return 2.0 if lower.well == upper.well else 2 * WELL_MARGIN + 2.2
    if "p" in (lower.kind, upper.kind) and "n" in (lower.kind, upper.kind):
        return WELL_MARGIN + 1.4
    return 1.2


def stack(builders, x, y):
    blocks, cursor, previous = [], y, None
    for kind, well, build in builders:
        if previous is not None:
            cursor += gap_between(previous, Block(kind, well, []))
        block = build(x, cursor)
        blocks.append(block)
        cursor = block.box[3]
        previous = block
    return blocks


@dataclass
class Channel:
    end: float
    trunks: dict = field(default_factory=dict)


def channel(drawing, blocks, index, spans):
    """Trunks right of a column of blocks, one for each net, and every track of the column out to its trunk."""
    cursor = max(block.box[2] for block in blocks) + 1.5
    found = Channel(cursor)
    nets = sorted({track.net for block in blocks for track in block.tracks}, key=lambda net: (net not in SUPPLIES, net))
    for net in nets:
        width = SUPPLY_TRUNK if net in SUPPLIES else TRUNK
        found.trunks[net] = (cursor + width / 2, width)
        cursor += width + TRUNK_SPACE
    found.end = cursor + 2.0
    for block in blocks:
        for track in block.tracks:
            centre, width = found.trunks[track.net]
            drawing.rect(METAL2, track.x, track.y - track.height / 2, centre + width / 2, track.y + track.height / 2)
            for offset in via_offsets(width, track.height):
                drawing.via(VIA2, centre + offset[0], track.y + offset[1])
            spans[(index, track.net)].append(track.y)
    return found


def via_offsets(width, height):
    across = [0.0] if width < 0.9 else [-0.22, 0.22]
    down = [0.0] if height < 0.9 else [-0.22, 0.22]
    return [(a, b) for a in across for b in down]


def finish(drawing, channels, spans, caps, ports):
    """Trunks, Metal4 joins, capacitor leads and port labels."""
    busy = []
    for block in caps:
        for track in block.tracks:
            busy.append(track.y)

    def free_height(near):
        for step in sorted(range(-200, 201), key=abs):
            height = snap(near + step * 1.2)
            if all(abs(height - other) >= 1.6 for other in busy):
                busy.append(height)
                return height
        raise SystemExit("core.py: no free Metal4 height")

    where = defaultdict(list)
    for (index, net), heights in spans.items():
        where[net].append(index)

    joins = {}
    for net in sorted(where):
        if len(where[net]) < 2:
            continue
        heights = [h for index in where[net] for h in spans[(index, net)]]
        height = free_height(sum(heights) / len(heights))
        joins[net] = height
        first = min(channels[index].trunks[net][0] for index in where[net])
        last = max(channels[index].trunks[net][0] for index in where[net])
        width = 1.0 if net in SUPPLIES else TRACK
        reach = (SUPPLY_TRUNK if net in SUPPLIES else TRUNK) / 2 + 0.05
        drawing.rect(METAL4, first - reach, height - width / 2, last + reach, height + width / 2)
        for index in where[net]:
            spans[(index, net)].append(height)
            centre, trunk = channels[index].trunks[net]
            for offset in via_offsets(trunk, width):
                drawing.via(VIA3, centre + offset[0], height + offset[1])

    for block in caps:
        for track in block.tracks:
            owners = [index for index in where.get(track.net, [])]
            if not owners:
                raise SystemExit(f"core.py: the capacitor net {track.net} reaches no trunk")
            index = max(owners, key=lambda i: channels[i].trunks[track.net][0])
            centre, trunk = channels[index].trunks[track.net]
            drawing.rect(METAL4, centre - trunk / 2, track.y - 0.5, track.x + 0.3, track.y + 0.5)
            for offset in via_offsets(trunk, 1.0):
                drawing.via(VIA3, centre + offset[0], track.y + offset[1])
            spans[(index, track.net)].append(track.y)

    labelled = set()
    for (index, net), heights in sorted(spans.items()):
        centre, width = channels[index].trunks[net]
        low, high = min(heights) - 0.5, max(heights) + 0.5
        drawing.rect(METAL3, centre - width / 2, low, centre + width / 2, high)
        if net in ports and net not in labelled:
            drawing.label(METAL3, net, centre, high - 0.3)
            labelled.add(net)
    missing = [port for port in ports if port not in labelled]
    if missing:
        raise SystemExit(f"core.py: no trunk carries the ports {' '.join(missing)}")


def build(pcells):
    circuits = read_subcircuits(NETLISTS)
    ports, devices, units = flatten(circuits)
    by_name = {device.short: device for device in devices if device.name.startswith("xota.")}
    used = set()

    def take(*names):
        found = [by_name[name] for name in names if name in by_name]
        if len(found) != len(names):
            raise SystemExit(f"core.py: the ota lacks one of {' '.join(names)}")
        used.update(device.name for device in found)
        return found

    drawing = Drawing()
    tail, = take("xtail")
    pin, pfb = take("xpin", "xpfb")
    sink1, sink2 = take("xsink1", "xsink2")
    src1, src2 = take("xsrc1", "xsrc2")
    ncas = take("xncas1", "xncas2")
    pcas = take("xpcas1", "xpcas2")

    # the tail and the trim switches share the row above the trim array
    switches = sorted((device for device in devices if device.name.startswith("xtrim.") and device.kind in "pn"),
                      key=lambda device: (device.source, device.name))
    used.update(device.name for device in switches)
    stack_unit = unit_stack(circuits)
    column_a = [("p", "vddio", lambda x, y: dac_array(drawing, pcells, units, stack_unit, x, y)),
                ("p", tail.bulk, lambda x, y: device_row(drawing, pcells, [tail, *switches], x, y))]

    column_b = [
        ("n", "", lambda x, y: matched(drawing, pcells, sink1, sink2, x, y)),
        ("n", "", lambda x, y: device_row(drawing, pcells, ncas, x, y)),
        ("p", pin.bulk, lambda x, y: matched(drawing, pcells, pin, pfb, x, y)),
        ("p", pcas[0].bulk, lambda x, y: device_row(drawing, pcells, pcas, x, y)),
        ("p", src1.bulk, lambda x, y: matched(drawing, pcells, src1, src2, x, y)),
    ]

    # the other devices one to a row, nmos and pmos in columns of their own, pmos grouped by well
    rest = sorted((device for device in devices if device.name not in used and device.kind in "pn"),
                  key=lambda device: (device.bulk != "vddio", device.bulk, device.name))
    caps = [device for device in devices if device.kind == "cap"]
    column_n = [("n", "", lambda x, y, device=device: device_row(drawing, pcells, [device], x, y))
                for device in rest if device.kind == "n"]
    column_p = [("p", device.bulk, lambda x, y, device=device: device_row(drawing, pcells, [device], x, y))
                for device in rest if device.kind == "p"]

    channels, spans, every, x = [], defaultdict(list), [], 0.0
    for column in (column_a, column_b, column_n, column_p):
        blocks = stack(column, x, 0.0)
        channels.append(channel(drawing, blocks, len(channels), spans))
        every += blocks
        x = channels[-1].end

    leads, cursor = [], 0.0
    for device in caps:
        block = capacitor(drawing, pcells, device, x, cursor)
        leads.append(block)
        cursor = block.box[3] + 4.0
    finish(drawing, channels, spans, leads, ports)

    x0 = min(block.box[0] for block in every) - 2.0
    y0 = min(block.box[1] for block in every) - 2.0
    x1 = max(block.box[2] for block in every) + 2.0
    y1 = max(block.box[3] for block in every) + 2.0
    drawing.rect(THICKOX, x0, y0, x1, y1)
    return drawing


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "core.gds"))
    options = parser.parse_args()
    out = Path(options.out)
    pcells = PCells(out.parent / "pcells")
    drawing = build(pcells)
    drawing.cell.flatten()
    for cell in list(drawing.library.cells):
        if cell is not drawing.cell:
            drawing.library.remove(cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(str(out))
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"core.py: wrote {out}, {x1 - x0:.1f} um x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
