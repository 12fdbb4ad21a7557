"""Measurement helpers for the Q-enhanced 3.6 GHz bandpass stage."""
