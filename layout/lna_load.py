from pathlib import Path

from draw import box, cuts, label, place, stack, start, write

OUTPUT = Path("build/gds/lna_load.gds")

# TAP SIZES
# Sides of the square C1 and C2 in um, as in circuits/lna_load.spice. The drawing holds for C1
# from 6 to 12 and C2 from 14 to 22.
C1_SIDE = 8.35
C2_SIDE = 17.65

PLATE = 0.6  # Metal5 bottom plate of a cmim beyond its MIM

start("lna_load")

# CDEC
# One 80 x 80 um MIM is over the kit's largest (MIM.g, 5625 um2), so Cdec is two 80 x 40 um
# halves side by side. A Metal5 box joins their bottom plates and one TopMetal1 sheet over both
# is vcc.
HALF = (80.0, 40.0)
INSET = (0.31, 0.47)  # the PCell's top plate inside the MIM of a half
right_half = HALF[0] + 2 * PLATE
for x in (0.0, right_half):
    place("cmim", x, 0.0, w=f"{HALF[0]}u", l=f"{HALF[1]}u")
box("Metal5", HALF[0] - PLATE, -PLATE, right_half + PLATE, HALF[1] + PLATE)
box("TopMetal1", INSET[0], INSET[1], right_half + HALF[0] - INSET[0], HALF[1] - INSET[1])
label("TopMetal1", "vcc", HALF[0] / 2, HALF[1] / 2)
cdec_edge = right_half + HALF[0] + PLATE

# COLUMN OF THE TAP AND RDEC
# Rdec lies along the bottom with dec below it and gnd above it, C2 right above it on that gnd,
# and C1 on top. col is C1's top plate and nothing else.
column = cdec_edge + 1.0  # left edge of the bottom plates
mim_left = column + PLATE

# RDEC
# Both 20 um long contact rows are strapped over their whole length: dec down to a Metal5 strap
# that joins Cdec's bottom plate, gnd up to C2's.
rdec = (column + 0.2, 0.65)
place("rsil", *rdec, w="20u", l="0.5u", b=0)
strap_left, strap_right = rdec[0] + 0.02, rdec[0] + 19.98
DEC, GND = (-PLATE, 0.4), (1.6, 2.6)  # y of the dec and gnd straps
stack("Metal1", "Metal5", strap_left, DEC[0], strap_right, DEC[1])
box("Metal1", strap_left, DEC[1], strap_right, rdec[1] - 0.07)
box("Metal5", cdec_edge - PLATE, DEC[0], strap_left + 1.0, DEC[1])
stack("Metal1", "Metal5", strap_left, GND[0], strap_right, GND[1])
box("Metal1", strap_left, rdec[1] + 0.57, strap_right, GND[0])

# SUBSTRATE TIE
# No N+ is drawn in this cell, so one tie beside Rdec is enough to hold the substrate at gnd.
tie = rdec[0] + 20.7
place("ptap1", tie, DEC[0], w="2u", l=f"{GND[1] - DEC[0]:.2f}u")
box("Metal1", strap_right, GND[0], tie + 1.0, GND[1])
label("Metal1", "gnd", tie + 1.0, (DEC[0] + GND[1]) / 2)

# SUPPLY DAMPING
# Cdamp lies under both Cdec halves, and the TopMetal1 sheet of vcc runs on over its top plate.
# Its bottom plate reaches Rdamp under the tap column on a strap of every metal, and Rdamp,
# turned so that its contact rows stand upright, has its gnd row on a stack that rises to the tie.
DAMP = (round(right_half + HALF[0], 2), 33.0)  # MIM of Cdamp, w and l as in the schematic
RDAMP = (13.3, 0.5)  # w, l of Rdamp
WIDE = 0.6  # Metal space beside lines over 10 um wide (M1.f, Mn.f)
damp_y = -PLATE - WIDE - PLATE - DAMP[1]
place("cmim", 0.0, damp_y, w=f"{DAMP[0]}u", l=f"{DAMP[1]}u")
box("TopMetal1", INSET[0], damp_y + DAMP[1] - 1.5, DAMP[0] - INSET[0], INSET[1] + 1.5)

rdamp = (tie - 0.1, -PLATE - WIDE - RDAMP[0])  # turned 90 degrees: body from x - 0.5 to x
place("rppd", *rdamp, rotation=90, w=f"{RDAMP[0]}u", l=f"{RDAMP[1]}u", b=0)
rows = (rdamp[1] + 0.02, rdamp[1] + RDAMP[0] - 0.02)  # y of both contact rows
stack("Metal1", "Metal5", DAMP[0], rows[0], rdamp[0] - 0.57, rows[1])
stack("Metal1", "Metal5", rdamp[0] + 0.07, rows[0], tie + 2.0, GND[1])
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    box(metal, strap_right, GND[0], rdamp[0] + 0.07, GND[1])

# C2
c2 = (mim_left, GND[1] + PLATE - 0.3)  # its bottom plate overlaps the gnd strap
place("cmim", *c2, w=f"{C2_SIDE}u", l=f"{C2_SIDE}u")
label("TopMetal1", "rfout", c2[0] + C2_SIDE / 2, c2[1] + C2_SIDE / 2)

# C1
# Its bottom plate reaches down to a row of TopVia1 and comes up on a TopMetal1 band that lands
# on C2's top plate. The band keeps 1.64 um from C1's top plate.
c1 = (mim_left, c2[1] + C2_SIDE + 4.6)
place("cmim", *c1, w=f"{C1_SIDE}u", l=f"{C1_SIDE}u")
label("TopMetal1", "col", c1[0] + C1_SIDE / 2, c1[1] + C1_SIDE / 2)
band = (c1[0] + 0.545, c1[0] + C1_SIDE - 0.545, c1[1] - 1.4)  # left, right, top
box("Metal5", c1[0] - PLATE, c1[1] - 3.2, c1[0] + C1_SIDE + PLATE, c1[1])
box("TopMetal1", band[0], c2[1] + C2_SIDE - 1.5, band[1], band[2])
cuts("Metal5", band[0] + 0.42, band[2] - 1.68, band[1] - 0.42, band[2] - 0.42)

write(OUTPUT)
