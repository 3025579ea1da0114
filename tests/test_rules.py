import math
import random

import klayout.db as db
import pytest

from conftest import ROOT, run_script

SCRIPT = ROOT / "layout" / "rules.py"
NAMES = ("lub_max_distance_um", "lub_violations", "wide_space_min_um", "wide_space_violations")
NOT_FOUND = 1e3

# KIT LAYERS
ACTIV = (1, 0)
ACTIV_MASK = (1, 20)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
THICK_GATE_OX = (44, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METALN = [(10, 0), (30, 0), (50, 0), (67, 0)]  # Metal2 to Metal5
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)


# LAYOUTS BY HAND
def draw(path, boxes, children=()):
    """GDS with a top cell TOP holding boxes (layer, x1, y1, x2, y2 in um), and children
    given as (boxes, x, y) placed as subcells."""
    layout = db.Layout()
    top = layout.create_cell("TOP")
    for layer, *corners in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    for number, (child_boxes, x, y) in enumerate(children):
        child = layout.create_cell(f"CHILD{number}")
        for layer, *corners in child_boxes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))
    layout.write(str(path))
    return path


def tie(activ=ACTIV, psd=PSD):
    """A 1 um square substrate tie at the origin."""
    return [(activ, 0, 0, 1, 1), (psd, -0.2, -0.2, 1.2, 1.2)]


def nplus(reach, layer=ACTIV):
    """A 0.5 um by 1 um N+ area beside the tie, its far side reach um from the tie."""
    return [(layer, 1 + reach - 0.5, 0, 1 + reach, 1)]


def lines(layer, width, length, space, offset=0.0):
    """Two lines side by side, space apart, the second one slid by offset along its length."""
    return [(layer, 0, 0, width, length),
            (layer, width + space, offset, 2 * width + space, offset + length)]


# RUNNING THE SCRIPT
def run_rules(*arguments):
    return run_script(SCRIPT, arguments, timeout=300)


def measure(folder, boxes, children=()):
    code, figures, stderr = run_rules(draw(folder / "case.gds", boxes, children))
    assert code == 0, f"rules.py exit code {code}:\n{stderr}"
    assert set(NAMES) <= set(figures), f"figures missing: {figures}"
    return figures


def assert_fails(arguments, fragment):
    code, figures, stderr = run_rules(*arguments)
    assert code != 0, f"rules.py passed on a bad input: {figures}"
    assert figures == {}, f"rules.py printed figures on a bad input: {figures}"
    assert fragment in stderr, f"rules.py gave no clear message naming {fragment!r}: {stderr!r}"


# LATCH-UP (LU.b)
@pytest.mark.parametrize("reach, violations", [(19.0, 0), (21.0, 1)])
def test_nplus_beside_tie(tmp_path, reach, violations):
    figures = measure(tmp_path, tie() + nplus(reach))
    assert figures["lub_max_distance_um"] == pytest.approx(reach, abs=0.005)
    assert figures["lub_violations"] == violations


@pytest.mark.parametrize("across, up, violations", [(12.0, 15.0, 0), (15.0, 15.0, 1)])
def test_distance_is_euclidean(tmp_path, across, up, violations):
    # far corner of the N+ square at (across, up) from the tie corner, 19.21 um and 21.21 um
    far_x, far_y = 1 + across, 1 + up
    figures = measure(tmp_path, tie() + [(ACTIV, far_x - 0.5, far_y - 0.5, far_x, far_y)])
    assert figures["lub_max_distance_um"] == pytest.approx(math.hypot(across, up), abs=0.01)
    assert figures["lub_violations"] == violations


def test_long_nplus_fails_on_its_far_part(tmp_path):
    # the bar starts 10 um from the tie and ends 24 um from it, only its far end is out of reach
    figures = measure(tmp_path, tie() + [(ACTIV, 11, 0, 25, 1)])
    assert figures["lub_max_distance_um"] == pytest.approx(24.0, abs=0.005)
    assert figures["lub_violations"] == 1


def test_every_far_nplus_counts(tmp_path):
    far = [(ACTIV, 22, 0, 22.5, 1), (ACTIV, 23, 5, 23.5, 6), (ACTIV, 5, 0, 5.5, 1)]
    figures = measure(tmp_path, tie() + far)
    assert figures["lub_max_distance_um"] == pytest.approx(math.hypot(22.5, 5), abs=0.01)
    assert figures["lub_violations"] == 2


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, NSD_BLOCK])
def test_covered_nplus_is_not_counted(tmp_path, cover):
    figures = measure(tmp_path, tie() + nplus(21.0) + [(cover, 20, -1, 24, 2)])
    assert figures["lub_max_distance_um"] == 0
    assert figures["lub_violations"] == 0


def test_thick_oxide_nplus_is_counted(tmp_path):
    figures = measure(tmp_path, tie() + nplus(21.0) + [(THICK_GATE_OX, 19, -1, 24, 2)])
    assert figures["lub_max_distance_um"] == pytest.approx(21.0, abs=0.005)
    assert figures["lub_violations"] == 1


@pytest.mark.parametrize("layer", [PSD, NSD, ACTIV_MASK])
def test_nplus_on_wrong_layer_is_not_counted(tmp_path, layer):
    figures = measure(tmp_path, tie() + nplus(21.0, layer))
    assert figures["lub_max_distance_um"] == 0
    assert figures["lub_violations"] == 0


@pytest.mark.parametrize("boxes, violations", [
    ([(PSD, 0, 0, 1, 1)], 1),
    (tie(activ=ACTIV_MASK), 1),
    (tie(psd=NSD), 2),  # plain Activ, so the would-be tie is N+ itself
    (tie() + [(NWELL, -1, -1, 2, 2)], 1),
    (tie() + [(PWELL_BLOCK, -1, -1, 2, 2)], 1),
], ids=["psd_only", "activ_mask", "nsd", "in_nwell", "in_pwell_block"])
def test_tie_on_wrong_layer_is_no_tie(tmp_path, boxes, violations):
    # with no tie at all every N+ area is out of reach and the distance reads the not-found value
    figures = measure(tmp_path, boxes + nplus(19.0))
    assert figures["lub_max_distance_um"] == NOT_FOUND
    assert figures["lub_violations"] == violations


def test_subcells_are_flattened(tmp_path):
    figures = measure(tmp_path, tie(), children=[(nplus(0.5), 20.5, 0)])
    assert figures["lub_max_distance_um"] == pytest.approx(21.0, abs=0.005)
    assert figures["lub_violations"] == 1


# WIDE-LINE SPACE
# layer, line width, line length, min space (um)
WIDE = [(METAL1, 0.4, 1.5, 0.22)]
WIDE += [(layer, 0.5, 1.5, 0.24) for layer in METALN]
WIDE += [(layer, 12.0, 12.0, 0.6) for layer in [METAL1] + METALN]
WIDE += [(TOPMETAL2, 6.0, 60.0, 5.0)]

# narrow lines are exactly at the width limit, short runs exactly at the run limit
NARROW = [(METAL1, 0.3, 1.5, 0.22), (METALN[0], 0.39, 1.5, 0.24), (METAL1, 10.0, 12.0, 0.6),
          (METALN[3], 10.0, 12.0, 0.6), (TOPMETAL2, 5.0, 60.0, 5.0)]
SHORT = [(METAL1, 0.4, 1.5, 0.22, 0.5), (METALN[1], 0.5, 1.5, 0.24, 0.5),
         (METALN[2], 12.0, 12.0, 0.6, 2.0), (TOPMETAL2, 6.0, 60.0, 5.0, 10.0)]


def case_id(case):
    return f"{case[0][0]}_{case[0][1]}_w{case[1]}"


@pytest.mark.parametrize("layer, width, length, space", WIDE, ids=map(case_id, WIDE))
def test_wide_lines_at_space(tmp_path, layer, width, length, space):
    figures = measure(tmp_path, lines(layer, width, length, space))
    assert figures["wide_space_min_um"] == pytest.approx(space, abs=1e-4)
    assert figures["wide_space_violations"] == 0


@pytest.mark.parametrize("layer, width, length, space", WIDE, ids=map(case_id, WIDE))
def test_wide_lines_under_space(tmp_path, layer, width, length, space):
    figures = measure(tmp_path, lines(layer, width, length, space - 0.01))
    assert figures["wide_space_min_um"] == pytest.approx(space - 0.01, abs=1e-4)
    assert figures["wide_space_violations"] == 1


def test_narrow_line_beside_wide_line(tmp_path):
    boxes = [(METAL1, 0, 0, 0.4, 1.5), (METAL1, 0.61, 0, 0.77, 1.5)]
    figures = measure(tmp_path, boxes)
    assert figures["wide_space_min_um"] == pytest.approx(0.21, abs=1e-4)
    assert figures["wide_space_violations"] == 1


@pytest.mark.parametrize("layer, width, length, space", NARROW, ids=map(case_id, NARROW))
def test_narrow_lines_are_not_checked(tmp_path, layer, width, length, space):
    figures = measure(tmp_path, lines(layer, width, length, space - 0.01))
    assert figures["wide_space_violations"] == 0


@pytest.mark.parametrize("layer, width, length, space, offset", SHORT, ids=map(case_id, SHORT))
def test_short_runs_are_not_checked(tmp_path, layer, width, length, space, offset):
    figures = measure(tmp_path, lines(layer, width, length, space - 0.01, offset))
    assert figures["wide_space_min_um"] == NOT_FOUND
    assert figures["wide_space_violations"] == 0


@pytest.mark.parametrize("layer, width, length, space", [
    (TOPMETAL1, 0.4, 1.5, 0.22), (METAL1_PIN, 0.4, 1.5, 0.22), (TOPMETAL1, 12.0, 12.0, 0.6),
    (TOPMETAL1, 6.0, 60.0, 5.0),
], ids=["topmetal1", "metal1_pin", "topmetal1_large", "topmetal1_as_tm2"])
def test_uncovered_layer_is_not_checked(tmp_path, layer, width, length, space):
    figures = measure(tmp_path, lines(layer, width, length, space - 0.01))
    assert figures["wide_space_min_um"] == NOT_FOUND
    assert figures["wide_space_violations"] == 0


def test_inductor_turns_are_not_wide_lines(tmp_path):
    boxes = lines(TOPMETAL2, 6.0, 60.0, 4.99) + [(IND, -1, -1, 18, 61)]
    figures = measure(tmp_path, boxes)
    assert figures["wide_space_violations"] == 0


# BAD INPUTS
def test_empty_cell_reads_clean(tmp_path):
    figures = measure(tmp_path, [])
    assert [figures[name] for name in NAMES] == [0, 0, NOT_FOUND, 0]


def test_missing_gds_fails(tmp_path):
    assert_fails([tmp_path / "absent.gds"], "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert_fails([path], "garbled.gds")


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_fails([path], "empty.gds")


def test_absent_top_cell_fails(tmp_path):
    path = draw(tmp_path / "case.gds", tie() + nplus(19.0))
    assert_fails([path, "ABSENT"], "ABSENT")


def test_named_top_cell_is_measured(tmp_path):
    path = draw(tmp_path / "case.gds", tie() + nplus(19.0))
    code, figures, stderr = run_rules(path, "TOP")
    assert code == 0, stderr
    assert figures["lub_max_distance_um"] == pytest.approx(19.0, abs=0.005)


def test_cell_of_the_netlist_is_measured(tmp_path):
    path = draw(tmp_path / "case.gds", tie() + nplus(21.0))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt top a b gnd\nr1 a b 1k\n.ends top\n")
    code, figures, stderr = run_rules(path, "--netlist", netlist)
    assert code == 0, stderr
    assert figures["lub_violations"] == 1


def test_netlist_of_another_cell_fails(tmp_path):
    path = draw(tmp_path / "case.gds", tie() + nplus(19.0))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b gnd\nr1 a b 1k\n.ends other\n")
    assert_fails([path, "--netlist", netlist], "no subcircuit TOP")


def test_missing_netlist_fails(tmp_path):
    path = draw(tmp_path / "case.gds", tie() + nplus(19.0))
    assert_fails([path, "--netlist", tmp_path / "absent.spice"], "absent.spice")
