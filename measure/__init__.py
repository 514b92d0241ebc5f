# ==============================================================================
# measure/__init__.py  Bench measurement helpers
# ==============================================================================


class MeasureError(Exception):
    """A record or log that cannot give a trustworthy figure."""
