from pathlib import Path

from draw import box, cuts, db, label, layout, pcells, place, stack, start, write

OUTPUT = Path("build/gds/lna_pd.gds")

# MOS PCELL GEOMETRY
# Contact stripes sit at 0.07 to 0.23 um from the PCell origin and repeat at the finger pitch of a
# 0.45 um gate, which starts 0.34 um from the origin.
PITCH = 0.83
STRIPE = 0.15  # stripe centre from the origin
GATE = (0.34, 0.79)
WIDE = 0.145  # half width of a stripe widened for Via1

# ROW
# MOS diffusion starts at Y, the HBTs are centred on it, and rhigh lies along the bottom.
Y = 2.6
NPN_Y = Y + 2.5
RAIL = (Y + 5.3, Y + 5.8)  # pd on Metal2, level with the gate bar of xmpd
VCB_LINE = (0.9, 1.4)  # Metal1 under the row, from qd1 to the far end of the keeper

start("lna_pd")


def mos(name, x, width, fingers):
    """A thick-oxide MOS with its diffusion at (x, Y); stripe centres and diffusion height."""
    place(name, x, Y, w=f"{width}u", l="0.45u", ng=fingers)
    return [x + STRIPE + PITCH * index for index in range(fingers + 1)], width / fingers


def stripe(centre, y1, y2):
    """A contact stripe widened and strapped up to Metal2 over y1 to y2."""
    stack("Metal1", "Metal2", centre - WIDE, y1, centre + WIDE, y2)


def gate_head(x, fingers, top):
    """Poly bar over the gate ends with a contact on each finger, Metal1 and Metal2 above."""
    left, right = x + GATE[0], x + GATE[1] + PITCH * (fingers - 1)
    box("GatPoly", left, top + 0.18, right, top + 0.66)
    for index in range(fingers):
        middle = x + sum(GATE) / 2 + PITCH * index
        box("Cont", middle - 0.08, top + 0.34, middle + 0.08, top + 0.5)
    stack("Metal1", "Metal2", left, top + 0.29, right, top + 0.8)
    return left, right


def riser(head, top):
    """Metal2 from a gate head up to the pd rail."""
    box("Metal2", head[0], top + 0.29, head[1], RAIL[1])


def junctions(name, width, fingers):
    """(source area um2, drain area um2, source perimeter um, drain perimeter um) of a PCell's
    diffusion, the outer stripes being source."""
    cell = pcells[(name, tuple(sorted({"w": f"{width}u", "l": "0.45u", "ng": fingers}.items())))]
    diffusion = db.Region(cell.begin_shapes_rec(layout.layer(1, 0)))
    diffusion -= db.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
    parts = sorted(diffusion.merged().each(), key=lambda polygon: polygon.bbox().left)
    assert len(parts) == fingers + 1, f"{name}: {len(parts)} diffusion parts for {fingers} fingers"
    unit = layout.dbu
    figures = [0.0, 0.0, 0.0, 0.0]
    for index, part in enumerate(parts):
        figures[index % 2] += part.area() * unit * unit
        figures[2 + index % 2] += part.perimeter() * unit
    return figures


# XMCB AND ITS WELL
# The ntap is 1 um wide, since a wider one draws nBuLay that fails NBL.a.
NTAP_X, PMOS_X = 1.0, 3.2
place("ntap1", NTAP_X, Y, w="1u", l="4u")
pmos, height = mos("pmosHV", PMOS_X, 4, 1)
box("NWell", NTAP_X - 0.62, Y - 0.62, pmos[1] + 1.6, Y + height + 0.62)
box("Metal1", NTAP_X + 0.2, Y + 0.15, pmos[0] + 0.08, Y + height - 0.15)  # source to the tie
label("Metal1", "vcc", NTAP_X + 0.5, Y + 2.0)
pmos_gate = gate_head(PMOS_X, 1, Y + height)
riser(pmos_gate, Y + height)

# RCB
# Laid along the row, cbf at the left end next to the pmos drain, vcb at the right.
RCB_END = 44.2
RCB_Y = Y + 1.0
place("rppd", RCB_END, RCB_Y, 90, w="2u", l="37u", b=0)
box("Metal1", pmos[1] - 0.08, RCB_Y + 0.02, RCB_END - 37.13, RCB_Y + 1.98)

# CLAMP DIODES
# Collector and base of each HBT meet in a Metal1 bar on its left side, clear of the emitter. A
# ptap column between the two keeps their collector contacts close to a tie.
RING = 3.35  # half width of an Nx=1 pSD ring
QD1 = 48.9
DIODE_TIE = QD1 + RING + 0.8
QD2 = DIODE_TIE + 1.0 + 0.8 + RING
BAR = (-1.8, -0.6)
COLLECTOR_TOP, BASE_BOTTOM = 1.25, -1.26
EMITTER = (NPN_Y - 0.6, NPN_Y + 0.6)  # y of the emitter straps on Metal2
for origin in (QD1, QD2):
    place("npn13G2", origin, NPN_Y, Nx=1)
box("Metal1", QD1 + BAR[0], VCB_LINE[0], QD1 + BAR[1], NPN_Y + COLLECTOR_TOP)
box("Metal1", QD2 + BAR[0], NPN_Y + BASE_BOTTOM, QD2 + BAR[1], NPN_Y + COLLECTOR_TOP)
box("Metal1", RCB_END + 0.13, RCB_Y + 0.02, QD1 + BAR[1], RCB_Y + 1.98)
label("Metal1", "vcb", QD1 - 1.2, NPN_Y)
place("ptap1", DIODE_TIE, Y, w="1u", l="6u")
stack("Metal1", "Metal3", DIODE_TIE + 0.2, Y + 0.15, DIODE_TIE + 0.8, EMITTER[0] - 0.4)

# dm, emitter of qd1 to the bar of qd2
box("Metal2", QD1 + 0.9, EMITTER[0], QD2 + BAR[0] + 0.6, EMITTER[1])
stack("Metal1", "Metal2", QD2 + BAR[0], EMITTER[0], QD2 + BAR[0] + 0.6, EMITTER[1])

# XMCL
# Its left stripe is the drain (dn), which meets the emitter of qd2.
XMCL_X = QD2 + RING + 1.0
clamp, height = mos("nmosHV", XMCL_X, 4, 1)
stripe(clamp[0], Y, Y + height)
stripe(clamp[1], Y, Y + height)
box("Metal2", QD2 + 0.9, EMITTER[0], clamp[0], EMITTER[1])
clamp_gate = gate_head(XMCL_X, 1, Y + height)
riser(clamp_gate, Y + height)
box("Metal2", pmos_gate[0], RAIL[0], clamp_gate[1], RAIL[1])
label("Metal2", "pd", RCB_END - 18.5, sum(RAIL) / 2)

# XMPD
# Source stripes go to the gnd plate over the lower part on Metal3, drain stripes to the iref plate
# over the upper part. Both plates take the full 1.1 mA.
XMPD_X = clamp[-1] + STRIPE + 1.2
switch, height = mos("nmosHV", XMPD_X, 20, 4)
for centre in switch:
    stripe(centre, Y, Y + height)
LOWER, UPPER = (Y, Y + 2.3), (Y + 2.7, Y + height)
for centre in switch[0::2] + [clamp[1]]:
    cuts("Metal2", centre - 0.095, LOWER[0] + 0.05, centre + 0.095, LOWER[1] - 0.05)
for centre in switch[1::2]:
    cuts("Metal2", centre - 0.095, UPPER[0] + 0.05, centre + 0.095, UPPER[1] - 0.05)
box("Metal3", XMPD_X - 0.2, UPPER[0], switch[-1] + 0.3, UPPER[1])
label("Metal3", "iref", XMPD_X + 1.8, sum(UPPER) / 2)
switch_gate = gate_head(XMPD_X, 4, Y + height)

# one thick-oxide area over both nmos, whose own areas would be closer than TGO.e
box("ThickGateOx", XMCL_X - 0.27, Y - 0.52, switch[-1] + STRIPE + 0.27, Y + height + 0.52)

# SUBSTRATE TIE
# A ptap column beside xmpd, strapped up to Metal3 over its whole height and joined there to the
# sources and the diode tie
PTAP_X = switch[-1] + STRIPE + 1.0
place("ptap1", PTAP_X, Y, w="2u", l="6u")
stack("Metal1", "Metal3", PTAP_X + 0.2, Y + 0.15, PTAP_X + 1.8, Y + 5.85)
box("Metal3", DIODE_TIE + 0.2, LOWER[0], PTAP_X + 1.8, LOWER[1])
label("Metal3", "gnd", PTAP_X + 1.0, sum(LOWER) / 2)

# PD TO THE SWITCH GATE
# One Metal2 strap at rail height from the gate bar of xmpd to PD_TAP on the riser of xmcl's gate.
XMPD_GATE = (sum(switch_gate) / 2, sum(RAIL) / 2)
PD_TAP = (sum(clamp_gate) / 2, sum(RAIL) / 2)


def strap(start, end):
    box("Metal2", min(start[0], end[0]), RAIL[0], max(start[0], end[0]), RAIL[1])


strap(XMPD_GATE, PD_TAP)

# KEEPER
# xrkeep along the bottom, vcc at its left end under the ntap, vcb at its right end
KEEP_END = NTAP_X + 100.78  # puts the left contact under the ntap
place("rhigh", KEEP_END, 0.0, 90, w="0.5u", l="100u", b=0)
box("Metal1", KEEP_END - 100.7, 0.02, KEEP_END - 100.15, Y + 0.5)
box("Metal1", QD1 + BAR[0], VCB_LINE[0], KEEP_END + 0.6, VCB_LINE[1])
box("Metal1", KEEP_END + 0.15, 0.02, KEEP_END + 0.6, VCB_LINE[1])

# JUNCTIONS
# Areas and perimeters of the drawn diffusion, as circuits/lna_pd.spice gives them
for device, name, width, fingers in (("xmpd", "nmosHV", 20, 4), ("xmcl", "nmosHV", 4, 1),
                                     ("xmcb", "pmosHV", 4, 1)):
    figures = junctions(name, width, fingers)
    for key, value in zip(("as_um2", "ad_um2", "ps_um", "pd_um"), figures):
        print(f"{device}_{key} = {value:.4g}")

write(OUTPUT)
