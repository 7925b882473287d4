import sys
from pathlib import Path

import klayout.db as db

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/follower_core.gds")

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABELS = {"met2": (69, 5), "met3": (70, 5)}

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
label_layer = {name: layout.layer(*spec) for name, spec in LABELS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def place(parent, child, x, y, columns=1, rows=1, pitch_x=0.0, pitch_y=0.0, mirror=False):
    # a mirrored row is flipped left to right about its own origin
    trans = db.DCplxTrans(1.0, 180.0 if mirror else 0.0, mirror, snap(x), snap(y))
    if columns == 1 and rows == 1:
        parent.insert(db.DCellInstArray(child.cell_index(), trans))
    else:
        parent.insert(db.DCellInstArray(child.cell_index(), trans, db.DVector(pitch_x, 0),
                                        db.DVector(0, pitch_y), columns, rows))


def grid(parent, child, x1, y1, x2, y2, size, pitch):
    # cuts of one size filling a box on a pitch, centred in it
    columns = int((x2 - x1 - size) // pitch) + 1
    rows = int((y2 - y1 - size) // pitch) + 1
    x0 = x1 + (x2 - x1 - size - (columns - 1) * pitch) / 2
    y0 = y1 + (y2 - y1 - size - (rows - 1) * pitch) / 2
    place(parent, child, x0, y0, columns, rows, pitch, pitch)


def cut_cell(name, size):
    cell = layout.create_cell(name)
    rect(cell, name.split("_")[0], 0, 0, size, size)
    return cell


def label(cell, name, text, x, y):
    cell.shapes(label_layer[name]).insert(db.DText(text, snap(x), snap(y)))


# RULES AND PITCHES
# W of 20 um per finger, S/D regions of 0.5 um, rows on a 21.85 um pitch with a shared tap between rows
FINGER_W = 20.0
SD = 0.5
MN_L = 1.0
CG_L = 8.0
MN_PITCH = MN_L + SD
CG_PITCH = CG_L + SD
ROW_PITCH = 21.85
ROWS = 10
MN_GATES = 141          # 139 real fingers with a dummy at each end
CG_GATES = 50
MR_FIRST, MR_LAST = 35, 104   # MR gates in the centre rows, two groups of 35 sharing a VL source
TAP_LO, TAP_HI = -0.90, -0.40

licon = cut_cell("licon", 0.17)
mcon = cut_cell("mcon", 0.17)
via1 = cut_cell("via1", 0.15)
via2 = cut_cell("via2", 0.20)
via3 = cut_cell("via3", 0.20)

# S/D CONTACT STRIPS
# centred in the region; a drain has met1 only under the VIN straps, away from the gates' flanks
MID = SD / 2
sd = layout.create_cell("sd_strip")
place(sd, licon, MID - 0.085, 0.415, 1, 20, 0, 1.0)
rect(sd, "li", MID - 0.085, 0.335, MID + 0.085, 19.665)
place(sd, mcon, MID - 0.085, 0.415, 1, 20, 0, 1.0)
rect(sd, "met1", MID - 0.145, 0.355, MID + 0.145, 19.645)

drain = layout.create_cell("drain_strip")
place(drain, licon, MID - 0.085, 0.415, 1, 20, 0, 1.0)
rect(drain, "li", MID - 0.085, 0.335, MID + 0.085, 19.665)
for low, high in ((0.355, 3.25), (10.40, 13.40)):
    rect(drain, "met1", MID - 0.145, low, MID + 0.145, high)
    count = int((high - low - 0.12 - 0.17) // 0.36) + 1
    place(drain, mcon, MID - 0.085, low + 0.06, 1, count, 0, 0.36)


# GATES
# poly head above the diffusion with its contacts; the VG strap in the row joins them
def gate_cell(name, length):
    cell = layout.create_cell(name)
    rect(cell, "poly", 0, -0.13, length, 20.50)
    count = max(1, int((length - 0.3) // 1.0))
    pitch = 1.0
    x0 = (length - 0.17 - (count - 1) * pitch) / 2
    place(cell, licon, x0, 20.25, count, 1, pitch, 0)
    return cell


mn_gate = gate_cell("mn_gate", MN_L)
cg_gate = gate_cell("cg_gate", CG_L)

# STRAP HEIGHTS OVER THE DIFFUSION (met2)
VIN_STRAPS = [(0.30, 3.10), (10.50, 13.30)]
VOUT_STRAPS = [(3.60, 9.50), (13.80, 19.70)]
VL_PAD = (9.80, 10.20)


def via1_column(cell, x, low, high):
    # via1 from an S/D strip to a strap, 0.6 um pitch
    count = int((high - low - 0.17 - 0.15) // 0.6) + 1
    place(cell, via1, x + MID - 0.075, low + 0.085 + 0.035, 1, count, 0, 0.6)


# MN ROWS
def region_kind(j, with_mr):
    # the outer region beyond each dummy takes the kind of the region inside it
    j = min(max(j, 1), MN_GATES - 1)
    if j % 2 == 1:
        return "vin"
    if with_mr and MR_FIRST + 1 <= j <= MR_LAST:
        return "vl"
    return "vout"


def mn_row(name, with_mr):
    cell = layout.create_cell(name)
    length = MN_GATES * MN_PITCH + SD
    rect(cell, "diff", 0, 0, length, FINGER_W)
    rect(cell, "nsdm", -0.125, -0.125, length + 0.125, FINGER_W + 0.125)
    place(cell, mn_gate, SD, 0, MN_GATES, 1, MN_PITCH, 0)
    for j in range(MN_GATES + 1):
        place(cell, drain if region_kind(j, with_mr) == "vin" else sd, j * MN_PITCH, 0)
    rect(cell, "npc", SD, 20.15, length - SD, 20.52)

    # gate strap over the real fingers; each dummy gate is tied to its outer diffusion
    rect(cell, "li", SD + MN_PITCH, 20.22, length - SD - MN_PITCH, 20.45)
    place(cell, mcon, SD + MN_PITCH + 0.415, 20.25, MN_GATES - 2, 1, MN_PITCH, 0)
    rect(cell, "met1", 0, 20.19, length, 20.80)
    rect(cell, "li", MID - 0.085, 20.22, SD + 0.8, 20.45)
    rect(cell, "li", MID - 0.085, 19.60, MID + 0.085, 20.45)
    rect(cell, "li", length - SD - 0.8, 20.22, length - MID + 0.085, 20.45)
    rect(cell, "li", length - MID - 0.085, 19.60, length - MID + 0.085, 20.45)

    # drain and source straps
    for low, high in VIN_STRAPS + VOUT_STRAPS:
        rect(cell, "met2", 0, low, length, high)
    for j in range(MN_GATES + 1):
        x = j * MN_PITCH
        kind = region_kind(j, with_mr)
        straps = {"vin": VIN_STRAPS, "vout": VOUT_STRAPS, "vl": []}[kind]
        for low, high in straps:
            via1_column(cell, x, max(low, 0.355), min(high, 19.645))
        if kind == "vl":
            rect(cell, "met2", x + MID - 0.2, VL_PAD[0], x + MID + 0.2, VL_PAD[1])
            place(cell, via1, x + MID - 0.075, 9.925)
            place(cell, via2, x + MID - 0.1, 9.90)
    return cell


mn_plain = mn_row("mn_row", False)
mn_centre = mn_row("mn_row_mr", True)
MN_LENGTH = MN_GATES * MN_PITCH + SD

# CG ROWS
# thick-oxide MOS capacitor, every S/D region and the bulk on vss
cg = layout.create_cell("cg_row")
CG_LENGTH = CG_GATES * CG_PITCH + SD
rect(cg, "diff", 0, 0, CG_LENGTH, FINGER_W)
rect(cg, "nsdm", -0.125, -0.125, CG_LENGTH + 0.125, FINGER_W + 0.125)
place(cg, cg_gate, SD, 0, CG_GATES, 1, CG_PITCH, 0)
place(cg, sd, 0, 0, CG_GATES + 1, 1, CG_PITCH, 0)
rect(cg, "npc", SD, 20.15, CG_LENGTH - SD, 20.52)
rect(cg, "li", SD, 20.22, CG_LENGTH - SD, 20.45)
place(cg, mcon, SD + 0.415, 20.25, int((CG_LENGTH - 2 * SD - 0.83) // 1.0) + 1, 1, 1.0, 0)
rect(cg, "met1", 0, 20.19, CG_LENGTH, 20.80)
place(cg, via1, MID - 0.075, 0.5, CG_GATES + 1, 19, CG_PITCH, 1.0)

# TAP STRIP
# one strip between every two rows, so each diffusion is within 11 um of a tap
X_MN = CG_LENGTH + 12.0
TAP_X1, TAP_X2 = -1.0, X_MN + MN_LENGTH + 1.0
tap = layout.create_cell("tap_strip")
tap_length = TAP_X2 - TAP_X1
rect(tap, "tap", 0, 0, tap_length, 0.5)
rect(tap, "psdm", -0.125, -0.125, tap_length + 0.125, 0.625)
taps = int((tap_length - 0.5) // 1.0) + 1
place(tap, licon, 0.25, 0.165, taps, 1, 1.0, 0)
rect(tap, "li", 0, 0.08, tap_length, 0.42)
place(tap, mcon, 0.25, 0.165, taps, 1, 1.0, 0)
rect(tap, "met1", 0, 0.10, tap_length, 0.40)

# TOP CELL
top = layout.create_cell("follower_core")
TOP_Y = ROWS * ROW_PITCH + TAP_HI
BOTTOM_Y = TAP_LO

for row in range(ROWS):
    y = row * ROW_PITCH
    place(top, cg, 0, y)
    if row == ROWS // 2 - 1:
        place(top, mn_centre, X_MN, y)
    elif row == ROWS // 2:
        # mirrored copy, so that the four MR groups share one centroid
        place(top, mn_centre, X_MN + MN_LENGTH, y, mirror=True)
    else:
        place(top, mn_plain, X_MN, y)
for row in range(ROWS + 1):
    place(top, tap, TAP_X1, row * ROW_PITCH + TAP_LO)

rect(top, "hvi", TAP_X1 - 0.6, BOTTOM_Y - 0.6, TAP_X2 + 0.6, TOP_Y + 0.6)

# VG BUS BETWEEN CG AND THE ARRAY
VG_X1, VG_X2 = CG_LENGTH + 4.0, CG_LENGTH + 8.0
rect(top, "met2", VG_X1, BOTTOM_Y, VG_X2, TOP_Y)
for row in range(ROWS):
    y = row * ROW_PITCH
    rect(top, "met1", CG_LENGTH, y + 20.19, X_MN, y + 20.80)
    grid(top, via1, VG_X1, y + 20.19 + 0.085, VG_X2, y + 20.80 - 0.085, 0.15, 0.4)

# CG PLATES
# met2 and met3 on vss over the MOS part; MIM top plate on met4 to the VG bus
rect(top, "met2", 0, BOTTOM_Y, CG_LENGTH, TOP_Y)
for row in range(ROWS + 1):
    y = row * ROW_PITCH + TAP_LO
    place(top, via1, 1.0, y + 0.175, int((CG_LENGTH - 2.0) // 2.0) + 1, 1, 2.0, 0)
rect(top, "met3", 0, BOTTOM_Y, CG_LENGTH, TOP_Y)
MIM_W, MIM_L = 400.0, 196.0
MIM_X1 = (CG_LENGTH - MIM_W) / 2
MIM_Y1 = (BOTTOM_Y + TOP_Y - MIM_L) / 2
rect(top, "capm", MIM_X1, MIM_Y1, MIM_X1 + MIM_W, MIM_Y1 + MIM_L)
for x1, x2 in ((0.5, MIM_X1 - 0.3), (MIM_X1 + MIM_W + 0.3, CG_LENGTH - 0.5)):
    grid(top, via2, x1, BOTTOM_Y + 0.5, x2, TOP_Y - 0.5, 0.2, 1.0)
grid(top, via3, MIM_X1 + 1.0, MIM_Y1 + 1.0, MIM_X1 + MIM_W - 1.0, MIM_Y1 + MIM_L - 1.0, 0.2, 4.0)
rect(top, "met4", MIM_X1, MIM_Y1, VG_X2, MIM_Y1 + MIM_L)
rect(top, "met3", VG_X1, MIM_Y1, VG_X2, MIM_Y1 + MIM_L)
grid(top, via2, VG_X1 + 0.2, MIM_Y1 + 0.5, VG_X1 + 1.8, MIM_Y1 + MIM_L - 0.5, 0.2, 0.5)
grid(top, via3, VG_X1 + 2.2, MIM_Y1 + 0.5, VG_X2 - 0.2, MIM_Y1 + MIM_L - 0.5, 0.2, 0.5)

# VOUT AND VIN BUSES RIGHT OF THE ARRAY
MN_X2 = X_MN + MN_LENGTH
VOUT_X1, VOUT_X2 = MN_X2 + 2.0, MN_X2 + 7.0
VIN_X1, VIN_X2 = MN_X2 + 8.5, MN_X2 + 13.5
rect(top, "met3", VOUT_X1, BOTTOM_Y, VOUT_X2, TOP_Y)
rect(top, "met3", VIN_X1, BOTTOM_Y, VIN_X2, TOP_Y)
for row in range(ROWS):
    y = row * ROW_PITCH
    for low, high in VOUT_STRAPS:
        rect(top, "met2", MN_X2, y + low, VOUT_X2, y + high)
        grid(top, via2, VOUT_X1 + 0.2, y + low + 0.1, VOUT_X2 - 0.2, y + high - 0.1, 0.2, 0.6)
    for low, high in VIN_STRAPS:
        rect(top, "met2", MN_X2, y + low, VIN_X2, y + high)
        grid(top, via2, VIN_X1 + 0.2, y + low + 0.1, VIN_X2 - 0.2, y + high - 0.1, 0.2, 0.6)

# VL FROM THE MR SOURCES
# met3 over the pads of both centre rows, then a spine to the top edge
low_row = (ROWS // 2 - 1) * ROW_PITCH
high_row = (ROWS // 2) * ROW_PITCH
mr_x1 = (MR_FIRST + 1) * MN_PITCH
mr_x2 = MR_LAST * MN_PITCH + SD
rect(top, "met3", X_MN + mr_x1, low_row + 9.65, X_MN + mr_x2, low_row + 10.35)
rect(top, "met3", MN_X2 - mr_x2, high_row + 9.65, MN_X2 - mr_x1, high_row + 10.35)
SPINE_X1 = X_MN + MN_LENGTH / 2 - 2.0
rect(top, "met3", SPINE_X1, low_row + 9.65, SPINE_X1 + 4.0, TOP_Y + 2.0)

# PORTS
label(top, "met3", "vin", (VIN_X1 + VIN_X2) / 2, (BOTTOM_Y + TOP_Y) / 2)
label(top, "met3", "vout", (VOUT_X1 + VOUT_X2) / 2, (BOTTOM_Y + TOP_Y) / 2)
label(top, "met2", "vg", (VG_X1 + VG_X2) / 2, BOTTOM_Y + 2.0)
label(top, "met3", "vl", SPINE_X1 + 2.0, TOP_Y + 1.0)
label(top, "met3", "vss", 5.0, BOTTOM_Y + 3.0)

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
