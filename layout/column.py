# Drawn column of sram32x8
import os
import sys

import klayout.db as db

# Set pitch and heights (um)
P = 3.6
XC = P / 2
H = 2.32
HP = 6.0

# Place vertical tracks about the column axis, RBL and RBLB on Metal5
M4 = {"WBL": -1.575, "RBL": -1.125, "VDDP": -0.675, "WWL": -0.225,
      "VSS": 0.225, "VDD": 0.675, "RBLB": 1.125, "WBLB": 1.575}

# Reuse tracks below the blocks for the foot pins and SAE
SON_TRACK = M4["WBL"]
SOP_TRACK = M4["WBLB"]
SAE_TRACK = M4["VDD"]
D_TRACK = M4["WWL"]

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "nwell": (31, 0), "boundary": (189, 4),
}
PINS = {"m3": (30, 2, 25), "m4": (50, 2, 25)}

layout = db.Layout()
layout.dbu = 0.001
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, width, height=None):
    height = width if height is None else height
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def region(cell, layer, region_shapes):
    cell.shapes(index[layer]).insert(region_shapes)


def rect(x1, y1, x2, y2):
    return db.Region(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def cont(cell, x, y):
    square(cell, "cont", x, y, 0.16)


def via(cell, level, x, y):
    square(cell, f"via{level}", x, y, 0.19)


def stack(cell, x, y, top):
    """Vias from Metal1 up to metal `top` at one point, with pads between."""
    for level in range(1, top):
        via(cell, level, x, y)
    square(cell, "m1", x, y, 0.3)
    if top > 2:
        square(cell, "m2", x, y, 0.38)
    if top > 3:
        square(cell, "m3", x, y, 0.38)


def read_tap(cell, x, y):
    """Metal4 pad and via from a read bitline's Metal3 up to its Metal5 line."""
    box(cell, "m4", x - 0.1, y - 0.36, x + 0.1, y + 0.36)
    via(cell, 4, x, y)


def label(cell, metal, x, y, text, width=0.2, height=0.2):
    layer, pin, txt = PINS[metal]
    pin_layer = layout.layer(layer, pin)
    text_layer = layout.layer(layer, txt)
    cell.shapes(pin_layer).insert(db.Box(nm(x - width / 2), nm(y - height / 2), nm(x + width / 2), nm(y + height / 2)))
    cell.shapes(pin_layer).insert(db.Text(text, db.Trans(nm(x), nm(y))))
    cell.shapes(text_layer).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def place(parent, child, x, y, mirror_y=False, mirror_x=False):
    if mirror_y and mirror_x:
        trans = db.Trans(db.Trans.R180, nm(x), nm(y))
    elif mirror_y:
        trans = db.Trans(db.Trans.M0, nm(x), nm(y))
    elif mirror_x:
        trans = db.Trans(db.Trans.M90, nm(x), nm(y))
    else:
        trans = db.Trans(nm(x), nm(y))
    parent.insert(db.CellInstArray(child.cell_index(), trans))


def strip(cell, x0, y0, width, items, endcap="y"):
    """Horizontal diffusion of one width with vertical gates, and Metal1 on its contacts.

    items, left to right: "c" a contacted source or drain, ("g", L) a gate, "u" an
    uncontacted node at contacted pitch, ("w", dx) extra diffusion length.
    Returns the centres of the contacts."""
    x = x0
    contact_x = []
    previous = None
    for item in items:
        if item == "u":
            x += 0.38
            previous = "u"
        elif item[0] == "w":
            x += item[1]
        elif item == "c":
            x += 0.07 if previous is None else 0.11
            contact_x.append(x + 0.08)
            x += 0.16
            previous = "c"
        else:
            x += {"c": 0.11, "u": 0.0}.get(previous, 0.18) + item[1]
            previous = "g"
    box(cell, "activ", x0, y0, x + 0.07, y0 + width)
    rows = max(1, int((width - 0.14 + 0.18) / 0.34 + 1e-6))
    span = (rows - 1) * 0.34
    for cx in contact_x:
        for k in range(rows):
            cont(cell, cx, y0 + width / 2 + (k - (rows - 1) / 2) * 0.34)
        ends = (0.13, 0.08) if endcap == "x" else (0.08, 0.13)
        box(cell, "m1", cx - ends[0], y0 + width / 2 - span / 2 - ends[1], cx + ends[0], y0 + width / 2 + span / 2 + ends[1])
    return contact_x


def bitcell(name, strap_right):
    cell = layout.create_cell(name)
    c = XC

    # Draw pull-down row (LBL PG1 q PD1 VSS PD2 qb PG2 LBLB)
    # The 0.15 um access and pull-up devices sit in notches of 0.3 um diffusion, which
    # leaves room for the contacts; gates keep 0.07 um from the notch corners.
    activ = rect(c - 1.35, 0.58, c + 1.35, 0.88)
    for gx in (c - 0.915, c + 0.915):
        activ -= rect(gx - 0.135, 0.73, gx + 0.135, 0.88)
    region(cell, "activ", activ)
    for cx in (c - 1.20, c - 0.63, c, c + 0.63, c + 1.20):
        cont(cell, cx, 0.73)

    # Draw pull-up row (q PU1 VDD PU2 qb)
    activ = rect(c - 0.895, 1.80, c + 0.895, 2.10)
    for gx in (c - 0.375, c + 0.375):
        activ -= rect(gx - 0.22, 1.95, gx + 0.22, 2.10)
    region(cell, "activ", activ)
    for cx in (c - 0.745, c, c + 0.745):
        cont(cell, cx, 1.95)

    # Draw access gates and wordline
    for gx in (c - 0.915, c + 0.915):
        box(cell, "poly", gx - 0.065, 0.09, gx + 0.065, 1.06)
    box(cell, "poly", -0.15, 0.09, P + 0.15, 0.22)

    # Draw inverter gates and their pads
    for sign in (-1, 1):
        gx = c + sign * 0.375
        box(cell, "poly", gx - 0.065, 0.40, gx + 0.065, 1.73)
        box(cell, "poly", gx - 0.15, 1.62, gx + 0.15, 2.22)
    box(cell, "poly", c + 0.075, 0.95, c + 0.44, 1.25)
    box(cell, "poly", c - 0.44, 1.43, c - 0.075, 1.73)
    cont(cell, c + 0.225, 1.10)
    cont(cell, c - 0.225, 1.58)

    # Cross-couple in Metal1
    box(cell, "m1", c - 0.875, 0.60, c - 0.55, 2.03)
    box(cell, "m1", c - 0.875, 1.02, c + 0.355, 1.18)
    box(cell, "m1", c + 0.55, 0.60, c + 0.875, 2.03)
    box(cell, "m1", c - 0.355, 1.50, c + 0.875, 1.66)

    # Tie ground to its track
    box(cell, "m1", c - 0.13, 0.105, c + 0.13, 0.81)
    box(cell, "m1", c - 0.82, 0.105, c + 0.13, 0.315)
    via(cell, 1, c - 0.675, 0.21)

    # Tie supply and well in the shared gap
    box(cell, "m1", c - 0.13, 1.87, c + 0.13, H)
    box(cell, "m1", c - 0.13, H - 0.105, P + 0.13, H + 0.105)
    via(cell, 1, c + 0.675, H)
    box(cell, "activ", P - 0.15, H - 0.21, P + 0.15, H + 0.21)
    cont(cell, P, H)

    # Contact local bitlines
    for sign in (-1, 1):
        cx = c + sign * 1.20
        box(cell, "m1", cx + sign * 0.15, 0.57, cx - sign * 0.14, 0.89)
        via(cell, 1, cx, 0.73)

    # Draw well and implant
    box(cell, "nwell", c - 1.205, 1.49, P + 0.39, H)
    box(cell, "psd", c - 1.075, 1.50, c + 1.075, H)

    # Run tracks through the cell
    for x in (c - 1.20, c + 1.20, c - 0.675, c + 0.675):
        box(cell, "m2", x - 0.1, 0, x + 0.1, H)
    box(cell, "m3", -0.15, 0.14, P + 0.15, 0.34)

    # Strap wordline at one edge
    x = P if strap_right else 0.0
    box(cell, "poly", x - 0.15, 0.09, x + 0.15, 0.39)
    cont(cell, x, 0.24)
    box(cell, "m1", x - 0.15, 0.09, x + 0.15, 0.39)
    via(cell, 1, x, 0.24)
    box(cell, "m2", x - 0.1, 0.095, x + 0.1, 0.815)
    via(cell, 2, x, 0.24)
    return cell


def block_periph():
    cell = layout.create_cell("block_periph")
    c = XC
    gate = ("g", 0.13)
    five = ["c", gate, "c", gate, "c"]

    # Tie substrate to VSS
    box(cell, "activ", c - 1.3, 0.30, c + 1.3, 0.60)
    box(cell, "psd", c - 1.33, 0.27, c + 1.33, 0.63)
    for cx in (c - 1.1, c - 0.5, c + 0.225, c + 0.8):
        cont(cell, cx, 0.45)
    box(cell, "m1", c - 1.23, 0.37, c + 1.23, 0.53)
    stack(cell, c + M4["VSS"], 0.45, 4)

    # Draw read buffers (RBL RD2 RWLB RD1 RBLB)
    xs = strip(cell, c - 0.66, 0.95, 0.3, five)
    for cx in xs:
        square(cell, "m1", cx, 1.10, 0.3)
        via(cell, 1, cx, 1.10)
        box(cell, "m2", cx - 0.1, 0.955, cx + 0.1, 1.675)
        via(cell, 2, cx, 1.10)
    for sign, net in ((-1, "RBL"), (1, "RBLB")):
        x = c + sign * 0.51
        box(cell, "m3", x - sign * 0.145, 1.0, c + M4[net] + sign * 0.145, 1.2)
        via(cell, 3, c + M4[net], 1.10)
        read_tap(cell, c + M4[net], 1.10)
    box(cell, "m3", c - 0.1, 0.955, c + 0.1, 3.90)

    # Share pair gates with the pull-ups
    for gx in (c - 0.255, c + 0.255):
        box(cell, "poly", gx - 0.065, 0.77, gx + 0.065, 2.79)
    box(cell, "poly", c - 0.005, 1.41, c + 0.32, 1.71)
    box(cell, "poly", c - 0.32, 1.89, c + 0.005, 2.19)
    cont(cell, c + 0.145, 1.56)
    cont(cell, c - 0.145, 2.04)

    # Draw pull-ups (LBL P2 cs P3 LBLB)
    strip(cell, c - 0.66, 2.31, 0.3, five, endcap="x")
    box(cell, "m1", c - 0.615, 1.43, c - 0.405, 2.41)
    box(cell, "m1", c - 0.59, 1.43, c + 0.225, 1.69)
    box(cell, "m1", c + 0.405, 1.91, c + 0.615, 2.41)
    box(cell, "m1", c - 0.225, 1.91, c + 0.59, 2.17)
    for sign in (-1, 1):
        x = c + sign * 0.51
        box(cell, "m1", x - 0.105, 2.315, x + 0.105, 2.605)
        via(cell, 1, x, 2.46)
        box(cell, "m2", x - sign * 0.145, 2.36, c + sign * 1.1, 2.56)
    box(cell, "m1", c - 0.13, 2.38, c + 0.13, 3.38)

    # Draw head switch halves (VDDP P1a cs P1b VDDP)
    strip(cell, c - 0.66, 3.15, 0.3, five)
    for gx in (c - 0.255, c + 0.255):
        box(cell, "poly", gx - 0.065, 2.97, gx + 0.065, 3.86)
    box(cell, "poly", c - 0.32, 3.73, c + 0.32, 3.86)
    box(cell, "poly", c - 0.32, 3.65, c + 0.32, 3.95)
    cont(cell, c, 3.80)
    box(cell, "m1", c - 0.22, 3.695, c + 0.22, 3.905)
    via(cell, 1, c, 3.80)
    box(cell, "m2", c - 0.36, 3.70, c + 0.36, 3.90)
    via(cell, 2, c, 3.80)

    # Stop RWLB short of both edges. The mirrored neighbour holds the other byte half, so
    # this line, WWL, PCHB, WEN and SAE must not join it; WL and BLK do.
    box(cell, "m3", 0.105, 3.70, P - 0.105, 3.90)

    # Feed head switch and well ties
    for sign in (-1, 1):
        x = c + sign * 0.51
        square(cell, "m1", x, 3.30, 0.3)
        via(cell, 1, x, 3.30)
        tie = c + sign * 1.02
        box(cell, "activ", tie - 0.15, 3.09, tie + 0.15, 3.51)
        cont(cell, tie, 3.30)
        box(cell, "m1", tie + sign * 0.13, 3.22, x, 3.38)
    box(cell, "m2", c - 0.61, 3.155, c + 0.61, 3.445)
    box(cell, "m3", c - 0.82, 3.14, c - 0.365, 3.46)
    via(cell, 2, c - 0.51, 3.30)
    via(cell, 3, c + M4["VDDP"], 3.30)
    box(cell, "nwell", c - 1.41, 2.00, c + 1.41, 3.76)
    box(cell, "psd", c - 0.84, 2.01, c + 0.84, 3.75)

    # Draw mask and write devices (LBL WR WBL MASK LBL)
    for sign in (-1, 1):
        x = c + sign * 1.0
        activ = rect(x - 0.3, 4.10, x + 0.3, 4.91) + rect(x - 0.075, 4.91, x + 0.075, 5.18) + rect(x - 0.15, 5.18, x + 0.15, 5.48)
        region(cell, "activ", activ)
        for y in (4.25, 4.76, 5.33):
            cont(cell, x, y)
        for y in (4.25, 5.33):
            box(cell, "m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
            via(cell, 1, x, y)
        box(cell, "m2", x - 0.1, 2.36, x + 0.1, 5.60)
        box(cell, "m2", x, 5.40, x + sign * 0.3, 5.60)
        box(cell, "m2", x + sign * 0.1, 5.40, x + sign * 0.3, HP)

        # take WBL to its track
        xw = c + sign * 1.575
        box(cell, "m1", x - sign * 0.08, 4.615, xw + sign * 0.105, 4.905)
        via(cell, 1, xw, 4.76)
        box(cell, "m2", xw - 0.1, 4.185, xw + 0.1, 4.905)
        via(cell, 2, xw, 4.40)
        box(cell, "m3", xw - 0.1, 4.12, xw + 0.1, 4.84)
        via(cell, 3, xw, 4.40)
    box(cell, "poly", c - 1.48, 4.44, c + 1.48, 4.57)
    box(cell, "poly", c - 1.255, 4.98, c + 1.255, 5.11)

    # Strap WWL and BLK
    xw = c + M4["WWL"]
    box(cell, "poly", xw - 0.15, 4.355, xw + 0.15, 4.655)
    cont(cell, xw, 4.505)
    stack(cell, xw, 4.505, 4)
    xb = c + 0.35
    box(cell, "poly", xb - 0.15, 4.895, xb + 0.15, 5.195)
    cont(cell, xb, 5.045)
    square(cell, "m1", xb, 5.045, 0.3)
    via(cell, 1, xb, 5.045)
    box(cell, "m2", xb - 0.1, 4.90, xb + 0.1, 5.62)
    via(cell, 2, xb, 5.475)
    box(cell, "m3", 0, 5.375, P, 5.575)
    return cell


def lblock(cells, periph):
    block = layout.create_cell("lblock")
    c = XC
    place(block, periph, 0, 0)
    for k in range(4):
        if k % 2 == 0:
            place(block, cells[0], 0, HP + k * H)
        else:
            place(block, cells[1], 0, HP + (k + 1) * H, mirror_y=True)

    # Strap cell supplies to Metal4
    for k in (1, 3):
        y = HP + k * H
        via(block, 2, c + M4["VDD"], y)
        box(block, "m3", c + M4["VDD"] - 0.1, y - 0.36, c + M4["VDD"] + 0.1, y + 0.36)
        via(block, 3, c + M4["VDD"], y)
        via(block, 2, c - 0.675, y)
        box(block, "m3", c - 0.82, y - 0.15, c + M4["VSS"] + 0.1, y + 0.15)
        via(block, 3, c + M4["VSS"], y)

    # Run Metal4 tracks; the read bitlines run on Metal5, away from their neighbours
    top = HP + 4 * H
    for net, x in M4.items():
        if net not in ("RBL", "RBLB"):
            box(block, "m4", c + x - 0.1, 0, c + x + 0.1, top)
    return block


HPC = 2.6


def precharge():
    cell = layout.create_cell("precharge")
    c = XC
    gate = ("g", 0.13)

    # Draw pull-ups and equaliser (RBL P1 VDDP P2 RBLB, RBL P3 RBLB)
    strip(cell, c - 0.66, 0.5, 0.6, ["c", gate, "c", gate, "c"])
    strip(cell, c - 0.405, 1.40, 0.3, ["c", gate, "c"])
    for gx in (c - 0.255, c + 0.255):
        box(cell, "poly", gx - 0.065, 0.22, gx + 0.065, 1.30)
    box(cell, "poly", c - 0.065, 1.17, c + 0.065, 1.88)
    box(cell, "poly", c - 0.32, 1.17, c + 0.32, 1.30)
    box(cell, "poly", c - 0.32, 0.22, c + 0.32, 0.35)
    box(cell, "poly", c - 0.32, 0.13, c + 0.32, 0.43)

    # Strap PCHB
    cont(cell, c, 0.28)
    square(cell, "m1", c, 0.28, 0.3)
    via(cell, 1, c, 0.28)
    box(cell, "m2", c - 0.36, 0.18, c + 0.36, 0.38)
    via(cell, 2, c, 0.28)
    box(cell, "m3", 0.105, 0.18, P - 0.105, 0.38)

    # Take read bitlines to their tracks
    for sign, net in ((-1, "RBL"), (1, "RBLB")):
        x = c + sign * 0.51
        xb = c + sign * 0.255
        box(cell, "m1", x - 0.08, 0.72, x + 0.08, 1.63)
        box(cell, "m1", x - 0.08, 1.40, xb, 1.70)
        square(cell, "m1", xb, 1.55, 0.3)
        via(cell, 1, xb, 1.55)
        box(cell, "m2", xb - 0.1, 1.405, xb + 0.1, 2.125)
        via(cell, 2, xb, 1.55)
        box(cell, "m3", xb - sign * 0.145, 1.45, c + M4[net] + sign * 0.145, 1.65)
        via(cell, 3, c + M4[net], 1.55)
        read_tap(cell, c + M4[net], 1.55)

    # Feed VDDP and well tie
    square(cell, "m1", c, 0.8, 0.3)
    via(cell, 1, c, 0.8)
    square(cell, "m2", c, 0.8, 0.38)
    via(cell, 2, c, 0.8)
    tie = c + 1.2
    box(cell, "activ", tie - 0.15, 0.59, tie + 0.15, 1.01)
    cont(cell, tie, 0.8)
    stack(cell, tie, 0.8, 3)
    box(cell, "m3", c + M4["VDDP"] - 0.145, 0.70, tie + 0.19, 0.90)
    via(cell, 3, c + M4["VDDP"], 0.8)
    box(cell, "nwell", 0, 0, P, HPC)
    box(cell, "psd", c - 0.84, 0.2, c + 0.84, 2.0)
    return cell


HWD = 7.0


def write_driver():
    cell = layout.create_cell("write_driver")
    c = XC
    gate = ("g", 0.13)

    # Draw NOR pull-downs (VSS NA2 WBL NA1 VSS NB1 WBLB NB2 VSS)
    wide = ("w", 0.255)
    strip(cell, c - 1.425, 0.55, 1.0, ["c", gate, "c", gate, wide, "c", wide, gate, "c", gate, "c"])
    for x in (c - 1.275, c, c + 1.275):
        box(cell, "m1", x - 0.08, 0.15, x + 0.08, 1.35)
    box(cell, "m1", c - 1.43, 0.15, c + 1.43, 0.31)
    stack(cell, c + M4["VSS"], 0.23, 4)

    # Draw series pull-ups (WBL PA2 pa PA1 VDDP, mirrored)
    strip(cell, c - 1.425, 2.17, 1.2, ["c", gate, "u", gate, "c"])
    strip(cell, c + 0.105, 2.17, 1.2, ["c", gate, "u", gate, "c"])
    for x in (c - 1.275, c + 1.275):
        box(cell, "m1", x - 0.105, 2.35, x + 0.105, 3.19)
        via(cell, 1, x, 2.77)
    box(cell, "m2", c - 1.42, 2.67, c + 1.42, 2.87)
    via(cell, 2, c + M4["VDDP"], 2.77)
    square(cell, "m3", c + M4["VDDP"], 2.77, 0.38)
    via(cell, 3, c + M4["VDDP"], 2.77)

    # Join outputs, take them to their tracks
    for sign, net in ((-1, "WBL"), (1, "WBLB")):
        xn = c + sign * 0.765
        xp = c + sign * 0.255
        xw = c + M4[net]
        box(cell, "m1", xn - 0.08, 0.80, xn + 0.08, 1.955)
        box(cell, "m1", xp - 0.08, 1.745, xp + 0.08, 3.19)
        box(cell, "m1", xw - sign * 0.105, 1.745, xp, 1.955)
        box(cell, "m1", xw - 0.105, 1.705, xw + 0.105, 1.995)
        via(cell, 1, xw, 1.85)
        box(cell, "m2", xw - 0.1, 1.49, xw + 0.1, 2.21)
        via(cell, 2, xw, 1.85)
        box(cell, "m3", xw - 0.1, 1.49, xw + 0.1, 2.21)
        via(cell, 3, xw, 1.85)

    # Run gates db, wenb and D
    box(cell, "poly", c - 1.085, 0.37, c - 0.955, 3.81)
    for gx in (c - 0.51, c + 0.51):
        box(cell, "poly", gx - 0.065, 0.37, gx + 0.065, 3.71)
    box(cell, "poly", c - 0.575, 3.58, c + 0.575, 3.71)
    box(cell, "poly", c + 0.955, 0.37, c + 1.085, 6.65)

    # Route db
    box(cell, "poly", c - 1.17, 3.51, c - 0.87, 3.81)
    cont(cell, c - 1.02, 3.66)
    square(cell, "m1", c - 1.02, 3.66, 0.3)
    via(cell, 1, c - 1.02, 3.66)
    box(cell, "m2", c - 1.165, 3.56, c + 1.42, 3.76)
    via(cell, 1, c + 1.275, 3.66)
    box(cell, "m1", c + 1.17, 3.51, c + 1.38, 3.81)
    box(cell, "m1", c + 1.195, 3.51, c + 1.355, 5.37)

    # Route wenb
    box(cell, "poly", c - 0.15, 3.495, c + 0.15, 3.795)
    cont(cell, c, 3.645)
    box(cell, "m1", c - 0.13, 3.565, c + 0.335, 3.725)
    box(cell, "m1", c + 0.175, 3.565, c + 0.335, 5.37)

    # Draw inverters (wenb WEN supply D db)
    strip(cell, c + 0.105, 4.07, 0.3, ["c", gate, "c", gate, "c"])
    strip(cell, c + 0.105, 4.99, 0.6, ["c", gate, "c", gate, "c"])
    box(cell, "poly", c + 0.445, 3.89, c + 0.575, 6.10)
    stack(cell, c + 0.765, 4.22, 3)
    box(cell, "m3", c + M4["VSS"] - 0.145, 4.12, c + 0.955, 4.32)
    via(cell, 3, c + M4["VSS"], 4.22)
    stack(cell, c + 0.765, 5.29, 3)
    box(cell, "m3", c + M4["VDDP"] - 0.145, 5.19, c + 0.955, 5.39)
    via(cell, 3, c + M4["VDDP"], 5.29)

    # Tie pull-up well
    tie = c + M4["VDDP"]
    box(cell, "activ", tie - 0.15, 5.08, tie + 0.15, 5.50)
    cont(cell, tie, 5.29)
    stack(cell, tie, 5.29, 3)

    # Strap WEN and D
    box(cell, "poly", c + 0.36, 5.80, c + 0.66, 6.10)
    cont(cell, c + 0.51, 5.95)
    square(cell, "m1", c + 0.51, 5.95, 0.3)
    via(cell, 1, c + 0.51, 5.95)
    box(cell, "m2", c + 0.15, 5.85, c + 0.87, 6.05)
    via(cell, 2, c + 0.51, 5.95)
    box(cell, "m3", 0.105, 5.85, P - 0.105, 6.05)
    box(cell, "poly", c + 0.87, 6.35, c + 1.17, 6.65)
    cont(cell, c + 1.02, 6.5)
    stack(cell, c + 1.02, 6.5, 3)
    box(cell, "m3", c + D_TRACK - 0.145, 6.40, c + 1.165, 6.60)
    via(cell, 3, c + D_TRACK, 6.5)

    # Draw well and implant
    box(cell, "nwell", 0, 1.86, P, 3.68)
    box(cell, "nwell", 0, 3.68, c - 0.205, 5.90)
    box(cell, "nwell", c - 0.205, 4.68, P, 5.90)
    box(cell, "psd", c - 1.605, 1.87, c + 1.605, 3.67)
    box(cell, "psd", c - 0.075, 4.69, c + 1.605, 5.89)
    return cell


SA_LIFT = 1.6
HSA = 7.6 + SA_LIFT


def sense_amp():
    cell = layout.create_cell("sense_amp")
    c = XC
    gate = ("g", 0.13)
    long_gate = ("g", 0.2)
    d = SA_LIFT

    # Strap SAE, both lines joined on Metal4
    for gx in (c - 0.255, c + 0.255):
        box(cell, "poly", gx - 0.065, 0.22, gx + 0.065, 1.18)
    box(cell, "poly", c - 0.32, 0.13, c + 0.32, 0.43)
    cont(cell, c, 0.28)
    square(cell, "m1", c, 0.28, 0.3)
    via(cell, 1, c, 0.28)
    box(cell, "m2", c - 0.36, 0.18, c + 0.36, 0.38)
    via(cell, 2, c, 0.28)
    box(cell, "m3", 0.105, 0.18, P - 0.105, 0.38)
    via(cell, 3, c + SAE_TRACK, 0.28)
    via(cell, 3, c + SAE_TRACK, d + 7.12)
    box(cell, "m4", c + SAE_TRACK - 0.1, 0.13, c + SAE_TRACK + 0.1, d + 7.27)

    # Draw tail and substrate tie
    strip(cell, c - 0.66, 0.5, 0.5, ["c", gate, "c", gate, "c"])
    for x in (c - 0.51, c + 0.51):
        square(cell, "m1", x, 0.75, 0.3)
        via(cell, 1, x, 0.75)
    tie = c - 1.2
    box(cell, "activ", tie - 0.15, 0.54, tie + 0.15, 0.96)
    box(cell, "psd", tie - 0.25, 0.49, tie + 0.25, 1.01)
    cont(cell, tie, 0.75)
    square(cell, "m1", tie, 0.75, 0.3)
    via(cell, 1, tie, 0.75)
    box(cell, "m2", tie - 0.145, 0.65, c + 0.655, 0.85)
    via(cell, 2, c + M4["VSS"], 0.75)
    box(cell, "m3", c + M4["VSS"] - 0.36, 0.65, c + M4["VSS"] + 0.36, 0.85)
    via(cell, 3, c + M4["VSS"], 0.75)

    # Draw input pair as a cross quad (x1 A tail B x2 over x2 B tail A x1)
    # Each half gets one end of each row, so x1 and x2 see the same junctions.
    pair = ["c", long_gate, "c", long_gate, "c"]
    low, high = 2.15, 3.75
    strip(cell, c - 0.73, low - 0.25, 0.5, pair)
    strip(cell, c - 0.73, high - 0.25, 0.5, pair)
    box(cell, "m1", c - 0.08, 0.75, c + 0.08, high)

    # Add dummy gates on field oxide. They form no device, so LVS has nothing to drop.
    for gx in (c - 0.90, c + 0.90):
        box(cell, "poly", gx - 0.1, 1.86, gx + 0.1, high + 0.15)

    # Take the lower row's gates down and out to the read bitlines
    for sign, net in ((-1, "RBL"), (1, "RBLB")):
        gx = c + sign * 0.29
        xp = c + sign * 0.6
        box(cell, "poly", gx - 0.1, 1.53, gx + 0.1, 2.58)
        box(cell, "poly", gx + sign * 0.1, 1.53, xp + sign * 0.15, 1.66)
        box(cell, "poly", xp - 0.15, 1.36, xp + 0.15, 1.66)
        cont(cell, xp, 1.51)
        stack(cell, xp, 1.51, 3)
        xr = c + M4[net]
        box(cell, "m3", xp - sign * 0.145, 1.41, xr + sign * 0.145, 1.61)
        via(cell, 3, xr, 1.51)
        read_tap(cell, xr, 1.51)

    # Take the upper row's gates up and out, crossing on two levels
    y = high + 0.6
    for sign in (-1, 1):
        gx = c + sign * 0.29
        xp = c + sign * 0.6
        box(cell, "poly", gx - 0.1, high - 0.43, gx + 0.1, y - 0.02)
        box(cell, "poly", gx + sign * 0.1, y - 0.15, xp + sign * 0.15, y - 0.02)
        box(cell, "poly", xp - 0.15, y - 0.15, xp + 0.15, y + 0.15)
        cont(cell, xp, y)
        square(cell, "m1", xp, y, 0.3)
        via(cell, 1, xp, y)
    xp = c - 0.6
    square(cell, "m2", xp, y, 0.38)
    via(cell, 2, xp, y)
    box(cell, "m3", xp - 0.145, y - 0.1, c + M4["RBLB"] + 0.145, y + 0.1)
    via(cell, 3, c + M4["RBLB"], y)
    read_tap(cell, c + M4["RBLB"], y)
    xp = c + 0.6
    box(cell, "m2", xp - 0.1, y - 0.145, xp + 0.1, y + 0.705)
    via(cell, 2, xp, y + 0.56)
    box(cell, "m3", c + M4["RBL"] - 0.145, y + 0.46, xp + 0.145, y + 0.66)
    via(cell, 3, c + M4["RBL"], y + 0.56)
    read_tap(cell, c + M4["RBL"], y + 0.56)

    # Join x1 and x2 across the rows, each half on Metal2 and half on Metal3
    # Keep the two Metal2-Metal3 vias well apart: Magic merges close via cuts into one.
    for sign in (-1, 1):
        for y in (low, high):
            x = c + sign * 0.58
            square(cell, "m1", x, y, 0.3)
            via(cell, 1, x, y)
            square(cell, "m2", x, y, 0.38)
        x = c + sign * 0.58
        y = 2.65 if sign < 0 else 3.25
        xv = c - sign * 0.1
        box(cell, "m2", x - 0.1, low, x + 0.1, y + 0.1)
        box(cell, "m2", x, y - 0.1, xv - sign * 0.145, y + 0.1)
        via(cell, 2, xv, y)
        box(cell, "m3", xv + sign * 0.145, y - 0.1, c - sign * 0.68, y + 0.1)
        box(cell, "m3", c - sign * 0.68, y - 0.145, c - sign * 0.48, high + 0.145)
        via(cell, 2, c - sign * 0.58, high)

    # Draw latch pull-downs (OUTN LN1 x1, x2 LN2 OUTP)
    strip(cell, c - 1.01, d + 3.55, 0.5, ["c", gate, "c"])
    strip(cell, c + 0.20, d + 3.55, 0.5, ["c", gate, "c"])
    for sign in (-1, 1):
        x = c + sign * 0.35
        square(cell, "m1", x, d + 3.80, 0.3)
        via(cell, 1, x, d + 3.80)
        box(cell, "m2", x - sign * 0.145, d + 3.70, c + sign * 1.5, d + 3.90)
        box(cell, "m2", c + sign * 1.3, 2.05, c + sign * 1.5, d + 6.80)
        box(cell, "m2", c + sign * 0.58, 2.05, c + sign * 1.5, 2.25)
        box(cell, "m2", c + sign * 1.5, d + 6.60, c + sign * 0.715, d + 6.80)
        via(cell, 1, c + sign * 0.86, d + 6.70)
        square(cell, "m1", c + sign * 0.86, d + 6.70, 0.3)

    # Add latch dummies on field oxide, outside both halves and between them
    for gx in (c - 1.155, c, c + 1.155):
        box(cell, "poly", gx - 0.065, d + 3.37, gx + 0.065, d + 5.51)

    # Cross-couple the latch
    for sign in (-1, 1):
        gx = c + sign * 0.605
        box(cell, "poly", gx - 0.065, d + 3.37, gx + 0.065, d + 5.51)
    box(cell, "poly", c + 0.305, d + 4.12, c + 0.67, d + 4.42)
    box(cell, "poly", c - 0.67, d + 4.46, c - 0.305, d + 4.76)
    cont(cell, c + 0.455, d + 4.27)
    cont(cell, c - 0.455, d + 4.61)
    box(cell, "m1", c - 0.94, d + 4.19, c + 0.585, d + 4.35)
    box(cell, "m1", c - 0.585, d + 4.53, c + 0.94, d + 4.69)
    for sign in (-1, 1):
        x = c + sign * 0.86
        box(cell, "m1", x - 0.08, d + 3.80, x + 0.08, d + 6.07)

    # Draw latch pull-ups (OUTN LP1 VDDP, VDDP LP2 OUTP)
    strip(cell, c - 1.01, d + 4.83, 0.5, ["c", gate, "c"])
    strip(cell, c + 0.20, d + 4.83, 0.5, ["c", gate, "c"])
    for sign in (-1, 1):
        x = c + sign * 0.35
        box(cell, "m1", x - 0.08, d + 5.08, x + 0.08, d + 6.70)
    box(cell, "m1", c - 0.43, d + 5.49, c + 0.43, d + 5.65)

    # Take outputs to the outer Metal4 tracks, which the write bitlines use only higher up
    for sign, track in ((-1, SON_TRACK), (1, SOP_TRACK)):
        x = c + sign * 0.86
        box(cell, "m1", x - 0.105, d + 5.455, x + 0.105, d + 5.745)
        via(cell, 1, x, d + 5.6)
        square(cell, "m2", x, d + 5.6, 0.38)
        via(cell, 2, x, d + 5.6)
        box(cell, "m3", min(x, c + track) - 0.1, d + 5.44, max(x, c + track) + 0.1, d + 5.76)
        via(cell, 3, c + track, d + 5.6)
        box(cell, "m4", c + track - 0.1, 0, c + track + 0.1, d + 5.745)

    # Draw resets on SAE
    strip(cell, c - 1.01, d + 5.87, 0.4, ["c", gate, "c"])
    strip(cell, c + 0.20, d + 5.87, 0.4, ["c", gate, "c"])
    strip(cell, c - 1.01, d + 6.55, 0.3, ["c", gate, "c"])
    strip(cell, c + 0.20, d + 6.55, 0.3, ["c", gate, "c"])
    for sign in (-1, 1):
        gx = c + sign * 0.605
        box(cell, "poly", gx - 0.065, d + 5.69, gx + 0.065, d + 7.16)
    box(cell, "poly", c - 0.67, d + 7.03, c + 0.67, d + 7.16)
    box(cell, "poly", c - 0.15, d + 6.97, c + 0.15, d + 7.27)
    cont(cell, c, d + 7.12)
    square(cell, "m1", c, d + 7.12, 0.3)
    via(cell, 1, c, d + 7.12)
    box(cell, "m2", c - 0.36, d + 7.02, c + 0.36, d + 7.22)
    via(cell, 2, c, d + 7.12)
    box(cell, "m3", 0.105, d + 7.02, P - 0.105, d + 7.22)

    # Feed pull-ups from VDDP
    x = c - 0.35
    box(cell, "m1", x - 0.105, d + 6.235, x + 0.105, d + 6.525)
    via(cell, 1, x, d + 6.38)
    box(cell, "m2", x - 0.1, d + 6.02, x + 0.1, d + 6.74)
    via(cell, 2, x, d + 6.38)
    box(cell, "m3", c + M4["VDDP"] - 0.145, d + 6.23, x + 0.145, d + 6.53)
    via(cell, 3, c + M4["VDDP"], d + 6.38)

    # Draw well and implant
    box(cell, "nwell", 0, d + 4.52, P, HSA)
    box(cell, "psd", c - 1.19, d + 4.53, c + 1.19, d + 7.15)
    return cell


Y_BLOCK = HSA + HPC + HWD
HB = HP + 4 * H


def column(block, periphery):
    cell = layout.create_cell("column")
    c = XC
    sense, pre, driver = periphery

    # Place periphery and blocks
    place(cell, sense, 0, 0)
    place(cell, pre, 0, HSA)
    place(cell, driver, 0, HSA + HPC)
    for b in range(4):
        place(cell, block, 0, Y_BLOCK + b * HB)

    # Run global tracks through the periphery
    for net, bottom in (("VSS", 0.0), ("VDDP", 0.0), ("WBL", HSA + HPC), ("WBLB", HSA + HPC)):
        x = c + M4[net]
        box(cell, "m4", x - 0.1, bottom, x + 0.1, Y_BLOCK)
    for net in ("RBL", "RBLB"):
        x = c + M4[net]
        box(cell, "m5", x - 0.1, 1.15, x + 0.1, Y_BLOCK + 4 * HB)

    # Bring D down to the foot on the WWL track, which starts only at the first block
    box(cell, "m4", c + D_TRACK - 0.1, 0, c + D_TRACK + 0.1, HSA + HPC + 6.645)

    # Label ports
    for b in range(4):
        y0 = Y_BLOCK + b * HB
        for k in range(4):
            y = y0 + HP + k * H + (0.24 if k % 2 == 0 else H - 0.24)
            label(cell, "m3", c, y, f"WL{4 * b + k}")
        label(cell, "m3", c + 1.2, y0 + 5.475, f"BLK{b}")
        label(cell, "m3", c + 1.2, y0 + 3.80, f"RWLB{b}")
    label(cell, "m4", c + M4["WWL"], Y_BLOCK + 2.0, "WWL")
    label(cell, "m4", c + M4["VDD"], Y_BLOCK + 2.0, "VDD")
    label(cell, "m4", c + M4["VDDP"], 2.0, "VDDP")
    label(cell, "m4", c + M4["VSS"], 2.0, "VSS")
    label(cell, "m3", c - 1.2, 0.28, "SAE")
    label(cell, "m4", c + SON_TRACK, 0.3, "SON")
    label(cell, "m4", c + SOP_TRACK, 0.3, "SOP")
    label(cell, "m3", c - 1.2, HSA + 0.28, "PCHB")
    label(cell, "m3", c - 1.2, HSA + HPC + 5.95, "WEN")
    label(cell, "m4", c + D_TRACK, 0.3, "D")

    box(cell, "boundary", 0, 0, P, Y_BLOCK + 4 * HB)
    return cell


def picture(cell, path):
    """Draw the column lying on its side, foot at the left, with the kit's layer colours."""
    import klayout.lay as lay

    view_layout = db.Layout()
    view_layout.assign(layout)
    flat = view_layout.cell(cell.name)
    side = view_layout.create_cell("column_side")
    side.insert(db.CellInstArray(flat.cell_index(), db.Trans(db.Trans.R270, 0, 0)))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(view_layout, False)
    kit = os.environ.get("KLAYOUT_PATH", os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    view.load_layer_props(os.path.join(kit, "tech", "sg13g2.lyp"))
    view.active_cellview().cell = side
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1600, 130)
    print(f"column.py: wrote {path}")


def write(cell, path):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)
    print(f"column.py: wrote {path}")


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    png = sys.argv[sys.argv.index("--png") + 1] if "--png" in sys.argv else None
    os.makedirs(out, exist_ok=True)

    # Draw leaves and local block
    cells = (bitcell("bitcell", False), bitcell("bitcell_r", True))
    periph = block_periph()
    body = lblock(cells, periph)

    # Draw periphery and column
    periphery = (sense_amp(), precharge(), write_driver())
    top = column(body, periphery)

    write(top, os.path.join(out, "column.gds"))
    if png:
        picture(top, png)
