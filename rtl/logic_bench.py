#!/usr/bin/env python3
"""Self-checking bench of ctrl around the Verilog-A model of mux and buffer, and the reset test."""

import argparse
import bisect
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rtl"))

import ctrl_gates  # noqa: E402

DESIGN = ROOT / "rtl" / "ctrl.sv"
WRAPPER = ROOT / "rtl" / "ctrl_cosim.v"
RESET_BENCH = ROOT / "rtl" / "ctrl_reset_tb.sv"
HARNESS = ROOT / "bench" / "logic_bench.inc"
MODEL_SOURCE = ROOT / "model" / "akamux.va"
MODEL_SUBCIRCUIT = ROOT / "model" / "akamux_model.spice"
VLNGGEN = Path("/usr/local/share/ngspice/scripts/vlnggen")
CELL_VERILOG = ctrl_gates.LIBERTY.parents[1] / "verilog"

VDD_CORE = 1.2
THRESHOLD = 0.5 * VDD_CORE
PERIOD_NS = 50.0
DEAD_CLOCKS = 2
ENABLE_NS = 4000.0
CHANGE_NS = 2000.0
RELEASE_EDGES = 3
EDGE_TOLERANCE_NS = 3.0
PAD_TOLERANCE_V = 1e-3
TESTER_V = 2.5
TESTER_TAU_NS = 100e3 * 20.25e-12 * 1e9
RELEASE_WINDOW_NS = 2000.0
RELEASE_SHARE = 0.3
RAIL_SHARE = 0.1
CHANNELS = 8

# stimulus, (ns, level) for each pin, every change a 1 ns edge from the time given
# Clock edges cross half of vdd_core at 25 ns + k x 50 ns. The pins move half a period away
# from them, except sel at 14523.5 ns (crossing 1 ns before an edge) and 27026.5 ns (2 ns after one).
RESET = [(0, 0), (400, 1), (610, 0), (810, 1), (1140, 0), (1300, 1), (3000, 0), (3200, 1),
         (7600, 0), (7700, 1), (17060, 0), (17200, 1), (22500, 0), (22700, 1)]
ENABLE = [(0, 0), (1000, 1), (30500, 0), (33500, 1), (40500, 0), (43000, 1)]
SELECT = [(0, 3), (12000, 6), (14523.5, 0), (17000, 5), (21800, 7), (27026.5, 1), (29500, 4), (38000, 2)]
STOP_NS = 47500.0
STEP_NS = 1.0
EDGE_NS = 1.0

SIGNALS = (["clk", "rst_n", "en", "sel0", "sel1", "sel2", "enable", "ready", "pad"]
           + [f"ch{index}" for index in range(CHANNELS)] + [f"sense{index}" for index in range(CHANNELS)])

# co-simulation messages that void a run: the logic has run ahead of a rejected step
COSIM_FAULTS = re.compile(r"XSPICE time is behind vtime|time reversal|impossible delay|output in the past|"
                          r"mismatched XSPICE/co-simulator|failed to load|queue overflow", re.I)


class BenchError(Exception):
    pass


# stimulus

def pwl(changes):
    points = []
    level = None
    for time_ns, value in changes:
        volts = value * VDD_CORE
        if level is None:
            points.append((0.0, volts))
        elif volts != level:
            points += [(time_ns, level), (time_ns + EDGE_NS, volts)]
        level = volts
    return "pwl(" + " ".join(f"{time_ns:.4f}n {volts:g}" for time_ns, volts in points) + ")"


def select_bits(bit):
    return [(time_ns, code >> bit & 1) for time_ns, code in SELECT]


def write_deck(folder, library, osdi):
    sources = [
        f"vrst rst_pin 0 {pwl(RESET)}",
        f"ven en_pin 0 {pwl(ENABLE)}",
        *(f"vsel{bit} sel{bit}_pin 0 {pwl(select_bits(bit))}" for bit in (2, 1, 0)),
    ]
    saved = " ".join(f"v({name})" for name in SIGNALS)
    deck = f"""ctrl around the Verilog-A model of mux and buffer, through d_cosim
.include {HARNESS}
.include {MODEL_SUBCIRCUIT}
.model ctrl_rtl d_cosim simulation="{library}" delay=0.3n

* 20 MHz clock with 1 ns edges, rising through half of vdd_core at 25 ns + k x 50 ns
vclk clk_pin 0 pulse(0 {VDD_CORE} 24.5n 1n 1n 24n 50n)
{chr(10).join(sources)}

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {saved}
tran {STEP_NS}n {STOP_NS}n 0 {STEP_NS}n
wrdata waveform.txt {saved}
rusage all
.endc
.end
"""
    path = folder / "logic_bench.sp"
    path.write_text(deck)
    return path


# builds and runs

def run(command, log, folder, **options):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT, **options)
    if done.returncode:
        raise BenchError(f"{command[0]} failed (exit {done.returncode}), see {log}")
    return Path(log).read_text(errors="replace")


def build_cosim(folder, design):
    # vlnggen exits 0 even when Verilator fails, so the library itself is the proof
    run(["ngspice", str(VLNGGEN), "--", "--top-module", "ctrl_cosim", "-Wno-fatal", str(WRAPPER), str(design)],
        folder / "vlnggen.log", folder)
    library = folder / "ctrl_cosim.so"
    if not library.is_file():
        raise BenchError(f"vlnggen built no {library.name}, see {folder / 'vlnggen.log'}")
    return library


def build_model(folder):
    osdi = folder / "akamux.osdi"
    run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], folder / "openvaf.log", folder)
    if not osdi.is_file():
        raise BenchError("openvaf wrote no model")
    return osdi


def simulate(folder, design):
    library = build_cosim(folder, design)
    osdi = build_model(folder)
    deck = write_deck(folder, library, osdi)
    waveform = folder / "waveform.txt"
    waveform.unlink(missing_ok=True)
    log = run(["ngspice", "-b", str(deck)], folder / "logic_bench.log", folder,
              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    if fault := COSIM_FAULTS.search(log):
        raise BenchError(f"co-simulation void: {fault[0]}, see {folder / 'logic_bench.log'}")
    if re.search(r"^\s*Error|doAnalyses|simulation\(s\) aborted|Timestep too small", log, re.M | re.I):
        raise BenchError(f"ngspice stopped, see {folder / 'logic_bench.log'}")
    return read_waveform(waveform.read_text() if waveform.is_file() else "")


def reset_test(folder, design):
    """Reset test on the design in Icarus, and on the same design mapped to the kit's cells."""
    gates = folder / "ctrl_gates.v"
    module = ctrl_gates.synthesise(design, ctrl_gates.LIBERTY, gates)
    if not module["cells"]:
        raise BenchError("synthesis left no cell")
    figures = {}
    for name, sources, flags in (
            ("rtl", [design], []),
            ("gates", [gates, CELL_VERILOG / "sg13g2_stdcell.v", CELL_VERILOG / "sg13g2_udp.v"], ["-gno-specify"])):
        compiled = folder / f"reset_{name}.vvp"
        run(["iverilog", "-g2012", *flags, "-s", "ctrl_reset_tb", "-o", str(compiled), str(RESET_BENCH),
             *map(str, sources)], folder / f"reset_{name}_build.log", folder)
        figures[name] = reset_figures(run(["vvp", "-n", str(compiled)], folder / f"reset_{name}.log", folder))
    return figures


# readers

def reset_figures(text):
    figures = {}
    for name in ("resets", "samples", "failures", "unknown_outputs"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"reset test gives {len(found)} values of {name}")
        figures[name] = int(found[0])
    if figures["resets"] < 1 or figures["samples"] < 1:
        raise BenchError("reset test asserted no reset")
    return figures


def read_waveform(text, stop_ns=STOP_NS):
    """{signal: (times in ns, values)} from wrdata with one time column and vector names."""
    lines = text.splitlines()
    if not lines:
        raise BenchError("empty or missing waveform")
    names = lines[0].split()
    columns = [re.fullmatch(r"v\((\w+)\)", name) for name in names[1:]]
    if not names or names[0] != "time" or not all(columns):
        raise BenchError(f"waveform header not understood: {lines[0][:80]!r}")
    columns = [match[1] for match in columns]
    if missing := sorted(set(SIGNALS) - set(columns)):
        raise BenchError(f"waveform lacks {', '.join(missing)}")
    times = []
    values = [[] for _ in columns]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"waveform line {number} has {len(fields)} fields, not {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"waveform line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"waveform line {number} is not finite")
        if times and row[0] * 1e9 < times[-1]:
            raise BenchError(f"waveform time runs back at line {number}")
        times.append(row[0] * 1e9)
        for column, value in zip(values, row[1:]):
            column.append(value)
    if len(times) < 2 or times[-1] < stop_ns - 1.0:
        raise BenchError(f"waveform ends at {times[-1] if times else 0:.1f} ns, before {stop_ns:.1f} ns")
    return {name: (times, column) for name, column in zip(columns, values)}


# checking

class Signal:
    """A node thresholded at half of vdd_core: its crossings and its level at any time."""

    def __init__(self, times, values, threshold=THRESHOLD):
        self.times = times
        self.values = values
        self.start = values[0] > threshold
        self.edges = []
        for index in range(1, len(values)):
            before, after = values[index - 1] > threshold, values[index] > threshold
            if before != after:
                share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
                self.edges.append((times[index - 1] + share * (times[index] - times[index - 1]), after))
        self.edge_times = [time for time, _ in self.edges]

    def high(self, time):
        index = bisect.bisect_right(self.edge_times, time)
        return self.edges[index - 1][1] if index else self.start

    def rises(self):
        return [time for time, level in self.edges if level]

    def falls(self):
        return [time for time, level in self.edges if not level]

    def value(self, time):
        index = bisect.bisect_left(self.times, time)
        if index <= 0:
            return self.values[0]
        if index >= len(self.times):
            return self.values[-1]
        before, after = self.times[index - 1], self.times[index]
        share = (time - before) / (after - before) if after > before else 0.0
        return self.values[index - 1] + share * (self.values[index] - self.values[index - 1])


def last_before(times, time):
    index = bisect.bisect_left(times, time)
    return times[index - 1] if index else None


def first_after(times, time):
    index = bisect.bisect_right(times, time)
    return times[index] if index < len(times) else None


def worst(errors):
    """The error of largest magnitude, with its sign; zero for none."""
    return max(errors, key=abs, default=0.0)


def check(waveform, stop_ns=STOP_NS):
    """Count each kind of failure in a waveform of the bench."""
    signals = {name: Signal(*waveform[name]) for name in SIGNALS}
    clock = signals["clk"].rises()
    channels = [signals[f"ch{index}"] for index in range(CHANNELS)]
    enable, ready, en, reset = signals["enable"], signals["ready"], signals["en"], signals["rst_n"]
    pad = signals["pad"]
    select_edges = []
    for time in sorted(time for bit in range(3) for time in signals[f"sel{bit}"].edge_times):
        if not select_edges or time - select_edges[-1] > 2 * EDGE_NS:
            select_edges.append(time)
    if len(clock) < 10:
        raise BenchError("waveform has no running clock")

    def selected(time):
        return sum(signals[f"sel{bit}"].high(time) << bit for bit in range(3))

    def capture(time):
        """The clock edge that takes a pin change made at time."""
        return first_after(clock, time)

    failures = {name: 0 for name in ("overlap", "one_hot", "dead_time", "channel", "ready", "pad", "power_down",
                                     "release")}
    notes = []

    def fail(kind, time, text):
        failures[kind] += 1
        notes.append(f"{kind} at {time:.1f} ns: {text}")

    # never two channels above half swing at once
    on = [channel.start for channel in channels]
    events = sorted((time, index, level) for index, channel in enumerate(channels) for time, level in channel.edges)
    overlapping = sum(on) > 1
    for time, index, level in events:
        on[index] = level
        if sum(on) > 1 and not overlapping:
            fail("overlap", time, f"{sum(on)} channels on")
        overlapping = sum(on) > 1

    # one-hot or all off, at full logic levels, midway between clock edges
    for edge in clock:
        sample = edge + 0.5 * PERIOD_NS
        if sample > stop_ns:
            break
        levels = [channel.value(sample) for channel in channels] + [enable.value(sample), ready.value(sample)]
        if any(RAIL_SHARE * VDD_CORE < level < (1 - RAIL_SHARE) * VDD_CORE for level in levels):
            fail("one_hot", sample, "an output between the rails")
        elif sum(level > THRESHOLD for level in levels[:CHANNELS]) > 1:
            fail("one_hot", sample, "more than one channel")

    # each channel on two clocks after the last channel went off or enable rose, and the one selected
    falls = sorted(time for channel in channels for time in channel.falls())
    enable_rises = enable.rises()
    for index, channel in enumerate(channels):
        for rise in channel.rises():
            start = max(filter(None, [last_before(falls, rise), last_before(enable_rises, rise)]), default=None)
            if start is None:
                fail("dead_time", rise, f"ch{index} on without enable rising before it")
            elif abs(rise - start - DEAD_CLOCKS * PERIOD_NS) > EDGE_TOLERANCE_NS:
                fail("dead_time", rise, f"ch{index} on after {rise - start:.1f} ns off")
            if not enable.high(rise):
                fail("channel", rise, f"ch{index} on with enable low")
            taken = last_before(clock, rise - DEAD_CLOCKS * PERIOD_NS + EDGE_TOLERANCE_NS)
            if taken is None or selected(taken) != index:
                fail("channel", rise, f"ch{index} on, sel was {None if taken is None else selected(taken)}")

    # the old channel and ready fall at the edge that takes a new selection
    for change in select_edges:
        edge = capture(change)
        if edge is None or edge > stop_ns - PERIOD_NS:
            continue
        after = edge + EDGE_TOLERANCE_NS
        if enable.high(after) and selected(after) != selected(change - 2 * EDGE_NS):
            still = [index for index, channel in enumerate(channels) if channel.high(after) and index != selected(after)]
            if still:
                fail("dead_time", after, f"ch{still[0]} still on after sel changed")
            if ready.high(after):
                fail("ready", after, "ready still high after sel changed")

    # ready: 4 us after enable, 2 us after a change, later after a change before the first ready
    ready_rises = ready.rises()
    pad_errors = []
    starts = sorted(enable_rises + [change for change in select_edges if enable.high(change)])
    for number, start in enumerate(starts):
        end = starts[number + 1] if number + 1 < len(starts) else stop_ns
        end = min([end] + [time for time in enable.falls() if time > start])
        rises = [time for time in ready_rises if start < time <= end]
        enabled_at = last_before(enable_rises, start + 1e-6)
        if enabled_at is None:
            continue
        warm = start != enabled_at and any(enabled_at < time < start for time in ready_rises)
        if start == enabled_at:
            low, high = ENABLE_NS - EDGE_TOLERANCE_NS, ENABLE_NS + EDGE_TOLERANCE_NS
        elif warm:
            low, high = CHANGE_NS, CHANGE_NS + PERIOD_NS + EDGE_TOLERANCE_NS
        else:
            low, high = ENABLE_NS, ENABLE_NS + PERIOD_NS + EDGE_TOLERANCE_NS
        for time in rises:
            if not low <= time - start <= high:
                fail("ready", time, f"ready {time - start:.1f} ns after its start at {start:.1f} ns")
            elif time - enabled_at < ENABLE_NS - EDGE_TOLERANCE_NS:
                fail("ready", time, f"ready {time - enabled_at:.1f} ns after enable")
        if not rises and end - start > high:
            fail("ready", start, f"no ready within {high:.0f} ns")
        for time in rises:
            on_now = [index for index, channel in enumerate(channels) if channel.high(time)]
            if len(on_now) != 1:
                fail("pad", time, f"ready with {len(on_now)} channels on")
                continue
            level = signals[f"sense{on_now[0]}"].value(time)
            pad_errors.append(pad.value(time) - level)
            if abs(pad.value(time) - level) > PAD_TOLERANCE_V:
                fail("pad", time, f"pad {pad.value(time):.5f} V against ch{on_now[0]} at {level:.5f} V")

    # power-down: en or rst_n low takes every output low at once and releases the pad
    for name, pin in (("en", en), ("rst_n", reset)):
        rises = pin.rises()
        for fall in pin.falls():
            back = first_after(rises, fall) or stop_ns
            after = fall + EDGE_TOLERANCE_NS
            outputs = [ready, enable] + channels
            if any(output.high(after) for output in outputs):
                fail("power_down", after, f"an output still high after {name} fell")
            if any(fall < time < back for output in outputs for time, _ in output.edges if time > after):
                fail("power_down", fall, f"an output moved while {name} was low")
            if name == "en" and back - fall >= RELEASE_WINDOW_NS:
                start, end = pad.value(fall), pad.value(fall + RELEASE_WINDOW_NS)
                free = (TESTER_V - start) * (1 - math.exp(-RELEASE_WINDOW_NS / TESTER_TAU_NS))
                if (end - start) / free < RELEASE_SHARE:
                    fail("power_down", fall, f"pad moved {end - start:.3f} V of {free:.3f} V while released")

    # synchronous release: enable rises on the third clock edge after rst_n and en are both high
    releases = sorted(time for time in reset.rises() + en.rises() if reset.high(time + 0.01) and en.high(time + 0.01))
    for release in releases:
        edges = [edge for edge in clock if edge > release][:RELEASE_EDGES]
        if len(edges) < RELEASE_EDGES or edges[-1] > stop_ns:
            continue
        rise = first_after(enable_rises, release)
        if rise is None or not 0 <= rise - edges[-1] <= EDGE_TOLERANCE_NS:
            fail("release", release, f"enable rose at {rise} ns, not on the edge at {edges[-1]:.1f} ns")

    counted = {"ready_edges": len(ready_rises), "channel_edges": sum(len(channel.rises()) for channel in channels),
               "pad_error_mv": worst(pad_errors) * 1e3}
    return failures, counted, notes


def main_with(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--design", type=Path, default=DESIGN, help="the ctrl source to simulate")
    arguments = parser.parse_args(argv)
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    design = arguments.design.resolve()

    reset = reset_test(folder, design)
    failures, counted, notes = check(simulate(folder, design))
    for note in notes:
        print(note)

    for name, figures in reset.items():
        print(f"reset_{name}_failures = {figures['failures']}")
        print(f"reset_{name}_unknown_outputs = {figures['unknown_outputs']}")
    for name, count in failures.items():
        print(f"{name}_failures = {count}")
    for name, value in counted.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"failures = {sum(failures.values()) + sum(figures['failures'] for figures in reset.values())}")
    print(f"unknown_outputs = {sum(figures['unknown_outputs'] for figures in reset.values())}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main_with(sys.argv[1:]))
    except (BenchError, RuntimeError, ValueError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
