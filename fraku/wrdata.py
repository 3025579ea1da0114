from pathlib import Path

import numpy as np

from .errors import MeasurementError, read_text


def read_wrdata(path, vectors):
    """Scale and vector columns of an ngspice wrdata file of real vectors.

    wrdata repeats the scale before every vector (t v1 t v2 ...). A file written
    with wr_singlescale set (t v1 v2 ...) is read as well. Returns (scale, data)
    with data shaped (points, vectors).
    """
    path = Path(path)
    text = read_text(path)

    repeated = 2 * vectors
    single = vectors + 1
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not numeric: {line.strip()[:60]!r}") from None
        if len(row) not in (repeated, single):
            raise MeasurementError(f"{path}: line {number} has {len(row)} columns, expected {repeated} "
                                   f"(scale before each of {vectors} vectors)")
        if rows and len(row) != len(rows[0]):
            raise MeasurementError(f"{path}: line {number} has {len(row)} columns against {len(rows[0])} above")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data lines, at least 2 are needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds a non-finite number")

    scale = table[:, 0]
    if table.shape[1] == repeated:
        for column in range(2, repeated, 2):
            if not np.allclose(table[:, column], scale, rtol=1e-7, atol=0):
                raise MeasurementError(f"{path}: scale column {column + 1} differs from column 1")
        data = table[:, 1::2]
    else:
        data = table[:, 1:]
    return scale, data
