#!/usr/bin/env python3
"""Offset bench: production trim at 27 C and 3.3 V, then offsets at the run's temperature and supply.

Run by signoff as a command bench. The search steps codes in one transient of one ngspice
process, so the sample's mismatch stays fixed. The printed figures come from a transient
that ramps the supplies with the codes on the pins, so every level shifter really flips into
the state that the code asks for.

A part is trimmed once, at 27 C. The runs of one sample at -40 C and at 125 C therefore get
the same search deck, and the drift runs of one corner the same 27 C reference deck; the
first run that reaches such a deck simulates it and the other reads its result (see shared).
"""

import fcntl
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.search import BITS, MID_CODE, TrimError, search  # noqa: E402

LEVELS = (0.2, 0.8, 1.4)
OTHER_LEVELS = (1.3, 0.3, 1.1, 0.5, 0.9, 0.7, 1.2)
SEARCH_LEVEL = 0.8
SEARCH_TEMP = 27
SEARCH_VDD = 3.3
SEARCH_VDD_CORE = 1.2
RAMP_US = 3
START_US = 8
STEP_US = 2
# a measurement segment: the sense level ramps for EDGE_US (the trim pins change at its start),
# and the offset is averaged over the last AVERAGE_US before SEGMENT_US - EDGE_US after the ramp
SEGMENT_US = 2
EDGE_US = 0.5
AVERAGE_US = 0.3
# a search step: the new code reaches the pins at its start; averaged over its last SEARCH_AVERAGE_US
SEARCH_AVERAGE_US = 0.5
# ngspice stops with a timestep too small at a few points of some samples (the enable edge,
# a code change, the ESD diodes); a stopped transient is repeated with a smaller maximum step,
# and a run that stops at every one of these fails
MAX_STEPS = ("20n", "12n", "7n")
SUPPLIES = [f"vvddio vddio 0 pwl(0 0 {RAMP_US}u {{vdd}})",
            f"vvddcore vdd_core 0 pwl(0 0 0.5u 0 {RAMP_US + 0.5}u {{vdd_core}})"]
SELECT = f"pwl(0 0 {RAMP_US + 1}u 0 {RAMP_US + 1.1}u {{vdd_core}})"
OPTIONS = ".options method=gear"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


ROOT = Path(__file__).resolve().parent.parent


class BenchError(Exception):
    pass


def measure_value(lines, name):
    """The value that ngspice printed as 'name = value', or a BenchError."""
    for line in lines:
        match = re.match(rf"\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", line)
        if match:
            return float(match.group(1))
    raise BenchError(f"measure {name} failed")


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_VDD_CORE")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def header(path, temp=None, vdd=None, vdd_core=None):
    lines = Path(path).read_text().splitlines()
    if not any(line.lower().startswith(".temp") for line in lines):
        raise BenchError(f"{path}: no .temp line")
    out = []
    for line in lines:
        lower = line.lower().replace(" ", "")
        if temp is not None and lower.startswith(".temp"):
            line = f".temp {temp}"
        elif vdd is not None and lower.startswith(".paramvdd="):
            line = f".param vdd={vdd}"
        elif vdd_core is not None and lower.startswith(".paramvdd_core="):
            line = f".param vdd_core={vdd_core}"
        out.append(line)
    return out


def spice_environment():
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        env["SPICE_USERINIT_DIR"] = str(ROOT / "build" / "spice")
    if not (Path(env["SPICE_USERINIT_DIR"]) / ".spiceinit").is_file():
        raise BenchError(f"no .spiceinit in {env['SPICE_USERINIT_DIR']}; run make spiceinit")
    return env


def bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def macro(trim_sources, supply_sources, sense0, select):
    # core is a listed cell, so $SIGNOFF_NETLIST carries it with the other leaf blocks
    lines = [f".include {ROOT / 'netlist' / 'akamux.spice'}", ""]
    lines += supply_sources
    lines += ["* reference current, sunk with a 0.1 V compliance knee over an estimated 1 pF of wiring",
              "biref iref 0 i = 10u * tanh(v(iref) / 0.1)",
              "ciref iref 0 1p", ""]

    lines.append("* sense points, each through 10 kOhm")
    lines.append(f"vsense0 sense0 0 {sense0}")
    for channel, level in enumerate(OTHER_LEVELS, start=1):
        lines.append(f"vsense{channel} sense{channel} 0 {level}")
    for channel in range(8):
        lines.append(f"rsense{channel} sense{channel} in{channel} 10k")
    lines.append("")

    lines.append("* core-side pins through the logic's output buffers; channel 0 selected")
    lines.append(f"vselect select 0 {select}")
    lines.append("xbufch0 ch0 select vdd_core 0 sg13g2_buf_1")
    lines.append("xbufen enable select vdd_core 0 sg13g2_buf_1")
    for channel in range(1, 8):
        lines.append(f"xbufch{channel} ch{channel} 0 vdd_core 0 sg13g2_buf_1")
    lines += trim_sources
    lines.append("* trim pins from the tester through 1 kOhm and 10 pF of probe and wiring")
    for bit in range(BITS):
        lines.append(f"rtrim{bit} trimpin{bit} trimin{bit} 1k")
        lines.append(f"ctrim{bit} trimin{bit} 0 10p")
        lines.append(f"xbuftrim{bit} trim{bit} trimin{bit} vdd_core 0 sg13g2_buf_1")
    lines.append("")

    lines.append("xdut in0 in1 in2 in3 in4 in5 in6 in7 pad iref ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 enable")
    lines.append("+ trim0 trim1 trim2 trim3 trim4 trim5 vdd_core vddio 0 akamux")
    lines.append("cload pad 0 20p")
    lines.append("* bond pad, 0.25 pF estimated from the kit's metal figures")
    lines.append("cbondpad pad 0 0.25p")
    return lines


class Spice:
    """One interactive ngspice process, so the sample's mismatch holds across codes."""

    def __init__(self, deck, workdir):
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=workdir, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
            env=spice_environment())
        self.log = []

    def command(self, text):
        self.process.stdin.write(f"{text}\necho @@end\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError(f"ngspice ended during '{text}'")
            if line.strip() == "@@end":
                break
            lines.append(line.rstrip())
        self.log += lines
        for line in lines:
            if line.startswith("ngspice "):
                continue
            if re.search(r"\berror\b|singular|timestep too small|no convergence", line, re.I):
                raise BenchError(f"ngspice during '{text}': {line}")
        return lines

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()


def search_deck(env):
    lines = ["offset trim search at 27 C and 3.3 V"]
    lines += header(env["SIGNOFF_HEADER"], SEARCH_TEMP, SEARCH_VDD, SEARCH_VDD_CORE)
    lines += [f".include {env['SIGNOFF_NETLIST']}", OPTIONS, ""]
    trim = [f"vtrim{bit} trimpin{bit} 0 dc {SEARCH_VDD_CORE * value}"
            for bit, value in enumerate(bits(MID_CODE))]
    # the forced channel steps from 0.2 V to 0.8 V once the macro is enabled
    sense = pwl([(0, LEVELS[0]), (START_US - 4, LEVELS[0]), (START_US - 3, SEARCH_LEVEL)])
    lines += macro(trim, SUPPLIES, sense, SELECT)
    lines += [".end"]
    return lines


def trim_search(deck_lines, workdir, max_step):
    """The search on the deck lines of search_deck; returns the code and every reading."""
    deck = workdir / "search.sp"
    deck.write_text("\n".join(deck_lines) + "\n")

    # The whole macro has no operating point that converges (its latches), so the search
    # runs one transient and stops after each code; codes reach the shifters as real edges.
    spice = Spice(deck, workdir)
    stops = []
    try:
        spice.command("save v(pad) v(sense0)")

        def measure(code):
            for bit, value in enumerate(bits(code)):
                spice.command(f"alter vtrim{bit} dc={SEARCH_VDD_CORE * value}")
            end = START_US + (len(stops) + 1) * STEP_US
            spice.command(f"stop when time={end}u")
            if stops:
                spice.command("resume")
            else:
                spice.command(f"tran 20n {START_US + (2 * BITS + 2) * STEP_US}u 0 {max_step}")
            stops.append(end)
            name = f"step{len(stops)}"
            spice.command("let deviation = v(pad) - v(sense0)")
            lines = spice.command(f"meas tran {name} avg deviation from={end - SEARCH_AVERAGE_US}u to={end}u")
            return 1000 * measure_value(lines, name)

        code, readings = search(measure)
    finally:
        spice.close()
        (workdir / "search.log").write_text("\n".join(spice.log) + "\n")
    return code, readings


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}u {value:g}" for time, value in points) + ")"


def schedule(codes):
    """Segments of (code, level, start in us); the trim pins and the sense level step between them."""
    segments = []
    start = START_US
    for code in codes:
        for level in LEVELS:
            segments.append((code, level, start))
            start += SEGMENT_US
    return segments, start


def measurement_deck(env, codes, max_step, temp=None):
    segments, stop = schedule(codes)
    lines = ["offset at the run's supply"]
    lines += header(env["SIGNOFF_HEADER"], temp)
    lines += [f".include {env['SIGNOFF_NETLIST']}", OPTIONS, ""]
    vdd_core = float(env["SIGNOFF_VDD_CORE"])
    trim = []
    for bit in range(BITS):
        points = [(0, vdd_core * bits(MID_CODE)[bit])]
        for code, _, start in segments:
            points.append((start - EDGE_US, points[-1][1]))
            points.append((start - EDGE_US + 0.01, vdd_core * bits(code)[bit]))
        trim.append(f"vtrim{bit} trimpin{bit} 0 {pwl(points)}")

    sense = [(0, LEVELS[0])]
    for _, level, start in segments:
        sense.append((start - EDGE_US, sense[-1][1]))
        sense.append((start, level))
    lines += macro(trim, SUPPLIES, pwl(sense), SELECT)

    lines += ["", ".control", "save v(pad) v(sense0)",
              f"tran 20n {stop}u 0 {max_step}", "let deviation = v(pad) - v(sense0)"]
    for index, (code, level, start) in enumerate(segments):
        end = start + SEGMENT_US - EDGE_US
        lines.append(f"meas tran seg{index} avg deviation from={end - AVERAGE_US}u to={end}u")
    lines += [".endc", ".end"]
    return lines, segments


def measurement(env, workdir, codes, max_step, temp=None, name="measure"):
    lines, segments = measurement_deck(env, codes, max_step, temp)
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")

    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True,
                         env=spice_environment())
    (workdir / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode}; see {name}.log")

    output = run.stdout.splitlines()
    return {(code, level): 1000 * measure_value(output, f"seg{index}")
            for index, (code, level, _) in enumerate(segments)}


def retried(step, *args, log, **keywords):
    """step(*args, max_step, **keywords) with each of MAX_STEPS until one finishes.

    log names the file that the step writes in the run folder (args[1]); the log of a stopped
    attempt stays beside the run's own as LOG.MAX_STEP.stopped.
    """
    for attempt, max_step in enumerate(MAX_STEPS, 1):
        try:
            return step(*args, max_step, **keywords)
        except BenchError:
            if attempt == len(MAX_STEPS):
                raise
            written = Path(args[1]) / f"{log}.log"
            if written.exists():
                written.replace(written.with_suffix(f".{max_step}.stopped"))
            print(f"offset bench: {step.__name__} stopped with steps up to {max_step}; "
                  f"repeated with steps up to {MAX_STEPS[attempt]}", file=sys.stderr)


def shared(workdir, env, kind, deck, compute, encode=lambda result: result,
           decode=lambda data: data):
    """compute() once for each deck among the runs of this bench in one signoff run.

    The key is the deck without its comments and with the run's netlist path replaced by the
    content of that netlist, of netlist/akamux.spice and of this bench's code, so two runs share
    a result only when they would simulate the same circuit in the same way. The first run holds
    a lock while it simulates; the other waits for it, then reads its result and records in
    KIND.shared which run made it. A run that failed writes nothing, so the next one repeats it.
    """
    digest = hashlib.sha256()
    for line in deck:
        if not line.lstrip().startswith("*"):
            digest.update(line.replace(env["SIGNOFF_NETLIST"], "$SIGNOFF_NETLIST").encode() + b"\n")
    for path in (env["SIGNOFF_NETLIST"], ROOT / "netlist" / "akamux.spice", Path(__file__),
                 ROOT / "trim" / "search.py"):
        digest.update(Path(path).read_bytes())
    store = workdir.parent / "shared"
    store.mkdir(exist_ok=True)
    key = f"{kind}-{digest.hexdigest()[:24]}"
    result_file = store / f"{key}.json"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result_file.exists():
            try:
                data = json.loads(result_file.read_text())
            except ValueError as error:
                raise BenchError(f"{result_file}: {error}") from error
            (workdir / f"{kind}.shared").write_text(f"{kind} result read from the run in {data['run']}\n")
            return decode(data["result"])
        result = compute()
        partial = result_file.with_suffix(".partial")
        partial.write_text(json.dumps({"run": str(workdir), "result": encode(result)}))
        partial.replace(result_file)
        return result


def encode_search(result):
    code, readings = result
    return {"code": code, "readings": [[trial, value] for trial, value in sorted(readings.items())]}


def decode_search(data):
    return data["code"], {trial: value for trial, value in data["readings"]}


def encode_figures(figures):
    return [[code, level, value] for (code, level), value in sorted(figures.items())]


def decode_figures(data):
    return {(code, level): value for code, level, value in data}


def main():
    # --drift: the trimmed offset at the run's temperature against the same at 27 C
    drift = sys.argv[1:] == ["--drift"]
    if sys.argv[1:] and not drift:
        print(f"offset bench: unknown arguments {' '.join(sys.argv[1:])}", file=sys.stderr)
        return 2
    try:
        env = environment()
        workdir = Path(env["SIGNOFF_DIR"])
        workdir.mkdir(parents=True, exist_ok=True)
        deck = search_deck(env)
        code, readings = shared(workdir, env, "search", deck,
                                lambda: retried(trim_search, deck, workdir, log="search"),
                                encode_search, decode_search)
        for trial, value in sorted(readings.items()):
            print(f"search_code_{trial}_mv = {value:.4f}")
        print(f"trim_code = {code}")
        if drift:
            hot_or_cold = retried(measurement, env, workdir, (code,), log="measure")
            reference_deck, _ = measurement_deck(env, (code,), MAX_STEPS[0], temp=SEARCH_TEMP)
            reference = shared(workdir, env, "reference", reference_deck,
                               lambda: retried(measurement, env, workdir, (code,), temp=SEARCH_TEMP,
                                               name="reference", log="reference"),
                               encode_figures, decode_figures)
        else:
            figures = retried(measurement, env, workdir, (MID_CODE, code), log="measure")
    except (BenchError, TrimError, OSError) as error:
        print(f"offset bench: {error}", file=sys.stderr)
        return 1

    if drift:
        for level in LEVELS:
            print(f"trimmed_27c_mv = {reference[(code, level)]:.4f}")
            print(f"drift_mv = {hot_or_cold[(code, level)] - reference[(code, level)]:.4f}")
        return 0

    for level in LEVELS:
        print(f"untrimmed_mv = {figures[(MID_CODE, level)]:.4f}")
        print(f"trimmed_mv = {figures[(code, level)]:.4f}")
    print(f"untrimmed_mid_mv = {figures[(MID_CODE, SEARCH_LEVEL)]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
