"""Measurements and behavioural model of the Sacpa power amplifier."""


class MeasurementError(ValueError):
    """A record or file that can't give the asked-for figure."""
