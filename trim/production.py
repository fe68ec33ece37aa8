#!/usr/bin/env python3
"""Production offset trim on the model, through a channel forced by the tester.

Each part is a model instance whose input offset is one transistor sample's untrimmed offset
at 27 C. The tester forces channel 0, reads the pad with its own resolution and a seeded noise,
and runs the six-bit search of trim/search.py on those readings.
"""

import argparse
import csv
import random
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.bench import BenchError as ModelBenchError, read_params  # noqa: E402
from trim.offset import ROOT, BenchError, Spice, measure_value  # noqa: E402
from trim.search import BITS, MID_CODE, TrimError, search  # noqa: E402

# tester
FORCE_LEVEL = 0.8        # V, channel 0
FORCE_STEP = 100e-6      # V, forcing resolution of the source
METER_STEP = 10e-6       # V, resolution of the pad reading
METER_NOISE = 20e-6      # V rms, seeded from the part's name
READINGS = 4             # averaged at each tester step
PASS_LIMIT_MV = 0.3      # trimmed reading at 27 C

CORNERS = ("typ", "slow", "fast")


class ProductionError(Exception):
    pass


def quantised(value, step):
    return round(value / step) * step


class Tester:
    """Forces the channel, sets a code and reads the pad offset; counts its steps."""

    def __init__(self, plant, seed):
        self.plant = plant
        self.noise = random.Random(seed)
        self.steps = 0
        self.forced = quantised(FORCE_LEVEL, FORCE_STEP)
        plant.force(self.forced)

    def offset_mv(self, code):
        self.plant.set_code(code)
        self.steps += 1
        pad = self.plant.pad()
        if pad is None or pad != pad:
            raise ProductionError(f"no pad reading at code {code}")
        readings = [quantised(pad + self.noise.gauss(0.0, METER_NOISE), METER_STEP)
                    for _ in range(READINGS)]
        return (sum(readings) / READINGS - self.forced) * 1e3


@dataclass
class Result:
    code: int
    reading_mv: float
    steps: int
    passed: bool


def trim_part(plant, seed):
    tester = Tester(plant, seed)
    try:
        code, readings = search(tester.offset_mv, BITS)
    except TrimError as error:
        raise ProductionError(str(error)) from error
    reading = readings[code]
    return Result(code, reading, tester.steps, abs(reading) <= PASS_LIMIT_MV)


def read_untrimmed(path):
    """[(corner, sample, offset in mV)] from a table of trim/untrimmed_table.py."""
    rows = []
    with Path(path).open(newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != ["corner", "sample", "untrimmed_mv"]:
        raise ProductionError(f"{path}: header {reader.fieldnames}")
    for number, row in enumerate(reader, start=2):
        try:
            corner, sample, value = row["corner"], int(row["sample"]), float(row["untrimmed_mv"])
        except (TypeError, ValueError) as error:
            raise ProductionError(f"{path}: row {number}: {error}") from error
        if corner not in CORNERS or value != value:
            raise ProductionError(f"{path}: row {number}: {row}")
        rows.append((corner, sample, value))
    if not rows:
        raise ProductionError(f"{path}: no parts")
    return rows


OTHER_LEVELS = (1.3, 0.3, 1.1, 0.5, 0.9, 0.7, 1.2)


def part_deck(osdi, parameters, vdd=3.3, vdd_core=1.2):
    """A model instance on channel 0, with its trim pins and channel 0 as sources to alter."""
    settings = " ".join(f"{name}={value}" for name, value in sorted(parameters.items()))
    lines = ["production trim part on the model",
             ".control", f"pre_osdi {osdi}", ".endc",
             f".include {ROOT / 'model' / 'akamux_model.spice'}",
             f"vvddio vddio 0 {vdd}",
             f"vvddcore vdd_core 0 {vdd_core}",
             "iiref iref 0 10u",
             "vforce sense0 0 dc 0",
             "rsense0 sense0 in0 10k"]
    for channel, level in enumerate(OTHER_LEVELS, start=1):
        lines += [f"vsense{channel} sense{channel} 0 {level}", f"rsense{channel} sense{channel} in{channel} 10k"]
    lines += [f"vch0 ch0 0 {vdd_core}", f"venable enable 0 {vdd_core}"]
    lines += [f"vch{channel} ch{channel} 0 0" for channel in range(1, 8)]
    lines += [f"vtrim{bit} trim{bit} 0 dc 0" for bit in range(BITS)]
    lines += ["xpart in0 in1 in2 in3 in4 in5 in6 in7 pad iref ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 enable",
              "+ trim0 trim1 trim2 trim3 trim4 trim5 vdd_core vddio 0 akamux_model " + settings,
              "cload pad 0 20p", "cbondpad pad 0 0.25p", ".end"]
    return lines


class ModelPlant:
    """One interactive ngspice process holding a model instance; each reading is an operating point."""

    def __init__(self, osdi, parameters, workdir, vdd_core=1.2):
        workdir.mkdir(parents=True, exist_ok=True)
        deck = workdir / "part.sp"
        deck.write_text("\n".join(part_deck(osdi, parameters, vdd_core=vdd_core)) + "\n")
        self.vdd_core = vdd_core
        self.spice = Spice(deck, workdir)

    def force(self, level):
        self.spice.command(f"alter vforce dc = {level}")

    def set_code(self, code):
        for bit in range(BITS):
            self.spice.command(f"alter vtrim{bit} dc = {self.vdd_core * ((code >> bit) & 1)}")

    def pad(self):
        self.spice.command("op")
        return measure_value(self.spice.command("print v(pad)"), "v(pad)")

    def close(self):
        self.spice.close()


def read_parameters(run):
    """The model's instance parameters from a model bench run's folder."""
    try:
        parameters, _ = read_params(run)
    except ModelBenchError as error:
        raise ProductionError(str(error)) from error
    if "lsb" not in parameters:
        raise ProductionError(f"{run}: no lsb")
    return parameters


def run(parts, parameters, osdi, workdir):
    results = []
    for corner, sample, untrimmed_mv in parts:
        if corner not in parameters:
            raise ProductionError(f"no model parameters for {corner}")
        # the part is trimmed at 27 C and 3.3 V, where its untrimmed offset was taken
        settings = dict(parameters[corner], vos=untrimmed_mv * 1e-3, vdd0=3.3)
        plant = ModelPlant(osdi, settings, workdir / f"{corner}_{sample}")
        try:
            result = trim_part(plant, seed=f"{corner}-{sample}")
            plant.set_code(result.code)
            residual_mv = (plant.pad() - quantised(FORCE_LEVEL, FORCE_STEP)) * 1e3
        finally:
            plant.close()
        results.append((corner, sample, untrimmed_mv, result, residual_mv))
    return results


def report(results, source, parameter_runs):
    text = (f"Each part is the Verilog-A model with the input offset of one transistor sample at 27 C "
            f"and 3.3 V, read from {source}. The model's other parameters come from the model bench "
            f"runs {parameter_runs}, each at its corner's own supply and temperature, and the supply is "
            f"held at the 3.3 V of the trim. The tester forces channel 0 to {FORCE_LEVEL} V in steps of "
            f"{FORCE_STEP * 1e6:.0f} uV, reads the pad in steps of {METER_STEP * 1e6:.0f} uV with "
            f"{METER_NOISE * 1e6:.0f} uV rms of seeded noise, averages {READINGS} readings a step, and "
            f"passes a part whose last reading lies within {PASS_LIMIT_MV} mV. The residual is the "
            "model's own offset at the chosen code, without the tester's noise.")
    lines = [".. generated by trim/production.py (make model-trim); do not edit", "",
             "Production trim on the model", "============================", "",
             *textwrap.wrap(text, 96), ""]
    header = ["corner", "parts", "untrimmed (mV)", "code", "reading (mV)", "residual (mV)", "steps", "failed"]
    rows = []
    for corner in CORNERS:
        chosen = [entry for entry in results if entry[0] == corner]
        if not chosen:
            continue
        untrimmed = [entry[2] for entry in chosen]
        codes = [entry[3].code for entry in chosen]
        readings = [entry[3].reading_mv for entry in chosen]
        residuals = [entry[4] for entry in chosen]
        steps = [entry[3].steps for entry in chosen]
        failed = sum(not entry[3].passed for entry in chosen)
        rows.append([corner, str(len(chosen)), f"{min(untrimmed):+.2f} to {max(untrimmed):+.2f}",
                     f"{min(codes)} to {max(codes)}", f"{min(readings):+.3f} to {max(readings):+.3f}",
                     f"{min(residuals):+.3f} to {max(residuals):+.3f}", f"{min(steps)} to {max(steps)}",
                     str(failed)])
    lines += grid(header, rows)
    lines += ["", "Each part:", ""]
    parts = [[corner, str(sample), f"{untrimmed_mv:+.4f}", str(result.code), f"{result.reading_mv:+.4f}",
              f"{residual_mv:+.4f}", str(result.steps), "passed" if result.passed else "FAILED"]
             for corner, sample, untrimmed_mv, result, residual_mv in results]
    lines += grid(["corner", "sample", "untrimmed (mV)", "code", "reading (mV)", "residual (mV)", "steps",
                   "result"], parts)
    return "\n".join(lines) + "\n"


def grid(header, rows):
    """An rst grid table."""
    widths = [max(len(cell) for cell in column) + 2 for column in zip(header, *rows)]

    def rule(mark):
        return "+" + "+".join(mark * width for width in widths) + "+"

    def line(cells):
        return "|" + "|".join(f" {cell:<{width - 1}}" for cell, width in zip(cells, widths)) + "|"

    lines = [rule("-"), line(header), rule("=")]
    for row in rows:
        lines += [line(row), rule("-")]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--untrimmed", type=Path, default=ROOT / "trim" / "untrimmed_27c.csv")
    parser.add_argument("--parameters", nargs="+", required=True, metavar="CORNER=PATH",
                        help="a model bench run folder for each corner")
    parser.add_argument("--runs", required=True, help="the model bench runs, as named in the report")
    parser.add_argument("--osdi", type=Path, default=ROOT / "build" / "model" / "akamux.osdi")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "production")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "production_trim.rst")
    options = parser.parse_args()
    try:
        parts = read_untrimmed(options.untrimmed)
        source = Path(options.untrimmed).read_text().splitlines()[0].removeprefix("# generated by trim/untrimmed_table.py from ")
        parameters = {}
        for item in options.parameters:
            corner, _, path = item.partition("=")
            parameters[corner] = read_parameters(path)
        if not options.osdi.is_file():
            raise ProductionError(f"no compiled model at {options.osdi}; run make model")
        results = run(parts, parameters, options.osdi, options.work)
    except (OSError, BenchError, ProductionError) as error:
        print(f"production trim: {error}", file=sys.stderr)
        return 1
    for corner, sample, untrimmed_mv, result, residual_mv in results:
        print(f"{corner} {sample}: untrimmed {untrimmed_mv:+.4f} mV, code {result.code}, "
              f"reading {result.reading_mv:+.4f} mV, residual {residual_mv:+.4f} mV, "
              f"{result.steps} steps, {'passed' if result.passed else 'FAILED'}")
    options.out.write_text(report(results, source, options.runs))
    print(options.out.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
