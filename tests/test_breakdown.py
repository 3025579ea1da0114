import numpy as np
import pytest

from fraku.breakdown import Record, device_figures, gate_voltage, hbt_figures, read_named, record_figures
from fraku.errors import MeasurementError
from fraku.netlist import groups, leaf_devices, read_subckts

NETLIST = """* two levels
.subckt inner a b gnd
xq1 a b e gnd npn13G2 Nx=5 ; the pair
xq2 a b e gnd npn13G2 Nx=5
xq3 b b a gnd npn13G2 Nx=1
xm1 a b
+ gnd gnd sg13_hv_nmos w=1u l=0.6u
xr1 e gnd gnd rppd w=2u l=4u
.ends inner
.subckt outer p q gnd
xin p mid gnd inner
xr2 mid q gnd rppd w=2u l=4u
.ends outer
"""


@pytest.fixture
def subckts(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return read_subckts([path])


def test_devices_are_flattened_to_the_deck_nodes(subckts):
    devices = leaf_devices(subckts, "outer", "xdut", ["in1", "out1", "0"], ("npn13g2", "sg13_hv_nmos"))
    assert [path for path, _, _ in devices] == ["xdut.xin.xq1", "xdut.xin.xq2", "xdut.xin.xq3", "xdut.xin.xm1"]
    assert devices[0][2] == ["in1", "xdut.mid", "xdut.xin.e", "0"]
    assert devices[3] == ("xdut.xin.xm1", "sg13_hv_nmos", ["in1", "xdut.mid", "0", "0"])
    assert list(groups(devices)) == ["xdut.xin.xq1", "xdut.xin.xq3", "xdut.xin.xm1"]


def test_wrong_port_count_and_unknown_cell_fail(subckts):
    with pytest.raises(MeasurementError, match="ports"):
        leaf_devices(subckts, "outer", "xdut", ["in1", "0"], ("npn13g2",))
    with pytest.raises(MeasurementError, match="nocell"):
        leaf_devices(subckts, "nocell", "xdut", [], ("npn13g2",))


def ramp_record(points=101):
    time = np.linspace(0, 1e-6, points)
    ramp = np.linspace(0, 1, points)
    columns = {"time": time, "v(c)": 2.0 * ramp, "v(b)": 0.5 * ramp, "v(e)": 0.1 * ramp,
               "v(g)": 3.5 - 3.5 * ramp, "v(d)": 1.0 + 0 * ramp}
    return Record(columns, "test")


def test_hbt_figures_with_and_without_current():
    record = ramp_record()
    current = np.where(record.time < 0.5e-6, 1e-6, 1e-3)  # conducts in the second half only
    figures = hbt_figures(record, "c", "b", "e", current=current, active=5e-3)
    assert figures["vce_v"] == pytest.approx(1.9)
    assert figures["vce_on_v"] == pytest.approx(1.9)
    assert figures["vcb_v"] == pytest.approx(1.5)
    assert figures["reverse_vbe_v"] == pytest.approx(0.0)

    # conducting only while the collector is low: the largest Vce is read inside that window
    early = np.where(record.time < 0.5e-6, 1e-3, 0.0)
    figures = hbt_figures(record, "c", "b", "e", current=early, active=5e-3)
    assert figures["vce_on_v"] == pytest.approx(1.9 * 0.49, rel=2e-2)
    assert figures["vce_v"] == pytest.approx(1.9)

    # base and emitter swapped: the emitter sits above the base by 0.4 V at the end
    figures = hbt_figures(record, "c", "e", "b")
    assert figures["reverse_vbe_v"] == pytest.approx(0.4)
    assert figures["vce_on_v"] == figures["vce_v"] == pytest.approx(1.5)


def test_gate_voltage_takes_the_larger_of_source_and_drain():
    record = ramp_record()
    assert gate_voltage(record, "d", "g", "0") == pytest.approx(3.5)
    assert gate_voltage(record, "0", "g", "d") == pytest.approx(3.5)
    assert gate_voltage(record, "c", "d", "e") == pytest.approx(1.0)


def test_missing_node_fails():
    with pytest.raises(MeasurementError, match="v\\(nowhere\\)"):
        ramp_record()("nowhere")


def test_device_figures_and_their_worst(subckts):
    points = 11
    time = np.linspace(0, 1e-6, points)
    columns = {"time": time, "v(in1)": np.full(points, 1.2), "v(xdut.mid)": np.full(points, 0.9),
               "v(xdut.xin.e)": np.full(points, 0.1)}
    record = Record(columns, "test")
    figures, worst = device_figures(record, subckts, "outer", "xdut", ["in1", "out1", "0"], {})
    assert figures["xin_xq1_vce_v"] == pytest.approx(1.1)
    assert figures["xin_xq3_reverse_vbe_v"] == pytest.approx(0.3)  # emitter in1 above base mid
    assert figures["xin_xm1_gate_v"] == pytest.approx(0.9)
    assert worst["vce_v"] == pytest.approx(1.1)
    assert worst["reverse_vbe_v"] == pytest.approx(0.3)

    with pytest.raises(MeasurementError, match="xin_xq9"):
        device_figures(record, subckts, "outer", "xdut", ["in1", "out1", "0"], {"xin_xq9": (None, None)})


def write_named(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows))


def test_named_file_is_read_and_checked(tmp_path, subckts):
    path = tmp_path / "hbt.dat"
    names = ["time", "v(in1)", "v(xdut.mid)", "v(xdut.xin.e)"]
    write_named(path, names, [[0, 1.0, 0.8, 0.0], [1e-9, 1.5, 0.8, 0.0], [2e-9, 1.2, 0.8, 0.0]])
    figures = record_figures(path, subckts, "outer", ["in1", "out1", "0"])
    assert figures["hbt_vce_max_v"] == pytest.approx(1.5)
    assert figures["hbt_vcb_max_v"] == pytest.approx(0.7)
    assert "xin_xq1_vce_on_v" not in figures

    write_named(path, names, [[0, 1.0, 0.8, 0.0], [1e-9, 1.5, 0.8]])
    with pytest.raises(MeasurementError, match="columns"):
        read_named(path)
    write_named(path, ["v(in1)", "time"], [[0, 1.0], [1e-9, 1.5]])
    with pytest.raises(MeasurementError, match="time"):
        read_named(path)
    path.write_text("time v(a)\n0 1\n1e-9 nan\n")
    with pytest.raises(MeasurementError, match="non-finite"):
        read_named(path)
