# One IHP PCell from the SG13_dev library, flattened into a cell of its own:
#   klayout -zz -rd device=rppd -rd cell=NAME -rd params=w=0.5u,l=2u,b=0 -rd out=FILE -r mag/sacpa_pcell.py
import pya

values = {}
for item in params.split(","):
    key, value = item.split("=")
    values[key] = int(value) if key == "Nx" else value

layout = pya.Layout()
layout.technology_name = "sg13g2"
variant = layout.create_cell(device, "SG13_dev", values)
if variant is None:
    raise RuntimeError(f"no PCell {device} in SG13_dev")

top = layout.create_cell(cell)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
for other in [c.cell_index() for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
    layout.delete_cell(other)
layout.write(out)
