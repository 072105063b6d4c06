"""Flat copy of one of the kit's KLayout PCells"""

# Run as: klayout -b -rd pcell=npn13G2 -rd params="{'Nx': 2}" -rd name=NAME -rd out=FILE -r layout/pcell.py
import ast
import os
import sys

import pya

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(name)  # noqa: F821
device = layout.create_cell(pcell, "SG13_dev", ast.literal_eval(params))  # noqa: F821
if device is None:
    raise SystemExit(f"pcell: no PCell {pcell} in SG13_dev")  # noqa: F821
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)  # noqa: F821
print(f"pcell: wrote {out}")  # noqa: F821
