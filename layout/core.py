# Drawn core of sram32x8
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import column as drawn
from column import H, HB, HP, M4, P, XC, Y_BLOCK, box, via

COLUMNS = 16
SLOTS = COLUMNS + 1
WIDTH = SLOTS * P
TOP = Y_BLOCK + 4 * HB

# Place column-local x of the taps (column axis at XC)
X_SAE = XC + M4["VDD"]
X_WWL = XC + M4["WWL"]
X_D = XC + M4["WWL"]
X_VSS = XC + M4["VSS"]
X_VDD = XC + M4["VDD"]
X_VDDP = XC + M4["VDDP"]
X_SON = XC + M4["WBL"]
X_SOP = XC + M4["WBLB"]

# Run the RWLB stubs in the Metal4 gap under RBL, and the PCHB and WEN stubs on the
# VDD track's place, which is free between the sense amplifier and the first block
X_STUB_RWLB = XC + M4["RBL"]
X_STUB_FOOT = XC + M4["VDD"]

# Start the stubs from the columns' local segments (column y)
Y_PCHB_SEGMENT = drawn.HSA + 0.28
Y_WEN_SEGMENT = drawn.HSA + drawn.HPC + 5.95
Y_RWLB_SEGMENT = 3.80

# Put per-half tracks in Metal3 bands that are free across the pitch, one entry a half
# (RWLB from the base of its block)
Y_SAE = (5.32, 6.73)
Y_PCHB = (11.245, 12.755)
Y_WEN = (15.07, 15.61)
Y_RWLB = (7.05, 7.65)
Y_WWL = (Y_BLOCK + 8.99, Y_BLOCK + 9.49)
Y_D = 2.05

# Strap supplies in each block (from its base) and over the periphery
# Every track in a block keeps at least 0.6 um from the wordlines, so that a row's
# wordline carries little track coupling.
Y_STRAP = [("VDDP", 11.79), ("VSS", 12.29), ("VDD", 13.63), ("VSS", 14.13)]
Y_FOOT_STRAP = [("VSS", 16.555)]

# Tie the replica's write tracks to the VSS strap over the periphery
Y_TIE = Y_FOOT_STRAP[0][1]

# Shield the read bitlines on Metal5 at every column edge, tied to VSS by a bar above the blocks.
# Without it, facing read bitlines of neighbouring columns couple by 3.8 fF, a quarter of a
# line, and a neighbour reading the other value pulls down the line that must stay high.
Y_SHIELD_BAR = TOP + 0.40

PINS = {"m3": (30, 2, 25), "m4": (50, 2, 25), "m5": (67, 2, 25)}
LABEL_LAYERS = [(30, 2), (30, 25), (50, 2), (50, 25)]

layout = drawn.layout


def block_y(b):
    return Y_BLOCK + b * HB


def mirrored(slot):
    return slot % 2 == 1


def gx(slot, x):
    """Array x of column-local x in a slot."""
    return slot * P + (P - x if mirrored(slot) else x)


def track(cell, y, x1=0.0, x2=WIDTH, width=0.2):
    box(cell, "m3", x1, y - width / 2, x2, y + width / 2)


def tap(cell, x, y):
    """Via from a Metal3 track up to a Metal4 track."""
    via(cell, 3, x, y)


def stub(cell, x, y1, y2):
    """Metal4 stub between two Metal3 lines, with a via at each end."""
    box(cell, "m4", x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.145)
    via(cell, 3, x, y1)
    via(cell, 3, x, y2)


def pin(cell, metal, x, y, text):
    layer, pin_purpose, text_purpose = PINS[metal]
    pin_layer = layout.layer(layer, pin_purpose)
    text_layer = layout.layer(layer, text_purpose)
    cell.shapes(pin_layer).insert(db.Box(drawn.nm(x - 0.1), drawn.nm(y - 0.1), drawn.nm(x + 0.1), drawn.nm(y + 0.1)))
    for target in (pin_layer, text_layer):
        cell.shapes(target).insert(db.Text(text, db.Trans(drawn.nm(x), drawn.nm(y))))


def erase(cell, layer, x1, y1, x2, y2):
    """Delete the one shape on a layer that is exactly this box."""
    wanted = db.Box(drawn.nm(x1), drawn.nm(y1), drawn.nm(x2), drawn.nm(y2))
    shapes = cell.shapes(drawn.index[layer])
    found = [shape for shape in shapes.each() if shape.is_box() and shape.box == wanted]
    if len(found) != 1:
        raise RuntimeError(f"core.py: {cell.name} has {len(found)} {layer} boxes at {wanted}")
    shapes.erase(found[0])


def strip_labels(cell):
    for spec in LABEL_LAYERS:
        cell.shapes(layout.layer(*spec)).clear()


def replica_cell(name, strap_right):
    cell = drawn.bitcell(name, strap_right)
    c = XC

    # Tie q to VDD and qb to VSS in Metal1
    box(cell, "m1", c - 0.6, 1.87, c - 0.1, 2.03)
    box(cell, "m1", c + 0.1, 0.60, c + 0.6, 0.81)
    return cell


def replica_periph():
    cell = drawn.block_periph()
    cell.name = "replica_periph"
    c = XC

    # Widen the read strip to four fingers (RWLB RRBL RWLB RRBL RWLB)
    erase(cell, "activ", c - 0.66, 0.95, c + 0.66, 1.25)
    box(cell, "activ", c - 1.17, 0.95, c + 1.17, 1.25)
    for sign in (-1, 1):
        x = c + sign * 1.02
        drawn.cont(cell, x, 1.10)
        drawn.square(cell, "m1", x, 1.10, 0.3)
        via(cell, 1, x, 1.10)
        box(cell, "m2", x - 0.1, 0.955, x + 0.1, 1.695)
        via(cell, 2, x, 1.55)
    box(cell, "m3", c - 1.165, 1.45, c + 1.165, 1.65)

    # Put every read gate on LBL: cut the LBLB line above the strip and join the gates
    erase(cell, "poly", c - 0.32, 0.77, c - 0.19, 2.79)
    box(cell, "poly", c - 0.32, 0.77, c - 0.19, 1.71)
    box(cell, "poly", c - 0.32, 1.89, c - 0.19, 2.79)
    for sign in (-1, 1):
        x = c + sign * 0.765
        box(cell, "poly", x - 0.065, 0.77, x + 0.065, 1.71)
    box(cell, "poly", c - 0.83, 1.41, c + 0.83, 1.71)
    return cell


def replica_column(block, precharge):
    cell = layout.create_cell("replica_column")
    c = XC
    place = drawn.place

    # Place precharge at the foot and the four replica blocks
    place(cell, precharge, 0, 0)
    for b in range(4):
        place(cell, block, 0, block_y(b))

    # Bring supplies down to the foot
    for net in ("VSS", "VDDP", "VDD"):
        x = c + M4[net]
        box(cell, "m4", x - 0.1, 0, x + 0.1, Y_BLOCK)

    # Tie write bitlines and write gates to the VSS strap
    for net in ("WBL", "WWL", "WBLB"):
        x = c + M4[net]
        box(cell, "m4", x - 0.1, Y_TIE - 0.25, x + 0.1, Y_BLOCK)
        via(cell, 3, x, Y_TIE)

    # Join each RBLB tap to the RBL line, so RRBL carries one line of wire like a real RBL
    x = c + M4["RBL"]
    box(cell, "m5", x - 0.1, 0, x + 0.1, TOP)
    for y in [1.55] + [block_y(b) + 1.10 for b in range(4)]:
        box(cell, "m5", c + M4["RBL"] - 0.1, y - 0.1, c + M4["RBLB"] + 0.145, y + 0.1)

    box(cell, "boundary", 0, 0, P, TOP)
    return cell


def place_slot(parent, child, slot):
    if mirrored(slot):
        drawn.place(parent, child, (slot + 1) * P, 0, mirror_x=True)
    else:
        drawn.place(parent, child, slot * P, 0)


def array(replica, column):
    cell = layout.create_cell("array")

    # Place replica column at the row drivers' side, then the sixteen columns
    place_slot(cell, replica, 0)
    for col in range(COLUMNS):
        place_slot(cell, column, col + 1)

    # Run per-half tracks across the array
    for half in (0, 1):
        for y in (Y_SAE[half], Y_PCHB[half], Y_WEN[half], Y_WWL[half]):
            track(cell, y)
        for b in range(4):
            track(cell, block_y(b) + Y_RWLB[half])

    # Tap each column's own half
    for col in range(COLUMNS):
        slot = col + 1
        half = col % 2
        tap(cell, gx(slot, X_SAE), Y_SAE[half])
        tap(cell, gx(slot, X_WWL), Y_WWL[half])
        stub(cell, gx(slot, X_STUB_FOOT), Y_PCHB_SEGMENT, Y_PCHB[half])
        stub(cell, gx(slot, X_STUB_FOOT), Y_WEN_SEGMENT, Y_WEN[half])
        for b in range(4):
            y0 = block_y(b)
            stub(cell, gx(slot, X_STUB_RWLB), y0 + Y_RWLB_SEGMENT, y0 + Y_RWLB[half])

    # Join D of the two columns of each bit
    for bit in range(COLUMNS // 2):
        left = gx(2 * bit + 1, X_D)
        right = gx(2 * bit + 2, X_D)
        box(cell, "m3", left - 0.145, Y_D - 0.1, right + 0.145, Y_D + 0.1)
        tap(cell, left, Y_D)
        tap(cell, right, Y_D)

    # Strap supplies; VDDP skips the replica column, which runs from VDDPR
    x_net = {"VDD": X_VDD, "VSS": X_VSS, "VDDP": X_VDDP}
    straps = [(net, block_y(b) + y) for b in range(4) for net, y in Y_STRAP]
    straps += Y_FOOT_STRAP
    for net, y in straps:
        track(cell, y)
        for slot in range(SLOTS):
            if net != "VDDP" or slot > 0:
                tap(cell, gx(slot, x_net[net]), y)

    # Shield read bitlines and tie the shields to every VSS track above the blocks
    for slot in range(SLOTS + 1):
        box(cell, "m5", slot * P - 0.1, 0, slot * P + 0.1, Y_SHIELD_BAR + 0.15)
    box(cell, "m5", -0.1, Y_SHIELD_BAR - 0.15, WIDTH + 0.1, Y_SHIELD_BAR + 0.15)
    for slot in range(SLOTS):
        x = gx(slot, X_VSS)
        box(cell, "m4", x - 0.1, TOP - 0.1, x + 0.1, Y_SHIELD_BAR + 0.15)
        via(cell, 4, x, Y_SHIELD_BAR)

    # Take replica lines RWLBR and RPCHB to the left edge
    for b in range(4):
        box(cell, "m3", 0, block_y(b) + Y_RWLB_SEGMENT - 0.1, 0.3, block_y(b) + Y_RWLB_SEGMENT + 0.1)
    box(cell, "m3", 0, 0.18, 0.3, 0.38)

    # Label left edge
    x = 0.15
    for b in range(4):
        y0 = block_y(b)
        for k in range(4):
            pin(cell, "m3", x, y0 + HP + k * H + (0.24 if k % 2 == 0 else H - 0.24), f"WL{4 * b + k}")
        pin(cell, "m3", x, y0 + 5.475, f"BLK{b}")
        pin(cell, "m3", x, y0 + Y_RWLB_SEGMENT, f"RWLBR{b}")
        for half in (0, 1):
            pin(cell, "m3", x, y0 + Y_RWLB[half], f"RWLB{b}_{half}")
    for half in (0, 1):
        pin(cell, "m3", x, Y_SAE[half], f"SAE{half}")
        pin(cell, "m3", x, Y_PCHB[half], f"PCHB{half}")
        pin(cell, "m3", x, Y_WEN[half], f"WEN{half}")
        pin(cell, "m3", x, Y_WWL[half], f"WWL{half}")
    pin(cell, "m3", x, 0.28, "RPCHB")

    # Label bottom edge
    y = 0.15
    for col in range(COLUMNS):
        slot = col + 1
        pin(cell, "m4", gx(slot, X_SOP), y, f"SOP{col}")
        pin(cell, "m4", gx(slot, X_SON), y, f"SON{col}")
    for bit in range(COLUMNS // 2):
        pin(cell, "m4", gx(2 * bit + 1, X_D), y, f"D{bit}")
    pin(cell, "m4", gx(1, X_VSS), y, "VSS")
    pin(cell, "m4", gx(1, X_VDDP), y, "VDDP")
    pin(cell, "m4", gx(0, X_VDD), y, "VDD")
    pin(cell, "m4", gx(0, X_VDDP), y, "VDDPR")
    pin(cell, "m5", gx(0, XC + M4["RBL"]), y, "RRBL")

    box(cell, "boundary", 0, 0, WIDTH, Y_SHIELD_BAR + 0.15)
    return cell


def picture(cell, path):
    """Draw the core with the kit's layer colours, replica column at the left."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    kit = os.environ.get("KLAYOUT_PATH", os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    view.load_layer_props(os.path.join(kit, "tech", "sg13g2.lyp"))
    view.active_cellview().cell = cell
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 800, 1040)
    print(f"core.py: wrote {path}")


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    png = sys.argv[sys.argv.index("--png") + 1] if "--png" in sys.argv else None
    os.makedirs(out, exist_ok=True)

    # Draw the column as column.py does, without its labels
    cells = (drawn.bitcell("bitcell", False), drawn.bitcell("bitcell_r", True))
    body = drawn.lblock(cells, drawn.block_periph())
    precharge = drawn.precharge()
    top_column = drawn.column(body, (drawn.sense_amp(), precharge, drawn.write_driver()))
    strip_labels(top_column)

    # Draw replica column
    replica_cells = (replica_cell("replica_cell", False), replica_cell("replica_cell_r", True))
    replica_block = drawn.lblock(replica_cells, replica_periph())
    replica_block.name = "replica_block"
    replica = replica_column(replica_block, precharge)

    top = array(replica, top_column)
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    path = os.path.join(out, "array.gds")
    layout.write(path, options)
    print(f"core.py: wrote {path}")
    if png:
        picture(top, png)
