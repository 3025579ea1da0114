import math
import re
from pathlib import Path

from draw import KIT, box, cuts, label, place, stack, start, write

OUTPUT = Path("build/gds/lna_core.gds")

# NPN13G2 PINS
# x extent of the emitter and collector metal of an Nx=5 from its origin, and of an Nx=1
FINGERS, SINGLE = (-0.925, 8.325), (-0.925, 0.925)
COLLECTOR, BASE = (1.02, 1.46), (-1.26, -1.02)  # y extent of the pins

start("lna_core")

# ROW OF Q1 AND QREF
# Qref is split into two groups of four at the ends of the Q1 row, all eight in Q1's orientation.
# Both groups then share Q1's thermal line and sit symmetric about its centre, so a gradient along
# the row shifts Q1 and the mean of Qref alike and the 1:5 ratio holds.
GAP = 0.6  # between the pSD rings of neighbouring devices
WIDE, NARROW = 14.1, 6.7  # ring widths of Nx=5 and Nx=1
Y2 = 7.8  # Q2 row, right above Q1
qref_left = [NARROW / 2 + index * (NARROW + GAP) for index in range(4)]
q1 = [4 * (NARROW + GAP) + 3.35 + index * (WIDE + GAP) for index in range(8)]
qref_right = [4 * (NARROW + GAP) + 8 * (WIDE + GAP) + NARROW / 2 + index * (NARROW + GAP) for index in range(4)]
qref = qref_left + qref_right
row_left, row_right = q1[0] + FINGERS[0], q1[-1] + FINGERS[1]
centre = (row_left + row_right) / 2
gaps = [origin + 11.05 for origin in q1[:-1]]  # middles of the spaces between Q1 columns
q2 = q1[2:6]  # over the middle four Q1 columns

for origin in q1:
    place("npn13G2", origin, 0, Nx=5)
for origin in q2:
    place("npn13G2", origin, Y2, Nx=5)
for origin in qref:
    place("npn13G2", origin, 0, Nx=1)

# E1 STRAP
# Each emitter goes straight up to one TopMetal2 bar over the row, with the pin in its middle.
STRAP = (-4.0, 3.0)
for origin in q1:
    left, right = origin + FINGERS[0], origin + FINGERS[1]
    stack("Metal2", "Metal5", left, -0.7, right, 0.7)
    box("TopMetal1", left, -1.0, right, 1.0)
    cuts("Metal5", left + 0.42, -0.28, right - 0.42, 0.28)
    cuts("TopMetal1", left + 0.5, -0.5, right - 0.5, 0.5)
box("TopMetal2", row_left, STRAP[0], row_right, STRAP[1])
label("TopMetal2", "e1", centre, -0.5)

# Partial self-inductance of a flat bar (Grover), L = 2e-7 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l) H
# with l, w and t in m. Each half of the bar carries four devices' current from its far end to the
# pin, so l is half the bar and the two halves are in parallel.
itf = (KIT / "parasitics/itf/sg13g2_typ.itf").read_text()
thickness = float(re.search(r"CONDUCTOR\s+TopMetal2\s+\{[^}]*THICKNESS=([\d.]+)", itf)[1])
length, width = (row_right - row_left) / 2, STRAP[1] - STRAP[0]
bar, section = length * 1e-6, (width + thickness) * 1e-6
inductance = 2e-7 * bar * (math.log(2 * bar / section) + 0.5 + 0.2235 * section / bar)
print(f"e1_strap_length_um = {length:.2f}")
print(f"e1_strap_width_um = {width:.2f}")
print(f"e1_strap_ph = {inductance * 1e12:.1f}")

# B1
box("Metal1", q1[0] - 0.975, -3.2, q1[-1] + 8.375, BASE[1])
box("Metal2", row_left, -3.2, row_right, -1.5)
cuts("Metal1", row_left + 0.05, -3.15, row_right - 0.1, -1.55)
label("Metal2", "b1", q1[1] + 3.7, -2.35)

# C1
# The bar joins all eight Q1 collectors, and only the columns under a Q2 climb to its emitter.
for origin in q1:
    left, right = origin + FINGERS[0], origin + FINGERS[1]
    box("Metal1", left, COLLECTOR[0], right, 2.6)
    cuts("Metal1", left + 0.05, 1.6, right - 0.05, 2.55)
for origin in q2:
    box("Metal2", origin + FINGERS[0], 1.55, origin + FINGERS[1], Y2 - 0.7)
box("Metal2", row_left, 1.55, row_right, 2.55)
label("Metal2", "c1", q1[2] + 3.7, 2.05)

# VCB
# The Q2 bases share one Metal1 bar, which climbs in every space between Q2 columns to a
# TopMetal1 strap that runs to Ccb.
VCB = (5.42, 10.0)
box("Metal1", q2[0] - 0.975, 3.2, q2[-1] + 8.375, Y2 + BASE[1])
for middle in gaps[2:5]:
    stack("Metal1", "Metal5", middle - 1.0, 5.4, middle + 1.0, 6.7)
    cuts("Metal5", middle - 0.9, 5.84, middle + 0.9, 6.6)

# COL
for origin in q2:
    left, right = origin + FINGERS[0], origin + FINGERS[1]
    box("Metal1", left, Y2 + COLLECTOR[0], right, Y2 + 2.6)
    cuts("Metal1", left + 0.05, Y2 + 1.7, right - 0.05, Y2 + 2.55)
col_left, col_right = q2[0] + FINGERS[0], q2[-1] + FINGERS[1]
stack("Metal2", "Metal3", col_left, Y2 + 1.65, col_right, Y2 + 3.65)
label("Metal3", "col", (col_left + col_right) / 2, Y2 + 2.65)

# QREF NETS
# Three lines run along the row above Q1: eref on Metal4, iref and bref on Metal3.
EREF, IREF, BREF = (1.6, 2.2), (2.8, 3.4), (4.0, 4.6)
for origin in qref:
    left, right = origin + SINGLE[0], origin + SINGLE[1]
    box("Metal1", left, 1.01, right, IREF[1])
    stack("Metal1", "Metal3", left, IREF[0], right, IREF[1])
    box("Metal1", origin - 2.6, BASE[0], origin - 0.975, BASE[1])
    box("Metal1", origin - 2.6, BASE[0], origin - 2.1, BREF[1])
    stack("Metal1", "Metal3", origin - 2.6, BREF[0], origin - 2.1, BREF[1])


def eref_strap(origin):
    stack("Metal2", "Metal4", origin - 0.6, -0.6, origin + 0.6, 0.6)
    box("Metal4", origin - 0.6, -0.6, origin + 0.6, EREF[1])


# EREF STRAPS
eref_strap(qref[0])
eref_strap(qref[1])
eref_strap(qref[2])
eref_strap(qref[3])
eref_strap(qref[4])
eref_strap(qref[5])
eref_strap(qref[6])
eref_strap(qref[7])

lines_left, lines_right = qref[0] - 2.6, qref[-1] + SINGLE[1]
box("Metal4", qref[0] - 0.6, EREF[0], qref[-1] + 0.6, EREF[1])
box("Metal3", lines_left, BREF[0], lines_right, BREF[1])
label("Metal4", "eref", qref_left[0], sum(EREF) / 2)
label("Metal3", "bref", qref_left[3], sum(BREF) / 2)

# RFEED AND RREF
# Six copies of one 2 x 77 um segment lie side by side under the left end of the row, so they
# etch and heat alike. Rfeed is the top one and its b1 end sits right under the b1 bar.
RIGHT_END = 64.5
rows = [-6.5 - 3.0 * index for index in range(6)]  # Rfeed, then Rref 1 to 5
for bottom in rows:
    place("rppd", RIGHT_END, bottom, 90, w="2u", l="77u", b=0)
ends = {"right": (RIGHT_END + 0.13, RIGHT_END + 0.43), "left": (RIGHT_END - 77.43, RIGHT_END - 77.13)}


def end(side, first, last=None, reach=0.6):
    """Metal1 over the end contacts of rows first to last on one side, widened outwards."""
    x1, x2 = ends[side]
    x1, x2 = (x1, x2 + reach) if side == "right" else (x1 - reach, x2)
    box("Metal1", x1, rows[last if last is not None else first] + 0.02, x2, rows[first] + 1.98)
    return x1, x2


b1_end = end("right", 0, reach=1.0)
iref_end = end("left", 0, 1)
joints = [end("right" if index % 2 else "left", index, index + 1) for index in range(1, len(rows) - 1)]
bref_end = end("right", len(rows) - 1, reach=1.0)

# The joints of Rref are labelled so that lna_core_pex.py can name their nets as the schematic does.
for index, joint in enumerate(joints):
    label("Metal1", f"bref{index + 1}", sum(joint) / 2, rows[index + 1] + 1.0)

stack("Metal1", "Metal2", b1_end[1] - 0.85, rows[0] + 0.1, b1_end[1], rows[0] + 1.9)
box("Metal2", b1_end[1] - 0.85, rows[0] + 0.1, b1_end[1], -1.5)

stack("Metal1", "Metal3", iref_end[0], rows[1] + 0.1, iref_end[1] - 0.05, rows[0] + 1.9)
box("Metal3", iref_end[0], rows[1] + 0.1, iref_end[0] + 1.0, IREF[1])
box("Metal3", iref_end[0], IREF[0], lines_right, IREF[1])
label("Metal3", "iref", qref_left[1] + 3.65, sum(IREF) / 2)

# bref leaves the far end of Rref on Metal5 and climbs to its line in the space left of Q1c
stack("Metal1", "Metal5", bref_end[1] - 0.85, rows[-1] + 0.1, bref_end[1], rows[-1] + 1.9)
box("Metal5", gaps[1] - 0.5, rows[-1] + 0.1, bref_end[1], rows[-1] + 1.9)
box("Metal5", gaps[1] - 0.5, rows[-1] + 0.1, gaps[1] + 0.5, BREF[1])
stack("Metal3", "Metal5", gaps[1] - 0.5, BREF[0], gaps[1] + 0.5, BREF[1])

# CIN
CIN = 28.0  # side, um
cin = (centre - CIN / 2, -5.1 - CIN)
place("cmim", *cin, w=f"{CIN}u", l=f"{CIN}u")
stack("Metal2", "Metal4", cin[0] - 0.6, -3.2, cin[0] + CIN + 0.6, -1.5)
box("Metal5", cin[0] - 0.6, -4.6, cin[0] + CIN + 0.6, -1.5)
cuts("Metal4", cin[0] - 0.55, -3.15, cin[0] + CIN + 0.55, -1.55)
label("TopMetal1", "in", centre, cin[1] + CIN / 2)

# CREF AND CX
# Cref sits under the right group of Qref and Cx beside it under Q1. Their top plates (iref) are
# joined on TopMetal1, which comes down to the iref line between the first two devices of the group.
cref = (qref_right[1] - 3.35, -19.2)
cx = (cref[0] - 46.5, -31.4)  # as close to Cin as the rules allow, to leave room for the clamp
place("cmim", *cref, w="14u", l="14u")
place("cmim", *cx, w="26u", l="26u")
link = cref[0] + 0.4
box("TopMetal1", link, cref[1] + 1.0, link + 2.0, 3.74)
box("TopMetal1", cx[0] + 20.0, cref[1] + 6.0, link + 2.0, cref[1] + 8.0)
stack("Metal3", "Metal5", link + 0.4, IREF[0], link + 1.6, IREF[1])
box("Metal5", link + 0.4, 2.6, link + 1.6, 3.6)
cuts("Metal5", link + 0.5, 2.7, link + 1.5, 3.5)
bref_link = qref_right[1] + 3.15
box("Metal5", bref_link, cref[1] + 14.0, bref_link + 1.0, BREF[1])
stack("Metal3", "Metal5", bref_link, BREF[0], bref_link + 1.0, BREF[1])

# SCHOTTKY PINS
# y extents of the anode bar (Metal2) and of the cathode bar (Metal1) of one row, and x extent of the
# left ring tie (Metal1), from the PCell's origin; its columns repeat every 2.3 um and rows every 2.7 um
ANODE, CATHODE, RING_TIE = (-1.815, -0.695), (2.3, 3.355), (-2.3, -2.0)
RING_LOW, RING_HIGH = (-2.38, -2.08), (3.62, 3.92)  # bottom and top sides of the ring
COLUMN_PITCH, ROW_PITCH = 2.3, 2.7


def schottky(x, y, columns, rows):
    """A Schottky with its anode and ring tied to gnd on Metal5 at its left side. Returns the x and y
    extents of its cathode bar."""
    place("schottky", x, y, Nx=columns, Ny=rows)
    box("Metal2", x - 3.9, y + ANODE[0], x, y + ANODE[1])
    box("Metal1", x - 3.9, y + ANODE[0], x + RING_TIE[1], y + ANODE[1])
    stack("Metal1", "Metal5", x - 3.9, y + ANODE[0], x - 2.45, y + ANODE[1])
    box("Metal5", cx[0] + 26.0, y + ANODE[0], x - 2.45, y + ANODE[1])
    across, up = COLUMN_PITCH * (columns - 1), ROW_PITCH * (rows - 1)

    # The PCell contacts its ring on the left and right sides only, which leaves the middle of the
    # top and bottom sides more than 6 um from a contact (LU.d1).
    middle = 0.6 + across / 2
    for low, high in (RING_LOW, (RING_HIGH[0] + up, RING_HIGH[1] + up)):
        height = (low + high) / 2
        box("Cont", x + middle - 0.08, y + height - 0.08, x + middle + 0.08, y + height + 0.08)
        box("Metal1", x + middle - 0.2, y + low, x + middle + 0.2, y + high)
    return (x - 0.55, x + 1.75 + across), (y + CATHODE[0] + up, y + CATHODE[1] + up)


# SECONDARY CLAMP AND ITS REPLICA
# Both sit between Cx and Cref, the clamp right under the end of the b1 bar and the replica below it,
# so that they share a temperature. Their anodes go to gnd through Cx's bottom plate.
clamp = (cref[0] - 15.0, -18.3)
replica = (clamp[0], -26.7)
_, (bottom, _) = schottky(*clamp, 5, 4)
box("Metal2", clamp[0] + 0.4, bottom, clamp[0] + 3.4, -1.5)
cuts("Metal1", clamp[0] + 0.45, bottom + 0.2, clamp[0] + 3.35, bottom + 0.8)

# The replica's cathode climbs to Metal5 and joins Cref's bottom plate (bref).
(_, right), (bottom, _) = schottky(*replica, 4, 1)
stack("Metal2", "Metal5", right - 4.45, bottom, right - 0.05, bottom + 1.0)
cuts("Metal1", right - 4.4, bottom + 0.2, right - 0.1, bottom + 0.8)
box("Metal5", right - 4.45, bottom, cref[0] + 2.9, bottom + 1.0)
box("Metal5", cref[0] + 1.4, bottom, cref[0] + 2.9, cref[1] - 0.3)

# CCB
ccb = (qref[-1] + 4.95, -34.5)
place("cmim", *ccb, w="51u", l="51u")
box("TopMetal1", gaps[2] - 1.5, VCB[0], ccb[0] + 3.0, VCB[1])
label("TopMetal1", "vcb", q1[6] + 3.7, sum(VCB) / 2)

# SUBSTRATE TIES
# A ring of ptap1. Its top side runs right above Q2 and keeps every HBT collector within
# LU.b's 20 um.
ring_left, ring_bottom, ring_right, ring_top = -16.0, -44.0, ccb[0] + 55.0, 12.0
across, height = f"{ring_right - ring_left:.2f}u", f"{ring_top - ring_bottom - 2.0:.2f}u"
place("ptap1", ring_left, ring_top, w=across, l="2u")
# The bottom side is open for 1 um, because the kit's DRC deck takes the hole of a closed ptap ring
# around a Schottky for the Schottky's own ring, and then holds every ContBar inside it (the HBTs'
# too) to the Schottky's rules.
opening = ring_left + 30.0
place("ptap1", ring_left, ring_bottom, w=f"{opening - ring_left:.2f}u", l="2u")
place("ptap1", opening + 1.0, ring_bottom, w=f"{ring_right - opening - 1.0:.2f}u", l="2u")
box("Metal1", opening - 0.5, ring_bottom + 0.2, opening + 1.5, ring_bottom + 1.8)
place("ptap1", ring_left, ring_bottom + 2.0, w="2u", l=height)
place("ptap1", ring_right - 2.0, ring_bottom + 2.0, w="2u", l=height)
for side in (ring_left, ring_right - 2.0):  # joins the Metal1 of the sides at the corners
    box("Metal1", side + 0.2, ring_bottom + 0.15, side + 1.8, ring_top + 1.85)
label("Metal1", "gnd", ring_left + 1.0, (ring_top + ring_bottom) / 2)

# GND RETURNS
box("Metal5", cx[0] + 10.0, ring_bottom + 0.2, cx[0] + 16.0, cx[1])
stack("Metal1", "Metal5", cx[0] + 10.0, ring_bottom + 0.2, cx[0] + 16.0, ring_bottom + 1.8)
box("Metal5", ccb[0] + 50.0, ccb[1] - 0.6, ring_right - 0.2, ccb[1] + 51.6)
stack("Metal1", "Metal5", ring_right - 1.8, ccb[1] + 0.5, ring_right - 0.2, ring_top - 0.5)

# RER
# 100 um wide and 1.85 um long, it lies along the top of the ring, which is its gnd end.
rer = (centre - 50.0, ring_top + 3.5)
place("rppd", *rer, w="100u", l="1.85u", b=0)
box("Metal1", rer[0] + 0.02, ring_top + 1.8, rer[0] + 99.98, rer[1] - 0.13)
riser = q1[3] + 3.2
stack("Metal1", "Metal4", riser, rer[1] + 1.98, riser + 1.0, rer[1] + 2.28)
box("Metal4", riser, EREF[0], riser + 1.0, rer[1] + 2.28)

# Q1 COLLECTOR BLEED
# 148 um of rhigh fits nowhere inside the ring in one piece, so it is four 37 um segments in
# series, folded into the free band above the left Qref group, Q1a and Q1b. c1 reaches the bottom
# row on a 3 um Metal2 riser from the c1 bar, on the side of the row away from b1, and the top row
# ends on the ring.
bleed_end = q2[0] - 5.0  # right ends of the bodies, clear of Q2's pSD ring
bleed_rows = [5.2 + 1.6 * index for index in range(4)]
for bottom in bleed_rows:
    place("rhigh", bleed_end, bottom, 90, w="0.5u", l="37u", b=0)
right_end, left_end = (bleed_end + 0.15, bleed_end + 0.6), (bleed_end - 37.6, bleed_end - 37.15)

stack("Metal1", "Metal2", right_end[0], bleed_rows[0] + 0.02, right_end[1] + 0.25, bleed_rows[0] + 0.48)
box("Metal2", right_end[0], 1.55, right_end[1] + 0.25, bleed_rows[0] + 0.48)
box("Metal1", left_end[0], bleed_rows[0] + 0.02, left_end[1], bleed_rows[1] + 0.48)
box("Metal1", right_end[0], bleed_rows[1] + 0.02, right_end[1], bleed_rows[2] + 0.48)
box("Metal1", left_end[0], bleed_rows[2] + 0.02, left_end[1], bleed_rows[3] + 0.48)
box("Metal1", right_end[0], bleed_rows[3] + 0.02, right_end[1], ring_top + 1.0)
# joints, named for lna_core_pex.py
label("Metal1", "bleed1", sum(left_end) / 2, bleed_rows[1])
label("Metal1", "bleed2", sum(right_end) / 2, bleed_rows[2])
label("Metal1", "bleed3", sum(left_end) / 2, bleed_rows[3])

write(OUTPUT)
