#!/usr/bin/env python3
"""Synthesise ctrl onto the kit's sg13g2 cells and type the result out as XSPICE gates."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "ctrl.sv"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

INPUT_SLEW_NS = 0.1
WIRE_LOAD_PF = 0.005
OUTPUT_WIRE_PF = 0.1
OUTPUT_LOAD = "sg13g2_buf_1"
TIE_HIGH = "sg13g2_tiehi L_HI"
TIE_LOW = "sg13g2_tielo L_LO"
INPUT_BRIDGE_DELAY = "100p"
COSIM_LIBRARY = "$ROOT/build/ctrl_cosim/ctrl_cosim.so"

# liberty reading

def block(text, start):
    """Return the text inside the braces that open at or after start."""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:position]
    raise ValueError("unbalanced braces in the liberty file")


def groups(text, kind):
    """Yield (name, body) for each top-level group of one kind, such as pin (A) { ... }."""
    position = 0
    depth = 0
    pattern = re.compile(r"[{}]|\b" + kind + r"\s*\(\s*\"?([^)\"]*)\"?\s*\)\s*\{")
    while match := pattern.search(text, position):
        if match[0] == "{":
            depth += 1
        elif match[0] == "}":
            depth -= 1
        elif depth == 0:
            body = block(text, match.start())
            yield match[1], body
            position = match.end() + len(body) + 1
            continue
        else:
            depth += 1
        position = match.end()


def attribute(text, name):
    match = re.search(r"\b" + name + r"\s*:\s*\"?([^;\"]*)\"?\s*;", text)
    return match[1].strip() if match else None


def table(text):
    def numbers(key):
        match = re.search(key + r'\s*\(\s*"([^"]*)"\s*\)', text)
        if not match:
            raise ValueError(f"table without {key}")
        return [float(value) for value in match[1].split(",")]

    slews = numbers("index_1")
    loads = numbers("index_2")
    rows = re.search(r"values\s*\((.*?)\)\s*;", text, re.S)
    values = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', rows[1])]
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise ValueError("table size differs from its indices")
    return slews, loads, values


def interpolate(points, value):
    """Index and weight of the segment that holds value, extrapolated at the ends."""
    index = max(0, min(len(points) - 2, sum(point <= value for point in points) - 1))
    return index, (value - points[index]) / (points[index + 1] - points[index])


def lookup(text, slew, load):
    slews, loads, values = table(text)
    row, row_weight = interpolate(slews, slew)
    column, column_weight = interpolate(loads, load)
    low = values[row][column] + column_weight * (values[row][column + 1] - values[row][column])
    high = values[row + 1][column] + column_weight * (values[row + 1][column + 1] - values[row + 1][column])
    return low + row_weight * (high - low)


def read_cells(liberty_text, names):
    cells = {}
    library = block(liberty_text, liberty_text.index("library"))
    for name, body in groups(library, "cell"):
        if name not in names:
            continue
        pins = {}
        for pin, pin_body in groups(body, "pin"):
            arcs = []
            for _, timing in groups(pin_body, "timing"):
                arcs.append({
                    "related": attribute(timing, "related_pin"),
                    "type": attribute(timing, "timing_type") or "combinational",
                    "tables": {kind: table_body for kind, table_body in
                               ((kind, next((b for _, b in groups(timing, kind)), None))
                                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
                               if table_body is not None},
                })
            pins[pin] = {
                "direction": attribute(pin_body, "direction"),
                "function": attribute(pin_body, "function"),
                "capacitance": float(attribute(pin_body, "capacitance") or 0.0),
                "arcs": arcs,
            }
        flop = next((b for _, b in groups(body, "ff")), None)
        cells[name] = {
            "pins": pins,
            "flop": None if flop is None else {
                "clocked_on": attribute(flop, "clocked_on"),
                "next_state": attribute(flop, "next_state"),
                "clear": attribute(flop, "clear"),
                "preset": attribute(flop, "preset"),
            },
        }
    if missing := sorted(set(names) - set(cells)):
        raise ValueError(f"cells not in the liberty file: {', '.join(missing)}")
    return cells

# boolean functions

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z_0-9]*|[!*&+|^()'])")


def parse_function(text):
    """Parse a liberty function into nested tuples: ('not', x), ('and', x, y), ('or', ..), ('xor', ..)."""
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ValueError(f"cannot read function {text!r}")
        tokens.append(match[1])
        position = match.end()

    def peek():
        return tokens[0] if tokens else None

    def primary():
        token = tokens.pop(0) if tokens else None
        if token == "!":
            node = ("not", primary())
        elif token == "(":
            node = alternatives()
            if not tokens or tokens.pop(0) != ")":
                raise ValueError(f"unbalanced parentheses in {text!r}")
        elif token and re.fullmatch(r"[A-Za-z_]\w*", token):
            node = ("pin", token)
        else:
            raise ValueError(f"unexpected {token!r} in {text!r}")
        while peek() == "'":
            tokens.pop(0)
            node = ("not", node)
        return node

    def exclusive():
        node = primary()
        while peek() == "^":
            tokens.pop(0)
            node = ("xor", node, primary())
        return node

    def product():
        node = exclusive()
        while peek() in ("*", "&") or (peek() and peek() not in ("+", "|", ")")):
            if peek() in ("*", "&"):
                tokens.pop(0)
            node = ("and", node, exclusive())
        return node

    def alternatives():
        node = product()
        while peek() in ("+", "|"):
            tokens.pop(0)
            node = ("or", node, product())
        return node

    tree = alternatives()
    if tokens:
        raise ValueError(f"trailing {tokens} in {text!r}")
    return tree


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def truth_table(function, inputs):
    """d_lut table string: entry k holds the output for inputs[i] = bit i of k."""
    tree = parse_function(function)
    return "".join(
        "1" if evaluate(tree, {pin: bool(index >> bit & 1) for bit, pin in enumerate(inputs)}) else "0"
        for index in range(1 << len(inputs)))

# netlist

def synthesise(source, liberty, verilog_out=None):
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "ctrl.json"
        # Constants become tie cells and aliases are purged, because the flow places this netlist
        # and routes no constant net.
        script = (f"read_slang {source}; synth -top ctrl -flatten; dfflibmap -liberty {liberty}; "
                  f"abc -liberty {liberty}; hilomap -singleton -hicell {TIE_HIGH} -locell {TIE_LOW}; "
                  f"opt_clean -purge; write_json {netlist}")
        if verilog_out:
            script += f"; write_verilog -noattr {verilog_out}"
        done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if done.returncode:
            raise RuntimeError(f"yosys failed:\n{done.stdout}{done.stderr}")
        return json.loads(netlist.read_text())["modules"]["ctrl"]


def node_names(module):
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = name if len(bits) == 1 else f"{name}{index}"
    for name, net in sorted(module["netnames"].items()):
        if net["hide_name"]:
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                clean = re.sub(r"\W", "_", name.lstrip("\\")).strip("_")
                names[bit] = f"{clean}{index}" if len(net["bits"]) > 1 else clean
    for instance in module["cells"].values():
        for bits in instance["connections"].values():
            for bit in bits:
                if isinstance(bit, int) and bit not in names:
                    names[bit] = f"n{bit}"
    if len(set(names.values())) != len(names):
        raise ValueError("two nets of the netlist share a name")
    return names


def spice_number(value_ns):
    return f"{value_ns * 1e3:.1f}p"


def untie(module, cells):
    """Copy of module with each tie cell folded into the constant that it drives."""
    constants = {}
    kept = {}
    for instance_name, instance in module["cells"].items():
        pins = cells[instance["type"]]["pins"]
        if any(data["direction"] == "input" for data in pins.values()):
            kept[instance_name] = instance
            continue
        for pin, bits in instance["connections"].items():
            function = pins[pin]["function"]
            if function not in ("0", "1"):
                raise ValueError(f"{instance['type']} has no input and drives {function!r}")
            constants.update((bit, function) for bit in bits)
    ports = {bit for port in module["ports"].values() for bit in port["bits"]}
    if tied_ports := ports & set(constants):
        raise ValueError(f"a tie cell drives a port directly ({len(tied_ports)} bits)")
    cells_out = {}
    for instance_name, instance in kept.items():
        connections = {pin: [constants.get(bit, bit) for bit in bits]
                       for pin, bits in instance["connections"].items()}
        cells_out[instance_name] = dict(instance, connections=connections)
    netnames = {name: net for name, net in module["netnames"].items()
                if not set(net["bits"]) & set(constants)}
    return dict(module, cells=cells_out, netnames=netnames)


class Interface:
    """Ports, net names, loads and bridges of the mapped module, shared by both forms of the logic."""

    def __init__(self, module, cells):
        self.names = node_names(module)
        self.digital = {bit: f"{name}_d" for bit, name in self.names.items()}
        self.loads = {}
        for instance in module["cells"].values():
            pins = cells[instance["type"]]["pins"]
            for pin, bits in instance["connections"].items():
                if pins[pin]["direction"] == "input":
                    for bit in bits:
                        self.loads[bit] = self.loads.get(bit, 0.0) + pins[pin]["capacitance"]
        output_load = cells[OUTPUT_LOAD]["pins"]["A"]["capacitance"]
        self.inputs = [(name, port["bits"]) for name, port in module["ports"].items() if port["direction"] == "input"]
        self.outputs = [(name, port["bits"]) for name, port in module["ports"].items()
                        if port["direction"] == "output"]
        for _, bits in self.outputs:
            for bit in bits:
                self.loads[bit] = self.loads.get(bit, 0.0) + output_load
        self.drivers = {}
        for instance in module["cells"].values():
            for pin, bits in instance["connections"].items():
                if cells[instance["type"]]["pins"][pin]["direction"] == "output":
                    for bit in bits:
                        self.drivers[bit] = cells[instance["type"]]["pins"][pin]

    def analog(self, bits):
        return [self.names[bit] for bit in reversed(bits)]

    def subcircuit(self):
        return ".subckt ctrl " + " ".join(sum((self.analog(bits) for _, bits in self.inputs + self.outputs), []))

    def bridges(self):
        """Input and output bridge lines, the same for the gates and the co-simulation."""
        names, digital = self.names, self.digital
        lines = [
            "* input bridges",
            "* An input between in_low and in_high reaches the gates as x, and 0 to x to 1 makes two",
            "* rising edges, so the bridges switch at one threshold.",
            f".model ctrl_in adc_bridge in_low={{0.5*vdd_core}} in_high={{0.5*vdd_core}} "
            f"rise_delay={INPUT_BRIDGE_DELAY} fall_delay={INPUT_BRIDGE_DELAY}",
        ]
        input_bits = sum((list(reversed(bits)) for _, bits in self.inputs), [])
        lines.append(f"ainputs [{' '.join(names[bit] for bit in input_bits)}] "
                     f"[{' '.join(digital[bit] for bit in input_bits)}] ctrl_in")

        lines += ["", "* output bridges",
                  "* Each edge is the driving cell's transition into the core buffer and an estimated",
                  f"* {OUTPUT_WIRE_PF * 1e3:.0f} fF of wiring to the shifters. Edges of 0.1 ns and less left ngspice",
                  "* unable to converge on the step after an output change."]
        for _, bits in self.outputs:
            for bit in bits:
                rise = edge(self.drivers[bit], "rise_transition", self.loads[bit] + OUTPUT_WIRE_PF)
                fall = edge(self.drivers[bit], "fall_transition", self.loads[bit] + OUTPUT_WIRE_PF)
                lines.append(f".model ctrl_out_{names[bit]} dac_bridge out_low=0 out_high={{vdd_core}} "
                             f"out_undef={{0.5*vdd_core}} t_rise={spice_number(rise)} t_fall={spice_number(fall)}")
                lines.append(f"aout_{names[bit]} [{digital[bit]}] [{names[bit]}] ctrl_out_{names[bit]}")
        return lines


def write_netlist(module, cells, out):
    """Write the mapped module as XSPICE gates; cells holds its cells and OUTPUT_LOAD."""
    module = untie(module, cells)
    interface = Interface(module, cells)
    names, digital, loads = interface.names, interface.digital, interface.loads

    lines = [
        "* ctrl on the kit's sg13g2 cells as XSPICE gates, written by rtl/ctrl_gates.py from rtl/ctrl.sv",
        f"* delays and edges from {LIBERTY.name} at {INPUT_SLEW_NS} ns input slew,",
        f"* fanout pins plus {WIRE_LOAD_PF * 1e3:.0f} fF of wire each net",
        "",
        interface.subcircuit(),
        "",
        *interface.bridges(),
    ]

    lines += ["", "* cells, each model at the largest load that the cell drives here"]
    ties = set()
    timing = {}
    rows = []
    for instance_name, instance in module["cells"].items():
        cell = cells[instance["type"]]
        connection = {pin: bits[0] for pin, bits in instance["connections"].items()}
        for pin, bit in connection.items():
            if bit in ("0", "1"):
                ties.add(bit)
                digital[bit] = f"tie{bit}_d"
            elif not isinstance(bit, int):
                raise ValueError(f"{instance_name} pin {pin} tied to {bit}, which is not handled")
        output_pins = [pin for pin, data in cell["pins"].items() if data["direction"] == "output"]
        if len(output_pins) != 1:
            raise ValueError(f"{instance['type']} has {len(output_pins)} outputs")
        out_pin = output_pins[0]
        out_bit = connection[out_pin]
        load = loads.get(out_bit, 0.0)
        figures = [delay(cell["pins"][out_pin], "cell_rise", load), delay(cell["pins"][out_pin], "cell_fall", load)]
        if cell["flop"]:
            flop = cell["flop"]
            if flop["preset"] or flop["clocked_on"] != "CLK" or not re.fullmatch(r"!\w+", flop["clear"] or ""):
                raise ValueError(f"{instance['type']}: only a rising-edge flop with an active-low clear is handled")
            figures.append(delay(cell["pins"][out_pin], "cell_fall", load, timing_type="clear"))
            ports = (f"{digital[connection[flop['next_state']]]} {digital[connection['CLK']]} null "
                     f"~{digital[connection[flop['clear'][1:]]]} {digital[out_bit]} null")
        else:
            pins = [pin for pin, data in cell["pins"].items() if data["direction"] == "input"]
            ports = f"[{' '.join(digital[connection[pin]] for pin in pins)}] {digital[out_bit]}"
        worst = timing.setdefault(instance["type"], figures)
        timing[instance["type"]] = [max(pair) for pair in zip(worst, figures)]
        rows.append((not cell["flop"], names[out_bit], ports, instance["type"]))
    for index, (_, _, ports, cell) in enumerate(sorted(rows), start=1):
        lines.append(f"ag{index} {ports} {gate_model(cell)}")

    if "1" in ties:
        lines += ["atie1 tie1_d ctrl_tie1", ".model ctrl_tie1 d_pullup"]
    if "0" in ties:
        lines += ["atie0 tie0_d ctrl_tie0", ".model ctrl_tie0 d_pulldown"]

    lines += ["", "* cell models"]
    for cell, figures in sorted(timing.items()):
        rise, fall = spice_number(figures[0]), spice_number(figures[1])
        if cells[cell]["flop"]:
            lines.append(f".model {gate_model(cell)} d_dff clk_delay=1p set_delay=1p "
                         f"reset_delay={spice_number(max(figures[2] - figures[1], 0.001))} "
                         f"rise_delay={rise} fall_delay={fall} ic=0")
        else:
            pins = [pin for pin, data in cells[cell]["pins"].items() if data["direction"] == "input"]
            output = next(data for data in cells[cell]["pins"].values() if data["direction"] == "output")
            lines.append(f".model {gate_model(cell)} d_lut table_values=\"{truth_table(output['function'], pins)}\" "
                         f"rise_delay={rise} fall_delay={fall}")
    lines += ["", ".ends ctrl", ""]
    out.write_text("\n".join(lines))


def write_cosim(module, cells, out):
    """Write ctrl as the d_cosim library of the mapped netlist, behind the bridges of the gates."""
    module = untie(module, cells)
    interface = Interface(module, cells)
    digital = interface.digital
    output_bits = [bit for _, bits in interface.outputs for bit in bits]
    clock_to_output = max(delay(interface.drivers[bit], kind, interface.loads[bit])
                          for bit in output_bits for kind in ("cell_rise", "cell_fall"))

    # rtl/ctrl_cosim.v packs the ports in reverse order, most significant bit first
    inputs = [digital[bit] for _, bits in reversed(interface.inputs) for bit in reversed(bits)]
    outputs = [digital[bit] for _, bits in reversed(interface.outputs) for bit in reversed(bits)]
    lines = [
        "* ctrl as the mapped netlist in Verilator through d_cosim, written by rtl/ctrl_gates.py from rtl/ctrl.sv",
        f"* bridges as in the XSPICE gates; the library is {COSIM_LIBRARY.replace('$ROOT/', '')} (make ctrl-cosim)",
        "",
        interface.subcircuit(),
        "",
        *interface.bridges(),
        "",
        "* the netlist behind rtl/ctrl_cosim.v",
        "* Verilator runs it without delays, so every output moves the slowest output flop's clock",
        "* to output delay after its input event.",
        f".model ctrl_gates_cosim d_cosim simulation=\"{COSIM_LIBRARY}\" delay={spice_number(clock_to_output)}",
        f"acosim [{' '.join(inputs)}] [{' '.join(outputs)}] ctrl_gates_cosim",
        "",
        ".ends ctrl",
        "",
    ]
    out.write_text("\n".join(lines))


def gate_model(cell):
    """Model name of a kit cell, kept apart from the kit's own subcircuit of that name."""
    return "gate_" + cell.removeprefix("sg13g2_")


def arcs_of(pin, kind, timing_type):
    tables = [arc["tables"][kind] for arc in pin["arcs"]
              if kind in arc["tables"] and (timing_type is None or arc["type"] == timing_type)
              and (timing_type is not None or arc["type"] in ("combinational", "rising_edge"))]
    if not tables:
        raise ValueError(f"no {kind} arc of type {timing_type or 'signal'}")
    return tables


def delay(pin, kind, load, timing_type=None):
    return max(lookup(text, INPUT_SLEW_NS, load + WIRE_LOAD_PF) for text in arcs_of(pin, kind, timing_type))


def edge(pin, kind, load):
    """Full-swing ramp time of the dac bridge that gives the cell's 20 % to 80 % transition."""
    return max(lookup(text, INPUT_SLEW_NS, load) for text in arcs_of(pin, kind, None)) / 0.6


def main_with(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "netlist" / "ctrl.spice")
    parser.add_argument("--verilog", type=Path, help="also write the mapped netlist as Verilog")
    parser.add_argument("--cosim", type=Path, help="also write ctrl around the d_cosim library of that netlist")
    arguments = parser.parse_args(argv)

    module = synthesise(SOURCE, LIBERTY, arguments.verilog)
    # the core buffer that each output drives is read with the mapped cells
    cells = read_cells(LIBERTY.read_text(), {cell["type"] for cell in module["cells"].values()} | {OUTPUT_LOAD})
    write_netlist(module, cells, arguments.out)
    if arguments.cosim:
        write_cosim(module, cells, arguments.cosim)
    print(f"{len(module['cells'])} cells written to {arguments.out}")


if __name__ == "__main__":
    sys.exit(main_with(sys.argv[1:]))
