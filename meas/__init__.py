# ==============================================================================
# __init__.py   Measurement scripts for the Ganvar benches
# ==============================================================================


class MeasError(Exception):
    """A measurement that cannot be made from the data it was given."""
