#!/usr/bin/env python3
"""make gain-temperature: S21 across the band at tt and 1.8 V from -40 to 85 C."""
import tomllib
from pathlib import Path

from bias_range import finish, run
from datasheet import GAIN_COLUMNS, GAIN_DIGITS, TEMPERATURE_HEADING
from plots import colors, figure, save, sources

from fraku.constants import BAND_HIGH_HZ, BAND_LOW_HZ
from fraku.errors import MeasurementError
from fraku.sparam import s_db
from fraku.touchstone import read_s2p

CONFIG = Path("scripts/gain_temperature.toml")
OUT = Path("build/gain_temperature")
JOBS = 2


def plot(corners, folders):
    fig, ax = figure(f"S21 into 50 ohm, {BAND_LOW_HZ / 1e9:g} to {BAND_HIGH_HZ / 1e9:g} GHz, tt and 1.8 V")
    names = [corner["name"] for corner in corners]
    palette = colors(names)
    for corner in corners:
        network = read_s2p(folders[corner["name"]] / "sparam.s2p")
        ax.plot(network.f / 1e9, s_db(network, "s21"), color=palette[corner["name"]], label=f"{corner['temp']:g} C")
    ax.set_xlabel("Frequency (GHz)")
    ax.set_ylabel("S21 (dB)")
    ax.grid(True, alpha=0.4)
    ax.legend(fontsize=8)
    footer = [f"scripts/gain_temperature.py (make gain-temperature), run folder {OUT}/sim/sparam/spec",
              f"Sparam bench at tt and 1.8 V, coil Q 10, where {sources(folders.values())}."]
    return save(fig, "gain_temperature.png", footer, folder=OUT)


def main():
    corners = tomllib.loads(CONFIG.read_text())["corner"]
    names = [corner["name"] for corner in corners]
    (OUT / "gain_temperature.png").unlink(missing_ok=True)
    results, failures = run("sparam", names, CONFIG, OUT, JOBS)
    folders = {name: OUT / "sim" / "sparam" / "spec" / "sparam" / name for name in names}

    try:
        where = sources(folders.values())
    except MeasurementError as error:
        where = None
        failures.append(str(error))

    lines = ["# Gain against temperature at tt", "", "Written by scripts/gain_temperature.py (make gain-temperature); "
             "do not edit.", "",
             f"From make gain-temperature ({CONFIG}): the sparam bench on fraku at tt and 1.8 V, coil Q 10, "
             f"where {where or 'the netlists could not be read'}. Each row is one temperature, and the ripple "
             "is the peak-to-peak S21 over the band.", ""]
    lines.append(f"| {TEMPERATURE_HEADING} | " + " | ".join(GAIN_COLUMNS.values()) + " |")
    lines.append("|---" * (len(GAIN_COLUMNS) + 1) + "|")
    for corner in corners:
        cells = []
        for name in GAIN_COLUMNS:
            value = results[corner["name"]].get(name)
            if value is None:
                cells.append("**FAILED**")
                failures.append(f"{corner['name']}: sparam.{name} was not printed")
            else:
                cells.append(f"{value:.{GAIN_DIGITS}f}")
        lines.append(f"| {corner['temp']:g} | " + " | ".join(cells) + " |")

    # a sweep with a failed run gets no plot, so make copies neither file
    if not failures:
        try:
            print(plot(corners, folders))
        except MeasurementError as error:
            failures.append(f"plot: {error}")

    finish("gain-temperature", OUT, lines, failures)


if __name__ == "__main__":
    main()
