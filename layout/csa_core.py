# CSA core layout: klayout -zz -r layout/csa_core.py (KLAYOUT_PATH set to the kit's klayout folder)
import math
import os

import pya

CF_UNITS = 4
CPZ_UNITS = 78
RX_UNITS = 20

# the Cpz trim, 7 by 5.4 um
TRIM_LENGTH = 5.4

OUT = "build/gds/csa_core.gds"

MIM_PITCH = 9.0
ROW_PITCH = 2.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# cut size, space, space in arrays over 3 x 3, and the margin kept inside the metal box
CUT_RULES = {
    "Cont": (0.16, 0.18, 0.2, 0.07),
    "Via1": (0.19, 0.22, 0.29, 0.06), "Via2": (0.19, 0.22, 0.29, 0.06),
    "Via3": (0.19, 0.22, 0.29, 0.06), "Via4": (0.19, 0.22, 0.29, 0.06),
    "TopVia1": (0.42, 0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 1.06, 0.5),
}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("csa_core")
library = pya.Library.library_by_name("SG13_dev")


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(name, x1, y1, x2, y2, margin=None):
    size, space, array_space, default_margin = CUT_RULES[name]
    margin = default_margin if margin is None else margin
    width = x2 - x1 - 2 * margin
    height = y2 - y1 - 2 * margin
    columns = max(1, int((width + space) // (size + space)))
    rows = max(1, int((height + space) // (size + space)))
    if columns > 3 and rows > 3:
        space = array_space
        columns = max(1, int((width + space) // (size + space)))
        rows = max(1, int((height + space) // (size + space)))
    start_x = (x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2
    start_y = (y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = round(start_x + i * (size + space), 3)
            y = round(start_y + j * (size + space), 3)
            rect(name, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, bottom, upper):
    low, high = METALS.index(bottom), METALS.index(upper)
    for index in range(low, high + 1):
        rect(METALS[index], x1, y1, x2, y2)
    for index in range(low, high):
        cuts(CUTS[index], x1, y1, x2, y2)


def label(net, name, x, y):
    number, _ = LAYERS[name]
    pin = layout.layer(number, 2)
    top.shapes(pin).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(pin).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))


def place(pcell, params, x, y, rotation=0):
    # PCells are built one at a time, with every parameter as a string
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))
    return cell


def tap_row(x1, y1, x2, y2, well):
    rect("Activ", x1, y1, x2, y2)
    if not well:
        rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    cuts("Cont", x1, y1, x2, y2)
    rect("Metal1", x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)


# MIM array: Cf in the middle, Cpz around it, a ring of dummies outside

def mim_plan(cf_units, cpz_units):
    units = cf_units + cpz_units + 1
    columns = math.ceil(math.sqrt(units))
    rows = math.ceil(units / columns)
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    spots = sorted(((r, c) for r in range(rows) for c in range(columns)),
                   key=lambda s: (round(math.hypot(s[0] - centre[0], s[1] - centre[1]), 6), s))
    # take each spot with its mirror through the centre, so every group keeps the common centroid
    order = []
    for spot in spots:
        if spot in order:
            continue
        order.append(spot)
        mirror = (rows - 1 - spot[0], columns - 1 - spot[1])
        if mirror not in order:
            order.append(mirror)
    plan = {}
    for index, (r, c) in enumerate(order):
        kind = "cf" if index < cf_units else "cpz" if index < units - 1 else "trim" if index < units else "dummy"
        plan[(r + 1, c + 1)] = kind
    for r in range(rows + 2):
        for c in range(columns + 2):
            plan.setdefault((r, c), "dummy")
    return plan, rows + 2, columns + 2


plan, mim_rows, mim_columns = mim_plan(CF_UNITS, CPZ_UNITS)
P = MIM_PITCH
for (r, c) in plan:
    length = TRIM_LENGTH if plan[(r, c)] == "trim" else 7.0
    place("cmim", {"w": "7u", "l": "%gu" % length}, c * P, r * P)

bottom_net = {"cf": "IN", "cpz": "PZOUT", "trim": "PZOUT", "dummy": "VSS"}
top_net = {"cf": "CSAOUT", "cpz": "CSAOUT", "trim": "CSAOUT", "dummy": "VSS"}
for (r, c), kind in plan.items():
    for (r2, c2) in ((r, c + 1), (r + 1, c)):
        other = plan.get((r2, c2))
        if other is None:
            continue
        # the trim's plates stop short of the bridge to the unit above it
        if kind == "trim" and r2 != r:
            continue
        if r2 == r:
            top_box = (c * P + 6.0, r * P + 2.0, c2 * P + 1.0, r * P + 5.0)
            bottom_box = (c * P + 7.0, r * P + 2.0, c2 * P, r * P + 5.0)
            gap = (c * P + 7.0, r * P + 2.0, c2 * P, r * P + 5.0)
        else:
            top_box = (c * P + 2.0, r * P + 6.0, c * P + 5.0, r2 * P + 1.0)
            bottom_box = (c * P + 2.0, r * P + 7.0, c * P + 5.0, r2 * P)
            gap = (c * P + 2.0, r * P + 7.0, c * P + 5.0, r2 * P)
        if top_net[kind] == top_net[other]:
            rect("TopMetal1", *top_box)
        if bottom_net[kind] == bottom_net[other]:
            rect("Metal5", *bottom_box)
        # dummies are shorted plate to plate outside the MIM
        if kind == "dummy" and other == "dummy":
            cuts("TopVia1", *gap, margin=0.5)

# IN leaves the lowest Cf unit on Metal4 down the column gap to its left
in_row, in_column = min(s for s, k in plan.items() if k == "cf")
in_x = in_column * P - 1.0
cuts("Via4", in_column * P - 0.5, in_row * P - 0.5, in_column * P + 3.0, in_row * P - 0.1, margin=0.005)
rect("Metal4", in_x - 0.15, in_row * P - 0.5, in_column * P + 3.0, in_row * P - 0.1)

# PZOUT leaves the last Cpz unit of the first inner row down the gap to its right
pz_row = 1
pz_column = max(c for (r, c), k in plan.items() if r == pz_row and k == "cpz")
pz_x = pz_column * P + 8.0
cuts("Via4", pz_column * P + 4.0, pz_row * P - 0.5, pz_column * P + 7.5, pz_row * P - 0.1, margin=0.005)
rect("Metal4", pz_column * P + 4.0, pz_row * P - 0.5, pz_x + 0.15, pz_row * P - 0.1)

# CSAOUT leaves on TopMetal2 from a Cf or Cpz bridge of the first inner row
out_column = min(c for (r, c), k in plan.items()
                 if r == 1 and k != "dummy" and plan.get((1, c + 1), "dummy") != "dummy")
out_x = out_column * P + 8.0
cuts("TopVia2", out_x - 0.45, P + 3.05, out_x + 0.45, P + 3.95, margin=0.0)
rect("TopMetal2", out_x - 1.5, -3.0, out_x + 1.5, P + 4.5)
label("CSAOUT", "TopMetal2", out_x, -2.0)

# Rails below the array
VSS_RAIL = (-3.0, -4.0, 150.0, -2.0)
PZ_RAIL = (pz_x - 0.5, -8.0, 132.0, -6.0)
rect("Metal3", *VSS_RAIL)
rect("Metal3", *PZ_RAIL)
label("VSS", "Metal3", 2.0, -3.0)
label("PZOUT", "Metal3", 100.0, -7.0)

# dummy ring to VSS from its lowest row
for column in (1, mim_columns - 2):
    x = column * P
    cuts("Via4", x + 0.5, -0.5, x + 6.5, -0.1, margin=0.005)
    rect("Metal4", x + 0.4, -4.0, x + 6.6, -0.1)
    cuts("Via3", x + 0.4, -4.0, x + 6.6, -2.0)

rect("Metal4", pz_x - 0.15, -8.0, pz_x + 0.15, pz_row * P - 0.1)
rect("Metal4", pz_x - 0.5, -8.0, pz_x + 0.5, -6.0)
cuts("Via3", pz_x - 0.5, -8.0, pz_x + 0.5, -6.0)

# PZOUT shunt beside the array, top plate on PZOUT
shunt_x, shunt_y = mim_columns * P + 4.0, 10.0
place("cmim", {"w": "36u", "l": "36u"}, shunt_x, shunt_y)
rect("TopMetal1", 125.0, 5.0, 131.0, shunt_y + 1.0)
rect("Metal5", 125.0, 5.0, 131.0, 8.0)
cuts("TopVia1", 125.0, 5.0, 131.0, 8.0)
cuts("Via4", 125.0, 5.0, 131.0, 8.0)
rect("Metal4", 125.0, 5.0, 131.0, 8.0)
rect("Metal4", 127.5, -8.0, 128.5, 8.0)
cuts("Via3", 127.5, -8.0, 128.5, -6.0)
rect("Metal5", 140.0, 3.0, 146.0, shunt_y)
cuts("Via4", 140.0, 3.0, 146.0, 5.0)
rect("Metal4", 140.0, -4.0, 146.0, 5.0)
cuts("Via3", 140.0, -4.0, 146.0, -2.0)

# M1: one device of 60 fingers with a dummy finger at each end sharing its outer source
m1_x, m1_y = 2.0, -36.0
FINGER = 0.98
place("nmos", {"w": "1200u", "l": "0.6u", "ng": "60"}, m1_x, m1_y)
for offset in (-FINGER, 60 * FINGER):
    place("nmos", {"w": "20u", "l": "0.6u", "ng": "1"}, m1_x + offset, m1_y)

# Only the source strips are widened for Via1. The drains keep the PCell's narrow strips, which holds
# down the D1 to IN coupling.
strips = {k: m1_x + 0.15 + k * FINGER for k in range(-1, 62)}
for k, centre in strips.items():
    if k % 2 == 0 or k in (-1, 61):
        rect("Metal1", centre - 0.15, m1_y, centre + 0.15, m1_y + 20.0)

# sources and the dummies' outer strips on three Metal2 bands
bands = [(1.0, 3.0), (9.0, 11.0), (17.0, 19.0)]
for low, high in bands:
    rect("Metal2", m1_x - 2.4, m1_y + low, strips[61] + 0.4, m1_y + high)
    for k, centre in strips.items():
        if k % 2 == 0 or k in (-1, 61):
            cuts("Via1", centre - 0.15, m1_y + low, centre + 0.15, m1_y + high, margin=0.05)

# drains up to D1
for k in range(1, 60, 2):
    rect("Metal1", strips[k] - 0.08, m1_y + 20.0, strips[k] + 0.08, m1_y + 21.7)
rect("Metal1", strips[1] - 0.15, m1_y + 20.9, strips[59] + 0.15, m1_y + 21.7)
label("D1", "Metal1", strips[31], m1_y + 21.3)

# gate bar under the fingers
gate_left, gate_right = m1_x + 0.34, m1_x + 59 * FINGER + 0.94
rect("GatPoly", gate_left, m1_y - 0.78, gate_right, m1_y - 0.1)
cuts("Cont", gate_left, m1_y - 0.62, gate_right, m1_y - 0.3, margin=0.08)
rect("Metal1", gate_left, m1_y - 0.66, gate_right, m1_y - 0.26)

# dummy gates to VSS through a poly tail and the lower tap row
for poly_x in (m1_x - FINGER + 0.34, m1_x + 60 * FINGER + 0.34):
    rect("GatPoly", poly_x, m1_y - 1.2, poly_x + 0.6, m1_y)
    rect("Cont", poly_x + 0.22, m1_y - 1.0, poly_x + 0.38, m1_y - 0.84)
    rect("Metal1", poly_x + 0.17, m1_y - 1.8, poly_x + 0.43, m1_y - 0.79)
for k in (-1, 61):
    rect("Metal1", strips[k] - 0.15, m1_y - 1.8, strips[k] + 0.15, m1_y)

# tap rows above and below, joined on Metal2 at the left
tap_left, tap_right = m1_x - 2.4, m1_x + 61.5
tap_row(tap_left, m1_y - 2.4, tap_right, m1_y - 1.8, well=False)
tap_row(tap_left, m1_y + 22.4, tap_right, m1_y + 23.0, well=False)
rect("Metal2", m1_x - 2.4, m1_y - 2.45, m1_x - 1.6, -2.0)
cuts("Via1", m1_x - 2.4, m1_y - 2.45, m1_x - 1.6, m1_y - 1.75)
cuts("Via1", m1_x - 2.4, m1_y + 22.35, m1_x - 1.6, m1_y + 23.05)
cuts("Via2", m1_x - 2.4, -4.0, m1_x - 1.6, -2.0)

# IN from the Cf array straight down onto the gate bar
stack(in_x - 0.5, m1_y - 0.66, in_x + 0.5, m1_y - 0.26, "Metal1", "Metal4")
rect("Metal4", in_x - 0.15, m1_y - 0.66, in_x + 0.15, in_row * P - 0.1)
label("IN", "Metal4", in_x, -5.0)


# Rf and Rx mirror rows: dummy, Rx x 10, Rf, Rx x 10, dummy

def mirror_row(pcell, width, length, x0, y0, supply_top, supply_bus, drain_bus, gate_bus):
    units = RX_UNITS + 3
    centre = units // 2
    strip = (-width / 2 - 0.15, -width / 2 + 0.15)
    gate_y = y0 + 0.34 + length / 2
    low_contact, high_contact = y0 + 0.15, y0 + length + 0.53
    supply_contact, drain_contact = (high_contact, low_contact) if supply_top else (low_contact, high_contact)
    inward = -0.15 if supply_top else 0.15
    drain_end = drain_bus[0] if supply_top else drain_bus[1]
    drains = {}
    for k in range(units):
        x = x0 + k * ROW_PITCH
        place(pcell, {"w": "%gu" % width, "l": "%gu" % length, "ng": "1"}, x, y0, rotation=1)
        rect("GatPoly", x, gate_y - 0.25, x + 0.62, gate_y + 0.25)
        rect("Cont", x + 0.32, gate_y - 0.08, x + 0.48, gate_y + 0.08)
        rect("Metal1", x + 0.22, gate_y - 0.18, x + 0.58, gate_y + 0.18)
        rect("Metal1", x + strip[0], supply_contact + inward, x + strip[1], supply_bus)
        if k in (0, units - 1):
            rect("Metal1", x + strip[0], drain_contact - 0.15, x + 0.58, drain_contact + 0.15)
            rect("Metal1", x + 0.22, drain_contact - inward, x + 0.58, supply_bus)
            continue
        cuts("Via1", x + 0.22, gate_y - 0.18, x + 0.58, gate_y + 0.18, margin=0.0)
        rect("Metal1", x + strip[0], drain_contact - inward, x + strip[1], drain_end)
        if k != centre:
            cuts("Via1", x + strip[0], drain_bus[0], x + strip[1], drain_bus[1], margin=0.05)
        drains[k] = x
    rect("Metal2", x0 - 3.0, gate_y - 0.2, x0 + (units - 1) * ROW_PITCH + 0.6, gate_y + 0.2)
    rect("Metal2", x0 + strip[0], drain_bus[0], x0 + (units - 1) * ROW_PITCH + 0.6, drain_bus[1])
    label(gate_bus, "Metal2", x0 - 2.5, gate_y)
    return x0 + centre * ROW_PITCH


row_x = 70.0
p_y, n_y = -20.0, -35.1
p_length, n_length = 5.0, 10.0
row_right = row_x + (RX_UNITS + 2) * ROW_PITCH

rf_x = mirror_row("pmos", 0.6, p_length, row_x, p_y, True, p_y + 6.5, (p_y - 1.0, p_y - 0.5), "MIRP")
mirror_row("nmos", 0.3, n_length, row_x, n_y, False, n_y - 0.9, (n_y + 11.3, n_y + 11.8), "MIRN")

# VDD tap row in the pMOS well
tap_row(row_x - 1.5, p_y + 6.4, row_right + 1.5, p_y + 7.0, well=True)
rect("NWell", row_x - 2.1, p_y - 1.5, row_right + 1.9, p_y + 7.4)
label("VDD", "Metal1", row_x, p_y + 6.7)

# VSS tap row under the nMOS row, joined to the M1 lower tap row
tap_row(63.0, n_y - 1.4, row_right + 13.0, n_y - 0.8, well=False)
rect("Metal1", 63.0, m1_y - 2.45, 64.0, n_y - 0.75)
rect("Metal1", tap_right, m1_y - 2.45, 64.0, m1_y - 1.75)

# Rf drains: one IN line between the rows, then Metal3 across to the IN drop
rect("Metal1", rf_x - 0.45, n_y + n_length + 0.38, rf_x, p_y + 0.3)
stack(rf_x - 0.45, -22.6, rf_x, -21.7, "Metal1", "Metal3")
rect("Metal3", in_x - 0.5, -22.6, rf_x, -21.7)
cuts("Via3", in_x - 0.5, -22.6, in_x + 0.5, -21.7)
rect("Metal4", in_x - 0.5, -22.6, in_x + 0.5, -21.7)

# Rx cascode beside the rows: drain PZOUT above, source RXSINKD below
cas_x, cas_y = row_right + 9.0, -23.0
place("nmos", {"w": "4u", "l": "1u", "ng": "1"}, cas_x, cas_y, rotation=1)
rect("Metal1", cas_x - 4.0, cas_y, cas_x, cas_y + 0.3)
rect("Metal1", cas_x - 4.0, cas_y + 1.38, cas_x, cas_y + 1.68)
rect("Metal1", cas_x - 3.0, n_y + 11.3, cas_x - 2.4, cas_y + 0.3)
rect("Metal1", cas_x - 3.0, cas_y + 1.38, cas_x - 2.4, p_y - 0.5)
cuts("Via1", cas_x - 3.0, n_y + 11.3, cas_x - 2.4, n_y + 11.8, margin=0.05)
cuts("Via1", cas_x - 3.0, p_y - 1.0, cas_x - 2.4, p_y - 0.5, margin=0.05)
rect("Metal2", row_right, n_y + 11.3, cas_x - 2.4, n_y + 11.8)
rect("Metal2", row_right, p_y - 1.0, cas_x - 2.4, p_y - 0.5)
cas_gate = cas_y + 0.84
rect("GatPoly", cas_x, cas_gate - 0.25, cas_x + 0.62, cas_gate + 0.25)
rect("Cont", cas_x + 0.32, cas_gate - 0.08, cas_x + 0.48, cas_gate + 0.08)
rect("Metal1", cas_x + 0.22, cas_gate - 0.18, cas_x + 0.58, cas_gate + 0.18)
cuts("Via1", cas_x + 0.22, cas_gate - 0.18, cas_x + 0.58, cas_gate + 0.18, margin=0.0)
rect("Metal2", cas_x + 0.22, cas_gate - 0.2, cas_x + 2.5, cas_gate + 0.2)
label("CASN", "Metal2", cas_x + 2.0, cas_gate)

# PZOUT from the rail down to the pMOS drain bus
pz_drop = row_right + 3.0
stack(pz_drop - 0.4, p_y - 1.0, pz_drop + 0.4, p_y - 0.5, "Metal2", "Metal4")
rect("Metal4", pz_drop - 0.4, p_y - 1.0, pz_drop + 0.4, -6.0)
cuts("Via3", pz_drop - 0.4, -8.0, pz_drop + 0.4, -6.0)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
