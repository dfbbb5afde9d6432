"""Measurement code for the arbtunedlna benches."""

from .errors import MeasureError

__all__ = ["MeasureError"]
