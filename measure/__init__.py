"""Figures from the ngspice records of the stepped, ramp and settle benches."""


class MeasureError(Exception):
    """A record that cannot be read or a figure that cannot be decided."""
