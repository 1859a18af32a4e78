"""Measurement and trim code for the Agatrickle modulator."""
