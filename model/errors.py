"""Error of a fit or a measurement that cannot be used"""


class MeasureError(Exception):
    """A measurement or fit that cannot be made from what it was given."""
