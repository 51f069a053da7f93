"""Nildar: measurements, trim procedure and model of the Nildar ESD power clamp (SKY130)."""
