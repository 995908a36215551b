"""Sizing tool for low-power soft-start controllers on IHP SG13G2 3.3 V devices."""
