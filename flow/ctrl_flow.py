#!/usr/bin/env python3
"""Place and route ctrl with the stock OpenROAD flow and print its violations and slack."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NETLIST = ROOT / "build" / "ctrl_gates.v"
NETLIST_SOURCES = [ROOT / "rtl" / "ctrl.sv", ROOT / "rtl" / "ctrl_gates.py"]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "ctrl.sdc"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
DRC_DECK = FLOW_HOME / "platforms" / "ihp-sg13g2" / "drc" / "sg13g2_minimal.lydrc"
KIT_LIB = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
LIBRARIES = {
    "slow": KIT_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SEED = 7
CORES = 2

# cells that the flow may add around the given netlist without changing its function
ADDED_CELLS = re.compile(r"sg13g2_(buf|dlygate\w*|tiehi|tielo|antennanp|fill|decap)_?\d*$")
CLOCK_LOAD = re.compile(r"clkload\d+$")


class FlowError(Exception):
    pass


# report readers

def route_violations(text):
    """Violations in a TritonRoute DRC report; an empty report is clean."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise FlowError(f"unreadable line in the routing DRC report: {line!r}")
    return count


def antenna_violations(text):
    """Net and pin violations of the last check_antennas in a log."""
    counts = {}
    for kind in ("net", "pin"):
        found = re.findall(rf"Found (\d+) {kind} violations", text)
        if not found:
            raise FlowError(f"log gives no antenna {kind} count")
        counts[kind] = int(found[-1])
    return counts["net"] + counts["pin"]


def drc_violations(text):
    """Items in a KLayout report database."""
    if "<report-database>" not in text or "</report-database>" not in text:
        raise FlowError("KLayout report is not a complete report database")
    items = text.split("<items>", 1)[1].split("</items>", 1)[0] if "<items>" in text else ""
    return len(re.findall(r"<item>", items))


def slack_figures(text):
    """Setup and hold slack in ns from slack.tcl, which must also report a clean check_setup."""
    figures = {}
    for name in ("endpoints", "setup_ns", "hold_ns"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"slack report gives {len(found)} values of {name}")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise FlowError(f"{name} is not a number: {found[0]!r}") from None
        if not abs(figures[name]) < 1e6:
            raise FlowError(f"{name} = {found[0]}: no path was timed")
    checks = re.search(r"^check_setup begin$(.*?)^check_setup end$", text, re.M | re.S)
    if not checks:
        raise FlowError("slack report has no check_setup section")
    if checks[1].strip():
        raise FlowError(f"check_setup is not clean: {checks[1].strip()}")
    if figures["endpoints"] < 1:
        raise FlowError("no timing endpoint")
    return figures


def corner_slack(text):
    """Setup, hold and the worse of the two at one library corner."""
    figures = slack_figures(text)
    return figures["setup_ns"], figures["hold_ns"], min(figures["setup_ns"], figures["hold_ns"])


def instances(text):
    """{instance: cell} of the kit's cells in a flat Verilog netlist."""
    return dict((name, cell) for cell, name in re.findall(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\(", text, re.M))


def compare_netlists(given, placed):
    """Logic cells of the given netlist that the placed one lacks or holds as another cell, and cells it added."""
    base = lambda cell: re.sub(r"_\d+$", "", cell)
    lost = sorted(name for name, cell in given.items()
                  if not ADDED_CELLS.match(cell) and base(placed.get(name, "")) != base(cell))
    added = sorted(name for name, cell in placed.items()
                   if name not in given and not ADDED_CELLS.match(cell) and not CLOCK_LOAD.match(name))
    return lost, added


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


# runs

def run(command, log, **options):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, **options)
    if done.returncode:
        raise FlowError(f"{command[0]} failed (exit {done.returncode}), see {log}")


def main_with(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")))
    arguments = parser.parse_args(argv)
    out = arguments.out.resolve()

    if out == FLOW_HOME.resolve() or FLOW_HOME.resolve() in out.parents:
        raise FlowError(f"the flow must not run inside {FLOW_HOME}")
    if not NETLIST.is_file():
        raise FlowError(f"missing {NETLIST}; make ctrl-netlist builds it")
    if any(source.stat().st_mtime > NETLIST.stat().st_mtime for source in NETLIST_SOURCES):
        raise FlowError(f"{NETLIST} is older than its sources; make ctrl-netlist builds it again")
    out.mkdir(parents=True, exist_ok=True)

    variables = [f"DESIGN_CONFIG={CONFIG}", f"PROJECT_ROOT={ROOT}", f"WORK_HOME={out}", f"PDK_ROOT={PDK_ROOT}",
                 f"OR_SEED={SEED}", f"NUM_CORES={CORES}"]
    run(["make", "-f", str(FLOW_HOME / "Makefile"), *variables, "finish"], out / "flow.log", cwd=out)

    results = out / "results" / "ihp-sg13g2" / "ctrl" / "base"
    reports = out / "reports" / "ihp-sg13g2" / "ctrl" / "base"

    # global density rules belong to the chip and its fill, so the deck runs without them
    drc_report = out / "drc.lyrdb"
    drc_report.unlink(missing_ok=True)
    run(["klayout", "-b", "-zz", "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={drc_report}",
         "-rd", "densityRules=false", "-rd", "threads=1", "-r", str(DRC_DECK)], out / "drc.log", cwd=out)

    figures = {
        "route_violations": route_violations(read(reports / "5_route_drc.rpt")),
        "antenna_violations": antenna_violations(read(out / "logs" / "ihp-sg13g2" / "ctrl" / "base" / "5_2_route.log")),
        "drc_violations": drc_violations(read(drc_report)),
    }
    figures["violations"] = sum(figures.values())

    lost, added = compare_netlists(instances(read(NETLIST)), instances(read(results / "6_final.v")))
    if lost or added:
        raise FlowError(f"placed netlist differs from {NETLIST.name}: lost {lost}, added {added}")
    figures["placed_cells"] = len(instances(read(results / "6_final.v")))

    for corner, library in LIBRARIES.items():
        log = out / f"slack_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(SLACK_SCRIPT)], log, cwd=out,
            env=dict(os.environ, FLOW_DB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                     FLOW_LIB=str(library), FLOW_SDC=str(SDC)))
        setup, hold, worst = corner_slack(read(log))
        figures.update({f"setup_{corner}_ns": setup, f"hold_{corner}_ns": hold, f"slack_{corner}_ns": worst})

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main_with(sys.argv[1:]))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
