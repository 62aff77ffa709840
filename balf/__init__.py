"""Measurements for the BALF benches."""
