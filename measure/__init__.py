"""Waveform measurements behind the rosedge bench post scripts."""


class MeasureError(ValueError):
    """A waveform file or figure that can't be read or measured."""
