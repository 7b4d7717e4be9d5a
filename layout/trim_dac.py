# Trim DAC layout: kit PCells placed and wired by hand; writes build/gds/trim_dac.gds
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import label, mos_pitch, place, poly_contact, rect, start, strip, via, wire, write  # noqa: E402

start("trim_dac")


# Floorplan (um). One row of seventeen columns carries the current sources (0.5u/10u, rotated)
# with the cascodes (1u/1u) right above them; the bit tracks run over the 10 um gates. Above
# the cascodes sit the steering switches in one row, then the shift and buffer stages on the
# left and the VDDD inverters on the right, under the TRIM pins. The two MIMs are stacked on
# the left, over the devices.

WIDTH, HEIGHT = 26.2, 19.6

# unit columns, dummies at both ends
ORDER = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
COLUMN_X0, COLUMN_PITCH = 2.6, 1.3
COLUMNS = [COLUMN_X0 + i * COLUMN_PITCH for i in range(len(ORDER) + 2)]
UNITS = COLUMNS[1:-1]
SOURCE_Y = 0.8
SOURCE_TOP = SOURCE_Y + 10.68
CASCODE_Y = SOURCE_TOP + 0.3
CASCODE_TOP = CASCODE_Y + 1.68
MID_STRIP_Y = SOURCE_Y + 10.53             # source drains
CASCODE_SOURCE_Y = CASCODE_Y + 0.15
COMMON_STRIP_Y = CASCODE_Y + 1.53          # cascode drains
VDDA_RAIL = (SOURCE_Y - 0.4, SOURCE_Y + 0.23)

# bit tracks over the source gates: mid on Metal2, common on Metal3
MID_Y = {3: 6.6, 2: 7.2, 1: 7.8}
COMMON_Y = {3: 8.6, 2: 9.2, 1: 9.8, 0: 10.4}

# steering switches
SWITCH_Y = 14.67
SWITCH_X0, SWITCH_GAP = 0.6, 0.3
DACN_Y = SWITCH_Y - 0.77
DACP_Y = SWITCH_Y - 0.27
SWITCH_GATE_Y = SWITCH_Y + 0.95

# logic: bottom row PMOS buffers (VDDA) and NMOS inverters (VSSD), top row the reverse
RAIL_LOW = 16.15
ROW_LOW, ROW_HIGH = 16.5, 18.0
GATE_LOW, GATE_HIGH = 17.25, 17.72
BUFFER_X0, BUFFER_PITCH = 0.6, 3.56
INVERTER_X0, INVERTER_PITCH = 16.8, 1.98
RAIL_HIGH = 19.1
BIT_B_Y = {0: 16.75, 1: 17.35, 2: 17.95, 3: 18.55}
JOG_Y = 16.05

# capacitors, stacked on the left
MIM_X = 2.3
MIM_Y = {"VBDAC": 1.2, "VCASDAC": 10.4}
LANDING_X = MIM_X - 1.16
LANDING = 0.82


# Current sources and cascodes

for x in COLUMNS:
    place("pmos", x + 0.25, SOURCE_Y, 1, w="0.5u", l="10u", ng=1)
    place("pmos", x + 0.5, CASCODE_Y, 1, w="1u", l="1u", ng=1)

# one poly sheet for each row: VBDAC on the sources, VCASDAC on the cascodes
rect("GatPoly", COLUMNS[0] - 0.43, SOURCE_Y + 0.34, COLUMNS[-1] + 0.43, SOURCE_Y + 10.34)
rect("GatPoly", COLUMNS[0] - 0.68, CASCODE_Y + 0.34, COLUMNS[-1] + 0.68, CASCODE_Y + 1.34)
rect("pSD", COLUMNS[0] - 0.8, SOURCE_Y - 0.18, COLUMNS[-1] + 0.8, CASCODE_TOP + 0.18)

# unit sources on the VDDA rail, which runs on under the dummies to a well tap at each end
rect("Metal1", UNITS[0] - 0.25, VDDA_RAIL[0], UNITS[-1] + 0.25, VDDA_RAIL[1])
TAPS = (0.3, 24.5)
TAP_Y = 2.0
for x in TAPS:
    place("ntap1", x, TAP_Y, w="1u", l="1u")
    wire("Metal1", 0.3, (x + 0.5, TAP_Y + 0.5), (x + 0.5, 0.45), (UNITS[0] if x < 10 else UNITS[-1], 0.45))

# mid: source drain to cascode source, down to the bit's track
for x, bit in zip(UNITS, ORDER):
    wire("Metal1", 0.2, (x, MID_STRIP_Y), (x, CASCODE_SOURCE_Y))
    if bit in MID_Y:
        wire("Metal1", 0.2, (x, MID_STRIP_Y), (x, MID_Y[bit]))
        via(x, MID_Y[bit], "Metal1", "Metal2")
for bit, y in MID_Y.items():
    xs = [x for x, b in zip(UNITS, ORDER) if b == bit]
    wire("Metal2", 0.2, (xs[0], y), (xs[-1], y))

# common: cascode drain down to the bit's track
for x, bit in zip(UNITS, ORDER):
    via(x, COMMON_STRIP_Y, "Metal1", "Metal2")
    wire("Metal2", 0.2, (x, COMMON_STRIP_Y), (x, COMMON_Y[bit]))
    via(x, COMMON_Y[bit], "Metal2", "Metal3")

# The dummies sit on their row's gate sheet, so source and drain are tied to the gate as well:
# a dummy with all three terminals on one net is dropped by LVS.
for side in (-1, 1):
    end = COLUMNS[0] if side < 0 else COLUMNS[-1]
    tie = end - COLUMN_PITCH / 2 * side
    wire("Metal1", 0.16, (end, SOURCE_Y + 0.15), (tie, SOURCE_Y + 0.15), (tie, MID_STRIP_Y), (end, MID_STRIP_Y))
    poly_contact(tie, 2.3)
    outer = end + 0.83 * side
    wire("Metal1", 0.16, (end, CASCODE_SOURCE_Y), (outer, CASCODE_SOURCE_Y), (outer, COMMON_STRIP_Y),
         (end, COMMON_STRIP_Y))
    rect("GatPoly", end + 0.68 * side, CASCODE_Y + 0.69, outer + 0.15 * side, CASCODE_Y + 0.99)
    poly_contact(outer, CASCODE_Y + 0.84)

VBDAC_GATE = (COLUMNS[0] + COLUMN_PITCH / 2, 2.3)
VCASDAC_GATE = (COLUMNS[0] - 0.83, CASCODE_Y + 0.84)


# Steering switches: per bit an N and a P device (ng = weight), gates joined above the Activ,
# common strips on a Metal3 line, drains down to the DACN bus on Metal3 and the DACP bus on
# Metal2. The two buses sit on different layers, because they move in
# antiphase and their coupling loads the OTA twice.

switches = {}
x = SWITCH_X0
for bit in range(4):
    for side in "NP":
        switches[bit, side] = x
        x += 0.3 + (1 << bit) * 0.68 + SWITCH_GAP
SWITCH_RIGHT = x - SWITCH_GAP


def switch(bit, side, contact_x):
    """One steering PCell; returns its common strip centres and where its gate is contacted."""
    x0, fingers = switches[bit, side], 1 << bit
    place("pmos", x0, SWITCH_Y, w=f"{fingers * 0.5:g}u", l="0.3u", ng=fingers)
    pitch = mos_pitch(0.3)
    common = []
    for i in range(fingers + 1):
        sx = strip(x0, i, pitch)
        if i % 2 == 0:
            via(sx, SWITCH_Y + 0.25, "Metal1", "Metal3")
            common.append(sx)
        else:
            bus = DACN_Y if side == "N" else DACP_Y
            wire("Metal1", 0.16, (sx, SWITCH_Y + 0.25), (sx, bus))
            if side == "N":
                # a flat Metal2 pad, since the cascode vias below and the DACP bus above leave
                # no room for the square one
                place("via_stack", sx, bus, b_layer="Metal1", t_layer="Metal3",
                      vn_columns=1, vn_rows=1, vt1_columns=1, vt1_rows=1)
                rect("Metal2", sx - 0.3, bus - 0.13, sx + 0.3, bus + 0.13)
            else:
                via(sx, bus, "Metal1", "Metal2")
    first, last = x0 + 0.34, x0 + 0.34 + (fingers - 1) * pitch + 0.3
    contact_x = min(max(contact_x, x0 + 0.15), x0 + 0.3 + fingers * pitch - 0.15)
    rect("GatPoly", min(first, contact_x - 0.15), SWITCH_Y + 0.6, max(last, contact_x + 0.15), SWITCH_Y + 0.8)
    rect("GatPoly", contact_x - 0.15, SWITCH_Y + 0.8, contact_x + 0.15, SWITCH_GATE_Y)
    poly_contact(contact_x, SWITCH_GATE_Y)
    via(contact_x, SWITCH_GATE_Y, "Metal1", "Metal2")
    return common, contact_x


def buffer_x(bit):
    return BUFFER_X0 + bit * BUFFER_PITCH


STEER_X = {(bit, "N"): buffer_x(bit) + 0.15 for bit in range(4)}
STEER_X.update({(bit, "P"): buffer_x(bit) + 2.91 for bit in range(4)})
COMMON_RISE = {}
switch_gates = {}
for bit in range(4):
    strips = []
    for side in "NP":
        common, switch_gates[bit, side] = switch(bit, side, STEER_X[bit, side])
        strips += common
    wire("Metal3", 0.2, (strips[0], SWITCH_Y + 0.25), (strips[-1], SWITCH_Y + 0.25))
    COMMON_RISE[bit] = strips[len(strips) // 2] if bit else strips[-1]

wire("Metal3", 0.2, (strip(switches[0, "N"], 1, 0.68), DACN_Y), (WIDTH - 0.1, DACN_Y))
wire("Metal2", 0.2, (strip(switches[0, "P"], 1, 0.68), DACP_Y), (WIDTH - 0.1, DACP_Y))
rect("pSD", SWITCH_X0 - 0.18, SWITCH_Y - 0.3, SWITCH_RIGHT + 0.18, SWITCH_Y + 0.8)

# common tracks up to the switches on Metal4
for bit, y in COMMON_Y.items():
    xs = [x for x, b in zip(UNITS, ORDER) if b == bit] + [COMMON_RISE[bit]]
    wire("Metal3", 0.2, (min(xs), y), (max(xs), y))
    via(COMMON_RISE[bit], y, "Metal3", "Metal4")
    wire("Metal4", 0.2, (COMMON_RISE[bit], y), (COMMON_RISE[bit], SWITCH_Y + 0.25))
    via(COMMON_RISE[bit], SWITCH_Y + 0.25, "Metal3", "Metal4")


# Shift and buffer: PMOS pair on VDDA below, NMOS pair on VSSA above, finger 0 on bit_b,
# finger 1 on steer_n; strip 0 is steer_n and strip 2 steer_p

BUFFER_PITCH_STRIP = mos_pitch(1.0)
for bit in range(4):
    x0 = buffer_x(bit)
    place("pmos", x0, ROW_LOW, w="1u", l="1u", ng=2)
    place("nmos", x0, ROW_HIGH, w="1u", l="1u", ng=2)
    s0, s1, s2 = (strip(x0, i, BUFFER_PITCH_STRIP) for i in range(3))
    for finger in range(2):
        left = x0 + 0.34 + finger * BUFFER_PITCH_STRIP
        rect("GatPoly", left, ROW_LOW + 0.68, left + 1.0, ROW_HIGH - 0.18)
    wire("Metal1", 0.16, (s0, ROW_LOW + 0.08), (s0, ROW_HIGH + 0.42))
    wire("Metal1", 0.16, (s2, ROW_LOW + 0.08), (s2, ROW_HIGH + 0.42))
    wire("Metal1", 0.16, (s1, ROW_LOW + 0.25), (s1, RAIL_LOW))
    wire("Metal1", 0.16, (s1, ROW_HIGH + 0.25), (s1, RAIL_HIGH))
    poly_contact(x0 + 0.84, GATE_LOW)
    poly_contact(x0 + 2.22, GATE_HIGH)
    wire("Metal1", 0.16, (s0, GATE_HIGH), (x0 + 2.22, GATE_HIGH))
    via(s0, GATE_LOW, "Metal1", "Metal2")
    via(s2, GATE_LOW, "Metal1", "Metal2")
BUFFER_RIGHT = buffer_x(3) + 3.06
rect("NWell", 0.25, SWITCH_Y, BUFFER_RIGHT + 0.31, ROW_LOW + 0.81)
rect("pSD", BUFFER_X0 - 0.18, ROW_LOW - 0.3, BUFFER_RIGHT + 0.18, ROW_LOW + 0.8)
rect("Metal1", 0.3, RAIL_LOW - 0.15, BUFFER_RIGHT, RAIL_LOW + 0.15)

# substrate tap on VSSA along the top
place("ptap1", BUFFER_X0, RAIL_HIGH - 0.25, w=f"{BUFFER_RIGHT - BUFFER_X0:.2f}u", l="0.5u")
rect("Metal1", BUFFER_X0, RAIL_HIGH - 0.15, BUFFER_RIGHT, RAIL_HIGH + 0.15)

# steer lines down to the switch gates, with a jog on Metal2 where they do not line up; bit 3's
# P line jogs over the PMOS row instead, clear of its N line's jog
for (bit, side), x in STEER_X.items():
    gate_x = switch_gates[bit, side]
    jog = JOG_Y if (bit, side) != (3, "P") else ROW_LOW + 0.15
    wire("Metal2", 0.2, (x, GATE_LOW), (x, jog), (gate_x, jog), (gate_x, SWITCH_GATE_Y))


# Bit inverters: NMOS on VSSD below, PMOS in their own VDDD well above

def inverter_x(bit):
    return INVERTER_X0 + bit * INVERTER_PITCH


for bit in range(4):
    x0 = inverter_x(bit)
    place("nmos", x0, ROW_LOW, w="0.5u", l="1u", ng=1)
    place("pmos", x0, ROW_HIGH, w="0.5u", l="1u", ng=1)
    rect("GatPoly", x0 + 0.34, ROW_LOW + 0.68, x0 + 1.34, ROW_HIGH - 0.18)
    wire("Metal1", 0.16, (x0 + 0.15, ROW_LOW + 0.25), (x0 + 0.15, RAIL_LOW))
    wire("Metal1", 0.16, (x0 + 0.15, ROW_HIGH + 0.25), (x0 + 0.15, RAIL_HIGH))
    wire("Metal1", 0.16, (x0 + 1.53, ROW_LOW + 0.08), (x0 + 1.53, ROW_HIGH + 0.42))
    trim = (x0 + 0.84, (ROW_LOW + ROW_HIGH + 0.5) / 2)
    poly_contact(*trim)
    via(*trim, "Metal1", "Metal2")
    wire("Metal2", 0.2, trim, (trim[0], HEIGHT - 0.1))
    label("Metal2", f"TRIM{bit}", trim[0], HEIGHT - 0.1)

    # bit_b to the buffer's finger 0, on Metal3 risers and a Metal4 track
    drain = (x0 + 1.53, trim[1])
    gate = (buffer_x(bit) + 0.84, GATE_LOW)
    track = BIT_B_Y[bit]
    for point in (drain, gate):
        via(*point, "Metal1", "Metal3")
        wire("Metal3", 0.39, point, (point[0], track))
        via(point[0], track, "Metal3", "Metal4")
    wire("Metal4", 0.2, (gate[0], track), (drain[0], track))

INVERTER_RIGHT = inverter_x(3) + 1.68
VDDD_TAP = (INVERTER_RIGHT + 0.45, ROW_HIGH)
place("ntap1", *VDDD_TAP, w="1u", l="1u")
rect("NWell", INVERTER_X0 - 0.31, ROW_HIGH - 0.31, VDDD_TAP[0] + 1.24, RAIL_HIGH + 0.15)
rect("Metal1", INVERTER_X0 - 0.2, RAIL_HIGH - 0.15, VDDD_TAP[0] + 0.9, RAIL_HIGH + 0.15)
rect("Metal1", INVERTER_X0 - 0.2, RAIL_LOW - 0.15, WIDTH - 0.1, RAIL_LOW + 0.15)


# n-well under the DAC array and the switches, tapped at both bottom corners
rect("NWell", 0.06, SOURCE_Y - 0.31, SWITCH_RIGHT + 0.35, SWITCH_Y + 0.81)


# Capacitors: bottom plates on VDDA, top plates to landings on the left edge

for y in MIM_Y.values():
    place("cmim", MIM_X, y, w="8u", l="8u")
rect("Metal5", MIM_X - 0.6, MIM_Y["VBDAC"] + 8.6, MIM_X + 8.6, MIM_Y["VCASDAC"] - 0.6)


def landing(y):
    """Top-plate tab from the left edge of a MIM to a TopVia1 landing, down to Metal4."""
    via(LANDING_X, y, "Metal5", "TopMetal1")
    via(LANDING_X, y, "Metal4", "Metal5")
    rect("TopMetal1", LANDING_X - LANDING, y - LANDING, MIM_X + 0.6, y + LANDING)


landing(VBDAC_GATE[1])
via(*VBDAC_GATE, "Metal1", "Metal4")
wire("Metal4", 0.2, (0.1, VBDAC_GATE[1]), VBDAC_GATE)

# VCASDAC stays on Metal3 past the bit 0 riser
landing(VCASDAC_GATE[1])
via(*VCASDAC_GATE, "Metal1", "Metal3")
via(LANDING_X, VCASDAC_GATE[1], "Metal3", "Metal4")
wire("Metal3", 0.2, (LANDING_X, VCASDAC_GATE[1]), VCASDAC_GATE)
wire("Metal4", 0.2, (0.1, VCASDAC_GATE[1]), (LANDING_X, VCASDAC_GATE[1]))

# VDDA up to the plates
for x in (4.0, 8.0):
    via(x, SOURCE_Y - 0.05, "Metal1", "Metal5")
via(5.8, RAIL_LOW, "Metal1", "Metal5")


# ports
VDDA_PIN = 12.0
via(VDDA_PIN, SOURCE_Y - 0.2, "Metal1", "Metal2")
wire("Metal2", 0.2, (VDDA_PIN, 0.1), (VDDA_PIN, SOURCE_Y - 0.2))
VSSA_PIN = 7.0
via(VSSA_PIN, RAIL_HIGH, "Metal1", "Metal2")
rect("Metal2", VSSA_PIN - 0.15, RAIL_HIGH - 0.2, VSSA_PIN + 0.15, HEIGHT)
VDDD_PIN = VDDD_TAP[0] + 0.5
via(VDDD_PIN, RAIL_HIGH, "Metal1", "Metal2")
rect("Metal2", VDDD_PIN - 0.15, RAIL_HIGH - 0.2, VDDD_PIN + 0.15, HEIGHT)
VSSD_PIN = WIDTH - 0.35
via(VSSD_PIN, RAIL_LOW, "Metal1", "Metal2")
rect("Metal2", VSSD_PIN - 0.15, RAIL_LOW - 0.2, WIDTH, RAIL_LOW + 0.2)

label("Metal2", "DACP", WIDTH - 0.1, DACP_Y)
label("Metal3", "DACN", WIDTH - 0.1, DACN_Y)
label("Metal4", "VBDAC", 0.1, VBDAC_GATE[1])
label("Metal4", "VCASDAC", 0.1, VCASDAC_GATE[1])
label("Metal2", "VDDA", VDDA_PIN, 0.1)
label("Metal2", "VSSA", VSSA_PIN, HEIGHT - 0.1)
label("Metal2", "VDDD", VDDD_PIN, HEIGHT - 0.1)
label("Metal2", "VSSD", WIDTH - 0.1, RAIL_LOW)

write()
