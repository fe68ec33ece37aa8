import cmath
import math
import os
import shutil
import subprocess

import pytest

from conftest import ROOT
from model import bench, records
from model.measure import (MeasureError, buffer_gain, edges, fit_buffer, fit_loop, loop_figures,
                           read_table, settling, slew_rate, worst)
from trim.offset import BenchError

CASES = ROOT / "tests" / "cases" / "model"
FREQUENCY = [10 ** (index / 40) for index in range(-120, 361)]
# loads and design estimates as the model bench uses them
CC = 3.76e-12
CLOAD = 21.3e-12
GM2 = 1e-3
ROUT = 100e3


def one_pole(a0, pole):
    return [a0 / (1 + 1j * at / pole) for at in FREQUENCY]


def two_pole(a0, first, second):
    return [a0 / ((1 + 1j * at / first) * (1 + 1j * at / second)) for at in FREQUENCY]


# loop gain

def test_one_pole_gain_bandwidth():
    figures = loop_figures(FREQUENCY, one_pole(1e4, 350.0))
    assert figures["a0"] == pytest.approx(1e4, rel=1e-3)
    assert figures["gbw_hz"] == pytest.approx(3.5e6, rel=5e-3)
    assert figures["ugf_hz"] == pytest.approx(3.5e6, rel=5e-3)
    assert figures["pm_deg"] == pytest.approx(90.0, abs=0.5)


def test_two_pole_phase_margin():
    a0, first, second = 1e5, 40.0, 8e6
    low, high = first, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if a0 / abs((1 + 1j * middle / first) * (1 + 1j * middle / second)) > 1:
            low = middle
        else:
            high = middle
    margin = 180 - math.degrees(math.atan(low / first) + math.atan(low / second))
    figures = loop_figures(FREQUENCY, two_pole(a0, first, second))
    assert figures["ugf_hz"] == pytest.approx(low, rel=5e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert 60 < margin < 70


def test_loop_gain_with_positive_feedback_fails():
    with pytest.raises(MeasureError):
        loop_figures(FREQUENCY, [-value for value in one_pole(1e4, 350.0)])


def test_loop_gain_below_one_fails():
    with pytest.raises(MeasureError):
        loop_figures(FREQUENCY, one_pole(0.5, 350.0))


def test_loop_gain_that_never_crosses_fails():
    with pytest.raises(MeasureError):
        loop_figures(FREQUENCY[:200], one_pole(1e4, 350.0)[:200])


# buffer fits

def test_fit_buffer_meets_its_targets():
    gm1, cgate = fit_buffer(4.2e6, 68.0, 4e5, CC, CLOAD, GM2, ROUT)
    gain = buffer_gain(4.2e6, gm1, GM2, ROUT, 4e5, CC, cgate, CLOAD)
    assert abs(gain) == pytest.approx(1.0, rel=1e-6)
    assert 180 + math.degrees(cmath.phase(gain)) == pytest.approx(68.0, abs=1e-3)
    assert gm1 == pytest.approx(2 * math.pi * 4.2e6 * CC, rel=0.2)


def test_fit_buffer_lower_margin_needs_larger_gate_capacitance():
    _, low_margin = fit_buffer(4.2e6, 55.0, 4e5, CC, CLOAD, GM2, ROUT)
    _, high_margin = fit_buffer(4.2e6, 75.0, 4e5, CC, CLOAD, GM2, ROUT)
    assert low_margin > 2 * high_margin


def test_fit_buffer_refuses_a_margin_out_of_reach():
    with pytest.raises(MeasureError):
        fit_buffer(4.2e6, 95.0, 4e5, CC, CLOAD, GM2, ROUT)


def test_fit_loop_recovers_known_parameters():
    gm1, cgate = 110e-6, 2.2e-12
    gain = [buffer_gain(at, gm1, GM2, ROUT, 4e5, CC, cgate, CLOAD) for at in FREQUENCY]
    fitted = fit_loop(FREQUENCY, gain, 4e5, CC, CLOAD, GM2, ROUT, (1.3 * gm1, 0.6 * cgate))
    assert fitted[0] == pytest.approx(gm1, rel=1e-4)
    assert fitted[1] == pytest.approx(cgate, rel=1e-4)


# settling

def step(time, edge, delay, tau, low, high):
    return [low if at < edge + delay else high + (low - high) * math.exp(-(at - edge - delay) / tau)
            for at in time]


TIME = [index * 2e-9 for index in range(10001)]


def test_edges_of_select():
    select = [1.2 if 4e-6 <= at < 14e-6 else 0.0 for at in TIME]
    rising, falling = edges(TIME, select)
    assert rising == pytest.approx(4e-6, abs=2e-9)
    assert falling == pytest.approx(14e-6, abs=2e-9)


def test_edges_need_both():
    with pytest.raises(MeasureError):
        edges(TIME, [1.2 if at >= 4e-6 else 0.0 for at in TIME])


def test_settling_known_exponential_both_ways():
    delay, tau = 100e-9, 60e-9
    expected = delay + tau * math.log(1.2 / 1e-3)
    rise, final = settling(TIME, step(TIME, 2e-6, delay, tau, 0.2, 1.4), 2e-6)
    assert rise == pytest.approx(expected, abs=2e-9)
    assert final == pytest.approx(1.4, abs=1e-6)
    fall, final = settling(TIME, step(TIME, 2e-6, delay, 2 * tau, 1.4, 0.2), 2e-6)
    assert fall == pytest.approx(delay + 2 * tau * math.log(1.2 / 1e-3), abs=2e-9)
    assert final == pytest.approx(0.2, abs=1e-6)


def test_settling_takes_the_last_crossing_of_ringing():
    edge, tau, ring = 2e-6, 80e-9, 2 * math.pi / 0.3e-6
    pad = [1.4 if at < edge else 0.2 + 1.2 * math.exp(-(at - edge) / tau) * math.cos(ring * (at - edge))
           for at in TIME]
    inside = [at for at, value in zip(TIME, pad) if at > edge and abs(value - 0.2) >= 1e-3]
    result, _ = settling(TIME, pad, edge)
    assert result == pytest.approx(inside[-1] - edge, abs=4e-9)
    assert result > tau * math.log(1.2 / 1e-3) - 0.15e-6


def test_settling_without_a_step_fails():
    with pytest.raises(MeasureError):
        settling(TIME, [0.2] * len(TIME), 2e-6)


def test_settling_needs_the_read_point():
    with pytest.raises(MeasureError):
        settling(TIME, step(TIME, 15e-6, 0, 60e-9, 0.2, 1.4), 15e-6)


def test_slew_rate_known_ramps():
    rising = [min(1.4, 0.2 + max(0.0, at - 1e-6) * 4.5e6) for at in TIME]
    falling = [max(0.2, 1.4 - max(0.0, at - 1e-6) * 3e6) for at in TIME]
    assert slew_rate(TIME, rising, 1e-6, 0.2, 1.4) == pytest.approx(4.5e6, rel=1e-3)
    assert slew_rate(TIME, falling, 1e-6, 1.4, 0.2) == pytest.approx(3e6, rel=1e-3)


def test_slew_rate_of_the_wrong_direction_fails():
    rising = [min(1.4, 0.2 + max(0.0, at - 1e-6) * 4.5e6) for at in TIME]
    with pytest.raises(MeasureError):
        slew_rate(TIME, rising, 1e-6, 1.4, 0.2)


@pytest.mark.parametrize("first, second, expected", [(3.0, -5.0, -5.0), (-5.0, 3.0, -5.0),
                                                     (5.0, -3.0, 5.0), (-3.0, 5.0, 5.0)])
def test_worst_of_two_in_both_orders(first, second, expected):
    assert worst(first, second) == expected


# ngspice output

def test_read_table_known_file():
    frequency, real, imaginary = read_table(CASES / "loop_good.txt", ("gain_re", "gain_im"))
    assert frequency == [1.0, 1e3, 1e6]
    assert real[1] == pytest.approx(1090.9090909)
    assert imaginary[2] == pytest.approx(-3.4999714288)


@pytest.mark.parametrize("name", ["loop_names.txt", "loop_text.txt", "loop_short.txt", "loop_nan.txt",
                                  "loop_order.txt", "loop_empty.txt", "missing.txt"])
def test_read_table_garbled_fails(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name, ("gain_re", "gain_im"))


def test_printed_figures_from_aborted_output():
    lines = (CASES / "ngspice_aborted.log").read_text().splitlines()
    for name in ("offset_full", "offset_zero", "input_c", "offset_mid"):
        with pytest.raises(BenchError):
            bench.printed(lines, name)
    assert bench.printed(["  offset_mid = -2.7e-04"], "offset_mid") == pytest.approx(-2.7e-4)


def test_miller_capacitance_from_both_netlists(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt core inp inn pad fold2 vss\nX129 pad fold2 cap_cmim l=50u w=50u\n"
                         "X130 pad ngate cap_cmim l=11u w=11u\nCw31 fold2 pad 3.4e-15\n.ends core\n"
                         ".subckt other pad fold2\nX1 pad fold2 cap_cmim l=9u w=9u\n.ends\n")
    assert bench.miller_elements(extracted) == ["X129 miller 0 cap_cmim l=50u w=50u",
                                                "Cw31 miller 0 3.4e-15"]
    elements = bench.miller_elements(ROOT / "netlist" / "outstage.spice")
    assert len(elements) == 1 and elements[0].startswith("xcc miller 0 cap_cmim w=50u l=50u")


def test_miller_capacitance_missing_fails(tmp_path):
    netlist = tmp_path / "moved.spice"
    netlist.write_text(".subckt ota inn top2\nxcc inn top2 cap_cmim w=50u l=50u\n.ends\n")
    with pytest.raises(BenchError):
        bench.miller_elements(netlist)


needs_tools = pytest.mark.skipif(not (shutil.which("ngspice") and shutil.which("openvaf")),
                                 reason="needs ngspice and openvaf")


@needs_tools
def test_run_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = ["broken deck", "r1 a 0 1k", "x1 a 0 nosuch", "v1 a 0 1", ".control", "op", "print v(a)", ".endc",
            ".end"]
    with pytest.raises(BenchError):
        bench.run("broken", deck, tmp_path)


def test_bench_without_environment_exits_non_zero(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF")}
    done = subprocess.run(["python3", str(ROOT / "model" / "bench.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "settle_error_pct" not in done.stdout


def test_record_failure_replaces_its_section(tmp_path, monkeypatch):
    doc = tmp_path / "model.rst"
    doc.write_text("Trim scan\n\n.. begin model-trim-scan, written by model/records.py (make model-trim-scan)\n\n"
                   "| old table |\n\n.. end model-trim-scan\n\nAfter\n")
    monkeypatch.setattr(records, "DOC", doc)
    monkeypatch.setattr(records, "ROOT", tmp_path)
    monkeypatch.setattr(records, "OSDI", tmp_path / "akamux.osdi")
    (tmp_path / "akamux.osdi").write_text("")
    monkeypatch.setattr(records, "commit", lambda: "1234567")
    monkeypatch.setattr("sys.argv", ["records.py", "model-trim-scan", "--run", str(tmp_path / "empty")])
    assert records.main() == 1
    text = doc.read_text()
    assert "old table" not in text
    assert "Failed at commit 1234567" in text and "expected one model.params" in text
    assert text.endswith(".. end model-trim-scan\n\nAfter\n")

# the model itself

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    subprocess.run(["openvaf", str(ROOT / "model" / "akamux.va"), "-o", str(folder / "akamux.osdi")],
                   check=True, capture_output=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {folder / 'akamux.osdi'}\n")
    return folder


def run_model(osdi, tmp_path, lines, control):
    deck = ["model test", f".include {ROOT / 'model' / 'akamux_model.spice'}"] + lines
    deck += [".control"] + control + [".endc", ".end"]
    (tmp_path / "model.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(osdi)))
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout.splitlines()


def macro_lines(code, enable=1.2, select=0, vos="0", extra=""):
    lines = ["vvddio vddio 0 3.3", "vcore vdd_core 0 1.2", f"venable enable 0 {enable}",
             "vsense0 sense0 0 0.3", "vsense1 sense1 0 1.1", "rsense0 sense0 in0 10k", "rsense1 sense1 in1 10k"]
    for channel in range(2):
        lines.append(f"vch{channel} ch{channel} 0 {1.2 if channel == select else 0}")
    for bit in range(6):
        lines.append(f"vtrim{bit} trim{bit} 0 {1.2 * ((code >> bit) & 1)}")
    lines += ["xdut in0 in1 0 0 0 0 0 0 pad iref ch0 ch1 0 0 0 0 0 0 enable trim0 trim1 trim2 trim3 trim4 trim5",
              f"+ vdd_core vddio 0 akamux_model vos={vos} lsb=0.25m a0=1e5 {extra}", "cload pad 0 20p"]
    return lines


@needs_tools
def test_model_offset_and_trim(osdi, tmp_path):
    readings = {}
    for code in (32, 40, 0):
        output = run_model(osdi, tmp_path, macro_lines(code, vos="1m"), ["op", "print v(pad)"])
        readings[code] = bench.printed(output, "v(pad)") - 0.3
    assert readings[32] == pytest.approx(1e-3 - 0.3 / 1e5, abs=2e-6)
    assert readings[40] == pytest.approx(readings[32] - 8 * 0.25e-3, abs=2e-6)
    assert readings[0] == pytest.approx(readings[32] + 32 * 0.25e-3, abs=2e-6)


@needs_tools
def test_model_selects_the_channel(osdi, tmp_path):
    output = run_model(osdi, tmp_path, macro_lines(32, select=1), ["op", "print v(pad)"])
    assert bench.printed(output, "v(pad)") == pytest.approx(1.1, abs=1e-4)


@needs_tools
def test_model_pad_is_high_impedance_in_power_down(osdi, tmp_path):
    lines = macro_lines(32, enable=0) + ["vforce force 0 1.0", "rforce force pad 1meg"]
    output = run_model(osdi, tmp_path, lines, ["op", "print v(pad)"])
    assert bench.printed(output, "v(pad)") == pytest.approx(1.0, abs=1e-3)


@needs_tools
def test_model_slews_at_tail_current_over_miller_capacitance(osdi, tmp_path):
    lines = macro_lines(32, extra="isr_rise=18u isr_fall=9u cc=4p")
    lines[3] = "vsense0 sense0 0 pwl(0 0.3 1u 0.3 1.001u 1.5 6u 1.5 6.001u 0.3)"
    control = ["tran 2n 11u", "set wr_singlescale", "set wr_vecnames", "wrdata pad.txt v(pad)"]
    run_model(osdi, tmp_path, lines, control)
    time, pad = read_table(tmp_path / "pad.txt", ("v(pad)",))
    assert slew_rate(time, pad, 1e-6, 0.3, 1.5) == pytest.approx(18e-6 / 4e-12, rel=0.05)
    assert slew_rate(time, pad, 6e-6, 1.5, 0.3) == pytest.approx(9e-6 / 4e-12, rel=0.05)
