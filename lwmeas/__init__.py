"""Measurement code for the Lode-Warden testbenches."""
