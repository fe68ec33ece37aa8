#!/usr/bin/env python3
"""Adds an estimate of the n-well junction capacitance to the core's extracted netlist."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

# Zero-bias area and sidewall capacitance of the kit's deep-n-well-to-substrate junction
# (ddnwpsub, doutcaparea_mod). The kit models no plain n-well junction, and at zero bias
# the estimate errs high, which costs phase margin rather than flattering it.
AREA_AF_PER_UM2 = 70.13
PERIMETER_AF_PER_UM = 471.3


class WellError(Exception):
    pass


def read_wells(path):
    try:
        rows = list(csv.DictReader(Path(path).read_text().splitlines()))
    except OSError as error:
        raise WellError(f"{path}: {error.strerror}") from error
    if not rows:
        raise WellError(f"{path}: no wells")
    wells = []
    for number, row in enumerate(rows, start=2):
        try:
            net, area, perimeter = row["net"].strip(), float(row["area_um2"]), float(row["perimeter_um"])
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise WellError(f"{path}:{number}: cannot read the row") from error
        if not net or not (math.isfinite(area) and math.isfinite(perimeter)) or area <= 0 or perimeter <= 0:
            raise WellError(f"{path}:{number}: cannot read the row")
        wells.append((net, area, perimeter))
    return wells


def capacitance_ff(area, perimeter):
    return (AREA_AF_PER_UM2 * area + PERIMETER_AF_PER_UM * perimeter) / 1000


def extracted_name(net):
    # the extraction is flat, and an inner net x1/n is written x1_n
    return net.replace(".", "_")


def annotate(netlist, wells, ground="vss"):
    lines = netlist.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise WellError("the extracted netlist must hold exactly one subcircuit")
    words = {word for line in lines for word in re.split(r"\s+", line.strip())}
    added = ["* n-well junction capacitance, estimated from the drawn well's area and perimeter"]
    for net, area, perimeter in wells:
        name = extracted_name(net)
        if name not in words:
            raise WellError(f"the well net {net} is not in the extracted netlist")
        value = capacitance_ff(area, perimeter)
        added.append(f"cwell_{name} {name} {ground} {value:.3f}f")
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="the core's extracted netlist")
    parser.add_argument("wells", type=Path, help="core_wells.csv written by layout/core.py")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args()
    try:
        text = options.netlist.read_text()
        result = annotate(text, read_wells(options.wells))
    except (OSError, WellError) as error:
        print(f"wells.py: {error}", file=sys.stderr)
        return 1
    options.out.write_text(result)
    for line in result.splitlines():
        if line.startswith("cwell_"):
            print(f"wells.py: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
