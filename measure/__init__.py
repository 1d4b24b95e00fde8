from .errors import MeasurementError

__all__ = ["MeasurementError"]
