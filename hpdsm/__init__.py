"""Behavioural model and measurements of the high-pass delta-sigma modulator."""
