"""Logic flow helpers."""
