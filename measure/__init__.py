"""Hulra measurement library."""


class MeasureError(Exception):
    """A figure that can't be measured from the data given."""


class RawFileError(MeasureError):
    """An ngspice raw file that is missing, garbled or incomplete."""


class StimulusSignError(MeasureError):
    """A bench whose stimulus or probe is wired with the wrong sign."""


class NotSettled(MeasureError):
    """A waveform that does not settle to its expected final value."""


__all__ = ["MeasureError", "RawFileError", "StimulusSignError", "NotSettled"]
