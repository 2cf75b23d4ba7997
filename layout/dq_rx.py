#!/usr/bin/env python3
# ============================================================================
# dq_rx.py : drawn devices of the dq_rx receiver
# ============================================================================
import argparse
import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# SKY130 layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
# Numbers as in the kit's Magic GDS output style and KLayout layer table.

LAYERS = {
    "nwell":       (64, 20),
    "diff":        (65, 20),
    "tap":         (65, 44),
    "poly":        (66, 20),
    "poly_res":    (66, 13),
    "licon1":      (66, 44),
    "li1":         (67, 20),
    "li1_label":   (67, 5),
    "mcon":        (67, 44),
    "met1":        (68, 20),
    "met1_label":  (68, 5),
    "via":         (68, 44),
    "met2":        (69, 20),
    "met2_label":  (69, 5),
    "via2":        (69, 44),
    "met3":        (70, 20),
    "met3_label":  (70, 5),
    "via3":        (70, 44),
    "met4":        (71, 20),
    "met4_label":  (71, 5),
    "rpm":         (86, 20),
    "capm":        (89, 44),
    "nsdm":        (93, 44),
    "psdm":        (94, 20),
    "npc":         (95, 20),
}

# ----------------------------------------------------------------------------
# Rules and pitches (nm)
# ----------------------------------------------------------------------------

GRID         = 5
LICON        = 170
LICON_SPACE  = 170
MCON         = 170
MCON_SPACE   = 190
VIA          = 150
VIA2         = 200
VIA3         = 200
VIA3_SPACE   = 200

STRIP        = 290   # source or drain diffusion, contact 170 with 60 either side
GATE_EXT     = 130   # poly.8
DUMMY_SPACE  = 75    # poly.4, dummy finger to the diffusion
GATE_CONTACT = 300   # diffusion edge to the gate contact, above licon.14 and met1 spacing
SOURCE_BUS   = 290
BUS_GAP      = 250
IMPLANT      = 125   # nsdm/psdm over diffusion
NWELL_PDIFF  = 180
NWELL_MIN    = 840

TAP_WIDTH    = 340
TAP_CONTACT  = 120   # licon.7 at the corners of a ring

RES_WIDTH    = 690
RES_HEAD     = 2080  # licon slot 2000 plus 80 of poly beyond it
RES_SLOT     = (190, 2000)
RPM_OVER     = (290, 200)
PSDM_OVER    = 110
NPC_OVER     = 95

CAPM_VIA3    = 200   # capm.4 asks 140
CAPM_M3      = 140   # capm.3
CAP_TOP_LEAD = 2000  # met3 under the top-plate stack stays 1.34 um clear of capm
CAP_BOT_LEAD = 700

# Landing pads of a via stack, square, by metal level
PADS = {"li1": 330, "met1": 320, "met2": 370, "met3": 490, "met4": 490}
LEVELS = ["li1", "met1", "met2", "met3", "met4"]
CUTS = {"li1": ("mcon", MCON), "met1": ("via", VIA), "met2": ("via2", VIA2), "met3": ("via3", VIA3)}


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def nm(um):
    value = round(um * 1000)
    if value % GRID:
        raise ValueError(f"{um} um is off the {GRID} nm grid")
    return value


def snap(value):
    return value // GRID * GRID


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def rect(cell, name, x0, y0, x1, y1):
    shape = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(layer(cell, name)).insert(shape)
    return shape


def fit(low, high, size, space):
    """Lower edges of as many cuts as fit between low and high, centred on the grid."""
    count = max(1, (high - low + space) // (size + space))
    used = count * size + (count - 1) * space
    start = low + snap((high - low - used) // 2)
    return [start + index * (size + space) for index in range(count)]


def label(cell, name, shape, text):
    centre = shape.center()
    cell.shapes(layer(cell, name + "_label")).insert(db.Text(text, db.Trans(snap(centre.x), snap(centre.y))))


def wire(cell, name, start, end, width):
    """A Manhattan wire, horizontal first, with square ends half a width long."""
    half = width // 2
    (x0, y0), (x1, y1) = start, end
    shapes = []
    if x0 != x1:
        shapes.append(rect(cell, name, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half))
    if y0 != y1 or not shapes:
        shapes.append(rect(cell, name, x1 - half, min(y0, y1) - half, x1 + half, max(y0, y1) + half))
    return shapes


def via_stack(cell, x, y, lower, upper):
    """Cuts and square pads from level lower up to level upper, centred on (x, y)."""
    pads = {}
    first, last = LEVELS.index(lower), LEVELS.index(upper)
    for level in LEVELS[first:last + 1]:
        half = PADS[level] // 2
        pads[level] = rect(cell, level, x - half, y - half, x + half, y + half)
    for level in LEVELS[first:last]:
        cut, size = CUTS[level]
        rect(cell, cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
    return pads


# ----------------------------------------------------------------------------
# MOS transistor
# ----------------------------------------------------------------------------

def mos(cell, kind, w, l, fingers, x=0, y=0, thin_drain=False, dummies=False):
    """nfet_01v8 or pfet_01v8 with its diffusion's lower left corner at (x, y).

    Gates are vertical, sources take the even strips, drains the odd ones.
    Terminals: g on met1 above, s on met1 below, d on met2 across the middle.
    thin_drain leaves the drain strips on li1 with met1 only under their via,
    which cuts the metal coupling of drain to source in a wide device.
    dummies adds a floating poly finger on the field beyond each end, so the
    end gates see the same neighbours as the inner ones.
    """
    # A finger off the 5 nm grid is rounded to it; LVS allows 1%.
    length = nm(l)
    finger = round(w * 1000 / fingers / GRID) * GRID
    if abs(finger * fingers - w * 1000) > 0.002 * w * 1000 or finger < 420 or kind not in ("nfet", "pfet"):
        raise ValueError(f"no {kind} of w={w} l={l} in {fingers} fingers")
    pitch = STRIP + length
    top = y + finger
    diff = rect(cell, "diff", x, y, x + (fingers + 1) * STRIP + fingers * length, top)

    # implant and well
    implant = "nsdm" if kind == "nfet" else "psdm"
    rect(cell, implant, diff.left - IMPLANT, diff.bottom - IMPLANT, diff.right + IMPLANT, diff.top + IMPLANT)
    outline = db.Box(diff)
    if kind == "pfet":
        well = diff.enlarged(NWELL_PDIFF, NWELL_PDIFF)
        grow_x = max(0, NWELL_MIN - well.width()) // 2
        grow_y = max(0, NWELL_MIN - well.height()) // 2
        well = well.enlarged(snap(grow_x + GRID - 1), snap(grow_y + GRID - 1))
        rect(cell, "nwell", well.left, well.bottom, well.right, well.top)
        outline += well

    # gate contact row
    contact_y = top + GATE_CONTACT
    bar_left, bar_right = x + STRIP, x + STRIP + (fingers - 1) * pitch + length
    short = 2 * 80 + LICON - (bar_right - bar_left)
    if short > 0:
        bar_left -= snap(short // 2 + GRID - 1)
        bar_right += snap(short // 2 + GRID - 1)
    rect(cell, "poly", bar_left, contact_y - 50, bar_right, contact_y + LICON + 50)
    licons = fit(bar_left + 80, bar_right - 80, LICON, LICON_SPACE)
    for cx in licons:
        rect(cell, "licon1", cx, contact_y, cx + LICON, contact_y + LICON)
    rect(cell, "npc", licons[0] - 100, contact_y - 100, licons[-1] + LICON + 100, contact_y + LICON + 100)
    li_bar = rect(cell, "li1", licons[0] - 80, contact_y - 40, licons[-1] + LICON + 80, contact_y + LICON + 40)
    mcons = fit(li_bar.left, li_bar.right, MCON, MCON_SPACE)
    for cx in mcons:
        rect(cell, "mcon", cx, contact_y, cx + MCON, contact_y + MCON)
    gate = rect(cell, "met1", min(li_bar.left, mcons[0] - 60), contact_y - 60,
                max(li_bar.right, mcons[-1] + MCON + 60), contact_y + MCON + 60)

    # gate fingers
    for index in range(fingers):
        gx = x + STRIP + index * pitch
        rect(cell, "poly", gx, y - GATE_EXT, gx + length, contact_y - 50)
    if dummies:
        for gx in (diff.left - DUMMY_SPACE - length, diff.right + DUMMY_SPACE):
            outline += rect(cell, "poly", gx, y - GATE_EXT, gx + length, top + GATE_EXT)

    # source and drain strips
    # Every met1 strip is 0.26 um wide, so that a drain's via has 0.055 um of
    # met1 on both sides without a wider landing pad.
    rows = fit(y + 60, top - 60, LICON, LICON_SPACE)
    li_bottom, li_top = rows[0] - 80, rows[-1] + LICON + 80
    studs = fit(li_bottom, li_top, MCON, MCON_SPACE)
    bus_top = y - BUS_GAP
    middle = snap(y + finger // 2)
    sources, drains = [], []
    for strip in range(fingers + 1):
        sx = x + strip * pitch
        for cy in rows:
            rect(cell, "licon1", sx + 60, cy, sx + 60 + LICON, cy + LICON)
        rect(cell, "li1", sx + 60, li_bottom, sx + 60 + LICON, li_top)
        own = [middle - MCON // 2] if strip % 2 and thin_drain else studs
        for cy in own:
            rect(cell, "mcon", sx + 60, cy, sx + 60 + MCON, cy + MCON)
        low, high = own[0] - 60, own[-1] + MCON + 60
        if strip % 2:
            low, high = min(low, middle - 180), max(high, middle + 180)
            rect(cell, "met1", sx + 15, low, sx + 275, high)
            rect(cell, "via", sx + 70, middle - VIA // 2, sx + 70 + VIA, middle + VIA // 2)
            drains.append(sx + 70)
        else:
            rect(cell, "met1", sx + 15, bus_top, sx + 275, high)
            sources.append(sx)

    # source bus and drain bar
    source = rect(cell, "met1", sources[0] + 15, bus_top - SOURCE_BUS, sources[-1] + 275, bus_top)
    drain = rect(cell, "met2", drains[0] - 85, middle - VIA // 2 - 85,
                 drains[-1] + VIA + 85, middle + VIA // 2 + 85)

    outline += source
    outline += gate
    outline += diff.enlarged(IMPLANT, IMPLANT)
    return {"g": gate, "s": source, "d": drain, "diff": diff, "box": outline}


# ----------------------------------------------------------------------------
# High-sheet poly resistor
# ----------------------------------------------------------------------------

def res_high_po(cell, l, x=0, y=0):
    """res_high_po of width 0.69 um, body from (x, y) upwards; terminals a (below) and b (above) on met1."""
    body = nm(l)
    left, right = x, x + RES_WIDTH
    bottom, top = y - RES_HEAD, y + body + RES_HEAD
    poly = rect(cell, "poly", left, bottom, right, top)
    rect(cell, "poly_res", left, y, right, y + body)

    # markers and implant
    rect(cell, "rpm", left - RPM_OVER[0], bottom - RPM_OVER[1], right + RPM_OVER[0], top + RPM_OVER[1])
    rect(cell, "psdm", left - PSDM_OVER, bottom - PSDM_OVER, right + PSDM_OVER, top + PSDM_OVER)
    rect(cell, "npc", left - NPC_OVER, bottom - NPC_OVER, right + NPC_OVER, top + NPC_OVER)

    # heads
    slot_x = x + (RES_WIDTH - RES_SLOT[0]) // 2
    terminals = {}
    for name, start in (("a", y - RES_SLOT[1]), ("b", y + body)):
        rect(cell, "licon1", slot_x, start, slot_x + RES_SLOT[0], start + RES_SLOT[1])
        li = rect(cell, "li1", left, start - 80, right, start + RES_SLOT[1] + 80)
        columns = fit(left + 80, right - 80, MCON, MCON_SPACE)
        rows = fit(li.bottom + 10, li.top - 10, MCON, MCON_SPACE)
        for cx in columns:
            for cy in rows:
                rect(cell, "mcon", cx, cy, cx + MCON, cy + MCON)
        terminals[name] = rect(cell, "met1", columns[0] - 60, rows[0] - 60,
                               columns[-1] + MCON + 60, rows[-1] + MCON + 60)
    terminals["box"] = db.Box(left - RPM_OVER[0], bottom - RPM_OVER[1], right + RPM_OVER[0], top + RPM_OVER[1])
    terminals["body"] = poly
    return terminals


# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------

def cap_mim(cell, w, l, x=0, y=0):
    """cap_mim_m3_1 with capm's lower left corner at (x, y).

    The top plate leaves on met4 to the left, the bottom plate on met3 to the
    right; the terminals are the points where a stack can land on each lead.
    """
    width, height = nm(w), nm(l)
    capm = rect(cell, "capm", x, y, x + width, y + height)
    middle = snap(y + height // 2)

    # bottom plate
    plate = rect(cell, "met3", x - CAPM_M3, y - CAPM_M3, x + width + CAPM_M3, y + height + CAPM_M3)
    bottom_x = x + width + CAP_BOT_LEAD
    wire(cell, "met3", (plate.right - PADS["met3"] // 2, middle), (bottom_x, middle), PADS["met3"])

    # top plate
    columns = fit(x + CAPM_VIA3, x + width - CAPM_VIA3, VIA3, VIA3_SPACE)
    rows = fit(y + CAPM_VIA3, y + height - CAPM_VIA3, VIA3, VIA3_SPACE)
    for cx in columns:
        for cy in rows:
            rect(cell, "via3", cx, cy, cx + VIA3, cy + VIA3)
    rect(cell, "met4", columns[0] - 100, rows[0] - 100, columns[-1] + VIA3 + 100, rows[-1] + VIA3 + 100)
    top_x = x - CAP_TOP_LEAD
    wire(cell, "met4", (top_x, middle), (columns[0] + VIA3, middle), PADS["met4"])

    half = PADS["met4"] // 2
    box = db.Box(top_x - half, y - CAPM_M3, bottom_x + half, y + height + CAPM_M3)
    return {"top": db.Point(top_x, middle), "bottom": db.Point(bottom_x, middle), "capm": capm, "box": box}


# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------

def tap_ring(cell, box, kind, width=TAP_WIDTH):
    """A ptap (substrate) or ntap (nwell) ring just outside box, strapped on li1 and met1.

    An ntap ring also fills its inside with nwell. Returns the four met1 sides.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"no {kind} ring")
    outer = box.enlarged(width, width)
    ring = db.Region(outer) - db.Region(box)
    cell.shapes(layer(cell, "tap")).insert(ring)
    implant = "psdm" if kind == "ptap" else "nsdm"
    grown, shrunk = outer.enlarged(IMPLANT, IMPLANT), box.enlarged(-IMPLANT, -IMPLANT)
    cell.shapes(layer(cell, implant)).insert(db.Region(grown) - db.Region(shrunk))
    if kind == "ntap":
        cell.shapes(layer(cell, "nwell")).insert(outer.enlarged(NWELL_PDIFF, NWELL_PDIFF))

    # straps
    inset_li, inset_met1 = (width - 260) // 2, (width - 290) // 2
    for name, inset in (("li1", inset_li), ("met1", inset_met1)):
        strap = db.Region(outer.enlarged(-inset, -inset)) - db.Region(box.enlarged(inset, inset))
        cell.shapes(layer(cell, name)).insert(strap)

    # contacts, sides first across the corners
    offset = (width - LICON) // 2
    for cut, size, space in (("licon1", LICON, LICON_SPACE), ("mcon", MCON, MCON_SPACE)):
        along = fit(outer.left + TAP_CONTACT, outer.right - TAP_CONTACT, size, space)
        for row in (outer.bottom + offset, box.top + offset):
            for cx in along:
                rect(cell, cut, cx, row, cx + size, row + size)
        up = fit(box.bottom - offset + space, box.top + offset - space, size, space)
        for column in (outer.left + offset, box.right + offset):
            for cy in up:
                rect(cell, cut, column, cy, column + size, cy + size)

    inner, edge = box.enlarged(inset_met1, inset_met1), outer.enlarged(-inset_met1, -inset_met1)
    return {
        "bottom": db.Box(edge.left, edge.bottom, edge.right, inner.bottom),
        "top": db.Box(edge.left, inner.top, edge.right, edge.top),
        "left": db.Box(edge.left, edge.bottom, inner.left, edge.top),
        "right": db.Box(inner.right, edge.bottom, edge.right, edge.top),
        "outer": outer,
    }


# ----------------------------------------------------------------------------
# Test cell: one of each device size of dq_rx
# ----------------------------------------------------------------------------

NFETS = [(4, 0.15, 2), (0.42, 0.15, 1), (2, 0.15, 1), (0.84, 0.15, 1),
         (12, 0.25, 4), (12.2, 0.25, 4), (4, 0.15, 1), (3, 0.15, 1)]
PFETS = [(0.84, 0.15, 1), (1, 0.35, 1), (0.42, 0.15, 1), (40, 0.25, 8),
         (6, 0.15, 1), (0.5, 0.15, 1), (4, 0.15, 2)]
RESISTORS = [3, 2.45]
CAPACITORS = [(7, 7), (3.5, 3.5)]

GAP        = 1000
ROW_GAP    = 1500
RING_SPACE = 500
MARGIN     = 300


def mos_row(cell, kind, sizes, y, prefix):
    x, outline = 0, db.Box()
    for index, (w, l, fingers) in enumerate(sizes):
        device = mos(cell, kind, w, l, fingers, x + MARGIN, y)
        for terminal, name in (("g", "met1"), ("s", "met1"), ("d", "met2")):
            label(cell, name, device[terminal], f"{prefix}{index}_{terminal}")
        outline += device["box"]
        x = device["box"].right + GAP
    return outline


def devices_test(layout):
    cell = layout.create_cell("devices_test")

    # nfets on the substrate
    nfets = mos_row(cell, "nfet", NFETS, 0, "n")

    # pfets in one nwell
    pfet_y = nfets.top + ROW_GAP + RING_SPACE + TAP_WIDTH + NWELL_PDIFF + BUS_GAP + SOURCE_BUS
    pfets = mos_row(cell, "pfet", PFETS, pfet_y, "p")
    well_ring = tap_ring(cell, pfets.enlarged(RING_SPACE, RING_SPACE), "ntap")
    label(cell, "met1", well_ring["bottom"], "vdd")
    outline = nfets + well_ring["outer"].enlarged(NWELL_PDIFF, NWELL_PDIFF)

    # resistors and capacitors
    x, base = 0, outline.top + ROW_GAP
    for index, length in enumerate(RESISTORS):
        resistor = res_high_po(cell, length, x + RPM_OVER[0] + MARGIN, base + RPM_OVER[1] + RES_HEAD)
        label(cell, "met1", resistor["a"], f"r{index}_a")
        label(cell, "met1", resistor["b"], f"r{index}_b")
        outline += resistor["box"]
        x = resistor["box"].right + GAP
    for index, (w, l) in enumerate(CAPACITORS):
        capacitor = cap_mim(cell, w, l, x + CAP_TOP_LEAD + PADS["met3"], base + CAPM_M3)
        top = via_stack(cell, capacitor["top"].x, capacitor["top"].y, "met2", "met4")
        bottom = via_stack(cell, capacitor["bottom"].x, capacitor["bottom"].y, "met2", "met3")
        label(cell, "met2", top["met2"], f"c{index}_top")
        label(cell, "met2", bottom["met2"], f"c{index}_bot")
        outline += capacitor["box"]
        x = capacitor["box"].right + ROW_GAP

    # substrate ring
    substrate_ring = tap_ring(cell, outline.enlarged(GAP, GAP), "ptap")
    label(cell, "met1", substrate_ring["bottom"], "vss")
    return cell


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

SCHEMATIC = Path(__file__).resolve().parent.parent / "spice" / "dq_rx.spice"
PORTS = ["pad", "out", "en", "rst", "half", "tr0", "tr1", "tr2", "tr3", "tr4", "tr5",
         "tf0", "tf1", "tf2", "tf3", "tf4", "tf5", "ibias", "vdd", "vss"]


def read_devices(path):
    """Kit devices of the dq_rx subcircuit: name, model, nets and sizes."""
    devices = {}
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line.startswith("X"):
            continue
        words = line.split()
        values = {key.lower(): value for key, value in (w.split("=") for w in words if "=" in w)}
        nets = [w for w in words[1:] if "=" not in w]
        model = nets.pop()
        devices[words[0]] = {"model": model, "nets": nets, **values}
    return devices


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the bottom. Each MOS row sits in its own tap ring; pfets whose
# well is not vdd get a ring of their own, tied to their bulk.

ROWS = [
    ("row", False, ["XMN_RI0", "XMN_RI1", "XMN_RI2", "XMN_RI3", "XMN_RI4", "XMN_RI5",
                    "XMN_FI0", "XMN_FI1", "XMN_FI2", "XMN_FI3", "XMN_FI4", "XMN_FI5",
                    "XMN_ENI", "XMN_RSTI", "XMN_HOLDE", "XMN_HOLDR", "XMN_HALFI",
                    "XMN_BEN", "XMN_BCLAMP"]),
    ("row", False, ["XMP_RI0", "XMP_RI1", "XMP_RI2", "XMP_RI3", "XMP_RI4", "XMP_RI5",
                    "XMP_FI0", "XMP_FI1", "XMP_FI2", "XMP_FI3", "XMP_FI4", "XMP_FI5",
                    "XMP_ENI", "XMP_RSTI", "XMP_HOLDE", "XMP_HOLDR", "XMP_HALFI", "XMP_BOFF",
                    "XMP_ORST"]),
    ("row", False, ["XMP_RU0A", "XMP_RU1", "XMP_RU2", "XMP_RU3", "XMP_RU4", "XMP_RU5", "XMP_BIAS",
                    "XMP_FU0A", "XMP_FU1", "XMP_FU2", "XMP_FU3", "XMP_FU4", "XMP_FU5"]),
    ("row", True,  ["XMP_RS0", "XMP_RS1", "XMP_RS2", "XMP_RS3", "XMP_RS4", "XMP_RS5",
                    "XMP_FS0", "XMP_FS1", "XMP_FS2", "XMP_FS3", "XMP_FS4", "XMP_FS5"]),
    ("own", False, ["XMP_RU0B", "XMP_TAILN", "XR_DEG", "XMP_TAILP", "XMP_FU0B", ["XMP_DECEN"]]),
    ("own", False, ["XMP_INN", "XMP_INP", ["XMP_FON", "XMP_RON", "XMP_OEN", "XMP_DEC", "XMP_SB",
                                           "XMP_FDUMP", "XMP_RDUMP", "XMP_DRV"]]),
    ("row", True,  ["XMN_LDN", "XMN_LDP", "XMN_OFF", "XMN_DEC", "XMN_DECEN", "XMN_SB",
                    "XMN_DRV"]),
    ("own", True,  ["XMN_HALFOFF", "XMN_HALF", "XC_NEUT", "XR_DLY", "XC_DLY", "XC_HALF"]),
]

DEVICE_GAP   = 1200
WELL_GAP     = 2000    # between rings of separate wells
CAP_GAP      = 3000    # capm.11: 1.34 um from another capacitor's leads
CAP_CLEAR    = 1400    # capm.2b: 1.2 um from the bottom plate to the tracks below
CHANNEL_GAP  = 600     # ring or device edge to the first track
TRACK        = 490
TRACK_PITCH  = 800
STUB         = 200
GATE_REACH   = 500     # gate met1 carried left of the device to its stub
SPINE        = 490
SPINE_PITCH  = 900

# The outputs of the input pair keep an empty track on either side,
# because a few femtofarads of coupling into o or d2 slow the comparator.
# Nets shared by two rows take their tracks in FIRST's order, so that the
# decision path lies nearest the rows and its stubs stay short.
QUIET = {"o", "d2", "s1", "s2"}
FIRST = ["o", "st", "sb", "d2"]
CLEAR = PADS["met2"] + 300    # least distance of two stubs that pass each other
PAIR = {"XMP_INP", "XMP_INN"}


class Block:
    """Terminals to join: (net, x, y, layer of the terminal, side of its channel)."""

    def __init__(self, cell):
        self.cell = cell
        self.stubs = []
        self.plates = []

    def stub(self, net, x, y, level, side):
        self.stubs.append({"net": net, "x": snap(x), "y": snap(y), "level": level, "side": side})


def draw_mos(block, name, device, x, y, flip=False):
    """One schematic MOS as a cell of its own; flip puts its gate below and its source above."""
    kind = "nfet" if "nfet" in device["model"] else "pfet"
    drain, gate, source, _ = device["nets"]
    w, l = float(device["w"]), float(device["l"])
    fingers = int(device.get("nf", 1)) * int(device.get("m", 1))
    layout = block.cell.layout()
    cell = layout.create_cell(name)
    drawn = mos(cell, kind, w * int(device.get("m", 1)), l, fingers, thin_drain=name in PAIR,
                dummies=name in PAIR)

    # gate carried left on met1, clear of the drain stub
    g = drawn["g"]
    reach = rect(cell, "met1", g.left - GATE_REACH - 160, g.bottom, g.left, g.top)
    box = drawn["box"] + reach

    # flipped devices hang from their diffusion's top edge
    if flip:
        trans = db.Trans(db.Trans.M0, x, y + drawn["diff"].top)
    else:
        trans = db.Trans(x, y)
    block.cell.insert(db.CellInstArray(cell.cell_index(), trans))
    g, d, s = (drawn[key].transformed(trans) for key in ("g", "d", "s"))
    toward_gate = "down" if flip else "up"
    block.stub(gate, g.left - GATE_REACH, g.center().y, "met1", toward_gate)
    block.stub(drain, d.right - 160, d.center().y, "met2", toward_gate)
    block.stub(source, s.left + 160, s.center().y, "met1", "up" if flip else "down")
    return {"box": box.transformed(trans), "diff": drawn["diff"].transformed(trans)}


def mos_base(y, flip):
    """Diffusion edge of a MOS in a ring that starts at y; flipped ones hang from it."""
    return y + RING_SPACE + TAP_WIDTH + (300 if flip else BUS_GAP + SOURCE_BUS + 300)


def ring_outline(ring, kind):
    """What a ring takes of the row: a pfet ring's nwell reaches past the taps."""
    return ring["outer"].enlarged(NWELL_PDIFF, NWELL_PDIFF) if kind == "pfet" else ring["outer"]


def place_row(block, devices, names, rings, y, flip=False):
    """Devices side by side from x = 0. rings is "row" for one tap ring around
    them all, or "own" for a ring around every MOS, tied to its bulk."""
    x, outline, kinds = 0, db.Box(), set()
    for name in names:
        if isinstance(name, list):
            group = place_group(block, devices, name, x, y, flip)
            outline += group
            x = group.right + WELL_GAP
            continue
        device = devices.pop(name)
        model = device["model"]
        if "res_high_po" in model:
            drawn = res_high_po(block.cell, float(device["l"]), x + RPM_OVER[0], y + RES_HEAD + RPM_OVER[1])
            a, b = device["nets"][0], device["nets"][1]
            block.stub(a, drawn["a"].center().x, drawn["a"].center().y, "met1", "down")
            block.stub(b, drawn["b"].center().x, drawn["b"].center().y, "met1", "up")
            gap = DEVICE_GAP
        elif "cap_mim" in model:
            w, l = float(device["w"]), float(device["l"])
            drawn = cap_mim(block.cell, w, l, x + CAP_TOP_LEAD + PADS["met3"], y + CAPM_M3 + CAP_CLEAR)
            block.plates.append(drawn["box"])
            top, bottom = device["nets"][0], device["nets"][1]
            for net, point, level in ((top, drawn["top"], "met4"), (bottom, drawn["bottom"], "met3")):
                via_stack(block.cell, point.x, point.y, "met2", level)
                block.stub(net, point.x, point.y, "met2", "down")
            # tracks above keep the same clearance from the bottom plate as those below
            drawn["box"] = db.Box(drawn["box"].left, drawn["box"].bottom, drawn["box"].right,
                                  drawn["box"].top + CAP_CLEAR)
            gap = CAP_GAP
        else:
            kind = "nfet" if "nfet" in model else "pfet"
            kinds.add(kind)
            x0 = x + GATE_REACH + 160 + (RING_SPACE + TAP_WIDTH if rings == "own" else 0)
            drawn = draw_mos(block, name, device, x0, mos_base(y, flip), flip)
            gap = DEVICE_GAP
            if rings == "own":
                # the tie leaves on the source's side, where its net usually is
                ring = tap_ring(block.cell, drawn["box"].enlarged(RING_SPACE, RING_SPACE),
                                "ntap" if kind == "pfet" else "ptap")
                side = "top" if flip else "bottom"
                block.stub(device["nets"][3], ring[side].left + 300, ring[side].center().y, "met1",
                           "up" if flip else "down")
                drawn["box"] = ring_outline(ring, kind)
                gap = WELL_GAP
        outline += drawn["box"]
        x = drawn["box"].right + gap
    if rings == "row":
        if len(kinds) != 1:
            raise SystemExit("dq_rx.py: a row with one ring holds MOS of one kind only")
        kind = kinds.pop()
        ring = tap_ring(block.cell, outline.enlarged(RING_SPACE, RING_SPACE), "ptap" if kind == "nfet" else "ntap")
        side = "bottom" if flip else "top"
        block.stub("vss" if kind == "nfet" else "vdd", ring[side].left + 300, ring[side].center().y, "met1",
                   "down" if flip else "up")
        outline = ring_outline(ring, kind)
    return outline


def place_group(block, devices, names, x, y, flip):
    """MOS of one kind and bulk side by side in one tap ring, inside a row of own rings."""
    outline, kinds = db.Box(), set()
    x += RING_SPACE + TAP_WIDTH
    for name in names:
        device = devices.pop(name)
        kind = "nfet" if "nfet" in device["model"] else "pfet"
        kinds.add((kind, device["nets"][3]))
        drawn = draw_mos(block, name, device, x + GATE_REACH + 160, mos_base(y, flip), flip)
        outline += drawn["box"]
        x = drawn["box"].right + DEVICE_GAP
    if len(kinds) != 1:
        raise SystemExit("dq_rx.py: a shared ring holds MOS of one kind and bulk only")
    kind, bulk = kinds.pop()
    ring = tap_ring(block.cell, outline.enlarged(RING_SPACE, RING_SPACE), "ptap" if kind == "nfet" else "ntap")
    side = "top" if flip else "bottom"
    block.stub(bulk, ring[side].left + 300, ring[side].center().y, "met1", "up" if flip else "down")
    return ring_outline(ring, kind)


def dq_rx(layout, schematic=SCHEMATIC):
    # A first pass in a scratch layout finds the nets of every channel, so
    # that the second can leave each channel its own height.
    heights = None
    for _ in range(2):
        scratch = db.Layout()
        scratch.dbu = layout.dbu
        target = layout if heights is not None else scratch
        cell = target.create_cell("dq_rx")
        block = Block(cell)
        devices = read_devices(schematic)
        y, outlines = 0, []
        for index, (rings, flip, names) in enumerate(ROWS):
            flat = [n for name in names for n in (name if isinstance(name, list) else [name])]
            missing = [name for name in flat if name not in devices]
            if missing:
                raise SystemExit(f"dq_rx.py: not in the schematic: {' '.join(missing)}")
            outline = place_row(block, devices, names, rings, y, flip)
            outlines.append(outline)
            gap = heights[index + 1] if heights is not None else 0
            y = outline.top + gap
        if devices:
            raise SystemExit(f"dq_rx.py: not placed: {' '.join(sorted(devices))}")
        if heights is None:
            slots, _ = plan_channels(block, outlines)
            heights = [len(slots[index]) * TRACK_PITCH + 2 * CHANNEL_GAP for index in range(-1, len(outlines))]
    route(block, outlines)
    return cell


def channel_order(block, outlines, index):
    """Tracks of the channel above row index, from the bottom, as (net, side of its stubs).

    Stubs from the row below land on the lower tracks and stubs from the row
    above on the upper ones, so no two stubs overlap in height. A net that
    both rows use sits between the two groups on one track, unless a stub
    of it would pass one of another such net; it then gets one track of
    each kind, joined by its spine.
    """
    def stubs(side, row):
        return [s for s in block.stubs if s["side"] == side and 0 <= row < len(outlines)
                and row_of(s, outlines) == row]

    rising, falling = stubs("up", index), stubs("down", index + 1)
    below, above = {s["net"] for s in rising}, {s["net"] for s in falling}
    shared = sorted(below & above, key=lambda net: (FIRST.index(net) if net in FIRST else len(FIRST), net))
    single = []
    for net in shared:
        # a later single track lies above the earlier ones, so its rising
        # stubs pass their falling ones
        clash = any(abs(r["x"] - f["x"]) < CLEAR for other in single
                    for r in rising if r["net"] == net for f in falling if f["net"] == other)
        if not clash:
            single.append(net)
    order = [(net, "up") for net in sorted(below - set(single))]
    order += [(net, "both") for net in single]
    order += [(net, "down") for net in sorted(above - set(single))]
    return order


def plan_channels(block, outlines):
    """Tracks of every channel from the bottom, and the x of every spine.

    A net with tracks in more than one channel, or two in one, gets a met4
    spine near the middle of its terminals, at least a pitch from the next
    spine. Within the group of one-sided nets below or above the shared
    ones, nets whose spans do not overlap share a track (left edge first),
    while a net of QUIET keeps a track of its own with an empty one on either
    side.
    """
    orders = {index: channel_order(block, outlines, index) for index in range(-1, len(outlines))}
    keys = {}
    for index, order in orders.items():
        for net, side in order:
            keys.setdefault(net, []).append((index, side))
    wanted = {}
    for net, own in keys.items():
        if len(own) > 1:
            xs = sorted(stub["x"] for stub in block.stubs if stub["net"] == net)
            wanted[net] = xs[len(xs) // 2]
    # a spine steps right past the met4 top plate of any capacitor in the
    # rows that it crosses
    spines, last = {}, None
    for net in sorted(wanted, key=lambda name: (wanted[name], name)):
        x = wanted[net] if last is None else max(wanted[net], last + SPINE_PITCH)
        channels = [index for index, _ in keys[net]]
        low, high = outlines[min(channels) + 1].bottom, outlines[max(channels)].top
        moved = True
        while moved:
            moved = False
            for plate in block.plates:
                if plate.top > low and plate.bottom < high and \
                        plate.left - SPINE_PITCH < x < plate.right + SPINE_PITCH:
                    x, moved = plate.right + SPINE_PITCH, True
        spines[net] = last = snap(x)

    slots = {}
    for index, order in orders.items():
        def span(net, side):
            xs = [stub["x"] for stub in block.stubs if stub["net"] == net and row_of(stub, outlines) ==
                  (index if stub["side"] == "up" else index + 1) and side in (stub["side"], "both")]
            xs += [spines[net]] * (net in spines)
            return min(xs), max(xs)

        tracks = []
        for group in ("up", "both", "down"):
            members = [(net, side) for net, side in order if side == group]
            if group == "both":
                # kept in the order that channel_order checked for clashes
                packed = [[item] for item in members]
            else:
                packed = []
                for item in sorted(members, key=lambda item: (span(*item)[0], item[0])):
                    low = span(*item)[0]
                    fits = [track for track in packed if item[0] not in QUIET and track[0][0] not in QUIET
                            and span(*track[-1])[1] + TRACK_PITCH + PADS["met3"] < low]
                    if fits:
                        fits[0].append(item)
                    else:
                        packed.append([item])
            for track in packed:
                quiet = track[0][0] in QUIET
                tracks += [[]] * quiet + [track] + [[]] * quiet
        slots[index] = tracks
    return slots, spines


def row_of(stub, outlines):
    for index, outline in enumerate(outlines):
        if outline.bottom - 10 <= stub["y"] <= outline.top + 10:
            return index
    raise SystemExit(f"dq_rx.py: a terminal of {stub['net']} lies in no row")


def route(block, outlines):
    cell = block.cell
    tracks = {}

    # tracks of every channel
    slots, spines = plan_channels(block, outlines)
    for index, order in slots.items():
        if not order:
            continue
        if index >= 0:
            base = outlines[index].top + CHANNEL_GAP
        else:
            base = outlines[0].bottom - CHANNEL_GAP - len(order) * TRACK_PITCH
        for position, track in enumerate(order):
            for net, side in track:
                tracks.setdefault(net, {})[(index, side)] = base + position * TRACK_PITCH + TRACK // 2

    # stubs to their tracks
    reach, vias = {}, {}
    for stub in block.stubs:
        row = row_of(stub, outlines)
        channel = row if stub["side"] == "up" else row - 1
        key = (channel, stub["side"])
        if key not in tracks[stub["net"]]:
            key = (channel, "both")
        ty = tracks[stub["net"]][key]
        if stub["level"] == "met1":
            via_stack(cell, stub["x"], stub["y"], "met1", "met2")
        # A stub shorter than two pads is drawn as wide as a pad, which
        # leaves no notch between its two landings.
        width = PADS["met2"] if abs(ty - stub["y"]) < 2 * PADS["met2"] else STUB
        wire(cell, "met2", (stub["x"], stub["y"]), (stub["x"], ty), width)
        # Two stubs of a net closer than a pad share the first one's via,
        # joined to it on met2.
        landed = vias.setdefault((stub["net"], key), [])
        near = [x for x in landed if abs(stub["x"] - x) < PADS["met2"] + 200]
        if near:
            half = PADS["met2"] // 2
            rect(cell, "met2", min(near[0], stub["x"]) - half, ty - half, max(near[0], stub["x"]) + half, ty + half)
        else:
            via_stack(cell, stub["x"], ty, "met2", "met3")
            landed.append(stub["x"])
        span = reach.setdefault((stub["net"], key), [stub["x"], stub["x"]])
        span[0], span[1] = min(span[0], stub["x"]), max(span[1], stub["x"])

    # tracks, out to the spine where there is one
    for (net, key), (x0, x1) in reach.items():
        ty = tracks[net][key]
        if net in spines:
            x0, x1 = min(x0, spines[net]), max(x1, spines[net])
            via_stack(cell, spines[net], ty, "met3", "met4")
        shape = wire(cell, "met3", (x0, ty), (x1, ty), TRACK)[0]
        if net in PORTS and net not in spines:
            label(cell, "met3", shape, net)

    # spines, with the port labels
    for net, x in spines.items():
        ys = list(tracks[net].values())
        shape = rect(cell, "met4", x - SPINE // 2, min(ys) - SPINE // 2, x + SPINE // 2, max(ys) + SPINE // 2)
        if net in PORTS:
            label(cell, "met4", shape, net)
    missing = [net for net in PORTS if net not in tracks]
    if missing:
        raise SystemExit(f"dq_rx.py: ports with no terminal: {' '.join(missing)}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draw dq_rx or its device test cell.")
    parser.add_argument("gds", nargs="?", type=Path, help="output GDS")
    parser.add_argument("--test", action="store_true", help="draw the devices_test cell")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC, help="dq_rx netlist to draw")
    options = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    if options.test:
        devices_test(layout)
    else:
        dq_rx(layout, options.schematic)
    default = "build/layout/devices_test.gds" if options.test else "build/layout/dq_rx.gds"
    path = options.gds or Path(default)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    main()
