class MeasurementError(Exception):
    """An ngspice output or bench parameter that cannot be measured."""
