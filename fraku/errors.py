class MeasurementError(Exception):
    """A result file or record that cannot give a trustworthy figure."""
