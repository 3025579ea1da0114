from pathlib import Path

from draw import box, cuts, db, label, layout, pcells, place, stack, start, write

OUTPUT = Path("build/gds/lna_pad.gds")

start("lna_pad")

# BOND PAD
# 50 um square on TopMetal2 alone, with its lower left corner at the origin
PAD = 50.0
place("bondpad", PAD / 2, PAD / 2, shape="square", stack="nil", diameter=f"{PAD:g}u")

# DIODES
# Both lie along x to the right of the pad, with their PAD combs facing each other across a narrow
# gap at the pad's mid-height, so that rfin is one short strap. The lower one (diodevss_2kv) turns
# its far Metal2 pin down to gnd, the upper one (diodevdd_2kv) its own up to vcc.
LENGTH = 37.05  # of the esd PCell's outline
DIODE_X = PAD + 11.0  # keeps the diodes' Activ 11.4 um from the pad, beyond Pad.d1R
GAP = 4.0  # between the outlines, so that the two PAD pins overlap
lower = (DIODE_X, PAD / 2 - GAP / 2, 270, "diodevss_2kv")
upper = (DIODE_X + LENGTH, PAD / 2 + GAP / 2, 90, "diodevdd_2kv")
for x, y, rotation, model in (lower, upper):
    place("esd", x, y, rotation, model=model)


def pins(x, y, rotation, model):
    """The PAD pin, the far Metal2 pin and the Metal1 pin of one placed diode in the top cell. The
    PCell's pins lie on a 5 nm grid, so their edges are rounded to 10 nm to keep the centred via
    arrays on grid."""
    cell = pcells[("esd", (("model", model),))]
    trans = db.DCplxTrans(1, rotation, False, x, y)
    found = {}
    for metal in ((8, 2), (10, 2)):
        for shape in cell.shapes(layout.layer(*metal)).each():
            pin = shape.dbbox().transformed(trans)
            found.setdefault(metal, []).append(db.DBox(*(round(edge, 2) for edge in (
                pin.left, pin.bottom, pin.right, pin.top))))
    pad, far = sorted(found[(10, 2)], key=lambda pin: abs(pin.center().y - PAD / 2))
    return pad, far, found[(8, 2)][0]


lower_pad, lower_far, lower_ring = pins(*lower)
upper_pad, upper_far, upper_ring = pins(*upper)

# RFIN
# Every fF here counts against the row, so rfin is a narrow TopMetal2 strap from the pad over the
# gap between the outlines, and one short stack down to the overlapping PAD pins at their end
# nearest the pad. TopMetal1 must enclose TopVia1 by 0.42 um (TV1.d), more than the stack helper
# leaves.
STACK = 4.0  # four TopVia2; at 8 um the row fails at slow_hot
near = max(lower_pad.left, upper_pad.left) + 0.3
rfin = (PAD / 2 - GAP / 2, PAD / 2 + GAP / 2)
stack("Metal2", "Metal5", near, rfin[0], near + STACK, rfin[1])
box("TopMetal1", near, rfin[0], near + STACK, rfin[1])
cuts("Metal5", near + 0.42, rfin[0] + 0.42, near + STACK - 0.42, rfin[1] - 0.42)
cuts("TopMetal1", near + 0.5, rfin[0] + 0.5, near + STACK - 0.5, rfin[1] - 0.5)
box("TopMetal2", PAD - 2.0, rfin[0], near + STACK, rfin[1])
label("TopMetal2", "rfin", PAD / 2, PAD / 2)

# GND
# A Metal2 and Metal3 strap under the lower diode takes its far pin and a ptap row below it. A
# Metal3 riser past the right end comes up to the ring of the upper diode.
STRAP = 4.0
TIE = 2.0
right = DIODE_X + LENGTH
gnd = (lower_far.bottom - STRAP, lower_far.bottom + 1.0)
gnd_riser = (right + 1.0, right + 4.0)
stack("Metal2", "Metal3", lower_far.left, gnd[0], gnd_riser[1], gnd[1])
place("ptap1", lower_far.left, gnd[0], w=f"{gnd_riser[1] - lower_far.left:.2f}u", l=f"{TIE:g}u")
stack("Metal1", "Metal2", lower_far.left + 0.2, gnd[0] + 0.15, gnd_riser[1] - 0.2, gnd[0] + TIE - 0.15)
upper_end = (right - 1.35, upper_ring.bottom + 1.5, right, upper_ring.top - 1.5)
stack("Metal1", "Metal3", *upper_end)
box("Metal3", gnd_riser[0], gnd[0], gnd_riser[1], upper_end[3])
box("Metal3", upper_end[0], upper_end[1], gnd_riser[1], upper_end[3])
label("Metal3", "gnd", (lower_far.left + gnd_riser[0]) / 2, sum(gnd) / 2)

# VCC
# The same strap over the upper diode takes its far pin, and a Metal4 riser beyond the gnd riser
# comes down to the ring of the lower diode, clear of rfin.
vcc = (upper_far.top - 1.0, upper_far.top + STRAP)
vcc_riser = (gnd_riser[1] + 1.0, gnd_riser[1] + 4.0)
stack("Metal2", "Metal4", upper_far.left, vcc[0], vcc_riser[1], vcc[1])
lower_end = (right - 1.35, lower_ring.bottom + 1.5, right, lower_ring.top - 1.5)
stack("Metal1", "Metal4", *lower_end)
box("Metal4", vcc_riser[0], lower_end[1], vcc_riser[1], vcc[1])
box("Metal4", lower_end[0], lower_end[1], vcc_riser[1], lower_end[3])
label("Metal3", "vcc", (upper_far.left + vcc_riser[0]) / 2, sum(vcc) / 2)

write(OUTPUT)
