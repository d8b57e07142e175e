"""atrpga: measurement, model and sizing code."""
