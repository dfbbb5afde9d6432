#!/usr/bin/env python3
"""lna_core layout"""

import argparse
import sys
from pathlib import Path

import gdstk

# device sizes, as in the schematic
M1_W = 1.0            # finger width
M1_L = 0.15
M1_NF = 36
M2_W = 5.0
M2_L = 0.15
M2_NF = 24
SW_W = 3.0            # trim switch finger width
SW_L = 0.15
SW_NF = 4
UP_W = 0.42           # trim pull-up, low-Vt
UP_L = 2.0
RG_W, RG_L = 4.0, 1.25        # res_generic_po, M1 gate
RSN_W, RSN_L = 1.0, 2.0       # res_generic_po, gate snubber
RG2_W, RG2_L = 0.35, 10.5     # res_high_po, g2 feed
RG2_ROOM = 21.0               # length kept free for Rg2
LG_R_W, LG_R_L = 2.0, 6.0     # res_generic_po, low-gain shunt
LG_SW_W = 6.0                 # low-gain switch finger width
LG_SW_L = 0.15
LG_SW_NF = 8
LG_RH_W, LG_RH_L = 0.35, 40.0  # res_high_po, off-drain hold

# MIM sides (square, W = L)
C_UNIT = 5.0
C_C = 18.8
C_G2 = 22.9
C_S = 100.0
C_OUT = 14.0
C_FIX = 3.0
C_SN = 7.0
C_IN = 6.5
C_VB1 = 72.0
C_VB2 = 40.0
C_DEC = 224.0
C_LG = 38.0

# trim bank map, bottom row first, with each unit's bit (None is the dummy)
BANK = [
    [3, 2, 3, 3],
    [2, 1, 2, 3],
    [3, 0, 1, 2],
    [None, 3, 3, 3],
]

# layers (GDS layer, datatype)
NWELL = (64, 20)
LVTN = (125, 44)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

METALS = [LI, MET1, MET2, MET3, MET4]
# cut from each metal to the next (layer, size, spacing, margin to the metal edge)
CUTS = {
    LI: (MCON, 0.17, 0.19, 0.06),
    MET1: (VIA1, 0.15, 0.17, 0.085),
    MET2: (VIA2, 0.20, 0.20, 0.085),
    MET3: (VIA3, 0.20, 0.20, 0.09),
}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0 = snap(min(x0, x1)), snap(min(y0, y1))
        self.x1, self.y1 = snap(max(x0, x1)), snap(max(y0, y1))

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0


class Drawing:
    def __init__(self, name):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.lib.new_cell(name)

    def rect(self, layer, box):
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1),
                                      layer=layer[0], datatype=layer[1]))
        return box

    def cuts(self, layer, box, size, space, margin, rows=None):
        """Centred array of square cuts inside box less margin."""
        inner = box.grow(-margin)
        pitch = size + space
        nx = int((inner.w + space) / pitch + 1e-6)
        ny = int((inner.h + space) / pitch + 1e-6)
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for a {layer} cut in {vars(box)}")
        x0 = snap(inner.cx - (nx * pitch - space) / 2)
        y0 = snap(inner.cy - (ny * pitch - space) / 2)
        for j in range(ny):
            if rows and j % rows:
                continue
            for i in range(nx):
                xa, ya = x0 + i * pitch, y0 + j * pitch
                self.rect(layer, Box(xa, ya, xa + size, ya + size))

    def stack(self, box, bottom, top):
        """Metal on every level from bottom to top over box, with the cuts between."""
        start, stop = METALS.index(bottom), METALS.index(top)
        for level in range(start, stop + 1):
            self.rect(METALS[level], box)
        for level in range(start, stop):
            layer, size, space, margin = CUTS[METALS[level]]
            self.cuts(layer, box, size, space, margin)
        return box

    def label(self, layer, box, text):
        self.rect(PIN[layer], box)
        self.cell.add(gdstk.Label(text, (box.cx, box.cy), layer=LABEL[layer][0],
                                  texttype=LABEL[layer][1]))


# tap ring

def tap_ring(dr, inner, width, kind):
    """Substrate (p) or well (n) tap ring around inner, to met1."""
    outer = inner.grow(width)
    sides = [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
             Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]
    implant = PSDM if kind == "p" else NSDM
    for side in sides:
        dr.rect(TAP, side)
        dr.rect(LI, side)
        dr.rect(MET1, side)
    for side in sides[:2]:
        dr.cuts(LICON, side, 0.17, 0.17, 0.12)
        dr.cuts(MCON, side, 0.17, 0.19, 0.12)
    for side in sides[2:]:
        trimmed = side.grow(0, -0.1)
        dr.cuts(LICON, Box(trimmed.x0, trimmed.y0 + 0.3, trimmed.x1, trimmed.y1 - 0.3), 0.17, 0.17, 0.12)
        dr.cuts(MCON, Box(trimmed.x0, trimmed.y0 + 0.3, trimmed.x1, trimmed.y1 - 0.3), 0.17, 0.19, 0.12)
    for side in sides:
        dr.rect(implant, side.grow(0.125))
    return outer, sides


# multi-finger nfet

SD = 0.29        # source or drain strip with one licon column
RING_GAP = 1.0   # diffusion to the inner edge of the guard ring
RING_W = 0.41


def nfet_diffusion(dr, x, y, w, l, nf):
    """Diffusion and n+ implant of nf fingers; the finger pitch and width."""
    pitch = l + SD
    dw = nf * l + (nf + 1) * SD
    diff = dr.rect(DIFF, Box(x, y, x + dw, y + w))
    dr.rect(NSDM, diff.grow(0.125))
    return pitch, dw, diff


def nfet(dr, x, y, w, l, nf, ring=True, both=False):
    """nfet with its sources on a met2 bus below, drains on a met3 bus over the
    device and the gates on a met1 and met2 bar above. With both, the gates are
    strapped below too, and the sources reach their bus on met2. Source first."""
    if both:
        return nfet_both(dr, x, y, w, l, nf, ring)
    pitch, dw, diff = nfet_diffusion(dr, x, y, w, l, nf)

    # draw the gates and their strap
    for k in range(nf):
        gx = x + SD + k * pitch
        dr.rect(POLY, Box(gx, y - 0.13, gx + l, y + w + 0.32))
    strap = dr.rect(POLY, Box(x, y + w + 0.30, x + dw, y + w + 0.65))
    dr.cuts(LICON, Box(x + 0.05, strap.y0 + 0.09, x + dw - 0.05, strap.y0 + 0.26), 0.17, 0.17, 0)
    dr.rect(NPC, Box(x - 0.05, y + w + 0.28, x + dw + 0.05, y + w + 0.67))
    gate_li = dr.rect(LI, Box(x, y + w + 0.31, x + dw, y + w + 0.64))
    dr.rect(MET1, gate_li)
    dr.cuts(MCON, gate_li, 0.17, 0.19, 0.06)
    dr.cuts(VIA1, gate_li, 0.15, 0.17, 0.085)
    gate = dr.rect(MET2, gate_li)

    # contact the sources and drains
    src_bus = dr.rect(MET2, Box(x, y - 1.2, x + dw, y - 0.35))
    drn_bus = dr.rect(MET3, Box(x, y, x + dw, y + w))
    for i in range(nf + 1):
        sx = x + i * pitch
        column = Box(sx + 0.06, y + 0.06, sx + 0.23, y + w - 0.06)
        dr.cuts(LICON, column, 0.17, 0.17, 0)
        dr.rect(LI, Box(sx + 0.06, y - 0.02, sx + 0.23, y + w + 0.02))
        dr.cuts(MCON, column, 0.17, 0.19, 0)
        if i % 2:
            dr.rect(MET1, Box(sx + 0.015, y, sx + 0.275, y + w))
            dr.cuts(VIA1, Box(sx + 0.07, y + 0.085, sx + 0.22, y + w - 0.085), 0.15, 0.17, 0)
            dr.rect(MET2, Box(sx, y, sx + SD, y + w))
            dr.cuts(VIA2, Box(sx + 0.045, y + 0.085, sx + 0.245, y + w - 0.085), 0.2, 0.2, 0)
        else:
            dr.rect(MET1, Box(sx + 0.015, y - 1.2, sx + 0.275, y + w))
            dr.cuts(VIA1, Box(sx + 0.07, y - 1.2 + 0.085, sx + 0.22, y - 0.35 - 0.085), 0.15, 0.17, 0)

    result = {"diff": diff, "gate": gate, "src": src_bus, "drn": drn_bus}
    if ring:
        inner = Box(x - RING_GAP, y - 1.8, x + dw + RING_GAP, y + w + 1.25)
        outer, sides = tap_ring(dr, inner, RING_W, "p")
        result.update(ring=outer, ring_inner=inner, ring_sides=sides)
    return result


STRAP = 1.05     # gate strap, three rows of licon
STRAP_GAP = 0.13  # gate end cap, diffusion to strap


def nfet_both(dr, x, y, w, l, nf, ring):
    pitch, dw, diff = nfet_diffusion(dr, x, y, w, l, nf)

    # strap the gates above and below, each strap with three rows of licon
    for k in range(nf):
        gx = x + SD + k * pitch
        dr.rect(POLY, Box(gx, y - STRAP_GAP, gx + l, y + w + STRAP_GAP))
    bars = []
    for sign, edge in ((1, y + w), (-1, y)):
        near, far = edge + sign * STRAP_GAP, edge + sign * (STRAP_GAP + STRAP)
        dr.rect(POLY, Box(x, near, x + dw, far))
        dr.cuts(LICON, Box(x + 0.05, edge + sign * 0.25, x + dw - 0.05, far - sign * 0.08), 0.17, 0.17, 0)
        dr.rect(NPC, Box(x - 0.1, edge + sign * 0.15, x + dw + 0.1, far + sign * 0.1))
        li = dr.rect(LI, Box(x - 0.05, edge + sign * 0.19, x + dw + 0.05, far))
        dr.cuts(MCON, li, 0.17, 0.19, 0.06)
        bars.append(dr.rect(MET1, Box(x - 0.55, li.y0, x + dw + 0.55, li.y1)))
    top, bottom = bars

    # join the bars at both ends, and lift the upper one to met2
    dr.rect(MET1, Box(x - 0.55, bottom.y0, x - 0.2, top.y1))
    dr.rect(MET1, Box(x + dw + 0.2, bottom.y0, x + dw + 0.55, top.y1))
    gate = Box(x, top.y0, x + dw, top.y1)
    dr.cuts(VIA1, gate, 0.15, 0.17, 0.085)
    dr.rect(MET2, gate)

    # contact the sources and drains, sources down on met2 past the lower strap
    src_bus = dr.rect(MET2, Box(x, bottom.y0 - 1.0, x + dw, bottom.y0 - 0.15))
    drn_bus = dr.rect(MET3, Box(x, y, x + dw, y + w))
    for i in range(nf + 1):
        sx = x + i * pitch
        column = Box(sx + 0.06, y + 0.06, sx + 0.23, y + w - 0.06)
        dr.cuts(LICON, column, 0.17, 0.17, 0)
        dr.rect(LI, Box(sx + 0.06, y - 0.02, sx + 0.23, y + w + 0.02))
        dr.cuts(MCON, column, 0.17, 0.19, 0)
        dr.rect(MET1, Box(sx + 0.015, y, sx + 0.275, y + w))
        dr.cuts(VIA1, Box(sx + 0.07, y + 0.085, sx + 0.22, y + w - 0.085), 0.15, 0.17, 0)
        if i % 2:
            dr.rect(MET2, Box(sx, y, sx + SD, y + w))
            dr.cuts(VIA2, Box(sx + 0.045, y + 0.085, sx + 0.245, y + w - 0.085), 0.2, 0.2, 0)
        else:
            dr.rect(MET2, Box(sx, src_bus.y0, sx + SD, y + w))

    result = {"diff": diff, "gate": gate, "src": src_bus, "drn": drn_bus}
    if ring:
        inner = Box(x - RING_GAP, src_bus.y0 - 0.6, x + dw + RING_GAP, top.y1 + 0.6)
        outer, sides = tap_ring(dr, inner, RING_W, "p")
        result.update(ring=outer, ring_inner=inner, ring_sides=sides)
    return result


# low-Vt pull-up pfet in its own well

def pfet_pullup(dr, x, y, w, l):
    """Drain at the left (met1 pad to the via stack), source (met2 pad above the
    diffusion) and well tap at the right, gate pad above. x, y is the lower left
    of the diffusion."""
    dw = l + 2 * SD
    diff = dr.rect(DIFF, Box(x, y, x + dw, y + w))
    dr.rect(PSDM, Box(x - 0.125, y - 0.125, x + dw + 0.2, y + w + 0.125))
    dr.rect(POLY, Box(x + SD, y - 0.13, x + SD + l, y + w + 0.9))
    gate_cut = Box(x + SD + l / 2 - 0.34, y + w + 0.40, x + SD + l / 2 + 0.34, y + w + 0.57)
    dr.cuts(LICON, gate_cut, 0.17, 0.17, 0)
    dr.rect(NPC, gate_cut.grow(0.1))
    gate_li = dr.rect(LI, gate_cut.grow(0.08))
    gate_m1 = dr.rect(MET1, gate_li.grow(0.05, 0.04))
    dr.cuts(MCON, gate_li, 0.17, 0.19, 0.0)
    for sx in (x, x + SD + l):
        cut = Box(sx + 0.06, y + w / 2 - 0.085, sx + 0.23, y + w / 2 + 0.085)
        dr.rect(LICON, cut)
        dr.rect(LI, cut.grow(0, 0.08))
        dr.rect(MCON, cut)
    tap = dr.rect(TAP, Box(x + dw + 0.4, y, x + dw + 0.81, y + w))
    dr.rect(NSDM, Box(x + dw + 0.2, y - 0.125, x + dw + 1.0, y + w + 0.125))
    tap_cut = Box(tap.cx - 0.085, tap.cy - 0.085, tap.cx + 0.085, tap.cy + 0.085)
    dr.rect(LICON, tap_cut)
    dr.rect(LI, tap_cut.grow(0.0, 0.08))
    dr.rect(MCON, tap_cut)
    well_tap = dr.rect(MET1, tap)

    # lift the source to met2 above the gate
    sx = x + SD + l
    dr.rect(MET1, Box(sx - 0.01, y, sx + 0.30, y + w + 1.2))
    source = Box(sx - 0.01, y + w + 0.7, sx + 0.30, y + w + 1.2)
    dr.cuts(VIA1, source, 0.15, 0.17, 0.08)
    dr.rect(MET2, source)
    drain = dr.rect(MET1, Box(x - 0.9, y - 0.04, x + SD, y + w + 0.04))
    well = dr.rect(NWELL, Box(x - 0.4, y - 0.4, tap.x1 + 0.35, y + w + 1.0))
    dr.rect(LVTN, well)
    return {"diff": diff, "gate": gate_m1, "source": source, "tap": well_tap, "drain": drain, "well": well}


# poly resistors

def res_generic(dr, x, y, w, l):
    """res_generic_po along y, returning the met1 pads at its low and high ends."""
    head = 0.6
    body = Box(x, y, x + w, y + l)
    dr.rect(POLY, Box(x, y - head, x + w, y + l + head))
    dr.rect(POLYRES, body)
    pads = []
    for cy in (y - head + 0.3, y + l + head - 0.3):
        cut = Box(x + 0.1, cy - 0.085, x + w - 0.1, cy + 0.085)
        dr.cuts(LICON, cut, 0.17, 0.17, 0)
        dr.rect(NPC, cut.grow(0.1))
        li = dr.rect(LI, cut.grow(0.0, 0.08))
        dr.cuts(MCON, li, 0.17, 0.19, 0.0)
        pads.append(dr.rect(MET1, li.grow(0.05, 0.04)))
    return pads


def res_high(dr, x, y, w, l):
    """res_high_po along y with the kit's 0.19 x 2.0 end contacts."""
    end = 2.08
    dr.rect(POLY, Box(x, y - end, x + w, y + l + end))
    dr.rect(POLYRES, Box(x, y, x + w, y + l))
    dr.rect(RPM, Box(x + w / 2 - 0.635, y - end - 0.2, x + w / 2 + 0.635, y + l + end + 0.2))
    dr.rect(PSDM, Box(x + w / 2 - 0.285, y - end - 0.11, x + w / 2 + 0.285, y + l + end + 0.11))
    dr.rect(NPC, Box(x + w / 2 - 0.27, y - end - 0.095, x + w / 2 + 0.27, y + l + end + 0.095))
    pads = []
    for y0 in (y - 2.0, y + l):
        cut = dr.rect(LICON, Box(x + w / 2 - 0.095, y0, x + w / 2 + 0.095, y0 + 2.0))
        li = dr.rect(LI, Box(x, cut.y0 - 0.08, x + w, cut.y1 + 0.08))
        dr.cuts(MCON, li, 0.17, 0.19, 0.0)
        pads.append(dr.rect(MET1, Box(li.x0 - 0.1, li.y0 + 0.02, li.x1 + 0.1, li.y1 - 0.02)))
    return pads


# MIM capacitor

def mim(dr, x, y, side, plate=0.5):
    """cap_mim_m3_1 as capm under a met4 top plate with via3 rows. The met3
    bottom plate is drawn grown by plate, or left to the caller with None."""
    capm = dr.rect(CAPM, Box(x, y, x + side, y + side))
    top = dr.rect(MET4, capm)
    rows = None if side < 20 else 15
    dr.cuts(VIA3, capm, 0.2, 0.2, 0.3, rows=rows)
    bottom = dr.rect(MET3, capm.grow(plate)) if plate is not None else None
    return {"capm": capm, "top": top, "bottom": bottom}


# trim unit and bank

UNIT_X = 15.0
UNIT_Y = 19.0


def trim_unit(dr, x, y, bit):
    """One unit at x, y (lower left of its switch ring). Returns the points that
    the bank joins."""
    sw_dw = SW_NF * SW_L + (SW_NF + 1) * SD
    dx, dy = x + RING_GAP + RING_W, y + 1.8 + RING_W
    result = {}
    cap = mim(dr, x + sw_dw + 2 * (RING_GAP + RING_W) + 2.2, dy - 1.0, C_UNIT)
    result["cap"] = cap
    if bit is None:
        # tie the dummy's bottom plate to its top plate
        tie = Box(cap["capm"].x0, cap["capm"].y0 - 1.3, cap["capm"].x1, cap["capm"].y0 - 0.3)
        dr.rect(MET3, Box(cap["bottom"].x0, tie.y0, cap["bottom"].x1, cap["bottom"].y0))
        dr.stack(tie, MET3, MET4)
        dr.rect(MET4, Box(tie.x0, tie.y0, tie.x1, cap["capm"].y1))
        return result

    sw = nfet(dr, dx, dy, SW_W, SW_L, SW_NF)
    result["switch"] = sw
    # tie the sources to the ring
    bottom = sw["ring_sides"][0]
    dr.rect(MET2, Box(sw["src"].x0, bottom.y0, sw["src"].x1, sw["src"].y1))
    dr.cuts(VIA1, Box(sw["src"].x0, bottom.y0, sw["src"].x1, bottom.y1), 0.15, 0.17, 0.085)

    # run the drain bus into the bottom plate
    dr.rect(MET3, Box(sw["drn"].x0, sw["drn"].y0, cap["bottom"].x0 + 0.5, sw["drn"].y1))

    # place the pull-up above the ring
    up = pfet_pullup(dr, dx + 0.8, sw["ring"].y1 + 1.0, UP_W, UP_L)
    result["pullup"] = up
    via = Box(up["drain"].x0, up["drain"].y0, up["drain"].x0 + 0.5, up["drain"].y1)
    dr.stack(via, MET1, MET3)
    dr.rect(MET3, Box(via.x0, sw["drn"].y0, via.x0 + 0.6, via.y1))
    dr.rect(MET3, Box(via.x0, sw["drn"].y0, sw["drn"].x1, sw["drn"].y0 + 1.0))

    # raise the gate to the trim buses
    riser_x = sw["gate"].x1 - 0.45
    riser = Box(riser_x, sw["gate"].y0, riser_x + 0.45, y + UNIT_Y - 0.2)
    dr.rect(MET2, riser)
    pad = Box(riser.x0, up["gate"].y0, riser.x1, up["gate"].y1)
    dr.rect(MET1, Box(pad.x0, pad.y0, up["gate"].x1, pad.y1))
    dr.cuts(VIA1, pad, 0.15, 0.17, 0.085)
    result["riser"] = riser
    result["hold"] = up["source"]
    result["well"] = up["tap"]
    return result


BUSES = ["hold", "trim0", "trim1", "trim2", "trim3"]


def bus_y(y, index):
    """Centre of a row bus, in the order of BUSES."""
    return y + UNIT_Y - 6.2 + index * 1.0


def trim_bank(dr, x, y):
    units = []
    for row, bits in enumerate(BANK):
        for col, bit in enumerate(bits):
            ux, uy = x + col * UNIT_X, y + row * UNIT_Y
            unit = trim_unit(dr, ux, uy, bit)
            units.append((row, col, bit, unit))
    width = len(BANK[0]) * UNIT_X

    # run the row buses on met1
    for row in range(len(BANK)):
        uy = y + row * UNIT_Y
        for index in range(len(BUSES)):
            cy = bus_y(uy, index)
            dr.rect(MET1, Box(x - 7.0, cy - 0.25, x + width - 1.0, cy + 0.25))

    for row, col, bit, unit in units:
        uy = y + row * UNIT_Y
        if bit is None:
            continue
        riser = unit["riser"]
        cy = bus_y(uy, BUSES.index(f"trim{bit}"))
        dr.cuts(VIA1, Box(riser.x0, cy - 0.25, riser.x1, cy + 0.25), 0.15, 0.17, 0.085)

        # tie the pull-up's well and source to hold
        tap = unit["well"]
        cy = bus_y(uy, BUSES.index("hold"))
        dr.rect(MET1, Box(tap.x0, tap.y0, tap.x1, cy + 0.25))
        source = unit["hold"]
        dr.rect(MET2, Box(source.x0, source.y0, source.x1, cy + 0.25))
        dr.cuts(VIA1, Box(source.x0, cy - 0.25, source.x1, cy + 0.25), 0.15, 0.17, 0.08)

    # join the rings of each row on met1
    for row, col, bit, unit in units:
        if bit is None or col == len(BANK[0]) - 1:
            continue
        ring = unit["switch"]["ring"]
        dr.rect(MET1, Box(ring.x1 - 0.2, ring.y0, ring.x1 + UNIT_X - ring.w + 0.2, ring.y0 + RING_W))

    # collect the row buses on met2 at the left edge
    collectors = {}
    for index in range(len(BUSES)):
        cx = x - 6.5 + index * 1.0
        top = bus_y(y + (len(BANK) - 1) * UNIT_Y, len(BUSES) - 1) + 0.25
        column = dr.rect(MET2, Box(cx - 0.25, y - 12.0, cx + 0.25, top))
        for row in range(len(BANK)):
            cy = bus_y(y + row * UNIT_Y, index)
            dr.cuts(VIA1, Box(column.x0, cy - 0.25, column.x1, cy + 0.25), 0.15, 0.17, 0.085)
        collectors[BUSES[index]] = column
    return units, collectors


# floorplan

PLANE = Box(0.0, 0.0, 346.0, 229.0)     # vss bottom plate shared by the bypass caps
BANK_AT = (150.0, 240.0)
M2_AT = (235.0, 240.0)
M1_AT = (286.0, 240.0)


def deep_well(dr, ring_outer):
    """Deep n-well around an isolated p-well ring, with its nwell and n-tap rings."""
    hole = ring_outer.grow(0.6)
    dnw = dr.rect(DNWELL, hole.grow(1.1))
    outer = dnw.grow(0.45)
    for side in (Box(outer.x0, outer.y0, outer.x1, hole.y0), Box(outer.x0, hole.y1, outer.x1, outer.y1),
                 Box(outer.x0, hole.y0, hole.x0, hole.y1), Box(hole.x1, hole.y0, outer.x1, hole.y1)):
        dr.rect(NWELL, side)
    ntap_outer, sides = tap_ring(dr, hole.grow(0.57), RING_W, "n")
    return {"dnw": dnw, "well": outer, "ntap": ntap_outer, "sides": sides}


def plane_via(dr, x, y, width=1.0):
    """met2 down into the vss plane, with via2 where the plane is free of capm."""
    box = Box(x, y, x + width, y + 1.0)
    dr.stack(box, MET2, MET3)
    return box


def lg_shunt(dr, plate, top):
    """Low-gain shunt above the Cc top plate (d1). Returns the lg riser."""
    # place the MIM above Cc and tie its bottom plate down to d1
    # The link rises from the left of the Cc plate, so that it stays clear of
    # the vb2 strip at the plate's right whatever the size of Cc. Its met3
    # keeps 2 um from the Cc capm (capm.11).
    cap = mim(dr, plate.x0 + 9.0, plate.y0 + 33.0, C_LG)
    capm, bottom = cap["capm"], cap["bottom"]
    link = dr.stack(Box(plate.x0 + 1.0, plate.y1 + 2.0, plate.x0 + 6.0, bottom.y0), MET3, MET4)
    dr.rect(MET3, Box(link.x0, bottom.y0 - 2.5, bottom.x0 + 1.0, bottom.y0 + 0.5))
    dr.rect(MET4, Box(link.x0, plate.y1 - 1.0, link.x1, link.y1))

    # place the switch at the MIM's right, level with the hold resistor's top
    rx = bottom.x1 + 1.2
    sw = nfet(dr, rx + LG_R_W + 1.0 + RING_GAP + RING_W, PLANE.y1 + 41.0, LG_SW_W, LG_SW_L, LG_SW_NF)
    drain = sw["drn"]

    # run the resistor down from the top plate into the drain bus
    # Both stacks keep their met3 1.7 um from the MIM's capm (capm.11).
    ry = drain.y0 + 3.0
    low, high = res_generic(dr, rx, ry, LG_R_W, LG_R_L)
    x_stack = dr.stack(Box(rx, high.y0, rx + LG_R_W, ry + LG_R_L + 1.2), MET1, MET4)
    dr.rect(MET4, Box(capm.x1 - 1.0, x_stack.y0, x_stack.x1, x_stack.y1))
    y_stack = dr.stack(Box(rx, ry - 1.2, rx + LG_R_W, low.y1), MET1, MET3)
    dr.rect(MET3, Box(y_stack.x0, y_stack.y0, drain.x0, y_stack.y1))

    # tie the sources and the ring straight down to the vss plane
    ring_bottom = sw["ring_sides"][0]
    source = sw["src"]
    dr.rect(MET2, Box(source.x0, PLANE.y1 - 1.2, source.x1, source.y1))
    dr.cuts(VIA1, Box(source.x0, ring_bottom.y0, source.x1, ring_bottom.y1), 0.15, 0.17, 0.085)
    plane_via(dr, source.x0, PLANE.y1 - 1.2, width=source.w)

    # hold the off drain with Rh, from the drain bus down to the plane
    hold_low, hold_high = res_high(dr, sw["ring"].x1 + 2.0, PLANE.y1 + 3.0, LG_RH_W, LG_RH_L)
    dr.stack(Box(hold_low.x0, PLANE.y1 - 1.2, hold_low.x1, hold_low.y1), MET1, MET3)
    dr.stack(hold_high, MET1, MET3)
    dr.rect(MET3, Box(drain.x1, hold_high.y0, hold_high.x1, hold_high.y1))

    # raise the gate to the top edge
    gate = sw["gate"]
    return dr.rect(MET2, Box(gate.cx - 0.5, gate.y0, gate.cx + 0.5, top))


def build(half_unit=None):
    dr = Drawing("lna_core")
    c = dr.cell

    # place the bypass and decoupling caps on the vss plane
    dr.rect(MET3, PLANE)
    dec = mim(dr, 1.5, 1.5, C_DEC, plate=None)
    vb1 = mim(dr, 229.0, 1.5, C_VB1, plate=None)
    vb2 = mim(dr, 304.0, 1.5, C_VB2, plate=None)
    cs = mim(dr, 229.0, 76.0, C_S, plate=None)
    cg2 = mim(dr, 250.0, 183.0, C_G2, plate=None)
    cin = mim(dr, 290.0, 212.0, C_IN, plate=None)
    csn = mim(dr, 302.0, 212.0, C_SN, plate=None)

    # draw the trim bank and its met4 mesh
    units, collectors = trim_bank(dr, *BANK_AT)
    bank_x, bank_y = BANK_AT
    caps = {(row, col): unit["cap"] for row, col, bit, unit in units}
    for row in range(len(BANK)):
        first, last = caps[(row, 0)]["capm"], caps[(row, len(BANK[0]) - 1)]["capm"]
        x1 = M2_AT[0] + 10.0 if row == 0 else last.cx
        dr.rect(MET4, Box(first.cx, first.cy - 1.0, x1, first.cy + 1.0))
    for col in range(len(BANK[0])):
        first, last = caps[(0, col)]["capm"], caps[(len(BANK) - 1, col)]["capm"]
        dr.rect(MET4, Box(first.cx - 1.0, first.cy, first.cx + 1.0, last.cy))
    d2_label = caps[(len(BANK) - 1, 1)]["top"]

    # take the bank's rings to the vss plane through a met2 collector
    vss_x = bank_x + len(BANK[0]) * UNIT_X + 1.5
    top_ring = None
    for row, col, bit, unit in units:
        if bit is None or col != len(BANK[0]) - 1:
            continue
        ring = unit["switch"]["ring"]
        dr.rect(MET1, Box(ring.x1 - 0.2, ring.y0, vss_x + 1.0, ring.y0 + RING_W))
        dr.cuts(VIA1, Box(vss_x, ring.y0, vss_x + 1.0, ring.y0 + RING_W), 0.15, 0.17, 0.085)
        top_ring = max(top_ring or 0, ring.y0 + RING_W)
    dr.rect(MET2, Box(vss_x, PLANE.y1 - 2.0, vss_x + 1.0, top_ring))
    plane_via(dr, vss_x, PLANE.y1 - 1.2)

    # label the trim pins, staggered so that they stay apart
    for bit in range(4):
        column = collectors[f"trim{bit}"]
        y0 = column.y0 + 2.5 * bit
        dr.label(MET2, Box(column.x0, y0, column.x1, y0 + 1.0), f"trim{bit}")

    # take hold to the Cvb1 top plate, down the gap between Cdec and Cs
    hold_col = collectors["hold"]
    hold_stack = dr.stack(Box(hold_col.x0, PLANE.y1 + 5.0, hold_col.x1, PLANE.y1 + 7.0), MET2, MET4)
    hold_x = dec["capm"].x1 + 1.0
    dr.rect(MET4, Box(hold_stack.x0, hold_stack.y0, hold_x + 1.5, hold_stack.y1))
    dr.rect(MET4, Box(hold_x, vb1["capm"].cy, hold_x + 1.5, hold_stack.y1))
    dr.rect(MET4, Box(hold_x, vb1["capm"].cy, vb1["capm"].x0 + 3.0, vb1["capm"].cy + 2.0))

    # place M2 in its deep n-well
    m2 = nfet(dr, *M2_AT, M2_W, M2_L, M2_NF, both=True)
    well = deep_well(dr, m2["ring"])
    ring_bottom = m2["ring_sides"][0]
    dr.rect(MET2, Box(m2["src"].x0, ring_bottom.y0, m2["src"].x1, m2["src"].y1))
    dr.cuts(VIA1, Box(m2["src"].x0, ring_bottom.y0, m2["src"].x1, ring_bottom.y1), 0.15, 0.17, 0.085)

    # join the d2 drain bus to the bank's met4 strap
    dr.stack(m2["drn"], MET3, MET4)
    dr.rect(MET4, Box(m2["drn"].x0 - 1.0, m2["drn"].y0, m2["drn"].x1, m2["drn"].y1))

    # take s2 past the wells to the Cs top plate
    s2_drop = Box(m2["src"].x0, well["well"].y0 - 3.5, m2["src"].x0 + 2.5, m2["src"].y1)
    dr.rect(MET2, s2_drop)
    s2_stack = dr.stack(Box(s2_drop.x0, s2_drop.y0, s2_drop.x1, s2_drop.y0 + 2.0), MET2, MET4)
    dr.rect(MET4, Box(s2_stack.x0, cs["capm"].y1 - 2.0, s2_stack.x1, s2_stack.y1))

    # tie the n-tap ring to the Cdec top plate
    ntap_left = well["sides"][2]
    vdda_stack = Box(dec["capm"].x1 - 3.0, PLANE.y1 + 1.5, dec["capm"].x1 - 1.0, PLANE.y1 + 3.5)
    dr.rect(MET2, Box(vdda_stack.x0, vdda_stack.y0, ntap_left.x1, vdda_stack.y1))
    dr.rect(MET2, Box(ntap_left.x0, vdda_stack.y0, ntap_left.x1, ntap_left.y1))
    dr.cuts(VIA1, ntap_left.grow(0, -0.5), 0.15, 0.17, 0.085)
    dr.stack(vdda_stack, MET2, MET4)
    dr.rect(MET4, Box(vdda_stack.x0, dec["capm"].y1 - 2.0, vdda_stack.x1, vdda_stack.y1))

    # join the g2 gate bar to the met4 spine from Cg2
    g2_rise = Box(m2["gate"].x1 - 2.0, m2["gate"].y0, m2["gate"].x1, well["well"].y1 + 2.0)
    dr.rect(MET2, g2_rise)
    g2_stack = dr.stack(Box(g2_rise.x0, g2_rise.y1 - 2.0, g2_rise.x1, g2_rise.y1), MET2, MET4)
    spine = dr.rect(MET4, Box(cg2["capm"].x0 + 1.0, cg2["capm"].cy, cg2["capm"].x0 + 3.0, g2_stack.y1))
    dr.rect(MET4, Box(g2_stack.x0, g2_stack.y0, spine.x1, g2_stack.y1))

    # place Cc, with a via3 tab on its g2 plate beside the spine
    cc_x = spine.x1 + 4.0
    cc = mim(dr, cc_x, M1_AT[1] - 4.0, C_C)
    tab = dr.rect(MET3, Box(spine.x0, cc["capm"].y0, cc_x - 0.5, cc["capm"].y0 + 4.0))
    dr.stack(Box(spine.x0, tab.y0, spine.x1 + 0.8, tab.y1), MET3, MET4)

    # place Cout and Cfix beside the bank
    out_x = vss_x + 3.0
    cout = mim(dr, out_x, bank_y + 9.0, C_OUT)
    cfix = mim(dr, out_x, bank_y + 28.0, C_FIX)
    dr.rect(MET4, Box(out_x + 2.0, bank_y + 2.7, out_x + 5.0, cfix["capm"].cy))
    cfix_tie = Box(vss_x, cfix["bottom"].y0 + 1.0, cfix["bottom"].x0 + 1.2, cfix["bottom"].y0 + 3.0)
    dr.rect(MET2, cfix_tie)
    dr.rect(MET2, Box(vss_x, PLANE.y1 - 2.0, vss_x + 1.0, cfix_tie.y1))
    dr.stack(Box(cfix["bottom"].x0, cfix_tie.y0, cfix["bottom"].x0 + 0.45, cfix_tie.y1), MET2, MET3)

    # place Rg2 beside Cc and feed it from Cvb2
    rg2_x = cc["bottom"].x1 + 3.0
    rg2 = res_high(dr, rg2_x, cc["capm"].y0 + 2.5, RG2_W, RG2_L)
    low = rg2[0]
    g2_link = Box(low.x0, low.y0, low.x1 + 0.6, low.y1)
    dr.rect(MET1, g2_link)
    dr.rect(MET2, Box(spine.x0, tab.y0 - 1.6, low.x1 + 0.6, tab.y0 - 1.0))
    dr.stack(Box(low.x1 - 0.05, tab.y0 - 1.6, low.x1 + 0.6, low.y1), MET1, MET2)
    dr.stack(Box(spine.x0, tab.y0 - 1.6, spine.x1, tab.y0 - 0.8), MET2, MET4)
    high = rg2[1]
    vb2_route = Box(vb2["capm"].x1 - 6.0, vb2["capm"].cy, vb2["capm"].x1 - 3.0,
                    high.y1 + max(0.0, RG2_ROOM - RG2_L) + 4.0)
    dr.rect(MET4, vb2_route)
    # keep the vb2 strip above the snubber route whatever the length of Rg2
    vb2_y = high.y1 + max(0.0, RG2_ROOM - RG2_L)
    vb2_stack = dr.stack(Box(high.x0, vb2_y + 1.0, high.x1 + 1.0, vb2_y + 4.0), MET1, MET4)
    dr.rect(MET1, Box(high.x0, high.y0, high.x1, vb2_stack.y1))
    dr.rect(MET4, Box(vb2_stack.x0, vb2_stack.y0, vb2_route.x1, vb2_stack.y1))

    # place M1 and its gate network
    m1 = nfet(dr, *M1_AT, M1_W, M1_L, M1_NF, both=True)
    dr.stack(m1["drn"], MET3, MET4)
    dr.rect(MET4, Box(cc["capm"].cx, m1["drn"].y0, m1["drn"].x1, m1["drn"].y1))
    ring_bottom = m1["ring_sides"][0]
    s1_drop = Box(m1["src"].x0, cin["capm"].y1 + 14.0, m1["src"].x0 + 3.0, m1["src"].y1)
    dr.rect(MET2, s1_drop)
    s1_stack = dr.stack(Box(s1_drop.x0, s1_drop.y0, s1_drop.x1, s1_drop.y0 + 2.0), MET2, MET4)
    dr.rect(MET4, Box(s1_stack.x0, cin["capm"].cy - 1.0, s1_stack.x1, s1_stack.y1))
    dr.rect(MET4, Box(s1_stack.x0, cin["capm"].cy - 1.0, cin["capm"].cx, cin["capm"].cy + 1.0))
    vss_drop = Box(m1["ring"].x1 - 1.5, PLANE.y1 - 2.0, m1["ring"].x1 - 0.5, ring_bottom.y1)
    dr.rect(MET2, vss_drop)
    dr.cuts(VIA1, Box(vss_drop.x0, ring_bottom.y0, vss_drop.x1, ring_bottom.y1), 0.15, 0.17, 0.085)
    plane_via(dr, vss_drop.x0, PLANE.y1 - 1.2)

    rg_pads = res_generic(dr, M1_AT[0] + 0.5, m1["ring"].y1 + 2.0, RG_W, RG_L)
    gate_rise = Box(rg_pads[0].x0, m1["gate"].y0, rg_pads[0].x0 + 1.0, rg_pads[0].y1)
    dr.rect(MET2, gate_rise)
    dr.cuts(VIA1, Box(gate_rise.x0, rg_pads[0].y0, gate_rise.x1, rg_pads[0].y1), 0.15, 0.17, 0.085)
    g1_pad = rg_pads[1]
    rsn_pads = res_generic(dr, g1_pad.x1 + 2.0, g1_pad.y1 + 1.5, RSN_W, RSN_L)
    dr.rect(MET1, Box(g1_pad.x0, g1_pad.y0, rsn_pads[0].x1, g1_pad.y1))
    dr.rect(MET1, Box(rsn_pads[0].x0, g1_pad.y0, rsn_pads[0].x1, rsn_pads[0].y1))
    dr.label(MET1, Box(g1_pad.x0, g1_pad.y0, g1_pad.x0 + 1.0, g1_pad.y1), "g1")
    gsn = rsn_pads[1]
    gsn_stack = dr.stack(Box(gsn.x0, gsn.y1 + 0.5, gsn.x1 + 1.0, gsn.y1 + 2.5), MET1, MET4)
    dr.rect(MET1, Box(gsn.x0, gsn.y0, gsn.x1, gsn_stack.y1))
    gsn_route = Box(csn["capm"].x1 - 3.0, csn["capm"].cy, csn["capm"].x1 - 1.0, gsn_stack.y1)
    dr.rect(MET4, gsn_route)
    dr.rect(MET4, Box(gsn_stack.x0, gsn_stack.y0, gsn_route.x1, gsn_stack.y1))

    # draw the low-gain shunt above Cc
    lg_riser = lg_shunt(dr, cc["capm"], bank_y + len(BANK) * UNIT_Y - 1.0)

    # label the pins
    def pin(layer, box, name):
        dr.label(layer, Box(box.cx - 0.5, box.cy - 0.5, box.cx + 0.5, box.cy + 0.5), name)

    pin(MET4, cin["top"], "s1")
    pin(MET4, vb1["top"], "vb1")
    pin(MET4, cc["top"], "d1")
    pin(MET4, cs["top"], "s2")
    pin(MET4, d2_label, "d2")
    pin(MET4, vb2["top"], "vb2")
    pin(MET3, Box(cout["bottom"].x0, cout["bottom"].y0, cout["bottom"].x1, cout["capm"].y0), "rfout")
    pin(MET2, Box(lg_riser.x0, lg_riser.y1 - 1.0, lg_riser.x1, lg_riser.y1), "lg")
    pin(MET4, dec["top"], "vdda")
    pin(MET3, Box(250.0, 220.0, 280.0, 228.0), "vss")
    return dr


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    print(f"drawing lna_core into {args.output}")
    dr = build()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    dr.lib.write_gds(args.output)
    box = dr.cell.bounding_box()
    print(f"lna_core: {box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
