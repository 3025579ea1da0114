from pathlib import Path

from draw import box, cuts, label, place, stack, start, write

OUTPUT = Path("build/gds/lna_ref.gds")

# MOS PCELL GEOMETRY
# Contact stripes sit at 0.07 to 0.23 um from the PCell origin and repeat at the gate length plus
# 0.38 um. The first gate starts 0.34 um from the origin.
STRIPE = 0.15  # stripe centre from the origin
GATE_START = 0.34
WIDE = 0.145  # half width of a stripe widened for Via1
RISER = 0.2  # half width of a riser to the channel

# ROWS
# Every MOS has its diffusion bottom at Y and its gate head on top. Above the heads runs a channel
# of Metal3 lines, then a ptap along the whole cell and the row of HBTs, whose length sets the
# cell's width. Gates reach the channel on Metal2 and drains on Metal4.
WIDTH = 221.0
Y = 6.2
LOW_TIE = 1.5  # ptap along the bottom
SINK_Y = 2.4  # xmsk along the bottom, under the pmos row
NTAP_Y = Y - 2.0
CHANNEL = Y + 9.4
LINES = ["pd", "pdb", "k", "su", "g", "e", "pgv", "pgp", "cb", "x"]
HIGH_TIE = CHANNEL + len(LINES) + 0.3
YQ = HIGH_TIE + 1.5 + 0.6 + 3.33  # HBT origins, 0.6 um of pSD space above the tie
GAP = 0.8  # between the diffusions of neighbouring MOS

start("lna_ref")


class Mos:
    def __init__(self, kind, x, width, length, fingers, y=Y):
        place(kind, x, y, w=f"{width}u", l=f"{length}u", ng=fingers)
        step = length + 0.38
        self.right = x + fingers * step + 0.3
        self.top = y + width / fingers
        self.stripes = [x + STRIPE + step * index for index in range(fingers + 1)]
        self.gates = [(x + GATE_START + step * index, x + GATE_START + step * index + length)
                      for index in range(fingers)]

    def head(self):
        """Poly bar over the gate ends with a contact on each finger, Metal1 and Metal2 above."""
        left, right = self.gates[0][0], self.gates[-1][1]
        box("GatPoly", left, self.top + 0.18, right, self.top + 0.66)
        for gate in self.gates:
            middle = sum(gate) / 2
            box("Cont", middle - 0.08, self.top + 0.34, middle + 0.08, self.top + 0.5)
        stack("Metal1", "Metal2", left, self.top + 0.29, right, self.top + 0.8)

    def gate_middle(self, index=0):
        return sum(self.gates[index]) / 2


def span(length, fingers):
    """Diffusion width of a MOS PCell."""
    return fingers * (length + 0.38) + 0.3


def row(x, widths):
    """Origins of MOS side by side from x, GAP apart."""
    origins = []
    for width in widths:
        origins.append(x)
        x += width + GAP
    return origins


# CHANNEL
taps = {net: [] for net in LINES}


def line(net):
    bottom = CHANNEL + LINES.index(net)
    return bottom, bottom + 0.5


def riser(metal, net, x, y):
    """Metal2 or Metal4 from y to the line of net, from below or from above, with its cut."""
    bottom, top = line(net)
    box(metal, x - RISER, min(y, bottom), x + RISER, max(y, top))
    below = "Metal2" if metal == "Metal2" else "Metal3"
    cuts(below, x - RISER + 0.05, bottom + 0.05, x + RISER - 0.05, top - 0.05)
    taps[net].append(x)


def up(net, x, device):
    """A stripe up to the channel on Metal4."""
    stack("Metal1", "Metal4", x - RISER, device.top - 0.7, x + RISER, device.top)
    riser("Metal4", net, x, device.top - 0.7)


def small(kind, x, width, length, tie, drain_net, gate_net, source_net=None):
    """A one-finger MOS: source down to the tie on Metal1 (or up to the channel when it has a net
    of its own), drain and gate up to the channel."""
    device = Mos(kind, x, width, length, 1)
    source, drain = device.stripes
    if source_net is None:
        box("Metal1", source - WIDE, tie, source + WIDE, device.top)
    else:
        up(source_net, source, device)
    up(drain_net, drain, device)
    device.head()
    riser("Metal2", gate_net, device.gate_middle(), device.top + 0.29)
    return device


PMOS_TIE = NTAP_Y + 0.5
NMOS_TIE = 0.5

# PMOS ROW
# Sources take vcc from a Metal3 plate over the lower part of the 8 um fingers and drains leave
# on Metal3 plates over the upper part. The gate bars of xmb to xmop (pgp) and xmov to xmd (pgv)
# are joined on Metal2.
LOWER = (Y, Y + 3.6)
UPPER = (Y + 4.0, Y + 8.0)
PMOS_SPANS = [span(0.5, 1), span(1, 4), span(1, 4), span(1, 2), span(1, 6), span(1, 38), span(1, 8),
              span(1, 2), span(1, 3), span(0.5, 1), span(0.5, 1), span(0.5, 1), span(0.5, 1)]
(XMPGP, XMB, XMA, XMPU, XMOP, XMOV, XME, XMD, XMSUS, XMPGV, XMINP, XMK1, XMK4) = row(1.4, PMOS_SPANS)
NWELL = (0.4, XMK4 + PMOS_SPANS[-1] + 1.0)


def wide_pmos(x, width, fingers):
    """An 8 um-finger pmos, every stripe on Metal1 and Metal2, and the x span of its drains."""
    device = Mos("pmosHV", x, width, 1, fingers)
    for centre in device.stripes:
        stack("Metal1", "Metal2", centre - WIDE, Y, centre + WIDE, device.top)
    for centre in device.stripes[0::2]:
        cuts("Metal2", centre - 0.095, LOWER[0] + 0.05, centre + 0.095, LOWER[1] - 0.05)
        box("Metal1", centre - WIDE, PMOS_TIE, centre + WIDE, Y)
    drains = device.stripes[1::2]
    for centre in drains:
        cuts("Metal2", centre - 0.095, UPPER[0] + 0.05, centre + 0.095, UPPER[1] - 0.05)
    device.head()
    return device, (drains[0] - 0.3, drains[-1] + 0.3)


def plate_riser(net, x):
    """Metal4 from a drain plate up to the channel."""
    cuts("Metal3", x - 0.15, UPPER[0] + 0.5, x + 0.15, UPPER[1] - 0.5)
    riser("Metal4", net, x, UPPER[0] + 0.4)


xmb, xmb_drain = wide_pmos(XMB, 32, 4)
xma, xma_drain = wide_pmos(XMA, 32, 4)
xmpu, xmpu_drain = wide_pmos(XMPU, 16, 2)
xmop, xmop_drain = wide_pmos(XMOP, 48, 6)
xmov, xmov_drain = wide_pmos(XMOV, 304, 38)
xme, xme_drain = wide_pmos(XME, 64, 8)
xmd, xmd_drain = wide_pmos(XMD, 16, 2)
head = (xmb.top + 0.29, xmb.top + 0.8)

# vcc, from the ntap up over the sources of xmb to xmsus
box("Metal3", xmb.stripes[0] - 0.3, NTAP_Y + 0.08, XMSUS + PMOS_SPANS[8] - 0.15 + 0.3, LOWER[1])
label("Metal3", "vcc", XMOV + 20.0, sum(LOWER) / 2)

# PTAT MIRROR
# xmb's drain is QB's collector (cb), which reaches its gate line only through xmsw
box("Metal3", xmb_drain[0], UPPER[0], xmb_drain[1], UPPER[1])
plate_riser("cb", xmb.stripes[3])
box("Metal2", xmb.gates[0][0], head[0], xmop.gates[-1][1], head[1])
box("Metal3", xma_drain[0], UPPER[0], xma_drain[1], UPPER[1])
plate_riser("x", xma.stripes[3])
riser("Metal2", "pgp", xma.gate_middle(1), head[1])

# xmpu into g
box("Metal3", xmpu_drain[0], UPPER[0], xmpu_drain[1], UPPER[1])
plate_riser("g", xmpu.stripes[1])

# OUTPUT PAIR
# One 4 um iout plate spans xmop and xmov, sized for the 1.15 mA that they source at most.
box("Metal3", xmop_drain[0], UPPER[0], xmov_drain[1], UPPER[1])
label("Metal3", "iout", XMOV + 20.0, sum(UPPER) / 2)

# VBE MIRROR
box("Metal2", xmov.gates[0][0], head[0], xmd.gates[-1][1], head[1])
box("Metal3", xme_drain[0], UPPER[0], xme_drain[1], UPPER[1])
plate_riser("e", xme.stripes[3])
box("Metal3", xmd_drain[0], UPPER[0], xmd_drain[1], head[1])
cuts("Metal2", xmd_drain[0] + 0.05, head[0] + 0.05, xmd_drain[1] - 0.05, head[1] - 0.05)
riser("Metal2", "pgv", xme.gate_middle(3), head[1])

# POWER-DOWN PMOS
# The gate pull-ups take their sources from pd.
small("pmosHV", XMPGP, 2, 0.5, PMOS_TIE, "pgp", "pdb", "pd")
small("pmosHV", XMPGV, 2, 0.5, PMOS_TIE, "pgv", "pdb", "pd")
small("pmosHV", XMINP, 2, 0.5, PMOS_TIE, "pdb", "pd")

# NWELL
# One well over every pmos, tied by an ntap along its bottom. The ntap is 1 um wide, since a wider
# one draws nBuLay that fails NBL.a.
place("ntap1", NWELL[1] - 0.6, NTAP_Y, 90, w="1u", l=f"{NWELL[1] - NWELL[0] - 1.2:.2f}u")
stack("Metal1", "Metal3", NWELL[0] + 0.8, NTAP_Y + 0.08, NWELL[1] - 0.8, NTAP_Y + 0.92)
box("NWell", NWELL[0], NTAP_Y - 0.4, NWELL[1], Y + 8.62)

# NMOS ROW
# Sources go down to the ptap along the bottom on Metal1. The first seven places are the
# start-up's.
NMOS_SPANS = [span(0.6, 1)] * 5 + [span(6, 1)] + [span(0.6, 1)] * 4 + [span(0.6, 2)] + [span(1, 1)] * 2
(XMK2, XMK3, XMKP, XMKV, XMSR, XMSQ, XMINN, XMX, XME0, XMCB, XMSW, XMHD, XMH) = row(NWELL[1] + 2.0,
                                                                                   NMOS_SPANS)
small("nmosHV", XMINN, 1, 0.6, NMOS_TIE, "pdb", "pd")
small("nmosHV", XMX, 2, 0.6, NMOS_TIE, "x", "pd")
small("nmosHV", XME0, 2, 0.6, NMOS_TIE, "e", "pd")
small("nmosHV", XMCB, 1, 0.6, NMOS_TIE, "cb", "pd")
small("nmosHV", XMHD, 4, 1, NMOS_TIE, "g", "g")
xmh = small("nmosHV", XMH, 8, 1, NMOS_TIE, "pgv", "g")

# QB's collector switch, cb on both outer stripes, joined under the device
xmsw = Mos("nmosHV", XMSW, 10, 0.6, 2)
outer = (xmsw.stripes[0], xmsw.stripes[2])
for centre in outer:
    box("Metal1", centre - WIDE, Y - 1.0, centre + WIDE, Y + 0.5)
box("Metal1", outer[0] - WIDE, Y - 1.0, outer[1] + WIDE, Y - 0.7)
up("cb", outer[0], xmsw)
up("pgp", xmsw.stripes[1], xmsw)
xmsw.head()
riser("Metal2", "pdb", xmsw.gate_middle(1), xmsw.top + 0.29)

# one thick-oxide area over every nmos, whose own areas would be closer than TGO.e
box("ThickGateOx", XMK2 - 0.27, Y - 0.52, xmh.right + 0.27, xmh.top + 0.52)

# QG
# Its base (e) leaves on a Metal2 riser at its left, its collector (g) on Metal4 and its emitter
# (eg) goes down on Metal2 and across to R3.
XG, YG = xmh.right + 4.6, 8.0
place("npn13G2", XG, YG, Nx=1)
box("Metal1", XG - 1.8, YG - 1.26, XG - 0.6, YG - 1.02)
stack("Metal1", "Metal2", XG - 1.8, YG - 1.26, XG - 1.2, YG - 0.6)
riser("Metal2", "e", XG - 1.5, YG - 1.26)
box("Metal1", XG - 0.925, YG + 1.01, XG + 0.925, YG + 2.6)
stack("Metal1", "Metal4", XG - 0.5, YG + 1.6, XG + 0.5, YG + 2.6)
riser("Metal4", "g", XG, YG + 1.6)

# R3, R1 AND R2
# Seventeen equal rppd segments side by side: R3's five in series next to QG, then R1's four in
# the middle of R2's eight. R1 is eb to r1m on a and b and r1m to gnd on c and d, with r1m along the
# bottom.
XR = XG + 4.6
YR = 3.0
r3 = [XR + 3.0 * index for index in range(5)]
segments = [XR + 15.0 + 3.0 * index for index in range(12)]
for x in r3 + segments:
    place("rppd", x, YR, w="2u", l="4u", b=0)
TOP, BOTTOM = (YR + 4.13, YR + 4.43), (YR - 0.43, YR - 0.13)

# R3 from eg at the top of its first segment to gnd at the bottom of its last
stack("Metal1", "Metal2", r3[0] + 0.3, TOP[0], r3[0] + 1.7, TOP[1] + 0.5)
box("Metal2", XG - 0.4, TOP[1], r3[0] + 1.7, TOP[1] + 0.5)
box("Metal2", XG - 0.4, TOP[1], XG + 0.4, YG)
for first, end in ((0, BOTTOM), (1, TOP), (2, BOTTOM), (3, TOP)):
    box("Metal1", r3[first] + 0.02, end[0], r3[first + 1] + 1.98, end[1])
box("Metal1", r3[4] + 0.02, 0.5, r3[4] + 1.98, BOTTOM[1])


def join(first, last, end):
    box("Metal1", segments[first] + 0.02, end[0], segments[last] + 1.98, end[1])


def pad(index, end, metal, depth=0.5):
    """Metal1 widened out of one end contact, stacked up to metal."""
    if end == TOP:
        y1, y2 = TOP[0], TOP[1] + depth
    else:
        y1, y2 = BOTTOM[0] - depth, BOTTOM[1]
    stack("Metal1", metal, segments[index] + 0.3, y1, segments[index] + 1.7, y2)
    return y1, y2


# R2 from e at the bottom of the first segment to gnd at the bottom of the last
e_pad = pad(0, BOTTOM, "Metal4")
riser("Metal4", "e", segments[0] + 1.0, e_pad[0])
join(0, 1, TOP)
join(1, 2, BOTTOM)
join(2, 3, TOP)
jump = (pad(3, BOTTOM, "Metal2"), pad(8, BOTTOM, "Metal2"))
box("Metal2", segments[3] + 0.3, jump[0][0], segments[8] + 1.7, jump[0][0] + 0.5)
join(8, 9, TOP)
join(9, 10, BOTTOM)
join(10, 11, TOP)
box("Metal1", segments[11] + 0.02, 0.5, segments[11] + 1.98, BOTTOM[1])

# R1
join(4, 7, BOTTOM)
join(4, 5, TOP)
eb_pad = pad(4, TOP, "Metal4", 0.8)
join(6, 7, TOP)
ground = pad(6, TOP, "Metal3", 0.8)
box("Metal3", segments[6] + 0.3, 0.2, segments[6] + 1.7, ground[1])
stack("Metal1", "Metal3", segments[6] + 0.3, 0.2, segments[6] + 1.7, 1.3)

# HBT ROW
# QA (eight Nx=1) and QB (eight Nx=8) alternate in pairs, ABBA four times, so both centroids sit in
# the middle of the row. Bases share one Metal1 bar along the bottom, QB's collectors (cb) a
# Metal2 bar along the top and QB's emitters (eb) a Metal3 bar over the middle. QA's collector
# meets its base in a Metal1 bar at its left, and its emitter goes down to the ptap on Metal2.
ORDER = "ABBAABBAABBAABBA"
RING = {"A": 6.7, "B": 19.65}
origins = []
left = 0.6
for kind in ORDER:
    origins.append(left + 3.35)
    place("npn13G2", left + 3.35, YQ, Nx=1 if kind == "A" else 8)
    left += RING[kind] + 0.6
qa = [origin for kind, origin in zip(ORDER, origins) if kind == "A"]
qb = [origin for kind, origin in zip(ORDER, origins) if kind == "B"]

box("Metal1", qa[0] - 1.8, YQ - 3.2, qa[-1] + 0.975, YQ - 1.02)
for origin in qa:
    box("Metal1", origin - 1.8, YQ - 1.26, origin - 0.6, YQ + 1.25)
    box("Metal2", origin - 0.4, HIGH_TIE + 0.2, origin + 0.4, YQ - 0.5)
    cuts("Metal1", origin - 0.35, HIGH_TIE + 0.2, origin + 0.35, HIGH_TIE + 1.3)
for origin in qb:
    box("Metal1", origin - 0.925, YQ + 1.02, origin + 13.875, YQ + 2.6)
    cuts("Metal1", origin - 0.875, YQ + 1.6, origin + 13.825, YQ + 2.55)
    cuts("Metal2", origin - 0.875, YQ - 0.55, origin + 13.825, YQ + 0.55)
box("Metal2", qb[0] - 0.925, YQ + 1.55, qb[-1] + 13.875, YQ + 2.55)
box("Metal3", qb[0] - 0.925, YQ - 0.6, qb[-1] + 13.875, YQ + 0.6)

# x down from the base bar, cb down from the collector bar
x_drop = qb[0] + 6.5
cuts("Metal1", x_drop - 0.15, YQ - 3.15, x_drop + 0.15, YQ - 1.15)
riser("Metal2", "x", x_drop, YQ - 1.1)
cb_drop = qb[0] + 1.0
stack("Metal2", "Metal4", cb_drop - 0.5, YQ + 1.55, cb_drop + 0.5, YQ + 2.55)
riser("Metal4", "cb", cb_drop, YQ + 2.55)

# eb down to R1 on Metal4, over the channel
eb_drop = segments[4] + 1.0
box("Metal4", eb_drop - 0.3, eb_pad[0], eb_drop + 0.3, YQ + 0.5)
cuts("Metal3", eb_drop - 0.25, YQ - 0.55, eb_drop + 0.25, YQ + 0.45)

# START-UP
# xmsus, xmk1, xmk4, xmk2, xmk3, xmkp, xmkv, xmsr, xmsq and xmsk, drawn in this block alone
# with k, kn and su
xmsus, xmsus_drain = wide_pmos(XMSUS, 24, 3)
box("Metal3", xmsus_drain[0], UPPER[0], xmsus_drain[1], UPPER[1])
plate_riser("su", xmsus.stripes[1])
riser("Metal2", "pgp", xmsus.gate_middle(1), head[1])

# xmk1 and xmk4 in series from vcc to k, kn a Metal1 bridge low between them
xmk1 = Mos("pmosHV", XMK1, 8, 0.5, 1)
box("Metal1", xmk1.stripes[0] - WIDE, PMOS_TIE, xmk1.stripes[0] + WIDE, xmk1.top)
xmk1.head()
riser("Metal2", "pd", xmk1.gate_middle(), xmk1.top + 0.29)
xmk4 = Mos("pmosHV", XMK4, 8, 0.5, 1)
box("Metal1", xmk1.stripes[1] - WIDE, Y + 0.3, xmk4.stripes[0] + WIDE, Y + 1.0)
label("Metal1", "kn", (xmk1.stripes[1] + xmk4.stripes[0]) / 2, Y + 0.65)
up("k", xmk4.stripes[1], xmk4)
xmk4.head()
riser("Metal2", "su", xmk4.gate_middle(), xmk4.top + 0.29)

small("nmosHV", XMK2, 1, 0.6, NMOS_TIE, "k", "pd")
small("nmosHV", XMK3, 2, 0.6, NMOS_TIE, "k", "su")
small("nmosHV", XMKP, 3.5, 0.6, NMOS_TIE, "pgp", "k")
small("nmosHV", XMKV, 7, 0.6, NMOS_TIE, "pgv", "k")
small("nmosHV", XMSR, 1, 0.6, NMOS_TIE, "su", "pd")
small("nmosHV", XMSQ, 0.3, 6, NMOS_TIE, "su", "k")

# xmsk along the bottom under the pmos row: its drain and gate meet at its left end, whose
# riser climbs over xmov to su, and its source goes down to the ptap
XMSK = XMOV + 3.0
xmsk = Mos("nmosHV", XMSK, 0.3, 60, 1, SINK_Y)
drain, source = xmsk.stripes
tab = xmsk.gates[0][0] + 0.6
box("GatPoly", xmsk.gates[0][0], xmsk.top + 0.18, tab, xmsk.top + 0.66)
box("Cont", tab - 0.38, xmsk.top + 0.34, tab - 0.22, xmsk.top + 0.5)
box("Metal1", drain - WIDE, SINK_Y, tab, xmsk.top + 0.8)
stack("Metal1", "Metal4", drain - 0.15, xmsk.top + 0.29, tab, xmsk.top + 0.8)
riser("Metal4", "su", drain + 0.3, xmsk.top + 0.29)
box("Metal1", source - WIDE, NMOS_TIE, source + WIDE, xmsk.top)
box("ThickGateOx", XMSK - 0.27, SINK_Y - 0.52, xmsk.right + 0.27, xmsk.top + 0.52)

# SUBSTRATE TIES
# A ptap along the bottom and one under the HBT row, joined by a column at the right end
place("ptap1", 0.0, 0.0, w=f"{WIDTH}u", l=f"{LOW_TIE}u")
place("ptap1", 0.0, HIGH_TIE, w=f"{WIDTH}u", l="1.5u")
place("ptap1", WIDTH - 2.0, LOW_TIE + 0.5, w="2u", l=f"{HIGH_TIE - LOW_TIE - 1.0:.2f}u")
box("Metal1", WIDTH - 1.8, 0.15, WIDTH - 0.2, HIGH_TIE + 1.35)
label("Metal1", "gnd", WIDTH / 2, LOW_TIE / 2)

# LINES
for net, xs in taps.items():
    if xs:
        bottom, top = line(net)
        box("Metal3", min(xs) - 0.3, bottom, max(xs) + 0.3, top)
        label("Metal3", net, min(xs) + 0.5, bottom + 0.25)

# probed nets off the channel
label("Metal3", "eb", qb[0], YQ)
label("Metal2", "eg", (XG + r3[0]) / 2, TOP[1] + 0.25)

write(OUTPUT)
