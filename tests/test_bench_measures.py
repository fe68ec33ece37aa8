import math
import os
import re
import subprocess

import numpy as np
import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "measures"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def control_block(deck):
    text = (ROOT / "bench" / deck).read_text()
    start, end = text.index(".control"), text.index(".endc")
    return text[start:end + len(".endc")]


def run_measures(tmp_path, deck, stimulus, parameters):
    """Run a bench's own .control block on a synthetic stimulus; None when ngspice fails."""
    lines = [f"{deck} measures on {stimulus}"]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    lines += [f".include {CASES / stimulus}", control_block(deck), ".end", ""]
    path = tmp_path / "measures.sp"
    path.write_text("\n".join(lines))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                          env=environment)
    if done.returncode:
        return None
    figures = {}
    for line in done.stdout.splitlines():
        if match := FIGURE.match(line.strip()):
            figures[match[1]] = float(match[2])
    return figures

# settle

SETTLE = {"low": 0.2, "high": 1.4, "delay": "62.5n", "tau_rise": "0.2u", "tau_fall": "0.1u", "ring": 0}
PIN_HALF = 0.25e-9


def expected_settling(tau, ring, delay=62.5e-9, step=1.2):
    """Last time the damped cosine lies 1 mV from its value 8 us after the edge, from the edge."""
    time = np.linspace(0.0, 8e-6 - delay + PIN_HALF, 400001)
    wave = step * np.exp(-time / tau) * np.cos(ring * time)
    outside = np.nonzero(np.abs(wave - wave[-1]) >= 1e-3)[0]
    return (delay + time[outside[-1]] - PIN_HALF) * 1e6


def test_settle_known_answer(tmp_path):
    figures = run_measures(tmp_path, "settle.sp", "settle_pad.sp", SETTLE)
    rise = 62.5e-3 + 0.2 * math.log(1.2 / 1e-3) - PIN_HALF * 1e6
    fall = 62.5e-3 + 0.1 * math.log(1.2 / 1e-3) - PIN_HALF * 1e6
    assert figures["settle_rise_us"] == pytest.approx(rise, abs=5e-3)
    assert figures["settle_fall_us"] == pytest.approx(fall, abs=5e-3)
    assert figures["settle_us"] == figures["settle_rise_us"]
    assert figures["final_rise_v"] == pytest.approx(1.4, abs=1e-6)
    assert figures["final_fall_v"] == pytest.approx(0.2, abs=1e-6)


def test_settle_worst_either_way(tmp_path):
    figures = run_measures(tmp_path, "settle.sp", "settle_pad.sp", dict(SETTLE, tau_rise="0.1u", tau_fall="0.3u"))
    assert figures["settle_fall_us"] > 2 * figures["settle_rise_us"]
    assert figures["settle_us"] == figures["settle_fall_us"]


def test_settle_takes_last_crossing_of_ringing(tmp_path):
    ring = 2 * math.pi / 0.4e-6
    figures = run_measures(tmp_path, "settle.sp", "settle_pad.sp", dict(SETTLE, ring=ring))
    assert figures["settle_rise_us"] == pytest.approx(expected_settling(0.2e-6, ring), abs=5e-3)
    assert figures["settle_fall_us"] == pytest.approx(expected_settling(0.1e-6, ring), abs=5e-3)


def test_settle_fails_without_a_step(tmp_path):
    assert run_measures(tmp_path, "settle.sp", "settle_pad.sp", dict(SETTLE, high=0.2)) is None

# scan

ERRORS = {0: 1.5, 1: -2.0, 2: 0.5, 3: 3.0, 4: -0.25, 5: 2.5, 6: -7.0, 7: 4.0}


def scan_parameters(errors, **changes):
    parameters = {"ready_at": "2.0253u", "fourth": 1}
    parameters.update({f"error_{channel}": error for channel, error in errors.items()})
    parameters.update(changes)
    return parameters


def test_scan_known_answer(tmp_path):
    figures = run_measures(tmp_path, "scan.sp", "scan_pad.sp", scan_parameters(ERRORS))
    levels = (0.2, 1.4, 0.6, 1.0, 0.35, 1.25, 0.8, 0.5)
    for channel, level in enumerate(levels):
        assert figures[f"pad_v_{channel}"] == pytest.approx(level + ERRORS[channel] * 1e-3, abs=1e-6)
    assert figures["worst_error_mv"] == pytest.approx(-7.0, abs=1e-3)


def test_scan_worst_keeps_sign_either_way(tmp_path):
    errors = {channel: -error for channel, error in ERRORS.items()}
    figures = run_measures(tmp_path, "scan.sp", "scan_pad.sp", scan_parameters(errors))
    assert figures["worst_error_mv"] == pytest.approx(7.0, abs=1e-3)
    errors = dict(ERRORS)
    errors[6] = 0.0
    figures = run_measures(tmp_path, "scan.sp", "scan_pad.sp", scan_parameters(errors))
    assert figures["worst_error_mv"] == pytest.approx(4.0, abs=1e-3)


def test_scan_fails_on_a_missing_ready(tmp_path):
    assert run_measures(tmp_path, "scan.sp", "scan_pad.sp", scan_parameters(ERRORS, fourth=0)) is None


def test_scan_fails_on_ready_after_the_next_selection(tmp_path):
    assert run_measures(tmp_path, "scan.sp", "scan_pad.sp", scan_parameters(ERRORS, ready_at="2.6u")) is None
