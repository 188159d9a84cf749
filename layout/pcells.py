# Device cells from the PDK's PCells, run inside klayout -zz
import json
import os

import pya

specs = json.load(open(os.environ["PCELL_SPECS"]))
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

# one PCell at a time, each kept as a static cell under its own name
proxies = []
for spec in specs:
    params = {key: str(value) for key, value in spec["params"].items()}
    proxy = layout.create_cell(spec["pcell"], "SG13_dev", params)
    static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
    static.name = spec["name"]
    proxies.append(proxy.cell_index())

for index in proxies:
    if layout.is_valid_cell_index(index):
        layout.delete_cell(index)

layout.write(os.environ["PCELL_GDS"])
