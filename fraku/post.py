import math
import os
import sys
from pathlib import Path

from .errors import MeasurementError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def report(figures):
    """Lines `name = number`, written only once every figure is a finite number."""
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} came out as {value!r}")
    return "".join(f"{name} = {value:.7g}\n" for name, value in figures.items())


def main(name, measure):
    """Run measure(run folder) for a bench post script. Returns the exit code."""
    try:
        text = report(measure(run_folder()))
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0
