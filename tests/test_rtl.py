import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "ctrl.sv"
BENCH = ROOT / "rtl" / "ctrl_tb.sv"
FIGURES = ("checks", "failures", "unknown_outputs")


def bench_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if match and match[1] in FIGURES:
            if match[1] in figures:
                raise ValueError(f"{match[1]} printed twice")
            if not re.fullmatch(r"\d+", match[2]):
                raise ValueError(f"{match[1]} is not a count: {match[2]!r}")
            figures[match[1]] = int(match[2])
    if missing := [name for name in FIGURES if name not in figures]:
        raise ValueError(f"bench printed no {', '.join(missing)}")
    return figures


def run_bench(tmp_path, design_text=None):
    design = DESIGN
    if design_text is not None:
        design = tmp_path / "ctrl.sv"
        design.write_text(design_text)
    compiled = tmp_path / "ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "ctrl_tb", "-o", str(compiled), str(design), str(BENCH)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    return done.stdout


def altered(old, new):
    text = DESIGN.read_text()
    assert old in text
    return text.replace(old, new)


# the bench on the design

def test_bench_passes(tmp_path):
    output = run_bench(tmp_path)
    figures = bench_figures(output)
    assert figures["failures"] == 0, output
    assert figures["unknown_outputs"] == 0, output
    assert figures["checks"] > 10000


def test_bench_times_channel_changes(tmp_path):
    output = run_bench(tmp_path)
    timings = re.findall(r"sel \d: channel off (\S+) ns, on (\S+) ns, ready (\S+) ns", output)
    assert len(timings) == 5
    for off, on, ready in timings:
        assert float(off) == pytest.approx(25.0)
        assert float(on) == pytest.approx(125.0)
        assert float(ready) == pytest.approx(2025.0)


def test_bench_times_enable(tmp_path):
    output = run_bench(tmp_path)
    enable, ready = re.search(r"enable: enable (\S+) ns, ready (\S+) ns after the en edge", output).groups()
    assert float(enable) == pytest.approx(125.0)
    assert float(ready) == pytest.approx(4125.0)
    early_change = re.search(r"change before ready: ready (\S+) ns after the sel edge", output)
    assert float(early_change[1]) == pytest.approx(4025.0)


# the bench on broken designs

@pytest.mark.parametrize("old, new", [
    ("CHANGE_CLOCKS = 40", "CHANGE_CLOCKS = 41"),
    ("CHANGE_CLOCKS = 40", "CHANGE_CLOCKS = 39"),
    ("ENABLE_CLOCKS = 80", "ENABLE_CLOCKS = 81"),
    ("ENABLE_CLOCKS = 80", "ENABLE_CLOCKS = 79"),
    ("ENABLE_CLOCKS = 80", "ENABLE_CLOCKS = 40"),
    ("warm  <= 1'b1;", "warm  <= 1'b0;"),
    ("warm     <= 1'b0;", "warm     <= 1'b1;"),
    ("DEAD_CLOCKS = 2", "DEAD_CLOCKS = 1"),
    ("assign active_n = rst_n & en;", "assign active_n = rst_n;"),
    ("else release_sync <= {release_sync[0], 1'b1};", "else release_sync <= 2'b11;"),
])
def test_bench_catches_timing_slips(tmp_path, old, new):
    assert bench_figures(run_bench(tmp_path, altered(old, new)))["failures"] > 0


def test_bench_catches_unknown_outputs(tmp_path):
    figures = bench_figures(run_bench(tmp_path, altered("if (!running) begin", "if (1'b0) begin")))
    assert figures["unknown_outputs"] > 0
    assert figures["failures"] > 0


# the reader of the bench's figures

def test_figures_known_answer():
    text = "sel 5: channel off\nchecks = 120\nfailures = 3\nunknown_outputs = 0\n"
    assert bench_figures(text) == {"checks": 120, "failures": 3, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    "",
    "checks = 120\nfailures = 0\n",
    "checks = 120\nfailures = x\nunknown_outputs = 0\n",
    "checks = 120\nfailures = -1\nunknown_outputs = 0\n",
    "checks = 120\nfailures = 0\nfailures = 0\nunknown_outputs = 0\n",
])
def test_figures_missing_or_garbled(text):
    with pytest.raises(ValueError):
        bench_figures(text)

