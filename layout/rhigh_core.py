# ------------------------------------------------------------------------------
# rhigh_core.py   rhigh cells of the core from the kit's PCell
# ------------------------------------------------------------------------------
# Run as: klayout -zz -r layout/rhigh_core.py -rd out=build/gds/leota_rhigh.gds
import os
import sys

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, KIT)
sys.path.insert(0, os.path.join(KIT, "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# Cell name and length in um, all 1 um wide with no bends
CELLS = {
    "leota_rh_20p0": 20.0,
    "leota_rh_16p5": 16.5,
    "leota_rh_16p0": 16.0,
    "leota_rh_4p8":  4.8,
    "leota_rh_3p35": 3.35,
    "leota_rh_2p7":  2.7,
    "leota_rh_2p4":  2.4,
}

layout = pya.Layout()
layout.dbu = 0.001
library = pya.Library.library_by_name("SG13_dev")
declaration = library.layout().pcell_declaration("rhigh")

# One PCell at a time, each made static under its own name
for name, length in CELLS.items():
    variant = layout.add_pcell_variant(library, declaration.id(),
                                       {"w": "1u", "l": f"{length}u", "b": 0})
    static = layout.convert_cell_to_static(variant)
    layout.rename_cell(static, name)
    layout.delete_cell(variant)

layout.write(out)
