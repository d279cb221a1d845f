"""Measurements, trim procedure and ngspice driver of the vitaltrack band-pass IP."""
