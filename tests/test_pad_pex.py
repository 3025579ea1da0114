import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import lna_pad_pex as pex  # noqa: E402

TOPMETAL2 = (134, 0)
TOPMETAL2_TEXT = (134, 25)
AREA_AF_UM2, PERIMETER_AF_UM = 3.233, 31.175  # Magic's TopMetal2 to substrate, ihp-sg13g2-extract.tech


def test_square_on_topmetal2(tmp_path):
    """A bare 50 um TopMetal2 square reads Magic's area and perimeter terms, on gnd."""
    layout = db.Layout()
    cell = layout.create_cell("lna_pad")
    cell.shapes(layout.layer(*TOPMETAL2)).insert(db.DBox(0, 0, 50, 50))
    cell.shapes(layout.layer(*TOPMETAL2_TEXT)).insert(db.DText("rfin", 25, 25))
    gds = tmp_path / "square.gds"
    layout.write(str(gds))

    pex.flatten(gds, tmp_path / "pex")
    found = pex.capacitors(*pex.magic(tmp_path / "pex"))
    expected = (50 * 50 * AREA_AF_UM2 + 4 * 50 * PERIMETER_AF_UM) * 1e-18
    assert [(a, b) for a, b, _ in found] == [("rfin", "gnd")]
    assert found[0][2] == pytest.approx(expected, rel=1e-3)


def test_names_and_units():
    ext = 'substrate "VSUBS" 0 0\n'
    spice = "C0 rfin VSUBS 14.3f\nC1 vcc a_1_2# 2.5e-15\nC2 vcc vcc 1f\n"
    assert pex.capacitors(ext, spice) == [("rfin", "gnd", pytest.approx(14.3e-15)),
                                          ("vcc", "a_1_2_", pytest.approx(2.5e-15))]


def test_refuses_a_device():
    with pytest.raises(SystemExit):
        pex.capacitors("", "X0 rfin vcc gnd npn13g2\n")
