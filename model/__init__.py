"""Banlo's Python model: the code-to-frequency curve and the phase-noise
estimate, with parameters from block runs at each corner (model/bench.py)."""
