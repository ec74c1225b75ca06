"""Measurements on the waveforms and tables written by the project's benches."""


class MeasureError(Exception):
    """A measurement could not be made, or its input is missing or garbled."""


from . import agree, bands, edges, spice  # noqa: E402

__all__ = ["MeasureError", "agree", "bands", "edges", "spice"]
