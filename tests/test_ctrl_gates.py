import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "rtl"))

import ctrl_gates  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
CELL_VERILOG = ctrl_gates.LIBERTY.parents[1] / "verilog"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")

# boolean functions

@pytest.mark.parametrize("function, inputs, table", [
    ("!((A1*A2)+B1)", ["A1", "A2", "B1"], "11100000"),
    ("!(!A_N*B)", ["A_N", "B"], "1101"),
    ("(A^B)", ["A", "B"], "0110"),
    ("!(A^B)", ["A", "B"], "1001"),
    ("!((A1+A2)*B1)", ["A1", "A2", "B1"], "11111000"),
    ("A B'", ["A", "B"], "0100"),
])
def test_truth_table_known_answer(function, inputs, table):
    assert ctrl_gates.truth_table(function, inputs) == table


def test_truth_table_input_order():
    assert ctrl_gates.truth_table("!(!A_N*B)", ["B", "A_N"]) == "1011"


@pytest.mark.parametrize("function", ["", "!(A*B", "A**B", "A*B)", "(A$B)"])
def test_garbled_function_fails(function):
    with pytest.raises(ValueError):
        ctrl_gates.parse_function(function)

# liberty reading

def test_table_interpolation_known_answer():
    text = 'index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("1.0, 3.0", "2.0, 4.0");'
    assert ctrl_gates.lookup(text, 0.1, 0.01) == pytest.approx(1.0)
    assert ctrl_gates.lookup(text, 0.2, 0.02) == pytest.approx(2.5)
    assert ctrl_gates.lookup(text, 0.3, 0.04) == pytest.approx(5.0)


def test_table_of_wrong_size_fails():
    with pytest.raises(ValueError):
        ctrl_gates.table('index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("1.0, 3.0");')


def test_read_cells():
    cells = ctrl_gates.read_cells((CASES / "two_cells.lib").read_text(), {"demo_nand2b", "demo_dfrbpq"})
    nand = cells["demo_nand2b"]
    assert nand["flop"] is None
    assert nand["pins"]["Y"]["function"] == "!(!A_N*B)"
    assert nand["pins"]["B"]["capacitance"] == pytest.approx(0.003)
    assert ctrl_gates.delay(nand["pins"]["Y"], "cell_fall", 0.01) == pytest.approx(0.225, abs=1e-9)
    flop = cells["demo_dfrbpq"]["flop"]
    assert flop == {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B", "preset": None}


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        ctrl_gates.read_cells((CASES / "two_cells.lib").read_text(), {"demo_nand2b", "demo_nor2"})

# the netlist

def test_gate_netlist_passes_the_bench(tmp_path):
    verilog = tmp_path / "ctrl_gates.v"
    ctrl_gates.main_with(["--out", str(tmp_path / "ctrl.spice"), "--verilog", str(verilog)])
    compiled = tmp_path / "ctrl_gates_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-gno-specify", "-s", "ctrl_tb", "-o", str(compiled), str(verilog),
                    str(ROOT / "rtl" / "ctrl_tb.sv"), str(CELL_VERILOG / "sg13g2_stdcell.v"),
                    str(CELL_VERILOG / "sg13g2_udp.v")], check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True).stdout
    assert "failures = 0" in output.splitlines(), output
    assert "unknown_outputs = 0" in output.splitlines(), output


def pin_figures(folder, title, subcircuit):
    """Figures of tests/cases/logic/ctrl_pins.sp on one form of the subcircuit ctrl."""
    deck = folder / "pins.sp"
    deck.write_text(f"{title}\n{subcircuit}\n" + (CASES / "ctrl_pins.sp").read_text())
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert done.returncode == 0, done.stdout + done.stderr
    return {match[1]: float(match[2]) for line in done.stdout.splitlines()
            if (match := FIGURE.match(line.strip()))}, done.stdout + done.stderr


def check_pin_timing(figures):
    # the clock reaches the gates at the first timepoint past its crossing, up to 10 ns late here
    assert 3990 < figures["enable_ready_ns"] < 4010
    for name in ("early_change_ready_ns", "change_ready_ns"):
        assert 2025 < figures[name] < 2037
    for name in ("ch2_on_ns", "ch5_on_ns", "ch7_on_ns"):
        assert 125 < figures[name] < 137
    for name in ("ch0_off_ns", "ch2_off_ns", "ch5_off_ns"):
        assert 25 < figures[name] < 37
    assert figures["others_max"] == 0.0
    assert figures["on_sum_max"] == pytest.approx(1.2, abs=1e-3)


def test_xspice_gates_time_the_pins(tmp_path):
    figures, _ = pin_figures(tmp_path, "ctrl as XSPICE gates", f".include {ROOT / 'netlist' / 'ctrl.spice'}")
    check_pin_timing(figures)


# tie cells, which the flow needs, fold back into constants

TIE_CELLS = {
    "sg13g2_tiehi": {"pins": {"L_HI": {"direction": "output", "function": "1"}}},
    "sg13g2_tielo": {"pins": {"L_LO": {"direction": "output", "function": "0"}}},
    "sg13g2_dfrbpq_1": {"pins": {"D": {"direction": "input"}, "Q": {"direction": "output", "function": "IQ"}}},
}


def tied_module(output_bit=5):
    return {
        "ports": {"q": {"direction": "output", "bits": [output_bit]}},
        "netnames": {"high": {"bits": [7], "hide_name": 0}, "q": {"bits": [output_bit], "hide_name": 0}},
        "cells": {
            "tie": {"type": "sg13g2_tiehi", "connections": {"L_HI": [7]}},
            "low": {"type": "sg13g2_tielo", "connections": {"L_LO": [8]}},
            "flop": {"type": "sg13g2_dfrbpq_1", "connections": {"D": [7], "Q": [5]}},
            "other": {"type": "sg13g2_dfrbpq_1", "connections": {"D": [8], "Q": [9]}},
        },
    }


def test_untie_known_answer():
    module = ctrl_gates.untie(tied_module(), TIE_CELLS)
    assert sorted(module["cells"]) == ["flop", "other"]
    assert module["cells"]["flop"]["connections"]["D"] == ["1"]
    assert module["cells"]["other"]["connections"]["D"] == ["0"]
    assert "high" not in module["netnames"]


def test_tie_on_a_port_fails():
    with pytest.raises(ValueError):
        ctrl_gates.untie(tied_module(output_bit=7), TIE_CELLS)


def test_input_free_cell_of_other_function_fails():
    cells = dict(TIE_CELLS, sg13g2_tiehi={"pins": {"L_HI": {"direction": "output", "function": "IQ"}}})
    with pytest.raises(ValueError):
        ctrl_gates.untie(tied_module(), cells)


def test_netlist_for_the_flow_has_no_constant(tmp_path):
    verilog = tmp_path / "ctrl_gates.v"
    ctrl_gates.main_with(["--out", str(tmp_path / "ctrl.spice"), "--verilog", str(verilog)])
    text = verilog.read_text()
    assert not re.search(r"1'[bh][01]|\bassign\b", text)
    assert "sg13g2_tiehi" in text
