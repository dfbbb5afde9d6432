class MeasureError(ValueError):
    """A measurement refused: bad input, missing data or an inconsistent bench."""
