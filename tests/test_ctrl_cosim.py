import ctypes
import re
import subprocess
import sys

from conftest import ROOT
from test_ctrl_gates import check_pin_timing, pin_figures

sys.path.insert(0, str(ROOT / "rtl"))

import ctrl_gates  # noqa: E402
from logic_bench import COSIM_FAULTS  # noqa: E402

BUILD = ROOT / "build"
GATES = BUILD / "ctrl_gates.v"
FLAT = BUILD / "ctrl_cosim" / "ctrl_flat.v"
LIBRARY = BUILD / "ctrl_cosim" / "ctrl_cosim.so"
SUBCIRCUIT = BUILD / "ctrl_cosim.spice"
WRAPPER = ROOT / "rtl" / "ctrl_cosim.v"

# the flattened netlist, which make ctrl-cosim writes from build/ctrl_gates.v

def test_flat_netlist_is_newer_than_the_placed_netlist():
    assert FLAT.stat().st_mtime >= GATES.stat().st_mtime


def test_flat_netlist_keeps_every_register_and_no_cell():
    text = FLAT.read_text()
    assert re.search(r"^module ctrl\(clk, rst_n, en, sel, ch, enable, ready\);", text, re.M)
    assert not re.search(r"^\s*sg13g2_\w+\s", text, re.M)
    flops = len(re.findall(r"^\s*sg13g2_dfrbpq_1\s", GATES.read_text(), re.M))
    assert flops > 0
    assert len(re.findall(r"^\s*always @\(posedge clk, posedge \w+\)", text, re.M)) == flops


def test_flat_netlist_passes_the_bench(tmp_path):
    compiled = tmp_path / "ctrl_flat_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "ctrl_tb", "-o", str(compiled), str(FLAT),
                    str(ROOT / "rtl" / "ctrl_tb.sv")], check=True, capture_output=True, text=True)
    output = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True).stdout
    assert "failures = 0" in output.splitlines(), output
    assert "unknown_outputs = 0" in output.splitlines(), output

# the library and the subcircuit around it

def test_library_is_newer_than_its_sources():
    assert LIBRARY.stat().st_mtime >= max(FLAT.stat().st_mtime, WRAPPER.stat().st_mtime)


def test_library_loads():
    assert ctypes.CDLL(str(LIBRARY)).Cosim_setup


def test_subcircuit_has_the_bridges_of_the_gates():
    def bridges(text):
        return [line for line in text.splitlines() if re.match(r"(\.model ctrl_(in|out_\w+) |ainputs |aout_)", line)]

    gates = bridges((ROOT / "netlist" / "ctrl.spice").read_text())
    assert len(gates) == 2 + 2 * 10
    assert bridges(SUBCIRCUIT.read_text()) == gates


def test_subcircuit_names_the_library_and_the_wrapper_order():
    text = SUBCIRCUIT.read_text()
    assert f'simulation="{ctrl_gates.COSIM_LIBRARY}"' in text
    assert ctrl_gates.COSIM_LIBRARY == "$ROOT/" + str(LIBRARY.relative_to(ROOT))
    assert re.search(r"^acosim \[sel2_d sel1_d sel0_d en_d rst_n_d clk_d\] "
                     r"\[ready_d enable_d ch7_d ch6_d ch5_d ch4_d ch3_d ch2_d ch1_d ch0_d\] ctrl_gates_cosim$",
                     text, re.M)


def test_library_times_the_pins(tmp_path):
    subcircuit = SUBCIRCUIT.read_text().replace("$ROOT", str(ROOT))
    figures, log = pin_figures(tmp_path, "ctrl in Verilator through d_cosim", subcircuit)
    assert not COSIM_FAULTS.search(log), log
    check_pin_timing(figures)
