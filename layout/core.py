"""Draws the buffer core (ota, outstage, trimdac) as one flat cell, core, with sizes read from the netlists."""

import argparse
import csv
import hashlib
import math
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
RING = 1.0
RING_GAP = 0.6
WELL_RIM = 0.7
RING_SPACE = 1.0
MIM_LIMIT = 5625.0
PLATE_X = 3.5
SUPPLIES = ("vddio", "vss")
SHIELD = "vss"
PAD = "pad"
REST = None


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
    bends: int = 0

    @property
    def kind(self):
        if self.model == "rhigh":
            return "res"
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
            elif inst.model == "rhigh":
                devices.append(Device(name, inst.model, nets, microns(inst.params["w"]), microns(inst.params["l"]),
                                      bends=int(float(inst.params.get("b", "0")))))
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
            # the kit's PCell library writes a fixed file name into the temporary directory,
            # so each run gets a private one and two builds on one machine cannot collide.
            with tempfile.TemporaryDirectory(prefix="pcell-") as scratch:
                done = subprocess.run(arguments, capture_output=True, text=True, env={**os.environ, "TMPDIR": scratch})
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
    def __init__(self, library=None, name="core", registry=None):
        self.library = library or gdstk.Library("akamux", unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.pcells = {} if registry is None else registry
        self.wells = []
        self.cuts = {}

    def part(self, name):
        """A cell of its own, placed into this one later, sharing the PCells."""
        return Drawing(self.library, name, self.pcells)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 > 0 and y1 - y0 > 0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def well(self, net, x0, y0, x1, y1):
        self.rect(NWELL, x0, y0, x1, y1)
        self.wells.append((net, (snap(x0), snap(y0), snap(x1), snap(y1))))

    def place(self, pcell, x, y):
        if pcell.cell.name not in self.pcells:
            self.pcells[pcell.cell.name] = pcell.cell
            self.library.add(pcell.cell)
        self.cell.add(gdstk.Reference(pcell.cell, (snap(x), snap(y))))
        return Placed(pcell, snap(x), snap(y))

    def via(self, layer, x, y):
        """A via cut, unless one of the same layer already stands closer than the via space."""
        half = VIA / 2
        x, y = snap(x), snap(y)
        spot = (layer, round(x / 0.5), round(y / 0.5))
        near = [(layer, spot[1] + i, spot[2] + j) for i in (-1, 0, 1) for j in (-1, 0, 1)]
        if any(abs(x - other[0]) < 0.41 and abs(y - other[1]) < 0.41 for key in near for other in self.cuts.get(key, ())):
            return
        self.cuts.setdefault(spot, []).append((x, y))
        self.rect(layer, x - half, y - half, x + half, y + half)

    def via1_on_strip(self, x, y):
        self.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.via(VIA1, x, y)

    def stack_to_metal4(self, x, y):
        """Vias from Metal1 up to Metal4 on one spot, with a landing pad on each metal."""
        self.rect(METAL1, x - 0.23, y - 0.23, x + 0.23, y + 0.23)
        for metal, cut in ((METAL2, VIA1), (METAL3, VIA2), (METAL4, VIA3)):
            self.rect(metal, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            self.via(cut, x, y)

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
    """A net's wire to its trunk: Metal2 from x rightwards, or Metal4 leftwards from x (a capacitor lead)."""
    net: str
    y: float
    x: float
    height: float = TRACK
    from_right: bool = False


@dataclass
class Block:
    edge: str
    box: list
    tracks: list = field(default_factory=list)


def mos_pcell(pcells, device, width, fingers):
    name = "pmosHV" if device.kind == "p" else "nmosHV"
    return pcells.get(name, w=f"{snap(width * fingers):.3f}u", l=f"{device.length:.3f}u", ng=str(fingers))


def finger_width(device):
    return round(device.width / device.fingers / 0.01) * 0.01


def strap(drawing, placed, gates, side, net, tracks, via=True, reach=None, start=None):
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
        tracks.append(Track(net, middle, left - 0.1 if start is None else start))
    return middle, left, right


def tie_strip(drawing, pcells, kind, x0, x1, top, net, tracks):
    """A substrate tie (ptap1) or well tie (ntap1) strip whose active ends at top, with its track."""
    placed = tie_piece(drawing, pcells, "ntap1" if kind == "p" else "ptap1", x0, top - RING, x1, top)
    middle = top - RING / 2
    x = x0 + 0.4
    while x <= x1 - 0.4:
        drawing.via(VIA1, x, middle)
        x += 0.8
    tracks.append(Track(net, middle, x0 + 0.2, 0.6))
    return placed.active


def tie_piece(drawing, pcells, name, x0, y0, x1, y1):
    pcell = pcells.get(name, w=f"{snap(x1 - x0):.3f}u", l=f"{snap(y1 - y0):.3f}u")
    ax0, ay0, _, _ = pcell.active
    return drawing.place(pcell, x0 - ax0, y0 - ay0)


def rings(drawing, pcells, layers, box, tracks):
    """Closed tie rings around box, innermost first; an n-well tie ring brings the NWell with it.

    layers holds (PCell, net) pairs. Returns the outer box."""
    x0, y0, x1, y1 = box
    gap = RING_GAP
    for name, net in layers:
        x0, y0, x1, y1 = x0 - gap, y0 - gap, x1 + gap, y1 + gap
        for bottom in (y0 - RING, y1):
            tie_strip(drawing, pcells, "p" if name == "ntap1" else "n", x0 - RING, x1 + RING, bottom + RING, net, tracks)

        # the sides stop short of the strips, because the PCells' contacts would come closer than
        # Cnt.b across the joint; plain active, implant and Metal1 close the ring.
        for left in (x0 - RING, x1):
            tie_piece(drawing, pcells, name, left, y0 + 0.3, left + RING, y1 - 0.3)
            drawing.rect(ACTIV, left, y0 - 0.01, left + RING, y1 + 0.01)
            drawing.rect(METAL1, left + 0.21, y0 - 0.2, left + RING - 0.21, y0 + 0.9)
            drawing.rect(METAL1, left + 0.21, y1 - 0.9, left + RING - 0.21, y1 + 0.2)
            if name == "ptap1":
                drawing.rect(PSD, left - 0.03, y0, left + RING + 0.03, y1)
        x0, y0, x1, y1 = x0 - RING, y0 - RING, x1 + RING, y1 + RING
        gap = RING_SPACE
        if name == "ntap1":
            drawing.well(net, x0 - WELL_RIM, y0 - WELL_RIM, x1 + WELL_RIM, y1 + WELL_RIM)
            gap += WELL_RIM
    return [x0, y0, x1, y1]


def ring_layers(kind, bulk):
    return [("ptap1", "vss")] if kind == "n" else [("ntap1", bulk), ("ptap1", "vss")]


def ring_width(layers):
    return sum(RING + RING_GAP if index == 0 else RING + RING_SPACE + WELL_RIM * (layers[index - 1][0] == "ntap1")
               for index in range(len(layers)))


def inside_heights(bottom, top):
    found, y = [], bottom + 0.35
    while y + 0.35 <= top + 1e-6:
        found.append(y)
        y += PITCH
    return found


def place_tracks(order, active_bottom, active_top):
    """(net, height) for each entry of order: inside the active from the top down, the rest below it."""
    inside = list(reversed(inside_heights(active_bottom, active_top)))
    below = [active_bottom - 0.6 - PITCH * index for index in range(len(order))]
    return list(zip(order, inside + below))


def first_heights(spots):
    heights = {}
    for net, height in spots:
        heights.setdefault(net, height)
    return heights


def row_order(nets, pairs):
    """Every net of a matched pair in the row between two tracks of the pair's shield net, the pairs first."""
    order = []
    for *pair, shield in pairs:
        if all(net in nets for net in pair):
            for net in pair:
                if net not in order:
                    order += [shield] * (not order or order[-1] != shield) + [net, shield]
    return order + [net for net in nets if net not in order]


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


def implants(drawing, placed):
    x0 = min(where.active[0] for where in placed)
    x1 = max(where.active[2] for where in placed)
    y0 = min(where.active[1] for where in placed)
    y1 = max(where.active[3] for where in placed)
    drawing.rect(PSD, x0 - 0.3, y0 - 0.45, x1 + 0.3, y1 + STRAP_GAP + STRAP + 0.2)


def enclose(drawing, pcells, kind, bulk, core, tracks, ring, tie_box):
    """Rings around the core box, or the plain row's well; returns the block."""
    if ring:
        box = rings(drawing, pcells, ring_layers(kind, bulk), core, tracks)
        return Block("", box, tracks)
    box = [min(core[0], tie_box[0]), min(core[1], tie_box[1]), max(core[2], tie_box[2]), max(core[3], tie_box[3])]
    if kind == "p":
        drawing.well(bulk, box[0] - WELL_MARGIN, box[1] - WELL_MARGIN, box[2] + WELL_MARGIN, box[3] + WELL_MARGIN)
        return Block(bulk, box, tracks)
    return Block("", box, tracks)


# rows of single devices

def device_row(drawing, pcells, devices, x, y, pairs=(), ring=False):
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
    order = row_order(sd_nets, pairs)

    pcell_list = [mos_pcell(pcells, device, finger_width(device), device.fingers) for device in devices]
    smallest = min(p.active[3] - p.active[1] for p in pcell_list)
    trial = place_tracks(order, 0.0, smallest)
    lowest = min(height for _, height in trial)
    margin = ring_width(ring_layers(kind, bulk)) if ring else 0.0
    if ring:
        core_bottom = y + margin
        active_bottom = core_bottom + max(0.45, 0.2 - lowest)
    else:
        tie_top = y + 1.0
        active_bottom = tie_top + max(0.8, 0.6 - lowest + 0.145 + 0.3)
        core_bottom = active_bottom + min(lowest - 0.2, -0.45)
    left = x + margin

    cursor = left
    for device, pcell in zip(devices, pcell_list):
        ax0, ay0, _, _ = pcell.active
        placed.append(drawing.place(pcell, cursor - ax0, active_bottom - ay0))
        cursor = placed[-1].active[2] + DEVICE_GAP
    right = placed[-1].active[2]
    spots = [(net, active_bottom + height) for net, height in trial]
    heights = first_heights(spots)

    # a device that follows its matched partner is mirrored, so that the two drains face each other
    partners = {(one, other) for one, other, _ in pairs} | {(other, one) for one, other, _ in pairs}
    mirrored = False
    for index, (device, where) in enumerate(zip(devices, placed)):
        column_nets = column_nets_of(device, len(where.columns))
        mirrored = bool(index) and not mirrored and (devices[index - 1].drain, device.drain) in partners
        if mirrored:
            column_nets.reverse()
        connect_columns(drawing, where, column_nets, heights)
    for net, height in spots:
        tracks.append(Track(net, height, left - 0.1))

    gate_nets = []
    for device in devices:
        if device.gate not in gate_nets:
            gate_nets.append(device.gate)
    top = max(where.active[3] for where in placed)
    gate_heights = {net: top + STRAP_GAP + STRAP / 2 + PITCH * index for index, net in enumerate(gate_nets)}
    for device, where in zip(devices, placed):
        middle, start, _ = strap(drawing, where, range(len(where.gates)), "top", device.gate, tracks, via=False)
        wanted = gate_heights[device.gate]
        if abs(wanted - middle) > 1e-6:
            drawing.rect(METAL1, start, middle - 0.13, start + 0.26, wanted + 0.145)
            drawing.via(VIA1, start + 0.13, wanted)
        else:
            for a, b in where.gates:
                drawing.via(VIA1, (a + b) / 2, middle)
    for net, height in gate_heights.items():
        tracks.append(Track(net, height, left - 0.1))

    if kind == "p":
        implants(drawing, placed)
    core = [left - 0.2, core_bottom, right + 0.2, max(gate_heights.values()) + 0.3]
    tie_box = None
    if not ring:
        tie_box = tie_strip(drawing, pcells, kind, x, right, tie_top, bulk, tracks)
    return enclose(drawing, pcells, kind, bulk, core, tracks, ring, tie_box)


# matched pairs with a common source

def matched(drawing, pcells, first, second, x, y, guard=False, ring=False):
    """Two devices with a common source, interdigitated; two rows in point symmetry where the fingers allow.

    Each drain track lies between two source tracks. With guard, every gate track also lies between
    two vss lines."""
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
    order = [source, first.drain, source, second.drain, source]
    if bulk != source:
        order.insert(0, bulk)
    active_height = pcell.active[3] - pcell.active[1]
    inside = list(reversed(inside_heights(0.0, active_height)))
    if len(inside) < len(order) + 2 * guard:
        raise SystemExit(f"core.py: {first.name} has fingers too narrow for its tracks")
    if guard:
        spots = [(SHIELD, inside[0]), *zip(order, inside[1:]), (SHIELD, inside[-1])]
    else:
        spots = list(zip(order, inside))

    # the strap band below and above the rows, with a vss line beyond each strap track when guarded
    reach = STRAP_GAP + STRAP + (PITCH + TRACK / 2 - STRAP / 2 if guard else 0.0)
    margin = ring_width(ring_layers(kind, bulk)) if ring else 0.0
    tie_top = y + 1.0
    core_bottom = y + margin if ring else tie_top + RING_GAP
    dummy_width = dummy.active[2] - dummy.active[0]
    left = x + margin
    main_x = left + dummy_width + DUMMY_GAP
    base = core_bottom + reach
    tracks, placed_rows, spares = [], [], []
    for row in range(rows):
        row_pattern = pattern if row == 0 else list(reversed(pattern))
        where = drawing.place(pcell, main_x - pcell.active[0], base - pcell.active[1])
        ax0, ay0, ax1, ay1 = where.active
        column_nets = [source if kind_ == "s" else devices[who].drain for kind_, who in row_pattern]
        row_spots = [(net, ay0 + height) for net, height in spots]
        heights = first_heights(row_spots)
        connect_columns(drawing, where, column_nets, heights)
        for net, height in row_spots:
            tracks.append(Track(net, height, left - 0.1))

        # the band between two rows holds one strap for both, so it spans every gate
        owners = [gate_owner(row_pattern, index) for index in range(gates)]
        shared = (where.gates[0][0], where.gates[-1][1])
        for who in (0, 1):
            chosen = [index for index, value in enumerate(owners) if value == who]
            side = "top" if who == row else "bottom"
            inner = rows == 2 and (row == 0) == (side == "top")
            middle, _, _ = strap(drawing, where, chosen, side, devices[who].gate, tracks, via=not (row == 1 and inner),
                                 reach=shared if inner else None, start=left - 0.1)
            if guard and not inner:
                tracks.append(Track(SHIELD, middle + PITCH * (1 if side == "top" else -1), left - 0.1))

        for dummy_x in (left, ax1 + DUMMY_GAP):
            spare = drawing.place(dummy, dummy_x - dummy.active[0], ay0 - dummy.active[1])
            tie_dummy(drawing, spare, bulk, heights)
            spares.append(spare)
        placed_rows.append(where)
        base = ay1 + 2 * STRAP_GAP + STRAP

    right = placed_rows[0].active[2] + DUMMY_GAP + dummy_width
    core = [left - 0.2, core_bottom, right + 0.2, placed_rows[-1].active[3] + reach]
    if kind == "p":
        implants(drawing, placed_rows + spares)
    tie_box = None
    if not ring:
        tie_net = bulk if kind == "p" else "vss"
        low = tie_strip(drawing, pcells, kind, x, right, tie_top, tie_net, tracks)
        high = tie_strip(drawing, pcells, kind, x, right, core[3] + RING_GAP + RING, tie_net, tracks)
        tie_box = [low[0], low[1], high[2], high[3]]
    return enclose(drawing, pcells, kind, bulk, core, tracks, ring, tie_box)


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
    tracks = []
    ax0, ay0, ax1, ay1 = pcell.active
    array_x = x + 1.6
    right = array_x + ax1 - ax0
    tie_right = right + 0.3

    tie_top = y + 1.0
    tie_strip(drawing, pcells, "p", x, tie_right, tie_top, vddio, tracks)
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
        tie_strip(drawing, pcells, "p", x, tie_right, tie_top, vddio, tracks)

    drawing.rect(METAL1, x + 0.1, y + 0.2, x + 1.3, tie_top - 0.2)
    box = [x - 0.2, y, tie_right + 0.2, tie_top + 0.2]
    for placed in everything:
        drawing.rect(PSD, array_x - 0.3, placed[0].active[1] - 0.95, right + 0.3, placed[-1].active[3] + 0.95)
    drawing.well(vddio, x - WELL_MARGIN, y - WELL_MARGIN, tie_right + WELL_MARGIN, tie_top + WELL_MARGIN)
    return Block(vddio, box, tracks)


# MIM capacitors and the well resistor

def capacitor(drawing, pcells, top_net, bottom_net, width, length, x, y):
    """One MIM plate with its leads on the left, as Metal4 tracks into the last channel."""
    pcell = pcells.get("cmim", w=f"{width:.3f}u", l=f"{length:.3f}u")
    polygons = pcell.cell.polygons
    plate = [tuple(map(tuple, p.bounding_box())) for p in polygons if (p.layer, p.datatype) == METAL5][0]
    top_plate = [tuple(map(tuple, p.bounding_box())) for p in polygons if (p.layer, p.datatype) == TOPMETAL1][0]
    (px0, py0), (px1, py1) = plate
    dx, dy = x + PLATE_X - px0, y - py0
    drawing.place(pcell, dx, dy)
    px0, px1, py0, py1 = px0 + dx, px1 + dx, py0 + dy, py1 + dy
    (tx0, ty0), (tx1, ty1) = top_plate
    tx0, tx1, ty0, ty1 = tx0 + dx, tx1 + dx, ty0 + dy, ty1 + dy
    tracks = []

    # bottom plate: a Metal5 tab to the left, down to Metal4
    tab_y = py0 + 2.0
    drawing.rect(METAL5, px0 - 2.0, tab_y - 0.7, px0 + 0.1, tab_y + 0.7)
    drawing.rect(METAL4, px0 - 2.0, tab_y - 0.7, px0 - 0.6, tab_y + 0.7)
    for k in range(2):
        for j in range(3):
            drawing.via(VIA4, px0 - 1.75 + 0.45 * k, tab_y - 0.45 + 0.45 * j)
    tracks.append(Track(bottom_net, tab_y, px0 - 1.3, 1.0, True))

    # top plate: TopMetal1 beyond the plate, down through a Metal5 island
    pad_y = ty1 - 3.0
    drawing.rect(TOPMETAL1, x - 0.5, pad_y - 1.2, tx0 + 1.0, pad_y + 1.2)
    drawing.rect(METAL5, x - 0.5, pad_y - 1.0, x + 1.5, pad_y + 1.0)
    drawing.rect(TOPVIA1, x + 0.29, pad_y - 0.21, x + 0.71, pad_y + 0.21)
    drawing.rect(METAL4, x - 0.5, pad_y - 0.7, x + 1.5, pad_y + 0.7)
    for k in range(2):
        for j in range(3):
            drawing.via(VIA4, x - 0.2 + 0.45 * k, pad_y - 0.45 + 0.45 * j)
    tracks.append(Track(top_net, pad_y, x - 0.3, 1.0, True))
    return Block("", [x - 0.5, y, px1, py1], tracks)


def rhigh_pcell(pcells, device):
    return pcells.get("rhigh", w=f"{device.width:.3f}u", l=f"{device.length:.3f}u", b=str(device.bends))


def resistor(drawing, pcells, device, x, y):
    """The kit's bent rhigh with its lower end on the first net and its upper end on the second."""
    pcell = rhigh_pcell(pcells, device)
    x0, y0, x1, y1 = pcell.active
    placed = drawing.place(pcell, x - x0, y - y0)
    ends = sorted((p.bounding_box() for p in pcell.cell.polygons if (p.layer, p.datatype) == METAL1), key=lambda box: box[0][1])
    if len(ends) != 2:
        raise SystemExit(f"core.py: the rhigh PCell of {device.name} has {len(ends)} Metal1 ends, not 2")
    tracks = []
    for ((ex0, ey0), (ex1, ey1)), net in zip(ends, device.nets[:2]):
        cx, cy = (ex0 + ex1) / 2 + placed.x, (ey0 + ey1) / 2 + placed.y
        drawing.stack_to_metal4(cx, cy)
        tracks.append(Track(net, snap(cy), cx - 0.25, 0.5, True))
    return tracks, (x, y, x + x1 - x0, y + y1 - y0)


def caps_column(drawing, pcells, caps, resistors):
    """The MIM capacitors stacked upwards from 0, each resistor under a capacitor that shares a net with it.

    A capacitor under 20 um wide sits left of the one before it, clear of that one's leads."""
    rows = []
    for device in caps:
        if rows and device.width < 20.0 and not rows[-1][1:]:
            rows[-1].append(device)
        else:
            rows.append([device])
    blocks, cursor, homes = [], 0.0, {}
    for main, *small in rows:
        top_net, bottom_net = main.nets
        # a plate over the kit's 5625 um2 limit (MIM.g) is drawn as equal parts in parallel,
        # whose areas LVS adds up.
        parts = max(1, math.ceil(main.width * main.length / MIM_LIMIT - 1e-9))
        left = sum(PLATE_X + device.width + 4.6 for device in small)
        start = cursor
        for _ in range(parts):
            block = capacitor(drawing, pcells, top_net, bottom_net, main.width, main.length / parts, left, cursor)
            blocks.append(block)
            cursor = block.box[3] + 4.0
        homes[main.name] = (set(main.nets), left + PLATE_X, start, cursor - 4.0)
        middle, x = (start + cursor - 4.0) / 2, 0.0
        for device in small:
            block = capacitor(drawing, pcells, *device.nets, device.width, device.length, x, middle - device.length / 2 - 0.6)
            blocks.append(block)
            x = block.box[2] + 4.0
    for device in resistors:
        home = next((place for nets, *place in homes.values() if set(device.nets[:2]) & nets), None)
        if home is None:
            raise SystemExit(f"core.py: {device.name} shares no net with a capacitor to lie under")
        left, low, high = home
        _, y0, _, y1 = rhigh_pcell(pcells, device).active
        height = y1 - y0
        if height > high - low:
            raise SystemExit(f"core.py: {device.name} is longer than its capacitor")
        tracks, box = resistor(drawing, pcells, device, left + 2.0, low + (high - low - height) / 2)
        blocks.append(Block("", list(box), tracks))
    return blocks


# stacking

def gap_between(lower, upper):
    """Space between two blocks whose edges are wells (their net) or the substrate ("")."""
    if lower and upper:
        return 2.0 if lower == upper else 2 * WELL_MARGIN + 2.2
    if lower or upper:
        return WELL_MARGIN + 1.4
    return 1.2


def stack(builders, x, y):
    blocks, cursor, previous = [], y, None
    for edge, build in builders:
        if previous is not None:
            cursor += gap_between(previous.edge, edge)
        block = build(x, cursor)
        blocks.append(block)
        cursor = block.box[3]
        previous = block
    return blocks


# routing channels

class Shield(tuple):
    """A plan entry for a shield trunk that runs as far as the trunks on either side of it."""


@dataclass
class Trunk:
    net: str
    x: float
    width: float
    heights: list
    covers: list = field(default_factory=list)

    @property
    def extent(self):
        values = [*self.heights, *(height for other in self.covers for height in other.heights)]
        return min(values) - 0.5, max(values) + 0.5


@dataclass
class Wire:
    net: str
    x0: float
    x1: float
    y0: float
    y1: float


class Channel:
    """Vertical Metal3 trunks right of a column; a slot holds one trunk or several stacked ones."""

    def __init__(self, start, tracks, plan, shared):
        self.start = start
        self.shared = shared
        self.tracks = tracks
        self.heights = defaultdict(list)
        for track in tracks:
            self.heights[track.net].append(track.y)
        self.slots = []
        planned = {net for spec in plan if spec for net in spec}

        def present(spec):
            return [net for net in spec if net in self.heights] if spec and not isinstance(spec, Shield) else []

        for index, spec in enumerate(plan):
            if spec is REST:
                self.slots += self.stacked(sorted(set(self.heights) - planned, key=lambda net: (min(self.heights[net]), net)))
            elif isinstance(spec, Shield):
                # a shield stays only beside a planned trunk of another net that is there, and a
                # trunk of the shield's net just before it becomes the shield instead
                guarded = any(net != spec[0] for near in (index - 1, index + 1) if 0 <= near < len(plan)
                              for net in present(plan[near]))
                if guarded and spec[0] in self.heights:
                    if self.slots and list(self.slots[-1]) == [spec[0]]:
                        self.slots[-1] = Shield(spec)
                    else:
                        self.slots.append(Shield(spec))
            elif present(spec):
                self.slots.append(present(spec))
        cursor, seen, self.trunks = start, set(), []
        for slot in self.slots:
            widths = [SUPPLY_TRUNK if net in SUPPLIES and net not in seen else TRUNK for net in slot]
            size = max(widths)
            row = []
            for net, width in zip(slot, widths):
                row.append(Trunk(net, cursor + size / 2, width, self.heights[net]))
                seen.add(net)
            self.trunks.append(row)
            cursor += size + TRUNK_SPACE
        for index, slot in enumerate(self.slots):
            if isinstance(slot, Shield):
                self.trunks[index][0].covers = [trunk for near in (index - 1, index + 1) if 0 <= near < len(self.trunks)
                                                for trunk in self.trunks[near]]
        self.last = cursor - TRUNK_SPACE
        self.end = self.last + 2.0
        lost = sorted(set(self.heights) - {net for slot in self.slots for net in slot})
        if lost:
            raise SystemExit(f"core.py: the channel plan leaves no trunk for {' '.join(lost)}")
        self.check()

    def stacked(self, nets):
        """Nets of this channel alone share slots where their trunks do not meet; joined nets get their own."""
        slots = []
        for net in nets:
            for slot in slots if net not in self.shared else []:
                if any(other in self.shared for other in slot):
                    continue
                if all(apart(self.span(net), self.span(other)) for other in slot):
                    slot.append(net)
                    break
            else:
                slots.append([net])
        return slots

    def span(self, net, more=()):
        values = [*self.heights[net], *more]
        return min(values) - 0.5, max(values) + 0.5

    def of(self, net):
        return [trunk for row in self.trunks for trunk in row if trunk.net == net]

    def main(self, net):
        return self.of(net)[0]

    def room(self, net, more):
        """Whether net's trunks can reach the heights in more without meeting a trunk stacked with them."""
        wanted = self.span(net, more)
        for row in self.trunks:
            if any(trunk.net == net for trunk in row):
                if not all(apart(wanted, self.span(other.net)) for other in row if other.net != net):
                    return False
        return True

    def check(self):
        for row in self.trunks:
            for index, one in enumerate(row):
                for other in row[index + 1:]:
                    if not apart(self.span(one.net), self.span(other.net)):
                        raise SystemExit(f"core.py: the trunks of {one.net} and {other.net} meet in one slot")

    def wire(self, drawing, wires, busy, partners):
        """Every track out to its trunk; supplies run to the last trunk, and a matched net as far as its partner."""
        for track in self.tracks:
            own = self.of(track.net)
            top, bottom = track.y + track.height / 2, track.y - track.height / 2
            if track.from_right:
                trunk = own[0]
                drawing.rect(METAL4, trunk.x - trunk.width / 2, bottom, track.x + 0.3, top)
                for dx, dy in via_offsets(trunk.width, track.height):
                    drawing.via(VIA3, trunk.x + dx, track.y + dy)
                busy.append(Wire(track.net, trunk.x - trunk.width / 2, track.x + 2.0, bottom - 0.2, top + 0.2))
                continue
            if track.net in SUPPLIES:
                far = self.last
            else:
                reach = own + [trunk for net in partners.get(track.net, ()) for trunk in self.of(net)]
                far = max(trunk.x + trunk.width / 2 for trunk in reach)
            drawing.rect(METAL2, track.x, bottom, far, top)
            wires.append(Wire(track.net, track.x, far, bottom, top))
            for trunk in own:
                for dx, dy in via_offsets(trunk.width, track.height):
                    drawing.via(VIA2, trunk.x + dx, track.y + dy)

    def draw(self, drawing):
        self.check()
        for row in self.trunks:
            for trunk in row:
                low, high = trunk.extent
                drawing.rect(METAL3, trunk.x - trunk.width / 2, low, trunk.x + trunk.width / 2, high)


def clash(other, net, low, high, space=0.6):
    """Whether a Metal4 line from low to high comes too close to other; lines of one net may also overlap."""
    gap = max(other.y0 - high, low - other.y1)
    return gap < space and not (other.net == net and gap <= 0)


def apart(one, other, space=1.0):
    return one[1] + space <= other[0] or other[1] + space <= one[0]


def via_offsets(width, height):
    across = [0.0] if width < 0.9 else [-0.22, 0.22]
    down = [0.0] if height < 0.9 else [-0.22, 0.22]
    return [(a, b) for a in across for b in down]


# joins between channels

def joins(drawing, channels, wires, busy, bounds, shielded):
    """A horizontal Metal4 line between each two neighbouring channels that hold trunks of one net.

    Its height is chosen over the fewest Metal2 tracks of other nets and with the shortest trunk
    extensions; a shielded net gets a vss line on both sides."""
    owners = defaultdict(list)
    for channel in channels:
        for net in channel.heights:
            owners[net].append(channel)
    segments = sorted(((net, pair) for net, found in owners.items() for pair in zip(found, found[1:])),
                      key=lambda item: (item[0] not in shielded, item[0] in SUPPLIES, item[0]))
    low, high = bounds
    candidates = [snap(low - 12.0 + 0.2 * step) for step in range(int((high - low + 24.0) / 0.2) + 1)]
    for net, found in segments:
        mains = [channel.main(net) for channel in found]
        x0 = min(trunk.x - trunk.width / 2 for trunk in mains) - 0.05
        x1 = max(trunk.x + trunk.width / 2 for trunk in mains) + 0.05
        width = SUPPLY_TRUNK if net in SUPPLIES else TRACK
        lines = [(net, 0.0, width)] + ([(SHIELD, -PITCH, TRACK), (SHIELD, PITCH, TRACK)] if net in shielded else [])
        window = (min(off - size / 2 for _, off, size in lines) - 0.6, max(off + size / 2 for _, off, size in lines) + 0.6)
        nearby = [wire for wire in wires if wire.x1 > x0 and wire.x0 < x1 and wire.net not in (net, SHIELD)]
        near_busy = [other for other in busy if other.x1 > x0 - 0.6 and other.x0 < x1 + 0.6]
        best = None
        for height in candidates:
            if any(clash(other, name, height + off - size / 2, height + off + size / 2)
                   for name, off, size in lines for other in near_busy):
                continue
            if not all(channel.room(net, [height]) for channel in found):
                continue
            linked = [channel for channel in found if net in shielded and SHIELD in channel.heights
                      and any(x0 <= trunk.x <= x1 for trunk in channel.of(SHIELD))
                      and channel.room(SHIELD, [height - PITCH, height + PITCH])]
            if net in shielded and not linked:
                continue
            growth = sum(channel.span(net, [height])[1] - channel.span(net, [height])[0]
                         - channel.span(net)[1] + channel.span(net)[0] for channel in found)
            exposure = sum(min(x1, wire.x1) - max(x0, wire.x0) for wire in nearby
                           if wire.y0 < height + window[1] and wire.y1 > height + window[0])
            outside = max(0.0, low - height) + max(0.0, height - high)
            cost = (0.0 if net == SHIELD else 10.0) * exposure + growth + 5.0 * outside
            if best is None or cost < best[0]:
                best = (cost, height, linked)
        if best is None:
            raise SystemExit(f"core.py: no free Metal4 height joins the trunks of {net}")
        _, height, linked = best
        for name, off, size in lines:
            level = height + off
            drawing.rect(METAL4, x0, level - size / 2, x1, level + size / 2)
            busy.append(Wire(name, x0, x1, level - size / 2, level + size / 2))
            for channel in (found if name == net else linked):
                channel.heights[name].append(level)
                for trunk in channel.of(name):
                    if x0 <= trunk.x <= x1:
                        for dx, dy in via_offsets(trunk.width, size):
                            drawing.via(VIA3, trunk.x + dx, level + dy)


# n-well side file

def well_table(drawing, path):
    """One line per NWell region not on vddio: its net (as in the extracted netlist), area and perimeter."""
    polygons = drawing.cell.get_polygons(layer=NWELL[0], datatype=NWELL[1])
    regions = gdstk.boolean(polygons, [], "or")
    rows = []
    for region in regions:
        nets = {net for net, (x0, y0, x1, y1) in drawing.wells if region.contain(((x0 + x1) / 2, (y0 + y1) / 2))}
        if len(nets) != 1:
            (x0, y0), _ = region.bounding_box()
            raise SystemExit(f"core.py: the NWell at ({x0:.2f}, {y0:.2f}) is on {len(nets)} nets: {' '.join(sorted(nets))}")
        net, = nets
        if net != "vddio":
            rows.append((net.replace(".", "_"), f"{region.area():.2f}", f"{region.perimeter():.2f}"))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["net", "area_um2", "perimeter_um"])
        writer.writerows(sorted(rows))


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
    offs = take("xfold1off", "xtailoff", "xfold2off")
    fold1, fold2 = sink1.drain, sink2.drain
    # matched nets and the net that shields them: vss beside the fold nodes, the well beside the mirror's
    pairs = [(fold1, fold2, "vss"), (src1.drain, src2.drain, src1.bulk), (ncas[0].drain, ncas[1].drain, "vss"),
             (pcas[0].drain, pcas[1].drain, pcas[0].bulk)]
    partners = defaultdict(set)
    for one, other, _ in pairs:
        partners[one].add(other)
        partners[other].add(one)

    # the trim switches and the tail share the row below the trim array
    switches = sorted((device for device in devices if device.name.startswith("xtrim.") and device.kind in "pn"),
                      key=lambda device: (device.source, device.name))
    used.update(device.name for device in switches)
    stack_unit = unit_stack(circuits)
    column_a = [(tail.bulk, lambda x, y: device_row(drawing, pcells, [tail, *switches], x, y, pairs=pairs)),
                ("vddio", lambda x, y: dac_array(drawing, pcells, units, stack_unit, x, y))]

    column_b = [
        ("", lambda x, y: matched(drawing, pcells, pin, pfb, x, y, guard=True, ring=True)),
        ("", lambda x, y: matched(drawing, pcells, sink1, sink2, x, y, ring=True)),
        ("", lambda x, y: device_row(drawing, pcells, offs, x, y, pairs=pairs)),
        ("", lambda x, y: device_row(drawing, pcells, ncas, x, y, pairs=pairs)),
        (pcas[0].bulk, lambda x, y: device_row(drawing, pcells, pcas, x, y, pairs=pairs)),
        (src1.bulk, lambda x, y: matched(drawing, pcells, src1, src2, x, y)),
    ]

    # the other devices one to a row, nmos and pmos in columns of their own, pmos grouped by well;
    # devices on the pad get guard rings
    rest = sorted((device for device in devices if device.name not in used and device.kind in "pn"),
                  key=lambda device: (device.bulk != "vddio", device.bulk, device.name))
    column_n = [("", lambda x, y, device=device: device_row(drawing, pcells, [device], x, y, ring=PAD in device.nets))
                for device in rest if device.kind == "n"]
    column_p = [("" if PAD in device.nets else device.bulk,
                 lambda x, y, device=device: device_row(drawing, pcells, [device], x, y, ring=PAD in device.nets))
                for device in rest if device.kind == "p"]

    # trunks: each drain of a matched pair between two shield trunks, the gate inputs at the far end
    guard = ("vss", "vddio")
    plan_a = [Shield(("vss",)), (fold1,), Shield(("vss",)), (fold2,), Shield(("vss",)), REST]
    plan_b = [guard, (fold1, src1.drain), guard, (fold2, src2.drain), guard, (ncas[0].drain,), guard,
              (ncas[1].drain, pcas[1].drain), guard, REST, Shield(("vss",)), (pin.gate,), Shield(("vss",)), (pfb.gate,),
              Shield(("vss",))]
    plan_rest = [(net,) for net in SUPPLIES] + [Shield(("vss",)), (fold1,), Shield(("vss",)), (fold2,), Shield(("vss",)), REST]

    caps = drawing.part("caps")
    leads = caps_column(caps, pcells, [device for device in devices if device.kind == "cap"],
                        [device for device in devices if device.kind == "res"])
    lead_tracks = [track for block in leads for track in block.tracks]

    # nets that reach more than one channel
    members = [{net for device in [tail, *switches] for net in device.nets} | {net for _, nets in units for net in nets.values()},
               {net for device in [pin, pfb, sink1, sink2, *offs, *ncas, *pcas, src1, src2] for net in device.nets},
               {net for device in rest if device.kind == "n" for net in device.nets},
               {net for device in devices if device.kind in ("cap", "res") or device in rest and device.kind == "p"
                for net in device.nets}]
    counts = defaultdict(int)
    for nets in members:
        for net in nets | {"vss"}:
            counts[net] += 1
    shared = {net for net, count in counts.items() if count > 1}

    channels, every, matching, x = [], [], [], 0.0
    for column, plan in ((column_a, plan_a), (column_b, plan_b), (column_n, plan_rest), (column_p, plan_rest)):
        blocks = stack(column, x, 0.0)
        if column is column_b:
            matching = blocks
        extra = lead_tracks if column is column_p else []
        tracks = [track for block in blocks for track in block.tracks] + extra
        channels.append(Channel(max(block.box[2] for block in blocks) + 1.5, tracks, plan, shared))
        every += blocks
        x = channels[-1].end

    shift = x + 1.0
    for track in lead_tracks:
        track.x += shift
    drawing.cell.add(gdstk.Reference(caps.cell, (shift, 0.0)))

    # joins keep off the matched column as a whole, not only off its tracks
    wires = [Wire("", *block.box[0::2], *block.box[1::2]) for block in matching]
    busy = []
    for channel in channels:
        channel.wire(drawing, wires, busy, partners)
    bounds = (min(block.box[1] for block in every + leads), max(block.box[3] for block in every + leads))
    joins(drawing, channels, wires, busy, bounds, {fold1, fold2})
    for channel in channels:
        channel.draw(drawing)

    labelled = set()
    for channel in channels:
        for net in sorted(channel.heights):
            if net in ports and net not in labelled:
                trunk = channel.main(net)
                drawing.label(METAL3, net, trunk.x, trunk.extent[1] - 0.3)
                labelled.add(net)
    missing = [port for port in ports if port not in labelled]
    if missing:
        raise SystemExit(f"core.py: no trunk carries the ports {' '.join(missing)}")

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
    well_table(drawing, out.with_name(f"{out.stem}_wells.csv"))
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"core.py: wrote {out}, {x1 - x0:.1f} um x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
