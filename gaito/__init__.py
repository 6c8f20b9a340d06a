"""Measurement and post-processing code of the Gaito VCO."""
