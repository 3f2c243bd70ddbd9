"""Resistivity study: the driver and wire boundary, and later the stress runs and the ranking."""
