# Discriminator layout: kit PCells placed and wired by hand; writes build/gds/disc.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import gate_contact, label, place, rect, start, via, wire, write  # noqa: E402

start("disc")


def pad(x, y):
    """Metal1 square for a via on a narrow device, whose strip alone is under the minimum area."""
    rect("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


class Mos:
    """An unrotated nmos or pmos PCell: strip(i) is the centre x of source/drain strip i,
    gate(i) the x span of finger i, bottom and top the Activ edges."""

    def __init__(self, kind, x, y, width, length, fingers=1):
        place(kind, x, y, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
        self.x, self.length = x, length
        self.pitch = length + 0.38
        self.bottom, self.top = y, y + width / fingers
        self.right = x + 0.3 + fingers * self.pitch

    def strip(self, i):
        return self.x + 0.15 + i * self.pitch

    def gate(self, i):
        left = self.x + 0.34 + i * self.pitch
        return left, left + self.length

    def centre(self, i):
        return self.x + 0.34 + i * self.pitch + self.length / 2


def finger_contact(device, i, y):
    """Gate contact above (y > top) or below the Activ of finger i, centred on the finger."""
    edge = device.top + 0.18 if y > device.top else device.bottom - 0.18
    gate_contact(device.centre(i), y, *device.gate(i), edge)


def strip_to(device, i, y, width=0.16):
    wire("Metal1", width, (device.strip(i), (device.bottom + device.top) / 2), (device.strip(i), y))


# Floorplan (um). C1 (VBOTA) sits low on the left with C3 (VBINV) above it, their landings in the
# gap between them, and C2 (VBGAIN) covers the upper middle with its landing on its right side.
# The OTA loads sit on the left between the DACP and DACN trunks, the input pair in its TAIL well
# in the middle, and on the right the mirror, the gain stage, the hysteresis switches and the
# level shift stacked so that GAIN and MIR stay within a few um. One VDDA band across the middle
# holds the OTA tail (two rows of seven fingers) and the gain tail, and the rest of the output
# stage sits above the band under C2.

C1 = (0.6, 0.6)
C3 = (0.6, 12.6)
C2 = (10.1, 12.6)
TOP_EDGE = 21.2

PAIR_X, PAIR_Y = 11.0, 2.0
LOAD_X, LOAD_Y = 2.68, 9.65
GAIN_X, GAIN_Y = 20.5, 5.0
MIRROR_X, MIRROR_Y = 20.08, 0.9
SWITCH_Y = 8.95
LEVEL_Y = 10.25
TAIL_X, TAIL_Y = 2.0, 12.3
OUT_Y = 15.8
VDDD_Y = 18.8

# trunks and rails
DACP_Y = 9.3           # Metal2
DACN_Y = 11.0          # Metal3
DACP_RIGHT = 7.45      # Metal3, into the gain stage
DACN_RIGHT = 8.3       # Metal3
VDDA_LOW, VDDA_HIGH = 11.8, 14.46
SHN_Y = 17.8
VDDD_RAIL = 20.2


# Capacitors

for x, y in (C1, C3, C2):
    place("cmim", x, y, w="8u", l="8u")

TAB = 1.16
LANDING = 0.82


def landing(x, y, plate_edge, vertical=True):
    """Top-plate tab: TopMetal1 from the plate edge to a TopVia1 on a Metal5 island at (x, y)."""
    via(x, y, "Metal5", "TopMetal1")
    position = y if vertical else x
    inner = plate_edge + (0.6 if position < plate_edge else -0.6)
    outer = position + (-LANDING if position < plate_edge else LANDING)
    if vertical:
        rect("TopMetal1", x - LANDING, inner, x + LANDING, outer)
    else:
        rect("TopMetal1", inner, y - LANDING, outer, y + LANDING)
    via(x, y, "Metal4", "Metal5")


VBOTA_LANDING = (2.34, C1[1] + 8 + TAB)
VBINV_LANDING = (6.6, C3[1] - TAB)
VBGAIN_LANDING = (C2[0] + 8 + TAB, 18.0)
landing(*VBOTA_LANDING, C1[1] + 8)
landing(*VBINV_LANDING, C3[1])
landing(*VBGAIN_LANDING, C2[0] + 8, vertical=False)


# OTA input pair: A = M2 (gate OUT, drain DACP), B = M3 (gate VTHR, drain DACN), two 5u halves
# each on one diffusion in the order DACP A TAIL B DACN B TAIL A DACP, dummies on TAIL

pair = Mos("pmos", PAIR_X, PAIR_Y, 20, 0.5, 4)
pair_dummies = [Mos("pmos", PAIR_X - 1.48, PAIR_Y, 5, 0.5), Mos("pmos", pair.right + 0.3, PAIR_Y, 5, 0.5)]
TAIL_BAR = PAIR_Y + 5.35
GATE_ROW = PAIR_Y - 0.35

# OUT on the outer fingers, joined below; VTHR on the inner two, joined by one poly bar
for i in (0, 3):
    finger_contact(pair, i, GATE_ROW)
OUT_JOIN = GATE_ROW - 0.65
wire("Metal1", 0.16, (pair.centre(0), GATE_ROW), (pair.centre(0), OUT_JOIN),
     (pair.centre(3), OUT_JOIN), (pair.centre(3), GATE_ROW))
VTHR_X = pair.strip(2)
gate_contact(VTHR_X, GATE_ROW, pair.gate(1)[0], pair.gate(2)[1], PAIR_Y - 0.18)
OUT_X = VTHR_X + 0.5

# OUT and VTHR leave side by side on Metal2 to the bottom edge
via(VTHR_X, GATE_ROW, "Metal1", "Metal2")
via(OUT_X, OUT_JOIN, "Metal1", "Metal2")
wire("Metal2", 0.2, (VTHR_X, GATE_ROW), (VTHR_X, 0.0))
wire("Metal2", 0.2, (OUT_X, OUT_JOIN), (OUT_X, 0.0))

# TAIL on the sources and the dummies, above
for i in (1, 3):
    strip_to(pair, i, TAIL_BAR)
for dummy in pair_dummies:
    for i in (0, 1):
        strip_to(dummy, i, TAIL_BAR)
    finger_contact(dummy, 0, TAIL_BAR)
wire("Metal1", 0.31, (pair_dummies[0].strip(0), TAIL_BAR), (pair_dummies[1].strip(1), TAIL_BAR))

# DACP from the outer drains up to its trunk, DACN from the middle one up to its own, clear of the well
DRAIN_VIA = pair.top - 0.25
for i in (0, 4):
    via(pair.strip(i), DRAIN_VIA, "Metal1", "Metal2")
    wire("Metal2", 0.2, (pair.strip(i), DRAIN_VIA), (pair.strip(i), DACP_Y))
via(pair.strip(2), DRAIN_VIA, "Metal1", "Metal3")
wire("Metal3", 0.2, (pair.strip(2), DRAIN_VIA), (pair.strip(2), DACN_Y))

# TAIL well and its tap
TAIL_TAP = (pair.strip(2) - 0.5, TAIL_BAR + 0.3)
place("ntap1", *TAIL_TAP, w="1u", l="1u")
rect("Metal1", TAIL_TAP[0] + 0.08, TAIL_BAR, TAIL_TAP[0] + 0.92, TAIL_TAP[1] + 0.1)
rect("NWell", pair_dummies[0].x - 0.31, PAIR_Y - 0.31, pair_dummies[1].right + 0.31, TAIL_TAP[1] + 1.24)


# OTA loads M4 (DACP) and M5 (DACN) as diodes on one diffusion, DACP M4 VSSA M5 DACN, between
# the two trunks: M4's gate lands on the DACP trunk below, M5's on the DACN trunk above

loads = Mos("nmos", LOAD_X, LOAD_Y, 1.6, 1.2, 2)
load_dummies = [Mos("nmos", LOAD_X - 2.18, LOAD_Y, 0.8, 1.2), Mos("nmos", loads.right + 0.3, LOAD_Y, 0.8, 1.2)]
LOAD_RAIL = 8.7
place("ptap1", 0.2, LOAD_RAIL - 0.25, w="8.4u", l="0.5u")
for i, drain, trunk, layer in ((0, 0, DACP_Y, "Metal2"), (1, 2, DACN_Y, "Metal3")):
    finger_contact(loads, i, trunk)
    strip_to(loads, drain, trunk)
    wire("Metal1", 0.16, (loads.strip(drain), trunk), (loads.centre(i), trunk))
    via(loads.centre(i), trunk, "Metal1", layer)
strip_to(loads, 1, LOAD_RAIL)

# dummies, gate, source and drain on VSSA
for dummy, outer in zip(load_dummies, (0, 1)):
    finger_contact(dummy, 0, DACP_Y)
    wire("Metal1", 0.16, (dummy.strip(outer), DACP_Y), (dummy.centre(0), DACP_Y))
    for i in (0, 1):
        strip_to(dummy, i, LOAD_RAIL)


# Gain stage: M10 (DACP, drain GAIN) and M11 (DACN, drain MIR) on one diffusion in their own
# TAILG well, GAIN M10 TAILG M11 MIR, dummies on TAILG

gain = Mos("pmos", GAIN_X, GAIN_Y, 3, 0.4, 2)
gain_dummies = [Mos("pmos", GAIN_X - 1.38, GAIN_Y, 1.5, 0.4), Mos("pmos", gain.right + 0.3, GAIN_Y, 1.5, 0.4)]
TAILG_BAR = GAIN_Y - 0.35
TAILG_X = 24.7
strip_to(gain, 1, TAILG_BAR)
for dummy in gain_dummies:
    for i in (0, 1):
        strip_to(dummy, i, TAILG_BAR)
    finger_contact(dummy, 0, TAILG_BAR)
wire("Metal1", 0.31, (gain_dummies[0].strip(0), TAILG_BAR), (TAILG_X + 0.1, TAILG_BAR))
TAILG_TAP = (gain.strip(1) - 0.5, TAILG_BAR - 1.3)
place("ntap1", *TAILG_TAP, w="1u", l="1u")
rect("Metal1", TAILG_TAP[0] + 0.08, TAILG_TAP[1] + 0.9, TAILG_TAP[0] + 0.92, TAILG_BAR)
rect("NWell", gain_dummies[0].x - 0.31, TAILG_TAP[1] - 0.24, gain_dummies[1].right + 0.31, gain.top + 0.31)
GAIN_GATES = gain.top + 0.5
finger_contact(gain, 0, GAIN_GATES)
finger_contact(gain, 1, GAIN_GATES)

# mirror M13 and M12 (diode) on one diffusion, GAIN M13 VSSA M12 MIR, one poly bar on MIR
mirror = Mos("nmos", MIRROR_X, MIRROR_Y, 2, 1.0, 2)
mirror_dummies = [Mos("nmos", MIRROR_X - 1.98, MIRROR_Y, 1, 1.0), Mos("nmos", mirror.right + 0.3, MIRROR_Y, 1, 1.0)]
MIRROR_GATES = mirror.top + 0.35
MIRROR_RAIL = 0.28
place("ptap1", mirror_dummies[0].x - 0.15, MIRROR_RAIL - 0.25, w="7.3u", l="0.5u")
gate_contact(mirror.strip(1), MIRROR_GATES, mirror.gate(0)[0], mirror.gate(1)[1], mirror.top + 0.18)
strip_to(mirror, 2, MIRROR_GATES)
wire("Metal1", 0.16, (mirror.strip(2), MIRROR_GATES), (mirror.strip(1) + 0.15, MIRROR_GATES))
strip_to(mirror, 1, MIRROR_RAIL)
for dummy, outer in zip(mirror_dummies, (0, 1)):
    finger_contact(dummy, 0, MIRROR_GATES)
    strip_to(dummy, outer, MIRROR_GATES)
    wire("Metal1", 0.16, (dummy.strip(outer), MIRROR_GATES), (dummy.centre(0), MIRROR_GATES))
    for i in (0, 1):
        strip_to(dummy, i, MIRROR_RAIL)


# Hysteresis: M7 (GAIN) and M8 (MIR) on one diffusion, DACP M7 HYS M8 DACN, straight above the
# gain stage's gates, with Ih (M6) at their right end in a VDDA well joined to the band's

switches = Mos("pmos", 20.6, SWITCH_Y, 0.6, 0.3, 2)
ih = Mos("pmos", switches.right + 0.3, SWITCH_Y, 0.65, 2.0)
HYS_BAR = SWITCH_Y - 0.4
strip_to(switches, 1, HYS_BAR)
strip_to(ih, 0, HYS_BAR)
wire("Metal1", 0.16, (switches.strip(1), HYS_BAR), (ih.strip(0), HYS_BAR))
SWITCH_GATES = switches.top + 0.35
GAIN_GATE = (switches.centre(0), SWITCH_GATES)
MIR_GATE = (switches.centre(1), SWITCH_GATES)
finger_contact(switches, 0, SWITCH_GATES)
finger_contact(switches, 1, SWITCH_GATES)
IH_GATE = (ih.centre(0), ih.top + 0.35)
finger_contact(ih, 0, IH_GATE[1])
strip_to(ih, 1, VDDA_LOW)

# level shift M14 right above M7, its gate joined to M7's by poly; M14 keeps clear of both wells
m14 = Mos("nmos", GAIN_GATE[0] - 0.59, LEVEL_Y, 1, 0.5)
rect("GatPoly", GAIN_GATE[0] - 0.15, SWITCH_GATES, GAIN_GATE[0] + 0.15, m14.bottom)

rect("NWell", switches.x - 0.31, SWITCH_Y - 0.31, ih.right + 0.31, ih.top + 0.31)
rect("NWell", m14.right + 0.32, ih.top, ih.right + 0.31, TAIL_Y)
SWITCH_TAP = (ih.right - 0.94, LEVEL_Y - 0.05)
place("ntap1", *SWITCH_TAP, w="1u", l="1u")
rect("Metal1", SWITCH_TAP[0] + 0.2, SWITCH_TAP[1] + 0.9, SWITCH_TAP[0] + 0.8, VDDA_LOW)

# GAIN: M13's drain up the left side to M10's drain and M7's gate, on Metal2
GAIN_X2 = 20.4
STRIP_VIA = gain.bottom + 0.75
via(mirror.strip(0), 1.4, "Metal1", "Metal2")
via(gain.strip(0), STRIP_VIA, "Metal1", "Metal2")
via(*GAIN_GATE, "Metal1", "Metal2")
wire("Metal2", 0.2, (mirror.strip(0), 1.4), (GAIN_X2, 1.4), (GAIN_X2, SWITCH_GATES), GAIN_GATE)
wire("Metal2", 0.2, (GAIN_X2, STRIP_VIA), (gain.strip(0), STRIP_VIA))

# MIR: the mirror's poly bar up the right side to M11's drain and M8's gate
MIR_X2 = mirror.strip(2)
via(MIR_X2, MIRROR_GATES, "Metal1", "Metal2")
via(gain.strip(2), STRIP_VIA, "Metal1", "Metal2")
via(*MIR_GATE, "Metal1", "Metal2")
wire("Metal2", 0.2, (MIR_X2, MIRROR_GATES), (MIR_X2, SWITCH_GATES), MIR_GATE)
wire("Metal2", 0.2, (MIR_X2, STRIP_VIA), (gain.strip(2), STRIP_VIA))

# DACP and DACN: trunks from the left edge, apart by 1.7 um, down into the gap between the wells
wire("Metal2", 0.2, (0.1, 7.9), (0.1, DACP_Y), (17.2, DACP_Y))
via(17.2, DACP_Y, "Metal2", "Metal3")
wire("Metal3", 0.2, (17.2, DACP_Y), (17.2, DACP_RIGHT), (gain.centre(0), DACP_RIGHT))
via(gain.centre(0), DACP_RIGHT, "Metal1", "Metal3")
wire("Metal1", 0.16, (gain.centre(0), GAIN_GATES), (gain.centre(0), SWITCH_Y - 0.25),
     (switches.strip(0), SWITCH_Y - 0.25), (switches.strip(0), SWITCH_Y + 0.15))

wire("Metal3", 0.2, (0.0, 8.35), (0.25, 8.35), (0.25, DACN_Y), (18.0, DACN_Y))
wire("Metal3", 0.2, (18.0, DACN_Y), (18.0, DACN_RIGHT), (switches.strip(2), DACN_RIGHT),
     (switches.strip(2), SWITCH_Y + 0.05))
via(switches.strip(2), SWITCH_Y + 0.05, "Metal1", "Metal3")
pad(switches.strip(2), SWITCH_Y + 0.05)
via(gain.centre(1), GAIN_GATES, "Metal1", "Metal3")
wire("Metal3", 0.2, (gain.centre(1), GAIN_GATES), (gain.centre(1), DACN_RIGHT))


# VDDA band: the OTA tail M1 as two rows of seven 0.5u fingers sharing one poly bar on VBOTA,
# and the gain-stage tail M9 at its right end; sources on the Metal1 rails, drains on Metal2

rows = [Mos("pmos", TAIL_X, TAIL_Y, 3.5, 2.0, 7), Mos("pmos", TAIL_X, TAIL_Y + 1.16, 3.5, 2.0, 7)]
BAR_Y = TAIL_Y + 0.83
rect("GatPoly", rows[0].gate(0)[0], BAR_Y - 0.15, rows[0].gate(6)[1], BAR_Y + 0.15)
VBOTA_BAR = (rows[0].centre(0), BAR_Y)
VBOTA_END = (rows[0].gate(6)[1] - 0.42, BAR_Y)
for x, y in (VBOTA_BAR, VBOTA_END):
    rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    via(x, y, "GatPoly", "Metal1")
    rect("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
rect("NWell", 0.26, rows[0].bottom - 0.31, rows[0].right + 0.31, rows[1].top + 0.31)
rect("pSD", TAIL_X - 0.18, rows[0].bottom - 0.3, rows[0].right + 0.18, rows[1].top + 0.3)
for row, rail in zip(rows, (VDDA_LOW, VDDA_HIGH)):
    middle = (row.bottom + row.top) / 2
    for i in range(0, 8, 2):
        strip_to(row, i, rail)
    for i in range(1, 8, 2):
        via(row.strip(i), middle, "Metal1", "Metal2")
    wire("Metal2", 0.2, (row.strip(1), middle), (row.strip(7), middle))
wire("Metal2", 0.2, (rows[0].strip(7), TAIL_Y + 0.25), (rows[1].strip(7), TAIL_Y + 1.41))

# TAIL down to the pair on Metal4, across the DACP and DACN trunks
TAIL_DOWN = pair_dummies[1].centre(0)
via(TAIL_DOWN, TAIL_Y + 0.25, "Metal2", "Metal4")
via(TAIL_DOWN, TAIL_BAR, "Metal1", "Metal4")
wire("Metal4", 0.2, (TAIL_DOWN, TAIL_Y + 0.25), (TAIL_DOWN, TAIL_BAR))

# M9, 2 x 4u/2u: VDDA TAILG VDDA, gates on VBGAIN above
m9 = Mos("pmos", rows[0].right + 0.34, TAIL_Y, 8, 2.0, 2)
for i in (0, 2):
    strip_to(m9, i, VDDA_LOW)
M9_GATES = m9.top + 0.35
for i in (0, 1):
    finger_contact(m9, i, M9_GATES)
wire("Metal1", 0.16, (m9.centre(0), M9_GATES), (m9.centre(1), M9_GATES))

# TAILG from M9's drain down to the gain stage
TAILG_VIA_Y = TAIL_Y + 2.0
via(m9.strip(1), TAILG_VIA_Y, "Metal1", "Metal2")
wire("Metal2", 0.2, (m9.strip(1), TAILG_VIA_Y), (TAILG_X, TAILG_VIA_Y))
via(TAILG_X, TAILG_VIA_Y, "Metal2", "Metal3")
via(TAILG_X, TAILG_BAR, "Metal1", "Metal3")
wire("Metal3", 0.2, (TAILG_X, TAILG_VIA_Y), (TAILG_X, TAILG_BAR))

# VDDA rails and the band's tap
RIGHT_EDGE = ih.right + 0.36
wire("Metal1", 0.3, (0.6, VDDA_LOW), (ih.strip(1) + 0.1, VDDA_LOW))
wire("Metal1", 0.3, (0.6, VDDA_HIGH), (rows[1].strip(7) + 0.2, VDDA_HIGH))
BAND_TAP = (0.5, TAIL_Y + 0.3)
place("ntap1", *BAND_TAP, w="1u", l="1u")
rect("Metal1", 0.6, VDDA_LOW, 1.4, VDDA_HIGH)

# VBOTA: C1's landing to the bottom edge and the band's poly bar, and from the bar's right end
# around M14 to M6's gate
via(*VBOTA_BAR, "Metal1", "Metal4")
wire("Metal4", 0.2, (VBOTA_LANDING[0], 0.0), (VBOTA_LANDING[0], BAR_Y), VBOTA_BAR)
IH_BIAS_Y = 11.45
via(*VBOTA_END, "Metal1", "Metal4")
via(*IH_GATE, "Metal1", "Metal4")
wire("Metal4", 0.2, VBOTA_END, (19.1, BAR_Y), (19.1, IH_BIAS_Y), (IH_GATE[0], IH_BIAS_Y), IH_GATE)

# VBGAIN: C2's landing to M9's gates and the top edge
M9_GATE = (m9.centre(1), M9_GATES)
via(*M9_GATE, "Metal1", "Metal4")
wire("Metal4", 0.2, M9_GATE, (VBGAIN_LANDING[0], M9_GATE[1]), (VBGAIN_LANDING[0], TOP_EDGE - 0.1))


# Output stage above the band: M14's load M15 and the starved inverter M16, M17 and M18;
# NMOS sources on VSSD with their body on the VSSA substrate, PMOS in their own VDDD well

m18 = Mos("nmos", 14.8, OUT_Y, 1, 1.0)
m17 = Mos("nmos", 16.8, OUT_Y, 0.3, 0.13)
M18_GATE = (m18.centre(0), m18.top + 0.35)
finger_contact(m18, 0, M18_GATE[1])

# STARVE
STARVE_Y = OUT_Y + 0.15
wire("Metal1", 0.16, (m18.strip(1), STARVE_Y), (m17.strip(0), STARVE_Y))

# VDDD well: M15 (gate VSSD) and M16, with its tap
m15 = Mos("pmos", 10.6, VDDD_Y, 0.15, 6.0)
m16 = Mos("pmos", 17.7, VDDD_Y, 0.5, 0.13)
# the PCell moves the contacts of a 0.15u finger out by 0.03 on each side
m15.pitch = 6.44
VDDD_TAP = (9.2, VDDD_Y)
place("ntap1", *VDDD_TAP, w="1u", l="1u")
rect("NWell", VDDD_TAP[0] - 0.24, VDDD_Y - 0.31, m16.right + 0.31, VDDD_TAP[1] + 1.24)
M15_GATE = (m15.x + 0.37 + 3.0, VDDD_Y + 0.65)
gate_contact(*M15_GATE, m15.x + 0.37, m15.x + 6.37, VDDD_Y + 0.405)

# SHN: M14's drain up over M9 on Metal3, then M17's gate, M15's drain and M16's gate on Metal2
SHN_X = m14.strip(0)
via(SHN_X, m14.bottom + 0.5, "Metal1", "Metal3")
wire("Metal3", 0.2, (SHN_X, m14.bottom + 0.5), (SHN_X, SHN_Y))
via(SHN_X, SHN_Y, "Metal2", "Metal3")
M17_GATE = (m17.centre(0), m17.top + 0.35)
finger_contact(m17, 0, M17_GATE[1])
wire("Metal1", 0.31, M17_GATE, (M17_GATE[0], M17_GATE[1] + 0.3))
via(M17_GATE[0], M17_GATE[1] + 0.3, "Metal1", "Metal2")
M16_GATE = (m16.centre(0), VDDD_Y - 0.35)
finger_contact(m16, 0, M16_GATE[1])
via(*M16_GATE, "Metal1", "Metal2")
via(m15.strip(1), VDDD_Y + 0.15, "Metal1", "Metal2")
pad(m15.strip(1), VDDD_Y + 0.15)
wire("Metal2", 0.2, (SHN_X, SHN_Y), (m15.strip(1), SHN_Y), (m15.strip(1), VDDD_Y + 0.15))
wire("Metal2", 0.2, (M17_GATE[0], M17_GATE[1] + 0.3), (M17_GATE[0], SHN_Y))
wire("Metal2", 0.2, (M16_GATE[0], SHN_Y), M16_GATE)

# HIT: M17's and M16's drains, up to the top edge on Metal3
HIT_X = m16.strip(0)
via(m17.strip(1), STARVE_Y, "Metal1", "Metal3")
pad(m17.strip(1), STARVE_Y)
via(HIT_X, VDDD_Y + 0.25, "Metal1", "Metal3")
wire("Metal3", 0.2, (m17.strip(1), STARVE_Y), (m17.strip(1), 17.4), (HIT_X, 17.4), (HIT_X, TOP_EDGE))

# VSSD: M14's source up beside SHN on Metal2, M18's source, M15's gate, and C3's bottom plate
VSSD_X = m18.strip(0)
VSSD_LOW = OUT_Y - 0.4
via(m14.strip(1), m14.bottom + 0.5, "Metal1", "Metal2")
wire("Metal2", 0.2, (m14.strip(1), m14.bottom + 0.5), (21.2, m14.bottom + 0.5), (21.2, VSSD_LOW),
     (VSSD_X, VSSD_LOW))
via(VSSD_X, VSSD_LOW, "Metal2", "Metal3")
via(VSSD_X, m18.bottom + 0.5, "Metal1", "Metal3")
wire("Metal1", 0.16, M15_GATE, (VSSD_X, M15_GATE[1]))
via(VSSD_X, M15_GATE[1], "Metal1", "Metal3")
VSSD_PIN = 3.23
VSSD_TOP = TOP_EDGE - 0.45
wire("Metal3", 0.2, (VSSD_X, VSSD_LOW), (VSSD_X, VSSD_TOP), (VSSD_PIN, VSSD_TOP))
via(VSSD_PIN, VSSD_TOP, "Metal3", "Metal5")
wire("Metal4", 0.2, (VSSD_PIN, VSSD_TOP), (VSSD_PIN, TOP_EDGE - 0.1))

# VBINV: C3's landing to M18's gate and the top edge
VBINV_PIN = 4.34
via(*M18_GATE, "Metal1", "Metal4")
wire("Metal4", 0.2, VBINV_LANDING, (VBINV_LANDING[0], M18_GATE[1]), M18_GATE)
wire("Metal4", 0.2, (VBINV_LANDING[0], M18_GATE[1]), (VBINV_LANDING[0], TOP_EDGE - 0.25),
     (VBINV_PIN, TOP_EDGE - 0.25), (VBINV_PIN, TOP_EDGE - 0.1))

# VDDD rail
VDDD_X = 10.5
wire("Metal1", 0.3, (VDDD_TAP[0] + 0.2, VDDD_RAIL), (m16.strip(1), VDDD_RAIL))
strip_to(m15, 0, VDDD_RAIL)
strip_to(m16, 1, VDDD_RAIL)
rect("Metal1", VDDD_TAP[0] + 0.2, VDDD_TAP[1] + 0.9, VDDD_TAP[0] + 0.8, VDDD_RAIL)
via(VDDD_X, VDDD_RAIL, "Metal1", "Metal4")
wire("Metal4", 0.2, (VDDD_X, VDDD_RAIL), (VDDD_X, TOP_EDGE - 0.1))


# Supplies

# VDDA: C1's plate up to the band, C2's plate on the upper rail, and out to the right edge on Metal2
VDDA_LEFT = 1.5
via(VDDA_LEFT, 8.0, "Metal4", "Metal5")
via(VDDA_LEFT, VDDA_LOW, "Metal1", "Metal4")
wire("Metal4", 0.2, (VDDA_LEFT, 8.0), (VDDA_LEFT, VDDA_LOW))
for x in (12.0, 17.0):
    via(x, VDDA_HIGH, "Metal1", "Metal5")
via(m9.strip(2) + 0.2, VDDA_LOW, "Metal1", "Metal2")
wire("Metal2", 0.2, (m9.strip(2) + 0.2, VDDA_LOW), (RIGHT_EDGE - 0.1, VDDA_LOW))

# VSSA: the load rail down the left on Metal4 and along the bottom on Metal3 to the mirror's rail
VSSA_LEFT = 0.8
via(VSSA_LEFT, LOAD_RAIL, "Metal1", "Metal4")
via(VSSA_LEFT, MIRROR_RAIL, "Metal3", "Metal4")
wire("Metal4", 0.2, (VSSA_LEFT, MIRROR_RAIL), (VSSA_LEFT, LOAD_RAIL))
via(mirror.strip(1), MIRROR_RAIL, "Metal1", "Metal3")
wire("Metal3", 0.2, (VSSA_LEFT, MIRROR_RAIL), (mirror.strip(1), MIRROR_RAIL))
VSSA_PIN = 10.0
rect("Metal3", VSSA_PIN - 0.1, 0.0, VSSA_PIN + 0.1, MIRROR_RAIL)


# ports
label("Metal2", "OUT", OUT_X, 0.1)
label("Metal2", "VTHR", VTHR_X, 0.1)
label("Metal2", "DACP", 0.1, 7.9)
label("Metal3", "DACN", 0.1, 8.35)
label("Metal3", "HIT", HIT_X, TOP_EDGE - 0.2)
label("Metal4", "VBOTA", VBOTA_LANDING[0], 0.1)
label("Metal4", "VBGAIN", VBGAIN_LANDING[0], TOP_EDGE - 0.2)
label("Metal4", "VBINV", VBINV_PIN, TOP_EDGE - 0.2)
label("Metal2", "VDDA", RIGHT_EDGE - 0.2, VDDA_LOW)
label("Metal4", "VDDD", VDDD_X, TOP_EDGE - 0.2)
label("Metal3", "VSSA", VSSA_PIN, 0.1)
label("Metal4", "VSSD", VSSD_PIN, TOP_EDGE - 0.2)

write()
