"""dac8 measurement library"""


class MeasureError(ValueError):
    """A figure that cannot be measured from the given input."""
