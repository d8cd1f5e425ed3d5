# Kit PCells as plain cells for summing_node.py; run as klayout -zz -rd spec=JSON -rd out=GDS -r devices.py
import json

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
with open(spec) as file:
    devices = json.load(file)

for name, (pcell, parameters) in devices.items():
    proxy = layout.create_cell(pcell, "SG13_dev", parameters)
    if proxy is None:
        raise SystemExit(f"the kit has no PCell {pcell}")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(proxy.cell_index(), pya.Trans()))
    cell.flatten(-1, True)

layout.write(out)
