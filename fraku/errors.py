class MeasurementError(Exception):
    """A result file or record that cannot give a trustworthy figure."""


def read_text(path):
    """Whole text of a result file, or a MeasurementError naming it."""
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        return path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read as text ({error})") from None
