"""Measurement code for the censlew benches."""
