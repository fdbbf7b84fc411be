# Kit PCell to GDS
#
# Run with $PYTHON_EXE, whose klayout module loads the kit's PCell library:
#   $PYTHON_EXE layout/pcell.py CELL 'JSON PARAMETERS' OUT.gds
# One PCell is made in each run, because the kit's library is not safe to
# reuse for a second cell in the same process.

import json
import os
import sys


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: pcell.py CELL 'JSON PARAMETERS' OUT.gds")
    name, parameters, out = argv[1], json.loads(argv[2]), argv[3]

    # load the kit's library
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [root, os.path.join(root, "pycell4klayout-api", "source", "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    # make the cell and check that it drew something
    layout = pya.Layout()
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None or cell.bbox().empty():
        sys.exit(f"pcell.py: SG13_dev/{name} drew nothing for {parameters}")
    top = layout.create_cell(name.upper())
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    top.flatten(True)
    top.write(out)


if __name__ == "__main__":
    main(sys.argv)
