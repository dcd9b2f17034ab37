"""Measurement code for the FLOCCO benches."""
