# Preamplifier layout: kit PCells placed and wired by hand; writes build/gds/preamp.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import gate_contact, label, mos_pitch, place, rect, start, strip, via, wire, write  # noqa: E402

start("preamp")


def tie_dummy(x0, side, y0, length, rail_y):
    """Gate, source and drain of a rotated dummy at x0 to the rail at rail_y, on its outer side."""
    contact_x = x0 + 0.72 if side > 0 else x0 - 0.22
    gate_y = y0 + length / 2 + 0.34
    gate_contact(contact_x, gate_y, x0 - 0.18, x0 + 0.68, gate_y)
    outer = x0 + 0.95 if side > 0 else x0 - 0.45
    inner = x0 + 0.5 if side > 0 else x0
    rect("Metal1", inner, y0 + 0.07, outer, y0 + 0.23)
    rect("Metal1", inner, y0 + length + 0.45, outer, y0 + length + 0.61)
    rect("Metal1", outer - 0.35 * side, y0 + 0.07, outer, rail_y)


def substrate_ring(x1, y1, x2, y2, width=0.5):
    """p+ guard ring on VSS: Activ, pSD, contacts and Metal1, inner edge at the given box."""
    sides = [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
             (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        rect("Activ", sx1, sy1, sx2, sy2)
        rect("Metal1", sx1, sy1, sx2, sy2)
    rect("pSD", x1 - width - 0.03, y1 - width - 0.03, x2 + width + 0.03, y1 + 0.03)
    rect("pSD", x1 - width - 0.03, y2 - 0.03, x2 + width + 0.03, y2 + width + 0.03)
    rect("pSD", x1 - width - 0.03, y1, x1 + 0.03, y2)
    rect("pSD", x2 - 0.03, y1, x2 + width + 0.03, y2)
    pitch, size = 0.36, 0.16
    centre = width / 2
    for y in (y1 - centre, y2 + centre):
        count = int((x2 - x1 + 2 * width - 0.3) / pitch)
        start = (x1 + x2) / 2 - (count - 1) * pitch / 2
        for i in range(count):
            cx = start + i * pitch
            rect("Cont", cx - size / 2, y - size / 2, cx + size / 2, y + size / 2)
    for x in (x1 - centre, x2 + centre):
        count = int((y2 - y1 - 0.3) / pitch)
        start = (y1 + y2) / 2 - (count - 1) * pitch / 2
        for i in range(count):
            cy = start + i * pitch
            rect("Cont", x - size / 2, cy - size / 2, x + size / 2, cy + size / 2)


# Floorplan (um). Cc covers the left 31 um and two columns of 8 um capacitors the right, with
# Cf in the lower slot of the first column. Beneath them: the Ikrum/2 mirror row (bottom left),
# the CSA input device under Cf, the Krummenacher pair right above it with the tail in the same
# n-well, and the rest of the CSA on the right.

# capacitor grid
CC_X, CC_Y = 1.0, 1.0
COLUMN1, COLUMN2 = 32.4, 42.2
ROWS = (1.0, 12.5, 24.0)
TAB = 1.16            # MIM edge to the centre of a top-plate landing
LANDING = 0.82        # half of a landing's TopMetal1 square

# Ikrum/2 mirror row, rotated devices, diode (D) and mirror (M) segments interleaved
MIRROR_Y = 3.0
MIRROR_PITCH = 0.8
MIRROR_RIGHT = 28.1   # Activ of D1, the segment next to the COMP contact
COMP_X = MIRROR_RIGHT + 0.65

# Krummenacher pair, rotated devices in the order dummy A B B A dummy
PAIR_Y = 8.2
PAIR_A2 = 39.21       # Activ of the right A device, whose gate contact sits over Cf's landing
PAIR_TOP = PAIR_Y + 5.68
TAIL_X, TAIL_Y = 27.0, 14.8
VDDA_Y = 16.4

# CSA stack
INPUT_X, INPUT_Y = 34.6, 2.5
INPUT_PITCH = mos_pitch(0.75)
CASN_X, CASN_Y = 41.6, 1.6
CASP_X, CASP_Y = 42.6, 7.4
LOAD_X, LOAD_Y = 42.6, 11.4

# wiring heights
IN_Y = 7.4
OUT_Y = PAIR_Y + 3.8
VFBK_Y = PAIR_Y + 1.8
COMP_Y = PAIR_Y + 0.15


# Capacitors

place("cmim", CC_X, CC_Y, w="30u", l="30u")
place("cmim", COLUMN1, ROWS[1], w="8u", l="8u")
place("cmim", COLUMN1, ROWS[2], w="8u", l="8u")
for row in ROWS:
    place("cmim", COLUMN2, row, w="8u", l="8u")

# the first column's plates are VSS and join Cc's
rect("Metal5", CC_X + 30.4, ROWS[1] - 0.6, COLUMN1 - 0.4, ROWS[2] + 8.6)

# the second column's plates are VDDA and join at the right edge
for low, high in zip(ROWS, ROWS[1:]):
    rect("Metal5", COLUMN2 + 7.6, low + 8.4, COLUMN2 + 8.6, high - 0.4)


def landing(x, y, cap_edge):
    """Top-plate tab: TopMetal1 from the plate at cap_edge to a TopVia1 on a Metal5 island at (x, y)."""
    via(x, y, "Metal5", "TopMetal1")
    inner = cap_edge + (0.6 if y < cap_edge else -0.6)
    rect("TopMetal1", x - LANDING, inner, x + LANDING, y + (-LANDING if y < cap_edge else LANDING))


landing(COMP_X, CC_Y + 30 + TAB, CC_Y + 30)                  # COMP
landing(36.5, ROWS[1] - TAB, ROWS[1])                        # VCASN
landing(COLUMN1 + 1.8, ROWS[2] - TAB, ROWS[2])               # VFBK
landing(COLUMN2 + 2.0, ROWS[0] + 8 + TAB, ROWS[0] + 8)       # VCASP
landing(COLUMN2 + 2.0, ROWS[1] + 8 + TAB, ROWS[1] + 8)       # VBPRE
landing(COLUMN2 + 6.0, ROWS[2] - TAB, ROWS[2])               # VBKRUM

# Cf over the input device: bottom plate IN, top plate OUT on a tab to its own landing
CF_X, CF_Y = 36.33, 5.0
place("cmim", CF_X, CF_Y, w="1.36u", l="1.36u")
OUT_LANDING = (CF_X + 3.6, CF_Y + 0.68)
via(*OUT_LANDING, "Metal5", "TopMetal1")
rect("TopMetal1", CF_X + 0.05, CF_Y - 0.14, OUT_LANDING[0] + LANDING, CF_Y + 1.5)

# a VSS strip on Metal5 between Cf's bottom plate and the OUT landing, tied to the plate above
rect("Metal5", CF_X + 2.21, CF_Y - 1.0, CF_X + 2.51, ROWS[1] - 0.5)


# Ikrum/2 mirror row

def mirror_x(position):
    """Left edge of the Activ of segment 1..20, counted leftwards from D1."""
    return MIRROR_RIGHT - (position - 1) * MIRROR_PITCH


def segment(x, y):
    place("nmos", x + 0.5, y, 1, w="0.5u", l="1u", ng=1)


mirror_low, mirror_high = MIRROR_Y + 0.15, MIRROR_Y + 1.53
for position in range(1, 21):
    segment(mirror_x(position), MIRROR_Y)

# one poly bar joins the twenty gates on COMP
rect("GatPoly", mirror_x(20) - 0.18, MIRROR_Y + 0.34, mirror_x(1) + 0.68, MIRROR_Y + 1.34)

# series links: diode links on Metal1 around the mirror segment they pass, mirror links on Metal2
for k in range(1, 10):
    diode_a, diode_b = mirror_x(2 * k - 1) + 0.25, mirror_x(2 * k + 1) + 0.25
    mirror_a, mirror_b = mirror_x(2 * k) + 0.25, mirror_x(2 * k + 2) + 0.25
    if k % 2:
        track = MIRROR_Y - 0.52
        wire("Metal1", 0.16, (diode_a, mirror_low), (diode_a, track), (diode_b, track), (diode_b, mirror_low))
        level = mirror_low
    else:
        track = MIRROR_Y + 2.2
        wire("Metal1", 0.16, (diode_a, mirror_high), (diode_a, track), (diode_b, track), (diode_b, mirror_high))
        level = mirror_high
    via(mirror_a, level, "Metal1", "Metal2")
    via(mirror_b, level, "Metal1", "Metal2")
    wire("Metal2", 0.2, (mirror_a, level), (mirror_b, level))

# COMP: contact right of D1, joined to D1's drain (the diode)
gate_contact(mirror_x(1) + 0.72, MIRROR_Y + 0.84, mirror_x(1) + 0.5, mirror_x(1) + 0.68, MIRROR_Y + 0.84)
rect("Metal1", mirror_x(1) + 0.3, MIRROR_Y + 0.7, mirror_x(1) + 0.9, MIRROR_Y + 1.61)
via(COMP_X, MIRROR_Y + 1.15, "Metal1", "Metal3")

# the last segments of both stacks end on VSS; the substrate tap above is the rail
VSS_RAIL_Y = MIRROR_Y + 2.85
place("ptap1", mirror_x(20) - 1.7, VSS_RAIL_Y - 0.25, w="19.9u", l="0.5u")
for position in (19, 20):
    x = mirror_x(position) + 0.25
    wire("Metal1", 0.16, (x, mirror_high), (x, VSS_RAIL_Y))

# dummies at both ends, gate, source and drain on VSS
for x0, side in ((mirror_x(1) + 1.3, 1), (mirror_x(20) - 1.1, -1)):
    segment(x0, MIRROR_Y)
    tie_dummy(x0, side, MIRROR_Y, 1.0, VSS_RAIL_Y)

# VSS up to Cc's bottom plate
for x in (15.0, 20.0, 25.0):
    via(x, VSS_RAIL_Y, "Metal1", "Metal5")


# Krummenacher pair: A = M2 (gate OUT, drain COMP), B = M3 (gate VFBK, drain IN), sources on
# TAIL at the top; each device is two 0.5u/5u halves in the order A B B A

def half(x, y):
    place("pmos", x + 0.5, y, 1, w="0.5u", l="5u", ng=1)


# the A halves keep 0.6 um from their neighbours' poly, since the 5 um gates face each other
a1 = PAIR_A2 - 3.94
b1, b2 = a1 + 1.5, a1 + 2.44
dummies = (a1 - 1.7, PAIR_A2 + 1.7)
for x in (a1, b1, b2, PAIR_A2) + dummies:
    half(x, PAIR_Y)
rect("pSD", dummies[0] - 0.3, PAIR_Y - 0.18, dummies[1] + 0.8, PAIR_TOP + 0.18)

# OUT: A gates contacted on their outer sides, joined on Metal2 across the B halves
OUT_A1, OUT_A2 = (a1 - 0.22, OUT_Y), (PAIR_A2 + 0.72, OUT_Y)
gate_contact(*OUT_A1, a1 - 0.18, a1, OUT_Y)
gate_contact(*OUT_A2, PAIR_A2 + 0.5, PAIR_A2 + 0.68, OUT_Y)
OUT_DOWN = PAIR_A2 + 1.09
for point in (OUT_A1, OUT_A2):
    via(*point, "Metal1", "Metal2")
wire("Metal2", 0.2, OUT_A1, (OUT_DOWN, OUT_Y))

# VFBK: the B gates share one contact between them
rect("GatPoly", b1 + 0.5, PAIR_Y + 0.34, b2, PAIR_Y + 5.34)
VFBK_GATE = (b1 + 0.72, VFBK_Y)
gate_contact(*VFBK_GATE, b1 + 0.5, b2, VFBK_Y)

# IN on the B drains, TAIL on all four sources
rect("Metal1", b1, PAIR_Y + 0.07, b2 + 0.5, PAIR_Y + 0.23)
rect("Metal1", a1, PAIR_Y + 5.45, PAIR_A2 + 0.5, PAIR_Y + 5.61)
IN_JOIN = (b1 + 0.72, PAIR_Y + 0.15)
via(*IN_JOIN, "Metal1", "Metal2")

# COMP on the A drains, Metal3 to the mirror's COMP line
for x in (a1, PAIR_A2):
    via(x + 0.25, COMP_Y, "Metal1", "Metal3")
wire("Metal3", 0.2, (COMP_X, COMP_Y), (PAIR_A2 + 0.25, COMP_Y))

# dummies, gate, source and drain on VDDA
for x0, side in ((dummies[0], -1), (dummies[1], 1)):
    tie_dummy(x0, side, PAIR_Y, 5.0, VDDA_Y)

# tail current source, 0.5u/10u: drain on TAIL (right), source on VDDA (left)
place("pmos", TAIL_X, TAIL_Y, w="0.5u", l="10u", ng=1)
tail = [strip(TAIL_X, i, mos_pitch(10.0)) for i in range(2)]
wire("Metal1", 0.16, (tail[1], PAIR_TOP - 0.27), (tail[1], TAIL_Y))
wire("Metal1", 0.2, (tail[0], TAIL_Y + 0.5), (tail[0], VDDA_Y))
TAIL_GATE = (TAIL_X + 0.8, TAIL_Y + 0.9)
gate_contact(*TAIL_GATE, TAIL_GATE[0] - 0.15, TAIL_GATE[0] + 0.15, TAIL_Y + 0.68)

# one n-well for pair and tail, joined to the CSA load's, tapped under the VDDA rail
rect("NWell", TAIL_X - 0.5, PAIR_Y - 0.4, CASP_X - 0.3, VDDA_Y + 0.8)
for x in (28.5, 32.0):
    place("ntap1", x, VDDA_Y - 0.5, w="1u", l="1u")
wire("Metal1", 0.4, (TAIL_X - 0.1, VDDA_Y), (49.9, VDDA_Y))

# COMP: the mirror's line runs on to Cc's landing
wire("Metal3", 0.2, (COMP_X, MIRROR_Y + 1.15), (COMP_X, CC_Y + 30 + TAB))
via(COMP_X, CC_Y + 30 + TAB, "Metal3", "Metal5")


# CSA input device: two fingers with a dummy at each end, VSS | d | VSS | IN | DRAIN | IN | VSS | d | VSS
place("nmos", INPUT_X, INPUT_Y, w="9u", l="0.75u", ng=4)
finger_top = INPUT_Y + 2.25
fingers = [INPUT_X + 0.34 + i * INPUT_PITCH for i in range(4)]
drains = [strip(INPUT_X, i, INPUT_PITCH) for i in range(5)]
IN_PAD = (drains[2], finger_top + 0.38)
gate_contact(*IN_PAD, fingers[1], fingers[2] + 0.75, finger_top + 0.18)
DUMMY_Y = INPUT_Y - 0.5
for finger, pair in ((fingers[0], (0, 1)), (fingers[3], (3, 4))):
    gate_contact(finger + 0.375, DUMMY_Y, finger + 0.225, finger + 0.525, INPUT_Y - 0.18)
    a, b = (drains[i] for i in pair)
    for x in (a, b):
        wire("Metal1", 0.16, (x, INPUT_Y), (x, DUMMY_Y))
    rect("Metal1", a - 0.08, DUMMY_Y - 0.1, b + 0.08, DUMMY_Y + 0.1)
    rect("Metal1", a - 0.08, INPUT_Y - 1.5, b + 0.08, DUMMY_Y)
RING = (INPUT_X - 0.7, INPUT_Y - 1.5, INPUT_X + 5.5, finger_top + 1.15)
substrate_ring(*RING)

# INPUT_DRAIN out under the ring to the NMOS cascode
DRAIN_Y = INPUT_Y - 0.95
wire("Metal1", 0.16, (drains[2], INPUT_Y), (drains[2], DRAIN_Y))
via(drains[2], DRAIN_Y, "Metal1", "Metal2")
place("nmos", CASN_X, CASN_Y, w="2u", l="1u", ng=1)
casn = [strip(CASN_X, i, mos_pitch(1.0)) for i in range(2)]
via(casn[0], CASN_Y + 0.6, "Metal1", "Metal2")
wire("Metal2", 0.2, (drains[2], DRAIN_Y), (casn[0], DRAIN_Y), (casn[0], CASN_Y + 0.6))

# PMOS cascode and load, stacked on LOAD_DRAIN
place("pmos", CASP_X, CASP_Y, w="3u", l="0.5u", ng=1)
place("pmos", LOAD_X, LOAD_Y, w="4u", l="2u", ng=1)
casp = [strip(CASP_X, i, mos_pitch(0.5)) for i in range(2)]
load = [strip(LOAD_X, i, mos_pitch(2.0)) for i in range(2)]
wire("Metal1", 0.16, (casp[0], CASP_Y + 3.0), (load[0], LOAD_Y))
rect("NWell", CASP_X - 0.4, CASP_Y - 0.6, LOAD_X + 5.2, LOAD_Y + 4.6)
place("ntap1", LOAD_X + 3.7, LOAD_Y + 0.6, w="1u", l="1u")
wire("Metal1", 0.2, (load[1], LOAD_Y + 1.1), (LOAD_X + 3.9, LOAD_Y + 1.1))
wire("Metal1", 0.2, (load[1], LOAD_Y + 4.0), (load[1], VDDA_Y))

# AMP: NMOS cascode drain to PMOS cascode drain, round the VCASP contact
AMP_X = CASP_X + 1.8
via(casn[1], CASN_Y + 1.6, "Metal1", "Metal2")
via(casp[1], CASP_Y + 0.6, "Metal1", "Metal2")
wire("Metal2", 0.2, (casn[1], CASN_Y + 1.6), (AMP_X, CASN_Y + 1.6), (AMP_X, CASP_Y + 0.6), (casp[1], CASP_Y + 0.6))

# cascode and load gates
VCASN_GATE = (CASN_X + 0.84, CASN_Y + 2.4)
gate_contact(*VCASN_GATE, CASN_X + 0.69, CASN_X + 0.99, CASN_Y + 2.18)
VCASP_GATE = (CASP_X + 0.59, CASP_Y - 0.4)
gate_contact(*VCASP_GATE, CASP_X + 0.44, CASP_X + 0.74, CASP_Y - 0.18)
VBPRE_GATE = (LOAD_X + 1.34, LOAD_Y + 4.4)
gate_contact(*VBPRE_GATE, LOAD_X + 1.19, LOAD_X + 1.49, LOAD_Y + 4.18)


# IN: gate, Cf's bottom plate, the B drains and the mirror drain
via(IN_PAD[0], IN_PAD[1] + 0.1, "Metal1", "Metal5")
wire("Metal2", 0.2, (IN_PAD[0], IN_PAD[1] + 0.1), (IN_PAD[0], IN_Y), (IN_JOIN[0], IN_Y), IN_JOIN)
via(mirror_x(2) + 0.25, mirror_high, "Metal1", "Metal2")
rect("Metal1", mirror_x(2), mirror_high - 0.08, mirror_x(2) + 0.5, mirror_high + 0.2)
wire("Metal2", 0.2, (mirror_x(2) + 0.25, mirror_high), (mirror_x(2) + 0.25, IN_Y), (IN_PAD[0], IN_Y))

# OUT: Cf's landing up to the A gates, clear of the COMP via at A2
via(*OUT_LANDING, "Metal3", "Metal5")
via(OUT_DOWN, OUT_Y, "Metal2", "Metal3")
wire("Metal3", 0.2, (OUT_DOWN, OUT_Y), (OUT_DOWN, CF_Y + 1.3), (OUT_LANDING[0], CF_Y + 1.3), OUT_LANDING)

# bias lines from their landings to the gates
via(*VCASN_GATE, "Metal1", "Metal3")
VCASN_LANDING = (36.5, ROWS[1] - TAB)
via(*VCASN_LANDING, "Metal4", "Metal5")
VCASN_DOWN = 41.5
wire("Metal4", 0.2, VCASN_LANDING, (VCASN_DOWN, VCASN_LANDING[1]))
via(VCASN_DOWN, VCASN_LANDING[1], "Metal3", "Metal4")
wire("Metal3", 0.2, (VCASN_DOWN, VCASN_LANDING[1]), (VCASN_DOWN, VCASN_GATE[1]), VCASN_GATE)

via(*VCASP_GATE, "Metal1", "Metal3")
VCASP_LANDING = (COLUMN2 + 2.0, ROWS[0] + 8 + TAB)
via(*VCASP_LANDING, "Metal3", "Metal5")
wire("Metal3", 0.2, VCASP_LANDING, (VCASP_LANDING[0], VCASP_GATE[1]), VCASP_GATE)

via(*VBPRE_GATE, "Metal1", "Metal3")
VBPRE_LANDING = (COLUMN2 + 2.0, ROWS[1] + 8 + TAB)
via(*VBPRE_LANDING, "Metal3", "Metal5")
wire("Metal3", 0.2, VBPRE_LANDING, (VBPRE_LANDING[0], VBPRE_GATE[1]), VBPRE_GATE)

via(*VFBK_GATE, "Metal1", "Metal3")
VFBK_LANDING = (COLUMN1 + 1.8, ROWS[2] - TAB)
wire("Metal3", 0.2, VFBK_GATE, (VFBK_GATE[0], VFBK_LANDING[1]))
via(VFBK_GATE[0], VFBK_LANDING[1], "Metal3", "Metal4")
wire("Metal4", 0.2, (VFBK_GATE[0], VFBK_LANDING[1]), VFBK_LANDING)
via(*VFBK_LANDING, "Metal4", "Metal5")

VBKRUM_Y = 18.9
via(*TAIL_GATE, "Metal1", "Metal4")
VBKRUM_LANDING = (COLUMN2 + 6.0, ROWS[2] - TAB)
wire("Metal4", 0.2, TAIL_GATE, (TAIL_GATE[0], VBKRUM_Y), (VBKRUM_LANDING[0], VBKRUM_Y), VBKRUM_LANDING)
via(*VBKRUM_LANDING, "Metal4", "Metal5")

# supplies up to the plates
for x in (COLUMN2 + 0.3, COLUMN2 + 7.4):
    via(x, VDDA_Y, "Metal1", "Metal5")
rect("Metal1", RING[0] - 0.5, VSS_RAIL_Y - 0.25, RING[0], VSS_RAIL_Y + 0.25)
rect("Metal1", mirror_x(1) + 1.8, VSS_RAIL_Y - 0.25, RING[0], VSS_RAIL_Y + 0.25)


# ports
label("Metal2", "IN", 32.0, IN_Y)
label("Metal2", "AMP", AMP_X, CASN_Y + 4.0)
label("Metal2", "OUT", 38.0, OUT_Y)
label("Metal4", "VFBK", 35.5, VFBK_LANDING[1])
label("Metal4", "VBKRUM", 40.0, VBKRUM_Y)
label("Metal3", "VBPRE", VBPRE_LANDING[0], 18.0)
label("Metal3", "VCASP", VCASP_LANDING[0], 8.5)
label("Metal3", "VCASN", VCASN_DOWN, 8.0)
label("Metal1", "VDDA", 38.0, VDDA_Y)
label("Metal1", "VSS", 20.0, VSS_RAIL_Y)

write()
