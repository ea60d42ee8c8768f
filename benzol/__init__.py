"""Measurement code for the benzol-count benches."""
