import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "hvtp": (78, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("wur_bbamp")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(shape)


def hwire(layer, x1, x2, y, width):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def label(layer, name, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(name, snap(x), snap(y)))


# cuts and via stacks

def cuts(layer, x1, y1, x2, y2, size, space):
    """cuts centred in a window, returning their extent"""
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    sx = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
    sy = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)
    return sx, sy, sx + (nx - 1) * pitch + size, sy + (ny - 1) * pitch + size


# cut, size, space, enclosure below, enclosure above
STEPS = {
    ("poly", "li"): ("licon", 0.17, 0.17, 0.08, 0.08),
    ("li", "met1"): ("mcon", 0.17, 0.19, 0.08, 0.08),
    ("met1", "met2"): ("via", 0.15, 0.17, 0.085, 0.085),
    ("met2", "met3"): ("via2", 0.2, 0.2, 0.085, 0.15),
    ("met3", "met4"): ("via3", 0.2, 0.2, 0.15, 0.15),
}
ORDER = ["poly", "li", "met1", "met2", "met3", "met4"]


def stack(x, y, lower, upper):
    for below, above in zip(ORDER[ORDER.index(lower):ORDER.index(upper)], ORDER[ORDER.index(lower) + 1:]):
        cut, size, space, enc_below, enc_above = STEPS[(below, above)]
        half = size / 2
        box(cut, x - half, y - half, x + half, y + half)
        box(below, x - half - enc_below, y - half - enc_below, x + half + enc_below, y + half + enc_below)
        box(above, x - half - enc_above, y - half - enc_above, x + half + enc_above, y + half + enc_above)
        if cut == "licon":
            box("npc", x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)


# mos strip

SD = 0.29
BAR_GAP = 0.35
BAR = 0.33


class Strip:
    pass


def mos(x, y, w, l, fingers, kind):
    """vertical gates on one diffusion, every source/drain column contacted up to met1"""
    s = Strip()
    s.x0, s.y0 = x, y
    s.x1, s.y1 = x + fingers * l + (fingers + 1) * SD, y + w
    s.middle = y + w / 2
    box("diff", s.x0, s.y0, s.x1, s.y1)
    s.gates = []
    for i in range(fingers):
        gx = x + SD + i * (l + SD)
        box("poly", gx, y - 0.13, gx + l, y + w + 0.13)
        s.gates.append((gx, gx + l))
    s.cols = []
    for j in range(fingers + 1):
        cx = x + SD / 2 + j * (l + SD)
        s.cols.append(cx)
        lic = cuts("licon", cx - 0.085, y + 0.06, cx + 0.085, y + w - 0.06, 0.17, 0.17)
        li_lo, li_hi = min(lic[1] - 0.08, s.middle - 0.175), max(lic[3] + 0.08, s.middle + 0.175)
        box("li", cx - 0.085, li_lo, cx + 0.085, li_hi)
        mc = cuts("mcon", cx - 0.085, li_lo, cx + 0.085, li_hi, 0.17, 0.19)
        box("met1", cx - 0.115, min(mc[1] - 0.06, s.middle - 0.185), cx + 0.115, max(mc[3] + 0.06, s.middle + 0.185))
    box("psdm" if kind.startswith("p") else "nsdm", s.x0 - 0.125, s.y0 - 0.125, s.x1 + 0.125, s.y1 + 0.125)
    if kind.endswith("lvt"):
        box("lvtn", s.x0 - 0.18, s.y0 - 0.18, s.x1 + 0.18, s.y1 + 0.18)
    return s


def gate_bar(s, gates, side, reach=None):
    """poly bar above (side +1) or below (side -1) the strip, strapped in li"""
    x1 = min(s.gates[i][0] for i in gates)
    x2 = max(s.gates[i][1] for i in gates)
    if x2 - x1 < BAR:
        x1, x2 = (x1 + x2 - BAR) / 2, (x1 + x2 + BAR) / 2
    y1 = s.y1 + BAR_GAP if side > 0 else s.y0 - BAR_GAP - BAR
    y2 = y1 + BAR
    box("poly", x1, y1, x2, y2)
    for i in gates:
        if side > 0:
            box("poly", s.gates[i][0], s.y1, s.gates[i][1], y1)
        else:
            box("poly", s.gates[i][0], y2, s.gates[i][1], s.y0)
    lic = cuts("licon", x1 + 0.05, y1 + 0.08, x2 - 0.05, y2 - 0.08, 0.17, 0.17)
    box("npc", lic[0] - 0.1, lic[1] - 0.1, lic[2] + 0.1, lic[3] + 0.1)
    if reach is not None:
        x1, x2 = min(x1, reach), max(x2, reach)
    box("li", x1, y1, x2, y2)
    return (y1 + y2) / 2


def tie_dummy(s, gate, col, side):
    """dummy gate strapped in li to the outer column beside it"""
    cx = s.cols[col]
    edge = cx - 0.085 if cx < s.gates[gate][0] else cx + 0.085
    bar_y = gate_bar(s, [gate], side, reach=edge)
    vwire("li", cx, s.middle, bar_y, 0.17)


def columns(s, cols, y, via=False):
    """met1 columns stretched to y, with a via to met2 there if asked"""
    for j in cols:
        vwire("met1", s.cols[j], s.middle, y + (0.16 if y > s.middle else -0.16), 0.23)
        if via:
            stack(s.cols[j], y, "met1", "met2")


# tap row

def tap(x1, y1, x2, y2, kind):
    box("tap", x1, y1, x2, y2)
    box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    box("li", x1, y1, x2, y2)
    cuts("mcon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.19)
    box("met1", x1, y1, x2, y2)


def tap_row(x1, y1, x2, kind):
    tap(x1, y1, x2, y1 + 0.41, kind)
    return y1 + 0.205


# high-resistance poly strip

HEAD = 2.08
RES_W = 0.35
RES_PITCH = 0.83


def resistor(x, y, length):
    """horizontal res_high_po_0p35 strip, returning its head centres"""
    x2 = x + length + 2 * HEAD
    box("poly", x, y, x2, y + RES_W)
    box("polyres", x + HEAD, y, x2 - HEAD, y + RES_W)
    box("npc", x - 0.095, y - 0.095, x2 + 0.095, y + RES_W + 0.095)
    heads = []
    for cx1, cx2 in ((x + 0.08, x + HEAD), (x2 - HEAD, x2 - 0.08)):
        # the kit's resistor contact is one 0.19 x 2.0 slot, not a row of squares
        box("licon", cx1, y + 0.08, cx2, y + RES_W - 0.08)
        box("li", cx1 - 0.08, y, cx2 + 0.08, y + RES_W)
        mc = cuts("mcon", cx1, y + 0.09, cx2, y + RES_W - 0.09, 0.17, 0.19)
        box("met1", mc[0] - 0.065, y + 0.05, mc[2] + 0.065, y + RES_W - 0.05)
        heads.append(((cx1 + cx2) / 2, y + RES_W / 2))
    return heads


def resistor_bank(x, y, lengths):
    """strips at the strip pitch under one rpm and psdm"""
    strips = [resistor(x, y + k * RES_PITCH, length) for k, length in enumerate(lengths)]
    x2 = x + max(lengths) + 2 * HEAD
    y2 = y + (len(lengths) - 1) * RES_PITCH + RES_W
    box("rpm", x - 0.2, y - 0.46, x2 + 0.2, y2 + 0.46)
    box("psdm", x - 0.11, y - 0.11, x2 + 0.11, y2 + 0.11)
    return strips


def dummy_strip_tie(heads, rail_y):
    """both heads of a dummy strip joined in met1 and taken to a vss rail"""
    (xa, y), (xb, _) = heads
    hwire("met1", xa, xb, y, 0.25)
    vwire("met1", xb, min(y, rail_y), max(y, rail_y), 0.3)


# mim unit

def mim(x, y, size):
    box("capm", x, y, x + size, y + size)

    # The top plate is reached by a cross of straps and not a full sheet, because Magic
    # counts met4 over the plate as capacitance to the bottom plate, which the plate shields.
    middle_x, middle_y = x + size / 2, y + size / 2
    box("met4", x + 0.2, middle_y - 2.0, x + size - 0.2, middle_y + 2.0)
    box("met4", middle_x - 2.0, y + 0.2, middle_x + 2.0, y + size - 0.2)
    cuts("via3", x + 0.4, middle_y - 1.8, x + size - 0.4, middle_y + 1.8, 0.2, 1.8)
    cuts("via3", middle_x - 1.8, y + 0.4, middle_x + 1.8, middle_y - 2.2, 0.2, 1.8)
    cuts("via3", middle_x - 1.8, middle_y + 2.2, middle_x + 1.8, y + size - 0.4, 0.2, 1.8)


# placement

# c1
UNIT = 37.0
UNIT_PITCH = 38.0
C1_SIDE = 2.0 + 4 * UNIT_PITCH + UNIT

# resistor rows
Y_TAP_LOW = C1_SIDE + 1.4
Y_RES = C1_SIDE + 4.0
X_R1 = 3.0
X_R2 = 31.0
Y_TAP_HIGH = Y_RES + 9.2

# amplifier
Y_N = Y_TAP_HIGH + 2.8
Y_TAIL = Y_N - 1.675
X_TG = 3.0
Y_TG_P = Y_N + 4.6
Y_TG_TAP = Y_N + 6.85
X_PAIR = 16.0
X_BIAS = 34.0
Y_REF = Y_N + 13.85
Y_STAGE1 = Y_N + 14.65
Y_OUT = Y_N + 15.45
Y_P = Y_N + 17.0
X_MIRROR = 14.15
X_CS = 40.0
X_CG = 60.0
Y_COMP = Y_N - 1.0
Y_COMP_REF = Y_N - 1.6
Y_NB = Y_N + 4.515
X_CN = 100.0
Y_CN = Y_OUT + 0.85
CN = 4.0
X_CN_DROP = X_CN - 1.5
Y_TAP_WELL = Y_N + 23.3
Y_PINS = Y_N + 25.0

# miller capacitor
X_CC = 154.0
Y_CC = Y_N - 1.0
CC = 24.0
Y_TOP_PINS = Y_CC + CC + 0.5


# c1 on one met3 sheet
for i in range(5):
    for j in range(5):
        mim(1.0 + i * UNIT_PITCH, 1.0 + j * UNIT_PITCH, UNIT)
box("met3", 0, 0, C1_SIDE, C1_SIDE)
for k in range(5):
    centre = 1.0 + k * UNIT_PITCH + UNIT / 2
    hwire("met4", 1.2, C1_SIDE - 1.2, centre, 4.0)
    vwire("met4", centre, 1.2, C1_SIDE - 1.2, 4.0)

# resistor banks
r2 = resistor_bank(X_R2, Y_RES, [50.0] * 10)
r1 = resistor_bank(X_R1, Y_RES + 8 * RES_PITCH, [20.0])[0]

# substrate tap rows
tap_low = tap_row(1.0, Y_TAP_LOW, C1_SIDE - 1.0, "p")
tap_high = tap_row(1.0, Y_TAP_HIGH, C1_SIDE - 1.0, "p")

# input pair, halves in abba order
# the dummies stand on their own diffusion with every terminal on vss, so that lvs drops them.
pair = mos(X_PAIR + 1.85, Y_N, 12.5, 1.0, 8, "nlvt")
pair_dummy_left = mos(X_PAIR, Y_N, 12.5, 1.0, 1, "nlvt")
pair_dummy_right = mos(pair.x1 + 0.27, Y_N, 12.5, 1.0, 1, "nlvt")
box("nsdm", X_PAIR - 0.125, Y_N - 0.125, pair_dummy_right.x1 + 0.125, pair.y1 + 0.125)
box("lvtn", X_PAIR - 0.18, Y_N - 0.18, pair_dummy_right.x1 + 0.18, pair.y1 + 0.18)

# substrate taps beside the pair
for tap_x in (X_PAIR - 1.4, pair_dummy_right.x1 + 0.4):
    tap(tap_x, Y_N, tap_x + 0.4, pair.y1 - 0.5, "p")
    vwire("met1", tap_x + 0.2, Y_TAP_HIGH, Y_N + 1.0, 0.4)

# tail units and the output sink
bias = mos(X_BIAS, Y_N, 4.0, 2.0, 6, "n")
sink2 = mos(bias.x1 + 0.27, Y_N + 2.0, 2.0, 2.0, 1, "n")
box("nsdm", bias.x0 - 0.125, Y_N - 0.125, sink2.x1 + 0.125, bias.y1 + 0.125)

# common-gate buffers of the miller capacitor, stage1 side and stage1_ref side
cg_dummy_left = mos(X_CG, Y_N, 5.0, 1.0, 1, "nlvt")
cg = mos(cg_dummy_left.x1 + 0.27, Y_N, 5.0, 1.0, 2, "nlvt")
cg_ref = mos(cg.x1 + 0.27, Y_N, 5.0, 1.0, 2, "nlvt")
cg_dummy_right = mos(cg_ref.x1 + 0.27, Y_N, 5.0, 1.0, 1, "nlvt")
box("nsdm", X_CG - 0.125, Y_N - 0.125, cg_dummy_right.x1 + 0.125, cg.y1 + 0.125)
box("lvtn", X_CG - 0.18, Y_N - 0.18, cg_dummy_right.x1 + 0.18, cg.y1 + 0.18)

# their sinks, two fingers each between vss columns, dummies at the ends
X_SINKS = cg_dummy_right.x1 + 2.0
sinks = mos(X_SINKS, Y_N + 1.0, 3.0, 8.0, 6, "n")

# fast-settle gate and inverter
# the nmos are aligned at the top and the pmos at the bottom, so that the dummy gate straps
# clear the longer switch columns.
Y_TG_N = Y_N + 1.0
tg_n = {
    "dm_hold": mos(X_TG, Y_TG_N - 0.5, 0.5, 0.15, 1, "n"),
    "sw": mos(X_TG + 1.3, Y_TG_N - 1.0, 1.0, 0.15, 1, "n"),
    "dm_inn": mos(X_TG + 2.6, Y_TG_N - 0.5, 0.5, 0.15, 1, "n"),
    "inv": mos(X_TG + 4.2, Y_TG_N - 0.42, 0.42, 0.15, 1, "n"),
}
tg_p = {
    "dm_hold": mos(X_TG, Y_TG_P, 0.5, 0.15, 1, "p"),
    "sw": mos(X_TG + 1.3, Y_TG_P, 1.0, 0.15, 1, "p"),
    "dm_inn": mos(X_TG + 2.6, Y_TG_P, 0.5, 0.15, 1, "p"),
    "inv": mos(X_TG + 4.2, Y_TG_P, 0.84, 0.15, 1, "p"),
}
box("nsdm", X_TG - 0.125, Y_TG_N - 1.125, tg_n["inv"].x1 + 0.125, Y_TG_N + 0.125)
box("psdm", X_TG - 0.125, Y_TG_P - 0.125, tg_p["inv"].x1 + 0.125, Y_TG_P + 1.125)
tg_tap = tap_row(X_TG, Y_TG_TAP, tg_p["inv"].x1, "n")
box("nwell", X_TG - 0.4, Y_TG_P - 1.1, tg_p["inv"].x1 + 0.4, Y_TG_TAP + 0.75)

# mirror load
mirror_left = mos(X_MIRROR, Y_P, 4.0, 4.0, 2, "plvt")
mirror_right = mos(mirror_left.x1 + 0.27, Y_P, 4.0, 4.0, 2, "plvt")
box("lvtn", mirror_left.x0 - 0.18, Y_P - 0.18, mirror_right.x1 + 0.18, Y_P + 4.18)
box("psdm", mirror_left.x0 - 0.125, Y_P - 0.125, mirror_right.x1 + 0.125, Y_P + 4.125)

# output device
cs = mos(X_CS, Y_P, 5.0, 0.3, 16, "p")

# power-down hold of stage1, w=0.5 l=0.5 hvt, in the output device's well. the gap keeps the
# p+ implants 0.38 um apart and the hvt implant off the output device's diffusion
hold_pd = mos(cs.x1 + 0.7, Y_P, 0.5, 0.5, 1, "p")
box("hvtp", hold_pd.x0 - 0.18, hold_pd.y0 - 0.18, hold_pd.x1 + 0.18, hold_pd.y1 + 0.18)

# n-well and its tap row
well_tap = tap_row(mirror_left.x0, Y_TAP_WELL, hold_pd.x1, "n")
box("nwell", mirror_left.x0 - 0.55, Y_P - 1.1, hold_pd.x1 + 0.5, Y_TAP_WELL + 0.7)

# miller capacitor
mim(X_CC, Y_CC, CC)
box("met3", X_CC - 1.0, Y_CC - 1.0, X_CC + CC + 1.0, Y_CC + CC + 1.0)

# neutralizing capacitor, its bottom plate on the out bus
box("capm", X_CN, Y_CN, X_CN + CN, Y_CN + CN)
box("met3", X_CN - 0.3, Y_OUT - 0.15, X_CN + CN + 0.3, Y_CN + CN + 0.3)
cuts("via3", X_CN + 1.3, Y_CN + 1.3, X_CN + CN - 1.3, Y_CN + CN - 1.3, 0.2, 0.2)
box("met4", X_CN + 1.2, Y_CN + 1.2, X_CN + CN - 1.2, Y_CN + CN - 1.2)


# wiring

# vss
vwire("met1", 1.2, Y_TAP_LOW, Y_TAP_HIGH + 0.41, 0.4)
vwire("met1", C1_SIDE - 1.2, Y_TAP_LOW, Y_TAP_HIGH + 0.41, 0.4)
dummy_strip_tie(r2[0], tap_low)
dummy_strip_tie(r2[9], tap_high)

# det_n
stack(0.35, C1_SIDE / 2, "met2", "met3")

# r2 in series
for k in range(1, 8):
    end = k % 2
    (xa, ya), (xb, yb) = r2[k][end], r2[k + 1][end]
    vwire("met1", xa, ya - 0.125, yb + 0.125, 1.2)

# fb is kept apart from out, which the level above joins to it, so that the loop can be
# opened on this cell. it is brought up in met4 to the top edge beside out.
fb_x, fb_y = r2[1][0]
stack(fb_x, fb_y, "met1", "met4")
vwire("met4", fb_x, fb_y - 0.25, Y_TOP_PINS + 0.3, 0.6)
hwire("met4", fb_x - 0.3, X_CC - 2.2, Y_TOP_PINS, 0.6)

# inn
inn_y = r1[1][1]
hwire("met1", r1[1][0], r2[8][0][0], inn_y, 0.25)
X_INN_DROP = 29.5
Y_INN_RUN = Y_RES + 8.0
X_INN_RISE = X_PAIR - 0.6
stack(X_INN_DROP, inn_y, "met1", "met2")
vwire("met2", X_INN_DROP, inn_y, Y_INN_RUN + 0.15, 0.3)
hwire("met2", X_INN_RISE - 0.15, X_INN_DROP + 0.15, Y_INN_RUN, 0.3)

# hold
hold_x, hold_y = X_TG + 1.2, r1[0][1]
stack(hold_x, hold_y, "met1", "met4")
vwire("met4", hold_x, 1.0 + 4 * UNIT_PITCH + UNIT / 2, hold_y + 0.25, 2.0)

# input pair
columns(pair, [0, 2, 4, 6, 8], Y_TAIL, via=True)
columns(pair, [1, 7], Y_REF, via=True)
columns(pair, [3, 5], Y_STAGE1, via=True)
gate_bar(pair, [0, 1, 6, 7], -1, reach=X_INN_RISE - 0.2)
stack(X_INN_RISE, Y_N - BAR_GAP - BAR / 2, "li", "met2")
X_DET_P = pair_dummy_right.x1 + 0.9
gate_bar(pair, [2, 3, 4, 5], +1, reach=X_DET_P + 0.25)
stack(X_DET_P, pair.y1 + BAR_GAP + BAR / 2, "li", "met3")
vwire("met3", X_DET_P, pair.y1 + BAR_GAP + BAR / 2, Y_PINS, 0.5)
tie_dummy(pair_dummy_left, 0, 0, +1)
tie_dummy(pair_dummy_right, 0, 1, -1)
for dummy in (pair_dummy_left, pair_dummy_right):
    columns(dummy, [0, 1], tap_high)

# tail and sinks
columns(bias, [0, 1, 3, 5], tap_high)
columns(bias, [2, 4], Y_TAIL, via=True)
columns(bias, [6], Y_OUT, via=True)
columns(sink2, [0], tap_high)
columns(sink2, [1], Y_OUT, via=True)
hwire("met2", pair.cols[0] - 0.16, bias.cols[4] + 0.16, Y_TAIL, 0.3)
X_NB = bias.x0 - 0.7
gate_bar(bias, [1, 2, 3, 4, 5], +1, reach=X_NB - 0.25)
gate_bar(sink2, [0], +1, reach=bias.gates[5][1])
stack(X_NB, bias.y1 + BAR_GAP + BAR / 2, "li", "met3")
vwire("met3", X_NB, bias.y1 + BAR_GAP + BAR / 2, Y_PINS, 0.5)
tie_dummy(bias, 0, 0, -1)

# mirror load
columns(mirror_left, [0, 1], well_tap)
columns(mirror_right, [1, 2], well_tap)
columns(mirror_left, [2], Y_REF, via=True)
columns(mirror_right, [0], Y_STAGE1, via=True)
hwire("met2", pair.cols[1] - 0.16, X_CN_DROP, Y_REF, 0.3)
ref_bar = gate_bar(mirror_left, [1], -1, reach=mirror_right.gates[0][1])
gate_bar(mirror_right, [0], -1)
box("poly", mirror_left.gates[1][1], ref_bar - BAR / 2, mirror_right.gates[0][0], ref_bar + BAR / 2)
stack(mirror_left.cols[2], ref_bar, "li", "met1")
tie_dummy(mirror_left, 0, 0, +1)
tie_dummy(mirror_right, 1, 2, +1)

# output device
columns(cs, [0, 1] + list(range(3, 16, 2)) + [16], well_tap)
columns(cs, list(range(2, 15, 2)), Y_OUT, via=True)
X_CS_GATE = cs.x0 - 0.6
cs_bar = gate_bar(cs, list(range(1, 15)), -1, reach=X_CS_GATE - 0.25)
stack(X_CS_GATE, cs_bar, "li", "met1")
vwire("met1", X_CS_GATE, Y_STAGE1 - 0.16, cs_bar, 0.3)
stack(X_CS_GATE, Y_STAGE1, "met1", "met2")
tie_dummy(cs, 0, 0, +1)
tie_dummy(cs, 15, 16, +1)

# power-down hold: source to the well tap, drain down to the stage1 bus, gate up to its port
columns(hold_pd, [0], well_tap)
columns(hold_pd, [1], Y_STAGE1, via=True)
X_PDB = hold_pd.x1 + 0.7
pdb_bar = gate_bar(hold_pd, [0], +1, reach=X_PDB + 0.25)
stack(X_PDB, pdb_bar, "li", "met3")
vwire("met3", X_PDB, pdb_bar, Y_PINS, 0.5)

# common-gate buffers and sinks
columns(cg, [0, 2], Y_COMP, via=True)
columns(cg, [1], Y_STAGE1, via=True)
columns(cg_ref, [0, 2], Y_COMP_REF, via=True)
columns(cg_ref, [1], Y_REF, via=True)
columns(sinks, [2], Y_COMP, via=True)
columns(sinks, [0, 1, 3, 5, 6], tap_high)
columns(sinks, [4], Y_COMP_REF, via=True)
for dummy in (cg_dummy_left, cg_dummy_right):
    columns(dummy, [0, 1], tap_high)
tie_dummy(cg_dummy_left, 0, 0, -1)
tie_dummy(cg_dummy_right, 0, 1, -1)
tie_dummy(sinks, 0, 0, -1)
tie_dummy(sinks, 5, 6, -1)
hwire("met2", cg.cols[0] - 0.16, X_CC - 2.0, Y_COMP, 0.3)
hwire("met2", cg_ref.cols[0] - 0.16, sinks.cols[4] + 0.16, Y_COMP_REF, 0.3)

# nb from the tail's gate contact to the buffers and sinks
X_NB_CG = cg_dummy_right.x1 + 0.8
X_NB_SINKS = sinks.x1 + 0.8
cg_bar = gate_bar(cg, [0, 1], +1, reach=cg_ref.gates[1][1])
gate_bar(cg_ref, [0, 1], +1, reach=X_NB_CG + 0.25)
box("poly", cg.gates[1][1], cg_bar - BAR / 2, cg_ref.gates[0][0], cg_bar + BAR / 2)
stack(X_NB_CG, cg_bar, "li", "met2")
vwire("met2", X_NB_CG, Y_NB - 0.15, cg_bar + 0.15, 0.3)
gate_bar(sinks, [1, 2, 3, 4], +1, reach=X_NB_SINKS + 0.25)
stack(X_NB_SINKS, Y_NB, "li", "met2")
hwire("met2", X_NB, X_NB_SINKS, Y_NB, 0.3)

# comp up to the miller capacitor's top plate
vwire("met2", X_CC - 2.0, Y_COMP - 0.15, Y_CC + CC / 2, 0.3)
stack(X_CC - 2.0, Y_CC + CC / 2, "met2", "met4")
hwire("met4", X_CC - 2.0, X_CC + 1.0, Y_CC + CC / 2, 1.0)

# stage1_ref up to the neutralizing capacitor's top plate
stack(X_CN_DROP, Y_REF, "met2", "met4")
vwire("met4", X_CN_DROP, Y_REF - 0.25, Y_CN + CN / 2 + 0.3, 0.6)
hwire("met4", X_CN_DROP - 0.3, X_CN + CN / 2, Y_CN + CN / 2, 0.6)

# stage1 and out buses
hwire("met2", pair.cols[3] - 0.16, cg.cols[1] + 0.16, Y_STAGE1, 0.3)
hwire("met2", cs.cols[2] - 0.16, X_CC - 0.7, Y_OUT, 0.3)
stack(X_CC - 0.7, Y_OUT, "met2", "met3")
stack(X_CN + CN / 2, Y_OUT, "met2", "met3")
stack(X_CC - 0.7, Y_TOP_PINS, "met3", "met4")

# fast-settle gate
tg_hold = [("dm_hold", 0), ("dm_hold", 1), ("sw", 0)]
tg_inn = [("sw", 1), ("dm_inn", 0), ("dm_inn", 1)]
for name, col in tg_hold + tg_inn + [("inv", 0)]:
    vwire("met1", tg_n[name].cols[col], tg_n[name].middle, tg_p[name].middle, 0.23)
Y_TG_HOLD = Y_N + 2.16
Y_TG_INN = Y_N + 2.76
x_hold = [tg_n[name].cols[col] for name, col in tg_hold]
x_inn = [tg_n[name].cols[col] for name, col in tg_inn]
hwire("met1", x_hold[0] - 0.16, x_hold[-1] + 0.16, Y_TG_HOLD, 0.32)
hwire("met1", x_inn[0] - 0.16, x_inn[-1] + 0.16, Y_TG_INN, 0.32)
stack(hold_x, Y_TG_HOLD, "met1", "met2")
vwire("met2", hold_x, hold_y, Y_TG_HOLD, 0.3)
stack(x_inn[-1], Y_TG_INN, "met1", "met2")
hwire("met2", x_inn[-1], X_INN_RISE + 0.15, Y_TG_INN, 0.3)
vwire("met2", X_INN_RISE, Y_INN_RUN - 0.15, Y_TG_INN + 0.15, 0.3)
columns(tg_n["inv"], [1], tap_high)
columns(tg_p["inv"], [1], tg_tap)

# fs_bb_n
inv_out = tg_n["inv"].cols[0]
for name in ("dm_hold", "dm_inn"):
    gate_bar(tg_n[name], [0], +1, reach=inv_out + 0.085)
gate_bar(tg_p["sw"], [0], +1, reach=inv_out + 0.085)
vwire("li", inv_out, tg_n["inv"].middle, tg_n["inv"].y1 + BAR_GAP + BAR, 0.17)
vwire("li", inv_out, tg_p["inv"].middle, tg_p["sw"].y1 + BAR_GAP + BAR, 0.17)

# fs_bb
X_FS = X_TG - 0.8
inv_gate = tg_n["inv"].gates[0]
box("poly", inv_gate[0], tg_n["inv"].y1, inv_gate[1], tg_p["inv"].y0)
for name in ("dm_hold", "dm_inn", "inv"):
    fs_top = gate_bar(tg_p[name], [0], -1, reach=X_FS - 0.25)
fs_bottom = gate_bar(tg_n["sw"], [0], -1, reach=X_FS - 0.25)
stack(X_FS, fs_top, "li", "met1")
stack(X_FS, fs_bottom, "li", "met1")
vwire("met1", X_FS, fs_bottom, fs_top, 0.3)

# gate well to vdd
x_vdd = tg_p["inv"].cols[1]
stack(x_vdd, tg_tap, "met1", "met2")
vwire("met2", x_vdd, tg_tap, well_tap, 0.3)
hwire("met2", x_vdd, mirror_left.x0 + 0.3, well_tap, 0.3)
stack(mirror_left.x0 + 0.3, well_tap, "met1", "met2")


# ports
label("met3", "det_n", 0.35, C1_SIDE / 2)
label("met3", "det_p", X_DET_P, Y_PINS - 0.3)
label("met3", "nb", X_NB, Y_PINS - 0.3)
label("met3", "pdb", X_PDB, Y_PINS - 0.3)
label("met4", "out", X_CC - 0.7, Y_TOP_PINS)
label("met4", "fb", X_CC - 2.5, Y_TOP_PINS)
label("met1", "fs_bb", X_FS, (fs_top + fs_bottom) / 2)
label("met1", "vdd", mirror_left.x0 + 1.0, well_tap)
label("met1", "vss", 1.2, tap_high)

path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/wur_bbamp.gds"
os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
layout.write(path)
