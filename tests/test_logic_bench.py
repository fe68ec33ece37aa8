import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "rtl"))

import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

STOP = 11500.0
EDGE = 0.6
HIGH = 1.2
SENSE = [0.8857, 0.2, 1.4, 0.5429, 1.2286, 0.3714, 1.0571, 0.7143]
TAU_ON = 150.0

# A run with a known answer: enable on channel 3, a change to channel 6 at 6 us, en low at 9 us.
# Clock edges cross at 25 ns + k x 50 ns, and each output moves 0.7 ns after its edge.
GOOD = {
    "rst_n": [(100.0, 1)],
    "en": [(1000.0, 1), (9000.0, 0)],
    "sel": [(6000.0, 6)],
    "enable": [(1125.7, 1), (9001.0, 0)],
    "ch3": [(1225.7, 1), (6025.7, 0)],
    "ch6": [(6125.7, 1), (9001.0, 0)],
    "ready": [(5125.7, 1), (6025.7, 0), (8025.7, 1), (9001.0, 0)],
}
PAD = [(0.0, 2.5, 1.0), (1225.7, SENSE[3], TAU_ON), (6125.7, SENSE[6], TAU_ON),
       (9001.0, logic_bench.TESTER_V, logic_bench.TESTER_TAU_NS)]


def digital(transitions, start=0):
    points = [(0.0, start * HIGH)]
    level = start
    for time, new in transitions:
        points += [(time, level * HIGH), (time + EDGE, new * HIGH)]
        level = new
    return points


def clock():
    points = [(0.0, 0.0)]
    time = 24.5
    while time < STOP:
        points += [(time, 0.0), (time + 1.0, HIGH), (time + 25.0, HIGH), (time + 26.0, 0.0)]
        time += 50.0
    return points


def at(points, time):
    for (before, low), (after, high) in zip(points, points[1:]):
        if before <= time <= after:
            return low if after == before else low + (high - low) * (time - before) / (after - before)
    return points[-1][1]


def pad_value(segments, time):
    """Pad voltage that settles exponentially towards each segment's target in turn."""
    value = segments[0][1]
    for begin, target, tau in segments:
        if begin >= time:
            break
        following = [other for other, _, _ in segments if other > begin]
        end = min(following[0], time) if following else time
        value = target + (value - target) * math.exp(-(end - begin) / tau)
    return value


def waveform_text(changes=None, pad=PAD, extra=None):
    """wrdata text of the known run, with some signals' transitions replaced."""
    run = dict(GOOD, **(changes or {}))
    points = {"clk": clock(), "rst_n": digital(run["rst_n"]), "en": digital(run["en"]),
              "enable": digital(run["enable"]), "ready": digital(run["ready"])}
    for bit in range(3):
        points[f"sel{bit}"] = digital([(time, code >> bit & 1) for time, code in run["sel"]], start=3 >> bit & 1)
    for index in range(8):
        points[f"ch{index}"] = digital(run.get(f"ch{index}", []))
    points.update(extra or {})
    grid = {time for series in points.values() for time, _ in series}
    grid |= {5.0 * step for step in range(int(STOP / 5.0) + 1)}
    times = sorted(time for time in grid if time <= STOP)
    names = ["clk", "rst_n", "en", "sel0", "sel1", "sel2", "enable", "ready", "pad"]
    names += [f"ch{index}" for index in range(8)] + [f"sense{index}" for index in range(8)]
    lines = ["time " + " ".join(f"v({name})" for name in names)]
    for time in times:
        row = []
        for name in names:
            if name == "pad":
                row.append(pad(time) if callable(pad) else pad_value(pad, time))
            elif name.startswith("sense"):
                row.append(SENSE[int(name[5:])])
            else:
                row.append(at(points[name], time))
        lines.append(f"{time * 1e-9:.12e} " + " ".join(f"{value:.9e}" for value in row))
    return "\n".join(lines) + "\n"


def failures(text):
    found, _, notes = logic_bench.check(logic_bench.read_waveform(text, stop_ns=STOP), stop_ns=STOP)
    return found, notes


def planted(kind, **options):
    found, notes = failures(waveform_text(**options))
    others = {name: count for name, count in found.items() if name != kind and count}
    return found[kind], others, notes

# the run with a known answer

def test_known_run_passes():
    found, notes = failures(waveform_text())
    assert all(count == 0 for count in found.values()), notes


def test_known_run_counts_edges():
    _, counted, _ = logic_bench.check(logic_bench.read_waveform(waveform_text(), stop_ns=STOP), stop_ns=STOP)
    assert {name: counted[name] for name in ("ready_edges", "channel_edges")} == {"ready_edges": 2, "channel_edges": 2}
    assert abs(counted["pad_error_mv"]) < 0.01


@pytest.mark.parametrize("offset", [0.0004, -0.0004])
def test_pad_error_known_answer(offset):
    def pad(time):
        return pad_value(PAD, time) + (offset if 7000.0 < time < 9000.0 else 0.0)
    _, counted, _ = logic_bench.check(logic_bench.read_waveform(waveform_text(pad=pad), stop_ns=STOP), stop_ns=STOP)
    assert counted["pad_error_mv"] == pytest.approx(offset * 1e3, abs=0.01)


@pytest.mark.parametrize("errors, expected", [([0.3, -0.5], -0.5), ([-0.5, 0.3], -0.5), ([0.6, -0.2], 0.6),
                                              ([-0.2, 0.6], 0.6), ([], 0.0)])
def test_worst_pad_error_in_both_orders(errors, expected):
    assert logic_bench.worst(errors) == expected

# a planted violation of each kind

def test_two_channels_on():
    count, _, _ = planted("overlap", changes={"ch6": [(6024.0, 1), (9001.0, 0)]})
    assert count == 1


def test_output_between_the_rails():
    level = [(0.0, 0.0), (1125.7, 0.0), (1126.3, HIGH), (3010.0, HIGH), (3010.5, 0.7), (3060.0, 0.7),
             (3060.5, HIGH), (9001.0, HIGH), (9001.6, 0.0)]
    count, others, _ = planted("one_hot", extra={"enable": level})
    assert count == 1 and not others


def test_dead_time_one_clock_short():
    count, _, _ = planted("dead_time", changes={"ch6": [(6075.7, 1), (9001.0, 0)]})
    assert count == 1


def test_dead_time_one_clock_long():
    count, _, _ = planted("dead_time", changes={"ch6": [(6175.7, 1), (9001.0, 0)]})
    assert count == 1


def test_old_channel_left_on():
    count, _, _ = planted("dead_time", changes={"ch3": [(1225.7, 1), (6075.7, 0)],
                                                "ch6": [(6175.7, 1), (9001.0, 0)]})
    assert count >= 1


def test_wrong_channel():
    count, _, _ = planted("channel", changes={"ch6": [], "ch5": [(6125.7, 1), (9001.0, 0)]})
    assert count == 1


@pytest.mark.parametrize("ready", [
    [(5075.7, 1), (6025.7, 0), (8025.7, 1), (9001.0, 0)],
    [(5175.7, 1), (6025.7, 0), (8025.7, 1), (9001.0, 0)],
    [(5125.7, 1), (6025.7, 0), (7975.7, 1), (9001.0, 0)],
    [(5125.7, 1), (6025.7, 0), (8075.7, 1), (9001.0, 0)],
    [(5125.7, 1), (6025.7, 0)],
    [(5125.7, 1), (6075.7, 0), (8025.7, 1), (9001.0, 0)],
])
def test_ready_early_late_missing_or_held(ready):
    count, _, notes = planted("ready", changes={"ready": ready})
    assert count == 1, notes


@pytest.mark.parametrize("offset, expected", [(0.0011, 1), (-0.0011, 1), (0.0009, 0), (-0.0009, 0)])
def test_pad_within_1_mv(offset, expected):
    def pad(time):
        return pad_value(PAD, time) + (offset if 7000.0 < time < 9000.0 else 0.0)
    count, others, _ = planted("pad", pad=pad)
    assert count == expected and not others


def test_channel_on_after_en_fell():
    count, _, _ = planted("power_down", changes={"ch6": [(6125.7, 1), (9100.0, 0)]})
    assert count >= 1


def test_pad_held_in_power_down():
    count, others, _ = planted("power_down", pad=PAD[:3])
    assert count == 1 and not others


def test_release_on_the_second_edge():
    count, _, _ = planted("release", changes={"enable": [(1075.7, 1), (9001.0, 0)]})
    assert count == 1

# garbled or missing waveforms

GOOD_LINES = waveform_text().splitlines()


def good_lines():
    return list(GOOD_LINES)


@pytest.mark.parametrize("text", [
    "",
    "\n".join(good_lines()[:1]),
    "\n".join(good_lines()[:len(good_lines()) // 2]),
    "\n".join([good_lines()[0].replace("v(pad)", "v(pod)")] + good_lines()[1:]),
    "\n".join([good_lines()[0].replace("time", "t")] + good_lines()[1:]),
    "\n".join(good_lines()[:50] + [good_lines()[50].rsplit(" ", 1)[0]] + good_lines()[51:]),
    "\n".join(good_lines()[:50] + [good_lines()[50].replace("e", "x", 3)] + good_lines()[51:]),
    "\n".join(good_lines()[:50] + [good_lines()[50].replace(good_lines()[50].split()[3], "nan")]
              + good_lines()[51:]),
    "\n".join(good_lines()[:50] + [good_lines()[40]] + good_lines()[51:]),
])
def test_garbled_waveform_fails(text):
    with pytest.raises(BenchError):
        logic_bench.check(logic_bench.read_waveform(text, stop_ns=STOP), stop_ns=STOP)


def test_waveform_without_a_clock_fails():
    flat = [(0.0, 0.0)]
    with pytest.raises(BenchError):
        failures(waveform_text(extra={"clk": flat}))

# the stimulus and the reset test's figures

def test_pwl_known_answer():
    assert logic_bench.pwl([(0, 0), (100, 1), (250.5, 1), (300, 0)]) == \
        "pwl(0.0000n 0 100.0000n 0 101.0000n 1.2 300.0000n 1.2 301.0000n 0)"


def test_stimulus_selects_every_channel():
    assert sorted(code for _, code in logic_bench.SELECT) == list(range(8))
    assert logic_bench.select_bits(2)[:3] == [(0, 0), (12000, 1), (14523.5, 0)]


def test_reset_figures_known_answer():
    text = "resets = 22\nsamples = 1981\nfailures = 3\nunknown_outputs = 40\n"
    assert logic_bench.reset_figures(text) == {"resets": 22, "samples": 1981, "failures": 3,
                                               "unknown_outputs": 40}


@pytest.mark.parametrize("text", [
    "",
    "resets = 22\nsamples = 1981\nfailures = 0\n",
    "resets = 0\nsamples = 0\nfailures = 0\nunknown_outputs = 0\n",
    "resets = 22\nsamples = 1981\nfailures = 0\nfailures = 0\nunknown_outputs = 0\n",
    "resets = 22\nsamples = 1981\nfailures = x\nunknown_outputs = 0\n",
])
def test_reset_figures_missing_or_garbled(text):
    with pytest.raises(BenchError):
        logic_bench.reset_figures(text)

# the reset test on the design and on broken copies

def altered(tmp_path, old, new):
    text = logic_bench.DESIGN.read_text()
    assert old in text
    design = tmp_path / "ctrl.sv"
    design.write_text(text.replace(old, new))
    return design


def test_reset_test_passes_on_the_design(tmp_path):
    figures = logic_bench.reset_test(tmp_path, logic_bench.DESIGN)
    for name in ("rtl", "gates"):
        assert figures[name]["failures"] == 0
        assert figures[name]["unknown_outputs"] == 0
        assert figures[name]["resets"] == 22


def test_reset_test_counts_unknown_outputs(tmp_path):
    design = altered(tmp_path, "      enable   <= 1'b0;\n      ready    <= 1'b0;\n", "      enable   <= 1'b0;\n")
    figures = logic_bench.reset_test(tmp_path, design)
    assert figures["rtl"]["unknown_outputs"] > 0
    assert figures["gates"]["unknown_outputs"] > 0


def test_reset_test_catches_an_asynchronous_release(tmp_path):
    design = altered(tmp_path, "else release_sync <= {release_sync[0], 1'b1};", "else release_sync <= 2'b11;")
    figures = logic_bench.reset_test(tmp_path, design)
    assert figures["rtl"]["failures"] > 0
    assert figures["gates"]["failures"] > 0
