"""Measurement scripts of the photon counter's benches."""
