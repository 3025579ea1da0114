import os
import shutil

import numpy as np
import pytest

from conftest import assert_fails, hbt_record, run_deck, run_post, write_s2p
from fraku import MeasurementError, read_noise, read_s2p, read_wrdata

SCRIPTS = {"noise_post.py": "noise.dat", "sparam_post.py": "sparam.s2p",
           "stability_post.py": "stability.s2p", "tran_post.py": "tran.dat", "linearity_post.py": "tone-40.dat"}


@pytest.fixture(scope="module")
def outputs(tmp_path_factory):
    """Good result files of every bench, from the case decks."""
    folder = tmp_path_factory.mktemp("good")
    for deck in ("noise_pad_290k.sp", "sparam_pad.sp", "stability_pad.sp", "tran_pad.sp", "linearity_cubic.sp"):
        run_deck(deck, folder)
    hbt_record(folder)
    return folder


def copy_output(outputs, name, folder):
    shutil.copy(outputs / name, folder / name)
    return folder / name


def truncate_mid_line(path):
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])


def garble(path):
    lines = path.read_text().splitlines()
    middle = len(lines) // 2 + 3
    fields = lines[middle].split()
    fields[1] = fields[1].replace("e", "x", 1)
    lines[middle] = "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")


# MISSING
@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_missing_input_fails(script, tmp_path):
    assert_fails(script, tmp_path, SCRIPTS[script])


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_unset_run_folder_fails(script):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    code, figures, stderr = run_post(script, None, environment)
    assert code != 0 and figures == {} and "SIGNOFF_DIR" in stderr


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_good_input_passes(script, outputs):
    code, figures, stderr = run_post(script, outputs)
    assert code == 0, stderr
    assert figures


# TRUNCATED AND GARBLED
@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_truncated_input_fails(script, outputs, tmp_path):
    truncate_mid_line(copy_output(outputs, SCRIPTS[script], tmp_path))
    assert_fails(script, tmp_path, SCRIPTS[script])


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_garbled_input_fails(script, outputs, tmp_path):
    garble(copy_output(outputs, SCRIPTS[script], tmp_path))
    assert_fails(script, tmp_path, "not numeric")


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_empty_input_fails(script, tmp_path):
    (tmp_path / SCRIPTS[script]).write_text("")
    assert_fails(script, tmp_path, SCRIPTS[script])


def test_touchstone_cut_at_a_line_end_fails(outputs, tmp_path):
    path = copy_output(outputs, "stability.s2p", tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-100]) + "\n")
    with pytest.raises(MeasurementError, match="expected 400"):
        read_s2p(path, points=400)
    assert_fails("stability_post.py", tmp_path, "do not cover")


def test_noise_cut_at_a_line_end_fails(outputs, tmp_path):
    path = copy_output(outputs, "noise.dat", tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-5]) + "\n")
    assert_fails("noise_post.py", tmp_path, "do not cover")


def test_short_tran_record_fails(outputs, tmp_path):
    path = copy_output(outputs, "tran.dat", tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 4]) + "\n")
    assert_fails("tran_post.py", tmp_path, "shorter than")


# TOUCHSTONE FAULTS
def good_s2p(path):
    freq = np.linspace(10e9, 13e9, 7)
    s = np.tile(np.array([[0.1, 0.01], [4.0, 0.2]], dtype=complex), (7, 1, 1))
    write_s2p(path, freq, s)
    return path


def test_frequencies_out_of_order_fail(tmp_path):
    path = good_s2p(tmp_path / "sparam.s2p")
    lines = path.read_text().splitlines()
    lines[6], lines[7] = lines[7], lines[6]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="does not increase"):
        read_s2p(path)
    assert_fails("sparam_post.py", tmp_path, "does not increase")


def test_missing_option_line_fails(tmp_path):
    path = good_s2p(tmp_path / "sparam.s2p")
    path.write_text(path.read_text().replace("# Hz S RI R 50", ""))
    with pytest.raises(MeasurementError, match="no option line"):
        read_s2p(path)


def test_other_reference_fails(tmp_path):
    path = good_s2p(tmp_path / "sparam.s2p")
    path.write_text(path.read_text().replace("R 50", "R 75"))
    with pytest.raises(MeasurementError, match="75 ohm"):
        read_s2p(path)


def test_not_a_number_fails(tmp_path):
    path = good_s2p(tmp_path / "sparam.s2p")
    lines = path.read_text().splitlines()
    lines[6] = lines[6].replace(lines[6].split()[2], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="non-finite"):
        read_s2p(path)


def test_binary_garbage_fails(tmp_path):
    path = tmp_path / "sparam.s2p"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(MeasurementError, match="sparam.s2p"):
        read_s2p(path)
    assert_fails("sparam_post.py", tmp_path, "sparam.s2p")


# WRDATA FAULTS
def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" 1e10 1e-9 1e10\n 2e10 1e-9 2e10\n")
    with pytest.raises(MeasurementError, match="3 columns"):
        read_noise(path)


def test_scale_columns_that_differ_fail(tmp_path):
    path = tmp_path / "tran.dat"
    path.write_text(" 0 1 0 2\n 1e-12 1 2e-12 2\n")
    with pytest.raises(MeasurementError, match="scale column"):
        read_wrdata(path, 2)


def test_zero_noise_fails(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" 1.07e10 0\n 1.275e10 0\n")
    assert_fails("noise_post.py", tmp_path, "zero everywhere")

