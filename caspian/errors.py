# ============================================================================
# errors.py
# Base exception of every measurement
# ============================================================================


class MeasurementError(Exception):
    """A figure that cannot be measured from the data given."""
