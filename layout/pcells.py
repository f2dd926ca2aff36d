import json

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("SG13_dev is not loaded: KLAYOUT_PATH must name the kit's klayout folder")

for entry in json.loads(open(devices).read()):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(entry["key"])
    pcell = layout.create_cell(entry["pcell"], "SG13_dev", entry["params"])
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(entry["gds"])
