class MeasurementError(Exception):
    """Input that cannot give a figure."""
