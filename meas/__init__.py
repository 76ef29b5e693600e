# ---------------------------------------------------------------------------
# meas: figures of the Tumrin testbenches
# ---------------------------------------------------------------------------
"""Figures of the Tumrin testbenches, from records that the decks write."""

from .records import Record, RecordError, read

__all__ = ["Record", "RecordError", "read"]
