"""sar8 measurements."""

LSB = 1.6 / 256
MID_CODE = 128
BITS = 8


class MeasurementError(Exception):
    """A bench output that can't be measured."""
