import importlib.util
import json
import math
import struct
import zlib
from pathlib import Path

import numpy as np
import pytest
import skrf

from conftest import write_s2p
from fraku.noise_model import NoiseParameters, input_network
from fraku.views import NoiseTable, with_noise, write_touchstone

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(datasheet)

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.65
temp = 85

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "model"
command = "python3 benches/model.py"

[[spec]]
name = "nf_max"
figure = "noise.nf_max_db"
max = 3.5
unit = "dB"
about = "NF, 10.7 to 12.75 GHz"

[[spec]]
name = "nf_tt_stretch"
figure = "noise.nf_max_db"
max = 2.5
unit = "dB"
about = "NF at tt, stretch"
corners = ["tt"]
stretch = true

[[spec]]
name = "model_nf_error"
figure = "model.nf_error_db"
max = 0.3
unit = "dB"
about = "NF model against transistors"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| NF, 10.7 to 12.75 GHz | at most 3.5 | 2.1484 | dB | slow_hot | 1.4387 | 2.1484 | met |
| NF at tt, stretch | at most 2.5 | 1.4387 | dB | tt | 1.4387 | 1.4387 | met (stretch) |
| NF model against transistors | at most 0.3 |  | dB |  |  |  | not measured |
"""

VALUES = """row,where,value,unit,netlist
nf_max,tt,1.438717,dB,layout
nf_max,slow_hot,2.148403,dB,layout
nf_tt_stretch,tt,1.438717,dB,layout
"""

LOG = {"tt": "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nnf_max_db = 1.438717\n",
       "slow_hot": "nf_max_db = 2.148403\nnf_11g7_db = 1.94875\n"}


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.fixture
def run(tmp_path):
    """A small whole run of signoff/lna.toml under tmp_path, with its root."""
    root = tmp_path / "root"
    write(root / "signoff" / "lna.toml", CONFIG)
    folder = tmp_path / "lna"
    write(folder / "report.json", json.dumps({"version": "1.6c", "name": "lna", "verdict": "PASS", "not_run": []}))
    write(folder / "spec" / "table.md", TABLE)
    write(folder / "spec" / "values.csv", VALUES)
    for corner, text in LOG.items():
        write(folder / "spec" / "noise" / corner / "post.log", text)
    return root, folder


def load(run):
    root, folder = run
    return datasheet.Run(folder, "signoff/lna.toml", root, "make signoff")


def nf_line():
    return datasheet.Line("NF (dB)", "noise", "nf_max_db", 2, ("nf_max", "nf_tt_stretch"))


def log_line():
    """The same figure with no row named, so it is read from the bench's own lines."""
    return datasheet.Line("NF (dB)", "noise", "nf_max_db", 2)


# FIGURE LOGS
def test_good_run_gives_every_figure(run):
    loaded = load(run)
    table = datasheet.figure_table(loaded, [nf_line()])
    assert "1.44" in table and "2.15" in table
    assert "at most 3.5, stretch at most 2.5 at tt" in table
    assert loaded.label == "make signoff, signoff 1.6c, SIGNOFF PASS"


@pytest.mark.parametrize("text", ["nf_max_db = 1.43x\n", "nf_max_db = nan\n", "nf_max_db =\n", "nf_max_db = 1.4 dB\n"])
def test_garbled_figure_fails(run, text):
    write(run[1] / "spec" / "noise" / "tt" / "post.log", text)
    with pytest.raises(datasheet.DatasheetError, match=r"post\.log:1: `nf_max_db ="):
        datasheet.figure_table(load(run), [log_line()])


def test_missing_figure_fails(run):
    write(run[1] / "spec" / "noise" / "tt" / "post.log", "nf_11g7_db = 1.3\n")
    with pytest.raises(datasheet.DatasheetError, match="no line `nf_max_db = number`"):
        datasheet.figure_table(load(run), [log_line()])


def test_missing_log_fails(run):
    (run[1] / "spec" / "noise" / "tt" / "post.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="holds none of"):
        datasheet.figure_table(load(run), [log_line()])


def test_missing_corner_folder_fails(run):
    for path in (run[1] / "spec" / "noise" / "slow_hot").iterdir():
        path.unlink()
    (run[1] / "spec" / "noise" / "slow_hot").rmdir()
    with pytest.raises(datasheet.DatasheetError, match="slow_hot: run folder not found"):
        datasheet.figure_table(load(run), [log_line()])


def test_figure_that_signoff_did_not_measure_is_printed_as_such(run):
    write(run[1] / "spec" / "table.md",
          TABLE.replace("| 2.1484 | dB | slow_hot | 1.4387 | 2.1484 | met |",
                        "| 1.4387 | dB | tt | 1.4387 | 1.4387 | unmet |"))
    write(run[1] / "spec" / "values.csv", VALUES.replace("nf_max,slow_hot,2.148403,dB,layout\n", ""))
    (run[1] / "spec" / "noise" / "slow_hot" / "post.log").unlink()
    table = datasheet.figure_table(load(run), [nf_line()])
    assert table.splitlines()[3].endswith("1.44  not measured")


def test_figure_printed_twice_differently_fails(run):
    write(run[1] / "spec" / "noise" / "tt" / "post.log", "nf_max_db = 1.4\nnf_max_db = 1.5\n")
    with pytest.raises(datasheet.DatasheetError, match="2 different values"):
        datasheet.figure_table(load(run), [log_line()])


# RUN FILES
def test_garbled_values_fail(run):
    write(run[1] / "spec" / "values.csv", VALUES.replace("2.148403", "2.14x"))
    with pytest.raises(datasheet.DatasheetError, match=r"values\.csv:3"):
        load(run)


def test_partial_run_fails(run):
    write(run[1] / "report.json", json.dumps({"name": "lna", "verdict": "PARTIAL", "not_run": []}))
    with pytest.raises(datasheet.DatasheetError, match="not that of a whole run"):
        load(run)


def test_missing_report_fails(run):
    (run[1] / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="report.json: file not found"):
        load(run)


def test_table_of_other_rows_fails(run):
    write(run[1] / "spec" / "table.md", TABLE.replace("at most 3.5", "at most 3"))
    with pytest.raises(datasheet.DatasheetError, match="row nf_max reads"):
        load(run)


def test_unmeasured_row_is_printed_as_such(run):
    write(run[1] / "spec" / "table.md",
          TABLE.replace("| at most 3.5 | 2.1484 | dB | slow_hot | 1.4387 | 2.1484 | met |",
                        "| at most 3.5 |  | dB |  |  |  | not measured |"))
    write(run[1] / "spec" / "values.csv", VALUES.replace("nf_max,tt,1.438717,dB,layout\n", "")
          .replace("nf_max,slow_hot,2.148403,dB,layout\n", ""))
    loaded = load(run)
    summary = datasheet.summary_table([loaded], lambda run, bench: "extracted")
    assert "not measured" in summary.splitlines()[3]
    assert "``nf_max``" in datasheet.open_rows([loaded])


# GAIN AGAINST TEMPERATURE
# S21 at 11.7 GHz falls 0.2 dB and the least S21 0.1 dB per 10 C from 20 and 19 dB at 0 C
GAIN_TABLE = """# Gain against temperature at tt

| Temperature (C) | S21 at 11.7 GHz (dB) | S21 min (dB) | S21 max (dB) | Ripple (dB) |
|---|---|---|---|---|
| -40 | 20.80 | 19.40 | 20.90 | 1.50 |
| 0 | 20.00 | 19.00 | 20.10 | 1.10 |
| 27 | 19.46 | 18.73 | 19.56 | 0.83 |
| 85 | 18.30 | 18.15 | 18.40 | 0.25 |
"""

SPARAM_TT = "s21_11g7_db = 19.46204\ns21_min_db = 18.7296\ns21_max_db = 19.5614\ns21_ripple_db = 0.8318\n"


def test_gain_slope_of_a_known_line():
    assert datasheet.slope_per_10c([-40, 0, 27, 85], [20.8, 20.0, 19.46, 18.3]) == pytest.approx(-0.2)
    # least squares through 0, 1 and 0 at 0, 10 and 20 C has no slope
    assert datasheet.slope_per_10c([0, 10, 20], [0, 1, 0]) == pytest.approx(0.0, abs=1e-12)


def test_gain_temperature_table_gives_its_slopes(run):
    write(run[0] / "doc" / "gain_temperature.md", GAIN_TABLE)
    write(run[1] / "spec" / "sparam" / "tt" / "post.log", SPARAM_TT)
    table, slopes = datasheet.gain_temperature(load(run), run[0] / "doc" / "gain_temperature.md")
    assert slopes["s21_11g7_db"] == pytest.approx(-0.2)
    assert slopes["s21_min_db"] == pytest.approx(-0.1)
    assert table.splitlines()[5].split() == ["27", "19.46", "18.73", "19.56", "0.83"]


def test_gain_temperature_table_of_another_design_fails(run):
    write(run[0] / "doc" / "gain_temperature.md", GAIN_TABLE)
    write(run[1] / "spec" / "sparam" / "tt" / "post.log", SPARAM_TT.replace("18.7296", "18.7410"))
    with pytest.raises(datasheet.DatasheetError, match=r"S21 min \(dB\) at 27 C reads 18.73, .* 18.7410"):
        datasheet.gain_temperature(load(run), run[0] / "doc" / "gain_temperature.md")


@pytest.mark.parametrize("change", [("| 19.00 |", "| **FAILED** |"), ("| 27 |", "| 28 |"),
                                    ("S21 min (dB)", "S21 least (dB)")])
def test_gain_temperature_table_that_cannot_be_used_fails(run, change):
    write(run[0] / "doc" / "gain_temperature.md", GAIN_TABLE.replace(*change))
    write(run[1] / "spec" / "sparam" / "tt" / "post.log", SPARAM_TT)
    with pytest.raises(datasheet.DatasheetError, match="not all numbers|0 rows at 27 C|header is not"):
        datasheet.gain_temperature(load(run), run[0] / "doc" / "gain_temperature.md")


# NOISE MODEL
def parameters_block(parameters):
    zopt = parameters.zopt
    return {"rn_ohm": parameters.rn, "gu_s": parameters.gu, "gc_s": parameters.gc, "bc_s": parameters.bc,
            "fmin_db": parameters.fmin_db, "zopt_ohm": [zopt.real, zopt.imag]}


def write_model(folder, corner="tt", temperature_c=27.0, change=None):
    core = NoiseParameters(rn=6.5, gu=2e-4, gc=7.8e-3, bc=7.5e-3)
    temperature_k = temperature_c + 273.15
    pad = complex(5e-5, 2 * math.pi * 11.7e9 * 90e-15)
    rfin = input_network(core, 0.8e-9, 10.0, temperature_k, pad)
    nf_model = float(rfin.figure_db(50.0))
    far_model = float(core.figure_db(50.0))
    data = {"corner": corner, "temperature_c": temperature_c, "frequency_hz": 11.7e9,
            "core_input": parameters_block(core), "rfin": parameters_block(rfin),
            "base_coil": {"inductance_h": 8e-10, "q": 10.0},
            "pad": {"instance": "xpad rfin vcc gnd lna_pad", "admittance_s": [pad.real, pad.imag]},
            "checks": {"nf_transistor_db": nf_model + 0.05, "nf_model_db": nf_model,
                       "far_transistor_db": far_model - 0.02, "far_model_db": far_model}}
    if change:
        change(data)
    write(folder / "spec" / "model" / corner / "model.json", json.dumps(data))
    figures = {"nf_error_db": 0.05, "nf_model_db": nf_model, "nf_transistor_db": nf_model + 0.05,
               "far_error_db": 0.02, "far_model_db": far_model, "far_transistor_db": far_model - 0.02}
    write(folder / "spec" / "model" / corner / "command.log",
          f"# SIGNOFF_CORNER {corner}\n" + "".join(f"{name} = {value:.7g}\n" for name, value in figures.items()))
    return nf_model


def test_model_is_read_and_cascaded(run):
    nf_model = write_model(run[1])
    model = datasheet.read_model(load(run), "tt", 8e-10)
    assert model.nf_error == pytest.approx(0.05)
    table = datasheet.coil_table([("tt", model)])
    q10 = float(table.splitlines()[3].split()[2])
    assert q10 == pytest.approx(nf_model, abs=0.005)
    assert float(table.splitlines()[3].split()[1]) > q10 > float(table.splitlines()[3].split()[-1])


def test_missing_model_fails(run):
    with pytest.raises(datasheet.DatasheetError, match="model.json: file not found"):
        datasheet.read_model(load(run), "tt", 8e-10)


def test_model_that_signoff_did_not_measure_is_printed_as_such(run):
    write_model(run[1])
    models = datasheet.read_models(load(run), 8e-10)
    assert models[0][1] is not None and models[1] == ("slow_hot", None)
    assert datasheet.coil_table(models).splitlines()[4].split()[1:3] == ["not", "measured"]


def test_model_that_signoff_measured_must_be_there(run):
    write(run[1] / "spec" / "table.md", TABLE.replace("| at most 0.3 |  | dB |  |  |  | not measured |",
                                                       "| at most 0.3 | 0.05 | dB | tt | 0.05 | 0.05 | met |"))
    write(run[1] / "spec" / "values.csv",
          VALUES + "model_nf_error,tt,0.05,dB,layout\nmodel_nf_error,slow_hot,0.05,dB,layout\n")
    write_model(run[1])
    with pytest.raises(datasheet.DatasheetError, match="slow_hot/model.json: file not found"):
        datasheet.read_models(load(run), 8e-10)


def test_model_with_a_wrong_fmin_fails(run):
    write_model(run[1], change=lambda data: data["rfin"].update(fmin_db=data["rfin"]["fmin_db"] + 0.1))
    with pytest.raises(datasheet.DatasheetError, match="rfin: fmin_db"):
        datasheet.read_model(load(run), "tt", 8e-10)


def test_model_at_another_temperature_fails(run):
    write_model(run[1], change=lambda data: data.update(temperature_c=85.0))
    with pytest.raises(datasheet.DatasheetError, match="temperature_c is 85"):
        datasheet.read_model(load(run), "tt", 8e-10)


def test_model_with_another_coil_fails(run):
    write_model(run[1])
    with pytest.raises(datasheet.DatasheetError, match="circuits/fraku.spice has 9e-10"):
        datasheet.read_model(load(run), "tt", 9e-10)


def test_model_whose_rfin_disagrees_with_its_core_fails(run):
    write_model(run[1], change=lambda data: data.update(rfin=parameters_block(NoiseParameters(7.0, 6e-4, 5e-3, 0.0))))
    with pytest.raises(datasheet.DatasheetError, match="through the pad and the Q-10 base coil"):
        datasheet.read_model(load(run), "tt", 8e-10)


def test_model_without_its_pad_fails(run):
    write_model(run[1], change=lambda data: data.pop("pad"))
    with pytest.raises(datasheet.DatasheetError, match="no pad admittance"):
        datasheet.read_model(load(run), "tt", 8e-10)


def test_model_with_a_pad_that_is_no_capacitance_fails(run):
    write_model(run[1], change=lambda data: data["pad"].update(admittance_s=[5e-5, -6e-3]))
    with pytest.raises(datasheet.DatasheetError, match="not a lossy capacitance"):
        datasheet.read_model(load(run), "tt", 8e-10)


def test_model_without_its_printed_figure_fails(run):
    write_model(run[1])
    log = run[1] / "spec" / "model" / "tt" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "nf_model_db" not in line))
    with pytest.raises(datasheet.DatasheetError, match="no line `nf_model_db = number`"):
        datasheet.read_model(load(run), "tt", 8e-10)


# DOCUMENT
def test_missing_image_fails(tmp_path):
    write(tmp_path / "plots" / "nf.png", "not a png")
    text = ".. figure:: plots/nf.png\n\n.. image:: plots/sparam.png\n"
    with pytest.raises(datasheet.DatasheetError) as error:
        datasheet.check_images(text, tmp_path)
    assert "nf.png: not a PNG file" in str(error.value)
    assert "sparam.png: file not found" in str(error.value)


def png(path, description=None):
    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))

    data = datasheet.PNG + chunk(b"IHDR", struct.pack(">IIBBBBB", 1, 1, 8, 2, 0, 0, 0))
    if description is not None:
        data += chunk(b"tEXt", b"Description\0" + description.encode())
    data += chunk(b"IDAT", zlib.compress(b"\x00\xff\xff\xff")) + chunk(b"IEND", b"")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(data)


def test_plot_must_name_this_run(run, tmp_path):
    loaded = load(run)
    text = ".. figure:: plots/nf.png\n\n.. figure:: layout.png\n"
    png(tmp_path / "doc" / "layout.png")
    png(tmp_path / "doc" / "plots" / "nf.png", f"run folder {run[1] / 'spec'} report x: SIGNOFF PASS, signoff 1.6c")
    datasheet.check_plots(text, tmp_path / "doc", loaded)

    png(tmp_path / "doc" / "plots" / "nf.png", "run folder /elsewhere/spec")
    with pytest.raises(datasheet.DatasheetError, match="made from /elsewhere/spec"):
        datasheet.check_plots(text, tmp_path / "doc", loaded)

    png(tmp_path / "doc" / "plots" / "nf.png", f"run folder {run[1] / 'spec'} report x: SIGNOFF OPEN, signoff 1.6c")
    with pytest.raises(datasheet.DatasheetError, match="names SIGNOFF OPEN"):
        datasheet.check_plots(text, tmp_path / "doc", loaded)

    png(tmp_path / "doc" / "plots" / "nf.png")
    with pytest.raises(datasheet.DatasheetError, match="names no run folder"):
        datasheet.check_plots(text, tmp_path / "doc", loaded)


def write_view(path, freq, s, noise_freq):
    """A view as make views writes it, with a noise-parameter block."""
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)
    count = len(noise_freq)
    table = NoiseTable(freq=noise_freq, nfmin_db=np.full(count, 1.3), gamma_opt=np.full(count, 0.15 - 0.07j),
                       rn=np.full(count, 9.6), temperature_k=300.15)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_touchstone(with_noise(network, table), path)


def test_view_must_hold_this_run(run):
    root, folder = run
    freq = np.linspace(0.1e9, 40e9, 400)
    band = np.linspace(10.7e9, 12.75e9, 83)
    s = np.tile(np.array([[0.2 + 0.1j, 0.01], [5.0 - 2.0j, 0.4j]]), (400, 1, 1))
    for corner in LOG:
        write_s2p(write(folder / "spec" / "sparam" / corner / "sparam.s2p", ""), band, s[:83])
        write_s2p(write(folder / "spec" / "stability" / f"{corner}_qcoil_10" / "stability.s2p", ""), freq, s)
        write_view(root / "views" / f"fraku_{corner}.s2p", freq, s, band)
    table = datasheet.view_table(load(run), root)
    assert "``views/fraku_tt.s2p``" in table
    assert "0.1 to 40 GHz, 400 points" in table and "10.7 to 12.75 GHz, 83 points" in table

    wide = write(folder / "spec" / "stability" / "tt_qcoil_10" / "stability.s2p", "")
    write_s2p(wide, band, s[:83])
    with pytest.raises(datasheet.DatasheetError, match="fraku_tt.s2p: holds 0.1 to 40 GHz in 400 points"):
        datasheet.view_table(load(run), root)
    write_s2p(wide, freq, s)

    changed = s.copy()
    changed[2, 1, 0] += 0.01
    write_view(root / "views" / "fraku_tt.s2p", freq, changed, band)
    (root / "views" / "fraku_slow_hot.s2p").unlink()
    with pytest.raises(datasheet.DatasheetError) as error:
        datasheet.view_table(load(run), root)
    assert "fraku_tt.s2p: differs from" in str(error.value)
    assert "fraku_slow_hot.s2p: file not found" in str(error.value)


def test_template_blocks_must_match():
    with pytest.raises(datasheet.DatasheetError, match="unknown blocks: rows"):
        datasheet.fill("@@rows@@\n", {})
    with pytest.raises(datasheet.DatasheetError, match="leaves out blocks: rows"):
        datasheet.fill("text\n", {"rows": "table"})


def test_prose_with_an_inline_block_is_filled_again():
    text = datasheet.fill("From @@run@@, extracted.\n\n@@table@@\n",
                          {"run": "make signoff " + "x" * 120, "table": "==\nab\n=="})
    assert all(len(line) <= datasheet.WIDTH for line in text.splitlines()[2:])
    assert text.endswith("==\nab\n==\n")


def test_base_coil_is_read_from_the_top_level(tmp_path):
    write(tmp_path / "circuits" / "fraku.spice", ".subckt fraku_lna rfin rfout vcc iref pd pdi gnd\n"
          "xlb rfin in coil l=0.8n q={qcoil}\nxle e1 gnd coil l=0.15n\n.ends fraku_lna\n")
    assert math.isclose(datasheet.base_coil(tmp_path), 0.8e-9)


def test_row_values_come_before_the_log(run):
    write(run[1] / "spec" / "noise" / "tt" / "post.log", "nf_max_db = 9.99\n")
    table = datasheet.figure_table(load(run), [nf_line()])
    assert "1.44" in table and "9.99" not in table


def test_line_naming_a_row_of_another_figure_fails(run):
    line = datasheet.Line("NF (dB)", "noise", "nf_11g7_db", 2, ("nf_max",))
    with pytest.raises(datasheet.DatasheetError, match="row nf_max holds noise.nf_max_db, not noise.nf_11g7_db"):
        datasheet.figure_table(load(run), [line])


def test_netlists_must_be_as_the_datasheet_says(run):
    netlists = run[1] / "netlists"
    write(netlists / "lna_core.spice", "")
    write(netlists / "lna_load.spice", "")
    write(netlists / "lna_pd.spice", "")
    write(netlists / "lna_pad.spice", "")
    load(run).check_netlists()

    (netlists / "lna_load.spice").rename(netlists / "lna_load.schematic.spice")
    with pytest.raises(datasheet.DatasheetError, match="holds lna_core.spice, lna_load.schematic.spice"):
        load(run).check_netlists()
    (netlists / "lna_load.schematic.spice").rename(netlists / "lna_load.spice")

    # a cell with its own extracted netlist keeps the schematic beside it
    write(netlists / "lna_pad.schematic.spice", "")
    load(run).check_netlists()
    (netlists / "lna_pad.schematic.spice").unlink()

    # lna_pd drawn but simulated from its schematic
    (netlists / "lna_pd.spice").rename(netlists / "lna_pd.schematic.spice")
    with pytest.raises(datasheet.DatasheetError, match="lna_pd.schematic.spice, the datasheet has"):
        load(run).check_netlists()


def test_power_down_view_must_hold_this_run_without_noise(run):
    root, folder = run
    freq = np.linspace(0.1e9, 40e9, 400)
    band = np.linspace(10.7e9, 12.75e9, 83)
    s = np.tile(np.array([[0.8 + 0.1j, 0.02], [0.02, 0.3j]]), (400, 1, 1))
    for corner in LOG:
        off = folder / "spec" / "sparam_off" / corner
        write_s2p(write(off / "sparam_off.s2p", ""), band, s[:83])
        write_s2p(write(off / "sparam_off_wide.s2p", ""), freq, s)
        path = root / "views" / f"fraku_off_{corner}.s2p"
        path.parent.mkdir(parents=True, exist_ok=True)
        write_touchstone(skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50), path,
                         noise=False)
    table = datasheet.view_table(load(run), root, off=True)
    line = next(line for line in table.splitlines() if "``views/fraku_off_tt.s2p``" in line)
    assert "0.1 to 40 GHz, 400 points" in line and line.split()[-1] == "none"

    # an active view put in the power-down view's place
    write_view(root / "views" / "fraku_off_tt.s2p", freq, s, band)
    with pytest.raises(datasheet.DatasheetError, match="fraku_off_tt.s2p: holds a noise block"):
        datasheet.view_table(load(run), root, off=True)

    # a view from another run
    changed = s.copy()
    changed[5, 1, 0] += 0.01
    write_touchstone(skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=changed, z0=50),
                     root / "views" / "fraku_off_tt.s2p", noise=False)
    with pytest.raises(datasheet.DatasheetError, match="fraku_off_tt.s2p: differs from .*sparam_off_wide.s2p"):
        datasheet.view_table(load(run), root, off=True)
