import re

import numpy as np
import pytest
from scipy.constants import k

from conftest import run_deck
from fraku import read_wrdata


def test_rppd_makes_4ktr_noise(tmp_path):
    log = run_deck("rppd_noise.sp", tmp_path, kit=True)

    found = re.findall(r"^rop = (\S+)", log, re.M)
    assert found, f"no resistance in the log:\n{log[-1500:]}"
    resistance = float(found[-1])
    assert resistance == pytest.approx(260.0 * 10 / 2, rel=0.05)  # 260 ohm/sq over 5 squares, contacts aside

    freq, data = read_wrdata(tmp_path / "rppd_noise.dat", 1)
    assert len(freq) == 3
    expected = np.sqrt(4 * k * (27 + 273.15) * resistance)
    assert np.allclose(data[:, 0], expected, rtol=0.02)
