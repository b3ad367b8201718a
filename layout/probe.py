# ============================================================================
# probe.py    Probe cell of the drawing procedures, with its own netlist
# ============================================================================

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

output = globals().get("output") or "build/gds/layout_probe.gds"

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("layout_probe")

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def device(name, ng, gate, drain, finger=1.0):
    return {"name": name, "ng": ng, "finger": finger, "gate": gate, "drain": drain}


nmos, nports = draw.mos_group(layout, "probe_n", "nmos", 0.13,
                              [[device("MN", 2, "IN", "OUT")]], "VSS", {"OUT": "right"})
pmos, pports = draw.mos_group(layout, "probe_p", "pmos", 0.13,
                              [[device("MP", 3, "IN", "OUT")]], "VDD", {"OUT": "right"})

# NMOS on the VSS rail, PMOS mirrored under the VDD rail
tn = draw.place(top, nmos, 0, -nports["ring"].bottom)
n = draw.moved_ports(tn, nports)
gap = 6.0
tp = draw.place(top, pmos, 0, n["ring"].top + gap + pports["ring"].top, mirror=True)
p = draw.moved_ports(tp, pports)

# Mirror row: MD between the halves of MA in one diffusion, ME apart
mirror, mports = draw.mos_group(layout, "probe_m", "nmos", 0.13,
                                [[device("MA", 2, "IN", "OUT"), device("MD", 2, "NB", "NB"),
                                  device("MA", 2, "IN", "OUT")],
                                 [device("ME", 1, "NB", "OUT", finger=0.5)]],
                                "VSS", {"OUT": "right"})
tm = draw.place(top, mirror, n["ring"].right + 3.0 - mports["ring"].left, -mports["ring"].bottom)
m = draw.moved_ports(tm, mports)

resistor = draw.resistor(top, 0.5, 2.0, 0, m["ring"].right + 4.0, m["ring"].top + 1.5)
cap = draw.capacitor(top, 10.0, 10.0, resistor["box"].right + 6.0, 2.0)

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

width = cap["bottom"].right + 3.0
draw.rect(top, "Metal1", -2.0, -3.0, width, 0.5)
draw.rect(top, "Metal2", -2.0, -3.0, width, -0.5)
draw.via_grid(top, "Via1", db.DBox(-2.0, -3.0, width, -0.5))
vdd_y = p["ring"].top
draw.rect(top, "Metal1", -2.0, vdd_y - 0.5, width, vdd_y + 3.0)
draw.rect(top, "Metal2", -2.0, vdd_y + 0.5, width, vdd_y + 3.0)
draw.via_grid(top, "Via1", db.DBox(-2.0, vdd_y + 0.5, width, vdd_y + 3.0))

# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

# IN to both gates and the lower head
gn = n["gate"]["IN"][0]
gp = p["gate"]["IN"][0]
y_in = (n["ring"].top + p["ring"].bottom) / 2.0
draw.rect(top, "Metal2", gn.left, gn.bottom, gn.right, y_in + 0.3)
draw.rect(top, "Metal2", gp.left, y_in - 0.3, gp.right, gp.top)
draw.rect(top, "Metal2", -2.0, y_in - 0.3, resistor["heads"][0].right, y_in + 0.3)
head = resistor["heads"][0]
draw.rect(top, "Metal1", head.left, y_in - 0.3, head.right, head.top)
draw.via_stack(top, head.center().x, y_in, "Metal1", "Metal2")
draw.pin(top, "Metal2", db.DBox(-2.0, y_in - 0.3, -1.0, y_in + 0.3), "IN")

# OUT to both drains, the upper head and the bottom plate
dn = n["drain"]["OUT"]
dp = p["drain"]["OUT"]
x_out = dn.right - 0.5
draw.via_stack(top, x_out, dn.center().y, "Metal2", "Metal4")
draw.via_stack(top, x_out, dp.center().y, "Metal2", "Metal4")
draw.rect(top, "Metal4", x_out - 0.35, dn.center().y, x_out + 0.35, dp.center().y)
head = resistor["heads"][1]
y_top = head.center().y + 1.0
draw.rect(top, "Metal1", head.left, head.bottom, head.right, y_top + 0.31)
draw.via_stack(top, head.center().x, y_top, "Metal1", "Metal4")
draw.rect(top, "Metal4", x_out - 0.35, y_top - 0.35, cap["bottom"].left + 1.0, y_top + 0.35)
plate = cap["bottom"]
draw.rect(top, "Metal5", plate.left - 1.5, y_top - 0.6, plate.left, y_top + 0.6)
draw.via_stack(top, plate.left - 0.8, y_top, "Metal4", "Metal5")
draw.pin(top, "Metal4", db.DBox(x_out - 0.35, y_top - 0.35, x_out + 0.35, y_top + 0.35), "OUT")

# TOP on a narrow tab that crosses the edge of the MIM
plate = cap["top"]
xt = plate.center().x
draw.rect(top, "TopMetal1", xt - 1.0, plate.top - 0.5, xt + 1.0, cap["bottom"].top + 3.5)
draw.via_stack(top, xt, cap["bottom"].top + 2.5, "Metal4", "TopMetal1", 3, 3)
draw.pin(top, "Metal4", db.DBox(xt - 0.5, cap["bottom"].top + 2.0, xt + 0.5, cap["bottom"].top + 3.0), "TOP")

# NB from the diode to the gate of ME
exits = m["gate"]["NB"]
y_nb = exits[0].top - 0.4
for box in exits:
    draw.via_stack(top, box.center().x, y_nb, "Metal2", "Metal3")
draw.rect(top, "Metal3", exits[0].center().x, y_nb - 0.3, exits[-1].center().x, y_nb + 0.3)
draw.pin(top, "Metal3", db.DBox(exits[0].center().x - 0.3, y_nb - 0.3, exits[0].center().x + 0.3, y_nb + 0.3), "NB")

# IN and OUT of the mirror row
for box in m["gate"]["IN"]:
    draw.rect(top, "Metal2", box.left, box.bottom, box.right, y_in + 0.3)
draw.rect(top, "Metal2", m["gate"]["IN"][0].left, y_in - 0.3, m["gate"]["IN"][-1].right, y_in + 0.3)
dm = m["drain"]["OUT"]
x_out2 = dm.right - 0.5
draw.via_stack(top, x_out2, dm.center().y, "Metal2", "Metal4")
draw.rect(top, "Metal4", x_out2 - 0.35, dm.center().y, x_out2 + 0.35, y_top)

# Supply pins
draw.pin(top, "Metal2", db.DBox(-2.0, -3.0, 0.0, -0.5), "VSS")
draw.pin(top, "Metal2", db.DBox(-2.0, vdd_y + 0.5, 0.0, vdd_y + 3.0), "VDD")

layout.write(output)
