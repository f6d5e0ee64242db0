"""Compact model of the DICE cell: device fit, read margin, mismatch and critical charge."""
