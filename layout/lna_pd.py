from pathlib import Path

from draw import box, cuts, db, label, layout, pcells, place, stack, start, write

OUTPUT = Path("build/gds/lna_pd.gds")

# FLOOR PLAN
# One row of devices above a ptap rail (gnd), from the left: pmos over an ntap rail (vcc) in one
# well, nmos, HBTs, then the resistors standing upright. Above the row runs a channel of Metal3
# tracks, one a net, and every pin climbs to its track on its own Metal2 riser, so the row itself
# is wired on Metal1 alone.
RAIL = (0.0, 1.5)  # ptap rail
NTAP = (3.0, 4.0)  # ntap rail under the pmos
Y = 5.0  # bottom of every MOS diffusion
YQ = RAIL[1] + 0.6 + 3.33  # HBT origins, 0.6 um of pSD space above the rail
YR = 3.0  # bottom of every resistor body
CHANNEL = 30.0  # lowest track
PITCH = 0.9  # of the tracks
TRACK = 0.4  # track width
RISER = 0.3  # riser width
GAP = 1.6  # between MOS diffusions

start("lna_pd")

# MOS PCELL GEOMETRY
# Contact stripes at 0.07 to 0.23 um from the origin repeat at the gate length plus 0.38 um; the
# first gate starts 0.34 um from the origin.
STRIPE = 0.15
GATE_START = 0.34
WIDE = 0.145  # half width of a stripe widened for Via1


# CHANNEL
# Tracks in the order of the list, from the bottom. iref carries the host's full 1.1 mA in
# power-down, so its track is wider.
NETS = ["iref", "pd", "pdi", "vcb", "vcc", "pdp", "cbf", "dv", "dvm", "dvn", "en", "dm", "dn",
        "gtop", "cas", "sense", "hyst", "tail", "eb", "ca", "cb", "mir", "out", "tripb", "tn",
        "tp", "trip", "pu", "kick"]
WIDTHS = {"iref": 1.2}
tracks = {}
level = CHANNEL
for net in NETS:
    width = WIDTHS.get(net, TRACK)
    tracks[net] = (level, level + width)
    level += width + PITCH - TRACK
TOP = level
taps = {net: [] for net in NETS}
columns = []  # x spans of every riser, checked for space at the end


def riser(net, x, y, width=RISER, vias=1):
    """Metal2 from a Metal1 pin at (x, y) up to the track of net."""
    bottom, top = tracks[net]
    half = width / 2
    box("Metal2", x - half, y - 0.2, x + half, top)
    box("Metal1", x - half, y - 0.2, x + half, y + 0.2 + 0.41 * (vias - 1))
    cuts("Metal1", x - half + 0.05, y - 0.15, x + half - 0.05, y + 0.15 + 0.41 * (vias - 1))
    cuts("Metal2", x - half + 0.05, bottom + 0.05, x + half - 0.05, top - 0.05)
    taps[net].append(x)
    columns.append((x - half, x + half, net))


def junctions(name, width, length, fingers):
    """(source area um2, drain area um2, source perimeter um, drain perimeter um) of a PCell's
    diffusion, the outer stripes being source."""
    key = (name, tuple(sorted({"w": f"{width}u", "l": f"{length}u", "ng": fingers}.items())))
    cell = pcells[key]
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


# MOS
# Every MOS has its gate bar on top, on Metal1 only, widened to the left where the gate's riser
# leaves. Stripes on a rail go down to it on Metal1; the others rise to their tracks.
devices = {}


def mos(device, kind, x, width, length, fingers, drain, gate, source, rail):
    place(kind, x, Y, w=f"{width}u", l=f"{length}u", ng=fingers)
    step = length + 0.38
    top = Y + width / fingers
    stripes = [x + STRIPE + step * index for index in range(fingers + 1)]
    for index, centre in enumerate(stripes):
        net = source if index % 2 == 0 else drain
        box("Metal1", centre - WIDE, Y, centre + WIDE, top)
        if net == rail:
            box("Metal1", centre - WIDE, rail_y[rail], centre + WIDE, Y)
        else:
            vias = max(1, int((top - Y - 0.6) / 0.41)) if net == "iref" else 1
            riser(net, centre, top - 0.3 - 0.41 * (vias - 1), 0.5 if net == "iref" else RISER, vias)
    left, right = x + GATE_START, x + GATE_START + step * (fingers - 1) + length
    box("GatPoly", left, top + 0.18, right, top + 0.66)
    for index in range(fingers):
        middle = x + GATE_START + step * index + length / 2
        box("Cont", middle - 0.08, top + 0.34, middle + 0.08, top + 0.5)
    box("Metal1", x - 0.7, top + 0.29, right, top + 0.8)
    riser(gate, x - 0.45, top + 0.545)
    devices[device] = (kind, width, length, fingers)
    return x + fingers * step + 0.3 + GAP


rail_y = {"gnd": RAIL[0] + 0.5, "vcc": NTAP[0] + 0.5}

# PMOS
# Sources on the ntap rail
PMOS_LEFT = 3.0
x = PMOS_LEFT
x = mos("xmcb", "pmosHV", x, 8, 0.5, 1, "cbf", "pdp", "vcc", "vcc")
x = mos("xmgd", "pmosHV", x, 2, 0.5, 1, "gtop", "pdp", "vcc", "vcc")
x = mos("xmpa", "pmosHV", x, 2, 1, 1, "mir", "mir", "vcc", "vcc")
x = mos("xmpb", "pmosHV", x, 2, 1, 1, "out", "mir", "vcc", "vcc")
x = mos("xmhp", "pmosHV", x, 2, 0.5, 1, "tripb", "out", "vcc", "vcc")
x = mos("xmtp", "pmosHV", x, 2, 0.5, 1, "tp", "tripb", "vcc", "vcc")
x = mos("xmip", "pmosHV", x, 16, 0.5, 2, "pu", "tripb", "vcc", "vcc")
PMOS_RIGHT = x - GAP

# one well over every pmos and the ntap rail, which is 1 um wide, since a wider one draws nBuLay
# that fails NBL.a
WELL = (PMOS_LEFT - 2.0, PMOS_RIGHT + 0.9)
place("ntap1", WELL[1] - 0.5, NTAP[0], 90, w="1u", l=f"{WELL[1] - WELL[0] - 1.0:.2f}u")
box("Metal1", WELL[0] + 0.5, NTAP[0] + 0.08, WELL[1] - 0.5, NTAP[1] - 0.08)
box("NWell", WELL[0], NTAP[0] - 0.4, WELL[1], Y + 8 + 0.62)
box("ThickGateOx", WELL[0] + 0.1, Y - 0.62, WELL[1] - 0.1, Y + 8 + 0.62)
label("Metal1", "vcc", WELL[0] + 1.0, sum(NTAP) / 2)
riser("vcc", WELL[0] + 0.6, NTAP[1] - 0.3)

# NMOS
NMOS_LEFT = WELL[1] + 3.0
x = NMOS_LEFT
x = mos("xmpd", "nmosHV", x, 32, 0.6, 4, "iref", "pd", "gnd", "gnd")
x = mos("xmgi", "nmosHV", x, 16, 0.6, 2, "iref", "trip", "gnd", "gnd")
x = mos("xmcl", "nmosHV", x, 4, 0.6, 1, "dn", "pd", "gnd", "gnd")
x = mos("xmcr", "nmosHV", x, 0.5, 0.6, 1, "cb", "pd", "gnd", "gnd")
x = mos("xmcd", "nmosHV", x, 4, 0.6, 1, "dvn", "en", "gnd", "gnd")
x = mos("xmgh", "nmosHV", x, 2, 0.6, 1, "hyst", "tripb", "gnd", "gnd")
x = mos("xmhn", "nmosHV", x, 20, 0.6, 2, "tn", "cb", "gnd", "gnd")
x = mos("xmna", "nmosHV", x, 4, 1, 1, "mir", "cas", "ca", "gnd")
x = mos("xmnb", "nmosHV", x, 4, 1, 1, "out", "cas", "cb", "gnd")
x = mos("xmct", "nmosHV", x, 16, 4, 2, "gnd", "tripb", "gnd", "gnd")
x = mos("xmkc", "nmosHV", x, 8, 4, 1, "gnd", "kick", "gnd", "gnd")
x = mos("xmkm", "nmosHV", x, 1, 1, 1, "mir", "kick", "gnd", "gnd")
x = mos("xmkn", "nmosHV", x, 2, 0.6, 1, "tn", "kick", "gnd", "gnd")
NMOS_RIGHT = x - GAP

# one thick-oxide area over every nmos, whose own areas would be closer than TGO.e
box("ThickGateOx", NMOS_LEFT - 0.97, Y - 0.52, NMOS_RIGHT + 0.27, Y + 10 + 0.52)

# HBTS
# Diodes join collector and base in a Metal1 bar at their left. A base that is not joined leaves
# on a Metal1 column at the left instead, and every emitter on Metal2 past the right end of its
# collector bar.
RING = {1: 6.7, 5: 14.1, 8: 19.65}  # width of the pSD ring
COLLECTOR_TOP = {1: 1.25, 5: 1.46, 8: 1.46}


def hbt(device, x, nx, collector, base, emitter):
    origin = x + 3.35
    place("npn13G2", origin, YQ, Nx=nx)
    end = origin + 1.85 * (nx - 1)  # last emitter
    if collector == base:
        box("Metal1", origin - 1.8, YQ - 1.26, origin - 0.6, YQ + COLLECTOR_TOP[nx])
    else:
        box("Metal1", origin - 1.8, YQ - 1.26, origin - 0.6, YQ - 1.02)
        box("Metal1", origin - 1.8, YQ - 1.26, origin - 1.5, YQ + 2.2)
        riser(base, origin - 1.65, YQ + 2.2)
    riser(collector, origin, YQ + 1.2)
    box("Metal2", end, YQ - 0.6, end + 1.5, YQ + 0.6)
    riser(emitter, end + 1.35, YQ + 0.3)
    devices[device] = ("npn13G2", nx)
    return x + RING[nx] + 0.6


x = NMOS_RIGHT + 2.5
HBT_LEFT = x
x = hbt("xqv1", x, 5, "dv", "dv", "dvm")
x = hbt("xqv2", x, 5, "dvm", "dvm", "dvn")
x = hbt("xqd1", x, 1, "vcb", "vcb", "dm")
x = hbt("xqd2", x, 1, "dm", "dm", "dn")
x = hbt("xqga1", x, 1, "ca", "sense", "tail")
x = hbt("xqgb1", x, 8, "cb", "sense", "eb")
x = hbt("xqgb2", x, 8, "cb", "sense", "eb")
x = hbt("xqga2", x, 1, "ca", "sense", "tail")
HBT_RIGHT = x - 0.6

# RESISTORS
# Upright bars from YR, each string of equal segments joined at alternate ends on Metal1. An end
# at the top rises from its contact, an end at the bottom on a column beside its bar; an end on
# gnd goes down to the rail.
SPACING = {"rhigh": 2.0, "rppd": 3.6}
WIDTH = {"rhigh": 0.5, "rppd": 2.0}
HEAD = {"rhigh": (0.15, 0.41), "rppd": (0.13, 0.43)}  # contact pad from the body's end


def resistor(device, x, kind, length, count, first, last):
    """count segments of length from first (bottom of the first bar) to last."""
    width = WIDTH[kind]
    head = HEAD[kind]
    for index in range(count):
        left = x + SPACING[kind] * index
        place(kind, left, YR, w=f"{width}u", l=f"{length}u", b=0)
        if index + 1 < count:
            y = (YR + length + head[0], YR + length + head[1]) if index % 2 == 0 else (YR - head[1], YR - head[0])
            box("Metal1", left + 0.02, y[0], left + SPACING[kind] + width - 0.02, y[1])
    for net, index, at_top in ((first, 0, False), (last, count - 1, count % 2 == 1)):
        left = x + SPACING[kind] * index
        if at_top:
            riser(net, left + width / 2, YR + length + sum(head) / 2)
        elif net == "gnd":
            box("Metal1", left + 0.02, RAIL[0] + 0.5, left + width - 0.02, YR - head[0])
        else:
            box("Metal1", left + 0.02, YR - head[1], left + width + 0.75, YR - head[0])
            box("Metal1", left + width + 0.3, YR - head[1] - 0.3, left + width + 0.75, YR - head[0])
            riser(net, left + width + 0.55, YR - head[1] - 0.1)
    devices[device] = (kind, width, length, count)
    return x + SPACING[kind] * count + (1.0 if kind == "rhigh" else 0.4)


x = HBT_RIGHT + 2.0
RES_LEFT = x
x = resistor("xrh1", x, "rhigh", 25, 6, "tripb", "vcc")
x = resistor("xrkeep", x, "rhigh", 25, 4, "vcb", "vcc")
x = resistor("xrpg1", x, "rhigh", 20, 4, "pdp", "vcc")
x = resistor("xrpg2", x, "rhigh", 11, 1, "pd", "pdp")
x = resistor("xrga", x, "rhigh", 12, 1, "en", "gtop")
x = resistor("xrgb", x, "rhigh", 9, 1, "cas", "en")
x = resistor("xrgc", x, "rhigh", 16.5, 2, "cas", "sense")
x = resistor("xrgd", x, "rhigh", 23, 2, "sense", "hyst")
x = resistor("xrgh", x, "rhigh", 3, 1, "gnd", "hyst")
x = resistor("xrg1", x, "rhigh", 4, 1, "tail", "eb")
x = resistor("xrg2", x, "rhigh", 13, 1, "gnd", "tail")
x = resistor("xrh2", x, "rhigh", 13.5, 2, "tn", "tripb")
x = resistor("xrt1", x, "rhigh", 4, 1, "trip", "tp")
x = resistor("xrt2", x, "rhigh", 15, 2, "gnd", "trip")
x = resistor("xrk", x, "rhigh", 25, 3, "gnd", "kick")
x = resistor("xrcb", x, "rppd", 15, 2, "vcb", "cbf")
x = resistor("xrcd", x, "rppd", 15, 2, "dv", "vcb")
x = resistor("xrpu", x, "rppd", 8, 1, "pdi", "pu")
x = resistor("xrpdi", x, "rppd", 19.25, 4, "pd", "pdi")
WIDTH_UM = x + 1.0

# EDGE CAPACITOR
# Ck lies above the channel. Its top plate (vcc) crosses to a Metal5 island beside the bottom
# plate (kick), and each comes down to its track on its own Metal5 strap.
CK = 18.0  # side, um
ck = (NMOS_LEFT, TOP + 2.0)
place("cmim", *ck, w=f"{CK}u", l=f"{CK}u")
island = (ck[0] + CK + 1.6, ck[1] + 1.0, ck[0] + CK + 4.0, ck[1] + 4.0)
box("TopMetal1", ck[0] + CK - 1.0, island[1], island[2], island[3])
box("Metal5", *island)
cuts("Metal5", island[0] + 0.42, island[1] + 0.42, island[2] - 0.42, island[3] - 0.42)
for net, left, upper in (("kick", ck[0] + 1.0, ck[1]), ("vcc", island[0] + 0.7, island[1] + 0.1)):
    bottom, top_edge = tracks[net]
    box("Metal5", left, bottom, left + 1.0, upper)
    stack("Metal3", "Metal5", left, bottom, left + 1.0, top_edge)
    taps[net].append(left + 0.5)

# SUBSTRATE TIE
# The ptap rail runs under the whole row and carries gnd.
place("ptap1", 0.0, RAIL[0], w=f"{WIDTH_UM:.2f}u", l=f"{RAIL[1] - RAIL[0]:.2f}u")
box("Metal1", 0.2, RAIL[0] + 0.15, WIDTH_UM - 0.2, RAIL[1] - 0.15)
label("Metal1", "gnd", WIDTH_UM / 2, sum(RAIL) / 2)

# TRACKS
for net, xs in taps.items():
    assert xs, f"net {net} has no pin"
    bottom, top = tracks[net]
    box("Metal3", min(xs) - 0.35, bottom, max(xs) + 0.35, top)
    label("Metal3", net, min(xs), (bottom + top) / 2)

# risers must keep the Metal2 space of 0.21 um, except those of one net
columns.sort()
for (left, right, net), (next_left, _, next_net) in zip(columns, columns[1:]):
    assert next_left - right >= 0.21 or net == next_net, f"risers of {net} and {next_net} at {right:.2f} um"

# JUNCTIONS
# Areas and perimeters of the drawn diffusion, as circuits/lna_pd.spice gives them
for device, (kind, *size) in devices.items():
    if kind in ("nmosHV", "pmosHV"):
        figures = junctions(kind, *size)
        print(f"{device}_junctions = " + " ".join(f"{value:.4g}" for value in figures))

write(OUTPUT)
