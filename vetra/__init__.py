"""VETRA: a 12 Gb/s single-ended die-to-die data slice with a half-rate IIR DFE."""
