#!/usr/bin/env python3
"""Records on the Verilog-A model, written into doc/model.rst.

Each record takes the model's parameters from a run of the model bench, named by its folder
(--run), and replaces its own section of doc/model.rst.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.bench import BenchError, printed, read_params, run  # noqa: E402
from model.measure import MeasureError, edges, read_table, settling  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "model.rst"
OSDI = ROOT / "build" / "model" / "akamux.osdi"
VDD_CORE = 1.2
CBONDPAD = 0.25e-12
LEVELS = (0.2, 1.4, 0.6, 1.0, 0.35, 1.25, 0.8, 0.5)
STEPS = (0.1, 0.3, 0.6, 1.2)
LOADS = (5e-12, 10e-12, 20e-12, 30e-12)
BASE = 0.2
SUPPLY_LEVELS = (0.2, 0.8, 1.4)
SUPPLY_POINTS = (10, 100, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8)
SELECT_US = (2.0, 12.0)
DEAD_US = 0.1


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise BenchError("no git commit to name")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def model_lines(values, load, sense, select_pins, trim_code=32, supply_ac=0):
    """The model with its pins at DC or on the given sources, channel sources through 10 kOhm."""
    params = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    lines = [f".include {ROOT / 'model' / 'akamux_model.spice'}",
             f"vvddio vddio 0 dc {values['vdd0']:g} ac {supply_ac}",
             f"vcore vdd_core 0 {VDD_CORE}",
             f"venable enable 0 {VDD_CORE}",
             "isink iref 0 10u"]
    for channel, level in enumerate(sense):
        lines.append(f"vsense{channel} sense{channel} 0 {level:g}")
        lines.append(f"rsense{channel} sense{channel} in{channel} 10k")
    for channel, pin in enumerate(select_pins):
        lines.append(f"vch{channel} ch{channel} 0 {pin}")
    for bit in range(6):
        lines.append(f"vtrim{bit} trim{bit} 0 {VDD_CORE * ((trim_code >> bit) & 1)}")
    lines += ["xdut in0 in1 in2 in3 in4 in5 in6 in7 pad iref ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 enable",
              "+ trim0 trim1 trim2 trim3 trim4 trim5 vdd_core vddio 0 akamux_model",
              f"+ {params}",
              f"cload pad 0 {load:g}",
              "* bond pad, 0.25 pF estimated from the kit's metal figures",
              f"cbondpad pad 0 {CBONDPAD:g}"]
    return lines


def control(lines):
    return [".control", f"pre_osdi {OSDI}", "set wr_singlescale", "set wr_vecnames"] + lines + [".endc", ".end"]


def step_settling(values, step, load, workdir):
    def pwl(points):
        return "pwl(" + " ".join(f"{time:.4f}u {value:g}" for time, value in points) + ")"

    rise, fall = SELECT_US
    edge = 0.001
    select = pwl([(0, 0), (rise, 0), (rise + edge, VDD_CORE), (fall, VDD_CORE), (fall + edge, 0)])
    channel0 = pwl([(0, VDD_CORE), (rise, VDD_CORE), (rise + edge, 0), (fall + DEAD_US, 0),
                    (fall + DEAD_US + edge, VDD_CORE)])
    channel1 = pwl([(0, 0), (rise + DEAD_US, 0), (rise + DEAD_US + edge, VDD_CORE), (fall, VDD_CORE),
                    (fall + edge, 0)])
    sense = (BASE, BASE + step) + (BASE,) * 6
    lines = [f"model: channel step of {step:g} V into {load * 1e12:g} pF"]
    lines += model_lines(values, load, sense, [channel0, channel1] + ["0"] * 6)
    lines.append(f"vselect select 0 {select}")
    lines += control(["save v(pad) v(select)", f"tran 1n {SELECT_US[1] + 8.2}u 0 5n",
                      "wrdata step.txt v(pad) v(select)"])
    run("step", lines, workdir)
    time, pad, select_wave = read_table(workdir / "step.txt", ("v(pad)", "v(select)"))
    rising, falling = edges(time, select_wave)
    return settling(time, pad, rising)[0] * 1e6, settling(time, pad, falling)[0] * 1e6


def supply_rejection(values, workdir):
    """Supply rejection in dB at SUPPLY_POINTS for each of SUPPLY_LEVELS, and the worst to 100 kHz."""
    table = {}
    for level in SUPPLY_LEVELS:
        lines = [f"model: supply rejection at {level:g} V"]
        lines += model_lines(values, 20e-12, (level,) * 8, [VDD_CORE] + [0] * 7, supply_ac=1)
        lines += control(["save v(pad)", "ac dec 20 10 100meg", "let rejection = -db(v(pad))",
                          "wrdata psrr.txt rejection"])
        run("psrr", lines, workdir)
        frequency, rejection = read_table(workdir / "psrr.txt", ("rejection",))
        points = []
        for point in SUPPLY_POINTS:
            nearest = min(range(len(frequency)), key=lambda index: abs(math.log(frequency[index] / point)))
            if abs(math.log(frequency[nearest] / point)) > 1e-3:
                raise MeasureError(f"no point at {point:g} Hz")
            points.append(rejection[nearest])
        lowest = min(value for at, value in zip(frequency, rejection) if at <= 1e5 * (1 + 1e-9))
        table[level] = (points, lowest)
    return table


def trim_scan(values, workdir):
    """Pad offset in mV of each channel at every code, from operating points."""
    lines = ["model: channel scan over the trim codes"]
    lines += model_lines(values, 20e-12, LEVELS, [0] * 8)
    commands = ["save v(pad)"]
    for code in range(64):
        for bit in range(6):
            commands.append(f"alter vtrim{bit} dc = {VDD_CORE * ((code >> bit) & 1)}")
        for channel in range(8):
            commands.append(f"alter vch{channel} dc = {VDD_CORE}")
            commands += ["op", f"let scan_{code}_{channel} = (v(pad) - {LEVELS[channel]}) * 1000",
                         f"print scan_{code}_{channel}"]
            commands.append(f"alter vch{channel} dc = 0")
    lines += control(commands)
    output = run("scan", lines, workdir)
    return [[printed(output, f"scan_{code}_{channel}") for channel in range(8)] for code in range(64)]


def grid(header, rows):
    """An RST grid table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]

    def line(cells):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) + " |"

    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    out = [rule, line(header), rule.replace("-", "=")]
    for row in rows:
        out += [line(row), rule]
    return out


def replace_section(name, body):
    begin = f".. begin {name}, written by model/records.py (make {name})"
    end = f".. end {name}"
    text = DOC.read_text()
    pattern = re.compile(re.escape(begin) + r"\n(?:.*?\n)?" + re.escape(end), re.S)
    if not pattern.search(text):
        raise BenchError(f"{DOC}: no section {name}")
    DOC.write_text(pattern.sub(lambda _: "\n".join([begin, ""] + body + ["", end]), text))


def source(args, corner):
    return (f"From the model, with the parameters of the model bench run ``signoff sim "
            f"signoff/akamux.toml model --corner {corner} --out {args.run} -j 1`` at commit "
            f"{commit()}.")


def record_failure(args, error):
    """A record that fails replaces its section with the failure, so the document keeps no stale table."""
    try:
        replace_section(args.record, [f"Failed at commit {commit()} with the model bench run in {args.run}: {error}"])
    except (BenchError, OSError) as second:
        print(f"model records: failure not recorded: {second}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=("model-settling", "model-psrr", "model-trim-scan"))
    parser.add_argument("--run", required=True, help="folder of a model bench run")
    args = parser.parse_args()
    workdir = ROOT / "build" / "model" / "records" / args.record
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        if not OSDI.is_file():
            raise BenchError(f"no {OSDI}; run make model")
        values, corner = read_params(args.run)
        text = [source(args, corner), ""]
        if args.record == "model-settling":
            rows = []
            for load in LOADS:
                row = [f"{load * 1e12:g}"]
                for step in STEPS:
                    rise, fall = step_settling(values, step, load, workdir)
                    row.append(f"{rise:.3f} / {fall:.3f}")
                    print(f"load {load * 1e12:g} pF, step {step:g} V: rise {rise:.4f} us, fall {fall:.4f} us")
                rows.append(row)
            text += grid(["load (pF)"] + [f"{step:g} V step (us)" for step in STEPS], rows)
        elif args.record == "model-psrr":
            table = supply_rejection(values, workdir)
            rows = [[f"{level:g}"] + [f"{value:.1f}" for value in points] + [f"{lowest:.1f}"]
                    for level, (points, lowest) in table.items()]
            for row in rows:
                print(" ".join(row))
            names = ["10 Hz", "100 Hz", "1 kHz", "10 kHz", "100 kHz", "1 MHz", "10 MHz", "100 MHz"]
            text += grid(["input (V)"] + names + ["worst to 100 kHz"], rows)
        else:
            scan = trim_scan(values, workdir)
            rows = [[str(code), format(code, "06b")] + [f"{value:+.3f}" for value in readings]
                    for code, readings in enumerate(scan)]
            for row in rows:
                print(" ".join(row))
            text += grid(["code", "bits"] + [f"ch{channel} {level:g} V" for channel, level in enumerate(LEVELS)],
                         rows)
        replace_section(args.record, text)
    except (BenchError, MeasureError, OSError) as error:
        print(f"model records: {error}", file=sys.stderr)
        record_failure(args, error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
