# ------------------------------------------------------------------------------
# rhigh.py   rhigh resistor of the delay sections, from the kit's PCell
# ------------------------------------------------------------------------------
import os
import sys

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

layout = pya.Layout()
layout.dbu = 0.001
pcell = layout.create_cell("rhigh", "SG13_dev", {"w": "2u", "l": "25u", "b": 0})
top = layout.create_cell("leota_rdelay")
top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(output)
