"""Writes one of the kit's PCells to a GDS file: pcell.py NAME OUT.gds key=value ...

Runs under KLayout's Python ($PYTHON_EXE). core.py starts it once for each device size, so
that the kit's PCells are generated one at a time, and gives each run a TMPDIR of its own.
"""

import os
import sys

import pya


def main():
    name, target, *pairs = sys.argv[1:]
    params = dict(pair.split("=", 1) for pair in pairs)

    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [root, os.path.join(root, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401

    library = pya.Library.library_by_name("SG13_dev")
    if library is None or library.layout().pcell_declaration(name) is None:
        sys.exit(f"pcell.py: the kit has no PCell {name}")

    layout = pya.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(name, "SG13_dev", params)
    top = layout.create_cell(os.path.splitext(os.path.basename(target))[0])
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        sys.exit(f"pcell.py: {name} {params} drew nothing")
    layout.write(target)


if __name__ == "__main__":
    main()
