import math
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "hvtp": (78, 44),
}
TEXT = {"met1": (68, 5), "met4": (71, 5)}

# cut size and space
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17),
       "via2": (0.20, 0.20), "via3": (0.20, 0.20)}

# metal, cut to the next metal up, pad around a single cut
STACK = [("li", "mcon", 0.33), ("met1", "via1", 0.32), ("met2", "via2", 0.37),
         ("met3", "via3", 0.50), ("met4", None, 0.50)]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("wur_det")


def snap(value):
    return round(value / 0.005) * 0.005


def snap_down(value):
    return math.floor(value / 0.005 + 1e-6) * 0.005


def rect(layer, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def label(layer, name, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def cuts(layer, x0, y0, x1, y1):
    # centred array of cuts inside the box, at least one
    size, space = CUT[layer]
    pitch = size + space
    nx = max(1, int((x1 - x0 + space + 1e-6) // pitch))
    ny = max(1, int((y1 - y0 + space + 1e-6) // pitch))
    ox = snap_down(x0 + (x1 - x0 - nx * pitch + space) / 2)
    oy = snap_down(y0 + (y1 - y0 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


def via(layer, x, y):
    size = CUT[layer][0]
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, bottom, upper):
    names = [level[0] for level in STACK]
    for metal, cut, pad in STACK[names.index(bottom):names.index(upper) + 1]:
        rect(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        if metal != upper:
            via(cut, x, y)


def tap(kind, x0, y0, x1, y1):
    rect("tap", x0, y0, x1, y1)
    rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    rect("li", x0, y0 + 0.05, x1, y1 - 0.05)


def contact_strip(x, y0, y1, metal=True):
    # source or drain contacts on x from y0 to y1; metal is True, False or a list of spans
    cuts("licon", x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06)
    rect("li", x - 0.085, y0 + 0.1, x + 0.085, y1 - 0.1)
    for low, high in [(y0, y1)] if metal is True else metal or []:
        cuts("mcon", x - 0.085, low + 0.13, x + 0.085, high - 0.13)
        rect("met1", x - 0.13, low + 0.05, x + 0.13, high - 0.05)


def follower(x, y, gate_top, gate_bottom, source_strap, drain_strap, width=10.0):
    """pfet_01v8_lvt l=0.5 on x, in its own n-well tapped beside the source.

    The diffusion ends at y + 5 and a unit wider than 10 um grows downwards. Source and drain
    are contacted over 3.3 and 2.6 um at opposite ends of the width, because full-width contact
    strips add to the gate's capacitance to det_p and vss. The source span is the longer one,
    so that it reaches both the det_p and the det_n strap.
    """
    low, high = y + 5 - width, y + 5
    rect("diff", x - 0.54, low, x + 0.54, high)
    rect("psdm", x - 0.665, low - 0.125, x + 0.665, high + 0.125)
    rect("lvtn", x - 0.43, low - 0.18, x + 0.43, high + 0.18)
    rect("poly", x - 0.25, low - 0.485, x + 0.25, high + 0.485)
    rect("nwell", x - 1.35, low - 0.2, x + 0.72, high + 0.2)

    source, drain = x - 0.39, x + 0.39
    contact_strip(source, y + source_span[0], y + source_span[1], [(source_strap - 0.3, source_strap + 0.3)])
    contact_strip(drain, y + drain_span[0], y + drain_span[1], [(drain_strap - 0.6, drain_strap + 0.6)])
    tap("n", x - 1.17, low, x - 0.88, high)
    rect("li", x - 1.17, y + source_span[0] + 0.1, source, y + source_span[1] - 0.1)

    for used, yc in ((gate_top, high + 0.32), (gate_bottom, low - 0.32)):
        if used:
            rect("licon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
            rect("li", x - 0.25, yc - 0.085, x + 0.25, yc + 0.085)
            rect("npc", x - 0.185, yc - 0.185, x + 0.185, yc + 0.185)
    return source, drain


def current_unit(x, y, dummy):
    """pfet_01v8 w=4 l=2 with its diffusion from (x, y); the gate meets the row's pb bar."""
    rect("diff", x, y, x + 2.58, y + 4)
    rect("poly", x + 0.29, y - 0.13, x + 2.29, y + (4.6 if dummy else 4.2))
    cuts("licon", x + 0.39, y + 4.315, x + 2.19, y + 4.485)
    source, drain = x + 0.15, x + 2.43
    contact_strip(source, y, y + 4, metal=not dummy)
    contact_strip(drain, y, y + 4, metal=not dummy)
    if dummy:
        # gate, source and drain to the tap row below
        rect("li", source - 0.085, y - 0.7, source + 0.085, y + 4.5)
        rect("li", source - 0.085, y + 4.3, drain + 0.085, y + 4.5)
        rect("li", drain - 0.085, y + 0.1, drain + 0.085, y + 4.5)
    return source, drain


def resistor(start, across, length, axis, metal=(True, True)):
    """res_high_po_0p35 strip along axis; start is the poly end, across the centre line."""
    def part(layer, a0, b0, a1, b1):
        if axis == "x":
            rect(layer, start + a0, across + b0, start + a1, across + b1)
        else:
            rect(layer, across + b0, start + a0, across + b1, start + a1)

    total = length + 4.16
    part("poly", 0, -0.175, total, 0.175)
    part("polyres", 2.08, -0.175, 2.08 + length, 0.175)
    for head, head_metal in zip((0, total - 2.16), metal):
        part("licon", head + 0.08, -0.095, head + 2.08, 0.095)
        part("li", head, -0.175, head + 2.16, 0.175)
        if head_metal:
            for k in range(6):
                part("mcon", head + 0.095 + 0.36 * k, -0.085, head + 0.265 + 0.36 * k, 0.085)
            part("met1", head + 0.035, -0.16, head + 2.125, 0.16)


def resistor_implants(x0, y0, x1, y1):
    # around the poly of a group of strips
    if x1 - x0 < y1 - y0:
        rect("rpm", x0 - 0.46, y0 - 0.2, x1 + 0.46, y1 + 0.2)
    else:
        rect("rpm", x0 - 0.2, y0 - 0.46, x1 + 0.2, y1 + 0.46)
    rect("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    rect("psdm", x0 - 0.66, y0 - 0.66, x1 + 0.66, y1 + 0.66)


def mim(x0, y0, size, contact, plate_down=0.14):
    """cap_mim_m3_1 with its capm from (x0, y0); contact is the top plate's via3 field."""
    rect("capm", x0, y0, x0 + size, y0 + size)
    rect("met3", x0 - 0.14, y0 - plate_down, x0 + size + 0.14, y0 + size + 0.14)
    cx0, cy0, cx1, cy1 = contact
    rect("met4", cx0 - 0.1, cy0 - 0.1, cx1 + 0.1, cy1 + 0.1)
    cuts("via3", cx0, cy0, cx1, cy1)


def band_switches(foot, side):
    """xrgon over xrgoff beside an rg foot, side +1 to its right or -1 to its left.

    The nmos source row lies under the vb rail. The pmos sits below it in its own n-well at
    vdd, far enough from the held-off unit's well, and its gate turns up beside the nmos.
    Returns the place of the shared gate's contact.
    """
    def at(offset):
        return foot + side * offset

    def span(near, far):
        return sorted((at(near), at(far)))

    # xrgon, w=2 along the rail
    rect("diff", at(1.0), 0.55, at(3.0), 1.28)
    rect("nsdm", at(0.875), 0.425, at(3.125), 1.405)
    left, right = span(1.06, 2.94)
    for low, high in ((0.61, 0.78), (1.05, 1.22)):
        cuts("licon", left, low, right, high)
        rect("li", left - 0.08, low, right + 0.08, high)
        cuts("mcon", left, low, right, high)
    rect("li", at(0), 0.61, at(1.0), 0.78)
    rect("met1", at(0), 0.58, at(2.97), 0.81)

    # xrgoff, w=0.5 l=0.5 hvt
    # The p+ implant runs on into the ring's, because the gap between them would be under the
    # implant spacing.
    rect("diff", at(2.48), -1.2, at(2.98), -0.12)
    rect("psdm", at(2.355), ring[3] - 0.125, at(3.105), 0.005)
    rect("hvtp", at(2.3), -1.38, at(3.16), 0.06)
    left, right = span(2.645, 2.815)
    rect("licon", left, -1.14, right, -0.97)
    rect("licon", left, -0.35, right, -0.18)
    rect("li", at(0), -0.35, at(2.895), -0.18)
    rect("li", at(2.045), -1.14, at(2.895), -0.97)
    left, right = span(1.9, 2.19)
    tap("n", left, -1.2, right, -0.75)
    stack(at(2.045), -0.975, "li", "met2")
    rect("nwell", at(1.72), -1.38, at(3.16), 0.06)

    # shared gate
    rect("poly", at(0.87), 0.84, at(3.305), 0.99)
    rect("poly", at(2.35), -0.91, at(3.305), -0.41)
    rect("poly", at(3.155), -0.91, at(3.305), 0.99)
    gate = at(3.23)
    rect("poly", gate - 0.135, 0.045, gate + 0.135, 0.375)
    rect("licon", gate - 0.085, 0.125, gate + 0.085, 0.295)
    rect("npc", gate - 0.185, 0.025, gate + 0.185, 0.395)
    stack(gate, 0.21, "li", "met1")
    return gate, 0.21


# current source array
unit_pitch, row_pitch = 2.9, 5.6
columns, rows = 26, 4
array_right = (columns - 1) * unit_pitch + 2.58
pattern = ["ABCCBA" * 4, "BCAACB" * 4, "CABBAC" * 4, "ABCCBA" * 4]
branch = {"A": ("det_p", "sdet"), "B": ("det_n", "srep1"), "C": ("det_n", "srep2")}
bus_offset = {"det_p": 0.25, "sdet": 1.25, "srep1": 1.75, "srep2": 2.25, "det_n": 3.25}
shield_offset = (0.75, 2.75)
shield_strap = 32.6
trunk = {"pb": 76.35, "sdet": 76.95, "srep1": 77.55, "srep2": 78.15, "det_n": 78.75, "det_p": 79.35}
top_row = (rows - 1) * row_pitch

# degeneration resistors
strip_start, strip_length = -1.0, 95.0
strip_y = {"dummy_low": -6.5, "srep1": -5.5, "sdet": -4.5, "srep2": -3.5, "dummy_high": -2.5}
strip_end = strip_start + strip_length + 4.16
head_right = strip_end - 1.08
ring = (strip_start - 0.77, strip_y["dummy_low"] - 0.945, strip_end + 0.77, strip_y["dummy_high"] + 0.945)
ring_low, ring_high = ring[1] + 0.145, ring[3] - 0.145

# followers, cc and rg, one of each per band
xf, yf = 95.05, 7.0
follower_pitch = 3.4
source_span, drain_span = (-3.9, -0.6), (1.9, 4.5)
det_p_bus = row_pitch + bus_offset["det_p"] + 0.15
det_n_bus = bus_offset["det_n"] + 0.15
vss_bus = yf + 3.2
vb_rail, vdd_rail = 1.135, -1.0
row = [("dummy", -3.5), ("off", -2.5), ("rep", -1.5), ("det", -0.5),
       ("det", 0.5), ("rep", 1.5), ("off", 2.5), ("dummy", 3.5)]
off_width = 12.5
bands = [("", -1), ("_433", 1)]
cc_y, cc_size, cc_gap = 12.7, 10.0, 1.7
rg_offset, rg_start, rg_length = 14.55, -0.62, 20.0
rg_top = rg_start + rg_length + 3.08

# output capacitors
# crep is xcrep of the schematic, sized with the extracted wiring, n-wells and junctions for
# about twice det_p's capacitance on det_n, as the replica's half impedance needs
crep_x, cdet_x, cout_y = 1.0, 35.6, -6.6
crep_size, cdet_size = 28.7, 22.0
crep_top = 26.0
crep_y = crep_top - crep_size
crep_tap, cdet_tap = 21.2, 4.7

# current source array, one n-well at vdd
rect("nwell", -1.2, -0.95, array_right + 0.4, rows * row_pitch - 0.25)
rect("li", -1.0, -0.7, -0.7, rows * row_pitch - 0.5)
for r in range(rows + 1):
    tap("n", -1.0, r * row_pitch - 0.75, array_right + 0.2, r * row_pitch - 0.45)
    if r < rows:
        tap("n", -1.0, r * row_pitch - 0.45, -0.7, (r + 1) * row_pitch - 0.75)

first_gate, last_gate = unit_pitch + 0.29, (columns - 2) * unit_pitch + 2.29
for r in range(rows):
    y = r * row_pitch
    rect("poly", first_gate, y + 4.2, last_gate, y + 4.6)
    rect("li", first_gate, y + 4.3, last_gate, y + 4.5)
    rect("npc", 0.19, y + 4.215, array_right - 0.09, y + 4.585)
    rect("psdm", -0.125, y - 0.125, array_right + 0.125, y + 4.125)
    for c in range(columns):
        dummy = c in (0, columns - 1)
        source, drain = current_unit(c * unit_pitch, y, dummy)
        if not dummy:
            drain_net, source_net = branch[pattern[r][c - 1]]
            via("via1", source, y + bus_offset[source_net] + 0.15)
            via("via1", drain, y + bus_offset[drain_net] + 0.15)

    # row buses, det_p of the second row and det_n of the first run on to the followers
    for net, offset in bus_offset.items():
        right = trunk[net] + 0.25
        if r == 1 and net == "det_p":
            right = xf + 0.5 * follower_pitch - 0.14
        if r == 0 and net == "det_n":
            right = xf + 2.5 * follower_pitch - 0.14
        rect("met2", unit_pitch - 0.1, y + offset, right, y + offset + 0.3)
        via("via1", trunk[net], y + offset + 0.15)

    # vss shields between the output and source buses
    # The source buses follow vdd, so their coupling would put supply ripple on det_p and det_n.
    for offset in shield_offset:
        rect("met2", unit_pitch - 0.1, y + offset, trunk["pb"] - 0.5, y + offset + 0.3)
        stack(shield_strap, y + offset + 0.15, "met2", "met3")

    pb_contact = last_gate - 1.0
    via("mcon", pb_contact, y + 4.4)
    rect("met1", pb_contact - 0.2, y + 4.25, trunk["pb"] + 0.15, y + 4.55)

# trunks
rect("met1", trunk["pb"] - 0.15, 4.25, trunk["pb"] + 0.15, top_row + 4.55)
for net in ("sdet", "srep1", "srep2"):
    rect("met1", trunk[net] - 0.15, strip_y[net] - 0.25, trunk[net] + 0.15, top_row + bus_offset[net] + 0.4)
rect("met1", trunk["det_n"] - 0.15, bus_offset["det_n"] - 0.1, trunk["det_n"] + 0.15, crep_tap + 0.25)
rect("met1", trunk["det_p"] - 0.15, bus_offset["det_p"] - 0.1, trunk["det_p"] + 0.15, top_row + 0.65)

# degeneration resistors with a dummy strip each side, vdd at the left end
for name, ys in strip_y.items():
    resistor(strip_start, ys, strip_length, "x", metal=(not name.startswith("dummy"),) * 2)
resistor_implants(strip_start, strip_y["dummy_low"] - 0.175, strip_end, strip_y["dummy_high"] + 0.175)

tap("p", ring[0], ring[1], ring[2], ring[1] + 0.29)
tap("p", ring[0], ring[3] - 0.29, ring[2], ring[3])
tap("p", ring[0], ring[1] + 0.29, ring[0] + 0.29, ring[3] - 0.29)
tap("p", ring[2] - 0.29, ring[1] + 0.29, ring[2], ring[3] - 0.29)
rect("li", ring[0], ring[1] + 0.05, ring[0] + 0.29, ring[3] - 0.05)
rect("li", ring[2] - 0.29, ring[1] + 0.05, ring[2], ring[3] - 0.05)
for x in (strip_start + 1.2, head_right):
    rect("li", x - 0.15, ring_low, x + 0.15, strip_y["dummy_low"])
    rect("li", x - 0.15, strip_y["dummy_high"], x + 0.15, ring_high)

for net in ("srep1", "sdet", "srep2"):
    ys = strip_y[net]
    rect("met2", trunk[net] - 0.25, ys - 0.15, head_right + 0.2, ys + 0.15)
    via("via1", trunk[net], ys)
    via("via1", head_right, ys)
rect("met1", strip_start + 0.01, strip_y["srep1"] - 0.16, strip_start + 0.31, -0.45)
stack(strip_start + 0.16, -0.6, "li", "met1")

# followers, with the detector, replica and held-off pairs about one centre
for kind, k in row:
    x = xf + k * follower_pitch
    source_strap = {"det": det_p_bus, "rep": det_n_bus, "off": det_n_bus, "dummy": yf - 2.25}[kind]
    width = off_width if kind == "off" else 10.0
    source, drain = follower(x, yf, kind in ("det", "dummy"), kind in ("rep", "off"), source_strap, vss_bus, width)
    via("via1", drain, vss_bus)
    if kind != "dummy":
        via("via1", source, source_strap)
    if kind == "rep":
        rect("li", x - 0.085, vb_rail, x + 0.085, yf - 5.235)
        stack(x, vb_rail, "li", "met1")
    if kind == "off":
        stack(x, yf + 5 - width - 0.32, "li", "met2")
    if kind == "dummy":
        # gate, source, drain and well on vss, so that lvs drops it
        stack(x, yf + 5.32, "li", "met1")
        rect("met1", x - 0.16, yf + 5.16, drain + 0.13, yf + 5.48)
        rect("met1", drain - 0.13, source_strap - 0.15, drain + 0.13, yf + 5.3)
        rect("met1", source - 0.13, source_strap - 0.15, drain, source_strap + 0.15)

# rails under the row
# vdd comes from the array's bottom tap row, in li under the trunks, and runs on in met2 to the
# held-off gates and both band switches
foot_left, foot_right = xf - rg_offset, xf + rg_offset
rect("li", array_right - 0.1, vdd_rail - 0.085, array_right + 0.2, -0.5)
rect("li", array_right - 0.1, vdd_rail - 0.085, foot_left - 0.5, vdd_rail + 0.085)
stack(foot_left - 0.65, vdd_rail, "li", "met2")
rect("met2", foot_left - 0.835, vdd_rail - 0.15, foot_right - 1.86, vdd_rail + 0.15)
rect("met1", foot_left + 1.0, vb_rail - 0.145, foot_right - 1.0, vb_rail + 0.145)

# vss bus down to the ring, extended past the 433 mhz foot
rect("met2", xf - 3.5 * follower_pitch - 0.55, vss_bus - 0.15, foot_right + 1.2, vss_bus + 0.15)
via("via1", foot_right + 1.0, vss_bus)
rect("met1", foot_right + 0.85, ring_high - 0.16, foot_right + 1.15, vss_bus + 0.2)
tap("p", ring[2], ring[3] - 0.29, foot_right + 1.4, ring[3])
via("mcon", foot_right + 1.0, ring_high)

# cc straight above each detector gate, rg outside the row with its top strapped to the plate
# The top plate is contacted on a small field at its top edge, because met4 over the
# bottom plate and its fringe to the substrate are both charged to lna_out and gate.
select = {}
for band, side in bands:
    gate_x = xf + side * 0.5 * follower_pitch
    cc_x = xf + cc_gap if side > 0 else xf - cc_gap - cc_size
    contact = (cc_x + 4.0, cc_y + cc_size - 2.3, cc_x + 6.0, cc_y + cc_size - 0.3)
    mim(cc_x, cc_y, cc_size, contact)
    stack(gate_x, yf + 5.32, "li", "met3")
    rect("met3", gate_x - 0.25, yf + 5.135, gate_x + 0.25, cc_y)
    label("met4", "lna_out" + band, cc_x + cc_size / 2, cc_y + cc_size - 1.3)

    rg_x = xf + side * rg_offset
    resistor(rg_start, rg_x, rg_length, "y", metal=(True, False))
    resistor_implants(rg_x - 0.175, rg_start, rg_x + 0.175, rg_start + rg_length + 4.16)
    rect("psdm", rg_x - 0.835, ring[3], rg_x + 0.835, rg_start)
    stack(rg_x, rg_top, "li", "met3")
    plate_edge = cc_x + cc_size + 0.14 if side > 0 else cc_x - 0.14
    rect("met3", rg_x + side * 0.25, rg_top - 0.25, plate_edge - side * 0.2, rg_top + 0.25)

    select[band] = band_switches(rg_x, -side)

# output capacitors over the array, bottom plates down to the ring
# Their top plates are contacted on small fields too, which keeps the extracted wiring
# on det_p and det_n close to what the plates really add.
mim(crep_x, crep_y, crep_size, plate_down=0.85 + crep_y - cout_y,
    contact=(crep_x + crep_size - 2.3, crep_tap - 1.0, crep_x + crep_size - 0.3, crep_tap + 1.0))
mim(cdet_x, cout_y, cdet_size, plate_down=0.85,
    contact=(cdet_x + cdet_size - 2.3, cdet_tap - 1.0, cdet_x + cdet_size - 0.3, cdet_tap + 1.0))
for x in (5.0, 15.0, 25.0, 40.0, 50.0):
    stack(x, ring_low, "li", "met3")

# shield strap down to the ring, between the plates because via2 may not sit under a mim
rect("met3", shield_strap - 0.25, ring_low - 0.25, shield_strap + 0.25, top_row + shield_offset[1] + 0.4)
stack(shield_strap, ring_low, "li", "met3")
stack(trunk["det_p"], cdet_tap, "met1", "met4")
rect("met4", cdet_x + cdet_size - 1.0, cdet_tap - 0.25, trunk["det_p"] + 0.25, cdet_tap + 0.25)
stack(trunk["det_n"], crep_tap, "met1", "met4")
rect("met4", crep_x + crep_size - 1.0, crep_tap - 0.25, trunk["det_n"] + 0.25, crep_tap + 0.25)

# ports
label("met1", "vb", xf, vb_rail)
label("met1", "sel_868", *select[""])
label("met1", "sel_433", *select["_433"])
label("met1", "det_p", trunk["det_p"], 2.0)
label("met1", "det_n", trunk["det_n"], 10.0)
label("met1", "pb", trunk["pb"], 8.0)
label("met1", "vdd", strip_start + 0.16, -1.2)
label("met1", "vss", 5.0, ring_low)

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
